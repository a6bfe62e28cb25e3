# biquad6c drawn from SKY130 layers into build/layout/biquad6c.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import (HEAD, SD, Bus, box, begin, connect, finish, guard_ring, implants, label, mos_row, resistor, stack, text, via, drop_to_bus, follower)  # noqa: E402

# MIM arrays side by side, each in a ring of dummies: C1 on 10 x 5 places of 12.5 x 23.07,
# C2 on 10 x 11 places of 12.5 x 9.78
C1 = {
    "x": 0.0, "unit": (12.5, 23.07), "pitch": (14.5, 27.57), "size": (12, 7),
    "tracks": {"xp": 2.5, "vdd": 6.25, "xn": 10.0}, "centre": 1,
    "groups": [[("xp", "vdd", 8), ("xn", "vdd", 8)]]
              + [[("xp", f"c1p{b}", 2 ** b), ("xn", f"c1n{b}", 2 ** b)] for b in range(4)],
}
C2 = {
    "x": 178.0, "unit": (12.5, 9.78), "pitch": (14.5, 14.28), "size": (12, 13),
    "tracks": {"outp": 2.5, "vdd": 6.25, "outn": 10.0}, "centre": 0,
    "groups": [[("outp", "vdd", 19), ("outn", "vdd", 19)]]
              + [[("outp", f"c2p{b}", 2 ** (b + 1)), ("outn", f"c2n{b}", 2 ** (b + 1))] for b in range(4)],
}
for array in (C1, C2):
    array["bottoms"] = ["vdd"] + [group[side][1] for side in (0, 1) for group in array["groups"][1:]]


def assign_units(array):
    """Common centroid: each group takes units in pairs mirrored through the array centre, the
    p side one pair and the n side the same pair reflected left to right, spread over the
    distance from the centre in proportion to the group's size. The middle row mirrors onto
    itself: its two centre units take the odd unit of the centre group, the rest go to the
    largest group with p and n alternating ABBA outwards."""
    columns, rows = array["size"]
    pitch_x, pitch_y = array["pitch"]
    groups = array["groups"]
    last_column, last_row = columns - 1, rows - 1
    middle = last_row // 2

    def pair(column, row):
        return [(column, row), (last_column - column, last_row - row)]

    quads = []
    for row in range(1, middle):
        for column in range(1, last_column):
            distance = ((column - last_column / 2) * pitch_x) ** 2 + ((row - last_row / 2) * pitch_y) ** 2
            if column < last_column / 2:
                quads.append((distance, pair(column, row), pair(last_column - column, row)))
    row_pairs = [pair(column, middle) for column in range(last_column // 2, 0, -1)]
    units = {}
    for unit in row_pairs[0]:
        units[unit] = groups[array["centre"]][0 if unit[0] < last_column / 2 else 1][:2]
    largest = max(range(len(groups)), key=lambda g: groups[g][0][2])
    for k, positions in enumerate(row_pairs[1:]):
        for unit in positions:
            units[unit] = groups[largest][0 if k % 4 in (0, 3) else 1][:2]
    quads.sort()
    wanted = [group[0][2] // 2 for group in groups]
    wanted[largest] -= (len(row_pairs) - 1) // 2
    given = [0] * len(groups)
    total = sum(wanted)
    # places past the last wanted unit, farthest from the centre, stay dummies
    for step, (_, p_pair, n_pair) in enumerate(quads[:total]):
        choice = max(range(len(groups)), key=lambda g: (wanted[g] * (step + 1) / total - given[g], -g))
        given[choice] += 1
        for side, positions in enumerate((p_pair, n_pair)):
            for unit in positions:
                units[unit] = groups[choice][side][:2]
    return units


def draw_array(array, top_buses, bottom_buses):
    units = assign_units(array)
    (width, height), (pitch_x, pitch_y) = array["unit"], array["pitch"]
    columns, rows = array["size"]
    tracks, bottoms = array["tracks"], array["bottoms"]
    for column in range(columns):
        x = array["x"] + column * pitch_x
        nets = [(units.get((column, row), ("vdd", "vdd")), row) for row in range(rows)]
        for (top_net, bottom_net), row in nets:
            y = row * pitch_y
            box("capm", x, y, x + width, y + height)
            box("met3", x - 0.2, y - 2.6, x + width + 0.2, y + height + 0.2)
            track = x + tracks[top_net]
            for k in range(6):
                cy = y + height / 2 - 1.0 + 0.4 * k
                box("via3", track - 0.1, cy - 0.1, track + 0.1, cy + 0.1)
            slot = x + 0.55 + 0.7 * bottoms.index(bottom_net)
            for cy in (y - 2.1, y - 1.7):
                box("via2", slot - 0.1, cy - 0.1, slot + 0.1, cy + 0.1)
        # top-plate tracks run over the whole column so that every unit sees the same metal
        dummy_column = column in (0, columns - 1)
        for net in (["vdd"] if dummy_column else tracks):
            track = x + tracks[net]
            bus = top_buses[net]
            box("met4", track - 0.3, bus.y, track + 0.3, (rows - 1) * pitch_y + height - 0.3)
            via("via4", track, bus.y)
            bus.reach(track)
        for net in sorted({bottom for (_, bottom), _ in nets}, key=bottoms.index):
            slot = x + 0.55 + 0.7 * bottoms.index(net)
            highest = max(row for (_, bottom), row in nets if bottom == net) * pitch_y
            bus = bottom_buses[net]
            box("met2", slot - 0.17, bus.y - 0.2, slot + 0.17, highest - 1.4)
            via("via2", slot, bus.y)
            bus.reach(slot)


# Units from the centre outwards on the left; the right side is the mirror with p and n
# exchanged. The first moments of p and n agree on each side, because the units start three
# pitches out from the centre (A, a: input pair p, n; B, b: feedback pair p, n).
PAIR_ORDER = "AbBaAbABaBbBAba"
SINK_ORDER = "pnpnppnpnpnpnpn"
PAIR_UNITS = {"A": ("s1p", "xp", "inp"), "a": ("s1n", "xn", "inn"),
              "B": ("s2p", "xp", "outp"), "b": ("s2n", "xn", "outn")}
SINK_UNITS = {"p": ("sp", "xp"), "n": ("sn", "xn")}
SWAP = {"A": "a", "a": "A", "B": "b", "b": "B", "p": "n", "n": "p"}

# res_high_po segments: sinks and replica w = 2.85 l = 16, pair sources w = 2.85 l = 17.1 and 16,
# x-source copies w = 1.41 (l = 129 in six), level shift w = 0.5 (l = 92 in four)
SEGMENT_W, SEGMENT_L, SEGMENT_PITCH = 2.85, 16.0, 4.0
PAIR_SOURCE_L = {"1": 17.1, "2": 16.0}
SOURCE_W, SOURCE_L, SOURCE_SEGMENTS, SOURCE_PITCH = 1.41, 21.5, 6, 2.2
SHIFT_W, SHIFT_L, SHIFT_SEGMENTS, SHIFT_PITCH = 0.5, 23.0, 4, 1.2

# x-source copy units by source node, the reference and the copy around the cascode bias unit
UNITS = ["sq1", "sb", "sc1"]
DRAINS = {"q": "pq", "c": "cm", "b": "pb"}


def main():
    begin("biquad6c")
    # MIM arrays and their buses: top plates on met5 (band A), bottom plates on met3 (band B)
    top_buses = {net: Bus("met5", -5.0 - 3.6 * k, 2.0) for k, net in enumerate(["xp", "xn", "outp", "outn", "vdd"])}
    bottom_buses = {"vdd": Bus("met3", -22.5, 0.6)}
    for k, net in enumerate(C1["bottoms"][1:] + C2["bottoms"][1:], 1):
        bottom_buses[net] = Bus("met3", -22.5 - 1.2 * k, 0.6)
    for array in (C1, C2):
        draw_array(array, top_buses, bottom_buses)

    # top-plate nets come down on met4 in the last gaps of the C2 array and past its edge
    line_x = dict(zip(["xp", "xn", "outp", "outn", "vdd"], [322.0, 336.5, 352.0, 358.0, 364.0]))

    # PMOS block in one n-well and one n+ ring: trim switches above the pair row
    ring_top = -45.0
    trim_y = ring_top - 11.0
    trim_buses = {f"trim{b}": Bus("met2", ring_top - 1.5 - 1.0 * b, 0.5) for b in range(4)}
    trim_vdd = Bus("met2", trim_y - 2.2, 0.5)
    segments = {}
    # C1 and C2 switches have their own finger widths, in step with their units
    switch_x = 8.0
    for c, finger in (("1", 4.865), ("2", 4.125)):
        islands = []
        for side in "pn":
            for b in (range(4) if side == "p" else range(3, -1, -1)):
                net = f"c{c}{side}{b}"
                islands.append(([("vdd" if k % 2 == 0 else net) for k in range(2 ** b + 1)], [f"trim{b}"] * 2 ** b))
                segments[net] = Bus("met2", trim_y - 1.0, 0.5)
        for terminal in mos_row(switch_x, trim_y, finger, 0.15, islands, "p", gap=0.8):
            kind, x, net = terminal[:3]
            connect(terminal, trim_buses[net] if kind == "gate" else trim_vdd if net == "vdd" else segments[net])
        switch_x += sum(len(sd) * SD + len(gates) * 0.15 + 0.8 for sd, gates in islands) + 1.0
    for net, segment in segments.items():
        drop_to_bus(segment, bottom_buses[net])

    # pair row: 15 two-finger units a side of the replica, each unit its own island on its own
    # source, a dummy unit at each end and next to the replica
    gate_buses = {net: Bus("met2", trim_y - 3.4 - 1.0 * k, 0.5) for k, net in
                  enumerate(["inp", "cm", "inn", "outp", "outn"])}
    pair_y = trim_y - 15.0
    dummy = (["vdd"] * 3, ["tie"] * 2)

    def pair_unit(key):
        source, drain, gate = PAIR_UNITS[key]
        return ([source, drain, source], [gate, gate])

    left = [dummy] + [pair_unit(key) for key in reversed(PAIR_ORDER)] + [dummy]
    right = [dummy] + [pair_unit(SWAP[key]) for key in PAIR_ORDER] + [dummy]
    # the replica sits in the middle: the diode finger beside the two nx fingers
    replica = [(["cm", "cm", "vdd", "nx", "vdd", "vdd"], ["tie", "cm", "cm", "cm", "tie"])]
    unit_pitch = 3 * SD + 2 * 3.0 + 0.6
    side_length = len(left) * unit_pitch - 0.6
    centre = 8.0 + side_length - (3 * SD + 2 * 3.0) / 2 + 2 * unit_pitch
    replica_length = 6 * SD + 5 * 3.0
    ring_bottom = pair_y - 1.5
    upper = {net: Bus("met2", ring_bottom - 1.5 - 1.0 * k, 0.5) for k, net in
             enumerate(["vdd", "xp", "xn", "nx", "s1p", "s1n", "s2p", "s2n"])}
    right_x = 2 * centre - 8.0 - side_length
    for x, islands in ((8.0, left), (centre - replica_length / 2, replica), (right_x, right)):
        for terminal in mos_row(x, pair_y, 6.0, 3.0, islands, "p"):
            connect(terminal, (gate_buses if terminal[0] == "gate" or terminal[2] == "cm" else upper)[terminal[2]])
    ring_right = right_x + side_length + 1.5
    guard_ring(6.0, ring_bottom, ring_right, ring_top, "n")
    box("nwell", 5.8, ring_bottom - 0.2, ring_right + 0.2, ring_top + 0.2)
    trim_vdd.reach(6.25, ring_right - 0.25)
    via("via1", 6.25, trim_vdd.y)
    via("via1", ring_right - 0.25, trim_vdd.y)

    # NMOS row: follower sinks at the ends, then one-finger sink units mirrored about the replica
    # diode, which has a dummy on each side of each finger
    lower = {net: Bus("met2", ring_bottom - 10.0 - 1.0 * k, 0.5) for k, net in
             enumerate(["xp", "xn", "nx", "outp", "outn", "nbias"])}
    nring_top = ring_bottom - 16.5
    sink_y = nring_top - 6.5
    sources = {net: Bus("met2", sink_y - 2.0 - 1.0 * k, 0.5) for k, net in enumerate(["sp", "sn", "sr", "vss"])}
    spare = (["vss", "vss"], ["tie"])
    islands = [(["vss", "outp", "vss", "outp", "vss", "outp", "vss"], ["nbias"] * 6), spare]
    islands += [(list(SINK_UNITS[key]), ["nx"]) for key in reversed(SINK_ORDER)]
    islands += [spare, (["sr", "nx"], ["nx"]), spare, (["nx", "sr"], ["nx"]), spare]
    islands += [(list(SINK_UNITS[SWAP[key]])[::-1], ["nx"]) for key in SINK_ORDER]
    islands += [spare, (["vss", "outn", "vss", "outn", "vss", "outn", "vss"], ["nbias"] * 6)]
    for terminal in mos_row(16.0, sink_y, 4.0, 1.0, islands, "n"):
        connect(terminal, lower.get(terminal[2]) or sources[terminal[2]])
    row_end = 16.0 + sum(len(sd) * SD + len(gates) * 1.0 + 0.6 for sd, gates in islands) - 0.6

    # x-source copy buses, between the sources bus and the resistor heads
    copy = {net: Bus("met2", sink_y - 6.0 - 1.0 * k, 0.5) for k, net in
            enumerate(["vdd"] + UNITS + ["pq", "cm", "pb", "nbias", "rb"])}
    heads_top = copy["rb"].y - 1.5

    # sink and replica segments: the replica string in the middle, each sink's two segments
    # mirrored about it, then the pair-source segments, dummies at both ends of each group
    names = ["x", "p", "n"] + ["d"] * 15 + ["n", "p", "x"] + ["x", "2p", "1p", "1n", "2n", "x"]
    res_x = 18.0
    res_y = sink_y - 8.0 - (SEGMENT_L + 2 * HEAD)
    heads = [resistor(res_x + SEGMENT_PITCH * k, res_y, SEGMENT_W, PAIR_SOURCE_L.get(name[0], SEGMENT_L))
             for k, name in enumerate(names)]
    group_right = res_x + SEGMENT_PITCH * (len(names) - 1) + SEGMENT_W
    implants(res_x, res_y, group_right, res_y + PAIR_SOURCE_L["1"] + 2 * HEAD)
    bottom_vss = Bus("met2", min(res_y, heads_top - SOURCE_L - 2 * HEAD) - 2.0, 0.5)

    def lift(head, bus, offset=0.0):
        """Resistor head up to a bus on third metal, clear of the first-metal straps coming down."""
        x, y = head[0] + offset, head[1]
        stack(x, y + 0.5, "met1", "met3")
        box("met3", x - 0.25, y + 0.5, x + 0.25, bus.y)
        via("via2", x, bus.y)
        bus.reach(x)

    def to_ground(head):
        x, y = head
        box("met1", x - 0.5, y, x + 0.5, bottom_vss.y)
        via("via1", x, bottom_vss.y)
        bottom_vss.reach(x)

    def link(first, second, offset):
        (ax, ay), (bx, _) = first, second
        via("via1", ax, ay + offset)
        via("via1", bx, ay + offset)
        box("met2", ax, ay + offset - 0.3, bx, ay + offset + 0.3)

    # Links between neighbours sit above the head centre and the long links below it, so the
    # p link crosses the replica's bottom links and the n link its top links.
    strings = [k for k, name in enumerate(names) if name == "d"]
    lift(heads[strings[0]][1], sources["sr"])
    for step, (first, second) in enumerate(zip(strings, strings[1:])):
        link(heads[first][step % 2], heads[second][step % 2], 0.5)
    to_ground(heads[strings[-1]][0])
    p_first, p_last = (k for k, name in enumerate(names) if name == "p")
    n_first, n_last = (k for k, name in enumerate(names) if name == "n")
    lift(heads[p_first][1], sources["sp"])
    link(heads[p_first][0], heads[p_last][0], -0.6)
    lift(heads[p_last][1], sources["vss"])
    lift(heads[n_first][0], sources["sn"])
    link(heads[n_first][1], heads[n_last][1], -0.6)
    to_ground(heads[n_last][0])
    for k, name in enumerate(names):
        bottom, top_head = heads[k]
        if name == "x":
            # dummy: both heads to vss, the top one by a strip over the body
            box("met1", bottom[0] - 0.3, bottom[1], top_head[0] + 0.3, top_head[1])
            to_ground(bottom)
        elif name[0] in "12":
            lift(top_head, upper["s" + name], 0.7)
            lift(bottom, upper["vdd"], -0.7)

    def folded(x, width, length, count, pitch):
        """Segments in series, linked in li at alternate ends; both ends of the string are top heads."""
        heads = [resistor(x + pitch * k, heads_top - length - 2 * HEAD, width, length) for k in range(count)]
        for k in range(count - 1):
            (ax, ay), (bx, _) = heads[k][k % 2], heads[k + 1][k % 2]
            box("li", ax, ay - 1.0, bx, ay + 1.0)
        return heads[0][1], heads[-1][1]

    # x-source resistors in the order of their PMOS units, a dummy segment at each end
    source_x = group_right + 4.0
    string_pitch = SOURCE_SEGMENTS * SOURCE_PITCH
    for k, net in enumerate(UNITS):
        supply, device = folded(source_x + SOURCE_PITCH + k * string_pitch, SOURCE_W, SOURCE_L, SOURCE_SEGMENTS, SOURCE_PITCH)
        lift(supply, copy["vdd"])
        lift(device, copy[net])
    for x in (source_x, source_x + SOURCE_PITCH + len(UNITS) * string_pitch):
        bottom, top_head = resistor(x, heads_top - SOURCE_L - 2 * HEAD, SOURCE_W, SOURCE_L)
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
    spare = (["vdd", "vdd"], ["tie"])
    pmos = [spare] + [([net, DRAINS[net[1]], net], ["pq", "pq"]) for net in UNITS] + [spare]
    for terminal in mos_row(device_x, pmos_top - 8.5, 6.0, 1.0, pmos, "p", flip=True):
        connect(terminal, pmos_vdd if terminal[2] == "vdd" else copy[terminal[2]])
    copy_right = device_x + sum(len(sd) * SD + len(gates) * 1.0 + 0.6 for sd, gates in pmos) - 0.6 + 2.1
    guard_ring(copy_left, pmos_top - 10.5, copy_right, pmos_top, "n")
    box("nwell", copy_left - 0.2, pmos_top - 10.7, copy_right + 0.2, pmos_top + 0.2)
    pmos_vdd.reach(copy_left + 0.25, copy_right - 0.25)
    via("via1", copy_left + 0.25, pmos_vdd.y)
    via("via1", copy_right - 0.25, pmos_vdd.y)

    # tail and cascode fingers between dummies, then the reference finger and the bias diode
    nmos = [(["vss", "vss", "tq", "cm", "tq", "vss", "vss"], ["tie", "nbias", "pb", "pb", "nbias", "tie"]),
            (["pq", "vss"], ["nbias"]), (["rb", "pb"], ["pb"])]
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
    # cm goes up past the right end of the x-source strings, whose lifts fill the copy's width
    cm_x = nring_right - 1.5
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

    # ports, then the inner nets that the benches probe
    for net, bus in list(trim_buses.items()) + [("inp", gate_buses["inp"]), ("inn", gate_buses["inn"]),
                                                ("nbias", lower["nbias"]), ("vss", sources["vss"])]:
        label(net, "met2", min(bus.xs), bus.y)
    for net in ("outp", "outn", "vdd"):
        label(net, "met4", line_x[net], top_buses[net].y - 3.0)
    for net in ("xp", "xn"):
        text(net, "met4", line_x[net], top_buses[net].y - 3.0)
    for net in ("s1p", "s1n"):
        text(net, "met2", min(upper[net].xs), upper[net].y)

    finish("biquad6c")


main()
