import pathlib

import numpy as np
import pytest

from hydrofilter import measure


def uneven_time(stop, step, seed=3):
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_hd3_of_a_known_third_harmonic():
    time = uneven_time(6e-6, 2e-9)
    value = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.1 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3e6 * time + 0.4)
    assert measure.hd3_dbc(time, value, 1e6, 2e-6, 4) == pytest.approx(-50.0, abs=0.1)


def test_hd3_catches_a_factor_of_two():
    time = uneven_time(6e-6, 2e-9)
    value = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.002 * np.sin(2 * np.pi * 3e6 * time)
    assert measure.hd3_dbc(time, value, 1e6, 2e-6, 4) == pytest.approx(20 * np.log10(0.02), abs=0.1)
    assert measure.hd3_dbc(time, 2 * value, 1e6, 2e-6, 4) == pytest.approx(20 * np.log10(0.02), abs=0.1)


def test_rejection_in_both_orders():
    time = uneven_time(14e-6, 1e-9)
    passed, rejected = 0.05, 0.05 * 10 ** (-45 / 20)
    value = passed * np.sin(2 * np.pi * 1e6 * time) + rejected * np.sin(2 * np.pi * 20e6 * time + 1.0)
    assert measure.rejection_db(time, value, 1e6, 20e6, 10e-6, 4e-6) == pytest.approx(45.0, abs=0.1)
    swapped = rejected * np.sin(2 * np.pi * 1e6 * time) + passed * np.sin(2 * np.pi * 20e6 * time)
    assert measure.rejection_db(time, swapped, 1e6, 20e6, 10e-6, 4e-6) == pytest.approx(-45.0, abs=0.1)


def test_window_must_hold_whole_periods():
    time = uneven_time(6e-6, 2e-9)
    value = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(time, value, 1e6, 1e-6, 2.5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(time, value, 1e6, 4e-6, 4e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt")
    assert measure.main(["hd3", str(tmp_path / "absent.txt"), "--frequency", "1e6", "--start", "0", "--periods", "1"]) == 1


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 nonsense\n" * 20)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("".join(f"{1e-6 - k * 1e-9} 0\n" for k in range(40)))
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(backwards)


def test_command_prints_the_figure(tmp_path, capsys):
    time = uneven_time(6e-6, 2e-9)
    value = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.001 * np.sin(2 * np.pi * 3e6 * time)
    data = tmp_path / "out.txt"
    np.savetxt(data, np.column_stack([time, value]))
    assert measure.main(["hd3", str(data), "--frequency", "1e6", "--start", "2e-6", "--periods", "4"]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("hd3_dbc = ")
    assert float(line.split("=")[1]) == pytest.approx(-40.0, abs=0.1)


def test_command_takes_the_figure_name(tmp_path, capsys):
    time = uneven_time(6e-6, 2e-9)
    value = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.01 * np.sin(2 * np.pi * 3e6 * time)
    data = tmp_path / "out.txt"
    np.savetxt(data, np.column_stack([time, value]))
    arguments = ["hd3", str(data), "--frequency", "1e6", "--start", "2e-6", "--periods", "4", "--name", "hd3_large_dbc"]
    assert measure.main(arguments) == 0
    assert capsys.readouterr().out.strip().startswith("hd3_large_dbc = -20.0")


CASES = pathlib.Path(__file__).parent / "cases"


def test_noise_contributors_rank_device_totals():
    vectors = measure.read_ascii_raw(CASES / "noise_integrated.raw")
    ranked = measure.noise_contributors(vectors, vectors["dc_gain"], count=3)
    assert [device for device, _ in ranked] == ["m.x1.msky130_fd_pr__nfet_01v8", "r1", "r2"]
    assert ranked[0][1] == pytest.approx(8.0e-5)
    assert ranked[2][1] == pytest.approx(2.0e-5)


def test_noise_contributors_in_either_order():
    forward = {"onoise_total_a": 2e-6, "onoise_total_b": 5e-6}
    backward = {"onoise_total_a": 5e-6, "onoise_total_b": 2e-6}
    assert measure.noise_contributors(forward, 1.0)[0][0] == "b"
    assert measure.noise_contributors(backward, 1.0)[0][0] == "a"


def test_noise_contributors_need_devices_and_gain(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.noise_contributors({"onoise_total": 1e-5}, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.noise_contributors({"onoise_total_a": 1e-5}, 0.0)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 3\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n 0\t1.0\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_ascii_raw(garbled)


def held_samples(time, level, mean, period, instant):
    """A sampled-and-held wave: between clock instants it holds the last sample."""
    held = np.floor((time - instant) / period) * period + instant
    return mean + level * np.sin(2 * np.pi * 1e6 * held + 0.3)


def test_sampled_tone_reads_amplitude_and_mean_at_the_instants():
    time = uneven_time(4e-6, 0.5e-9)
    value = held_samples(time, 0.04, 1.3, 50e-9, 34.8e-9)
    amplitude, mean = measure.sampled_tone(time, value, 1e6, 50e-9, 44.8e-9, 2e-6, 2e-6)
    assert amplitude == pytest.approx(0.04, rel=1e-3)
    assert mean == pytest.approx(1.3, abs=1e-4)
    doubled, _ = measure.sampled_tone(time, 2 * value, 1e6, 50e-9, 44.8e-9, 2e-6, 2e-6)
    assert doubled == pytest.approx(0.08, rel=1e-3)


def test_sampled_tone_sees_a_wrong_instant():
    # read just before each hold edge, the wave is still the previous sample's
    time = uneven_time(4e-6, 0.1e-9)
    value = held_samples(time, 0.04, 0.0, 50e-9, 30e-9) * (1 + (np.mod(time, 50e-9) < 30e-9))
    early, _ = measure.sampled_tone(time, value, 1e6, 50e-9, 20e-9, 2e-6, 2e-6)
    late, _ = measure.sampled_tone(time, value, 1e6, 50e-9, 40e-9, 2e-6, 2e-6)
    assert early == pytest.approx(0.08, rel=1e-2)
    assert late == pytest.approx(0.04, rel=1e-2)


def test_sampled_tone_refuses_a_short_or_outside_window():
    time = uneven_time(4e-6, 1e-9)
    value = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(measure.MeasurementError):
        measure.sampled_tone(time, value, 1e6, 50e-9, 10e-9, 3e-6, 2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.sampled_tone(time, value, 1e6, 50e-9, 10e-9, 2e-6, 0.2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.sampled_tone(time, value, 1e6, 50e-9, 60e-9, 2e-6, 1e-6)


def test_sampled_command_reads_both_vectors(tmp_path, capsys):
    time = uneven_time(4e-6, 0.5e-9)
    differential = held_samples(time, 0.05, 0.0, 25e-9, 17.5e-9)
    common = held_samples(time, 0.0, 1.35, 25e-9, 17.5e-9)
    data = tmp_path / "sampled.txt"
    np.savetxt(data, np.column_stack([time, differential, time, common]))
    arguments = ["sampled", str(data), "--frequency", "1e6", "--period", "25e-9", "--instant", "5e-9",
                 "--start", "2e-6", "--duration", "2e-6", "--name", "sampled_40msps"]
    assert measure.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("sampled_40msps_mv = 50.0")
    assert lines[1] == "sampled_40msps_cm_v = 1.3500"
    one_vector = tmp_path / "one.txt"
    np.savetxt(one_vector, np.column_stack([time, differential]))
    assert measure.main(["sampled", str(one_vector)] + arguments[2:]) == 1


def test_imd3_of_two_tones_through_a_cubic():
    time = np.linspace(0, 15e-6, 30001)
    low, high = 2.9e6, 3.1e6
    tones = 0.05 * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    output = tones - 2.0 * tones**3
    # a cubic k x^3 on two tones of amplitude A puts 3 k A^3 / 4 at 2 f1 - f2 and 2 f2 - f1
    expected = 20 * np.log10(0.75 * 2.0 * 0.05**3 / (0.05 - 2.0 * 2.25 * 0.05**3))
    assert measure.imd3_dbc(time, output, low, high, 5e-6, 10e-6) == pytest.approx(expected, abs=0.05)


def test_imd3_refuses_a_window_of_no_whole_periods():
    time = np.linspace(0, 15e-6, 30001)
    value = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(measure.MeasurementError):
        measure.imd3_dbc(time, value, 0.95e6, 1.05e6, 5e-6, 10.3e-6)
