* -----------------------------------------------------------------------------
* divider.sp    2/3 divider chain for N = 16 to 32
* -----------------------------------------------------------------------------

.include "div23_cml.sp"
.include "cml2cmos.sp"
.include "div23_cmos.sp"

.subckt divider in_p in_n mod_p mod_n div p0 n1 n2 n3 n4 n5 rst rst_hv nbias vdd vcc vss

* ---- Cells --------------------------------------------------------------------
* The loop from cell 0 through the buffer, the converter and cell 1 back to the
* modin of cell 0 must settle within two input periods less 20%. The converter
* therefore drives the clock of cell 1 without an inverter, and mo1 reaches
* the npn switch of cell 0 without a buffer.
*
* rst puts the chain in the state that it holds just before the edge that ends
* a chain period, so the restart edge starts a whole period of N input periods.
* It does so even while in runs, as the ring does under reset in ALIGN. The
* ring stands with in high, and the restart edge falls. Once rst falls, cell 0
* holds m low and mod high, every out after it is low, and s is high in cells
* 1 to 4, whose clocks stand low. Should in stand low, with a rising restart edge,
* cell 0 holds f high, and cell 1, whose clock then stands high, holds out low
* and modout high.
Xcell0 in_p  in_n  f0_p  f0_n  mod_p mod_n mo1 p0 rst_hv nbias vdd vcc vss div23_cml
Xconv  b0_p  b0_n  ck1   nbias vdd   vcc   vss                             cml2cmos
Xcell1 ck1   f1    mo2   mo1   n1    rst   vdd vss                         div23_cmos
Xcell2 f1    f2    mo3   mo2   n2    rst   vdd vss                         div23_cmos
Xcell3 f2    f3    mi3   mo3   n3    rst   vdd vss                         div23_cmos
Xcell4 f3    f4    vdd   mo4   n4    rst   vdd vss                         div23_cmos

* ---- CML buffer ---------------------------------------------------------------
* Cell 0 puts its output 0.2 V lower than a ring stage does. The buffer brings
* it back to the level that the converter shares with the tap and replica copies.
XQ1    b0_n    f0_p    eb      vss  npn13G2       Nx=1
XQ2    b0_p    f0_n    eb      vss  npn13G2       Nx=1
XR1    vcc     b0_p    vss          rppd          w=0.5u  l=2.13u  $ 1.17 kohm, 0.35 V swing
XR2    vcc     b0_n    vss          rppd          w=0.5u  l=2.13u
XM0    eb      nbias   vss     vss  sg13_hv_nmos  w=24u   l=1u     ng=2 ad=4.560p as=8.160p pd=24.76u ps=49.36u  $ 0.3 mA, 7 ps off the modulus loop at slow

* ---- Range extension ----------------------------------------------------------
* Cell 3 ends the chain while n5 is low, giving 16 to 31. The fifth cell joins
* only for 32 and up.
XM1    mo4b    mo4     vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XM2    mo4b    mo4     vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM3    mi3     mo4b    vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XM4    mi3     n5      vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XM5    mi3     mo4b    ne1     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XM6    ne1     n5      vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* ---- Output -------------------------------------------------------------------
XM11   mo3b    mo3     vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XM12   mo3b    mo3     vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM13   div     mo3b    vdd     vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
XM14   div     mo3b    vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* ---- Estimated wire capacitance -----------------------------------------------
XCw1   b0_p    vss     cparasitic    c=3f
XCw2   b0_n    vss     cparasitic    c=3f
XCw4   ck1     vss     cparasitic    c=3f
XCw6   div     vss     cparasitic    c=5f

.ends divider
