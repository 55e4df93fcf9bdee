# ammlevelpa: datasheet

Generated: edit ammlevelpa/datasheet.py, not this file.

- Command: `python3 -m ammlevelpa.datasheet build/signoff/ammlevelpa` (`make datasheet` runs it on build/signoff/ammlevelpa).
- Run: `build/signoff/ammlevelpa`, left by `signoff run signoff/ammlevelpa.toml` (signoff 1.6c).
- Verdict of that run (report.json): **OPEN**: not signed off; all that failed stands in signoff/pending.
- Date: report.json records none; its file time is 2026-12-21 21:09 UTC.
- Commit: 2049af01da44, checked out in the clone that holds the run when this was generated; the run itself records no commit.

## What it is

ammlevelpa is a hard macro for IHP SG13G2: a 16.8 GHz transmit driver that turns a constant
-20 dBm carrier into seven amplitude levels plus an off level at 400 Mchip/s into 50 ohm, for a
multi-level ASK link. Level N's amplitude is proportional to sqrt(N), so that a square-law
detector at the receiver sees equal power steps. Three common-emitter npn13G2 pre-drivers and a
class-AB common-emitter output stage; the level is set by a thermometer-coded array of nMOS
shunt switches (each an rppd branch in series with a switch) at the base of the third
pre-driver, with a gated 4-bit trim cell on each of levels 2..7. A registered SystemVerilog
decoder turns the 3-bit code into the array's lines; a part is trimmed once at 27 C, 1.2 V by
the trim procedure below.

## Pins

Checked against the `.subckt ammlevelpa` line of cells/ammlevelpa.sp.

| pin | direction | what it is |
|---|---|---|
| rf_in | in | 16.8 GHz carrier, -20 dBm from 50 ohm |
| rf_out | out | the levels into 50 ohm |
| vcc | supply | 1.14..1.26 V: the RF chain and its bias |
| vddd | supply | 1.14..1.26 V, follows vcc: the decoder, whose output cells drive the switches' gates; 50 mV of vddd above vcc moves the levels by about -0.5 % and A7/A1 by +0.45 % (tt, design review D5) |
| gnd | ground |  |
| iref | in | 100 uA reference current from outside into the pin |
| clk | in | 400 MHz clock of the decoder |
| rst_n | in | asynchronous reset, active low, to level 0; released between a falling and a rising edge of clk, as the decoder flow's constraints assume. After vcc and vddd come up, or come back after a power-down, the levels are wrong until the bias settles, about 60 ns (design review B4; bias_dc's t_start_ns, the last of the four stage currents to come within 2 % of its final value after a 100 ps supply ramp: 51-61 ns at the locked corners, CI run of 73756b4): hold rst_n low, or send level 0, for that time before the first data chip |
| code[2:0] | in | level 0..7 (level N amplitude proportional to sqrt(N), level 0 off); sampled on clk's rising edge, latency two clocks. It may change within half a clock after that edge and must come from logic clocked in balance with the decoder (the benches change it on the falling edge) |
| trim[23:0] | in | static trim pins: trim[(N-2)*4 + b] is bit b of level N's 4-bit code, N = 2..7; untrimmed: 7 on every level |

## Conditions

The locked corners, as the run simulated them (model sections, supplies and temperature from
the run folders' header.spice; the MOS section named is that of the low-voltage devices):

| corner | MOS | resistors | capacitors | HBT | vcc (V) | vddd (V) | temperature (C) |
|---|---|---|---|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ | hbt_typ | 1.2 | 1.2 | 27 |
| slow | mos_ss | res_bcs | cap_bcs | hbt_wcs | 1.14 | 1.14 | 85 |
| cold | mos_ss | res_wcs | cap_wcs | hbt_wcs | 1.14 | 1.14 | 0 |
| fast | mos_ff | res_wcs | cap_wcs | hbt_bcs | 1.26 | 1.26 | 0 |

## Results

Every row of signoff/ammlevelpa.toml (the locked rows of the specification, then the project's own). The
worst figure is the one with the least margin over the corners or seeds that the row holds;
the margin is its distance inside the limit, in the row's unit (negative: outside). Figures
are the run's spec/values.csv, each worst figure checked against report.json.

### Locked rows

| row | what it holds | limit | worst | unit | where | margin | held at | source | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typ | Main function at typical: worst chip of the 16-chip walk against sqrt(N) times level 1, untrimmed (within the trim range) | <= 15 | 1.8821 | % | tt | +13.12 | tt | att_array extracted, other blocks schematic | met |
| function | Main function at every corner: worst chip of the 16-chip walk against sqrt(N) times level 1, untrimmed | <= 15 | 7.9551 | % | cold | +7.045 | every corner | att_array extracted, other blocks schematic | met |
| pout_l7 | Level-7 output power into 50 ohm | >= 4 | 3.8438 | dBm | slow | -0.1562 | every corner | att_array extracted, other blocks schematic | missed |
| vc_peak_l7 | Peak collector voltage at level 7, highest of any HBT in the chain | <= 1.6 | 1.6693 | V | fast | -0.06931 | every corner | att_array extracted, other blocks schematic | missed |
| ratio_trimmed | Worst level-N to level-1 amplitude ratio error against sqrt(N); each seed is trimmed once at 27 C and 1.2 V, then measured at vdd 1.14 and 1.26 V, each at 0 and 85 C | <= 6 | 3.0044 | % | tt sample 8 | +2.996 | 20 seeds at tt | att_array extracted, other blocks schematic | met |
| ratio_untrimmed (stretch) | Worst level-N to level-1 amplitude ratio error against sqrt(N) at the untrimmed code, 27 C and 1.2 V | <= 10 | 5.508 | % | tt sample 8 | +4.492 | 20 seeds at tt | att_array extracted, other blocks schematic | met |
| off_level | Level 0 below level 1 | >= 20 | 27.826 | dB | slow | +7.826 | every corner | att_array extracted, other blocks schematic | met |
| quiet | Total output power with the carrier removed, every code and all switches off, from 20 ns after power-up (a growing tail extrapolated) | <= -40 | -95.071 | dBm | cold | +55.07 | every corner | att_array extracted, other blocks schematic | met |
| transition | Worst 10-90% envelope transition over the 16-chip level walk | <= 500 | 206.21 | ps | slow | +293.8 | slow | att_array extracted, other blocks schematic | met |
| pae_l7 | Level-7 power-added efficiency including pre-drivers and bias | >= 6 | 5.5685 | % | slow | -0.4315 | every corner | att_array extracted, other blocks schematic | missed |
| pdc_l7 | DC power at level 7 | <= 60 | 57.249 | mW | tt | +2.751 | tt | att_array extracted, other blocks schematic | met |
| stability | Least stability factor mu of each stage in its real surroundings and of the whole chain, 0.5 to 60 GHz, at every code | >= 1 | 1.0566 |  | fast | +0.05663 | every corner | att_array extracted, other blocks schematic | met |
| model_l7 | Model against transistors: level-7 output amplitude | <= 0.5 | 0.049479 | dB | slow | +0.4505 | every corner | model, against transistors (att_array extracted, other blocks schematic) | met |
| model_yield (stretch) | Trimmed yield over 1000 mismatch draws of the model | >= 99 | 100 | % | tt | +1 | every corner | model, against transistors (att_array extracted, other blocks schematic) | met |
| logic_bench | Decoder: self-checking bench around the reference model, mismatching cycles | <= 0 | 0 |  | tt | +0 | tt | logic simulation (Icarus), no circuit | met |
| logic_reset | Decoder: outputs unknown after reset | <= 0 | 0 |  | tt | +0 | tt | logic simulation (Icarus), no circuit | met |
| logic_slack | Decoder through the stock OpenROAD flow: worst setup and hold slack at slow and fast Liberty, 5% derate | >= 0 | 0.033 | ns | tt | +0.033 | tt | the routed decoder (OpenROAD flow, slow and fast Liberty) | met |
| logic_routed | Decoder through the stock OpenROAD flow: routing DRC violations, unrouted nets and antenna violations | <= 0 | 0 |  | tt | +0 | tt | the routed decoder (OpenROAD flow, slow and fast Liberty) | met |

### The project's own rows

| row | what it holds | limit | worst | unit | where | margin | held at | source | status |
|---|---|---|---|---|---|---|---|---|---|
| mirror_headroom | The bias cell's pMOS mirrors: least margin of source-drain voltage above PSP's saturation voltage, loaded by the stages (design review L5) | >= 0.03 | 0.042304 | V | slow | +0.0123 | every corner | schematic | met |
| iref_headroom | The iref pin at least 0.25 V below vcc (architecture, Budgets: headroom) | >= 0.25 | 0.33427 | V | cold | +0.08427 | every corner | schematic | met |
| trim_bench_agrees | The trim sweep (no decoder, 27 C, 1.2 V, no mismatch) reads the untrimmed level ratios as the levels bench does: worst difference | <= 0.3 | 0.071496 | % | tt | +0.2285 | tt | att_array extracted, other blocks schematic | met |
| off_level_typ | Level 0 below level 1, at typical: the row the planted fault off_sw_line is aimed at | >= 20 | 30.747 | dB | tt | +10.75 | tt | att_array extracted, other blocks schematic | met |
| trimmable | A part of the corner's process, without mismatch, trimmed at 27 C and 1.2 V: the trim procedure finds its six codes (1 when it refuses the part, which then runs untrimmed) | <= 0 | 0 |  | tt | +0 | every corner | att_array extracted, other blocks schematic | met |
| trimmable_walk | The same for the walk's part: the trim procedure finds its codes | <= 0 | 0 |  | tt | +0 | every corner | att_array extracted, other blocks schematic | met |
| model_pout_l7 | The model's level-7 output power (code 7, settled) against the specification's 4 dBm: the row the planted fault pd2_deq_half is aimed at | >= 4 | 3.8908 | dBm | slow | -0.1092 | slow | model, against transistors (att_array extracted, other blocks schematic) | missed |
| function_trimmed | The trimmed walk: the 16-chip level walk at the codes the trim procedure gives the corner's part (trimmed at 27 C and 1.2 V), worst chip N >= 1 against sqrt(N) times the mean of the level-1 chips: the trimmed ratios as the part is used, chip by chip (design review C3), held to the specification's trimmed limit | <= 6 | 3.088 | % | cold | +2.912 | every corner | att_array extracted, other blocks schematic | met |
| law_driven_typ | The drawn and extracted array's whole level states (every level at trim code 7) on the attenuator node as the chain makes it in the same run (the chain without the array, L2 as the driver has it, every line low through its decoder output cell): worst A_N/A_1 against sqrt(N) p_N, N = 2..7 (architecture, The attenuator; design review C4, D3) | <= 0.3 | 0.035881 | % | tt | +0.2641 | tt | att_array extracted, other blocks schematic | met |

27 rows measured, missed: pout_l7, vc_peak_l7, pae_l7, model_pout_l7;
every row measured. A stretch row is printed and gates nothing.

Source, from each bench's cells.spice in the run (the sign-off tool writes there the cells it gave the bench, and marks the extracted ones):

- bias_dc: schematic: bias, ind_q12, pa, pd1, pd2, pd3
- decoder_flow, decoder_sim: no cells (the decoder's logic: its Icarus bench and its OpenROAD flow)
- law_driven, levels, model, trim, walk: extracted: att_array; schematic: bias, ind_q12, off_sw, pa, pd1, pd2, pd3
- quiet, stab: extracted: att_array; schematic: bias, ind_q12, off_sw, pa, pd1, pd2, pd3, sg13g2_buf_16, sg13g2_buf_8
- every bench that drives the decoder's lines: the decoder's output cells (cells/decoder_lines.sp) as the kit's transistor netlists of sg13g2_stdcell, which each run's header.spice includes (the configuration's [spice] include); a plain deck's cells.spice also lists the ones it uses

What the netlist column of the run's spec/values.csv says, against what the benches simulated; the Source column above is taken from the cells.spice files, not from that column:

| netlist column of values.csv | what the benches simulated (cells.spice) | rows |
|---|---|---|
| configured | logic simulation (Icarus), no circuit | logic_bench, logic_reset |
| configured | the routed decoder (OpenROAD flow, slow and fast Liberty) | logic_slack, logic_routed |
| schematic | att_array extracted, other blocks schematic | function_typ, function, pout_l7, vc_peak_l7, ratio_trimmed, ratio_untrimmed, off_level, quiet, transition, pae_l7, pdc_l7, stability, trim_bench_agrees, off_level_typ, trimmable, trimmable_walk, function_trimmed, law_driven_typ |
| schematic | model, against transistors (att_array extracted, other blocks schematic) | model_l7, model_yield, model_pout_l7 |
| schematic | schematic | mirror_headroom, iref_headroom |

## Curves

All from the run's bench folders; nothing here is simulated again.

![Levels at each corner](levels.png)

Output amplitude of each level with every trim code at 7 (untrimmed), at each corner, from the
levels bench's p0_dbm..p7_dbm (spec/levels/CORNER/command.log); the line of each corner is
sqrt(N) times its own level 1.

![The walk's envelope](walk_envelope.png)

The envelope (ammlevelpa.measure.envelope: I/Q with the known carrier, one-cycle average) of the
walk at tt and slow, untrimmed (spec/walk/CORNER/walk.txt; its chip error
read again here agrees with the printed chip_err_pct). Black: sqrt(N) times the mean of the
level-1 chips over each chip's reading window (the last 40 % of the chip, placed by the
decoder's latency).

![Trimmed and untrimmed ratio errors](trim_ratio_errors.png)

The worst level ratio error of each mismatch seed of the trim bench (spec/trim/*_sample_*/
command.log): untrimmed at 27 C, 1.2 V, and after one trim at 27 C, 1.2 V, the worst of the
four conditions 1.14 / 1.26 V at 0 / 85 C.

![Level 7 at the corners](level7.png)

Level 7 from the levels bench: output power and PAE at the worst of its five readings (code 7
after level 6, the trimmed code, each right after level 0, and the trimmed code as the first
level after the operating point, the idle state), and the highest collector voltage of any HBT
over the run.

## Layout

![The attenuator array as drawn](att_array_layout.png)

The attenuator array, the drawn core (att_array_layout.png, drawn by `make layout-png`; not redrawn
here). Its own sign-off (build/signoff/att_array/report.json): verdict **PASS**, area 21615 um2.

| check | item | status | result |
|---|---|---|---|
| drc | att_array | pass | no violation |
| lvs | att_array | pass | 62 devices and 32 ports match |
| lvs | att_array/port_order | pass | as the configuration's ports |
| pex | att_array | pass | 437.9 fF and 0 resistors of wiring in build/signoff/att_array/netlists/att_array.spice |
| spec | catt_reactance | pass | 4.731634 ohm (at most 5) at slow; 3 values from 3.8739 to 4.7316 |
| spec | law_drawn_typ | pass | 0.04240569 % (at most 0.3) at tt |
| spec | corners | pass | tt, slow, fast |
| faults | drain_via | pass | caught by lvs:att_array: sg13_lv_nmos: 52 in the layout, 30 in the schematic (parallel ones as one); 114 nets in the ... |

## Trim procedure

    python -m ammlevelpa.trim levels.csv

levels.csv has the header `level,power_dbm` and one row for each level 1..7: the power of the
level held until the power meter settles, every trim code at the untrimmed 7, read at 27 C and
1.2 V. The procedure prints six lines `trimN = CODE` (N = 2..7, CODE 0..15), to be applied to
the static pins as trim[(N-2)*4 + b] = bit b of CODE. It prints a message on stderr and exits
non-zero for a file it cannot use, a part out of the trim range, or a part whose powers do not
rise with the level, which it refuses even where every level lies inside the trim range. It
aims each ratio read on held levels at sqrt(N) h_N, where h_N carries the measured difference
between a level held until settled and the same level 4 ns into a rising sweep, as the part is
used (ammlevelpa/held_law.py, from `make settle`; up to 0.7 % at the fast process).

Worked example: the seed of the run's trim bench with the largest untrimmed ratio error
(tt sample 8). The bench reads each level held 4 ns (levels_4ns.csv) and gives the
procedure what a tester reads of the same part, each level plus the measured held difference
(spec/trim/tt_sample_8/levels.csv):

```
level,power_dbm
1,-1.684736
2,1.420187
3,3.236832
4,4.611965
5,5.630421
6,6.508574
7,7.225699
```

The procedure, run on that file when this datasheet was generated, prints:

```
trim2 = 7
trim3 = 8
trim4 = 9
trim5 = 9
trim6 = 9
trim7 = 10
```

the codes the run used for that seed. Its worst ratio error went from
5.51 % untrimmed (27 C, 1.2 V) to 3.00 % trimmed
(worst of 1.14 / 1.26 V at 0 / 85 C).

## Outside CI

`make mc`: not run for this datasheet (no build/mc/*.table.md was found).

`make crossings` (the crossings of the ranges outside the locked corners, build/crossings, values.csv file time 2026-12-21 20:12 UTC), every row measured there:

| crossing | MOS | resistors | capacitors | HBT | vcc (V) | temperature (C) |
|---|---|---|---|---|---|---|
| fast_hot_low | mos_ff | res_wcs | cap_wcs | hbt_bcs | 1.14 | 85 |
| ss_wcs | mos_ss | res_wcs | cap_wcs | hbt_wcs | 1.14 | 85 |
| ff_bcs | mos_ff | res_bcs | cap_bcs | hbt_bcs | 1.26 | 0 |
| fs_slow | mos_fs | res_bcs | cap_bcs | hbt_wcs | 1.14 | 85 |
| sf_fast | mos_sf | res_wcs | cap_wcs | hbt_bcs | 1.26 | 0 |

| row | limit | worst | unit | where | margin | source | status |
|---|---|---|---|---|---|---|---|
| pout_l7 | >= 4 | 3.7527 | dBm | fs_slow | -0.2473 | att_array extracted, other blocks schematic | missed |
| vc_peak_l7 | <= 1.6 | 1.6742 | V | sf_fast | -0.07422 | att_array extracted, other blocks schematic | missed |
| off_level | >= 20 | 28.35 | dB | ss_wcs | +8.35 | att_array extracted, other blocks schematic | met |
| pae_l7 | >= 6 | 5.4969 | % | fs_slow | -0.5031 | att_array extracted, other blocks schematic | missed |
| pdc_l7 | <= 60 | 75.808 | mW | sf_fast | -15.81 | att_array extracted, other blocks schematic | printed, not judged: the row holds at tt only (missed against its limit) |
| stability | >= 1 | 1.0537 |  | ff_bcs | +0.05369 | att_array extracted, other blocks schematic | met |
| mirror_headroom | >= 0.03 | 0.041905 | V | fs_slow | +0.0119 | schematic | met |
| iref_headroom | >= 0.25 | 0.42212 | V | ss_wcs | +0.1721 | schematic | met |
| trim_bench_agrees | <= 0.3 | 2.3689 | % | fast_hot_low | -2.069 | att_array extracted, other blocks schematic | printed, not judged: the row holds at tt only (missed against its limit) |
| off_level_typ | >= 20 | 28.35 | dB | ss_wcs | +8.35 | att_array extracted, other blocks schematic | printed, not judged: the row holds at tt only (met against its limit) |
| trimmable | <= 0 | 0 |  | fast_hot_low | +0 | att_array extracted, other blocks schematic | met |

Missed at the crossings: pout_l7, vc_peak_l7, pae_l7. signoff/pending has no row on the crossings. Rows whose benches the crossings do not run are not shown.
