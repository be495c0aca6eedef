"""cgm_ref (netlist/cgm_ref.spice) drawn with klayout.db into build/gds/cgm_ref.gds.

Run from anywhere: python3 layout/cgm_ref.py (make layout). Sizes in nm.
"""
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
}

# cut size and spacing, nm
CUTS = {"licon": (170, 170), "mcon": (170, 190), "via1": (150, 170), "via2": (200, 200), "via3": (200, 200)}

# mos rows, nm (the contacted strips and gate zone of layout/lna_bias.py)
INNER = 280             # contacted strip between two gates, licon.11 on both sides
OUTER = 290             # strip at an island end
CAP = 150               # poly past the diffusion on the far side
ZONE = (250, 420, 500)  # gate licon bottom and top, poly top, over the diffusion top
STUB = 290
BUS = 400
TRUNK = 600
CLEAR = 600             # devices to a tap ring
GAP = 600               # diffusion break inside a row

# the matched rows: one finger width for the pair and its cascodes, so that every finger of
# xunit and xwide is the same device; l as in the schematic
L_NMOS = 1000
W_NMOS = 10000
L_PMOS = 8000
W_PMOS = 16000

# resistor: res_high_po of w = 1.41 um, drawn straight with a head at each end
RES_W = 1410
RES_L = 32200
RES_HEAD = 2000         # licon slots along the resistor, licon.1c
RES_SLOTS = (-355, 355)  # two slots across 1.41 um, as Magic cuts them (0.19 um at 0.52 um apart)

# xstart_hold's capm, w along x and l along y as Magic reads them; l fills the height between
# the substrate ring's vias and the start-up tracks
HOLD_W = 36000
HOLD_L = 3600

# heights, nm: the resistor at the bottom, the pair and cascode rows side by side above it, the
# pmos array above both in its n-well
RES_Y = 0
ROW_Y = 2400
PMOS_Y = ROW_Y + 12500
PMOS_PITCH = 18000
ROW_GAP = 2000          # pair to cascode row, room for the ncascode trunk

# met2 lines, at heights over ROW_Y: one line a net across both nmos rows, and run on to the
# right as the tracks of the start-up and power-down devices, whose own nets take the heights
# of wide_source and wide_drain there (those two stop at the rows). ncascode and nbias lie
# between lines that stay still while the supply ramps: charge coupled into ncascode from a
# net that ramps with the supply (pbias, en, vdd) weakens the start-up's pull-up, whose gate
# it is, and holds the start off until a higher supply (about 5 mV a fF at ss_cold)
TRACKS = {"wide_source": 600, "start": 600, "vss": 1300, "ncascode": 2000, "nbias": 2700, "wide_drain": 3400,
          "en_b": 3400, "pbias": 4100, "en": 4800, "vdd": 5500}
ROW_NETS = ["wide_source", "vss", "nbias", "wide_drain", "ncascode", "pbias"]
SMALL_Y = ROW_Y + 6500  # start-up and power-down devices, over their tracks
EXIT = 600              # a gate band's met1 taken past the island's end strip, then down
PMOS_BUSES = {"vdd": 2000, "pbias": 6000, "ncascode": 10000, "iref": 14000}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cgm_ref")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return value // 5 * 5


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    top.shapes(layer[name + "_label"]).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def cuts(name, x1, y1, x2, y2):
    size, space = CUTS[name]
    pitch = size + space
    nx = max(1, (x2 - x1 + space) // pitch)
    ny = max(1, (y2 - y1 + space) // pitch)
    ox = x1 + snap((x2 - x1 - nx * pitch + space) // 2)
    oy = y1 + snap((y2 - y1 - ny * pitch + space) // 2)
    for i in range(nx):
        for j in range(ny):
            box(name, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def via1(x, y):
    box("via1", x - 75, y - 75, x + 75, y + 75)
    box("met1", x - 160, y - 160, x + 160, y + 160)
    box("met2", x - 160, y - 160, x + 160, y + 160)


def via2(x, y):
    box("via2", x - 100, y - 100, x + 100, y + 100)
    box("met2", x - 185, y - 185, x + 185, y + 185)
    box("met3", x - 165, y - 165, x + 165, y + 165)


def bus(y, x1, x2):
    box("met2", x1, y - BUS // 2, x2, y + BUS // 2)


def mos_row(x, y, w, items, implant, buses):
    """items are ("s", net) strips (("s", net, width) for a wider one), ("g", net, l) gates
    and ("gap", width) diffusion breaks.
    Draws the row as layout/lna_bias.py does and returns its strips (net, centre, outward side
    for a via, met1 bottom), its gate bands (net, x1, x2) and its right end"""
    placed = []
    pos = x
    for index, item in enumerate(items):
        if item[0] == "s":
            neighbours = [items[i][0] for i in (index - 1, index + 1) if 0 <= i < len(items)]
            outer = len(neighbours) < 2 or "gap" in neighbours
            width = item[2] if len(item) > 2 else OUTER if outer else INNER
            placed.append(["s", item[1], pos, pos + width, outer])
        elif item[0] == "g":
            placed.append(["g", item[1], pos, pos + item[2]])
        pos += item[1] if item[0] == "gap" else placed[-1][3] - placed[-1][2]
    strips = [part for part in placed if part[0] == "s"]

    # diffusion islands run from one outer strip to the next
    ends = [part for part in strips if part[4]]
    for left, right in zip(ends[::2], ends[1::2]):
        box("diff", left[2], y, right[3], y + w)
    left_ends = {left[2] for left in ends[::2]}
    box(implant, x - 125, y - 125, pos + 125, y + w + 125)

    # gates, contacted above the diffusion; a finger too short for a licon gets a head
    licon_bottom, licon_top, poly_top = (y + w + z for z in ZONE)
    bands = []
    for index, part in enumerate(placed):
        if part[0] != "g":
            continue
        _, net, x1, x2 = part
        box("poly", x1, y - CAP, x2, poly_top)
        if x2 - x1 >= 450:
            head = (x1 + 140, x2 - 140)
        else:
            centre = (x1 + x2) // 2
            box("poly", centre - 185, y + w + 100, centre + 185, poly_top)
            head = (centre - 85, centre + 85)
        cuts("licon", head[0], licon_bottom, head[1], licon_top)
        if bands and bands[-1][0] == net:
            bands[-1][2] = head[1] + 80
        else:
            bands.append([net, head[0] - 80, head[1] + 80])
        # a band reaches over an outer strip of its own net so that the strip's stub joins it
        for side in (index - 1, index + 1):
            strip = placed[side] if 0 <= side < len(placed) else None
            if strip and strip[0] == "s" and strip[4] and strip[1] == net:
                bands[-1][1] = min(bands[-1][1], strip[2])
                bands[-1][2] = max(bands[-1][2], strip[3])
    box("npc", x, licon_bottom - 100, pos, licon_top + 100)
    for net, x1, x2 in bands:
        box("li", x1, licon_bottom - 80, x2, licon_top + 80)
        box("met1", x1, licon_bottom - 80, x2, licon_top + 80)
        cuts("mcon", x1 + 60, licon_bottom, x2 - 60, licon_top)

    # strips: licon column, li, mcon, met1 stub up to a gate band of the same net, via to the
    # bus; the column keeps its li 170 nm under the gate band's (li.3) at any width
    result = []
    count = (w + 10) // 340
    bottom = y + snap((w - count * 340 + 170) // 2)
    column_top = bottom + count * 340 - 170
    for _, net, x1, x2, outer in strips:
        centre = (x1 + x2) // 2
        for i in range(count):
            box("licon", centre - 85, bottom + i * 340, centre + 85, bottom + i * 340 + 170)
        box("li", centre - 85, bottom - 80, centre + 85, column_top + 80)
        cuts("mcon", centre - 85, bottom - 50, centre + 85, column_top + 50)  # met1.4 at the stub's ends
        stub_top = column_top + 80
        if any(band[0] == net and band[1] <= centre <= band[2] for band in bands):
            stub_top = licon_top + 80
        box("met1", centre - STUB // 2, bottom - 80, centre + STUB // 2, stub_top)
        # an end strip takes its via on the outside, clear of a short gate's other strip
        side = 0 if not outer else -40 if x1 in left_ends else 40
        if net in buses:
            via1(centre + side, y + buses[net])
        result.append((net, centre, side, bottom - 80))
    return result, [(net, x1, x2) for net, x1, x2 in bands], pos


def ring(kind, x1, y1, x2, y2):
    """tap ring 410 wide around the box, with li and met1 over it; returns its outer box"""
    outer = (x1 - 410, y1 - 410, x2 + 410, y2 + 410)
    sides = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
             (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)]
    for index, side in enumerate(sides):
        sx1, sy1, sx2, sy2 = side
        for name in ("tap", "li", "met1"):
            box(name, *side)
        box("nsdm" if kind == "n" else "psdm", sx1 - 125, sy1 - 125, sx2 + 125, sy2 + 125)
        inset = (120, 0) if index < 2 else (0, 300)
        for name in ("licon", "mcon"):
            cuts(name, sx1 + inset[0], sy1 + inset[1], sx2 - inset[0], sy2 - inset[1])
    return outer


def resistor(x, y):
    """res_high_po along x from its left poly end, centred on y; returns the two head centres
    and the right end. Straight, so that the extracted l is the drawn body"""
    half = RES_W // 2
    body = (x + RES_HEAD + 80, x + RES_HEAD + 80 + RES_L)
    end = body[1] + RES_HEAD + 80
    box("poly", x, y - half, end, y + half)
    box("polyres", body[0], y - half, body[1], y + half)
    box("rpm", x - 200, y - half - 290, end + 200, y + half + 290)
    box("psdm", x - 110, y - half - 110, end + 110, y + half + 110)
    box("npc", x - 95, y - half - 95, end + 95, y + half + 95)
    heads = []
    for x1 in (x + 80, body[1]):
        for slot in RES_SLOTS:
            box("licon", x1, y + slot - 95, x1 + RES_HEAD, y + slot + 95)
        cover = max(RES_SLOTS) + 95 + 80
        box("li", x1 - 80, y - cover, x1 + RES_HEAD + 80, y + cover)
        box("met1", x1 - 80, y - cover, x1 + RES_HEAD + 80, y + cover)
        cuts("mcon", x1, y - cover, x1 + RES_HEAD, y + cover)
        heads.append(x1 + RES_HEAD // 2)
    return heads, end


def down(strip, track_y):
    """a drain or source strip taken down in met1 to its met2 track; returns the via's x"""
    net, centre, side, bottom = strip
    box("met1", centre - STUB // 2, track_y - 160, centre + STUB // 2, bottom + 200)
    via1(centre + side, track_y)
    return centre + side


def out(band, x, y, w, track_y):
    """a gate band's met1 taken along to x, past the island's end strip, then down to its met2
    track; returns the via's x"""
    net, x1, x2 = band
    licon_bottom, licon_top = y + w + ZONE[0], y + w + ZONE[1]
    box("met1", min(x1, x - STUB // 2), licon_bottom - 80, max(x2, x + STUB // 2), licon_top + 80)
    box("met1", x - STUB // 2, track_y - 160, x + STUB // 2, licon_top + 80)
    via1(x, track_y)
    return x


reach = {}              # x of every via on a met2 line, by net


def touch(net, x):
    reach.setdefault(net, []).append(x)


def row_vias(strips):
    for net, centre, side, bottom in strips:
        if net in TRACKS:
            touch(net, centre + side)


# --- resistor, straight along the bottom under the nmos rows, so that its l is the drawn
# body's (a bend that no PCell drew reads 2 w more); its left head sits under the pair's first
# strip, which is on wide_source and is taken down to it in met1, and its right head drops to
# the substrate ring's bottom side, the vss it returns to
res_x = -80
heads, res_end = resistor(res_x, RES_Y)

# --- the beta multiplier's pair: xunit against xwide, 1:8, one row of 10 um fingers --------
# xwide's sixteen fingers in groups of 4, 8 and 4 with xunit's two fingers between them, one
# each side of the centre and mirrored, so that the two devices share the row's centroid and
# xunit is spread over the row's width; a dummy at each end on xwide's source (gate, source
# and drain on one net), so that no real finger is the row's outermost. xunit's gate band
# reaches its drain strips: the diode


def wide_group(pairs):
    items = []
    for _ in range(pairs):
        items += [("s", "wide_source"), ("g", "nbias", L_NMOS), ("s", "wide_drain"), ("g", "nbias", L_NMOS)]
    return items + [("s", "wide_source")]


pair = ([("s", "wide_source"), ("g", "wide_source", L_NMOS)] + wide_group(2) + [("gap", GAP)]
        + [("s", "vss"), ("g", "nbias", L_NMOS), ("s", "nbias"), ("gap", GAP)]
        + wide_group(4) + [("gap", GAP)]
        + [("s", "nbias"), ("g", "nbias", L_NMOS), ("s", "vss"), ("gap", GAP)]
        + wide_group(2) + [("g", "wide_source", L_NMOS), ("s", "wide_source")])
row_buses = {net: TRACKS[net] for net in ROW_NETS}
pair_strips, _, pair_end = mos_row(0, ROW_Y, W_NMOS, pair, "nsdm", row_buses)
row_vias(pair_strips)
first = pair_strips[0]
box("met1", first[1] - STUB // 2, RES_Y, first[1] + STUB // 2, first[3] + 200)

# --- the cascodes: lvt, in line with the pair so that nbias and wide_drain run straight on ----
# xwide_cascode's two fingers in the middle between xunit_cascode's two pairs, a dummy on nbias
# at each end; the gate band reaches xunit_cascode's drains: the diode
cascode = ([("s", "nbias"), ("g", "nbias", L_NMOS), ("s", "nbias"), ("g", "ncascode", L_NMOS), ("s", "ncascode"),
            ("g", "ncascode", L_NMOS), ("s", "nbias"), ("gap", GAP),
            ("s", "wide_drain"), ("g", "ncascode", L_NMOS), ("s", "pbias"), ("g", "ncascode", L_NMOS),
            ("s", "wide_drain"), ("gap", GAP),
            ("s", "nbias"), ("g", "ncascode", L_NMOS), ("s", "ncascode"), ("g", "ncascode", L_NMOS), ("s", "nbias"),
            ("g", "nbias", L_NMOS), ("s", "nbias")])
cascode_x = pair_end + ROW_GAP
cascode_strips, _, cascode_end = mos_row(cascode_x, ROW_Y, W_NMOS, cascode, "nsdm", row_buses)
row_vias(cascode_strips)
box("lvtn", cascode_x - 125, ROW_Y - 400, cascode_end + 125, ROW_Y + W_NMOS + ZONE[2])

# --- the pmos mirrors: xpdiode (A), xpmirror (B) and xpout (C), 16 um fingers in pairs on one
# drain; rows BCCA over ACCB, so the three share the array's centroid (A and B cross-coupled
# at the ends, C's four pairs in the middle), a dummy on vdd at each row's end. xpdiode's gate
# band reaches its drain strips: the diode. B at the row ends keeps ncascode's wiring off the
# pbias gates: it climbs outside the rows at each end and crosses one gate to a B pair
PMOS_ROWS = ["BCCA", "ACCB"]
PAIR_NET = {"A": "pbias", "B": "ncascode", "C": "iref"}


def pmos_items(code):
    items = [("s", "vdd"), ("g", "vdd", L_PMOS)]
    for pair_code in code:
        items += [("s", "vdd"), ("g", "pbias", L_PMOS), ("s", PAIR_NET[pair_code]), ("g", "pbias", L_PMOS)]
    return items + [("s", "vdd"), ("g", "vdd", L_PMOS), ("s", "vdd")]


pmos_rows = []
for index, code in enumerate(PMOS_ROWS):
    y = PMOS_Y + index * PMOS_PITCH
    strips, _, pmos_end = mos_row(0, y, W_PMOS, pmos_items(code), "psdm", PMOS_BUSES)
    pmos_rows.append((y, strips))
    box("lvtn", -125, y - 400, pmos_end + 125, y + W_PMOS + ZONE[2])
array_box = (-125, PMOS_Y - CAP, pmos_end + 125, PMOS_Y + PMOS_PITCH + W_PMOS + ZONE[2])
ntap = ring("n", array_box[0] - CLEAR, array_box[1] - CLEAR, array_box[2] + CLEAR, array_box[3] + CLEAR)
box("nwell", ntap[0] - 180, ntap[1] - 180, ntap[2] + 180, ntap[3] + 180)

# an n-tap stripe across the array between its rows, joined to the ring's sides, so that no
# pmos diffusion lies 15 um or more from a tap (LU.3)
stripe = (ntap[0] + 410, PMOS_Y + W_PMOS + 900, ntap[2] - 410, PMOS_Y + W_PMOS + 1310)
for name in ("tap", "li", "met1"):
    box(name, *stripe)
box("nsdm", stripe[0], stripe[1] - 125, stripe[2], stripe[3] + 125)
for name in ("licon", "mcon"):
    cuts(name, stripe[0] + 120, stripe[1], stripe[2] - 120, stripe[3])

# ncascode and pbias climb to the array on met3 trunks, each via2 on the array's buses where
# no via1 is. pbias's rises right of the cascode row, over the middle of a gate. ncascode's two
# rise outside the n-well on either side, clear of the n-tap ring and of the pmos sources, from
# its line under the nmos rows run out to both sides (see TRACKS)
pmos_strip_x = [strip[1] for strip in pmos_rows[0][1]]
nc_x = (ntap[0] - 180 - CLEAR, ntap[2] + 180 + CLEAR)
trunk_x = {"pbias": cascode_end + 1000}
assert abs(trunk_x["pbias"] - min(pmos_strip_x, key=lambda x: abs(x - trunk_x["pbias"]))) > 1500
x = trunk_x["pbias"]
box("met3", x - TRUNK // 2, ROW_Y + TRACKS["pbias"] - TRUNK // 2, x + TRUNK // 2,
    pmos_rows[-1][0] + PMOS_BUSES["pbias"] + TRUNK // 2)
via2(x, ROW_Y + TRACKS["pbias"])
touch("pbias", x)
for y, strips in pmos_rows:
    via2(x, y + PMOS_BUSES["pbias"])
for index, x in enumerate(nc_x):
    top_y = pmos_rows[index][0] + PMOS_BUSES["ncascode"]
    box("met3", x - 150, ROW_Y + TRACKS["ncascode"] - 165, x + 150, top_y + 165)
    via2(x, ROW_Y + TRACKS["ncascode"])
    via2(x, top_y)
    touch("ncascode", x)

# pmos buses: vdd to the n-tap ring at both ends, the others across the row and to the trunks
iref_x = pmos_strip_x[len(pmos_strip_x) // 2]  # over the middle source strip, between the C pairs
for y, strips in pmos_rows:
    for net, offset in PMOS_BUSES.items():
        if net == "vdd":
            left, right = ntap[0] + 205, ntap[2] - 205
            via1(left, y + offset)
            via1(right, y + offset)
        else:
            xs = [strip[1] for strip in strips if strip[0] == net] + ([trunk_x[net]] if net in trunk_x else [])
            xs += [iref_x] if net == "iref" else []
            xs += [min(nc_x, key=lambda x: abs(x - xs[0]))] if net == "ncascode" else []
            left, right = min(xs) - 185, max(xs) + 185
        bus(y + offset, left, right)

# iref: a met3 trunk joins both rows' buses; the port's label
box("met3", iref_x - TRUNK // 2, pmos_rows[0][0] + PMOS_BUSES["iref"] - TRUNK // 2,
    iref_x + TRUNK // 2, pmos_rows[1][0] + PMOS_BUSES["iref"] + TRUNK // 2)
for y, strips in pmos_rows:
    via2(iref_x, y + PMOS_BUSES["iref"])

# --- start-up and power-down: single islands right of the cascode row, outside the matched
# rows. Drains and sources go down in met1 to their tracks, and each gate band is taken past
# its island's end strip and down beside it, so every pin meets its net on one met2 line. The
# pfets sit in an arm of the array's n-well, which its n-tap ring ties


def small(x, w, items, implant, exits):
    strips, bands, end = mos_row(x, SMALL_Y, w, items, implant, {})
    for strip in strips:
        if strip[0] in TRACKS:
            touch(strip[0], down(strip, ROW_Y + TRACKS[strip[0]]))
    for band, side in zip(bands, exits):
        edge = strips[0][1] - EXIT if side < 0 else strips[-1][1] + EXIT
        touch(band[0], out(band, edge, SMALL_Y, w, ROW_Y + TRACKS[band[0]]))
    return end + EXIT + 1000


x = cascode_end + 2500
# xstart_sense in two fingers of 2.5 um on one drain, so that the row, over its ten tracks,
# stays under the array's n-well
x = small(x, 2500, [("s", "vss"), ("g", "nbias", 1000), ("s", "start"), ("g", "nbias", 1000), ("s", "vss")],
          "nsdm", [1])
x = small(x, 420, [("s", "vss"), ("g", "start", 2000), ("s", "pbias")], "nsdm", [1])       # xstart_inject
x = small(x, 420, [("s", "vss"), ("g", "en_b", 150), ("s", "start")], "nsdm", [1])        # xoff_start
x = small(x, 1000, [("s", "vss"), ("g", "en_b", 150), ("s", "nbias")], "nsdm", [1])       # xoff_nbias
x = small(x, 420, [("s", "vss"), ("g", "en", 150), ("s", "en_b")], "nsdm", [1])           # xenable_n
well_x = x
x += 1000 + EXIT
# xstart_pullup and xstart_enable on one diffusion, start_supply between them on a strip of
# 0.4 um that keeps the short gate's poly head 0.29 um from the long gate (poly.2), then the
# enable inverter's pfet and the pbias pull-up
x = small(x, 420, [("s", "start"), ("g", "ncascode", 8000), ("s", "start_supply", 400), ("g", "en_b", 150),
                   ("s", "vdd")], "psdm", [-1, 1])
x = small(x, 840, [("s", "en_b"), ("g", "en", 150), ("s", "vdd")], "psdm", [1])
x = small(x, 1000, [("s", "pbias"), ("g", "en", 150), ("s", "vdd")], "psdm", [1])
# the pfets' sources reach the n-tap ring through their track and a met1 strap
strap_x = x - 500
box("met1", strap_x - STUB // 2, ROW_Y + TRACKS["vdd"] - 160, strap_x + STUB // 2, ntap[1] + 205)
via1(strap_x, ROW_Y + TRACKS["vdd"])
touch("vdd", strap_x)
box("nwell", well_x, SMALL_Y - 305, strap_x + 500, ntap[1])
small_end = strap_x + 500

# --- met2 lines --------------------------------------------------------------------------------
for net, xs in reach.items():
    if net != "vss":
        bus(ROW_Y + TRACKS[net], min(xs) - 185, max(xs) + 185)

# --- substrate ring around everything, the only tie of vss to the substrate -------------------
ptap = ring("p", nc_x[0] - 150 - CLEAR, RES_Y - RES_W // 2 - 290 - CLEAR,
            max(nc_x[1] + 150, small_end, res_end + 200) + CLEAR, ntap[3] + 180 + CLEAR)
vss_y = ROW_Y + TRACKS["vss"]
bus(vss_y, ptap[0] + 205, ptap[2] - 205)
via1(ptap[0] + 205, vss_y)
via1(ptap[2] - 205, vss_y)
box("met1", heads[1] - 500, ptap[1] + 205, heads[1] + 500, RES_Y)

# --- xstart_hold, ncascode to vss -------------------------------------------------------------
# right of the resistor and under the start-up tracks, where the only wiring below is the
# substrate ring. ncascode is the met4 top plate and vss the met3 bottom plate, which screens
# the top plate from everything under it, so the capacitor couples ncascode to vss alone. The
# met4 lead climbs beside the n-well to ncascode's right trunk, right of where the pbias, en and
# vdd tracks end, so it crosses only the vss and ncascode tracks
hold_top = ROW_Y - 200
hold = (nc_x[1] + 250 - HOLD_W, hold_top - HOLD_L, nc_x[1] + 250, hold_top)
box("capm", *hold)
box("met4", *hold)
cuts("via3", hold[0] + 140, hold[1] + 140, hold[2] - 140, hold[3] - 140)

# bottom plate down to the ring's bottom side
ring_y = ptap[1] + 205
box("met3", hold[0] - 140, ring_y - 165, hold[2] + 140, hold[3] + 140)
for x in range(hold[0] + 500, hold[2] - 1000, 3000):
    via1(x, ring_y)
    via2(x + 500, ring_y)
    box("met2", x - 160, ring_y - 185, x + 685, ring_y + 185)

# top plate lead to ncascode's trunk
lead_y = ROW_Y + TRACKS["ncascode"] + 800
box("met3", nc_x[1] - 200, lead_y - 200, nc_x[1] + 200, lead_y + 200)
box("via3", nc_x[1] - 100, lead_y - 100, nc_x[1] + 100, lead_y + 100)
box("met4", nc_x[1] - 250, hold[3] - 500, nc_x[1] + 250, lead_y + 200)

# --- ports -------------------------------------------------------------------------------------
label("met1", "vdd", ntap[0] + 205, (ntap[1] + ntap[3]) // 2)
label("met1", "vss", ptap[0] + 205, (ptap[1] + ptap[3]) // 2)
label("met3", "iref", iref_x, pmos_rows[0][0] + PMOS_BUSES["iref"])
label("met2", "en", max(reach["en"]), ROW_Y + TRACKS["en"])

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
layout.write(os.path.join(root, "build", "gds", "cgm_ref.gds"))
