===============================================================================
KHORIS integer-N MDLL datasheet
===============================================================================

1. Design
===============================================================================

KHORIS multiplies a 100 MHz reference by N = 16 to 32 to clock the transmitter
of a multi-rate serial link on IHP SG13G2. It is a multiplying DLL: a CML ring
of npn13G2 stages closes through a 2:1 multiplexer, and once every reference
cycle the multiplexer passes the reference edge in place of the ring edge.
Ring noise therefore accumulates over one reference period only.

A bang-bang detector (bbpd) compares the free-running ring edge at the
multiplexer's ring input, taken through a CML-to-CMOS converter, with a
replica of the injected reference edge. The replica branch holds a copy of
every block of the injection branch (dcdl and dtc at mid codes, cmos2cml and
a converter equal to the tap's), so converter delays cancel. The decision
drives a digital integrator of 9 integer and 6 fractional bits with a
first-order delta-sigma modulator on the fraction. Its code tunes the ring
through level shifters, a 9-bit current DAC with a 7 MHz RC filter, and a
cross-coupled pair in each delay stage whose tail the DAC sets. A 4-bit band
code switches MIM capacitor banks on the stage outputs.

The ring, the first 2/3 divider cell, the pulser and the output buffer run
from VCC = 2.5 V. The delay lines, detector, later divider cells and logic
run from VDD = 1.2 V.

2. Operation
===============================================================================

After reset the logic loads its preset band, fine and trim codes. In ALIGN it
holds sel open, so the ring stands still while the reference is low, and
pulses the divider reset. The next rising reference edge starts the ring and
the divider together, and injection runs at full rate from then on. Each
m = 1 decision moves the integrator by its gain, which is 1 LSB in the loop
bench. The pulser opens sel about 100 ps before the expected ring edge, from
the first divider cell's modulus output retimed by the ring phase, and closes
it once the reference edge has passed. Its early and late latches flag a
reference edge outside that window.

The band search, fine search, gear shifting, lock detection, offset
calibration, self-test and register block are later work. The logic holds
their states' place in its state codes.

3. Blocks
===============================================================================

The table lists each leaf block with its device count and whether its
architecture budget was met at the typical corner on the schematic. Block
figures come from the block benches named, at tt unless a corner is given.

BLOCK_TABLE

4. Results
===============================================================================

RESULTS_TABLE

5. Verification
===============================================================================

``signoff run signoff/khoris.toml`` runs every bench at the tt, slow and fast
corners. Figures that are not met yet, and parts not built yet, are listed in
``signoff/pending`` with their reasons. The project's own tests run with
``make test``: the measurement code against known-answer waveforms, the logic
in Icarus against a scoreboard, and the logic through d_cosim in ngspice.
