# KHORIS

KHORIS is an integer-N multiplying DLL (MDLL) on IHP SG13G2 that clocks the
transmitter of a multi-rate serial link. It multiplies a 100 MHz reference by
N = 16 to 32, giving 1.6 to 3.2 GHz in 100 MHz steps for the clock input of a
half-rate serializer. Once per reference cycle the multiplexer of a CML ring
replaces one ring edge with the clean reference edge, so ring noise
accumulates over one reference period only. A bang-bang detector compares the
free-running ring edge with a replica of the injected reference edge, and a
digital integrator tunes the ring through a current DAC. A background loop in
half-rate mode cancels the remaining time offset with coarse and fine delays
in the reference path.

```
                      injection branch
 ref_in --> refbuf --+--> dcdl --> dtc --> cmos2cml ---------------> [ref]  mring --+--> outbuf --> serializer clock
                     |                                                       | tap  |
                     |    detector branch (replica at mid codes)             v      +--> div23_cml --> cml2cmos --> div23_cmos x4
                     +--> dcdl --> dtc --> cmos2cml --> cml2cmos --> clk   cml2cmos        | mod (CML)            | div (1.2 V)
                     |                                                |      | data        v                      v
                     |                                               bbpd <--+          pulser --> sel, window miss
                     |                                                |                    ^
                     +------------> khoris_ctrl (reference clock) <---+--------------------+ inj_en, hold, divider reset
                                         | band, fine, trim codes
                                         v
                                  level_up --> tune_dac (+ RC) --> mring tails;  bias feeds every 2.5 V block
```

The datasheet (doc/datasheet.rst) gives the pins and supplies, the
operation, the register map, the power by block and the jitter by source.

## Results

Every figure below names the bench that made it, run with `signoff sim
signoff/khoris.toml BENCH --corner C`, and says whether it comes from the
schematic, the extracted layout or the phase-domain model. The multiplexed
ring is drawn (layout/mring.py) and signed off alone (section Drawn ring
below), but the whole design still simulates every block from its
schematic, the ring with its estimated wire loads: with the extracted ring
in every bench, CI ran past its time limit (see `signoff/pending`). The
model rows come from runs of this design at each corner, with three mismatch
samples at tt (signoff sim at 908b8dd).
The model's parameters come from block measurements that the model bench
itself runs at the corner on the schematic. The corners are those of the
specification: tt (1.2 V, 2.5 V, 27 C), slow (ss, 1.14 V, 2.375 V, 125 C)
and fast (ff, 1.26 V, 2.625 V, -40 C). Rows not yet met or not yet built
are listed, with their reasons, in `signoff/pending`.

| row | limit | tt | slow | fast | bench, source |
|---|---|---|---|---|---|
| loop locked: settling run and transistor run | 1 | 0, not met | 0, not met | 1 | loop, schematic |
| power, both supplies, 3.2 GHz, tt | at most 40 mW | 34.8 | 30.3 | 40.7 | loop, schematic |
| model against transistors, settle_error_pct | at most 20% | 99.9, not met | 58.4, not met | 138.2, not met | loop, model and schematic |
| injected-edge offset after calibration | at most 4 ps | 1.07 | 0.85 | 0.77 | model, model |
| injected-edge offset after calibration, 3 mismatch samples | at most 4 ps | 0.88 | | | model, model |
| untrimmed offset, printed | | 14.25 | 15.45 | 14.47 | model, model |
| integrated jitter, 10 kHz to 50 MHz, 3.2 GHz | at most 5 ps (slow) | 2.97 | 2.72 | 2.86 | model, model |
| lock time after band search, worst of 1,344 starts | at most 3 us | 2.45 | 2.53 | 2.45 | model, model |
| ones-density over 1,024 decisions | 40 to 60% | 49.7 | 49.9 | 49.9 | model, model |
| tracking bandwidth | at most 2 MHz | 0.99 | 0.92 | 1.29 | model, model |
| self-test frequency read error | at most 0.2% | 0.019 | | | logic, model |
| loss of lock after the band is forced one step | at most 16 cycles | 3 | | | logic, model |
| logic bench failures | 0 | 3 of 34, not met | | | logic, model |
| outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| lowest frequency, band 0 | at most 1.6 GHz | 1.042 | 0.867 | 1.214 | ring, schematic |
| highest frequency, band 15 | at least 3.2 GHz | 5.435 | 4.206 | 6.850 | ring, schematic |
| smallest band overlap | at least 2% | 11.01 | 10.07 | 16.24 | ring, schematic |
| largest fine delay step | at most 2 ps | 0.676 | 0.911 | 0.506 | delay, schematic |
| largest fine step, 5 mismatch samples | at most 2 ps | 0.774 | 1.032 | 0.556 | delay, schematic |
| fine range over largest coarse step | at least 1 | 1.41 | 1.33 | 1.35 | delay, schematic |
| trim range below mid codes | at least 100 ps | 244.5 | 335 | 193.5 | delay, schematic |
| trim range above mid codes | at least 100 ps | 212 | 290.7 | 166.6 | delay, schematic |

The jitter splits into the ring over one reference period (1.62, 1.62 and
1.52 ps at tt, slow and fast), the injection branch (0.35, 0.60 and
0.23 ps), the DAC and bias (2.44, 2.08 and 2.37 ps), tuning quantization
(0.25, 0.17 and 0.37 ps), the detector through the loop (0.10, 0.11 and
0.10 ps) and the reference (0.16 ps). The reference is assumed
to be a 100 MHz crystal with -130 dBc/Hz at 1 kHz and a -160 dBc/Hz floor.
These terms are estimates from simulated sensitivities and device noise:
the ring's impulse sensitivity from charge kicks in one transient, and
`.noise` at the bias points of the cycle. The calibrated offset includes
2(t_o - t_c), the tap delay difference between the sel states that
calibration cannot see (0.44, 0.04 and 0.72 ps). Three mismatch samples at
tt are run for the calibrated offset, on the blocks that the offset needs.

The lock time runs from the end of the band search to the lock flag. In
fast-settle mode a switch bypasses the DAC filter's resistor. The bypassed
filter settles with 14.6, 20.1 and 10.1 ns at tt, slow and fast against
24.0, 31.2 and 18.9 ns for the normal filter (bench model, settle deck on
the schematic, signoff sim at 957af8d), because the DAC's output diode then
sets the pole. The fine search holds the ring while the filter settles, by
the size of each trial's code step. In LOCKED the flag is raised when the
last 64 decisions read 40 to 60%, checked every 32 decisions.

The loop rows come from the CI run described below.

The project's own rows hold the block budgets that the loop rests on.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| vtune glitch at the carries 63, 127 and 255 | at most 1 mV | 2.27, not met | 2.11, not met | 2.59, not met | dacglitch |
| bias within 1% of final after the supplies reach 95% | at most 20 ns | 6.0 | 11.3 | 8.3 | bias |
| bias current, supply ±5% | 450 to 550 uA | 498 to 504 | 467 to 472 | 535 to 541 | bias |
| early flag at -100 ps, late flag at +100 ps | both set | 1, 1 | 1, 1 | 1, 1 | pulser |
| flags at -40 ps, +40 ps and on time | none set | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | pulser |
| divider ratios 16 to 32 wrong at 4.0 GHz | none | 0 | 0 | 0 | divider |
| modulus handshake margin, two input periods less 20% | at least 0 ps | 137.4 | 35.7 | 193.9 | divider |
| first chain period after a restart not N, or mod not set after a run under reset | none | 0 | 0 | 0 | divider |
| differential swing at the serializer clock input, 1.6 to 3.2 GHz | at least 400 mV | 598.5 | 595.8 | 597.8 | outbuf |
| duty-cycle error at the serializer clock input, 1.6 to 3.2 GHz | at most 3% | 0.007 | 0.005 | 0.010 | outbuf |

The loop bench makes the specification's split at every corner, because the
whole transistor deck takes 90 to 150 CPU s a reference cycle. Both runs
start at power-up from zero supply with the bias line and the DAC's gate and
filter nodes preset, hold the ring and the divider from the logic's reset,
and run the whole controller through d_cosim, started through its register
block with the band and fine code forced and the tracking gain at 1/4 LSB,
so that it goes through ALIGN, ACQUIRE and GEAR. The bench first finds the
lock point from free-running runs of the whole circuit and presets the
coarse trim that brings the path offset nearest zero. The figures below
come from the CI run of this configuration with the pulser's followers and
the realignment and centring in ACQUIRE and GEAR, in which the bench took
4,875, 4,878 and 6,539 CPU s and 51, 50 and 64 minutes at tt, slow and
fast. That run also had an RC filter on the DAC's mirror gates, which was
taken out afterwards (see the design failures). A rerun at tt on the DAC
as it stands (signoff sim, bench loop, tt) failed in the same way, lost an
injected edge at 245.35 ns and drew 34.8 mW.

- The transistor run holds the whole transistor deck for ten injected
  cycles from 8 LSB on the fast side of the lock point estimate. At every
  corner it counted 320 output edges and moved the code toward the
  estimate (tt 141 to 136.5 against 133, slow 49 to 42.5 against 41, fast
  217 to 214.5 against 209). Over those cycles the loop drew 34.8 mW at tt
  from both supplies, 30.3 mW at slow and 40.7 mW at fast. It took 94, 94
  and 144 CPU s a reference cycle.
- The settling run replaces the ring and the divider chain with
  behavioural models fitted at the corner to the free-running runs, and
  runs 30 cycles with the 50 ps reference phase step before the last
  eight, which are judged. At fast it locked: over the judged cycles the
  ones-density was 50%, the fine code stayed within 1 LSB, 256 of 256
  output edges were counted, and the injected-edge error settled to a
  spread of 17.2 ps against 29.1 ps. At tt and slow the code went past its
  estimate at 1 LSB a decision before the first reversal, so the loop was
  still in ACQUIRE at the phase step, and two cycles after the step the
  ring lost an injected edge.
- After the transistor run the bench runs the phase-domain model from the
  same start, with its parameters from the block benches at the corner,
  which run beside the free-running runs (392, 441 and 484 CPU s). The model's ring
  is scaled so that its first injected-edge error equals the transistor
  run's at the second edge after the restart, and it keeps its own path
  offset. settle_error_pct is the larger of two worst differences between
  the normalised settling curves of the two runs, one for the fine code and
  one for the injected-edge error, each curve normalised to its first value
  and the mean of its last four. The fine codes agreed at tt and slow (0%)
  and differed by 36.4% at fast, and the injected-edge errors did not agree
  (99.9, 58.4 and 138.2% at tt, slow and fast): the model starts from one
  point of the transistor run's swing over the first cycles after the
  restart (-52.6 ps at tt against the transistor run's first error of
  +21.8 ps).

`signoff/pending` gives the details, and the design failures notes in doc/
the causes found so far: the DAC's carry glitch, which the bench found and
which the steered DAC cut from 34 to about 2 mV, and the fitted ring's
window timing after the phase step, which is open. The deck holds 682 MOS
devices and 35 kit inverters, 121 npn13G2, 62 kit resistors and 66 MIM
capacitors, with 146 estimated wire capacitances, counted from the instance
lines of the top level.

## Logic flow

`make flow` (bench flow) takes khoris_ctrl from rtl/ through the kit's stock
OpenROAD flow (flow/config.mk and flow/khoris_ctrl.sdc) to a routed layout,
and times it with OpenSTA on the extracted parasitics at the slow and fast
Liberty with a 5% derate. The reference clock runs at 100 MHz and the
divider's counter domain is timed at 3.0 ns. The figures below come from
`make flow` at 908b8dd, on two threads in 25 minutes of wall time and
2,416 CPU s beside other runs.

| row | limit | figure |
|---|---|---|
| routing, DRC, antenna and electrical violations | 0 | 0 |
| worst setup slack, slow and fast | at least 0 ns | +0.012 at slow; +1.857 at fast |
| worst hold slack, slow and fast | at least 0 ns | 0.066 at fast; 0.151 at slow |
| logic power at the typical corner | | 8.37 mW |
| cells, core area | | 6,525 cells, 180,250 um2 |

The falling-edge captures of the detector and the window latches only
select among results formed from registered state, and a yosys equivalence
proof of that form against the plain one showed every register and output
unchanged. Before it the slack read -0.542 ns (signoff sim at a05080b), and
-0.031 ns before the fine search's held trials (signoff sim at 62014b7). The
worst path runs from the late latch's falling-edge capture into the trim's
drift measurement. The power assumes both clocks at 100 MHz and other inputs
toggling once in ten cycles, so the analog and logic power together read
43.2 mW against the 40 mW goal. No LVS of the logic is run, because the OpenROAD flow's `make
lvs` fails as installed on this machine.

## Drawn ring

The multiplexed ring is drawn by layout/mring.py, a klayout.db script that
places the kit's devices and draws every wire by coordinates, and `make
layout` writes build/layout/mring.gds. The ring's own configuration,
`signoff run signoff/mring.toml`, checks it alone, and its figures follow
(signoff run, extracted).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| DRC errors in the kit's KLayout deck | 0 | 0 | | |
| LVS against circuits/mring.sp | match | 141 devices, 16 ports | | |
| highest frequency, band 15, ring alone | at least 3.2 GHz | 4.462 | 3.504 | 5.543 |
| area | | 16,554 um2 | | |
| extracted wiring capacitance | | 921.7 fF | | |

Its planted fault draws one load via of each stage on the wrong side, and
LVS catches it. doc/plots holds a picture of the layout and the extracted
ring's tuning curves.

## Tools

The project runs on a machine with ngspice 45 (with d_cosim and its Icarus
bridge), Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts
(taken from `FLOW_HOME`, /opt/orfs/flow by default), KLayout's Python module
(taken from `PYTHON_EXE`, /opt/eda/bin/python3 by default), Magic and
netgen, and the IHP SG13G2 kit under `PDK_ROOT`. The model, the benches and the logic bench run on Python 3 with
NumPy, SciPy, matplotlib, pytest and cocotb, which `make setup` installs from
requirements.txt. It also needs `signoff`, the sign-off command of this machine,
which judges every bench against the locked limits. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

## Use

On a fresh machine, each of these commands does all the set-up it needs.

```
make lock     # the loop bench at the typical corner: settling run and transistor run
make test     # the project's own tests
```

`make model` runs the block measurements and the phase-domain model at one
corner, and `make logic` the logic bench on the model. `make layout`
draws the ring. `make signoff` runs `signoff run signoff/mring.toml` and
`signoff run signoff/khoris.toml` over every corner, as CI does. `CORNER=slow make lock` runs the loop at another corner. `make
loop-full` runs the whole transistor deck through acquisition, gear, the phase
step and the judged cycles, about 70 CPU minutes at tt, which the loop
bench splits into its two runs. `make crossings` runs every block bench once
at each of the four crossings of the locked corners, from a configuration
that CI does not run, and writes doc/crossings.rst from what the runs printed.

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the divider chain and the top level |
| rtl/ | khoris_ctrl and its d_cosim wrapper |
| crossings/ | configuration, runner and report of the block benches at the corner crossings |
| benches/ | ngspice decks and command benches; benches/fit holds the behavioural ring and divider that the loop bench fits for its settling run |
| khoris/ | bench drivers and measurements; khoris/model holds the phase-domain model, khoris/logicbench the cocotb logic bench |
| tb/ | behavioural stand-ins of the other blocks, a development model that no signed-off deck uses |
| tests/ | unit tests, test cases and planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| layout/ | the layout script of the drawn ring |
| doc/ | datasheet, block interfaces, design review, design failures and plots |
