* off_sw: the level-0 switch of ammlevelpa, at PD2's input node (the L1 node, at vcc DC).
*
* Level 0 shunts PD2's input through COFF and one sg13_lv_nmos switch; the array's branches are
* all on as at level 1, so off_sw alone makes level 0 at least 25 dB below level 1.  On, the
* shunt is |Ron + 1/(j w COFF)| <= 11 ohm at 16.8 GHz (a node of about 200 ohm divided by 18);
* off, it leaves the switch's drain capacitance and COFF's bottom plate on the node.  COFF keeps
* the switch at 0 V DC, so it draws no current from vcc through L1 and cannot ring L1 on release;
* RHOLD holds the switch side at 0 V.  The line t0 (0 / vddd, high = on) is the switch's gate,
* driven straight from the decoder's output cell for it (a standard cell on vddd, sized by the
* decoder's flow for this load: about 104 fF of gate and 10 fF of wire, flow/constraint.sdc); the
* cell holds no line driver of its own (design review, "Line drivers in the decoder's output
* cells").  Kit figures (tt, 27 C, 1.2 V): unit finger Ron 2920 ohm, drain capacitance off
* 0.108 fF, gate 0.15 fF off to 0.26 fF on.
*
* Ports: node t0 gnd.
.subckt off_sw node t0 gnd
XCOFF node ds cap_cmim w=44.7u l=44.7u ; 3.0 pF, |X| = 3.2 ohm: leaves 10.5 ohm of the 11 ohm to Ron; bottom plate on ds
XSW ds t0 gnd gnd sg13_lv_nmos w=60u l=0.13u ng=400 ; Ron 7.3 ohm: |Z| 8.0 ohm at tt, 10.2 ohm at the slow corner (ss, 1.14 V, 85 C)
XRHOLD ds gnd gnd rhigh w=0.5u l=10u b=0 ; 30 kohm holds ds at 0 V; 1000x the on shunt, so no effect on it
* estimated wire load: the gate line across the 400 fingers
CWG t0 gnd 10f
* estimated wire load: bottom plate of COFF to substrate (2000 um^2 of Metal5, about 7 aF/um^2)
CWB ds gnd 14f
.ends off_sw
