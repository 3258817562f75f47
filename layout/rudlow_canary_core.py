import itertools
import sys

import klayout.db as db

# devices: name, type, w, l, drain, gate, source; p devices add their well
CANARY_N = [
    ("write_inv_n", "nfet", 0.42, 0.15, "write_n", "write", "vss"),
    ("clear", "nfet", 0.42, 0.15, "sense", "write", "vss"),
    ("sense_n", "nfet_lvt", 0.42, 0.5, "sense", "q", "vss"),
    ("stress_n", "nfet", 0.42, 1.0, "q", "stress_n", "vss"),
    ("pd_q", "nfet", 0.64, 0.15, "q", "qb", "vss"),
    ("pg_q", "nfet", 0.42, 0.15, "vrail", "vss", "q"),
    ("pg_qb", "nfet", 0.42, 0.15, "vrail", "vss", "qb"),
    ("pd_qb", "nfet", 0.64, 0.15, "qb", "q", "vss"),
    ("write_qb", "nfet", 0.42, 0.15, "qb", "write", "vss"),
    ("senseb_n", "nfet_lvt", 0.42, 0.5, "senseb", "qb", "vss"),
]
CANARY_P = [
    ("header", "pfet", 2.0, 0.15, "cell", "vctrl", "vrail", "vrail"),
    ("bypass", "pfet", 0.42, 0.15, "cell", "write_n", "vrail", "vrail"),
    ("tie_vrail", "tie", 0, 0, "vrail", "", "", "vrail"),
    ("write_q", "pfet_lvt", 0.42, 0.35, "q", "write_n", "vrail", "vrail"),
    ("sense_p", "pfet_lvt", 3.0, 0.35, "sense", "q", "vrail", "vrail"),
    ("senseb_p", "pfet_lvt", 1.26, 0.5, "senseb", "qb", "vrail", "vrail"),
    ("pu_q", "pfet", 0.42, 0.15, "q", "qb", "cell", "cell"),
    ("tap_cell", "ntap", 0, 0, "cell", "", "", "cell"),
    ("pu_qb", "pfet", 0.42, 0.15, "qb", "q", "cell", "cell"),
    ("stress_p", "pfet", 0.42, 1.0, "qb", "stress_p", "vdd", "vdd"),
    ("tap_vdd", "ntap", 0, 0, "vdd", "", "", "vdd"),
    ("write_inv_p", "pfet", 0.42, 0.15, "write_n", "write", "vdd", "vdd"),
]
# channel tracks from the n row up; the storage nodes and the sense output sit
# between quiet nets or nets that move with them, and write and write_n stay at
# the far end, because their edges kick the storage nodes at the end of a write.
# The stress biases are shared by the whole bank and held by nanoamperes, so vss
# shields stress_n on both sides and vdd sits between cell and stress_p: unshielded,
# the 32 write_n edges of a release lift stress_n by about 170 mV.
CANARY_TRACKS = ["write", "write_n", "vss", "stress_n", "vss", "senseb", "q", "vrail", "qb",
                 "sense", "vctrl", "cell", "vdd", "stress_p"]
CANARY_GLOBAL = ["vrail", "write", "vss", "stress_n", "stress_p", "vdd"]
# devices whose drain and gate move apart when the canary is written or flips;
# their contacts sit a grid step further from the gate to cut the coupling
CANARY_SPREAD = ["write_q", "write_qb", "pd_q", "pd_qb", "pu_q", "pu_qb",
                 "sense_n", "sense_p", "senseb_n", "senseb_p"]

SET_N = [
    ("nor_n0", "nfet_lvt", 6.0, 0.5, "senseb", "failed0", "vss"),
    ("nor_n1", "nfet_lvt", 6.0, 0.5, "senseb", "failed1", "vss"),
    ("nor_n2", "nfet_lvt", 6.0, 0.5, "senseb", "failed2", "vss"),
    ("nor_n3", "nfet_lvt", 6.0, 0.5, "senseb", "failed3", "vss"),
    ("inv_n", "nfet_lvt", 6.0, 0.5, "sense", "senseb", "vss"),
]
SET_P = [
    ("nor_p0", "pfet_lvt", 0.42, 0.5, "stack0", "failed0", "vrail", "vrail"),
    ("nor_p1", "pfet_lvt", 0.42, 0.5, "stack1", "failed1", "stack0", "vrail"),
    ("nor_p2", "pfet_lvt", 0.42, 0.5, "stack2", "failed2", "stack1", "vrail"),
    ("nor_p3", "pfet_lvt", 0.42, 0.5, "senseb", "failed3", "stack2", "vrail"),
    ("inv_p", "pfet_lvt", 4.5, 0.35, "sense", "senseb", "vrail", "vrail"),
]
SET_SPREAD = [device[0] for device in SET_N + SET_P]
# empty names are spacers
SET_TRACKS = ["senseb", "", "failed0", "", "failed1", "", "failed2", "", "failed3",
              "stack0", "stack1", "stack2", "", "sense"]

REFERENCE_N = [
    ("diode_n", "nfet", 0.42, 1.0, "bias_n", "bias_n", "vss"),
    ("diode_mirror", "nfet", 0.42, 1.0, "mirror", "mirror", "vss"),
    ("mirror", "nfet", 0.42, 1.0, "bias_p", "mirror", "vss"),
]
REFERENCE_P = [
    ("replica_n", "pfet", 0.42, 0.15, "bias_n", "tap_n", "vref", "vref"),
    ("replica_p", "pfet", 0.42, 0.15, "mirror", "tap_p", "vref", "vref"),
    ("tie_vref", "tie", 0, 0, "vref", "", "", "vref"),
    ("diode_p", "pfet", 0.42, 1.0, "bias_p", "bias_p", "vdd", "vdd"),
    ("tap_vdd", "ntap", 0, 0, "vdd", "", "", "vdd"),
]
REFERENCE_TRACKS = ["bias_n", "mirror", "bias_p", "tap_n", "tap_p", "vref", "vdd"]

# cap_mim_m3_1: name, top plate, bottom plate, side
MIM_CAPS = [("cap_n", "bias_n", "vss", 15.0), ("cap_p", "vdd", "bias_p", 15.0)]

# ladder: equal res_high_po units from bottom (unit 1) to top, taps after the unit named
LADDER_UNITS = 80
LADDER_W = 0.35
LADDER_L = 36.7
LADDER_TAPS = [("vctrl0", 6), ("vctrl1", 10), ("vctrl2", 13), ("vctrl3", 16),
               ("vctrl4", 19), ("vctrl5", 22), ("vctrl6", 25), ("vctrl7", 28),
               ("tap_n", 53), ("tap_p", 60)]

# bank: 4 rows of 8; canary i of set s sits in row i, and each set's four
# canaries are point-symmetric about the bank centre
BANK_ROWS = 4
BANK_COLUMNS = 8
SETS = 8


def bank_column(set_index, canary):
    shifted = (set_index + 4) % BANK_COLUMNS
    return [set_index, shifted, BANK_COLUMNS - 1 - shifted,
            BANK_COLUMNS - 1 - set_index][canary]


LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "boundary": (235, 4),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5),
}

GRID = 0.40          # stub pitch
TRACK = 0.44         # channel track pitch
ROW_BASE = 0.90      # diffusion edge from the rail centre
P_BASE = 0.85        # p diffusion edge from the top rail, keeps foreign wells 1.27 apart
SLOT = 0.70          # met3 column line pitch


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                              nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer + ".label"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.layout.layer(*LAYERS[layer])))

    def replace(self, layer, region):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).clear()
        self.cell.shapes(index).insert(region)

    def via1(self, x, y):
        self.square("via1", x, y, 0.075)

    def via2(self, x, y):
        self.square("via2", x, y, 0.10)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)


def close(drawing, layer, gap):
    region = drawing.region(layer).merged()
    grow = nm(gap / 2) // 5 * 5
    drawing.replace(layer, region.sized(grow).sized(-grow))


def sd_offset(length):
    steps = 1
    while steps * GRID < length / 2 + 0.14:
        steps += 1
    return steps * GRID


# row cells: n devices over a p-tap rail (vss), p devices under an n-tap rail,
# every other terminal on a met1 stub to its net's met2 track in the channel
class RowCell:
    def __init__(self, layout, name, n_devices, p_devices, tracks, top_rail,
                 global_nets=(), reach=None, spread=()):
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.tracks = tracks
        self.top_rail = top_rail
        self.reach = reach or {}
        self.spread = spread
        self.stubs = {}
        self.place(n_devices, p_devices)
        n_width = max([0.42] + [d[2] for d in n_devices])
        p_width = max([0.42] + [d[2] for d in p_devices])
        self.track_base = ROW_BASE + n_width + 0.6
        top_track = self.track_base + (len(tracks) - 1) * TRACK
        self.height = nm(top_track + 0.6 + p_width + P_BASE) / 1000
        self.height = round(self.height / 0.01) * 0.01
        self.draw_cell(global_nets)

    def track_y(self, net):
        return self.track_base + self.tracks.index(net) * TRACK

    def track_ys(self, net):
        return [self.track_base + index * TRACK
                for index, name in enumerate(self.tracks) if name == net]

    def stub_slots(self, device, row, flip):
        kind, drain, gate, source = device[1], device[4], device[5], device[6]
        rail = "vss" if row == "n" else self.top_rail
        if kind in ("ntap", "tie"):
            return {0: drain}
        d = round(self.offset(device) / GRID)
        left, right = (drain, source) if flip else (source, drain)
        stubs = {}
        for offset, net in ((-d, left), (0, gate), (d, right)):
            if net != rail:
                stubs[offset] = net
        return stubs

    def offset(self, device):
        if device[0] in self.spread:
            return max(sd_offset(device[3]), 2 * GRID)
        return sd_offset(device[3])

    def extent(self, device):
        if device[1] in ("ntap", "tie"):
            return 0.205
        return self.offset(device) + 0.145

    def fits(self, taken, slot, row, net):
        for other_row, other in taken.get(slot, []):
            if other_row == row:
                return False
            if other == net:
                continue
            low, high = (net, other) if row == "n" else (other, net)
            if self.tracks.index(high) - self.tracks.index(low) < 2:
                return False
        return True

    def place(self, n_devices, p_devices):
        taken = {}
        self.placed = []
        for row, devices in (("p", p_devices), ("n", n_devices)):
            edge = 0.9
            last = None
            for device in devices:
                gap = 0.0
                if last is not None:
                    gap = 0.27
                    if row == "p" and last[7] != device[7]:
                        gap = 1.63
                    if ("lvt" in device[1]) != ("lvt" in last[1]):
                        gap = max(gap, 0.7)
                flips = [False] if device[1] in ("ntap", "tie") else [False, True]
                slot = 0
                chosen = None
                while chosen is None:
                    if slot * GRID - self.extent(device) >= edge + gap - 1e-6:
                        for flip in flips:
                            stubs = self.stub_slots(device, row, flip)
                            if all(self.fits(taken, slot + o, row, n) for o, n in stubs.items()):
                                chosen = flip
                                break
                    if chosen is None:
                        slot += 1
                for o, n in self.stub_slots(device, row, chosen).items():
                    taken.setdefault(slot + o, []).append((row, n))
                self.placed.append((row, device, slot, chosen))
                edge = slot * GRID + self.extent(device)
                last = device
        used = [p[2] * GRID + self.extent(p[1]) for p in self.placed]
        self.width = round((max(used) + 0.9) / 0.1) * 0.1

    def stub(self, x, y_from, net, sign):
        y_track = self.track_y(net)
        self.draw.box("met1", x - 0.13, y_from - sign * 0.145, x + 0.13, y_track + sign * 0.16)
        self.draw.via1(x, y_track)
        self.stubs.setdefault(net, []).append(x)

    def draw_cell(self, global_nets):
        draw = self.draw
        height = self.height
        wells = {}

        for row, device, slot, flip in self.placed:
            x = slot * GRID
            sign = 1 if row == "n" else -1
            base = ROW_BASE if row == "n" else height - P_BASE
            rail_y = 0.0 if row == "n" else height
            rail = "vss" if row == "n" else self.top_rail
            kind, w, l, drain, gate, source = device[1:7]

            if kind == "ntap":
                y = base + sign * 0.3
                draw.square("tap", x, y, 0.205)
                draw.square("nsdm", x, y, 0.33)
                draw.square("licon", x, y, 0.085)
                draw.box("li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
                draw.mcon(x, y)
                self.stub(x, y, drain, sign)
                wells.setdefault(device[7], []).append((x - 0.385, y - 0.385, x + 0.385, y + 0.385))
                continue
            if kind == "tie":
                y = base + sign * 0.2
                draw.box("li1", x - 0.085, rail_y, x + 0.085, y + sign * 0.085)
                draw.mcon(x, y)
                self.stub(x, y, drain, sign)
                continue

            d = self.offset(device)
            y1, y2 = base, base + sign * w
            draw.box("diff", x - d - 0.145, y1, x + d + 0.145, y2)
            implant = "nsdm" if row == "n" else "psdm"
            draw.box(implant, x - d - 0.27, y1 - sign * 0.125, x + d + 0.27, y2 + sign * 0.125)
            if "lvt" in kind:
                draw.box("lvtn", x - l / 2 - 0.18, y1 - sign * 0.18, x + l / 2 + 0.18, y2 + sign * 0.18)
            if row == "p":
                wells.setdefault(device[7], []).append(
                    (x - d - 0.325, y2 - 0.18, x + d + 0.325, y1 + 0.18))

            # source and drain
            count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
            centres = [base + sign * (w / 2 + (j - (count - 1) / 2) * 0.34) for j in range(count)]
            near = centres[-1]
            left, right = (drain, source) if flip else (source, drain)
            for offset, net in ((-d, left), (d, right)):
                sx = x + offset
                for c in centres:
                    draw.square("licon", sx, c, 0.085)
                draw.box("li1", sx - 0.085, centres[0] - sign * 0.165, sx + 0.085, near + sign * 0.215)
                if net == rail:
                    draw.box("li1", sx - 0.085, rail_y, sx + 0.085, near)
                else:
                    draw.mcon(sx, near)
                    self.stub(sx, near, net, sign)

            # gate, contacted toward the channel or the rail
            to_rail = gate == rail
            if to_rail:
                pad = base - sign * 0.325
                draw.box("poly", x - l / 2, y2 + sign * 0.13, x + l / 2, pad - sign * 0.135)
            else:
                pad = y2 + sign * 0.325
                draw.box("poly", x - l / 2, y1 - sign * 0.13, x + l / 2, pad + sign * 0.135)
            draw.box("poly", x - max(l / 2, 0.165), pad - 0.135, x + max(l / 2, 0.165), pad + 0.135)
            draw.square("licon", x, pad, 0.085)
            draw.square("npc", x, pad, 0.185)
            draw.box("li1", x - 0.085, pad - 0.175, x + 0.085, pad + 0.175)
            if to_rail:
                draw.box("li1", x - 0.085, rail_y, x + 0.085, pad)
            else:
                draw.mcon(x, pad)
                self.stub(x, pad, gate, sign)

        # rails and their taps
        width = self.width
        for rail_y in (0.0, height):
            draw.box("li1", 0, rail_y - 0.17, width, rail_y + 0.17)
            draw.box("met1", 0, rail_y - 0.24, width, rail_y + 0.24)
            x = 0.3
            while x < width - 0.3:
                draw.mcon(x, rail_y)
                x += 0.36
        # the p tap runs to the cell's ends and joins its neighbours'; its psdm runs 0.125
        # past them, so that it encloses the tap by 0.125 (psd.5b) where a row ends
        draw.box("tap", 0, -0.205, width, 0.205)
        draw.box("psdm", -0.125, -0.33, width + 0.125, 0.33)
        x = 0.3
        while x < width - 0.3:
            draw.square("licon", x, 0, 0.085)
            x += 0.34
        rail_well = wells.get(self.top_rail, [])
        if rail_well:
            left = min(b[0] for b in rail_well)
            right = max(b[2] for b in rail_well)
            draw.box("tap", left + 0.18, height - 0.205, right - 0.18, height + 0.205)
            draw.box("nsdm", left + 0.055, height - 0.33, right - 0.055, height + 0.33)
            x = left + 0.35
            while x < right - 0.35:
                draw.square("licon", x, height, 0.085)
                x += 0.34
            rail_well.append((left, height - 1.0, right, height + 0.385))
        for net, boxes in wells.items():
            draw.box("nwell", min(b[0] for b in boxes), min(b[1] for b in boxes),
                     max(b[2] for b in boxes), max(b[3] for b in boxes))

        # channel tracks
        for index, net in enumerate(self.tracks):
            if not net:
                continue
            y = self.track_base + index * TRACK
            xs = self.stubs.get(net, [])
            if net in global_nets:
                x1, x2 = 0, width
            elif xs:
                ends = xs + list(self.reach.get(net, ()))
                x1, x2 = min(ends) - 0.19, max(ends) + 0.19
            else:
                continue
            draw.box("met2", x1, y - 0.14, x2, y + 0.14)

        for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("lvtn", 0.38), ("npc", 0.27)):
            close(draw, layer, gap)
        draw.box("boundary", 0, 0, width, height)



# ladder: each unit is two half strips placed mirror-wise about the centre, so
# every unit, and so every tap, has its centroid on the centre line; unit k
# takes the strips k from the middle on either side, joined by a nested arc
# over the top, and the units are chained by jumps at the bottom
STRIP_PITCH = 0.83
HEAD = 2.08
ARC_PITCH = 0.28


class Ladder:
    def __init__(self, layout):
        self.cell = layout.create_cell("rudlow_ladder")
        draw = self.draw = Drawing(layout, self.cell)
        units = LADDER_UNITS
        body = round(LADDER_L / 2 / 0.005) * 0.005
        strips = 2 * units
        self.x = [0.8 + c * STRIP_PITCH for c in range(strips)]
        half = LADDER_W / 2

        for x in self.x:
            draw.box("poly", x - half, -HEAD, x + half, body + HEAD)
            draw.box("polyres", x - half, 0, x + half, body)
            draw.box("npc", x - 0.27, -HEAD - 0.095, x + 0.27, body + HEAD + 0.095)
            for y1, y2 in ((-2.0, 0.0), (body, body + 2.0)):
                draw.box("licon", x - 0.095, y1, x + 0.095, y2)
            for y1, y2 in ((-HEAD, 0.08), (body - 0.08, body + HEAD)):
                draw.box("li1", x - half, y1, x + half, y2)
            for y1, y2 in ((-2.05, 0.055), (body - 0.055, body + 2.05)):
                draw.box("met1", x - 0.13, y1, x + 0.13, y2)
                y = y1 + 0.15
                for step in range(6):
                    draw.mcon(x, y + step * 0.36)
        draw.box("psdm", self.x[0] - 0.285, -HEAD - 0.11, self.x[-1] + 0.285, body + HEAD + 0.11)
        draw.box("rpm", self.x[0] - 0.635, -HEAD - 0.2, self.x[-1] + 0.635, body + HEAD + 0.2)

        # arcs: odd units on met1, even units on met2, two arcs to a level
        top = body + HEAD
        for k in range(1, units + 1):
            left, right = self.x[self.column(-k)], self.x[self.column(k)]
            y = top + 0.5 + ((k - 1) // 2) * ARC_PITCH
            layer = "met1" if k % 2 else "met2"
            if layer == "met2":
                for x in (left, right):
                    draw.via1(x, body + 1.85)
                    draw.box("met2", x - 0.13, body + 1.69, x + 0.13, body + 2.01)
            for x in (left, right):
                draw.box(layer, x - 0.07, body + 1.9, x + 0.07, y + 0.07)
            draw.box(layer, left - 0.07, y - 0.07, right + 0.07, y + 0.07)

        # jumps: unit k ends at the bottom of strip +k (odd k) or -k (even k)
        for k in range(1, units):
            ends = (k, k + 1) if k % 2 else (-k, -(k + 1))
            a, b = sorted(self.x[self.column(e)] for e in ends)
            draw.box("li1", a - half, -HEAD, b + half, -HEAD + 0.5)
        last = -units if units % 2 == 0 else units
        self.nodes = {"bottom": self.x[self.column(-1)], "top": self.x[self.column(last)]}
        for net, unit in LADDER_TAPS:
            self.nodes[net] = self.x[self.column(unit if unit % 2 else -unit)]
        self.width = self.x[-1] + 0.8

    def column(self, position):
        return LADDER_UNITS - abs(position) if position < 0 else LADDER_UNITS - 1 + position


def mim_cap(layout, name, side):
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    draw.box("capm", 0, 0, side, side)
    draw.box("met3", -2.2, -0.14, side + 0.14, side + 0.14)
    draw.box("met4", 0.2, 0.2, side - 0.2, side - 0.2)
    y = 0.34
    while y < side - 0.4:
        x = 0.34
        while x < side - 0.4:
            draw.square("via3", x + 0.1, y + 0.1, 0.1)
            x += 0.8
        y += 0.8
    # bottom plate contact
    draw.box("met4", -2.1, 0.5, -1.2, side / 2)
    y = 0.7
    while y < side / 2 - 0.3:
        draw.square("via3", -1.65, y + 0.1, 0.1)
        y += 0.5
    return cell


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rudlow_canary_core")
    draw = Drawing(layout, top)

    slot_x = [2.0 + k * SLOT for k in range(2 * BANK_ROWS)]
    canary = RowCell(layout, "rudlow_canary", CANARY_N, CANARY_P, CANARY_TRACKS, "vrail",
                     CANARY_GLOBAL, {"vctrl": slot_x[:BANK_ROWS], "sense": slot_x[BANK_ROWS:]},
                     CANARY_SPREAD)
    set_ports = ["failed0", "failed1", "failed2", "failed3", "senseb", "sense"]
    set_port_x = {net: 1.2 + k * SLOT + (k > 3) * (k - 3) * SLOT for k, net in enumerate(set_ports)}
    logic = RowCell(layout, "rudlow_canary_set", SET_N, SET_P, SET_TRACKS, "vrail",
                    reach={net: [x] for net, x in set_port_x.items()}, spread=SET_SPREAD)
    reference = RowCell(layout, "rudlow_canary_reference", REFERENCE_N, REFERENCE_P,
                        REFERENCE_TRACKS, "vref")
    ladder = Ladder(layout)
    caps = {name: (mim_cap(layout, name, side), top_net, bottom_net, side)
            for name, top_net, bottom_net, side in MIM_CAPS}

    def place(cell, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(x), nm(y))
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    def met2(x1, y, x2):
        draw.box("met2", min(x1, x2) - 0.19, y - 0.14, max(x1, x2) + 0.19, y + 0.14)

    def met3(x, y1, y2):
        draw.via2(x, y1)
        draw.via2(x, y2)
        draw.box("met3", x - 0.165, min(y1, y2) - 0.185, x + 0.165, max(y1, y2) + 0.185)

    def rail_tap(x, y):
        draw.via1(x, y)
        draw.box("met2", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        draw.via2(x, y)

    # floorplan, bottom up: outputs, set row, failed channel, bank, tap channel, ladder
    set_y = 2.0
    failed_nets = ["failed%d_%d" % (s, i) for i in range(BANK_ROWS) for s in range(SETS)]
    failed_y0 = set_y + logic.height + 1.8
    failed_y = {net: failed_y0 + n * TRACK for n, net in enumerate(failed_nets)}
    bank_y = failed_y0 + len(failed_nets) * TRACK + 0.8
    bank_w = BANK_COLUMNS * canary.width
    tap_nets = ["vss", "vctrl0", "vctrl1", "vctrl2", "vctrl3", "vctrl4", "vctrl5",
                "vctrl6", "vctrl7", "tap_n", "tap_p", "vref"]
    tap_y0 = bank_y + BANK_ROWS * canary.height + 1.0
    tap_y = {net: tap_y0 + n * TRACK for n, net in enumerate(tap_nets)}
    ladder_y = tap_y0 + len(tap_nets) * TRACK + 0.6 + HEAD
    ladder_x = 0.0
    strap_nets = ["vss", "vrail", "write", "stress_n", "stress_p", "vdd"]
    strap_x = {net: bank_w + 1.0 + n * 1.0 for n, net in enumerate(strap_nets)}
    right_x = strap_x["vdd"] + 1.5

    # canary bank
    def canary_y(row, net_y):
        base = bank_y + row * canary.height
        return base + canary.height - net_y if row % 2 else base + net_y

    for row in range(BANK_ROWS):
        base = bank_y + row * canary.height
        for column in range(BANK_COLUMNS):
            if row % 2:
                place(canary.cell, column * canary.width, base + canary.height, True)
            else:
                place(canary.cell, column * canary.width, base)
        for net in CANARY_GLOBAL:
            for net_y in canary.track_ys(net):
                y = canary_y(row, net_y)
                met2(bank_w, y, strap_x[net])
                draw.via2(strap_x[net], y)
    for index in range(BANK_ROWS + 1):
        y = bank_y + index * canary.height
        net = "vrail" if index % 2 else "vss"
        draw.box("met1", bank_w, y - 0.24, strap_x[net] + 0.2, y + 0.24)
        rail_tap(strap_x[net], y)

    # column lines: vctrl up to the tap channel, failed down to the failed channel
    column_lines = []
    for set_index in range(SETS):
        for canary_index in range(BANK_ROWS):
            column = bank_column(set_index, canary_index)
            row = canary_index
            x = column * canary.width + slot_x[row]
            met3(x, canary_y(row, canary.track_y("vctrl")), tap_y["vctrl%d" % set_index])
            x = column * canary.width + slot_x[BANK_ROWS + row]
            net = "failed%d_%d" % (set_index, canary_index)
            met3(x, canary_y(row, canary.track_y("sense")), failed_y[net])
            column_lines.append((x, net))

    # set row: the order that keeps the longest failed line shortest, then
    # shifted until its input lines clear the column lines
    inputs = [set_port_x["failed%d" % i] for i in range(BANK_ROWS)]
    row_x0 = (bank_w - SETS * logic.width) / 2

    def reach(order):
        lengths = [abs((order.index(s) + 0.5) * logic.width + row_x0 -
                       (bank_column(s, i) + 0.5) * canary.width) + i * canary.height
                   for s in range(SETS) for i in range(BANK_ROWS)]
        return max(lengths), sum(lengths)

    position = min(itertools.permutations(range(SETS)), key=reach)
    position = [position.index(s) for s in range(SETS)]

    def clear(offset):
        for s in range(SETS):
            for i, x in enumerate(inputs):
                net = "failed%d_%d" % (s, i)
                for x_line, other in column_lines:
                    if other != net and abs(offset + position[s] * logic.width + x - x_line) < 0.7 \
                            and failed_y[net] > failed_y[other] - 0.9:
                        return False
        return True

    offset = round(row_x0, 1)
    while not clear(offset):
        offset += 0.1
    for set_index in range(SETS):
        x0 = offset + position[set_index] * logic.width
        place(logic.cell, x0, set_y)
        for input_index in range(BANK_ROWS):
            x = x0 + inputs[input_index]
            net = "failed%d_%d" % (set_index, input_index)
            met3(x, set_y + logic.track_y("failed%d" % input_index), failed_y[net])
        for port in ("sense", "senseb"):
            draw.label("met2", "%s%d" % (port, set_index), x0 + set_port_x[port],
                       set_y + logic.track_y(port))
    for (x, net) in column_lines:
        set_index, input_index = (int(v) for v in net[6:].split("_"))
        x_in = offset + position[set_index] * logic.width + inputs[input_index]
        met2(x, failed_y[net], x_in)
    set_right = offset + SETS * logic.width
    for y, net in ((set_y, "vss"), (set_y + logic.height, "vrail")):
        draw.box("met1", set_right, y - 0.24, strap_x[net] + 0.2, y + 0.24)
        rail_tap(strap_x[net], y)

    # ladder and its tap channel
    place(ladder.cell, ladder_x, ladder_y)
    legs = dict(ladder.nodes)
    legs["vss"] = legs.pop("bottom")
    legs["vref"] = legs.pop("top")
    for net, x in legs.items():
        x += ladder_x
        y = tap_y[net]
        draw.box("met1", x - 0.13, y - 0.16, x + 0.13, ladder_y - 1.8)
        draw.via1(x, y)
        met2(x, y, x)
    spans = {net: [legs[net] + ladder_x] for net in tap_nets}
    for set_index in range(SETS):
        for canary_index in range(BANK_ROWS):
            column = bank_column(set_index, canary_index)
            spans["vctrl%d" % set_index].append(column * canary.width + slot_x[canary_index])

    # references right of the ladder, caps right of the straps
    strap_points = {net: [] for net in strap_nets}
    ref_x = ladder_x + ladder.width + 2.0
    ref_y = tap_y["vref"] + 1.5
    place(reference.cell, ref_x, ref_y)
    for net in ("tap_n", "tap_p", "vref"):
        x = ref_x + min(reference.stubs[net])
        met3(x, ref_y + reference.track_y(net), tap_y[net])
        spans[net].append(x)
    spans["vss"].append(strap_x["vss"])
    draw.via2(strap_x["vss"], tap_y["vss"])
    strap_points["vss"].append(tap_y["vss"])
    for net, xs in spans.items():
        met2(min(xs), tap_y[net], max(xs))
    for net, strap in (("bias_n", "stress_n"), ("bias_p", "stress_p"), ("vdd", "vdd")):
        y = ref_y + reference.track_y(net)
        met2(strap_x[strap], y, ref_x + min(reference.stubs[net]))
        draw.via2(strap_x[strap], y)
        strap_points[strap].append(y)
    draw.box("met1", ref_x + reference.width, ref_y - 0.24, strap_x["vss"] + 0.2, ref_y + 0.24)
    rail_tap(strap_x["vss"], ref_y)
    strap_points["vss"].append(ref_y)

    cap_x = right_x + 2.2 + 1.5
    cap_y = ref_y
    for name, (cell, top_net, bottom_net, side) in caps.items():
        place(cell, cap_x, cap_y)
        nets = {"top": top_net, "bottom": bottom_net}
        for plate, y in (("bottom", cap_y + 2.0), ("top", cap_y + side - 2.0)):
            strap = {"bias_n": "stress_n", "bias_p": "stress_p"}.get(nets[plate], nets[plate])
            x_end = cap_x - 1.65 if plate == "bottom" else cap_x + 1.0
            draw.box("met4", strap_x[strap] - 0.2, y - 0.25, x_end, y + 0.25)
            draw.square("via3", strap_x[strap], y, 0.1)
            strap_points[strap].append(y)
        cap_y += side + 2.5

    # straps
    for row in range(BANK_ROWS):
        for net in CANARY_GLOBAL:
            for net_y in canary.track_ys(net):
                strap_points[net].append(canary_y(row, net_y))
    for index in range(BANK_ROWS + 1):
        strap_points["vrail" if index % 2 else "vss"].append(bank_y + index * canary.height)
    strap_points["vss"].append(set_y)
    strap_points["vrail"].append(set_y + logic.height)
    for net, x in strap_x.items():
        y1, y2 = min(strap_points[net]), max(strap_points[net])
        draw.box("met3", x - 0.2, y1 - 0.3, x + 0.2, y2 + 0.3)
        if net in ("vss", "vrail", "write", "vdd"):
            draw.label("met3", net, x, y1)
    draw.label("met2", "vref", legs["vref"] + ladder_x, tap_y["vref"])

    for layer in ("via1", "via2", "via3", "met1", "met2", "met3"):
        draw.replace(layer, draw.region(layer).merged())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
