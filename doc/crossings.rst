Corner crossings
================

Before the corners of a block count as closed, its shortest benches are run
once, outside CI, where the specification's ranges cross: slow and cold, fast
and hot at a low supply, and passives against transistors. The specification
gives one supply of 3.3 V, so 2.97 V (10 % low) stands in for the low supply.

Subtractor
----------

The runs below were made with ``signoff sim signoff/pixel_sky130.toml BENCH
--corner CORNER --at vdd=2.97`` on the extracted ``resub_subtractor`` (the folded cell with two M2 fingers,
M1 at 34 x 1.15/0.7 um, extracted with wire resistance). The
supply reaches the gate of M3 and the gate of the replica's switch, so it
moves M3's on-resistance and nothing else.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - M2 error
     - M1 error
     - Prediction
     - I_sub change over V_INT
   * - ff_hot
     - 2.97 V
     - 2.48 %
     - 0.13 %
     - +12.2 %
     - 0.49 %
   * - ss_cold
     - 2.97 V
     - 3.21 %
     - 0.32 %
     - +13.0 %
     - 0.59 %

Every figure meets its row. Against the same corner at 3.3 V in ``signoff
run``, the errors and the I_sub change moved by less than 0.01 % and the
prediction by less than 0.15 %. The cell holds no passive device, so the
passive crossing is left to the pixel, whose C_INT and column load are not
built yet.

SG13G2 subtractor
-----------------

The runs below were made on 2026-12-23 with ``signoff sim
signoff/pixel_ihp.toml BENCH --corner CORNER --at vdd=2.97`` on the extracted
SG13G2 ``resub_subtractor`` of commit b9983ce (M1 at 9 x 0.8/0.45 um over M2
at 2 x 0.8/10.8 um, extracted with wire resistance). The supply reaches the
gates of M3 and of the replica's switch, as on SKY130.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - M2 error
     - M1 error
     - Prediction
     - I_sub change over V_INT
   * - ff_hot
     - 2.97 V
     - 2.53 %
     - 0.08 %
     - -2.0 %
     - 0.35 %
   * - ss_cold
     - 2.97 V
     - 3.20 %
     - 0.05 %
     - -12.1 %
     - 0.16 %

Every figure meets its row. The same benches at 3.3 V, run with ``signoff
sim`` at the same two corners, differ by less than 0.01 % in the errors and
the I_sub change and by less than 0.1 % in the prediction. The cell holds no
passive device, so the passive crossing is left to the pixel.

BDI stage
---------

The runs below were made on 2026-12-23 on the extracted ``resub_bdi`` of
commit ae496b4 (``signoff extract signoff/pixel_sky130.toml resub_bdi``, with
wire resistance), by one call of ``resub.bdi.crossings`` with that netlist.
It runs the loop, headroom and offset benches at 50 nA and 150 nA. The
offset bench here is the nominal circuit without mismatch, so its figure is
the part of DET - VREF that every pixel shares. The settling is the time
after auto-zero from which DET stays within 20 uV.

.. list-table::
   :header-rows: 1

   * - Case
     - Phase margin
     - DET shift over V_INT
     - DET - VREF after auto-zero
     - Settling
   * - ss -40 C at 2.97 V
     - none, the loop gain stays below 0 dB
     - 4.4 uV
     - -5.9 mV and +28.4 mV, still drifting by 5.4 mV and 5.7 mV
     - none within 200 us
   * - ff 85 C at 2.97 V
     - 57.1 to 60.7 degrees
     - 1.3 to 1.4 uV
     - 0.14 mV and 0.30 mV
     - 7.6 us to 12.3 us
   * - ss -40 C, res and cap low
     - 52.7 to 52.8 degrees
     - 1.0 to 1.1 uV
     - 0.14 mV and 0.29 mV
     - 6.7 us to 10.4 us
   * - ff 85 C, res and cap high
     - 62.4 to 65.1 degrees
     - 1.7 to 1.8 uV
     - 0.13 mV and 0.30 mV
     - 8.0 us to 10.3 us

The stage stops working at ss -40 C on a 2.97 V supply. VREF stays at the
2.246 V that the sizer chose for 3.3 V, while the tail and the input pair
need 1.04 V above it, so the pair leaves saturation. This case is not
mended and stays listed in ``signoff/pending``, because the stage needs a
VREF that follows the supply, or its own headroom table at the low supply.
In the other three cases every figure meets its row. The MIM's corners
against the transistors' change nothing that matters.
