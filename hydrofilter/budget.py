"""Noise and power budget of the sixth-order version, from the fourth order's characterised blocks.

Reads one run folder of the fourth order's model bench (its printed symbols and the node noise
tables of its block deck), rebuilds the sections at the sixth order's Qs and splits the supply
current between the node groups for the least input noise.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from hydrofilter import characterise
from hydrofilter import model

F0 = 5e6
QS = (0.518, 1.932, 0.707)
TOPOLOGY = ("first", "second", "second")
SUPPLY_V = 1.8
POWER_W = 1.0e-3

# supply current at tt of each node group at the fourth order's sizes, uA
X_GROUP_UA = {"first": 110.0, "second": 140.0}
FOLLOWER_UA = {"first": 34.0, "second": 50.0}
FIXED_UA = {"bias": 38.0, "buffer": 58.0}


# the fourth order's printed symbols that the budget reads
SYMBOLS = [f"{name}_{symbol}_us" for name in ("first", "second") for symbol in ("gm1", "gm2", "gm3", "gx", "go")]
SYMBOLS += ["buffer_gm_us", "buffer_pole_mhz"]


def section(values, name, q):
    """The fourth order's section with C1 and C2 solved again for f0 and this Q."""
    symbols = {symbol: values[f"{name}_{symbol}_us"] * 1e-6 for symbol in ("gm1", "gm2", "gm3", "gx", "go")}
    omega = 2 * math.pi * F0
    biquad = model.Biquad(C1=symbols["gm2"] / (omega * q), C2=symbols["gm3"] * q / omega, **symbols)
    for _ in range(50):
        biquad.C1 *= (biquad.q() / q) * (biquad.f0() / F0)
        biquad.C2 *= (q / biquad.q()) * (biquad.f0() / F0)
    return biquad


def scaled(biquad, x_factor, y_factor):
    """Units of the x group scaled by x_factor, the follower and its sinks by y_factor, at equal f0 and Q."""
    return model.Biquad(gm1=biquad.gm1 * x_factor, gm2=biquad.gm2 * x_factor, gx=biquad.gx * x_factor,
                        C1=biquad.C1 * x_factor, gm3=biquad.gm3 * y_factor, go=biquad.go * y_factor,
                        C2=biquad.C2 * y_factor)


def node_densities(folder):
    tables = characterise.read_blocks("budget", folder / "blocks/noise.txt", 2, None, 5)
    return {node: (table[:, 0], table[:, 1]) for node, table in zip(("x1", "y1", "x2", "y2", "out"), tables)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="a fourth-order model bench run folder")
    parser.add_argument("--qs", type=float, nargs=3, default=list(QS), help="the sections' Qs in order")
    parser.add_argument("--replica-ua", type=float, nargs="+", default=[75.0, 30.0],
                        help="supply current of each PMOS section's replica")
    arguments = parser.parse_args(argv)

    values = characterise.printed_values("budget", (arguments.folder / "command.log").read_text(), SYMBOLS)
    header = (arguments.folder / "header.spice").read_text()
    temperature = float(re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE).group(1))
    measured = node_densities(arguments.folder)
    sections = [section(values, name, q) for name, q in zip(TOPOLOGY, arguments.qs)]
    buffer_gm = values["buffer_gm_us"] * 1e-6
    buffer = model.Buffer(gm=buffer_gm, g=0.0, C=buffer_gm / (2 * math.pi * values["buffer_pole_mhz"] * 1e6))
    sixth = model.Filter(sections=sections, buffer=buffer, temperature=temperature)

    # each node group's input-referred noise at the fourth order's currents
    source = sixth.input_noise({})
    own = {"x1": "x1", "y1": "y1", "x2": "x2", "y2": "y2", "x3": "x2", "y3": "y2", "out": "out"}
    groups = {}
    for node, density in own.items():
        alone = sixth.input_noise({node: measured[density]})
        groups[node] = math.sqrt(max(alone**2 - source**2, 0.0))
    currents = {"x1": X_GROUP_UA["first"], "y1": FOLLOWER_UA["first"], "x2": X_GROUP_UA["second"],
                "y2": FOLLOWER_UA["second"], "x3": X_GROUP_UA["second"], "y3": FOLLOWER_UA["second"]}
    total = math.sqrt(source**2 + sum(value**2 for value in groups.values()))

    print(f"temperature = {temperature:g}")
    print(f"f0 = {' '.join(f'{biquad.f0() / 1e6:.3f}' for biquad in sections)} MHz, "
          f"Q = {' '.join(f'{biquad.q():.3f}' for biquad in sections)}")
    print("node,noise_at_fourth_order_currents_uv,current_ua")
    for node, value in groups.items():
        print(f"{node},{1e6 * value:.1f},{currents.get(node, FIXED_UA['buffer']):.0f}")
    print(f"total at the fourth order's currents = {1e6 * total:.1f} uV, "
          f"{sum(currents.values()) + sum(FIXED_UA.values()):.0f} uA plus the replicas")

    # least noise for the current left: k_g in proportion to N_g / sqrt(P_g)
    for replica in arguments.replica_ua:
        left = POWER_W / SUPPLY_V * 1e6 - sum(FIXED_UA.values()) - 2 * replica
        weight = sum(groups[node] * math.sqrt(currents[node]) for node in currents)
        factors = {node: groups[node] / math.sqrt(currents[node]) * left / weight for node in currents}
        scaled_noise = sum(groups[node]**2 / factors[node] for node in currents)
        best = math.sqrt(source**2 + groups["out"]**2 + scaled_noise)
        print(f"replica {replica:.0f} uA a section: {left:.0f} uA for the sections, least noise {1e6 * best:.1f} uV")
        print("  " + ", ".join(f"{node} x{factors[node]:.2f}" for node in currents))
    return 0


if __name__ == "__main__":
    sys.exit(main())
