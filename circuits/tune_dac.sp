* -----------------------------------------------------------------------------
* tune_dac.sp    9-bit segmented current DAC with bypassed RC filter
* -----------------------------------------------------------------------------
* The DAC sinks current away from a fixed source that feeds the output diode,
* so the diode current falls as the code rises and the ring runs faster. The
* switches sit above cascodes on the drain side of the sinks, where their drop
* does not degenerate the cell current, and steer each sink to vraw or to a
* dump diode.

.subckt tune_dac vtune f0 f1 f2 f3 f4 f5 f6 f7 f8 fast nbias vcc vss

* ---- Reference --------------------------------------------------------------

XMR1 pr nbias vss vss sg13_hv_nmos w=0.44u l=1u      $ 5.5 uA from nbias
+    ad=0.1496p as=0.1496p pd=1.56u ps=1.56u
XMR2 pr pr vcc vcc sg13_hv_pmos w=5.5u l=4u
+    ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMR3 nr pr vcc vcc sg13_hv_pmos w=5.5u l=4u          $ 5.5 uA into the sink diode
+    ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMR4 nr nr vss vss sg13_hv_nmos w=100u l=10u ng=200  $ 200 units of 0.5 um
+    ad=19p as=19.15p pd=176u ps=177.6u

* ---- Output source ----------------------------------------------------------
* 511 units plus a floor of 4 uA. The floor keeps the output diode conducting
* at full code, which holds the filter corner and the ring's least latch
* current.

XMT vraw pr vcc vcc sg13_hv_pmos w=18u l=4u ng=2     $ 18 uA
+   ad=3.42p as=6.12p pd=18.76u ps=37.36u

* ---- Dump diode --------------------------------------------------------------
* A sink that is switched off steers its current here instead of stopping, so
* its drain stays within a few tens of mV of vraw. A drain left to fall to vss took
* up to 20 fC from vraw when it was switched back on, and the major carries
* moved vtune by 34 mV for about two reference periods.

XMTD vdump pr vcc vcc sg13_hv_pmos w=18u l=4u ng=2    $ copy of XMT
+    ad=3.42p as=6.12p pd=18.76u ps=37.36u
XMOD vdump vdump vss vss sg13_hv_nmos w=1u l=1u       $ half of XMO: near vraw at mid codes
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Cascodes -----------------------------------------------------------------
* The cascodes hold every sink drain near 0.3 V, so only their own small
* drains move when a sink is steered.

XMR5 vcas pr vcc vcc sg13_hv_pmos w=5.5u l=4u        $ 5.5 uA
+    ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMR6 vcas vcas vss vss sg13_hv_nmos w=1.5u l=1u      $ sink drains near 0.3 V
+    ad=0.51p as=0.51p pd=3.68u ps=3.68u

XMC0 ub0 vcas cb0 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC1 ub1 vcas cb1 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC2 ub2 vcas cb2 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC3 ub3 vcas cb3 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC4 ub4 vcas cb4 vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMC5 ub5 vcas cb5 vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMK0 us0 vcas cs0 vss sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMK1 us1 vcas cs1 vss sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMK2 us2 vcas cs2 vss sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMK3 us3 vcas cs3 vss sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMK4 us4 vcas cs4 vss sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMK5 us5 vcas cs5 vss sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMK6 us6 vcas cs6 vss sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* ---- Bit complements ---------------------------------------------------------

XMN0 g0 f0 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP0 g0 f0 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN1 g1 f1 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP1 g1 f1 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN2 g2 f2 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2 g2 f2 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 g3 f3 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 g3 f3 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN4 g4 f4 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP4 g4 f4 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN5 g5 f5 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP5 g5 f5 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN6 g6 f6 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP6 g6 f6 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN7 g7 f7 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP7 g7 f7 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN8 g8 f8 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP8 g8 f8 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Binary sinks, 1 to 32 units --------------------------------------------

XMB0 cb0 nr vss vss sg13_hv_nmos w=0.5u l=10u        $ 27 nA unit, 0.5 um fingers throughout
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMB1 cb1 nr vss vss sg13_hv_nmos w=1u l=10u ng=2
+    ad=0.19p as=0.34p pd=1.76u ps=3.36u
XMB2 cb2 nr vss vss sg13_hv_nmos w=2u l=10u ng=4
+    ad=0.38p as=0.53p pd=3.52u ps=5.12u
XMB3 cb3 nr vss vss sg13_hv_nmos w=4u l=10u ng=8
+    ad=0.76p as=0.91p pd=7.04u ps=8.64u
XMB4 cb4 nr vss vss sg13_hv_nmos w=8u l=10u ng=16
+    ad=1.52p as=1.67p pd=14.08u ps=15.68u
XMB5 cb5 nr vss vss sg13_hv_nmos w=16u l=10u ng=32
+    ad=3.04p as=3.19p pd=28.16u ps=29.76u

XMW0 vraw f0 ub0 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW1 vraw f1 ub1 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW2 vraw f2 ub2 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW3 vraw f3 ub3 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW4 vraw f4 ub4 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW5 vraw f5 ub5 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

XMV0 vdump g0 ub0 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMV1 vdump g1 ub1 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMV2 vdump g2 ub2 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMV3 vdump g3 ub3 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMV4 vdump g4 ub4 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMV5 vdump g5 ub5 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Thermometer sinks, 64 units each ---------------------------------------
* Segment k sinks while the code of f8 f7 f6 exceeds k. The decoder is folded
* into series and parallel drain switches.

XMS0 cs0 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS1 cs1 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS2 cs2 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS3 cs3 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS4 cs4 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS5 cs5 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS6 cs6 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u

* segment 0, any of f8 f7 f6
XMD00 vraw f8 us0 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD01 vraw f7 us0 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD02 vraw f6 us0 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* segment 1, f8 or f7
XMD10 vraw f8 us1 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD11 vraw f7 us1 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* segment 2, f8, or f7 and f6
XMD20 vraw f8 us2 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD21 vraw f7 t21 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD22 t21 f6 us2 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* segment 3, f8
XMD30 vraw f8 us3 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* segment 4, f8 and either f7 or f6
XMD40 vraw f8 t40 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD41 t40 f7 us4 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD42 t40 f6 us4 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* segment 5, f8 and f7
XMD50 vraw f8 t50 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD51 t50 f7 us5 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* segment 6, all of f8 f7 f6
XMD60 vraw f8 t60 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD61 t60 f7 t61 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD62 t61 f6 us6 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Segment dumps -----------------------------------------------------------
* Each segment dumps while its decode above is false, through the dual
* network on the complements.

XME00 vdump g8 e01 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME01 e01 g7 e02 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME02 e02 g6 us0 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

XME10 vdump g8 e11 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME11 e11 g7 us1 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

XME20 vdump g8 e21 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME21 e21 g7 us2 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME22 e21 g6 us2 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

XME30 vdump g8 us3 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

XME40 vdump g8 us4 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME41 vdump g7 e41 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME42 e41 g6 us4 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

XME50 vdump g8 us5 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME51 vdump g7 us5 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

XME60 vdump g8 us6 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME61 vdump g7 us6 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME62 vdump g6 us6 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Charge dummies ----------------------------------------------------------
* A switch on vraw that turns off leaves about half its channel charge on
* vraw. Each dummy, shorted and driven by the complement, takes that back: it
* is half the width of the vraw switches on its bit (f8 has seven, f7 three).

XMX0 vraw g0 vraw vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMX1 vraw g1 vraw vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMX2 vraw g2 vraw vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMX3 vraw g3 vraw vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMX4 vraw g4 vraw vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMX5 vraw g5 vraw vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMX6 vraw g6 vraw vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMX7 vraw g7 vraw vss sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMX8 vraw g8 vraw vss sg13_hv_nmos w=3.5u l=0.45u ad=1.19p as=1.19p pd=7.68u ps=7.68u

* ---- Output diode and filter ------------------------------------------------

XMO vraw vraw vss vss sg13_hv_nmos w=2u l=1u         $ 1:10 to each ring latch tail
+   ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCR vraw vss cap_cmim w=11.5u l=11.5u                $ 0.2 pF keeps the diode linear through switch charge
XRF vraw vtune vss rppd w=0.5u l=48u                 $ 25 kohm
XCF vtune vss cap_cmim w=14u l=14u                   $ 0.3 pF, plus 0.4 pF of ring gates

* ---- Fast-settle bypass ------------------------------------------------------
* The switch shorts the filter resistor while fast is high. vtune then settles
* with the output diode's 13 kohm against every capacitor on both nodes, about
* half the normal time constant, so the diode and not the switch sets it. Each
* dummy, half the switch and driven by the complement, takes back the channel
* charge that the switch leaves on its side when it opens.

XMFN fastb fast vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMFP fastb fast vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSW vraw fast vtune vss sg13_hv_nmos w=2u l=0.45u    $ about 2 kohm at 0.9 V, well under the diode's 13 kohm
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSA vraw fastb vraw vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB vtune fastb vtune vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends tune_dac
