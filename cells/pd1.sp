* pd1: first pre-driver. Common-emitter npn13G2 with inductive emitter degeneration,
* series base R and a de-Q rppd across its load; its load inductor L1 (to vcc) is in
* ammlevelpa_rf. Input: the 50 ohm carrier source. Output: the L1 node, which feeds PD2
* and carries off_sw (level 0).
* Ports: in out vb vcc gnd
.subckt pd1 in out vb vcc gnd
* coupling cap 0.5 pF (|X| = 19 ohm at 16.8 GHz): blocks the base DC from rf_in
XCc in x cap_cmim w=18.2u l=18.2u
* series base R 10 ohm: damps the base where the bare HBT's mu falls below 1
XRs x b gnd rsil w=1.5u l=0.9u b=0
* base feed from vb1: 2 kohm, far above the stage's input impedance so it takes no
* carrier; bias.sp copies its drop in the replica
XRf vb b gnd rppd w=0.5u l=3.66u b=0
* HBT Nx=4 at 1.0 mA at 27 C (0.25 mA per unit, fT about 175 GHz): the carrier is small
* here; its current swing at level 7 is 38 % of the bias (levels at tt, CI run of 2026-12-21)
XQ out b e gnd npn13G2 Nx=4
* emitter degeneration 1.15 nH (wLe = 121 ohm): the stage's gain is set by the L1 node's
* resistance over wLe (about 1.9x) rather than by gm, so it holds over temperature; the
* chain's excess gain is taken out here, at the lowest signal level, and this value sets
* level 7 between the power at slow and the collector peak at fast (1.3 nH left the drawn
* array's lossier node 0.4 dB short of 4 dBm at slow)
XLe e gnd ind_q12 l=1.15n
* de-Q across the load: 2 kohm; with L1's loss and the devices the L1 node is about
* 230 ohm, high enough that off_sw's 8-11 ohm takes level 0 28-31 dB below level 1
XRq out vcc gnd rppd w=0.5u l=3.66u b=0
.ends pd1
