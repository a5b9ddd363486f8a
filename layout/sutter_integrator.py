#!/usr/bin/env python3
# ===========================================================================
# sutter_integrator.py   integrator layout, cascodes and boosters
# ===========================================================================

import os

import klayout.db as db

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

m1_w, m1_l, m1_sections   = 1.0, 20.0, 4
m2_w, m2_l                = 1.0, 4.0
mb_w, mb_l, mb_fingers    = 10.0, 0.5, 10     # 10 x 10 = XMB's w = 100
mbc_w, mbc_l              = 2.0, 0.5          # two fingers, XMBC's w = 4
mbl_w, mbl_l, mbl_fingers = 2.75, 1.0, 4      # 4 x 2.75 = XMBL's w = 11
mblc_w, mblc_l            = 2.5, 0.5          # two fingers, XMBLC's w = 5
mcf_w, mcf_l              = 2.0, 8.0
mcd_w, mcd_l              = 1.0, 20.0
mpd_w, mpd_l              = 0.42, 20.0
mps_w, mps_l              = 1.0, 4.0
m3_w, m3_l, m3_sections   = 2.0, 20.0, 2
m4_w, m4_l                = 4.0, 1.0
pair_w, pair_l            = 1.0, 2.0          # two fingers each of XMPA, XMPB
load_w, load_l            = 1.0, 4.0          # two fingers each of XMPLA, XMPLB
tail_w, tail_l            = 2.0, 4.0
mref_w, mref_l            = 1.0, 4.0
cpc_side                  = 10.0
cm_side                   = 2.7
line_cap_side             = 16.0
plate_space               = 1.2               # MIM bottom plate to other met3

rref_segments             = 10
rref_segment_l            = 82.0              # 10 x 82 = 820
rref_w                    = 0.35
rref_pitch                = 0.83

track_width    = 0.3
track_pitch    = 0.6
stub_width     = 0.26
int_width      = 0.14     # INT run between its end contacts

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

layers = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "psdm":   (94, 20), "nsdm":  (93, 44), "hvi":   (75, 20), "hvntm": (125, 20),
    "poly":   (66, 20), "npc":   (95, 20), "licon": (66, 44), "li":    (67, 20),
    "mcon":   (67, 44), "met1":  (68, 20), "via":   (68, 44), "met2":  (69, 20),
    "via2":   (69, 44), "met3":  (70, 20), "via3":  (70, 44), "capm":  (89, 44),
    "met4":   (71, 20), "rpm":   (86, 20), "polyres": (66, 13),
}
label_layers = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sutter_integrator")
index = {name: layout.layer(*number) for name, number in layers.items()}


def grid(value):
    return int(round(value * 200.0)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                           grid(max(x1, x2)), grid(max(y1, y2))))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(layer, x, y, size):
    x, y = grid(x) / 1000.0, grid(y) / 1000.0
    return box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    top.shapes(layout.layer(*label_layers[metal])).insert(db.Text(text, db.Trans(grid(x), grid(y))))


def centres(low, high, size, pitch, margin):
    """Cut centres in a row from low to high, centred, margin to each end."""
    count = max(1, int((high - low - 2 * margin - size) / pitch + 1e-6) + 1)
    first = grid((low + high) / 2 - (count - 1) * pitch / 2) / 1000.0
    return [first + k * pitch for k in range(count)]


# ---------------------------------------------------------------------------
# Vias
# ---------------------------------------------------------------------------

stack_order = ["li", "met1", "met2", "met3", "met4"]
cut_of      = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
pad_of      = {"li": 0.33, "met1": 0.32, "met2": 0.4, "met3": 0.5, "met4": 0.5}


def via_stack(x, y, lower, upper, skip_pads=()):
    levels = stack_order[stack_order.index(lower):stack_order.index(upper) + 1]
    for metal in levels:
        if metal not in skip_pads:
            square(metal, x, y, pad_of[metal])
    for metal in levels[:-1]:
        cut, size = cut_of[metal]
        square(cut, x, y, size)


# ---------------------------------------------------------------------------
# MOS strips and tap rings
# ---------------------------------------------------------------------------
# Gates are vertical, contacted once on the head side, with a short endcap on
# the other. S/D contacts sit 0.17 um from the gate edge, so that met1 stubs
# on an S/D column and on the gate beside it keep their spacing when both
# leave on the head side.

contact_offset = 0.17
end_extension  = 0.145    # diffusion past an end contact centre
head_extension = 0.485    # poly past diffusion on the head side
head_contact   = 0.32     # poly contact centre past diffusion
endcap         = 0.13
head_margin    = 0.785    # diffusion to ring on the head side
side_margin    = 0.38     # diffusion to ring elsewhere


def contact_column(xc, y1, y2):
    count = max(1, int((y2 - y1 - 0.29) / 0.34 + 1e-6) + 1)
    span = 0.17 + (count - 1) * 0.34
    first = (y1 + y2) / 2 - span / 2
    column = [first + 0.085 + k * 0.34 for k in range(count)]
    for yc in column:
        square("licon", xc, yc, 0.17)
    box("li", xc - 0.085, column[0] - 0.165, xc + 0.085, column[-1] + 0.165)
    return column


def mos_strip(x0, y0, w, lengths, head):
    end = contact_offset + end_extension
    x = x0 + end
    gates, sd = [], [x0 + end_extension]
    for k, length in enumerate(lengths):
        gates.append((x, x + length))
        x += length
        sd.append(x + contact_offset)
        x += 2 * contact_offset if k < len(lengths) - 1 else end
    box("diff", x0, y0, x, y0 + w)

    for left, right in gates:
        if head == "top":
            box("poly", left, y0 - endcap, right, y0 + w + head_extension)
        else:
            box("poly", left, y0 - head_extension, right, y0 + w + endcap)

    columns = [contact_column(xc, y0, y0 + w) for xc in sd]
    head_y = y0 + w + head_contact if head == "top" else y0 - head_contact
    for left, right in gates:
        xc = (left + right) / 2
        square("licon", xc, head_y, 0.17)
        square("npc", xc, head_y, 0.37)
        box("li", left, head_y - 0.085, right, head_y + 0.085)
    head_end = [column[-1] if head == "top" else column[0] for column in columns]
    far_end = [column[0] if head == "top" else column[-1] for column in columns]
    return {"x1": x0, "x2": x, "y1": y0, "y2": y0 + w, "gates": gates, "sd": sd,
            "head_end": head_end, "far_end": far_end, "head_y": head_y, "head": head}


def gate_x(strip, k):
    return sum(strip["gates"][k]) / 2


def head_bar(strip, first, last):
    """li along the heads from gate first to gate last."""
    hy = strip["head_y"]
    box("li", strip["gates"][first][0], hy - 0.085, strip["gates"][last][1], hy + 0.085)


def ring(x1, y1, x2, y2, kind):
    """Tap ring whose inner edge is the given box; returns its li centre lines."""
    implant = "psdm" if kind == "p" else "nsdm"
    o1, o2 = (x1 - 0.29, y1 - 0.29), (x2 + 0.29, y2 + 0.29)
    sides = [(o1[0], o1[1], o2[0], y1), (o1[0], y2, o2[0], o2[1]),
             (o1[0], o1[1], x1, o2[1]), (x2, o1[1], o2[0], o2[1])]
    for side in sides:
        box("tap", *side)
        box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    cx1, cy1, cx2, cy2 = x1 - 0.145, y1 - 0.145, x2 + 0.145, y2 + 0.145
    box("li", cx1 - 0.085, cy1 - 0.085, cx2 + 0.085, cy1 + 0.085)
    box("li", cx1 - 0.085, cy2 - 0.085, cx2 + 0.085, cy2 + 0.085)
    box("li", cx1 - 0.085, cy1 - 0.085, cx1 + 0.085, cy2 + 0.085)
    box("li", cx2 - 0.085, cy1 - 0.085, cx2 + 0.085, cy2 + 0.085)
    for ya in (cy1, cy2):
        for xc in centres(cx1, cx2, 0.17, 0.34, 0.215):
            square("licon", xc, ya, 0.17)
    for xa in (cx1, cx2):
        for yc in centres(cy1, cy2, 0.17, 0.34, 0.215):
            square("licon", xa, yc, 0.17)
    return {"left": cx1, "right": cx2, "bottom": cy1, "top": cy2,
            "outer": (o1[0], o1[1], o2[0], o2[1])}


def ring_around(strips, kind):
    """Ring 0.38 um clear of the diffusion, 0.785 um on each head side."""
    x1 = min(s["x1"] for s in strips) - side_margin
    x2 = max(s["x2"] for s in strips) + side_margin
    y1 = min(s["y1"] - (head_margin if s["head"] == "bottom" else side_margin) for s in strips)
    y2 = max(s["y2"] + (head_margin if s["head"] == "top" else side_margin) for s in strips)
    tap = ring(x1, y1, x2, y2, kind)
    if kind == "p":
        box("nsdm", x1 + 0.125, y1 + 0.125, x2 - 0.125, y2 - 0.125)
        box("hvntm", x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195)
    else:
        box("psdm", x1 + 0.125, y1 + 0.125, x2 - 0.125, y2 - 0.125)
        outer = tap["outer"]
        tap["well"] = box("nwell", outer[0] - 0.33, outer[1] - 0.33, outer[2] + 0.33, outer[3] + 0.33)
    return tap


def sd_to_ring(strip, k, tap):
    """li from an S/D column to the ring, on the side away from the heads."""
    xc, yc = strip["sd"][k], strip["far_end"][k]
    ring_y = tap["bottom"] if strip["head"] == "top" else tap["top"]
    box("li", xc - 0.085, min(yc, ring_y), xc + 0.085, max(yc, ring_y))


def gate_to_ring(strip, k, tap):
    """li from a dummy gate's head to the ring line beyond it."""
    xc, hy = gate_x(strip, k), strip["head_y"]
    ring_y = tap["top"] if strip["head"] == "top" else tap["bottom"]
    box("li", xc - 0.085, min(hy, ring_y), xc + 0.085, max(hy, ring_y))


def strip_span(lengths):
    return sum(lengths) + (len(lengths) - 1) * 2 * contact_offset + 2 * (contact_offset + end_extension)


def diode(strip, k):
    """li from the gate heads to S/D column k, beside its head end."""
    xc, hy, end = strip["sd"][k], strip["head_y"], strip["head_end"][k]
    box("li", min(strip["gates"][0][0], xc - 0.085), hy - 0.085, max(strip["gates"][-1][1], xc + 0.085), hy + 0.085)
    box("li", xc - 0.085, min(hy, end) - 0.085, xc + 0.085, max(hy, end) + 0.085)


def mim(x1, y1, side, margin):
    """capm with its via3 field; returns the met4 top plate and met3 bottom plate."""
    box("capm", x1, y1, x1 + side, y1 + side)
    for xc in centres(x1, x1 + side, 0.2, 0.8, 0.3):
        for yc in centres(y1, y1 + side, 0.2, 0.8, 0.3):
            square("via3", xc, yc, 0.2)
    plate = box("met4", x1 + 0.195, y1 + 0.195, x1 + side - 0.195, y1 + side - 0.195)
    bottom = box("met3", x1 - margin, y1 - margin, x1 + side + margin, y1 + side + margin)
    return plate, bottom


# ---------------------------------------------------------------------------
# Wiring records
# ---------------------------------------------------------------------------
# met1 runs vertically (stubs from terminals, and a few direct links), met2
# horizontally on tracks. Every vertical is recorded so that the script can
# refuse two nets that come too close. Tracks are named by net, with a
# second word where a net has two.

verticals = []            # net, x, y1, y2, width
stubs     = {}            # track -> [(x, y_from)]
tracks    = {}            # track -> y


def vertical(net, x, y1, y2, width=stub_width):
    y1, y2 = min(y1, y2), max(y1, y2)
    verticals.append((net, x, y1, y2, width))
    return box("met1", x - width / 2, y1, x + width / 2, y2)


def contact(net, x, y):
    """mcon on li, covered by a met1 landing."""
    square("mcon", x, y, 0.17)
    vertical(net, x, y - 0.145, y + 0.145)


def stub(net, x, y):
    square("mcon", x, y, 0.17)
    stubs.setdefault(net, []).append((x, y))


def terminal(net, strip, kind, k, side="head"):
    if kind == "g":
        stub(net, gate_x(strip, k), strip["head_y"])
    else:
        ends = strip["head_end"] if side == "head" else strip["far_end"]
        stub(net, strip["sd"][k], ends[k])


# ---------------------------------------------------------------------------
# Reference resistor XRREF
# ---------------------------------------------------------------------------
# Straight res_high_po segments along x joined in series by li at alternate
# ends. The marker covers exactly the body between the head contacts, so the
# segment lengths add up to the schematic's l. Segment 0 is on top; both
# free heads are at the right end, PREF on segment 0 and VDD on the last.

head_contact_l = 2.0
head_poly      = head_contact_l + 0.08
ring_clear     = 0.48
rref_ring_w    = 0.17

rref_ring_x1 = 0.5 + rref_ring_w
rref_ring_y1 = 0.5 + rref_ring_w
poly_x1      = rref_ring_x1 + ring_clear
body_x1      = poly_x1 + head_poly
body_x2      = body_x1 + rref_segment_l
poly_x2      = body_x2 + head_poly
poly_y1      = rref_ring_y1 + ring_clear
poly_y2      = poly_y1 + (rref_segments - 1) * rref_pitch + rref_w

rref_heads = {}
for k in range(rref_segments):
    y1 = poly_y2 - rref_w - k * rref_pitch
    y2 = y1 + rref_w
    box("poly", poly_x1, y1, poly_x2, y2)
    box("polyres", body_x1, y1, body_x2, y2)
    box("npc", poly_x1 - 0.095, y1 - 0.095, poly_x2 + 0.095, y2 + 0.095)
    yc = (y1 + y2) / 2
    for end, (x1, x2) in (("left", (body_x1 - head_contact_l, body_x1)),
                          ("right", (body_x2, body_x2 + head_contact_l))):
        box("licon", x1, yc - 0.095, x2, yc + 0.095)
        rref_heads[(k, end)] = box("li", x1 - 0.08, y1, x2 + 0.08, y2)

for k in range(rref_segments - 1):
    end = "left" if k % 2 == 0 else "right"
    a, b = rref_heads[(k, end)], rref_heads[(k + 1, end)]
    box("li", a[0], b[1], a[2], a[3])

box("rpm", poly_x1 - 0.2, poly_y1 - 0.46, poly_x2 + 0.2, poly_y2 + 0.46)
rref_ring = ring(rref_ring_x1, rref_ring_y1, poly_x2 + ring_clear, poly_y2 + ring_clear, "p")
box("psdm", *[v + d for v, d in zip(rref_ring["outer"], (-0.125, -0.125, 0.125, 0.125))])

pref_head = rref_heads[(0, "right")]
vdd_end = "right" if rref_segments % 2 == 0 else "left"
vdd_head = rref_heads[(rref_segments - 1, vdd_end)]
pref_x = (pref_head[0] + pref_head[2]) / 2 - 0.5
vdd_x = (pref_head[0] + pref_head[2]) / 2 + 0.5

# ---------------------------------------------------------------------------
# Row 1: input sink M1
# ---------------------------------------------------------------------------
# One diffusion with the four sections in series, so every section carries
# its current the same way, IN on the left and VSS on the right.

m1_lengths = [m1_l] * m1_sections
m1_ring_outer_y1 = rref_ring["outer"][3] + 1.4
m1_x2 = pref_x - stub_width / 2 - 0.3 - 0.29 - side_margin
m1_x0 = m1_x2 - strip_span(m1_lengths)
m1 = mos_strip(m1_x0, m1_ring_outer_y1 + 0.29 + side_margin, m1_w, m1_lengths, "top")
m1_ring = ring_around([m1], "p")
head_bar(m1, 0, m1_sections - 1)
sd_to_ring(m1, m1_sections, m1_ring)

# resistor body ring to the sink ring
for xc in (10.0, 40.0, 70.0):
    box("li", xc - 0.3, rref_ring["top"] - 0.085, xc + 0.3, m1_ring["bottom"] + 0.085)

# ---------------------------------------------------------------------------
# Channel 1: IN and VSS
# ---------------------------------------------------------------------------

ch1_y = m1_ring["outer"][3] + 0.5
tracks["IN"] = ch1_y
tracks["VSS"] = ch1_y + track_pitch
row2_y1 = tracks["VSS"] + 0.45

# ---------------------------------------------------------------------------
# Row 2: input booster XMB and its cascode XMBC
# ---------------------------------------------------------------------------
# Ten fingers of w = 10 share source and drain diffusion, sources outermost.
# XMBC stands beside them in the same ring, heads up, BO in its middle
# column so that BO carries one drain of w = 2. Its two BC columns are
# joined by li under the strip.

mb = mos_strip(0.5 + 0.29 + side_margin, row2_y1 + 0.29 + head_margin, mb_w, [mb_l] * mb_fingers, "bottom")
mbc = mos_strip(mb["x2"] + 0.6, mb["y2"] - mbc_w, mbc_w, [mbc_l] * 2, "top")
mb_ring = ring_around([mb, mbc], "p")
head_bar(mb, 0, mb_fingers - 1)
head_bar(mbc, 0, 1)
for k in range(0, mb_fingers + 1, 2):
    sd_to_ring(mb, k, mb_ring)

bc_y = mbc["y1"] - 0.27
box("li", mbc["sd"][0] - 0.085, bc_y - 0.085, mbc["sd"][2] + 0.085, bc_y + 0.085)
for k in (0, 2):
    box("li", mbc["sd"][k] - 0.085, bc_y, mbc["sd"][k] + 0.085, mbc["far_end"][k])
row2_y2 = mb_ring["outer"][3]

# ---------------------------------------------------------------------------
# Row 2: cascode M2 in its isolated p-well
# ---------------------------------------------------------------------------
# Deep n-well with an n-well ring 0.4 um outside to 1.03 um inside its edge
# and an n+ tap ring on VDD. The p-well is IN through the body ring. The
# well's top meets the top of the row.

dn_x1 = mb_ring["outer"][2] + 0.6 + 0.4
dn_y2 = row2_y2 - 0.4
m2_x0 = dn_x1 + 1.33 + 0.29 + side_margin
m2_y0 = dn_y2 - 1.33 - 0.29 - head_margin - m2_w
m2 = mos_strip(m2_x0, m2_y0, m2_w, [m2_l], "top")
m2_ring = ring_around([m2], "p")
sd_to_ring(m2, 0, m2_ring)
dn = (m2_ring["outer"][0] - 1.33, m2_ring["outer"][1] - 1.33,
      m2_ring["outer"][2] + 1.33, m2_ring["outer"][3] + 1.33)
box("dnwell", *dn)
box("nwell", dn[0] - 0.4, dn[1] - 0.4, dn[2] + 0.4, dn[1] + 1.03)
box("nwell", dn[0] - 0.4, dn[3] - 1.03, dn[2] + 0.4, dn[3] + 0.4)
box("nwell", dn[0] - 0.4, dn[1] - 0.4, dn[0] + 1.03, dn[3] + 0.4)
box("nwell", dn[2] - 1.03, dn[1] - 0.4, dn[2] + 0.4, dn[3] + 0.4)
dn_ring = ring(dn[0] + 0.46, dn[1] + 0.46, dn[2] - 0.46, dn[3] - 0.46, "n")

# ---------------------------------------------------------------------------
# Row 3 and row 4 x positions
# ---------------------------------------------------------------------------
# M4's drain column stands over M2's, so INT is one straight met1 run.
# The load row is centred on the pair's PD column, so PD is one too.

hv_well_space = 2.0
dn_well_space = 4.5
m4_x0 = m2_x0 + m2_l - m4_l
m4_well_x1 = m4_x0 - side_margin - 0.29 - 0.33
m4_well_x2 = m4_x0 + strip_span([m4_l]) + side_margin + 0.29 + 0.33
load_lengths = [load_l] * 6
load_x0_min = m4_well_x2 + hv_well_space + 0.33 + 0.29 + side_margin
pair_lengths = [pair_l] * 6
pair_pd_offset = end_extension + 3 * (pair_l + 2 * contact_offset)
load_pd_offset = end_extension + 3 * (load_l + 2 * contact_offset)

# ---------------------------------------------------------------------------
# Row 2: NMOS pair of the PMOS booster, tail and NB sinks
# ---------------------------------------------------------------------------
# Gates D B A A B D: the B fingers are XMPB (PSENSE), the A fingers XMPA
# (PREF), D are dummies with gate on VSS and both sides on PC, so that their
# diffusion loads the compensated node and not the mirror node PD. XMREF
# and XMPS, the two NB sinks of w = 1, stand side by side at the right.

group_x1 = dn[2] + 0.4 + 0.6 + 0.29 + side_margin
tail_x0 = group_x1
pair_x0 = max(tail_x0 + strip_span([tail_l]) + 0.6, load_x0_min + load_pd_offset - pair_pd_offset)
group_top = row2_y2 - 0.29 - head_margin


def row2_strip(x0, w, lengths):
    return mos_strip(x0, group_top - w, w, lengths, "top")


tail = row2_strip(tail_x0, tail_w, [tail_l])
pair = row2_strip(pair_x0, pair_w, pair_lengths)
mref = row2_strip(pair["x2"] + 0.6, mref_w, [mref_l])
mps = row2_strip(mref["x2"] + 0.6, mps_w, [mps_l])
group_ring = ring_around([tail, pair, mref, mps], "p")
sd_to_ring(tail, 0, group_ring)
sd_to_ring(mref, 0, group_ring)
sd_to_ring(mps, 0, group_ring)
head_bar(pair, 2, 3)
for k in (0, 5):
    gate_to_ring(pair, k, group_ring)

# ---------------------------------------------------------------------------
# Compensation MIM XCPC
# ---------------------------------------------------------------------------
# Top plate PC, bottom plate VDD.

cap_x1 = group_ring["outer"][2] + 2.0
cap_y1 = row2_y1 + 1.0
cap_plate, cap_bottom = mim(cap_x1, cap_y1, cpc_side, 1.0)

# ---------------------------------------------------------------------------
# Channel 2 tracks
# ---------------------------------------------------------------------------
# Row 2 stubs rise and row 3 stubs fall, so nets that row 3 reaches across
# the pair (VDD, PC) take the top tracks. BC, BO and TAIL share the lowest
# level end to end, and so do PBN, PSENSE and the VSS link to row 3.

ch2_y = row2_y2 + 0.5
levels = (["BC", "BO", "TAIL"], ["PBN", "PSENSE", "VSS 2"], ["NB"], ["PREF"],
          ["VCB"], ["PCB"], ["VDD"], ["PC"])
for level, names in enumerate(levels):
    for name in names:
        tracks[name] = ch2_y + level * track_pitch
well3_y1 = max(dn[3] + dn_well_space, tracks["PC"] + track_width / 2 + 0.3)
row3_y1 = well3_y1 + 0.33 + 0.29

# ---------------------------------------------------------------------------
# Row 3: booster load XMBL and its cascode XMBLC
# ---------------------------------------------------------------------------
# Heads down, one n-well on VDD. XMBLC's BO column stands over XMBC's, so BO
# is one straight met1 run between the two cascodes. BL joins the far ends
# in met1.

mblc = mos_strip(mbc["x1"], row3_y1 + head_margin, mblc_w, [mblc_l] * 2, "bottom")
mbl_lengths = [mbl_l] * mbl_fingers
mbl = mos_strip(mblc["x1"] - 0.6 - strip_span(mbl_lengths), row3_y1 + head_margin, mbl_w, mbl_lengths, "bottom")
mbl_ring = ring_around([mbl, mblc], "n")
assert mbl_ring["well"][2] + hv_well_space <= m4_well_x1 + 1e-6
assert abs(mblc["sd"][1] - mbc["sd"][1]) < 1e-6
head_bar(mbl, 0, mbl_fingers - 1)
head_bar(mblc, 0, 1)
for k in range(0, mbl_fingers + 1, 2):
    sd_to_ring(mbl, k, mbl_ring)

bl_ends = [(mbl["sd"][k], mbl["far_end"][k]) for k in range(1, mbl_fingers, 2)]
bl_ends += [(mblc["sd"][k], mblc["far_end"][k]) for k in (0, 2)]
for x, y in bl_ends:
    square("mcon", x, y, 0.17)
box("met1", bl_ends[0][0] - 0.13, min(y for _, y in bl_ends) - 0.145,
    bl_ends[-1][0] + 0.13, max(y for _, y in bl_ends) + 0.145)

# ---------------------------------------------------------------------------
# Row 3: cascode M4, mirror load and VCB diode XMCD
# ---------------------------------------------------------------------------

m4 = mos_strip(m4_x0, row3_y1 + head_margin, m4_w, [m4_l], "bottom")
m4_ring = ring_around([m4], "n")
sd_to_ring(m4, 0, m4_ring)

# Gates D B A A B D, every active gate on PD; dummies on VDD, sides on PC
load = mos_strip(pair["sd"][3] - load_pd_offset, row3_y1 + side_margin, load_w, load_lengths, "top")
load_ring = ring_around([load], "n")
head_bar(load, 1, 4)
for k in (2, 4):
    sd_to_ring(load, k, load_ring)
for k in (0, 5):
    gate_to_ring(load, k, load_ring)
pd_x = load["sd"][3]
box("li", pd_x - 0.085, load["y2"] - 0.1, pd_x + 0.085, load["head_y"])

mcd = mos_strip(load_ring["well"][2] + 1.0 + 0.29 + side_margin, row3_y1 + head_margin, mcd_w, [mcd_l], "bottom")
mcd_ring = ring_around([mcd], "p")
sd_to_ring(mcd, 0, mcd_ring)
diode(mcd, 1)

well3_y2 = max(t["well"][3] for t in (mbl_ring, m4_ring, load_ring))

# ---------------------------------------------------------------------------
# Row 4: source M3, VCB feed XMCF and PCB diode XMPD
# ---------------------------------------------------------------------------
# M3's two sections in series on one diffusion, PX on the left above M4.
# XMCF and XMPD share its n-well and ring with their heads down, raised so
# that the ring keeps M3's outline. XMCF's drain and gate leave through the
# gap between the XMBL and M4 wells.

m3_lengths = [m3_l] * m3_sections
m3_y0 = well3_y2 + hv_well_space + 0.33 + 0.29 + side_margin
m3 = mos_strip(m4_x0, m3_y0, m3_w, m3_lengths, "top")
mcf_x2 = m4_well_x1 - 1.0
mcf = mos_strip(mcf_x2 - strip_span([mcf_l]), m3_y0 + head_margin - side_margin, mcf_w, [mcf_l], "bottom")
mpd = mos_strip(m3["x2"] + 0.6, m3_y0 + head_margin - side_margin, mpd_w, [mpd_l], "bottom")
m3_ring = ring_around([mcf, m3, mpd], "n")
head_bar(m3, 0, m3_sections - 1)
sd_to_ring(m3, m3_sections, m3_ring)
sd_to_ring(mcf, 0, m3_ring)
sd_to_ring(mpd, 0, m3_ring)
diode(mpd, 1)

# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------

# M1 and channel 1
terminal("IN", m1, "sd", 0)
for xc in (20.0, 50.0, 75.0):
    stub("VSS", xc, m1_ring["top"])
for xc in (mb_ring["left"] + 0.4, mb_ring["right"] - 0.4):
    stub("VSS", xc, mb_ring["bottom"])
for xc in (group_ring["left"] + 0.4, (group_ring["left"] + group_ring["right"]) / 2, group_ring["right"] - 0.4):
    stub("VSS", xc, group_ring["bottom"])
stub("IN", gate_x(m2, 0), m2_ring["bottom"])

# Input booster, its cascodes and load
for k in range(1, mb_fingers, 2):
    terminal("BC", mb, "sd", k, side="far")
terminal("BC", mbc, "sd", 0)
terminal("VCB", mbc, "g", 0)
stub("BO", m2["gates"][0][0] + 0.25, m2["head_y"])
terminal("PBN", mbl, "g", 1)
terminal("PCB", mblc, "g", 1)
stub("VDD", mbl_ring["left"] + 0.4, mbl_ring["bottom"])
stub("VDD", dn_ring["left"] + 0.3, dn_ring["top"])

# M4
terminal("PC", m4, "g", 0)

# Pair, tail and NB sinks
for k in (0, 1, 5, 6):
    terminal("PC", pair, "sd", k)
for k in (2, 4):
    terminal("TAIL", pair, "sd", k)
terminal("TAIL", tail, "sd", 1)
for k in (1, 4):
    terminal("PSENSE", pair, "g", k)
terminal("PREF", pair, "g", 2)
terminal("NB", tail, "g", 0)
terminal("NB", mref, "g", 0)
terminal("PREF", mref, "sd", 1)
terminal("NB", mps, "g", 0)
terminal("PCB", mps, "sd", 1)
stub("VSS 2", group_ring["right"], group_ring["top"])

# Mirror load
for k in (0, 1, 5, 6):
    terminal("PC", load, "sd", k, side="far")
stub("VDD", load_ring["left"], load_ring["bottom"])
stub("VDD", load_ring["right"], load_ring["bottom"])

# Cascode gate lines
terminal("VCB", mcd, "sd", 1)
stub("VSS 2", mcd_ring["left"] + 0.4, mcd_ring["bottom"])
terminal("VCB", mcf, "sd", 1)
stub("PBN", mcf["gates"][0][1] - 0.25, mcf["head_y"])
terminal("PCB", mpd, "sd", 1)

# Resistor heads on the right edge
stub("PREF", pref_x, (pref_head[1] + pref_head[3]) / 2)
stub("VDD", vdd_x, (vdd_head[1] + vdd_head[3]) / 2)

# ---------------------------------------------------------------------------
# Direct links
# ---------------------------------------------------------------------------

# BO, XMBC's drain to XMBLC's drain
bo_x = mbc["sd"][1]
contact("BO", bo_x, mbc["head_end"][1])
contact("BO", bo_x, mblc["head_end"][1])
vertical("BO", bo_x, mbc["head_end"][1], mblc["head_end"][1])
square("via", bo_x, tracks["BO"], 0.15)

# INT, M2's drain to M4's drain
int_x = m2["sd"][1]
assert abs(int_x - m4["sd"][1]) < 1e-6
contact("INT", int_x, m2["head_end"][1])
contact("INT", int_x, m4["head_end"][1])
vertical("INT", int_x, m2["head_end"][1], m4["head_end"][1], int_width)

# PD, pair drain to mirror diode
assert abs(pd_x - pair["sd"][3]) < 1e-6
contact("PD", pd_x, pair["head_end"][3])
contact("PD", pd_x, load["far_end"][3])
vertical("PD", pd_x, pair["head_end"][3], load["far_end"][3])

# PX, M4's ring to M3's drain, and a landing beside the PSENSE track
px_x = m3["sd"][0]
contact("PX", px_x, m4_ring["top"])
contact("PX", px_x, m3["far_end"][0])
vertical("PX", px_x, m4_ring["top"], m3["far_end"][0])
px_pad_x = m4_ring["right"]
contact("PX", px_pad_x, m4_ring["bottom"])
px_pad = vertical("PX", px_pad_x, m4_ring["bottom"], tracks["PSENSE"] - 0.1)
psense_x1 = px_pad_x + stub_width / 2 + 0.4

# M3's ring to the load ring
link_x = load["sd"][1] + 2.0
contact("VDD", link_x, load_ring["top"])
contact("VDD", link_x, m3_ring["bottom"])
vertical("VDD", link_x, load_ring["top"], m3_ring["bottom"])

# Gate pads: SENSE below XMB, G above M1, PB3 above its ring
sense_x = gate_x(mb, 4)
contact("SENSE", sense_x, mb["head_y"])
sense_pad = vertical("SENSE", sense_x, mb["head_y"], tracks["VSS"] + 0.1)
g_x = gate_x(m1, m1_sections - 1) - 4.0
contact("G", g_x, m1["head_y"])
g_pad = vertical("G", g_x, m1["head_y"], m1_ring["outer"][3] + 0.3)
pb3_x = gate_x(m3, 0)
contact("PB3", pb3_x, m3["head_y"])
pb3_pad = vertical("PB3", pb3_x, m3["head_y"], m3_ring["outer"][3] + 0.5)

# ---------------------------------------------------------------------------
# XCPC's plates to their tracks
# ---------------------------------------------------------------------------

vdd_tab_x = cap_bottom[0] + 0.5
box("met3", vdd_tab_x - 0.25, cap_bottom[3] - 0.1, vdd_tab_x + 0.25, tracks["VDD"] + 0.25)
via_stack(vdd_tab_x, tracks["VDD"], "met2", "met3")
pc_tab_x = cap_plate[2] - 0.5
via_stack(pc_tab_x, tracks["PC"], "met2", "met4")
box("met4", pc_tab_x - 0.25, cap_plate[3] - 1.0, pc_tab_x + 0.25, tracks["PC"] + 0.25)

# ---------------------------------------------------------------------------
# Input MIM XCM
# ---------------------------------------------------------------------------
# Over M2's gate, clear of INT. The bottom plate takes IN from M2's body
# ring, outside the capm, and the top plate meets BO's track through a
# stack straight above it. A bottom plate must keep 1.2 um from other met3,
# which sets the gap under that stack.

cm_tap_x = m2_ring["left"]
cm_x1 = cm_tap_x + 0.45
cm_y1 = tracks["BO"] - 0.25 - plate_space - 0.3 - cm_side
cm_plate, cm_bottom = mim(cm_x1, cm_y1, cm_side, 0.3)
cm_tap_y = cm_y1 + 0.55
assert m2_ring["bottom"] < cm_tap_y < m2_ring["top"]
via_stack(cm_tap_x, cm_tap_y, "li", "met3")
box("met3", cm_tap_x - 0.25, cm_bottom[1], cm_bottom[0], cm_bottom[3])
cm_bo_x = cm_x1 + cm_side / 2
via_stack(cm_bo_x, tracks["BO"], "met2", "met4")
box("met4", cm_bo_x - 0.25, cm_plate[3] - 0.5, cm_bo_x + 0.25, tracks["BO"] + 0.25)

# ---------------------------------------------------------------------------
# Cascode gate line MIMs XCVCB and XCPCB
# ---------------------------------------------------------------------------
# Side by side above channel 2 over the right of rows 3 and 4. XCVCB's
# bottom plate takes VSS from XMCD's ring outside its capm. XCPCB's reaches
# down past the PC track to a stack on VDD at its right end, away from the
# stack that takes its top plate to PCB.

line_y1 = tracks["PC"] + 0.25 + plate_space + 0.3
vcb_tap_x = mcd_ring["left"]
vcb_tap_y = (mcd_ring["bottom"] + mcd_ring["top"]) / 2
vcb_plate, vcb_bottom = mim(vcb_tap_x + 0.45, line_y1, line_cap_side, 0.3)
assert vcb_bottom[1] < vcb_tap_y - 0.25
via_stack(vcb_tap_x, vcb_tap_y, "li", "met3")
box("met3", vcb_tap_x - 0.25, vcb_bottom[1], vcb_bottom[0], vcb_bottom[3])
pcb_plate, pcb_bottom = mim(vcb_bottom[2] + plate_space + 0.3, line_y1, line_cap_side, 0.3)
pcb_vdd_x = pcb_bottom[2] - 0.25
box("met3", pcb_vdd_x - 0.25, tracks["VDD"] - 0.25, pcb_vdd_x + 0.25, pcb_bottom[1])
via_stack(pcb_vdd_x, tracks["VDD"], "met2", "met3")

vcb_top_x = vdd_tab_x + 0.25 + plate_space + 0.25 + 0.3
via_stack(vcb_top_x, tracks["VCB"], "met2", "met4")
box("met4", vcb_top_x - 0.25, tracks["VCB"] - 0.25, vcb_top_x + 0.25, vcb_plate[1] + 0.5)
pcb_top_x = pcb_plate[0] + 3.0
via_stack(pcb_top_x, tracks["PCB"], "met2", "met4")
box("met4", pcb_top_x - 0.25, tracks["PCB"] - 0.25, pcb_top_x + 0.25, pcb_plate[1] + 0.5)

assert pc_tab_x - vcb_top_x >= 0.8
assert pcb_vdd_x - pcb_top_x >= 0.5 + plate_space
extra_ends = {"VDD": [vdd_tab_x, pcb_vdd_x], "PC": [pc_tab_x], "PSENSE": [psense_x1],
              "BO": [bo_x, cm_bo_x], "VCB": [vcb_top_x], "PCB": [pcb_top_x]}

# ---------------------------------------------------------------------------
# Tracks and stubs
# ---------------------------------------------------------------------------

track_spans = []
for name, y in tracks.items():
    net = name.split()[0]
    xs = [x for x, _ in stubs.get(name, [])] + extra_ends.get(name, [])
    x1, x2 = min(xs) - 0.3, max(xs) + 0.3
    if name == "PSENSE":
        x1 = psense_x1
    track_spans.append((net, y, x1, x2))
    box("met2", x1, y - track_width / 2, x2, y + track_width / 2)
    for x, y_from in stubs.get(name, []):
        toward = -1 if y_from > y else 1
        vertical(net, x, y_from - toward * 0.145, y + toward * 0.16)
        square("via", x, y, 0.15)

# Spacing between nets, met1 verticals and met2 tracks
for i, (net_a, xa, ya1, ya2, wa) in enumerate(verticals):
    for net_b, xb, yb1, yb2, wb in verticals[i + 1:]:
        if net_a == net_b:
            continue
        if ya1 < yb2 + 0.14 and yb1 < ya2 + 0.14:
            assert abs(xa - xb) >= (wa + wb) / 2 + 0.14, (net_a, net_b, xa, xb)
for i, (net_a, ya, xa1, xa2) in enumerate(track_spans):
    for net_b, yb, xb1, xb2 in track_spans[i + 1:]:
        if abs(ya - yb) < track_width + 0.14:
            assert xa2 + 0.14 <= xb1 or xb2 + 0.14 <= xa1, (net_a, net_b)

# ---------------------------------------------------------------------------
# Implant marker and labels
# ---------------------------------------------------------------------------
# The marker stays off XRREF.

outline_x2 = max(m3_ring["well"][2], load_ring["well"][2], cap_bottom[2], pcb_bottom[2], vdd_x + 0.5)
box("hvi", 0.2, m1_ring["outer"][1] - 0.3, outline_x2 + 0.3, m3_ring["well"][3] + 0.5)


def mid(area):
    return (area[0] + area[2]) / 2, (area[1] + area[3]) / 2


label("met2", "VDD", vdd_tab_x + 2.0, tracks["VDD"])
label("met2", "VSS", 30.0, tracks["VSS"])
label("met2", "IN", (m1["sd"][0] + gate_x(m2, 0)) / 2, tracks["IN"])
label("met1", "SENSE", sense_x, tracks["VSS"] + 0.2)
label("met1", "INT", int_x, (tracks["PC"] + well3_y1) / 2)
label("met1", "G", *mid(g_pad))
label("met1", "PX", px_pad_x, tracks["PSENSE"] + 0.1)
label("met2", "PSENSE", psense_x1 + 0.2, tracks["PSENSE"])
label("met2", "NB", gate_x(tail, 0), tracks["NB"])
label("met1", "PB3", pb3_x, pb3_pad[3] - 0.15)
label("met2", "PBN", gate_x(mbl, 1) + 1.0, tracks["PBN"])

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sutter_integrator.gds")
