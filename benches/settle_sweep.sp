settle_sweep: levels 1..7 at code 7, 27 C, 1.2 V, each held until settled, at the corner's process
* The settle bench's second sweep (python3 -m ammlevelpa.command settle, design/settle.toml;
* design review C3): benches/trim_sweep.sp's part and conditions, with every level held as a
* tester holds it, until its power meter settles, instead of 4 ns. The PA's self-heating is one
* pole of 5.40 ns (the kit's npn13G2 at Nx = 8: rth 1747 K/W x cth 3.09 pF; PD3's Nx = 1 devices
* 4.87 ns), so:
*   t0s = 30 ns  level 1 from the operating point (the quiescent temperature) for 5.6 time
*                constants, as long as each later level
*   tls = 30 ns  each of levels 2..7: 5.6 time constants, exp(-5.6) = 0.4 % of the level's
*                thermal step left at its read window (the last 20 carrier cycles of the slot,
*                as in the 4 ns sweep)
* The slot times are repeated in ammlevelpa/post.py (SETTLE_T0, SETTLE_TL), whose reader checks
* the lines against them. The run ends with level 7's slot: t0s + 6 tls = 210 ns.
* The sweep is written at ngspice's own time points (no `linearize`), as every bench's is: where
* ngspice's points lie off linearize's 2 ps grid (after a line's ramp, 95 ps, the points sit
* 1 ps off it), linearize's second interpolation read the carrier up to 0.56 % lower than the
* points themselves do: 0.45 % in level 1's window in both sweeps at every corner, which made
* every ratio A_N/A_1 read 0.45 % high, and a 27 ns beat of up to 0.56 % in levels 4, 6 and 7
* at slow (the settle run of design review C3; "Design failures"). On ngspice's own 2 ps steps
* every level reads about 0.37 % low alike (measure.py's linear resampling), which leaves the
* ratios as they are.
.include cells/ammlevelpa_rf.sp
.include benches/sweep.sp
* after benches/sweep.sp's own values, so these hold
.param t0s=30n tls=30n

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
tran 2p 210n 0 1.999p
wrdata sweep_settled.txt v(rf_out) v(vcc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15) v(g16) v(g17) v(g18) v(g19) v(g20) v(g21) v(g22) v(g23)
.endc
.end
