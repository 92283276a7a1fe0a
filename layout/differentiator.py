# ==============================================================================
# differentiator.py   layout of the CR differentiator
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.primitives import (Canvas, guard_ring, mim_array, mim_unit, mos_row, pin, res_high_po,
                               res_implants, via, wire)

# ------------------------------------------------------------------ sizes

MIM_SIZE  = 4.0       # XCIN1..10, XCF1 and XCF2
MIM_GAP   = 1.6       # keeps the dummy plate 1.34 from the inner units
COLUMNS   = 4         # inner MIM units, XCF1 and XCF2 in the middle of the centre row
ROWS      = 3
CC_SIZE   = 6.0       # XCC
RES_W     = 0.5
RES_L     = 25.0      # XRF1 to XRF6, 150 um in all
SEGMENTS  = 6
RES_PITCH = 1.0
FINGER    = 2.0       # nfet and bias pfet finger width
MIRROR_W  = 1.0       # XM3 and XM4 finger width
BUS       = 0.3       # met2 bus height
TRACK     = 0.6       # channel pitch
CHANNEL   = ["tail", "y", "d1", "nbias", "fb", "out"]


def bus(c, net, y, x0, x1):
    c.box("met2", x0, y - BUS / 2, x1, y + BUS / 2, net)


def differentiator(c):
    # ================================================================ MIM array
    # XCF1 and XCF2 in the middle of the centre row, ten input units around them,
    # one ring of dummies on vss.
    mx, my = 2.0, 1.0
    feedback = [(2, 2), (3, 2)]
    tops = {(i, j): "in" for i in range(1, COLUMNS + 1) for j in range(1, ROWS + 1)}
    for u in feedback:
        tops[u] = "fb"
    unit = mim_array(c, mx, my, COLUMNS, ROWS, MIM_SIZE, MIM_GAP, tops, "sum", "vss")

    def centre(i, j):
        x, y = unit[(i, j)]
        return x + MIM_SIZE / 2, y + MIM_SIZE / 2

    # Straps run on met4 along the gaps, where no bottom plate lies under them.
    gap_low = unit[(1, 1)][1] - MIM_GAP / 2
    gap_mid = unit[(1, 2)][1] + MIM_SIZE + MIM_GAP / 2
    gap_high = unit[(1, ROWS)][1] + MIM_SIZE + MIM_GAP / 2
    gap_left = unit[(1, 1)][0] - MIM_GAP / 2
    right_edge = unit[(COLUMNS + 1, 1)][0] + MIM_SIZE
    left_edge = unit[(0, 1)][0]
    fb_trunk, sum_trunk = right_edge + 1.7, right_edge + 2.6
    in_x = left_edge - 1.6

    # input units: the bottom and centre rows down to one strap, the top row up
    # to another, joined left of the array, where in leaves
    for i in range(1, COLUMNS + 1):
        start = 2 if (i, 2) not in feedback else 1
        wire(c, "met4", [centre(i, start), (centre(i, start)[0], gap_low)], 0.6, "in")
        wire(c, "met4", [centre(i, ROWS), (centre(i, ROWS)[0], gap_high)], 0.6, "in")
    wire(c, "met4", [(centre(COLUMNS, 1)[0], gap_low), (gap_left, gap_low), (gap_left, gap_high),
                     (centre(COLUMNS, ROWS)[0], gap_high)], 0.6, "in")
    wire(c, "met4", [(gap_left, gap_high), (in_x, gap_high)], 0.6, "in")
    via(c, in_x, gap_high, "met3", "met4", "in")
    pin(c, "met3", in_x - 0.25, gap_high - 0.25, in_x + 0.25, gap_high + 0.25, "in")

    # feedback units joined across their gap, fb leaves right above the centre row
    (xa, ya), (xb, yb) = centre(*feedback[0]), centre(*feedback[1])
    wire(c, "met4", [(xa, ya), (xb, yb), (xb, gap_mid), (fb_trunk, gap_mid)], 0.6, "fb")
    via(c, fb_trunk, gap_mid, "met3", "met4", "fb")

    # sum leaves on met2 from the bridge right of the feedback pair
    sum_x = unit[feedback[1]][0] + MIM_SIZE + MIM_GAP / 2
    sum_y = unit[feedback[1]][1] + 0.18
    via(c, sum_x, sum_y, "met2", "met3", "sum")
    bus(c, "sum", sum_y, sum_x - 0.2, sum_trunk + 0.2)
    via(c, sum_trunk, sum_y, "met2", "met3", "sum")

    # ================================================================ transistor region
    # The nfet and pfet rows face each other across a channel of met2 buses.
    # Under the nfet row, level 1 holds each row's gate bus, level 2 joins the
    # nbias buses past the pair, and level 3 takes vref_zc to its pin.
    tx = sum_trunk + 1.2
    yn = 13.0                     # nfet diffusion bottom
    yp = yn + 5.3 + 6 * TRACK     # pfet diffusion bottom
    level1, level2, level3 = yn - 0.515, yn - 1.25, yn - 1.85
    channel = {net: yn + 3.95 + TRACK * k for k, net in enumerate(CHANNEL)}
    ring_bottom = yn - 2.6
    ring_vss = ring_bottom + 0.205
    top_bar = yn + FINGER + 0.515

    # ---------------------------------------------------------------- nfet row
    # XMNB, XMNT, the pair XM1 and XM2 in ABBA order between off dummies, XMSINK
    x = tx + 1.5
    mnb = mos_row(c, x, yn, "n", FINGER, 0.5, ["nbias"], ["vss", "nbias"],
                  bars={"nbias": ("bottom", "left")},
                  lines={"nbias": [level1, channel["nbias"]]}, reach={"vss": ring_vss})
    x = mnb.x1 + 1.0
    mnt = mos_row(c, x, yn, "n", FINGER, 0.5, ["nbias"] * 4, ["vss", "tail", "vss", "tail", "vss"],
                  bars={"nbias": ("bottom", "between")},
                  lines={"tail": channel["tail"]}, reach={"vss": ring_vss})
    x = mnt.x1 + 1.0
    pair_gates = ["dummy", "sum", "sum", "vref_zc", "vref_zc", "vref_zc", "vref_zc", "sum", "sum", "dummy"]
    pair_stripes = ["tail", "tail", "d1", "tail", "y", "tail", "y", "tail", "d1", "tail", "tail"]
    pair = mos_row(c, x, yn, "n", FINGER, 0.5, pair_gates, pair_stripes,
                   bars={"sum": ("top", "between"), "vref_zc": ("bottom", "between")},
                   lines={"tail": channel["tail"], "d1": channel["d1"], "y": channel["y"]},
                   dummy=("bottom", "tail"))
    x = pair.x1 + 1.0
    sink_stripes = ["vss" if k % 2 == 0 else "out" for k in range(14)]
    sink = mos_row(c, x, yn, "n", FINGER, 0.5, ["nbias"] * 13, sink_stripes,
                   bars={"nbias": ("bottom", "between")},
                   lines={"out": channel["out"]}, reach={"vss": ring_vss})

    # gate buses
    for row, net in ((mnt, "nbias"), (sink, "nbias"), (pair, "vref_zc")):
        for xg in row.pins[("gate", net)][0]:
            via(c, xg, level1, "met1", "met2", net, along="y")
    for xg in pair.pins[("gate", "sum")][0]:
        via(c, xg, top_bar, "met1", "met2", "sum", along="y")
    left_nbias = mnb.pins[("gate", "nbias")][0][0]
    via(c, left_nbias, level1, "met1", "met2", "nbias", along="y")
    bus(c, "nbias", level1, left_nbias - 0.16, mnt.gate_x[-1] + 0.16)
    right_nbias = sink.x1 + 0.5
    bus(c, "nbias", level1, sink.gate_x[0] - 0.16, right_nbias + 0.15)
    c.box("met2", left_nbias - 0.15, level2 - BUS / 2, left_nbias + 0.15, level1, "nbias")
    c.box("met2", right_nbias - 0.15, level2 - BUS / 2, right_nbias + 0.15, level1, "nbias")
    bus(c, "nbias", level2, left_nbias - 0.15, right_nbias + 0.15)
    jog = pair.x1 + 0.5
    bus(c, "vref_zc", level1, pair.gate_x[3] - 0.16, jog + 0.16)
    via(c, jog, level1, "met1", "met2", "vref_zc", along="y")
    via(c, jog, level3, "met1", "met2", "vref_zc", along="y")
    c.box("met1", jog - 0.13, level3, jog + 0.13, level1, "vref_zc")
    bus(c, "sum", top_bar, sum_trunk - 0.2, pair.pins[("gate", "sum")][0][-1] + 0.16)
    via(c, sum_trunk, top_bar, "met2", "met3", "sum")

    # ---------------------------------------------------------------- pfet row
    # XMPREF and XMPNB, the mirror XM3 and XM4 in ABBA order between dummies, XM5
    bar_low = yp - 0.515
    ring_vdd = yp + 3.305
    x = tx + 1.5
    bias = mos_row(c, x, yp, "p", FINGER, 0.5, ["ib_diff", "ib_diff"], ["ib_diff", "vdd", "nbias"],
                   bars={"ib_diff": ("bottom", "right")},
                   lines={"ib_diff": bar_low, "nbias": channel["nbias"]}, reach={"vdd": ring_vdd})
    via(c, bias.pins[("gate", "ib_diff")][0][0], bar_low, "met1", "met2", "ib_diff", along="y")
    x = bias.x1 + 1.6
    mirror_gates = ["dummy"] + ["d1"] * 8 + ["dummy"]
    mirror_stripes = ["vdd", "vdd", "d1", "vdd", "y", "vdd", "y", "vdd", "d1", "vdd", "vdd"]
    mirror = mos_row(c, x, yp, "p", MIRROR_W, 0.25, mirror_gates, mirror_stripes,
                     bars={"d1": ("top", "left")},
                     lines={"d1": channel["d1"], "y": channel["y"]}, reach={"vdd": ring_vdd},
                     dummy=("bottom", "vdd"))
    (gx,), gy = mirror.pins[("gate", "d1")]
    via(c, gx, channel["d1"], "met1", "met2", "d1", along="y")
    c.box("met1", gx - 0.13, channel["d1"], gx + 0.13, gy, "d1")
    x = mirror.x1 + 1.2
    out_stripes = ["vdd" if k % 2 == 0 else "out" for k in range(10)]
    m5 = mos_row(c, x, yp, "p", FINGER, 0.15, ["y"] * 9, out_stripes,
                 bars={"y": ("top", "right")},
                 lines={"out": channel["out"]}, reach={"vdd": ring_vdd})
    (gx,), gy = m5.pins[("gate", "y")]
    via(c, gx, channel["y"], "met1", "met2", "y", along="y")
    c.box("met1", gx - 0.13, channel["y"], gx + 0.13, gy, "y")

    # ---------------------------------------------------------------- channel
    # y runs between tail and d1, away from out and fb, so the output couples less into it
    links = {net: [] for net in CHANNEL}
    for row in (mnb, mnt, pair, sink, bias, mirror, m5):
        for net, xs in row.pins.items():
            if net in links:
                links[net] += xs
    links["d1"].append(mirror.pins[("gate", "d1")][0][0])
    links["y"].append(m5.pins[("gate", "y")][0][0])

    # ---------------------------------------------------------------- nwell ring
    p_right = m5.x1 + 1.3
    guard_ring(c, tx + 0.3, yp - 1.45, p_right, yp + 3.51, "n", "vdd", bare=("bottom",))

    # ---------------------------------------------------------------- feedback resistor
    # Six segments in series between two dummies on vss, both ends on the left.
    # The substrate rings around the nfet row and the resistor share one side.
    height = (SEGMENTS + 1) * RES_PITCH + RES_W
    ry = ring_bottom - 1.0 - height
    rx = tx + 1.5
    joins = ["vss", "fb"] + ["xrf%d" % k for k in range(1, SEGMENTS)] + ["sum", "vss"]
    heads = []
    for k in range(SEGMENTS + 2):
        if k in (0, SEGMENTS + 1):
            nets = ("vss", "vss")
        elif k % 2:
            nets = (joins[k], joins[k + 1])
        else:
            nets = (joins[k + 1], joins[k])
        heads.append(res_high_po(c, rx, ry + k * RES_PITCH, RES_W, RES_L, nets))
    res_implants(c, rx, ry, rx + RES_L + 4.16, ry + height)
    ring_right = rx + RES_L + 4.16 + 1.0 + 0.41
    guard_ring(c, tx, ring_bottom, ring_right, yn + 3.51, "p", "vss", bare=("top",))
    guard_ring(c, tx, ry - 1.41, ring_right, ring_bottom + 0.41, "p", "vss")

    # serpentine joins, dummy ties, ends to the trunks
    for k in range(1, SEGMENTS):
        side = 1 if k % 2 else 0
        (xa, ya), (xb, yb) = heads[k][side], heads[k + 1][side]
        c.box("met1", xa - 0.2, ya, xb + 0.2, yb, "xrf%d" % k)
    for k, ring_y in ((0, ry - 1.205), (SEGMENTS + 1, ring_vss)):
        for hx, hy in heads[k]:
            c.box("met1", hx - 0.2, min(hy, ring_y), hx + 0.2, max(hy, ring_y), "vss")
    for k, net, trunk in ((1, "fb", fb_trunk), (SEGMENTS, "sum", sum_trunk)):
        hx, hy = heads[k][0]
        via(c, hx, hy, "met1", "met2", net)
        bus(c, net, hy, trunk - 0.2, hx + 0.16)
        via(c, trunk, hy, "met2", "met3", net)
    fb_head, sum_head = heads[1][0][1], heads[SEGMENTS][0][1]
    c.box("met3", fb_trunk - 0.25, fb_head - 0.25, fb_trunk + 0.25, channel["fb"] + 0.25, "fb")
    c.box("met3", sum_trunk - 0.25, sum_head - 0.25, sum_trunk + 0.25, top_bar + 0.25, "sum")
    via(c, fb_trunk, channel["fb"], "met2", "met3", "fb")

    # ---------------------------------------------------------------- Miller capacitor
    ccx, ccy = p_right + 1.5, channel["out"] + 0.35
    xc, yc = mim_unit(c, ccx, ccy, CC_SIZE, "out", "y")
    c.box("met3", ccx + 1.5, channel["y"] - 0.25, ccx + 2.5, ccy, "y")
    via(c, ccx + 2.0, channel["y"], "met2", "met3", "y")
    island = ccx + CC_SIZE + 1.6
    wire(c, "met4", [(xc, yc), (xc, channel["out"]), (island, channel["out"])], 0.6, "out")
    via(c, island, channel["out"], "met2", "met4", "out")
    links["y"].append(ccx + 2.0)
    cell_right = max(ring_right, island + 0.25) + 0.6

    # channel buses, fb and out to the right edge
    links["fb"] += [fb_trunk, cell_right]
    links["out"] += [cell_right]
    for net, xs in links.items():
        bus(c, net, channel[net], min(xs) - 0.16, max(xs) + 0.16)

    # ---------------------------------------------------------------- supplies and pins
    via(c, right_edge + 0.5, ry - 1.205, "met2", "met3", "vss")
    bus(c, "vss", ry - 1.205, right_edge + 0.3, cell_right)
    via(c, tx + 0.205, ry - 1.205, "met1", "met2", "vss")
    via(c, ring_right - 0.205, ry - 1.205, "met1", "met2", "vss")
    via(c, p_right - 0.205, ring_vdd, "met1", "met2", "vdd")
    bus(c, "vdd", ring_vdd, p_right - 0.4, cell_right)
    bus(c, "ib_diff", bar_low, bias.stripe_x[0] - 0.16, cell_right)
    bus(c, "vref_zc", level3, jog - 0.16, cell_right)
    for net, y in (("out", channel["out"]), ("fb", channel["fb"]), ("vref_zc", level3),
                   ("ib_diff", bar_low), ("vdd", ring_vdd), ("vss", ry - 1.205)):
        pin(c, "met2", cell_right - 0.5, y - BUS / 2, cell_right, y + BUS / 2, net)


def main(path):
    c = Canvas("differentiator")
    differentiator(c)
    c.close_gaps()
    shorts = c.shorts()
    for layer, net_a, net_b, where in shorts:
        print(f"short on {layer} between {net_a} and {net_b} at {where}")
    if shorts:
        sys.exit(1)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    c.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/differentiator.gds")
