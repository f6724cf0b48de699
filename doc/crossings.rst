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
