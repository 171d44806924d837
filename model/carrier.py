import math

import numpy as np

import demod_model as model

NODES = ("rp", "rn", "ip", "in", "qp", "qn")
# gate, terminal a, terminal b, as drawn in mixer_quad
SWITCHES = (("li_p", "rp", "ip"), ("li_p", "rn", "in"), ("li_n", "rp", "in"), ("li_n", "rn", "ip"),
            ("lq_p", "rp", "qp"), ("lq_p", "rn", "qn"), ("lq_n", "rp", "qn"), ("lq_n", "rn", "qp"))
SAMPLES = 512
TOLERANCE = 1e-10
STEPS = 60
MAX_STEP = 0.1


class Table:
    """Channel current from a to b against (v_g, v_a, v_b) on a regular grid, trilinear."""

    def __init__(self, vg, v, current):
        self.vg, self.v, self.current = np.asarray(vg), np.asarray(v), np.asarray(current)
        if self.current.shape != (len(self.vg), len(self.v), len(self.v)):
            raise model.ModelError("switch table: its shape does not match its axes")

    def covers(self, voltage):
        return self.v[0] <= np.min(voltage) and np.max(voltage) <= self.v[-1]

    @staticmethod
    def _cell(axis, value):
        step = axis[1] - axis[0]
        position = np.clip((value - axis[0]) / step, 0, len(axis) - 1 - 1e-9)
        index = np.floor(position).astype(int)
        return index, position - index, step

    def __call__(self, vg, va, vb):
        """Current and its slopes against v_a and v_b; outside the grid, those at its edge."""
        g, fg, _ = self._cell(self.vg, vg)
        a, fa, step = self._cell(self.v, va)
        b, fb, _ = self._cell(self.v, vb)
        c = self.current

        def corner(dg, da, db):
            return c[g + dg, a + da, b + db]

        def along_b(dg, da):
            return corner(dg, da, 0) * (1 - fb) + corner(dg, da, 1) * fb

        def slope_b(dg, da):
            return (corner(dg, da, 1) - corner(dg, da, 0)) / step

        def gate(function, da):
            return function(0, da) * (1 - fg) + function(1, da) * fg

        low, high = gate(along_b, 0), gate(along_b, 1)
        current = low * (1 - fa) + high * fa
        slope_a = (high - low) / step
        slope_b_value = gate(slope_b, 0) * (1 - fa) + gate(slope_b, 1) * fa
        return current, slope_a, slope_b_value


def pair_matrix(dm, cm):
    """Two-port admittance from the per-pin differential and common-mode admittances."""
    return np.array([[(dm + cm) / 2, (cm - dm) / 2], [(cm - dm) / 2, (dm + cm) / 2]])


class Carrier:
    """The chain under a carrier at f_LO: harmonic balance of the whole circuit, then the tone's
    gain about that periodic state.

    The carrier is too large for the half circuit of demod_model, so every node of the RF side is
    kept: the RF pins rp and rn and the four mix nodes. The front end and each baseband are linear
    two-ports, given by their differential and common-mode admittances per pin,

        Y_pp = (Y_dm + Y_cm) / 2,    Y_pn = (Y_cm - Y_dm) / 2,

    and each switch carries the current i(v_g, v_a, v_b) of a table from the transistor, from its
    terminal a to b. With every node written as v(t) = sum_n V_n exp(j n w_LO t), Newton's method
    solves  Y V + I_switch(V) = J,  whose Jacobian is Y plus the conversion matrices of di/dv_a and
    di/dv_b over the period. The same conversion matrices, on the grid w_IF + k w_LO, carry the tone.
    """

    def __init__(self, params, ports, table, vcm):
        self.params, self.table, self.vcm = params, table, vcm
        self.harmonics = params.harmonics
        self.size = 2 * self.harmonics + 1
        phase = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
        orders = np.arange(-self.harmonics, self.harmonics + 1)
        self.basis = np.exp(1j * np.outer(phase, orders))  # sample x harmonic
        self.gates = {name: model.gate_waveform(params, name, SAMPLES) for name in model.GATE_NAMES}
        self.lo_network = self._network(ports["lo"], orders)
        self.if_network = self._network(ports["if"], orders)
        self.norton_lo = ports["lo"]["norton"]
        self.norton_if = model.signed(ports["if"]["norton"], params.frequencies)

    def _network(self, ports, orders):
        """Linear admittance of the six nodes at each harmonic, conjugated below zero frequency."""
        matrix = np.zeros((6 * self.size, 6 * self.size), dtype=complex)
        for first, (dm, cm) in zip((0, 2, 4), (ports["frontend"], ports["baseband"], ports["baseband"])):
            for index, order in enumerate(orders):
                block = pair_matrix(dm[index], cm[index])
                if order < 0:
                    block = np.conj(block)
                for row in range(2):
                    for column in range(2):
                        matrix[(first + row) * self.size + index,
                               (first + column) * self.size + index] = block[row, column]
        return matrix

    def _slot(self, node):
        start = NODES.index(node) * self.size
        return slice(start, start + self.size)

    def waveforms(self, voltages):
        return {node: self.vcm + np.real(self.basis @ voltages[self._slot(node)]) for node in NODES}

    def switch_terms(self, voltages):
        """Switch currents leaving each node (harmonics) and the Jacobian's conversion blocks."""
        waves = self.waveforms(voltages)
        currents = np.zeros(6 * self.size, dtype=complex)
        jacobian = np.zeros((6 * self.size, 6 * self.size), dtype=complex)
        for gate, a, b in SWITCHES:
            current, slope_a, slope_b = self.table(self.gates[gate], waves[a], waves[b])
            spectrum = model.fourier(current, self.harmonics)
            currents[self._slot(a)] += spectrum
            currents[self._slot(b)] -= spectrum
            for node, slope in ((a, slope_a), (b, slope_b)):
                block = model.conversion(model.fourier(slope, 2 * self.harmonics), self.harmonics)
                jacobian[self._slot(a), self._slot(node)] += block
                jacobian[self._slot(b), self._slot(node)] -= block
        return currents, jacobian

    def periodic_state(self, emf, phase, start=None):
        """Node harmonics under a carrier of EMF amplitude emf at f_LO and the given phase."""
        source = np.zeros(6 * self.size, dtype=complex)
        centre = self.harmonics
        drive = self.norton_lo * emf * np.exp(1j * phase) / 2
        source[self._slot("rp")][centre + 1] = drive
        source[self._slot("rp")][centre - 1] = np.conj(drive)
        source[self._slot("rn")][centre + 1] = -drive
        source[self._slot("rn")][centre - 1] = -np.conj(drive)

        voltages = np.zeros(6 * self.size, dtype=complex) if start is None else start.copy()
        for _ in range(STEPS):
            currents, jacobian = self.switch_terms(voltages)
            residual = self.lo_network @ voltages + currents - source
            if np.max(np.abs(residual)) < TOLERANCE:
                if not all(self.table.covers(wave) for wave in self.waveforms(voltages).values()):
                    raise model.ModelError(f"a node leaves the switch table at {emf:.3f} V of carrier EMF")
                return voltages
            step = np.linalg.solve(self.lo_network + jacobian, residual)
            # no node moves by more than MAX_STEP in one iteration
            swing = max(np.max(np.abs(np.real(self.basis @ step[self._slot(node)]))) for node in NODES)
            voltages = voltages - step * min(1.0, MAX_STEP / swing)
        raise model.ModelError(f"harmonic balance did not converge at {emf:.3f} V of carrier EMF")

    def tone(self, voltages):
        """IF outputs (I, Q) for a unit-EMF tone at f_LO + f_IF about the periodic state."""
        _, jacobian = self.switch_terms(voltages)
        matrix = self.if_network + jacobian
        source = np.zeros(6 * self.size, dtype=complex)
        centre = self.harmonics
        source[self._slot("rp")][centre + 1] = self.norton_if[centre + 1]
        source[self._slot("rn")][centre + 1] = -self.norton_if[centre + 1]
        solution = np.linalg.solve(matrix, source)
        gain = self.params.baseband_h

        def output(p, n):
            return gain * (solution[self._slot(p)][centre] - solution[self._slot(n)][centre])

        return output("ip", "in"), output("qp", "qn")

    def gate_over_channel(self, voltages):
        """Highest gate voltage of any switch over the lower of its two terminals."""
        waves = self.waveforms(voltages)
        return max(float(np.max(self.gates[gate] - np.minimum(waves[a], waves[b])))
                   for gate, a, b in SWITCHES)

    def mix_dc(self, voltages):
        """Differential DC that the carrier leaves on the I and Q mix nodes."""
        centre = self.harmonics
        return tuple(float(np.real(voltages[self._slot(p)][centre] - voltages[self._slot(n)][centre]))
                     for p, n in (("ip", "in"), ("qp", "qn")))
