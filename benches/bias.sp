* bias reference current over supply and start-up
* -----------------------------------------------------------------------------
* bias.sp    bias reference current, supply steps and start-up
* -----------------------------------------------------------------------------
* The current is read in a 1:1 copy of the nbias diode, as every 2.5 V block
* mirrors it, with its drain at a typical tail voltage.

.param scale=1 ramp=10u

* ---- Supply and cell ---------------------------------------------------------

Vcc vcc 0 dc {vcc*scale} pwl(0 0 {ramp} {vcc*scale})
Xbias nbias vcc 0 bias

* ---- Bias line load ----------------------------------------------------------
* Estimate. The top level ties 864 um2 of sg13_hv_nmos gate to nbias: the
* ring 256, two cmos2cml 176, outbuf 160, divider 120, pulser 104, three
* cml2cmos 48 and tune_dac 0.4. At the kit's 7.43 nm oxide, 4.65 fF/um2, that
* is 4.0 pF, taken whole as a MIM. The kit model gives the saturated gates
* 2.5 pF at tt, so the estimate errs on the slow side.

XCgate nbias 0 cap_cmim w=51.8u l=51.8u
XCwire nbias 0 cparasitic c=20f

* ---- Mirror copy -------------------------------------------------------------

Vtail tail 0 1.4
XMcopy tail nbias 0 0 sg13_hv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

.control
set failures = 0

* nominal supply
op
let i_ref_ua = -i(vtail) * 1e6
let p_bias_mw = -i(vcc) * v(vcc) * 1e3
let startup_mv = v(xbias.s) * 1e3
print i_ref_ua p_bias_mw startup_mv
set ref = "$&i_ref_ua"
set nbias_final = "$&v(nbias)"

* The start-up must be off once the core runs, so its node must sit near
* vss, well below the threshold of the devices it drives.
if startup_mv gt 100
  echo "error: the start-up node stands at $&startup_mv mV with the core running"
  set failures = 1
end

* supply 5 % low and 5 % high
alterparam scale=0.95
reset
op
let i_low_ua = -i(vtail) * 1e6
print i_low_ua
set low = "$&i_low_ua"
alterparam scale=1.05
reset
op
let i_high_ua = -i(vtail) * 1e6
let supply_pct = max(abs($low - $ref), abs(i_high_ua - $ref)) / $ref * 100
let i_min_ua = min(min($low, $ref), i_high_ua)
let i_max_ua = max(max($low, $ref), i_high_ua)
print i_high_ua supply_pct i_min_ua i_max_ua

* start-up as the supply ramps from zero over 10 us
alterparam scale=1
reset
tran 20n 15u
let last = length(time) - 1
let i_start_ua = -i(vtail)[last] * 1e6
print i_start_ua
if abs(i_start_ua - $ref) gt 0.01 * $ref
  echo "error: the slow ramp ends at $&i_start_ua uA against $ref uA"
  set failures = 1
end

* power-up from zero over 2 ns
* start_ns runs from the supply reaching 95 % to the last time nbias is more
* than 1 % from its operating point. The run goes on long enough to show it
* settled, and fails if nbias is still outside at its end.
alterparam ramp=2n
reset
tran 20p 120n 0 20p uic
let outside = abs(v(nbias) - $nbias_final) gt 0.01 * $nbias_final
let last = length(time) - 1
if outside[last] gt 0
  echo "error: nbias is still outside 1 % of $nbias_final V at 120 ns"
  set failures = 1
else
  let supplied = v(vcc) ge 0.95 * v(vcc)[last]
  let start_ns = (vecmax(time * outside) - vecmin(time + 1 - supplied)) * 1e9
  let nbias_peak = vecmax(v(nbias))
  print start_ns nbias_peak
end

* ngspice CPU from /proc, model loading included
* ngspice hands the command over in lower case, hence the upper().
set cpu = `python3 -c "import os, operator; field = operator.itemgetter; shell = open('/proc/%d/stat' % os.getppid()).read().split(); spice = open('/proc/%s/stat' % field(3)(shell)).read().split(); print((int(field(13)(spice)) + int(field(14)(spice))) / os.sysconf('SC_CLK_TCK'.upper()))"`
echo "cpu_s = $cpu"
rusage all

if $failures
  quit 1
end
.endc

.end
