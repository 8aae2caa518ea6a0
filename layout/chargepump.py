#!/usr/bin/env python3
# The chargepump cell from the kit's PCells (doc/layout.md).
# usage: chargepump.py OUT.gds [CELL]   (a subcircuit alone, its ports labelled)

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
    "metal4.text": (50, 25),
}
L = {name: layout.layer(*spec) for name, spec in LAYER.items()}


def nm(value):
    return int(round(value * 1000))


# rules and pitches, nm
VIA = 190          # Via1 to Via4
PAD = 290          # metal around one via
STRAP = 300        # Metal1 and Metal2 straps
LINE = 200         # drain lines across the actives, narrow for less capacitance
PITCH = 520        # drop columns and channel tracks
WIRE = 290         # drops and tracks
UNIT_GAP = 600     # between the footprints of neighbouring slices
FOOTPRINT = 1200   # least slice width
ROW_GAP = 400      # between the outermost shapes of neighbouring rows


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    half = size // 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def top_plate(cell, x, y, away):
    """A MIM's top plate down to Metal3 at x, y: a TopMetal1 tab from the plate
    (on the side away from y) over a TopVia1 onto a Metal5 island, then Via4 and
    Via3 at x, y."""
    via = y + away * 600
    box(cell, "topmetal1", x - 820, via - away * 820, x + 820, via + away * 3500)
    square(cell, "topvia1", x, via, 420)
    box(cell, "metal5", x - 310, y - away * (PAD // 2), x + 310, via + away * 310)
    via_stack(cell, x, y, 3, 5, -away)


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
        model = "nmos" if kind == "n" else "pmos"
        self.cell = pcell(model, w=um(wf * nf), l=um(l), ng=nf)
        active = shapes_of(self.cell, "activ")
        self.x1 = min(b[0] for b in active)
        self.x2 = max(b[2] for b in active)
        self.top = max(b[3] for b in active)
        metal = shapes_of(self.cell, "metal1")
        self.stripes = sorted({(b[0], b[2]) for b in metal})
        assert len(self.stripes) == nf + 1, (kind, wf, l, nf, self.stripes)
        self.m1_top = max(b[3] for b in metal)
        self.m1_bottom = min(b[1] for b in metal)
        self.gates = sorted({(b[0], b[2]) for b in shapes_of(self.cell, "gatpoly")})
        assert len(self.gates) == nf
        # strap levels over a baseline at the active's bottom edge
        self.ydrain = self.top // 2
        self.t1 = max(self.top, self.m1_top, self.ydrain + 180)
        self.b1 = min(0, self.m1_bottom, self.ydrain - 180)
        self.ygate = self.t1 + 400
        self.ysource = self.b1 - 400
        self.width = self.x2 - self.x1
        self.footprint = max(self.width, FOOTPRINT)


class Strap:
    """A terminal that needs one drop: its net, metal level, y, x range and the
    side on which its via pads have room (+1 up, -1 down)."""

    def __init__(self, net, level, y, x1, x2, away=0):
        self.net, self.level, self.y, self.x1, self.x2, self.away = net, level, y, x1, x2, away
        self.body = (x1, x2)

    def shift(self, dx, dy):
        self.x1, self.x2, self.y = self.x1 + dx, self.x2 + dx, self.y + dy
        self.body = (self.body[0] + dx, self.body[1] + dx)


def widen(cell, straps, width):
    """Lets each strap's drop land beside its drawn body, up to the next shape
    on its metal at its height, so that a short strap has columns to choose from."""
    for level in (1, 2):
        metal = pya.Region(cell.shapes(L[f"metal{level}"])).merged()
        for strap in (s for s in straps if s.level == level):
            band = metal & pya.Region(pya.Box(-10 ** 6, strap.y - 400, width + 10 ** 6, strap.y + 400))
            body = pya.Region(pya.Box(strap.x1, strap.y - STRAP // 2, strap.x2, strap.y + STRAP // 2))
            others = [p.bbox() for p in band.not_interacting(body).each()]
            # a neighbour may reach out as well, so each takes half of the gap
            left = [b.right for b in others if b.right <= strap.x1]
            right = [b.left for b in others if b.left >= strap.x2]
            strap.x1 = min(strap.x1, (max(left) + strap.x1) // 2 + 150 if left else 0)
            strap.x2 = max(strap.x2, (min(right) + strap.x2) // 2 - 150 if right else width)


class Slice:
    """A placed slice: its footprint, nets, local straps and drain stripes."""


def draw_slice(cell, mos, x, nets):
    """Places one slice in its footprint from x with its active's bottom at 0:
    the device, a poly strap with a contact a finger under a local Metal1 gate
    strap, and the source stripes run down to a local Metal1 source strap. A
    shorted dummy gets its gate and drains on the source strap as well."""
    piece = Slice()
    piece.mos, piece.nets = mos, nets
    drain, gate, source = nets
    piece.tied = drain == gate == source
    piece.x1, piece.x2 = x, x + slice_width(mos, nets)
    x += (piece.x2 - piece.x1 - mos.width) // 2 // 5 * 5
    cell.insert(pya.CellInstArray(mos.cell.cell_index(), pya.Trans(x - mos.x1, 0)))

    gx1 = x - mos.x1 + mos.gates[0][0]
    gx2 = x - mos.x1 + mos.gates[-1][1]
    centres = [x - mos.x1 + (g0 + g1) // 2 for g0, g1 in mos.gates]
    box(cell, "gatpoly", min(gx1, centres[0] - 150), mos.top + 100,
        max(gx2, centres[-1] + 150), mos.ygate + 220)
    for cx in centres:
        square(cell, "cont", cx, mos.ygate, 160)
    piece.gate = (centres[0] - 180, centres[-1] + 180)
    box(cell, "metal1", piece.gate[0], mos.ygate - STRAP // 2, piece.gate[1], mos.ygate + STRAP // 2)

    sources = [x - mos.x1 + (s0 + s1) // 2 for s0, s1 in mos.stripes[0::1 if piece.tied else 2]]
    for sx in sources:
        box(cell, "metal1", sx - 80, mos.ysource, sx + 80, mos.m1_bottom + 100)
    piece.source = (sources[0] - 80, sources[-1] + 80)
    box(cell, "metal1", piece.source[0], mos.ysource - STRAP // 2, piece.source[1], mos.ysource + STRAP // 2)

    if piece.tied:
        box(cell, "metal1", piece.x1, mos.ygate - STRAP // 2, centres[0], mos.ygate + STRAP // 2)
        box(cell, "metal1", piece.x1, mos.ysource - STRAP // 2, piece.x1 + 200, mos.ygate + STRAP // 2)
        piece.source = (piece.x1, piece.source[1])
        box(cell, "metal1", piece.x1, mos.ysource - STRAP // 2, piece.source[1], mos.ysource + STRAP // 2)
    piece.drains = [x - mos.x1 + (s0 + s1) // 2 for s0, s1 in mos.stripes[1::2]]
    return piece


def levels(spans):
    """Packs (key, x1, x2) spans into levels, keys of one level apart by UNIT_GAP."""
    extent = {}
    for net, x1, x2 in spans:
        a, b = extent.get(net, (x1, x2))
        extent[net] = (min(a, x1), max(b, x2))
    ends, level = [], {}
    for net, (x1, x2) in sorted(extent.items(), key=lambda item: item[1]):
        for i, end in enumerate(ends):
            if end + UNIT_GAP <= x1:
                ends[i], level[net] = x2, i
                break
        else:
            level[net] = len(ends)
            ends.append(x2)
    return level, extent


MAX_LEVELS = 3     # gate or source buses beside a row before it falls back to local straps

# switches and the gate loads on the switch controls: every slice's gate goes
# straight up or down to its control track, so that no two controls (nor a
# control and the replica switch's enable) share a bus height along the row
DIRECT = {"xsdo", "xsdd", "xsuo", "xsud", "xsrn", "xsrp", "xldn", "xldnb", "xlup", "xlupb"}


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
        parts.append((Mos(kind, wf, l, nf), tuple(nets), name in DIRECT))
    return parts


def slice_width(mos, nets):
    return mos.width + 1000 if len(set(nets)) == 1 else mos.footprint


def row_width(parts):
    return sum(slice_width(mos, nets) + UNIT_GAP for mos, nets, _ in parts) - UNIT_GAP


def draw_row(name, kind, parts, width):
    """One row in a cell of its own: slices centred in width with their active
    bottoms at 0, gate buses above, source buses below and drain lines across the
    actives on Metal2, and its tie and well width long. Returns the cell, the
    straps that need drops and the row's y extent."""
    cell = layout.create_cell(name)
    x = (width - row_width(parts)) // 2 // 10 * 10
    pieces = []
    for mos, nets, direct in parts:
        pieces.append(draw_slice(cell, mos, x, nets))
        pieces[-1].direct = direct
        x += slice_width(mos, nets) + UNIT_GAP
    live = [p for p in pieces if not p.tied]
    straps = []
    direct = [p for p in live if p.direct]
    if direct:
        straps += local_straps(cell, [(p.nets[1], p.x1, p.x2, p.mos.ygate) for p in direct], 1, +1)

    # gates: a Metal1 stub from each local strap up to its net's Metal2 bus
    bused = [p for p in live if not p.direct]
    gate_level, gate_extent = levels([(p.nets[1], p.x1, p.x2) for p in bused])
    base = max(p.mos.ygate for p in live)
    if not bused:
        top = base + STRAP // 2
    elif max(gate_level.values()) < MAX_LEVELS:
        for p in bused:
            y = base + gate_level[p.nets[1]] * PITCH
            sx = (p.gate[0] + p.gate[1]) // 2
            box(cell, "metal1", sx - PAD // 2, p.mos.ygate - STRAP // 2, sx + PAD // 2, y + PAD // 2)
            square(cell, "via1", sx, y, VIA)
        for net, (x1, x2) in gate_extent.items():
            y = base + gate_level[net] * PITCH
            box(cell, "metal2", x1, y - STRAP // 2, x2, y + STRAP // 2)
            straps.append(Strap(net, 2, y, x1, x2))
        top = base + max(gate_level.values()) * PITCH + STRAP // 2
    else:
        straps += local_straps(cell, [(p.nets[1], p.x1, p.x2, p.mos.ygate) for p in bused], 1, +1)
        top = base + STRAP // 2
    top = max(top, max(p.mos.ygate for p in pieces) + 220)

    # sources, the same way downwards; sources on the rail and shorted dummies
    # run straight down to the tie instead
    rail = "vss" if kind == "n" else "vdd"
    onrail = [p for p in pieces if p.nets[2] == rail]
    bused = [p for p in pieces if p.nets[2] != rail]
    base = min(p.mos.ysource for p in pieces)
    bottom = base - STRAP // 2
    if bused:
        source_level, source_extent = levels([(p.nets[2], p.x1, p.x2) for p in bused])
        if max(source_level.values()) < MAX_LEVELS:
            for p in bused:
                y = base - source_level[p.nets[2]] * PITCH
                sx = (p.source[0] + p.source[1]) // 2
                box(cell, "metal1", sx - PAD // 2, y - PAD // 2, sx + PAD // 2, p.mos.ysource + STRAP // 2)
                square(cell, "via1", sx, y, VIA)
            for net, (x1, x2) in source_extent.items():
                y = base - source_level[net] * PITCH
                box(cell, "metal2", x1, y - STRAP // 2, x2, y + STRAP // 2)
                straps.append(Strap(net, 2, y, x1, x2))
            bottom = base - max(source_level.values()) * PITCH - STRAP // 2
        else:
            spans = [(p.nets[2], p.x1, p.x2, p.mos.ysource) for p in bused]
            straps += local_straps(cell, spans, 1, -1)

    # drains: Metal2 lines across the actives, one level a net, where they fit
    drain_level, drain_extent = levels([(p.nets[0], p.x1, p.x2) for p in live])
    count = max(drain_level.values()) + 1
    height = min(min(p.mos.top, p.mos.m1_top) - max(0, p.mos.m1_bottom) for p in live)
    if count * PITCH - (PITCH - STRAP) <= height or count == 1:
        if count == 1:
            heights = [min(p.mos.ydrain for p in live)]
        else:
            # spread evenly over the active, which keeps coupling between drain nets low
            step = max(PITCH, (height - PAD) // count // 10 * 10)
            heights = [height // 2 + (2 * i - count + 1) * step // 2 for i in range(count)]
        for p in live:
            y = heights[drain_level[p.nets[0]]]
            for dx in p.drains:
                box(cell, "metal1", dx - PAD // 2, y - 180, dx + PAD // 2, y + 180)
                square(cell, "via1", dx, y, VIA)
        for net, (x1, x2) in drain_extent.items():
            y = heights[drain_level[net]]
            box(cell, "metal2", x1, y - LINE // 2, x2, y + LINE // 2)
            straps.append(Strap(net, 2, y, x1, x2))
    else:
        for p in live:
            for dx in p.drains:
                box(cell, "metal1", dx - PAD // 2, p.mos.ydrain - 180, dx + PAD // 2, p.mos.ydrain + 180)
                square(cell, "via1", dx, p.mos.ydrain, VIA)
            box(cell, "metal2", p.drains[0] - PAD // 2, p.mos.ydrain - STRAP // 2,
                p.drains[-1] + PAD // 2, p.mos.ydrain + STRAP // 2)
        straps += local_straps(cell, [(p.nets[0], p.x1, p.x2, p.mos.ydrain) for p in live], 2, 0)

    # substrate or well tie below the row
    length = width // 10 * 10
    if kind == "n":
        ty = bottom - 300 - 780
        tap = pcell("ptap1", w="0.78u", l=um(length / 1000))
        tie_top, tie_y = ty + 640, ty + 390
    else:
        ty = bottom - 800 - 1000
        tap = pcell("ntap1", w="1u", l=um(length / 1000))
        tie_top, tie_y = ty + 920, ty + 500
    cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(pya.Trans.R90, length, ty)))
    straps.append(Strap(rail, 1, tie_y, 200, length - 200, -1))
    for p in onrail:
        sx = (p.source[0] + p.source[1]) // 2
        box(cell, "metal1", sx - PAD // 2, tie_top - 100, sx + PAD // 2, p.mos.ysource)
    if kind == "n":
        bottom = ty - 30
    else:
        # one well over the row and its tie, reaching the next row's; one implant
        bottom = ty - 240
        box(cell, "nwell", -400, bottom, width + 400, top + ROW_GAP)
        box(cell, "psd", -180, -300, width + 180, max(p.mos.top for p in pieces) + 300)
    widen(cell, straps, width)
    return cell, straps, bottom, top


def local_straps(cell, spans, level, away):
    """Straps of one slice each, joined with a neighbour of the same net at the same height."""
    merged = []
    for net, x1, x2, y in spans:
        last = merged[-1] if merged else None
        if last and (last.net, last.y) == (net, y) and x1 - last.x2 <= UNIT_GAP + 10:
            last.x2 = x2
        else:
            merged.append(Strap(net, level, y, x1, x2, away))
    for strap in merged:
        box(cell, f"metal{level}", strap.x1, strap.y - STRAP // 2, strap.x2, strap.y + STRAP // 2)
    return merged


class Columns:
    """Vertical Metal3 drops on a grid of columns; each column holds y intervals."""

    def __init__(self):
        self.used = {}

    def free(self, column, net, y1, y2, apart=True):
        for a, b, other in self.used.get(column, []):
            if other != net and y1 < b + 230 and a < y2 + 230:
                return False
        if not apart:
            return True
        # where it can, a control drop runs beside no other signal's drop for more than 2 um
        for side in (column - 1, column + 1):
            for a, b, other in self.used.get(side, []):
                near = net in CONTROLS or other in CONTROLS
                quiet = "vss" in (net, other) or "vdd" in (net, other) or other == net
                if near and not quiet and min(b, y2) - max(a, y1) > 2000:
                    return False
        return True

    def take(self, net, x1, x2, y1, y2, target):
        first = -(-(x1 + PAD // 2) // PITCH)
        last = (x2 - PAD // 2) // PITCH
        shared = lambda c: not any(other == net for _, _, other in self.used.get(c, []))
        candidates = sorted(range(first, last + 1), key=lambda c: (shared(c), abs(c * PITCH - target)))
        for apart in (True, False):
            for column in candidates:
                if self.free(column, net, y1, y2, apart):
                    self.used.setdefault(column, []).append((y1, y2, net))
                    return column * PITCH
        return None


class Block:
    """A drawn cell with its channel; nets map to track slots."""

    def __init__(self, name, slots):
        self.cell = layout.create_cell(name)
        self.slots = slots
        self.columns = Columns()
        self.reach = {}          # net -> x of every drop that lands on its track

    def track_y(self, net):
        return CHANNEL_Y + self.slots[net] * PITCH + PITCH // 2

    def drops(self, straps, attempts=200):
        """Drops every strap, the narrowest choice first, each as near as it may
        be to the middle of its net's straps so that tracks stay short. A strap
        left without a column moves to the front and the whole set starts again."""
        centres = {}
        for strap in straps:
            centres.setdefault(strap.net, []).append(sum(strap.body) // 2)
        order = sorted(straps, key=lambda s: s.x2 - s.x1)
        start = {c: list(spans) for c, spans in self.columns.used.items()}
        for _ in range(attempts):
            self.columns.used = {c: list(spans) for c, spans in start.items()}
            placed = []
            for strap in order:
                xs = sorted(centres[strap.net])
                x = self.columns.take(strap.net, strap.x1, strap.x2, *self.span(strap), xs[len(xs) // 2])
                if x is None:
                    order.remove(strap)
                    order.insert(0, strap)
                    failed = strap
                    break
                placed.append((strap, x))
            else:
                for strap, x in placed:
                    self.drop(strap, x)
                return
        raise RuntimeError(f"{self.cell.name}: no column for {failed.net} at "
                           f"{failed.x1 / 1000}..{failed.x2 / 1000}, {failed.y / 1000} um")

    def span(self, strap):
        y1, y2 = sorted((strap.y, self.track_y(strap.net)))
        return min(y1 - PAD // 2, y2 - 500), max(y2 + PAD // 2, y1 + 500)

    def drop(self, strap, x):
        ty = self.track_y(strap.net)
        y1, y2 = self.span(strap)
        if strap.level < 3:
            a, b = strap.body
            if x - PAD // 2 < a or x + PAD // 2 > b:
                box(self.cell, f"metal{strap.level}", min(a, x - PAD // 2), strap.y - STRAP // 2,
                    max(b, x + PAD // 2), strap.y + STRAP // 2)
            via_stack(self.cell, x, strap.y, strap.level, 3, strap.away)
        elif strap.level == 5:
            via_stack(self.cell, x, strap.y, 3, 5, strap.away)
        elif strap.level == 6:
            top_plate(self.cell, x, strap.y, strap.away)
        box(self.cell, "metal3", x - WIRE // 2, y1, x + WIRE // 2, y2)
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
        assert x % PITCH == 0
        for column, spans in child.columns.used.items():
            self.columns.used.setdefault(column + x // PITCH, []).extend(spans)
        for net, xs in child.ports.items():
            self.reach.setdefault(nets[net], []).extend(v + x for v in xs)


CHANNEL_Y = 0


def rows(block, kind, table, devices, x0, y0, going):
    """Stacks rows away from the channel; going is +1 (PMOS, up) or -1 (NMOS, down)."""
    y = y0
    straps = []
    table = [row_parts(kind, slices, devices) for slices in table]
    width = max(row_width(parts) for parts in table)
    for i, parts in enumerate(table):
        cell, new, bottom, top = draw_row(f"{block.cell.name}_{kind}{i + 1}", kind, parts, width)
        base = y - bottom if going > 0 else y - top
        block.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x0, base)))
        for strap in new:
            strap.shift(x0, base)
        straps += new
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


def centroid(devices, unit, dummy=None):
    """One row of slices of unit fingers in common-centroid order: the left half
    interleaves the devices evenly, the right half mirrors it, and odd slices
    stand in the middle."""
    counts, middle = [], []
    for name, total in devices:
        full, rest = divmod(total, unit)
        counts.append([name, full // 2, 0])
        middle += [(name, unit)] * (full % 2) + [(name, rest)] * (rest > 0)
    left = []
    total = sum(c[1] for c in counts)
    for step in range(total):
        lag = lambda c: c[1] * (step + 1) / total - c[2] if c[2] < c[1] else -1
        pick = max(counts, key=lag)
        pick[2] += 1
        left.append((pick[0], unit))
    row = left + middle + left[::-1]
    return [(dummy, 1)] + row + [(dummy, 1)] if dummy else row


def flanked(outer, inner, unit, dummy):
    """Common centroid with the devices of inner interleaved in the middle and
    outer halved at both ends, which keeps the middle's drain lines short."""
    name, total = outer
    half = [(name, unit)] * (total // unit // 2)
    assert 2 * len(half) * unit == total, outer
    return [(dummy, 1)] + half + centroid(inner, unit) + half + [(dummy, 1)]


# passives

MIM_MOST = 5625e6  # nm2, the kit's largest MIM device (MIM.g)
MIM_GAP = 2500


def draw_cap(cell, w, l, x, y, nets, away):
    """A cap_cmim of w by l with its MIM's lower left at x, y, cut into as many
    equal pieces side by side as MIM.g asks (LVS adds their areas); the
    terminals drop towards away (-1 down, +1 up). nets: top plate, bottom plate.
    Returns the straps and the drawn width."""
    pieces = int(-(-nm(w) * nm(l) // MIM_MOST))
    width = nm(w) // pieces // 10 * 10
    assert width * pieces == nm(w), "capacitor not cut evenly"
    cap = pcell("cmim", w=um(width / 1000), l=um(l))
    straps = []
    for i in range(pieces):
        px = x + i * (width + MIM_GAP)
        cell.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(px, y)))
        edge = y if away < 0 else y + nm(l)
        assert not CHANNEL_Y - 3000 < edge < channel_top() + 3000, "a capacitor's vias in the channel"
        straps += [Strap(nets[0], 6, edge + away * 2300, px + 1000, px + width - 1000, -away),
                   Strap(nets[1], 5, edge + away * 300, px - 300, px + width + 300, away)]
    return straps, pieces * width + (pieces - 1) * MIM_GAP


RES_PITCH = 1400


def draw_resistor(cell, model, w, l, segments, x, y, nets):
    """A kit resistor of segments in series, standing side by side from x with
    their bodies from y up; returns straps on Metal1 at both ends, both at the
    bottom. Series pieces are merged by LVS."""
    length = nm(l) // segments // 10 * 10
    assert length * segments == nm(l) and segments % 2 == 0
    res = pcell(model, w=um(w), l=um(length / 1000), b=0, ps="0.18u")
    (px1, low1, px2, low2), (_, high1, _, high2) = shapes_of(res, "metal1")[:2]
    pitch = max(RES_PITCH, nm(w) + 900)
    for i in range(segments):
        cell.insert(pya.CellInstArray(res.cell_index(), pya.Trans(x + i * pitch, y)))
    for i in range(segments - 1):
        y1, y2 = (high1, high2) if i % 2 == 0 else (low1, low2)
        box(cell, "metal1", x + i * pitch + px1, y + y1, x + (i + 1) * pitch + px2, y + y2)
    straps = []
    for net, sx, left in ((nets[0], x, True), (nets[1], x + (segments - 1) * pitch, False)):
        x1, x2 = (sx - 1500, sx + px2) if left else (sx + px1, sx + px2 + 1500)
        box(cell, "metal1", x1, y + low1 - 20, x2, y + low2 + 20)
        straps.append(Strap(net, 1, y + (low1 + low2) // 2, x1, x2, -1))
    return straps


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

# mirror legs share rows with their diode, spread over the rows
TRIM_NMOS = [
    [("xnin", 1), ("xn0off", 1), ("xsa0", 1), ("xsa1", 1), ("xsa2", 1),
     ("xsa3a", 1), ("xsa3b", 1), ("xsb0", 1), ("xsb1", 1), ("xsb2", 1), ("xsb3", 1)],
] + spread([("xn0c", 109), ("xca0", 53), ("xca1", 53), ("xca2", 22), ("xca3", 22)], 6) \
  + spread([("xn0", 109), ("xna0", 53), ("xna1", 53), ("xna2", 22), ("xna3", 22)], 10, "dummy:0.5:1")
TRIM_PMOS = [[("xspd1", 1), ("xp1off", 1), ("dummy:1:1", 1), ("xpd1", 7), ("xpb1", 1), ("xpb2", 2),
              ("xpb3", 4), ("dummy:1:1", 1)]] + spread([("xpd0", 37), ("xpb0", 44)], 4, "dummy:1:1")
# the trim's rows split above the channel's middle, level with the pumps' rows
TRIM_SPLIT = 36850


# chargepump_prop, as chargepump_trim; a finger width and count may differ from
# the schematic's w and ng where the total width is kept (xen1 is 4u as 2 x 2u)

PROP = {
    "xeninvn": ("n", 0.5, 0.13, 1, "en_b", "en", "vss"),
    "xeninvp": ("p", 1.0, 0.13, 1, "en_b", "en", "vdd"),
    "xnt":     ("n", 8.0, 2.0, 4, "nt", "nt", "vss"),
    "xntoff":  ("n", 0.5, 0.13, 1, "nt", "en_b", "vss"),
    "xpbc":    ("p", 1.0, 1.0, 11, "ncb", "p1", "vdd"),
    "xncc":    ("n", 1.0, 0.13, 1, "ncb", "ncb", "ncs"),
    "xncs":    ("n", 8.0, 2.0, 1, "ncs", "ncs", "vss"),
    "xptbl":   ("n", 8.0, 2.0, 2, "ptb", "nt", "vss"),
    "xptb":    ("p", 4.0, 1.0, 4, "ptb", "ptb", "vdd"),
    "xptboff": ("p", 0.5, 0.13, 1, "ptb", "en", "vdd"),
    "xndn":    ("n", 8.0, 2.0, 32, "ndnb", "nt", "vss"),
    "xndc":    ("n", 4.0, 0.13, 8, "ndn", "ncb", "ndnb"),
    "xpup":    ("p", 8.0, 1.0, 24, "nup", "pg", "vdd"),
    "xprep":   ("p", 8.0, 1.0, 24, "prep", "pg", "vdd"),
    "xsrp":    ("p", 2.5, 0.13, 8, "prep", "en_b", "rep"),
    "xsrn":    ("n", 1.0, 0.13, 8, "rep", "en", "nrep"),
    "xnrepc":  ("n", 4.0, 0.13, 8, "nrep", "ncb", "nrepb"),
    "xnrep":   ("n", 8.0, 2.0, 32, "nrepb", "nt", "vss"),
    "xcrep":   ("c", 100.0, 100.0, "rep", "vss"),
    "xrlp":    ("r", "rhigh", 0.5, 184.0, "out", "outlp"),
    "xclp":    ("c", 18.3, 18.3, "outlp", "vss"),
    "xapd":    ("p", 8.0, 1.0, 3, "pg", "pg", "vdd"),
    "xfixc":   ("n", 4.0, 0.13, 1, "pg", "ncb", "fixb"),
    "xfix":    ("n", 8.0, 2.0, 4, "fixb", "nt", "vss"),
    "xpgoff":  ("p", 1.0, 0.13, 1, "pg", "en", "vdd"),
    "xent":    ("n", 8.0, 2.0, 1, "ent", "nt", "vss"),
    "xen1":    ("n", 2.0, 1.0, 2, "pg", "outlp", "ent"),
    "xen2":    ("n", 2.0, 1.0, 2, "pm", "rep", "ent"),
    "xept":    ("p", 4.0, 1.0, 1, "ept", "ptb", "vdd"),
    "xep1":    ("p", 8.0, 0.5, 2, "nd1", "outlp", "ept"),
    "xep2":    ("p", 8.0, 0.5, 2, "nd2", "rep", "ept"),
    "xpm":     ("p", 8.0, 1.0, 2, "pm", "pm", "vdd"),
    "xpmo":    ("p", 8.0, 1.0, 2, "pg", "pm", "vdd"),
    "xpmoff":  ("p", 0.5, 0.13, 1, "pm", "en", "vdd"),
    "xnd1":    ("n", 8.0, 1.0, 1, "nd1", "nd1", "vss"),
    "xnd1o":   ("n", 8.0, 1.0, 1, "pm", "nd1", "vss"),
    "xnd1off": ("n", 0.5, 0.13, 1, "nd1", "en_b", "vss"),
    "xnd2":    ("n", 8.0, 1.0, 1, "nd2", "nd2", "vss"),
    "xnd2o":   ("n", 8.0, 1.0, 1, "pg", "nd2", "vss"),
    "xnd2off": ("n", 0.5, 0.13, 1, "nd2", "en_b", "vss"),
    "xbnt":    ("n", 8.0, 2.0, 6, "bnt", "nt", "vss"),
    "xbn1":    ("n", 2.0, 0.26, 2, "pa", "out", "bnt"),
    "xbn2":    ("n", 2.0, 0.26, 2, "dummy", "dummy", "bnt"),
    "xpa":     ("p", 8.0, 0.5, 3, "pa", "pa", "vdd"),
    "xpao":    ("p", 8.0, 0.5, 3, "dummy", "pa", "vdd"),
    "xpaoff":  ("p", 0.5, 0.13, 1, "pa", "en", "vdd"),
    "xbpt":    ("p", 4.0, 1.0, 12, "bpt", "ptb", "vdd"),
    "xbp1":    ("p", 2.0, 0.26, 2, "na", "out", "bpt"),
    "xbp2":    ("p", 2.0, 0.26, 2, "dummy", "dummy", "bpt"),
    "xna":     ("n", 4.0, 0.5, 3, "na", "na", "vss"),
    "xnao":    ("n", 4.0, 0.5, 3, "dummy", "na", "vss"),
    "xnaoff":  ("n", 0.5, 0.13, 1, "na", "en_b", "vss"),
    "xcdum":   ("c", 62.0, 62.0, "dummy", "vss"),
    "xsdo":    ("n", 1.0, 0.13, 8, "ndn", "dn", "out"),
    "xsdd":    ("n", 1.0, 0.13, 8, "ndn", "dn_b", "dummy"),
    "xsuo":    ("p", 2.5, 0.13, 8, "nup", "up_b", "out"),
    "xsud":    ("p", 2.5, 0.13, 8, "nup", "up", "dummy"),
}

# rows from the middle outwards: the steering switches with their replica
# switches, the cascodes, the pairs and small mirrors, then the mirrors of nt
# with the output sink and its replica in common centroid; the PMOS side has
# the up source and its replica in common centroid over two rows
PROP_NMOS = [
    [("xeninvn", 1), ("xntoff", 1), ("xnd1off", 1), ("xnd2off", 1), ("xnaoff", 1)]
    + flanked(("xsrn", 8), [("xsdo", 8), ("xsdd", 8)], 2, "dummy:1:0.13")
    + flanked(("xnrepc", 8), [("xndc", 8), ("xfixc", 1)], 2, "dummy:4:0.13") + [("xncc", 1)],
    [("dummy:2:1", 1), ("xen1", 1), ("xen2", 2), ("xen1", 1), ("dummy:2:1", 1),
     ("dummy:2:0.26", 1), ("xbn1", 1), ("xbn2", 2), ("xbn1", 1), ("dummy:2:0.26", 1),
     ("dummy:8:1", 1), ("xnd1", 1), ("xnd1o", 1), ("xnd2o", 1), ("xnd2", 1), ("dummy:8:1", 1),
     ("dummy:4:0.5", 1), ("xna", 1), ("xnao", 2), ("xna", 1), ("xnao", 1), ("xna", 1),
     ("dummy:4:0.5", 1)],
    centroid([("xndn", 11), ("xnrep", 11), ("xnt", 2), ("xfix", 2), ("xbnt", 2), ("xptbl", 1)], 2, "dummy:8:2"),
    centroid([("xndn", 10), ("xnrep", 10), ("xnt", 1), ("xfix", 1), ("xbnt", 2), ("xent", 1), ("xncs", 1)],
             2, "dummy:8:2"),
    centroid([("xndn", 11), ("xnrep", 11), ("xnt", 1), ("xfix", 1), ("xbnt", 2), ("xptbl", 1)], 2, "dummy:8:2"),
]
PROP_PMOS = [
    [("xeninvp", 1), ("xptboff", 1), ("xpgoff", 1), ("xpmoff", 1), ("xpaoff", 1), ("xpbc", 11)]
    + flanked(("xsrp", 8), [("xsuo", 8), ("xsud", 8)], 2, "dummy:2.5:0.13")
    + [("dummy:8:0.5", 1), ("xep1", 1), ("xep2", 2), ("xep1", 1), ("dummy:8:0.5", 1)],
    flanked(("xprep", 12), [("xpup", 12), ("xapd", 2)], 2, "dummy:8:1"),
    flanked(("xprep", 12), [("xpup", 12), ("xapd", 1)], 2, "dummy:8:1"),
    centroid([("xptb", 4), ("xept", 1), ("xbpt", 12)], 2, "dummy:4:1")
    + [("dummy:8:1", 1), ("xpm", 1), ("xpmo", 2), ("xpm", 1), ("dummy:8:1", 1)]
    + [("dummy:2:0.26", 1), ("xbp1", 1), ("xbp2", 2), ("xbp1", 1), ("dummy:2:0.26", 1)]
    + [("dummy:8:0.5", 1), ("xpa", 1), ("xpao", 2), ("xpa", 1), ("xpao", 1), ("xpa", 1),
       ("dummy:8:0.5", 1)],
]


# chargepump_int, the same circuit at one eighth but for the sinks and the
# followers; fingers of one group share a width

INT = {
    "xeninvn": ("n", 0.5, 0.13, 1, "en_b", "en", "vss"),
    "xeninvp": ("p", 1.0, 0.13, 1, "en_b", "en", "vdd"),
    "xnt":     ("n", 8.0, 2.0, 1, "nt", "nt", "vss"),
    "xntoff":  ("n", 0.5, 0.13, 1, "nt", "en_b", "vss"),
    "xpbc":    ("p", 1.0, 1.0, 11, "ncb", "p1", "vdd"),
    "xncc":    ("n", 1.0, 0.26, 1, "ncb", "ncb", "ncs"),
    "xncs":    ("n", 2.0, 2.0, 1, "ncs", "ncs", "vss"),
    "xptbl":   ("n", 4.0, 2.0, 1, "ptb", "nt", "vss"),
    "xptb":    ("p", 1.0, 1.0, 2, "ptb", "ptb", "vdd"),
    "xptboff": ("p", 0.5, 0.13, 1, "ptb", "en", "vdd"),
    "xndn":    ("n", 8.0, 2.0, 8, "ndnb", "nt", "vss"),
    "xndc":    ("n", 4.0, 0.26, 8, "ndn", "ncb", "ndnb"),
    "xpup":    ("p", 6.0, 1.0, 8, "nup", "pg", "vdd"),
    "xprep":   ("p", 6.0, 1.0, 8, "prep", "pg", "vdd"),
    "xsrp":    ("p", 1.25, 0.13, 2, "prep", "en_b", "rep"),
    "xsrn":    ("n", 0.5, 0.13, 2, "rep", "en", "nrep"),
    "xnrepc":  ("n", 4.0, 0.26, 8, "nrep", "ncb", "nrepb"),
    "xnrep":   ("n", 8.0, 2.0, 8, "nrepb", "nt", "vss"),
    "xcrep":   ("c", 52.0, 52.0, "rep", "vss"),
    "xrlp":    ("r", "rhigh", 0.5, 184.0, "out", "outlp"),
    "xclp":    ("c", 18.3, 18.3, "outlp", "vss"),
    "xapd":    ("p", 6.0, 1.0, 1, "pg", "pg", "vdd"),
    "xfixc":   ("n", 4.0, 0.26, 1, "pg", "ncb", "fixb"),
    "xfix":    ("n", 8.0, 2.0, 1, "fixb", "nt", "vss"),
    "xpgoff":  ("p", 1.0, 0.13, 1, "pg", "en", "vdd"),
    "xent":    ("n", 2.0, 2.0, 1, "ent", "nt", "vss"),
    "xen1":    ("n", 1.0, 0.5, 2, "pg", "outlp", "ent"),
    "xen2":    ("n", 1.0, 0.5, 2, "pm", "rep", "ent"),
    "xept":    ("p", 1.0, 1.0, 1, "ept", "ptb", "vdd"),
    "xep1":    ("p", 1.0, 0.5, 2, "nd1", "outlp", "ept"),
    "xep2":    ("p", 1.0, 0.5, 2, "nd2", "rep", "ept"),
    "xpm":     ("p", 1.0, 1.0, 2, "pm", "pm", "vdd"),
    "xpmo":    ("p", 1.0, 1.0, 2, "pg", "pm", "vdd"),
    "xpmoff":  ("p", 0.5, 0.13, 1, "pm", "en", "vdd"),
    "xnd1":    ("n", 1.0, 1.0, 1, "nd1", "nd1", "vss"),
    "xnd1o":   ("n", 1.0, 1.0, 1, "pm", "nd1", "vss"),
    "xnd1off": ("n", 0.5, 0.13, 1, "nd1", "en_b", "vss"),
    "xnd2":    ("n", 1.0, 1.0, 1, "nd2", "nd2", "vss"),
    "xnd2o":   ("n", 1.0, 1.0, 1, "pg", "nd2", "vss"),
    "xnd2off": ("n", 0.5, 0.13, 1, "nd2", "en_b", "vss"),
    "xbnt":    ("n", 6.0, 2.0, 2, "bnt", "nt", "vss"),
    "xbn1":    ("n", 4.0, 1.0, 2, "pa", "out", "bnt"),
    "xbn2":    ("n", 4.0, 1.0, 2, "dummy", "dummy", "bnt"),
    "xpa":     ("p", 3.0, 1.0, 2, "pa", "pa", "vdd"),
    "xpao":    ("p", 3.0, 1.0, 2, "dummy", "pa", "vdd"),
    "xpaoff":  ("p", 0.5, 0.13, 1, "pa", "en", "vdd"),
    "xbpt":    ("p", 1.0, 1.0, 6, "bpt", "ptb", "vdd"),
    "xbp1":    ("p", 4.0, 1.0, 2, "na", "out", "bpt"),
    "xbp2":    ("p", 4.0, 1.0, 2, "dummy", "dummy", "bpt"),
    "xna":     ("n", 1.5, 1.0, 2, "na", "na", "vss"),
    "xnao":    ("n", 1.5, 1.0, 2, "dummy", "na", "vss"),
    "xnaoff":  ("n", 0.5, 0.13, 1, "na", "en_b", "vss"),
    "xcdum":   ("c", 22.0, 22.0, "dummy", "vss"),
    "xsdo":    ("n", 0.5, 0.13, 2, "ndn", "dn", "out"),
    "xsdd":    ("n", 0.5, 0.13, 2, "ndn", "dn_b", "dummy"),
    "xsuo":    ("p", 1.25, 0.13, 2, "nup", "up_b", "out"),
    "xsud":    ("p", 1.25, 0.13, 2, "nup", "up", "dummy"),
    "xldn":    ("n", 0.6, 0.13, 7, "vss", "dn", "vss"),
    "xldnb":   ("n", 0.6, 0.13, 7, "vss", "dn_b", "vss"),
    "xlup":    ("p", 1.3, 0.13, 7, "vdd", "up", "vdd"),
    "xlupb":   ("p", 2.5, 0.13, 7, "vdd", "up_b", "vdd"),
}

INT_NMOS = [
    [("xeninvn", 1), ("xntoff", 1), ("xnd1off", 1), ("xnd2off", 1), ("xnaoff", 1)]
    + flanked(("xsrn", 2), [("xsdo", 2), ("xsdd", 2)], 1, "dummy:0.5:0.13")
    + [("xldn", 7), ("xldnb", 7)],
    flanked(("xnrepc", 8), [("xndc", 8), ("xfixc", 1)], 2, "dummy:4:0.26") + [("xncc", 1)]
    + [("dummy:1:0.5", 1), ("xen1", 1), ("xen2", 2), ("xen1", 1), ("dummy:1:0.5", 1)],
    [("dummy:4:1", 1), ("xbn1", 1), ("xbn2", 2), ("xbn1", 1), ("dummy:4:1", 1),
     ("dummy:1:1", 1), ("xnd1", 1), ("xnd1o", 1), ("xnd2o", 1), ("xnd2", 1), ("dummy:1:1", 1),
     ("dummy:1.5:1", 1), ("xna", 1), ("xnao", 2), ("xna", 1), ("dummy:1.5:1", 1)],
    centroid([("xndn", 4), ("xnrep", 4), ("xnt", 1)], 2, "dummy:8:2"),
    centroid([("xndn", 4), ("xnrep", 4), ("xfix", 1)], 2, "dummy:8:2"),
    [("dummy:2:2", 1), ("xent", 1), ("xncs", 1), ("dummy:2:2", 1), ("dummy:4:2", 1), ("xptbl", 1),
     ("dummy:4:2", 1), ("dummy:6:2", 1), ("xbnt", 2), ("dummy:6:2", 1)],
]
INT_PMOS = [
    flanked(("xsrp", 2), [("xsuo", 2), ("xsud", 2)], 1, "dummy:1.25:0.13") + [("xlup", 7), ("xlupb", 7)],
    [("xeninvp", 1), ("xptboff", 1), ("xpgoff", 1), ("xpmoff", 1), ("xpaoff", 1), ("xpbc", 11)],
    flanked(("xprep", 8), [("xpup", 8), ("xapd", 1)], 2, "dummy:6:1"),
    centroid([("xptb", 2), ("xept", 1), ("xbpt", 6)], 2, "dummy:1:1")
    + [("xpm", 1), ("xpmo", 2), ("xpm", 1), ("dummy:1:1", 1)],
    [("dummy:1:0.5", 1), ("xep1", 1), ("xep2", 2), ("xep1", 1), ("dummy:1:0.5", 1),
     ("dummy:4:1", 1), ("xbp1", 1), ("xbp2", 2), ("xbp1", 1), ("dummy:4:1", 1),
     ("dummy:3:1", 1), ("xpa", 1), ("xpao", 2), ("xpa", 1), ("dummy:3:1", 1)],
]

# capacitors (device, x, y, side of their vias) and resistor (device, x, y,
# segments), at the lower left of the MIM and of the resistor body; the
# capacitors lie over the trim cells and the rows
PROP_CAPS = [("xcrep", 1000, -40000, -1), ("xcdum", 106000, -40000, -1), ("xclp", 106000, 34500, -1)]
PROP_RESISTORS = [("xrlp", 153500, -38000, 8)]
INT_CAPS = [("xcrep", 1500, -40000, -1), ("xcdum", 58000, -40000, -1), ("xclp", 82000, -40000, -1)]
INT_RESISTORS = [("xrlp", 61000, 51500, 16)]


PUMP_PORTS = ["up", "up_b", "dn", "dn_b", "ibias", "trim0", "trim1", "trim2", "trim3",
              "trim4", "trim5", "en", "out", "vdd", "vss"]

# track slots, from the channel's bottom edge up: nets of the NMOS rows alone
# low, of the PMOS rows alone high, so that few drops cross the channel; an
# empty slot ("") on either side of ndn and nup keeps their tracks apart
LOW = {
    "trim": ["n0s", "n0", "da0", "da1", "da2", "da3", "ca0", "ca1", "ca2", "ca3", "sa3"],
    "pump": ["", "ndn", "", "ndnb", "nrep", "nrepb", "fixb", "ncs", "ent", "bnt"],
}
MIDDLE = {
    "trim": ["db0", "db1", "db2", "db3"],
    "pump": ["pm", "ncb", "pg", "ptb", "nd1", "nd2", "pa", "na", "rep", "dummy", "outlp"],
}
HIGH = {
    "trim": ["dp1"],
    "pump": ["ept", "bpt", "prep", "", "nup", ""],
}
# the switch controls swing fully every reference cycle, so each has a
# grounded shield on either side with a free slot between
CONTROLS = ["dn", "dn_b", "up", "up_b"]
SHIELDS = ["shield0", "shield1", "shield2", "shield3", "shield4"]
PORTS = ["ibias", "trim0", "trim1", "trim2", "trim4", "trim5", "en_b", "nt",
         "shield0", "", "dn", "", "shield1", "", "dn_b", "", "shield2", "", "up", "", "shield3", "",
         "up_b", "", "shield4", "en", "p1", "out", "trim3"]
SWAP = {"up": "dn", "up_b": "dn_b", "dn": "up", "dn_b": "up_b"}


def slot_table(kind, swap=False):
    table = {"vss": 0}
    index = 1
    for section in (LOW, None, MIDDLE, HIGH):
        names = PORTS if section is None else section[kind]
        for i, net in enumerate(names):
            if net:
                table[net] = index + i
        index += len(PORTS) if section is None else max(len(v) for v in section.values())
    table["vdd"] = index
    if swap:
        for net, other in SWAP.items():
            table[net] = slot_table(kind)[other]
    return table


def channel_top():
    return CHANNEL_Y + (slot_table("trim")["vdd"] + 1) * PITCH


# The tracks lie over the rows, which need none of Metal4, so the channel takes
# no area of its own; NMOS rows stack down and PMOS rows up from its middle.
SPLIT = 1200


def middle():
    return (CHANNEL_Y + channel_top()) // 2 // 10 * 10


def build_trim():
    block = Block("chargepump_trim", slot_table("trim"))
    check_counts(TRIM, [TRIM_NMOS, TRIM_PMOS])
    nstraps, nx, _ = rows(block, "n", TRIM_NMOS, TRIM, 0, TRIM_SPLIT - SPLIT // 2, -1)
    pstraps, px, _ = rows(block, "p", TRIM_PMOS, TRIM, 0, TRIM_SPLIT + SPLIT // 2, +1)
    block.drops(nstraps + pstraps)
    block.tracks(LOW["trim"] + MIDDLE["trim"] + HIGH["trim"])
    block.ports = {net: block.reach.get(net, []) for net in TRIM_PORTS}
    block.width = max(nx, px)
    return block


BLOCK_GAP = 3000


def build_pump(name, devices, nmos, pmos, caps, resistors, trim, swap):
    """A pump: the trim cell at its left, rows of its own, capacitors and
    resistors where caps and resistors put them."""
    block = Block(name, slot_table("pump", swap))
    check_counts(devices, [nmos, pmos])
    links = ["en_b", "nt", "p1"]
    block.place(trim, 0, {net: net for net in TRIM_PORTS})
    x0 = (trim.width + BLOCK_GAP) // PITCH * PITCH
    nstraps, nx, nbottom = rows(block, "n", nmos, devices, x0, middle() - SPLIT // 2, -1)
    pstraps, px, ptop = rows(block, "p", pmos, devices, x0, middle() + SPLIT // 2, +1)
    straps = nstraps + pstraps
    right = max(nx, px)
    for cap, x, y, side in caps:
        _, w, l, top, bottom = devices[cap]
        new, drawn = draw_cap(block.cell, w, l, x, y, (top, bottom), side)
        straps += new
        right = max(right, x + drawn)
    for res, x, y, segments in resistors:
        _, model, w, l, a, b = devices[res]
        straps += draw_resistor(block.cell, model, w, l, segments, x, y, (a, b))
    block.drops(straps)
    inner = LOW["pump"] + MIDDLE["pump"] + HIGH["pump"] + links
    block.tracks(inner)
    block.ports = {net: block.reach.get(net, []) for net in PUMP_PORTS}
    block.width = right
    return block


def standalone(block, ports, name):
    """Wraps a block with tracks and labels for the ports, for checking it alone."""
    top = Block(name + "_check", block.slots)
    top.place(block, 0, {p: p for p in ports})
    top.tracks(ports)
    label(top, [net for net in ports if net in top.reach])
    return top


TOP_PORTS = ["up", "up_b", "dn", "dn_b", "ibias_p", "ibias_i"] \
    + [f"trimp{i}" for i in range(6)] + [f"trimi{i}" for i in range(6)] \
    + ["en", "iprop", "iint", "vdd", "vss"]


def pump_nets(tag, out, swap):
    nets = {net: net for net in PUMP_PORTS}
    nets.update({f"trim{i}": f"trim{tag}{i}" for i in range(6)})
    nets.update({"ibias": f"ibias_{tag}", "out": out})
    if swap:
        nets.update(SWAP)
    return nets


def build_top(trim):
    prop = build_pump("chargepump_prop", PROP, PROP_NMOS, PROP_PMOS, PROP_CAPS, PROP_RESISTORS, trim, False)
    pump = build_pump("chargepump_int", INT, INT_NMOS, INT_PMOS, INT_CAPS, INT_RESISTORS, trim, True)
    top = Block("chargepump", {})
    for block, x, nets in ((prop, 0, pump_nets("p", "iprop", False)),
                           (pump, (prop.width + BLOCK_GAP) // PITCH * PITCH, pump_nets("i", "iint", True))):
        top.place(block, x, nets)
        for local, net in nets.items():
            top.slots[net] = block.slots[local]
    for shield in SHIELDS:
        top.slots[shield] = prop.slots[shield]
    controls(top)
    top.tracks(TOP_PORTS + SHIELDS)
    label(top, TOP_PORTS)
    return top


def controls(top):
    """Gives the four control tracks one length, from the first switch drop to
    the last, and ties the shields between them to vss with one Metal3 column
    at the bus's left end."""
    x1 = min(min(top.reach[net]) for net in CONTROLS)
    x2 = max(max(top.reach[net]) for net in CONTROLS)
    for net in CONTROLS:
        top.reach[net] += [x1, x2]
    low, high = top.track_y("vss"), top.track_y(SHIELDS[-1])
    x = top.columns.take("vss", x1 - 20 * PITCH, x1 - PITCH, low - PAD // 2, high + PAD // 2, x1 - PITCH)
    assert x is not None, "no column for the shields' tie"
    box(top.cell, "metal3", x - WIRE // 2, low - PAD // 2, x + WIRE // 2, high + PAD // 2)
    for net in ["vss"] + SHIELDS:
        via_stack(top.cell, x, top.track_y(net), 3, 4)
        top.reach.setdefault(net, []).append(x)
    for shield in SHIELDS:
        top.reach[shield].append(x2)


def label(block, nets):
    for net in nets:
        xs = block.reach[net]
        block.cell.shapes(L["metal4.text"]).insert(pya.Text(net, pya.Trans(min(xs), block.track_y(net))))


def main():
    out = sys.argv[1]
    which = sys.argv[2] if len(sys.argv) > 2 else "chargepump"
    trim = build_trim()
    if which == "chargepump":
        build_top(trim)
    elif which == "chargepump_trim":
        check = standalone(trim, TRIM_PORTS, "chargepump_trim")
        trim.cell.name = "chargepump_trim_core"
        check.cell.name = "chargepump_trim"
    else:
        tables = {"chargepump_prop": (PROP, PROP_NMOS, PROP_PMOS, PROP_CAPS, PROP_RESISTORS),
                  "chargepump_int": (INT, INT_NMOS, INT_PMOS, INT_CAPS, INT_RESISTORS)}
        pump = build_pump(which, *tables[which], trim, False)
        check = standalone(pump, PUMP_PORTS, which)
        pump.cell.name = which + "_core"
        check.cell.name = which
    layout.write(out)


if __name__ == "__main__":
    main()
