bbpd offset, resolve time and supply current
* -----------------------------------------------------------------------------
* bbpd.sp    phase detector offset and resolve bench
* -----------------------------------------------------------------------------

.param skew   = 0
.param tstart = 1n
.param tring  = 312.5p
.param ramp   = 50p

* ---- Supplies ----------------------------------------------------------------
Vdd   vdd      0  {vdd}
Vdut  vdd_dut  0  {vdd}

* ---- Reference edge and ring tap --------------------------------------------
* Linear 50 ps ramps give 30 ps from 20 to 80 %. The third ring edge is the one
* placed skew after the clock edge, so the tap has run for two periods first.
Vclk  clk_src  0  pulse(0 {vdd} {tstart} {ramp} {ramp} 5n 10n)
Vd    d_src    0  pulse(0 {vdd} {tstart+skew-2*tring} {ramp} {ramp} {tring/2-ramp} {tring})
Rclk  clk_src  clk  100
Rd    d_src    d    100
* estimated wire capacitance
XCw1  clk  0  cparasitic c=2f
XCw2  d    0  cparasitic c=2f

* ---- Detector ----------------------------------------------------------------
Xdut  clk d q vdd_dut 0 bbpd

* ---- Load: capture flip-flop on the falling reference edge ------------------
Xclkb  clk_b  clk  vdd 0 sg13g2_inv_1
Xcap   q_cap  q_capb  clk_b  q  vdd  vdd 0 sg13g2_dfrbp_1
* estimated wire capacitance
XCw3   q  0  cparasitic c=3f

.ic v(q)=0 v(xdut.qb)={vdd}
.options method=trap

* ---- Sweep, bisection and supply current ------------------------------------
* State vectors are made before the first run. A new name made after a run
* lands in that run's plot and is lost to the next one.
* Each point is a fresh 2.5 ns run from q low, so a late edge leaves q low and
* an early one sets it. The resolve time runs from clk at half swing until the
* latch outputs are 80 % apart, or until q crosses half swing where it flips.
.control
let npoint   = 14
let skew_pin = vector(npoint)
let decision = vector(npoint)
let resolve  = vector(npoint)
let k        = 0
let flips    = 0
let lo       = -1
let hi       = -1
let s_lo     = 0
let s_hi     = 0
let s_mid    = 0
let pin_lo   = 0
let pin_hi   = 0

* coarse sweep
foreach s -20p -15p -10p -5p 0 5p 10p 15p 20p
  alterparam skew = $s
  reset
  tran 2p 2.5n 0 2p
  let vmid = v(vdd)[0]/2
  let vdec = 0.8*v(vdd)[0]
  let split = abs(v(xdut.set_n) - v(xdut.reset_n))
  meas tran t_clk when v(clk)=$&vmid rise=1
  let from = t_clk - 150p
  meas tran t_d when v(d)=$&vmid rise=1 from=$&from
  meas tran t_split when split=$&vdec rise=1 from=$&t_clk
  meas tran q_end find v(q) at=2.4n
  let t_done = t_split
  if q_end gt vmid
    meas tran t_q when v(q)=$&vmid rise=1
    if t_q gt t_done
      let t_done = t_q
    end
  end
  let skew_pin[k] = t_d - t_clk
  let decision[k] = q_end gt vmid
  let resolve[k]  = t_done - t_clk
  if k > 0
    if decision[k] ne decision[k-1]
      let flips = flips + 1
      let lo = k - 1
      let hi = k
    end
  end
  let k = k + 1
end

if (flips ne 1) or (decision[0] ne 1) or (decision[8] ne 0)
  echo "Error: the decision does not flip once from 1 to 0 between -20 and +20 ps"
  quit 1
end

* bisection of the flip interval, 5 steps to 0.16 ps
let s_lo   = -20p + 5p*lo
let s_hi   = -20p + 5p*hi
let pin_lo = skew_pin[lo]
let pin_hi = skew_pin[hi]

while k < npoint
  let s_mid = (s_lo + s_hi)/2
  alterparam skew = $&s_mid
  reset
  tran 2p 2.5n 0 2p
  let vmid = v(vdd)[0]/2
  let vdec = 0.8*v(vdd)[0]
  let split = abs(v(xdut.set_n) - v(xdut.reset_n))
  meas tran t_clk when v(clk)=$&vmid rise=1
  let from = t_clk - 150p
  meas tran t_d when v(d)=$&vmid rise=1 from=$&from
  meas tran t_split when split=$&vdec rise=1 from=$&t_clk
  meas tran q_end find v(q) at=2.4n
  let t_done = t_split
  if q_end gt vmid
    meas tran t_q when v(q)=$&vmid rise=1
    if t_q gt t_done
      let t_done = t_q
    end
    let s_lo   = s_mid
    let pin_lo = t_d - t_clk
  else
    let s_hi   = s_mid
    let pin_hi = t_d - t_clk
  end
  let skew_pin[k] = t_d - t_clk
  let decision[k] = q_end gt vmid
  let resolve[k]  = t_done - t_clk
  let k = k + 1
end

* supply current over one reference period
alterparam skew = 0
reset
tran 2p 11.5n 0 2p
let vlow  = 0.2*v(vdd)[0]
let vhigh = 0.8*v(vdd)[0]
meas tran i_dut avg i(vdut) from=1n to=11n
meas tran t_clk_low  when v(clk)=$&vlow  rise=1
meas tran t_clk_high when v(clk)=$&vhigh rise=1
meas tran t_d_low    when v(d)=$&vlow    rise=3
meas tran t_d_high   when v(d)=$&vhigh   rise=3

* results
echo "point  skew_ps  q  resolve_ps"
let k = 0
while k < npoint
  let sp = skew_pin[k]*1e12
  let dk = decision[k]
  let rp = resolve[k]*1e12
  echo "$&k  $&sp  $&dk  $&rp"
  let k = k + 1
end
let offset_ps   = (pin_lo + pin_hi)/2*1e12
let resolve_ns  = vecmax(resolve)*1e9
let idd_ua      = -i_dut*1e6
let power_uw    = idd_ua*v(vdd)[0]
let edge_clk_ps = (t_clk_high - t_clk_low)*1e12
let edge_d_ps   = (t_d_high - t_d_low)*1e12
print offset_ps resolve_ns idd_ua power_uw edge_clk_ps edge_d_ps
.endc

.end
