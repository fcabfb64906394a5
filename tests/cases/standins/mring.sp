KHORIS mring stand-in smoke run
* -----------------------------------------------------------------------------
* mring.sp    smoke run of the fitted behavioural ring at its nominal parameters
* -----------------------------------------------------------------------------

.include ../../../benches/fit/mring_fit.sp

* ---- Supplies and tuning -----------------------------------------------------

Vcc       vcc       0 2.5
Vbias     nbias     0 1.1
Vtune      vtune     0 0.915
Vtune_slow tune_slow 0 1.03
Vtune_fast tune_fast 0 0.80
Vref_p    ref_p     0 2.1
Vref_n    ref_n     0 2.5
Vsel_p    sel_p     0 2.1
Vsel_n    sel_n     0 2.5

* ---- Free-running rings ------------------------------------------------------

Xband0  band0_p  band0_n  band0_ph_p  band0_ph_n  ref_p ref_n sel_p sel_n
+ 0 0 0 0 vtune nbias vcc 0 mring_fit
Xband8  band8_p  band8_n  band8_ph_p  band8_ph_n  ref_p ref_n sel_p sel_n
+ 0 0 0 vcc vtune nbias vcc 0 mring_fit
Xband15 band15_p band15_n band15_ph_p band15_ph_n ref_p ref_n sel_p sel_n
+ vcc vcc vcc vcc vtune nbias vcc 0 mring_fit
Xslow   slow_p   slow_n   slow_ph_p   slow_ph_n   ref_p ref_n sel_p sel_n
+ 0 0 0 vcc tune_slow nbias vcc 0 mring_fit
Xfast   fast_p   fast_n   fast_ph_p   fast_ph_n   ref_p ref_n sel_p sel_n
+ 0 0 0 vcc tune_fast nbias vcc 0 mring_fit

* ---- Ring held and started by the reference ----------------------------------

* sel is open from the start and closes 150 ps after the rising reference edge at 4 ns.
Vheld_ref_p held_ref_p 0 PWL(0 2.1 4n 2.1 4.03n 2.5)
Vheld_ref_n held_ref_n 0 PWL(0 2.5 4n 2.5 4.03n 2.1)
Vheld_sel_p held_sel_p 0 PWL(0 2.5 4.15n 2.5 4.18n 2.1)
Vheld_sel_n held_sel_n 0 PWL(0 2.1 4.15n 2.1 4.18n 2.5)
Xheld held_p held_n held_ph_p held_ph_n held_ref_p held_ref_n held_sel_p held_sel_n
+ 0 0 0 vcc vtune nbias vcc 0 mring_fit

.options method=trap
.tran 1p 12n 0 2p

.control
set failures = 0
run

* Frequencies over ten periods after start-up
foreach ring band0 band8 band15 slow fast
  let swing = v({$ring}_p) - v({$ring}_n)
  let first_edge = -1
  let last_edge = -1
  meas tran first_edge when swing=0 td=4n rise=1
  meas tran last_edge when swing=0 td=4n rise=11
  if first_edge < 0 or last_edge < 0
    echo "error: ring $ring gave no edges"
    set failures = 1
  else
    let frequency = 10/(last_edge - first_edge)/1e9
    echo "frequency_$ring = $&frequency GHz"
  end
end

* CML swing at band 8
let band8_ring = v(band8_p) - v(band8_n)
meas tran swing_high max band8_ring from=4n to=6n
meas tran swing_low min band8_ring from=4n to=6n
let swing = swing_high - swing_low
echo "differential_swing_band8 = $&swing V"
if swing < 0.7
  echo "error: the ring output has no CML swing"
  set failures = 1
end

* Quarter-period lead of ph
let band8_phase = v(band8_ph_p) - v(band8_ph_n)
let ring_edge = -1
let phase_edge = -1
meas tran ring_edge when band8_ring=0 td=4n rise=2
meas tran phase_edge when band8_phase=0 td=4n rise=2
if ring_edge < 0 or phase_edge < 0
  echo "error: no ph edge at band 8"
  set failures = 1
else
  let lead = (ring_edge - phase_edge)*1e12
  if lead < 0
    let lead = lead + 1e3/3.2
  end
  echo "ph_lead_band8 = $&lead ps"
end

* Ring held by sel and started by the reference edge at 4.015 ns
let held = v(held_p) - v(held_n)
let start_edge = -1
let next_edge = -1
meas tran start_edge when held=0 td=1n rise=1
meas tran next_edge when held=0 td=1n rise=2
if start_edge < 4.015e-9
  echo "error: the held ring moved before the reference edge"
  set failures = 1
else
  let delay = (start_edge - 4.015e-9)*1e12
  let period = (next_edge - start_edge)*1e12
  echo "first_edge_after_reference = $&delay ps"
  echo "period_after_start = $&period ps"
end

if $failures
  quit 1
end
.endc
.end
