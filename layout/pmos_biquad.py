# The second biquad's topology drawn from SKY130 layers: PMOS input pair into a mixed integrator,
# NMOS sinks on degeneration resistors and the x-source copy below. The block scripts draw their
# own MIM arrays, input pairs and degeneration, and call these steps in order.
from sky130 import (HEAD, SD, Bus, box, begin, connect, finish, guard_ring, implants, label, mos_row, resistor, spread, stack, via, drop_to_bus, follower)

# res_high_po segments: x-source copies w = 1.41 (l = 129 in six), level shift w = 0.5 (l = 92 in four)
SOURCE_W, SOURCE_L, SOURCE_SEGMENTS, SOURCE_PITCH = 1.41, 21.5, 6, 2.2
SHIFT_W, SHIFT_L, SHIFT_SEGMENTS, SHIFT_PITCH = 0.5, 23.0, 4, 1.2

# drain of each x-source copy unit, by the second letter of its source node
DRAINS = {"q": "pq", "c": "cm", "b": "pb"}


def assign_units(array):
    """Common centroid: each group takes units in pairs mirrored through the array centre, the
    p side one pair and the n side the same pair reflected left to right, spread over the
    distance from the centre in proportion to the group's size. The middle row mirrors onto
    itself: its two centre units take the odd unit of the centre group, the rest go to the
    largest group with p and n alternating ABBA outwards."""
    columns, rows = array["size"]
    pitch_x, pitch_y = array["pitch"]
    groups = array["groups"]
    last_column, last_row = columns - 1, rows - 1
    middle = last_row // 2

    def pair(column, row):
        return [(column, row), (last_column - column, last_row - row)]

    quads = []
    for row in range(1, middle):
        for column in range(1, last_column):
            distance = ((column - last_column / 2) * pitch_x) ** 2 + ((row - last_row / 2) * pitch_y) ** 2
            if column < last_column / 2:
                quads.append((distance, pair(column, row), pair(last_column - column, row)))
    row_pairs = [pair(column, middle) for column in range(last_column // 2, 0, -1)]
    units = {}
    for unit in row_pairs[0]:
        units[unit] = groups[array["centre"]][0 if unit[0] < last_column / 2 else 1][:2]
    largest = max(range(len(groups)), key=lambda g: groups[g][0][2])
    for k, positions in enumerate(row_pairs[1:]):
        for unit in positions:
            units[unit] = groups[largest][0 if k % 4 in (0, 3) else 1][:2]
    quads.sort()
    wanted = [group[0][2] // 2 for group in groups]
    wanted[largest] -= (len(row_pairs) - 1) // 2
    spread(units, quads, groups, wanted)
    return units


class Section:
    """Buses and edges of one block, filled in as the steps below are drawn."""

    def __init__(self, cell):
        self.cell = cell
        begin(cell)
        self.top_buses = {net: Bus("met5", -5.0 - 3.6 * k, 2.0) for k, net in enumerate(["xp", "xn", "outp", "outn", "vdd"])}
        self.ring_top = -45.0
        self.lifted = []

    def trim_switches(self, trim_y, rows, bottom_buses, doubled="", space=0.0):
        """Rows of trim switches from x = 8, given as (capacitors, finger width), bit b of each
        capacitor in 2 ** b fingers, twice that for the capacitors in doubled. Returns the x
        where a further row would start."""
        self.trim_buses = {f"trim{b}": Bus("met2", self.ring_top - 1.5 - 1.0 * b, 0.5) for b in range(4)}
        self.trim_vdd = Bus("met2", trim_y - 2.2, 0.5)
        segments = {}
        switch_x = 8.0
        for capacitors, finger in rows:
            islands = []
            order = [(c, b) for c in capacitors for b in range(4)]
            for side in "pn":
                for c, b in (order if side == "p" else order[::-1]):
                    fingers = (2 ** b) * (2 if c in doubled else 1)
                    net = f"c{c}{side}{b}"
                    islands.append(([("vdd" if k % 2 == 0 else net) for k in range(fingers + 1)], [f"trim{b}"] * fingers))
                    segments[net] = Bus("met2", trim_y - 1.0, 0.5)
            for terminal in mos_row(switch_x, trim_y, finger, 0.15, islands, "p", gap=0.8):
                kind, x, net = terminal[:3]
                connect(terminal, self.trim_buses[net] if kind == "gate" else self.trim_vdd if net == "vdd" else segments[net])
            switch_x += sum(len(sd) * SD + len(gates) * 0.15 + 0.8 for sd, gates in islands) + space
        for net, segment in segments.items():
            drop_to_bus(segment, bottom_buses[net])
        return switch_x

    def pair_buses(self, trim_y, upper_nets):
        """Gate buses above the pair row and the drain buses below it; returns the row's y."""
        self.gate_buses = {net: Bus("met2", trim_y - 3.4 - 1.0 * k, 0.5) for k, net in
                           enumerate(["inp", "cm", "inn", "outp", "outn"])}
        pair_y = trim_y - 15.0
        self.ring_bottom = pair_y - 1.5
        self.upper = {net: Bus("met2", self.ring_bottom - 1.5 - 1.0 * k, 0.5) for k, net in enumerate(upper_nets)}
        return pair_y

    def pair_bus(self, terminal):
        return (self.gate_buses if terminal[0] == "gate" or terminal[2] == "cm" else self.upper)[terminal[2]]

    def pmos_ring(self, ring_right):
        self.ring_right = ring_right
        guard_ring(6.0, self.ring_bottom, ring_right, self.ring_top, "n")
        box("nwell", 5.8, self.ring_bottom - 0.2, ring_right + 0.2, self.ring_top + 0.2)
        self.trim_vdd.reach(6.25, ring_right - 0.25)
        via("via1", 6.25, self.trim_vdd.y)
        via("via1", ring_right - 0.25, self.trim_vdd.y)

    def sink_row(self, islands, units, gap=6.0):
        """NMOS sink row below the PMOS ring, gap from the ring to the first of the lower buses,
        then the x-source copy buses for the given copy units."""
        self.lower = {net: Bus("met2", self.ring_bottom - gap - 1.0 * k, 0.5) for k, net in
                      enumerate(["xp", "xn", "nx", "outp", "outn", "nbias"])}
        self.nring_top = self.ring_bottom - (gap + 6.5)
        self.sink_y = self.nring_top - 6.5
        self.sources = {net: Bus("met2", self.sink_y - 2.0 - 1.0 * k, 0.5) for k, net in enumerate(["sp", "sn", "sr", "vss"])}
        for terminal in mos_row(16.0, self.sink_y, 4.0, 1.0, islands, "n"):
            connect(terminal, self.lower.get(terminal[2]) or self.sources[terminal[2]])
        self.row_end = 16.0 + sum(len(sd) * SD + len(gates) * 1.0 + 0.6 for sd, gates in islands) - 0.6

        self.units = units
        self.copy = {net: Bus("met2", self.sink_y - 6.0 - 1.0 * k, 0.5) for k, net in
                     enumerate(["vdd"] + units + ["pq", "cm", "pb", "nbias", "rb"])}
        self.heads_top = self.copy["rb"].y - 1.5

    def ground_bus(self, res_y):
        self.bottom_vss = Bus("met2", min(res_y, self.heads_top - SOURCE_L - 2 * HEAD) - 2.0, 0.5)

    def lift(self, head, bus, offset=0.0):
        """Resistor head up to a bus on third metal, clear of the first-metal straps coming down."""
        x, y = head[0] + offset, head[1]
        self.lifted.append(x)
        stack(x, y + 0.5, "met1", "met3")
        box("met3", x - 0.25, y + 0.5, x + 0.25, bus.y)
        via("via2", x, bus.y)
        bus.reach(x)

    def to_ground(self, head):
        x, y = head
        box("met1", x - 0.5, y, x + 0.5, self.bottom_vss.y)
        via("via1", x, self.bottom_vss.y)
        self.bottom_vss.reach(x)

    def folded(self, x, width, length, count, pitch):
        """Segments in series, linked in li at alternate ends; both ends of the string are top heads."""
        heads = [resistor(x + pitch * k, self.heads_top - length - 2 * HEAD, width, length) for k in range(count)]
        for k in range(count - 1):
            (ax, ay), (bx, _) = heads[k][k % 2], heads[k + 1][k % 2]
            box("li", ax, ay - 1.0, bx, ay + 1.0)
        return heads[0][1], heads[-1][1]

    def copy_resistors(self, source_x):
        """x-source resistors in the order of their PMOS units, a dummy segment at each end, then
        the level shift."""
        string_pitch = SOURCE_SEGMENTS * SOURCE_PITCH
        for k, net in enumerate(self.units):
            supply, device = self.folded(source_x + SOURCE_PITCH + k * string_pitch, SOURCE_W, SOURCE_L, SOURCE_SEGMENTS, SOURCE_PITCH)
            self.lift(supply, self.copy["vdd"])
            self.lift(device, self.copy[net])
        for x in (source_x, source_x + SOURCE_PITCH + len(self.units) * string_pitch):
            bottom, top_head = resistor(x, self.heads_top - SOURCE_L - 2 * HEAD, SOURCE_W, SOURCE_L)
            # dummy: both heads to vss, the top one by a strip over the body
            box("met1", bottom[0] - 0.3, bottom[1], top_head[0] + 0.3, top_head[1])
            self.to_ground(bottom)
        shift_x = source_x + (len(self.units) * SOURCE_SEGMENTS + 1) * SOURCE_PITCH + SOURCE_W + 2.0
        level, self.shift_ground = self.folded(shift_x, SHIFT_W, SHIFT_L, SHIFT_SEGMENTS, SHIFT_PITCH)
        self.lift(level, self.copy["rb"])
        self.shift_right = shift_x + SHIFT_PITCH * (SHIFT_SEGMENTS - 1) + SHIFT_W
        implants(source_x, self.heads_top - max(SOURCE_L, SHIFT_L) - 2 * HEAD, self.shift_right, self.heads_top)

    def copy_devices(self, nmos):
        """x-source copy right of the sink row: the PMOS units in an n-well of their own, then the
        given NMOS islands, all over the copy buses."""
        self.copy_left = self.row_end + 2.5
        device_x = self.copy_left + 2.1
        pmos_top = self.nring_top - 1.2
        self.pmos_vdd = Bus("met2", pmos_top - 1.5, 0.5)
        dummy = (["vdd", "vdd"], ["tie"])
        pmos = [dummy] + [([net, DRAINS[net[1]], net], ["pq", "pq"]) for net in self.units] + [dummy]
        for terminal in mos_row(device_x, pmos_top - 8.5, 6.0, 1.0, pmos, "p", flip=True):
            connect(terminal, self.pmos_vdd if terminal[2] == "vdd" else self.copy[terminal[2]])
        self.copy_right = device_x + sum(len(sd) * SD + len(gates) * 1.0 + 0.6 for sd, gates in pmos) - 0.6 + 2.1
        guard_ring(self.copy_left, pmos_top - 10.5, self.copy_right, pmos_top, "n")
        box("nwell", self.copy_left - 0.2, pmos_top - 10.7, self.copy_right + 0.2, pmos_top + 0.2)
        self.pmos_vdd.reach(self.copy_left + 0.25, self.copy_right - 0.25)
        via("via1", self.copy_left + 0.25, self.pmos_vdd.y)
        via("via1", self.copy_right - 0.25, self.pmos_vdd.y)

        nmos_x, nmos_y = self.copy_right + 3.5, self.nring_top - 8.0
        self.tail = {"vss": Bus("met2", nmos_y + 6.0, 0.5), "tq": Bus("met2", nmos_y + 5.0, 0.5)}
        for terminal in mos_row(nmos_x, nmos_y, 4.0, 1.0, nmos, "n", flip=True):
            connect(terminal, self.tail.get(terminal[2]) or self.copy[terminal[2]])
        self.nmos_right = nmos_x + sum(len(sd) * SD + len(gates) * 1.0 + 0.6 for sd, gates in nmos) - 0.6

    def nmos_ring(self):
        nring_left = 13.0
        self.nring_right = max(self.row_end, self.shift_right, self.nmos_right) + 2.5
        guard_ring(nring_left, self.bottom_vss.y - 2.0, self.nring_right, self.nring_top, "p")
        self.sources["vss"].reach(nring_left + 0.25)
        via("via1", nring_left + 0.25, self.sources["vss"].y)
        self.bottom_vss.reach(nring_left + 0.25, self.nring_right - 0.25)
        via("via1", nring_left + 0.25, self.bottom_vss.y)
        for bus in (self.bottom_vss, self.tail["vss"]):
            bus.reach(self.nring_right - 0.25)
            via("via1", self.nring_right - 0.25, bus.y)
        # level shift's ground end to the ring beside it
        ground = self.shift_ground
        box("met1", ground[0] - 0.25, ground[1] - 0.3, self.nring_right, ground[1] + 0.3)

    def copy_wiring(self, cm_x):
        """vdd, nbias and cm of the copy, cm rising on third metal at cm_x, then nx on the left."""
        vdd_x = self.copy_left + 1.5
        box("met3", vdd_x - 0.25, self.copy["vdd"].y, vdd_x + 0.25, self.upper["vdd"].y)
        for bus in (self.upper["vdd"], self.pmos_vdd, self.copy["vdd"]):
            via("via2", vdd_x, bus.y)
            bus.reach(vdd_x)
        nbias_x = self.copy_right + 1.2
        for bus in (self.lower["nbias"], self.copy["nbias"]):
            via("via1", nbias_x, bus.y)
            bus.reach(nbias_x)
        box("met1", nbias_x - 0.2, self.copy["nbias"].y, nbias_x + 0.2, self.lower["nbias"].y)
        box("met3", cm_x - 0.25, self.copy["cm"].y, cm_x + 0.25, self.gate_buses["cm"].y)
        for bus in (self.gate_buses["cm"], self.copy["cm"]):
            via("via2", cm_x, bus.y)
            bus.reach(cm_x)

        # the PMOS replica and the NMOS diode meet on the left
        for bus in (self.upper["nx"], self.lower["nx"]):
            bus.reach(3.0)
            via("via2", 3.0, bus.y)
        box("met3", 2.75, self.lower["nx"].y, 3.25, self.upper["nx"].y)

    def outputs(self, line_x, follower_x, finger, bottom_buses):
        """Followers at follower_x, each in its own p-well inside deep n-well, then the top-plate
        lines at line_x down to every bus they feed."""
        followers = []
        for k, (gate, out) in enumerate([("xp", "outp"), ("xn", "outn")]):
            followers.append(follower(follower_x, self.ring_top + 0.5 - 21.5 * k, gate, out, finger=finger))

        drops = {"xp": [self.upper["xp"], self.lower["xp"], followers[0]["xp"]],
                 "xn": [self.upper["xn"], self.lower["xn"], followers[1]["xn"]],
                 "outp": [self.gate_buses["outp"], self.lower["outp"], followers[0]["outp"]],
                 "outn": [self.gate_buses["outn"], self.lower["outn"], followers[1]["outn"]],
                 "vdd": [self.trim_vdd, self.upper["vdd"], followers[0]["vdd"], followers[1]["vdd"]]}
        top_buses = self.top_buses
        for net, x in line_x.items():
            box("met4", x - 0.6, min(bus.y for bus in drops[net]) - 0.3, x + 0.6, top_buses[net].y)
            via("via4", x, top_buses[net].y)
            top_buses[net].reach(x)
            for bus in drops[net]:
                stack(x, bus.y, "met2", "met4")
                bus.reach(x)
        via("via3", line_x["vdd"], bottom_buses["vdd"].y)
        bottom_buses["vdd"].reach(line_x["vdd"])
        self.line_x = line_x

    def ports(self, pins=("outp", "outn", "vdd")):
        """Pins on the second-metal buses, and the given nets on their top-plate lines."""
        for net, bus in list(self.trim_buses.items()) + [("inp", self.gate_buses["inp"]), ("inn", self.gate_buses["inn"]),
                                                         ("nbias", self.lower["nbias"]), ("vss", self.sources["vss"])]:
            label(net, "met2", min(bus.xs), bus.y)
        for net in pins:
            label(net, "met4", self.line_x[net], self.top_buses[net].y - 3.0)

    def finish(self):
        finish(self.cell)
