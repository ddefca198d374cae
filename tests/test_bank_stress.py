# Band switch stress bench

from pathlib import Path

import numpy as np
import pytest

from bench_scripts import load_post

bank_stress = load_post("bank_stress")
CASES = Path(__file__).parent / "cases" / "bank_stress"
TOP = Path(__file__).resolve().parents[1] / "cells" / "downconverter.spice"
PATHS = {"rf_ppf": "xdut.xrf_ppf", "lo_ppf": "xdut.xlo_ppf"}
LO_HZ = 437.875e6
STEP_S = 20e-12


def switches():
    return bank_stress.bank_switches((CASES / "two_filters.spice").read_text())


def record(tmp_path, waves, bits=(1,), vdd=1.2, start_s=1.0e-6, stop_s=1.1e-6):
    """A wrdata record over 1.0 to 1.1 us, or start_s to stop_s, with the given vectors and band pins."""
    time = np.arange(start_s, stop_s + STEP_S / 2, STEP_S)
    columns = {"time": time, "v(vdd)": np.full_like(time, vdd)}
    for bit in range(5):
        columns[f"v(band{bit})"] = np.full_like(time, vdd if bit in bits else 0.0)
    for name, wave in waves.items():
        columns[name] = wave(time)
    path = tmp_path / "record.dat"
    rows = np.column_stack(list(columns.values()))
    np.savetxt(path, rows, header=" ".join(columns), comments=" ")
    return bank_stress.read_record(path)


def quiet_waves(found, override=None):
    """Every device off and reverse-biased by 0.3 V, then the overrides on top."""
    waves = {}
    for switch in found:
        path = PATHS[switch.cell]
        waves[switch.vector(path, "vgs")] = lambda t: np.full_like(t, 0.5)
        waves[switch.vector(path, "vds")] = lambda t: np.full_like(t, 0.1)
        waves[switch.vector(path, "vsb")] = lambda t: np.full_like(t, 0.3)
        waves[switch.vector(path, "ijd")] = lambda t: np.full_like(t, -2e-15)
        waves[switch.vector(path, "ijs")] = lambda t: np.full_like(t, -1e-15)
        if switch.largest:
            waves[switch.vector(path, "gds")] = lambda t: np.full_like(t, 1 / 5.0)
    waves.update(override or {})
    return waves


def sine(mean, amplitude):
    return lambda t: mean + amplitude * np.sin(2 * np.pi * LO_HZ * t)


def test_finds_both_banks_and_their_largest_units():
    print("bank_stress: naming convention on a two-filter netlist")
    found = switches()
    assert [(s.cell, s.name, s.bit, s.largest) for s in found] == [
        ("rf_ppf", "XMb1a0", 0, False), ("rf_ppf", "XMb1a1", 1, True),
        ("lo_ppf", "XMb2c0", 0, False), ("lo_ppf", "XMb2c1", 1, True)]
    assert found[1].vector("xdut.xrf_ppf", "gds") == "@n.xdut.xrf_ppf.xmb1a1.nsg13_lv_nmos[gds]"


def test_a_filter_without_a_bank_fails():
    print("bank_stress: RF filter without a bank")
    with pytest.raises(bank_stress.BenchError, match="rf_ppf has no bank switches"):
        bank_stress.bank_switches((CASES / "no_rf_bank.spice").read_text())


def test_a_switch_without_its_unit_fails():
    print("bank_stress: switch without its unit capacitor")
    text = (CASES / "two_filters.spice").read_text().replace("XCb2c1 nb2c1 s2_2 cap_cmim w=7.8u l=7.8u\n", "")
    with pytest.raises(bank_stress.BenchError, match="XMb2c1 has no unit capacitor"):
        bank_stress.bank_switches(text)


def test_a_highest_bit_that_is_not_the_largest_unit_fails():
    print("bank_stress: highest bit with the smaller unit")
    with pytest.raises(bank_stress.BenchError, match="bit 1 is not the largest unit"):
        bank_stress.bank_switches((CASES / "small_top_bit.spice").read_text())


def test_a_missing_filter_fails():
    print("bank_stress: netlist without the LO filter")
    text = (CASES / "two_filters.spice").read_text().split(".subckt lo_ppf")[0]
    with pytest.raises(bank_stress.BenchError, match="no subcircuit lo_ppf"):
        bank_stress.bank_switches(text)


def test_instance_paths_of_the_top_cell():
    print("bank_stress: filter instances in the top cell")
    assert bank_stress.instance_paths(TOP.read_text()) == PATHS
    with pytest.raises(bank_stress.BenchError, match="0 instances of lo_ppf"):
        bank_stress.instance_paths(TOP.read_text().replace(" lo_ppf\n", " lo_filter\n"))


def test_known_worst_of_each_figure(tmp_path):
    print("bank_stress: known on-resistance, junction and gate stress")
    found = switches()
    lo_top, rf_top = found[3], found[1]
    waves = quiet_waves(found, {
        # gate 1.3 V below the drain end at its worst, 0.2 V from the source end
        lo_top.vector("xdut.xlo_ppf", "vgs"): sine(0.0, 0.2),
        lo_top.vector("xdut.xlo_ppf", "vds"): sine(0.55, -0.55),
        # lower junction 40 mV forward at the valley
        rf_top.vector("xdut.xrf_ppf", "vsb"): sine(0.2, 0.24),
        # on-resistance from 6 to 12.5 ohm over the cycle
        rf_top.vector("xdut.xrf_ppf", "gds"): lambda t: 1 / (9.25 + 3.25 * np.sin(2 * np.pi * LO_HZ * t)),
    })
    worst, on = bank_stress.stress(record(tmp_path, waves, bits=(1,)), found, PATHS)
    assert on == {1}
    assert worst["bank_vgc_max_v"][0] == pytest.approx(1.3, abs=2e-3)
    assert worst["bank_vgc_max_v"][1] == lo_top
    assert worst["bank_junction_min_v"][0] == pytest.approx(-0.04, abs=2e-3)
    assert worst["bank_junction_min_v"][1] == rf_top
    assert worst["bank_ron_max_ohm"][0] == pytest.approx(12.5, rel=2e-3)
    assert worst["bank_ron_max_ohm"][1] == rf_top
    assert worst["lo_ppf_ron_max_ohm"][0] == pytest.approx(5.0)
    assert worst["rf_ppf_vgc_max_v"][0] == pytest.approx(0.5)
    assert worst["bank_junction_forward_max_a"] == (pytest.approx(-1e-15), found[0])


def test_forward_junction_current(tmp_path):
    print("bank_stress: forward current of the drain and of the source junction")
    found = switches()
    drain_side, source_side = found[1], found[2]
    waves = quiet_waves(found, {
        # 3 fA forward at the crest of one drain junction, 1 fA at the source junction of another
        drain_side.vector("xdut.xrf_ppf", "ijd"): sine(1e-15, 2e-15),
        source_side.vector("xdut.xlo_ppf", "ijs"): sine(0.0, 1e-15),
    })
    worst, _ = bank_stress.stress(record(tmp_path, waves), found, PATHS)
    assert worst["bank_junction_forward_max_a"][0] == pytest.approx(3e-15, rel=2e-3)
    assert worst["bank_junction_forward_max_a"][1] == drain_side
    assert worst["lo_ppf_junction_forward_max_a"][0] == pytest.approx(1e-15, rel=2e-3)
    assert worst["lo_ppf_junction_forward_max_a"][1] == source_side


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_picks_the_worst_in_either_order(tmp_path, order):
    print(f"bank_stress: worst device in order {order}")
    found = [s for s in switches() if s.cell == "lo_ppf"]
    low, high = (found[index] for index in order)
    waves = quiet_waves(found, {
        low.vector("xdut.xlo_ppf", "vgs"): lambda t: np.full_like(t, 0.7),
        high.vector("xdut.xlo_ppf", "vgs"): lambda t: np.full_like(t, 0.9),
        low.vector("xdut.xlo_ppf", "vsb"): lambda t: np.full_like(t, 0.05),
        high.vector("xdut.xlo_ppf", "vsb"): lambda t: np.full_like(t, 0.15),
        low.vector("xdut.xlo_ppf", "ijd"): lambda t: np.full_like(t, 4e-16),
        high.vector("xdut.xlo_ppf", "ijd"): lambda t: np.full_like(t, 1e-16),
    })
    worst, _ = bank_stress.stress(record(tmp_path, waves), found, {"lo_ppf": "xdut.xlo_ppf"})
    assert worst["bank_vgc_max_v"] == (pytest.approx(0.9), high)
    assert worst["bank_junction_min_v"] == (pytest.approx(0.05), low)
    assert worst["bank_junction_forward_max_a"] == (pytest.approx(4e-16), low)


def test_no_on_resistance_when_every_unit_is_off(tmp_path):
    print("bank_stress: code 0 prints no on-resistance")
    found = switches()
    worst, on = bank_stress.stress(record(tmp_path, quiet_waves(found), bits=()), found, PATHS)
    assert on == set()
    assert not any(name.endswith("ron_max_ohm") for name in worst)


def test_an_on_switch_that_does_not_conduct_fails(tmp_path):
    print("bank_stress: on switch with zero conductance")
    found = switches()
    waves = quiet_waves(found, {found[3].vector("xdut.xlo_ppf", "gds"): lambda t: np.zeros_like(t)})
    with pytest.raises(bank_stress.BenchError, match="does not conduct"):
        bank_stress.stress(record(tmp_path, waves, bits=(1,)), found, PATHS)


def test_a_missing_vector_fails(tmp_path):
    print("bank_stress: record without one device's vector")
    found = switches()
    waves = quiet_waves(found)
    del waves[found[2].vector("xdut.xlo_ppf", "vsb")]
    with pytest.raises(bank_stress.BenchError, match="no vector"):
        bank_stress.stress(record(tmp_path, waves), found, PATHS)


def test_a_short_record_fails(tmp_path):
    print("bank_stress: record shorter than the window")
    found = switches()
    table = record(tmp_path, quiet_waves(found))
    keep = table["time"] > 1.06e-6
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(bank_stress.BenchError, match="not the 100 ns window"):
        bank_stress.stress(short, found, PATHS)


def ramp(end_value, per_100ns, stop_s=0.5e-6):
    return lambda t: end_value + per_100ns * (t - stop_s) / 1e-7


def test_drift_of_each_figure_between_the_windows(tmp_path):
    print("bank_stress: figures ramped over 0.3 to 0.5 us, read over the last two 100 ns")
    found = switches()
    lo_top, rf_top = found[3], found[1]
    waves = quiet_waves(found, {
        # gate stress falls by 30 mV, the lowest junction rises by 20 mV, on-resistance grows by 1.5 ohm
        lo_top.vector("xdut.xlo_ppf", "vgs"): ramp(0.90, -0.03),
        rf_top.vector("xdut.xrf_ppf", "vsb"): ramp(-0.03, 0.02),
        rf_top.vector("xdut.xrf_ppf", "gds"): lambda t: 1 / ramp(9.5, 1.5)(t),
    })
    table = record(tmp_path, waves, bits=(1,), start_s=0.3e-6, stop_s=0.5e-6)
    worst, _ = bank_stress.stress(table, found, PATHS)
    assert worst["bank_vgc_max_v"][0] == pytest.approx(0.93)
    assert worst["bank_junction_min_v"][0] == pytest.approx(-0.05)
    assert worst["bank_ron_max_ohm"][0] == pytest.approx(9.5)
    changes = bank_stress.drifts(table, found, PATHS)
    print(changes)
    assert changes["bank_vgc_drift_mv"] == pytest.approx(-30.0, abs=1e-6)
    assert changes["bank_junction_drift_mv"] == pytest.approx(20.0, abs=1e-6)
    assert changes["bank_ron_drift_ohm"] == pytest.approx(1.5, abs=1e-9)


def test_settled_figures_read_no_drift(tmp_path):
    print("bank_stress: steady figures over two windows")
    found = switches()
    table = record(tmp_path, quiet_waves(found), bits=(1,), start_s=0.3e-6, stop_s=0.5e-6)
    changes = bank_stress.drifts(table, found, PATHS)
    assert set(changes) == {"bank_vgc_drift_mv", "bank_junction_drift_mv", "bank_ron_drift_ohm"}
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in changes.values())


def test_drift_needs_the_window_before(tmp_path):
    print("bank_stress: record of one window only")
    found = switches()
    table = record(tmp_path, quiet_waves(found), start_s=0.35e-6, stop_s=0.5e-6)
    with pytest.raises(bank_stress.BenchError, match="ending 100 ns before its end"):
        bank_stress.drifts(table, found, PATHS)


def test_the_deck_records_two_windows():
    print("bank_stress: the transient records from two windows before its end")
    found = switches()
    text = bank_stress.deck("header.spice", "netlist.spice", found, PATHS, 1220.0, 10.0)
    line = next(line for line in text.splitlines() if line.startswith("tran "))
    stop_s, record_from_s = float(line.split()[2]), float(line.split()[3])
    assert stop_s == pytest.approx(bank_stress.STOP_S)
    assert stop_s - record_from_s == pytest.approx(2 * bank_stress.WINDOW_S)


def test_garbled_and_missing_records_fail(tmp_path):
    print("bank_stress: garbled and missing records")
    with pytest.raises(bank_stress.BenchError, match="garbled"):
        bank_stress.read_record(CASES / "garbled_record.dat")
    with pytest.raises(bank_stress.BenchError, match="cannot read"):
        bank_stress.read_record(tmp_path / "none.dat")


def test_the_bench_needs_its_environment(monkeypatch):
    print("bank_stress: no SIGNOFF_DIR")
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert bank_stress.main([]) == 2
