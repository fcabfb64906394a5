KHORIS pulser stand-in smoke run
* -----------------------------------------------------------------------------
* pulser.sp    smoke run of the behavioural injection window
* -----------------------------------------------------------------------------

.include ../../../tb/behavioural/mring.sp
.include ../../../tb/behavioural/divider.sp
.include ../../../tb/behavioural/pulser.sp

* Each case is a ring at 3.2 GHz with its N = 32 divider and pulser. hold
* keeps the ring still until the reference edge at 2 ns, and the divider
* leaves reset before it. The next reference edge comes near ring edge 32,
* 10013.5 ps after the first, shifted by the offset of the case.

.param first_edge = 2n
.param expected   = {first_edge + 10013.5p}

* ---- Supplies and controls ---------------------------------------------------

Vdd    vdd    0 1.2
Vcc    vcc    0 2.5
Vbias  nbias  0 1.1
Vtune  vtune  0 0.915
Vrst   rst_hv 0 PWL(0 2.5 1.5n 2.5 1.52n 0)
Vhold  hold   0 PWL(0 2.5 3n 2.5 3.02n 0)

* ---- Cases -------------------------------------------------------------------

.subckt case sel_p sel_n early late out_p out_n ref_p ref_n rst_hv hold
+ nbias vdd vcc vtune ref_edge=0
Vref_p ref_p 0 PWL(0 2.1 {first_edge - 15p} 2.1 {first_edge + 15p} 2.5
+ {first_edge + 5n} 2.5 {first_edge + 5.03n} 2.1
+ {ref_edge - 15p} 2.1 {ref_edge + 15p} 2.5)
Vref_n ref_n 0 PWL(0 2.5 {first_edge - 15p} 2.5 {first_edge + 15p} 2.1
+ {first_edge + 5n} 2.1 {first_edge + 5.03n} 2.5
+ {ref_edge - 15p} 2.5 {ref_edge + 15p} 2.1)
Xring out_p out_n ph_p ph_n ref_p ref_n sel_p sel_n 0 0 0 vcc vtune nbias vcc 0 mring
Xdivide out_p out_n mod_p mod_n div 0 0 0 0 0 vdd 0 rst_hv nbias vdd vcc 0 divider
Xpulse sel_p sel_n early late mod_p mod_n ph_p ph_n out_p out_n ref_p ref_n vcc hold
+ nbias vdd vcc 0 pulser
.ends case

* On time, early, accepted late, late, and missing
Xon_time on_sel_p      on_sel_n      on_early      on_late
+ on_p on_n on_ref_p on_ref_n rst_hv hold nbias vdd vcc vtune case ref_edge={expected}
Xearly early_sel_p   early_sel_n   early_early   early_late
+ early_p early_n early_ref_p early_ref_n rst_hv hold nbias vdd vcc vtune case ref_edge={expected - 120p}
Xaccepted accepted_sel_p accepted_sel_n accepted_early accepted_late
+ accepted_p accepted_n accepted_ref_p accepted_ref_n rst_hv hold nbias vdd vcc vtune case ref_edge={expected + 60p}
Xlate late_sel_p    late_sel_n    late_early    late_late
+ late_p late_n late_ref_p late_ref_n rst_hv hold nbias vdd vcc vtune case ref_edge={expected + 150p}
Xmissing missing_sel_p missing_sel_n missing_early missing_late
+ missing_p missing_n missing_ref_p missing_ref_n rst_hv hold nbias vdd vcc vtune case ref_edge={expected + 20n}

.options method=trap
.tran 1p 13n 0 2p

.control
set failures = 0
run

* Every case runs alike up to the second reference edge, and an early reference
* can swallow ring edge 32, so the on-time case gives the expected edge.
let ring = v(on_p) - v(on_n)
let edge = -1
meas tran edge when ring=0 td=2.1n rise=32
if edge < 0
  echo "error: no ring edge 32"
  set failures = 1
end

* Flags expected in the order of the cases
let early_expected = vector(5)*0
let late_expected = vector(5)*0
let early_expected[1] = 1
let late_expected[3] = 1
let late_expected[4] = 1
let index = 0

foreach name on early accepted late missing
  let select = v({$name}_sel_p) - v({$name}_sel_n)
  let opening = -1
  let closing = -1
  meas tran opening when select=0 td=11n rise=1
  meas tran closing when select=0 td=11n fall=1
  meas tran early_flag find v({$name}_early) at=12.5n
  meas tran late_flag find v({$name}_late) at=12.5n
  if opening < 0 or closing < 0
    echo "error: case $name gave no window"
    set failures = 1
  else
    let open_time = (opening - edge)*1e12
    let close_time = (closing - edge)*1e12
    echo "sel_open_$name = $&open_time ps"
    echo "sel_close_$name = $&close_time ps"
    echo "early_$name = $&early_flag V"
    echo "late_$name = $&late_flag V"
    if (early_flag > 0.6) ne early_expected[index] or (late_flag > 0.6) ne late_expected[index]
      echo "error: case $name raised the wrong flags"
      set failures = 1
    end
    if close_time < 1e3/3.2/4
      echo "error: case $name closed sel less than T/4 after the expected edge"
      set failures = 1
    end
  end
  let index = index + 1
end

* Hold window closed by the first reference edge
let select = v(on_sel_p) - v(on_sel_n)
let released = -1
meas tran released when select=0 fall=1
if released < 2n
  echo "error: the hold window closed before the reference edge"
  set failures = 1
else
  let release_time = (released - 2n)*1e12
  echo "hold_close_after_reference = $&release_time ps"
end

if $failures
  quit 1
end
.endc
.end
