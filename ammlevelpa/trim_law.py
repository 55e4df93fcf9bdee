"""PROVISIONAL trim law, made from a formula: the level-law generator's output will replace it.

This table is not taken from the array. The project's level-law generator will write the real
one: the level law of the attenuator array at the driver's output, per level ("Level law of the
attenuator array"), in this same form. Until then the trim procedure (python -m ammlevelpa.trim)
runs on the formula below.

    LAW[N][c] = A_N(c) / A_N(7)

is level N's own output amplitude at trim code c, relative to its amplitude at code 7 (the
untrimmed state), for N = 2..7 and c = 0..15: 1.0 at code 7, falling with the code (a higher
code shunts more and lowers the level). Level 1 has no trim and is not in the table.

The formula (architecture, "Level coding"): at the attenuator node the trim bits add conductance
in binary steps, c steps of x_N in units of the node's conductance at code 0, and the level
follows the node's impedance, so

    A_N(c) ~ 1 / (1 + c x_N),        law(N, c) = (1 + 7 x_N) / (1 + c x_N)

with x_N set by the step from code 7 to code 8 being 2.15 % of the level at code 7:

    (1 + 7 x) / (1 + 8 x) = 1 - 0.0215   ->   x = 0.0215 / (1 - 8 * 0.0215) = 0.025966

the same x on every level. It gives +18.18 % at code 0 and -14.95 % at code 15, and steps from
2.53 % of the level (code 0 to 1) down to 1.87 % (code 14 to 15). The architecture's figures
for the sized array (-14.7 % to +17.7 %, steps 1.9 to 2.5 %) differ a little: there the 2.15 %
is the mean step about code 7, and the chain after the node compresses the steps.
"""

LSB = 0.0215                        # step from code 7 to 8, share of the level at code 7
X = LSB / (1 - 8 * LSB)             # conductance of one trim step, in units of the node's at code 0

LAW = {n: tuple((1 + 7 * X) / (1 + c * X) for c in range(16)) for n in range(2, 8)}
