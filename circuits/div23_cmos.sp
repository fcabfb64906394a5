* -----------------------------------------------------------------------------
* div23_cmos.sp    2/3 divider cell with true single-phase clocked latches
* -----------------------------------------------------------------------------
* Every clocked transistor sits next to the node that it isolates, so that a
* stack's inner nodes cannot share charge onto a node that is holding. At the
* supply end, the clocked pmos of the first stage lets x1 rise by about 0.6 V
* while in is high, and the swallow is lost.

.subckt div23_cmos in out modin modout p rst vdd vss

* ---- Prescaler flip-flop, rising edge of in -----------------------------------
* Next out is NOR(out, s and p), built into the first stage, so out stays low
* for one more input period once a cycle.
XM1    pa1     out     vdd     vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1 ad=0.510p as=0.510p pd=3.68u ps=3.68u  $ three in series
XM2    pa2     s       pa1     vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1 ad=0.510p as=0.510p pd=3.68u ps=3.68u
XM3    pa2     p       pa1     vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1 ad=0.510p as=0.510p pd=3.68u ps=3.68u
XM4    x1      in      pa2     vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1 ad=0.510p as=0.510p pd=3.68u ps=3.68u
XM5    x1      out     vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM6    x1      s       na1     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM7    na1     p       vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM8    y1      in      vdd     vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1 ad=0.510p as=0.510p pd=3.68u ps=3.68u
XM9    y1      x1      na2     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
XM10   na2     in      vss     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
XM11   out     y1      vdd     vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=1 ad=2.040p as=2.040p pd=12.68u ps=12.68u  $ next cell clock, in the modulus loop
XM12   out     in      na3     vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u  $ light clock load for the converter
XM13   na3     y1      vss     vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u

* ---- Reset inverted -----------------------------------------------------------
XM35   rst_b   rst     vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u  $ three 0.5 to 1 um pmos gates
XM36   rst_b   rst     vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u

* ---- Prescaler reset ----------------------------------------------------------
* Reset clears out whichever level in stands at. With in low the nmos holds the
* floating output. With in high x1 floats, and leakage takes it high when p is
* low, so reset clears x1 through the clocked foot below and sets y1, and out
* falls through its own stack without a fight.
XM14   out     rst     vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u  $ holds only while in stands low
XM37   x1      rst     nd1     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM31   y1      rst_b   vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u  $ y1 floats once x1 is low

* ---- Modulus latch, open while in is low --------------------------------------
* modout is modin and out, settled before the rising edge of in that samples
* it. The previous cell therefore reads it a whole period of in early.
XM15   pb1     modin   vdd     vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=1 ad=0.850p as=0.850p pd=5.68u ps=5.68u  $ fast rise of x3, modout falls two stages after in
XM16   pb1     out     vdd     vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=1 ad=0.850p as=0.850p pd=5.68u ps=5.68u
XM17   x3      in      pb1     vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=1 ad=0.850p as=0.850p pd=5.68u ps=5.68u
XM18   x3      modin   nb1     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u  $ fast fall once out rises
XM19   nb1     out     vss     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
XM20   pb2     x3      vdd     vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1 ad=1.360p as=1.360p pd=8.68u ps=8.68u  $ two in series, modulus loop to cell 0
XM21   modout  in      pb2     vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1 ad=1.360p as=1.360p pd=8.68u ps=8.68u
XM22   modout  x3      vss     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u

* ---- Modulus reset ------------------------------------------------------------
* Reset sets modout only while in stands high, as the clock of the first cell
* does when the ring stands low. There modout holds a 1 from before the edge
* that ends a chain period, and the devices act only on nodes that the latch
* leaves floating. With in low, modout follows modin and the cleared out to 0.
XM32   x3      rst     nd1     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XM33   nd1     in      vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u  $ clocked foot of both reset clears
XM34   modout  rst_b   pb2     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u  $ beside the clocked pmos, off in use

* ---- Swallow latch, open while in is high -------------------------------------
XM24   x4      modout  vdd     vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ internal, two gates each
XM25   x4      in      nc1     vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM26   nc1     modout  vss     vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM27   s       x4      vdd     vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM28   s       in      nc2     vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM29   nc2     x4      vss     vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---- Swallow reset ------------------------------------------------------------
* Reset sets s, so that a cell whose clock stands low swallows on its first
* edge after the restart, as it does after the edge that ends a chain period.
XM30   s       rst_b   vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u

* ---- Estimated wire capacitance -----------------------------------------------
XCw1   out     vss     cparasitic    c=2f
XCw2   modout  vss     cparasitic    c=2f

.ends div23_cmos
