* KHORIS control logic through d_cosim
* -----------------------------------------------------------------------------
* cosim_smoke.sp    khoris_ctrl in ngspice through d_cosim
* -----------------------------------------------------------------------------

* The run folder must hold khoris_cosim.vvp, built with FINE_PRESET=300,
* BAND_PRESET=5, COARSE_PRESET=11, TRIM_FINE_PRESET=45, GAIN_SHIFT=2
* and RESET_CYCLES=4.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.temp 27

vdd vdd 0 {vdd}

* ---- Inputs ------------------------------------------------------------------

* reference through a 50 ohm source and a kit buffer
vref   ref_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rref   ref_source ref_in 50
xref   ref ref_in vdd 0 sg13g2_buf_1
cref   ref 0 5f

* reset released between reference edges, no window miss, and a detector
* that reads fast at every falling edge 10 ns + k * 20 ns, slow between
vreset reset_n 0 pwl(0 0 42.3n 0 42.35n {vdd})
vbbpd  bbpd_q  0 pulse(0 {vdd} 5.1n 50p 50p 9.9n 20n)
vearly early   0 0
vlate  late    0 0
vdiv   div     0 0

* ---- Logic -------------------------------------------------------------------

asense [ref reset_n bbpd_q early late div]
+      [d_ref d_reset_n d_bbpd_q d_early d_late d_div] sense_bridge

actrl  [d_ref d_reset_n d_bbpd_q d_early d_late d_div]
+      [d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+       d_band3 d_band2 d_band1 d_band0 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+       d_dtc_b2 d_dtc_b1 d_dtc_b0
+       d_dtc_u6 d_dtc_u5 d_dtc_u4 d_dtc_u3 d_dtc_u2 d_dtc_u1 d_dtc_u0
+       d_fast_settle d_inj_en d_hold d_div_rst d_state3 d_state2 d_state1 d_state0] khoris

aout   [d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+       d_band3 d_band2 d_band1 d_band0 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+       d_dtc_b2 d_dtc_b1 d_dtc_b0
+       d_dtc_u6 d_dtc_u5 d_dtc_u4 d_dtc_u3 d_dtc_u2 d_dtc_u1 d_dtc_u0
+       d_fast_settle d_inj_en d_hold d_div_rst d_state3 d_state2 d_state1 d_state0]
+      [fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+       band3 band2 band1 band0 coarse3 coarse2 coarse1 coarse0
+       dtc_b2 dtc_b1 dtc_b0
+       dtc_u6 dtc_u5 dtc_u4 dtc_u3 dtc_u2 dtc_u1 dtc_u0
+       fast_settle inj_en hold div_rst state3 state2 state1 state0] code_bridge

* The bridge delays are set here because XSPICE defaults to 1 ns.
.model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model khoris       d_cosim    simulation="ivlng" delay=100p
+                              sim_args=["khoris_cosim.vvp" "+ctrl_log+smoke_ctrl.log"]
.model code_bridge  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                              input_load=1f t_rise=50p t_fall=50p

* ---- Kit buffer on inj_en ----------------------------------------------------

xinj   inj_en_buffered inj_en vdd 0 sg13g2_buf_1
cinj   inj_en_buffered 0 10f

* ---- Run ---------------------------------------------------------------------

.control
tran 5p 250n 0 20p
let fine_code   = 256*(v(fine8) gt 0.6) + 128*(v(fine7) gt 0.6) + 64*(v(fine6) gt 0.6)
+               + 32*(v(fine5) gt 0.6) + 16*(v(fine4) gt 0.6) + 8*(v(fine3) gt 0.6)
+               + 4*(v(fine2) gt 0.6) + 2*(v(fine1) gt 0.6) + (v(fine0) gt 0.6)
let band_code   = 8*(v(band3) gt 0.6) + 4*(v(band2) gt 0.6) + 2*(v(band1) gt 0.6) + (v(band0) gt 0.6)
let coarse_code = 8*(v(coarse3) gt 0.6) + 4*(v(coarse2) gt 0.6) + 2*(v(coarse1) gt 0.6)
+               + (v(coarse0) gt 0.6)
let dtc_b_code  = 4*(v(dtc_b2) gt 0.6) + 2*(v(dtc_b1) gt 0.6) + (v(dtc_b0) gt 0.6)
let dtc_u_code  = 64*(v(dtc_u6) gt 0.6) + 32*(v(dtc_u5) gt 0.6) + 16*(v(dtc_u4) gt 0.6)
+               + 8*(v(dtc_u3) gt 0.6) + 4*(v(dtc_u2) gt 0.6) + 2*(v(dtc_u1) gt 0.6)
+               + (v(dtc_u0) gt 0.6)
let state_code  = 8*(v(state3) gt 0.6) + 4*(v(state2) gt 0.6) + 2*(v(state1) gt 0.6)
+               + (v(state0) gt 0.6)
meas tran fine_reset   find fine_code   at=30n
meas tran fine_preset  find fine_code   at=90n
meas tran fine_end     find fine_code   at=249n
meas tran band_end     find band_code   at=249n
meas tran coarse_end   find coarse_code at=249n
meas tran dtc_b_end    find dtc_b_code  at=249n
meas tran dtc_u_end    find dtc_u_code  at=249n
meas tran state_reset  find state_code  at=30n
meas tran state_align  find state_code  at=100n
meas tran state_gear   find state_code  at=190n
meas tran state_end    find state_code  at=249n
meas tran hold_reset   find v(hold)     at=30n
meas tran hold_count   find v(hold)     at=90n
meas tran div_reset    find v(div_rst)  at=30n
meas tran div_count    find v(div_rst)  at=90n
meas tran inj_en_reset find v(inj_en_buffered) at=30n
meas tran inj_en_end   find v(inj_en_buffered) at=249n
meas tran ref_edge10   when v(ref)=0.6 rise=10
meas tran ref_edge11   when v(ref)=0.6 rise=11
meas tran ref_fall11   when v(ref)=0.6 fall=11
meas tran hold_restart find v(hold)     when v(ref)=0.6 rise=11
meas tran div_restart  find v(div_rst)  when v(ref)=0.6 rise=11
meas tran hold_fall    when v(hold)=0.6 fall=1
meas tran div_rst_fall when v(div_rst)=0.6 fall=1
meas tran inj_en_rise  when v(inj_en_buffered)=0.6 rise=1
meas tran hold_start   when v(hold)=0.6 rise=1
meas tran div_start    when v(div_rst)=0.6 rise=1
meas tran hold_low_min min v(hold)      from=1n to=110n
meas tran div_low_min  min v(div_rst)   from=1n to=105n
.endc

.end
