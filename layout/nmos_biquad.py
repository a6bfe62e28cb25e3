# The first biquad's topology drawn from SKY130 layers: NMOS input pair into a mixed integrator,
# its MIM arrays along the top. The block scripts give the arrays, the drops and the switch rows.
from sky130 import (HEAD, SD, Bus, box, begin, centred, connect, draw_array, finish, guard_ring, implants, label, mos_row, resistor, spread, stack, text, via, drop_to_bus, follower)


def assign_units(array):
    """Common centroid: each quad of places mirrored through the centre holds a pair of each
    side on opposite diagonals. The centre quad takes one unit of each group with an odd count,
    smallest first, and a dummy where only one group is odd; the other groups spread outwards
    in proportion to their size."""
    columns, rows = array["size"]
    pitch_x, pitch_y = array["pitch"]
    groups = array["groups"]
    last_column, last_row = columns - 1, rows - 1
    quads = []
    for row in range(1, rows // 2):
        for column in range(1, columns // 2):
            distance = ((column - last_column / 2) * pitch_x) ** 2 + ((row - last_row / 2) * pitch_y) ** 2
            first = [(column, row), (last_column - column, last_row - row)]
            second = [(last_column - column, row), (column, last_row - row)]
            quads.append((distance, first, second) if (column + row) % 2 == 0 else (distance, second, first))
    quads.sort()
    units = {}
    odd = sorted((group for group in groups if group[0][2] % 2), key=lambda group: group[0][2])
    _, p_pair, n_pair = quads[0]
    for side, positions in enumerate((p_pair, n_pair)):
        for unit, group in zip(positions, odd):
            units[unit] = group[side][:2]
    wanted = [group[0][2] // 2 for group in groups]
    spread(units, quads[1:], groups, wanted)
    return units


def resistor_across(x, y, width, length):
    """resistor() turned to lie along x; returns the left and right head centres."""
    box("poly", x, y, x + length + 2 * HEAD, y + width)
    box("polyres", x + HEAD, y, x + HEAD + length, y + width)
    heads = []
    for left in (x + 0.08, x + HEAD + length):
        for cy in centred(y + 0.08, y + width - 0.08, 0.19, 0.71):
            box("licon", left, cy - 0.095, left + 2.0, cy + 0.095)
        box("li", left - 0.08, y, left + 2.08, y + width)
        for cx in centred(left, left + 2.0, 0.17, 0.36):
            for cy in centred(y + 0.09, y + width - 0.09, 0.17, 0.36):
                box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        inset = min(0.05, width / 2 - 0.14)
        box("met1", left - 0.06, y + inset, left + 2.06, y + width - inset)
        heads.append((left + 1.0, y + width / 2))
    return heads


def tap_strip(x0, x1, y, kind):
    box("tap", x0, y - 0.25, x1, y + 0.25)
    box("li", x0, y - 0.25, x1, y + 0.25)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)
    for cx in centred(x0 + 0.6, x1 - 0.6, 0.17, 0.34):
        box("licon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)


def row_length(islands, l):
    return sum(len(sd) * SD + len(gates) * l + 0.6 for sd, gates in islands) - 0.6


def draw(cell, c1, c2, drops, switches, ring_right):
    """The whole section: c1 and c2 as array dicts, drops the x of each top-plate line between
    the arrays, switches as (array number, finger width, x of the row) per array."""
    for array in (c1, c2):
        array["bottoms"] = ["vdd"] + [group[side][1] for side in (0, 1) for group in array["groups"][1:]]
    begin(cell)

    # MIM arrays, top plates on met5 buses, bottom plates on met3
    top_buses = {net: Bus("met5", -5.0 - 3.6 * k, 2.0) for k, net in enumerate(["xp", "xn", "outp", "outn", "vdd"])}
    bottom_buses = {"vdd": Bus("met3", -24.0, 0.6)}
    for array in (c1, c2):
        buses = {net: Bus("met3", -24.0 - 1.2 * k, 0.6) for k, net in enumerate(array["bottoms"][1:], 1)}
        bottom_buses.update(buses)
        draw_array(array, assign_units(array), top_buses, {**buses, "vdd": bottom_buses["vdd"]})

    # PMOS block in one n-well and n+ ring
    ring_left, ring_top = 2.0, -37.0
    trim_buses = {f"trim{b}": Bus("met2", ring_top - 1.5 - 1.0 * b, 0.5) for b in range(4)}
    switch_top = ring_top - 6.0
    switch_vdd = Bus("met2", switch_top - 8.2, 0.5)
    # trim switches, bit b in 2 ** b fingers
    for c, finger, start in switches:
        islands, segments = [], {}
        for side in "pn":
            for b in (range(4) if side == "p" else range(3, -1, -1)):
                net = f"c{c}{side}{b}"
                islands.append(([("vdd" if k % 2 == 0 else net) for k in range(2 ** b + 1)], [f"trim{b}"] * 2 ** b))
                segments[net] = Bus("met2", switch_top - finger - 1.0, 0.5)
        for terminal in mos_row(start, switch_top - finger, finger, 0.15, islands, "p", gap=0.8):
            kind, x, net = terminal[:3]
            connect(terminal, trim_buses[net] if kind == "gate" else switch_vdd if net == "vdd" else segments[net])
        for net, segment in segments.items():
            drop_to_bus(segment, bottom_buses[net])

    # feedback pair ABBAABBAABBA, x sources with the reference and feed copy in the middle
    pair_top = switch_top - 14.0
    gate_buses = {net: Bus("met2", switch_top - 10.0 - 1.0 * k, 0.5) for k, net in enumerate(["outp", "outn", "px"])}
    upper = {net: Bus("met2", pair_top - 13.5 - 1.0 * k, 0.5) for k, net in
             enumerate(["xp", "xn", "vdd", "sp", "sn", "sr", "sf", "nf"])}
    dummy = (["vdd", "vdd"], ["tie"])
    feedback = [dummy] + [([["xp", "vdd", "xn"], ["xn", "vdd", "xp"]][k % 2],
                           [["outp", "outn"], ["outn", "outp"]][k % 2]) for k in range(6)] + [dummy]
    feedback_x = drops["vdd"] - row_length(feedback, 3.0) / 2
    terminals = mos_row(feedback_x, pair_top - 5.0, 5.0, 3.0, feedback, "p")
    units = {"p": (["sp", "xp"], ["px"]), "n": (["sn", "xn"], ["px"]),
             "r": (["sr", "px"], ["px"]), "f": (["sf", "nf"], ["px"])}
    order = "pnpnnrfppnpn"
    sources = [dummy] + [units[key] for key in order] + [dummy]
    source_x = feedback_x - 5.0 - row_length(sources, 1.0)
    terminals += mos_row(source_x, pair_top - 12.0, 12.0, 1.0, sources, "p")
    for terminal in terminals:
        kind, _, net = terminal[:3]
        connect(terminal, gate_buses[net] if kind == "gate" or net == "px" else upper[net])
    ring_bottom = upper["nf"].y - 1.5
    guard_ring(ring_left, ring_bottom, ring_right, ring_top, "n")
    box("nwell", ring_left - 0.2, ring_bottom - 0.2, ring_right + 0.2, ring_top + 0.2)
    for bus in (switch_vdd, upper["vdd"]):
        bus.reach(ring_left + 0.25, ring_right - 0.25)
        via("via1", ring_left + 0.25, bus.y)
        via("via1", ring_right - 0.25, bus.y)
    # n+ strip across the ring keeps the x sources within latch-up reach of a tap
    tap_strip(ring_left, ring_right, switch_vdd.y - 0.9, "n")

    # followers, mirrored about the vdd drop
    follower_top = ring_bottom - 6.0
    followers = [follower(drops["outp"] - 3.5 - 12.5, follower_top, "xp", "outp"),
                 follower(drops["outn"] + 3.5, follower_top, "xn", "outn")]

    # NMOS block in one p+ ring
    nring_left, nring_top = 2.0, follower_top - 18.0
    inputs = {net: Bus("met2", nring_top - 1.5 - 1.0 * k, 0.5) for k, net in enumerate(["inp", "inn", "nbias"])}
    row_top = nring_top - 5.5
    lower = {net: Bus("met2", row_top - 12.5 - 1.0 * k, 0.5) for k, net in
             enumerate(["xp", "xn", "tailp", "tailn", "tail", "vss", "outp", "outn", "px"])}
    ground = (["vss", "vss"], ["tie"])
    halves = {"A": (["xp", "tailp", "xp"], ["inp", "inp"]), "B": (["xn", "tailn", "xn"], ["inn", "inn"])}
    pair = [ground] + [halves[key] for key in "ABBA"] + [ground]
    pair_x = drops["vdd"] - row_length(pair, 5.0) / 2
    tail = (["vss"] + ["vss", "tail"] * 10 + ["vss", "vss"], ["tie"] + ["nbias"] * 20 + ["tie"])
    tail_x = pair_x + row_length(pair, 5.0) + 1.0
    terminals = mos_row(pair_x, row_top - 11.0, 11.0, 5.0, pair, "n")
    terminals += mos_row(tail_x, row_top - 4.0, 4.0, 1.0, [tail], "n")
    for terminal in terminals:
        kind, _, net = terminal[:3]
        connect(terminal, inputs[net] if kind == "gate" else lower[net])
    tail_end = tail_x + row_length([tail], 1.0)

    # follower sinks, their diode and the unit sink, heads below
    sink_ground = Bus("met2", lower["px"].y - 1.0, 0.5)
    strip_y = sink_ground.y - 1.0
    sink_top = strip_y - 1.75
    sinks = {"P": (["vss", "outp", "vss"], ["nf", "nf"]), "N": (["vss", "outn", "vss"], ["nf", "nf"]),
             "D": (["vss", "nf", "vss"], ["nf", "nf"]), "R": (["px", "vss"], ["nbias"]), "x": ground}
    sink_gates = {net: Bus("met2", sink_top - 15.5 - 1.0 * k, 0.5) for k, net in enumerate(["nf", "nbias"])}
    x = tail_x
    terminals = []
    for keys, width in (("xPN", 13.6), ("DRD", 4.0), ("NPx", 13.6)):
        islands = [sinks[key] for key in keys]
        terminals += mos_row(x, sink_top - width, width, 1.0, islands, "n", flip=True)
        x += row_length(islands, 1.0) + 1.0
    for terminal in terminals:
        kind, _, net = terminal[:3]
        if kind == "gate" or net == "nf":
            connect(terminal, sink_gates[net])
        else:
            connect(terminal, sink_ground if net == "vss" else lower[net])

    # degeneration resistors
    names = ["x", "p", "n", "x"]
    res_x = drops["vdd"] - (4.0 * 3 + 2.85) / 2
    res_top = sink_top
    res_y = res_top - (17.8 + 2 * HEAD)
    heads = [resistor(res_x + 4.0 * k, res_y, 2.85, 17.8) for k in range(len(names))]
    implants(res_x, res_y, res_x + 4.0 * 3 + 2.85, res_top)
    bottom_vss = Bus("met2", res_y - 2.0, 0.5)
    for name, (bottom, top_head) in zip(names, heads):
        x, y = top_head
        bus = lower[{"x": "vss", "p": "tailp", "n": "tailn"}[name]]
        box("met1", x - 0.5, y, x + 0.5, bus.y + 0.16)
        via("via1", x, bus.y)
        bus.reach(x)
        if name == "x":
            x, y = bottom
            box("met1", x - 0.5, bottom_vss.y - 0.16, x + 0.5, y)
            via("via1", x, bottom_vss.y)
            bottom_vss.reach(x)
    (ax, ay), (bx, _) = heads[1][0], heads[2][0]
    via("via1", ax, ay)
    via("via1", bx, ay)
    box("met2", ax, ay - 0.3, bx, ay + 0.3)
    middle = (ax + bx) / 2
    stack(middle, ay, "met2", "met3")
    box("met3", middle - 0.25, ay, middle + 0.25, lower["tail"].y)
    via("via2", middle, lower["tail"].y)
    lower["tail"].reach(middle)

    # x-source resistors, vdd on the left
    segments = ["x"] + list(order[:5]) + ["r", "f"] + list(order[7:]) + ["x"]
    bar_x, bar_top = 8.0, nring_top - 3.0
    bar_heads = [resistor_across(bar_x, bar_top - 1.41 - 2.6 * k, 1.41, 129.0) for k in range(len(segments))]
    bar_end = bar_x + 129.0 + 2 * HEAD
    implants(bar_x, bar_top - 1.41 - 2.6 * (len(segments) - 1), bar_end, bar_top)
    lines = {net: bar_end + 1.5 + 1.0 * k for k, net in enumerate(["sp", "sn", "sr", "sf", "vss"])}
    vdd_line = 5.0
    for key, ((lx, ly), (rx, ry)) in zip(segments, bar_heads):
        net = {"p": "sp", "n": "sn", "r": "sr", "f": "sf", "x": "vss"}[key]
        box("met1", rx, ry - 0.3, lines[net] + 0.3, ry + 0.3)
        stack(lines[net], ry, "met1", "met3")
        if key == "x":
            box("met1", nring_left + 0.25, ly - 0.3, lx, ly + 0.3)
        else:
            box("met1", vdd_line - 0.3, ly - 0.3, lx, ly + 0.3)
            stack(vdd_line, ly, "met1", "met3")
    lowest = bar_heads[-1][1][1]
    for net in ("sp", "sn", "sr", "sf"):
        x = lines[net]
        box("met3", x - 0.25, lowest, x + 0.25, upper[net].y)
        via("via2", x, upper[net].y)
        upper[net].reach(x)
    box("met3", vdd_line - 0.25, bar_heads[-2][0][1], vdd_line + 0.25, upper["vdd"].y)
    via("via2", vdd_line, upper["vdd"].y)
    box("met3", lines["vss"] - 0.25, bottom_vss.y, lines["vss"] + 0.25, bar_heads[0][1][1])
    via("via2", lines["vss"], bottom_vss.y)
    bottom_vss.reach(lines["vss"])

    # px, nf and nbias between the rows
    nring_right = tail_end + 6.0
    for k, (net, high, low) in enumerate([("px", gate_buses["px"], lower["px"]), ("nf", upper["nf"], sink_gates["nf"]),
                                          ("nbias", inputs["nbias"], sink_gates["nbias"])]):
        x = tail_end + 1.5 + 1.0 * k
        for bus in (high, low):
            via("via2", x, bus.y)
            bus.reach(x)
        box("met3", x - 0.25, low.y, x + 0.25, high.y)

    nring_bottom = bottom_vss.y - 2.0
    guard_ring(nring_left, nring_bottom, nring_right, nring_top, "p")
    bottom_vss.reach(nring_left + 0.25, nring_right - 0.25)
    via("via1", nring_left + 0.25, bottom_vss.y)
    via("via1", nring_right - 0.25, bottom_vss.y)
    for bus in (lower["vss"], sink_ground):
        bus.reach(nring_right - 0.25)
        via("via1", nring_right - 0.25, bus.y)
    # p+ strip between the pair and the sinks keeps them within latch-up reach of a tap
    tap_strip(bar_end + 7.0, nring_right, strip_y, "p")

    # top-plate lines down to every bus they feed
    feeds = {"xp": [upper["xp"], lower["xp"], followers[0]["xp"]],
             "xn": [upper["xn"], lower["xn"], followers[1]["xn"]],
             "outp": [gate_buses["outp"], lower["outp"], followers[0]["outp"]],
             "outn": [gate_buses["outn"], lower["outn"], followers[1]["outn"]],
             "vdd": [switch_vdd, upper["vdd"], followers[0]["vdd"], followers[1]["vdd"]]}
    for pair_nets in (("xp", "xn"), ("outp", "outn")):
        bottom = min(bus.y for net in pair_nets for bus in feeds[net]) - 0.3
        for net in pair_nets:
            x = drops[net]
            box("met4", x - 0.6, bottom, x + 0.6, top_buses[net].y)
    for net, x in drops.items():
        if net == "vdd":
            box("met4", x - 0.6, min(bus.y for bus in feeds[net]) - 0.3, x + 0.6, top_buses[net].y)
        via("via4", x, top_buses[net].y)
        top_buses[net].reach(x)
        for bus in feeds[net]:
            stack(x, bus.y, "met2", "met4")
            bus.reach(x)
    via("via3", drops["vdd"], bottom_buses["vdd"].y)
    bottom_buses["vdd"].reach(drops["vdd"])

    # ports, and inner nets for the benches
    for net, bus in list(trim_buses.items()) + [("inp", inputs["inp"]), ("inn", inputs["inn"]),
                                                ("nbias", inputs["nbias"]), ("vss", bottom_vss)]:
        label(net, "met2", min(bus.xs), bus.y)
    for net in ("outp", "outn", "vdd"):
        label(net, "met4", drops[net], top_buses[net].y - 3.0)
    for net in ("xp", "xn"):
        text(net, "met4", drops[net], top_buses[net].y - 3.0)
    text("nf", "met2", min(upper["nf"].xs), upper["nf"].y)

    finish(cell)
