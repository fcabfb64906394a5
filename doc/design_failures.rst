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

DAC carries kicked vtune by 34 mV
   A sink that was switched off let its drain fall to vss, and switching it
   back on took up to 20 fC from vraw, a node of a few tens of fF. vraw fell
   by 0.57 V and vtune by 34 mV for about two reference periods whenever the
   fine code crossed 127 and 128, and by 38 mV at 255 and 256, while the
   static step there is about 0.25 mV. In the loop bench's settling runs the ring
   ran 5% fast for a cycle at tt and the window missed on every later cycle,
   and at slow the 31 and 32 carry moved it by 2%. The settling run found
   this because its lock point lay on a carry, which the transistor runs had
   not crossed. Each sink is now steered between vraw and a dump diode near
   vraw, cascodes hold every sink drain near 0.3 V, half-size dummies on the
   complements take back the channel charge of the vraw switches, and
   0.2 pF on vraw keeps its diode linear through what is left. The carry
   glitch fell from 34 to 38 mV to between 1.0 and 2.6 mV over the corners
   (bench dacglitch, the old and the new tune_dac). It still misses the
   1 mV row, and the carry at 255 and 256, where f8 switches seven vraw
   switches at once, is the worst.

DAC noise at vtune four times its jitter budget
   The DAC and bias term of the model's jitter read 2.56, 2.21 and 2.87 ps at
   tt, slow and fast against the 0.5 ps budget (noise runs of the model
   bench). ``.noise`` at vtune, split by device and weighted as the term is,
   put 27% of its variance at slow in the 5.5 uA reference XMR1 (mostly
   flicker of its 0.44 um2 channel), 28% in the bias block, 13% in the filter
   resistor, 12% in the output diode and 14% in the pmos mirror (fine 157,
   scratch runs of the noise deck). A longer XMR1 at the same W/L was tried
   first: at 4 um it gave 7%, 20% and 37% less current at slow, tt and fast
   than the 1 um device, whose length matches the bias diode's, a spread that
   no width trim removes and that would void every ring table. A wider XMR1
   costs current that the bias and DAC power budget does not have (1.50 mW at
   tt before this change). The mirror gates were then hung on 12.5 kohm and
   2.5 pF from the diode node, about 1 MHz, so the white noise of XMR1, XMR2 and the
   bias line no longer reaches the sources in the band above it. The capacitor
   rises with the supply, and XMR1's 5.5 uA alone would take about 0.7 us to
   discharge it, so an nmos clamp from the gates to the sink diode carries
   that charge at power-up and then leaks a few nA. The DAC settles within
   half an LSB 0.65 to 0.92 us after a 2 ns supply ramp, against 1.36 and 1.67
   us at tt and slow before (scratch runs of bias and DAC). The currents moved
   by at most 0.2 LSB (code 0, slow), the filter corner by 0.4% and the carry
   glitch by 0.002 mV (benches dac and dacglitch, slow). The term fell to
   2.05, 1.78 and 2.27 ps at tt, slow and fast (noise runs on the block
   measurements of the last CI run), and the whole model bench at slow on the
   new DAC read 1.78 ps for it, 2.48 ps of jitter and 3.18 us of lock time
   against 3.41 us before (bench model, signoff sim, slow). A filter corner
   much below 1 MHz would not settle within the 256 cycles of SETTLE. What
   remains is the flicker of XMR1 and of the bias core below that corner, and
   the noise of the output diode and filter resistor, which the 5 to 10 MHz
   filter passes, so the term stayed above its budget. The filter was taken
   out again: in the CI run of the configuration with it, the ring bench's
   drift run at -40 C and 2.625 V at tt found no operating point (gmin and
   source stepping failed on the bias core's npn), while the same run passes
   with the plain reference. The cause was not isolated: the clamp, which
   joins the mirror gates to the sink diode, is the suspect, because the
   filter's resistor carries no DC current without it. The term is back at
   2.56, 2.21 and 2.87 ps. A filter that needs no DC clamp, precharged from
   the logic's SETTLE, is the next design.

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

Pulser miss flags rode on the ring edge delay
   The early latch sampled the reference when sel opened and the late latch
   when sel closed. Both instants come from the pulser's own ring edge delay,
   whose opening point moved from 113 ps before the expected edge at fast to
   86 ps at slow, and sel closes 17 to 36 ps later than half a period after
   it opens. At slow the late flag missed an edge 100 ps late, and at fast the
   early flag missed one 100 ps early (pulser bench with the earlier circuit,
   schematic). The early flag now samples on the rising edge of ph, which
   the ring itself places a quarter period before the expected edge, and the
   late flag on a two-stage RC delay taken from out. mod gates both inside
   the latch clock pairs, so no gate delay is added. A sweep of the reference
   edge in 5 ps steps, run outside the configuration, put the early threshold
   at -72, -68 and -76 ps and the late one at +69, +78 and +55 ps at tt, slow
   and fast, each within 2.5 ps (schematic).

Late delay on the ring edge delay slowed sel
   The late delay first hung on the first stage of the ring edge delay. Its
   rhigh loads are high-ohmic, and the two extra bases moved sel's closing
   from 83 to 113 ps after the expected edge at tt. The late delay now takes
   out directly.

One late stage sampled too early
   A single stage with 18 fF loads clocked the late latch 39 ps after the
   expected edge, and the flag fired at +36 ps. A second stage moved the
   clock to 78 ps and the threshold to +69 ps at tt.

Early latch clocked from ph alone sampled too early
   The latch needs about 10 ps of setup, so a clock on the bare ph edge put
   the early threshold at -90 ps at tt. A 2.5 kohm and 7 fF RC before the
   ph follower moved it to about -51 ps at slow, 11 ps from the quiet case,
   and a 1.3 kohm resistor to between -63 and -76 ps over the corners.

Slew-bound ph follower moved the early sample
   The early master samples as the ph follower's output falls, which a 50 uA
   tail discharges. Adding 3 fF of estimated wire to that line moved the
   early threshold 7 to 9 ps later, to about -49 ps at slow. That follower
   now runs at 0.15 mA and its partner on ph_p, a load dummy, at 12 uA, and a
   2.8 kohm resistor before it sets the sample. The threshold then moves only
   from -68 to -76 ps over the corners.

Late flag lost with injection off
   A 4 um pmos was to hold the late latch while inj_en is low. It could not
   carry the 0.2 mA tail with less than the 0.27 V drop that keeps the
   latch's track transistor off, so the track pair took part of the current
   and the flag cleared in the window with inj_en low. The holding pmos of the late latch
   and of the early slave are 24 um wide. The early master needs none,
   because its state does not matter while the slave holds.

Pulser bench over its CPU time
   With a 2 ps step limit the bench spent 242 s at tt, set by the limit
   rather than by the edges. A 4 ps limit, still 78 steps a ring period,
   gives the same figures within 0.1 ps in 138 s. ngspice restarts its
   analysis time at each reset, so cpu_s adds the time of the calibration
   run and of the main run.

cml2cmos without headroom for a tail
   A tail mirrored from nbias needs about 0.4 V, which a 1.14 V supply cannot
   give. The pair has no tail and is biased by an nmos-diode level shift that
   tracks its threshold.

cml2cmos stopped switching at the cold slow crossing
   At ss, 1.14 V, vcc 2.375 V and -40 C the tap copy fell only to 0.593 V at
   3.2 GHz and to 0.775 V at 4.0 GHz, so it never crossed vdd/2, and the
   divider copy failed the same way (converter bench, make crossings at
   dd172a6, slow_cold). The pair's gates sat at vcc less the follower's Vbe
   and the nmos diode's Vgs. Both drops grow at cold while the tailless pair
   needs more gate voltage there, so the gates swung only between 0.35 and
   0.70 V (scratch run of the bench circuit at slow_cold). The slow corner
   runs at 125 C and hid it, and a bias current raised to its nominal value
   did not mend it (scratch run at slow_cold).

   The diode and its nbias sinks were replaced by a divider of 6.5 and
   8 kohm from each follower to vss, with 37 fF across the upper leg to pass
   the edges. The gates now sit at 0.55 of the follower level, 0.71 V at
   balance at slow_cold, 0.81 V at tt and 0.84 V at fast (operating point,
   scratch runs), where the diode spread them by about 0.3 V. Four other
   fixes were run in scratch decks with both copies and failed: a diode four
   times wider, a resistor shift fed by the nbias sinks, a tail from a local
   mirror, and a current-mode input. The first three left the divider copy
   short of swing or far from 50% duty at 4.0 GHz at tt, fast or slow_cold,
   and the last did not switch at slow_cold.

   With the divider the operating point of the converter bench failed at tt
   and at slow with -40 C, where gmin and source stepping both failed on the
   kit's poly resistors (with an ideal lower leg they did not). A 1 Tohm
   shunt on every node still left the run at tt and -40 C without an
   operating point, so the bench now powers up from zero with uic and
   measures after the bias has settled.

   The tap copy now swings rail to rail at 2.0, 3.2 and 4.0 GHz at tt, slow,
   fast and the four crossings, each at -40 and 125 C (converter bench,
   signoff sim at cf41f72). At tt and 3.2 GHz its delay fell from 87.1 to
   53.8 ps and its duty rose from 51.1 to 53.4% (converter bench at tt,
   signoff sim at bc8919e and at cf41f72). Its power at 3.2 GHz is
   1.22 mW, against 1.02 mW for the old converter in a scratch run of the
   same circuit. The divider copy keeps its duty within 45 to 55% at 2.0 GHz
   at the locked corners, but at 4.0 GHz its swing falls to 65% of vdd at
   slow and 125 C. The divider bench at the new converter gave no wrong
   ratio and no first-period error at tt, slow, fast and slow_cold, with
   handshake margins of 159, 63.5, 214.1 and 81.1 ps (signoff sim at
   edef5fd), against 137.4, 35.7 and 193.9 ps at tt, slow and fast in the
   CI run of bce63d9.

   The row converter_tap_swing holds the tap copy's swing at -40 and 125 C
   at each corner.

Charge sharing in div23_cmos
   With the clocked pmos at the supply end, cell 3 lost its swallow and
   N = 20 to 23 divided as 16 to 19. The clocked devices sit next to the held
   nodes.

Divider modulus handshake
   The loop from the CML cell through the converter and the first CMOS cell
   back to the CML cell's modin must settle within two input periods less
   20%, 400 ps at 4.0 GHz. At tt modin fell 459 ps after the input edge that
   launched it, after the CML cell's modulus latch had opened on the next
   high phase of its output, so mod pulsed a second time two input periods
   after the first. The count at div stayed right, and the nine even ratios,
   where the first cell never swallows, failed on that second pulse. The time
   went to a clock inverter behind the converter, two inverters between the
   first CMOS cell's modout and modin, and that modout falling two stages
   after its clock through 1 um pmos. The converter now drives the CMOS
   cell's clock with its inputs uncrossed, modout drives the npn switch of
   modin without a buffer, the first latch stage of modout has 2.5 um pmos,
   the output nmos of the CMOS cell is 3 um to lighten the converter's load,
   and the buffer runs at 0.3 mA. The slowest handshake now settles in 260,
   360 and 204 ps at tt, slow and fast, and every ratio from 16 to 32 divides
   with one mod pulse a period (divider bench, schematic).

The divider's first period after a restart was short
   After a reset with the clock standing low and a restart on a rising
   edge, mod first rose before input edge 15, or 31 at N = 32, where every
   later period lasted N (scratch run of the chain at 3.2 GHz, tt). The
   reset cleared m and set mod through the hold pairs of the CML cell, which
   carry current only while the clock stands high, and it cleared s in every
   CMOS cell. A cycle model of the chain shows that just before the edge
   that ends a chain period, s is high in cells 1 to 3, whose clocks then
   stand low, and with the clock standing low the CML cell holds f high and
   cell 1, whose clock then stands high, holds out low and modout high. The
   reset now sets s, sets f in the CML cell, and in a CMOS cell whose clock
   stands high clears x1 and x3 through a clocked foot, sets y1 and sets
   modout. With the clock standing high, as the ring stands in its stop, the
   CML cell still clears m and sets mod. The divider bench restarts every
   ratio from both clock levels. At tt every ratio from 16 to 32 then starts
   with a first period of exactly N from either level, with mod within
   1 ps of its steady-state place (divider bench, schematic).

The divider decks' operating point failed with the new reset
   With the reset devices for both clock levels in the cells, the operating
   point of some chain decks failed with NaN in the bias core, N = 21 and 23
   at first and N = 19 with shunts alone. The decks now put 100 Mohm from
   every node to ground and raise gmin to 1e-10 S, and every ratio at both
   clock levels converges at tt. At slow the first restart deck, N = 16 with
   the clock standing high, still stopped with a time step too small 14 ps
   into the restart edge, with trapezoidal and with gear integration, at the
   npn of the bench's bias cell, and at the bench's clock source pair once
   4 pF was put on nbias. At fast the ratio deck at N = 21
   stopped with an ngspice error whose log the next run overwrote. Both
   corners are open, so the bench gives no figures there yet.

The divider bench grew to about 15 CPU minutes a corner
   The ratio deck now runs until the first div edge after the new reset,
   about ten input periods before the end of the first chain period, and 34
   restart decks at 3.2 GHz hold the clock for 5.5 ns before the restart.
   The bench took 881 CPU s at tt on a machine busy with other runs, against
   the target of about 3 minutes. At tt every ratio divides, the handshake
   margin is 134.7 ps and the first periods are all N (divider bench,
   schematic).

A stale cell netlist hid a change
   The chain deck includes the cell files after the netlist that sign-off
   gives, and ngspice keeps the first definition of a subcircuit, so a
   scratch run with an old netlist simulated the old CMOS cell. Scratch runs
   of the chain take the cells from the circuit files or from a fresh
   netlist.

The divider bench took 9 to 22 CPU minutes a corner
   Each ratio ran 3.4 output periods with a 5 ps step. The bench now judges
   the first whole div period after reset, counting the mod pulses in it, and
   caps the step at 10 ps, since it counts edges and times a loop of hundreds
   of ps. A scratch run at slow over three periods gave the same ratios and
   handshake. The bench took 180 to 263 CPU s at tt, 182 to 310 at slow and
   273 to 401 at fast, with the same solver iterations in each pair of runs.
   The higher figures come from a machine busy with other runs. At fast the
   solver needs about 5.5 iterations a time point against 4 at tt.

The bias started after more than 100 ns
   The 2 um pmos of the output mirror put about 1.8 pF on the core's gate
   node, which the 20 uA core drives through about 73 uS, so the core
   settled with a time constant near 40 ns (small-signal run at the gate
   node, tt). The weak start-up moved the core only about 10 ns after the
   supply and then drove it far past its point. With the bias line's
   estimated 4.0 pF load and a 2 ns supply ramp, nbias was still outside 1%
   of its final value at 120 ns at tt and slow and settled only at 113 ns at
   fast. The mirrors now
   use 0.5 um channels, which bring the time constant to about 3 ns. The
   start-up node is lifted by a capacitor from the supply, an nmos follower
   charges the bias line directly, and the core is pulled on only weakly.
   nbias now settles 6.0, 11.3 and 8.3 ns after the supply reaches 95% at
   tt, slow and fast (bias bench). The short channels raised the current by
   1.6% at tt and 2.2% at fast, so the output mirror is 1.6% narrow and the
   rppd part of the resistor is longer, which puts the corners at 469 and
   538 uA.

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

The divider decks' time step collapsed at slow
   On the first clock edge after the clock stood still, the step grew into
   the edge and then collapsed at the bench bias cell's npn, with trapezoidal
   and gear integration alike. The decks cap the step at 10 ps, which runs at
   every corner. The decks also start with the clock standing high, as the
   ring stands, because a deck with the clock standing low at -40 C found no
   operating point (divider bench, schematic).

The loaded ring bench lost its operating point at slow
   With the top level's next stages as loads, the ring bench's operating
   point needed numerical aids at every corner, and once the pulser's flag
   stages and the divider's reset devices were in, no aid converged at slow
   (NaN in the bias core's npn thermal node). A start from zero supply with
   preset bias and DAC voltages ran, but closing sel before the supplies
   stood collapsed the time step, and closing it later left the band sweep's
   windows too short. The configuration runs the ring bench with dummy npn
   loads again, and the loop bench takes its lock point from the whole
   circuit. The loaded bench and its tap-delay row are open.

Saturated npn in the pulser stopped the time step
   At tt the pulser window deck of mismatch sample 2 stopped at 17.94 ns
   with the time step too small at xqg2. A time point had landed 1.1 fs
   before a corner of the ph source, and the 1.1 fs step that followed was
   refused at every shorter step. mod was low and sel closed, so the window
   that waits on a ring edge was not the cause. The mod buffer
   pair ran with mod high at vcc and mb low at vcc - 0.55 V, a collector
   junction 0.6 V forward and a vce of 0.15 V, and the flag pairs ran at a
   vce of 0.02 V under their pmos diodes. Both lie well outside the kit's
   stated range for npn13G2 (vce 0.4 to 2.0 V). With xqg2's base lowered by
   an ideal source the same deck stopped at the same time point at xqo1,
   and with both lowered it passed. A breakpoint placed 1.1 fs after a time
   point stopped the deck at xqg2 wherever mod was low, with the nominal
   models too (10.5, 14.0 and 17.0 ns, scratch runs of the same deck).
   Emitter followers now lower mod ahead of the buffer pair (50 uA each)
   and the latch outputs ahead of both flag pairs (25 uA each). The same
   forced steps then pass, the deck runs to its end, and the pulser draws
   1.88 mA from vcc against 1.66 mA (bench pulser, tt). The loop's settling
   run once stopped at the same device, and it has not been rerun since.

The output buffer bench read its own start as duty error
   The bench judged the ninth period after its first input edge, and read
   50.18% duty at 3.2 GHz. Its operating point has one side of the pair
   carrying the whole tail, so that device starts hot, and the duty settles
   toward 50% as the pair shares the heat over a few ns. The same deck
   judged 37 ns after the first edge read 50.00% (scratch run, tt). The
   bench now runs 30 ns before its judged periods and reads within 0.01%
   of 50% at 1.6, 2.4 and 3.2 GHz at every corner (bench outbuf).

The ring bench lost a drift run to its operating point
   In the CI run of the ring's schematic with its estimated wire loads, the
   drift run at -40 C and 2.625 V (typical devices, band 12, fine 256) ended
   gmin and source stepping without an operating point, the last failure
   in the bias block's npn13G2. The bias alone, the deck without its load
   pairs and the deck with an ideal vtune each converged, and a .nodeset of
   the bias nodes and vtune did not help, so no one element is at fault.
   The same deck at reltol 1e-4 converged and ran to its end. A ring run
   whose operating point fails now runs once more at that reltol, and any
   other error still stops the bench. At tt the retried run was the only
   one, and the bench read a drift of 4.92% (signoff sim, bench ring, tt).

The divider bench's time step collapsed at fast devices and 125 C
   At the fast_hot crossing every ratio stopped with "timestep too small"
   at 1.015 ns, on the first clock ramp, in an npn13G2 of the bias or the
   clock source, at the bench's 10 ps step (make crossings, schematic). At
   8, 5 or 2 ps the same decks ran through, and gear integration alone did
   not help. A chain run whose time step collapses now runs once more at
   5 ps. At fast_hot the bench then met every row: no wrong ratio, a
   handshake margin of 159.5 ps and no first-period error, in 1,118 CPU s
   with the failed first tries (signoff sim on the crossings configuration,
   bench divider, fast_hot). The locked corners run at 10 ps as before.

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
   state both need such codes, so the whole-loop run at tt stopped there.
   Every loop deck now starts at power-up, with no operating point at ideal
   pin levels and no ``.nodeset``, and the bias and DAC voltages are preset.

Preset gate nodes collapsed under uic
   A power-up transient with ``uic`` and ``.ic`` on the bias line and the DAC
   filter lost every preset within picoseconds. The kit's cap_cmim hides its
   plate behind a 55 mohm internal node, and the compiled MOS models start
   their gate charge from zero. Bench sources held through ideal switches kept
   the voltages, but once let go the DAC's mirror gate (about 16 pF) fell from
   0.689 V to 0.60 V and recovered over about 500 ns, because the internal
   bulk nodes of its 10 um devices had been kicked by the preset step and
   relax through kilohms. vtune moved by 26 mV, about 54 fine LSB. The run
   now starts from the solution at zero supply with the preset sources
   connected, which puts every internal node where the preset gates need it,
   and lets go at 6 ns. The DAC then stays within 1 mV of its operating point
   from 40 ns on (schematic, DAC and bias alone at tt, fine 305).

The band switches started open at power-up
   The whole circuit running free from power-up at band 11, fine 305 ran at
   5.8 GHz, against 3.12 GHz for the ring bench. The bottom plates of the
   band capacitors had no DC path, so the supply ramp lifted them with the
   ring's common mode and every switch stayed off. A 0.5 um pull-down on each
   bottom plate, gated with its switch, holds the plates at vss while a bit
   is on. The same run then gave 3.27 GHz.

The ring restarted before the reference edge after ALIGN
   hold fell at the rising edge that ends ALIGN, and reached the pulser about
   0.6 ns after the logic saw the edge, while the same edge reached the
   multiplexer through the delay lines about 1 ns after it. sel closed on the
   ring's own standing state, and the ring started 0.39 ns before the
   reference edge (schematic, whole loop at tt). hold now falls at the next
   falling edge, so the reference edge restarts the ring under hold, and the
   same run shows the first ring edge 0.34 ns after the reference edge at the
   multiplexer, the delay of the multiplexer and three stages.

The divider's first period after ALIGN was 9 ring periods
   After the divider reset was let go with the ring standing, the first mod
   rising edge came about 9.4 ring periods after the restart instead of just
   before period 32, so the first window opened while the reference was high
   and every later window kept that wrong phase (schematic, whole loop at
   tt, N = 32). Two causes were found. The reset state of the chain was not
   the state before the edge that ends a chain period, and the logic let go
   of the divider reset at the falling edge inside ALIGN, about 1 ns before
   the reference fell at the multiplexer, so the divider counted edges of the
   still running ring. The chain now resets to the state before the end of a
   period, and the logic lets go at the rising edge that ends ALIGN, while
   the ring stands. In the next whole-loop run the first period ended one
   ring period late instead, with mod 201 ps after the reference edge.

The divider's reset did not hold a latch that was already holding
   The one-period slip came from the CML cell. Its reset devices sat beside
   the hold pairs of L1 and L3 and only leaned on a latch that already held.
   In ALIGN the ring runs under reset for half of every reference period, so
   when it stopped the cell held m high and mod low (0.33 V and -0.39 V,
   schematic, whole loop at tt), and the restart edge ended a chain period
   at once. The divider bench had not seen it, because its decks start from
   an operating point, which put the latches straight into the reset state.
   Each reset device now takes its latch's whole tail, so rst sets the state
   whatever the clock does. The divider bench restarts N = 16 and 32 after
   the clock ran 16 periods under reset, from either level, and requires mod
   set when rst falls. A scratch run of that deck with the old devices read
   mod at -0.39 V there. With the new devices the first mod edge of the
   whole loop at tt came 116 ps before the reference edge at the
   multiplexer, and the first two windows held it.

From the slow side the first injection cut the ring's own edge to a runt
   With the divider fixed, the whole loop at tt (start at fine 128, 4 LSB
   below the lock point, on the slow side) held its first two windows, but
   the first reference edge after ALIGN came about 86 ps before the ring's
   own edge at the multiplexer. About 70 ps of that is the restart: the
   ring's first edge from standing lags a running edge, and the rest is the
   slow start code. The injected edge cut the ring's own ph edge to a runt
   of 0.13 V, so out never rose and od never closed the window; sel closed
   only when mod fell, and the ring took its phase from that. At the third
   window mod did not fall, sel stayed open with the reference high, and the
   ring stood for 5 ns until the reference fell (schematic, whole loop at
   tt). The loop bench now starts 8 LSB from its lock point on the fast side,
   where the first reference edge comes near the ring's own edge and later
   ones come after it, which widens the ring's pulse instead. A window that
   closes a fixed time after the reference edge, so that the ring can never
   stand with sel open, is open work (listed).

The loop settled 4.5 LSB from the free-running lock point
   Started at fine 136, four codes above the lock point of 132 that the
   free-running runs gave, the loop held every window, entered LOCKED and
   stayed at 135 to 137, with the ring's own edge 34 ps before the
   reference edge at the multiplexer on average (schematic, whole loop at
   tt). The free-running runs see neither the detector's own offset nor the
   injected ring's first period. With the path offset of -23 ps the ring's
   own edge sat 34 ps early, and with the loop's dither it reached 63 ps,
   where the window closed 23 ps after the reference edge. The loop bench
   now presets the coarse trim that brings the path offset nearest zero,
   from one more free-running run a coarse step lower, as the offset
   calibration will once it is built, and starts 8 LSB off so that the
   direction check holds against an estimate that is a few codes out. At
   tt that gave coarse 7, a path offset of +5.1 ps and an estimate of
   fine 128, and the run showed the detector's own offset at -20.9 ps,
   which the estimate leaves out.

GEAR geared down while the code was still slewing
   From fine 136, 8 LSB above the estimate, every window hit from the first
   injection on, so GEAR halved the gain after four hits and LOCKED came
   at the tracking gain of 1/4 LSB while the code was still 2 LSB above
   where the decisions balance. The eight judged cycles then held 87.5%
   ones, and the code went on down from 133 to 131.75 (schematic, whole
   loop at tt, 18 cycles). Window hits show that the reference lands in the
   window, not that the code has arrived. This is open: GEAR should count
   decisions that change sign, and acquisition from 8 LSB off needs more
   cycles than the whole transistor run holds, which is what the split run
   of the specification is for. The logic now takes the architecture's
   eight hits a step. Over 30 cycles of the whole transistor deck at tt the
   code still came down at the tracking gain through the judged cycles
   (75% ones, make loop-full), so this stays open.

Two more starts missed lock on different criteria
   Two scratch runs of the whole loop at tt took the same lock point
   estimate (fine 128, coarse 7). From fine 132, 4 LSB off, the code reached
   128 to 129 and held there, with a ones-density of 50%, 256 output edges,
   and the right direction, but the ring's own edge alternated between about
   +25 and -5 ps from the reference edge on successive cycles while the code
   stood still, so the error spread over the last four cycles was 38.7 ps
   against 26.8 ps. A likely cause, not yet shown, is that the ring carries
   the width of each injected pulse into its next period. From fine 136 with eight window hits a step, as the
   architecture gives, the spread was 10.0 ps, but the code was still
   coming down (ones-density 62.5%, span 3 LSB). Neither run is judged
   locked. Both stay as recorded attempts; the period-two swing of the
   injected-edge error is open.

The last counted cycle ran past the end of the run
   The output edges of the last eight cycles were counted up to half a ring
   period past the closing reference edge at the multiplexer, but the run
   stopped 0.38 ns before that edge reached the multiplexer, so the count
   lost two or three edges in every run (254 against 256 in the run above).
   The run now goes on 2 ns past the last source edge.

The fitted ring lost its window after the phase step
   In the settling run at tt, with the steered DAC, the loop reached LOCKED
   at fine 125 with mixed decisions and the injected-edge error held near
   +29 ps. At the step the ring's own rising edge reached the output 8.8 ps
   before the reference edge, although sel had opened 115 ps before it and
   the behavioural multiplexer follows the low reference while sel is open.
   That edge had left the multiplexer before the window opened. On the
   next cycle the ring's own edge came 251 ps early, sel stayed open for
   10 ns, and ngspice stopped at 274 ns on a time step too small in the
   pulser's select gate. The settling run at slow lost the window the same
   way, 20 ns after the step. The behavioural ring's path from the
   multiplexer to its output is three first-order stages, and the pulser
   times the window from that output, so the window sits later against the
   multiplexer than it does in the transistor ring, and a reference that
   comes 50 ps later leaves too little of it. The whole transistor deck
   took the same step with no window miss (make loop-full at tt, before the
   DAC change). The fit does not hold that delay yet, which is open: it
   should come from the restart edge of the free-running runs.

The transistor run judged the edge that restarts the ring
   The first injected edge of the ten-cycle transistor run is the one that
   restarts the ring from standing, so no ring edge lay within half a
   period of it, and the measurement stopped the bench with an error at
   every corner. Its injected-edge errors now start at the second edge,
   while its output count still covers all ten cycles.

A stopped settling run was reported as unlocked
   The loop bench first caught an ngspice failure of its settling run and
   printed it as locked = 0 beside the transistor run's figures. signoff
   read the failure line and took no value from the bench at tt, power
   included, which is right: a run that stops is not a measurement. The
   bench now fails when a run stops, and only a lost injected edge in the
   judged cycles makes the settling run unlocked.

The new DAC's cascode line drifted through the free-running runs
   The cascode gates of the steered DAC hang on a 5.5 uA diode, about 50 ns
   of charging from zero supply, so the free-running runs at tt read the
   ring 3% faster at the end of their window than at its start, and the
   lock point estimate moved by about 45 codes. The cascode line and the
   dump diode are preset with the other bias and DAC nodes.

The settling run ends in ACQUIRE with the reversal gear
   With the whole controller, ACQUIRE ends on the fourth reversal of the
   m = 1 decisions. In the settling run at tt the code came down from 137
   at 1 LSB a decision, passed the estimate of 129, and reversed only at
   123, because the DAC filter and the decision latency hold the ring's
   response back by two to three cycles. The loop was still in ACQUIRE at
   the phase step, and two cycles after the step the ring lost an injected
   edge (bench loop, tt, schematic with the fitted ring and divider). Thirty
   cycles no longer hold the gear sequence from 8 LSB off, which is open.

The model was matched to a cycle of the restart transient
   The bench matches the model to the transistor run's injected-edge error
   at the second edge after the restart, taking the first as the ring's
   restart lag. At tt that error was -56.6 ps, but the next ones were -15.9,
   -31.3 and -23.1 ps while the code moved by one LSB (about 6.5 ps) a
   cycle, so the transient lasts longer than one edge. The model started
   from -56.6 ps, its error rose with the DAC filter to -27.2 ps, and
   settle_error_pct came to 98.9% on the injected-edge error with the fine
   codes in exact agreement (bench loop, tt, model against the transistor
   run). The model's path offset from the block benches was also -84.0 ps at
   coarse 7, where the transistor run's path delays give -5.3 ps in the
   model's sign, because the model leaves out the tap converter's 128.8 ps
   that the block measurements time (scratch run of the block measurements
   at tt). Both are open.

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

ACQUIRE and GEAR steered by an aliased detector
   After a window miss the ring ran on its own edge and the detector
   aliased, while ACQUIRE and GEAR took their sign from it alone. With tau at
   +25 ps a start 80 ps off did not lock at an LSB of 0.08% and took 389
   cycles at 0.025% (logic bench on the model plant, tt parameters). A set
   early or late latch now gives the decision's sign in every running state,
   as it did in FINE, and the two starts lock in 203 and 286 cycles at worst.

Half-rate windows missed before calibration converged
   Half-rate edges land 2 abs(tau) from the ring's own edge until calibration
   converges, so with abs(tau) of 30 to 60 ps the m = 2 windows missed, loss of
   lock fired 5 to 13 cycles into LOCKED, and every attempt ended in
   cal_fail (logic bench). Before convergence an m = 2 window miss is now an
   m = 2 decision with the latch's sign, it does not count toward the
   two-miss rule, and the m = 1 sample after a late miss is dropped from the
   integrator and the counts, because the ring ran three periods free before
   it. Calibration from +-30, +-40 and +-25 ps now ends within 2.1 ps.

Calibration could not fail outside LOCKED
   Attempts ran only in LOCKED, so offsets of 130 and 150 ps, at which full
   rate never locks, left the sequencer between ACQUIRE and GEAR without
   cal_fail (logic bench). An attempt now starts at ALIGN, and a lock
   time-out of 1,024 cycles from there fails it wherever the sequencer
   stands. Both offsets now raise cal_fail after 2,341 cycles.

Half rate went on after cal_fail
   With the trim held, half-rate injection kept missing and the loop went
   through ALIGN 16 times in 2,048 cycles at 40 ps against a short trim
   range (logic bench). cal_fail now returns the loop to full rate until
   reset, and the same case stays locked with no further ALIGN.

Coarse step measured against a fine range too short for it
   The walk back after the coarse move started from the balance near mid
   fine and met the fine end after 32 steps, against the lines' 41.6, so each
   carry moved the injected edge by 8 to 9 ps (logic bench). The fine range
   holds 1.3 to 2 coarse steps, and a balance near mid fine leaves no second
   balance a coarse step away. Such a walk now returns to the balance with a
   guessed step, and the step is measured again at the first carry by a walk
   from where the carry left fine, which finds steps up to 63 exactly in the
   controller testbench. The logic bench's carries fell to 3.2, 2.2 and
   1.4 ps, of which the first comes from the guess.

The coarse-step walk read one code under noise
   With the measured noise terms in the plant, the walk's half-rate windows
   missed late after the coarse move, the sample after each miss was
   dropped, the integrator froze while the ring ran free, and the walk read
   the step as 1 fine code against 41.9 (logic bench, trim_carries). Every
   carry then moved the injected edge by a whole coarse step. A walk with its
   coarse move in full rate and a lower gain cut the losses of lock in the
   model but made two logic-bench cases worse, so it was not taken, and the
   case stays a listed miss.

Half-rate windows lost the ring at +40 ps
   With tau at +40 ps the first m = 2 window after LOCKED landed 80 ps late,
   past the 73 ps late bound, and the ring ran on its own edge with Delta at
   -tau. No later window caught it until its phase had walked round, and 7
   of 20 starts lost lock 811 to 1,008 cycles into LOCKED (logic bench,
   lock_entry_40ps). The first calibration after reset now starts with an
   offset search. The ring stands under hold, every reference edge restarts
   it, and the detector reads the path offset alone, so sixteen trials of
   two cycles each set coarse and fine by successive approximation and take
   the coarse step from a second balance a coarse step away. All 20 starts
   now pass, calibration from +-25 to +-60 ps ends within 0.45 ps after
   about 2,450 cycles, and the coarse step reads 40 in trim_carries, where
   the carries move the injected edge by 3.19, 2.2 and 1.38 ps. Offsets of
   130 and 150 ps now calibrate too, since the trim lines reach them.

First offset balance beyond the fine range
   Coarse is searched with fine at mid, so the balance at the coarse code
   found can lie up to a coarse step above mid, past fine 63. The first
   search then stopped at fine 63, left up to 9.2 ps at tt and 14.1 ps at
   slow, and took a wrong step from the two codes (model, 25 offsets from
   -150 to +150 ps at each corner's parameters). The balance a coarse step
   up is kept in that case, and its step is guessed. The same sweep now
   leaves at most 1.01, 1.11 and 0.74 ps at tt, slow and fast.

One coarse step could not serve both carry directions
   The coarse steps run 27.5 to 28.4 ps at tt and the fine step falls from
   0.67 to 0.61 ps along the fine range, so a downward carry needs 44 or 45
   codes of move-back and an upward one 45 or 46 (46 to 47 and 47 to 49 at
   slow and fast). A balance near mid fine gave the first carry a guess of
   40, and the step measured again at that downward carry served the upward
   ones, so trim_carries moved the injected edge by -3.19, 4.12 and 3.31 ps
   (logic bench on the tt parameter set of CI run 6138058, model plant).
   Each direction now keeps its own move-back, reset to 46 and 47, which
   leave at most 1.6 ps at any coarse code of the three corners' lines, and
   measured at its own first carry. With only the registers split, the
   second upward carry still moved 3.95 ps, because the balance drifted on
   during the walk and the walk read it 6 codes short. The walk's result is
   now corrected by the drift that the trim followed over the last 16
   blocks of tracking. The carries move the edge by 0.56, -0.39 and 0.09 ps
   and the case passes, with the other 33 cases as before (same run). The
   written-trim path still serves both directions with one walked step.

ACQUIRE wound the code past the lock point after a late miss
   From 80 ps late with tau at +25 ps and an LSB of 0.025%, the ring ran on
   its own edge after the late miss, its phase error grew by Delta every
   cycle, and the code ran 59 LSB past the lock point before the phase wound
   back. The start took 319 cycles from ALIGN to the lock flag against 300
   (logic bench, case acquire_lsb_0p025). A late miss in ACQUIRE now holds
   the ring for one cycle, as ALIGN does, and the sample of the restart edge
   is no decision. The case takes 210 cycles.

Density windows failed after GEAR at slow
   The worst of the model's 1,344 cold starts took 3.41 us at slow against
   3 us, because it failed two 64-decision density windows before the lock
   flag. The DAC filter's lag left the loop a swing of 3 to 4 LSB at each
   halving, which the smaller steps took 10 to 14 decisions a half-swing to
   work off, so the integrator entered LOCKED away from its balance. At each
   halving the integrator now moves to the middle of its values at the last
   two reversals, with the DAC filter bypassed for one cycle. The worst
   start takes 2.90, 2.93 and 2.87 us at tt, slow and fast (bench model,
   signoff sim at each corner).

The carries and the range flag on the extracted ring's plant
   With the ring drawn, the logic bench's own tt measurements gave the plant
   the extracted ring, and two cases that passed on the schematic's failed
   (signoff sim, bench logic, tt, model). trim_carries moved the injected
   edge by -2.51 ps at the second upward carry against 0.73 ps before: the
   upward move-back, measured at the first upward carry by a walk with the
   drift taken out, came out short. band_no_coverage, a table shifted by
   -50%, raised no range_error: band 15 ran at 2.25 GHz against 3.2 GHz,
   32 ring periods took 14 ns against the 10 ns reference, FINE's decisions
   aliased and its search settled at fine 25, so it never met an end. The
   schematic's band 15 at 2.72 GHz had given consistent decisions and the
   flag. The band search needs a bound on the error that its last band
   leaves. Both stay open with the row's attempts.

Half-cycle paths from the falling-edge captures missed setup
   The detector and window latches are captured on the falling reference
   edge. Through the decision, the trim adder with its sign select, the carry
   and move-back adders and the fine select into the trim, 22 cells took
   4.92 ns of the 5 ns half period, and the flow closed at -0.542 ns at the
   slow Liberty (bench flow, signoff sim at a05080b). A spread floorplan
   reached -1.03 ns and then failed global routing. The captures now only
   select among results formed from registered state for both outcomes,
   in the trim, the integrator with its delta-sigma, the fine search, the
   lock checks, the offset search and the self-test, and a yosys
   equivalence proof showed every register and output unchanged. The slack
   is -0.031 ns (signoff sim at 62014b7), still short of zero.

The held fine trials brought trim_carries back as a miss
   With the fine trials held for the DAC filter, the logic bench's
   trim_carries case starts its offset drift from fine trim 30 instead of
   32, and its drift of that start plus 4 steps gave one carry up and none
   down (bench logic at 957af8d). The RTL before the held trials passed the
   same case on the same block measurements (scratch run of the case alone).
   The case's 4 steps beyond the carry lie within the calibration loop's
   lag. It is not mended, and the case stays in as a listed miss.

4. Model
===============================================================================

The untrimmed offset took the tap stage for the tap converter
   The first parameter set added the tap stage's delay (49 ps) to the
   injection path, but the detector sees the ring through the tap's
   cml2cmos, which the replica branch matches with its own. The offset read
   -55.5 ps at tt against the whole loop's +22 ps, and half-rate windows
   landed 111 ps off in the model. The offset now takes the tap converter's
   delay, timed on a running ring (121.8 ps at tt), and the stage delay enters
   only through its two sel states. The offset reads +17.0, -12.4 and
   +19.2 ps at tt, slow and fast (bench model).

The tap converter was timed on a ring started from rest
   A single edge after the ring stood still crossed the converter 2 to 34 ps
   later than a running ring's edges (169.3 against 135.7 ps at slow),
   because the converter's output does not reach ground at 3.2 GHz at slow.
   It is now timed on a free-running ring between two codes that bracket
   3.2 GHz.

The DAC noise was taken at a band the loop does not use
   The noise runs picked the table point nearest 3.2 GHz, which was band 11
   near its top code, where the ring's gain per LSB is lower than in band 12,
   where the band search stops. The DAC term read 1.67 ps against 2.56 ps at
   band 12 (tt). The noise runs now take the band that the band search picks.

The kick run lost its last edge pair on the extracted ring
   The model bench at slow stopped on the extracted ring with "80 kicked
   edges against 81 free-running ones" (signoff sim, bench model, slow).
   The kicks had moved the kicked run's edges late, and its last edge fell
   past the stop that both runs were cut at, so the two edge lists no
   longer paired. Free-running edges within a quarter period of the stop
   are now left out, and the kicked run keeps as many edges as the free
   one; an edge lost in between still fails on the quarter-period check.

The lock time rested on a DAC bypass that was never built
   The controller raised fast_settle in FINE, ALIGN and at each GEAR
   halving, and the model settled the DAC filter with a 1.6 ns time
   constant taken from the block budget, but tune_dac had no bypass switch
   and the top level no pin for it, so on the chip the 24, 31 and 19 ns
   filter (tt, slow and fast) stayed in circuit. A trial judged two cycles
   after its code change mostly judged the previous code, the search ended
   tens of codes from the lock point, and ACQUIRE walked the rest at 1 LSB
   a decision. Taken as wired, the worst of the 1,344 cold starts took 3.50,
   3.97 and 3.16 us at tt, slow and fast against 3 us (bench model, signoff
   sim at 28c1e2b at tt, and the model alone on the block measurements of
   1887314 at slow and fast). The model bench now reads the top level and
   counts a bypass only where fast_settle reaches a switch port of the DAC
   through level_up.

   The bypass is now built (an nmos switch across the filter resistor with
   half-size dummies, driven through level_up from the pin l_fast), and a
   settle deck measures it at each corner, 14.6, 20.1 and 10.1 ns. The
   output diode's 13 kohm and the 0.95 pF on vraw and vtune then set the
   pole, so the switch halves the time constant at best and no switch size
   reaches the 1.6 ns budget. With the switch alone the worst start took
   3.11, 4.09 and 2.75 us (bench model at 3541599). Each fine trial now
   also holds the ring for up to 6 more cycles before its free cycle, by
   the size of its code step, which took the worst start to 3.06, 3.08 and
   2.97 us (bench model at 957af8d). The starts that set these figures
   reach LOCKED after 105 to 116 cycles and then spend two failed density
   windows of 64 decisions before the lock flag. At tt and slow 13 to 20%
   of the starts fail one window and 2 to 8 of 1,344 fail two, so the
   limit is missed by 60 to 80 ns there, as it was nearly missed with the
   budgeted bypass (2.85 to 2.90 us).

   The failed windows came from the lock check, not from the loop. It read
   disjoint windows of 64 decisions from the entry to LOCKED, so a start
   whose first window held the tail of its last halving waited a whole
   window more. The check now runs every 32 decisions over the last 64, two
   halves of 32, and the trajectory up to the flag is unchanged, so no
   start can lock later. The worst start takes 2.45, 2.53 and 2.45 us
   (bench model at 908b8dd). Starting the first window 48 decisions after
   the entry gave 2.96, 2.93 and 2.84 us in scratch runs, but 24 and 32
   left single starts above 3.3 us, so that rule was not adopted.

The lock-time starts at every N locked on bands the bench had not measured
   Widening the model bench's cold starts from N = 16, 24 and 32 to every N
   from 16 to 32 stopped the bench at every corner ("lock-time starts locked
   on bands that the ring table lacks", bench model at 2cbf0e3), because the
   block runs measure only the bands nearest 1.6, 2.4 and 3.2 GHz and fill
   the others. The starts are back at the three ratios, and every N waits
   for a ring table that measures each band it locks on. With the lock
   check every 32 decisions, a scratch run of the model alone over every N
   on the filled bands, 448 starts each, read 2.53, 2.57 and 2.45 us at tt,
   slow and fast, worst at N = 17, 25 and 24 (block measurements of
   e37abbf).

The settle deck read the bypass too fast in a short window
   With 60 ns after each code step, the level taken as settled still held
   the step's slow tail, and the bypassed time constant read 12.6, 13.7 and
   9.8 ns at tt, slow and fast (scratch runs of the settle deck). With
   100 ns a step, and a check that the last 5 ns move by under 1% of the
   step, it reads 14.6, 20.1 and 10.1 ns (bench model at 3541599).

5. Layout
===============================================================================

The runs named here are signoff's drc and lvs checks on the drawn ring
(layout/mring.py), each cell matched against its subcircuit.

A tap placed over an npn stopped the extraction
   A substrate tap meant to sit 6 um beside an npn13G2 was drawn over its
   emitter, and Magic's netlist writer then ran past the three-minute limit
   on a cell of two devices. KLayout read the placement ``DTrans(x, y)``
   with two plain numbers as a rotation and mirror code, not as a shift.
   Every placement now gives its rotation and a ``DVector``.

Gate strap over the Activ edge
   The first poly strap joining the tail fingers started at the Activ edge,
   which broke Gat.d and Cnt.f on every finger. The strap now starts where
   the PCell's fingers end, 0.18 um beyond the Activ.

Collector pads of the Nx = 1 npn too close to the emitter
   A 0.4 um square via pad on the kit cell's collector strip came within
   0.16 um of the emitter's Metal1 and Metal2 (M1.b, M2.b). Vias on the
   0.24 um terminal strips of that cell take 0.76 by 0.20 um pads along the
   strip.

Multiplexer loads beside their trunks
   The multiplexer's loads were first placed by their near edge, not their
   centre, so each trunk via missed its resistor's terminal and the dummy
   loads' via pads came within 0.18 um of it (M1.b). They are now placed by
   their centre, as in the delay stage.

Derived nBuLay broke NBL.a at the inverters' tap
   The deck derives an nBuLay from every NWell, 1 um inside its edge, and
   adds the tap's own. Where the well ended 0.24 um past the ntap the two
   left a piece under 1 um wide. The inverters' NWell now reaches 1.24 um
   past the tap on every side, so that the tap's nBuLay lies inside the
   derived one.

Band output shorted to vcc
   The s3 output track ran at 5.0 um, where its via pad on the drain strip
   overlapped the pmos source bar, and lvs reported s3 and vcc shorted. The
   four output tracks now lie on the pmos, between 2.8 and 4.6 um.

Return jog too close to its own via pads
   The out return lines were moved from x = -+10.9 to -+11.5 um, clear of
   the banks' bottom plates, and a 0.3 um Metal4 jog took each one back to
   its multiplexer input. The jog's two via pads stood 0.6 um apart, which
   left a 0.2 um notch between them, and drc reported M4.b at both ends.
   The jog is now drawn as wide as the pads.

Via1 column ended on the edge of its Metal2
   The Via1 column along the bit 0 switch drain of the band bank was centred
   in its strip and left 0.01 um of Metal2 beyond the last via, where M2.c1
   asks 0.05 um at an endcap (drc of mring_bank). Every via column now keeps
   0.05 um of metal past its end vias.

Metal2 along the bank's switch drains coupled xp to xn
   Each switch drain strip of the band bank was doubled in Metal2 with vias
   over its whole length, under the s lines in Metal3. The extracted bank
   showed 2.11 fF between xp3 and xn3, and 33.3 fF a side in differential
   mode with every switch off, against 18.0 fF (p) and 20.0 fF (n) in the
   schematic (extracted bank and schematic, AC at 1 GHz, tt). The drain
   strips now meet Metal2 only under the bar from the bottom plate, which
   brought xp3 to xn3 to 1.10 fF and the off capacitance to 29.6 fF a side.

Long out return in the one-column ring
   The first ring layout stood the multiplexer and the three stages in one
   column, so out came back from the top of the last stage to the
   multiplexer inputs over about 260 um of Metal5. The extracted ring put
   41.6 fF a side on out against 13.8 fF on m and 15.0 fF on ph and q, and
   the highest band reached 4.258, 3.359 and 5.267 GHz at tt, slow and fast
   (ring bench of ``signoff run signoff/mring.toml`` on the extracted ring).
   The ring is now folded into two columns, with the second and third stages
   upside down beside the first, so that the out bank ends beside the
   multiplexer. ph turns over the top of the two columns, and ph_p steps
   between two tracks there to keep the same length as ph_n. out_n lands on
   the near multiplexer input and dips lower than out_p by as much as its
   Metal5 run is shorter. The extracted ring now carries 18.2 fF (p) and
   18.7 fF (n) on out and 17.3 fF a side on ph, and the highest band reaches
   4.462, 3.504 and 5.543 GHz (same run, extracted). The cell grew from
   13874 to 16554 um2.

The extracted ring in every bench overran CI's time
   With the ring's layout key in the whole design's configuration, every
   deck that holds the ring simulated Magic's extraction, whose 116 MOS
   fingers and 667 coupling capacitors cost about twice the schematic's in
   ring-only decks. The ring bench took 13 to 16 minutes a corner against 7
   to 8, the model bench 797 to 896 CPU s against 448 to 510, and the loop
   bench 6,474 CPU s at tt against 4,875, so the loops started 8 minutes
   later and the whole design's spec checks took 6,365 s, and the whole run
   2 h 01 min, past the 120 minutes that CI allows (CI run of bce63d9 on a
   clean clone). The whole design again simulates the ring's
   schematic with its estimated wire loads, which LVS leaves out, and the
   ring's own configuration signs off the drawn cell. The key waits for the
   loop bench's cut. In that run the settling run at slow also stopped on an
   empty array ("index 0 is out of bounds") after its first fitting run.
