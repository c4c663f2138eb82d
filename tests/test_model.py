# ------------------------------------------------------------
# test_model.py  loop model on boards with known answers
# ------------------------------------------------------------
import math

import pytest

from dip_led_current_sense import model
from dip_led_current_sense.model import Board, DelayFit, Parameters, Sensor

# Flat board: the LED's drop falls by exactly the sense resistor's rise, so
# both slopes are constant, 1.8 V/56 uH rising and 4.2 V/56 uH falling at
# VIN 5.2 V.
FLAT_BOARD = Board(led_current_a=(0.5, 1.5), led_drop_v=(3.3, 3.1), diode_current_a=(0.5, 1.5),
                   diode_drop_v=(0.8, 0.8), switch_supply_v=(4.0, 6.0), switch_ohm=(0.0, 0.0), sense_ohm=0.2,
                   inductor_h=56e-6, winding_ohm=0.0, source_ohm=0.0)
SUPPLY = 5.2
SENSOR = Sensor(gain_on=1.0, gain_off=1.1, offset_v=0.0, threshold_on_v=0.210, threshold_off_v=0.209)


def parameters(delay_ns=0.0, board=FLAT_BOARD):
    fixed = DelayFit(base_ns=delay_ns, spread_ns=0.0)
    return Parameters(sensor=SENSOR, upper_delay=fixed, lower_delay=fixed, switch_off_ns=0.0, switch_on_ns=0.0,
                      board=board)


# ------------------------------------------------------------
# Loop
# ------------------------------------------------------------
def test_flat_slopes_average_the_turning_points():
    cycle = model.cycle(parameters(delay_ns=100.0), SUPPLY)
    assert cycle["iavg_a"] == pytest.approx((cycle["ipeak_a"] + cycle["ivalley_a"]) / 2, rel=1e-12)


def test_without_delay_the_current_turns_at_the_static_trips():
    peak, valley = model.turning_points(parameters(), SUPPLY)
    assert peak == pytest.approx(SENSOR.upper_trip() / 0.2)
    assert valley == pytest.approx(SENSOR.lower_trip() / 0.2)


def test_delays_lower_the_valley_more_than_they_raise_the_peak():
    delay = 100e-9
    rise, fall = 1.8 / 56e-6, 4.2 / 56e-6
    peak, valley = model.turning_points(parameters(delay_ns=1e9 * delay), SUPPLY)
    assert peak - SENSOR.upper_trip() / 0.2 == pytest.approx(rise * delay)
    assert SENSOR.lower_trip() / 0.2 - valley == pytest.approx(fall * delay)
    assert model.delay_term_a(parameters(delay_ns=1e9 * delay), SUPPLY) == pytest.approx((rise - fall) * delay / 2)


def test_vin_below_the_led_cannot_reach_the_upper_trip():
    with pytest.raises(ValueError):
        model.turning_points(parameters(), 3.1)


# ------------------------------------------------------------
# Delay fit
# ------------------------------------------------------------
def test_fit_recovers_base_and_spread():
    slopes = (2.5, 4.5, 7.5)
    fit = DelayFit.fit(slopes, [80.0 + 60.0 / math.sqrt(slope) for slope in slopes])
    assert fit.base_ns == pytest.approx(80.0)
    assert fit.spread_ns == pytest.approx(60.0)
    assert fit.worst_residual_ns() == pytest.approx(0.0, abs=1e-9)
    assert fit.at(4.0) == pytest.approx(110.0)


@pytest.mark.parametrize("slope", [0.0, -3.0])
def test_fit_refuses_a_slope_away_from_the_trip(slope):
    with pytest.raises(ValueError):
        DelayFit(base_ns=80.0, spread_ns=60.0).at(slope)


def test_fit_needs_two_different_slopes():
    with pytest.raises(ValueError):
        DelayFit.fit([4.0, 4.0], [100.0, 101.0])


# ------------------------------------------------------------
# Parameters file
# ------------------------------------------------------------
def test_parameters_survive_json():
    original = Parameters(sensor=SENSOR, upper_delay=DelayFit.fit((2.5, 7.5), (110.0, 121.0)),
                          lower_delay=DelayFit(113.2, 52.6), switch_off_ns=0.79, switch_on_ns=0.58,
                          board=FLAT_BOARD)
    assert Parameters.from_json(original.to_json()) == original
