* tune_dac settling with the filter bypassed
* -----------------------------------------------------------------------------
* dac_settle.sp    DAC settling in fast-settle mode and the opening kick
* -----------------------------------------------------------------------------
* The bypass is closed from the start. The code steps from 128 to 384 at
* 30 ns and back at 130 ns, and the bypass opens at 230 ns with the code held.
* fast comes through level_up, as the top level drives it.

.param code_a = 128
.param code_b = 384
.param edge   = 500p

* ---- Supplies, bias and code -------------------------------------------------

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias nbias vcc 0 bias

.func bit(k, code) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

Vf0 g0 0 PWL(0 {vcc*bit(0,code_a)} 30n {vcc*bit(0,code_a)} {30n + edge} {vcc*bit(0,code_b)}
+ 130n {vcc*bit(0,code_b)} {130n + edge} {vcc*bit(0,code_a)})
Vf1 g1 0 PWL(0 {vcc*bit(1,code_a)} 30n {vcc*bit(1,code_a)} {30n + edge} {vcc*bit(1,code_b)}
+ 130n {vcc*bit(1,code_b)} {130n + edge} {vcc*bit(1,code_a)})
Vf2 g2 0 PWL(0 {vcc*bit(2,code_a)} 30n {vcc*bit(2,code_a)} {30n + edge} {vcc*bit(2,code_b)}
+ 130n {vcc*bit(2,code_b)} {130n + edge} {vcc*bit(2,code_a)})
Vf3 g3 0 PWL(0 {vcc*bit(3,code_a)} 30n {vcc*bit(3,code_a)} {30n + edge} {vcc*bit(3,code_b)}
+ 130n {vcc*bit(3,code_b)} {130n + edge} {vcc*bit(3,code_a)})
Vf4 g4 0 PWL(0 {vcc*bit(4,code_a)} 30n {vcc*bit(4,code_a)} {30n + edge} {vcc*bit(4,code_b)}
+ 130n {vcc*bit(4,code_b)} {130n + edge} {vcc*bit(4,code_a)})
Vf5 g5 0 PWL(0 {vcc*bit(5,code_a)} 30n {vcc*bit(5,code_a)} {30n + edge} {vcc*bit(5,code_b)}
+ 130n {vcc*bit(5,code_b)} {130n + edge} {vcc*bit(5,code_a)})
Vf6 g6 0 PWL(0 {vcc*bit(6,code_a)} 30n {vcc*bit(6,code_a)} {30n + edge} {vcc*bit(6,code_b)}
+ 130n {vcc*bit(6,code_b)} {130n + edge} {vcc*bit(6,code_a)})
Vf7 g7 0 PWL(0 {vcc*bit(7,code_a)} 30n {vcc*bit(7,code_a)} {30n + edge} {vcc*bit(7,code_b)}
+ 130n {vcc*bit(7,code_b)} {130n + edge} {vcc*bit(7,code_a)})
Vf8 g8 0 PWL(0 {vcc*bit(8,code_a)} 30n {vcc*bit(8,code_a)} {30n + edge} {vcc*bit(8,code_b)}
+ 130n {vcc*bit(8,code_b)} {130n + edge} {vcc*bit(8,code_a)})
Rf0 g0 f0 1k
Rf1 g1 f1 1k
Rf2 g2 f2 1k
Rf3 g3 f3 1k
Rf4 g4 f4 1k
Rf5 g5 f5 1k
Rf6 g6 f6 1k
Rf7 g7 f7 1k
Rf8 g8 f8 1k

* ---- Bypass control ------------------------------------------------------------

Vfast fast_in 0 PWL(0 {vdd} 230n {vdd} 230.1n 0)
Rfast fast_in fast_l 1k
Xup fast_l fast vdd vcc 0 level_up

Xdac vtune f0 f1 f2 f3 f4 f5 f6 f7 f8 fast nbias vcc 0 tune_dac

* ---- Ring load ---------------------------------------------------------------

Vtail tail 0 1.7
XMl1 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMl2 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMl3 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMl4 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

.control
tran 20p 260n 0 50p
set wr_singlescale
set wr_vecnames
let vtune = v(vtune)
wrdata settle.txt vtune
rusage all
.endc

.end
