* -----------------------------------------------------------------------------
* cmos2cml.sp    reference edge from 1.2 V CMOS to CML
* -----------------------------------------------------------------------------

.subckt cmos2cml in out_p out_n nbias vdd vcc vss

* ---- Complement of the input -------------------------------------------------
* in itself drives the n-side switch, so the side that takes the current on a
* rising edge turns on one inverter delay before the other side lets go.
XM1  x     in    vss   vss  sg13_lv_nmos w=3u  l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u    ; sized for the 16 um switch gate
XM2  x     in    vdd   vdd  sg13_lv_pmos w=6u  l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* ---- Current switches --------------------------------------------------------
XM3  a_p   x     tail  vss  sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u  ; tail node at 0.41 V at slow
XM4  a_n   in    tail  vss  sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* ---- Cascodes ----------------------------------------------------------------
* The cascodes hold the drains of the 1.2 V switches near 1 V and keep their
* own collector-emitter voltage below 1.6 V at the fast corner.
XQ1  out_p casc  a_p   vss  npn13G2 Nx=1                                                    ; 2.8 fF on the output
XQ2  out_n casc  a_n   vss  npn13G2 Nx=1

* ---- Tail and keep-alive currents --------------------------------------------
XM5  tail  nbias vss   vss  sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u  ; 1 mA into an Nx=4 reference pair
* A small steady current through each cascode holds the emitter of the off
* side within 0.1 V of the on side, so the next edge does not first have to
* discharge it.
XM6  a_p   nbias vss   vss  sg13_hv_nmos w=4u  l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; 50 uA keep-alive
XM7  a_n   nbias vss   vss  sg13_hv_nmos w=4u  l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- Loads -------------------------------------------------------------------
XR1  vcc   out_p vss  rppd  w=2u l=2.66u                                                    ; 380 ohm, 350 mV swing at 0.92 mA
XR2  vcc   out_n vss  rppd  w=2u l=2.66u

* ---- Cascode bias ------------------------------------------------------------
XR3  vcc   casc  vss  rhigh w=0.5u l=10u                                                    ; casc at 0.72 vcc, 23 uA
XR4  casc  vss   vss  rhigh w=0.5u l=27u
XC1  casc  vss   cap_cmim w=8u l=8u                                                         ; 100 fF against edge kickback

* ---- Estimated wire capacitance ----------------------------------------------
XCw1 x     vss   cparasitic c=2f
XCw2 tail  vss   cparasitic c=3f
XCw3 a_p   vss   cparasitic c=2f
XCw4 a_n   vss   cparasitic c=2f
XCw5 out_p vss   cparasitic c=4f
XCw6 out_n vss   cparasitic c=4f

.ends cmos2cml
