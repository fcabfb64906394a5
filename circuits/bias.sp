* -----------------------------------------------------------------------------
* bias.sp    resistor-referenced 0.5 mA bias with start-up
* -----------------------------------------------------------------------------
* The core current is Vt ln 8 over a mostly silicided resistor. Its positive
* temperature coefficient nearly cancels that of Vt, leaving a slight rise
* with temperature that offsets the opposite resistor spread of the hot and
* cold corners.
*
* The gate node d carries the whole output mirror, and its settling sets how
* fast the bias starts, so the mirrors use 0.5 um channels.

.subckt bias nbias vcc vss

* core mirror
XM1 d d vcc vcc sg13_hv_pmos w=2.5u l=0.5u           $ 20 uA, gate node settles in about 3 ns
+   ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM2 g d vcc vcc sg13_hv_pmos w=2.5u l=0.5u
+   ad=0.85p as=0.85p pd=5.68u ps=5.68u

* delta-Vbe cell
XQ1 g g vss vss npn13G2 Nx=1
XQ2 d g e vss npn13G2 Nx=8                           $ 8:1 area, 54 mV
XR1 e r vss rsil w=0.5u l=168u                       $ 2.3 kohm, +0.31 %/K
XR2 r vss vss rppd w=2u l=3.9u                       $ 0.54 kohm, centres the hot and cold corners

* output
XM3 nbias d vcc vcc sg13_hv_pmos w=61.5u l=0.5u ng=25 $ 25x the core branch, 1.6 % narrow for its higher Vds
+   ad=12.05p as=12.05p pd=73.76u ps=73.76u
XM4 nbias nbias vss vss sg13_hv_nmos w=40u l=1u ng=4 $ 0.5 mA reference diode
+   ad=7.6p as=10.6p pd=41.52u ps=62.12u
XC1 nbias vss cap_cmim w=20u l=20u                   $ 0.6 pF against tail kickback

* start-up
* The supply edge lifts s through C2, and M5 lifts it on a slow ramp. While s
* is high, M7 pulls the core on and M8 charges the bias line directly, which
* the core alone would charge too slowly. Once nbias passes the threshold of
* M6, s falls to vss, which turns M7 off and holds M8 at a negative gate drive.
XC2 vcc s cap_cmim w=10u l=10u                       $ 0.15 pF, s follows a fast supply edge
XM5 s vss vcc vcc sg13_hv_pmos w=0.5u l=10u          $ about 2 uA pull-up for a slow ramp
+   ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM6 s nbias vss vss sg13_hv_nmos w=12u l=0.5u ng=2   $ drains C2 within 2 ns of the threshold
+   ad=2.28p as=4.08p pd=12.76u ps=25.36u
XM7 d s vss vss sg13_hv_nmos w=0.5u l=2u             $ weak, so the core is not driven far past its point
+   ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM8 vcc s nbias vss sg13_hv_nmos w=20u l=0.5u ng=2   $ about 2 mA into the bias line while s is high
+   ad=3.8p as=6.8p pd=20.76u ps=41.36u

.ends bias
