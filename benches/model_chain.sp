model_chain: the chain with the array taken out: the node's admittance, the drive into it, the gain after it
* Block runs of the model bench (python3 -m ammlevelpa.command model; ammlevelpa/model.py). The RF
* chain as the driver wires it (cells/ammlevelpa_rf.sp), with the attenuator array's instance
* taken out by the command when it writes the run's copy (every other block, inductor and wire
* load as drawn up), -20 dBm carrier through 50 ohm, 50 ohm load, off_sw's line low through its
* decoder output cell (off_sw off).
* The attenuator node n2 (PD2's collector, PD3's input, L2) gets a branch to ground: 100 pF,
* a resistor rx and a source vx (0 V, or a forcing carrier); with rx = 1e12 it is open.
*   node   (AC, rx open, carrier source off): 1 A into n2 gives the node's own impedance, the
*          chain's admittance there with L2: y_node = 1 / v(n2)
*   drive  (transient, rx = 1 mohm, vx = 0): the carrier's current into n2 held at AC ground,
*          the front's Norton current (PD1, PD2) at -20 dBm, large signal; written to driveK (K = 0..4)
*   gain   (transient, rx = 1 mohm, carrier off, vx a carrier whose amplitude steps through
*          a1 .. a7, one slot each): n2 forced to the node amplitudes of levels 1..7, the output's
*          amplitude in each slot gives the gain after the node with its compression (PD3, PA);
*          written to gain.txt
* The command runs node and drive at the model's five conditions (27 C 1.2 V; 0 and 85 C at
* 1.14 and 1.26 V) in one run, then gain at each condition with that condition's amplitudes.
* Slots of the gain run: level 1 from 0 to t0g, then levels 2..7 for tlg each (ammlevelpa/model.py
* repeats these times and reads the last 20 carrier cycles of each slot).
.param arf=63.25m rx=1e12 t0g=2.5n tlg=2n
* run = 1: node and drive at the five conditions; run = 2: gain at temperature tc (the command
* sets vdd, tc and a1 .. a7 for it)
.param run=1 tc=27
.csparam run = {run}
.csparam tc = {tc}
.param a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0

Vcc vcc 0 {vdd}
* reference current for the bias mirrors, from the bench (100 uA into the iref pin)
Iref vcc iref 100u
Vrf rf_src 0 sin(0 {arf} 16.8e9) ac 0
Rrf rf_src rf_in 50
Rload rf_out 0 50
.include cells/ammlevelpa_rf.sp
.include cells/decoder_lines.sp
Xdut rf_in rf_out vcc 0 iref t0 t1 t2 t3 t4 t5 t6 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13
+ g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 ammlevelpa_rf
* off_sw's line t0 low through its decoder output cell, the kit's transistors on vddd
* (cells/decoder_lines.sp), the cell's input at ground, as in the driver: at 16.8 GHz the
* gate's termination is part of off_sw's load on the L1 node. The array's 30 lines lead
* nowhere once the command takes the array out (each is its 17 fF of route alone): a 0 V
* source holds each, and no output cell is simulated for them.
Xl_t0 0 t0 vddd 0 line_t0
Vnc_t1 t1 0 0
Vnc_t2 t2 0 0
Vnc_t3 t3 0 0
Vnc_t4 t4 0 0
Vnc_t5 t5 0 0
Vnc_t6 t6 0 0
Vnc_g0 g0 0 0
Vnc_g1 g1 0 0
Vnc_g2 g2 0 0
Vnc_g3 g3 0 0
Vnc_g4 g4 0 0
Vnc_g5 g5 0 0
Vnc_g6 g6 0 0
Vnc_g7 g7 0 0
Vnc_g8 g8 0 0
Vnc_g9 g9 0 0
Vnc_g10 g10 0 0
Vnc_g11 g11 0 0
Vnc_g12 g12 0 0
Vnc_g13 g13 0 0
Vnc_g14 g14 0 0
Vnc_g15 g15 0 0
Vnc_g16 g16 0 0
Vnc_g17 g17 0 0
Vnc_g18 g18 0 0
Vnc_g19 g19 0 0
Vnc_g20 g20 0 0
Vnc_g21 g21 0 0
Vnc_g22 g22 0 0
Vnc_g23 g23 0 0
* the decoder's supply follows vdd
Vddd vddd 0 {vdd}

* probe current for the node run
Inode 0 xdut.n2 dc 0 ac 0
* the branch at n2: 100 pF (0.09 ohm at 16.8 GHz), rx, the current sense and the forcing source
Cx xdut.n2 x1 100p
Rx x1 x2 {rx}
Vsx x2 x3 0
Venv env 0 pwl(0 {a1} {t0g} {a1} {t0g+50p} {a2} {t0g+tlg} {a2} {t0g+tlg+50p} {a3}
+ {t0g+2*tlg} {a3} {t0g+2*tlg+50p} {a4} {t0g+3*tlg} {a4} {t0g+3*tlg+50p} {a5}
+ {t0g+4*tlg} {a5} {t0g+4*tlg+50p} {a6} {t0g+5*tlg} {a6} {t0g+5*tlg+50p} {a7})
Bx x3 0 V = v(env) * sin(2 * 3.141592653589793 * 16.8e9 * time)

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames
if run eq 1
  setplot const
  compose temps values 27 0 85 0 85
  compose vdds values 1.2 1.14 1.14 1.26 1.26
  let k = 0
  while k < 5
    setplot const
    let tv = temps[k]
    let vv = vdds[k]
    set kv = "$&k"
    alterparam vdd = $&vv
    alterparam rx = 1e12
    alterparam arf = 63.25m
    reset
    option temp = $&tv
    alter inode ac = 1
    ac lin 1 16.8e9 16.8e9
    let yn = 1/v(xdut.n2)
    let yn_re_$kv = real(yn)
    let yn_im_$kv = imag(yn)
    print yn_re_$kv yn_im_$kv
    alter inode ac = 0
    alterparam rx = 1m
    reset
    option temp = $&tv
    * the largest step is 0.999 ps here and 1.999 ps below, not 1 and 2 ps: a step grid that
    * lands on the sources' breakpoints
    * left ngspice a 2.5e-24 s step at one of them in 5 of 20 trim samples with the output
    * cells as transistors ('Timestep too small'; "Design failures")
    tran 1p 2.2n 0 0.999p
    wrdata drive$kv i(vsx)
    destroy all
    setplot const
    let k = k + 1
  end
end
if run eq 2
  alterparam rx = 1m
  alterparam arf = 0
  reset
  option temp = $&tc
  tran 2p 14.5n 0 1.999p
  wrdata gain.txt v(rf_out) v(env)
end
.endc
.end
