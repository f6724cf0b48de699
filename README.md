# RESUB

RESUB sizes the pixel of a readout IC for cooled long-wave infrared focal planes, where the background current is far larger than the signal and every pixel subtracts it in short pulses. The subtractor is a self-cascode pair with a switch. M1 (drain on the integration node V_INT) is wide and works as the cascode, M2 below it is long and sets the pulse current I_sub in strong inversion, and M3 below M2 switches the current on for t2 in every period. You give RESUB a specification and a kit name (`sky130A` or `ihp-sg13g2`), and it returns device sizes, the pulse timing, a schematic netlist written from a Jinja2 template, and a layout drawn with gdstk by `make`.

The subtractor is biased from a diode-connected replica of M1, M2 and M3 with the cell's own sizes, fed by a reference current of 3.28 uA (the published pulse current). Every bench and the bias step generate VB this way, so I_sub stays at the reference at every corner and the overdrive follows the corner.

## Set-up

You need the machine's tools on PATH (ngspice 45, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, and `signoff`) and the kits under `$PDK_ROOT`. From a fresh clone:

| what | command |
|---|---|
| main job: build every schematic, layout, bias and timing file, extract and calibrate, then sign off | `python3 -m pip install -e ".[test]" && make signoff` |
| tests | `python3 -m pip install -e ".[test]" && make test` |

`.ci/run` does both and prints `signoff/pending`. The packages are the ones the requirements name: numpy, scipy, sympy, jinja2, gdstk and pytest, all served by PyPI.

## Sign-off

The project's sign-off is the `signoff` command, which is installed on the machine and is a tool the project needs. `signoff run signoff/pixel_sky130.toml` runs the kit's DRC and LVS on every drawn cell, extracts it with Magic, runs the project's benches on the extracted netlist at the six locked corners, and holds each figure against the specification's table. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

The benches `isub_gate` and `isub_vint` run as signoff commands (`benches/subtractor_bench.py`). They read the bias for the corner from `build/sky130A/bias.toml`, fail when that file was written for other sizes, and include the netlist that signoff extracted with Magic, wire resistance included (`parasitics = "rc"`).

| row | limit | worst of the six corners |
|---|---|---|
| isub_gate_m2 | at most 4.0 % | 3.50 % at ff_cold |
| isub_gate_m1 | at most 4.0 % | 0.32 % at ss_cold |
| isub_prediction | within 25 % | +12.9 % at ss_cold |
| isub_vint | at most 1.0 % | 0.60 % at ss_cold |
| isub_replica (project row) | 3.2 uA to 3.36 uA | 3.270 uA at ss_cold |
| subtractor_residual (project row) | within 10 mV | -1.88 mV at ff_cold |

These figures come from `signoff run signoff/pixel_sky130.toml` in the clean CI run of commit de1a30f, on the sizes of the last `make size`, with 46.8 fF and 1,284 resistors of extracted wiring. `subtractor_frame` runs a whole frame at I_s = 0 and I_back = 100 nA with the corner's calibrated timing on the extracted subtractor, a 2 pF bench capacitor and an ideal current source, and prints V_INT - V_R at its end and the least and greatest V_INT. Over the six corners the least V_INT was 0.662 V to 0.665 V and the greatest 0.746 V to 0.749 V. The specification's own `residual` row waits for the pixel. The planted faults are caught: the M3 short by LVS, the deleted guard ring by the guard-ring check, and the fourfold M2 by `isub_gate_m2` at all 12 points (5.0 % to 7.4 %). The M2 fault's build remakes the bias alone (`make -B bias`), because the subtractor benches read nothing else that the sizes set. The replica and the bias file then carry the fourfold M2, while the drawn and extracted cell keeps its sized M2.

`signoff run signoff/pixel_ihp.toml` holds the SG13G2 subtractor to the same rows. Its benches read `build/ihp-sg13g2/bias.toml` and load the kit's corner libraries, with res, cap and hbt at wcs for the ss corners and at bcs for the ff corners, as the locked limits give them.

| row | limit | worst of the six corners on SG13G2 |
|---|---|---|
| isub_gate_m2 | at most 4.0 % | 3.44 % at ff_cold |
| isub_gate_m1 | at most 4.0 % | 0.12 % at ss_hot |
| isub_prediction | within 25 % | -14.0 % at ff_cold |
| isub_vint | at most 1.0 % | 0.52 % at ss_hot |
| isub_replica (project row) | 3.2 uA to 3.36 uA | 3.279 uA at ss_hot |

These figures come from `signoff run signoff/pixel_ihp.toml` on the working tree of commit b9983ce, run on 2026-12-23 with 29.3 fF and 127 resistors of extracted wiring. Its three faults were caught: the fourfold M2 by `isub_gate_m2` at all 12 points (4.31 % to 6.40 %), the M3 short by LVS, and the deleted guard ring by the guard-ring check. The pixel's rows (bsnu, residual, linearity, width and height) wait for the pixel, so the run ends in SIGNOFF FAIL on the rows that `signoff/pending` lists. At the typical corner the simulated M2 error of 2.81 % lies within 7 % of the square law's 2 dV / (V_B - V_T2) = 2.64 %, and the table's V_T2 of 0.5628 V is within 6 mV of a lone M2's 0.5681 V at the cell's gate voltage (`tests/test_sizing.py`).

## Flow

| step | command | output |
|---|---|---|
| characterise the four devices (result committed) | `make tables` | `tables/KIT/DEVICE_CORNER.csv`, `tables/KIT/mismatch.csv` |
| size the subtractor on both kits (result committed) | `make size` | `design/sky130A/subtractor.toml`, `design/ihp-sg13g2/subtractor.toml` |
| size the BDI stage (result committed) | `make bdi` | `design/sky130A/bdi.toml` |
| BDI benches on its schematic | `resub bdi-bench --kit sky130A` | printed |
| schematics | `make schematics` | `build/KIT/spice/resub_subtractor.spice`, `build/sky130A/spice/resub_bdi.spice` |
| layouts | `make layouts` | `build/KIT/gds/resub_subtractor.gds`, `build/sky130A/gds/resub_bdi.gds` |
| replica bias per corner | `make bias` | `build/KIT/bias.toml` |
| pulse timing | `make timing` | `build/sky130A/timing.toml`, `build/sky130A/pulses_NNna.spice` |
| extraction by signoff | `make extract` | `build/extracted/resub_subtractor.spice` |
| pulse-charge calibration per corner | `make calibrate` | `build/sky130A/calibration.toml` |
| published operating point (a comparison) | `resub published --kit sky130A` | printed |
| guard-ring check | `make check-guard-ring` | pass or fail |

The sizer reads the devices from the characterisation tables. Its first guess of M2 is the widest shape whose overdrive, V_GS of M2 alone in saturation at I_sub minus its threshold, is at least 0.5 V at every corner, with the gate area that the mismatch bar needs at that overdrive. It then tries M2 at 1.1, 1.05, 1.0 and 0.95 times that W/L as two parallel fingers, and M1 from the kit's minimum length up in 0.1 um steps with more fingers each time, keeping only sizes whose drawn cell is at most 45 um on its longer side. It accepts the first size, in that order, that meets its bars in simulation at the typical corner (tt, 27 C) and the six locked corners:

| bar | value |
|---|---|
| W1/L1 against W2/L2 | at least 64 |
| M2 gate area | 3 sigma of I_sub within 2 % at 0.5 V overdrive (A_VT of 8.19 mV um from the tables, so 24.1 um2) |
| M2 error for 10 mV in series with its gate | at most 3.6 % |
| prediction 2 dV / (V_B - V_T2) against that error, each sign on its own | within 15 % |
| I_sub change from 0.65 V to 2.0 V on V_INT | at most 0.8 % |

V_T2 in the prediction and in the bias file is the model's threshold of M2 at its current density and V_DS = 0.3 V, read from the table of the corner. M1 at the minimum length of 0.5 um has too little gain to hold I_sub flat over V_INT, so the sizer lengthens it (see `doc/design_review.rst`, DR7). The accepted sizes and their figures per corner are recorded in the sizes file, together with the M2 error of the same cell with a fourfold M2, rebiased by its own replica. That figure is printed for information and is no bar, because no size is chosen so that the planted fault gets caught. On SKY130, the `make size` run whose sizes were committed in 15e9f7f (then SKY130 alone, the command that `make size-sky130A` runs now) took 4.5 minutes on 8 cores and accepted the 478th candidate, M1 at 34 x 1.15/0.7 um over M2 at 2 x 1.15/11.29 um, with M3 at 1.15/0.5 um.

On SG13G2 all 1,004 candidates of the first four shapes missed, each with an M2 error of 3.60 % to 4.22 % at tt 27 C or a cold corner. The sizer then tries M2 at 0.9, 0.8, 0.7 and 0.6 times the first guess, whose higher overdrive lowers the error. `resub size --kit ihp-sg13g2` (the command of `make size-ihp-sg13g2`), run with `--jobs 5` on 8 cores on 2026-12-23 on the tree of commit 2ef7555 and committed in b9983ce, took 59 minutes and accepted the 1,189th candidate, the first at 0.6 times: M1 at 9 x 0.8/0.45 um over M2 at 2 x 0.8/10.8 um, with M3 at 0.8/0.45 um. Its M2 error is 3.44 % at ff_cold, the worst of the seven corners, and the fourfold M2 gives 3.89 % to 6.06 %.

## Characterisation

`make tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 on SKY130 and sg13_hv_nmos and sg13_hv_pmos on SG13G2 at tt 27 C and the six locked corners, with the model sections that signoff loads (the combined library on SKY130, the corner libraries with their OSDI models on SG13G2). Each table holds one device at one corner, W = 5 um and V_SB = 0, for L at the kit's minimum, 1, 2, 4, 8 and 16 um, V_DS of 0.3 V and 1.65 V, and V_GS from 0.05 V to 3.3 V in 50 mV steps. PMOS voltages and currents are given as magnitudes. Rows below 1 pA/um are left out, because junction leakage there swamps the channel current.

| column | meaning |
|---|---|
| `id_ua_per_um` | drain current per um of width |
| `gm_id_per_v` | gm / I_D |
| `vth_v` | the model's threshold at the operating point |
| `vt_cc_v` | constant-current threshold, V_GS at 100 nA x W/L |
| `gds_id_per_v` | gds / I_D |

`tables/KIT/mismatch.csv` gives A_VT of each device from 800 fixed-seed samples of a 2 um x 2 um device in the kit's mismatch section at tt 27 C. The sizer takes the minimum length and A_VT from these files.

`resub.characterise.Table.point` interpolates one curve in gm/ID or in current density, and between lengths in log(L). It refuses a point outside the table, a V_DS that was not swept, and a gm/ID that one curve reaches more than once. The last happens on the long SKY130 devices, whose gm/ID dips and rises again in moderate inversion, so look those up by current density. The tests hold the tables against the physics at one point per device: the weak-inversion gm/ID against 1/(n U_T) with n from the subthreshold swing, and the tabulated thresholds against a separate fine sweep that ngspice's measure reads at 100 nA x W/L. A_VT is held against the kit's own mismatch parameters, and one table (nfet_g5v0d10v5 at ss_cold) is rebuilt and compared with the committed one.

## Timing

In every period the subtractor is off for t1 and on for t2, N periods follow each other, and a last integration of t3 ends the frame. The charge balance is [N (t1 + t2) + t3] I_back = N Q, where Q is the charge that one pulse removes. I_sub and t2 are chosen once per design and are the same for every I_back, so only t1, t3 and N follow the background. `resub timing` (run by `make timing`) chooses t2 as the longest pulse on the 10 ns clock whose sawtooth keeps its bottom at or above 0.65 V at the least I_back, with I_sub of every corner from the bias file and 5 mV of the budget held back for the charge that the switching itself moves. For the default specification that is t2 = 50 ns and Q = I_sub t2 = 164 fC.

Every pulse start is the ideal start of a balanced sawtooth, k T + t1 / 2 with T = Q / I_back, rounded to the clock. This dithers t1 with error feedback, so the charge error never exceeds half a clock tick (0.75 fC at 150 nA) after any period, and the first integration of about t1 / 2 makes the sawtooth straddle V_R. The frame T_INT' holds N whole periods and differs from T_INT by less than half a period. `resub timing` prints the table below, writes it to `build/sky130A/timing.toml`, and writes each pulse train as a PWL source for the benches (`build/sky130A/pulses_NNna.spice`). It refuses an I_back outside the specification's range, a t1 shorter than one tick, a negative t3, a ripple that takes the sawtooth below 0.65 V, and a missing or garbled input.

| I_back | N | first t1 | t1 | t3 | T_INT' | least V_INT | greatest V_INT |
|---|---|---|---|---|---|---|---|
| 50 nA | 823 | 1610 ns | 3230 ns | 1620 ns | 2699.44 us | 0.6595 V | 0.7403 V |
| 100 nA | 1646 | 790 ns | 1590 ns | 800 ns | 2699.44 us | 0.6600 V | 0.7395 V |
| 150 nA | 2470 | 520 ns | 1040 ns to 1050 ns | 520 ns | 2700.53 us | 0.6605 V | 0.7393 V |

These are the nominal figures of `resub timing --kit sky130A`, with Q = I_sub t2. `tests/test_timing.py` solves the summed balance with sympy, with the dithered t1 of every period as exact rationals, and holds the tool's t3 to that solution within half a tick at 50, 100 and 150 nA and with t1 just above and just below a clock edge.

## Calibration

The charge that a pulse really removes is larger than I_sub t2, because the inner nodes X and Y float up while M3 is off and recharge from V_INT after every pulse. No hand model reaches the 74 ppm of the background charge that the residual row allows, so `resub calibrate` measures the pulse charge at each locked corner on the netlist that signoff extracts, with the corner's nominal models and its res and cap sections. VB is held by a source at the corner's replica voltage from the bias file, as the decoupled bias line of the array gives it. The build runs `make`, then `make extract` (`signoff extract`), then `make calibrate`, and only then `signoff run`.

At each corner the calibration takes these steps:

1. It holds V_INT with a source at the bottom, middle and top of the sawtooth for six periods, and integrates the source's current over the last three. The three settled charges must agree within 0.1 %, and their mean is the first estimate.
2. It runs 100 periods of the free-running sawtooth with that charge and corrects it by the drift of the peaks, because V_INT swings by the whole ripple in every pulse of a frame.
3. It trims with whole frames at I_s = 0 and I_back = 100 nA, at most four, until V_INT - V_R at the end lies within 2 mV, and fails when the last is still outside. A frame that sagged below 0.65 V has met the subtractor's knee, where the end residual no longer measures the charge, so the drift of its early peaks is used instead. Otherwise the correction is the residual over its sensitivity to the pulse charge, first from the held charges' rise with V_INT and then from the last two frames.
4. It runs the last frame again at reltol 1e-5, whose residual must lie within 5 mV.

Every run uses reltol 1e-4, chgtol 1e-16, trtol 1, the KLU solver and a maximum step of 1 us. In a probe of the first 70 periods of the ff_cold frame, run outside CI on the deck that `resub calibrate` writes with only its options changed, ngspice's default chgtol of 10 fC and trtol of 7 drifted as if every pulse took 0.296 fC more than the timing's charge, against 0.250 fC at reltol 1e-6 with chgtol 1e-18. The difference would move the end of a frame by about 30 mV. The chosen settings gave 0.253 fC. `build/sky130A/calibration.toml` records these tolerances, the pulse charge of every corner, and digests of the extracted netlist and of the timing file. The digest maps each of Magic's pieces of a net to its net and sorts the elements, because Magic numbers the pieces anew in every extraction. The frame bench fails as stale when either digest differs.

The clean CI run of commit de1a30f calibrated the six corners as below. The held charge is the mean of the three levels, the refined one comes from the 100 free-running periods, and the residuals are V_INT - V_R at the end of the last frame.

| corner | I_sub t2 | held | refined | calibrated | frames | residual at reltol 1e-4 | at reltol 1e-5 |
|---|---|---|---|---|---|---|---|
| tt_cold | 164.0 fC | 189.743 fC | 190.032 fC | 190.041 fC | 2 | +0.17 mV | +5.41 mV |
| tt_hot | 164.0 fC | 196.765 fC | 197.244 fC | 197.687 fC | 3 | +0.92 mV | +1.17 mV |
| ss_cold | 164.0 fC | 190.066 fC | 190.373 fC | 190.383 fC | 2 | +0.37 mV | +5.55 mV |
| ss_hot | 164.0 fC | 196.814 fC | 197.294 fC | 197.849 fC | 3 | +1.30 mV | +1.43 mV |
| ff_cold | 164.0 fC | 189.446 fC | 189.726 fC | 189.726 fC | 1 | -1.88 mV | +3.39 mV |
| ff_hot | 164.0 fC | 196.699 fC | 197.174 fC | 197.540 fC | 3 | +0.84 mV | +1.04 mV |

A pulse removes 16 % to 21 % more than I_sub t2, so each corner's timing differs while I_sub and t2 stay the same. At the cold corners the residual moves by about 5 mV between reltol 1e-4 and 1e-5, which is why the check allows 8 mV. The held and the calibrated charges come from separate benches and must agree within 1 %. In this run they agreed within 0.6 %.

## BDI stage

The BDI stage holds DET at VREF and passes the detector current through the injection device M_INT into V_INT. Its amplifier has a PMOS input pair over a PMOS tail, PMOS cascodes above the pair's drains, and an NMOS cascode mirror as the load, so the output sits at the drain of the cascode on DET's side and drives M_INT's gate. The offset is auto-zeroed during reset. DET is then shorted to VREF, M_INT's source is moved from DET onto VREF, and the output is tied onto the storage capacitor CAZ at the gate of an auxiliary PMOS pair, whose other gate sits at VAZR, near the output's working level. `resub bdi --kit sky130A` (run by `make bdi`) sizes the stage from the characterisation tables into `design/sky130A/bdi.toml`, and the schematic is written from `resub/templates/sky130A/resub_bdi.spice.j2`. `make layouts` draws it as `resub_bdi`, and `signoff run` holds it to three project rows on the extracted cell.

| port | meaning |
|---|---|
| DET | detector node, the amplifier's inverting input and M_INT's source |
| VINT | M_INT's drain, the integration node |
| VREF | reference for DET |
| VAZR | level that the auto-zero stores the correction against |
| AZ, AZB | auto-zero phase and its complement |
| VBP, VBPC, VBNC | tail, PMOS cascode and NMOS cascode biases from the periphery |
| OUT, GINT | amplifier output and M_INT's gate, which the pixel ties together |
| CAZ | storage capacitor, brought out for the benches |
| VDD, VSS | supply |

| part | choice |
|---|---|
| M_INT | pfet_g5v0d10v5 at L = 4 um, the narrowest width whose gm/ID at 150 nA stays at 80 % of its weak-inversion peak at every corner (12.6 um), in an n-well on DET |
| input pair | pfet_g5v0d10v5 at L = 1 um and 50 nA a side, W/L from 100 upward until every corner leaves headroom (150), in an n-well on its common source |
| tail | pfet_g5v0d10v5 at 8.95/2 um and 100 nA, in weak inversion at 80 % of its peak gm/ID |
| cascodes | pfet_g5v0d10v5 at 20/1 um, their gate 0.15 V below the level that saturates the pair |
| loads | nfet_g5v0d10v5 cascode mirror at 0.42/16 um, the narrowest and longest device in the tables, which still leaves gm/ID at 9 /V at 50 nA |
| auto-zero input | an auxiliary PMOS pair at 0.42/16 um and 3.25 nA a side, 21.0 times below the main pair's gm by the tables and 25.3 times in simulation at tt 27 C |
| auxiliary tail | pfet_g5v0d10v5 at 4.65/12 um on the main tail's gate, its width read from the tables at the main tail's V_SG for 6.5 nA |
| switches | DET to VREF by a pfet_g5v0d10v5 of 10/0.5 um, M_INT's source onto DET or onto VREF by two of 5/0.5 um, the output onto CAZ by an nfet_g5v0d10v5 of 0.42/0.5 um |
| compensation | 727 fF at the output, for 65 degrees of phase margin by the two-pole estimate at every corner, at 50 nA and 150 nA, because the extracted wiring takes several degrees |
| storage | 849 fF, so that its kT/C, over the gm ratio and times T_INT / (R_det C_INT), is a third of the smallest signal's 13.5 mV (4.5 mV rms), drawn 15.24 um x 27.43 um beside the compensation capacitor |

During auto-zero the output sits on CAZ, where the auxiliary pair holds it at VAZR plus the gm ratio times the offset, up to about 150 mV away, and M_INT's gate follows it. Two switches therefore move M_INT's source from DET to VREF for that phase, so that the switch from DET to VREF carries only the detector current and no drop of M_INT's current is stored as offset. The detector current's drop across that switch is the same in every pixel. It raises the mean of DET - VREF after auto-zero from 0.11 mV at 50 nA to 0.23 mV at 150 nA at tt -40 C, and leaves the spread alone. With M_INT kept on DET, the larger offsets turned M_INT on through that switch during auto-zero, even at 40 um, and part of its drop stayed at DET.

The headroom takes V_DS,sat as 2 / (gm/ID) and V_INT up to V_R + I_s T_INT / C_INT plus half the 100 mV ripple budget, 2.10 V. VREF must lie above that top plus V_SD,sat of M_INT at 150 nA, and below VDD less V_SD,sat of the tail and V_SG of the pair. The sizer takes the middle of the window that all seven corners leave, 2.246 V in a window of 35 mV, and fails when that window is under 30 mV. The slow cold corner leaves the least, 72 mV, and with an input pair of W/L 100 the window was 20 mV.

| corner | V_SG of the pair | VREF from | VREF to | margin |
|---|---|---|---|---|
| tt_27 | 0.729 V | 2.210 V | 2.468 V | 258 mV |
| tt_cold | 0.911 V | 2.192 V | 2.309 V | 117 mV |
| tt_hot | 0.571 V | 2.228 V | 2.606 V | 379 mV |
| ss_cold | 0.956 V | 2.192 V | 2.263 V | 72 mV |
| ss_hot | 0.618 V | 2.228 V | 2.560 V | 332 mV |
| ff_cold | 0.865 V | 2.191 V | 2.354 V | 163 mV |
| ff_hot | 0.524 V | 2.228 V | 2.654 V | 426 mV |

`resub bdi-bench --kit sky130A` runs the stage's benches on its schematic, 308 runs in 289 s with two jobs. The loop bench breaks the loop at M_INT's gate and reads the DC loop gain and the phase margin. The headroom bench holds CAZ at its stored value and sweeps V_INT from 0.65 V to 2.10 V, and reads the shift of DET and V_SD of M_INT at the top. The offset bench runs 50 us of auto-zero and 200 us of the loop after it, and reads DET - VREF at the end, its drift over the last 100 us, and the time after auto-zero from which DET stays within 20 uV of the line through its two late points. A bench without correction holds CAZ at VAZR and reads the amplifier's own offset. A DET shift of 10 uV turns into 10 pA through R_det = 1 MOhm, which is 1 % of the 1 nA signal, so the linearity budget allows 10 uV.

| figure | limit | worst of seven corners, at 50 nA and 150 nA |
|---|---|---|
| phase margin | at least 45 degrees | 54.3 degrees at ff_cold, 50 nA |
| DC loop gain | | 62.0 dB at ff_hot, 50 nA |
| DET shift over V_INT | at most 10 uV | 1.78 uV at ff_hot, 50 nA |
| V_SD of M_INT at the top of V_INT | | 0.146 V |
| 3 sigma of DET - VREF after auto-zero, 40 samples | at most 1.29 mV | 0.069 mV at tt_hot, 150 nA, about a mean of 0.294 mV |
| settling of DET after auto-zero, within 20 uV | | 12.9 us at tt_hot, 50 nA |

These figures come from one `resub bdi-bench --kit sky130A --jobs 2` run on the sizes of commit c254c58, which are those now committed.

The amplifier's own offset before auto-zero is the sum of the matched pairs' Pelgrom terms referred to the input, 1.40 mV from the input pair, 1.89 mV from the loads through their gm share of 0.42 and 0.32 mV from the auxiliary pair, 2.38 mV in all. The 40 samples without correction at tt 27 C gave a sigma of 2.11 mV in the same run, and `tests/test_bdi.py` holds the two within 20 %. After auto-zero, `tests/test_bdi_zeroing.py` divides that sum by the gain of the auxiliary loop, gm of the auxiliary pair times the output resistance from the tables at tt 27 C (224), which gives 0.011 mV. The test's 40 samples of the schematic at tt 27 C and 100 nA gave a sigma of 0.019 mV, within the factor of 2 that it allows (run on the tree of commit c7de3e0 on 2026-12-23). At the typical corner and 50 nA, M_INT's gm/ID was 19.2 /V against 21.3 /V for 1/(n U_T), with n from the table's weak-inversion peak. The simulated phase margin there was 61.3 degrees against 69.9 degrees by the two-pole estimate, which leaves out the poles of the cascodes and the mirror. That is 8.6 degrees apart, past the 8 degrees that `tests/test_bdi.py` allows, so the comparison stands there as a listed miss.

The auxiliary tail was first drawn as a minimum-width device scaled from the main tail by W/L. In simulation it carried 24 nA in place of 4 nA, because the narrow device's threshold sits lower and weak inversion turns that into a factor of six, so the gm ratio was 9.8 and not the sizer's. The sizer now reads the tail's width from the tables, at L = 12 um so that the tail stays one finger under 5 um wide, and a test holds the simulated ratio, the correction stored on CAZ for 1 mV in series with the main pair's gate, within 25 % of the sizer's and above 20.

The auxiliary tail current also sets the widest offset that the auto-zero can cancel. A fully steered auxiliary pair pushes its whole tail current into the output and no more, so the widest offset is the tail current over gm of the main pair. At 2 nA a side the tables put it at 2.9 mV at tt -40 C, against a 3 sigma offset of about 7 mV before auto-zero. `signoff sim signoff/pixel_sky130.toml bdi_offset --corner tt_cold` on the extracted cell of commit 8e49353 then gave samples from -3.24 mV to +2.12 mV and 2.25 mV at the far end of mean plus 3 sigma, against the 1.29 mV limit. The sizer therefore takes 3.25 nA a side, the most that keeps the gm ratio above 20 by the tables at tt 27 C. It prints the widest offset that the tables let it cancel, 4.76 mV at ss -40 C. `tests/test_bdi.py` puts that offset, with either sign, in series with the main pair's gate at tt -40 C and ss -40 C, and DET - VREF after auto-zero moves by at most 0.07 mV. The tables read the 0.42 um pair's gm ratio about 20 % low, which is why it simulates at 25.3. The storage capacitor grows as the square of the ratio to hold the sampled noise, and the auxiliary pair's own Pelgrom term is now over a fifth of the input pair's, which `tests/test_bdi.py` keeps as a listed miss. A degenerated auxiliary pair would widen the correction range without losing the ratio, and is not built.

The drawn `resub_bdi` splits every device into equal fingers and puts the input pair in ABBA order with dummies at both row ends. The loads and their cascodes are drawn as series halves in a cross-quad over two rows, and the auxiliary pair as halves in the order A1 A2 A2 A1, with a dummy between every two halves, so that each matched pair shares one centroid. The tail, the auxiliary tail, the switches at DET and the PMOS cascodes share the top row, the input pair and M_INT the second, and the auxiliary pair and the loads the three rows below. The n-wells are kept 2.0 um apart, the compensation and storage capacitors (cap_mim_m3_2) lie over the rows on one VSS metal 4 sheet, and a contacted p+ guard ring tied to VSS closes around it all. Its bounding box is 44.74 um x 37.04 um, and the `signoff run` of commit 086db16 below gives 1,656.9 um2 as its LVS area figure.

The figures below come from `signoff run signoff/pixel_sky130.toml` on commit 086db16, started 2026-12-23 at 07:34 UTC on two cores, on the extracted cell with its 433.8 fF and 1,310 resistors of wiring. The offset row samples both typical corners, tt -40 C and tt 85 C, and judges the farther end of the mean plus or minus 3 sigma.

| row (project) | limit | worst, at 50 nA and 150 nA |
|---|---|---|
| bdi_phase_margin, six corners | at least 45 degrees | 51.9 degrees at ff_cold, 50 nA |
| bdi_det_shift, six corners | at most 10 uV | 1.78 uV at ff_hot, 50 nA |
| bdi_offset, 40 samples at each typical corner | at most 1.29 mV | 0.42 mV at tt_hot, 150 nA |

At tt -40 C the 40 samples gave 3 sigma of 0.098 mV and 0.118 mV about means of 0.112 mV and 0.244 mV at 50 nA and 150 nA, and at tt 85 C 0.097 mV and 0.105 mV about 0.129 mV and 0.312 mV. In `signoff sim signoff/pixel_sky130.toml bdi_offset` on the same netlist and seeds, the samples of one corner and current spread over 0.23 mV at most, against 5.36 mV on the extracted cell of commit 8e49353. The same `signoff run` caught the narrowed gap between the two capacitors of `tests/faults/sky130_mim_spacing.patch` by DRC in `resub_bdi` (cap2m.2a).

### Area budget

The pixel's pitch is 50 um x 50 um. The sizes below are the bounding boxes drawn by `make layouts` on commit 086db16. Placed in its upper left corner with the subtractor below it, `resub_bdi` leaves a strip of 50 um x 12.96 um under the BDI and a column of 5.26 um x 37.04 um beside it. The subtractor takes 433 um2 of the strip, so 16.3 um x 13.0 um beside it and the 5.26 um column remain for M_RST, the transmission gates M_SH and M_RSEL, and the routing between the cells. The strip is only 0.12 um taller than the subtractor, so the two cells' guard rings must touch or be shared.

| item | size | area |
|---|---|---|
| pitch | 50 um x 50 um | 2,500 um2 |
| `resub_bdi`, bounding box, its capacitors included | 44.74 um x 37.04 um | 1,657 um2 |
| `resub_subtractor`, bounding box | 33.69 um x 12.84 um | 433 um2 |
| left for the switches and the routing | | 410 um2 |
| compensation and storage capacitors, cap_mim_m3_2 over the BDI's rows | 18.93 um x 18.93 um and 15.24 um x 27.43 um | 776 um2 |
| C_INT, 2 pF of cap_mim_m3_1 | | about 1,000 um2 |

C_INT lies on capm, between metal 3 and metal 4, under the BDI's capacitors, which use cap2m between metal 4 and metal 5. The BDI's VSS metal 4 sheet, 37.3 um x 36.7 um, can serve as C_INT's top plate, with a metal 3 bottom plate on V_INT. Metal 3 inside the BDI carries only its twelve verticals, 0.33 um wide, so the pixel must gather them at the cell's right side or split C_INT between them. The rest of C_INT goes over the subtractor and the switches.

## Layout

`make layouts` draws `resub_subtractor` with the project's own SKY130 primitives (`resub/layout/sky130.py`), whose rule values carry the names of the kit's rules. M1 and M2 share two stacked diffusion rows, so their finger widths are equal. Row A holds half of M1's fingers (the larger half for an odd count) and one finger of M2 at its right end; row B below it holds M2's other finger at its left end and the rest of M1, so the two M2 fingers sit on a diagonal with M1 between them. The generator draws M2 only as these two fingers. M3 has a diffusion of its own under row B's M2 finger, its Y strips continuing row B's. Every diffusion, M3's included, has a dummy gate at each end held off on VSS, and the schematic carries the same dummies. G1 and G2 run on metal 2 above row A and below row B and are joined past the rows' right ends. OUT, X and Y run on metal 2 in the channel between the rows, where row B's wiring mirrors row A's about the Y bus. The VSS line with its substrate taps runs along the bottom, and a closed p+ guard ring tied to VSS surrounds the cell. The generator refuses a cell over 45 um on its longer side. For the sizes in `design/sky130A/subtractor.toml` the bounding box of the cell is 33.69 um x 12.84 um, and `signoff run` gives 432.4 um2 as its LVS area figure.

On SG13G2, `python3 -m resub.layout --kit ihp-sg13g2 --cell resub_subtractor` draws the same floorplan with the project's own primitives in `resub/layout/sg13g2.py`, whose rule values carry the names of the kit's rules (Act, Gat, Cnt, M1, V1, M2, pSD and TGO). The devices are sg13_hv_nmos, with ThickGateOx over every activ and dummies of 0.45 um (Gat.a3), and the schematic is written from `resub/templates/ihp-sg13g2/resub_subtractor.spice.j2` with its sizes in um (`w=1.0u l=0.6u`). The floorplan differs from SKY130's in three places. The dummies are tied through a poly bar out to the VSS drops, because the kit has no local interconnect. Row B's M2 is contacted near its right end, so that M3 fits beside the contact even for a short M2. The substrate ties and the guard ring carry pSD, which must stay 0.40 um from every gate (pSD.j1). Port names lie on the metal's text purpose (Metal1 8/25, Metal2 10/25). For the sizes in `design/ihp-sg13g2/subtractor.toml` (M1 9 x 0.8/0.45 um, M2 2 x 0.8/10.8 um, M3 0.8/0.45 um) the cell is 20.67 um x 11.83 um. In the `signoff run signoff/pixel_ihp.toml` of commit b9983ce it had no DRC violation, matched 18 devices and 5 ports in LVS, and gave 244.4 um2 as the LVS area figure. `tests/test_layout_sg13g2.py` checks the floorplan on the committed sizes and on the earlier provisional ones (M1 40 x 1.0/0.6 um, M2 2 x 1.0/8.2 um), and runs the provisional cell and a wider one (M1 24 x 1.5/0.8 um, M2 2 x 1.5/12 um) through DRC and LVS.

`resub_bdi` uses further primitives. `pmos_row` draws thick-oxide PMOS fingers (pfet_g5v0d10v5) like `nmos_row`, in a p+ diffusion that an n-well encloses by 0.33 um (hvdifftap.17). The thick-oxide marker covers exactly the well, because an HV n-well must lie wholly inside it (hvnwell.9). `nwell_tap` draws a contacted n+ tap or tap row in a well of its own, and `nwell_ring` a closed n+ ring whose well covers everything inside it. A row's well and its tap's well merge when the tap lies within 0.66 um of the diffusion. Give both the same length, or draw one well over both with `nwell`, so that the merged well has no notch. Magic holds every p+ diffusion within 15 um of an n-tap contact in the same well (LU.3). `via2` and `via3` draw a lone via with pads that meet the metal area rules, and `mim_unit` draws one sky130_fd_pr__cap_mim_m3_1 with a metal 3 bottom plate 0.14 um beyond the capm top plate, which is filled with via3 up to a metal 4 plate of the same size.

The MIM's capacitance follows the kit's nominal model in the combined library (`parameters_cap_nom.spice` and `models_capacitors.spice`). The model multiplies 2 fF/um2 (sw_cap_mim_ca) by the capm's w and l, each widened by 0.15 um (sw_cap_mim_dw). That is 0.15 fF per um of perimeter and 0.045 fF per unit on top of the area term, so a 10 um x 10 um unit has 206.0 fF. `mim_size` returns the sides on the 5 nm grid for a capacitance and an aspect ratio. It refuses a side outside 2 um to 30 um, the range of the kit's own generator in Magic, which starts above the 1 um of capm.1. Note that the kit's device table gives 0.19 fF/um as the perimeter capacitance, which the model does not use.

`tests/test_layout_primitives.py` draws three test cells: four PMOS fingers with an n-well tap row, the same fingers in an n-well ring, and a 10 um x 10 um MIM unit whose plates come down to metal 2 through via2 and via3. Each is written with a schematic to a temporary folder and run through `signoff run --only drc,lvs`, which applies the kit's KLayout deck and Magic's full rules and matches the cell with Netgen. All three have no DRC violation and match their schematics. A fourth cell, a row of 40 fingers tapped only at its left end, must fail on LU.3 alone, which shows that the latch-up reach is really checked.

## Layout check

`checks/guard_ring.py` confirms with KLayout that a closed, contacted p+ guard ring surrounds every device of the subtractor. `signoff` does not judge guard rings, so this check is the project's own.

The check also covers `ihp-sg13g2`, where the ring must be Activ (1/0) under pSD (14/0), clear of NWell, GatPoly and nSD, at least 0.15 um wide (Act.a) and contacted by Cont (6/0) under Metal1 (8/0). Every Activ island that GatPoly (5/0) crosses counts as a device there, thick-oxide ones included.

## Run time

A clean clone of commit 4362709, run on 2026-12-23 as `HOME=$(mktemp -d) bash .ci/run` on the 8-core machine CI uses, took the times below, as `.ci/run` prints them. The build covers both kits, and the SG13G2 subtractor is extracted inside its own `signoff run`.

| step | time on 8 cores |
|---|---|
| install | 5 s |
| build of schematics, layouts, biases and timing on both kits | 5 s |
| `make extract` | 2 s |
| `make calibrate` (six SKY130 corners in parallel) | 887 s |
| guard-ring check, both kits | 1 s |
| tests (437 passed, 2 listed misses), with the rebuild of one characterisation table and the published point's 81 pulses | 140 s |
| `signoff lock` | under 1 s |
| `signoff run signoff/pixel_sky130.toml` (DRC, LVS, R/C extraction of the subtractor and the BDI stage, five benches at six corners, 160 offset samples, four faults) | 639 s |
| `signoff run signoff/pixel_ihp.toml` (DRC, LVS, R/C extraction, two benches at six corners, three faults) | 13 s |
| `.ci/run` in all | 1692 s |

`make size` is not part of CI. Its last runs took 59 minutes on SG13G2 and 4.5 minutes on SKY130, as the sizing above gives with the commits they were run on.

The frames set the cost, and every one is counted below in CPU-minutes of ngspice, from the CPU time that each run records in its folder in the CI run of commit de1a30f.

| item | CPU-minutes |
|---|---|
| one subtractor frame of 1,421 to 1,450 pulses at reltol 1e-4 | 2.8 to 3.5 |
| the same frame at reltol 1e-5 | 5.7 to 6.7 |
| calibration of one corner (three held runs, 100 free periods, 1 to 3 frames, the check) | 10.2 to 14.9 |
| calibration of six corners | 81.6 |
| `subtractor_frame` at six corners in `signoff run` | 19.8 |
| everything else in `signoff run` | 0.3 |
| SKY130 in all | about 102 |

The BDI stage joined later. On the working tree of commit 13338d7 with its layout merged, a whole `signoff run` took 434 s on 8 cores and 54 CPU-minutes, of which the 160 offset samples of `bdi_offset`, the loop and headroom benches and the subtractor's six frames take nearly all. A `signoff run --only faults` alone reruns the whole specification on a clean copy first and took 28 minutes there, so run the faults as part of a whole `signoff run`. With the resized stage and the offset sampled at both typical corners, the whole `signoff run` on commit 086db16 took 39 minutes on two cores and 77 CPU-minutes, faults included, and `make calibrate` took 44 minutes on the same two cores.

Wire resistance costs little in the operating-point benches. On the clean clone of commit e1598f9, the whole `signoff run` took 14.3 s with `parasitics = "rc"` and 12.0 s with `"c"`, each run once outside CI.

The pixel's frames are not built yet. Its netlist adds the BDI stage, the switches and C_INT to the 43 devices of the subtractor, so one pixel frame is estimated at 1.5 to 2 times a subtractor frame, 4.5 to 7 CPU-minutes. The pixel's calibration, its residual bench and the linearity bench's ten currents at six corners would then take about 420 to 630 CPU-minutes a kit, far over the 120 CPU-minutes that both kits may take on two cores and over the 60 minutes on 8 cores. The frame benches of the pixel therefore need a cheaper frame before they are built, and no row, corner or current is to be cut for it.

## Status

What is not met or not built yet is listed in `signoff/pending`. The SG13G2 subtractor is sized, drawn and signed off on its rows. The whole pixel, on either kit, and the SG13G2 BDI stage are not built yet. The SKY130 BDI stage is drawn, clean in DRC and LVS, and meets its three rows on the extracted cell, and with the subtractor it leaves 410 um2 of the pitch for the switches and the routing.
