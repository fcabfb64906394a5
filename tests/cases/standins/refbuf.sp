KHORIS refbuf stand-in smoke run
* -----------------------------------------------------------------------------
* refbuf.sp    smoke run of the behavioural reference receiver
* -----------------------------------------------------------------------------

.include ../../../tb/behavioural/refbuf.sp

Vdd vdd 0 1.2
Vin in  0 PULSE(0 1.2 1n 30p 30p 4.97n 10n)
Xbuffer in out vdd 0 refbuf

.options method=trap
.tran 1p 22n 0 2p

.control
set failures = 0
run
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let low_cross = -1
let high_cross = -1
meas tran in_rise when v(in)=0.6 rise=2
meas tran in_fall when v(in)=0.6 fall=2
meas tran out_rise when v(out)=0.6 rise=2
meas tran out_fall when v(out)=0.6 fall=2
meas tran low_cross when v(out)=0.12 rise=2
meas tran high_cross when v(out)=1.08 rise=2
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
