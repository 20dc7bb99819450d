import collections
import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

GDS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}


def layer(name):
    return layout.layer(*GDS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(GDS[metal][0], 25)).insert(pya.DText(text, x, y))


def place(cell, name, params, x, y):
    variant = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
    return variant


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def via(cell, x, y, bottom, top):
    place(cell, "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
    # the stack's own landing pads on the metals in between are under the minimum area
    for metal in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        if metal in ("Metal2", "Metal3", "Metal4"):
            box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def um(value):
    return f"{value:.3f}u"


def grid(value):
    return round(value / 0.005) * 0.005


# transistor rows
#
# Each finger is a one-gate PCell that shares its source/drain columns with its neighbours, so a row
# can interleave two devices finger by finger. Gates are contacted below the row and sources/drains
# above it, each on a Metal2 track of its net; Metal3 trunks join the tracks of a net.

TRACK_PITCH = 0.6
TRACK_CLEAR = 0.6


class Row:
    def __init__(self, kind, x, groups):
        self.kind, self.items = kind, []
        self.gates, self.diffs, self.taps, self.extent = [], [], [], []
        for group in groups:
            if group[0] == "gap":
                x += group[1]
                continue
            if group[0] == "tap":
                self.items.append(("ptap1" if kind == "nmos" else "ntap1", {"w": "1u", "l": "1u"}, x))
                self.taps.append((group[1], x + 0.5))
                self.extent.append((x, x + 1.0, "tap"))
                x += 2.0
                continue
            fingers, diffs = group
            start = x
            for index, (gate, width, length) in enumerate(fingers):
                self.items.append((kind, {"w": um(width), "l": um(length), "ng": "1"}, x))
                self.gates.append((gate, x + 0.34 + length / 2, length))
                self.diffs.append((diffs[index], x + 0.15, width))
                x += length + 0.38
            self.diffs.append((diffs[-1], x + 0.15, fingers[-1][1]))
            x += 0.30
            self.extent.append((start, x, "device"))
            x += 1.0
        self.width = max(width for _, _, width in self.diffs)
        self.end = x - 1.0

    def shift(self, dx):
        self.items = [(name, params, x + dx) for name, params, x in self.items]
        self.gates = [(net, x + dx, length) for net, x, length in self.gates]
        self.diffs = [(net, x + dx, width) for net, x, width in self.diffs]
        self.taps = [(net, x + dx) for net, x in self.taps]
        self.extent = [(a + dx, b + dx, what) for a, b, what in self.extent]
        self.end += dx

    def spans(self, pins, trunks):
        found = collections.defaultdict(list)
        for net, x in pins:
            found[net].append(x)
        for net in found:
            if net in trunks:
                found[net].append(trunks[net])
        return {net: (min(xs), max(max(xs), min(xs) + 0.6)) for net, xs in found.items()}

    def plan(self, trunks):
        self.below = self.spans([(net, x) for net, x, _ in self.gates], trunks)
        self.above = self.spans([(net, x) for net, x, _ in self.diffs] + self.taps, trunks)
        self.gate_levels, low = pack(self.below)
        self.drain_levels, high = pack(self.above)
        self.depth = 0.8 + TRACK_PITCH * (low - 1) + 0.2
        self.height = self.width + 0.45 + TRACK_PITCH * (high - 1) + 0.2

    def draw(self, cell, y, trunks, joints):
        self.y = y
        for name, params, x in self.items:
            place(cell, name, params, x, y)
        gate_y = {net: y - 0.8 - TRACK_PITCH * level for net, level in self.gate_levels.items()}
        drain_y = {net: y + self.width + 0.45 + TRACK_PITCH * level for net, level in self.drain_levels.items()}
        self.gate_y, self.drain_y = gate_y, drain_y
        for spans, heights in ((self.below, gate_y), (self.above, drain_y)):
            for net, (left, right) in spans.items():
                box(cell, "Metal2", left - 0.145, heights[net] - 0.1, right + 0.145, heights[net] + 0.1)
                if net in trunks:
                    via(cell, trunks[net], heights[net], "Metal2", "Metal3")
                    joints[net, trunks[net]].append(heights[net])
        for net, x, length in self.gates:
            track, pad, half = gate_y[net], gate_y[net] + 0.4, max(length, 0.3) / 2
            box(cell, "GatPoly", x - length / 2, pad, x + length / 2, y - 0.17)
            box(cell, "GatPoly", x - half, pad - 0.15, x + half, pad + 0.15)
            box(cell, "Cont", x - 0.08, pad - 0.08, x + 0.08, pad + 0.08)
            box(cell, "Metal1", x - 0.15, track - 0.145, x + 0.15, pad + 0.13)
            via(cell, x, track, "Metal1", "Metal2")
        for net, x, width in self.diffs:
            box(cell, "Metal1", x - 0.08, y + width / 2, x + 0.08, drain_y[net])
            via(cell, x, drain_y[net], "Metal1", "Metal2")
        for net, x in self.taps:
            box(cell, "Metal1", x - 0.15, y + 0.8, x + 0.15, drain_y[net])
            via(cell, x, drain_y[net], "Metal1", "Metal2")
        self.bottom = y - self.depth
        self.ceiling = y + self.height


def pack(spans):
    """A level for each net's (left, right) span, so that spans on one level keep clear of each other."""
    levels, ends = {}, []
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        for level, end in enumerate(ends):
            if left > end + TRACK_CLEAR:
                ends[level] = right
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(right)
    return levels, max(len(ends), 1)


def trunks_draw(cell, joints, width=0.3):
    for (net, x), heights in joints.items():
        box(cell, "Metal3", x - width / 2, min(heights) - 0.3, x + width / 2, max(heights) + 0.3)


def well(cell, x1, y1, x2, y2):
    box(cell, "NWell", x1, y1, x2, y2)


def cap(cell, x, y, width, height):
    """A cap_cmim with its MIM's lower left corner at (x, y)."""
    return place(cell, "cmim", {"w": um(width), "l": um(height)}, x, y)


# rectifier

UNIT = 12.87
STAGE = 44.5
RAILS = ["VSS", "rail1", "rail2", "rail3", "VSTORE"]
SWITCH_N = {1: (1, 1.0), 2: (1, 2.0), 3: (2, 2.0), 4: (4, 2.0)}
BIAS_W = {1: 0.3, 2: 0.51, 3: 0.9, 4: 1.8}
DRIVE_W = {1: [0.5], 2: [0.85], 3: [1.5], 4: [1.5, 1.5]}
GATE_CAP_N = {1: 4.4, 2: 5.7, 3: 7.7, 4: 10.6}
GATE_CAP_P = 7.25
RF_N, RF_P = 2.0, 11.0
ARRAY_Y, ROW_GAP, CENTRE = 13.6, 5.2, 12.0
SHEET = 78.35
STORE_X = 178.0


def abba(repeats, width, gate_a, gate_b, a, b, source):
    fingers, diffs = [], [a]
    for _ in range(repeats):
        fingers += [(gate_a, width, 0.13), (gate_b, width, 0.13), (gate_b, width, 0.13), (gate_a, width, 0.13)]
        diffs += [source, b, source, a]
    return fingers, diffs


def stage(cell, k, joints):
    x = 1.0 + STAGE * (k - 1)
    n = {name: f"{name}{k}" for name in ("a", "b", "gna", "gnb", "gpa", "gpb", "hna", "hnb", "hpa", "hpb")}
    low, high = RAILS[k - 1], RAILS[k]

    # coupling array, A B / B A, bottom plates on the pins
    x0 = x + (STAGE - (2 * UNIT + CENTRE)) / 2
    x1 = x0 + UNIT + CENTRE
    y0, y1 = ARRAY_Y, ARRAY_Y + UNIT + ROW_GAP
    for cx, cy in ((x0, y0), (x1, y0), (x0, y1), (x1, y1)):
        cap(cell, cx, cy, UNIT, UNIT)
    middle = UNIT / 2
    box(cell, "Metal5", x0 + middle - 0.5, RF_P - 0.7, x0 + middle + 0.5, y0)
    via(cell, x0 + middle, RF_P, "Metal5", "TopMetal2")
    box(cell, "Metal5", x1 + middle - 0.5, RF_N - 0.7, x1 + middle + 0.5, y0)
    via(cell, x1 + middle, RF_N, "Metal5", "TopMetal2")
    # each pin's upper unit joins its lower unit across the middle, A on Metal4 and B on Metal3
    xm = (x0 + UNIT + x1) / 2
    high_y, low_y = y1 + 2.0, y0 + UNIT - 2.0
    via(cell, x1 - 0.3, high_y, "Metal4", "Metal5")
    via(cell, x0 + UNIT + 0.3, low_y, "Metal4", "Metal5")
    box(cell, "Metal4", xm + 0.45, high_y - 0.15, x1 - 0.3, high_y + 0.15)
    box(cell, "Metal4", xm + 0.45, low_y - 0.15, xm + 0.75, high_y + 0.15)
    box(cell, "Metal4", x0 + UNIT + 0.3, low_y - 0.15, xm + 0.75, low_y + 0.15)
    via(cell, x0 + UNIT + 0.3, high_y, "Metal3", "Metal5")
    via(cell, x1 - 0.3, low_y, "Metal3", "Metal5")
    box(cell, "Metal3", x0 + UNIT + 0.3, high_y - 0.15, xm - 0.45, high_y + 0.15)
    box(cell, "Metal3", xm - 0.75, low_y - 0.15, xm - 0.45, high_y + 0.15)
    box(cell, "Metal3", xm - 0.75, low_y - 0.15, x1 - 0.3, low_y + 0.15)

    # top plates: the lower row through the middle, the upper row straight up
    xa, xb = x0 + UNIT + 2.54, x1 - 2.54
    ya, yb = y1 + UNIT + 3.86, y1 + UNIT + 2.06
    box(cell, "TopMetal1", x0 + UNIT - 2.0, y0 + 2.0, xa + 0.82, y0 + 3.64)
    box(cell, "TopMetal1", xa - 0.82, y0 + 2.0, xa + 0.82, ya)
    box(cell, "TopMetal1", xb - 0.82, y0 + 2.0, x1 + 2.0, y0 + 3.64)
    box(cell, "TopMetal1", xb - 0.82, y0 + 2.0, xb + 0.82, yb)
    box(cell, "TopMetal1", x0 + 2.7, y1 + UNIT - 1.5, x0 + 4.34, yb)
    box(cell, "TopMetal1", x1 + UNIT - 4.34, y1 + UNIT - 1.5, x1 + UNIT - 2.7, ya)
    for vx, vy in ((xa, ya), (xb, yb)):
        via(cell, vx, vy, "Metal3", "TopMetal1")
    for vx, vy in ((x0 + 3.52, yb), (x1 + UNIT - 3.52, ya)):
        via(cell, vx, vy, "Metal4", "TopMetal1")
    box(cell, "Metal4", x0 + 3.52 - 0.145, yb - 0.15, xb + 0.145, yb + 0.15)
    box(cell, "Metal4", xa - 0.145, ya - 0.15, x1 + UNIT - 3.52 + 0.145, ya + 0.15)

    # gate capacitors: B's on the left, A's on the right, bottom plates toward the middle
    size_n = GATE_CAP_N[k]
    centre = x + STAGE / 2
    caps = [("gpb", "a", GATE_CAP_P, -1), ("gnb", "a", size_n, -1), ("gna", "b", size_n, 1), ("gpa", "b", GATE_CAP_P, 1)]
    left = centre - 1.8 - size_n - 1.8 - GATE_CAP_P
    places, cx = [], left
    for top, bottom, size, side in caps:
        places.append((top, bottom, size, side, cx))
        cx += size + (3.6 if side < 0 and top == "gnb" else 1.8)
    trunks = {"a": xa, "b": xb}
    for top, bottom, size, side, cx in places:
        trunks[top] = cx + 1.02 if side < 0 else cx + size - 1.02
    trunks["VSS"] = x + 0.8
    trunks[low] = x
    trunks[high] = x + STAGE if k < 4 else STORE_X

    # device rows, mirrored: B's bias devices on the left, A's on the right
    pair_n, width_n = SWITCH_N[k]
    wb = BIAS_W[k]
    drive = DRIVE_W[k]
    if len(drive) == 1:
        mdb = ([("a", drive[0], 0.13)], ["gnb", "b"])
        mda = ([("b", drive[0], 0.13)], ["a", "gna"])
    else:
        mdb = ([("a", drive[0], 0.13), ("a", drive[1], 0.13)], ["gnb", "b", "gnb"])
        mda = ([("b", drive[0], 0.13), ("b", drive[1], 0.13)], ["gna", "a", "gna"])
    row_n = [("tap", "VSS"),
             ([("gnb", wb, 0.13), ("hnb", wb, 0.13)], ["gnb", "hnb", "low"]),
             ([("a", 0.3, 0.5)], ["gpb", "b"]),
             abba(pair_n, width_n, "gna", "gnb", "a", "b", "low"),
             ([("b", 0.3, 0.5)], ["a", "gpa"]),
             ([("hna", wb, 0.13), ("gna", wb, 0.13)], ["low", "hna", "gna"]),
             ("tap", "VSS")]
    row_p = [("tap", "hpb"), ([("gpb", 0.3, 0.13)], ["hpb", "gpb"]), ("gap", 2.2),
             ("tap", "high"), ([("hpb", 0.3, 0.13)], ["hpb", "high"]), mdb,
             abba(2, 2.0, "gpa", "gpb", "a", "b", "high"),
             mda, ([("hpa", 0.3, 0.13)], ["high", "hpa"]), ("tap", "high"), ("gap", 2.2),
             ([("gpa", 0.3, 0.13)], ["gpa", "hpa"]), ("tap", "hpa")]
    names = dict(n, low=low, high=high, VSS="VSS")
    rows = []
    for kind, groups in (("nmos", row_n), ("pmos", row_p)):
        renamed = []
        for group in groups:
            if group[0] in ("tap", "gap"):
                renamed.append((group[0], names.get(group[1], group[1])))
            else:
                fingers, diffs = group
                renamed.append(([(names[g], w, l) for g, w, l in fingers], [names[d] for d in diffs]))
        row = Row(kind, 0.0, renamed)
        row.shift(grid(centre - row.end / 2))
        rows.append(row)
    trunks = {names.get(key, key): value for key, value in trunks.items()}
    for net in ("hna", "hnb", "hpa", "hpb"):
        xs = [px for row in rows for nn, px, *_ in row.gates + row.diffs if nn == n[net]]
        xs += [px for row in rows for nn, px in row.taps if nn == n[net]]
        trunks[n[net]] = grid(sum(xs) / len(xs))
    spread(trunks, [n[net] for net in ("hna", "hnb", "hpa", "hpb")])

    y = ya + 0.6
    for row in rows:
        row.plan(trunks)
        row.draw(cell, y + row.depth, trunks, joints)
        y = row.ceiling + 0.6
    joints[n["a"], xa].append(ya)
    joints[n["b"], xb].append(yb)

    # wells of the PMOS row: hpb, the rail's, hpa
    row = rows[1]
    for group in (row.extent[0:2], row.extent[2:9], row.extent[9:11]):
        well(cell, group[0][0] - 0.31, row.y - 0.31, group[-1][1] + 0.31, row.y + max(row.width, 1.0) + 0.31)

    # gate capacitor row
    cy = row.ceiling + 3.6
    for top, bottom, size, side, cx in places:
        plate = cap(cell, cx, cy, size, size).dbbox_per_layer(layer("TopMetal1")).moved(cx, cy)
        net_top, net_bottom = n[top], n[bottom]
        inner = cx + size - 0.6 if side < 0 else cx + 0.6
        reach = trunks[net_bottom]
        if abs(inner - reach) < 0.8:
            inner = reach
        box(cell, "Metal5", inner - 0.3, cy - 1.7, inner + 0.3, cy)
        if inner == reach:
            via(cell, inner, cy - 1.3, "Metal3", "Metal5")
        else:
            via(cell, inner, cy - 1.3, "Metal4", "Metal5")
            box(cell, "Metal4", min(inner, reach) - 0.15, cy - 1.45, max(inner, reach) + 0.15, cy - 1.15)
            via(cell, reach, cy - 1.3, "Metal3", "Metal4")
        joints[net_bottom, reach].append(cy - 1.3)
        outer = trunks[net_top]
        edge = plate.left if side < 0 else plate.right - 1.64
        box(cell, "TopMetal1", edge, cy - 3.22, edge + 1.64, plate.bottom + 1.0)
        box(cell, "TopMetal1", min(edge, outer - 0.82), cy - 3.22, max(edge + 1.64, outer + 0.82), cy - 1.58)
        via(cell, outer, cy - 2.4, "Metal3", "TopMetal1")
        joints[net_top, outer].append(cy - 2.4)
    via(cell, trunks["VSS"], SHEET - 0.1, "Metal3", "Metal5")
    joints["VSS", trunks["VSS"]].append(SHEET - 0.1)
    for net in ("a", "b", "gna", "gnb", "gpa", "gpb"):
        label(cell, "Metal3", n[net], trunks[n[net]], joints[n[net], trunks[n[net]]][-1])
    return trunks, cy + size_n


def spread(trunks, movable):
    """Moves the trunks named in movable until every trunk keeps 0.7 um from the others."""
    for name in movable:
        for _ in range(40):
            clash = [other for key, other in trunks.items() if key != name and abs(other - trunks[name]) < 0.7]
            if not clash:
                break
            trunks[name] += 0.7 if trunks[name] >= clash[0] else -0.7


def rectifier():
    cell = layout.create_cell("rectifier")
    joints = collections.defaultdict(list)
    tops = [stage(cell, k, joints)[1] for k in range(1, 5)]
    assert max(tops) < SHEET - 0.8, tops

    # the pins' pair on TopMetal2, under the arrays and clear of every rail
    end = 1.0 + 3 * STAGE + (STAGE - 2 * UNIT - CENTRE) / 2 + 1.5 * UNIT + CENTRE + 1.5
    box(cell, "TopMetal2", 0.0, RF_N - 1.0, end, RF_N + 1.0)
    box(cell, "TopMetal2", 0.0, RF_P - 1.0, end, RF_P + 1.0)
    label(cell, "TopMetal2", "RFN", 1.0, RF_N)
    label(cell, "TopMetal2", "RFP", 1.0, RF_P)

    # rail capacitors under the storage capacitors, one ground plate for both
    rail_w, rail_h = 58.4, 22.81
    store_w, store_h = 44.25, 37.6
    box(cell, "Metal5", 0.0, SHEET, 180.0, 180.0)
    bottom = SHEET + 0.6
    for index in range(3):
        cap(cell, 0.6 + index * (rail_w + 1.8), bottom, rail_w, rail_h)
    for row in range(2):
        for column in range(4):
            cap(cell, 0.6 + column * (store_w + 0.6), bottom + rail_h + 1.8 + row * (store_h + 0.6), store_w, store_h)
    store = bottom + rail_h + 1.8
    box(cell, "TopMetal1", 0.8, store + 0.2, 179.2, store + 2 * store_h + 0.4)
    label(cell, "Metal5", "VSS", 90.0, SHEET + 0.3)

    # stage rails up to their capacitors, the storage node up to its own
    riser = SHEET - 2.3
    for k in (1, 2, 3):
        x = 1.0 + STAGE * k
        box(cell, "TopMetal1", x - 0.82, riser - 0.82, x + 0.82, bottom + 1.5)
        via(cell, x, riser, "Metal3", "TopMetal1")
        joints[RAILS[k], x].append(riser)
        label(cell, "Metal3", RAILS[k], x, riser)
    via(cell, STORE_X, riser, "Metal3", "TopMetal2")
    joints["VSTORE", STORE_X].append(riser)
    box(cell, "TopMetal2", STORE_X - 1.0, riser - 1.0, STORE_X + 1.0, store + 3.0)
    via(cell, STORE_X, store + 2.0, "TopMetal1", "TopMetal2")
    label(cell, "TopMetal2", "VSTORE", STORE_X, store + 2.0)

    trunks_draw(cell, joints)
    return cell


# clamp

CLAMP = {
    "tail": {"w": 1.0, "l": 4.0, "units": 3},
    "pair": {"w": 2.0, "l": 2.0},
    "mirror": {"w": 1.0, "l": 8.0},
    "shunt": {"w": 8.0, "l": 0.13, "fingers": 4},
    "pulldown": {"w": 0.3, "l": 0.13},
    "inverter": {"w": 0.3, "l": 0.13},
}
CLAMP_SIZE = 40.0


def clamp():
    cell = layout.create_cell("clamp")
    joints = collections.defaultdict(list)
    tail, pair, mirror = CLAMP["tail"], CLAMP["pair"], CLAMP["mirror"]
    shunt, pulldown, inverter = CLAMP["shunt"], CLAMP["pulldown"], CLAMP["inverter"]

    # pair and mirror are split in two fingers a side, A B B A, with a dummy at each end
    half_pair, half_mirror = pair["w"] / 2, mirror["w"] / 2
    dummy_p = ([("VSTORE", half_pair, pair["l"])], ["VSTORE", "VSTORE"])
    dummy_n = ([("VSS", half_mirror, mirror["l"])], ["VSS", "VSS"])
    quad = [("TCLAMP", half_pair, pair["l"]), ("VREF", half_pair, pair["l"]), ("VREF", half_pair, pair["l"]), ("TCLAMP", half_pair, pair["l"])]
    tail_fingers = [("PBIAS", tail["w"], tail["l"])] * tail["units"]
    tail_diffs = [("VSTORE", "tail")[index % 2] for index in range(tail["units"] + 1)]
    row_p = Row("pmos", 1.0, [("tap", "VSTORE"), dummy_p, ("gap", -0.5),
                              (quad, ["mirror", "tail", "gate", "tail", "mirror"]), ("gap", -0.5), dummy_p,
                              (tail_fingers, tail_diffs),
                              ([("READY", inverter["w"], inverter["l"])], ["VSTORE", "ready_n"]), ("tap", "VSTORE")])
    # the mirror as a cross-coupled quad over two rows
    rows_n = []
    for first, second in (("mirror", "gate"), ("gate", "mirror")):
        fingers = [("mirror", half_mirror, mirror["l"])] * 2
        rows_n.append(Row("nmos", 1.0, [("tap", "VSS"), dummy_n, ("gap", -0.5), (fingers, [first, "VSS", second]),
                                        ("gap", -0.5), dummy_n, ("tap", "VSS")]))

    # shunt: drains down to the VSHUNT edge, sources up, one poly bar for the gates
    count = shunt["fingers"]
    width, length = shunt["w"] / count, shunt["l"]
    pitch = length + 0.38
    drains = [x for row in rows_n + [row_p] for net, x, _ in row.diffs if net == "gate"]
    sx, sy = grid(sum(drains) / len(drains) - 0.7 - count * pitch), 2.8
    columns = [sx + 0.15 + index * pitch for index in range(count + 1)]
    for index in range(count):
        place(cell, "nmos", {"w": um(width), "l": um(length), "ng": "1"}, sx + index * pitch, sy)
    bar = sy + width + 0.3
    box(cell, "GatPoly", sx + 0.34, bar, columns[-1] + 0.7, bar + 0.3)
    for index in range(count):
        finger = sx + 0.34 + index * pitch
        box(cell, "GatPoly", finger, sy + width, finger + length, bar + 0.1)
    contact = columns[-1] + 0.55
    box(cell, "GatPoly", contact - 0.15, bar, contact + 0.15, bar + 0.3)
    box(cell, "Cont", contact - 0.08, bar + 0.07, contact + 0.08, bar + 0.23)
    box(cell, "Metal1", contact - 0.15, bar, contact + 0.15, bar + 0.3)
    via(cell, contact, bar + 0.15, "Metal1", "Metal3")
    joints["gate", contact].append(bar + 0.15)
    strap_top = bar + 0.7
    for index, column in enumerate(columns):
        if index % 2:
            box(cell, "Metal1", column - 0.125, 0.55, column + 0.125, sy + width)
            for level in (0.8, 1.4):
                via(cell, column, level, "Metal1", "Metal2")
        else:
            box(cell, "Metal1", column - 0.125, sy, column + 0.125, strap_top + 1.3)
            for level in (strap_top + 0.45, strap_top + 1.05):
                via(cell, column, level, "Metal1", "Metal2")
    for metal in ("Metal2", "Metal3"):
        box(cell, metal, columns[0] - 0.3, 0.4, columns[-1] + 0.3, 1.8)
        box(cell, metal, columns[0] - 0.3, strap_top, columns[-1] + 0.15, strap_top + 1.5)
    for column in columns[1::2]:
        via(cell, column, 1.1, "Metal2", "Metal3")
    for column in columns[0::2]:
        via(cell, column, strap_top + 0.75, "Metal2", "Metal3")
    label(cell, "Metal3", "VSHUNT", (columns[0] + columns[-1]) / 2, 1.1)
    shunt_top = strap_top + 1.5

    row_s = Row("nmos", contact + 2.0, [([("ready_n", pulldown["w"], pulldown["l"]), ("READY", inverter["w"], inverter["l"])],
                                          ["gate", "VSS", "ready_n"]), ("tap", "VSS")])

    # trunks near their pins, kept apart
    rows = [row_s, rows_n[0], rows_n[1], row_p]
    pins = collections.defaultdict(list)
    for row in rows:
        for net, x, *_ in row.gates + row.diffs:
            pins[net].append(x)
        for net, x in row.taps:
            pins[net].append(x)
    trunks = {"gate": contact, "VSS": grid(columns[0] - 0.15)}
    for net in ("mirror", "tail", "ready_n", "VSTORE", "READY", "TCLAMP", "VREF", "PBIAS"):
        trunks[net] = grid(sum(pins[net]) / len(pins[net]))
    spread(trunks, [net for net in trunks if net not in ("gate", "VSS")])
    joints["VSS", trunks["VSS"]].append(strap_top + 0.75)

    row_s.plan(trunks)
    row_s.draw(cell, 0.6 + row_s.depth, trunks, joints)
    y = max(shunt_top, row_s.ceiling) + 0.6
    for row in rows_n + [row_p]:
        row.plan(trunks)
        y += row.depth + (0.4 if row is row_p else 0.0)
        row.draw(cell, y, trunks, joints)
        y = row.ceiling + 0.6
    first, last = row_p.extent[0], row_p.extent[-1]
    well(cell, first[0] - 0.31, row_p.y - 0.31, last[1] + 0.31, row_p.y + max(row_p.width, 1.0) + 0.31)
    # the dummies sit closer than two implant edges allow, so one implant covers them and the pair
    devices = [extent for extent in row_p.extent if extent[2] == "device"]
    box(cell, "pSD", devices[0][0] - 0.18, row_p.y - 0.3, devices[2][1] + 0.18, row_p.y + half_pair + 0.3)
    trunks_draw(cell, joints)

    for net in ("VSTORE", "VSS", "VREF", "TCLAMP", "PBIAS", "READY", "gate", "mirror", "tail", "ready_n"):
        heights = joints.get((net, trunks[net]))
        if heights and len(heights) > 1:
            label(cell, "Metal3", net, trunks[net], (min(heights) + max(heights)) / 2)
        else:
            row = next(row for row in rows if net in row.below or net in row.above)
            spans, level = (row.below, row.gate_y) if net in row.below else (row.above, row.drain_y)
            label(cell, "Metal2", net, sum(spans[net]) / 2, level[net])
    size = cell.dbbox()
    assert size.width() <= CLAMP_SIZE and size.height() <= CLAMP_SIZE, size
    return cell


def save(cell):
    os.makedirs("build/layout", exist_ok=True)
    os.makedirs("doc/plots", exist_ok=True)
    path = f"build/layout/{cell.name}.gds"
    cell.write(path)
    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/plots/layout_{cell.name}.png", 900, 900)


save(rectifier())
save(clamp())
