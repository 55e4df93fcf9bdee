* sweep: the RF chain holding levels 1..7 in turn, for the trim procedure's input and its check
* Bench circuit, included by benches/trim.sp, benches/trim_sweep.sp and benches/settle_sweep.sp
* (their control sections run it). The RF chain (ammlevelpa_rf) with a -20 dBm carrier through
* 50 ohm and its 50 ohm load; the decoder's 31 lines driven through the decoder's output cells as
* the kit's transistors on vddd (cells/decoder_lines.sp, as in cells/decoder_cosim.sp), each
* cell's input driven by a source with the routed decoder's edge at that input (tr_line),
* straight into the switches' gates. The levels rise one at a time: level 1 from 0 to t0s (the
* bias starts settled from the operating point, and the PA's self-heating at level 1 is close to
* its quiescent state), then levels 2..7 for tls each, the lines changing at t0s + tls (N - 2).
* Each level is read in the last 1.19 ns (20 carrier cycles) of its slot; each step is one
* level, so the PA's bias droop (vb4, about 0.8 ns) and its thermal memory (about 5.4 ns) carry
* only a fraction of one step into the next reading. The procedure's input is read with
* tls = 4 ns and taken to what a tester reads, each level held until settled, by the settle
* bench's measured difference (python3 -m ammlevelpa.post held; ammlevelpa/held_law.py): the
* 4 ns sweep's untrimmed ratios agree with the levels bench's (5 ns holds) within 0.07 % at tt
* (trim_bench_agrees, CI run of 2049af0). The trimmed checks hold tls = 2.5 ns, which read the
* ratios 0.21-0.28 % lower than 4 ns holds (a run of 2026-12-21 still read through linearize:
* "Design failures", "CI took 56 minutes"). The post script prints each slot's amplitude change
* over its read window (drift).
* Trim codes: .param c2..c7 (0..15), level N's code; bit b of cN drives line g[(N-2)*4 + b]
* during level N's slot. The untrimmed state is 7 on every level.
* The slot times are repeated in ammlevelpa/post.py (SWEEP_*), which checks the lines against them.
.include cells/decoder_lines.sp
.param c2=7 c3=7 c4=7 c5=7 c6=7 c7=7
.param t0s=3.5n tls=4n

Vcc vcc gnd {vdd}
* reference current for the bias mirrors, from the bench (100 uA into the iref pin)
Iref vcc iref 100u
* carrier: -20 dBm available from 50 ohm (63.2 mV peak open-circuit); 50 ohm load
Vrf rf_src gnd sin(0 63.25m 16.8e9)
Rrf rf_src rf_in 50
Rload rf_out gnd 50

Xdut rf_in rf_out vcc gnd iref t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13
+ g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 ammlevelpa_rf

* the output cells' inputs: t_k high at levels 1..k (t0, level 0, stays low); g lines from the
* trim codes during their level's slot
Vt0 t0_s gnd 0
Vt1 t1_s gnd pwl(0 {vdd} {t0s} {vdd} {t0s+tr_line} 0)
Vt2 t2_s gnd pwl(0 {vdd} {t0s+1*tls} {vdd} {t0s+1*tls+tr_line} 0)
Vt3 t3_s gnd pwl(0 {vdd} {t0s+2*tls} {vdd} {t0s+2*tls+tr_line} 0)
Vt4 t4_s gnd pwl(0 {vdd} {t0s+3*tls} {vdd} {t0s+3*tls+tr_line} 0)
Vt5 t5_s gnd pwl(0 {vdd} {t0s+4*tls} {vdd} {t0s+4*tls+tr_line} 0)
Vt6 t6_s gnd pwl(0 {vdd} {t0s+5*tls} {vdd} {t0s+5*tls+tr_line} 0)
Vg0 g0_s gnd pwl(0 0 {t0s} 0 {t0s+tr_line} {vdd*(floor(c2/1)-2*floor(c2/2))} {t0s+1*tls} {vdd*(floor(c2/1)-2*floor(c2/2))} {t0s+1*tls+tr_line} 0)
Vg1 g1_s gnd pwl(0 0 {t0s} 0 {t0s+tr_line} {vdd*(floor(c2/2)-2*floor(c2/4))} {t0s+1*tls} {vdd*(floor(c2/2)-2*floor(c2/4))} {t0s+1*tls+tr_line} 0)
Vg2 g2_s gnd pwl(0 0 {t0s} 0 {t0s+tr_line} {vdd*(floor(c2/4)-2*floor(c2/8))} {t0s+1*tls} {vdd*(floor(c2/4)-2*floor(c2/8))} {t0s+1*tls+tr_line} 0)
Vg3 g3_s gnd pwl(0 0 {t0s} 0 {t0s+tr_line} {vdd*(floor(c2/8)-2*floor(c2/16))} {t0s+1*tls} {vdd*(floor(c2/8)-2*floor(c2/16))} {t0s+1*tls+tr_line} 0)
Vg4 g4_s gnd pwl(0 0 {t0s+1*tls} 0 {t0s+1*tls+tr_line} {vdd*(floor(c3/1)-2*floor(c3/2))} {t0s+2*tls} {vdd*(floor(c3/1)-2*floor(c3/2))} {t0s+2*tls+tr_line} 0)
Vg5 g5_s gnd pwl(0 0 {t0s+1*tls} 0 {t0s+1*tls+tr_line} {vdd*(floor(c3/2)-2*floor(c3/4))} {t0s+2*tls} {vdd*(floor(c3/2)-2*floor(c3/4))} {t0s+2*tls+tr_line} 0)
Vg6 g6_s gnd pwl(0 0 {t0s+1*tls} 0 {t0s+1*tls+tr_line} {vdd*(floor(c3/4)-2*floor(c3/8))} {t0s+2*tls} {vdd*(floor(c3/4)-2*floor(c3/8))} {t0s+2*tls+tr_line} 0)
Vg7 g7_s gnd pwl(0 0 {t0s+1*tls} 0 {t0s+1*tls+tr_line} {vdd*(floor(c3/8)-2*floor(c3/16))} {t0s+2*tls} {vdd*(floor(c3/8)-2*floor(c3/16))} {t0s+2*tls+tr_line} 0)
Vg8 g8_s gnd pwl(0 0 {t0s+2*tls} 0 {t0s+2*tls+tr_line} {vdd*(floor(c4/1)-2*floor(c4/2))} {t0s+3*tls} {vdd*(floor(c4/1)-2*floor(c4/2))} {t0s+3*tls+tr_line} 0)
Vg9 g9_s gnd pwl(0 0 {t0s+2*tls} 0 {t0s+2*tls+tr_line} {vdd*(floor(c4/2)-2*floor(c4/4))} {t0s+3*tls} {vdd*(floor(c4/2)-2*floor(c4/4))} {t0s+3*tls+tr_line} 0)
Vg10 g10_s gnd pwl(0 0 {t0s+2*tls} 0 {t0s+2*tls+tr_line} {vdd*(floor(c4/4)-2*floor(c4/8))} {t0s+3*tls} {vdd*(floor(c4/4)-2*floor(c4/8))} {t0s+3*tls+tr_line} 0)
Vg11 g11_s gnd pwl(0 0 {t0s+2*tls} 0 {t0s+2*tls+tr_line} {vdd*(floor(c4/8)-2*floor(c4/16))} {t0s+3*tls} {vdd*(floor(c4/8)-2*floor(c4/16))} {t0s+3*tls+tr_line} 0)
Vg12 g12_s gnd pwl(0 0 {t0s+3*tls} 0 {t0s+3*tls+tr_line} {vdd*(floor(c5/1)-2*floor(c5/2))} {t0s+4*tls} {vdd*(floor(c5/1)-2*floor(c5/2))} {t0s+4*tls+tr_line} 0)
Vg13 g13_s gnd pwl(0 0 {t0s+3*tls} 0 {t0s+3*tls+tr_line} {vdd*(floor(c5/2)-2*floor(c5/4))} {t0s+4*tls} {vdd*(floor(c5/2)-2*floor(c5/4))} {t0s+4*tls+tr_line} 0)
Vg14 g14_s gnd pwl(0 0 {t0s+3*tls} 0 {t0s+3*tls+tr_line} {vdd*(floor(c5/4)-2*floor(c5/8))} {t0s+4*tls} {vdd*(floor(c5/4)-2*floor(c5/8))} {t0s+4*tls+tr_line} 0)
Vg15 g15_s gnd pwl(0 0 {t0s+3*tls} 0 {t0s+3*tls+tr_line} {vdd*(floor(c5/8)-2*floor(c5/16))} {t0s+4*tls} {vdd*(floor(c5/8)-2*floor(c5/16))} {t0s+4*tls+tr_line} 0)
Vg16 g16_s gnd pwl(0 0 {t0s+4*tls} 0 {t0s+4*tls+tr_line} {vdd*(floor(c6/1)-2*floor(c6/2))} {t0s+5*tls} {vdd*(floor(c6/1)-2*floor(c6/2))} {t0s+5*tls+tr_line} 0)
Vg17 g17_s gnd pwl(0 0 {t0s+4*tls} 0 {t0s+4*tls+tr_line} {vdd*(floor(c6/2)-2*floor(c6/4))} {t0s+5*tls} {vdd*(floor(c6/2)-2*floor(c6/4))} {t0s+5*tls+tr_line} 0)
Vg18 g18_s gnd pwl(0 0 {t0s+4*tls} 0 {t0s+4*tls+tr_line} {vdd*(floor(c6/4)-2*floor(c6/8))} {t0s+5*tls} {vdd*(floor(c6/4)-2*floor(c6/8))} {t0s+5*tls+tr_line} 0)
Vg19 g19_s gnd pwl(0 0 {t0s+4*tls} 0 {t0s+4*tls+tr_line} {vdd*(floor(c6/8)-2*floor(c6/16))} {t0s+5*tls} {vdd*(floor(c6/8)-2*floor(c6/16))} {t0s+5*tls+tr_line} 0)
Vg20 g20_s gnd pwl(0 0 {t0s+5*tls} 0 {t0s+5*tls+tr_line} {vdd*(floor(c7/1)-2*floor(c7/2))})
Vg21 g21_s gnd pwl(0 0 {t0s+5*tls} 0 {t0s+5*tls+tr_line} {vdd*(floor(c7/2)-2*floor(c7/4))})
Vg22 g22_s gnd pwl(0 0 {t0s+5*tls} 0 {t0s+5*tls+tr_line} {vdd*(floor(c7/4)-2*floor(c7/8))})
Vg23 g23_s gnd pwl(0 0 {t0s+5*tls} 0 {t0s+5*tls+tr_line} {vdd*(floor(c7/8)-2*floor(c7/16))})
* the decoder's output cells as the kit's transistors on vddd (cells/decoder_lines.sp), each
* driven at its input by the source above, straight into its line
Xlines t0_s t1_s t2_s t3_s t4_s t5_s t6_s g0_s g1_s g2_s g3_s g4_s g5_s g6_s g7_s g8_s
+ g9_s g10_s g11_s g12_s g13_s g14_s g15_s g16_s g17_s g18_s g19_s g20_s g21_s g22_s g23_s
+ t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 vddd gnd decoder_lines
* the decoder's supply follows vdd
Vddd vddd gnd {vdd}

.save v(rf_out) v(vcc) i(Vcc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.save v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11)
.save v(g12) v(g13) v(g14) v(g15) v(g16) v(g17) v(g18) v(g19) v(g20) v(g21) v(g22) v(g23)
.save v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.xpa.c)
