Design review of the plan
=========================

This table keeps the findings of the design review of the plan (R1-R9), made before design
work from the requirements and the plan alone, and of a second review of the plan (S1). Each
finding keeps its failing case, its severity, the fix (or the reason for none) and the test or
run that covers it in this project. "levels", "walk", "quiet", "stab" and "trim" are the benches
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
       ("Design failures", "Output-power window").
     - levels at all four corners, printing each stage's current (``i_pd*_ma``,
       ``i_pa_ma``) and the choke's DC drop (``choke_drop_mv``); the crossing runs are not
       made yet (signoff/pending).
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
     - Untrimmed state at code 7, LSB 2.15 % at the attenuator node (design/level_law.py);
       the trim procedure must invert each level's own law (not built yet). At the output the
       LSB reads 1.6-1.9 %, lower than at the node because the chain compresses a little.
     - levels prints ``lsb2_pct`` .. ``lsb7_pct`` (the step from code 7 to 8, read against
       the same level just before it); the trim procedure's tests are pending.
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
     - PD3 at 7 mA with inductive degeneration. Its current swing at level 7 is 41 % at
       typical, 45 % at fast and 47 % at cold, over the plan's 40 % at fast; PD2's is 46 %,
       49 % and 52 % (signoff run of 2026-12-20, schematic). Not fixed in this first cut:
       the excess costs ratio drift, which the trimmed row will show.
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
       co-simulation wrapper (124 fewer transistors); 2 ps trapezoidal steps; the trim run
       measures the untrimmed state only until the trim procedure exists; faults are aimed
       at levels, quiet and the decoder only (none is built yet).
     - CPU times in README.md ("Run time").
   * - S1
     - Level-7 power, collector peak and PAE are judged at trim code 7 only, while a trimmed
       part runs level 7 at the code the trim found: at slow a trimmed code of 12 lowers
       level 7 by 0.9 dB (below 4 dBm with the budgeted margin), at fast code 0 raises the
       peak by about 60 mV.
     - blocks pout_l7, pae_l7, vc_peak_l7 of a trimmed part
     - Not built yet: it needs the trim procedure. The rule (levels runs level 7 also at the
       code found by trimming at 27 C, 1.2 V, and reports the worse power, peak and PAE) is
       written into the trim bench's description and stands in signoff/pending. The present
       margins (slow: 0.3 dB of power, fast: 27 mV of peak) do not cover that shift.
     - pending (signoff/pending: ``trim-procedure``, ``levels-trimmed-code``).
