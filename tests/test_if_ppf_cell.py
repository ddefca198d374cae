# IF polyphase filter cell against its placement

import json
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from filigree import ppf  # noqa: E402
import place_if_poles as placement  # noqa: E402

CELL = ROOT / "cells" / "if_ppf.spice"
VALUES = ROOT / "cells" / "if_ppf_values.json"
PHASES = ("i_p", "q_p", "i_n", "q_n")
BAND = np.linspace(32.125e6, 40.125e6, 33)


def read_cell(path=CELL):
    """Devices of the if_ppf subcircuit as (name, nodes, model, w, l)."""
    devices, ports, inside = [], None, False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.lower().startswith(".subckt if_ppf"):
            ports, inside = line.split()[2:], True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line and not line.startswith("*"):
            fields = line.split()
            sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            model = "rppd" if fields[3:5] == ["vss", "rppd"] else fields[3]
            nodes = fields[1:3]
            if model not in ("rppd", "cap_cmim") or set(sizes) != {"w", "l"}:
                raise ValueError(f"unexpected device line: {raw}")
            devices.append((fields[0], nodes, model, float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6))
    if ports is None or not devices:
        raise ValueError(f"no if_ppf subcircuit in {path}")
    return ports, devices


def cell_output(devices, freq, sequence, source=600.0, driven=("a", "b")):
    """Differential output of the parsed cell, driven through `source` per line and loaded."""
    nodes = {}

    def index(name):
        return nodes.setdefault(name, len(nodes))

    branches = []
    for _, (first, second), model, width, length in devices:
        if model == "rppd":
            branches.append((first, second, 1 / placement.rppd_resistance(length, width), 0.0))
        else:
            assert width == length, "cap_cmim sizes assume square plates"
            branches.append((first, second, 0.0, placement.cmim_capacitance(width)))
    for bus in "ab":
        for phase in PHASES:
            branches.append((f"{bus}_{phase}", None, 1 / source, 0.0))
    branches.append(("out_p", "out_n", 1 / 10e3, 2e-12))
    branches += [("out_p", None, 0.0, 50e-15), ("out_n", None, 0.0, 50e-15)]
    for first, second, _, _ in branches:
        index(first)
        if second is not None:
            index(second)

    out = []
    for f in freq:
        omega = 2 * math.pi * f
        matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
        current = np.zeros(len(nodes), dtype=complex)
        for first, second, g, c in branches:
            y = g + 1j * omega * c
            a = nodes[first]
            matrix[a, a] += y
            if second is not None:
                b = nodes[second]
                matrix[b, b] += y
                matrix[a, b] -= y
                matrix[b, a] -= y
        for bus in driven:
            for phase, value in zip(PHASES, sequence):
                current[nodes[f"{bus}_{phase}"]] += value / source
        volts = np.linalg.solve(matrix, current)
        out.append(volts[nodes["out_p"]] - volts[nodes["out_n"]])
    return np.array(out)


@pytest.fixture(scope="module")
def cell():
    return read_cell()


@pytest.fixture(scope="module")
def values():
    return json.loads(VALUES.read_text())


# Kit device formulas


@pytest.mark.parametrize("width_um, length_um, ngspice_ohm", [
    (4.0, 14.0, 924.5044),
    (2.0, 20.0, 2618.6850),
    (10.0, 30.0, 785.8148),
])
def test_rppd_resistance_matches_the_kit_at_25c(width_um, length_um, ngspice_ohm):
    # Typed in from an ngspice op of the kit's rppd at the typical corner, 25 C
    value = placement.rppd_resistance(length_um * 1e-6, width_um * 1e-6)
    assert value == pytest.approx(ngspice_ohm, rel=1e-5)


def test_rppd_length_inverts_the_resistance():
    length = placement.rppd_length(1500.0, 4e-6)
    assert placement.rppd_resistance(length, 4e-6) == pytest.approx(1500.0, rel=1e-12)


def test_cmim_capacitance_counts_area_and_fringe():
    assert placement.cmim_capacitance(5e-6) == pytest.approx(37.5e-15 + 0.8e-15, rel=1e-12)
    assert placement.cmim_side(placement.cmim_capacitance(40e-6)) == pytest.approx(40e-6, rel=1e-12)


# Cell against the written values


def test_cell_ports(cell):
    ports, _ = cell
    assert ports == ["a_i_p", "a_q_p", "a_i_n", "a_q_n", "b_i_p", "b_q_p", "b_i_n", "b_q_n", "out_p", "out_n", "vss"]


def test_cell_sizes_match_the_placement(cell, values):
    _, devices = cell
    resistors = [d for d in devices if d[2] == "rppd"]
    capacitors = [d for d in devices if d[2] == "cap_cmim"]
    assert len(resistors) == len(capacitors) == 2 * 4 * len(values["stages"])
    for number, stage in enumerate(values["stages"], 1):
        r_sizes = {(d[3], d[4]) for d in resistors if re.match(rf"XR[ab]{number}_", d[0])}
        c_sizes = {(d[3], d[4]) for d in capacitors if re.match(rf"XC[ab]{number}_", d[0])}
        assert r_sizes == {(stage["rppd_w_um"] * 1e-6, stage["rppd_l_um"] * 1e-6)}
        assert c_sizes == {(stage["cmim_w_um"] * 1e-6, stage["cmim_l_um"] * 1e-6)}


def test_cell_matches_the_model(cell, values):
    _, devices = cell
    stages = values["stages"]
    net = ppf.Network(
        tuple(s["r_ohm"] for s in stages), tuple(s["c_f"] for s in stages), combiner=0.0,
        source=600.0, load_resistor=10e3, load_capacitor=2e-12, wire=50e-15, filters=2,
    )
    wanted = cell_output(devices, BAND, ppf.WANTED)
    image = cell_output(devices, BAND, ppf.IMAGE)
    assert np.allclose(wanted, ppf.output(net, BAND, ppf.WANTED), rtol=1e-6)
    assert np.allclose(image, ppf.output(net, BAND, ppf.IMAGE), rtol=1e-4)


def test_cell_rejects_the_image_sequence(cell, values):
    _, devices = cell
    rejection = 20 * np.log10(np.abs(cell_output(devices, BAND, ppf.WANTED) / cell_output(devices, BAND, ppf.IMAGE)))
    assert rejection.min() == pytest.approx(values["figures"]["band_minimum_db"][0], abs=0.05)
    assert rejection.min() > 80


def test_cell_filters_add_in_phase(cell):
    _, devices = cell
    both = cell_output(devices, [36.125e6], ppf.WANTED)
    alone = cell_output(devices, [36.125e6], ppf.WANTED, driven=("a",))
    assert 20 * np.log10(abs(both[0] / alone[0])) == pytest.approx(6.02, abs=0.01)


def test_garbled_cell_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt if_ppf a b vss\nXR1 a b vss rppd w=4u\n.ends\n")
    with pytest.raises(ValueError):
        read_cell(broken)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        read_cell(empty)
