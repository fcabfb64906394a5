* -----------------------------------------------------------------------------
* mring.sp    multiplexed CML ring oscillator
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Delay stage
* -----------------------------------------------------------------------------
* The cross-coupled pair slows the stage as vtune raises its tail current. A
* matching current is injected into the switching pair's tail, so the load
* current, and with it the swing, stays at 0.75 mA while the delay is tuned.

.subckt mring_stage op on ip in vtune vinj nbias vcc vss

* switching pair
XQ1 on ip e vss npn13G2 Nx=2                        $ 0.55 to 0.71 mA
XQ2 op in e vss npn13G2 Nx=2

* regenerative pair
XQ3 on op f vss npn13G2 Nx=1                        $ 0.04 to 0.20 mA
XQ4 op on f vss npn13G2 Nx=1

* loads
XR1 vcc op vss rppd w=2u l=4.44u                     $ 610 ohm, 0.46 V static swing
XR2 vcc on vss rppd w=2u l=4.44u

* tails
XM1 e nbias vss vss sg13_hv_nmos w=60u l=1u ng=6     $ 0.75 mA from nbias
+   ad=11.4p as=14.4p pd=62.28u ps=82.88u
XM2 f vtune vss vss sg13_hv_nmos w=20u l=1u ng=2     $ 10x the DAC output diode
+   ad=3.8p as=6.8p pd=20.76u ps=41.36u
XM3 e vinj vcc vcc sg13_hv_pmos w=40u l=1u ng=4      $ returns the latch current, 0.8 V headroom
+   ad=7.6p as=10.6p pd=41.52u ps=62.12u

.ends mring_stage

* -----------------------------------------------------------------------------
* Injection multiplexer
* -----------------------------------------------------------------------------
* sel arrives at CML levels, so emitter followers drop it one Vbe to drive the
* steering pair under the input pairs. A deselected ring pair loads the ring
* output with less base charge than a selected one, which would make the tap
* delay depend on sel. The dummy pair, a copy of the ring pair on the same
* inputs, takes a second tail current whenever the ring pair is deselected.

.subckt mring_mux op on ip in rp rn selp seln nbias vcc vss

* ring input pair
XQ1 op ip e1 vss npn13G2 Nx=2
XQ2 on in e1 vss npn13G2 Nx=2

* reference input pair
XQ3 op rp e2 vss npn13G2 Nx=2
XQ4 on rn e2 vss npn13G2 Nx=2

* steering pair
XQ5 e1 snl t vss npn13G2 Nx=2
XQ6 e2 spl t vss npn13G2 Nx=2

* sel level shift
XQ7 vcc selp spl vss npn13G2 Nx=1
XQ8 vcc seln snl vss npn13G2 Nx=1

* dummy pair
XQ9  dp ip e3 vss npn13G2 Nx=2                       $ copy of the ring pair
XQ10 dn in e3 vss npn13G2 Nx=2

* dummy steering, in phase with the reference side
XQ11 e3  spl t2 vss npn13G2 Nx=2
XQ12 vcc snl t2 vss npn13G2 Nx=2

* loads
XR1 vcc op vss rppd w=2u l=4.44u                     $ 610 ohm, as in the delay stage
XR2 vcc on vss rppd w=2u l=4.44u
XR3 vcc dp vss rppd w=2u l=4.44u                     $ dummy collectors swing as the ring pair's
XR4 vcc dn vss rppd w=2u l=4.44u

* tails
XM1 t nbias vss vss sg13_hv_nmos w=60u l=1u ng=6     $ 0.75 mA
+   ad=11.4p as=14.4p pd=62.28u ps=82.88u
XM4 t2 nbias vss vss sg13_hv_nmos w=60u l=1u ng=6    $ 0.75 mA, equal to the ring pair's
+   ad=11.4p as=14.4p pd=62.28u ps=82.88u
XM2 spl nbias vss vss sg13_hv_nmos w=8u l=1u         $ 0.1 mA follower
+   ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM3 snl nbias vss vss sg13_hv_nmos w=8u l=1u
+   ad=2.72p as=2.72p pd=16.68u ps=16.68u

.ends mring_mux

* -----------------------------------------------------------------------------
* Band capacitor bank
* -----------------------------------------------------------------------------
* One switch between the two bottom plates halves the on-resistance that each
* side sees. Small pull-downs on the same gate hold the bottom plates at vss
* while a bit is on. Without them the plates float up with the ring's common
* mode at power-up, so every switch starts off and the ring runs near twice
* its band's frequency until junction leakage brings them down.

.subckt mring_bank p n s0 s1 s2 s3 vss

* bit 0
XC1 p xp0 cap_cmim w=2.85u l=2.85u                  $ 12.6 fF unit
XC2 n xn0 cap_cmim w=2.85u l=2.85u
XM1 xp0 s0 xn0 vss sg13_hv_nmos w=2u l=0.45u         $ 2 um per unit
+   ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD1p xp0 s0 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ about 10 kohm, plates settle within 1 ns
XMD1n xn0 s0 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 1
XC3 p xp1 cap_cmim w=5.7u l=2.85u
XC4 n xn1 cap_cmim w=5.7u l=2.85u
XM2 xp1 s1 xn1 vss sg13_hv_nmos w=4u l=0.45u
+   ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMD2p xp1 s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD2n xn1 s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 2
XC5 p xp2 cap_cmim w=5.7u l=5.7u
XC6 n xn2 cap_cmim w=5.7u l=5.7u
XM3 xp2 s2 xn2 vss sg13_hv_nmos w=8u l=0.45u
+   ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMD3p xp2 s2 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD3n xn2 s2 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 3
XC7 p xp3 cap_cmim w=11.4u l=5.7u
XC8 n xn3 cap_cmim w=11.4u l=5.7u
XM4a xp3 s3 xn3 vss sg13_hv_nmos w=8u l=0.45u       $ two single fingers, so p and n see equal diffusion
+    ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM4b xp3 s3 xn3 vss sg13_hv_nmos w=8u l=0.45u
+    ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMD4p xp3 s3 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD4n xn3 s3 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends mring_bank

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------

.subckt mring out_p out_n ph_p ph_n ref_p ref_n sel_p sel_n b0 b1 b2 b3 vtune
+ nbias vcc vss

* multiplexer, crossed at the ring input
Xmux m_p m_n out_p out_n ref_p ref_n sel_p sel_n nbias vcc vss mring_mux

* delay stages
Xd1 ph_p ph_n m_p m_n vtune vinj nbias vcc vss mring_stage
Xd2 q_p q_n ph_p ph_n vtune vinj nbias vcc vss mring_stage
Xd3 out_p out_n q_p q_n vtune vinj nbias vcc vss mring_stage

* latch current return
XMG  vinj vtune vss vss sg13_hv_nmos w=20u l=1u ng=2  $ copy of one latch tail
+    ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMGP vinj vinj vcc vcc sg13_hv_pmos w=40u l=1u ng=4
+    ad=7.6p as=10.6p pd=41.52u ps=62.12u

* band code inversion
* A set bit must remove capacitance, so each switch gate takes the inverted bit.
XMN0 s0 b0 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP0 s0 b0 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1 s1 b1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP1 s1 b1 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 s2 b2 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 s2 b2 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3 s3 b3 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP3 s3 b3 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* band banks
Xbm   m_p   m_n   s0 s1 s2 s3 vss mring_bank
Xbph  ph_p  ph_n  s0 s1 s2 s3 vss mring_bank
Xbq   q_p   q_n   s0 s1 s2 s3 vss mring_bank
Xbout out_p out_n s0 s1 s2 s3 vss mring_bank

* wire loads of the whole design's schematic; the drawn cell carries its own,
* and the LVS netlist leaves these out
XCwmp   m_p   vss cparasitic c=5f                     $ estimated wire capacitance
XCwmn   m_n   vss cparasitic c=5f                     $ estimated wire capacitance
XCwphp  ph_p  vss cparasitic c=5f                     $ estimated wire capacitance
XCwphn  ph_n  vss cparasitic c=5f                     $ estimated wire capacitance
XCwqp   q_p   vss cparasitic c=5f                     $ estimated wire capacitance
XCwqn   q_n   vss cparasitic c=5f                     $ estimated wire capacitance
XCwoutp out_p vss cparasitic c=15f                    $ estimated wire capacitance, three loads
XCwoutn out_n vss cparasitic c=15f                    $ estimated wire capacitance, three loads

.ends mring
