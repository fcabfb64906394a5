# -----------------------------------------------------------------------------
# khoris_ctrl.sdc    timing constraints of the MDLL controller
# -----------------------------------------------------------------------------

current_design khoris_ctrl

# ---- Clocks --------------------------------------------------------------------

set ref_period 10.0
set div_period 3.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The divider clock is timed above its highest rate.
create_clock -name div -period $div_period [get_ports div]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---- Derate --------------------------------------------------------------------

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ---- Domain crossings ----------------------------------------------------------

# The divider count crosses into the reference domain in Gray code through a
# two-flip-flop synchroniser, and the reset reaches the counter from the
# reference domain. The clocks have no fixed phase, so neither crossing has a
# hold check, and each is held to one divider period, which keeps the skew of
# the Gray bits under one count.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]

# ---- Ports ---------------------------------------------------------------------

set register_inputs [get_ports {addr[*] wdata[*] we}]
set detector_inputs [get_ports {bbpd_q early late}]
set outputs         [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# register port, 20% of the reference period either side
set_input_delay  -clock ref_clk -max 2.0 $register_inputs
set_input_delay  -clock ref_clk -min 0.2 $register_inputs
set_output_delay -clock ref_clk -max 2.0 $outputs
set_output_delay -clock ref_clk -min 0.0 $outputs

# The detector resolves up to 2.7 ns after the rising reference edge and is
# captured on the falling edge.
set_input_delay -clock ref_clk -max 3.0 $detector_inputs
set_input_delay -clock ref_clk -min 0.3 $detector_inputs

# The reset is asserted asynchronously and released through the reset
# synchroniser, so it is held to one reference period with no hold check.
set_max_delay $ref_period -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]
