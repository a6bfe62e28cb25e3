# biquad6a, the sixth order's first section, drawn from SKY130 layers into build/layout/biquad6a.gds,
# run from the project root
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nmos_biquad  # noqa: E402

# MIM arrays, both on 12.5 um wide units
# C1 has 23 units a side on 14 x 6 places and C2 43 a side on 6 x 24. Each side's total is odd,
# so the centre quad of each array holds one dummy on each diagonal. C2's rows are 8.5 um apart
# because a capm keeps 1.34 um from the bottom-plate met3 of the unit above.
C1 = {
    "x": 0.0, "unit": (12.5, 27.415), "pitch": (14.1, 34.5), "size": (14, 6),
    "tracks": {"xp": 2.5, "vdd": 6.25, "xn": 10.0},
    "groups": [[("xp", "vdd", 8), ("xn", "vdd", 8)]]
              + [[("xp", f"c1p{b}", 2 ** b), ("xn", f"c1n{b}", 2 ** b)] for b in range(4)],
}
C2 = {
    "x": 216.0, "unit": (12.5, 4.55), "pitch": (14.1, 8.5), "size": (6, 24),
    "tracks": {"outp": 2.5, "vdd": 6.25, "outn": 10.0},
    "groups": [[("outp", "vdd", 13), ("outn", "vdd", 13)]]
              + [[("outp", f"c2p{b}", 2 ** (b + 1)), ("outn", f"c2n{b}", 2 ** (b + 1))] for b in range(4)],
}

# top-plate drops between the arrays
DROPS = {"outp": 200.0, "xp": 203.0, "vdd": 206.0, "xn": 209.0, "outn": 212.0}

# trim switches, 5.78 um a finger for C1 and 1.92 um for C2
SWITCHES = (("1", 5.78, 10.0), ("2", 1.92, 256.0))

nmos_biquad.draw("biquad6a", C1, C2, DROPS, SWITCHES, ring_right=301.0)
