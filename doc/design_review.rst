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
     - Loop bench at tt prints the offset terms of its run. The model bench
       at every corner and the pulser and mring sweep of ±100 ps at slow and
       fast are pending (model bench, pulser bench at the extremes).
   * - R2
     - A 16-decision density cannot flag loss of lock within 16 cycles, and
       raises a false alarm about every 0.3 ms in lock.
     - blocker
     - Early and late window-miss latches in the pulser, loss of lock on two
       misses in a row, density over 256 m = 1 decisions.
     - Pending (logic bench on the model). The latches are in the pulser.
   * - R3
     - Band search had no exit at the ends of the range.
     - major
     - Clamp to band 15 or 0, step one band from FINE, range error after two
       steps.
     - Pending (logic bench with shifted band tables).
   * - R4
     - Injection started at a random divider phase, so capture took up to
       85 cycles.
     - major
     - ALIGN holds the divider in reset and sel open until a reference rising
       edge, and GEAR steps on window hits.
     - Loop bench starts the ring 4 ns off the reference phase, on
       transistors at tt. The model cold start sweep is pending (model bench).
   * - R5
     - The offset loop is stable only when slower than the integrator.
     - major
     - Offset step at most a quarter of the integrator step, with at least
       8 fractional trim bits.
     - Pending (model calibration from ±40 ps, logic bench).
   * - R6
     - Half-rate bursts tripped the density rules before calibration
       converged.
     - major
     - Only m = 1 decisions feed the density, lock and self-test counts.
     - Pending (logic bench over 20 seeds).
   * - R7
     - The first capture flip-flop sampled during the bbpd output transition.
     - major
     - Capture first on the falling reference edge.
     - The logic's own testbench checks the capture order. The logic bench
       with an input-dependent bbpd delay is pending.
   * - R8
     - Calibration failure was flagged inside the trim range.
     - major
     - One trim accumulator with carry, failure only at a common end.
     - Pending (logic bench at ±30, ±60 and ±130 ps).
   * - R9
     - Sixteen 7% bands could not span the corners.
     - blocker
     - At least 4:1 at one corner with 16 bands of about 9% and a fine range
       of at least 12.5%.
     - Ring bench at each corner. The run with the top band's capacitance
       raised 25% and the extracted ring bench are pending (layout).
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
     - At most 16 cycles from preset codes near lock, one run for lock,
       power and the phase step.
     - Loop bench prints the CPU seconds per reference cycle.
   * - R13
     - A 100-decision lock check misses 40 to 60% by chance 3.6% of the
       time.
     - minor
     - Lock over 256 m = 1 decisions, the model's density over 1,024.
     - Pending (model bench).
