Pulse timing and calibration
============================

In every period the subtractor is off for t1 and on for t2. N periods follow
each other, and a last integration of t3 ends the frame. The charge balance is
[N (t1 + t2) + t3] I_back = N Q, where Q is the charge that one pulse removes.
I_sub and t2 are chosen once per design and are the same for every I_back, so
only t1, t3 and N follow the background. The timing and its calibration are
built on SKY130 so far.

Pulse timing
------------

``resub timing`` (run by ``make timing``) chooses t2 as the longest pulse on
the 10 ns clock whose sawtooth keeps its bottom at or above 0.65 V at the least
I_back. It takes I_sub of every corner from the bias file, and holds back 5 mV
of the budget for the charge that the switching itself moves. For the default
specification that is t2 = 50 ns and Q = I_sub t2 = 164 fC.

Every pulse starts at the ideal start of a balanced sawtooth, k T + t1 / 2 with
T = Q / I_back, rounded to the clock. This dithers t1 with error feedback, so
the charge error never exceeds half a clock tick (0.75 fC at 150 nA) after any
period. The first integration of about t1 / 2 makes the sawtooth straddle V_R.
The frame T_INT' holds N whole periods and differs from T_INT by less than half
a period.

``resub timing`` prints the table given under Figures, writes it to
``build/sky130A/timing.toml``, and writes each pulse train as a PWL source for
the benches (``build/sky130A/pulses_NNna.spice``). It refuses an I_back outside
the specification's range, a t1 shorter than one tick, a negative t3, a ripple
that takes the sawtooth below 0.65 V, and a missing or garbled input.

``tests/test_timing.py`` solves the summed balance with sympy, with the
dithered t1 of every period as exact rationals. It holds the tool's t3 to that
solution within half a tick at 50, 100 and 150 nA, and with t1 just above and
just below a clock edge.

Calibrated timing over the background range
-------------------------------------------

The charge of a pulse depends on the off-time before it, because the inner
nodes go on charging from V_INT through the whole of t1. One charge calibrated
at 100 nA would therefore leave a frame at 150 nA far off V_R. The calibration
measures Q at several backgrounds, each at the t1 of its own background, and
the timing for any I_back solves one period's balance

    I_back (t1 + t2) = Q(t1)

with Q on a curve through the calibrated points. Through three points it is the
curve Q(t1) = Q_inf - A exp(-t1 / tau). The inner nodes charge toward V_INT
during the off-time, so Q rises with t1 and levels off, and the calibrated
charges do so at all six corners. A straight line between the points read the
held charge at 75 nA 0.09 fC low at tt 85 C, while a frame at 75 nA allows
0.02 fC, so the tool fits the curve and refuses charges that do not level off.

One such curve through 50, 100 and 150 nA still missed the charge that whole
frames ask for between them. At the cold corners, the release run's midpoint
frames (section Midpoint frames), each corrected by the calibration's
sensitivity model, ask for 0.025 fC to 0.032 fC less than the curve gives at
75 nA and 0.012 fC to 0.014 fC more at 125 nA. The calibration now takes five backgrounds, 50, 75, 100, 125
and 150 nA, evenly spaced over the specification's range so that they include
its least, middle and greatest. Through four or more points the curve is a
blend. On each interval between two adjacent points, the saturating curves
through the three points around each end of the interval are weighted linearly
across it, the curve centred on the nearer end counting more. Both curves pass
through the interval's two points, so the blend passes through every
calibrated point and is continuous. On the first and last interval one curve
stands alone. Each triple must rise and level off, or the timing is refused.
The fit measures its times from the triple's first point, because three points
within 700 ns of each other near t1 = 1.3 us made the exponentials underflow
when measured from t1 = 0.

Each calibrated point lies at t1 = Q / I_back - t2, so the solution reproduces
the calibrated charge at each calibrated background. I_sub and t2 stay fixed,
and only t1, t3 and N follow I_back. A background outside the calibrated ones
is refused, because Q is not extrapolated, and so is one where the curve rises
faster than I_back brings charge in, which the tool looks for on a grid of 400
steps over the calibrated span of t1. ``resub timing --kit sky130A --iback
87.5n`` prints this timing for every corner, and the frame bench builds its
pulse train the same way.

``tests/test_timing.py`` solves the one-period balance on the curve with
sympy and holds the tool's t1 to it at 75 nA, and recovers a curve made by
hand from its three points. It checks that the three
calibrated backgrounds give back their own charge, that the points may be
given in either order, that 50 nA less 1 ppm and 150 nA plus 1 ppm are refused,
that a frame built on the interpolated charge still closes the summed balance
within half a tick, and that garbled points and charges that do not level off
are refused. For the blend it fits the two curves of four points with sympy
and holds the blend to their mean halfway along the middle interval and to
three quarters and one quarter a quarter of the way along. It recovers one
curve from five points on it, holds the blend's slope to a central difference,
checks that five points give back their own charges in either order, that the
blend passes through every point, and that one triple that does not level off
refuses all five. ``tests/test_residual_forms.py`` holds V_INT at the sawtooth's
three levels with the calibrated t1 of 75 nA at tt 85 C on the extracted cell,
and compares the held charge with the saturating curve through the held
charges of 50, 100 and 150 nA. In its run of 2026-12-24 on the working tree
that added the 75 nA and 125 nA backgrounds, the held charge lay 0.0180 fC
below the curve, against the 0.0196 fC that keeps a frame at 75 nA within
10 mV. This document gave 0.0045 fC before, a figure that this run did not
reproduce. The straight line, 0.078 fC off in the same run, stays in that file
as a listed miss.

Calibration
-----------

The charge that a pulse really removes is larger than I_sub t2, because the
inner nodes X and Y float up while M3 is off and recharge from V_INT after
every pulse. No hand model reaches the 74 ppm of the background charge that the
residual row allows. ``resub calibrate`` therefore measures the pulse charge at
each locked corner on the netlist that ``signoff`` extracts, with the corner's
nominal models and its res and cap sections. VB is the schematic replica's
voltage for the corner from the bias file.

The committed calibration holds only on its own bench. That bench holds VB on
a source at exactly that voltage, drives P with the pulse trains' ideal 2 ns
edges between 0 V and 3.3 V, and brings in the background as an ideal current
into V_INT. The frame misses the residual row with VB from a replica drawn as
the extracted cell, with P through logic inverters, or with the BDI stage and
the detector in front. The pixel must therefore be calibrated again with its
own replica, bias line, gate driver and BDI stage.

The calibration is a design result like the sizes. ``make calibrate`` runs
outside CI after ``make extract`` (``signoff extract``), and writes
``design/sky130A/calibration.toml``, which is committed. CI and
``make signoff`` do not calibrate. They build, extract and sign off on the
committed calibration. When a change moves the extracted netlist or the timing
file, you must run ``make calibrate`` again and commit its file, because the
frame bench refuses a stale calibration.

Every corner is calibrated at five backgrounds, 50, 75, 100, 125 and 150 nA,
evenly spaced over the specification's range (section Calibrated timing over
the background range). At each corner and background the calibration takes
these steps:

1. It holds V_INT with a source at the bottom, middle and top of the sawtooth
   for six periods, and integrates the source's current over the last three.
   The three settled charges must agree within 0.1 %, and their mean is the
   first estimate.
2. It runs 100 periods of the free-running sawtooth with that charge and
   corrects it by the drift of the peaks, because V_INT swings by the whole
   ripple in every pulse of a frame. With ``--earlier FILE`` (``make
   calibrate EARLIER=1`` passes the committed file) it starts instead from an
   earlier calibration's charge, corrected by the residual that the earlier
   file measured at the reltol nearest to the present one.
3. It trims with whole frames at I_s = 0 and the background, at most four,
   until V_INT - V_R at the end lies within 2 mV, and fails when the last is
   still outside. A frame that sagged below 0.65 V has met the subtractor's
   knee, where the end residual no longer measures the charge, so the drift of
   its early peaks is used instead. Otherwise the correction is the residual
   over its sensitivity to the pulse charge, first from the held charges' rise
   with V_INT and then from the last two frames.
4. It holds V_INT at the three levels again, now with the calibrated t1,
   because the first held bench ran at the nominal t1 of I_sub t2. These held
   charges are recorded, and the short form of the frame bench measures them
   again.
5. The convergence test: it runs the last frame and the held bench of step 4
   again at the next tighter reltol. The frame must end within 1 mV of its end
   at the calibration's setting, and the charge held at each of the three
   levels within 5 ppm of its charge there (section Convergence).

The held and the calibrated charges come from separate benches and must agree
within 1 %. A background that fails the convergence test or this agreement is
still written to the calibration file, with its failure, so that the other
backgrounds are kept. So is a background where ngspice stopped a frame of step
3, with the charge it started from, a residual of nan and its failure.
``resub calibrate`` then exits with status 1, and the frame bench refuses that
background in either form. A stopped calibration goes on where it stopped: a
frame whose deck is the same as one that finished in its run folder is read
again, and one that ngspice aborted there fails again with its reason.

``resub calibrate --extend FILE`` (``make calibrate EXTEND=1`` passes the
committed file) adds to a calibration file the backgrounds that it lacks. It
refuses a file made on another netlist or timing. The added points run at the
ngspice settings and with the VB that the file names, through the same five
steps, with the convergence test at the file's check reltol. The command then
rewrites the file: its header and every earlier entry stay as they were, the
list of backgrounds takes in the added ones, and ``added_backgrounds``,
``added_converged_mv`` and ``added_converged_ppm`` record what was added and
the test it met or failed. A file that already holds every background is
refused. ``tests/test_calibrate.py`` extends a copy of the committed file and
checks that every earlier entry is kept as it was written. With mocked
calibrations it checks that only the missing backgrounds run, at the file's
settings and VB, and that a stale or garbled file is refused.

Simulator settings
------------------

The committed calibration was made at reltol 1e-4, chgtol 1e-16, trtol 1,
the KLU solver and a maximum step of 1 us, with its held charges at reltol
1e-5, and its file names these settings. Every frame and held bench on it
takes them from the file: the frame bench in both forms, the pulse-charge
bench, the whole frames with a signal current and the midpoint frames.
``resub calibrate`` itself now runs at the setting that section Convergence
chose, and a file that it writes names that one. ngspice's defaults are not
accurate enough here. In a
probe of the first 70 periods of the ff_cold frame, run outside CI on the deck
that ``resub calibrate`` writes with only its options changed, the default
chgtol of 10 fC and trtol of 7 drifted as if every pulse took 0.296 fC more
than the timing's charge. At reltol 1e-6 with chgtol 1e-18 the excess was
0.250 fC, and the chosen settings gave 0.253 fC. The difference between the
defaults and the fine settings would move the end of a frame by about 30 mV.

A frame at 150 nA holds about 2,130 pulses, and there the tolerance matters
more than at 100 nA. The calibration of ff_cold at 150 nA in a ``resub
calibrate`` run of commit 93aa99e, outside CI, trimmed the residual to
+0.86 mV at reltol 1e-4, while the same frame read +8.62 mV at reltol 1e-5,
past the check's 8 mV. Its last frame was then run again alone, outside CI,
with only the options or the maximum step changed:

.. list-table::
   :header-rows: 1

   * - Settings
     - V_INT - V_R at the end
     - CPU-seconds
   * - reltol 1e-4, maximum step 1 us (the calibration's)
     - +0.86 mV
     - 277
   * - reltol 1e-4, maximum step 0.1 us
     - +2.71 mV
     - 313
   * - reltol 1e-4, Gear integration of order 2
     - -5.67 mV
     - 374
   * - reltol 1e-5, maximum step 1 us (the check's)
     - +8.62 mV
     - 524
   * - reltol 1e-5, maximum step 0.1 us
     - +9.20 mV
     - 562
   * - reltol 1e-6, maximum step 1 us
     - +9.73 mV
     - 996

The frames at reltol 1e-5 and 1e-6 agree within 1.1 mV, while reltol 1e-4
lies 9 mV from them, so at this point the trim at reltol 1e-4 partly calibrates
the simulator's own error. A shorter step does not remove it. The check at
reltol 1e-5 catches this, and the background is recorded as failed. Section
Convergence follows this further.

Convergence
-----------

``python3 -m resub.convergence`` runs the calibrated frame and the held
pulse-charge bench of ff -40 C at 150 nA and of tt -40 C at 100 nA on the
extracted subtractor at each setting below, outside CI, and writes
``design/sky130A/convergence.toml``. Its frames take their timing from the
calibration of commit 8945813, which is the committed one
(``--calibration``). The held bench is that of Pulse charge and linearity,
section Pulse-charge bench, at 16 levels with the calibrated t1, and its mean
charge is given to 0.1 aC. "Edges only" lifts the global step limit to 100 us,
so that only the breakpoints at the pulse edges and the truncation error set
the steps. A setting where ngspice stopped the frame with a time step too
small gives the time at which it stopped, and its held bench was not run. The
table comes from the runs of 2026-12-23 and 2026-12-24, on the trees of
commits 52a0839 to d24a0b8, whose frame and held decks are the same. Gear at
reltol 1e-6, 1e-7 and 1e-8 ran on 2026-12-24 from 05:31 UTC on the working
tree of commit 1403aee with only these settings added, and Gear at 1e-9 from
07:01 UTC on the same tree. The file was then written again from all 24
settings with ``--jobs 4``, which read the stored
frames back and ran the held benches again; they gave the same held figures
as before. The CPU-minutes were taken with four to nine runs in parallel on
eight cores, so they compare settings rather than price a run.

.. list-table::
   :header-rows: 1

   * - Point
     - Setting
     - End residual, mV
     - Frame, CPU-minutes
     - Held mean, fC
     - Deviation, ppm
     - Slope, ppm/V
     - Held, CPU-minutes
   * - ff_cold 150 nA
     - reltol 1e-4
     - +0.87
     - 5.6
     - 189.4325
     - -650.3
     - 2889.0
     - 0.19
   * - ff_cold 150 nA
     - reltol 1e-5
     - +8.62
     - 12.0
     - 189.4228
     - -624.7
     - 2895.6
     - 0.36
   * - ff_cold 150 nA
     - reltol 1e-6
     - +9.73
     - 20.8
     - 189.4218
     - -624.4
     - 2896.2
     - 0.66
   * - ff_cold 150 nA
     - reltol 1e-6, half step
     - +9.73
     - 20.8
     - 189.4218
     - -624.4
     - 2896.2
     - 0.70
   * - ff_cold 150 nA
     - reltol 1e-5, edges only
     - +8.62
     - 12.0
     - 189.4228
     - -624.7
     - 2895.6
     - 0.36
   * - ff_cold 150 nA
     - reltol 1e-6, edges only
     - +9.74
     - 20.8
     - 189.4218
     - -624.4
     - 2896.2
     - 0.66
   * - ff_cold 150 nA
     - reltol 1e-7
     - +10.59
     - 33.1
     - 189.4205
     - -623.5
     - 2896.2
     - 1.12
   * - ff_cold 150 nA
     - reltol 1e-5, chgtol 1e-18
     - +8.64
     - 14.3
     - 189.4229
     - -623.9
     - 2895.4
     - 0.49
   * - ff_cold 150 nA
     - reltol 1e-6, chgtol 1e-18
     - stopped at 0.752 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - ff_cold 150 nA
     - reltol 1e-4, abstol 1e-15, vntol 1e-9
     - +3.66
     - 5.0
     - 189.4330
     - -604.9
     - 2915.3
     - 0.19
   * - ff_cold 150 nA
     - reltol 1e-5, abstol 1e-15, vntol 1e-9
     - +10.32
     - 9.6
     - 189.4217
     - -629.1
     - 2897.5
     - 0.38
   * - ff_cold 150 nA
     - reltol 1e-6, abstol 1e-15, vntol 1e-9
     - stopped at 0.996 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - ff_cold 150 nA
     - reltol 1e-5, gear
     - +6.28
     - 11.5
     - 189.4274
     - -625.5
     - 2895.6
     - 0.44
   * - ff_cold 150 nA
     - reltol 1e-8
     - stopped at 0.000609 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - ff_cold 150 nA
     - reltol 1e-5, abstol 1e-14, vntol 1e-8
     - +10.26
     - 9.3
     - 189.4218
     - -629.6
     - 2897.3
     - 0.36
   * - ff_cold 150 nA
     - reltol 1e-6, abstol 1e-14, vntol 1e-8
     - +11.30
     - 18.0
     - 189.4196
     - -623.9
     - 2896.4
     - 0.70
   * - ff_cold 150 nA
     - reltol 1e-7, abstol 1e-15, vntol 1e-9
     - stopped at 0.00313 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - ff_cold 150 nA
     - reltol 1e-7, abstol 1e-14, vntol 1e-8
     - stopped at 0.336 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - ff_cold 150 nA
     - reltol 1e-6, trtol 0.01
     - stopped at 0.00187 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - ff_cold 150 nA
     - reltol 1e-7, trtol 0.01
     - stopped at 0.000609 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - ff_cold 150 nA
     - reltol 1e-6, gear
     - +8.09
     - 23.4
     - 189.4250
     - -625.0
     - 2897.4
     - 0.85
   * - ff_cold 150 nA
     - reltol 1e-7, gear
     - +9.32
     - 44.1
     - 189.4225
     - -622.8
     - 2895.9
     - 1.44
   * - ff_cold 150 nA
     - reltol 1e-8, gear
     - +10.78
     - 78.2
     - 189.4204
     - -616.5
     - 2893.9
     - 2.52
   * - ff_cold 150 nA
     - reltol 1e-9, gear
     - stopped at 0.00313 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - tt_cold 100 nA
     - reltol 1e-4
     - +0.17
     - 4.0
     - 190.5112
     - -738.1
     - 3359.8
     - 0.18
   * - tt_cold 100 nA
     - reltol 1e-5
     - +5.41
     - 7.9
     - 190.5006
     - -748.4
     - 3356.2
     - 0.37
   * - tt_cold 100 nA
     - reltol 1e-6
     - +6.30
     - 14.1
     - 190.4999
     - -748.9
     - 3357.0
     - 0.59
   * - tt_cold 100 nA
     - reltol 1e-6, half step
     - +6.30
     - 13.6
     - 190.4999
     - -748.9
     - 3357.0
     - 0.62
   * - tt_cold 100 nA
     - reltol 1e-5, edges only
     - +5.41
     - 8.1
     - 190.5006
     - -748.4
     - 3356.2
     - 0.34
   * - tt_cold 100 nA
     - reltol 1e-6, edges only
     - +6.27
     - 13.7
     - 190.4999
     - -748.9
     - 3357.0
     - 0.63
   * - tt_cold 100 nA
     - reltol 1e-7
     - +7.32
     - 23.6
     - 190.4979
     - -747.2
     - 3356.5
     - 1.07
   * - tt_cold 100 nA
     - reltol 1e-5, chgtol 1e-18
     - +5.43
     - 9.4
     - 190.5007
     - -748.4
     - 3357.0
     - 0.47
   * - tt_cold 100 nA
     - reltol 1e-6, chgtol 1e-18
     - stopped at 2.26 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - tt_cold 100 nA
     - reltol 1e-4, abstol 1e-15, vntol 1e-9
     - +2.34
     - 3.4
     - 190.5084
     - -748.6
     - 3370.4
     - 0.18
   * - tt_cold 100 nA
     - reltol 1e-5, abstol 1e-15, vntol 1e-9
     - +7.17
     - 6.7
     - 190.4990
     - -750.8
     - 3356.9
     - 0.40
   * - tt_cold 100 nA
     - reltol 1e-6, abstol 1e-15, vntol 1e-9
     - +7.98
     - 12.6
     - 190.4969
     - -748.5
     - 3357.4
     - 0.77
   * - tt_cold 100 nA
     - reltol 1e-5, gear
     - +3.22
     - 7.6
     - 190.5067
     - -748.7
     - 3356.2
     - 0.44
   * - tt_cold 100 nA
     - reltol 1e-8
     - stopped at 0.00473 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - tt_cold 100 nA
     - reltol 1e-5, abstol 1e-14, vntol 1e-8
     - +7.13
     - 6.3
     - 190.4991
     - -753.4
     - 3357.8
     - 0.37
   * - tt_cold 100 nA
     - reltol 1e-6, abstol 1e-14, vntol 1e-8
     - +7.86
     - 11.8
     - 190.4969
     - -747.7
     - 3357.2
     - 0.77
   * - tt_cold 100 nA
     - reltol 1e-7, abstol 1e-15, vntol 1e-9
     - stopped at 0.13 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - tt_cold 100 nA
     - reltol 1e-7, abstol 1e-14, vntol 1e-8
     - stopped at 1.82 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - tt_cold 100 nA
     - reltol 1e-6, trtol 0.01
     - stopped at 0.000929 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - tt_cold 100 nA
     - reltol 1e-7, trtol 0.01
     - stopped at 0.000929 ms, time step too small
     - 
     - 
     - 
     - 
     - 
   * - tt_cold 100 nA
     - reltol 1e-6, gear
     - +4.47
     - 16.0
     - 190.5051
     - -750.8
     - 3357.9
     - 0.94
   * - tt_cold 100 nA
     - reltol 1e-7, gear
     - +6.27
     - 29.1
     - 190.4999
     - -746.7
     - 3356.8
     - 1.46
   * - tt_cold 100 nA
     - reltol 1e-8, gear
     - +7.22
     - 52.3
     - 190.4983
     - -742.8
     - 3355.4
     - 2.56
   * - tt_cold 100 nA
     - reltol 1e-9, gear
     - stopped at 0.0275 ms, time step too small
     - 
     - 
     - 
     - 
     - 

The step limit is not what sets the error. Half the step and no global limit
moved the frames by at most 0.04 mV and the held figures by nothing, because
the breakpoints of every pulse already keep the steps far below 1 us, so no
cheaper step control was found there.

The tolerances set it, and no tolerance brought the frame to rest before
ngspice stopped:

- Reltol alone moved the frames by +7.75 mV and +5.24 mV from 1e-4 to 1e-5,
  and then by about 1 mV a decade: +1.11 mV and +0.86 mV at ff -40 C and
  +0.89 mV and +1.02 mV at tt -40 C up to 1e-7. The held mean fell by 5.7 ppm
  and 6.7 ppm, and by 3.7 ppm and 10.5 ppm, in the same decades. At reltol
  1e-8 ngspice stopped both frames within the first pulses, at 0.61 us and
  4.7 us.
- An abstol of 1e-14 or 1e-15 with a vntol of 1e-8 or 1e-9 moved the frames as
  far as one or two decades of reltol, at less cost. At reltol 1e-5 with
  abstol 1e-14 and vntol 1e-8 the frames ended at +10.26 mV and +7.13 mV in
  9.3 and 6.3 CPU-minutes, against +10.59 mV and +7.32 mV at reltol 1e-7 in
  33.1 and 23.6. One decade of reltol further they moved again, by +1.04 mV
  and +0.73 mV. Every such setting at reltol 1e-7, and abstol 1e-15 with vntol
  1e-9 at reltol 1e-6 at ff -40 C, stopped with a time step too small. Eight
  of the table's thirteen trapezoidal stops name the branch of the VB source.
- A chgtol of 1e-18 moved the frames at reltol 1e-5 by 0.02 mV and stopped
  both at reltol 1e-6. A trtol of 0.01, which tightens only the truncation
  error, stopped all four of its frames within 2 us. Two more runs, reltol 1e-5
  with trtol 0.01 at ff -40 C and reltol 1e-6 with trtol 0.1 at both points,
  were stopped unfinished to free the cores, and are not in the table.
- Gear integration of order 2 at reltol 1e-5 ended 2.3 mV and 2.2 mV below
  the trapezoidal rule. Gear is the only method that finished reltol 1e-8, at
  both points, in 78.2 and 52.3 CPU-minutes. At 1e-9 ngspice stopped it too,
  at the VB source, at 3.1 us and 27.5 us. Its frames rose from 1e-5 to
  1e-8 by +1.81, +1.23 and +1.46 mV a decade at ff -40 C, and by +1.25, +1.80
  and +0.95 mV at tt -40 C. At 1e-8 they ended +10.78 mV and +7.22 mV, within
  0.19 mV and 0.10 mV of the trapezoidal rule at 1e-7. The two methods come
  together from below and above. Neither sequence shows the frame at rest.
- The held mean agrees between the methods at their tightest settings, within
  0.3 ppm at ff -40 C and 2.2 ppm at tt -40 C. The deviation from a straight
  line does not: Gear moved it by +2.1 and +6.4 ppm in its last two decades at
  ff -40 C. At 1e-8 it lay 7.1 ppm from the trapezoidal rule at 1e-7.

``convergence.choose`` applies the rule of this study: the cheapest setting
whose frame ends within 1 mV of each tightest setting at both points and whose
held mean, deviation and slope lie within 5 ppm (ppm/V for the slope) of it.
The tightest settings are those at the least reltol whose frames finished, and
among them the ones that no other one is tighter than in every tolerance. The
rule takes settings of either integration method. Before the Gear runs it took
only the trapezoidal rule, and then the tightest setting was reltol 1e-7 at
both points, and the rule chose it. No cheaper setting passed. The nearest
were:

- reltol 1e-6 with abstol 1e-14 and vntol 1e-8: its frames lay 0.71 mV and
  0.54 mV from reltol 1e-7, but its held mean lay 4.8 ppm and 5.3 ppm below
  it;
- reltol 1e-6 alone: 1.02 mV off at tt -40 C, with its held mean 6.7 ppm and
  10.5 ppm off.

With Gear's runs the tightest setting at both points is reltol 1e-8 with Gear,
and the rule chooses it (``chosen`` in the file). The trapezoidal rule at 1e-7
comes nearest and costs less than half as much. Its frames lie within 0.19 mV
and 0.10 mV, and its held mean within 2.2 ppm, but its deviation lies 7.1 ppm
off at ff -40 C. Gear at 1e-7 misses by 1.46 mV at ff -40 C and by 11.0 ppm
in the held mean.

The chosen setting cannot pass its own test. The test runs every calibrated
point again at the next tighter setting, Gear at reltol 1e-9, where ngspice
stopped both frames of the study within the first 30 us. ``resub calibrate``
runs at the chosen setting with its test at Gear 1e-9, so a calibration that
it writes fails the test at every point. At the study's costs, a whole frame at
Gear 1e-8 takes 52 CPU-minutes at 100 nA and 78 at 150 nA. A calibration of
30 points, with one or two trimming frames and a test frame each, would take
about ten hours of this machine's eight cores. That estimate prices the test
frame at one and a half times a frame at 1e-8, a cost that was not measured.
No such calibration has been made.

A calibration was attempted at the nearest setting, reltol 1e-6 with abstol
1e-14 and vntol 1e-8, with its test at reltol 1e-7 and ngspice's own abstol
and vntol, which had finished both frames of the study. Its printed report is
``design/sky130A/calibration_attempt.txt``. It started from the committed
calibration's charges and was stopped once 9 of its 18 points had ended:

- Every trim that ngspice finished ended within 2 mV in one or two frames.
  The first frames at -40 C ended +1.4 mV to +2.5 mV from V_R, so tt and ff
  -40 C at 100 nA took a second one.
- ngspice stopped the first frame of ss -40 C, ff -40 C and ss 85 C at 150 nA
  with a time step too small at the VB source, at 2.32 ms, 1.82 ms and 1.14 ms.
- At reltol 1e-7 the frame of tt -40 C at 100 nA, ss -40 C at 100 nA and
  tt 85 C at 150 nA stopped too. Where it finished, at tt 85 C and ss 85 C at
  100 nA and ff 85 C at 150 nA, it ended 0.055 mV, 0.036 mV and 0.091 mV from
  the frame at the calibration's setting, well inside 1 mV.
- The charge held at the three levels of the sawtooth moved by 10.2 ppm to
  13.2 ppm in magnitude at reltol 1e-7 at all six points where the test ran,
  outside 5 ppm, although the frames moved by less than 0.1 mV, under 1 ppm
  of a frame's charge. The flat hold at one level is thus more sensitive to
  the tolerances than the frame that sweeps V_INT across the levels.

So no point of that attempt passed its test. The four points at 100 nA that
ended all failed it, and the subtractor_residual row needs all six to pass in
CI. The committed calibration
therefore stays the one made at reltol 1e-4, with its check at reltol 1e-5
against 8 mV, and the frame bench and the other benches on it run at the
settings that its file names. Its figures are not converged. At the two points
of the study, the trapezoidal rule at reltol 1e-7 ends the committed
calibration's frames +10.59 mV and +7.32 mV from V_R, and Gear at 1e-8 ends
them +10.78 mV and +7.22 mV. CI's short form reads the calibration's own
residuals at reltol 1e-4 (ff -40 C at 150 nA failed its check and is refused;
tt -40 C at 100 nA reads +0.17 mV). The subtractor_residual row at 100 nA
passes in CI on that unconverged figure, and
``pixel_sky130:spec:subtractor_residual_range*`` in ``signoff/pending`` gives
the range's misses and this study.

Three ways remain open. A bench whose VB and hold sources do not stop ngspice
at tight tolerances could let the trapezoidal rule finish reltol 1e-8, where
only Gear finished. A held bench that sweeps
V_INT as the frame does could test the held charge without the flat hold's
extra sensitivity. And a simulator run in higher precision could show where
the frame comes to rest.

Only the first was probed, on 2026-12-24 outside CI and outside the project's
tools. The study's frame decks at reltol 1e-8 were run by hand with the VB
source moved behind 1 kOhm and 10 pF from the gate line to ground, and nothing
else changed. Both frames still stopped with a time step too small, now at a
transistor's body node, at 4.4 us (ff -40 C, 150 nA) and 0.93 us
(tt -40 C, 100 nA). The same deck of ff -40 C at reltol 1e-6 and 1e-7 finished
and ended 0.24 mV apart, against 0.86 mV with the ideal source. Both ended
300 mV above V_R, because the calibrated timing does not fit a bench with that
line, so the figures show only that the ideal VB source takes part in the slow
convergence. The decks and logs are not committed, and the probe is not a
check.


Calibration file
----------------

``design/sky130A/calibration.toml`` records these tolerances, the pulse charge
of every corner, and digests of the extracted netlist and of the timing file.
The netlist digest maps each of Magic's pieces of a net to its net and sorts
the elements, because Magic numbers the pieces anew in every extraction. The
frame bench fails as stale when either digest differs.

The backgrounds 75 nA and 125 nA were added to the committed file by
``resub calibrate --kit sky130A --extend design/sky130A/calibration.toml
--jobs 5`` (what ``make calibrate EXTEND=1`` runs), outside CI on
2026-12-24, on the working tree that became the commit adding them. It first
ran with three jobs from 05:39 UTC, was stopped at 06:05 and started again
with five, and read back the frames that the first run had finished. It ran at the file's settings: reltol 1e-4, the held charges at
reltol 1e-5, and the convergence test at reltol 1e-5. Its 12 points took
185 CPU-minutes, with two or three frames each. Each point trimmed its
residual to between -0.22 mV and +1.37 mV. Every point failed its convergence
test, as every point at reltol 1e-4 would:

* at the cold corners the frame moved +3.9 mV to +4.0 mV at 75 nA and +6.1 mV
  to +6.5 mV at 125 nA at reltol 1e-5, and the held charge moved 38 ppm to
  103 ppm;
* at the hot corners the frame moved at most 0.38 mV, and the held charge
  moved 8 ppm to 48 ppm.

These 12 entries are therefore written as failed, and the frame bench refuses
them, although no row runs at 75 nA or 125 nA. The timing still interpolates
through them, as it did through ff_cold at 150 nA.

The 18 earlier entries are unchanged. They were checked by the rule of their
own run, a residual within 8 mV (``check_tolerance``) at reltol 1e-5, and on
that rule ff_cold at 150 nA failed.

The charges that the new frames trimmed agree with the charges that the
release run's midpoint frames ask for, corrected by the sensitivity model:

* within 0.0035 fC at the six cold points;
* within 0.062 fC at the hot ones, where the held charge's rise with V_INT
  makes the model less sure.

Frame bench
-----------

``subtractor_frame`` runs in ``signoff run`` at the six locked corners and at
50, 100 and 150 nA, at I_s = 0 on the extracted subtractor with a 2 pF bench
capacitor and an ideal current source. Its pulse train is the corner's
calibrated timing for the background. It prints V_INT - V_R at the end of the
frame, which the project rows ``subtractor_residual`` (at 100 nA) and
``subtractor_residual_range`` (at 50 and 150 nA) hold within 10 mV. The
specification's own ``residual`` row waits for the pixel.

The bench has two forms, and the configuration's variable ``form`` chooses
between them (``-D form=full`` on the command line).

.. list-table::
   :header-rows: 1

   * - Form
     - Where it runs
     - 50 nA, 100 nA and 150 nA
   * - short
     - CI and every ``signoff run``
     - V_INT held at the sawtooth's three levels with the calibrated t1, as
       in step 4 of the calibration
   * - full
     - the release run, ``signoff run --release -D form=full``
     - a whole frame

Until commit d24a0b8 the short form ran a whole frame at 100 nA. A frame at
a tighter setting costs 12 to 24 CPU-minutes a corner (section Convergence),
which two cores cannot carry beside the other benches, so the short form now
holds V_INT at 100 nA as well, and only the full form simulates whole frames.
In the clean two-core CI run of commit 53c49f4 it read the same worst figure
at 100 nA as the whole frame had, -1.88 mV at ff_cold, and its held charges
moved by at most 8.2 ppm from the calibration's. Both forms run at the
settings that the calibration file names.

The short form turns the held charge into the same figure. A pulse that takes
dQ more than the calibration's held charge pulls V_INT down by dQ / C_INT, so
it prints the residual of the calibration's last frame less N dQ / C_INT. It
also prints the change of the held charge in ppm. The residual row allows
74 ppm of the summed background charge, so a change of 74 ppm alone would take
a residual of zero to the limit. The figure follows the whole frame's only
while the cell, the timing and the simulator are those of the calibration,
which the digests ensure, and only as closely as the held bench repeats.
``tests/test_calibration_file.py`` holds the short form's arithmetic against a
hand calculation for a change of 0.01 fC either way, and
``tests/test_residual_forms.py`` holds the short form at tt 85 C, where the
charge moves most with V_INT, against the recorded whole frames within 1 mV.
At 50 nA the two agreed exactly. At 150 nA the held charge came out 6.6 ppm
above the calibration's, in a deck that differed only in the netlist's path and
a hold level 1 uV apart, and the 2,058 pulses turn that into 1.3 mV (-1.06 mV
against +0.28 mV). That case is a listed miss of the test, and it shows that
the held bench repeats to a few ppm, not better. Both forms print
``whole_frames``, 1 for a whole frame and 0 for the held bench, and the least
and greatest V_INT of a whole frame.

The full form of all 18 points ran as
``signoff sim signoff/pixel_sky130.toml subtractor_frame -D form=full -j 8`` on
the tree of commit f95aff5 with only documents and tests changed, outside CI,
in 8.6 minutes and 49 CPU-minutes. Its figures are committed as
``tests/cases/residual_full_form.toml`` by ``python3 -m resub.record``. Every
whole frame printed ``whole_frames = 1``, and the 17 frames ended between
-1.88 mV (ff_cold, 100 nA) and +1.74 mV (ss_hot, 50 nA) off V_R, with V_INT
between 0.660 V and 0.749 V. The bench refused ff_cold at 150 nA, whose
calibration failed.

A background whose calibration failed its checks is refused in either form, so
its point of the row fails.

Midpoint frames
---------------

The residual rows hold the frame at calibrated backgrounds, where the
calibration was fitted. Between them the timing takes its charge from the
curve in t1 through the calibrated points. The release run therefore adds the
project's own check: ``python3 -m resub.midpoints`` runs a whole frame at the
midpoint of each calibrated interval, as the calibration file's backgrounds
give them, at every corner, on the calibrated timing and at the settings that
the file names. It runs tt -40 C at the first midpoint again at the file's
check setting. ``tests/test_midpoint_frames.py`` holds each recorded frame
(``tests/cases/midpoint_frames.toml``) to the row's 10 mV. It checks that the
recorded frames ran the timing that the committed calibration gives now and
that their pulses equal I_back T_INT / Q within one, and holds the checked
frame to the convergence test's 1 mV.

The first run, on the tree of commit d24a0b8 with the calibration at 50, 100
and 150 nA, ran 75 nA and 125 nA in 39.8 CPU-minutes. tt -40 C at 75 nA ended
+10.51 mV off V_R, 0.51 mV past the row, and the other cold corners ended
+8.25 mV and +9.74 mV at 75 nA and -4.83 mV to -5.77 mV at 125 nA. The hot
corners stayed within 2.7 mV. So at the cold corners the curve through three
points gave more charge than a frame trims to at 75 nA and less at 125 nA.

With the five backgrounds of section Calibrated timing over the background
range, the midpoints are 62.5, 87.5, 112.5 and 137.5 nA. The second run,
``python3 -m resub.midpoints --kit sky130A --jobs 7``, ran outside CI on
2026-12-24 from 06:35 UTC, on the working tree that became the commit adding
the backgrounds. It took 85.4 CPU-minutes for its 25 frames, and every frame
ends within 2.7 mV of V_R:

.. list-table::
   :header-rows: 1

   * - Corner
     - 62.5 nA
     - 87.5 nA
     - 112.5 nA
     - 137.5 nA
   * - tt -40 C
     - +2.24 mV (+5.55 mV at reltol 1e-5)
     - +0.36 mV
     - +0.34 mV
     - -1.16 mV
   * - tt 85 C
     - +1.48 mV
     - +0.92 mV
     - +0.65 mV
     - +0.58 mV
   * - ss -40 C
     - +1.80 mV
     - +0.07 mV
     - -0.22 mV
     - -0.14 mV
   * - ss 85 C
     - +1.71 mV
     - +1.24 mV
     - +1.13 mV
     - +0.41 mV
   * - ff -40 C
     - +2.70 mV
     - -0.79 mV
     - -1.11 mV
     - +0.14 mV
   * - ff 85 C
     - +1.34 mV
     - +0.82 mV
     - +0.93 mV
     - +0.68 mV

The checked frame moves by 3.30 mV from reltol 1e-4 to 1e-5. That is a listed
miss of the test, because the committed calibration's setting is not
converged (section Convergence). The frames at the midpoints hold the row at
the setting that the calibration was made at. Whether they hold it at a
converged setting is not known: at reltol 1e-4 the frames themselves lie
about 5 mV to 10 mV from the tighter settings. The model of the frame's error
as a part per pulse and a part per frame was not built, because the added
backgrounds were enough.

Figures
-------

These are the nominal figures of ``resub timing --kit sky130A``, with
Q = I_sub t2.

.. list-table::
   :header-rows: 1

   * - I_back
     - N
     - First t1
     - t1
     - t3
     - T_INT'
     - Least V_INT
     - Greatest V_INT
   * - 50 nA
     - 823
     - 1610 ns
     - 3230 ns
     - 1620 ns
     - 2699.44 us
     - 0.6595 V
     - 0.7403 V
   * - 100 nA
     - 1646
     - 790 ns
     - 1590 ns
     - 800 ns
     - 2699.44 us
     - 0.6600 V
     - 0.7395 V
   * - 150 nA
     - 2470
     - 520 ns
     - 1040 ns to 1050 ns
     - 520 ns
     - 2700.53 us
     - 0.6605 V
     - 0.7393 V

The file committed in f95aff5 was made by ``resub calibrate --kit sky130A`` on
commit f4fb998, outside CI, on six cores in 62 minutes and 247 CPU-minutes. The
held charge is the mean of the three levels, held at the calibrated t1.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_back
     - Calibrated Q
     - t1
     - Held at that t1
     - Frames
     - Residual at reltol 1e-4
     - At reltol 1e-5
   * - tt_cold
     - 50 nA
     - 191.279 fC
     - 3775.6 ns
     - 191.223 fC
     - 2
     - +0.15 mV
     - +2.80 mV
   * - tt_cold
     - 100 nA
     - 190.041 fC
     - 1850.4 ns
     - 189.995 fC
     - 2
     - +0.17 mV
     - +5.41 mV
   * - tt_cold
     - 150 nA
     - 189.315 fC
     - 1212.1 ns
     - 189.352 fC
     - 1
     - -1.55 mV
     - +5.51 mV
   * - tt_hot
     - 50 nA
     - 198.695 fC
     - 3923.9 ns
     - 197.560 fC
     - 3
     - +1.58 mV
     - +1.76 mV
   * - tt_hot
     - 100 nA
     - 197.687 fC
     - 1926.9 ns
     - 196.889 fC
     - 3
     - +0.92 mV
     - +1.17 mV
   * - tt_hot
     - 150 nA
     - 196.992 fC
     - 1263.3 ns
     - 196.406 fC
     - 3
     - +0.28 mV
     - +0.64 mV
   * - ss_cold
     - 50 nA
     - 191.657 fC
     - 3783.1 ns
     - 191.618 fC
     - 2
     - +0.11 mV
     - +2.92 mV
   * - ss_cold
     - 100 nA
     - 190.383 fC
     - 1853.8 ns
     - 190.378 fC
     - 2
     - +0.37 mV
     - +5.55 mV
   * - ss_cold
     - 150 nA
     - 189.639 fC
     - 1214.3 ns
     - 189.672 fC
     - 2
     - +0.03 mV
     - +6.91 mV
   * - ss_hot
     - 50 nA
     - 198.728 fC
     - 3924.6 ns
     - 197.454 fC
     - 3
     - +1.74 mV
     - +1.82 mV
   * - ss_hot
     - 100 nA
     - 197.849 fC
     - 1928.5 ns
     - 196.902 fC
     - 3
     - +1.30 mV
     - +1.43 mV
   * - ss_hot
     - 150 nA
     - 197.204 fC
     - 1264.7 ns
     - 196.491 fC
     - 3
     - +0.46 mV
     - +0.69 mV
   * - ff_cold
     - 50 nA
     - 190.939 fC
     - 3768.8 ns
     - 190.894 fC
     - 2
     - +0.12 mV
     - +2.81 mV
   * - ff_cold
     - 100 nA
     - 189.726 fC
     - 1847.3 ns
     - 189.729 fC
     - 1
     - -1.88 mV
     - +3.39 mV
   * - ff_cold
     - 150 nA
     - 189.030 fC
     - 1210.2 ns
     - 188.988 fC
     - 2
     - +0.86 mV
     - +8.62 mV (failed)
   * - ff_hot
     - 50 nA
     - 198.703 fC
     - 3924.1 ns
     - 197.704 fC
     - 3
     - +1.46 mV
     - +1.93 mV
   * - ff_hot
     - 100 nA
     - 197.540 fC
     - 1925.4 ns
     - 196.886 fC
     - 3
     - +0.84 mV
     - +1.04 mV
   * - ff_hot
     - 150 nA
     - 196.793 fC
     - 1262.0 ns
     - 196.272 fC
     - 3
     - +0.22 mV
     - +0.59 mV

The calibration of ff_cold at 150 nA failed its check at reltol 1e-5, so that
point of ``subtractor_residual_range`` fails and stays in ``signoff/pending``
(see Simulator settings). At the other 17 points the residual at reltol 1e-4
lay within 2 mV and the one at reltol 1e-5 within 8 mV. The held charge at the
calibrated t1 falls by 1.9 fC from 50 nA to 150 nA at the cold corners and by
1.0 fC to 1.4 fC at the hot ones, so a timing calibrated at 100 nA alone would
leave a frame at 150 nA several hundred millivolts off V_R.

The first calibration, at 100 nA alone, ran in the clean CI run of commit
de1a30f, when CI still ran ``make calibrate``. Its calibrated charges and
residuals equal those above at 100 nA. Its held charge, the mean of the three
levels, was taken at the nominal t1 of I_sub t2, the refined one comes from
the 100 free-running periods, and the residuals are V_INT - V_R at the end of
the last frame.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_sub t2
     - Held
     - Refined
     - Calibrated
     - Frames
     - Residual at reltol 1e-4
     - At reltol 1e-5
   * - tt_cold
     - 164.0 fC
     - 189.743 fC
     - 190.032 fC
     - 190.041 fC
     - 2
     - +0.17 mV
     - +5.41 mV
   * - tt_hot
     - 164.0 fC
     - 196.765 fC
     - 197.244 fC
     - 197.687 fC
     - 3
     - +0.92 mV
     - +1.17 mV
   * - ss_cold
     - 164.0 fC
     - 190.066 fC
     - 190.373 fC
     - 190.383 fC
     - 2
     - +0.37 mV
     - +5.55 mV
   * - ss_hot
     - 164.0 fC
     - 196.814 fC
     - 197.294 fC
     - 197.849 fC
     - 3
     - +1.30 mV
     - +1.43 mV
   * - ff_cold
     - 164.0 fC
     - 189.446 fC
     - 189.726 fC
     - 189.726 fC
     - 1
     - -1.88 mV
     - +3.39 mV
   * - ff_hot
     - 164.0 fC
     - 196.699 fC
     - 197.174 fC
     - 197.540 fC
     - 3
     - +0.84 mV
     - +1.04 mV

A pulse removes 16 % to 21 % more than I_sub t2, so the timing of each corner
differs while I_sub and t2 stay the same. At the cold corners the residual
moves by about 5 mV between reltol 1e-4 and 1e-5, which is why the check at
reltol 1e-5 allows 8 mV. In this run the held and the calibrated charges agreed within 0.6 %.

In ``signoff run signoff/pixel_sky130.toml`` of the same CI run of commit
de1a30f, ``subtractor_frame`` gave a least V_INT of 0.662 V to 0.665 V and a
greatest V_INT of 0.746 V to 0.749 V over the six corners. The worst
``subtractor_residual`` of that run is in the README, section Sign-off.
