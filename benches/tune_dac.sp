* tune_dac codes, carries and filter corner
* -----------------------------------------------------------------------------
* tune_dac.sp    DAC output at the major carries, and its filter corner
* -----------------------------------------------------------------------------
* The load is the four gates that mring hangs on vtune: three latch tails and
* the copy that sets the returned current. Each copy reads the latch current
* of one ring stage.

.param code=0

* ---- Supply, bias and code ---------------------------------------------------

Vcc vcc 0 {vcc}
Xbias nbias vcc 0 bias

Vf0 g0 0 {vcc * (floor(code / 1)   - 2 * floor(code / 2))}
Vf1 g1 0 {vcc * (floor(code / 2)   - 2 * floor(code / 4))}
Vf2 g2 0 {vcc * (floor(code / 4)   - 2 * floor(code / 8))}
Vf3 g3 0 {vcc * (floor(code / 8)   - 2 * floor(code / 16))}
Vf4 g4 0 {vcc * (floor(code / 16)  - 2 * floor(code / 32))}
Vf5 g5 0 {vcc * (floor(code / 32)  - 2 * floor(code / 64))}
Vf6 g6 0 {vcc * (floor(code / 64)  - 2 * floor(code / 128))}
Vf7 g7 0 {vcc * (floor(code / 128) - 2 * floor(code / 256))}
Vf8 g8 0 {vcc * (floor(code / 256) - 2 * floor(code / 512))}
Rf0 g0 f0 1k
Rf1 g1 f1 1k
Rf2 g2 f2 1k
Rf3 g3 f3 1k
Rf4 g4 f4 1k
Rf5 g5 f5 1k
Rf6 g6 f6 1k
Rf7 g7 f7 1k
Rf8 g8 f8 1k

Xdac vtune f0 f1 f2 f3 f4 f5 f6 f7 f8 0 nbias vcc 0 tune_dac

* ---- Ring load ---------------------------------------------------------------

Vtail tail 0 1.7
XMl1 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMl2 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMl3 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMl4 tail vtune 0 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* ---- Test current for the filter ---------------------------------------------
* A small-signal current into the output diode node stands for a code step. It
* carries no DC, so it leaves every operating point alone.

Iac 0 xdac.vraw dc 0 ac 1n

.control
* codes at the ends and across the major carries
foreach c 0 1 63 64 255 256 510 511
  alterparam code=$c
  reset
  op
  let vt = v(vtune)
  let il = -i(vtail) / 4 * 1e6
  echo "vtune_$c = $&vt"
  echo "i_latch_ua_$c = $&il"
  set i$c = "$&il"
end

* mean step and the least step at a carry, as latch current of one stage
let lsb_na = ($i0 - $i511) / 511 * 1e3
let s0 = $i0 - $i1
let s1 = $i63 - $i64
let s2 = $i255 - $i256
let s3 = $i510 - $i511
set carries = "$&s0 $&s1 $&s2 $&s3"
compose steps values $carries
let step_min_na = minimum(steps) * 1e3
let step_min_lsb = step_min_na / lsb_na
print lsb_na step_min_na step_min_lsb

* filter corner at mid code
alterparam code=256
reset
ac dec 40 10k 1g
let flat = vdb(vtune)[0] - 3
set flat = "$&flat"
meas ac filter_hz when vdb(vtune)=$flat fall=1
let filter_mhz = filter_hz / 1e6
print filter_mhz
.endc

.end
