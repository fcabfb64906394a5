* -----------------------------------------------------------------------------
* khoris.sp    KHORIS top level, analog blocks and logic boundary
* -----------------------------------------------------------------------------

.include "bias.sp"
.include "mring.sp"
.include "tune_dac.sp"
.include "level_up.sp"
.include "pulser.sp"
.include "cmos2cml.sp"
.include "cml2cmos.sp"
.include "refbuf.sp"
.include "dcdl.sp"
.include "dtc.sp"
.include "bbpd.sp"
.include "outbuf.sp"
.include "divider.sp"

* The logic's pins are the ports named l_*. Every output of the logic reaches
* the analog blocks through a kit inverter (the logic drives it inverted), and
* every input to the logic is read at a kit inverter's output.
.subckt khoris ref_in out_p out_n
+ l_clk l_q l_early l_late l_div
+ l_fine0 l_fine1 l_fine2 l_fine3 l_fine4 l_fine5 l_fine6 l_fine7 l_fine8
+ l_band0 l_band1 l_band2 l_band3
+ l_coarse0 l_coarse1 l_coarse2 l_coarse3
+ l_b0 l_b1 l_b2 l_u0 l_u1 l_u2 l_u3 l_u4 l_u5 l_u6
+ l_inj l_hold l_rst l_fast
+ p0 n1 n2 n3 n4 n5 vdd vcc vss

* ---- Reference and bias ------------------------------------------------------

Xrefbuf  ref_in ref_buf vdd vss refbuf
Xbias    nbias vcc vss bias
Xclkin   l_clk ref_buf vdd vss sg13g2_inv_1
XCw_ref  ref_buf vss cparasitic c=12f
* est. wire, refbuf to both delay lines and the logic clock pin
XCw_bias nbias vss cparasitic c=20f
* est. wire, bias line to every 2.5 V block

* ---- Injection branch --------------------------------------------------------

Xdcdl_i  ref_buf inj_c coarse0 coarse1 coarse2 coarse3 vdd vss dcdl
Xdtc_i   inj_c inj_f b0 b1 b2 u0 u1 u2 u3 u4 u5 u6 vdd vss dtc
Xc2c_i   inj_f ref_p ref_n nbias vdd vcc vss cmos2cml
XCw_rp   ref_p vss cparasitic c=8f
XCw_rn   ref_n vss cparasitic c=8f
* est. wire, injector to multiplexer and pulser

* ---- Detector branch, replica at mid codes -----------------------------------

Xdcdl_d  ref_buf det_c vss vss vss vdd vdd vss dcdl
Xdtc_d   det_c det_f vss vss vss vdd vdd vdd vdd vss vss vss vdd vss dtc
Xc2c_d   det_f rep_p rep_n nbias vdd vcc vss cmos2cml
XCw_dp   rep_p vss cparasitic c=8f
XCw_dn   rep_n vss cparasitic c=8f
* est. wire, equal to the injector's
Xc2m_d   rep_p rep_n det_clk nbias vdd vcc vss cml2cmos

* ---- Ring, tuning and output -------------------------------------------------

Xring    ring_p ring_n ph_p ph_n ref_p ref_n sel_p sel_n band0_h band1_h band2_h band3_h vtune nbias vcc vss mring
Xdac     vtune fine0_h fine1_h fine2_h fine3_h fine4_h fine5_h fine6_h fine7_h fine8_h fast_h nbias vcc vss tune_dac
Xout     ring_p ring_n out_p out_n nbias vcc vss outbuf
XCw_op   ring_p vss cparasitic c=10f
XCw_on   ring_n vss cparasitic c=10f
* est. wire, ring tap to output buffer and tap converter
XCw_pp   ph_p vss cparasitic c=6f
XCw_pn   ph_n vss cparasitic c=6f
* est. wire, ring phase to divider and pulser

* ---- Tap and detector --------------------------------------------------------

Xc2m_t   ring_p ring_n tap nbias vdd vcc vss cml2cmos
Xbbpd    det_clk tap q vdd vss bbpd
Xqin     l_q q vdd vss sg13g2_inv_1
XCw_tap  tap vss cparasitic c=4f
XCw_clk  det_clk vss cparasitic c=4f
* est. wire, converters to detector, kept equal

* ---- Divider and pulser ------------------------------------------------------

* The divider is clocked from ph, a quarter period ahead of the ring tap, so
* that mod changes well away from the tap edges that the pulser times.
Xdiv     ph_p ph_n mod_p mod_n div p0 n1 n2 n3 n4 n5 rst rst_h nbias vdd vcc vss divider
Xpulser  sel_p sel_n early late mod_p mod_n ph_p ph_n ring_p ring_n ref_p ref_n inj_h hold_h nbias vdd vcc vss pulser
Xdivin   l_div div vdd vss sg13g2_inv_1
Xearlyin l_early early vdd vss sg13g2_inv_1
Xlatein  l_late late vdd vss sg13g2_inv_1

* ---- Logic drivers, 1.2 V ----------------------------------------------------

Xdc0     coarse0 l_coarse0 vdd vss sg13g2_inv_1
Xdc1     coarse1 l_coarse1 vdd vss sg13g2_inv_1
Xdc2     coarse2 l_coarse2 vdd vss sg13g2_inv_1
Xdc3     coarse3 l_coarse3 vdd vss sg13g2_inv_1
Xdb0     b0 l_b0 vdd vss sg13g2_inv_1
Xdb1     b1 l_b1 vdd vss sg13g2_inv_1
Xdb2     b2 l_b2 vdd vss sg13g2_inv_1
Xdu0     u0 l_u0 vdd vss sg13g2_inv_1
Xdu1     u1 l_u1 vdd vss sg13g2_inv_1
Xdu2     u2 l_u2 vdd vss sg13g2_inv_1
Xdu3     u3 l_u3 vdd vss sg13g2_inv_1
Xdu4     u4 l_u4 vdd vss sg13g2_inv_1
Xdu5     u5 l_u5 vdd vss sg13g2_inv_1
Xdu6     u6 l_u6 vdd vss sg13g2_inv_1
Xdrst    rst l_rst vdd vss sg13g2_inv_1

* ---- Logic drivers into level_up --------------------------------------------

Xdf0     fine0_l l_fine0 vdd vss sg13g2_inv_1
Xdf1     fine1_l l_fine1 vdd vss sg13g2_inv_1
Xdf2     fine2_l l_fine2 vdd vss sg13g2_inv_1
Xdf3     fine3_l l_fine3 vdd vss sg13g2_inv_1
Xdf4     fine4_l l_fine4 vdd vss sg13g2_inv_1
Xdf5     fine5_l l_fine5 vdd vss sg13g2_inv_1
Xdf6     fine6_l l_fine6 vdd vss sg13g2_inv_1
Xdf7     fine7_l l_fine7 vdd vss sg13g2_inv_1
Xdf8     fine8_l l_fine8 vdd vss sg13g2_inv_1
Xdband0  band0_l l_band0 vdd vss sg13g2_inv_1
Xdband1  band1_l l_band1 vdd vss sg13g2_inv_1
Xdband2  band2_l l_band2 vdd vss sg13g2_inv_1
Xdband3  band3_l l_band3 vdd vss sg13g2_inv_1
Xdinj    inj_l l_inj vdd vss sg13g2_inv_1
Xdhold   hold_l l_hold vdd vss sg13g2_inv_1
Xdfast   fast_l l_fast vdd vss sg13g2_inv_1

Xuf0     fine0_l fine0_h vdd vcc vss level_up
Xuf1     fine1_l fine1_h vdd vcc vss level_up
Xuf2     fine2_l fine2_h vdd vcc vss level_up
Xuf3     fine3_l fine3_h vdd vcc vss level_up
Xuf4     fine4_l fine4_h vdd vcc vss level_up
Xuf5     fine5_l fine5_h vdd vcc vss level_up
Xuf6     fine6_l fine6_h vdd vcc vss level_up
Xuf7     fine7_l fine7_h vdd vcc vss level_up
Xuf8     fine8_l fine8_h vdd vcc vss level_up
Xub0     band0_l band0_h vdd vcc vss level_up
Xub1     band1_l band1_h vdd vcc vss level_up
Xub2     band2_l band2_h vdd vcc vss level_up
Xub3     band3_l band3_h vdd vcc vss level_up
Xuinj    inj_l inj_h vdd vcc vss level_up
Xuhold   hold_l hold_h vdd vcc vss level_up
Xufast   fast_l fast_h vdd vcc vss level_up
Xurst    rst rst_h vdd vcc vss level_up
.ends khoris
