# ------------------------------------------------------------
# test_crossings.py  result tables of the crossing runs
# ------------------------------------------------------------
import pytest

from dip_led_current_sense.crossings import CrossingError, document, read_table

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    return path


def test_rows_are_read_in_order(tmp_path):
    path = write(tmp_path, HEADER
                 + "| Phase margin | at least 45 | 53.021 | deg | sf_cold_lv | 53.021 | 57.667 | met on the schematic |\n"
                 + "| Lower delay | at most 150 | 155.06 | ns | ss_cold vdd=4.5 | 120.1 | 155.06 | missed on the schematic |\n")
    rows = read_table(path)
    assert [row["Worst"] for row in rows] == ["53.021", "155.06"]
    assert rows[1]["Status"] == "missed on the schematic"
    assert rows[1]["Where"] == "ss_cold vdd=4.5"


def test_missing_table_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_table(tmp_path / "absent.md")


def test_short_row_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_table(write(tmp_path, HEADER + "| Phase margin | at least 45 | 53.0 |\n"))


def test_other_columns_fail(tmp_path):
    with pytest.raises(CrossingError):
        read_table(write(tmp_path, "| Row | Value |\n|---|---|\n| a | 1 |\n"))


def test_empty_table_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_table(write(tmp_path, HEADER))


def test_document_lists_runs_without_result():
    text = document({}, {"ff_hot_lv": "no result table"}, "make crossings")
    assert "ff_hot_lv: no result table" in text
    assert "do not edit" in text
