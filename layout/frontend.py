# piarxtia input stage layout
import os

import gdstk

from geometry import (ROOT, LAYERS, abba, cut_positions, expect, matched, mos_row, mos_width, port, read_devices, rect,
                      res_high_po, res_implants, sized_stack, snap, tap_strip, via_stack, width_needed, write_cell)

# Sizing currents in mA: the largest that the op bench gives at any corner and code
# (tests/cases/layout_currents.txt), plus 10 %
SIZING = {
    "cg": 0.74,
    "sink_unit": 0.19,
    "fixed_unit": 0.37,
    "branch": (0.05, 0.09, 0.15, 0.25),
}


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
    # Merge the rpm, psdm and npc of neighbouring strips, whose gaps are under the spacing rules
    res_implants(cell, -sink_x, sink_x, snap(y_sink - sink_l / 2 - 2.28), sink_l, sink_w)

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
    res_implants(cell, first_x, -first_x, y_load, max(snap(device["l"]) for _, device in strips), strips[0][1]["w"])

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



if __name__ == "__main__":
    write_cell("frontend", draw_frontend, __file__)
