Level law of the attenuator array
=================================

The attenuator array (``att_array``) hangs on the attenuator node (PD2's collector, PD3's input)
through Catt; the level-0 switch (``off_sw``) shunts PD2's input. This note writes the law that
sets the array's element sizes, gives the numbers it produces, and compares them with the AC
bench. Every figure below names the run that made it:

* **node run**: a simulation of the driver's chain (PD2 and PD3 with their bias) at 27 C, 1.2 V,
  typical, with the load inductor L2 replaced by an ideal 1 uH feed and the array removed; the
  same at 0 and 85 C and at 1.14 and 1.26 V. It gives the node's own admittance Y_dev (below).
  It is not one of the project's benches;
* **design run**: ``python3 design/level_law.py --write --predistort
  2=1.0210,3=1.0365,4=1.0485,5=1.0581,6=1.0657,7=1.0732`` (kit characterisation, placement,
  sizing, drift, and the generated section of the cell; ngspice at tt, one thread, 22 s of CPU).
  This is the command that wrote the array in ``cells/att_array.sp``; run again, it writes the
  same generated section byte for byte;
* **bench run**: ``benches/array_ac.sp`` at tt, 1.2 V, 27 C (5 s of CPU), and
  ``python3 design/level_law.py --bench LOG --predistort`` with the design run's factors on its
  output (**law run on the bench output**);
* **edges runs**: ``benches/array_edges.sp`` at tt (1.2 V, 27 C) and at the slow corner (ss,
  res/cap/hbt wcs, 1.14 V, 85 C), 16-18 s of CPU each;
* **corner runs**: ``benches/array_ac.sp`` at the slow corner (as above) and the fast corner (ff,
  bcs, 1.26 V, 0 C), node stand-in unchanged (its corner values are not known). The bench,
  edges and corner runs put the kit's model libraries at the corner, the cells
  (``cells/att_array.sp``, ``cells/off_sw.sp``, ``models/ind_q12.lib``) and the supply
  parameters ahead of the bench in a scratch copy, which is not kept in the project;
* **whole-driver runs**: the driver's levels bench (``benches/levels.sp``) at tt: with the
  undistorted array (it measured the predistortion factors); with this array before later gain
  changes in PD1, the PA and the bias; and with this array after them, the **signoff run of
  2026-12-20, schematic**. They are quoted here, not repeated.

The node
--------

The node run gives, at 16.8 GHz::

    Y_dev = 7.65 mS + j w 52.8 fF      (130.7 ohm in parallel with 52.8 fF)

with PD2's 1 kohm de-Q rppd included. It moves by under 1 % over temperature and supply (0 C:
7.69 mS, 52.6 fF; 85 C: 7.58 mS, 53.3 fF; 1.14 V: 7.65 mS, 53.3 fF; 1.26 V: 7.65 mS, 52.5 fF),
so the node's own resistance drifts by +170 ppm/K, close to rppd body's +182 ppm/K. The load
inductor L2 (the project's inductor model: L in series with R = w0 L / 12, the same R at DC) runs
from the node to vcc, and the law chooses it so that the node's susceptance is zero at level 7,
mid trim (trim code 7 on every level), with the array in place::

    Y_node = Y_dev + 1 / (j w0 L2 + w0 L2 / 12)

Design run: **L2 = 0.50373 nH** (642.5 ohm of parallel loss at 16.8 GHz); the driver's L2
(``l2_nh`` in ``cells/ammlevelpa_rf.sp``) is this value. The node's resistance is then 86.5 ohm at
level 7 (Y_dev, L2's loss and the array's own loss with seven trim LSB on), 108.6 ohm without the
array but with the same L2, and 123.2 ohm without the array and with an L2 tuned to the node
alone. The capacitance that L2 resonates at level 7 is 176.9 fF (52.8 fF of the node, 124.1 fF of
the array through Catt), a loaded Q of 1.62.

**Plan deviation.** The architecture ("The attenuator") asks for a de-Q rppd that sets the node to
R_n = 150..250 ohm. This chain does not reach that window: the node's own resistance is 130.7 ohm
before any tank or array loss, 86.5 ohm at level 7. The cause is the HBTs' Cbc feedback, which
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
  resistance drifts by +170 ppm/K (node run), L2's loss resistance not at all (its model has no
  temperature coefficient).

The sizing solves, in order: the level-7 LSB (from the 2.15 % condition, with L2 retuned as the
level-7 trim changes), then for N = 6..2 the branch s_N and the LSB of level N together
(A_N = A_1 sqrt(N) p_N and the 2.15 % step), then s1 (A_1 = A_7 / (sqrt(7) p_7)). Only the real
parts are solved for; the imaginary parts are the simulated ones. Each element is then simulated
again with its drawn resistors, its switch and its line driver, and the resistances are corrected
until every element's real admittance is within 0.01 % of its target (design run: four counts of
the fingers, then snapped to the 5 nm grid, which leaves at most 0.089 %, on t4_2 by the law run
on the bench output).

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
plan's starting numbers; the sizing starts from them on a first guess of 111 ohm for the node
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

On the ground side the off capacitance behind R_seg is lossy: the 635 branch fingers, all off at
level 7, would add about 2.0 mS, 22 % of the node's 9.2 mS (Y_dev and L2), about 1.4 dB more loss
at level 7 (hand estimate from these figures). On the node side the off switch is nearly
loss-free, but an on switch adds its channel and source capacitance through Ron, so the
capacitance grows as branches turn on. The array puts the switch on the node side, and the
level-dependent capacitance is carried in the law.

Predistortion
-------------

Why. PD3 and the PA compress slightly, and more so at the higher levels, so that equal ratios at
the attenuator node come out smaller at the driver's output. The driver's levels bench at tt
(whole-driver run with the undistorted array, that is, the array sized for p_N = 1) read the
output ratios A_N/A_1 = 1.38506, 1.67101, 1.90743, 2.11333, 2.29823, 2.46532 for N = 2..7:
-2.06, -3.52, -4.63, -5.49, -6.18 and -6.82 % against sqrt(N).

How. Each factor is sqrt(N) over that measured ratio, to four places, and the law's targets at
the node become A_N/A_1 = sqrt(N) p_N:

===  ======  ======  ======  ======  ======  ======
N    2       3       4       5       6       7
===  ======  ======  ======  ======  ======  ======
p_N  1.0210  1.0365  1.0485  1.0581  1.0657  1.0732
===  ======  ======  ======  ======  ======  ======

(p_6 is 1.0657 where sqrt(6)/2.29823 rounds to 1.0658; the difference is 0.011 %.) The trim LSB
stays 2.15 % of each level's own amplitude at code 7 at the node. The design run carries these
factors; the array it writes asks for more spread than the undistorted one (level 1 9.06 dB below
level 7 at the node, against 8.45 dB), hence larger branch conductances (s1 15.8 mS against
13.7 mS), more switch fingers (1031 against 938) and more off capacitance, so a smaller L2
(0.50373 nH against 0.5286 nH) and a node of 86.5 ohm at level 7 (against 87.9 ohm). The figures
of the undistorted array are those of ``python3 design/level_law.py`` without ``--predistort``
(design mode, nothing written), the array that the first whole-driver run measured.

What it gave. With this array, the driver's levels bench at tt read the worst untrimmed output
ratio error as 0.26 % (whole-driver run before the later gain changes), and 0.12 % after the gain
changes in PD1, the PA and the bias (signoff run of 2026-12-20, schematic). The factors were
measured once, at tt, before those gain changes, and were not measured again; how the compression
moves at the other corners is not predistorted and is left to the trim.

Element sizes
-------------

Design run, 27 C, 1.2 V. G is Re(dY_e) at 16.8 GHz; R_n7 = 86.5 ohm; R_tot is the DC resistance
(switch + rppd + rhigh). ``TC res`` is the element's TC left over against rppd body, in ppm/K.
Driver classes a-e are the line drivers in the cell.

=======  ======  ======  ======  ===  =====  ======  =============  ===========  ======  ===
element  G (mS)  G R_n7  R_tot   ng   Ron    share   rppd w x l     rhigh w x l  TC res  drv
=======  ======  ======  ======  ===  =====  ======  =============  ===========  ======  ===
s1       15.771  1.3645  77.9    375  7.8    10.0 %  5.255 x 1.15   --           0       e
s2       4.163   0.3602  291.2   102  28.6   9.8 %   1.45 x 1.205   --           3       d
s3       2.484   0.2149  490.3   60   48.7   9.9 %   0.82 x 1.14    --           -5      c
s4       1.676   0.1450  715.1   42   69.5   9.7 %   0.61 x 1.27    --           7       c
s5       1.234   0.1068  946.9   31   94.2   9.9 %   0.505 x 1.42   --           27      c
s6       0.973   0.0842  1184.9  25   116.8  9.9 %   0.52 x 1.91    --           62      c
t2_0     0.575   0.0497  1821.4  7    417.1  22.9 %  0.51 x 2.005   3.195 x 0.5  2       a
t2_1     1.150   0.0995  913.9   13   224.6  24.6 %  0.52 x 1.135   --           310     b
t2_2     2.300   0.1990  459.2   26   112.3  24.5 %  0.58 x 0.515   --           176     c
t2_3     4.595   0.3976  233.7   50   58.4   25.0 %  1.155 x 0.515  --           191     c
t3_0     0.451   0.0390  2330.4  6    486.6  20.9 %  0.51 x 2.775   2.655 x 0.5  2       a
t3_1     0.902   0.0780  1165.9  11   265.4  22.8 %  0.505 x 1.515  --           307     b
t3_2     1.804   0.1561  588.1   20   146.0  24.8 %  0.5 x 0.595    --           212     b
t3_3     3.607   0.3121  296.4   40   73.0   24.6 %  0.905 x 0.515  --           182     c
t4_0     0.383   0.0331  2736.3  5    583.9  21.3 %  0.505 x 3.205  2.155 x 0.5  1       a
t4_1     0.765   0.0662  1365.6  9    324.4  23.8 %  0.52 x 1.855   --           349     b
t4_2     1.531   0.1325  690.1   17   171.7  24.9 %  0.5 x 0.745    --           253     b
t4_3     3.057   0.2645  348.0   34   85.9   24.7 %  0.78 x 0.525   --           186     c
t5_0     0.337   0.0292  3083.9  4    729.9  23.7 %  0.52 x 3.48    1.685 x 0.5  3       a
t5_1     0.674   0.0583  1554.0  8    364.9  23.5 %  0.515 x 1.675  3.77 x 0.5   4       a
t5_2     1.348   0.1167  781.3   15   194.6  24.9 %  0.52 x 0.925   --           288     b
t5_3     2.695   0.2332  393.2   30   97.3   24.7 %  0.69 x 0.525   --           188     c
t6_0     0.305   0.0264  3430.4  4    729.9  21.3 %  0.51 x 4.105   1.685 x 0.5  2       a
t6_1     0.610   0.0528  1709.6  7    417.1  24.4 %  0.52 x 1.82    3.195 x 0.5  4       a
t6_2     1.220   0.1055  864.0   14   208.5  24.1 %  0.5 x 1.015    --           284     b
t6_3     2.441   0.2112  432.4   27   108.1  25.0 %  0.625 x 0.52   --           192     c
t7_0     0.280   0.0242  3758.3  4    729.9  19.4 %  0.505 x 4.715  1.685 x 0.5  1       a
t7_1     0.561   0.0485  1870.8  7    417.1  22.3 %  0.52 x 2.15    3.195 x 0.5  4       a
t7_2     1.121   0.0970  939.0   13   224.6  23.9 %  0.505 x 1.145  --           297     b
t7_3     2.241   0.1939  470.2   25   116.8  24.8 %  0.58 x 0.53    --           191     c
=======  ======  ======  ======  ===  =====  ======  =============  ===========  ======  ===

Sizes in micrometres; 1031 unit fingers in all (495 in the array sized for a 200 ohm node). The
real admittance of an on element at 16.8 GHz is above its DC conductance (s1: 15.8 mS against
1/77.9 ohm = 12.8 mS), because the source node's capacitance sits across R_seg; the sizing works
on the simulated admittance, never on 1/R_tot.

Temperature coefficient. The kit's unit finger has Ron = 2920 ohm at 27 C, 1.2 V (2772 at 0 C,
3298 at 85 C: +2121 ppm/K; 3142 at 1.14 V, 2741 at 1.26 V); rppd body +182 ppm/K, its contact
heads (70 ohm um in all) -950 ppm/K; rhigh -2235 ppm/K (design run). The switch's excess TC is
cancelled by negative-TC material: in s1..s4 by the rppd heads alone, choosing the rppd's width
(5.255 um down to 0.61 um); in bit 0 of every level and bit 1 of levels 5..7 by an rhigh share.
The shortest drawable rhigh is about 210 ohm (4 um wide, 0.5 um long), more than s5, s6 and the
larger trim bits need, so they keep 27 and 62 ppm/K (s5, s6) and 176-349 ppm/K (the other trim
bits, on a narrow rppd; in bit 3 the rppd is widened to reach its least length, which gives up
some of its heads' help).

Off capacitance against the tank
--------------------------------

=======================================================  ========  ======
quantity                                                 value     run
=======================================================  ========  ======
tank capacitance at level 7 (node 52.8 fF + array)       176.9 fF  design
loaded Q at level 7                                      1.62      design
plan's tank: Q 3 at R_n7 = 86.5 ohm                      328.5 fF  design
switch off capacitance at level 7 (1031 fingers)         108.9 fF  design
the same as a share of the plan's Q-3 tank               33.2 %    design
the same as a share of the real tank                     61.6 %    design
all off capacitance at ``att`` (wire loads, hold R)      120.4 fF  bench
level-dependent part: level 1 against level 7            +94.3 fF  bench
level 2 against level 7                                  +46.6 fF  bench
level 3 against level 7                                  +27.0 fF  bench
level 4 against level 7                                  +17.3 fF  bench
level 5 against level 7                                  +9.9 fF   bench
level 6 against level 7                                  +4.4 fF   bench
=======================================================  ========  ======

The plan's rule "total off capacitance at most 25 % of the tank's" is **not met**: the switches
alone are 33.2 % of the plan's Q-3 tank (36.6 % with the wire loads and Catt's bottom plate), and
61.6 % of the tank that is really there, whose own capacitance is only the node's 52.8 fF. The
rule cannot be met with the plan's Ron shares: the kit's Ron x Coff is 0.32 ps, so the off
capacitance scales with the node's conductance, and the node without the array (108.6 ohm) is 1.8
times as conductive as the plan's 200 ohm; the predistortion adds to it (more spread, more
fingers). The loaded Q at level 7 is 1.62 (plan: at most 3). The level-dependent part, +94.3 fF
at level 1, is inside the law and is what the ratios are solved with; its drift over temperature
and supply is in the drift figures below.

Comparison with the AC bench
----------------------------

Bench run (node stand-in: 130.719 ohm, 52.8 fF and L2 = 0.50373 nH as ind_q12; the stand-in's
susceptance at level 7 is 0.00001 mS, its resistance 86.52 ohm, its loaded Q 1.616), and the law
evaluated with the bench's own admittances and its L2 (law run on the bench output). Target is
sqrt(N) p_N; both errors are against it:

===  ===========  ========  ======  ========  ===============  ==========
N    A_N/A_1      sqrt(N)   p_N     target    bench error (%)  law (%)
===  ===========  ========  ======  ========  ===============  ==========
1    1.00000      1.00000   1.0000  1.00000   0.000            0.000
2    1.44383      1.41421   1.0210  1.44391   -0.006           -0.006
3    1.79506      1.73205   1.0365  1.79527   -0.012           -0.012
4    2.09664      2.00000   1.0485  2.09700   -0.017           -0.017
5    2.36579      2.23607   1.0581  2.36598   -0.008           -0.008
6    2.61010      2.44949   1.0657  2.61042   -0.012           -0.012
7    2.83910      2.64575   1.0732  2.83942   -0.011           -0.011
===  ===========  ========  ======  ========  ===============  ==========

The law and the stand-in agree to better than 0.0001 %; the L2 that the law tunes with the
bench's admittances is the bench's to 0.0001 %. The bench mode fails when the two disagree by
more than 0.05 %, when the bench's L2 is more than 0.1 % off the law's tuning, when the array
misses its targets by more than 0.05 %, and when it is not given the predistortion that the bench
states (``pre_lN``). Trim LSB at code 7 (law on the bench's admittances): lsb2..lsb7 = 2.144,
2.149, 2.140, 2.144, 2.154, 2.146 %. Trim range at code 0 and 15: level 2 +18.10 / -14.73 %
(bench), the other levels +17.65..+17.89 / -14.64..-14.66 % (law). Level 1 is 9.06 dB below
level 7 at the node (20 log (sqrt 7 x 1.0732)); the 8.45 dB of the plan is an output figure (see
"Predistortion").

Array at level 7 (bench run): -3.07 dB against the node without the array and with an L2 tuned to
the node alone (123.2 ohm); -1.98 dB against the node without the array but with the same L2
(108.6 ohm), i.e. the array's own loss, of which the seven trim LSB on at code 7 are -1.42 dB by
the plan. The plan's budget of -2 dB is met by the array's own loss, with 0.02 dB to spare, but
not once the loss of the larger L2 that the array's capacitance needs is charged to the array
(-1.10 dB more).

Admittance into ``att`` (bench run, mS, real / imaginary): code 0 and 1: 22.062 / 23.058;
2: 12.981 / 18.026; 3: 8.851 / 15.950; 4: 6.338 / 14.925; 5: 4.625 / 14.146; 6: 3.357 / 13.571;
7: 2.352 / 13.104; level 2 at trim 0: 9.628 / 17.051, at trim 15: 16.764 / 19.090.

Drift after a trim at 27 C, 1.2 V
---------------------------------

Design run: every element re-simulated at the temperature and supply, Y_dev at the same end from
the node run (the temperature and supply offsets added at the combined ends), L2 as tuned at 27 C,
1.2 V; largest change of A_N/A_1 over N = 2..7 at trim code 7. In brackets, the array alone (Y_dev
held at its 27 C, 1.2 V value):

=========  ===============  ===============  ===============
vdd \\ T    0 C              27 C             85 C
=========  ===============  ===============  ===============
1.14 V     0.480 % (0.282)  0.528 % (0.577)  0.820 % (1.308)
1.20 V     0.051 % (0.297)  --               0.292 % (0.738)
1.26 V     0.487 % (0.770)  0.446 % (0.475)  0.163 % (0.259)
=========  ===============  ===============  ===============

Against the plan's budgets: temperature 0.29 % (at most 2 %), supply 0.53 % (at most 0.75 %),
both ends together at most 0.82 %. The node's own drift partly cancels the array's: the elements
drift like rppd body, the node's resistance by +170 ppm/K, and L2's loss not at all. PD3's and the
PA's drift are not in these figures.

Sensitivity to the node
-----------------------

The node is an interface figure (law run on the bench output, the array as it is, errors against
sqrt(N) p_N). Y_dev's conductance 10 % low / high, L2 retuned: worst untrimmed ratio error +4.70 /
-4.13 %; 20 % low / high: +10.14 / -7.77 %, inside the trim range (at least +17.65 / -14.64 %
on every level). Y_dev's capacitance 10 fF low / high with L2 held (detuning): -1.35 / +0.59 %.
The array must be resized (``--write``, with the predistortion) when the node run changes; L2 must
follow the law's ``l2_nh``.

Process corners, untrimmed (corner runs, node stand-in and L2 as at tt, errors against
sqrt(N) p_N): worst A_N/A_1 error -4.22 % at slow (level 7), +2.73 % at fast (level 7); level-7
loss -2.93 / -3.19 dB against the node without the array (-1.84 / -2.09 dB the array's own, so
the -2 dB budget is missed by 0.09 dB at fast). The trim range covers the ratio errors. The node's
own corner values and the corner dependence of PD3's and the PA's compression are not known here,
so these are the array's part only.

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
(s2, 102 fingers), e up to 400 (s1, 375 fingers, about 120 fF with its line when on: 0.26 fF a
finger and 22.5 fF of estimated line, a hand estimate; the sizes of off_sw's driver). Edges runs,
10-90 % of vdd at the gate:

==========================================  ==============  ==============
figure                                      tt              slow
==========================================  ==============  ==============
s1 alone, rise / fall                       51.6 / 47.6 ps  66.5 / 62.3 ps
off_sw, rise / fall                         49.3 / 44.4 ps  63.6 / 58.2 ps
all 30 lines at once: slowest rise          52.2 ps (s1)    66.9 ps (s1)
all 30 lines at once: slowest fall          49.0 ps (t5_1)  67.4 ps (t5_1)
all 30 lines at once: line to gate delays   67.7-86.7 ps    92.2-119.5 ps
idle supply, array: lines low / t1 high     7.6 / 7.6 nA    7.9 / 7.3 nA
idle supply, array: all 30 lines high       6.1 nA          4.8 nA
idle supply, off_sw: low / high             1.5 / 1.4 nA    1.6 / 1.0 nA
kick at ``att``: s1 alone                   36 mV           21 mV
kick at ``att``: all 30 lines together      71 mV           35 mV
kick at PD2's input: off_sw                 34 mV           14 mV
==========================================  ==============  ==============

Every edge is within the 80 ps budget at tt and at the slow corner. Class e puts 11 um of gate on
the decoder's t1 line (the other classes at most 5.5 um), as off_sw's driver does on t0.

Plan rules met and not met
--------------------------

===================================================  ==========================  ======
rule (architecture, "The attenuator", "Budgets")     here                        met
===================================================  ==========================  ======
R_n 150..250 ohm (de-Q rppd at PD3's input)          86.5 ohm at level 7         no
loaded Q <= 3                                        1.62 at level 7             yes
branch: rppd in series with its switch, Ron <= 10 %  9.7-10.0 %                  yes
trim bits: Ron about 25 %                            19.4-25.0 %                 yes
branch TC matched (rhigh share where it fits)        s1-s4 within 7 ppm/K, s5    partly
                                                     27, s6 62; other trims
                                                     176-349
total off capacitance <= 25 % of the tank's          33.2 % (plan's Q-3 tank),   no
                                                     61.6 % (real tank)
Catt >= 2 pF, abs(X) <= 5 ohm                        2.17 pF, 4.4 ohm            yes
one instance per element, ng unit fingers            yes                         yes
array -2 dB at level 7 (mid trim)                    -1.98 dB own loss at tt     partly
                                                     (-2.09 dB at fast);
                                                     -3.07 dB with L2's extra
level 1 8.45 dB below level 7                        9.06 dB at the node         yes
                                                     (predistorted); at the
                                                     output 0.12 % worst ratio
                                                     error (signoff run of
                                                     2026-12-20, schematic)
trim LSB 2.15 %, range -14.7 / +17.7 %               2.14-2.15 %,                yes
                                                     -14.6..-14.7 /
                                                     +17.7..+18.1
line edges <= 80 ps                                  52 ps tt, 67 ps slow        yes
temperature drift <= 2 %, supply <= 0.75 %           0.29 %, 0.53 %              yes
===================================================  ==========================  ======

Not run
-------

Mismatch of the array (no Monte Carlo run here), the drawn and extracted array, the array inside
the driver's walk, trim, quiet and stab benches (only the levels figures above are quoted, not
repeated), the node's own values at the process corners, the node run after the gain changes in
PD1, the PA and the bias (Y_dev is the value the law holds), the predistortion factors measured
again after those changes or at the other corners, the power-up of the array node (Catt with the
30 kohm hold resistor, 65 ns), and the level-0 switch on the new node values.
