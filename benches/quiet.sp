quiet: output power with the carrier removed, after a carrier burst and kicks, at every code
* Bench "quiet" (architecture, "Benches and figures"; design review R7, L4). The RF chain
* (ammlevelpa_rf), its output 50 ohm to ground. Each state is one 40 ns transient that starts
* from the operating point (every stage biased, the bias settled: from an unpowered start the
* bias takes about 60 ns, benches/bias_dc.sp, so a kick before 20 ns would find the PA unbiased):
*   1-4 ns     a -20 dBm carrier burst through the 50 ohm source (100 ps envelope ramps), with
*              the lines at level 7 (trim code 7);
*   4 ns       the carrier is gone and the lines switch (through the decoder's output cells,
*              cells/decoder_lines.sp) to the state's code;
*   4.5, 5 ns  10 ps current pulses of 1 mA (10 fC) into PD3's base and the PA's base;
*   20-40 ns   the window: the post script (python3 -m ammlevelpa.post quiet) takes the total
*              output power (variance / 50 ohm) in 2 ns windows, extrapolates a growing tail to
*              1 us, and prints the highest over the states as pout_dbm.
* States: levels 0..7 at trim code 7 on the active level, and level 7 at trim 0 (every switch
* off); then state 9, the same all-off state from an unpowered start: the supply ramps 0 -> vdd
* in 100 ps at 0 (the architecture's kick), so the bias is still rising through the window
* (about 60 ns to settle). Steps of at most 5 ps, written to quietK.txt.
.include cells/ammlevelpa_rf.sp
.include cells/decoder_lines.sp

* pu = 1: the supply at vdd from the operating point on; pu = 0 (state 9): 0 at the operating
* point, then a 100 ps ramp to vdd
.param pu=1
Vcc vcc gnd pwl(0 {vdd*pu} 100p {vdd})
* reference current for the bias mirrors, from the bench (100 uA into the iref pin)
Iref vcc iref 100u
* carrier burst: -20 dBm available from 50 ohm (63.2 mV peak open-circuit) from 1 to 4 ns,
* 100 ps envelope ramps; otherwise the source's 50 ohm alone. 50 ohm load.
Venv env gnd pwl(0 0 0.9n 0 1n 1 3.9n 1 4n 0)
Brf rf_src gnd V = 63.25m * V(env) * sin(2 * 3.141592653589793 * 16.8e9 * time)
Rrf rf_src rf_in 50
Rload rf_out gnd 50
* kicks into the bases of PD3 and the PA, after the burst, every stage biased
Ik3 gnd xdut.xpd3.b pulse(0 1m 4.5n 2p 2p 8p 1)
Ik4 gnd xdut.xpa.b pulse(0 1m 5n 2p 2p 8p 1)

Xdut rf_in rf_out vcc gnd iref t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13
+ g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 ammlevelpa_rf
* decoder lines (st*, sg*: 1 = line high in the state), through the decoder's output cells
* (cells/decoder_lines.sp): level 7 (trim code 7) through the burst, then the state from 4 ns on
.param st0=1 st1=1 st2=1 st3=1 st4=1 st5=1 st6=1
.param sg0=0 sg1=0 sg2=0 sg3=0 sg4=0 sg5=0 sg6=0 sg7=0 sg8=0 sg9=0 sg10=0 sg11=0 sg12=0 sg13=0 sg14=0 sg15=0 sg16=0 sg17=0 sg18=0 sg19=0 sg20=0 sg21=0 sg22=0 sg23=0
Vt0 t0_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*st0})
Vt1 t1_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*st1})
Vt2 t2_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*st2})
Vt3 t3_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*st3})
Vt4 t4_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*st4})
Vt5 t5_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*st5})
Vt6 t6_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*st6})
Vg0 g0_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg0})
Vg1 g1_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg1})
Vg2 g2_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg2})
Vg3 g3_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg3})
Vg4 g4_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg4})
Vg5 g5_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg5})
Vg6 g6_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg6})
Vg7 g7_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg7})
Vg8 g8_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg8})
Vg9 g9_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg9})
Vg10 g10_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg10})
Vg11 g11_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg11})
Vg12 g12_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg12})
Vg13 g13_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg13})
Vg14 g14_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg14})
Vg15 g15_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg15})
Vg16 g16_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg16})
Vg17 g17_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg17})
Vg18 g18_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg18})
Vg19 g19_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg19})
Vg20 g20_s gnd pwl(0 {vdd*1} 4n {vdd*1} {4n+tr_line} {vdd*sg20})
Vg21 g21_s gnd pwl(0 {vdd*1} 4n {vdd*1} {4n+tr_line} {vdd*sg21})
Vg22 g22_s gnd pwl(0 {vdd*1} 4n {vdd*1} {4n+tr_line} {vdd*sg22})
Vg23 g23_s gnd pwl(0 {vdd*0} 4n {vdd*0} {4n+tr_line} {vdd*sg23})
* the decoder's output cells as the kit's transistors on vddd (cells/decoder_lines.sp), each
* driven at its input by the source above, straight into its line
Xlines t0_s t1_s t2_s t3_s t4_s t5_s t6_s g0_s g1_s g2_s g3_s g4_s g5_s g6_s g7_s g8_s
+ g9_s g10_s g11_s g12_s g13_s g14_s g15_s g16_s g17_s g18_s g19_s g20_s g21_s g22_s g23_s
+ t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 vddd gnd decoder_lines
* the decoder's supply follows vcc, its power-up ramp included
Vddd vddd gnd pwl(0 {vdd*pu} 100p {vdd})

.save v(rf_out) v(vcc) v(xdut.vb4) v(env)
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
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
* the largest step is 4.999 ps, not 5 ps: a step grid that lands on the sources' breakpoints
* left ngspice a 2.5e-24 s step at one of them in 5 of 20 trim samples with the
* output cells as transistors ('Timestep too small'; "Design failures")
tran 5p 40n 0 4.999p
wrdata quiet0.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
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
tran 5p 40n 0 4.999p
wrdata quiet1.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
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
tran 5p 40n 0 4.999p
wrdata quiet2.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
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
tran 5p 40n 0 4.999p
wrdata quiet3.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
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
tran 5p 40n 0 4.999p
wrdata quiet4.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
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
tran 5p 40n 0 4.999p
wrdata quiet5.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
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
tran 5p 40n 0 4.999p
wrdata quiet6.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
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
tran 5p 40n 0 4.999p
wrdata quiet7.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
* state 8: level 7, trim code 0 on the active level (every switch off)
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
tran 5p 40n 0 4.999p
wrdata quiet8.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
* state 9, from power-up: level 7, trim code 0 on the active level (every switch off)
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
alterparam pu=0
reset
tran 5p 40n 0 4.999p
wrdata quiet9.txt v(rf_out) v(vcc) v(xdut.vb4) v(env)
destroy all
.endc
.end
