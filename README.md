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

## Results

Every figure below comes from the schematic (no block is drawn yet) and
names the bench that made it, run with `signoff sim signoff/khoris.toml BENCH
--corner C`. The corners are those of the specification: tt (1.2 V, 2.5 V,
27 C), slow (ss, 1.14 V, 2.375 V, 125 C) and fast (ff, 1.26 V, 2.625 V,
-40 C). Rows not yet met or not yet built are listed, with their reasons, in
`signoff/pending`.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| whole loop locked at tt | 1 | 0, not met | | | loop |
| power, both supplies, 3.2 GHz, tt | at most 40 mW | 34.2 | | | loop |
| lowest frequency, band 0 | at most 1.6 GHz | 1.042 | 0.867 | 1.214 | ring |
| highest frequency, band 15 | at least 3.2 GHz | 5.467 | 4.224 | 6.901 | ring |
| smallest band overlap | at least 2% | 11.66 | 10.55 | 17.10 | ring |
| largest fine delay step | at most 2 ps | 0.676 | 0.911 | 0.506 | delay |
| largest fine step, 5 mismatch samples | at most 2 ps | 0.774 | 1.032 | 0.556 | delay |
| fine range over largest coarse step | at least 1 | 1.41 | 1.33 | 1.35 | delay |
| trim range below mid codes | at least 100 ps | 244.5 | 335 | 193.5 | delay |
| trim range above mid codes | at least 100 ps | 212 | 290.7 | 166.6 | delay |

The project's own rows hold the block budgets that the loop rests on.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| bias within 1% of final after the supplies reach 95% | at most 20 ns | 6.0 | 11.3 | 8.3 | bias |
| bias current, supply ±5% | 450 to 550 uA | 498 to 504 | 467 to 472 | 535 to 541 | bias |
| early flag at -100 ps, late flag at +100 ps | both set | 1, 1 | 1, 1 | 1, 1 | pulser |
| flags at -40 ps, +40 ps and on time | none set | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | pulser |
| divider ratios 16 to 32 wrong at 4.0 GHz | none | 0 | 0 | 0 | divider |
| modulus handshake margin, two input periods less 20% | at least 0 ps | 137.4 | 35.7 | 193.9 | divider |
| first chain period after a restart not N, or mod not set after a run under reset | none | 0 | 0 | 0 | divider |

The whole-loop run (bench loop, tt) starts at power-up from zero supply with
the bias line and the DAC's gate and filter nodes preset, holds the ring and
the divider from the logic's reset, and runs the logic's ALIGN, ACQUIRE and
GEAR through d_cosim, with a 50 ps step in the reference phase before the
last eight reference cycles, which are judged. It presets the coarse trim
that brings the path offset nearest zero (coarse 7, +5.1 ps) and starts the
fine code 8 LSB above its lock point estimate (fine 136 against 128). The
deck holds 647 MOS devices (35 of them kit inverters at the logic boundary),
113 npn13G2, 56 kit resistors and 61 MIM capacitors, with 144 estimated wire
capacitances. The bench took 2,614 CPU s, of which the whole deck took
1,649 s for 18 reference cycles (92 CPU s a cycle), and the loop drew 34.2 mW
from both supplies over the last eight cycles with the ring near 3.2 GHz,
which is the power row. The loop injects at every window from the first
reference edge after ALIGN, counts 256 output edges in the last eight cycles
and reaches the logic's LOCKED state, but it is not judged locked: the code
was still slewing down when the judged cycles began (ones-density 87.5%,
injected-edge error spread 30.8 ps against 26.8 ps). `signoff/pending` gives
the details, and the design failures notes in doc/ the causes found so far.

The phase-domain model, the logic bench, the flow and the drawn ring are
later work, so the rows that rest on them are not measured yet.

## Tools

The project runs on a machine with ngspice 45 (with d_cosim and its Icarus
bridge), Icarus Verilog, Yosys with read_slang, and the IHP SG13G2 kit under
`PDK_ROOT`. It also needs `signoff`, the sign-off command of this machine,
which judges every bench against the locked limits. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

## Use

On a fresh machine, each of these commands does all the set-up it needs.

```
make lock     # the whole transistor loop at the typical corner
make test     # the project's own tests
```

`make signoff` runs `signoff run signoff/khoris.toml` over every corner, as CI
does. `CORNER=slow make lock` runs the loop at another corner.

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the divider chain and the top level |
| rtl/ | khoris_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks and command benches |
| khoris/ | bench drivers and measurements |
| tb/ | behavioural stand-ins, a development model that no signed-off deck uses |
| tests/ | unit tests, test cases and planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | block interfaces, design review and design failures |
