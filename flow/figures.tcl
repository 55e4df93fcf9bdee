# figures.tcl: the routed decoder's figures, read back from what the flow left
# (flow/decoder_flow.sh runs it in openroad). It writes `name = value` lines to the file
# $FIG_OUT and ends that file with the line `figures: end`; any figure it cannot read
# stops it with an error, so no figure is ever a default.
#
# Environment: FIG_RESULTS (the flow's results folder), FIG_REPORTS (its reports folder),
# FIG_LOGS (its logs folder), FIG_SDC (flow/constraint.sdc), FIG_OUT, FIG_CORNERS ("slow fast"
# or "typ"), FIG_LIB_<CORNER> (the Liberty file of each corner).
#
# With FIG_CORNERS = "slow fast" (the flow's corners, as the flow timed them):
#   setup_slack_ns, hold_slack_ns   worst max checks (setup, recovery, output budget) and min
#                                   checks (hold, removal) over both corners; also per corner
#   slack_ns                        the lower of the two
#   drc_violations                  the detailed router's last count (its report and its log agree)
#   unrouted_nets                   signal nets of two pins or more without a wire
#   antenna_violations              nets that check_antennas finds in breach
#   violations                      the sum of the three
#   electrical_violations           pins beyond the SDC's and Liberty's slew, capacitance and
#                                   fanout limits at either corner (not part of violations)
# At every corner named, for the 31 lines (t[6:0], g[23:0]), on the routed and extracted
# macro with the SDC's loads, without the derate:
#   line_delay_C_ps                 latest clk pin to line (50 % to 50 %), over both edges
#   line_first_C_ps                 the earliest line's latest delay (the spread between lines)
#   line_edge_C_ps                  slowest line edge, Liberty slew (20-80 %, as the library
#                                   measures it), over both edges
# With FIG_CORNERS = "typ", for each line L (t0..t6, g0..g23, the port's name without brackets):
#   line_delay_typ_ps_L             its latest clk pin to line delay (50 % to 50 %)
#   line_edge_typ_ps_L              its slower edge, Liberty slew (20-80 %)
# At every corner named, the table [file rootname $FIG_OUT]_lines.txt: a row for each line and
# corner: the lib cell of the instance that drives the port's net, the line's latest delay and its
# rising and falling slews (cell names are no figures, so they stand in this table only).

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "figures.tcl: $name is not set" }
    return $::env($name)
}
proc need_file {path} {
    if {![file readable $path]} { error "figures.tcl: $path is missing" }
    return $path
}

set results [need FIG_RESULTS]
set reports [need FIG_REPORTS]
set logs    [need FIG_LOGS]
set corners [need FIG_CORNERS]
set out     [need FIG_OUT]
set figures {}
proc figure {name value} {
    if {![string is double -strict $value]} { error "figures.tcl: $name is not a number: '$value'" }
    lappend ::figures "$name = $value"
}

define_corners {*}$corners
foreach c $corners { read_liberty -corner $c [need_file [need FIG_LIB_[string toupper $c]]] }
read_db [need_file $results/6_final.odb]
# The input budgets count from the mean register clock, as after the tree in the flow.
set ::clock_tree_built 1
read_sdc [need_file [need FIG_SDC]]
# Read after the SDC, so that its loads are timed with the extracted nets.
read_spef [need_file $results/6_final.spef]

if {$corners eq "slow fast"} {
    # Slack: worst path end of every path group at each corner, max and min.
    foreach side {max min} name {setup hold} {
        set worst 1e9
        foreach c $corners {
            set ends [find_timing_paths -path_delay $side -scenes $c -group_path_count 1]
            if {![llength $ends]} { error "figures.tcl: no $name path at $c" }
            set w 1e9
            foreach end $ends { set w [expr {min($w, [$end slack])}] }
            figure ${name}_slack_${c}_ns [format %.4f [expr {$w * 1e9}]]
            set worst [expr {min($worst, $w)}]
        }
        # The timer's own worst over both corners must agree.
        set all [sta::worst_slack_cmd $side]
        if {abs($all - $worst) > 1e-13} { error "figures.tcl: $name slack $worst s disagrees with the timer's $all s" }
        set slack($name) [expr {$worst * 1e9}]
        figure ${name}_slack_ns [format %.4f $slack($name)]
    }
    figure slack_ns [format %.4f [expr {min($slack(setup), $slack(hold))}]]

    # Routing DRC: the detailed router's report (one "violation type" entry a violation; empty
    # when clean) against the last count in its log.
    set f [open [need_file $reports/5_route_drc.rpt]]; set text [read $f]; close $f
    set drc [regexp -all -line {^\s*violation type:} $text]
    set f [open [need_file $logs/5_2_route.log]]; set log [read $f]; close $f
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $log]
    if {![llength $counts]} { error "figures.tcl: no violation count in $logs/5_2_route.log" }
    if {[lindex $counts end] != $drc} {
        error "figures.tcl: the router's log ends at [lindex $counts end] violations, its report holds $drc"
    }

    # Unrouted: signal nets that join two pins or more and have no wire.
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} { incr unrouted; puts stderr "unrouted net [$net getName]" }
    }
    if {($unrouted == 0) != [design_is_routed]} {
        error "figures.tcl: $unrouted unrouted nets counted, but design_is_routed says [design_is_routed]"
    }

    # Antenna: check_antennas returns the number of violating nets.
    set antenna [check_antennas]

    figure drc_violations $drc
    figure unrouted_nets $unrouted
    figure antenna_violations $antenna
    figure violations [expr {$drc + $unrouted + $antenna}]

    # Electrical limits over both corners: pins the timer lists as violators.
    set rpt [file rootname $out]_electrical.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -violators > $rpt
    set f [open [need_file $rpt]]; set text [read $f]; close $f
    figure electrical_violations [regexp -all -line {\(VIOLATED\)\s*$} $text]
}

# Lines: worst path to each output port at each corner, without the SDC's 5 % derate, so that
# the figures are the macro's own delays and edges (the slack above holds the derate).
unset_timing_derate
set lines {}
foreach k {0 1 2 3 4 5 6} { lappend lines "t\[$k\]" }
for {set k 0} {$k < 24} {incr k} { lappend lines "g\[$k\]" }
set table {}
foreach c $corners {
    set latest -1; set first 1e9; set edge -1
    foreach line $lines {
        set line_edge -1; set line_slews {}
        set port [get_ports $line]
        if {$port eq ""} { error "figures.tcl: no port $line" }
        set ends [find_timing_paths -to $port -path_delay max -scenes $c]
        if {[llength $ends] != 1} { error "figures.tcl: no timed path to $line at $c" }
        set end [lindex $ends 0]
        if {![$end is_output_delay]} { error "figures.tcl: the path to $line at $c is not held to an output delay" }
        set arrival [expr {[$end data_arrival_time] * 1e12}]
        set latest [expr {max($latest, $arrival)}]
        set first [expr {min($first, $arrival)}]
        set vertex [$end vertex]
        foreach rf {rise fall} {
            set s [string trim [$vertex slew_scenes_string $rf [sta::find_scenes $c] max 0 5]]
            if {![string is double -strict $s]} { error "figures.tcl: slew of $line ($rf) at $c unread: '$s'" }
            set edge [expr {max($edge, $s * 1e3)}]
            set line_edge [expr {max($line_edge, $s * 1e3)}]
            lappend line_slews [format %.1f [expr {$s * 1e3}]]
        }
        # The output pin of the one instance on the port's net: the line's output cell.
        set bterm [[ord::get_db_block] findBTerm $line]
        if {$bterm eq "NULL" || [$bterm getNet] eq "NULL"} { error "figures.tcl: no net on port $line" }
        set drivers {}
        foreach iterm [[$bterm getNet] getITerms] {
            if {[$iterm isOutputSignal]} { lappend drivers [[[$iterm getInst] getMaster] getName] }
        }
        if {[llength $drivers] != 1} { error "figures.tcl: port $line has [llength $drivers] drivers" }
        lappend table [format "%-6s %-18s %-5s %8.1f %8.1f %8.1f" $line [lindex $drivers 0] $c \
            $arrival {*}$line_slews]
        if {$c eq "typ"} {
            set tag [string map {\[ "" \] ""} $line]
            figure line_delay_typ_ps_$tag [format %.1f $arrival]
            figure line_edge_typ_ps_$tag  [format %.1f $line_edge]
        }
    }
    figure line_delay_${c}_ps [format %.1f $latest]
    figure line_first_${c}_ps [format %.1f $first]
    figure line_edge_${c}_ps  [format %.1f $edge]
}

set f [open [file rootname $out]_lines.txt w]
foreach row $table { puts $f $row }
close $f

set f [open $out w]
foreach line $figures { puts $f $line }
puts $f "figures: end"
close $f
