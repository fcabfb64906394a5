* tune_dac glitch at the carries
* -----------------------------------------------------------------------------
* dac_glitch.sp    vtune glitch when the fine code crosses a carry
* -----------------------------------------------------------------------------
* Each run holds code_a, steps to code_b at 40 ns and back at 100 ns. The bit
* edges are those of level_up into the DAC, 0.6 ns rising and 0.4 ns falling,
* so the carry also passes through the codes that the skew makes.

.param code_a = 127
.param code_b = {code_a + 1}
.param rise   = 600p
.param fall   = 400p

* ---- Supply, bias and code ---------------------------------------------------

Vcc vcc 0 {vcc}
Xbias nbias vcc 0 bias

.func bit(k, code) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.func edge(from, to) {to > from ? rise : fall}

Vf0 f0 0 PWL(0 {vcc*bit(0,code_a)} 40n {vcc*bit(0,code_a)} {40n + edge(bit(0,code_a), bit(0,code_b))} {vcc*bit(0,code_b)}
+ 100n {vcc*bit(0,code_b)} {100n + edge(bit(0,code_b), bit(0,code_a))} {vcc*bit(0,code_a)})
Vf1 f1 0 PWL(0 {vcc*bit(1,code_a)} 40n {vcc*bit(1,code_a)} {40n + edge(bit(1,code_a), bit(1,code_b))} {vcc*bit(1,code_b)}
+ 100n {vcc*bit(1,code_b)} {100n + edge(bit(1,code_b), bit(1,code_a))} {vcc*bit(1,code_a)})
Vf2 f2 0 PWL(0 {vcc*bit(2,code_a)} 40n {vcc*bit(2,code_a)} {40n + edge(bit(2,code_a), bit(2,code_b))} {vcc*bit(2,code_b)}
+ 100n {vcc*bit(2,code_b)} {100n + edge(bit(2,code_b), bit(2,code_a))} {vcc*bit(2,code_a)})
Vf3 f3 0 PWL(0 {vcc*bit(3,code_a)} 40n {vcc*bit(3,code_a)} {40n + edge(bit(3,code_a), bit(3,code_b))} {vcc*bit(3,code_b)}
+ 100n {vcc*bit(3,code_b)} {100n + edge(bit(3,code_b), bit(3,code_a))} {vcc*bit(3,code_a)})
Vf4 f4 0 PWL(0 {vcc*bit(4,code_a)} 40n {vcc*bit(4,code_a)} {40n + edge(bit(4,code_a), bit(4,code_b))} {vcc*bit(4,code_b)}
+ 100n {vcc*bit(4,code_b)} {100n + edge(bit(4,code_b), bit(4,code_a))} {vcc*bit(4,code_a)})
Vf5 f5 0 PWL(0 {vcc*bit(5,code_a)} 40n {vcc*bit(5,code_a)} {40n + edge(bit(5,code_a), bit(5,code_b))} {vcc*bit(5,code_b)}
+ 100n {vcc*bit(5,code_b)} {100n + edge(bit(5,code_b), bit(5,code_a))} {vcc*bit(5,code_a)})
Vf6 f6 0 PWL(0 {vcc*bit(6,code_a)} 40n {vcc*bit(6,code_a)} {40n + edge(bit(6,code_a), bit(6,code_b))} {vcc*bit(6,code_b)}
+ 100n {vcc*bit(6,code_b)} {100n + edge(bit(6,code_b), bit(6,code_a))} {vcc*bit(6,code_a)})
Vf7 f7 0 PWL(0 {vcc*bit(7,code_a)} 40n {vcc*bit(7,code_a)} {40n + edge(bit(7,code_a), bit(7,code_b))} {vcc*bit(7,code_b)}
+ 100n {vcc*bit(7,code_b)} {100n + edge(bit(7,code_b), bit(7,code_a))} {vcc*bit(7,code_a)})
Vf8 f8 0 PWL(0 {vcc*bit(8,code_a)} 40n {vcc*bit(8,code_a)} {40n + edge(bit(8,code_a), bit(8,code_b))} {vcc*bit(8,code_b)}
+ 100n {vcc*bit(8,code_b)} {100n + edge(bit(8,code_b), bit(8,code_a))} {vcc*bit(8,code_a)})

Xdac vtune f0 f1 f2 f3 f4 f5 f6 f7 f8 0 nbias vcc 0 tune_dac

* ---- Ring load ---------------------------------------------------------------

Vtail tail 0 1.7
XMl1 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMl2 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMl3 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMl4 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

.control
let worst = 0

* glitch beyond the two settled levels, both ways, at three carries
foreach below 63 127 255
  alterparam code_a=$below
  reset
  tran 20p 160n 0 100p
  let vt = v(vtune) * 1e3
  meas tran level_a avg vt from=30n to=39.9n
  meas tran level_b avg vt from=90n to=99.9n
  meas tran level_c avg vt from=150n to=159.9n
  meas tran low_up min vt from=40n to=100n
  meas tran high_up max vt from=40n to=100n
  meas tran low_down min vt from=100n to=160n
  meas tran high_down max vt from=100n to=160n
  let glitch_up = max(min(level_a, level_b) - low_up, high_up - max(level_a, level_b))
  let glitch_down = max(min(level_b, level_c) - low_down, high_down - max(level_b, level_c))
  let glitch = max(glitch_up, glitch_down)
  echo "glitch_mv_$below = $&glitch"
  rusage all
  if glitch > worst
    let worst = glitch
  end
end
echo "carry_glitch_mv = $&worst"
.endc

.end
