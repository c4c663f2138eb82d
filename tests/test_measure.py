# ------------------------------------------------------------
# test_measure.py  waveform measurements on known signals
# ------------------------------------------------------------
import numpy as np
import pytest

from dip_led_current_sense import figures
from dip_led_current_sense.measure import (MeasurementError, MissingFigure, average, double_edges, edges,
                                           first_steady_high, loop_figures, read_wrdata, trip_figures)

VDD = 5.0


def pulse_train(highs, stop, edge=2e-9, step=1e-9):
    """A 0/VDD waveform that is high over each (start, end) of highs, with linear edges."""
    points = [(0.0, 0.0)]
    for start, end in highs:
        points += [(start - edge / 2, 0.0), (start + edge / 2, VDD), (end - edge / 2, VDD), (end + edge / 2, 0.0)]
    points.append((stop, 0.0))
    time, value = map(np.array, zip(*points))
    dense = np.union1d(time, np.arange(0, stop, 50e-9))
    return dense, np.interp(dense, time, value)


def converter(cycles, on=4e-6, off=1.5e-6, low=0.95, high=1.05, peaks=None):
    """DRV and an inductor current that ramps up while DRV is high and down while low."""
    period, highs, corners = on + off, [], [(0.0, low)]
    for index in range(cycles):
        start = index * period + 1e-6
        top = peaks[index] if peaks else high
        highs.append((start, start + on))
        corners += [(start, low), (start + on, top)]
    stop = cycles * period + 1e-6
    time, drive = pulse_train(highs, stop)
    current = np.interp(time, *map(np.array, zip(*corners, (stop, low))))
    return time, drive, current, [start for start, _ in highs]


# ------------------------------------------------------------
# Edges
# ------------------------------------------------------------
def test_edges_are_timed_at_the_midpoint_in_order():
    time, drive = pulse_train([(1e-6, 3e-6), (5e-6, 6e-6)], 8e-6)
    found = edges(time, drive, 1.5, 3.5)
    assert [direction for _, direction in found] == [+1, -1, +1, -1]
    assert [when for when, _ in found] == pytest.approx([1e-6, 3e-6, 5e-6, 6e-6], abs=1e-12)


def test_edges_of_an_inverted_signal_start_with_a_fall():
    time, drive = pulse_train([(1e-6, 3e-6)], 5e-6)
    found = edges(time, VDD - drive, 1.5, 3.5)
    assert [direction for _, direction in found] == [-1, +1]


def test_a_runt_inside_the_thresholds_is_no_edge():
    time = np.array([0, 1e-6, 2e-6, 3e-6])
    assert edges(time, np.array([0, 3.0, 0.2, 0.0]), 1.5, 3.5) == []


def test_a_short_pulse_is_a_double_edge():
    time, drive = pulse_train([(1e-6, 3e-6), (3.1e-6, 3.2e-6)], 5e-6)
    assert double_edges(edges(time, drive, 1.5, 3.5), 300e-9) == 2
    time, drive = pulse_train([(1e-6, 3e-6)], 5e-6)
    assert double_edges(edges(time, drive, 1.5, 3.5), 300e-9) == 0


def test_thresholds_out_of_order_fail():
    with pytest.raises(MeasurementError):
        edges(np.array([0, 1.0]), np.array([0, 5.0]), 3.5, 1.5)


# ------------------------------------------------------------
# Averages and loop figures
# ------------------------------------------------------------
def test_average_of_a_ramp_over_a_window():
    time = np.linspace(0, 1, 11)
    assert average(time, time, 0.2, 0.6) == pytest.approx(0.4, abs=1e-12)
    assert average(time, time, 0.25, 0.95) == pytest.approx(0.6, abs=1e-12)


def test_average_outside_the_waveform_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        average(time, time, 0.5, 1.5)


def test_loop_figures_of_a_known_converter():
    time, drive, current, starts = converter(9, low=0.94, high=1.04)
    found = loop_figures(time, drive, current, VDD)
    assert found["iavg_a"] == pytest.approx(0.99, abs=2e-4)
    assert found["ipeak_a"] == pytest.approx(1.04, abs=1e-6)
    assert found["ivalley_a"] == pytest.approx(0.94, abs=1e-6)
    assert found["fsw_khz"] == pytest.approx(1e-3 / 5.5e-6, rel=1e-6)


@pytest.mark.parametrize("peaks, peak", [([1.05] * 3 + [1.07] + [1.05] * 5, 1.07),
                                         ([1.07] + [1.05] * 3 + [1.06] + [1.05] * 4, 1.06)])
def test_loop_peak_is_the_highest_in_the_window_in_either_order(peaks, peak):
    time, drive, current, _ = converter(9, peaks=peaks)
    assert loop_figures(time, drive, current, VDD)["ipeak_a"] == pytest.approx(peak, abs=1e-6)


def test_loop_with_too_few_cycles_fails():
    time, drive, current, _ = converter(7)
    with pytest.raises(MeasurementError, match="5 whole cycles"):
        loop_figures(time, drive, current, VDD)


def test_loop_with_a_chattering_drive_fails():
    highs = sorted([(1e-6 + k * 5.5e-6, 5e-6 + k * 5.5e-6) for k in range(9)] + [(5.1e-6, 5.2e-6)])
    time, drive = pulse_train(highs, 52e-6)
    with pytest.raises(MeasurementError, match="chattered"):
        loop_figures(time, drive, np.ones_like(time), VDD)


# ------------------------------------------------------------
# Trip points
# ------------------------------------------------------------
def test_trip_points_of_a_slow_ramp():
    time = np.linspace(0, 200e-6, 4001)
    sense = np.where(time < 100e-6, 0.18 + 500 * time, 0.23 - 500 * (time - 100e-6))
    falls, rises = 60e-6, 180e-6
    drive = np.where((time < falls) | (time >= rises), VDD, 0.0)
    found = trip_figures(time, drive, sense, VDD)
    assert found["vhi_mv"] == pytest.approx(210.0, abs=0.05)
    assert found["vlo_mv"] == pytest.approx(190.0, abs=0.05)


def test_trip_ignores_edges_before_the_ramp():
    time = np.linspace(0, 200e-6, 4001)
    sense = np.where(time < 100e-6, 0.18 + 500 * time, 0.23 - 500 * (time - 100e-6))
    drive = np.where((time >= 1e-6) & (time < 60e-6) | (time >= 180e-6), VDD, 0.0)
    found = trip_figures(time, drive, sense, VDD, start=5e-6)
    assert found["vhi_mv"] == pytest.approx(210.0, abs=0.05)
    with pytest.raises(MeasurementError):
        trip_figures(time, drive, sense, VDD)


def test_trip_with_a_missing_edge_fails():
    time = np.linspace(0, 200e-6, 4001)
    drive = np.where(time < 60e-6, VDD, 0.0)
    with pytest.raises(MeasurementError, match="one fall and one rise"):
        trip_figures(time, drive, np.zeros_like(time), VDD)


# ------------------------------------------------------------
# Start-up
# ------------------------------------------------------------
def test_first_steady_high_skips_short_and_unsettled_pulses():
    time, drive = pulse_train([(2e-6, 2.5e-6), (6e-6, 9e-6), (12e-6, 20e-6)], 25e-6)
    everywhere = np.ones_like(time, dtype=bool)
    assert first_steady_high(time, drive, VDD, everywhere) == pytest.approx(6e-6, abs=2e-9)
    assert first_steady_high(time, drive, VDD, time >= 7e-6) == pytest.approx(7e-6, abs=60e-9)
    assert first_steady_high(time, drive, VDD, time >= 8.5e-6) == pytest.approx(12e-6, abs=2e-9)


def test_a_settling_gap_restarts_the_hold():
    time, drive = pulse_train([(6e-6, 12e-6)], 15e-6)
    settled = (time < 6.8e-6) | (time > 7e-6)
    assert first_steady_high(time, drive, VDD, settled) == pytest.approx(7e-6, abs=60e-9)


def test_no_steady_high_fails():
    time, drive = pulse_train([(2e-6, 2.5e-6)], 25e-6)
    with pytest.raises(MeasurementError):
        first_steady_high(time, drive, VDD, np.ones_like(time, dtype=bool))


# ------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------
def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_takes_columns_by_name(tmp_path):
    path = write(tmp_path / "w.txt", " time v(drv) i(v.x.vled)\n 0 5 1.0\n 1e-6 0 0.9\n")
    wave = read_wrdata(path, ["v(drv)", "i(v.x.vled)"])
    assert list(wave["v(drv)"]) == [5, 0]
    assert list(wave["i(v.x.vled)"]) == [1.0, 0.9]


@pytest.mark.parametrize("text", ["", "time v(drv)\n0 5\n1e-6\n", "time v(drv)\n0 5\n1e-6 x\n",
                                  "time v(drv)\n0 5\n1e-6 nan\n", "v(drv) time\n5 0\n0 1\n",
                                  "time v(drv)\n1e-6 5\n0 0\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path / "w.txt", text), ["v(drv)"])


def test_read_wrdata_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["v(drv)"])
    with pytest.raises(MeasurementError, match="no column"):
        read_wrdata(write(tmp_path / "w.txt", "time v(drv)\n0 5\n1e-6 0\n"), ["v(cs)"])


def test_figures_command_fails_on_a_missing_waveform(tmp_path, capsys):
    assert figures.main(["loop", "--folder", str(tmp_path), "--vdd", "5"]) == 1


def startup_wave(tmp_path, drive_high_from, settle_from):
    time = np.linspace(0, 60e-6, 601)
    drive = np.where(time >= drive_high_from, VDD, 0.0)
    error = np.where(time >= settle_from, 0.01, 1.0)
    rows = "\n".join(f"{t:.9e} {v:.6g} {e:.6g}" for t, v, e in zip(time, drive, error))
    write(tmp_path / "startup.txt", "time v(drv) bias_error\n" + rows + "\n")


def test_startup_waits_for_the_settled_bias(tmp_path):
    startup_wave(tmp_path, 6e-6, 9e-6)
    assert figures.startup(tmp_path, VDD)["drv_high_us"] == pytest.approx(9.0, abs=0.11)
    startup_wave(tmp_path, 12e-6, 9e-6)
    assert figures.startup(tmp_path, VDD)["drv_high_us"] == pytest.approx(12.0, abs=0.11)


def test_startup_without_a_settled_bias_leaves_the_figure_out(tmp_path, capsys):
    startup_wave(tmp_path, 6e-6, 70e-6)
    with pytest.raises(MissingFigure):
        figures.startup(tmp_path, VDD)
    assert figures.main(["startup", "--folder", str(tmp_path), "--vdd", "5"]) == 0
    output = capsys.readouterr()
    assert "drv_high_us" not in output.out
    assert "drv_high_us not measured" in output.err


def test_startup_with_a_garbled_waveform_fails(tmp_path):
    write(tmp_path / "startup.txt", "time v(drv) bias_error\n0 5 x\n1e-6 5 0.01\n")
    assert figures.main(["startup", "--folder", str(tmp_path), "--vdd", "5"]) == 1


# ------------------------------------------------------------
# Supply loss
# ------------------------------------------------------------
def supply_wave(tmp_path, highs, loss):
    time, drive = pulse_train(highs, 60e-6)
    time = np.union1d(time, [loss, loss + 100e-9])
    drive = np.interp(time, *pulse_train(highs, 60e-6))
    logic = np.interp(time, [0, loss, loss + 100e-9, 60e-6], [1.8, 1.8, 0.0, 0.0])
    rows = "\n".join(f"{t:.9e} {v:.6g} {l:.6g}" for t, v, l in zip(time, drive, logic))
    write(tmp_path / "supply.txt", "time v(drv) v(vdd18)\n" + rows + "\n")


def test_supply_loss_figures(tmp_path):
    supply_wave(tmp_path, [(2e-6, 6e-6), (8e-6, 12e-6), (14e-6, 15.4e-6), (45e-6, 50e-6)], 15e-6)
    found = figures.supply_loss(tmp_path, VDD)
    assert found["drv_stop_us"] == pytest.approx(0.395, abs=1e-3)
    assert found["drv_pulses"] == 1


def test_supply_loss_with_drive_left_switching(tmp_path):
    supply_wave(tmp_path, [(2e-6, 6e-6), (8e-6, 12e-6), (20e-6, 25e-6), (30e-6, 41e-6)], 10e-6)
    found = figures.supply_loss(tmp_path, VDD)
    assert found["drv_stop_us"] == pytest.approx(29.995, abs=1e-3)
    assert found["drv_pulses"] == 1


def test_supply_without_a_collapse_fails(tmp_path):
    supply_wave(tmp_path, [(2e-6, 6e-6)], 50e-6)
    with pytest.raises(MeasurementError, match="never collapsed"):
        figures.supply_loss(tmp_path, VDD)
