"""Writes the small GDS cases of the implant enclosure test into a folder (not committed).

usage: make_implant_cases.py FOLDER
Each case is one top cell; sizes in um, on the kit's layers. The expected answers are in
tests/test_implant_check.py.
"""
import os
import sys

import klayout.db as db

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)


def write(folder, name, shapes, child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cell = layout.create_cell(name + "_child") if child else top
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    if child:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*child))))
    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    tap = (0, 0, 1, 0.41)
    ndiff = (3, 0, 4, 0.42)
    # p tap and n diffusion, each enclosed by exactly 0.125
    write(folder, "clean", [(TAP, tap), (PSDM, (-0.125, -0.125, 1.125, 0.535)),
                            (DIFF, ndiff), (NSDM, (2.875, -0.125, 4.125, 0.545))])
    # psdm short of the tap's left edge by 0.025: enclosure 0.100 there
    write(folder, "p_left_0100", [(TAP, tap), (PSDM, (-0.1, -0.125, 1.125, 0.535))])
    # under half the bar on the p side, just under it on the n side
    write(folder, "p_right_0060", [(TAP, tap), (PSDM, (-0.125, -0.125, 1.06, 0.535))])
    write(folder, "n_top_0120", [(DIFF, ndiff), (NSDM, (2.875, -0.125, 4.125, 0.54))])
    # p diffusion short at the bottom, n tap short at the right
    write(folder, "p_diff_bottom_0100", [(DIFF, ndiff), (PSDM, (2.875, -0.1, 4.125, 0.545))])
    write(folder, "n_tap_right_0090", [(TAP, tap), (NSDM, (-0.125, -0.125, 1.09, 0.535))])
    # a tap flush with its psdm at a row's end, in a child placed at (10, 20)
    write(folder, "flush_in_child", [(TAP, tap), (PSDM, (0, -0.125, 1.125, 0.535))],
          child=(10, 20))
    # one diffusion, p on the left and n on the right, meeting at x = 1 (butting)
    write(folder, "butting", [(DIFF, (0, 0, 2, 0.42)), (PSDM, (-0.125, -0.125, 1, 0.545)),
                              (NSDM, (1, -0.125, 2.125, 0.545))])
    # diffusion and tap with no implant over either: nothing to check
    write(folder, "no_implant", [(TAP, tap), (DIFF, ndiff)])
    with open(os.path.join(folder, "garbled.gds"), "wb") as out:
        out.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_implant_cases.py FOLDER")
    main(sys.argv[1])
