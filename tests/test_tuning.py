# Quadrature arithmetic, code pick, band tables and tuning decks

import cmath
import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench_scripts import load_post
from filigree import tuning

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tuning"

spec = importlib.util.spec_from_file_location("band_table", ROOT / "scripts" / "band_table.py")
band_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(band_table)
bench = load_post("tuning_bench")


def bus(i, q, common=0.3):
    """Four-phase bus (i_p, q_p, i_n, q_n) from its differential i and q pairs."""
    return (common + i / 2, common + q / 2, common - i / 2, common - q / 2)


def sequence_bus(wanted, image):
    """Four-phase bus of a wanted (q lags i) and an image (q leads i) sequence."""
    return tuple(wanted * cmath.exp(-0.5j * math.pi * k) + image * cmath.exp(0.5j * math.pi * k) for k in range(4))


def table_rows():
    rows = []
    for index, setting in enumerate(tuning.settings()):
        code = 0 if setting.channel == 0 else (7 * index + 3) % 32
        rows.append(tuning.TableRow(setting, code, (-0.3 - index / 100, 0.6, -0.5 + index / 200)))
    return rows


# Phase error and amplitude imbalance

@pytest.mark.parametrize("lag_deg, expected", [(91.0, 1.0), (89.0, -1.0)])
def test_phase_error_reads_one_degree_with_its_sign(lag_deg, expected):
    print(f"q lagging i by {lag_deg} deg")
    i = 0.4 * cmath.exp(0.3j)
    q = 1.3 * i * cmath.exp(-1j * math.radians(lag_deg))
    assert float(tuning.phase_error_deg(bus(i, q))) == pytest.approx(expected, abs=1e-9)


def test_swapped_i_and_q_reads_near_180():
    i = 0.5 * cmath.exp(-1.1j)
    q = i * cmath.exp(-1j * math.radians(91.0))
    error = float(tuning.phase_error_deg(bus(q, i)))
    print(f"i and q swapped read {error:.3f} deg")
    assert abs(error) == pytest.approx(179.0, abs=1e-9)


def test_phase_error_wraps_and_takes_arrays():
    i = np.array([1.0, 1.0j])
    q = i * np.exp(-1j * np.radians([90.5, 88.0]))
    assert tuning.phase_error_deg(bus(i, q)) == pytest.approx([0.5, -2.0], abs=1e-9)
    assert float(tuning.wrap_deg(270.0)) == -90.0
    assert float(tuning.wrap_deg(-181.0)) == 179.0


@pytest.mark.parametrize("q_over_i, expected", [(1.01, -0.08643), (1 / 1.01, 0.08643)])
def test_amplitude_imbalance_sign(q_over_i, expected):
    i = 0.7
    q = -1j * q_over_i * i
    assert float(tuning.amplitude_imbalance_db(bus(i, q))) == pytest.approx(expected, abs=1e-5)


def test_silent_pair_fails():
    with pytest.raises(tuning.TuningError):
        tuning.phase_error_deg(bus(1.0, 0.0))
    with pytest.raises(tuning.TuningError):
        tuning.amplitude_imbalance_db(bus(0.0, 1.0))


# Sequences

@pytest.mark.parametrize("wanted, image, expected", [(1.0, 0.01, -40.0), (0.01, 1.0, 40.0)])
def test_sequence_ratio_reads_image_over_wanted(wanted, image, expected):
    print(f"wanted {wanted}, image {image}")
    assert float(tuning.sequence_ratio_db(sequence_bus(wanted, image))) == pytest.approx(expected, abs=1e-9)


def test_sequence_ratio_of_a_one_degree_error():
    i = 0.2
    q = i * cmath.exp(-1j * math.radians(91.0))
    expected = 20 * math.log10(math.tan(math.radians(0.5)))
    assert float(tuning.sequence_ratio_db(bus(i, q))) == pytest.approx(expected, abs=1e-6)
    assert float(tuning.sequence_ratio_db(bus(q, i))) == pytest.approx(-expected, abs=1e-6)


def test_q_lagging_i_is_the_wanted_sequence():
    wanted, image = tuning.sequences(bus(1.0, -1.0j, common=0.0))
    assert abs(wanted) == pytest.approx(0.5) and abs(image) == pytest.approx(0.0, abs=1e-12)


def test_bus_without_wanted_sequence_fails():
    with pytest.raises(tuning.TuningError):
        tuning.sequence_ratio_db(sequence_bus(0.0, 1.0))


# Code pick

def errors_with(zero_code, balanced_code, order):
    """Every code at 5 deg, one code exact at typical but 3.4 deg at a corner (design review
    R26) and one at 0.89 deg at worst."""
    errors = {code: (5.0, -5.0, 5.0) for code in tuning.CODES}
    errors[zero_code] = tuple(order((-3.4, 0.0, 2.0)))
    errors[balanced_code] = tuple(order((-0.5, 0.89, -0.6)))
    return errors


@pytest.mark.parametrize("zero_code, balanced_code", [(3, 7), (7, 3)])
@pytest.mark.parametrize("order", [lambda v: v, lambda v: v[::-1]])
def test_pick_takes_the_smallest_worst_not_a_zero(zero_code, balanced_code, order):
    print(f"zero at typical on code {zero_code}, balanced code {balanced_code}")
    code, worst = tuning.pick_code(errors_with(zero_code, balanced_code, order))
    assert code == balanced_code
    assert worst == pytest.approx(0.89)


@pytest.mark.parametrize("low, high", [(4, 20), (20, 4)])
def test_pick_takes_the_worst_of_each_code(low, high):
    errors = {code: (2.0, 2.0, 2.0) for code in tuning.CODES}
    errors[low] = (0.1, 0.2, -1.5)
    errors[high] = (-1.2, 0.1, 0.3)
    assert tuning.pick_code(errors) == (high, pytest.approx(1.2))


def test_pick_with_a_missing_or_bad_code_fails():
    errors = {code: (1.0, 1.0, 1.0) for code in tuning.CODES}
    del errors[12]
    with pytest.raises(tuning.TuningError):
        tuning.pick_code(errors)
    errors[12] = (1.0, float("nan"), 1.0)
    with pytest.raises(tuning.TuningError):
        tuning.pick_code(errors)
    errors[12] = (1.0, 1.0)
    with pytest.raises(tuning.TuningError):
        tuning.pick_code(errors)


@pytest.mark.parametrize("code, levels", [(0, [0, 0, 0, 0, 0]), (5, [1.2, 0, 1.2, 0, 0]),
                                          (18, [0, 1.2, 0, 0, 1.2]), (31, [1.2] * 5)])
def test_band_levels_put_band0_first(code, levels):
    assert tuning.band_levels(code, 1.2) == levels


def test_band_code_out_of_range_fails():
    with pytest.raises(tuning.TuningError):
        tuning.band_levels(32, 1.2)


# Channel plan

def test_settings_cover_every_channel_and_the_1220_mode():
    found = tuning.settings()
    assert len(found) == 50
    assert (found[0].fch_mhz, found[0].flo_mhz, found[0].image_mhz) == (474.0, 437.875, 401.75)
    assert found[-2].fch_mhz == 858.0
    assert (found[-1].channel, found[-1].flo_mhz) == (0, 1183.875)


# Band tables

def test_tables_round_trip(tmp_path):
    rows = table_rows()
    tuning.write_table_csv(tmp_path / "band_table.csv", rows)
    tuning.write_table_spice(tmp_path / "band_table.spice", rows)
    read = tuning.read_tables(tmp_path / "band_table.csv", tmp_path / "band_table.spice")
    assert [(r.setting, r.code) for r in read] == [(r.setting, r.code) for r in rows]
    assert [r.errors_deg for r in read] == [pytest.approx(r.errors_deg, abs=1e-4) for r in rows]
    for path in (tmp_path / "band_table.csv", tmp_path / "band_table.spice"):
        assert "generated by scripts/band_table.py" in path.read_text().splitlines()[0]


def test_tables_that_disagree_fail(tmp_path):
    rows = table_rows()
    tuning.write_table_csv(tmp_path / "band_table.csv", rows)
    changed = list(rows)
    changed[5] = tuning.TableRow(rows[5].setting, (rows[5].code + 1) % 32, rows[5].errors_deg)
    tuning.write_table_spice(tmp_path / "band_table.spice", changed)
    with pytest.raises(tuning.TuningError, match="disagree"):
        tuning.read_tables(tmp_path / "band_table.csv", tmp_path / "band_table.spice")


def test_table_without_a_setting_fails(tmp_path):
    tuning.write_table_csv(tmp_path / "band_table.csv", table_rows()[1:])
    with pytest.raises(tuning.TuningError):
        tuning.read_table_csv(tmp_path / "band_table.csv")


@pytest.mark.parametrize("name", ["garbled_row.csv", "short_row.csv", "missing.csv"])
def test_garbled_or_missing_csv_fails(name):
    with pytest.raises(tuning.TuningError):
        tuning.read_table_csv(CASES / name)


def test_csv_without_generated_line_fails(tmp_path):
    tuning.write_table_csv(tmp_path / "band_table.csv", table_rows())
    text = (tmp_path / "band_table.csv").read_text().splitlines()
    (tmp_path / "edited.csv").write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(tuning.TuningError):
        tuning.read_table_csv(tmp_path / "edited.csv")


@pytest.mark.parametrize("name", ["no_tail.spice", "missing.spice"])
def test_spice_table_without_stop_fails(name):
    with pytest.raises(tuning.TuningError):
        tuning.read_table_spice(CASES / name)


def ngspice_codes(folder, centres):
    """Band code that band_pins.spice sets in ngspice for each centre, from its five pins."""
    loads = [f"rband{bit} band{bit} 0 1k" for bit in range(tuning.BITS)]
    weights = " + ".join(f"{2 ** bit}*v(band{bit})" for bit in range(tuning.BITS))
    control = []
    for centre in centres:
        control += [f"alterparam fch_mhz = {centre:g}", "reset", "op", f"let code = ({weights})/1.2",
                    f"echo \"centre {centre:g} code $&code\""]
    deck = "\n".join(["band pin probe", ".param vdd = 1.2", f".param fch_mhz = {centres[0]:g}",
                      ".include benches/band_pins.spice", *loads, ".control", *control, ".endc", ".end", ""])
    (folder / "pins.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "pins.sp"], cwd=folder, capture_output=True, text=True, timeout=120)


def test_spice_table_sets_the_csv_code_in_ngspice(tmp_path):
    rows = table_rows()
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "band_pins.spice", tmp_path / "benches")
    tuning.write_table_spice(tmp_path / "benches" / "band_table.spice", rows)
    result = ngspice_codes(tmp_path, [row.setting.fch_mhz for row in rows])
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "centre":
            found[float(fields[1])] = round(float(fields[3]))
    print(f"ngspice gave {len(found)} codes")
    assert found == {row.setting.fch_mhz: row.code for row in rows}


def test_unknown_centre_stops_ngspice(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "band_pins.spice", tmp_path / "benches")
    tuning.write_table_spice(tmp_path / "benches" / "band_table.spice", table_rows())
    result = ngspice_codes(tmp_path, [475.0])
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert "centre 475 code" not in result.stdout


# Logs and phasor files

def test_log_without_a_figure_fails():
    log = (CASES / "no_figure.log").read_text()
    with pytest.raises(tuning.TuningError, match="probe_scaled_ohm"):
        tuning.check_probe(log, 0.8, "no_figure.log")


def test_garbled_figure_fails():
    with pytest.raises(tuning.TuningError, match="garbled"):
        tuning.read_values((CASES / "garbled_figure.log").read_text(), ["probe_scaled_ohm"], "garbled_figure.log")


@pytest.mark.parametrize("scaled, scale, passes", [(20812.0, 0.8, True), (26013.0, 0.8, False),
                                                   (31982.0, 1.23, True), (20812.0, 1.23, False)])
def test_probe_must_move_with_the_scale(scaled, scale, passes):
    log = f"probe_nominal_ohm = 26013\nprobe_scaled_ohm = {scaled}\n"
    if passes:
        assert tuning.check_probe(log, scale, "probe") == pytest.approx(scaled / 26013)
    else:
        with pytest.raises(tuning.TuningError):
            tuning.check_probe(log, scale, "probe")


def test_ngspice_error_line_fails():
    with pytest.raises(tuning.TuningError):
        tuning.check_log("Error on line 78 or its substitute:\n", "deck")
    with pytest.raises(tuning.TuningError):
        tuning.check_log("Warning: Transient op started\n", "deck")


def test_phasor_file_of_the_wrong_shape_fails(tmp_path):
    sweep = tuning.Sweep("three_columns", 0, 437.875e6, 437.875e6, 1)
    with pytest.raises(tuning.TuningError):
        tuning.read_phasors(CASES / "three_columns.dat", sweep)
    with pytest.raises(tuning.TuningError):
        tuning.read_phasors(tmp_path / "missing.dat", sweep)


def test_phasor_file_at_other_frequencies_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 4.45875e+08 1 0 0 -1 -1 0 0 1\n")
    with pytest.raises(tuning.TuningError, match="frequencies"):
        tuning.read_phasors(path, tuning.Sweep("sweep", 0, 437.875e6, 437.875e6, 1))
    good = tuning.Sweep("sweep", 0, 445.875e6, 445.875e6, 1)
    frequencies, phasors = tuning.read_phasors(path, good)
    assert tuning.phase_error_deg(phasors)[0] == pytest.approx(0.0, abs=1e-12)


# Sweeps and decks

def test_sweeps_cover_the_lo_plan_in_two_runs():
    sweeps = tuning.sweeps_for("lo", 9, [s.flo_mhz * 1e6 for s in tuning.settings()])
    assert [(s.points, s.start_hz, s.stop_hz) for s in sweeps] == [(49, 437.875e6, 821.875e6),
                                                                   (1, 1183.875e6, 1183.875e6)]
    assert np.allclose(sweeps[0].frequencies()[1] - sweeps[0].frequencies()[0], 8e6)


def test_sweeps_split_pairs():
    sweeps = tuning.sweeps_for("lo", 3, [445.875e6, 437.875e6])
    assert [s.points for s in sweeps] == [1, 1]
    with pytest.raises(tuning.TuningError):
        tuning.deck("t", [], [], [tuning.Sweep("pair", 3, 1e8, 2e8, 2)], ["a", "b", "c", "d"], 1.2)


def test_lo_deck_holds_gates_and_wires_only():
    front_end = tuning.FrontEnd(ROOT / "cells" / "downconverter.spice")
    lines = front_end.lines("lo")
    mixers = [line for line in lines if line.endswith(" mixer")]
    assert mixers == ["Xmix_ii vcm vcm lo_i_p lo_i_n vcm vcm vcm 0 mixer",
                      "Xmix_iq vcm vcm lo_q_p lo_q_n vcm vcm vcm 0 mixer",
                      "Xmix_qi vcm vcm lo_i_p lo_i_n vcm vcm vcm 0 mixer",
                      "Xmix_qq vcm vcm lo_q_p lo_q_n vcm vcm vcm 0 mixer"]
    assert sorted(line for line in lines if "cparasitic" in line) == [
        f"XWlo_{p}{s} lo_{p}_{s} 0 cparasitic c=30f" for p, s in ("in", "ip", "qn", "qp")]
    assert not any(line.endswith(" rf_ppf") for line in lines)
    assert front_end.nets("lo") == ["lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n"]


def test_rf_deck_loads_the_filter_with_the_mixers():
    front_end = tuning.FrontEnd(ROOT / "cells" / "downconverter.spice")
    lines = front_end.lines("rf")
    assert "Xmix_qi rf_q_p rf_q_n lo_i_p lo_i_n vcm vcm vcm 0 mixer" in lines
    assert sum("cparasitic c=20f" in line for line in lines) == 4
    assert sum("cparasitic c=30f" in line for line in lines) == 4
    assert "vlo_p lo_src_p 0 dc 0 ac 0" in lines and "vrf_p rf_src_p 0 dc 0 ac 0.5" in lines


def test_deck_sets_the_code_and_scales_the_sheet():
    sweep = tuning.Sweep("lo_c05_0", 5, 437.875e6, 437.875e6, 1)
    text = tuning.deck("title", ["header.spice"], ["vdd vdd 0 {vdd}"], [sweep], ["a", "b", "c", "d"], 1.08,
                       sheet_ohm=208.0)
    assert text.splitlines()[0] == "title"
    for line in ["alter vband0 dc = 1.08", "alter vband1 dc = 0", "alter vband2 dc = 1.08",
                 "alterparam rsh_rppd = 208", "wrdata lo_c05_0.dat v(a) v(b) v(c) v(d)"]:
        assert line in text.splitlines()


def test_top_cell_without_its_mixers_fails(tmp_path):
    text = (ROOT / "cells" / "downconverter.spice").read_text()
    path = tmp_path / "downconverter.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Xmix_qq")))
    with pytest.raises(tuning.TuningError, match="mixers"):
        tuning.FrontEnd(path)


# Generator kit and corner files

def test_typical_sheet_resistance_from_the_corner_library():
    assert band_table.typical_sheet_ohm(CASES / "corner_res.lib") == 260.0
    with pytest.raises(tuning.TuningError):
        band_table.typical_sheet_ohm(CASES / "corner_res_no_typ.lib")


def test_generator_without_a_kit_fails(tmp_path):
    with pytest.raises(tuning.TuningError):
        band_table.kit_folder(None)
    with pytest.raises(tuning.TuningError):
        band_table.kit_folder(str(tmp_path / "nokit"))


# Bench figures

def record(fch, lo_error, wanted_db, image_db):
    return {"channel": 1, "fch_mhz": fch, "flo_mhz": fch - 36.125, "code": 3, "lo_phase_error_deg": lo_error,
            "lo_amplitude_imbalance_db": 0.01, "rf_quadrature_wanted_db": wanted_db,
            "rf_phase_error_wanted_deg": 0.5, "image_mhz": fch - 72.25, "rf_quadrature_image_db": image_db,
            "rf_phase_error_image_deg": -0.4}


@pytest.mark.parametrize("flip", [False, True])
def test_bench_takes_the_worst_of_every_setting(flip):
    records = [record(474.0, 0.3, -48.0, -41.0), record(858.0, -0.7, -39.0, -45.0)]
    if flip:
        records.reverse()
    values = dict(bench.figures(records))
    print(f"bench figures {values}")
    assert values["lo_phase_error_max_deg"] == pytest.approx(0.7)
    assert values["lo_phase_error_worst_fch_mhz"] == 858.0
    assert values["rf_quadrature_wanted_max_db"] == -39.0
    assert values["rf_quadrature_image_max_db"] == -41.0
    assert values["rf_quadrature_image_worst_fch_mhz"] == 474.0


def test_bench_with_a_missing_value_fails():
    with pytest.raises(tuning.TuningError):
        bench.figures([])
    with pytest.raises(tuning.TuningError):
        bench.figures([record(474.0, float("nan"), -48.0, -41.0)])


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2


def test_bench_lookup_of_a_missing_setting_fails():
    with pytest.raises(tuning.TuningError):
        bench.lookup({}, 3, 437.875, "LO filter")


def test_committed_tables_agree():
    rows = tuning.read_tables(ROOT / "cells" / "band_table.csv", ROOT / "benches" / "band_table.spice")
    print(f"committed table holds {len(rows)} settings")
    assert next(row for row in rows if row.setting.channel == 0).code == 0


def test_spice_table_with_a_repeated_centre_fails(tmp_path):
    path = tmp_path / "band_table.spice"
    path.write_text(".param band_code = {fch_mhz == 474 ? 30 : fch_mhz == 474 ? 29 : 1/0}\n")
    with pytest.raises(tuning.TuningError, match="twice"):
        tuning.read_table_spice(path)
