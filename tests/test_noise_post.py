# Noise post script

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_scripts import load_post
from tone_records import write_record

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_post.py"
CASES = Path(__file__).parent / "cases"

WANTED_HZ = 36.125e6
INJECT_HZ = 33 * 36.125e6 / 36
WINDOW_S = 36 / 36.125e6
STEP_S = WINDOW_S / 36864
EMF_V = 8.94427e-3
BOLTZMANN = 1.380649e-23

# A chain of gain 0.25 over the EMF, a port of 800 - j600 ohm and port gain 0.5
GAIN = 0.25
PORT_Z = 800 - 600j
PORT_GAIN = 0.5
CURRENT_A = 5e-6
IF_NOISE = {300: 2.0e-9, 1000: 2.0e-9, 3000: 2.0e-9}


noise_post = load_post("noise_post")


def tone(time, phasor, frequency):
    return np.real(phasor * np.exp(2j * np.pi * frequency * time))


def write_run(run_dir, gain=GAIN, port_z=PORT_Z, port_gain=PORT_GAIN, if_noise=IF_NOISE, tone_line=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    count = round((0.35e-6 + WINDOW_S) / STEP_S) + 1
    time = np.arange(count) * STEP_S
    current = tone(time, -1j * CURRENT_A, INJECT_HZ)
    port = tone(time, port_z * -1j * CURRENT_A, INJECT_HZ) + tone(time, 0.2 * EMF_V, WANTED_HZ)
    out = tone(time, port_gain * port_z * -1j * CURRENT_A, INJECT_HZ) + tone(time, gain * EMF_V * 1j, WANTED_HZ)
    write_record(run_dir / "noise_out.dat", time, out, names=("time", "vout"))
    write_record(run_dir / "noise_port.dat", time, port, names=("time", "vport"))
    write_record(run_dir / "noise_inject.dat", time, current, names=("time", "iport"))
    lines = ["Circuit: noise", tone_line or f"noise_tone 36.125e6 3.31146E+07 9.9654E-07 {EMF_V}"]
    lines += [f"noise_if {ohm} {value:.5E}" for ohm, value in if_noise.items()]
    (run_dir / "run.log").write_text("\n".join(lines) + "\n")
    return run_dir


def expected(temp_c=25.0, gain=GAIN, port_z=PORT_Z, port_gain=PORT_GAIN, if_noise=2.0e-9):
    source = 4 * BOLTZMANN * 290 * 100 * gain**2
    front_end = 4 * 4 * BOLTZMANN * (temp_c + 273.15) * port_z.real * port_gain**2
    return {
        "nf_db": 10 * math.log10((front_end + if_noise**2) / source),
        "front_end_term_db": 10 * math.log10(front_end / source),
        "if_section_term_db": 10 * math.log10(if_noise**2 / source),
        "gain_db": 20 * math.log10(gain),
        "port_re_z_ohm": port_z.real,
        "port_im_z_ohm": port_z.imag,
    }


def test_known_chain_reads_its_noise_figure(tmp_path):
    figures = dict(noise_post.noise_figures(write_run(tmp_path), 25.0))
    for name, value in expected().items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_half_gain_reads_6_db_more_noise_figure(tmp_path):
    base = dict(noise_post.noise_figures(write_run(tmp_path / "a"), 25.0))
    half = dict(noise_post.noise_figures(write_run(tmp_path / "b", gain=GAIN / 2), 25.0))
    assert half["nf_db"] - base["nf_db"] == pytest.approx(6.0206, abs=0.01)
    assert half["gain_db"] - base["gain_db"] == pytest.approx(-6.0206, abs=0.01)


def test_port_resistance_sign_and_size(tmp_path):
    # Twice the port resistance doubles the front-end term; a negative one fails.
    base = dict(noise_post.noise_figures(write_run(tmp_path / "a"), 25.0))
    double = dict(noise_post.noise_figures(write_run(tmp_path / "b", port_z=1600 - 600j), 25.0))
    assert double["front_end_term_db"] - base["front_end_term_db"] == pytest.approx(3.0103, abs=0.01)
    with pytest.raises(noise_post.NoisePostError, match="no positive real part"):
        noise_post.noise_figures(write_run(tmp_path / "c", port_z=-800 - 600j), 25.0)


@pytest.mark.parametrize("order", [0, 1])
def test_if_noise_interpolates_between_unequal_points(tmp_path, order):
    values = [1.0e-9, 4.0e-9]
    if order:
        values.reverse()
    feed = {300.0: 2.0e-9, 1000.0: values[0], 3000.0: values[1]}
    at_point = noise_post.if_noise_at(feed, 1000.0)
    assert at_point == pytest.approx(values[0] ** 2, rel=1e-9)
    between = noise_post.if_noise_at(feed, math.sqrt(1000.0 * 3000.0))
    assert between == pytest.approx(values[0] * values[1], rel=1e-9)


def test_port_resistance_outside_sweep_fails(tmp_path):
    with pytest.raises(noise_post.NoisePostError, match="outside the swept"):
        noise_post.noise_figures(write_run(tmp_path, port_z=5000 - 600j), 25.0)


def test_missing_record_fails(tmp_path):
    run_dir = write_run(tmp_path)
    (run_dir / "noise_port.dat").unlink()
    with pytest.raises(noise_post.SpectrumError, match="no such record"):
        noise_post.noise_figures(run_dir, 25.0)


def test_garbled_record_fails(tmp_path):
    run_dir = write_run(tmp_path)
    shutil.copy(CASES / "garbled_record.dat", run_dir / "noise_out.dat")
    with pytest.raises(noise_post.SpectrumError, match="garbled"):
        noise_post.noise_figures(run_dir, 25.0)


@pytest.mark.parametrize("line", [
    "noise_tone 36.125e6 3.31146E+07 9.9654E-07",
    "noise_tone 36.125e6 3.31146E+07 9.9654E-07 x",
    "noise_tone 32.125e6 3.31146E+07 9.9654E-07 0.00894427",
    "noise_tone 36.125e6 3.31146E+07 9.9654E-07 -0.00894427",
])
def test_garbled_or_wrong_tone_line_fails(tmp_path, line):
    with pytest.raises(noise_post.NoisePostError):
        noise_post.noise_figures(write_run(tmp_path, tone_line=line), 25.0)


def test_missing_if_noise_line_fails(tmp_path):
    with pytest.raises(noise_post.NoisePostError, match="noise_if lines"):
        noise_post.noise_figures(write_run(tmp_path, if_noise={300: 2e-9, 1000: 2e-9}), 25.0)


def test_script_prints_figures_and_says_estimate(tmp_path):
    run_dir = write_run(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_TEMP="25")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert "estimate from .noise" in result.stdout
    assert f"nf_db = {expected()['nf_db']:.3f}" in result.stdout


def test_script_without_temperature_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(write_run(tmp_path)))
    environment.pop("SIGNOFF_TEMP", None)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
