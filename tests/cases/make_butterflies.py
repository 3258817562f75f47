#!/usr/bin/env python3
# Writes the butterfly test inputs beside this script: logistic transfer curves with known
# switching points, in ngspice's ascii raw format, and damaged copies of them.
# Generated files: butterfly_known.raw, butterfly_truncated.raw, butterfly_garbled.raw,
# butterfly_wrong_node.raw, butterfly_no_header.raw, butterfly_clipped.raw.

import math
from pathlib import Path

HERE = Path(__file__).parent
SUPPLY = 0.4
POINTS = 81
STEEPNESS = 0.002

# (threshold of the q-to-qb inverter, threshold of the qb-to-q inverter), as shares of the supply
CELLS = [(0.3, 0.5), (0.5, 0.3)]

# the last cell's qb-to-q inverter never switches inside the supply, so one lobe is lost
MONOSTABLE = [(0.3, 0.5), (0.5, 0.3), (0.4, 0.4), (0.4, 1.2)]


def logistic(x, threshold):
    return SUPPLY / (1.0 + math.exp((x - threshold * SUPPLY) / STEEPNESS))


def raw(names, cells=CELLS):
    lines = ["Title: * butterfly test input", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {POINTS}", "Variables:", "\t0\tv(v-sweep)\tvoltage"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(POINTS):
        x = SUPPLY * point / (POINTS - 1)
        values = []
        for right_threshold, left_threshold in cells:
            values += [logistic(x, left_threshold), logistic(x, right_threshold)]
        lines.append(f" {point}\t{x:.15e}")
        lines += [f"\t{value:.15e}" for value in values]
        lines.append("")
    return "\n".join(lines) + "\n"


names = [name for cell in range(len(CELLS)) for name in (f"v(q{cell})", f"v(qb{cell})")]
known = raw(names)
(HERE / "butterfly_known.raw").write_text(known)
(HERE / "butterfly_truncated.raw").write_text(known[: len(known) // 2])
(HERE / "butterfly_garbled.raw").write_text(known.replace("\t1.", "\t1.x", 1).replace("\t2.", "\tnan?", 1))
(HERE / "butterfly_wrong_node.raw").write_text(raw(["v(q0)", "v(qb0)", "v(q1)", "v(xb1)"]))
(HERE / "butterfly_no_header.raw").write_text(known[known.index("Values:"):])
(HERE / "butterfly_clipped.raw").write_text(
    raw([name for cell in range(len(MONOSTABLE)) for name in (f"v(q{cell})", f"v(qb{cell})")], MONOSTABLE))
