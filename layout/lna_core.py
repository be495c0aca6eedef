"""lna_core (netlist/lna_core.spice) drawn with klayout.db into build/gds/lna_core.gds.

Run from the project's root: $PYTHON_EXE layout/lna_core.py [out.gds]. Sizes in um.
"""
import sys
from pathlib import Path

import klayout.db as db

LAYER = dict(diff=(65, 20), tap=(65, 44), nsdm=(93, 44), psdm=(94, 20), poly=(66, 20), polyres=(66, 13),
             rpm=(86, 20), npc=(95, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20),
             via=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20))
TEXT = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5))
CUT = dict(licon=(0.17, 0.17), mcon=(0.17, 0.19), via=(0.15, 0.17), via2=(0.2, 0.2))  # size, space

L, SD = 0.15, 0.29      # gate length; a contacted strip, licon.11 on both sides
P = L + SD              # finger pitch 0.44 um, the ad/as of the schematic
L2, W2 = 0.18, 12       # m2's row: gate length and finger width
# m2's gate lines on met1, inner to outer on both sides of its row: vcas first, since group d
# and the replica cascode share it
LINES = ["vcas", "gout1", "gdump1", "gout2", "gdump2", "gout3", "gdump3"]
GW, GP, G0 = 0.36, 0.56, 0.25  # line width and pitch, first line from the diffusion edge
# m2's drain strips are contacted at four points, out's strapped in met3 and vdd's in met2, with
# no li1 or met1 along them: full straps beside s2's put 131 fF from out to s2, which the dump
# side takes to ground in codes 1 to 3, so the tank's tuning moved with the code: codes 2 and 3
# stepped up to 1 dB too far at ss and code 3 0.6 dB too short at ff. The strip's own diffusion
# (120 ohm/sq) joins the points, about 80 ohm a strip in series with a cascode's drain, which
# costs nothing
PADS = 4
# m2's finger pairs about their drain strips, from the row's left end to its centre; the right
# half mirrors it, so that every group and twin has its centroid at the row's centre. lower
# case pairs drain into out and upper case into vdd; x holds one finger of a and one of b, X
# one of each twin, and each sits between pairs of its two groups so that no bar is a lone finger's
HALF = "aAbCaAdBaAcBaxbAXBaAdbaAcCaAbB"
PAIRS = dict(a=("gout1",) * 2, b=("gout2",) * 2, c=("gout3",) * 2, d=("vcas",) * 2, x=("gout1", "gout2"),
             A=("gdump1",) * 2, B=("gdump2",) * 2, C=("gdump3",) * 2, X=("gdump1", "gdump2"))
GAP = 3 * P - 2 * SD - L  # diffusion break that keeps fingers on the 0.44 um grid
DG, DB, WB = 1.8, 2.2, 3.5  # gate band and bus, outward from the diffusion edge
# source and drain buses: met2 + met3 3.5 um wide carry 3.5 x (2.8 + 6.8) = 33.6 mA at the
# kit's average current limits at Tj = 90 C (sky130_fd_sc_hd__nom.tlef: met1 and met2 2.8,
# met3 6.8 mA/um; via 0.29 and via2 0.48 mA a cut), against 5.8 mA settled at the worst
# crossing and a power-up peak of 23.6 mA (ff, -40 C, 1.98 V, 100 ns ramp, make crossings);
# each strip's riser (met2 0.29 um, 0.81 mA) and its two via1 (0.58 mA) carry 23.6 mA / 64
# drain strips = 0.37 mA, so even the peak stays inside the average limits

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("lna_core")


def grid(v):
    return round(v / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(ly.layer(*LAYER[layer])).insert(box)


def cuts(layer, x1, y1, x2, y2):
    """As many contacts as fit in the box, on the grid, centred."""
    size, space = CUT[layer]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    nx, ny = (max(1, int((b - a + space + 1e-6) // (size + space))) for a, b in ((x1, x2), (y1, y2)))
    x0 = x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2
    y0 = y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2
    x0, y0 = (grid(v - 0.0024) if v % 0.005 else v for v in (x0, y0))
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2):
    """met1 to met3 through a met2 pad: via1 0.085 and via2 0.065 inside the pad."""
    rect("m2", x1, y1, x2, y2)
    cuts("via", x1 + 0.065, y1 + 0.085, x2 - 0.065, y2 - 0.085)
    cuts("via2", x1 + 0.04, y1 + 0.065, x2 - 0.04, y2 - 0.065)


def island(x0, nl, n, nr, src, drn, gate, l=L, gates=None):
    """Fingers of one diffusion: nl and nr dummies tied to src, n fingers alternating src and drn.

    drn may be a list, one net for each drain strip, and gates one net for each finger.
    """
    count, pitch = nl + n + nr, l + SD
    drains = drn if isinstance(drn, list) else [drn] * (n // 2 + 1)
    gates = gates or [gate] * n
    strips = [(x0 + SD / 2 + i * pitch, src if i <= nl or i >= nl + n or (i - nl) % 2 == 0 else drains[(i - nl) // 2],
               n > 0 and nl <= i <= nl + n) for i in range(count + 1)]
    fingers = [(x0 + SD + l / 2 + j * pitch, gates[j - nl] if nl <= j < nl + n else src) for j in range(count)]
    return dict(x0=x0, x1=x0 + count * pitch + SD, nl=nl, n=n, nr=nr, src=src, drn=drn, gate=gate, l=l,
                strips=strips, fingers=fingers)


def dummies(x0, count, l=L):
    """Dummy fingers on a diffusion of their own, every terminal on vss.

    Magic gives a device whose gate, drain and source share one net the whole net's junction
    area again, so dummies tied to a signal net's end strip doubled s2's extracted area.
    """
    return island(x0, count, 0, 0, "vss", "vss", "vss", l)


def spaced(x0, parts, l=L):
    """Islands from x0 rightwards, each part (nl, n, nr, src, drn, gate[, gates]) with its dummies
    on islands of their own; neighbouring dummies share one island."""
    islands, pending = [], 0
    for nl, n, nr, src, drn, gate, *gates in parts:
        if pending + nl:
            islands.append(dummies(x0, pending + nl, l))
            x0 = islands[-1]["x1"] + GAP
        islands.append(island(x0, 0, n, 0, src, drn, gate, l, *gates))
        x0 = islands[-1]["x1"] + GAP
        pending = nr
    if pending:
        islands.append(dummies(x0, pending, l))
    return islands


def diffusion(isl, yb, yt, riser, bare=()):
    """An island's diffusion, fingers and contacted strips; riser(x, net) takes each main strip on.

    Main strips on a net in bare get no contact column and no strap: their riser contacts them.
    """
    rect("diff", isl["x0"], yb, isl["x1"], yt)
    for x, net in isl["fingers"]:
        rect("poly", x - isl["l"] / 2, yb - 0.48, x + isl["l"] / 2, yt + 0.48)  # fingers reach both gate bars
    for i, (x, net, main) in enumerate(isl["strips"]):
        if main and net in bare:
            riser(x, net)
            continue
        cuts("licon", x - 0.085, yb + 0.12, x + 0.085, yt - 0.12)
        # dummies and the strip beside them reach the bars in li1: their gate, drain and source are src
        tied = not main or (i == isl["nl"] > 0) or (i == isl["nl"] + isl["n"] and isl["nr"] > 0)
        edge = 0.48 if tied else -0.04
        rect("li", x - 0.085, yb - edge, x + 0.085, yt + edge)
        if not main:
            continue
        cuts("mcon", x - 0.085, yb + 0.1, x + 0.085, yt - 0.1)
        rect("m1", x - 0.145, yb + 0.04, x + 0.145, yt - 0.04)
        riser(x, net)


def bars(isl, band, side, gate):
    """Poly bars on one side, one for each run of fingers on one net; gate(heads, net) contacts a run."""
    segments, start = [], 0
    for j in range(1, len(isl["fingers"]) + 1):
        if j == len(isl["fingers"]) or isl["fingers"][j][1] != isl["fingers"][start][1]:
            segments.append((start, j - 1, isl["fingers"][start][1]))
            start = j
    for a, b, net in segments:
        xa, xb = isl["fingers"][a][0] - isl["l"] / 2, isl["fingers"][b][0] + isl["l"] / 2
        heads = [isl["strips"][k][0] for k in range(a + 1, b + 1)] or [isl["fingers"][a][0]]
        if a == b:  # a lone finger's bar is widened round its own contact
            xa, xb = xa - 0.06, xb + 0.06
        rect("poly", xa, band(0.15, 0.48, side)[0], xb, band(0.15, 0.48, side)[1])
        for x in heads:
            rect("licon", x - 0.085, band(0.23, 0.40, side)[0], x + 0.085, band(0.23, 0.40, side)[1])
        if net == isl["src"]:  # a dummy's bar joins the strips about it in li1
            xs = [isl["strips"][k][0] for k in range(a, b + 2)]
            rect("li", min(xs) - 0.085, band(0.15, 0.48, side)[0], max(xs) + 0.085, band(0.15, 0.48, side)[1])
            continue
        rect("li", heads[0] - 0.085, band(0.15, 0.48, side)[0], heads[-1] + 0.085, band(0.15, 0.48, side)[1])
        gate(heads, net)


def bands(yb, yt):
    return lambda d1, d2, side: (yt + d1, yt + d2) if side > 0 else (yb - d2, yb - d1)


def line_stack(x, y1, y2):
    """A replica strip onto its own met3 line."""
    rect("m2", x - 0.145, y1, x + 0.145, y2)
    cuts("via", x - 0.075, y1 + 0.1, x + 0.075, y2 - 0.1)
    cuts("via2", x - 0.1, y1 + 0.1, x + 0.1, y2 - 0.1)


def row(yb, w, islands, gate, lines, link):
    """A row of fingers: gates strapped on both sides, sources down and drains up to their buses."""
    yt = yb + w
    band = bands(yb, yt)
    first, last = islands[0], islands[-1]
    bus = [i for i in islands if i["gate"] == gate and i["src"] not in lines]
    rect("nsdm", first["x0"] - 0.125, yb - 0.125, last["x1"] + 0.125, yt + 0.125)
    for isl in islands:
        def riser(x, net, isl=isl):
            if net in lines:  # replica devices
                line_stack(x, *lines[net])
            elif net == isl["src"]:  # sources down to the source bus, two via1 at the strip's end
                cuts("via", x - 0.075, yb + 0.125, x + 0.075, yb + 0.595)
                rect("m2", x - 0.145, yb + 0.68, x + 0.145, yb - DB - 0.5)
            else:  # drains up to the drain bus
                cuts("via", x - 0.075, yt - 0.595, x + 0.075, yt - 0.125)
                rect("m2", x - 0.145, yt - 0.68, x + 0.145, yt + DB + 0.5)

        diffusion(isl, yb, yt, riser)
        for side in (1, -1):
            def contact(heads, net, side=side):
                if net == gate:  # the row's gate: mcon row under the gate bus
                    for x in heads:
                        rect("mcon", x - 0.085, band(0.23, 0.40, side)[0], x + 0.085, band(0.23, 0.40, side)[1])
                    rect("m1", heads[0] - 0.145, band(0.17, DG, side)[0], heads[-1] + 0.145, band(0.17, DG, side)[1])
                elif side > 0:  # the replica's gate leaves on top, under the row's gate bus, to its met3 line
                    for x in heads:
                        rect("mcon", x - 0.085, band(0.23, 0.40, side)[0], x + 0.085, band(0.23, 0.40, side)[1])
                    rect("m1", heads[0] - 0.145, band(0.17, 0.49, side)[0], heads[-1] + 0.145, band(0.17, 0.49, side)[1])
                    xm = heads[len(heads) // 2]
                    rect("m2", xm - 0.185, band(0.17, 0.49, side)[0], xm + 0.185, band(0.17, 0.49, side)[1])
                    rect("via", xm - 0.075, band(0.255, 0.405, side)[0], xm + 0.075, band(0.255, 0.405, side)[1])
                    rect("via2", xm - 0.1, band(0.23, 0.43, side)[0], xm + 0.1, band(0.23, 0.43, side)[1])
                    rect("m3", xm - 0.2, lines[net][0], xm + 0.2, band(0.17, 0.515, side)[1])

            bars(isl, band, side, contact)
        if isl in bus:  # gate stacks between the source and drain risers, met1 bus to met3 bus
            for side in (1, -1):
                for x, net, main in isl["strips"]:
                    if main and (net == isl["src"]) == (side > 0):
                        stack(x - 0.14, band(0.9, 1.75, side)[0], x + 0.14, band(0.9, 1.75, side)[1])
    for side in (1, -1):
        rect("npc", first["x0"], band(0.13, 0.50, side)[0], last["x1"], band(0.13, 0.50, side)[1])
        rect("m1", link, band(0.65, DG, side)[0], last["fingers"][-1][0] + 0.3, band(0.65, DG, side)[1])
        if bus:
            rect("m3", link, band(0.85, DG, side)[0], bus[-1]["x1"] + 0.2, band(0.85, DG, side)[1])
            rect("m2", link, band(DB, DB + WB, side)[0], bus[-1]["x1"], band(DB, DB + WB, side)[1])
            rect("m3", link, band(DB, DB + WB, side)[0], bus[-1]["x1"], band(DB, DB + WB, side)[1])
            cuts("via2", link + 0.1, band(DB + 0.1, DB + WB - 0.1, side)[0], bus[-1]["x1"] - 0.1,
                 band(DB + 0.1, DB + WB - 0.1, side)[1])
    # gate link at the row's left end, where the gate port enters
    rect("m1", link, yb - DG, link + 1.2, yt + DG)
    rect("m3", link, yb - DG, link + 1.2, yt + DG)
    stack(link + 0.1, yb - DG + 0.1, link + 1.1, yt + DG - 0.1)
    return yb, yt


def steered_row(yb, main, end, spares, lines, left):
    """M2's row: each finger's bar down li1 to its own gate line on both sides, sources down to
    the s2 bus, drains up to the out bus or under it to the vdd bus.

    Returns the spans of the tap stripes that run under the s2 and out buses.
    """
    yt = yb + W2
    band = bands(yb, yt)
    islands = [main, end] + spares
    xa, xb = min(isl["x0"] for isl in islands), max(isl["x1"] for isl in islands)
    edge = G0 + len(LINES) * GP
    s2_bus, out_bus = (edge + 0.3, edge + 0.3 + WB), (edge + 0.3, edge + 4.3)
    vdd_bus = (out_bus[1] + 0.6, out_bus[1] + 0.6 + WB)

    def line(net, side):
        k = LINES.index(net)
        return band(G0 + k * GP, G0 + k * GP + GW, side)

    # three via1 on each source strip, and four contacts on each drain strip, carry the power-up
    # peak: 32 drain strips of a side share it, 0.74 mA each
    def riser(x, net):
        if net in lines:
            line_stack(x, *lines[net])
        elif net == "s2":
            cuts("via", x - 0.075, yb + 0.125, x + 0.075, yb + 1.1)
            rect("m2", x - 0.145, yb + 1.2, x + 0.145, band(*s2_bus, -1)[0])
        else:
            for k in range(PADS):
                y = yb + (k + 0.5) * W2 / PADS
                rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                rect("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
                rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                rect("m1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
                rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                if net == "out":
                    rect("m2", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
                    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            if net == "out":
                rect("m3", x - 0.17, yb + (0.5 * W2 / PADS) - 0.2, x + 0.17, band(*out_bus, 1)[1])
            else:
                rect("m2", x - 0.145, yb + (0.5 * W2 / PADS) - 0.2, x + 0.145, band(*vdd_bus, 1)[1])

    rect("nsdm", xa - 0.125, yb - 0.125, xb + 0.125, yt + 0.125)
    for isl in islands:
        diffusion(isl, yb, yt, riser, bare=("out", "vdd"))
        for side in (1, -1):
            def contact(heads, net, side=side):
                y1, y2 = line(net, side)
                reach = min(band(0.15, 0.48, side)[0], y1), max(band(0.15, 0.48, side)[1], y2)
                for x in heads:
                    rect("li", x - 0.085, reach[0], x + 0.085, reach[1])
                    rect("mcon", x - 0.085, (y1 + y2) / 2 - 0.085, x + 0.085, (y1 + y2) / 2 + 0.085)

            bars(isl, band, side, contact)
    for side in (1, -1):
        rect("npc", xa, band(0.13, 0.50, side)[0], xb, band(0.13, 0.50, side)[1])
        for net in LINES:
            y1, y2 = line(net, side)
            rect("m1", left, y1, (end if net == "vcas" else main)["x1"], y2)

    # dummies down and up li1 to the tap stripes, under the gate lines
    for isl in spares:
        x = isl["strips"][len(isl["strips"]) // 2][0]
        for side in (1, -1):
            rect("li", x - 0.085, band(0.15, edge + 1.0, side)[0], x + 0.085, band(0.15, edge + 1.0, side)[1])

    # each line's two sides meet in a met2 link at the row's left end, which carries its port
    for k, net in enumerate(LINES):
        x = left + k * 0.55
        rect("m2", x, line(net, -1)[0], x + 0.32, line(net, 1)[1])
        for side in (1, -1):
            y1, y2 = line(net, side)
            rect("via", x + 0.085, (y1 + y2) / 2 - 0.075, x + 0.235, (y1 + y2) / 2 + 0.075)
        label("m2", net, x + 0.16, yb + W2 / 2)

    # buses: s2 in met2 and met3 below, out in met3 above, vdd in met2 and met3 beyond it
    for layer in ("m2", "m3"):
        rect(layer, left, band(*s2_bus, -1)[0], main["x1"], band(*s2_bus, -1)[1])
        rect(layer, left, band(*vdd_bus, 1)[0], main["x1"], band(*vdd_bus, 1)[1])
    rect("m3", left, band(*out_bus, 1)[0], main["x1"], band(*out_bus, 1)[1])
    for y1, y2 in (band(s2_bus[0] + 0.1, s2_bus[1] - 0.1, -1), band(vdd_bus[0] + 0.1, vdd_bus[1] - 0.1, 1)):
        cuts("via2", left + 0.1, y1, main["x1"] - 0.1, y2)
    label("m2", "s2", left + 0.6, band(*s2_bus, -1)[0] + WB / 2)
    label("m3", "out", left + 0.6, band(*out_bus, 1)[0] + 2)
    label("m2", "vdd", left + 0.6, band(*vdd_bus, 1)[0] + WB / 2)
    return band(edge + 0.5, edge + 1.0, -1), band(edge + 0.5, edge + 1.0, 1)


def resistor(px, py):
    """One res_high_po, w = 5.73, l = 0.52, drawn as the kit's Magic generator draws it (heads 2.08 um)."""
    rect("poly", px, py, px + 5.73, py + 4.68)
    rect("polyres", px, py + 2.08, px + 5.73, py + 2.6)
    rect("npc", px - 0.095, py - 0.095, px + 5.825, py + 4.775)
    for y1, y2 in ((py, py + 2.16), (py + 2.52, py + 4.68)):
        rect("li", px, y1, px + 5.73, y2)
    for y1, y2 in ((py + 0.06, py + 2.105), (py + 2.575, py + 4.62)):
        rect("m1", px + 0.02, y1, px + 5.71, y2)
        cuts("mcon", px + 0.08, y1 + 0.06, px + 5.65, y2 - 0.06)
    for k in range(8):  # 0.19 x 2.0 um slots (licon.1c), ending at the body's edge
        x = px + 0.285 + 0.71 * k
        rect("licon", x, py + 0.08, x + 0.19, py + 2.08)
        rect("licon", x, py + 2.6, x + 0.19, py + 4.6)


def ring(x1, y1, x2, y2):
    """The substrate tap ring (vss), 0.5 um of p+ tap round the box."""
    sides = [(x1 - 0.5, y1 - 0.5, x2 + 0.5, y1), (x1 - 0.5, y2, x2 + 0.5, y2 + 0.5),
             (x1 - 0.5, y1, x1, y2), (x2, y1, x2 + 0.5, y2)]
    for k, (a, b, c, d) in enumerate(sides):
        for layer in ("tap", "li", "m1"):
            rect(layer, a, b, c, d)
        rect("psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        inset = (0.1, 0.165) if k < 2 else (0.165, 0.3)
        cuts("licon", a + inset[0], b + inset[1], c - inset[0], d - inset[1])
        cuts("mcon", a + inset[0], b + inset[1], c - inset[0], d - inset[1])


def stripe(x1, y1, x2, y2):
    """A p+ tap stripe in tap and li1 alone, from the ring's side into the block under the buses."""
    for layer in ("tap", "li"):
        rect(layer, x1, y1, x2, y2)
    rect("psdm", x1, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.1, y1 + 0.165, x2 - 0.1, y2 - 0.165)


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(grid(x), grid(y)))))


def build(path):
    m1_row = spaced(1.9, [(2, 32, 1, "s", "d1", "g"), (1, 4, 1, "vrs", "repd", "vrep"),
                          (1, 64, 1, "s", "d1", "g"), (1, 4, 1, "vrs", "repd", "vrep"),
                          (1, 32, 2, "s", "d1", "g")])
    replica = next(isl for isl in m1_row if isl["src"] == "vrs")
    lines1 = dict(vrs=(0.25, 0.85), repd=(1.2, 1.8), vrep=(2.15, 2.75))
    row(0, 3, m1_row, "g", lines1, 0)
    end = m1_row[-1]["x1"]
    xr1, xr2 = end + 0.6, end + 1.6
    yb2 = 3 + DB + WB + 0.6 + G0 + len(LINES) * GP + 0.3 + WB
    gates = [net for pair in HALF for net in PAIRS[pair]]
    gates += [net for pair in reversed(HALF) for net in reversed(PAIRS[pair])]
    drains = ["out" if pair.islower() else "vdd" for pair in HALF + HALF[::-1]]
    m2_spares, m2_main, m2_right = spaced(4.3, [(2, len(gates), 2, "s2", drains, None, gates)], L2)
    repcas_left, repcas, repcas_right = spaced(xr2 + 1.6, [(2, 2, 2, "repd", "vrep", "vcas")], L2)
    spares = [m2_spares, m2_right, repcas_left, repcas_right]
    lines2 = dict(repd=(yb2 + 2.0, yb2 + 2.6), vrep=(yb2 + 3.4, yb2 + 4.0))
    taps = steered_row(yb2, m2_main, repcas, spares, lines2, 0.2)
    # replica lines along M1's row, risers to the replica cascode beside the row's end
    rect("m3", replica["x0"] - 0.2, 1.2, xr2 + 0.6, 1.8)
    rect("m3", replica["x0"] - 0.2, 2.15, xr1 + 0.6, 2.75)
    rect("m3", xr1, 2.15, xr1 + 0.6, yb2 + 4.0)
    rect("m3", xr2, 1.2, xr2 + 0.6, yb2 + 2.6)
    rect("m3", xr1, yb2 + 3.4, repcas["x1"] + 0.2, yb2 + 4.0)
    rect("m3", xr2, yb2 + 2.0, repcas["x1"] + 0.2, yb2 + 2.6)
    # the ls-drop copy beside the replica's end: vrs heads meet on the vrs line, vss heads go to the ring
    rx = [xr2 + 1.6, xr2 + 1.6 + 5.73 + 0.8]
    for px in rx:
        resistor(px, 0.25 - 4.68)
        resistor(px, 0.85)
    rect("rpm", rx[0] - 0.2, 0.25 - 4.68 - 0.2, rx[1] + 5.93, 0.85 + 4.88)
    rect("psdm", rx[0] - 0.2, 0.25 - 4.68 - 0.2, rx[1] + 5.93, 0.85 + 4.88)
    rect("m1", rx[0] + 0.02, 0.19, rx[1] + 5.71, 0.91)
    stack(rx[0] + 0.1, 0.25, rx[1] + 5.63, 0.85)
    rect("m3", replica["x0"] - 0.2, 0.25, rx[1] + 5.73, 0.85)
    box = top.dbbox()
    x1, y1, x2, y2 = box.left - 1, box.bottom - 1, box.right + 1, box.top + 1
    ring(x1, y1, x2, y2)
    # m2's row is 12 um tall inside 4 um of gate lines: stripes along both sides keep all of its
    # diffusion within 15 um of a tap (LU.2)
    for ya, yb in taps:
        stripe(x1, ya, repcas_right["x1"], yb)
    # m1's dummies down li1 to the ring, under the source bus
    for isl in m1_row:
        if isl["src"] == "vss":
            x = isl["strips"][len(isl["strips"]) // 2][0]
            rect("li", x - 0.085, y1 - 0.25, x + 0.085, -0.15)
    rect("m1", rx[0] + 0.02, y1, rx[1] + 5.71, 0.25 - 4.68 + 0.2)
    rect("m1", rx[0] + 0.02, 0.85 + 2.575, x2, 0.85 + 4.62)
    label("m1", "vss", x1 - 0.25, 0)
    label("m1", "g", 0.6, 1.5)
    label("m2", "s", 0.6, -DB - WB / 2)
    label("m2", "d1", 0.6, 3 + DB + WB / 2)
    label("m3", "vrep", xr1 + 0.3, 5)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    ly.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
