#!/usr/bin/env python3
# Draws the chargepump cell (both pumps) with the kit's PCells into a GDS file.
#
# Scheme: devices stand in rows, PMOS above a horizontal routing channel and
# NMOS below it. Every device slice has a gate strap (Metal1) above its active,
# a source strap (Metal1) below and a drain strap (Metal2) across it. Each strap
# drops on Metal3 to its net's own Metal4 track in the channel. Capacitors and
# the filter resistor sit beyond the rows and drop to the channel the same way.
#
# usage: chargepump.py OUT.gds [CELL]   (CELL alone with its ports labelled)

import os
import sys

KIT = os.path.join(os.environ["KLAYOUT_PATH"], "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal4.text": (50, 25), "metal4.pin": (50, 2),
}
L = {name: layout.layer(*spec) for name, spec in LAYER.items()}


def nm(value):
    return int(round(value * 1000))


# rules and pitches, nm
VIA = 190          # Via1 to Via4
PAD = 290          # metal around one via
STRAP = 300        # Metal1 and Metal2 straps
PITCH = 520        # drop columns and channel tracks
WIRE = 290         # drops and tracks
UNIT_GAP = 600     # between the footprints of neighbouring slices
FOOTPRINT = 2600   # least slice width, room for four drops
ROW_GAP = 400      # between the outermost shapes of neighbouring rows


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    half = size // 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, low, high, away=0):
    """Vias and pads from metal `low` up to metal `high` (1 to 5) at x, y. A pad
    between two vias alone is too small, so it is stretched by 210 nm to the
    side given by away (+1 up, -1 down)."""
    for level in range(low, high):
        square(cell, f"metal{level}", x, y, PAD)
        square(cell, f"via{level}", x, y, VIA)
        square(cell, f"metal{level + 1}", x, y, PAD)
        if level > low:
            box(cell, f"metal{level}", x - PAD // 2, y, x + PAD // 2, y + away * (PAD // 2 + 210))


# kit cells

_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def um(value):
    return f"{value:.3f}u".replace(".000u", "u")


def shapes_of(cell, layer):
    return sorted({(b.left, b.bottom, b.right, b.top)
                   for b in (s.bbox() for s in cell.shapes(L[layer]).each())})


class Mos:
    """One PCell transistor of nf fingers, read back for its stripes and gates."""

    def __init__(self, kind, wf, l, nf):
        self.kind, self.wf, self.l, self.nf = kind, wf, l, nf
        model = "nmos" if kind == "n" else "pmos"
        self.cell = pcell(model, w=um(wf * nf), l=um(l), ng=nf)
        active = shapes_of(self.cell, "activ")
        self.x1 = min(b[0] for b in active)
        self.x2 = max(b[2] for b in active)
        self.top = max(b[3] for b in active)
        metal = [b for b in shapes_of(self.cell, "metal1")]
        self.stripes = sorted({(b[0], b[2]) for b in metal})
        assert len(self.stripes) == nf + 1, (kind, wf, l, nf, self.stripes)
        self.m1_top = max(b[3] for b in metal)
        self.m1_bottom = min(b[1] for b in metal)
        self.gates = sorted({(b[0], b[2]) for b in shapes_of(self.cell, "gatpoly")})
        assert len(self.gates) == nf
        self.gate_top = max(b[3] for b in shapes_of(self.cell, "gatpoly"))
        # strap levels over a baseline at the active's bottom edge
        self.ydrain = self.top // 2
        self.t1 = max(self.top, self.m1_top, self.ydrain + PAD // 2)
        self.b1 = min(0, self.m1_bottom, self.ydrain - PAD // 2)
        self.ygate = self.t1 + 400
        self.ysource = self.b1 - 400
        self.width = self.x2 - self.x1
        self.footprint = max(self.width, FOOTPRINT)


class Strap:
    """A terminal that needs one drop: its net, metal level, y, x range and the
    side on which its via pads have room (+1 up, -1 down)."""

    def __init__(self, net, level, y, x1, x2, away=0):
        self.net, self.level, self.y, self.x1, self.x2, self.away = net, level, y, x1, x2, away


def draw_slice(cell, mos, x, y, nets):
    """Places one slice in its footprint from x, its active's bottom at y; returns
    its straps g, s, d over the footprint."""
    drain, gate, source = nets
    tied = drain == gate == source
    footprint = mos.width + 1000 if tied else mos.footprint
    ax1, ax2 = x, x + footprint
    x += (footprint - mos.width) // 2 // 5 * 5
    cell.insert(pya.CellInstArray(mos.cell.cell_index(), pya.Trans(x - mos.x1, y)))

    # gate: poly strap with one contact a finger, Metal1 strap over them
    gx1 = x - mos.x1 + mos.gates[0][0]
    gx2 = x - mos.x1 + mos.gates[-1][1]
    centres = [x - mos.x1 + (g0 + g1) // 2 for g0, g1 in mos.gates]
    poly_x1 = min(gx1, centres[0] - 150)
    poly_x2 = max(gx2, centres[-1] + 150)
    box(cell, "gatpoly", poly_x1, y + mos.top + 100, poly_x2, y + mos.ygate + 220)
    for cx in centres:
        square(cell, "cont", cx, y + mos.ygate, 160)
    box(cell, "metal1", centres[0] - 130, y + mos.ygate - STRAP // 2,
        centres[-1] + 130, y + mos.ygate + STRAP // 2)

    # source: even stripes run down to a Metal1 strap
    sources = [x - mos.x1 + (s0 + s1) // 2 for s0, s1 in mos.stripes[0::1 if tied else 2]]
    for sx in sources:
        box(cell, "metal1", sx - 80, y + mos.ysource, sx + 80, y + mos.m1_bottom + 100)
    box(cell, "metal1", sources[0] - 80, y + mos.ysource - STRAP // 2,
        sources[-1] + 80, y + mos.ysource + STRAP // 2)

    # a shorted dummy: every stripe on the source strap, the gate strap joined to it
    if tied:
        box(cell, "metal1", ax1, y + mos.ygate - STRAP // 2, centres[0], y + mos.ygate + STRAP // 2)
        box(cell, "metal1", ax1, y + mos.ysource - STRAP // 2, ax1 + 200, y + mos.ygate + STRAP // 2)
        return [Strap(source, 1, y + mos.ysource, ax1, ax2, -1)]

    # drain: a Via1 on every odd stripe under a Metal2 strap
    drains = [x - mos.x1 + (s0 + s1) // 2 for s0, s1 in mos.stripes[1::2]]
    for dx in drains:
        square(cell, "metal1", dx, y + mos.ydrain, PAD)
        square(cell, "via1", dx, y + mos.ydrain, VIA)
    box(cell, "metal2", drains[0] - PAD // 2, y + mos.ydrain - STRAP // 2,
        drains[-1] + PAD // 2, y + mos.ydrain + STRAP // 2)

    return [Strap(gate, 1, y + mos.ygate, ax1, ax2, +1),
            Strap(source, 1, y + mos.ysource, ax1, ax2, -1),
            Strap(drain, 2, y + mos.ydrain, ax1, ax2)]


def merge_straps(straps):
    """Joins neighbouring straps of one net at one level and height."""
    merged = []
    for strap in straps:
        for other in merged:
            if (other.net, other.level, other.y) == (strap.net, strap.level, strap.y) \
                    and strap.x1 - other.x2 <= UNIT_GAP + 10:
                other.x2 = max(other.x2, strap.x2)
                break
        else:
            merged.append(Strap(strap.net, strap.level, strap.y, strap.x1, strap.x2, strap.away))
    return merged


def row_parts(kind, slices, devices):
    rail = "vss" if kind == "n" else "vdd"
    parts = []
    for name, nf in slices:
        if name.startswith("dummy"):
            _, wf, l = name.split(":")
            wf, l, nets = float(wf), float(l), (rail, rail, rail)
        else:
            dkind, wf, l, _, *nets = devices[name]
            assert dkind == kind, name
        parts.append((Mos(kind, wf, l, nf), nets))
    return parts


def row_extent(kind, parts):
    """The row's y extent over its baseline, with its tie."""
    bottom = min(mos.ysource for mos, _ in parts) - STRAP // 2
    top = max(mos.ygate for mos, _ in parts) + 220
    if kind == "n":
        bottom -= 300 + 780 + 30
    else:
        top += 800 + 1000 + 240
    return bottom, top


def slice_width(mos, nets):
    return mos.width + 1000 if len(set(nets)) == 1 else mos.footprint


def row_width(parts):
    return sum(slice_width(mos, nets) + UNIT_GAP for mos, nets in parts) - UNIT_GAP


def draw_row(cell, kind, parts, x0, y, width):
    """One row of slices from x0 with their active bottoms at y, its tie and well
    width long; returns its straps."""
    straps = []
    x = x0
    for mos, nets in parts:
        straps += draw_slice(cell, mos, x, y, nets)
        x += slice_width(mos, nets) + UNIT_GAP
    x_end = x0 + width
    bottom = min(mos.ysource for mos, _ in parts) - STRAP // 2 + y
    top = max(mos.ygate for mos, _ in parts) + 220 + y

    # gate and source straps of neighbouring slices of one net are joined on Metal1
    joined = merge_straps(straps)
    for strap in joined:
        layer = "metal1" if strap.level == 1 else "metal2"
        box(cell, layer, strap.x1, strap.y - STRAP // 2, strap.x2, strap.y + STRAP // 2)

    # substrate tie below an NMOS row, well tie above a PMOS row
    length = (x_end - x0) // 10 * 10
    if kind == "n":
        ty = bottom - 300 - 780
        tap = pcell("ptap1", w="0.78u", l=um(length / 1000))
        cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(pya.Trans.R90, x0 + length, ty)))
        joined.append(Strap("vss", 1, ty + 390, x0 + 200, x0 + length - 200, -1))
    else:
        ty = top + 800
        tap = pcell("ntap1", w="1u", l=um(length / 1000))
        cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(pya.Trans.R90, x0 + length, ty)))
        joined.append(Strap("vdd", 1, ty + 500, x0 + 200, x0 + length - 200, +1))
        # one well and one implant over the row; the well reaches the next row's
        box(cell, "nwell", x0 - 400, bottom - ROW_GAP, x_end + 400, ty + 1240)
        box(cell, "psd", x0 - 180, y - 300, x_end + 180, y + max(m.top for m, _ in parts) + 300)
    return joined


class Columns:
    """Vertical Metal3 drops on a grid of columns; each column holds y intervals."""

    def __init__(self):
        self.used = {}

    def free(self, column, net, y1, y2):
        for a, b, other in self.used.get(column, []):
            if other != net and y1 < b + 230 and a < y2 + 230:
                return False
        return True

    def take(self, net, x1, x2, y1, y2):
        first = -(-(x1 + PAD // 2) // PITCH)
        last = (x2 - PAD // 2) // PITCH
        middle = (x1 + x2) / 2 / PITCH
        shared = lambda c: not any(other == net for _, _, other in self.used.get(c, []))
        candidates = sorted(range(first, last + 1), key=lambda c: (shared(c), abs(c - middle)))
        for column in candidates:
            if self.free(column, net, y1, y2):
                self.used.setdefault(column, []).append((y1, y2, net))
                return column * PITCH
        raise RuntimeError(f"no column for {net} in {x1}..{x2}")


class Block:
    """A drawn cell with its channel; nets map to track slots."""

    def __init__(self, name, slots):
        self.cell = layout.create_cell(name)
        self.slots = slots
        self.columns = Columns()
        self.reach = {}          # net -> x of every drop that lands on its track

    def track_y(self, net):
        return CHANNEL_Y + self.slots[net] * PITCH + PITCH // 2

    def drop(self, strap):
        ty = self.track_y(strap.net)
        y1, y2 = sorted((strap.y, ty))
        x = self.columns.take(strap.net, strap.x1, strap.x2, y1 - PAD // 2, y2 + PAD // 2)
        if strap.level < 3:
            via_stack(self.cell, x, strap.y, strap.level, 3, strap.away)
        box(self.cell, "metal3", x - WIRE // 2, y1 - PAD // 2, x + WIRE // 2, y2 + PAD // 2)
        via_stack(self.cell, x, ty, 3, 4)
        self.reach.setdefault(strap.net, []).append(x)

    def tracks(self, nets):
        for net in nets:
            xs = self.reach.get(net)
            if not xs:
                continue
            ty = self.track_y(net)
            box(self.cell, "metal4", min(xs) - PAD // 2, ty - WIRE // 2,
                max(max(xs) + PAD // 2, min(xs) + 400), ty + WIRE // 2)

    def place(self, child, x, nets):
        """Places a child block at x; nets maps the child's port nets to ours."""
        self.cell.insert(pya.CellInstArray(child.cell.cell_index(), pya.Trans(x, 0)))
        for net, xs in child.ports.items():
            self.reach.setdefault(nets[net], []).extend(v + x for v in xs)


CHANNEL_Y = 0


def rows(block, kind, table, devices, x0, y0, going):
    """Stacks rows away from the channel; going is +1 (PMOS, up) or -1 (NMOS, down)."""
    y = y0
    straps = []
    table = [row_parts(kind, slices, devices) for slices in table]
    width = max(row_width(parts) for parts in table)
    for parts in table:
        bottom, top = row_extent(kind, parts)
        base = y - bottom if going > 0 else y - top
        straps += draw_row(block.cell, kind, parts, x0, base, width)
        y = base + top + ROW_GAP if going > 0 else base + bottom - ROW_GAP
    return straps, x0 + width, y


def check_counts(devices, tables):
    drawn = {}
    for table in tables:
        for slices in table:
            for name, nf in slices:
                if not name.startswith("dummy"):
                    drawn[name] = drawn.get(name, 0) + nf
    for name, spec in devices.items():
        if spec[0] in "np":
            assert drawn.get(name) == spec[3], (name, drawn.get(name), spec[3])


# chargepump_trim: kind, finger width, length, fingers (ng times m), drain, gate, source

TRIM = {
    "xn0c":  ("n", 0.5, 0.26, 109, "ibias", "ibias", "n0s"),
    "xnin":  ("n", 4.0, 0.13, 1, "n0s", "en", "n0"),
    "xn0":   ("n", 0.5, 1.0, 109, "n0", "n0", "vss"),
    "xn0off": ("n", 0.5, 0.13, 1, "n0", "en_b", "vss"),
    "xna0":  ("n", 0.5, 1.0, 53, "da0", "n0", "vss"),
    "xca0":  ("n", 0.5, 0.26, 53, "ca0", "ibias", "da0"),
    "xsa0":  ("n", 2.0, 0.13, 1, "p1", "en", "ca0"),
    "xna1":  ("n", 0.5, 1.0, 53, "da1", "n0", "vss"),
    "xca1":  ("n", 0.5, 0.26, 53, "ca1", "ibias", "da1"),
    "xsa1":  ("n", 2.0, 0.13, 1, "p1", "trim5", "ca1"),
    "xna2":  ("n", 0.5, 1.0, 22, "da2", "n0", "vss"),
    "xca2":  ("n", 0.5, 0.26, 22, "ca2", "ibias", "da2"),
    "xsa2":  ("n", 1.0, 0.13, 1, "p1", "trim4", "ca2"),
    "xna3":  ("n", 0.5, 1.0, 22, "da3", "n0", "vss"),
    "xca3":  ("n", 0.5, 0.26, 22, "ca3", "ibias", "da3"),
    "xsa3a": ("n", 2.0, 0.13, 1, "p1", "trim5", "sa3"),
    "xsa3b": ("n", 2.0, 0.13, 1, "sa3", "trim4", "ca3"),
    "xpd0":  ("p", 1.0, 1.0, 37, "p1", "p1", "vdd"),
    "xpd1":  ("p", 1.0, 1.0, 7, "dp1", "p1", "vdd"),
    "xspd1": ("p", 1.0, 0.13, 1, "dp1", "trim3", "p1"),
    "xp1off": ("p", 0.5, 0.13, 1, "p1", "en", "vdd"),
    "xpb0":  ("p", 1.0, 1.0, 44, "db0", "p1", "vdd"),
    "xsb0":  ("n", 4.0, 0.13, 1, "nt", "en", "db0"),
    "xpb1":  ("p", 1.0, 1.0, 1, "db1", "p1", "vdd"),
    "xsb1":  ("n", 0.5, 0.13, 1, "nt", "trim0", "db1"),
    "xpb2":  ("p", 1.0, 1.0, 2, "db2", "p1", "vdd"),
    "xsb2":  ("n", 0.5, 0.13, 1, "nt", "trim1", "db2"),
    "xpb3":  ("p", 1.0, 1.0, 4, "db3", "p1", "vdd"),
    "xsb3":  ("n", 0.5, 0.13, 1, "nt", "trim2", "db3"),
}

TRIM_PORTS = ["ibias", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5",
              "en", "en_b", "nt", "p1", "vdd", "vss"]

def spread(devices, count, dummy=None):
    """Rows that share a gate: each device split evenly over count rows, and in
    every row into two halves placed mirror-wise about the row's middle, so that
    every device is centred. Rows come out alike, and slices of one device line
    up over each other and share their drops."""
    table = []
    for row in range(count):
        halves = []
        for name, total in devices:
            share = total // count + (1 if row < total % count else 0)
            halves.append((name, share - share // 2, share // 2))
        left = [(name, a) for name, a, _ in halves if a]
        right = [(name, b) for name, _, b in reversed(halves) if b]
        slices = left + right
        if dummy:
            slices = [(dummy, 1)] + slices + [(dummy, 1)]
        table.append(slices)
    return table


# trim floorplan: mirror legs share rows with their diode, spread over the rows
TRIM_NMOS = [
    [("xnin", 1), ("xn0off", 1), ("xsa0", 1), ("xsa1", 1), ("xsa2", 1),
     ("xsa3a", 1), ("xsa3b", 1), ("xsb0", 1), ("xsb1", 1), ("xsb2", 1), ("xsb3", 1)],
] + spread([("xn0c", 109), ("xca0", 53), ("xca1", 53), ("xca2", 22), ("xca3", 22)], 4) \
  + spread([("xn0", 109), ("xna0", 53), ("xna1", 53), ("xna2", 22), ("xna3", 22)], 6, "dummy:0.5:1")
TRIM_PMOS = [[("xspd1", 1), ("xp1off", 1)]] + spread(
    [("xpd0", 37), ("xpb0", 44), ("xpd1", 7), ("xpb1", 1), ("xpb2", 2), ("xpb3", 4)], 2, "dummy:1:1")

# track slots, from the channel's bottom edge up: nets of the NMOS rows alone
# low, of the PMOS rows alone high, so that few drops cross the channel
PORTS = ["ibias", "trim0", "trim1", "trim2", "trim4", "trim5", "en_b", "nt", "dn",
         "dn_b", "up", "up_b", "en", "p1", "out", "trim3"]
LOW = {
    "trim": ["n0s", "n0", "da0", "da1", "da2", "da3", "ca0", "ca1", "ca2", "ca3", "sa3"],
    "pump": [],
}
HIGH = {
    "trim": ["db0", "db1", "db2", "db3", "dp1"],
    "pump": [],
}


def slot_table(kind):
    low = max(len(v) for v in LOW.values())
    high = max(len(v) for v in HIGH.values())
    table = {"vss": 0}
    table.update({net: 1 + i for i, net in enumerate(LOW[kind])})
    table.update({net: 1 + low + i for i, net in enumerate(PORTS)})
    table.update({net: 1 + low + len(PORTS) + i for i, net in enumerate(HIGH[kind])})
    table["vdd"] = 1 + low + len(PORTS) + high
    return table


def channel_top():
    return CHANNEL_Y + (max(slot_table("trim").values()) + 1) * PITCH


def build_trim():
    block = Block("chargepump_trim", slot_table("trim"))
    check_counts(TRIM, [TRIM_NMOS, TRIM_PMOS])
    top = channel_top()
    nstraps, nx, _ = rows(block, "n", TRIM_NMOS, TRIM, 0, CHANNEL_Y - 1500, -1)
    pstraps, px, _ = rows(block, "p", TRIM_PMOS, TRIM, 0, top + 1500, +1)
    for strap in sorted(nstraps + pstraps, key=lambda s: s.x2 - s.x1):
        block.drop(strap)
    block.tracks(LOW["trim"] + HIGH["trim"])
    block.ports = {net: block.reach.get(net, []) for net in TRIM_PORTS}
    block.width = max(nx, px)
    return block


def standalone(block, ports, name):
    """Wraps a block with tracks and labels for the ports, for checking it alone."""
    top = Block(name + "_check", block.slots)
    top.place(block, 0, {p: p for p in ports})
    top.tracks(ports)
    for net in ports:
        xs = top.reach.get(net)
        if xs:
            top.cell.shapes(L["metal4.text"]).insert(
                pya.Text(net, pya.Trans(min(xs), top.track_y(net))))
    return top


def main():
    out = sys.argv[1]
    which = sys.argv[2] if len(sys.argv) > 2 else "chargepump"
    trim = build_trim()
    if which == "chargepump_trim":
        check = standalone(trim, TRIM_PORTS, "chargepump_trim")
        trim.cell.name = "chargepump_trim_core"
        check.cell.name = "chargepump_trim"
    else:
        raise SystemExit(f"unknown cell {which}")
    layout.write(out)


if __name__ == "__main__":
    main()
