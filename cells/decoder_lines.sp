* decoder_lines: the decoder's 31 output cells as the analog netlists see them.
* Each line leaves the decoder (rtl/decoder.sv through the kit's stock OpenROAD flow, flow/)
* through a standard cell on vddd, straight into its switch's gate: the array and off_sw hold no
* line driver of their own. Each line's cell is the one the decoder's flow routes on it: its
* output buffer sized up (flow/post_cts.tcl) until the port's slew, 20-80 %, is within 80 % of
* the lines' 60 ps limit at the slow and fast Liberty corners, or the buffer is the largest
* (flow/constraint.sdc, with each line's load: the switch's gate at 0.26 fF a unit finger on, its
* extracted gate wiring and 17 fF of route; the decoder through OpenROAD, build/flow/lines.txt,
* run of 2026-12-21). An output cell is modelled as a short ramp, tr_line (about the cell's own
* edge into no load at typical), behind its equivalent output resistance ro_<line>: the rise of
* the cell's Liberty slew with its load at typical, slew(C) - slew(0) = ln 4 ro C:
*   sg13g2_buf_16  173 ohm   t0 t1 t2 t3 g3 g7 g15
*   sg13g2_buf_8   344 ohm   the other 24 lines
* t0 and t1 (off_sw's and s1's 131 and 161 fF) miss the 60 ps on buf_16, the largest stock
* buffer: 74 and 86 ps at slow ("Design failures", "The heavy lines miss the 80 ps edge at the
* switch gate"; design review D1, which first found the least cells' edges, up to 118 ps 10-90
* at slow with the kit's transistor cells).
* The model holds the typical resistance at every corner: at the slow corner the cells are about
* 1.5 times weaker, so the benches' gate edges there are faster than the cells', and a resistor
* is not the cells' exact termination at 16.8 GHz (design review, D1 and D3).
* Lines are named as the decoder's ports: t0..t6, g0..g23 (g[(N-2)*4 + b] is level N's trim bit
* b). Used by the co-simulation wrapper (cells/decoder_cosim.sp) and by every bench that drives
* the lines from sources instead of the decoder (benches/sweep.sp, quiet.sp, stab.sp,
* model_driver.sp, model_chain.sp, model_array.sp, att_array_law.sp, array_ac.sp,
* array_edges.sp) and the level law (design/level_law.py), since at 16.8 GHz an on element's
* admittance depends on its gate's termination.
.param tr_line = 20p
.param ro_t0 = 173 ro_t1 = 173 ro_t2 = 173 ro_t3 = 173 ro_t4 = 344 ro_t5 = 344
.param ro_t6 = 344 ro_g0 = 344 ro_g1 = 344 ro_g2 = 344 ro_g3 = 173 ro_g4 = 344
.param ro_g5 = 344 ro_g6 = 344 ro_g7 = 173 ro_g8 = 344 ro_g9 = 344 ro_g10 = 344
.param ro_g11 = 344 ro_g12 = 344 ro_g13 = 344 ro_g14 = 344 ro_g15 = 173 ro_g16 = 344
.param ro_g17 = 344 ro_g18 = 344 ro_g19 = 344 ro_g20 = 344 ro_g21 = 344 ro_g22 = 344
.param ro_g23 = 344
