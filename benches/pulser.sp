pulser bench: window, miss flags and hold against a 3.2 GHz ring stimulus, N = 32
* -----------------------------------------------------------------------------
* pulser.sp    sel window, miss flags and hold at 3.2 GHz
* -----------------------------------------------------------------------------

.param T    = 312.5p
.param t0   = 1n
.param dref = 0.15n
.param tcal = 0.25n
.param e1   = {t0 + 32*T}
.param e2   = {t0 + 64*T}
.param e3   = {t0 + 96*T}
.param e4   = {t0 + 128*T}
.param e5   = {t0 + 160*T}

* ---- Supplies and bias -------------------------------------------------------
Vdd    vdd    0  {vdd}
Vcc    vcc    0  {vcc}
Vpcc   pcc    0  {vcc}
Vpdd   pdd    0  {vdd}
Vdcc   dcc    0  {vcc}
Xbias  nbias  vcc 0 bias

* ---- Ring phases -------------------------------------------------------------
* The ring stands until the injection at t0, then runs at 3.2 GHz with the
* expected edges (out rising) at t0 + k T. The swing is 0.46 V through the
* ring stage's 610 ohm load, and ph leads out by T/4.
Vo1    so1    0  pulse({vcc} {vcc-0.46} {t0+T/2-15p} 30p 30p {T/2-30p} {T})
Vo2    so2    0  pulse({vcc-0.46} {vcc} {t0+T/2-15p} 30p 30p {T/2-30p} {T})
Vh1    sh1    0  pulse({vcc} {vcc-0.46} {t0+T/4-15p} 30p 30p {T/2-30p} {T})
Vh2    sh2    0  pulse({vcc-0.46} {vcc} {t0+T/4-15p} 30p 30p {T/2-30p} {T})
XRo1   so1    out_p 0 rppd w=2u l=4.44u
XRo2   so2    out_n 0 rppd w=2u l=4.44u
XRh1   sh1    ph_p  0 rppd w=2u l=4.44u
XRh2   sh2    ph_n  0 rppd w=2u l=4.44u
XCw1   out_p  0 cparasitic c=15f
XCw2   out_n  0 cparasitic c=15f
XCw3   ph_p   0 cparasitic c=5f
XCw4   ph_n   0 cparasitic c=5f
* estimated wire capacitance, as in the ring

* ---- Reset while the ring stands ---------------------------------------------
Vrs    srs    0  pulse(0 {vcc} 0.1n 50p 50p 0.4n 1)
XRrs   srs    rst 0 rppd w=0.5u l=4u

* ---- inj_en and hold through level converters --------------------------------
* inj_en is high until after the k = 96 window. hold rises before the
* reference falls ahead of k = 160 and drops 1 ns after its rise.
Vie    sie    0  pulse({vdd} 0 {e3+2n} 50p 50p 1 2)
Vho    sho    0  pulse(0 {vdd} {e4+2n} 50p 50p {e5-e4-1n} 1)
Xuie   sie    inj_en vdd vcc 0 level_up
Xuho   sho    hold   vdd vcc 0 level_up

* ---- modin as from the rest of the chain at N = 32 ----------------------------
* High for one f period around the f-high period that ends at each window,
* changing 0.2 ns after the f edge as the converter and the next cell would.
Vmi    smi    0  pulse({vdd} 0 {t0+30*T-T/4+0.2n} 50p 50p {2*T-50p} {32*T})
Xmi    modin  smi vdd 0 sg13g2_inv_1

* ---- Divider cell, clocked by ph ---------------------------------------------
Xdiv   ph_p ph_n f_p f_n mod_p mod_n modin 0 rst nbias vdd dcc 0 div23_cml
XQf1   vcc    f_p   ef 0 npn13G2 Nx=1
XQf2   vcc    f_n   ef 0 npn13G2 Nx=1
XMf    ef     nbias 0 0 sg13_hv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XCw5   f_p    0 cparasitic c=10f
XCw6   f_n    0 cparasitic c=10f
* estimated wire capacitance, f to the converter input

* ---- Reference through an inverter pair and the injector ---------------------
* Edges at k = 32, 64 and 96 come 100 ps early, on time and 100 ps late, the
* edge at k = 128 meets inj_en low and the one at k = 160 ends a hold.
Vrf    srf    0  pwl(0 0
+ {tcal-25p} 0 {tcal+25p} {vdd} {tcal+0.3n} {vdd} {tcal+0.35n} 0
+ {e1-100p-dref-25p} 0 {e1-100p-dref+25p} {vdd} {e1-100p-dref+5n-25p} {vdd} {e1-100p-dref+5n+25p} 0
+ {e2-dref-25p} 0      {e2-dref+25p} {vdd}      {e2-dref+5n-25p} {vdd}      {e2-dref+5n+25p} 0
+ {e3+100p-dref-25p} 0 {e3+100p-dref+25p} {vdd} {e3+100p-dref+5n-25p} {vdd} {e3+100p-dref+5n+25p} 0
+ {e4-dref-25p} 0      {e4-dref+25p} {vdd}      {e4-dref+5n-25p} {vdd}      {e4-dref+5n+25p} 0
+ {e5-dref-25p} 0      {e5-dref+25p} {vdd}      {e5-dref+5n-25p} {vdd}      {e5-dref+5n+25p} 0)
XMa1   ra     srf 0   0   sg13_lv_nmos w=1u  l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMa2   ra     srf vdd vdd sg13_lv_pmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMa3   rb     ra  0   0   sg13_lv_nmos w=6u  l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMa4   rb     ra  vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xinj   rb     ref_p ref_n nbias vdd vcc 0 cmos2cml
XCw7   ref_p  0 cparasitic c=8f
XCw8   ref_n  0 cparasitic c=8f
* estimated wire capacitance, injector to multiplexer and pulser

* ---- Block under test --------------------------------------------------------
Xdut   sel_p sel_n early late mod_p mod_n ph_p ph_n out_p out_n ref_p ref_n
+      inj_en hold nbias pdd pcc 0 pulser

* ---- Load: the ring multiplexer's input stage ---------------------------------
* Same devices as the multiplexer in the ring, so m shows where the injected
* edge enters the ring.
XQm1   m_p    out_p e1n 0 npn13G2 Nx=2
XQm2   m_n    out_n e1n 0 npn13G2 Nx=2
XQm3   m_p    ref_p e2n 0 npn13G2 Nx=2
XQm4   m_n    ref_n e2n 0 npn13G2 Nx=2
XQm5   e1n    snl   tm  0 npn13G2 Nx=2
XQm6   e2n    spl   tm  0 npn13G2 Nx=2
XQm7   vcc    sel_p spl 0 npn13G2 Nx=1
XQm8   vcc    sel_n snl 0 npn13G2 Nx=1
XRm1   vcc    m_p   0 rppd w=2u l=4.44u
XRm2   vcc    m_n   0 rppd w=2u l=4.44u
XMm1   tm     nbias 0 0 sg13_hv_nmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
XMm2   spl    nbias 0 0 sg13_hv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMm3   snl    nbias 0 0 sg13_hv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XCw9   m_p    0 cparasitic c=5f
XCw10  m_n    0 cparasitic c=5f
* estimated wire capacitance

* ---- Load: the logic's input inverters ---------------------------------------
Xle    le     early vdd 0 sg13g2_inv_1
Xll    ll     late  vdd 0 sg13g2_inv_1

.options method=trap
.control

* ---- Reference path delay ----------------------------------------------------
* A short run times the calibration edge through the inverters and the
* injector, and the first rising out edge through its source resistor. The
* reference edges of the long run are placed with the difference.
tran 1p 1.45n 0 2p
let cal_rdiff = v(ref_p) - v(ref_n)
let cal_odiff = v(out_p) - v(out_n)
let cal_sdiff = v(so1) - v(so2)
let half      = 0.5*v(vdd)[0]
meas tran cal_src when v(srf)=$&half rise=1
meas tran cal_ref when cal_rdiff=0 rise=1
meas tran cal_so  when cal_sdiff=0 rise=1 from=1.2n
meas tran cal_out when cal_odiff=0 rise=1 from=1.2n
let path_delay = (cal_ref - cal_src) - (cal_out - cal_so)
alterparam dref = $&path_delay
reset

* ---- Main run ----------------------------------------------------------------
tran 1p 53.5n 0 2p
let vout = v(out_p) - v(out_n)
let vsel = v(sel_p) - v(sel_n)
let vref = v(ref_p) - v(ref_n)
let vmod = v(mod_p) - v(mod_n)
let vm   = v(m_p) - v(m_n)
let lvl  = 0.5*v(vdd)[0]

* expected edges
meas tran te1 when vout=0 rise=1 from=10.85n
meas tran te2 when vout=0 rise=1 from=20.85n
meas tran te3 when vout=0 rise=1 from=30.85n
meas tran te5 when vout=0 rise=1 from=50.85n

* reference edges
meas tran tr1 when vref=0 rise=1 from=10.6n
meas tran tr2 when vref=0 rise=1 from=20.6n
meas tran tr3 when vref=0 rise=1 from=30.6n
meas tran tr5 when vref=0 rise=1 from=50.6n

* sel and mod around the on-time window
meas tran tso2 when vsel=0 rise=1 from=20.7n
meas tran tsc2 when vsel=0 fall=1 from=20.7n
meas tran tmr2 when vmod=0 rise=1 from=20.5n
meas tran tmf2 when vmod=0 fall=1 from=20.5n

* flags, read 4.8 ns after each window, before the reference falls
meas tran ve1 find v(early) at=15.8n
meas tran vl1 find v(late)  at=15.8n
meas tran ve2 find v(early) at=25.8n
meas tran vl2 find v(late)  at=25.8n
meas tran ve3 find v(early) at=35.8n
meas tran vl3 find v(late)  at=35.8n

* inj_en low: sel must stay closed through the k = 128 window
meas tran sel_off_max max vsel from=40.5n to=41.5n

* hold: sel open and the multiplexer still before the edge, closed after it
meas tran sel_hold   find vsel at=50.7n
meas tran m_hold_pp  pp vm from=48n to=50.8n
meas tran tsh        when vsel=0 fall=1 from=50.8n
meas tran tmh        when vm=0 fall=1 from=50.8n
meas tran sel_after  max vsel from=51.3n to=52.5n

* supply currents over the three windows
meas tran ip avg i(Vpcc) from=10n to=40n
meas tran id avg i(Vdcc) from=10n to=40n
meas tran iq avg i(Vpdd) from=10n to=40n

* ---- Figures -----------------------------------------------------------------
let ref_m100_ps   = (tr1 - te1)*1e12
let ref_0_ps      = (tr2 - te2)*1e12
let ref_p100_ps   = (tr3 - te3)*1e12
let open_ps       = (te2 - tso2)*1e12
let close_ps      = (tsc2 - te2)*1e12
let mod_rise_ps   = (te2 - tmr2)*1e12
let mod_fall_ps   = (tmf2 - te2)*1e12
let early_m100    = ve1 gt lvl
let late_m100     = vl1 gt lvl
let early_0       = ve2 gt lvl
let late_0        = vl2 gt lvl
let early_p100    = ve3 gt lvl
let late_p100     = vl3 gt lvl
let window_rule   = early_m100 & (late_m100 eq 0) & (early_0 eq 0) & (late_0 eq 0) & (early_p100 eq 0) & late_p100
let inj_off_closed = sel_off_max lt 0
let hold_open     = sel_hold gt 0
let hold_still    = m_hold_pp lt 0.2
let hold_start_ps = (tmh - tr5)*1e12
let hold_close_ps = (tsh - tr5)*1e12
let hold_closed   = sel_after lt 0
let i_pulser_ma   = -ip*1e3
let i_div_ma      = -id*1e3
let i_vdd_ua      = -iq*1e6
let power_mw      = (-(ip + id)*v(vcc)[0] - iq*v(vdd)[0])*1e3
print ref_m100_ps ref_0_ps ref_p100_ps open_ps close_ps mod_rise_ps mod_fall_ps
print early_m100 late_m100 early_0 late_0 early_p100 late_p100 window_rule
print inj_off_closed hold_open hold_still hold_start_ps hold_close_ps hold_closed
print i_pulser_ma i_div_ma i_vdd_ua power_mw
rusage all
.endc

.end
