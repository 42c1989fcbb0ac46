"""Writes small GDS cases for layout/rules.py into a folder; run with $PYTHON_EXE."""

import os
import sys

import klayout.db as db

ACTIV, PSD, METAL1, METAL2, METAL3, TOPMETAL2 = (1, 0), (14, 0), (8, 0), (10, 0), (30, 0), (134, 0)


def write(folder, name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for pair, (left, bottom, right, top_edge) in boxes:
        layer = layout.layer(*pair)
        top.shapes(layer).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(os.path.join(folder, name))


def tie(left):
    return [(ACTIV, (left, 0, left + 2, 2)), (PSD, (left - 0.2, -0.2, left + 2.2, 2.2))]


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # LU.B: N+ active 2 um square, tie 10 um or 28 um from its far edge
    write(folder, "lu_b_met.gds", [(ACTIV, (0, 0, 2, 2))] + tie(12))
    write(folder, "lu_b_broken.gds", [(ACTIV, (0, 0, 2, 2))] + tie(30))

    # METAL1: 1 um wide line, narrow neighbour over a 3 um run
    write(folder, "metal1_met.gds", [(METAL1, (0, 0, 5, 1)), (METAL1, (1, 1.25, 4, 1.45))])
    write(folder, "metal1_broken.gds", [(METAL1, (0, 0, 5, 1)), (METAL1, (1, 1.2, 4, 1.4))])
    write(folder, "metal1_short_run.gds", [(METAL1, (0, 0, 5, 1)), (METAL1, (1, 1.2, 1.8, 1.4))])

    # METAL3: 0.5 um wide line, neighbour over a 2 um run
    write(folder, "metal3_met.gds", [(METAL3, (0, 0, 4, 0.5)), (METAL3, (1, 0.76, 3, 0.96))])
    write(folder, "metal3_broken.gds", [(METAL3, (0, 0, 4, 0.5)), (METAL3, (1, 0.73, 3, 0.93))])

    # METAL2 ABOVE 10 UM: 12 um square beside a 12 um run
    write(folder, "metal2_10um_met.gds", [(METAL2, (0, 0, 12, 12)), (METAL2, (0, 12.65, 12, 13.0))])
    write(folder, "metal2_10um_broken.gds", [(METAL2, (0, 0, 12, 12)), (METAL2, (0, 12.5, 12, 12.85))])

    # TOPMETAL2: 6 um wide line beside a 60 um run
    write(folder, "topmetal2_met.gds", [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 11.5, 60, 14))])
    write(folder, "topmetal2_broken.gds", [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10.5, 60, 13))])

    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"not a layout\n" * 10)


if __name__ == "__main__":
    main(sys.argv[1])
