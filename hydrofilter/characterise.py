"""Block characterisation for the behavioural model, run as signoff's model bench."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hydrofilter import measure
from hydrofilter import model

ROOT = Path(__file__).resolve().parent.parent
SLOPE_HALF_V = 0.02
CAPACITANCE_FREQUENCY = 5e6
SPAN_V = 0.25
SOURCE_OHMS = 500.0
SWEEP_AMPLITUDES_VPP = (0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class CharacterisationError(Exception):
    pass


class Cascade:
    """Nodes of a filter of `sections` biquads and the nets that hold them in the top level.

    Sections 2 and up are PMOS-input, each with a replica gate (cm2, cm3 ...) held like a node.
    """

    def __init__(self, sections):
        if sections < 1:
            raise CharacterisationError(f"a filter of {sections} sections")
        self.sections = sections
        self.nodes = list(model.node_names(sections))
        self.noise_nodes = self.nodes[1:]
        self.gates = [f"cm{number}" for number in range(2, sections + 1)]
        self.common_nodes = self.nodes + self.gates
        self.followers = [(f"x{number}", f"y{number}") for number in range(1, sections + 1)]
        self.followers.append((f"y{sections}", "out"))

    def nets(self, node):
        """The p and n nets of a node, with the filter as xdut."""
        if node == "u1":
            return "inp", "inn"
        if node == "out":
            return "outp", "outn"
        number = int(node[1:])
        if node[0] == "x":
            return f"xdut.xbq{number}.xp", f"xdut.xbq{number}.xn"
        output = "pre" if number == self.sections else "mid" if number == 1 else f"mid{number}"
        return f"xdut.{output}_p", f"xdut.{output}_n"

    def gate_net(self, gate):
        return f"xdut.xbq{gate[2:]}.cm"


# ngspice runs

def corner_parameters(header):
    """The .param lines of signoff's header, repeated after a deck so that they win."""
    return [line for line in header.splitlines() if line.lower().startswith(".param")]


def top_level(top):
    """The include of benches/top/TOP.inc, which instantiates the filter as xdut."""
    path = ROOT / "benches/top" / f"{top}.inc"
    if not path.exists():
        raise CharacterisationError(f"{path.relative_to(ROOT)} is missing, so there is no filter to simulate")
    return [f".include {path.relative_to(ROOT).as_posix()}"]


def compose_deck(deck, header_path, netlist_path, extra_parameters, extra_lines=(), top=None):
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    header = Path(header_path).read_text()
    text = [title, f".include {header_path}"] + (top_level(top) if top else [])
    text += [f".include {netlist_path}"]
    text += [line for line in body if line.strip().lower() != ".end"]
    text += list(extra_lines)
    text += corner_parameters(header)
    text += [f".param {name} = {value!r}" for name, value in extra_parameters.items()]
    text.append(".end")
    return "\n".join(text) + "\n"


def run_ngspice(block, deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    for stale in [*folder.glob("*.txt"), *folder.glob("*.raw")]:
        stale.unlink()
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CharacterisationError(f"{block}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    check_log(block, log)
    return log


def check_log(block, log):
    """An error line, or an operating point that ngspice could only reach by its transient op,
    which need not be a DC solution (the replica node's 10 pF and 125 kohm were left 0.3 mV
    off), stops the bench."""
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise CharacterisationError(f"{block}: ngspice reported '{line.strip()}'")
        if "transient op started" in line.lower():
            raise CharacterisationError(f"{block}: an operating point fell back to ngspice's transient op")


def printed_values(block, log, names):
    """Figures printed by ngspice as 'name = value', each required and finite."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    result = {}
    for name in names:
        if name not in values:
            raise CharacterisationError(f"{block}: figure {name} was not printed")
        try:
            number = float(values[name])
        except ValueError:
            raise CharacterisationError(f"{block}: figure {name} reads '{values[name]}', not a number") from None
        if not math.isfinite(number):
            raise CharacterisationError(f"{block}: figure {name} is not finite")
        result[name] = number
    return result


def read_blocks(block, path, columns, rows_each, count):
    """Tables appended by wrdata, one header line each, as `count` arrays of rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise CharacterisationError(f"{block}: {Path(path).name} was not written") from None
    tables, current = [], None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if not re.match(r"[-+0-9.]", fields[0]):
            current = []
            tables.append(current)
            continue
        if current is None or len(fields) != columns:
            raise CharacterisationError(f"{block}: {Path(path).name} has a line that does not parse: '{line.strip()}'")
        try:
            current.append([float(field) for field in fields])
        except ValueError:
            raise CharacterisationError(f"{block}: {Path(path).name} has a line that does not parse: '{line.strip()}'") from None
    if len(tables) != count:
        raise CharacterisationError(f"{block}: {Path(path).name} holds {len(tables)} tables, expected {count}")
    arrays = [np.array(table) for table in tables]
    for array in arrays:
        if rows_each is None and array.shape[0] < 4:
            raise CharacterisationError(f"{block}: {Path(path).name} has a table of {array.shape[0]} rows, expected a sweep")
        if rows_each is not None and array.shape[0] != rows_each:
            raise CharacterisationError(f"{block}: {Path(path).name} has a table of {array.shape[0]} rows, expected {rows_each}")
        if not np.all(np.isfinite(array)):
            raise CharacterisationError(f"{block}: {Path(path).name} holds values that are not finite")
    return arrays


# whole filter

def run_filter(header, netlist, folder, cascade, top=None):
    log = run_ngspice("filter", compose_deck(ROOT / "benches/model/filter.sp", header, netlist, {}, top=top), folder)
    figures = printed_values("filter", log, ["trim_code", "bias_core_ua", "dc_gain_db", "f3db_mhz", "noise_uvrms"])
    figures.update(operating_point(folder / "operating_point.raw", cascade))
    time, value = measure.read_wrdata(folder / "hd3_out.txt")
    figures["hd3_dbc"] = measure.hd3_dbc(time, value, 1e6, 2e-6, 4)
    return figures


def operating_point(path, cascade):
    """op_* of every held node and replica gate, from the whole filter's operating point."""
    try:
        vectors = measure.read_ascii_raw(path)
    except measure.MeasurementError as error:
        raise CharacterisationError(f"filter: {error}") from None

    def voltage(net):
        if net not in vectors:
            raise CharacterisationError(f"filter: the operating point has no node {net}")
        if not math.isfinite(vectors[net]):
            raise CharacterisationError(f"filter: node {net} is not finite at the operating point")
        return vectors[net]

    sections = voltage("sections")
    if round(sections) != cascade.sections:
        raise CharacterisationError(f"filter: the filter under test has {sections:g} sections, "
                                    f"the bench was asked for {cascade.sections}")
    result = {}
    for node in cascade.nodes:
        for side, net in zip("pn", cascade.nets(node)):
            result[f"op_{node}{side}"] = voltage(net)
    for gate in cascade.gates:
        result[f"op_{gate}"] = voltage(cascade.gate_net(gate))
    return result


# blocks

def hold_lines(cascade):
    """Ideal holds of every node pair and replica gate, at op_* of the whole filter."""
    gate_of = {source: gate for gate, source in cascade.followers}
    lines = []
    for node in cascade.nodes:
        lines += [f"vsweep_{node} sweep_{node} 0 dc 0 ac 0", f"vshift_{node} shift_{node} 0 dc 0 ac 0"]
        for side, net, gain in zip("pn", cascade.nets(node), (0.5, -0.5)):
            name = f"{node}{side}"
            lines.append(f"ehold_{name} {net} moved_{name} sweep_{node} 0 {gain}")
            if node in gate_of:
                gate = gate_of[node]
                lines += [f"eshift_{name} moved_{name} linked_{name} shift_{node} 0 1",
                          f"elink_{name} linked_{name} lifted_{name} sweep_{gate} 0 0",
                          f"elift_{name} lifted_{name} hold_{name} shift_{gate} 0 0"]
            else:
                lines.append(f"eshift_{name} moved_{name} hold_{name} shift_{node} 0 1")
            lines.append(f"vhold_{name} hold_{name} 0 dc {{op_{name}}}")
        lines += [f"hsense_{node}p sense_{node} sense_{node}_n vhold_{node}p 1",
                  f"hsense_{node}n sense_{node}_n 0 vhold_{node}n -1",
                  f"hcommon_{node}p common_{node} common_{node}_n vhold_{node}p 0.5",
                  f"hcommon_{node}n common_{node}_n 0 vhold_{node}n 0.5",
                  ""]
    for gate in cascade.gates:
        lines += [f"vshift_{gate} shift_{gate} 0 dc 0 ac 0",
                  f"eshift_{gate} {cascade.gate_net(gate)} hold_{gate} shift_{gate} 0 1",
                  f"vhold_{gate} hold_{gate} 0 dc {{op_{gate}}}",
                  f"hcommon_{gate} common_{gate} 0 vhold_{gate} 1",
                  ""]
    return lines


def analysis_lines(cascade):
    """The block deck's analyses over every held node, in the order run_blocks reads them."""
    nodes = " ".join(cascade.nodes)
    senses = " ".join(f"v(sense_{node})" for node in cascade.nodes)
    commons = " ".join(f"v(common_{node})" for node in cascade.common_nodes)
    sources = [source for _, source in cascade.followers]

    def links(gains):
        return [f"alter {element}_{source}{side} gain = {gain}" for source in sources
                for (element, side), gain in zip((("elink", "p"), ("elink", "n"), ("elift", "p"), ("elift", "n")), gains)]

    lines = [".control", "* operating point against the whole filter's", "op",
             "let bias_core_ua = 7e6 * @m.xprobe_core.msky130_fd_pr__nfet_01v8[id]"]
    lines += [f"let hold_{node}_ua = 1e6 * v(sense_{node})" for node in cascade.nodes]
    lines += [f"let common_{node}_ua = 1e6 * v(common_{node})" for node in cascade.common_nodes]
    lines.append("print bias_core_ua " + " ".join(f"hold_{node}_ua" for node in cascade.nodes))
    lines.append("print " + " ".join(f"common_{node}_ua" for node in cascade.common_nodes))

    lines += ["", "* differential admittances, one pair driven at a time, at 1 kHz and 5 MHz",
              f"foreach drive {nodes}",
              "  alter vsweep_$drive acmag = 1",
              "  ac lin 1 1e3 1e3",
              f"  wrdata admittance.txt {senses}",
              f"  ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
              f"  wrdata admittance.txt {senses}",
              "  alter vsweep_$drive acmag = 0",
              "end"]

    lines += ["", "* common-mode admittances",
              f"foreach drive {' '.join(cascade.common_nodes)}",
              "  alter vshift_$drive acmag = 1",
              "  ac lin 1 1e3 1e3",
              f"  wrdata common_admittance.txt {commons}",
              f"  ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
              f"  wrdata common_admittance.txt {commons}",
              "  alter vshift_$drive acmag = 0",
              "end"]

    lines += ["", "* noise current of each held node, every other node held too",
              f"foreach node {' '.join(cascade.noise_nodes)}",
              "  alter vsweep_$node acmag = 1",
              "  noise v(sense_$node) vsweep_$node dec 10 1e3 1e8",
              "  setplot previous",
              "  wrdata noise.txt onoise_spectrum",
              "  alter vsweep_$node acmag = 0",
              "end"]

    lines += ["", "* transconductor curves, one pair swept at a time, differentially",
              f"foreach drive {nodes}",
              "  dc vsweep_$drive -1 1 0.01",
              f"  wrdata sweep.txt {senses} {commons}",
              "end"]

    lines += ["", "* follower sources moved with their gates"] + links(("0.5", "-0.5", "1", "1"))
    lines += [f"foreach drive {' '.join(gate for gate, _ in cascade.followers)}",
              "  dc vsweep_$drive -1 1 0.01",
              f"  wrdata cosweep.txt {senses} {commons}",
              "end"]
    lines += links(("0", "0", "0", "0"))

    lines += ["", "* replica curves, from each gate into its own section's x sinks"]
    for gate in cascade.gates:
        lines += [f"dc vshift_{gate} -0.3 0.3 0.01", f"wrdata replica_sweep.txt v(common_x{gate[2:]})"]
    return lines + [".endc"]


def run_blocks(header, netlist, folder, operating_point, code, cascade, top=None):
    parameters = {f"trim_bit{bit}": (int(code) >> bit) & 1 for bit in range(4)}
    names = [f"op_{node}{side}" for node in cascade.nodes for side in "pn"] + [f"op_{gate}" for gate in cascade.gates]
    parameters.update({name: operating_point[name] for name in names})
    deck = compose_deck(ROOT / "benches/model/blocks.sp", header, netlist, parameters,
                        ["* node holds"] + hold_lines(cascade) + analysis_lines(cascade), top)
    log = run_ngspice("blocks", deck, folder)
    checks = ["bias_core_ua"] + [f"hold_{node}_ua" for node in cascade.nodes]
    checks += [f"common_{node}_ua" for node in cascade.common_nodes]
    pairs, commons = len(cascade.nodes), len(cascade.common_nodes)
    replica = []
    if cascade.gates:
        replica = read_blocks("blocks", folder / "replica_sweep.txt", 2, None, len(cascade.gates))
    return {
        "check": printed_values("blocks", log, checks),
        "admittance": read_blocks("blocks", folder / "admittance.txt", 1 + 2 * pairs, 1, 2 * pairs),
        "common_admittance": read_blocks("blocks", folder / "common_admittance.txt", 1 + 2 * commons, 1, 2 * commons),
        "noise": read_blocks("blocks", folder / "noise.txt", 2, None, len(cascade.noise_nodes)),
        "sweep": read_blocks("blocks", folder / "sweep.txt", 1 + pairs + commons, None, pairs),
        "cosweep": read_blocks("blocks", folder / "cosweep.txt", 1 + pairs + commons, None, len(cascade.followers)),
        "replica": replica,
    }


def admittance_matrices(tables):
    """Y of the held nodes at 1 kHz and at the capacitance frequency, one drive a column."""
    size = len(tables) // 2
    low = np.zeros((size, size), complex)
    high = np.zeros((size, size), complex)
    for column in range(size):
        for matrix, table in ((low, tables[2 * column]), (high, tables[2 * column + 1])):
            row = table[0]
            currents = row[1::2] + 1j * row[2::2]
            # sense is the current drawn by the hold, so the network takes the opposite
            matrix[:, column] = -currents
    return low, high


def side_curve(block, voltage, drawn):
    """A model curve from one side's drawn current, less its slope at the operating point."""
    near = np.abs(voltage) <= SLOPE_HALF_V + 1e-12
    if np.count_nonzero(near) < 4 or voltage.min() > -SPAN_V or voltage.max() < SPAN_V:
        raise CharacterisationError(f"{block}: the sweep does not span +-{SPAN_V} V about the operating point")
    slope = np.polyfit(voltage[near], drawn[near], 3)[-2]
    return model.Curve(voltage, drawn - slope * voltage)


def sweep_curves(tables, cascade):
    """Each side's drawn current against each drive, less its linear part.

    A differential sweep moves the two sides of the driven pair by +v and -v. One side of a
    transconductor then draws its differential current plus its common-mode current, so
    both together give the curve of one side.
    """
    nodes = cascade.nodes
    pairs = len(nodes)
    for name, expected in (("sweep", pairs), ("cosweep", len(cascade.followers)), ("replica", len(cascade.gates))):
        if len(tables[name]) != expected:
            raise CharacterisationError(f"blocks: {len(tables[name])} {name} tables for {expected} drives")
    curves = {}
    for drive, table in zip(nodes, tables["sweep"]):
        half = table[:, 0] / 2
        for index, sense in enumerate(nodes):
            drawn = -table[:, 1 + index] / 2 - table[:, 1 + pairs + index]
            curves[(sense, drive)] = side_curve(f"blocks, {drive} into {sense}", half, drawn)

    # each follower's source swept with its gate: what the source node draws besides the follower
    for (gate, source), table in zip(cascade.followers, tables["cosweep"]):
        index = nodes.index(source)
        drawn = -table[:, 1 + index] / 2 - table[:, 1 + pairs + index]
        curves[("beside", source)] = side_curve(f"blocks, {source} with {gate}", table[:, 0] / 2, drawn)

    for gate, replica in zip(cascade.gates, tables["replica"]):
        x = f"x{gate[2:]}"
        curves[(x, gate)] = side_curve(f"blocks, replica {gate} into {x}", replica[:, 0], -replica[:, 1])
    return curves


def build_filter(cascade, low, high, measured, temperature, common=None):
    """The model's symbols from the held-node admittances and the transconductor curves."""
    index = {node: position for position, node in enumerate(cascade.nodes)}
    if low.shape != (len(index), len(index)) or high.shape != low.shape:
        raise CharacterisationError(f"blocks: admittances of {low.shape[0]} nodes for {len(index)} held nodes")
    conductance = low.real
    capacitance = high.imag / (2 * np.pi * CAPACITANCE_FREQUENCY)

    def g(sense, drive):
        return conductance[index[sense], index[drive]]

    def c(sense, drive):
        return capacitance[index[sense], index[drive]]

    def series_resistance(node):
        """Excess conductance at the capacitance frequency, as omega^2 C^2 r."""
        omega_c = 2 * np.pi * CAPACITANCE_FREQUENCY * c(node, node)
        return max(high.real[index[node], index[node]] - g(node, node), 0.0) / omega_c**2

    def biquad(u, x, y):
        gm3 = -g(y, x)
        follower = measured[(y, x)]
        return model.Biquad(
            gm1=g(x, u), gm2=g(x, y), gm3=gm3, n=1.0, gx=g(x, x), go=g(y, y) - gm3,
            C1=c(x, x), C2=c(y, y), Cux=-c(x, u), Cxu=-c(u, x), Cxy=-c(x, y), Cyx=-c(y, x),
            r1=series_resistance(x), r2=series_resistance(y),
            curves={"input": measured[(x, u)], "feedback": measured[(x, y)], "x": measured[(x, x)],
                    "follower": follower, "output": measured[("beside", y)]})

    sections = []
    for number in range(1, cascade.sections + 1):
        source = "u1" if number == 1 else f"y{number - 1}"
        sections.append(biquad(source, f"x{number}", f"y{number}"))

    last = f"y{cascade.sections}"
    gm = -g("out", last)
    follower = measured[("out", last)]
    buffer = model.Buffer(gm=gm, g=g("out", "out") - gm, C=c("out", "out"), Cgs=-c("out", last),
                          Csg=-c(last, "out"), curves={"follower": follower,
                                                       "output": measured[("beside", "out")]})
    network = None
    if common is not None:
        common_low, common_high = common
        if common_low.shape[0] != len(cascade.common_nodes):
            raise CharacterisationError(f"blocks: common-mode admittances of {common_low.shape[0]} nodes "
                                        f"for {len(cascade.common_nodes)} held nodes and gates")
        network = model.CommonMode(
            conductance=common_low.real.copy(), capacitance=common_high.imag / (2 * np.pi * CAPACITANCE_FREQUENCY),
            replicas={int(gate[2:]): measured[(f"x{gate[2:]}", gate)] for gate in cascade.gates})
        network.conductance[0, 0] += 1.0 / SOURCE_OHMS
    return model.Filter(sections=sections, buffer=buffer, source_ohms=SOURCE_OHMS, Cin=c("u1", "u1"),
                        gin=g("u1", "u1"), temperature=temperature, common=network)


def noise_densities(tables, cascade):
    if len(tables) != len(cascade.noise_nodes):
        raise CharacterisationError(f"blocks: {len(tables)} noise tables for {len(cascade.noise_nodes)} nodes")
    return {node: (table[:, 0], table[:, 1]) for node, table in zip(cascade.noise_nodes, tables)}


def check_model(filter_model):
    """Every symbol finite, and the ones that set the response positive."""
    blocks = {f"biquad{number}": part for number, part in enumerate(filter_model.sections, 1)}
    blocks["buffer"] = filter_model.buffer
    positive = {"gm1", "gm2", "gm3", "C1", "C2", "gm", "C"}
    for block, part in blocks.items():
        for name, value in vars(part).items():
            if name == "curves":
                continue
            if not math.isfinite(value):
                raise CharacterisationError(f"{block}: {name} is not finite")
            if name in positive and value <= 0:
                raise CharacterisationError(f"{block}: {name} = {value:.4g} is not positive")


def check_common(network):
    if network is None:
        return
    if not (np.all(np.isfinite(network.conductance)) and np.all(np.isfinite(network.capacitance))):
        raise CharacterisationError("common mode: an admittance is not finite")
    if np.any(np.diag(network.capacitance) <= 0):
        raise CharacterisationError("common mode: a node has no capacitance")


def section_figures(filter_model, densities):
    """Q and symbols of each section (q1, first_gm1_us ...), and the noise of each node alone."""
    figures = {}
    names = filter_model.section_names()
    for number, part in enumerate(filter_model.sections, 1):
        figures[f"q{number}"] = part.q()
    for name, part in zip(names, filter_model.sections):
        for symbol in ("gm1", "gm2", "gm3", "gx", "go"):
            figures[f"{name}_{symbol}_us"] = 1e6 * getattr(part, symbol)
        for symbol in ("C1", "C2"):
            figures[f"{name}_{symbol.lower()}_pf"] = 1e12 * getattr(part, symbol)

    source_only = filter_model.input_noise({})
    figures["noise_source_uvrms"] = 1e6 * source_only
    parts = [f"{name}_{node}" for name in names for node in ("x", "out")] + ["buffer"]
    for node, name in zip(filter_model.nodes[1:], parts):
        if node not in densities:
            raise CharacterisationError(f"blocks: no noise current for {node}")
        alone = filter_model.input_noise({node: densities[node]})
        figures[f"noise_{name}_uvrms"] = 1e6 * np.sqrt(max(alone**2 - source_only**2, 0.0))
    figures["buffer_gm_us"] = 1e6 * filter_model.buffer.gm
    figures["buffer_pole_mhz"] = filter_model.buffer.pole() / 1e6
    return figures


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hydrofilter.characterise")
    parser.add_argument("--sections", type=int, default=2, help="biquad sections of the filter under test")
    parser.add_argument("--top", help="benches/top/TOP.inc, which instantiates the filter "
                                      "(default hydrofilter, or hydrofilterM for M = 2 x sections)")
    arguments = parser.parse_args(argv)
    top = arguments.top or ("hydrofilter" if arguments.sections == 2 else f"hydrofilter{2 * arguments.sections}")

    try:
        cascade = Cascade(arguments.sections)
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    except CharacterisationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    try:
        transistors = run_filter(header, netlist, folder / "filter", cascade, top)
        blocks = run_blocks(header, netlist, folder / "blocks", transistors, transistors["trim_code"], cascade, top)
        check = blocks["check"]
        if abs(check["bias_core_ua"] - transistors["bias_core_ua"]) > 0.01 * transistors["bias_core_ua"]:
            raise CharacterisationError(f"bias: core current {check['bias_core_ua']:.3f} uA with the blocks held, "
                                        f"{transistors['bias_core_ua']:.3f} uA in the whole filter")
        for name in [f"hold_{node}_ua" for node in cascade.nodes] + [f"common_{node}_ua" for node in cascade.common_nodes]:
            if abs(check[name]) > 0.01:
                raise CharacterisationError(f"blocks: {name} is {check[name]:.4f} uA, "
                                            "so the blocks are not at the whole filter's operating point")

        low, high = admittance_matrices(blocks["admittance"])
        common = admittance_matrices(blocks["common_admittance"])
        filter_model = build_filter(cascade, low, high, sweep_curves(blocks, cascade), temperature, common)
        check_model(filter_model)
        check_common(filter_model.common)
        densities = noise_densities(blocks["noise"], cascade)

        cutoff_mhz = filter_model.cutoff() / 1e6
        noise_uvrms = 1e6 * filter_model.input_noise(densities)
        hd3 = [filter_model.hd3_dbc(amplitude) for amplitude in SWEEP_AMPLITUDES_VPP]
        swing = filter_model.swing_at_hd3(SWEEP_AMPLITUDES_VPP, hd3)
        dynamic_range = model.dynamic_range_db(swing, noise_uvrms * 1e-6)
    except (CharacterisationError, model.ModelError, measure.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    write_table(folder / "hd3_sweep.csv", "amplitude_mvpp,hd3_dbc",
                [(1e3 * amplitude, value) for amplitude, value in zip(SWEEP_AMPLITUDES_VPP, hd3)])
    frequency = np.logspace(3, np.log10(2e7), 60)
    density = filter_model.output_noise_density(densities, frequency) / abs(filter_model.transfer(0.0)[0])
    write_table(folder / "noise_density.csv", "frequency_hz,density_nv_rthz", zip(frequency, 1e9 * density))

    figures = {
        "trim_code": transistors["trim_code"],
        "cutoff_error_pct": 100 * abs(cutoff_mhz / transistors["f3db_mhz"] - 1),
        "dynamic_range_db": dynamic_range,
        "swing_at_hd3_mvpp": 1e3 * swing,
        "f3db_mhz": cutoff_mhz,
        "transistor_f3db_mhz": transistors["f3db_mhz"],
        "dc_gain_db": filter_model.dc_gain_db(),
        "transistor_dc_gain_db": transistors["dc_gain_db"],
        "hd3_dbc": hd3[SWEEP_AMPLITUDES_VPP.index(0.2)],
        "transistor_hd3_dbc": transistors["hd3_dbc"],
        "noise_uvrms": noise_uvrms,
        "transistor_noise_uvrms": transistors["noise_uvrms"],
    }
    figures.update(section_figures(filter_model, densities))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
