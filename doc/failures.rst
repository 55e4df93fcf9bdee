Design failures
===============

Each failure met while designing ammlevelpa, with its cause and fix. Figures name the run that
showed them; "tt", "slow", "cold", "fast" are the locked corners.

Chain and stages
----------------

Excess gain overdrove the PA
   Cause: the first line-up (three pre-drivers with light degeneration) had 47 dB of
   small-signal gain where about 26 dB is needed; the PA saturated at 10 dBm with a 1.62 V
   collector peak (a transient of the chain at tt). Fix: strong inductive degeneration in PD1
   (the chain's excess gain is taken out at its lowest signal level), and each stage's
   degeneration set for its current swing.

The attenuator node could not reach 150-250 ohm
   Cause: PD2's output and PD3's input resistance are set by their HBTs' Cbc feedback: about
   300 ohm each with Nx=8-16 devices, so the node settled near 55-90 ohm (AC probes of the
   chain at tt). Fix: smaller devices at higher density (PD2 Nx=4, PD3 Nx=8), which brought
   the node to about 131 ohm without the array; the array was resized for the node that the
   chain does make (design/level_law.py) instead of the plan's 200 ohm. The plan's window
   stays unmet ("Level law of the attenuator array").

Stage currents 20-27 % low
   Cause: the bias replicas did not copy the DC drop of the stages' degeneration inductors
   (their Q-12 series resistance), e.g. 8 mV in PD3 (operating point at tt). Fix: an emitter
   resistor in each replica, the inductor's series R times the Nx ratio.

PA unstable near 4-8 GHz
   Cause: the plan's 3 nH base feed resonated with the PA's base capacitance near 4.5 GHz,
   where the collector load (choke and match) is inductive; the Miller path through Cbc then
   gives the base a negative conductance: the PA cell's mu was -1.1 at 5.3 GHz, and de-Q
   resistors down to 30 ohm, emitter inductance up to 60 pH or a smaller choke did not lift
   it above 1 (stab exploration at tt). Fix: an RC shunt feedback from collector to base
   (400 ohm, 1 pF) with a 1 nH, 150 ohm base feed and an 8 ohm series base resistor: mu of
   the PA cell 1.06 over 0.5-60 GHz, the least at the 2nd-harmonic trap's resonance.

Collector peak and compression from the 2nd harmonic
   Cause: with the feedback, the collector's 2nd harmonic reached 31 % of the fundamental
   and added to the peak (1.46 V at 3.9 dBm, PA alone at tt), and the PA compressed 0.8 dB.
   Fix: a series 0.2 pF, 0.112 nH trap at the collector (resonant at 33.6 GHz): 0.25 dB of
   compression at the same power.

Level ratios compressed at the top
   Cause: PD3 and the PA compress slightly with level: level 7 read 6.8 % low against
   sqrt(7) times level 1 (levels at tt, first array for the real node). Fix: the law's targets
   are predistorted by the measured factors (design/level_law.py --predistort), after which
   the worst untrimmed ratio error at tt read 0.26 %, and 0.12-0.22 % after the later gain
   changes (levels at tt, signoff runs of 2026-12-20). Adding the estimated wire loads and
   retuning L1 and L3 moved the node and left level 7 2.1 % high (levels at tt); each factor
   was corrected by sqrt(N) over the ratio read, and the array regenerated.

Estimated wire loads were missing from the chain
   Cause: the first cut of the pre-drivers, the PA and the top netlist carried no wire
   capacitance, only the array and off_sw did. Fix: 8 fF on each of the L1, attenuator and L3
   nodes and 10 fF at the PA's collector and output, marked as estimates; L1, L3 and the
   array (with the attenuator node's admittance simulated again) were retuned.

Output-power window
   Cause: level 7 read 2.2 dBm at slow and 7.2 dBm at fast (a 5 dB spread; levels at the
   corners). The PA's own gain moved 2.8 dB between the slow and fast corners, 1.8 dB of it
   from process (ss against ff) alone (the PA cell driven alone). Attempt 1: the bias current
   follows absolute temperature (a Widlar source in the bias cell) and PD1's degeneration
   1.7 nH: slow 3.5 dBm, fast 8.4 dBm with a 1.55 V peak. Attempt 2: PD1's degeneration
   1.5 nH and PD3 at 7 mA: slow 4.2 dBm (PAE 6.5 %), fast 9.2 dBm with a 1.587 V peak; then
   the PA's series base resistor had to go from 8 to 10 ohm for stability at fast (mu 0.99),
   which took slow to 3.8 dBm. Attempt 3: a 1.2 ohm DC feed resistor in series with the PA's
   choke (the collector's DC falls most where the current is highest, at fast) and PD1's
   degeneration 1.3 nH: slow 4.4 dBm (PAE 6.7 %), fast 9.8 dBm with a 1.568 V peak (signoff
   run of 2026-12-20, schematic). With the estimated wire loads added and the tanks retuned:
   slow 4.3 dBm (PAE 6.7 %), fast 9.7 dBm with a 1.573 V peak (the last signoff run of
   2026-12-20, schematic). On the drawn array, after PD1's degeneration went to 1.15 nH ("The
   drawn array's node cost level 7 about 1 dB") and the bias cell's redesign, with level 7
   judged at the worst of its four readings: slow 4.24 dBm (PAE 6.45 %), fast 1.571 V (CI run
   of 2026-12-21; 1.576 V in the second that day, with the routed decoder's delay). The locked
   rows are met with 0.24 dB and 24 mV of margin; the plan's budgets
   (4.5 dBm, 6.5 %, 1.55 V) are not, nor at ss with mismatch (make mc: one seed at 3.94 dBm):
   signoff/pending, budget-output-window.

Crossings: passives against transistors
   Cause: at the crossings (make crossings, 2026-12-21) level 7 read 3.66 dBm with a PAE of
   5.46 % at ss_bcs (ss devices, bcs passives, 1.14 V, 85 C) and the collector peaked at
   1.668 V at ff_wcs (ff devices, wcs passives, 1.26 V, 0 C): the passives' corner alone moves
   level 7 by -0.58 dB at the ss process and +1.29 dB at the ff process, in the sense opposite
   to the devices', so the locked corners (ss with wcs, ff with bcs passives) hide part of the
   spread. Analysis (the model bench at ss_bcs and ff_wcs against slow and fast, its blocks
   compared at the same condition, level 7 at code 7; 2026-12-21): the front's drive into the
   attenuator node (PD1, L1's node with PD1's de-Q rppd, PD2) carries most of it, -0.42 dB at
   ss_bcs and +0.52 dB at ff_wcs; the node and the array -0.06 / +0.06 dB; the gain after the
   node (PD3, the PA) -0.09 / +0.24 dB; in all -0.57 / +0.82 dB. The front's tanks are loaded by
   rppd de-Q resistors whose corner moves their gain against the devices'. Fix: none yet;
   listed in signoff/pending (crossing-passives). The crossings run again after the line
   drivers moved into the decoder's output cells (make crossings, 2026-12-21): 3.72 dBm and
   5.52 % at ss_bcs, 1.651 V at ff_wcs, the same three rows missed.

Level ratios spread by the kit's per-instance HBT area draw
   Cause: the kit's mismatch model draws each npn13G2 instance's area with 10 % sigma whatever
   its Nx, and PD2 and PD3 were one instance each; their admittance is part of the attenuator
   node's, against which the level ratios divide. The level-7 to level-1 ratio spread by 2.9 %
   (one sigma, the trim bench's 20 tt seeds, sample run before this change). Mismatch on in one
   block at a time (8 seeds each, exploration runs): the array alone 0.3 %, the pre-drivers
   1.5 %, the bias cell 0.8 %, the PA 0.2 %. Fix: PD2 as four and PD3 as eight Nx=1 devices
   (each its own draw); the same 20-seed run then read 1.8 %.

The first level-7 chip after level 0 rose within its chip
   Cause: two memories of the PA (exploration transients of the chain at tt, level 0 for 6 ns
   then level 7): its bias vb4 droops under the class-AB base current that level 7 draws from
   the 400 uA replica and recovers in about 0.8 ns (-2.4 % at 0.5 ns after the step, -0.5 % at
   2.5 ns with the PA's self-heating switched off in a copy); and the PA's self-heating
   (rth 1.75 kK/W, 5.4 ns per Nx=8 device) adds about 1 % over the next 10 ns. PD2's 2 kohm
   base feed adds 0.5 % in the first nanosecond after level 0 (a copy with 500 ohm). PD3's
   base feed does not take part (a copy with 500 ohm read the same). Fix: see "The PA's bias
   droop" below; the walk prints each chip's drift over its window (chipK_drift_pct).

The PA's bias droop
   Cause: vb4 came from one diode-connected replica at 400 uA (about 65 ohm), so the PA's
   class-AB base current at level 7 pulled it down by about 4 mV, recovering in about 0.8 ns;
   the trim sweep's levels still rose by 0.1-0.2 % over their read windows and its ratios read
   0.58 % under the levels bench's (levels at tt, extracted array). Fix: two replicas at the
   PA's density fed 800 uA (about 33 ohm), and the procedure's input sweep holds each level
   4 ns: the sweep and levels then agree within 0.20 % (levels at tt).

Mirrors out of saturation at cold, and a bias cell too costly to simulate
   Cause: MP2 and MP3 had 0.228 and 0.197 V of source-drain voltage at cold, under PSP's
   saturation voltage (benches/bias_dc.sp: -0.5 and -32 mV of margin; at slow -22 and -73 mV).
   A first redesign (regulation loops that keep the mirrors at the replicas' collectors, the
   replicas run sparser than their stages behind a PTAT offset, every reference and replica
   device eight instances for the kit's per-instance area draw, and a PA current boost above
   45 C) met the headroom, lifted level 7 at slow by 1.7 dB and cut the stage currents'
   mismatch, but it held 84 npn13G2 and 128 devices in all: the chain's transients ran 57 %
   slower (a 29 ns sweep, 181 s against 115 s with the old cell), more than CI's 30 minutes
   can carry over the trim bench's 20 seeds. Fix: the old mirror cell, its pMOS six times
   wider (margins of 46 mV or more at every corner), two instances for the reference, the
   Widlar source and the replicas of PD2, PD3 and the PA (PD2's and PD3's at half their
   density, the VT*ln(2) added back by their emitter resistors): 16 devices more than the old
   cell. The wide mirrors slow the bias's start-up to about 60 ns (bias_dc), so quiet now
   starts from the operating point. The loops' hot boost is not taken; slow and cold still
   differ by about 1.8 dB at level 7 (see signoff/pending).

The drawn array's node cost level 7 about 1 dB
   Cause: the extracted array puts 250-280 fF behind Catt where the schematic had about
   110 fF, so L2 came down from 0.54 to 0.29 nH, whose Q-12 loss lowers the node's resistance
   at level 7 from 84 to 73 ohm (level law on the extracted array): level 7 fell from 7.4 to
   6.5 dBm at tt and to 3.6 dBm at slow, under the 4 dBm row (levels at tt and slow). Fix:
   PD1's degeneration from 1.3 to 1.15 nH, about 1 dB more gain before the array, where it
   does not bear on the level ratios.

Attenuator array
----------------

Sizing from DC conductance was wrong
   Cause: the source node's capacitance across each element's resistor makes its conductance
   at 16.8 GHz up to 23 % above the DC value. Fix: size on simulated admittances.

The sizing loop did not settle
   Cause: more fingers mean more off capacitance, more detuning, more conductance, so more
   fingers: the counts flip-flopped between rounds. Fix: count once freely, then only add.

The solver lost its bracket
   Cause: Catt's series reactance caps an element's admittance, so a bound of 0.05 S per LSB
   broke the bisection. Fix: a bound of 0.005 S and a bracket check that fails loudly.

Trim MSB resistors shorter than the rule
   Cause: the temperature rule set their width, leaving them under 0.5 um long. Fix: wider
   rppd, with less temperature help.

No rhigh share for the branches
   Cause: the shortest rhigh is about 210 ohm, and s1 needed 13 ohm. Fix: s1 and s2 use the
   negative TC of the rppd contact heads; s3-s6 keep a residual TC.

Array sized for a node the chain does not make
   Cause: the first array was sized for R_n = 200 ohm; on the chain's node (about 110 ohm)
   level 7 read 28 % off. Fix: the node model from the chain, L2 tuned by the law.

The s1 line driver was too small for the resized switch
   Cause: driver class d was sized for 182 fingers; s1 grew to 327. Fix: class e.

Idle current read 64 nA
   Cause: the window sat 1.2 ns after the edge while the array node settled through Catt
   (about 0.4 ns). Fix: read it 3 ns after the edge (5.0 nA).

One rppd width per family did not converge at 5.4 um
   Cause: with every branch at s1's width, the high-value branches (s5, s6) grew to 20 um and
   more of rppd, whose own capacitance bends their admittance at 16.8 GHz: the sizing loop's
   error grew from 3.7 % to 7.8 % over its passes. Fix: the branch family at 3.0 um, about the
   narrowest at which s1 still reaches the least length; the trim family at 1.6 um (at 1.0 um
   the largest trim bit was 0.38 um long). The elements' TC then no longer cancels switch by
   switch (branches -132..+161 ppm/K, trim bits +270..+460 ppm/K off rppd body); the law's
   drift at the worst end (85 C, 1.14 V) reads 0.90 % (design run).

The trim step read 1.6-1.9 % at the output
   Cause: PD3 and the PA pass a change of the node's amplitude on with an exponent s_N of
   0.93-0.94 (design/trim_law.py on the chain at tt, each level held at codes 0 and 15), and
   the levels bench reads the step in a one-clock slot that the PA's bias droop has not left.
   Fix: the node's LSB sized as 2.15 % / s_N (2.28-2.31 %), so that the step at the output is
   2.02-2.14 % at code 7 (trim law run); the trim procedure inverts each level's law at the
   output, the node law to the power s_N.

The drawn array's capacitance
   Cause: the first drawing put 220 fF of wiring on the array node (116 fF to the gate lines,
   gate contacts on every drain strip and a Metal2 strap) and 126 fF on s1's source node; with
   it the level law missed its targets by 19-24 % and L2 had to fall to 0.24 nH (signoff run
   of signoff/att_array.toml and its law bench). Fix: one gate contact per row at its end,
   source rails 1 um from the tap strips, gate and source tracks away from the drains, each
   resistor under its column, only s1 split about the axis: 115 fF on the node, 45 fF on s1's
   source; the remaining floor is about 88 fF (the unit fingers' own coupling and the
   collectors). The array was then resized on its extracted netlist (design/level_law.py
   --extracted): s1 and s2 became a wider rppd family (4.5 um) and the trim bits 2 um, since
   the lossier node wants less resistance.

Line drivers too slow on the drawn array
   Cause: sized for estimated gate-line loads of 5-23 fF, they met 6-152 fF on the first
   drawing: edges up to 125 ps at slow. Fix: drivers resized for the extracted lines: 28-53 ps
   at tt, 39-70 ps at slow.

Whole-driver runs six times slower on the extracted array
   Cause: the extraction gives every unit finger as its own transistor (about 1800 with the
   dummies). Fix: layout/merge_fingers.py writes each element's fingers as one device of m
   fingers with the mean junctions, and drops the dummies (all four terminals on gnd): the
   same admittances to the last digit (level law on both netlists), the chain about as fast as
   with the schematic.

CI took 56 minutes
   Cause: with the drawn array extracted, the chain runs at about 5 s per simulated ns (CI run
   of 2026-12-21: 3382 s, about 340 core-minutes, 184 of them in the trim bench's 20 seeds of
   about 100 ns each); the off_sw_line fault reruns levels alone after the rows (520 s). The
   specification's own work sets the floor: 20 seeds, each trimmed from seven settled levels
   and checked at four conditions, is about 2000 ns of the chain.
   Attempt 1 (2026-12-21): exploration runs of 3 ns at tt: 15.7 s as it is, 2.8 s with the
   array replaced by a capacitor, 8.2 s with the line drivers' transistors removed. The sparse
   solver KLU (more iterations, no faster) and looser vntol and abstol (15.7 s against 17.1 s
   beside it under the same load) were not taken.
   Attempt 2 (2026-12-21, the sweep deck at tt, 9 and 27.5 ns, counted in Newton iterations,
   which do not move with the machine's load): a 2.5 ps step saves 17.5 % of the iterations
   but reads the level ratios 0.27-0.51 % low and level 7 2.3 % low against a 1 ps step (2 ps:
   0.15-0.29 % and 1.3 %); 3 ps saves 29 % and reads the ratios up to 0.8 % apart from level to
   level; Gear integration of order 2 to 4 at 3-4 ps reads level 1 17-31 % low (numerical
   damping of the tanks). The trimmed checks held 2.0 ns a level instead of 2.5 ns save 12 % of
   the trim bench but read every ratio 0.35-0.46 % low against 4 ns holds (2.5 ns: 0.21-0.28 %).
   quiet with steps of up to 25 ps instead of 5 ps runs 2.5 times faster and reads the same
   (-155.8 against -161.4 dBm, both the numerical floor), but a step that long passes a growing
   34-56 GHz mode on with its growth rate cut by (1 + (w h / 2)^2), 3 to 20 times: a quiet bench
   that can miss a slow oscillation. None of these was taken: each trades the figures' accuracy
   for time.
   Attempt 3 (2026-12-21): profiling (perf) puts 42 % of the time in the PSP model of the
   160 MOS devices, most of them the line drivers' 119; the 60 first-stage transistors of the
   drivers removed cut the chain's time by 21 % (31.5 s against 40.1 s for 9 ns, run alone).
   A line driver of one inverter (the decoder's output register giving the complement) would
   keep about that; the drivers moved into the decoder's standard cells, about 48 %. Both change
   the architecture's line coding or its blocks ("Blocks and ports": 31 lines, each through a
   line driver inside its cell) and need the review that such a change gets; not done here.
   Taken: pytest runs beside the sign-off (about 2 minutes of the serial path), and the two
   sign-off configurations run at once. The CI run of 2026-12-21 that followed, with the model
   and the decoder's flow added, took 2823 s (47 minutes, about 294 core-minutes of benches).
   The miss stands in signoff/pending (budget-cpu).
   Attempt 4 (2026-12-21): the line drivers moved into the decoder's output cells. Each line
   now runs from a standard cell of the routed decoder straight to its switch's gate
   (cells/att_array.sp and cells/off_sw.sp hold no driver; cells/decoder_lines.sp models each
   output cell as a ramp behind its equivalent resistance), which removes 124 of the chain's
   160 MOS devices; the change got a fresh review (design review, D1-D5). The same 3 ns deck
   at tt (acct, run alone): 15.3 s as it was, 5.0 s after (4934 iterations; KLU 5.2 s, not
   taken). A whole ``signoff run`` of the driver's configuration then took 27.1 minutes wall
   and 148 core-minutes (against about 294), with the decoder's flow and a review's decks
   running beside it: rows 1368 s, the planted faults 259 s after them; trim 240-261 s a seed,
   levels 291-331 s, walk 340-375 s, quiet 357-373 s, model 135-141 s a corner. The CI run of
   de9d090 on a clean clone, nothing beside it: .ci/run 1395 s (23 minutes), 143 core-minutes;
   rows 1165 s, faults 215 s. CI's 30 minutes are met; the plan's 130 core-minutes and the
   per-bench budgets of levels, walk, quiet and trim are still missed (signoff/pending,
   budget-cpu).

The level law's bench mode on the drawn array
   Cause: ``design/level_law.py --bench`` sums each element's own on-off admittance, which is
   exact for parallel one-ports; on the extracted array the elements share wiring, so the sum is
   no longer exact (the likely cause, not isolated further), and it read the whole array's
   ratios 0.23 % off (benches/array_ac.sp on the
   extracted array at tt, 2026-12-21, against the bench mode's 0.05 % tolerance). Fix: none in
   the bench mode, which stays a tool of the schematic and fails as it should; the drawn array
   is judged by benches/att_array_law.sp, which simulates every state whole (worst ratio error
   0.10 % at tt, the row law_drawn_typ), and the crossings run that bench.

The level law on the drawn array once the lines drive the gates directly
   Cause: with the line drivers removed, every switch's gate is its line port, which the law
   bench holds with an ideal source: an on switch's gate is then an AC short at 16.8 GHz where
   a driver's output resistance stood before, and the channel-to-gate capacitance loads the
   element. The drawn array (na unchanged at 115.0 fF, Catt 4.26 ohm) read the level ratios
   1.4-2.2 % low at tt, law_drawn_typ 2.22 % against 0.3 % (signoff run of 2026-12-21). The same
   extracted netlist with a resistor in series with every line read 0.58 % at 100 ohm, 2.8 % at
   300 ohm and 5.3 % at 1 kohm: the law depends on the lines' source impedance at 16.8 GHz.
   Fix: every deck that holds the lines, the level law's own included, holds each one as the
   whole driver does: its DC source behind the line's output-cell resistance
   (cells/decoder_lines.sp) with the 17 fF route on the line, and the law resized the rppds on
   the drawn array. Sized to the sum of each element's own admittance, the bench read 0.17 %,
   then 0.32 % (over the row) once the lines carried the flow's cells: the sum's own error on
   the drawn array, -0.07 % at level 2 to -0.24 % at level 7 ("The level law's bench mode on the
   drawn array"). The law now simulates every level's state whole in each round and aims each
   level off by that error (design run of 2026-12-21: whole states 0.019 %, L2 0.2966 nH);
   law_drawn_typ reads 0.016 % at tt (``make layout``, 2026-12-21). With the flow's cells s1's
   rppd fell under its least length (0.5 um at 4.5 um wide, 43.9 ohm wanted), so the branch_wide
   family went to 5 um (s1 0.57 um, s2 3.22 um). The resistor stood for the cell until the decks
   took the cells' transistors ("The level law's node with off_sw's gate held at ground").

The level law's node with off_sw's gate held at ground
   Cause: the node run (design/level_law.py --node) that gives the law its node, Y_dev, ties
   every line to ground, off_sw's gate line t0 among them, where the driver holds t0 low through
   its output cell (173 ohm). PD2's output admittance follows the load on its input: with t0
   through that cell the run reads Y_dev 3.1 % lower in conductance and 1.9 fF higher at 27 C,
   1.2 V (run of 2026-12-21, not kept), and on that node the drawn array's whole-state ratios
   read +0.26 % at level 2 to +1.12 % at level 7 against their targets (0.02 % on the law's node);
   the trim law's node table moves by up to 0.45 %. Found in the last read of the change that
   moved the line drivers, after its CI runs. The whole driver's benches do not use this node.
   Fix (2026-12-21): every deck of design/level_law.py and design/trim_law.py holds each line
   through its output cell as the kit's transistors (cells/decoder_lines.sp; the resistor
   stand-ins are gone), and the node run holds every line of the chain low that way, t0
   included: Y_dev 8.095 mS + j w 52.10 fF (the same chain with t0 at ground 8.522 mS + j w
   51.95 fF; the stored node, 8.063 mS + j w 52.61 fF, was also older than the chain). The node
   run, the design run (rppds -1.3..+2.3 %, L2 0.29268 nH), the trim law and the law bench's
   stand-in were made again together; the drawn array reads 0.04 % on the law's node and 0.036 %
   on the node as the chain makes it in the same run (the new row law_driven_typ, so a node
   that drifts from the law's is seen).

The model's front with off_sw's gate held at ground
   Cause: the model's chain block (benches/model_chain.sp) tied every line to ground, so off_sw's
   400-finger gate was an AC short at 16.8 GHz, where the driver has the line's output cell
   (then 173 ohm) and its route: the gate's charge through that resistance is a loss at PD2's
   input. The model read level 7 0.75 dB above the transistors at tt (model bench, 2026-12-21);
   the driver's own level 7 with every line's resistance at 1 ohm read 0.840 V, with off_sw's
   alone 0.806 V, as it is 0.742 V (model_driver deck, tt). Fix: the chain block holds every line
   low through its output cell as the driver does: l7_err 0.021 dB at tt.

Decoder and its co-simulation
-----------------------------

The decoder's output cells as transistors doubled the whole driver's time
   Cause: each of the 31 lines now leaves through the kit's transistor netlist of its routed
   output cell (sg13g2_buf_8 or buf_16, four PSP devices each: 124 more PSP devices beside the
   chain's 36); PSP's evaluation is most of a time step's work (perf on the sweep deck: 47 % in
   psp103.osdi, 18 % more in its pow, log and exp). The whole driver, decoder in the loop, 6 ns
   at tt, the two decks side by side on an idle machine (2026-12-21): 10.0 s with the lines as
   ramps behind resistors, 22.0 s with the cells (1.67 and 3.67 s per simulated ns; 9336 and
   9419 Newton iterations); the sweep deck alone 7.0 and 14.9 s for 6 ns. A sign-off run of the
   driver then took 49 minutes wall and 269 core-minutes (three settle runs shared the machine
   for part of it), against CI's 30 minutes.
   Attempt 1: the solver and the devices: KLU halves the factor time (1.7 to 0.9 s of 15 s) and
   leaves the run as long (15.3 s against 14.9 s); ngspice's bypass leaves OSDI devices alone
   (15.3 s). Not taken.
   Attempt 2: an inverter as each line's output cell (two PSP devices where a buffer has four),
   the register holding the complement, routed once in a scratch copy of the flow: every port
   on sg13g2_inv_16, slack 0.055 ns, no violation; but 32 electrical violations (a register
   drives inv_16's 30 um gate directly, 0.15 ns slews), t0 and t1 at 82 and 94.5 ps at slow
   against the buffers' 75 and 86 ps, a 206 ps edge at the cells' inputs, and the RTL holding
   kit cells by name. The sweep deck took 9.9 s for 6 ns (34 % less than with buffers). Not
   taken: it makes the heavy lines' edges worse to save simulation time.
   Attempt 3: benches: the model's chain block, whose array is taken out, no longer simulates
   the 30 array lines' cells (they lead to their route alone; held at 0 V); the walk's two runs
   in one transient would save one operating point and about 8 ns of 97 (not taken: it changes
   the trimmed walk's history). Taken: the first.
   The CI run of 2049af0 (.ci/run on a clean clone, nothing beside it) took 2420 s (40 minutes;
   rows 1963 s, the planted faults 444 s after them), against 1395 s for the CI run of de9d090.
   The miss stands in signoff/pending (budget-cpu).

Trim samples stopped with "Timestep too small" at 6 ns
   Cause: in 5 of the 20 trim samples (sign-off run of 2026-12-21), ngspice stopped at
   6.000 ns of a trimmed check ("trouble with node vddd#branch", step 2.5e-24 s): with the
   largest step at 2 ps the step grid lands within a few ulps of the sources' breakpoints at
   t0s + tls, a step of 2.5e-24 s is left, and with the output cells' transistors on the lines
   Newton does not converge in it (the same deck ran with resistor stand-ins). Fix: every
   transient's largest step is 1.999 ps (0.999 and 4.999 ps where it was 1 and 5 ps), off the
   breakpoints' grid; the failing sample's deck then ran all five sweeps. The step's accuracy
   is unchanged (0.05 % shorter).

The co-simulated lines' delay at every corner
   Cause: the co-simulation held one clock-to-line delay (574 ps plus a ramp and a resistor) at
   every corner, where the routed decoder's latest line takes 394 ps at the fast and 942 ps at
   the slow Liberty corner. Fix: the wrapper's delay is the clock pin to the output cells' inputs
   at the Liberty corner of the run's process (cells/decoder_lines.sp's generated figures: 496,
   778 and 326 ps at typical, slow and fast), the cells' own delay simulated; the readers' windows
   follow the same corner (decoder.txt in the run's folder).

The reset test was blind to a synchronous input reset
   Cause: every reset in the bench spanned a rising edge. Fix: 600 ps reset pulses between
   rising edges.

A missing compiled decoder went unnoticed
   Cause: ngspice only prints "Unable to open input file." and runs on with every line low.
   Fix: cells/decoder_cosim.sp includes a file that only the build writes, so ngspice stops.

The whole driver's transient took over 11 minutes
   Cause: the co-simulation wrapper drove each of the 31 lines through a flip-flop's two
   output inverters (124 transistors), and the benches stepped at 1 ps with the gear method.
   Fix: each line leaves through the flip-flop's output resistance (1.5 kohm; clock to line
   190 ps, 70 ps edges), and the benches step at 2 ps with the trapezoidal method, which lost
   0.7 % of amplitude against 1 ps where gear at 2 ps lost 4.7 % (the chain at tt, 5 ns).

Icarus 13 rejected parts of the bench
   Cause: no ``'{default:...}`` patterns, unpacked-array function ports or nested variable
   indexing. Fix: a packed trim type and local vectors.

The co-simulated lines changed 377 ps early
   Cause: the wrapper's clock-to-line delay was one flip-flop's (190 ps); the decoder through
   OpenROAD (flow/, 2026-12-21) adds its clock tree and an output buffer: 567 ps at typical,
   376 ps at the fast and 894 ps at the slow Liberty corner, the edges 30-69 ps (20-80 %),
   as the wrapper's. Fix: the wrapper's delay follows the routed typical figure (565-567 ps in
   benches/decoder_cosim_check.sp), and the benches' windows follow it (ammlevelpa/post.py,
   LINE_DELAY); one delay serves every corner, so at slow the real lines change about 0.33 ns
   later than the benches' and at fast 0.19 ns earlier, inside the windows' settling time.

The flow's first line budget failed by 0.58 ns
   Cause: the output budget (clk pin to line, 0.6 ns) assumed one flip-flop's delay; the clock
   tree alone takes 0.49 ns at slow. Fix: half a period (1.25 ns) from the clk pin to every
   line, at both corners: the level then stands for the chip's second half, which holds the
   line drivers, the envelope's transition and the benches' windows.

The clock tree's root drove 16 buffers
   Cause: with 100 um between buffers the flow's H-tree had no middle level on this 141 um
   block (fanout 16 at the root, over the Liberty's limit of 8). Fix: 40 um between buffers
   and leaf clusters of 8 (flow/config.mk).

Reset recovery missed with input budgets from the clk pin
   Cause: input delays counted from the clk pin made the flow pad the reset with a 0.76 ns
   delay cell, which then missed recovery by 0.03 ns. Fix: input budgets from the registers'
   mean clock arrival, and timing repaired after the clock tree (flow/post_cts.tcl).

The resizer ran 7.5 minutes and crashed
   Cause: with a slew margin (10 or 20 %) set, repair_design did not end and OpenROAD stopped on
   a segmentation fault (the flow's 3_4_place_resized step); an edge limit set on the output
   ports alone was ignored. Fix: no slew margin; the 0.1 ns edge limit is set on the whole
   design. The line loads in flow/constraint.sdc are the line drivers' input capacitances,
   copied by hand from cells/att_array.sp and cells/off_sw.sp: a resize of the drivers must
   carry them over.

The heavy lines miss the 80 ps edge at the switch gate
   Cause: with the array's line drivers removed, t0 drives off_sw's 400 fingers (131 fF with
   its wiring and route) and t1 s1's 380 (174 fF); the largest stock buffer, sg13g2_buf_16,
   gives them 74 and 91 ps (20-80 %) at the slow Liberty corner at the port, about 99 and
   122 ps 10-90 on a ramp, where 80 ps 10-90 is 60 ps; the 100 um route's 210 ohm adds about 8
   and 12 ps at the gate. The other 29 lines route at 38-51 ps (under 3 ps more at the gate).
   Fix: none inside the decoder's stock cells: both stay on buf_16, listed among the flow's
   electrical violations; the gate line of s1 and of off_sw split over two outputs, a wide
   upper-metal route, or a budget of about 140 ps 10-90 for those two, is the array's choice.

repair_design never ended below 0.095 ns
   Cause: the gate behind the 23-fanout code register (an o21ai_1 into one inverter) cannot
   meet 0.09 ns at any load while its input is still unrepaired, and repair_design buffered it
   without end until OpenROAD overflowed its stack (sta::Levelize::visit, 8-9 minutes, in
   timing-driven placement and in 3_4_place_resized alike); at 0.08 ns another gate, at 0.06 ns
   the same.
   This is also what the slew margin of "The resizer ran 7.5 minutes and crashed" met. Fix:
   the design keeps 0.1 ns; the lines' own 0.06 ns limit stands on the output ports, and
   flow/post_cts.tcl sizes each line's output buffer up to it.

Timing-driven placement stopped on the heavy lines
   Cause: its rebuffering estimates a buffer's edge as 1.39 R C against 80 % of the limit;
   with buf_16's 393 ohm and t0's 131 fF plus a wire step no buffer passed, and OpenROAD stopped
   with RSZ-2008 "wire step options empty" (0.1 ns limit). Fix: GPL_TIMING_DRIVEN = 0
   (flow/config.mk); the later repairs size the lines, and the slack still closes (0.035 ns).

Line edges routed above the placement estimate
   Cause: lines that the placement-stage estimate put at 55-59 ps routed at 60-70 ps (slow).
   Fix: the output buffers are sized to 80 % of the limit (flow/post_cts.tcl). A 0.05 ns limit
   (buf_16 on 30 lines) cost 430 um2 more and left t0 and t1 as they were.

Benches and measurements
------------------------

linearize read the carrier up to 0.56 % low
   Cause: every deck wrote its transient through ngspice's `linearize`, which interpolates
   ngspice's own points onto a 2 ps grid; after a line's ramp (95 ps) the points sit 1 ps off
   that grid, and measure.py's DFT interpolates a second time, which reads the carrier up to
   0.56 % low (0.37 % on ngspice's own 2 ps points, alike for every level). Level 1's window in
   the sweeps lay off the grid and the others on it or off by another share: every ratio of the
   trim procedure's input read about 0.45 % high, and at slow a 27 ns beat of +-0.25 % showed in
   levels 4, 6 and 7 (the settle bench, 2026-12-21; the beat is the same in percent at n2, n3,
   vb4 and rf_out, with the supply current flat). Fix: no deck linearizes; every reader works
   on ngspice's own points (tests/test_settle.py holds the decks to it). trim_bench_agrees (the
   trim sweep against the levels bench at tt) read 0.50 % through linearize and reads 0.07 % on
   ngspice's own points (levels at tt, 2026-12-21).

Level 7 read first in the levels bench moved its level ratios
   Cause: a level-7 slot at the start of benches/levels.sp, for level 7 after a long idle
   (design review C5), came 5 ns before level 0 and 10 ns before level 1 and changed the
   history of every later reading: trim_bench_agrees read 0.97 % against 0.50 % without the
   slot (levels at tt, 2026-12-21, both still read through linearize, above, so the two causes
   were not separated). Fix: the idle reading is a deck of its own (benches/levels_idle.sp: the
   first level 7 after the operating point, run after levels.sp with the same part and timing),
   and levels.sp keeps its sequence; with both fixes trim_bench_agrees reads 0.07 % at tt.

The trim input read on 4 ns holds differs from a tester's by up to 0.72 % at fast
   Cause: the procedure was given each level held 4 ns in a rising sweep, level 1 3.5 ns after the
   operating point; a tester holds each level until its power meter settles (the PA's
   self-heating: the npn13G2 model's rth x cth at the PA's Nx = 8, 5.4 ns). make settle
   (2026-12-21, nominal parts at 27 C, 1.2 V, 30 ns holds against 4 ns): the ratios move by
   -0.22..+0.08 % at tt, -0.00..+0.09 % at slow and -0.02..-0.72 % at fast (level 1 still rising
   at its window: 0.87 % higher settled), no code changed on these parts. Fix: the procedure
   aims each ratio read on held levels at sqrt(N) h_N, h_N from the measured difference
   (ammlevelpa/held_law.py, generated by design/held_law.py from the settle run and checked
   against it by make settle), interpolated in the part's level-7 power; the benches, which
   read 4 ns holds, give the procedure what a tester reads of the same part (post.held), so
   that their codes are a tester's; the trimmed walk's chip error is a row (function_trimmed).

The bias bench printed no figures
   Cause: benches/bias_dc.sp took each stage's start-up as the last crossing of +2 % of its final
   current, which a current that rises without overshoot never makes; the measurement failed
   and the run printed nothing, so the rows mirror_headroom and iref_headroom stood unmeasured
   at every corner (a fresh review's run of the bench at the four corners). Fix: the start-up is
   the last time the relative deviation from the final value crosses 2 %, with or without
   overshoot (bias_dc at the four corners: 55-61 ns; both rows met).

A planted fault stopped applying
   Cause: adding the wire loads to cells/ammlevelpa_rf.sp moved the context lines of the
   off_sw fault's patch, and the fault check stopped with an error (patch: 1 hunk failed).
   Fix: the patch made again against the present netlist.

The level-law bench check passed with the wrong targets
   Cause: design/level_law.py --bench only compared the law with the bench; run without
   the predistortion it reported up to 7.3 % against sqrt(N) and exited 0. Fix: the bench
   states its factors; bench mode fails unless given the same ones, and fails when the array
   misses its targets by more than 0.05 %.

The trim LSB read 0.2 % at level 2
   Cause: the bench read level 2 at trim code 8 right after level 7; the PA's thermal memory
   of level 7 (self-heating, about 5 ns) raised its gain for the next chip. Fix: each level's
   code-8 slot follows the same level at code 7.

ngspice's .sp analysis took minutes a state
   Cause: ten ports at 21 frequencies took 282 s (one state). Fix: two AC sweeps with a 1 V
   source behind 50 ohm at the ports, S-parameters from the port voltages: 6 s for nine
   states.

Apparent growth in quiet power from window ripple
   Cause: a flat 2 ns window's power ripples with a steady tone's phase, which a fit over five
   windows can read as growth. Fix: tapered window powers and a three-standard-error slope
   test.

The last step's window ran past the envelope
   Cause: the envelope ends half a carrier cycle before the data. Fix: the step window stops
   at the envelope's end.

The trim bench read level 1 high
   Cause: it read level 1 right after a 3 ns level-7 lead-in, while the PA still cooled: every
   ratio read 1.7-2.1 % low against the levels bench (design review, L1). Fix: the sweep rises
   from level 1 (5 ns lead-in from the operating point) one level at a time, so each step
   carries one level's heating; each slot's drift over its read window is printed, and a row
   holds the sweep's untrimmed ratios to the levels bench's at tt.

The sweep's ratios moved with the time step
   Cause: the trapezoidal method at a 3 ps step read the level ratios up to 0.6 % apart from
   level to level; 2.5 ps read them 0.2 % lower than 2 ps, and 2 ps 0.15-0.35 % lower than 1 ps
   (the chain at tt, exploration runs). Fix: the benches keep 2 ps.

quiet read 1322 dBm
   Cause: after the new carrier burst, the output settled with a slow, non-oscillating drift of
   about 50 nV whose slope turned near 31 ns; the flat window variances then rose over the
   later half of the window, and the growth fit extrapolated them to 1 us. Fix: the growth fit
   removes each window's straight-line trend (a drift too slow to complete a cycle in 2 ns is
   no mode); the window powers it reports are still total powers. A test holds a turning
   drift, which must not be extrapolated, beside a growing 1.5 GHz tone, which must.

quiet's bias had not settled at the burst
   Cause: vb4 takes about 16 ns to settle from power-up (5 pF charged from the mirror), so a
   burst at 13 ns met a bias still rising (quiet at tt, vb4 0.74-0.81 V at 12-14 ns against
   0.836 V). Fix: see "The PA's bias droop"; quiet prints vb4's move between the burst and the
   end of the window (vb4_settle_mv).

The whole-driver decks start at level 7
   Cause: the co-simulated decoder holds its lines low until the reset reaches them (190 ps),
   so the first 0.2 ns run at level 7 with the carrier on from the no-carrier operating point:
   the PA's collector peaked at 1.492 V at tt and 1.609 V at fast there (levels, exploration
   runs), a start that no part makes (its reset holds level 0 from power-up). Fix: collector
   peaks are judged from 1 ns on, over every later sample, steps included; the first
   nanosecond is printed apart (vcpk_start_v).

The model's printed figures were cut by ngspice's notes
   Cause: the command wrote ngspice's standard output and its error stream into one log;
   ngspice buffers the first and not the second, so a note landed inside a printed line
   ("yn_re_4 = 1.184Note: Starting dynamic gmin stepping ... 146342052e-02") and the model
   read no yn_re_4 (model bench at slow with the planted fault pd2_deq_half, 2026-12-21). Fix:
   the two streams go to RUN.log and RUN.log.err; both are searched for ngspice's errors.

The merged switches draw twice the kit's finger mismatch
   Cause: layout/merge_fingers.py writes each element's 0.15 um fingers as one device of m
   fingers. The kit draws each instance's width and length once (absolute sigmas of 4 nm and
   2 nm, not scaled with m), so all m fingers share a 2.7 % width error: an instance Monte Carlo
   of 300 devices each (tt, 27 C, 1.2 V, 10 mV across, gate at 1.2 V) read the switch's current
   spread as 3.6 % at m = 380 and 4.4 % at m = 4, against 1.8 % and 2.8 % for the same fingers
   as one device of ng fingers (the schematic's form, whose width draw is on the total width).
   The trim bench's mismatch is therefore pessimistic in the switches (their Ron is 13-32 % of
   an element). Fix: none; the merge keeps m (one device of ng fingers read 17 % less off
   capacitance, layout/merge_fingers.py), the
   pessimistic draw is kept, and the model draws its element spreads from the same devices, so
   that its yield and the trim bench carry the same assumption.

The trimmed walk read every chip at 810 mV
   Cause: the walk ran its trimmed transient after ngspice's reset in the same run; the
   co-simulated decoder does not come back after a reset, so every line stayed low (level 7
   with every switch off) and the collector peaked at 1.598 V at fast (walk at the four
   corners). Fix: the command runs the walk deck twice, once a transient.

Tools
-----

What the tools printed that a reader of the results should know; none of it fails a check.

The sign-off's netlist column
   Seen: spec/values.csv and spec/table.md of ``signoff run`` say "schematic" ("met on the
   schematic") for every transistor row, also for the benches that simulate the extracted array
   (their run folders' cells.spice hold it, marked extracted; the run's notes say the other
   blocks are schematics). The datasheet takes each row's source from the cells.spice files,
   and says so.

The sign-off's report carries no date
   Seen: report.json holds the verdict and figures but no date or commit; the datasheet gives
   the file's time and the commit checked out in the clone that holds the run.

OpenROAD's repair and fanout count
   Seen: repair_design with a slew margin ran 7.5 minutes and ended on a segmentation fault; an
   edge limit set on the output ports alone was ignored; sta::max_fanout_violation_count
   stopped OpenROAD in a session of the project's own (flow/figures.tcl counts from
   report_check_types instead). The clock tree's buffer distance that the sign-off tool's help
   suggests for a root (50-200 um) left this 141 um block's root at fanout 16; 40 um serves it
   ("The clock tree's root drove 16 buffers").
   Below 0.095 ns of slew limit repair_design buffers without end and overflows the stack on
   this design; timing-driven placement stops with RSZ-2008 on a port load that one buffer
   cannot drive within 80 % of the limit by its RC estimate ("repair_design never ended below
   0.095 ns", "Timing-driven placement stopped on the heavy lines").
