# constraint.sdc: timing of the decoder (rtl/decoder.sv) for the ORFS flow (flow/config.mk)
# and for the figures that flow/figures.tcl reads from the routed macro.
# Units: ns and pF (the sg13g2_stdcell Liberty's).
# Inputs count from the registers' mean clock arrival ('signoff help timing'): the codes come
# from logic whose clock is balanced with this macro's registers. Outputs count from the clk
# pin: the lines go to the attenuator's line drivers, which are not registers, and the
# benches and the co-simulation wrapper (cells/decoder_cosim.sp, 190 ps at tt) take the
# clock-to-line delay from that pin, clock tree included.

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

# Outputs: the 31 lines. Each line's load is the input of its line driver's first stage
# (cells/att_array.sp, classes a..e: 4, 5.5, 8, 12, 24 fF; cells/off_sw.sp: 11 um of gate on
# t0, 19 fF at the array's 1.7 fF/um) plus the route from the macro to the driver row,
# assumed 100 um at the platform's 0.173 fF/um (setRC.tcl): 17 fF. Classes as the level law
# gave them in cells/att_array.sp (gN[b] is g[(N-2)*4+b]); re-read them when the law changes.
set line_route_pf 0.017
proc line_load {ports gate_pf} {
    global line_route_pf
    set_load [expr {$gate_pf + $line_route_pf}] [get_ports $ports]
}
line_load {t[0]} 0.019                                                  ;# off_sw driver
line_load {t[1]} 0.024                                                  ;# class e (s1)
line_load {t[2]} 0.012                                                  ;# class d (s2)
line_load {t[3] t[4] t[5]} 0.008                                        ;# class c
line_load {t[6]} 0.0055                                                 ;# class b
line_load {g[0] g[4] g[8] g[12] g[16] g[17] g[20] g[21]} 0.004          ;# class a
line_load {g[1] g[5] g[6] g[9] g[10] g[13] g[14] g[18] g[22]} 0.0055    ;# class b
line_load {g[2] g[3] g[7] g[11] g[15] g[19] g[23]} 0.008                ;# class c

# Line budget: clk pin to every line within half a period, 1.25 ns, at both Liberty corners,
# as the inputs have the other half: the level then stands for the chip's second half, which
# holds the line drivers (under 0.16 ns at slow, cells/att_array.sp), the envelope's
# transition (at most 0.5 ns, specification) and the benches' windows. The lines have no hold
# requirement (the attenuator takes them as they come): the earliest is held to 0 ns.
set line_budget [expr {0.5 * $clk_period}]
set_output_delay -clock clk -max [expr {$clk_period - $line_budget}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Line edges: Liberty slew (20-80 %) at most 0.1 ns, about 0.13 ns 10-90 on a ramp: the line
# drivers' first stages were sized for the wrapper's edges (70 ps 10-90 into 20 fF at tt).
# Set on the whole design: the resizer does not repair a limit set on the output ports alone
# (it left 31 lines at up to 0.29 ns), and 0.1 ns inside costs the macro about 12 % in area.
set_max_transition 0.1 [current_design]

# Electrical limits of the library: fanout 8 (Liberty's default_max_fanout) on every net.
set_max_fanout 8 [current_design]
