# bias drawn from SKY130 layers into build/layout/bias.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import (HEAD, SD, Bus, box, begin, centred, connect, finish, guard_ring, implants, label, mos_row, resistor, stack, via)  # noqa: E402

# core resistor, four segments in series with a dummy at each end
RESISTOR_W, RESISTOR_L, RESISTOR_PITCH = 5.73, 31.29, 7.0
RESISTOR_X, RESISTOR_Y = 2.0, 1.0

# NMOS rings, their lower buses, the channel and the PMOS rings, bottom to top
NMOS_RING_BOTTOM = 37.5
NMOS_Y = NMOS_RING_BOTTOM + 5.0
NMOS_RING_TOP = NMOS_RING_BOTTOM + 10.6
CHANNEL_Y = NMOS_RING_TOP + 1.4
PMOS_RING_BOTTOM = CHANNEL_Y + 12.3
PMOS_Y = PMOS_RING_BOTTOM + 1.7
MIDDLE_Y = PMOS_Y + 5.0
UPPER_ROW_Y = MIDDLE_Y + 4.25
TOP_Y = UPPER_ROW_Y + 9.25
PMOS_RING_TOP = TOP_Y + 4.3

LEFT_X = 2.0
RIGHT_X = 41.5
MIM = 25.0


def row(x, y, parts, kind, flip=False, gap=0.8):
    """Islands of several sizes side by side, each part given as (w, l, islands, route).
    Returns the terminals, each with its route, and the right end of the row."""
    placed, start = [], x
    for w, l, islands, route in parts:
        for terminal in mos_row(x, y, w, l, islands, kind, flip=flip):
            placed.append((terminal, route))
        x += sum(len(sd) * SD + len(gates) * l for sd, gates in islands) + 0.6 * (len(islands) - 1) + gap
    # one implant over the row, so that islands of unequal width leave no narrow notch
    tallest = max(w for w, _, _, _ in parts)
    box("psdm" if kind == "p" else "nsdm", start - 0.125, y - 0.125, x - gap + 0.125, y + tallest + 0.125)
    return placed, x - gap


def wire(placed, buses):
    for terminal, route in placed:
        kind, _, net = terminal[:3]
        connect(terminal, buses[route.get((kind, net), route.get(net, net))])


def jumper(x, buses):
    """Third-metal line at x joining the given buses."""
    ys = [bus.y for bus in buses]
    box("met3", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
    for bus in buses:
        via("via2", x, bus.y)
        bus.reach(x)


def ring_taps(ring, buses):
    x0, x1 = ring
    for bus in buses:
        for x in (x0 + 0.25, x1 - 0.25):
            via("via1", x, bus.y)
            bus.reach(x)


def mim(x, y, bottom_tab, top_line):
    """25 um square MIM whose bottom plate tab and top plate line run to the given buses."""
    box("capm", x, y, x + MIM, y + MIM)
    box("met3", x - 0.5, y - 0.5, x + MIM + 0.5, y + MIM + 0.5)
    box("met4", x + 0.5, y + 0.5, x + MIM - 0.5, y + MIM - 0.5)
    for cx in centred(x + 1.0, x + MIM - 1.0, 0.2, 2.0):
        for cy in centred(y + 1.0, y + MIM - 1.0, 0.2, 2.0):
            box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    tab_x, line_x = x + 1.0, x + 5.5
    box("met3", tab_x - 0.5, bottom_tab.y - 0.25, tab_x + 0.5, y)
    via("via2", tab_x, bottom_tab.y)
    bottom_tab.reach(tab_x)
    box("met4", line_x - 0.5, top_line.y - 0.25, line_x + 0.5, y + 1.0)
    stack(line_x, top_line.y, "met2", "met4")
    top_line.reach(line_x)


def main():
    begin("bias")

    # shared buses
    vss = Bus("met2", NMOS_RING_BOTTOM + 1.5, 0.5)
    rtop = Bus("met2", NMOS_RING_BOTTOM + 2.5, 0.5)
    below = {net: Bus("met2", NMOS_RING_BOTTOM + 2.5 + k, 0.5) for k, net in enumerate(["kick", "nbias"])}
    lower = {net: Bus("met2", CHANNEL_Y + k, 0.5) for k, net in
             enumerate(["ien", "enx", "kp", "kick", "nbias", "pcore", "enb", "pbias"])}
    upper_left = {net: Bus("met2", CHANNEL_Y + 8.0 + k, 0.5) for k, net in enumerate(["nbias", "pcore"])}
    upper_right = {net: Bus("met2", CHANNEL_Y + 8.0 + k, 0.5) for k, net in enumerate(["kp", "enx", "kick", "enb"])}
    middle = {net: Bus("met2", MIDDLE_Y + k, 0.5) for k, net in enumerate(["vdd", "enx", "pbias", "pcore"])}
    top_buses = {net: Bus("met2", TOP_Y + k, 0.5) for k, net in enumerate(["vss", "enb", "pbias", "vdd"])}
    vdd = top_buses["vdd"]

    # core resistor
    heads = [resistor(RESISTOR_X + RESISTOR_PITCH * k, RESISTOR_Y, RESISTOR_W, RESISTOR_L) for k in range(6)]
    right = RESISTOR_X + RESISTOR_PITCH * 5 + RESISTOR_W
    implants(RESISTOR_X, RESISTOR_Y, right, RESISTOR_Y + RESISTOR_L + 2 * HEAD)
    for first, end in [(1, 0), (2, 1), (3, 0)]:
        (ax, ay), (bx, _) = heads[first][end], heads[first + 1][end]
        box("met1", ax, ay - 1.0, bx, ay + 1.0)
    for k in (0, 5):
        (x, bottom), (_, top_head) = heads[k]
        box("met1", x - 1.0, bottom, x + 1.0, top_head)
    for k, bus in [(0, vss), (1, rtop), (4, vss), (5, vss)]:
        x, y = heads[k][1]
        stack(x, y, "met1", "met3")
        box("met3", x - 0.25, y, x + 0.25, bus.y)
        via("via2", x, bus.y)
        bus.reach(x)

    # core NMOS row, diode group A (w=2) and ratio group B (w=4) in the order A BB AA BB A B AA BB A
    a_end_left = (2.0, 1.0, [(["vss", "vss", "nbias"], ["tie", "nbias"])], {})
    a_end_right = (2.0, 1.0, [(["nbias", "vss", "vss"], ["nbias", "tie"])], {})
    a_pair = (2.0, 1.0, [(["vss", "nbias", "vss"], ["nbias", "nbias"])], {})
    a_one = (2.0, 1.0, [(["vss", "nbias"], ["nbias"])], {})
    b_pair = (4.0, 1.0, [(["rtop", "pcore", "rtop"], ["nbias", "nbias"])], {})
    b_one = (4.0, 1.0, [(["pcore", "rtop"], ["nbias"])], {})
    core_parts = [a_end_left, b_pair, a_pair, b_pair, a_one, b_one, a_pair, b_pair, a_end_right]
    core, core_end = row(LEFT_X + 2.0, NMOS_Y, core_parts, "n", gap=0.6)
    wire(core, {"vss": vss, "rtop": rtop, "nbias": lower["nbias"], "pcore": lower["pcore"]})
    core_ring = (LEFT_X, core_end + 2.0)
    guard_ring(core_ring[0], NMOS_RING_BOTTOM, core_ring[1], NMOS_RING_TOP, "p")

    # enable, start-up and pbias sinks
    # xmsk and xmoffn drain downwards, because their l=0.15 gate heads leave no room for a strap beside them.
    down = {("sd", "kick"): "kick_below", ("sd", "nbias"): "nbias_below"}
    small_n = [
        (2.0, 4.0, [(["enx", "vss", "enx", "vss", "ien"], ["ien"] * 4), (["vss", "kp"], ["ien"])], {}),
        (2.0, 2.0, [(["vss", "vss"], ["kick"])], {}),
        (1.0, 1.0, [(["nbias", "pcore"], ["kick"])], {}),
        (1.0, 0.15, [(["kick", "vss", "nbias"], ["enx", "enx"])], down),
        (1.0, 0.5, [(["vss", "enb"], ["enx"])], {}),
        (4.0, 1.0, [(["kick", "vss", "pbias", "vss"], ["nbias"] * 3)], {}),
    ]
    small_row, small_end = row(RIGHT_X + 2.0, NMOS_Y, small_n, "n")
    wire(small_row, {**lower, "vss": vss, "kick_below": below["kick"], "nbias_below": below["nbias"]})
    small_ring = (RIGHT_X, small_end + 2.0)
    guard_ring(small_ring[0], NMOS_RING_BOTTOM, small_ring[1], NMOS_RING_TOP, "p")
    ring_taps(core_ring, [vss])
    ring_taps(small_ring, [vss])

    # PMOS mirror, diode group A (xmp3) between two pairs of outputs B (xmp4), gate heads down
    mirror_sd = ["vdd", "vdd", "nbias", "vdd", "pcore", "vdd", "nbias", "vdd", "vdd"]
    mirror_gates = ["tie"] + ["pcore"] * 6 + ["tie"]
    mirror, mirror_end = row(LEFT_X + 2.0, PMOS_Y, [(20.0, 2.0, [(mirror_sd, mirror_gates)], {})], "p", flip=True)
    wire(mirror, {**upper_left, "vdd": vdd})
    mirror_ring = (LEFT_X, mirror_end + 2.0)
    guard_ring(mirror_ring[0], PMOS_RING_BOTTOM, mirror_ring[1], PMOS_RING_TOP, "n")

    # start-up diodes and pull-up, inverter and enx load, gate heads down to the channel
    small_p = [
        (1.0, 4.0, [(["vdd", "kp", "vdd", "kp", "vdd"], ["kp"] * 4)], {}),
        (0.5, 4.0, [(["vdd", "kick"], ["kp"])], {}),
        (1.0, 0.5, [(["vdd", "enb"], ["enx"])], {}),
        (4.0, 4.0, [(["vdd", "vdd"], ["enx"])], {}),
    ]
    first_row, first_end = row(RIGHT_X + 2.0, PMOS_Y, small_p, "p", flip=True)
    wire(first_row, {**upper_right, "vdd": middle["vdd"]})

    # enable pull-up, disable switches and the pbias diode, gate heads up
    upper_p = [
        (0.5, 20.0, [(["vdd", "enx"], ["vss"])], {}),
        (1.0, 0.15, [(["pbias", "vdd", "pcore"], ["enb", "enb"])], {}),
        (8.0, 1.0, [(["vdd", "pbias", "vdd"], ["pbias", "pbias"])], {("gate", "pbias"): "pbias_top"}),
    ]
    upper_row, second_end = row(RIGHT_X + 2.0, UPPER_ROW_Y, upper_p, "p")
    wire(upper_row, {**middle, "vss": top_buses["vss"], "enb": top_buses["enb"], "pbias_top": top_buses["pbias"]})
    pmos_ring = (RIGHT_X, max(first_end, second_end) + 2.0)
    guard_ring(pmos_ring[0], PMOS_RING_BOTTOM, pmos_ring[1], PMOS_RING_TOP, "n")
    box("nwell", LEFT_X - 0.2, PMOS_RING_BOTTOM - 0.2, pmos_ring[1] + 0.2, PMOS_RING_TOP + 0.2)
    ring_taps(mirror_ring, [vdd])
    ring_taps(pmos_ring, [vdd, middle["vdd"]])

    # third-metal lines between the bus sets
    jumper(mirror_end + 4.0, [lower["nbias"], upper_left["nbias"]])
    jumper(mirror_end + 5.0, [lower["pcore"], upper_left["pcore"]])
    lane = max(small_ring[1], pmos_ring[1]) + 1.5
    lines = [
        [vss, top_buses["vss"]],
        [below["kick"], lower["kick"], upper_right["kick"]],
        [below["nbias"], lower["nbias"]],
        [lower["enx"], upper_right["enx"], middle["enx"]],
        [lower["kp"], upper_right["kp"]],
        [lower["pcore"], middle["pcore"]],
        [lower["enb"], upper_right["enb"], top_buses["enb"]],
        [lower["pbias"], middle["pbias"], top_buses["pbias"]],
    ]
    for k, buses in enumerate(lines):
        jumper(lane + k, buses)

    # decoupling, xcn on nbias below the small NMOS ring and xcp on pbias above the PMOS rings
    mim(RIGHT_X + 5.0, NMOS_RING_BOTTOM - MIM - 4.5, vss, below["nbias"])
    mim(RIGHT_X + 5.0, PMOS_RING_TOP + 2.7, vdd, top_buses["pbias"])

    # ports, then the inner nets that the whole-filter benches read
    for net, bus in [("vdd", vdd), ("vss", vss), ("ien", lower["ien"]), ("nbias", lower["nbias"]),
                     ("pbias", lower["pbias"]), ("enx", lower["enx"]), ("enb", lower["enb"]),
                     ("pcore", lower["pcore"]), ("rtop", rtop), ("kick", lower["kick"]), ("kp", lower["kp"])]:
        label(net, "met2", min(bus.xs), bus.y)

    finish("bias")


main()
