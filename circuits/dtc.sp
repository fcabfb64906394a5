* -----------------------------------------------------------------------------
* dtc.sp    fine reference delay, 63 capacitor units
* -----------------------------------------------------------------------------

* The unit capacitors hang on a node that rises with the timed edge. The
* bottom plate of a switched-off unit then moves up and away from its switch,
* which stays off. On a falling load node it would be pulled below ground and
* the switch would conduct, so an off unit would still add delay.

.subckt dtc in out b0 b1 b2 u0 u1 u2 u3 u4 u5 u6 vdd vss

* ---- Input and load driver ---------------------------------------------------
* A poly resistor takes half of the pull-up resistance. The step then spreads
* over the corners like the dcdl step does, so the fine range stays near 1.4
* coarse steps everywhere.
XM1   a    in   vss  vss  sg13_lv_nmos w=6u   l=0.13u ad=2.04p  as=2.04p  pd=12.68u ps=12.68u  ; sharp gate edge for the driver
XM2   a    in   vdd  vdd  sg13_lv_pmos w=12u  l=0.13u ad=4.08p  as=4.08p  pd=24.68u ps=24.68u
XM3   y    a    vss  vss  sg13_lv_nmos w=3u   l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XM4   p    a    vdd  vdd  sg13_lv_pmos w=56u  l=0.13u ng=4 ad=10.64p as=14.84p pd=57.52u ps=86.12u
XR1   p    y    vss  rppd         w=4u   l=2.4u                                          ; 0.64 ps per unit at tt

* ---- Unit capacitors ---------------------------------------------------------
XC1   y    x0   cap_cmim w=1.14u l=1.14u m=1                                        ; 2.1 fF, smallest MIM
XC2   y    x1   cap_cmim w=1.14u l=1.14u m=2
XC3   y    x2   cap_cmim w=1.14u l=1.14u m=4
XC4   y    x3   cap_cmim w=1.14u l=1.14u m=8
XC5   y    x4   cap_cmim w=1.14u l=1.14u m=8
XC6   y    x5   cap_cmim w=1.14u l=1.14u m=8
XC7   y    x6   cap_cmim w=1.14u l=1.14u m=8
XC8   y    x7   cap_cmim w=1.14u l=1.14u m=8
XC9   y    x8   cap_cmim w=1.14u l=1.14u m=8
XC10  y    x9   cap_cmim w=1.14u l=1.14u m=8

* ---- Bottom-plate switches ---------------------------------------------------
XM5   x0   b0   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; about 6 ps with its unit
XM6   x1   b1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM7   x2   b2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM8   x3   u0   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM9   x4   u1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM10  x5   u2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM11  x6   u3   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM12  x7   u4   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM13  x8   u5   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM14  x9   u6   vss  vss  sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- Output ------------------------------------------------------------------
XM15  z    y    vss  vss  sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u   ; high threshold keeps the step flat
XM16  z    y    vdd  vdd  sg13_lv_pmos w=16u  l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XM17  out  z    vss  vss  sg13_lv_nmos w=6u   l=0.13u ad=2.04p  as=2.04p  pd=12.68u ps=12.68u  ; drives the cmos2cml switch
XM18  out  z    vdd  vdd  sg13_lv_pmos w=12u  l=0.13u ad=4.08p  as=4.08p  pd=24.68u ps=24.68u

* ---- Estimated wire capacitance ----------------------------------------------
XCw1  a    vss  cparasitic c=1f
XCw2  y    vss  cparasitic c=6f                                                  ; across the capacitor array
XCw3  z    vss  cparasitic c=1f

.ends dtc
