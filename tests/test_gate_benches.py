# Gate bias benches: loop margins, start-up and settling

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from bench_scripts import load_post
from test_if_benches import control, expected_margin, simulate

ROOT = Path(__file__).resolve().parents[1]
settling_post = load_post("settling_post")


# gate_loops: two two-pole loops and two output impedances of known value

def two_loops(vblo, vf, vblo_ohm=40.0, vf_ohm=90.0, vblo_sign=-1):
    """vblo and vf loops, each (gain, pole1, pole2), broken where the bench breaks them."""
    lines = ["two loops"]
    for tag, drive, gate, (gain, pole1, pole2), sign in (
            ("a", "drive_a", "gate_a", vblo, vblo_sign), ("b", "vfd_b", "vfg_b", vf, -1)):
        lines += [f"vinject_{tag} {gate} 0 dc 0 ac 1",
                  f"e1_{tag} x1_{tag} 0 {gate} 0 {sign * gain}",
                  f"r1_{tag} x1_{tag} x2_{tag} 1k",
                  f"c1_{tag} x2_{tag} 0 {1 / (2 * math.pi * pole1 * 1e3)}",
                  f"e2_{tag} x3_{tag} 0 x2_{tag} 0 1",
                  f"r2_{tag} x3_{tag} {drive} 1k",
                  f"c2_{tag} {drive} 0 {1 / (2 * math.pi * pole2 * 1e3)}"]
    # each closed output: its DC level behind its known impedance, with the bench's 1 A
    lines += ["vblo_a vblo_a 0 0.4002", "vblo_dc vblo_src 0 0.4", f"rblo vblo_src vblo_c {vblo_ohm}",
              "iblo 0 vblo_c dc 0 ac 1", "vf_b vf_b 0 0.3799", "vf_dc vf_src 0 0.38", f"rvf vf_src vf_d {vf_ohm}",
              "ivf 0 vf_d dc 0 ac 1"]
    return "\n".join(lines) + "\n" + control("gate_loops.sp") + ".end\n"


@pytest.mark.parametrize("vblo, vf", [((300, 1e5, 5e7), (30, 1e6, 3e8)), ((30, 1e6, 3e8), (300, 1e5, 5e7))])
def test_gate_loops_known_margins(tmp_path, vblo, vf):
    print(f"gate_loops: vblo loop {vblo}, vf loop {vf}")
    figures = simulate(tmp_path, two_loops(vblo, vf))
    for name, loop in (("vblo", vblo), ("vf", vf)):
        unity, margin = expected_margin(*loop)
        print(f"{name}: margin {figures[name + '_phase_margin_deg']:.2f} against {margin:.2f} deg")
        assert figures[f"{name}_loop_gain_db"] == pytest.approx(20 * math.log10(loop[0]), abs=0.05)
        assert figures[f"{name}_unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
        assert figures[f"{name}_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["vblo_zout_1mhz_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert figures["vf_zout_5mhz_ohm"] == pytest.approx(90.0, rel=1e-3)
    assert figures["vblo_op_shift_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["vf_op_shift_mv"] == pytest.approx(-0.1, abs=1e-6)


def test_gate_loops_positive_feedback_fails(tmp_path):
    figures = simulate(tmp_path, two_loops((300, 1e5, 5e7), (30, 1e6, 3e8), vblo_sign=1))
    assert figures["vblo_phase_margin_deg"] < 0
    assert figures["vf_phase_margin_deg"] > 60


def test_gate_loops_without_crossing_gives_no_margin(tmp_path):
    figures = simulate(tmp_path, two_loops((300, 1e5, 5e7), (0.5, 1e6, 3e8)))
    assert "vf_phase_margin_deg" not in figures
    assert figures["vblo_phase_margin_deg"] > 0


# bias_start: a stand-in cell whose outputs follow its supply

STAND_IN = """
.subckt lo_bias vdd vss vcm vblo vf sense_i_p sense_q_p sense_i_n sense_q_n
xcore vdd vss core
bvcm vcm vss v=0.25*v(vdd)
bvblo vblo vss v=0.35*v(vdd)
bvf vf vss v=0.3*v(vdd)
.ends lo_bias
.subckt core vdd vss
bnrs nrs vss v=0.06*v(vdd)
rnrs nrs vss 1meg
.ends core
"""


def start_deck(ramp_end):
    text = (ROOT / "benches" / "bias_start.sp").read_text()
    text = text.replace(".include cells/lo_bias.spice", ".param vdd=1.2\n" + STAND_IN)
    return text.replace("pwl(0 0 2u {vdd})", f"pwl(0 0 2u {ramp_end})")


@pytest.mark.parametrize("ramp_end", [1.2, 1.0])
def test_bias_start_reads_a_known_shortfall(tmp_path, ramp_end):
    print(f"bias_start: ramped supply ends at {ramp_end} V against 1.2 V")
    figures = simulate(tmp_path, start_deck(ramp_end))
    assert figures["ref_start_ratio"] == pytest.approx(ramp_end / 1.2, rel=1e-4)
    # vblo moves most, 0.35 V for each volt
    assert figures["start_error_mv"] == pytest.approx(1000 * 0.35 * (1.2 - ramp_end), abs=1e-3)


# settling_post: gates that settle exponentially with known time constants

LO_HZ = 0.5e9


def write_run(folder, tau_i, tau_q, step_i=0.2, step_q=0.2, end=1.5e-6, vcm_step=0.0, lines=None):
    time = np.arange(0, end, 20e-12)
    omega = 2 * math.pi * LO_HZ
    gate_i = 0.4 + step_i * np.exp(-time / tau_i) + 0.3 * np.sin(omega * time)
    gate_q = 0.4 + step_q * np.exp(-time / tau_q) - 0.3 * np.cos(omega * time)
    vblo = 0.4 + 0.1 * np.exp(-time / 30e-9)
    vcm = 0.27 + vcm_step * np.exp(-time / 20e-9)
    overdrive_i = gate_i - 0.612
    overdrive_q = gate_q - 0.612
    header = "time gate_i gate_q vblo vcm overdrive_i overdrive_q"
    data = np.column_stack([time, gate_i, gate_q, vblo, vcm, overdrive_i, overdrive_q])
    np.savetxt(folder / "settling.dat", data, header=header, comments="")
    (folder / "run.log").write_text("\n".join(lines if lines is not None else [f"settling_lo_hz {LO_HZ}"]) + "\n")


@pytest.mark.parametrize("tau_i, tau_q", [(40e-9, 60e-9), (60e-9, 40e-9)])
def test_settling_of_known_exponentials(tmp_path, tau_i, tau_q):
    print(f"settling_post: gates with time constants {tau_i * 1e9:.0f} and {tau_q * 1e9:.0f} ns")
    write_run(tmp_path, tau_i, tau_q)
    figures = settling_post.settling_figures(tmp_path)
    period_ns = 1e9 / LO_HZ
    for phase, tau in (("i", tau_i), ("q", tau_q)):
        # the period mean of an exponential is within 1 mV from the end of the period whose
        # start is tau ln(step / 1 mV) after the LO starts
        expected = 1e9 * tau * math.log(0.2 / 1e-3)
        assert figures[f"gate_{phase}_settle_ns"] == pytest.approx(expected, abs=2 * period_ns)
        assert figures[f"gate_{phase}_final_v"] == pytest.approx(0.4, abs=1e-5)
    assert figures["gate_settle_ns"] == pytest.approx(1e9 * max(tau_i, tau_q) * math.log(200), abs=2 * period_ns)
    assert figures["vblo_settle_ns"] == pytest.approx(30 * math.log(100), abs=2 * period_ns)
    assert figures["vcm_settle_ns"] == 0.0
    # conduction with the gate 0.4 V above the threshold less its crest: cos(pi c) = 0.212 / 0.3
    final = 100 * math.acos(0.212 / 0.3) / math.pi
    assert figures["conduction_i_final_pct"] == pytest.approx(final, abs=0.05)
    assert figures["conduction_q_final_pct"] == pytest.approx(final, abs=0.05)
    assert figures["conduction_settle_ns"] > figures["gate_settle_ns"] * 0.5


def test_settling_fails_when_still_moving(tmp_path):
    write_run(tmp_path, 400e-9, 40e-9)
    with pytest.raises(settling_post.SettlingError, match="gate_i"):
        settling_post.settling_figures(tmp_path)


@pytest.mark.parametrize("lines", [[], ["settling_lo_hz"], ["settling_lo_hz ten"], ["settling_lo_hz -5"],
                                   ["settling_lo_hz 1e9", "settling_lo_hz 1e9"]])
def test_settling_fails_on_a_garbled_log(tmp_path, lines):
    write_run(tmp_path, 40e-9, 40e-9, lines=lines)
    with pytest.raises(settling_post.SettlingError):
        settling_post.settling_figures(tmp_path)


def test_settling_fails_on_a_missing_or_short_record(tmp_path):
    write_run(tmp_path, 40e-9, 40e-9)
    (tmp_path / "settling.dat").unlink()
    with pytest.raises(settling_post.SettlingError, match="cannot read"):
        settling_post.settling_figures(tmp_path)
    (tmp_path / "settling.dat").write_text("time gate_i gate_q\n0 1 2\n")
    with pytest.raises(settling_post.SettlingError, match="lacks"):
        settling_post.settling_figures(tmp_path)


def test_settling_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 40e-9, 50e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling_post.main() == 0
    assert "gate_settle_ns = " in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert settling_post.main() == 2


# settling_table: the datasheet table from the runs' post logs

def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


settling_table = load_script("settling_table")


def write_post(spec, folder, gate_ns, extra=""):
    run = spec / "gate_settling" / folder
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"settling_post: reading settling.dat\ngate_settle_ns = {gate_ns}\n"
                                  f"vblo_settle_ns = 120\nvcm_settle_ns = 60\nconduction_settle_ns = 230\n"
                                  f"conduction_i_final_pct = 25.1\n{extra}")


def test_settling_table_orders_rows_and_names_the_slowest(tmp_path):
    write_post(tmp_path, "slow_hot_plo_dbm_10.0", 249)
    write_post(tmp_path, "typical_plo_dbm_6.0", 167)
    write_post(tmp_path, "fast_cold_plo_dbm_6.0", 301)
    text, worst = settling_table.table(settling_table.read_runs(tmp_path))
    print(text)
    assert worst == ("fast_cold", 1220.0, 6.0)
    rows = [line for line in text.splitlines() if line.startswith("   * - ") and "Corner" not in line]
    assert rows == ["   * - typical", "   * - slow_hot", "   * - fast_cold"]
    assert "     - 249 ns" in text and "     - +10 dBm" in text


@pytest.mark.parametrize("folder, extra, message", [
    ("typical_plo_dbm_6.0", "gate_settle_ns = ten\n", "garbled"),
    ("lukewarm_plo_dbm_6.0", "", "not a corner"),
])
def test_settling_table_fails_on_bad_runs(tmp_path, folder, extra, message):
    write_post(tmp_path, folder, 200, extra)
    with pytest.raises(settling_table.TableError, match=message):
        settling_table.read_runs(tmp_path)


def test_settling_table_fails_without_runs_or_figures(tmp_path):
    with pytest.raises(settling_table.TableError, match="no gate_settling runs"):
        settling_table.read_runs(tmp_path)
    run = tmp_path / "gate_settling" / "typical_plo_dbm_6.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("gate_settle_ns = 200\n")
    with pytest.raises(settling_table.TableError, match="no vblo_settle_ns"):
        settling_table.read_runs(tmp_path)
