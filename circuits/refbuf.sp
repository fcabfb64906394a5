* -----------------------------------------------------------------------------
* refbuf.sp    reference clock receiver
* -----------------------------------------------------------------------------

.subckt refbuf in out vdd vss

* ---- Input stage -------------------------------------------------------------
* The pad edge is near 200 ps, so this stage sets the added jitter. It is
* wide for low noise, and its gate is small beside the pad capacitance.
XM1  stage1 in     vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XM2  stage1 in     vss vss sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* ---- Edge sharpening ----------------------------------------------------------
XM3  stage2 stage1 vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XM4  stage2 stage1 vss vss sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XM5  stage3 stage2 vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u  ps=17.36u
XM6  stage3 stage2 vss vss sg13_lv_nmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* ---- Output driver -----------------------------------------------------------
XM7  out    stage3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ under 30 ps edges at slow into about 40 fF
XM8  out    stage3 vss vss sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u  ps=17.36u

* ---- Estimated wire capacitance ----------------------------------------------
XCw1 stage1 vss cparasitic c=1f
XCw2 stage2 vss cparasitic c=1f
XCw3 stage3 vss cparasitic c=2f

.ends refbuf
