* -----------------------------------------------------------------------------
* cml2cmos.sp    CML to 1.2 V CMOS converter
* -----------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out nbias vdd vcc vss

* ---- Level shift --------------------------------------------------------------
* A divider to vss sets the pair's gates at about 0.55 of the follower level,
* which halves the spread that vcc and the follower's Vbe bring over the
* corners. The capacitor passes the edges at nearly full swing. nbias no longer
* drives a device here and stays in the port list so that the copies keep
* their wiring.
XQ1    vcc     in_p    e_p     vss  npn13G2       Nx=1 $ smallest load on the ring
XQ2    vcc     in_n    e_n     vss  npn13G2       Nx=1
XR1    e_p     a_p     vss     rppd  w=0.5u  l=12.5u  $ 6.5 kohm, 0.1 mA in the divider at tt
XR2    e_n     a_n     vss     rppd  w=0.5u  l=12.5u
XR3    a_p     vss     vss     rppd  w=0.5u  l=15.4u  $ 8 kohm, a_p at 0.55 of e_p
XR4    a_n     vss     vss     rppd  w=0.5u  l=15.4u
XC1    e_p     a_p     cap_cmim  w=5u  l=5u           $ 37 fF, about 4x the pair gate
XC2    e_n     a_n     cap_cmim  w=5u  l=5u

* ---- Comparator ---------------------------------------------------------------
* The pair has no tail because a tail from nbias needs 0.4 V that a 1.14 V
* supply cannot spare under the mirror. Its current follows the gate level, so
* the level shift keeps that level within a narrow band.
XM5    o1      a_p     vss     vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u  $ 0.08 to 0.43 mA a side at balance over the corners
XM6    d1      a_n     vss     vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u
XM7    d1      d1      vdd     vdd  sg13_lv_pmos  w=4.5u  l=0.13u  ng=1 ad=1.530p as=1.530p pd=9.68u ps=9.68u  $ d1 0.32 to 0.42 V at balance at the slow corners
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
