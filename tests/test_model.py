from pathlib import Path

import numpy as np
import pytest

from hydrofilter import characterise
from hydrofilter import model

CASES = Path(__file__).parent / "cases" / "model"
GM = 100e-6
C = GM / (2 * np.pi * 5e6)
SIXTH_ORDER_Q = [1 / (2 * np.cos(np.radians(angle))) for angle in (15, 75, 45)]


def ideal_buffer():
    return model.Buffer(gm=10e-3, g=0.0, C=1e-15)


def section(q, f0=5e6, gm=GM):
    omega = 2 * np.pi * f0
    return model.Biquad(gm1=gm, gm2=gm, gm3=gm, C1=gm / (omega * q), C2=gm * q / omega)


def cascade(*sections, source_ohms=1.0):
    return model.Filter(sections=list(sections), buffer=ideal_buffer(), source_ohms=source_ohms, Cin=1e-15)


# linear sections

def test_textbook_f0_and_q():
    biquad = model.Biquad(gm1=GM, gm2=GM, gm3=GM, C1=C, C2=C)
    assert biquad.f0() == pytest.approx(5e6, rel=1e-9)
    assert biquad.q() == pytest.approx(1.0, rel=1e-9)
    assert biquad.dc_gain() == pytest.approx(-1.0)

    poles = np.roots([C * C, C * GM, GM * GM])
    assert abs(poles[0]) / (2 * np.pi) == pytest.approx(5e6, rel=1e-9)
    assert abs(biquad.transfer(2j * np.pi * 5e6)) == pytest.approx(biquad.q(), rel=1e-9)


def test_factor_of_two_in_c1_and_c2():
    reference = model.Biquad(gm1=GM, gm2=GM, gm3=GM, C1=C, C2=C)
    larger_c1 = model.Biquad(gm1=GM, gm2=GM, gm3=GM, C1=2 * C, C2=C)
    larger_c2 = model.Biquad(gm1=GM, gm2=GM, gm3=GM, C1=C, C2=2 * C)
    assert larger_c1.f0() == pytest.approx(reference.f0() / np.sqrt(2), rel=1e-9)
    assert larger_c1.q() == pytest.approx(reference.q() / np.sqrt(2), rel=1e-9)
    assert larger_c2.f0() == pytest.approx(reference.f0() / np.sqrt(2), rel=1e-9)
    assert larger_c2.q() == pytest.approx(reference.q() * np.sqrt(2), rel=1e-9)


def test_swapped_gm1_and_gm2():
    right = model.Biquad(gm1=2 * GM, gm2=GM, gm3=GM, C1=C, C2=C)
    swapped = model.Biquad(gm1=GM, gm2=2 * GM, gm3=GM, C1=C, C2=C)
    assert right.dc_gain() == pytest.approx(-2.0)
    assert swapped.dc_gain() == pytest.approx(-0.5)
    assert swapped.f0() == pytest.approx(right.f0() * np.sqrt(2), rel=1e-9)


def test_output_conductance_lowers_gain_and_q():
    ideal = model.Biquad(gm1=GM, gm2=GM, gm3=GM, C1=C, C2=C)
    lossy = model.Biquad(gm1=GM, gm2=GM, gm3=GM, C1=C, C2=C, gx=0.1 * GM, go=0.1 * GM)
    assert abs(lossy.dc_gain()) < abs(ideal.dc_gain())
    assert lossy.q() < ideal.q()
    assert lossy.dc_gain() == pytest.approx(-1 / (1 + 0.1 * 1.1), rel=1e-9)


def test_butterworth_cascade_cuts_off_at_5_mhz():
    butterworth = cascade(section(0.5412), section(1.3066))
    assert butterworth.cutoff() == pytest.approx(5e6, rel=2e-4)
    assert butterworth.dc_gain_db() == pytest.approx(0.0, abs=1e-6)

    slower = cascade(section(0.5412, f0=2.5e6), section(1.3066, f0=2.5e6))
    assert slower.cutoff() == pytest.approx(2.5e6, rel=2e-4)


def test_filter_matches_its_sections():
    first, second = section(0.5412), section(1.3066)
    frequency = np.array([1e5, 3e6, 7e6])
    expected = first.transfer(2j * np.pi * frequency) * second.transfer(2j * np.pi * frequency)
    assert np.allclose(cascade(first, second).transfer(frequency), expected, rtol=1e-5)


def test_source_resistance_loads_the_input():
    loaded = model.Filter(sections=[section(0.5412), section(1.3066)], buffer=ideal_buffer(),
                          source_ohms=500.0, Cin=1e-12)
    corner = 1 / (2 * np.pi * 500.0 * 1e-12)
    ratio = loaded.transfer(corner)[0] / cascade(section(0.5412), section(1.3066)).transfer(corner)[0]
    assert abs(ratio) == pytest.approx(1 / np.sqrt(2), rel=1e-6)


# noise

def test_source_noise_alone():
    butterworth = model.Filter(sections=[section(0.5412), section(1.3066)], buffer=ideal_buffer(),
                               source_ohms=500.0, temperature=27.0)
    density = np.sqrt(8 * model.BOLTZMANN * 300.15 * 500.0)
    frequency = np.logspace(3, np.log10(5e6), 800)
    gain = np.abs(butterworth.transfer(frequency))
    expected = density * np.sqrt(np.trapezoid(gain**2, frequency))
    assert butterworth.input_noise({}) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("qs, node", [((0.5412, 1.3066), "x2"), (SIXTH_ORDER_Q, "x3")])
def test_node_noise_is_shaped_by_its_transimpedance(qs, node):
    butterworth = cascade(*[section(q) for q in qs])
    frequency = np.logspace(2, 8, 61)
    current = np.full(frequency.size, 1e-12)
    output = butterworth.output_noise_density({node: (frequency, current)}, np.array([1e3]))
    source = butterworth.output_noise_density({}, np.array([1e3]))
    # at low frequency a current into a PMOS section's x is taken by that section's gm2
    assert np.sqrt(output**2 - source**2)[0] == pytest.approx(1e-12 / GM, rel=1e-3)


def test_noise_density_must_span_the_band():
    butterworth = cascade(section(0.5412), section(1.3066))
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(model.ModelError):
        butterworth.input_noise({"x1": (frequency, np.full(frequency.size, 1e-12))})


# distortion

def test_hd3_of_a_cubic_input_pair_matches_its_closed_form():
    cubic = 0.016
    first = section(0.5412)
    first.curves = {"input": model.Curve.polynomial({3: cubic})}
    butterworth = cascade(first, section(1.3066))
    amplitude_vpp = 0.02
    half = amplitude_vpp / 4
    expected = 20 * np.log10(cubic * half**2 / (4 * GM))
    assert butterworth.hd3_dbc(amplitude_vpp, frequency=2e4) == pytest.approx(expected, abs=0.1)
    # the third harmonic grows 2 dB for each dB of signal
    louder = butterworth.hd3_dbc(2 * amplitude_vpp, frequency=2e4)
    assert louder - butterworth.hd3_dbc(amplitude_vpp, frequency=2e4) == pytest.approx(20 * np.log10(4), abs=0.2)


def test_linear_filter_has_no_hd3():
    assert cascade(section(0.5412), section(1.3066)).hd3_dbc(0.2) < -120


# dynamic range

AMPLITUDES = [0.05, 0.1, 0.2, 0.5, 1.0]
HD3 = [-70.0, -55.0, -45.0, -35.0, -30.0]


def test_swing_at_hd3_in_either_order():
    expected = np.sqrt(0.2 * 0.5)
    assert model.swing_at_hd3(AMPLITUDES, HD3) == pytest.approx(expected, rel=1e-9)
    assert model.swing_at_hd3(AMPLITUDES[::-1], HD3[::-1]) == pytest.approx(expected, rel=1e-9)
    order = [3, 0, 4, 2, 1]
    assert model.swing_at_hd3([AMPLITUDES[k] for k in order], [HD3[k] for k in order]) == pytest.approx(expected, rel=1e-9)


def test_swing_at_hd3_takes_the_first_crossing():
    amplitudes = [0.05, 0.1, 0.2, 0.5]
    values = [-70.0, -30.0, -50.0, -20.0]
    assert model.swing_at_hd3(amplitudes, values) == pytest.approx(0.05 * 2 ** 0.75, rel=1e-9)
    assert model.swing_at_hd3(amplitudes[::-1], values[::-1]) == pytest.approx(0.05 * 2 ** 0.75, rel=1e-9)


def test_swing_at_hd3_refuses_an_undecided_sweep():
    with pytest.raises(model.ModelError):
        model.swing_at_hd3(AMPLITUDES, [-90.0, -80.0, -70.0, -60.0, -50.0])
    with pytest.raises(model.ModelError):
        model.swing_at_hd3(AMPLITUDES, [-30.0, -25.0, -20.0, -15.0, -10.0])
    with pytest.raises(model.ModelError):
        model.swing_at_hd3(AMPLITUDES, [-70.0, float("nan"), -45.0, -35.0, -30.0])


def test_dynamic_range():
    swing_rms = np.sqrt(0.2 * 0.5) / (2 * np.sqrt(2))
    assert model.dynamic_range_db(np.sqrt(0.2 * 0.5), 100e-6) == pytest.approx(20 * np.log10(swing_rms / 100e-6), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.dynamic_range_db(0.3, 0.0)
    with pytest.raises(model.ModelError):
        model.dynamic_range_db(float("nan"), 100e-6)


def test_swing_is_solved_between_the_sweep_points():
    cubic = 0.016
    first = section(0.5412)
    first.curves = {"input": model.Curve.polynomial({3: cubic})}
    butterworth = cascade(first, section(1.3066))
    # HD3 of a cubic ahead of a linear stage: (g3 A^2 / 4) / (gm1 + 3 g3 A^2 / 4) at the half amplitude A
    half = np.sqrt(0.04 * GM / (0.97 * cubic))
    amplitudes = [0.01, 0.3, 1.0]
    hd3 = [butterworth.hd3_dbc(amplitude, frequency=2e4) for amplitude in amplitudes]
    swing = butterworth.swing_at_hd3(amplitudes, hd3, frequency=2e4)
    assert swing == pytest.approx(4 * half, rel=0.01)
    # the sweep's straight line between its points would land elsewhere
    assert abs(model.swing_at_hd3(amplitudes, hd3) / swing - 1) > 0.01


# characterisation read-back

def admittance_tables(conductance, capacitance):
    """The ac tables of blocks.sp, one drive a column at 1 kHz and at the capacitance frequency."""
    tables = []
    for column in range(conductance.shape[1]):
        for frequency in (1e3, characterise.CAPACITANCE_FREQUENCY):
            currents = -(conductance[:, column] + 2j * np.pi * frequency * capacitance[:, column])
            row = [frequency]
            for value in currents:
                row += [value.real, value.imag]
            tables.append(np.array([row]))
    return tables


def synthetic_tables(filter_model, step=0.005, replicas=None):
    """What blocks.sp would write for a circuit that is exactly this model, common mode at rest.

    replicas maps a gate (cm2 ...) to its curve into its own x, flat when not given.
    """
    bench = characterise.Cascade(len(filter_model.sections))
    conductance, capacitance = filter_model.matrices()
    conductance[0, 0] -= 1 / filter_model.source_ohms
    admittance = admittance_tables(conductance, capacitance)

    terms = filter_model.nonlinear_terms()
    half = np.arange(-0.5, 0.5 + step / 2, step)
    size, commons = len(bench.nodes), len(bench.common_nodes)

    def drawn(voltage):
        differential = conductance @ voltage
        common = np.zeros(commons)
        for node, control, curve in terms:
            drive = control @ voltage
            plus, minus = curve(drive)[0], curve(-drive)[0]
            differential[node] += (plus - minus) / 2
            common[node] += (plus + minus) / 2
        return differential, common

    def table(columns):
        rows = np.zeros((half.size, 1 + size + commons))
        rows[:, 0] = 2 * half
        for row, value in enumerate(half):
            voltage = np.zeros(size)
            for column in columns:
                voltage[column] = value
            differential, common = drawn(voltage)
            rows[row, 1:1 + size] = -2 * differential
            rows[row, 1 + size:] = -common
        return rows

    sweeps = [table([column]) for column in range(size)]
    cosweeps = [table([bench.nodes.index(gate), bench.nodes.index(source)]) for gate, source in bench.followers]
    replica_tables = []
    for gate in bench.gates:
        curve = (replicas or {}).get(gate)
        drawn_current = np.zeros(half.size) if curve is None else np.array([curve(value)[0] for value in half])
        replica_tables.append(np.column_stack([half, -drawn_current]))
    return {"admittance": admittance, "sweep": sweeps, "cosweep": cosweeps, "replica": replica_tables}


def rebuild(tables, sections=2, common=None):
    bench = characterise.Cascade(sections)
    low, high = characterise.admittance_matrices(tables["admittance"])
    return characterise.build_filter(bench, low, high, characterise.sweep_curves(tables, bench), 27.0, common)


def test_characterisation_recovers_the_symbols():
    first = model.Biquad(gm1=200e-6, gm2=170e-6, gm3=290e-6, C1=10e-12, C2=5e-12, gx=1.6e-6, go=7.5e-6,
                         Cux=0.33e-12, Cxu=0.014e-12, Cxy=0.30e-12, Cyx=0.16e-12,
                         curves={"input": model.Curve.polynomial({3: -2e-4}),
                                 "follower": model.Curve.polynomial({2: -1.7e-3, 3: 3e-3})})
    second = model.Biquad(gm1=200e-6, gm2=270e-6, gm3=310e-6, C1=6e-12, C2=13e-12, gx=2.6e-6, go=4.5e-6,
                          curves={"feedback": model.Curve.polynomial({2: -4e-4, 3: -1e-4})})
    buffer = model.Buffer(gm=480e-6, g=8.5e-6, C=1.3e-12, Cgs=0.22e-12, Csg=0.29e-12)
    original = model.Filter(sections=[first, second], buffer=buffer, source_ohms=500.0, Cin=0.7e-12)
    rebuilt = rebuild(synthetic_tables(original))
    for name in ("gm1", "gm2", "gm3", "gx", "go", "C1", "C2", "Cux", "Cxu", "Cxy", "Cyx"):
        assert getattr(rebuilt.sections[0], name) == pytest.approx(getattr(first, name), rel=1e-6, abs=1e-18)
        assert getattr(rebuilt.sections[1], name) == pytest.approx(getattr(second, name), rel=1e-6, abs=1e-18)
    assert rebuilt.buffer.gm == pytest.approx(480e-6, rel=1e-6)
    assert rebuilt.buffer.g == pytest.approx(8.5e-6, rel=1e-6)
    assert rebuilt.Cin == pytest.approx(0.7e-12, rel=1e-6)

    probe = np.array([-0.2, -0.05, 0.1, 0.3])
    for curve, expected in ((rebuilt.sections[0].curves["input"], -2e-4 * probe**3),
                            (rebuilt.sections[0].curves["follower"], -1.7e-3 * probe**2 + 3e-3 * probe**3),
                            (rebuilt.sections[1].curves["feedback"], -4e-4 * probe**2 - 1e-4 * probe**3)):
        assert [curve(value)[0] for value in probe] == pytest.approx(list(expected), abs=1e-9)
    assert rebuilt.sections[0].curves["input"].third_order() == pytest.approx(-2e-4, rel=1e-3)
    # the output curve of a follower is taken with its gate moved along, so it holds nothing here
    assert max(abs(rebuilt.sections[0].curves["output"](value)[0]) for value in probe) < 1e-9
    assert rebuilt.cutoff() == pytest.approx(original.cutoff(), rel=1e-6)


def test_even_terms_make_hd3_through_the_common_mode():
    """A pseudo-differential feedback pair with a square term, alone and with a common-mode loop.

    Its square term turns the signal into a common-mode second harmonic, and the same term
    mixes that back into the difference, so the third harmonic goes as the square of it.
    """

    def filter_with(square, with_common):
        first, second = section(0.5412), section(1.3066)
        second.curves = {"feedback": model.Curve.polynomial({2: square})}
        common = None
        if with_common:
            conductance, capacitance = cascade(first, second).matrices()
            common = model.CommonMode(conductance=np.pad(conductance, (0, 1)) + np.diag([0] * 6 + [1e-3]),
                                      capacitance=np.pad(capacitance, (0, 1)) + np.diag([0] * 6 + [1e-12]),
                                      replicas={2: None})
        return model.Filter(sections=[first, second], buffer=ideal_buffer(), source_ohms=1.0, Cin=1e-15,
                            common=common)

    assert filter_with(-2e-5, False).hd3_dbc(0.2) < -120
    weak = filter_with(-1e-5, True).hd3_dbc(0.2)
    strong = filter_with(-2e-5, True).hd3_dbc(0.2)
    assert weak < -50
    assert strong - weak == pytest.approx(20 * np.log10(4), abs=0.5)


def test_curve_refuses_bad_tables():
    with pytest.raises(model.ModelError):
        model.Curve([0.0, 0.1, 0.1, 0.2], [0.0, 0.0, 0.0, 0.0])
    with pytest.raises(model.ModelError):
        model.Curve([0.0, 0.1, 0.2, 0.3], [0.0, float("nan"), 0.0, 0.0])


def test_common_mode_terms_of_a_square_law_pair():
    """One side's curve a2 v^2: 2 a2 vc vd in the difference and a2 (vc^2 + vd^2) in common mode."""
    square = -4e-4
    first, second = section(0.5412), section(1.3066)
    second.curves = {"feedback": model.Curve.polynomial({2: square})}
    plain = cascade(first, second)
    conductance, capacitance = plain.matrices()
    common = model.CommonMode(conductance=np.diag(np.arange(1.0, 8.0)) * 1e-4, capacitance=np.eye(7) * 1e-12,
                              replicas={2: None})
    mixed = model.Filter(sections=[first, second], buffer=ideal_buffer(), source_ohms=1.0, Cin=1e-15, common=common)
    state = np.zeros(13)
    state[4], state[6 + 4] = 0.1, 0.03
    current, jacobian = mixed.static_currents(state, conductance, mixed.nonlinear_terms())
    assert current[3] == pytest.approx(conductance[3] @ state[:6] + 2 * square * 0.03 * 0.1, rel=1e-9)
    assert current[6 + 3] == pytest.approx(common.conductance[3] @ state[6:] + square * (0.03**2 + 0.1**2), rel=1e-9)
    assert current[6 + 4] == pytest.approx(5e-4 * 0.03, rel=1e-9)
    assert jacobian[3, 4] == pytest.approx(conductance[3, 4] + 2 * square * 0.03, rel=1e-9)
    assert jacobian[6 + 3, 6 + 4] == pytest.approx(2 * square * 0.03, rel=1e-9)
    assert jacobian[6 + 3, 4] == pytest.approx(2 * square * 0.1, rel=1e-9)


def test_common_mode_network_reads_back():
    conductance = np.diag(np.arange(1.0, 8.0)) * 1e-4
    conductance[3, 2], conductance[3, 6] = 2e-4, -4.6e-4
    capacitance = np.diag(np.arange(1.0, 8.0)) * 1e-12
    capacitance[3, 6] = 5.7e-12
    common = characterise.admittance_matrices(admittance_tables(conductance, capacitance))
    rebuilt = rebuild(synthetic_tables(cascade(section(0.5412), section(1.3066))), common=common)
    expected = conductance.copy()
    expected[0, 0] += 1 / characterise.SOURCE_OHMS
    assert np.allclose(rebuilt.common.conductance, expected, rtol=1e-9, atol=1e-15)
    assert np.allclose(rebuilt.common.capacitance, capacitance, rtol=1e-9, atol=1e-21)
    assert common[0][0, 0].real == pytest.approx(1e-4)


def test_noise_tables_keep_their_nodes():
    frequency = np.logspace(3, 8, 6)
    for sections, nodes in ((2, ["x1", "y1", "x2", "y2", "out"]), (3, ["x1", "y1", "x2", "y2", "x3", "y3", "out"])):
        bench = characterise.Cascade(sections)
        tables = [np.column_stack([frequency, np.full(6, 1e-12 * (index + 1))]) for index in range(len(nodes))]
        densities = characterise.noise_densities(tables, bench)
        for index, node in enumerate(bench.noise_nodes):
            assert densities[node][1][0] == pytest.approx(1e-12 * (index + 1))
        assert bench.noise_nodes == nodes
        with pytest.raises(characterise.CharacterisationError, match="noise tables"):
            characterise.noise_densities(tables[:-1], bench)


def test_series_resistance_reads_back_and_loads_the_nodes():
    original = cascade(section(0.5412), section(1.3066))
    tables = synthetic_tables(original)
    omega = 2 * np.pi * characterise.CAPACITANCE_FREQUENCY
    resistance = {1: 20.0, 4: 10.0}
    conductance, capacitance = original.matrices()
    for node, ohms in resistance.items():
        table = tables["admittance"][2 * node + 1]
        # a larger share of current in phase at 5 MHz, as a series resistance gives
        table[0, 1 + 2 * node] -= (omega * capacitance[node, node]) ** 2 * ohms
    low, high = characterise.admittance_matrices(tables["admittance"])
    rebuilt = rebuild(tables)
    assert rebuilt.sections[0].r1 == pytest.approx(20.0, rel=1e-3)
    assert rebuilt.sections[1].r2 == pytest.approx(10.0, rel=1e-3)
    assert rebuilt.sections[0].r2 == pytest.approx(0.0, abs=1e-6)
    loaded = rebuilt.admittance(characterise.CAPACITANCE_FREQUENCY)
    assert loaded[1, 1].real == pytest.approx(high[1, 1].real, rel=1e-3)
    assert loaded[4, 4].real == pytest.approx(high[4, 4].real, rel=1e-3)


def test_empty_sweep_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep          v(sense_u1)\n")
    with pytest.raises(characterise.CharacterisationError, match="expected a sweep"):
        characterise.read_blocks("blocks", path, 2, None, 1)


def test_garbled_block_table_fails():
    with pytest.raises(characterise.CharacterisationError, match="does not parse"):
        characterise.read_blocks("blocks", CASES / "admittance_garbled.txt", 13, 1, 2)


def test_short_block_table_fails():
    with pytest.raises(characterise.CharacterisationError, match="holds 2 tables, expected 12"):
        characterise.read_blocks("blocks", CASES / "admittance_short.txt", 13, 1, 12)


def test_missing_block_table_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="noise.txt was not written"):
        characterise.read_blocks("blocks", tmp_path / "noise.txt", 2, None, 5)


def test_missing_printed_figure_names_block_and_figure():
    log = (CASES / "blocks_missing.log").read_text()
    names = ["bias_core_ua"] + [f"hold_{node}_ua" for node in characterise.Cascade(2).nodes]
    with pytest.raises(characterise.CharacterisationError, match="blocks: figure hold_y2_ua was not printed"):
        characterise.printed_values("blocks", log, names)


def test_printed_figure_that_is_not_finite_fails():
    log = (CASES / "blocks_nan.log").read_text()
    with pytest.raises(characterise.CharacterisationError, match="bias_core_ua is not finite"):
        characterise.printed_values("blocks", log, ["bias_core_ua"])


def test_non_physical_symbol_fails():
    broken = model.Filter(sections=[section(0.5412), section(1.3066, gm=-GM)], buffer=ideal_buffer())
    with pytest.raises(characterise.CharacterisationError, match="biquad2: gm1"):
        characterise.check_model(broken)


def test_operating_point_from_transient_op_fails():
    log = (CASES / "filter_transient_op.log").read_text()
    with pytest.raises(characterise.CharacterisationError, match="filter: an operating point fell back"):
        characterise.check_log("filter", log)


def test_operating_point_from_gmin_stepping_passes():
    characterise.check_log("filter", (CASES / "filter_gmin_op.log").read_text())


# three sections



def test_sixth_order_butterworth_cuts_off_at_5_mhz():
    sections = [section(q) for q in SIXTH_ORDER_Q]
    butterworth = cascade(*sections)
    assert SIXTH_ORDER_Q == pytest.approx([0.5176, 1.9319, 0.7071], abs=1e-4)
    assert butterworth.nodes == ("u1", "x1", "y1", "x2", "y2", "x3", "y3", "out")
    assert butterworth.cutoff() == pytest.approx(5e6, rel=2e-4)
    assert butterworth.dc_gain_db() == pytest.approx(0.0, abs=1e-6)

    frequency = np.array([1e5, 3e6, 7e6, 2e7])
    expected = np.prod([part.transfer(2j * np.pi * frequency) for part in sections], axis=0)
    assert np.allclose(butterworth.transfer(frequency), expected, rtol=1e-5)
    # 36 dB an octave past the corner
    assert 20 * np.log10(abs(butterworth.transfer(8e7)[0] / butterworth.transfer(4e7)[0])) == pytest.approx(-36, abs=0.5)


def test_sections_are_named_in_order():
    three = cascade(*[section(q) for q in SIXTH_ORDER_Q])
    assert three.section_names() == ["first", "second", "third"]
    assert cascade(section(0.7071)).section_names() == ["first"]
    with pytest.raises(model.ModelError):
        model.Filter(sections=[], buffer=ideal_buffer())


def test_hd3_of_a_cubic_input_pair_ahead_of_two_sections():
    cubic = 0.016
    first = section(SIXTH_ORDER_Q[0])
    first.curves = {"input": model.Curve.polynomial({3: cubic})}
    butterworth = cascade(first, section(SIXTH_ORDER_Q[1]), section(SIXTH_ORDER_Q[2]))
    half = 0.02 / 4
    assert butterworth.hd3_dbc(0.02, frequency=2e4) == pytest.approx(20 * np.log10(cubic * half**2 / (4 * GM)), abs=0.1)


def test_replica_curves_land_on_their_own_x():
    """Two PMOS sections, each replica a different square law from its own gate."""
    second_square, third_square = -3e-4, 5e-4
    sections = [section(q) for q in SIXTH_ORDER_Q]
    size = 8
    common = model.CommonMode(conductance=np.eye(size + 2) * 1e-4, capacitance=np.eye(size + 2) * 1e-12,
                              replicas={2: model.Curve.polynomial({2: second_square}),
                                        3: model.Curve.polynomial({2: third_square})})
    mixed = model.Filter(sections=sections, buffer=ideal_buffer(), source_ohms=1.0, Cin=1e-15, common=common)
    assert common.gates() == ("cm2", "cm3")
    conductance, _ = mixed.matrices()
    state = np.zeros(2 * size + 2)
    state[2 * size], state[2 * size + 1] = 0.1, 0.2
    current, jacobian = mixed.static_currents(state, conductance, mixed.nonlinear_terms())

    x2, x3 = size + 3, size + 5
    assert current[x2] == pytest.approx(second_square * 0.1**2, rel=1e-9)
    assert current[x3] == pytest.approx(third_square * 0.2**2, rel=1e-9)
    assert jacobian[x2, 2 * size] == pytest.approx(2 * second_square * 0.1, rel=1e-9)
    assert jacobian[x3, 2 * size + 1] == pytest.approx(2 * third_square * 0.2, rel=1e-9)
    assert jacobian[x2, 2 * size + 1] == 0 and jacobian[x3, 2 * size] == 0
    for node in range(size, 2 * size):
        if node not in (x2, x3):
            assert current[node] == 0

    # a network of the wrong size is refused
    short = model.CommonMode(conductance=np.eye(size + 1), capacitance=np.eye(size + 1),
                             replicas=common.replicas)
    with pytest.raises(model.ModelError, match="common-mode network"):
        model.Filter(sections=sections, buffer=ideal_buffer(), common=short).hd3_dbc(0.2)


def test_cascade_nets_of_three_sections():
    bench = characterise.Cascade(3)
    assert bench.nodes == ["u1", "x1", "y1", "x2", "y2", "x3", "y3", "out"]
    assert bench.gates == ["cm2", "cm3"]
    assert bench.followers == [("x1", "y1"), ("x2", "y2"), ("x3", "y3"), ("y3", "out")]
    assert [bench.nets(node)[0] for node in bench.nodes] == [
        "inp", "xdut.xbq1.xp", "xdut.mid_p", "xdut.xbq2.xp", "xdut.mid2_p", "xdut.xbq3.xp", "xdut.pre_p", "outp"]
    assert bench.nets("y2")[1] == "xdut.mid2_n"
    assert bench.gate_net("cm3") == "xdut.xbq3.cm"
    two = characterise.Cascade(2)
    assert [two.nets(node)[0] for node in ("y1", "y2")] == ["xdut.mid_p", "xdut.pre_p"]
    assert two.gates == ["cm2"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.Cascade(0)


def test_block_deck_covers_every_section():
    bench = characterise.Cascade(3)
    lines = characterise.hold_lines(bench) + characterise.analysis_lines(bench)
    elements = {line.split()[0]: line for line in lines if line and not line.startswith(("*", " ", "."))}
    for node in bench.nodes:
        for side in "pn":
            assert f"vhold_{node}{side}" in elements
            assert f"{{op_{node}{side}}}" in elements[f"vhold_{node}{side}"]
    assert elements["ehold_y2p"].split()[1] == "xdut.mid2_p"
    assert elements["ehold_x3n"].split()[1] == "xdut.xbq3.xn"
    assert elements["elink_y3p"].split()[3] == "sweep_x3"
    assert elements["elink_outn"].split()[3] == "sweep_y3"
    for gate in bench.gates:
        assert elements[f"eshift_{gate}"].split()[1] == f"xdut.xbq{gate[2:]}.cm"
    assert "foreach drive u1 x1 y1 x2 y2 x3 y3 out" in lines
    assert "foreach drive u1 x1 y1 x2 y2 x3 y3 out cm2 cm3" in lines
    assert "foreach node x1 y1 x2 y2 x3 y3 out" in lines
    assert "foreach drive x1 x2 x3 y3" in lines
    assert "alter elift_y3n gain = 1" in lines and "alter elift_y3n gain = 0" in lines
    assert [line for line in lines if line.startswith("wrdata replica_sweep.txt")] == [
        "wrdata replica_sweep.txt v(common_x2)", "wrdata replica_sweep.txt v(common_x3)"]
    print_lines = [line for line in lines if line.startswith("print")]
    assert "hold_y3_ua" in print_lines[0].split() and "common_cm3_ua" in print_lines[1].split()


def test_characterisation_recovers_three_sections():
    first = model.Biquad(gm1=200e-6, gm2=170e-6, gm3=290e-6, C1=10e-12, C2=5e-12, gx=1.6e-6, go=7.5e-6,
                         Cux=0.33e-12, Cxu=0.014e-12, Cxy=0.30e-12, Cyx=0.16e-12)
    second = model.Biquad(gm1=200e-6, gm2=270e-6, gm3=310e-6, C1=6e-12, C2=13e-12, gx=2.6e-6, go=4.5e-6,
                          curves={"feedback": model.Curve.polynomial({2: -4e-4, 3: -1e-4})})
    third = model.Biquad(gm1=190e-6, gm2=230e-6, gm3=420e-6, C1=8e-12, C2=11e-12, gx=2.1e-6, go=5.5e-6,
                         Cux=0.2e-12, Cyx=0.12e-12,
                         curves={"input": model.Curve.polynomial({3: 3e-4}),
                                 "follower": model.Curve.polynomial({2: -1.1e-3})})
    buffer = model.Buffer(gm=480e-6, g=8.5e-6, C=1.3e-12, Cgs=0.22e-12, Csg=0.29e-12)
    original = model.Filter(sections=[first, second, third], buffer=buffer, source_ohms=500.0, Cin=0.7e-12)
    replicas = {"cm2": model.Curve.polynomial({1: 2e-5, 2: -3e-4}), "cm3": model.Curve.polynomial({1: 3e-5, 2: 6e-4})}
    tables = synthetic_tables(original, replicas=replicas)

    size, commons = 8, 10
    conductance = np.diag(np.arange(1.0, commons + 1)) * 1e-4
    capacitance = np.diag(np.arange(1.0, commons + 1)) * 1e-12
    common = characterise.admittance_matrices(admittance_tables(conductance, capacitance))
    rebuilt = rebuild(tables, sections=3, common=common)

    for built, part in zip(rebuilt.sections, (first, second, third)):
        for name in ("gm1", "gm2", "gm3", "gx", "go", "C1", "C2", "Cux", "Cxu", "Cxy", "Cyx"):
            assert getattr(built, name) == pytest.approx(getattr(part, name), rel=1e-6, abs=1e-18)
    assert rebuilt.buffer.gm == pytest.approx(480e-6, rel=1e-6)
    assert rebuilt.buffer.Cgs == pytest.approx(0.22e-12, rel=1e-6)
    assert rebuilt.cutoff() == pytest.approx(original.cutoff(), rel=1e-6)

    probe = np.array([-0.2, -0.05, 0.1, 0.25])
    for curve, expected in ((rebuilt.sections[2].curves["input"], 3e-4 * probe**3),
                            (rebuilt.sections[2].curves["follower"], -1.1e-3 * probe**2),
                            (rebuilt.sections[1].curves["feedback"], -4e-4 * probe**2 - 1e-4 * probe**3),
                            (rebuilt.common.replicas[2], -3e-4 * probe**2),
                            (rebuilt.common.replicas[3], 6e-4 * probe**2)):
        assert [curve(value)[0] for value in probe] == pytest.approx(list(expected), abs=1e-9)
    assert rebuilt.common.gates() == ("cm2", "cm3")
    assert rebuilt.common.conductance.shape == (commons, commons)
    assert rebuilt.common.conductance[size, size] == pytest.approx(9e-4)

    # two PMOS sections need two replica sweeps
    short = dict(tables, replica=tables["replica"][:1])
    with pytest.raises(characterise.CharacterisationError, match="replica tables"):
        characterise.sweep_curves(short, characterise.Cascade(3))


def test_operating_point_reads_every_section(tmp_path):
    bench = characterise.Cascade(3)
    nets = ["sections"] + [net for node in bench.nodes for net in bench.nets(node)]
    nets += [bench.gate_net(gate) for gate in bench.gates]
    path = tmp_path / "operating_point.raw"

    def write(values):
        lines = ["Title: op", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(values)}",
                 "No. Points: 1", "Variables:"]
        lines += [f"\t{index}\tv({net})\tvoltage" for index, net in enumerate(values)]
        lines += ["Values:", f" 0\t{values[nets[0]]:.15e}"] + [f"\t{value:.15e}" for value in list(values.values())[1:]]
        path.write_text("\n".join(lines) + "\n")

    values = {net: 0.5 + 0.01 * index for index, net in enumerate(nets)}
    values["sections"] = 3.0
    write(values)
    point = characterise.operating_point(path, bench)
    assert point["op_y2p"] == pytest.approx(values["xdut.mid2_p"])
    assert point["op_x3n"] == pytest.approx(values["xdut.xbq3.xn"])
    assert point["op_cm3"] == pytest.approx(values["xdut.xbq3.cm"])
    assert len(point) == 2 * len(bench.nodes) + len(bench.gates)

    with pytest.raises(characterise.CharacterisationError, match="has 3 sections, the bench was asked for 2"):
        characterise.operating_point(path, characterise.Cascade(2))
    del values["xdut.xbq3.cm"]
    write(values)
    with pytest.raises(characterise.CharacterisationError, match="no node xdut.xbq3.cm"):
        characterise.operating_point(path, bench)
    with pytest.raises(characterise.CharacterisationError, match="filter:"):
        characterise.operating_point(tmp_path / "missing.raw", bench)


def test_section_figures_keep_their_names():
    frequency = np.logspace(2, 8, 61)
    flat = (frequency, np.full(frequency.size, 1e-12))

    two = cascade(section(0.5412), section(1.3066), source_ohms=500.0)
    figures = characterise.section_figures(two, {node: flat for node in two.nodes[1:]})
    symbols = [f"{name}_{symbol}" for name in ("first", "second")
               for symbol in ("gm1_us", "gm2_us", "gm3_us", "gx_us", "go_us", "c1_pf", "c2_pf")]
    noise = [f"noise_{name}_uvrms" for name in ("source", "first_x", "first_out", "second_x", "second_out", "buffer")]
    assert list(figures) == ["q1", "q2"] + symbols + noise + ["buffer_gm_us", "buffer_pole_mhz"]
    assert figures["q2"] == pytest.approx(1.3066, rel=1e-9)

    three = cascade(*[section(q) for q in SIXTH_ORDER_Q], source_ohms=500.0)
    figures = characterise.section_figures(three, {node: flat for node in three.nodes[1:]})
    assert figures["q3"] == pytest.approx(SIXTH_ORDER_Q[2], rel=1e-9)
    assert figures["third_gm1_us"] == pytest.approx(1e6 * GM)
    assert figures["noise_third_x_uvrms"] > 0 and figures["noise_third_out_uvrms"] > 0
    assert "noise_buffer_uvrms" in figures and "fourth_gm1_us" not in figures
    with pytest.raises(characterise.CharacterisationError, match="no noise current for y3"):
        characterise.section_figures(three, {node: flat for node in three.nodes[1:] if node != "y3"})


def test_top_level_comes_from_benches_top():
    assert characterise.top_level("hydrofilter") == [".include benches/top/hydrofilter.inc"]
    assert characterise.top_level("hydrofilter6") == [".include benches/top/hydrofilter6.inc"]
    with pytest.raises(characterise.CharacterisationError, match="is missing"):
        characterise.top_level("hydrofilter12")
