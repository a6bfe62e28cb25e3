# SKY130 layers, contacts, vias, device rows and resistor segments shared by the block scripts
import os

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}

layout = None
top = None
index = {}


def begin(name):
    """Starts a fresh layout whose top cell every drawing call below fills."""
    global layout, top, index
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index = {layer: layout.layer(*number) for layer, number in LAYERS.items()}
    Bus.every = []
    return top


def finish(name):
    """Draws every bus, then writes build/layout/NAME.gds."""
    for bus in Bus.every:
        bus.draw()
    os.makedirs("build/layout", exist_ok=True)
    layout.write(f"build/layout/{name}.gds")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                            snap(max(x0, x1)), snap(max(y0, y1))))


def label(net, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 5)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    top.shapes(layout.layer(number, 16)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def centred(start, stop, size, pitch):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - ((count - 1) * pitch) / 2
    return [first + k * pitch for k in range(count)]


# cut, size, lower metal and pad, upper metal and pad
VIAS = {
    "mcon": ("li", 0.17, 0.17, "met1", 0.29),
    "via1": ("met1", 0.15, 0.32, "met2", 0.32),
    "via2": ("met2", 0.2, 0.37, "met3", 0.5),
    "via3": ("met3", 0.2, 0.5, "met4", 0.5),
    "via4": ("met4", 0.8, 1.2, "met5", 2.0),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]


def via(cut, x, y):
    lower, size, lower_pad, upper, upper_pad = VIAS[cut]
    box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(lower, x - lower_pad / 2, y - lower_pad / 2, x + lower_pad / 2, y + lower_pad / 2)
    box(upper, x - upper_pad / 2, y - upper_pad / 2, x + upper_pad / 2, y + upper_pad / 2)


def stack(x, y, lower, upper):
    for level in range(METALS.index(lower), METALS.index(upper)):
        via(list(VIAS)[level], x, y)


# cut spacing and the larger of the two metal enclosures, for arrays
ARRAYS = {"via2": (0.2, 0.085), "via3": (0.2, 0.09), "via4": (0.8, 0.31)}


def vias(cut, x0, y0, x1, y1):
    """As many cuts as fit in a rectangle, with both metals covering it."""
    lower, size, _, upper, _ = VIAS[cut]
    space, margin = ARRAYS[cut]
    for x in centred(x0 + margin, x1 - margin, size, size + space):
        for y in centred(y0 + margin, y1 - margin, size, size + space):
            box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(lower, x0, y0, x1, y1)
    box(upper, x0, y0, x1, y1)


def place(name, x, y):
    """Places build/layout/NAME.gds as an instance of its own cell, its origin at (x, y). Returns
    the box of the metal under each of the block's labels, in the top cell's um."""
    block = db.Layout()
    block.read(f"build/layout/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(block.cell(name))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    ports = {}
    for layer in METALS:
        number = LAYERS[layer][0]
        texts = layout.find_layer(number, 5)
        if texts is None:
            continue
        metal = db.Region(cell.shapes(index[layer])).merged()
        for text in cell.shapes(texts).each():
            point = text.text.trans.disp
            piece = next(polygon for polygon in metal.each() if polygon.inside(db.Point(point.x, point.y)))
            ports[text.text_string] = piece.bbox().to_dtype(layout.dbu).moved(db.DVector(x, y))
    return ports


def drop_to_bus(segment, bus):
    """Joins a second-metal segment at its middle to a bus, by a fourth-metal line down to it."""
    middle = snap(sum(segment.xs) / len(segment.xs))
    stack(middle, segment.y, "met2", "met4")
    box("met4", middle - 0.3, segment.y, middle + 0.3, bus.y + 0.25)
    via("via3", middle, bus.y)
    bus.reach(middle)


class Bus:
    """A horizontal wire that grows to cover every point that lands on it; drawn last."""
    every = []

    def __init__(self, layer, y, width):
        self.layer, self.y, self.width, self.xs = layer, y, width, []
        Bus.every.append(self)

    def reach(self, *xs):
        self.xs.extend(xs)

    def draw(self):
        half = self.width / 2
        box(self.layer, min(self.xs) - 0.5, self.y - half, max(self.xs) + 0.5, self.y + half)


# source/drain length between gates
SD = 0.5


def mos_row(x, y, w, l, islands, kind, gap=0.6, flip=False):
    """Islands of fingers, each given as (source/drain nets, gate nets); gate heads on top,
    or below with flip. Returns the terminals as (kind, x, net, bottom, top, strap width)."""
    def at(offset):
        return y + w - offset if flip else y + offset

    terminals = []
    start = x
    head = at(w + 0.32)
    for sd_nets, gate_nets in islands:
        length = len(sd_nets) * SD + len(gate_nets) * l
        box("diff", x, y, x + length, y + w)
        centres = [x + SD / 2 + k * (SD + l) for k in range(len(sd_nets))]
        for centre, net in zip(centres, sd_nets):
            licons = centred(y + 0.06, y + w - 0.06, 0.17, 0.34)
            for cy in licons:
                box("licon", centre - 0.085, cy - 0.085, centre + 0.085, cy + 0.085)
            li_bottom, li_top = licons[0] - 0.165, licons[-1] + 0.165
            box("li", centre - 0.085, li_bottom, centre + 0.085, li_top)
            mcons = centred(li_bottom, li_top, 0.17, 0.36)
            for cy in mcons:
                box("mcon", centre - 0.085, cy - 0.085, centre + 0.085, cy + 0.085)
            bottom, top_edge = mcons[0] - 0.145, mcons[-1] + 0.145
            box("met1", centre - 0.175, bottom, centre + 0.175, top_edge)
            if net != "tie":
                terminals.append(("sd", centre, net, bottom, top_edge, 0.35))
        for k, net in enumerate(gate_nets):
            left = x + SD + k * (SD + l)
            right = left + l
            extra = max(0.0, (0.33 - l) / 2)
            box("poly", left, at(-0.13), right, at(w + 0.155))
            box("poly", left - extra, at(w + 0.155), right + extra, at(w + 0.485))
            contacts = [(left + right) / 2] if l < 0.5 else centred(left + 0.15, right - 0.15, 0.17, 0.34)
            for cx in contacts:
                box("licon", cx - 0.085, head - 0.085, cx + 0.085, head + 0.085)
            pad_left, pad_right = contacts[0] - 0.165, contacts[-1] + 0.165
            if net == "tie":
                # dummy gate joined in li to the diffusion on both sides
                pad_left, pad_right = centres[k] - 0.085, centres[k + 1] + 0.085
                for centre in centres[k:k + 2]:
                    box("li", centre - 0.085, at(w - 0.3), centre + 0.085, head)
            box("li", pad_left, head - 0.145, pad_right, head + 0.145)
            if net == "tie":
                continue
            mcons = centred(contacts[0] - 0.085, contacts[-1] + 0.085, 0.17, 0.36)
            for cx in mcons:
                box("mcon", cx - 0.085, head - 0.085, cx + 0.085, head + 0.085)
            box("met1", mcons[0] - 0.145, head - 0.115, mcons[-1] + 0.145, head + 0.115)
            pad = mcons[-1] - mcons[0] + 0.29
            terminals.append(("gate", (left + right) / 2, net, head - 0.115, head + 0.115, min(pad, 0.6)))
        x += length + gap
    stop = x - gap
    box("psdm" if kind == "p" else "nsdm", start - 0.125, y - 0.125, stop + 0.125, y + w + 0.125)
    box("npc", start - 0.1, at(w + 0.135), stop + 0.1, at(w + 0.505))
    return terminals


def connect(terminal, bus):
    """First-metal strap from a terminal to a bus, with one via1 on the bus."""
    _, x, _, bottom, top_edge, width = terminal
    box("met1", x - width / 2, min(bottom, bus.y - 0.16), x + width / 2, max(top_edge, bus.y + 0.16))
    via("via1", x, bus.y)
    bus.reach(x)


def guard_ring(x0, y0, x1, y1, kind, sides=("left", "right")):
    """Tap ring 0.5 um wide, contacted to li all round and to met1 on the given sides."""
    implant = "nsdm" if kind == "n" else "psdm"
    bars = {"left": (x0, y0, x0 + 0.5, y1), "right": (x1 - 0.5, y0, x1, y1),
            "bottom": (x0, y0, x1, y0 + 0.5), "top": (x0, y1 - 0.5, x1, y1)}
    for side, (a, b, c, d) in bars.items():
        box("tap", a, b, c, d)
        box("li", a, b, c, d)
        box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        vertical = side in ("left", "right")
        along = centred(b + 0.6, d - 0.6, 0.17, 0.34) if vertical else centred(a + 0.6, c - 0.6, 0.17, 0.34)
        for position in along:
            cx, cy = ((a + c) / 2, position) if vertical else (position, (b + d) / 2)
            box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        if side in sides:
            box("met1", a, b, c, d)
            for position in centred(b + 0.6, d - 0.6, 0.17, 0.36):
                box("mcon", (a + c) / 2 - 0.085, position - 0.085, (a + c) / 2 + 0.085, position + 0.085)



def follower(x0, y0, gate, out, finger=4.0):
    """Follower with its body on the source, in a p-well inside deep n-well: two fingers of the
    given width between two p+ taps on its source; returns its gate, vdd and output buses."""
    box("dnwell", x0, y0 - 14.0, x0 + 12.0, y0)
    # n-well ring over the deep n-well edge, 0.5 um outside and 1.1 um inside
    for a, b, c, d in [(x0 - 0.5, y0 - 14.5, x0 + 1.1, y0 + 0.5), (x0 + 10.9, y0 - 14.5, x0 + 12.5, y0 + 0.5),
                       (x0 - 0.5, y0 - 14.5, x0 + 12.5, y0 - 12.9), (x0 - 0.5, y0 - 1.1, x0 + 12.5, y0 + 0.5)]:
        box("nwell", a, b, c, d)
    guard_ring(x0 - 0.3, y0 - 14.3, x0 + 12.3, y0 + 0.3, "n", sides=("top",))
    device_x, device_y = x0 + 4.6, y0 - 6.5 - finger
    terminals = mos_row(device_x, device_y, finger, 0.5, [([out, "vdd", out], [gate, gate])], "n")
    for tap_x in (device_x - 1.4, device_x + 3.0):
        box("tap", tap_x, device_y, tap_x + 0.5, device_y + finger)
        box("psdm", tap_x - 0.125, device_y - 0.125, tap_x + 0.625, device_y + finger + 0.125)
        box("li", tap_x + 0.165, device_y + 0.1, tap_x + 0.335, device_y + finger - 0.1)
        for cy in centred(device_y + 0.1, device_y + finger - 0.1, 0.17, 0.34):
            box("licon", tap_x + 0.165, cy - 0.085, tap_x + 0.335, cy + 0.085)
        for cy in centred(device_y + 0.2, device_y + finger - 0.2, 0.17, 0.36):
            box("mcon", tap_x + 0.165, cy - 0.085, tap_x + 0.335, cy + 0.085)
        box("met1", tap_x + 0.075, device_y + 0.1, tap_x + 0.425, device_y + finger - 0.1)
        terminals.append(("sd", tap_x + 0.25, out, device_y + 0.1, device_y + finger - 0.1, 0.35))
    buses = {gate: Bus("met2", y0 - 4.5, 0.5), "vdd": Bus("met2", y0 + 0.05, 0.5),
             out: Bus("met2", device_y - 1.5, 0.5)}
    for terminal in terminals:
        connect(terminal, buses[terminal[2]])
    for x in centred(x0 + 1.0, x0 + 3.5, 0.32, 1.0) + centred(x0 + 8.5, x0 + 11.0, 0.32, 1.0):
        via("via1", x, buses["vdd"].y)
        buses["vdd"].reach(x)
    return buses

# res_high_po segment heads
HEAD = 2.08


def resistor(x, y, width, length):
    """One segment, heads of 2.08 um with 0.19 x 2.0 contacts. Returns the bottom and top head centres."""
    box("poly", x, y, x + width, y + length + 2 * HEAD)
    box("polyres", x, y + HEAD, x + width, y + HEAD + length)
    heads = []
    for bottom in (y + 0.08, y + HEAD + length):
        for cx in centred(x + 0.08, x + width - 0.08, 0.19, 0.71):
            box("licon", cx - 0.095, bottom, cx + 0.095, bottom + 2.0)
        box("li", x, bottom - 0.08, x + width, bottom + 2.08)
        for cy in centred(bottom, bottom + 2.0, 0.17, 0.36):
            for cx in centred(x + 0.09, x + width - 0.09, 0.17, 0.36):
                box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        box("met1", x + min(0.05, width / 2 - 0.14), bottom - 0.06, x + width - min(0.05, width / 2 - 0.14), bottom + 2.06)
        heads.append((x + width / 2, bottom + 1.0))
    return heads


def implants(x0, y0, x1, y1):
    for layer, margin in (("psdm", 0.11), ("npc", 0.095), ("rpm", 0.2)):
        box(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def text(net, layer, x, y):
    """Label without a pin, for an inner net that a bench reads."""
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 5)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def spread(units, quads, groups, wanted):
    """Hands out the quads, nearest the centre first, one to the group furthest behind its
    share of the pairs it wants; the p pair takes the group's p side and the n pair its n side.
    Quads past the last wanted pair stay dummies."""
    given = [0] * len(groups)
    total = sum(wanted)
    for step, (_, p_pair, n_pair) in enumerate(quads[:total]):
        choice = max(range(len(groups)), key=lambda g: (wanted[g] * (step + 1) / total - given[g], -g))
        given[choice] += 1
        for side, positions in enumerate((p_pair, n_pair)):
            for unit in positions:
                units[unit] = groups[choice][side][:2]


def draw_array(array, units, top_buses, bottom_buses):
    """MIM units on a grid, each with its top plate on a met4 track of the column and its bottom
    plate on a met2 slot down to a met3 bus. Places missing from units are dummies on vdd."""
    (width, height), (pitch_x, pitch_y) = array["unit"], array["pitch"]
    columns, rows = array["size"]
    tracks, bottoms = array["tracks"], array["bottoms"]
    for column in range(columns):
        x = array["x"] + column * pitch_x
        nets = [(units.get((column, row), ("vdd", "vdd")), row) for row in range(rows)]
        for (top_net, bottom_net), row in nets:
            y = row * pitch_y
            box("capm", x, y, x + width, y + height)
            box("met3", x - 0.2, y - 2.6, x + width + 0.2, y + height + 0.2)
            track = x + tracks[top_net]
            # centre on the grid first, or a unit height of odd 5 nm steps splits every via3 edge
            for k in range(6):
                cy = snap(y + height / 2) - 1.0 + 0.4 * k
                box("via3", track - 0.1, cy - 0.1, track + 0.1, cy + 0.1)
            slot = x + 0.55 + 0.7 * bottoms.index(bottom_net)
            for cy in (y - 2.1, y - 1.7):
                box("via2", slot - 0.1, cy - 0.1, slot + 0.1, cy + 0.1)
        # top-plate tracks run over the whole column so that every unit sees the same metal
        dummy_column = column in (0, columns - 1)
        for net in (["vdd"] if dummy_column else tracks):
            track = x + tracks[net]
            bus = top_buses[net]
            box("met4", track - 0.3, bus.y, track + 0.3, (rows - 1) * pitch_y + height - 0.3)
            via("via4", track, bus.y)
            bus.reach(track)
        for net in sorted({bottom for (_, bottom), _ in nets}, key=bottoms.index):
            slot = x + 0.55 + 0.7 * bottoms.index(net)
            highest = max(row for (_, bottom), row in nets if bottom == net) * pitch_y
            bus = bottom_buses[net]
            box("met2", slot - 0.17, bus.y - 0.2, slot + 0.17, highest - 1.4)
            via("via2", slot, bus.y)
            bus.reach(slot)
