# piarxtia reference filter layout
import os

from geometry import (ROOT, cap_mim, expect, port, read_devices, rect, res_folded, snap, tap_strip, via_stack,
                      write_cell)

# Two segments keep XRREF beside the 5 pF plate. Every extra segment adds a head, about 1 kOhm in the kit's model.
SEGMENTS = 2

# capm keeps 1.34 um from met3 of another net
CAPM_CLEAR = 2.0


def draw_reffilter(lib, schematic=os.path.join(ROOT, "ip", "reffilter.spice")):
    devices = read_devices(schematic, "reffilter")
    rref = expect(devices, "XRREF", "res_high_po")
    cbig = expect(devices, "XCREFD", "cap_mim_m3_1")
    csmall = expect(devices, "XCREFS", "cap_mim_m3_1")
    if rref["nets"][:2] != ["vrep", "vref"] or cbig["nets"] != ["vref", "vdd"] or csmall["nets"] != ["vref", "vss"]:
        raise SystemExit("error: the layout joins XRREF from vrep to vref and both capacitors' top plates to vref")
    cell = lib.new_cell("reffilter")

    # Place the 5 pF capacitor, its bottom plate on vdd
    big = cap_mim(cell, 0, 0, cbig["w"], cbig["l"])

    # Fold the resistor beside it, both free heads at the bottom. Each segment's length is rounded to 0.01 um,
    # because an odd half-length snaps the body's two ends apart and leaves a head 5 nm short of licon.1c.
    x_res = -3.5
    y_res = snap(cbig["l"] / 2)
    length = round(round(rref["l"] / SEGMENTS / 0.01) * 0.01 * SEGMENTS, 3)
    vrep_head, vref_head = sorted(res_folded(cell, x_res, y_res, rref["w"], length, SEGMENTS), key=lambda box: box[0])

    # Take vrep out to the left on met2
    y_pad = snap((vrep_head[1] + vrep_head[3]) / 2)
    vrep_pad = via_stack(cell, vrep_head[0] - 1.3, y_pad - 0.4, vrep_head[0] - 0.5, y_pad + 0.4, "met1", "met2")
    rect(cell, "met1", vrep_pad[2] - 0.1, y_pad - 0.2, vrep_head[2], y_pad + 0.2)

    # Climb from the vref head to met4 on the right, clear of the capacitor's plate
    vref_pad = via_stack(cell, vref_head[2] + 0.5, y_pad - 0.4, vref_head[2] + 1.3, y_pad + 0.4, "met1", "met4")
    rect(cell, "met1", vref_head[0], y_pad - 0.2, vref_pad[0] + 0.1, y_pad + 0.2)
    if -vref_pad[2] < 1.34:
        raise SystemExit("error: the vref stack's met3 is too close to the capacitor at x = 0")

    # Place the 47 fF capacitor under the big one, its bottom plate on vss
    side = csmall["w"]
    x_small = snap(vref_pad[2] + CAPM_CLEAR)
    y_small = snap(big["bottom"][1] - CAPM_CLEAR - side - 0.2)
    small = cap_mim(cell, x_small, y_small, side, csmall["l"])

    # Join both top plates and the vref stack in met4
    x_spine = snap(x_small + side / 2)
    rect(cell, "met4", x_spine - 0.8, small["top"][1], x_spine + 0.8, big["top"][1] + 1.0)
    rect(cell, "met4", vref_pad[0], y_pad - 0.4, x_spine + 0.8, y_pad + 0.4)

    # Tie the substrate under the resistor with a p-tap strip on its left
    x_tap = snap(vrep_pad[0] - 1.0)
    y_bottom = snap(small["bottom"][1])
    y_top = snap(big["bottom"][3])
    tap = tap_strip(cell, x_tap - 0.41, y_bottom, x_tap, y_top)

    # Bring the small capacitor's bottom plate to the tap along the bottom
    rect(cell, "met3", x_tap - 0.41, y_bottom, small["bottom"][0] + 0.5, y_bottom + 1.0)
    via_stack(cell, x_tap - 0.9, y_bottom, x_tap + 0.1, y_bottom + 1.0, "met1", "met3")
    rect(cell, "met1", tap[0], y_bottom, tap[2], y_bottom + 1.0)

    # Give the vdd plate a tab for its pin
    tab = rect(cell, "met3", big["bottom"][2], snap(cbig["l"] / 2 - 1.0), big["bottom"][2] + 1.5, snap(cbig["l"] / 2 + 1.0))

    # Label the ports
    port(cell, "vrep", "met2", vrep_pad)
    port(cell, "vref", "met2", vref_pad)
    port(cell, "vdd", "met3", tab)
    port(cell, "vss", "met1", (tap[0], snap(y_res - 1.0), tap[2], snap(y_res + 1.0)))
    return cell


if __name__ == "__main__":
    write_cell("reffilter", draw_reffilter, __file__)
