* pd3: third pre-driver. Common-emitter npn13G2 with inductive emitter degeneration,
* series base R and a de-Q rppd across its load; its load inductor L3 (to vcc) is in
* ammlevelpa_rf. Input: the attenuator node. Output: the L3 node, which drives the PA.
* Ports: in out vb vcc gnd
.subckt pd3 in out vb vcc gnd
* coupling cap 0.5 pF (|X| = 19 ohm)
XCc in x cap_cmim w=18.2u l=18.2u
* series base R 10 ohm: damps the base at high frequency (stability)
XRs x b gnd rsil w=1.5u l=0.9u b=0
* base feed from vb3: 2 kohm; bias.sp copies its drop
XRf vb b gnd rppd w=0.5u l=3.66u b=0
* HBT Nx=8 in all at 7.0 mA at 27 C (0.875 mA per unit): the PA's input needs about 0.25 V
* on the L3 node (about 75 ohm) at level 7, a current swing of about 40% of 7 mA (the
* architecture's budget at fast); the small Nx keeps the Miller load on the attenuator
* node low. Drawn as eight Nx=1 devices in parallel: each npn13G2 instance gets its own 10 %
* area draw in the kit, and this input is part of the attenuator node's admittance; eight
* draws average it to 3.5 %
XQ1 out b e gnd npn13G2 Nx=1
XQ2 out b e gnd npn13G2 Nx=1
XQ3 out b e gnd npn13G2 Nx=1
XQ4 out b e gnd npn13G2 Nx=1
XQ5 out b e gnd npn13G2 Nx=1
XQ6 out b e gnd npn13G2 Nx=1
XQ7 out b e gnd npn13G2 Nx=1
XQ8 out b e gnd npn13G2 Nx=1
* emitter degeneration 0.5 nH (wLe = 53 ohm): linear transconductance, and an input
* resistance high against the attenuator node's R_n
XLe e gnd ind_q12 l=0.5n
* de-Q across the load: 1 kohm, a small share against the PA's input; keeps the L3
* node's loaded Q under 3 with the PA biased off (start-up, level 0)
XRq out vcc gnd rppd w=0.5u l=1.69u b=0
.ends pd3
