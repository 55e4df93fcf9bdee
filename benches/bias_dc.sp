bias_dc: the bias cell loaded by the four stages, from power-up: stage currents, headroom, start-up
* Bench "bias_dc" of the bias cell (cells/bias.sp). The cell is fed by the bench's 100 uA
* reference into pin iref and loaded at vb1..vb4 by the real stage cells (pd1, pd2, pd3, pa),
* each with its collector load as in cells/ammlevelpa_rf.sp (L1..L3 from l1_nh..l3_nh; the
* PA's choke is inside its cell), inputs at 0 V through 50 ohm, no carrier: the quiescent
* state, where the mirrors' headroom is least (the PA's rectified base current at level 7 only
* lowers vb4). The bias cell has its own supply source (Vccb) so that its own current is read
* apart from the stages', and so that its supply alone can be raised.
* Two transients, DC taken from each as the project does (no .op):
*  1. from an unpowered start: both supplies ramp 0 -> vdd in 100 ps (as in the quiet bench),
*     300 ns; the figures are the mean of the last 10 ns, and the start-up time is the last
*     time each stage's current is more than 2 % off that value;
*  2. the same with the bias cell's supply alone 0.3 V higher (the stages stay at vdd): the
*     change of each stage current is the cell's own headroom error (law_err_*): a mirror that
*     runs short of headroom at vdd shows here as a current short of its law.
* Prints:
*   i_pd1_ma .. i_pd3_ma  stage emitter currents (DC drop across the emitter inductor's series
*                         R, 2 pi 16.8 GHz L / 12, at the cells' 1.15, 0.6, 0.5 nH)
*   i_pa_ma               the PA's quiescent collector current (DC drop across its 0.3 nH choke)
*   i_bias_ma             the bias cell's own current from vcc (the 100 uA reference excluded)
*   hr_iref_v             headroom of the iref pin, vcc - v(iref) (architecture: >= 0.25 V)
*   vsd_mpK_v, vdss_mpK_v, sat_mpK_v  each pMOS mirror (MP1..MP4): its source-drain voltage,
*                         PSP103's saturation voltage vdss, and the margin; sat_min_v the least
*   law_err_pd1_pct .. law_err_pa_pct  I(vdd) / I(vdd + 0.3 V on the bias cell) - 1
*   t_start_ns            the latest of the four stages' start-up times
* Run: signoff sim with a configuration that lists this bench, or plain ngspice with the kit's
* corner libraries and the cells included ahead of this deck.
.include cells/ammlevelpa_rf.sp

Vcc vcc gnd pwl(0 0 100p {vdd})
Vccb vccb gnd pwl(0 0 100p {vdd})
Iref vccb iref 100u
Xbias iref vb1 vb2 vb3 vb4 vccb gnd bias

* the stages at DC: inputs at 0 V through 50 ohm (their coupling caps block DC)
Rin1 in1 gnd 50
Xpd1 in1 n1 vb1 vcc gnd pd1
XL1 vcc n1 ind_q12 l={l1_nh*1e-9}
Xpd2 n1 n2 vb2 vcc gnd pd2
XL2 vcc n2 ind_q12 l={l2_nh*1e-9}
Xpd3 n2 n3 vb3 vcc gnd pd3
XL3 vcc n3 ind_q12 l={l3_nh*1e-9}
Xpa n3 out vb4 vcc gnd pa
Rout out gnd 50

.control
set numdgt=6
let rle1 = 2*pi*16.8e9*1.15e-9/12
let rle2 = 2*pi*16.8e9*0.6e-9/12
let rle3 = 2*pi*16.8e9*0.5e-9/12
let rch = 2*pi*16.8e9*0.3e-9/12
* 1. from power-up
tran 20p 300n 0 200p
meas tran ve1 avg v(xpd1.e) from=290n to=300n
meas tran ve2 avg v(xpd2.e) from=290n to=300n
meas tran ve3 avg v(xpd3.e) from=290n to=300n
let vch = v(xpa.vf) - v(xpa.c)
meas tran vch4 avg vch from=290n to=300n
meas tran iccb avg i(Vccb) from=290n to=300n
meas tran vccv avg v(vccb) from=290n to=300n
meas tran viref avg v(iref) from=290n to=300n
let i_pd1_ma = 1e3*ve1/rle1
let i_pd2_ma = 1e3*ve2/rle2
let i_pd3_ma = 1e3*ve3/rle3
let i_pa_ma = 1e3*vch4/rch
let i_bias_ma = -1e3*iccb - 0.1
let hr_iref_v = vccv - viref
* start-up: the last time each stage's current is more than 2 % off its final value (its
* relative deviation crosses 0.02 for the last time; with or without overshoot)
let d1 = abs(v(xpd1.e)/ve1 - 1)
let d2 = abs(v(xpd2.e)/ve2 - 1)
let d3 = abs(v(xpd3.e)/ve3 - 1)
let d4 = abs(vch/vch4 - 1)
meas tran s1 when d1=0.02 cross=last
meas tran s2 when d2=0.02 cross=last
meas tran s3 when d3=0.02 cross=last
meas tran s4 when d4=0.02 cross=last
let tmax = s1
if s2 > tmax
  let tmax = s2
end
if s3 > tmax
  let tmax = s3
end
if s4 > tmax
  let tmax = s4
end
let t_start_ns = 1e9*tmax
* the mirrors, at the end of the run
let vsd_mp1_v = @n.xbias.xmp1.nsg13_lv_pmos[vds]
let vsd_mp2_v = @n.xbias.xmp2.nsg13_lv_pmos[vds]
let vsd_mp3_v = @n.xbias.xmp3.nsg13_lv_pmos[vds]
let vsd_mp4_v = @n.xbias.xmp4.nsg13_lv_pmos[vds]
let vdss_mp1_v = @n.xbias.xmp1.nsg13_lv_pmos[vdss]
let vdss_mp2_v = @n.xbias.xmp2.nsg13_lv_pmos[vdss]
let vdss_mp3_v = @n.xbias.xmp3.nsg13_lv_pmos[vdss]
let vdss_mp4_v = @n.xbias.xmp4.nsg13_lv_pmos[vdss]
let sat_mp1_v = vsd_mp1_v - vdss_mp1_v
let sat_mp2_v = vsd_mp2_v - vdss_mp2_v
let sat_mp3_v = vsd_mp3_v - vdss_mp3_v
let sat_mp4_v = vsd_mp4_v - vdss_mp4_v
echo "i_pd1_ma = $&i_pd1_ma"
echo "i_pd2_ma = $&i_pd2_ma"
echo "i_pd3_ma = $&i_pd3_ma"
echo "i_pa_ma = $&i_pa_ma"
echo "i_bias_ma = $&i_bias_ma"
echo "hr_iref_v = $&hr_iref_v"
echo "t_start_ns = $&t_start_ns"
echo "vsd_mp1_v = $&vsd_mp1_v"
echo "vsd_mp2_v = $&vsd_mp2_v"
echo "vsd_mp3_v = $&vsd_mp3_v"
echo "vsd_mp4_v = $&vsd_mp4_v"
echo "vdss_mp1_v = $&vdss_mp1_v"
echo "vdss_mp2_v = $&vdss_mp2_v"
echo "vdss_mp3_v = $&vdss_mp3_v"
echo "vdss_mp4_v = $&vdss_mp4_v"
echo "sat_mp1_v = $&sat_mp1_v"
echo "sat_mp2_v = $&sat_mp2_v"
echo "sat_mp3_v = $&sat_mp3_v"
echo "sat_mp4_v = $&sat_mp4_v"
let sat_min_v = sat_mp1_v
if sat_mp2_v < sat_min_v
  let sat_min_v = sat_mp2_v
end
if sat_mp3_v < sat_min_v
  let sat_min_v = sat_mp3_v
end
if sat_mp4_v < sat_min_v
  let sat_min_v = sat_mp4_v
end
echo "sat_min_v = $&sat_min_v"
* 2. the bias cell's supply 0.3 V higher, the stages' unchanged
let vhi = vccv + 0.3
alter @Vccb[pwl] = [ 0 0 1e-10 $&vhi ]
tran 20p 300n 0 200p
meas tran we1 avg v(xpd1.e) from=290n to=300n
meas tran we2 avg v(xpd2.e) from=290n to=300n
meas tran we3 avg v(xpd3.e) from=290n to=300n
let wch = v(xpa.vf) - v(xpa.c)
meas tran wch4 avg wch from=290n to=300n
* the first run's figures live in its plot, tran1
let law_err_pd1_pct = 100*(tran1.ve1/we1 - 1)
let law_err_pd2_pct = 100*(tran1.ve2/we2 - 1)
let law_err_pd3_pct = 100*(tran1.ve3/we3 - 1)
let law_err_pa_pct = 100*(tran1.vch4/wch4 - 1)
echo "law_err_pd1_pct = $&law_err_pd1_pct"
echo "law_err_pd2_pct = $&law_err_pd2_pct"
echo "law_err_pd3_pct = $&law_err_pd3_pct"
echo "law_err_pa_pct = $&law_err_pa_pct"
.endc
.end
