* ammlevelpa_rf: the RF chain of ammlevelpa, wired from its leaf cells with the lumped
* inductors (models/ind_q12.lib, Q = 12 at 16.8 GHz, outside the drawn core).
*   rf_in -PD1- L1 node (off_sw) -PD2- attenuator node (att_array) -PD3- L3 node -PA- rf_out
* The decoder's lines come in as t[6:0] and g[23:0] (g[(N-2)*4+b] is level N's trim bit b),
* each straight from the decoder's output cell to its switch's gate (no line driver between).
* Not listed to the sign-off tool: benches .include it, and it instantiates the listed cells.
* Ports: rf_in rf_out vcc gnd iref t0..t6 g0..g23
*
* The load inductors, in nH, as parameters: benches/stab.sp builds each stage's own 2-port
* with the same values. L2 is the level law's on the drawn array (design/level_law.py --extracted
* prints l2_nh): it tunes the attenuator node at level 7, mid trim, with the extracted array's
* capacitance.
.param l1_nh = 1.025
.param l2_nh = 0.29268
.param l3_nh = 0.4962
.subckt ammlevelpa_rf rf_in rf_out vcc gnd iref t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
Xbias iref vb1 vb2 vb3 vb4 vcc gnd bias
Xpd1 rf_in n1 vb1 vcc gnd pd1
* L1: resonates the L1 node (PD1's collector, PD2's input, off_sw's off capacitance) at 16.8 GHz
XL1 vcc n1 ind_q12 l={l1_nh*1e-9}
* estimated wire load: the L1 node's route to its inductor outside the core, about 100 um
* of top metal (about 0.08 fF/um)
Cw1 n1 gnd 8f
Xoff n1 t0 gnd off_sw
Xpd2 n1 n2 vb2 vcc gnd pd2
* L2: resonates the attenuator node at level 7 (mid trim) at 16.8 GHz, off switches included
XL2 vcc n2 ind_q12 l={l2_nh*1e-9}
* estimated wire load: the attenuator node's route to L2 and to the array, about 100 um
Cw2 n2 gnd 8f
Xatt n2 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 gnd att_array
Xpd3 n2 n3 vb3 vcc gnd pd3
* L3: resonates the L3 node (PD3's collector and the PA's input) at 16.8 GHz
XL3 vcc n3 ind_q12 l={l3_nh*1e-9}
* estimated wire load: the L3 node's route to its inductor, about 100 um
Cw3 n3 gnd 8f
Xpa n3 rf_out vb4 vcc gnd pa
* estimated wire load: each line's route from the decoder's output cell to its switch, about
* 100 um of Metal2-Metal4 at the platform's 0.173 fF/um (flow/constraint.sdc): 17 fF a line
Cr_t0 t0 gnd 17f
Cr_t1 t1 gnd 17f
Cr_t2 t2 gnd 17f
Cr_t3 t3 gnd 17f
Cr_t4 t4 gnd 17f
Cr_t5 t5 gnd 17f
Cr_t6 t6 gnd 17f
Cr_g0 g0 gnd 17f
Cr_g1 g1 gnd 17f
Cr_g2 g2 gnd 17f
Cr_g3 g3 gnd 17f
Cr_g4 g4 gnd 17f
Cr_g5 g5 gnd 17f
Cr_g6 g6 gnd 17f
Cr_g7 g7 gnd 17f
Cr_g8 g8 gnd 17f
Cr_g9 g9 gnd 17f
Cr_g10 g10 gnd 17f
Cr_g11 g11 gnd 17f
Cr_g12 g12 gnd 17f
Cr_g13 g13 gnd 17f
Cr_g14 g14 gnd 17f
Cr_g15 g15 gnd 17f
Cr_g16 g16 gnd 17f
Cr_g17 g17 gnd 17f
Cr_g18 g18 gnd 17f
Cr_g19 g19 gnd 17f
Cr_g20 g20 gnd 17f
Cr_g21 g21 gnd 17f
Cr_g22 g22 gnd 17f
Cr_g23 g23 gnd 17f
.ends ammlevelpa_rf
