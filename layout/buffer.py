# buffer drawn from SKY130 layers into build/layout/buffer.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import SD, Bus, box, begin, centred, connect, finish, guard_ring, label, mos_row, via  # noqa: E402

# followers: 50/0.35 fingers ABBA BAAB in six n-well islands, each on its own output
# The row is its own mirror image with p and n swapped, so both outputs carry the same well
# and junction capacitance, and each side has two fingers of either orientation.
FINGER_W, FINGER_L = 50.0, 0.35
WELLS = [
    ("outp", ["tie", "outp", "vss"], ["tie", "inp"]),
    ("outn", ["outn", "vss", "outn"], ["inn", "inn"]),
    ("outp", ["vss", "outp"], ["inp"]),
    ("outn", ["outn", "vss"], ["inn"]),
    ("outp", ["outp", "vss", "outp"], ["inp", "inp"]),
    ("outn", ["vss", "outn", "tie"], ["inn", "tie"]),
]
# well edge to tap 0.18, tap 0.5, tap to diffusion 0.27
TAP_INSET, TAP_W, TAP_GAP = 0.18, 0.5, 0.27
WELL_SPACE, RING_TO_WELL = 1.4, 1.2

# sources: 8/1 units in pairs on one drain, p and n alternating
# Three pairs a side cannot share one centroid in a single row, so the pairs alternate and
# mirror like the followers, and the two centroids sit one pair (3 um) apart.
UNIT_W, UNIT_L = 8.0, 1.0
DRAINS = ["outp", "outn"] * 3


def substrate_strip(x0, y0, x1, y1):
    box("tap", x0, y0, x1, y1)
    box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("li", x0, y0, x1, y1)
    for cy in centred(y0 + 0.6, y1 - 0.6, 0.17, 0.34):
        box("licon", (x0 + x1) / 2 - 0.085, cy - 0.085, (x0 + x1) / 2 + 0.085, cy + 0.085)


def well_tap(x, y, height, net):
    """n+ tap strip in a follower well, strapped on first metal; returns it as a terminal."""
    box("tap", x, y, x + TAP_W, y + height)
    box("li", x + 0.165, y + 0.1, x + 0.335, y + height - 0.1)
    for cy in centred(y + 0.1, y + height - 0.1, 0.17, 0.34):
        box("licon", x + 0.165, cy - 0.085, x + 0.335, cy + 0.085)
    mcons = centred(y + 0.2, y + height - 0.2, 0.17, 0.36)
    for cy in mcons:
        box("mcon", x + 0.165, cy - 0.085, x + 0.335, cy + 0.085)
    box("met1", x + 0.075, mcons[0] - 0.145, x + 0.425, mcons[-1] + 0.145)
    return ("sd", x + 0.25, net, mcons[0] - 0.145, mcons[-1] + 0.145, 0.35)


def main():
    begin("buffer")

    # follower row, gate heads below; p+ ring with a strip between every two islands
    # The gates are contacted at the bottom only. Each finger's 7 kohm of poly adds about
    # 10 uV of noise over 5 MHz differentially, which the capacitance extraction does not show.
    widths = [2 * (TAP_INSET + TAP_W + TAP_GAP) + len(sd) * SD + len(gates) * FINGER_L for _, sd, gates in WELLS]
    ring_left, ring_right = 0.0, 2 * RING_TO_WELL + sum(widths) + (len(WELLS) - 1) * WELL_SPACE
    ring_bottom = -1.5
    gate_buses = {net: Bus("met2", ring_bottom - 1.0 - 1.0 * k, 0.5) for k, net in enumerate(["inp", "inn"])}
    lower = {net: Bus("met2", FINGER_W + 1.2 + 1.0 * k, 0.5) for k, net in enumerate(["vss", "outp", "outn"])}
    ring_top = lower["outn"].y + 1.1
    guard_ring(ring_left, ring_bottom, ring_right, ring_top, "p")
    x = ring_left + RING_TO_WELL
    for k, (net, sd_nets, gate_nets) in enumerate(WELLS):
        well_width = widths[k]
        diffusion = well_width - 2 * (TAP_INSET + TAP_W + TAP_GAP)
        box("nwell", x, -0.18, x + well_width, FINGER_W + 0.18)
        left_tap, right_tap = x + TAP_INSET, x + well_width - TAP_INSET - TAP_W
        start = left_tap + TAP_W + TAP_GAP
        terminals = mos_row(start, 0.0, FINGER_W, FINGER_L, [(sd_nets, gate_nets)], "p", flip=True)
        terminals += [well_tap(left_tap, 0.0, FINGER_W, net), well_tap(right_tap, 0.0, FINGER_W, net)]
        # n+ implant up to the row's p+ implant, so the two abut
        box("nsdm", left_tap - 0.125, -0.125, start - 0.125, FINGER_W + 0.125)
        box("nsdm", start + diffusion + 0.125, -0.125, right_tap + TAP_W + 0.125, FINGER_W + 0.125)
        for terminal in terminals:
            connect(terminal, (gate_buses if terminal[0] == "gate" else lower)[terminal[2]])
        if k:
            middle = x - WELL_SPACE / 2
            substrate_strip(middle - 0.25, ring_bottom, middle + 0.25, ring_top)
        x += well_width + WELL_SPACE
    for x in (ring_left + 0.25, ring_right - 0.25):
        via("via1", x, lower["vss"].y)
        lower["vss"].reach(x)

    # source row in its own n-well and n+ ring to vdd, gate heads above
    sd_nets = ["vdd", "vdd"]
    for drain in DRAINS:
        sd_nets += [drain, "vdd"]
    sd_nets.append("vdd")
    gate_nets = ["tie"] + ["pbias"] * (len(sd_nets) - 3) + ["tie"]
    row_length = len(sd_nets) * SD + len(gate_nets) * UNIT_L
    row_x = (ring_left + ring_right - row_length) / 2
    well_bottom = ring_top + 0.45
    nring_bottom = well_bottom + 0.2
    upper = {net: Bus("met2", nring_bottom + 1.1 + 1.0 * k, 0.5) for k, net in enumerate(["outp", "outn", "vdd"])}
    row_y = upper["vdd"].y + 1.1
    nring_left, nring_right, nring_top = row_x - 0.9, row_x + row_length + 0.9, row_y + UNIT_W + 1.5
    pbias = Bus("met2", nring_top + 0.8, 0.5)
    for terminal in mos_row(row_x, row_y, UNIT_W, UNIT_L, [(sd_nets, gate_nets)], "p"):
        connect(terminal, pbias if terminal[0] == "gate" else upper[terminal[2]])
    guard_ring(nring_left, nring_bottom, nring_right, nring_top, "n")
    box("nwell", nring_left - 0.2, well_bottom, nring_right + 0.2, nring_top + 0.2)
    for x in (nring_left + 0.25, nring_right - 0.25):
        via("via1", x, upper["vdd"].y)
        upper["vdd"].reach(x)

    # outputs: each row has its own output buses, since straps from the two rows would cross on
    # a shared one, and the pairs are joined on third metal at both ends
    jumpers = [("outp", ring_left + 1.6), ("outn", ring_left + 2.6), ("outn", ring_right - 1.6), ("outp", ring_right - 2.6)]
    for net, x in jumpers:
        for bus in (lower[net], upper[net]):
            via("via2", x, bus.y)
            bus.reach(x)
        box("met3", x - 0.25, lower[net].y, x + 0.25, upper[net].y)

    # ports
    for net, bus in (("inp", gate_buses["inp"]), ("inn", gate_buses["inn"]), ("vss", lower["vss"]),
                     ("vdd", upper["vdd"]), ("pbias", pbias)):
        label(net, "met2", min(bus.xs), bus.y)
    for net in ("outp", "outn"):
        label(net, "met2", max(lower[net].xs), lower[net].y)

    finish("buffer")


main()
