* -----------------------------------------------------------------------------
* bbpd.sp    bang-bang phase detector, sense-amplifier flip-flop
* -----------------------------------------------------------------------------

.subckt bbpd clk d q vdd vss

* ---- Data inverters ----------------------------------------------------------
* The latch compares dbuf against dbar, whose crossing falls one and a half
* inverter delays after d. That delay offsets the latch aperture, which sits
* after the clk edge, and keeps the detector offset within a few ps.
XM1  dbar  d     vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u  $ about 5 fF on the tap
XM2  dbar  d     vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XM3  dbuf  dbar  vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=1 ad=1.360p as=1.360p pd=8.68u ps=8.68u  $ stiff against kickback
XM4  dbuf  dbar  vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u

* ---- StrongARM latch ---------------------------------------------------------
XM5  tail       clk      vss         vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u  $ fast tail turn-on
XM6  set_foot   dbuf     tail        vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u  $ pair sized for offset
XM7  reset_foot dbar     tail        vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
XM8  set_n      reset_n  set_foot    vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XM9  reset_n    set_n    reset_foot  vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XM10 set_n      reset_n  vdd         vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XM11 reset_n    set_n    vdd         vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* ---- Precharge ---------------------------------------------------------------
XM12 set_n      clk      vdd         vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM13 reset_n    clk      vdd         vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM14 set_foot   clk      vdd         vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clears history of the tap
XM15 reset_foot clk      vdd         vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- SR latch ----------------------------------------------------------------
XM16 q          set_n    vdd         vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM17 q          qb       vdd         vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM18 q          set_n    q_stack     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM19 q_stack    qb       vss         vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM20 qb         reset_n  vdd         vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM21 qb         q        vdd         vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM22 qb         reset_n  qb_stack    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM23 qb_stack   q        vss         vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u

* ---- Estimated wire capacitance ----------------------------------------------
XCw1 dbar     vss cparasitic c=1f
XCw2 dbuf     vss cparasitic c=1f
XCw3 set_n    vss cparasitic c=1f
XCw4 reset_n  vss cparasitic c=1f
XCw5 qb       vss cparasitic c=0.5f

.ends bbpd
