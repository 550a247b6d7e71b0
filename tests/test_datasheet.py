import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import datasheet  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference cycles held in lock | at least 20 | 33 | cycles | tt | 33 | 33 | met on the schematic |
| reference cycles held in lock | at least 20 | 0 | cycles | ss_hot | 0 | 33 | missed on the schematic |
"""

ROWS = [
    {"name": "lock_typical", "about": "reference cycles held in lock"},
    {"name": "lock_corners", "about": "reference cycles held in lock"},
]


def test_table_rows_in_order(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = datasheet.read_table(path)
    assert [row["Worst"] for row in rows] == ["33", "0"]
    assert rows[1]["Where"] == "ss_hot"


def test_equal_about_texts_take_their_rows_in_order(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    named = datasheet.name_rows(datasheet.read_table(path), ROWS)
    assert [(row["name"], row["Worst"]) for row in named] == [("lock_typical", "33"), ("lock_corners", "0")]


def test_unknown_about_text_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("held in lock |", "held |", 1))
    with pytest.raises(datasheet.RecordError):
        datasheet.name_rows(datasheet.read_table(path), ROWS)


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("| Where |", "| Corner |"),
    TABLE + "| a row cut short | at most 1 |\n",
    TABLE + "a line outside the table\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(datasheet.RecordError):
        datasheet.read_table(path)


def test_values_and_typical(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "power,ss_hot,2.5,mW,schematic\npower,tt,1.837,mW,schematic\n"
                    "rail,tt temp=-40,0.8,V,schematic\nrail,tt temp=27,0.75,V,schematic\n")
    values = datasheet.read_values(path)
    assert datasheet.typical(values, "power") == pytest.approx(1.837)
    assert datasheet.typical(values, "rail") == pytest.approx(0.75)
    assert datasheet.typical(values, "missing") is None


@pytest.mark.parametrize("text", [
    "row,where,value\npower,tt,1.8\n",
    "row,where,value,unit,netlist\npower,tt,n/a,mW,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.RecordError):
        datasheet.read_values(path)


def test_numbers_keep_sign_and_size():
    assert datasheet.number("-26.1") == "-26.1"
    assert datasheet.number(0.0356824) == "0.03568"
    assert datasheet.number("") == ""


def test_committed_datasheet_is_current():
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "datasheet.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
