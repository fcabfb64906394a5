divcml bench: first 2/3 cell dividing by 2 and by 3 at 4.0 GHz input
* -----------------------------------------------------------------------------
* div23_cml.sp    first divider cell, both ratios at 4.0 GHz
* -----------------------------------------------------------------------------

.param T    = 250p
.param t0   = 1n
.param pbit = 0

* ---- Supplies and bias -------------------------------------------------------
Vdd    vdd    0  {vdd}
Vcc    vcc    0  {vcc}
Vdcc   dcc    0  {vcc}
Xbias  nbias  vcc 0 bias

* ---- Clock -------------------------------------------------------------------
* The clock stands high during rst, as the ring does in its stop, then runs at
* 4.0 GHz with a 0.46 V swing through the ring stage's 610 ohm load.
Vc1    sc1    0  pulse({vcc} {vcc-0.46} {t0+T/2-12p} 25p 25p {T/2-25p} {T})
Vc2    sc2    0  pulse({vcc-0.46} {vcc} {t0+T/2-12p} 25p 25p {T/2-25p} {T})
XRc1   sc1    in_p 0 rppd w=2u l=4.44u
XRc2   sc2    in_n 0 rppd w=2u l=4.44u
XCw1   in_p   0 cparasitic c=5f
XCw2   in_n   0 cparasitic c=5f
* estimated wire capacitance, ring phase to the divider

* ---- Controls ----------------------------------------------------------------
* modin stays high, so p = 1 asks for 3 in every output period and p = 0
* for 2. The two ratios are two runs of the deck.
Vrs    srs    0  pulse(0 {vcc} 0.1n 50p 50p 0.4n 1)
XRrs   srs    rst 0 rppd w=0.5u l=4u
Vp     sp     0  {pbit*vcc}
XRp    sp     p   0 rppd w=0.5u l=4u
Vmi    smi    0  0
Xmi    modin  smi vdd 0 sg13g2_inv_1

* ---- Block under test --------------------------------------------------------
Xdut   in_p in_n out_p out_n mod_p mod_n modin p rst nbias vdd dcc 0 div23_cml

* ---- Loads -------------------------------------------------------------------
* out: an npn input pair for the converter to the next cell.
XQl1   cl1    out_p el 0 npn13G2 Nx=1
XQl2   cl2    out_n el 0 npn13G2 Nx=1
XRl1   vcc    cl1   0 rppd w=0.5u l=3u
XRl2   vcc    cl2   0 rppd w=0.5u l=3u
XMl    el     nbias 0 0 sg13_hv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XCw3   out_p  0 cparasitic c=10f
XCw4   out_n  0 cparasitic c=10f
* estimated wire capacitance, f to the converter
* mod: one pulser comparator input.
XQl3   vcc    mod_n ec 0 npn13G2 Nx=1
XMl2   ec     nbias 0 0 sg13_hv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u

.options method=trap
.control

* ---- Ratio 2 -----------------------------------------------------------------
alterparam pbit = 0
reset
tran 1p 9n 0 2p
let vo = v(out_p) - v(out_n)
let vm = v(mod_p) - v(mod_n)
meas tran a0 when vo=0 rise=1 from=4n
meas tran a1 when vo=0 rise=2 from=4n
meas tran a2 when vo=0 rise=3 from=4n
meas tran a3 when vo=0 rise=4 from=4n
meas tran a4 when vo=0 rise=5 from=4n
meas tran am0 when vm=0 rise=1 from=4n
meas tran am4 when vm=0 rise=5 from=4n
meas tran ia avg i(Vdcc) from=4n to=9n
let tin  = 250e-12
let ra1  = (a1 - a0)/tin
let ra2  = (a2 - a1)/tin
let ra3  = (a3 - a2)/tin
let ra4  = (a4 - a3)/tin
let ram  = (am4 - am0)/(4*tin)
let div2_ok = (abs(ra1 - 2) lt 0.02) & (abs(ra2 - 2) lt 0.02) & (abs(ra3 - 2) lt 0.02) & (abs(ra4 - 2) lt 0.02) & (abs(ram - 2) lt 0.02)
let ratio2   = (a4 - a0)/(4*tin)
let i_div_ma = -ia*1e3
let p_div_mw = i_div_ma*v(vcc)[0]
print ratio2 div2_ok i_div_ma p_div_mw

* ---- Ratio 3 -----------------------------------------------------------------
alterparam pbit = 1
reset
tran 1p 9n 0 2p
let wo = v(out_p) - v(out_n)
let wm = v(mod_p) - v(mod_n)
meas tran b0 when wo=0 rise=1 from=4n
meas tran b1 when wo=0 rise=2 from=4n
meas tran b2 when wo=0 rise=3 from=4n
meas tran b3 when wo=0 rise=4 from=4n
meas tran b4 when wo=0 rise=5 from=4n
meas tran bm0 when wm=0 rise=1 from=4n
meas tran bm4 when wm=0 rise=5 from=4n
meas tran ib avg i(Vdcc) from=4n to=9n
let tin3 = 250e-12
let rb1  = (b1 - b0)/tin3
let rb2  = (b2 - b1)/tin3
let rb3  = (b3 - b2)/tin3
let rb4  = (b4 - b3)/tin3
let rbm  = (bm4 - bm0)/(4*tin3)
let div3_ok = (abs(rb1 - 3) lt 0.02) & (abs(rb2 - 3) lt 0.02) & (abs(rb3 - 3) lt 0.02) & (abs(rb4 - 3) lt 0.02) & (abs(rbm - 3) lt 0.02)
let ratio3      = (b4 - b0)/(4*tin3)
let i_div3_ma   = -ib*1e3
print ratio3 div3_ok i_div3_ma
rusage all
.endc

.end
