* decoder_cosim: the decoder (rtl/decoder.sv) inside a transistor-level netlist.
* ngspice's d_cosim runs it in Icarus Verilog (top decoder_cosim, rtl/decoder_cosim.sv,
* compiled by logic/decoder.mk to build/logic/decoder.vvp); XSPICE bridges carry the
* pins across. Each of the 31 lines leaves through the kit's transistor netlist of the output
* cell that the routed decoder puts on it (cells/decoder_lines.sp, on the vddd net), straight
* into its switch's gate: the output bridge drives that cell's input pin A, so the line's edge,
* its drive and its termination at 16.8 GHz are the cell's own at the corner.
*
* Ports: clk rst_n code0..code2 trim0..trim23 (trim[(N-2)*4 + b] = trimN[b]),
*        t0..t6 g0..g23 (g[(N-2)*4 + b] = g_N[b]), vddd gnd.
* Levels: inputs switch at half of the vddd port's voltage; the output bridges swing the cells'
*        inputs from 0 to the deck's .param vddd, which must equal the vddd port's voltage.
* Path: d_cosim's Icarus interface takes the compiled design from sim_args[0], with
*        no default (ngspice 45 stops with a segmentation fault without sim_args),
*        so it is given in full. $ROOT is the project's root, which the sign-off run
*        substitutes; a plain ngspice run needs it replaced by the root's path.
*        A missing compiled design is no error to ngspice: it prints "Unable to open
*        input file." and runs on with every line low. The build writes
*        build/logic/decoder_cosim.inc beside the design, and this file includes it,
*        so that a deck run before the build stops with an error instead.
* Timing: .param dec_dly and dec_edge set the clock pin to output-cell input delay and the edge
*        at the cells' inputs (10-90 %). They default to the routed decoder's figures at the
*        typical Liberty corner (cells/decoder_lines.sp: dec_in_dly_typ, dec_in_edge_typ, the
*        latest line's clock tree and flip-flop, from the flow); the benches that run the decoder
*        set them to the slow or fast Liberty corner's figures at the corresponding process
*        (ammlevelpa/command.py). The output cell's own delay and edge into its line are
*        simulated. benches/decoder_cosim_check.sp prints clock to line on t0 and t1.
* At time zero d_cosim holds every output low until the reset reaches the lines, one
*        clock-to-line delay later; the lines then read level 0.

.include cells/decoder_lines.sp
.param dec_dly = {dec_in_dly_typ} dec_edge = {dec_in_edge_typ}
.subckt decoder_cosim clk rst_n code0 code1 code2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ t0 t1 t2 t3 t4 t5 t6
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
+ vddd gnd

* Input threshold: half of vddd, the switching point of a CMOS input.
Eth th gnd vddd gnd 0.5

* Estimated pin load: an input buffer's gate (about 1.5 fF) and a short wire.
Cp_clk clk gnd 2f
Cp_rst_n rst_n gnd 2f
Cp_code0 code0 gnd 2f
Cp_code1 code1 gnd 2f
Cp_code2 code2 gnd 2f
Cp_trim0 trim0 gnd 2f
Cp_trim1 trim1 gnd 2f
Cp_trim2 trim2 gnd 2f
Cp_trim3 trim3 gnd 2f
Cp_trim4 trim4 gnd 2f
Cp_trim5 trim5 gnd 2f
Cp_trim6 trim6 gnd 2f
Cp_trim7 trim7 gnd 2f
Cp_trim8 trim8 gnd 2f
Cp_trim9 trim9 gnd 2f
Cp_trim10 trim10 gnd 2f
Cp_trim11 trim11 gnd 2f
Cp_trim12 trim12 gnd 2f
Cp_trim13 trim13 gnd 2f
Cp_trim14 trim14 gnd 2f
Cp_trim15 trim15 gnd 2f
Cp_trim16 trim16 gnd 2f
Cp_trim17 trim17 gnd 2f
Cp_trim18 trim18 gnd 2f
Cp_trim19 trim19 gnd 2f
Cp_trim20 trim20 gnd 2f
Cp_trim21 trim21 gnd 2f
Cp_trim22 trim22 gnd 2f
Cp_trim23 trim23 gnd 2f

* Inputs to the digital side, in the order of the top's one input vector, most
* significant bit first: din = {trim[23:0], code[2:0], rst_n, clk}.
* 1 ps bridge delay (the default is 1 ns).
Ain [ %vd(trim23 th) %vd(trim22 th) %vd(trim21 th) %vd(trim20 th) %vd(trim19 th)
+ %vd(trim18 th) %vd(trim17 th) %vd(trim16 th) %vd(trim15 th) %vd(trim14 th)
+ %vd(trim13 th) %vd(trim12 th) %vd(trim11 th) %vd(trim10 th) %vd(trim9 th)
+ %vd(trim8 th) %vd(trim7 th) %vd(trim6 th) %vd(trim5 th) %vd(trim4 th) %vd(trim3 th)
+ %vd(trim2 th) %vd(trim1 th) %vd(trim0 th) %vd(code2 th) %vd(code1 th) %vd(code0 th)
+ %vd(rst_n th) %vd(clk th) ]
+ [ d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15
+ d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_code2 d_code1 d_code0 d_rst_n d_clk ] dec_adc
.model dec_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* The decoder, one output vector most significant bit first: dout = {g[23:0], t[6:0]}.
* delay: the routed decoder's clock pin to the output cells' inputs at the corner (dec_dly), less
* the bridge's half edge (the input bridge's 1 ps is negligible).
.include $ROOT/build/logic/decoder_cosim.inc
Adec [ d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15
+ d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_code2 d_code1 d_code0 d_rst_n d_clk ]
+ [ d_g23 d_g22 d_g21 d_g20 d_g19 d_g18 d_g17 d_g16 d_g15 d_g14 d_g13 d_g12 d_g11 d_g10
+ d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 ] dec_vlog
.model dec_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/decoder.vvp"]
+ delay={dec_dly-dec_edge/1.6}

* Outputs: ramps between gnd and vddd at each output cell's input, 0-100 % in dec_edge / 0.8 (the
* default is 1 ns); an unknown output sits at vddd/2, where the cell amplifies it and the check
* bench sees it.
Aout [ d_g23 d_g22 d_g21 d_g20 d_g19 d_g18 d_g17 d_g16 d_g15 d_g14 d_g13 d_g12 d_g11
+ d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1
+ d_t0 ]
+ [ a_g23 a_g22 a_g21 a_g20 a_g19 a_g18 a_g17 a_g16 a_g15 a_g14 a_g13 a_g12 a_g11 a_g10
+ a_g9 a_g8 a_g7 a_g6 a_g5 a_g4 a_g3 a_g2 a_g1 a_g0 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 ] dec_dac
.model dec_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise={dec_edge/0.8} t_fall={dec_edge/0.8}

* Output of every line: the output cell that the routed decoder puts on it, as the kit's
* transistors on vddd (cells/decoder_lines.sp), straight into the switch's gate and the route.
Xcells a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_t6 a_g0 a_g1 a_g2 a_g3 a_g4 a_g5 a_g6 a_g7 a_g8 a_g9
+ a_g10 a_g11 a_g12 a_g13 a_g14 a_g15 a_g16 a_g17 a_g18 a_g19 a_g20 a_g21 a_g22 a_g23
+ t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19
+ g20 g21 g22 g23 vddd gnd decoder_lines
.ends decoder_cosim

