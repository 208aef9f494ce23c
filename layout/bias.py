# piarxtia bias layout
import os

from geometry import (ROOT, cap_mim, expect, folded_lengths, mos_row, mos_width, port, read_devices, rect,
                      res_folded, res_high_po, res_implants, sized_stack, snap, tap_strip, via_stack, width_needed,
                      write_cell)

# Sizing currents in mA: the largest that the op bench gives at any corner and code
# (tests/cases/layout_currents.txt), plus 10 %
SIZING = {
    "vdd": 0.241,
    "vss": 0.255,
    "ibias": 0.023,
    "gate_stack": 0.046,
    "tail": 0.067,
    "shift": 0.012,
    "follower": 0.056,
    "loop": 0.012,
    "cascode_bias": 0.018,
    "sense": 0.003,
}

# Current of each wired net in mA, for its cuts and tracks. Gate and filter nets carry none.
NET_CURRENT = {
    "vdd": SIZING["vdd"], "vss": SIZING["vss"], "ibias": SIZING["ibias"], "nr1": SIZING["ibias"],
    "nn1": SIZING["ibias"], "vbp": SIZING["ibias"], "vcp": SIZING["ibias"], "vgx": SIZING["gate_stack"],
    "ng": SIZING["gate_stack"], "tx": SIZING["tail"], "stx": SIZING["tail"], "gt": SIZING["shift"],
    "fx": SIZING["follower"], "idc": SIZING["loop"], "vcn": SIZING["cascode_bias"], "nnd": SIZING["sense"],
    "ibt": SIZING["sense"],
}

# Segments of each folded resistor. An even count puts both free heads at the bottom.
FOLDS = {"XRVG": 26, "XRVT": 14, "XRVF": 14, "XRTS": 2, "XRCN": 4}

# Vertical met3 lines between the capacitors and the transistor rows, left to right. The pfet mirrors'
# drains, which their cascodes share, get theirs after vcp.
SPINES = ["vg", "vtail", "vsf", "vdd", "vcn", "ng", "vgx", "gt", "tx", "fx", "idc", "vbp", "vcp", "ibias", "nr1",
          "nn1", "nnd"]
SPINE_W = 0.4
SPINE_PITCH = 0.8
TRACK_H = 0.4
TRACK_PITCH = 0.8

# Copies of signal-path fingers: bias device, the cell and device it copies, model
COPIES = [("XMG", "frontend", "XMCGI", "nfet_01v8"), ("XMTP", "postamp", "XM1", "nfet_01v8_lvt"),
          ("XMTX", "postamp", "XMT1", "nfet_01v8"), ("XMFX", "buffer", "XMK1", "nfet_01v8")]

# Mirror rows: the nfets on ibias, and the pfets on vbp, each with its cascode on vcp
IBIAS_MIRRORS = ["XMR1", "XMN1", "XMN3", "XMTS", "XMND1"]
PFET_MIRRORS = [("XMP1", "XMP2"), ("XMPT1", "XMPT2"), ("XMPF1", "XMPF2"), ("XMPD1", "XMPD2"), ("XMPG", None)]
PFET_ROWS = 3

# Single nfets above the ibias rows, left to right, each with its model and whether it has end dummies
SINGLES = [("XMCN", "nfet_01v8", False), ("XMR2", "nfet_01v8", True), ("XMN2", "nfet_01v8", True),
           ("XMND2", "nfet_01v8", True), ("XMG", "nfet_01v8", True), ("XMTP", "nfet_01v8_lvt", False),
           ("XMTX", "nfet_01v8", True), ("XMFX", "nfet_01v8", True)]
# Singles that are taller than a p-tap reaches from below get a tap strip on both sides
TALL = 9.5
# Segment lengths of the folded resistors come in steps of 10 nm, so every head lies on the grid
FOLD_STEP = 0.01


def current(net):
    return NET_CURRENT.get(net, 0.0)


def spread(groups):
    """Copies of each name spread evenly over one sequence."""
    keyed = []
    for index, (name, count) in enumerate(groups):
        keyed += [((k + 0.5) / count, index, name) for k in range(count)]
    return [name for _, _, name in sorted(keyed)]


def centred(groups):
    """Palindrome of the names, each spread over both halves; an odd count puts one copy in the middle."""
    half = spread([(name, count // 2) for name, count in groups if count // 2])
    middle = [name for name, count in groups if count % 2]
    return half + middle + half[::-1]


def row_nets(tokens, supply, left=None, right=None):
    """Column nets and finger gate nets of a row whose tokens meet at supply columns.

    A token is (inner columns, finger gates). left and right are end pieces of the same form, outer column first
    on the left and last on the right. Each end has a dummy finger shorted to its outer column.
    """
    left_columns, left_gates = left or ([], [])
    right_columns, right_gates = right or ([], [])
    outer_left = left_columns[0] if left_columns else supply
    outer_right = right_columns[-1] if right_columns else supply
    columns = [outer_left] + left_columns + [supply]
    gates = [outer_left] + left_gates
    for inner, fingers in tokens:
        columns += inner + [supply]
        gates += fingers
    columns += right_columns + [outer_right]
    gates += right_gates + [outer_right]
    if len(columns) != len(gates) + 1:
        raise ValueError("a row needs one column more than it has fingers")
    return columns, gates


def runs_of(gates):
    """[label, first, last] of each run of side-by-side fingers with one gate, as mos_row groups them."""
    runs = []
    for finger, label in enumerate(gates):
        if runs and runs[-1][0] == label and runs[-1][2] == finger - 1:
            runs[-1][2] = finger
        else:
            runs.append([label, finger, finger])
    return runs


def split_rows(sequence, widths, count):
    """Cut a palindrome into count rows, symmetric about its middle, of nearly equal width."""
    if count == 1:
        return [sequence]
    if count not in (2, 3):
        raise ValueError("rows come in ones, twos or threes")
    total = sum(widths[name] for name in sequence)
    if count == 2:
        half = len(sequence) // 2
        return [sequence[:half], sequence[half:]]
    best, run = 0, 0
    for index, name in enumerate(sequence[:len(sequence) // 2]):
        run += widths[name]
        if abs(run - total / 3) < abs(sum(widths[n] for n in sequence[:best]) - total / 3):
            best = index + 1
    return [sequence[:best], sequence[best:len(sequence) - best], sequence[len(sequence) - best:]]


def plan_rows(rows, tokens, widths, supply, ends):
    """Columns and gates of each row, the first end piece on the first row's left, the second on the last's right.

    Returns (columns, gates, token fingers, fingers before the tokens) for each row.
    """
    plans = []
    for index, row in enumerate(rows):
        left = right = None
        if index == 0 and ends:
            left = (ends[0][0][::-1], ends[0][1][::-1])
        if index == len(rows) - 1 and len(ends) > 1:
            right = ends[1]
        columns, gates = row_nets([tokens[name] for name in row], supply, left, right)
        plans.append((columns, gates, sum(widths[name] for name in row), 1 + (len(left[1]) if left else 0)))
    return plans


def row_starts(plans, pitch, left_edge):
    """Left end of each row, with the token regions of all rows centred on one line right of left_edge."""
    centre = left_edge + max(fingers * pitch / 2 + lead * pitch for _, _, fingers, lead in plans)
    return [snap(centre - fingers * pitch / 2 - lead * pitch) for _, _, fingers, lead in plans]


def pad_via(cell, pad, top="met2"):
    """Via stack on a gate pad, widened where the pad is too narrow for a cut along it."""
    x0, y0, x1, y1 = pad
    if x1 - x0 < 0.33:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.165, middle + 0.165
    return via_stack(cell, x0, y0, x1, y1, "met1", top)


def tie_up(cell, column, pad):
    """Join a column to a gate pad above it in met1."""
    rect(cell, "met1", column[0], column[3] - 0.1, column[2], pad[3])
    rect(cell, "met1", min(column[0], pad[0]), pad[1], max(column[2], pad[2]), pad[3])


def middle(box):
    return snap((box[0] + box[2]) / 2)


class Wiring:
    """Risers, tracks and spines: every net that leaves a row runs on a met3 spine, reached by met2 tracks from
    the rows and met4 lines from the capacitors."""

    def __init__(self, cell, spine_x0, nets):
        self.cell = cell
        self.spine_x = {net: snap(spine_x0 + k * SPINE_PITCH) for k, net in enumerate(nets)}
        self.hits = {net: [] for net in nets}
        self.risers = []
        self.tracks = {}

    def riser(self, net, x, y):
        """met3 from a stack at height y up to the net's track in the channel above."""
        self.risers.append((net, x, y))

    def land(self, net, x, y, track):
        """met3 from a stack at height y up to a met2 track that is already drawn."""
        rect(self.cell, "met3", x - 0.2, y, x + 0.2, track[3])
        sized_stack(self.cell, x, snap((track[1] + track[3]) / 2), current(net), "met2", "met3",
                    height=snap(track[3] - track[1]))

    def channel(self, y0, order):
        """Tracks above a row for the nets of its risers, in the given order; returns the y above the last."""
        risers, self.risers = self.risers, []
        nets = [net for net in order if any(name == net for name, _, _ in risers)]
        missing = {name for name, _, _ in risers} - set(nets)
        if missing:
            raise SystemExit(f"error: no track for {', '.join(sorted(missing))}")
        found = {}
        for k, net in enumerate(nets):
            y = snap(y0 + k * TRACK_PITCH)
            xs = [x for name, x, _ in risers if name == net]
            found[net] = self.track(net, y, min(xs) - 0.2, max(xs) + 0.2)
        for net, x, y in risers:
            self.land(net, x, y, found[net])
        return snap(y0 + len(nets) * TRACK_PITCH), found

    def track(self, net, y, x0, x1, height=TRACK_H):
        """met2 track from x0 to x1, stretched to the net's spine if it has one."""
        if net in self.spine_x:
            x0 = min(x0, self.spine_x[net] - SPINE_W / 2)
            self.hits[net].append(("met2", snap(y + height / 2), height, current(net)))
        else:
            # A port's track runs on to the left, where its pin goes
            x0 = min(x0, x1 - 2.0)
        box = rect(self.cell, "met2", x0, y, x1, y + height)
        self.tracks.setdefault(net, []).append(box)
        return box

    def line(self, net, x0, y, amps, height=0.4):
        """met4 line centred at height y from x0 to the net's spine, for a current in mA."""
        rect(self.cell, "met4", x0, y - height / 2, self.spine_x[net] + SPINE_W / 2, y + height / 2)
        self.hits[net].append(("met4", y, height, amps))

    def spines(self):
        """Every spine over its landings; returns {net: met3 box}."""
        boxes = {}
        for net, hits in self.hits.items():
            if not hits:
                continue
            x = self.spine_x[net]
            y0 = min(y - h / 2 for _, y, h, _ in hits) - 0.05
            y1 = max(y + h / 2 for _, y, h, _ in hits) + 0.05
            boxes[net] = rect(self.cell, "met3", x - SPINE_W / 2, y0, x + SPINE_W / 2, y1)
            for layer, y, h, amps in hits:
                if layer == "met2":
                    sized_stack(self.cell, x, y, amps, "met2", "met3", width=SPINE_W, least=h)
                else:
                    sized_stack(self.cell, x, y, amps, "met3", "met4", width=SPINE_W, least=0.5)
        return boxes


def draw_bias(lib, schematic=os.path.join(ROOT, "ip", "bias.spice")):
    devices = read_devices(schematic, "bias")

    # Check that each copy is still one finger of what it copies
    for name, other, original, model in COPIES:
        copy = expect(devices, name, model)
        source = expect(read_devices(os.path.join(ROOT, "ip", f"{other}.spice"), other), original, model)
        if int(copy.get("m", 1)) != 1 or abs(copy["w"] - source["w"]) > 1e-9 or abs(copy["l"] - source["l"]) > 1e-9:
            raise SystemExit(f"error: {name} is drawn as one finger of {other}'s {original}, which it no longer is")
    mirrors = {name: expect(devices, name, "nfet_01v8") for name in IBIAS_MIRRORS}
    pfets = {name: expect(devices, name, "pfet_01v8") for pair in PFET_MIRRORS for name in pair if name}
    pfets["XMCP"] = expect(devices, "XMCP", "pfet_01v8")
    cell = lib.new_cell("bias")

    def nets(name):
        return dict(zip(("d", "g", "s", "b"), devices[name]["nets"]))

    # Split each mirror into unit fingers of the narrowest one's width
    def units(group, names):
        unit_w = min(group[name]["w"] for name in names)
        lengths = {group[name]["l"] for name in names}
        if len(lengths) != 1:
            raise SystemExit(f"error: {', '.join(names)} are drawn in one row and must share a length")
        counts = {}
        for name in names:
            count = group[name]["w"] / unit_w * group[name].get("m", 1)
            if abs(count - round(count)) > 1e-6:
                raise SystemExit(f"error: {name} is no whole number of {unit_w} um fingers")
            counts[name] = int(round(count))
        return unit_w, lengths.pop(), counts

    n_w, n_l, n_count = units(mirrors, IBIAS_MIRRORS)
    p_names = [name for pair in PFET_MIRRORS for name in pair if name] + ["XMCP"]
    p_w, p_l, p_count = units(pfets, p_names)
    for mirror, cascode in PFET_MIRRORS:
        if cascode and p_count[mirror] != p_count[cascode]:
            raise SystemExit(f"error: {cascode} is drawn finger by finger on {mirror}, so their counts must agree")
    n_pitch, p_pitch = snap(n_l + 0.33), snap(p_l + 0.33)

    # Plan the ibias rows: finger pairs that share a drain, odd fingers at the row ends
    ibias = {name: nets(name) for name in IBIAS_MIRRORS}
    if {net["s"] for net in ibias.values()} != {"vss"} or len({net["g"] for net in ibias.values()}) != 1:
        raise SystemExit("error: the ibias mirrors must share their gate and have their sources on vss")
    gate_n = ibias[IBIAS_MIRRORS[0]]["g"]
    n_tokens = {name: ([ibias[name]["d"]], [gate_n, gate_n]) for name in IBIAS_MIRRORS}
    n_sequence = centred([(name, n_count[name] // 2) for name in IBIAS_MIRRORS])
    n_ends = [([ibias[name]["d"]], [gate_n]) for name in IBIAS_MIRRORS if n_count[name] % 2]
    if len(n_ends) > 2:
        raise SystemExit("error: at most two ibias mirrors may have an odd number of fingers, one at each row end")
    n_widths = {name: 2 for name in IBIAS_MIRRORS}
    n_plans = plan_rows(split_rows(n_sequence, n_widths, 2), n_tokens, n_widths, "vss", n_ends)

    # Plan the pfet rows: each mirror finger stacked with its cascode finger, two of each back to back (MCCM),
    # so that every unit starts and ends on vdd
    p_tokens, p_widths, p_groups, p_ends = {}, {}, [], []
    for mirror, cascode in PFET_MIRRORS:
        m_nets = nets(mirror)
        if m_nets["s"] != "vdd":
            raise SystemExit(f"error: {mirror} must have its source on vdd")
        if cascode:
            c_nets = nets(cascode)
            if c_nets["s"] != m_nets["d"]:
                raise SystemExit(f"error: {cascode} must sit on the drain of {mirror}")
            n_net, out = m_nets["d"], c_nets["d"]
            p_tokens[mirror] = ([n_net, out, n_net], [m_nets["g"], c_nets["g"], c_nets["g"], m_nets["g"]])
            p_widths[mirror] = 4
            p_groups.append((mirror, p_count[mirror] // 2))
            if p_count[mirror] % 2:
                p_ends.append(([n_net, out], [m_nets["g"], c_nets["g"]]))
        else:
            out = m_nets["d"]
            p_tokens[mirror] = ([out], [m_nets["g"], m_nets["g"]])
            p_widths[mirror] = 2
            p_groups.append((mirror, p_count[mirror] // 2))
            if p_count[mirror] % 2:
                p_ends.append(([out], [m_nets["g"]]))
    cp = nets("XMCP")
    if cp["d"] != cp["g"] or cp["s"] != "vdd":
        raise SystemExit("error: XMCP is drawn as a diode from vdd")
    p_ends = [([cp["d"]], [cp["g"]])] * p_count["XMCP"] + p_ends
    if len(p_ends) > 2:
        raise SystemExit("error: at most two odd pfet fingers fit, one at each end of the pfet rows")
    gate_m, gate_c = nets("XMP1")["g"], nets("XMP2")["g"]
    p_plans = plan_rows(split_rows(centred(p_groups), p_widths, PFET_ROWS), p_tokens, p_widths, "vdd", p_ends)

    # Place the capacitors on the left, then the spines, then the transistor rows
    caps = {name: expect(devices, name, "cap_mim_m3_1") for name in ("XCVG", "XCVT", "XCVF", "XCTS")}
    small = max(caps[name]["w"] for name in ("XCVT", "XCVF", "XCTS"))
    cap_x0 = 1.4
    cap_x1 = snap(cap_x0 + max(caps["XCVG"]["w"], 2 * small + 0.84))
    gap_x = snap(cap_x1 + 1.34 + 0.25)
    internal = [p_tokens[mirror][0][0] for mirror, cascode in PFET_MIRRORS if cascode]
    order = SPINES[:SPINES.index("vcp") + 1] + internal + SPINES[SPINES.index("vcp") + 1:]
    wiring = Wiring(cell, snap(gap_x + 0.65 + SPINE_W / 2), order)
    vss_join_x = snap(wiring.spine_x[order[-1]] + SPINE_W / 2 + 0.6)
    rows_x0 = snap(vss_join_x + 0.29 + 1.2)

    # Return vss on a bus along the bottom, over its p-tap strip
    bus_h = max(width_needed("met1", SIZING["vss"]), 0.41)
    y = bus_h
    ptaps = []

    # Draw the ibias rows with their token regions centred on one line, so the mirrors share a centroid
    gate_tracks = []
    for index, ((columns, gates, _, _), x0) in enumerate(zip(n_plans, row_starts(n_plans, n_pitch, rows_x0 + 0.6))):

        # Put a p-tap strip under the row, where the sources land
        if index:
            ptaps.append(tap_strip(cell, rows_x0 - 0.6, y, x0 + mos_width(n_l, len(gates)) + 0.8, y + 0.41))
            y = snap(y + 0.41)
        y_row = snap(y + 0.35)
        strip = ptaps[-1] if ptaps else (0, 0, 0, bus_h)
        row = mos_row(cell, x0, y_row, "nfet_01v8", n_w, n_l, len(gates), gate_groups=gates, gate_side="top")
        top = snap(y_row + n_w)
        band = snap(top - 0.3)
        for column, net in zip(row["sd"], columns):
            if net == "vss":
                rect(cell, "met1", column[0], strip[1], column[2], column[1] + 0.1)
            else:
                sized_stack(cell, middle(column), band, current(net), "met1", "met3", width=0.4)
                wiring.riser(net, middle(column), band)

        # Tie each dummy's gate to its outer column, and join the real gates on a track over their pads
        runs = runs_of(gates)
        for (label, first, last), box in zip(runs, [box for _, _, box in row["gates"]]):
            if first == 0:
                tie_up(cell, row["sd"][0], box)
            elif last == len(gates) - 1:
                tie_up(cell, row["sd"][-1], box)
            if label == gate_n:
                for finger in range(first, last + 1):
                    xc = snap(x0 + 0.31 + finger * n_pitch + n_l / 2)
                    via_stack(cell, xc - 0.25, box[1], xc + 0.25, box[3], "met1", "met2")
        pad_y0, pad_y1 = snap(top + 0.16), snap(top + 0.45)
        gate_track = wiring.track(gate_n, snap(pad_y0 - 0.055), x0, x0 + mos_width(n_l, len(gates)),
                                  height=snap(pad_y1 - pad_y0 + 0.11))
        gate_tracks.append(gate_track)
        y, _ = wiring.channel(snap(gate_track[3] + 0.4), ["vcp", "gt", "nr1", "nn1", "nnd"])
    n_right = max(box[2] for box in gate_tracks)

    # Draw the single nfets on one p-tap strip, each with a shorted dummy a side where it has dummies
    ptaps.append(tap_strip(cell, rows_x0 - 0.6, y, n_right + 0.8, y + 0.41))
    y = snap(y + 0.41)
    y_row = snap(y + 0.35)
    strip = ptaps[-1]
    x = rows_x0
    tall = []
    gate_tops = []
    for name, model, dummies in SINGLES:
        device = expect(devices, name, model)
        net = nets(name)
        w, l = device["w"], device["l"]
        diode = net["d"] == net["g"]
        stepped = not dummies and not diode
        if dummies:
            columns = [net["s"], net["s"], net["d"], net["d"]]
            gates = [net["s"], net["g"], net["d"]]
        else:
            columns, gates = [net["s"], net["d"]], [net["g"]]
        if stepped:
            x = snap(x + 0.7)
        if w > TALL:
            tall.append(tap_strip(cell, x, y_row, x + 0.5, y_row + w, kind="ptap"))
            x = snap(x + 0.5 + 0.6)
        row = mos_row(cell, x, y_row, model, w, l, len(gates), gate_groups=gates, gate_side="top")
        runs = runs_of(gates)
        boxes = [box for _, _, box in row["gates"]]
        real = next(index for index, (_, first, last) in enumerate(runs) if first <= len(gates) // 2 <= last)
        band = (snap(y_row + w - 0.45), snap(y_row + w - 0.05))
        sd = row["sd"]

        # Take vss down to the strip, a diode's drain up to its gate, and the others to a riser on the outer
        # column, with the inner column joined to it in met2
        ends = [(0, 1), (len(sd) - 1, len(sd) - 2)] if dummies else [(0, None), (1, None)]
        for outer, inner in ends:
            column_net = columns[outer]
            if column_net == "vss":
                for index in (outer, inner):
                    if index is not None:
                        rect(cell, "met1", sd[index][0], strip[1], sd[index][2], sd[index][1] + 0.1)
            elif diode and column_net == net["d"]:
                for index in (outer, inner):
                    if index is not None:
                        tie_up(cell, sd[index], boxes[real])
                continue
            elif not dummies:
                # Without dummies the gate's riser leaves no room over the column: step out in met2 first
                xc = middle(sd[outer])
                xs = snap(xc + (0.75 if outer else -0.75))
                via_stack(cell, sd[outer][0], band[0], sd[outer][2], band[1], "met1", "met2")
                rect(cell, "met2", min(xc, xs) - 0.13, band[0], max(xc, xs) + 0.13, band[1])
                sized_stack(cell, xs, snap(sum(band) / 2), current(column_net), "met2", "met3", width=0.4)
                wiring.riser(column_net, xs, snap(sum(band) / 2))
            else:
                sized_stack(cell, middle(sd[outer]), snap(sum(band) / 2), current(column_net), "met1", "met3",
                            width=0.4)
                wiring.riser(column_net, middle(sd[outer]), snap(sum(band) / 2))
                if inner is not None:
                    via_stack(cell, sd[inner][0], band[0], sd[inner][2], band[1], "met1", "met2")
                    rect(cell, "met2", min(middle(sd[inner]), middle(sd[outer])) - 0.13, band[0],
                         max(middle(sd[inner]), middle(sd[outer])) + 0.13, band[1])
            if dummies and (column_net != net["d"] or not diode):
                dummy = 0 if outer == 0 else len(boxes) - 1
                if dummy != real:
                    tie_up(cell, sd[outer], boxes[dummy])

        # Raise the gate through a neck to a stack above the pads
        pad = boxes[real]
        xc = middle(pad)
        rect(cell, "met1", xc - 0.145, pad[3] - 0.1, xc + 0.145, pad[3] + 0.35)
        stack = sized_stack(cell, xc, snap(pad[3] + 0.55), current(net["g"]), "met1", "met3", width=0.4)
        wiring.riser(net["g"], xc, snap(pad[3] + 0.55))
        gate_tops.append(stack[3])
        x = snap(x + mos_width(l, len(gates)) + (1.9 if stepped else 0.9))
        if w > TALL:
            tall.append(tap_strip(cell, x - 0.3, y_row, x + 0.2, y_row + w, kind="ptap"))
            x = snap(x + 0.2 + 0.9)
    for tap in tall:
        rect(cell, "met1", tap[0], strip[1], tap[2], tap[1] + 0.1)
        rect(cell, "psdm", tap[0] - 0.27, strip[3], tap[2] + 0.27, y_row)
    singles_right = x
    y, _ = wiring.channel(snap(max(gate_tops) + 0.4), ["stx", "gt", "tx", "vref", "vgx", "ng", "fx", "vcn", "ibias",
                                                      "nr1", "vbp", "nn1", "ibt", "nnd"])

    # Draw the pfet rows in one n-well, their token regions centred on one line, with n-well ties at both ends
    p_starts = row_starts(p_plans, p_pitch, rows_x0 + 2.2)
    p_x0 = snap(min(p_starts) - 1.6)
    p_x1 = snap(max(x0 + mos_width(p_l, len(gates)) for (_, gates, _, _), x0 in zip(p_plans, p_starts)) + 1.6)
    y_well = snap(y + 0.6)
    y = snap(y_well + 1.2)
    ntaps = []
    # Make the vdd straps tall enough for two via2 where they land on the spine
    vdd_h = max(width_needed("met2", SIZING["vdd"]), 0.8)
    for (columns, gates, _, _), x0 in zip(p_plans, p_starts):
        y_row = snap(y + 0.55)
        row_box = mos_row(cell, x0, y_row, "pfet_01v8", p_w, p_l, len(gates), gate_groups=gates, gate_side="both")
        x1 = snap(x0 + mos_width(p_l, len(gates)))
        runs = runs_of(gates)
        count = len(runs)
        top_pads = [box for _, side, box in row_box["gates"] if side == "top"]
        bottom_pads = [box for _, side, box in row_box["gates"] if side == "bottom"]
        if len(top_pads) != count or len(bottom_pads) != count:
            raise SystemExit("error: the pfet row lost a gate pad")
        top = snap(y_row + p_w)

        # Run vcp over the lower pads and vbp over the upper ones
        wiring.track(gate_c, snap(y_row - 0.555), x0, x1, height=0.4)
        top_track = wiring.track(gate_m, snap(top + 0.155), x0, x1, height=0.4)
        for (label, first, last), upper, lower in zip(runs, top_pads, bottom_pads):
            if label == gate_m:
                pad_via(cell, upper)
            if label == gate_c:
                pad_via(cell, lower)
            if first == 0:
                tie_up(cell, row_box["sd"][0], upper)
            elif last == len(gates) - 1:
                tie_up(cell, row_box["sd"][-1], upper)

        # Put vdd on a strap across the lower half, and take the outputs up to their tracks
        strap_y = snap(y_row + 0.2)
        wiring.track("vdd", strap_y, x0, x1, height=vdd_h)
        band = snap(top - 0.3)
        for index, (column, net) in enumerate(zip(row_box["sd"], columns)):
            if net == "vdd":
                via_stack(cell, column[0], strap_y, column[2], strap_y + vdd_h, "met1", "met2")
            elif net == gate_c:
                # A diode on vcp reaches the pad of its own finger, which the lower track holds
                run = next(k for k, (label, first, last) in enumerate(runs)
                           if label == gate_c and first <= index and index - 1 <= last)
                tie_up(cell, column, top_pads[run])
            else:
                sized_stack(cell, middle(column), band, current(net), "met1", "met3", width=0.4)
                if net == gate_m:
                    wiring.land(net, middle(column), band, top_track)
                else:
                    wiring.riser(net, middle(column), band)
        y, _ = wiring.channel(snap(top_track[3] + 0.4), ["vgx", "tx", "fx", "idc"] + internal)

        # Put an n-well tie strip above the channel, between the two at the row ends
        ntaps.append(tap_strip(cell, p_x0 + 0.5, y, p_x1 - 0.5, y + 0.41, kind="ntap"))
        y = snap(y + 0.41 + 0.3)
    for x_tie in (p_x0, p_x1 - 0.5):
        tie = tap_strip(cell, x_tie, y_well + 0.3, x_tie + 0.5, y - 0.3, kind="ntap")
        for strap in wiring.tracks["vdd"]:
            via_stack(cell, tie[0], strap[1], tie[2], strap[3], "met1", "met2")
        for strip in ntaps:
            rect(cell, "met1", min(tie[0], strip[0]), strip[1], max(tie[2], strip[2]), strip[3])
    for strap in wiring.tracks["vdd"]:
        rect(cell, "met2", strap[0], strap[1], p_x1, strap[3])
    rect(cell, "nwell", p_x0 - 0.2, y_well, p_x1 + 0.2, y)

    # Lay the capacitors over their filter resistors, off the matched rows
    res = {name: expect(devices, name, "res_high_po") for name in ("XRVG", "XRVT", "XRVF", "XRTS", "XRCN")}
    for name, segments in FOLDS.items():
        if segments % 2:
            raise SystemExit(f"error: {name} needs an even number of segments so both heads sit at the bottom")

    def head_line(head, y_line, net, amps):
        """Carry a free resistor head to its spine: met2 to the gap beside the capacitors, then met4."""
        xc = middle(head)
        sized_stack(cell, xc, y_line, amps, "met1", "met2", width=0.4)
        rect(cell, "met2", xc - 0.2, y_line - 0.2, gap_x, y_line + 0.2)
        sized_stack(cell, gap_x, y_line, amps, "met2", "met4", width=0.4, least=0.65)
        wiring.line(net, gap_x - 0.2, y_line, amps)

    def folded(name, x, rpm_y, amps):
        """A folded resistor with its rpm starting at rpm_y; both free heads carried to their spines."""
        device = res[name]
        longest = max(folded_lengths(device["l"], FOLDS[name], FOLD_STEP))
        first, last = res_folded(cell, x, snap(rpm_y + 2.28 + longest / 2), device["w"], device["l"], FOLDS[name],
                                 step=FOLD_STEP)
        low, high = device["nets"][:2]
        head_line(first, snap(first[1] + 0.45), low, amps)
        head_line(last, snap(last[1] + 1.45), high, amps)

    def top_line(name, plates, y_line):
        """The top plate's met4 out to its spine."""
        wiring.line(devices[name]["nets"][0], snap(plates["top"][2] - 1.0), y_line, 0.0, height=0.6)

    vss_plates = []

    # Put the 1 MOhm filter of vg under its 4 pF
    y_c1 = snap(bus_h + 1.6)
    size = caps["XCVG"]
    plates = cap_mim(cell, cap_x0, y_c1, size["w"], size["l"])
    vss_plates.append(plates["bottom"])
    folded("XRVG", snap(cap_x0 + size["w"] / 2), snap(y_c1 + 0.6), 0.0)
    top_line("XCVG", plates, snap(y_c1 + size["l"] / 2))
    y_c2 = snap(y_c1 + size["l"] + 2.0)

    # Set the tail and follower filters side by side. The left one's top plate leaves through the gap below.
    tail, follower = caps["XCVT"], caps["XCVF"]
    left = cap_mim(cell, cap_x0, y_c2, tail["w"], tail["l"])
    right = cap_mim(cell, snap(cap_x1 - follower["w"]), y_c2, follower["w"], follower["l"])
    rect(cell, "met3", left["bottom"][2] - 0.1, left["bottom"][1], right["bottom"][0] + 0.1, left["bottom"][3])
    vss_plates.append(left["bottom"])
    folded("XRVT", snap(cap_x0 + tail["w"] / 2), snap(y_c2 + 0.6), 0.0)
    folded("XRVF", snap(cap_x1 - follower["w"] / 2), snap(y_c2 + 3.4), 0.0)
    y_gap = snap(y_c2 - 1.0)
    tab = snap(cap_x0 + tail["w"] / 2)
    rect(cell, "met4", tab - 0.3, y_gap - 0.2, tab + 0.3, left["top"][1] + 1.0)
    wiring.line(devices["XCVT"]["nets"][0], tab - 0.3, y_gap, 0.0)
    top_line("XCVF", right, snap(y_c2 + follower["l"] / 2))
    y_c3 = snap(y_c2 + max(tail["l"], follower["l"]) + 2.0)

    # Lay the level shift's bypass over its resistor, its lower plate out through met4 as well
    shift = caps["XCTS"]
    plates = cap_mim(cell, snap(cap_x1 - shift["w"]), y_c3, shift["w"], shift["l"])
    folded("XRTS", snap(cap_x1 - shift["w"] / 2), snap(y_c3 + 0.6), SIZING["shift"])
    top_line("XCTS", plates, snap(y_c3 + shift["l"] / 2))
    y_gt = snap(y_c3 + shift["l"] / 2 + 4.0)
    rect(cell, "met3", plates["bottom"][2] - 0.1, y_gt - 0.35, plates["bottom"][2] + 0.75, y_gt + 0.35)
    via_stack(cell, plates["bottom"][2] + 0.2, y_gt - 0.3, plates["bottom"][2] + 0.6, y_gt + 0.3, "met3", "met4")
    wiring.line(devices["XCTS"]["nets"][1], plates["bottom"][2] + 0.2, y_gt, 0.0)

    # Draw the gate-stack resistors as four sink units in series between dummies, at the sink's pitch
    stack_units = [expect(devices, f"XRG{k}", "res_high_po") for k in range(1, 5)]
    unit = stack_units[0]
    chain = [unit["nets"][0]] + [device["nets"][1] for device in stack_units]
    for device in stack_units:
        if abs(device["w"] - unit["w"]) > 1e-9 or abs(device["l"] - unit["l"]) > 1e-9:
            raise SystemExit("error: the XRG units must share one size")
    if [device["nets"][0] for device in stack_units] != chain[:-1] or chain[-1] != "vss":
        raise SystemExit("error: XRG1 to XRG4 are drawn as one chain from the gate stack to vss")
    pitch = snap(unit["w"] + 0.6)
    unit_l = snap(unit["l"])
    rg_x0 = snap(cap_x0 + 1.0 + unit["w"] / 2)
    rg_rpm = snap(y_c3 + 3.0)
    rg_y = snap(rg_rpm + 2.28 + unit_l / 2)
    strips = [res_high_po(cell, snap(rg_x0 + k * pitch), rg_y, unit["w"], unit_l) for k in range(6)]
    res_implants(cell, rg_x0, snap(rg_x0 + 5 * pitch), rg_rpm, unit_l, unit["w"])
    for k in (0, 5):
        lower, upper = strips[k]
        rect(cell, "met1", lower[0], lower[1], lower[2], upper[3])
    for a, b, end in ((1, 2, 1), (2, 3, 0), (3, 4, 1)):
        head_a, head_b = strips[a][end], strips[b][end]
        rect(cell, "met1", head_a[0], min(head_a[1], head_b[1]), head_b[2], max(head_a[3], head_b[3]))
    head_line(strips[1][0], snap(strips[1][0][1] + 0.6), chain[0], SIZING["gate_stack"])

    # Join the chain's vss end and both dummies to the vss line on the left
    vss_head = strips[4][0]
    y_vss = snap(vss_head[1] + 1.5)
    rect(cell, "met1", vss_head[2], y_vss - 0.3, strips[5][0][0], y_vss + 0.3)
    for head in (vss_head, strips[0][0]):
        sized_stack(cell, middle(head), y_vss, SIZING["gate_stack"], "met1", "met3", width=0.4)
    rect(cell, "met3", 0, y_vss - 0.2, middle(vss_head) + 0.2, y_vss + 0.2)

    # Fold the cascode bias resistor beside them
    folded("XRCN", snap(rg_x0 + 5 * pitch + unit["w"] / 2 + 4.0), snap(y_c3 + 5.4), SIZING["cascode_bias"])

    # Run a vss line down the left edge, holding the vss plates and landing on the bus
    rect(cell, "met3", 0, 0, 0.8, y_vss + 0.2)
    for plate in vss_plates:
        rect(cell, "met3", 0.7, plate[1], plate[0] + 0.1, plate[3])
    sized_stack(cell, 0.4, snap(bus_h / 2), SIZING["gate_stack"], "met1", "met3", width=0.8, least=0.41)

    # Draw the spines
    spines = wiring.spines()

    # Join the p-tap strips at both ends down to the bus
    right_edge = snap(max(n_right + 0.8, singles_right, p_x1 + 0.2) + 0.6)
    bus = rect(cell, "met1", 0, 0, right_edge, bus_h)
    tap_strip(cell, 0, 0, right_edge, bus_h)
    for x_join in (vss_join_x, right_edge - 0.6):
        rect(cell, "met1", x_join, 0, x_join + 0.29, ptaps[-1][3])
    for strip in ptaps:
        rect(cell, "met1", vss_join_x, strip[1], right_edge - 0.31, strip[3])

    # Label the ports
    port(cell, "vss", "met1", (rows_x0, bus[1], rows_x0 + 1.0, bus[3]))
    for net in ("vdd", "ibias", "idc", "vg", "vtail", "vsf"):
        box = spines[net]
        port(cell, net, "met3", (box[0], box[1], box[2], box[1] + 1.0))
    for net in ("vref", "ibt"):
        box = wiring.tracks[net][0]
        port(cell, net, "met2", (box[0], box[1], box[0] + 1.0, box[3]))
    return cell


if __name__ == "__main__":
    write_cell("bias", draw_bias, __file__)
