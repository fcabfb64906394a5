* -----------------------------------------------------------------------------
* pulser.sp    injection select pulse and window-miss latches
* -----------------------------------------------------------------------------

.subckt pulser sel_p sel_n early late mod_p mod_n ph_p ph_n out_p out_n ref_p ref_n
+ inj_en hold nbias vdd vcc vss

* ---- Ring edge delay ----------------------------------------------------------
* Two stages with rhigh loads, whose negative temperature coefficient offsets
* the slower transistors at the hot corner. The smaller n-side loads open sel
* sooner after out falls than they close it after out rises, so the window is
* 17 to 36 ps wider than half a period. sel opens 86 to 114 ps before the
* expected edge and closes 59 to 110 ps after it over the corners. The second
* stage sits 0.12 V below vcc, so mod_n, with its larger swing, can be
* compared against it directly.
XQd1   d1_n   out_p  td1    vss    npn13G2 Nx=1
XQd2   d1_p   out_n  td1    vss    npn13G2 Nx=1
XRd1   vcc    d1_p   vss    rhigh w=0.5u l=1.3u  $ 0.19 V at 50 uA
XRd2   vcc    d1_n   vss    rhigh w=0.5u l=0.7u  $ 0.11 V
XMtd1  td1    nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 50 uA
XQd3   od_n   d1_p   td2    vss    npn13G2 Nx=1
XQd4   od_p   d1_n   td2    vss    npn13G2 Nx=1
XRdc   vcc    vd     vss    rppd w=0.5u l=2.1u  $ 0.12 V common-mode drop
XRd3   vd     od_p   vss    rhigh w=0.5u l=0.75u  $ 0.24 V at 0.1 mA
XRd4   vd     od_n   vss    rhigh w=0.5u l=0.5u  $ 0.17 V
XMtd2  td2    nbias  vss    vss    sg13_hv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ 0.1 mA
XCw1   od_p   vss    cparasitic c=3f
XCw2   od_n   vss    cparasitic c=3f
* estimated wire capacitance

* ---- Select gate --------------------------------------------------------------
* hold above vdd steers the tail to the reference pair, which holds sel open
* while ref is low. Otherwise sel opens while mod is high and the delayed ring
* edge is low. The pmos closes sel while inj_en is low. mod must come from a
* divider cell clocked by ph, so its edges fall a quarter period away from the
* delayed out edges. sel does not use ph.
XMsa   ea     vdd    ts     vss    sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMsb   eb     hold   ts     vss    sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XQs1   sel_p  mod_n  ea     vss    npn13G2 Nx=1
XQs2   sel_p  od_p   ea     vss    npn13G2 Nx=1
XQs3   sel_n  od_n   ea     vss    npn13G2 Nx=1
XMsi   ea     inj_en sel_p  vcc    sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQs4   sel_p  ref_p  eb     vss    npn13G2 Nx=1
XQs5   sel_n  ref_n  eb     vss    npn13G2 Nx=1
XRs1   vcc    sel_p  vss    rppd w=0.5u l=2u  $ 0.35 V at 0.3 mA
XRs2   vcc    sel_n  vss    rppd w=0.5u l=2u
XMts   ts     nbias  vss    vss    sg13_hv_nmos w=24u l=1u ng=3 ad=5.44p as=5.44p pd=33.4u ps=33.4u  $ 0.3 mA
XCw3   sel_p  vss    cparasitic c=10f
XCw4   sel_n  vss    cparasitic c=10f
* estimated wire capacitance, sel to the multiplexer

* ---- sel edge load -----------------------------------------------------------
* The RC sets sel's edge rate, and with it the open and close times above.
XRw1   sel_p  wb_p   vss    rppd w=0.5u l=4.5u  $ 2.5 kohm
XRw2   sel_n  wb_n   vss    rppd w=0.5u l=4.5u
XCd1   wb_p   vss    cap_cmim w=1.8u l=1.8u  $ 5 fF
XCd2   wb_n   vss    cap_cmim w=1.8u l=1.8u

* ---- Latch clock levels -------------------------------------------------------
* Every latch clock pair compares emitter followers of three signals. ph sits
* highest, mod 0.15 V lower through its buffer, and the late delay 0.27 V
* lower, so each pair makes an AND of two conditions without a gate delay.
* ph times the early flag because its rising edge comes a quarter period before
* the expected edge at every corner. Its falling edge follows the injected edge
* and times nothing here.
XRp1   ph_p   pb_p   vss    rppd w=0.5u l=5u  $ 2.8 kohm
XRp2   ph_n   pb_n   vss    rppd w=0.5u l=5u
XCp1   pb_p   vss    cap_cmim w=2.2u l=2.2u  $ 7 fF, sets the early sample
XCp2   pb_n   vss    cap_cmim w=2.2u l=2.2u
XQp1   vcc    pb_p   pf_p   vss    npn13G2 Nx=1
XQp2   vcc    pb_n   pf_n   vss    npn13G2 Nx=1
XMp1   pf_p   nbias  vss    vss    sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 12 uA, a dummy that balances the ring's ph load
XMp2   pf_n   nbias  vss    vss    sg13_hv_nmos w=12u l=1u ng=2 ad=2.04p as=4.08p pd=12.7u ps=25.4u  $ 0.15 mA, so the falling edge that samples is not slew-bound

* mod is high at vcc and mb low at vcc - 0.55 V, so a pair on mod itself
* would sit with its collector junction 0.6 V forward, outside the kit
* model's range of vce. Followers lower the bases by a vbe first.
XQg3   vcc    mod_p  gm_p   vss    npn13G2 Nx=1
XQg4   vcc    mod_n  gm_n   vss    npn13G2 Nx=1
XMg1   gm_p   nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 50 uA
XMg2   gm_n   nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQg1   mb_n   gm_p   tmb    vss    npn13G2 Nx=1
XQg2   mb_p   gm_n   tmb    vss    npn13G2 Nx=1
XRgc   vcc    vmb    vss    rppd w=0.5u l=5.5u  $ 0.15 V common-mode drop
XRg1   vmb    mb_p   vss    rppd w=0.5u l=15u  $ 0.4 V at 50 uA
XRg2   vmb    mb_n   vss    rppd w=0.5u l=15u
XMtg   tmb    nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 50 uA, mod edges are far from every sample
XQm1   vcc    mb_p   mf_p   vss    npn13G2 Nx=1
XQm2   vcc    mb_n   mf_n   vss    npn13G2 Nx=1
XMm1   mf_p   nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 50 uA
XMm2   mf_n   nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCw7   pf_n   vss    cparasitic c=3f
XCw8   mf_p   vss    cparasitic c=3f
XCw9   mf_n   vss    cparasitic c=3f
* estimated wire capacitance, clock lines to the latches

* ---- Late delay ---------------------------------------------------------------
* Two stages from out with RC loads put the late sample about 70 ps after the
* expected edge. They hang on out, not on the ring edge delay, whose high-ohmic
* nodes would slow sel.
XQl1   dl_n   out_p  tdl    vss    npn13G2 Nx=1
XQl2   dl_p   out_n  tdl    vss    npn13G2 Nx=1
XRl1   vcc    dl_p   vss    rhigh w=0.5u l=0.65u  $ 0.22 V at 0.1 mA
XRl2   vcc    dl_n   vss    rhigh w=0.5u l=0.65u
XCl1   dl_p   vss    cap_cmim w=3.45u l=3.45u  $ 18 fF
XCl2   dl_n   vss    cap_cmim w=3.45u l=3.45u
XMtl   tdl    nbias  vss    vss    sg13_hv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ 0.1 mA
XQl3   dm_n   dl_p   tdm    vss    npn13G2 Nx=1
XQl4   dm_p   dl_n   tdm    vss    npn13G2 Nx=1
XRlc   vcc    vdm    vss    rppd w=0.5u l=5u  $ 0.27 V common-mode drop
XRl3   vdm    dm_p   vss    rhigh w=0.5u l=0.65u
XRl4   vdm    dm_n   vss    rhigh w=0.5u l=0.65u
XCl3   dm_p   vss    cap_cmim w=3.45u l=3.45u
XCl4   dm_n   vss    cap_cmim w=3.45u l=3.45u
XMtm   tdm    nbias  vss    vss    sg13_hv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ 0.1 mA
XQf1   vcc    dm_p   lf_p   vss    npn13G2 Nx=1
XQf2   vcc    dm_n   lf_n   vss    npn13G2 Nx=1
XMf1   lf_p   nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 50 uA
XMf2   lf_n   nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCw5   lf_p   vss    cparasitic c=2f
XCw6   lf_n   vss    cparasitic c=2f
* estimated wire capacitance, clock lines to the late latch

* ---- Early master, holds while mod and ph are high ---------------------------
XQa1   aa     pf_n   ta     vss    npn13G2 Nx=1
XQa7   aa     mf_n   ta     vss    npn13G2 Nx=1
XQa2   ha     mf_p   ta     vss    npn13G2 Nx=1
XQa3   em_n   ref_p  aa     vss    npn13G2 Nx=1
XQa4   em_p   ref_n  aa     vss    npn13G2 Nx=1
XQa5   em_n   em_p   ha     vss    npn13G2 Nx=1
XQa6   em_p   em_n   ha     vss    npn13G2 Nx=1
XRa1   vcc    em_p   vss    rppd w=0.5u l=3u  $ 0.34 V at 0.2 mA
XRa2   vcc    em_n   vss    rppd w=0.5u l=3u
XMta   ta     nbias  vss    vss    sg13_hv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u  $ 0.2 mA, for a short setup time

* ---- Early slave, open while mod and ph are high -----------------------------
* The pmos holds the slave and the late latch while inj_en is low, so the
* flags keep their last values outside injection.
XQb3   ab     mf_p   tb     vss    npn13G2 Nx=1
XQb4   hb     pf_n   tb     vss    npn13G2 Nx=1
XQb5   hb     mf_n   tb     vss    npn13G2 Nx=1
XQb6   e_n    em_p   ab     vss    npn13G2 Nx=1
XQb7   e_p    em_n   ab     vss    npn13G2 Nx=1
XQb8   e_n    e_p    hb     vss    npn13G2 Nx=1
XQb9   e_p    e_n    hb     vss    npn13G2 Nx=1
XMib   tb     inj_en hb     vcc    sg13_hv_pmos w=24u l=0.4u ng=2 ad=4.08p as=8.16p pd=24.7u ps=49.4u  $ below 0.1 V at 0.1 mA, under the 0.15 V step to mf_p
XRe1   vcc    e_p    vss    rppd w=0.5u l=6u
XRe2   vcc    e_n    vss    rppd w=0.5u l=6u
XMte   tb     nbias  vss    vss    sg13_hv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ 0.1 mA

* ---- Late latch, open while mod is high and the late delay low ---------------
XQc1   ac     lf_n   tc     vss    npn13G2 Nx=1
XQc2   hc     lf_p   tc     vss    npn13G2 Nx=1
XQc7   hc     mf_n   tc     vss    npn13G2 Nx=1
XQc3   l_p    ref_p  ac     vss    npn13G2 Nx=1
XQc4   l_n    ref_n  ac     vss    npn13G2 Nx=1
XQc5   l_p    l_n    hc     vss    npn13G2 Nx=1
XQc6   l_n    l_p    hc     vss    npn13G2 Nx=1
XMic   tc     inj_en hc     vcc    sg13_hv_pmos w=24u l=0.4u ng=2 ad=4.08p as=8.16p pd=24.7u ps=49.4u
XRc1   vcc    l_p    vss    rppd w=0.5u l=3u
XRc2   vcc    l_n    vss    rppd w=0.5u l=3u
XMtc   tc     nbias  vss    vss    sg13_hv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u  $ 0.2 mA

* ---- Flags to 1.2 V ----------------------------------------------------------
* The mirrored current lifts xe or xl to vcc against a small sink. An hv
* inverter on vdd takes the full 2.5 V swing at its gate and drives the 1.2 V
* flag. The pmos diode holds ce a vgs below vcc, which leaves no room for a
* pair on the latch outputs themselves, so followers lower them by a vbe.
XQo5   vcc    e_n    fe_n   vss    npn13G2 Nx=1
XQo6   vcc    e_p    fe_p   vss    npn13G2 Nx=1
XMo13  fe_n   nbias  vss    vss    sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 25 uA
XMo14  fe_p   nbias  vss    vss    sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQo1   ce     fe_n   to1    vss    npn13G2 Nx=1
XQo2   vcc    fe_p   to1    vss    npn13G2 Nx=1
XMo1   to1    nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 50 uA
XMo2   ce     ce     vcc    vcc    sg13_hv_pmos w=16u l=0.4u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u  $ wide, for a small vgs
XMo3   xe     ce     vcc    vcc    sg13_hv_pmos w=16u l=0.4u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
XMo4   xe     nbias  vss    vss    sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 25 uA sink, flag settles within 2 ns
XMo5   early  xe     vss    vss    sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMo6   early  xe     vdd    vdd    sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

XQo7   vcc    l_n    fl_n   vss    npn13G2 Nx=1
XQo8   vcc    l_p    fl_p   vss    npn13G2 Nx=1
XMo15  fl_n   nbias  vss    vss    sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 25 uA
XMo16  fl_p   nbias  vss    vss    sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQo3   cl     fl_n   to2    vss    npn13G2 Nx=1
XQo4   vcc    fl_p   to2    vss    npn13G2 Nx=1
XMo7   to2    nbias  vss    vss    sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 50 uA
XMo8   cl     cl     vcc    vcc    sg13_hv_pmos w=16u l=0.4u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
XMo9   xl     cl     vcc    vcc    sg13_hv_pmos w=16u l=0.4u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
XMo10  xl     nbias  vss    vss    sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 25 uA sink
XMo11  late   xl     vss    vss    sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMo12  late   xl     vdd    vdd    sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends pulser
