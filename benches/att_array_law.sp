att_array_law: the level law of the attenuator array alone at 16.8 GHz, node stand-in retuned
* Plain ngspice deck: cell att_array by name (schematic, or the extracted layout under signoff),
* the decoder's lines are DC sources at {vdd} (its supply follows vdd) through the decoder's
* output cells; the array has no supply port (its lines drive the switches' gates directly).
* One AC point at 16.8 GHz per state; the array is driven at `att` (which sits at vdd DC, as the
* L2 node does), so only the cell's ports are used.  With Y(L) the admittance into att in the
* state of level L (every level's trim at code 7), the node stand-in is the level law's own node
* model (design/level_law.py, benches/array_ac.sp): Y_dev = 1/rdev + j w cdev (the driver's chain
* without the array) and L2 with Q = 12 (models/ind_q12.lib), L2 retuned here so that the node's
* susceptance is zero at level 7 with THIS array (as the law tunes it), so the figures say what
* the drawn array does to the law once L2 follows it:
*   A_L = 1 / | Y_dev + Y_L2 + Y(L) |,  Im(Y_dev + Y_L2 + Y(7)) = 0
* Prints (ohm, nH, fF, %, dB):
*   l2_nh            L2 that tunes the node at level 7 with this array (the driver's L2 is the
*                    law's, cells/ammlevelpa_rf.sp .param l2_nh)
*   c7_ff            capacitance into att at level 7 (array, its wiring, Catt in series)
*   coff_ff          capacitance into att with every switch off
*   err_lN_pct       A_N/A_1 against sqrt(N) p_N, N = 2..7 (p_N: the predistortion the array
*                    was sized with, from the generated section of cells/att_array.sp)
*   err_max_pct      the worst |err_lN_pct|
*   lsb_l2_pct, lsb_l7_pct   level 2 and level 7 at trim code 8 against code 7 (one LSB, 2.15 %)
*   loss_l7_db       level 7 against the node without the array, L2 tuned to the node alone
*   catt_x_ohm       Catt's series reactance |X| at 16.8 GHz, (v(att) - v(na)) / i with every
*                    switch off (the architecture's budget: <= 5 ohm); catt_pf the same as pF
* Only catt_x_ohm is held by a row (signoff/att_array.toml); the law's figures are printed for
* the record of what the drawn array does to the law.

* node stand-in: design/attenuator_node.txt at 27 C, 1.2 V (G = 8.094660e-3 S, C = 52.0982 fF; the
* node run of 2026-12-21 with every line of the chain held low through its output cell)
.param rdev = 123.538 cdev = 52.098f
.param p2 = 1.0156 p3 = 1.0243 p4 = 1.0305 p5 = 1.0350 p6 = 1.0378 p7 = 1.0413
.csparam rdev = {rdev}
.csparam cdev = {cdev}
.csparam vhi = {vdd}
.csparam p2 = {p2}
.csparam p3 = {p3}
.csparam p4 = {p4}
.csparam p5 = {p5}
.csparam p6 = {p6}
.csparam p7 = {p7}

Vatt att 0 dc {vdd} ac 1
XDUT att t1 t2 t3 t4 t5 t6 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g4_0 g4_1 g4_2 g4_3
+ g5_0 g5_1 g5_2 g5_3 g6_0 g6_1 g6_2 g6_3 g7_0 g7_1 g7_2 g7_3 0 att_array

* lines: DC sources through each line's decoder output cell (cells/decoder_lines.sp) and the
* 17 fF route of cells/ammlevelpa_rf.sp, as in the whole driver: at 16.8 GHz an on switch's
* element depends on its gate's termination (the level law sizes the array for this one)
.include cells/decoder_lines.sp
* the decoder's supply (its output cells'), at the decoder's high level
Vddd vddd 0 {vdd}
Vs1 t1_s 0 0
Xo_t1 t1_s t1 vddd 0 line_t1
Cr_t1 t1 0 17f
Vs2 t2_s 0 0
Xo_t2 t2_s t2 vddd 0 line_t2
Cr_t2 t2 0 17f
Vs3 t3_s 0 0
Xo_t3 t3_s t3 vddd 0 line_t3
Cr_t3 t3 0 17f
Vs4 t4_s 0 0
Xo_t4 t4_s t4 vddd 0 line_t4
Cr_t4 t4 0 17f
Vs5 t5_s 0 0
Xo_t5 t5_s t5 vddd 0 line_t5
Cr_t5 t5 0 17f
Vs6 t6_s 0 0
Xo_t6 t6_s t6 vddd 0 line_t6
Cr_t6 t6 0 17f
Vt2_0 g2_0_s 0 0
Xo_g2_0 g2_0_s g2_0 vddd 0 line_g0
Cr_g2_0 g2_0 0 17f
Vt2_1 g2_1_s 0 0
Xo_g2_1 g2_1_s g2_1 vddd 0 line_g1
Cr_g2_1 g2_1 0 17f
Vt2_2 g2_2_s 0 0
Xo_g2_2 g2_2_s g2_2 vddd 0 line_g2
Cr_g2_2 g2_2 0 17f
Vt2_3 g2_3_s 0 0
Xo_g2_3 g2_3_s g2_3 vddd 0 line_g3
Cr_g2_3 g2_3 0 17f
Vt3_0 g3_0_s 0 0
Xo_g3_0 g3_0_s g3_0 vddd 0 line_g4
Cr_g3_0 g3_0 0 17f
Vt3_1 g3_1_s 0 0
Xo_g3_1 g3_1_s g3_1 vddd 0 line_g5
Cr_g3_1 g3_1 0 17f
Vt3_2 g3_2_s 0 0
Xo_g3_2 g3_2_s g3_2 vddd 0 line_g6
Cr_g3_2 g3_2 0 17f
Vt3_3 g3_3_s 0 0
Xo_g3_3 g3_3_s g3_3 vddd 0 line_g7
Cr_g3_3 g3_3 0 17f
Vt4_0 g4_0_s 0 0
Xo_g4_0 g4_0_s g4_0 vddd 0 line_g8
Cr_g4_0 g4_0 0 17f
Vt4_1 g4_1_s 0 0
Xo_g4_1 g4_1_s g4_1 vddd 0 line_g9
Cr_g4_1 g4_1 0 17f
Vt4_2 g4_2_s 0 0
Xo_g4_2 g4_2_s g4_2 vddd 0 line_g10
Cr_g4_2 g4_2 0 17f
Vt4_3 g4_3_s 0 0
Xo_g4_3 g4_3_s g4_3 vddd 0 line_g11
Cr_g4_3 g4_3 0 17f
Vt5_0 g5_0_s 0 0
Xo_g5_0 g5_0_s g5_0 vddd 0 line_g12
Cr_g5_0 g5_0 0 17f
Vt5_1 g5_1_s 0 0
Xo_g5_1 g5_1_s g5_1 vddd 0 line_g13
Cr_g5_1 g5_1 0 17f
Vt5_2 g5_2_s 0 0
Xo_g5_2 g5_2_s g5_2 vddd 0 line_g14
Cr_g5_2 g5_2 0 17f
Vt5_3 g5_3_s 0 0
Xo_g5_3 g5_3_s g5_3 vddd 0 line_g15
Cr_g5_3 g5_3 0 17f
Vt6_0 g6_0_s 0 0
Xo_g6_0 g6_0_s g6_0 vddd 0 line_g16
Cr_g6_0 g6_0 0 17f
Vt6_1 g6_1_s 0 0
Xo_g6_1 g6_1_s g6_1 vddd 0 line_g17
Cr_g6_1 g6_1 0 17f
Vt6_2 g6_2_s 0 0
Xo_g6_2 g6_2_s g6_2 vddd 0 line_g18
Cr_g6_2 g6_2 0 17f
Vt6_3 g6_3_s 0 0
Xo_g6_3 g6_3_s g6_3 vddd 0 line_g19
Cr_g6_3 g6_3 0 17f
Vt7_0 g7_0_s 0 0
Xo_g7_0 g7_0_s g7_0 vddd 0 line_g20
Cr_g7_0 g7_0 0 17f
Vt7_1 g7_1_s 0 0
Xo_g7_1 g7_1_s g7_1 vddd 0 line_g21
Cr_g7_1 g7_1 0 17f
Vt7_2 g7_2_s 0 0
Xo_g7_2 g7_2_s g7_2 vddd 0 line_g22
Cr_g7_2 g7_2 0 17f
Vt7_3 g7_3_s 0 0
Xo_g7_3 g7_3_s g7_3 vddd 0 line_g23
Cr_g7_3 g7_3 0 17f

.option method=gear reltol=1e-4

.control
set num_threads=1
set numdgt = 8
setplot const
let w0 = 2*pi*16.8e9
let pre = unitvec(8)
let pre[2] = p2
let pre[3] = p3
let pre[4] = p4
let pre[5] = p5
let pre[6] = p6
let pre[7] = p7
* states: (level, trim code of that level); level 99 = every switch off
compose lvls values 7 1 2 3 4 5 6 2 7 99
compose tcs  values 7 7 7 7 7 7 7 8 8 0
let yre = vector(10)
let yim = vector(10)
let st = 0
while st < 10
  setplot const
  let lc = lvls[st]
  let tc = tcs[st]
* thermometer lines: t[k] high for level <= k (level 99: none)
  let k = 1
  while k <= 6
    if lc le k
      alter vs$&k dc = $&vhi
    else
      alter vs$&k dc = 0
    end
    let k = k + 1
  end
* trim lines: gN[b] high for level N and bit b of that level's code
  let i = 0
  foreach e t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 t4_0 t4_1 t4_2 t4_3 t5_0 t5_1 t5_2 t5_3 t6_0 t6_1 t6_2 t6_3 t7_0 t7_1 t7_2 t7_3
    let n = floor(i/4) + 2
    let b = i - 4*floor(i/4)
    let bit = floor(tc/2^b) - 2*floor(tc/2^(b+1))
    if (lc eq n) and (bit eq 1)
      alter v$e dc = $&vhi
    else
      alter v$e dc = 0
    end
    let i = i + 1
  end
  ac lin 1 16.8e9 16.8e9
  let yatt = -i(Vatt)
  set acpl = $curplot
  setplot const
  let yre[st] = real({$acpl}.yatt)
  let yim[st] = imag({$acpl}.yatt)
  let st = st + 1
end

setplot const
* L2 (Q = 12, series R = w0 L / 12) tuned so that Im(Y_dev + Y_L2 + Y(7)) = 0
let bsum = w0*cdev + yim[0]
let wl = 1/(bsum*(1 + 1/144))
let l2_nh = 1e9*wl/w0
let gl2 = bsum/12
let gnode = 1/rdev + gl2
let c7_ff = 1e15*yim[0]/w0
let coff_ff = 1e15*yim[9]/w0
print l2_nh c7_ff coff_ff
* amplitudes A = 1/|Y|, states 0..8
let amp = vector(9)
let j = 0
while j < 9
  let amp[j] = 1/sqrt((gnode + yre[j])^2 + (yim[j] - yim[0])^2)
  let j = j + 1
end
* A_N/A_1 against sqrt(N) p_N: amp index 1 is level 1, N = 2..6 at index N, level 7 at index 0
let a1 = amp[1]
let err_l2_pct = 100*(amp[2]/a1/(sqrt(2)*pre[2]) - 1)
let err_l3_pct = 100*(amp[3]/a1/(sqrt(3)*pre[3]) - 1)
let err_l4_pct = 100*(amp[4]/a1/(sqrt(4)*pre[4]) - 1)
let err_l5_pct = 100*(amp[5]/a1/(sqrt(5)*pre[5]) - 1)
let err_l6_pct = 100*(amp[6]/a1/(sqrt(6)*pre[6]) - 1)
let err_l7_pct = 100*(amp[0]/a1/(sqrt(7)*pre[7]) - 1)
let errs = vector(6)
let errs[0] = abs(err_l2_pct)
let errs[1] = abs(err_l3_pct)
let errs[2] = abs(err_l4_pct)
let errs[3] = abs(err_l5_pct)
let errs[4] = abs(err_l6_pct)
let errs[5] = abs(err_l7_pct)
let err_max_pct = vecmax(errs)
print err_l2_pct err_l3_pct err_l4_pct err_l5_pct err_l6_pct err_l7_pct err_max_pct
let lsb_l2_pct = 100*(amp[7]/amp[2] - 1)
let lsb_l7_pct = 100*(amp[8]/amp[0] - 1)
print lsb_l2_pct lsb_l7_pct
* the node without the array: L2 tuned to Y_dev alone
let g0 = 1/rdev + w0*cdev/12
let loss_l7_db = 20*log10(amp[0]*g0)
print loss_l7_db
* Catt: every line is low after the last state (level 99, trim 0)
ac lin 1 16.8e9 16.8e9
let zcat = (v(att) - v(xdut.na))/(-i(Vatt))
let catt_x_ohm = abs(imag(zcat))
let catt_pf = 1e12/(w0*catt_x_ohm)
print catt_x_ohm catt_pf
.endc
.end
