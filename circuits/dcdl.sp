* -----------------------------------------------------------------------------
* dcdl.sp    coarse reference delay, 16 steps
* -----------------------------------------------------------------------------

* The loads are NMOS gates with source and drain on the inverted code bit.
* With the bit high, a channel forms while the node falls from vdd towards
* the next threshold, so the timed rising edge sees the whole load. With the
* bit low, no channel can form and only overlap and depletion charge remain.
* Each of the four loaded nodes carries one unit of c0 up to eight of c3, so
* the bit weights keep their binary ratio whatever the node.

.subckt dcdl in out c0 c1 c2 c3 vdd vss

* ---- Code inverters ----------------------------------------------------------
* The inverted bits take the channel charge of every enabled load, so their
* pull-down grows with the load count to keep the step the same for each bit.
XM1   cb0  c0   vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u                       ; 4 loads
XM2   cb0  c0   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM3   cb1  c1   vss  vss  sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u                       ; 8 loads
XM4   cb1  c1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM5   cb2  c2   vss  vss  sg13_lv_nmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u                       ; 16 loads
XM6   cb2  c2   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM7   cb3  c3   vss  vss  sg13_lv_nmos w=8u   l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u                     ; 32 loads
XM8   cb3  c3   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---- Stage 1 -----------------------------------------------------------------
XM9   n1   in   vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u                       ; 7 ps per load unit at tt
XM10  n1   in   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM11  r1   n1   vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u                       ; low threshold holds the steps even
XM12  r1   n1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM13  cb0  n1   cb0  vss  sg13_lv_nmos w=0.5u l=0.62u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                   ; one load unit, 3 fF more with a channel
XM14  cb1  n1   cb1  vss  sg13_lv_nmos w=0.5u l=0.62u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM15  cb2  n1   cb2  vss  sg13_lv_nmos w=0.5u l=0.62u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM16  cb3  n1   cb3  vss  sg13_lv_nmos w=0.5u l=0.62u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- Stage 2 -----------------------------------------------------------------
XM17  n2   r1   vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM18  n2   r1   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM19  r2   n2   vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM20  r2   n2   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM21  cb0  n2   cb0  vss  sg13_lv_nmos w=0.5u l=0.62u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM22  cb1  n2   cb1  vss  sg13_lv_nmos w=0.5u l=0.62u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM23  cb2  n2   cb2  vss  sg13_lv_nmos w=0.5u l=0.62u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM24  cb3  n2   cb3  vss  sg13_lv_nmos w=0.5u l=0.62u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- Stage 3 -----------------------------------------------------------------
XM25  n3   r2   vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM26  n3   r2   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM27  r3   n3   vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM28  r3   n3   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM29  cb0  n3   cb0  vss  sg13_lv_nmos w=0.5u l=0.62u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM30  cb1  n3   cb1  vss  sg13_lv_nmos w=0.5u l=0.62u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM31  cb2  n3   cb2  vss  sg13_lv_nmos w=0.5u l=0.62u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM32  cb3  n3   cb3  vss  sg13_lv_nmos w=0.5u l=0.62u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- Stage 4 -----------------------------------------------------------------
XM33  n4   r3   vss  vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM34  n4   r3   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM35  out  n4   vss  vss  sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u                       ; drives the dtc input stage
XM36  out  n4   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM37  cb0  n4   cb0  vss  sg13_lv_nmos w=0.5u l=0.62u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM38  cb1  n4   cb1  vss  sg13_lv_nmos w=0.5u l=0.62u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM39  cb2  n4   cb2  vss  sg13_lv_nmos w=0.5u l=0.62u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM40  cb3  n4   cb3  vss  sg13_lv_nmos w=0.5u l=0.62u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- Estimated wire capacitance ----------------------------------------------
XCw1  n1   vss  cparasitic c=2f
XCw2  r1   vss  cparasitic c=1f
XCw3  n2   vss  cparasitic c=2f
XCw4  r2   vss  cparasitic c=1f
XCw5  n3   vss  cparasitic c=2f
XCw6  r3   vss  cparasitic c=1f
XCw7  n4   vss  cparasitic c=2f
XCw8  cb0  vss  cparasitic c=2f
XCw9  cb1  vss  cparasitic c=2f
XCw10 cb2  vss  cparasitic c=2f
XCw11 cb3  vss  cparasitic c=2f

.ends dcdl
