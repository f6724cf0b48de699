BDI stage
=========

The BDI stage holds the detector node DET at VREF and passes the detector
current through the injection device M_INT into V_INT. Its amplifier has a
PMOS input pair over a PMOS tail, PMOS cascodes above the pair's drains, and an
NMOS cascode mirror as the load. The output sits at the drain of the cascode on
DET's side and drives the gate of M_INT.

The offset is auto-zeroed during reset. DET is then shorted to VREF, the source
of M_INT is moved from DET onto VREF, and the output is tied onto the storage
capacitor CAZ at the gate of an auxiliary PMOS pair. The other gate of that
pair sits at VAZR, near the output's working level.

``resub bdi --kit sky130A`` (run by ``make bdi``) sizes the stage from the
characterisation tables into ``design/sky130A/bdi.toml``, which is committed.
The schematic is written from ``resub/templates/sky130A/resub_bdi.spice.j2``,
``make layouts`` draws it as ``resub_bdi``, and ``signoff run`` holds it to
three project rows on the extracted cell. The stage is built on SKY130 only so
far.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - DET
     - detector node, the amplifier's inverting input and the source of M_INT
   * - VINT
     - drain of M_INT, the integration node
   * - VREF
     - reference for DET
   * - VAZR
     - level that the auto-zero stores the correction against
   * - AZ, AZB
     - auto-zero phase and its complement
   * - VBP, VBPC, VBNC
     - tail, PMOS cascode and NMOS cascode biases from the periphery
   * - OUT, GINT
     - amplifier output and the gate of M_INT, which the pixel ties together
   * - CAZ
     - storage capacitor, brought out for the benches
   * - VDD, VSS
     - supply

Parts
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Choice
   * - M_INT
     - pfet_g5v0d10v5 at L = 4 um, the narrowest width whose gm/ID at 150 nA
       stays at 80 % of its weak-inversion peak at every corner (12.6 um), in
       an n-well on DET
   * - Input pair
     - pfet_g5v0d10v5 at L = 1 um and 50 nA a side, W/L from 100 upward until
       every corner leaves headroom (150), in an n-well on its common source
   * - Tail
     - pfet_g5v0d10v5 at 8.95/2 um and 100 nA, in weak inversion at 80 % of
       its peak gm/ID
   * - Cascodes
     - pfet_g5v0d10v5 at 20/1 um, their gate 0.15 V below the level that
       saturates the pair
   * - Loads
     - nfet_g5v0d10v5 cascode mirror at 0.42/16 um, the narrowest and longest
       device in the tables, which still leaves gm/ID at 9 /V at 50 nA
   * - Auto-zero input
     - an auxiliary PMOS pair at 0.42/16 um and 3.25 nA a side, 21.0 times
       below the main pair's gm by the tables and 25.3 times in simulation at
       tt 27 C
   * - Auxiliary tail
     - pfet_g5v0d10v5 at 4.65/12 um on the main tail's gate, its width read
       from the tables at the main tail's V_SG for 6.5 nA
   * - Switches
     - DET to VREF by a pfet_g5v0d10v5 of 10/0.5 um, the source of M_INT onto
       DET or onto VREF by two of 5/0.5 um, the output onto CAZ by an
       nfet_g5v0d10v5 of 0.42/0.5 um
   * - Compensation
     - 727 fF at the output, for 65 degrees of phase margin by the two-pole
       estimate at every corner, at 50 nA and 150 nA, because the extracted
       wiring takes several degrees
   * - Storage
     - 849 fF, so that its kT/C, over the gm ratio and times
       T_INT / (R_det C_INT), is a third of the smallest signal's 13.5 mV
       (4.5 mV rms), drawn 15.24 um x 27.43 um beside the compensation
       capacitor

During auto-zero the output sits on CAZ, where the auxiliary pair holds it at
VAZR plus the gm ratio times the offset. That is up to about 150 mV away, and
the gate of M_INT follows it. Two switches therefore move the source of M_INT
from DET to VREF for that phase, so that the switch from DET to VREF carries
only the detector current and no drop of the current of M_INT is stored as
offset. The detector current's drop across that switch is the same in every
pixel. It raises the mean of DET - VREF after auto-zero from 0.11 mV at 50 nA
to 0.23 mV at 150 nA at tt -40 C, and leaves the spread alone. With M_INT kept
on DET, the larger offsets turned M_INT on through that switch during
auto-zero, even at 40 um, and part of its drop stayed at DET.

Headroom
--------

The headroom takes V_DS,sat as 2 / (gm/ID), and V_INT up to V_R +
I_s T_INT / C_INT plus half the 100 mV ripple budget, which is 2.10 V. VREF
must lie above that top plus V_SD,sat of M_INT at 150 nA, and below VDD less
V_SD,sat of the tail and V_SG of the pair. The sizer takes the middle of the
window that all seven corners leave, 2.246 V in a window of 35 mV, and fails
when that window is under 30 mV. The slow cold corner leaves the least, 72 mV.
With an input pair of W/L 100 the window was 20 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_SG of the pair
     - VREF from
     - VREF to
     - Margin
   * - tt_27
     - 0.729 V
     - 2.210 V
     - 2.468 V
     - 258 mV
   * - tt_cold
     - 0.911 V
     - 2.192 V
     - 2.309 V
     - 117 mV
   * - tt_hot
     - 0.571 V
     - 2.228 V
     - 2.606 V
     - 379 mV
   * - ss_cold
     - 0.956 V
     - 2.192 V
     - 2.263 V
     - 72 mV
   * - ss_hot
     - 0.618 V
     - 2.228 V
     - 2.560 V
     - 332 mV
   * - ff_cold
     - 0.865 V
     - 2.191 V
     - 2.354 V
     - 163 mV
   * - ff_hot
     - 0.524 V
     - 2.228 V
     - 2.654 V
     - 426 mV

Benches
-------

``resub bdi-bench --kit sky130A`` runs the stage's benches on its schematic.

* The loop bench breaks the loop at the gate of M_INT and reads the DC loop
  gain and the phase margin.
* The headroom bench holds CAZ at its stored value, sweeps V_INT from 0.65 V
  to 2.10 V, and reads the shift of DET and V_SD of M_INT at the top.
* The offset bench runs 50 us of auto-zero and 200 us of the loop after it. It
  reads DET - VREF at the end, its drift over the last 100 us, and the time
  after auto-zero from which DET stays within 20 uV of the line through its two
  late points.
* A bench without correction holds CAZ at VAZR and reads the amplifier's own
  offset.

A DET shift of 10 uV turns into 10 pA through R_det = 1 MOhm, which is 1 % of
the 1 nA signal, so the linearity budget allows 10 uV. In ``signoff run`` the
same benches run on the extracted cell as ``bdi_loop``, ``bdi_headroom`` and
``bdi_offset``. The offset row samples both typical corners, tt -40 C and
tt 85 C, and judges the farther end of the mean plus or minus 3 sigma.

Offset
------

The amplifier's own offset before auto-zero is the sum of the matched pairs'
Pelgrom terms referred to the input. That is 1.40 mV from the input pair,
1.89 mV from the loads through their gm share of 0.42, and 0.32 mV from the
auxiliary pair, 2.38 mV in all. After auto-zero, ``tests/test_bdi_zeroing.py``
divides that sum by the gain of the auxiliary loop, which is gm of the
auxiliary pair times the output resistance from the tables at tt 27 C (224).
This gives 0.011 mV.

The auxiliary tail current sets the widest offset that the auto-zero can
cancel. A fully steered auxiliary pair pushes its whole tail current into the
output and no more, so the widest offset is the tail current over gm of the
main pair. At 2 nA a side the tables put it at 2.9 mV at tt -40 C, against a
3 sigma offset of about 7 mV before auto-zero. ``signoff sim
signoff/pixel_sky130.toml bdi_offset --corner tt_cold`` on the extracted cell
of commit 8e49353 then gave samples from -3.24 mV to +2.12 mV, and 2.25 mV at
the far end of the mean plus 3 sigma, against the 1.29 mV limit.

The sizer therefore takes 3.25 nA a side, the most that keeps the gm ratio
above 20 by the tables at tt 27 C. It prints the widest offset that the tables
let it cancel, 4.76 mV at ss -40 C. ``tests/test_bdi.py`` puts that offset,
with either sign, in series with the main pair's gate at tt -40 C and
ss -40 C, and DET - VREF after auto-zero moves by at most 0.07 mV. The tables
read the gm ratio of the 0.42 um pair about 20 % low, which is why it
simulates at 25.3. The storage capacitor grows as the square of the ratio to
hold the sampled noise.

The auxiliary pair's own Pelgrom term is now over a fifth of the input pair's,
which ``tests/test_bdi.py`` keeps as a listed miss. A degenerated auxiliary
pair would widen the correction range without losing the ratio, and is not
built.

The auxiliary tail was first drawn as a minimum-width device scaled from the
main tail by W/L. In simulation it carried 24 nA in place of 4 nA, because the
narrow device's threshold sits lower and weak inversion turns that into a
factor of six, so the gm ratio was 9.8 and not the sizer's. The sizer now
reads the width of the tail from the tables, at L = 12 um so that the tail
stays one finger under 5 um wide. A test holds the simulated ratio within 25 %
of the sizer's and above 20. The simulated ratio is the correction stored on
CAZ for 1 mV in series with the main pair's gate.

Area budget
-----------

The pixel's pitch is 50 um x 50 um. The sizes below are the bounding boxes
drawn by ``make layouts`` on commit 086db16. Placed in the upper left corner
of the pitch with the subtractor below it, ``resub_bdi`` leaves a strip of
50 um x 12.96 um under the BDI and a column of 5.26 um x 37.04 um beside it.
The subtractor takes 433 um2 of the strip, so 16.3 um x 13.0 um beside it and
the 5.26 um column remain for M_RST, the transmission gates M_SH and M_RSEL,
and the routing between the cells. The strip is only 0.12 um taller than the
subtractor, so the guard rings of the two cells must touch or be shared.

.. list-table::
   :header-rows: 1

   * - Item
     - Size
     - Area
   * - Pitch
     - 50 um x 50 um
     - 2,500 um2
   * - ``resub_bdi``, bounding box, its capacitors included
     - 44.74 um x 37.04 um
     - 1,657 um2
   * - ``resub_subtractor``, bounding box
     - 33.69 um x 12.84 um
     - 433 um2
   * - Left for the switches and the routing
     -
     - 410 um2
   * - Compensation and storage capacitors, cap_mim_m3_2 over the BDI's rows
     - 18.93 um x 18.93 um and 15.24 um x 27.43 um
     - 776 um2
   * - C_INT, 2 pF of cap_mim_m3_1
     -
     - about 1,000 um2

C_INT lies on capm, between metal 3 and metal 4, under the BDI's capacitors,
which use cap2m between metal 4 and metal 5. The BDI's VSS metal 4 sheet,
37.3 um x 36.7 um, can serve as the top plate of C_INT, with a metal 3 bottom
plate on V_INT. Metal 3 inside the BDI carries only its twelve verticals,
0.33 um wide, so the pixel must gather them at the right side of the cell or
split C_INT between them. The rest of C_INT goes over the subtractor and the
switches.

Figures
-------

The figures below come from one ``resub bdi-bench --kit sky130A --jobs 2`` run
on the sizes of commit c254c58, which are those now committed. It made 308
runs in 289 s with two jobs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst of seven corners, at 50 nA and 150 nA
   * - Phase margin
     - at least 45 degrees
     - 54.3 degrees at ff_cold, 50 nA
   * - DC loop gain
     -
     - 62.0 dB at ff_hot, 50 nA
   * - DET shift over V_INT
     - at most 10 uV
     - 1.78 uV at ff_hot, 50 nA
   * - V_SD of M_INT at the top of V_INT
     -
     - 0.146 V
   * - 3 sigma of DET - VREF after auto-zero, 40 samples
     - at most 1.29 mV
     - 0.069 mV at tt_hot, 150 nA, about a mean of 0.294 mV
   * - Settling of DET after auto-zero, within 20 uV
     -
     - 12.9 us at tt_hot, 50 nA

In the same run, the 40 samples without correction at tt 27 C gave a sigma of
2.11 mV against the Pelgrom sum of 2.38 mV, and ``tests/test_bdi.py`` holds the
two within 20 %. The 40 samples of the schematic at tt 27 C and 100 nA in
``tests/test_bdi_zeroing.py`` gave a sigma of 0.019 mV after auto-zero, within
the factor of 2 that the test allows of the 0.011 mV estimate (run on the tree
of commit c7de3e0 on 2026-12-23).

At the typical corner and 50 nA, the gm/ID of M_INT was 19.2 /V against
21.3 /V for 1/(n U_T), with n from the table's weak-inversion peak. The
simulated phase margin there was 61.3 degrees against 69.9 degrees by the
two-pole estimate, which leaves out the poles of the cascodes and the mirror.
That is 8.6 degrees apart, past the 8 degrees that ``tests/test_bdi.py``
allows, so the comparison stands there as a listed miss.

The sign-off figures of the extracted cell come from ``signoff run
signoff/pixel_sky130.toml`` on commit 086db16, and the README gives the worst
of each row in its Sign-off section. In that run, at tt -40 C the 40 samples
gave 3 sigma of 0.098 mV and 0.118 mV about means of 0.112 mV and 0.244 mV at
50 nA and 150 nA. At tt 85 C they gave 0.097 mV and 0.105 mV about 0.129 mV
and 0.312 mV. In ``signoff sim signoff/pixel_sky130.toml bdi_offset`` on the
same netlist and seeds, the samples of one corner and current spread over
0.23 mV at most, against 5.36 mV on the extracted cell of commit 8e49353.
