stab: each stage's own 2-port in its real bias network, and the whole chain at every code
* Bench "stab" (architecture, "Benches and figures"; design review R7). One circuit holds
* five disconnected 2-ports, each port a 1 V AC source behind a 50 ohm reference resistor.
* Two AC sweeps per state give every block's S-parameters at once (the blocks share only
* the ideal supply): the odd ports driven, S11 = 2 V1 - 1 and S21 = 2 V2; then the even
* ports driven, S22 = 2 V2 - 1 and S12 = 2 V1. (ngspice's own .sp took minutes a state
* for ten ports.) The blocks:
*   ports 1-2  PD1 with its load inductor L1 and its own bias cell
*   ports 3-4  PD2 with L2
*   ports 5-6  PD3 with L3
*   ports 7-8  PA (its choke, trap, match and base feed are inside the cell)
*   ports 9-10 the whole RF chain, rf_in to rf_out
* The decoder's lines of the chain are held by DC sources through the decoder's output cells
* (cells/decoder_lines.sp) at each code 0..7 (trim code 7 on
* the active level) and at level 7 with trim 0 (every switch off). The stage fixtures take
* the load inductors from cells/ammlevelpa_rf.sp (l1_nh, l2_nh, l3_nh), and DC-block their
* collector ports with an ideal 100 pF (a measurement fixture, not part of the IP).
* The post script (python3 -m ammlevelpa.post stab) turns spaK.txt and spbK.txt into the
* S-parameters and computes Edwards-Sinsky mu of each
* 2-port over 0.5-60 GHz and prints mu_min, the least of all, and each block's least.
.include cells/ammlevelpa_rf.sp
.include cells/decoder_lines.sp

Vcc vcc gnd {vdd}

* PD1 fixture
Ib1 vcc ib1 100u
Xb1 ib1 b1v1 b1v2 b1v3 b1v4 vcc gnd bias
Vp1 e1 gnd dc 0 ac 1
Rp1 e1 p1 50
Xs1 p1 o1 b1v1 vcc gnd pd1
XLs1 vcc o1 ind_q12 l={l1_nh*1e-9}
Cb1 o1 p2 100p
Vp2 e2 gnd dc 0 ac 0
Rp2 e2 p2 50

* PD2 fixture
Ib2 vcc ib2 100u
Xb2 ib2 b2v1 b2v2 b2v3 b2v4 vcc gnd bias
Vp3 e3 gnd dc 0 ac 1
Rp3 e3 p3 50
Xs2 p3 o2 b2v2 vcc gnd pd2
XLs2 vcc o2 ind_q12 l={l2_nh*1e-9}
Cb2 o2 p4 100p
Vp4 e4 gnd dc 0 ac 0
Rp4 e4 p4 50

* PD3 fixture
Ib3 vcc ib3 100u
Xb3 ib3 b3v1 b3v2 b3v3 b3v4 vcc gnd bias
Vp5 e5 gnd dc 0 ac 1
Rp5 e5 p5 50
Xs3 p5 o3 b3v3 vcc gnd pd3
XLs3 vcc o3 ind_q12 l={l3_nh*1e-9}
Cb3 o3 p6 100p
Vp6 e6 gnd dc 0 ac 0
Rp6 e6 p6 50

* PA fixture (its output is DC-grounded by the match's shunt inductor)
Ib4 vcc ib4 100u
Xb4 ib4 b4v1 b4v2 b4v3 b4v4 vcc gnd bias
Vp7 e7 gnd dc 0 ac 1
Rp7 e7 p7 50
Xs4 p7 p8 b4v4 vcc gnd pa
Vp8 e8 gnd dc 0 ac 0
Rp8 e8 p8 50

* the whole RF chain, lines from DC sources (st*, sg*: 1 = line high)
Ib5 vcc ib5 100u
Vp9 e9 gnd dc 0 ac 1
Rp9 e9 p9 50
Xchain p9 p10 vcc gnd ib5 t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 ammlevelpa_rf
Vp10 e10 gnd dc 0 ac 0
Rp10 e10 p10 50
.param st0=1 st1=1 st2=1 st3=1 st4=1 st5=1 st6=1
.param sg0=0 sg1=0 sg2=0 sg3=0 sg4=0 sg5=0 sg6=0 sg7=0 sg8=0 sg9=0 sg10=0 sg11=0 sg12=0 sg13=0 sg14=0 sg15=0 sg16=0 sg17=0 sg18=0 sg19=0 sg20=0 sg21=0 sg22=0 sg23=0
Vt0 t0_s gnd dc {vdd*st0}
Vt1 t1_s gnd dc {vdd*st1}
Vt2 t2_s gnd dc {vdd*st2}
Vt3 t3_s gnd dc {vdd*st3}
Vt4 t4_s gnd dc {vdd*st4}
Vt5 t5_s gnd dc {vdd*st5}
Vt6 t6_s gnd dc {vdd*st6}
Vg0 g0_s gnd dc {vdd*sg0}
Vg1 g1_s gnd dc {vdd*sg1}
Vg2 g2_s gnd dc {vdd*sg2}
Vg3 g3_s gnd dc {vdd*sg3}
Vg4 g4_s gnd dc {vdd*sg4}
Vg5 g5_s gnd dc {vdd*sg5}
Vg6 g6_s gnd dc {vdd*sg6}
Vg7 g7_s gnd dc {vdd*sg7}
Vg8 g8_s gnd dc {vdd*sg8}
Vg9 g9_s gnd dc {vdd*sg9}
Vg10 g10_s gnd dc {vdd*sg10}
Vg11 g11_s gnd dc {vdd*sg11}
Vg12 g12_s gnd dc {vdd*sg12}
Vg13 g13_s gnd dc {vdd*sg13}
Vg14 g14_s gnd dc {vdd*sg14}
Vg15 g15_s gnd dc {vdd*sg15}
Vg16 g16_s gnd dc {vdd*sg16}
Vg17 g17_s gnd dc {vdd*sg17}
Vg18 g18_s gnd dc {vdd*sg18}
Vg19 g19_s gnd dc {vdd*sg19}
Vg20 g20_s gnd dc {vdd*sg20}
Vg21 g21_s gnd dc {vdd*sg21}
Vg22 g22_s gnd dc {vdd*sg22}
Vg23 g23_s gnd dc {vdd*sg23}
* the decoder's output cells as the kit's transistors on vddd (cells/decoder_lines.sp), each
* driven at its input by the source above, straight into its line
Xlines t0_s t1_s t2_s t3_s t4_s t5_s t6_s g0_s g1_s g2_s g3_s g4_s g5_s g6_s g7_s g8_s
+ g9_s g10_s g11_s g12_s g13_s g14_s g15_s g16_s g17_s g18_s g19_s g20_s g21_s g22_s g23_s
+ t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 vddd gnd decoder_lines
* the decoder's supply follows vdd
Vddd vddd gnd {vdd}

.control
* state 0: level 0, trim code 7 on the active level
alterparam st0=1 st1=1 st2=1 st3=1 st4=1 st5=1 st6=1
alterparam sg0=0
alterparam sg1=0
alterparam sg2=0
alterparam sg3=0
alterparam sg4=0
alterparam sg5=0
alterparam sg6=0
alterparam sg7=0
alterparam sg8=0
alterparam sg9=0
alterparam sg10=0
alterparam sg11=0
alterparam sg12=0
alterparam sg13=0
alterparam sg14=0
alterparam sg15=0
alterparam sg16=0
alterparam sg17=0
alterparam sg18=0
alterparam sg19=0
alterparam sg20=0
alterparam sg21=0
alterparam sg22=0
alterparam sg23=0
reset
* odd ports driven
alter Vp1 ac=1
alter Vp2 ac=0
alter Vp3 ac=1
alter Vp4 ac=0
alter Vp5 ac=1
alter Vp6 ac=0
alter Vp7 ac=1
alter Vp8 ac=0
alter Vp9 ac=1
alter Vp10 ac=0
ac dec 40 0.5e9 60e9
wrdata spa0.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* even ports driven
alter Vp1 ac=0
alter Vp2 ac=1
alter Vp3 ac=0
alter Vp4 ac=1
alter Vp5 ac=0
alter Vp6 ac=1
alter Vp7 ac=0
alter Vp8 ac=1
alter Vp9 ac=0
alter Vp10 ac=1
ac dec 40 0.5e9 60e9
wrdata spb0.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* state 1: level 1, trim code 7 on the active level
alterparam st0=0 st1=1 st2=1 st3=1 st4=1 st5=1 st6=1
alterparam sg0=0
alterparam sg1=0
alterparam sg2=0
alterparam sg3=0
alterparam sg4=0
alterparam sg5=0
alterparam sg6=0
alterparam sg7=0
alterparam sg8=0
alterparam sg9=0
alterparam sg10=0
alterparam sg11=0
alterparam sg12=0
alterparam sg13=0
alterparam sg14=0
alterparam sg15=0
alterparam sg16=0
alterparam sg17=0
alterparam sg18=0
alterparam sg19=0
alterparam sg20=0
alterparam sg21=0
alterparam sg22=0
alterparam sg23=0
reset
* odd ports driven
alter Vp1 ac=1
alter Vp2 ac=0
alter Vp3 ac=1
alter Vp4 ac=0
alter Vp5 ac=1
alter Vp6 ac=0
alter Vp7 ac=1
alter Vp8 ac=0
alter Vp9 ac=1
alter Vp10 ac=0
ac dec 40 0.5e9 60e9
wrdata spa1.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* even ports driven
alter Vp1 ac=0
alter Vp2 ac=1
alter Vp3 ac=0
alter Vp4 ac=1
alter Vp5 ac=0
alter Vp6 ac=1
alter Vp7 ac=0
alter Vp8 ac=1
alter Vp9 ac=0
alter Vp10 ac=1
ac dec 40 0.5e9 60e9
wrdata spb1.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* state 2: level 2, trim code 7 on the active level
alterparam st0=0 st1=0 st2=1 st3=1 st4=1 st5=1 st6=1
alterparam sg0=1
alterparam sg1=1
alterparam sg2=1
alterparam sg3=0
alterparam sg4=0
alterparam sg5=0
alterparam sg6=0
alterparam sg7=0
alterparam sg8=0
alterparam sg9=0
alterparam sg10=0
alterparam sg11=0
alterparam sg12=0
alterparam sg13=0
alterparam sg14=0
alterparam sg15=0
alterparam sg16=0
alterparam sg17=0
alterparam sg18=0
alterparam sg19=0
alterparam sg20=0
alterparam sg21=0
alterparam sg22=0
alterparam sg23=0
reset
* odd ports driven
alter Vp1 ac=1
alter Vp2 ac=0
alter Vp3 ac=1
alter Vp4 ac=0
alter Vp5 ac=1
alter Vp6 ac=0
alter Vp7 ac=1
alter Vp8 ac=0
alter Vp9 ac=1
alter Vp10 ac=0
ac dec 40 0.5e9 60e9
wrdata spa2.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* even ports driven
alter Vp1 ac=0
alter Vp2 ac=1
alter Vp3 ac=0
alter Vp4 ac=1
alter Vp5 ac=0
alter Vp6 ac=1
alter Vp7 ac=0
alter Vp8 ac=1
alter Vp9 ac=0
alter Vp10 ac=1
ac dec 40 0.5e9 60e9
wrdata spb2.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* state 3: level 3, trim code 7 on the active level
alterparam st0=0 st1=0 st2=0 st3=1 st4=1 st5=1 st6=1
alterparam sg0=0
alterparam sg1=0
alterparam sg2=0
alterparam sg3=0
alterparam sg4=1
alterparam sg5=1
alterparam sg6=1
alterparam sg7=0
alterparam sg8=0
alterparam sg9=0
alterparam sg10=0
alterparam sg11=0
alterparam sg12=0
alterparam sg13=0
alterparam sg14=0
alterparam sg15=0
alterparam sg16=0
alterparam sg17=0
alterparam sg18=0
alterparam sg19=0
alterparam sg20=0
alterparam sg21=0
alterparam sg22=0
alterparam sg23=0
reset
* odd ports driven
alter Vp1 ac=1
alter Vp2 ac=0
alter Vp3 ac=1
alter Vp4 ac=0
alter Vp5 ac=1
alter Vp6 ac=0
alter Vp7 ac=1
alter Vp8 ac=0
alter Vp9 ac=1
alter Vp10 ac=0
ac dec 40 0.5e9 60e9
wrdata spa3.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* even ports driven
alter Vp1 ac=0
alter Vp2 ac=1
alter Vp3 ac=0
alter Vp4 ac=1
alter Vp5 ac=0
alter Vp6 ac=1
alter Vp7 ac=0
alter Vp8 ac=1
alter Vp9 ac=0
alter Vp10 ac=1
ac dec 40 0.5e9 60e9
wrdata spb3.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* state 4: level 4, trim code 7 on the active level
alterparam st0=0 st1=0 st2=0 st3=0 st4=1 st5=1 st6=1
alterparam sg0=0
alterparam sg1=0
alterparam sg2=0
alterparam sg3=0
alterparam sg4=0
alterparam sg5=0
alterparam sg6=0
alterparam sg7=0
alterparam sg8=1
alterparam sg9=1
alterparam sg10=1
alterparam sg11=0
alterparam sg12=0
alterparam sg13=0
alterparam sg14=0
alterparam sg15=0
alterparam sg16=0
alterparam sg17=0
alterparam sg18=0
alterparam sg19=0
alterparam sg20=0
alterparam sg21=0
alterparam sg22=0
alterparam sg23=0
reset
* odd ports driven
alter Vp1 ac=1
alter Vp2 ac=0
alter Vp3 ac=1
alter Vp4 ac=0
alter Vp5 ac=1
alter Vp6 ac=0
alter Vp7 ac=1
alter Vp8 ac=0
alter Vp9 ac=1
alter Vp10 ac=0
ac dec 40 0.5e9 60e9
wrdata spa4.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* even ports driven
alter Vp1 ac=0
alter Vp2 ac=1
alter Vp3 ac=0
alter Vp4 ac=1
alter Vp5 ac=0
alter Vp6 ac=1
alter Vp7 ac=0
alter Vp8 ac=1
alter Vp9 ac=0
alter Vp10 ac=1
ac dec 40 0.5e9 60e9
wrdata spb4.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* state 5: level 5, trim code 7 on the active level
alterparam st0=0 st1=0 st2=0 st3=0 st4=0 st5=1 st6=1
alterparam sg0=0
alterparam sg1=0
alterparam sg2=0
alterparam sg3=0
alterparam sg4=0
alterparam sg5=0
alterparam sg6=0
alterparam sg7=0
alterparam sg8=0
alterparam sg9=0
alterparam sg10=0
alterparam sg11=0
alterparam sg12=1
alterparam sg13=1
alterparam sg14=1
alterparam sg15=0
alterparam sg16=0
alterparam sg17=0
alterparam sg18=0
alterparam sg19=0
alterparam sg20=0
alterparam sg21=0
alterparam sg22=0
alterparam sg23=0
reset
* odd ports driven
alter Vp1 ac=1
alter Vp2 ac=0
alter Vp3 ac=1
alter Vp4 ac=0
alter Vp5 ac=1
alter Vp6 ac=0
alter Vp7 ac=1
alter Vp8 ac=0
alter Vp9 ac=1
alter Vp10 ac=0
ac dec 40 0.5e9 60e9
wrdata spa5.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* even ports driven
alter Vp1 ac=0
alter Vp2 ac=1
alter Vp3 ac=0
alter Vp4 ac=1
alter Vp5 ac=0
alter Vp6 ac=1
alter Vp7 ac=0
alter Vp8 ac=1
alter Vp9 ac=0
alter Vp10 ac=1
ac dec 40 0.5e9 60e9
wrdata spb5.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* state 6: level 6, trim code 7 on the active level
alterparam st0=0 st1=0 st2=0 st3=0 st4=0 st5=0 st6=1
alterparam sg0=0
alterparam sg1=0
alterparam sg2=0
alterparam sg3=0
alterparam sg4=0
alterparam sg5=0
alterparam sg6=0
alterparam sg7=0
alterparam sg8=0
alterparam sg9=0
alterparam sg10=0
alterparam sg11=0
alterparam sg12=0
alterparam sg13=0
alterparam sg14=0
alterparam sg15=0
alterparam sg16=1
alterparam sg17=1
alterparam sg18=1
alterparam sg19=0
alterparam sg20=0
alterparam sg21=0
alterparam sg22=0
alterparam sg23=0
reset
* odd ports driven
alter Vp1 ac=1
alter Vp2 ac=0
alter Vp3 ac=1
alter Vp4 ac=0
alter Vp5 ac=1
alter Vp6 ac=0
alter Vp7 ac=1
alter Vp8 ac=0
alter Vp9 ac=1
alter Vp10 ac=0
ac dec 40 0.5e9 60e9
wrdata spa6.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* even ports driven
alter Vp1 ac=0
alter Vp2 ac=1
alter Vp3 ac=0
alter Vp4 ac=1
alter Vp5 ac=0
alter Vp6 ac=1
alter Vp7 ac=0
alter Vp8 ac=1
alter Vp9 ac=0
alter Vp10 ac=1
ac dec 40 0.5e9 60e9
wrdata spb6.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* state 7: level 7, trim code 7 on the active level
alterparam st0=0 st1=0 st2=0 st3=0 st4=0 st5=0 st6=0
alterparam sg0=0
alterparam sg1=0
alterparam sg2=0
alterparam sg3=0
alterparam sg4=0
alterparam sg5=0
alterparam sg6=0
alterparam sg7=0
alterparam sg8=0
alterparam sg9=0
alterparam sg10=0
alterparam sg11=0
alterparam sg12=0
alterparam sg13=0
alterparam sg14=0
alterparam sg15=0
alterparam sg16=0
alterparam sg17=0
alterparam sg18=0
alterparam sg19=0
alterparam sg20=1
alterparam sg21=1
alterparam sg22=1
alterparam sg23=0
reset
* odd ports driven
alter Vp1 ac=1
alter Vp2 ac=0
alter Vp3 ac=1
alter Vp4 ac=0
alter Vp5 ac=1
alter Vp6 ac=0
alter Vp7 ac=1
alter Vp8 ac=0
alter Vp9 ac=1
alter Vp10 ac=0
ac dec 40 0.5e9 60e9
wrdata spa7.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* even ports driven
alter Vp1 ac=0
alter Vp2 ac=1
alter Vp3 ac=0
alter Vp4 ac=1
alter Vp5 ac=0
alter Vp6 ac=1
alter Vp7 ac=0
alter Vp8 ac=1
alter Vp9 ac=0
alter Vp10 ac=1
ac dec 40 0.5e9 60e9
wrdata spb7.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* state 8: level 7, trim code 0 on the active level
alterparam st0=0 st1=0 st2=0 st3=0 st4=0 st5=0 st6=0
alterparam sg0=0
alterparam sg1=0
alterparam sg2=0
alterparam sg3=0
alterparam sg4=0
alterparam sg5=0
alterparam sg6=0
alterparam sg7=0
alterparam sg8=0
alterparam sg9=0
alterparam sg10=0
alterparam sg11=0
alterparam sg12=0
alterparam sg13=0
alterparam sg14=0
alterparam sg15=0
alterparam sg16=0
alterparam sg17=0
alterparam sg18=0
alterparam sg19=0
alterparam sg20=0
alterparam sg21=0
alterparam sg22=0
alterparam sg23=0
reset
* odd ports driven
alter Vp1 ac=1
alter Vp2 ac=0
alter Vp3 ac=1
alter Vp4 ac=0
alter Vp5 ac=1
alter Vp6 ac=0
alter Vp7 ac=1
alter Vp8 ac=0
alter Vp9 ac=1
alter Vp10 ac=0
ac dec 40 0.5e9 60e9
wrdata spa8.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
* even ports driven
alter Vp1 ac=0
alter Vp2 ac=1
alter Vp3 ac=0
alter Vp4 ac=1
alter Vp5 ac=0
alter Vp6 ac=1
alter Vp7 ac=0
alter Vp8 ac=1
alter Vp9 ac=0
alter Vp10 ac=1
ac dec 40 0.5e9 60e9
wrdata spb8.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
.endc
.end
