array_edges: gate edges at the switches from the decoder's output cells, and the kick they give
* Plain ngspice deck: cells att_array and off_sw by name, ind_q12 (models/ind_q12.lib), the
* decoder's output cells (cells/decoder_lines.sp); logic high {vddd}.
* Every line is driven as the decoder drives it: a tr_line ramp 0 -> vddd -> 0 at the input of the
* line's output cell, the kit's transistors on vddd (line_<line>, cells/decoder_lines.sp), and the
* 17 fF route of
* cells/ammlevelpa_rf.sp, straight into the switch's gate (the array and off_sw hold no line
* driver). First window (1..5 ns): t1 (branch s1, the largest switch) and t0 (off_sw) toggle,
* every other line is held low. Second window (6..8 ns): all 30 array lines toggle at once. The
* array's node sits at vdd through the level law's node stand-in (123.5 ohm, 52.10 fF and L2 as
* ind_q12 with the law's value, as in benches/array_ac.sp); off_sw's node (PD2's input) through
* 200 ohm and a Q-12 inductor of 0.632 nH.
* Prints (10-90 % of vddd at the line, ps; mV):
*   s1_gate_rise_ps, s1_gate_fall_ps, offsw_gate_rise_ps, offsw_gate_fall_ps   first window
*   gate_rise_ps_E, gate_fall_ps_E, gate_delay_ps_E   every line E in the second window (delay:
*                                     50 % of the source ramp to 50 % of the line, rising)
*   gate_rise_max_ps, gate_fall_max_ps, gate_delay_min_ps, gate_delay_max_ps   over all 30
*   att_kick_mv, node_kick_mv (largest excursion of att and of off_sw's node from vdd in the
*   first window: the charge the switches' gates couple into the RF nodes); att_kick_all_mv
*   (att in the second window, all 30 lines switching together).
* A measurement that fails leaves 1 s in its figure, so it shows as a failed edge, never a pass.

.include cells/decoder_lines.sp
* the decoder's supply (its output cells'), at the decoder's high level
Vddd vddd 0 {vddd}
.param rdev = 123.538 cdev = 52.098f l2val = 0.29268n
.csparam vsup = {vdd}
.csparam vlog = {vddd}
Vrf vrf 0 {vdd}

XARR att t1 t2 t3 t4 t5 t6 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g4_0 g4_1 g4_2 g4_3
+ g5_0 g5_1 g5_2 g5_3 g6_0 g6_1 g6_2 g6_3 g7_0 g7_1 g7_2 g7_3 0 att_array
RDEV att vrf {rdev}
CDEV att vrf {cdev}
XL2 att vrf ind_q12 l={l2val}

XOS node t0 0 off_sw
RNO node vrf 200
XLO node vrf ind_q12 l=0.632n

* t1 toggles in both windows; t0 in the first; every other array line in the second
V1 s1 0 pwl(0 0 1n 0 {1n+tr_line} {vddd} 5n {vddd} {5n+tr_line} 0 6n 0 {6n+tr_line} {vddd} 8n {vddd} {8n+tr_line} 0)
X1 s1 t1 vddd 0 line_t1
Cr1 t1 0 17f
V0 s0 0 pwl(0 0 1n 0 {1n+tr_line} {vddd} 5n {vddd} {5n+tr_line} 0)
X0 s0 t0 vddd 0 line_t0
Cr0 t0 0 17f
VA sa 0 pwl(0 0 6n 0 {6n+tr_line} {vddd} 8n {vddd} {8n+tr_line} 0)
X_t2 sa t2 vddd 0 line_t2
Cr_t2 t2 0 17f
X_t3 sa t3 vddd 0 line_t3
Cr_t3 t3 0 17f
X_t4 sa t4 vddd 0 line_t4
Cr_t4 t4 0 17f
X_t5 sa t5 vddd 0 line_t5
Cr_t5 t5 0 17f
X_t6 sa t6 vddd 0 line_t6
Cr_t6 t6 0 17f
X_g2_0 sa g2_0 vddd 0 line_g0
Cr_g2_0 g2_0 0 17f
X_g2_1 sa g2_1 vddd 0 line_g1
Cr_g2_1 g2_1 0 17f
X_g2_2 sa g2_2 vddd 0 line_g2
Cr_g2_2 g2_2 0 17f
X_g2_3 sa g2_3 vddd 0 line_g3
Cr_g2_3 g2_3 0 17f
X_g3_0 sa g3_0 vddd 0 line_g4
Cr_g3_0 g3_0 0 17f
X_g3_1 sa g3_1 vddd 0 line_g5
Cr_g3_1 g3_1 0 17f
X_g3_2 sa g3_2 vddd 0 line_g6
Cr_g3_2 g3_2 0 17f
X_g3_3 sa g3_3 vddd 0 line_g7
Cr_g3_3 g3_3 0 17f
X_g4_0 sa g4_0 vddd 0 line_g8
Cr_g4_0 g4_0 0 17f
X_g4_1 sa g4_1 vddd 0 line_g9
Cr_g4_1 g4_1 0 17f
X_g4_2 sa g4_2 vddd 0 line_g10
Cr_g4_2 g4_2 0 17f
X_g4_3 sa g4_3 vddd 0 line_g11
Cr_g4_3 g4_3 0 17f
X_g5_0 sa g5_0 vddd 0 line_g12
Cr_g5_0 g5_0 0 17f
X_g5_1 sa g5_1 vddd 0 line_g13
Cr_g5_1 g5_1 0 17f
X_g5_2 sa g5_2 vddd 0 line_g14
Cr_g5_2 g5_2 0 17f
X_g5_3 sa g5_3 vddd 0 line_g15
Cr_g5_3 g5_3 0 17f
X_g6_0 sa g6_0 vddd 0 line_g16
Cr_g6_0 g6_0 0 17f
X_g6_1 sa g6_1 vddd 0 line_g17
Cr_g6_1 g6_1 0 17f
X_g6_2 sa g6_2 vddd 0 line_g18
Cr_g6_2 g6_2 0 17f
X_g6_3 sa g6_3 vddd 0 line_g19
Cr_g6_3 g6_3 0 17f
X_g7_0 sa g7_0 vddd 0 line_g20
Cr_g7_0 g7_0 0 17f
X_g7_1 sa g7_1 vddd 0 line_g21
Cr_g7_1 g7_1 0 17f
X_g7_2 sa g7_2 vddd 0 line_g22
Cr_g7_2 g7_2 0 17f
X_g7_3 sa g7_3 vddd 0 line_g23
Cr_g7_3 g7_3 0 17f

.option method=gear reltol=1e-4
.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(g2_0) v(g2_1) v(g2_2) v(g2_3) v(g3_0) v(g3_1) v(g3_2) v(g3_3) v(g4_0) v(g4_1) v(g4_2) v(g4_3) v(g5_0) v(g5_1) v(g5_2) v(g5_3) v(g6_0) v(g6_1) v(g6_2) v(g6_3) v(g7_0) v(g7_1) v(g7_2) v(g7_3)
.save v(t0) v(att) v(node) v(s1) v(sa)

.control
* the largest step is 0.999 ps, not 1 ps: a step grid that lands on the sources' breakpoints
* left ngspice a 2.5e-24 s step at one of them in 5 of 20 trim samples with the
* output cells as transistors ('Timestep too small'; "Design failures")
tran 1p 8.6n 0 0.999p
set numdgt = 6
let v10 = 0.1*vlog
let v50 = 0.5*vlog
let v90 = 0.9*vlog
* --- first window: s1 and off_sw alone ---
let tr1 = 1
let tf1 = 1
let tr0 = 1
let tf0 = 1
meas tran tr1 trig v(t1) val=$&v10 rise=1 targ v(t1) val=$&v90 rise=1
meas tran tf1 trig v(t1) val=$&v90 fall=1 targ v(t1) val=$&v10 fall=1
meas tran tr0 trig v(t0) val=$&v10 rise=1 targ v(t0) val=$&v90 rise=1
meas tran tf0 trig v(t0) val=$&v90 fall=1 targ v(t0) val=$&v10 fall=1
meas tran att_max max v(att) from=0.5n to=5.9n
meas tran att_min min v(att) from=0.5n to=5.9n
meas tran atta_max max v(att) from=5.9n to=8.6n
meas tran atta_min min v(att) from=5.9n to=8.6n
meas tran nd_max max v(node) from=0.5n to=5.9n
meas tran nd_min min v(node) from=0.5n to=5.9n
let s1_gate_rise_ps = tr1*1e12
let s1_gate_fall_ps = tf1*1e12
let offsw_gate_rise_ps = tr0*1e12
let offsw_gate_fall_ps = tf0*1e12
let att_kick_mv = 1e3*max(att_max - vsup, vsup - att_min)
let att_kick_all_mv = 1e3*max(atta_max - vsup, vsup - atta_min)
let node_kick_mv = 1e3*max(nd_max - vsup, vsup - nd_min)
print s1_gate_rise_ps s1_gate_fall_ps offsw_gate_rise_ps offsw_gate_fall_ps
print att_kick_mv node_kick_mv att_kick_all_mv
* --- second window: all 30 lines at once ---
let gate_rise_max_ps = 0
let gate_fall_max_ps = 0
let gate_delay_min_ps = 1e12
let gate_delay_max_ps = 0
foreach e t1 t2 t3 t4 t5 t6 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g4_0 g4_1 g4_2 g4_3 g5_0 g5_1 g5_2 g5_3 g6_0 g6_1 g6_2 g6_3 g7_0 g7_1 g7_2 g7_3
  let tr = 1
  let tf = 1
  let td = 1
  meas tran tr trig v($e) val=$&v10 td=5.5n rise=1 targ v($e) val=$&v90 td=5.5n rise=1
  meas tran tf trig v($e) val=$&v90 td=7.5n fall=1 targ v($e) val=$&v10 td=7.5n fall=1
  meas tran td trig v(sa) val=$&v50 td=5.5n rise=1 targ v($e) val=$&v50 td=5.5n rise=1
  let gate_rise_ps_$e = tr*1e12
  let gate_fall_ps_$e = tf*1e12
  let gate_delay_ps_$e = td*1e12
  print gate_rise_ps_$e gate_fall_ps_$e gate_delay_ps_$e
  let gate_rise_max_ps = max(gate_rise_max_ps, tr*1e12)
  let gate_fall_max_ps = max(gate_fall_max_ps, tf*1e12)
  let gate_delay_max_ps = max(gate_delay_max_ps, td*1e12)
  let gate_delay_min_ps = min(gate_delay_min_ps, td*1e12)
end
print gate_rise_max_ps gate_fall_max_ps gate_delay_min_ps gate_delay_max_ps
.endc
.end
