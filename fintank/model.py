import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from fintank import leeson

# The tank is the transformer's two-port with a load on each port:
#   Yin1 = Y1 + 1 / (Z11 - Z12 Z21 / (Z22 + 1/Y2))
# and the same with the ports exchanged. Each band runs where the admittance at its own pair's port
# has zero phase (Im Yin = 0 with a rising susceptance): the primary's port for the high band and the
# secondary's for the low band.

BANDS = {"high": 1, "low": 2}


# TRANSFORMER
@dataclass
class Transformer:
    """Linear network of inductors, their couplings and resistors between the four winding pins and VDD."""

    nodes: list
    resistors: list = field(default_factory=list)   # (node, node, ohm)
    inductors: list = field(default_factory=list)   # (name, node, node, henry)
    couplings: list = field(default_factory=list)   # (inductor, inductor, k)

    def z(self, omega):
        """Differential two-port impedance at omega: port 1 is P1P to P1N, port 2 is S2P to S2N."""
        index = {node: number for number, node in enumerate(self.nodes)}
        size = len(self.nodes) + len(self.inductors)
        branch = {name: len(self.nodes) + number for number, (name, _, _, _) in enumerate(self.inductors)}
        matrix = np.zeros((size, size), dtype=complex)

        def stamp(row, column, value):
            if row is not None and column is not None:
                matrix[row, column] += value

        for node_a, node_b, ohm in self.resistors:
            a, b = index.get(node_a), index.get(node_b)
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                stamp(row, column, sign / ohm)
        inductance = {name: henry for name, _, _, henry in self.inductors}
        for name, node_a, node_b, henry in self.inductors:
            a, b, current = index.get(node_a), index.get(node_b), branch[name]
            stamp(a, current, 1)
            stamp(b, current, -1)
            stamp(current, a, 1)
            stamp(current, b, -1)
            stamp(current, current, -1j * omega * henry)
        for first, second, k in self.couplings:
            mutual = k * math.sqrt(inductance[first] * inductance[second])
            stamp(branch[first], branch[second], -1j * omega * mutual)
            stamp(branch[second], branch[first], -1j * omega * mutual)

        # one unit of current into each port's positive pin and out of its negative pin
        ports = (("p1p", "p1n"), ("s2p", "s2n"))
        excitation = np.zeros((size, 2), dtype=complex)
        for column, (plus, minus) in enumerate(ports):
            excitation[index[plus], column] = 1
            excitation[index[minus], column] = -1
        voltages = np.linalg.solve(matrix, excitation)
        return np.array([[voltages[index[plus], column] - voltages[index[minus], column]
                          for column in range(2)] for plus, minus in ports])


def read_transformer(path, leads=None, subcircuit="fintank_transformer"):
    """The transformer from its SPICE subcircuit, with VDD as the reference node.

    With leads (the path of fintank_leads), each winding pin reaches the core's own node through its series lead,
    and the two-port is the one that the core sees.
    """
    pins = ["p1p", "p1n", "s2p", "s2n", "vdd"]
    if leads is None:
        return read_network(path, subcircuit, {pin: pin for pin in pins})
    network = read_network(path, subcircuit, {pin: pin if pin == "vdd" else f"pin.{pin}" for pin in pins})
    wiring = read_network(leads, "fintank_leads", {**{pin: f"pin.{pin}" for pin in pins[:4]},
                                                  "c1p": "p1p", "c1n": "p1n", "c2p": "s2p", "c2n": "s2n"})
    network.resistors += wiring.resistors
    network.inductors += wiring.inductors
    network.couplings += wiring.couplings
    network.nodes = sorted(set(network.nodes) | set(wiring.nodes))
    return network


def read_network(path, subcircuit, pins):
    """Resistors, inductors and couplings of one subcircuit, its pins renamed by pins and inner nodes kept apart."""
    text = Path(path).read_text().lower()
    found = re.search(rf"^\.subckt\s+{subcircuit}\s+(.*?)$(.*?)^\.ends", text, flags=re.MULTILINE | re.DOTALL)
    if not found:
        raise ValueError(f"no subcircuit {subcircuit} in {path}")
    ports = found.group(1).split()
    if sorted(ports) != sorted(pins):
        raise ValueError(f"unexpected pins of {subcircuit}: {ports}")

    def node(name):
        return pins.get(name, f"{subcircuit}.{name}")

    network = Transformer(nodes=[])
    for line in found.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0]
        if kind == "r" and len(words) == 4:
            network.resistors.append((node(words[1]), node(words[2]), spice_number(words[3])))
        elif kind == "l" and len(words) == 4:
            network.inductors.append((f"{subcircuit}.{words[0]}", node(words[1]), node(words[2]), spice_number(words[3])))
        elif kind == "k" and len(words) == 4:
            network.couplings.append((f"{subcircuit}.{words[1]}", f"{subcircuit}.{words[2]}", float(words[3])))
        else:
            raise ValueError(f"cannot read this line of {subcircuit}: {line.strip()}")
    nodes = {node for _, a, b, _ in network.inductors for node in (a, b)}
    nodes |= {node for a, b, _ in network.resistors for node in (a, b)}
    network.nodes = sorted(nodes - {"vdd"})
    return network


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not found:
        raise ValueError(f"not a number: {word}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


# PORT LOADS
@dataclass
class PortLoad:
    """Admittance on one winding's port: a measured table in frequency plus an added capacitance and conductance."""

    frequency_hz: np.ndarray = None
    admittance: np.ndarray = None
    capacitance: float = 0.0
    conductance: float = 0.0

    def __call__(self, omega):
        added = self.conductance + 1j * omega * self.capacitance
        if self.frequency_hz is None:
            return added
        frequency = omega / (2 * math.pi)
        if not self.frequency_hz[0] <= frequency <= self.frequency_hz[-1]:
            raise ValueError(f"{frequency / 1e9:.3f} GHz is outside the measured load "
                             f"({self.frequency_hz[0] / 1e9:.2f} to {self.frequency_hz[-1] / 1e9:.2f} GHz)")
        # the susceptance interpolated as a capacitance, which is nearly flat
        conductance = np.interp(frequency, self.frequency_hz, self.admittance.real)
        capacitance = np.interp(frequency, self.frequency_hz, self.admittance.imag / (2 * math.pi * self.frequency_hz))
        return added + conductance + 1j * omega * capacitance

    def plus(self, capacitance=0.0, conductance=0.0):
        return PortLoad(self.frequency_hz, self.admittance, self.capacitance + capacitance,
                        self.conductance + conductance)


# TANK AND ITS MODES
@dataclass
class Mode:
    band: str
    frequency_hz: float
    conductance: float       # Re Yin at the mode, the loss the running pair must cancel
    q_loaded: float          # omega dB/domega / 2G
    voltage_ratio: complex   # V2 / V1 of the mode


@dataclass
class Tank:
    transformer: Transformer
    primary: PortLoad
    secondary: PortLoad

    def input_admittance(self, omega, port):
        z = self.transformer.z(omega)
        own, other = (0, 1) if port == 1 else (1, 0)
        load = self.primary if port == 1 else self.secondary
        far = self.secondary if port == 1 else self.primary
        seen = z[own, own] - z[own, other] * z[other, own] / (z[other, other] + 1 / far(omega))
        return load(omega) + 1 / seen

    def voltage_ratio(self, omega, port):
        """Voltage at the far port over the voltage at the driven port."""
        z = self.transformer.z(omega)
        own, other = (0, 1) if port == 1 else (1, 0)
        far = self.secondary if port == 1 else self.primary
        # the far port's load carries -V_far * Y_far back into the winding
        far_current_ratio = -far(omega) * z[other, own] / (1 + far(omega) * z[other, other])
        v_own = z[own, own] + z[own, other] * far_current_ratio
        v_far = z[other, own] + z[other, other] * far_current_ratio
        return v_far / v_own

    def resonances(self, port, start_hz=1.2e9, stop_hz=5.0e9, points=761):
        """Frequencies of zero phase at a port where the susceptance rises, lowest first."""
        def susceptance(frequency):
            return self.input_admittance(2 * math.pi * frequency, port).imag

        grid = np.linspace(start_hz, stop_hz, points)
        values = np.array([susceptance(frequency) for frequency in grid])
        found = []
        for number in range(points - 1):
            if values[number] < 0 <= values[number + 1]:
                found.append(bisect(susceptance, grid[number], grid[number + 1]))
        return found

    def mode(self, band, **search):
        """The band's mode at its own pair's port: the highest resonance of the primary or the lowest of the secondary.

        With loss the far mode often shows no zero phase at a port, so only the band's own one is needed.
        """
        port = BANDS[band]
        resonances = self.resonances(port, **search)
        if not resonances:
            raise ValueError(f"no resonance at port {port}")
        frequency = resonances[-1] if band == "high" else resonances[0]
        return self.mode_at(band, frequency)

    def mode_at(self, band, frequency):
        """The tank seen from the band's port at a given frequency."""
        port = BANDS[band]
        omega = 2 * math.pi * frequency
        admittance = self.input_admittance(omega, port)
        step = omega * 1e-5
        slope = (self.input_admittance(omega + step, port).imag
                 - self.input_admittance(omega - step, port).imag) / (2 * step)
        return Mode(band, float(frequency), float(admittance.real), omega * slope / (2 * admittance.real),
                    self.voltage_ratio(omega, port))


def bisect(function, low, high, tolerance_hz=1e-3):
    """Root of a function that is negative at low and not negative at high."""
    while high - low > tolerance_hz:
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def coupled_resonator_frequencies(l1, c1, l2, c2, k):
    """Lossless modes of two resonators coupled by k, from omega^4 (1-k^2) L1C1L2C2 - omega^2 (L1C1 + L2C2) + 1 = 0."""
    a = (1 - k ** 2) * l1 * c1 * l2 * c2
    b = l1 * c1 + l2 * c2
    root = math.sqrt(b ** 2 - 4 * a)
    low = math.sqrt((b - root) / (2 * a)) / (2 * math.pi)
    high = math.sqrt((b + root) / (2 * a)) / (2 * math.pi)
    return low, high


# AMPLITUDE, REJECTION AND PHASE NOISE
def amplitude(fundamental_current, mode):
    """Differential peak swing of a current-limited pair: its fundamental current into the mode's resistance."""
    return abs(fundamental_current) / mode.conductance


def other_mode_decay(tank, band):
    """The other mode with the band's pair at full swing, and its envelope decay in dB/ns.

    The saturated pair offers a weak tone of the other mode about half of the conductance that
    cancels the wanted mode's loss, as a negative conductance on the pair's own port. The other mode
    is then the zero phase at its own port, where its net conductance G and the susceptance's slope
    2C give an envelope that falls as exp(-G t / 2C), that is exp(-omega t / 2Q). A negative rate
    means that the other mode grows.
    """
    wanted = tank.mode(band)
    offered = -wanted.conductance / 2
    if BANDS[band] == 1:
        loaded = Tank(tank.transformer, tank.primary.plus(conductance=offered), tank.secondary)
    else:
        loaded = Tank(tank.transformer, tank.primary, tank.secondary.plus(conductance=offered))
    other = loaded.mode("low" if band == "high" else "high")
    omega = 2 * math.pi * other.frequency_hz
    return other, 20 * math.log10(math.e) * omega / (2 * other.q_loaded) * 1e-9


def decay_tone_ratio_db(decay, full_swing_s, window_s):
    """Tone ratio that the decay alone gives when the window opens.

    The other mode is taken at the wanted mode's level when the wanted mode reaches full swing, the
    most it can have, and it decays from then until the window opens.
    """
    if window_s < full_swing_s:
        raise ValueError("the window opens before the wanted mode reaches full swing")
    return decay * (window_s - full_swing_s) * 1e9


def phase_noise_dbc(mode, swing, noise_factor, offset_hz, temperature_k, flicker_corner_hz):
    """Leeson estimate at offset_hz from the mode's loaded Q and the signal power in its resistance.

    noise_factor carries the tail's term, as the pn benches print it.
    """
    power = leeson.tank_power(swing, 1 / mode.conductance)
    return leeson.phase_noise_dbc(offset_hz, mode.frequency_hz, mode.q_loaded, power, noise_factor,
                                  temperature_k=temperature_k, flicker_corner_hz=flicker_corner_hz)
