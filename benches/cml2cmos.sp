KHORIS cml2cmos at 2.0, 3.2 and 4.0 GHz, tap copy into the detector, divider copy into a 2/3 cell
* -----------------------------------------------------------------------------
* cml2cmos.sp    converter swing, duty and delay bench
* -----------------------------------------------------------------------------

.param fin = 4e9
.param ramp = 2n

* ---- Supplies and bias -------------------------------------------------------
* Each run powers up from zero, because the operating point of the converter's
* poly-resistor divider does not converge at -40 C. The tap copy has supplies
* of its own so that its power can be read.
Vdd    vdd    0  pwl(0 0 {ramp} {vdd})
Vcc    vcc    0  pwl(0 0 {ramp} {vcc})
Vddt   vddt   0  pwl(0 0 {ramp} {vdd})
Vcct   vcct   0  pwl(0 0 {ramp} {vcc})
Xbias  nbias  vcc  0  bias

* ---- Stimulus ----------------------------------------------------------------
Vsp    sp     0  pulse({vcc-0.5} {vcc-0.05} 0 30p 30p {0.5/fin-30p} {1/fin})
Vsn    sn     0  pulse({vcc-0.05} {vcc-0.5} 0 30p 30p {0.5/fin-30p} {1/fin})

* ---- Ring-like source for the tap copy ---------------------------------------
* The load resistors and tail are those of a ring delay stage.
XRa1   sp     ba_p   0  rppd w=1u l=2u
XRa2   sn     ba_n   0  rppd w=1u l=2u
XQa1   in_n   ba_p   ea 0  npn13G2 Nx=1
XQa2   in_p   ba_n   ea 0  npn13G2 Nx=1
XRa3   vcc    in_p   0  rppd w=2u l=4.44u
XRa4   vcc    in_n   0  rppd w=2u l=4.44u
XMa    ea     nbias  0  0  sg13_hv_nmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u

* ---- Source for the divider copy, as the CML buffer of the chain ------------
XRb1   sp     bb_p   0  rppd w=1u l=2u
XRb2   sn     bb_n   0  rppd w=1u l=2u
XQb1   dv_n   bb_p   eb 0  npn13G2 Nx=1
XQb2   dv_p   bb_n   eb 0  npn13G2 Nx=1
XRb3   vcc    dv_p   0  rppd w=0.5u l=3.2u
XRb4   vcc    dv_n   0  rppd w=0.5u l=3.2u
XMb    eb     nbias  0  0  sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* ---- Converters and their loads ---------------------------------------------
* The detector's clock stands low, so its data input shows its tracking load.
Xtap   in_p   in_n   tap  nbias vddt vcct 0 cml2cmos
Xpd    0      tap    q    vdd   0   bbpd
Xdivc  dv_p   dv_n   dck  nbias vdd vcc 0 cml2cmos
Xcell  dck    f1     vdd  mo    0   0   vdd 0 div23_cmos

.options method=trap

.control
let freqs = vector(3)
let freqs[0] = 2e9
let freqs[1] = 3.2e9
let freqs[2] = 4e9
let index = 0
set failures = 0

* nbias is within 1% by the first measured period at the slowest crossing (bias bench, 14.3 ns)
let settle = 15e-9
let tap_swing_min = 200
let div_swing_min = 200

foreach tag 2g0 3g2 4g0
  let f = freqs[index]
  let index = index + 1
  alterparam fin = $&f
  reset
  let period = 1/f
  let stop = settle + 20*period
  tran 1p $&stop 0 2p uic
  let start = stop - 6*period
  let vin = v(in_p) - v(in_n)
  let vdiv = v(dv_p) - v(dv_n)
  let supply = -1
  meas tran supply avg v(vdd) from=$&start to=$&stop
  let half = supply/2

  * swing of both copies, clipped at the rails
  let top = -1
  let bottom = 2
  meas tran top max v(tap) from=$&start to=$&stop
  meas tran bottom min v(tap) from=$&start to=$&stop
  let high = top - (top - supply)*(top gt supply)
  let low = bottom*(bottom gt 0)
  let swing = 100*(high - low)/supply
  let div_top = -1
  let div_bottom = 2
  meas tran div_top max v(dck) from=$&start to=$&stop
  meas tran div_bottom min v(dck) from=$&start to=$&stop
  let div_high = div_top - (div_top - supply)*(div_top gt supply)
  let div_low = div_bottom*(div_bottom gt 0)
  let div_swing = 100*(div_high - div_low)/supply

  * power of the tap copy
  let tap_vdd_current = 1
  let tap_vcc_current = 1
  let vcc_level = -1
  meas tran tap_vdd_current avg i(Vddt) from=$&start to=$&stop
  meas tran tap_vcc_current avg i(Vcct) from=$&start to=$&stop
  meas tran vcc_level avg v(vcct) from=$&start to=$&stop
  let power = -1e6*(tap_vdd_current*supply + tap_vcc_current*vcc_level)

  * delay from the input crossing to the tap rising through half supply
  let in_rise = -1
  let tap_rise = -1
  meas tran in_rise when vin=0 rise=1 td=$&start
  meas tran tap_rise when v(tap)=$&half rise=1 td=$&in_rise
  let delay = (tap_rise - in_rise)*1e12

  * duty over four periods, for both copies
  let which = 0
  foreach node tap dck
    let high_time = 0
    let first = -1
    let last = -1
    meas tran first when v($node)=$&half rise=1 td=$&start
    let edge = first
    let cycle = 0
    while cycle lt 4
      let fall = -1
      let next = -1
      meas tran fall when v($node)=$&half fall=1 td=$&edge
      meas tran next when v($node)=$&half rise=1 td=$&fall
      if fall lt 0 or next lt 0
        let high_time = -1
        break
      end
      let high_time = high_time + fall - edge
      let edge = next
      let cycle = cycle + 1
    end
    if first lt 0 or high_time lt 0
      echo "error: $node has too few edges at $tag"
      set failures = 1
    else
      let duty = 100*high_time/(edge - first)
      if which = 0
        echo "duty_pct_$tag = $&duty"
      else
        echo "duty_div_pct_$tag = $&duty"
      end
    end
    let which = which + 1
  end

  if supply lt 0 or top lt 0 or bottom gt 1.5 or in_rise lt 0 or tap_rise lt 0
    echo "error: tap copy measures failed at $tag"
    set failures = 1
  else
    echo "swing_pct_$tag = $&swing"
    echo "delay_ps_$tag = $&delay"
  end
  if div_top lt 0 or div_bottom gt 1.5
    echo "error: divider copy swing measures failed at $tag"
    set failures = 1
  else
    echo "swing_div_pct_$tag = $&div_swing"
  end
  if tap_vdd_current gt 0 or tap_vcc_current gt 0 or vcc_level lt 0
    echo "error: tap copy supply measures failed at $tag"
    set failures = 1
  else
    echo "power_uw_$tag = $&power"
  end
  let tap_swing_min = tap_swing_min - (tap_swing_min - swing)*(swing lt tap_swing_min)
  let div_swing_min = div_swing_min - (div_swing_min - div_swing)*(div_swing lt div_swing_min)
end

if $failures = 0
  echo "tap_swing_min_pct = $&tap_swing_min"
  echo "div_swing_min_pct = $&div_swing_min"
end

rusage all
if $failures
  quit 1
end
.endc
.end
