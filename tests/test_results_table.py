# Results tables for the README and the datasheet

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "results"
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def documents(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\n<!-- results table: begin -->\nstale text\n<!-- results table: end -->\n\nAfter.\n")
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text("Datasheet\n=========\n\n.. results table: begin\n\nstale text\n\n.. results table: end\n\nAfter.\n")
    return readme, datasheet


def garble(tmp_path, old, new):
    text = (CASES / "table.md").read_text()
    assert old in text
    path = tmp_path / "table.md"
    path.write_text(text.replace(old, new, 1))
    return path


def test_table_known_answer():
    print("reading a sign-off table of three rows")
    rows = results.read_table(CASES / "table.md")
    assert [row["Worst"] for row in rows] == ["76.503", "-13.731", "20.54"]
    assert rows[1]["Where"] == "slow_hot"
    assert results.limit(rows[2]) == "at least 22, at most 28 %"
    assert rows[2]["Status"] == "missed on the schematic, pending"


def test_documents_take_the_rows_between_their_marks(tmp_path):
    print("writing three rows into a README and a datasheet")
    readme, datasheet = documents(tmp_path)
    assert results.main([str(CASES / "table.md"), "--run", "CI run X", "--readme", str(readme),
                         "--datasheet", str(datasheet)]) == 0
    text = readme.read_text()
    assert "stale text" not in text and text.endswith("\n\nAfter.\n") and text.startswith("# Title\n")
    assert "| Conversion gain, worst IF point | at least -16 dB | -13.731 dB | slow_hot | met on the schematic |" in text
    assert "from CI run X." in text
    rst = datasheet.read_text()
    assert "stale text" not in rst and rst.count("   * - ") == 4
    assert "     - 20.54 %\n     - slow_hot plo_dbm=6\n" in rst


@pytest.mark.parametrize("old, new, says", [
    ("| 76.503 | dB | typical |", "| 76.503 | dB typical |", "cannot parse"),
    ("| Row | Limit |", "| Name | Limit |", "lacks the header"),
    ("|---|---|", "|===|---|", "no separator"),
    ("| Conversion gain, worst IF point |", "| |", "without a name"),
])
def test_garbled_table_fails(tmp_path, old, new, says):
    print(f"reading a table with {old!r} turned into {new!r}")
    with pytest.raises(results.TableError, match=says):
        results.read_table(garble(tmp_path, old, new))


def test_missing_table_or_marks_fail(tmp_path, capsys):
    readme, datasheet = documents(tmp_path)
    assert results.main([str(tmp_path / "none.md"), "--run", "X", "--readme", str(readme),
                         "--datasheet", str(datasheet)]) == 1
    assert "missing" in capsys.readouterr().err
    readme.write_text("# Title\n")
    assert results.main([str(CASES / "table.md"), "--run", "X", "--readme", str(readme),
                         "--datasheet", str(datasheet)]) == 1
    assert "needs one" in capsys.readouterr().err
