* bias reference current over supply and start-up
* -----------------------------------------------------------------------------
* bias.sp    bias reference current, supply steps and start-up
* -----------------------------------------------------------------------------
* The current is read in a 1:1 copy of the nbias diode, as every 2.5 V block
* mirrors it, with its drain at a typical tail voltage.

.param scale=1

* ---- Supply and cell ---------------------------------------------------------

Vcc vcc 0 dc {vcc*scale} pwl(0 0 10u {vcc*scale})
Xbias nbias vcc 0 bias

* ---- Mirror copy -------------------------------------------------------------

Vtail tail 0 1.4
XMcopy tail nbias 0 0 sg13_hv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

.control
* nominal supply
op
let i_ref_ua = -i(vtail) * 1e6
let p_bias_mw = -i(vcc) * v(vcc) * 1e3
print i_ref_ua p_bias_mw
set ref = "$&i_ref_ua"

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
print i_high_ua supply_pct

* start-up as the supply ramps from zero over 10 us
alterparam scale=1
reset
tran 20n 15u
let last = length(time) - 1
let i_start_ua = -i(vtail)[last] * 1e6
print i_start_ua
.endc

.end
