* -----------------------------------------------------------------------------
* pulser.sp    behavioural injection window generator
* -----------------------------------------------------------------------------

.subckt pulser sel_p sel_n early late mod_p mod_n ph_p ph_n out_p out_n ref_p ref_n
+ inj_en hold nbias vdd vcc vss
.param timer_rate = 1e10
.param swing      = 0.4
.func high(x) {0.5*(1 + tanh(x))}

* ---- Inputs ------------------------------------------------------------------

Ainputs [%vd(mod_p mod_n) %vd(ph_p ph_n) %vd(ref_p ref_n)] [modulus phase ref] crossing
Acontrols [%vd(inj_en vss) %vd(hold vss)] [enable holding] control

Amodulus_bar modulus modulus_bar inverter
Aphase_bar   phase   phase_bar   inverter
Aref_bar     ref     ref_bar     inverter
Aholding_bar holding holding_bar inverter

* ---- Window opening ----------------------------------------------------------

* Armed once ph_p has been low during the last period of the count, so that
* the next rising ph_p, a quarter period before the replaced edge, opens sel.
Aarm_set [modulus phase_bar open_bar] arm_set conjunction
Aarm_reset [modulus_bar open] arm_reset disjunction
Aarmed arm_set arm_reset one NULL NULL armed armed_bar latch

Aopen_set [armed phase enable close_bar] open_set conjunction
Aopen open_set close one NULL NULL open open_bar latch

* ---- Window timer ------------------------------------------------------------

* Counts up while armed, from ph_p falling to ph_p rising, which is half a
* ring period in the last period of the count. It counts down at the same rate
* once sel is open, so it reaches zero half a period after the opening, T/4
* after the expected edge, without relying on ring edges inside the window.
Atimer_drive [armed open] [armed_level open_level] fast_analog
Btimer 0 timer I = 1e-12*(timer_rate*(v(armed_level) - v(open_level))
+ - (1 - v(armed_level))*(1 - v(open_level))*v(timer)/2e-12)
Ctimer timer 0 1p
Rtimer timer 0 100meg
Atimer [timer] [running] timer_level
Arunning_bar running running_bar inverter
Adone [open running_bar] done conjunction

* ---- Reference edge ----------------------------------------------------------

* seen records a high reference before the deadline. passed records ph_p
* falling while the window is open, which marks the injected edge leaving the
* multiplexer, since the window opens on a rising ph_p.
Adone_bar done done_bar inverter
Aseen_set [ref open done_bar] seen_set conjunction
Aseen seen_set open_bar one NULL NULL seen seen_bar latch

Apassed_set [seen phase_bar open] passed_set conjunction
Apassed passed_set open_bar one NULL NULL passed passed_bar latch

Aallowed [seen_bar passed] allowed disjunction
Aclose [done allowed] close conjunction
Aclose_bar close close_bar inverter

* ---- Hold --------------------------------------------------------------------

Ahold_set [holding released_bar] hold_set conjunction
Aheld hold_set released one NULL NULL held held_bar latch

Await_set [held ref_bar] wait_set conjunction
Awaiting wait_set held_bar one NULL NULL waiting waiting_bar latch

Arelease_set [waiting ref phase_bar] release_set conjunction
Arelease_reset [holding_bar waiting_bar] release_reset conjunction
Areleased release_set release_reset one NULL NULL released released_bar latch

* ---- Window miss flags -------------------------------------------------------

* early takes the reference as sel opens and late the missing reference as it
* closes. Each is held until the same point of the next window.
Aearly ref open NULL NULL early_flag early_flag_bar register
Alate seen_bar open_bar NULL NULL late_flag late_flag_bar register

Aflags [early_flag late_flag] [early_level late_level] flag_analog
Bearly early vss V = v(vdd,vss)*v(early_level)
Blate  late  vss V = v(vdd,vss)*v(late_level)

* ---- sel output --------------------------------------------------------------

Aselect [open held] select disjunction
Aselect_out [select] [select_level] sel_analog
Btail  tail  0   V = swing*high((v(nbias,vss) - 0.7)/0.05)
Bsel_p sel_p vss V = v(vcc,vss) - v(tail)*(1 - v(select_level))
Bsel_n sel_n vss V = v(vcc,vss) - v(tail)*v(select_level)

* ---- Logic models ------------------------------------------------------------

Aone one pullup
.model pullup      d_pullup(load=1e-15)
.model crossing    adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model control     adc_bridge(in_low=1.25 in_high=1.25 rise_delay=1e-12 fall_delay=1e-12)
.model timer_level adc_bridge(in_low=0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model fast_analog dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1e-15
+ t_rise=1e-12 t_fall=1e-12)
.model flag_analog dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1e-15
+ t_rise=37.5e-12 t_fall=37.5e-12)
.model sel_analog  dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1e-15
+ t_rise=18.75e-12 t_fall=18.75e-12)
.model inverter    d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model conjunction d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model disjunction d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model latch       d_srlatch(sr_delay=1e-12 enable_delay=1e-12 set_delay=1e-12
+ reset_delay=1e-12 ic=0 sr_load=1e-15 enable_load=1e-15 set_load=1e-15
+ reset_load=1e-15 rise_delay=1e-12 fall_delay=1e-12)
.model register    d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ ic=0 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15
+ rise_delay=1e-12 fall_delay=1e-12)
.ends pulser
