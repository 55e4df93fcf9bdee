trim: each seed trimmed at 27 C, 1.2 V by the trim procedure, then checked at 1.14 / 1.26 V, 0 / 85 C
* Bench "trim" (architecture, "Benches and figures"), one mismatch sample a run. The circuit is
* benches/sweep.sp: the RF chain holding levels 1..7 in turn. In one ngspice run, which keeps the
* sample's mismatch across alterparam and reset:
*   1. levels 1..7 at the untrimmed code 7, 27 C, 1.2 V, each held 4 ns (sweep0.txt);
*   2. a power meter's reading of each held level (total power over the read window, python3 -m
*      ammlevelpa.post meter) into levels_4ns.csv, taken to what a tester reads of the part with
*      each level held until settled (python3 -m ammlevelpa.post held: the settle bench's
*      measured difference, ammlevelpa/held_law.py) into levels.csv, and the trim procedure on
*      it, called as a user calls it (python3 -m ammlevelpa.trim levels.csv); its six codes set
*      c2..c7;
*   3. levels 1..7 at those codes at 1.14 and 1.26 V, each at 0 and 85 C, each level held
*      2.5 ns (sweep1..4.txt).
* The command (python3 -m ammlevelpa.command trim) writes the run's deck from this one with the
* run's models and cells, runs it, and prints the figures (ammlevelpa/post.py, trim):
* ratio_err_pct (worst |A_N/A_1/sqrt(N) - 1| over N = 2..7 and the four conditions, carrier
* amplitudes), untrimmed_err_pct (the same at 27 C, 1.2 V, code 7), the codes, each slot's
* drift over its read window, and the trimmed level 7's power, collector peak and PAE at each
* condition.
.include cells/ammlevelpa_rf.sp
.include benches/sweep.sp

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
* 1. the procedure's input: levels 1..7 at code 7 (untrimmed), 27 C, 1.2 V
alterparam vdd=1.2
reset
option temp=27
* the largest step is 1.999 ps, not 2 ps: a step grid that lands on the sources' breakpoints
* left ngspice a 2.5e-24 s step at one of them in 5 of 20 trim samples with the
* output cells as transistors ('Timestep too small'; "Design failures")
tran 2p 27.5n 0 1.999p
wrdata sweep0.txt v(rf_out) v(vcc) i(vcc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15) v(g16) v(g17) v(g18) v(g19) v(g20) v(g21) v(g22) v(g23) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.xpa.c)
destroy all
* 2. the power meter's reading of each held level, then the trim procedure as a user calls it
shell python3 -m ammlevelpa.post meter sweep0.txt levels_4ns.csv
shell python3 -m ammlevelpa.post held levels_4ns.csv levels.csv
set codes = ( `python3 -m ammlevelpa.trim levels.csv` )
echo trim procedure: $codes
* its six lines "trimN = CODE" are 18 words; anything else stops the run
if $#codes <> 18
  echo Error: the trim procedure gave no codes
  quit 1
end
alterparam c2 = $codes[3]
alterparam c3 = $codes[6]
alterparam c4 = $codes[9]
alterparam c5 = $codes[12]
alterparam c6 = $codes[15]
alterparam c7 = $codes[18]
* 3. the same part at those codes at 1.14 and 1.26 V, each at 0 and 85 C, each level held 2.5 ns
alterparam tls=2.5n
alterparam vdd=1.14
reset
option temp=0
tran 2p 18.5n 0 1.999p
wrdata sweep1.txt v(rf_out) v(vcc) i(vcc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15) v(g16) v(g17) v(g18) v(g19) v(g20) v(g21) v(g22) v(g23) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.xpa.c)
destroy all
alterparam vdd=1.14
reset
option temp=85
tran 2p 18.5n 0 1.999p
wrdata sweep2.txt v(rf_out) v(vcc) i(vcc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15) v(g16) v(g17) v(g18) v(g19) v(g20) v(g21) v(g22) v(g23) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.xpa.c)
destroy all
alterparam vdd=1.26
reset
option temp=0
tran 2p 18.5n 0 1.999p
wrdata sweep3.txt v(rf_out) v(vcc) i(vcc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15) v(g16) v(g17) v(g18) v(g19) v(g20) v(g21) v(g22) v(g23) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.xpa.c)
destroy all
alterparam vdd=1.26
reset
option temp=85
tran 2p 18.5n 0 1.999p
wrdata sweep4.txt v(rf_out) v(vcc) i(vcc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15) v(g16) v(g17) v(g18) v(g19) v(g20) v(g21) v(g22) v(g23) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.xpa.c)
destroy all
.endc
.end
