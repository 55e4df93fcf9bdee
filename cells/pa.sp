* pa: output stage. Class-AB common-emitter npn13G2; base fed from vb4 through a
* de-Q'd inductor; collector fed through a choke, with a 2nd-harmonic trap and a
* high-pass L-match to the 50 ohm load whose series cap is the output DC block; an RC
* shunt feedback from collector to base makes the stage unconditionally stable.
* Ports: in out vb vcc gnd
.subckt pa in out vb vcc gnd
* input coupling 0.35 pF: with the base's capacitance it steps the L3 node's load up to
* about 75 ohm, so PD3's current swing stays near 40% of its bias
XCc in x cap_cmim w=15.3u l=15.3u
* series base R 10 ohm: lowers the base's Q and damps it above 20 GHz; 8 ohm left the
* cell's mu at 0.99 near 21 GHz at fast
XRs x b gnd rsil w=3u l=3.06u b=0
* base feed: 1 nH from the decoupled vb4 (low impedance, so the class-AB rectified
* base current does not move the bias), de-Q'd by 150 ohm; a 3 nH feed resonated with
* the base capacitance near 4.5 GHz and made the stage unstable there
XLb b vb ind_q12 l=1n
XRb b vb gnd rppd w=2u l=0.9u b=0
* shunt feedback 400 ohm + 1 pF (DC block): loads the base with the collector's
* swing, which makes the stage unconditionally stable (mu >= 1.05, 0.5-60 GHz, at every
* corner) for about 3 dB of the cell's gain
XRfb c cf gnd rppd w=1u l=1.3u b=0
XCfb cf b cap_cmim w=25.8u l=25.8u
* four HBTs of Nx=8 (Nx=32, ikf 72 mA): about 13 mA quiescent at 27 C (0.4 mA per
* unit), 28 mA at level 7 at tt and 37 mA at fast in class AB
XQ1 c b gnd gnd npn13G2 Nx=8
XQ2 c b gnd gnd npn13G2 Nx=8
XQ3 c b gnd gnd npn13G2 Nx=8
XQ4 c b gnd gnd npn13G2 Nx=8
* choke 0.3 nH: its Q-12 series R (2.6 ohm) drops about 65 mV at 25 mA; with the
* trap's and the device's capacitance it forms the collector tank
XLch vf c ind_q12 l=0.3n
* DC feed resistor 1.2 ohm in series with the choke: the collector's DC then falls with
* the PA's current, most at fast (about 37 mA at level 7, 45 mV), where the peak collector
* voltage is judged, and least at slow (21 mA, 25 mV), where the power is
XRdc vcc vf gnd rsil w=20u l=2.2u b=0
* 2nd-harmonic trap, series 0.2 pF + 0.112 nH to ground (resonant at 33.6 GHz): shorts
* the collector's 2nd harmonic, which cut the peak collector voltage and took the
* compression at level 7 from 0.8 dB to 0.25 dB; capacitive at the carrier
XC2t c t2 cap_cmim w=11.5u l=11.5u
XL2t t2 gnd ind_q12 l=0.112n
* estimated wire load: the collector's route from the four devices to the choke, trap and
* match outside the core, about 120 um of wide top metal
Cwc c gnd 10f
* L-match, high-pass: series 0.6 pF then shunt 0.207 nH at the load: 50 ohm to about
* 8 ohm at the collector (with the tank's residue), which keeps the peak collector
* voltage under 1.6 V at fast; the series cap blocks DC from rf_out
XCm c out cap_cmim w=20u l=20u
XLm out gnd ind_q12 l=0.207n
* estimated wire load: the output's route to the pad
Cwo out gnd 10f
.ends pa
