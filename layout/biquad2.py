# biquad2 drawn from SKY130 layers into build/layout/biquad2.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import (HEAD, SD, Bus, box, begin, connect, finish, guard_ring, implants, label, mos_row, resistor, stack, via, drop_to_bus, follower)  # noqa: E402

# MIM array: 158 active units on 18 x 9 places in a ring of dummies
UNIT, PITCH_X, PITCH_Y = 12.5, 14.5, 17.0
COLUMNS, ROWS = 20, 11
TRACKS = ["xp", "outp", "vdd", "outn", "xn"]
BOTTOMS = ["vdd"] + [f"c{c}{s}{b}" for c in "12" for s in "pn" for b in range(4)]
GROUPS = [  # (top net, bottom net, units) per side, p then n
    [("xp", "vdd", 8), ("xn", "vdd", 8)],
    [("xp", "c1p1", 2), ("xn", "c1n1", 2)],
    [("xp", "c1p2", 4), ("xn", "c1n2", 4)],
    [("xp", "c1p3", 8), ("xn", "c1n3", 8)],
    [("outp", "vdd", 26), ("outn", "vdd", 26)],
    [("outp", "c2p0", 2), ("outn", "c2n0", 2)],
    [("outp", "c2p1", 4), ("outn", "c2n1", 4)],
    [("outp", "c2p2", 8), ("outn", "c2n2", 8)],
    [("outp", "c2p3", 16), ("outn", "c2n3", 16)],
]


def assign_units():
    """Common centroid: each group takes units in pairs mirrored through the array centre, the
    p side one pair and the n side the same pair reflected left to right, spread over the
    distance from the centre in proportion to the group's size."""
    last_column, last_row = COLUMNS - 1, ROWS - 1
    middle = last_row // 2

    def pair(column, row):
        return [(column, row), (last_column - column, last_row - row)]

    quads = []
    for row in range(1, middle):
        for column in range(1, last_column):
            distance = ((column - last_column / 2) * PITCH_X) ** 2 + ((row - last_row / 2) * PITCH_Y) ** 2
            if column < last_column / 2:
                quads.append((distance, pair(column, row), pair(last_column - column, row)))
    # the middle row mirrors onto itself: the two units next to the centre take the one-unit LSB
    # of C1, the rest go to the largest group with p and n alternating ABBA outwards
    row_pairs = [pair(column, middle) for column in range(last_column // 2, 0, -1)]
    units = {}
    for unit in row_pairs[0]:
        units[unit] = ("xp", "c1p0") if unit[0] < last_column / 2 else ("xn", "c1n0")
    largest = max(range(len(GROUPS)), key=lambda g: GROUPS[g][0][2])
    for k, positions in enumerate(row_pairs[1:]):
        top_net, bottom_net, _ = GROUPS[largest][0 if k % 4 in (0, 3) else 1]
        for unit in positions:
            units[unit] = (top_net, bottom_net)
    quads.sort()
    wanted = [group[0][2] // 2 for group in GROUPS]
    wanted[largest] -= (len(row_pairs) - 1) // 2
    given = [0] * len(GROUPS)
    total = sum(wanted)
    # places past the last wanted unit, farthest from the centre, stay dummies
    for step, (_, p_pair, n_pair) in enumerate(quads[:total]):
        choice = max(range(len(GROUPS)), key=lambda g: (wanted[g] * (step + 1) / total - given[g], -g))
        given[choice] += 1
        for side, positions in enumerate((p_pair, n_pair)):
            top_net, bottom_net, _ = GROUPS[choice][side]
            for unit in positions:
                units[unit] = (top_net, bottom_net)
    return units


def draw_array(top_buses, bottom_buses):
    units = assign_units()
    for column in range(COLUMNS):
        x = column * PITCH_X
        dummy_column = column in (0, COLUMNS - 1)
        nets = [(units.get((column, row), ("vdd", "vdd")), row) for row in range(ROWS)]
        for (top_net, bottom_net), row in nets:
            y = row * PITCH_Y
            box("capm", x, y, x + UNIT, y + UNIT)
            box("met3", x - 0.2, y - 2.6, x + UNIT + 0.2, y + UNIT + 0.2)
            track = x + 1.25 + 2.5 * TRACKS.index(top_net)
            for k in range(6):
                cy = y + UNIT / 2 - 1.0 + 0.4 * k
                box("via3", track - 0.1, cy - 0.1, track + 0.1, cy + 0.1)
            slot = x + 0.55 + 0.7 * BOTTOMS.index(bottom_net)
            for cy in (y - 2.1, y - 1.7):
                box("via2", slot - 0.1, cy - 0.1, slot + 0.1, cy + 0.1)
        # top-plate tracks run over the whole column so that every unit sees the same metal
        for net in (["vdd"] if dummy_column else TRACKS):
            track = x + 1.25 + 2.5 * TRACKS.index(net)
            bus = top_buses[net]
            box("met4", track - 0.3, bus.y, track + 0.3, (ROWS - 1) * PITCH_Y + UNIT - 0.3)
            via("via4", track, bus.y)
            bus.reach(track)
        for net in sorted({bottom for (_, bottom), _ in nets}, key=BOTTOMS.index):
            slot = x + 0.55 + 0.7 * BOTTOMS.index(net)
            highest = max(row for (_, bottom), row in nets if bottom == net) * PITCH_Y
            bus = bottom_buses[net]
            box("met2", slot - 0.17, bus.y - 0.2, slot + 0.17, highest - 1.4)
            via("via2", slot, bus.y)
            bus.reach(slot)


# res_high_po segments: degeneration w = 2.85, x-source copies w = 1.41 (l = 129 in six),
# level shift w = 0.5 (l = 92 in four)
DEGENERATION_L, DEGENERATION_PITCH = 32.0, 4.0
SOURCE_W, SOURCE_L, SOURCE_SEGMENTS, SOURCE_PITCH = 1.41, 21.5, 6, 2.2
SHIFT_W, SHIFT_L, SHIFT_SEGMENTS, SHIFT_PITCH = 0.5, 23.0, 4, 1.2

# x-source copy units by source node, references and copies interleaved around the cascode bias unit
UNITS = ["sq1", "sc1", "sc2", "sq2", "sb", "sq3", "sc3", "sc4", "sq4"]
DRAINS = {"q": "pq", "c": "cm", "b": "pb"}


def main():
    begin("biquad2")
    # MIM array and its buses: top plates on met5 (band A), bottom plates on met3 (band B)
    top_buses = {net: Bus("met5", -5.0 - 3.6 * k, 2.0) for k, net in enumerate(["xp", "xn", "outp", "outn", "vdd"])}
    bottom_buses = {net: Bus("met3", -22.5 - 1.2 * k, 0.6) for k, net in enumerate(BOTTOMS)}
    draw_array(top_buses, bottom_buses)

    # top-plate nets come down on met4 in the gaps between array columns
    line_x = {net: PITCH_X * column - 1.0 for net, column in
              zip(["xp", "xn", "outp", "outn", "vdd"], [10, 11, 12, 13, 14])}

    # PMOS block in one n-well and one n+ ring: trim switches above the M1/M2 row
    ring_top = -45.0
    trim_y = ring_top - 9.0
    trim_buses = {f"trim{b}": Bus("met2", ring_top - 1.5 - 1.0 * b, 0.5) for b in range(4)}
    trim_vdd = Bus("met2", trim_y - 2.2, 0.5)
    islands, segments = [], {}
    order = [(c, b) for c in "12" for b in range(4)]
    for side in "pn":
        for c, b in (order if side == "p" else order[::-1]):
            fingers = (2 ** b) * (1 if c == "1" else 2)
            net = f"c{c}{side}{b}"
            islands.append(([("vdd" if k % 2 == 0 else net) for k in range(fingers + 1)], [f"trim{b}"] * fingers))
            segments[net] = Bus("met2", trim_y - 1.0, 0.5)
    for terminal in mos_row(8.0, trim_y, 3.0, 0.15, islands, "p", gap=0.8):
        kind, x, net = terminal[:3]
        connect(terminal, trim_buses[net] if kind == "gate" else trim_vdd if net == "vdd" else segments[net])
    for net, segment in segments.items():
        drop_to_bus(segment, bottom_buses[net])

    # M1/M2 row: p and n pairs share one centroid, the replica sits in the middle
    # units of w=6: the first biquad's six-unit feedback pair lowered the density that they copy
    # cm between inp and inn, so what it picks up from them is common mode
    gate_buses = {net: Bus("met2", trim_y - 3.4 - 1.0 * k, 0.5) for k, net in
                  enumerate(["inp", "cm", "inn", "outp", "outn"])}
    pair_y = trim_y - 15.0
    devices = {"M1p": ("inp", "xp"), "M1n": ("inn", "xn"), "M2p": ("outp", "xp"), "M2n": ("outn", "xn")}
    left = ["M2p", "M2n", "M2n", "M2p", "M1n", "M1p", "M1p"]
    right = ["M1n", "M1n", "M1p", "M2n", "M2p", "M2p", "M2n"]
    sd_nets, gate_nets = ["vdd"], ["tie"]
    for name in left:
        sd_nets += ["vdd", devices[name][1]]
        gate_nets += [devices[name][0]] * 2
    sd_nets += ["vdd"]
    islands = [(sd_nets, gate_nets)]
    # The replica island is symmetric, so the pairs' centroids stay in place: the two replica units
    # between two diode units on each side, a dummy at each end.
    islands.append((["vdd", "vdd", "cm", "vdd", "nx", "vdd", "cm", "vdd", "vdd"], ["tie"] + ["cm"] * 6 + ["tie"]))
    sd_nets, gate_nets = [], []
    for name in right:
        sd_nets += ["vdd", devices[name][1]]
        gate_nets += [devices[name][0]] * 2
    sd_nets += ["vdd", "vdd"]
    gate_nets += ["tie"]
    islands.append((sd_nets, gate_nets))
    ring_bottom = pair_y - 1.5
    upper = {net: Bus("met2", ring_bottom - 1.5 - 1.0 * k, 0.5) for k, net in enumerate(["vdd", "xp", "xn", "nx"])}
    for terminal in mos_row(8.0, pair_y, 6.0, 3.0, islands, "p"):
        connect(terminal, (gate_buses if terminal[0] == "gate" or terminal[2] == "cm" else upper)[terminal[2]])
    ring_right = 8.0 + sum(len(sd) * SD + len(gates) * 3.0 + 0.6 for sd, gates in islands) - 0.6 + 1.5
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
             "d": (["sr", "nx", "sr"], ["nx", "nx"]), "x": (["vss", "vss"], ["tie"]),
             "P": (["vss", "outp", "vss", "outp", "vss", "outp", "vss"], ["nbias"] * 6),
             "N": (["vss", "outn", "vss", "outn", "vss", "outn", "vss"], ["nbias"] * 6)}
    islands = [kinds[key] for key in "PxpnnpnppdnnpnppnxN"]
    for terminal in mos_row(16.0, sink_y, 4.0, 1.0, islands, "n"):
        connect(terminal, lower.get(terminal[2]) or sources[terminal[2]])
    row_end = 16.0 + sum(len(sd) * SD + len(gates) * 1.0 + 0.6 for sd, gates in islands) - 0.6

    # x-source copy buses, between the sources bus and the resistor heads
    copy = {net: Bus("met2", sink_y - 6.0 - 1.0 * k, 0.5) for k, net in
            enumerate(["vdd"] + UNITS + ["pq", "cm", "pb", "nbias", "rb"])}
    heads_top = copy["rb"].y - 1.5

    # degeneration resistors: dummies at the ends, the diode string around the two sinks
    names = ["x", "d1", "d2", "d3", "p", "d4", "n", "d5", "d6", "d7", "x"]
    res_x = 18.0
    res_y = sink_y - 8.0 - (DEGENERATION_L + 2 * HEAD)
    heads = [resistor(res_x + DEGENERATION_PITCH * k, res_y, 2.85, DEGENERATION_L) for k in range(len(names))]
    implants(res_x, res_y, res_x + DEGENERATION_PITCH * (len(names) - 1) + 2.85, res_y + DEGENERATION_L + 2 * HEAD)
    bottom_vss = Bus("met2", min(res_y, heads_top - SOURCE_L - 2 * HEAD) - 2.0, 0.5)

    def lift(head, bus):
        """Resistor head up to a bus on third metal, clear of the first-metal straps coming down."""
        x, y = head
        stack(x, y + 0.5, "met1", "met3")
        box("met3", x - 0.25, y + 0.5, x + 0.25, bus.y)
        via("via2", x, bus.y)
        bus.reach(x)

    def to_ground(head):
        x, y = head
        box("met1", x - 0.5, y, x + 0.5, bottom_vss.y)
        via("via1", x, bottom_vss.y)
        bottom_vss.reach(x)

    tops = {"x": "vss", "d1": "sr", "p": "sp", "n": "sn"}
    for name, (bottom, top_head) in zip(names, heads):
        if name in tops:
            lift(top_head, sources[tops[name]])
        if name in ("x", "p", "n", "d7"):
            to_ground(bottom)
    for first, second, end in [("d1", "d2", 0), ("d2", "d3", 1), ("d3", "d4", 0),
                               ("d4", "d5", 1), ("d5", "d6", 0), ("d6", "d7", 1)]:
        (ax, ay), (bx, _) = heads[names.index(first)][end], heads[names.index(second)][end]
        y = ay - 0.5 * end
        via("via1", ax, y)
        via("via1", bx, y)
        box("met2", ax, y - 0.3, bx, y + 0.3)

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

    # tail and cascode fingers in pairs around the reference fingers, a dummy at each end
    sd_nets, gate_nets = ["vss", "vss"], ["tie"]
    for part in "TQTTQT":
        sd_nets += ["tq", "cm", "tq", "vss"] if part == "T" else ["pq", "vss"]
        gate_nets += ["nbias", "pb", "pb", "nbias"] if part == "T" else ["nbias", "nbias"]
    nmos = [(sd_nets + ["vss"], gate_nets + ["tie"]), (["rb", "pb"], ["pb"])]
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
    cm_x = copy_right + 2.3
    box("met3", cm_x - 0.25, copy["cm"].y, cm_x + 0.25, gate_buses["cm"].y)
    for bus in (gate_buses["cm"], copy["cm"]):
        via("via2", cm_x, bus.y)
        bus.reach(cm_x)

    # nx: the PMOS replica and the NMOS diode meet on the left
    for bus in (upper["nx"], lower["nx"]):
        bus.reach(3.0)
        via("via2", 3.0, bus.y)
    box("met3", 2.75, lower["nx"].y, 3.25, upper["nx"].y)

    # followers, each in its own p-well inside deep n-well
    # They sit right of the PMOS block, above the NMOS ring, so that their buses from the
    # top-plate lines stay clear of the copy.
    followers = []
    for k, (gate, out) in enumerate([("xp", "outp"), ("xn", "outn")]):
        x0, y0 = line_x["vdd"] + 6.0, ring_top + 0.5 - 21.5 * k
        # two fingers of 5 um (w=10, for the input pair's headroom)
        followers.append(follower(x0, y0, gate, out, finger=5.0))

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

    # ports
    for net, bus in list(trim_buses.items()) + [("inp", gate_buses["inp"]), ("inn", gate_buses["inn"]),
                                                ("nbias", lower["nbias"]), ("vss", sources["vss"])]:
        label(net, "met2", min(bus.xs), bus.y)
    label("cm", "met2", min(gate_buses["cm"].xs), gate_buses["cm"].y)
    for net in ("outp", "outn", "vdd"):
        label(net, "met4", line_x[net], top_buses[net].y - 3.0)

    finish("biquad2")


main()
