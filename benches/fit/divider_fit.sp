* -----------------------------------------------------------------------------
* divider_fit.sp    behavioural divider chain, fitted at the corner
* -----------------------------------------------------------------------------

* The loop bench fits clock_delay and swing at its corner, so the defaults
* only start the fit.

.subckt divider_fit in_p in_n mod_p mod_n div p0 n1 n2 n3 n4 n5 rst rst_hv nbias
+ vdd vcc vss params: swing=0.4 clock_delay=10e-12
.func high(x) {0.5*(1 + tanh(x))}

* The state is the count plus one. Reset sets it to 1, and it reaches N after
* input edge N - 1. mod is that state registered, high for the last input
* period, and the next rising edge, the one that the injection replaces, sets
* the state back to 1.

* ---- Inputs ------------------------------------------------------------------

* Logic pins are read at half their nominal supply.
Aclock [%vd(in_p in_n)] [clock] crossing
Alow_pins [%vd(rst vss) %vd(n1 vss) %vd(n2 vss) %vd(n3 vss) %vd(n4 vss) %vd(n5 vss)]
+ [reset_low ratio1 ratio2 ratio3 ratio4 ratio5] low_level
Ahigh_pins [%vd(rst_hv vss) %vd(p0 vss)] [reset_high ratio0] high_level
Areset [reset_low reset_high] reset disjunction

* ---- Next count --------------------------------------------------------------

Aincrement0 count0 increment0 inverter
Aincrement1 [count0 count1] increment1 exclusive
Acarry2 [count0 count1] carry2 conjunction
Aincrement2 [carry2 count2] increment2 exclusive
Acarry3 [count0 count1 count2] carry3 conjunction
Aincrement3 [carry3 count3] increment3 exclusive
Acarry4 [count0 count1 count2 count3] carry4 conjunction
Aincrement4 [carry4 count4] increment4 exclusive
Acarry5 [count0 count1 count2 count3 count4] carry5 conjunction
Aincrement5 [carry5 count5] increment5 exclusive

Anext0 [increment0 last] next0 disjunction
Anext1 [increment1 last_bar] next1 conjunction
Anext2 [increment2 last_bar] next2 conjunction
Anext3 [increment3 last_bar] next3 conjunction
Anext4 [increment4 last_bar] next4 conjunction
Anext5 [increment5 last_bar] next5 conjunction

* ---- Decodes -----------------------------------------------------------------

* Next count equal to N
Aend0 [increment0 ratio0] end0 equality
Aend1 [increment1 ratio1] end1 equality
Aend2 [increment2 ratio2] end2 equality
Aend3 [increment3 ratio3] end3 equality
Aend4 [increment4 ratio4] end4 equality
Aend5 [increment5 ratio5] end5 equality
Aend [end0 end1 end2 end3 end4 end5 last_bar] last_next conjunction

* Next count equal to N/2, rounded down
Amiddle0 [increment0 ratio1] middle0 equality
Amiddle1 [increment1 ratio2] middle1 equality
Amiddle2 [increment2 ratio3] middle2 equality
Amiddle3 [increment3 ratio4] middle3 equality
Amiddle4 [increment4 ratio5] middle4 equality
Amiddle5 increment5 middle5 inverter
Amiddle [middle0 middle1 middle2 middle3 middle4 middle5] middle conjunction

* ---- Registers ---------------------------------------------------------------

Acount0 next0 clock reset NULL count0 count0_bar register
Acount1 next1 clock NULL reset count1 count1_bar register
Acount2 next2 clock NULL reset count2 count2_bar register
Acount3 next3 clock NULL reset count3 count3_bar register
Acount4 next4 clock NULL reset count4 count4_bar register
Acount5 next5 clock NULL reset count5 count5_bar register
Alast last_next clock NULL reset last last_bar register
Adivide last middle clock NULL reset divided divided_bar toggle

* ---- Outputs -----------------------------------------------------------------

Aoutputs [last divided] [mod_level div_level] to_analog
Btail  tail  0   V = swing*high((v(nbias,vss) - 0.7)/0.05)
Bmod_p mod_p vss V = v(vcc,vss) - v(tail)*(1 - v(mod_level))
Bmod_n mod_n vss V = v(vcc,vss) - v(tail)*v(mod_level)
Bdiv   div   vss V = v(vdd,vss)*v(div_level)

* ---- Logic models ------------------------------------------------------------

* Gate delays are 1 ps and the registers switch 10 ps after the clock, so the
* whole next-count path settles well inside one period at 6 GHz.
.model crossing    adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model low_level   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model high_level  adc_bridge(in_low=1.25 in_high=1.25 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog   dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)
.model inverter    d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model exclusive   d_xor(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model equality    d_xnor(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model conjunction d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model disjunction d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model register    d_dff(clk_delay={clock_delay} set_delay=10e-12 reset_delay=10e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0 data_load=1e-15 clk_load=1e-15
+ set_load=1e-15 reset_load=1e-15)
.model toggle      d_jkff(clk_delay={clock_delay} set_delay=10e-12 reset_delay=10e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0 jk_load=1e-15 clk_load=1e-15
+ set_load=1e-15 reset_load=1e-15)
.ends divider_fit
