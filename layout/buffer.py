# piarxtia output buffer layout
import os

from geometry import (ROOT, abba, expect, matched, mos_row, mos_width, port, read_devices, rect, sized_stack, snap,
                      tap_strip, tie_dummy_gate, via_stack, width_needed, write_cell)

# Sizing current in mA of one side: the largest that the op bench gives at any corner and code
# (tests/cases/layout_currents.txt), plus 10 %
SIDE = 0.6

GAP = 0.27
DUMMY_FINGERS = 2


def finger_order(fingers):
    """Labels of the two diffusions of a matched pair, ABBA on the first and its complement on the second.

    Together they put both devices' centroids on the centre, and each device takes two diffusion ends.
    """
    first = abba(fingers)
    return first, ["B" if label == "A" else "A" for label in first]


def column_nets(labels, own, common):
    """Net of every source and drain column of a diffusion.

    Neighbouring fingers of one device share their own terminal, and fingers of the two devices meet on the
    common one, so the columns alternate. own maps a label to its net.
    """
    nets = [own[labels[0]]]
    for left, right in zip(labels, labels[1:]):
        nets.append(own[left] if left == right else common)
    nets.append(own[labels[-1]])
    for left, right in zip(nets, nets[1:]):
        if (left == common) == (right == common):
            raise SystemExit("error: a finger lies between two columns of the same kind")
    return nets


def draw_row(cell, y, device, w, l, fingers, gate_groups):
    """Dummy, first diffusion, dummy, second diffusion, dummy, centred on x = 0.

    Returns the dummies and the two diffusions as mos_row results.
    """
    counts = [DUMMY_FINGERS, fingers, DUMMY_FINGERS, fingers, DUMMY_FINGERS]
    widths = [mos_width(l, count) for count in counts]
    x = -snap((sum(widths) + GAP * (len(widths) - 1)) / 2)
    rows = []
    for index, (count, width) in enumerate(zip(counts, widths)):
        groups = gate_groups[index // 2] if index % 2 else None
        rows.append(mos_row(cell, snap(x), y, device, w, l, count, gate_groups=groups))
        x += width + GAP
    left, right = rows[0]["diff"][0], rows[-1]["diff"][2]
    rect(cell, "nsdm", left - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    return [rows[0], rows[2], rows[4]], [rows[1], rows[3]]


def draw_buffer(lib, schematic=os.path.join(ROOT, "ip", "buffer.spice")):
    devices = read_devices(schematic, "buffer")
    mf1 = expect(devices, "XMF1", "nfet_01v8_lvt")
    mf2 = expect(devices, "XMF2", "nfet_01v8_lvt")
    mk1 = expect(devices, "XMK1", "nfet_01v8")
    mk2 = expect(devices, "XMK2", "nfet_01v8")
    matched(mf1, mf2, ("w", "l", "m"))
    matched(mk1, mk2, ("w", "l", "m"))
    follower_m, sink_m = int(mf1.get("m", 1)), int(mk1.get("m", 1))
    if follower_m % 2 or sink_m % 2:
        raise SystemExit("error: the followers and sinks are drawn as two ABBA diffusions, so m must be even")
    if [mf1["nets"][2], mf2["nets"][2]] != ["outp", "outn"] or [mk1["nets"][0], mk2["nets"][0]] != ["outp", "outn"]:
        raise SystemExit("error: the layout puts XMF1 and XMK1 on outp, XMF2 and XMK2 on outn")
    cell = lib.new_cell("buffer")
    side = SIDE
    outputs = {"A": "outp", "B": "outn"}

    # Output tracks over each row, outp below outn and the same distance apart, so both lines are one length
    sw, sl, fw, fl = mk1["w"], mk1["l"], mf1["w"], mf1["l"]
    track_h = max(width_needed("met2", side), 0.8)
    vdd_h = max(width_needed("met2", 2 * side), 0.8)
    rise = snap(sw / 3)
    if fw < rise + track_h + 0.6 or vdd_h > rise - track_h - 0.3:
        raise SystemExit("error: the follower row cannot hold outp, vdd and outn")

    # Size the outline from the sink row, the output lines just outside it
    sink_half = snap((3 * mos_width(sl, DUMMY_FINGERS) + 2 * mos_width(sl, sink_m) + 4 * GAP) / 2)
    line_w = max(width_needed("met3", side), 0.8)
    line_x = snap(sink_half + 0.6 + line_w / 2)
    edge = snap(line_x + line_w / 2 + 0.6)

    # Return vss on a bus along the bottom, its p-tap strip just under the sinks
    bus_h = max(width_needed("met1", 2 * side), 0.41)
    bus = rect(cell, "met1", -edge, 0, edge, bus_h)
    tap_strip(cell, -edge, bus_h - 0.41, edge, bus_h)
    ys = snap(bus_h + 0.35)

    # Draw the sinks, every source column down to the bus
    first, second = finger_order(sink_m)
    dummies, sinks = draw_row(cell, ys, "nfet_01v8", sw, sl, sink_m, [None, None])
    sink_track = {"outp": snap(ys + rise), "outn": snap(ys + 2 * rise)}
    for row, labels in zip(sinks, (first, second)):
        for net, strap in zip(column_nets(labels, outputs, "vss"), row["sd"]):
            if net == "vss":
                rect(cell, "met1", strap[0], bus[1], strap[2], strap[1] + 0.1)
            else:
                yc = sink_track[net]
                via_stack(cell, strap[0], yc - track_h / 2, strap[2], yc + track_h / 2, "met1", "met2")
    for row in dummies:
        for strap in row["sd"]:
            rect(cell, "met1", strap[0], bus[1], strap[2], strap[1] + 0.1)
        tie_dummy_gate(cell, row["gates"][0][2], row["sd"][0])

    # Join the sink gates in met2 over the middle dummy's gate
    gates = [row["gates"][0][2] for row in sinks]
    for gate in gates:
        via_stack(cell, *gate, "met1", "met2")
    vsf = rect(cell, "met2", gates[0][0], gates[0][1], gates[1][2], gates[0][3])

    # Put a p-tap strip over the sinks, clear of their gate contacts
    strip = tap_strip(cell, -edge, ys + sw + 0.75, edge, ys + sw + 1.16)
    for sign in (-1, 1):
        rect(cell, "met1", sign * edge, bus[1], sign * (edge - 0.3), strip[3])

    # Draw the followers above it, dummies tied down to the strip
    yf = snap(strip[3] + 0.4)
    first, second = finger_order(follower_m)
    dummies, followers = draw_row(cell, yf, "nfet_01v8_lvt", fw, fl, follower_m, [first, second])
    follower_track = {"outp": snap(yf + (fw - rise) / 2), "outn": snap(yf + (fw + rise) / 2)}
    vdd_y = snap(yf + fw / 2)
    vdd_x = []
    for row, labels in zip(followers, (first, second)):
        for net, strap in zip(column_nets(labels, outputs, "vdd"), row["sd"]):
            yc, h = (vdd_y, vdd_h) if net == "vdd" else (follower_track[net], track_h)
            via_stack(cell, strap[0], yc - h / 2, strap[2], yc + h / 2, "met1", "met2")
            if net == "vdd":
                vdd_x += [strap[0], strap[2]]
    vdd = rect(cell, "met2", min(vdd_x), vdd_y - vdd_h / 2, max(vdd_x), vdd_y + vdd_h / 2)
    for row in dummies:
        for strap in row["sd"]:
            rect(cell, "met1", strap[0], strip[1], strap[2], strap[1] + 0.1)
        tie_dummy_gate(cell, row["gates"][0][2], row["sd"][0])

    # Gate tracks above the followers, vdp for A and vdn for B
    gate_track = {"A": snap(yf + fw + 1.0), "B": snap(yf + fw + 1.8)}
    gate_x = []
    for row in followers:
        for label, _, gate in row["gates"]:
            xc = snap((gate[0] + gate[2]) / 2)
            yc = gate_track[label]
            rect(cell, "met1", xc - 0.13, gate[1], xc + 0.13, yc + 0.25)
            via_stack(cell, xc - 0.13, yc - 0.25, xc + 0.13, yc + 0.25, "met1", "met2")
            gate_x.append(xc)
    tracks = {label: rect(cell, "met2", min(gate_x) - 0.13, yc - 0.25, max(gate_x) + 0.13, yc + 0.25)
              for label, yc in gate_track.items()}

    # Run outp and outn as mirror images from the sink tracks to the follower tracks, each track as long as
    # its twin and reaching out to its own line only
    def reach(rows):
        return max(strap[2] for row in rows for strap in row["sd"])

    lines = {}
    for sign, net in ((-1, "outp"), (1, "outn")):
        x = sign * line_x
        bottom, top = sink_track[net], follower_track[net]
        for yc, far in ((bottom, reach(sinks)), (top, reach(followers))):
            x0, x1 = sorted((x + sign * line_w / 2, -sign * far))
            rect(cell, "met2", x0, yc - track_h / 2, x1, yc + track_h / 2)
            sized_stack(cell, x, yc, side, "met2", "met3", height=track_h, least=line_w)
        lines[net] = rect(cell, "met3", x - line_w / 2, bottom - track_h / 2, x + line_w / 2, top + track_h / 2)

    # Label the ports
    port(cell, "vss", "met1", (-1.0, bus[1], 1.0, bus[3]))
    port(cell, "vsf", "met2", (vsf[0], vsf[1], vsf[0] + 1.0, vsf[3]))
    port(cell, "vdd", "met2", (vdd[0], vdd[1], vdd[0] + 1.0, vdd[3]))
    port(cell, "vdp", "met2", (tracks["A"][0], tracks["A"][1], tracks["A"][0] + 1.0, tracks["A"][3]))
    port(cell, "vdn", "met2", (tracks["B"][2] - 1.0, tracks["B"][1], tracks["B"][2], tracks["B"][3]))
    for net, line in lines.items():
        yc = snap((line[1] + line[3]) / 2)
        port(cell, net, "met3", (line[0], yc - 0.5, line[2], yc + 0.5))
    return cell


if __name__ == "__main__":
    write_cell("buffer", draw_buffer, __file__)
