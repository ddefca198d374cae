# IF filter layout script: its own figures and input checks

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import draw_if_ppf as layout  # noqa: E402


def test_straight_wire_resistance():
    # TopMetal2 at 0.011 ohm/sq, 100 um long and 2 um wide is 50 squares
    ohms = layout.wire_resistance("TopMetal2", 100.0, 2.0)
    print(f"TopMetal2 100 x 2 um: {ohms:.4f} ohm")
    assert ohms == pytest.approx(0.55, rel=0.01)


def test_drawn_run_resistance_and_length():
    drawing = layout.Drawing()
    ohms = drawing.run("Metal1", [(0.0, 0.0), (40.0, 0.0), (40.0, 20.0)], 2.0, "n1")
    print(f"Metal1 L of 60 um at 2 um: {ohms:.4f} ohm")
    assert ohms == pytest.approx(0.110 * 30, rel=0.01)
    assert drawing.lengths["n1"]["Metal1"] == pytest.approx(60.0)
    assert len([shape for shape in drawing.shapes if shape[2] == "n1"]) == 2


def test_via_array_resistance():
    drawing = layout.Drawing()
    count = drawing.vias("TopVia2", (0.0, 0.0, 4.82, 0.9), "n1")
    ohms = layout.via_resistance("TopVia2", count)
    print(f"{count} TopVia2 in a row: {ohms:.4f} ohm")
    assert count == 3
    assert ohms == pytest.approx(1.1 / 3)


def test_length_check_passes_on_drawn_sizes():
    placed = {"XRa1_i_p": ("rppd_l14p9", 4.0, 14.9)}
    layout.check_lengths(placed, {"rppd_l14p9": (4.0, 14.9)})
    print("matching rppd accepted")


def test_length_check_fails_on_wrong_length():
    placed = {"XRa1_i_p": ("rppd_l14p9", 4.0, 14.9), "XRa2_i_p": ("rppd_l21", 4.0, 21.0)}
    measured = {"rppd_l14p9": (4.0, 14.9), "rppd_l21": (4.0, 20.5)}
    with pytest.raises(layout.LayoutError, match="XRa2_i_p"):
        layout.check_lengths(placed, measured)
    print("rppd drawn 0.5 um short refused")


def test_cell_and_values_agree():
    devices = layout.read_cell()
    stages = layout.read_values()
    layout.check_cell(devices, stages)
    print(f"{len(devices)} devices agree with {len(stages)} stages")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="cannot read"):
        layout.read_cell(tmp_path / "none.spice")
    print("missing cell refused")


def test_garbled_cell_fails():
    with pytest.raises(layout.LayoutError, match="unexpected line"):
        layout.read_cell(CASES / "if_ppf_garbled.spice")
    print("garbled cell refused")


def test_missing_values_fail(tmp_path):
    with pytest.raises(layout.LayoutError, match="cannot read"):
        layout.read_values(tmp_path / "none.json")
    print("missing values refused")


def test_values_without_a_stage_fail():
    with pytest.raises(layout.LayoutError, match="4 stages"):
        layout.read_values(CASES / "if_ppf_values_three_stages.json")
    print("values with three stages refused")


def test_values_that_differ_from_the_cell_fail(tmp_path):
    values = json.loads(layout.VALUES.read_text())
    values["stages"][1]["rppd_l_um"] += 0.5
    path = tmp_path / "values.json"
    path.write_text(json.dumps(values))
    with pytest.raises(layout.LayoutError, match="XRa2_i_p"):
        layout.check_cell(layout.read_cell(), layout.read_values(path))
    print("stage 2 length 0.5 um off refused")
