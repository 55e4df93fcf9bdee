model_array: the attenuator array's element admittances at 16.8 GHz, the model's five conditions
* First block run of the model bench (python3 -m ammlevelpa.command model; ammlevelpa/model.py).
* The array as every bench simulates it (the extracted att_array when signoff runs the bench),
* driven at `att` by a 1 V AC source that also holds it at vcc DC (att is the L2 node), its 30
* lines held by DC sources through the decoder's output cells: 0 or the supply (the decoder's
* high level; vddd follows vdd).
* One AC point at 16.8 GHz per state, at each condition k = 0..4 of the model: (27 C, 1.2 V), the
* trim; (0 C, 1.14 V), (85 C, 1.14 V), (0 C, 1.26 V), (85 C, 1.26 V), the checks. Prints, at
* condition k (S, ohm):
*   yb_re_k, yb_im_k        admittance behind Catt (node na) with every switch off
*   zc_re_k, zc_im_k        Catt's series impedance, att to na
*   dy_re_k_E, dy_im_k_E    element E alone on minus every switch off, behind Catt (E = s1..s6,
*                           t2_0..t7_3: the branch of line t_k, bit b of level N's trim cell)
* Elements in parallel at na add exactly in small signal, so these 32 numbers give the array's
* admittance in any state ("Level law of the attenuator array").

Vcc vcc 0 {vdd}
Vatt att 0 dc {vdd} ac 1
XARR att t1 t2 t3 t4 t5 t6 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g4_0 g4_1 g4_2 g4_3
+ g5_0 g5_1 g5_2 g5_3 g6_0 g6_1 g6_2 g6_3 g7_0 g7_1 g7_2 g7_3 0 att_array

* lines: branch lines t1..t6 (Vs1..Vs6), trim lines gN_b (VtN_b), each through its decoder
* output cell, the kit's transistors on vddd (cells/decoder_lines.sp), and the 17 fF route, as in
* the whole driver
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
set numdgt = 10
setplot const
compose temps values 27 0 85 0 85
compose vdds values 1.2 1.14 1.14 1.26 1.26
let k = 0
while k < 5
  setplot const
  let tv = temps[k]
  let vv = vdds[k]
  set kv = "$&k"
  option temp = $&tv
  alter vcc dc = $&vv
  alter vatt dc = $&vv
* every switch off
  ac lin 1 16.8e9 16.8e9
  let yatt = -i(Vatt)
  let yb_re_$kv = real(yatt/v(xarr.na))
  let yb_im_$kv = imag(yatt/v(xarr.na))
  let zc = (v(att) - v(xarr.na))/yatt
  let zc_re_$kv = real(zc)
  let zc_im_$kv = imag(zc)
  print yb_re_$kv yb_im_$kv zc_re_$kv zc_im_$kv
  set offplot = $curplot
* each element alone on
  foreach e s1 s2 s3 s4 s5 s6 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 t4_0 t4_1 t4_2 t4_3 t5_0 t5_1 t5_2 t5_3 t6_0 t6_1 t6_2 t6_3 t7_0 t7_1 t7_2 t7_3
    alter v$e dc = $&const.vv
    ac lin 1 16.8e9 16.8e9
    let yint = -i(Vatt)/v(xarr.na)
    let dy_re_{$kv}_$e = real(yint) - {$offplot}.yb_re_$kv
    let dy_im_{$kv}_$e = imag(yint) - {$offplot}.yb_im_$kv
    print dy_re_{$kv}_$e dy_im_{$kv}_$e
    alter v$e dc = 0
  end
  setplot const
  let k = k + 1
end
.endc
.end
