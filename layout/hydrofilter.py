# hydrofilter top level from the four block GDS into build/layout/hydrofilter.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import begin, box, finish, label, place, stack, via, vias  # noqa: E402

WIDTH, HEIGHT = 729.0, 367.0

# block origins
# The biquads share a baseline, so their MIM arrays and fifth-metal buses line up. The bias and the
# buffer share a column on the right, the bias below the signal band and the buffer above it.
FIRST = (13.0, 172.0)
SECOND = (FIRST[0] + 305.0, FIRST[1])
BIAS = (SECOND[0] + 300.0, FIRST[1] - 146.0)
BUFFER = (BIAS[0] + 5.0, FIRST[1] - 16.25)

# rings on fourth metal, vss outside and vdd inside
RING, INNER = 3.0, 5.0

# The pairs run on fifth metal between the biquads' vdd bus and their transistors, where the
# biquads have no fifth metal. Every drop into a block below was placed where that block has no
# third or fourth metal of its own.
PAIR_HIGH, PAIR_LOW = FIRST[1] - 24.0, FIRST[1] - 28.0
VDD_BUS = FIRST[1] - 19.4
NBIAS_LEVEL = BIAS[1] + 53.5
GAP_X = FIRST[0] + 299.5

# biquad2's vss label is on its source bus, deep in the block; the bus along its bottom edge is vss too
SECOND_GROUND = SECOND[1] - 138.66


def ring(inset):
    x0, y0, x1, y1 = inset, inset, WIDTH - inset, HEIGHT - inset
    for a, b, c, d in [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]:
        box("met4", a, b, c, d)


def drop(x, level, y):
    """From a fifth-metal wire at (x, level) to the second-metal bus at y, on fourth metal."""
    via("via4", x, level)
    box("met4", x - 0.4, min(level, y), x + 0.4, max(level, y))
    stack(x, y, "met2", "met4")


def signal(line, level, turn, bus):
    """Off a block's fourth-metal output line at level, along fifth metal, and into a bus at turn.
    Returns the length drawn."""
    via("via4", line, level)
    box("met5", line, level - 0.8, turn, level + 0.8)
    drop(turn, level, bus)
    return abs(turn - line) + abs(bus - level)


def pair(p, n, turn):
    """p and n each as (output line x, level, input bus y). The n wire turns where its length
    comes out equal to p's, since the output lines and the input buses are offset differently."""
    n_turn = turn + (n[0] - p[0]) + abs(p[2] - p[1]) - abs(n[2] - n[1])
    lengths = signal(*p[:2], turn, p[2]), signal(*n[:2], n_turn, n[2])
    assert abs(lengths[0] - lengths[1]) < 0.01, lengths


def main():
    begin("hydrofilter")
    first = place("biquad1", *FIRST)
    second = place("biquad2", *SECOND)
    bias = place("bias", *BIAS)
    buffer = place("buffer", *BUFFER)

    def line(block, net):
        return block[net].center().x

    def bus(block, net):
        return block[net].center().y

    # mid_p and mid_n, down into biquad2 right of its trim lines
    pair((line(first, "outp"), PAIR_LOW, bus(second, "inp")),
         (line(first, "outn"), PAIR_HIGH, bus(second, "inn")), SECOND[0] + 92.0)

    # pre_p and pre_n, up into the buffer's input buses
    pair((line(second, "outp"), PAIR_HIGH, bus(buffer, "inp")),
         (line(second, "outn"), PAIR_LOW, bus(buffer, "inn")), BUFFER[0] + 5.0)

    # nbias, well below the pairs
    nbias_x = SECOND[0] + 294.0
    box("met2", nbias_x - 0.25, bias["nbias"].bottom, bias["nbias"].left + 1.0, bias["nbias"].top)
    stack(nbias_x, NBIAS_LEVEL, "met2", "met5")
    first_drop, second_drop = FIRST[0] + 240.0, SECOND[0] + 125.0
    box("met5", first_drop, NBIAS_LEVEL - 0.8, nbias_x, NBIAS_LEVEL + 0.8)
    drop(first_drop, NBIAS_LEVEL, bus(first, "nbias"))
    drop(second_drop, NBIAS_LEVEL, bus(second, "nbias"))

    # pbias, up the right side of the column to the buffer's top edge
    lane, start, end = BIAS[0] + 98.5, bias["pbias"], buffer["pbias"]
    box("met2", start.right - 1.0, start.bottom, lane + 0.25, start.top)
    box("met3", lane - 0.25, start.center().y, lane + 0.25, end.center().y)
    via("via2", lane, start.center().y)
    via("via2", lane, end.center().y)
    box("met2", end.right - 1.0, end.bottom, lane + 0.25, end.top)

    # ien
    ien_x = SECOND[0] + 291.0
    box("met2", ien_x - 0.25, bias["ien"].bottom, bias["ien"].left + 1.0, bias["ien"].top)
    via("via2", ien_x, bus(bias, "ien"))
    box("met3", ien_x - 0.25, 0.0, ien_x + 0.25, bus(bias, "ien"))
    label("ien", "met3", ien_x, 0.25)

    # inputs
    for net, x in (("inp", FIRST[0] + 176.0), ("inn", FIRST[0] + 179.5)):
        box("met3", x - 0.25, 0.0, x + 0.25, bus(first, net))
        via("via2", x, bus(first, net))
        label(net, "met3", x, 0.25)

    # trims
    # biquad1's trim buses run out to the left edge, and on their right ends step down the gap
    # to biquad2's, so biquad2's trims pass through biquad1.
    for k in range(4):
        net = f"trim{k}"
        upper, lower = first[net], second[net]
        box("met2", 0.0, upper.bottom, upper.left + 1.0, upper.top)
        label(net, "met2", 0.25, upper.center().y)
        step = GAP_X + 1.5 - k
        box("met2", upper.right - 1.0, upper.bottom, step + 0.25, upper.top)
        box("met2", step - 0.25, lower.bottom, step + 0.25, upper.top)
        box("met2", step - 0.25, lower.bottom, lower.left + 1.0, lower.top)

    # outputs
    for net, x in (("outp", BUFFER[0] - 4.5), ("outn", BUFFER[0] - 2.5)):
        end = buffer[net]
        box("met2", x - 0.25, end.bottom, end.left + 1.0, end.top)
        via("via2", x, end.center().y)
        box("met3", x - 0.25, end.center().y, x + 0.25, HEIGHT)
        label(net, "met3", x, HEIGHT - 0.25)

    # supply rings
    # vdd is the inner ring, so it reaches the edge on fifth metal over the vss ring.
    ring(0.0)
    ring(INNER)
    vias("via4", INNER, 258.0, INNER + RING, 262.0)
    box("met5", 0.0, 258.0, INNER + RING, 262.0)
    label("vss", "met4", 0.25, 250.0)
    label("vdd", "met5", 0.25, 260.0)

    # vdd to the biquads
    # Their fifth-metal vdd buses span x = 7 to 288 (biquad1) and 5.25 to 282.75 (biquad2) in
    # their own frames. Biquad1's is fed from the left ring, and a bar across the gap joins the
    # two and takes a strap from the top ring between the MIM arrays.
    vias("via4", INNER, VDD_BUS - 2.0, INNER + RING, VDD_BUS + 2.0)
    box("met5", INNER, VDD_BUS - 2.0, FIRST[0] - 1.0, VDD_BUS + 2.0)
    box("met5", FIRST[0] - 1.0, VDD_BUS - 1.0, FIRST[0] + 8.0, VDD_BUS + 1.0)
    box("met5", FIRST[0] + 287.0, VDD_BUS - 1.0, SECOND[0] + 6.25, VDD_BUS + 1.0)
    box("met4", GAP_X - 2.0, VDD_BUS - 1.0, GAP_X + 2.0, HEIGHT - INNER)
    vias("via4", GAP_X - 2.0, VDD_BUS - 1.0, GAP_X + 2.0, VDD_BUS + 1.0)

    # vss from the biquads' bottom buses to the outer ring
    for ground, xs in ((bus(first, "vss"), [FIRST[0] + x for x in (20.0, 60.0, 100.0, 225.0)]),
                       (SECOND_GROUND, [SECOND[0] + x for x in (30.0, 100.0, 170.0)])):
        for x in xs:
            box("met3", x - 0.6, 0.0, x + 0.6, ground + 0.25)
            vias("via2", x - 0.6, ground - 0.25, x + 0.6, ground + 0.25)
            vias("via3", x - 0.6, 0.0, x + 0.6, RING)

    # bias and buffer supplies to the right rings
    for source, net, inset in ((bias, "vdd", INNER), (bias, "vss", 0.0), (buffer, "vss", 0.0)):
        end = source[net]
        box("met2", end.right - 1.0, end.bottom, WIDTH - inset, end.top)
        vias("via2", WIDTH - inset - RING, end.bottom, WIDTH - inset, end.top)
        vias("via3", WIDTH - inset - RING, end.bottom, WIDTH - inset, end.top)
    x, y = buffer["vdd"].center().x, bus(buffer, "vdd")
    vias("via2", x - 1.0, y - 0.25, x + 1.0, y + 0.25)
    vias("via3", x - 1.0, y - 0.25, x + 1.0, y + 0.25)
    box("met4", x - 1.0, y - 0.5, WIDTH - INNER, y + 0.5)

    finish("hydrofilter")


main()
