"""Writes doc/crossings.rst from the values and log of `make crossings`."""

import csv
import pathlib
import sys
import tomllib
from collections import defaultdict

COLUMNS = [
    ("trim_code", "code", "{:.0f}"),
    ("cutoff", "cutoff MHz", "{:.2f}"),
    ("dc_gain", "gain dB", "{:.2f}"),
    ("peaking", "peak dB", "{:.2f}"),
    ("hd3", "HD3 dBc", "{:.1f}"),
    ("function", "reject dB", "{:.1f}"),
    ("cm_stability", "cm step %", "{:.1f}"),
    ("cm_loop_second", "cm kick %", "{:.1f}"),
    ("cm_loop_third", "cm kick 3 %", "{:.1f}"),
    ("section_f0", "f0 spread %", "{:.2f}"),
    ("startup", "start us", "{:.2f}"),
    ("wakeup", "wake us", "{:.2f}"),
    ("overload_3mhz", "burst 3 MHz us", "{:.2f}"),
    ("overload_12mhz", "burst 12 MHz us", "{:.2f}"),
    ("powerdown", "off nA", "{:.2f}"),
    ("ramp_excursion", "ramp V", "{:.3f}"),
    ("output_cm", "out cm V", "{:.3f}"),
    ("first_output_margin", "sink margin V", "{:.3f}"),
    ("model_cutoff", "model err %", "{:.2f}"),
    ("dynamic_range", "model DR dB", "{:.1f}"),
]
SINGLE_CORNER = ["noise", "power", "offset"]


def read_values(path):
    table = defaultdict(dict)
    netlists = set()
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except ValueError:
                value = row["value"]
            # a statistic row gives its two ends under one name
            if row["row"] in table[row["where"]]:
                value = f"{cell(table[row['where']][row['row']], '{:.2f}')} and {cell(value, '{:.2f}')}"
            table[row["where"]][row["row"]] = value
            netlists.add(row["netlist"])
    return table, netlists


def cell(value, form):
    if value is None:
        return "--"
    if isinstance(value, str):
        return value
    return form.format(value)


def netlist_sources(folder):
    """Each block's netlist in the run and its first line, which says how it was made."""
    sources = []
    for path in sorted(pathlib.Path(folder).glob("*.spice")):
        first = path.read_text().splitlines()[0].lstrip("* ").strip()
        sources.append(f"{path.name} ({first})")
    if not sources:
        raise SystemExit(f"no netlists in {folder}")
    return sources


def main(values_path, log_path, output_path, config="crossings/crossings.toml"):
    table, netlists = read_values(values_path)
    columns = [column for column in COLUMNS if any(column[0] in rows for rows in table.values())]
    version = tomllib.loads(pathlib.Path(config).read_text())["include"][0]
    sources = netlist_sources(pathlib.Path(values_path).parent.parent / "netlists")
    log = open(log_path).read().splitlines()
    verdict = next((line for line in reversed(log) if line.startswith("SIGNOFF")), "no verdict line")
    misses = [line.strip() for line in log
              if line.strip().startswith(("fail ", "error ")) or " missed" in line]

    corners = list(table)
    lines = [
        "Crossings",
        "=========",
        "",
        f"This file is written by ``crossings/table.py`` from ``make {pathlib.Path(config).stem}``, which runs",
        f"``signoff run {config} --only spec``: every row of",
        f"``{version}`` at the four locked corners and at the crossings of the",
        "specification's ranges listed in ``crossings/corners.toml``. The netlists it",
        "simulated: " + ", ".join(sources) + ". signoff's own table labels this mix "
        + " and ".join(f"``{name}``" for name in sorted(netlists)) + ".",
        "Each corner is trimmed at 1.8 V and 27 C on its own process and passives, then",
        "measured at its own supply and temperature.",
        "",
        f"Verdict of the run: ``{verdict}``",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
    ]
    lines += [f"     - {title}" for _, title, _ in columns]
    for corner in corners:
        lines.append(f"   * - {corner}")
        for key, _, form in columns:
            lines.append(f"     - {cell(table[corner].get(key), form)}")
    lines += ["", "Rows held at fewer corners", "--------------------------", "",
              "These rows are judged only where the specification sets them, so the crossings",
              "do not move them:", ""]
    for key in SINGLE_CORNER:
        for corner in corners:
            if key in table[corner]:
                lines.append(f"- ``{key}`` at {corner}: {cell(table[corner][key], '{:.2f}')}")
    lines += ["", "Misses", "------", ""]
    if misses:
        lines += ["The run printed these misses::", ""] + [f"    {line}" for line in misses]
    else:
        lines.append("The run printed no missed row.")
    lines.append("")
    open(output_path, "w").write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: table.py VALUES_CSV RUN_LOG OUTPUT_RST [CONFIG]")
    main(*sys.argv[1:])
