Run time of earlier CI runs
===========================

The README gives the run time of the present CI on two cores. The runs below
came before the calibration left CI and before the BDI benches used KLU, and
are kept because later budgets start from them.

CI on 8 cores, commit 4362709
-----------------------------

A clean clone of commit 4362709, run on 2026-12-23 as
``HOME=$(mktemp -d) bash .ci/run`` on the 8-core machine, took the times below,
as ``.ci/run`` prints them. The build covers both kits, and the SG13G2
subtractor is extracted inside its own ``signoff run``. CI ran
``make calibrate`` at that commit.

.. list-table::
   :header-rows: 1

   * - Step
     - Time on 8 cores
   * - install
     - 5 s
   * - build of schematics, layouts, biases and timing on both kits
     - 5 s
   * - ``make extract``
     - 2 s
   * - ``make calibrate`` (six SKY130 corners in parallel)
     - 887 s
   * - guard-ring check, both kits
     - 1 s
   * - tests (437 passed, 2 listed misses), with the rebuild of one
       characterisation table and the published point's 81 pulses
     - 140 s
   * - ``signoff lock``
     - under 1 s
   * - ``signoff run signoff/pixel_sky130.toml`` (DRC, LVS, R/C extraction of
       the subtractor and the BDI stage, five benches at six corners, 160
       offset samples, four faults)
     - 639 s
   * - ``signoff run signoff/pixel_ihp.toml`` (DRC, LVS, R/C extraction, two
       benches at six corners, three faults)
     - 13 s
   * - ``.ci/run`` in all
     - 1692 s

Frame cost, commit de1a30f
--------------------------

The frames set the cost. Each is counted below in CPU-minutes of ngspice, from
the CPU time that each run records in its folder in the CI run of commit
de1a30f, which still ran the calibration.

.. list-table::
   :header-rows: 1

   * - Item
     - CPU-minutes
   * - one subtractor frame of 1,421 to 1,450 pulses at reltol 1e-4
     - 2.8 to 3.5
   * - the same frame at reltol 1e-5
     - 5.7 to 6.7
   * - calibration of one corner (three held runs, 100 free periods, 1 to 3
       frames, the check)
     - 10.2 to 14.9
   * - calibration of six corners
     - 81.6
   * - ``subtractor_frame`` at six corners in ``signoff run``
     - 19.8
   * - everything else in ``signoff run``
     - 0.3
   * - SKY130 in all
     - about 102

BDI stage
---------

On the working tree of commit 13338d7 with the BDI layout merged, a whole
``signoff run`` took 434 s on 8 cores and 54 CPU-minutes, of which the 160
offset samples of ``bdi_offset``, the loop and headroom benches and the
subtractor's six frames took nearly all. A ``signoff run --only faults`` alone
reruns the whole specification on a clean copy first and took 28 minutes there,
so run the faults as part of a whole ``signoff run``. With the resized stage
and the offset sampled at both typical corners, the whole ``signoff run`` on
commit 086db16 took 39 minutes on two cores and 77 CPU-minutes, faults
included, and ``make calibrate`` took 44 minutes on the same two cores.

Wire resistance costs little in the operating-point benches. On the clean clone
of commit e1598f9, the whole ``signoff run`` took 14.3 s with
``parasitics = "rc"`` and 12.0 s with ``"c"``, each run once outside CI.

The pixel's frames
------------------

The pixel's frames are not built yet. Its netlist adds the BDI stage, the
switches and C_INT to the 43 devices of the subtractor, so one pixel frame is
estimated at 1.5 to 2 times a subtractor frame, 4.5 to 7 CPU-minutes. The
pixel's calibration, its residual bench and the linearity bench's ten currents
at six corners would then take about 420 to 630 CPU-minutes a kit, far over the
120 CPU-minutes that both kits may take on two cores. The frame benches of the
pixel therefore need a cheaper frame before they are built, and no row, corner
or current is to be cut for it.
