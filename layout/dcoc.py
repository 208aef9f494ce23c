# piarxtia offset loop layout
import os

from geometry import (ROOT, cap_mim, expect, folded_lengths, matched, mos_row, mos_width, port, read_devices, rect,
                      res_folded, res_high_po, res_implants, sized_stack, snap, tap_strip, tie_dummy_gate, via_stack,
                      write_cell)

# Sizing currents in mA: the largest that the op bench gives at any corner, code and input current
# (tests/cases/layout_currents.txt), plus 10 %, rounded up
SIZING = {
    "vdd": 0.25,
    "vss": 0.15,
    "inject": 0.21,
    "sink": 0.11,
    "mirror": 0.025,
    "reference": 0.012,
    "sense": 0.003,
}

# Current of each wired net in mA, for its cuts and tracks; the rest carry the sense bias or less
NET_CURRENT = {
    "vdd": SIZING["vdd"], "vss": SIZING["vss"], "srep": SIZING["inject"], "ns": SIZING["sink"],
    "nv": SIZING["mirror"], "nvs": SIZING["mirror"], "idc": SIZING["reference"], "nr": SIZING["reference"],
}

# Vertical met3 lines on the left, left to right. ns, nr and nvs get lines of their own beside the resistors.
SPINES = ["vss", "vdd", "srep", "idc", "nv", "y", "na", "nb", "nc", "tail", "gp", "gn", "ibt", "rdy", "rst", "enb",
          "dcoc_en"]
SPINE_W = 0.4
SPINE_PITCH = 0.8

# Tracks at the foot of a band and gate tracks above it
LEVEL_PITCH = 0.6
LEVEL_H = 0.32
GATE_PITCH = 0.8
GATE_H = 0.5
GAP = 0.27
GROUP_GAP = 1.0

# Injection array, by rows of two-finger units: S the fixed sink, R the reference, V the V-to-I.
# R and V share the centre in a quad, and S surrounds them.
ARRAY = ["SSSSSSSS", "SSSSSSSS", "SSRVVRSS", "SSVRRVSS", "SSSSSSSS", "SSSSSSSS"]
# Degeneration strips left to right, between dummies
DEGENERATION = "SSSSSRVSSSSS"

# Sense pair rows, A for XMS1 and B for XMS2, between dummies
PAIR_ROWS = ["ABBA", "BAAB", "ABBA", "BAAB", "ABBA", "BAAB"]
# Sense bias rows, B for XMPB, T for the tail XMPT and R for the start-up source XMPR
SENSE_BIAS_ROWS = ["BBBBTTBBBB", "BBBBBRBBBB"]

# Folds of the integrator's zero resistor
ZERO_SEGMENTS = 6
FOLD_STEP = 0.01

# capm keeps 1.34 um from met3 of another net
CAPM_CLEAR = 1.6


def current(net):
    return NET_CURRENT.get(net, SIZING["sense"])


def middle(box):
    return snap((box[0] + box[2]) / 2)


class Spines:
    """met2 tracks that run to vertical met3 lines, one a net."""

    def __init__(self, cell, x0, nets):
        self.cell = cell
        self.x = {net: snap(x0 + k * SPINE_PITCH) for k, net in enumerate(nets)}
        self.hits = {net: [] for net in nets}

    def line(self, net, x):
        self.x[net] = snap(x)
        self.hits[net] = []

    def track(self, net, y, height, x0, x1):
        """met2 track centred at y from x0 to x1, run on to the net's line."""
        if net not in self.x:
            raise SystemExit(f"error: no line for {net}")
        x0 = min(x0, self.x[net] - SPINE_W / 2)
        x1 = max(x1, self.x[net] + SPINE_W / 2)
        self.hits[net].append((snap(y), height, "met2"))
        return rect(self.cell, "met2", x0, y - height / 2, x1, y + height / 2)

    def strap(self, net, box):
        """A tap strip's met1 run out to the net's line on the left."""
        y0, y1 = box[1], box[3]
        rect(self.cell, "met1", self.x[net] - SPINE_W / 2, y0, box[0] + 0.2, y1)
        self.hits[net].append((snap((y0 + y1) / 2), y1 - y0, "met1"))

    def lines(self):
        boxes = {}
        for net, hits in self.hits.items():
            if not hits:
                continue
            x = self.x[net]
            y0 = min(y - h / 2 for y, h, _ in hits) - 0.3
            y1 = max(y + h / 2 for y, h, _ in hits) + 0.3
            boxes[net] = rect(self.cell, "met3", x - SPINE_W / 2, y0, x + SPINE_W / 2, y1)
            for y, h, bottom in hits:
                sized_stack(self.cell, x, y, current(net), bottom, "met3", width=SPINE_W, least=0.4)
        return boxes


def head_via(cell, head, yc, height=LEVEL_H):
    """Via stack on a resistor head, widened where the head is too narrow for a cut across it."""
    x0, x1 = head[0], head[2]
    if x1 - x0 < 0.33:
        x0, x1 = middle(head) - 0.165, middle(head) + 0.165
    return via_stack(cell, x0, yc - height / 2, x1, yc + height / 2, "met1", "met2")


def unit(devices, name, flip=False):
    """One transistor finger: model, w, l, column nets left to right, gate net."""
    device = devices[name]
    drain, gate, source = device["nets"][:3]
    return (device["model"], device["w"], device["l"], [drain, source] if flip else [source, drain], gate)


def dummy(model, w, l, net, fingers=1):
    return (model, w, l, [net] * (fingers + 1), net)


def place(x0, units, gaps=None):
    """Left edge of each unit, GAP apart unless gaps gives the space after a unit."""
    xs, x = [], x0
    for index, (_, _, l, columns, _) in enumerate(units):
        xs.append(snap(x))
        x += mos_width(l, len(columns) - 1) + (gaps or {}).get(index, GAP)
    return xs


def band(cell, spines, y0, units, xs, levels, gates, strip):
    """Transistor units with their tops level over a tap strip whose top is at y0.

    Source and drain columns reach met2 tracks at the band's foot in met1, or the strip where their net is the
    strip's. Gates rise from pads above the units to gate tracks. Returns the top of the last gate track.
    """
    level_y = {net: snap(y0 + 0.6 + k * LEVEL_PITCH) for k, net in enumerate(levels)}
    top = snap(y0 + 0.4 + max(max(w for _, w, _, _, _ in units), len(levels) * LEVEL_PITCH + 0.3))
    lift = 0.05 if units[0][0].startswith("pfet") else 0.0
    gate_y = {net: snap(top + lift + 1.0 + k * GATE_PITCH) for k, net in enumerate(gates)}
    landings, gate_landings = {}, {}
    implant = "psdm" if units[0][0].startswith("pfet") else "nsdm"
    x_right = 0
    for x, (model, w, l, columns, gate) in zip(xs, units):
        if model.startswith("pfet") != (implant == "psdm"):
            raise SystemExit("error: a band holds one kind of transistor")
        row = mos_row(cell, x, snap(top - w), model, w, l, len(columns) - 1, gate_side="top")
        x_right = max(x_right, row["diff"][2])
        for column, net in zip(row["sd"], columns):
            if net == strip:
                rect(cell, "met1", column[0], y0 - 0.2, column[2], column[1] + 0.1)
                continue
            if net not in level_y:
                raise SystemExit(f"error: the band has no track for {net}")
            yc = level_y[net]
            if yc - LEVEL_H / 2 < column[1]:
                rect(cell, "met1", column[0], yc - LEVEL_H / 2, column[2], column[1] + 0.1)
            via_stack(cell, column[0], yc - LEVEL_H / 2, column[2], yc + LEVEL_H / 2, "met1", "met2")
            landings.setdefault(net, []).append(middle(column))
        pad = row["gates"][0][2]
        if gate == strip:
            if set(columns) != {strip}:
                raise SystemExit("error: a unit with its gate on the supply must be a dummy")
            tie_dummy_gate(cell, pad, row["sd"][0])
            continue
        if gate not in gate_y:
            raise SystemExit(f"error: the band has no gate track for {gate}")
        xc, gy = middle(pad), gate_y[gate]
        rect(cell, "met1", xc - 0.13, pad[1], xc + 0.13, gy + GATE_H / 2)
        via_stack(cell, xc - 0.13, gy - GATE_H / 2, xc + 0.13, gy + GATE_H / 2, "met1", "met2")
        gate_landings.setdefault(gate, []).append(xc)

    # One implant over the band, so that neighbouring units leave no sliver between theirs
    bottom = min(top - w for _, w, _, _, _ in units)
    rect(cell, implant, xs[0] - 0.125, bottom - 0.125, x_right + 0.125, top + 0.125)

    for net, found in landings.items():
        spines.track(net, level_y[net], LEVEL_H, min(found) - 0.13, max(found) + 0.13)
    for net, found in gate_landings.items():
        spines.track(net, gate_y[net], GATE_H, min(found) - 0.13, max(found) + 0.13)
    return snap(max(gate_y.values()) + GATE_H / 2)


def strip_under(cell, spines, y0, x0, x1, kind):
    """Tap strip with its top at y0, run out to its supply line."""
    box = tap_strip(cell, x0, y0 - 0.41, x1, y0, kind=kind)
    pad = rect(cell, "met1", x0, y0 - 0.41, x0 + 1.0, y0)
    spines.strap("vss" if kind == "ptap" else "vdd", pad)
    return box


def draw_dcoc(lib, schematic=os.path.join(ROOT, "ip", "dcoc.spice")):
    devices = read_devices(schematic, "dcoc")
    cell = lib.new_cell("dcoc")

    # Check the devices that the layout draws in matched groups
    pair_a = [f"XMS1{chr(65 + k)}" for k in range(12)]
    pair_b = [f"XMS2{chr(65 + k)}" for k in range(12)]
    for a, b in zip(pair_a, pair_b):
        matched(expect(devices, a, "pfet_01v8_lvt"), expect(devices, b, "pfet_01v8_lvt"), ("w", "l", "m"))
    mirror = {name: expect(devices, name, "nfet_01v8") for name in ("XML1A", "XML1B", "XML2A", "XML2B")}
    matched(mirror["XML1A"], mirror["XML2A"], ("w", "l", "m"))
    injection = {name: expect(devices, name, "nfet_01v8_lvt") for name in ("XMNR", "XMNS", "XMNV")}
    for name in ("XMNS", "XMNV"):
        matched(injection["XMNR"], injection[name], ("w", "l"))
    counts = {key: sum(row.count(key) for row in ARRAY) * 2 for key in "SRV"}
    for key, name in (("S", "XMNS"), ("R", "XMNR"), ("V", "XMNV")):
        if counts[key] != int(injection[name].get("m", 1)):
            raise SystemExit(f"error: the array draws {counts[key]} fingers of {name}")
    degeneration = {name: expect(devices, name, "res_high_po") for name in ("XRNR", "XRNS", "XRNV")}
    for name in ("XRNS", "XRNV"):
        matched(degeneration["XRNR"], degeneration[name], ("w", "l"))
    if DEGENERATION.count("S") != int(degeneration["XRNS"].get("m", 1)):
        raise SystemExit("error: the degeneration row draws the wrong number of XRNS units")
    sense_bias = {name: expect(devices, name, "pfet_01v8_lvt") for name in ("XMPB", "XMPT", "XMPR")}
    for key, name in (("B", "XMPB"), ("T", "XMPT"), ("R", "XMPR")):
        matched(sense_bias["XMPB"], sense_bias[name], ("w", "l"))
        if sum(row.count(key) for row in SENSE_BIAS_ROWS) != int(sense_bias[name].get("m", 1)):
            raise SystemExit(f"error: the sense bias rows draw the wrong number of {name} fingers")
    inject = {name: expect(devices, name, "pfet_01v8_lvt") for name in ("XMPM", "XMPI")}
    matched(inject["XMPM"], inject["XMPI"], ("w", "l"))
    if int(inject["XMPM"].get("m", 1)) != 1 or int(inject["XMPI"].get("m", 1)) % 2:
        raise SystemExit("error: the nv mirror is drawn as one XMPM finger between two halves of XMPI")
    sense = {name: expect(devices, name, "res_high_po") for name in ("XRSP1", "XRSP2", "XRSN1", "XRSN2")}
    matched(sense["XRSP1"], sense["XRSN1"], ("w", "l", "m"))
    matched(sense["XRSP2"], sense["XRSN2"], ("w", "l", "m"))

    spines = Spines(cell, 0.8, SPINES)
    x_rows = snap(spines.x[SPINES[-1]] + SPINE_W / 2 + 1.2)

    # Injection array: two-finger units with their drain in the middle, a dummy unit at each end of a row
    unit_w = injection["XMNR"]["w"]
    unit_l = injection["XMNR"]["l"]
    lvt, plvt = "nfet_01v8_lvt", "pfet_01v8_lvt"
    kinds = {key: injection[name]["nets"][:3] for key, name in (("S", "XMNS"), ("R", "XMNR"), ("V", "XMNV"))}
    array_right = snap(x_rows + (len(ARRAY[0]) + 2) * (mos_width(unit_l, 2) + GAP) - GAP)
    for k, net in enumerate(("ns", "nr", "nvs")):
        spines.line(net, array_right + 1.0 + k * SPINE_PITCH)
    y0 = 0.41
    array_levels = ["ns", "srep", "nr", "idc", "nvs", "nv"]
    for pattern in ARRAY:
        units = [dummy(lvt, unit_w, unit_l, "vss", 2)]
        for key in pattern:
            drain, gate, source = kinds[key]
            units.append((lvt, unit_w, unit_l, [source, drain, source], gate))
        units.append(dummy(lvt, unit_w, unit_l, "vss", 2))
        xs = place(x_rows, units)
        right = snap(xs[-1] + mos_width(unit_l, 2))
        strip_under(cell, spines, y0, x_rows - 0.5, right + 0.5, "ptap")
        top = band(cell, spines, y0, units, xs, array_levels, ["idc", "y"], "vss")
        if right != array_right:
            raise SystemExit("error: the array rows differ in width")
        y0 = snap(top + 0.5 + 0.41)
    array_top = y0

    # Cascodes, hold switches and the small nfets in one band over the array, the cascodes mirrored between dummies
    casc = expect(devices, "XMC1", lvt)
    matched(casc, expect(devices, "XMC2", lvt), ("w", "l", "m"))
    units = [dummy(lvt, casc["w"], casc["l"], "vss"), unit(devices, "XMC1"), unit(devices, "XMC2", flip=True),
             dummy(lvt, casc["w"], casc["l"], "vss")]
    for name in ("XMHN", "XMHR", "XMSH", "XMEN", "XMRN"):
        expect(devices, name, "nfet_01v8")
        units.append(unit(devices, name))
    xs = place(x_rows, units, {3: GROUP_GAP + 0.5, 5: 0.6, 6: 0.6, 7: 0.6})
    y0 = array_top
    band_right = snap(xs[-1] + mos_width(units[-1][2], 1))
    strip_under(cell, spines, y0, x_rows - 0.5, band_right + 0.5, "ptap")
    band_top = band(cell, spines, y0, units, xs, ["y", "idc", "na", "nb", "nc", "gp", "gn", "enb", "rst"],
                    ["idc", "enb", "rst", "dcoc_en", "rdy"], "vss")

    # Degeneration strips beside that band, their own heads down to the array's lines, the vss heads at the top
    res = degeneration["XRNR"]
    pitch = snap(res["w"] + 0.6)
    res_x0 = snap(band_right + 2.5)
    rpm_y = snap(array_top + 0.3)
    res_y = snap(rpm_y + 2.28 + res["l"] / 2)
    strips = [res_high_po(cell, snap(res_x0 + k * pitch), res_y, res["w"], res["l"])
              for k in range(len(DEGENERATION) + 2)]
    res_implants(cell, res_x0, snap(res_x0 + (len(DEGENERATION) + 1) * pitch), rpm_y, res["l"], res["w"])
    if snap(strips[-1][0][2]) + 1.0 > spines.x["ns"]:
        raise SystemExit("error: the degeneration strips reach the array's lines")
    upper = [heads[1] for heads in strips]
    vss_bar = rect(cell, "met1", upper[0][0], upper[0][1], upper[-1][2], upper[0][3])
    for k in (0, len(strips) - 1):
        rect(cell, "met1", strips[k][0][0], strips[k][0][1], strips[k][0][2], strips[k][1][3])
    nets = {"S": degeneration["XRNS"]["nets"][0], "R": degeneration["XRNR"]["nets"][0],
            "V": degeneration["XRNV"]["nets"][0]}
    if {degeneration[name]["nets"][1] for name in degeneration} != {"vss"}:
        raise SystemExit("error: the degeneration resistors must return to vss")
    lower = strips[1][0]
    for k, key in enumerate("SRV"):
        yc = snap(lower[1] + 0.4 + k * LEVEL_PITCH)
        heads = [strips[index + 1][0] for index, label in enumerate(DEGENERATION) if label == key]
        for head in heads:
            via_stack(cell, head[0], yc - LEVEL_H / 2, head[2], yc + LEVEL_H / 2, "met1", "met2")
        spines.track(nets[key], yc, LEVEL_H, heads[0][0], heads[-1][2])
    top = max(band_top, snap(upper[0][3]))

    # Integrating capacitor at the bottom right, clear of the array's lines, its lower plate out to vss below
    ci = expect(devices, "XCI", "cap_mim_m3_1")
    ci_x = snap(spines.x["nvs"] + SPINE_W / 2 + CAPM_CLEAR + 0.2)
    integrator = cap_mim(cell, ci_x, 0.2, ci["w"], ci["l"])
    tab = (integrator["bottom"][0], -1.2, snap(integrator["bottom"][0] + 1.0), -0.4)
    rect(cell, "met3", tab[0], tab[1], tab[2], integrator["bottom"][1] + 0.1)
    via_stack(cell, *tab, "met1", "met3")
    spines.strap("vss", tab)
    top = max(top, snap(integrator["bottom"][3]))

    # Load mirror, single fingers in ABBA between dummies
    load_w, load_l = mirror["XML1A"]["w"], mirror["XML1A"]["l"]
    names = {"A": ["XML1A", "XML1B"], "B": ["XML2A", "XML2B"]}
    units = [dummy("nfet_01v8", load_w, load_l, "vss")]
    for index, key in enumerate("ABBA"):
        units.append(unit(devices, names[key].pop(0), flip=index >= 2))
    units.append(dummy("nfet_01v8", load_w, load_l, "vss"))
    xs = place(x_rows, units)
    y0 = snap(top + 0.5 + 0.41)
    load_right = snap(xs[-1] + mos_width(load_l, 1))
    strip_under(cell, spines, y0, x_rows - 0.5, max(load_right, integrator["bottom"][2]) + 0.5, "ptap")
    rect(cell, "met1", vss_bar[2] - 0.4, vss_bar[1], vss_bar[2], y0 - 0.2)
    top = band(cell, spines, y0, units, xs, ["nb", "nc"], ["na"], "vss")
    right_edge = max(load_right, integrator["bottom"][2]) + 1.0

    # The n-well starts here: the injection mirror with XMPM in the middle, then the hold and inverter pfets
    well_y0 = snap(top + 0.5)
    y0 = snap(well_y0 + 0.5 + 0.41)
    half = int(inject["XMPI"].get("m", 1)) // 2
    mirror_w, mirror_l = inject["XMPM"]["w"], inject["XMPM"]["l"]
    units = ([dummy(plvt, mirror_w, mirror_l, "vdd")]
             + [unit(devices, "XMPI")] * half + [unit(devices, "XMPM")]
             + [unit(devices, "XMPI", flip=True)] * half
             + [dummy(plvt, mirror_w, mirror_l, "vdd")])
    gaps = {len(units) - 1: GROUP_GAP}
    expect(devices, "XMHP", "pfet_01v8_lvt")
    units.append(unit(devices, "XMHP"))
    gaps[len(units) - 1] = GROUP_GAP
    for name in ("XMEP", "XMRP"):
        expect(devices, name, "pfet_01v8")
        units.append(unit(devices, name))
        gaps[len(units) - 1] = 0.6
    xs = place(x_rows, units, gaps)
    right = snap(xs[-1] + mos_width(units[-1][2], 1))
    strip_under(cell, spines, y0, x_rows - 0.5, right + 0.5, "ntap")
    top = band(cell, spines, y0, units, xs, ["srep", "nv", "y", "idc", "enb", "rst"], ["nv", "dcoc_en", "rdy"],
               "vdd")
    right_edge = max(right_edge, right + 1.0)

    # Sense bias rows
    bias_w, bias_l = sense_bias["XMPB"]["w"], sense_bias["XMPB"]["l"]
    which = {"B": "XMPB", "T": "XMPT", "R": "XMPR"}
    for pattern in SENSE_BIAS_ROWS:
        units = [dummy(plvt, bias_w, bias_l, "vdd")]
        for index, key in enumerate(pattern):
            units.append(unit(devices, which[key], flip=index >= len(pattern) // 2))
        units.append(dummy(plvt, bias_w, bias_l, "vdd"))
        xs = place(x_rows, units)
        right = snap(xs[-1] + mos_width(bias_l, 1))
        y0 = snap(top + 0.5 + 0.41)
        strip_under(cell, spines, y0, x_rows - 0.5, right + 0.5, "ntap")
        top = band(cell, spines, y0, units, xs, ["ibt", "tail", "rdy"], ["ibt"], "vdd")
        right_edge = max(right_edge, right + 1.0)

    # Sense pair rows, each common centroid on its own, alternating which device takes the outer fingers
    pair_w, pair_l = devices["XMS1A"]["w"], devices["XMS1A"]["l"]
    fingers = {"A": list(pair_a), "B": list(pair_b)}
    for pattern in PAIR_ROWS:
        units = [dummy(plvt, pair_w, pair_l, "vdd")]
        for index, key in enumerate(pattern):
            units.append(unit(devices, fingers[key].pop(0), flip=index >= len(pattern) // 2))
        units.append(dummy(plvt, pair_w, pair_l, "vdd"))
        xs = place(x_rows, units)
        right = snap(xs[-1] + mos_width(pair_l, 1))
        y0 = snap(top + 0.5 + 0.41)
        strip_under(cell, spines, y0, x_rows - 0.5, right + 0.5, "ntap")
        top = band(cell, spines, y0, units, xs, ["tail", "na", "y"], ["gp", "gn"], "vdd")
        right_edge = max(right_edge, right + 1.0)
    if any(fingers.values()):
        raise SystemExit("error: the pair rows leave fingers out")
    well_y1 = snap(top + 0.3)
    rect(cell, "nwell", x_rows - 0.9, well_y0, right_edge - 0.3, well_y1)

    # Sense resistors above the n-well: dummy, P2, P1, N1, N2, dummy, bottoms level, the output heads in the middle
    y_top = snap(well_y1 + 1.5)
    long_l = sense["XRSP2"]["l"]
    sw = sense["XRSP1"]["w"]
    s_pitch = snap(sw + 0.6)
    s_x0 = snap(x_rows + 1.0)
    s_rpm = y_top
    order = [("left", long_l), ("XRSP2", long_l), ("XRSP1", sense["XRSP1"]["l"]), ("XRSN1", sense["XRSN1"]["l"]),
             ("XRSN2", long_l), ("right", long_l)]
    heads = {}
    for k, (name, length) in enumerate(order):
        heads[name] = res_high_po(cell, snap(s_x0 + k * s_pitch), snap(s_rpm + 2.28 + length / 2), sw, length)
    res_implants(cell, s_x0, snap(s_x0 + (len(order) - 1) * s_pitch), s_rpm, long_l, sw)
    sp, sn = sense["XRSP1"]["nets"][1], sense["XRSN1"]["nets"][1]
    if sense["XRSP2"]["nets"][0] != sp or sense["XRSN2"]["nets"][0] != sn:
        raise SystemExit("error: XRSP1 and XRSP2 (XRSN1 and XRSN2) must meet at their lower heads")
    for first, second in (("XRSP2", "XRSP1"), ("XRSN1", "XRSN2")):
        a, b = heads[first][0], heads[second][0]
        rect(cell, "met1", a[0], a[1], b[2], a[3])
    dummies = [heads["left"], heads["right"]]
    for lower_head, upper_head in dummies:
        rect(cell, "met1", lower_head[0], lower_head[1], lower_head[2], upper_head[3])
    bottom_band = heads["XRSP1"][0]
    y_dummy = snap(bottom_band[1] + 0.4)
    for lower_head, _ in dummies:
        head_via(cell, lower_head, y_dummy)
    spines.track("vss", y_dummy, LEVEL_H, dummies[0][0][0], dummies[1][0][2])

    # Gates at the long strips' upper heads, outputs at the short strips' upper heads
    for k, (name, net) in enumerate((("XRSP2", sense["XRSP2"]["nets"][1]), ("XRSN2", sense["XRSN2"]["nets"][1]))):
        head = heads[name][1]
        yc = snap(head[1] + 0.5 + k * 0.8)
        head_via(cell, head, yc)
        spines.track(net, yc, LEVEL_H, head[0], head[2])
    pins = {}
    for name in ("XRSP1", "XRSN1"):
        head = heads[name][1]
        yc = snap((head[1] + head[3]) / 2)
        pins[sense[name]["nets"][0]] = head_via(cell, head, yc, 0.8)

    # Start-up capacitor beside the sense resistors, its top plate down to met2 on the left and out to rdy
    cr = expect(devices, "XCR", "cap_mim_m3_1")
    if ci["nets"][1] != "vss" or cr["nets"][1] != "vss":
        raise SystemExit("error: the layout puts the lower plates of XCI and XCR on vss")
    rdy_x = snap(s_x0 + (len(order) - 1) * s_pitch + 1.6)
    cr_x = snap(rdy_x + 0.4 + CAPM_CLEAR + 0.2)
    startup = cap_mim(cell, cr_x, y_top, cr["w"], cr["l"])
    rdy_y = snap(y_top + cr["l"] / 2)
    rect(cell, "met4", rdy_x - 0.4, rdy_y - 0.4, startup["top"][0] + 1.0, rdy_y + 0.4)
    via_stack(cell, rdy_x - 0.4, rdy_y - 0.4, rdy_x + 0.4, rdy_y + 0.4, "met2", "met4")
    spines.track(cr["nets"][0], rdy_y, 0.8, rdy_x - 0.4, rdy_x + 0.4)

    # Its lower plate to vss through a tab under it
    tab_y = snap(y_top - 1.0)
    tab = (startup["bottom"][0], snap(tab_y - 0.4), snap(startup["bottom"][0] + 1.0), snap(tab_y + 0.4))
    rect(cell, "met3", tab[0], tab[1], tab[2], startup["bottom"][1] + 0.1)
    via_stack(cell, *tab, "met2", "met3")
    spines.track("vss", tab_y, 0.8, tab[0], tab[2])

    # Integrator zero, folded, both heads at the bottom, in the top right corner
    rz = expect(devices, "XRZ", "res_high_po")
    if ci["nets"][0] != rz["nets"][1]:
        raise SystemExit("error: the layout joins XRZ's second head to XCI's top plate")
    zero_pitch = snap(rz["w"] + 0.6)
    zero_x = snap(right_edge - 3.0 - (ZERO_SEGMENTS - 1) * zero_pitch / 2)
    if zero_x - (ZERO_SEGMENTS - 1) * zero_pitch / 2 - 1.0 < startup["bottom"][2] + CAPM_CLEAR:
        raise SystemExit("error: the zero resistor reaches the start-up capacitor")
    longest = max(folded_lengths(rz["l"], ZERO_SEGMENTS, FOLD_STEP))
    first, last = res_folded(cell, zero_x, snap(s_rpm + 2.28 + longest / 2), rz["w"], rz["l"], ZERO_SEGMENTS,
                             step=FOLD_STEP)
    y_zero = snap(first[1] + 1.0)
    head_via(cell, first, y_zero)
    spines.track(rz["nets"][0], y_zero, LEVEL_H, first[0], first[2])

    # Take yz down the right edge in met4 to the integrating capacitor's top plate
    yz_x = snap(right_edge + 0.5)
    yz_y = snap(last[1] + 1.0)
    head_via(cell, last, yz_y, 0.8)
    rect(cell, "met2", last[0], yz_y - 0.4, yz_x, yz_y + 0.4)
    via_stack(cell, yz_x - 0.4, yz_y - 0.4, yz_x + 0.4, yz_y + 0.4, "met2", "met4")
    join_y = snap(integrator["top"][3] - 10.0)
    rect(cell, "met4", yz_x - 0.4, join_y - 0.4, yz_x + 0.4, yz_y + 0.4)
    rect(cell, "met4", integrator["top"][2] - 1.0, join_y - 0.4, yz_x + 0.4, join_y + 0.4)

    # Draw the lines
    lines = spines.lines()

    # Label the ports
    for net in ("outp", "outn"):
        port(cell, net, "met2", pins[net])
    for net in ("srep", "idc", "ibt", "dcoc_en", "vdd", "vss"):
        box = lines[net]
        port(cell, net, "met3", (box[0], box[1], box[2], box[1] + 1.0))
    return cell


if __name__ == "__main__":
    write_cell("dcoc", draw_dcoc, __file__)
