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

BDI stage
---------

The runs below were made on the schematic of ``resub_bdi`` with the sizes
of commit c254c58 in ``design/sky130A/bdi.toml``, by one call of
``resub.bdi.crossings``, which runs the loop, headroom and offset benches at
50 nA and 150 nA. None of them is on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Case
     - Phase margin
     - DET shift over V_INT
     - DET - VREF after auto-zero
   * - ss -40 C at 2.97 V
     - none, the loop gain stays below 0 dB
     - 4.4 uV
     - -5.9 mV and 28 mV, still drifting by 5 mV
   * - ff 85 C at 2.97 V
     - 60.6 to 62.7 degrees
     - 1.3 to 1.4 uV
     - 0.14 mV and 0.28 mV
   * - ss -40 C, res and cap low
     - 55.4 to 56.7 degrees
     - 1.0 to 1.1 uV
     - 0.13 mV and 0.26 mV
   * - ff 85 C, res and cap high
     - 65.5 to 67.0 degrees
     - 1.7 to 1.8 uV
     - 0.12 mV and 0.28 mV

The stage stops working at ss -40 C on a 2.97 V supply. VREF stays at the
2.246 V that the sizer chose for 3.3 V, while the tail and the input pair
need 1.04 V above it, so the pair leaves saturation. This case is not
mended and stays listed: the stage needs a VREF that follows the supply, or
its own headroom table at the low supply. The MIM's corners against the
transistors' change nothing that matters.

