* ammlevelpa_rf: the RF chain of ammlevelpa, wired from its leaf cells with the lumped
* inductors (models/ind_q12.lib, Q = 12 at 16.8 GHz, outside the drawn core).
*   rf_in -PD1- L1 node (off_sw) -PD2- attenuator node (att_array) -PD3- L3 node -PA- rf_out
* The decoder's lines come in as t[6:0] and g[23:0] (g[(N-2)*4+b] is level N's trim bit b).
* Not listed to the sign-off tool: benches .include it, and it instantiates the listed cells.
* Ports: rf_in rf_out vcc gnd iref t0..t6 g0..g23
*
* The load inductors, in nH, as parameters: benches/stab.sp builds each stage's own 2-port
* with the same values. L2 is the level law's on the drawn array (design/level_law.py --extracted
* prints l2_nh): it tunes the attenuator node at level 7, mid trim, with the extracted array's
* capacitance.
.param l1_nh = 1.025
.param l2_nh = 0.29150
.param l3_nh = 0.4962
.subckt ammlevelpa_rf rf_in rf_out vcc gnd iref t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
Xbias iref vb1 vb2 vb3 vb4 vcc gnd bias
Xpd1 rf_in n1 vb1 vcc gnd pd1
* L1: resonates the L1 node (PD1's collector, PD2's input, off_sw's off capacitance) at 16.8 GHz
XL1 vcc n1 ind_q12 l={l1_nh*1e-9}
* estimated wire load: the L1 node's route to its inductor outside the core, about 100 um
* of top metal (about 0.08 fF/um)
Cw1 n1 gnd 8f
Xoff n1 t0 vcc gnd off_sw
Xpd2 n1 n2 vb2 vcc gnd pd2
* L2: resonates the attenuator node at level 7 (mid trim) at 16.8 GHz, off switches included
XL2 vcc n2 ind_q12 l={l2_nh*1e-9}
* estimated wire load: the attenuator node's route to L2 and to the array, about 100 um
Cw2 n2 gnd 8f
Xatt n2 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 vcc gnd att_array
Xpd3 n2 n3 vb3 vcc gnd pd3
* L3: resonates the L3 node (PD3's collector and the PA's input) at 16.8 GHz
XL3 vcc n3 ind_q12 l={l3_nh*1e-9}
* estimated wire load: the L3 node's route to its inductor, about 100 um
Cw3 n3 gnd 8f
Xpa n3 rf_out vb4 vcc gnd pa
.ends ammlevelpa_rf
