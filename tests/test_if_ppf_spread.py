# Tests of the extracted IF filter spread check

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import if_ppf_spread as spread  # noqa: E402

PHASES = ("i_p", "q_p", "i_n", "q_n")
STAGES = spread.stage_capacitors()


def netlist(path, grounded=50e-15, extra=None, coupling=None, line=None):
    """An if_ppf subcircuit with `grounded` farads from every node to vss, plus `extra` on
    named nodes and `coupling` between named pairs."""
    nodes = [f"{f}_{p}" for f in "ab" for p in PHASES]
    nodes += [f"{f}{s}_{p}" for f in "ab" for s in range(1, len(STAGES)) for p in PHASES]
    nodes += ["out_p", "out_n"]
    lines = [".subckt if_ppf a_i_p a_q_p a_i_n a_q_n b_i_p b_q_p b_i_n b_q_n out_p out_n vss",
             "X0 a_i_p a1_i_p vss rppd l=14.9u w=4u b=0"]
    for index, node in enumerate(nodes):
        lines.append(f"Cw{index} {node} vss {grounded + (extra or {}).get(node, 0.0)}")
    for index, ((first, second), value) in enumerate((coupling or {}).items()):
        lines.append(f"Cc{index} {first} {second} {value}")
    if line:
        lines.append(line)
    lines.append(".ends if_ppf")
    path.write_text("\n".join(lines) + "\n")
    return path


def row(table, label):
    return next(entry for entry in table if entry["nodes"] == label)


def test_equal_phases_have_no_spread(tmp_path):
    table = spread.spread_table(spread.read_capacitors(netlist(tmp_path / "n.spice")), STAGES)
    assert all(entry["spread_vss_f"] == pytest.approx(0.0, abs=1e-21) for entry in table)
    assert all(entry["met"] for entry in table)
    assert row(table, "a stage 1 outputs")["vss_f"] == pytest.approx(50e-15)


def test_one_phase_heavier_reads_its_excess(tmp_path):
    path = netlist(tmp_path / "n.spice", extra={"a2_q_n": 3e-15})
    table = spread.spread_table(spread.read_capacitors(path), STAGES)
    assert row(table, "a stage 2 outputs")["spread_vss_f"] == pytest.approx(3e-15)
    assert row(table, "b stage 2 outputs")["spread_vss_f"] == pytest.approx(0.0, abs=1e-21)


@pytest.mark.parametrize("heavy", ["a1_i_p", "a1_q_n"])
def test_spread_picks_the_extremes_in_either_order(tmp_path, heavy):
    light = "a1_q_n" if heavy == "a1_i_p" else "a1_i_p"
    path = netlist(tmp_path / "n.spice", extra={heavy: 4e-15, light: -2e-15})
    table = spread.spread_table(spread.read_capacitors(path), STAGES)
    assert row(table, "a stage 1 outputs")["spread_vss_f"] == pytest.approx(6e-15)


def test_limit_is_the_smaller_neighbouring_stage(tmp_path):
    table = spread.spread_table(spread.read_capacitors(netlist(tmp_path / "n.spice")), STAGES)
    assert row(table, "a stage 1 inputs")["limit_f"] == pytest.approx(0.003 * STAGES[0])
    assert row(table, "a stage 3 outputs")["limit_f"] == pytest.approx(0.003 * min(STAGES[2], STAGES[3]))
    assert row(table, "outputs")["limit_f"] == pytest.approx(0.003 * STAGES[-1])


def test_coupling_counts_at_both_ends(tmp_path):
    path = netlist(tmp_path / "n.spice", coupling={("a1_i_p", "a2_q_p"): 2e-15})
    table = spread.spread_table(spread.read_capacitors(path), STAGES)
    assert row(table, "a stage 1 outputs")["spread_coupled_f"] == pytest.approx(2e-15)
    assert row(table, "a stage 2 outputs")["spread_coupled_f"] == pytest.approx(2e-15)
    assert row(table, "a stage 1 outputs")["spread_vss_f"] == pytest.approx(0.0, abs=1e-21)


def test_spread_above_the_bound_fails_the_script(tmp_path):
    path = netlist(tmp_path / "n.spice", extra={"b3_i_n": 20e-15})
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "if_ppf_spread.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "b stage 3 outputs" in result.stderr
    assert "MISSED" in result.stdout


def test_garbled_capacitor_fails(tmp_path):
    path = netlist(tmp_path / "n.spice", line="Cbad a1_i_p vss twelve")
    with pytest.raises(spread.SpreadError, match="garbled"):
        spread.read_capacitors(path)


def test_schematic_netlist_fails(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text((ROOT / "cells" / "if_ppf.spice").read_text())
    with pytest.raises(spread.SpreadError, match="not extracted"):
        spread.read_capacitors(path)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(".subckt mixer a b\n.ends mixer\n")
    with pytest.raises(spread.SpreadError, match="no if_ppf"):
        spread.read_capacitors(path)


def test_missing_node_fails(tmp_path):
    path = netlist(tmp_path / "n.spice")
    text = "\n".join(line for line in path.read_text().splitlines() if " a2_i_n vss " not in line)
    path.write_text(text + "\n")
    with pytest.raises(spread.SpreadError, match="a2_i_n"):
        spread.spread_table(spread.read_capacitors(path), STAGES)


def test_missing_file_fails_the_script(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "if_ppf_spread.py"),
                             str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 2
