"""Spectral figures from ngspice transient data written with wrdata."""

import argparse
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, vector=0):
    """Time and value columns of one vector of a wrdata file, which pairs each with its scale."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    columns = 2 * vector + 2
    if rows.shape[0] < 16 or rows.shape[1] < columns:
        raise MeasurementError(f"{path}: expected {columns} columns and at least 16 rows")
    time, value = rows[:, columns - 2], rows[:, columns - 1]
    if not np.all(np.isfinite(rows[:, columns - 2:columns])):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, value


def tone_amplitude(time, value, frequency, start, duration, points_per_period=64):
    """Amplitude of one tone over a window that holds a whole number of its periods."""
    periods = duration * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"window of {duration} s holds no whole number of {frequency} Hz periods")
    if start < time[0] or start + duration > time[-1] * (1 + 1e-9):
        raise MeasurementError("window reaches outside the simulated time")

    # resample on a uniform grid, since ngspice steps are uneven
    count = int(round(periods)) * points_per_period
    grid = start + np.arange(count) * (duration / count)
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


def hd3_dbc(time, value, fundamental, start, periods):
    duration = periods / fundamental
    points = 64 * 3
    first = tone_amplitude(time, value, fundamental, start, duration, points)
    third = tone_amplitude(time, value, 3 * fundamental, start, duration, points // 3)
    if first <= 0:
        raise MeasurementError("no fundamental at the output")
    return 20 * np.log10(max(third, 1e-30) / first)


def imd3_dbc(time, value, low, high, start, duration):
    """Larger third-order product of two equal tones, 2 low - high or 2 high - low, against the tones."""
    spacing = high - low
    if spacing <= 0 or low - spacing <= 0:
        raise MeasurementError("the tones must be positive and the lower product above zero")
    points = int(np.ceil(64 * (high + spacing) / (low - spacing)))
    tones = [tone_amplitude(time, value, frequency, start, duration, points) for frequency in (low, high)]
    products = [tone_amplitude(time, value, frequency, start, duration, points)
                for frequency in (low - spacing, high + spacing)]
    if min(tones) <= 0:
        raise MeasurementError("a tone vanished at the output")
    return 20 * np.log10(max(max(products), 1e-30) / np.mean(tones))


def rejection_db(time, value, passband, stopband, start, duration):
    """Output of the passband tone over the stopband tone, for equal input tones."""
    ratio = stopband / passband
    points = int(64 * max(ratio, 1))
    passed = tone_amplitude(time, value, passband, start, duration, points)
    rejected = tone_amplitude(time, value, stopband, start, duration, max(points // int(round(ratio)), 16))
    if rejected <= 0:
        raise MeasurementError("stopband tone vanished entirely")
    return 20 * np.log10(passed / rejected)


def sampled_tone(time, value, frequency, period, instant, start, duration):
    """Amplitude and mean of a tone read once a clock period, at one instant of each period.

    A sine, a cosine and a constant are fitted to the samples by least squares, so the
    samples need not hold whole periods of the tone on a uniform grid of its own.
    """
    if period <= 0 or not 0 <= instant < period:
        raise MeasurementError("the sampling instant must lie inside one positive clock period")
    if start < time[0] or start + duration > time[-1] * (1 + 1e-9):
        raise MeasurementError("window reaches outside the simulated time")
    first = np.ceil((start - instant) / period - 1e-9)
    instants = (first + np.arange(int(duration / period) + 1)) * period + instant
    instants = instants[(instants >= start) & (instants <= start + duration)]
    if len(instants) < 8 or duration * frequency < 1 - 1e-9:
        raise MeasurementError("fewer than 8 samples or less than one period of the tone")
    samples = np.interp(instants, time, value)
    phase = 2 * np.pi * frequency * instants
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, mean), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(sine, cosine)), float(mean)


def read_ascii_raw(path):
    """Vectors of the one-point plot that ngspice writes with filetype=ascii."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[names_at + k].split()[1] for k in range(count)]
        names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
        fields = " ".join(lines[values_at:]).split()
        values = [float(field) for field in fields[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path}: not an ASCII raw file of one point") from error
    if len(values) != count:
        raise MeasurementError(f"{path}: {count} variables but {len(values)} values")
    return dict(zip(names, values))


def noise_contributors(vectors, gain, count=5):
    """Largest integrated output noise sources, referred to the input, in V rms."""
    # ngspice names them onoise_total_r1 on screen and onoise_total.r1 in a raw file
    prefix = "onoise_total"
    parts = {name[len(prefix) + 1:]: value for name, value in vectors.items()
             if name.startswith(prefix) and len(name) > len(prefix) + 1 and name[len(prefix)] in "._"}
    if not parts:
        raise MeasurementError("no per-device noise in the plot")
    if gain <= 0:
        raise MeasurementError("gain must be positive")

    # a name is a device total unless another name and a separator begin it (r1, r1_thermal)
    devices = [part for part in parts
               if not any(part[:len(other)] == other and part[len(other):len(other) + 1] in ("_", ".")
                          for other in parts if other != part)]
    ranked = sorted(devices, key=lambda device: parts[device], reverse=True)
    return [(device, parts[device] / gain) for device in ranked[:count]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hydrofilter.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    hd3 = commands.add_parser("hd3")
    hd3.add_argument("data")
    hd3.add_argument("--frequency", type=float, required=True)
    hd3.add_argument("--start", type=float, required=True)
    hd3.add_argument("--periods", type=int, required=True)
    hd3.add_argument("--name", default="hd3_dbc")

    imd = commands.add_parser("imd")
    imd.add_argument("data")
    imd.add_argument("--low", type=float, required=True)
    imd.add_argument("--high", type=float, required=True)
    imd.add_argument("--start", type=float, required=True)
    imd.add_argument("--duration", type=float, required=True)
    imd.add_argument("--name", default="imd3_dbc")

    rejection = commands.add_parser("rejection")
    rejection.add_argument("data")
    rejection.add_argument("--passband", type=float, required=True)
    rejection.add_argument("--stopband", type=float, required=True)
    rejection.add_argument("--start", type=float, required=True)
    rejection.add_argument("--duration", type=float, required=True)
    rejection.add_argument("--name", default="rejection_db")

    sampled = commands.add_parser("sampled")
    sampled.add_argument("data", help="wrdata file of the differential and the common-mode voltage")
    sampled.add_argument("--frequency", type=float, required=True)
    sampled.add_argument("--period", type=float, required=True)
    sampled.add_argument("--instant", type=float, required=True)
    sampled.add_argument("--start", type=float, required=True)
    sampled.add_argument("--duration", type=float, required=True)
    sampled.add_argument("--name", required=True)

    contributors = commands.add_parser("noise-contributors")
    contributors.add_argument("data")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "noise-contributors":
            vectors = read_ascii_raw(arguments.data)
            if "dc_gain" not in vectors:
                raise MeasurementError(f"{arguments.data}: no dc_gain vector")
            for rank, (device, level) in enumerate(noise_contributors(vectors, vectors["dc_gain"]), 1):
                print(f"contributor {rank}: {device} {1e6 * level:.1f} uVrms at the input")
            return 0
        if arguments.command == "sampled":
            window = (arguments.frequency, arguments.period, arguments.instant, arguments.start, arguments.duration)
            amplitude, _ = sampled_tone(*read_wrdata(arguments.data, 0), *window)
            _, common = sampled_tone(*read_wrdata(arguments.data, 1), *window)
            print(f"{arguments.name}_mv = {1e3 * amplitude:.3f}")
            print(f"{arguments.name}_cm_v = {common:.4f}")
            return 0
        time, value = read_wrdata(arguments.data)
        if arguments.command == "hd3":
            figure = hd3_dbc(time, value, arguments.frequency, arguments.start, arguments.periods)
        elif arguments.command == "imd":
            figure = imd3_dbc(time, value, arguments.low, arguments.high, arguments.start, arguments.duration)
        else:
            figure = rejection_db(time, value, arguments.passband, arguments.stopband,
                                  arguments.start, arguments.duration)
        print(f"{arguments.name} = {figure:.3f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
