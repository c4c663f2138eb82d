# ------------------------------------------------------------
# test_records.py  model records from known run folders
# ------------------------------------------------------------
import math

import pytest

from dip_led_current_sense import model, records
from dip_led_current_sense.measure import format_figures
from dip_led_current_sense.model import Board, DelayFit, Parameters, Sensor
from dip_led_current_sense.model_bench import parameter_figures
from dip_led_current_sense.records import RecordError

# Flat board: the LED's drop falls by exactly the sense resistor's rise, so
# the slopes are 1.8 V/L rising and 4.2 V/L falling at VIN 5.2 V.
BOARD = Board(led_current_a=(0.5, 1.5), led_drop_v=(3.3, 3.1), diode_current_a=(0.5, 1.5), diode_drop_v=(0.8, 0.8),
              switch_supply_v=(4.0, 6.0), switch_ohm=(0.0, 0.0), sense_ohm=0.2, inductor_h=56e-6, winding_ohm=0.0,
              source_ohm=0.0)
SENSOR = Sensor(gain_on=1.0, gain_off=1.1, offset_v=0.0, threshold_on_v=0.210, threshold_off_v=0.209)
PARAMETERS = Parameters(sensor=SENSOR, upper_delay=DelayFit(100.0, 0.0, (2.5, 7.5), (100.0, 100.0)),
                        lower_delay=DelayFit(100.0, 0.0, (12.0, 16.0), (100.0, 100.0)), switch_off_ns=0.0,
                        switch_on_ns=0.0, board=BOARD)


def figures_of(parameters):
    figures = parameter_figures(parameters)
    for supply in (4.5, 5.0, 5.5):
        cycle = model.cycle(parameters, supply)
        tag = records.supply_tag(supply)
        figures[f"iavg_{tag}_a"] = cycle["iavg_a"]
        figures[f"fsw_{tag}_khz"] = cycle["fsw_hz"] / 1e3
    figures.update(jitter_high_ns_estimate=20.9, jitter_low_ns_estimate=7.7, sense_noise_uv_estimate=105.7)
    return figures


def run_folder(tmp_path, log=None, parameters=PARAMETERS, corner="tt"):
    run = tmp_path / corner / "spec" / "model" / corner
    run.mkdir(parents=True)
    (run / "parameters.json").write_text(parameters.to_json())
    (run / "command.log").write_text(format_figures(figures_of(parameters)) + "\n" if log is None else log)
    return tmp_path / corner


# ------------------------------------------------------------
# Board sweeps
# ------------------------------------------------------------
def test_led_drop_where_the_rise_vanishes():
    # 3.2 V at 1 A plus VIN 5.0 V, less 1.05 A on 0.2 ohm and the 3.19 V drop at 1.05 A
    assert records.vanishing_led_drop(PARAMETERS, 5.0) == pytest.approx(4.8)
    assert math.isfinite(records.average_or_nan(records.with_led_drop(PARAMETERS, 4.79), 5.0))
    assert math.isnan(records.average_or_nan(records.with_led_drop(PARAMETERS, 4.81), 5.0))


def test_shifted_led_keeps_its_slope():
    board = records.with_led_drop(PARAMETERS, 2.9).board
    assert board.led_drop(1.0) == pytest.approx(2.9)
    assert board.led_drop(1.5) == pytest.approx(2.8)
    assert PARAMETERS.board.led_drop(1.0) == pytest.approx(3.2)


def test_half_the_inductance_doubles_the_delay_term():
    currents, covered = records.sweep((records.with_inductor(PARAMETERS, henries), 5.2) for henries in (56e-6, 28e-6))
    static_mean = (1.05 + 0.95) / 2
    assert currents[0] - static_mean == pytest.approx((1.8 - 4.2) / 56e-6 * 100e-9 / 2)
    assert currents[1] - static_mean == pytest.approx((1.8 - 4.2) / 28e-6 * 100e-9 / 2)
    assert covered.tolist() == [True, False]


# ------------------------------------------------------------
# Run folders
# ------------------------------------------------------------
def test_run_is_read(tmp_path):
    run = records.load_run(run_folder(tmp_path), "tt")
    assert run.figures["static_high_mv"] == pytest.approx(210.0, rel=1e-6)
    assert run.parameters == PARAMETERS
    assert records.key_numbers(run)["hysteresis_mv"] == pytest.approx(20.0, rel=1e-5)


def test_missing_parameters_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "model" / "tt" / "parameters.json").unlink()
    with pytest.raises(RecordError, match="no parameters.json"):
        records.load_run(folder, "tt")


def test_garbled_parameters_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "model" / "tt" / "parameters.json").write_text('{"sensor": {"gain_on": 1.0}')
    with pytest.raises(RecordError):
        records.load_run(folder, "tt")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        records.load_run(tmp_path / "ss_cold", "ss_cold")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("iavg_5v0_a = ", "iavg_5v0_a = x"),
    lambda text: text + "model: VIN 4.5 V cannot raise the current to 1.050 A\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("jitter_low")),
    lambda text: text + text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_garbled_log_fails(tmp_path, damage):
    text = format_figures(figures_of(PARAMETERS)) + "\n"
    with pytest.raises(RecordError):
        records.load_run(run_folder(tmp_path, log=damage(text)), "tt")


def test_log_of_another_run_fails(tmp_path):
    figures = figures_of(PARAMETERS)
    figures["iavg_4v5_a"] *= 2
    with pytest.raises(RecordError, match="not of one run"):
        records.load_run(run_folder(tmp_path, log=format_figures(figures)), "tt")


def test_cause_of_a_failed_run(tmp_path):
    folder = run_folder(tmp_path, log="gain_on = 1.0\nmodel: model_delay.sp: Error: no convergence\n")
    assert records.failure_cause(folder, tmp_path / "tt.log") == "model: model_delay.sp: Error: no convergence"
    assert records.failure_cause(tmp_path / "ss_hot", tmp_path / "ss_hot.log") is None


def test_document_lists_failed_runs(tmp_path):
    runs = {"tt": records.load_run(run_folder(tmp_path), "tt")}
    text = records.document(runs, {"ss_cold": "no parameters.json"}, {}, {}, {}, "make records", "abc1234")
    assert "- ss_cold: no parameters.json" in text
    assert "do not edit" in text and "abc1234" in text
