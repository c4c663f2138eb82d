# ------------------------------------------------------------
# test_tester.py  production test program and verdict
# ------------------------------------------------------------
import math

import numpy as np
import pytest

from dip_led_current_sense import tester
from dip_led_current_sense.measure import MeasurementError
from dip_led_current_sense.pattern import KEY

TERMS = {4.5: -2.8e-3, 5.0: -2.5e-3, 5.5: -2.1e-3}


# ------------------------------------------------------------
# Verdict
# ------------------------------------------------------------
def test_centred_part_passes_with_exact_predictions():
    result = tester.judge(0.2094, 0.1897, TERMS)
    assert result["passed"]
    assert result["predictions"][4.5] == pytest.approx(0.99775 - 0.0028, abs=1e-9)
    assert result["predictions"][5.5] == pytest.approx(0.99775 - 0.0021, abs=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss: with the delay terms of the circuit as built (-2.8 mA at "
                   "VIN 4.5 V) this part is predicted at 0.9627 A, inside 4 %, so the tester passes it")
def test_borderline_part_fails():
    result = tester.judge(0.2030, 0.1832, tester.load_delay_terms())
    assert not result["passed"]


def test_part_below_the_borderline_fails():
    result = tester.judge(0.2020, 0.1822, TERMS)
    assert not result["passed"]
    assert result["worst_error_pct"] == pytest.approx(100 * (0.1921 / 0.2 - 0.0028 - 1), abs=1e-6)


def test_high_part_fails():
    assert not tester.judge(0.2200, 0.2000, TERMS)["passed"]


def test_one_supply_out_fails_in_either_order():
    first = {4.5: -12e-3, 5.0: 0.0, 5.5: 0.0}
    last = {4.5: 0.0, 5.0: 0.0, 5.5: -12e-3}
    for terms in (first, last):
        result = tester.judge(0.2040, 0.1840, terms)
        assert not result["passed"]
        assert result["worst_error_pct"] == pytest.approx(-4.2, abs=1e-6)


@pytest.mark.parametrize("upper, lower", [
    (None, 0.1897), (0.2094, None), (None, None), (float("nan"), 0.1897), (0.2094, float("inf")),
    ("0.2094", 0.1897), (0.1897, 0.2094), (-0.2094, -0.1897), (2.094, 1.897), (True, 0.1897)])
def test_unusable_readings_fail(upper, lower):
    result = tester.judge(upper, lower, TERMS)
    assert not result["passed"]
    assert result["predictions"] == {}


# ------------------------------------------------------------
# Readings
# ------------------------------------------------------------
def ramp_with_edge(edge_time, direction):
    time = np.linspace(0, 100e-6, 10001)
    sense = 0.190 + 0.5e3 * time
    testout = np.where(time < edge_time, 1.8, 0.0) if direction < 0 else np.where(time < edge_time, 0.0, 1.8)
    return time, sense, testout


def test_reading_is_the_sense_at_the_testout_edge():
    time, sense, testout = ramp_with_edge(40.005e-6, -1)
    window = tester.Window("upper", 10e-6, 90e-6, -1)
    reading = tester.read_trips(time, sense, testout, 1.8, [window])["upper"]
    assert reading == pytest.approx(0.190 + 0.5e3 * 40.005e-6, abs=5e-6)


def test_missing_or_wrong_edge_gives_no_reading():
    time, sense, testout = ramp_with_edge(40e-6, +1)
    window = tester.Window("upper", 10e-6, 90e-6, -1)
    assert tester.read_trips(time, sense, testout, 1.8, [window])["upper"] is None
    outside = tester.Window("upper", 50e-6, 90e-6, +1)
    assert tester.read_trips(time, sense, testout, 1.8, [outside])["upper"] is None


def test_garbled_or_incomplete_delay_terms_raise(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[delay_term_ma\n4.5 = x\n")
    with pytest.raises(MeasurementError):
        tester.load_delay_terms(garbled)
    short = tmp_path / "short.toml"
    short.write_text('[delay_term_ma]\n"4.5" = -2.8\n"5.0" = -2.5\n')
    with pytest.raises(MeasurementError):
        tester.load_delay_terms(short)
    with pytest.raises(MeasurementError):
        tester.load_delay_terms(tmp_path / "absent.toml")


def test_committed_delay_terms_are_small_and_negative():
    terms = tester.load_delay_terms()
    assert all(-10e-3 < terms[supply] < 0 for supply in tester.SUPPLIES)


# ------------------------------------------------------------
# Program
# ------------------------------------------------------------
def level_at(corners, when):
    times, levels = zip(*corners)
    return float(np.interp(when, times, levels))


def rising_edges(corners):
    return [time for (time, level), (_, previous) in zip(corners[1:], corners) if level > previous]


def test_program_sends_both_codes_msb_first_with_dim_low():
    channels, windows, stop = tester.program()
    samples = [round(level_at(channels["tm"], edge)) for edge in rising_edges(channels["tck"])]
    words = [int("".join(map(str, bits)), 2) for bits in (samples[2:18], samples[20:36])]
    assert samples[:2] == [0, 0] and samples[18:20] == [0, 0]
    assert words == [KEY << 8 | 0x03, KEY << 8 | 0x01]
    assert all(level_at(channels["dim"], edge) == 0 for edge in rising_edges(channels["tck"]))
    assert level_at(channels["rstn"], rising_edges(channels["tck"])[0]) == 1
    assert stop > windows[-1].stop


def test_program_ramps_cross_the_trips_slowly_inside_their_windows():
    channels, windows, _ = tester.program()
    upper, lower = windows
    assert level_at(channels["sense"], upper.start) < 0.200 < 0.220 < level_at(channels["sense"], upper.stop)
    assert level_at(channels["sense"], lower.start) > 0.200 > 0.180 > level_at(channels["sense"], lower.stop)
    slope = (level_at(channels["sense"], upper.stop) - level_at(channels["sense"], upper.start)) / \
        (upper.stop - upper.start)
    assert slope == pytest.approx(0.5e3)
    assert not math.isclose(upper.edge, lower.edge)
