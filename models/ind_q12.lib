* ind_q12: the project's one inductor model.
* A lumped inductor L with a series resistance that gives Q = 12 at the carrier,
* 16.8 GHz: R = 2*pi*16.8e9*L/12. The same R applies at DC, so the DC drop across
* a choke or load inductor is part of every simulation.
* The inductors sit outside the drawn core (specification, "The IP"); the kit has no
* inductor model for ngspice.
* Ports: a b. Parameter: l (henry).
.subckt ind_q12 a b l=1n
L1 a m {l}
R1 m b {2*3.141592653589793*16.8e9*l/12}
.ends ind_q12
