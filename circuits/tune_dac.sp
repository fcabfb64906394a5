* -----------------------------------------------------------------------------
* tune_dac.sp    9-bit segmented current DAC with RC filter
* -----------------------------------------------------------------------------
* The DAC sinks current away from a fixed source that feeds the output diode,
* so the diode current falls as the code rises and the ring runs faster. The
* switches sit on the drain side of the sinks, where their drop does not
* degenerate the cell current.

.subckt tune_dac vtune f0 f1 f2 f3 f4 f5 f6 f7 f8 nbias vcc vss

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

* ---- Binary sinks, 1 to 32 units --------------------------------------------

XMB0 ub0 nr vss vss sg13_hv_nmos w=0.5u l=10u        $ 27 nA unit, 0.5 um fingers throughout
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMB1 ub1 nr vss vss sg13_hv_nmos w=1u l=10u ng=2
+    ad=0.19p as=0.34p pd=1.76u ps=3.36u
XMB2 ub2 nr vss vss sg13_hv_nmos w=2u l=10u ng=4
+    ad=0.38p as=0.53p pd=3.52u ps=5.12u
XMB3 ub3 nr vss vss sg13_hv_nmos w=4u l=10u ng=8
+    ad=0.76p as=0.91p pd=7.04u ps=8.64u
XMB4 ub4 nr vss vss sg13_hv_nmos w=8u l=10u ng=16
+    ad=1.52p as=1.67p pd=14.08u ps=15.68u
XMB5 ub5 nr vss vss sg13_hv_nmos w=16u l=10u ng=32
+    ad=3.04p as=3.19p pd=28.16u ps=29.76u

XMW0 vraw f0 ub0 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW1 vraw f1 ub1 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW2 vraw f2 ub2 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW3 vraw f3 ub3 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW4 vraw f4 ub4 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW5 vraw f5 ub5 vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- Thermometer sinks, 64 units each ---------------------------------------
* Segment k sinks while the code of f8 f7 f6 exceeds k. The decoder is folded
* into series and parallel drain switches.

XMS0 us0 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS1 us1 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS2 us2 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS3 us3 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS4 us4 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS5 us5 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
+    ad=6.08p as=6.23p pd=56.32u ps=57.92u
XMS6 us6 nr vss vss sg13_hv_nmos w=32u l=10u ng=64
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

* ---- Output diode and filter ------------------------------------------------

XMO vraw vraw vss vss sg13_hv_nmos w=2u l=1u         $ 1:10 to each ring latch tail
+   ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRF vraw vtune vss rppd w=0.5u l=48u                 $ 25 kohm
XCF vtune vss cap_cmim w=14u l=14u                   $ 0.3 pF, plus 0.4 pF of ring gates

.ends tune_dac
