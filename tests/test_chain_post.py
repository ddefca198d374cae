# Chain post script

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_scripts import load_post
from tone_records import tone_record, write_record

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "chain_post.py"
EMF_V = 8.944e-3
TOLERANCE_DB = 0.05

# Gains in dB at each IF point, with the worst rejection in the middle
WANTED_DB = {32.125: -11.2, 36.125: -12.4, 40.125: -13.9}
IMAGE_DB = {32.125: -63.5, 36.125: -58.9, 40.125: -66.0}
PLAN = {1: ((32.125, 40.125), (36.125,)), 2: ((36.125,), (32.125, 40.125))}
PHASES = {32.125: 0.3, 36.125: 1.7, 40.125: 2.9}
EXPECTED = {
    "irr_32_db": 52.3, "irr_36_db": 46.5, "irr_40_db": 52.1, "irr_min_db": 46.5,
    "gain_32_db": -11.2, "gain_36_db": -12.4, "gain_40_db": -13.9, "gain_min_db": -13.9,
    "irr_min_late_db": 46.5, "irr_late_change_db": 0.0,
}


chain_post = load_post("chain_post")


def tone_line(run, emf="8.944e-03"):
    wanted, image = PLAN[run]
    return f"chain_tone {run} {' '.join(map(str, wanted + image))} {emf}"


def run_tones(run, image_db=IMAGE_DB):
    wanted, image = PLAN[run]
    return ([(EMF_V * 10 ** (WANTED_DB[f] / 20), f * 1e6, PHASES[f] * run) for f in wanted]
            + [(EMF_V * 10 ** (image_db[f] / 20), f * 1e6, PHASES[f] + run) for f in image])


def write_log(run_dir, tone_lines):
    lines = ["", "Note: No compatibility mode selected!", "", "Circuit: chain: paired two-tone image rejection",
             "conduction_pct = 41.3", "power_mw = 6.12"]
    for line in tone_lines:
        lines += ["", "No. of Data Rows : 112535", line]
    (run_dir / "run.log").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def template(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("chain_run")
    for run in PLAN:
        write_record(run_dir / f"chain_{run}.dat", *tone_record(run_tones(run), offset_v=3e-3))
    write_log(run_dir, [tone_line(run) for run in PLAN])
    return run_dir


@pytest.fixture
def run_dir(template, tmp_path):
    return Path(shutil.copytree(template, tmp_path / "run"))


def run_script(run_dir):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if run_dir is not None:
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


# End to end

def test_script_prints_expected_figures(run_dir):
    result = run_script(run_dir)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(EXPECTED)
    for line in lines:
        name, number = line.split(" = ")
        assert len(number.split(".")[1]) == 3
        assert float(number) == pytest.approx(EXPECTED[name], abs=TOLERANCE_DB), name


def test_image_only_early_in_the_window_shows_as_late_change(run_dir):
    # Add a second image tone in run 1 that stops at the window's half
    time, value = tone_record(run_tones(1), offset_v=3e-3)
    half = time[-1] - chain_post.WINDOW_S / 2
    early = (time >= time[-1] - chain_post.WINDOW_S) & (time < half)
    value[early] += EMF_V * 10 ** (IMAGE_DB[36.125] / 20) * np.cos(2 * np.pi * 36.125e6 * time[early] + 1.7)
    write_record(run_dir / "chain_1.dat", time, value)
    figures = dict(chain_post.chain_figures(run_dir))
    print(f"whole {figures['irr_36_db']:.2f} dB, second half {figures['irr_min_late_db']:.2f} dB")
    assert figures["irr_min_late_db"] == pytest.approx(EXPECTED["irr_36_db"], abs=TOLERANCE_DB)
    assert figures["irr_36_db"] < EXPECTED["irr_36_db"] - 1
    assert figures["irr_late_change_db"] == pytest.approx(figures["irr_min_late_db"] - figures["irr_min_db"])
    assert figures["irr_late_change_db"] > 1


def test_script_fails_on_missing_record(run_dir):
    (run_dir / "chain_2.dat").unlink()
    result = run_script(run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "chain_2.dat: no such record" in result.stderr


def test_script_fails_on_missing_tone_line(run_dir):
    write_log(run_dir, [tone_line(1)])
    result = run_script(run_dir)
    assert result.returncode != 0
    assert "no chain_tone line for run 2" in result.stderr


def test_records_that_keep_first_tones_read_no_rejection(run_dir):
    # Every IF point is driven in both runs, so a second record with the first run's tones
    # swaps wanted and image there and leaves no rejection for a row to pass.
    shutil.copyfile(run_dir / "chain_1.dat", run_dir / "chain_2.dat")
    figures = dict(chain_post.chain_figures(run_dir))
    print({name: round(value, 2) for name, value in figures.items()})
    for label in ("32", "36", "40"):
        assert figures[f"irr_{label}_db"] == pytest.approx(0.0, abs=TOLERANCE_DB)


def test_script_fails_on_a_tone_at_the_quiet_point(run_dir):
    time, value = tone_record(run_tones(2) + [(EMF_V * 10 ** (-30 / 20), chain_post.QUIET_MHZ * 1e6, 0.0)],
                              offset_v=3e-3)
    write_record(run_dir / "chain_2.dat", time, value)
    result = run_script(run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not follow the tone plan" in result.stderr


def test_script_fails_without_run_folder():
    result = run_script(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# Tone lines

def test_image_above_wanted_turns_rejection_negative(run_dir):
    figures = dict(chain_post.chain_figures(run_dir))
    assert figures["irr_min_db"] == pytest.approx(figures["irr_36_db"])
    assert figures["gain_min_db"] == pytest.approx(figures["gain_40_db"])

    # Raise the image at 32.125 MHz above its wanted gain
    time, value = tone_record(run_tones(2, image_db={**IMAGE_DB, 32.125: -5.0}))
    write_record(run_dir / "chain_2.dat", time, value)
    raised = dict(chain_post.chain_figures(run_dir))
    assert raised["irr_32_db"] == pytest.approx(WANTED_DB[32.125] + 5.0, abs=TOLERANCE_DB)
    assert raised["irr_min_db"] == pytest.approx(raised["irr_32_db"])
    assert raised["irr_36_db"] == pytest.approx(EXPECTED["irr_36_db"], abs=TOLERANCE_DB)
    assert raised["gain_min_db"] == pytest.approx(figures["gain_min_db"], abs=TOLERANCE_DB)


@pytest.mark.parametrize("lines, message", [
    ([tone_line(1), tone_line(2), tone_line(2)], "more than once"),
    ([tone_line(1), tone_line(2), "chain_tone 3 32.125 40.125 36.125 8.944e-03"], "not in the tone plan"),
    ([tone_line(1), "chain_tone 2 32.125 36.125 40.125 8.944e-03"], "the plan has 36.125 32.125 40.125"),
    ([tone_line(1), "chain_tone 2 36.625 32.125 40.125 8.944e-03"], "the plan has"),
    ([tone_line(1), "chain_tone 2 36.125 32.125 40.125 "], "garbled line"),
    ([tone_line(1), "chain_tone 2 36.125 40.125 8.944e-03"], "garbled line"),
    ([tone_line(1), tone_line(2, emf="x")], "garbled line"),
    ([tone_line(1), tone_line(2, emf="0")], "source EMF"),
    ([], "no chain_tone line for run 1, 2"),
])
def test_bad_tone_lines_fail(run_dir, lines, message):
    write_log(run_dir, lines)
    with pytest.raises(chain_post.ChainPostError, match=message):
        chain_post.read_tone_lines(run_dir / "run.log")


def test_tone_lines_read_in_any_order(run_dir):
    write_log(run_dir, [tone_line(2, emf="4.472e-03"), tone_line(1)])
    tones = chain_post.read_tone_lines(run_dir / "run.log")
    assert tones == {1: ((32.125, 40.125), (36.125,), 8.944e-3), 2: ((36.125,), (32.125, 40.125), 4.472e-3)}


def test_missing_log_fails(run_dir):
    (run_dir / "run.log").unlink()
    with pytest.raises(chain_post.ChainPostError, match="cannot read"):
        chain_post.read_tone_lines(run_dir / "run.log")
