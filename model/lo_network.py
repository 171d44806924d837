import math
from dataclasses import dataclass

import numpy as np

F_LO = 915e6
OMEGA = 2 * math.pi * F_LO


class NetworkError(Exception):
    pass


class Nodal:
    """Phasor nodal analysis at f_LO: admittances, inductors with coupling, voltage sources."""

    def __init__(self):
        self.names = {}
        self.admittances = []
        self.inductors = []
        self.sources = []

    def node(self, name):
        if name == "0":
            return -1
        return self.names.setdefault(name, len(self.names))

    def admittance(self, a, b, value):
        self.admittances.append((self.node(a), self.node(b), value))

    def resistor(self, a, b, ohms):
        if ohms <= 0:
            raise NetworkError(f"resistor {a}-{b}: {ohms} ohm")
        self.admittance(a, b, 1 / ohms)

    def capacitor(self, a, b, farads):
        self.admittance(a, b, 1j * OMEGA * farads)

    def inductor(self, name, a, b, henries):
        self.inductors.append({"name": name, "a": self.node(a), "b": self.node(b), "l": henries, "m": {}})

    def couple(self, first, second, k):
        by_name = {item["name"]: item for item in self.inductors}
        mutual = k * math.sqrt(by_name[first]["l"] * by_name[second]["l"])
        by_name[first]["m"][second] = mutual
        by_name[second]["m"][first] = mutual

    def source(self, a, b, volts):
        self.sources.append((self.node(a), self.node(b), volts))

    def solve(self):
        """Node voltages by name, and the branch currents of the sources (into their + node)."""
        nodes, count_l, count_s = len(self.names), len(self.inductors), len(self.sources)
        size = nodes + count_l + count_s
        matrix = np.zeros((size, size), dtype=complex)
        vector = np.zeros(size, dtype=complex)

        def add(row, column, value):
            if row >= 0 and column >= 0:
                matrix[row, column] += value

        for a, b, value in self.admittances:
            add(a, a, value)
            add(b, b, value)
            add(a, b, -value)
            add(b, a, -value)
        order = [item["name"] for item in self.inductors]
        for index, item in enumerate(self.inductors):
            row = nodes + index
            for node, sign in ((item["a"], 1), (item["b"], -1)):
                add(node, row, sign)
                add(row, node, sign)
            matrix[row, row] -= 1j * OMEGA * item["l"]
            for other, mutual in item["m"].items():
                matrix[row, nodes + order.index(other)] -= 1j * OMEGA * mutual
        for index, (a, b, volts) in enumerate(self.sources):
            row = nodes + count_l + index
            for node, sign in ((a, 1), (b, -1)):
                add(node, row, sign)
                add(row, node, sign)
            vector[row] = volts
        solution = np.linalg.solve(matrix, vector)
        voltages = {name: solution[index] for name, index in self.names.items()}
        voltages["0"] = 0j
        return voltages, solution[nodes + count_l:]


# LO DRIVE
@dataclass(frozen=True)
class Drive:
    """The LO path from the bench source to the switch gates, one side of each pin pair given."""
    power_dbm: float = 4.0          # available from 50 ohm
    balun_ratio: float = 4.0        # impedance ratio
    balun_q: float = 20.0
    match_q: float = 30.0           # off-chip L-match parts
    pad_c: float = 0.2e-12          # per LO pad, with its own Q
    pad_q: float = 20.0
    esd_c: float = 0.0              # protection per LO pin, taken lossless
    pin_c: float = 10e-15           # wire per LO pin
    pin_branch: tuple = None        # (R, C) to AC ground per pin: the injection's pin branch
    gate_c: float = 100e-15         # every gate node to AC ground: switches, wire, parasitics
    gate_branch: tuple = None       # (R, C) to AC ground per gate node: the injection's gate branch
    x: float = 1.414                # gate_c over the Q arm's series capacitor
    bias_r: float = 50e3            # LO pin bias resistor

    @property
    def series_c(self):
        return self.gate_c / self.x

    @property
    def arm_r(self):
        return 1 / (OMEGA * self.series_c)


def bound_swing(power, gate_c, x):
    """Gate amplitude that power burned in the four RC-CR arm halves buys:
    P = (x + 2 + 2/x) w C_g Vg^2, with R = 1/(w C_s) and x = C_g/C_s."""
    return math.sqrt(power / ((x + 2 + 2 / x) * OMEGA * gate_c))


def build(drive, match_c, shunt_l):
    """The whole path with a series-C, shunt-L match; the RC-CR arms are sized from the drive."""
    if match_c <= 0 or shunt_l <= 0:
        raise NetworkError("the match needs a positive capacitor and inductor")
    net = Nodal()
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (drive.power_dbm / 10))
    net.source("src", "0", emf)
    net.resistor("src", "pri", 50)

    # balun, loss as a shunt resistance of Q times the winding reactance
    primary = 80e-9
    secondary = primary * drive.balun_ratio
    net.inductor("pri", "pri", "0", primary)
    net.inductor("sec", "sp", "sn", secondary)
    net.couple("pri", "sec", 0.99)
    net.resistor("pri", "0", drive.balun_q * OMEGA * primary)
    net.resistor("sp", "sn", drive.balun_q * OMEGA * secondary)
    net.resistor("sp", "0", 1e9)
    net.resistor("sn", "0", 1e9)

    r, cs = drive.arm_r, drive.series_c
    for side in "pn":
        pin = "lo" + side
        net.capacitor("s" + side, "m" + side, match_c)
        net.resistor("m" + side, pin, 1 / (OMEGA * match_c * drive.match_q))
        net.capacitor(pin, "pad" + side, drive.pad_c)
        net.resistor("pad" + side, "0", 1 / (OMEGA * drive.pad_c * drive.pad_q))
        net.capacitor(pin, "0", drive.esd_c + drive.pin_c)
        net.resistor(pin, "0", drive.bias_r)
        if drive.pin_branch:
            net.resistor(pin, "pb" + side, drive.pin_branch[0])
            net.capacitor("pb" + side, "0", drive.pin_branch[1])

        # RC-CR arms
        net.resistor(pin, "li" + side, r)
        net.capacitor(pin, "lq" + side, cs)
        net.resistor("lq" + side, "0", r)
        for gate in ("li" + side, "lq" + side):
            net.capacitor(gate, "0", drive.gate_c)
            if drive.gate_branch:
                net.resistor(gate, "gb" + gate, drive.gate_branch[0])
                net.capacitor("gb" + gate, "0", drive.gate_branch[1])
    # shunt capacitor across the I gates: C_s to the differential ground on each side
    net.capacitor("lip", "lin", cs / 2)

    net.inductor("shunt", "lop", "sh", shunt_l)
    net.resistor("sh", "lon", OMEGA * shunt_l / drive.match_q)
    return net


@dataclass
class Swing:
    gate_i: float      # amplitude of each I gate
    gate_q: float
    phase_deg: float   # Q gate ahead of I
    pin: float         # amplitude of each LO pin about its DC
    match_c: float
    shunt_l: float

    @property
    def weak(self):
        return min(self.gate_i, self.gate_q)


def swing(drive, match_c, shunt_l):
    voltages, _ = build(drive, match_c, shunt_l).solve()
    gate_i = (voltages["lip"] - voltages["lin"]) / 2
    gate_q = (voltages["lqp"] - voltages["lqn"]) / 2
    pin = (voltages["lop"] - voltages["lon"]) / 2
    return Swing(abs(gate_i), abs(gate_q), math.degrees(np.angle(gate_q / gate_i)), abs(pin), match_c, shunt_l)


def matched(drive):
    """The match that gives the weaker gate its largest swing: a coarse grid, then local refinement."""
    best = None
    for match_c in np.geomspace(0.05e-12, 3e-12, 40):
        for shunt_l in np.geomspace(5e-9, 1e-6, 60):
            result = swing(drive, match_c, shunt_l)
            if best is None or result.weak > best.weak:
                best = result
    span = 0.1
    for _ in range(4):
        for match_c in best.match_c * np.linspace(1 - span, 1 + span, 9):
            for shunt_l in best.shunt_l * np.linspace(1 - span, 1 + span, 9):
                result = swing(drive, match_c, shunt_l)
                if result.weak > best.weak:
                    best = result
        span /= 3
    return best

