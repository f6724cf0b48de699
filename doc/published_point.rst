Published operating point
=========================

The suppression paper ("Design of pixel readout circuit with time-sharing
background suppression", Section 3.3 and Section 4) runs the pixel at I_back =
100 nA with I_sub = 3.28 uA, t2 = 1 us, t3 = 4.32 us, C_INT = 2 pF and T_INT =
2.7 ms. Section 4 gives t1 = 32.8 us and Section 5 gives t1 = 32.28 us for the
same point. Integration starts at V_R = 0.7 V, the pulse P is high for t2
after every t1, the period t1 + t2 is repeated N times, and a last integration
of t3 ends the frame. This page runs both values of t1 on the extracted
``resub_subtractor`` and compares them with the hand balance. It is a
comparison only and has no row in the sign-off.

Hand balance
------------

N = (T_INT - t3) / (t1 + t2) is not whole for t1 = 32.8 us, so it is rounded to
the nearest whole number, and the frame becomes T_INT' = N (t1 + t2) + t3. The
residual [N (t1 + t2) + t3] I_back - N t2 I_sub of equation 6 is the charge
left on C_INT at the end of the frame. Neither value of t1 brings it near zero.
A balanced period would be I_sub t2 / I_back = 32.8 us, which is the figure
that Section 4 gives for t1 alone. With t2 added, each period brings in 0.1 pC
more than a pulse removes (0.048 pC with t1 = 32.28 us), and the t3 at the end
adds 0.432 pC.

The first rail crossing by hand treats every pulse as a square charge step.
V_INT rises at 50 mV/us during t1 and falls at 1.59 V/us during t2, so the
published t1 gives a sawtooth of 1.64 V on top of the drift, and its peaks reach
3.3 V long before the frame ends.

Bench
-----

The bench runs the extracted cell (``build/extracted/resub_subtractor.spice``,
wire resistance included) at tt and 27 C with the kit's typical models. G1 and
G2 are tied to VB, which a voltage source holds at the typical corner's
replica voltage from ``build/sky130A/bias.toml`` (1.447251 V). A bare replica
would be kicked by every pulse, while the real bias line is decoupled in the
periphery of the array. OUT sees a 2 pF bench capacitor and an ideal 100 nA
source and starts at 0.7 V. P is a PWL train from 0 V to 3.3 V with 2 ns edges
on the 10 ns clock. The deck runs ``tran 1u`` to T_INT' with ``reltol=1e-4``,
and a 0 V source in series with OUT measures the charge that the cell takes.

You run both values of t1 with the commands below, from the top of the
repository. The first two build the cell, the bias file and the extracted
netlist.

.. code-block:: sh

   make all
   signoff extract signoff/pixel_sky130.toml resub_subtractor
   resub published --kit sky130A

The runner refuses a missing or stale extracted netlist, a netlist without
``resub_subtractor``, and a bias file written for other sizes.

Results
-------

The figures below are from the run on branch ``published`` at commit 312016f,
on an 8-core machine with one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Figure
     - t1 = 32.8 us, hand
     - t1 = 32.8 us, simulated
     - t1 = 32.28 us, hand
     - t1 = 32.28 us, simulated
   * - N before rounding
     - 79.754
     -
     - 81 (exactly)
     -
   * - N
     - 80
     -
     - 81
     -
   * - T_INT'
     - 2708.32 us
     -
     - 2700.00 us
     -
   * - Residual charge
     - 8.432 pC
     - 4.879 pC
     - 4.320 pC
     - 1.508 pC
   * - Residual on 2 pF
     - 4.216 V
     - 2.439 V
     - 2.160 V
     - 0.754 V
   * - Charge of the first pulse
     - 3.280 pC
     - 3.312 pC
     - 3.280 pC
     - 3.310 pC
   * - Mean charge of a pulse
     - 3.280 pC
     - 3.324 pC
     - 3.280 pC
     - 3.315 pC
   * - V_INT first leaves 0 V to 3.3 V
     - at 708.00 us, through 3.3 V
     - at 1114.19 us, through 3.3 V
     - at 1429.60 us, through 3.3 V
     - never (highest 2.824 V)
   * - Highest V_INT
     -
     - 4.521 V
     -
     - 2.824 V
   * - ngspice run time
     -
     - 13.7 s
     -
     - 14.1 s

The charge of a pulse is integrated over a whole period centred on it, so it
includes the recharge of the inner nodes X and Y from OUT after M3 opens. The
first pulse takes 31 fC (t1 = 32.8 us) and 30 fC (t1 = 32.28 us) more than
I_sub t2, about 0.9 %, and the mean pulse takes 44 fC and 35 fC more. Over the
frame this lowers the residual by 1.78 V and 1.41 V. With the mean simulated
pulse charge in place of I_sub t2, the hand residual is 4.892 pC and 1.518 pC,
within 14 fC and 11 fC of the simulation. The same excess slows the drift, so
V_INT crosses 3.3 V later than the hand model says for t1 = 32.8 us and stays
inside the supply for t1 = 32.28 us.

Note that the bench has nothing to hold V_INT at the supply. With t1 = 32.8 us
the ideal source drives OUT to 4.52 V, and the mean pulse takes 3.324 pC
against 3.315 pC in the run that stays inside the supply. In the pixel the
integration node cannot go above the supply, so the figures after 1114 us
describe the bench only. The paper ran on a 5 V supply (Section 4), where the same
sawtooth would stay inside the rails for longer.

Tests
-----

``tests/test_published.py`` checks the hand figures exactly, in rational
arithmetic, for both values of t1 and against ``timing.Schedule``. It runs
t1 = 32.28 us on the extracted cell (about 14 s), which ``make test`` extracts
first, and it fails when that netlist is missing or older than the layout. The simulated residual must equal the hand
residual with the mean simulated pulse charge to 0.1 pC, the integration error
at ``reltol=1e-4`` on the 270 pC that the pulses move. With the first pulse's
charge standing for every pulse it must agree to 0.5 pC, because the later
pulses sit at a higher V_INT and take slightly more. A residual off by a factor
of 2 or of the wrong sign is 2.16 pC or more away. The pulse charge must lie
between I_sub t2 and 2 % above it.
