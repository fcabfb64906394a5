level_up delay and leakage into hv gate loads
* -----------------------------------------------------------------------------
* level_up.sp    level converter delay and leakage bench
* -----------------------------------------------------------------------------

* ---- Supplies ----------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vcc      vcc      0  {vcc}
Vdut_dd  vdd_dut  0  {vdd}
Vdut_cc  vcc_dut  0  {vcc}

* ---- Stimulus through a kit buffer ------------------------------------------
Vsrc  src  0  pulse(0 {vdd} 1n 50p 50p 15n 100n)
Rsrc  src  a  1k
Xdrv  in   a  vdd 0 sg13g2_buf_1

* ---- Converter ---------------------------------------------------------------
Xdut  in out vdd_dut vcc_dut 0 level_up

* ---- Load: four hv switch gates and 50 um of wire ---------------------------
XL1   0   out 0   0   sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL2   0   out 0   0   sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL3   0   out 0   0   sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL4   0   out 0   0   sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* estimated wire capacitance
XCw1  out 0   cparasitic c=10f

* ---- Analysis ----------------------------------------------------------------
.tran 2p 40n
.options method=trap

.meas tran t_rise   trig v(in) val={vdd/2} rise=1 targ v(out) val={vcc/2} rise=1
.meas tran t_fall   trig v(in) val={vdd/2} fall=1 targ v(out) val={vcc/2} fall=1
.meas tran icc_high avg i(vdut_cc) from=13n to=15n
.meas tran idd_high avg i(vdut_dd) from=13n to=15n
.meas tran icc_low  avg i(vdut_cc) from=29n to=31n
.meas tran idd_low  avg i(vdut_dd) from=29n to=31n

.meas tran delay_rise_ns param='t_rise*1e9'
.meas tran delay_fall_ns param='t_fall*1e9'
.meas tran leak_high_na  param='-(icc_high+idd_high)*1e9'
.meas tran leak_low_na   param='-(icc_low+idd_low)*1e9'

.end
