#!/bin/sh
# decoder_flow: the decoder (rtl/decoder.sv) through the stock OpenROAD-flow-scripts flow
# (flow/config.mk, flow/constraint.sdc) from a clean work folder, then its figures read back
# from the routed and extracted macro (flow/figures.tcl), printed one a line as `name = value`:
#   slack_ns             worst setup and hold slack over the slow and fast Liberty corners,
#                        5 % derate (with setup_slack_ns, hold_slack_ns and each per corner)
#   violations           drc_violations + unrouted_nets + antenna_violations (each printed)
#   electrical_violations  pins beyond their slew, capacitance or fanout limit (not in violations)
#   line_delay_C_ps      latest clk pin to line, C = slow, fast and typ (typ for comparison
#                        with the co-simulation wrapper's clock-to-line delay at tt, which
#                        follows it: cells/decoder_cosim.sp)
#   line_first_C_ps      the earliest line's delay at C
#   line_edge_C_ps       slowest line edge at C, Liberty slew (20-80 %)
#   line_delay_typ_ps_L, line_edge_typ_ps_L   each line L's own delay and edge at typ
#                        (L = t0..t6, g0..g23); each line's output cell, delay and edges
#                        at slow, fast and typ stand in WORK/lines.txt and at the end of the log
#   line_in_delay_C_ps, line_in_first_C_ps, line_in_edge_C_ps, line_in_edge_1090_C_ps
#                        the same at the output cells' input pins A (latest, earliest line,
#                        slowest edge as Liberty slew and 10-90 %), C = slow, fast and typ,
#                        with lib_slew_lower_C_pct, lib_slew_upper_C_pct, lib_slew_derate_C
#   power_*              the decoder's power at typ (report_power): total, output cells, logic
#                        and the activity it is for (flow/figures.tcl)
# Then flow/line_cells.py --check compares the generated section of cells/decoder_lines.sp (each
# line's output cell, the figures at the cells' inputs, the logic's power) with this route; a
# difference fails the bench (write the section again: make -s -f flow/flow.mk line_cells).
# It exits non-zero, with the reason on stderr and no figure on stdout, when a tool is
# missing, the flow fails, a report is missing, a figure cannot be read or the generated
# section of cells/decoder_lines.sp differs from the route.
# Usage, from the project's root: sh flow/decoder_flow.sh [WORK]   (WORK: build/flow)
# The flow's logs, reports and results stay in WORK; the run's summary in WORK/decoder_flow.log.
set -u

work=${1:-build/flow}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
OPENROAD=${OPENROAD_EXE:-openroad}

fail() {
    echo "decoder_flow: $*" >&2
    exit 1
}

[ -f rtl/decoder.sv ] && [ -f flow/config.mk ] || fail "run from the project's root"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS flow at $FLOW_HOME"
command -v "$OPENROAD" >/dev/null 2>&1 || fail "openroad not found"
command -v yosys >/dev/null 2>&1 || fail "yosys not found"
command -v timeout >/dev/null 2>&1 || fail "timeout not found"
command -v python3 >/dev/null 2>&1 || fail "python3 not found"
[ -f flow/line_cells.py ] || fail "flow/line_cells.py is missing"
case $work in
    build/*) ;;
    *) fail "the work folder must lie under build/ (got $work)" ;;
esac

root=$(pwd)
rm -rf "$work" || fail "cannot clear $work"
mkdir -p "$work" || fail "cannot make $work"
log=$root/$work/decoder_flow.log

# The stock flow, two threads (config.mk's NUM_CORES), to the final report and GDS. It takes
# about 2 minutes; a run past 20 minutes has hung (the resizer has done so) and fails.
timeout 1200 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
    finish >"$log" 2>&1
rc=$?
[ $rc -eq 124 ] && fail "the flow ran past 20 minutes and was stopped (log: $log)"
[ $rc -eq 0 ] || {
    tail -n 30 "$log" >&2
    fail "the flow failed with status $rc (log: $log)"
}

platform=ihp-sg13g2
results=$root/$work/results/$platform/decoder/base
lib=$FLOW_HOME/platforms/$platform/lib
for f in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$f" ] || fail "the flow left no $results/$f"
done

# Figures: the flow's two corners (slack, violations, lines), then typical (lines only).
figures() {
    rm -f "$root/$work/figures_$2.txt"
    FIG_CORNERS=$1 FIG_OUT=$root/$work/figures_$2.txt \
    FIG_RESULTS=$results FIG_REPORTS=$root/$work/reports/$platform/decoder/base \
    FIG_LOGS=$root/$work/logs/$platform/decoder/base FIG_SDC=$root/flow/constraint.sdc \
    FIG_LIB_SLOW=$lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    FIG_LIB_FAST=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    FIG_LIB_TYP=$lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        "$OPENROAD" -threads 2 -no_init -no_splash -exit "$root/flow/figures.tcl" \
        >"$root/$work/figures_$2.log" 2>&1 || {
        tail -n 20 "$root/$work/figures_$2.log" >&2
        fail "figures at $1 failed"
    }
    out=$root/$work/figures_$2.txt
    [ -f "$out" ] && [ "$(tail -n 1 "$out")" = "figures: end" ] || {
        tail -n 20 "$root/$work/figures_$2.log" >&2
        fail "figures at $1 stopped before their end"
    }
}
figures "slow fast" corners
figures typ typ

# Every figure exactly once, as a number.
all=$root/$work/figures.txt
grep -hv '^figures: end$' "$root/$work/figures_corners.txt" "$root/$work/figures_typ.txt" >"$all"
for name in slack_ns setup_slack_ns hold_slack_ns \
        setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns \
        violations drc_violations unrouted_nets antenna_violations electrical_violations \
        line_delay_slow_ps line_edge_slow_ps line_first_slow_ps \
        line_delay_fast_ps line_edge_fast_ps line_first_fast_ps \
        line_delay_typ_ps line_edge_typ_ps line_first_typ_ps \
        power_clock_mhz power_code_activity power_code_duty power_trim_activity \
        power_trim_duty power_rst_n_duty power_total_typ_mw power_lines_typ_mw \
        power_logic_typ_mw; do
    n=$(grep -c "^$name = -\{0,1\}[0-9][0-9]*\(\.[0-9]*\)\{0,1\}$" "$all")
    [ "$n" -eq 1 ] || fail "figure $name found $n times in $all"
done
for c in slow fast typ; do
    for name in line_in_delay_${c}_ps line_in_first_${c}_ps line_in_edge_${c}_ps \
            line_in_edge_1090_${c}_ps lib_slew_lower_${c}_pct lib_slew_upper_${c}_pct \
            lib_slew_derate_${c}; do
        n=$(grep -c "^$name = [0-9][0-9]*\(\.[0-9]*\)\{0,1\}$" "$all")
        [ "$n" -eq 1 ] || fail "figure $name found $n times in $all"
    done
done
lines="t0 t1 t2 t3 t4 t5 t6"
k=0
while [ $k -lt 24 ]; do lines="$lines g$k"; k=$((k + 1)); done
for line in $lines; do
    for name in line_delay_typ_ps_$line line_edge_typ_ps_$line; do
        n=$(grep -c "^$name = [0-9][0-9]*\(\.[0-9]*\)\{0,1\}$" "$all")
        [ "$n" -eq 1 ] || fail "figure $name found $n times in $all"
    done
done
[ "$(wc -l <"$all")" -eq 113 ] || fail "unexpected lines in $all"

# The lines' table: output cell, delay and edges of every line at every corner.
table=$root/$work/lines.txt
{
    echo "# Each line's output cell (the lib cell driving its port), clk pin to line (ps, 50 % to"
    echo "# 50 %, latest) and Liberty slew 20-80 % (ps), on the routed and extracted macro with the"
    echo "# SDC's loads, no derate."
    printf '%-6s %-18s %-5s %8s %8s %8s\n' line cell corner delay_ps rise_ps fall_ps
    sort -s -k1,1V "$root/$work/figures_corners_lines.txt" "$root/$work/figures_typ_lines.txt"
} >"$table" || fail "cannot write $table"
[ "$(grep -vc '^#' "$table")" -eq 94 ] || fail "unexpected rows in $table"
cat "$table" >>"$log"

# The generated section of cells/decoder_lines.sp must be this route's: its cells, the figures
# at their inputs and the logic's power (flow/line_cells.py, which names every difference).
echo "== python3 flow/line_cells.py --run $work --check" >>"$log"
python3 flow/line_cells.py --run "$root/$work" --check >>"$log" 2>"$root/$work/line_cells.err"
rc=$?
cat "$root/$work/line_cells.err" >>"$log"
[ $rc -eq 0 ] || {
    cat "$root/$work/line_cells.err" >&2
    fail "cells/decoder_lines.sp's generated section differs from this route; write it with" \
        "python3 flow/line_cells.py --run $work --write (or make -s -f flow/flow.mk line_cells)"
}

cat "$all"
