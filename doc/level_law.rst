Level law of the attenuator array
=================================

The attenuator array (``att_array``) hangs on the attenuator node (PD2's collector, PD3's input)
through Catt; the level-0 switch (``off_sw``) shunts PD2's input. This note writes the law that
sets the array's element sizes, how the sizes were found on the drawn and extracted array, and
the trim law that the trim procedure inverts. Every figure names the run that made it:

* **node run**: ``python3 design/level_law.py --node``: the driver's chain
  (``cells/ammlevelpa_rf.sp`` with its cells, the array removed, L2 replaced by an ideal 1 uH
  feed), small signal at its typical bias, at 27 C, 1.2 V and at each end of temperature (0,
  85 C) and supply (1.14, 1.26 V), every line of the chain (off_sw's t0 included) held low as
  the driver holds it, through its decoder output cell as the kit's transistors
  (``cells/decoder_lines.sp``). It wrote ``design/attenuator_node.txt`` (generated; the script
  is its generator), which the other modes read (the run of 2026-12-21);
* **design run**: ``python3 design/level_law.py --extracted 6 --write --predistort
  2=1.01563,3=1.02433,4=1.03048,5=1.03496,6=1.03776,7=1.04129 --slope
  2=0.9442,3=0.9465,4=0.9494,5=0.9508,6=0.9482,7=0.9428``: up to six rounds of drawing the array
  from the cell (``layout/att_array.py``), extracting it as the sign-off tool does (``signoff
  extract``), merging each element's fingers (``layout/merge_fingers.py``), simulating every
  element's on and off admittance on the extracted netlist, and resizing each element's rppd;
  it wrote the generated section of ``cells/att_array.sp``; the driver's L2 is the one that
  run's last law prints (the run of 2026-12-21 on the node run above: every line held in its
  decks as the driver holds it, through its decoder output cell as the kit's transistors,
  cells/decoder_lines.sp, the cell's input from a DC source, and 17 fF of route);
* **trim law run**: ``python3 design/trim_law.py --write``, on the array of the design run
  (drawn and extracted again, then the whole RF chain at codes 0 and 15); it wrote
  ``ammlevelpa/trim_law.py`` (generated);
* **law bench runs**: ``signoff sim signoff/att_array.toml law --corner tt,slow,fast -j 3 --out
  build/law_h3`` (``benches/att_array_law.sp`` on the extracted array, 2026-12-21, after the
  design run and the trim law run);
* **driven law run**: ``signoff sim signoff/ammlevelpa.toml law_driven --corner tt --out
  build/law_driven_h3`` (``benches/law_driven.sp`` through ``ammlevelpa/law_driven.py``: the
  chain without the array and the drawn array's whole states in one run, 2026-12-21, after the
  law bench runs);
* **CI run of de9d090** (2026-12-21): ``signoff run signoff/ammlevelpa.toml`` in .ci/run on a
  clean clone; its levels bench at the four corners (the whole driver with the decoder in the
  loop and the extracted array). It ran on the array and L2 before the node run above (the node
  with off_sw's gate at ground, "Design failures");
* **CI run of 2049af0** (2026-12-21): the same, on this array and L2, with every line through
  its output cell's transistors and the locked corners as the lock now pairs them.

The node
--------

Node run, at 16.8 GHz and 27 C, 1.2 V::

    Y_dev = 8.095 mS + j w 52.10 fF      (123.5 ohm in parallel with 52.10 fF)

with PD2's de-Q rppd and PD3's input. Over the four ends it stays within 8.022..8.131 mS and
51.52..52.71 fF (``design/attenuator_node.txt``). It holds the chain's 8 fF estimate of the
node's route to L2 (``Cw2`` in ``cells/ammlevelpa_rf.sp``); the array's own wiring is its
extracted netlist's. The same chain with off_sw's gate line tied to ground, as the node run held
it before (the node then stood at 8.063 mS + j w 52.61 fF, on the chain of 2026-12-20), reads
8.522 mS + j w 51.95 fF, and with that line behind 173 ohm (the resistor that stood for the
output cell) 7.809 mS + j w 54.49 fF (trial runs of 2026-12-21, not kept): PD2's output follows
the load on its input, where off_sw's 400-finger gate couples through its cell ("Design
failures"). The driven law run reads the node in its own run as 8.097 mS + j w 52.20 fF (the
node run's 1 uH feed takes 0.09 fF off its figure).

The load inductor L2 (the project's inductor model, L in series with R = w0 L / 12, the same R
at DC) runs from the node to vcc; the law tunes it so that the node's susceptance is zero at level
7, every level at trim code 7, with the array in place::

    Y_node = Y_dev + 1 / (j w0 L2 + w0 L2 / 12)

Design run: **L2 = 0.29268 nH** (373.3 ohm of parallel loss); ``l2_nh`` in
``cells/ammlevelpa_rf.sp`` is this value (0.29662 nH before). Node resistance at level 7:
73.0 ohm (92.8 ohm without the array but with the same L2, 116.9 ohm without the array and L2
tuned to the node alone). The tank at level 7 holds 304.5 fF, a loaded Q of 2.35.

**Plan deviation.** The architecture ("The attenuator") asks for a node of R_n = 150..250 ohm.
The node's own resistance is 123.5 ohm before any tank or array loss: the HBTs' Cbc feedback sets
PD2's output and PD3's input resistance, and PD2's de-Q rppd is a small share of it. The array
is sized for the node as it is.

The law
-------

With Y(L) the admittance that the array presents at ``att`` in the state of level L::

    A_L = 1 / | Y_node + Y(L) |,      Im( Y_node + Y(7, trim code 7) ) = 0 sets L2
    Y(L) = 1 / ( 1/Y_int(L) + Z_catt ),   Y_int(L) = Y_base + sum over elements on of dY_e

where Y_base is the array behind Catt with every switch off (off admittances, the hold resistor,
the wiring) and dY_e = Y_on,e - Y_off,e is what element e adds when its line goes high. The
elements are parallel one-ports at the array node, so the sum is exact. Each switch's gate is its
line, driven straight by the decoder's output cell; at 16.8 GHz an element's on and off
admittance depend on how its gate is terminated (the gate's charge flows through the cell), so
every admittance here is simulated with each line held as the driver holds it: through its
decoder output cell as the kit's transistors (cells/decoder_lines.sp), the cell's input from a DC
source, with the 17 fF route on the line. With ideal sources on the lines the drawn array read
the ratios 1.4-2.2 % low ("Design failures").

Targets (architecture, "Level coding" and "The attenuator"):

* A_N / A_1 = sqrt(N) p_N for N = 2..7 at trim code 7; p_N is a predistortion for the
  compression of PD3 and the PA at the higher levels (below);
* the trim LSB of level N is 2.15 % of A_N at code 7 **at the output**: the chain after the node
  passes a change of the node's amplitude on as its power s_N (the output slope, below), so the
  node's LSB is 2.15 % / s_N (2.28 % for s_N = 0.943);
* Ron at most 10 % of a branch (the plan); about 25 % of a trim bit (this law's own aim, for
  fewer fingers and less off capacitance: the plan sets no Ron share for trim bits); one rppd
  width a family.

Families. The rppds of one family have one width, so that they sit side by side in the drawing
and match: s1 and s2 at 5 um, s3..s6 at 3 um, every trim bit at 2 um. Each width is about the
narrowest at which the family's lowest resistor still reaches the least SalBlock length (0.5 um):
on the drawn array the node is lossier, and s1's resistor is only 45 ohm.

Sizing on the extracted array
-----------------------------

The first sizing (on the schematic, with estimated wire loads) left the law 19-24 % off once
the array was drawn and extracted (law bench, before this sizing; "Design failures"): the drawn
wiring put about 115 fF on the array node and more on the source nodes. The design run therefore
sizes on the extracted netlist itself. The finger counts and widths stay as the schematic sizing
chose them; only each rppd's length changes, and every round draws, extracts and simulates again.
On the drawn array the elements share wiring, so the sum of each element's own admittance is not
exact: every round also simulates each level's state whole, and the law aims each level's ratio
off its target by the sum's own error at that level (design run: -0.07 % at level 2 to -0.24 %
at level 7, the same every round), so that the whole states meet the targets. Worst element
conductance error against its aim, design run: 1.87 % after round 1 (s1: the array before, on
the new node and with the lines through the cells' transistors), then -0.17, -0.17, -0.19,
-0.16 and +0.33 %: six rounds without every element within 0.1 %. The trim bits' MSB rppds are
0.57-1.44 um long, and one 5 nm drawing-grid step is 0.3-0.4 % of such an element's resistance,
so they step about their aim from round to round. The run draws the sixth round's sizes and
gives the law of that drawing (worst element -0.16 %, t3_3): the whole states' worst A_N/A_1
error 0.040 % (level 3; the sum's own 0.27 %, by the aim), L2 0.29268 nH, 276.5 fF of off
capacitance behind Catt. Against the array before it (sized on the node with off_sw's gate at
ground), the finger counts are the same and the rppds moved by -1.3..+2.3 % (s1 0.57 to
0.59 um, 44 to 45 ohm; s3 3.29 to 3.235 um; the trim bits by at most 0.9 %, t7_0 21.62 to
21.76 um). The rounds before (2026-12-21, the same day): with the least output cells, then
with every line one drive step up, the law sized to the sum alone read 0.17-0.32 % on the bench;
with the flow's cells s1's rppd came below its least length at 4.5 um, and the branch_wide
family went to 5 um.

Merged fingers. The extraction gives each 0.15/0.13 um unit finger as its own transistor (about
1500 with the dummies), which made the whole driver's transients about six times slower. The
fingers of one element share all four nets, so ``layout/merge_fingers.py`` writes each group as
one finger with m = the group's count and the group's mean junction areas and perimeters; a test
deck of ten fingers read the same admittance to ten digits, on and off (its docstring). The
models configuration's benches simulate this merged netlist.

Law bench on the array as it is (law bench runs; L2 retuned to the array at each corner, the
node stand-in of the node run at 27 C, 1.2 V):

======  ======  ================  ===========  ===========  =============  =========
corner  L2 nH   worst A_N/A_1     level 2 (%)  level 7 (%)  LSB l2 / l7    loss l7
                error (%)                                   at node (%)    (dB)
======  ======  ================  ===========  ===========  =============  =========
tt      0.2927  0.04 (level 3)    +0.04        +0.02        2.17 / 2.31    -4.09
slow    0.2911  1.11 (level 7)    -0.28        -1.11        1.90 / 2.01    -3.99
fast    0.2940  0.86 (level 2)    +0.86        +0.10        2.34 / 2.41    -4.09
======  ======  ================  ===========  ===========  =============  =========

``loss l7`` is level 7 against the node without the array and with L2 tuned to the node alone;
against the same L2 without the array it is -2.09 dB (design run), over the plan's -2 dB. The
row law_drawn_typ holds the worst error at tt within 0.3 %: it checks that the array is drawn
to the law, on the law's own node (the stand-in); catt_reactance holds Catt's reactance
(4.26 ohm at tt, 4.73 at slow, 3.87 at fast; limit 5). The slow corner now pairs ss devices
with bcs passives and the fast corner ff with wcs (``signoff/att_array.toml``, design review
C1); the law bench runs before these paired them the other way and read -3.42 % (slow) and
+2.43 % (fast) at level 7.

On the node as the chain drives it (driven law run, the row law_driven_typ of
``signoff/ammlevelpa.toml``, tt only): the chain without the array, every line low through its
output cell, and the drawn array's whole states in the same run, with L2 as the driver has it,
read A_N/A_1 within **0.036 %** of sqrt(N) p_N (level 3; +0.035 % at level 2, +0.018 % at level
7); with L2 retuned to that node (0.29259 nH) 0.035 %. The run takes about 13 s.

Element sizes
-------------

The generated section of ``cells/att_array.sp`` gives each element's size with its reason
(admittance at 16.8 GHz, Ron share, rppd, TC left over). In short (design run):

* 1068 unit fingers in all; s1 380 fingers, Ron 7.7 ohm, its rppd 45 ohm (0.59 um at 5 um
  wide);
* Ron share: branches 12.9-14.7 % (**over the plan's 10 %**: the fingers are the schematic
  sizing's, and the rppds came down on the drawn array's lossier node); trim bits 20.4-32.9 %
  (this law's own aim of about 25 %);
* TC left over against rppd body: s1 -18 ppm/K, s2..s6 +198..+248, trim bits +382..+581 (one
  rppd width a family gives up the heads' cancellation of each switch's TC).

Predistortion and output slopes
-------------------------------

p_N = 1.01563, 1.02433, 1.03048, 1.03496, 1.03776, 1.04129 (N = 2..7): corrected from the levels
bench's output ratios at tt on the array before this one (each factor times sqrt(N) over the
ratio read); that run is not kept. On the array before the design run of this note, the levels
bench read the untrimmed output ratios within 1.42 % of sqrt(N) at tt (CI run of de9d090;
4.97 % at slow, 9.25 % at fast, 4.68 % at cold, which the trim takes up): the predistortion was
measured with the line drivers in the array. The design run kept these factors. On this array
(CI run of 2049af0) the levels bench reads the untrimmed output ratios within 0.24 % of sqrt(N)
at tt (3.27 % at slow, 5.95 % at cold, 3.95 % at fast), so the factors hold at tt to that, and
they were not corrected again.

The output slope s_N: the trim law run runs ``benches/sweep.sp`` on the whole RF chain at 27 C,
1.2 V, typical, every level held 4 ns, once at code 0 and once at code 15, and takes

    s_N = ln( A_out(N, 0) / A_out(N, 15) ) / ln( k_N(0) / k_N(15) )

with k_N(c) the node law below. Trim law run: s_N = 0.9422, 0.9456, 0.9482, 0.9494, 0.9463,
0.9407 (N = 2..7), within 0.0021 of the slopes the design run sized with (0.9442, 0.9465,
0.9494, 0.9508, 0.9482, 0.9428, measured on the array with its line drivers), so the design run
kept them: the node's LSB is 0.2 % of itself smaller at the output than sized. The trim law run
before this one, with each line behind a resistor in the chain's sweep, read 0.9507..0.9656.

The trim law
------------

For the trim procedure, each level's law at the output, against code 7::

    k_N(c)   = A_node(N, c) / A_node(N, 7) = |Y_node + Y(N, 7)| / |Y_node + Y(N, c)|
    law(N, c) = k_N(c) ^ s_N

``ammlevelpa/trim_law.py`` holds k_N(c) and s_N as the trim law run wrote them;
``tests/test_trim_law.py`` draws, extracts and simulates the array again and fails when the table
is not the law of the array as it is. Trim law run, at the output: range +17.5..+18.1 % at code
0 and -14.5..-14.6 % at code 15; the step from code 7 to 8 is 2.04, 2.04, 2.07, 2.07, 2.10,
2.18 % for N = 2..7 (design value 2.15 %).

The levels bench reads that step (level N at code 8 against code 7, one clock after two; CI run
of 2049af0, on this array) as 1.88-2.08 % at tt, 1.56-1.69 % at slow, 1.64-1.70 % at cold and
1.91-2.25 % at fast: below the law (2.04-2.18 %) at tt by up to 0.16 % (level 2; the reading
follows a level change by one clock, and its cause is not settled), and at the process corners
moved as the law bench's node LSB moves (the rppd's corner against a node set by HBTs). The architecture's budget, the step within 10 % of
2.15 %, is missed at slow and fast; it stands in the pending list.

Plan rules met and not met
--------------------------

===================================================  ==============================  ======
rule (architecture, "The attenuator", "Budgets")     here                            met
===================================================  ==============================  ======
R_n 150..250 ohm                                     73.0 ohm at level 7             no
loaded Q <= 3                                        2.35 at level 7                 yes
branch: rppd in series with its switch, Ron <= 10 %  12.9-14.7 %                     no
trim bits: Ron about 25 % (this law's own aim)       20.4-32.9 %                     partly
total off capacitance <= 25 % of the tank's          276.5 of 304.5 fF               no
Catt >= 2 pF, abs(X) <= 5 ohm                        2.22 pF, 4.26 ohm (extracted)   yes
one instance per element, ng unit fingers            yes (m fingers once merged)     yes
array -2 dB at level 7 (mid trim)                    -2.09 dB own loss; -4.09 with   no
                                                     L2's extra loss
trim LSB 2.15 % at the output                        law 2.04-2.18 %; levels at tt   partly
                                                     1.88-2.08 %
===================================================  ==============================  ======

Not run here
------------

The array's own drift over temperature and supply on the extracted netlist (the trim bench's
four conditions judge the whole driver's trimmed ratios instead), the node's own values at the
process corners (the law bench uses the typical node at every corner), and the level-0 switch on
the present node.
