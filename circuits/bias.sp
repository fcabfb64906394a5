* -----------------------------------------------------------------------------
* bias.sp    resistor-referenced 0.5 mA bias with start-up
* -----------------------------------------------------------------------------
* The core current is Vt ln 8 over a mostly silicided resistor. Its positive
* temperature coefficient nearly cancels that of Vt, leaving a slight rise
* with temperature that offsets the opposite resistor spread of the hot and
* cold corners.

.subckt bias nbias vcc vss

* core mirror
XM1 d d vcc vcc sg13_hv_pmos w=10u l=2u              $ 20 uA, long for low Vds error
+   ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2 g d vcc vcc sg13_hv_pmos w=10u l=2u
+   ad=3.4p as=3.4p pd=20.68u ps=20.68u

* delta-Vbe cell
XQ1 g g vss vss npn13G2 Nx=1
XQ2 d g e vss npn13G2 Nx=8                           $ 8:1 area, 54 mV
XR1 e r vss rsil w=0.5u l=182u                       $ 2.5 kohm, +0.31 %/K
XR2 r vss vss rppd w=2u l=2.4u                       $ 0.34 kohm, sets the residual slope

* output
XM3 nbias d vcc vcc sg13_hv_pmos w=250u l=2u ng=25   $ 25x the core branch
+   ad=49p as=49p pd=284.6u ps=284.6u
XM4 nbias nbias vss vss sg13_hv_nmos w=40u l=1u ng=4 $ 0.5 mA reference diode
+   ad=7.6p as=10.6p pd=41.52u ps=62.12u
XC1 nbias vss cap_cmim w=20u l=20u                   $ 0.6 pF against tail kickback

* start-up
XM5 s vss vcc vcc sg13_hv_pmos w=0.5u l=20u          $ about 1 uA pull-up
+   ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM6 s nbias vss vss sg13_hv_nmos w=1u l=1u
+   ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM7 d s vss vss sg13_hv_nmos w=1u l=1u               $ off once nbias is up
+   ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends bias
