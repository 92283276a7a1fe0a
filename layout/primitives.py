# ==============================================================================
# primitives.py   SKY130 drawing primitives on klayout.db
# ==============================================================================

import klayout.db as db

GRID = 0.005

# ------------------------------------------------------------------ layers

LAYERS = {
    "nwell":  (64, 20), "diff":   (65, 20), "tap":    (65, 44),
    "poly":   (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li":     (67, 20), "mcon":   (67, 44), "met1":   (68, 20),
    "via":    (68, 44), "met2":   (69, 20), "via2":   (69, 44),
    "met3":   (70, 20), "via3":   (70, 44), "met4":   (71, 20),
    "nsdm":   (93, 44), "psdm":   (94, 20), "npc":    (95, 20),
    "lvtn":   (125, 44), "rpm":   (86, 20), "capm":   (89, 44),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and spacing; pads of single-cut vias, long side first
CUTS = {
    "licon": (0.17, 0.17),
    "mcon":  (0.17, 0.19),
    "via":   (0.15, 0.17),
    "via2":  (0.20, 0.20),
    "via3":  (0.20, 0.20),
}
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
PAD = {
    ("li", "mcon"):   (0.33, 0.17), ("met1", "mcon"): (0.37, 0.23),
    ("met1", "via"):  (0.32, 0.26), ("met2", "via"):  (0.32, 0.26),
    ("met2", "via2"): (0.37, 0.28), ("met3", "via2"): (0.50, 0.50),
    ("met3", "via3"): (0.50, 0.50), ("met4", "via3"): (0.50, 0.50),
}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------ canvas

class Canvas:
    """One cell, drawn in um, with every conducting shape tagged by its net."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.nets = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        shape = db.DBox(x0, y0, x1, y1)
        self.cell.shapes(self.layer(name)).insert(shape)
        if net is not None:
            region = self.nets.setdefault((name, net), db.Region())
            region.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
        return shape

    def region(self, name, region, net=None):
        self.cell.shapes(self.layer(name)).insert(region)
        if net is not None:
            self.nets.setdefault((name, net), db.Region()).insert(region)

    def label(self, name, x, y, text):
        index = self.layout.layer(*LABELS[name])
        self.cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))

    def close_gaps(self):
        """Fill same-net notches and slits narrower than the layer's spacing rule."""
        for (name, net), region in list(self.nets.items()):
            if name in SPACE:
                half = round(SPACE[name] * 500) + 5
                merged = region.merged()
                filled = merged.sized(half).sized(-half) - merged
                if not filled.is_empty():
                    self.region(name, filled, net)

    def shorts(self):
        """Pairs of different nets whose shapes touch on one layer."""
        found = []
        layers = sorted({name for name, _ in self.nets})
        for name in layers:
            tagged = [(net, region.merged()) for (layer, net), region in self.nets.items() if layer == name]
            for i, (net_a, region_a) in enumerate(tagged):
                for net_b, region_b in tagged[i + 1:]:
                    touching = region_a.interacting(region_b)
                    if not touching.is_empty():
                        found.append((name, net_a, net_b, touching.bbox().to_dtype(0.001)))
        return found

    def spacing(self):
        """Pairs of different nets closer than the layer's spacing rule, touching ones included."""
        found = []
        layers = sorted({name for name, _ in self.nets if name in SPACE})
        for name in layers:
            gap = round(SPACE[name] * 1000)
            tagged = [(net, region.merged()) for (layer, net), region in self.nets.items() if layer == name]
            for i, (net_a, region_a) in enumerate(tagged):
                for net_b, region_b in tagged[i + 1:]:
                    near = region_a.sized(gap - 1).interacting(region_b)
                    if not near.is_empty():
                        found.append((name, net_a, net_b, near.bbox().to_dtype(0.001)))
        return found

    def write(self, path):
        self.layout.write(str(path))


# ------------------------------------------------------------------ cuts and vias

def cuts(c, name, x0, y0, x1, y1):
    """Fill a box with a centred array of cuts."""
    size, space = CUTS[name]
    columns = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    left = (x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2
    bottom = (y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * (size + space)), snap(bottom + j * (size + space))
            c.box(name, x, y, x + size, y + size)
    return columns * rows


def via(c, x, y, lower, upper, net, along="x"):
    """A single-cut stack from lower to upper metal centred on (x, y); pads are long in the given direction."""
    names = ["li", "met1", "met2", "met3", "met4"]
    for below, cut, above in STACK[names.index(lower):names.index(upper)]:
        size = CUTS[cut][0]
        c.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal in (below, above):
            long, short = PAD[(metal, cut)]
            half_x, half_y = (long / 2, short / 2) if along == "x" else (short / 2, long / 2)
            c.box(metal, x - half_x, y - half_y, x + half_x, y + half_y, net)


def wire(c, name, points, width, net):
    """Manhattan path of boxes through the given points."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        c.box(name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, net)


def riser(c, x, y0, y1, net, lower=("met1", "met2"), width=0.4):
    """Vertical met3 strap at x from y0 to y1, with via stacks down to the given metals at its ends."""
    via(c, x, y0, lower[0], "met3", net)
    via(c, x, y1, lower[1], "met3", net)
    c.box("met3", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1), net)


def pin(c, name, x0, y0, x1, y1, net):
    """Pin metal with its label at the centre."""
    c.box(name, x0, y0, x1, y1, net)
    c.label(name, (x0 + x1) / 2, (y0 + y1) / 2, net)


# ------------------------------------------------------------------ taps and guard rings

def tap_strip(c, x0, y0, x1, y1, kind, net, metal=True):
    """Substrate (kind "p") or well (kind "n") tap with licons, li and optionally met1 along it."""
    implant = "psdm" if kind == "p" else "nsdm"
    c.box("tap", x0, y0, x1, y1)
    c.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        yc = (y0 + y1) / 2
        cuts(c, "licon", x0 + 0.12, yc - 0.085, x1 - 0.12, yc + 0.085)
        c.box("li", x0 + 0.04, yc - 0.085, x1 - 0.04, yc + 0.085, net)
        if metal:
            cuts(c, "mcon", x0 + 0.2, yc - 0.085, x1 - 0.2, yc + 0.085)
            c.box("met1", x0 + 0.14, yc - 0.145, x1 - 0.14, yc + 0.145, net)
    else:
        xc = (x0 + x1) / 2
        cuts(c, "licon", xc - 0.085, y0 + 0.12, xc + 0.085, y1 - 0.12)
        c.box("li", xc - 0.085, y0 + 0.04, xc + 0.085, y1 - 0.04, net)
        if metal:
            cuts(c, "mcon", xc - 0.085, y0 + 0.2, xc + 0.085, y1 - 0.2)
            c.box("met1", xc - 0.145, y0 + 0.14, xc + 0.145, y1 - 0.14, net)


def guard_ring(c, x0, y0, x1, y1, kind, net, width=0.41, bare=(), skip=()):
    """Tap ring whose outer edge is the given box; sides named in bare get li but no met1.

    A side named in skip is not drawn: the ring abuts there on a neighbour's side, which
    must cover it.
    """
    sides = {
        "bottom": (x0, y0, x1, y0 + width),
        "top":    (x0, y1 - width, x1, y1),
        "left":   (x0, y0 + width, x0 + width, y1 - width),
        "right":  (x1 - width, y0 + width, x1, y1 - width),
    }
    for side, box in sides.items():
        if side not in skip:
            tap_strip(c, *box, kind, net, metal=side not in bare)

    # li and met1 through the corners
    for side in ("left", "right"):
        if side in skip:
            continue
        xc = x0 + width / 2 if side == "left" else x1 - width / 2
        c.box("li", xc - 0.085, y0 + 0.12, xc + 0.085, y1 - 0.12, net)
        if side not in bare:
            ya = y0 + 0.06 if "bottom" not in bare else y0 + width + 0.14
            yb = y1 - 0.06 if "top" not in bare else y1 - width - 0.14
            c.box("met1", xc - 0.145, ya, xc + 0.145, yb, net)
    if kind == "n":
        c.box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


# ------------------------------------------------------------------ MOSFET rows

class Row:
    """Geometry of a drawn MOSFET row: diffusion box, stripe and gate centres, contacts by net."""


def mos_row(c, x, y, kind, w, l, gates, stripes, bars, lines, reach=None, dummy=None):
    """Fingers side by side on one diffusion, gates vertical, lower left corner of the diffusion at (x, y).

    gates    net of each finger, or "dummy"
    stripes  net of each source or drain stripe, one more than gates
    bars     gate net -> (side, contacts): side "top" or "bottom", contacts "between" (over each
             finger, l >= 0.5), "left" or "right" (one contact beyond that end of the row)
    lines    stripe net -> y, or list of y, where its met1 line holds a via to met2
    reach    stripe net -> y that its met1 line runs to with no via (a ring's met1)
    dummy    (side, net) of the dummy gates, tied by li to the nearest stripe of that net, or a
             list of such pairs, one for each dummy from the left
    """
    assert len(stripes) == len(gates) + 1
    stripe, pitch = 0.29, l + 0.29
    row = Row()
    row.x0, row.y0 = x, y
    row.x1, row.y1 = x + len(gates) * pitch + stripe, y + w
    row.stripe_x = [x + stripe / 2 + i * pitch for i in range(len(stripes))]
    row.gate_x = [x + stripe + l / 2 + i * pitch for i in range(len(gates))]
    row.pins = {}

    c.box("diff", row.x0, row.y0, row.x1, row.y1)
    implant = "nsdm" if kind == "n" else "psdm"
    c.box(implant, row.x0 - 0.125, row.y0 - 0.125, row.x1 + 0.125, row.y1 + 0.125)

    # source and drain stripes
    licons = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    span = licons * 0.17 + (licons - 1) * 0.17
    bottom = y + (w - span) / 2
    for xs, net in zip(row.stripe_x, stripes):
        for j in range(licons):
            yb = bottom + j * 0.34
            c.box("licon", xs - 0.085, yb, xs + 0.085, yb + 0.17)
        li_bottom, li_top = bottom - 0.08, bottom + span + 0.08
        c.box("li", xs - 0.085, li_bottom, xs + 0.085, li_top, net)
        mcons = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-6) + 1)
        mspan = mcons * 0.17 + (mcons - 1) * 0.19
        mbottom = (li_bottom + li_top) / 2 - mspan / 2
        for j in range(mcons):
            yb = mbottom + j * 0.36
            c.box("mcon", xs - 0.085, yb, xs + 0.085, yb + 0.17)
        m_bottom = min(mbottom - 0.06, (li_bottom + li_top) / 2 - 0.185)
        m_top = max(mbottom + mspan + 0.06, (li_bottom + li_top) / 2 + 0.185)
        ends = lines.get(net)
        for end in ([] if ends is None else [ends] if isinstance(ends, (int, float)) else ends):
            m_bottom, m_top = min(m_bottom, end - 0.16), max(m_top, end + 0.16)
            via(c, xs, end, "met1", "met2", net, along="y")
        if reach and net in reach:
            m_bottom, m_top = min(m_bottom, reach[net]), max(m_top, reach[net])
        c.box("met1", xs - 0.115, m_bottom, xs + 0.115, m_top, net)
        row.pins.setdefault(net, []).append(xs)

    # gate bars and contacts
    for net, (side, contacts) in bars.items():
        fingers = [i for i, g in enumerate(gates) if g == net]
        if side == "top":
            b0, b1 = row.y1 + 0.35, row.y1 + 0.68
        else:
            b0, b1 = row.y0 - 0.68, row.y0 - 0.35
        left = row.gate_x[fingers[0]] - l / 2
        right = row.gate_x[fingers[-1]] + l / 2
        if contacts == "between":
            points = [row.gate_x[i] for i in fingers]
        elif contacts == "left":
            points = [row.x0 - 0.43]
            left = points[0] - 0.135
        else:
            points = [row.x1 + 0.43]
            right = points[0] + 0.135
        c.box("poly", left, b0, right, b1, net)
        for i in fingers:
            g = row.gate_x[i]
            if side == "top":
                c.box("poly", g - l / 2, row.y0 - 0.13, g + l / 2, b0, net)
            else:
                c.box("poly", g - l / 2, b1, g + l / 2, row.y1 + 0.13, net)
        yc = (b0 + b1) / 2
        for xp in points:
            poly_contact(c, xp, yc, net)
        row.pins[("gate", net)] = (points, yc)

    # dummy gates, tied by li to the nearest stripe of their net
    places = [i for i, g in enumerate(gates) if g == "dummy"]
    ties = dummy if isinstance(dummy, list) else [dummy] * len(places)
    for i, (side, net) in zip(places, ties):
        gx = row.gate_x[i]
        if side == "top":
            b0, b1 = row.y1 + 0.35, row.y1 + 0.68
            c.box("poly", gx - l / 2, row.y0 - 0.13, gx + l / 2, b0, net)
        else:
            b0, b1 = row.y0 - 0.68, row.y0 - 0.35
            c.box("poly", gx - l / 2, b1, gx + l / 2, row.y1 + 0.13, net)
        c.box("poly", gx - max(l, 0.27) / 2, b0, gx + max(l, 0.27) / 2, b1, net)
        yc = (b0 + b1) / 2
        c.box("licon", gx - 0.085, yc - 0.085, gx + 0.085, yc + 0.085)
        c.box("npc", gx - 0.185, yc - 0.185, gx + 0.185, yc + 0.185)
        near = min((xs for xs, n in zip(row.stripe_x, stripes) if n == net), key=lambda xs: abs(xs - gx))
        edge = row.y1 - 0.1 if side == "top" else row.y0 + 0.1
        c.box("li", min(gx, near) - 0.085, yc - 0.165, max(gx, near) + 0.085, yc + 0.165, net)
        c.box("li", near - 0.085, min(yc, edge), near + 0.085, max(yc, edge), net)

    return row


def poly_contact(c, x, y, net):
    """Poly pad with one licon, li, mcon and a met1 pad that holds a via."""
    c.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165, net)
    c.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    c.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165, net)
    c.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.box("met1", x - 0.13, y - 0.2, x + 0.13, y + 0.2, net)


# ------------------------------------------------------------------ res_high_po

def res_high_po(c, x, y, w, l, nets):
    """One horizontal res_high_po segment; (x, y) is the lower left corner of its poly, heads included.

    Returns the centres of the two head contacts. Implants and markers are left to
    res_implants, so that one rpm covers a whole array.
    """
    head = 2.08
    yc = y + w / 2
    c.box("poly", x, y, x + l + 2 * head, y + w)
    c.box("polyres", x + head, y, x + head + l, y + w)
    centres = []
    for x0, net in ((x + 0.08, nets[0]), (x + head + l, nets[1])):
        x1 = x0 + 2.0
        c.box("licon", x0, yc - 0.095, x1, yc + 0.095)
        c.box("li", x0 - 0.08, yc - w / 2, x1 + 0.08, yc + w / 2, net)
        cuts(c, "mcon", x0, yc - 0.085, x1, yc + 0.085)
        c.box("met1", x0 - 0.05, yc - 0.2, x1 + 0.05, yc + 0.2, net)
        centres.append(((x0 + x1) / 2, yc))
    return centres


def res_implants(c, x0, y0, x1, y1):
    """psdm, rpm and npc over a resistor array whose poly spans the given box."""
    c.box("psdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    c.box("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    c.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


# ------------------------------------------------------------------ cap_mim_m3_1

def mim_unit(c, x, y, size, top, bottom=None, plate=True, pad=1.6):
    """One MIM unit: capm square at (x, y) under a centred met4 pad with a via3 array.

    A pad rather than a full met4 plate keeps the extracted top-to-bottom wiring capacitance
    near 0.5 fF a unit against 1.8 fF. The met3 plate is drawn only if asked.
    """
    c.box("capm", x, y, x + size, y + size)
    if plate:
        c.box("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14, bottom)
    xc, yc = x + size / 2, y + size / 2
    c.box("met4", xc - pad / 2, yc - pad / 2, xc + pad / 2, yc + pad / 2, top)
    cuts(c, "via3", xc - pad / 2 + 0.1, yc - pad / 2 + 0.1, xc + pad / 2 - 0.1, yc + pad / 2 - 0.1)
    return xc, yc


def mim_array(c, x, y, columns, rows, size, gap, tops, bottom, dummy_net):
    """MIM units on a regular pitch with a ring of dummies around them.

    tops maps (column, row) of each inner unit, counted from 1, to its top-plate net. Each
    inner unit has its own met3 plate. Bridges at the lower corners join each row, and
    bridges at the left of the first column join the rows, so that met4 straps across the
    middle of a gap see no bottom plate. Every dummy has its top tied by a via3 to the
    dummy plate beside it. Returns the capm origin of each unit.
    """
    pitch = size + gap
    origin = {(i, j): (x + i * pitch, y + j * pitch) for i in range(columns + 2) for j in range(rows + 2)}
    inner = lambda i, j: 1 <= i <= columns and 1 <= j <= rows

    # inner plates and bridges
    for i in range(1, columns + 1):
        for j in range(1, rows + 1):
            ux, uy = origin[(i, j)]
            c.box("met3", ux - 0.14, uy - 0.14, ux + size + 0.14, uy + size + 0.14, bottom)
            if i < columns:
                c.box("met3", ux + size, uy - 0.14, ux + pitch, uy + 0.5, bottom)
            if i == 1 and j < rows:
                c.box("met3", ux - 0.14, uy + size, ux + 0.5, uy + pitch, bottom)
    far_x, far_y = origin[(columns + 1, rows + 1)]
    outer = db.Region(db.DBox(x - 0.9, y - 0.9, far_x + size + 0.9, far_y + size + 0.9).to_itype(0.001))
    hole = db.Region(db.DBox(x + size + 0.14, y + size + 0.14, far_x - 0.14, far_y - 0.14).to_itype(0.001))
    c.region("met3", outer - hole, dummy_net)

    for (i, j), (ux, uy) in origin.items():
        if inner(i, j):
            mim_unit(c, ux, uy, size, tops[(i, j)], plate=False)
            continue
        mim_unit(c, ux, uy, size, dummy_net, plate=False)
        # tie outward: left and right columns sideways, top and bottom rows vertically
        cx, cy = ux + size / 2, uy + size / 2
        if i == 0:
            tx, ty = ux - 0.5, cy
        elif i == columns + 1:
            tx, ty = ux + size + 0.5, cy
        elif j == 0:
            tx, ty = cx, uy - 0.5
        else:
            tx, ty = cx, uy + size + 0.5
        c.box("met4", min(tx, cx) - 0.25, min(ty, cy) - 0.25, max(tx, cx) + 0.25, max(ty, cy) + 0.25, dummy_net)
        c.box("via3", tx - 0.1, ty - 0.1, tx + 0.1, ty + 0.1)
    return origin
