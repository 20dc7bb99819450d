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


def place(cell, name, params, x, y, mirror=False):
    variant = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(pya.DTrans.M0, x, y) if mirror else pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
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
# above it (mirrored rows the other way round), each on a Metal2 track of its net; trunks, on Metal3
# unless TRUNK_METAL names another metal, join the tracks of a net.

TRACK_PITCH = 0.6
TRACK_CLEAR = 0.6
GATE_NECK = 1.0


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

    def plan(self, trunks, gate_order=None, drain_order=None, inline=None, upper=()):
        """Track levels; an order maps a net to its level, or a level to the nets whose spans it keeps empty.

        The inline net's track runs over the middle of the row, with vias straight onto its columns;
        tracks of the nets in upper are drawn on Metal3."""
        self.upper = set(upper)
        self.inline = self.spans([(net, x) for net, x, _ in self.diffs if net == inline] + [tap for tap in self.taps if tap[0] == inline], trunks)
        self.below = self.spans([(net, x) for net, x, _ in self.gates], trunks)
        self.above = self.spans([(net, x) for net, x, _ in self.diffs if net != inline] + [tap for tap in self.taps if tap[0] != inline], trunks)
        self.gate_levels, low = pack(self.below, gate_order)
        self.drain_levels, high = pack(self.above, drain_order)
        self.depth = 0.8 + TRACK_PITCH * (low - 1) + 0.2
        self.height = self.width + 0.45 + TRACK_PITCH * (high - 1) + 0.2

    def draw(self, cell, y, trunks, joints, sign=1):
        """Draws the row on the line y; with sign -1 it is mirrored, gates above and drains below."""
        self.y = y
        for name, params, x in self.items:
            place(cell, name, params, x, y, sign < 0)
        gate_y = {net: y - sign * (0.8 + TRACK_PITCH * level) for net, level in self.gate_levels.items()}
        drain_y = {net: y + sign * (self.width + 0.45 + TRACK_PITCH * level) for net, level in self.drain_levels.items()}
        drain_y.update({net: y + sign * self.width / 2 for net in self.inline})
        self.gate_y, self.drain_y = gate_y, drain_y
        for spans, heights, upper in ((self.below, gate_y, ()), (self.above, drain_y, self.upper), (self.inline, drain_y, ())):
            for net, (left, right) in spans.items():
                metal = "Metal3" if net in upper else "Metal2"
                box(cell, metal, left - 0.145, heights[net] - 0.1, right + 0.145, heights[net] + 0.1)
                if net in trunks and trunk_metal(net) == metal:
                    joints[net, trunks[net]].append(heights[net])
                elif net in trunks and net in TRUNK_METAL:
                    via(cell, trunks[net], heights[net], metal, trunk_metal(net))
                    joints[net, trunks[net]].append(heights[net])
                elif net in trunks:
                    # a neighbouring row's track of the same rail may end at this trunk too close for a second via
                    close = [h for h in joints[net, trunks[net]] if abs(h - heights[net]) < 0.7]
                    if close:
                        box(cell, "Metal2", trunks[net] - 0.145, min(close[0], heights[net]) - 0.1, trunks[net] + 0.145, max(close[0], heights[net]) + 0.1)
                    else:
                        via(cell, trunks[net], heights[net], "Metal2", "Metal3")
                    joints[net, trunks[net]].append(heights[net])
        for net, x, length in self.gates:
            # long gates reach their contact through a neck, to keep poly off the field
            neck = min(length, GATE_NECK)
            track, pad, half = gate_y[net], gate_y[net] + sign * 0.4, max(neck, 0.3) / 2
            box(cell, "GatPoly", x - neck / 2, pad, x + neck / 2, y - sign * 0.17)
            box(cell, "GatPoly", x - half, pad - 0.15, x + half, pad + 0.15)
            box(cell, "Cont", x - 0.08, pad - 0.08, x + 0.08, pad + 0.08)
            box(cell, "Metal1", x - 0.15, track - sign * 0.145, x + 0.15, pad + sign * 0.13)
            via(cell, x, track, "Metal1", "Metal2")
        for net, x, width in self.diffs:
            if abs(drain_y[net] - y) > width / 2:
                box(cell, "Metal1", x - 0.08, y + sign * width / 2, x + 0.08, drain_y[net])
            via(cell, x, drain_y[net], "Metal1", "Metal3" if net in self.upper else "Metal2")
        for net, x in self.taps:
            if abs(drain_y[net] - y) > 0.8:
                box(cell, "Metal1", x - 0.15, y + sign * 0.8, x + 0.15, drain_y[net])
            via(cell, x, drain_y[net], "Metal1", "Metal2")
        self.bottom = y - sign * self.depth if sign > 0 else y - self.height
        self.ceiling = y + self.height if sign > 0 else y + self.depth


def pack(spans, order=None):
    """A level for each net's (left, right) span, so that spans on one level keep clear of each other.

    Nets in order keep the level given there, and a level given as a key stays empty over the
    spans of the nets listed with it. The other nets take the lowest level that is free."""
    levels, taken = {}, collections.defaultdict(list)
    for key, value in (order or {}).items():
        if isinstance(key, int):
            found = [spans[net] for net in value if net in spans]
            if found:
                taken[key].append((min(left for left, _ in found), max(right for _, right in found)))
        elif key in spans:
            levels[key] = value
            taken[value].append(spans[key])
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        if net in levels:
            continue
        level = 0
        while any(left <= end + TRACK_CLEAR and right >= start - TRACK_CLEAR for start, end in taken[level]):
            level += 1
        levels[net] = level
        taken[level].append((left, right))
    return levels, max(levels.values(), default=0) + 1


TRUNK_METAL = {}


def trunk_metal(net):
    return TRUNK_METAL.get(net, "Metal3")


def trunks_draw(cell, joints, width=0.3):
    for (net, x), heights in joints.items():
        box(cell, trunk_metal(net), x - width / 2, min(heights) - 0.3, x + width / 2, max(heights) + 0.3)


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
DRIVE_W = {1: [1.5], 2: [1.275, 1.275], 3: [2.25, 2.25], 4: [2.25, 2.25]}
GATE_CAP_N = {1: 4.4, 2: 5.7, 3: 7.7, 4: 10.6}
GATE_CAP_P = 7.25
ARRAY_Y, GAP_V, GAP_H = 1.2, 12.0, 9.4
SHEET = 78.35
STORE_X = 178.0

# switch-node trunks on Metal5, high over the substrate and the rows' tracks
TRUNK_METAL.update({f"{node}{k}": "Metal5" for node in "ab" for k in range(1, 5)})


def abba(repeats, width, gate_a, gate_b, a, b, source):
    fingers, diffs = [], [a]
    for _ in range(repeats):
        fingers += [(gate_a, width, 0.13), (gate_b, width, 0.13), (gate_b, width, 0.13), (gate_a, width, 0.13)]
        diffs += [source, b, source, a]
    return fingers, diffs


class Frame:
    """One stage's coordinates: u runs from the stage centre toward the side of its a node.

    Odd stages have the a side on the right, even stages on the left, so that neighbouring
    stages face each other with nodes of the same phase and their coupling units of one pin."""

    def __init__(self, cell, k):
        self.cell, self.k = cell, k
        self.left = 1.0 + STAGE * (k - 1)
        self.centre = self.left + STAGE / 2
        self.side = 1 if k % 2 else -1

    def x(self, u):
        return self.centre + self.side * u

    def u(self, x):
        return (x - self.centre) * self.side

    def box(self, name, u1, y1, u2, y2):
        box(self.cell, name, self.x(u1), y1, self.x(u2), y2)

    def via(self, u, y, bottom, top):
        via(self.cell, self.x(u), y, bottom, top)

    def wire(self, name, points, width):
        half = width / 2
        for (u1, y1), (u2, y2) in zip(points, points[1:]):
            self.box(name, min(u1, u2) - half, min(y1, y2) - half, max(u1, u2) + half, max(y1, y2) + half)


def array(frame):
    """The A B / B A coupling units of one stage and the two diagonals that join them.

    Units of one branch sit on a diagonal, so each diagonal crosses the other once, in the middle.
    Odd stages lead the A diagonal over the crossing and even stages the B diagonal, so that RFP
    and RFN carry the same wiring."""
    inner = GAP_V / 2
    top0 = ARRAY_Y + UNIT
    y1 = top0 + GAP_H
    yc = top0 + GAP_H / 2
    for u, y in ((-inner - UNIT, ARRAY_Y), (inner, ARRAY_Y), (-inner - UNIT, y1), (inner, y1)):
        cap(frame.cell, min(frame.x(u), frame.x(u + UNIT)), y, UNIT, UNIT)
    flip = 1 if frame.k % 2 else -1

    def y(value):
        return yc + flip * (value - yc)

    def wire(name, points, width):
        frame.wire(name, [(u, y(v)) for u, v in points], width)

    def stack(u, v, bottom, top):
        frame.via(u, y(v), bottom, top)

    def plate_tab(u1, v1, u2, v2):
        frame.box("TopMetal1", u1, y(v1), u2, y(v2))

    over, under = yc + 2.0, yc - 2.0

    # leading diagonal on Metal5: its pin from corner to corner, its node between stacks beside the plates;
    # the pin leaves the lower unit inside the node and reaches the upper unit outside it, so they never cross
    wire("Metal5", [(-inner + 0.3, top0 + 0.6), (-inner + 0.3, under), (inner + 2.4, under), (inner + 2.4, y1 - 0.6)], 0.6)
    for u, v, low, high in ((-inner - 1.5, top0 + 1.5, top0 - 1.0, top0 + 2.32), (inner + 1.0, y1 - 1.5, y1 - 2.32, y1 + 1.0)):
        plate_tab(u - 0.82, low, u + 0.82, high)
        stack(u, v, "Metal5", "TopMetal1")
    wire("Metal5", [(-inner - 1.5, top0 + 1.5), (-inner - 1.5, over), (inner + 1.0, over), (inner + 1.0, y1 - 1.5)], 0.3)

    # other diagonal: its node on Metal3 throughout, its pin down to Metal3 under both leading wires
    pin_u, node_u = -1.0, 1.0
    wire("Metal5", [(inner - 0.3, top0 - 3.0), (pin_u, top0 - 3.0), (pin_u, under - 1.2)], 0.6)
    wire("Metal5", [(pin_u, over + 1.2), (pin_u, y1 + 3.0), (-inner + 0.3, y1 + 3.0)], 0.6)
    wire("Metal3", [(pin_u, under - 1.2), (pin_u, over + 1.2)], 0.3)
    for v in (under - 1.2, over + 1.2):
        stack(pin_u, v, "Metal3", "Metal5")
    for u, v, low, high in ((inner - 1.5, top0 - 1.5, inner - 2.32, inner + 1.0), (-inner + 1.5, y1 + 1.5, -inner - 1.0, -inner + 2.32)):
        plate_tab(low, v - 0.82, high, v + 0.82)
        stack(u, v, "Metal3", "TopMetal1")
    wire("Metal3", [(inner - 1.5, top0 - 1.5), (node_u, top0 - 1.5), (node_u, y1 + 1.5), (-inner + 1.5, y1 + 1.5)], 0.3)
    return y1 + UNIT


def gate_cap(frame, u, y, size):
    """A gate-bias cap_cmim whose side nearest the stage centre is at u in the frame.

    Returns how far its top plate's inner edge lies from that side."""
    left = u if u >= 0 else u - size
    variant = cap(frame.cell, min(frame.x(left), frame.x(left + size)), y, size, size)
    return variant.dbbox_per_layer(layer("TopMetal1")).left


def plate_tab(frame, u, y, plate, bottom):
    """A TopMetal1 L from a node trunk's stack at (u, y) into a top plate spanning plate (inner, outer)."""
    sign = 1 if u >= 0 else -1
    corner = sign * min(max(abs(u), plate[0] + 0.82), plate[1] - 0.82)
    frame.box("TopMetal1", min(u, corner) - 0.82, y - 0.82, max(u, corner) + 0.82, y + 0.82)
    frame.box("TopMetal1", corner - 0.82, min(y, bottom), corner + 0.82, max(y, bottom))


def stage(cell, k, joints):
    frame = Frame(cell, k)
    n = {name: f"{name}{k}" for name in ("a", "b", "gna", "gnb", "gpa", "gpb", "hna", "hnb", "hpa", "hpb")}
    low, high = RAILS[k - 1], RAILS[k]
    inner = GAP_V / 2
    top = array(frame)

    # device rows as drawn with the a side on the left, each bias device beside its switches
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
             ([("a", 0.9, 0.5)], ["gpb", "b"]),
             abba(pair_n, width_n, "gna", "gnb", "a", "b", "low"),
             ([("b", 0.9, 0.5)], ["a", "gpa"]),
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
        if frame.side > 0:
            renamed = [group if group[0] in ("tap", "gap") else (group[0][::-1], group[1][::-1]) for group in renamed[::-1]]
        row = Row(kind, 0.0, renamed)
        row.shift(grid(frame.centre - row.end / 2))
        rows.append(row)
    row_n, row_p = rows

    # trunks: each node's just past the other node's last terminal on its side, but over 8 um (the
    # extraction's reach) from the other node's, its gate nodes' beside the NMOS row
    reach = max(abs(frame.u(x)) for x in (row_n.extent[0][0], row_n.extent[-1][1]))
    trunks = {"VSS": frame.left + 0.8}
    trunks[low] = frame.left
    trunks[high] = frame.left + STAGE if k < 4 else STORE_X
    for sign, node, other, gate_n, gate_p in ((1, "a", "b", "gnb", "gpb"), (-1, "b", "a", "gna", "gpa")):
        last = max(sign * frame.u(x) for row in rows for net, x, *_ in row.diffs if net == n[other])
        trunks[n[node]] = grid(frame.x(sign * max(last + 0.8, 4.9)))
        for offset, net in ((1.0, gate_n), (1.7, gate_p)):
            trunks[n[net]] = grid(frame.x(sign * (reach + offset)))
    # bias stacks' trunks outside the node trunks, which b's Metal3 tracks run between
    for sign, node, nets in ((1, "a", ("hnb", "hpb")), (-1, "b", ("hna", "hpa"))):
        least = sign * frame.u(trunks[n[node]]) + 0.7
        for net in nets:
            xs = [px for row in rows for nn, px, *_ in row.gates + row.diffs if nn == n[net]]
            xs += [px for row in rows for nn, px in row.taps if nn == n[net]]
            trunks[n[net]] = grid(frame.x(sign * max(sign * frame.u(sum(xs) / len(xs)), least)))
            for _ in range(40):
                if all(abs(other - trunks[n[net]]) >= 0.7 for key, other in trunks.items() if key != n[net]):
                    break
                trunks[n[net]] = grid(trunks[n[net]] + frame.side * sign * 0.7)

    # NMOS gate caps over the upper coupling units, top plates on the nodes
    size_n = GATE_CAP_N[k]
    cap_n = top + 2.2
    edge_n = cap_n + size_n + 0.6
    plates = {}
    for sign, node, gate in ((1, "a", "gnb"), (-1, "b", "gna")):
        near = max(inner, frame.u(trunks[n[gate]]) * sign + 0.9 - size_n)
        inset = gate_cap(frame, sign * near, cap_n, size_n)
        plates[node] = (near + inset, near + size_n - inset)
        middle = sign * (near + size_n / 2)
        frame.box("TopMetal1", middle - 0.82, top - 1.0, middle + 0.82, cap_n + 1.0)

    # rows: NMOS above the caps, PMOS mirrored above it so that both rows' drains meet between them
    # a next to the row, one empty level, then b on Metal3; the sources take the track over the row
    row_n.plan(trunks, {n["gna"]: 0, n["gnb"]: 2},
               {n["a"]: 0, 1: [n["a"], n["b"]], n["b"]: 2}, low, [n["b"]])
    row_p.plan(trunks, {n["gpa"]: 0, n["gpb"]: 2},
               {n["a"]: 0, 1: [n["a"], n["b"]], n["b"]: 2}, high, [n["b"]])
    row_n.draw(cell, edge_n + 0.6 + row_n.depth, trunks, joints)
    row_p.draw(cell, row_n.ceiling + 0.6 + row_p.height, trunks, joints, -1)

    # wells of the PMOS row: the bias stacks' own and the rail's
    for group in (row_p.extent[0:2], row_p.extent[2:9], row_p.extent[9:11]):
        well(cell, group[0][0] - 0.31, row_p.y - max(row_p.width, 1.0) - 0.31, group[-1][1] + 0.31, row_p.y + 0.31)

    # node and gate-node trunks down to the NMOS caps
    for sign, node, gate in ((1, "a", "gnb"), (-1, "b", "gna")):
        u = frame.u(trunks[n[node]])
        plate_tab(frame, u, edge_n + 0.9, plates[node], cap_n + size_n - 1.0)
        frame.via(u, edge_n + 0.9, trunk_metal(n[node]), "TopMetal1")
        joints[n[node], trunks[n[node]]].append(edge_n + 0.9)
        frame.via(frame.u(trunks[n[gate]]), cap_n + size_n + 0.3, "Metal3", "Metal5")
        joints[n[gate], trunks[n[gate]]].append(cap_n + size_n + 0.3)

    # PMOS gate caps over the rows
    edge_p = row_p.ceiling + 0.6
    cap_p = edge_p + 0.6
    for sign, node, gate in ((1, "a", "gpb"), (-1, "b", "gpa")):
        near = max(inner, frame.u(trunks[n[gate]]) * sign + 0.9 - GATE_CAP_P)
        inset = gate_cap(frame, sign * near, cap_p, GATE_CAP_P)
        plate = (near + inset, near + GATE_CAP_P - inset)
        u = frame.u(trunks[n[node]])
        plate_tab(frame, u, edge_p - 0.9, plate, cap_p + 1.0)
        frame.via(u, edge_p - 0.9, trunk_metal(n[node]), "TopMetal1")
        joints[n[node], trunks[n[node]]].append(edge_p - 0.9)
        frame.via(frame.u(trunks[n[gate]]), cap_p - 0.3, "Metal3", "Metal5")
        joints[n[gate], trunks[n[gate]]].append(cap_p - 0.3)

    via(cell, trunks["VSS"], SHEET - 0.1, "Metal3", "Metal5")
    joints["VSS", trunks["VSS"]].append(SHEET - 0.1)
    for net in ("a", "b", "gna", "gnb", "gpa", "gpb", "hna", "hnb", "hpa", "hpb"):
        label(cell, trunk_metal(n[net]), n[net], trunks[n[net]], joints[n[net], trunks[n[net]]][-1])
    return cap_p + GATE_CAP_P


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
    tops = [stage(cell, k, joints) for k in range(1, 5)]
    assert max(tops) < SHEET - 0.8, tops

    # each pin's units of neighbouring stages joined across the boundary
    reach = GAP_V / 2 + UNIT + 0.3
    for k in range(1, 4):
        boundary = 1.0 + STAGE * k
        for y in (ARRAY_Y + UNIT / 2, ARRAY_Y + UNIT + GAP_H + UNIT / 2):
            box(cell, "Metal5", boundary - STAGE / 2 + reach, y - 0.3, boundary + STAGE / 2 - reach, y + 0.3)
    edge = 1.0 + STAGE / 2 - reach
    label(cell, "Metal5", "RFP", edge, ARRAY_Y + UNIT / 2)
    label(cell, "Metal5", "RFN", edge, ARRAY_Y + UNIT + GAP_H + UNIT / 2)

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
    "mirror": {"w": 1.0, "l": 16.0},
    "shunt": {"w": 8.0, "l": 0.13, "fingers": 4},
    "pulldown": {"w": 0.3, "l": 0.13},
    "inverter": {"w": 0.3, "l": 0.13},
}
CLAMP_SIZE = 40.0

# shunt gate trunk on Metal5, above the tracks it crosses
TRUNK_METAL["gate"] = "Metal5"


def clamp():
    cell = layout.create_cell("clamp")
    joints = collections.defaultdict(list)
    tail, pair, mirror = CLAMP["tail"], CLAMP["pair"], CLAMP["mirror"]
    shunt, pulldown, inverter = CLAMP["shunt"], CLAMP["pulldown"], CLAMP["inverter"]

    # pair units A B B A between dummies, the tail beside them
    unit_p = (pair["w"], pair["l"])
    dummy_p = ([("VSTORE", *unit_p)], ["VSTORE", "VSTORE"])
    quad = [("TCLAMP", *unit_p), ("VREF", *unit_p), ("VREF", *unit_p), ("TCLAMP", *unit_p)]
    tail_fingers = [("PBIAS", tail["w"], tail["l"])] * tail["units"]
    tail_diffs = [("VSTORE", "tail")[index % 2] for index in range(tail["units"] + 1)]
    row_p = Row("pmos", 1.0, [("tap", "VSTORE"), dummy_p, ("gap", -0.5),
                              (quad, ["top", "tail", "gate", "tail", "top"]), ("gap", -0.5), dummy_p,
                              (tail_fingers, tail_diffs),
                              ([("READY", inverter["w"], inverter["l"])], ["VSTORE", "ready_n"]), ("tap", "VSTORE")])

    # mirror units two a row over the pair, each matched couple point symmetric about the centre
    # of the four rows, with the dummies in the outer rows; the upper two rows are mirrored
    rows_n = []
    for gates, diffs in ((("mirror", "VSS"), ("foot", "VSS", "VSS")),
                         (("gate", "mirror"), ("foot", "gate", "VSS")),
                         (("mirror", "top"), ("VSS", "top", "mirror")),
                         (("VSS", "mirror"), ("VSS", "VSS", "mirror"))):
        fingers = [(gate, mirror["w"], mirror["l"]) for gate in gates]
        rows_n.append(Row("nmos", 1.0, [("tap", "VSS"), (fingers, list(diffs)), ("tap", "VSS")]))

    # shunt: drains down to the VSHUNT edge, sources up, one poly bar for the gates
    count = shunt["fingers"]
    width, length = shunt["w"] / count, shunt["l"]
    pitch = length + 0.38
    drain = next(x for net, x, _ in row_p.diffs if net == "gate")
    sx, sy = grid(drain - 0.7 - count * pitch), 2.8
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
    via(cell, contact, bar + 0.15, "Metal1", trunk_metal("gate"))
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
    rows = [row_s, *rows_n, row_p]
    pins = collections.defaultdict(list)
    for row in rows:
        for net, x, *_ in row.gates + row.diffs:
            pins[net].append(x)
        for net, x in row.taps:
            pins[net].append(x)
    trunks = {"gate": contact, "VSS": grid(columns[0] - 0.15)}
    for net in ("mirror", "top", "foot", "tail", "ready_n", "VSTORE", "READY", "TCLAMP", "VREF", "PBIAS"):
        trunks[net] = grid(sum(pins[net]) / len(pins[net]))
    spread(trunks, [net for net in trunks if net not in ("gate", "VSS")])
    joints["VSS", trunks["VSS"]].append(strap_top + 0.75)

    row_s.plan(trunks)
    row_s.draw(cell, 0.6 + row_s.depth, trunks, joints)
    y = max(shunt_top, row_s.ceiling) + 0.6
    for index, row in enumerate([row_p] + rows_n):
        # the shunt gate's track runs over its own diode's gate, which keeps it off the substrate
        row.plan(trunks, inline="gate" if index == 2 else None)
        sign = -1 if index in (3, 4) else 1
        y += row.height if sign < 0 else row.depth + (0.4 if row is row_p else 0.0)
        row.draw(cell, y, trunks, joints, sign)
        y = row.ceiling + (1.0 if row is row_p else 0.6)
    first, last = row_p.extent[0], row_p.extent[-1]
    well(cell, first[0] - 0.31, row_p.y - 0.31, last[1] + 0.31, row_p.y + max(row_p.width, 1.0) + 0.31)
    # the dummies sit closer than two implant edges allow, so one implant covers them and the pair
    devices = [extent for extent in row_p.extent if extent[2] == "device"]
    box(cell, "pSD", devices[0][0] - 0.18, row_p.y - 0.3, devices[2][1] + 0.18, row_p.y + pair["w"] + 0.3)
    trunks_draw(cell, joints)

    for net in ("VSTORE", "VSS", "VREF", "TCLAMP", "PBIAS", "READY", "gate", "mirror", "top", "foot", "tail", "ready_n"):
        heights = joints.get((net, trunks[net]))
        if heights and len(heights) > 1:
            label(cell, trunk_metal(net), net, trunks[net], (min(heights) + max(heights)) / 2)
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
