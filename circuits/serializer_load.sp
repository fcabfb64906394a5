* -----------------------------------------------------------------------------
* serializer_load.sp    serializer clock input behind 200 um of wire
* -----------------------------------------------------------------------------

.subckt serializer_load near_p near_n far_p far_n vss

* ---- Wire --------------------------------------------------------------------
* 200 um of Metal4, 1 um wide, as a pi on each side. The kit's technology LEF
* gives 0.103 ohm/sq and 0.099 fF/um to substrate for a lone wire of that
* width. The capacitance is doubled to 0.2 fF/um for neighbours and fill.
XCw1  near_p  vss    cparasitic c=20f
XCw2  near_n  vss    cparasitic c=20f
Rw1   near_p  far_p  20.6
Rw2   near_n  far_n  20.6
XCw3  far_p   vss    cparasitic c=20f
XCw4  far_n   vss    cparasitic c=20f

* ---- Clock input -------------------------------------------------------------
XCl1  far_p   vss    cap_cmim w=6.3u l=6.3u  $ 60 fF
XCl2  far_n   vss    cap_cmim w=6.3u l=6.3u

.ends serializer_load
