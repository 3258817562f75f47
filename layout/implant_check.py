"""Enclosure of diffusion and tap by their source/drain implant, in one GDS.

The kit's rules psd.5a and psd.5b (nsd.5a and nsd.5b for nsdm): psdm encloses the
diffusion (5a) or tap (5b) under it by 0.125 um, except at a butting edge, where diffusion
or tap goes on under the other implant. The KLayout deck that signoff runs has none of the
four, so this check stands in for them on the drawn core.

usage: implant_check.py GDS
Prints one line for each violation (rule, centre of the diffusion's edge in um, enclosure
in um) and a count. Exit 0 with none, 1 with any, 2 when the file can't be read or holds
no diffusion or tap under an implant.
"""
import sys

import klayout.db as db

ENCLOSURE_DBU = 125  # 0.125 um at the kit's 1 nm grid
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
RULES = (("psd", "psdm", "nsdm"), ("nsd", "nsdm", "psdm"))


def violations(path):
    layout = db.Layout()
    layout.read(path)
    if layout.dbu != 0.001:
        raise ValueError("%s: database unit %g um, not 0.001" % (path, layout.dbu))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s: %d top cells, not one" % (path, len(tops)))
    top = tops[0]

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    diff, tap = region("diff"), region("tap")
    active = diff + tap
    found, checked = [], 0
    for prefix, implant_name, other_name in RULES:
        implant, other = region(implant_name), region(other_name)
        for suffix, shapes in ((".5a", diff), (".5b", tap)):
            inner = shapes & implant
            checked += inner.count()
            # edges where diffusion or tap goes on under the other implant
            butting = inner.edges() & (active & other).edges()
            for pair in implant.enclosing_check(inner, ENCLOSURE_DBU).each():
                if (db.Edges([pair.second]) - butting).is_empty():
                    continue
                centre = pair.second.bbox().center()
                found.append((prefix + suffix, centre.x / 1000, centre.y / 1000,
                              pair.distance() / 1000))
    if checked == 0:
        raise ValueError("%s: no diffusion or tap under nsdm or psdm" % path)
    return sorted(found)


def main(argv):
    if len(argv) != 2:
        print("usage: implant_check.py GDS", file=sys.stderr)
        return 2
    try:
        found = violations(argv[1])
    except Exception as error:  # an unreadable file is a failed check, never a pass
        print("implant_check: %s" % error, file=sys.stderr)
        return 2
    for rule, x, y, distance in found:
        print("%s at (%.3f, %.3f): enclosure %.3f um, under %.3f"
              % (rule, x, y, distance, ENCLOSURE_DBU / 1000))
    print("%d violations" % len(found))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
