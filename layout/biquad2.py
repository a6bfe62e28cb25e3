# biquad2 drawn from SKY130 layers into build/layout/biquad2.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import (HEAD, SD, Bus, box, begin, centred, connect, finish, guard_ring, implants, label, mos_row, resistor, stack, via, drop_to_bus, follower)  # noqa: E402

# MIM array: 154 active units on 18 x 9 places in a ring of dummies
UNIT, PITCH_X, PITCH_Y = 12.5, 14.5, 17.0
COLUMNS, ROWS = 20, 11
TRACKS = ["xp", "outp", "vdd", "outn", "xn"]
BOTTOMS = ["vdd"] + [f"c{c}{s}{b}" for c in "12" for s in "pn" for b in range(4)]
GROUPS = [  # (top net, bottom net, units) per side, p then n
    [("xp", "vdd", 8), ("xn", "vdd", 8)],
    [("xp", "c1p1", 2), ("xn", "c1n1", 2)],
    [("xp", "c1p2", 4), ("xn", "c1n2", 4)],
    [("xp", "c1p3", 8), ("xn", "c1n3", 8)],
    [("outp", "vdd", 24), ("outn", "vdd", 24)],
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


# res_high_po segments: degeneration w = 2.85, common-mode averaging w = 0.35
DEGENERATION_L, DEGENERATION_PITCH = 32.0, 4.0
AVERAGING_L, AVERAGING_SEGMENTS, AVERAGING_PITCH = 30.0, 9, 1.2


def main():
    begin("biquad2")
    # MIM array and its buses: top plates on met5 (band A), bottom plates on met3 (band B)
    top_buses = {net: Bus("met5", -5.0 - 3.6 * k, 2.0) for k, net in enumerate(["xp", "xn", "outp", "outn", "vdd"])}
    bottom_buses = {net: Bus("met3", -22.5 - 1.2 * k, 0.6) for k, net in enumerate(BOTTOMS)}
    draw_array(top_buses, bottom_buses)

    # top-plate nets come down on met4 in the gaps between array columns
    line_x = {net: PITCH_X * column - 1.0 for net, column in
              zip(["xp", "xn", "outp", "outn", "vdd"], [10, 11, 12, 13, 14])}

    # PMOS block in one n-well and one n+ ring: trim switches, the cm capacitor, the M1/M2 row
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

    # cm capacitor, gates down to the gate buses
    strip_y = trim_y - 3.4
    cap_y = trim_y - 16.6
    cap_vdd = Bus("met2", trim_y - 4.1, 0.5)
    cap = mos_row(8.0, cap_y, 12.0, 20.0, [(["vdd"] * 6, ["cm"] * 5)], "p", flip=True)
    gate_buses = {net: Bus("met2", cap_y - 1.5 - 1.0 * k, 0.5) for k, net in
                  enumerate(["cm", "inp", "inn", "outp", "outn"])}
    for terminal in cap:
        connect(terminal, cap_vdd if terminal[2] == "vdd" else gate_buses["cm"])

    # M1/M2 row: p and n pairs share one centroid, the replica sits in the middle
    # units of w=6: the first biquad's six-unit feedback pair lowered the density that they copy
    pair_y = cap_y - 13.0
    devices = {"M1p": ("inp", "xp"), "M1n": ("inn", "xn"), "M2p": ("outp", "xp"), "M2n": ("outn", "xn")}
    left = ["M2p", "M2n", "M2n", "M2p", "M1n", "M1p", "M1p"]
    right = ["M1n", "M1n", "M1p", "M2n", "M2p", "M2p", "M2n"]
    sd_nets, gate_nets = ["vdd"], ["tie"]
    for name in left:
        sd_nets += ["vdd", devices[name][1]]
        gate_nets += [devices[name][0]] * 2
    sd_nets += ["vdd", "nx"]
    gate_nets += ["cm", "cm"]
    for name in right:
        sd_nets += ["vdd", devices[name][1]]
        gate_nets += [devices[name][0]] * 2
    sd_nets += ["vdd", "vdd"]
    gate_nets += ["tie"]
    ring_bottom = pair_y - 1.5
    upper = {net: Bus("met2", ring_bottom - 1.5 - 1.0 * k, 0.5) for k, net in enumerate(["vdd", "xp", "xn", "nx"])}
    for terminal in mos_row(8.0, pair_y, 6.0, 3.0, [(sd_nets, gate_nets)], "p"):
        connect(terminal, (gate_buses if terminal[0] == "gate" else upper)[terminal[2]])
    ring_right = 8.0 + len(sd_nets) * SD + len(gate_nets) * 3.0 + 1.5
    guard_ring(6.0, ring_bottom, ring_right, ring_top, "n")
    box("nwell", 5.8, ring_bottom - 0.2, ring_right + 0.2, ring_top + 0.2)
    # n+ strip across the ring keeps the capacitor within latch-up reach of a tap
    box("tap", 6.0, strip_y - 0.25, ring_right, strip_y + 0.25)
    box("li", 6.0, strip_y - 0.25, ring_right, strip_y + 0.25)
    box("nsdm", 5.875, strip_y - 0.375, ring_right + 0.125, strip_y + 0.375)
    for cx in centred(6.6, ring_right - 0.6, 0.17, 0.34):
        box("licon", cx - 0.085, strip_y - 0.085, cx + 0.085, strip_y + 0.085)
    for bus in (trim_vdd, cap_vdd):
        bus.reach(6.25, ring_right - 0.25)
        via("via1", 6.25, bus.y)
        via("via1", ring_right - 0.25, bus.y)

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

    # degeneration resistors: dummies at the ends, the diode string around the two sinks
    names = ["x", "d1", "d2", "d3", "p", "d4", "n", "d5", "d6", "d7", "x"]
    res_x = 18.0
    res_y = sink_y - 8.0 - (DEGENERATION_L + 2 * HEAD)
    heads = [resistor(res_x + DEGENERATION_PITCH * k, res_y, 2.85, DEGENERATION_L) for k in range(len(names))]
    implants(res_x, res_y, res_x + DEGENERATION_PITCH * (len(names) - 1) + 2.85, res_y + DEGENERATION_L + 2 * HEAD)
    bottom_vss = Bus("met2", res_y - 2.0, 0.5)

    def to_source(head, net):
        x, y = head
        stack(x, y + 0.5, "met1", "met3")
        box("met3", x - 0.25, y + 0.5, x + 0.25, sources[net].y)
        via("via2", x, sources[net].y)
        sources[net].reach(x)

    def to_ground(head):
        x, y = head
        box("met1", x - 0.5, y, x + 0.5, bottom_vss.y)
        via("via1", x, bottom_vss.y)
        bottom_vss.reach(x)

    tops = {"x": "vss", "d1": "sr", "p": "sp", "n": "sn"}
    for name, (bottom, top_head) in zip(names, heads):
        if name in tops:
            to_source(top_head, tops[name])
        if name in ("x", "p", "n", "d7"):
            to_ground(bottom)
    for first, second, end in [("d1", "d2", 0), ("d2", "d3", 1), ("d3", "d4", 0),
                               ("d4", "d5", 1), ("d5", "d6", 0), ("d6", "d7", 1)]:
        (ax, ay), (bx, _) = heads[names.index(first)][end], heads[names.index(second)][end]
        y = ay - 0.5 * end
        via("via1", ax, y)
        via("via1", bx, y)
        box("met2", ax, y - 0.3, bx, y + 0.3)

    # common-mode averaging resistors: inp to cm and cm to inn, nine segments each, folded
    avg_x = res_x + DEGENERATION_PITCH * (len(names) - 1) + 2.85 + 4.0
    count = 2 * AVERAGING_SEGMENTS + 2
    avg_heads = [resistor(avg_x + AVERAGING_PITCH * k, res_y, 0.35, AVERAGING_L) for k in range(count)]
    avg_right = avg_x + AVERAGING_PITCH * (count - 1) + 0.35
    implants(avg_x, res_y, avg_right, res_y + AVERAGING_L + 2 * HEAD)
    for k in range(1, count - 2):
        end = 1 if k % 2 == 0 else 0
        (ax, ay), (bx, _) = avg_heads[k][end], avg_heads[k + 1][end]
        box("li", ax, ay - 1.0, bx, ay + 1.0)
    for k in (0, count - 1):
        to_source(avg_heads[k][1], "vss")
        to_ground(avg_heads[k][0])
    cm_x = (avg_heads[AVERAGING_SEGMENTS][0][0] + avg_heads[AVERAGING_SEGMENTS + 1][0][0]) / 2
    averaging = {"inp": avg_heads[1][1], "inn": avg_heads[count - 2][1], "cm": (cm_x, avg_heads[1][0][1])}
    for net, (x, y) in averaging.items():
        stack(x, y, "li" if net == "cm" else "met1", "met3")
        box("met3", x - 0.25, y, x + 0.25, gate_buses[net].y)
        via("via2", x, gate_buses[net].y)
        gate_buses[net].reach(x)

    nring_left, nring_right = 13.0, max(row_end + 2.5, avg_right + 2.5)
    nring_bottom = bottom_vss.y - 2.0
    guard_ring(nring_left, nring_bottom, nring_right, nring_top, "p")
    for bus in (sources["vss"], bottom_vss):
        bus.reach(nring_left + 0.25, nring_right - 0.25)
        via("via1", nring_left + 0.25, bus.y)
        via("via1", nring_right - 0.25, bus.y)

    # nx: the PMOS replica and the NMOS diode meet on the left
    for bus in (upper["nx"], lower["nx"]):
        bus.reach(3.0)
        via("via2", 3.0, bus.y)
    box("met3", 2.75, lower["nx"].y, 3.25, upper["nx"].y)

    # followers, each in its own p-well inside deep n-well
    followers = []
    for k, (gate, out) in enumerate([("xp", "outp"), ("xn", "outn")]):
        x0, y0 = line_x["vdd"] + 10.0, nring_top - 4.0 - 22.0 * k
        # two fingers of 5 um (w=10, for the input pair's headroom)
        followers.append(follower(x0, y0, gate, out, finger=5.0))

    # top-plate lines down to every bus they feed
    drops = {"xp": [upper["xp"], lower["xp"], followers[0]["xp"]],
             "xn": [upper["xn"], lower["xn"], followers[1]["xn"]],
             "outp": [gate_buses["outp"], lower["outp"], followers[0]["outp"]],
             "outn": [gate_buses["outn"], lower["outn"], followers[1]["outn"]],
             "vdd": [trim_vdd, cap_vdd, upper["vdd"], followers[0]["vdd"], followers[1]["vdd"]]}
    for net, x in line_x.items():
        box("met4", x - 0.6, min(bus.y for bus in drops[net]) - 0.3, x + 0.6, top_buses[net].y)
        via("via4", x, top_buses[net].y)
        top_buses[net].reach(x)
        for bus in drops[net]:
            stack(x, bus.y, "met2", "met4")
            bus.reach(x)
    via("via3", line_x["vdd"], bottom_buses["vdd"].y)
    bottom_buses["vdd"].reach(line_x["vdd"])

    # wake-up pre-charge, right of the NMOS block
    wake_left, wake_right = nring_right + 2.7, nring_right + 31.8
    device_x = wake_left + 2.1
    pmos_top = nring_top
    pmos_y = pmos_top - 3.4
    timer = {net: Bus("met2", pmos_y - 3.5 - 1.0 * k, 0.5) for k, net in enumerate(["nbias", "tmr", "tmrb", "wake"])}
    nmos_top = pmos_y - 7.5
    row_top = nmos_top - 5.0
    nmos_bottom = row_top - 17.5

    # PMOS group, gate heads down
    pmos_buses = dict(timer, vdd=Bus("met2", pmos_top - 1.5, 0.5))
    for w, l, x, island in [(0.5, 20.0, device_x, (["tmr", "vdd"], ["nbias"])),
                            (0.84, 0.5, device_x + 22.5, (["tmrb", "vdd", "wake"], ["tmr", "tmrb"]))]:
        for terminal in mos_row(x, pmos_y, w, l, [island], "p", flip=True):
            connect(terminal, pmos_buses[terminal[2]])
    guard_ring(wake_left, pmos_y - 2.0, wake_right, pmos_top, "n")
    box("nwell", wake_left - 0.2, pmos_y - 2.2, wake_right + 0.2, pmos_top + 0.2)

    # NMOS group, tops in line
    switch_buses = {net: Bus("met2", nmos_top - 1.7 - 1.0 * k, 0.5) for k, net in enumerate(["inp", "cm", "inn"])}
    nmos_buses = dict(timer, vss=Bus("met2", nmos_bottom + 2.0, 0.5), **switch_buses)
    rows = [(0.6, 0.5, device_x, (["inp", "cm", "inn"], ["wake", "wake"])),
            (0.42, 0.5, device_x + 4.0, (["tmrb", "vss", "wake"], ["tmr", "tmrb"])),
            (2.0, 4.0, device_x + 8.0, (["tmr", "vss"], ["nbias"])),
            (14.0, 10.0, device_x + 14.5, (["vss", "vss"], ["tmr"]))]
    for w, l, x, island in rows:
        for terminal in mos_row(x, row_top - w, w, l, [island], "n"):
            connect(terminal, nmos_buses[terminal[2]])
    guard_ring(wake_left, nmos_bottom, wake_right, nmos_top, "p")
    for bus in (pmos_buses["vdd"], nmos_buses["vss"]):
        bus.reach(wake_left + 0.25, wake_right - 0.25)
        via("via1", wake_left + 0.25, bus.y)
        via("via1", wake_right - 0.25, bus.y)

    # vdd, vss and nbias
    vdd_x = wake_left + 1.5
    via("via2", vdd_x, upper["vdd"].y)
    box("met3", vdd_x - 0.25, pmos_buses["vdd"].y, vdd_x + 0.25, upper["vdd"].y)
    via("via2", vdd_x, pmos_buses["vdd"].y)
    pmos_buses["vdd"].reach(vdd_x)
    sources["vss"].reach(wake_left + 0.25)
    via("via1", wake_left + 0.25, sources["vss"].y)
    nbias_x = wake_left - 1.0
    for bus in (lower["nbias"], timer["nbias"]):
        via("via1", nbias_x, bus.y)
        bus.reach(nbias_x)
    box("met1", nbias_x - 0.2, timer["nbias"].y, nbias_x + 0.2, lower["nbias"].y)

    # inp, cm and inn leave the averaging risers on met4 between the sources bus and the resistor
    # heads, so that they cross no wire of x or out.
    for net, bus in switch_buses.items():
        riser_x = averaging[net][0]
        via("via3", riser_x, bus.y)
        box("met4", riser_x - 0.25, bus.y - 0.25, wake_left + 1.3, bus.y + 0.25)
        stack(wake_left + 1.3, bus.y, "met2", "met4")
        bus.reach(wake_left + 1.3)

    # ports
    for net, bus in list(trim_buses.items()) + [("inp", gate_buses["inp"]), ("inn", gate_buses["inn"]),
                                                ("nbias", lower["nbias"]), ("vss", sources["vss"])]:
        label(net, "met2", min(bus.xs), bus.y)
    for net in ("outp", "outn", "vdd"):
        label(net, "met4", line_x[net], top_buses[net].y - 3.0)

    finish("biquad2")


main()
