# ----------------------------------------------------------------------
# rawmul_core.py    Layout of the adder and squarer array
# ----------------------------------------------------------------------

import sys

import klayout.db as db

# ----------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------
# Each row is one series stack, listed from its drain to its supply, and
# is drawn as a serpentine on one diffusion, so that every finger of a
# stack device sits on the same two nodes. Adder fingers are per half.

#   cell       side  gate   stack                                  fingers  width
DEVICES = [
    ("adder",   "p", "A",   ("OUT", "PA", "VDD"),                        2,  8.0),
    ("adder",   "p", "B",   ("OUT", "PB", "VDD"),                        2,  8.0),
    ("adder",   "p", "OUT", ("OUT", "PL", "VDD"),                        3,  8.0),
    ("adder",   "p", "OUT", ("OUT", "PO", "VDD"),                        1,  8.0),
    ("adder",   "n", "A",   ("OUT", "NA", "VSS"),                        2,  2.0),
    ("adder",   "n", "B",   ("OUT", "NB", "VSS"),                        2,  2.0),
    ("adder",   "n", "OUT", ("OUT", "NL", "VSS"),                        4,  2.0),
    ("squarer", "p", "GP",  ("OUT", "PA", "VDDQ"),                      16,  8.0),
    ("squarer", "n", "GN",  ("OUT", "NA1", "NA2", "NA3", "VSSQ"),       16,  4.0),
]

# cells drawn in halves, whose inner nodes are joined across the array
SPLIT = {"adder": True, "squarer": False}

# instances and their nets
INSTANCES = {
    "A1P": ("adder",   {"A": "XN",  "B": "YN",  "OUT": "V1P"}),
    "A1N": ("adder",   {"A": "XP",  "B": "YP",  "OUT": "V1N"}),
    "A2P": ("adder",   {"A": "XN",  "B": "YP",  "OUT": "V2P"}),
    "A2N": ("adder",   {"A": "XP",  "B": "YN",  "OUT": "V2N"}),
    "SA":  ("squarer", {"GP": "V1P", "GN": "V2P", "OUT": "L"}),
    "SB":  ("squarer", {"GP": "V1N", "GN": "V2N", "OUT": "L"}),
    "SC":  ("squarer", {"GP": "V2P", "GN": "V1P", "OUT": "R"}),
    "SD":  ("squarer", {"GP": "V2N", "GN": "V1N", "OUT": "R"}),
}

# The bottom row is the top row turned by 180 degrees about the centre,
# so each adder's halves and each pair of squarer inverters on L or R
# share the array's centroid.
TOP    = ["A1P", "A1N", "SA", "SC", "A2P", "A2N"]
BOTTOM = ["A2N", "A2P", "SD", "SB", "A1N", "A1P"]
LABELLED = ["XP", "XN", "YP", "YN", "L", "R"]

# supply tracks, drawn whole by the top cell at fixed heights
SUPPLIES = ["VDD", "VDDQ", "VSSQ", "VSS"]

# ----------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------

NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1  = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC        = (93, 44), (94, 20), (95, 20)
MET1_LABEL, MET2_LABEL = (68, 5), (69, 5)

GATE    = 0.15    # drawn length
STRIP   = 0.45    # source or drain between gates
PITCH   = STRIP + GATE
ENDCAP  = 0.15
GAP     = 0.30    # diffusion to gate bar
BAR     = 0.37
IMPLANT = 0.125   # nsdm and psdm past diffusion
TRACK   = 0.70    # met2 track pitch
WIRE    = 0.32
LANDING = 0.245   # met1 past a via1 centre
SLOT    = 0.70    # met3 riser pitch; the two rows take alternate slots
RISER   = 0.36
EDGE    = 1.00    # diffusion end to unit edge
DUMMY   = 0.55    # dummy gate contact past the diffusion end
CUT     = 0.17    # licon and mcon
LAND    = 0.33    # li1 and met1 over a line of cuts

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001

# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYOUT.layer(*layer)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(LAYOUT.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def cuts(low, high, space):
    """lower edges of the cuts that fit between low and high, centred"""
    count = max(1, int((high - low + space) / (CUT + space) + 1e-6))
    start = (low + high - count * CUT - (count - 1) * space) / 2
    return [start + k * (CUT + space) for k in range(count)]


def contact_column(cell, x, y1, y2):
    for y in cuts(y1, y2, 0.17):
        box(cell, LICON, x - CUT / 2, y, x + CUT / 2, y + CUT)
    box(cell, LI, x - LAND / 2, y1 - 0.08, x + LAND / 2, y2 + 0.08)
    for y in cuts(y1, y2, 0.19):
        box(cell, MCON, x - CUT / 2, y, x + CUT / 2, y + CUT)


def contact_row(cell, x1, x2, y, metal=True):
    for x in cuts(x1 + 0.08, x2 - 0.08, 0.17):
        box(cell, LICON, x, y - CUT / 2, x + CUT, y + CUT / 2)
    box(cell, LI, x1, y - LAND / 2, x2, y + LAND / 2)
    if metal:
        for x in cuts(x1 + 0.08, x2 - 0.08, 0.19):
            box(cell, MCON, x, y - CUT / 2, x + CUT, y + CUT / 2)
        box(cell, MET1, x1, y - LAND / 2, x2, y + LAND / 2)


def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def track(cell, x1, x2, y, width=WIRE):
    box(cell, MET2, x1, y - width / 2, x2, y + width / 2)


# ----------------------------------------------------------------------
# Stacks
# ----------------------------------------------------------------------


def serpentine(groups):
    """strip nets and gate nets of one diffusion, a dummy at each end"""
    strips, gates = [], []
    for gate, stack, fingers, width in groups:
        path = list(stack)
        if not strips or strips[-1] == path[-1]:
            path.reverse()
        elif strips[-1] != path[0]:
            raise ValueError(f"stack {stack} cannot follow a strip on {strips[-1]}")
        if not strips:
            strips.append(path[0])
        for column in range(fingers):
            strips += path[1:]
            gates += [gate] * (len(path) - 1)
            path.reverse()
    return [strips[0]] + strips + [strips[-1]], [None] + gates + [None]


def diffusion_length(groups):
    return len(serpentine(groups)[1]) * PITCH + STRIP


def draw_diffusion(cell, groups, x0, y0, unit_width, outward, band, gate_band, supply):
    strips, gates = serpentine(groups)
    if strips[-1] != supply:
        print(f"warning: the {supply} row of {cell.name} ends on {strips[-1]}, "
              "so its last dummy is a device on that net", file=sys.stderr)
    width = finger_width(groups)
    length = diffusion_length(groups)
    y1, y2 = y0, y0 + width
    bar_low = y1 - GAP - BAR if outward < 0 else y2 + GAP
    bar_y = bar_low + BAR / 2

    box(cell, DIFF, x0, y1, x0 + length, y2)
    box(cell, PSDM if supply in ("VDD", "VDDQ") else NSDM, 0, y1 - IMPLANT, unit_width, y2 + IMPLANT)
    box(cell, NPC, 0, bar_low, unit_width, bar_low + BAR)

    # source and drain strips
    for index, net in enumerate(strips):
        x = x0 + STRIP / 2 + index * PITCH
        contact_column(cell, x, y1 + 0.12, y2 - 0.12)
        y_track = band[net]
        if outward < 0:
            box(cell, MET1, x - LAND / 2, y1 + 0.04, x + LAND / 2, y_track + LANDING)
        else:
            box(cell, MET1, x - LAND / 2, y_track - LANDING, x + LAND / 2, y2 - 0.04)
        via1(cell, x, y_track)

    # gates, one bar for each run of one gate net
    lefts = [x0 + STRIP + k * PITCH for k in range(len(gates))]
    for x in lefts:
        box(cell, POLY, x, min(y1 - ENDCAP, bar_low), x + GATE, max(y2 + ENDCAP, bar_low + BAR))
    runs, start = [], 1
    for k in range(2, len(gates)):
        if gates[k] != gates[k - 1] or k == len(gates) - 1:
            runs.append((start, k - 1))
            start = k
    for first, last in runs:
        x1, x2 = lefts[first], lefts[last] + GATE
        box(cell, POLY, x1, bar_low, x2, bar_low + BAR)
        contact_row(cell, x1, x2, bar_y)
        x, y_track = (x1 + x2) / 2, gate_band[gates[first]]
        box(cell, MET1, x - 0.16, bar_y, x + 0.16, y_track + outward * LANDING)
        via1(cell, x, y_track)

    # dummy gates, tied round the diffusion ends to the supply track
    for x_gate, x in ((lefts[0], x0 - DUMMY), (lefts[-1], x0 + length + DUMMY)):
        box(cell, POLY, min(x_gate, x - LAND / 2), bar_low,
            max(x_gate + GATE, x + LAND / 2), bar_low + BAR)
        contact_row(cell, x - LAND / 2, x + LAND / 2, bar_y)
        y_track = band[supply]
        box(cell, MET1, x - LAND / 2, bar_y, x + LAND / 2, y_track - outward * LANDING)
        via1(cell, x, y_track)


# ----------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------

CELLS = sorted({row[0] for row in DEVICES})


def side_groups(name, side):
    return [row[2:] for row in DEVICES if row[0] == name and row[1] == side]


def unique(nets):
    return [net for k, net in enumerate(nets) if net not in nets[:k]]


def inner_nets(groups):
    return unique([net for gate, stack, fingers, width in groups for net in stack[1:-1]])


def gate_nets(groups):
    return unique([gate for gate, stack, fingers, width in groups])


def finger_width(groups):
    widths = {width for gate, stack, fingers, width in groups}
    if len(widths) != 1:
        raise ValueError("every stack on one diffusion needs one finger width")
    return widths.pop()


def supply_net(groups):
    supplies = {stack[-1] for gate, stack, fingers, width in groups}
    if len(supplies) != 1:
        raise ValueError("every stack on one diffusion needs one supply")
    return supplies.pop()


def riser_nets(name):
    p_groups, n_groups = side_groups(name, "p"), side_groups(name, "n")
    nets = ["OUT"] + gate_nets(p_groups + n_groups)
    if SPLIT[name]:
        nets += inner_nets(p_groups) + inner_nets(n_groups)
    return nets


def row_frame():
    """heights shared by the units of a row, channel side at y = 0"""
    def most(count):
        return max(count(side_groups(name, "p"), side_groups(name, "n")) for name in CELLS)

    p_gates = most(lambda p, n: len(gate_nets(p)))
    n_gates = most(lambda p, n: len(gate_nets(n)))
    middle = most(lambda p, n: len(SUPPLIES) + 1 + len(inner_nets(p)) + len(inner_nets(n)))
    p_width = most(lambda p, n: finger_width(p))
    n_width = most(lambda p, n: finger_width(n))

    frame = {"band0": [0.6 + TRACK * k for k in range(p_gates)]}
    frame["p_diff"] = frame["band0"][-1] + 0.5 + BAR + GAP
    frame["p_top"] = frame["p_diff"] + p_width
    frame["band1"] = [frame["p_top"] + 1.0 + TRACK * k for k in range(middle)]
    frame["n_diff"] = frame["band1"][-1] + 1.0
    band2 = frame["n_diff"] + n_width + GAP + BAR + 0.5
    frame["band2"] = [band2 + TRACK * k for k in range(n_gates)]
    frame["height"] = frame["band2"][-1] + 0.6
    return frame


def draw_unit(name, frame):
    """adder half or squarer inverter, PMOS on the channel side"""
    p_groups, n_groups = side_groups(name, "p"), side_groups(name, "n")
    p_length, n_length = diffusion_length(p_groups), diffusion_length(n_groups)
    risers = riser_nets(name)
    width = max(max(p_length, n_length) + 2 * EDGE, 2 * SLOT * len(risers))
    width = 2 * SLOT * int(width / (2 * SLOT) + 0.999)
    cell = LAYOUT.create_cell(name)

    # PMOS nets, the output, then NMOS nets, between the supplies
    middle = SUPPLIES[:2] + inner_nets(p_groups) + ["OUT"] + inner_nets(n_groups)
    band = {net: frame["band1"][k] for k, net in enumerate(middle)}
    band.update(zip(SUPPLIES[2:], frame["band1"][-2:]))
    band0 = {net: frame["band0"][k] for k, net in enumerate(gate_nets(p_groups))}
    band2 = {net: frame["band2"][k] for k, net in enumerate(gate_nets(n_groups))}

    draw_diffusion(cell, p_groups, (width - p_length) / 2, frame["p_diff"], width, -1,
                   band, band0, supply_net(p_groups))
    draw_diffusion(cell, n_groups, (width - n_length) / 2, frame["n_diff"], width, +1,
                   band, band2, supply_net(n_groups))

    # local tracks; the top cell draws the supply tracks whole
    for bands in (band0, band, band2):
        for net, y in bands.items():
            if net not in SUPPLIES:
                track(cell, 0.1, width - 0.1, y)

    # The output takes the slot nearest the middle, so that L and R get
    # channel tracks of nearly one length.
    places = [SLOT / 2 + 2 * SLOT * k for k in range(int(width / (2 * SLOT) + 1e-6))]
    places.sort(key=lambda x: (abs(x - width / 2), x))
    slots = {}
    for net, x in zip(risers, places):
        heights = [bands[net] for bands in (band0, band, band2) if net in bands]
        box(cell, MET3, x - RISER / 2, 0, x + RISER / 2, max(heights) + 0.3)
        for y in heights:
            via2(cell, x, y)
        slots[net] = x
    return cell, width, slots


# ----------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------


def global_net(instance, net):
    return INSTANCES[instance][1].get(net, f"{instance}_{net}")


def build(path):
    frame = row_frame()
    units = {name: draw_unit(name, frame) for name in CELLS}
    top = LAYOUT.create_cell("rawmul_core")
    columns = [(upper, lower, units[INSTANCES[upper][0]])
               for upper, lower in zip(TOP, reversed(BOTTOM))]
    half = sum(width for upper, lower, (cell, width, slots) in columns) / 2

    # channel nets, from the risers of both rows
    risers = {}
    x = -half
    for upper, lower, (cell, width, slots) in columns:
        for instance, sign in ((upper, 1), (lower, -1)):
            for net, slot in slots.items():
                risers.setdefault(global_net(instance, net), []).append((sign * (x + slot), sign))
        x += width
    inner = ["XP", "XN", "YP", "YN", "V1P", "V1N", "V2P", "V2N", "L", "R"]
    outer = sorted(net for net in risers if net not in inner)
    order = outer[:len(outer) // 2] + inner + outer[len(outer) // 2:]
    edge = (len(order) * TRACK + 1.2) / 2

    # array, bottom row turned about the centre
    x = -half
    for upper, lower, (cell, width, slots) in columns:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(x, edge))))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R180, db.DVector(-x, -edge))))
        x += width

    # channel tracks
    for k, net in enumerate(order):
        y = -edge + 0.6 + TRACK * (k + 0.5)
        xs = [x for x, sign in risers[net]]
        track(top, min(xs) - 0.3, max(xs) + 0.3, y)
        for x, sign in risers[net]:
            box(top, MET3, x - RISER / 2, y - sign * 0.3, x + RISER / 2, sign * edge)
            via2(top, x, y)
        if net in LABELLED:
            label(top, MET2_LABEL, net, min(xs), y)

    # supply tracks, VSS joined by the ring and the rest at both ends
    ring = half + 3.0
    height = edge + frame["height"] + 1.0
    vdd, vddq = edge + frame["band1"][0], edge + frame["band1"][1]
    vssq, vss = edge + frame["band1"][-2], edge + frame["band1"][-1]
    for sign in (1, -1):
        track(top, -ring - 0.8, ring + 0.8, sign * vss, 0.5)
    for y, offset, width in ((vdd, 0.9, 0.5), (vddq, 1.8, WIRE), (vssq, 2.7, WIRE)):
        for sign in (1, -1):
            track(top, -half - offset - 0.4, half + offset + 0.4, sign * y, width)
        for x in (-half - offset, half + offset):
            box(top, MET3, x - 0.25, -y - 0.3, x + 0.25, y + 0.3)
            via2(top, x, -y)
            via2(top, x, y)

    # n-well and its taps
    well = edge + frame["p_top"] + 1.1
    box(top, NWELL, -half - 2.0, -well, half + 2.0, well)
    box(top, TAP, -half - 1.5, -0.25, half + 1.5, 0.25)
    box(top, NSDM, -half - 1.5 - IMPLANT, -0.25 - IMPLANT, half + 1.5 + IMPLANT, 0.25 + IMPLANT)
    contact_row(top, -half - 1.5, half + 1.5, 0.0)

    # The far edges of the PMOS are more than 15 um from the channel tap
    # (LU.3), so a second tap runs beyond each PMOS row. It is on li1 only,
    # because the drain strips cross it on met1, and is tied at its ends.
    outer_tap = edge + frame["p_top"] + 0.65
    for y in (-outer_tap, outer_tap):
        box(top, TAP, -half - 1.5, y - 0.22, half + 1.5, y + 0.22)
        box(top, NSDM, -half - 1.5 - IMPLANT, y - 0.22 - IMPLANT,
            half + 1.5 + IMPLANT, y + 0.22 + IMPLANT)
        contact_row(top, -half - 1.44, half + 1.44, y, metal=False)
    for x in (-half - 1.2, half + 1.2):
        box(top, MET1, x - LAND / 2, -outer_tap - 0.25, x + LAND / 2, outer_tap + 0.25)
        for y in (-outer_tap, outer_tap):
            box(top, MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    # substrate ring
    corner = (ring + 0.8, height + 0.8)
    sides = ((-corner[0], -corner[1], corner[0], -height), (-corner[0], height, corner[0], corner[1]),
             (-corner[0], -height, -ring, height), (ring, -height, corner[0], height))
    for x1, y1, x2, y2 in sides:
        box(top, TAP, x1, y1, x2, y2)
        box(top, PSDM, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        if x2 - x1 > y2 - y1:
            contact_row(top, x1, x2, (y1 + y2) / 2)
        else:
            x = (x1 + x2) / 2
            contact_column(top, x, y1 + 0.1, y2 - 0.1)
            box(top, LI, x - 0.3, -corner[1], x + 0.3, corner[1])
            box(top, MET1, x - 0.4, -corner[1], x + 0.4, corner[1])
    for y in (-vss, vss):
        for x in (-ring - 0.6, -ring - 0.2, ring + 0.2, ring + 0.6):
            via1(top, x, y)

    # port labels
    label(top, MET2_LABEL, "VDD", -half - 1.0, vdd)
    label(top, MET2_LABEL, "VDDQ", -half - 1.0, vddq)
    label(top, MET2_LABEL, "VSSQ", -half - 1.0, vssq)
    label(top, MET1_LABEL, "VSS", -ring - 0.4, 0.0)
    label(top, MET1_LABEL, "NW", -half - 1.0, 0.0)

    LAYOUT.write(path)
    bbox = top.dbbox()
    print(f"{path}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rawmul_core.gds")
