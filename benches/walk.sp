walk: the whole driver through a 16-chip level walk at 400 Mchip/s, untrimmed and trimmed
* Bench "walk" (architecture, "Benches and figures"), run by python3 -m ammlevelpa.command walk:
* first benches/trim_sweep.sp trims a part of this corner's process (no mismatch) at 27 C,
* 1.2 V with the trim procedure, which gives the codes as .param c2t .. c7t; then this deck, at
* the corner. The whole driver (ammlevelpa: decoder in the loop), -20 dBm carrier through
* 50 ohm, 400 MHz clock with 50 ps edges through 50 ohm. After reset and level 0, sixteen
* chips of one clock each:
*     0 7 0 1 2 3 4 5 6 7 5 3 1 6 2 4
* the code changing half a clock from its sampling edge (on the clock's falling edge), then
* code 0. The command runs this deck twice, each run one transient into walk.txt: trimmed = 1,
* the part's trimmed codes (kept as walk_trimmed.txt), then trimmed = 0, trim code 7 (0111, the
* untrimmed state) on every level (kept as walk.txt). Two runs, not one run with a reset:
* the co-simulated decoder does not come back after ngspice's reset. The post script (python3 -m
* ammlevelpa.post walk) places each chip's window by the decoder's latency and prints t1090_ps
* (worst 10-90 % envelope step of the 15, untrimmed), chip_err_pct (worst chip N >= 1 against
* sqrt(N) times the mean of the level-1 chips, last 40 % of each chip, untrimmed),
* chip_err_trimmed_pct (the same, trimmed), each chip's amplitude change over its window
* (chipK_drift_pct) and the highest collector voltage of both walks. Chip k's code changes at
* 3.75 + 2.5 k ns and is sampled at 5 + 2.5 k ns; ammlevelpa/post.py checks the code pins
* against this.
* trimmed = 0 selects code 7 on every level, 1 the codes c2t .. c7t.
.param c2t=7 c3t=7 c4t=7 c5t=7 c6t=7 c7t=7 trimmed=0
.include cells/ammlevelpa.sp

* supplies: vcc = vdd, the decoder's vddd follows it
Vcc vcc gnd {vdd}
Vddd vddd gnd {vddd}
* reference current for the bias mirrors, from the bench (100 uA into the iref pin)
Iref vcc iref 100u

* carrier: -20 dBm available from 50 ohm (63.2 mV peak open-circuit)
Vrf rf_src gnd sin(0 63.25m 16.8e9)
Rrf rf_src rf_in 50
* load: 50 ohm
Rload rf_out gnd 50

* clock: 400 MHz, 50 ps edges, rising at 0, 2.5, 5 ns ..., through 50 ohm
Vclk clk_s gnd pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
Rclk clk_s clk 50
* reset: low until 2.0 ns (between clock edges), 50 ps edge, through 50 ohm
Vrst rst_s gnd pwl(0 0 2n 0 2.05n {vddd})
Rrst rst_s rst_n 50

* code, through 50 ohm with 50 ps edges
Vcode0 code0_s gnd pwl(0 0 6.25n 0 6.3n {vddd} 8.75n {vddd} 8.8n 0 11.25n 0 11.3n {vddd} 13.75n {vddd} 13.8n 0 16.25n 0 16.3n {vddd} 18.75n {vddd} 18.8n 0 21.25n 0 21.3n {vddd} 23.75n {vddd} 23.8n 0 26.25n 0 26.3n {vddd} 36.25n {vddd} 36.3n 0)
Vcode1 code1_s gnd pwl(0 0 6.25n 0 6.3n {vddd} 8.75n {vddd} 8.8n 0 13.75n 0 13.8n {vddd} 18.75n {vddd} 18.8n 0 23.75n 0 23.8n {vddd} 28.75n {vddd} 28.8n 0 31.25n 0 31.3n {vddd} 33.75n {vddd} 33.8n 0 36.25n 0 36.3n {vddd} 41.25n {vddd} 41.3n 0)
Vcode2 code2_s gnd pwl(0 0 6.25n 0 6.3n {vddd} 8.75n {vddd} 8.8n 0 18.75n 0 18.8n {vddd} 31.25n {vddd} 31.3n 0 36.25n 0 36.3n {vddd} 38.75n {vddd} 38.8n 0 41.25n 0 41.3n {vddd} 43.75n {vddd} 43.8n 0)
Rcode0 code0_s code0 50
Rcode1 code1_s code1 50
Rcode2 code2_s code2 50

* trim pins: static, code 7 (0111) on every level in the first walk, the trimmed codes in the
* second; trim[(N-2)*4 + b] = trimN[b]
Vtrim0 trim0_s gnd {vddd*(floor((7+trimmed*(c2t-7))/1)-2*floor((7+trimmed*(c2t-7))/2))}
Rtrim0 trim0_s trim0 50
Vtrim1 trim1_s gnd {vddd*(floor((7+trimmed*(c2t-7))/2)-2*floor((7+trimmed*(c2t-7))/4))}
Rtrim1 trim1_s trim1 50
Vtrim2 trim2_s gnd {vddd*(floor((7+trimmed*(c2t-7))/4)-2*floor((7+trimmed*(c2t-7))/8))}
Rtrim2 trim2_s trim2 50
Vtrim3 trim3_s gnd {vddd*(floor((7+trimmed*(c2t-7))/8)-2*floor((7+trimmed*(c2t-7))/16))}
Rtrim3 trim3_s trim3 50
Vtrim4 trim4_s gnd {vddd*(floor((7+trimmed*(c3t-7))/1)-2*floor((7+trimmed*(c3t-7))/2))}
Rtrim4 trim4_s trim4 50
Vtrim5 trim5_s gnd {vddd*(floor((7+trimmed*(c3t-7))/2)-2*floor((7+trimmed*(c3t-7))/4))}
Rtrim5 trim5_s trim5 50
Vtrim6 trim6_s gnd {vddd*(floor((7+trimmed*(c3t-7))/4)-2*floor((7+trimmed*(c3t-7))/8))}
Rtrim6 trim6_s trim6 50
Vtrim7 trim7_s gnd {vddd*(floor((7+trimmed*(c3t-7))/8)-2*floor((7+trimmed*(c3t-7))/16))}
Rtrim7 trim7_s trim7 50
Vtrim8 trim8_s gnd {vddd*(floor((7+trimmed*(c4t-7))/1)-2*floor((7+trimmed*(c4t-7))/2))}
Rtrim8 trim8_s trim8 50
Vtrim9 trim9_s gnd {vddd*(floor((7+trimmed*(c4t-7))/2)-2*floor((7+trimmed*(c4t-7))/4))}
Rtrim9 trim9_s trim9 50
Vtrim10 trim10_s gnd {vddd*(floor((7+trimmed*(c4t-7))/4)-2*floor((7+trimmed*(c4t-7))/8))}
Rtrim10 trim10_s trim10 50
Vtrim11 trim11_s gnd {vddd*(floor((7+trimmed*(c4t-7))/8)-2*floor((7+trimmed*(c4t-7))/16))}
Rtrim11 trim11_s trim11 50
Vtrim12 trim12_s gnd {vddd*(floor((7+trimmed*(c5t-7))/1)-2*floor((7+trimmed*(c5t-7))/2))}
Rtrim12 trim12_s trim12 50
Vtrim13 trim13_s gnd {vddd*(floor((7+trimmed*(c5t-7))/2)-2*floor((7+trimmed*(c5t-7))/4))}
Rtrim13 trim13_s trim13 50
Vtrim14 trim14_s gnd {vddd*(floor((7+trimmed*(c5t-7))/4)-2*floor((7+trimmed*(c5t-7))/8))}
Rtrim14 trim14_s trim14 50
Vtrim15 trim15_s gnd {vddd*(floor((7+trimmed*(c5t-7))/8)-2*floor((7+trimmed*(c5t-7))/16))}
Rtrim15 trim15_s trim15 50
Vtrim16 trim16_s gnd {vddd*(floor((7+trimmed*(c6t-7))/1)-2*floor((7+trimmed*(c6t-7))/2))}
Rtrim16 trim16_s trim16 50
Vtrim17 trim17_s gnd {vddd*(floor((7+trimmed*(c6t-7))/2)-2*floor((7+trimmed*(c6t-7))/4))}
Rtrim17 trim17_s trim17 50
Vtrim18 trim18_s gnd {vddd*(floor((7+trimmed*(c6t-7))/4)-2*floor((7+trimmed*(c6t-7))/8))}
Rtrim18 trim18_s trim18 50
Vtrim19 trim19_s gnd {vddd*(floor((7+trimmed*(c6t-7))/8)-2*floor((7+trimmed*(c6t-7))/16))}
Rtrim19 trim19_s trim19 50
Vtrim20 trim20_s gnd {vddd*(floor((7+trimmed*(c7t-7))/1)-2*floor((7+trimmed*(c7t-7))/2))}
Rtrim20 trim20_s trim20 50
Vtrim21 trim21_s gnd {vddd*(floor((7+trimmed*(c7t-7))/2)-2*floor((7+trimmed*(c7t-7))/4))}
Rtrim21 trim21_s trim21 50
Vtrim22 trim22_s gnd {vddd*(floor((7+trimmed*(c7t-7))/4)-2*floor((7+trimmed*(c7t-7))/8))}
Rtrim22 trim22_s trim22 50
Vtrim23 trim23_s gnd {vddd*(floor((7+trimmed*(c7t-7))/8)-2*floor((7+trimmed*(c7t-7))/16))}
Rtrim23 trim23_s trim23 50

Xdut rf_in rf_out vcc vddd gnd iref clk rst_n code0 code1 code2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ ammlevelpa

.save v(rf_out) v(vcc) v(code0) v(code1) v(code2)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23)
.save v(xdut.xrf.n1) v(xdut.xrf.n2) v(xdut.xrf.n3) v(xdut.xrf.xpa.c)
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
* the largest step is 1.999 ps, not 2 ps: a step grid that lands on the sources' breakpoints
* left ngspice a 2.5e-24 s step at one of them in 5 of 20 trim samples with the
* output cells as transistors ('Timestep too small'; "Design failures")
tran 2p 48.5n 0 1.999p
wrdata walk.txt v(rf_out) v(vcc) v(code0) v(code1) v(code2) v(xdut.xrf.n1) v(xdut.xrf.n2) v(xdut.xrf.n3) v(xdut.xrf.xpa.c) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23)
.endc
.end
