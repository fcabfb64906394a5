KHORIS tune_dac stand-in smoke run
* -----------------------------------------------------------------------------
* tune_dac.sp    smoke run of the behavioural tuning DAC
* -----------------------------------------------------------------------------

.include ../../../tb/behavioural/tune_dac.sp

Vcc   vcc   0 2.5
Vbias nbias 0 1.1

* Codes 0, 256 and 511
Xzero   zero   0   0   0   0   0   0   0   0   0   0 nbias vcc 0 tune_dac
Xmiddle middle 0   0   0   0   0   0   0   0   vcc 0 nbias vcc 0 tune_dac
Xfull   full   vcc vcc vcc vcc vcc vcc vcc vcc vcc 0 nbias vcc 0 tune_dac

* Step from code 0 to code 511 at 10 ns
Vstep step 0 PWL(0 0 10n 0 10.05n 2.5)
Xstep stepped step step step step step step step step step 0 nbias vcc 0 tune_dac

.options method=trap
.tran 0.1n 200n 0 0.1n

.control
set failures = 0
run
meas tran vtune_code_0 find v(zero) at=190n
meas tran vtune_code_256 find v(middle) at=190n
meas tran vtune_code_511 find v(full) at=190n
let step = (vtune_code_511 - vtune_code_0)/511*1e3
echo "vtune_step_per_code = $&step mV"

* Filter time constant, at 63.2% of the step
let target = vtune_code_0 + 0.632*(vtune_code_511 - vtune_code_0)
let crossing = -1
meas tran crossing when v(stepped)=target fall=1
if crossing < 10n
  echo "error: the filter step gave no crossing"
  set failures = 1
else
  let bandwidth = 1/(2*pi*(crossing - 10.025n))/1e6
  echo "filter_bandwidth = $&bandwidth MHz"
end

if $failures
  quit 1
end
.endc
.end
