* ammlevelpa: the whole driver, the RF chain (ammlevelpa_rf) and its decoder.
* The decoder (rtl/decoder.sv) runs in Icarus Verilog through ngspice's d_cosim inside
* decoder_cosim (cells/decoder_cosim.sp), whose 31 lines leave through the decoder's output
* cells on vddd (cells/decoder_lines.sp) straight into the switches' gates of off_sw and att_array.
* Not listed to the sign-off tool: benches .include it.
* Ports: rf_in rf_out vcc vddd gnd iref clk rst_n code0 code1 code2 trim0..trim23
*        (trim[(N-2)*4 + b] = trimN[b], N = 2..7, b = 0..3)
.include cells/ammlevelpa_rf.sp
.include cells/decoder_cosim.sp
.subckt ammlevelpa rf_in rf_out vcc vddd gnd iref clk rst_n code0 code1 code2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
Xdec clk rst_n code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 vddd gnd decoder_cosim
Xrf rf_in rf_out vcc gnd iref t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 ammlevelpa_rf
.ends ammlevelpa
