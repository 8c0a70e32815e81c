import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results  # noqa: E402

ROWS = {"stage_gain": {"name": "stage_gain", "min": 1.7, "max": 1.95, "about": "Stage gain"},
        "cm_shift": {"name": "cm_shift", "max": 20, "about": "Common-mode shift"}}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_rows_keep_the_limits_order_and_every_value(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ncm_shift,tt mode=0,19.518,%,schematic\n"
                           "stage_gain,ss_cold mode=1,1.69224,V/V,schematic\nstage_gain,tt mode=1,1.74,V/V,schematic\n")
    text = results.table(results.read_values(path), ROWS, "run X")
    assert text.index("Stage gain (V/V)") < text.index("Common-mode shift (%)")
    assert "ss_cold mode=1: 1.692; tt mode=1: 1.740" in text
    assert "at least 1.7, at most 1.95" in text and "at most 20" in text
    assert "run X" in text.splitlines()[0]


def test_a_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ncm_shift,tt mode=0,n/a,%,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_missing_columns_or_rows_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(write(tmp_path, "row,value\ncm_shift,19\n"))
    with pytest.raises(results.ResultsError):
        results.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))
    records = [("noise_row", "tt", 1.0, "LSB", "schematic")]
    with pytest.raises(results.ResultsError):
        results.table(records, ROWS, "run X")
