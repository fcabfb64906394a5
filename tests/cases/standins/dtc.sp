KHORIS dtc stand-in smoke run
* -----------------------------------------------------------------------------
* dtc.sp    smoke run of the behavioural fine delay
* -----------------------------------------------------------------------------

.include ../../../tb/behavioural/dtc.sp

Vdd vdd 0 1.2
Vin in  0 PULSE(0 1.2 1n 30p 30p 4.97n 10n)

* Units 0, 1, 2, 4, 8 and 63
Xunits0  in out0  0   0   0   0   0   0   0   0   0   0   vdd 0 dtc
Xunits1  in out1  vdd 0   0   0   0   0   0   0   0   0   vdd 0 dtc
Xunits2  in out2  0   vdd 0   0   0   0   0   0   0   0   vdd 0 dtc
Xunits4  in out4  0   0   vdd 0   0   0   0   0   0   0   vdd 0 dtc
Xunits8  in out8  0   0   0   vdd 0   0   0   0   0   0   vdd 0 dtc
Xunits63 in out63 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 dtc

.options method=trap
.tran 1p 22n 0 2p

.control
set failures = 0
run
let in_rise = -1
meas tran in_rise when v(in)=0.6 rise=2
foreach units 0 1 2 4 8 63
  let out_rise = -1
  meas tran out_rise when v(out{$units})=0.6 rise=2
  if out_rise < 0
    echo "error: $units units gave no output edge"
    set failures = 1
  else
    let delay = (out_rise - in_rise)*1e12
    echo "delay_units_$units = $&delay ps"
  end
end

if $failures
  quit 1
end
.endc
.end
