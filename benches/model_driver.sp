model_driver: the whole RF chain at level 7 for the model's main figure, and its output noise at each level
* Block run of the model bench (python3 -m ammlevelpa.command model; ammlevelpa/model.py), at the
* corner's own temperature and supply. The RF chain (ammlevelpa_rf: every block, the array as
* every bench simulates it) with a -20 dBm carrier through 50 ohm and a 50 ohm load; the lines
* held static by sources through the decoder's output cells (cells/decoder_lines.sp).
*   driver  (transient, 4.5 ns from the operating point) at level 7, trim code 7 on every level
*           (t0..t6 low; g20..g22 high, g23 low): written to driver.txt; ammlevelpa/model.py
*           reads the last 20 carrier cycles, the transistors' level-7 amplitude that the model
*           is compared with (l7_err_db)
*   noise   (.noise at 16.8 GHz, small signal about the operating point without the carrier) at
*           levels 0..7, trim code 7: the output noise density into the 50 ohm load, printed as
*           onoise_lN (V/sqrt(Hz)). ngspice has no periodic noise analysis: the carrier's mixing
*           of noise (the PA's and PD3's large-signal operating point) is not in this figure.
* Line sources: Vtk (t_k, k = 0..6) and VgI (g_I, I = 0..23); high is the supply (vddd follows vdd).

Vcc vcc 0 {vdd}
* reference current for the bias mirrors, from the bench (100 uA into the iref pin)
Iref vcc iref 100u
Vrf rf_src 0 sin(0 63.25m 16.8e9) ac 1
Rrf rf_src rf_in 50
Rload rf_out 0 50
.include cells/ammlevelpa_rf.sp
.include cells/decoder_lines.sp
Xdut rf_in rf_out vcc 0 iref t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13
+ g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 ammlevelpa_rf
.csparam vddv = {vdd}
* lines at level 7, trim code 7 (0111): only level 7's trim lines g20..g23 can be on
Vt0 t0_s 0 0
Rt0 t0_s t0 {ro_t0}
Vt1 t1_s 0 0
Rt1 t1_s t1 {ro_t1}
Vt2 t2_s 0 0
Rt2 t2_s t2 {ro_t2}
Vt3 t3_s 0 0
Rt3 t3_s t3 {ro_t3}
Vt4 t4_s 0 0
Rt4 t4_s t4 {ro_t4}
Vt5 t5_s 0 0
Rt5 t5_s t5 {ro_t5}
Vt6 t6_s 0 0
Rt6 t6_s t6 {ro_t6}
Vg0 g0_s 0 0
Rg0 g0_s g0 {ro_g0}
Vg1 g1_s 0 0
Rg1 g1_s g1 {ro_g1}
Vg2 g2_s 0 0
Rg2 g2_s g2 {ro_g2}
Vg3 g3_s 0 0
Rg3 g3_s g3 {ro_g3}
Vg4 g4_s 0 0
Rg4 g4_s g4 {ro_g4}
Vg5 g5_s 0 0
Rg5 g5_s g5 {ro_g5}
Vg6 g6_s 0 0
Rg6 g6_s g6 {ro_g6}
Vg7 g7_s 0 0
Rg7 g7_s g7 {ro_g7}
Vg8 g8_s 0 0
Rg8 g8_s g8 {ro_g8}
Vg9 g9_s 0 0
Rg9 g9_s g9 {ro_g9}
Vg10 g10_s 0 0
Rg10 g10_s g10 {ro_g10}
Vg11 g11_s 0 0
Rg11 g11_s g11 {ro_g11}
Vg12 g12_s 0 0
Rg12 g12_s g12 {ro_g12}
Vg13 g13_s 0 0
Rg13 g13_s g13 {ro_g13}
Vg14 g14_s 0 0
Rg14 g14_s g14 {ro_g14}
Vg15 g15_s 0 0
Rg15 g15_s g15 {ro_g15}
Vg16 g16_s 0 0
Rg16 g16_s g16 {ro_g16}
Vg17 g17_s 0 0
Rg17 g17_s g17 {ro_g17}
Vg18 g18_s 0 0
Rg18 g18_s g18 {ro_g18}
Vg19 g19_s 0 0
Rg19 g19_s g19 {ro_g19}
Vg20 g20_s 0 {vdd}
Rg20 g20_s g20 {ro_g20}
Vg21 g21_s 0 {vdd}
Rg21 g21_s g21 {ro_g21}
Vg22 g22_s 0 {vdd}
Rg22 g22_s g22 {ro_g22}
Vg23 g23_s 0 0
Rg23 g23_s g23 {ro_g23}

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames
tran 2p 4.5n 0 2p
linearize
wrdata driver.txt v(rf_out)
destroy all
* noise at levels 0..7, trim code 7 on the active level
setplot const
let hi = vddv
let n = 0
while n < 8
  setplot const
  let k = 0
  while k < 7
    if n le k
      alter vt$&k dc = $&hi
    else
      alter vt$&k dc = 0
    end
    let k = k + 1
  end
  let i = 0
  while i < 24
    let lv = floor(i/4) + 2
    let b = i - 4*floor(i/4)
    if (n eq lv) and (b le 2)
      alter vg$&i dc = $&hi
    else
      alter vg$&i dc = 0
    end
    let i = i + 1
  end
  set nv = "$&n"
  noise v(rf_out) vrf lin 1 16.8e9 16.8e9
  let onoise_l$nv = onoise_spectrum
  print onoise_l$nv
  setplot const
  let n = n + 1
end
.endc
.end
