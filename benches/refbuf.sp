refbuf delay, edge and duty from the reference pad
* -----------------------------------------------------------------------------
* refbuf.sp    reference receiver bench
* -----------------------------------------------------------------------------

* ---- Supplies ----------------------------------------------------------------
Vdd   vdd      0  {vdd}
Vdut  vdd_dut  0  {vdd}

* ---- Reference source and pad -----------------------------------------------
* A linear 250 ps ramp gives 200 ps from 10 to 90 %. The pad carries the kit
* ESD diode pair and 0.94 pF of estimated pad and routing capacitance, about
* 1 pF in all.
Vref  ref_src  0  pulse(0 {vdd} 1n 250p 250p 4.75n 10n)
Rref  ref_src  pad  50
XDup  vdd  pad  0  diodevdd_2kv
XDdn  vdd  pad  0  diodevss_2kv
* estimated pad and routing capacitance
XCpad pad  0  cparasitic c=0.94p

* ---- Receiver ----------------------------------------------------------------
Xdut  pad out vdd_dut 0 refbuf

* ---- Load: two delay-line inputs, the logic clock buffer and 100 um of wire --
XLp1  line1  out  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLn1  line1  out  0   0   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLp2  line2  out  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLn2  line2  out  0   0   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xlog  logic_clk out vdd 0 sg13g2_buf_2
* estimated wire capacitance, 0.2 fF/um
XCw1  out  0  cparasitic c=20f

* ---- Analysis ----------------------------------------------------------------
.options method=trap
.tran 2p 22n 0 2p

.meas tran pad_rise  when v(pad)={vdd/2}     rise=2
.meas tran pad_fall  when v(pad)={vdd/2}     fall=2
.meas tran out_rise  when v(out)={vdd/2}     rise=2
.meas tran out_fall  when v(out)={vdd/2}     fall=2
.meas tran out_next  when v(out)={vdd/2}     rise=3
.meas tran rise_20   when v(out)={0.2*vdd}   rise=2
.meas tran rise_80   when v(out)={0.8*vdd}   rise=2
.meas tran fall_80   when v(out)={0.8*vdd}   fall=2
.meas tran fall_20   when v(out)={0.2*vdd}   fall=2
.meas tran pad_10    when v(pad)={0.1*vdd}   rise=2
.meas tran pad_90    when v(pad)={0.9*vdd}   rise=2
.meas tran i_dut     avg i(vdut) from=10n to=20n

.meas tran delay_ns     param='(out_rise - pad_rise + out_fall - pad_fall)/2*1e9'
.meas tran skew_ps      param='(out_rise - pad_rise - out_fall + pad_fall)*1e12'
.meas tran edge_ps      param='max(rise_80 - rise_20, fall_20 - fall_80)*1e12'
.meas tran duty_pct     param='(out_fall - out_rise)/(out_next - out_rise)*100'
.meas tran pad_edge_ps  param='(pad_90 - pad_10)*1e12'
.meas tran power_uw     param='-i_dut*vdd*1e6'

.end
