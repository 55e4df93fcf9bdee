* off_sw: the level-0 switch of ammlevelpa, at PD2's input node (the L1 node, at vcc DC).
*
* Level 0 shunts PD2's input through COFF and one sg13_lv_nmos switch; the array's branches are
* all on as at level 1, so off_sw alone makes level 0 at least 25 dB below level 1.  On, the
* shunt is |Ron + 1/(j w COFF)| <= 11 ohm at 16.8 GHz (a node of about 200 ohm divided by 18);
* off, it leaves the switch's drain capacitance and COFF's bottom plate on the node.  COFF keeps
* the switch at 0 V DC, so it draws no current from vcc through L1 and cannot ring L1 on release;
* RHOLD holds the switch side at 0 V.  The line t0 (0 / vddd, high = on) goes through the line
* driver on vcc.  Kit figures (tt, 27 C, 1.2 V): unit finger Ron 2920 ohm, drain capacitance off
* 0.108 fF, gate 0.15 fF off to 0.26 fF on.
*
* Ports: node t0 vcc gnd.
.subckt off_sw node t0 vcc gnd
XCOFF node ds cap_cmim w=44.7u l=44.7u ; 3.0 pF, |X| = 3.2 ohm: leaves 10.5 ohm of the 11 ohm to Ron; bottom plate on ds
XSW ds gsw gnd gnd sg13_lv_nmos w=60u l=0.13u ng=400 ; Ron 7.3 ohm: |Z| 8.0 ohm at tt, 10.2 ohm at the slow corner (ss, 1.14 V, 85 C)
XRHOLD ds gnd gnd rhigh w=0.5u l=10u b=0 ; 30 kohm holds ds at 0 V; 1000x the on shunt, so no effect on it
XDRV t0 gsw vcc gnd off_sw_drv ; 400 fingers: about 90 fF of gate
* estimated wire load: gate line from the driver across the 400 fingers
CWG gsw gnd 10f
* estimated wire load: bottom plate of COFF to substrate (2000 um^2 of Metal5, about 7 aF/um^2)
CWB ds gnd 14f
.ends off_sw

* Line driver: two inverters on vcc, non-inverting; the second stage drives about 100 fF with
* 10-90 % edges of 49 ps (rise) and 44 ps (fall) at tt, about 60 ps at ss, 1.14 V, 85 C.
.subckt off_sw_drv in out vcc gnd
Xn1 mid in gnd gnd sg13_lv_nmos w=3u l=0.13u ng=3 ; fan-out about 3.3, 11 um on the t0 line
Xp1 mid in vcc vcc sg13_lv_pmos w=8u l=0.13u ng=4 ; 2.7x the nMOS
Xn2 out mid gnd gnd sg13_lv_nmos w=10u l=0.13u ng=10 ; 100 fF in about 45 ps (10-90 %)
Xp2 out mid vcc vcc sg13_lv_pmos w=24u l=0.13u ng=12 ; 2.4x the nMOS: rise about equal to fall
.ends off_sw_drv
