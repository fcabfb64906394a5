KHORIS cml2cmos stand-in smoke run
* -----------------------------------------------------------------------------
* cml2cmos.sp    smoke run of the behavioural CML to CMOS converter
* -----------------------------------------------------------------------------

.include ../../../tb/behavioural/cml2cmos.sp

Vdd   vdd   0 1.2
Vcc   vcc   0 2.5
Vbias nbias 0 1.1

* 4 GHz CML input with 30 ps edges
Vin_p in_p 0 PULSE(2.1 2.5 1n 30p 30p 95p 250p)
Vin_n in_n 0 PULSE(2.5 2.1 1n 30p 30p 95p 250p)
Xconvert in_p in_n out nbias vdd vcc 0 cml2cmos

.options method=trap
.tran 1p 4n 0 2p

.control
run
let in = v(in_p) - v(in_n)
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let low_cross = -1
let high_cross = -1
meas tran in_rise when in=0 rise=8
meas tran in_fall when in=0 fall=8
meas tran out_rise when v(out)=0.6 rise=8
meas tran out_fall when v(out)=0.6 fall=8
meas tran low_cross when v(out)=0.12 rise=8
meas tran high_cross when v(out)=1.08 rise=8
if out_rise < 0 or out_fall < 0 or low_cross < 0 or high_cross < 0
  echo "error: no output edges"
  quit 1
end
let rise_delay = (out_rise - in_rise)*1e12
let fall_delay = (out_fall - in_fall)*1e12
let edge = (high_cross - low_cross)*1e12
echo "delay_rise = $&rise_delay ps"
echo "delay_fall = $&fall_delay ps"
echo "edge_10_90 = $&edge ps"
.endc
.end
