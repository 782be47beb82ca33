import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_summary_of_a_known_table():
    table = results.summary(results.read_values(CASES / "values_good.csv"))
    assert table["pulling"]["min"] == 1.25 and table["pulling"]["max"] == 4.75 and table["pulling"]["typ"] == 3.5
    assert table["duty"]["view"] == "extracted" and table["duty"]["runs"] == 2


def test_summary_in_both_orders():
    rows = results.read_values(CASES / "values_good.csv")
    forward, backward = results.summary(rows), results.summary(rows[::-1])
    assert forward["pulling"]["min"] == backward["pulling"]["min"] == 1.25
    assert forward["pulling"]["max"] == backward["pulling"]["max"] == 4.75


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(CASES / "values_garbled.csv")
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\npulling,tt,3\n")
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_render_names_its_generator():
    text = results.render([("figxtal", results.summary(results.read_values(CASES / "values_good.csv")))])
    assert "tools/results.py" in text and "| pulling | ppm | 1.25 | 3.5 | 4.75 | 3 | schematic |" in text
