===============================================================================
KHORIS design review
===============================================================================

1. Findings on the plan
===============================================================================

The plan was reviewed before any design work by reading it against the
requirements. Each fault below was shown with a failing case, and the plan was
fixed before circuits were drawn. The last column names the test or run that
covers each fix, or says which part of the work will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Converter delays outside the replica put 150 to 200 ps into the
       untrimmed offset, outside the 62 ps sel window at N = 32.
     - blocker
     - The detector branch replicates the whole injection branch, and
       untrimmed offset is budgeted at 25 ps.
     - Loop bench at tt prints the offset terms of its run, and the model
       bench prints each term at every corner: untrimmed +17.0, -12.4 and
       +19.2 ps at tt, slow and fast. The pulser and mring sweep of ±100 ps
       at slow and fast is pending (pulser bench at the extremes).
   * - R2
     - A 16-decision density cannot flag loss of lock within 16 cycles, and
       raises a false alarm about every 0.3 ms in lock.
     - blocker
     - Early and late window-miss latches in the pulser, loss of lock on two
       misses in a row, density over 256 m = 1 decisions.
     - The logic's own testbench flags two misses in a row, a 256-decision
       density outside 25 to 75% and a divider 5% off, and nothing outside
       LOCKED (cases loss_miss, loss_density, loss_count). The logic bench
       on the model flags the band forced one step up or down at N = 16 and
       32 within 3 cycles at every one of 16 phases (cases lol_*), and holds
       lock for 1 ms with no flag at the tt corner's measured noise (case
       locked_1ms; the bench runs at tt only).
   * - R3
     - Band search had no exit at the ends of the range.
     - major
     - Clamp to band 15 or 0, step one band from FINE, range error after two
       steps.
     - The logic's own testbench runs the band search on divider tables that
       end at band 0, band 15 and either side of the target, and FINE at both
       fine ends and with no coverage (cases band, fine). The logic bench
       with shifted band tables is pending.
   * - R4
     - Injection started at a random divider phase, so capture took up to
       85 cycles.
     - major
     - ALIGN holds the divider in reset and sel open until a reference rising
       edge, and GEAR steps on window hits.
     - Loop bench on transistors at tt: the ring and the divider are held
       from power-up, ALIGN releases the divider while the ring stands, and
       the reference edge that ends ALIGN restarts the ring. The model bench
       sweeps the start phase in 64 steps and the start error over ±6% at
       N = 16, 24 and 32: worst 2.90, 2.93 and 2.87 us at tt, slow and fast
       (signoff sim of the model bench at each corner), with the
       realignment after a late miss in ACQUIRE and the centring at each
       halving of GEAR.
   * - R5
     - The offset loop is stable only when slower than the integrator.
     - major
     - Offset step at most a quarter of the integrator step, with at least
       8 fractional trim bits.
     - The logic steps the trim by 2^-(s+2) fine LSB at tracking shift s,
       with 8 fractional bits. The logic bench on the model plant with tt
       parameters calibrates from +40 and -40 ps to within 0.33 ps (cases
       calibrate_plus40, calibrate_minus40). The model bench calibrates
       from the measured untrimmed offset at every corner to 1.24, 0.85 and
       1.30 ps.
   * - R6
     - Half-rate bursts tripped the density rules before calibration
       converged.
     - major
     - Only m = 1 decisions feed the density, lock and self-test counts.
     - The logic's own testbench locks in half rate with every m = 2 sample
       fast (case half_rate), and keeps the m = 2 window misses before
       convergence out of the loss-of-lock rule and the m = 1 sample after
       a late one out of the integrator and the counts (case m2_miss). In
       the logic bench all 20 seeds at ±40 ps enter LOCKED with no flag,
       the density farthest from 50% at 53.5% (case lock_entry_40ps). The
       offset search before the first ALIGN puts the trim at the balance,
       so the m = 2 windows no longer open 2|tau| from the ring's own edge,
       which had made 7 of 20 seeds fail.
   * - R7
     - The first capture flip-flop sampled during the bbpd output transition.
     - major
     - Capture first on the falling reference edge.
     - The logic's own testbench checks the capture order. The logic bench
       with the bbpd delay growing to 2.7 ns and the capture insertion at
       0.2, 0.5 and 0.8 ns calibrates from ±40 and ±25 ps to within 2.10 ps
       (cases calibrate_plus40, calibrate_minus40, capture_insertion_25ps).
   * - R8
     - Calibration failure was flagged inside the trim range.
     - major
     - One trim accumulator with carry, failure only at a common end.
     - The logic's own testbench raises cal_fail on the 64th outward sample
       at either common end and holds the trim at full rate (case cal_end).
       The logic bench converges from ±30 ps (0.63 ps) and ±60 ps
       (0.26 ps), and with trim lines of a tenth of their steps it raises
       cal_fail at +40 ps and holds the trim (cases calibrate_30ps,
       calibrate_60ps, cal_fail_40ps). The trim lines reach 212 ps late and
       244 ps early at tt, so the offset search finds the balance at
       ±130 and +150 ps and calibration converges with no flag. The cases
       that ask for cal_fail there (calibrate_130ps, cal_fail_150ps) are
       listed as misses: a flag with the trim near mid would leave 130 to
       150 ps at full rate, beyond the window's late bound.
   * - R9
     - Sixteen 7% bands could not span the corners.
     - blocker
     - At least 4:1 at one corner with 16 bands of about 9% and a fine range
       of at least 12.5%.
     - Ring bench on the extracted ring at each corner: 1.00 to 4.46 GHz
       at tt, range_high 3.50 GHz at slow and range_low 1.15 GHz at fast
       (signoff sim, bench ring, extracted). Its top band runs at 0.81 to
       0.83 of the bare schematic's, and this run takes the place of the
       one with the top band's capacitance raised 25%, which was not made.
   * - R10
     - The tap converter carries the full ring clock.
     - major
     - Separate budgets for the tap and divider copies, with the tap copy
       replicated in the detector branch.
     - Converter bench at 2.0, 3.2 and 4.0 GHz, and the loop bench at tt
       with the tap converter at 3.2 GHz.
   * - R11
     - Thirty-one fine units could not cover 1.3 coarse steps within 2 ps at
       slow.
     - major
     - 63 capacitor units.
     - Delay bench with 5 mismatch samples at tt. The slow and fast samples
       outside CI are pending.
   * - R12
     - The transistor loop bench did not fit the CPU budget.
     - major
     - A short run from power-up with preset codes near lock, one run for
       lock, power and the phase step.
     - Loop bench prints the CPU seconds per reference cycle and in all.
   * - R13
     - A 100-decision lock check misses 40 to 60% by chance 3.6% of the
       time.
     - minor
     - Lock over 256 m = 1 decisions, the model's density over 1,024.
     - Model bench at every corner: 49.8, 49.9 and 50.0% over 1,024
       decisions.

2. Findings of the second review
===============================================================================

A second reading of the plan and the specification raised six more cases,
shown by arithmetic on the plan's own figures. Each was held against the
blocks as built, and the table gives what was found and what covers it.
Figures name their run, and all of them come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A carry from the fine into the coarse trim code re-centres the fine
       code and makes the injected edge jump. With the delay lines as built
       (coarse step 27.4 to 28.4 ps, fine range 40 ps at tt, bench delay),
       the jump is about 8 ps, which the tracking gain of 0.08 ps a decision
       needs about 100 decisions of one sign to follow, so the density check
       flags a healthy part.
     - major
     - On a carry the fine code moves back by the coarse step's equivalent
       in fine LSB, measured at start-up, not to mid scale.
     - The logic's own testbench measures a coarse step of 23 fine units on
       a delay model and carries both ways with that move-back (case trim).
       Downward and upward carries keep a move-back each, reset to 46 and 47
       fine codes, bounded by the offset search where it finds two balances
       a coarse step apart (cases offset_exact, offset_above, offset_guess),
       and measured at the first carry of each direction by a walk with the
       drift taken out (cases coarse_step, coarse_step_41_down). In the logic
       bench the carries move the injected edge by 0.56, -0.39 and 0.73 ps
       against a limit of 2 ps (case trim_carries; signoff sim of the logic
       bench at tt, model).
   * - S2
     - Calibration compares an m = 1 sample taken with sel closed against an
       m = 2 sample taken with sel open, and the tapped stage sees a
       different load in each. The tap delay was measured in both states
       (bench ring): 50.96 and 50.21 ps at tt, 52.01 and 51.20 ps at slow,
       44.99 and 44.40 ps at fast. The resulting error in Delta is
       2 (d1 - d2), 1.2 to 1.6 ps, against the 4 ps limit.
     - major
     - The model applies each tap delay to its own samples, and the
       multiplexer's input loading is balanced if the offset row needs it.
     - The model's plant applies the closed tap delay to samples taken with
       sel closed, and the model bench prints 2(t_o - t_c) as a term of the
       calibrated offset: 0.82, 0.24 and 0.98 ps at tt, slow and fast.
   * - S3
     - The loop bench passed with the detector's sign reversed, since an
       injected edge realigns the ring after a phase step in one cycle.
     - major
     - The loop bench runs the integrator at its acquisition gain of 1 LSB
       a decision from a fine code 4 LSB off the ring's own lock point. Lock
       needs the code to have moved toward that point and to stay within
       2 LSB over the last eight cycles, which a reversed loop cannot do.
     - Loop bench, and the lock tests of the measurement code. The model
       runs on the transistor run's start in the loop bench; its agreement
       is not met yet (98.9% at tt).
   * - S4
     - Bands 9% apart and a fine range of 12.5% leave 1.75% for drift after
       lock.
     - major
     - The ring's fine range covers the band spacing and the drift: it is
       24 to 34% against a largest band spacing of 14 to 16% (bench ring),
       and the drift at a fixed band and code over -40 to 125 C and vcc
       ±5% is 4.4% at tt. The price is a DAC step of 0.059 to 0.079% of
       f_out against the 0.025% budget.
     - Ring bench. The DAC step stays open, to be closed with a tenth DAC
       bit.
   * - S5
     - Lock time left out the fine search, and lock could be declared before
       the density was established.
     - major
     - Time from the end of BAND to the locked flag, a binary search on the
       pulser's early and late bits after ALIGN, and a shorter first density
       window.
     - The logic's own testbench runs the search trial by trial and
       declares lock on the last 64 decisions, checked every 32 (cases
       fine, lock). The model bench's lock time runs from the end of BAND
       (see R4).
   * - S6
     - An offset beyond the trim range causes endless relocking and never
       sets cal_fail.
     - major
     - cal_fail is also set, the trim held and retries stopped when two
       attempts in a row end in loss of lock or a lock time-out before
       calibration converges. An attempt starts at ALIGN, its time-out of
       1,024 cycles counts from there wherever the sequencer stands, and
       the loop returns to full rate on cal_fail.
     - The logic's own testbench raises cal_fail after two attempts ended
       by divider count losses, by lock time-outs in LOCKED or in ACQUIRE,
       then holds the trim at full rate (case cal_attempts). The logic
       bench raises cal_fail at 150 ps after 2,341 cycles and at 40 ps
       against a tenth of the trim range, where the loop then stays locked
       with no further ALIGN (cases cal_fail_150ps, cal_fail_40ps).

3. Findings on the first loop
===============================================================================

The first loop was read as a design review once every block was on
transistors: the netlists, the benches, the pending list and a CI run at tt.
Each finding below names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The whole deck's operating point at ideal pin levels converged only
       at some fine codes, so the loop never ran.
     - blocker
     - Every loop deck starts at power-up from zero supply, with no
       operating point at ideal pin levels and no ``.nodeset``. Only the bias
       line and the DAC's gate and filter nodes are preset, by bench sources
       that let go at 6 ns.
     - Loop bench at tt, which now runs the whole deck to its end. The other
       corners are pending with the split run.
   * - V2
     - The bias came within 1% of its final value only 35 ns after the
       start, and at slow had not started by 40 ns.
     - major
     - Short-channel core mirror and a start-up that charges nbias directly
       on a fast supply edge.
     - Bias bench row ``bias_start`` (at most 20 ns) at every corner.
   * - V3
     - The divider chain gave a second mod pulse after a reset, so 9 of 17
       ratios were wrong at tt.
     - blocker
     - Converter straight into cell 1's clock, cell 1's modout straight into
       cell 0's modin.
     - Divider bench in CI at every corner (``divider_ratios``) and its own
       rows ``divider_handshake`` and ``divider_first_period``, which also
       restarts N = 16 and 32 after the clock ran under reset, as the ring
       does in ALIGN. The reset now takes each CML latch's whole tail.
   * - V4
     - The ring bench's loads left its lock point 45 LSB from the loop's.
     - major
     - The ring bench loads the ring with the top level's next stages.
     - Pending. A ring bench with the real loads found no operating point at
       slow, so the configuration keeps the dummy loads, and the loop bench
       takes its lock point from the whole circuit running free, corrected by
       the path offset of the same runs.
   * - V5
     - A start 4 LSB off proves little about the correction's sign.
     - major
     - Start at least 8 LSB off and require travel the right way with the
       injected-edge error shrinking.
     - Both runs of the loop bench start 8 LSB off, on the fast side of
       their own estimates. The settling run requires the code to travel
       toward the estimate and the injected-edge error to shrink from its
       first value, and the transistor run requires a correction of the
       right sign. The reversed-detector case is in the lock tests. The
       model runs on the transistor run's start, and its agreement is not
       met yet (98.9% at tt).
   * - V6
     - The window-miss flags failed at the extremes.
     - major
     - Early flag clocked from ph, late flag from an RC delay off out.
     - Pulser bench rows at every corner.
   * - V7
     - Block benches took several times their CPU.
     - major
     - Shorter runs, each bench printing ``cpu_s``.
     - CPU of every bench and corner in the run report.
   * - V8
     - The tuning LSB is 0.059 to 0.079% of f_out against 0.025%.
     - major
     - A 10-bit DAC with a fast-settle switch.
     - Pending (DAC, level_up, top level and logic).
   * - V9
     - Lock on 256 decisions cannot fit 3 us from the end of BAND.
     - major
     - The last 64 decisions declare lock, checked every 32, and 256 watch
       drift.
     - The logic's own testbench (cases lock, loss_density), the logic
       bench (case lock_declared, lock at a check from the 64th decision
       on) and the model's lock time (see R4).

4. Findings on the revised sequence
===============================================================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - A divider count cannot steer FINE.
     - blocker
     - FINE as a successive approximation from ALIGN.
     - The logic's own testbench, with the window latches outranking a
       detector that reads the wrong way (case fine). The logic bench locks
       from a start error of ±6% at N = 16, 24 and 32 within 224 cycles
       (cases cold_start_*), and the model bench sweeps the same starts at
       every corner (see R4).
   * - W2
     - Successive approximation with injection on reads clipped samples.
     - blocker
     - ACQUIRE at 1 LSB a decision after FINE, loss-of-lock rules armed only
       in LOCKED.
     - ACQUIRE and GEAR run in the loop bench, and the logic's own
       testbench keeps the loss-of-lock rules quiet outside LOCKED (cases
       loss_miss, gear_miss). A set window latch gives the sign of the
       decision in ACQUIRE, GEAR and LOCKED (case latch_sign). The logic
       bench with the start error over ±80 ps and tau at ±25 ps locks
       within 199 cycles at an LSB of 0.08% (case acquire_lsb_0p08) and
       within 210 cycles at 0.025% (case acquire_lsb_0p025). A late miss in
       ACQUIRE holds the ring for one cycle, as ALIGN does, so the code no
       longer runs past the lock point while the ring's phase winds back
       (the logic's own testbench, case realign).
   * - W3
     - The lock budget left out capture latency and the DAC filter.
     - major
     - Filter bypass during FINE, every trial budgeted with latency and
       settling.
     - Bypass built, its settling measured at every corner (bench model).
       Fine trials wait by step size, and lock is checked every 32
       decisions over the last 64. Worst model start 2.45 to 2.53 us.
   * - W4
     - Full transistor acquisition does not fit 30 minutes a corner.
     - major
     - The specification's split at every corner, full acquisition at tt as
       a make target.
     - The loop bench makes the split at every corner: a settling run with
       the ring and divider fitted at the corner, and ten cycles of the
       whole transistor deck. ``make loop-full`` runs the whole deck through
       acquisition, and the datasheet records its result.
   * - W5
     - The open and closed tap delays leave an offset that calibration
       cannot see.
     - major
     - A dummy pair keeps the tapped node's load equal in both sel states.
     - The dummy pair is in the ring, and the model bench prints
       2(t_o - t_c) at every corner (see S2). The ring bench row with the
       real loads is pending.

5. Findings of the third review
===============================================================================

The third landing was read as a design review: a clean CI run, the netlists,
the loop bench and its judgement, and the design failures notes. The table
gives each finding with the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - Switch charge of the DAC reaches vtune unfiltered, so the
       delta-sigma dither moves the ring's own edge every cycle.
     - major
     - The DAC is specified under toggling, within a quarter LSB in mean
       and between even and odd cycles.
     - Pending (tune_dac toggling rows, block repairs). The model's jitter
       prints the DAC's device-noise term, but not yet the toggling term.
   * - X2
     - inj_en acts on the same edge when it falls and on the next when it
       rises.
     - major
     - inj_en is launched on the falling reference edge.
     - The logic launches inj_en, hold and the delay-line codes on the
       falling edge, and the logic bench checks every change of inj_en in
       half-rate mode against the falling edge (case inj_en_launch). The
       bench of level_up and the pulser is pending (block repairs).
   * - X3
     - GEAR stepped on window hits while the code was still slewing.
     - major
     - ACQUIRE ends after 4 sign reversals of the m = 1 decisions, GEAR
       halves the gain after every 2 more.
     - The logic's own testbench (case gear) and the logic bench from 8 LSB
       off, where no gear step comes before the fourth reversal (case
       gear_after_reversal). The model's worst cold start is printed by
       the model bench.
   * - X4
     - The ring can stand with sel open.
     - major
     - A window opened from mod closes a fixed delay after the reference
       edge and at the latest a fixed time after it opened.
     - Pending (pulser, block repairs).
   * - X5
     - A fixed count of judged decisions passes or fails a settled loop by
       where the run stops.
     - major
     - Density over whole limit-cycle periods in the last 32 cycles.
     - Pending (loop bench).
   * - X6
     - The fitted ring of the settling run had no multiplexer-to-output
       delay.
     - major
     - The fit includes that delay from the restart edges.
     - Pending (loop bench).
   * - X7
     - CI grew to 84 minutes.
     - major
     - Every bench prints ``cpu_s``, and the loop bench is cut.
     - Every bench prints ``cpu_s``, and the loop bench also prints its
       cycles and wall time. The cut of the loop bench is pending.

6. Findings on the third revision
===============================================================================

The revised sequence, DAC drive, window close and loop judgement were read
again. The table gives each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - A 280 ps cap on sel would have cut ALIGN's hold.
     - blocker
     - The cap and the fixed close apply only to windows opened from mod.
     - Pending (pulser, block repairs). ALIGN's hold is the logic's and
       lasts until the reference rises.
   * - Y2
     - Four reversals a halving broke the lock budget.
     - major
     - GEAR halves after every 2 reversals.
     - The logic's own testbench (case gear) and the model's lock time over
       1,344 cold starts a corner.
   * - Y3
     - Sixteen judged cycles do not cover a limit cycle of any phase.
     - major
     - See X5.
     - Pending (loop bench).
   * - Y4
     - The settling run no longer fits the loop bench's time.
     - major
     - The loop bench presets a tracking gain of 1/4 LSB.
     - The loop bench writes the tracking gain through CTRL and prints its
       cycles, ``cpu_s`` and wall time. With reversal gear its 30 settling
       cycles end before GEAR, so the cut of the run is pending.
   * - Y5
     - No single close delay serves 1.6 to 3.2 GHz with an early acceptance
       of 0.2 T_O.
     - minor
     - Early acceptance up to the early flag's threshold, D between that
       threshold plus 10 ps and 130 ps.
     - Pending (pulser, block repairs).
