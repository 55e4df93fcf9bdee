Design review of the plan
=========================

This table keeps the findings of the design review of the plan (R1-R9), made before design
work from the requirements and the plan alone, of a second review of the plan (S1), and of the
review of the first landing (L1-L6: the netlists and a sign-off run's waveforms read, levels run
at two more process points), and of a fresh review of the changed design (B1-B7: the bias cell's
redesign, PD1, the array sized on its extracted layout and the trim law; given the
specification, the plan and those files only; it read them and ran the bias cell's bench and
small decks of its own, one thread each), and of a fresh review of the line drivers' move into
the decoder's output cells (D1-D5, below the table's B rows: given the specification and the
changed files only; it read them and ran about 14 small decks of its own with the kit's
transistor-level sg13g2_buf cells, two at a time), and of the review of the specification built
(C1-C6: the netlists, the benches and a sign-off run read, levels run at the crossings of
devices against passives and the trim bench at three process points). Each finding keeps its failing case, its severity, the fix (or the
reason for none) and the test or run that covers it in this project. "levels", "walk", "quiet", "stab" and "trim" are the benches
of signoff/ammlevelpa.toml; "CI" is ``signoff run signoff/ammlevelpa.toml`` as .ci/run calls it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Output-power window: about 5 dBm typical less a 1.5 dB spread is 3.5 dBm at slow,
       while 1.26 V plus the swing at fast is over 1.6 V; constant reference current makes gm
       fall about 24 % over 0..85 C.
     - blocks pout_l7, vc_peak_l7
     - PA load line near 8-10 ohm with a 2nd-harmonic trap (the collector's 2nd harmonic had
       raised its peak); the bias current follows absolute temperature (a Widlar source from
       iref in the bias cell); pre-driver gain set by inductive degeneration. The remaining
       spread is process: the PA's gain moves 1.8 dB between ss and ff. Margins are thin
       (slow 4.30 dBm, fast 1.559 V, the CI run of de9d090; "Design failures", "Output-power
       window"; the plan's budgets are missed, signoff/pending). At the crossings of
       passives against transistors the rows are missed (ss_bcs 3.66 dBm and 5.46 %, ff_wcs
       1.668 V; signoff/pending, crossing-passives).
     - levels at all four corners, printing each stage's current (``i_pd*_ma``,
       ``i_pa_ma``) and the choke's DC drop (``choke_drop_mv``); make crossings (the
       README's table).
   * - R2
     - A resistive PA base feed cannot be both stiff and low-loss; HBT self-heating adds a
       tail over two chips.
     - blocks transition or function
     - The PA base is fed from the decoupled vb4 through a 1 nH inductor de-Q'd by 150 ohm
       (the plan's 3 nH made the PA unstable near 4.5 GHz: "Design failures", "PA unstable"); the PA's thermal
       memory is visible (a 2 % shift of a level read right after level 7) and stays in the
       chip error budget.
     - walk (``t1090_ps``, ``chip_err_pct``) at every corner.
   * - R3
     - off_sw at PD2's input at vcc or at a base: tens of mA at level 0, ringing of L1 on
       release, or PD2's bias cut.
     - blocks transition, function
     - off_sw is AC-coupled through its own 3 pF cap_cmim with a 30 kohm hold resistor; its
       on shunt is 8 ohm at typical (the limit is 11 ohm).
     - levels (``off_db``), walk (its 0 to 7 step), ``vcpk_walk_v`` over the walk.
   * - R4
     - Trim arithmetic: from a mid code only 7 steps lie below; steps drift over the code
       range; the 6 % budget summed to exactly 6 %.
     - blocks ratio_trimmed
     - Untrimmed state at code 7; the node's LSB sized so that the step is 2.15 % at the
       output (2.15 % / s_N, with each level's output slope s_N measured on the chain); the
       trim procedure (ammlevelpa/trim.py) inverts each level's own law at the output
       (ammlevelpa/trim_law.py, generated from the drawn array). The step still moves with
       the process corner (1.5-2.4 % at the output; signoff/pending, budget-trim-step).
     - levels prints ``lsb2_pct`` .. ``lsb7_pct`` (the step from code 7 to 8); trim
       (``ratio_err_pct`` after the procedure, four conditions); tests/test_trim.py (known
       codes back, skews both ways, bad files refused) and tests/test_trim_law.py (the table
       is the drawn array's law).
   * - R5
     - The level law ignored the switches' off capacitance, which detunes the tank between
       levels and costs 1.5-2.4 dB at level 7.
     - costs margin
     - The law (design/level_law.py) sizes every element on its simulated on and off
       admittance at 16.8 GHz, with the node's own admittance from the chain; the off
       capacitance is over the plan's 25 % ("Level law of the attenuator array").
     - design/level_law.py against benches/array_ac.sp ("Level law of the attenuator array");
       the whole driver in levels.
   * - R6
     - PD3 compresses at level 7 (85 % of its class-A ceiling).
     - costs margin
     - PD3 at 7 mA with inductive degeneration. Its current swing at level 7 is 39.5 % at
       typical, 39.8 % at fast and 44.6 % at cold: within the plan's 40 % at fast, over it at
       cold; PD2's is 53 %, 53 % and 60 % (CI run of de9d090). Not fixed: the excess at cold
       costs ratio drift, which the trimmed row judges (at most 2.79 % over 20 seeds at tt).
     - levels prints ``iswing_pd1_pct`` .. ``iswing_pd3_pct`` and each stage's swing at
       every corner.
   * - R7
     - The stability evidence could not fail: the chain's mu is about 1 / abs(S22); a carrier-bin
       DFT reads zero for an off-bin tone; a slowly growing mode passes at 25 ns.
     - a failing circuit passes stab and quiet
     - stab computes mu of each stage's own 2-port (PD1, PD2, PD3 with their load inductors
       and bias, the PA cell) and of the chain at every code, 0.5-60 GHz; quiet reads total
       power in 2 ns windows over 20..40 ns and extrapolates a growing tail to 1 us, after a
       supply ramp and current kicks at PD3's and the PA's bases.
     - stab and quiet at every corner; tests/test_measure.py (off-bin tones, growing and
       decaying tones) and tests/test_post.py (mu of known 2-ports).
   * - R8
     - Codes held 3 ns under a 2.5 ns clock read the previous level, and a code edge lands on
       a sampling edge.
     - misreads pout7, vcpk7, pae7, off_db
     - Codes change on the clock's falling edge and are held whole clocks; every window is
       placed by the decoder's latency (one clock after the sampling edge plus the
       clock-to-line delay), starts at least 1 ns after the lines change (0.9 ns in trim's
       1.5 ns slots) and spans whole carrier cycles; the readers check the code pins against
       their schedule.
     - tests/test_measure.py (window placement, wrong latency reads the previous level);
       tests/test_post.py (a deck off its schedule is refused).
   * - R9
     - CPU: the locked rows imply 250-335 core-minutes.
     - blocks CI
     - One transient per bench; the decoder's output stages are resistors in the
       co-simulation wrapper (124 fewer transistors); 2 ps trapezoidal steps; the off_sw
       fault aimed at a typical-only row. Not met: with the extracted array the CI run takes
       56 minutes and about 340 core-minutes ("Design failures", "CI took 56 minutes";
       signoff/pending, budget-cpu).
     - CPU times in README.md ("Run time").
   * - S1
     - Level-7 power, collector peak and PAE are judged at trim code 7 only, while a trimmed
       part runs level 7 at the code the trim found: at slow a trimmed code of 12 lowers
       level 7 by 0.9 dB (below 4 dBm with the budgeted margin), at fast code 0 raises the
       peak by about 60 mV.
     - blocks pout_l7, pae_l7, vc_peak_l7 of a trimmed part
     - levels trims a part of its corner's process (no mismatch) at 27 C and 1.2 V with the
       trim procedure first, then reads level 7 at code 7 after level 6, at the trimmed code,
       and right after level 0 at both codes; pout7_dbm and pae7_pct are the worst of the
       four, vcpk7_v the highest collector voltage of any HBT over every sample from 1 ns on.
       The measured shift runs the other way from the case's: the ss part trims level 7 up
       (code 5, the power at slow rises) and the ff part down (code 10, the peak at fast
       falls), so code 7 stays the worst reading at both ends.
     - levels at every corner (``p7_code7_dbm``, ``p7_trimmed_dbm``, ``p7_trimmed_after0_dbm``,
       ``p7_code7_after0_dbm``, their PAE and peaks); tests/test_post.py (the worst of the
       readings, a spike between windows).
   * - L1
     - The trim bench read level 1 right after a 3 ns level-7 lead-in, still settling: the
       20 seeds' mean ratio errors read -1.7 to -2.1 % where levels reads the same circuit
       within 0.16 %; a part trimmed from such readings is left about 2 % off.
     - blocks ratio_trimmed
     - The trim bench is one ngspice run a seed (benches/trim.sp): the sweep rises from
       level 1 (5 ns from the operating point) one level at a time, 2.5 ns each, every level
       read in its last 20 carrier cycles; the power meter's reading goes to the trim
       procedure, called from inside the run. Each slot's drift over its read window is
       printed (drift_pct). The agreement with levels at tt is a row of the project
       (trim_bench_agrees, 0.3 %): after the PA's bias droop was cut (two replicas at 800 uA)
       and the procedure's input sweep holds each level 4 ns, levels reads 0.20 % at tt
       (signoff sim of 2026-12-21; 0.24 % in the CI run of de9d090).
     - trim (``drift_pct``), levels at tt (``sweep_ratio_diff_pct``, row
       trim_bench_agrees); tests/test_post.py (the meter, the codes the sweeps must run at).
   * - L2
     - Trim range against process and mismatch: ratio7 at 27 C, 1.2 V -7.0 % at ss and
       +8.4 % at ff; a step of 1.6-1.9 % at the output; mismatch sigma of ratio7 2.8 %. A
       1.5-sigma seed at ss or ff runs out of range.
     - blocks ratio_trimmed at the process ends, model_yield
     - The kit draws each npn13G2 instance's area with 10 % sigma whatever its Nx: PD2 and
       PD3 as Nx=1 devices (four and eight draws), the bias cell's replicas as several
       instances; the node's LSB sized for 2.15 % at the output (the output slope s_N of
       each level measured on the chain); the trim procedure inverts each level's law at
       the output. Codes of level 7: 4..7 at ss, 6..10 at tt, 9..14 at ff; with three sigma
       2.8..14.4: one code inside the range at the bottom, 0.6 at the top (CI run of de9d090
       and make mc after the line drivers moved; the README's "Trim and mismatch";
       signoff/pending, budget-trim-range).
     - make mc (20 seeds each of tt, ss and ff); levels at slow and fast (the codes of the
       corner's process); tests/test_trim_law.py (the output step within 10 % of 2.15 %).
   * - L3
     - Level 7 read only after a warm level 6: after level 0 it reads 0.08 dB lower at slow;
       the collector peaks 5 mV higher than levels reported 90 ps after the 7-to-0 step; the
       first level-7 chip after level 0 rises 3.7 % within the chip at fast.
     - costs margin: pout_l7, vc_peak_l7, function
     - The worst of the four level-7 readings is judged, the peak over every sample (S1).
       The rise has two causes (see "Design failures"): the PA's bias droop under its
       class-AB base current and the PA's self-heating; the walk prints each chip's drift.
       With two PA replicas fed 800 uA, each chip moves by at most 0.34 % over its window at
       every corner (CI run of de9d090).
     - levels; walk (``chipK_drift_pct``, ``chip_err_trimmed_pct``).
   * - L4
     - quiet kicked PD3 and the PA at 2.0 and 2.5 ns, before vb4 settled (about 12-16 ns):
       the PA, the only feedback loop, was never kicked while biased.
     - a failing circuit could pass quiet
     - Each state starts from the operating point (the bias settled), holds a -20 dBm
       carrier burst at level 7 from 1 to 4 ns, then switches to its code and is kicked at 4.5
       and 5 ns; quiet prints how far vb4 still moves between the burst and the end of the
       window (vb4_settle_mv). The growth fit no longer reads a slow turning drift as growth
       ("Design failures").
     - quiet at every corner; tests/test_measure.py (a turning drift is not extrapolated, a
       growing 1.5 GHz tone is).
   * - L5
     - Bias mirrors: MP3 had 0.197 V and MP2 0.228 V of Vsd at cold against the cell's own
       0.25 V; PD3 ran at 5.74 mA against 7.0 mA.
     - costs margin: ratios over supply
     - The mirrors' pMOS six times wider and the replicas of PD2 and PD3 at half their
       stages' density (cells/bias.sp; "Design failures"): at least 46 mV of margin above
       PSP's saturation voltage at every corner (bias_dc, rows mirror_headroom and
       iref_headroom). PD3's current at cold (5.7 mA against 6.8 mA at tt) is the cell's
       current-proportional-to-absolute-temperature law at the ss process, not lost headroom.
     - benches/bias_dc.sp at the four corners (make crossings runs the blocks' benches);
       levels prints each stage's current.
   * - L6
     - The README's run time predated the wire loads; make typ ran its two benches one after
       the other (6.3 minutes from a fresh clone).
     - documents, usability
     - make typ runs levels and walk side by side and ends with the sign-off tool's table of
       their rows; the README's run time is the last clean-clone CI run's.
     - README.md ("Run time").
   * - B1
     - benches/bias_dc.sp printed no figures at any corner: its start-up measurement looked
       for the last crossing of +2 % of the final current, which a current that rises without
       overshoot never makes, so mirror_headroom and iref_headroom stood unmeasured.
     - blocks mirror_headroom, iref_headroom
     - The start-up is the last time the relative deviation crosses 2 % ("Design failures",
       "The bias bench printed no figures"): both rows met at the four corners (least mirror
       margin 46 mV at slow, iref 0.334 V under vcc at cold).
     - bias_dc at every corner (CI).
   * - B2
     - The Widlar source's current goes as T^0.68, not as absolute temperature (+21 % from 0 to
       85 C where T gives +31 %): the PA's gm falls 7.6 % and level 7 loses about 0.3 dB at
       slow against cold (the review's runs of the bias cell and its small-signal chain).
     - costs margin: pout_l7, pae_l7 at slow
     - Not fixed in this landing: a larger density ratio or a negative-TC share of Rw changes
       every corner's currents, and the mismatch runs at ss and ff would have to be made
       again. Listed in signoff/pending (budget-gain-spread, budget-output-window).
     - levels at slow and cold (``i_pa_ma``, ``pout7_dbm``); bias_dc.
   * - B3
     - The bias cell draws 2.77 mA at tt against the plan's 1.5 mA (replicas at 1/4 to 1/16 of
       their stages), about 1.6 mW at slow, a quarter of a point of PAE.
     - costs margin: pae_l7 at slow
     - Not fixed here (larger replica ratios move every stage's current); listed in
       signoff/pending (budget-dc-power).
     - bias_dc (``i_bias_ma``), levels (``pdc7_mw``).
   * - B4
     - quiet started every state from the operating point, so the 20-40 ns after power-up,
       while the bias still rises (about 60 ns to settle), was never simulated; the plan's
       stimulus has a 0 to vdd supply ramp.
     - a failing circuit could pass quiet
     - quiet has a tenth state: every switch off, from an unpowered start, the supply ramped
       0 to vdd in 100 ps, its window 20-40 ns as the others'.
     - quiet at every corner (``pout9_dbm``).
   * - B5
     - Mismatch of the stage currents: two replica instances against four PA devices give
       about 8.7 % sigma of the PA's current (14 % for PD1), worth about 0.3 dB of level 7 at
       slow, where the nominal part has 0.24 dB of margin.
     - costs margin: pout_l7 of a mismatched part
     - Measured, not fixed: make mc at ss (20 seeds, trimmed, at 1.14 V and 85 C) reads level
       7 from 3.94 to 5.29 dBm and PAE from 5.98 to 6.72 %; one seed is under 4 dBm. Listed in
       signoff/pending (budget-output-window).
     - make mc (ss and ff), recorded in the README.
   * - B6
     - The trim law is measured on the typical array and applied to every process: at ss the
       node's code-0 gain is 1.3 % short of the table's, at ff 1.0 % over, which adds to the
       trim's quantisation.
     - costs margin: ratio_trimmed at the process ends
     - Measured: make mc reads the trimmed ratio error at most 3.41 % at ss and 4.45 % at ff
       (limit 6 %), 20 seeds each. The trim step's process dependence is listed in
       signoff/pending (budget-trim-step).
     - make mc; trim at tt in CI.
   * - B7
     - The array's comments called the trim bits' Ron limit "the plan's 25 %" (the plan sets
       none) and did not state the node's and the off capacitance's deviations from the plan.
     - documents
     - The generator (design/level_law.py) names the 25 % as the law's own aim, and the cell's
       header states the deviations; "Level law of the attenuator array" lists each plan rule
       met and not met.
     - cells/att_array.sp; doc.
   * - D1
     - Line drivers in the decoder's output cells. The benches model each line's output cell
       as a 20 ps ramp behind its typical equivalent resistance at every corner. With the
       kit's transistor cells chosen by the first rule (the least sg13g2_buf whose slow-corner
       slew, 20-80 %, is within 0.1 ns) on the extracted array, all 30 lines toggling, at slow
       (ss, 1.14 V, 85 C): 27 of 30 gate edges over the 80 ps budget (10-90 %), worst 118 ps
       (a buf_2 trim line), s1 88.5 / 72.8 ps, off_sw 75.9 ps; the model read them 52-77 ps.
     - misses the line-edge budget; costs margin on transition (154.6 ps against 500 ps)
     - Every line one drive step up (buf_2 to buf_4, buf_4 to buf_8, buf_8 to buf_16) and two
       sg13g2_buf_16 side by side on t0 and t1 (the review's deck: s1 61.6 / 52.0 ps at slow);
       cells/decoder_lines.sp. Not fixed: the model keeps the typical resistance at every
       corner, so the benches' edges at slow are faster than the cells' (about 1.5 times);
       the edges of the upsized cells at slow were run for s1 alone. Listed in
       signoff/pending (budget-line-edges).
     - transition at slow (CI); the review's decks (s1 at slow).
   * - D2
     - flow/constraint.sdc still loaded each line with its old line driver's input (t1 41 fF
       where the gate, its wiring and the route are 161 fF; t0 36 against 131 fF), so the
       flow sized and timed the lines on loads up to four times too small, and nothing checks
       that the routed output cells are the ones cells/decoder_lines.sp models: on the real
       load a buf_4 on t1 gives 295 / 217 ps at slow.
     - a failing circuit passes a bench (decoder_flow's figures met on the wrong loads)
     - The loads are the cell's and the extraction's (gate at 0.26 fF a finger, the array's
       extracted gate wiring, 17 fF of route), flow/constraint.sdc. The check of the routed
       cells against cells/decoder_lines.sp is made since the review of the specification built
       (C2): flow/line_cells.py writes the table from the routed netlist, and decoder_flow
       fails when the committed one differs.
     - decoder_flow (CI); tests/test_line_cells.py.
   * - D3
     - A resistor is not the output cell's termination at 16.8 GHz: with each gate held by the
       kit's cell (high or low), every level at trim code 7, the extracted array's A_N/A_1
       reads +0.37..+0.91 % against sqrt(N) p_N where the resistor model reads -0.07..-0.12 %
       (tt), +0.9..+2.0 % apart at fast; from 1.2 V, 27 C to 1.14 V, 85 C, -0.24..-0.54 % of
       drift at tt (up to -1.12 % at slow, +0.96 % at fast) that the benches do not see.
     - costs margin: ratio_trimmed (about 0.5-1 % of the 5 % budget), law_drawn_typ
     - Fixed with C2: every line reaches its switch through its routed cell's transistors in
       every bench, in the level law, the trim law and the model, so the termination and its
       drift are the cells' own at each corner and condition.
     - trim, levels, walk (CI); law_driven_typ (CI); the law bench.
   * - D4
     - Stale comments after the move: flow/constraint.sdc (line drivers, 190 ps at tt),
       cells/decoder_cosim.sp (1.5 kohm, 71 ps edges), cells/att_array.sp (s1's gate wiring
       58 fF where the extraction has 45.3 fF).
     - documents
     - Rewritten from the netlists and the extraction.
     - the files named.
   * - D5
     - The on switches' gates now sit at vddd, not vcc: vddd 50 mV above vcc at tt moves the
       level amplitudes by -0.47..-0.62 % and A_7/A_1 by +0.45 %; 50 mV of 400 MHz ripple on
       vddd would give AM sidebands near -50 dBc. Every bench ties vddd to vdd.
     - documents
     - The datasheet's pin table states that vddd follows vcc (the corners hold them equal) and
       what a 50 mV offset does; no bench runs them apart.
     - doc/datasheet.md (pins; ammlevelpa/datasheet.py).
   * - C1
     - The locked corners paired passives against devices in the sense that cancels in the
       gain: at ss devices with bcs passives (1.14 V, 85 C) level 7 read 3.72 dBm and PAE
       5.52 %, at ff with wcs passives (1.26 V, 0 C) the collector peaked at 1.651 V, while
       the sign-off said PASS.
     - blocks pout_l7, pae_l7, vc_peak_l7
     - The lock now pairs them in the sense that adds up (slow: ss, wcs HBTs, bcs resistors and
       capacitors; fast: ff, bcs HBTs, wcs passives); signoff/att_array.toml follows;
       make crossings runs the earlier pairings, fast and hot at the low supply and the mixed
       MOS corners. The rows missed there stand in signoff/pending under their own keys
       (ammlevelpa:spec:ROW) until the window is closed (C6).
     - levels, walk, quiet, stab, model at the four locked corners (CI); make crossings.
   * - C2
     - Each line was an XSPICE ramp to a parameter behind the typical output resistance at
       every corner, with one delay at every corner; the switches' gate termination and its
       drift went unseen, and i(Vddd) was zero yet summed into pdc7_mw.
     - hides error in ratio_trimmed; a false figure in pdc_l7
     - Every line leaves through the kit's transistor netlist of the cell the routed decoder
       puts on it (cells/decoder_lines.sp, its table generated by flow/line_cells.py from the
       routed netlist and checked by decoder_flow at each route), powered from vddd, the
       bridge driving the cell's input; the co-simulation's delay and the readers' windows
       follow the Liberty corner of the run's process; pdc7_mw is vcc, the cells' vddd
       (simulated) and the rest of the decoder from the flow's power report at 400 MHz
       (printed apart: pdc7_cells_mw, pdc7_logic_mw). The whole driver runs 2.2 times longer
       ("Design failures"; budget-cpu in signoff/pending).
     - every bench (CI); decoder_flow (CI); tests/test_line_cells.py, tests/test_post.py.
   * - C3
     - The trim procedure's input was each level held 4 ns in a rising sweep, where a tester
       reads each level held until settled; measured at tt only.
     - small at tt; unknown at the process ends
     - make settle at tt, slow and fast (nominal parts, 27 C, 1.2 V, 30 ns holds against 4 ns):
       no code changes, the ratios move by up to 0.22 % at tt, 0.09 % at slow and 0.72 % at
       fast. The procedure's law carries the measured difference (ammlevelpa/held_law.py,
       generated from the settle run, interpolated in the part's level-7 power, with tests),
       the benches give it what a tester reads of their part, and the trimmed walk's chip
       error is a row (function_trimmed); the trimmed checks read held levels at the four
       conditions as before.
     - make settle (design/held_law.py --check); trim (CI); function_trimmed (CI);
       tests/test_trim.py, tests/test_settle.py.
   * - C4
     - The level law's node run held off_sw's line at ground, where the driver holds it through
       its output cell; the drawn array read +0.26..+1.12 % off its targets on the node as
       driven, and the trim law carried the same node.
     - hides error in ratios, trim law
     - The node run holds every line through its cell's transistors; the law's design run, the
       trim law and the law bench's stand-in were made again on that node (design/level_law.py,
       design/trim_law.py; "Level law of the attenuator array"); law_drawn_typ says it judges
       the drawing against the law's own targets, and the new row law_driven_typ holds the
       drawn array's whole states on the node the chain makes in the same run.
     - law_drawn_typ (signoff/att_array.toml), law_driven_typ (CI).
   * - C5
     - Level 7 was read at most one clock after level 0; after a long idle the PA is colder.
     - costs margin: pout_l7
     - The levels bench adds a reading of the first level 7 after the operating point (the idle
       state, the PA at its quiescent temperature), at the part's trimmed code, in a deck of
       its own (benches/levels_idle.sp: in the main deck's sequence it warmed the PA before the
       ratio readings); pout7_dbm and pae7_pct stay the worst of the five readings.
     - levels (CI: p7_trimmed_idle_dbm).
   * - C6
     - Level 7 spans about 6 dB over the corners and crossings at the trimmed code; the window
       between 4 dBm and the 1.6 V peak is about 4.7 dB, no margin is left at both ends.
     - blocks pout_l7 and vc_peak_l7 at the new corners
     - Not closed here: the rows missed at the new corners stand in signoff/pending with their
       figures (C1). A gain trim set at test and a flatter temperature law close the window
       (the architecture's "Gain trim").
     - levels at the four locked corners (CI).
