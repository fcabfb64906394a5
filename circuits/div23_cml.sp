* -----------------------------------------------------------------------------
* div23_cml.sp    first 2/3 divider cell in npn13G2 CML
* -----------------------------------------------------------------------------

.subckt div23_cml in_p in_n out_p out_n mod_p mod_n modin p rst nbias vdd vcc vss

* ---- Clock level shift --------------------------------------------------------
XQe1   vcc    in_p   ck_p   vss    npn13G2 Nx=1
XQe2   vcc    in_n   ck_n   vss    npn13G2 Nx=1
XMe1   ck_p   nbias  vss    vss    sg13_hv_nmos w=12u l=1u ng=2 ad=2.04p as=4.08p pd=12.7u ps=25.4u  $ 0.15 mA, eight clock bases
XMe2   ck_n   nbias  vss    vss    sg13_hv_nmos w=12u l=1u ng=2 ad=2.04p as=4.08p pd=12.7u ps=25.4u
XCw1   ck_p   vss    cparasitic c=6f
XCw2   ck_n   vss    cparasitic c=6f
* estimated wire capacitance, clock to four latches

* ---- L1, prescaler master, open while in is low -------------------------------
* Data is NOR(f, s and p). The s input wins over f because f sits 0.2 V
* below vcc. The pmos cuts s when p is low. rst clears m here, sets f in L2
* and sets mod in L3. Each reset device takes its latch's whole tail, so it
* wins whatever the clock does: in the loop the ring runs under reset for half
* of every reference period of ALIGN, and a device beside the hold pair only
* leaned on a latch that was already holding. With the ring standing high, the
* release lets L2 follow m low, which gives the state just before the edge
* that ends a chain period, so the falling restart edge starts a whole period
* as an injected edge does.
XQ1a   a1     ck_n   t1     vss    npn13G2 Nx=1
XQ1b   h1     ck_p   t1     vss    npn13G2 Nx=1
XQ1c   m_p    out_p  a1     vss    npn13G2 Nx=1
XQ1d   m_n    out_n  a1     vss    npn13G2 Nx=1
XQ1e   m_p    s_p    sw     vss    npn13G2 Nx=1
XMs    a1     p_n    sw     vcc    sg13_hv_pmos w=20u l=0.4u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u  $ 30 mV drop at 0.2 mA
XQ1f   m_n    m_p    h1     vss    npn13G2 Nx=1
XQ1g   m_p    m_n    h1     vss    npn13G2 Nx=1
XMr1   m_p    rst    t1     vss    sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ takes the whole tail and clears m, 1.3 V gate drive at low supply
XR1a   vcc    m_p    vss    rppd w=0.5u l=3u  $ 0.34 V at 0.2 mA
XR1b   vcc    m_n    vss    rppd w=0.5u l=3u
XMt1   t1     nbias  vss    vss    sg13_hv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u  $ 0.2 mA
XCw3   m_p    vss    cparasitic c=3f
XCw4   m_n    vss    cparasitic c=3f
* estimated wire capacitance

* ---- L2, prescaler slave, open while in is high -------------------------------
* Should in stand low instead, with a rising restart edge, L2 holds the f that
* rst set. That is the state half a period before the edge that ends a chain
* period, and mod then follows modin, which the next cell sets.
XQ2a   a2     ck_p   t2     vss    npn13G2 Nx=1
XQ2b   h2     ck_n   t2     vss    npn13G2 Nx=1
XQ2c   out_n  m_p    a2     vss    npn13G2 Nx=1
XQ2d   out_p  m_n    a2     vss    npn13G2 Nx=1
XQ2e   out_n  out_p  h2     vss    npn13G2 Nx=1
XQ2f   out_p  out_n  h2     vss    npn13G2 Nx=1
XMr2   out_n  rst    t2     vss    sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ takes the whole tail and sets f
XRcm   vcc    vf     vss    rppd w=1u l=3.6u  $ 0.2 V common-mode drop
XR2a   vf     out_p  vss    rppd w=0.5u l=3u
XR2b   vf     out_n  vss    rppd w=0.5u l=3u
XMt2   t2     nbias  vss    vss    sg13_hv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u  $ 0.2 mA
XCw5   out_p  vss    cparasitic c=5f
XCw6   out_n  vss    cparasitic c=5f
* estimated wire capacitance, f to L1, L3 and the output

* ---- L3, modulus latch, open while in is low ----------------------------------
* Data is modin and f. mi_n high (modin low) wins over f and clears mod.
XQ3a   a3     ck_n   t3     vss    npn13G2 Nx=1
XQ3b   h3     ck_p   t3     vss    npn13G2 Nx=1
XQ3c   mod_n  out_p  a3     vss    npn13G2 Nx=1
XQ3d   mod_p  out_n  a3     vss    npn13G2 Nx=1
XQ3e   mod_p  mi_n   a3     vss    npn13G2 Nx=1
XQ3f   mod_n  mod_p  h3     vss    npn13G2 Nx=1
XQ3g   mod_p  mod_n  h3     vss    npn13G2 Nx=1
XMr3   mod_n  rst    t3     vss    sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ takes the whole tail and sets mod
XR3a   vcc    mod_p  vss    rppd w=0.5u l=3.6u  $ 0.4 V at 0.2 mA, for the pulser's comparison
XR3b   vcc    mod_n  vss    rppd w=0.5u l=3.6u
XMt3   t3     nbias  vss    vss    sg13_hv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u  $ 0.2 mA
XCw7   mod_p  vss    cparasitic c=8f
XCw8   mod_n  vss    cparasitic c=8f
* estimated wire capacitance, mod to L4 and the pulser

* ---- L4, swallow latch, open while in is high ---------------------------------
XQ4a   a4     ck_p   t4     vss    npn13G2 Nx=1
XQ4b   h4     ck_n   t4     vss    npn13G2 Nx=1
XQ4c   s_n    mod_p  a4     vss    npn13G2 Nx=1
XQ4d   s_p    mod_n  a4     vss    npn13G2 Nx=1
XQ4e   s_n    s_p    h4     vss    npn13G2 Nx=1
XQ4f   s_p    s_n    h4     vss    npn13G2 Nx=1
XR4a   vcc    s_p    vss    rppd w=0.5u l=3u
XR4b   vcc    s_n    vss    rppd w=0.5u l=3u
XMt4   t4     nbias  vss    vss    sg13_hv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u  $ 0.2 mA
XCw9   s_p    vss    cparasitic c=2f
* estimated wire capacitance

* ---- modin to a CML level -----------------------------------------------------
* An npn switch keeps the load on modin and on mi_n small. It draws current
* only while modin is high, one f period in every chain cycle.
XQm    mi_n   modin  tm     vss    npn13G2 Nx=1
XRm    vcc    mi_n   vss    rppd w=0.5u l=3.6u  $ 0.4 V at 0.2 mA
XMtm   tm     nbias  vss    vss    sg13_hv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u  $ 0.2 mA, emitter near 0.35 V
XCw10  mi_n   vss    cparasitic c=2f
* estimated wire capacitance

* ---- Ratio bit inverted -------------------------------------------------------
XMi1   p_n    p      vss    vss    sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi2   p_n    p      vcc    vcc    sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends div23_cml
