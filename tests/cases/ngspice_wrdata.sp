wrdata layouts: the generator of tests/cases/ngspice_*.txt
* Generates the four ngspice wrdata samples that tests/test_measure.py reads: a 50 ohm, 0.1 pF
* low-pass driven by a 0.5 V, 16.8 GHz sine, written in ngspice-45's layouts (default 8 digits).
* Run in a scratch folder with `ngspice -b ngspice_wrdata.sp`; the committed files keep the first
* lines of each output: head -n 8 for ngspice_one.txt, head -n 12 for the other three.
V1 in 0 sin(0 0.5 16.8e9)
R1 in out 50
C1 out 0 0.1p
.control
tran 1p 200p
wrdata ngspice_one.txt v(out)
wrdata ngspice_pairs.txt v(in) v(out)
set wr_vecnames
wrdata ngspice_names.txt v(out) i(V1)
set wr_singlescale
wrdata ngspice_single.txt v(in) v(out)
.endc
.end
