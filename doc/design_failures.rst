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

2. Logic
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
