# Datasheet curves script

import importlib.util
import re
import shutil
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

PNG_LIMIT_BYTES = 60 * 1024


def build_tree(root):
    """Lay the case files out as the sign-off runs leave them."""
    build, lo_level = root / "spec", root / "lo_level" / "spec"
    for corner in datasheet.CORNERS:
        chain = build / "chain" / corner
        chain.mkdir(parents=True)
        shutil.copy(CASES / "post.log", chain / "post.log")
        model = build / "model" / corner
        model.mkdir(parents=True)
        shutil.copy(CASES / "spread.dat", model / "spread.dat")
        shutil.copy(CASES / "command.log", model / "command.log")
    shutil.copy(CASES / "run.log", build / "chain" / "typical" / "run.log")
    (build / "compression" / "slow_cold").mkdir(parents=True)
    shutil.copy(CASES / "compression.log", build / "compression" / "slow_cold" / "post.log")
    for level in datasheet.LO_LEVELS_DBM:
        folder = datasheet.lo_level_folder(lo_level, level)
        folder.mkdir(parents=True)
        shutil.copy(CASES / "run.log", folder / "run.log")
    return build, lo_level


def garble(source, target, old, new):
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return target


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_post_log_known_answer():
    print("reading rejection and gain at each IF from a chain post log")
    names = datasheet.IRR_FIGURES + datasheet.GAIN_FIGURES
    values = datasheet.read_figures(CASES / "post.log", names)
    assert values == {
        "irr_32_db": 61.25, "irr_36_db": 52.5, "irr_40_db": 70.75,
        "gain_32_db": -11.5, "gain_36_db": -12.25, "gain_40_db": -13.0,
    }


def test_spread_known_answer():
    print("reading an R sweep of five points")
    scales, minima = datasheet.read_spread(CASES / "spread.dat")
    assert scales == pytest.approx([0.8, 0.9, 1.0, 1.1, 1.2])
    assert minima == [60.5, 64.25, 66.0, 63.5, 58.75]


def test_compression_known_answer():
    print("reading four compression steps and the 1 dB point")
    levels, gains, ip1db = datasheet.read_compression(CASES / "compression.log")
    assert levels == [-40.0, -30.0, -20.0, -10.0]
    assert gains == [-12.4, -12.45, -12.9, -14.4]
    assert ip1db == -16.667


def test_simulator_log_reads_only_its_figure():
    print("reading conduction from a simulator log among lines of other formats")
    assert datasheet.read_figures(CASES / "run.log", ("conduction_pct",), every_line=False) == {"conduction_pct": 25.5}
    assert datasheet.read_figures(CASES / "command.log", ("model_irr_min_db",)) == {"model_irr_min_db": 55.25}


def test_missing_file_names_it(tmp_path, capsys):
    print("drawing from an empty build folder")
    build = tmp_path / "spec"
    build.mkdir()
    assert datasheet.main(["--build", str(build), "--lo-level", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err.strip()
    assert error.count("\n") == 0
    assert str(build / "chain" / "typical" / "post.log") in error
    assert not (tmp_path / "doc").exists()


def test_missing_lo_level_run_names_it(tmp_path, capsys):
    print("drawing with the +10 dBm LO run left out")
    build, lo_level = build_tree(tmp_path)
    run_log = datasheet.lo_level_folder(lo_level, 10.0) / "run.log"
    run_log.unlink()
    assert datasheet.main(["--build", str(build), "--lo-level", str(lo_level), "--out", str(tmp_path / "doc")]) == 1
    assert str(run_log) in capsys.readouterr().err


def test_missing_figure_names_it(tmp_path):
    print("reading a post log that lacks irr_40_db")
    path = garble(CASES / "post.log", tmp_path / "post.log", "irr_40_db = 70.75\n", "")
    with pytest.raises(datasheet.DatasheetError, match="lacks irr_40_db"):
        datasheet.read_figures(path, datasheet.IRR_FIGURES)


@pytest.mark.parametrize("case, old, new, reader", [
    ("post.log", "irr_36_db = 52.5", "irr_36_db = 52.5.1", "chain"),
    ("post.log", "gain_32_db = -11.5", "gain_32_db -11.5", "chain"),
    ("post.log", "chain_post: worst", "worst", "chain"),
    ("post.log", "gain_min_db = -13", "gain_min_db = -l3", "chain"),
    ("command.log", "model_irr_min_db = 55.25", "model_irr_min_db = 55.25 dB", "model"),
    ("run.log", "conduction_pct = 25.5", "conduction_pct = 2S.5", "conduction"),
    ("spread.dat", "0.900 64.25", "0.900 64.25 1", "spread"),
    ("spread.dat", "1.000 66.0", "1.000 66,0", "spread"),
    ("spread.dat", "r_scale band_min_db", "band_min_db r_scale", "spread"),
    ("compression.log", "gain -12.900 dB", "gain -12.9OO dB", "compression"),
    ("compression.log", "step 2: -30.00 dBm", "step 2 -30.00 dBm", "compression"),
    ("compression.log", "ip1db_dbm = -16.667", "ip1db_dbm = ", "compression"),
])
def test_garbled_line_fails(tmp_path, case, old, new, reader):
    print(f"reading {case} with {old!r} turned into {new!r}")
    path = garble(CASES / case, tmp_path / case, old, new)
    read = {
        "chain": lambda: datasheet.read_figures(path, datasheet.IRR_FIGURES + datasheet.GAIN_FIGURES),
        "model": lambda: datasheet.read_figures(path, ("model_irr_min_db",)),
        "conduction": lambda: datasheet.read_figures(path, ("conduction_pct",), every_line=False),
        "spread": lambda: datasheet.read_spread(path),
        "compression": lambda: datasheet.read_compression(path),
    }[reader]
    with pytest.raises(datasheet.DatasheetError, match=re.escape(str(path))):
        read()


@pytest.mark.parametrize("case, old, new, says", [
    ("spread.dat", "1.100 63.5\n", "", "even rising grid"),
    ("spread.dat", "1.200 58.75\n", "", "runs from"),
    ("spread.dat", "0.800 60.5\n0.900 64.25", "60.5 0.800\n64.25 0.900", "even rising grid"),
    ("compression.log", "compression_post: step 3: -20.00 dBm, gain -12.900 dB, drop 0.500 dB\n", "", "out of order"),
    ("compression.log", "gain -14.400 dB, drop 2.000 dB", "gain -2.000 dB, drop 14.400 dB", "step 4 gives a drop"),
    ("post.log", "irr_min_db = 52.5", "irr_36_db = 52.5", "given twice"),
])
def test_lost_or_swapped_values_fail(tmp_path, case, old, new, says):
    print(f"reading {case} with {old.strip()!r} turned into {new.strip()!r}")
    path = garble(CASES / case, tmp_path / case, old, new)
    read = {
        "spread.dat": datasheet.read_spread,
        "compression.log": datasheet.read_compression,
        "post.log": lambda path: datasheet.read_figures(path, datasheet.IRR_FIGURES),
    }[case]
    with pytest.raises(datasheet.DatasheetError, match=says):
        read(path)


def test_draws_every_curve(tmp_path, capsys):
    print("drawing all six curves from the case files")
    build, lo_level = build_tree(tmp_path)
    out = tmp_path / "doc"
    assert datasheet.main(["--build", str(build), "--lo-level", str(lo_level), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert printed.count("reading ") == 4 + 1 + 3 + 2 * 4
    for name, _ in datasheet.PLOTS:
        path = out / name
        assert f"wrote {path}" in printed
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < PNG_LIMIT_BYTES
