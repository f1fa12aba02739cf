# Layout of halver_core on sky130A
import sys

import gdstk

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut space, enclosure below, enclosure above
CUT = {
    "licon": (0.17, 0.17, 0.06, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

UNIT = 27.5     # MIM unit pitch
PLATE = 25.0    # cap_mim_m3_1 unit, 25 x 25 um
MARGIN = 0.5    # met3 bottom plate beyond capm


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    layer, texttype = LABEL[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def cuts(cell, layer, x0, y0, x1, y1, margin, margin_y=None):
    size, space, _, _ = CUT[layer]
    pitch = size + space
    margin_y = margin if margin_y is None else margin_y
    columns = max(int((x1 - x0 - 2 * margin - size + 1e-6) // pitch) + 1, 0)
    rows = max(int((y1 - y0 - 2 * margin_y - size + 1e-6) // pitch) + 1, 0)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * pitch)
            y = snap(bottom + j * pitch)
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


def stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over one rectangle, with cut arrays."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for level in levels:
        box(cell, level, x0, y0, x1, y1)
    for level in levels[:-1]:
        cut = CUT_ABOVE[level]
        _, _, below, above = CUT[cut]
        cuts(cell, cut, x0, y0, x1, y1, max(below, above))


# Transistor row
# Gates run in y over one diffusion strip. Sources (even strips) drop to a met1 bus
# below, drains (odd strips) rise on met2 over the gate bar to a met2 bus above, and
# the gates join in a poly bar above the diffusion strapped in met1.

def mos(cell, x, y, kind, w, l, nf, bus=0.5, tied=False, lvt=False, drain_bus=0.5):
    sd = 0.28
    pitch = l + sd
    x_end = x + nf * l + (nf + 1) * sd
    top = y + w
    box(cell, "diff", x, y, x_end, top)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x - 0.125, y - 0.125, x_end + 0.125, top + 0.125)
    if lvt:
        box(cell, "lvtn", x - 0.18, y - 0.18, x_end + 0.18, top + 0.18)

    # gates and gate bar
    gate_left = x + sd
    gate_right = x + sd + (nf - 1) * pitch + l
    for i in range(nf):
        gx = x + sd + i * pitch
        box(cell, "poly", gx, y - 0.13, gx + l, top + 0.53)
    box(cell, "poly", gate_left - 0.06, top + 0.2, gate_right + 0.06, top + 0.53)
    box(cell, "npc", gate_left - 0.16, top + 0.18, gate_right + 0.16, top + 0.55)
    assert cuts(cell, "licon", gate_left - 0.06, top + 0.2, gate_right + 0.06, top + 0.53, 0.05, 0.08)
    box(cell, "li", gate_left - 0.14, top + 0.28, gate_right + 0.14, top + 0.45)
    cuts(cell, "mcon", gate_left - 0.06, top + 0.28, gate_right + 0.06, top + 0.45, 0.0)
    gate = box(cell, "met1", gate_left - 0.12, top + 0.25, gate_right + 0.12, top + 0.48)

    # source and drain strips
    source = box(cell, "met1", x, y - 0.5 - bus, x_end, y - 0.5)
    drain = box(cell, "met2", x, top + 0.8, x_end, top + 0.8 + drain_bus) if not tied else None
    for j in range(nf + 1):
        cx = x + sd / 2 + j * pitch
        box(cell, "li", cx - 0.085, y - 0.02, cx + 0.085, top + 0.02)
        assert cuts(cell, "licon", cx - 0.085, y, cx + 0.085, top, 0.0, 0.06)
        cuts(cell, "mcon", cx - 0.085, y - 0.02, cx + 0.085, top + 0.02, 0.0)
        tooth_bottom = min(y - 0.08, top - 0.32)
        if j % 2 == 0 or tied:
            box(cell, "met1", cx - 0.13, y - 0.5, cx + 0.13, top + 0.08)
        else:
            box(cell, "met1", cx - 0.13, tooth_bottom, cx + 0.13, top + 0.08)
            assert cuts(cell, "via1", cx - 0.13, tooth_bottom, cx + 0.13, top + 0.08, 0.055, 0.085)
            box(cell, "met2", cx - 0.13, tooth_bottom, cx + 0.13, top + 0.8)
    return {"g": gate, "s": source, "d": drain, "box": (x, y - 0.5 - bus, x_end, top + 0.8 + drain_bus)}


def ptap(cell, x0, y0, x1, y1):
    """p+ tap strip strapped in met1; the met1 is the rectangle given."""
    box(cell, "tap", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    box(cell, "psdm", x0 - 0.075, y0 - 0.075, x1 + 0.075, y1 + 0.075)
    cuts(cell, "licon", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.12)
    box(cell, "li", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    cuts(cell, "mcon", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.06)
    return box(cell, "met1", x0, y0, x1, y1)


def ntap(cell, x0, y0, x1, y1):
    box(cell, "tap", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    box(cell, "nsdm", x0 - 0.075, y0 - 0.075, x1 + 0.075, y1 + 0.075)
    cuts(cell, "licon", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.12)
    box(cell, "li", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    cuts(cell, "mcon", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.06)
    return box(cell, "met1", x0, y0, x1, y1)


# MIM arrays
# Units sit on a 27.5 um pitch. One met3 plate and one met4 plate cover each array,
# so the array is a single pair of nets.

def mim_units(cell, x, y, columns, rows, count=None):
    count = columns * rows if count is None else count
    units = []
    for k in range(count):
        i, j = k % columns, k // columns
        ux, uy = x + i * UNIT, y + j * UNIT
        box(cell, "capm", ux, uy, ux + PLATE, uy + PLATE)
        for a in range(6):
            for b in range(6):
                vx, vy = ux + 2.4 + a * 4.0, uy + 2.4 + b * 4.0
                box(cell, "via3", vx, vy, vx + 0.2, vy + 0.2)
        units.append((ux, uy))
    return units


def mim_array(cell, x, y, columns, rows, count=None):
    """Returns the bottom (met3) and top (met4) rectangles."""
    count = columns * rows if count is None else count
    mim_units(cell, x, y, columns, rows, count)
    full, rest = divmod(count, columns)
    width = columns * UNIT - (UNIT - PLATE)
    bottom = box(cell, "met3", x - MARGIN, y - MARGIN, x + width + MARGIN, y + full * UNIT - (UNIT - PLATE) + MARGIN)
    top = box(cell, "met4", x, y, x + width, y + full * UNIT - (UNIT - PLATE))
    if rest:
        ry = y + full * UNIT
        box(cell, "met3", x - MARGIN, ry - UNIT, x + rest * UNIT - (UNIT - PLATE) + MARGIN, ry + PLATE + MARGIN)
        box(cell, "met4", x, ry - UNIT + PLATE, x + rest * UNIT - (UNIT - PLATE), ry + PLATE)
    return bottom, top


def flying_capacitor(cell, x, y):
    """CF, 8 x 8 units in a ring of shorted dummy units.

    The bottom row and left column of dummies belong to the cb plate and the top row and
    right column to the ct plate, so that cb leaves the array downwards on met3 and ct
    leaves it upwards and to the right on met4 with no gap in the ring.
    """
    mim_units(cell, x + UNIT, y + UNIT, 8, 8)
    ring = [(i, j) for i in range(10) for j in range(10) if i in (0, 9) or j in (0, 9)]
    for i, j in ring:
        mim_units(cell, x + i * UNIT, y + j * UNIT, 1, 1)
    inner = 8 * UNIT - (UNIT - PLATE)
    span = 10 * UNIT - (UNIT - PLATE)

    def at(x0, y0, x1, y1):
        return x + x0, y + y0, x + x1, y + y1

    # cb: inner plate, bottom row and left column
    cb = box(cell, "met3", *at(UNIT - MARGIN, UNIT - MARGIN, UNIT + inner + MARGIN, UNIT + inner + MARGIN))
    box(cell, "met3", *at(-MARGIN, -MARGIN, span + MARGIN, PLATE + MARGIN))
    box(cell, "met3", *at(-MARGIN, -MARGIN, PLATE + MARGIN, 9 * UNIT - UNIT + PLATE + MARGIN))
    box(cell, "met3", *at(PLATE, UNIT - MARGIN, UNIT, UNIT + inner + MARGIN))
    box(cell, "met3", *at(UNIT - MARGIN, PLATE, UNIT + inner + MARGIN, UNIT))
    box(cell, "met4", *at(0, 0, span, PLATE))
    box(cell, "met4", *at(0, 0, PLATE, 8 * UNIT + PLATE))

    # ct: inner top plate, top row and right column
    ct = box(cell, "met4", *at(UNIT, UNIT, span, span))
    box(cell, "met4", *at(0, 9 * UNIT, span, span))
    box(cell, "met3", *at(-MARGIN, 9 * UNIT - MARGIN, span + MARGIN, span + MARGIN))
    box(cell, "met3", *at(9 * UNIT - MARGIN, UNIT - MARGIN, span + MARGIN, span + MARGIN))

    # dummy ties in the gaps between dummy units
    for k in range(9):
        gap = k * UNIT + PLATE + 1.15
        for m in range(30):
            along = 3.0 + m * 0.6
            box(cell, "via3", *at(gap, along, gap + 0.2, along + 0.2))
            box(cell, "via3", *at(gap, 9 * UNIT + along, gap + 0.2, 9 * UNIT + along + 0.2))
            if k < 8:
                box(cell, "via3", *at(along, gap, along + 0.2, gap + 0.2))
            if k > 0:
                box(cell, "via3", *at(9 * UNIT + along, gap, 9 * UNIT + along + 0.2, gap + 0.2))
    return cb, ct


# Deep n-well tile
# The n-well ring overlaps the deep n-well edge by 0.4 um outside and 1.2 um inside, and its
# n+ tap is strapped in met1 as the domain's high rail.

def tile(cell, x0, y0, x1, y1):
    box(cell, "dnwell", x0, y0, x1, y1)
    for rx0, ry0, rx1, ry1 in (
        (x0 - 0.4, y0 - 0.4, x1 + 0.4, y0 + 1.2), (x0 - 0.4, y1 - 1.2, x1 + 0.4, y1 + 0.4),
        (x0 - 0.4, y0 - 0.4, x0 + 1.2, y1 + 0.4), (x1 - 1.2, y0 - 0.4, x1 + 0.4, y1 + 0.4),
    ):
        box(cell, "nwell", rx0, ry0, rx1, ry1)
    ntap(cell, x0, y0, x1, y0 + 0.8)
    ntap(cell, x0, y1 - 0.8, x1, y1)
    ntap(cell, x0, y0 + 1.4, x0 + 0.8, y1 - 1.4)
    ntap(cell, x1 - 0.8, y0 + 1.4, x1, y1 - 1.4)
    box(cell, "met1", x0, y0, x0 + 0.8, y1)
    box(cell, "met1", x1 - 0.8, y0, x1, y1)


# Power switch, nfet_01v8 W 300 L 0.15 in 40 fingers of 7.5 um
# The source bus sits on a p+ tap, which ties the body to the source. Both buses are
# lifted to met3 along their whole length.

def power_switch(library, name):
    cell = library.new_cell(name)
    device = mos(cell, 0, 0, "n", 7.5, 0.15, 40, bus=2.0, drain_bus=2.0)
    ptap(cell, *device["s"])
    stack(cell, *device["s"], "met1", "met3")
    stack(cell, *device["d"], "met2", "met3")
    return cell, device


# VOUT decoupling under the decoupling MIM, nfet_01v8 W 7 L 8 fingers
# Ground reaches the met3 plate through via2 in every other gap between MIM units, since via2
# may not sit under capm. The gates rise on met2 in the other gaps and join vout below.

def mos_decap(cell, x, y, counts, gaps):
    pitch = 8.85
    ground_gaps, vout_gaps = gaps[0::2], gaps[1::2]
    for row, count in enumerate(counts):
        ry = y + row * pitch
        device = mos(cell, x, ry, "n", 7.0, 8.0, count, bus=0.6, tied=True)
        ptap(cell, *device["s"])
        gate = device["g"]
        for gx in ground_gaps:
            if device["s"][0] + 1 < gx < device["s"][2] - 1:
                box(cell, "met2", gx - 1.0, device["s"][1], gx + 1.0, device["s"][3])
                cuts(cell, "via1", gx - 1.0, device["s"][1], gx + 1.0, device["s"][3], 0.085)
                cuts(cell, "via2", gx - 1.0, device["s"][1], gx + 1.0, device["s"][3], 0.1, 0.085)
        for gx in vout_gaps:
            if gate[0] + 1 < gx < gate[2] - 1:
                box(cell, "met1", gx - 0.6, gate[1], gx + 0.6, gate[1] + 0.32)
                cuts(cell, "via1", gx - 0.6, gate[1], gx + 0.6, gate[1] + 0.32, 0.085)
    top = y + (len(counts) - 1) * pitch + 7.0 + 0.57
    for gx in vout_gaps:
        box(cell, "met2", gx - 0.9, y - 8.0, gx + 0.9, top)
    return (x, y - 8.0, x + 52 * 8.28 + 0.28, y - 3.0)


def placed(rect, x, y, mirror=False):
    x0, y0, x1, y1 = rect
    if mirror:
        return (x + x0, y - y1, x + x1, y - y0)
    return (x + x0, y + y0, x + x1, y + y1)


def put(top, cell, x, y, mirror=False):
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=mirror))


def main(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("halver_core")

    # floorplan
    cf_x, cf_y = 300.0, 140.0
    tiles_x = 610.0
    decap_x = 760.0

    # VOUT and VIN decoupling on one ground plate, VOUT below
    vout_bottom, vout_top = mim_array(top, decap_x, 0, 16, 12)
    vin_bottom, vin_top = mim_array(top, decap_x, 12 * UNIT, 16, 10)
    box(top, "met3", decap_x, vout_bottom[3] - 1, decap_x + 16 * UNIT - 2.5, vin_bottom[1] + 1)
    label(top, "met4", "vin", vin_top[0] + 10, vin_top[3] - 10)
    label(top, "met4", "vout", vout_top[0] + 10, vout_top[1] + 10)
    label(top, "met3", "gnd", vout_bottom[2] - 0.2, vout_bottom[1] + 10)
    gaps = [decap_x + i * UNIT + PLATE + 1.25 for i in range(15)]
    x0, y0, x1, y1 = mos_decap(top, decap_x + 5.0, 2.0, [52] * 46 + [36] * 3, gaps)
    box(top, "met2", x0, y0, x1, y1)
    stack(top, x0, y0, x1, y1 - 0.5, "met2", "met4")
    box(top, "met4", x0, y0, x1, vout_top[1] + 1)

    # CF with the CB bootstrap below and the CT bootstrap above
    cb, ct = flying_capacitor(top, cf_x, cf_y)
    cbh_bottom, cbh_top = mim_array(top, cf_x + UNIT, cf_y - 2 * UNIT, 8, 2)
    box(top, "met3", cbh_bottom[0], cbh_bottom[3] - 1, cbh_bottom[2], cf_y)
    cth_bottom, cth_top = mim_array(top, cf_x + UNIT, cf_y + 10 * UNIT, 8, 8)
    box(top, "met3", cth_bottom[0], cf_y + 10 * UNIT - 3.5, cth_bottom[2], cth_bottom[1] + 1)
    label(top, "met4", "ct", ct[0] + 10, ct[1] + 10)
    label(top, "met3", "cb", cb[0] + 0.3, cb[1] + 0.3)

    # M1 and M3 bootstraps, VOUTH reservoir, doubler plates
    m1h_bottom, m1h_top = mim_array(top, tiles_x, cf_y + 10 * UNIT + 10, 4, 4)
    m3h_bottom, m3h_top = mim_array(top, decap_x, 22 * UNIT + 20, 8, 6)
    reservoir_bottom, reservoir_top = mim_array(top, 10, 0, 8, 13)
    event_a_bottom, event_a_top = mim_array(top, 10, 13 * UNIT + 20, 8, 10)
    event_b_bottom, event_b_top = mim_array(top, 10, 23 * UNIT + 40, 8, 10)
    clock_a_bottom, clock_a_top = mim_array(top, cf_x, cf_y + 18 * UNIT + 30, 2, 2)
    clock_b_bottom, clock_b_top = mim_array(top, cf_x + 3 * UNIT, cf_y + 18 * UNIT + 30, 2, 2)

    # switch stack, vin at the top and vout at the bottom
    switch, device = power_switch(library, "halver_core_switch")
    tile_width, tile_height, tile_gap = 90.0, 60.0, 10.0
    tiles = {}
    for k, name in enumerate(("m1", "ct", "m3", "vout")):
        ty = cf_y + 4 * tile_height + 3 * tile_gap - (k + 1) * tile_height - k * tile_gap
        tile(top, tiles_x, ty, tiles_x + tile_width, ty + tile_height)
        sy = ty + 5.0 if k % 2 == 0 else ty + tile_height - 5.0 - 10.3
        put(top, switch, tiles_x + 3.0, sy)
        tiles[name] = {
            "tile": (tiles_x, ty, tiles_x + tile_width, ty + tile_height),
            "s": placed(device["s"], tiles_x + 3.0, sy),
            "d": placed(device["d"], tiles_x + 3.0, sy),
            "g": placed(device["g"], tiles_x + 3.0, sy),
        }
    s1a, s1b, s3a, s3b = (tiles[name] for name in ("m1", "ct", "m3", "vout"))
    left, right = s1a["s"][0], s1a["s"][2]

    # vin, S1a drain to the VIN plate
    y0, y1 = s1a["d"][1], s1a["d"][3]
    stack(top, left, y0, right, y1, "met3", "met4")
    box(top, "met4", left, y0 - 4, vin_top[0] + 5, y1 + 4)

    # m1, S1a source to S1b drain and up to its bootstrap
    box(top, "met3", left, s1b["d"][1], right, s1a["s"][3])
    box(top, "met3", 588.0, s1b["d"][1], left, s1a["s"][3])
    box(top, "met3", 588.0, s1b["d"][1], 600.0, m1h_bottom[1] + 1)
    box(top, "met3", 588.0, m1h_bottom[1], m1h_bottom[2], m1h_bottom[1] + 1)
    label(top, "met3", "m1", 590.0, s1b["d"][1] + 1)

    # ct, S1b source and S3a drain into the right column of CF
    for rect in (s1b["s"], s3a["d"]):
        box(top, "met3", ct[2] - 1, rect[1] - 2, rect[2], rect[3] + 2)

    # m3, S3a source to S3b drain and up the right channel to its bootstrap
    box(top, "met3", left, s3b["d"][1], right, s3a["s"][3])
    box(top, "met3", left, s3b["d"][1], 745.0, s3a["s"][3])
    box(top, "met3", 735.0, s3b["d"][1], 745.0, m3h_bottom[1] + 1)
    box(top, "met3", 735.0, m3h_bottom[1], m3h_bottom[0] + 5, m3h_bottom[1] + 6)
    label(top, "met3", "m3", 740.0, s3b["d"][1] + 1)

    # vout, S3b source to the VOUT plate
    y0, y1 = s3b["s"][1], s3b["s"][3]
    stack(top, left, y0, right, y1, "met3", "met4")
    box(top, "met4", left, y0 - 4, vout_top[0] + 5, y1 + 4)

    # S2 and S4 under the CB bootstrap, cb from above
    cb_tile = (cf_x + 40, 5.0, cf_x + 130, 65.0)
    tile(top, *cb_tile)
    s2_x, s2_y = cb_tile[0] + 3.0, cb_tile[3] - 5.0
    put(top, switch, s2_x, s2_y, mirror=True)
    s2 = {key: placed(device[key], s2_x, s2_y, mirror=True) for key in ("s", "d", "g")}
    s4_x, s4_y = cf_x + 160.0, 30.0
    put(top, switch, s4_x, s4_y)
    s4 = {key: placed(device[key], s4_x, s4_y) for key in ("s", "d", "g")}
    box(top, "met3", s2["s"][0], s2["s"][1], s4["d"][2], s2["s"][3])
    box(top, "met3", s4["d"][0], s4["d"][1], s4["d"][2], s2["s"][3])
    box(top, "met3", s2["s"][0], s2["s"][1], s2["s"][0] + 10, cbh_bottom[1] + 1)
    box(top, "met3", s4["d"][0], s4["d"][1], s4["d"][2], cbh_bottom[1] + 1)

    # S2 drain to the VOUT plate, S4 source to the ground plate
    stack(top, *s2["d"], "met3", "met4")
    box(top, "met4", s2["d"][0], s2["d"][1] - 4, vout_top[0] + 5, s2["d"][3])
    box(top, "met3", s4["s"][0], s4["s"][1] - 4, vout_bottom[0] + 2, s4["s"][3])

    # logic ports, not yet wired
    for k, name in enumerate(("clk", "ready", "run", "s1on", "s2on", "s3on", "s4on")):
        stub = box(top, "met2", 250.0 + 6 * k, 2.0, 252.0 + 6 * k, 6.0)
        label(top, "met2", name, stub[0] + 1, stub[1] + 1)

    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/halver_core.gds")
