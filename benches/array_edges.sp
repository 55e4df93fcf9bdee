array_edges: line-driver edges at the switch gates and idle supply current
* Plain ngspice deck: cells att_array and off_sw by name, ind_q12 (models/ind_q12.lib), supply
* {vdd}, logic high {vddd}.
* Lines are driven 0 -> vddd -> 0 with 50 ps edges through 100 ohm, as from the decoder's wrapper.
* First window (1..5 ns): t1 (branch s1, the largest switch) and t0 (off_sw) toggle, every other
* line is held low.  Second window (6..8 ns): all 30 array lines toggle at once.  Each cell has its
* own vcc source, so the drivers' supply current is read alone.  The array's node sits at vcc
* through the level law's node stand-in (124.6 ohm, 52.43 fF and L2 as ind_q12 with the law's
* value, as in benches/array_ac.sp); off_sw's node (PD2's input) through 200 ohm and a Q-12
* inductor of 0.632 nH.
* Prints (10-90 % of vdd at the switch gate, ps; currents nA; mV):
*   s1_gate_rise_ps, s1_gate_fall_ps, offsw_gate_rise_ps, offsw_gate_fall_ps   first window
*   gate_rise_ps_E, gate_fall_ps_E, gate_delay_ps_E   every element E in the second window (delay:
*                                     50 % of the line to 50 % of the gate, rising)
*   gate_rise_max_ps, gate_fall_max_ps, gate_delay_min_ps, gate_delay_max_ps   over all 30
*   idd_array_low_na, idd_array_high_na, idd_offsw_low_na, idd_offsw_high_na (mean supply
*   current of each cell's line drivers, lines idle low and with the toggled line idle high, 3 ns
*   after its edge, when the array node has settled); idd_array_all_high_na (all 30 lines high)
*   att_kick_mv, node_kick_mv (largest excursion of att and of off_sw's node from vcc in the
*   first window: the charge the switches' gates couple into the RF nodes); att_kick_all_mv
*   (att in the second window, all 30 lines switching together).
* A measurement that fails leaves 1 s in its figure, so it shows as a failed edge, never a pass.

.param rdev = 124.642 cdev = 52.43f l2val = 0.49822n
.csparam vsup = {vdd}
Vcca vcca 0 {vdd}
Vcco vcco 0 {vdd}
Vrf vrf 0 {vdd}

XARR att t1 t2 t3 t4 t5 t6 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g4_0 g4_1 g4_2 g4_3
+ g5_0 g5_1 g5_2 g5_3 g6_0 g6_1 g6_2 g6_3 g7_0 g7_1 g7_2 g7_3 vcca 0 att_array
RDEV att vrf {rdev}
CDEV att vrf {cdev}
XL2 att vrf ind_q12 l={l2val}

XOS node t0 vcco 0 off_sw
RNO node vrf 200
XLO node vrf ind_q12 l=0.632n

* t1 toggles in both windows; t0 in the first; every other array line in the second
V1 s1 0 pwl(0 0 1n 0 1.05n {vddd} 5n {vddd} 5.05n 0 6n 0 6.05n {vddd} 8n {vddd} 8.05n 0)
R1 s1 t1 100
V0 s0 0 pulse(0 {vddd} 1n 50p 50p 3.95n 10n)
R0 s0 t0 100
VA sa 0 pwl(0 0 6n 0 6.05n {vddd} 8n {vddd} 8.05n 0)
R2 sa t2 100
R3 sa t3 100
R4 sa t4 100
R5 sa t5 100
R6 sa t6 100
R20 sa g2_0 100
R21 sa g2_1 100
R22 sa g2_2 100
R23 sa g2_3 100
R30 sa g3_0 100
R31 sa g3_1 100
R32 sa g3_2 100
R33 sa g3_3 100
R40 sa g4_0 100
R41 sa g4_1 100
R42 sa g4_2 100
R43 sa g4_3 100
R50 sa g5_0 100
R51 sa g5_1 100
R52 sa g5_2 100
R53 sa g5_3 100
R60 sa g6_0 100
R61 sa g6_1 100
R62 sa g6_2 100
R63 sa g6_3 100
R70 sa g7_0 100
R71 sa g7_1 100
R72 sa g7_2 100
R73 sa g7_3 100

.option method=gear reltol=1e-4
.save v(xarr.g_s1) v(xarr.g_s2) v(xarr.g_s3) v(xarr.g_s4) v(xarr.g_s5) v(xarr.g_s6)
.save v(xarr.g_t2_0) v(xarr.g_t2_1) v(xarr.g_t2_2) v(xarr.g_t2_3)
.save v(xarr.g_t3_0) v(xarr.g_t3_1) v(xarr.g_t3_2) v(xarr.g_t3_3)
.save v(xarr.g_t4_0) v(xarr.g_t4_1) v(xarr.g_t4_2) v(xarr.g_t4_3)
.save v(xarr.g_t5_0) v(xarr.g_t5_1) v(xarr.g_t5_2) v(xarr.g_t5_3)
.save v(xarr.g_t6_0) v(xarr.g_t6_1) v(xarr.g_t6_2) v(xarr.g_t6_3)
.save v(xarr.g_t7_0) v(xarr.g_t7_1) v(xarr.g_t7_2) v(xarr.g_t7_3)
.save v(xos.gsw) v(att) v(node) v(s1) v(sa) i(Vcca) i(Vcco)

.control
tran 1p 8.6n 0 1p
set numdgt = 6
let v10 = 0.1*vsup
let v50 = 0.5*vsup
let v90 = 0.9*vsup
* --- first window: s1 and off_sw alone ---
let tr1 = 1
let tf1 = 1
let tr0 = 1
let tf0 = 1
meas tran tr1 trig v(xarr.g_s1) val=$&v10 rise=1 targ v(xarr.g_s1) val=$&v90 rise=1
meas tran tf1 trig v(xarr.g_s1) val=$&v90 fall=1 targ v(xarr.g_s1) val=$&v10 fall=1
meas tran tr0 trig v(xos.gsw) val=$&v10 rise=1 targ v(xos.gsw) val=$&v90 rise=1
meas tran tf0 trig v(xos.gsw) val=$&v90 fall=1 targ v(xos.gsw) val=$&v10 fall=1
meas tran ia_lo avg i(Vcca) from=0.2n to=0.95n
meas tran ia_hi avg i(Vcca) from=4n to=4.95n
meas tran ia_all avg i(Vcca) from=7.2n to=7.95n
meas tran io_lo avg i(Vcco) from=0.2n to=0.95n
meas tran io_hi avg i(Vcco) from=4n to=4.95n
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
let idd_array_low_na = -ia_lo*1e9
let idd_array_high_na = -ia_hi*1e9
let idd_array_all_high_na = -ia_all*1e9
let idd_offsw_low_na = -io_lo*1e9
let idd_offsw_high_na = -io_hi*1e9
let att_kick_mv = 1e3*max(att_max - vsup, vsup - att_min)
let att_kick_all_mv = 1e3*max(atta_max - vsup, vsup - atta_min)
let node_kick_mv = 1e3*max(nd_max - vsup, vsup - nd_min)
print s1_gate_rise_ps s1_gate_fall_ps offsw_gate_rise_ps offsw_gate_fall_ps
print idd_array_low_na idd_array_high_na idd_array_all_high_na idd_offsw_low_na idd_offsw_high_na
print att_kick_mv node_kick_mv att_kick_all_mv
* --- second window: all 30 lines at once ---
let gate_rise_max_ps = 0
let gate_fall_max_ps = 0
let gate_delay_min_ps = 1e12
let gate_delay_max_ps = 0
foreach e s1 s2 s3 s4 s5 s6 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 t4_0 t4_1 t4_2 t4_3 t5_0 t5_1 t5_2 t5_3 t6_0 t6_1 t6_2 t6_3 t7_0 t7_1 t7_2 t7_3
  let tr = 1
  let tf = 1
  let td = 1
  meas tran tr trig v(xarr.g_$e) val=$&v10 td=5.5n rise=1 targ v(xarr.g_$e) val=$&v90 td=5.5n rise=1
  meas tran tf trig v(xarr.g_$e) val=$&v90 td=7.5n fall=1 targ v(xarr.g_$e) val=$&v10 td=7.5n fall=1
  meas tran td trig v(sa) val=$&v50 td=5.5n rise=1 targ v(xarr.g_$e) val=$&v50 td=5.5n rise=1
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
