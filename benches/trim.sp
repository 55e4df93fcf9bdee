trim: levels 1..7 at the untrimmed state, for the level ratios against sqrt(N), per seed
* Bench "trim" (architecture, "Benches and figures"): the RF chain (ammlevelpa_rf) with a
* -20 dBm carrier through 50 ohm, its 50 ohm load, and the decoder's 31 lines driven by
* sources with 60 ps edges through 1.5 kohm (the decoder's flip-flop output resistance, as in
* cells/decoder_cosim.sp), trim code 7 (0111) on every level. Level 7 from 0 to 3 ns (a
* lead-in that brings the PA near its operating temperature), then levels 1..7, 1.5 ns each
* (the lines change at 3 + 1.5 (N-1) ns). The run is one mismatch sample at 27 C, 1.2 V (the
* typical corner). The post script (python3 -m ammlevelpa.post trim) reads each level's carrier
* amplitude in the last 0.6 ns (10 carrier cycles) of its 1.5 ns and prints the ratios to
* level 1 and untrimmed_err_pct, the worst |A_N / A_1 / sqrt(N) - 1|.
* Not built yet: the trim procedure (python -m ammlevelpa.trim), and with it the trimmed
* sweeps at 1.14 and 1.26 V, 0 and 85 C that print ratio_err_pct. With it comes a rule from
* the design review (S1): level 7 is also run at each corner at the code that trimming at
* 27 C, 1.2 V found, and the worse power, collector peak and PAE of the two codes is
* reported, since a trimmed part runs level 7 at that code.
.include cells/ammlevelpa_rf.sp

Vcc vcc gnd {vdd}
Iref vcc iref 100u
* carrier: -20 dBm available from 50 ohm (63.2 mV peak open-circuit); 50 ohm load
Vrf rf_src gnd sin(0 63.25m 16.8e9)
Rrf rf_src rf_in 50
Rload rf_out gnd 50

Xdut rf_in rf_out vcc gnd iref t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 ammlevelpa_rf
* decoder lines through the flip-flop output resistance
Vt0 t0_s gnd pwl(0 0)
Rt0 t0_s t0 1.5k
Vt1 t1_s gnd pwl(0 0 3n 0 3.06n {vdd} 4.5n {vdd} 4.56n 0)
Rt1 t1_s t1 1.5k
Vt2 t2_s gnd pwl(0 0 3n 0 3.06n {vdd} 6n {vdd} 6.06n 0)
Rt2 t2_s t2 1.5k
Vt3 t3_s gnd pwl(0 0 3n 0 3.06n {vdd} 7.5n {vdd} 7.56n 0)
Rt3 t3_s t3 1.5k
Vt4 t4_s gnd pwl(0 0 3n 0 3.06n {vdd} 9n {vdd} 9.06n 0)
Rt4 t4_s t4 1.5k
Vt5 t5_s gnd pwl(0 0 3n 0 3.06n {vdd} 10.5n {vdd} 10.56n 0)
Rt5 t5_s t5 1.5k
Vt6 t6_s gnd pwl(0 0 3n 0 3.06n {vdd} 12n {vdd} 12.06n 0)
Rt6 t6_s t6 1.5k
Vg0 g0_s gnd pwl(0 0 4.5n 0 4.56n {vdd} 6n {vdd} 6.06n 0)
Rg0 g0_s g0 1.5k
Vg1 g1_s gnd pwl(0 0 4.5n 0 4.56n {vdd} 6n {vdd} 6.06n 0)
Rg1 g1_s g1 1.5k
Vg2 g2_s gnd pwl(0 0 4.5n 0 4.56n {vdd} 6n {vdd} 6.06n 0)
Rg2 g2_s g2 1.5k
Vg3 g3_s gnd pwl(0 0)
Rg3 g3_s g3 1.5k
Vg4 g4_s gnd pwl(0 0 6n 0 6.06n {vdd} 7.5n {vdd} 7.56n 0)
Rg4 g4_s g4 1.5k
Vg5 g5_s gnd pwl(0 0 6n 0 6.06n {vdd} 7.5n {vdd} 7.56n 0)
Rg5 g5_s g5 1.5k
Vg6 g6_s gnd pwl(0 0 6n 0 6.06n {vdd} 7.5n {vdd} 7.56n 0)
Rg6 g6_s g6 1.5k
Vg7 g7_s gnd pwl(0 0)
Rg7 g7_s g7 1.5k
Vg8 g8_s gnd pwl(0 0 7.5n 0 7.56n {vdd} 9n {vdd} 9.06n 0)
Rg8 g8_s g8 1.5k
Vg9 g9_s gnd pwl(0 0 7.5n 0 7.56n {vdd} 9n {vdd} 9.06n 0)
Rg9 g9_s g9 1.5k
Vg10 g10_s gnd pwl(0 0 7.5n 0 7.56n {vdd} 9n {vdd} 9.06n 0)
Rg10 g10_s g10 1.5k
Vg11 g11_s gnd pwl(0 0)
Rg11 g11_s g11 1.5k
Vg12 g12_s gnd pwl(0 0 9n 0 9.06n {vdd} 10.5n {vdd} 10.56n 0)
Rg12 g12_s g12 1.5k
Vg13 g13_s gnd pwl(0 0 9n 0 9.06n {vdd} 10.5n {vdd} 10.56n 0)
Rg13 g13_s g13 1.5k
Vg14 g14_s gnd pwl(0 0 9n 0 9.06n {vdd} 10.5n {vdd} 10.56n 0)
Rg14 g14_s g14 1.5k
Vg15 g15_s gnd pwl(0 0)
Rg15 g15_s g15 1.5k
Vg16 g16_s gnd pwl(0 0 10.5n 0 10.56n {vdd} 12n {vdd} 12.06n 0)
Rg16 g16_s g16 1.5k
Vg17 g17_s gnd pwl(0 0 10.5n 0 10.56n {vdd} 12n {vdd} 12.06n 0)
Rg17 g17_s g17 1.5k
Vg18 g18_s gnd pwl(0 0 10.5n 0 10.56n {vdd} 12n {vdd} 12.06n 0)
Rg18 g18_s g18 1.5k
Vg19 g19_s gnd pwl(0 0)
Rg19 g19_s g19 1.5k
Vg20 g20_s gnd pwl(0 {vdd} 3n {vdd} 3.06n 0 12n 0 12.06n {vdd})
Rg20 g20_s g20 1.5k
Vg21 g21_s gnd pwl(0 {vdd} 3n {vdd} 3.06n 0 12n 0 12.06n {vdd})
Rg21 g21_s g21 1.5k
Vg22 g22_s gnd pwl(0 {vdd} 3n {vdd} 3.06n 0 12n 0 12.06n {vdd})
Rg22 g22_s g22 1.5k
Vg23 g23_s gnd pwl(0 0)
Rg23 g23_s g23 1.5k

.save v(rf_out) v(vcc) v(t1) v(t6)
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
tran 2p 13.5n 0 2p
linearize
wrdata trim.txt v(rf_out) v(vcc) v(t1) v(t6)
.endc
.end
