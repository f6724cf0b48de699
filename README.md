# RESUB

RESUB sizes the pixel of a readout IC for cooled long-wave infrared focal planes, where the background current is far larger than the signal and every pixel subtracts it in short pulses. You give RESUB a specification and a kit name (`sky130A` or `ihp-sg13g2`), and it returns device sizes, the pulse timing, a schematic netlist written from a Jinja2 template, and a layout drawn with gdstk by `make`. The blocks built so far are the pulsed subtractor on both kits and the BDI input stage on SKY130.

## Set-up

You need the machine's tools on PATH (ngspice 45, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, and `signoff`) and the kits under `$PDK_ROOT`. From a fresh clone:

| what | command |
|---|---|
| main job: build every schematic, layout, bias and timing file, extract, then sign off on the committed calibration | `python3 -m venv .venv && . .venv/bin/activate && pip install -e ".[test]" && make signoff` |
| tests | `python3 -m venv .venv && . .venv/bin/activate && pip install -e ".[test]" && make test` |

Both install into a virtual environment, because a system python3 that is externally managed (Debian's, for one) refuses `pip install` outside one. Keep the environment active while you work, so that the benches that `signoff` starts find its `python3` first on PATH. `.ci/run` does both in the same way and prints `signoff/pending`. The packages are the ones the requirements name: numpy, scipy, sympy, jinja2, gdstk and pytest, all served by PyPI.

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
| pulse-charge calibration per corner at 50, 75, 100, 125 and 150 nA (outside CI, result committed) | `make calibrate` | `design/sky130A/calibration.toml` |
| calibrated timing for any background from 50 nA to 150 nA | `resub timing --kit sky130A --iback 87.5n` | printed |
| published operating point (a comparison) | `resub published --kit sky130A` | printed |
| guard-ring check | `make check-guard-ring` | pass or fail |
| pulse charge over the V_INT window and the frame sum, both kits | `signoff sim signoff/pixel_sky130.toml pulse_charge` | printed |
| linearity remedies on schematic cells (outside CI, result committed) | `python3 -m resub.study --kit sky130A` | `design/KIT/linearity_study.toml` |
| whole frames with a signal current (outside CI, result committed) | `python3 -m resub.signal_frames` | `tests/cases/signal_frames.toml` |
| convergence of the calibrated frame and the held bench against ngspice's settings, and the setting it chooses (outside CI, result committed) | `python3 -m resub.convergence` | `design/sky130A/convergence.toml` |
| whole frames at 62.5, 87.5, 112.5 and 137.5 nA, the midpoints of the calibrated backgrounds, at every corner (release run, outside CI, result committed) | `python3 -m resub.midpoints` | `tests/cases/midpoint_frames.toml` |

The steps whose result is committed run outside CI. The pulse-charge calibration is a design result like the sizes. `make calibrate` extracts the subtractor first and writes `design/sky130A/calibration.toml`, which records digests of the extracted netlist and of the timing file, and the ngspice settings it was made at. Every frame and held bench on the calibration runs at the settings that the file names. The frame bench fails as stale when either differs, so after a change to the subtractor's layout or to the timing you must run `make calibrate` again and commit its file. CI does not run `make calibrate`, and `make signoff` builds, extracts and signs off on the committed calibration.

The design behind each step is described in its own document: Device characterisation (`doc/characterisation.rst`), Subtractor (`doc/subtractor.rst`), BDI stage (`doc/bdi.rst`), Pulse timing and calibration (`doc/timing.rst`), Pulse charge and linearity (`doc/linearity.rst`) and Layout (`doc/layout.rst`). The findings of the design review are in Design review (`doc/design_review.rst`), the runs where the specification's ranges cross in Corner crossings (`doc/crossings.rst`), and the paper's operating point in Published operating point (`doc/published_point.rst`).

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

With `--iback` it prints the calibrated timing of every corner (or of `--corner`) for that background instead. The pulse charge depends on the off-time t1, so the command solves I_back (t1 + t2) = Q(t1), with Q on a curve in t1 through the charges calibrated at 50, 75, 100, 125 and 150 nA, and refuses a background outside them. The curve blends, on each interval, the saturating curves through the three calibrated points around each of its ends (Pulse timing and calibration, section Calibrated timing over the background range). I_sub and t2 stay as they are, and only t1, t3 and N follow I_back. It reads `design/KIT/calibration.toml` (`--calibration`), which must match `build/extracted/resub_subtractor.spice` (`--netlist`) and the timing file.

    resub timing --kit sky130A --iback 87.5n --corner tt_hot

`resub calibrate` measures the pulse charge on the extracted subtractor and trims it with whole frames at every corner and at 50, 75, 100, 125 and 150 nA. It reads `build/extracted/resub_subtractor.spice` (`--netlist`) and the kit's timing and bias files under `build/KIT/`, runs in `build/KIT/calibration_runs` (`--work`) with six jobs (`--jobs`), and writes `design/KIT/calibration.toml` (`--out`). Run `make extract` first. It runs at reltol 1e-8 with Gear integration, the setting that the convergence study chose. As its convergence test it runs every point's last frame and held bench again with Gear at reltol 1e-9, where ngspice stopped both frames of the study within 30 us, so a file that it writes fails that test at every point. By the study's costs a run would take about ten hours of eight cores, and none has been made (Pulse timing and calibration, sections Calibration and Convergence). With `--earlier FILE` (`make calibrate EARLIER=1` passes the committed file) each point's trim starts from that file's charge instead of a short sawtooth, and a stopped run started again reads the frames that it finished. With `--extend FILE` (`make calibrate EXTEND=1` passes the committed file) it calibrates only the backgrounds that the file lacks, at the settings and with the VB that the file names, and rewrites the file with its earlier entries unchanged; that is how 75 nA and 125 nA were added to the committed calibration. A background whose calibration fails one of its checks, or where ngspice stops a frame, is written with its failure, and the command then exits with status 1. The committed calibration was made at reltol 1e-4 with a check at reltol 1e-5 against 8 mV, before the convergence test, and a calibration attempted at the nearest cheaper setting stopped or failed its test at every point it reached (Pulse timing and calibration, section Convergence).

    resub calibrate --kit sky130A

`resub published` simulates the suppression paper's operating point on the extracted subtractor as a comparison (Published operating point, section Bench).

    resub published --kit sky130A

The `pulse_charge` bench of both configurations holds V_INT on the extracted subtractor at 16 levels from the bottom of the sawtooth to 2.10 V, at the t1 of 50, 100 and 150 nA, and prints the charge of one pulse at each level, its slope and its deviation from a straight line. It then sums the frame's pulses on the tool's own schedule for ten signal currents spaced evenly by 0.11 nA from 0.01 nA to 1.00 nA, and prints the linearity in % of span and the conversion gain on V_INT against T_INT / C_INT (Pulse charge and linearity, sections Pulse-charge bench and Frame sum). SKY130 times it with the calibrated charge and SG13G2, which is not calibrated yet, with the charge held at V_R.

    signoff sim signoff/pixel_ihp.toml pulse_charge --corner tt_hot

`python3 -m resub.study` runs the remedies for the linearity on schematic cells at six corners (a longer M1, less overdrive of M2 and a raised sawtooth), with the four isub rows, the fourfold-M2 fault and the area of each, and writes `design/KIT/linearity_study.toml` (`--out`). `--raise`, `--candidates` and `--corners` run a part of it. `python3 -m resub.signal_frames` runs whole frames of the extracted SKY130 subtractor at I_s = 0.01 nA, 0.5 nA and 1.0 nA at tt -40 C and tt 85 C and writes `tests/cases/signal_frames.toml`, against which the tests hold the frame sum. Both run outside CI, with six jobs unless you give `--jobs`.

    python3 -m resub.study --kit ihp-sg13g2 --jobs 3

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

The frame bench has a short form, which CI runs, and a full form, which the release run takes. The configuration's variable `form` chooses it, so the release run is

    signoff run --release -D form=full signoff/pixel_sky130.toml

The full form simulates a whole frame at every background, and prints `whole_frames = 1` for each. The short form simulates no whole frame: at each calibrated background it holds V_INT at the sawtooth's three levels and moves the calibration's own whole-frame residual by the change of the held charge, and prints `whole_frames = 0` (Pulse timing and calibration, section Frame bench).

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
| subtractor_residual (project row), 100 nA, short form | within 10 mV | -1.88 mV at ff_cold, at reltol 1e-4 (not converged) |
| subtractor_residual_range (project row), 50 nA and 150 nA, short form | within 10 mV | +1.74 mV at ss_hot, 50 nA, at 11 of the 12 points, at reltol 1e-4 (not converged); ff_cold at 150 nA is refused because its calibration failed (open) |
| subtractor_linearity (project row), 100 nA | at most 0.5 % | 28.8 % at ss_hot, 1.39 % at best (open) |
| subtractor_gain (project row), 100 nA | at least 0.8 | 0.170 at ss_hot, met only at ff_cold with 0.801 (open) |

These figures come from `signoff run signoff/pixel_sky130.toml` in the clean two-core CI run of commit a177861, on the sizes of the last `make size`. The first five rows read the same as in the CI run of commit de1a30f, whose extraction held 46.8 fF and 1,284 resistors of wiring. The two residual rows read the same in the clean two-core CI runs of commits 53c49f4 and 626adbe, whose short form holds V_INT at 100 nA too instead of running a whole frame there; its held charges moved by at most 8.2 ppm from the calibration's (ss_cold at 100 nA). These residuals are the calibration's at reltol 1e-4, and Pulse timing and calibration, section Convergence, shows that the trapezoidal rule at reltol 1e-7 and Gear at 1e-8 end the frames of its two points, tt_cold at 100 nA and ff_cold at 150 nA, about 7.1 mV and 9.8 mV higher. Gear at 1e-8 ends ff_cold at 150 nA +10.78 mV off V_R. No calibration has been made at a setting where the frame converges, so the residual rows stand on an unconverged figure. The timing is calibrated at 50, 75, 100, 125 and 150 nA, and the rows run at 50, 100 and 150 nA, the least, middle and greatest background of the specification; the calibration's 75 nA and 125 nA entries fail their convergence test and are refused by the frame bench, which no row runs there. The planted faults are caught: the M3 short by LVS, the deleted guard ring by the guard-ring check, and the fourfold M2 by `isub_gate_m2` at all 12 points (5.0 % to 7.4 %). The specification's own `residual` row waits for the pixel. The figures of `subtractor_linearity` and `subtractor_gain` come from the clean two-core CI runs of commits e639c7a and 9b51861, and equal those of Pulse charge and linearity, section Drawn cells.

The BDI stage is held to three project rows on its extracted cell. The offset row samples both typical corners, tt -40 C and tt 85 C, and judges the farther end of the mean plus or minus 3 sigma.

| row (project) | limit | worst, at 50 nA and 150 nA |
|---|---|---|
| bdi_phase_margin, six corners | at least 45 degrees | 51.9 degrees at ff_cold, 50 nA |
| bdi_det_shift, six corners | at most 10 uV | 1.78 uV at ff_hot, 50 nA |
| bdi_offset, 40 samples at each typical corner | at most 1.29 mV | 0.42 mV at tt_hot, 150 nA |

These figures come from `signoff run signoff/pixel_sky130.toml` on commit 086db16, started 2026-12-23 at 07:34 UTC on two cores, on the extracted cell with its 433.8 fF and 1,310 resistors of wiring. The same run caught the narrowed gap between the two capacitors of `tests/faults/sky130_mim_spacing.patch` by DRC in `resub_bdi` (cap2m.2a). The two-core CI runs of commits 216fe33 and a177861, whose BDI benches use KLU, gave the same three worst figures.

### SG13G2

`signoff run signoff/pixel_ihp.toml` holds the SG13G2 subtractor to the same rows as SKY130's.

| row | limit | worst of the six corners on SG13G2 |
|---|---|---|
| isub_gate_m2 | at most 4.0 % | 3.44 % at ff_cold |
| isub_gate_m1 | at most 4.0 % | 0.12 % at ss_hot |
| isub_prediction | within 25 % | -14.0 % at ff_cold |
| isub_vint | at most 1.0 % | 0.52 % at ss_hot |
| isub_replica (project row) | 3.2 uA to 3.36 uA | 3.279 uA at ss_hot |
| subtractor_linearity (project row), 100 nA | at most 0.5 % | 15.6 % at ss_hot, 1.07 % at best (open) |
| subtractor_gain (project row), 100 nA | at least 0.8 | 0.551 at ss_hot, missed also at tt_hot (open) |

These figures come from `signoff run signoff/pixel_ihp.toml` on the working tree of commit b9983ce, run on 2026-12-23 with 29.3 fF and 127 resistors of extracted wiring. Its three faults were caught: the fourfold M2 by `isub_gate_m2` at all 12 points (4.31 % to 6.40 %), the M3 short by LVS, and the deleted guard ring by the guard-ring check. The pixel's rows (bsnu, residual, linearity, width and height) wait for the pixel, so the run ends in SIGNOFF FAIL on the rows that `signoff/pending` lists. The figures of `subtractor_linearity` and `subtractor_gain` come from the clean two-core CI runs of commits e639c7a and 9b51861.

## CI run time

CI must end within 60 minutes on a machine with two cores. A clean clone of commit 626adbe, run on 2026-12-24 from 07:34 UTC as `taskset -c 0,1 env -i PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin HOME=/tmp/cihome31 CI=true bash .ci/run` (so on two of the machine's cores, from the system's PATH and an empty HOME, with the system's externally managed python3), took the times below, as `.ci/run` prints them. The machine's other six cores were idle.

| step | minutes on two cores |
|---|---|
| install into `.venv` | 0.3 |
| build of schematics, layouts, biases and timing on both kits | 0.2 |
| `make extract` | under 0.1 |
| guard-ring check, both kits | under 0.1 |
| tests (732 passed, 8 listed misses) | 3.5 |
| `signoff lock` | under 0.1 |
| `signoff run signoff/pixel_sky130.toml` (DRC, LVS, R/C extraction of the subtractor and the BDI stage, seven benches at six corners, 160 offset samples, four faults) | 16.6 |
| `signoff run signoff/pixel_ihp.toml` (DRC, LVS, R/C extraction, three benches at six corners, three faults) | 2.7 |
| `.ci/run` in all | 23.4 |

The benches' ngspice CPU time in that run, from the time that each run records in its folder:

| bench | ngspice runs | CPU-minutes |
|---|---|---|
| `bdi_headroom` | 12 | 14.0 |
| `bdi_offset` | 160 | 8.7 |
| `pulse_charge`, SKY130 (16 levels at three backgrounds a corner, ff_cold at 150 nA refused) | 17 | 5.8 |
| `pulse_charge`, SG13G2 (the same, with two balancing holds at each background) | 54 | 4.2 |
| `subtractor_frame`: the held bench at 50, 100 and 150 nA at each corner | 51 | 1.6 |
| `bdi_loop` | 12 | 0.4 |
| `isub_gate` and `isub_vint`, both kits | 48 | 0.2 |
| in all | 354 | 34.9 |

The clean two-core run of commit 53c49f4, before the calibration took 75 nA and 125 nA, took 21.4 minutes with the same benches and the other cores idle.
The clean two-core run of commit 9b51861, whose short form still ran a whole frame at 100 nA (23.0 CPU-minutes for `subtractor_frame`), took 36.1 minutes with the machine's other cores busy.
The same run of commit e639c7a, before the two subtractor generators were folded into one, took 39.5 minutes with the other cores busier.
The clean two-core run of commit a177861, before the pulse-charge bench, was run as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` from the session's PATH and took 24.7 minutes, with 40.9 CPU-minutes of benches.

The commit before the timing range, 216fe33, took 22.9 minutes in the same way, with 17.6 CPU-minutes of frames at 100 nA alone. In the run of a177861 the six frames at 100 nA took 18.3 CPU-minutes and the held benches at 50 nA and 150 nA 0.9, where the full form's frames at those backgrounds took 31.3 CPU-minutes outside CI.

Two changes brought CI under the limit. No row, corner, current, sample or fault was dropped, and no tolerance was loosened.

- The calibration is no longer made in CI. It took 44 minutes on two cores at commit 086db16, and its result is now committed as `design/sky130A/calibration.toml` (Pulse timing and calibration, section Calibration file).
- The BDI benches use the KLU solver. Under the HSPICE compatibility that signoff sets for SKY130, ngspice finds every point of a DC sweep from a fresh operating point with gmin stepping, so each of the headroom bench's 146 points costs a whole operating point of the extracted cell. The decks that `signoff sim` wrote for tt -40 C on commit 7003b96, whose benches were those of f37f5be, were run again alone with signoff's start-up file, outside CI. The first 41 points of the headroom sweep took 59 CPU-seconds with the default solver and 20 with KLU, an offset sample 6.7 and 2.8 CPU-seconds, and a loop run 3.6 and 1.8, with the same figures to within 0.001 uV, 0.001 mV and 0.001 degrees. A whole headroom run there took 184 CPU-seconds with the default solver, against 64 on average in the two-core run above. By these ratios the BDI benches took 20.5 CPU-minutes in that run against about 55 with the old solver.

Earlier runs, on 8 cores and with the calibration still in CI, are in Run time of earlier CI runs (`doc/run_time.rst`), together with the cost of a subtractor frame and the estimate for the pixel's frames.

`make size` and `make calibrate` are not part of CI. `make size` last took 59 minutes on SG13G2 and 4.5 minutes on SKY130, as Subtractor, section Sizing runs (`doc/subtractor.rst`), gives with the commits they were run on.

## Status

What is not met or not built yet is listed in `signoff/pending`. The SG13G2 subtractor is sized, drawn and signed off on its rows. The SKY130 subtractor's timing is calibrated at 50, 75, 100, 125 and 150 nA, and its frame balances within 10 mV at all six corners at 100 nA and at 17 of the 18 points of the range, at reltol 1e-4 on the calibration's own bench (VB on a source at the bias file's voltage, ideal gate pulses). With the pixel's replica, gate driver or BDI stage the frame misses the row (Pulse timing and calibration, section Calibration). At ff_cold and 150 nA the calibration fails its own check of the simulator's tolerance, which `subtractor_residual_range` reports. The convergence study chose Gear integration at reltol 1e-8, the only setting at which ngspice finished reltol 1e-8. Its test at Gear 1e-9 stops ngspice within the first 30 us, and no calibration has been made at it. A calibration attempted at reltol 1e-6 with a tight abstol and vntol failed its convergence test at every point that ended, so the calibration stays at reltol 1e-4 (Pulse timing and calibration, section Convergence). Between the calibrated backgrounds the release run's whole frames at the 24 midpoints end within 2.7 mV of V_R at reltol 1e-4 (section Midpoint frames); with three backgrounds, tt_cold at 75 nA had ended +10.51 mV. The whole pixel, on either kit, and the SG13G2 BDI stage are not built yet. The SKY130 BDI stage is drawn, clean in DRC and LVS, and meets its three rows on the extracted cell, and with the subtractor it leaves 410 um2 of the pitch for the switches and the routing. The pulse-charge bench runs on both kits' extracted subtractors, and the cells as drawn miss `subtractor_linearity` at every corner and `subtractor_gain` at most, because of the subtractor's knee at the bottom of the window. The study in Pulse charge and linearity decides on a raised sawtooth per corner on a longer M1, whose figures on schematic cells meet both rows at six corners on both kits. It needs a BDI input stage that raises VREF at the cold corners and the raise in the timing, so it is not carried out yet.
