# ------------------------------------------------------------
# test_results.py  results tables from a sign-off run
# ------------------------------------------------------------
import pytest

from dip_led_current_sense import results
from dip_led_current_sense.measure import MeasurementError


def window_row(values):
    row = results.Row("iavg", "loop.iavg_a", "Average LED current", "A", 0.96, 1.04)
    row.values = values
    return row


def test_worst_is_nearest_either_limit_in_both_orders():
    low, high = ("ss_cold vdd=4.5", 0.97), ("ff_hot vdd=5.5", 1.035)
    assert window_row([low, high]).worst() == high
    assert window_row([high, low]).worst() == high
    assert window_row([("tt vdd=5.0", 0.95), high]).worst()[1] == 0.95


def test_max_row_worst_is_the_greatest_and_a_miss_is_named():
    row = results.Row("delay", "delay.td_ns", "Delay", "ns", None, 200.0)
    row.values = [("tt vdd=5.5", 112.9), ("ss_hot vdd=5.5", 210.0), ("ff_cold vdd=5.5", 104.5)]
    assert row.worst() == ("ss_hot vdd=5.5", 210.0)
    assert results.status(row) == "missed"
    assert row.typical() == ("tt vdd=5.5", 112.9)


def test_typical_prefers_vin_5_volt_at_tt():
    row = window_row([("tt vdd=4.5", 0.9953), ("tt vdd=5.0", 0.9954), ("ss_cold vdd=5.0", 0.9950)])
    assert row.typical() == ("tt vdd=5.0", 0.9954)


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_values_attach_to_their_rows(tmp_path):
    path = write_values(tmp_path, ["iavg,tt vdd=5.0,0.9954,A,schematic", "iavg,ff_cold vdd=5.5,0.9941,A,schematic"])
    rows = results.read_values(path, results.read_rows())
    iavg = next(row for row in rows if row.name == "iavg")
    assert iavg.worst() == ("ff_cold vdd=5.5", 0.9941)
    assert "| iavg | loop.iavg_a | 0.96 to 1.04 A | 0.9941 A | ff_cold, VIN 5.5 V |" in results.markdown(rows)


def test_garbled_or_unknown_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        results.read_values(write_values(tmp_path, ["iavg,tt vdd=5.0,0.99x,A,schematic"]), results.read_rows())
    with pytest.raises(MeasurementError):
        results.read_values(write_values(tmp_path, ["nosuchrow,tt,1,A,schematic"]), results.read_rows())
    with pytest.raises(MeasurementError):
        results.read_values(tmp_path / "absent.csv", results.read_rows())


def test_readme_needs_its_markers():
    with pytest.raises(MeasurementError):
        results.replace_between("no markers here", "| table |")
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail"
    assert results.replace_between(text, "new") == f"head\n{results.BEGIN}\nnew\n{results.END}\ntail"


def test_corner_table_takes_the_worst_value_at_each_corner():
    rows = results.read_rows()
    for row in rows:
        if row.name in results.CORNER_ROWS:
            row.values = [("tt", 1.0), ("ss_cold", 2.0)]
    wake = next(row for row in rows if row.name == "standby_wake")
    wake.values = [("tt", 0.5), ("tt", 1.5)]
    table = results.by_corner(rows, "a test run")
    assert "not measured" in table
    block = table.split(wake.about)[1].split("* -")[0]
    assert "1.5" in block and "0.5" not in block
