# ==============================================================================
# comparator.py   layout of the continuous-time comparator
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.primitives import (Canvas, guard_ring, mos_row, pin, res_high_po, res_implants, riser,
                               via)

# ------------------------------------------------------------------ sizes

RES_W     = 1.0       # XR1A, XR1B, XR2A and XR2B
R1_L      = 36.0
R2_L      = 8.3
HEADS     = 4.16      # both heads of one segment
RES_PITCH = 1.5
WIDE      = 4.0       # finger of the bias pfets and of XM1 to XM4
NARROW    = 2.0       # finger of every other device but the two minimum ones
BUS       = 0.3
TRACK     = 0.6
RING      = 0.41
LEAST     = 0.5       # XMPHOLD and XMNO

# channel tracks from the nfet side up; no two sides of a pair lie side by side
CHANNEL = ["a2", "en", "b2", "y3", "nbias", "k3", "a1", "out", "b1"]


def bus(c, net, y, x0, x1):
    c.box("met2", x0, y - BUS / 2, x1, y + BUS / 2, net)


def interleave(pattern, nets, gates, source):
    """Stripes and gates of a row whose drains follow pattern, two fingers a drain, dummies at both ends."""
    stripes = [source, source]
    fingers = ["dummy"]
    for key in pattern:
        stripes += [nets[key], source]
        fingers += [gates[key], gates[key]]
    return fingers + ["dummy"], stripes + [source]


class Channel:
    """met2 tracks between the nfet and pfet rows, and the x of every line that lands on them."""

    def __init__(self, c, bottom):
        self.c = c
        self.y = {net: bottom + 0.44 + TRACK * k for k, net in enumerate(CHANNEL)}
        self.links = {net: [] for net in CHANNEL}
        self.vias = {net: [] for net in CHANNEL}

    def row(self, row, landed):
        """Record a row's stripes on channel nets; landed says whether mos_row drew their vias."""
        for net, xs in row.pins.items():
            if net not in self.links:
                continue
            for x in xs:
                if landed:
                    self.vias[net].append(x)
                    self.links[net].append(x)
                else:
                    self.land(x, net)

    def land(self, x, net):
        """Via from a met1 line at x to its track, or a met1 join to a same-net via too close for another."""
        y = self.y[net]
        near = min(self.vias[net], key=lambda xv: abs(xv - x), default=None)
        if near is not None and abs(near - x) < 0.45:
            if abs(near - x) > 0.001:
                self.c.box("met1", min(x, near) - 0.13, y - 0.16, max(x, near) + 0.13, y + 0.16, net)
        else:
            via(self.c, x, y, "met1", "met2", net, along="y")
            self.vias[net].append(x)
        self.links[net].append(x)

    def drop(self, x, y0, net):
        """met1 line from a gate contact at (x, y0) to the net's track."""
        y1 = self.y[net]
        self.c.box("met1", x - 0.13, min(y0, y1), x + 0.13, max(y0, y1), net)
        self.land(x, net)

    def buses(self, ends):
        for net, xs in self.links.items():
            xs = xs + ends.get(net, [])
            bus(self.c, net, self.y[net], min(xs) - 0.16, max(xs) + 0.16)


def comparator(c):
    # ================================================================ nfet rows
    # From the left: the output nfet, the stage 3 pair, the arming switch, the
    # nbias mirror and the diode loads, all on the substrate. dvss, tail3s,
    # tail3, ka2 and kb2 run under the rows, the diodes' vss sources go down
    # to the ring.
    # The seven resistor rows set the height of the lower half.
    ring_top = 2 * (RING + 1.0) + 6 * RES_PITCH + RES_W
    yn = ring_top - 1.51 - NARROW
    level = {net: yn - 1.25 - TRACK * k for k, net in enumerate(["dvss", "tail3s", "tail3", "ka2", "kb2"])}
    n_bottom = level["kb2"] - 0.75
    n_rail = n_bottom + RING / 2
    top_bar, bottom_bar = yn + NARROW + 0.515, yn - 0.515
    channel = Channel(c, ring_top)
    track = channel.y

    inverter_n = mos_row(c, 1.3, yn + NARROW - LEAST, "n", LEAST, 0.15, ["y3"], ["dvss", "out"],
                         bars={"y3": ("top", "left")},
                         lines={"dvss": level["dvss"], "out": track["out"]})
    channel.row(inverter_n, landed=True)
    (gx,), gy = inverter_n.pins[("gate", "y3")]
    channel.drop(gx, gy, "y3")

    gates, stripes = interleave("ABBA", {"A": "y3", "B": "k3"}, {"A": "a2", "B": "b2"}, "tail3")
    pair3 = mos_row(c, inverter_n.x1 + 2.0, yn, "n", NARROW, 0.15, gates, stripes,
                    bars={"a2": ("top", "left"), "b2": ("bottom", "right")},
                    lines={"y3": track["y3"], "k3": track["k3"], "tail3": level["tail3"]},
                    dummy=[("bottom", "tail3"), ("top", "tail3")])
    channel.row(pair3, landed=True)
    for net in ("a2", "b2"):
        (gx,), gy = pair3.pins[("gate", net)]
        channel.drop(gx, gy, net)

    switch = mos_row(c, pair3.x1 + 1.18, yn, "n", NARROW, 0.15, ["en"], ["tail3s", "tail3"],
                     bars={"en": ("top", "right")},
                     lines={"tail3s": level["tail3s"], "tail3": level["tail3"]})
    (gx,), gy = switch.pins[("gate", "en")]
    channel.drop(gx, gy, "en")

    mirror_stripes = ["nbias"] + ["dvss", "tail3s"] * 3 + ["dvss"]
    sink = mos_row(c, switch.x1 + 1.37, yn, "n", NARROW, 1.0, ["nbias"] * 7, mirror_stripes,
                   bars={"nbias": ("top", "between")},
                   lines={"nbias": track["nbias"], "dvss": level["dvss"], "tail3s": level["tail3s"]})
    channel.row(sink, landed=True)
    first = sink.pins[("gate", "nbias")][0][0]
    c.box("met1", sink.stripe_x[0] - 0.115, top_bar - 0.14, first + 0.13, top_bar + 0.14, "nbias")

    diodes = mos_row(c, sink.x1 + 1.0, yn, "n", NARROW, 0.5, ["ka2", "kb2", "kb2", "ka2"],
                     ["ka2", "vss", "kb2", "vss", "ka2"],
                     bars={"ka2": ("top", "between"), "kb2": ("bottom", "between")},
                     lines={"ka2": level["ka2"], "kb2": level["kb2"]},
                     reach={"vss": n_rail, "ka2": top_bar})
    g0, g3 = diodes.pins[("gate", "ka2")][0]
    g1, g2 = diodes.pins[("gate", "kb2")][0]
    c.box("met1", diodes.stripe_x[0] - 0.115, top_bar - 0.14, g0 + 0.13, top_bar + 0.14, "ka2")
    c.box("met1", g3 - 0.13, top_bar - 0.14, diodes.stripe_x[4] + 0.115, top_bar + 0.14, "ka2")
    c.box("met1", g1 - 0.13, bottom_bar - 0.14, g2 + 0.13, bottom_bar + 0.14, "kb2")

    n_right = diodes.x1 + 0.79
    guard_ring(c, 0, n_bottom, n_right, ring_top, "p", "vss", bare=("top",), skip=("right",))

    below = {net: [] for net in level}
    for row in (inverter_n, pair3, switch, sink, diodes):
        for net, xs in row.pins.items():
            if net in below:
                below[net] += xs
    below["dvss"].append(0)
    pin(c, "met2", 0, level["dvss"] - BUS / 2, 0.5, level["dvss"] + BUS / 2, "dvss")

    # ================================================================ resistors
    # R1 in the upper rows and R2 below it, between dummy rows on vss. Each
    # pair is side by side with its signal heads at the left, under the
    # input pairs, and R2's heads stand clear of R1's, so every head rises
    # on met3 without passing over another signal head. ka2 and kb2 reach
    # the diodes on met2 under the nfet rows.
    res_left = n_right
    rx = res_left + RING + 1.0
    ry = RING + 1.0
    long_row, short_row = R1_L + HEADS, R2_L + HEADS
    x2 = rx + 2.6
    rows = [
        (rx, R1_L, "vss", "vss"),
        (rx, R1_L, "a1", "vss"),
        (rx, R1_L, "b1", "vss"),
        (rx, R1_L, "vss", "vss"),
        (x2, R2_L, "a2", "ka2"),
        (x2, R2_L, "b2", "kb2"),
        (x2, R2_L, "vss", "vss"),
    ]
    count = len(rows)
    row_y = [ry + (count - 1 - k) * RES_PITCH for k in range(count)]
    heads = [res_high_po(c, x, y, RES_W, l, nets) for (x, l, *nets), y in zip(rows, row_y)]
    res_implants(c, rx, row_y[3], rx + long_row, ring_top - RING - 1.0)
    res_implants(c, x2, ry, x2 + short_row, row_y[3])
    res_right = rx + long_row + 1.0 + RING
    guard_ring(c, res_left, 0, res_right, ring_top, "p", "vss")

    # dummy and vss heads to the ring
    rail_top, rail_bottom = ring_top - RING / 2, RING / 2
    for k, side, y in ((0, 0, rail_top), (0, 1, rail_top), (3, 0, rail_bottom),
                       (6, 0, rail_bottom), (6, 1, rail_bottom)):
        hx, hy = heads[k][side]
        c.box("met1", hx - 0.2, min(hy, y), hx + 0.2, max(hy, y), "vss")
    hx, hy = heads[3][1]
    c.box("met1", hx - 0.2, hy, hx + 0.2, heads[0][1][1], "vss")

    for k, side, offset, net in ((1, 0, -0.6, "a1"), (2, 0, 0.4, "b1"),
                                 (4, 0, -0.6, "a2"), (5, 0, 0.4, "b2")):
        hx, hy = heads[k][side]
        riser(c, hx + offset, hy, track[net], net)
        channel.vias[net].append(hx + offset)
        channel.links[net].append(hx + offset)
    for k, offset, net in ((4, -0.6, "ka2"), (5, 0.4, "kb2")):
        hx, hy = heads[k][1]
        riser(c, hx + offset, hy, level[net], net)
        below[net].append(hx + offset)
    for net, xs in below.items():
        bus(c, net, level[net], min(xs) - 0.16, max(xs) + 0.16)

    vss_x = rx + long_row / 2
    via(c, vss_x, rail_bottom, "met1", "met2", "vss")
    pin(c, "met2", vss_x - 0.25, 0, vss_x + 0.25, 0.5, "vss")

    # ================================================================ pfet rows
    # Four wells from the left: the stage 3 load and output pfets on dvdd
    # above the stage 3 nfets, the second pair on tail2, the first on tail1
    # and the bias mirror on vdd. Every well's ring is tied by the sources
    # that reach its top side. tail1 and tail2 run over the rows, and the
    # inputs and ib leave upward on met3.
    yp = track[CHANNEL[-1]] + 1.95
    upper = {"tail1": yp + WIDE + 1.115, "tail2": yp + WIDE + 1.715}
    upper_links = {net: [] for net in upper}
    p_top = yp + WIDE + 2.71
    p_rail = p_top - RING / 2
    p_ring = yp - 1.45
    well_gap = 1.63

    # ---------------------------------------------------------------- stage 3 load and output
    # XMPO over XMNO, XMP7 and XMP8 in ABBA order with the k3 gate line on a
    # k3 stripe of the pair, then XMPHOLD.
    inverter_p = mos_row(c, inverter_n.x0, yp, "p", NARROW, 0.15, ["y3", "y3"], ["dvdd", "out", "dvdd"],
                         bars={"y3": ("top", "left")},
                         lines={}, reach={"out": track["out"], "dvdd": p_rail})
    channel.row(inverter_p, landed=False)
    (gx,), gy = inverter_p.pins[("gate", "y3")]
    channel.drop(gx, gy, "y3")
    load = mos_row(c, pair3.stripe_x[4] + 0.43, yp, "p", NARROW, 0.15, ["k3"] * 4,
                   ["k3", "dvdd", "y3", "dvdd", "k3"], bars={"k3": ("top", "left")},
                   lines={}, reach={"k3": track["k3"], "y3": track["y3"], "dvdd": p_rail})
    channel.row(load, landed=False)
    (gx,), gy = load.pins[("gate", "k3")]
    channel.drop(gx, gy, "k3")
    hold = mos_row(c, load.x1 + 1.58, yp, "p", LEAST, 0.15, ["en"], ["dvdd", "y3"],
                   bars={"en": ("top", "left")},
                   lines={}, reach={"y3": track["y3"], "dvdd": p_rail})
    channel.row(hold, landed=False)
    (gx,), gy = hold.pins[("gate", "en")]
    channel.drop(gx, gy, "en")
    d_right = hold.x1 + 1.2
    guard_ring(c, 0, p_ring, d_right, p_top, "n", "dvdd", bare=("bottom",))
    dvdd_x = (inverter_p.x1 + load.x0) / 2
    via(c, dvdd_x, p_rail, "met1", "met2", "dvdd")
    pin(c, "met2", dvdd_x - 0.25, p_top - 0.5, dvdd_x + 0.25, p_top, "dvdd")

    # ---------------------------------------------------------------- second pair
    # XM3 and XM4 in ABBA order between dummies on tail2.
    x = d_right + well_gap + 1.3
    gates, stripes = interleave("ABBA", {"A": "a2", "B": "b2"}, {"A": "a1", "B": "b1"}, "tail2")
    pair2 = mos_row(c, x, yp, "p", WIDE, 0.15, gates, stripes,
                    bars={"a1": ("top", "left"), "b1": ("bottom", "right")},
                    lines={"tail2": upper["tail2"]},
                    reach={"a2": track["a2"], "b2": track["b2"], "tail2": p_rail},
                    dummy=[("bottom", "tail2"), ("top", "tail2")])
    channel.row(pair2, landed=False)
    upper_links["tail2"] += pair2.pins["tail2"]
    for net in ("a1", "b1"):
        (gx,), gy = pair2.pins[("gate", net)]
        channel.drop(gx, gy, net)
    pair2_right = pair2.x1 + 1.3
    guard_ring(c, pair2.x0 - 1.3, p_ring, pair2_right, p_top, "n", "tail2", bare=("bottom",))

    # ---------------------------------------------------------------- first pair
    # XM1 and XM2 in ABBA order three times between dummies on tail1. inn
    # leaves past the row's left end and inp over its top, both to the top edge.
    x = pair2_right + well_gap + 1.2
    gates, stripes = interleave("ABBAABBAABBA", {"A": "a1", "B": "b1"}, {"A": "inp", "B": "inn"}, "tail1")
    pair1 = mos_row(c, x, yp, "p", WIDE, 0.5, gates, stripes,
                    bars={"inp": ("top", "between"), "inn": ("bottom", "between")},
                    lines={"tail1": upper["tail1"]},
                    reach={"a1": track["a1"], "b1": track["b1"], "tail1": p_rail},
                    dummy=("bottom", "tail1"))
    channel.row(pair1, landed=False)
    upper_links["tail1"] += pair1.pins["tail1"]
    pair1_right = pair1.x1 + 1.2
    guard_ring(c, pair1.x0 - 1.2, p_ring, pair1_right, p_top, "n", "tail1", bare=("bottom",))
    for net in ("inp", "inn"):
        xs, gy = pair1.pins[("gate", net)]
        for gx in xs:
            via(c, gx, gy, "met1", "met2", net, along="y")
        exit_x = pair1.x0 - 0.6 if net == "inn" else xs[len(xs) // 2]
        bus(c, net, gy, min(xs + [exit_x]) - 0.16, max(xs) + 0.16)
        riser(c, exit_x, gy, p_top - 0.25, net, lower=("met2", "met3"))
        pin(c, "met3", exit_x - 0.25, p_top - 0.5, exit_x + 0.25, p_top, net)

    # ---------------------------------------------------------------- bias mirror
    # XMPREF and XMPNB in the middle, the tails XMPT1 and XMPT2 alternating
    # about them, between dummies on vdd.
    x = pair1_right + well_gap + 1.2
    order = ["tail1", "tail2"] * 3 + ["ib", "nbias"] + ["tail2", "tail1"] * 3
    stripes = ["vdd", "vdd"]
    for net in order:
        stripes += [net, "vdd"]
    bias = mos_row(c, x, yp, "p", WIDE, 0.5, ["dummy"] + ["ib"] * 28 + ["dummy"], stripes + ["vdd"],
                   bars={"ib": ("top", "between")},
                   lines={"ib": yp + WIDE + 0.515, "tail1": upper["tail1"], "tail2": upper["tail2"]},
                   reach={"nbias": track["nbias"], "vdd": p_rail},
                   dummy=("bottom", "vdd"))
    channel.row(bias, landed=False)
    for net in upper:
        xs = upper_links[net] + bias.pins[net]
        bus(c, net, upper[net], min(xs) - 0.16, max(xs) + 0.16)
    xs, gy = bias.pins[("gate", "ib")]
    for gx in xs:
        via(c, gx, gy, "met1", "met2", "ib", along="y")
    bus(c, "ib", gy, min(xs) - 0.16, max(xs) + 0.16)
    ib_x = xs[len(xs) // 2 + 2]
    riser(c, ib_x, gy, p_top - 0.25, "ib", lower=("met2", "met3"))
    pin(c, "met3", ib_x - 0.25, p_top - 0.5, ib_x + 0.25, p_top, "ib")
    vdd_x = bias.x0 + 2.0
    via(c, vdd_x, p_rail, "met1", "met2", "vdd")
    pin(c, "met2", vdd_x - 0.25, p_top - 0.5, vdd_x + 0.25, p_top, "vdd")
    bias_right = bias.x1 + 1.2
    guard_ring(c, bias.x0 - 1.2, p_ring, bias_right, p_top, "n", "vdd", bare=("bottom",))

    # ================================================================ channel buses and pins
    channel.buses({"out": [0], "en": [0]})
    for net in ("out", "en"):
        pin(c, "met2", 0, track[net] - BUS / 2, 0.5, track[net] + BUS / 2, net)


def main(path):
    c = Canvas("comparator")
    comparator(c)
    c.close_gaps()
    faults = [("short", *f) for f in c.shorts()] + [("spacing", *f) for f in c.spacing()]
    for kind, layer, net_a, net_b, where in faults:
        print(f"{kind} on {layer} between {net_a} and {net_b} at {where}")
    if faults:
        sys.exit(1)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    c.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
