* bias: the stages' base bias, from the 100 uA reference at pin iref.
* Ports: iref vb1 vb2 vb3 vb4 vcc gnd
*
* iref (from the bench's reference, into the pin) -> Q0 (reference HBTs, diode) ->
* Qw (Widlar source: Nx=8 devices with an emitter rppd) -> MP0 (pMOS diode) -> MP1..MP4 (pMOS
* mirrors) -> QR1..QR4 (replica HBTs, diode-connected) -> vb1..vb4.
* The Widlar source turns the constant reference into a current that rises with temperature:
* Iw*Rw = VT*ln(8*iref/Iw), about 100 uA at 27 C; with the density ratio of 8 it goes about as
* T^0.68 (+21 % from 0 to 85 C where absolute temperature gives +31 %; design review B2), so
* the stages' transconductance still falls about 8 % over 0..85 C (design review R1: constant
* iref made gm fall 24 %). It is driven by iref, not
* self-biased, so it needs no start-up circuit; every node has a DC path at power-up (iref, the
* diode connections). benches/bias_dc.sp prints its start-up time (t_start_ns).
* Each replica sets its stage's base voltage; the stage's collector current is its replica's
* scaled by the area ratio at the same Vbe. Mismatch: the kit draws each npn13G2 instance's
* area with 10 % sigma whatever its Nx, so the reference, the Widlar source and the replicas of
* PD2, PD3 and the PA are two instances each (two draws, 7 %). PD2's and PD3's replicas run at
* half their stage's density (the same replica current as one instance at the stage's density):
* their Vbe is VT*ln(2) lower, and their emitter resistor, with the PTAT replica current
* through it, adds that drop back (and the stage's emitter-inductor drop), so the stage still
* sees its design current; the trim of both resistors is empirical (benches/bias_dc.sp).
* Headroom (design review L5): the mirrors are wide (low saturation voltage), so that at cold
* (ss, 1.14 V, 0 C) each keeps at least 45 mV above PSP's saturation voltage (benches/bias_dc.sp).
.subckt bias iref vb1 vb2 vb3 vb4 vcc gnd
* reference HBTs: two Nx=1 at 50 uA each (two area draws); the iref pin sits at one Vbe
* (0.81 V at cold), 0.33 V under vcc at cold (the architecture asks for 0.25 V)
XQ0A iref iref gnd gnd npn13G2 Nx=1
XQ0B iref iref gnd gnd npn13G2 Nx=1
* Widlar source: two Nx=8 (16 units at 100 uA, density ratio 8 against Q0), 538 ohm in the
* emitter: VT*ln(8) across it at 100 uA (27 C); sinks MP0's current
XQWA p0 iref ew gnd npn13G2 Nx=8
XQWB p0 iref ew gnd npn13G2 Nx=8
XRW ew gnd gnd rppd w=1u l=1.84u b=0
* pMOS diode 96u/0.5u at 100 uA: the mirrors are scaled from it; wide, so that their
* saturation voltage stays under the 0.2 V that PD3's mirror has at the slow corner
XMP0 p0 p0 vcc vcc sg13_lv_pmos w=96u l=0.5u ng=24
* pMOS mirrors, same l, width scaled by the current ratio to the 100 uA diode
* MP1: 250 uA for QR1 (PD1: 1.0 mA on Nx=4), ratio 2.5
XMP1 vb1 p0 vcc vcc sg13_lv_pmos w=240u l=0.5u ng=60
* MP2: 750 uA for QR2 (PD2: 3.0 mA on Nx=4), ratio 7.5
XMP2 vb2 p0 vcc vcc sg13_lv_pmos w=720u l=0.5u ng=180
* MP3: 875 uA for QR3 (PD3: 7.0 mA on Nx=8), ratio 8.75
XMP3 vb3 p0 vcc vcc sg13_lv_pmos w=840u l=0.5u ng=210
* MP4: 800 uA for QR4 (the PA: about 13 mA quiescent on Nx=32), ratio 8: two replicas at
* the PA's density, so vb4's impedance is half the single replica's (about 33 ohm): the PA's
* class-AB base current at level 7 moves vb4 less, and it settles sooner
XMP4 vb4 p0 vcc vcc sg13_lv_pmos w=768u l=0.5u ng=192
* replicas, diode-connected through a base resistor that copies the stage's base-feed drop
* (stage feed resistance x Nx ratio, the replicas' base current being the stage's over it)
* QR1: one Nx=1 at PD1's density (PD1's gain does not bear on the level ratios); base 2 k x 4
* = 8 k; emitter 40.5 ohm copies PD1's 1.15 nH (10.1 ohm) x 4
XQR1 vb1 r1 e1 gnd npn13G2 Nx=1
XRR1 vb1 r1 gnd rppd w=0.5u l=15.5u b=0
XRE1 e1 gnd gnd rsil w=0.5u l=1.64u b=0
* QR2: two Nx=1 at half PD2's density (0.375 mA each); base 2 k x 4 = 8 k; emitter 60 ohm:
* PD2's 0.6 nH drop (5.3 ohm x 3 mA) and VT*ln(2) at 0.75 mA, set on bias_dc for 3.0 mA at tt
XQR2A vb2 r2 e2 gnd npn13G2 Nx=1
XQR2B vb2 r2 e2 gnd npn13G2 Nx=1
XRR2 vb2 r2 gnd rppd w=0.5u l=15.5u b=0
XRE2 e2 gnd gnd rppd w=4u l=0.656u b=0
* QR3: two Nx=1 at half PD3's density (0.44 mA each); base 2 k x 8 = 16 k; emitter 72 ohm:
* PD3's 0.5 nH drop (4.4 ohm x 7 mA) and VT*ln(2) at 0.875 mA, set on bias_dc (6.8 mA at tt)
XQR3A vb3 r3 e3 gnd npn13G2 Nx=1
XQR3B vb3 r3 e3 gnd npn13G2 Nx=1
XRR3 vb3 r3 gnd rppd w=0.5u l=31.2u b=0
XRE3 e3 gnd gnd rppd w=4u l=0.84u b=0
* QR4: two Nx=1 at the PA's density (0.4 mA each); base: the PA's feed (1 nH, 8.8 ohm DC, in
* parallel with 150 ohm: 8.3 ohm) x 16 = 133 ohm
XQR4A vb4 r4 gnd gnd npn13G2 Nx=1
XQR4B vb4 r4 gnd gnd npn13G2 Nx=1
XRR4 vb4 r4 gnd rppd w=4u l=1.82u b=0
* decoupling: each vb is AC ground for its stage's feed; vb4 sees the PA's rectified base
* current, so it gets the largest cap (5 pF x 33 ohm = 0.17 ns)
XC1 vb1 gnd cap_cmim w=26u l=26u
XC2 vb2 gnd cap_cmim w=26u l=26u
XC3 vb3 gnd cap_cmim w=26u l=26u
XC4 vb4 gnd cap_cmim w=57u l=57u
.ends bias
