Design review
=============

The architecture was reviewed before design work by reviewers who read only
the requirements and the architecture. A second review added three cases
later, and a third (RA1 to RA5) reviewed the replica bias, the longer M1 and
the auto-zero input. A fourth review of the pulse-charge change gave PC1 to
PC5, and the pulse-charge finding (Q1) before them. PC1 to PC4 are fixed, PC5 needs no fix while no thin-oxide M2 is taken, and Q1 has its decision but not its fix. A fifth review of the window's budget and of the converged calibration gave WC1 to WC7. CB1 is a later finding on the calibration's bench. Each finding below gives the failing case, its severity, the fix, and
the test or run that covers it. Where the covering bench is not built yet,
the finding says so and its item stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With W1/L1 only a few times W2/L2, body effect on M1 holds M2 in
       triode, the prediction 2 dV / (V_B - V_T2) reads 39 % to 98 % high,
       and a fourfold M2 stays under 4 %.
     - high
     - W1/L1 at least 64 times W2/L2, and a size is accepted only by
       simulation at seven corners (M2 error at most 3.6 %, prediction within
       15 %, I_sub change at most 0.8 %). The sizer no longer asks a
       rebiased fourfold M2 for 4.5 %, because that bar shaped the design
       for the planted fault alone. It prints that figure in the sizes file.
     - ``isub_gate`` and ``isub_vint`` on the extracted subtractor at six
       corners in ``signoff run``; fault ``m2_width_x4``; the test that
       refuses a ratio of 8 in ``tests/test_sizing.py``.
   * - DR2
     - The BDI amplifier's offset moves DET, and 1 MOhm turns each mV into
       1 nA, a 3 sigma error of 12 % to 24 % at 50 nA.
     - high
     - The 4 % is split into 2 % for the subtractor and 3.46 % for the
       amplifier, with the amplifier auto-zeroed on SKY130.
     - The amplifier is auto-zeroed at an auxiliary input. ``resub bdi-bench``
       runs 40 fixed-seed samples at tt -40 C and tt 85 C on the schematic,
       and DET - VREF after auto-zero came to 0.051 mV to 0.069 mV at 3 sigma
       against 1.29 mV. ``bdi_offset`` samples both corners on the extracted
       cell, and ``signoff run`` on commit 086db16 gave at most 0.42 mV at the
       farther end of the mean plus or minus 3 sigma. The ``bsnu`` bench is
       not built.
   * - DR3
     - t1 rounded to the 10 ns clock leaves up to 1 fC a period, which moves
       V_INT by 300 mV over a frame or makes t3 negative.
     - high
     - Q is fixed at design time and t1 is dithered with error feedback.
     - ``tests/test_timing.py``: the sympy solve of the summed balance at
       50, 100 and 150 nA and with t1 just above and just below a clock
       edge, the running charge error within one tick, and the refusal of a
       negative t3. The ``subtractor_frame`` bench prints the least and
       greatest V_INT of every frame in ``signoff run``.
   * - DR4
     - Timing calibrated on the schematic misses 0.4 fC to 0.6 fC a pulse of
       wiring capacitance, and calibration inside each bench would hide
       mismatch.
     - high
     - Calibrate on the extracted netlist after ``signoff extract``, record
       its digest, and never calibrate in ``bsnu``.
     - ``make extract`` runs before ``signoff run`` in CI, and ``make
       calibrate`` runs outside CI on the same extracted netlist, its file
       committed. ``tests/test_calibrate.py`` adds 1 fF to the inner node and
       expects the calibration to be refused as stale, and refuses a timing
       file made for another design. ``tests/test_calibration_file.py``
       changes one resistor of the extracted netlist and t2 of the timing
       file, and the frame bench refuses either copy before it simulates. It
       also holds the committed digests to the netlist and timing file of
       the clean build, which fails CI after a change to the cell that was
       not calibrated again. ``subtractor_residual`` holds the
       frame at six corners on the extracted subtractor with a bench
       capacitor. The pixel, and so the ``residual`` row itself, is not
       built yet.
   * - DR5
     - At ss -40 C on SKY130 VREF is at most about 2.0 V, so the 1 nA point
       leaves M_INT in triode for the last 0.3 ms.
     - high
     - Headroom computed per corner by the sizer, input pair deep in weak
       inversion, ripple straddling the ramp.
     - ``resub bdi --kit sky130A`` computes the headroom from the tables at
       seven corners and fails on a window under 30 mV. It left 72 mV at
       ss -40 C with an input pair of W/L 150, and a 35 mV window for VREF
       over all corners (``design/sky130A/bdi.toml``, ``tests/test_bdi.py``).
       On the schematic, DET moved by at most 1.8 uV as V_INT swept to
       2.10 V (``resub bdi-bench``). At 2.97 V and ss -40 C the stage stops
       working (``doc/crossings.rst``). ``bdi_det_shift`` holds the drawn
       cell to 10 uV in ``signoff run``, where it gave at most 1.78 uV on
       commit 086db16. The linearity bench is not built.
   * - DR6
     - About 170 CPU-minutes of benches for two kits do not fit 60 minutes on
       two cores.
     - high
     - Measure the frame time first and keep a table of CPU-minutes per bench
       in the README.
     - The README's table of CPU-minutes, from the timed CI run with the
       calibration and the ``subtractor_frame`` bench at six corners. The
       pixel's frame benches are not built; their cost is estimated there
       from the subtractor's frame.
   * - Loop
     - The BDI loop has poles at the amplifier output and at DET, where
       C_det = 1 pF meets about 3 uS of M_INT at 100 nA. Without
       compensation the phase margin is near 15 degrees. Raised as a design
       rule, not counted as a fault.
     - medium
     - Compensate the amplifier output for at least 45 degrees at every
       corner and over the I_back range, and count the capacitor in the
       area.
     - ``resub bdi --kit sky130A`` sizes 727 fF for 65 degrees by the
       two-pole estimate. ``resub bdi-bench`` gave 54.3 to 66.9 degrees at
       seven corners and 50 nA and 150 nA on the schematic, and
       ``tests/test_bdi.py`` compares the typical point with the
       estimate, which reads 8.6 degrees high there (a listed miss).
       ``bdi_phase_margin`` gave at least 51.9 degrees on the extracted cell
       in ``signoff run`` on commit 086db16.
   * - DR7
     - M1 at the minimum length of 0.5 um has too little gain. All 85 sizes
       with M1 at that length that fit the row (W1/L1 from 100 times W2/L2
       upward, four shapes of M2) changed I_sub by 0.82 % to 1.28 % at
       tt 27 C as V_INT moved from 0.65 V to 2.0 V (``make size``), against
       the sizer's 0.8 %.
     - high
     - The sizer starts at the minimum length and lengthens M1 in 0.1 um
       steps. It accepted M1 at 19 x 2.2/0.7 um over M2 at 2.2/11.28 um
       (``make size``, recorded in ``design/sky130A/subtractor.toml``).
     - ``isub_vint`` at six corners in ``signoff run``.
   * - R2-1
     - An offset stored once a frame on 0.3 pF freezes 0.12 mV rms, which
       R_det = 1 MOhm turns into 0.12 nA and 158 mV rms over 2.7 ms on 2 pF,
       against 13.5 mV for the smallest signal. No bench has transient noise.
     - high
     - The auto-zero correction must be stored at an auxiliary input whose
       transconductance is at least 20 times below the main pair's, and the
       sampled noise times T_INT / (R_det C_INT) enters the sizer's budget
       and report. The rule stands in the amplifier's pending item.
     - ``resub bdi --kit sky130A`` puts the auto-zero correction on an
       auxiliary pair 21.0 times below the main pair's gm by the tables,
       sizes the storage capacitor (849 fF) so that its sampled noise times
       T_INT / (R_det C_INT) is 4.5 mV rms at V_INT, and prints it
       (``tests/test_bdi.py`` checks the figure against a hand calculation). The first
       minimum-width auxiliary tail carried six times its current, so the
       ratio was 9.8 in simulation. The tail is now sized from the tables,
       and ``test_gm_ratio_in_simulation`` in ``tests/test_bdi.py`` measures
       25.3 at tt 27 C from the correction stored on CAZ for 1 mV at the
       main pair's gate and holds it above 20. The auxiliary pair runs at
       3.25 nA a side, the most that keeps the ratio over 20 by the tables,
       because its tail current bounds the offset that the auto-zero can
       cancel. The figures in the failing case are hand calculations and hold for
       the architecture as first written.
   * - R2-2
     - VB set to each corner's model threshold plus a fixed overdrive cannot
       be generated on a chip.
     - high
     - VB comes from a diode-connected replica of M1, M2 and M3 with the
       cell's sizes, fed by a 3.28 uA reference. Every bench and the bias
       step use it. With VB held at its typical value instead
       (``resub fixed-bias --kit sky130A``), ss -40 C gave an M2 error of
       3.37 % because V_T2 rose by 110 mV, not 150 mV, and mobility rose
       too. The estimated 4.5 % did not occur, and the replica gives 3.35 %
       there (``make bias``).
     - ``isub_gate`` at six corners in ``signoff run``; ``make bias``.
   * - R2-3
     - BSNU is sampled at the two typical corners only, although the row
       binds at all six.
     - medium
     - The 40 samples at three currents are also run at the four ss and ff
       corners, outside CI if time requires, and a miss there blocks the
       release. The rule stands in the ``bsnu`` pending item.
     - Not run yet. The pixel and its ``bsnu`` bench are not built.
   * - RA1
     - A calibration that trims from the end residual of a whole frame
       cannot recover once a 4 % error per pulse has pushed the sawtooth
       into the subtractor's knee, where the residual sits near -0.2 V
       whatever the error is.
     - high
     - Measure the pulse charge first on a short bench that holds V_INT
       with a source, then trim with at most four whole frames, and fail
       when the last is still outside its tolerance.
     - ``resub calibrate`` holds V_INT at three levels, refines the charge
       from 100 free-running periods, then trims with at most four whole
       frames, using the early drift where a frame sagged into the knee.
       ``tests/test_calibrate.py`` converges from 4 % off in both
       directions and fails at the frame limit.
   * - RA2
     - 2 % and 3.46 % add to exactly 4.00 %, and a bench that builds VB
       from its own replica samples a second M2 as spread, giving 4.3 % to
       4.5 % at 50 nA.
     - high
     - Hold VB in the ``bsnu`` bench at the corner's nominal replica
       voltage, and design for 3.3 % by hand (2.0 % subtractor, 2.6 %
       amplifier, sigma(V_os) at most 0.43 mV).
     - Not built yet. The pixel and its ``bsnu`` bench are not built.
   * - RA3
     - The calibration adds at least three frames per corner, and the
       fourfold-M2 fault would repeat them if its build reran the
       calibration.
     - high
     - The subtractor benches read only the bias and its digest, so the
       fault ``m2_width_x4`` rebuilds the bias alone (``make -B bias``).
       The replica and the bias then carry the fourfold M2 while the drawn
       cell keeps its own.
     - Fault ``m2_width_x4`` in ``signoff run``, caught by
       ``isub_gate_m2`` at all 12 points. The calibration no longer runs in
       CI (see PC2), and the README's table of CPU-minutes counts what CI
       runs.
   * - RA4
     - At a fixed I_sub the overdrive of M2 grows to 0.74 V at ss 85 C, so
       a sawtooth that reaches 0.62 V sags.
     - medium
     - The ripple budget keeps the sawtooth at or above 0.65 V at every
       corner, and the frame benches print the least V_INT.
     - The sizer holds I_sub within 0.8 % from 0.65 V to 2.0 V at seven
       corners, and ``isub_vint`` prints that change as
       ``change_below_vr_pct``. ``tests/test_timing.py`` refuses a pulse
       charge whose sawtooth reaches 1 uV below 0.65 V, ``resub
       calibrate`` applies the same check to the measured charge of every
       corner, and ``subtractor_frame`` prints the least V_INT.
   * - RA5
     - signoff samples mismatch at the typical corners only, so a BSNU of
       4.2 % at ss -40 C would pass CI.
     - medium
     - Run the 40 samples at three currents at the four ss and ff corners
       in CI as the project's own check, and record that signoff does not
       sample there in a 'tool:' pending row.
     - Not built yet. The pixel and its ``bsnu`` bench are not built.
   * - Q1
     - With V_INT held at levels over the window, the pulse charge of the
       extracted SKY130 subtractor rose 2.0 % from 0.65 V to 1.4 V at
       tt 85 C, and whole frames gave a conversion gain of 0.1 to 0.3 at
       85 C and about 0.75 at -40 C, with a bend. About 1,400 pulses turn
       each ppm of Q into 1 ppm of the background's 270 pC, 100 times the
       signal span, so the linearity row needs Q within 50 ppm of a line.
     - high
     - Hold the subtractor to its own rows, ``subtractor_linearity`` (0.5 %
       of span) and ``subtractor_gain`` (0.8), and choose the window by a
       study. The study (Pulse charge and linearity, section Decision) raises
       the sawtooth by 0.3 V cold and 0.4 V hot on a longer M1, which needs a
       BDI input stage with VREF of at least 2.40 V cold. Not carried out
       yet.
     - ``pulse_charge`` at six corners on both kits in ``signoff run``, both
       rows listed in ``signoff/pending`` with their figures;
       ``tests/test_frame_sum.py`` holds the frame sum against six whole
       frames recorded outside CI (``tests/cases/signal_frames.toml``), with
       two listed misses; ``tests/test_linearity.py``;
       ``design/KIT/linearity_study.toml`` from ``python3 -m resub.study``.
   * - PC1
     - The pulse charge depends on the off-time before it. On the extracted
       subtractor at 85 C with V_INT held at 0.70 V, one pulse removed
       197.75 fC, 197.00 fC and 196.42 fC at the t1 of 50, 100 and 150 nA,
       so a timing calibrated at 100 nA alone ends a frame at 150 nA 0.6 V
       to 0.7 V off V_R.
     - high
     - Calibrate at 50, 100 and 150 nA, each with its held charge measured
       at its own t1, and solve I_back (t1 + t2) = Q(t1) between them for
       any I_back. The residual is held at the three backgrounds, by whole
       frames in the full form and by the held charge against the
       calibration in the short form.
     - ``tests/test_timing.py`` (the solved t1 against sympy, the refusal
       just outside 50 nA and 150 nA, the summed balance at 75 nA);
       ``tests/test_residual_forms.py`` (the held charge at 75 nA against
       the interpolation, and the short form against recorded whole frames
       at tt 85 C); the rows ``subtractor_residual`` and
       ``subtractor_residual_range`` in ``signoff run``.
   * - PC2
     - Twelve whole pixel frames, 240 SKY130 model loads and the rest of
       CI do not fit 120 CPU-minutes on two cores, and the calibration in
       the build order adds more.
     - high
     - The calibration runs outside CI and is committed with the digests of
       its netlist and timing. Short forms of the frame benches run in CI,
       full forms in the release run, and the comparison between them uses
       whole frames recorded outside CI. The BDI benches use KLU.
     - The README's table of the two-core CI run, and
       ``tests/test_calibration_file.py``.
   * - PC3
     - Each pulse draws 20 fC to 30 fC of M2's channel charge from VB. In an
       array where one replica serves K pixels that pulse together, VB dips
       by K times that charge, which a bench with VB on a source never sees.
     - medium, high for the tile
     - Drive VB in the pixel's benches through one pixel's share of the
       array's network, and measure the effect at one corner.
     - The study measured it at tt 85 C with VB through 16 times the
       replica's output resistance and 20 pF / 16: the held charge fell by
       about 5 % on both kits, and on SKY130 its rise above 0.7 V vanished
       (Pulse charge and linearity, section Bias line). The pixel's benches,
       which must drive VB so, are not built.
   * - PC4
     - V_out on COL shares C_INT's charge with the 1 pF column, so even a
       perfect subtractor reads 2/3 of T_INT / C_INT there.
     - medium
     - Take the conversion gain on the held node V_INT, at 100 nA, and print
       it at 50 nA and 150 nA.
     - ``subtractor_gain`` in ``signoff run`` on both kits, from the frame
       sum of the ``pulse_charge`` bench on V_INT at 100 nA, with
       ``gain_50na`` and ``gain_150na`` printed beside it;
       ``test_linearity_gain_of_a_sloped_charge`` in
       ``tests/test_linearity.py`` holds the gain of a sloped charge to
       1 / (1 + N s Q / 2 C_INT). The pixel's gain row is not built.
   * - PC5
     - A thin-oxide M2 would put the shared diffusion of M1 and M2 across
       the thick-oxide edge (hvdifftap.21 on SKY130, TGO.a and TGO.b on
       SG13G2).
     - low
     - Give a thin-oxide M2 a diffusion of its own and judge it on its
       extracted cell.
     - No thin-oxide M2 was taken. The study did not simulate one, because
       the knee follows M2's overdrive, which the M2 row holds at 0.5 V or
       more whatever the device (Pulse charge and linearity, section
       Remedies).
   * - WC1
     - The frames were priced only at reltol 1e-4. ff -40 C at 150 nA moved
       1.11 mV between reltol 1e-5 and 1e-6, and a frame at tt -40 C took
       3.6 CPU-minutes at 1e-4 and 10.1 at 1e-6, so twelve converged pixel
       frames do not fit two cores.
     - high
     - Find the cheapest setting that passes the convergence test, with
       breakpoints on every edge and a step limit only around them, and
       price the frame at it. Never loosen the tolerance or drop corners.
     - The convergence table of Pulse timing and calibration, section
       Convergence, from ``python3 -m resub.convergence``, and its choice by
       ``convergence.choose``. No step control was cheaper. Tighter abstol
       and vntol moved the frames as much as a decade of reltol. Every
       trapezoidal setting tighter than reltol 1e-6 with abstol 1e-14 and
       vntol 1e-8, or than reltol 1e-7 alone, stopped ngspice with a time
       step too small. Gear finished reltol 1e-8 at both points, within
       0.19 mV of the trapezoidal rule at 1e-7. The rule now chooses Gear at
       1e-8, whose test at Gear 1e-9 ngspice stops within 30 us. A frame at that setting costs
       52 to 78 CPU-minutes. A calibration attempted at a cheaper setting
       stopped or failed its test at every point that ended, so the
       committed calibration is still the one at reltol 1e-4 (open).
   * - WC2
     - The ripple is 0.096 V, not 0.08 V, and the knee must be placed at
       the subtractor's 50 ppm, so VREF must reach 2.40 V cold and 2.50 V
       hot, against 2.19 V to 2.26 V at ss -40 C.
     - high
     - Recompute the budget per corner and expect a BDI input stage that
       raises VREF on SKY130 unless the study finds a lower knee when cold.
     - Pulse charge and linearity, section Decision: the raised window puts
       the top of V_INT at 2.30 V cold and 2.42 V hot on SKY130, which needs
       VREF of 2.40 V and 2.52 V. The input stage is not built, and
       ``subtractor_linearity`` stays in ``signoff/pending``.
   * - WC3
     - SKY130 already predicts 13 % high, so the sizer's 15 % leaves
       degeneration of M2 only about 2 % of its overdrive.
     - low
     - Degeneration is not counted in the window's budget.
     - The study did not try degeneration.
   * - WC4
     - 27 fC to 34 fC of each pulse does not scale with t2, so halving t2
       halves the allowance per pulse and leaves the knee.
     - low
     - Judge every candidate by its deviation times N and by its frame's
       cost.
     - The study did not try a shorter t2. Its candidates are judged by the
       frame sum, which carries N.
   * - WC5
     - Folding interpolated backgrounds into the locked residual row would
       change its meaning.
     - low
     - The locked row stays at 100 nA, and the release run adds the
       project's own check of a whole frame at the midpoint of every
       calibrated interval at every corner, held to 10 mV.
     - ``python3 -m resub.midpoints`` runs a whole frame at the midpoint of
       every calibrated interval at every corner at the calibration's
       settings, outside CI, and ``tests/test_midpoint_frames.py`` holds the
       recorded frames (``tests/cases/midpoint_frames.toml``) to 10 mV. With
       three backgrounds tt_cold ended +10.51 mV at 75 nA. The calibration
       now takes 75 nA and 125 nA as well, and all 24 frames at 62.5, 87.5,
       112.5 and 137.5 nA end within 2.7 mV at reltol 1e-4 (Pulse timing and
       calibration, section Midpoint frames).
   * - WC6
     - At ff -40 C and 150 nA the residual shifts by -8.87 mV from reltol
       1e-6 to 1e-4, so a converged calibration can fail a check at 1e-4.
     - low
     - Replace the check at reltol 1e-5 with the convergence test.
     - ``resub calibrate`` now runs the convergence test on every point
       (``calibrate.convergence``, tested in ``tests/test_calibrate.py``).
       The committed calibration was made before it, with the check at
       reltol 1e-5 against 8 mV, and no calibration that passes the new test
       has been made (open). The 75 nA and 125 nA entries added to it at
       reltol 1e-4 fail the new test at reltol 1e-5 and are recorded as
       failed.
   * - WC7
     - Between 1e-4 and 1e-6 the frame moved 44 ppm per pulse, the size of
       what the held bench decides.
     - low
     - The held bench passes the same test, with its deviation and slope
       within 5 ppm of the next tighter setting.
     - ``test_the_held_bench_resolves_ten_ppm`` in
       ``tests/test_frame_sum.py`` (reltol 1e-6 and half the step against
       1e-5, a listed miss by 1.2 ppm at the bottom of the sawtooth), and
       the held columns of the convergence table.
   * - CB1
     - The committed timing misses the residual row with the pixel's
       replica, gate driver or BDI stage.
     - high
     - Calibrate on the pixel with its replica, bias line, gate driver and
       BDI stage.
     - Not built, so ``residual`` stays in ``signoff/pending``.
