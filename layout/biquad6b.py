# biquad6b drawn from SKY130 layers into build/layout/biquad6b.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import (HEAD, SD, Bus, box, begin, connect, finish, guard_ring, implants, label, mos_row, resistor, stack, via, drop_to_bus, follower)  # noqa: E402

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
        wanted = [group[0][2] // 2 for group in groups]
        given = [0] * len(groups)
        total = sum(wanted)
        for step, (_, p_pair, n_pair) in enumerate(quads[:total]):
            choice = max(range(len(groups)), key=lambda g: (wanted[g] * (step + 1) / total - given[g], -g))
            given[choice] += 1
            for side, positions in enumerate((p_pair, n_pair)):
                top_net, bottom_net, _ = groups[choice][side]
                for unit in positions:
                    units[unit] = (top_net, bottom_net)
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


# res_high_po segments: degeneration w = 2.85 l = 16, x-source copies w = 1.41 (l = 129 in six),
# level shift w = 0.5 (l = 92 in four)
DEGENERATION_L, DEGENERATION_PITCH = 16.0, 4.0
SOURCE_W, SOURCE_L, SOURCE_SEGMENTS, SOURCE_PITCH = 1.41, 21.5, 6, 2.2
SHIFT_W, SHIFT_L, SHIFT_SEGMENTS, SHIFT_PITCH = 0.5, 23.0, 4, 1.2

# x-source copy units by source node, the reference and the copy around the cascode bias unit
UNITS = ["sq1", "sb", "sc1"]
DRAINS = {"q": "pq", "c": "cm", "b": "pb"}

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
    begin("biquad6b")
    # MIM array and its buses: top plates on met5 (band A), bottom plates on met3 (band B)
    top_buses = {net: Bus("met5", -5.0 - 3.6 * k, 2.0) for k, net in enumerate(["xp", "xn", "outp", "outn", "vdd"])}
    bottom_buses = {net: Bus("met3", -22.5 - 1.2 * k, 0.6) for k, net in enumerate(BOTTOMS)}
    draw_array(top_buses, bottom_buses)

    # top-plate nets come down on met4 in the gaps between array columns
    line_x = {net: PITCH_X * column - 1.0 for net, column in
              zip(["xp", "xn", "outp", "outn", "vdd"], [9, 10, 11, 12, 13])}

    # PMOS block in one n-well and one n+ ring: trim switches above the M1/M2 row
    # C1 switches have 2.41 um fingers and C2 switches 5.92 um fingers, one finger a unit.
    ring_top = -45.0
    trim_y = ring_top - 12.0
    trim_buses = {f"trim{b}": Bus("met2", ring_top - 1.5 - 1.0 * b, 0.5) for b in range(4)}
    trim_vdd = Bus("met2", trim_y - 2.2, 0.5)
    segments = {}
    switch_x = 8.0
    for c, finger in (("1", 2.41), ("2", 5.92)):
        islands = []
        for side in "pn":
            for b in (range(4) if side == "p" else range(3, -1, -1)):
                fingers = (2 ** b) * (1 if c == "1" else 2)
                net = f"c{c}{side}{b}"
                islands.append(([("vdd" if k % 2 == 0 else net) for k in range(fingers + 1)], [f"trim{b}"] * fingers))
                segments[net] = Bus("met2", trim_y - 1.0, 0.5)
        for terminal in mos_row(switch_x, trim_y, finger, 0.15, islands, "p", gap=0.8):
            kind, x, net = terminal[:3]
            connect(terminal, trim_buses[net] if kind == "gate" else trim_vdd if net == "vdd" else segments[net])
        switch_x += sum(len(sd) * SD + len(gates) * 0.15 + 0.8 for sd, gates in islands) + 0.4
    for net, segment in segments.items():
        drop_to_bus(segment, bottom_buses[net])

    # M1/M2 row: p and n pairs share one centroid, the replica sits in the middle
    # cm between inp and inn, so what it picks up from them is common mode
    gate_buses = {net: Bus("met2", trim_y - 3.4 - 1.0 * k, 0.5) for k, net in
                  enumerate(["inp", "cm", "inn", "outp", "outn"])}
    pair_y = trim_y - 15.0
    left = pair_island(PAIR_SIDES, PAIR_DEVICES)
    # replica: the two copy units on nx, then the diode, a dummy at each end
    replica = (["vdd", "vdd", "nx", "vdd", "cm", "cm"], ["tie", "cm", "cm", "cm", "tie"])
    islands = [left, replica, mirrored(left)]
    ring_bottom = pair_y - 1.5
    upper = {net: Bus("met2", ring_bottom - 1.5 - 1.0 * k, 0.5) for k, net in enumerate(["vdd", "xp", "xn", "nx"])}
    for terminal in mos_row(8.0, pair_y, 6.0, 3.0, islands, "p"):
        connect(terminal, (gate_buses if terminal[0] == "gate" or terminal[2] == "cm" else upper)[terminal[2]])
    ring_right = max(8.0 + sum(len(sd) * SD + len(gates) * 3.0 + 0.6 for sd, gates in islands) - 0.6, switch_x) + 1.5
    guard_ring(6.0, ring_bottom, ring_right, ring_top, "n")
    box("nwell", 5.8, ring_bottom - 0.2, ring_right + 0.2, ring_top + 0.2)
    trim_vdd.reach(6.25, ring_right - 0.25)
    via("via1", 6.25, trim_vdd.y)
    via("via1", ring_right - 0.25, trim_vdd.y)

    # NMOS row: follower sinks at the ends, dummies, the x sinks around their diode
    lower = {net: Bus("met2", ring_bottom - 6.0 - 1.0 * k, 0.5) for k, net in
             enumerate(["xp", "xn", "nx", "outp", "outn", "nbias"])}
    nring_top = ring_bottom - 12.5
    sink_y = nring_top - 6.5
    sources = {net: Bus("met2", sink_y - 2.0 - 1.0 * k, 0.5) for k, net in enumerate(["sp", "sn", "sr", "vss"])}
    kinds = {"p": (["sp", "xp", "sp"], ["nx", "nx"]), "n": (["sn", "xn", "sn"], ["nx", "nx"]),
             "q": (["xp", "sp"], ["nx"]), "m": (["sn", "xn"], ["nx"]),
             "d": (["sr", "nx", "sr"], ["nx", "nx"]), "x": (["vss", "vss"], ["tie"]),
             "P": (["vss", "outp"] * 5 + ["vss"], ["nbias"] * 10),
             "N": (["vss", "outn"] * 5 + ["vss"], ["nbias"] * 10)}
    islands = [kinds[key] for key in "PxmpnpnpnpdnpnpnpnqxN"]
    for terminal in mos_row(16.0, sink_y, 4.0, 1.0, islands, "n"):
        connect(terminal, lower.get(terminal[2]) or sources[terminal[2]])
    row_end = 16.0 + sum(len(sd) * SD + len(gates) * 1.0 + 0.6 for sd, gates in islands) - 0.6

    # x-source copy buses, between the sources bus and the resistor heads
    copy = {net: Bus("met2", sink_y - 6.0 - 1.0 * k, 0.5) for k, net in
            enumerate(["vdd"] + UNITS + ["pq", "cm", "pb", "nbias", "rb"])}
    heads_top = copy["rb"].y - 1.5

    # degeneration segments: dummies at the ends, the diode string around the source pairs
    names = ["x"] + ["d"] * 7 + ["p", "n", "d", "n", "p"] + ["d"] * 7 + ["x"]
    res_x = 18.0
    res_y = sink_y - 8.0 - (DEGENERATION_L + 2 * HEAD)
    heads = [resistor(res_x + DEGENERATION_PITCH * k, res_y, 2.85, DEGENERATION_L) for k in range(len(names))]
    implants(res_x, res_y, res_x + DEGENERATION_PITCH * (len(names) - 1) + 2.85, res_y + DEGENERATION_L + 2 * HEAD)
    bottom_vss = Bus("met2", min(res_y, heads_top - SOURCE_L - 2 * HEAD) - 2.0, 0.5)

    lifted = []

    def lift(head, bus):
        """Resistor head up to a bus on third metal, clear of the first-metal straps coming down."""
        x, y = head
        lifted.append(x)
        stack(x, y + 0.5, "met1", "met3")
        box("met3", x - 0.25, y + 0.5, x + 0.25, bus.y)
        via("via2", x, bus.y)
        bus.reach(x)

    def to_ground(head):
        x, y = head
        box("met1", x - 0.5, y, x + 0.5, bottom_vss.y)
        via("via1", x, bottom_vss.y)
        bottom_vss.reach(x)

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

    def folded(x, width, length, count, pitch):
        """Segments in series, linked in li at alternate ends; both ends of the string are top heads."""
        heads = [resistor(x + pitch * k, heads_top - length - 2 * HEAD, width, length) for k in range(count)]
        for k in range(count - 1):
            (ax, ay), (bx, _) = heads[k][k % 2], heads[k + 1][k % 2]
            box("li", ax, ay - 1.0, bx, ay + 1.0)
        return heads[0][1], heads[-1][1]

    # x-source resistors in the order of their PMOS units, a dummy segment at each end
    source_x = res_x + DEGENERATION_PITCH * (len(names) - 1) + 2.85 + 4.0
    string_pitch = SOURCE_SEGMENTS * SOURCE_PITCH
    for k, net in enumerate(UNITS):
        supply, device = folded(source_x + SOURCE_PITCH + k * string_pitch, SOURCE_W, SOURCE_L, SOURCE_SEGMENTS, SOURCE_PITCH)
        lift(supply, copy["vdd"])
        lift(device, copy[net])
    for x in (source_x, source_x + SOURCE_PITCH + len(UNITS) * string_pitch):
        bottom, top_head = resistor(x, heads_top - SOURCE_L - 2 * HEAD, SOURCE_W, SOURCE_L)
        # dummy: both heads to vss, the top one by a strip over the body
        box("met1", bottom[0] - 0.3, bottom[1], top_head[0] + 0.3, top_head[1])
        to_ground(bottom)
    shift_x = source_x + (len(UNITS) * SOURCE_SEGMENTS + 1) * SOURCE_PITCH + SOURCE_W + 2.0
    level, ground = folded(shift_x, SHIFT_W, SHIFT_L, SHIFT_SEGMENTS, SHIFT_PITCH)
    lift(level, copy["rb"])
    shift_right = shift_x + SHIFT_PITCH * (SHIFT_SEGMENTS - 1) + SHIFT_W
    implants(source_x, heads_top - max(SOURCE_L, SHIFT_L) - 2 * HEAD, shift_right, heads_top)

    # x-source copy right of the sink row: the PMOS units in an n-well of their own, then the NMOS
    # units, all over the copy buses
    copy_left = row_end + 2.5
    device_x = copy_left + 2.1
    pmos_top = nring_top - 1.2
    pmos_vdd = Bus("met2", pmos_top - 1.5, 0.5)
    dummy = (["vdd", "vdd"], ["tie"])
    pmos = [dummy] + [([net, DRAINS[net[1]], net], ["pq", "pq"]) for net in UNITS] + [dummy]
    for terminal in mos_row(device_x, pmos_top - 8.5, 6.0, 1.0, pmos, "p", flip=True):
        connect(terminal, pmos_vdd if terminal[2] == "vdd" else copy[terminal[2]])
    copy_right = device_x + sum(len(sd) * SD + len(gates) * 1.0 + 0.6 for sd, gates in pmos) - 0.6 + 2.1
    guard_ring(copy_left, pmos_top - 10.5, copy_right, pmos_top, "n")
    box("nwell", copy_left - 0.2, pmos_top - 10.7, copy_right + 0.2, pmos_top + 0.2)
    pmos_vdd.reach(copy_left + 0.25, copy_right - 0.25)
    via("via1", copy_left + 0.25, pmos_vdd.y)
    via("via1", copy_right - 0.25, pmos_vdd.y)

    # tail and cascode, two fingers each, then the reference finger; the end dummies sit on vss
    # and on pq
    nmos = [(["vss", "vss", "tq", "cm", "tq", "vss", "pq", "pq"], ["tie", "nbias", "pb", "pb", "nbias", "nbias", "tie"]),
            (["rb", "pb"], ["pb"])]
    nmos_x, nmos_y = copy_right + 3.5, nring_top - 8.0
    tail = {"vss": Bus("met2", nmos_y + 6.0, 0.5), "tq": Bus("met2", nmos_y + 5.0, 0.5)}
    for terminal in mos_row(nmos_x, nmos_y, 4.0, 1.0, nmos, "n", flip=True):
        connect(terminal, tail.get(terminal[2]) or copy[terminal[2]])
    nmos_right = nmos_x + sum(len(sd) * SD + len(gates) * 1.0 + 0.6 for sd, gates in nmos) - 0.6

    nring_left, nring_right = 13.0, max(row_end, shift_right, nmos_right) + 2.5
    nring_bottom = bottom_vss.y - 2.0
    guard_ring(nring_left, nring_bottom, nring_right, nring_top, "p")
    sources["vss"].reach(nring_left + 0.25)
    via("via1", nring_left + 0.25, sources["vss"].y)
    bottom_vss.reach(nring_left + 0.25, nring_right - 0.25)
    via("via1", nring_left + 0.25, bottom_vss.y)
    for bus in (bottom_vss, tail["vss"]):
        bus.reach(nring_right - 0.25)
        via("via1", nring_right - 0.25, bus.y)
    # level shift's ground end to the ring beside it
    box("met1", ground[0] - 0.25, ground[1] - 0.3, nring_right, ground[1] + 0.3)

    # vdd, nbias and cm of the copy
    vdd_x = copy_left + 1.5
    box("met3", vdd_x - 0.25, copy["vdd"].y, vdd_x + 0.25, upper["vdd"].y)
    for bus in (upper["vdd"], pmos_vdd, copy["vdd"]):
        via("via2", vdd_x, bus.y)
        bus.reach(vdd_x)
    nbias_x = copy_right + 1.2
    for bus in (lower["nbias"], copy["nbias"]):
        via("via1", nbias_x, bus.y)
        bus.reach(nbias_x)
    box("met1", nbias_x - 0.2, copy["nbias"].y, nbias_x + 0.2, lower["nbias"].y)
    # cm rises on third metal, so it must miss the x-source strings' lifts below the copy
    cm_x = copy_right + 2.3
    while any(abs(cm_x - x) < 1.0 for x in lifted + [vdd_x]):
        cm_x += 0.5
    box("met3", cm_x - 0.25, copy["cm"].y, cm_x + 0.25, gate_buses["cm"].y)
    for bus in (gate_buses["cm"], copy["cm"]):
        via("via2", cm_x, bus.y)
        bus.reach(cm_x)

    # nx: the PMOS replica and the NMOS diode meet on the left
    for bus in (upper["nx"], lower["nx"]):
        bus.reach(3.0)
        via("via2", 3.0, bus.y)
    box("met3", 2.75, lower["nx"].y, 3.25, upper["nx"].y)

    # followers, each in its own p-well inside deep n-well, right of the PMOS block
    followers = []
    for k, (gate, out) in enumerate([("xp", "outp"), ("xn", "outn")]):
        x0, y0 = max(line_x["vdd"], ring_right) + 6.0, ring_top + 0.5 - 21.5 * k
        # two fingers of 3 um (w=6)
        followers.append(follower(x0, y0, gate, out, finger=3.0))

    # top-plate lines down to every bus they feed
    drops = {"xp": [upper["xp"], lower["xp"], followers[0]["xp"]],
             "xn": [upper["xn"], lower["xn"], followers[1]["xn"]],
             "outp": [gate_buses["outp"], lower["outp"], followers[0]["outp"]],
             "outn": [gate_buses["outn"], lower["outn"], followers[1]["outn"]],
             "vdd": [trim_vdd, upper["vdd"], followers[0]["vdd"], followers[1]["vdd"]]}
    for net, x in line_x.items():
        box("met4", x - 0.6, min(bus.y for bus in drops[net]) - 0.3, x + 0.6, top_buses[net].y)
        via("via4", x, top_buses[net].y)
        top_buses[net].reach(x)
        for bus in drops[net]:
            stack(x, bus.y, "met2", "met4")
            bus.reach(x)
    via("via3", line_x["vdd"], bottom_buses["vdd"].y)
    bottom_buses["vdd"].reach(line_x["vdd"])

    # ports, and the inner nets that the whole-filter benches probe
    for net, bus in list(trim_buses.items()) + [("inp", gate_buses["inp"]), ("inn", gate_buses["inn"]),
                                                ("nbias", lower["nbias"]), ("vss", sources["vss"])]:
        label(net, "met2", min(bus.xs), bus.y)
    label("cm", "met2", min(gate_buses["cm"].xs), gate_buses["cm"].y)
    for net in ("outp", "outn", "vdd", "xp", "xn"):
        label(net, "met4", line_x[net], top_buses[net].y - 3.0)

    finish("biquad6b")


main()
