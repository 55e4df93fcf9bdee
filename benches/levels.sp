levels: the whole driver at each level; level-7 power, peak, PAE, DC power, level 0
* Bench "levels" (architecture, "Benches and figures"), run by python3 -m ammlevelpa.command
* levels: first benches/trim_sweep.sp trims a part of this corner's process (no mismatch) at
* 27 C, 1.2 V with the trim procedure, which gives level 7's code as .param c7t; then this deck,
* at the corner. The whole driver (ammlevelpa: decoder in the loop) with a -20 dBm carrier
* through 50 ohm, a 400 MHz clock with 50 ps edges through 50 ohm, and the code through 50 ohm
* with 50 ps edges, changed half a clock from the sampling edge (on the clock's falling edge):
*   codes 0..7, each held 2 clocks (5 ns), trim code 7 (0111, the untrimmed state) on
*   every level; each level 2..7 is followed by one clock of the same level at trim code 8
*   (1000), for its trim LSB at code 7 (the step from code 7 to 8), read against the
*   same level just before it so that the PA's thermal memory of the previous level does
*   not enter the step;
*   then level 7 at the trimmed code (2 clocks), level 0 (1 clock), level 7 at the trimmed
*   code (1 clock), level 0 (1 clock), level 7 at code 7 (1 clock): level 7 read after a
*   warm level 6, at the code a trimmed part uses, and right after level 0 (the PA and the
*   array cold) at both codes; then code 0.
* Trim pins change only with the code (both pass the decoder's input registers together).
* The output is 50 ohm to ground. The transient is written to levels.txt; the post script
* (python3 -m ammlevelpa.post levels) reads it, places every window by the decoder's
* latency (ammlevelpa/measure.py), and prints the figures: pout7_dbm, pae7_pct are the worst
* of the four level-7 readings, vcpk7_v the highest collector voltage of any HBT over every
* sample of the run, steps included. The slot times below are the ones that
* ammlevelpa/post.py expects; it checks the code pins against them.
.param c7t=7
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

* code: slots 0, 1, 2, 2', 3, 3', ... 7, 7' (N' = level N at trim 8), the change at 3.75 ns
* and then every 5 ns (2-clock slots) or 2.5 ns (1-clock slots); then 7T (level 7 at the
* trimmed code, from 58.75 ns, 2 clocks), 0, 7T, 0, 7 (one clock each, from 63.75 ns), then
* code 0 at 73.75 ns
Vcode0 code0_s gnd pwl(0 0 8.75n 0 8.8n {vddd} 13.75n {vddd} 13.8n 0 21.25n 0 21.3n {vddd} 28.75n {vddd} 28.8n 0 36.25n 0 36.3n {vddd} 43.75n {vddd} 43.8n 0 51.25n 0 51.3n {vddd} 63.75n {vddd} 63.8n 0 66.25n 0 66.3n {vddd} 68.75n {vddd} 68.8n 0 71.25n 0 71.3n {vddd} 73.75n {vddd} 73.8n 0)
Vcode1 code1_s gnd pwl(0 0 13.75n 0 13.8n {vddd} 28.75n {vddd} 28.8n 0 43.75n 0 43.8n {vddd} 63.75n {vddd} 63.8n 0 66.25n 0 66.3n {vddd} 68.75n {vddd} 68.8n 0 71.25n 0 71.3n {vddd} 73.75n {vddd} 73.8n 0)
Vcode2 code2_s gnd pwl(0 0 28.75n 0 28.8n {vddd} 63.75n {vddd} 63.8n 0 66.25n 0 66.3n {vddd} 68.75n {vddd} 68.8n 0 71.25n 0 71.3n {vddd} 73.75n {vddd} 73.8n 0)
Rcode0 code0_s code0 50
Rcode1 code1_s code1 50
Rcode2 code2_s code2 50

* trim pins: trim[(N-2)*4 + b] = trimN[b]; level N's trim goes from code 7 (0111) to 8 (1000)
* with the code of its slot N', and stays there (it acts only while level N is active); level
* 7's goes on to the trimmed code c7t for the 7T slots and back to 7 for the last level-7 slot
Vtrim0 trim0_s gnd pwl(0 {vddd} 18.75n {vddd} 18.8n 0)
Rtrim0 trim0_s trim0 50
Vtrim1 trim1_s gnd pwl(0 {vddd} 18.75n {vddd} 18.8n 0)
Rtrim1 trim1_s trim1 50
Vtrim2 trim2_s gnd pwl(0 {vddd} 18.75n {vddd} 18.8n 0)
Rtrim2 trim2_s trim2 50
Vtrim3 trim3_s gnd pwl(0 0 18.75n 0 18.8n {vddd})
Rtrim3 trim3_s trim3 50
Vtrim4 trim4_s gnd pwl(0 {vddd} 26.25n {vddd} 26.3n 0)
Rtrim4 trim4_s trim4 50
Vtrim5 trim5_s gnd pwl(0 {vddd} 26.25n {vddd} 26.3n 0)
Rtrim5 trim5_s trim5 50
Vtrim6 trim6_s gnd pwl(0 {vddd} 26.25n {vddd} 26.3n 0)
Rtrim6 trim6_s trim6 50
Vtrim7 trim7_s gnd pwl(0 0 26.25n 0 26.3n {vddd})
Rtrim7 trim7_s trim7 50
Vtrim8 trim8_s gnd pwl(0 {vddd} 33.75n {vddd} 33.8n 0)
Rtrim8 trim8_s trim8 50
Vtrim9 trim9_s gnd pwl(0 {vddd} 33.75n {vddd} 33.8n 0)
Rtrim9 trim9_s trim9 50
Vtrim10 trim10_s gnd pwl(0 {vddd} 33.75n {vddd} 33.8n 0)
Rtrim10 trim10_s trim10 50
Vtrim11 trim11_s gnd pwl(0 0 33.75n 0 33.8n {vddd})
Rtrim11 trim11_s trim11 50
Vtrim12 trim12_s gnd pwl(0 {vddd} 41.25n {vddd} 41.3n 0)
Rtrim12 trim12_s trim12 50
Vtrim13 trim13_s gnd pwl(0 {vddd} 41.25n {vddd} 41.3n 0)
Rtrim13 trim13_s trim13 50
Vtrim14 trim14_s gnd pwl(0 {vddd} 41.25n {vddd} 41.3n 0)
Rtrim14 trim14_s trim14 50
Vtrim15 trim15_s gnd pwl(0 0 41.25n 0 41.3n {vddd})
Rtrim15 trim15_s trim15 50
Vtrim16 trim16_s gnd pwl(0 {vddd} 48.75n {vddd} 48.8n 0)
Rtrim16 trim16_s trim16 50
Vtrim17 trim17_s gnd pwl(0 {vddd} 48.75n {vddd} 48.8n 0)
Rtrim17 trim17_s trim17 50
Vtrim18 trim18_s gnd pwl(0 {vddd} 48.75n {vddd} 48.8n 0)
Rtrim18 trim18_s trim18 50
Vtrim19 trim19_s gnd pwl(0 0 48.75n 0 48.8n {vddd})
Rtrim19 trim19_s trim19 50
Vtrim20 trim20_s gnd pwl(0 {vddd} 56.25n {vddd} 56.3n 0 58.75n 0 58.8n {vddd*(floor(c7t/1)-2*floor(c7t/2))} 71.25n {vddd*(floor(c7t/1)-2*floor(c7t/2))} 71.3n {vddd})
Rtrim20 trim20_s trim20 50
Vtrim21 trim21_s gnd pwl(0 {vddd} 56.25n {vddd} 56.3n 0 58.75n 0 58.8n {vddd*(floor(c7t/2)-2*floor(c7t/4))} 71.25n {vddd*(floor(c7t/2)-2*floor(c7t/4))} 71.3n {vddd})
Rtrim21 trim21_s trim21 50
Vtrim22 trim22_s gnd pwl(0 {vddd} 56.25n {vddd} 56.3n 0 58.75n 0 58.8n {vddd*(floor(c7t/4)-2*floor(c7t/8))} 71.25n {vddd*(floor(c7t/4)-2*floor(c7t/8))} 71.3n {vddd})
Rtrim22 trim22_s trim22 50
Vtrim23 trim23_s gnd pwl(0 0 56.25n 0 56.3n {vddd} 58.75n {vddd} 58.8n {vddd*(floor(c7t/8)-2*floor(c7t/16))} 71.25n {vddd*(floor(c7t/8)-2*floor(c7t/16))} 71.3n 0)
Rtrim23 trim23_s trim23 50

Xdut rf_in rf_out vcc vddd gnd iref clk rst_n code0 code1 code2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ ammlevelpa

.save v(rf_out) v(rf_in) v(vcc) v(clk) v(code0) v(code1) v(code2) i(Vcc) i(Vddd)
.save v(xdut.xrf.n1) v(xdut.xrf.n2) v(xdut.xrf.n3) v(xdut.xrf.xpa.c)
.save v(xdut.xrf.xpd1.e) v(xdut.xrf.xpd2.e) v(xdut.xrf.xpd3.e) v(xdut.xrf.vb4) v(xdut.xrf.xpa.vf)
.save v(trim20) v(trim21) v(trim22) v(trim23)
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
* the largest step is 1.999 ps, not 2 ps: a step grid that lands on the sources' breakpoints
* left ngspice a 2.5e-24 s step at one of them in 5 of 20 trim samples with the
* output cells as transistors ('Timestep too small'; "Design failures")
tran 2p 79n 0 1.999p
wrdata levels.txt v(rf_out) v(rf_in) v(vcc) v(clk) v(code0) v(code1) v(code2) i(Vcc) i(Vddd) v(xdut.xrf.n1) v(xdut.xrf.n2) v(xdut.xrf.n3) v(xdut.xrf.xpa.c) v(xdut.xrf.xpd1.e) v(xdut.xrf.xpd2.e) v(xdut.xrf.xpd3.e) v(xdut.xrf.vb4) v(xdut.xrf.xpa.vf) v(trim20) v(trim21) v(trim22) v(trim23)
.endc
.end
