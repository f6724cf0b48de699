# RESUB

RESUB sizes the pixel of a readout IC for cooled long-wave infrared focal planes, where the background current is far larger than the signal and every pixel subtracts it in short pulses. You give RESUB a specification and a kit name (`sky130A` or `ihp-sg13g2`), and it returns device sizes, the pulse timing, a schematic netlist written from a Jinja2 template, and a layout drawn with gdstk by `make`. The blocks built so far are the pulsed subtractor on both kits and the BDI input stage on SKY130.

## Set-up

You need the machine's tools on PATH (ngspice 45, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, and `signoff`) and the kits under `$PDK_ROOT`. From a fresh clone:

| what | command |
|---|---|
| main job: build every schematic, layout, bias and timing file, extract, then sign off on the committed calibration | `python3 -m pip install -e ".[test]" && make signoff` |
| tests | `python3 -m pip install -e ".[test]" && make test` |

`.ci/run` does both and prints `signoff/pending`. The packages are the ones the requirements name: numpy, scipy, sympy, jinja2, gdstk and pytest, all served by PyPI.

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
| pulse-charge calibration per corner (outside CI, result committed) | `make calibrate` | `design/sky130A/calibration.toml` |
| published operating point (a comparison) | `resub published --kit sky130A` | printed |
| guard-ring check | `make check-guard-ring` | pass or fail |

The steps whose result is committed run outside CI. The pulse-charge calibration is a design result like the sizes. `make calibrate` extracts the subtractor first and writes `design/sky130A/calibration.toml`, which records digests of the extracted netlist and of the timing file. The frame bench fails as stale when either differs, so after a change to the subtractor's layout or to the timing you must run `make calibrate` again and commit its file. CI does not run `make calibrate`, and `make signoff` builds, extracts and signs off on the committed calibration.

The design behind each step is described in its own document: Device characterisation (`doc/characterisation.rst`), Subtractor (`doc/subtractor.rst`), BDI stage (`doc/bdi.rst`), Pulse timing and calibration (`doc/timing.rst`) and Layout (`doc/layout.rst`). The findings of the design review are in Design review (`doc/design_review.rst`), the runs where the specification's ranges cross in Corner crossings (`doc/crossings.rst`), and the paper's operating point in Published operating point (`doc/published_point.rst`).

## Commands

`pip install -e` puts the `resub` command on PATH, and `python3 -m resub` is the same command. Every `resub` command takes `--kit`, and those that read the specification take it from `specs/default.toml` unless you give `--spec`. The Makefile passes each command the files and run folders that the flow table names.

`resub size` sizes the subtractor by simulation at every corner and writes `design/KIT/subtractor.toml` (`--out` for another file). `--jobs` sets the number of parallel simulations (7 by default) and `--work` the run folder.

    resub size --kit ihp-sg13g2 --jobs 5 --work build/ihp-sg13g2/size_runs

`resub bias` simulates the replica bias of a sizes file at every corner, prints VB, V_T2 and the M2 error of each, and writes the bias file.

    resub bias --kit sky130A --sizes design/sky130A/subtractor.toml --out build/sky130A/bias.toml --work build/sky130A/bias_runs

`resub netlist` writes a cell's schematic netlist. `--cell` is `resub_subtractor` (the default) or `resub_bdi`.

    resub netlist --kit sky130A --cell resub_bdi --sizes design/sky130A/bdi.toml --out build/sky130A/spice/resub_bdi.spice

`resub timing` chooses the pulse timing on the clock for the specification's I_back range. It reads `build/KIT/bias.toml` (`--bias`), writes `build/KIT/timing.toml` (`--out`), and writes the pulse trains next to it.

    resub timing --kit sky130A

`resub calibrate` measures the pulse charge on the extracted subtractor and trims it with whole frames at every corner. It reads `build/extracted/resub_subtractor.spice` (`--netlist`) and the kit's timing and bias files under `build/KIT/`, runs in `build/KIT/calibration_runs` (`--work`) with six jobs (`--jobs`), and writes `design/KIT/calibration.toml` (`--out`). Run `make extract` first.

    resub calibrate --kit sky130A

`resub published` simulates the suppression paper's operating point on the extracted subtractor as a comparison (Published operating point, section Bench).

    resub published --kit sky130A

`resub bdi` sizes the BDI stage from the characterisation tables, prints VREF, the compensation and storage capacitors and the gm ratio, and writes `design/KIT/bdi.toml`.

    resub bdi --kit sky130A

`resub bdi-bench` runs the BDI stage's benches on its schematic and prints the loop, headroom, offset and settling figures. It reads `design/KIT/bdi.toml` (`--sizes`) and runs eight jobs unless you give `--jobs`.

    resub bdi-bench --kit sky130A --jobs 2

`resub characterise` sweeps the kit's devices into the gm/ID and threshold tables under `tables/` (`--out`). `--only DEVICE CORNER` rebuilds one table alone.

    resub characterise --kit sky130A --only nfet_g5v0d10v5 ss_cold --work build/characterise

`resub fixed-bias` prints I_sub, V_T2 and the M2 error at every corner with VB held at its typical replica value, for comparison with the replica bias. It reads `design/KIT/subtractor.toml` unless you give `--sizes`.

    resub fixed-bias --kit sky130A

`python3 -m resub.layout` writes a cell's layout as GDS. It draws `resub_subtractor` on both kits and `resub_bdi` on `sky130A`.

    python3 -m resub.layout --kit ihp-sg13g2 --cell resub_subtractor --sizes design/ihp-sg13g2/subtractor.toml --out build/ihp-sg13g2/gds/resub_subtractor.gds

`make check-guard-ring` draws the layouts where needed and runs `checks/guard_ring.py` with KLayout's Python on every drawn cell of both kits. It takes the interpreter from `KLAYOUT_PYTHON` when you set it, otherwise from `$PYTHON_EXE` or `/opt/eda/bin/python3`.

    make check-guard-ring

`signoff run` signs off one kit's configuration, and `signoff sim` runs single benches of it, for example at chosen corners (`--corner`) or supply values (`--at vdd=2.97`). A run with `--only` is no sign-off.

    signoff run signoff/pixel_sky130.toml
    signoff sim signoff/pixel_sky130.toml bdi_offset --corner tt_cold

## Sign-off

The project's sign-off is the `signoff` command, which is installed on the machine and is a tool the project needs. `signoff run signoff/pixel_sky130.toml` runs the kit's DRC and LVS on every drawn cell, extracts it with Magic, runs the project's benches on the extracted netlist at the six locked corners, and holds each figure against the specification's table. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. The benches and their rows are described in Subtractor, section Sign-off benches, in Pulse timing and calibration, section Frame bench, and in BDI stage, section Benches.

### SKY130

| row | limit | worst of the six corners |
|---|---|---|
| isub_gate_m2 | at most 4.0 % | 3.50 % at ff_cold |
| isub_gate_m1 | at most 4.0 % | 0.32 % at ss_cold |
| isub_prediction | within 25 % | +12.9 % at ss_cold |
| isub_vint | at most 1.0 % | 0.60 % at ss_cold |
| isub_replica (project row) | 3.2 uA to 3.36 uA | 3.270 uA at ss_cold |
| subtractor_residual (project row) | within 10 mV | -1.88 mV at ff_cold |

These figures come from `signoff run signoff/pixel_sky130.toml` in the clean CI run of commit de1a30f, on the sizes of the last `make size`, with 46.8 fF and 1,284 resistors of extracted wiring. The planted faults are caught: the M3 short by LVS, the deleted guard ring by the guard-ring check, and the fourfold M2 by `isub_gate_m2` at all 12 points (5.0 % to 7.4 %). The specification's own `residual` row waits for the pixel.

The BDI stage is held to three project rows on its extracted cell. The offset row samples both typical corners, tt -40 C and tt 85 C, and judges the farther end of the mean plus or minus 3 sigma.

| row (project) | limit | worst, at 50 nA and 150 nA |
|---|---|---|
| bdi_phase_margin, six corners | at least 45 degrees | 51.9 degrees at ff_cold, 50 nA |
| bdi_det_shift, six corners | at most 10 uV | 1.78 uV at ff_hot, 50 nA |
| bdi_offset, 40 samples at each typical corner | at most 1.29 mV | 0.42 mV at tt_hot, 150 nA |

These figures come from `signoff run signoff/pixel_sky130.toml` on commit 086db16, started 2026-12-23 at 07:34 UTC on two cores, on the extracted cell with its 433.8 fF and 1,310 resistors of wiring. The same run caught the narrowed gap between the two capacitors of `tests/faults/sky130_mim_spacing.patch` by DRC in `resub_bdi` (cap2m.2a).

### SG13G2

`signoff run signoff/pixel_ihp.toml` holds the SG13G2 subtractor to the same rows as SKY130's.

| row | limit | worst of the six corners on SG13G2 |
|---|---|---|
| isub_gate_m2 | at most 4.0 % | 3.44 % at ff_cold |
| isub_gate_m1 | at most 4.0 % | 0.12 % at ss_hot |
| isub_prediction | within 25 % | -14.0 % at ff_cold |
| isub_vint | at most 1.0 % | 0.52 % at ss_hot |
| isub_replica (project row) | 3.2 uA to 3.36 uA | 3.279 uA at ss_hot |

These figures come from `signoff run signoff/pixel_ihp.toml` on the working tree of commit b9983ce, run on 2026-12-23 with 29.3 fF and 127 resistors of extracted wiring. Its three faults were caught: the fourfold M2 by `isub_gate_m2` at all 12 points (4.31 % to 6.40 %), the M3 short by LVS, and the deleted guard ring by the guard-ring check. The pixel's rows (bsnu, residual, linearity, width and height) wait for the pixel, so the run ends in SIGNOFF FAIL on the rows that `signoff/pending` lists.

## CI run time

A clean clone of commit 4362709, run on 2026-12-23 as `HOME=$(mktemp -d) bash .ci/run` on the 8-core machine CI uses, took the times below, as `.ci/run` prints them. The build covers both kits, and the SG13G2 subtractor is extracted inside its own `signoff run`. CI ran `make calibrate` at that commit, and no longer does.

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

`make size` is not part of CI. Its last runs took 59 minutes on SG13G2 and 4.5 minutes on SKY130, as Subtractor, section Sizing runs (`doc/subtractor.rst`), gives with the commits they were run on.

The frames set the cost, and every one is counted below in CPU-minutes of ngspice, from the CPU time that each run records in its folder in the CI run of commit de1a30f, which still ran the calibration.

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
