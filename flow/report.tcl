# Routed controller: violations and the worst slack over the slow and fast corners
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc fail {message} {
    puts stderr "report: $message"
    exit 1
}

# Libraries and routed database
define_corners slow fast
read_liberty -corner slow $liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_SOURCE)/controller.sdc
read_spef $results/6_final.spef

# Router markers and antenna nets
set markers 0
set drc_file [open $reports/5_route_drc.rpt]
foreach line [split [read $drc_file] "\n"] {
    if {[string match "violation type:*" [string trim $line]]} { incr markers }
}
close $drc_file
set antenna_nets [check_antennas]
if {![string is integer -strict $antenna_nets]} { fail "check_antennas gave '$antenna_nets'" }
puts "route_markers = $markers"
puts "antenna_nets = $antenna_nets"
puts "route_violations = [expr {$markers + $antenna_nets}]"

# Slack at each corner
set setup {}
set hold {}
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -max -corner $corner]
    set corner_hold [sta::worst_slack -min -corner $corner]
    foreach value [list $corner_setup $corner_hold] {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            fail "no constrained path at the $corner corner ($value)"
        }
    }
    puts [format "setup_slack_%s_ns = %.3f" $corner $corner_setup]
    puts [format "hold_slack_%s_ns = %.3f" $corner $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
}
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]

# Size
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} { continue }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" [expr {$area / double($dbu * $dbu)}]]
