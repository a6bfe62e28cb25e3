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
CAPACITANCE_FREQUENCY = 5e6
SWEEP_FIT_HALF_V = 0.25
SOURCE_OHMS = 500.0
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
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise CharacterisationError(f"{block}: ngspice reported '{line.strip()}'")
    return log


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
        if rows_each is not None and array.shape[0] != rows_each:
            raise CharacterisationError(f"{block}: {Path(path).name} has a table of {array.shape[0]} rows, expected {rows_each}")
        if not np.all(np.isfinite(array)):
            raise CharacterisationError(f"{block}: {Path(path).name} holds values that are not finite")
    return arrays


# whole filter

def run_filter(header, netlist, folder):
    log = run_ngspice("filter", compose_deck(ROOT / "benches/model/filter.sp", header, netlist, {}), folder)
    names = ["trim_code", "bias_core_ua", "dc_gain_db", "f3db_mhz", "noise_uvrms"]
    names += [f"op_{node}{side}" for node in NODES for side in "pn"]
    figures = printed_values("filter", log, names)
    time, value = measure.read_wrdata(folder / "hd3_out.txt")
    figures["hd3_dbc"] = measure.hd3_dbc(time, value, 1e6, 2e-6, 4)
    return figures


# blocks

def run_blocks(header, netlist, folder, operating_point, code):
    parameters = {f"trim_bit{bit}": (int(code) >> bit) & 1 for bit in range(4)}
    parameters.update({f"op_{node}{side}": operating_point[f"op_{node}{side}"] for node in NODES for side in "pn"})
    log = run_ngspice("blocks", compose_deck(ROOT / "benches/model/blocks.sp", header, netlist, parameters), folder)
    check = printed_values("blocks", log, ["bias_core_ua"] + [f"hold_{node}_ua" for node in NODES])
    admittance = read_blocks("blocks", folder / "admittance.txt", 1 + 2 * len(NODES), 1, 2 * len(NODES))
    noise = read_blocks("blocks", folder / "noise.txt", 2, None, len(NOISE_NODES))
    sweeps = read_blocks("blocks", folder / "sweep.txt", 1 + len(NODES), None, len(NODES))
    return check, admittance, noise, sweeps


def admittance_matrices(tables):
    """Half-circuit Y of the held nodes at 1 kHz and at the capacitance frequency."""
    size = len(NODES)
    low = np.zeros((size, size), complex)
    high = np.zeros((size, size), complex)
    for column in range(size):
        for matrix, table in ((low, tables[2 * column]), (high, tables[2 * column + 1])):
            row = table[0]
            currents = row[1::2] + 1j * row[2::2]
            # sense is the current drawn by the hold, so the network takes the opposite
            matrix[:, column] = -currents
    return low, high


def sweep_curves(tables, order=7, half_window=SWEEP_FIT_HALF_V):
    """Odd fit of each drawn current against each half-circuit drive, as [g1, g3, g5, ...]."""
    fits = {}
    for drive, table in zip(NODES, tables):
        half = table[:, 0] / 2
        if half.min() > -half_window * 0.999 or half.max() < half_window * 0.999:
            raise CharacterisationError(f"blocks: sweep of {drive} does not reach +-{half_window} V")
        inside = np.abs(half) <= half_window + 1e-12
        powers = np.vstack([half[inside] ** power for power in range(1, order + 1, 2)]).T
        for index, sense in enumerate(NODES):
            drawn = -table[inside, 1 + index] / 2
            fits[(sense, drive)] = np.linalg.lstsq(powers, drawn, rcond=None)[0]
    return fits


def build_filter(low, high, fits, temperature):
    """The model's symbols from the held-node admittances and the transconductor curves."""
    index = {node: position for position, node in enumerate(NODES)}
    conductance = low.real
    capacitance = high.imag / (2 * np.pi * CAPACITANCE_FREQUENCY)

    def g(sense, drive):
        return conductance[index[sense], index[drive]]

    def c(sense, drive):
        return capacitance[index[sense], index[drive]]

    def curve(sense, drive, sign=1.0):
        return list(sign * fits[(sense, drive)][1:])

    def series_resistance(node):
        """Excess conductance at the capacitance frequency, as omega^2 C^2 r."""
        omega_c = 2 * np.pi * CAPACITANCE_FREQUENCY * c(node, node)
        return max(high.real[index[node], index[node]] - g(node, node), 0.0) / omega_c**2

    def biquad(u, x, y):
        gm3 = -g(y, x)
        follower = curve(y, x, -1.0)
        output = [drawn - follower_term for drawn, follower_term in zip(curve(y, y), follower)]
        return model.Biquad(
            gm1=g(x, u), gm2=g(x, y), gm3=gm3, n=1.0, gx=g(x, x), go=g(y, y) - gm3,
            C1=c(x, x), C2=c(y, y), Cux=-c(x, u), Cxu=-c(u, x), Cxy=-c(x, y), Cyx=-c(y, x),
            r1=series_resistance(x), r2=series_resistance(y),
            curves={"input": curve(x, u), "feedback": curve(x, y), "x": curve(x, x),
                    "follower": follower, "output": output})

    gm = -g("out", "y2")
    follower = curve("out", "y2", -1.0)
    output = [drawn - follower_term for drawn, follower_term in zip(curve("out", "out"), follower)]
    buffer = model.Buffer(gm=gm, g=g("out", "out") - gm, C=c("out", "out"), Cgs=-c("out", "y2"),
                          Csg=-c("y2", "out"), curves={"follower": follower, "output": output})
    return model.Filter(first=biquad("u1", "x1", "y1"), second=biquad("y1", "x2", "y2"), buffer=buffer,
                        source_ohms=SOURCE_OHMS, Cin=c("u1", "u1"), gin=g("u1", "u1"), temperature=temperature)


def noise_densities(tables):
    return {node: (table[:, 0], table[:, 1]) for node, table in zip(NOISE_NODES, tables)}


def check_model(filter_model):
    """Every symbol finite, and the ones that set the response positive."""
    blocks = {"biquad1": filter_model.first, "biquad2": filter_model.second, "buffer": filter_model.buffer}
    positive = {"gm1", "gm2", "gm3", "C1", "C2", "gm", "C"}
    for block, part in blocks.items():
        for name, value in vars(part).items():
            if name == "curves":
                for curve, coefficients in value.items():
                    if not np.all(np.isfinite(coefficients)):
                        raise CharacterisationError(f"{block}: curve {curve} is not finite")
                continue
            if not math.isfinite(value):
                raise CharacterisationError(f"{block}: {name} is not finite")
            if name in positive and value <= 0:
                raise CharacterisationError(f"{block}: {name} = {value:.4g} is not positive")


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


SWEEP_AMPLITUDES_VPP = (0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0)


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
        check, admittance, noise, sweeps = run_blocks(header, netlist, folder / "blocks", transistors,
                                                      transistors["trim_code"])
        if abs(check["bias_core_ua"] - transistors["bias_core_ua"]) > 0.01 * transistors["bias_core_ua"]:
            raise CharacterisationError(f"bias: core current {check['bias_core_ua']:.3f} uA with the blocks held, "
                                        f"{transistors['bias_core_ua']:.3f} uA in the whole filter")
        for node in NODES:
            if abs(check[f"hold_{node}_ua"]) > 0.01:
                raise CharacterisationError(f"blocks: the hold at {node} carries {check[f'hold_{node}_ua']:.4f} uA, "
                                            "so the blocks are not at the whole filter's operating point")

        low, high = admittance_matrices(admittance)
        filter_model = build_filter(low, high, sweep_curves(sweeps), temperature)
        check_model(filter_model)
        densities = noise_densities(noise)

        cutoff_mhz = filter_model.cutoff() / 1e6
        noise_uvrms = 1e6 * filter_model.input_noise(densities)
        hd3 = [filter_model.hd3_dbc(amplitude) for amplitude in SWEEP_AMPLITUDES_VPP]
        dynamic_range = model.dynamic_range_db(SWEEP_AMPLITUDES_VPP, hd3, noise_uvrms * 1e-6)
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
    figures["buffer_gm_us"] = 1e6 * filter_model.buffer.gm
    figures["buffer_pole_mhz"] = filter_model.buffer.pole() / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
