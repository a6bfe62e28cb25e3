# biquad1 drawn from SKY130 layers into build/layout/biquad1.gds, run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nmos_biquad  # noqa: E402

# MIM arrays: C1 on 16 x 17.85 units, C2 on 10 x 10.55
C1 = {
    "x": 0.0, "unit": (16.0, 17.85), "pitch": (18.0, 23.2), "size": (10, 8),
    "tracks": {"xp": 4.0, "vdd": 8.0, "xn": 12.0},
    "groups": [[("xp", "vdd", 9), ("xn", "vdd", 9)]]
              + [[("xp", f"c1p{b}", 2 ** b), ("xn", f"c1n{b}", 2 ** b)] for b in range(4)],
}
C2 = {
    "x": 198.0, "unit": (10.0, 10.55), "pitch": (12.0, 14.57), "size": (8, 10),
    "tracks": {"outp": 2.0, "vdd": 5.0, "outn": 8.0},
    "groups": [[("outp", "vdd", 7), ("outn", "vdd", 7)]]
              + [[("outp", f"c2p{b}", 2 ** b), ("outn", f"c2n{b}", 2 ** b)] for b in range(4)],
}

# top-plate drops between the arrays
DROPS = {"outp": 182.0, "xp": 185.0, "vdd": 188.0, "xn": 191.0, "outn": 194.0}

# trim switches, 6 um a unit for C1 and 2 um for C2
SWITCHES = (("1", 6.0, 10.0), ("2", 2.0, 238.0))

nmos_biquad.draw("biquad1", C1, C2, DROPS, SWITCHES, ring_right=294.0)
