"""Block characterisation for the behavioural model, run as signoff's model bench."""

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
NODES = ["u1", "x1", "y1", "x2", "y2", "out"]
NOISE_NODES = ["x1", "y1", "x2", "y2", "out"]
COMMON_NODES = NODES + ["cm2"]
SLOPE_HALF_V = 0.02
FOLLOWERS = [("x1", "y1"), ("x2", "y2"), ("y2", "out")]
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


# ngspice runs

def corner_parameters(header):
    """The .param lines of signoff's header, repeated after a deck so that they win."""
    return [line for line in header.splitlines() if line.lower().startswith(".param")]


def compose_deck(deck, header_path, netlist_path, extra_parameters):
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    header = Path(header_path).read_text()
    text = [title, f".include {header_path}", f".include {netlist_path}"]
    text += [line for line in body if line.strip().lower() != ".end"]
    text += corner_parameters(header)
    text += [f".param {name} = {value!r}" for name, value in extra_parameters.items()]
    text.append(".end")
    return "\n".join(text) + "\n"


def run_ngspice(block, deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    for stale in folder.glob("*.txt"):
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

def run_filter(header, netlist, folder):
    log = run_ngspice("filter", compose_deck(ROOT / "benches/model/filter.sp", header, netlist, {}), folder)
    names = ["trim_code", "bias_core_ua", "dc_gain_db", "f3db_mhz", "noise_uvrms", "op_cm2"]
    names += [f"op_{node}{side}" for node in NODES for side in "pn"]
    figures = printed_values("filter", log, names)
    time, value = measure.read_wrdata(folder / "hd3_out.txt")
    figures["hd3_dbc"] = measure.hd3_dbc(time, value, 1e6, 2e-6, 4)
    return figures


# blocks

def run_blocks(header, netlist, folder, operating_point, code):
    parameters = {f"trim_bit{bit}": (int(code) >> bit) & 1 for bit in range(4)}
    names = [f"op_{node}{side}" for node in NODES for side in "pn"] + ["op_cm2"]
    parameters.update({name: operating_point[name] for name in names})
    log = run_ngspice("blocks", compose_deck(ROOT / "benches/model/blocks.sp", header, netlist, parameters), folder)
    checks = ["bias_core_ua"] + [f"hold_{node}_ua" for node in NODES]
    checks += [f"common_{node}_ua" for node in COMMON_NODES]
    pairs, commons = len(NODES), len(COMMON_NODES)
    return {
        "check": printed_values("blocks", log, checks),
        "admittance": read_blocks("blocks", folder / "admittance.txt", 1 + 2 * pairs, 1, 2 * pairs),
        "common_admittance": read_blocks("blocks", folder / "common_admittance.txt", 1 + 2 * commons, 1, 2 * commons),
        "noise": read_blocks("blocks", folder / "noise.txt", 2, None, len(NOISE_NODES)),
        "sweep": read_blocks("blocks", folder / "sweep.txt", 1 + pairs + commons, None, pairs),
        "cosweep": read_blocks("blocks", folder / "cosweep.txt", 1 + pairs + commons, None, len(FOLLOWERS)),
        "replica": read_blocks("blocks", folder / "replica_sweep.txt", 2, None, 1),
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


def sweep_curves(tables):
    """Each side's drawn current against each drive, less its linear part.

    A differential sweep moves the two sides of the driven pair by +v and -v. One side of a
    transconductor then draws its differential current plus its common-mode current, so
    both together give the curve of one side.
    """
    pairs = len(NODES)
    curves = {}
    for drive, table in zip(NODES, tables["sweep"]):
        half = table[:, 0] / 2
        for index, sense in enumerate(NODES):
            drawn = -table[:, 1 + index] / 2 - table[:, 1 + pairs + index]
            curves[(sense, drive)] = side_curve(f"blocks, {drive} into {sense}", half, drawn)

    # each follower's source swept with its gate: what the source node draws besides the follower
    for (gate, source), table in zip(FOLLOWERS, tables["cosweep"]):
        index = NODES.index(source)
        drawn = -table[:, 1 + index] / 2 - table[:, 1 + pairs + index]
        curves[("beside", source)] = side_curve(f"blocks, {source} with {gate}", table[:, 0] / 2, drawn)

    replica = tables["replica"][0]
    curves[("x2", "cm2")] = side_curve("blocks, replica into x2", replica[:, 0], -replica[:, 1])
    return curves


def build_filter(low, high, measured, temperature, common=None):
    """The model's symbols from the held-node admittances and the transconductor curves."""
    index = {node: position for position, node in enumerate(NODES)}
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

    gm = -g("out", "y2")
    follower = measured[("out", "y2")]
    buffer = model.Buffer(gm=gm, g=g("out", "out") - gm, C=c("out", "out"), Cgs=-c("out", "y2"),
                          Csg=-c("y2", "out"), curves={"follower": follower,
                                                       "output": measured[("beside", "out")]})
    network = None
    if common is not None:
        common_low, common_high = common
        network = model.CommonMode(
            conductance=common_low.real.copy(), capacitance=common_high.imag / (2 * np.pi * CAPACITANCE_FREQUENCY),
            curves={"replica": measured[("x2", "cm2")]})
        network.conductance[0, 0] += 1.0 / SOURCE_OHMS
    return model.Filter(first=biquad("u1", "x1", "y1"), second=biquad("y1", "x2", "y2"), buffer=buffer,
                        source_ohms=SOURCE_OHMS, Cin=c("u1", "u1"), gin=g("u1", "u1"), temperature=temperature,
                        common=network)


def noise_densities(tables):
    return {node: (table[:, 0], table[:, 1]) for node, table in zip(NOISE_NODES, tables)}


def check_model(filter_model):
    """Every symbol finite, and the ones that set the response positive."""
    blocks = {"biquad1": filter_model.first, "biquad2": filter_model.second, "buffer": filter_model.buffer}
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


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        transistors = run_filter(header, netlist, folder / "filter")
        blocks = run_blocks(header, netlist, folder / "blocks", transistors, transistors["trim_code"])
        check = blocks["check"]
        if abs(check["bias_core_ua"] - transistors["bias_core_ua"]) > 0.01 * transistors["bias_core_ua"]:
            raise CharacterisationError(f"bias: core current {check['bias_core_ua']:.3f} uA with the blocks held, "
                                        f"{transistors['bias_core_ua']:.3f} uA in the whole filter")
        for name in [f"hold_{node}_ua" for node in NODES] + [f"common_{node}_ua" for node in COMMON_NODES]:
            if abs(check[name]) > 0.01:
                raise CharacterisationError(f"blocks: {name} is {check[name]:.4f} uA, "
                                            "so the blocks are not at the whole filter's operating point")

        low, high = admittance_matrices(blocks["admittance"])
        common = admittance_matrices(blocks["common_admittance"])
        filter_model = build_filter(low, high, sweep_curves(blocks), temperature, common)
        check_model(filter_model)
        check_common(filter_model.common)
        densities = noise_densities(blocks["noise"])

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
        "q1": filter_model.first.q(),
        "q2": filter_model.second.q(),
    }
    for name, part in (("first", filter_model.first), ("second", filter_model.second)):
        for symbol in ("gm1", "gm2", "gm3", "gx", "go"):
            figures[f"{name}_{symbol}_us"] = 1e6 * getattr(part, symbol)
        for symbol in ("C1", "C2"):
            figures[f"{name}_{symbol.lower()}_pf"] = 1e12 * getattr(part, symbol)
    source_only = filter_model.input_noise({})
    figures["noise_source_uvrms"] = 1e6 * source_only
    for node, name in zip(NOISE_NODES, ("first_x", "first_out", "second_x", "second_out", "buffer")):
        alone = filter_model.input_noise({node: densities[node]})
        figures[f"noise_{name}_uvrms"] = 1e6 * np.sqrt(max(alone**2 - source_only**2, 0.0))
    figures["buffer_gm_us"] = 1e6 * filter_model.buffer.gm
    figures["buffer_pole_mhz"] = filter_model.buffer.pole() / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
