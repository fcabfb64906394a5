# -----------------------------------------------------------------------------
# report.tcl    slack, electrical checks and power of the routed logic
# -----------------------------------------------------------------------------

# ---- Design and corners --------------------------------------------------------

set results $::env(KHORIS_RESULTS)
set libs    $::env(PLATFORM_DIR)/lib

define_corners slow fast typ
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ  $libs/sg13g2_stdcell_typ_1p20V_25C.lib

read_db   $results/6_final.odb
read_spef $results/6_final.spef
read_sdc  $::env(KHORIS_SDC)
set_propagated_clock [all_clocks]

# ---- Slack ---------------------------------------------------------------------

# Slack goes out in ns. A corner with no constrained path reads as infinite,
# which the bench rejects.
puts "==== slack"
foreach corner {slow fast typ} {
    set scene [sta::find_scene $corner]
    set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
    set hold  [expr {[sta::worst_slack_scene $scene min] * 1e9}]
    puts [format "%-6s setup %.4f hold %.4f" $corner $setup $hold]
}
puts "==== end"

# ---- Electrical checks ---------------------------------------------------------

puts "==== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes {slow fast typ}
puts "==== end"

# ---- Power ---------------------------------------------------------------------

# In lock the divider runs at the reference rate, so its clock is taken at
# 100 MHz here, after the slack above. Every other input toggles once in ten
# clock cycles, and inner nets follow by propagation.
puts "==== power typ"
create_clock -name div -period 10.0 [get_ports div]
set_propagated_clock [get_clocks div]
set_power_activity -input -activity 0.1
report_power -scene typ
puts "==== end"

# ---- Size ----------------------------------------------------------------------

puts "==== size"
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set core  [$block getCoreArea]
set cells 0
foreach inst [$block getInsts] {
    if {![[$inst getMaster] isFiller]} {
        incr cells
    }
}
puts "cells $cells"
puts [format "core_um2 %.1f" [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]]
report_design_area
puts "==== end"
