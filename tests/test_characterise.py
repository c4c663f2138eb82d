# ------------------------------------------------------------
# test_characterise.py  measurements of the model's block runs
# ------------------------------------------------------------
import math

import numpy as np
import pytest

from dip_led_current_sense import characterise
from dip_led_current_sense.measure import MeasurementError


# ------------------------------------------------------------
# Crossings and sweeps
# ------------------------------------------------------------
def test_crossing_of_a_line_in_each_direction():
    scale = np.linspace(0, 10, 11)
    assert characterise.crossing(scale, 2 * scale, 7.0, +1) == pytest.approx(3.5)
    assert characterise.crossing(scale, 20 - 2 * scale, 7.0, -1) == pytest.approx(6.5)
    with pytest.raises(MeasurementError):
        characterise.crossing(scale, 2 * scale, 7.0, -1)


def test_crossing_after_a_start_skips_earlier_ones():
    scale = np.linspace(0, 4, 401)
    value = np.sin(math.pi * scale)
    assert characterise.crossing(scale, value, 0.0, +1, start=1.0) == pytest.approx(2.0, abs=1e-9)


def sweep(trip, gain=1.0, offset=0.0, points=31):
    sense = np.linspace(trip - 0.9e-3, trip + 0.9e-3, points)
    return {"sense": sense, "v(xdut.isns)": gain * (sense - offset),
            "v(xdut.comp)": np.where(sense < trip, 5.0, 0.0), "v(half)": np.full(points, 2.5)}


def test_static_trip_in_either_sweep_order():
    upward = sweep(0.20943)
    downward = {name: values[::-1] for name, values in sweep(0.18971).items()}
    assert characterise.static_trip(upward)[0] == pytest.approx(0.20943, abs=31e-6)
    assert characterise.static_trip(downward)[0] == pytest.approx(0.18971, abs=31e-6)


def test_sensor_fit_recovers_gain_offset_and_trips():
    coarse_on = {"sense": np.linspace(0.16, 0.26, 26)}
    coarse_on["v(xdut.isns)"] = 1.002 * (coarse_on["sense"] + 0.15e-3)
    coarse_off = {"sense": np.linspace(0.24, 0.14, 26)}
    coarse_off["v(xdut.isns)"] = 1.107 * (coarse_off["sense"] + 0.15e-3)
    sensor, figures = characterise.sensor_from_sweeps(coarse_on, sweep(0.2094, 1.002, -0.15e-3),
                                                      coarse_off, sweep(0.1897, 1.107, -0.15e-3))
    assert sensor.gain_on == pytest.approx(1.002)
    assert sensor.hysteresis_ratio() == pytest.approx(1.107 / 1.002)
    assert sensor.offset_v == pytest.approx(-0.15e-3, abs=1e-9)
    assert sensor.upper_trip() == pytest.approx(figures["static_high_mv"] / 1e3)
    assert sensor.lower_trip() == pytest.approx(0.1897, abs=31e-6)


# ------------------------------------------------------------
# Delay runs
# ------------------------------------------------------------
def test_delay_ramps_cross_each_trip_at_its_slope():
    corners, windows, stop = characterise.delay_ramps(0.2094, 0.1897)
    times, levels = zip(*corners)
    assert len(windows) == 2 * len(characterise.DELAY_SLOPES)
    for trip, slope, begin, end in windows:
        level = 0.2094 if trip == "upper" else 0.1897
        start, finish = np.interp([begin, end], times, levels)
        assert (start - level) * (finish - level) < 0
        assert abs(finish - start) / (end - begin) == pytest.approx(slope * 1e3)
    assert stop > windows[-1][3]


def synthetic_delay_run(delay, switch):
    """A rise through 0.2094 V at 5 mV/us and a fall through 0.1897 V at 14 mV/us."""
    time = np.arange(0, 12e-6, 1e-9)
    up = 0.185 + 5e3 * time
    down = 0.215 - 14e3 * (time - 6e-6)
    sense = np.where(time < 6e-6, up, down)
    cross_up = (0.2094 - 0.185) / 5e3
    cross_down = 6e-6 + (0.215 - 0.1897) / 14e3
    drive = np.where((time > cross_up + delay) & (time < cross_down + delay), 0.0, 5.0)
    switch_node = np.where((time > cross_up + delay + switch) & (time < cross_down + delay + switch), 5.4, 0.1)
    wave = {"scale": time, "sense": sense, "v(vin)": np.full_like(time, 5.0), "v(drv)": drive,
            "v(sw)": switch_node}
    windows = [("upper", 5.0, 0.0, 6e-6), ("lower", 14.0, 6e-6, 12e-6)]
    return wave, windows


def test_trip_delays_read_their_known_values():
    wave, windows = synthetic_delay_run(120e-9, 3e-9)
    found = characterise.trip_delays(wave, 0.2094, 0.1897, windows)
    assert [row[0] for row in found] == ["upper", "lower"]
    for _, _, delay, switch in found:
        assert delay == pytest.approx(120, abs=1.5)
        assert switch == pytest.approx(3, abs=1.5)


def test_drive_moving_before_the_crossing_fails():
    wave, windows = synthetic_delay_run(-200e-9, 3e-9)
    with pytest.raises(MeasurementError):
        characterise.trip_delays(wave, 0.2094, 0.1897, windows)


# ------------------------------------------------------------
# Noise
# ------------------------------------------------------------
def test_jitter_of_white_noise_on_a_slope():
    frequency = np.logspace(3, 9, 601)
    density = np.full_like(frequency, 50e-9)
    rms, jitter = characterise.jitter_estimate(frequency, density, 4e6, 5.0)
    assert rms == pytest.approx(50e-9 * math.sqrt(4e6 - 1e3), rel=2e-3)
    assert jitter == pytest.approx(1e9 * rms / 5e3)


@pytest.mark.parametrize("bad", [-1e-9, float("nan"), float("inf")])
def test_negative_or_non_finite_density_fails(bad):
    frequency = np.logspace(3, 9, 61)
    density = np.full_like(frequency, 50e-9)
    density[20] = bad
    with pytest.raises(MeasurementError):
        characterise.jitter_estimate(frequency, density, 4e6, 5.0)


def test_resistor_noise_lines_are_read_and_garbled_ones_fail():
    text = ("inoise_total = 8.0e-01\n"
            "inoise_total_r.xdut.xcomp.x3.rbody = 2.5e-06\n"
            "inoise_total_r.xdut.xcomp.x3.rbody_thermal = 2.5e-06\n"
            "inoise_total_r.xdut.xcomp.x8.rhead = 0.0e+00\n"
            "inoise_total_r.xdut.xbias.xr1.rbody = 1.0e-05\n")
    found = characterise.resistor_noise(text, ["xdut.xcomp."])
    assert found == {"xdut.xcomp.x3.rbody": 2.5e-06, "xdut.xcomp.x8.rhead": 0.0}
    with pytest.raises(MeasurementError):
        characterise.resistor_noise("inoise_total_r.xdut.xcomp.x3.rbody = 2.5e-0x6\n", ["xdut.xcomp."])


def test_garbled_or_missing_table_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep sense\n 0.1 0.1\n 0.2 0.2\n")
    assert characterise.read_table(good, ["sense"])["sense"][1] == pytest.approx(0.2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep sense\n 0.1 0.1\n 0.2 x\n")
    with pytest.raises(MeasurementError):
        characterise.read_table(garbled, ["sense"])
    with pytest.raises(MeasurementError):
        characterise.read_table(good, ["v(comp)"])
    with pytest.raises(MeasurementError):
        characterise.read_table(tmp_path / "absent.txt", ["sense"])
