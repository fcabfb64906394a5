KHORIS outbuf stand-in smoke run
* -----------------------------------------------------------------------------
* outbuf.sp    smoke run of the behavioural output buffer
* -----------------------------------------------------------------------------

.include ../../../tb/behavioural/outbuf.sp

Vcc   vcc   0 2.5
Vbias nbias 0 1.1

* 3.2 GHz CML input with 30 ps edges, loaded by 60 fF on each side
Vin_p in_p 0 PULSE(2.1 2.5 1n 30p 30p 126.25p 312.5p)
Vin_n in_n 0 PULSE(2.5 2.1 1n 30p 30p 126.25p 312.5p)
Xbuffer in_p in_n out_p out_n nbias vcc 0 outbuf
Cload_p out_p 0 60f
Cload_n out_n 0 60f

.options method=trap
.tran 1p 4n 0 2p

.control
run
let in = v(in_p) - v(in_n)
let out = v(out_p) - v(out_n)
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise when in=0 rise=6
meas tran in_fall when in=0 fall=6
meas tran out_rise when out=0 rise=6
meas tran out_fall when out=0 fall=6
meas tran swing_high max out from=2n to=3n
meas tran swing_low min out from=2n to=3n
if out_rise < 0 or out_fall < 0
  echo "error: no output edges"
  quit 1
end
let rise_delay = (out_rise - in_rise)*1e12
let fall_delay = (out_fall - in_fall)*1e12
let swing = swing_high - swing_low
echo "delay_rise = $&rise_delay ps"
echo "delay_fall = $&fall_delay ps"
echo "differential_swing = $&swing V"
.endc
.end
