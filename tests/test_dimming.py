# ------------------------------------------------------------
# test_dimming.py  dimming measurements on known signals
# ------------------------------------------------------------
import numpy as np
import pytest

from dip_led_current_sense import dimming
from dip_led_current_sense.measure import MeasurementError, MissingFigure

VDD = 5.0
VDD18 = 1.8
STEP = 10e-9
RISE = 0.035e6
FALL = 0.07e6
DELAY = 3


def hysteretic(highs, stop, upper=1.05, lower=0.95):
    """A converter of constant slopes: DIM, DRV and inductor current, sample by sample.

    DRV shows the switch's state DELAY samples late, as the drive buffer does.
    """
    time = np.arange(0, stop, STEP)
    dim = np.zeros_like(time)
    for start, end in highs:
        dim[(time >= start) & (time < end)] = VDD18
    drive, current = np.zeros_like(time), np.zeros_like(time)
    on, level = False, 0.0
    for index in range(len(time)):
        if dim[index] == 0:
            on = False
        elif not on and (index == 0 or dim[index - 1] == 0 or level <= lower):
            on = True
        elif on and level >= upper:
            on = False
        level = max(level + (RISE if on else -FALL) * STEP, 0.0)
        current[index] = level
        if index + DELAY < len(time):
            drive[index + DELAY] = VDD * on
    return time, dim, drive, current


def trapezoid(corners, dim_window, stop):
    """A current through given corners and a DIM pulse, with DRV high until the first corner after the rise."""
    time = np.arange(0, stop, STEP)
    current = np.interp(time, *map(np.array, zip(*corners)))
    dim = np.where((time >= dim_window[0]) & (time < dim_window[1]), VDD18, 0.0)
    return time, dim, current


# ------------------------------------------------------------
# Minimum DIM-high time
# ------------------------------------------------------------
def test_tmin_is_dim_rise_to_first_trip():
    time, dim, drive, current = hysteretic([(2e-6, 62e-6)], 90e-6)
    assert dimming.minimum_high_time(time, dim, drive, VDD) == pytest.approx(1.05 / RISE + DELAY * STEP, abs=20e-9)


def test_tmin_does_not_take_the_fall_that_follows_dim():
    time, dim, drive, current = hysteretic([(2e-6, 20e-6)], 60e-6)
    with pytest.raises(MissingFigure):
        dimming.minimum_high_time(time, dim, drive, VDD)


def test_stalled_run_keeps_its_tmin():
    time, dim, drive, current = hysteretic([(2e-6, 62e-6)], 90e-6)
    kept = time < 45e-6
    found = dimming.stalled_figures(time[kept], dim[kept], drive[kept], current[kept], VDD)
    assert found["tmin_us"] == pytest.approx(1e6 * (1.05 / RISE + DELAY * STEP), abs=0.02)
    assert found["stop_us"] == pytest.approx(45.0, abs=0.02)
    with pytest.raises(MeasurementError):
        dimming.single_pulse(time[kept], dim[kept], drive[kept], current[kept], VDD)


def test_dim_that_starts_high_is_refused():
    time, dim, drive, current = hysteretic([(0, 62e-6)], 90e-6)
    with pytest.raises(MeasurementError):
        dimming.dim_pulses(time, dim)


# ------------------------------------------------------------
# Charge and drain
# ------------------------------------------------------------
def test_deficit_of_a_ramp_and_a_drain():
    # 30 us ramp to 1 A, flat to the DIM fall at 62 us, 10 us drain:
    # 60 uC ideal against 15 + 30 + 5 uC delivered.
    time, dim, current = trapezoid([(2e-6, 0), (32e-6, 1.0), (62e-6, 1.0), (72e-6, 0)], (2e-6, 62e-6), 90e-6)
    assert dimming.charge_deficit(time, current, 2e-6, 62e-6) == pytest.approx(10e-6, abs=0.02e-6)
    assert dimming.drain_time(time, current, 62e-6) == pytest.approx(9.99e-6, abs=20e-9)


def test_undrained_run_is_refused():
    time, dim, current = trapezoid([(2e-6, 0), (32e-6, 1.0), (62e-6, 1.0), (72e-6, 0)], (2e-6, 62e-6), 66e-6)
    with pytest.raises(MeasurementError, match="still carries"):
        dimming.charge_deficit(time, current, 2e-6, 62e-6)
    with pytest.raises(MeasurementError, match="still carries"):
        dimming.drain_time(time, current, 62e-6)


def test_tail_charge_inside_and_above_the_measured_drain():
    time = np.arange(0, 15e-6, STEP)
    current = np.maximum(1.0 - 0.1e6 * time, 0.0)
    assert dimming.tail_charge(time, current, 0.5) == pytest.approx(1.25e-6, abs=5e-9)
    assert dimming.tail_charge(time, current, 1.0) == pytest.approx(5e-6, abs=5e-9)
    assert dimming.tail_charge(time, current, 1.2) == pytest.approx(5e-6 + 0.44 / 2e5, abs=5e-9)


def test_rising_drain_is_refused():
    time = np.arange(0, 1e-6, STEP)
    with pytest.raises(MeasurementError):
        dimming.drain_slope(time, 0.5 + 1e5 * time)


# ------------------------------------------------------------
# Composed curve against direct periods
# ------------------------------------------------------------
def test_composed_curve_of_a_ramp_and_a_drain():
    # 1 A reached after 30 us, 10 us drain: at 10 kHz and 50 % one pulse
    # gives 15 + 20 + 5 uC, at 20 % 6.67 + 2.22 uC.
    time, dim, current = trapezoid([(2e-6, 0), (32e-6, 1.0), (1002e-6, 1.0), (1012e-6, 0)],
                                   (2e-6, 1002e-6), 1030e-6)
    found = dimming.composed_curve(time, dim, current, 10e3, [0.2, 0.5, 0.95])
    assert found[:2] == pytest.approx([0.08889, 0.40], abs=0.5e-3)
    assert np.isnan(found[2])
    assert dimming.composed_curve(time, dim, current, 1e3, [0.5])[0] == pytest.approx(0.49, abs=0.5e-3)


@pytest.mark.parametrize("duty", [0.2, 0.5, 0.8])
def test_composed_curve_matches_direct_periods(duty):
    long_time, long_dim, _, long_current = hysteretic([(2e-6, 302e-6)], 330e-6)
    period = 100e-6
    highs = [(2e-6 + k * period, 2e-6 + (k + duty) * period) for k in range(4)]
    time, dim, _, current = hysteretic(highs, 2e-6 + 4 * period)
    direct = dimming.pwm_average(time, dim, current)
    composed = dimming.composed_curve(long_time, long_dim, long_current, 10e3, [direct["duty"]])[0]
    assert direct["periods"] == 3
    assert direct["duty"] == pytest.approx(duty, abs=1e-3)
    assert composed == pytest.approx(direct["iavg_a"], abs=1e-3)


def test_pwm_average_of_known_periods():
    # A 0.6 A plateau for 40 % of each 100 us period, zero otherwise. The
    # first period's 0.9 A must stay out of the average.
    period, corners = 100e-6, [(0, 0)]
    for k in range(4):
        start, level = 2e-6 + k * period, 0.9 if k == 0 else 0.6
        corners += [(start, 0), (start + 1e-8, level), (start + 0.4 * period, level),
                    (start + 0.4 * period + 1e-8, 0)]
    time, dim, current = trapezoid(corners, (0, 0), 2e-6 + 4 * period)
    for k in range(4):
        start = 2e-6 + k * period
        dim[(time >= start) & (time < start + 0.4 * period)] = VDD18
    found = dimming.pwm_average(time, dim, current)
    assert found["iavg_a"] == pytest.approx(0.24, abs=0.5e-3)
    assert found["frequency_hz"] == pytest.approx(10e3, rel=1e-3)


def test_pwm_average_needs_two_pulses():
    time, dim, drive, current = hysteretic([(2e-6, 62e-6)], 90e-6)
    with pytest.raises(MeasurementError):
        dimming.pwm_average(time, dim, current)


# ------------------------------------------------------------
# Regulation and worst cases
# ------------------------------------------------------------
def regulated(peaks, valleys):
    """DIM pulse over a ramp to peaks[0], then triangles through the given valleys and peaks."""
    corners, highs, now = [(0, 0.0), (2e-6, 0.0)], [], 2e-6
    level = 0.0
    for peak, valley in zip(peaks, valleys + [None]):
        start = now
        now += (peak - level) / RISE
        corners.append((now, peak))
        highs.append((start, now))
        if valley is None:
            break
        now += (peak - valley) / FALL
        corners.append((now, valley))
        level = valley
    fall = now + 1e-6
    time = np.arange(0, fall + 30e-6, STEP)
    current = np.interp(time, *map(np.array, zip(*corners, (fall, corners[-1][1] - FALL * 1e-6),
                                                 (fall + 20e-6, 0.0))))
    drive = np.zeros_like(time)
    for start, end in highs:
        drive[(time >= start + STEP) & (time < end)] = VDD
    dim = np.where((time >= 2e-6) & (time < fall), VDD18, 0.0)
    return time, dim, drive, current, fall


@pytest.mark.parametrize("peaks, valleys", [([1.08, 1.05, 1.06, 1.05], [0.95, 0.93, 0.95]),
                                            ([1.05, 1.06, 1.05, 1.08], [0.93, 0.95, 0.95])])
def test_regulation_picks_extremes_in_either_order(peaks, valleys):
    time, dim, drive, current, fall = regulated(peaks, valleys)
    found = dimming.regulation(time, drive, current, VDD, 2e-6, fall)
    assert found["ipeak_first_a"] == pytest.approx(peaks[0], abs=1e-3)
    assert found["ipeak_later_a"] == pytest.approx(max(peaks[1:]), abs=1e-3)
    assert found["ivalley_a"] == pytest.approx(min(valleys), abs=1e-3)
    assert found["runts"] == 0


@pytest.mark.parametrize("values", [{"tt": 32.0, "ss_cold": 50.0}, {"ss_cold": 50.0, "tt": 32.0}])
def test_largest_in_either_order(values):
    assert dimming.largest(values) == ("ss_cold", 50.0)


@pytest.mark.parametrize("values", [{"a": 2e-3, "b": -3e-3}, {"b": -3e-3, "a": 2e-3}])
def test_largest_magnitude_keeps_its_sign(values):
    assert dimming.largest_magnitude(values) == ("b", -3e-3)


def test_no_values_to_pick_from_fails():
    with pytest.raises(MeasurementError):
        dimming.largest({})


# ------------------------------------------------------------
# Run folders
# ------------------------------------------------------------
def run_folder(tmp_path, text):
    folder = tmp_path / "spec" / "dimming" / "tt_vdd_5.0"
    folder.mkdir(parents=True)
    (folder / dimming.WAVEFORM).write_text(text)
    return tmp_path


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dimming.read_run(tmp_path)


@pytest.mark.parametrize("text", ["", "time v(dim) v(drv)\n0 0 0\n1e-9 0 0\n",
                                  "time v(dim) v(drv) i(v.xpower.vled)\n0 0 0 0\n1e-9 0 x 0\n",
                                  "time v(dim) v(drv) i(v.xpower.vled)\n0 0 0 0\n1e-9 0 0\n"])
def test_garbled_waveform_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        dimming.read_run(run_folder(tmp_path, text))


def test_post_fails_on_a_missing_waveform(tmp_path):
    assert dimming.main(["figures", "--folder", str(tmp_path), "--vdd", "5"]) == 1


def test_runs_without_records_are_failures(tmp_path):
    results, failures, _, long_wave = dimming.analyse(tmp_path)
    assert results == {} and long_wave is None
    assert set(failures) == set(dimming.plan())
    text = dimming.document(results, failures, {}, {}, {}, {}, "make dimming", None)
    assert "tmin_ss_cold_4.5: the run left no record" in text
    assert "do not edit" in text
