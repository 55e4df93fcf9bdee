* pd2: second pre-driver. Common-emitter npn13G2 with inductive emitter degeneration,
* series base R and a de-Q rppd across its load; its load inductor L2 (to vcc) is in
* ammlevelpa_rf. Input: the L1 node. Output: the attenuator node (att_array through
* Catt, and PD3's input), whose resistance R_n sets the level law.
* Ports: in out vb vcc gnd
.subckt pd2 in out vb vcc gnd
* coupling cap 0.5 pF (|X| = 19 ohm): small against the degenerated input (about 300 ohm)
XCc in x cap_cmim w=18.2u l=18.2u
* series base R 10 ohm: damps the base at high frequency (stability)
XRs x b gnd rsil w=1.5u l=0.9u b=0
* base feed from vb2: 2 kohm; bias.sp copies its drop
XRf vb b gnd rppd w=0.5u l=3.66u b=0
* HBT Nx=4 in all at 3.0 mA at 27 C (0.75 mA per unit, fT about 280 GHz): the small device
* keeps its Cbc feedback, and so its output conductance on the attenuator node, low;
* 3 mA was chosen for a current swing near 40% at level 7; it reads 53 % at tt (CI run of
* 2026-12-21, the node at about 0.16 V), over the plan's 40 % (signoff/pending, budget-pd-swing).
* Drawn as four Nx=1 devices in parallel: the kit gives each npn13G2 instance its own 10 %
* (one sigma) area draw whatever its Nx, and this device sets part of the attenuator node's
* admittance, which the level ratios divide against; four draws average it to 5 %
XQ1 out b e gnd npn13G2 Nx=1
XQ2 out b e gnd npn13G2 Nx=1
XQ3 out b e gnd npn13G2 Nx=1
XQ4 out b e gnd npn13G2 Nx=1
* emitter degeneration 0.6 nH (wLe = 63 ohm): sets the transconductance (about
* 1/63 ohm) independent of temperature, and raises the output impedance
XLe e gnd ind_q12 l=0.6n
* de-Q across the load: 1 kohm; with L2's loss and the devices (124.6 ohm and 52.4 fF in
* all without the array) the attenuator node is about 83 ohm at level 7 with the array,
* loaded Q about 1.6 ("Level law of the attenuator array")
XRq out vcc gnd rppd w=0.5u l=1.69u b=0
.ends pd2
