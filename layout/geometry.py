# piarxtia layout geometry
import math
import os

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut from each metal to the next: size, spacing, metal enclosure across and along the box
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.03, 0.06),
    "met1": ("via", 0.15, 0.17, 0.055, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.065, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.065, 0.09),
}

MOS_IMPLANT = {
    "nfet_01v8": "nsdm",
    "nfet_01v8_lvt": "nsdm",
    "pfet_01v8": "psdm",
    "pfet_01v8_lvt": "psdm",
}
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Average current limits at Tj = 90 C from the kit's sky130_fd_sc_hd__nom.tlef, in mA a cut and mA/um.
# Every array and strap is drawn for twice its current, because the limits fall at 125 C.
CUT_LIMIT = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48}
WIDTH_LIMIT = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}
DERATE = 2.0



def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer_number, datatype=datatype))
    return box


def cut_positions(start, stop, size, spacing, inset=0.0):
    """Centres of as many cuts as fit in [start, stop], spread about its middle."""
    span = stop - start - 2 * inset
    if span < size - 1e-9:
        raise ValueError(f"no room for a {size} um cut in {stop - start:.3f} um")
    count = int((span - size) / (size + spacing) + 1e-9) + 1
    first = snap((start + stop) / 2 - (count - 1) * (size + spacing) / 2 - size / 2) + size / 2
    return [round(first + k * (size + spacing), 4) for k in range(count)]


def cut_array(cell, layer, x0, y0, x1, y1, size, spacing, inset_x=0.0, inset_y=0.0):
    for xc in cut_positions(x0, x1, size, spacing, inset_x):
        for yc in cut_positions(y0, y1, size, spacing, inset_y):
            rect(cell, layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def via_stack(cell, x0, y0, x1, y1, bottom="met1", top="met2"):
    """Metal on every layer from bottom to top over the box, with cut arrays between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        rect(cell, METALS[index], x0, y0, x1, y1)
    for index in range(low, high):
        cut, size, spacing, across, along = CUTS[METALS[index]]
        if x1 - x0 <= y1 - y0:
            cut_array(cell, cut, x0, y0, x1, y1, size, spacing, across, along)
        else:
            cut_array(cell, cut, x0, y0, x1, y1, size, spacing, along, across)
    return (x0, y0, x1, y1)


def cuts_needed(cut, current):
    return max(1, math.ceil(DERATE * current / CUT_LIMIT[cut] - 1e-9))


def width_needed(metal, current):
    """Narrowest strap of a metal for a current, in steps of 0.05 um."""
    return round(math.ceil(DERATE * current / WIDTH_LIMIT[metal] / 0.05 - 1e-9) * 0.05, 3)


def cut_count(x0, y0, x1, y1, metal):
    """Cuts that via_stack draws in the box from metal to the one above."""
    cut, size, spacing, across, along = CUTS[metal]
    inset_x, inset_y = (across, along) if x1 - x0 <= y1 - y0 else (along, across)

    def fit(span, inset):
        span -= 2 * inset
        return 0 if span < size - 1e-9 else int((span - size) / (size + spacing) + 1e-9) + 1

    return fit(x1 - x0, inset_x) * fit(y1 - y0, inset_y)


def sized_stack(cell, x, y, current, bottom, top, width=None, height=None, least=0.4):
    """Via stack centred on (x, y) with enough cuts at every level for the current.

    A given width leaves the height to grow, a given height the width; neither is under least.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    for step in range(int(round(least / 0.05)), 400):
        size = step * 0.05
        w, h = (width, size) if height is None else (size, height)
        box = (snap(x - w / 2), snap(y - h / 2), snap(x + w / 2), snap(y + h / 2))
        if all(cut_count(*box, METALS[index]) >= cuts_needed(CUTS[METALS[index]][0], current)
               for index in range(low, high)):
            return via_stack(cell, *box, bottom, top)
    raise ValueError(f"no via stack carries {current} mA")


def port(cell, name, layer, box):
    """Pin shape and label of a port, on metal already drawn over the box."""
    layer_number = LAYERS[layer][0]
    x0, y0, x1, y1 = box
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=16))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer_number, texttype=16))


def tap_strip(cell, x0, y0, x1, y1, kind="ptap"):
    """Contacted substrate tap (ptap) or nwell tie (ntap); returns its met1 box."""
    horizontal = (x1 - x0) >= (y1 - y0)
    short = (y1 - y0) if horizontal else (x1 - x0)
    if short < 0.41 - 1e-9:
        raise ValueError("a tap strip needs 0.41 um across")
    rect(cell, "tap", x0, y0, x1, y1)
    if kind == "ptap":
        rect(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    elif kind == "ntap":
        rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    else:
        raise ValueError(f"unknown tap kind {kind}")

    # Contact the strip along its length
    if horizontal:
        xs = cut_positions(x0, x1, 0.17, 0.17, 0.12)
        yc = snap((y0 + y1) / 2)
        for xc in xs:
            rect(cell, "licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        li = rect(cell, "li", xs[0] - 0.165, yc - 0.085, xs[-1] + 0.165, yc + 0.085)
        ms = cut_positions(li[0], li[2], 0.17, 0.19, 0.0)
        for xc in ms:
            rect(cell, "mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        return rect(cell, "met1", ms[0] - 0.145, yc - 0.145, ms[-1] + 0.145, yc + 0.145)
    ys = cut_positions(y0, y1, 0.17, 0.17, 0.12)
    xc = snap((x0 + x1) / 2)
    for yc in ys:
        rect(cell, "licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    li = rect(cell, "li", xc - 0.085, ys[0] - 0.165, xc + 0.085, ys[-1] + 0.165)
    ms = cut_positions(li[1], li[3], 0.17, 0.19, 0.0)
    for yc in ms:
        rect(cell, "mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    return rect(cell, "met1", xc - 0.145, ms[0] - 0.145, xc + 0.145, ms[-1] + 0.145)


def mos_width(l, fingers):
    """Diffusion width of a finger row."""
    return snap(0.29 + fingers * (l + 0.33))


def mos_row(cell, x, y, device, w, l, fingers, gate_groups=None, gate_side="top"):
    """Row of fingers on one diffusion, lower left corner at (x, y).

    Columns alternate source and drain and are shared by neighbouring fingers.
    Fingers with the same label in gate_groups, side by side, share one poly bar
    and contact. Returns met1 boxes: "sd" per column, "gates" as (label, side, box).
    """
    if device not in MOS_IMPLANT:
        raise ValueError(f"unknown device {device}")
    if gate_groups is None:
        gate_groups = [0] * fingers
    if len(gate_groups) != fingers:
        raise ValueError("gate_groups needs one label per finger")
    pitch = l + 0.33
    width = mos_width(l, fingers)
    diff = rect(cell, "diff", x, y, x + width, y + w)
    rect(cell, MOS_IMPLANT[device], x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if device.endswith("_lvt"):
        rect(cell, "lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
    if device.startswith("pfet"):
        rect(cell, "nwell", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)

    # Contact the source and drain columns
    licon_ys = cut_positions(y, y + w, 0.17, 0.17, 0.12)
    li_y0, li_y1 = licon_ys[0] - 0.165, licon_ys[-1] + 0.165
    mcon_ys = cut_positions(max(li_y0, y + 0.07), min(li_y1, y + w - 0.07), 0.17, 0.19)
    columns = []
    for column in range(fingers + 1):
        xc = x + 0.145 + column * pitch
        for yc in licon_ys:
            rect(cell, "licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        rect(cell, "li", xc - 0.085, li_y0, xc + 0.085, li_y1)
        for yc in mcon_ys:
            rect(cell, "mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        columns.append(rect(cell, "met1", xc - 0.13, y, xc + 0.13, y + w))

    # Group side-by-side gates that share a label
    runs = []
    for finger, label in enumerate(gate_groups):
        if runs and runs[-1][0] == label and runs[-1][2] == finger - 1:
            runs[-1][2] = finger
        else:
            runs.append([label, finger, finger])
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"]}[gate_side]
    gates = []

    # p+ diffusion needs 0.235 um to a poly contact, 0.05 um more than n+
    lift = 0.05 if device.startswith("pfet") else 0.0

    for finger in range(fingers):
        gx = x + 0.31 + finger * pitch
        y0 = y - 0.44 - lift if "bottom" in sides else y - 0.13
        y1 = y + w + 0.44 + lift if "top" in sides else y + w + 0.13
        rect(cell, "poly", gx, y0, gx + l, y1)
    for side in sides:
        sign = 1 if side == "top" else -1
        edge = y + w if side == "top" else y

        def band(near, far):
            return (edge + sign * (near + lift), edge + sign * (far + lift))

        npc_x = []
        for label, first, last in runs:
            gx0 = x + 0.31 + first * pitch
            gx1 = x + 0.31 + last * pitch + l
            if gx1 - gx0 < 0.33:
                middle = (gx0 + gx1) / 2
                gx0, gx1 = middle - 0.165, middle + 0.165
            bar = band(0.11, 0.44)
            rect(cell, "poly", gx0, bar[0], gx1, bar[1])
            lys = band(0.19, 0.36)
            lx = cut_positions(gx0, gx1, 0.17, 0.17, 0.08)
            for xc in lx:
                rect(cell, "licon", xc - 0.085, lys[0], xc + 0.085, lys[1])
            li = rect(cell, "li", lx[0] - 0.165, lys[0], lx[-1] + 0.165, lys[1])
            mx = cut_positions(li[0], li[2], 0.17, 0.19)
            for xc in mx:
                rect(cell, "mcon", xc - 0.085, lys[0], xc + 0.085, lys[1])
            mys = band(0.16, 0.45)
            gates.append((label, side, rect(cell, "met1", mx[0] - 0.145, mys[0], mx[-1] + 0.145, mys[1])))
            npc_x += [lx[0] - 0.185, lx[-1] + 0.185]
        npc = band(0.09, 0.46)
        rect(cell, "npc", min(npc_x), npc[0], max(npc_x), npc[1])
    return {"diff": diff, "sd": columns, "gates": gates}


def res_high_po(cell, x, y, w, l, vertical=True):
    """res_high_po with its body (length l between the heads) centred on (x, y).

    Returns the met1 boxes of the two heads, lower (or left) first.
    """
    if not any(abs(w - size) < 1e-6 for size in RES_WIDTHS):
        raise ValueError(f"res_high_po has no width {w}")
    l = snap(l)
    half = l / 2
    stripes = int((w - 0.35) / 0.71 + 1e-9) + 1
    stripe_x = [snap((k - (stripes - 1) / 2) * 0.71) for k in range(stripes)]

    def place(layer, u0, v0, u1, v1):
        if vertical:
            return rect(cell, layer, x + u0, y + v0, x + u1, y + v1)
        return rect(cell, layer, x + v0, y + u0, x + v1, y + u1)

    hw = w / 2
    rpm_w = max(hw + 0.2, 0.635)
    place("poly", -hw, -half - 2.08, hw, half + 2.08)
    place("polyres", -hw, -half, hw, half)
    place("rpm", -rpm_w, -half - 2.28, rpm_w, half + 2.28)
    place("psdm", -max(hw + 0.11, 0.285), -half - 2.19, max(hw + 0.11, 0.285), half + 2.19)
    place("npc", -max(hw + 0.095, 0.27), -half - 2.175, max(hw + 0.095, 0.27), half + 2.175)
    heads = []
    for sign in (-1, 1):
        v_in, v_out = sign * half, sign * (half + 2.0)
        for xs in stripe_x:
            place("licon", xs - 0.095, min(v_in, v_out), xs + 0.095, max(v_in, v_out))
        v_li = (sign * (half - 0.08), sign * (half + 2.08))
        place("li", -hw, min(v_li), hw, max(v_li))
        v_m1 = (sign * (half - 0.025), sign * (half + 2.05))
        m1_u = hw - 0.05
        us = cut_positions(-m1_u, m1_u, 0.17, 0.19, 0.03)
        vs = cut_positions(min(v_m1), max(v_m1), 0.17, 0.19, 0.06)
        for u in us:
            for v in vs:
                place("mcon", u - 0.085, v - 0.085, u + 0.085, v + 0.085)
        heads.append(place("met1", -m1_u, min(v_m1), m1_u, max(v_m1)))
    return heads


def cap_mim(cell, x, y, w, l):
    """cap_mim_m3_1 with its capm lower left corner at (x, y).

    Returns the met4 top plate and the met3 bottom plate, which reaches 0.2 um past capm.
    """
    w, l = snap(w), snap(l)
    bottom = rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    rect(cell, "capm", x, y, x + w, y + l)
    top = rect(cell, "met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    cut_array(cell, "via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.2)
    return {"top": top, "bottom": bottom}


def res_implants(cell, x0, x1, y0, body_h, w):
    """One rpm, psdm and npc over vertical strips of width w centred from x0 to x1.

    y0 is the bottom of the rpm and body_h the longest body. Strips closer than the implants'
    spacing rules must share them.
    """
    hw = w / 2
    rect(cell, "rpm", x0 - max(hw + 0.2, 0.635), y0, x1 + max(hw + 0.2, 0.635), y0 + body_h + 4.56)
    rect(cell, "psdm", x0 - max(hw + 0.11, 0.285), y0 + 0.09, x1 + max(hw + 0.11, 0.285), y0 + body_h + 4.47)
    rect(cell, "npc", x0 - max(hw + 0.095, 0.27), y0 + 0.105, x1 + max(hw + 0.095, 0.27), y0 + body_h + 4.455)


def folded_lengths(l, segments, step=GRID):
    """Body lengths of the segments of a folded resistor, in steps of step and adding up to l.

    A step of twice the grid keeps every segment's half length, and so its heads, on the grid.
    """
    if segments < 1:
        raise ValueError("a folded resistor needs a segment")
    if abs(step - GRID) < 1e-9:
        part = snap(l / segments)
        return [part] * (segments - 1) + [snap(snap(l) - part * (segments - 1))]
    part = round(round(l / segments / step) * step, 3)
    return [part] * (segments - 1) + [round(round((l - part * (segments - 1)) / step) * step, 3)]


def res_folded(cell, x, y, w, l, segments, gap=0.6, step=GRID):
    """res_high_po of body length l as vertical segments in series, centred on (x, y).

    Neighbouring heads are joined in met1 at alternate ends, so LVS merges the segments into one
    device of length l. Returns the met1 boxes of the two free heads, the first segment's lower one first.
    """
    pitch = snap(w + gap)
    lengths = folded_lengths(l, segments, step)
    longest = max(lengths)
    xs = [snap(x + (k - (segments - 1) / 2) * pitch) for k in range(segments)]
    heads = []
    for xc, length in zip(xs, lengths):
        # Align the lower heads, so the segments' bottoms are level
        heads.append(res_high_po(cell, xc, snap(y - longest / 2 + length / 2), w, length))
    for k in range(segments - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = heads[k][end], heads[k + 1][end]
        rect(cell, "met1", a[0], min(a[1], b[1]), b[2], max(a[3], b[3]))
    res_implants(cell, xs[0], xs[-1], snap(y - longest / 2 - 2.28), longest, w)
    last = heads[-1][1] if segments % 2 else heads[-1][0]
    return heads[0][0], last


# Sizes from the schematic

def read_devices(path, subckt):
    """Sizes of every X device of a subcircuit, by instance name."""
    devices = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == subckt
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside or not words[0].upper().startswith("X"):
                continue
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ValueError(f"{path}: {words[0]} names no sky130 device")
            params = dict(word.split("=", 1) for word in words if "=" in word)
            devices[words[0]] = {
                "model": model.replace("sky130_fd_pr__", ""),
                "nets": words[1:words.index(model)],
                **{key: float(value) for key, value in params.items()},
            }
    if not devices:
        raise ValueError(f"{path}: no subcircuit {subckt} with devices")
    return devices


def expect(devices, name, model):
    if name not in devices:
        raise SystemExit(f"error: {name} is missing from the schematic")
    if devices[name]["model"] != model:
        raise SystemExit(f"error: {name} is {devices[name]['model']}, the layout draws {model}")
    return devices[name]


def matched(first, second, keys):
    for key in keys:
        if abs(first.get(key, 1) - second.get(key, 1)) > 1e-9:
            raise SystemExit(f"error: the matched pair differs in {key}")


def abba(count):
    return ["ABBA"[k % 4] for k in range(count)]


def tie_dummy_gate(cell, gate, strap):
    """Join a dummy's gate bar to the source strap beside it."""
    gx0, gy0, gx1, gy1 = gate
    sx0, sy0, sx1, sy1 = strap
    rect(cell, "met1", sx0, sy1 - 0.1, sx1, gy1)
    rect(cell, "met1", min(sx0, gx0), gy0, max(sx1, gx1), gy1)



def write_cell(name, draw, generator):
    """Draw a cell into a library of its own and write build/gds/NAME.gds."""
    script = os.path.relpath(os.path.abspath(generator), ROOT)
    lib = gdstk.Library(f"{name}, generated by {script}", unit=1e-6, precision=1e-9)
    draw(lib)
    cell = next(c for c in lib.cells if c.name == name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    path = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
    print(f"wrote build/gds/{name}.gds, {x1 - x0:.2f} x {y1 - y0:.2f} um")
