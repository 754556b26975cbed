# ------------------------------------------------------------------------------
# wesplit_core.py
# Drawn core of the balun, both stages
# ------------------------------------------------------------------------------
# Coordinates are in um. The pair's axis is x = 0, and each block of the
# right half is drawn through a Side, so that the left half is its mirror.

import os
import re

import klayout.db as db

# ==============================================================================
# Device sizes
# ==============================================================================
# Equal to spice/wesplit_stage1.spice and spice/wesplit_stage2.spice

PAIR_W          = 192.0     # M1, M2
PAIR_L          = 0.15
PAIR_NF         = 48
LOAD_W          = 5.73      # RL1, RL2, each segment
LOAD_L          = {"A": 5.35,   # RL1 at d_n
                   "B": 5.77,   # RL2 at d_p
                   "X": 5.77}   # dummies
LOAD_SEGMENTS   = 4
TAIL_W          = 300.0     # Mt
TAIL_L          = 1.0
TAIL_NF         = 60
BLOCK_SIDE      = 30.0      # C_blk, each unit
BLOCK_UNITS     = 2
FOLLOWER_W      = 64.0      # Mf1, Mf2
FOLLOWER_L      = 0.15
FOLLOWER_NF     = 8
SINK_W          = 150.0     # Ms1, Ms2
SINK_L          = 1.0
SINK_NF         = 30
TRIM_W          = 8.0       # C_drn across, bottom plate on vdd_drn
TRIM_L          = 22.0    # C_drn along the axis
TUNE_SIDE       = 3.85      # C_tune, tail to vss
COUPLING_SIDE   = 22.3      # Cc1, Cc2

# ==============================================================================
# Arrangement
# ==============================================================================

PAIR_DUMMIES    = 2         # dummy poly fingers at each end of the pair
DUMMY_GAP       = 0.10      # pair diffusion to the first dummy finger
LOAD_DUMMIES    = 1         # dummy strips at each end of the loads
STRAPS          = (6.0, 14.0)   # tail straps, each side of the axis
STRAP_W         = 0.8

OUTPUT          = "build/gds/wesplit_core.gds"
CELL            = "wesplit_core"

# ==============================================================================
# Layers and rules
# ==============================================================================

LAYER = {
    "diff":    (65, 20),  "tap":   (65, 44),  "poly":  (66, 20),
    "licon":   (66, 44),  "prec":  (66, 13),  "li":    (67, 20),
    "mcon":    (67, 44),  "met1":  (68, 20),  "via1":  (68, 44),
    "met2":    (69, 20),  "via2":  (69, 44),  "met3":  (70, 20),
    "via3":    (70, 44),  "met4":  (71, 20),  "nsdm":  (93, 44),
    "psdm":    (94, 20),  "npc":   (95, 20),  "rpm":   (86, 20),
    "lvtn":    (125, 44), "capm":  (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["li", "met1", "met2", "met3", "met4"]
# cut between METALS[i] and METALS[i + 1]: layer, size, space, margin
CUTS = [("mcon", 0.17, 0.19, 0.06), ("via1", 0.15, 0.17, 0.09),
        ("via2", 0.20, 0.20, 0.09), ("via3", 0.20, 0.20, 0.09)]

CONTACT         = 0.17      # licon and mcon
CONTACT_SPACE   = 0.17
MCON_SPACE      = 0.19
SD_W            = 0.28      # contacted source or drain, licon to gate 0.055
STRIP_W         = 0.26      # met1 over a source or drain column
ENDCAP          = 0.13
BAR_GAP         = 0.20      # diffusion edge to gate bar
BAR_H           = 0.33
TAP_W           = 0.50
TAP_GAP         = 0.80      # device diffusion to ring
IMPLANT         = 0.125
LVT_ENCLOSURE   = 0.18
NPC_ENCLOSURE   = 0.10

RES_HEAD        = 2.08      # poly beyond the body marker
RES_CUT_FROM    = 1.81      # body marker to the contact row
RES_CUT         = (2.0, 0.19)
RES_CUT_SPACE   = 0.35
RES_GAP         = 0.60
RES_RING_GAP    = 1.00
LOAD_LIFT       = 1.20      # keeps the lower load lane off the ring below

MIM_SURROUND    = 0.20      # metal3 around capm
MIM_CUT_INSET   = 0.26      # capm edge to via3
MIM_SPACE       = 1.20      # between bottom plates
MIM_CLEAR       = 1.50      # capm to any other metal3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
index = {name: layout.layer(*number) for name, number in LAYER.items()}


def grid(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(index[layer]).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))


def label(net, layer, x, y):
    target = layout.layer(*TEXT[layer])
    top.shapes(target).insert(db.Text(net, db.Trans(db.Vector(grid(x), grid(y)))))


def count(length, size, space):
    return max(0, int((length + space + 1e-9) // (size + space)))


def cuts(layer, x1, y1, x2, y2, size, space, margin=0.0):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    margin_x, margin_y = margin if isinstance(margin, tuple) else (margin, margin)
    nx = count(x2 - x1 - 2 * margin_x, size, space)
    ny = count(y2 - y1 - 2 * margin_y, size, space)
    assert nx and ny, f"no room for {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}"
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def grid_cuts(layer, x1, y1, x2, y2, size, pitch):
    # centred across the band, on a pitch fixed to the origin along it, so
    # that overlapping rings agree
    along_x = x2 - x1 > y2 - y1
    low, high = (x1, x2) if along_x else (y1, y2)
    centre = (y1 + y2) / 2 if along_x else (x1 + x2) / 2
    for i in range(int(low // pitch) - 1, int(high // pitch) + 2):
        position = i * pitch
        if position - size / 2 >= low - 1e-9 and position + size / 2 <= high + 1e-9:
            x, y = (position, centre) if along_x else (centre, position)
            rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x1, y1, x2, y2, bottom, upper):
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        layer, size, space, margin = CUTS[level]
        cuts(layer, x1, y1, x2, y2, size, space, margin)


class Side:
    """Maps the right half's x onto either half."""

    def __init__(self, sign):
        self.sign = sign

    def x(self, value):
        return self.sign * value

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, self.x(x1), y1, self.x(x2), y2)

    def stack(self, x1, y1, x2, y2, bottom, upper):
        left, right = sorted((self.x(x1), self.x(x2)))
        stack(left, y1, right, y2, bottom, upper)


RIGHT, LEFT = Side(1), Side(-1)

# ==============================================================================
# Primitives
# ==============================================================================


def mos(x0, y0, width, length, nets, poly_y, lvt=False, reach=None):
    """Row of fingers with contacted columns; returns column centres.

    reach limits the met1 of a net's columns to a band, leaving li to carry
    the rest of the column.
    """
    reach = reach or {}
    fingers = len(nets) - 1
    x1 = x0 + len(nets) * SD_W + fingers * length
    rect("diff", x0, y0, x1, y0 + width)
    rect("nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + width + IMPLANT)
    if lvt:
        rect("lvtn", x0 - LVT_ENCLOSURE, y0 - LVT_ENCLOSURE,
             x1 + LVT_ENCLOSURE, y0 + width + LVT_ENCLOSURE)
    centres = []
    for column in range(len(nets)):
        left = x0 + column * (SD_W + length)
        centre = left + SD_W / 2
        centres.append(centre)
        if column < fingers:
            rect("poly", left + SD_W, poly_y[0], left + SD_W + length, poly_y[1])
        half = CONTACT / 2
        licon_rows = count(width - 0.12, CONTACT, CONTACT_SPACE)
        span = licon_rows * (CONTACT + CONTACT_SPACE) - CONTACT_SPACE
        bottom = y0 + (width - span) / 2
        cuts("licon", centre - half, bottom, centre + half, bottom + span, CONTACT, CONTACT_SPACE)
        rect("li", centre - half, bottom - 0.08, centre + half, bottom + span + 0.08)
        low, high = reach.get(nets[column], (bottom - 0.08, bottom + span + 0.08))
        mcon_rows = count(high - low, CONTACT, MCON_SPACE)
        mspan = mcon_rows * (CONTACT + MCON_SPACE) - MCON_SPACE
        mbottom = (low + high - mspan) / 2
        cuts("mcon", centre - half, mbottom, centre + half, mbottom + mspan, CONTACT, MCON_SPACE)
        rect("met1", centre - STRIP_W / 2, mbottom - 0.06, centre + STRIP_W / 2, mbottom + mspan + 0.06)
    return centres


def buses(centres, nets, lanes):
    """Met2 lanes across a row, each with via1 on its own columns."""
    for net, y1, y2 in lanes:
        rect("met2", centres[0] - STRIP_W / 2, y1, centres[-1] + STRIP_W / 2, y2)
        for centre, column_net in zip(centres, nets):
            if column_net == net:
                cuts("via1", centre - STRIP_W / 2, y1, centre + STRIP_W / 2, y2, 0.15, 0.17, (0.055, 0.09))


def gate_bar(x1, x2, y1, y2, bus_x1, bus_x2, bus_y1, bus_y2):
    """Poly bar over finger ends, contacted along its length to a met1 bus."""
    rect("poly", x1, y1, x2, y2)
    cy = (y1 + y2) / 2
    half = CONTACT / 2
    cuts("licon", x1 + 0.09, cy - half, x2 - 0.09, cy + half, CONTACT, CONTACT_SPACE)
    rect("npc", x1 - NPC_ENCLOSURE, cy - half - NPC_ENCLOSURE, x2 + NPC_ENCLOSURE, cy + half + NPC_ENCLOSURE)
    rect("li", x1, cy - half, x2, cy + half)
    cuts("mcon", x1 + 0.08, cy - half, x2 - 0.08, cy + half, CONTACT, MCON_SPACE)
    rect("met1", bus_x1, bus_y1, bus_x2, bus_y2)


def ring(x1, y1, x2, y2):
    """Substrate tie: p+ tap, licon, li, mcon and met1 around a block."""
    sides = [(x1, y1, x2, y1 + TAP_W), (x1, y2 - TAP_W, x2, y2),
             (x1, y1, x1 + TAP_W, y2), (x2 - TAP_W, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        rect("tap", sx1, sy1, sx2, sy2)
        rect("psdm", sx1 - IMPLANT, sy1 - IMPLANT, sx2 + IMPLANT, sy2 + IMPLANT)
        rect("li", sx1, sy1, sx2, sy2)
        rect("met1", sx1, sy1, sx2, sy2)
    inner = TAP_W + 0.12
    for sx1, sy1, sx2, sy2 in sides[:2]:
        grid_cuts("licon", sx1 + 0.12, sy1, sx2 - 0.12, sy2, CONTACT, 0.34)
        grid_cuts("mcon", sx1 + 0.06, sy1, sx2 - 0.06, sy2, CONTACT, 0.36)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        grid_cuts("licon", sx1, sy1 + inner, sx2, sy2 - inner, CONTACT, 0.34)
        grid_cuts("mcon", sx1, sy1 + inner, sx2, sy2 - inner, CONTACT, 0.36)


def res_strip(xc, yc, length):
    """One res_high_po strip: body marker l long, a contact row in each head."""
    half = LOAD_W / 2
    body = length / 2
    rect("poly", xc - half, yc - body - RES_HEAD, xc + half, yc + body + RES_HEAD)
    rect("prec", xc - half, yc - body, xc + half, yc + body)
    heads = []
    for sign in (1, -1):
        near = yc + sign * (body + RES_CUT_FROM)
        far = near + sign * RES_CUT[1]
        cut_x = RES_CUT[0] + RES_CUT_SPACE / 2
        for left in (xc - cut_x, xc + RES_CUT_SPACE / 2):
            rect("licon", left, near, left + RES_CUT[0], far)
        rect("li", xc - cut_x - 0.08, near - sign * 0.08, xc + cut_x + 0.08, far + sign * 0.08)
        heads.append((near + far) / 2)
    return heads


def head_metal(xc, y, reach):
    """Mcon row on a head and a met1 stub running to y = reach."""
    span = RES_CUT[0] * 2 + RES_CUT_SPACE
    cuts("mcon", xc - span / 2, y - CONTACT / 2, xc + span / 2, y + CONTACT / 2, CONTACT, MCON_SPACE)
    rect("met1", xc - span / 2 - 0.03, y - CONTACT / 2 - 0.06, xc + span / 2 + 0.03, y + CONTACT / 2 + 0.06)
    rect("met1", xc - 0.6, y, xc + 0.6, reach)


def mim(x1, y1, width, height=None):
    """cap_mim_m3_1 unit: capm with a via3 field under its met4 top plate."""
    x2, y2 = x1 + width, y1 + (height or width)
    rect("capm", x1, y1, x2, y2)
    cuts("via3", x1 + MIM_CUT_INSET, y1 + MIM_CUT_INSET, x2 - MIM_CUT_INSET, y2 - MIM_CUT_INSET, 0.2, 0.2)
    inset = MIM_SURROUND - 0.005
    rect("met4", x1 + inset, y1 + inset, x2 - inset, y2 - inset)


# ==============================================================================
# Gate resistance of the pair
# ==============================================================================


def kit_parameter(name):
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                        "rescap", "res_typical__cap_typical.spice")
    with open(path) as deck:
        match = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", deck.read(), re.MULTILINE)
    return float(match.group(1))


def gate_resistance(sheet, contact, finger_w, length, fingers, contacts):
    """Fingers fed at both ends, plus their poly contacts in parallel."""
    return sheet * finger_w / (12 * length * fingers) + contact / contacts


# ==============================================================================
# Pair M1 (A) and M2 (B)
# ==============================================================================

finger_w = PAIR_W / PAIR_NF
units = list("ABBA" * (PAIR_NF // 4))
drain = {"A": "d_n", "B": "d_p"}
pair_nets = ["tail"]
for unit in units:
    pair_nets += [drain[unit], "tail"]
pair_half = (len(pair_nets) * SD_W + (len(pair_nets) - 1) * PAIR_L) / 2
bar_far = BAR_GAP + 0.67
pair_cols = mos(-pair_half, 0, finger_w, PAIR_L, pair_nets, (-bar_far, finger_w + bar_far))

lane_h = (finger_w - 1.0) / 3
pair_lanes = [("d_p", 0.25, 0.25 + lane_h), ("tail", 0.5 + lane_h, 0.5 + 2 * lane_h),
              ("d_n", 0.75 + 2 * lane_h, 0.75 + 3 * lane_h)]
buses(pair_cols, pair_nets, pair_lanes[1:2])
for net, y1, y2 in (pair_lanes[0], pair_lanes[2]):
    for centre, column_net in zip(pair_cols, pair_nets):
        if column_net == net:
            cuts("via1", centre - STRIP_W / 2, y1, centre + STRIP_W / 2, y2, 0.15, 0.17, (0.055, 0.09))

# Dummy fingers are poly alone, tied to vss. Dummies on the pair's own
# diffusion would be shorted to the tail, and Magic books the whole tail
# junction area on a device whose source and drain are one net, which
# doubled the tail's junction capacitance in the extracted netlist.
bars = []
for k, unit in enumerate(units):
    bars.append((pair_cols[2 * k] + SD_W / 2 - 0.02, pair_cols[2 * k + 2] - SD_W / 2 + 0.02, unit))
for part in (RIGHT, LEFT):
    inner = pair_half + DUMMY_GAP
    fingers = [(inner + n * (SD_W + PAIR_L), inner + n * (SD_W + PAIR_L) + PAIR_L) for n in range(PAIR_DUMMIES)]
    for x1, x2 in fingers:
        part.rect("poly", x1, -bar_far, x2, finger_w + bar_far)
    for n in range(0, PAIR_DUMMIES, 2):
        left, right = sorted((part.x(fingers[n][0] - 0.02), part.x(fingers[n + 1][1] + 0.02)))
        bars.append((left, right, "X"))
dummy_edge = pair_half + DUMMY_GAP + PAIR_DUMMIES * (SD_W + PAIR_L) - SD_W + 0.02

# bars contacted at both ends, two by two licons each; npc reaches
# NPC_ENCLOSURE beyond the outer bars' licons
bar_licon_x = (-0.255, 0.085)
bar_npc_half = (max(abs(left + right) / 2 for left, right, _ in bars)
                + bar_licon_x[1] + CONTACT + NPC_ENCLOSURE)
join_inner = dummy_edge + 0.6
join_outer = join_inner + 1.3
pair_ring_x = join_outer + 0.4 + 0.6
rows = {}
for sign, edge in ((1, finger_w), (-1, 0.0)):
    near = edge + sign * BAR_GAP
    row1 = tuple(sorted((near + sign * 0.08, near + sign * 0.59)))
    row2 = tuple(sorted((edge + sign * 1.10, edge + sign * 1.70)))
    rows[sign] = (row1, row2)
    rect("npc", -bar_npc_half, near - sign * 0.02, bar_npc_half, near + sign * 0.69)
    first, second = ("A", "B") if sign > 0 else ("B", "A")
    for left, right, unit in bars:
        cx = (left + right) / 2
        rect("poly", left, near, right, near + sign * 0.67)
        for dy in (0.08, 0.42):
            for dx in bar_licon_x:
                y = near + sign * dy
                rect("licon", cx + dx, y, cx + dx + CONTACT, y + sign * CONTACT)
        rect("li", cx - 0.335, row1[0], cx + 0.335, row1[1])
        pad_mid = near + sign * 0.335
        if unit == first:
            for dx in (-0.265, 0.095):
                rect("mcon", cx + dx, pad_mid - 0.085, cx + dx + CONTACT, pad_mid + 0.085)
        elif unit == second:
            rect("li", cx - 0.15, pad_mid, cx + 0.15, row2[1] if sign > 0 else row2[0])
            rect("li", cx - 0.335, row2[0], cx + 0.335, row2[1])
            mid = (row2[0] + row2[1]) / 2
            for dx in (-0.265, 0.095):
                rect("mcon", cx + dx, mid - 0.085, cx + dx + CONTACT, mid + 0.085)
        else:
            outward = pair_ring_x + 0.2 if cx > 0 else -pair_ring_x - 0.2
            rect("li", cx, row1[0], outward, row1[1])

    # gate buses, A on the inner join and B on the outer
    reach = {"A": join_inner + 0.4, "B": join_outer + 0.4}
    for (y1, y2), net in ((row1, first), (row2, second)):
        rect("met1", -reach[net], y1, reach[net], y2)

top_row1, top_row2 = rows[1]
bottom_row1, bottom_row2 = rows[-1]
for part in (RIGHT, LEFT):
    for centre, (ya, yb) in ((join_inner, top_row1), (join_inner, bottom_row2),
                             (join_outer, top_row2), (join_outer, bottom_row1)):
        part.stack(centre - 0.4, ya, centre + 0.4, yb, "met1", "met3")
    part.rect("met3", join_inner - 0.4, bottom_row2[0], join_inner + 0.4, top_row1[1])
    part.rect("met3", join_outer - 0.4, bottom_row1[0], join_outer + 0.4, top_row2[1])

ring_low, ring_high = -3.7, finger_w + 3.2
ring(-pair_ring_x - TAP_W, ring_low, pair_ring_x + TAP_W, ring_high + TAP_W)

# ==============================================================================
# Followers Mf1 (left, gate d_p) and Mf2 (right, gate d_n)
# ==============================================================================

link_x = (pair_ring_x + TAP_W + 0.5, pair_ring_x + TAP_W + 1.3)
follower_w = FOLLOWER_W / FOLLOWER_NF
follower_y = finger_w / 2 - follower_w / 2
follower_x = link_x[1] + 1.2
follower_nets = ["src"] + ["dnode", "src"] * (FOLLOWER_NF // 2)
follower_span = len(follower_nets) * SD_W + FOLLOWER_NF * FOLLOWER_L
follower_ring_x = follower_x + follower_span + TAP_GAP - 0.1
source_x = (follower_ring_x + 7.0, follower_ring_x + 8.0)
follower_mid = follower_y + follower_w / 2
follower_lanes = [("src", follower_y + 0.25, follower_mid - 1.1),
                  ("dnode", follower_mid - 0.8, follower_mid + 0.8),
                  ("src", follower_mid + 1.1, follower_y + follower_w - 0.25)]
dnode_y = (follower_mid - 0.5, follower_mid + 0.5)

for part in (RIGHT, LEFT):
    bar_y = [(follower_y + follower_w + BAR_GAP, follower_y + follower_w + BAR_GAP + BAR_H),
             (follower_y - BAR_GAP - BAR_H, follower_y - BAR_GAP)]
    x0 = follower_x if part is RIGHT else -follower_x - follower_span
    nets = follower_nets if part is RIGHT else follower_nets[::-1]
    cols = mos(x0, follower_y, follower_w, FOLLOWER_L, nets, (bar_y[1][0], bar_y[0][1]), lvt=True)
    buses(cols, nets, follower_lanes)
    for y1, y2 in bar_y:
        bus = (y1, y1 + 0.4) if y1 > follower_y else (y2 - 0.4, y2)
        gx1, gx2 = cols[0] + SD_W / 2, cols[-1] - SD_W / 2
        gate_bar(gx1, gx2, y1, y2, *sorted((part.x(link_x[0]), gx2 if part is RIGHT else gx1)), *bus)
        part.stack(link_x[0], bus[0], link_x[1], bus[1], "met1", "met3")
    # source lanes run out to the source column, the drain lane up to met4
    for net, y1, y2 in follower_lanes:
        if net == "src":
            part.rect("met2", follower_x, y1, source_x[1], y2)
            part.stack(source_x[0], y1, source_x[1], y2, "met2", "met3")
    mid = follower_x + follower_span / 2
    part.stack(mid - 0.4, dnode_y[0], mid + 0.4, dnode_y[1], "met2", "met4")
    rx = sorted((part.x(pair_ring_x), part.x(follower_ring_x + TAP_W)))
    ring(rx[0], ring_low, rx[1], ring_high + TAP_W)

    # d_n (right) and d_p (left) link: load bus, pair lane, follower gates
    lane = pair_lanes[2] if part is RIGHT else pair_lanes[0]
    part.rect("met2", -(pair_half - SD_W), lane[1], link_x[1], lane[2])
    part.stack(link_x[0], lane[1], link_x[1], lane[2], "met2", "met3")

rect("met4", -follower_x - follower_span / 2 - 0.4, dnode_y[0],
     follower_x + follower_span / 2 + 0.4, dnode_y[1])

# ==============================================================================
# Loads RL1 (A) and RL2 (B), interleaved with dummies
# ==============================================================================

# The right half mirrors the left with RL1 and RL2 swapped, which keeps both
# centroids on the axis and puts one strip of each under C_drn's plate.
left_loads = "ABBA" * (LOAD_SEGMENTS // 4)
right_loads = left_loads[::-1].translate(str.maketrans("AB", "BA"))
load_units = ["X"] * LOAD_DUMMIES + list(left_loads + right_loads) + ["X"] * LOAD_DUMMIES
load_pitch = LOAD_W + RES_GAP
load_half = (len(load_units) * LOAD_W + (len(load_units) - 1) * RES_GAP) / 2
load_y = ring_high + TAP_W + 7.8 + LOAD_LIFT
body = max(LOAD_L.values()) / 2
extent = body + RES_HEAD
rect("rpm", -load_half - 0.2, load_y - extent - 0.2, load_half + 0.2, load_y + extent + 0.2)
rect("psdm", -load_half - 0.11, load_y - extent - 0.11, load_half + 0.11, load_y + extent + 0.11)
rect("npc", -load_half - 0.095, load_y - extent - 0.095, load_half + 0.095, load_y + extent + 0.095)
supply_y = (load_y + extent + 0.6, load_y + extent + 1.8)
load_lanes = {"A": (load_y - extent - 1.3, load_y - extent - 0.3),
              "B": (load_y - extent - 2.6, load_y - extent - 1.6)}
load_ring_x = load_half + RES_RING_GAP
for k, unit in enumerate(load_units):
    xc = -load_half + LOAD_W / 2 + k * load_pitch
    top_head, bottom_head = res_strip(xc, load_y, LOAD_L[unit])
    if unit == "X":
        outward = load_ring_x + 0.2 if xc > 0 else -load_ring_x - 0.2
        for y in (top_head, bottom_head):
            rect("li", xc, y - 0.175, outward, y + 0.175)
        continue
    head_metal(xc, top_head, supply_y[1])
    cuts("via1", xc - 0.6, supply_y[0], xc + 0.6, supply_y[1], 0.15, 0.17, 0.09)
    lane = load_lanes[unit]
    head_metal(xc, bottom_head, lane[0])
    cuts("via1", xc - 0.6, lane[0], xc + 0.6, lane[1], 0.15, 0.17, 0.09)
outer = -load_half + LOAD_W / 2 + LOAD_DUMMIES * load_pitch
rect("met2", outer - 0.6, supply_y[0], -outer + 0.6, supply_y[1])
lane_half = max(link_x[1], -outer + 0.6)
for unit, (y1, y2) in load_lanes.items():
    rect("met2", -lane_half, y1, lane_half, y2)
ring(-load_ring_x - TAP_W, ring_high, load_ring_x + TAP_W, supply_y[1] + 0.5 + TAP_W)

# links from the load lanes down to the follower gates
link_low = follower_y - BAR_GAP - BAR_H
for part, net in ((RIGHT, "A"), (LEFT, "B")):
    part.rect("met3", link_x[0], link_low, link_x[1], load_lanes["A"][1])
    lane = load_lanes[net]
    part.stack(link_x[0], lane[0], link_x[1], lane[1], "met2", "met3")

# ==============================================================================
# Drain node trim C_drn, on the axis over the pair
# ==============================================================================

# The plate runs up over the load lanes and the two central load strips,
# one of RL1 and one of RL2, rather than down over Mt's tail lanes, and
# crosses the d_p and d_n lanes alike.
trim_y = -1.5
mim(-TRIM_W / 2, trim_y, TRIM_W, TRIM_L)
rect("met3", -TRIM_W / 2 - MIM_SURROUND, trim_y - MIM_SURROUND,
     TRIM_W / 2 + MIM_SURROUND, trim_y + TRIM_L + MIM_SURROUND)

# ==============================================================================
# Tail sink Mt, two rows facing a shared gate bar
# ==============================================================================

def sink_lanes(y0, width, drain_net, flip):
    """Narrow drain lane at the row's outer edge, kept well clear of the vss lane."""
    drain_lane = (drain_net, y0 + width - 1.3, y0 + width - 0.3)
    vss_lane = ("vss", y0 + 0.3, y0 + 1.9)
    if flip:
        drain_lane = (drain_net, y0 + 0.3, y0 + 1.3)
        vss_lane = ("vss", y0 + width - 1.9, y0 + width - 0.3)
    return [drain_lane, vss_lane]


tail_per_row = TAIL_NF // 2
tail_w = TAIL_W / TAIL_NF
tail_nets = ["vss"] + ["tail", "vss"] * (tail_per_row // 2)
tail_span = len(tail_nets) * SD_W + tail_per_row * TAIL_L
upper_y = ring_low - TAP_GAP - tail_w
bar = (upper_y - BAR_GAP - BAR_H, upper_y - BAR_GAP)
lower_y = bar[0] - BAR_GAP - tail_w
sink_bottom = lower_y - TAP_GAP
for y0, flip in ((upper_y, False), (lower_y, True)):
    poly_y = (bar[0], y0 + tail_w + ENDCAP) if not flip else (y0 - ENDCAP, bar[1])
    lanes = sink_lanes(y0, tail_w, "tail", flip)
    # Mt's drain met1 covers its lane only: the strips' fringe to the
    # substrate is tail capacitance, which detunes the tail
    cols = mos(-tail_span / 2, y0, tail_w, TAIL_L, tail_nets, poly_y, reach={"tail": lanes[0][1:]})
    buses(cols, tail_nets, lanes)
    vss = [lane for lane in lanes if lane[0] == "vss"][0]
    tail_ring = tail_span / 2 + TAP_GAP
    rect("met2", -tail_ring - TAP_W, vss[1], tail_ring + TAP_W, vss[2])
    for x in (-tail_ring - TAP_W, tail_ring):
        cuts("via1", x, vss[1], x + TAP_W, vss[2], 0.15, 0.17, 0.09)
    tail_lane = [lane for lane in lanes if lane[0] == "tail"][0]
    for strap in STRAPS:
        for part in (RIGHT, LEFT):
            part.stack(strap - STRAP_W / 2, tail_lane[1], strap + STRAP_W / 2, tail_lane[2], "met2", "met3")
gate_bar(-tail_span / 2 + SD_W, tail_span / 2 - SD_W, bar[0], bar[1],
         -tail_span / 2 + SD_W, tail_span / 2 - SD_W, bar[0], bar[1])
tail_ring = tail_span / 2 + TAP_GAP
ring(-tail_ring - TAP_W, sink_bottom - TAP_W, tail_ring + TAP_W, ring_low + TAP_W)

# tail straps from the pair lane down to C_blk's top plate
strap_low = sink_bottom - TAP_W - 2.4
for strap in STRAPS:
    for part in (RIGHT, LEFT):
        part.stack(strap - STRAP_W / 2, pair_lanes[1][1], strap + STRAP_W / 2, pair_lanes[1][2], "met2", "met3")
        # the strap also covers the d_n lane, matching its crossing of d_p
        part.rect("met3", strap - STRAP_W / 2, strap_low, strap + STRAP_W / 2, pair_lanes[2][2] + 0.1)
        part.stack(strap - STRAP_W / 2, strap_low, strap + STRAP_W / 2, strap_low + 1.0, "met3", "met4")

# ==============================================================================
# Tail trim C_tune on the axis over Mt
# ==============================================================================
# The bottom plate drops onto Mt's two vss lanes, and the top plate reaches
# the inner straps on met4.

tune_y = sum(bar) / 2 - TUNE_SIDE / 2
upper_vss = (upper_y + 0.3, upper_y + 1.9)
lower_vss = (lower_y + tail_w - 1.9, lower_y + tail_w - 0.3)
mim(-TUNE_SIDE / 2, tune_y, TUNE_SIDE)
rect("met3", -4.4, lower_vss[0] + 0.03, 4.4, upper_vss[1] - 0.1)
for part in (RIGHT, LEFT):
    part.stack(3.0, upper_vss[0], 4.2, upper_vss[1] - 0.1, "met2", "met3")
    part.stack(3.0, lower_vss[0] + 0.03, 4.2, lower_vss[1], "met2", "met3")
    part.stack(STRAPS[0] - STRAP_W / 2, sum(bar) / 2 - 0.5, STRAPS[0] + STRAP_W / 2, sum(bar) / 2 + 0.5,
               "met3", "met4")
rect("met4", -STRAPS[0] - STRAP_W / 2, sum(bar) / 2 - 0.5, STRAPS[0] + STRAP_W / 2, sum(bar) / 2 + 0.5)

# ==============================================================================
# Follower sinks Ms1 (left) and Ms2 (right), rows as Mt's
# ==============================================================================

sink_per_row = SINK_NF // 2
sink_w = SINK_W / SINK_NF
sink_x = tail_ring + TAP_W + 2.2
bias_x = (tail_ring + TAP_W + 0.5, tail_ring + TAP_W + 1.3)
bias_y = (strap_low + 1.3, strap_low + 1.9)
for part in (RIGHT, LEFT):
    nets = (["vss", "src"] * ((sink_per_row + 1) // 2))[:sink_per_row + 1]
    span = len(nets) * SD_W + sink_per_row * SINK_L
    x0 = sink_x if part is RIGHT else -sink_x - span
    nets = nets if part is RIGHT else nets[::-1]
    for y0, flip in ((upper_y, False), (lower_y, True)):
        poly_y = (bar[0], y0 + sink_w + ENDCAP) if not flip else (y0 - ENDCAP, bar[1])
        cols = mos(x0, y0, sink_w, SINK_L, nets, poly_y)
        lanes = sink_lanes(y0, sink_w, "src", flip)
        buses(cols, nets, lanes)
        vss = [lane for lane in lanes if lane[0] == "vss"][0]
        part.rect("met2", tail_ring, vss[1], sink_x + span + TAP_GAP + TAP_W, vss[2])
        for x in (tail_ring, sink_x + span + TAP_GAP):
            part.stack(x, vss[1], x + TAP_W, vss[2], "met1", "met2")
        src = [lane for lane in lanes if lane[0] == "src"][0]
        part.stack(source_x[0], src[1], source_x[1], src[2], "met2", "met3")
    gx1, gx2 = x0 + SD_W, x0 + span - SD_W
    gate_bar(gx1, gx2, bar[0], bar[1], *sorted((part.x(bias_x[0]), gx2 if part is RIGHT else gx1)),
             bar[0], bar[1])
    part.stack(bias_x[0], bar[0] - 0.235, bias_x[1], bar[1] + 0.235, "met1", "met3")
    part.rect("met3", bias_x[0], bias_y[0], bias_x[1], bar[1])
    part.stack(bias_x[0], bias_y[0], bias_x[1], bias_y[1], "met2", "met3")
    rx = sorted((part.x(tail_ring), part.x(sink_x + span + TAP_GAP + TAP_W)))
    ring(rx[0], sink_bottom - TAP_W, rx[1], ring_low + TAP_W)
    # follower source column down to the coupling capacitor
    part.rect("met3", source_x[0], strap_low, source_x[1], follower_lanes[2][2])
    part.stack(source_x[0], strap_low, source_x[1], strap_low + 1.0, "met3", "met4")
rect("met2", -bias_x[1], bias_y[0], bias_x[1], bias_y[1])

# ==============================================================================
# DC block C_blk on the axis, coupling capacitors Cc1 and Cc2 beside it
# ==============================================================================

cap_top = strap_low - MIM_CLEAR
block_x = [MIM_SPACE / 2 + k * (BLOCK_SIDE + MIM_SPACE) for k in range(BLOCK_UNITS // 2)]
for x in block_x:
    for part in (RIGHT, LEFT):
        x1 = x if part is RIGHT else -x - BLOCK_SIDE
        mim(x1, cap_top - BLOCK_SIDE, BLOCK_SIDE)
block_half = block_x[-1] + BLOCK_SIDE
rect("met3", -block_half - MIM_SURROUND, cap_top - BLOCK_SIDE - MIM_SURROUND,
     block_half + MIM_SURROUND, cap_top + MIM_SURROUND)
rect("met4", -MIM_SPACE / 2 - 0.5, cap_top - BLOCK_SIDE + 0.195, MIM_SPACE / 2 + 0.5, cap_top - 0.195)
for strap in STRAPS:
    for part in (RIGHT, LEFT):
        part.rect("met4", strap - STRAP_W / 2, cap_top - 1.0, strap + STRAP_W / 2, strap_low + 1.0)

coupling_x = block_half + MIM_SURROUND + MIM_SPACE + MIM_SURROUND
for part in (RIGHT, LEFT):
    part.rect("met3", coupling_x - MIM_SURROUND, cap_top - COUPLING_SIDE - MIM_SURROUND,
              coupling_x + COUPLING_SIDE + MIM_SURROUND, cap_top + MIM_SURROUND)
    x1 = coupling_x if part is RIGHT else -coupling_x - COUPLING_SIDE
    mim(x1, cap_top - COUPLING_SIDE, COUPLING_SIDE)
    part.rect("met4", source_x[0], cap_top - 1.0, source_x[1], strap_low + 1.0)

# ==============================================================================
# Labels
# ==============================================================================

ports = [
    ("g_p",      "met3", -join_inner, finger_w / 2),
    ("g_n",      "met3", join_outer, finger_w / 2),
    ("out_p",    "met3", -coupling_x - COUPLING_SIDE, cap_top - COUPLING_SIDE / 2),
    ("out_n",    "met3", coupling_x + COUPLING_SIDE, cap_top - COUPLING_SIDE / 2),
    ("tail_x",   "met3", 0.0, cap_top - BLOCK_SIDE - 0.1),
    ("dnode",    "met4", 0.0, sum(dnode_y) / 2),
    ("vb_tail",  "met1", 0.0, sum(bar) / 2),
    ("vb_fol",   "met2", 0.0, sum(bias_y) / 2),
    ("vdd_load", "met2", 0.0, sum(supply_y) / 2),
    ("vdd_drn",  "met3", 0.0, ring_high),
    ("vss",      "met1", 0.0, ring_low + TAP_W / 2),
]
inner = [
    ("d_p",   "met3", -sum(link_x) / 2, finger_w + 2.0),
    ("d_n",   "met3", sum(link_x) / 2, finger_w + 2.0),
    ("tail",  "met3", 6.0, -1.0),
    ("src_p", "met3", -sum(source_x) / 2, ring_low - 1.0),
    ("src_n", "met3", sum(source_x) / 2, ring_low - 1.0),
]
for net, layer, x, y in ports + inner:
    label(net, layer, x, y)

# ==============================================================================
# Output
# ==============================================================================

sheet, contact = kit_parameter("rp1"), kit_parameter("rcp1")
contacts = 4 * 2 * (PAIR_NF // 2)
r_gate = gate_resistance(sheet, contact, finger_w, PAIR_L, PAIR_NF, contacts)
print(f"M1, M2 gate resistance {r_gate:.2f} ohm = {sheet:g} ohm/sq x {finger_w:g} um / "
      f"(12 x {PAIR_L:g} um x {PAIR_NF}) + {contact:g} ohm / {contacts} poly contacts")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(OUTPUT, options)
box = top.dbbox()
print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um")
