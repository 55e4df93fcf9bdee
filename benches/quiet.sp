quiet: output power with the carrier removed, after a power-up kick, at every code
* Bench "quiet" (architecture, "Benches and figures"; design review R7). The RF chain
* (ammlevelpa_rf) with no carrier: rf_in is 50 ohm to ground, rf_out 50 ohm. The kick: the
* supply ramps from 0 to vdd in 100 ps (the lines, held by sources for each state, ramp with
* it), and 10 ps current pulses of 1 mA (10 fC) go into PD3's base at 2 ns and the PA's base
* at 2.5 ns. States: levels 0..7 at trim code 7 on the active level, and level 7 at trim 0
* (every switch off). Each state is a 40 ns transient with steps of at most 5 ps, written to
* quietK.txt; the post script (python3 -m ammlevelpa.post quiet) takes the total output power
* (variance / 50 ohm) in 2 ns windows over 20..40 ns, extrapolates a growing tail to 1 us, and
* prints the highest over the states as pout_dbm.
.include cells/ammlevelpa_rf.sp

* supply ramp 0 -> vdd in 100 ps
Vcc vcc gnd pwl(0 0 100p {vdd})
* reference current for the bias mirrors, from the bench (100 uA into the iref pin)
Iref vcc iref 100u
* no carrier: the source's 50 ohm alone; 50 ohm load
Rrf rf_in gnd 50
Rload rf_out gnd 50
* kicks into the bases of PD3 and the PA
Ik3 gnd xdut.xpd3.b pulse(0 1m 2n 2p 2p 8p 1)
Ik4 gnd xdut.xpa.b pulse(0 1m 2.5n 2p 2p 8p 1)

Xdut rf_in rf_out vcc gnd iref t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 ammlevelpa_rf
* decoder lines (st*, sg*: 1 = line high), ramped with the supply; they hold static levels
* through each state (no edge is under test here), so they need no source impedance
.param st0=1 st1=1 st2=1 st3=1 st4=1 st5=1 st6=1
.param sg0=0 sg1=0 sg2=0 sg3=0 sg4=0 sg5=0 sg6=0 sg7=0 sg8=0 sg9=0 sg10=0 sg11=0 sg12=0 sg13=0 sg14=0 sg15=0 sg16=0 sg17=0 sg18=0 sg19=0 sg20=0 sg21=0 sg22=0 sg23=0
Vt0 t0 gnd pwl(0 0 100p {vdd*st0})
Vt1 t1 gnd pwl(0 0 100p {vdd*st1})
Vt2 t2 gnd pwl(0 0 100p {vdd*st2})
Vt3 t3 gnd pwl(0 0 100p {vdd*st3})
Vt4 t4 gnd pwl(0 0 100p {vdd*st4})
Vt5 t5 gnd pwl(0 0 100p {vdd*st5})
Vt6 t6 gnd pwl(0 0 100p {vdd*st6})
Vg0 g0 gnd pwl(0 0 100p {vdd*sg0})
Vg1 g1 gnd pwl(0 0 100p {vdd*sg1})
Vg2 g2 gnd pwl(0 0 100p {vdd*sg2})
Vg3 g3 gnd pwl(0 0 100p {vdd*sg3})
Vg4 g4 gnd pwl(0 0 100p {vdd*sg4})
Vg5 g5 gnd pwl(0 0 100p {vdd*sg5})
Vg6 g6 gnd pwl(0 0 100p {vdd*sg6})
Vg7 g7 gnd pwl(0 0 100p {vdd*sg7})
Vg8 g8 gnd pwl(0 0 100p {vdd*sg8})
Vg9 g9 gnd pwl(0 0 100p {vdd*sg9})
Vg10 g10 gnd pwl(0 0 100p {vdd*sg10})
Vg11 g11 gnd pwl(0 0 100p {vdd*sg11})
Vg12 g12 gnd pwl(0 0 100p {vdd*sg12})
Vg13 g13 gnd pwl(0 0 100p {vdd*sg13})
Vg14 g14 gnd pwl(0 0 100p {vdd*sg14})
Vg15 g15 gnd pwl(0 0 100p {vdd*sg15})
Vg16 g16 gnd pwl(0 0 100p {vdd*sg16})
Vg17 g17 gnd pwl(0 0 100p {vdd*sg17})
Vg18 g18 gnd pwl(0 0 100p {vdd*sg18})
Vg19 g19 gnd pwl(0 0 100p {vdd*sg19})
Vg20 g20 gnd pwl(0 0 100p {vdd*sg20})
Vg21 g21 gnd pwl(0 0 100p {vdd*sg21})
Vg22 g22 gnd pwl(0 0 100p {vdd*sg22})
Vg23 g23 gnd pwl(0 0 100p {vdd*sg23})

.save v(rf_out) v(vcc)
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
tran 5p 40n 0 5p
linearize
wrdata quiet0.txt v(rf_out) v(vcc)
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
tran 5p 40n 0 5p
linearize
wrdata quiet1.txt v(rf_out) v(vcc)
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
tran 5p 40n 0 5p
linearize
wrdata quiet2.txt v(rf_out) v(vcc)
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
tran 5p 40n 0 5p
linearize
wrdata quiet3.txt v(rf_out) v(vcc)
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
tran 5p 40n 0 5p
linearize
wrdata quiet4.txt v(rf_out) v(vcc)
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
tran 5p 40n 0 5p
linearize
wrdata quiet5.txt v(rf_out) v(vcc)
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
tran 5p 40n 0 5p
linearize
wrdata quiet6.txt v(rf_out) v(vcc)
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
tran 5p 40n 0 5p
linearize
wrdata quiet7.txt v(rf_out) v(vcc)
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
tran 5p 40n 0 5p
linearize
wrdata quiet8.txt v(rf_out) v(vcc)
destroy all
.endc
.end
