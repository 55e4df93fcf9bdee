# post_cts.tcl: timing repair once the clock tree stands (flow/config.mk, POST_CTS_TCL, with
# SKIP_CTS_REPAIR_TIMING = 1). The input budgets count from the registers' mean clock
# arrival (constraint.sdc, at_mean_arrival), which exists only now: read the SDC again with
# the tree marked built, then repair setup and hold on both corners and legalise.
# ORFS unsets SDC_FILE by this stage; config.mk passes the path as DECODER_SDC.
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)
estimate_parasitics -placement
repair_timing_helper

# Line edges: the resizer leaves the ports' own slew limit (constraint.sdc, line_edge_max)
# unrepaired, so each line's output buffer is sized up, one drive step at a time, until its port
# meets 80 % of the limit at both corners or the buffer is the largest of the stock family. The
# margin covers the route: lines the placement estimate put at 55-59 ps routed at 60-70 ps.
if {![info exists ::line_edge_max]} { error "post_cts.tcl: constraint.sdc sets no line_edge_max" }
set line_buffers {sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16}
foreach port [all_outputs] {
    set line [get_full_name $port]
    set drivers {}
    foreach iterm [[[[ord::get_db_block] findBTerm $line] getNet] getITerms] {
        if {[$iterm isOutputSignal]} { lappend drivers [$iterm getInst] }
    }
    if {[llength $drivers] != 1} { error "post_cts.tcl: line $line has [llength $drivers] drivers" }
    set inst [lindex $drivers 0]
    while {[get_property $port slew_max] > 0.8 * $::line_edge_max} {
        set k [lsearch -exact $line_buffers [[$inst getMaster] getName]]
        if {$k < 0 || $k == [llength $line_buffers] - 1} break
        replace_cell [$inst getName] [lindex $line_buffers [expr {$k + 1}]]
        estimate_parasitics -placement
    }
    puts [format "line %-6s %-14s %-14s slew %.3f ns" $line [$inst getName] \
        [[$inst getMaster] getName] [get_property $port slew_max]]
}

detailed_placement
check_placement -verbose
