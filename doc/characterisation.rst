Device characterisation
=======================

The sizers read the devices from characterisation tables, which ``make tables``
sweeps with ngspice and which are committed under ``tables/KIT/``. The swept
devices are nfet_g5v0d10v5 and pfet_g5v0d10v5 on SKY130, and sg13_hv_nmos and
sg13_hv_pmos on SG13G2. Each is swept at tt 27 C and at the six locked
corners, with the model sections that ``signoff`` loads. On SKY130 these are
the combined library, and on SG13G2 the corner libraries with their OSDI
models.

Tables
------

Each table (``tables/KIT/DEVICE_CORNER.csv``) holds one device at one corner,
at W = 5 um and V_SB = 0. It covers L at the kit's minimum and at 1, 2, 4, 8
and 16 um, V_DS of 0.3 V and 1.65 V, and V_GS from 0.05 V to 3.3 V in 50 mV
steps. PMOS voltages and currents are given as magnitudes. Rows below 1 pA/um
are left out, because junction leakage there swamps the channel current.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - ``id_ua_per_um``
     - drain current per um of width
   * - ``gm_id_per_v``
     - gm / I_D
   * - ``vth_v``
     - the model's threshold at the operating point
   * - ``vt_cc_v``
     - constant-current threshold, V_GS at 100 nA x W/L
   * - ``gds_id_per_v``
     - gds / I_D

Mismatch
--------

``tables/KIT/mismatch.csv`` gives A_VT of each device from 800 fixed-seed
samples of a 2 um x 2 um device in the kit's mismatch section at tt 27 C. The
sizer takes the minimum length and A_VT from these files.

Lookup
------

``resub.characterise.Table.point`` interpolates along one curve in gm/ID or in
current density, and between lengths in log(L). It refuses a point outside the
table, a V_DS that was not swept, and a gm/ID that one curve reaches more than
once. The last happens on the long SKY130 devices, whose gm/ID dips and rises
again in moderate inversion, so you must look those up by current density.

You can rebuild a single table with ``resub characterise --only DEVICE
CORNER``, for example ``resub characterise --kit sky130A --only
nfet_g5v0d10v5 ss_cold --work build/characterise``.

Tests
-----

The tests hold the tables against the physics at one point per device. The
weak-inversion gm/ID is held against 1/(n U_T), with n from the subthreshold
swing, and the tabulated thresholds against a separate fine sweep that
ngspice's measure reads at 100 nA x W/L. A_VT is held against the kit's own
mismatch parameters.

One table (nfet_g5v0d10v5 at ss_cold) is rebuilt and compared with the
committed one. This rebuild runs inside ``make test``.
