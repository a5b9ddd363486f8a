#!/usr/bin/env python3
# ===========================================================================
# sutter_range_bank.py   range bank layout, MIM array and switch
# ===========================================================================

import os

import klayout.db as db

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

unit_side      = 5.6      # C_a unit, every MIM unit of the array follows it
unit_gap       = 1.2      # capm to capm
plate_margin   = 1.0      # bottom plate past the outer capm edges
mos_cap_units  = 29       # non-MIM units on CB
mos_cap_w      = 1.0
mos_cap_l      = 0.6

# C_b units as offsets from C_a in the 3 x 3 core, centroid on C_a
cb_offsets     = [(1, 0), (-1, -1), (0, 1)]

strap_width    = 0.3      # met4 minimum, INT and CB in the array
switch_gap     = 1.2      # INT contacts either side of the INT strap
track_width    = 0.3
track_pitch    = 0.6
stub_width     = 0.26

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

layers = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "psdm":   (94, 20), "nsdm":  (93, 44), "hvi":   (75, 20), "hvntm": (125, 20),
    "poly":   (66, 20), "npc":   (95, 20), "licon": (66, 44), "li":    (67, 20),
    "mcon":   (67, 44), "met1":  (68, 20), "via":   (68, 44), "met2":  (69, 20),
    "via2":   (69, 44), "met3":  (70, 20), "via3":  (70, 44), "capm":  (89, 44),
    "met4":   (71, 20),
}
label_layers = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sutter_range_bank")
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


def wire(layer, points, width):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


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
# MOS strips
# ---------------------------------------------------------------------------
# Gates are vertical, with the poly contact on the head side and a short
# endcap on the other. S/D contacts sit 0.17 um from the gate edge, not the
# usual 0.145 um, so that met1 stubs on an S/D contact and on the gate
# contact beside it keep their spacing when both leave on the head side.

contact_offset = 0.17
end_extension  = 0.145    # diffusion past an end contact centre
head_extension = 0.485    # poly past diffusion on the head side
head_contact   = 0.32     # poly contact centre past diffusion
endcap         = 0.13


def contact_column(xc, y1, y2):
    count = max(1, int((y2 - y1 - 0.29) / 0.34 + 1e-6) + 1)
    span = 0.17 + (count - 1) * 0.34
    first = (y1 + y2) / 2 - span / 2
    centres = [first + 0.085 + k * 0.34 for k in range(count)]
    for yc in centres:
        square("licon", xc, yc, 0.17)
    box("li", xc - 0.085, centres[0] - 0.165, xc + 0.085, centres[-1] + 0.165)
    return centres


def mos_strip(x0, y0, w, lengths, head, offset=contact_offset, contacts=True):
    end = offset + end_extension
    x = x0 + end
    gates, sd = [], [x0 + end - offset]
    for k, length in enumerate(lengths):
        gates.append((x, x + length))
        x += length
        sd.append(x + offset)
        x += 2 * offset if k < len(lengths) - 1 else end
    box("diff", x0, y0, x, y0 + w)

    for left, right in gates:
        if head == "top":
            box("poly", left, y0 - endcap, right, y0 + w + head_extension)
        else:
            box("poly", left, y0 - head_extension, right, y0 + w + endcap)

    columns = [contact_column(xc, y0, y0 + w) for xc in sd]
    head_y = y0 + w + head_contact if head == "top" else y0 - head_contact
    if contacts:
        for left, right in gates:
            xc = (left + right) / 2
            square("licon", xc, head_y, 0.17)
            square("npc", xc, head_y, 0.37)
            box("li", left, head_y - 0.085, right, head_y + 0.085)
    sd_end = [column[-1] if head == "top" else column[0] for column in columns]
    return {"x1": x0, "x2": x, "y1": y0, "y2": y0 + w, "gates": gates, "sd": sd,
            "sd_end": sd_end, "head_y": head_y, "head": head}


def sd_to_ring(strip, k, ring_y):
    # li from an S/D column to the ring, on the side away from the heads
    xc = strip["sd"][k]
    if strip["head"] == "top":
        box("li", xc - 0.085, ring_y, xc + 0.085, strip["y1"] + 0.1)
    else:
        box("li", xc - 0.085, strip["y2"] - 0.1, xc + 0.085, ring_y)


def diode(strip, k, g):
    xc = strip["sd"][k]
    left, right = strip["gates"][g]
    hy = strip["head_y"]
    if strip["head"] == "top":
        box("li", xc - 0.085, strip["y2"] - 0.1, xc + 0.085, hy + 0.085)
    else:
        box("li", xc - 0.085, hy - 0.085, xc + 0.085, strip["y1"] + 0.1)
    box("li", min(xc, left), hy - 0.085, max(xc, right), hy + 0.085)


def ring(x1, y1, x2, y2, kind):
    # tap ring whose inner edge is the given box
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
        count = int((cx2 - cx1 - 0.6) / 0.34) + 1
        start = (cx1 + cx2) / 2 - (count - 1) * 0.17
        for k in range(count):
            square("licon", start + k * 0.34, ya, 0.17)
    for xa in (cx1, cx2):
        count = int((cy2 - cy1 - 0.6) / 0.34) + 1
        start = (cy1 + cy2) / 2 - (count - 1) * 0.17
        for k in range(count):
            square("licon", xa, start + k * 0.34, 0.17)
    return {"left": cx1, "right": cx2, "bottom": cy1, "top": cy2,
            "outer": (o1[0], o1[1], o2[0], o2[1])}


def ring_around(strips, kind, head):
    # 0.38 um to every diffusion, 0.3 um past the poly heads
    x1 = min(s["x1"] for s in strips) - 0.38
    x2 = max(s["x2"] for s in strips) + 0.38
    y1 = min(s["y1"] for s in strips) - (0.785 if head == "bottom" else 0.38)
    y2 = max(s["y2"] for s in strips) + (0.785 if head == "top" else 0.38)
    tap = ring(x1, y1, x2, y2, kind)
    if kind == "p":
        box("nsdm", x1 + 0.125, y1 + 0.125, x2 - 0.125, y2 - 0.125)
        box("hvntm", x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195)
    else:
        box("psdm", x1 + 0.125, y1 + 0.125, x2 - 0.125, y2 - 0.125)
        outer = tap["outer"]
        box("nwell", outer[0] - 0.33, outer[1] - 0.33, outer[2] + 0.33, outer[3] + 0.33)
    return tap


def strip_span(count, length, offset):
    return count * length + (count - 1) * 2 * offset + 2 * (offset + end_extension)


# ---------------------------------------------------------------------------
# Tracks between the rows
# ---------------------------------------------------------------------------
# Row A above the tracks has its heads and stubs facing down, row B below
# has them facing up. Every terminal reaches its net's met2 track by a
# straight met1 stub.

track_order = ["INT", "CB", "ON", "RANGEB", "VSS", "VDD", "PARK", "PREF", "MID", "RANGE", "NB"]
stubs = {net: [] for net in track_order}
drops = {net: [] for net in track_order}


def stub(net, x, y):
    square("mcon", x, y, 0.17)
    stubs[net].append((x, y))


def terminal(net, strip, kind, k):
    if kind == "g":
        stub(net, sum(strip["gates"][k]) / 2, strip["head_y"])
    else:
        stub(net, strip["sd"][k], strip["sd_end"][k])


# ---------------------------------------------------------------------------
# MIM array
# ---------------------------------------------------------------------------
# Every unit has the same capm square, met4 plate 0.2 um inside it and a
# via3 array, so C_a and each C_b unit carry the same plate fringe.

pitch = unit_side + unit_gap
roles = {(i, j): "dummy" for i in range(-2, 3) for j in range(-2, 3)}
roles[(0, 0)] = "ca"
for offset in cb_offsets:
    roles[offset] = "cb"

plates = {}
for (i, j), role in roles.items():
    cx, cy = i * pitch, j * pitch
    side = unit_side
    half = side / 2
    box("capm", cx - half, cy - half, cx + half, cy + half)
    plates[(i, j)] = box("met4", cx - half + 0.2, cy - half + 0.2, cx + half - 0.2, cy + half - 0.2)
    count = int((side - 0.8) / 0.4 + 1e-6) + 1
    start = -(count - 1) * 0.2
    for a in range(count):
        for b in range(count):
            square("via3", cx + start + a * 0.4, cy + start + b * 0.4, 0.2)

plate_edge = 2 * pitch + unit_side / 2 + plate_margin
box("met3", -plate_edge, -plate_edge, plate_edge, plate_edge)

# ---------------------------------------------------------------------------
# Row A: switch in the middle, non-MIM units either side
# ---------------------------------------------------------------------------

x_int   = pitch / 2
x_cb    = (-1.5 * pitch, 1.5 * pitch)
y_row_a = -plate_edge - 5.2

caps_left  = (mos_cap_units + 1) // 2
caps_right = mos_cap_units // 2
cap_offset = 0.145

xsn = mos_strip(x_int - switch_gap - 2 * contact_offset - 0.5 - end_extension, y_row_a, 1.0, [0.5], "bottom")
left_x0 = xsn["x1"] - 0.6 - strip_span(caps_left, mos_cap_l, cap_offset)
caps_a = mos_strip(left_x0, y_row_a, mos_cap_w, [mos_cap_l] * caps_left, "bottom",
                   offset=cap_offset, contacts=False)
ring_a = ring_around([caps_a, xsn], "p", "bottom")

# n-tap to p-tap 0.76 um on either side of the switch's n-well
xsp = mos_strip(x_int + switch_gap - end_extension, y_row_a, 4.0, [0.5], "bottom")
ring_p_a = ring_around([xsp], "n", "bottom")

right_x0 = ring_p_a["outer"][2] + 0.8 + 0.29 + 0.38
caps_b = mos_strip(right_x0, y_row_a, mos_cap_w, [mos_cap_l] * caps_right, "bottom",
                   offset=cap_offset, contacts=False)
ring_b = ring_around([caps_b], "p", "bottom")

# Non-MIM units, S/D to the top ring, gates on a contacted poly bar
cap_taps = []
for caps, tap in ((caps_a, ring_a), (caps_b, ring_b)):
    for k in range(len(caps["sd"])):
        sd_to_ring(caps, k, tap["top"])
    bar_y = caps["head_y"]
    box("poly", caps["gates"][0][0], bar_y - 0.165, caps["gates"][-1][1], bar_y + 0.165)
    centres = [(left + right) / 2 for left, right in caps["gates"]]
    for xc in centres:
        square("licon", xc, bar_y, 0.17)
    box("npc", centres[0] - 0.185, bar_y - 0.185, centres[-1] + 0.185, bar_y + 0.185)
    box("li", centres[0] - 0.165, bar_y - 0.085, centres[-1] + 0.165, bar_y + 0.085)
    cap_taps += [(xc, bar_y) for xc in centres[1::4]]

# Switch
terminal("CB",     xsn, "sd", 0)
terminal("ON",     xsn, "g", 0)
terminal("INT",    xsn, "sd", 1)
terminal("INT",    xsp, "sd", 0)
terminal("RANGEB", xsp, "g", 0)
terminal("CB",     xsp, "sd", 1)

# Ring taps
stub("VSS", ring_a["left"] + 0.6, ring_a["bottom"])
stub("VDD", ring_p_a["right"], ring_p_a["bottom"])

# Bottom plate to the row A rings
for tap in (ring_a, ring_b):
    for xs in (tap["left"] + 1.0, tap["right"] - 1.0):
        via_stack(xs, tap["top"], "li", "met2", skip_pads=("li",))
        square("via2", xs, tap["top"], 0.2)
        box("met3", xs - 0.25, tap["top"] - 0.25, xs + 0.25, -plate_edge + 0.01)

channel_top = min(ring_a["outer"][1], ring_b["outer"][1], ring_p_a["outer"][1] - 0.33) - 0.5
track_y = {net: channel_top - k * track_pitch for k, net in enumerate(track_order)}
channel_bottom = track_y[track_order[-1]] - 0.5

# ---------------------------------------------------------------------------
# Row B: park bias, park switch and RANGE decode
# ---------------------------------------------------------------------------
# The isolated p-well of XDT takes the left end, so that its deep n-well
# stays 4.5 um from every other n-well.

y_top_b = channel_bottom - 0.33 - 0.29 - 0.785


def strip_top(x0, w, lengths):
    return mos_strip(x0, y_top_b - w, w, lengths, "top")


# XDT in its isolated p-well, body on MID
dn_left = -plate_edge + 0.6
xdt = strip_top(dn_left + 1.03 + 0.3 + 0.29 + 0.38, 2.0, [4.0])
ring_dt = ring_around([xdt], "p", "top")
dn = (ring_dt["outer"][0] - 1.33, ring_dt["outer"][1] - 1.33,
      ring_dt["outer"][2] + 1.33, ring_dt["outer"][3] + 1.33)
box("dnwell", *dn)
box("nwell", dn[0] - 0.4, dn[1] - 0.4, dn[2] + 0.4, dn[1] + 1.03)
box("nwell", dn[0] - 0.4, dn[3] - 1.03, dn[2] + 0.4, dn[3] + 0.4)
box("nwell", dn[0] - 0.4, dn[1] - 0.4, dn[0] + 1.03, dn[3] + 0.4)
box("nwell", dn[2] - 1.03, dn[1] - 0.4, dn[2] + 0.4, dn[3] + 0.4)
ring_dn = ring(dn[0] + 0.46, dn[1] + 0.46, dn[2] - 0.46, dn[3] - 0.46, "n")
diode(xdt, 0, 0)
sd_to_ring(xdt, 1, ring_dt["bottom"])
terminal("PARK", xdt, "g", 0)
stub("MID", ring_dt["left"] + 0.5, ring_dt["top"])
stub("VDD", ring_dn["right"] - 0.6, ring_dn["top"])

# NMOS group
xdb = strip_top(dn[2] + 0.4 + 0.5 + 0.29 + 0.38, 2.0, [4.0])
xin = strip_top(xdb["x2"] + 0.6, 1.0, [0.5, 0.5])
xps = strip_top(xin["x2"] + 0.6, 0.5, [4.0])
ring_n = ring_around([xdb, xin, xps], "p", "top")
diode(xdb, 0, 0)
for strip in (xdb, xin, xps):
    sd_to_ring(strip, 1, ring_n["bottom"])

# PMOS group
xpr = strip_top(ring_n["outer"][2] + 0.3 + 0.33 + 0.33 + 0.29 + 0.38, 2.0, [4.0, 4.0])
xpk = strip_top(xpr["x2"] + 0.6, 1.0, [0.5])
xip = strip_top(xpk["x2"] + 0.6, 2.0, [0.5, 0.5])
ring_p = ring_around([xpr, xpk, xip], "n", "top")
diode(xpr, 0, 0)
box("li", xpr["gates"][0][1] - 0.1, xpr["head_y"] - 0.085, xpr["gates"][1][0] + 0.1, xpr["head_y"] + 0.085)
for strip in (xpr, xip):
    sd_to_ring(strip, 1, ring_p["bottom"])

terminal("MID",    xdb, "g", 0)
terminal("RANGEB", xin, "sd", 0)
terminal("RANGE",  xin, "g", 0)
terminal("RANGEB", xin, "g", 1)
terminal("ON",     xin, "sd", 2)
terminal("PREF",   xps, "sd", 0)
terminal("NB",     xps, "g", 0)
terminal("PREF",   xpr, "g", 0)
terminal("PARK",   xpr, "sd", 2)
terminal("CB",     xpk, "sd", 0)
terminal("ON",     xpk, "g", 0)
terminal("PARK",   xpk, "sd", 1)
terminal("RANGEB", xip, "sd", 0)
terminal("RANGE",  xip, "g", 0)
terminal("RANGEB", xip, "g", 1)
terminal("ON",     xip, "sd", 2)
stub("VSS", ring_n["left"] + 0.3, ring_n["top"])
stub("VDD", ring_p["left"] + 0.3, ring_p["top"])

# Gate bar taps, clear of the other CB stubs
for xc, yc in cap_taps:
    if all(abs(xc - xb) > 0.45 for xb, _ in stubs["CB"]):
        stub("CB", xc, yc)

# ---------------------------------------------------------------------------
# Straps from the array
# ---------------------------------------------------------------------------

half_pitch = pitch / 2
int_path = [(0, 0), (0, -half_pitch), (x_int, -half_pitch), (x_int, track_y["INT"])]
cb_east  = [(pitch, 0), (x_cb[1], 0), (x_cb[1], track_y["CB"])]
cb_west  = [(0, pitch), (0, 3 * half_pitch), (x_cb[0], 3 * half_pitch), (x_cb[0], track_y["CB"])]
cb_low   = [(-pitch, -pitch), (x_cb[0], -pitch)]
straps = (int_path, cb_east, cb_west, cb_low)
for path in straps:
    wire("met4", path, strap_width)
via_stack(x_int, track_y["INT"], "met2", "met4")
drops["INT"].append(x_int)
for xc in x_cb:
    via_stack(xc, track_y["CB"], "met2", "met4")
    drops["CB"].append(xc)

# Dummy ties, met4 tab and via3 into the first gap free of straps
strap_boxes = []
for path in straps:
    for (x1, y1), (x2, y2) in zip(path, path[1:]):
        strap_boxes.append((min(x1, x2) - 0.15, min(y1, y2) - 0.15, max(x1, x2) + 0.15, max(y1, y2) + 0.15))


def clear(tab):
    return all(tab[0] >= sx2 + 0.3 or sx1 >= tab[2] + 0.3 or tab[1] >= sy2 + 0.3 or sy1 >= tab[3] + 0.3
               for sx1, sy1, sx2, sy2 in strap_boxes)


reach = unit_side / 2 + unit_gap / 2
tab_depth = 0.2 + unit_gap / 2 + 0.165
for (i, j), role in sorted(roles.items()):
    if role != "dummy":
        continue
    cx, cy = i * pitch, j * pitch
    px1, py1, px2, py2 = plates[(i, j)]
    tabs = [
        ((cx - 0.6, py1 - tab_depth, cx + 0.6, py1), [(cx - 0.2, cy - reach), (cx + 0.2, cy - reach)]),
        ((px1 - tab_depth, cy - 0.6, px1, cy + 0.6), [(cx - reach, cy - 0.2), (cx - reach, cy + 0.2)]),
        ((cx - 0.6, py2, cx + 0.6, py2 + tab_depth), [(cx - 0.2, cy + reach), (cx + 0.2, cy + reach)]),
        ((px2, cy - 0.6, px2 + tab_depth, cy + 0.6), [(cx + reach, cy - 0.2), (cx + reach, cy + 0.2)]),
    ]
    for tab, cuts in tabs:
        if clear(tab):
            box("met4", *tab)
            for xv, yv in cuts:
                square("via3", xv, yv, 0.2)
            break
    else:
        raise SystemExit(f"dummy unit ({i}, {j}) has no free gap")

# ---------------------------------------------------------------------------
# Tracks and stubs
# ---------------------------------------------------------------------------

for net in track_order:
    y = track_y[net]
    xs = [x for x, _ in stubs[net]] + drops[net]
    box("met2", min(xs) - 0.3, y - track_width / 2, max(xs) + 0.3, y + track_width / 2)
    for x, y_from in stubs[net]:
        toward = -1 if y_from > y else 1
        box("met1", x - stub_width / 2, y_from - toward * 0.145, x + stub_width / 2, y + toward * 0.16)
        square("via", x, y, 0.15)

# ---------------------------------------------------------------------------
# Implant marker and labels
# ---------------------------------------------------------------------------

box("hvi", dn[0] - 1.0, dn[1] - 1.0, max(ring_b["outer"][2], ring_p["outer"][2]) + 1.0,
    ring_p_a["outer"][3] + 0.33 + 0.6)

for net in ("VDD", "VSS", "RANGE", "NB", "CB", "PARK"):
    label("met2", net, min(x for x, _ in stubs[net]), track_y[net])
label("met4", "INT", x_int, track_y["INT"] + 1.0)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/sutter_range_bank.gds")
