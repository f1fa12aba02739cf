# Layout of halver_core on sky130A
import datetime
import sys

import gdstk

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut size, cut space, enclosure below, enclosure above
CUT = {
    "licon": (0.17, 0.17, 0.06, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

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

def mos(cell, x, y, kind, w, l, nf, bus=0.5, tied=False, lvt=False, drain_bus=0.5, flip=False):
    if flip:
        scratch = gdstk.Cell("scratch")
        terminals = mos(scratch, x, y, kind, w, l, nf, bus, tied, lvt, drain_bus)
        axis = y + w / 2
        for polygon in scratch.polygons:
            polygon.mirror((0, axis), (1, axis))
            cell.add(polygon)
        return {key: None if rect is None else (rect[0], snap(2 * axis - rect[3]), rect[2], snap(2 * axis - rect[1]))
                for key, rect in terminals.items()}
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


# Device block
# Rows alternate in flip so that neighbours share a drain bus or a source bus. The gates
# join on a met2 strap at the left, the drains on a met2 strap at the right and the sources
# on a met1 strap at the right. Source buses carry a body tap when the source is the body.

def block(cell, x, y, kind, w, l, nf, rows=1, tap=True, lvt=False, right=0.0, first=0, source_left=False):
    bus, drain_bus = 0.6, 0.5
    x_end = max(x + nf * l + (nf + 1) * 0.28, right)
    devices = []
    ry = y
    for row in range(rows):
        flip = (row + first) % 2 == 1
        device = mos(cell, x, ry, kind, w, l, nf, bus=bus, drain_bus=drain_bus, flip=flip)
        devices.append(device)
        ry += w + 1.6 + drain_bus if not flip else w + 1.0 + bus
    sources = {device["s"] for device in devices}
    for rect in sources:
        if tap:
            (ptap if kind == "n" else ntap)(cell, *rect)
        if source_left:
            box(cell, "met1", x - 1.8, rect[1], rect[0] + 0.1, rect[3])
        else:
            box(cell, "met1", rect[2] - 0.1, rect[1], x_end + 0.9, rect[3])
    for device in devices:
        rect = device["d"]
        box(cell, "met2", rect[2] - 0.1, rect[1], x_end + 0.9, rect[3])
        gate = device["g"]
        middle = (gate[1] + gate[3]) / 2
        box(cell, "met1", x - 1.0, gate[1], gate[0] + 0.1, gate[3])
        box(cell, "met1", x - 1.0, middle - 0.16, x - 0.6, middle + 0.16)
        cuts(cell, "via1", x - 1.0, middle - 0.16, x - 0.6, middle + 0.16, 0.085, 0.085)
    low = min(rect[1] for rect in sources)
    high = max(rect[3] for rect in sources)
    drain_low = min(device["d"][1] for device in devices)
    drain_high = max(device["d"][3] for device in devices)
    gate_low = min((device["g"][1] + device["g"][3]) / 2 for device in devices) - 0.16
    gate_high = max((device["g"][1] + device["g"][3]) / 2 for device in devices) + 0.16
    result = {
        "g": box(cell, "met2", x - 1.0, gate_low, x - 0.6, gate_high),
        "d": box(cell, "met2", x_end + 0.4, drain_low, x_end + 0.9, drain_high),
        "s": box(cell, "met1", x - 1.8, low, x - 1.4, high) if source_left else box(cell, "met1", x_end + 0.4, low, x_end + 0.9, high),
        "box": (x - 1.0, min(low, drain_low), x_end + 0.9, max(high, drain_high)),
        "rails": sorted(sources, key=lambda rect: rect[1]),
    }
    if lvt:
        box(cell, "lvtn", x - 0.3, result["box"][1], x_end + 0.3, result["box"][3])
    if kind == "p":
        box(cell, "nwell", x - 0.3, result["box"][1] - 0.3, x_end + 0.3, result["box"][3] + 0.3)
    return result


def tied(cell, x, y, kind, w, l, flip=False, lvt=False):
    """A gate capacitor, drain and source on the body tap; returns its gate patch in met2."""
    device = mos(cell, x, y, kind, w, l, 1, bus=0.6, tied=True, flip=flip)
    (ptap if kind == "n" else ntap)(cell, *device["s"])
    gate = device["g"]
    middle = (gate[1] + gate[3]) / 2
    box(cell, "met1", x - 1.0, gate[1], gate[0] + 0.1, gate[3])
    box(cell, "met1", x - 1.0, middle - 0.16, x - 0.6, middle + 0.16)
    cuts(cell, "via1", x - 1.0, middle - 0.16, x - 0.6, middle + 0.16, 0.085, 0.085)
    x_end = x + l + 0.56
    if lvt:
        box(cell, "lvtn", x - 0.3, device["box"][1], x_end + 0.3, device["box"][3])
    if kind == "p":
        low = min(device["s"][1], gate[1]) - 0.3
        box(cell, "nwell", x - 0.3, low, x_end + 0.3, device["s"][3] + 0.3)
    return box(cell, "met2", x - 1.0, middle - 0.16, x - 0.6, middle + 0.16), device["s"]


# Logic row
# Inverters stand side by side on a ground rail at y, the nfets unflipped and the pfets
# flipped under a common high rail, so that both rails run straight across the row.

def inverter(cell, x, y, n, p, p_y, lvt=False):
    """lvt is one flag for both devices or a pair, nfet first."""
    n_lvt, p_lvt = lvt if isinstance(lvt, tuple) else (lvt, lvt)
    width = max(n[2] * n[1] + (n[2] + 1) * 0.28, p[2] * p[1] + (p[2] + 1) * 0.28)
    nb = block(cell, x, y + 1.1, "n", *n, lvt=n_lvt, right=x + width)
    pb = block(cell, x, p_y, "p", *p, lvt=p_lvt, right=x + width, first=1)
    box(cell, "met2", nb["g"][0], nb["g"][1], nb["g"][2], pb["g"][3])
    box(cell, "met2", nb["d"][0], nb["d"][1], nb["d"][2], pb["d"][3])
    return {
        "in": (nb["g"][0], nb["g"][1], nb["g"][2], pb["g"][3]),
        "out": (nb["d"][0], nb["d"][1], nb["d"][2], pb["d"][3]),
        "lo": nb["s"], "hi": pb["s"], "right": x + width + 0.9, "top": pb["box"][3],
    }


def chain(cell, x, y, stages, lvt=False):
    """Inverters left to right, each output on the next input, on one ground and one high rail.

    A stage is (n, p) or (n, p, lvt) with lvt as inverter takes it.
    """
    n_top, p_rel = row_heights(max(stage[0][0] for stage in stages))
    invs = []
    left = x
    for stage in stages:
        n, p = stage[:2]
        inv = inverter(cell, x, y, n, p, y + p_rel, stage[2] if len(stage) > 2 else lvt)
        invs.append(inv)
        x = inv["right"] + 1.6
    for a, b in zip(invs, invs[1:]):
        box(cell, "met2", a["out"][0], y + n_top - 0.2, b["in"][2], y + n_top + 0.3)
    rail = max(inv["top"] for inv in invs) + 0.8
    for inv in invs:
        box(cell, "met1", inv["hi"][0], inv["hi"][3] - 0.1, inv["hi"][2], rail + 0.6)
    right = invs[-1]["right"]
    box(cell, "nwell", left - 0.3, y + p_rel - 1.6, right + 0.3, rail + 0.9)
    return {
        "in": invs[0]["in"], "out": invs[-1]["out"], "stages": invs, "right": right,
        "lo": box(cell, "met1", left - 1.0, y, right, y + 0.6),
        "hi": box(cell, "met1", left - 1.0, rail, right, rail + 0.6),
        "line": y + n_top + 0.2,
    }


def row_heights(n_width):
    """Top of the tallest nfet drain bus and the pfet row's diffusion bottom."""
    n_top = n_width + 2.4
    return n_top, n_top + 2.1


def via2_on(cell, x0, x1, y0, y1):
    """met2 to met3 over the overlap of a vertical met2 strap and a met3 track."""
    box(cell, "met2", x0, y0, x1, y1)
    box(cell, "met3", x0, y0, x1, y1)
    cuts(cell, "via2", x0, y0, x1, y1, 0.085, 0.065)


def track(cell, x0, x1, y, straps):
    box(cell, "met3", x0, y, x1, y + 0.4)
    for strap in straps:
        via2_on(cell, strap[0], strap[2], y - 0.05, y + 0.45)


# Capacitive level shifter, halver_core_shifter
# The input side (gnd..vout) sits left of the coupling pair and the latch side right of
# it, so that a tile edge passes between the pair and the latch. The pair is stacked, set
# above reset. Plates of unrelated nets keep 1.2 um apart, which sets the detours of the
# reset wire and of the top-plate wires.

SHIFT_CAP = 6.3

def shifter_cell(library):
    cell = library.new_cell("halver_core_shifter")
    ports = {}

    # input side
    n_top, p_y = row_heights(2.0)
    x = 1.0
    reset = inverter(cell, x, 0, (2.0, 0.15, 1), (1.0, 0.15, 4), p_y)
    invert = inverter(cell, reset["right"] + 1.6, 0, (1.0, 0.15, 1), (1.0, 0.15, 2), p_y)
    drive = inverter(cell, invert["right"] + 1.6, 0, (2.0, 0.15, 1), (1.0, 0.15, 4), p_y)
    right = drive["right"]
    box(cell, "nwell", x - 0.3, p_y - 1.6, right - 0.6, p_y + 2.4)
    ports["gnd"] = box(cell, "met1", x - 1.0, 0, right, 0.6)
    ports["vout"] = box(cell, "met1", x - 1.0, p_y + 1.5, right, p_y + 2.1)
    low, middle, high = n_top - 0.4, n_top + 0.4, n_top + 1.2
    track(cell, reset["in"][0], invert["in"][2], low, [reset["in"], invert["in"]])
    ports["s"] = (reset["in"][0], low, reset["in"][2], low + 0.4)
    track(cell, invert["out"][0], drive["in"][2], low, [invert["out"], drive["in"]])

    # coupling pair
    cap_x = right + 4.0
    reset_y, set_y = -4.0, -4.0 + SHIFT_CAP + 2.5
    for cy in (reset_y, set_y):
        box(cell, "capm", cap_x, cy, cap_x + SHIFT_CAP, cy + SHIFT_CAP)
        box(cell, "met3", cap_x - MARGIN, cy - MARGIN, cap_x + SHIFT_CAP + MARGIN, cy + SHIFT_CAP + MARGIN)
        box(cell, "met4", cap_x, cy, cap_x + SHIFT_CAP, cy + SHIFT_CAP)
        for a in range(3):
            for b in range(3):
                vx, vy = cap_x + 1.5 + a * 2.2, cy + 1.5 + b * 2.2
                box(cell, "via3", vx, vy, vx + 0.2, vy + 0.2)
    plate_right = cap_x + SHIFT_CAP + MARGIN

    # set wire straight into the set plate, reset wire around its corner
    box(cell, "met2", drive["out"][0], drive["out"][1], drive["out"][2], high + 0.45)
    track(cell, drive["out"][0], cap_x, high, [drive["out"]])
    track(cell, reset["out"][0], cap_x - 2.5, middle, [reset["out"]])
    box(cell, "met3", cap_x - 2.9, reset_y + 2.0, cap_x - 2.5, middle + 0.4)
    box(cell, "met3", cap_x - 2.9, reset_y + 2.0, cap_x, reset_y + 2.6)

    # latch side, lvt nfets with standard pull-ups but the onb pull-up
    n_top, p_y = row_heights(1.5)
    x = plate_right + 8.0
    ports["edge"] = x - 4.0
    latch_p = inverter(cell, x, 0, (1.5, 0.15, 1), (0.835, 0.15, 6), p_y, lvt=(True, False))
    latch_n = inverter(cell, latch_p["right"] + 1.6, 0, (1.5, 0.15, 1), (0.835, 0.15, 6), p_y, lvt=(True, False))
    on = inverter(cell, latch_n["right"] + 1.6, 0, (1.0, 0.15, 1), (1.2, 0.15, 2), p_y, lvt=(True, False))
    onb = inverter(cell, on["right"] + 1.6, 0, (1.0, 0.15, 1), (1.0, 0.35, 2), p_y, lvt=True)
    right = onb["right"]
    rail = max(inv["top"] for inv in (latch_p, latch_n, on, onb)) + 0.8
    for inv in (latch_p, latch_n, on, onb):
        box(cell, "met1", inv["hi"][0], inv["hi"][3] - 0.1, inv["hi"][2], rail + 0.6)
    box(cell, "nwell", plate_right + 7.0, p_y - 1.6, right + 0.3, rail + 0.9)
    ports["x"] = box(cell, "met1", plate_right + 7.0, 0, right, 0.6)
    ports["xh"] = box(cell, "met1", plate_right + 7.0, rail, right, rail + 0.6)
    n_low, p_high = n_top - 0.4, n_top + 0.4
    land_n, land_p = plate_right + 1.5, plate_right + 3.0
    track(cell, land_n, on["in"][2], n_low, [latch_n["out"], latch_p["in"], on["in"]])
    track(cell, land_p, onb["in"][2], p_high, [latch_p["out"], latch_n["in"], onb["in"]])
    for name, strap in (("on", on["out"]), ("onb", onb["out"])):
        box(cell, "met2", strap[0], 1.2, strap[2], strap[3])
        via2_on(cell, strap[0], strap[2], 1.2, 1.7)
        ports[name] = (strap[0], 1.2, strap[2], 1.7)
    box(cell, "met1", ports["edge"], rail, plate_right + 7.0, rail + 0.6)

    # top plates to the latch, n from below and p from above
    box(cell, "met4", cap_x, reset_y + 2.0, land_n + 0.4, reset_y + 2.6)
    box(cell, "met4", land_n, reset_y + 2.0, land_n + 0.4, n_low + 0.37)
    box(cell, "via3", land_n + 0.1, n_low + 0.1, land_n + 0.3, n_low + 0.3)
    box(cell, "met4", cap_x, p_high, land_p + 0.4, p_high + 0.5)
    box(cell, "met4", cap_x, p_high, cap_x + 1.0, set_y + 1.0)
    box(cell, "via3", land_p + 0.1, p_high + 0.1, land_p + 0.3, p_high + 0.3)
    ports["box"] = (-0.5, reset_y - MARGIN, right, set_y + SHIFT_CAP + MARGIN)
    return cell, ports


# Floating domain tile
# The switch stands at the left on the x net, with the refresh pfet above it drawn mirrored,
# so that its gate faces the logic and its source strap touches the ring. The driver,
# the shifter latches and the refresh gate are right-aligned on the ring, from the bottom
# up, so that each high rail runs straight into the ring and each x rail meets a met2
# spine at x = 30. The driver's output and the refresh gate's output run on met1 between
# their own gate bars to the switch gate and the refresh gate strap.

TILE_WIDTH = 82.0
SPINE = 30.0


def mirrored(rect, ox, oy):
    return (snap(ox - rect[2]), snap(oy + rect[1]), snap(ox - rect[0]), snap(oy + rect[3]))


def put_mirrored(cell, child, ox, oy):
    cell.add(gdstk.Reference(child, (snap(ox), snap(oy)), rotation=3.141592653589793, x_reflection=True))


def right_aligned(cell, y, stages):
    """A chain whose last stage ends at the ring, its high rail run into the ring."""
    scratch = gdstk.Cell("scratch")
    width = chain(scratch, 0.0, y, stages)["right"]
    inv = chain(cell, TILE_WIDTH - 4.0 - width, y, stages)
    box(cell, "met1", inv["hi"][0], inv["hi"][1], TILE_WIDTH, inv["hi"][3])
    box(cell, "met1", SPINE, y, inv["lo"][0] + 0.1, y + 0.6)
    inv["rail"] = y
    inv["top"] = inv["hi"][3]
    return inv


def output_line(cell, inv, x_to):
    """met1 from the inverter's output strap left to x_to, with a via1 at the strap."""
    line = inv["line"]
    out = inv["out"]
    box(cell, "met1", x_to, line, out[2], line + 0.23)
    box(cell, "met1", out[0], line - 0.13, out[2], line + 0.36)
    cuts(cell, "via1", out[0], line - 0.13, out[2], line + 0.36, 0.085, 0.085)


def refresh_cell(library, name, fingers, rows, length):
    cell = library.new_cell(name)
    ports = block(cell, 0, 0, "p", 1.0, length, fingers, rows=rows)
    return cell, ports


def domain_tile(library, name, shifter, shifter_ports, shifters, refresh=None, isolated=True, below=0.0):
    """refresh is (fingers per row, rows, L) of the refresh pfet, or None."""
    cell = library.new_cell(name)
    ports = {}

    # switch
    switch = mos(cell, 3.0, 5.5, "n", 7.5, 0.15, 40, bus=2.0, drain_bus=2.0)
    ptap(cell, *switch["s"])
    ports["s"] = switch["s"]
    ports["d"] = switch["d"]
    stack(cell, *switch["s"], "met1", "met3")
    stack(cell, *switch["d"], "met2", "met3")
    box(cell, "met2", switch["s"][2] - 0.1, switch["s"][1], SPINE + 0.6, switch["s"][3])

    # driver in two stages, its output straight to the switch gate
    gate = switch["g"]
    stages = (((3.0, 0.15, 1), (1.0, 0.35, 6), True), ((7.0, 0.15, 4), (1.0, 0.15, 33, 2), (True, False)))
    driver = right_aligned(cell, gate[1] - 9.6, stages)
    driver["line"] = gate[1]
    output_line(cell, driver, gate[2] - 0.1)
    rails = [driver["rail"]]

    # shifter latches
    inputs = []
    y = driver["top"] + 6.0
    for k in range(shifters):
        ox = TILE_WIDTH + shifter_ports["edge"]
        put_mirrored(cell, shifter, ox, y)
        placed_ports = {key: mirrored(rect, ox, y) for key, rect in shifter_ports.items() if key not in ("edge", "box")}
        x_rail = placed_ports["x"]
        box(cell, "met1", SPINE, x_rail[1], x_rail[0] + 0.1, x_rail[3])
        rails.append(x_rail[1])
        inputs.append(placed_ports)
        y += 21.0
    ports["shifters"] = inputs

    # on of the first latch down to the driver input
    on = inputs[0]["on"]
    path_x = 37.0
    box(cell, "met3", path_x, driver["in"][3] - 0.6, driver["in"][2], driver["in"][3] - 0.2)
    via2_on(cell, driver["in"][0], driver["in"][2], driver["in"][3] - 0.65, driver["in"][3] - 0.15)
    box(cell, "met3", path_x, driver["in"][3] - 0.6, path_x + 0.4, on[1] - 2.5)
    box(cell, "met3", path_x, on[1] - 2.9, on[2], on[1] - 2.5)
    box(cell, "met3", on[0], on[1] - 2.9, on[2], on[3])

    # refresh gate in two stages above the latches, fed from onb of the last latch
    top = y - 21.0 + 14.5
    if refresh is not None:
        stages = (((4.0, 0.15, 1), (1.0, 0.15, 10), (True, False)), ((4.0, 0.15, 4), (1.0, 0.35, 20), (False, True)))
        gate_inv = right_aligned(cell, y - 21.0 + 17.0, stages)
        rails.append(gate_inv["rail"])
        onb = inputs[-1]["onb"]
        # met4 over the latch tracks
        path_x = gate_inv["in"][0] - 1.5
        rise = gate_inv["in"][1] + 0.15
        cuts(cell, "via3", onb[0], onb[1], onb[2], onb[3], 0.09, 0.09)
        box(cell, "met4", onb[0], onb[1], onb[2], rise + 0.6)
        box(cell, "met4", min(onb[0], path_x - 0.2), rise - 0.1, max(onb[2], path_x + 0.5), rise + 0.6)
        box(cell, "met3", path_x - 0.2, rise - 0.1, gate_inv["in"][2], rise + 0.6)
        cuts(cell, "via3", path_x - 0.2, rise - 0.1, path_x + 0.5, rise + 0.6, 0.09)
        via2_on(cell, gate_inv["in"][0], gate_inv["in"][2], rise, rise + 0.5)

        # refresh pfet, mirrored, its top row level with the gate line
        fingers, rows, length = refresh
        pfet, pfet_ports = refresh_cell(library, name + "_refresh", fingers, rows, length)
        pfet_width = fingers * length + (fingers + 1) * 0.28
        ox = 4.0 + pfet_width + 0.9
        oy = gate_inv["line"] + 0.115 - (pfet_ports["g"][3] - 0.16)
        put_mirrored(cell, pfet, ox, oy)
        pfet_placed = {key: mirrored(pfet_ports[key], ox, oy) for key in ("g", "d", "s", "box")}
        output_line(cell, gate_inv, pfet_placed["g"][0])
        box(cell, "met1", pfet_placed["g"][0], gate_inv["line"] - 0.13, pfet_placed["g"][2], gate_inv["line"] + 0.36)
        cuts(cell, "via1", pfet_placed["g"][0], gate_inv["line"] - 0.13, pfet_placed["g"][2], gate_inv["line"] + 0.36, 0.085, 0.085)
        for rail in pfet_ports["rails"]:
            rect = mirrored(rail, ox, oy)
            box(cell, "met1", 0, rect[1], rect[0] + 0.1, rect[3])
        box(cell, "nwell", 0, pfet_placed["box"][1] - 0.3, pfet_placed["box"][2] + 0.3, pfet_placed["box"][3] + 0.3)
        ports["refresh_drain"] = pfet_placed["d"]
        top = max(top, gate_inv["top"], pfet_placed["box"][3])

    # x spine
    box(cell, "met2", SPINE, switch["s"][1], SPINE + 0.6, max(rails) + 0.6)
    for rail_y in rails:
        cuts(cell, "via1", SPINE, rail_y, SPINE + 0.6, rail_y + 0.6, 0.085, 0.085)

    height = top + 4.0
    if isolated:
        tile(cell, 0, -below, TILE_WIDTH, height)
    else:
        box(cell, "met1", TILE_WIDTH - 0.8, 3.0, TILE_WIDTH, height)
    ports["height"] = height
    return cell, ports


# Doubler switches in the VOUTH tile
# The pfets stand in one row and the nfets in one row below, with a channel of met3 tracks
# between them that every gate, drain and source strap reaches.

PUMP_TRACKS = ("na_gate", "nb_gate", "clock_a", "clock_b", "a", "b", "vouth", "vout")


def pump_switches(cell, x, y):
    """x, y is the lower left corner of the region; returns the tracks.

    The pfet row starts 0.1 um further right at each try, at most 100 tries, until no
    strap meets another.
    """
    for step in range(100):
        try:
            pump_switches_at(gdstk.Cell("scratch"), x, y, step * 0.1)
        except ValueError:
            continue
        return pump_switches_at(cell, x, y, step * 0.1)
    raise ValueError("no offset keeps the pump straps apart")


def pump_switches_at(cell, x, y, offset):
    p_devices = (
        ("pa", (1.0, 0.2, 25, 20), "a", "b"),
        ("pb", (1.0, 0.2, 25, 20), "b", "a"),
        ("clock_pa", (1.0, 0.2, 32, 2), "clock_a", "clock_b"),
        ("clock_pb", (1.0, 0.2, 32, 2), "clock_b", "clock_a"),
    )
    n_devices = (
        ("na", (6.0, 0.15, 10), "a", "na_gate"),
        ("nb", (6.0, 0.15, 10), "b", "nb_gate"),
        ("na_start", (5.0, 0.15, 4), "a", "b"),
        ("nb_start", (5.0, 0.15, 4), "b", "a"),
        ("clock_na", (6.0, 0.15, 4), "clock_a", "clock_b"),
        ("clock_nb", (6.0, 0.15, 4), "clock_b", "clock_a"),
    )
    channel_y0 = y + 8.4 + 2.0
    channel_y1 = channel_y0 + 0.8 * len(PUMP_TRACKS)
    straps = []
    bx = x + 1.8
    for name, size, drain, gate in n_devices:
        device = block(cell, bx, y + 1.1, "n", *size, source_left=True)
        straps += [(device["d"], drain, 1), (device["g"], gate, 1), (device["s"], "vout", 1)]
        bx = device["box"][2] + 3.2
    bx = x + 1.8 + offset
    p_top = 0.0
    for name, size, drain, gate in p_devices:
        device = block(cell, bx, channel_y1 + 2.4, "p", *size, source_left=True)
        straps += [(device["d"], drain, -1), (device["g"], gate, -1), (device["s"], "vouth", -1)]
        bx = device["box"][2] + 3.2
        p_top = max(p_top, device["box"][3])
    right = bx
    # the pfet well runs into the tile's ring
    box(cell, "nwell", x, channel_y1 + 0.6, x + TILE_WIDTH - 3.0, p_top + 0.3)
    tracks = {}
    for k, name in enumerate(PUMP_TRACKS):
        ty = channel_y0 + 0.8 * k
        tracks[name] = box(cell, "met3", x, ty, right, ty + 0.4)
    spans = []
    for strap, net, side in straps:
        ty = tracks[net][1]
        layer = "met1" if net in ("vout", "vouth") else "met2"
        low, high = (strap[1], ty + 0.45) if side == 1 else (ty - 0.05, strap[3])
        box(cell, layer, strap[0], low, strap[2], high)
        spans.append((layer, strap[0], low, strap[2], high))
        if layer == "met1":
            spans.append(("met2", strap[0], ty - 0.05, strap[2], ty + 0.45))
    for k, a in enumerate(spans):
        for b in spans[k + 1:]:
            if a[0] == b[0] and a[1] < b[3] + 0.3 and b[1] < a[3] + 0.3 and a[2] < b[4] + 0.3 and b[2] < a[4] + 0.3:
                raise ValueError("pump straps collide at x = %.2f" % a[1])
    for strap, net, side in straps:
        ty = tracks[net][1]
        layer = "met1" if net in ("vout", "vouth") else "met2"
        if layer == "met1":
            box(cell, "met2", strap[0], ty - 0.05, strap[2], ty + 0.45)
            cuts(cell, "via1", strap[0], ty - 0.05, strap[2], ty + 0.45, 0.085, 0.085)
        via2_on(cell, strap[0], strap[2], ty - 0.05, ty + 0.45)
    return tracks


# Logic block
# nfets stand in a row on the ground rail and pfets, flipped, in a row below the high rail,
# with a channel of met3 tracks between them, one track for each net in the order given.
# Every strap runs only to its own track, nfet straps from below and pfet straps from
# above, and straps that would meet raise an error so that the offsets can be moved.

def logic_block(cell, x, y, n_devices, p_devices, nets, lvt=False, low="gnd", high="vout"):
    """A device is (w, l, nf, drain, gate, source); a source on a rail carries the tap.

    Each pfet steps right in 0.1 um steps, at most 2000 of them, until none of its straps
    shares a column with an nfet strap that climbs to the same track or above it.
    """
    order = {net: k for k, net in enumerate(nets)}

    def columns(bx, device, rail):
        w, l, nf, drain, gate, source = device[:6]
        x_end = bx + nf * l + (nf + 1) * 0.28
        found = [((bx - 1.0, bx - 0.6), order[gate]), ((x_end + 0.4, x_end + 0.9), order[drain])]
        if source != rail:
            found.append(((bx - 1.8, bx - 1.4), order[source]))
        return found, x_end

    taken = []
    bx = x + 1.8
    for device in n_devices:
        found, x_end = columns(bx, device, low)
        taken += found
        bx = x_end + 0.9 + 2.0
    places = []
    bx = x + 1.8
    for device in p_devices:
        for _ in range(2000):
            mine, x_end = columns(bx, device, high)
            if not any(a < d + 0.3 and c < b + 0.3 and below >= track
                       for (a, b), track in mine for (c, d), below in taken):
                break
            bx += 0.1
        else:
            raise ValueError("no place for a pfet clear of the nfet straps")
        places.append(bx)
        bx = x_end + 0.9 + 2.0
    return logic_block_at(cell, x, y, n_devices, p_devices, nets, places, lvt, low, high)


def logic_block_at(cell, x, y, n_devices, p_devices, nets, places, lvt, low, high):
    n_width = max(device[0] + (1.0 if device[5] != low else 0.0) for device in n_devices)
    channel_y0 = y + n_width + 2.4 + 0.6
    tracks = {net: channel_y0 + 0.8 * k for k, net in enumerate(nets)}
    channel_y1 = channel_y0 + 0.8 * len(nets)
    p_y = channel_y1 + 2.1
    straps = []
    bx = x + 1.8
    for w, l, nf, drain, gate, source in n_devices:
        # an inner source stands clear of the ground rail
        inner = source != low
        device = block(cell, bx, y + 1.1 + (1.0 if inner else 0.0), "n", w, l, nf, tap=not inner, lvt=lvt, source_left=inner)
        straps += [(device["d"], drain, 1, "met2"), (device["g"], gate, 1, "met2")]
        if inner:
            straps.append((device["s"], source, 1, "met1"))
        bx = device["box"][2] + 2.0
    n_right = bx
    p_top = 0.0
    rail_straps = []
    for item, bx in zip(p_devices, places):
        w, l, nf, drain, gate, source = item[:6]
        rows = item[6] if len(item) > 6 else 1
        inner = source != high
        device = block(cell, bx, p_y, "p", w, l, nf, rows=rows, tap=not inner, lvt=lvt, first=1, source_left=inner)
        straps += [(device["d"], drain, -1, "met2"), (device["g"], gate, -1, "met2")]
        if inner:
            straps.append((device["s"], source, -1, "met1"))
        else:
            rail_straps.append(device["s"])
        bx = device["box"][2] + 2.0
        p_top = max(p_top, device["box"][3])
    right = max(n_right, bx)
    rail = p_top + 0.8
    for strap in rail_straps:
        box(cell, "met1", strap[0], strap[3] - 0.1, strap[2], rail + 0.6)
    spans = []
    for strap, net, side, layer in straps:
        ty = tracks[net]
        y0, y1 = (strap[1], ty + 0.45) if side == 1 else (ty - 0.05, strap[3])
        box(cell, layer, strap[0], y0, strap[2], y1)
        spans.append((layer, strap[0], y0, strap[2], y1))
        if layer == "met1":
            box(cell, "met2", strap[0], ty - 0.05, strap[2], ty + 0.45)
            cuts(cell, "via1", strap[0], ty - 0.05, strap[2], ty + 0.45, 0.085, 0.085)
            spans.append(("met2", strap[0], ty - 0.05, strap[2], ty + 0.45))
        via2_on(cell, strap[0], strap[2], ty - 0.05, ty + 0.45)
    for k, a in enumerate(spans):
        for b in spans[k + 1:]:
            if a[0] == b[0] and a[1] < b[3] + 0.14 and b[1] < a[3] + 0.14 and a[2] < b[4] + 0.14 and b[2] < a[4] + 0.14:
                if not (a[1] == b[1] and a[3] == b[3]):
                    raise ValueError("logic straps meet: %s %s" % (a, b))
    reach = {}
    for strap, net, side, layer in straps:
        lo, hi = reach.get(net, (strap[0], strap[2]))
        reach[net] = (min(lo, strap[0]), max(hi, strap[2]))
    for net, (lo, hi) in reach.items():
        box(cell, "met3", lo, tracks[net], hi, tracks[net] + 0.4)
    box(cell, "nwell", x - 0.3, channel_y1 + 0.5, right, rail + 0.9)
    if lvt:
        box(cell, "lvtn", x - 0.3, y - 0.3, right, rail + 0.9)
    return {
        "tracks": {net: (reach[net][0], tracks[net], reach[net][1], tracks[net] + 0.4) for net in reach},
        "lo": box(cell, "met1", x, y, right, y + 0.6),
        "hi": box(cell, "met1", x, rail, right, rail + 0.6),
        "right": right,
    }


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

    # cb plate with the bottom row and left column
    cb = box(cell, "met3", *at(UNIT - MARGIN, UNIT - MARGIN, UNIT + inner + MARGIN, UNIT + inner + MARGIN))
    box(cell, "met3", *at(-MARGIN, -MARGIN, span + MARGIN, PLATE + MARGIN))
    box(cell, "met3", *at(-MARGIN, -MARGIN, PLATE + MARGIN, 9 * UNIT - UNIT + PLATE + MARGIN))
    box(cell, "met3", *at(PLATE, UNIT - MARGIN, UNIT, UNIT + inner + MARGIN))
    box(cell, "met3", *at(UNIT - MARGIN, PLATE, UNIT + inner + MARGIN, UNIT))
    box(cell, "met4", *at(0, 0, span, PLATE))
    box(cell, "met4", *at(0, 0, PLATE, 8 * UNIT + PLATE))

    # ct plate with the top row and right column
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


def placed(rect, x, y):
    return (snap(x + rect[0]), snap(y + rect[1]), snap(x + rect[2]), snap(y + rect[3]))


def landing(cell, y0, y1, x):
    """met5 down to a met4 tongue left of a decoupling array's top plate."""
    box(cell, "met4", x - 15, y0, x + 1, y1)
    stack(cell, x - 13, y0, x - 2, y1, "met4", "met5")


def via4_on(cell, x0, y0, x1, y1):
    """met3 up to met5 over one rectangle."""
    stack(cell, x0, y0, x1, y1, "met3", "met5")


def main(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("halver_core")

    # floorplan
    cf_x, cf_y = 300.0, 210.0
    tiles_x = 600.0
    right_x = 760.0
    decap_x = 1000.0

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

    # floating domain tiles, vin at the top of the stack and vout at the bottom
    shifter, shifter_ports = shifter_cell(library)
    specs = (
        ("vout", 2, None, 109.0),
        ("m3", 1, (40, 6, 0.15), 0.0),
        ("ct", 2, (40, 6, 0.15), 0.0),
        ("m1", 1, (30, 10, 0.18), 0.0),
    )
    tiles = {}
    ty = 230.0
    for name, shifters, refresh, below in specs:
        cell, ports = domain_tile(library, "halver_core_tile_" + name, shifter, shifter_ports, shifters, refresh, below=below)
        top.add(gdstk.Reference(cell, (tiles_x, snap(ty))))
        ports["y"] = snap(ty)
        for key in ("s", "d"):
            ports[key] = placed(ports[key], tiles_x, ty)
        if "refresh_drain" in ports:
            ports["refresh_drain"] = placed(ports["refresh_drain"], tiles_x, ty)
        ports["shifters"] = [{key: placed(rect, tiles_x, ty) for key, rect in item.items()} for item in ports["shifters"]]
        tiles[name] = ports
        ty += ports["height"] + 10.0
    s1a, s1b, s3a, s3b = (tiles[name] for name in ("m1", "ct", "m3", "vout"))
    left, right = s1a["s"][0], s1a["s"][2]

    # chain straps, m1 through the CT tile, m3 through the VOUTH tile, ct into CF
    box(top, "met3", left, s1b["d"][1], right, s1a["s"][3])
    box(top, "met3", left, s3b["d"][1], right, s3a["s"][3])
    for rect in (s1b["s"], s3a["d"]):
        box(top, "met3", ct[2] - 1, rect[1], rect[2], rect[3])
        box(top, "met3", ct[2] - 1, rect[1] - 6, tiles_x + 2.0, rect[3] + 6)

    def ring_top(ports):
        return ports["y"] + ports["height"]

    def ring_via(ports, x0, x1):
        """met1 ring top up to met4, returns the met4 patch."""
        y1 = ring_top(ports)
        stack(top, x0, y1 - 0.8, x1, y1, "met1", "met4")
        return (x0, y1 - 0.8, x1, y1)

    # refresh drains down the tiles' left edge to the next domain's ring
    for upper, lower in ((s1a, s1b), (s1b, s3a), (s3a, s3b)):
        drain = upper["refresh_drain"]
        x0 = tiles_x + 0.5
        y1 = ring_top(lower)
        box(top, "met2", x0, drain[1], drain[0] + 0.1, drain[1] + 0.5)
        box(top, "met2", x0, y1 - 0.8, x0 + 0.5, drain[1] + 0.5)
        cuts(top, "via1", x0, y1 - 0.8, x0 + 0.5, y1, 0.085, 0.085)

    # M1 bootstrap above the M1 tile, m1 up the left channel
    m1h_bottom, m1h_top = mim_array(top, tiles_x, ring_top(s1a) + 15.0, 4, 4)
    patch = ring_via(s1a, tiles_x + 40, tiles_x + 56)
    box(top, "met4", patch[0], patch[1], patch[2], m1h_top[1] + 1)
    box(top, "met3", 588.0, s1a["s"][1], left, s1a["s"][3])
    box(top, "met3", 588.0, s1a["s"][1], 598.0, m1h_bottom[1] + 10)
    box(top, "met3", 588.0, m1h_bottom[1] + 2, m1h_bottom[0] + 1, m1h_bottom[1] + 10)
    label(top, "met3", "m1", 590.0, s1a["s"][1] + 1)

    # CTH from its bootstrap down the left channel into the gap above the CT tile
    gap_y = ring_top(s1b) + 2.0
    box(top, "met4", cth_top[2] - 1, cth_top[1] + 5, 598.0, cth_top[1] + 11)
    box(top, "met4", 592.0, gap_y, 598.0, cth_top[1] + 11)
    patch = ring_via(s1b, tiles_x + 40, tiles_x + 56)
    box(top, "met4", 592.0, gap_y, patch[2], gap_y + 5)
    box(top, "met4", patch[0], patch[1], patch[2], gap_y + 5)

    # vin, S1a drain up to met5 and across to the VIN plate
    drain = s1a["d"]
    via4_on(top, *drain)
    box(top, "met5", drain[0], drain[1] - 25, vin_top[0] + 2, drain[3] + 25)
    landing(top, drain[1] - 25, drain[3] + 25, decap_x)

    # vout, S3b source up to met5 and across to the VOUT plate
    source = s3b["s"]
    via4_on(top, *source)
    vout_y0, vout_y1 = source[1] - 6, source[3] + 6
    box(top, "met5", source[0], vout_y0, vout_top[0] + 2, vout_y1)
    box(top, "met5", source[0], 165.0, vout_top[0] + 2, 245.0)
    landing(top, 165.0, 245.0, decap_x)

    # VOUTH reservoir right of the VOUTH tile, its vout plate joined to the vout strap
    reservoir_bottom, reservoir_top = mim_array(top, right_x, 0, 8, 13)
    box(top, "met3", right_x - 16, vout_y0, right_x, vout_y1)
    via4_on(top, right_x - 14, vout_y0 + 1, right_x - 2, vout_y1 - 1)
    # vouth leaves the ring below the shifters' coupling pairs
    stack(top, tiles_x + TILE_WIDTH - 0.8, 188.0, tiles_x + TILE_WIDTH, 194.0, "met1", "met4")
    box(top, "met4", tiles_x + TILE_WIDTH - 0.8, 188.0, right_x + 1, 194.0)

    # doubler switches under S3b in the VOUTH tile
    tracks = pump_switches(top, tiles_x + 3.0, s3b["y"] - 79.0)
    vout_track = tracks["vout"]
    box(top, "met3", tiles_x + 3.0, vout_track[1], tiles_x + 5.0, s3b["s"][3])
    vouth_track = tracks["vouth"]
    box(top, "met3", tiles_x, vouth_track[1], vouth_track[0] + 0.1, vouth_track[3])
    box(top, "met2", tiles_x, vouth_track[1], tiles_x + 0.8, vouth_track[3])
    cuts(top, "via1", tiles_x, vouth_track[1], tiles_x + 0.8, vouth_track[3], 0.085, 0.04)
    cuts(top, "via2", tiles_x, vouth_track[1], tiles_x + 0.8, vouth_track[3], 0.085, 0.1)

    # gates of the event doubler nfets, vout..vouth, under the doubler switches
    n_devices = [
        (2.0, 0.15, 1, "na_gate", "s3b_onb", "vout"), (2.0, 0.15, 1, "na_gate", "a", "vout"),
        (2.0, 0.15, 1, "nb_gate", "x_onb", "vout"), (2.0, 0.15, 1, "nb_gate", "b", "vout"),
    ]
    p_devices = [
        (1.0, 0.15, 12, "na_gate", "s3b_onb", "pa_stack"), (1.0, 0.15, 12, "pa_stack", "a", "vouth"),
        (1.0, 0.15, 12, "nb_gate", "x_onb", "pb_stack"), (1.0, 0.15, 12, "pb_stack", "b", "vouth"),
    ]
    gate_nets = ["s3b_onb", "a", "na_gate", "pa_stack", "x_onb", "b", "nb_gate", "pb_stack"]
    gates = logic_block(top, tiles_x + 6.0, s3b["y"] - 106.0, n_devices, p_devices, gate_nets,
                        low="vout", high="vouth")
    box(top, "met1", tiles_x, gates["hi"][1], gates["hi"][0] + 0.1, gates["hi"][3])
    lo = gates["lo"]
    box(top, "met1", tiles_x + 3.0, lo[1], lo[0] + 0.1, lo[3])
    stack(top, tiles_x + 3.0, lo[1], tiles_x + 4.0, lo[3], "met1", "met4")
    box(top, "met4", tiles_x + 3.0, lo[1], tiles_x + 4.0, vout_track[3])
    cuts(top, "via3", tiles_x + 3.0, vout_track[1], tiles_x + 4.0, vout_track[3], 0.09, 0.1)

    def drop(x0, upper, lower):
        """met4 from a met3 rectangle above to a met3 track below, at x0."""
        box(top, "met4", x0, lower[1], x0 + 1.0, upper[3])
        box(top, "met3", x0, upper[1], x0 + 1.0, upper[3])
        cuts(top, "via3", x0, upper[1], x0 + 1.0, upper[3], 0.09, 0.1)
        box(top, "met3", min(x0, lower[0]), lower[1], max(x0 + 1.0, lower[2]), lower[3])
        cuts(top, "via3", x0, lower[1], x0 + 1.0, lower[3], 0.09, 0.1)

    for net, offset in (("a", 20.0), ("b", 24.0), ("na_gate", 28.0), ("nb_gate", 32.0)):
        drop(tiles_x + offset, tracks[net], gates["tracks"][net])
    stub = s3b["shifters"][0]["onb"]
    box(top, "met3", stub[0] - 2.0, stub[1], stub[2], stub[3])
    drop(stub[0] - 2.0, (stub[0] - 2.0, stub[1], stub[0] - 1.0, stub[3]), gates["tracks"]["s3b_onb"])
    stub = s3b["shifters"][1]["onb"]
    drop(stub[0], (stub[0], stub[1], stub[0] + 1.0, stub[3]), gates["tracks"]["x_onb"])

    # event doubler plates left of CF, their top plates on met5 from the tracks
    event_a_bottom, event_a_top = mim_array(top, 10.0, 150.0, 8, 10)
    event_b_bottom, event_b_top = mim_array(top, 10.0, 445.0, 8, 10)
    for net, pad_x, pad_y, riser_x, land_y in (("a", 686.0, 140.0, 240.0, 250.0), ("b", 696.0, 150.0, 250.0, 500.0)):
        track = tracks[net]
        box(top, "met3", track[2] - 0.1, track[1], pad_x + 6, track[3])
        box(top, "met3", pad_x, pad_y, pad_x + 6, track[3])
        via4_on(top, pad_x, pad_y, pad_x + 6, pad_y + 6)
        box(top, "met5", riser_x, pad_y, pad_x + 6, pad_y + 6)
        box(top, "met5", riser_x, pad_y, riser_x + 6, land_y + 6)
        box(top, "met5", 228.0, land_y, riser_x + 6, land_y + 6)
        box(top, "met4", 226.0, land_y, 236.0, land_y + 6)
        stack(top, 228.0, land_y, 236.0, land_y + 6, "met4", "met5")

    # clocked doubler plates under the VOUTH tile
    clock_a_bottom, clock_a_top = mim_array(top, tiles_x, 62.0, 2, 2)
    clock_b_bottom, clock_b_top = mim_array(top, tiles_x + 60.0, 62.0, 2, 2)
    for net, x0, plate in (("clock_a", tiles_x + 10.0, clock_a_top), ("clock_b", tiles_x + 70.0, clock_b_top)):
        track = tracks[net]
        box(top, "met4", x0, plate[3] - 1, x0 + 3.0, track[3])
        cuts(top, "via3", x0, track[1], x0 + 3.0, track[3], 0.09, 0.1)

    # event plate drivers right of the plates, their supplies down to the met5 rails
    stages = (((4.0, 0.15, 2), (1.0, 0.15, 20)), ((4.0, 0.15, 8), (1.0, 0.15, 40, 2)), ((6.0, 0.15, 20), (1.0, 0.15, 40, 8)))
    drivers = []
    for index, (chain_y, plate) in enumerate(((160.0, event_a_bottom), (455.0, event_b_bottom))):
        driver = chain(top, 238.0, chain_y, stages)
        drivers.append(driver)
        out = driver["out"]
        box(top, "met3", plate[2] - 1, out[1], out[2], out[1] + 3)
        via2_on(top, out[0], out[2], out[1], out[1] + 3)
        ground_x, vout_x = 291.0 + 4 * index, 293.0 + 4 * index
        for rail, x0, y0 in ((driver["lo"], ground_x, 2.0), (driver["hi"], vout_x, 16.0)):
            box(top, "met1", rail[2] - 0.1, rail[1], x0 + 1.0, rail[3])
            box(top, "met2", x0, y0, x0 + 1.0, rail[3])
            cuts(top, "via1", x0, rail[1], x0 + 1.0, rail[3], 0.085, 0.085)
        stack(top, ground_x - 0.3, 2.0, ground_x + 1.3, 10.0, "met2", "met5")
        stack(top, vout_x - 0.3, 16.0, vout_x + 1.3, 24.0, "met2", "met5")

    # M3 bootstrap above the reservoir, m3 and m3h up the right channel
    m3h_bottom, m3h_top = mim_array(top, right_x, 380.0, 8, 6)
    source = s3a["s"]
    stack(top, source[0], source[1], source[2], source[3], "met3", "met4")
    box(top, "met4", source[0], source[1] - 1.5, 748.0, source[3] + 1.0)
    box(top, "met4", 742.0, source[1] - 1.5, 748.0, 388.0)
    box(top, "met3", 742.0, 380.0 - MARGIN, right_x, 388.0)
    cuts(top, "via3", 742.0, 381.0, 748.0, 388.0, 0.09)
    label(top, "met4", "m3", 744.0, source[1])
    y1 = ring_top(s3a)
    stack(top, tiles_x + TILE_WIDTH - 0.8, y1 - 7, tiles_x + TILE_WIDTH, y1 - 1, "met1", "met4")
    box(top, "met4", tiles_x + TILE_WIDTH - 0.8, y1 - 7, 736.0, y1 - 1)
    box(top, "met4", 730.0, y1 - 7, 736.0, 406.0)
    box(top, "met4", 730.0, 400.0, right_x + 1, 406.0)

    # bottom row: the CB tile and S4 on the substrate
    cell, cbt = domain_tile(library, "halver_core_tile_cb", shifter, shifter_ports, 2, (30, 2, 0.15))
    cb_x, cb_y = 330.0, 5.0
    top.add(gdstk.Reference(cell, (cb_x, cb_y)))
    cell, s4t = domain_tile(library, "halver_core_s4", shifter, shifter_ports, 1, None, isolated=False)
    s4_x, s4_y = 460.0, 5.0
    top.add(gdstk.Reference(cell, (s4_x, s4_y)))
    s2 = {key: placed(cbt[key], cb_x, cb_y) for key in ("s", "d", "refresh_drain")}
    s4 = {key: placed(s4t[key], s4_x, s4_y) for key in ("s", "d")}
    cb_shifters = [{key: placed(rect, cb_x, cb_y) for key, rect in item.items()} for item in cbt["shifters"]]
    s4_shifters = [{key: placed(rect, s4_x, s4_y) for key, rect in item.items()} for item in s4t["shifters"]]

    # cb from S2 round the tile's left side and from S4 straight up
    box(top, "met3", 300.0, s2["s"][1] - 5, cb_x + 2.0, s2["s"][3] + 3)
    box(top, "met3", 300.0, s2["s"][1], s2["s"][0] + 1, s2["s"][3])
    box(top, "met3", 300.0, s2["s"][1] - 5, 325.0, cbh_bottom[1] + 20)
    box(top, "met3", 300.0, cbh_bottom[1] + 5, cbh_bottom[0] + 1, cbh_bottom[1] + 20)
    box(top, "met3", s4["d"][0], s4["d"][1], s4["d"][2], cbh_bottom[1] + 1)
    y1 = cb_y + cbt["height"]
    stack(top, cb_x + 40, y1 - 0.8, cb_x + 56, y1, "met1", "met4")
    box(top, "met4", cb_x + 40, y1 - 0.8, cb_x + 56, cbh_top[1] + 1)

    # S2 drain, CB refresh drain and S4 high rail on the vout strap
    drain = s2["d"]
    via4_on(top, *drain)
    box(top, "met5", 0.0, 14.0, vout_top[0] + 2, 26.0)
    box(top, "met5", cb_x + 0.5, 14.0, vout_top[0] + 2, 95.0)
    landing(top, 14.0, 95.0, decap_x)
    refresh = s2["refresh_drain"]
    box(top, "met2", cb_x + 0.5, refresh[1], refresh[0] + 0.1, refresh[1] + 0.5)
    box(top, "met2", cb_x + 0.5, 16.0, cb_x + 2.5, refresh[1] + 0.5)
    stack(top, cb_x + 0.5, 16.0, cb_x + 2.5, 24.0, "met2", "met5")
    box(top, "met1", s4_x + TILE_WIDTH - 2.8, 14.0, s4_x + TILE_WIDTH, 26.0)
    stack(top, s4_x + TILE_WIDTH - 2.8, 14.0, s4_x + TILE_WIDTH, 26.0, "met1", "met5")

    # S4 source on the ground strap to the ground plate's corner
    source = s4["s"]
    via4_on(top, *source)
    box(top, "met5", 0.0, 0.0, decap_x - 4, 11.0)
    box(top, "met5", 440.0, -40.0, decap_x - 4, 11.0)
    box(top, "met3", decap_x - 20, -40.0, decap_x, 12.0)
    stack(top, decap_x - 18, -39.0, decap_x - 4, 11.0, "met3", "met5")

    # shifter supplies and commands down the right channel
    channel = {"gnd": 719.0, "vout": 721.5, "s1on": 724.0, "s3on": 726.5}
    commands = {"m1": ("s1on",), "ct": ("s1on", None), "m3": ("s3on",), "vout": ("s3on", "s1on")}
    low, high = 146.0, ring_top(s1a)
    for name, x0 in channel.items():
        box(top, "met2", x0, 2.0 if name == "gnd" else low, x0 + 1.0, high)
    stack(top, channel["gnd"] - 0.5, 2.0, channel["gnd"] + 1.5, 10.0, "met2", "met5")
    stack(top, channel["vout"] - 0.5, vout_y0 + 1, channel["vout"] + 1.5, vout_y1 - 1, "met2", "met5")
    for name in ("s1on", "s3on"):
        label(top, "met2", name, channel[name] + 0.5, high - 2)
    for name, ports in tiles.items():
        for item, command in zip(ports["shifters"], commands[name]):
            for rail, net in ((item["gnd"], "gnd"), (item["vout"], "vout")):
                x0 = channel[net]
                box(top, "met1", rail[2] - 0.1, rail[1], x0 + 1.0, rail[3])
                cuts(top, "via1", x0, rail[1], x0 + 1.0, rail[3], 0.085, 0.085)
            if command is not None:
                track = item["s"]
                x0 = channel[command]
                box(top, "met3", track[0], track[1], x0 + 1.0, track[3])
                via2_on(top, x0, x0 + 1.0, track[1] - 0.05, track[3] + 0.05)

    # bottom row shifter supplies and commands
    def supplies(item, ground_x, vout_x):
        for rail, x0 in ((item["gnd"], ground_x), (item["vout"], vout_x)):
            box(top, "met1", rail[2] - 0.1, rail[1], x0 + 1.0, rail[3])
            cuts(top, "via1", x0, rail[1], x0 + 1.0, rail[3], 0.085, 0.085)

    def command(item, x0, y0, y1):
        track = item["s"]
        box(top, "met3", track[0], track[1], x0 + 1.0, track[3])
        via2_on(top, x0, x0 + 1.0, track[1] - 0.05, track[3] + 0.05)
        box(top, "met2", x0, min(y0, track[1] - 0.05), x0 + 1.0, max(y1, track[3] + 0.05))

    for items, ground_x, vout_x in ((cb_shifters, 443.0, 445.5), (s4_shifters, 573.0, 575.5)):
        top_rail = max(item["vout"][3] for item in items)
        box(top, "met2", ground_x, 2.0, ground_x + 1.0, top_rail)
        box(top, "met2", vout_x, 15.0, vout_x + 1.0, top_rail)
        stack(top, ground_x - 0.5, 2.0, ground_x + 1.5, 10.0, "met2", "met5")
        stack(top, vout_x - 0.5, 16.0, vout_x + 1.5, 24.0, "met2", "met5")
        for item in items:
            supplies(item, ground_x, vout_x)
    command(cb_shifters[0], 448.0, 35.0, 60.0)
    label(top, "met2", "s2on", 448.5, 59.0)
    command(s4_shifters[0], 578.0, 35.0, 60.0)
    label(top, "met2", "s4on", 578.5, 59.0)
    command(cb_shifters[1], 450.5, 56.0, 65.5)
    box(top, "met2", 450.5, 65.0, 485.0, 65.5)
    via2_on(top, 484.0, 485.0, 64.95, 65.45)
    box(top, "met3", 484.0, 65.0, 589.0, 65.4)
    box(top, "met3", 588.6, 65.0, 589.0, 117.4)
    box(top, "met3", 588.6, 117.0, channel["s3on"] + 1.0, 117.4)
    via2_on(top, channel["s3on"], channel["s3on"] + 1.0, 116.95, 117.45)
    box(top, "met2", channel["s3on"], 116.95, channel["s3on"] + 1.0, low)

    # clocked doubler: clock gating, clock buffer and plate drivers under the plates
    n_devices = [
        (0.5, 0.15, 1, "readyb", "ready", "gnd"), (0.5, 0.15, 1, "seen", "readyb", "gnd"),
        (0.5, 0.15, 1, "seen", "seenb", "gnd"), (0.5, 0.15, 1, "seenb", "s1on", "gnd"),
        (0.5, 0.15, 1, "seenb", "seen", "gnd"), (1.5, 0.15, 1, "clkb", "clk", "st1"),
        (1.5, 0.15, 1, "st1", "ready", "st2"), (1.5, 0.15, 1, "st2", "seenb", "gnd"),
        (3.0, 0.15, 1, "pclk", "clkb", "gnd"), (4.0, 0.15, 1, "a0", "pclk", "gnd"),
        (4.0, 0.15, 1, "b0", "a0", "gnd"), (3.75, 0.15, 4, "plate_a", "a0", "gnd"),
        (3.75, 0.15, 4, "plate_b", "b0", "gnd"),
    ]
    p_devices = [
        (1.0, 0.15, 1, "readyb", "ready", "vout"), (1.0, 0.15, 1, "seen", "readyb", "sst"),
        (1.0, 0.15, 1, "sst", "seenb", "vout"), (1.0, 0.15, 1, "seenb", "s1on", "rst"),
        (1.0, 0.15, 1, "rst", "seen", "vout"), (1.0, 0.15, 1, "clkb", "clk", "vout"),
        (1.0, 0.15, 1, "clkb", "ready", "vout"), (1.0, 0.15, 1, "clkb", "seenb", "vout"),
        (1.0, 0.15, 6, "pclk", "clkb", "vout"), (1.0, 0.15, 10, "a0", "pclk", "vout"),
        (1.0, 0.15, 10, "b0", "a0", "vout"), (1.0, 0.15, 20, "plate_a", "a0", "vout", 2),
        (1.0, 0.15, 20, "plate_b", "b0", "vout", 2),
    ]
    nets = ["clk", "ready", "readyb", "s1on", "seen", "seenb", "sst", "rst", "st1", "st2", "clkb",
            "pclk", "a0", "b0", "plate_a", "plate_b"]
    clocked = logic_block(top, 581.0, 28.0, n_devices, p_devices, nets)
    for net, plate, x0 in (("plate_a", clock_a_bottom, 620.0), ("plate_b", clock_b_bottom, 680.0)):
        track = clocked["tracks"][net]
        box(top, "met3", x0, track[1], x0 + 3.0, plate[1] + 1)
        box(top, "met3", min(x0, track[0]), track[1], max(x0 + 3.0, track[2]), track[3])
    track = clocked["tracks"]["s1on"]
    box(top, "met3", track[0], track[1], channel["s1on"] + 1.0, track[3])
    via2_on(top, channel["s1on"], channel["s1on"] + 1.0, track[1] - 0.05, track[3] + 0.05)
    box(top, "met2", channel["s1on"], track[1] - 0.05, channel["s1on"] + 1.0, low)
    for net in ("clk", "ready"):
        track = clocked["tracks"][net]
        label(top, "met3", net, track[0] + 0.2, track[1] + 0.2)
    rail = clocked["lo"]
    box(top, "met1", rail[0], 2.0, rail[0] + 3.0, rail[3])
    stack(top, rail[0], 2.0, rail[0] + 3.0, 10.0, "met1", "met5")
    rail = clocked["hi"]
    box(top, "met1", rail[2] - 0.1, rail[1], rail[2] + 3.0, rail[3])
    box(top, "met2", rail[2] + 1.0, 16.0, rail[2] + 3.0, rail[3])
    cuts(top, "via1", rail[2] + 1.0, rail[1], rail[2] + 3.0, rail[3], 0.085, 0.085)
    stack(top, rail[2] + 1.0, 16.0, rail[2] + 3.0, 24.0, "met2", "met5")

    # midpoint balance, each plate on ct beside its midpoint
    balance_m1 = (548.0, 520.0, 18.0)
    balance_m3 = (575.5, s3a["d"][3] + 10.0, 18.0)
    for (bx, by, size), net in ((balance_m1, "m1"), (balance_m3, "m3")):
        box(top, "capm", bx, by, bx + size, by + size)
        box(top, "met4", bx, by, bx + size, by + size)
        for a in range(4):
            for b in range(4):
                vx, vy = bx + 2.0 + a * size / 4, by + 2.0 + b * size / 4
                box(top, "via3", vx, vy, vx + 0.2, vy + 0.2)
    box(top, "met3", cth_bottom[2] - 1, balance_m1[1] - MARGIN, balance_m1[0] + 18.0 + MARGIN, balance_m1[1] + 18.0 + MARGIN)
    box(top, "met3", 588.0, s1a["s"][1], 598.0, balance_m1[1] + 18.0)
    box(top, "met4", balance_m1[0] + 5, balance_m1[1] + 5, 598.0, balance_m1[1] + 15.0)
    cuts(top, "via3", 588.0, balance_m1[1] + 5, 598.0, balance_m1[1] + 15.0, 0.09)
    box(top, "met3", balance_m3[0] - MARGIN, s3a["d"][1], balance_m3[0] + 18.0 + MARGIN, balance_m3[1] + 18.0 + MARGIN)
    box(top, "met4", balance_m3[0], s3a["s"][1] - 1.5, balance_m3[0] + 6.0, balance_m3[1] + 5.0)
    box(top, "met4", balance_m3[0], s3a["s"][1] - 1.5, s3a["s"][0] + 1.0, s3a["s"][3] + 1.0)

    # CT refresh command, s3on with its rise delayed by four inverters, above the M3 bootstrap
    n_devices = [
        (0.42, 0.3, 1, "d1", "s3on", "gnd"), (0.42, 0.3, 1, "d2", "d1", "gnd"),
        (0.42, 0.3, 1, "d3", "d2", "gnd"), (0.42, 0.3, 1, "late", "d3", "gnd"),
        (1.0, 0.15, 1, "cmdb", "s3on", "stack"), (1.0, 0.15, 1, "stack", "late", "gnd"),
        (1.0, 0.15, 1, "cmd", "cmdb", "gnd"),
    ]
    p_devices = [
        (1.0, 0.3, 1, "d1", "s3on", "vout"), (1.0, 0.3, 1, "d2", "d1", "vout"),
        (1.0, 0.3, 1, "d3", "d2", "vout"), (1.0, 0.3, 1, "late", "d3", "vout"),
        (0.75, 0.15, 2, "cmdb", "s3on", "vout"), (0.75, 0.15, 2, "cmdb", "late", "vout"),
        (1.2, 0.15, 2, "cmd", "cmdb", "vout"),
    ]
    command_x, command_y = right_x + 10.0, 565.0
    logic = logic_block(top, command_x, command_y, n_devices, p_devices,
                        ["s3on", "d1", "d2", "d3", "late", "stack", "cmdb", "cmd"])
    cmd_x = 729.0
    for net, x0 in (("s3on", channel["s3on"]), ("cmd", cmd_x)):
        track = logic["tracks"][net]
        box(top, "met3", x0, track[1], track[2], track[3])
        via2_on(top, x0, x0 + 1.0, track[1] - 0.05, track[3] + 0.05)
    box(top, "met2", channel["s3on"], high - 1, channel["s3on"] + 1.0, logic["tracks"]["s3on"][3] + 0.05)
    for rail, net in ((logic["lo"], "gnd"), (logic["hi"], "vout")):
        x0 = channel[net]
        box(top, "met1", x0, rail[1], rail[0] + 0.1, rail[3])
        box(top, "met2", x0, high - 1, x0 + 1.0, rail[3])
        cuts(top, "via1", x0, rail[1], x0 + 1.0, rail[3], 0.085, 0.085)
    refresh_ct = tiles["ct"]["shifters"][1]
    track = refresh_ct["s"]
    box(top, "met3", track[0], track[1], cmd_x + 1.0, track[3])
    via2_on(top, cmd_x, cmd_x + 1.0, track[1] - 0.05, track[3] + 0.05)
    box(top, "met2", cmd_x, track[1] - 0.05, cmd_x + 1.0, logic["tracks"]["cmd"][3] + 0.05)

    # event plate latch, delays and plate gates left of CF, joined on met5
    n_devices = [
        (1.0, 0.15, 1, "q", "s3on", "gnd"), (1.0, 0.15, 1, "q", "qb", "gnd"),
        (1.0, 0.15, 1, "qb", "s1on", "gnd"), (1.0, 0.15, 1, "qb", "q", "gnd"),
        (0.5, 0.15, 1, "ad1", "q", "gnd"), (0.5, 0.15, 1, "ad2", "ad1", "gnd"),
        (0.5, 0.15, 1, "ad3", "ad2", "gnd"), (0.5, 0.15, 1, "alate", "ad3", "gnd"),
        (0.5, 0.15, 1, "bd1", "qb", "gnd"), (0.5, 0.15, 1, "bd2", "bd1", "gnd"),
        (0.5, 0.15, 1, "bd3", "bd2", "gnd"), (0.5, 0.15, 1, "blate", "bd3", "gnd"),
        (2.0, 0.15, 1, "a1", "q", "gnd"), (2.0, 0.15, 1, "a1", "alate", "gnd"),
        (2.0, 0.15, 1, "b1", "qb", "gnd"), (2.0, 0.15, 1, "b1", "blate", "gnd"),
    ]
    p_devices = [
        (1.0, 0.15, 2, "q", "s3on", "sst"), (1.0, 0.15, 2, "sst", "qb", "vout"),
        (1.0, 0.15, 2, "qb", "s1on", "rst"), (1.0, 0.15, 2, "rst", "q", "vout"),
        (1.0, 0.15, 1, "ad1", "q", "vout"), (1.0, 0.15, 1, "ad2", "ad1", "vout"),
        (1.0, 0.15, 1, "ad3", "ad2", "vout"), (1.0, 0.15, 1, "alate", "ad3", "vout"),
        (1.0, 0.15, 1, "bd1", "qb", "vout"), (1.0, 0.15, 1, "bd2", "bd1", "vout"),
        (1.0, 0.15, 1, "bd3", "bd2", "vout"), (1.0, 0.15, 1, "blate", "bd3", "vout"),
        (1.0, 0.15, 8, "a1", "q", "ast"), (1.0, 0.15, 8, "ast", "alate", "vout"),
        (1.0, 0.15, 8, "b1", "qb", "bst"), (1.0, 0.15, 8, "bst", "blate", "vout"),
    ]
    event_nets = ["s3on", "s1on", "q", "qb", "sst", "rst", "ad1", "ad2", "ad3", "alate",
                  "bd1", "bd2", "bd3", "blate", "ast", "bst", "a1", "b1"]
    event = logic_block(top, 20.0, 40.0, n_devices, p_devices, event_nets)
    rail = event["lo"]
    box(top, "met1", rail[0], 2.0, rail[0] + 3.0, rail[3])
    stack(top, rail[0], 2.0, rail[0] + 3.0, 10.0, "met1", "met5")
    rail = event["hi"]
    box(top, "met1", rail[2] - 0.1, rail[1], rail[2] + 3.0, rail[3])
    box(top, "met2", rail[2] + 1.0, 16.0, rail[2] + 3.0, rail[3])
    cuts(top, "via1", rail[2] + 1.0, rail[1], rail[2] + 3.0, rail[3], 0.085, 0.085)
    stack(top, rail[2] + 1.0, 16.0, rail[2] + 3.0, 24.0, "met2", "met5")

    def met5_line(track, pad_x, pad_y, x_far):
        """A met3 track out to a met5 pad at pad_x, and met5 to a second pad at x_far."""
        box(top, "met3", min(track[0], pad_x), track[1], max(track[2], pad_x + 3), track[3])
        box(top, "met3", pad_x, min(pad_y, track[1]), pad_x + 3, max(pad_y + 3, track[3]))
        via4_on(top, pad_x, pad_y, pad_x + 3, pad_y + 3)
        box(top, "met5", min(pad_x, x_far), pad_y, max(pad_x, x_far) + 3, pad_y + 3)
        via4_on(top, x_far, pad_y, x_far + 3, pad_y + 3)

    # pads stand so that no track extension crosses another net's riser
    for net, pad_y, pad_x, column_x in (("s1on", 100.0, 13.0, channel["s1on"]), ("s3on", 130.0, 18.0, channel["s3on"])):
        track = event["tracks"][net]
        met5_line(track, event["right"] + pad_x, pad_y, column_x - 1.0)
        box(top, "met2", column_x - 1.0, pad_y, column_x + 1.0, pad_y + 3)
        cuts(top, "via2", column_x - 1.0, pad_y, column_x + 1.0, pad_y + 3, 0.085)
    for net, pad_y, pad_x, land_x, land_y, chain_index in (("a1", 75.0, 8.0, 231.0, 75.0, 0), ("b1", 85.0, 3.0, 231.0, 456.0, 1)):
        track = event["tracks"][net]
        if land_y == pad_y:
            met5_line(track, event["right"] + pad_x, pad_y, land_x)
        else:
            box(top, "met3", track[0], track[1], event["right"] + pad_x + 3, track[3])
            box(top, "met3", event["right"] + pad_x, track[1], event["right"] + pad_x + 3, pad_y + 3)
            via4_on(top, event["right"] + pad_x, pad_y, event["right"] + pad_x + 3, pad_y + 3)
            # up over the doubler plates, west of the command lines
            riser = event["right"] + pad_x
            box(top, "met5", riser, pad_y, riser + 3, land_y + 3)
            box(top, "met5", riser, land_y, land_x + 3, land_y + 3)
            via4_on(top, land_x, land_y, land_x + 3, land_y + 3)
        driver_in = drivers[chain_index]["in"]
        box(top, "met2", land_x, min(land_y, driver_in[1] + 1), land_x + 1.0, max(land_y + 3, driver_in[1] + 1.5))
        box(top, "met2", land_x, land_y, land_x + 3.0, land_y + 3)
        cuts(top, "via2", land_x, land_y, land_x + 3.0, land_y + 3, 0.085)
        box(top, "met2", land_x, driver_in[1] + 1, driver_in[2], driver_in[1] + 1.5)

    # run reaches no device of the core yet, so its label sits on a stub
    stub = box(top, "met2", 250.0, 2.0, 252.0, 6.0)
    label(top, "met2", "run", stub[0] + 1, stub[1] + 1)

    # a fixed header time keeps the GDS identical from run to run
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/halver_core.gds")
