# biquad6c drawn from SKY130 layers into build/layout/biquad6c.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pmos_biquad  # noqa: E402
from sky130 import HEAD, SD, Bus, box, connect, draw_array, implants, mos_row, resistor, text, via  # noqa: E402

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


# Units from the centre outwards on the left; the right side is the mirror with p and n
# exchanged. The first moments of p and n agree on each side, because the units start three
# pitches out from the centre (A, a: input pair p, n; B, b: feedback pair p, n).
PAIR_ORDER = "AbBaAbABaBbBAba"
SINK_ORDER = "pnpnppnpnpnpnpn"
PAIR_UNITS = {"A": ("s1p", "xp", "inp"), "a": ("s1n", "xn", "inn"),
              "B": ("s2p", "xp", "outp"), "b": ("s2n", "xn", "outn")}
SINK_UNITS = {"p": ("sp", "xp"), "n": ("sn", "xn")}
SWAP = {"A": "a", "a": "A", "B": "b", "b": "B", "p": "n", "n": "p"}

# res_high_po segments: sinks and replica w = 2.85 l = 16, pair sources w = 2.85 l = 17.1 and 16
SEGMENT_W, SEGMENT_L, SEGMENT_PITCH = 2.85, 16.0, 4.0
PAIR_SOURCE_L = {"1": 17.1, "2": 16.0}

# x-source copy units by source node, the reference and the copy around the cascode bias unit
UNITS = ["sq1", "sb", "sc1"]


def main():
    section = pmos_biquad.Section("biquad6c")
    # MIM arrays and their buses: top plates on met5 (band A), bottom plates on met3 (band B)
    bottom_buses = {"vdd": Bus("met3", -22.5, 0.6)}
    for k, net in enumerate(C1["bottoms"][1:] + C2["bottoms"][1:], 1):
        bottom_buses[net] = Bus("met3", -22.5 - 1.2 * k, 0.6)
    for array in (C1, C2):
        draw_array(array, pmos_biquad.assign_units(array), section.top_buses, bottom_buses)

    # top-plate nets come down on met4 in the last gaps of the C2 array and past its edge
    line_x = dict(zip(["xp", "xn", "outp", "outn", "vdd"], [322.0, 336.5, 352.0, 358.0, 364.0]))

    # PMOS block in one n-well and one n+ ring: trim switches above the pair row
    # C1 and C2 switches have their own finger widths, in step with their units
    trim_y = section.ring_top - 11.0
    section.trim_switches(trim_y, [("1", 4.865), ("2", 4.125)], bottom_buses, space=1.0)

    # pair row: 15 two-finger units a side of the replica, each unit its own island on its own
    # source, a dummy unit at each end and next to the replica
    pair_y = section.pair_buses(trim_y, ["vdd", "xp", "xn", "nx", "s1p", "s1n", "s2p", "s2n"])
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
    right_x = 2 * centre - 8.0 - side_length
    for x, islands in ((8.0, left), (centre - replica_length / 2, replica), (right_x, right)):
        for terminal in mos_row(x, pair_y, 6.0, 3.0, islands, "p"):
            connect(terminal, section.pair_bus(terminal))
    section.pmos_ring(right_x + side_length + 1.5)

    # NMOS row: follower sinks at the ends, then one-finger sink units mirrored about the replica
    # diode, which has a dummy on each side of each finger
    spare = (["vss", "vss"], ["tie"])
    islands = [(["vss", "outp", "vss", "outp", "vss", "outp", "vss"], ["nbias"] * 6), spare]
    islands += [(list(SINK_UNITS[key]), ["nx"]) for key in reversed(SINK_ORDER)]
    islands += [spare, (["sr", "nx"], ["nx"]), spare, (["nx", "sr"], ["nx"]), spare]
    islands += [(list(SINK_UNITS[SWAP[key]])[::-1], ["nx"]) for key in SINK_ORDER]
    islands += [spare, (["vss", "outn", "vss", "outn", "vss", "outn", "vss"], ["nbias"] * 6)]
    section.sink_row(islands, UNITS, gap=10.0)

    # sink and replica segments: the replica string in the middle, each sink's two segments
    # mirrored about it, then the pair-source segments, dummies at both ends of each group
    names = ["x", "p", "n"] + ["d"] * 15 + ["n", "p", "x"] + ["x", "2p", "1p", "1n", "2n", "x"]
    res_x = 18.0
    res_y = section.sink_y - 8.0 - (SEGMENT_L + 2 * HEAD)
    heads = [resistor(res_x + SEGMENT_PITCH * k, res_y, SEGMENT_W, PAIR_SOURCE_L.get(name[0], SEGMENT_L))
             for k, name in enumerate(names)]
    group_right = res_x + SEGMENT_PITCH * (len(names) - 1) + SEGMENT_W
    implants(res_x, res_y, group_right, res_y + PAIR_SOURCE_L["1"] + 2 * HEAD)
    section.ground_bus(res_y)
    lift, to_ground, sources = section.lift, section.to_ground, section.sources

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
            lift(top_head, section.upper["s" + name], 0.7)
            lift(bottom, section.upper["vdd"], -0.7)
    section.copy_resistors(group_right + 4.0)

    # copy NMOS: tail and cascode fingers between dummies, then the reference finger and the bias diode
    section.copy_devices([(["vss", "vss", "tq", "cm", "tq", "vss", "vss"], ["tie", "nbias", "pb", "pb", "nbias", "tie"]),
                          (["pq", "vss"], ["nbias"]), (["rb", "pb"], ["pb"])])
    section.nmos_ring()
    # cm goes up past the right end of the x-source strings, whose lifts fill the copy's width
    section.copy_wiring(section.nring_right - 1.5)

    # followers right of the PMOS block, two fingers of 5 um (w=10, for the input pair's headroom)
    section.outputs(line_x, line_x["vdd"] + 6.0, 5.0, bottom_buses)

    # ports, then the inner nets that the benches probe
    section.ports()
    for net in ("xp", "xn"):
        text(net, "met4", line_x[net], section.top_buses[net].y - 3.0)
    for net in ("s1p", "s1n"):
        text(net, "met2", min(section.upper[net].xs), section.upper[net].y)
    section.finish()


main()
