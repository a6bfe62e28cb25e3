# biquad6b drawn from SKY130 layers into build/layout/biquad6b.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pmos_biquad  # noqa: E402
from sky130 import HEAD, SD, Bus, box, connect, implants, label, mos_row, resistor, spread, via  # noqa: E402

# MIM array: 118 active units on 12 columns in a ring of dummies
# C1 units are 11.41 long and C2 units 32.14, so the rows come in two heights. The floating
# C2 is 11.7 of those units, which cannot be drawn whole, so it takes twelve equal units of
# 31.34 in the C2 rows. The row order reads the same from both ends, so every group mirrors
# through the array centre.
UNIT, PITCH_X, ROW_GAP = 12.5, 14.5, 4.5
LENGTHS = {"c1": 11.41, "c2": 32.14, "float": 31.34}
COLUMNS = 14
ROW_KINDS = ["c1", "c1", "c2", "c2", "c1", "c2", "c2", "c1", "c2", "c2", "c1", "c1"]
ROWS = len(ROW_KINDS)
TRACKS = ["xp", "outp", "vdd", "outn", "xn"]
BOTTOMS = ["vdd"] + [f"c{c}{s}{b}" for c in "12" for s in "pn" for b in range(4)]
GROUPS = {  # (top net, bottom net, units) per side, p then n
    "c1": [
        [("xp", "vdd", 8), ("xn", "vdd", 8)],
        [("xp", "c1p1", 2), ("xn", "c1n1", 2)],
        [("xp", "c1p2", 4), ("xn", "c1n2", 4)],
        [("xp", "c1p3", 8), ("xn", "c1n3", 8)],
    ],
    "c2": [
        [("outp", "outn", 6), ("outp", "outn", 6)],
        [("outp", "c2p0", 2), ("outn", "c2n0", 2)],
        [("outp", "c2p1", 4), ("outn", "c2n1", 4)],
        [("outp", "c2p2", 8), ("outn", "c2n2", 8)],
        [("outp", "c2p3", 16), ("outn", "c2n3", 16)],
    ],
}
ROW_Y = [sum(LENGTHS[kind] + ROW_GAP for kind in ROW_KINDS[:row]) for row in range(ROWS)]


def unit_length(row, nets):
    return LENGTHS["float"] if nets[1] == "outn" else LENGTHS[ROW_KINDS[row]]


def assign_units():
    """Common centroid: each group takes units in pairs mirrored through the array centre, the
    p side one pair and the n side the same pair reflected left to right, spread over the
    distance from the centre in proportion to the group's size, C1 in its rows and C2 in its own."""
    last_column, last_row = COLUMNS - 1, ROWS - 1
    centre_x = (last_column * PITCH_X + UNIT) / 2
    centre_y = (ROW_Y[-1] + LENGTHS[ROW_KINDS[-1]]) / 2

    def pair(column, row):
        return [(column, row), (last_column - column, last_row - row)]

    units = {}
    for kind, groups in GROUPS.items():
        quads = []
        for row in range(1, ROWS // 2):
            if ROW_KINDS[row] != kind:
                continue
            for column in range(1, (last_column + 1) // 2):
                middle_y = ROW_Y[row] + LENGTHS[kind] / 2
                distance = (column * PITCH_X + UNIT / 2 - centre_x) ** 2 + (middle_y - centre_y) ** 2
                quads.append((distance, pair(column, row), pair(last_column - column, row)))
        quads.sort()
        if kind == "c1":
            # the one-unit LSB on the two places next to the centre, its other pair left as dummies
            _, p_pair, n_pair = quads.pop(0)
            units[p_pair[0]] = ("xp", "c1p0")
            units[n_pair[0]] = ("xn", "c1n0")
        spread(units, quads, groups, [group[0][2] // 2 for group in groups])
    return units


def draw_array(top_buses, bottom_buses):
    units = assign_units()
    array_top = ROW_Y[-1] + LENGTHS[ROW_KINDS[-1]]
    for column in range(COLUMNS):
        x = column * PITCH_X
        dummy_column = column in (0, COLUMNS - 1)
        nets = [(units.get((column, row), ("vdd", "vdd")), row) for row in range(ROWS)]
        for (top_net, bottom_net), row in nets:
            y = ROW_Y[row]
            length = unit_length(row, (top_net, bottom_net))
            box("capm", x, y, x + UNIT, y + length)
            box("met3", x - 0.2, y - 2.6, x + UNIT + 0.2, y + length + 0.2)
            track = x + 1.25 + 2.5 * TRACKS.index(top_net)
            for k in range(6):
                cy = y + length / 2 - 1.0 + 0.4 * k
                box("via3", track - 0.1, cy - 0.1, track + 0.1, cy + 0.1)
            if bottom_net == "outn":
                # floating C2: its bottom plate goes straight up to the column's outn track
                track = x + 1.25 + 2.5 * TRACKS.index("outn")
                for cy in (y - 2.1, y - 1.7):
                    box("via3", track - 0.1, cy - 0.1, track + 0.1, cy + 0.1)
                continue
            slot = x + 0.55 + 0.7 * BOTTOMS.index(bottom_net)
            for cy in (y - 2.1, y - 1.7):
                box("via2", slot - 0.1, cy - 0.1, slot + 0.1, cy + 0.1)
        # top-plate tracks run over the whole column so that every unit sees the same metal
        for net in (["vdd"] if dummy_column else TRACKS):
            track = x + 1.25 + 2.5 * TRACKS.index(net)
            bus = top_buses[net]
            box("met4", track - 0.3, bus.y, track + 0.3, array_top - 0.3)
            via("via4", track, bus.y)
            bus.reach(track)
        placed = [(bottom, row) for (_, bottom), row in nets if bottom != "outn"]
        for net in sorted({bottom for bottom, _ in placed}, key=BOTTOMS.index):
            slot = x + 0.55 + 0.7 * BOTTOMS.index(net)
            highest = ROW_Y[max(row for bottom, row in placed if bottom == net)]
            bus = bottom_buses[net]
            box("met2", slot - 0.17, bus.y - 0.2, slot + 0.17, highest - 1.4)
            via("via2", slot, bus.y)
            bus.reach(slot)


# res_high_po degeneration segments, w = 2.85 l = 16
DEGENERATION_L, DEGENERATION_PITCH = 16.0, 4.0

# x-source copy units by source node, the reference and the copy around the cascode bias unit
UNITS = ["sq1", "sb", "sc1"]

# input and feedback fingers left of the replica, each one unit; the right half mirrors it with
# p and n exchanged. Seven input units a side cannot sit symmetrically in two halves, so this
# order was searched for the smallest centroid error (1.6 um over a 120 um row).
PAIR_SIDES = "ppnnppnnnnppnnp"
PAIR_DEVICES = "121212212121212"


def pair_island(sides, devices):
    """Fingers in pairs round a shared drain, vdd between pairs; the odd last finger ends the
    island on its drain, with a dummy tied to it."""
    sd_nets, gate_nets = ["vdd", "vdd"], ["tie"]
    gates = {"1": "in", "2": "out"}
    for k, (side, device) in enumerate(zip(sides, devices)):
        drain = "x" + side
        gate_nets.append(gates[device] + side)
        sd_nets.append(drain if k % 2 == 0 else "vdd")
    if len(sides) % 2:
        gate_nets.append("tie")
        sd_nets.append(sd_nets[-1])
    return sd_nets, gate_nets


def mirrored(island):
    swap = {"xp": "xn", "xn": "xp", "inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp"}
    sd_nets, gate_nets = island
    return [swap.get(net, net) for net in sd_nets[::-1]], [swap.get(net, net) for net in gate_nets[::-1]]


def main():
    section = pmos_biquad.Section("biquad6b")
    # MIM array and its buses: top plates on met5 (band A), bottom plates on met3 (band B)
    bottom_buses = {net: Bus("met3", -22.5 - 1.2 * k, 0.6) for k, net in enumerate(BOTTOMS)}
    draw_array(section.top_buses, bottom_buses)

    # top-plate nets come down on met4 in the gaps between array columns
    line_x = {net: PITCH_X * column - 1.0 for net, column in
              zip(["xp", "xn", "outp", "outn", "vdd"], [9, 10, 11, 12, 13])}

    # PMOS block in one n-well and one n+ ring: trim switches above the M1/M2 row
    # C1 switches have 2.41 um fingers and C2 switches 5.92 um fingers, one finger a unit.
    trim_y = section.ring_top - 12.0
    switch_x = section.trim_switches(trim_y, [("1", 2.41), ("2", 5.92)], bottom_buses, doubled="2", space=0.4)

    # M1/M2 row: p and n pairs share one centroid, the replica sits in the middle
    # cm between inp and inn, so what it picks up from them is common mode
    pair_y = section.pair_buses(trim_y, ["vdd", "xp", "xn", "nx"])
    left = pair_island(PAIR_SIDES, PAIR_DEVICES)
    # replica: the two copy units on nx, then the diode, a dummy at each end
    replica = (["vdd", "vdd", "nx", "vdd", "cm", "cm"], ["tie", "cm", "cm", "cm", "tie"])
    islands = [left, replica, mirrored(left)]
    for terminal in mos_row(8.0, pair_y, 6.0, 3.0, islands, "p"):
        connect(terminal, section.pair_bus(terminal))
    section.pmos_ring(max(8.0 + sum(len(sd) * SD + len(gates) * 3.0 + 0.6 for sd, gates in islands) - 0.6, switch_x) + 1.5)

    # NMOS row: follower sinks at the ends, dummies, the x sinks around their diode
    kinds = {"p": (["sp", "xp", "sp"], ["nx", "nx"]), "n": (["sn", "xn", "sn"], ["nx", "nx"]),
             "q": (["xp", "sp"], ["nx"]), "m": (["sn", "xn"], ["nx"]),
             "d": (["sr", "nx", "sr"], ["nx", "nx"]), "x": (["vss", "vss"], ["tie"]),
             "P": (["vss", "outp"] * 5 + ["vss"], ["nbias"] * 10),
             "N": (["vss", "outn"] * 5 + ["vss"], ["nbias"] * 10)}
    section.sink_row([kinds[key] for key in "PxmpnpnpnpdnpnpnpnqxN"], UNITS)

    # degeneration segments: dummies at the ends, the diode string around the source pairs
    names = ["x"] + ["d"] * 7 + ["p", "n", "d", "n", "p"] + ["d"] * 7 + ["x"]
    res_x = 18.0
    res_y = section.sink_y - 8.0 - (DEGENERATION_L + 2 * HEAD)
    heads = [resistor(res_x + DEGENERATION_PITCH * k, res_y, 2.85, DEGENERATION_L) for k in range(len(names))]
    implants(res_x, res_y, res_x + DEGENERATION_PITCH * (len(names) - 1) + 2.85, res_y + DEGENERATION_L + 2 * HEAD)
    section.ground_bus(res_y)
    lift, to_ground, sources = section.lift, section.to_ground, section.sources

    def link(first, second, end, offset):
        """Second-metal link between two segment heads at the same end."""
        (ax, ay), (bx, _) = heads[first][end], heads[second][end]
        y = ay + offset
        via("via1", ax, y)
        via("via1", bx, y)
        box("met2", ax, y - 0.2, bx, y + 0.2)

    # each source pair: the outer segment's top to its sink, the bottoms linked, the inner top to vss
    for x_index in (0, len(names) - 1):
        lift(heads[x_index][1], sources["vss"])
        to_ground(heads[x_index][0])
    for net, offset in (("p", -0.65), ("n", 0.0)):
        outer, inner = (k for k, name in enumerate(names) if name == net)
        outer, inner = (outer, inner) if net == "p" else (inner, outer)
        lift(heads[outer][1], sources["s" + net])
        lift(heads[inner][1], sources["vss"])
        link(outer, inner, 0, offset)
    string = [k for k, name in enumerate(names) if name == "d"]
    lift(heads[string[0]][1], sources["sr"])
    to_ground(heads[string[-1]][0])
    for k in range(len(string) - 1):
        end = 0 if k % 2 == 0 else 1
        # the links across the source pairs take their own tracks
        offset = 0.65 if string[k + 1] - string[k] > 1 and end == 0 else -0.5 * end
        link(string[k], string[k + 1], end, offset)
    section.copy_resistors(res_x + DEGENERATION_PITCH * (len(names) - 1) + 2.85 + 4.0)

    # copy NMOS: tail and cascode, two fingers each, then the reference finger; the end dummies
    # sit on vss and on pq
    section.copy_devices([(["vss", "vss", "tq", "cm", "tq", "vss", "pq", "pq"], ["tie", "nbias", "pb", "pb", "nbias", "nbias", "tie"]),
                          (["rb", "pb"], ["pb"])])
    section.nmos_ring()
    # cm rises on third metal, so it must miss the x-source strings' lifts below the copy
    cm_x = section.copy_right + 2.3
    while any(abs(cm_x - x) < 1.0 for x in section.lifted + [section.copy_left + 1.5]):
        cm_x += 0.5
    section.copy_wiring(cm_x)

    # followers right of the PMOS block, two fingers of 3 um (w=6)
    section.outputs(line_x, max(line_x["vdd"], section.ring_right) + 6.0, 3.0, bottom_buses)

    # ports, and the inner nets that the whole-filter benches probe
    section.ports(pins=("outp", "outn", "vdd", "xp", "xn"))
    label("cm", "met2", min(section.gate_buses["cm"].xs), section.gate_buses["cm"].y)
    section.finish()


main()
