===============================================================================
KHORIS integer-N MDLL datasheet
===============================================================================

1. Design
===============================================================================

KHORIS multiplies a 100 MHz reference by N = 16 to 32 to clock the transmitter
of a multi-rate serial link on IHP SG13G2. It gives 1.6 to 3.2 GHz in 100 MHz
steps at the clock input of a half-rate serializer. It is a multiplying DLL: a
CML ring of npn13G2 stages closes through a 2:1 multiplexer, and once every
reference cycle the multiplexer passes the reference edge in place of the ring
edge. Ring noise therefore accumulates over one reference period only.

A bang-bang detector (bbpd) compares the free-running ring edge at the
multiplexer's ring input, taken through a CML-to-CMOS converter, with a
replica of the injected reference edge. The replica branch holds a copy of
every block of the injection branch (dcdl and dtc at mid codes, cmos2cml and
a converter equal to the tap's), so converter delays cancel. The decision
drives a digital integrator of 6 fractional bits and as many integer bits as
the DAC (9 today) with a first-order delta-sigma modulator on the fraction.
Its code tunes the ring through level shifters, a 9-bit current DAC with a
7 MHz RC filter, and a cross-coupled pair in each delay stage whose tail the
DAC sets. A 4-bit band code switches MIM capacitor banks on the stage
outputs. In half-rate mode a background loop cancels the remaining time
offset with coarse and fine delays in the injection branch.

The signal flow is shown below.

::

                       injection branch
  ref_in --> refbuf --+--> dcdl --> dtc --> cmos2cml ------------> [ref]  mring --+--> outbuf --> out_p, out_n
                      |                                                    | tap  |
                      |    detector branch (replica at mid codes)          v      +--> div23_cml --> cml2cmos --> div23_cmos x4
                      +--> dcdl --> dtc --> cmos2cml --> cml2cmos --> clk  cml2cmos      | mod (CML)           | div (1.2 V)
                      |                                               |      | data      v                     v
                      |                                              bbpd <--+        pulser --> sel, window miss
                      |                                               |                  ^
                      +------------> khoris_ctrl (reference clock) <--+------------------+ inj_en, hold, divider reset
                                          | band, fine, trim codes
                                          v
                                   level_up --> tune_dac (+ RC) --> mring tails;  bias feeds every 2.5 V block

The main figures are listed below. Each names the bench that made it and
whether it comes from the schematic, the extracted layout or the
phase-domain model. Sections 6 and 11 give them in full.

==========================================  ===================  ==================================
figure                                      value                bench, source
==========================================  ===================  ==================================
output frequency                            1.6 to 3.2 GHz       N = 16 to 32 at 100 MHz
power, both supplies, 3.2 GHz, tt           34.8 mW              loop, schematic
integrated jitter, 10 kHz to 50 MHz, slow   2.72 ps rms          model, model
lock time after band search, worst start    2.53 us              model, model
injected-edge offset after calibration      0.77 to 1.07 ps      model, model
area of the drawn ring                      16,554 um2           ring's own sign-off, extracted
==========================================  ===================  ==================================

2. Pins and supplies
===============================================================================

2.1 Top level
-------------------------------------------------------------------------------

The analog top level is the subcircuit ``khoris`` in circuits/khoris.sp. Its
pins named l_* meet the logic, and each of them passes through one kit
inverter (sg13g2_inv_1), so an l_* pin carries the inverse of the signal that
it names. The table lists the pins in the order of the subcircuit line.

=============================  =========  ======  ============================================
pin                            direction  supply  function
=============================  =========  ======  ============================================
ref_in                         in         VDD     100 MHz reference, into refbuf
out_p, out_n                   out        VCC     CML clock to the serializer, from outbuf
l_clk                          out        VDD     reference clock of the logic (ref_clk)
l_q                            out        VDD     detector decision (bbpd_q)
l_early, l_late                out        VDD     window-miss flags of the pulser
l_div                          out        VDD     divider output (div)
l_fine0 to l_fine8             in         VDD     fine code, through level_up to tune_dac
l_band0 to l_band3             in         VDD     band code, through level_up to the banks
l_coarse0 to l_coarse3         in         VDD     coarse trim of the injection dcdl
l_b0 to l_b2, l_u0 to l_u6     in         VDD     fine trim of the injection dtc, binary and
                                                  thermometer bits
l_inj                          in         VDD     inj_en, through level_up to the pulser
l_hold                         in         VDD     hold, through level_up to the pulser
l_rst                          in         VDD     divider reset (div_rst), to the chain and
                                                  through level_up to div23_cml
l_fast                         in         VDD     fast_settle, through level_up to the DAC
                                                  filter's bypass
p0, n1 to n5                   in         VDD     divider ratio N in binary, p0 the least
                                                  significant bit
vdd                            supply             1.2 V
vcc                            supply             2.5 V
vss                            ground             0 V
=============================  =========  ======  ============================================

2.2 Logic
-------------------------------------------------------------------------------

khoris_ctrl (rtl/khoris_ctrl.sv) runs from VDD on the reference clock. Its
ports are listed below. In the loop bench the fine output is 9 bits wide, and
ratio is left open because the top level's ratio pins are tied to N = 32.

==================  =========  ====================================================
port                direction  function
==================  =========  ====================================================
ref_clk             in         reference clock
reset_n             in         reset, active low, released synchronously
bbpd_q              in         detector decision
early, late         in         window-miss flags
div                 in         divider output, counted in its own clock domain
addr[3:0]           in         register address
wdata[15:0]         in         register write data
we                  in         register write enable
rdata[15:0]         out        register read data, one cycle after addr
fine[9:0]           out        fine code to the DAC
band[3:0]           out        band code
coarse[3:0]         out        coarse trim
dtc_b[2:0]          out        binary fine trim
dtc_u[6:0]          out        thermometer fine trim
inj_en              out        injection enable, launched on the falling edge
hold                out        holds the ring at the multiplexer
div_rst             out        divider reset
fast_settle         out        DAC filter bypass
ratio[5:0]          out        N from CTRL
state[3:0]          out        sequencer state
locked              out        lock flag
loss_of_lock        out        loss-of-lock flag
cal_fail            out        calibration failure flag
==================  =========  ====================================================

2.3 Supplies
-------------------------------------------------------------------------------

Both supplies are specified 5% either way from -40 to 125 C. The table
lists the blocks on each. cmos2cml, cml2cmos and level_up convert between
the two and take both, as do pulser, for its flag outputs, and div23_cml.

======  =======  ==============================================================
supply  nominal  blocks
======  =======  ==============================================================
VCC     2.5 V    bias, mring, tune_dac, pulser, div23_cml, outbuf, and the CML
                 sides of cmos2cml, cml2cmos and level_up
VDD     1.2 V    refbuf, dcdl, dtc, bbpd, div23_cmos, the kit inverters at the
                 logic pins, khoris_ctrl, and the CMOS sides of cmos2cml,
                 cml2cmos and level_up
======  =======  ==============================================================

The bias line (nbias) feeds the tail of every 2.5 V block from one 0.5 mA
reference.

3. Operation
===============================================================================

3.1 Start-up
-------------------------------------------------------------------------------

From power-up the logic holds the ring and the divider. While hold is
asserted the pulser keeps sel open whenever the reference at the multiplexer
is low, so the ring stands still in the low half of each reference period.
From reset the logic holds its preset band, fine and trim codes, which are
its reset values.

A write of CTRL with enable set and nothing forced runs SETTLE for 256
reference cycles with the ring held, then BAND and FINE before ALIGN. Forced
band and fine codes pass over BAND and FINE, and the forced fine code is
loaded at ALIGN.

3.2 Band and fine search
-------------------------------------------------------------------------------

BAND tries the bands upward from band 0 with the fine code at mid and
injection off. It counts divider edges over 256 cycles after 16 settling
cycles and keeps the first band whose count reaches 256, or the band below
when that count lies nearer.

FINE is a successive approximation over the fine code from mid scale with the
DAC filter bypassed. Each trial sets the code and aligns the ring as ALIGN
does in the same cycle, so the DAC settles while the ring stands. The ring
then runs one reference cycle free, and that edge's window is opened. The
sign comes from the early or late latch when either is set and from the
detector otherwise. With one cycle of capture latency a trial takes 3 cycles,
and it holds the ring longer before its free cycle the larger its code step,
6 more cycles for bit 7 and above, 4, 3, 2 and 1 for bits 6 to 3 and none
below. That brings the bypassed filter within 2 to 4 LSB of the trial code
at the slow corner's fast-settle time constant of 20 ns (bench model,
schematic, signoff sim at 957af8d). The first trial
from BAND makes no step and waits none, and the first after a band step
waits 6, so a search takes 52 cycles from BAND and 58 after a band step at
10 bits, 43 and 49 at 9 bits. The filter stays bypassed through ALIGN, so the code that
FINE ends on has settled when ACQUIRE starts. A search that ends at a fine end
steps one band that way and searches again. A third end raises range_error
and stops in RESET with injection off.

3.3 ALIGN
-------------------------------------------------------------------------------

ALIGN lasts one reference period. With both codes forced, the write of CTRL
takes the logic to ALIGN at the edge of the write, and the loop bench's
wrapper makes that write. The divider reset is let go at the rising edge that
ends ALIGN, while the ring still stands at the multiplexer, and hold is let
go and inj_en launched at the following falling edge. The reference edge that
ends ALIGN therefore restarts the ring and the divider together.

The divider's reset state is the one it holds just before the edge that ends
a chain period, so that its first period is N ring periods and the first
window lands on the next reference edge. The reset takes each CML latch's
whole tail, so it holds even while the ring runs under reset in ALIGN. The
divider bench shows this for every N, and after a run under reset for N = 16
and 32. In the whole transistor deck at every corner the first window after
ALIGN holds the reference edge, and injection takes hold from there (bench
loop, transistor run, schematic).

3.4 ACQUIRE, GEAR and LOCKED
-------------------------------------------------------------------------------

Injection then runs at full rate. In ACQUIRE each m = 1 decision moves the
integrator by 1 LSB. After four sign reversals of the m = 1 decisions the
logic enters GEAR, which halves the gain after every further two reversals,
and LOCKED once the tracking gain is reached (2^-5 LSB by default, 1/4 LSB in
the loop bench). Two window misses in a row in GEAR return to ACQUIRE.

At each halving the integrator moves to the middle of its last swing, between
its values at the last two reversals, and the DAC filter is bypassed for one
cycle. The DAC filter's lag otherwise leaves the loop a swing of several LSB
that the smaller steps take many decisions to work off. The bypass settles
with 14.6, 20.1 and 10.1 ns at tt, slow and fast (bench model, schematic,
signoff sim at 957af8d), set by the DAC's output diode, so one cycle of it
takes out about half of the filter's lag.

In LOCKED the lock flag is raised when the last 64 m = 1 decisions hold 26
to 38 ones. The check runs every 32 decisions from the 64th on, over two
halves of 32, so a start whose first 64 decisions still hold the tail of its
last halving is tried again 32 decisions later. On the block measurements of
this design the slowest of the model's 1,344 cold starts (N = 16, 24 and 32,
start errors up to 6% either way, 64 start phases) takes 2.45, 2.53 and
2.45 us at tt, slow and fast from the end of BAND to the lock flag (bench
model, model, signoff sim at 908b8dd).

The pulser opens sel about 100 ps before the expected ring edge, from the
first divider cell's modulus output retimed by the ring phase, and closes it
once the reference edge has passed. Its early flag samples the reference on
the rising edge of ph, a quarter period before the expected edge, and its
late flag at the end of a delay taken from the ring output.

3.5 Loss of lock
-------------------------------------------------------------------------------

Loss of lock is armed in LOCKED only. Two window misses in a row, a density
of 256 m = 1 decisions outside 64 to 192 ones, or a divider count more than
one edge from 64 in a 64-cycle window set loss_of_lock and restart the
sequence after SETTLE. Misses are counted over windows that were open, and an
m = 2 window counts only once calibration has converged. The flag stays set
until the next start from RESET.

3.6 Window misses during acquisition
-------------------------------------------------------------------------------

When the early or late latch of the decision's window is set, the latch gives
the decision's sign, as in FINE. Early reads as a slow ring and late as a
fast one. After a miss the ring runs on its own edge and the detector can
alias, so without this rule a start 80 ps off with tau at +25 ps did not lock
at an LSB of 0.08% (logic bench, model plant, tt parameters).

A late miss in ACQUIRE also holds the ring for the next cycle, as ALIGN does,
and the sample of the restart edge is no decision. Left on its own edge the
ring's phase error grows by Delta every cycle, and the code has to run past
the lock point to wind it back. From 80 ps late with tau at +25 ps and an LSB
of 0.025%, the code ran 59 LSB past the lock point and the start took 319
cycles from ALIGN to the lock flag. With the realignment and the centring at
each halving it takes 149 (logic bench, model plant, tt parameters of the CI
run).

3.7 Half-rate calibration
-------------------------------------------------------------------------------

In half-rate mode every other edge is injected. The m = 1 samples drive the
integrator, and with calibration enabled the m = 2 samples drive the trim
accumulator, which holds coarse[3:0] above fine[5:0] and 8 fractional bits.
A late m = 2 sample adds 2^-(s+2) fine LSB of injection delay at tracking
shift s, a quarter of the integrator's step or less while the DAC LSB is at
least 1.25 ps of N*T_O.

Until calibration converges the half-rate edges land 2|tau| from the ring's
own edge, so the m = 2 windows can miss. A missed m = 2 window is then an
m = 2 decision whose sign is the latch's. An early reference reads as a late
sample and adds injection delay, and a late reference takes it away. Such
misses do not count toward the two-miss rule. A late miss leaves the ring on
its own edge, so the m = 1 sample after it has run three periods free. It is
left out of the integrator, the lock and density counts and the self-test.

The first calibration after reset starts with an offset search, in place of
the first ALIGN, unless the trim was written through the TRIM register. The
ring stands under hold, each reference edge restarts it, and the detector
reads the path offset alone, whatever the ring's frequency. Sixteen trials of
two cycles set coarse with fine at mid, then fine, by successive
approximation, and then find fine again a coarse step toward more fine room.
The trim returns to the balance that lies within the fine range. Half-rate
windows then open within a few fine steps of the balance rather than 2|tau|
off.

A calibration attempt starts at each ALIGN and converges after 8 reversals of
the m = 2 decisions. It fails when loss of lock ends it first, or when the
lock flag has not risen 1,024 cycles after its start, wherever the sequencer
stands, and the next attempt then starts at once. cal_fail is raised after 64
outward m = 2 samples with coarse and fine at the same end, or after two
failed attempts in a row. The trim is then held and the loop runs at full
rate, with no further calibration until reset.

3.8 Trim carries
-------------------------------------------------------------------------------

A fine code that leaves its range carries into coarse and moves fine back by
the coarse step in fine units. Downward and upward carries keep a move-back
each, because the fine step falls by about a tenth along the fine range, and
a downward carry moves over the bottom of the range and an upward one over
its top. The trim lines need 44 to 47 codes down and 45 to 49 up at the three
corners, and the move-backs reset to 46 and 47, which leave at most 1.6 ps at
any coarse code of the lines measured by the model bench's CI run at each
corner (model). Where the offset search finds a second balance, the step s
between the two balances bounds the move-backs to s - 1 to s + 1 down and s
to s + 2 up, and the reset values are kept where they lie inside those
bounds. Otherwise the reset values stand, or the first balance's room plus
one where that is longer.

Each move-back is measured at the first carry of its direction. That carry
moves fine back by the estimate, and fine then walks one step a block of 32
m = 2 decisions from where the carry left it, at the tracking gain, until the
decisions change sign. With the estimate G and k steps walked, a walk that
adds to the move-back gives G + k - 1 and one that takes from it gives G - k.
The balance drifts on while fine walks, so the result is corrected by the
drift that the trim followed over the last 16 blocks of tracking without a
carry, for every block from the carry to the middle of the last block's
counted decisions. Later carries of that direction use the measured value.

3.9 Calibration switched on in LOCKED
-------------------------------------------------------------------------------

A calibration switched on in LOCKED starts without a search, which waits for
the next ALIGN, and its step is measured with the integrator at 1 LSB a
decision. Whole fine steps, one a block, walk to the balance, coarse moves
one step toward the side with more fine room, and fine walks back until the
decisions change sign again. Both move-backs take the step found, and no
carry measures them again. From a balance near mid fine this walk can meet
the fine end before the sign changes. The trim then returns to the balance
with the reset move-backs, or the steps walked plus one where that is longer,
and each is measured at its first carry as above.

4. Register map
===============================================================================

The register block has a synchronous port (addr, wdata, we, rdata). The
sequencer's state codes, read in STATUS, are listed below.

=======  ====
state    code
=======  ====
RESET    0
SETTLE   1
BAND     2
FINE     3
ALIGN    4
ACQUIRE  5
GEAR     6
LOCKED   7
OFFSET   8
=======  ====

The offset search of the first calibration runs as OFFSET. The registers
are listed below.

=======  ============  =====================================================
address  register      bits
=======  ============  =====================================================
0        CTRL          0 enable, 6:1 N, 7 mode (1 for half rate, full rate
                       once cal_fail is set), 8 cal_en,
                       9 force_band, 10 force_fine, 11 bist_start (reads 1
                       while the self-test runs), 14:12 tracking gain shift
                       (reset 5, code 7 acts as 6)
1        STATUS        0 locked, 1 loss_of_lock, 2 cal_fail, 3 range_error,
                       4 bist_done, 5 bist_freq_error, 6 bist_phase_error,
                       11:8 state
2        BAND          3:0 band, read and written
3        FINE          9:0 fine code read, forced fine code written
4        TRIM          9:6 coarse, 5:0 fine
5        BIST_COUNT    divider edges in the self-test window
6        BIST_DENSITY  ones among the window's m = 1 decisions
=======  ============  =====================================================

5. Blocks
===============================================================================

The table lists each leaf block with its device count and whether its
architecture budget was met at the typical corner on the schematic. Block
figures come from the block benches named, at tt unless a corner is given.

==========  ==================  ======================================  =========
block       MOS, HBT, R, C      figure at tt (bench)                    budget
==========  ==================  ======================================  =========
bias        8, 2, 2, 2          501 uA, 467 to 472 slow, 535 to 541     met
                                fast, start 6.0 ns (bias)
mring       75, 24, 10, 32      fine range 26.2%, bands up to 13.1%     partly
                                apart, 12.4 mW at 3.19 GHz with bias
                                and DAC, tap delays 48.36 and 48.53 ps
                                with sel closed and open (ring,
                                extracted, signoff sim at bce63d9)
tune_dac    114, 0, 1, 2        monotonic, least carry step 0.90 LSB,   partly
                                filter 6.6 MHz (dac), 14.6 ns with the
                                bypass closed (model), carry glitch
                                2.24 mV (dacglitch), step 0.065% of
                                f_out (ring)
level_up    6, 0, 0, 0          0.63 ns rise, 1.01 ns at slow           met
                                (levelup)
pulser      32, 46, 25, 8       flags at -72 and +69 ps, quiet at       met
                                ±40 ps, 4.69 mW (pulser)
cmos2cml    7, 2, 4, 1          28.1 ps edge, 2.8 mW a copy (injector)  partly
cml2cmos    6, 2, 4, 2          tap copy 100% swing at 4.0 GHz,         met
                                divider copy duty 51.4 to 54.2%, 53.8
                                ps and 1.22 mW at 3.2 GHz (converter,
                                signoff sim at cf41f72)
div23_cml   13, 29, 10, 0       divides by 2 and 3 at 4.0 GHz, all      met
                                corners (divcml)
div23_cmos  36, 0, 0, 0         chain divides 16 to 32 at 4.0 GHz,      met
                                first period N after a restart
                                (divider)
refbuf      8, 0, 0, 0          20 ps edge, 50.0% duty (refbuf),        partly
                                noise not estimated
dcdl        40, 0, 0, 0         steps 27.4 to 28.4 ps, span 416 ps      met
                                (delay)
dtc         18, 0, 1, 10        step at most 0.68 ps, 0.91 at slow,     met
                                1.41 coarse steps (delay)
bbpd        23, 0, 0, 0         resolves in 0.55 ns, offset +2.3 ps     partly
                                (bbpd), noise not estimated
outbuf      1, 2, 2, 0          599 mV p-p at 3.2 GHz, 617 at 1.6       met
                                GHz, duty 50.007%, 5.0 mW (outbuf)
==========  ==================  ======================================  =========

The counts leave out estimated wire capacitances. The ring's figures come
from its extracted layout, the others from the schematic. The dtc's 18 lines
hold 63 switch units and its 10 MIM lines 63 capacitor units. The cmos2cml
copies draw more than their share of the converter power line, and the DAC
step misses its budget because the fine range was widened to cover the band
spacing and drift. The DAC steers each sink between the output diode and a
dump diode behind a cascode, so a carry moves vtune by about 2 mV for a few
nanoseconds, against 34 to 38 mV when the sinks were switched off, and still
more than its 1 mV row.

The output buffer drives the serializer's clock input, 60 fF a side behind
200 um of Metal4 (circuits/serializer_load.sp), and the loop deck places the
same cell at its output. Over 1.6, 2.4 and 3.2 GHz its smallest differential
swing at that input is 598.5, 595.8 and 597.8 mV at tt, slow and fast, and
its worst duty error 0.007, 0.005 and 0.010%. It draws 5.03, 4.46 and
5.71 mW at 3.2 GHz (bench outbuf, schematic, signoff sim at f74b949).

6. Results
===============================================================================

Every figure below was made with ``signoff sim signoff/khoris.toml BENCH
--corner C`` and names its bench and its source. The corners are those of the
specification: tt (1.2 V, 2.5 V, 27 C), slow (ss, 1.14 V, 2.375 V, 125 C) and
fast (ff, 1.26 V, 2.625 V, -40 C). The drawn ring's own configuration
simulates its extracted layout (section 11), and the whole design simulates
every block from its schematic, the ring with its estimated wire loads. Rows
not yet met or not yet built are listed, with their reasons, in
``signoff/pending``.

6.1 Loop
-------------------------------------------------------------------------------

The loop rows come from the CI run with the pulser's followers and the
realignment and centring in ACQUIRE and GEAR, and are listed below.

===============================================  ==========  =============  =============  ==============  =========================
row                                              limit       tt             slow           fast            bench, source
===============================================  ==========  =============  =============  ==============  =========================
loop locked, settling and transistor runs        1           0, not met     0, not met     1               loop, schematic
power, both supplies, 3.2 GHz (mW)               at most 40  34.8           30.3           40.7            loop, schematic
model against transistors, settle_error_pct (%)  at most 20  99.9, not met  58.4, not met  138.2, not met  loop, model and schematic
===============================================  ==========  =============  =============  ==============  =========================

The loop bench makes the specification's split at every corner, because the
whole transistor deck takes 90 to 150 CPU s a reference cycle. Both runs
start at power-up from zero supply with the bias line and the DAC's gate and
filter nodes preset, hold the ring and the divider from the logic's reset,
and run the whole controller through d_cosim. The bench first finds the lock
point from free-running runs of the whole circuit and presets the coarse trim
that brings the path offset nearest zero. In that CI run the bench took
4,875, 4,878 and 6,539 CPU s at tt, slow and fast.

The transistor run holds the whole transistor deck for ten injected cycles
from 8 LSB on the fast side of the lock point estimate. At every corner it
counted 320 output edges and moved the code toward the estimate (tt 141 to
136.5 against 133, slow 49 to 42.5 against 41, fast 217 to 214.5 against
209). It took 94, 94 and 144 CPU s a reference cycle. The settling run
replaces the ring and the divider chain with behavioural models fitted at the
corner and runs 30 cycles with the 50 ps reference phase step before the last
eight, which are judged. At fast it locked, with a ones-density of 50%, the
fine code within 1 LSB, 256 of 256 output edges and the injected-edge error
settled to a spread of 17.2 ps against 29.1 ps. At tt and slow the loop was
still in ACQUIRE at the phase step, and two cycles after the step the ring
lost an injected edge. The model comparison is matched at the second edge
after the restart, still inside the restart transient, and its fine codes
agreed at tt and slow (0%) and differed by 36.4% at fast.

``make loop-full`` runs the whole transistor deck at tt through acquisition,
gear, the 50 ps phase step and the eight judged cycles, 30 reference cycles
in all, with the logic's gear of eight hits. With the steered DAC it took
4,076 CPU s (99 CPU s a cycle). It counted 256 output edges in the judged
cycles, held the fine code within 2 LSB and the injected-edge error within
9.4 ps against 26.8 ps, and moved the code the right way from 141 to 135, but
the loop is not judged locked, because six of the eight judged decisions were
ones (75% against 40 to 60%) while the code was still coming down in 1/4 LSB
steps. Its power over those cycles was 34.3 mW. The run before the DAC change
failed on the ones-density alone as well (37.5%).

.. figure:: plots/lock.png

   Fine code and injected-edge error over the loop bench's ten-cycle
   transistor run at fast, made by ``khoris/plots.py --lock`` from the CI run
   of bce63d9 (extracted ring, every other block from its schematic).

6.2 Model
-------------------------------------------------------------------------------

The model rows come from the model bench, which measures the blocks at the
corner on the schematic and then runs the phase-domain model on them. The
rows come from runs of this design at each corner, the mismatch row from its
three samples at tt (signoff sim at 908b8dd).

=======================================================  =========  =====  =====  =====  =============
row                                                      limit      tt     slow   fast   bench, source
=======================================================  =========  =====  =====  =====  =============
injected-edge offset after calibration (ps)              at most 4  1.07   0.85   0.77   model, model
same, worst of 3 mismatch samples (ps)                   at most 4  0.88                 model, model
untrimmed offset, printed (ps)                                      14.25  15.45  14.47  model, model
integrated jitter, 10 kHz to 50 MHz, 3.2 GHz (ps rms)    at most 5  2.97   2.72   2.86   model, model
                                                         (slow)
lock time after band search, worst of 1,344 starts (us)  at most 3  2.45   2.53   2.45   model, model
ones-density over 1,024 decisions (%)                    40 to 60   49.7   49.9   49.9   model, model
tracking bandwidth (MHz)                                 at most 2  0.99   0.92   1.29   model, model
DAC filter, normal and bypassed time constants (ns)                 24.0,  31.2,  18.9,  model, schematic
                                                                    14.6   20.1   10.1
=======================================================  =========  =====  =====  =====  =============

The calibrated offset includes 2(t_o - t_c), the tap delay difference between
the sel states that calibration cannot see (0.44, 0.04 and 0.72 ps at tt,
slow and fast). The mismatch samples run at tt on the blocks that the offset
needs.

6.3 Logic
-------------------------------------------------------------------------------

The logic rows come from the logic bench at tt, on the model's plant with the
bench's own block measurements, and from the Icarus reset test.

=======================================================  ===========  ================  =============
row                                                      limit        tt                bench, source
=======================================================  ===========  ================  =============
self-test frequency read error (%)                       at most 0.2  0.019             logic, model
loss of lock after the band is forced one step (cycles)  at most 16   3                 logic, model
logic bench failures                                     0            3 of 34, not met  logic, model
outputs unknown after reset                              0            0                 logic, Icarus
=======================================================  ===========  ================  =============

6.4 Blocks
-------------------------------------------------------------------------------

The block rows of the specification and the project's own block budgets are
listed below. Every one comes from the schematic.

========================================================================  ============  =======  =======  =======  =========
row                                                                       limit         tt       slow     fast     bench
========================================================================  ============  =======  =======  =======  =========
lowest frequency, band 0 (GHz)                                            at most 1.6   1.042    0.867    1.214    ring
highest frequency, band 15 (GHz)                                          at least 3.2  5.435    4.206    6.850    ring
smallest band overlap (%)                                                 at least 2    11.01    10.07    16.24    ring
largest fine delay step (ps)                                              at most 2     0.676    0.911    0.506    delay
largest fine step, 5 mismatch samples (ps)                                at most 2     0.774    1.032    0.556    delay
fine range over largest coarse step                                       at least 1    1.41     1.33     1.35     delay
trim range below mid codes (ps)                                           at least 100  244.5    335      193.5    delay
trim range above mid codes (ps)                                           at least 100  212      290.7    166.6    delay
vtune glitch at the carries 63, 127 and 255 (mV)                          at most 1     2.27,    2.11,    2.59,    dacglitch
                                                                                        not met  not met  not met
bias within 1% of final after the supplies reach 95% (ns)                 at most 20    6.0      11.3     8.3      bias
bias current, supply ±5% (uA)                                             450 to 550    498 to   467 to   535 to   bias
                                                                                        504      472      541
early flag at -100 ps, late flag at +100 ps                               both set      1, 1     1, 1     1, 1     pulser
flags at -40 ps, +40 ps and on time                                       none set      0, 0, 0  0, 0, 0  0, 0, 0  pulser
divider ratios 16 to 32 wrong at 4.0 GHz                                  none          0        0        0        divider
modulus handshake margin, two input periods less 20% (ps)                 at least 0    137.4    35.7     193.9    divider
first period after a restart not N, or mod unset after a run under reset  none          0        0        0        divider
differential swing at the serializer clock input, 1.6 to 3.2 GHz (mV)     at least 400  598.5    595.8    597.8    outbuf
duty-cycle error at the serializer clock input, 1.6 to 3.2 GHz (%)        at most 3     0.007    0.005    0.010    outbuf
========================================================================  ============  =======  =======  =======  =========

7. Jitter by source
===============================================================================

The jitter over 10 kHz to 50 MHz at 3.2 GHz splits as listed below. The ring,
injection and DAC terms are estimates from simulated sensitivities and device
noise: the ring's impulse sensitivity from charge kicks in one transient, and
``.noise`` at the bias points of the cycle. The reference is assumed to be a
100 MHz crystal with -130 dBc/Hz at 1 kHz and a -160 dBc/Hz floor. The last
column is the parameter set behind the phase-noise plot, and its total is the
root sum of squares of its terms.

==============================  ====  ====  ====  ==============
source (ps rms)                 tt    slow  fast  plot's set, tt
==============================  ====  ====  ====  ==============
ring over one reference period  1.62  1.62  1.52  1.600
injection branch                0.35  0.60  0.23  0.350
DAC and bias                    2.45  2.09  2.38  2.560
tuning quantization             0.25  0.17  0.37  0.258
bbpd through the loop           0.11  0.10  0.14  0.151
reference                       0.16  0.16  0.16  0.159
total                           2.97  2.72  2.86  3.058
==============================  ====  ====  ====  ==============

The tt, slow and fast columns come from the model bench on the schematic's
block measurements (signoff sim at 31f9738, bench model). The DAC and bias term
is the largest, in the flicker noise of the DAC's reference, the bias core,
the filter resistor, the output diode and the pmos mirror.

.. figure:: plots/phase_noise.png

   Phase noise by source at N = 32, made by ``khoris/plots.py
   --phase-noise`` from the model on the parameter set of an earlier CI run of
   main at tt (schematic ring). The ring and injection curves are flat to
   f_ref/2 and the DAC's white noise is shaped by its filter and the tracking
   loop, both assumed shapes, while the quantization and detector curves
   come from the model's own sequences.

8. Power by block
===============================================================================

The power at tt near 3.2 GHz, from both supplies, is listed below by block.
The block figures come from each block's own bench in the CI run of bce63d9,
in which the ring was the extracted layout and every other block its
schematic, except where another run is named.

====================================================  ============  ===========================================
block                                                 mW            bench, source, run
====================================================  ============  ===========================================
mring with bias and tune_dac                          12.4          ring, extracted, CI run of bce63d9, at 3.19
                                                                    GHz
pulser                                                4.69          pulser, schematic, CI run of bce63d9
outbuf into the serializer load                       5.03          outbuf, schematic, signoff sim at f74b949
cmos2cml, two copies                                  5.6           injector, schematic, 2.8 a copy
divider chain (div23_cml, cml2cmos, four div23_cmos)  5.18          divider, schematic, signoff sim at edef5fd,
                                                                    4.0 GHz input, worst ratio
cml2cmos, tap and replica copies                      2.44          converter, schematic, signoff sim at
                                                                    cf41f72, 1.22 a copy at 3.2 GHz
refbuf, bbpd                                          not measured  printed by their benches, not in the CI run
dcdl, dtc, both branches                              not measured  no power printed by the delay bench
level_up, kit inverters                               not measured  no power printed by their benches
sum of the measured blocks                            35.3
loop, both supplies                                   34.8          loop, transistor run, schematic
khoris_ctrl (logic)                                   8.37          flow, typical Liberty, make flow at 908b8dd
goal, analog and logic                                at most 40
====================================================  ============  ===========================================

The sum lies above the loop's total, because the divider's figure is taken at
4.0 GHz rather than 3.2 GHz and the loop's total predates the converter's new
level shift, and it leaves out the blocks not measured. The sum and the total
come from different runs. With the logic the total reads 43.2 mW against the
40 mW goal. In the CI run of bce63d9
the loop's transistor run drew 34.65 mW at tt, 32.67 mW of it from VCC and
1.98 mW from VDD.

9. Self-test
===============================================================================

A write of CTRL with bist_start set starts the self-test. Over 1,024 reference
cycles it counts divider edges, read in the divider's own clock domain through
a synchroniser, and counts the m = 1 decisions and their ones. At the end of
the window it sets bist_done, holds the edge count in BIST_COUNT and the ones
in BIST_DENSITY, and flags a frequency error when the count is more than 2
edges (0.2%) from 1,024 and a phase error outside 40 to 60% ones or with no
decision at all. A further bist_start while it runs is ignored.

The logic bench reads the self-test of a locked loop at N = 16, 24 and 32,
of a loop held off lock whose divider still runs at the reference rate, which
must set the phase flag, and of a ring that slips, which must set the
frequency flag. Its worst read error was 0.019% against 0.2%, and loss of
lock was flagged 3 cycles after the band was forced one step either way at
16 phases, against 16 cycles (bench logic, model plant, tt).

10. Logic implementation
===============================================================================

The logic goes through the kit's stock OpenROAD flow by benches/flow.py
(``make flow``), from rtl/ to a routed layout, and is timed with OpenSTA on
the extracted parasitics at the slow and fast Liberty with a 5% derate. The
reference clock runs at 100 MHz, and the divider's counter domain is timed
at 3.0 ns. The divider count crosses into the reference domain in Gray code
through two flip-flops, and both crossings are held to one divider period
with no hold check. The figures below come from ``make flow`` at 908b8dd.

===============================================  ==========  ==============================
figure                                           limit       value
===============================================  ==========  ==============================
routing, DRC, antenna and electrical violations  0           0
worst setup slack (ns)                           at least 0  +0.012 at slow, +1.857 at fast
worst hold slack (ns)                            at least 0  0.066 at fast, 0.151 at slow
power at the typical corner (mW)                             8.37
cells                                                        6,525
core area (um2)                                              180,250
===============================================  ==========  ==============================

The detector and window latches are captured on the falling reference edge,
which leaves half a period to the rising-edge registers. Their captures
therefore only select among trim, integrator, search, lock and self-test
results formed from registered state, and a yosys equivalence proof of this
form against the plain one showed every register and output unchanged. The
slack at slow went from -0.542 to -0.031 ns (signoff sim at a05080b and
62014b7). The worst path now runs from the late latch's falling-edge capture
into the trim's drift measurement. The power assumes both clocks at 100 MHz
and other inputs toggling once in ten cycles. The flow took 25 minutes of
wall time on two threads and 2,416 CPU s, beside other runs. No LVS of the
logic is run, because the flow's ``make lvs`` fails as installed.

11. Layout of the ring
===============================================================================

The multiplexed ring is the one drawn block. layout/mring.py places the
kit's devices (npn13G2, sg13_hv MOS, rppd and cap_cmim) and draws every wire
by coordinates. It stands in two columns: the multiplexer, the first stage
and its band bank up the first, and the second and third stages with their
banks down the second, so that out returns to the multiplexer beside the
last stage. Each stage and the multiplexer are mirror images about their
own axis, the two lines of every hop are equally long by the script's
coordinates, and each ring node carries one band bank, the banks mirrored in
turn like the stages.

.. figure:: plots/mring_layout.png

   The drawn ring, made by ``make layout-plot`` from layout/mring.py.

The cell measures 16,554 um2 and carries 921.7 fF of extracted wiring in
all (signoff run of the ring's own configuration, extracted). The table
gives the capacitance of each ring net.

=====  =============  =============
net    p (fF)         n (fF)
=====  =============  =============
m      13.68          13.66
ph     17.26          17.17
q      14.88          14.82
out    18.17          18.68
=====  =============  =============

The ring's own configuration gives the figures below (signoff run,
extracted).

========================================  ================  ====================
row                                       limit             figure
========================================  ================  ====================
DRC errors in the kit's KLayout deck      0                 0
LVS against circuits/mring.sp             match             141 devices,
                                                            16 ports
highest frequency, band 15, ring alone    at least 3.2 GHz  4.462, 3.504 and
                                                            5.543 at tt, slow
                                                            and fast
========================================  ================  ====================

The single column drawn first returned out over 260 um, which left 41.6 fF
on out and put the highest band at 3.36 GHz at the slow corner. Folding the
ring raised it to 3.50 GHz. The extracted ring runs at 0.82, 0.83 and
0.81 of the schematic's frequency in its highest band at tt, slow and fast,
and at 0.96, 0.97 and 0.95 in its lowest, where the bank capacitors
dominate. The top band is set by the fixed capacitance of the ring nodes
(devices, wiring and the banks with every switch off), so smaller bank
capacitors would raise the lower bands and not the top one, and the bank
was therefore not resized. Between 1.6 and 3.2 GHz the bands still cover
every corner, with the top band at slow 9.5% above 3.2 GHz.

The fine step is 0.065, 0.059 and 0.079% of the frequency at tt, slow and
fast on the extracted ring, against 0.065% on the schematic at tt, and
adjacent bands lie up to 13.1% apart at tt against 14.7% (bench ring), so
the loop's acquisition and tracking gains per LSB, which the model and the
logic bench take from the ring bench's measurements, stay as they were.

.. figure:: plots/tuning.png

   Frequency of the extracted ring against band at fine codes 0, 256 and 511
   at tt, slow and fast, made by ``khoris/plots.py`` from the ring bench's
   band tables (extracted ring, signoff sim at bce63d9).

The ring's own configuration (signoff/mring.toml) runs the kit's KLayout
DRC deck, LVS with Magic and netgen against circuits/mring.sp, the
extraction, and the highest band at fine code 511 on the extracted ring
alone, with the bias and DAC from their schematics. The whole design's
configuration still simulates the ring's schematic with its estimated wire
loads, because the extraction doubles the cost of every ring-only run and
CI ran past its time limit with it. The extracted figures in this
section come from runs of the ring bench and the model bench with the
ring's layout key in that configuration (signoff sim at bce63d9).

12. Model and logic bench
===============================================================================

The phase-domain model (khoris/model) steps the loop once per reference
period. The ring's frequency follows the band and the fine code through the
DAC filter, Delta = N*T_O - T_R, and the detector reads e = tau + m*Delta
plus noise. The sel window clips an early reference, lets a late one pass up
to the late bound, and reports misses past either bound. The model's own
controller follows the start-up sequence and the calibration rules of the
logic. Its parameters come from block measurements at the corner (ring
frequency against band and fine code, DAC filter, tap delays with sel open
and closed, multiplexer skew, both reference branches, the tap converter,
detector offset, trim lines and pulser window), and its jitter terms from the
ring's impulse sensitivity (20 charge kicks in one transient) and ``.noise``
at the bias points of the cycle. The untrimmed offset is

   tau = injection path + tap converter - detector path + detector offset
   + multiplexer skew

and the calibrated offset carries 2(t_o - t_c) as a term of its own. The DAC
filter's fast-settle time constant is taken as the top level wires it. With
the bypass driven from fast_settle, the model bench runs a settle deck at the
corner (codes 128 to 384 and back with the bypass closed, through level_up
into the ring's gates) and takes the slower step's time constant, half the
time from 1/e to 1/e^3 of its error. A DAC without a wired bypass keeps its
normal filter in fast-settle mode.

The model bench prints, at each corner, the figures of the results table and
the terms of each. It took 448, 498 and 510 CPU s at tt, slow and fast, of
which the model itself takes about 25 s and the rest are the block and noise
runs (signoff sim, bench model). A mismatch sample measures only the blocks
that the calibrated offset needs, in 183 to 191 CPU s, and the three samples
at tt calibrate to 0.41 to 1.95 ps (signoff sim, bench model, three
samples).

The logic bench runs khoris_ctrl in Icarus under cocotb, closed around the
model's plant on the parameters and noise measured at tt, in 34 cases that
cover the band search with shifted and uncovered tables, FINE's band steps,
cold starts over a start error of ±6% at N = 16, 24 and 32, acquisition and
gear, loss of lock with the band forced one step either way at 16 phases,
1 ms locked, calibration from ±25 to ±150 ps with cal_fail, trim carries,
the self-test at N = 16, 24 and 32 and the inj_en launch edge. Two cases
fail, and ``signoff/pending`` lists them with their causes. The bench took
552 CPU s (signoff sim, bench logic), 292 of them in the block measurements
and 140 in the noise runs.

13. Verification
===============================================================================

``signoff run signoff/khoris.toml`` runs every bench at the tt, slow and fast
corners, and ``signoff run signoff/mring.toml`` checks the drawn ring alone.
Only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN
means that everything that failed is listed in ``signoff/pending``, with the
figures not met yet and the parts not built yet and their reasons.

Each configuration carries planted faults, patches that its run applies to a
copy of the design and expects a check to catch. They are listed below.

=======================  =========================================  ============================
fault                    change                                     caught by
=======================  =========================================  ============================
bias_area_ratio          bias core's emitter ratio 4:1, not 8:1     bias_current_low row
dac_filter_resistor      DAC filter resistor ten times as long      lock_time row
bist_count_running       BIST_COUNT reads the running count         controller's self-test cases
layout_stage_load_via    one load via of each stage on the wrong    LVS of the drawn ring
                         side, leaving the on output without its
                         load resistor
=======================  =========================================  ============================

The project's own tests run with ``make test``: the measurement code against
known-answer waveforms, the logic in Icarus against directed cases for each
state and rule, and the logic through d_cosim in ngspice.
``benches/reset_test.py`` is the Icarus reset test. It prints ``x_outputs``,
the number of outputs that are ever unknown from the assertion of the reset
with every input unknown, and tests/test_rtl.py applies a planted fault that
leaves the fine code without its reset value.
