KHORIS dcdl stand-in smoke run
* -----------------------------------------------------------------------------
* dcdl.sp    smoke run of the behavioural coarse delay line
* -----------------------------------------------------------------------------

.include ../../../tb/behavioural/dcdl.sp

Vdd vdd 0 1.2
Vin in  0 PULSE(0 1.2 1n 30p 30p 4.97n 10n)

* Codes 0, 1, 8 and 15
Xcode0  in out0  0   0   0   0   vdd 0 dcdl
Xcode1  in out1  vdd 0   0   0   vdd 0 dcdl
Xcode8  in out8  0   0   0   vdd vdd 0 dcdl
Xcode15 in out15 vdd vdd vdd vdd vdd 0 dcdl

.options method=trap
.tran 1p 22n 0 2p

.control
set failures = 0
run
let in_rise = -1
meas tran in_rise when v(in)=0.6 rise=2
foreach code 0 1 8 15
  let out_rise = -1
  let out_fall = -1
  meas tran out_rise when v(out{$code})=0.6 rise=2
  meas tran out_fall when v(out{$code})=0.6 fall=2
  if out_rise < 0 or out_fall < 0
    echo "error: code $code gave no output edges"
    set failures = 1
  else
    let delay = (out_rise - in_rise)*1e12
    let width = (out_fall - out_rise)*1e12
    echo "delay_code_$code = $&delay ps"
    echo "pulse_width_code_$code = $&width ps"
  end
end

if $failures
  quit 1
end
.endc
.end
