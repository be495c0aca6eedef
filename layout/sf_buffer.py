"""sf_buffer (netlist/sf_buffer.spice) drawn with klayout.db into build/gds/sf_buffer.gds.

Run from anywhere: python3 layout/sf_buffer.py (make layout). Sizes in um.
"""
from pathlib import Path

import klayout.db as db

LAYER = dict(diff=(65, 20), tap=(65, 44), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), poly=(66, 20),
             npc=(95, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20),
             via2=(69, 44), m3=(70, 20))
TEXT = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5))
CUT = dict(licon=(0.17, 0.17), mcon=(0.17, 0.19), via=(0.15, 0.17), via2=(0.2, 0.2))  # size, space

SD = 0.29  # contacted strip, licon.11 on both sides
SINK = dict(x=0.0, y=0.0, w=4.0, l=0.5, n=40)  # one lna_bias sink diode per finger
FOLLOWER = dict(x=0.0, y=7.0, w=5.0, l=0.15, n=30)  # its gate band 0.4 um above the out line

# lines for the follower's 2.3 mA at ff_cold (2.2 mA at tt). met1 and met2 carry 2.8 mA/um and
# met3 6.8 mA/um (sky130_fd_sc_hd__nom.tlef, average, Tj = 90 C), via 0.29 and via2 0.48 mA a
# cut: out on 1.2 um of met2 + met3 takes 11.5 mA, vdd on 1.2 um of met1 + met2 6.7 mA and vss
# on 1.3 um of met1 + met2 7.3 mA. Each strip's 0.29 um of met1 or met2 and its two via1 take
# 0.81 and 0.58 mA against at most 0.15 mA. in feeds gates only and stays on the 0.33 um gate band
LINE = 1.2
VSS_LINE = (-1.9, -0.6)
GAP = 0.9  # diffusion edge to a line beyond the gate band

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("sf_buffer")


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
    x0 = grid(x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2 - 0.0024)
    y0 = grid(y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2 - 0.0024)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def line(x1, y1, x2, y2, lower, upper):
    """A line on two metals joined by a via array along it."""
    rect(lower, x1, y1, x2, y2)
    rect(upper, x1, y1, x2, y2)
    cuts("via" if lower == "m1" else "via2", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(grid(x), grid(y)))))


def row(spec, side):
    """One diffusion of n fingers and a dummy at each end, gates contacted on one side only.

    side is +1 for a gate band above the diffusion, -1 below. Returns the strip centres (0 and
    n + 2 are the dummies' outer strips), the gate band's y span and the row's right end.
    """
    x0, y0, w, length, n = spec["x"], spec["y"], spec["w"], spec["l"], spec["n"]
    pitch = length + SD
    x1 = x0 + (n + 2) * pitch + SD
    yt = y0 + w
    rect("diff", x0, y0, x1, yt)
    rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, yt + 0.125)

    def beyond(near, far, towards):
        return (yt + near, yt + far) if towards > 0 else (y0 - far, y0 - near)

    band = beyond(0.15, 0.48, side)
    strips = [x0 + SD / 2 + i * pitch for i in range(n + 3)]
    for x in strips:
        cuts("licon", x - 0.085, y0 + 0.12, x + 0.085, yt - 0.12)
        rect("li", x - 0.085, y0 + 0.04, x + 0.085, yt - 0.04)
        cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, yt - 0.1)
        rect("m1", x - 0.145, y0 + 0.04, x + 0.145, yt - 0.04)

    # gates: the band's side for the fingers, the far side for the dummies, whose heads tie
    # them in li1 to the outer strips about them
    for j in range(n + 2):
        xg = x0 + SD + j * pitch
        xc = xg + length / 2
        dummy = j in (0, n + 1)
        towards = -side if dummy else side
        head = beyond(0.15, 0.48, towards)
        reach = beyond(-w - 0.15, 0.48, towards)
        rect("poly", xg, reach[0], xg + length, reach[1])
        if not dummy and length < 0.27:
            continue  # on the shared bar below
        if length < 0.27:  # a lone short finger is widened round its own contact
            rect("poly", xc - 0.135, head[0], xc + 0.135, head[1])
        cuts("licon", xc - 0.085, head[0] + 0.08, xc + 0.085, head[1] - 0.08)
        rect("npc", xc - 0.185, head[0] - 0.02, xc + 0.185, head[1] + 0.02)
        if dummy:
            left, right = strips[j], strips[j + 1]
            rect("li", left - 0.085, head[0], right + 0.085, head[1])
            for x in (left, right):
                rect("li", x - 0.085, yt - 0.04 if towards > 0 else y0 + 0.04, x + 0.085, head[1] if towards > 0 else head[0])
        else:
            cuts("mcon", xc - 0.085, head[0] + 0.08, xc + 0.085, head[1] - 0.08)

    # short fingers share a poly bar with a contact at every inner strip
    first, last = x0 + SD + pitch, x0 + SD + n * pitch + length
    if length < 0.27:
        rect("poly", first, band[0], last, band[1])
        for x in strips[2:n + 1]:
            cuts("licon", x - 0.085, band[0] + 0.08, x + 0.085, band[1] - 0.08)
            cuts("mcon", x - 0.085, band[0] + 0.08, x + 0.085, band[1] - 0.08)
        rect("npc", first, band[0] - 0.02, last, band[1] + 0.02)
    rect("li", first, band[0], last, band[1])
    rect("m1", first, band[0], last, band[1])
    return strips, band, x1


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


def build(path):
    # sink row at the bottom, its sources straight down in met1 to the vss line on the ring and
    # its gate band on top, so vss needs no via and only the drains rise over the band
    sink_top = SINK["y"] + SINK["w"]
    sink, vbuf_band, sink_end = row(SINK, 1)
    out_bus = (sink_top + GAP, sink_top + GAP + LINE)
    vss_bus = VSS_LINE
    for i, x in enumerate(sink):
        if i % 2 == 0 and 0 < i < SINK["n"] + 2:
            cuts("via", x - 0.075, sink_top - 0.595, x + 0.075, sink_top - 0.125)
            rect("m2", x - 0.145, sink_top - 0.68, x + 0.145, out_bus[0])
        else:
            rect("m1", x - 0.145, vss_bus[0], x + 0.145, sink_top - 0.04)

    # follower row above the out line, left-aligned with the sink so that in leaves at the
    # left end, its gate band facing out (in to out is bootstrapped by the follower) and its
    # drains straight up in met1 to the vdd line
    fy = FOLLOWER["y"]
    follower, in_band, follower_end = row(FOLLOWER, -1)
    vdd_bus = (fy + FOLLOWER["w"] + GAP, fy + FOLLOWER["w"] + GAP + LINE)
    for i, x in enumerate(follower):
        if i % 2 == 0 and 0 < i < FOLLOWER["n"] + 2:
            cuts("via", x - 0.075, fy + 0.125, x + 0.075, fy + 0.595)
            rect("m2", x - 0.145, out_bus[1], x + 0.145, fy + 0.68)
        else:
            rect("m1", x - 0.145, fy + 0.04, x + 0.145, vdd_bus[1])
    rect("lvtn", FOLLOWER["x"] - 0.18, fy - 0.18, follower_end + 0.18, fy + FOLLOWER["w"] + 0.18)

    # out between the rows, where the sink drains and the follower sources meet it from both
    # sides, and vdd over the follower alone
    line(SINK["x"], out_bus[0], sink_end, out_bus[1], "m2", "m3")
    line(FOLLOWER["x"], vdd_bus[0], follower_end, vdd_bus[1], "m1", "m2")

    # in and vbuf pads at the left end of their gate bands, inside the ring
    pad = SINK["x"] - 1.0
    rect("m1", pad, in_band[0], FOLLOWER["x"] + 1.5, in_band[1])
    rect("m1", pad, vbuf_band[0], SINK["x"] + 1.5, vbuf_band[1])

    # ring, with its bottom side widened into the vss line
    x1, y1, x2, y2 = pad - 0.5, vss_bus[0] + 0.5, sink_end + 1.0, vdd_bus[1] + 1.0
    ring(x1, y1, x2, y2)
    line(x1 - 0.5, vss_bus[0], x2 + 0.5, vss_bus[1], "m1", "m2")

    label("m1", "in", pad + 0.2, sum(in_band) / 2)
    label("m1", "vbuf", pad + 0.2, sum(vbuf_band) / 2)
    label("m3", "out", sink_end - 0.6, sum(out_bus) / 2)
    label("m2", "vdd", FOLLOWER["x"] + 0.6, sum(vdd_bus) / 2)
    label("m2", "vss", SINK["x"] + 0.6, sum(vss_bus) / 2)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))


if __name__ == "__main__":
    build(Path(__file__).resolve().parents[1] / "build" / "gds" / "sf_buffer.gds")
