Layout
======

``make layouts`` draws every cell with gdstk from the committed sizes, using
the project's own primitives for each kit (``resub/layout/sky130.py`` and
``resub/layout/sg13g2.py``), whose rule values carry the names of the kit's
rules. ``resub_subtractor`` is drawn on both kits and ``resub_bdi`` on SKY130.

One generator, ``resub/layout/subtractor.py``, draws ``resub_subtractor`` on
either kit. A table per kit gives it the kit's primitives, layers and the rule
values it routes by, and each kit's module supplies the few pieces that differ
in kind (the contact gap above a row, the dummies' tie, the clearance to the
ring and the top of the VSS line). When the two generators of each kit were
folded into this one, a KLayout XOR of the old and new GDS found no difference
on any layer, for the committed sizes of both kits, for ``resub_bdi``, for
the sizes of the linearity study's candidates and for the four planted faults.

Subtractor on SKY130
--------------------

M1 and M2 share two stacked diffusion rows, so their finger widths are equal.
Row A holds half of the fingers of M1 (the larger half for an odd count) and
one finger of M2 at its right end. Row B below it holds the other finger of M2
at its left end and the rest of M1. The two M2 fingers therefore sit on a
diagonal with M1 between them. The generator draws M2 only as these two
fingers. M3 has a diffusion of its own under the M2 finger of row B, and its
Y strips continue those of row B.

Every diffusion, that of M3 included, has a dummy gate at each end held off on
VSS, and the schematic carries the same dummies. G1 and G2 run on metal 2
above row A and below row B and are joined past the right ends of the rows.
OUT, X and Y run on metal 2 in the channel between the rows, where the wiring
of row B mirrors that of row A about the Y bus. The VSS line with its substrate
taps runs along the bottom, and a closed p+ guard ring tied to VSS surrounds
the cell. The generator refuses a cell over 45 um on its longer side.

Subtractor on SG13G2
--------------------

``python3 -m resub.layout --kit ihp-sg13g2 --cell resub_subtractor`` draws the
same floorplan with the primitives in ``resub/layout/sg13g2.py``, whose rule
values carry the names of the kit's rules (Act, Gat, Cnt, M1, V1, M2, pSD and
TGO). The devices are sg13_hv_nmos, with ThickGateOx over every activ and
dummies of 0.45 um (Gat.a3). The schematic is written from
``resub/templates/ihp-sg13g2/resub_subtractor.spice.j2`` with its sizes in um
(``w=1.0u l=0.6u``).

The floorplan differs from that of SKY130 in three places:

* The dummies are tied through a poly bar out to the VSS drops, because the
  kit has no local interconnect.
* The M2 of row B is contacted near its right end, so that M3 fits beside the
  contact even for a short M2.
* The substrate ties and the guard ring carry pSD, which must stay 0.40 um
  from every gate (pSD.j1).

Port names lie on the text purpose of the metal (Metal1 8/25, Metal2 10/25).
``tests/test_layout_sg13g2.py`` checks the floorplan on the committed sizes and
on the earlier provisional ones (M1 40 x 1.0/0.6 um, M2 2 x 1.0/8.2 um). It
runs the provisional cell and a wider one (M1 24 x 1.5/0.8 um,
M2 2 x 1.5/12 um) through DRC and LVS.

BDI stage on SKY130
-------------------

The drawn ``resub_bdi`` splits every device into equal fingers and puts the
input pair in ABBA order with dummies at both row ends. The loads and their
cascodes are drawn as series halves in a cross-quad over two rows, and the
auxiliary pair as halves in the order A1 A2 A2 A1, with a dummy between every
two halves, so that each matched pair shares one centroid.

The tail, the auxiliary tail, the switches at DET and the PMOS cascodes share
the top row. The input pair and M_INT take the second, and the auxiliary pair
and the loads the three rows below. The n-wells are kept 2.0 um apart. The
compensation and storage capacitors (cap_mim_m3_2) lie over the rows on one
VSS metal 4 sheet, and a contacted p+ guard ring tied to VSS closes around it
all. How the cell shares the pixel's pitch with the subtractor is given in BDI
stage, section Area budget.

Primitives
----------

``resub_bdi`` uses further primitives of ``resub/layout/sky130.py``:

.. list-table::
   :header-rows: 1

   * - Primitive
     - Draws
   * - ``pmos_row``
     - thick-oxide PMOS fingers (pfet_g5v0d10v5) like ``nmos_row``, in a p+
       diffusion that an n-well encloses by 0.33 um (hvdifftap.17)
   * - ``nwell_tap``
     - a contacted n+ tap or tap row in a well of its own
   * - ``nwell_ring``
     - a closed n+ ring whose well covers everything inside it
   * - ``nwell``
     - an n-well over a box, such as one well over a row and its tap
   * - ``via2``, ``via3``
     - a lone via with pads that meet the metal area rules
   * - ``mim_unit``
     - one sky130_fd_pr__cap_mim_m3_1 with a metal 3 bottom plate 0.14 um
       beyond the capm top plate, which is filled with via3 up to a metal 4
       plate of the same size

The thick-oxide marker of ``pmos_row`` covers exactly the well, because an HV
n-well must lie wholly inside it (hvnwell.9). A row's well and its tap's well
merge when the tap lies within 0.66 um of the diffusion. To avoid a notch in
the merged well, give both the same length, or draw one well over both with
``nwell``. Magic holds every p+ diffusion within 15 um of an n-tap contact in
the same well (LU.3).

MIM capacitors
--------------

The MIM's capacitance follows the kit's nominal model in the combined library
(``parameters_cap_nom.spice`` and ``models_capacitors.spice``). The model
multiplies 2 fF/um2 (sw_cap_mim_ca) by the w and l of capm, each widened by
0.15 um (sw_cap_mim_dw). That is 0.15 fF per um of perimeter and 0.045 fF per
unit on top of the area term, so a 10 um x 10 um unit has 206.0 fF. Note that
the kit's device table gives 0.19 fF/um as the perimeter capacitance, which
the model does not use.

``mim_size`` returns the sides on the 5 nm grid for a capacitance and an
aspect ratio. It refuses a side outside 2 um to 30 um, the range of the kit's
own generator in Magic, which starts above the 1 um of capm.1.

``tests/test_layout_primitives.py`` draws three test cells: four PMOS fingers
with an n-well tap row, the same fingers in an n-well ring, and a
10 um x 10 um MIM unit whose plates come down to metal 2 through via2 and
via3. Each is written with a schematic to a temporary folder and run through
``signoff run --only drc,lvs``, which applies the kit's KLayout deck and
Magic's full rules and matches the cell with Netgen. All three have no DRC
violation and match their schematics. A fourth cell, a row of 40 fingers
tapped only at its left end, must fail on LU.3 alone, which shows that the
latch-up reach is really checked.

Guard-ring check
----------------

``signoff`` does not judge guard rings, so the project has its own check.
``checks/guard_ring.py`` confirms with KLayout that a closed, contacted p+
guard ring surrounds every device of a cell, and ``make check-guard-ring``
runs it on every drawn cell of both kits. It exits with 0 on a pass, 1 on a
failed ring and 2 on an error such as a missing GDS or an unknown kit.

On SKY130 the ring is tap (65/44) under psdm (94/20), at least 0.15 um wide
(difftap.1), and carries licon under li so that no point of the ring is more
than 2.5 um from a contact along the ring. On SG13G2 the ring must be Activ
(1/0) under pSD (14/0), clear of NWell, GatPoly and nSD, at least 0.15 um wide
(Act.a) and contacted by Cont (6/0) under Metal1 (8/0). Every Activ island that
GatPoly (5/0) crosses counts as a device there, thick-oxide ones included.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Sizes
     - Bounding box
     - LVS area figure
   * - ``resub_subtractor``, SKY130
     - ``design/sky130A/subtractor.toml``
     - 33.69 um x 12.84 um
     - 432.4 um2
   * - ``resub_subtractor``, SG13G2
     - ``design/ihp-sg13g2/subtractor.toml`` (M1 9 x 0.8/0.45 um,
       M2 2 x 0.8/10.8 um, M3 0.8/0.45 um)
     - 20.67 um x 11.83 um
     - 244.4 um2
   * - ``resub_bdi``, SKY130
     - ``design/sky130A/bdi.toml``
     - 44.74 um x 37.04 um
     - 1,656.9 um2

The LVS area of the SKY130 subtractor is the figure that ``signoff run`` gives.
The SG13G2 subtractor's comes from the ``signoff run signoff/pixel_ihp.toml``
of commit b9983ce, in which the cell had no DRC violation and matched 18
devices and 5 ports in LVS. The BDI stage's comes from the ``signoff run`` of
commit 086db16, and its bounding box from ``make layouts`` on the same commit.
