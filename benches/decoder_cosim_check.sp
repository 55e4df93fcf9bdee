decoder_cosim_check: the decoder's co-simulation wrapper, clock to lines and levels
* The wrapper cells/decoder_cosim.sp with the decoder compiled by logic/decoder.mk
* (make -f logic/decoder.mk, before this deck). Typical corner, vddd = 1.2 V, 27 C.
* Stimulus: 400 MHz clock with 50 ps edges through 50 ohm; reset released at 5.2 ns,
* between a falling and a rising edge; code walk 0 7 0 1 2 3 4 5 6 7, one code a
* clock, each changed on a falling edge, half a clock from its sampling edge; every
* trim at 7 (0111). Each line loaded as in the driver: its switch's gate, the array's gate
* wiring and the route (flow/constraint.sdc's loads, 21-161 fF).
* Figures:
*   clk_to_line_fall_ps, clk_to_line_rise_ps  clock at vddd/2 to t0 at vddd/2, on
*                                             the steps 0 to 7 and 7 to 0
*   line_fall_1090_ps, line_rise_1090_ps      t0's 10-90% edge times on those steps
*   clk_to_t1_fall_ps, t1_fall_1090_ps        the same on t1 (step 0 to 7)
*   line_errors   lines not within 10% of vddd of their expected rail, 31 lines at
*                 12 instants: 2 in reset, then one for each code of the walk
*   checks        lines compared (372)
* A wrong line is also printed as "wrong line NAME at TIME s, level L, reads V V".
* Each line leaves through its output cell as the kit's transistors (cells/decoder_lines.sp), the
* cell's input driven by the co-simulation's bridge at the typical Liberty corner's timing.
* A run (signoff sim at tt, 2026-12-21): clock to t0 588-591 ps, edges 51-61 ps 10-90 %; to t1
* 595 ps, 59 ps; no line wrong in 372 checks; the routed decoder's latest line 600 ps at typical
* (flow/).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/decoder_cosim.sp

* Decoder supply, typical; .csparam hands it to the control section below.
.param vddd=1.2
.csparam vddd={vddd}
.option method=gear reltol=1e-4 noinit

Vdd vddd 0 {vddd}

* Clock: rising edges centred at 1.025 ns + k * 2.5 ns, falling at 2.275 ns + k * 2.5 ns.
Vclk clk_s 0 PULSE(0 {vddd} 1n 50p 50p 1200p 2500p)
Rclk clk_s clk 50

* Reset: low from time zero, released at 5.2 ns (a falling edge was at 4.775 ns,
* the next rising edge is at 6.025 ns).
Vrst rst_n 0 PWL(0 0 5.2n 0 5.25n {vddd})

* Code walk: code i of 0 7 0 1 2 3 4 5 6 7 is set at 4.775 ns + i * 2.5 ns (50 ps
* edges), sampled at 6.025 ns + i * 2.5 ns and on the lines from the next rising edge.
Vc0 code0 0 PWL(0 0 7.275n 0 7.325n {vddd} 9.775n {vddd} 9.825n 0 12.275n 0 12.325n {vddd}
+ 14.775n {vddd} 14.825n 0 17.275n 0 17.325n {vddd} 19.775n {vddd} 19.825n 0 22.275n 0
+ 22.325n {vddd} 24.775n {vddd} 24.825n 0 27.275n 0 27.325n {vddd})
Vc1 code1 0 PWL(0 0 7.275n 0 7.325n {vddd} 9.775n {vddd} 9.825n 0 14.775n 0 14.825n {vddd}
+ 19.775n {vddd} 19.825n 0 24.775n 0 24.825n {vddd})
Vc2 code2 0 PWL(0 0 7.275n 0 7.325n {vddd} 9.775n {vddd} 9.825n 0 19.775n 0 19.825n {vddd})

* Trims: every level at 7 (0111), trimN[b] = trim[(N-2)*4 + b].
Vhi hi 0 {vddd}
Vlo lo 0 0

Xdut clk rst_n code0 code1 code2
+ hi hi hi lo  hi hi hi lo  hi hi hi lo  hi hi hi lo  hi hi hi lo  hi hi hi lo
+ t0 t1 t2 t3 t4 t5 t6
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23
+ vddd 0 decoder_cosim

* Loads: each line's switch gate, gate wiring and route (flow/constraint.sdc).
Cl_t0 t0 0 131f
Cl_t1 t1 0 161f
Cl_t2 t2 0 56f
Cl_t3 t3 0 41f
Cl_t4 t4 0 35f
Cl_t5 t5 0 32f
Cl_t6 t6 0 28f
Cl_g0 g0 0 22f
Cl_g1 g1 0 25f
Cl_g2 g2 0 31f
Cl_g3 g3 0 41f
Cl_g4 g4 0 21f
Cl_g5 g5 0 24f
Cl_g6 g6 0 27f
Cl_g7 g7 0 37f
Cl_g8 g8 0 21f
Cl_g9 g9 0 23f
Cl_g10 g10 0 26f
Cl_g11 g11 0 34f
Cl_g12 g12 0 21f
Cl_g13 g13 0 22f
Cl_g14 g14 0 25f
Cl_g15 g15 0 33f
Cl_g16 g16 0 21f
Cl_g17 g17 0 22f
Cl_g18 g18 0 25f
Cl_g19 g19 0 31f
Cl_g20 g20 0 21f
Cl_g21 g21 0 22f
Cl_g22 g22 0 24f
Cl_g23 g23 0 31f

.control
set noaskquit
save clk t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ g16 g17 g18 g19 g20 g21 g22 g23
tran 2p 33n 0 5p

* Levels in the lines, between vddd/2 and the rails.
let vh = vddd / 2
let v10 = vddd * 0.1
let v90 = vddd * 0.9

* Clock to line: t0 falls on the step 0 to 7 (clock edge 5, 11.025 ns) and rises on
* the step 7 to 0 (clock edge 6, 13.525 ns).
meas tran tpd_fall trig v(clk) val=$&vh rise=5 targ v(t0) val=$&vh fall=1
meas tran tpd_rise trig v(clk) val=$&vh rise=1 td=13n targ v(t0) val=$&vh rise=1 td=13n
meas tran tf_t0 trig v(t0) val=$&v90 fall=1 targ v(t0) val=$&v10 fall=1
meas tran tr_t0 trig v(t0) val=$&v10 rise=1 td=12n targ v(t0) val=$&v90 rise=1 td=12n
let clk_to_line_fall_ps = tpd_fall * 1e12
let clk_to_line_rise_ps = tpd_rise * 1e12
let line_fall_1090_ps = tf_t0 * 1e12
let line_rise_1090_ps = tr_t0 * 1e12
* the same on t1 (s1, the heaviest line, 161 fF): the latest line of the routed decoder
meas tran tpd1_fall trig v(clk) val=$&vh rise=5 targ v(t1) val=$&vh fall=1
meas tran tf_t1 trig v(t1) val=$&v90 fall=1 targ v(t1) val=$&v10 fall=1
let clk_to_t1_fall_ps = tpd1_fall * 1e12
let t1_fall_1090_ps = tf_t1 * 1e12
print clk_to_line_fall_ps clk_to_line_rise_ps line_fall_1090_ps line_rise_1090_ps
print clk_to_t1_fall_ps t1_fall_1090_ps

* Lines by level: 12 instants, 2 in reset, then each code of the walk 1 ns after the
* clock edge that puts it on the lines. Expected: t[k] = (L <= k); with every trim
* at 0111, g[(N-2)*4 + b] = (L == N) & (b < 3). A line is right when it is within
* 10% of vddd from its rail. line_errors starts at the number of lines to compare and
* loses one for each line found right, so that a comparison that could not be made
* counts as an error.
compose walk values 0 0 0 7 0 1 2 3 4 5 6 7
compose tsamp values 2e-9 4.5e-9 9.525e-9 12.025e-9 14.525e-9 17.025e-9 19.525e-9
+ 22.025e-9 24.525e-9 27.025e-9 29.525e-9 32.025e-9
let checks = 31 * length(walk)
let line_errors = checks
let j = 0
while j < length(walk)
  let lev = walk[j]
  let ts = tsamp[j]
  let idx = floor(mean(time lt ts) * length(time) + 0.5)
  foreach k 0 1 2 3 4 5 6
    let ex = lev le $k
    let vv = v(t$k)[idx]
    let right = (ex & (vv gt v90)) | ((ex eq 0) & (vv lt v10))
    if right
      let line_errors = line_errors - 1
    else
      echo wrong line t$k at $&ts s, level $&lev, reads $&vv V
    end
  end
  foreach gi 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let n = floor($gi / 4) + 2
    let b = $gi - 4 * floor($gi / 4)
    let ex = (lev eq n) & (b lt 3)
    let vv = v(g$gi)[idx]
    let right = (ex & (vv gt v90)) | ((ex eq 0) & (vv lt v10))
    if right
      let line_errors = line_errors - 1
    else
      echo wrong line g$gi at $&ts s, level $&lev, reads $&vv V
    end
  end
  let j = j + 1
end
print checks line_errors
.endc
.end
