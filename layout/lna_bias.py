"""lna_bias (netlist/lna_bias.spice) drawn with klayout.db into build/gds/lna_bias.gds.

Run from anywhere: python3 layout/lna_bias.py (make layout). Sizes in nm.
"""
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
}

# cut size and spacing, nm
CUTS = {"licon": (170, 170), "mcon": (170, 190), "via1": (150, 170), "via2": (200, 200)}

# mos rows, nm
L_MIRROR = 4000
W_UNIT = 4000
INNER = 280             # contacted strip between two gates, licon.11 on both sides
OUTER = 290             # strip at an island end
CAP = 150               # poly past the diffusion on the far side
ZONE = (250, 420, 500)  # gate licon bottom and top, poly top, over the diffusion top
ROW_PITCH = 4900
STUB = 290
BUS = 400
TRUNK = 600
CLEAR = 600             # devices to a tap ring

# pmos rows from the bottom: R replica, C cascode, B buffer, P diode, each a pair of fingers
# on one drain, and b the odd buffer finger. this order puts R and C on the array's centre
PMOS_ROWS = ["BRRRRRRRB", "bRRRCPRRRR", "RRRRBCRRR", "BRRRRRRRB"]
PAIR_NET = {"R": "vrep", "C": "vcas", "B": "vbuf", "P": "pmos_gate"}
PMOS_BUSES = {"vdd": 550, "vrep": 1500, "vcas": 2450, "vbuf": 3400}
NMOS_BUSES = {"vss": 500, "vcas": 1250, "pmos_gate": 2000, "vbuf": 2750}

# power-down row above the resistor, clear of its rpm keep-out (rpm.3), with its via heights;
# vss, vcas and vbuf are the nmos buses carried on past the cascode diode
PULL_Y = 1900
SWITCH_W = 1100         # a 1 um finger leaves its strips' li 0.165 um from the gate band (li.3)
PULL_BUSES = {"vss": 500, "vcas": 1250, "vrep": 2150, "en_b": 2150, "vbuf": 2750}
EN_Y = 4800             # en and en_b lines, met2, between the nmos row and the n-tap ring
EN_B_Y = 5400

RES_W = 690
RES_L = 45000
RES_HEAD = 2000         # licon slot along the resistor, licon.1c

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_bias")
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


def mos_row(x, y, w, items, implant, buses):
    """items are ("s", net) strips, ("g", net, l) gates and ("gap", width) diffusion breaks.
    returns the strip centres by net, the gate bands and the right end"""
    placed = []
    pos = x
    for index, item in enumerate(items):
        if item[0] == "s":
            neighbours = [items[i][0] for i in (index - 1, index + 1) if 0 <= i < len(items)]
            outer = len(neighbours) < 2 or "gap" in neighbours
            placed.append(["s", item[1], pos, pos + (OUTER if outer else INNER), outer])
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

    # strips: licon column, li, mcon, met1 stub up to a gate band of the same net, via to the bus
    centres = {}
    count = (w - 120 + 170) // 340
    bottom = y + snap((w - count * 340 + 170) // 2)
    column_top = bottom + count * 340 - 170
    for _, net, x1, x2, outer in strips:
        centre = (x1 + x2) // 2
        for i in range(count):
            box("licon", centre - 85, bottom + i * 340, centre + 85, bottom + i * 340 + 170)
        box("li", centre - 85, bottom - 80, centre + 85, column_top + 80)
        cuts("mcon", centre - 85, bottom - 80, centre + 85, column_top + 80)
        stub_top = column_top + 80
        if any(band[0] == net and band[1] <= centre <= band[2] for band in bands):
            stub_top = licon_top + 80
        box("met1", centre - STUB // 2, bottom - 80, centre + STUB // 2, stub_top)
        centres.setdefault(net, []).append(centre)
        if net in buses:
            # an end strip takes its via on the outside, clear of a short gate's other strip
            side = 0 if not outer else -40 if x1 in left_ends else 40
            via1(centre + side, y + buses[net])
    return centres, bands, pos


def pmos_items(code):
    if code.startswith("b"):
        items = [("s", "vbuf"), ("g", "vbuf", L_MIRROR), ("s", "vbuf"), ("g", "pmos_gate", L_MIRROR), ("s", "vdd")]
        code = code[1:]
    else:
        items = [("s", "vdd"), ("g", "vdd", L_MIRROR), ("s", "vdd")]
    for pair in code:
        items += [("g", "pmos_gate", L_MIRROR), ("s", PAIR_NET[pair]), ("g", "pmos_gate", L_MIRROR), ("s", "vdd")]
    return items + [("g", "vdd", L_MIRROR), ("s", "vdd")]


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
    """res_high_po along x from its left poly end, centred on y; returns the two head centres"""
    body = (x + RES_HEAD + 80, x + RES_HEAD + 80 + RES_L)
    end = body[1] + RES_HEAD + 80
    box("poly", x, y - RES_W // 2, end, y + RES_W // 2)
    box("polyres", body[0], y - RES_W // 2, body[1], y + RES_W // 2)
    box("rpm", x - 200, y - 635, end + 200, y + 635)
    box("psdm", x - 110, y - RES_W // 2 - 110, end + 110, y + RES_W // 2 + 110)
    box("npc", x - 95, y - RES_W // 2 - 95, end + 95, y + RES_W // 2 + 95)
    heads = []
    for x1 in (x + 80, body[1]):
        box("licon", x1, y - 95, x1 + RES_HEAD, y + 95)
        box("li", x1 - 80, y - 175, x1 + RES_HEAD + 80, y + 175)
        box("met1", x1 - 80, y - 175, x1 + RES_HEAD + 80, y + 175)
        cuts("mcon", x1, y - 175, x1 + RES_HEAD, y + 175)
        heads.append(x1 + RES_HEAD // 2)
    return heads, end


# nmos row: the reference fold with dummies at its ends, d1 and d2 mirrored about the fold
# unit so the three share a centroid, then the sink gate diode
nmos = [("s", "vss"), ("g", "vss", L_MIRROR), ("s", "vss"), ("g", "iref", L_MIRROR), ("s", "iref"), ("gap", 600),
        ("s", "vss"), ("g", "iref", L_MIRROR), ("s", "pmos_gate"), ("gap", 600),
        ("s", "iref"), ("g", "iref", L_MIRROR), ("s", "vss"), ("g", "vss", L_MIRROR), ("s", "vss"), ("gap", 900),
        ("s", "vss"), ("g", "vbuf", 500), ("s", "vbuf")]
nmos_centres, nmos_bands, nmos_end = mos_row(0, 0, W_UNIT, nmos, "nsdm", NMOS_BUSES)

# cascode gate diode, its source facing the offset resistor beside it
cascode_x = nmos_end + 900
cascode_centres, _, cascode_end = mos_row(cascode_x, 0, 1710, [("s", "vcas"), ("g", "vcas", 150), ("s", "cascode_tail")],
                                         "nsdm", NMOS_BUSES)
res_y = NMOS_BUSES["vss"]
heads, res_end = resistor(cascode_end + 1500, res_y)
tail = cascode_centres["cascode_tail"][0]
box("met1", tail - STUB // 2, res_y - 175, heads[0], res_y + 175)
via1(heads[1], res_y)

# pmos mirror array in the n-well; row b starts one slot early for its odd finger
slot = L_MIRROR + INNER
array_x = slot + 1500
array_y = W_UNIT + 2300
pmos_ends = []
pmos_bands = []
for index, code in enumerate(PMOS_ROWS):
    y = array_y + index * ROW_PITCH
    x = array_x - (slot if code.startswith("b") else 0)
    centres, bands, end = mos_row(x, y, W_UNIT, pmos_items(code), "psdm", PMOS_BUSES)
    pmos_ends.append((x, end, y, centres))
    pmos_bands.append(bands)
array_box = (array_x - slot - 125, array_y - CAP, max(end for _, end, _, _ in pmos_ends) + 125,
             array_y + (len(PMOS_ROWS) - 1) * ROW_PITCH + W_UNIT + ZONE[2])
box("lvtn", array_box[0], array_box[1] - 250, array_box[2], array_box[3])
ntap = ring("n", array_box[0] - CLEAR, array_box[1] - CLEAR, array_box[2] + CLEAR, array_box[3] + CLEAR)
box("nwell", ntap[0] - 180, ntap[1] - 180, ntap[2] + 180, ntap[3] + 180)

# pmos buses, vdd tied to the n-tap ring at both ends
for x, end, y, centres in pmos_ends:
    for net, offset in PMOS_BUSES.items():
        if net in centres:
            left, right = (ntap[0] + 205, ntap[2] - 205) if net == "vdd" else (x, end)
            box("met2", left, y + offset - BUS // 2, right, y + offset + BUS // 2)
            if net == "vdd":
                via1(left, y + offset)
                via1(right, y + offset)


# met3 trunks over the array, on gate centres so that no via2 lands on a via1
trunk_nets = ["pmos_gate", "vcas", "vbuf", "vrep"]
trunk_x = {net: array_x + OUTER + (2 + index) * slot + L_MIRROR // 2 for index, net in enumerate(trunk_nets)}
trunk_top = array_y + (len(PMOS_ROWS) - 1) * ROW_PITCH + W_UNIT + ZONE[2]
for net, tx in trunk_x.items():
    bottom = PULL_BUSES["vrep"] - 300 if net == "vrep" else NMOS_BUSES[net] - 300
    box("met3", tx - TRUNK // 2, bottom, tx + TRUNK // 2, trunk_top)
    if net in NMOS_BUSES:
        via2(tx, NMOS_BUSES[net])
    for x, end, y, centres in pmos_ends:
        if net in PMOS_BUSES and net in centres:
            via2(tx, y + PMOS_BUSES[net])
for x, end, y, centres in pmos_ends:
    zone = y + W_UNIT + (ZONE[0] + ZONE[1]) // 2
    tx = trunk_x["pmos_gate"]
    via1(tx - 450, zone)
    box("met2", tx - 610, zone - 185, tx + 185, zone + 185)
    via2(tx, zone)

# substrate ring around everything, the only tie of vss to the substrate
ptap = ring("p", min(0, ntap[0] - 180) - CLEAR, -CAP - CLEAR, max(res_end + 200, ntap[2] + 180) + CLEAR,
            ntap[3] + 180 + CLEAR)

# nmos buses, vss out to the substrate ring and on to the resistor's far head
for net, offset in NMOS_BUSES.items():
    left, right = (ptap[0] + 205, heads[1] + 160) if net == "vss" else (0, cascode_end)
    box("met2", left, offset - BUS // 2, right, offset + BUS // 2)
via1(ptap[0] + 205, NMOS_BUSES["vss"])

# enable pfets in the empty slot left of the array's bottom row, in its lvtn and well, away
# from the matched fingers; the shared source takes the row's vdd bus
enable_centres, enable_bands, _ = mos_row(array_x - slot, array_y, SWITCH_W,
                                          [("s", "en_b"), ("g", "en", 500), ("s", "vdd"), ("g", "en", 1000),
                                           ("s", "pmos_gate")], "psdm", {"vdd": PMOS_BUSES["vdd"]})
en_b_x = enable_centres["en_b"][0]
gate_x = enable_centres["pmos_gate"][0]
zone = array_y + SWITCH_W + (ZONE[0] + ZONE[1]) // 2
via1(en_b_x, array_y)
box("met2", en_b_x - BUS // 2, EN_B_Y - BUS // 2, en_b_x + BUS // 2, array_y)
via1(gate_x, array_y)
box("met2", gate_x, array_y - 185, gate_x + 450, array_y + 185)
via2(gate_x + 450, array_y)
box("met3", gate_x + 450, array_y - TRUNK // 2, trunk_x["pmos_gate"], array_y + TRUNK // 2)
en_x = enable_bands[0][1] + 250
via1(en_x, zone)
box("met2", en_x, zone - 185, en_x + 450, zone + 185)
via2(en_x + 450, zone)
box("met3", en_x + 450 - TRUNK // 2, EN_Y, en_x + 450 + TRUNK // 2, zone)
via2(en_x + 450, EN_Y)

# wake clamps first, where the vrep and vcas buses already pass on their way to the
# pull-downs, so they need no line of their own; then pull-downs under the vrep trunk and the
# ends of the vcas and vbuf buses, outside the matched array, then the inverter's nmos; one
# island each, so the short gates keep their poly heads apart
clamp = [("s", "vcas"), ("g", "vrep", 150), ("s", "vrep"), ("gap", 600)]
pull = clamp * 4 + [("s", "vrep"), ("g", "en_b", 150), ("s", "vss"), ("gap", 600),
        ("s", "vbuf"), ("g", "en_b", 150), ("s", "vss"), ("gap", 600),
        ("s", "vcas"), ("g", "en_b", 150), ("s", "vss"), ("gap", 600),
        ("s", "en_b"), ("g", "en", 150), ("s", "vss")]
pull_buses = {net: PULL_BUSES[net] - PULL_Y for net in ("vrep", "vbuf", "en_b")}
pull_centres, pull_bands, _ = mos_row(heads[0] + 1300, PULL_Y, SWITCH_W, pull, "nsdm", pull_buses)

# vss and vcas vias below the row, over the resistor, on met1 drops from the strips; each
# via sits on its island's outer side, clear of the other strip's drop
for net, side in (("vss", 40), ("vcas", -40)):
    for centre in pull_centres[net]:
        via1(centre + side, PULL_BUSES[net])
        box("met1", centre - STUB // 2, PULL_BUSES[net], centre + STUB // 2, PULL_Y + SWITCH_W // 2)
for net in ("vcas", "vbuf"):
    box("met2", cascode_end, PULL_BUSES[net] - BUS // 2, pull_centres[net][-1], PULL_BUSES[net] + BUS // 2)
vrep_x = trunk_x["vrep"]
via2(vrep_x, PULL_BUSES["vrep"])
box("met2", vrep_x, PULL_BUSES["vrep"] - BUS // 2, pull_centres["vrep"][-1], PULL_BUSES["vrep"] + BUS // 2)

# en and en_b lines from the enable pfets, dropping to the gate bands and the inverter's drain
pull_zone = PULL_Y + SWITCH_W + (ZONE[0] + ZONE[1]) // 2
en_b_band, en_band = pull_bands[-2:]
drop_x = (en_b_band[1] + en_b_band[2]) // 2
via1(drop_x - 450, pull_zone)
box("met2", drop_x - 450, pull_zone - 185, drop_x, pull_zone + 185)
via2(drop_x, pull_zone)
box("met3", drop_x - TRUNK // 2, pull_zone, drop_x + TRUNK // 2, EN_B_Y)
via2(drop_x, EN_B_Y)
drain_x = pull_centres["en_b"][0] - 450
box("met2", drain_x, PULL_BUSES["en_b"] - 185, pull_centres["en_b"][0], PULL_BUSES["en_b"] + 185)
via2(drain_x, PULL_BUSES["en_b"])
box("met3", drain_x - TRUNK // 2, PULL_BUSES["en_b"], drain_x + TRUNK // 2, EN_B_Y)
via2(drain_x, EN_B_Y)
box("met2", en_b_x - BUS // 2, EN_B_Y - BUS // 2, drain_x + 185, EN_B_Y + BUS // 2)
en_drop = (en_band[1] + en_band[2]) // 2
via1(en_drop, pull_zone)
box("met2", en_drop - BUS // 2, pull_zone, en_drop + BUS // 2, EN_Y)
box("met2", en_x + 450 - 185, EN_Y - BUS // 2, en_drop + BUS // 2, EN_Y + BUS // 2)

# ports
label("met1", "vdd", ntap[0] + 205, (ntap[1] + ntap[3]) // 2)
label("met1", "vss", ptap[0] + 205, (ptap[1] + ptap[3]) // 2)
iref_band = next(band for band in nmos_bands if band[0] == "iref")
label("met1", "iref", (iref_band[1] + iref_band[2]) // 2, W_UNIT + (ZONE[0] + ZONE[1]) // 2)
for net in ("vrep", "vcas", "vbuf", "pmos_gate"):
    label("met3", net, trunk_x[net], trunk_top - 300)
label("met2", "en", en_x + 450, EN_Y)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
layout.write(os.path.join(root, "build", "gds", "lna_bias.gds"))
