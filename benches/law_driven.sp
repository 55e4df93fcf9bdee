law_driven: the drawn array's whole-state level ratios on the attenuator node as the chain drives it
* Plain ngspice deck, run by python3 -m ammlevelpa.law_driven (bench law_driven of
* signoff/ammlevelpa.toml), which writes the run's copy with the corner's models and cells, this
* deck's project includes expanded, and the array's instance (Xatt) taken out of the chain
* (cells/ammlevelpa_rf.sp), and sets p2..p7 from the predistortion that the generated section of
* cells/att_array.sp states. Two circuits apart in one run, at 16.8 GHz, small signal at the
* corner's bias:
*   chain  the RF chain as the driver wires it (cells/ammlevelpa_rf.sp: every block, L2 at the
*          driver's l2_nh, the wire loads and the 17 fF routes) without the array, 50 ohm at
*          rf_in and rf_out, 100 uA into iref, every line (c_t0..c_t6, c_g0..c_g23) held low as
*          the driver holds it with the array off: through its decoder output cell, the kit's
*          transistors on vddd (cells/decoder_lines.sp), each cell's input at ground. 1 A AC into
*          the attenuator node n2 gives the node's admittance as the chain has it, L2 included:
*            y_node = 1 / v(xdut.n2)
*   array  the drawn array (the extracted netlist that the configuration lists) driven at att,
*          1 V AC, att at vdd DC as the L2 node is, each line through its own output cell on
*          vddd with the 17 fF route; each level's state whole (lines t1..tL high, that level's
*          trim lines at code 7, every other line low): Y(L) = -i(Vatt), L = 1..7
* Nothing is stored between them: the node is the chain's in the same run, not the level law's
* stand-in (design/attenuator_node.txt, benches/att_array_law.sp). The level law:
*   A_L = 1 / | y_node + Y(L) |
* Prints (mS, fF, nH, %):
*   node_g_ms, node_c_ff   the node's own admittance without L2: y_node less the admittance of
*                          L2 as the chain has it (ind_q12, l2_nh, R = w0 L / 12); compare the
*                          level law's node run at this corner's temperature and supply
*   node_b_l7_ms           susceptance of y_node + Y(7) (0 when the driver's L2 is the law's tuning)
*   err_lN_pct             A_N/A_1 against sqrt(N) p_N, N = 2..7, with L2 as the chain has it
*   err_max_pct            the worst |err_lN_pct| (the row law_driven_typ)
*   l2_tuned_nh, err_max_tuned_pct   L2 retuned so that the node's susceptance is zero at level
*                          7 (as the level law tunes it), and the worst error with it
.param p2 = 1.01563 p3 = 1.02433 p4 = 1.03048 p5 = 1.03496 p6 = 1.03776 p7 = 1.04129
.csparam vhi = {vddd}
.csparam p2 = {p2}
.csparam p3 = {p3}
.csparam p4 = {p4}
.csparam p5 = {p5}
.csparam p6 = {p6}
.csparam p7 = {p7}

* ---- chain: the driver's RF chain without the array ----
Vcc vcc 0 {vdd}
Iref vcc iref 100u
Rrf rf_in 0 50
Rload rf_out 0 50
.include cells/ammlevelpa_rf.sp
* L2 as the chain has it (.param l2_nh of cells/ammlevelpa_rf.sp), for the node's own admittance
.csparam l2h = {l2_nh*1e-9}
.include cells/decoder_lines.sp
Xdut rf_in rf_out vcc 0 iref c_t0 c_t1 c_t2 c_t3 c_t4 c_t5 c_t6 c_g0 c_g1 c_g2 c_g3 c_g4 c_g5 c_g6 c_g7 c_g8 c_g9 c_g10 c_g11 c_g12 c_g13 c_g14 c_g15 c_g16 c_g17 c_g18 c_g19 c_g20 c_g21 c_g22 c_g23 ammlevelpa_rf
Xlines 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ c_t0 c_t1 c_t2 c_t3 c_t4 c_t5 c_t6 c_g0 c_g1 c_g2 c_g3 c_g4 c_g5 c_g6 c_g7 c_g8 c_g9 c_g10 c_g11 c_g12 c_g13 c_g14 c_g15 c_g16 c_g17 c_g18 c_g19 c_g20 c_g21 c_g22 c_g23 vddd 0 decoder_lines
Inode 0 xdut.n2 dc 0 ac 1
* the decoder's supply (its output cells'), at the decoder's high level
Vddd vddd 0 {vddd}

* ---- array: the drawn array alone, driven at att ----
Vatt att 0 dc {vdd} ac 1
XARR att t1 t2 t3 t4 t5 t6 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g4_0 g4_1 g4_2 g4_3
+ g5_0 g5_1 g5_2 g5_3 g6_0 g6_1 g6_2 g6_3 g7_0 g7_1 g7_2 g7_3 0 att_array
* its lines: the output cells' inputs from DC sources, each cell on vddd, the 17 fF route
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
* per level L = 1..7 (index L-1): the node's admittance and the array's, real and imaginary
let nre = vector(7)
let nim = vector(7)
let are = vector(7)
let aim = vector(7)
let st = 0
while st < 7
  setplot const
  let lc = st + 1
* thermometer lines: t[k] high for level <= k
  let k = 1
  while k <= 6
    if lc le k
      alter vs$&k dc = $&vhi
    else
      alter vs$&k dc = 0
    end
    let k = k + 1
  end
* trim lines: level N's lines at code 7 (bits 0..2) while level N is on, every other one low
  let i = 0
  foreach e t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 t4_0 t4_1 t4_2 t4_3 t5_0 t5_1 t5_2 t5_3 t6_0 t6_1 t6_2 t6_3 t7_0 t7_1 t7_2 t7_3
    let n = floor(i/4) + 2
    let b = i - 4*floor(i/4)
    if (lc eq n) and (b lt 3)
      alter v$e dc = $&vhi
    else
      alter v$e dc = 0
    end
    let i = i + 1
  end
  ac lin 1 16.8e9 16.8e9
  let yn = 1/v(xdut.n2)
  let ya = -i(Vatt)
  set acpl = $curplot
  setplot const
  let nre[st] = real({$acpl}.yn)
  let nim[st] = imag({$acpl}.yn)
  let are[st] = real({$acpl}.ya)
  let aim[st] = imag({$acpl}.ya)
  let st = st + 1
end

setplot const
* the node's own admittance: y_node less L2 (ind_q12: j w L in series with w L / 12)
let xl = w0*l2h
let gl2 = (xl/12)/((xl/12)^2 + xl^2)
let bl2 = -xl/((xl/12)^2 + xl^2)
let gdev = nre[0] - gl2
let bdev = nim[0] - bl2
let node_g_ms = 1e3*gdev
let node_c_ff = 1e15*bdev/w0
let node_b_l7_ms = 1e3*(nim[6] + aim[6])
print node_g_ms node_c_ff node_b_l7_ms
* A_L with L2 as the chain has it, each level on its own run's node
let amp = vector(7)
let j = 0
while j < 7
  let amp[j] = 1/sqrt((nre[j] + are[j])^2 + (nim[j] + aim[j])^2)
  let j = j + 1
end
let err_l2_pct = 100*(amp[1]/amp[0]/(sqrt(2)*pre[2]) - 1)
let err_l3_pct = 100*(amp[2]/amp[0]/(sqrt(3)*pre[3]) - 1)
let err_l4_pct = 100*(amp[3]/amp[0]/(sqrt(4)*pre[4]) - 1)
let err_l5_pct = 100*(amp[4]/amp[0]/(sqrt(5)*pre[5]) - 1)
let err_l6_pct = 100*(amp[5]/amp[0]/(sqrt(6)*pre[6]) - 1)
let err_l7_pct = 100*(amp[6]/amp[0]/(sqrt(7)*pre[7]) - 1)
let errs = vector(6)
let errs[0] = abs(err_l2_pct)
let errs[1] = abs(err_l3_pct)
let errs[2] = abs(err_l4_pct)
let errs[3] = abs(err_l5_pct)
let errs[4] = abs(err_l6_pct)
let errs[5] = abs(err_l7_pct)
let err_max_pct = vecmax(errs)
print err_l2_pct err_l3_pct err_l4_pct err_l5_pct err_l6_pct err_l7_pct err_max_pct
* L2 retuned: Im(Y_dev + Y_L2 + Y(7)) = 0, Y_L2 = 1/(j w L + w L/12)
let bsum = bdev + aim[6]
let wl = 1/(bsum*(1 + 1/144))
let l2_tuned_nh = 1e9*wl/w0
let gtun = (wl/12)/((wl/12)^2 + wl^2)
let btun = -wl/((wl/12)^2 + wl^2)
let ampt = vector(7)
let j = 0
while j < 7
  let ampt[j] = 1/sqrt((gdev + gtun + are[j])^2 + (bdev + btun + aim[j])^2)
  let j = j + 1
end
let errt = vector(6)
let j = 2
while j <= 7
  let errt[j-2] = abs(100*(ampt[j-1]/ampt[0]/(sqrt(j)*pre[j]) - 1))
  let j = j + 1
end
let err_max_tuned_pct = vecmax(errt)
print l2_tuned_nh err_max_tuned_pct
.endc
.end
