# Mismatch split summary and cell quieting

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mismatch_split", ROOT / "scripts" / "mismatch_split.py")
split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(split)

CELL = """* test cell
.subckt test a b vss
XM1 a b vss vss sg13_lv_nmos w=24u l=0.2u ng=4
XR1 a b vss rppd w=4u l=14.9u ; 982.8 ohm
XC1 a b cap_cmim w=20u l=20u
XR2 a vss vss rhigh w=0.5u l=68u b=0
XW1 a vss cparasitic c=15f
.ends test
"""


def write_run(out, name, values):
    folder = out / "spec" / "chain" / name
    folder.mkdir(parents=True)
    lines = [f"{figure} = {value}" for figure, value in values.items()]
    (folder / "post.log").write_text("chain_post: reading\n" + "\n".join(lines) + "\n")


def figures(worst, middle):
    return {"irr_32_db": worst + 3, "irr_36_db": middle, "irr_40_db": worst, "irr_min_db": worst,
            "irr_min_late_db": worst - 0.1, "irr_late_change_db": -0.1}


def test_quiet_cell_marks_every_kit_device(tmp_path):
    print("quieting a cell of four kit devices and one wire load")
    path = tmp_path / "test.spice"
    path.write_text(CELL)
    assert split.quiet_cell(path) == 4
    text = path.read_text()
    assert "w=24u l=0.2u ng=4 mm_ok=0" in text
    assert "l=14.9u mm_ok=0 ; 982.8 ohm" in text
    assert "cap_cmim w=20u l=20u mm_ok=0" in text
    assert "rhigh w=0.5u l=68u b=0 mm_ok=0" in text
    assert "cparasitic c=15f\n" in text


def test_quiet_cell_without_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty a\n.ends empty\n")
    with pytest.raises(split.SplitError):
        split.quiet_cell(path)


@pytest.mark.parametrize("order", [(40.0, 55.0, 61.0), (61.0, 55.0, 40.0)])
def test_worst_and_median_in_both_orders(tmp_path, order):
    print(f"three samples with worst points {order}")
    out = tmp_path / "out"
    write_run(out, "typical", figures(76.0, 79.0))
    for index, worst in enumerate(order, 1):
        write_run(out, f"typical_sample_11000{index}", figures(worst, worst + 1))
    runs = split.read_values(out)
    assert set(runs) == {"typical", "typical_sample_110001", "typical_sample_110002", "typical_sample_110003"}
    samples = {name: values for name, values in runs.items() if name != "typical"}
    worst, median = split.summarise(samples)
    assert worst["irr_min_db"] == 40.0
    assert worst["irr_32_db"] == 43.0
    assert median["irr_min_db"] == 55.0
    assert median["irr_36_db"] == 56.0


def test_missing_figure_fails(tmp_path):
    out = tmp_path / "out"
    values = figures(50.0, 52.0)
    del values["irr_36_db"]
    write_run(out, "typical_sample_110001", values)
    with pytest.raises(split.SplitError, match="irr_36_db"):
        split.read_values(out)


@pytest.mark.parametrize("value", ["fifty", "nan"])
def test_garbled_figure_fails(tmp_path, value):
    out = tmp_path / "out"
    values = figures(50.0, 52.0)
    values["irr_40_db"] = value
    write_run(out, "typical_sample_110001", values)
    with pytest.raises(split.SplitError):
        split.read_values(out)


def test_no_runs_fails(tmp_path):
    with pytest.raises(split.SplitError, match="did not finish"):
        split.read_values(tmp_path / "out")
    with pytest.raises(split.SplitError):
        split.summarise({})


@pytest.mark.parametrize("order", [(48.0, 61.0), (61.0, 48.0)])
def test_worst_sample_in_both_orders(tmp_path, order):
    print(f"two samples with worst points {order}")
    out = tmp_path / "out"
    for index, worst in enumerate(order, 1):
        write_run(out, f"slow_hot_sample_11000{index}", figures(worst, worst + 2))
    samples = split.read_values(out)
    name = split.worst_sample(samples)
    assert samples[name]["irr_min_db"] == 48.0
    assert name == f"slow_hot_sample_11000{order.index(48.0) + 1}"


def test_missing_late_reading_fails(tmp_path):
    out = tmp_path / "out"
    values = figures(50.0, 52.0)
    del values["irr_late_change_db"]
    write_run(out, "typical_sample_110001", values)
    with pytest.raises(split.SplitError, match="irr_late_change_db"):
        split.read_values(out)


def test_defaults_are_the_chain_bench_values():
    print("reading the chain deck's channel and LO level")
    deck = (ROOT / "benches" / "chain.sp").read_text()
    assert f".param fch_mhz = {split.CHAIN_FCH_MHZ:g}\n" in deck
    assert f".param plo_dbm = {split.CHAIN_PLO_DBM:g}\n" in deck
