pulser bench: window-miss flags, sel window and hold against a 3.2 GHz ring, N = 32
* -----------------------------------------------------------------------------
* pulser.sp    miss flags, sel window and hold at 3.2 GHz
* -----------------------------------------------------------------------------

.param T    = 312.5p
.param t0   = 1n
.param dref = 0
.param tcal = 0.25n
.param span = 32
.param e1   = {t0 + span*T}
.param e2   = {t0 + 2*span*T}
.param e3   = {t0 + 3*span*T}
.param e4   = {t0 + 4*span*T}
.param e5   = {t0 + 5*span*T}
.param e6   = {t0 + 6*span*T}
.param e7   = {t0 + 7*span*T}
.param o1   = -100p
.param o2   = -40p
.param o3   = 0
.param o4   = 40p
.param o5   = 100p
.param o6   = -100p
.param o7   = 0
.param rlo  = {vcc-0.35}
.param high = 5n
.param tinj = {e5+2n}
.param thld = {e6+2n}

* ---- Supplies and bias -------------------------------------------------------
Vdd    vdd    0  {vdd}
Vcc    vcc    0  {vcc}
Vpcc   pcc    0  {vcc}
Vpdd   pdd    0  {vdd}
Xbias  nbias  vcc 0 bias

* ---- Ring phases -------------------------------------------------------------
* The ring stands until t0, then runs at 3.2 GHz with the expected edges (out
* rising) at t0 + k T. The swing is 0.46 V through the ring stage's 610 ohm
* load, and ph leads out by T/4.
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

* ---- mod as from the first divider cell ---------------------------------------
* High for one ring period around each window, through the cell's 0.4 V load.
* The edges sit near the latest rise (-170 ps) and earliest fall (+109 ps) that
* the cell showed against the expected edge over the corners.
Vm1    sm1    0  pulse({vcc-0.4} {vcc} {e1-190p} 40p 40p {240p} {span*T})
Vm2    sm2    0  pulse({vcc} {vcc-0.4} {e1-190p} 40p 40p {240p} {span*T})
XRm1   sm1    mod_p 0 rppd w=0.5u l=3.6u
XRm2   sm2    mod_n 0 rppd w=0.5u l=3.6u
XCw5   mod_p  0 cparasitic c=8f
XCw6   mod_n  0 cparasitic c=8f
* estimated wire capacitance, mod to the pulser

* ---- inj_en and hold through level converters --------------------------------
* inj_en falls after the k = 160 window, so the k = 192 edge, 100 ps early,
* meets it low. hold rises before the reference falls ahead of k = 224 and
* drops 1 ns after its rise.
Vie    sie    0  pulse({vdd} 0 {tinj} 50p 50p 1 2)
Vho    sho    0  pulse(0 {vdd} {thld} 50p 50p {e7-e6-1n} 1)
Xuie   sie    inj_en vdd vcc 0 level_up
Xuho   sho    hold   vdd vcc 0 level_up

* ---- Reference as from the injector ------------------------------------------
* 0.35 V through the injector's 380 ohm loads with 30 ps edges. Each edge is
* placed at its offset from the expected ring edge, less the difference
* between the two source paths that the short run measures.
Vr1    sr1    0  pwl(0 {rlo}
+ {tcal-15p} {rlo} {tcal+15p} {vcc} {tcal+0.3n} {vcc} {tcal+0.33n} {rlo}
+ {e1+o1-dref-15p} {rlo} {e1+o1-dref+15p} {vcc} {e1+o1-dref+high-15p} {vcc} {e1+o1-dref+high+15p} {rlo}
+ {e2+o2-dref-15p} {rlo} {e2+o2-dref+15p} {vcc} {e2+o2-dref+high-15p} {vcc} {e2+o2-dref+high+15p} {rlo}
+ {e3+o3-dref-15p} {rlo} {e3+o3-dref+15p} {vcc} {e3+o3-dref+high-15p} {vcc} {e3+o3-dref+high+15p} {rlo}
+ {e4+o4-dref-15p} {rlo} {e4+o4-dref+15p} {vcc} {e4+o4-dref+high-15p} {vcc} {e4+o4-dref+high+15p} {rlo}
+ {e5+o5-dref-15p} {rlo} {e5+o5-dref+15p} {vcc} {e5+o5-dref+high-15p} {vcc} {e5+o5-dref+high+15p} {rlo}
+ {e6+o6-dref-15p} {rlo} {e6+o6-dref+15p} {vcc} {e6+o6-dref+high-15p} {vcc} {e6+o6-dref+high+15p} {rlo}
+ {e7+o7-dref-15p} {rlo} {e7+o7-dref+15p} {vcc} {e7+o7-dref+high-15p} {vcc} {e7+o7-dref+high+15p} {rlo})
Vr2    sr2    0  pwl(0 {vcc}
+ {tcal-15p} {vcc} {tcal+15p} {rlo} {tcal+0.3n} {rlo} {tcal+0.33n} {vcc}
+ {e1+o1-dref-15p} {vcc} {e1+o1-dref+15p} {rlo} {e1+o1-dref+high-15p} {rlo} {e1+o1-dref+high+15p} {vcc}
+ {e2+o2-dref-15p} {vcc} {e2+o2-dref+15p} {rlo} {e2+o2-dref+high-15p} {rlo} {e2+o2-dref+high+15p} {vcc}
+ {e3+o3-dref-15p} {vcc} {e3+o3-dref+15p} {rlo} {e3+o3-dref+high-15p} {rlo} {e3+o3-dref+high+15p} {vcc}
+ {e4+o4-dref-15p} {vcc} {e4+o4-dref+15p} {rlo} {e4+o4-dref+high-15p} {rlo} {e4+o4-dref+high+15p} {vcc}
+ {e5+o5-dref-15p} {vcc} {e5+o5-dref+15p} {rlo} {e5+o5-dref+high-15p} {rlo} {e5+o5-dref+high+15p} {vcc}
+ {e6+o6-dref-15p} {vcc} {e6+o6-dref+15p} {rlo} {e6+o6-dref+high-15p} {rlo} {e6+o6-dref+high+15p} {vcc}
+ {e7+o7-dref-15p} {vcc} {e7+o7-dref+15p} {rlo} {e7+o7-dref+high-15p} {rlo} {e7+o7-dref+high+15p} {vcc})
XRr1   sr1    ref_p 0 rppd w=2u l=2.66u
XRr2   sr2    ref_n 0 rppd w=2u l=2.66u
XCw7   ref_p  0 cparasitic c=12f
XCw8   ref_n  0 cparasitic c=12f
* estimated wire capacitance, injector output and its line to multiplexer and pulser

* ---- Block under test --------------------------------------------------------
Xdut   sel_p sel_n early late mod_p mod_n ph_p ph_n out_p out_n ref_p ref_n
+      inj_en hold nbias pdd pcc 0 pulser

* ---- Load: the ring multiplexer ----------------------------------------------
* The devices of the multiplexer in the ring, so m shows where the injected
* edge enters the ring.
XQm1   m_p    out_p e1n 0 npn13G2 Nx=2
XQm2   m_n    out_n e1n 0 npn13G2 Nx=2
XQm3   m_p    ref_p e2n 0 npn13G2 Nx=2
XQm4   m_n    ref_n e2n 0 npn13G2 Nx=2
XQm5   e1n    snl   tm  0 npn13G2 Nx=2
XQm6   e2n    spl   tm  0 npn13G2 Nx=2
XQm7   vcc    sel_p spl 0 npn13G2 Nx=1
XQm8   vcc    sel_n snl 0 npn13G2 Nx=1
XRm3   vcc    m_p   0 rppd w=2u l=4.44u
XRm4   vcc    m_n   0 rppd w=2u l=4.44u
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
* A short run times the calibration edge and the first rising out edge, each
* from its source to the pulser's pins.
tran 1p 1.45n 0 2p
let cal_rdiff = v(ref_p) - v(ref_n)
let cal_sdiff = v(sr1) - v(sr2)
let cal_odiff = v(out_p) - v(out_n)
let cal_hdiff = v(so1) - v(so2)
meas tran cal_src when cal_sdiff=0 rise=1
meas tran cal_ref when cal_rdiff=0 rise=1
meas tran cal_so  when cal_hdiff=0 rise=1 from=1.2n
meas tran cal_out when cal_odiff=0 rise=1 from=1.2n
let path_delay = (cal_ref - cal_src) - (cal_out - cal_so)
alterparam dref = $&path_delay
rusage time
reset

* ---- Main run ----------------------------------------------------------------
tran 1p 73.5n 0 4p
let vout = v(out_p) - v(out_n)
let vsel = v(sel_p) - v(sel_n)
let vref = v(ref_p) - v(ref_n)
let vm   = v(m_p) - v(m_n)
let lvl  = 0.5*v(vdd)[0]

* expected edges
meas tran te1 when vout=0 rise=1 from=10.85n
meas tran te2 when vout=0 rise=1 from=20.85n
meas tran te3 when vout=0 rise=1 from=30.85n
meas tran te4 when vout=0 rise=1 from=40.85n
meas tran te5 when vout=0 rise=1 from=50.85n
meas tran te7 when vout=0 rise=1 from=70.85n

* reference edges
meas tran tr1 when vref=0 rise=1 from=10.6n
meas tran tr2 when vref=0 rise=1 from=20.6n
meas tran tr3 when vref=0 rise=1 from=30.6n
meas tran tr4 when vref=0 rise=1 from=40.6n
meas tran tr5 when vref=0 rise=1 from=50.6n
meas tran tr7 when vref=0 rise=1 from=70.6n

* sel around the on-time window
meas tran tso3 when vsel=0 rise=1 from=30.7n
meas tran tsc3 when vsel=0 fall=1 from=30.7n

* flags, read 4.8 ns after each window, before the reference falls
meas tran ve1 find v(early) at=15.8n
meas tran vl1 find v(late)  at=15.8n
meas tran ve2 find v(early) at=25.8n
meas tran vl2 find v(late)  at=25.8n
meas tran ve3 find v(early) at=35.8n
meas tran vl3 find v(late)  at=35.8n
meas tran ve4 find v(early) at=45.8n
meas tran vl4 find v(late)  at=45.8n
meas tran ve5 find v(early) at=55.8n
meas tran vl5 find v(late)  at=55.8n
meas tran ve6 find v(early) at=65.8n
meas tran vl6 find v(late)  at=65.8n

* inj_en low: sel stays closed through the k = 192 window
meas tran sel_off_max max vsel from=60.5n to=61.5n

* hold: sel open and the multiplexer still before the edge, closed after it
meas tran sel_hold   find vsel at=70.7n
meas tran m_hold_pp  pp vm from=68n to=70.8n
meas tran tsh        when vsel=0 fall=1 from=70.8n
meas tran tmh        when vm=0 fall=1 from=70.8n
meas tran sel_after  max vsel from=71.3n to=72.5n

* supply currents over the five injected windows
meas tran ip avg i(Vpcc) from=10n to=60n
meas tran iq avg i(Vpdd) from=10n to=60n

* ---- Figures -----------------------------------------------------------------
let ref_m100_ps       = (tr1 - te1)*1e12
let ref_m40_ps        = (tr2 - te2)*1e12
let ref_0_ps          = (tr3 - te3)*1e12
let ref_p40_ps        = (tr4 - te4)*1e12
let ref_p100_ps       = (tr5 - te5)*1e12
let open_ps           = (te3 - tso3)*1e12
let close_ps          = (tsc3 - te3)*1e12
let early_at_minus100 = ve1 gt lvl
let late_at_plus100   = vl5 gt lvl
let flags_at_minus40  = (ve2 gt lvl) + (vl2 gt lvl)
let flags_at_plus40   = (ve4 gt lvl) + (vl4 gt lvl)
let flags_on_time     = (ve3 gt lvl) + (vl3 gt lvl)
let wrong_flags_at_100 = (vl1 gt lvl) + (ve5 gt lvl)
let flags_held_inj_off = ((ve6 gt lvl) eq (ve5 gt lvl)) & ((vl6 gt lvl) eq (vl5 gt lvl))
let inj_off_closed    = sel_off_max lt 0
let hold_open         = sel_hold gt 0
let hold_still        = m_hold_pp lt 0.2
let hold_start_ps     = (tmh - tr7)*1e12
let hold_close_ps     = (tsh - tr7)*1e12
let hold_closed       = sel_after lt 0
let i_pulser_ma       = -ip*1e3
let i_vdd_ua          = -iq*1e6
let power_mw          = (-ip*v(vcc)[0] - iq*v(vdd)[0])*1e3
print ref_m100_ps ref_m40_ps ref_0_ps ref_p40_ps ref_p100_ps open_ps close_ps
print early_at_minus100 late_at_plus100 flags_at_minus40 flags_at_plus40 flags_on_time
print wrong_flags_at_100 flags_held_inj_off inj_off_closed
print hold_open hold_still hold_start_ps hold_close_ps hold_closed
print i_pulser_ma i_vdd_ua power_mw
rusage all
.endc

.end
