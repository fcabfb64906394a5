outbuf swing, duty and power into the serializer load
* -----------------------------------------------------------------------------
* outbuf.sp    output buffer bench at 3.2 GHz
* -----------------------------------------------------------------------------

.param tring = 312.5p
.param ramp  = 50p
.param swing = 0.35

* ---- Supplies and bias -------------------------------------------------------
* The bias block's output device, fed with its 0.5 mA.
Vcc   vcc      0  {vcc}
Vdut  vcc_dut  0  {vcc}
Ibias vcc   nbias  0.5m
XMb   nbias nbias 0 0 sg13_hv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* ---- Ring clock, 3.2 GHz CML -------------------------------------------------
* 350 mV below vcc behind 200 ohm, about the ring's load resistance.
Vp    ring_p  0  pulse({vcc} {vcc-swing} 1n {ramp} {ramp} {tring/2-ramp} {tring})
Vn    ring_n  0  pulse({vcc-swing} {vcc} 1n {ramp} {ramp} {tring/2-ramp} {tring})
Rp    ring_p  in_p  200
Rn    ring_n  in_n  200

* ---- Buffer ------------------------------------------------------------------
Xdut  in_p in_n out_p out_n nbias vcc_dut 0 outbuf

* ---- Load: 200 um of wire and the serializer clock input ---------------------
* The wire is a pi of 2 x 20 fF (0.2 fF/um, estimated wire capacitance) around
* 30 ohm of rsil for its resistance. The serializer input is 60 fF of MIM.
XCw1  out_p  0  cparasitic c=20f
XCw2  out_n  0  cparasitic c=20f
XRw1  out_p  far_p  0  rsil w=1u l=3u
XRw2  out_n  far_n  0  rsil w=1u l=3u
XCw3  far_p  0  cparasitic c=20f
XCw4  far_n  0  cparasitic c=20f
XCl1  far_p  0  cap_cmim w=6.3u l=6.3u
XCl2  far_n  0  cap_cmim w=6.3u l=6.3u

* ---- Analysis ----------------------------------------------------------------
* The first crossing falls, so a high phase runs from rise k to fall k+1.
.options method=trap
.tran 2p 6n 0 2p

.meas tran diff_max  max  par('v(far_p)-v(far_n)') from=3.5n to=6n
.meas tran diff_min  min  par('v(far_p)-v(far_n)') from=3.5n to=6n
.meas tran high_from when par('v(far_p)-v(far_n)')=0 rise=8
.meas tran high_to   when par('v(far_p)-v(far_n)')=0 fall=9
.meas tran next_from when par('v(far_p)-v(far_n)')=0 rise=9
.meas tran i_dut     avg  i(vdut) from=3.5n to=6n

.meas tran swing_mv  param='(diff_max - diff_min)*1000'
.meas tran duty_pct  param='(high_to - high_from)/(next_from - high_from)*100'
.meas tran power_mw  param='-i_dut*vcc*1000'

.end
