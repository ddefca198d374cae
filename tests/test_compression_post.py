# Compression post script

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bench_scripts import load_post
from tone_records import tone_record, write_record

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "compression_post.py"
TONE_HZ = 36.125e6
LO_HZ = 1183.875e6
RECORD_S = 1.3e-6
SMALL_GAIN_DB = -12.4
TOLERANCE_DB = 0.05

# Gain drops in dB at each level, with the known compression point
LEVELS_DBM = [-40, -30, -24, -20, -16, -12, -8, -4]
COMPRESSING = {"levels": LEVELS_DBM[:7], "drops": [0, 0.0, 0.02, 0.05, 0.15, 0.5, 1.5], "ip1db_dbm": -10.0}
LINEAR = {"levels": LEVELS_DBM, "drops": [0, 0.0, 0.01, 0.03, 0.08, 0.2, 0.45, 0.8], "ip1db_dbm": -4.0}
# Measuring from the peak gain instead of the first would give -9.333 dBm.
EXPANDING = {"levels": LEVELS_DBM, "drops": [0, -0.05, -0.2, -0.4, -0.7, -0.3, 0.6, 1.8], "ip1db_dbm": -20 / 3}


compression_post = load_post("compression_post")


def emf_of(level_dbm):
    return math.sqrt(0.8 * 10 ** (level_dbm / 10))


def step_line(step, level_dbm, emf=None):
    emf = f"{emf_of(level_dbm):.6g}" if emf is None else emf
    return f"compression_step {step} {level_dbm} {emf}"


def step_lines(levels):
    return [step_line(step, level) for step, level in enumerate(levels, start=1)]


def write_log(run_dir, lines):
    text = ["", "Note: No compatibility mode selected!", "", "Circuit: compression: input 1 dB compression point"]
    for line in lines:
        text += ["", "No. of Data Rows : 65001", line]
    (run_dir / "run.log").write_text("\n".join(text) + "\n")


def write_step_record(path, level_dbm, drop_db, step, scale=1.0):
    wanted_v = scale * emf_of(level_dbm) * 10 ** ((SMALL_GAIN_DB - drop_db) / 20)
    tones = [(wanted_v, TONE_HZ, 0.4 * step), (wanted_v * 1e-2, 3 * TONE_HZ, 1.1), (1e-3, LO_HZ, 0.2)]
    write_record(path, *tone_record(tones, duration=RECORD_S, offset_v=2e-3))


def build_run(run_dir, case):
    for step, (level, drop) in enumerate(zip(case["levels"], case["drops"]), start=1):
        write_step_record(run_dir / f"compression_{step}.dat", level, drop, step)
    write_log(run_dir, step_lines(case["levels"]))
    return run_dir


@pytest.fixture(scope="module")
def compressing_template(tmp_path_factory):
    return build_run(tmp_path_factory.mktemp("compressing"), COMPRESSING)


@pytest.fixture
def run_dir(compressing_template, tmp_path):
    return Path(shutil.copytree(compressing_template, tmp_path / "run"))


def run_script(run_dir):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if run_dir is not None:
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figure_of(result):
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    name, number = result.stdout.strip().split(" = ")
    assert name == "ip1db_dbm"
    assert len(number.split(".")[1]) == 3
    return float(number)


# End to end

def test_script_interpolates_compression_point(run_dir):
    result = run_script(run_dir)
    assert figure_of(result) == pytest.approx(COMPRESSING["ip1db_dbm"], abs=TOLERANCE_DB)
    assert len(result.stdout.splitlines()) == 1
    assert "step 7: -8.00 dBm" in result.stderr
    assert "lower bound" not in result.stderr


def test_script_gives_highest_level_without_compression(tmp_path):
    result = run_script(build_run(tmp_path, LINEAR))
    assert figure_of(result) == pytest.approx(LINEAR["ip1db_dbm"], abs=1e-9)
    assert "lower bound" in result.stderr


def test_expansion_then_compression_finds_first_crossing(tmp_path):
    run = build_run(tmp_path, EXPANDING)
    assert compression_post.compression_figure(run) == pytest.approx(EXPANDING["ip1db_dbm"], abs=TOLERANCE_DB)


def test_script_fails_on_missing_record(run_dir):
    (run_dir / "compression_4.dat").unlink()
    result = run_script(run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "compression_4.dat: no such record" in result.stderr


def test_script_fails_on_garbled_record(run_dir):
    with open(run_dir / "compression_3.dat", "a") as record:
        record.write(" 1.3e-06 nan\n")
    result = run_script(run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "compression_3.dat" in result.stderr


def test_script_fails_on_short_record(run_dir):
    write_record(run_dir / "compression_2.dat", *tone_record([(1e-3, TONE_HZ, 0.0)], duration=0.8e-6))
    result = run_script(run_dir)
    assert result.returncode != 0
    assert "shorter than" in result.stderr


@pytest.mark.parametrize("lines, message", [
    (step_lines(COMPRESSING["levels"][:3]) + ["compression_step 4 -20"] + step_lines(COMPRESSING["levels"])[4:],
     "garbled line"),
    (step_lines(COMPRESSING["levels"][:3]) + step_lines(COMPRESSING["levels"])[4:], "no compression_step line for step 4"),
    (step_lines(COMPRESSING["levels"][:1]), "1 step, at least 2"),
])
def test_script_fails_on_bad_step_lines(run_dir, lines, message):
    write_log(run_dir, lines)
    result = run_script(run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_script_fails_without_run_folder():
    result = run_script(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# Amplitude read as half

def test_half_amplitude_at_one_step_moves_the_point(run_dir):
    write_step_record(run_dir / "compression_6.dat", -12, 0.5, 6, scale=0.5)
    halved = compression_post.compression_figure(run_dir)
    expected = -16 + (1 - 0.15) / (0.5 + 20 * math.log10(2) - 0.15) * 4
    assert halved == pytest.approx(expected, abs=TOLERANCE_DB)
    assert abs(halved - COMPRESSING["ip1db_dbm"]) > 4


def test_half_amplitude_at_first_step_hides_compression(run_dir):
    write_step_record(run_dir / "compression_1.dat", -40, 0.0, 1, scale=0.5)
    assert compression_post.compression_figure(run_dir) == pytest.approx(-8.0, abs=1e-9)


def test_half_amplitude_at_every_step_keeps_the_point(run_dir):
    for step, (level, drop) in enumerate(zip(COMPRESSING["levels"], COMPRESSING["drops"]), start=1):
        write_step_record(run_dir / f"compression_{step}.dat", level, drop, step, scale=0.5)
    assert compression_post.compression_figure(run_dir) == pytest.approx(
        COMPRESSING["ip1db_dbm"], abs=TOLERANCE_DB)


# Interpolation

@pytest.mark.parametrize("drops, expected, reached", [
    ([0, 0.5, 1.5], -10.0, True),
    ([0, 1.0, 3.0], -12.0, True),
    ([0, 0.0, 0.8], -8.0, False),
    ([0, -0.6, 1.4], -8.8, True),
    ([0, 1.2, 0.4], -16 + 4 / 1.2, True),
    ([0, 0.4, 1.2], -9.0, True),
    ([0, -1.5, -3.0], -8.0, False),
])
def test_compression_point_takes_first_crossing(drops, expected, reached):
    assert compression_post.compression_point([-16, -12, -8], drops) == (pytest.approx(expected), reached)


def test_compression_point_needs_two_levels():
    with pytest.raises(compression_post.CompressionPostError, match="at least 2"):
        compression_post.compression_point([-40], [0])


# Step lines

def test_step_lines_read_in_any_order(tmp_path):
    lines = step_lines([-40, -30, -24])
    write_log(tmp_path, [lines[2], lines[0], lines[1]])
    steps = compression_post.read_step_lines(tmp_path / "run.log")
    assert sorted(steps) == [1, 2, 3]
    assert steps[2] == (-30, pytest.approx(emf_of(-30), rel=1e-5))
    assert steps[1][1] == pytest.approx(8.944e-3, rel=1e-4)


@pytest.mark.parametrize("lines, message", [
    (step_lines([-40, -30]) + [step_line(2, -30)], "more than once"),
    (step_lines([-40, -30, -24])[:2] + [step_line(4, -20)], "no compression_step line for step 3"),
    ([step_line(0, -40)] + step_lines([-40, -30]), "not a step number"),
    ([step_line(1, -40), "compression_step 2 -30 x"], "garbled line"),
    ([step_line(1, -40), "compression_step 2.0 -30 2.828e-02"], "garbled line"),
    ([step_line(1, -40), step_line(2, -30) + " 1"], "garbled line"),
    ([step_line(1, -40), step_line(2, -30, emf="0")], "source EMF 0.0 V"),
    ([step_line(1, -40), step_line(2, -30, emf=f"{2 * emf_of(-30):.6g}")], "gives 0.0282843 V"),
    ([step_line(1, -40), step_line(2, -30, emf=f"{emf_of(-30) / 2:.6g}")], "gives 0.0282843 V"),
    (step_lines([-30, -40]), "step 1 at -30.0 dBm is not the lowest level"),
    (step_lines([-40, -24, -30]), "step 3 at -30.0 dBm does not rise"),
    (step_lines([-40, -30, -30]), "step 3 at -30.0 dBm does not rise"),
    (step_lines([-40]), "at least 2"),
    ([], "no compression_step line"),
])
def test_bad_step_lines_fail(tmp_path, lines, message):
    write_log(tmp_path, lines)
    with pytest.raises(compression_post.CompressionPostError, match=message):
        compression_post.read_step_lines(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(compression_post.CompressionPostError, match="cannot read"):
        compression_post.read_step_lines(tmp_path / "run.log")
