# biquad2 drawn from SKY130 layers into build/layout/biquad2.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pmos_biquad  # noqa: E402
from sky130 import HEAD, SD, Bus, box, connect, draw_array, implants, label, mos_row, resistor, via  # noqa: E402

# MIM array: 158 active units on 18 x 9 places in a ring of dummies, C1 and C2 together
TRACKS = ["xp", "outp", "vdd", "outn", "xn"]
ARRAY = {
    "x": 0.0, "unit": (12.5, 12.5), "pitch": (14.5, 17.0), "size": (20, 11),
    "tracks": {net: 1.25 + 2.5 * k for k, net in enumerate(TRACKS)}, "centre": 1,
    "groups": [[("xp", "vdd", 8), ("xn", "vdd", 8)]]
              + [[("xp", f"c1p{b}", 2 ** b), ("xn", f"c1n{b}", 2 ** b)] for b in range(4)]
              + [[("outp", "vdd", 26), ("outn", "vdd", 26)]]
              + [[("outp", f"c2p{b}", 2 ** (b + 1)), ("outn", f"c2n{b}", 2 ** (b + 1))] for b in range(4)],
    "bottoms": ["vdd"] + [f"c{c}{s}{b}" for c in "12" for s in "pn" for b in range(4)],
}

# res_high_po degeneration segments, w = 2.85
DEGENERATION_L, DEGENERATION_PITCH = 32.0, 4.0

# x-source copy units by source node, references and copies interleaved around the cascode bias unit
UNITS = ["sq1", "sc1", "sc2", "sq2", "sb", "sq3", "sc3", "sc4", "sq4"]


def main():
    section = pmos_biquad.Section("biquad2")
    # MIM array and its buses: top plates on met5 (band A), bottom plates on met3 (band B)
    bottom_buses = {net: Bus("met3", -22.5 - 1.2 * k, 0.6) for k, net in enumerate(ARRAY["bottoms"])}
    draw_array(ARRAY, pmos_biquad.assign_units(ARRAY), section.top_buses, bottom_buses)

    # top-plate nets come down on met4 in the gaps between array columns
    line_x = {net: ARRAY["pitch"][0] * column - 1.0 for net, column in
              zip(["xp", "xn", "outp", "outn", "vdd"], [10, 11, 12, 13, 14])}

    # PMOS block in one n-well and one n+ ring: trim switches above the M1/M2 row
    trim_y = section.ring_top - 9.0
    section.trim_switches(trim_y, [("12", 3.0)], bottom_buses, doubled="2")

    # M1/M2 row: p and n pairs share one centroid, the replica sits in the middle
    # units of w=6: the first biquad's six-unit feedback pair lowered the density that they copy
    # cm between inp and inn, so what it picks up from them is common mode
    pair_y = section.pair_buses(trim_y, ["vdd", "xp", "xn", "nx"])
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
    for terminal in mos_row(8.0, pair_y, 6.0, 3.0, islands, "p"):
        connect(terminal, section.pair_bus(terminal))
    section.pmos_ring(8.0 + sum(len(sd) * SD + len(gates) * 3.0 + 0.6 for sd, gates in islands) - 0.6 + 1.5)

    # NMOS row: follower sinks at the ends, dummies, the x sinks around their diode
    kinds = {"p": (["sp", "xp", "sp"], ["nx", "nx"]), "n": (["sn", "xn", "sn"], ["nx", "nx"]),
             "d": (["sr", "nx", "sr"], ["nx", "nx"]), "x": (["vss", "vss"], ["tie"]),
             "P": (["vss", "outp", "vss", "outp", "vss", "outp", "vss"], ["nbias"] * 6),
             "N": (["vss", "outn", "vss", "outn", "vss", "outn", "vss"], ["nbias"] * 6)}
    section.sink_row([kinds[key] for key in "PxpnnpnppdnnpnppnxN"], UNITS)

    # degeneration resistors: dummies at the ends, the diode string around the two sinks
    names = ["x", "d1", "d2", "d3", "p", "d4", "n", "d5", "d6", "d7", "x"]
    res_x = 18.0
    res_y = section.sink_y - 8.0 - (DEGENERATION_L + 2 * HEAD)
    heads = [resistor(res_x + DEGENERATION_PITCH * k, res_y, 2.85, DEGENERATION_L) for k in range(len(names))]
    implants(res_x, res_y, res_x + DEGENERATION_PITCH * (len(names) - 1) + 2.85, res_y + DEGENERATION_L + 2 * HEAD)
    section.ground_bus(res_y)
    tops = {"x": "vss", "d1": "sr", "p": "sp", "n": "sn"}
    for name, (bottom, top_head) in zip(names, heads):
        if name in tops:
            section.lift(top_head, section.sources[tops[name]])
        if name in ("x", "p", "n", "d7"):
            section.to_ground(bottom)
    for first, second, end in [("d1", "d2", 0), ("d2", "d3", 1), ("d3", "d4", 0),
                               ("d4", "d5", 1), ("d5", "d6", 0), ("d6", "d7", 1)]:
        (ax, ay), (bx, _) = heads[names.index(first)][end], heads[names.index(second)][end]
        y = ay - 0.5 * end
        via("via1", ax, y)
        via("via1", bx, y)
        box("met2", ax, y - 0.3, bx, y + 0.3)
    section.copy_resistors(res_x + DEGENERATION_PITCH * (len(names) - 1) + 2.85 + 4.0)

    # copy NMOS: tail and cascode fingers in pairs around the reference fingers, a dummy at each end
    sd_nets, gate_nets = ["vss", "vss"], ["tie"]
    for part in "TQTTQT":
        sd_nets += ["tq", "cm", "tq", "vss"] if part == "T" else ["pq", "vss"]
        gate_nets += ["nbias", "pb", "pb", "nbias"] if part == "T" else ["nbias", "nbias"]
    section.copy_devices([(sd_nets + ["vss"], gate_nets + ["tie"]), (["rb", "pb"], ["pb"])])
    section.nmos_ring()
    section.copy_wiring(section.copy_right + 2.3)

    # The followers sit right of the PMOS block, above the NMOS ring, so that their buses from the
    # top-plate lines stay clear of the copy. Two fingers of 5 um (w=10) give the input pair headroom.
    section.outputs(line_x, line_x["vdd"] + 6.0, 5.0, bottom_buses)

    section.ports()
    label("cm", "met2", min(section.gate_buses["cm"].xs), section.gate_buses["cm"].y)
    section.finish()


main()
