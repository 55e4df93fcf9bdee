Level law of the attenuator array
=================================

The attenuator array (``att_array``) hangs on the attenuator node (PD2's collector, PD3's input)
through Catt; the level-0 switch (``off_sw``) shunts PD2's input. This note writes the law that
sets the array's element sizes, gives the numbers it produces, and compares them with the AC
bench. Every figure below names the run that made it:

* **node run**: a simulation of the driver's chain (``cells/ammlevelpa_rf.sp`` with its cells:
  PD1, PD2, PD3, the PA and the bias as they are now, L1 and L3 as tuned there, the attenuator
  node's 8 fF estimated wire load) at 27 C, 1.2 V, typical, with the load inductor L2 replaced
  by an ideal 1 uH feed and the array removed; the same at 0 and 85 C and at 1.14 and 1.26 V.
  It gives the node's own admittance Y_dev (below), which ``design/level_law.py`` holds. It is
  not one of the project's benches, and it is quoted here, not repeated;
* **design run**: ``python3 design/level_law.py --write --predistort
  2=1.01745,3=1.02926,4=1.03683,5=1.04217,6=1.04698,7=1.05108`` (kit characterisation,
  placement, sizing, drift, and the generated section of the cell; ngspice at tt, one thread,
  37 s of CPU). This is the command that wrote the array in ``cells/att_array.sp``; run again on
  a scratch copy of the project, it wrote a cell identical to it byte for byte;
* **design-mode runs**: the same script without ``--write`` (nothing written), once without
  ``--predistort`` (the **undistorted array** for this node) and once with the first factors of
  "Predistortion" (the **first-factor array** for this node), for comparison only;
* **bench run**: ``benches/array_ac.sp`` at tt, 1.2 V, 27 C (6 s of CPU), and
  ``python3 design/level_law.py --bench LOG --predistort`` with the design run's factors on its
  output (**law run on the bench output**);
* **edges runs**: ``benches/array_edges.sp`` at tt (1.2 V, 27 C) and at the slow corner (ss,
  res/cap/hbt wcs, 1.14 V, 85 C), 22-24 s of CPU each;
* **corner runs**: ``benches/array_ac.sp`` at the slow corner (as above) and the fast corner (ff,
  bcs, 1.26 V, 0 C), node stand-in unchanged (its corner values are not known). The bench,
  edges and corner runs put the kit's model libraries at the corner, the cells
  (``cells/att_array.sp``, ``cells/off_sw.sp``, ``models/ind_q12.lib``) and the supply
  parameters ahead of the bench in a scratch copy, which is not kept in the project;
* **whole-driver runs**: the driver's levels bench (``benches/levels.sp``) at tt: with the
  undistorted array of the earlier node (it measured the first predistortion factors); with the
  first-factor array of the earlier node, before later gain changes in PD1, the PA and the bias,
  and after them (the **signoff run of 2026-12-20, schematic**); and, after the wire loads were
  added and L1 and L3 retuned, with the first-factor array of the present node (it measured the
  correction of the factors). They are quoted here, not repeated. The levels bench has not been
  run here on the array of the design run.

The node
--------

The node run gives, at 16.8 GHz::

    Y_dev = 8.023 mS + j w 52.43 fF      (124.6 ohm in parallel with 52.43 fF)

with PD2's 1 kohm de-Q rppd and the node's 8 fF wire load included. It moves by under 1 % over
temperature and supply (0 C: 8.046 mS, 52.61 fF; 85 C: 7.991 mS, 52.07 fF; 1.14 V: 8.029 mS,
52.92 fF; 1.26 V: 8.016 mS, 52.01 fF), so the node's own resistance drifts by +81 ppm/K (design
run, from these figures), less than rppd body's +182 ppm/K. The load inductor L2 (the project's
inductor model: L in series with R = w0 L / 12, the same R at DC) runs from the node to vcc, and
the law chooses it so that the node's susceptance is zero at level 7, mid trim (trim code 7 on
every level), with the array in place::

    Y_node = Y_dev + 1 / (j w0 L2 + w0 L2 / 12)

Design run: **L2 = 0.49822 nH** (635.5 ohm of parallel loss at 16.8 GHz); the driver's L2
(``l2_nh`` in ``cells/ammlevelpa_rf.sp``) is this value. The node's resistance is then 83.1 ohm at
level 7 (Y_dev, L2's loss and the array's own loss with seven trim LSB on), 104.2 ohm without the
array but with the same L2, and 117.9 ohm without the array and with an L2 tuned to the node
alone. The capacitance that L2 resonates at level 7 is 178.9 fF (52.4 fF of the node, 126.5 fF of
the array through Catt), a loaded Q of 1.57.

**Plan deviation.** The architecture ("The attenuator") asks for a de-Q rppd that sets the node to
R_n = 150..250 ohm. This chain does not reach that window: the node's own resistance is 124.6 ohm
before any tank or array loss, 83.1 ohm at level 7. The cause is the HBTs' Cbc feedback, which
sets PD2's output and PD3's input resistance; the 1 kohm de-Q rppd is a small share of it. The
array is therefore sized for the node as it is, and it holds its ratios only on this node (see
"Sensitivity to the node" below).

The law
-------

With Y(L) the admittance that the array presents at ``att`` in the state of level L::

    A_L = 1 / | Y_node + Y(L) |,      Im( Y_node + Y(7, trim code 7) ) = 0 sets L2

Y(L) is Catt in series with everything behind it::

    Y(L) = 1 / ( 1/Y_int(L) + Z_catt ),   Y_int(L) = Y_base + sum over elements on of dY_e

where Y_base is the array behind Catt with every switch off (all off admittances, the hold
resistor, the estimated wire loads) and dY_e = Y_on,e - Y_off,e is what element e adds when its
line goes high. The elements are parallel one-ports at the array node, so this sum is exact; the
law on the bench's admittances and the bench's stand-in agree to better than 0.0001 % (below).

Targets, from the architecture ("Level coding", "The attenuator"):

* A_N / A_1 = sqrt(N) p_N for N = 2..7, each level at its own trim code 7. p_N is a
  predistortion (``--predistort 2=...,7=...``, default 1.0 on every level) for the compression
  of PD3 and the PA at the higher levels, measured in the whole driver; the design run carries
  the factors of "Predistortion" below;
* trim LSB of level N = 2.15 % of A_N at code 7, taken as the mean step
  (A(6) - A(8)) / (2 A(7)); trim bit b = 2^b LSB;
* Ron at most 10 % of a branch and about 25 % of a trim bit (27 C, 1.2 V);
* each element's resistance drifts like rppd body (+182 ppm/K), the plan's rule; the node's own
  resistance drifts by +81 ppm/K (from the node run), L2's loss resistance not at all (its model
  has no temperature coefficient).

The sizing solves, in order: the level-7 LSB (from the 2.15 % condition, with L2 retuned as the
level-7 trim changes), then for N = 6..2 the branch s_N and the LSB of level N together
(A_N = A_1 sqrt(N) p_N and the 2.15 % step), then s1 (A_1 = A_7 / (sqrt(7) p_7)). Only the real
parts are solved for; the imaginary parts are the simulated ones. Each element is then simulated
again with its drawn resistors, its switch and its line driver, and the resistances are corrected
until every element's real admittance is within 0.01 % of its target (design run: five sizing
rounds, the finger counts changed after each of the first four; then snapped to the 5 nm grid,
which leaves at most 0.120 %, and 0.121 % on t4_2 by the law run on the bench output).

``--write`` rewrites only the lines between the two marker comments of the cell (the elements with
the reason for each size, their line-driver instances and estimated gate-line loads); the header,
Catt, the hold resistor, the node wire loads and the line-driver subcircuits are hand-written, and
the law reads Catt, the hold resistor and the node wire loads from the cell.

The ideal resistive law
-----------------------

With D_7 = 1/(1 - 7 x 0.0215) = 1.1772 and D_N = D_1/sqrt(N), D_1 = 3.1145, the resistive law
(no capacitance, no Catt, no predistortion) gives, in units of the node's conductance at level 7
without its trim (design run):

=====  ======  ======  ======  ======  ======  ======
       s1      s2      s3      s4      s5      s6
=====  ======  ======  ======  ======  ======  ======
R_n G  1.2437  0.3433  0.2046  0.1397  0.1031  0.0801
=====  ======  ======  ======  ======  ======  ======

LSB x_N = 0.0215 D_N: 0.0473, 0.0387, 0.0335, 0.0299, 0.0273, 0.0253 for N = 2..7. These are the
plan's starting numbers; the sizing starts from them on a first guess of 106.8 ohm for the node
(Y_dev and the loss of an L2 that also resonates about 100 fF of array).

Where the switch goes
---------------------

Design run, 100 unit fingers with 9 x Ron (a 10 % branch), per finger at 16.8 GHz:

=====================  ===========  ============  ==========  ==============
switch on the          off C (aF)   off G (uS)    on C (aF)   on - off C (aF)
=====================  ===========  ============  ==========  ==============
node side of R_seg     108.0        0.03          319.4       +211.4
ground side of R_seg   98.9         3.16          1.5         -97.4
=====================  ===========  ============  ==========  ==============

On the ground side the off capacitance behind R_seg is lossy: the 644 branch fingers, all off at
level 7, would add about 2.0 mS, 21 % of the node's 9.6 mS (Y_dev and L2), about 1.4 dB more loss
at level 7 (hand estimate from these figures). On the node side the off switch is nearly
loss-free, but an on switch adds its channel and source capacitance through Ron, so the
capacitance grows as branches turn on. The array puts the switch on the node side, and the
level-dependent capacitance is carried in the law.

Predistortion
-------------

Why. PD3 and the PA compress slightly, and more so at the higher levels, so that equal ratios at
the attenuator node come out smaller at the driver's output. The factors p_N put that spread into
the array's targets at the node, A_N/A_1 = sqrt(N) p_N. They were set twice, each time from the
driver's levels bench at tt (whole-driver runs).

First factors. With the undistorted array of the earlier node (Y_dev = 7.65 mS + j w 52.8 fF,
before the wire loads; the array sized for p_N = 1), the levels bench read the output ratios
A_N/A_1 = 1.38506, 1.67101, 1.90743, 2.11333, 2.29823, 2.46532 for N = 2..7: -2.06, -3.52, -4.63,
-5.49, -6.18 and -6.82 % against sqrt(N). Each first factor is sqrt(N) over that ratio, to four
places (p_6 is 1.0657 where sqrt(6)/2.29823 rounds to 1.0658; the difference is 0.011 %). With the
array sized for them, the levels bench read the worst untrimmed output ratio error as 0.26 %
before the gain changes in PD1, the PA and the bias, and 0.12 % after them (signoff run of
2026-12-20, schematic).

Correction. The wire loads were then added (8 fF on each of the L1, attenuator and L3 nodes, 10 fF
at the PA's collector and at its output), L1 and L3 retuned (1.025 and 0.4962 nH), the node run
repeated (the Y_dev of "The node") and the array resized for it with the first factors
(first-factor array of the present node: L2 = 0.48991 nH, design-mode run). On it the levels
bench read A_N/A_1 = 1.41915, 1.74423, 2.02252, 2.27026, 2.49329, 2.70142 for N = 2..7: +0.35,
+0.70, +1.13, +1.53, +1.79 and +2.10 % against sqrt(N), so the output now compresses less than
the first factors assumed. Each factor was multiplied by sqrt(N) over that ratio and rounded to
five places (p_5 is 1.04217 where the product rounds to 1.04216; the difference is 0.001 %):

===========================  =======  =======  =======  =======  =======  =======
N                            2        3        4        5        6        7
===========================  =======  =======  =======  =======  =======  =======
first factors                1.0210   1.0365   1.0485   1.0581   1.0657   1.0732
levels bench on them (%)     +0.35    +0.70    +1.13    +1.53    +1.79    +2.10
p_N (design run)             1.01745  1.02926  1.03683  1.04217  1.04698  1.05108
===========================  =======  =======  =======  =======  =======  =======

The trim LSB stays 2.15 % of each level's own amplitude at code 7 at the node. The design run
carries these factors. Against the undistorted array of the same node (design-mode run) it asks
for more spread (level 1 8.88 dB below level 7 at the node, against 8.45 dB), hence larger branch
conductances (s1 16.1 mS against 14.5 mS), more switch fingers (1056 against 984) and more off
capacitance, so a smaller L2 (0.49822 nH against 0.51721 nH) and a node of 83.1 ohm at level 7
(against 84.0 ohm). Against the first-factor array of the same node it asks for less (9.06 dB,
s1 16.7 mS, 1091 fingers, L2 0.48991 nH, 82.6 ohm there; design-mode run).

What it gives at the output is not known here: the levels bench has not been run on the array of
the design run. The correction was made once, at tt; how the compression moves at the other
corners is not predistorted and is left to the trim.

Element sizes
-------------

Design run, 27 C, 1.2 V. G is Re(dY_e) at 16.8 GHz; R_n7 = 83.1 ohm; R_tot is the DC resistance
(switch + rppd + rhigh). ``TC res`` is the element's TC left over against rppd body, in ppm/K.
Driver classes a-e are the line drivers in the cell.

=======  ======  ======  ======  ===  =====  ======  =============  ===========  ======  ===
element  G (mS)  G R_n7  R_tot   ng   Ron    share   rppd w x l     rhigh w x l  TC res  drv
=======  ======  ======  ======  ===  =====  ======  =============  ===========  ======  ===
s1       16.085  1.3359  76.3    383  7.6    10.0 %  5.36 x 1.15    --           0       e
s2       4.216   0.3501  286.7   102  28.6   10.0 %  1.41 x 1.14    --           -3      d
s3       2.499   0.2076  486.6   60   48.7   10.0 %  0.83 x 1.145   --           -2      c
s4       1.680   0.1396  712.8   42   69.5   9.8 %   0.57 x 1.165   --           -6      c
s5       1.250   0.1038  941.5   32   91.2   9.7 %   0.505 x 1.415  --           21      c
s6       0.976   0.0811  1180.0  25   116.8  9.9 %   0.52 x 1.9     --           63      c
t2_0     0.591   0.0490  1770.0  7    417.1  23.6 %  0.5 x 1.86     3.195 x 0.5  1       a
t2_1     1.181   0.0981  894.6   14   208.5  23.3 %  0.515 x 1.115  --           280     b
t2_2     2.363   0.1962  447.8   27   108.1  24.1 %  0.6 x 0.525    --           173     c
t2_3     4.724   0.3923  227.8   52   56.1   24.6 %  1.18 x 0.515   --           183     c
t3_0     0.465   0.0386  2257.1  6    486.6  21.6 %  0.505 x 2.6    2.655 x 0.5  1       a
t3_1     0.929   0.0772  1129.1  11   265.4  23.5 %  0.5 x 1.425    --           315     b
t3_2     1.858   0.1543  572.6   21   139.0  24.3 %  0.51 x 0.595   --           199     b
t3_3     3.717   0.3087  287.7   41   71.2   24.8 %  0.94 x 0.52    --           187     c
t4_0     0.396   0.0329  2638.0  5    583.9  22.1 %  0.52 x 3.105   2.155 x 0.5  3       a
t4_1     0.792   0.0658  1316.3  9    324.4  24.6 %  0.515 x 1.735  --           361     b
t4_2     1.582   0.1314  670.4   18   162.2  24.2 %  0.5 x 0.725    --           233     b
t4_3     3.169   0.2632  335.9   35   83.4   24.8 %  0.805 x 0.52   --           188     c
t5_0     0.350   0.0291  2960.7  4    729.9  24.7 %  0.515 x 3.195  1.685 x 0.5  3       a
t5_1     0.701   0.0582  1492.2  8    364.9  24.5 %  0.505 x 1.515  3.77 x 0.5   2       a
t5_2     1.401   0.1164  754.5   16   182.5  24.2 %  0.52 x 0.895   --           267     b
t5_3     2.803   0.2328  378.2   31   94.2   24.9 %  0.71 x 0.515   --           188     c
t6_0     0.318   0.0264  3285.6  4    729.9  22.2 %  0.505 x 3.775  1.685 x 0.5  1       a
t6_1     0.635   0.0528  1655.9  8    364.9  22.0 %  0.5 x 1.82     3.77 x 0.5   1       a
t6_2     1.271   0.1055  832.6   15   194.6  23.4 %  0.52 x 1.03    --           270     b
t6_3     2.541   0.2110  417.4   29   100.7  24.1 %  0.64 x 0.52    --           171     c
t7_0     0.293   0.0243  3587.3  4    729.9  20.3 %  0.52 x 4.51    1.685 x 0.5  2       a
t7_1     0.585   0.0486  1787.1  7    417.1  23.3 %  0.505 x 1.915  3.195 x 0.5  2       a
t7_2     1.170   0.0972  903.7   14   208.5  23.1 %  0.51 x 1.12    --           275     b
t7_3     2.341   0.1944  450.5   26   112.3  24.9 %  0.595 x 0.515  --           188     c
=======  ======  ======  ======  ===  =====  ======  =============  ===========  ======  ===

Sizes in micrometres; 1056 unit fingers in all (495 in the array sized for a 200 ohm node). The
real admittance of an on element at 16.8 GHz is above its DC conductance (s1: 16.1 mS against
1/76.3 ohm = 13.1 mS), because the source node's capacitance sits across R_seg; the sizing works
on the simulated admittance, never on 1/R_tot.

Temperature coefficient. The kit's unit finger has Ron = 2920 ohm at 27 C, 1.2 V (2772 at 0 C,
3298 at 85 C: +2121 ppm/K; 3142 at 1.14 V, 2741 at 1.26 V); rppd body +182 ppm/K, its contact
heads (70 ohm um in all) -950 ppm/K; rhigh -2235 ppm/K (design run). The switch's excess TC is
cancelled by negative-TC material: in s1..s4 by the rppd heads alone, choosing the rppd's width
(5.36 um down to 0.57 um); in bit 0 of every level and bit 1 of levels 5..7 by an rhigh share.
The shortest drawable rhigh is about 210 ohm (4 um wide, 0.5 um long), more than s5, s6 and the
larger trim bits need, so they keep 21 and 63 ppm/K (s5, s6) and 171-361 ppm/K (the other trim
bits, on a narrow rppd; in bit 3 the rppd is widened to reach its least length, which gives up
some of its heads' help).

Off capacitance against the tank
--------------------------------

=======================================================  ========  ======
quantity                                                 value     run
=======================================================  ========  ======
tank capacitance at level 7 (node 52.4 fF + array)       178.9 fF  design
loaded Q at level 7                                      1.57      design
plan's tank: Q 3 at R_n7 = 83.1 ohm                      342.2 fF  design
switch off capacitance at level 7 (1056 fingers)         111.4 fF  design
the same as a share of the plan's Q-3 tank               32.6 %    design
the same as a share of the real tank                     62.3 %    design
all off capacitance at ``att`` (wire loads, hold R)      122.6 fF  bench
level-dependent part: level 1 against level 7            +95.1 fF  bench
level 2 against level 7                                  +46.9 fF  bench
level 3 against level 7                                  +27.1 fF  bench
level 4 against level 7                                  +17.4 fF  bench
level 5 against level 7                                  +10.0 fF  bench
level 6 against level 7                                  +4.6 fF   bench
=======================================================  ========  ======

The plan's rule "total off capacitance at most 25 % of the tank's" is **not met**: the switches
alone are 32.6 % of the plan's Q-3 tank (35.8 % with the wire loads and Catt's bottom plate), and
62.3 % of the tank that is really there, whose own capacitance is only the node's 52.4 fF. The
rule cannot be met with the plan's Ron shares: the kit's Ron x Coff is 0.32 ps, so the off
capacitance scales with the node's conductance, and the node without the array (104.2 ohm) is 1.9
times as conductive as the plan's 200 ohm; the predistortion adds to it (more spread, more
fingers). The loaded Q at level 7 is 1.57 (plan: at most 3). The level-dependent part, +95.1 fF
at level 1, is inside the law and is what the ratios are solved with; its drift over temperature
and supply is in the drift figures below.

Comparison with the AC bench
----------------------------

Bench run (node stand-in: 124.642 ohm, 52.43 fF and L2 = 0.49822 nH as ind_q12; the stand-in's
susceptance at level 7 is 0.0001 mS, its resistance 83.05 ohm, its loaded Q 1.568), and the law
evaluated with the bench's own admittances and its L2 (law run on the bench output). Target is
sqrt(N) p_N; both errors are against it:

===  ===========  ========  =======  ========  ===============  ==========
N    A_N/A_1      sqrt(N)   p_N      target    bench error (%)  law (%)
===  ===========  ========  =======  ========  ===============  ==========
1    1.00000      1.00000   1.00000  1.00000   0.000            0.000
2    1.43899      1.41421   1.01745  1.43889   +0.007           +0.007
3    1.78283      1.73205   1.02926  1.78273   +0.006           +0.006
4    2.07398      2.00000   1.03683  2.07366   +0.016           +0.016
5    2.33046      2.23607   1.04217  2.33036   +0.004           +0.004
6    2.56458      2.44949   1.04698  2.56457   +0.001           +0.001
7    2.78101      2.64575   1.05108  2.78090   +0.004           +0.004
===  ===========  ========  =======  ========  ===============  ==========

The law and the stand-in agree to better than 0.0001 %; the L2 that the law tunes with the
bench's admittances is the bench's to 0.0005 %. The bench mode fails when the two disagree by
more than 0.05 %, when the bench's L2 is more than 0.1 % off the law's tuning, when the array
misses its targets by more than 0.05 %, and when it is not given the predistortion that the bench
states (``pre_lN``). Trim LSB at code 7 (law on the bench's admittances): lsb2..lsb7 = 2.150,
2.151, 2.158, 2.151, 2.148, 2.153 %. Trim range at code 0 and 15: level 2 +18.12 / -14.74 %
(bench), the other levels +17.65..+17.88 / -14.65..-14.66 % (law). Level 1 is 8.88 dB below
level 7 at the node (20 log (sqrt 7 x 1.05108)); the 8.45 dB of the plan is an output figure (see
"Predistortion").

Array at level 7 (bench run): -3.04 dB against the node without the array and with an L2 tuned to
the node alone (117.9 ohm); -1.97 dB against the node without the array but with the same L2
(104.2 ohm), i.e. the array's own loss, of which the seven trim LSB on at code 7 are -1.42 dB by
the plan. The plan's budget of -2 dB is met by the array's own loss, with 0.03 dB to spare, but
not once the loss of the larger L2 that the array's capacitance needs is charged to the array
(-1.07 dB more).

Admittance into ``att`` (bench run, mS, real / imaginary): code 0 and 1: 22.349 / 23.385;
2: 13.139 / 18.304; 3: 8.967 / 16.206; 4: 6.444 / 15.186; 5: 4.733 / 14.407; 6: 3.451 / 13.831;
7: 2.444 / 13.349; level 2 at trim 0: 9.705 / 17.293, at trim 15: 17.015 / 19.403.

Drift after a trim at 27 C, 1.2 V
---------------------------------

Design run: every element re-simulated at the temperature and supply, Y_dev at the same end from
the node run (the temperature and supply offsets added at the combined ends), L2 as tuned at 27 C,
1.2 V; largest change of A_N/A_1 over N = 2..7 at trim code 7. In brackets, the array alone (Y_dev
held at its 27 C, 1.2 V value):

=========  ===============  ===============  ===============
vdd \\ T    0 C              27 C             85 C
=========  ===============  ===============  ===============
1.14 V     0.370 % (0.276)  0.555 % (0.569)  1.141 % (1.292)
1.20 V     0.187 % (0.296)  --               0.590 % (0.731)
1.26 V     0.652 % (0.763)  0.468 % (0.470)  0.118 % (0.259)
=========  ===============  ===============  ===============

Against the plan's budgets: temperature 0.59 % (at most 2 %), supply 0.56 % (at most 0.75 %),
both ends together at most 1.14 % (85 C, 1.14 V). At every end but one (0 C, 1.14 V) the node's
own drift partly cancels the array's: the elements drift like rppd body, the node's resistance by
+81 ppm/K, and L2's loss not at all. PD3's and the PA's drift are not in these figures.

Sensitivity to the node
-----------------------

The node is an interface figure (law run on the bench output, the array as it is, errors against
sqrt(N) p_N). Y_dev's conductance 10 % low / high, L2 retuned: worst untrimmed ratio error +4.70 /
-4.10 %; 20 % low / high: +10.12 / -7.71 %, inside the trim range (at least +17.65 / -14.65 %
on every level). Y_dev's capacitance 10 fF low / high with L2 held (detuning): -1.27 / +0.61 %.
The array must be resized (``--write``, with the predistortion) when the node run changes; L2 must
follow the law's ``l2_nh``.

Process corners, untrimmed (corner runs, node stand-in and L2 as at tt, errors against
sqrt(N) p_N): worst A_N/A_1 error -4.15 % at slow (level 7), +2.71 % at fast (level 7); level-7
loss -2.90 / -3.16 dB against the node without the array (-1.83 / -2.09 dB the array's own, so
the -2 dB budget is missed by 0.09 dB at fast); the stand-in's susceptance at level 7 is
+0.19 mS at slow and -0.15 mS at fast (the array's capacitance moves with the corner, L2 does
not). Level 2's trim range at the corner is +16.98 / -14.10 % (slow) and +18.65 / -14.93 %
(fast), which covers the ratio errors; the bench prints no other level's range at the corners.
The node's own corner values and the corner dependence of PD3's and the PA's compression are not
known here, so these are the array's part only.

The level-0 switch
------------------

Bench run: the on shunt ``|Ron + 1/(j w C)|`` = 8.03 ohm at tt (10.23 ohm at the slow corner,
7.49 ohm at the fast corner, corner runs; limit 11 ohm); off, it leaves 54.4 fF on PD2's input
node (43 fF of switch drain and the 14 fF estimated bottom plate of COFF through 3 pF), which
PD2's input tank must absorb. The level-0 switch is not resized here; its node stand-in in the
edges bench is still 200 ohm with a Q-12 inductor of 0.632 nH.

Line drivers
------------

Five classes by finger count: a up to 8, b up to 24, c up to 80 (s3..s6 among them), d up to 160
(s2, 102 fingers), e up to 400 (s1, 383 fingers, about 123 fF with its line when on: 0.26 fF a
finger and 23 fF of estimated line, a hand estimate; the sizes of off_sw's driver). Edges runs,
10-90 % of vdd at the gate:

==========================================  ==============  ===============
figure                                      tt              slow
==========================================  ==============  ===============
s1 alone, rise / fall                       52.1 / 48.2 ps  67.2 / 63.1 ps
off_sw, rise / fall                         49.3 / 44.4 ps  63.6 / 58.2 ps
all 30 lines at once: slowest rise          52.7 ps (s1)    67.6 ps (s1)
all 30 lines at once: slowest fall          49.3 ps (s1)    67.4 ps (t6_1)
all 30 lines at once: line to gate delays   67.7-87.0 ps    92.2-119.9 ps
idle supply, array: lines low / t1 high     7.6 / 7.6 nA    7.9 / 7.3 nA
idle supply, array: all 30 lines high       6.2 nA          4.8 nA
idle supply, off_sw: low / high             1.5 / 1.4 nA    1.6 / 1.0 nA
kick at ``att``: s1 alone                   35 mV           20 mV
kick at ``att``: all 30 lines together      69 mV           35 mV
kick at PD2's input: off_sw                 34 mV           14 mV
==========================================  ==============  ===============

Every edge is within the 80 ps budget at tt and at the slow corner. Class e puts 11 um of gate on
the decoder's t1 line (the other classes at most 5.5 um), as off_sw's driver does on t0.

Plan rules met and not met
--------------------------

===================================================  ==========================  ======
rule (architecture, "The attenuator", "Budgets")     here                        met
===================================================  ==========================  ======
R_n 150..250 ohm (de-Q rppd at PD3's input)          83.1 ohm at level 7         no
loaded Q <= 3                                        1.57 at level 7             yes
branch: rppd in series with its switch, Ron <= 10 %  9.7-10.0 %                  yes
trim bits: Ron about 25 %                            20.3-24.9 %                 yes
branch TC matched (rhigh share where it fits)        s1-s4 within 6 ppm/K, s5    partly
                                                     21, s6 63; other trims
                                                     171-361
total off capacitance <= 25 % of the tank's          32.6 % (plan's Q-3 tank),   no
                                                     62.3 % (real tank)
Catt >= 2 pF, abs(X) <= 5 ohm                        2.17 pF, 4.4 ohm            yes
one instance per element, ng unit fingers            yes                         yes
array -2 dB at level 7 (mid trim)                    -1.97 dB own loss at tt     partly
                                                     (-2.09 dB at fast);
                                                     -3.04 dB with L2's extra
level 1 8.45 dB below level 7                        8.88 dB at the node         not run
                                                     (predistorted); at the
                                                     output not run on this
                                                     array
trim LSB 2.15 %, range -14.7 / +17.7 %               2.15-2.16 %,                yes
                                                     -14.65..-14.74 /
                                                     +17.65..+18.12
line edges <= 80 ps                                  53 ps tt, 68 ps slow        yes
temperature drift <= 2 %, supply <= 0.75 %           0.59 %, 0.56 %              yes
===================================================  ==========================  ======

Not run
-------

Mismatch of the array (no Monte Carlo run here), the drawn and extracted array, the array of the
design run inside the driver's levels, walk, trim, quiet and stab benches (the levels figures
above are quoted from earlier arrays, not repeated), the node's own values at the process corners,
the corrected predistortion factors checked at the output, the factors measured at the other
corners, the power-up of the array node (Catt with the 30 kohm hold resistor, 65 ns), and the
level-0 switch on the present node values.
