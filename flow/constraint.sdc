# constraint.sdc: timing of the decoder (rtl/decoder.sv) for the ORFS flow (flow/config.mk)
# and for the figures that flow/figures.tcl reads from the routed macro.
# Units: ns and pF (the sg13g2_stdcell Liberty's).
# Inputs count from the registers' mean clock arrival ('signoff help timing'): the codes come
# from logic whose clock is balanced with this macro's registers. Outputs count from the clk
# pin: each line goes straight to an nMOS switch's gate in the attenuator (cells/att_array.sp)
# or the off switch (cells/off_sw.sp), which are not registers, and the benches and the
# co-simulation wrapper (cells/decoder_cosim.sp) take the clock-to-line delay from that pin,
# clock tree included.

current_design decoder

# 400 MHz (architecture). The next line's form is what the platform's config.mk reads for ABC.
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]

# Setup: 0.2 ns for the source's jitter and the tree's spread at sign-off; hold: 0.05 ns.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation, early and late, on cells and nets (the locked rows' derate).
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Inputs are driven by standard-cell logic of the top, a buffer of drive 4 (clock too).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Inputs: the benches change the code on the clock's falling edge and hold it whole clocks
# (design review R8); the trims are static pins; the reset is released between a falling and
# a rising edge. Latest arrival therefore half a period after the rising edge. Earliest 0 ns:
# a source register on the same edge with no clock-to-output delay at all still holds.
# Before the tree at_mean_arrival gives '-clock clk'; after it (post_cts.tcl sets
# ::clock_tree_built) it adds the register nearest the mean arrival as -reference_pin.
set signoff_sdc /opt/signoff/sdc.tcl
if {![file readable $signoff_sdc]} { error "constraint.sdc: $signoff_sdc not found ('signoff help timing')" }
source $signoff_sdc
set outside [at_mean_arrival clk]
set data_inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs

# Outputs: the 31 lines. The attenuator holds no line drivers any more: each output cell drives
# its switch's gate directly, so each line's load is that gate plus the array's gate wiring plus
# the route from the macro to the array. Gate: 0.26 fF a unit finger on (0.15/0.13 um,
# cells/att_array.sp and cells/off_sw.sp), the switch's ng fingers as the level law sized them
# (s1 380, s2 99 ... g7_0 4); wiring: the array's extracted gate wiring, each line's pin over
# its element's gate tracks (2.8-9.4 fF on a trim or branch line, 13.6 fF on s2's, 45.3 fF on
# s1's; build/extracted/att_array_merged.spice; t0: 10 fF across off_sw's 400 fingers, estimated
# in cells/off_sw.sp); route: 100 um at the platform's 0.173 fF/um (setRC.tcl), 17 fF, lumped at
# the port; its 210 ohm (2.07 ohm/um) is not timed (next block). gN[b] is g[(N-2)*4+b].
# Re-read the fingers and the extraction when the level law or the drawn array changes.
set line_route_ff 17.0
proc line_load {port gate_ff wiring_ff} {
    global line_route_ff
    set_load [expr {($gate_ff + $wiring_ff + $line_route_ff) * 1e-3}] [get_ports $port]
}
#         line      gate  wiring (fF)  switch
line_load {t[0]}     104.0  10.0    ;# off_sw  400 fingers  131 fF
line_load {t[1]}      98.8  45.3    ;# s1      380 fingers  161 fF
line_load {t[2]}      25.7  13.6    ;# s2       99 fingers   56 fF
line_load {t[3]}      15.1   9.4    ;# s3       58 fingers   41 fF
line_load {t[4]}      10.4   7.6    ;# s4       40 fingers   35 fF
line_load {t[5]}       8.1   6.7    ;# s5       31 fingers   32 fF
line_load {t[6]}       6.0   4.7    ;# s6       23 fingers   28 fF
line_load {g[0]}       2.1   3.0    ;# g2_0      8 fingers   22 fF
line_load {g[1]}       3.9   3.8    ;# g2_1     15 fingers   25 fF
line_load {g[2]}       7.5   6.5    ;# g2_2     29 fingers   31 fF
line_load {g[3]}      14.6   9.1    ;# g2_3     56 fingers   41 fF
line_load {g[4]}       1.6   2.8    ;# g3_0      6 fingers   21 fF
line_load {g[5]}       3.1   3.4    ;# g3_1     12 fingers   24 fF
line_load {g[6]}       5.7   4.5    ;# g3_2     22 fingers   27 fF
line_load {g[7]}      11.4   8.1    ;# g3_3     44 fingers   37 fF
line_load {g[8]}       1.3   2.8    ;# g4_0      5 fingers   21 fF
line_load {g[9]}       2.6   3.3    ;# g4_1     10 fingers   23 fF
line_load {g[10]}      4.9   4.3    ;# g4_2     19 fingers   26 fF
line_load {g[11]}      9.6   7.3    ;# g4_3     37 fingers   34 fF
line_load {g[12]}      1.3   2.8    ;# g5_0      5 fingers   21 fF
line_load {g[13]}      2.3   3.1    ;# g5_1      9 fingers   22 fF
line_load {g[14]}      4.4   4.0    ;# g5_2     17 fingers   25 fF
line_load {g[15]}      8.6   7.0    ;# g5_3     33 fingers   33 fF
line_load {g[16]}      1.0   2.8    ;# g6_0      4 fingers   21 fF
line_load {g[17]}      2.1   3.1    ;# g6_1      8 fingers   22 fF
line_load {g[18]}      3.9   3.8    ;# g6_2     15 fingers   25 fF
line_load {g[19]}      7.8   6.6    ;# g6_3     30 fingers   31 fF
line_load {g[20]}      1.0   2.8    ;# g7_0      4 fingers   21 fF
line_load {g[21]}      1.8   3.1    ;# g7_1      7 fingers   22 fF
line_load {g[22]}      3.6   3.8    ;# g7_2     14 fingers   24 fF
line_load {g[23]}      7.3   6.5    ;# g7_3     28 fingers   31 fF

# Line budget: clk pin to every line within half a period, 1.25 ns, at both Liberty corners,
# as the inputs have the other half: the level then stands for the chip's second half, which
# holds the switches' gate edges (the next block), the envelope's transition (at most 0.5 ns,
# specification) and the benches' windows. The lines have no hold requirement (the attenuator
# takes them as they come): the earliest is held to 0 ns.
set line_budget [expr {0.5 * $clk_period}]
set_output_delay -clock clk -max [expr {$clk_period - $line_budget}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Line edges: at most 80 ps 10-90 % at the switch's gate (the attenuator's budget), at the slow
# Liberty corner. The Liberty measures slew 20-80 % (slew_lower/upper_threshold_pct 20/80,
# slew_derate_from_library 1, all three corners), so on a ramp 80 ps 10-90 is 60 ps 20-80 (60 %
# of the swing against 80 %); on an exponential (RC) edge it would be 50 ps (ln 4 / ln 9 of it).
# The route's resistance slows the edge from port to gate by sqrt(s^2 + (ln 4 R (Cw/2 + Cg))^2):
# under 3 ps on all lines but t0 and t1 (8 and 12 ps). The limit is set on the output ports: the
# resizer does not repair a port's own limit, so post_cts.tcl sizes each line's output buffer up
# to it (line_edge_max), and the figures count every line over it among the electrical
# violations. t0 and t1 cannot meet it: the largest stock buffer (sg13g2_buf_16) gives them 74
# and 91 ps at slow ("The heavy lines miss the 80 ps edge at the switch gate", failures.rst).
set line_edge_max 0.06
set_max_transition $line_edge_max [all_outputs]

# Inside the macro (and the lines' floor): Liberty slew at most 0.1 ns on every net. Set on the
# whole design, as the resizer repairs only that; below about 0.095 ns its repair_design never
# ends on this design (a gate behind the 23-fanout code register cannot meet the limit at any load
# and it buffers without end), and t1's buf_16 needs 0.1 ns at slow in any case.
set_max_transition 0.1 [current_design]

# Electrical limits of the library: fanout 8 (Liberty's default_max_fanout) on every net.
set_max_fanout 8 [current_design]
