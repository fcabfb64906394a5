* -----------------------------------------------------------------------------
* outbuf.sp    CML clock buffer into the serializer
* -----------------------------------------------------------------------------

.subckt outbuf in_p in_n out_p out_n nbias vcc vss

* ---- Switching pair ----------------------------------------------------------
XQ1  out_n in_p emitter vss npn13G2 Nx=2  $ 1 mA per side, near peak fT
XQ2  out_p in_n emitter vss npn13G2 Nx=2

* ---- Loads -------------------------------------------------------------------
* 147 ohm with 2 mA gives 300 mV a side, which keeps the collector no more
* than 0.3 V below a high input, short of saturation at 125 C.
XR1  vcc out_n vss rppd w=4u l=2u
XR2  vcc out_p vss rppd w=4u l=2u

* ---- Tail --------------------------------------------------------------------
XM1  emitter nbias vss vss sg13_hv_nmos w=160u l=1u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u  $ 2 mA, four times the bias device

* ---- Estimated wire capacitance ----------------------------------------------
XCw1 emitter vss cparasitic c=3f
XCw2 out_p   vss cparasitic c=2f
XCw3 out_n   vss cparasitic c=2f

.ends outbuf
