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


def channel_rows():
    """A model channel table with a known answer: codes fall from 31 to 0 over the band."""
    rows = []
    for index, centre in enumerate(datasheet.CHANNEL_CENTRES_MHZ):
        code = 31 - (31 * index) // 48
        rows.append(f"{centre:.3f} {code} {70 + 0.25 * index:.4f} {55 - 0.125 * index:.4f} {-11 - 0.05 * index:.4f}")
    return rows


def write_channel_table(path, rows=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([" ".join(datasheet.CHANNEL_COLUMNS), *(channel_rows() if rows is None else rows)]) + "\n")
    return path


def build_channels(root):
    channels, model_channels = root / "channels" / "spec", root / "model_channels" / "spec"
    for centre in datasheet.CHANNEL_CENTRES_MHZ:
        folder = datasheet.channel_folder(channels, centre)
        folder.mkdir(parents=True)
        shutil.copy(CASES / "post.log", folder / "post.log")
    write_channel_table(datasheet.model_channel_table(model_channels))
    return channels, model_channels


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
    for corner in datasheet.CORNERS:
        for level in datasheet.CONDUCTION_LEVELS_DBM:
            folder = datasheet.lo_level_folder(lo_level, "lo_conduction", corner, level)
            folder.mkdir(parents=True)
            shutil.copy(CASES / "lo_conduction.log", folder / "run.log")
    for corner in datasheet.CHAIN_LEVEL_CORNERS:
        for level in datasheet.CHAIN_LEVELS_DBM:
            folder = datasheet.lo_level_folder(lo_level, "chain", corner, level)
            folder.mkdir(parents=True)
            shutil.copy(CASES / "post.log", folder / "post.log")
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


def test_lo_conduction_log_known_answer():
    print("reading the i and q conduction from an lo_conduction log")
    assert datasheet.read_figures(CASES / "lo_conduction.log", ("conduction_i_pct", "conduction_q_pct"),
                                  every_line=False) == {"conduction_i_pct": 24.75, "conduction_q_pct": 25.25}


def sweep(conduction, chain):
    """Sweep data with conduction(corner, level) and chain(corner, level) as (i, q) and (irr, gain)."""
    return {"lo_conduction": {corner: {level: conduction(corner, level) for level in datasheet.CONDUCTION_LEVELS_DBM}
                              for corner in datasheet.CORNERS},
            "lo_chain": {corner: {level: chain(corner, level) for level in datasheet.CHAIN_LEVELS_DBM}
                         for corner in datasheet.CHAIN_LEVEL_CORNERS}}


def test_lowest_lo_level_known_answers():
    print("finding the lowest LO level from sweeps with known answers")
    good_chain = lambda corner, level: (60.0, -13.0)  # noqa: E731
    rising = lambda corner, level: (min(20.0 + level, 24.0), min(20.5 + level, 25.0))  # noqa: E731
    assert datasheet.lowest_lo_level(sweep(rising, good_chain)) == 2.0
    late_hot = lambda corner, level: (21.5, 22.5) if corner == "slow_hot" and level < 5 else (24.0, 25.0)  # noqa: E731
    assert datasheet.lowest_lo_level(sweep(late_hot, good_chain)) == 5.0
    weak_gain = lambda corner, level: (60.0, -16.5 if level <= 4 else -13.0)  # noqa: E731
    assert datasheet.lowest_lo_level(sweep(late_hot, weak_gain)) == 5.0
    assert datasheet.lowest_lo_level(sweep(lambda corner, level: (24.0, 25.0), weak_gain)) == 5.0
    low_rejection = lambda corner, level: (47.0 if corner == "typical" and level == 6 else 60.0, -13.0)  # noqa: E731
    assert datasheet.lowest_lo_level(sweep(lambda corner, level: (24.0, 25.0), low_rejection)) == 8.0
    wide = lambda corner, level: (24.0, 28.5) if level == 10 else (24.0, 25.0)  # noqa: E731
    assert datasheet.lowest_lo_level(sweep(wide, good_chain)) is None


def test_missing_lo_level_run_names_it(tmp_path, capsys):
    print("drawing with the slow_hot +10 dBm LO run left out")
    build, lo_level = build_tree(tmp_path)
    run_log = datasheet.lo_level_folder(lo_level, "lo_conduction", "slow_hot", 10.0) / "run.log"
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


def test_channel_table_known_answer(tmp_path):
    print("reading a model channel table of 49 channels")
    table = datasheet.read_channel_table(write_channel_table(tmp_path / "channels.dat"))
    assert len(table) == 49
    assert table[474.0] == (31, 70.0, 55.0, -11.0)
    assert table[858.0] == (0, 82.0, 49.0, pytest.approx(-13.4))
    assert table[666.0] == (16, 76.0, 52.0, pytest.approx(-12.2))


@pytest.mark.parametrize("change, says", [
    (lambda rows: rows[:10] + rows[11:], "missing at 554"),
    (lambda rows: rows + [rows[3]], "given twice"),
    (lambda rows: [rows[0].replace("474.000", "475.000")] + rows[1:], "not channel centres at 475"),
    (lambda rows: [rows[0].replace(" 31 ", " 32 ")] + rows[1:], "not a 5-bit code"),
    (lambda rows: [rows[0].replace(" 31 ", " 3.5 ")] + rows[1:], "not a 5-bit code"),
    (lambda rows: [rows[0] + " 1"] + rows[1:], "cannot parse"),
    (lambda rows: [rows[0].replace("70.0000", "7O.0000")] + rows[1:], "cannot parse"),
    (lambda rows: [rows[0].replace("70.0000", "nan")] + rows[1:], "not finite"),
])
def test_bad_channel_table_fails(tmp_path, change, says):
    print(f"reading a channel table that should fail with {says!r}")
    path = write_channel_table(tmp_path / "channels.dat", change(channel_rows()))
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.read_channel_table(path)


def test_channel_table_without_header_fails(tmp_path):
    path = tmp_path / "channels.dat"
    path.write_text("\n".join(channel_rows()) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks the header"):
        datasheet.read_channel_table(path)


def test_missing_channel_run_names_it(tmp_path, capsys):
    print("drawing with the chain run of channel 45 left out")
    build, lo_level = build_tree(tmp_path)
    channels, model_channels = build_channels(tmp_path)
    post = datasheet.channel_folder(channels, 666.0) / "post.log"
    post.unlink()
    assert datasheet.main(["--build", str(build), "--lo-level", str(lo_level), "--channels", str(channels),
                           "--model-channels", str(model_channels), "--out", str(tmp_path / "doc")]) == 1
    assert str(post) in capsys.readouterr().err


def test_draws_every_curve(tmp_path, capsys):
    print("drawing all nine curves from the case files")
    build, lo_level = build_tree(tmp_path)
    channels, model_channels = build_channels(tmp_path)
    out = tmp_path / "doc"
    assert datasheet.main(["--build", str(build), "--lo-level", str(lo_level), "--channels", str(channels),
                           "--model-channels", str(model_channels), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    sweep_runs = len(datasheet.CORNERS) * len(datasheet.CONDUCTION_LEVELS_DBM) + \
        len(datasheet.CHAIN_LEVEL_CORNERS) * len(datasheet.CHAIN_LEVELS_DBM)
    assert printed.count("reading ") == 4 + 1 + sweep_runs + 2 * 4 + 49 + 1
    assert "lowest LO level of the sweep at which every row holds: 0.0 dBm" in printed
    for name, _ in datasheet.PLOTS:
        path = out / name
        assert f"wrote {path}" in printed
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < PNG_LIMIT_BYTES


def test_without_channels_draws_the_rest(tmp_path, capsys):
    print("drawing without the channel sweeps")
    build, lo_level = build_tree(tmp_path)
    out = tmp_path / "doc"
    assert datasheet.main(["--build", str(build), "--lo-level", str(lo_level), "--out", str(out),
                           "--without-channels"]) == 0
    printed = capsys.readouterr().out
    for name, _ in datasheet.PLOTS:
        assert (out / name).exists() == (name not in datasheet.CHANNEL_PLOTS), name
    assert "channel sweeps left out" in printed
