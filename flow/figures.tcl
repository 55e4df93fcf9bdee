# figures.tcl: the routed decoder's figures, read back from what the flow left
# (flow/decoder_flow.sh runs it in openroad). It writes `name = value` lines to the file
# $FIG_OUT and ends that file with the line `figures: end`; any figure it cannot read
# stops it with an error, so no figure is ever a default. flow/line_cells.py reads the figures
# at the output cells' inputs and the power (below) from them into the generated section of
# cells/decoder_lines.sp, and decoder_flow.sh checks that section against them.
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
# At every corner named, at the input pin A of each line's output cell (the one instance whose
# output pin drives the port's net), for flow/line_cells.py, which writes them into the generated
# section of cells/decoder_lines.sp (the co-simulation's bridge drives each cell's A there):
#   line_in_delay_C_ps              latest clk pin to A (50 % to 50 %) over the 31 lines and both
#                                   edges, routed and extracted, no derate
#   line_in_first_C_ps              the earliest line's latest arrival at A (the spread)
#   line_in_edge_C_ps               slowest edge at A, Liberty slew (between its slew thresholds)
#   line_in_edge_1090_C_ps          the same edge 10-90 % on a ramp: the slew times
#                                   slew_derate_from_library and 80 / (upper - lower threshold)
#   lib_slew_lower_C_pct, lib_slew_upper_C_pct, lib_slew_derate_C
#                                   those thresholds and derate, read from the corner's Liberty
#                                   file (rise and fall must agree; its delay thresholds must be
#                                   50 %, or the figures stop)
# With FIG_CORNERS = "typ", the decoder's power from OpenSTA's report_power (its instance powers,
# which must add up to its design total), at the SDC's clock with the activity set below:
#   power_clock_mhz                 the clock the power is for (the SDC's period)
#   power_code_activity, power_code_duty   code[2:0]: transitions a clock and duty (0.5: the
#                                   benches change the code at most every second clock)
#   power_trim_activity, power_trim_duty   trim pins: static (activity 0), duty 0.5
#   power_rst_n_duty                rst_n: static, released (duty 1)
#   power_total_typ_mw              the whole macro's total
#   power_lines_typ_mw              the 31 output cells (into the SDC's line loads)
#   power_logic_typ_mw              every other instance: the total less the output cells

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

# Liberty thresholds of a corner's file: delay thresholds must be 50 % (the figures are 50 % to
# 50 %); the slew thresholds and derate give the 10-90 % edge at the output cells' pins A.
proc lib_attribute {text name file} {
    set values [regexp -all -inline -line "^\\s*$name\\s*:\\s*(\[-0-9.eE+\]+)\\s*;" $text]
    if {[llength $values] != 2} {
        error "figures.tcl: $name found [expr {[llength $values] / 2}] times in $file (once wanted)"
    }
    set v [lindex $values 1]
    if {![string is double -strict $v]} { error "figures.tcl: $name in $file is not a number: '$v'" }
    return $v
}
foreach c $corners {
    set file [need_file [need FIG_LIB_[string toupper $c]]]
    set f [open $file]; set text [read $f]; close $f
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall} {
        if {[lib_attribute $text $name $file] != 50} { error "figures.tcl: $name is not 50 in $file" }
    }
    foreach side {lower upper} {
        set rise [lib_attribute $text slew_${side}_threshold_pct_rise $file]
        set fall [lib_attribute $text slew_${side}_threshold_pct_fall $file]
        if {$rise != $fall} {
            error "figures.tcl: slew_${side}_threshold_pct rise $rise and fall $fall differ in $file"
        }
        set slew_pct($c,$side) $rise
    }
    set slew_derate($c) [lib_attribute $text slew_derate_from_library $file]
    if {!($slew_pct($c,upper) > $slew_pct($c,lower)) || $slew_derate($c) <= 0} {
        error "figures.tcl: slew thresholds $slew_pct($c,lower)-$slew_pct($c,upper) %, derate $slew_derate($c) in $file"
    }
    # 10-90 % on a ramp from the Liberty slew: the time between the thresholds is the slew times
    # the derate, over (upper - lower) % of the swing.
    set slew_1090($c) [expr {$slew_derate($c) * 80.0 / ($slew_pct($c,upper) - $slew_pct($c,lower))}]
    figure lib_slew_lower_${c}_pct [format %g $slew_pct($c,lower)]
    figure lib_slew_upper_${c}_pct [format %g $slew_pct($c,upper)]
    figure lib_slew_derate_${c} [format %g $slew_derate($c)]
}

# Latest arrival (s) at a pin at one corner, rise and fall: OpenSTA's report_arrival, one row a
# clock edge, "(clk ^) r min:max f min:max" in ns.
proc pin_arrival {pin c} {
    sta::redirect_string_begin
    report_arrival -scene $c -digits 6 $pin
    set text [sta::redirect_string_end]
    set latest {}
    set rows 0
    foreach row [split [string trim $text] "\n"] {
        if {![regexp {^\(\S+ [\^v]\) r (\S+):(\S+) f (\S+):(\S+)$} [string trim $row] -> rmin rmax fmin fmax]} {
            error "figures.tcl: arrival at [get_full_name $pin] at $c unread: '$row'"
        }
        foreach v [list $rmax $fmax] rf {rise fall} {
            if {![string is double -strict $v]} { error "figures.tcl: $rf arrival at [get_full_name $pin] at $c unread: '$v'" }
            if {![dict exists $latest $rf] || $v * 1e-9 > [dict get $latest $rf]} { dict set latest $rf [expr {$v * 1e-9}] }
        }
        incr rows
    }
    if {!$rows} { error "figures.tcl: no arrival at [get_full_name $pin] at $c" }
    return $latest
}

set in_latest_all -1
foreach c $corners {
    set latest -1; set first 1e9; set edge -1
    set in_latest -1; set in_first 1e9; set in_edge -1; set in_edge_1090 -1
    set line_cells {}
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
            if {[$iterm isOutputSignal]} { lappend drivers [$iterm getInst] }
        }
        if {[llength $drivers] != 1} { error "figures.tcl: port $line has [llength $drivers] drivers" }
        set cell [lindex $drivers 0]
        lappend line_cells $cell
        lappend table [format "%-6s %-18s %-5s %8.1f %8.1f %8.1f" $line [[$cell getMaster] getName] \
            $c $arrival {*}$line_slews]

        # The output cell's input pin A: arrival and slew, both edges.
        if {[$cell findITerm A] eq "NULL"} { error "figures.tcl: the output cell [$cell getName] of $line has no pin A" }
        set pin_a [sta::find_pin "[$cell getName]/A"]
        if {$pin_a eq "NULL" || $pin_a eq ""} { error "figures.tcl: no timing pin [$cell getName]/A ($line)" }
        set arrivals [pin_arrival $pin_a $c]
        set a_latest [expr {max([dict get $arrivals rise], [dict get $arrivals fall]) * 1e12}]
        set in_latest [expr {max($in_latest, $a_latest)}]
        set in_first [expr {min($in_first, $a_latest)}]
        set vertices [sta::Pin_vertices $pin_a]
        if {[llength $vertices] != 1} { error "figures.tcl: [$cell getName]/A ($line) has [llength $vertices] timing vertices" }
        foreach rf {rise fall} {
            set s [string trim [[lindex $vertices 0] slew_scenes_string $rf [sta::find_scenes $c] max 0 5]]
            if {![string is double -strict $s]} { error "figures.tcl: slew at [$cell getName]/A ($line, $rf) at $c unread: '$s'" }
            set in_edge [expr {max($in_edge, $s * 1e3)}]
            set in_edge_1090 [expr {max($in_edge_1090, $s * 1e3 * $slew_1090($c))}]
        }
        if {$c eq "typ"} {
            set tag [string map {\[ "" \] ""} $line]
            figure line_delay_typ_ps_$tag [format %.1f $arrival]
            figure line_edge_typ_ps_$tag  [format %.1f $line_edge]
        }
    }
    figure line_delay_${c}_ps [format %.1f $latest]
    figure line_first_${c}_ps [format %.1f $first]
    figure line_edge_${c}_ps  [format %.1f $edge]
    figure line_in_delay_${c}_ps [format %.1f $in_latest]
    figure line_in_first_${c}_ps [format %.1f $in_first]
    figure line_in_edge_${c}_ps  [format %.1f $in_edge]
    figure line_in_edge_1090_${c}_ps [format %.1f $in_edge_1090]
    set in_latest_all [expr {max($in_latest_all, $in_latest)}]
}

# The timer's own latest arrival at the A pins over every corner must agree with the corners'.
set timer_latest -1
foreach cell $line_cells {
    set pin_a [sta::find_pin "[$cell getName]/A"]
    foreach rf {rise fall} {
        set v [get_property $pin_a arrival_max_$rf]
        if {![string is double -strict $v]} { error "figures.tcl: arrival_max_$rf at [$cell getName]/A unread: '$v'" }
        set timer_latest [expr {max($timer_latest, $v * 1e3)}]
    }
}
if {abs($timer_latest - $in_latest_all) > 0.01} {
    error "figures.tcl: latest arrival at the A pins $in_latest_all ps disagrees with the timer's $timer_latest ps"
}

# Power at typical: the activity the benches use. The code changes at most every second clock
# (0.5 transitions a clock, duty 0.5); the trims are static pins (duty 0.5: half their bits on);
# rst_n is static and released. The clock's activity follows from its period; OpenSTA propagates
# the rest through the logic and registers.
if {$corners eq "typ"} {
    set code_activity 0.5; set code_duty 0.5
    set trim_activity 0.0; set trim_duty 0.5
    set rst_n_duty 1.0
    foreach port [all_inputs -no_clocks] {
        set name [get_full_name $port]
        if {[string match {code\[[0-9]\]} $name]} {
            set_power_activity -input_ports $port -activity $code_activity -duty $code_duty
        } elseif {[string match {trim[2-7]\[[0-3]\]} $name]} {
            set_power_activity -input_ports $port -activity $trim_activity -duty $trim_duty
        } elseif {$name eq "rst_n"} {
            set_power_activity -input_ports $port -activity 0 -duty $rst_n_duty
        } else {
            error "figures.tcl: no power activity for the input $name"
        }
    }
    set clocks [all_clocks]
    if {[llength $clocks] != 1} { error "figures.tcl: [llength $clocks] clocks, one wanted for the power" }
    set period [get_property [lindex $clocks 0] period]
    set scene [sta::find_scene typ]
    set design [sta::design_power $scene]
    set total [lindex $design 3]
    if {![string is double -strict $total] || $total <= 0} { error "figures.tcl: design power unread: '$design'" }
    set sum 0.0; set lines_w 0.0
    foreach inst [get_cells *] {
        set p [lindex [sta::instance_power $inst $scene] 3]
        if {![string is double -strict $p]} { error "figures.tcl: power of [get_full_name $inst] unread: '$p'" }
        set sum [expr {$sum + $p}]
    }
    foreach cell $line_cells {
        set p [lindex [sta::instance_power [sta::find_instance [$cell getName]] $scene] 3]
        if {![string is double -strict $p]} { error "figures.tcl: power of [$cell getName] unread: '$p'" }
        set lines_w [expr {$lines_w + $p}]
    }
    if {abs($sum - $total) > 1e-6 * $total} {
        error "figures.tcl: the instances' power $sum W does not add up to the design's $total W"
    }
    figure power_clock_mhz [format %.1f [expr {1e3 / $period}]]
    figure power_code_activity $code_activity
    figure power_code_duty $code_duty
    figure power_trim_activity $trim_activity
    figure power_trim_duty $trim_duty
    figure power_rst_n_duty $rst_n_duty
    figure power_total_typ_mw [format %.4f [expr {$total * 1e3}]]
    figure power_lines_typ_mw [format %.4f [expr {$lines_w * 1e3}]]
    figure power_logic_typ_mw [format %.4f [expr {($total - $lines_w) * 1e3}]]
}

set f [open [file rootname $out]_lines.txt w]
foreach row $table { puts $f $row }
close $f

set f [open $out w]
foreach line $figures { puts $f $line }
puts $f "figures: end"
close $f
