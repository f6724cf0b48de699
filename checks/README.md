# Checks

## Guard ring

`checks/guard_ring.py` tells you whether a cell sits inside a closed p+ substrate ring. You run it with the KLayout interpreter:

    $PYTHON_EXE checks/guard_ring.py --kit sky130A --cell resub_subtractor LAYOUT.gds

The check flattens the cell and takes the ring as tap (65/44) under psdm (94/20). It passes when one closed loop of that tap holds every diffusion (65/20) of the cell in its hole, is at least 0.15 um wide (difftap.1 in the kit's KLayout deck) and carries licon under li so that no point of the ring is more than 2.5 um from a contact along the ring. A ring with a gap has no hole and fails as open.

| Status | Meaning |
|---|---|
| 0 | PASS, with the ring's outer size, narrowest tap width and contact count |
| 1 | FAIL: no ring, ring open, device outside ring, ring too narrow or ring not contacted |
| 2 | ERROR: missing or unreadable GDS, missing cell, unknown kit, or a kit not supported yet |

Only sky130A has layers in the kit table so far. The check refuses ihp-sg13g2 with status 2 until its layers are entered. The check does not trace the ring's li to the VSS pin, which is left to LVS.

You run its tests with `python3 -m pytest -q tests/test_guard_ring.py`. They write their layouts into a temporary folder with `tests/cases/guard_ring_cases.py`, which you can also run with a folder name to look at the cases in KLayout.
