"""Behavioural model of the filter: a cascade of mixed-integrator biquads, the buffer and the source.

Node voltages and currents are those of one side: half the differential value, and in the
common-mode network the value of each side.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import integrate, interpolate, optimize

from hydrofilter import measure

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
ORDINALS = ("first", "second", "third", "fourth", "fifth", "sixth", "seventh", "eighth")


class ModelError(Exception):
    pass


class Curve:
    """Drawn current of one side of a transconductor beyond its linear part, against the
    change of its control voltage on that side, tabulated and interpolated.

    The two sides of a pair each follow the curve, so with a control voltage of differential
    half v_d and common mode v_c the pair draws (p(v_c + v_d) - p(v_c - v_d)) / 2
    differentially and (p(v_c + v_d) + p(v_c - v_d)) / 2 in common mode. Even terms of p
    therefore turn a differential signal into a common-mode one, and a common-mode signal
    back into a third harmonic.
    """

    def __init__(self, voltage, current):
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 4:
            raise ModelError("a curve needs equal columns of four or more points")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise ModelError("a curve holds values that are not finite")
        if np.any(np.diff(voltage) <= 0):
            raise ModelError("a curve's voltages must rise")
        self.voltage = voltage
        self.current = current
        self.spline = interpolate.CubicSpline(voltage, current, extrapolate=False)
        self.derivative = self.spline.derivative()
        self.ends = (voltage[0], voltage[-1])
        self.end_slopes = (float(self.derivative(voltage[0])), float(self.derivative(voltage[-1])))

    @classmethod
    def polynomial(cls, coefficients, span=1.0, points=401):
        """Curve of sum(c_k v^k) for coefficients {order: c_k}."""
        voltage = np.linspace(-span, span, points)
        return cls(voltage, sum(value * voltage**order for order, value in coefficients.items()))

    def __call__(self, voltage):
        """Current and slope, continued straight past the ends of the table."""
        low, high = self.ends
        if voltage < low:
            return float(self.spline(low)) + self.end_slopes[0] * (voltage - low), self.end_slopes[0]
        if voltage > high:
            return float(self.spline(high)) + self.end_slopes[1] * (voltage - high), self.end_slopes[1]
        return float(self.spline(voltage)), float(self.derivative(voltage))

    def third_order(self, half_window=0.1):
        """Third-order coefficient of the curve's odd part near the operating point."""
        voltage = np.linspace(-half_window, half_window, 41)
        odd = (self.spline(voltage) - self.spline(-voltage)) / 2
        powers = np.vstack([voltage, voltage**3, voltage**5]).T
        return float(np.linalg.lstsq(powers, odd, rcond=None)[0][1])


def node_names(sections):
    """u1, then x and y of each section in turn, then out."""
    names = ["u1"]
    for number in range(1, sections + 1):
        names += [f"x{number}", f"y{number}"]
    return tuple(names + ["out"])


@dataclass
class CommonMode:
    """Common-mode network per side on the filter's nodes, then one replica gate per section that
    has one (cm2 for section 2, cm3 for section 3, its own whole current).

    replicas maps a section's number to the curve of its replica from the gate into each side of
    that section's x, or to None. The gates follow the nodes in the order of their sections.
    """

    conductance: np.ndarray
    capacitance: np.ndarray
    replicas: dict = field(default_factory=dict)

    def gates(self):
        return tuple(f"cm{number}" for number in sorted(self.replicas))


@dataclass
class Biquad:
    """Source-follower integrator (gm3, n, C2) joined to a Gm-C integrator (gm1, gm2, C1).

    At node x: (gx + s C1) vx = -(gm1 - s Cux) vin - (gm2 - s Cxy) vout
    At the output: (n gm3 + go + s C2) vout = (gm3 + s Cyx) vx
    C1 and C2 are taken with every other node held, so they hold the couplings too, and r1,
    r2 are their series resistance (switches and plates), which only the ac response uses. Cux,
    Cxy and Cyx are the transcapacitances between nodes, and Cxu is the input's own
    coupling back from x. The curves give what each transconductor draws beyond its linear
    part: input pair, feedback pair, follower (on vx - vout), and what is left at x and at
    the output.
    """

    gm1: float
    gm2: float
    gm3: float
    C1: float
    C2: float
    gx: float = 0.0
    go: float = 0.0
    n: float = 1.0
    Cux: float = 0.0
    Cxu: float = 0.0
    Cxy: float = 0.0
    Cyx: float = 0.0
    r1: float = 0.0
    r2: float = 0.0
    curves: dict = field(default_factory=dict)

    def transfer(self, s):
        """vout / vin from an ideal source, nothing loading the output."""
        admittance_xu = self.gm1 - s * self.Cux
        admittance_xx = self.gx + s * self.C1 / (1 + s * self.C1 * self.r1)
        admittance_xy = self.gm2 - s * self.Cxy
        admittance_yx = -(self.gm3 + s * self.Cyx)
        admittance_yy = self.n * self.gm3 + self.go + s * self.C2 / (1 + s * self.C2 * self.r2)
        return admittance_xu * admittance_yx / (admittance_xx * admittance_yy - admittance_xy * admittance_yx)

    def dc_gain(self):
        return -self.gm1 * self.gm3 / (self.gm2 * self.gm3 + self.gx * (self.n * self.gm3 + self.go))

    def denominator(self):
        """Coefficients of s^2, s and 1 in Yxx Yyy - Yxy Yyx."""
        output = self.n * self.gm3 + self.go
        return (self.C1 * self.C2 - self.Cxy * self.Cyx,
                self.C1 * output + self.gx * self.C2 + self.gm2 * self.Cyx - self.gm3 * self.Cxy,
                self.gx * output + self.gm2 * self.gm3)

    def f0(self):
        """Natural frequency, in Hz."""
        square, _, constant = self.denominator()
        return np.sqrt(constant / square) / (2 * np.pi)

    def q(self):
        square, linear, constant = self.denominator()
        return np.sqrt(constant * square) / linear


@dataclass
class Buffer:
    """Source follower into the ADC: gain gm / (gm + g), pole (gm + g) / C."""

    gm: float
    g: float
    C: float
    Cgs: float = 0.0
    Csg: float = 0.0
    curves: dict = field(default_factory=dict)

    def transfer(self, s):
        return (self.gm + s * self.Cgs) / (self.gm + self.g + s * self.C)

    def dc_gain(self):
        return self.gm / (self.gm + self.g)

    def pole(self):
        return (self.gm + self.g) / self.C / (2 * np.pi)


@dataclass
class Filter:
    """Source resistance, biquad sections in cascade and the buffer, on the nodes
    u1, x1, y1, ..., xN, yN, out. Section k takes y(k-1) as its input, the first takes u1."""

    sections: list
    buffer: Buffer
    source_ohms: float = 500.0
    Cin: float = 0.0
    gin: float = 0.0
    temperature: float = 27.0
    common: CommonMode = None

    def __post_init__(self):
        self.sections = list(self.sections)
        if not self.sections:
            raise ModelError("a filter needs at least one biquad section")

    @property
    def nodes(self):
        return node_names(len(self.sections))

    def section_names(self):
        """first, second, third ... for the sections in figure names."""
        return [ORDINALS[index] if index < len(ORDINALS) else f"section{index + 1}"
                for index in range(len(self.sections))]

    def places(self):
        """Each section with the positions of its input, x and y nodes."""
        return [(biquad, (2 * index, 2 * index + 1, 2 * index + 2)) for index, biquad in enumerate(self.sections)]

    def matrices(self):
        """G and C of the nodal equations G v + C dv/dt = i, the source as a Norton current into u1."""
        size = len(self.nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        conductance[0, 0] = 1.0 / self.source_ohms + self.gin
        capacitance[0, 0] = self.Cin
        for biquad, (u, x, y) in self.places():
            conductance[x, u] += biquad.gm1
            conductance[x, x] += biquad.gx
            conductance[x, y] += biquad.gm2
            conductance[y, x] -= biquad.gm3
            conductance[y, y] += biquad.n * biquad.gm3 + biquad.go
            capacitance[x, x] += biquad.C1
            capacitance[y, y] += biquad.C2
            capacitance[x, u] -= biquad.Cux
            capacitance[u, x] -= biquad.Cxu
            capacitance[x, y] -= biquad.Cxy
            capacitance[y, x] -= biquad.Cyx
        y, out = size - 2, size - 1
        conductance[out, y] -= self.buffer.gm
        conductance[out, out] += self.buffer.gm + self.buffer.g
        capacitance[out, out] += self.buffer.C
        capacitance[out, y] -= self.buffer.Cgs
        capacitance[y, out] -= self.buffer.Csg
        return conductance, capacitance

    def admittance(self, frequency, matrices=None):
        """G + sC, with the integrating capacitors' series resistance."""
        conductance, capacitance = matrices if matrices is not None else self.matrices()
        s = 2j * np.pi * frequency
        matrix = conductance + s * capacitance
        for biquad, (_, x, y) in self.places():
            matrix[x, x] += s * biquad.C1 / (1 + s * biquad.C1 * biquad.r1) - s * biquad.C1
            matrix[y, y] += s * biquad.C2 / (1 + s * biquad.C2 * biquad.r2) - s * biquad.C2
        return matrix

    def node_responses(self, frequency, node):
        """Voltage at every node for 1 A injected at one node, at each frequency."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        injection = np.zeros(len(self.nodes))
        injection[self.nodes.index(node)] = 1.0
        matrices = self.matrices()
        responses = np.empty((frequency.size, len(self.nodes)), complex)
        for index, value in enumerate(frequency):
            responses[index] = np.linalg.solve(self.admittance(value, matrices), injection)
        return responses

    def output_responses(self, frequency):
        """Output voltage for 1 A injected at each node in turn, at each frequency."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        output = np.zeros(len(self.nodes))
        output[-1] = 1.0
        matrices = self.matrices()
        responses = np.empty((frequency.size, len(self.nodes)), complex)
        for index, value in enumerate(frequency):
            # row of the inverse, so one solve of the transpose serves every node
            responses[index] = np.linalg.solve(self.admittance(value, matrices).T, output)
        return responses

    def transfer(self, frequency):
        """Output over source voltage."""
        return self.node_responses(frequency, "u1")[:, -1] / self.source_ohms

    def dc_gain_db(self):
        return 20 * np.log10(abs(self.transfer(0.0)[0]))

    def cutoff(self, low=1e4, high=1e8):
        """-3 dB frequency, the first crossing above `low`, from the transfer function."""
        reference = abs(self.transfer(0.0)[0])

        def excess(log_frequency):
            return 20 * np.log10(abs(self.transfer(10.0**log_frequency)[0]) / reference) + 3.0103

        grid = np.linspace(np.log10(low), np.log10(high), 401)
        values = np.array([excess(point) for point in grid])
        below = np.nonzero(values < 0)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError("the response does not cross -3 dB inside the search range")
        crossing = below[0]
        return 10.0 ** optimize.brentq(excess, grid[crossing - 1], grid[crossing], xtol=1e-12)

    # noise

    def input_noise(self, densities, low=1e3, high=5e6, points=800):
        """Input-referred rms noise: output noise over DC gain, from each node's current density.

        densities maps a node to (frequency, A/rtHz of the differential current i_p - i_n),
        measured with every node held. The source resistors are added here.
        """
        frequency = np.logspace(np.log10(low), np.log10(high), points)
        output = self.output_noise_density(densities, frequency)
        total = integrate.trapezoid(output**2, frequency)
        return np.sqrt(total) / abs(self.transfer(0.0)[0])

    def output_noise_density(self, densities, frequency):
        kelvin = self.temperature + ZERO_CELSIUS
        power = np.zeros(frequency.size)
        transimpedance = self.output_responses(frequency)
        source = 2 * 4 * BOLTZMANN * kelvin / self.source_ohms
        power += np.abs(transimpedance[:, 0]) ** 2 * source
        for node, (measured_frequency, density) in densities.items():
            if node not in self.nodes:
                raise ModelError(f"noise density for an unknown node {node}")
            if measured_frequency[0] > frequency[0] * 1.0001 or measured_frequency[-1] < frequency[-1] * 0.9999:
                raise ModelError(f"noise density of {node} does not span {frequency[0]:g} to {frequency[-1]:g} Hz")
            logarithm = np.interp(np.log(frequency), np.log(measured_frequency), np.log(density))
            power += np.abs(transimpedance[:, self.nodes.index(node)]) ** 2 * np.exp(logarithm) ** 2
        return np.sqrt(power)

    # distortion

    def nonlinear_terms(self):
        """(node, control vector, curve) of every transconductor, in drawn current."""
        terms = []
        size = len(self.nodes)

        def add(node, pairs, curve):
            if curve is not None:
                control = np.zeros(size)
                for position, weight in pairs:
                    control[position] += weight
                terms.append((node, control, curve))

        for biquad, (u, x, y) in self.places():
            add(x, [(u, 1)], biquad.curves.get("input"))
            add(x, [(y, 1)], biquad.curves.get("feedback"))
            add(x, [(x, 1)], biquad.curves.get("x"))
            add(y, [(x, 1), (y, -1)], biquad.curves.get("follower"))
            add(y, [(y, 1)], biquad.curves.get("output"))
        y, out = size - 2, size - 1
        add(out, [(y, 1), (out, -1)], self.buffer.curves.get("follower"))
        add(out, [(out, 1)], self.buffer.curves.get("output"))
        return terms

    def static_currents(self, state, conductance, terms):
        """Current drawn at each node, differential then common mode, and its Jacobian."""
        size = len(self.nodes)
        differential = state[:size]
        current = np.zeros(state.size)
        jacobian = np.zeros((state.size, state.size))
        current[:size] = conductance @ differential
        jacobian[:size, :size] = conductance
        common = None
        if self.common is not None:
            common = state[size:]
            current[size:] = self.common.conductance @ common
            jacobian[size:, size:] = self.common.conductance
        differential_nodes = slice(0, size)
        common_nodes = slice(size, 2 * size)
        for node, control, curve in terms:
            drive = control @ differential
            level = 0.0 if common is None else control @ common[differential_nodes]
            plus, plus_slope = curve(level + drive)
            minus, minus_slope = curve(level - drive)
            current[node] += (plus - minus) / 2
            jacobian[node, differential_nodes] += (plus_slope + minus_slope) / 2 * control
            if common is None:
                continue
            jacobian[node, common_nodes] += (plus_slope - minus_slope) / 2 * control
            current[size + node] += (plus + minus) / 2
            jacobian[size + node, differential_nodes] += (plus_slope - minus_slope) / 2 * control
            jacobian[size + node, common_nodes] += (plus_slope + minus_slope) / 2 * control

        # each replica from its gate into its own section's x
        if common is not None:
            for gate, number in enumerate(sorted(self.common.replicas), start=size):
                curve = self.common.replicas[number]
                if curve is None:
                    continue
                x = size + 2 * number - 1
                value, slope = curve(common[gate])
                current[x] += value
                jacobian[x, size + gate] += slope
        return current, jacobian

    def tone_response(self, amplitude_vpp, frequency=1e6, settle_periods=2, periods=4, node="out"):
        """Time and differential voltage at a node for a differential sine at the source."""
        conductance, capacitance = self.matrices()
        size = len(self.nodes)
        if self.common is not None:
            expected = size + len(self.common.replicas)
            if any(number not in range(1, len(self.sections) + 1) for number in self.common.replicas):
                raise ModelError("a replica gate belongs to a section that the filter does not have")
            for matrix in (self.common.conductance, self.common.capacitance):
                if matrix.shape != (expected, expected):
                    raise ModelError(f"the common-mode network is {matrix.shape[0]} nodes, expected {size} "
                                     f"and {len(self.common.replicas)} replica gates")
            mass = np.zeros((size + expected, size + expected))
            mass[:size, :size] = capacitance
            mass[size:, size:] = self.common.capacitance
        else:
            mass = capacitance
        if np.linalg.cond(mass) > 1e12:
            raise ModelError("a node has no capacitance, so the state equations have no derivative there")
        inverse = np.linalg.inv(mass)
        terms = self.nonlinear_terms()
        half_amplitude = amplitude_vpp / 4.0
        omega = 2 * np.pi * frequency
        injection = np.zeros(mass.shape[0])

        def derivative(time, state):
            current, _ = self.static_currents(state, conductance, terms)
            injection[0] = half_amplitude * np.sin(omega * time) / self.source_ohms
            return inverse @ (injection - current)

        def jacobian(time, state):
            _, slope = self.static_currents(state, conductance, terms)
            return -inverse @ slope

        end = (settle_periods + periods) / frequency
        solution = integrate.solve_ivp(derivative, (0.0, end), np.zeros(mass.shape[0]), method="BDF",
                                       jac=jacobian, rtol=1e-8, atol=1e-11, dense_output=True)
        if not solution.success:
            raise ModelError(f"state equations did not integrate: {solution.message}")
        time = np.linspace(0.0, end, int((settle_periods + periods) * 512) + 1)
        return time, 2 * solution.sol(time)[self.nodes.index(node)]

    def hd3_dbc(self, amplitude_vpp, frequency=1e6, settle_periods=2, periods=4, node="out"):
        time, output = self.tone_response(amplitude_vpp, frequency, settle_periods, periods, node)
        return measure.hd3_dbc(time, output, frequency, settle_periods / frequency, periods)

    def swing_at_hd3(self, amplitudes_vpp, hd3, level=-40.0, tolerance=0.002, frequency=1e6):
        """Amplitude where HD3 first rises through `level`, bracketed on the sweep and then solved.

        The sweep's own points only bracket it, since HD3 bends between them.
        """
        estimate = swing_at_hd3(amplitudes_vpp, hd3, level)
        amplitudes = np.sort(np.asarray(amplitudes_vpp, dtype=float))
        upper = amplitudes[np.searchsorted(amplitudes, estimate)]
        lower = amplitudes[np.searchsorted(amplitudes, estimate) - 1]

        def excess(logarithm):
            return self.hd3_dbc(np.exp(logarithm), frequency) - level

        return float(np.exp(optimize.brentq(excess, np.log(lower), np.log(upper), xtol=tolerance)))


def swing_at_hd3(amplitudes, hd3, level=-40.0):
    """Smallest amplitude where HD3 rises through `level`, interpolated in log amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    hd3 = np.asarray(hd3, dtype=float)
    if amplitudes.shape != hd3.shape or amplitudes.size < 2:
        raise ModelError("amplitudes and HD3 values must be equal arrays of two or more")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(hd3))) or np.any(amplitudes <= 0):
        raise ModelError("amplitudes must be positive and every value finite")
    order = np.argsort(amplitudes)
    amplitudes, hd3 = amplitudes[order], hd3[order]
    if np.any(np.diff(amplitudes) == 0):
        raise ModelError("an amplitude is given twice")
    if hd3[0] >= level:
        raise ModelError(f"HD3 is already {hd3[0]:.1f} dB at the smallest amplitude")
    for index in range(1, amplitudes.size):
        if hd3[index] >= level:
            fraction = (level - hd3[index - 1]) / (hd3[index] - hd3[index - 1])
            logarithm = np.log(amplitudes[index - 1]) + fraction * np.log(amplitudes[index] / amplitudes[index - 1])
            return float(np.exp(logarithm))
    raise ModelError(f"HD3 stays under {level} dB up to {amplitudes[-1]:g}")


def dynamic_range_db(swing_vpp, noise_vrms):
    """Input swing, as rms of a differential sine of swing_vpp, over the integrated input noise."""
    if not (np.isfinite(noise_vrms) and noise_vrms > 0):
        raise ModelError("input noise must be positive and finite")
    if not (np.isfinite(swing_vpp) and swing_vpp > 0):
        raise ModelError("swing must be positive and finite")
    return 20 * np.log10(swing_vpp / (2 * np.sqrt(2)) / noise_vrms)
