* -----------------------------------------------------------------------------
* level_up.sp    1.2 V to 2.5 V logic level converter
* -----------------------------------------------------------------------------

.subckt level_up in out vdd vcc vss

* ---- Input inverter ----------------------------------------------------------
XM1  inb  in   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u  $ drives one pull-down gate
XM2  inb  in   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* ---- Pull-downs --------------------------------------------------------------
* The gates see only the 1.2 V swing, so these must overpower the cross-coupled
* loads at the slow corner. Below about 3 um the falling delay at slow rises
* steeply from the contention.
XM3  outb in   vss vss sg13_hv_nmos w=4.0u l=0.45u ng=1 ad=1.360p as=1.360p pd=8.68u ps=8.68u
XM4  out  inb  vss vss sg13_hv_nmos w=4.0u l=0.45u ng=1 ad=1.360p as=1.360p pd=8.68u ps=8.68u

* ---- Cross-coupled loads -----------------------------------------------------
XM5  outb out  vcc vcc sg13_hv_pmos w=0.6u l=0.40u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ weak, ratioed against XM3
XM6  out  outb vcc vcc sg13_hv_pmos w=0.6u l=0.40u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ weak, ratioed against XM4

* ---- Estimated wire capacitance ----------------------------------------------
XCw1 inb  vss cparasitic c=1f
XCw2 outb vss cparasitic c=1f

.ends level_up
