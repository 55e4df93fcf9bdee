trim_sweep: levels 1..7 at code 7, 27 C, 1.2 V, at the corner's process, for the part's trim codes
* The first step of the levels and walk benches (python3 -m ammlevelpa.command levels|walk): a
* part of this corner's process, without mismatch, measured before trimming: benches/sweep.sp
* at 27 C and 1.2 V, every level at the untrimmed code 7, each held 4 ns (sweep0.txt). The
* command then takes the power meter's reading of each level (python3 -m ammlevelpa.post meter,
* levels_4ns.csv), takes it to what a tester reads of the part with each level held until
* settled (python3 -m ammlevelpa.post held, levels.csv) and calls the trim procedure on that
* (python3 -m ammlevelpa.trim); the codes it prints are the part's, with which levels and walk
* run at the corner.
.include cells/ammlevelpa_rf.sp
.include benches/sweep.sp

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
alterparam vdd=1.2
reset
option temp=27
* the largest step is 1.999 ps, not 2 ps: a step grid that lands on the sources' breakpoints
* left ngspice a 2.5e-24 s step at one of them in 5 of 20 trim samples with the
* output cells as transistors ('Timestep too small'; "Design failures")
tran 2p 27.5n 0 1.999p
wrdata sweep0.txt v(rf_out) v(vcc) i(vcc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15) v(g16) v(g17) v(g18) v(g19) v(g20) v(g21) v(g22) v(g23) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.xpa.c)
.endc
.end
