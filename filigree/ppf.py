# RC polyphase filter nodal solve

from dataclasses import dataclass, replace
import math

import numpy as np

# Sequences in port order i_p, q_p, i_n, q_n. The wanted one has q leading i by 90 degrees.
WANTED = np.array([1, 1j, -1, -1j])
IMAGE = np.array([1, -1j, -1, 1j])


@dataclass(frozen=True)
class Network:
    """Identical RC polyphase filters whose combiners share one differential output.

    Stage j ties output phase k to input phase k through resistors[j] and to input
    phase k - 1 through capacitors[j], so the wanted sequence passes and the image
    sequence has a notch at 1 / (2 pi R C). Each input line is driven by a Thevenin
    source of resistance `source` (zero for an ideal source).

    The combiner joins output phases i_p and q_p to out_p, and i_n and q_n to out_n,
    through one resistor each; a combiner of 0 ties them directly, and None leaves
    the last stage open (only phases() applies). The load is differential, and
    `wire` is the capacitance of each output to ground. `input_capacitor` loads each
    input pin to ground behind the source resistance (a driver's output capacitance).
    `stage_wire` gives each stage output node but the last its capacitance to ground.
    """

    resistors: tuple
    capacitors: tuple
    combiner: float | None = None
    source: float = 0.0
    load_resistor: float = math.inf
    load_capacitor: float = 0.0
    wire: float = 0.0
    filters: int = 1
    input_capacitor: float = 0.0
    stage_wire: tuple = ()

    def __post_init__(self):
        if len(self.resistors) != len(self.capacitors) or not self.resistors:
            raise ValueError("need one resistor and one capacitor for every stage")
        values = [*self.resistors, *self.capacitors]
        if not all(value > 0 and math.isfinite(value) for value in values):
            raise ValueError("stage resistors and capacitors must be positive and finite")
        if self.combiner is not None and not self.combiner >= 0:
            raise ValueError("combiner resistor must not be negative")
        if not self.source >= 0 or not self.load_resistor > 0:
            raise ValueError("source resistance must not be negative, load must be positive")
        if not self.load_capacitor >= 0 or not self.wire >= 0 or not self.input_capacitor >= 0:
            raise ValueError("load, wire and input capacitance must not be negative")
        if self.input_capacitor > 0 and not self.source > 0:
            raise ValueError("an input capacitor needs a source resistance in front of it")
        if self.stage_wire and (len(self.stage_wire) != len(self.resistors) - 1
                                or not all(c >= 0 for c in self.stage_wire)):
            raise ValueError("stage wire needs one capacitance >= 0 for every stage but the last")
        if self.filters < 1:
            raise ValueError("need at least one filter")

    @property
    def stages(self):
        return len(self.resistors)


def scaled(network, r_scale=1.0, c_scale=1.0):
    """The network with its own resistors (stages and combiner) and capacitors scaled."""
    combiner = None if network.combiner is None else network.combiner * r_scale
    return replace(
        network,
        resistors=tuple(r * r_scale for r in network.resistors),
        capacitors=tuple(c * c_scale for c in network.capacitors),
        combiner=combiner,
    )


def poles_hz(network):
    return [1 / (2 * math.pi * r * c) for r, c in zip(network.resistors, network.capacitors)]


def ideal_rejection_db(poles, freq):
    """Rejection of stages with these image notches, 20 log of the product of (p + f) / |p - f|."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))[:, None]
    poles = np.asarray(poles, dtype=float)[None, :]
    with np.errstate(divide="ignore"):
        return 20 * np.log10((poles + freq) / np.abs(poles - freq)).sum(axis=1)


class _Circuit:
    def __init__(self, network):
        self.network = network
        self.nodes = {}
        self.size = 0
        self.conductances = []
        self.capacitances = []
        known = []
        tied = network.combiner == 0
        last = network.stages - 1

        # Name the sources and the input pins
        for filt in range(network.filters):
            for phase in range(4):
                source = self._node(("source", filt, phase))
                known.append(source)
                if network.source > 0:
                    pin = self._node(("pin", filt, phase))
                    self.conductances.append((source, pin, 1 / network.source))
                    if network.input_capacitor > 0:
                        self.capacitances.append((pin, None, network.input_capacitor))
                else:
                    self.nodes[("pin", filt, phase)] = source

        # Stamp the stages
        for filt in range(network.filters):
            for stage, (r, c) in enumerate(zip(network.resistors, network.capacitors)):
                before = ("pin", filt) if stage == 0 else ("stage", filt, stage - 1)
                for phase in range(4):
                    if tied and stage == last:
                        out = self._node("out_p" if phase < 2 else "out_n")
                        self.nodes[("stage", filt, stage, phase)] = out
                    else:
                        out = self._node(("stage", filt, stage, phase))
                        if network.stage_wire and network.stage_wire[stage] > 0:
                            self.capacitances.append((out, None, network.stage_wire[stage]))
                    self.conductances.append((self.nodes[(*before, phase)], out, 1 / r))
                    self.capacitances.append((self.nodes[(*before, (phase - 1) % 4)], out, c))

        # Stamp the combiners and the load
        self.load = []
        if network.combiner is not None:
            out_p = self._node("out_p")
            out_n = self._node("out_n")
            if not tied:
                for filt in range(network.filters):
                    for phase, out in zip(range(4), (out_p, out_p, out_n, out_n)):
                        node = self.nodes[("stage", filt, last, phase)]
                        self.conductances.append((node, out, 1 / network.combiner))
            self.load.append((out_p, out_n, 1 / network.load_resistor, network.load_capacitor))
            self.load.append((out_p, None, 0.0, network.wire))
            self.load.append((out_n, None, 0.0, network.wire))

        self.known = np.array(known)
        self.unknown = np.setdiff1d(np.arange(self.size), self.known)

    def _node(self, name):
        if name not in self.nodes:
            self.nodes[name] = self.size
            self.size += 1
        return self.nodes[name]

    def admittance(self, freq, with_load=True):
        omega = 2 * math.pi * np.atleast_1d(np.asarray(freq, dtype=float))
        matrix = np.zeros((omega.size, self.size, self.size), dtype=complex)
        branches = [(a, b, g, 0.0) for a, b, g in self.conductances]
        branches += [(a, b, 0.0, c) for a, b, c in self.capacitances]
        if with_load:
            branches += self.load
        for a, b, g, c in branches:
            y = g + 1j * omega * c
            matrix[:, a, a] += y
            if b is not None:
                matrix[:, b, b] += y
                matrix[:, a, b] -= y
                matrix[:, b, a] -= y
        return matrix

    def solve(self, freq, drives):
        """Node voltages (freq, nodes) and the admittance matrix for these source voltages."""
        matrix = self.admittance(freq)
        known = np.asarray(drives, dtype=complex).reshape(-1)
        inner = matrix[:, self.unknown][:, :, self.unknown]
        coupling = matrix[:, self.unknown][:, :, self.known]
        voltages = np.zeros((matrix.shape[0], self.size), dtype=complex)
        voltages[:, self.known] = known
        voltages[:, self.unknown] = np.linalg.solve(inner, -(coupling @ known)[..., None])[..., 0]
        return voltages, matrix


def _drives(network, drives):
    drives = np.asarray(drives, dtype=complex)
    if drives.shape == (4,):
        drives = np.tile(drives, (network.filters, 1))
    if drives.shape != (network.filters, 4):
        raise ValueError(f"drives must be 4 or {network.filters} x 4 source voltages")
    return drives


def _output_pair(network):
    if network.combiner is None:
        raise ValueError("the network has no combiner, so it has no output pair")


def phases(network, freq, drives=WANTED):
    """Last-stage phase voltages, shape (freq, filters, 4)."""
    circuit = _Circuit(network)
    voltages, _ = circuit.solve(freq, _drives(network, drives))
    last = network.stages - 1
    index = [[circuit.nodes[("stage", f, last, k)] for k in range(4)] for f in range(network.filters)]
    return voltages[:, index]


def output(network, freq, drives=WANTED):
    """Differential output voltage out_p - out_n for these source voltages."""
    _output_pair(network)
    circuit = _Circuit(network)
    voltages, _ = circuit.solve(freq, _drives(network, drives))
    return voltages[:, circuit.nodes["out_p"]] - voltages[:, circuit.nodes["out_n"]]


def rejection_db(network, freq):
    """Wanted over image gain at the same frequency, every filter driven alike."""
    wanted = np.abs(output(network, freq, WANTED))
    image = np.abs(output(network, freq, IMAGE))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(wanted / image)


def gain_db(network, freq, driven=None):
    """Differential output over the differential source voltage of one path (i_p - i_n).

    The first `driven` filters (all by default) carry the wanted sequence, the others are quiet.
    """
    driven = network.filters if driven is None else driven
    if not 1 <= driven <= network.filters:
        raise ValueError("driven must count at least one and at most every filter")
    drives = np.zeros((network.filters, 4), dtype=complex)
    drives[:driven] = WANTED
    out = output(network, freq, drives)
    return 20 * np.log10(np.abs(out) / abs(WANTED[0] - WANTED[2]))


def input_impedance(network, freq, sequence=WANTED):
    """Impedance of input line i_p of the first filter, every filter driven with `sequence`."""
    ideal = replace(network, source=0.0)
    circuit = _Circuit(ideal)
    drives = _drives(ideal, sequence)
    voltages, matrix = circuit.solve(freq, drives)
    pin = circuit.nodes[("pin", 0, 0)]
    current = np.einsum("fn,fn->f", matrix[:, pin, :], voltages)
    return drives[0, 0] / current


def output_impedance(network, freq):
    """Differential impedance at out_p/out_n with the sources quiet and the load removed."""
    _output_pair(network)
    circuit = _Circuit(network)
    matrix = circuit.admittance(freq, with_load=False)
    inner = matrix[:, circuit.unknown][:, :, circuit.unknown]
    position = {node: i for i, node in enumerate(circuit.unknown)}
    out_p = position[circuit.nodes["out_p"]]
    out_n = position[circuit.nodes["out_n"]]
    current = np.zeros((matrix.shape[0], circuit.unknown.size, 1), dtype=complex)
    current[:, out_p] = 1.0
    current[:, out_n] = -1.0
    voltages = np.linalg.solve(inner, current)[..., 0]
    return voltages[:, out_p] - voltages[:, out_n]
