* bias: the stages' base bias, from the 100 uA reference at pin iref.
* Ports: iref vb1 vb2 vb3 vb4 vcc gnd
*
* iref (from the bench's reference, into the pin) -> Q0 (reference HBT, diode) ->
* Qw (Widlar source: Nx=8 with an emitter rppd) -> MP0 (pMOS diode) -> MP1..MP4 (pMOS
* mirrors) -> QR1..QR4 (replica HBTs, diode-connected) -> vb1..vb4.
* The Widlar source turns the constant reference into a current nearly proportional to
* absolute temperature: Iw*Rw = VT*ln(8*iref/Iw), about 104 uA at 27 C, 117 uA at 85 C and
* 98 uA at 0 C (tt). Every stage's current follows it, so its transconductance, and the PA's
* class-AB gain, hold over temperature (design review R1: constant iref made gm fall 24%
* over 0..85 C). It is driven by iref, not self-biased, so it needs no start-up circuit.
* Each replica runs at the current density of its stage (stage current / stage Nx),
* so the stage's collector current is its replica's times the Nx ratio. Each replica's
* base resistor is the stage's base-feed resistance times that ratio, so the stage's
* base-current drop is copied too. Every node has a DC path at power-up (iref, the
* diode connections), so nothing here needs a start-up circuit.
.subckt bias iref vb1 vb2 vb3 vb4 vcc gnd
* reference HBT: Nx=1 at 100 uA keeps the iref pin at one Vbe (0.82 V at 0 C, tt),
* inside the vcc - 0.25 V headroom of the architecture
XQ0 iref iref gnd gnd npn13G2 Nx=1
* Widlar source: Nx=8 against Q0's Nx=1, with 537 ohm in its emitter: VT*ln(8) across it at
* 100 uA (27 C); sinks MP0's current
XQw p0 iref ew gnd npn13G2 Nx=8
XRw ew gnd gnd rppd w=1u l=1.84u b=0
* pMOS diode: 16u/0.5u (8 fingers) gives Vsg about 0.63 V at 100 uA, so the
* outputs keep saturation down to Vsd about 0.25 V (replica at 0.9 V, vcc 1.14 V)
XMP0 p0 p0 vcc vcc sg13_lv_pmos w=16u l=0.5u ng=8
* pMOS mirrors, same l, width scaled by the current ratio to the 100 uA diode
* MP1: 250 uA for QR1 (PD1: 1.0 mA on Nx=4) ratio 2.5
XMP1 vb1 p0 vcc vcc sg13_lv_pmos w=40u l=0.5u ng=20
* MP2: 750 uA for QR2 (PD2: 3.0 mA on Nx=4) ratio 7.5
XMP2 vb2 p0 vcc vcc sg13_lv_pmos w=120u l=0.5u ng=60
* MP3: 875 uA for QR3 (PD3: 7.0 mA on Nx=8) ratio 8.75
XMP3 vb3 p0 vcc vcc sg13_lv_pmos w=140u l=0.5u ng=70
* MP4: 400 uA for QR4 (PA: about 13 mA quiescent on Nx=32) ratio 4
XMP4 vb4 p0 vcc vcc sg13_lv_pmos w=64u l=0.5u ng=32
* replicas: Nx=1 each, diode-connected through a base resistor that copies the
* stage's base-feed drop (stage feed resistance x Nx ratio), with an emitter resistor
* that copies the DC drop of the stage's degeneration inductor (its Q-12 series R
* x Nx ratio)
* QR1: PD1 feed 2 k x 4 = 8 k; emitter 1.3 nH (11.4 ohm) x 4 = 46 ohm
XQR1 vb1 r1 e1 gnd npn13G2 Nx=1
XRR1 vb1 r1 gnd rppd w=0.5u l=15.5u b=0
XRE1 e1 gnd gnd rsil w=0.5u l=2.03u b=0
* QR2: PD2 feed 2 k x 4 = 8 k; emitter 0.6 nH (5.3 ohm) x 4 = 21 ohm
XQR2 vb2 r2 e2 gnd npn13G2 Nx=1
XRR2 vb2 r2 gnd rppd w=0.5u l=15.5u b=0
XRE2 e2 gnd gnd rsil w=1u l=1.75u b=0
* QR3: PD3 feed 2 k x 8 = 16 k; emitter 0.5 nH (4.4 ohm) x 8 = 35 ohm
XQR3 vb3 r3 e3 gnd npn13G2 Nx=1
XRR3 vb3 r3 gnd rppd w=0.5u l=31.2u b=0
XRE3 e3 gnd gnd rsil w=1u l=3.8u b=0
* QR4: PA base feed (1 nH, 8.8 ohm DC, in parallel with 150 ohm: 8.3 ohm) x 32 = 266 ohm
XQR4 vb4 r4 gnd gnd npn13G2 Nx=1
XRR4 vb4 r4 gnd rppd w=2u l=1.82u b=0
* decoupling: each vb is AC ground for its stage's feed; vb4 sees the PA's
* rectified base current, so it gets the largest cap (5 pF x 42 ohm = 0.2 ns)
XC1 vb1 gnd cap_cmim w=26u l=26u
XC2 vb2 gnd cap_cmim w=26u l=26u
XC3 vb3 gnd cap_cmim w=26u l=26u
XC4 vb4 gnd cap_cmim w=57u l=57u
.ends bias
