# Chain phasor model

import math
from dataclasses import dataclass, replace

import numpy as np

from filigree import ppf

LO_HZ = 1183.875e6
IF_POINTS_HZ = (32.125e6, 36.125e6, 40.125e6)
LO_SOURCE_OHM = 50.0
RF_SOURCE_OHM = 50.0
SOURCE_OHM = 100.0
BOLTZMANN = 1.380649e-23
T0_K = 290.0

# Mixer names: RF pair, then LO pair
MIXERS = ("ii", "iq", "qi", "qq")

# Each LO phase drives two switches in each of two mixers
GATES_PER_PHASE = 4

# Phase order of a four-phase bus
I_P, Q_P, I_N, Q_N = range(4)
PAIRS = {"i": (I_P, I_N), "q": (Q_P, Q_N)}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Bank:
    """A stage's switched capacitor bank at one code, as one phase carries it: the bridging
    branch between the stage capacitor's input and output nodes (capacitance in series with
    the on switches' resistance) and the capacitance that it adds to ground at each node."""

    bridge: float
    resistance: float = 0.0
    shunt_in: float = 0.0
    shunt_out: float = 0.0

    def __post_init__(self):
        values = (self.bridge, self.resistance, self.shunt_in, self.shunt_out)
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise ModelError(f"bank values must be zero or positive: {values}")

    def admittance(self, omega):
        if self.bridge == 0:
            return 0j
        return 1j * omega * self.bridge / (1 + 1j * omega * self.bridge * self.resistance)


@dataclass(frozen=True)
class Polyphase:
    """Two-stage RC polyphase filter with AC coupling, as rf_ppf and lo_ppf are built.

    Output phase k takes its stage resistor from input phase k and its capacitor from input
    phase k + 1, and the first stage sees in_p, in_p, in_n, in_n. Each input is biased through
    `bias` to an AC ground. `capacitors` are the fixed stage capacitors, and `banks`, when
    given, holds each stage's switched bank at the code in use. With `output_coupling`, each
    last-stage output reaches its port through that capacitor, and the port is biased
    through `output_bias` to an AC ground (the LO filter's gate coupling). Each port carries
    `load` farads to ground.
    """

    coupling: float
    bias: float
    resistors: tuple
    capacitors: tuple
    source: float
    load: float = 0.0
    banks: tuple = ()
    output_coupling: float = 0.0
    output_bias: float = 0.0

    def __post_init__(self):
        values = [self.coupling, self.bias, *self.resistors, *self.capacitors, self.source]
        if len(self.resistors) != len(self.capacitors) or not self.resistors:
            raise ModelError("need one resistor and one capacitor for every stage")
        if not all(math.isfinite(value) and value > 0 for value in values) or not self.load >= 0:
            raise ModelError(f"polyphase element values must be positive: {values}, load {self.load}")
        if self.banks and (len(self.banks) != len(self.resistors)
                           or not all(isinstance(bank, Bank) for bank in self.banks)):
            raise ModelError("need one bank for every stage")
        if (self.output_coupling > 0) != (self.output_bias > 0) or self.output_coupling < 0:
            raise ModelError("output coupling and its bias resistor come together, both positive")


def polyphase_scaled(filt, r_scale):
    """Every rppd scaled; the banks' switch resistance is no resistor and stays."""
    return replace(filt, bias=filt.bias * r_scale, resistors=tuple(r * r_scale for r in filt.resistors),
                   output_bias=filt.output_bias * r_scale)


def _polyphase_matrix(filt, freq):
    # Nodes: pin_p pin_n in_p in_n, then four nodes a stage, then four ports when coupled
    omega = 2 * math.pi * freq
    stages = len(filt.resistors)
    coupled = filt.output_coupling > 0
    size = 4 + 4 * stages + 4 * coupled
    matrix = np.zeros((size, size), dtype=complex)

    def stamp(a, b, y):
        matrix[a, a] += y
        if b is not None:
            matrix[b, b] += y
            matrix[a, b] -= y
            matrix[b, a] -= y

    # Source, coupling and bias
    for pin, node in ((0, 2), (1, 3)):
        stamp(pin, None, 1 / filt.source)
        stamp(pin, node, 1j * omega * filt.coupling)
        stamp(node, None, 1 / filt.bias)

    # Stages
    inputs = (2, 2, 3, 3)
    for stage, (r, c) in enumerate(zip(filt.resistors, filt.capacitors)):
        outputs = tuple(4 + 4 * stage + k for k in range(4))
        bank = filt.banks[stage] if filt.banks else Bank(0.0)
        for k in range(4):
            stamp(inputs[k], outputs[k], 1 / r)
            stamp(inputs[(k + 1) % 4], outputs[k], 1j * omega * c + bank.admittance(omega))
            stamp(inputs[(k + 1) % 4], None, 1j * omega * bank.shunt_in)
            stamp(outputs[k], None, 1j * omega * bank.shunt_out)
        inputs = outputs

    # Gate coupling
    if coupled:
        ports = tuple(4 + 4 * stages + k for k in range(4))
        for node, port in zip(inputs, ports):
            stamp(node, port, 1j * omega * filt.output_coupling)
            stamp(port, None, 1 / filt.output_bias)
        inputs = ports

    # Output loads
    for node in inputs:
        stamp(node, None, 1j * omega * filt.load)
    return matrix, inputs


def polyphase_outputs(filt, freq, emf=1.0):
    """Open-circuit phase voltages (i_p, q_p, i_n, q_n) for a differential source EMF."""
    matrix, outputs = _polyphase_matrix(filt, freq)
    current = np.zeros(matrix.shape[0], dtype=complex)
    current[0] = emf / 2 / filt.source
    current[1] = -emf / 2 / filt.source
    voltages = np.linalg.solve(matrix, current)
    return voltages[list(outputs)]


def polyphase_ports(filt, freq, emf=1.0):
    """Norton form of the four outputs: short-circuit currents and the 4 x 4 admittance."""
    matrix, outputs = _polyphase_matrix(filt, freq)
    outputs = list(outputs)
    inner = [node for node in range(matrix.shape[0]) if node not in outputs]
    schur = matrix[np.ix_(outputs, outputs)] - matrix[np.ix_(outputs, inner)] @ np.linalg.solve(
        matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, outputs)])
    return schur @ polyphase_outputs(filt, freq, emf), schur


# Switches

def conduction(b_lo, vcm, vth, amplitude):
    """Share of the LO period in which the gate overdrive vblo + A cos(theta) - vcm - vth is positive."""
    if not amplitude > 0:
        raise ModelError(f"LO amplitude {amplitude} V is not positive")
    ratio = (vcm + vth - b_lo) / amplitude
    return math.acos(min(1.0, max(-1.0, ratio))) / math.pi


@dataclass(frozen=True)
class Switch:
    """One switch: channel conductance at a small drain voltage, and gate capacitance, both
    against gate-source voltage. conductance_long is the conductance of the same switch drawn
    one sigma of the kit's length mismatch longer, on the same gate voltages."""

    vgs: tuple
    conductance: tuple
    gate_vgs: tuple
    gate_capacitance: tuple
    conductance_long: tuple = None

    def __post_init__(self):
        tables = [(self.vgs, self.conductance, "conductance"),
                  (self.gate_vgs, self.gate_capacitance, "gate capacitance")]
        if self.conductance_long is not None:
            tables.append((self.vgs, self.conductance_long, "long conductance"))
        for x, y, what in tables:
            x = np.asarray(x, dtype=float)
            y = np.asarray(y, dtype=float)
            if x.ndim != 1 or x.size < 2 or x.shape != y.shape:
                raise ModelError(f"switch {what} table needs matching columns of two rows or more")
            if not (np.all(np.diff(x) > 0) and np.all(np.isfinite(y)) and np.all(y >= 0)):
                raise ModelError(f"switch {what} table must rise in gate voltage and hold values >= 0")

    def at(self, vgs, length=0.0):
        """Conductance at vgs, with the length `length` sigma away from drawn."""
        nominal = np.interp(vgs, self.vgs, self.conductance)
        if length == 0.0:
            return nominal
        if self.conductance_long is None:
            raise ModelError("a length draw needs the switch's long conductance table")
        return nominal + length * (np.interp(vgs, self.vgs, self.conductance_long) - nominal)

    def mean_gate_capacitance(self, b_lo, vcm, amplitude, points=360):
        theta = 2 * math.pi * (np.arange(points) + 0.5) / points
        return float(np.interp(b_lo + amplitude * np.cos(theta) - vcm, self.gate_vgs,
                               self.gate_capacitance).mean())


def periodic_mean(capacitance, conductance, drive, offset_hz, lo_hz=LO_HZ):
    """Period mean of p for C p' = -(G(theta) + j w C) p + b(theta), p periodic in the LO period.

    A linear network switched at the LO and driven at the LO frequency plus offset_hz answers
    with exp(j w t) times a periodic p (w = 2 pi offset_hz), so one period solves it exactly.
    `conductance` is (points, n, n) and `drive` (points, n), both sampled at equal steps of
    the LO period; the trapezoidal rule steps between them.
    """
    points, size = drive.shape
    step = 1 / lo_hz / points
    shift = 2j * math.pi * offset_hz * capacitance
    identity = np.eye(size)

    # Step matrices p[k+1] = T[k] p[k] + c[k]
    transfers = np.empty((points, size, size), dtype=complex)
    offsets = np.empty((points, size), dtype=complex)
    for k in range(points):
        following = (k + 1) % points
        ahead = capacitance / step + (conductance[following] + shift) / 2
        behind = capacitance / step - (conductance[k] + shift) / 2
        solved = np.linalg.solve(ahead, np.column_stack([behind, (drive[k] + drive[following]) / 2]))
        transfers[k] = solved[:, :size]
        offsets[k] = solved[:, size]

    # Close the period, then walk it once
    monodromy = identity.astype(complex)
    accumulated = np.zeros(size, dtype=complex)
    for k in range(points):
        monodromy = transfers[k] @ monodromy
        accumulated = transfers[k] @ accumulated + offsets[k]
    state = np.linalg.solve(identity - monodromy, accumulated)
    total = np.zeros(size, dtype=complex)
    for k in range(points):
        following = transfers[k] @ state + offsets[k]
        total += (state + following) / 2
        state = following
    return total / points


@dataclass(frozen=True)
class Chain:
    rf: Polyphase
    lo: Polyphase
    lo_emf: float
    vcm: float
    b_lo: float
    vth: float
    switch: Switch
    rf_node_capacitance: float
    if_capacitance: float
    if_resistance: float
    amp_gain: complex
    amp_output_resistance: float
    amp_output_capacitance: float
    if_filter: ppf.Network
    mismatch: "Draw | None" = None
    lo_hz: float = LO_HZ


@dataclass(frozen=True)
class Sigma:
    """One-sigma local mismatch of the parts that set the path errors, each given as the
    change that it makes.

    switch_vth is one switch's threshold shift (V) and switch_mobility its relative beta,
    from the kit's delvto and factuo for the drawn area; the switch's length enters through
    Switch.conductance_long. amp_length is the complex relative change of a path's
    differential gain when one of its input devices is one sigma of the kit's length mismatch
    longer, and node_length the relative change of that device's IF node capacitance.
    amp_other is the rms relative gain error of a path from its loads, its degeneration and
    its tails. The model bench measures the last three on the cells at the corner.
    """

    switch_vth: float
    switch_mobility: float
    amp_length: complex
    node_length: float
    amp_other: float


@dataclass(frozen=True)
class Draw:
    """One sample: sixteen switch (threshold shift, relative beta, length in sigma) triples in
    mixer order ii, iq, qi, qq and switch order if_p from x_p, if_p from x_n, if_n from x_n,
    if_n from x_p; four complex amplifier gain errors; eight IF node capacitance errors."""

    switches: tuple
    amps: tuple
    if_nodes: tuple


def draw(sigma, scale, generator):
    """A sample at sigma x scale. Each amplifier's two input devices move its gain and their
    own IF nodes together."""
    switches = tuple((scale * sigma.switch_vth * generator.standard_normal(),
                      scale * sigma.switch_mobility * generator.standard_normal(),
                      scale * generator.standard_normal()) for _ in range(16))
    amps = []
    nodes = []
    for _ in MIXERS:
        plus, minus, other = generator.standard_normal(3)
        amps.append(scale * (sigma.amp_length * (plus + minus) + sigma.amp_other * other))
        nodes += [scale * sigma.node_length * plus, scale * sigma.node_length * minus]
    return Draw(switches=switches, amps=tuple(amps), if_nodes=tuple(nodes))


def lo_phasors(chain, gates=GATES_PER_PHASE, rounds=8):
    """Gate voltage phasors of the four LO phases.

    The gates load each phase with their capacitance averaged over the LO swing, which
    itself follows the amplitude, so the two are solved together.
    """
    load = 0.0
    for _ in range(rounds):
        lo = replace(chain.lo, load=chain.lo.load + load)
        phasors = polyphase_outputs(lo, chain.lo_hz, chain.lo_emf)
        amplitude = float(np.mean(np.abs(phasors)))
        load = gates * chain.switch.mean_gate_capacitance(chain.b_lo, chain.vcm, amplitude)
    return phasors


def switch_network(chain, points):
    """Conductance and capacitance of the RF phases and the eight IF nodes over one LO period.

    Each mixer xy ties RF pair x to its IF pair through four switches whose gates take LO
    pair y: if_p to x_p under y_p and to x_n under y_n, if_n to x_n under y_p and to x_p under y_n.
    """
    lo = lo_phasors(chain)
    theta = 2 * math.pi * np.arange(points) / points
    gates = [chain.switch.at(chain.b_lo + abs(phasor) * np.cos(theta + np.angle(phasor)) - chain.vcm)
             for phasor in lo]
    size = 4 + 2 * len(MIXERS)
    conductance = np.zeros((points, size, size))
    sample = chain.mismatch
    for index, name in enumerate(MIXERS):
        rf_p, rf_n = PAIRS[name[0]]
        lo_p, lo_n = PAIRS[name[1]]
        if_p, if_n = 4 + 2 * index, 5 + 2 * index
        switches = ((rf_p, if_p, lo_p), (rf_n, if_p, lo_n), (rf_n, if_n, lo_p), (rf_p, if_n, lo_n))
        for number, (rf, node, gate) in enumerate(switches):
            if sample is None:
                g = gates[gate]
            else:
                shift, mobility, length = sample.switches[4 * index + number]
                phasor = lo[gate]
                g = (1 + mobility) * chain.switch.at(
                    chain.b_lo + abs(phasor) * np.cos(theta + np.angle(phasor)) - chain.vcm - shift, length)
            conductance[:, rf, rf] += g
            conductance[:, node, node] += g
            conductance[:, rf, node] -= g
            conductance[:, node, rf] -= g
    for node in range(4, size):
        conductance[:, node, node] += 1 / chain.if_resistance
    if_nodes = np.full(size - 4, chain.if_capacitance)
    if sample is not None:
        if_nodes *= 1 + np.asarray(sample.if_nodes)
    capacitance = np.diag([chain.rf_node_capacitance] * 4 + list(if_nodes)).astype(complex)
    return theta, conductance.astype(complex), capacitance


def _loaded_network(chain, rf_hz, points):
    current, admittance = polyphase_ports(chain.rf, rf_hz)
    theta, conductance, capacitance = switch_network(chain, points)
    omega = 2 * math.pi * rf_hz
    conductance[:, :4, :4] += admittance.real
    capacitance[:4, :4] += admittance.imag / omega
    return theta, conductance, capacitance, current


def node_voltages(chain, if_hz, image=False, points=512):
    """IF node phasors (ii_p, ii_n, iq_p, ... qq_n) for a 1 V RF source EMF.

    The RF filter enters as its Norton form at the tone's frequency, G + j w C about the LO.
    """
    rf_hz = chain.lo_hz - if_hz if image else chain.lo_hz + if_hz
    theta, conductance, capacitance, current = _loaded_network(chain, rf_hz, points)

    # The image is the conjugate source turning backwards
    turn = np.exp(-1j * theta) if image else np.exp(1j * theta)
    source = np.conj(current) if image else current
    drive = np.zeros((points, capacitance.shape[0]), dtype=complex)
    drive[:, :4] = turn[:, None] * source[None, :]
    return periodic_mean(capacitance, conductance, drive, if_hz, chain.lo_hz)[4:]


def mixer_outputs(chain, if_hz, image=False, points=512):
    """Differential IF node phasors of the four mixers for a 1 V RF source EMF."""
    nodes = node_voltages(chain, if_hz, image, points)
    return {name: nodes[2 * index] - nodes[2 * index + 1] for index, name in enumerate(MIXERS)}


def node_impedances(chain, if_hz, points=512):
    """Impedance of each IF node to ground at the IF, the switched front end behind it."""
    theta, conductance, capacitance, _ = _loaded_network(chain, chain.lo_hz + if_hz, points)
    impedances = []
    for node in range(4, capacitance.shape[0]):
        drive = np.zeros((points, capacitance.shape[0]), dtype=complex)
        drive[:, node] = 1.0
        impedances.append(periodic_mean(capacitance, conductance, drive, if_hz, chain.lo_hz)[node])
    return np.array(impedances)


def if_network(chain):
    return replace(chain.if_filter, source=chain.amp_output_resistance,
                   input_capacitor=chain.amp_output_capacitance)


def combine(network, amp_gain, paths, if_hz):
    """Differential output phasor for the four mixer outputs through the IF amplifiers and filters."""
    drive = {name: amp_gain * value for name, value in paths.items()}

    # Filter A takes ii and iq, filter B takes qq and -qi
    a = [drive["ii"] / 2, drive["iq"] / 2, -drive["ii"] / 2, -drive["iq"] / 2]
    b = [drive["qq"] / 2, -drive["qi"] / 2, -drive["qq"] / 2, drive["qi"] / 2]
    return ppf.output(network, if_hz, np.array([a, b]))[0]


def output(chain, if_hz, image=False):
    """Differential output phasor for a 1 V RF source EMF."""
    paths = mixer_outputs(chain, if_hz, image)
    if chain.mismatch is not None:
        paths = {name: value * (1 + error) for (name, value), error in zip(paths.items(), chain.mismatch.amps)}
    return combine(if_network(chain), chain.amp_gain, paths, if_hz)


def gain_db(chain, if_hz):
    return 20 * math.log10(abs(output(chain, if_hz)))


def rejection_db(chain, if_hz):
    wanted = abs(output(chain, if_hz))
    image = abs(output(chain, if_hz, image=True))
    if image == 0:
        return math.inf
    return 20 * math.log10(wanted / image)


def band_rejection_db(chain):
    return min(rejection_db(chain, f) for f in IF_POINTS_HZ)


def r_scaled(chain, r_scale):
    """Every rppd of the RF, LO and IF filters scaled together."""
    return replace(chain, rf=polyphase_scaled(chain.rf, r_scale), lo=polyphase_scaled(chain.lo, r_scale),
                   if_filter=ppf.scaled(chain.if_filter, r_scale=r_scale))


def spread_db(minima):
    """Largest minus smallest band minimum."""
    minima = np.asarray(minima, dtype=float)
    if minima.size < 2 or not np.all(np.isfinite(minima)):
        raise ModelError("a spread needs two or more finite band minima")
    return float(minima.max() - minima.min())


def rejection_spread(chain, low=0.80, high=1.20, steps=41):
    scales = np.linspace(low, high, steps)
    minima = np.array([band_rejection_db(r_scaled(chain, s)) for s in scales])
    return scales, minima, spread_db(minima)


def rms_rejection_db(chain, sigma, scale=1.0, samples=32, seed=7):
    """Rejection of the rms image over the band's worst IF point, for mismatch at sigma x scale.

    Returns the rms figure and each sample's band minimum.
    """
    generator = np.random.default_rng(seed)
    leaks = {f: [] for f in IF_POINTS_HZ}
    minima = []
    for _ in range(samples):
        sample = replace(chain, mismatch=draw(sigma, scale, generator))
        ratios = {f: abs(output(sample, f, image=True)) / abs(output(sample, f)) for f in IF_POINTS_HZ}
        for f, ratio in ratios.items():
            leaks[f].append(ratio ** 2)
        minima.append(-20 * math.log10(max(ratios.values())))
    worst = max(np.mean(values) for values in leaks.values())
    return -10 * math.log10(worst), np.array(minima)


def noise_figure(chain, if_hz, if_section_noise, temperature_k=T0_K):
    """Noise figure (dB) with the source's noise reaching the four paths as the signal does.

    The front end seen from each IF node makes 4 k T Re(Z) of noise. The part of it that
    comes from the 100 ohm source reaches all eight nodes together, in both sidebands, as the
    signal does, and is taken as one correlated source term; the rest is taken as each node's
    own. if_section_noise is the IF section's own output noise (V^2/Hz) with the nodes fed
    through noiseless Re(Z). Returns the figure, the same figure with every node's noise taken
    as uncorrelated (as the noise bench takes it), and the terms (V^2/Hz at the output).
    """
    if not (math.isfinite(if_section_noise) and if_section_noise >= 0):
        raise ModelError(f"IF section noise {if_section_noise} V^2/Hz is not a number >= 0")
    network = if_network(chain)
    wanted = abs(output(chain, if_hz)) ** 2
    image = abs(output(chain, if_hz, image=True)) ** 2
    source = 4 * BOLTZMANN * T0_K * SOURCE_OHM * (wanted + image)

    # Each node's own front-end noise, less the source's share, through to the output
    through = []
    for index, name in enumerate(MIXERS):
        single = {other: 0.0 for other in MIXERS}
        single[name] = 1.0
        gain = abs(combine(network, chain.amp_gain, single, if_hz)) ** 2
        through += [gain, gain]
    nodes_wanted = np.abs(node_voltages(chain, if_hz)) ** 2
    nodes_image = np.abs(node_voltages(chain, if_hz, image=True)) ** 2
    own = 4 * BOLTZMANN * temperature_k * node_impedances(chain, if_hz).real
    share = 4 * BOLTZMANN * T0_K * SOURCE_OHM * (nodes_wanted + nodes_image)
    front_end = float(np.sum(np.clip(own - share, 0.0, None) * np.array(through)))
    uncorrelated = float(np.sum(own * np.array(through)))

    figure = 10 * math.log10((source + front_end + if_section_noise) / source)
    plain = 10 * math.log10((uncorrelated + if_section_noise) / source)
    return figure, plain, {"source": source, "front_end": front_end, "if_section": if_section_noise,
                           "uncorrelated_front_end": uncorrelated}


def path_errors(chain, if_hz):
    """Gain error (fraction of the mean) and phase error (degrees, about the nearest quarter turn
    from path ii) of each mixer path."""
    paths = mixer_outputs(chain, if_hz)
    mean = np.mean([abs(value) for value in paths.values()])
    errors = {}
    for name, value in paths.items():
        turn = math.degrees(np.angle(value / paths["ii"]))
        errors[name] = (abs(value) / mean - 1, turn - 90 * round(turn / 90))
    return errors


def single_path_rejection_db(delta):
    """Rejection left by a gain error delta in one of four paths, the rest ideal."""
    if not delta > 0:
        raise ModelError(f"path error {delta} must be positive")
    return 20 * math.log10(4 / delta)
