Subtractor
==========

In a cooled long-wave infrared focal plane the background current is far
larger than the signal, so every pixel subtracts it in short pulses. The
subtractor ``resub_subtractor`` is a self-cascode pair with a switch. M1, whose
drain is on the integration node V_INT, is wide and works as the cascode. M2
below it is long and sets the pulse current I_sub in strong inversion, and M3
below M2 switches the current on for t2 in every period.

Replica bias
------------

The gate voltage VB comes from a diode-connected replica of M1, M2 and M3 with
the cell's own sizes, fed by a reference current of 3.28 uA, the published
pulse current. Every bench and the bias step generate VB this way, so I_sub
stays at the reference at every corner while the overdrive follows the corner.
``make bias`` writes VB, the threshold V_T2 of M2 and I_sub for every corner
to ``build/KIT/bias.toml``, where the benches and the timing read them.

Sizing
------

``make size`` runs the sizer on both kits, and its result is committed in
``design/KIT/subtractor.toml``. The sizer reads the devices from the
characterisation tables. Its first guess of M2 is the widest shape whose
overdrive is at least 0.5 V at every corner, with the gate area that the
mismatch bar needs at that overdrive. The overdrive here is V_GS of M2 alone
in saturation at I_sub, less its threshold.

The sizer then tries M2 at 1.1, 1.05, 1.0 and 0.95 times that W/L as two
parallel fingers. For each, M1 starts at the kit's minimum length and is
lengthened in 0.1 um steps, with more fingers each time. Only sizes whose drawn
cell is at most 45 um on its longer side are kept. When every candidate of
these four shapes misses, the sizer tries M2 at 0.9, 0.8, 0.7 and 0.6 times the
first guess, whose higher overdrive lowers the error. It accepts the first
size, in that order, that meets the bars below in simulation at the typical
corner (tt, 27 C) and at the six locked corners.

.. list-table::
   :header-rows: 1

   * - Bar
     - Value
   * - W1/L1 against W2/L2
     - at least 64
   * - M2 gate area
     - 3 sigma of I_sub within 2 % at 0.5 V overdrive (A_VT of 8.19 mV um
       from the tables, so 24.1 um2)
   * - M2 error for 10 mV in series with its gate
     - at most 3.6 %
   * - Prediction 2 dV / (V_B - V_T2) against that error, each sign on its
       own
     - within 15 %
   * - I_sub change from 0.65 V to 2.0 V on V_INT
     - at most 0.8 %

V_T2 in the prediction and in the bias file is the model's threshold of M2 at
its current density and V_DS = 0.3 V, read from the table of the corner. M1 at
the minimum length of 0.5 um has too little gain to hold I_sub flat over
V_INT, so the sizer lengthens it (Design review, DR7).

The sizes file records the accepted sizes and their figures at every corner.
It also gives the M2 error of the same cell with a fourfold M2, rebiased by its
own replica. That figure is printed for information and is not a bar, because
no size is chosen so that the planted fault gets caught.

Sign-off benches
----------------

The benches ``isub_gate`` and ``isub_vint`` run as ``signoff`` commands
(``benches/subtractor_bench.py``). They read the bias for the corner from the
kit's bias file (``build/sky130A/bias.toml`` or ``build/ihp-sg13g2/bias.toml``)
and fail when that file was written for other sizes. They include the netlist
that ``signoff`` extracted with Magic, wire resistance included
(``parasitics = "rc"``). On SG13G2 they load the kit's corner libraries, with
res, cap and hbt at wcs for the ss corners and at bcs for the ff corners, as
the locked limits give them. The rows that they feed are listed below, and
their limits and worst figures are in the README, section Sign-off.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
   * - ``isub_gate_m2``
     - I_sub change for a 10 mV source in series with the gate of M2, either
       sign
   * - ``isub_gate_m1``
     - the same for the gate of M1
   * - ``isub_prediction``
     - 2 dV / (V_B - V_T2) against the simulated M2 error, relative to the
       simulated one
   * - ``isub_vint``
     - I_sub change as V_INT moves from 0.7 V to 2.0 V
   * - ``isub_replica``
     - I_sub of the cell at V_INT = 1.35 V with VB from the replica fed by
       3.28 uA

The fault with a fourfold M2 (``m2_width_x4``) rebuilds the bias alone
(``make -B bias``), because the subtractor benches read nothing else that the
sizes set. The replica and the bias file then carry the fourfold M2, while the
drawn and extracted cell keeps its sized M2. The frame bench
``subtractor_frame`` runs on the calibrated timing and is described in Pulse
timing and calibration, section Frame bench.

Sizing runs
-----------

On SKY130, the ``make size`` run whose sizes were committed in 15e9f7f took
4.5 minutes on 8 cores and accepted the 478th candidate. At that time
``make size`` sized SKY130 alone, with the command that ``make size-sky130A``
runs now.

On SG13G2, all 1,004 candidates of the first four shapes missed, each with an
M2 error of 3.60 % to 4.22 % at tt 27 C or at a cold corner. The run was
``resub size --kit ihp-sg13g2`` (the command of ``make size-ihp-sg13g2``) with
``--jobs 5`` on 8 cores, on 2026-12-23 on the tree of commit 2ef7555, and its
sizes were committed in b9983ce. It took 59 minutes and accepted the 1,189th
candidate, the first at 0.6 times the first guess. Its M2 error is 3.44 % at
ff_cold, the worst of the seven corners, and the fourfold M2 gives 3.89 % to
6.06 %.

.. list-table::
   :header-rows: 1

   * - Kit
     - M1
     - M2
     - M3
   * - SKY130 (15e9f7f)
     - 34 x 1.15/0.7 um
     - 2 x 1.15/11.29 um
     - 1.15/0.5 um
   * - SG13G2 (b9983ce)
     - 9 x 0.8/0.45 um
     - 2 x 0.8/10.8 um
     - 0.8/0.45 um

On SG13G2 at the typical corner, the simulated M2 error of 2.81 % lies within
7 % of the square law's 2 dV / (V_B - V_T2) = 2.64 %, and the table's V_T2 of
0.5628 V is within 6 mV of a lone M2's 0.5681 V at the cell's gate voltage
(``tests/test_sizing.py``).
