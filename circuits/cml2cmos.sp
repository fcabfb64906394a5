* -----------------------------------------------------------------------------
* cml2cmos.sp    CML to 1.2 V CMOS converter
* -----------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out nbias vdd vcc vss

* ---- Level shift --------------------------------------------------------------
* An emitter follower and an nmos diode take the CML level down by about
* 1.6 V. The diode drop tracks the threshold of the pair below it, so the pair
* current stays within 3:1 over the corners without a tail.
XQ1    vcc     in_p    e_p     vss  npn13G2       Nx=1 $ smallest load on the ring
XQ2    vcc     in_n    e_n     vss  npn13G2       Nx=1
XM1    e_p     e_p     a_p     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u  $ 0.77 V drop at 0.1 mA
XM2    e_n     e_n     a_n     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
XM3    a_p     nbias   vss     vss  sg13_hv_nmos  w=8u    l=1u     ng=2 ad=1.520p as=2.720p pd=8.76u ps=17.36u  $ 0.1 mA, falling edge slew
XM4    a_n     nbias   vss     vss  sg13_hv_nmos  w=8u    l=1u     ng=2 ad=1.520p as=2.720p pd=8.76u ps=17.36u

* ---- Comparator ---------------------------------------------------------------
* The pair has no tail because a tail from nbias needs 0.4 V that a 1.14 V
* supply cannot spare under the mirror.
XM5    o1      a_p     vss     vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u  $ 0.1 to 0.3 mA a side at balance
XM6    d1      a_n     vss     vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u
XM7    d1      d1      vdd     vdd  sg13_lv_pmos  w=4.5u  l=0.13u  ng=1 ad=1.530p as=1.530p pd=9.68u ps=9.68u  $ d1 near 0.43 V at slow, pair saturated
XM8    o1      d1      vdd     vdd  sg13_lv_pmos  w=4.5u  l=0.13u  ng=1 ad=1.530p as=1.530p pd=9.68u ps=9.68u

* ---- Output -------------------------------------------------------------------
XM9    out     o1      vss     vss  sg13_lv_nmos  w=2.5u  l=0.13u  ng=1 ad=0.850p as=0.850p pd=5.68u ps=5.68u  $ detector input at 4 GHz or the clock inverter of cell 1
XM10   out     o1      vdd     vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=1 ad=0.850p as=0.850p pd=5.68u ps=5.68u  $ equal widths keep the duty near 50 %

* ---- Estimated wire capacitance -----------------------------------------------
XCw1   a_p     vss     cparasitic    c=1f
XCw2   a_n     vss     cparasitic    c=1f
XCw3   o1      vss     cparasitic    c=1f
XCw4   out     vss     cparasitic    c=3f

.ends cml2cmos
