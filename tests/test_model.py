# Chain model

import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bench_scripts import load_post

from filigree import model, ppf

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

model_bench = load_post("model_bench")


def one_stage(r=200.0, c=0.65e-12):
    # Large coupling and bias, tiny source, so the stage alone sets the phases
    return model.Polyphase(coupling=1e-6, bias=1e9, resistors=(r,), capacitors=(c,), source=1e-3)


def ideal_switch():
    # 1 mS when the overdrive is positive, nothing below
    return model.Switch(vgs=(-2.0, -1e-9, 0.0, 2.0), conductance=(0.0, 0.0, 1e-3, 1e-3),
                        gate_vgs=(-2.0, 2.0), gate_capacitance=(0.0, 0.0))


def ideal_if_network():
    values = (1000.0, 1000.0, 1000.0, 1000.0)
    poles = (26e6, 31e6, 40e6, 47e6)
    capacitors = tuple(1 / (2 * math.pi * r * f) for r, f in zip(values, poles))
    return ppf.Network(values, capacitors, combiner=0.0, load_resistor=10e3, load_capacitor=2e-12, filters=2)


WANTED_PATHS = {"ii": 1.0, "iq": 1j, "qi": -1j, "qq": 1.0}
IMAGE_PATHS = {"ii": 1.0, "iq": -1j, "qi": 1j, "qq": 1.0}


# Filter stage

def test_stage_at_its_pole_gives_equal_quadrature_phases():
    stage = one_stage()
    pole = 1 / (2 * math.pi * 200.0 * 0.65e-12)
    phases = model.polyphase_outputs(stage, pole)
    ratio = phases[1] / phases[0]
    print(f"q over i at the pole: {abs(ratio):.4f}, {math.degrees(np.angle(ratio)):.2f} deg")
    assert abs(ratio) == pytest.approx(1.0, abs=1e-3)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-90.0, abs=0.1)


def test_stage_off_its_pole_turns_the_phase():
    # A stage fed in_p, in_p, in_n, in_n is an all-pass: q turns by -2 atan(f / f_pole)
    stage = one_stage()
    pole = 1 / (2 * math.pi * 200.0 * 0.65e-12)
    phases = model.polyphase_outputs(stage, 2 * pole)
    ratio = phases[1] / phases[0]
    turn = math.degrees(np.angle(ratio))
    print(f"q over i at twice the pole: {abs(ratio):.4f}, {turn:.2f} deg")
    assert abs(ratio) == pytest.approx(1.0, abs=1e-3)
    assert turn == pytest.approx(-2 * math.degrees(math.atan(2.0)), abs=0.1)


def test_ports_give_back_the_open_voltages():
    stage = model.Polyphase(10e-12, 20e3, (200.0, 200.0), (0.64e-12, 0.70e-12), 50.0, 20e-15)
    current, admittance = model.polyphase_ports(stage, 1.22e9)
    open_voltages = model.polyphase_outputs(stage, 1.22e9)
    assert np.allclose(np.linalg.solve(admittance, current), open_voltages, rtol=1e-9)
    print("Norton ports agree with the open-circuit solve")


def test_stage_output_shunt_acts_as_the_load():
    loaded = model.Polyphase(1e-6, 1e9, (200.0,), (0.65e-12,), 1e-3, load=0.3e-12)
    banked = model.Polyphase(1e-6, 1e9, (200.0,), (0.65e-12,), 1e-3, banks=(model.Bank(0.0, shunt_out=0.3e-12),))
    assert np.allclose(model.polyphase_outputs(banked, 1e9), model.polyphase_outputs(loaded, 1e9), rtol=1e-12)
    print("an output shunt of 0.3 pF gives the same phases as a 0.3 pF load")


def test_stage_input_shunt_loads_the_source_twice_a_pin():
    # With no stage current, in_p carries the banks of two phases, so 2 x 1 pF behind 50 ohm
    stage = model.Polyphase(coupling=1e-3, bias=1e12, resistors=(1e3,), capacitors=(1e-21,), source=50.0,
                            banks=(model.Bank(0.0, shunt_in=1e-12),))
    corner = 1 / (2 * math.pi * 50.0 * 2e-12)
    phases = model.polyphase_outputs(stage, corner)
    print(f"i_p at the source corner: {abs(phases[0]):.4f} V, {math.degrees(np.angle(phases[0])):.2f} deg")
    assert abs(phases[0]) == pytest.approx(0.5 / math.sqrt(2), rel=1e-4)
    assert math.degrees(np.angle(phases[0])) == pytest.approx(-45.0, abs=0.01)
    assert phases[2] == pytest.approx(-phases[0], rel=1e-6)


def test_lossless_bank_adds_to_the_stage_capacitor():
    # A bank bridging 0.35 pF moves the pole as 0.35 pF more of fixed capacitor would
    plain = model.Polyphase(1e-6, 1e9, (200.0,), (1.0e-12,), 1e-3)
    banked = model.Polyphase(1e-6, 1e9, (200.0,), (0.65e-12,), 1e-3, banks=(model.Bank(0.35e-12),))
    pole = 1 / (2 * math.pi * 200.0 * 1.0e-12)
    assert np.allclose(model.polyphase_outputs(banked, pole), model.polyphase_outputs(plain, pole), rtol=1e-12)
    ratio = model.polyphase_outputs(banked, pole)
    assert math.degrees(np.angle(ratio[1] / ratio[0])) == pytest.approx(-90.0, abs=0.01)


def test_bank_resistance_enters_as_a_series_rc():
    # One stage fed in_p, in_p, in_n, in_n: q over i is (G - Y) / (G + Y), with Y the bank's
    # series r and C. At the pole 10 ohm leaves the phase near -90 deg and costs amplitude.
    r, c, g = 10.0, 1.0e-12, 1 / 200.0
    pole = 1 / (2 * math.pi * 200.0 * c)
    omega = 2 * math.pi * pole
    banked = model.Polyphase(1e-6, 1e9, (200.0,), (1e-21,), 1e-3, banks=(model.Bank(c, resistance=r),))
    phases = model.polyphase_outputs(banked, pole)
    y = 1j * omega * c / (1 + 1j * omega * r * c)
    expected = (g - y) / (g + y)
    ratio = phases[1] / phases[0]
    print(f"q over i with a 10 ohm bank: {abs(ratio):.4f}, {math.degrees(np.angle(ratio)):.3f} deg")
    assert ratio == pytest.approx(expected, rel=1e-6)
    assert abs(ratio) < 0.96
    lossless = model.polyphase_outputs(model.Polyphase(1e-6, 1e9, (200.0,), (1e-21,), 1e-3,
                                                       banks=(model.Bank(c),)), pole)
    assert abs(lossless[1] / lossless[0]) == pytest.approx(1.0, abs=1e-6)


def test_gate_coupling_divides_into_the_load():
    # A stage output of R parallel to C, coupled through 5 pF into 0.5 pF of load
    r, c, coupling, load = 200.0, 0.65e-12, 5e-12, 0.5e-12
    f = 1 / (2 * math.pi * r * c)
    omega = 2 * math.pi * f
    open_output = model.Polyphase(1e-6, 1e9, (r,), (c,), 1e-3)
    coupled = model.Polyphase(1e-6, 1e9, (r,), (c,), 1e-3, load=load, output_coupling=coupling, output_bias=1e12)
    ratio = model.polyphase_outputs(coupled, f) / model.polyphase_outputs(open_output, f)
    z_out = 1 / (1 / r + 1j * omega * c)
    expected = (1 / (1j * omega * load)) / (1 / (1j * omega * load) + 1 / (1j * omega * coupling) + z_out)
    print(f"coupled over open: {abs(ratio[0]):.4f}, expected {abs(expected):.4f}")
    assert ratio[0] == pytest.approx(expected, rel=1e-6)
    assert np.allclose(ratio, ratio[0], rtol=1e-9)


def test_gate_coupling_scales_its_bias_resistor():
    coupled = model.Polyphase(10e-12, 20e3, (200.0, 200.0), (0.64e-12, 0.70e-12), 50.0,
                              output_coupling=5e-12, output_bias=36e3)
    assert model.polyphase_scaled(coupled, 0.8).output_bias == pytest.approx(28.8e3)


def test_bad_banks_fail():
    with pytest.raises(model.ModelError, match="every stage"):
        model.Polyphase(10e-12, 20e3, (200.0, 200.0), (0.64e-12, 0.70e-12), 50.0, banks=(model.Bank(1e-13),))
    with pytest.raises(model.ModelError, match="zero or positive"):
        model.Bank(1e-13, shunt_in=-1e-13)
    with pytest.raises(model.ModelError, match="come together"):
        model.Polyphase(10e-12, 20e3, (200.0,), (0.64e-12,), 50.0, output_coupling=5e-12)


def test_bad_polyphase_values_fail():
    with pytest.raises(model.ModelError, match="positive"):
        model.Polyphase(10e-12, 20e3, (200.0, -1.0), (0.64e-12, 0.70e-12), 50.0)
    with pytest.raises(model.ModelError, match="every stage"):
        model.Polyphase(10e-12, 20e3, (200.0,), (0.64e-12, 0.70e-12), 50.0)


# Sampling mixer

def sampled_gain(duty, capacitance=1e-9):
    """One switch from an ideal RF source into a slow IF node, conducting for `duty` of the period."""
    points = 720
    theta = 2 * math.pi * np.arange(points) / points
    half_width = math.pi * duty
    on = (np.minimum(theta, 2 * math.pi - theta) < half_width).astype(float)
    source = 1e3
    conductance = np.zeros((points, 2, 2), dtype=complex)
    conductance[:, 0, 0] = source + 1e-3 * on
    conductance[:, 1, 1] = 1e-3 * on
    conductance[:, 0, 1] = -1e-3 * on
    conductance[:, 1, 0] = -1e-3 * on
    capacitance = np.diag([1e-15, capacitance]).astype(complex)
    drive = np.zeros((points, 2), dtype=complex)
    drive[:, 0] = source * np.exp(1j * theta)
    return model.periodic_mean(capacitance, conductance, drive, 0.0)[1]


@pytest.mark.parametrize("duty", [0.25, 0.5])
def test_sampling_gain_matches_closed_form(duty):
    gain = sampled_gain(duty)
    expected = math.sin(math.pi * duty) / (math.pi * duty)
    print(f"duty {duty}: gain {abs(gain):.4f}, closed form {expected:.4f}")
    assert abs(gain) == pytest.approx(expected, rel=5e-3)
    assert abs(np.angle(gain)) < math.radians(1.0)


def test_conduction_of_a_quarter_period():
    amplitude = 0.4
    b_lo = 0.3 + 0.45 - amplitude * math.sin(math.pi / 4)
    assert model.conduction(b_lo, 0.3, 0.45, amplitude) == pytest.approx(0.25, abs=1e-9)
    assert model.conduction(b_lo + 0.1, 0.3, 0.45, amplitude) > 0.25
    with pytest.raises(model.ModelError):
        model.conduction(b_lo, 0.3, 0.45, 0.0)


def test_switch_table_must_rise():
    with pytest.raises(model.ModelError, match="rise"):
        model.Switch((0.0, 0.5, 0.4), (0.0, 1e-3, 2e-3), (0.0, 1.0), (0.0, 0.0))
    with pytest.raises(model.ModelError, match="columns"):
        model.Switch((0.0, 0.5), (0.0,), (0.0, 1.0), (0.0, 0.0))


# Paths and rejection

@pytest.mark.parametrize("delta", [0.01, 0.03])
def test_single_path_error_gives_four_over_delta(delta):
    network = ideal_if_network()
    for name in ("ii", "qi"):
        wanted = dict(WANTED_PATHS)
        image = dict(IMAGE_PATHS)
        wanted[name] *= 1 + delta
        image[name] *= 1 + delta
        out_wanted = model.combine(network, 1.0, wanted, 36e6)
        out_image = model.combine(network, 1.0, image, 36e6)
        rejection = 20 * math.log10(abs(out_wanted) / abs(out_image))
        print(f"{name} off by {delta}: {rejection:.2f} dB against {model.single_path_rejection_db(delta):.2f} dB")
        assert rejection == pytest.approx(model.single_path_rejection_db(delta), abs=0.5)


def test_balanced_paths_reject_by_the_filter_alone():
    network = ideal_if_network()
    out_wanted = model.combine(network, 1.0, WANTED_PATHS, 36e6)
    out_image = model.combine(network, 1.0, IMAGE_PATHS, 36e6)
    rejection = 20 * math.log10(abs(out_wanted) / abs(out_image))
    filter_alone = ppf.rejection_db(network, 36e6)[0]
    print(f"balanced paths: {rejection:.1f} dB, filter alone {filter_alone:.1f} dB")
    assert rejection == pytest.approx(filter_alone, abs=0.1)


def test_filter_b_without_rotation_loses_three_db():
    network = ideal_if_network()
    rotated = model.combine(network, 1.0, WANTED_PATHS, 36e6)
    # B fed qi and qq in A's places: its inputs then lag A's by 90 degrees
    qi, qq = WANTED_PATHS["qi"], WANTED_PATHS["qq"]
    drive = [[0.5, 0.5j, -0.5, -0.5j], [0.5 * qi, 0.5 * qq, -0.5 * qi, -0.5 * qq]]
    plain = ppf.output(network, 36e6, np.array(drive))[0]
    loss = 20 * math.log10(abs(rotated) / abs(plain))
    print(f"loss without the rotation: {loss:.2f} dB")
    assert loss == pytest.approx(3.01, abs=0.05)


def test_single_path_rejection_needs_a_positive_error():
    assert model.single_path_rejection_db(0.01) == pytest.approx(52.04, abs=0.01)
    with pytest.raises(model.ModelError):
        model.single_path_rejection_db(0.0)


@pytest.mark.parametrize("minima", [[70.0, 75.0, 72.0], [75.0, 70.0, 72.0], [72.0, 70.0, 75.0]])
def test_spread_is_largest_minus_smallest_in_any_order(minima):
    assert model.spread_db(minima) == pytest.approx(5.0)


def test_spread_refuses_too_few_or_bad_values():
    with pytest.raises(model.ModelError):
        model.spread_db([70.0])
    with pytest.raises(model.ModelError):
        model.spread_db([70.0, math.nan])


# Bench readers

def test_bench_reads_printed_values():
    log = "noise\nvcm = 2.741650e-01\nvblo = 3.61e-01\n"
    assert model_bench.read_values(log, ["vcm", "vblo"], "lo_bias_op") == {"vcm": 0.274165, "vblo": 0.361}


@pytest.mark.parametrize("log, message", [
    ("vcm = 0.27\n", "no value for vblo"),
    ("vcm = 0.27\nvblo = x\n", "garbled"),
    ("vcm = 0.27\nvblo = nan\n", "not finite"),
    ("", "no value for vcm, vblo"),
])
def test_bench_refuses_missing_or_garbled_values(log, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_values(log, ["vcm", "vblo"], "lo_bias_op")


class LoggedSimulator:
    """Stands in for the bench's simulator and answers every run with one log."""

    def __init__(self, log):
        self.log = log
        self.bodies = []

    def run(self, name, body, header=None, extra=()):
        self.bodies.append(body)
        return self.log


def bias_log(levels, before, read_s=1e-7):
    """A bias run's log: each level's mean, and its integrals over the read window and over both."""
    lines = []
    for name, level in levels.items():
        lines += [f"{name}_late = {level * read_s:.9e} from= 4e-07 to= 5e-07",
                  f"{name}_span = {(level + before[name]) * read_s:.9e} from= 3e-07 to= 5e-07"]
    lines += [f"{name} = {level:.6f} from= 4e-07 to= 5e-07" for name, level in levels.items()]
    return "\n".join(lines) + "\n"


LEVELS = {"vcm": 0.6, "vblo": 0.41, "filter_dc": 0.30, "line_dc": 0.78}
BEFORE = {"vcm": 0.6001, "vblo": 0.4125, "filter_dc": 0.299, "line_dc": 0.78}


def test_bias_drift_is_the_largest_change_either_way():
    print("model_bench: bias drift from known levels")
    assert model_bench.bias_drift_mv(LEVELS, BEFORE) == pytest.approx(2.5)
    assert model_bench.bias_drift_mv(LEVELS, dict(BEFORE, filter_dc=0.305)) == pytest.approx(5.0)


def test_bias_run_reads_two_windows():
    print("model_bench: bias run with its read window and the window before")
    simulator = LoggedSimulator(bias_log(LEVELS, BEFORE))
    values, drift = model_bench.measure_bias(simulator, 0)
    assert values == LEVELS
    assert drift == pytest.approx(2.5, abs=1e-6)
    (body,) = simulator.bodies
    settle, read = model_bench.BIAS_SETTLE_S, model_bench.BIAS_READ_S
    assert f"tran 20p {settle + read} 0 40p" in body
    assert f"meas tran vblo avg v(vblo) from={settle} to={settle + read}" in body
    assert f"meas tran vblo_late integ v(vblo) from={settle} to={settle + read}" in body
    assert f"meas tran vblo_span integ v(vblo) from={settle - read} to={settle + read}" in body
    # a measure named vblo hides the node from every measure after it
    assert body.index("meas tran vblo_span") < body.index("meas tran vblo avg")


def test_bias_run_with_a_failed_integral_fails():
    print("model_bench: an integral that reads zero")
    log = bias_log(LEVELS, BEFORE).replace("vcm_late = 6.000000000e-08", "vcm_late = 0.000000000e+00")
    with pytest.raises(model_bench.BenchError, match="vcm reads 0.600000 V as a mean and 0.000000 V"):
        model_bench.measure_bias(LoggedSimulator(log), 0)


def test_bias_run_without_the_window_before_fails():
    log = "".join(line + "\n" for line in bias_log(LEVELS, BEFORE).splitlines() if "_span" not in line)
    with pytest.raises(model_bench.BenchError, match="no value for vcm_span"):
        model_bench.measure_bias(LoggedSimulator(log), 0)


def test_bench_reads_the_filter_cells():
    rf = model_bench.polyphase_geometry(ROOT / "cells" / "rf_ppf.spice")
    lo = model_bench.polyphase_geometry(ROOT / "cells" / "lo_ppf.spice")
    filters = model_bench.if_filter_geometry(ROOT / "cells" / "if_ppf.spice")
    assert len(rf["resistors"]) == len(lo["resistors"]) == 2
    assert len(filters["resistors"]) == 4
    assert rf["coupling"][0] == "cap_cmim" and rf["bias"][0] == "rppd"
    print(f"RF stages {rf['capacitors']}, IF stages {filters['resistors']}")


def test_bench_refuses_a_filter_with_unequal_phases(tmp_path):
    text = (ROOT / "cells" / "rf_ppf.spice").read_text()
    path = tmp_path / "rf_ppf.spice"
    path.write_text(text.replace("XR1c in_n s1_2 vss rppd w=4u l=2.8u", "XR1c in_n s1_2 vss rppd w=4u l=3.8u"))
    with pytest.raises(model_bench.BenchError, match="differ in size"):
        model_bench.polyphase_geometry(path)


def test_bench_refuses_a_missing_cell(tmp_path):
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.polyphase_geometry(tmp_path / "none.spice")


def test_bench_reads_the_rf_banks():
    banks = model_bench.capacitor_banks(ROOT / "cells" / "rf_ppf.spice")
    assert sorted(banks) == [1, 2] and all(len(devices) == 20 for devices in banks.values())
    first = {device: nets for device, nets, _, _ in banks[1]}
    second = {device: nets for device, nets, _, _ in banks[2]}
    assert first["Cb4"] == ("x4", "A") and first["Mb4"] == ("B", "g4", "x4", "vss")
    assert second["Cb4"] == ("x4", "B") and second["Mb4"] == ("A", "g4", "x4", "vss")
    assert first["Rg4"] == ("band4", "g4", "vss") and first["Rx0"] == ("x0", "vcm", "vss")
    print("rf_ppf: two stages of 20 bank devices, switches on the s1 nodes")


def test_bench_reads_the_lo_banks():
    banks = model_bench.capacitor_banks(ROOT / "cells" / "lo_ppf.spice")
    assert sorted(banks) == [1, 2]
    first = {device: nets for device, nets, _, _ in banks[1]}
    second = {device: nets for device, nets, _, _ in banks[2]}
    assert first["Mb4"] == ("B", "gb4", "nb4", "vss") and first["Rn4"] == ("nb4", "line4", "vss")
    assert second["Mb4"] == ("A", "gb4", "nb4", "vss") and "Cg4" not in second
    print("lo_ppf: switches on the s1 nodes, bit lines for the off units")


def rf_cell_with(tmp_path, old, new):
    text = (ROOT / "cells" / "rf_ppf.spice").read_text()
    assert old in text
    path = tmp_path / "rf_ppf.spice"
    path.write_text(text.replace(old, new))
    return path


def test_bench_refuses_a_bank_with_unequal_phases(tmp_path):
    path = rf_cell_with(tmp_path, "XMb1c3 s1_2 g1c3 x1c3 vss sg13_lv_nmos w=70u", "XMb1c3 s1_2 g1c3 x1c3 vss sg13_lv_nmos w=71u")
    with pytest.raises(model_bench.BenchError, match="differs between phases"):
        model_bench.capacitor_banks(path)


def test_bench_refuses_a_bank_on_a_foreign_net(tmp_path):
    path = rf_cell_with(tmp_path, "XRx2b3 x2b3 vcm vss", "XRx2b3 x2b3 vblo vss")
    with pytest.raises(model_bench.BenchError, match="reaches net vblo"):
        model_bench.capacitor_banks(path)


def test_bench_refuses_a_garbled_bank_device(tmp_path):
    path = rf_cell_with(tmp_path, "XCb1a2 x1a2 in_p cap_cmim w=9.23u", "XCb1a2 x1a2 in_p w=9.23u")
    with pytest.raises(model_bench.BenchError, match="garbled bank device"):
        model_bench.capacitor_banks(path)


def test_bench_refuses_a_bank_without_its_phases(tmp_path):
    text = (ROOT / "cells" / "rf_ppf.spice").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"X(Cb|Mb|Rg|Rx)2d", line)]
    path = tmp_path / "rf_ppf.spice"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(model_bench.BenchError, match="phases abc, not a to d"):
        model_bench.capacitor_banks(path)


def test_bench_measures_a_known_bank_network(tmp_path):
    # Plain capacitors of 1.5 fF/um2 stand in for cap_cmim: 150 fF across, 96 fF and 54 fF down
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.subckt cap_cmim plus minus w=1u l=1u\nc1 plus minus {1.5e-3*w*l}\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    banks = {1: [("Cb0", ("A", "B"), "cap_cmim", "w=10u l=10u"), ("Cb1", ("A", "vss"), "cap_cmim", "w=8u l=8u")],
             2: [("Cb0", ("A", "B"), "cap_cmim", "w=10u l=10u"), ("Cb1", ("B", "vss"), "cap_cmim", "w=6u l=6u")]}
    simulator = model_bench.Simulator(tmp_path, header, netlist)
    result = model_bench.measure_banks(simulator, banks, node_v=0.3)
    print({stage: tuple(f"{1e15 * value:.2f} fF" for value in values) for stage, values in result.items()})
    assert result[1] == pytest.approx((150e-15, 0.0, 96e-15, 0.0), abs=1e-18)
    assert result[2] == pytest.approx((150e-15, 0.0, 0.0, 54e-15), abs=1e-18)


# Mismatch

def toy_chain():
    vgs = np.linspace(-0.5, 1.5, 201)
    switch = model.Switch(tuple(vgs), tuple(np.where(vgs > 0.4, 0.036 * (vgs - 0.4), 0.0)),
                          (-0.5, 0.4, 1.5), (30e-15, 40e-15, 60e-15))
    rf = model.Polyphase(10e-12, 20e3, (200.0, 200.0), (0.637e-12, 0.692e-12), 50.0, 20e-15)
    lo = model.Polyphase(10e-12, 20e3, (200.0, 200.0), (0.642e-12, 0.704e-12), 50.0, 30e-15)
    network = ppf.Network((983.0, 1378.0, 1932.0, 2300.0), (3.45e-12, 2.91e-12, 3.13e-12, 2.2e-12),
                          combiner=0.0, load_resistor=10e3, load_capacitor=2e-12, filters=2)
    amplitude = 0.4
    return model.Chain(rf=rf, lo=lo, lo_emf=2.25, vcm=0.275, b_lo=0.275 + 0.4 - 0.707 * amplitude, vth=0.4,
                       switch=switch, rf_node_capacitance=70e-15, if_capacitance=0.95e-12, if_resistance=200e3,
                       amp_gain=4.2, amp_output_resistance=480.0, amp_output_capacitance=0.2e-12,
                       if_filter=network)


def toy_sigma():
    return model.Sigma(switch_vth=1.8e-3, switch_mobility=2.3e-3, amp_length=(-1.1e-3 + 0.1e-3j),
                       node_length=9e-3, amp_other=1.5e-3)


def toy_chain_with_long_switch():
    chain = toy_chain()
    vgs = np.asarray(chain.switch.vgs)
    longer = np.asarray(chain.switch.conductance) * 0.99
    return replace(chain, switch=replace(chain.switch, conductance_long=tuple(longer)))


def test_rejection_falls_with_mismatch():
    chain = toy_chain_with_long_switch()
    figures = [model.rms_rejection_db(chain, toy_sigma(), scale=scale, samples=8, seed=3)[0] for scale in (0, 1, 2)]
    print("rms rejection at sigma x 0, 1, 2: " + ", ".join(f"{value:.1f} dB" for value in figures))
    assert figures[0] > figures[1] + 10
    # The leak grows in proportion to sigma, so doubling it costs 6 dB
    assert figures[1] - figures[2] == pytest.approx(6.02, abs=0.7)


def test_mismatch_draws_repeat_with_their_seed():
    chain = toy_chain_with_long_switch()
    first = model.rms_rejection_db(chain, toy_sigma(), samples=2, seed=5)
    second = model.rms_rejection_db(chain, toy_sigma(), samples=2, seed=5)
    assert first[0] == second[0] and np.array_equal(first[1], second[1])


def test_long_switch_lowers_its_conductance_in_proportion():
    switch = toy_chain_with_long_switch().switch
    assert switch.at(0.8, length=1.0) == pytest.approx(0.99 * switch.at(0.8))
    assert switch.at(0.8, length=-2.0) == pytest.approx(1.02 * switch.at(0.8))


def test_length_draw_needs_the_long_table():
    with pytest.raises(model.ModelError, match="long conductance"):
        toy_chain().switch.at(0.8, length=1.0)


def test_input_device_moves_its_gain_and_its_own_node_together():
    # With only the input-length term, each amplifier's gain error is amp_length times the
    # sum of its two nodes' draws divided by node_length
    sigma = model.Sigma(switch_vth=0.0, switch_mobility=0.0, amp_length=1e-3, node_length=1e-2, amp_other=0.0)
    sample = model.draw(sigma, 1.0, np.random.default_rng(4))
    for index in range(4):
        plus, minus = sample.if_nodes[2 * index], sample.if_nodes[2 * index + 1]
        assert sample.amps[index] == pytest.approx(1e-3 * (plus + minus) / 1e-2)
    assert all(values == (0.0, 0.0, values[2]) for values in sample.switches)


def test_one_path_gain_error_leaks_a_quarter():
    # A 0.4 % error on path ii alone, no other mismatch, leaks 20 log(4 / 0.004) = 60 dB
    chain = toy_chain()
    still = model.Draw(switches=tuple((0.0, 0.0, 0.0) for _ in range(16)), amps=(0.004, 0.0, 0.0, 0.0),
                       if_nodes=(0.0,) * 8)
    wanted = model.output(replace(chain, mismatch=still), 36.125e6)
    image = model.output(replace(chain, mismatch=still), 36.125e6, image=True)
    nominal = model.output(chain, 36.125e6, image=True)
    leak = abs(image - nominal) / abs(wanted)
    print(f"leak of a 0.4 % path error: {20 * math.log10(leak):.2f} dB")
    assert 20 * math.log10(leak) == pytest.approx(-60.0, abs=1.0)


# Noise

def test_noise_figure_adds_the_if_section_as_power():
    chain = toy_chain()
    base, plain, terms = model.noise_figure(chain, 36.125e6, 0.0)
    total = terms["source"] + terms["front_end"]
    louder, _, _ = model.noise_figure(chain, 36.125e6, 9 * total)
    print(f"front end alone {base:.2f} dB, uncorrelated {plain:.2f} dB, with 9x the IF section {louder:.2f} dB")
    assert base > 0
    assert louder - base == pytest.approx(10.0, abs=1e-6)
    # The source's noise is signal-like, so its source term matches 4 k T0 R |G|^2
    wanted = abs(model.output(chain, 36.125e6)) ** 2
    assert terms["source"] >= 4 * model.BOLTZMANN * model.T0_K * 100.0 * wanted


def test_noise_figure_refuses_bad_section_noise():
    with pytest.raises(model.ModelError):
        model.noise_figure(toy_chain(), 36.125e6, -1e-18)
    with pytest.raises(model.ModelError):
        model.noise_figure(toy_chain(), 36.125e6, math.nan)


def test_lo_phasors_follow_the_lo_frequency():
    # Halving every capacitance of the LO side at twice the LO frequency keeps the gate phasors
    chain = toy_chain()
    lo = chain.lo
    halved = replace(lo, coupling=lo.coupling / 2, capacitors=tuple(c / 2 for c in lo.capacitors), load=lo.load / 2)
    switch = replace(chain.switch, gate_capacitance=tuple(c / 2 for c in chain.switch.gate_capacitance))
    faster = replace(chain, lo=halved, switch=switch, lo_hz=2 * model.LO_HZ)
    assert np.allclose(model.lo_phasors(faster), model.lo_phasors(chain), rtol=1e-9)
    slower = replace(chain, lo_hz=0.5 * model.LO_HZ)
    assert not np.allclose(model.lo_phasors(slower), model.lo_phasors(chain), rtol=1e-3)


# Channel sweep of the model bench

def fake_channel_bench(monkeypatch, biases):
    calls = {"bias": [], "banks": []}

    def bias(simulator, code, lo_hz, tag):
        calls["bias"].append((code, lo_hz))
        fch_mhz = lo_hz / 1e6 + model_bench.IF_OFFSET_MHZ
        return dict(biases[round(fch_mhz)]), 0.0

    def banks(simulator, cells, node_v, line_v=None, frequency=0.0, code=0, tag=None):
        calls["banks"].append((tag, code, frequency, node_v))
        stages = len(toy_chain().rf.resistors)
        return {stage: (0.0, 0.0, 0.0, 0.0) for stage in range(1, stages + 1)}

    monkeypatch.setattr(model_bench, "measure_bias", bias)
    monkeypatch.setattr(model_bench, "measure_banks", banks)
    monkeypatch.setattr(model_bench, "capacitor_banks", lambda path: {})
    monkeypatch.setattr(model_bench, "table_code", lambda fch_mhz: int(fch_mhz) % 32)
    monkeypatch.setattr(model_bench, "CHANNEL_CENTRES_MHZ", (474.0, 570.0, 858.0))
    monkeypatch.setattr(model_bench, "MISMATCH_SAMPLES", 2)
    return calls


def anchor_bias(vblo):
    return {"vcm": 0.27, "vblo": vblo, "filter_dc": 0.39, "line_dc": 0.78}


def test_channel_sweep_takes_each_channel_at_its_lo_and_code(monkeypatch):
    calls = fake_channel_bench(monkeypatch, {474: anchor_bias(0.40), 666: anchor_bias(0.44), 858: anchor_bias(0.42)})
    rows = model_bench.channel_sweep(None, toy_chain_with_long_switch(), toy_sigma())
    print("channels: " + ", ".join(f"{row[0]:g} MHz code {row[1]}" for row in rows))
    assert [row[0] for row in rows] == [474.0, 570.0, 858.0]
    assert [row[1] for row in rows] == [474 % 32, 570 % 32, 858 % 32]
    assert [lo for _, lo in calls["bias"]] == pytest.approx([437.875e6, 629.875e6, 821.875e6])
    rf_calls = [call for call in calls["banks"] if call[0].startswith("rf_")]
    assert [call[2] for call in rf_calls] == pytest.approx([437.875e6, 533.875e6, 821.875e6])
    assert all(math.isfinite(value) for row in rows for value in row[2:])


def test_channel_sweep_interpolates_the_bias_between_anchors(monkeypatch):
    seen = []
    calls = fake_channel_bench(monkeypatch, {474: anchor_bias(0.40), 666: anchor_bias(0.44), 858: anchor_bias(0.42)})
    original = model.rejection_db

    def rejection(chain, if_hz):
        seen.append(chain.b_lo)
        return original(chain, if_hz)

    monkeypatch.setattr(model, "rejection_db", rejection)
    model_bench.channel_sweep(None, toy_chain_with_long_switch(), toy_sigma())
    # Each channel reads its rejection at three IF points; 570 MHz lies halfway from 474 to
    # 666 MHz, so its gate bias is the mean of theirs
    assert len(seen) == 9 and len(calls["bias"]) == 3
    assert [seen[0], seen[3], seen[6]] == pytest.approx([0.40, 0.42, 0.42])


def test_channel_sweep_fails_on_a_missing_bias_value(monkeypatch):
    fake_channel_bench(monkeypatch, {474: anchor_bias(0.40), 666: {"vcm": 0.27}, 858: anchor_bias(0.42)})
    with pytest.raises(KeyError):
        model_bench.channel_sweep(None, toy_chain_with_long_switch(), toy_sigma())
