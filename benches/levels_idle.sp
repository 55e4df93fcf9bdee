levels_idle: the whole driver's first level 7 after the operating point, at the trimmed code
* Second deck of the bench "levels" (python3 -m ammlevelpa.command levels runs it after
* benches/levels.sp, with the same part's level-7 code as .param c7t and the same decoder
* timing): level 7 after a long idle (design review C5). The operating point is the idle state:
* no carrier reaches the PA's output before the run, so the PA and its bias stand at their
* quiescent temperature, as after a level 0 of many thermal time constants (about 5.4 ns each).
* The whole driver (ammlevelpa: decoder in the loop) with the levels bench's stimulus: a -20 dBm
* carrier through 50 ohm, a 400 MHz clock with 50 ps edges through 50 ohm, the reset released at
* 2.05 ns, and code 7 (the trimmed code c7t on level 7's trim pins, code 7 on the others) from
* the start, sampled on the first two edges after the reset (2.5 and 5 ns), then code 0 from the
* falling edge at 6.25 ns. The lines hold level 0 from the reset until one clock and a
* clock-to-line delay after 5 ns, then level 7 for two clocks. The post script (python3 -m
* ammlevelpa.post levels) reads levels_idle.txt: level 7's power, PAE and collector peak in the
* last 40 % of those two clocks (p7_trimmed_idle_dbm and the like), one of the readings of which
* pout7_dbm and pae7_pct are the worst; its peaks join vcpk7_v. ammlevelpa/post.py (IDLE_*)
* repeats the schedule and checks the code pins against it.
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

* code: 7 from the start, 0 from the falling edge at 6.25 ns (50 ps edges), through 50 ohm
Vcode0 code0_s gnd pwl(0 {vddd} 6.25n {vddd} 6.3n 0)
Vcode1 code1_s gnd pwl(0 {vddd} 6.25n {vddd} 6.3n 0)
Vcode2 code2_s gnd pwl(0 {vddd} 6.25n {vddd} 6.3n 0)
Rcode0 code0_s code0 50
Rcode1 code1_s code1 50
Rcode2 code2_s code2 50

* trim pins (static): trim[(N-2)*4 + b] = trimN[b]; level 7 at its trimmed code c7t, the other
* levels at code 7 (0111), which do not act here
Vtrim0 trim0_s gnd {vddd}
Rtrim0 trim0_s trim0 50
Vtrim1 trim1_s gnd {vddd}
Rtrim1 trim1_s trim1 50
Vtrim2 trim2_s gnd {vddd}
Rtrim2 trim2_s trim2 50
Vtrim3 trim3_s gnd 0
Rtrim3 trim3_s trim3 50
Vtrim4 trim4_s gnd {vddd}
Rtrim4 trim4_s trim4 50
Vtrim5 trim5_s gnd {vddd}
Rtrim5 trim5_s trim5 50
Vtrim6 trim6_s gnd {vddd}
Rtrim6 trim6_s trim6 50
Vtrim7 trim7_s gnd 0
Rtrim7 trim7_s trim7 50
Vtrim8 trim8_s gnd {vddd}
Rtrim8 trim8_s trim8 50
Vtrim9 trim9_s gnd {vddd}
Rtrim9 trim9_s trim9 50
Vtrim10 trim10_s gnd {vddd}
Rtrim10 trim10_s trim10 50
Vtrim11 trim11_s gnd 0
Rtrim11 trim11_s trim11 50
Vtrim12 trim12_s gnd {vddd}
Rtrim12 trim12_s trim12 50
Vtrim13 trim13_s gnd {vddd}
Rtrim13 trim13_s trim13 50
Vtrim14 trim14_s gnd {vddd}
Rtrim14 trim14_s trim14 50
Vtrim15 trim15_s gnd 0
Rtrim15 trim15_s trim15 50
Vtrim16 trim16_s gnd {vddd}
Rtrim16 trim16_s trim16 50
Vtrim17 trim17_s gnd {vddd}
Rtrim17 trim17_s trim17 50
Vtrim18 trim18_s gnd {vddd}
Rtrim18 trim18_s trim18 50
Vtrim19 trim19_s gnd 0
Rtrim19 trim19_s trim19 50
Vtrim20 trim20_s gnd {vddd*(floor(c7t/1)-2*floor(c7t/2))}
Rtrim20 trim20_s trim20 50
Vtrim21 trim21_s gnd {vddd*(floor(c7t/2)-2*floor(c7t/4))}
Rtrim21 trim21_s trim21 50
Vtrim22 trim22_s gnd {vddd*(floor(c7t/4)-2*floor(c7t/8))}
Rtrim22 trim22_s trim22 50
Vtrim23 trim23_s gnd {vddd*(floor(c7t/8)-2*floor(c7t/16))}
Rtrim23 trim23_s trim23 50

Xdut rf_in rf_out vcc vddd gnd iref clk rst_n code0 code1 code2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ ammlevelpa

.save v(rf_out) v(rf_in) v(vcc) v(clk) v(code0) v(code1) v(code2) i(Vcc) i(Vddd)
.save v(xdut.xrf.n1) v(xdut.xrf.n2) v(xdut.xrf.n3) v(xdut.xrf.xpa.c)
.save v(trim20) v(trim21) v(trim22) v(trim23)
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
* to 0.9 ns past the end of the level-7 window at the slowest decoder (slow Liberty, 942 ps)
* the largest step is 1.999 ps, not 2 ps: a step grid that lands on the sources' breakpoints
* left ngspice a 2.5e-24 s step at one of them in 5 of 20 trim samples with the
* output cells as transistors ('Timestep too small'; "Design failures")
tran 2p 11.5n 0 1.999p
wrdata levels_idle.txt v(rf_out) v(rf_in) v(vcc) v(clk) v(code0) v(code1) v(code2) i(Vcc) i(Vddd) v(xdut.xrf.n1) v(xdut.xrf.n2) v(xdut.xrf.n3) v(xdut.xrf.xpa.c) v(trim20) v(trim21) v(trim22) v(trim23)
.endc
.end
