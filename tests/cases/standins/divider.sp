KHORIS divider stand-in smoke run
* -----------------------------------------------------------------------------
* divider.sp    smoke run of the fitted behavioural divider chain at its nominal parameters
* -----------------------------------------------------------------------------

.include ../../../benches/fit/divider_fit.sp

* ---- Supplies and input ------------------------------------------------------

Vdd   vdd   0 1.2
Vcc   vcc   0 2.5
Vbias nbias 0 1.1

* 3.2 GHz CML input with its first rising edge at 1.0 ns
Vin_p in_p 0 PULSE(2.1 2.5 {1n - 15p} 30p 30p 126.25p 312.5p)
Vin_n in_n 0 PULSE(2.5 2.1 {1n - 15p} 30p 30p 126.25p 312.5p)

* Reset is released at 0.85 ns, between two input edges
Vrst rst 0 PWL(0 1.2 0.84n 1.2 0.86n 0)

* ---- Dividers at N = 32 and N = 16 -------------------------------------------

Xdivide32 in_p in_n mod32_p mod32_n div32 0 0 0 0 0 vdd rst 0 nbias vdd vcc 0 divider_fit
Xdivide16 in_p in_n mod16_p mod16_n div16 0 0 0 0 vdd 0 rst 0 nbias vdd vcc 0 divider_fit

* N = 17 from p0 at the 2.5 V level
Xdivide17 in_p in_n mod17_p mod17_n div17 vcc 0 0 0 vdd 0 rst 0 nbias vdd vcc 0 divider_fit

.options method=trap
.tran 1p 45n 0 2p

.control
set failures = 0
run

* Periods over three div cycles, because each input crossing is taken at a
* time point and can move an edge by up to one step
foreach ratio 32 16 17
  let modulus = v(mod{$ratio}_p) - v(mod{$ratio}_n)
  let divided = v(div{$ratio})
  let first_rise = -1
  let second_rise = -1
  let mod_rise = -1
  let mod_fall = -1
  meas tran first_rise when divided=0.6 rise=1
  meas tran second_rise when divided=0.6 rise=4
  meas tran mod_rise when modulus=0 rise=1
  meas tran mod_fall when modulus=0 fall=1
  if first_rise < 0 or second_rise < 0 or mod_rise < 0 or mod_fall < 0
    echo "error: divider N = $ratio gave no output edges"
    set failures = 1
  else
    let period = (second_rise - first_rise)/3*1e12
    let width = (mod_fall - mod_rise)*1e12
    let edge_before = floor((mod_rise - 1n)/312.5p) + 1
    let rise_delay = (mod_rise - 1n - (edge_before - 1)*312.5p)*1e12
    echo "div_period_$ratio = $&period ps"
    echo "mod_width_$ratio = $&width ps"
    echo "mod_rise_after_edge_$ratio = $&edge_before"
    echo "mod_rise_delay_$ratio = $&rise_delay ps"
  end
end

if $failures
  quit 1
end
.endc
.end
