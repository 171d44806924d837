import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
PORT_OHMS = 50.0
GATE_NAMES = ("li_p", "li_n", "lq_p", "lq_n")
WAVEFORM_POINTS = 1024


class ModelError(Exception):
    pass


# PARAMETERS
@dataclass
class Params:
    f_lo: float
    f_if: float
    harmonics: int
    temp_c: float
    frequencies: np.ndarray   # signed w_k / 2 pi, k = -K..K
    frontend_voc: np.ndarray  # differential open-circuit voltage per volt of port EMF
    frontend_zth: np.ndarray  # differential Thevenin impedance
    baseband_y: np.ndarray    # half-circuit admittance of one mix node
    baseband_h: complex       # differential output over differential mix voltage at the IF
    baseband_noise: float     # input noise of the baseband, V/rtHz, differential at the mix nodes
    switch_vg: np.ndarray
    switch_g: np.ndarray      # conductance of one switch, terminals at vcm_rf
    gates: dict               # name -> (dc, complex harmonics 1..n), v = dc + Re sum c_n e^(j n w t)
    injection: dict           # half-circuit Norton current at f_LO of each keyed-on path, "i" and "q"


def grid(f_lo, f_if, harmonics):
    return f_if + np.arange(-harmonics, harmonics + 1) * f_lo


def _number(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{label}: not a finite number")
    return float(value)


def _complex(value, label):
    if not isinstance(value, list) or len(value) != 2:
        raise ModelError(f"{label}: not a [real, imaginary] pair")
    return complex(_number(value[0], label), _number(value[1], label))


def _complex_list(values, length, label):
    if not isinstance(values, list) or len(values) != length:
        raise ModelError(f"{label}: {length} values are needed")
    return np.array([_complex(value, f"{label}[{index}]") for index, value in enumerate(values)])


def _real_list(values, label):
    if not isinstance(values, list) or len(values) < 2:
        raise ModelError(f"{label}: a list of numbers is needed")
    return np.array([_number(value, f"{label}[{index}]") for index, value in enumerate(values)])


def parse_params(data):
    try:
        f_lo = _number(data["f_lo"], "f_lo")
        f_if = _number(data["f_if"], "f_if")
        harmonics = data["harmonics"]
        if not isinstance(harmonics, int) or harmonics < 2:
            raise ModelError("harmonics: an integer of at least 2 is needed")
        count = 2 * harmonics + 1
        frequencies = _real_list(data["frequencies"], "frequencies")
        if len(frequencies) != count or not np.allclose(frequencies, grid(f_lo, f_if, harmonics),
                                                        rtol=1e-9, atol=1.0):
            raise ModelError("frequencies: not the grid f_IF + k f_LO")
        gates = {}
        for name in GATE_NAMES:
            gate = data["gates"][name]
            harmonic_list = gate["harmonics"]
            if not isinstance(harmonic_list, list) or not harmonic_list:
                raise ModelError(f"gates.{name}.harmonics: empty")
            gates[name] = (_number(gate["dc"], f"gates.{name}.dc"),
                           _complex_list(harmonic_list, len(harmonic_list), f"gates.{name}.harmonics"))
        switch_vg = _real_list(data["switch"]["vg"], "switch.vg")
        switch_g = _real_list(data["switch"]["g"], "switch.g")
        if len(switch_vg) != len(switch_g) or np.any(np.diff(switch_vg) <= 0):
            raise ModelError("switch: vg must rise and match g in length")
        if np.any(switch_g < -1e-6) or switch_g[-1] <= 0:
            raise ModelError("switch.g: a conductance must not be negative")
        params = Params(
            f_lo=f_lo,
            f_if=f_if,
            harmonics=harmonics,
            temp_c=_number(data["temp_c"], "temp_c"),
            frequencies=frequencies,
            frontend_voc=_complex_list(data["frontend"]["voc"], count, "frontend.voc"),
            frontend_zth=_complex_list(data["frontend"]["zth"], count, "frontend.zth"),
            baseband_y=_complex_list(data["baseband"]["y_half"], count, "baseband.y_half"),
            baseband_h=_complex(data["baseband"]["h_if"], "baseband.h_if"),
            baseband_noise=_number(data["baseband"]["noise_v_rthz"], "baseband.noise_v_rthz"),
            switch_vg=switch_vg,
            switch_g=np.clip(switch_g, 0, None),
            gates=gates,
            injection={path: _complex(data["injection"][f"i_half_{path}"], f"injection.i_half_{path}")
                       for path in ("i", "q")},
        )
    except KeyError as error:
        raise ModelError(f"missing parameter {error}") from None
    except TypeError as error:
        raise ModelError(f"malformed parameter file: {error}") from None
    if params.baseband_noise < 0:
        raise ModelError("baseband.noise_v_rthz: negative")
    return params


def load_params(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a parameter table")
    return parse_params(data)


def save_params(path, data):
    with open(path, "w") as output:
        json.dump(data, output, indent=1)


def pair(value):
    return [float(value.real), float(value.imag)]


# SWITCHES
def gate_waveform(params, name, points=WAVEFORM_POINTS):
    """One LO period of a gate voltage, v = dc + Re sum c_n exp(j n w t)."""
    dc, harmonics = params.gates[name]
    phase = 2 * math.pi * np.arange(points) / points
    orders = np.arange(1, len(harmonics) + 1)
    return dc + np.real(np.exp(1j * np.outer(phase, orders)) @ harmonics)


def conductance(params, gate_voltage):
    return np.interp(gate_voltage, params.switch_vg, params.switch_g)


def fourier(samples, orders):
    """G_n of a real periodic signal sampled over one period, for n = -orders..orders."""
    spectrum = np.fft.fft(samples) / len(samples)
    return np.array([spectrum[n % len(samples)] for n in range(-orders, orders + 1)])


def conversion(coefficients, harmonics):
    """Matrix that takes v_j to (g v)_k = sum_j G_(k-j) v_j, with k, j = -K..K."""
    size = 2 * harmonics + 1
    index = np.arange(size)
    return coefficients[(index[:, None] - index[None, :]) + 2 * harmonics]


def quad_conductances(params, quad):
    """g1 and g2 of a quad over one LO period."""
    first, second = ("li_p", "li_n") if quad == "i" else ("lq_p", "lq_n")
    return (conductance(params, gate_waveform(params, first)),
            conductance(params, gate_waveform(params, second)))


# NETWORK
def signed(values, frequencies):
    """A network function at signed frequencies: its conjugate below zero."""
    return np.where(frequencies < 0, np.conj(values), values)


class Chain:
    """Nodes r, m_i, m_q of the half circuit, each at w_k for k = -K..K.

    The chain is taken in its differential half circuit. The RF node r sees the front end as a
    Norton source, and each quad joins r to its mix node m through the two conductances that its
    gates set, g1 (lo_p) and g2 (lo_n):

        current from r into the quad    (g1 + g2) v_r - (g1 - g2) v_m
        current from the quad into m    (g1 - g2) v_r - (g1 + g2) v_m

    Both quads hang on the same r, so the charge that one commutates reaches the other. The mix
    node is loaded by the baseband's input admittance, and the baseband carries the mix-node
    difference to the output. Every voltage is a sum of components at w_k = w_IF + k w_LO, and a
    conductance g(t) with Fourier coefficients G_n couples them as (g v)_k = sum_j G_(k-j) v_j.
    """

    def __init__(self, params):
        self.params = params
        size = 2 * params.harmonics + 1
        self.size = size
        frequencies = params.frequencies
        zth = signed(params.frontend_zth, frequencies)
        self.norton_per_emf = signed(params.frontend_voc, frequencies) / zth
        y_source = 2 / zth
        y_mix = signed(params.baseband_y, frequencies)

        matrix = np.zeros((3 * size, 3 * size), dtype=complex)
        rf = slice(0, size)
        matrix[rf, rf] += np.diag(y_source)
        self.conductances = {}
        for number, quad in enumerate(("i", "q"), start=1):
            g1, g2 = quad_conductances(params, quad)
            self.conductances[quad] = (g1, g2)
            total = conversion(fourier(g1 + g2, 2 * params.harmonics), params.harmonics)
            difference = conversion(fourier(g1 - g2, 2 * params.harmonics), params.harmonics)
            mix = slice(number * size, (number + 1) * size)
            matrix[rf, rf] += total
            matrix[rf, mix] -= difference
            matrix[mix, rf] -= difference
            matrix[mix, mix] += total + np.diag(y_mix)
        self.matrix = matrix
        self.centre = params.harmonics

    def node(self, name, k):
        return {"r": 0, "i": 1, "q": 2}[name] * self.size + self.centre + k

    def solve(self, currents):
        """Half-circuit node voltages for currents injected into r at w_k."""
        vector = np.zeros(3 * self.size, dtype=complex)
        for k, current in currents.items():
            vector[self.node("r", k)] += current
        return np.linalg.solve(self.matrix, vector)

    def output(self, voltages, quad):
        """Differential baseband output phasor at the IF."""
        return self.params.baseband_h * 2 * voltages[self.node(quad, 0)]

    def tone(self, emf, sideband):
        """IF outputs (I, Q) for a port tone Re(emf exp(j w t)), w = w_LO + sideband w_IF.

        The lower sideband reaches the IF through its component at -w, whose amplitude is the
        conjugate of emf."""
        k = 1 if sideband > 0 else -1
        amplitude = emf if sideband > 0 else np.conj(emf)
        voltages = self.solve({k: amplitude * self.norton_per_emf[self.centre + k]})
        return self.output(voltages, "i"), self.output(voltages, "q")

    def injected(self, phase, path="q"):
        """IF outputs (I, Q) with one injection path keyed at f_IF and its carrier turned by phase.

        The 0/1 key's fundamental, (2/pi) cos(w_IF t), splits the injected carrier into two
        sidebands of 1/pi each. The q path is the one that lands on the Q channel."""
        current = self.params.injection[path] * np.exp(1j * phase) / math.pi
        voltages = self.solve({1: current, -1: np.conj(current)})
        return self.output(voltages, "i"), self.output(voltages, "q")

    def tag(self, phase):
        """IF outputs (I, Q) for a tag's reply at the port: a carrier at phase `phase`, amplitude
        modulated at f_IF, whose two sidebands have half its EMF each. An ideal quadrature
        receiver gives an RSS of I and Q equal to its single-sideband output."""
        emf = 0.5 * np.exp(1j * phase)
        voltages = self.solve({1: emf * self.norton_per_emf[self.centre + 1],
                               -1: np.conj(emf) * self.norton_per_emf[self.centre - 1]})
        return self.output(voltages, "i"), self.output(voltages, "q")

    def adjoint(self, quad):
        """Row of the inverse for the mix node of a quad at the IF: v_m(0) = sum x_n J_n."""
        unit = np.zeros(3 * self.size, dtype=complex)
        unit[self.node(quad, 0)] = 1
        return np.linalg.solve(self.matrix.T, unit)


# FIGURES
def db(value):
    return 20 * math.log10(abs(value))


def wrap(angle):
    """An angle in radians brought into (-pi, pi]."""
    return math.pi - (math.pi - angle) % (2 * math.pi)


def conversion_gain(chain):
    """Gains of I and Q in dB, differential output over the available source voltage, and the
    I/Q phase error in degrees, for a tone in the upper sideband."""
    out_i, out_q = chain.tone(1.0, +1)
    error = math.degrees(wrap(np.angle(out_i) - np.angle(out_q) - math.pi / 2))
    return db(out_i / 0.5), db(out_q / 0.5), error


def noise_figure(chain, quad, switch_kelvin):
    """DSB noise figure of one channel in dB: the port at 290 K in both main sidebands against
    the port in every other band, the switches' thermal noise at their own temperature, and the
    baseband's input noise.

    A switch's noise current is sqrt(4 k T g(t)) w(t) with w white, so its part at w_k is
    sum_j S_(k-j) W_j, with S_n the coefficients of sqrt(g). One-sided densities at the mix
    difference, twice the half-circuit node."""
    params = chain.params
    x = chain.adjoint(quad)
    harmonics = params.harmonics
    rf = x[0:chain.size]

    port = 4 * BOLTZMANN * SOURCE_KELVIN * PORT_OHMS
    transfer = np.abs(2 * rf * chain.norton_per_emf) ** 2
    source_main = port * (transfer[chain.centre + 1] + transfer[chain.centre - 1])
    source_other = port * transfer.sum() - source_main

    switches = 0.0
    for number, name in enumerate(("i", "q"), start=1):
        mix = x[number * chain.size:(number + 1) * chain.size]
        g1, g2 = chain.conductances[name]
        # g1 joins r to m, g2 joins the far RF pin to m; two switches of each kind per quad
        for g, pattern in ((g1, mix - rf), (g2, mix + rf)):
            modulation = conversion(fourier(np.sqrt(g), 2 * harmonics), harmonics)
            switches += 2 * 4 * BOLTZMANN * switch_kelvin * np.sum(np.abs(pattern @ modulation) ** 2)

    baseband = params.baseband_noise**2
    total = source_main + source_other + switches + baseband
    return 10 * math.log10(total / source_main), {
        "source_main": source_main, "source_other": source_other,
        "switches": switches, "baseband": baseband}


def external_gain(gain_i_db, gain_q_db):
    """Power mean of the two channels' gains, in dB."""
    return 10 * math.log10((10 ** (gain_i_db / 10) + 10 ** (gain_q_db / 10)) / 2)


def loopback_errors(chain, nominal_injection, phases):
    """Loopback gain (RSS of I and Q with the q path keyed, over its nominal equivalent source
    voltage) less the external-tone gain, in dB, for each carrier phase of the injection."""
    gain_i, gain_q, _ = conversion_gain(chain)
    reference = external_gain(gain_i, gain_q)
    errors = []
    for phase in phases:
        out_i, out_q = chain.injected(phase)
        errors.append(db(math.hypot(abs(out_i), abs(out_q)) / nominal_injection) - reference)
    return np.array(errors)


def channel_errors(chain, nominal_i, nominal_q):
    """Each channel's loopback gain, taken with the path that lands on it and over that path's
    nominal equivalent source voltage, less the channel's own external-tone gain, in dB."""
    gain_i, gain_q, _ = conversion_gain(chain)
    out_i = chain.injected(0.0, "i")[0]
    out_q = chain.injected(0.0, "q")[1]
    return db(out_i / nominal_i) - gain_i, db(out_q / nominal_q) - gain_q
