Pulse charge and linearity
==========================

Every pulse removes a charge Q(V_INT), and a frame at 100 nA holds about
1,400 of them. Their sum balances the background charge of 270 pC, which is
100 times the signal span of 2.7 pC, so 1 % of span is 100 ppm of the summed
pulse charge. A slope of Q against V_INT lowers the conversion gain, because
each later pulse of a rising V_INT removes more, and a bend of Q(V) bends the
frame's output. The subtractor's share of the linearity row is 50 ppm of Q
over the window of V_INT, and its conversion gain on the held node V_INT must
reach 0.8 of T_INT / C_INT at 100 nA.

Two causes shape Q(V). Above about 1 V the slope is M1's output conductance.
Below it the knee dominates, because M2 works in triode under M1 and the inner
node X rises with M2's overdrive. The M2 row needs an overdrive of 0.5 V or
more at the coldest corner, and at a fixed I_sub mobility raises it to about
0.75 V at 85 C, so the knee moves up with temperature.

Pulse-charge bench
------------------

``pulse_charge`` is a signoff bench on the extracted subtractor of each kit
(``benches/subtractor_bench.py charge KIT calibrated|held``). At each of the
least, middle and greatest I_back it builds the corner's pulse train and holds
V_INT with a source at 16 levels, evenly spaced from the bottom of the
sawtooth to 2.10 V. It integrates the source's current with a unit mirror on
1 pF and prints the charge of one pulse at each level
(``held_100na_00_fc`` and on), its least-squares line, the slope of that line
(``slope_ppm_per_v``) and the largest deviation from it (``deviation_ppm``),
both in ppm of the mean charge.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - Pulse train
     - the exact mean period of the frame, on a 1 ps clock
   * - Periods per level
     - 4, of which the last 2 are measured and must agree within 10 ppm
   * - Counter reads
     - at the first corner of each rising edge, a breakpoint
   * - Ripple
     - the frame's sawtooth, (Q - I_back t2) / C_INT, about the hold level
   * - ngspice
     - reltol 1e-5, chgtol 1e-16, trtol 1, KLU, maximum step 1 us; on
       SKY130 the calibration file's held setting, which for the committed
       file is the same
   * - Timing on SKY130
     - the corner's calibrated charge from ``design/sky130A/calibration.toml``
   * - Timing on SG13G2
     - the charge held at V_R on a schedule timed for it, held twice,
       because SG13G2 is not calibrated yet

Three details of this bench are not obvious. First, the charge of a period
depends on the off-time after its pulse, because at tt 85 C 2.7 nA of
recharge still flows into the inner nodes at the end of t1. The frame's t1 is
dithered by a 10 ns tick, which moved single periods by 250 ppm, so the bench
runs the frame's mean period instead. Second, the counter was first read in
the middle of the off-time, between time points, where it was off by up to
0.005 fC. It is now read on the rising edge's breakpoint. Third, V_INT in a
frame swings by the whole ripple in every period. Held flat, the charge at the
bottom of the sawtooth at tt 85 C was 0.9 fC below the frame's, because the
knee is steep there, so the source carries the frame's sawtooth about each
level.

The resolution was run at tt 85 C with V_INT at the bottom of the sawtooth,
at V_R, 1.4 V and 2.1 V (``test_the_held_bench_resolves_ten_ppm`` in
``tests/test_frame_sum.py``). Against reltol 1e-5, reltol 1e-6 moved the
charges by +11.2, +5.6, -1.5 and -1.5 ppm, and half the maximum step moved
none of them. The bottom level misses 10 ppm by 1.2 ppm, and the test is a
listed miss. Before the ripple was added, reltol 1e-7 at tt -40 C sat a nearly
constant 13 ppm to 15 ppm below reltol 1e-6 at all five levels, so the line's
deviation and slope moved by less than 6 ppm. The figures that this study
decides are 100 ppm to 15,000 ppm.

Frame sum
---------

The frame sum is the short form of the linearity row. It runs the tool's own
pulse schedule at 100 nA, dithered as the frame is, and lets each pulse remove
the held charge at the mean of V_INT before and after it, under I_back plus
the signal on C_INT. For the ten signal currents of the row, spaced evenly by
0.11 nA from 0.01 nA to 1.00 nA, it prints the largest deviation of the frame
ends from their best-fit line in % of span (``linearity_pct``) and the slope
of that line over T_INT / C_INT (``gain``). The same figures at 50 nA and
150 nA carry the suffixes ``_50na`` and ``_150na``.

On SKY130 the held line is moved along V_INT until the sum at I_s = 0 ends
where the calibration's whole frame ended (``knee_offset_mv``). A shift of the
charge itself, the same for every pulse, was tried first. It pinned V_INT in
the knee at 85 C and read the swing at 1 nA 73 % low on a flat hold and 44 %
low on the hold with the ripple. The knee's move came to
+35.6 mV at tt -40 C and +17.7 mV at tt 85 C.

The sum is held against whole frames of the extracted cell with a signal
current, run outside CI by ``python3 -m resub.signal_frames`` (reltol 1e-4,
the calibration's setting) and committed as ``tests/cases/signal_frames.toml``
with the commit that made them. ``tests/test_frame_sum.py`` holds the sum
within 5 % of each frame's swing from V_R. They were first run on the tree of
commit e639c7a. They were run again on 2026-12-24, on the working tree that
added the calibration's 75 nA and 125 nA backgrounds, whose 100 nA entries are
unchanged. Every end, least and greatest V_INT came out the same to the
digits recorded.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_s
     - Whole frame, V_INT at the end
     - Frame sum
     - Difference, % of the swing
   * - tt -40 C
     - 0.01 nA
     - 0.70848 V
     - 0.70788 V
     - -7.2 (listed miss)
   * - tt -40 C
     - 0.5 nA
     - 1.18692 V
     - 1.19669 V
     - +2.0
   * - tt -40 C
     - 1.0 nA
     - 1.72451 V
     - 1.74113 V
     - +1.6
   * - tt 85 C
     - 0.01 nA
     - 0.70180 V
     - 0.70171 V
     - -4.7
   * - tt 85 C
     - 0.5 nA
     - 0.76897 V
     - 0.77217 V
     - +4.6
   * - tt 85 C
     - 1.0 nA
     - 1.10682 V
     - 1.12988 V
     - +5.7 (listed miss)

The miss at 0.01 nA is 0.6 mV on a swing of 8.5 mV, which is 4 ppm of the
charge over 1,421 pulses. At 1 nA and 85 C the frame's pulses remove more above
1 V than the moved held line gives.

Drawn cells
-----------

These figures come from ``signoff sim signoff/pixel_sky130.toml pulse_charge``
and ``signoff sim signoff/pixel_ihp.toml pulse_charge`` on the working tree of
commit b113dc6 with this bench, run on 2026-12-23, on the extracted cells. The
bench took 45 to 69 CPU-seconds per corner on SKY130 and 39 to 56 on SG13G2. The clean two-core CI runs of commits e639c7a and 9b51861 gave the same
figures for the two rows.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Deviation, ppm
     - Slope, ppm/V
     - Linearity, %
     - Gain at 50, 100, 150 nA
   * - SKY130
     - tt -40 C
     - 748
     - 3,356
     - 1.58
     - 0.874, 0.777, 0.686
   * - SKY130
     - tt 85 C
     - 10,847
     - 6,099
     - 25.76
     - 0.526, 0.297, 0.159
   * - SKY130
     - ss -40 C
     - 845
     - 3,784
     - 1.81
     - 0.860, 0.751, 0.654
   * - SKY130
     - ss 85 C
     - 12,699
     - 7,172
     - 28.81
     - 0.397, 0.170, 0.087
   * - SKY130
     - ff -40 C
     - 650
     - 2,961
     - 1.39
     - 0.887, 0.801, none
   * - SKY130
     - ff 85 C
     - 9,237
     - 5,166
     - 17.89
     - 0.643, 0.440, 0.286
   * - SG13G2
     - tt -40 C
     - 461
     - 435
     - 1.98
     - 0.973, 0.962, 0.950
   * - SG13G2
     - tt 85 C
     - 5,648
     - 3,519
     - 13.66
     - 0.827, 0.686, 0.562
   * - SG13G2
     - ss -40 C
     - 245
     - 835
     - 1.07
     - 0.957, 0.930, 0.905
   * - SG13G2
     - ss 85 C
     - 6,880
     - 4,585
     - 15.64
     - 0.759, 0.551, 0.374
   * - SG13G2
     - ff -40 C
     - 701
     - 384
     - 2.77
     - 0.983, 0.980, 0.978
   * - SG13G2
     - ff 85 C
     - 4,487
     - 2,615
     - 11.04
     - 0.887, 0.805, 0.736

SKY130 has no figure at ff -40 C and 150 nA, because that background's
calibration failed its own check. Both kits miss ``subtractor_linearity``
(0.5 %) at every corner. ``subtractor_gain`` (0.8) is met only at ff -40 C on
SKY130, and at tt -40 C, ss -40 C, ff -40 C and ff 85 C on SG13G2. Both rows
stay in ``signoff/pending``.

Remedies
--------

The study ran ``python3 -m resub.study`` on schematic cells of each kit at six
corners, outside CI, and wrote ``design/sky130A/linearity_study.toml`` and
``design/ihp-sg13g2/linearity_study.toml``. Each candidate gets the four
isub rows and the fourfold-M2 fault from the sizer's operating-point deck,
and the held pulse charge at 16 levels at 100 nA, on a schedule timed for the
charge held at V_R, held twice so that the timing follows its own charge. The schematic cells have no wiring, so their figures are
lower than the extracted ones above. Three remedies were simulated.

- Longer M1: 24 x 1.15/2 um on SKY130, the most fingers that keep the cell
  within 45 um, and 26 x 0.8/1.3 um on SG13G2.
- Less overdrive of M2, for a lower knee: M2 shortened 1.5 times, which
  lowers the overdrive by about a fifth.
- A raised sawtooth: the first integration is lengthened so that the
  sawtooth rides 0.3 V above V_R, and the pulses that remove the raise close
  the frame onto V_R. Its levels run from the raised bottom to 2.40 V, its
  timing balances the charge held at V_R + 0.3 V, and the closing pulses are
  counted at I_s = 0 and kept for every signal. It was run on the drawn sizes
  and on the longer M1.

.. list-table::
   :header-rows: 1

   * - Kit, candidate
     - Area, um2
     - M2 error, %
     - Prediction, %
     - I_sub change, %
     - Fourfold M2, %
     - Linearity, %
     - Gain
     - Raised: linearity, %
     - Raised: gain
     - Raised: top of V_INT
   * - SKY130 drawn
     - 432
     - 2.31 to 3.51
     - +11.7 to +12.7
     - 0.48 to 0.60
     - 4.41 to 6.94
     - 2.48 to 24.32
     - 0.091 to 0.777
     - 0.67 to 1.06
     - 0.790 to 0.866
     - 2.11 V to 2.21 V
   * - SKY130 longer M1
     - 570
     - 2.14 to 3.24
     - +18.0 to +19.8
     - 0.15 to 0.26
     - 3.64 to 5.77
     - 1.57 to 28.10
     - 0.080 to 0.901
     - 0.34 to 0.58
     - 0.932 to 0.938
     - 2.30 V to 2.31 V
   * - SKY130 less overdrive
     - 384
     - 2.79 to 4.23
     - +14.4 to +15.4
     - 0.50 to 0.76
     - 5.16 to 8.27
     - 1.70 to 11.23
     - 0.559 to 0.732
     - 0.75 to 0.94
     - 0.729 to 0.828
     - 2.03 V to 2.16 V
   * - SG13G2 drawn
     - 244
     - 2.32 to 3.44
     - -14.0 to +1.9
     - 0.08 to 0.52
     - 3.89 to 6.06
     - 0.37 to 14.92
     - 0.484 to 0.966
     - 0.06 to 0.42
     - 0.854 to 0.973
     - 2.20 V to 2.36 V
   * - SG13G2 longer M1
     - 454
     - 2.33 to 3.42
     - -13.4 to +1.5
     - 0.05 to 0.21
     - 4.07 to 5.82
     - 0.38 to 15.51
     - 0.546 to 0.978
     - 0.06 to 0.22
     - 0.959 to 0.983
     - 2.34 V to 2.37 V
   * - SG13G2 less overdrive
     - 202
     - 2.74 to 4.08
     - -12.5 to +4.6
     - 0.19 to 0.71
     - 4.28 to 6.98
     - 0.29 to 4.92
     - 0.683 to 0.915
     - 0.16 to 0.57
     - 0.756 to 0.924
     - 2.06 V to 2.29 V

Each range runs over the six corners; the files give every corner. The held
deviation of the window as drawn lay between -836 ppm and -13,845 ppm on
SKY130 and between -113 ppm and -6,711 ppm on SG13G2, worst at ss 85 C. The
longer M1 cut the slope at -40 C about threefold on SKY130 and twofold on
SG13G2 and gained nothing at 85 C, where the knee dominates. Less overdrive
lowered the knee at 85 C about threefold but raised the M2 error to 4.05 %,
4.23 % and 4.08 % at the cold corners, past the row, so it is not taken. The
raised sawtooth moved the window above the knee. On SG13G2 with the longer M1
it met both rows at all six corners. On SKY130 with the longer M1 it met the
gain everywhere and the linearity at the cold corners, and missed it at
85 C with 0.48 % to 0.58 % of span.

A larger raise at the hot corners alone, where the BDI stage has more
headroom, was run on the longer M1 with 0.4 V (``python3 -m resub.study --raise 0.4
--candidates longer_m1 --corners tt_hot ss_hot ff_hot``, written to
``design/KIT/linearity_study_raise_0.4.toml``). It gave 0.31 % to 0.34 % of span and a
gain of 0.94 on SKY130, and 0.13 % to 0.14 % and 0.96 on SG13G2, with the top
of V_INT at 2.42 V and 2.44 V.

Two remedies were not simulated. A thin-oxide M2 does not lower the knee by
itself, because the knee follows M2's overdrive, which the M2 row holds at
0.5 V or more whatever the device. It would also need a diffusion of its own
(PC5) and a characterised device. A regulated cascode raises the output
resistance above the knee, which the longer M1 already gives, but leaves the
knee at X plus M1's saturation voltage, with X at or above M2's overdrive, and
adds an amplifier to every pixel.

Bias line
---------

In the array one replica drives VB for the 16 pixels of a tile, which pulse
together. At tt 85 C the held charge was run at 0.70 V, 1.35 V and 2.00 V with
VB on a source and with VB through one pixel's share of the line, 16 times the
replica's output resistance and 20 pF / 16. The replica's resistance came from
two operating points 1 % apart in I_REF. Both runs hold 40 periods and accept
50 ppm of settling.

.. list-table::
   :header-rows: 1

   * - Kit
     - Share of the line
     - VB on a source
     - VB through the line
   * - SKY130
     - 1.91 MOhm, 1.25 pF
     - 193.07, 195.30, 195.54 fC
     - 183.32, 182.54, 182.80 fC
   * - SG13G2
     - 1.94 MOhm, 1.25 pF
     - 189.37, 190.33, 190.54 fC
     - 180.69, 181.24, 181.46 fC

The line lowers the charge by about 5 %, and on SKY130 it takes away the rise
above 0.7 V. Each pulse draws M2's channel charge from VB, and the line cannot
return it within a period, so the pixel's benches and its calibration must run
with VB through the line, as the design review's PC3 asks.

Decision
--------

The window is raised, M1 is lengthened, and the raise follows the corner. The
sawtooth rides 0.3 V above V_R at the cold corners and 0.4 V at the hot ones,
on M1 of about 2 um on SKY130 and 1.3 um on SG13G2. The study's figures for
this choice meet the subtractor's two rows at all six corners on both kits.
The decision is not confined to the subtractor's sizes, so it is not carried
out here. The next step must build the following:

- The BDI stage. The top of V_INT reaches 2.30 V cold and 2.42 V hot on
  SKY130, so VREF must reach at least 2.40 V at the cold corners and 2.52 V at
  the hot ones, with 0.1 V for M_INT. The present SKY130 stage gives 2.19 V to
  2.26 V at ss -40 C and 2.56 V to 2.65 V at 85 C, so its input stage must
  raise VREF at the cold corners by at least 0.2 V. The SG13G2 stage is not
  built yet and must be sized for 2.45 V cold and 2.55 V hot.
- The timing. ``resub timing`` must lengthen the first integration by the
  raise, record the raise per corner, and close the frame onto V_R, and the
  calibration and its digests must follow.
- The subtractor. The longer M1 raised the SKY130 prediction to 18 % to 20 %,
  past the sizer's 15 % (the row allows 25 %), and the fourfold-M2 fault then
  gave only 3.64 % to 3.96 % at the 85 C corners, still caught at the cold
  ones. ``make size`` must therefore search M1 at 2 um with the sizer's bars,
  and the cell must be redrawn, signed off and calibrated again.
- The area. The longer M1 adds 137 um2 on SKY130 and 209 um2 on SG13G2 to the
  pixel.
