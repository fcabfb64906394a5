===============================================================================
KHORIS block interfaces
===============================================================================

1. Conventions
===============================================================================

Every block is one ``.subckt`` of the same name in ``circuits/NAME.sp``. The
supplies are ``vcc`` (2.5 V), ``vdd`` (1.2 V) and ``vss`` (0 V). CML signals
are differential pairs ``NAME_p``/``NAME_n`` with a single-ended swing of
300 to 400 mV below ``vcc``. Logic levels are full-rail CMOS of the supply
named with the port (``vdd`` for 1.2 V codes, ``vcc`` for codes after
``level_up``).

Every 2.5 V block takes its tail currents from ``nbias``. The node is the gate
and drain of a diode-connected ``sg13_hv_nmos`` (w=40u l=1u ng=4) in ``bias``
that carries 0.5 mA. A block that needs a current I mirrors it with an
``sg13_hv_nmos`` of l=1u and w = 40u * I / 0.5 mA, with fingers of at most
10 um.

Higher ``band`` and ``fine`` codes give a higher ring frequency. Higher
``dcdl`` and ``dtc`` codes give a longer delay.

2. Ports
===============================================================================

The table lists each block's ports in the order of its ``.subckt`` line.

============  ===============================================================
block         ports
============  ===============================================================
bias          nbias vcc vss
mring         out_p out_n ph_p ph_n ref_p ref_n sel_p sel_n b0 b1 b2 b3 vtune
              nbias vcc vss
tune_dac      vtune f0 f1 f2 f3 f4 f5 f6 f7 f8 fast nbias vcc vss
level_up      in out vdd vcc vss
cmos2cml      in out_p out_n nbias vdd vcc vss
cml2cmos      in_p in_n out nbias vdd vcc vss
refbuf        in out vdd vss
dcdl          in out c0 c1 c2 c3 vdd vss
dtc           in out b0 b1 b2 u0 u1 u2 u3 u4 u5 u6 vdd vss
bbpd          clk d q vdd vss
outbuf        in_p in_n out_p out_n nbias vcc vss
============  ===============================================================

``div23_cml``, ``div23_cmos``, the chain ``divider`` and ``pulser`` are
described with the divider in section 3.

``serializer_load`` (``near_p near_n far_p far_n vss``) is no product block.
It holds the serializer's clock input, 60 fF a side behind 200 um of wire,
and both the output buffer's bench and the whole loop place it on ``out``.

Signals of ``mring``:

- ``out_p``/``out_n`` is the ring edge that arrives at the multiplexer's ring
  input. A rising ``out_p`` is the edge that an injection replaces. It drives
  ``div23_cml``, ``outbuf`` and the tap ``cml2cmos``.
- ``ph_p``/``ph_n`` is the output of the first delay stage, a quarter period
  ahead of ``out``, for the pulser.
- ``sel_p`` above ``sel_n`` selects ``ref`` into the ring.

``dtc`` holds 63 capacitor units. ``b0``, ``b1`` and ``b2`` switch 1, 2 and 4
units, and ``u0`` to ``u6`` switch eight units each, as a thermometer code.

``bbpd`` samples ``d`` (the tap) on the rising edge of ``clk`` (the replica
reference) and holds ``q`` until the next rising edge. ``q`` high means that
the ring edge came before the reference edge.
