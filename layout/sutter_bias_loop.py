#!/usr/bin/env python3
# ===========================================================================
# sutter_bias_loop.py   bias loop layout, lead network and follower
# ===========================================================================

import os

import klayout.db as db

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

cf_unit        = 30.0     # C_F unit side, eleven of them
cf_columns     = 4
cf_rows        = 3        # slot (0, 0) holds the transistors and XCG
cg_unit        = 16.0     # XCG side
unit_gap       = 1.5      # capm to capm
via3_pitch     = 0.8      # top plate contacts

rz_segments    = 33
rz_segment_l   = 78.335   # 33 x 78.335 = 2585.06 um against l = 2585
rz_w           = 0.35
rz_pitch       = 0.83

sink_count             = 3
sink_w, sink_l         = 4.0, 10.0
follower_w, follower_l = 1.0, 4.0
clamp_w, clamp_l       = 1.0, 1.0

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
top = layout.create_cell("sutter_bias_loop")
index = {name: layout.layer(*number) for name, number in layers.items()}


def grid(value):
    return int(round(value * 200.0)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                           grid(max(x1, x2)), grid(max(y1, y2))))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(layer, x, y, size):
    return box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    top.shapes(layout.layer(*label_layers[metal])).insert(db.Text(text, db.Trans(grid(x), grid(y))))


def centres(low, high, size, pitch, margin):
    """Cut centres in a row from low to high, centred, margin to each end."""
    count = max(1, int((high - low - 2 * margin - size) / pitch + 1e-6) + 1)
    first = grid((low + high) / 2 - (count - 1) * pitch / 2) / 1000.0
    return [first + k * pitch for k in range(count)]


def cut_array(layer, x1, y1, x2, y2, size, pitch, margin):
    for xc in centres(x1, x2, size, pitch, margin):
        for yc in centres(y1, y2, size, pitch, margin):
            square(layer, xc, yc, size)


# ---------------------------------------------------------------------------
# Vias
# ---------------------------------------------------------------------------

stack_order = ["li", "met1", "met2", "met3", "met4"]
cut_of      = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
pad_of      = {"li": 0.4, "met1": 0.6, "met2": 0.6, "met3": 0.8, "met4": 0.8}


def via_stack(x, y, lower, upper):
    levels = stack_order[stack_order.index(lower):stack_order.index(upper) + 1]
    for metal in levels:
        square(metal, x, y, pad_of[metal])
    for metal in levels[:-1]:
        cut, size = cut_of[metal]
        square(cut, x, y, size)


# ---------------------------------------------------------------------------
# 5 V NMOS
# ---------------------------------------------------------------------------
# Gates run along y, with the poly 0.44 um past the diffusion at both ends
# and contacted at the head end only. S/D columns sit 0.06 um from the gate,
# as the kit's own generator draws them.

sd_space = 0.29           # diffusion from gate to gate, or past the last gate
poly_ext = 0.44
endcap   = 0.13


def nmos(x0, y0, w, l, fingers, head, tab=False):
    """Diffusion from x0 with bottom y0; returns gates, S/D columns and the head line.

    With tab, each gate gets a 0.13 um endcap and a single contact on a
    narrow poly tab. On the follower this takes 0.8 fF off INT.
    """
    length = fingers * l + (fingers + 1) * sd_space
    box("diff", x0, y0, x0 + length, y0 + w)
    box("nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + w + 0.125)
    box("hvntm", x0 - 0.185, y0 - 0.185, x0 + length + 0.185, y0 + w + 0.185)

    gates, columns = [], []
    for k in range(fingers + 1):
        xc = x0 + sd_space / 2 + k * (l + sd_space)
        columns.append(xc)
        for yc in centres(y0, y0 + w, 0.17, 0.34, 0.075):
            square("licon", xc, yc, 0.17)
        box("li", xc - 0.085, y0 - 0.02, xc + 0.085, y0 + w + 0.02)
        if k < fingers:
            gates.append((xc + sd_space / 2, xc + sd_space / 2 + l))

    head_y = y0 + w + 0.275 if head == "top" else y0 - 0.275
    for left, right in gates:
        if tab:
            xc = (left + right) / 2
            box("poly", left, y0 - endcap, right, y0 + w + endcap)
            box("poly", xc - 0.185, head_y - 0.165, xc + 0.185, head_y + 0.165)
            box("poly", xc - 0.185, min(head_y, y0), xc + 0.185, max(head_y, y0 + w))
            square("licon", xc, head_y, 0.17)
            square("npc", xc, head_y, 0.37)
            box("li", xc - 0.165, head_y - 0.165, xc + 0.165, head_y + 0.165)
            continue
        box("poly", left, y0 - poly_ext, right, y0 + w + poly_ext)
        cuts = centres(left, right, 0.17, 0.34, 0.155)
        for xc in cuts:
            square("licon", xc, head_y, 0.17)
        box("npc", cuts[0] - 0.185, head_y - 0.185, cuts[-1] + 0.185, head_y + 0.185)
        box("li", left, head_y - 0.085, right, head_y + 0.085)
    return {"x1": x0, "x2": x0 + length, "y1": y0, "y2": y0 + w, "gates": gates,
            "columns": columns, "head_y": head_y}


def sd_metal(device, k, y_to=None):
    """met1 on an S/D column, optionally run on to y_to."""
    xc = device["columns"][k]
    y1, y2 = device["y1"], device["y2"]
    for yc in centres(y1, y2, 0.17, 0.36, 0.1):
        square("mcon", xc, yc, 0.17)
    if y_to is not None:
        y1, y2 = min(y1, y_to), max(y2, y_to)
    return box("met1", xc - 0.115, y1, xc + 0.115, y2)


def gate_metal(device, k):
    left, right = device["gates"][k]
    hy = device["head_y"]
    for xc in centres(left, right, 0.17, 0.36, 0.075):
        square("mcon", xc, hy, 0.17)
    return box("met1", left + 0.02, hy - 0.115, right - 0.02, hy + 0.115)


def tap_ring(x1, y1, x2, y2, width, implant):
    """Tap ring with its inner edge on the box; returns the li centre lines."""
    o1x, o1y, o2x, o2y = x1 - width, y1 - width, x2 + width, y2 + width
    for side in ((o1x, o1y, o2x, y1), (o1x, y2, o2x, o2y), (o1x, y1, x1, y2), (x2, y1, o2x, y2)):
        box("tap", *side)
        box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    left, bottom, right, top_line = x1 - width / 2, y1 - width / 2, x2 + width / 2, y2 + width / 2
    box("li", left - 0.085, bottom - 0.085, right + 0.085, bottom + 0.085)
    box("li", left - 0.085, top_line - 0.085, right + 0.085, top_line + 0.085)
    box("li", left - 0.085, bottom - 0.085, left + 0.085, top_line + 0.085)
    box("li", right - 0.085, bottom - 0.085, right + 0.085, top_line + 0.085)
    for yc in (bottom, top_line):
        for xc in centres(x1, x2, 0.17, 0.34, 0.2):
            square("licon", xc, yc, 0.17)
    for xc in (left, right):
        for yc in centres(y1, y2, 0.17, 0.34, 0.2):
            square("licon", xc, yc, 0.17)
    return {"left": left, "right": right, "bottom": bottom, "top": top_line,
            "outer": (o1x, o1y, o2x, o2y)}


def ring_around(device, width=0.29):
    """p+ ring 0.38 um clear of the diffusion and of the poly ends."""
    return tap_ring(device["x1"] - 0.38, device["y1"] - poly_ext - 0.38,
                    device["x2"] + 0.38, device["y2"] + poly_ext + 0.38, width, "psdm")


def source_to_ring(device, k, ring):
    """li from an S/D column sideways into the ring beside it."""
    xc = device["columns"][k]
    edge = ring["left"] if xc < (device["x1"] + device["x2"]) / 2 else ring["right"]
    box("li", min(xc, edge) - 0.085, device["y1"] - 0.02, max(xc, edge) + 0.085, device["y2"] + 0.02)


def ring_mcons(ring, side, low, high):
    line = ring[side]
    for xc in centres(low, high, 0.17, 0.36, 0.05):
        square("mcon", xc, line, 0.17)


# ---------------------------------------------------------------------------
# Sinks and clamp, on the substrate below R_z
# ---------------------------------------------------------------------------
# The sinks share one diffusion, S D S D, so G has two drain columns.

rail_y1, rail_y2 = 0.25, 0.65
ring_bottom_outer = 0.3

ring_inner_y1 = ring_bottom_outer + 0.29
sink_y0 = ring_inner_y1 + 0.38 + poly_ext
sinks = nmos(0.5 + 0.29 + 0.38, sink_y0, sink_w, sink_l, sink_count, "bottom")
sink_ring = ring_around(sinks)
sink_drains = list(range(1, sink_count + 1, 2))
source_to_ring(sinks, 0, sink_ring)
for k in range(2, sink_count + 1, 2):
    if k == sink_count:
        source_to_ring(sinks, k, sink_ring)
    else:
        xc = sinks["columns"][k]
        box("li", xc - 0.085, sinks["y1"] - 0.02, xc + 0.085, sink_ring["top"])
box("li", sinks["gates"][0][0], sinks["head_y"] - 0.085, sinks["gates"][-1][1], sinks["head_y"] + 0.085)
nsf_metal = box("met1", sinks["gates"][0][0] + 0.02, sinks["head_y"] - 0.115,
                sinks["gates"][-1][1] - 0.02, sinks["head_y"] + 0.115)
for left, right in sinks["gates"]:
    for xc in centres(left, right, 0.17, 0.36, 0.075):
        square("mcon", xc, sinks["head_y"], 0.17)

clamp_x0 = sink_ring["outer"][2] + 0.8 + 0.29 + 0.38
clamp = nmos(clamp_x0, sink_y0, clamp_w, clamp_l, 1, "bottom")
clamp_ring = ring_around(clamp)
source_to_ring(clamp, 0, clamp_ring)
clamp_gate = gate_metal(clamp, 0)

trunk_y1, trunk_y2 = sink_ring["outer"][3] + 0.4, sink_ring["outer"][3] + 0.8

# ---------------------------------------------------------------------------
# R_z: straight res_high_po segments joined in series by li
# ---------------------------------------------------------------------------
# The marker covers exactly the body between the head contacts, so the
# segment lengths add up to the schematic's l. Segment 0 is on the right,
# its bottom head is G, and the last segment's top head is FILM.

head_contact = 2.0
head_poly    = head_contact + 0.08
ring_clear   = 0.48
rz_ring_w    = 0.17

rz_ring_x1 = 0.5 + rz_ring_w
rz_ring_y1 = trunk_y2 + 0.4 + rz_ring_w
poly_x1    = rz_ring_x1 + ring_clear
body_y1    = rz_ring_y1 + ring_clear + head_poly
body_y2    = body_y1 + rz_segment_l
poly_x2    = poly_x1 + (rz_segments - 1) * rz_pitch + rz_w

rz_heads = {}
for index_from_right in range(rz_segments):
    x1 = poly_x2 - rz_w - index_from_right * rz_pitch
    x2 = x1 + rz_w
    box("poly", x1, body_y1 - head_poly, x2, body_y2 + head_poly)
    box("polyres", x1, body_y1, x2, body_y2)
    box("npc", x1 - 0.095, body_y1 - head_poly - 0.095, x2 + 0.095, body_y2 + head_poly + 0.095)
    xc = (x1 + x2) / 2
    for end, (y1, y2) in (("bottom", (body_y1 - head_contact, body_y1)),
                          ("top", (body_y2, body_y2 + head_contact))):
        box("licon", xc - 0.095, y1, xc + 0.095, y2)
        rz_heads[(index_from_right, end)] = box("li", x1, y1 - 0.08, x2, y2 + 0.08)

for k in range(rz_segments - 1):
    end = "top" if k % 2 == 0 else "bottom"
    a, b = rz_heads[(k, end)], rz_heads[(k + 1, end)]
    box("li", b[0], a[1], a[2], a[3])

box("rpm", poly_x1 - 0.46, body_y1 - head_poly - 0.2, poly_x2 + 0.46, body_y2 + head_poly + 0.2)
rz_ring = tap_ring(rz_ring_x1, rz_ring_y1, poly_x2 + ring_clear,
                   body_y2 + head_poly + ring_clear, rz_ring_w, "psdm")
box("psdm", *[v + d for v, d in zip(rz_ring["outer"], (-0.125, -0.125, 0.125, 0.125))])

g_head = rz_heads[(0, "bottom")]
film_end = "top" if rz_segments % 2 else "bottom"
film_head = rz_heads[(rz_segments - 1, film_end)]
for head in (g_head, film_head):
    hx = (head[0] + head[2]) / 2
    for yc in centres(head[1], head[3], 0.17, 0.36, 0.1):
        square("mcon", hx, yc, 0.17)
    box("met1", hx - 0.125, head[1] + 0.025, hx + 0.125, head[3] - 0.025)

# R_z's ring to the sink ring, under the G trunk
for xc in (2.0, 10.0, 18.0):
    box("li", xc - 0.5, sink_ring["top"] - 0.085, xc + 0.5, rz_ring["bottom"] + 0.085)

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# One met3 sheet is every bottom plate (VSS). Top plates of C_F are joined
# on met4 as FILM, and XCG's own plate is G.

pitch    = cf_unit + unit_gap
array_x0 = rz_ring["outer"][2] + 0.125 + 1.5
array_y0 = 2.0
plate    = {}
if rz_ring["outer"][3] > array_y0 + cf_rows * pitch - unit_gap / 2:
    raise SystemExit("R_z is taller than the capacitor array")


def mim(x1, y1, side):
    box("capm", x1, y1, x1 + side, y1 + side)
    cut_array("via3", x1, y1, x1 + side, y1 + side, 0.2, via3_pitch, 0.3)
    return box("met4", x1 + 0.195, y1 + 0.195, x1 + side - 0.195, y1 + side - 0.195)


def unit_origin(column, row):
    return (array_x0 + unit_gap / 2 + column * pitch, array_y0 + row * pitch)


for column in range(cf_columns):
    for row in range(cf_rows):
        if (column, row) != (0, 0):
            plate[(column, row)] = mim(*unit_origin(column, row), cf_unit)

array_x2 = array_x0 + cf_columns * pitch
array_y2 = array_y0 + cf_rows * pitch - unit_gap / 2
box("met3", array_x0, array_y0 + pitch - unit_gap / 2, array_x2, array_y2)
box("met3", array_x0 + pitch, 0.0, array_x2, array_y0 + pitch - unit_gap / 2)

for (column, row), (x1, y1, x2, y2) in plate.items():
    if (column + 1, row) in plate:
        ym = (y1 + y2) / 2
        box("met4", x2 - 1.0, ym - 2.0, plate[(column + 1, row)][0] + 1.0, ym + 2.0)
    if (column, row + 1) in plate:
        xm = (x1 + x2) / 2
        box("met4", xm - 2.0, y2 - 1.0, xm + 2.0, plate[(column, row + 1)][1] + 1.0)

slot_x0, slot_x2 = array_x0, array_x0 + pitch
cg_x1 = unit_origin(1, 0)[0] - unit_gap - cg_unit
cg_y1 = unit_origin(0, 1)[1] - unit_gap - cg_unit
cg_plate = mim(cg_x1, cg_y1, cg_unit)
box("met3", cg_x1 - unit_gap / 2, cg_y1 - unit_gap / 2, slot_x2, array_y0 + pitch - unit_gap / 2)

# ---------------------------------------------------------------------------
# Follower in its isolated p-well
# ---------------------------------------------------------------------------
# Deep n-well with an n-well ring 0.55 um outside to 1.03 um inside its
# edge and an n+ tap on the edge, as Magic's own generator draws it. The
# p-well is G through the body ring, and so is the tap, so that the well
# junction carries no supply into G.

well_clear = 0.21         # p+ ring to the inner n-well edge, at least 0.13

follower_ring_w = 0.29
ring_span_x = follower_l + 2 * sd_space + 2 * 0.38 + 2 * follower_ring_w
ring_span_y = follower_w + 2 * poly_ext + 2 * 0.38 + 2 * follower_ring_w
dn_x1 = slot_x0 + 0.3 + 0.55
dn_y1 = trunk_y2 + 0.5 + 0.55
dn_x2 = dn_x1 + 2 * 1.03 + 2 * well_clear + ring_span_x
dn_y2 = dn_y1 + 2 * 1.03 + 2 * well_clear + ring_span_y
box("dnwell", dn_x1, dn_y1, dn_x2, dn_y2)
box("nwell", dn_x1 - 0.55, dn_y1 - 0.55, dn_x2 + 0.55, dn_y1 + 1.03)
box("nwell", dn_x1 - 0.55, dn_y2 - 1.03, dn_x2 + 0.55, dn_y2 + 0.55)
box("nwell", dn_x1 - 0.55, dn_y1 - 0.55, dn_x1 + 1.03, dn_y2 + 0.55)
box("nwell", dn_x2 - 1.03, dn_y1 - 0.55, dn_x2 + 0.55, dn_y2 + 0.55)
well_ring = tap_ring(dn_x1 + 0.155, dn_y1 + 0.155, dn_x2 - 0.155, dn_y2 - 0.155, 0.37, "nsdm")

follower_x0 = dn_x1 + 1.03 + well_clear + follower_ring_w + 0.38
follower_y0 = dn_y1 + 1.03 + well_clear + follower_ring_w + 0.38 + poly_ext
follower = nmos(follower_x0, follower_y0, follower_w, follower_l, 1, "top", tab=True)
body_ring = ring_around(follower, follower_ring_w)
source_to_ring(follower, 0, body_ring)
int_x = sum(follower["gates"][0]) / 2
square("mcon", int_x, follower["head_y"], 0.17)
int_gate = square("met1", int_x, follower["head_y"], 0.32)

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# VSS rail on met1 under every substrate ring, up to the bottom plate
rail_x2 = array_x2 - 2.0
box("met1", sink_ring["left"] - 0.2, rail_y1, rail_x2, rail_y2)
ring_mcons(sink_ring, "bottom", sink_ring["left"], sink_ring["right"])
ring_mcons(clamp_ring, "bottom", clamp_ring["left"], clamp_ring["right"])
rail_y = (rail_y1 + rail_y2) / 2
for xc in centres(array_x0 + pitch + 1.0, rail_x2 - 0.5, 0.6, 4.0, 0.0):
    via_stack(xc, rail_y, "met1", "met3")

# G trunk above the sinks, from R_z's head to XCG's pad
g_x = (g_head[0] + g_head[2]) / 2
pad_x = cg_x1 - 1.34 - 0.2 - pad_of["met3"] / 2
trunk_x1 = min(g_x, sinks["columns"][sink_drains[0]]) - 0.2
trunk_x2 = max(clamp["columns"][1], pad_x) + 0.2
box("met1", trunk_x1, trunk_y1, trunk_x2, trunk_y2)
box("met1", g_x - 0.15, trunk_y1, g_x + 0.15, g_head[1] + 0.5)
for k in sink_drains:
    sd_metal(sinks, k, trunk_y2)
sd_metal(clamp, 1, trunk_y2)

# Follower source, body ring and deep n-well tap down to the trunk
body_x = (body_ring["left"] + body_ring["right"]) / 2
ring_mcons(body_ring, "bottom", body_x - 0.6, body_x + 0.6)
ring_mcons(well_ring, "bottom", body_x - 0.6, body_x + 0.6)
box("met1", body_x - 0.6, trunk_y1, body_x + 0.6, body_ring["bottom"] + 0.115)

# Follower drain up across the well tap, uncontacted there, to VDD
sd_metal(follower, 1, well_ring["top"])
vdd_metal = box("met1", follower["columns"][1] - 0.6, well_ring["top"] - 0.15,
                follower["columns"][1] + 0.6, well_ring["top"] + 0.15)

# G to XCG's top plate through a met3 pad clear of the bottom plate
pad_y = cg_y1 + 0.8
box("met1", pad_x - 0.15, trunk_y1, pad_x + 0.15, pad_y)
via_stack(pad_x, pad_y, "met1", "met4")
box("met4", pad_x - 0.4, pad_y - 0.4, cg_plate[0] + 1.0, pad_y + 0.4)

# FILM from the last segment to the nearest C_F plate
film_x = (film_head[0] + film_head[2]) / 2
film_y = film_head[3] - 0.6 if film_end == "top" else film_head[1] + 0.6
via_stack(film_x, film_y, "met1", "met4")
target = plate[(0, 1)] if film_end == "bottom" else plate[(0, cf_rows - 1)]
box("met4", film_x - 0.4, film_y - 0.4, target[0] + 1.0, film_y + 0.4)

# ---------------------------------------------------------------------------
# Implant marker, labels
# ---------------------------------------------------------------------------

# Two boxes, so that the marker stays off R_z
box("hvi", 0.3, 0.1, clamp_ring["outer"][2] + 0.5, sink_ring["outer"][3] + 0.2)
box("hvi", slot_x0, sink_ring["outer"][3] - 0.5, dn_x2 + 0.55 + 0.5, dn_y2 + 0.55 + 0.3)

label("met1", "VSS", sink_ring["left"] + 1.0, rail_y)
label("met1", "G", (trunk_x1 + trunk_x2) / 2, (trunk_y1 + trunk_y2) / 2)
label("met1", "INT", (int_gate[0] + int_gate[2]) / 2, (int_gate[1] + int_gate[3]) / 2)
label("met1", "NSF", (nsf_metal[0] + nsf_metal[2]) / 2, (nsf_metal[1] + nsf_metal[3]) / 2)
label("met1", "CLAMP", (clamp_gate[0] + clamp_gate[2]) / 2, (clamp_gate[1] + clamp_gate[3]) / 2)
label("met1", "VDD", (vdd_metal[0] + vdd_metal[2]) / 2, (vdd_metal[1] + vdd_metal[3]) / 2)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sutter_bias_loop.gds")
