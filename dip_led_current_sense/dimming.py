# ------------------------------------------------------------
# dimming.py  minimum DIM-high time and PWM dimming curve
# ------------------------------------------------------------
import argparse
import json
import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

import numpy as np

from .measure import MeasurementError, MissingFigure, average, double_edges, edges, format_figures, read_wrdata

# Levels
I_SET_A     = 1.000
TRIP_HIGH_A = 1.05
DIM_LOW_V   = 0.70
DIM_HIGH_V  = 1.00
DRAINED_A   = 1e-3
RUNT_S      = 300e-9
SLOPE_S     = 200e-9

WAVEFORM = "dimming.txt"
CURRENT  = "i(v.xpower.vled)"
COLUMNS  = ["v(dim)", "v(drv)", CURRENT]
CONFIG   = "benches/dimming.toml"


# ------------------------------------------------------------
# Runs
# ------------------------------------------------------------
@dataclass
class Run:
    corner: str
    vdd: float
    params: dict = field(default_factory=dict)

    def arguments(self):
        settings = [f"vdd={self.vdd:.1f}"] + [f"{name}={value:.6g}" for name, value in self.params.items()]
        return ["--corner", self.corner] + [word for setting in settings for word in ("--at", setting)]


# Runs, with the frequency, duty and DIM pulses of each direct check
CORNERS        = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SUPPLIES_V     = [4.5, 5.5]
CURVE_VDD      = 5.0
SINGLE_HIGH_S  = 150e-6
LONG_HIGH_S    = 1000e-6
LONG_RUN       = "pulse_tt_5.0"
FREQUENCIES_HZ = [1e3, 10e3]
CHECKS         = [(10e3, 0.2, 4), (10e3, 0.5, 4), (10e3, 0.8, 4), (1e3, 0.5, 2)]
TABLE_DUTIES   = [0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95]
DEFICIT_HIGH_S = [20e-6, 50e-6, 100e-6, 500e-6, 1000e-6]


def check_name(frequency, duty):
    return f"pwm_{frequency / 1e3:g}k_{round(duty * 100)}"


def single_name(corner, vdd):
    return f"tmin_{corner}_{vdd:.1f}"


def plan():
    """Every run of make dimming, the longest first."""
    runs = {LONG_RUN: Run("tt", CURVE_VDD, {"dim_high": LONG_HIGH_S})}
    for frequency, duty, pulses in sorted(CHECKS, key=lambda check: check[0]):
        period = 1 / frequency
        runs[check_name(frequency, duty)] = Run("tt", CURVE_VDD, {
            "dim_high": duty * period, "dim_period": period,
            "dim_pulses": pulses, "dim_drain": (1 - duty) * period})
    for corner in CORNERS:
        for vdd in SUPPLIES_V:
            runs[single_name(corner, vdd)] = Run(corner, vdd, {"dim_high": SINGLE_HIGH_S})
    return runs


def simulate(name, run, folder):
    """One signoff sim on one core, with its wall and CPU time."""
    command = ["signoff", "sim", CONFIG, "dimming", *run.arguments(), "-j", "1", "--out", str(folder / name)]
    start = clock.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        try:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            record = {"command": command, "returncode": None, "error": str(error), "wall_s": 0.0, "cpu_s": 0.0}
        else:
            # wait4 gives the CPU time of signoff and the ngspice below it.
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            record = {"command": command, "returncode": process.returncode,
                      "wall_s": clock.monotonic() - start, "cpu_s": usage.ru_utime + usage.ru_stime}
    (folder / f"{name}.json").write_text(json.dumps(record, indent=1))
    return record


def simulate_all(folder, jobs):
    folder.mkdir(parents=True, exist_ok=True)
    commit = revision()
    start = clock.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, name, run, folder) for name, run in plan().items()}
        records = {name: future.result() for name, future in futures.items()}
    summary = {"jobs": jobs, "commit": commit, "wall_s": clock.monotonic() - start,
               "cpu_s": sum(record["cpu_s"] for record in records.values())}
    (folder / "runs.json").write_text(json.dumps(summary, indent=1))
    return records


# ------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------
def read_run(folder):
    """The waveform of one run folder made by signoff sim --out."""
    found = sorted(Path(folder).glob(f"spec/dimming/*/{WAVEFORM}"))
    if len(found) != 1:
        raise MeasurementError(f"{folder}: {len(found)} waveform files, one expected")
    wave = read_wrdata(found[0], COLUMNS)
    return wave["time"], wave["v(dim)"], wave["v(drv)"], wave[CURRENT]


def dim_pulses(time, dim, open_end=False):
    """(rise, fall) of every whole DIM pulse.

    With open_end, a run that stopped with DIM high ends its last pulse there.
    """
    found = edges(time, dim, DIM_LOW_V, DIM_HIGH_V)
    if open_end and found and found[-1][1] > 0:
        found.append((float(time[-1]), -1))
    directions = [direction for _, direction in found]
    if not found or directions[0] != +1 or directions[-1] != -1:
        raise MeasurementError(f"DIM gave edges {directions}, whole pulses from low expected")
    return [(found[index][0], found[index + 1][0]) for index in range(0, len(found), 2)]


def drive_edges(time, drive, supply):
    return edges(time, drive, 0.3 * supply, 0.7 * supply)


def cumulative_charge(time, current):
    """Running integral of the current from the start, by the trapezoid rule."""
    return np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2)))


def charge(time, current, start, stop):
    return average(time, current, start, stop) * (stop - start)


# ------------------------------------------------------------
# One DIM pulse
# ------------------------------------------------------------
def minimum_high_time(time, dim, drive, supply, open_end=False):
    """t_min = t(first DRV fall) - t(DIM rise), the first upper trip.

    A DRV fall that follows the DIM fall is no trip, so a pulse that ends
    before the current reaches the upper trip has no t_min.
    """
    rise, fall = dim_pulses(time, dim, open_end)[0]
    trips = [when for when, direction in drive_edges(time, drive, supply) if direction < 0 and rise < when < fall]
    if not trips:
        raise MissingFigure("tmin_us", f"no upper trip in the {1e6 * (fall - rise):.1f} us DIM pulse")
    return trips[0] - rise


def require_drained(current):
    if current[-1] >= DRAINED_A:
        raise MeasurementError(f"the inductor still carries {current[-1]:.3g} A when the run ends")


def drain_time(time, current, fall):
    """From the DIM fall until the inductor current stays under DRAINED_A."""
    require_drained(current)
    above = np.flatnonzero((time >= fall) & (current >= DRAINED_A))
    if not len(above):
        return 0.0
    last = above[-1]
    share = (current[last] - DRAINED_A) / (current[last] - current[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - fall


def drain(time, current, fall):
    """The drain after the DIM fall, from its highest current to the end of the run."""
    require_drained(current)
    after = np.flatnonzero(time >= fall)
    top = after[0] + int(np.argmax(current[after]))
    return time[top:], current[top:]


def drain_slope(drain_time_s, drain_current):
    """dI/dt at the start of the drain, negative."""
    stop = drain_time_s[0] + SLOPE_S
    inside = drain_time_s <= stop
    if inside.sum() < 2:
        raise MeasurementError("too few points at the start of the drain")
    slope = np.polyfit(drain_time_s[inside], drain_current[inside], 1)[0]
    if slope >= 0:
        raise MeasurementError(f"the drain starts with a slope of {slope:.3g} A/s")
    return slope


def tail_charge(drain_time_s, drain_current, start_current):
    """Q_tail(i0), the charge of a drain that starts at i0.

    With DRV low the inductor, diode and LED form an autonomous circuit, so a
    drain from i0 follows the measured one from the instant it passes i0. Above
    the measured start i1 the first slope S extends it, Q = Q_tail(i1) + (i0^2 - i1^2) / 2|S|.
    """
    envelope = np.minimum.accumulate(drain_current)
    delivered = cumulative_charge(drain_time_s, drain_current)
    start_current = np.asarray(start_current, dtype=float)
    top = envelope[0]
    passing = np.interp(np.minimum(start_current, top), envelope[::-1], drain_time_s[::-1])
    inside = delivered[-1] - np.interp(passing, drain_time_s, delivered)
    extension = np.maximum(start_current ** 2 - top ** 2, 0.0) / (2 * abs(drain_slope(drain_time_s, drain_current)))
    return inside + extension


def charge_deficit(time, current, rise, fall):
    """Q_def = I_set (t_fall - t_rise) - integral of i from the DIM rise to the end of the drain."""
    require_drained(current)
    return I_SET_A * (fall - rise) - charge(time, current, rise, time[-1])


def regulation(time, drive, current, supply, rise, fall):
    """First peak, highest later peak, lowest valley and runt pulses while DIM is high."""
    found = [edge for edge in drive_edges(time, drive, supply) if rise < edge[0] < fall]
    trips = [when for when, direction in found if direction < 0]
    starts = [when for when, direction in found if direction > 0 and trips and when > trips[0]]
    if not trips:
        raise MissingFigure("ipeak_first_a", "no upper trip while DIM is high")
    first_cycle = (time >= rise) & (time <= (starts[0] if starts else fall))
    figures = {"ipeak_first_a": float(np.max(current[first_cycle])),
               "runts": float(double_edges(found, RUNT_S))}
    if starts:
        figures["ivalley_a"] = float(np.min(current[(time >= trips[0]) & (time <= fall)]))
        figures["ipeak_later_a"] = float(np.max(current[(time >= starts[0]) & (time <= fall)]))
    if len(starts) >= 2:
        figures["fsw_khz"] = 1e-3 * (len(starts) - 1) / (starts[-1] - starts[0])
    return figures


def single_pulse(time, dim, drive, current, supply):
    """Figures of a run of one DIM pulse."""
    pulses = dim_pulses(time, dim)
    if len(pulses) != 1:
        raise MeasurementError(f"{len(pulses)} DIM pulses, one expected")
    rise, fall = pulses[0]
    figures = {"tmin_us": 1e6 * minimum_high_time(time, dim, drive, supply),
               "high_us": 1e6 * (fall - rise),
               "deficit_uc": 1e6 * charge_deficit(time, current, rise, fall),
               "drain_us": 1e6 * drain_time(time, current, fall),
               "ifall_a": np.interp(fall, time, current)}
    figures.update(regulation(time, drive, current, supply, rise, fall))
    return {name: float(value) for name, value in figures.items()}


# ------------------------------------------------------------
# Whole PWM periods
# ------------------------------------------------------------
def pwm_average(time, dim, current):
    """Average LED current over the whole DIM periods after the first, and the duty."""
    pulses = dim_pulses(time, dim)
    if len(pulses) < 2:
        raise MeasurementError(f"{len(pulses)} DIM pulses, two or more needed")
    rises = np.array([rise for rise, _ in pulses])
    highs = np.array([fall - rise for rise, fall in pulses])
    period = float(np.mean(np.diff(rises)))
    if np.ptp(np.diff(rises)) > 1e-3 * period:
        raise MeasurementError("the DIM period varies")
    count = int(np.floor((time[-1] - rises[1]) / period + 1e-3))
    if count < 1:
        raise MeasurementError("no whole DIM period after the first")
    # Clip the window to the run, because the DIM edges are read 1 ns into
    # their ramp and the last period can end that much after it.
    stop = min(rises[1] + count * period, time[-1])
    return {"iavg_a": average(time, current, rises[1], stop),
            "duty": float(np.mean(highs)) / period,
            "frequency_hz": 1 / period,
            "periods": float(count)}


def stalled_figures(time, dim, drive, current, supply):
    """t_min and the regulation figures of a run that stopped before its end."""
    rise, fall = dim_pulses(time, dim, open_end=True)[0]
    figures = {"tmin_us": 1e6 * minimum_high_time(time, dim, drive, supply, open_end=True),
               "stop_us": 1e6 * time[-1]}
    figures.update(regulation(time, drive, current, supply, rise, fall))
    return {name: float(value) for name, value in figures.items()}


def run_figures(time, dim, drive, current, supply):
    """Figures of a dimming run: one pulse, or the average over whole periods.

    A PWM pulse shorter than t_min has no trip, which leaves tmin_us out.
    """
    if len(dim_pulses(time, dim)) == 1:
        return single_pulse(time, dim, drive, current, supply)
    figures = pwm_average(time, dim, current)
    try:
        figures["tmin_us"] = 1e6 * minimum_high_time(time, dim, drive, supply)
    except MissingFigure:
        pass
    return {name: float(value) for name, value in figures.items()}


# ------------------------------------------------------------
# Composed dimming curve
# ------------------------------------------------------------
def composed_charge(time, current, rise, fall, high_times):
    """Q(t_h) = integral of i from the DIM rise over t_h, plus Q_tail(i(rise + t_h)).

    Every DIM pulse starts from a drained inductor, so one long pulse gives the
    charge of every shorter one.
    """
    high_times = np.asarray(high_times, dtype=float)
    if np.any(high_times < 0) or np.any(rise + high_times > fall * (1 + 1e-9)):
        raise MeasurementError("a DIM-high time lies outside the long pulse")
    ends = np.minimum(rise + high_times, fall)
    delivered = cumulative_charge(time, current)
    rising = np.interp(ends, time, delivered) - np.interp(rise, time, delivered)
    drain_time_s, drain_current = drain(time, current, fall)
    return rising + tail_charge(drain_time_s, drain_current, np.interp(ends, time, current))


def longest_duty(time, dim, current, frequency):
    """The highest duty whose DIM-high time fits the long pulse and whose DIM-low time outlasts the drain."""
    rise, fall = dim_pulses(time, dim)[0]
    return min((fall - rise) * frequency, 1 - drain_time(time, current, fall) * frequency)


def composed_curve(time, dim, current, frequency, duties):
    """I_avg(D) = f Q(D / f), nan where the duty lies past longest_duty."""
    rise, fall = dim_pulses(time, dim)[0]
    duties = np.asarray(duties, dtype=float)
    valid = (duties >= 0) & (duties <= longest_duty(time, dim, current, frequency))
    averages = np.full(duties.shape, np.nan)
    averages[valid] = frequency * composed_charge(time, current, rise, fall, duties[valid] / frequency)
    return averages


# ------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------
def largest(values):
    """(key, value) of the largest value."""
    if not values:
        raise MeasurementError("no values to pick from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def largest_magnitude(values):
    """(key, value) of the value farthest from zero, keeping its sign."""
    if not values:
        raise MeasurementError("no values to pick from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


# ------------------------------------------------------------
# Results of make dimming
# ------------------------------------------------------------
def failure_cause(folder, name, error):
    """What ended a run, from ngspice's log first and then from signoff's."""
    causes = []
    for log in sorted((folder / name).glob("spec/dimming/*/run.log")):
        causes += [line.strip() for line in log.read_text(errors="replace").splitlines()
                   if any(word in line.lower() for word in ("error", "too small", "abort", "singular"))]
    if not causes and (folder / f"{name}.log").exists():
        causes = [line.strip() for line in (folder / f"{name}.log").read_text(errors="replace").splitlines()
                  if line.strip()][-1:]
    return f"{error}" + (f" (log: {causes[0]})" if causes else "")


def read_record(folder, name):
    try:
        return json.loads((folder / f"{name}.json").read_text())
    except (OSError, ValueError):
        return None


def analyse(folder):
    """Figures of every planned run, the reason of every run without them, and the long pulse."""
    results, failures, records, long_wave = {}, {}, {}, None
    for name, run in plan().items():
        records[name] = read_record(folder, name)
        try:
            if records[name] is None:
                raise MeasurementError("the run left no record")
            if "error" in records[name]:
                raise MeasurementError(f"signoff sim did not start: {records[name]['error']}")
            if records[name]["returncode"] != 0:
                raise MeasurementError(f"signoff sim ended with {records[name]['returncode']}")
            time, dim, drive, current = read_run(folder / name)
            results[name] = run_figures(time, dim, drive, current, run.vdd)
            if name == LONG_RUN:
                long_wave = (time, dim, current)
        except MeasurementError as error:
            failures[name] = failure_cause(folder, name, error)
            if name.startswith("tmin_"):
                try:
                    results[name] = stalled_figures(*read_run(folder / name), run.vdd)
                except MeasurementError:
                    pass
    return results, failures, records, long_wave


def curve(long_wave):
    """Composed curve of the long pulse on a fine duty grid and at the table's duties, and Q_def(t_h)."""
    time, dim, current = long_wave
    rise, fall = dim_pulses(time, dim)[0]
    grid = np.linspace(0, 1, 1001)
    curves = {frequency: {"grid": grid,
                          "grid_a": composed_curve(time, dim, current, frequency, grid),
                          "table_a": composed_curve(time, dim, current, frequency, TABLE_DUTIES),
                          "longest": longest_duty(time, dim, current, frequency)}
              for frequency in FREQUENCIES_HZ}
    high_times = np.array(DEFICIT_HIGH_S)
    deficits = I_SET_A * high_times - composed_charge(time, current, rise, fall, high_times)
    return curves, dict(zip(DEFICIT_HIGH_S, deficits))


def comparison(results, long_wave):
    """Direct PWM runs against the composed curve at the same duty."""
    time, dim, current = long_wave
    rows = {}
    for frequency, duty, _ in CHECKS:
        name = check_name(frequency, duty)
        if name not in results:
            continue
        direct = results[name]
        composed = composed_curve(time, dim, current, direct["frequency_hz"], [direct["duty"]])[0]
        rows[name] = {**direct, "composed_a": composed, "difference_a": direct["iavg_a"] - composed}
    return rows


# ------------------------------------------------------------
# Plot
# ------------------------------------------------------------
def plot(tmin, curves, checks, target, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.plot([0, 100], [0, 1e3 * I_SET_A], color="grey", linestyle=":", linewidth=0.8, label="D x 1 A")
    for frequency, color in zip(FREQUENCIES_HZ, ("tab:blue", "tab:red")):
        line = curves[frequency]
        axis.plot(100 * line["grid"], 1e3 * line["grid_a"], color=color, linewidth=1.2,
                  label=f"{frequency / 1e3:g} kHz, composed")
        direct = [row for row in checks.values() if abs(row["frequency_hz"] - frequency) < 1e-3 * frequency]
        if direct:
            axis.plot([100 * row["duty"] for row in direct], [1e3 * row["iavg_a"] for row in direct],
                      "o", color=color, markerfacecolor="none", label=f"{frequency / 1e3:g} kHz, direct runs")
        axis.axvline(100 * tmin * frequency, color=color, linestyle="--", linewidth=0.8)
        axis.annotate(f"t_min at {frequency / 1e3:g} kHz", (100 * tmin * frequency, 1e3 * 0.97),
                      rotation=90, fontsize=7, color=color, ha="right", va="top")
    axis.set_xlim(0, 100)
    axis.set_ylim(0, 1e3 * 1.02 * I_SET_A)
    axis.set_xlabel("DIM duty (%)")
    axis.set_ylabel("average LED current (mA)")
    axis.set_title(f"PWM dimming at tt, VIN {CURVE_VDD:.1f} V, t_min {1e6 * tmin:.1f} us\n{source}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, metadata={"Software": "python3 -m dip_led_current_sense.dimming",
                                     "Description": f"Generated from the runs of {source}; do not edit."})
    plt.close(figure)


# ------------------------------------------------------------
# Document
# ------------------------------------------------------------
def heading(text, rule="="):
    return [text, rule * len(text), ""]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}".rstrip() for index, cell in enumerate(row)]
    return lines + [""]


def milliamps(value, absent="not composed"):
    return f"{1e3 * value:.1f}" if np.isfinite(value) else absent


def optional(figures, name, form):
    return form.format(figures[name]) if name in figures else "none"


def operation_section():
    return heading("1. Operation") + [
        "DIM high enables regulation and DIM low holds DRV low, so the LED current is",
        "dimmed by a PWM signal on DIM. While DIM is low the switch is off and the",
        "inductor drains through the Schottky diode and the LED to zero. Each DIM",
        "pulse therefore starts from zero current. DRV rises with DIM, the current",
        "ramps up with the switch on, and regulation starts at the first upper trip",
        f"({TRIP_HIGH_A:.2f} A), where DRV falls for the first time. The minimum DIM-high",
        "time t_min is the time from the DIM rise to that first DRV fall. A shorter",
        "DIM pulse gives one ramp and one drain and never regulates.", "",
        "One DIM pulse of length t_h delivers the charge Q(t_h), its drain included.",
        "The charge deficit against ideal 1 A regulation is Q_def(t_h) = 1 A t_h -",
        "Q(t_h). At DIM frequency f and duty D the average LED current is",
        "", "    I_avg = f Q(D/f) = D 1 A - f Q_def(D/f)", "",
        "for every DIM-low time longer than the drain. Past t_min, Q_def grows only by",
        "the regulation error of the average current over the added DIM-high time.", ""]


def corner_section(results, failures):
    text = heading("2. Minimum DIM-high time") + [
        f"The table below gives t_min at every corner of the sign-off at VIN {SUPPLIES_V[0]:.1f} V",
        f"and {SUPPLIES_V[1]:.1f} V, each from one transistor run of a {1e6 * SINGLE_HIGH_S:.0f} us DIM pulse. Q_def is that",
        "of the whole pulse with its drain. The drain time ends when the inductor",
        f"current stays under {1e3 * DRAINED_A:g} mA. The first peak is the highest current of the first",
        "switching cycle, and the later peak and the valley are the extremes of all",
        f"later cycles. A runt is a DRV pulse under {1e9 * RUNT_S:.0f} ns while DIM is high.", ""]
    rows, longest, overshoot, runts, stalled = [], {}, {}, 0, False
    for corner in CORNERS:
        for vdd in SUPPLIES_V:
            name, where = single_name(corner, vdd), f"{corner}, VIN {vdd:.1f} V"
            figures = results.get(name)
            if figures is None:
                rows.append([corner, f"{vdd:.1f}", "failed (section 5)"] + [""] * 6)
                continue
            longest[where] = figures["tmin_us"]
            runts += figures["runts"]
            if "ipeak_later_a" in figures:
                overshoot[where] = figures["ipeak_first_a"] - figures["ipeak_later_a"]
            if name in failures:
                stalled = True
                charge_cells = [f"stalled at {figures['stop_us']:.1f} us", "stalled"]
            else:
                charge_cells = [f"{figures['deficit_uc']:.2f}", f"{figures['drain_us']:.2f}"]
            rows.append([corner, f"{vdd:.1f}", f"{figures['tmin_us']:.2f}", *charge_cells,
                         f"{figures['ipeak_first_a']:.4f}", optional(figures, "ipeak_later_a", "{:.4f}"),
                         optional(figures, "ivalley_a", "{:.4f}"), f"{figures['runts']:.0f}"])
    text += table(["Corner", "VIN (V)", "t_min (us)", "Q_def (uC)", "Drain (us)", "First peak (A)",
                   "Later peak (A)", "Valley (A)", "Runts"], rows)
    if longest:
        where, value = largest(longest)
        text += [f"The longest t_min is {value:.2f} us, at {where}. A DIM-high time shorter",
                 "than this leaves the LED current short of regulation at that corner.", ""]
    if overshoot:
        where, value = largest_magnitude(overshoot)
        higher = "higher" if value > 0 else "lower"
        text += [f"The first peak and the highest later peak differ by at most {1e3 * abs(value):.2f} mA, with the",
                 f"first peak {higher} at {where}. "
                 + ("No runt pulse was seen." if runts == 0 else f"{runts:.0f} runt pulses were seen."), ""]
    if stalled:
        text += ["A run that stalled gives its figures up to the stall, and section 5 gives its cause.", ""]
    return text


def curve_section(results, curves, deficits, checks, command):
    long_run = results[LONG_RUN]
    text = heading("3. Dimming curve") + [
        f"The curve at tt and VIN {CURVE_VDD:.1f} V is composed from one transistor run of a",
        f"{1e6 * LONG_HIGH_S:.0f} us DIM pulse. Every DIM period whose low time is longer than the drain",
        "starts from the same drained state, so the charge of a shorter pulse is the",
        "long pulse's charge up to t_h plus a drain from the current at t_h. With DRV",
        "low the inductor, diode and LED form an autonomous circuit, so that drain is",
        "the measured drain of the long pulse from the instant it passes the same",
        "current. Above the measured start of the drain, its first slope extends it.",
        f"In this run t_min is {long_run['tmin_us']:.2f} us and the drain takes {long_run['drain_us']:.2f} us. The regulated",
        f"switching frequency is {long_run['fsw_khz']:.0f} kHz.", "",
        "The composed Q_def is given below for a few DIM-high times.", ""]
    text += table(["t_h (us)", "Q_def (uC)"],
                  [[f"{1e6 * high:g}", f"{1e6 * deficit:.2f}"] for high, deficit in deficits.items()])
    text += [
        "The table below gives the composed average LED current against DIM duty.",
        "Where the DIM-low time is shorter than the drain, the composition does not",
        "hold and no value is given.", ""]
    rows = [[f"{100 * duty:g}"] + [milliamps(curves[frequency]["table_a"][index]) for frequency in FREQUENCIES_HZ]
            for index, duty in enumerate(TABLE_DUTIES)]
    rows.append(["t_min"] + [f"{100 * 1e-6 * long_run['tmin_us'] * frequency:.1f} %" for frequency in FREQUENCIES_HZ])
    text += table(["DIM duty (%)"] + [f"{frequency / 1e3:g} kHz (mA)" for frequency in FREQUENCIES_HZ], rows)
    text += [
        "The composition holds up to a duty of "
        + " and ".join(f"{100 * curves[frequency]['longest']:.1f} % at {frequency / 1e3:g} kHz" for frequency in FREQUENCIES_HZ)
        + ".",
        "Past t_min the curve rises in steps, one for each switching cycle. A DIM",
        "fall while DRV is low changes nothing, because the drain then has the same",
        "slope as the off phase, so the current stays flat over that part of each",
        "cycle and rises over the on phase.", "",
        "The figure below shows the composed curves, the direct runs of section 4",
        "and t_min at each frequency.", "",
        ".. figure:: plots/dimming.png", "",
        f"   Average LED current against DIM duty at tt, VIN {CURVE_VDD:.1f} V, from ``{command}``.", ""]
    return text


def check_section(checks):
    text = heading("4. Check against direct runs")
    if not checks:
        return text + ["No direct run could be compared (section 5).", ""]
    text += [
        "Each direct run is a transistor run of several whole DIM periods at tt and",
        f"VIN {CURVE_VDD:.1f} V. Its average is taken over the whole periods after the first, so",
        "every period in the window starts from what the previous one left. The table",
        "below compares it with the composed curve at the same frequency and duty.", ""]
    rows = [[f"{row['frequency_hz'] / 1e3:g}", f"{100 * row['duty']:.1f}", f"{row['periods']:.0f}",
             f"{1e3 * row['iavg_a']:.2f}", milliamps(row["composed_a"], "n/a"),
             f"{1e3 * row['difference_a']:+.2f}" if np.isfinite(row["difference_a"]) else "n/a"]
            for row in checks.values()]
    text += table(["DIM (kHz)", "Duty (%)", "Periods", "Direct (mA)", "Composed (mA)", "Difference (mA)"], rows)
    differences = {name: row["difference_a"] for name, row in checks.items() if np.isfinite(row["difference_a"])}
    if differences:
        name, value = largest_magnitude(differences)
        row = checks[name]
        text += [f"The largest difference is {1e3 * value:+.2f} mA, at {row['frequency_hz'] / 1e3:g} kHz and "
                 f"{100 * row['duty']:.0f} % duty.", ""]
    return text


def run_section(results, failures, records, command, summary):
    commit = f"commit {summary['commit']}" if summary else "a commit that the runs did not record"
    text = heading("5. Runs") + [
        f"Every figure above was made by ``{command}`` at {commit}",
        f"on {date.today().isoformat()}, outside CI, through the dimming configuration of the sign-off",
        "tool. Sections 2 and 4 and the long pulse are transistor runs with the",
        "controller's RTL in d_cosim and the drawn core extracted. Section 3 is",
        "composed from the long pulse as described there.", ""]
    if summary:
        text += [f"The runs went {summary['jobs']} side by side on one core each and took "
                 f"{summary['wall_s'] / 60:.1f} minutes of wall time",
                 f"and {summary['cpu_s'] / 60:.1f} minutes of CPU time. The table below lists each run.", ""]
    rows = []
    for name in plan():
        record = records.get(name) or {}
        if name not in failures:
            state = "done"
        elif "stop_us" in results.get(name, {}):
            state = f"stalled at {results[name]['stop_us']:.1f} us"
        else:
            state = "failed"
        rows.append([name, f"{record.get('wall_s', 0):.0f}", f"{record.get('cpu_s', 0):.0f}", state])
    text += table(["Run", "Wall (s)", "CPU (s)", "State"], rows)
    if failures:
        text += ["The runs below failed, with the cause that their logs give:", ""]
        text += [f"- {name}: {reason}" for name, reason in sorted(failures.items())]
        text.append("")
    else:
        text += ["Every run ended and gave its figures.", ""]
    return text


def document(results, failures, records, curves, deficits, checks, command, summary):
    title = "dip_led_current_sense PWM dimming"
    text = ["=" * len(title), title, "=" * len(title), "",
            ".. Generated by python3 -m dip_led_current_sense.dimming from the runs of",
            "   make dimming; do not edit.", ""]
    text += operation_section()
    text += corner_section(results, failures)
    if curves:
        text += curve_section(results, curves, deficits, checks, command)
    else:
        text += heading("3. Dimming curve") + ["The curve was not composed, because the long pulse failed (section 5).", ""]
    text += check_section(checks)
    text += run_section(results, failures, records, command, summary)
    return "\n".join(text).rstrip() + "\n"


# ------------------------------------------------------------
# Commands
# ------------------------------------------------------------
def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD"]).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        raise MeasurementError("the commit of the checkout cannot be read") from None
    return commit + (" with uncommitted changes" if changed else "")


def report(folder, target, picture, command):
    results, failures, records, long_wave = analyse(folder)
    try:
        summary = json.loads((folder / "runs.json").read_text())
        summary["commit"], summary["wall_s"], summary["cpu_s"]
    except (OSError, ValueError, KeyError):
        summary = None
        failures["runs"] = "the runs left no summary of their commit and times"
    curves, deficits, checks = {}, {}, {}
    if long_wave is not None:
        (curves, deficits), checks = curve(long_wave), comparison(results, long_wave)
        source = f"{command}, commit {summary['commit']}" if summary else command
        plot(results[LONG_RUN]["tmin_us"] * 1e-6, curves, checks, picture, source)
    Path(target).write_text(document(results, failures, records, curves, deficits, checks, command, summary))
    return results, failures, curves, checks


def post_figures(folder, supply):
    """Figures that the bench prints into its run log."""
    wave = read_wrdata(Path(folder) / WAVEFORM, COLUMNS)
    return run_figures(wave["time"], wave["v(dim)"], wave["v(drv)"], wave[CURRENT], supply)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minimum DIM-high time and PWM dimming curve.")
    commands = parser.add_subparsers(dest="command", required=True)
    simulate_parser = commands.add_parser("simulate", help="run every dimming simulation")
    simulate_parser.add_argument("folder")
    simulate_parser.add_argument("-j", "--jobs", type=int, default=3)
    report_parser = commands.add_parser("report", help="write the result document and plot")
    report_parser.add_argument("folder")
    report_parser.add_argument("target")
    report_parser.add_argument("picture")
    report_parser.add_argument("--command", default="make dimming")
    figures_parser = commands.add_parser("figures", help="print the figures of one run (bench post)")
    figures_parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    figures_parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)

    if args.command == "simulate":
        records = simulate_all(Path(args.folder), args.jobs)
        failed = [name for name, record in records.items() if record["returncode"] != 0]
        for name in failed:
            print(f"dimming: {name} ended with {records[name]['returncode']}, see {args.folder}/{name}.log",
                  file=sys.stderr)
        return 1 if failed else 0

    if args.command == "figures":
        if not args.folder or args.vdd is None:
            parser.error("the run folder and VIN come from SIGNOFF_DIR and SIGNOFF_VDD, or --folder and --vdd")
        try:
            print(format_figures(post_figures(args.folder, float(args.vdd))))
        except MeasurementError as error:
            print(f"dimming: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        results, failures, curves, checks = report(Path(args.folder), args.target, args.picture, args.command)
    except MeasurementError as error:
        print(f"dimming: {error}", file=sys.stderr)
        return 1
    for name, reason in sorted(failures.items()):
        print(f"dimming: {name}: {reason}", file=sys.stderr)
    print(f"wrote {args.target}" + (f" and {args.picture}" if curves else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
