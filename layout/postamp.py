# piarxtia post-amplifier layout
import os

from geometry import (ROOT, abba, cap_mim, expect, matched, mos_row, mos_width, port, read_devices, rect, res_high_po,
                      sized_stack, snap, tap_strip, tie_dummy_gate, via_stack, width_needed, write_cell)

# Sizing current in mA of one side: the largest that the op bench gives at any corner and code
# (tests/cases/layout_currents.txt), plus 10 %
SIDE = 0.9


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
    side = SIDE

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



if __name__ == "__main__":
    write_cell("postamp", draw_postamp, __file__)
