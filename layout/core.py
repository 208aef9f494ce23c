# piarxtia core layout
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
}
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Average current limits at Tj = 90 C from the kit's sky130_fd_sc_hd__nom.tlef, in mA a cut and mA/um.
# Every array and strap is drawn for twice its current, because the limits fall at 125 C.
CUT_LIMIT = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48}
WIDTH_LIMIT = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}
DERATE = 2.0

# Sizing currents in mA: the largest that the op bench gives at any corner and code
# (tests/cases/layout_currents.txt), plus 10 %
SIZING = {
    "cg": 0.74,
    "sink_unit": 0.19,
    "fixed_unit": 0.37,
    "branch": (0.05, 0.09, 0.15, 0.25),
    "side": 0.9,
}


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
    if device == "nfet_01v8_lvt":
        rect(cell, "lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
    if device == "pfet_01v8":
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
    lift = 0.05 if device == "pfet_01v8" else 0.0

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


# Post-amplifier

def abba(count):
    return ["ABBA"[k % 4] for k in range(count)]


def tie_dummy_gate(cell, gate, strap):
    """Join a dummy's gate bar to the source strap beside it."""
    gx0, gy0, gx1, gy1 = gate
    sx0, sy0, sx1, sy1 = strap
    rect(cell, "met1", sx0, sy1 - 0.1, sx1, gy1)
    rect(cell, "met1", min(sx0, gx0), gy0, max(sx1, gx1), gy1)


def draw_postamp(lib, schematic=os.path.join(ROOT, "ip", "postamp.spice")):
    devices = read_devices(schematic, "postamp")
    m1 = expect(devices, "XM1", "nfet_01v8_lvt")
    m2 = expect(devices, "XM2", "nfet_01v8_lvt")
    rs = expect(devices, "XRS", "res_high_po")
    cs = expect(devices, "XCS", "cap_mim_m3_1")
    rl1 = expect(devices, "XRL1", "res_high_po")
    rl2 = expect(devices, "XRL2", "res_high_po")
    mt1 = expect(devices, "XMT1", "nfet_01v8")
    mt2 = expect(devices, "XMT2", "nfet_01v8")
    matched(m1, m2, ("w", "l", "m"))
    matched(rl1, rl2, ("w", "l", "m"))
    matched(mt1, mt2, ("w", "l", "m"))
    pair_m, tail_m, load_m = int(m1.get("m", 1)), int(mt1.get("m", 1)), int(rl1.get("m", 1))
    if pair_m % 2 or tail_m % 2 or load_m % 2:
        raise SystemExit("error: the pair, the tails and the loads are drawn in ABBA pairs, so m must be even")
    if m1["w"] < 3.2 or mt1["w"] < 3.0:
        raise SystemExit("error: the pair needs w of 3.2 um and the tails 3 um to carry their tracks")
    cell = lib.new_cell("postamp")
    side = SIZING["side"]

    # Size the outline from the tail row
    tail_fingers = 2 * tail_m + 2
    xt = snap(-mos_width(mt1["l"], tail_fingers) / 2)
    edge = snap(-xt + 0.65)
    tw = mt1["w"]

    # Return vss on a bus along the bottom, its p-tap strip just under the tails
    bus_h = max(width_needed("met1", 2 * side), 0.41)
    bus = rect(cell, "met1", -edge, 0, edge, bus_h)
    tap_strip(cell, -edge, bus_h - 0.41, edge, bus_h)
    yt = snap(bus_h + 0.35)

    # Draw the tails, one drain per finger pair in ABBA, a dummy finger at each end
    tail_gates = ["dummy"] + ["vtail"] * (2 * tail_m) + ["dummy"]
    tail = mos_row(cell, xt, yt, "nfet_01v8", tw, mt1["l"], tail_fingers, gate_groups=tail_gates)
    drains = dict(zip(range(2, 2 * tail_m + 1, 2), abba(tail_m)))

    # Tail tracks hold two rows of via2 where s1 and s2 land
    tail_h = max(width_needed("met2", side), 0.8)
    tail_track = {"A": snap(yt + tw - 0.9), "B": snap(yt + tw - 1.3 - tail_h)}
    for column, strap in enumerate(tail["sd"]):
        if column in drains:
            yc = tail_track[drains[column]]
            via_stack(cell, strap[0], yc - tail_h / 2, strap[2], yc + tail_h / 2, "met1", "met2")
        else:
            rect(cell, "met1", strap[0], bus[1], strap[2], strap[1] + 0.1)
    first, last = tail["sd"][2], tail["sd"][2 * tail_m]
    for yc in tail_track.values():
        rect(cell, "met2", first[0], yc - tail_h / 2, last[2], yc + tail_h / 2)
    dummies = [box for label, _, box in tail["gates"] if label == "dummy"]
    tie_dummy_gate(cell, dummies[0], tail["sd"][0])
    tie_dummy_gate(cell, dummies[-1], tail["sd"][-1])
    vtail = next(box for label, _, box in tail["gates"] if label == "vtail")

    # Put a p-tap strip over the tails, clear of their gate contacts
    upper_strip = tap_strip(cell, -edge, yt + tw + 0.75, edge, yt + tw + 1.16)

    # Place the capacitor above the tails, off every matched row
    cap_w, cap_l = cs["w"], cs["l"]
    y_cap = snap(yt + tw + 1.16 + 0.6)
    plates = cap_mim(cell, snap(-cap_w / 2), y_cap, cap_w, cap_l)

    # s1 and s2 run up either side of the capacitor, s1 clear of capm by the 1.34 um that unrelated met3 needs
    line_w = max(width_needed("met3", side), 0.8)
    line_x = snap(cap_w / 2 + 1.34 + line_w / 2 + 0.05)

    # Lay the degeneration resistor across the centre line above the capacitor, s1 on the left
    rs_half = max(rs["w"] / 2 + 0.2, 0.635)
    y_rs = snap(y_cap + cap_l + 1.0 + rs_half)
    rs_heads = res_high_po(cell, 0, y_rs, rs["w"], rs["l"], vertical=False)
    hc = snap((rs_heads[1][0] + rs_heads[1][2]) / 2)

    # Draw the pair in two-finger units, ABBA, with a dummy unit at each end
    pw, pl = m1["w"], m1["l"]
    mid_strip = tap_strip(cell, -edge, y_rs + rs_half + 0.5, edge, y_rs + rs_half + 0.91)
    yp = snap(y_rs + rs_half + 1.31)
    unit = mos_width(pl, 2)
    order = ["dummy"] + abba(pair_m) + ["dummy"]
    pair_h = max(width_needed("met2", side), 0.5)
    if pair_h > pw / 4 - 0.2:
        raise SystemExit("error: the pair's four tracks do not fit across its width")
    pair_track = {"s2": yp + pw / 8, "s1": yp + 3 * pw / 8, "vdp": yp + 5 * pw / 8, "vdn": yp + 7 * pw / 8}
    gate_track = {"A": yp + pw + 1.0, "B": yp + pw + 1.8}
    nets = {"A": ("s1", "vdn"), "B": ("s2", "vdp")}
    units = []
    for index, kind in enumerate(order):
        x0 = snap((index - (len(order) - 1) / 2) * (unit + 0.27) - unit / 2)
        row = mos_row(cell, x0, yp, "nfet_01v8_lvt", pw, pl, 2)
        gate = row["gates"][0][2]
        if kind == "dummy":
            for strap in row["sd"]:
                rect(cell, "met1", strap[0], mid_strip[1], strap[2], strap[1] + 0.1)
            tie_dummy_gate(cell, gate, row["sd"][0] if index == 0 else row["sd"][2])
            continue
        units.append(row)
        source, drain = nets[kind]
        for column, strap in enumerate(row["sd"]):
            yc = pair_track[drain if column == 1 else source]
            via_stack(cell, strap[0], yc - pair_h / 2, strap[2], yc + pair_h / 2, "met1", "met2")
        xc = snap((gate[0] + gate[2]) / 2)
        yc = gate_track[kind]
        rect(cell, "met1", xc - 0.13, gate[1], xc + 0.13, yc + 0.25)
        via_stack(cell, xc - 0.13, yc - 0.25, xc + 0.13, yc + 0.25, "met1", "met2")
    row_x = snap((len(order) * (unit + 0.27) - 0.27) / 2)
    rect(cell, "nsdm", -row_x - 0.125, yp - 0.125, row_x + 0.125, yp + pw + 0.125)
    x_first, x_last = units[0]["sd"][0][0], units[-1]["sd"][2][2]
    for yc in pair_track.values():
        rect(cell, "met2", x_first, yc - pair_h / 2, x_last, yc + pair_h / 2)
    for yc in gate_track.values():
        rect(cell, "met2", x_first, yc - 0.25, x_last, yc + 0.25)

    # Run s1 and s2 as mirror images from the tail tracks to the pair tracks
    for sign, net, kind in ((-1, "s1", "A"), (1, "s2", "B")):
        x = sign * line_x
        bottom, top = tail_track[kind], pair_track[net]
        rect(cell, "met3", x - line_w / 2, bottom - tail_h / 2, x + line_w / 2, top + pair_h / 2)
        sized_stack(cell, x, bottom, side, "met2", "met3", height=tail_h, least=line_w)
        sized_stack(cell, x, top, side, "met2", "met3", height=pair_h, least=line_w)

        # Join the resistor head in met2
        via_stack(cell, sign * hc - 0.4, y_rs - 0.4, sign * hc + 0.4, y_rs + 0.4, "met1", "met2")
        rect(cell, "met2", min(x, sign * hc), y_rs - 0.4, max(x, sign * hc), y_rs + 0.4)
        via_stack(cell, x - line_w / 2, y_rs - 0.4, x + line_w / 2, y_rs + 0.4, "met2", "met3")

    # Join the plates level with each other: s1 to the top plate in met4, s2 to the bottom plate in met3
    y_join = snap(y_cap + cap_l / 2)
    via_stack(cell, -line_x - line_w / 2, y_join - 0.4, -line_x + line_w / 2, y_join + 0.4, "met3", "met4")
    rect(cell, "met4", -line_x - line_w / 2, y_join - 0.4, plates["top"][0] + 0.5, y_join + 0.4)
    rect(cell, "met3", plates["bottom"][2] - 0.5, y_join - 0.4, line_x + line_w / 2, y_join + 0.4)

    # Loads on top in ABBA between dummies, each unit dropped to its drain track
    rl_w, rl_l = rl1["w"], rl1["l"]
    a = snap((rl_w + 1.0) / 2)
    y_rl = snap(gate_track["B"] + 0.75 + snap(rl_l) / 2 + 2.28)
    order = abba(2 * load_m)
    outer = len(order) + 1
    vdd_h = width_needed("met2", 2 * side)
    drops = {}
    for k, kind in enumerate(order):
        x = snap((2 * k + 1 - len(order)) * a)
        net = "vdn" if kind == "A" else "vdp"
        lower, upper = res_high_po(cell, x, y_rl, rl_w, rl_l)
        hy = snap((lower[1] + lower[3]) / 2)
        head = sized_stack(cell, x, hy, side / load_m, "met1", "met3", width=0.8)
        yc = pair_track[net]
        rect(cell, "met3", x - 0.4, yc - pair_h / 2, x + 0.4, head[3])
        drops.setdefault(net, sized_stack(cell, x, yc, side / load_m, "met2", "met3", height=pair_h, least=0.8))
        hy = snap((upper[1] + upper[3]) / 2)
        via_stack(cell, x - 1.0, hy - vdd_h / 2, x + 1.0, hy + vdd_h / 2, "met1", "met2")
    vdd = rect(cell, "met2", -(outer - 2) * a - 1.0, hy - vdd_h / 2, (outer - 2) * a + 1.0, hy + vdd_h / 2)
    rpm_y = snap(rl_l) / 2 + 2.28
    rect(cell, "rpm", -outer * a - rl_w / 2 - 0.2, y_rl - rpm_y, outer * a + rl_w / 2 + 0.2, y_rl + rpm_y)
    for sign in (-1, 1):
        x = sign * outer * a
        lower, upper = res_high_po(cell, x, y_rl, rl_w, rl_l)
        rect(cell, "met1", lower[0], lower[1], lower[2], upper[3])
        rect(cell, "met1", x, y_rl - 0.3, sign * edge, y_rl + 0.3)

    # Join the substrate ties down both sides
    for sign in (-1, 1):
        rect(cell, "met1", sign * edge, bus[1], sign * (edge - 0.3), y_rl + 0.3)
        for strip in (upper_strip, mid_strip):
            rect(cell, "met1", sign * edge, strip[1], sign * (edge - 0.5), strip[3])

    # Label the ports
    port(cell, "vss", "met1", (-1.0, bus[1], 1.0, bus[3]))
    port(cell, "vtail", "met1", (vtail[0], vtail[1], vtail[0] + 1.0, vtail[3]))
    for net, kind, x in (("vcg", "A", x_first), ("vref", "B", x_last - 1.0)):
        yc = gate_track[kind]
        port(cell, net, "met2", (x, yc - 0.25, x + 1.0, yc + 0.25))
    port(cell, "vdn", "met3", drops["vdn"])
    port(cell, "vdp", "met3", drops["vdp"])
    port(cell, "vdd", "met2", (-0.5, vdd[1], 0.5, vdd[3]))
    return cell


def draw_frontend(library):
    # Sizes from the schematic
    devices = read_devices(os.path.join(ROOT, "ip", "frontend.spice"), "frontend")
    sides = ("I", "R")
    cg = {side: expect(devices, f"XMCG{side}", "nfet_01v8") for side in sides}
    sink = {side: expect(devices, f"XRSK{side}", "res_high_po") for side in sides}
    fixed = {side: expect(devices, f"XRFIX{side}", "res_high_po") for side in sides}
    switch = {(bit, side): expect(devices, f"XMSW{bit}{side}", "pfet_01v8") for bit in range(4) for side in sides}
    branch = {(bit, side): expect(devices, f"XRB{bit}{side}", "res_high_po") for bit in range(4) for side in sides}
    matched(cg["I"], cg["R"], ("w", "l", "m"))
    matched(sink["I"], sink["R"], ("w", "l", "m"))
    matched(fixed["I"], fixed["R"], ("w", "l", "m"))
    for bit in range(4):
        matched(branch[bit, "I"], branch[bit, "R"], ("w", "l", "m"))
        matched(switch[bit, "I"], switch[bit, "R"], ("w", "l"))
        matched(switch[bit, "I"], switch[0, "I"], ("w", "l"))
        for side in sides:
            if int(switch[bit, side].get("m", 1)) != 2 ** bit:
                raise SystemExit(f"error: XMSW{bit}{side} needs m={2 ** bit}, the switch row is drawn binary")
    cg_m, sink_m, fix_m = (int(device["I"].get("m", 1)) for device in (cg, sink, fixed))
    if cg_m % 8 or sink_m % 2 or fix_m % 2:
        raise SystemExit("error: the CG devices are drawn in four-finger units in ABBA, the sinks and the fixed "
                         "legs in ABBA, so m must pair up")
    cell = library.new_cell("frontend")
    gap = 0.4

    # CG units of four fingers in ABBA, each on a diffusion of its own, so both sides have as many end fingers
    units = [("dummy", 2)] + [(letter, 4) for letter in abba(cg_m // 2)] + [("dummy", 2)]
    cw, cl = cg["I"]["w"], cg["I"]["l"]
    widths = [mos_width(cl, fingers) for _, fingers in units]
    cg_half = snap((sum(widths) + gap * (len(units) - 1)) / 2)

    # Sink and load strips, dummies at the ends
    sink_order = ["dummy"] + ["ABBA"[k % 4] for k in range(2 * sink_m)] + ["dummy"]
    sink_pitch = snap(sink["I"]["w"] + 0.6)
    sink_half = (len(sink_order) - 1) * sink_pitch / 2 + sink["I"]["w"] / 2

    # Fixed legs in ABBA between dummies of their own, with each branch pair mirrored about the same
    # centre. The input branch changes side from bit to bit, so a linear gradient partly cancels.
    left = [(f"B{bit}", "I" if bit % 2 else "R") for bit in range(4)]
    right = [(name, "R" if side == "I" else "I") for name, side in reversed(left)]
    legs = [("FIX", "I" if letter == "A" else "R") for letter in abba(2 * fix_m)]
    inner = [("dummy", "vdd")]
    loads = [("dummy", "vss")] + left + inner + legs + inner + right + [("dummy", "vss")]

    def load_device(name, side):
        if name == "dummy":
            return fixed["I"] if side == "vdd" else branch[0, "I"]
        return fixed[side] if name == "FIX" else branch[int(name[1]), side]

    def load_current(name):
        return SIZING["fixed_unit"] if name == "FIX" else SIZING["branch"][int(name[1])]

    strips = [(key, load_device(*key)) for key in loads]
    load_width = sum(device["w"] for _, device in strips) + 0.6 * (len(strips) - 1)
    edge = snap(max(cg_half, sink_half, load_width / 2) + 1.1)

    # Return vss on a bus along the bottom, over its p-tap strip, and tie the substrate up both sides
    bus = rect(cell, "met1", -edge, 0, edge, max(width_needed("met1", 2 * SIZING["cg"]), 0.5))
    tap_strip(cell, -edge, 0, edge, 0.5)
    sink_w, sink_l = sink["I"]["w"], snap(sink["I"]["l"])
    y_sink = snap(max(1.5, bus[3] + 0.3) + 2.28 + sink_l / 2)
    y_cg = snap(y_sink + sink_l / 2 + 2.28 + 1.5)
    y_load = snap(y_cg + cw + 2.0)
    load_top = snap(y_load + 2 * 2.28 + max(snap(device["l"]) for _, device in strips))
    side_taps = []
    for sign in (-1, 1):
        tap = tap_strip(cell, min(sign * edge, sign * (edge - 0.5)), 1.2, max(sign * edge, sign * (edge - 0.5)), load_top)
        rect(cell, "met1", tap[0], bus[1], tap[2], tap[1] + 0.1)
        side_taps.append(tap)

    # Put a p-tap strip right under the CG row, whose middle is otherwise 15 um from the side taps
    cg_tap = tap_strip(cell, -edge + 0.5, y_cg - 0.76, edge - 0.5, y_cg - 0.35)
    rect(cell, "met1", -edge, cg_tap[1], edge, cg_tap[3])

    # CG rows, straps over the diffusion
    strap_h = min(0.7, snap(cw / 4 - 0.3))
    if strap_h < width_needed("met2", SIZING["cg"]):
        raise SystemExit("error: the CG straps are too narrow for the CG current")
    strap_y = {net: snap(y_cg + cw * (2 * k + 1) / 8) for k, net in enumerate(("in", "srep", "vrep", "vcg"))}
    nets = {"A": ("in", "vcg"), "B": ("srep", "vrep")}
    middle_y = snap(y_cg + cw / 2)

    # Draw each CG row aside and give sources met1 below the middle and drains above it.
    # Full-height met1 on every column put 13 fF between in and vcg.
    def cg_row(x, fingers):
        scratch = gdstk.Cell("scratch")
        row = mos_row(scratch, x, y_cg, "nfet_01v8", cw, cl, fingers)
        for polygon in scratch.polygons:
            layer = (polygon.layer, polygon.datatype)
            if layer in (LAYERS["met1"], LAYERS["mcon"]) and polygon.bounding_box()[1][1] <= y_cg + cw + 1e-6:
                continue
            cell.add(polygon)
        licon_ys = cut_positions(y_cg, y_cg + cw, 0.17, 0.17, 0.12)
        li_y0, li_y1 = licon_ys[0] - 0.165, licon_ys[-1] + 0.165
        columns = []
        for index, column in enumerate(row["sd"]):
            y0, y1 = (y_cg, middle_y - 0.1) if index % 2 == 0 else (middle_y + 0.1, y_cg + cw)
            xc = snap((column[0] + column[2]) / 2)
            for yc in cut_positions(max(y0 + 0.07, li_y0), min(y1 - 0.07, li_y1), 0.17, 0.19):
                rect(cell, "mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            columns.append(rect(cell, "met1", column[0], y0, column[2], y1))
        return {"sd": columns, "gates": row["gates"]}

    x = -cg_half
    active = []
    for index, ((kind, fingers), width) in enumerate(zip(units, widths)):
        if kind == "dummy":
            row = mos_row(cell, snap(x), y_cg, "nfet_01v8", cw, cl, fingers)
        else:
            row = cg_row(snap(x), fingers)
        x += width + gap
        gate = row["gates"][0][2]
        if kind == "dummy":
            middle = row["sd"][1]
            rect(cell, "met1", middle[0], middle[3] - 0.1, middle[2], gate[3])
            for column in row["sd"]:
                rect(cell, "met1", column[0], cg_tap[1], column[2], column[1] + 0.1)
            continue
        source, drain = nets[kind]
        column_nets = [source if column % 2 == 0 else drain for column in range(fingers + 1)]
        for column, net in zip(row["sd"], column_nets):
            yc = strap_y[net]
            via_stack(cell, column[0], yc - strap_h / 2, column[2], yc + strap_h / 2, "met1", "met2")
        active.append(row)
    rect(cell, "nsdm", -cg_half - 0.125, y_cg - 0.125, cg_half + 0.125, y_cg + cw + 0.125)
    strap_x0, strap_x1 = active[0]["sd"][0][0], active[-1]["sd"][-1][2]
    straps = {}
    for net, yc in strap_y.items():
        straps[net] = rect(cell, "met2", strap_x0, yc - strap_h / 2, strap_x1, yc + strap_h / 2)
    first_gate, last_gate = active[0]["gates"][0][2], active[-1]["gates"][0][2]
    vg_bar = rect(cell, "met1", first_gate[0], first_gate[1], last_gate[2], first_gate[3])

    # Join a resistor head to a CG strap in met3, each array sized for the head's current
    def drop(x, head, net, current):
        stack = sized_stack(cell, x, snap((head[1] + head[3]) / 2), current, "met1", "met3",
                            width=snap(head[2] - head[0]))
        strap = straps[net]
        rect(cell, "met3", x - 0.2, min(stack[1], strap[1]), x + 0.2, max(stack[3], strap[3]))
        sized_stack(cell, x, snap((strap[1] + strap[3]) / 2), current, "met2", "met3", height=strap_h)

    # Merge the rpm, psdm and npc of neighbouring strips, whose gaps are under the spacing rules
    def implants(x0, x1, y0, body_h, w):
        hw = w / 2
        rect(cell, "rpm", x0 - max(hw + 0.2, 0.635), y0, x1 + max(hw + 0.2, 0.635), y0 + body_h + 4.56)
        rect(cell, "psdm", x0 - max(hw + 0.11, 0.285), y0 + 0.09, x1 + max(hw + 0.11, 0.285), y0 + body_h + 4.47)
        rect(cell, "npc", x0 - max(hw + 0.095, 0.27), y0 + 0.105, x1 + max(hw + 0.095, 0.27), y0 + body_h + 4.455)

    # Sinks, ABBA between dummies, vss heads down to the bus
    sink_nets = {"A": "in", "B": "srep"}
    for k, kind in enumerate(sink_order):
        x = snap((k - (len(sink_order) - 1) / 2) * sink_pitch)
        lower, upper = res_high_po(cell, x, y_sink, sink_w, sink_l)
        rect(cell, "met1", lower[0], bus[1], lower[2], lower[1] + 0.2)
        if kind == "dummy":
            rect(cell, "met1", lower[0], lower[1], lower[2], upper[3])
        else:
            drop(x, upper, sink_nets[kind], SIZING["sink_unit"])
    sink_x = snap((len(sink_order) - 1) / 2 * sink_pitch)
    implants(-sink_x, sink_x, snap(y_sink - sink_l / 2 - 2.28), sink_l, sink_w)

    # Loads, bottoms level with each other
    x = -load_width / 2
    rises, tops = [], []
    for (name, side), device in strips:
        w, l = device["w"], snap(device["l"])
        xc = snap(x + w / 2)
        x += w + 0.6
        lower, upper = res_high_po(cell, xc, snap(y_load + 2.28 + l / 2), w, l)
        tops.append(upper)
        if name == "dummy":
            rect(cell, "met1", lower[0], lower[1], lower[2], upper[3])
            if side == "vss":
                tap = side_taps[0] if xc < 0 else side_taps[1]
                hy = snap((lower[1] + lower[3]) / 2)
                rect(cell, "met1", min(xc, tap[0]), hy - 0.3, max(xc, tap[2]), hy + 0.3)
            continue

        # Stop each drop at its own strap. Running the vcg drops on over the vrep strap evens
        # the lengths but adds 1.5 fF to both nets, whose loads match without it.
        current = load_current(name)
        drop(xc, lower, "vcg" if side == "I" else "vrep", current)
        stack = sized_stack(cell, xc, snap((upper[1] + upper[3]) / 2), current, "met1", "met3",
                            width=snap(upper[2] - upper[0]))
        net = "vdd" if name == "FIX" else f"nb{name[1]}{side.lower()}"
        rises.append((xc, stack[1], net, current))

    # Tie the inner dummies to the vdd heads of the fixed legs beside them
    for index, (key, _) in enumerate(strips):
        if key == ("dummy", "vdd"):
            leg = index + 1 if strips[index + 1][0][0] == "FIX" else index - 1
            head, other = tops[index], tops[leg]
            rect(cell, "met1", min(head[2], other[2]), head[1], max(head[0], other[0]), head[3])
    first_x = snap(-load_width / 2 + strips[0][1]["w"] / 2)
    implants(first_x, -first_x, y_load, max(snap(device["l"]) for _, device in strips), strips[0][1]["w"])

    # Tracks from the switch drains to the branch heads
    track_nets = [f"nb{bit}{side.lower()}" for bit in range(4) for side in sides]
    track_y = {net: snap(load_top + 1.0 + k * 0.8) for k, net in enumerate(track_nets)}
    y_switch = snap(track_y[track_nets[-1]] + 1.4)

    # Switch row: two segments between single-finger islands, every bit in common centroid about the
    # centre. A segment's end drains hold one finger each, which puts bit 1 in ABBA. Bit 0 has one
    # finger a side, so it is drawn as two fingers of half width, which netgen adds up.
    # Each block lists its columns, drains by bit and side, and sources as vdd.
    sw, sl = switch[0, "I"]["w"], switch[0, "I"]["l"]
    drains = ["1I", "3I", "3R", "2I", "2R", "3R", "3I", "1R"]
    segment = [column for drain in drains for column in (drain, "vdd")][:-1]
    blocks = [("dummy", ["vdd"] * 3), ("island", ["0I", "vdd"]), ("island", ["0R", "vdd"]), ("segment", segment),
              ("segment", segment[::-1]), ("island", ["vdd", "0R"]), ("island", ["vdd", "0I"]), ("dummy", ["vdd"] * 3)]

    def switch_labels(columns):
        return [next(name for name in pair if name != "vdd")[0] for pair in zip(columns, columns[1:])]

    block_widths = [mos_width(sl, len(columns) - 1) for _, columns in blocks]
    switch_half = snap((sum(block_widths) + gap * (len(blocks) - 1)) / 2)
    vdd_h = width_needed("met2", 2 * SIZING["cg"])
    vdd_strap = (snap(y_switch + sw / 2 - vdd_h / 2), snap(y_switch + sw / 2 + vdd_h / 2))
    island_w = snap(sw / 2)
    if island_w < vdd_h + 0.3:
        raise SystemExit("error: the bit-0 islands are too narrow to hold the vdd strap")
    track_x, gates = [], []
    x = -switch_half
    for (kind, columns), width in zip(blocks, block_widths):
        x0 = snap(x)
        x += width + gap
        if kind == "dummy":
            row = mos_row(cell, x0, y_switch, "pfet_01v8", sw, sl, 2)
            middle, gate = row["sd"][1], row["gates"][0][2]
            rect(cell, "met1", middle[0], middle[3] - 0.1, middle[2], gate[3])
            for column in row["sd"]:
                via_stack(cell, column[0], vdd_strap[0], column[2], vdd_strap[1], "met1", "met2")
            continue
        w, y = (sw, y_switch) if kind == "segment" else (island_w, snap(y_switch + (sw - island_w) / 2))
        row = mos_row(cell, x0, y, "pfet_01v8", w, sl, len(columns) - 1, gate_groups=switch_labels(columns))
        gates += row["gates"]
        for name, column in zip(columns, row["sd"]):
            if name == "vdd":
                via_stack(cell, column[0], vdd_strap[0], column[2], vdd_strap[1], "met1", "met2")
                continue
            ty = track_y[f"nb{name.lower()}"]
            rect(cell, "met1", column[0], ty, column[2], column[1] + 0.1)
            via_stack(cell, column[0], ty, column[2], ty + 0.4, "met1", "met2")
            track_x += [column[0], column[2]]
    rect(cell, "psdm", -switch_half - 0.125, y_switch - 0.125, switch_half + 0.125, y_switch + sw + 0.125)

    # Trim lines above the gates
    bus_y = {str(bit): snap(y_switch + sw + 1.0 + bit * 0.7) for bit in range(4)}
    for label, side, gate in gates:
        xc = snap((gate[0] + gate[2]) / 2)
        rect(cell, "met1", xc - 0.13, gate[1], xc + 0.13, bus_y[label] + 0.4)
        via_stack(cell, xc - 0.13, bus_y[label], xc + 0.13, bus_y[label] + 0.4, "met1", "met2")
    buses = {label: rect(cell, "met2", -switch_half, y, switch_half, y + 0.4) for label, y in bus_y.items()}

    # Nwell ties on both sides, joined by the vdd strap
    tie_x = snap(switch_half + 0.6)
    for sign in (-1, 1):
        tie_x0, tie_x1 = sorted((sign * tie_x, sign * (tie_x + 0.5)))
        tie = tap_strip(cell, tie_x0, y_switch, tie_x1, y_switch + sw, kind="ntap")
        via_stack(cell, tie[0], vdd_strap[0], tie[2], vdd_strap[1], "met1", "met2")
    vdd = rect(cell, "met2", -tie_x - 0.5, vdd_strap[0], tie_x + 0.5, vdd_strap[1])
    rect(cell, "nwell", -tie_x - 0.9, y_switch - 0.6, tie_x + 0.9, y_switch + sw + 0.6)

    # Risers from the load tops, landing on arrays sized for their current
    for xc, y0, net, current in rises:
        top = vdd if net == "vdd" else (0, track_y[net], 0, track_y[net] + 0.4)
        rect(cell, "met3", xc - 0.2, y0, xc + 0.2, top[3])
        sized_stack(cell, xc, snap((top[1] + top[3]) / 2), current, "met2", "met3", height=snap(top[3] - top[1]))
        track_x += [xc - 0.4, xc + 0.4]
    for y in track_y.values():
        rect(cell, "met2", min(track_x), y, max(track_x), y + 0.4)

    # Ports
    port(cell, "vss", "met1", (-1.0, bus[1], 1.0, bus[3]))
    for net in ("in", "srep", "vcg", "vrep"):
        strap = straps[net]
        port(cell, net, "met2", (strap[0], strap[1], strap[0] + 1.0, strap[3]))
    port(cell, "vg", "met1", (vg_bar[0], vg_bar[1], vg_bar[0] + 1.0, vg_bar[3]))
    for label, bus_line in buses.items():
        port(cell, f"trim{label}", "met2", (bus_line[0], bus_line[1], bus_line[0] + 1.0, bus_line[3]))
    port(cell, "vdd", "met2", (vdd[0], vdd[1], vdd[0] + 1.0, vdd[3]))
    return cell


def write_cell(name, draw):
    lib = gdstk.Library(f"{name}, generated by layout/core.py", unit=1e-6, precision=1e-9)
    draw(lib)
    cell = next(c for c in lib.cells if c.name == name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    path = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
    print(f"wrote build/gds/{name}.gds, {x1 - x0:.2f} x {y1 - y0:.2f} um")


def main():
    write_cell("frontend", draw_frontend)
    write_cell("postamp", draw_postamp)


if __name__ == "__main__":
    main()
