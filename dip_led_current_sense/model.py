# ------------------------------------------------------------
# model.py  average LED current from block figures
# ------------------------------------------------------------
"""Model of the hysteretic buck loop.

The sense drop V = Rs*I rises while the switch is on and falls while the
diode carries the current. The comparator trips at the static points
V_high and V_low, each one late by its own delay, so the current turns at

    peak   = I_high + S_up(I_high)*(t_up(S_up) + t_off)
    valley = I_low  - S_down(I_low)*(t_down(S_down) + t_on)

with I_high = V_high/Rs and I_low = V_low/Rs and each slope taken at its
trip current. t_up and t_down run from the crossing to DRV at half VIN, and
t_off and t_on from DRV to the switch node at half swing. Over a whole cycle

    I_avg = (Q_rise + Q_fall)/(T_rise + T_fall)

with T = integral of dI/S(I) and Q = integral of I*dI/S(I) between the
valley and the peak, which is (peak + valley)/2 when the slopes are flat.
"""
import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

TARGET_A = 1.0
SENSE_OHM = 0.2
SUPPLIES = (4.5, 5.0, 5.5)
REFERENCE_V = 0.210


# ------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------
@dataclass(frozen=True)
class Board:
    """Passive parts of the bench circuit and the drops of its semiconductors.

    The tables of the LED, the diode and the switch come from the board's
    own simulation at the corner: forward drop against current for the LED
    and the diode, and switch resistance against VIN, which drives its gate.
    """
    led_current_a: tuple
    led_drop_v: tuple
    diode_current_a: tuple
    diode_drop_v: tuple
    switch_supply_v: tuple
    switch_ohm: tuple
    sense_ohm: float = SENSE_OHM
    inductor_h: float = 56e-6
    winding_ohm: float = 0.05
    source_ohm: float = 0.02

    def led_drop(self, current):
        return float(np.interp(current, self.led_current_a, self.led_drop_v))

    def diode_drop(self, current):
        return float(np.interp(current, self.diode_current_a, self.diode_drop_v))

    def switch_resistance(self, supply):
        return float(np.interp(supply, self.switch_supply_v, self.switch_ohm))

    def rising_slope(self, supply, current):
        """dI/dt in A/s with the switch on."""
        series = self.source_ohm + self.sense_ohm + self.winding_ohm + self.switch_resistance(supply)
        return (supply - current * series - self.led_drop(current)) / self.inductor_h

    def falling_slope(self, current):
        """-dI/dt in A/s with the diode on."""
        series = self.sense_ohm + self.winding_ohm
        return (self.led_drop(current) + current * series + self.diode_drop(current)) / self.inductor_h


# ------------------------------------------------------------
# IP figures
# ------------------------------------------------------------
@dataclass(frozen=True)
class DelayFit:
    """Trip delay against the sense slope, t = base + spread/sqrt(S), S in mV/us."""
    base_ns: float
    spread_ns: float
    slopes_mv_us: tuple = field(default=())
    delays_ns: tuple = field(default=())

    def at(self, slope_mv_us):
        if slope_mv_us <= 0:
            raise ValueError(f"a trip needs a slope towards it, got {slope_mv_us} mV/us")
        return self.base_ns + self.spread_ns / math.sqrt(slope_mv_us)

    @classmethod
    def fit(cls, slopes_mv_us, delays_ns):
        slopes = np.asarray(slopes_mv_us, dtype=float)
        delays = np.asarray(delays_ns, dtype=float)
        if len(slopes) < 2 or len(slopes) != len(delays):
            raise ValueError("a delay fit needs two slopes or more, each with its delay")
        if len(np.unique(slopes)) < 2:
            raise ValueError("a delay fit needs two different slopes")
        design = np.column_stack([np.ones_like(slopes), 1 / np.sqrt(slopes)])
        (base, spread), *_ = np.linalg.lstsq(design, delays, rcond=None)
        return cls(float(base), float(spread), tuple(slopes), tuple(delays))

    def worst_residual_ns(self):
        if not self.slopes_mv_us:
            return 0.0
        return max(abs(self.at(slope) - delay) for slope, delay in zip(self.slopes_mv_us, self.delays_ns))


@dataclass(frozen=True)
class Sensor:
    """ISNS = gain*(V - offset) at the comparator's input, in each state of M10.

    The comparator trips when ISNS reaches its threshold in that state,
    REF plus the comparator's own offset.
    """
    gain_on: float
    gain_off: float
    offset_v: float
    threshold_on_v: float
    threshold_off_v: float

    def upper_trip(self):
        return self.offset_v + self.threshold_on_v / self.gain_on

    def lower_trip(self):
        return self.offset_v + self.threshold_off_v / self.gain_off

    def hysteresis_ratio(self):
        return self.gain_off / self.gain_on


@dataclass(frozen=True)
class Parameters:
    sensor: Sensor
    upper_delay: DelayFit
    lower_delay: DelayFit
    switch_off_ns: float
    switch_on_ns: float
    board: Board

    def to_json(self):
        return json.dumps(asdict(self), indent=1, default=float)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        tupled = lambda block: {key: tuple(value) if isinstance(value, list) else value for key, value in block.items()}
        return cls(sensor=Sensor(**data["sensor"]), upper_delay=DelayFit(**tupled(data["upper_delay"])),
                   lower_delay=DelayFit(**tupled(data["lower_delay"])), switch_off_ns=data["switch_off_ns"],
                   switch_on_ns=data["switch_on_ns"], board=Board(**tupled(data["board"])))


# ------------------------------------------------------------
# Loop
# ------------------------------------------------------------
def turning_points(parameters, supply):
    """Peak and valley current (A) at a VIN, with each trip's overshoot."""
    board, sensor = parameters.board, parameters.sensor
    high = sensor.upper_trip() / board.sense_ohm
    low = sensor.lower_trip() / board.sense_ohm

    rise = board.rising_slope(supply, high)
    fall = board.falling_slope(low)
    if rise <= 0:
        raise ValueError(f"VIN {supply} V cannot raise the current to {high:.3f} A")
    rise_mv_us = rise * board.sense_ohm * 1e-3
    fall_mv_us = fall * board.sense_ohm * 1e-3

    late_high = 1e-9 * (parameters.upper_delay.at(rise_mv_us) + parameters.switch_off_ns)
    late_low = 1e-9 * (parameters.lower_delay.at(fall_mv_us) + parameters.switch_on_ns)
    return high + rise * late_high, low - fall * late_low


def cycle(parameters, supply, points=400):
    """Average current (A), switching frequency (Hz), peak and valley (A)."""
    board = parameters.board
    peak, valley = turning_points(parameters, supply)
    current = np.linspace(valley, peak, points)
    rise = np.array([board.rising_slope(supply, value) for value in current])
    fall = np.array([board.falling_slope(value) for value in current])

    time_on = np.trapezoid(1 / rise, current)
    time_off = np.trapezoid(1 / fall, current)
    charge = np.trapezoid(current / rise, current) + np.trapezoid(current / fall, current)
    period = time_on + time_off
    return {"iavg_a": charge / period, "fsw_hz": 1 / period, "ipeak_a": peak, "ivalley_a": valley}


def average_current(parameters, supply):
    return cycle(parameters, supply)["iavg_a"]


def error_pct(parameters, supplies):
    """Worst error of the average current against 1 A, signed, over the supplies."""
    errors = [100 * (average_current(parameters, supply) - TARGET_A) / TARGET_A for supply in supplies]
    return max(errors, key=abs)


def delay_term_a(parameters, supply):
    """Average current less the static mean of the trips: what the delays add."""
    static_mean = (parameters.sensor.upper_trip() + parameters.sensor.lower_trip()) / 2 / parameters.board.sense_ohm
    return average_current(parameters, supply) - static_mean
