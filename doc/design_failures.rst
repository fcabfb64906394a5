===============================================================================
KHORIS design failures
===============================================================================

Each failure met while designing is kept here with its cause and its fix. The
runs named are schematic runs unless a note says otherwise.

1. Blocks
===============================================================================

level_up fell too slowly at slow
   With 2 um hv pull-downs the fall delay at slow was 1.21 ns, because they
   fought the cross-coupled pmos. Widening them to 4 um brought it to
   0.72 ns (bench levelup, slow).

bbpd offset beyond 100 ps with a mid-rail reference
   A self-biased reference of about 0.51 V on the second input left that side
   nearly off. The detector now compares d against its own complement.

bbpd offset of 18 ps with one data inverter
   The latch samples after the clock edge, and the tail pulled down the weakly
   driven complement. A second, stronger inverter on the d side brought the
   offset to between +0.6 and +5.3 ps over the corners (bench bbpd).

bbpd bench lost its state vectors
   In ngspice control lines ``>`` is read as output redirection, and a vector
   made after a run is lost at the next run. The bench uses ``gt`` and makes
   every state vector before the first run.

Inline comments broke the netlist reader
   An inline ``*`` comment in a circuit file was read as part of the device
   line. Inline comments use ``$``.

Ring tuning by tail current alone
   Tuning the tail current of the delay stages gave about 5% of range,
   because the stage delay is set by RC. Each stage now tunes with a
   cross-coupled pair whose tail the DAC sets, and that current is fed back
   into the switching pair's tail so that the swing stays constant.

DAC steps of 2 LSB at the major carries
   Supply-side switches degenerated the DAC cells and mixed finger widths
   left a 2 LSB step at each carry. The DAC uses sinks with drain-side
   switches and 0.5 um fingers in every unit.

dcdl steps from 9 to 65 ps
   Shared code inverters starved the loads. The code inverters are scaled
   with their load count and every bit sits on every node.

dtc spread over corners
   The dtc moved 2.5 times between slow and fast against 1.74 for the dcdl,
   giving a 1.24 ps step at slow. A poly resistor in the pull-up evens them.

cmos2cml with a 1.2 V drive on hv devices
   An hv pair needs about 1.1 V of gate drive, which left the tail no
   headroom. The injector uses lv switches with npn cascodes and an hv tail.

Divider mod racing the tap edges
   Clocked from the ring tap, the first divider cell's modulus output moved
   at the same instant as the tap edges that the pulser times, and sel
   glitched. The divider is clocked from ph, a quarter period earlier.

Pulser flags slower than the multiplexer
   The flag latches sampled about 15 ps before the multiplexer switched, so
   a flagged edge could still be injected. The latch clocks are delayed with
   a resistor and a 5 fF MIM capacitor.

cml2cmos without headroom for a tail
   A tail mirrored from nbias needs about 0.4 V, which a 1.14 V supply cannot
   give. The pair has no tail and is biased by an nmos-diode level shift that
   tracks its threshold.

Charge sharing in div23_cmos
   With the clocked pmos at the supply end, cell 3 lost its swallow and
   N = 20 to 23 divided as 16 to 19. The clocked devices sit next to the held
   nodes.

Divider modulus handshake
   The loop from the CML cell through the converter and the first CMOS cell
   back to the CML cell's modin must settle within two input periods. At slow
   it took 663 ps against 500 ps. Crossing the converter inputs, a single
   clock inverter, a larger CMOS cell and a stronger modin driver left the
   capture margin at +38 ps at 3.2 GHz and -31 ps at 3.6 GHz (slow), and at
   tt mod pulses twice after a reset. This is open: the CML cell's modin
   input must release faster or sample on the other phase.

Tap delay moved with sel
   A deselected ring pair in the multiplexer carries no current, so it loads
   the ring output with less base charge than a selected one, and the tap
   delay with sel open differed from that with sel closed by 0.75 ps at tt
   (bench ring with dummy input pairs as loads). The multiplexer now has a
   dummy pair on the ring output, with its own 0.75 mA tail steered in phase
   with the reference pair, so the ring output carries one active pair in
   either sel state. With the real loads (bench ring), t_o - t_c went from
   -1.48 ps without the dummy pair to +0.09 ps with it at tt, and is -0.48 ps
   at fast. This is open at slow, where it went from -0.79 ps to +1.15 ps:
   the dummy pair, whose collectors swing on their own loads, adds more
   delay there than the deselected ring pair takes away.

The ring with its real loads had no operating point
   With the pulser and the first divider cell on the ring, direct iteration
   ended with NaN in an npn13G2 thermal node, and gmin stepping failed at tt
   without 100 Mohm shunts, and at slow and fast at some codes even with
   them. At slow the same deck converged with the divider cell clocked from a
   0.35 V source instead of ph at its full static swing. The ring bench now
   points the bias at its working solution and steps through numerical aids
   where gmin stepping fails: shunts of 100 or 10 Mohm from every node, and
   the divider cell's clock followers held at the levels of a 0.35 V clock
   for the operating point only, with the transient starting at a 1 ps step.
   The aid that worked last is tried first. Convergence stays erratic: at
   slow a change of 1.5 mV in a held level turned a converging deck into a
   failing one, and the failed attempts took most of the bench's CPU at fast.
   This is open.

Time steps collapsed at the release of hold
   With hold falling at 50 ps over 20 ps, trapezoidal and gear integration
   both stopped near 50 ps at the npn of the pulser's early flag stage, which
   stands saturated in the held state. The bench now lets hold fall at 100 ps
   over 100 ps, as level_up drives it.

Two-bit band steps settled slowly
   Stepping the band bits during one run, so that one operating point serves
   four bands, gave a first period 15% off and a second 1.4% off where two
   bits changed at once. The bands now run in Gray order, so each step
   changes one bit, and the second period after a step is within 0.1% of the
   settled one.

Self-heating moved the ring frequency after start
   From the held state the ring ran 0.6% slower in its first period than
   after about 14 periods (about 4.5 ns at 3.2 GHz, tt), which is up to 12 LSB
   of fine code. The lock-point estimate now passes a line, with the slope of
   two short runs, through a long run that measures after 14 periods. Both
   tap delays are taken over the same periods after start.

A measuring window of N + 0.3 periods held N periods only at some phases
   The band sweep first sized each band's window for its periods plus a small
   margin, and whenever the first edge came late the window held one period
   too few, which cost a second run. A window of N + 1.1 periods holds N
   whole periods at any phase.

2. Whole loop
===============================================================================

The DAC filter started from a wrong code
   In the operating point the logic's outputs are unknown, so the DAC saw a
   mid-rail code and its 7 MHz filter took several reference periods to
   recover. The logic's presets are now also its reset values, and the loop
   starts from an operating point taken at the preset codes.

A forced start on the ring broke the operating point
   Initial conditions on two ring nodes, meant to kick the ring off its
   balance, made gmin and source stepping fail. The ring needs no kick: it
   stands still with sel held open in the preset state and starts when the
   logic lets go of hold.

The whole circuit's operating point did not converge
   With every block on transistors, gmin and source stepping failed, first
   with the ring balanced and later with the divider chain's latches. The
   preset state holds sel open and the divider in reset, and every deck of
   the loop bench puts 100 Mohm from each node to ground as a numerical aid.
   A supply ramp was tried and dropped: the bias start-up takes far longer
   than a reference period with the bias line's load.

Trapezoidal steps collapsed in the pulser
   At the first injection after ALIGN the time step fell to 1e-23 s at the
   npn of the pulser's flag stage. The loop decks use gear integration.

The ring bench's loads put the lock point 45 LSB off
   The ring alone with dummy input pairs as loads ran 2.3% slower than the
   ring inside the loop, so the fine code from the ring bench was about
   45 LSB (227 ps of N times the period) from lock. The loop bench now takes
   the band from the ring bench and the lock point from the whole circuit
   running free. The ring bench now loads the ring with the
   top level's next stages and wires, and prints its own lock-point estimate
   for N = 32.

The operating point fails away from the ring bench's lock point
   With the bias pointed at its working solution and 100 Mohm shunts, the
   whole circuit converges at fine code 351 of band 11 but not at 319, even
   from 351's solution as a start. The lock-point search and the preset
   state both need such codes, so the whole-loop run at tt stops there. This
   is open.

3. Logic
===============================================================================

A 34-bit cosimulation port garbled its upper bits
   The Icarus bridge of d_cosim holds each port in one 32-bit value. The
   wrapper splits its outputs into a 27-bit and a 7-bit vector.

An equals sign in a d_cosim argument broke the deck
   ngspice reads ``=`` inside a model string as a parameter assignment. The
   log path is passed as ``+ctrl_log+PATH``.

Two edges of detector latency widened the limit cycle
   The integrator applied a decision two rising edges after the edge it
   describes. With the DAC filter's lag of about two reference periods, a
   behavioural run of the loop at 1 LSB a decision showed a limit cycle of 5
   to 6 LSB. The integrator register is now the rising-edge capture, which
   leaves one edge of latency and a limit cycle of about 4 LSB.
