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
Vt1 t1_s 0 0
Vt2 t2_s 0 0
Vt3 t3_s 0 0
Vt4 t4_s 0 0
Vt5 t5_s 0 0
Vt6 t6_s 0 0
Vg0 g0_s 0 0
Vg1 g1_s 0 0
Vg2 g2_s 0 0
Vg3 g3_s 0 0
Vg4 g4_s 0 0
Vg5 g5_s 0 0
Vg6 g6_s 0 0
Vg7 g7_s 0 0
Vg8 g8_s 0 0
Vg9 g9_s 0 0
Vg10 g10_s 0 0
Vg11 g11_s 0 0
Vg12 g12_s 0 0
Vg13 g13_s 0 0
Vg14 g14_s 0 0
Vg15 g15_s 0 0
Vg16 g16_s 0 0
Vg17 g17_s 0 0
Vg18 g18_s 0 0
Vg19 g19_s 0 0
Vg20 g20_s 0 {vdd}
Vg21 g21_s 0 {vdd}
Vg22 g22_s 0 {vdd}
Vg23 g23_s 0 0
* the decoder's output cells as the kit's transistors on vddd (cells/decoder_lines.sp), each
* driven at its input by the source above, straight into its line
Xlines t0_s t1_s t2_s t3_s t4_s t5_s t6_s g0_s g1_s g2_s g3_s g4_s g5_s g6_s g7_s g8_s
+ g9_s g10_s g11_s g12_s g13_s g14_s g15_s g16_s g17_s g18_s g19_s g20_s g21_s g22_s g23_s
+ t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 vddd 0 decoder_lines
* the decoder's supply follows vdd
Vddd vddd 0 {vdd}

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames
* the largest step is 1.999 ps, not 2 ps: a step grid that lands on the sources' breakpoints
* left ngspice a 2.5e-24 s step at one of them in 5 of 20 trim samples with the
* output cells as transistors ('Timestep too small'; "Design failures")
tran 2p 4.5n 0 1.999p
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
