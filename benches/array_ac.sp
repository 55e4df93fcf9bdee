array_ac: attenuator array and level-0 switch at 16.8 GHz
* Plain ngspice deck: cells att_array and off_sw by name, ind_q12 (models/ind_q12.lib), supply
* {vdd}, logic high {vddd}.
* DC: vcc = vdd; `att` sits at vcc (it is the L2 node) and the lines are held by DC sources
* through the decoder's output cells (cells/decoder_lines.sp) and the route.
* One AC point at 16.8 GHz per state.  Prints (S, ohm, nH, fF, %, dB):
*   rdev_ohm, cdev_ff, l2_nh   the node stand-in (below)
*   rn_l7_ohm, node_b_l7_ms    the stand-in's resistance and susceptance at code 7 (tuned: B = 0)
*   q_l7                       its loaded Q at code 7 (L2's susceptance over the conductance)
*   y_re_cL, y_im_cL        admittance into att at code L = 0..7, every level's trim at code 7
*   y_re_c2_tT, y_im_c2_tT  level 2 at trim code T = 0 and 15
*   yint_re_off, ..._im_off admittance behind Catt (node na) with every switch off
*   dy_re_E, dy_im_E        element E alone on, minus all off, behind Catt (E = s1..s6, t2_0..t7_3)
*   zc_re, zc_im            Catt's series impedance
*   off_c_ff                capacitance into att with every switch off (elements, wires, hold)
*   dc_lL_ff                capacitance at att at level L against level 7 (the level-dependent part)
*   pre_lN                  the predistortion p_N that the array was sized with (below)
*   ratio_lN, sqrtn_lN, target_lN, err_lN_pct  A_N/A_1 in the node stand-in, sqrt(N), the
*                           target sqrt(N) p_N, and the error against the target
*   loss_l7_db              level 7 against the node without the array (L2 tuned to it alone:
*                           conductance 1/rdev + w0 cdev/12)
*   loss_l7_same_l2_db      level 7 against the node without the array, same L2 (the array's own
*                           loss only)
*   l1_below_l7_db, trim_l2_code0_pct, trim_l2_code15_pct
*   offsw_zon_ohm, offsw_coff_ff    off_sw's shunt |Z| when on, its capacitance when off
* Node stand-in: the level law's node model, not a circuit of the driver: the node's own
* admittance Y_dev = 8.095 mS + j w 52.10 fF (123.5 ohm in parallel with 52.10 fF; the driver's
* chain with the array removed, every line held low through its output cell,
* design/attenuator_node.txt at 27 C, 1.2 V, typical) and L2
* as the project's inductor, with the value that design/level_law.py tunes at level 7, mid trim
* (its l2_nh); driven by a 1 A AC current.  `python3 design/level_law.py --bench LOG` fails when
* this L2 is off its tuning.
* Targets: A_N/A_1 = sqrt(N) p_N at trim code 7, with the predistortion p_N, N = 2..7, that the
* array's generated section was sized with (`--predistort` of design/level_law.py; p_1 = 1).
* The bench mode of design/level_law.py fails unless it is given the same factors.

.param rdev = 123.538 cdev = 52.098f l2val = 0.29268n
.param p2 = 1.01563 p3 = 1.02433 p4 = 1.03048 p5 = 1.03496 p6 = 1.03776 p7 = 1.04129
.csparam rdev = {rdev}
.csparam cdev = {cdev}
.csparam l2val = {l2val}
.csparam vhi = {vddd}
.csparam p2 = {p2}
.csparam p3 = {p3}
.csparam p4 = {p4}
.csparam p5 = {p5}
.csparam p6 = {p6}
.csparam p7 = {p7}
Vcc vcc 0 {vdd}

* the array, driven at att
Vatt att 0 dc {vdd} ac 1
XARR att t1 t2 t3 t4 t5 t6 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g4_0 g4_1 g4_2 g4_3
+ g5_0 g5_1 g5_2 g5_3 g6_0 g6_1 g6_2 g6_3 g7_0 g7_1 g7_2 g7_3 0 att_array

* the same array in the node stand-in
XSTD atts t1_b t2_b t3_b t4_b t5_b t6_b g2_0_b g2_1_b g2_2_b g2_3_b g3_0_b g3_1_b g3_2_b g3_3_b
+ g4_0_b g4_1_b g4_2_b g4_3_b g5_0_b g5_1_b g5_2_b g5_3_b g6_0_b g6_1_b g6_2_b g6_3_b
+ g7_0_b g7_1_b g7_2_b g7_3_b 0 att_array
RDEV atts vcc {rdev}
CDEV atts vcc {cdev}
XL2 atts vcc ind_q12 l={l2val}
IN vcc atts dc 0 ac 1

* the level-0 switch at a node at vcc DC
Vos nos 0 dc {vdd} ac 1
XOS nos t0 0 off_sw

* lines: branch lines t1..t6 (sources Vs1..Vs6), trim lines gN_b (sources VtN_b), t0 (Vt0),
* each through its decoder output cell, the kit's transistors on vddd (cells/decoder_lines.sp),
* and the 17 fF route
* of cells/ammlevelpa_rf.sp, as in the whole driver: at 16.8 GHz an on switch's element depends
* on its gate's termination; the stand-in's copy of the array has lines of its own (_b)
.include cells/decoder_lines.sp
* the decoder's supply (its output cells'), at the decoder's high level
Vddd vddd 0 {vddd}
Vs1 t1_s 0 0
Xo_t1 t1_s t1 vddd 0 line_t1
Cr_t1 t1 0 17f
Xo_t1_b t1_s t1_b vddd 0 line_t1
Cr_t1_b t1_b 0 17f
Vs2 t2_s 0 0
Xo_t2 t2_s t2 vddd 0 line_t2
Cr_t2 t2 0 17f
Xo_t2_b t2_s t2_b vddd 0 line_t2
Cr_t2_b t2_b 0 17f
Vs3 t3_s 0 0
Xo_t3 t3_s t3 vddd 0 line_t3
Cr_t3 t3 0 17f
Xo_t3_b t3_s t3_b vddd 0 line_t3
Cr_t3_b t3_b 0 17f
Vs4 t4_s 0 0
Xo_t4 t4_s t4 vddd 0 line_t4
Cr_t4 t4 0 17f
Xo_t4_b t4_s t4_b vddd 0 line_t4
Cr_t4_b t4_b 0 17f
Vs5 t5_s 0 0
Xo_t5 t5_s t5 vddd 0 line_t5
Cr_t5 t5 0 17f
Xo_t5_b t5_s t5_b vddd 0 line_t5
Cr_t5_b t5_b 0 17f
Vs6 t6_s 0 0
Xo_t6 t6_s t6 vddd 0 line_t6
Cr_t6 t6 0 17f
Xo_t6_b t6_s t6_b vddd 0 line_t6
Cr_t6_b t6_b 0 17f
Vt2_0 g2_0_s 0 0
Xo_g2_0 g2_0_s g2_0 vddd 0 line_g0
Cr_g2_0 g2_0 0 17f
Xo_g2_0_b g2_0_s g2_0_b vddd 0 line_g0
Cr_g2_0_b g2_0_b 0 17f
Vt2_1 g2_1_s 0 0
Xo_g2_1 g2_1_s g2_1 vddd 0 line_g1
Cr_g2_1 g2_1 0 17f
Xo_g2_1_b g2_1_s g2_1_b vddd 0 line_g1
Cr_g2_1_b g2_1_b 0 17f
Vt2_2 g2_2_s 0 0
Xo_g2_2 g2_2_s g2_2 vddd 0 line_g2
Cr_g2_2 g2_2 0 17f
Xo_g2_2_b g2_2_s g2_2_b vddd 0 line_g2
Cr_g2_2_b g2_2_b 0 17f
Vt2_3 g2_3_s 0 0
Xo_g2_3 g2_3_s g2_3 vddd 0 line_g3
Cr_g2_3 g2_3 0 17f
Xo_g2_3_b g2_3_s g2_3_b vddd 0 line_g3
Cr_g2_3_b g2_3_b 0 17f
Vt3_0 g3_0_s 0 0
Xo_g3_0 g3_0_s g3_0 vddd 0 line_g4
Cr_g3_0 g3_0 0 17f
Xo_g3_0_b g3_0_s g3_0_b vddd 0 line_g4
Cr_g3_0_b g3_0_b 0 17f
Vt3_1 g3_1_s 0 0
Xo_g3_1 g3_1_s g3_1 vddd 0 line_g5
Cr_g3_1 g3_1 0 17f
Xo_g3_1_b g3_1_s g3_1_b vddd 0 line_g5
Cr_g3_1_b g3_1_b 0 17f
Vt3_2 g3_2_s 0 0
Xo_g3_2 g3_2_s g3_2 vddd 0 line_g6
Cr_g3_2 g3_2 0 17f
Xo_g3_2_b g3_2_s g3_2_b vddd 0 line_g6
Cr_g3_2_b g3_2_b 0 17f
Vt3_3 g3_3_s 0 0
Xo_g3_3 g3_3_s g3_3 vddd 0 line_g7
Cr_g3_3 g3_3 0 17f
Xo_g3_3_b g3_3_s g3_3_b vddd 0 line_g7
Cr_g3_3_b g3_3_b 0 17f
Vt4_0 g4_0_s 0 0
Xo_g4_0 g4_0_s g4_0 vddd 0 line_g8
Cr_g4_0 g4_0 0 17f
Xo_g4_0_b g4_0_s g4_0_b vddd 0 line_g8
Cr_g4_0_b g4_0_b 0 17f
Vt4_1 g4_1_s 0 0
Xo_g4_1 g4_1_s g4_1 vddd 0 line_g9
Cr_g4_1 g4_1 0 17f
Xo_g4_1_b g4_1_s g4_1_b vddd 0 line_g9
Cr_g4_1_b g4_1_b 0 17f
Vt4_2 g4_2_s 0 0
Xo_g4_2 g4_2_s g4_2 vddd 0 line_g10
Cr_g4_2 g4_2 0 17f
Xo_g4_2_b g4_2_s g4_2_b vddd 0 line_g10
Cr_g4_2_b g4_2_b 0 17f
Vt4_3 g4_3_s 0 0
Xo_g4_3 g4_3_s g4_3 vddd 0 line_g11
Cr_g4_3 g4_3 0 17f
Xo_g4_3_b g4_3_s g4_3_b vddd 0 line_g11
Cr_g4_3_b g4_3_b 0 17f
Vt5_0 g5_0_s 0 0
Xo_g5_0 g5_0_s g5_0 vddd 0 line_g12
Cr_g5_0 g5_0 0 17f
Xo_g5_0_b g5_0_s g5_0_b vddd 0 line_g12
Cr_g5_0_b g5_0_b 0 17f
Vt5_1 g5_1_s 0 0
Xo_g5_1 g5_1_s g5_1 vddd 0 line_g13
Cr_g5_1 g5_1 0 17f
Xo_g5_1_b g5_1_s g5_1_b vddd 0 line_g13
Cr_g5_1_b g5_1_b 0 17f
Vt5_2 g5_2_s 0 0
Xo_g5_2 g5_2_s g5_2 vddd 0 line_g14
Cr_g5_2 g5_2 0 17f
Xo_g5_2_b g5_2_s g5_2_b vddd 0 line_g14
Cr_g5_2_b g5_2_b 0 17f
Vt5_3 g5_3_s 0 0
Xo_g5_3 g5_3_s g5_3 vddd 0 line_g15
Cr_g5_3 g5_3 0 17f
Xo_g5_3_b g5_3_s g5_3_b vddd 0 line_g15
Cr_g5_3_b g5_3_b 0 17f
Vt6_0 g6_0_s 0 0
Xo_g6_0 g6_0_s g6_0 vddd 0 line_g16
Cr_g6_0 g6_0 0 17f
Xo_g6_0_b g6_0_s g6_0_b vddd 0 line_g16
Cr_g6_0_b g6_0_b 0 17f
Vt6_1 g6_1_s 0 0
Xo_g6_1 g6_1_s g6_1 vddd 0 line_g17
Cr_g6_1 g6_1 0 17f
Xo_g6_1_b g6_1_s g6_1_b vddd 0 line_g17
Cr_g6_1_b g6_1_b 0 17f
Vt6_2 g6_2_s 0 0
Xo_g6_2 g6_2_s g6_2 vddd 0 line_g18
Cr_g6_2 g6_2 0 17f
Xo_g6_2_b g6_2_s g6_2_b vddd 0 line_g18
Cr_g6_2_b g6_2_b 0 17f
Vt6_3 g6_3_s 0 0
Xo_g6_3 g6_3_s g6_3 vddd 0 line_g19
Cr_g6_3 g6_3 0 17f
Xo_g6_3_b g6_3_s g6_3_b vddd 0 line_g19
Cr_g6_3_b g6_3_b 0 17f
Vt7_0 g7_0_s 0 0
Xo_g7_0 g7_0_s g7_0 vddd 0 line_g20
Cr_g7_0 g7_0 0 17f
Xo_g7_0_b g7_0_s g7_0_b vddd 0 line_g20
Cr_g7_0_b g7_0_b 0 17f
Vt7_1 g7_1_s 0 0
Xo_g7_1 g7_1_s g7_1 vddd 0 line_g21
Cr_g7_1 g7_1 0 17f
Xo_g7_1_b g7_1_s g7_1_b vddd 0 line_g21
Cr_g7_1_b g7_1_b 0 17f
Vt7_2 g7_2_s 0 0
Xo_g7_2 g7_2_s g7_2 vddd 0 line_g22
Cr_g7_2 g7_2 0 17f
Xo_g7_2_b g7_2_s g7_2_b vddd 0 line_g22
Cr_g7_2_b g7_2_b 0 17f
Vt7_3 g7_3_s 0 0
Xo_g7_3 g7_3_s g7_3 vddd 0 line_g23
Cr_g7_3 g7_3 0 17f
Xo_g7_3_b g7_3_s g7_3_b vddd 0 line_g23
Cr_g7_3_b g7_3_b 0 17f
Vt0 t0_s 0 0
Xo_t0 t0_s t0 vddd 0 line_t0
Cr_t0 t0 0 17f

.option method=gear reltol=1e-4

.control
* Loop counters live in the const plot (setplot const before each update); each AC run makes
* its own plot, whose name is kept in a variable for the figures made from it later.
set numdgt = 10
setplot const
let w0 = 2*pi*16.8e9
let rdev_ohm = rdev
let cdev_ff = 1e15*cdev
let l2_nh = 1e9*l2val
print rdev_ohm cdev_ff l2_nh

* --- every switch off: the base admittance behind Catt, and Catt itself ---
ac lin 1 16.8e9 16.8e9
let yatt = -i(Vatt)
let yint_re_off = real(yatt/v(xarr.na))
let yint_im_off = imag(yatt/v(xarr.na))
let zc = (v(att) - v(xarr.na))/yatt
let zc_re = real(zc)
let zc_im = imag(zc)
let off_c_ff = 1e15*imag(yatt)/w0
print yint_re_off yint_im_off zc_re zc_im off_c_ff
set offplot = $curplot

* --- each element alone on ---
foreach e s1 s2 s3 s4 s5 s6 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 t4_0 t4_1 t4_2 t4_3 t5_0 t5_1 t5_2 t5_3 t6_0 t6_1 t6_2 t6_3 t7_0 t7_1 t7_2 t7_3
  alter v$e dc = $&vhi
  ac lin 1 16.8e9 16.8e9
  let yint = -i(Vatt)/v(xarr.na)
  let dy_re_$e = real(yint) - {$offplot}.yint_re_off
  let dy_im_$e = imag(yint) - {$offplot}.yint_im_off
  print dy_re_$e dy_im_$e
  alter v$e dc = 0
end

* --- states: code 7 (the stand-in's tuning), codes 0..7 at trim 7, level 2 at trim 0 and 15 ---
setplot const
compose codes values 7 0 1 2 3 4 5 6 7 2 2
compose tl2s values 7 7 7 7 7 7 7 7 7 0 15
let st = 0
while st < 11
  setplot const
  let lc = codes[st]
  let trimv = unitvec(8)*7
  let trimv[2] = tl2s[st]
* thermometer lines: t[k] = (code <= k)
  let k = 1
  while k <= 6
    if lc le k
      alter vs$&k dc = $&vhi
    else
      alter vs$&k dc = 0
    end
    let k = k + 1
  end
* trim lines: gN[b] = (code == N) and bit b of level N's trim code
  let i = 0
  foreach e t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 t4_0 t4_1 t4_2 t4_3 t5_0 t5_1 t5_2 t5_3 t6_0 t6_1 t6_2 t6_3 t7_0 t7_1 t7_2 t7_3
    let n = floor(i/4) + 2
    let b = i - 4*floor(i/4)
    let tc = trimv[n]
    let bit = floor(tc/2^b) - 2*floor(tc/2^(b+1))
    if (lc eq n) and (bit eq 1)
      alter v$e dc = $&vhi
    else
      alter v$e dc = 0
    end
    let i = i + 1
  end
  if lc eq 0
    alter vt0 dc = $&vhi
  else
    alter vt0 dc = 0
  end
  let tc2 = tl2s[st]
  set stv = "$&st"
  set lcv = "$&lc"
  set tc2v = "$&tc2"
  ac lin 1 16.8e9 16.8e9
  let yatt = -i(Vatt)
  let amp = mag(v(atts))
  if $stv eq 0
*   the stand-in at level 7, mid trim: its L2 should cancel the susceptance here
    let ynode = 1/v(atts)
    let rn_l7_ohm = 1/real(ynode)
    let node_b_l7_ms = 1e3*imag(ynode)
    let q_l7 = rn_l7_ohm/(w0*l2val*(1 + 1/144))
    let c7 = imag(yatt)/w0
    set pltune = $curplot
    print rn_l7_ohm node_b_l7_ms q_l7
  end
  if ($stv ge 1) and ($stv le 8)
    let y_re_c$lcv = real(yatt)
    let y_im_c$lcv = imag(yatt)
    print y_re_c$lcv y_im_c$lcv
    set pl$lcv = $curplot
    if $lcv ge 1
      set nm = "dc_l$lcv"
      let {$nm}_ff = 1e15*(imag(yatt)/w0 - {$pltune}.c7)
      print {$nm}_ff
    end
  end
  if $stv ge 9
    let y_re_c2_t$tc2v = real(yatt)
    let y_im_c2_t$tc2v = imag(yatt)
    print y_re_c2_t$tc2v y_im_c2_t$tc2v
    set plt$tc2v = $curplot
  end
  setplot const
  let st = st + 1
end

* --- the law in the stand-in: A_N / A_1 against sqrt(N) p_N ---
setplot const
let pre = unitvec(8)
let pre[2] = p2
let pre[3] = p3
let pre[4] = p4
let pre[5] = p5
let pre[6] = p6
let pre[7] = p7
let ratio_l1 = {$pl1}.amp/{$pl1}.amp
let ratio_l2 = {$pl2}.amp/{$pl1}.amp
let ratio_l3 = {$pl3}.amp/{$pl1}.amp
let ratio_l4 = {$pl4}.amp/{$pl1}.amp
let ratio_l5 = {$pl5}.amp/{$pl1}.amp
let ratio_l6 = {$pl6}.amp/{$pl1}.amp
let ratio_l7 = {$pl7}.amp/{$pl1}.amp
let n = 1
while n <= 7
  set nm = "err_l$&n"
  let pre_l$&n = pre[n]
  let sqrtn_l$&n = sqrt(n)
  let target_l$&n = sqrt(n)*pre[n]
  let {$nm}_pct = 100*(ratio_l$&n/target_l$&n - 1)
  print pre_l$&n ratio_l$&n sqrtn_l$&n target_l$&n {$nm}_pct
  let n = n + 1
end
let loss_l7_db = 20*log10({$pl7}.amp*(1/rdev + w0*cdev/12))
let loss_l7_same_l2_db = 20*log10({$pl7}.amp*(1/rdev + 1/(12*w0*l2val*(1 + 1/144))))
let l1_below_l7_db = 20*log10({$pl7}.amp/{$pl1}.amp)
let trim_l2_code0_pct = 100*({$plt0}.amp/{$pl2}.amp - 1)
let trim_l2_code15_pct = 100*({$plt15}.amp/{$pl2}.amp - 1)
print loss_l7_db loss_l7_same_l2_db l1_below_l7_db trim_l2_code0_pct trim_l2_code15_pct

* --- off_sw: on (level 0) and off ---
alter vt0 dc = $&vhi
ac lin 1 16.8e9 16.8e9
let offsw_zon_ohm = mag(1/(-i(Vos)))
print offsw_zon_ohm
alter vt0 dc = 0
ac lin 1 16.8e9 16.8e9
let offsw_coff_ff = 1e15*imag(-i(Vos))/w0
print offsw_coff_ff
.endc
.end
