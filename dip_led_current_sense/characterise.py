# ------------------------------------------------------------
# characterise.py  block simulations that feed the model
# ------------------------------------------------------------
import math
import os
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasurementError, read_columns
from .model import Board, DelayFit, Parameters, Sensor

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# Sense slopes of the delay runs (mV/us), rising and falling in pairs.
# They span the converter's slopes at VIN 4.5 to 5.5 V.
DELAY_SLOPES = [(2.5, 12.0), (4.5, 14.0), (7.5, 16.0)]
DELAY_START_S = 1e-6
OVERSHOOT_S = 0.2e-6
OVERSHOOT_V = 0.2e-3
LOWER_START_V = 4e-3

# Band of the jitter estimate: below 1 kHz the noise moves both trips of
# many cycles alike, and above 1/(2*delay) the comparator cannot follow.
NOISE_LOW_HZ = 1e3


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    """Run folder, header, netlist, VIN and VDD18 of a command bench run by signoff."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD18"]))
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run the bench through signoff") from None


def require_controller():
    """The controller's RTL, compiled for d_cosim, must exist before a deck that cosimulates it."""
    if not (ROOT / "build" / "test_controller.vvp").is_file():
        raise SimulationError("build/test_controller.vvp is missing (make rtl)")


# ------------------------------------------------------------
# Runs
# ------------------------------------------------------------
def inlined(path, root):
    """A bench file with its .include $ROOT/... and @ROOT@/... lines replaced by their text.

    ngspice folds $ROOT to lower case inside included files, so every
    project file is inlined and the path made absolute.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(("$ROOT/", "@ROOT@/")):
            lines += inlined(root / words[1].split("/", 1)[1], root)
        else:
            lines.append(line.replace("$ROOT", str(root)).replace("@ROOT@", str(root)))
    return lines


def write_deck(template, folder, header, netlist, fields=None):
    text = "\n".join(inlined(BENCHES / template, ROOT)) + "\n"
    for name, value in {"HEADER": header, "NETLIST": netlist, **(fields or {})}.items():
        text = text.replace(f"@{name}@", str(value))
    if "@" in "".join(line for line in text.splitlines() if not line.lstrip().startswith("*")):
        raise SimulationError(f"{template}: a field was left unfilled")
    deck = Path(folder) / template.replace(".spice", ".sp")
    deck.write_text(text)
    return deck


def run_ngspice(deck, done_marker):
    """Run one deck in its folder; any error or a missing end marker fails."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / (deck.stem + ".log")).write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed or done_marker not in log:
        reason = failed[0] if failed else f"exit {result.returncode}, no '{done_marker}'"
        raise SimulationError(f"{deck.name}: {reason}")
    return log


def read_table(path, names):
    """Columns of a wrdata file by name; the first column is the scale, whatever its name."""
    return read_columns(path, names, scale="scale")


# ------------------------------------------------------------
# Measurements
# ------------------------------------------------------------
def crossing(scale, value, level, direction, start=None):
    """First point after start where value crosses level in the given direction (+1 up, -1 down).

    level may be an array of the same length (a moving threshold).
    """
    scale = np.asarray(scale, dtype=float)
    offset = np.asarray(value, dtype=float) - level
    if direction < 0:
        offset = -offset
    for index in range(1, len(scale)):
        if start is not None and scale[index] <= start:
            continue
        if offset[index - 1] < 0 <= offset[index]:
            share = -offset[index - 1] / (offset[index] - offset[index - 1])
            return float(scale[index - 1] + share * (scale[index] - scale[index - 1]))
    raise MeasurementError(f"no {'rising' if direction > 0 else 'falling'} crossing of {np.mean(level):.6g}"
                           + (f" after {start:.6g}" if start is not None else ""))


def linear_fit(x, y):
    """Slope and intercept of a least-squares line."""
    slope, intercept = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(slope), float(intercept)


def static_trip(fine):
    """Sense drop and ISNS where COMP crosses half VIN in a fine .dc sweep.

    In either forced state COMP is high below the trip and low above it.
    """
    order = np.argsort(fine["sense"])
    sense = fine["sense"][order]
    trip = crossing(sense, (fine["v(xdut.comp)"] - fine["v(half)"])[order], 0, -1)
    return trip, float(np.interp(trip, sense, fine["v(xdut.isns)"][order]))


def sensor_from_sweeps(high_coarse, high_fine, low_coarse, low_fine):
    """Gain, offset and thresholds of the sensor and comparator from the .dc sweeps."""
    gain_on, intercept_on = linear_fit(high_coarse["sense"], high_coarse["v(xdut.isns)"])
    gain_off, intercept_off = linear_fit(low_coarse["sense"], low_coarse["v(xdut.isns)"])
    offset = -(intercept_on / gain_on + intercept_off / gain_off) / 2

    upper, isns_upper = static_trip(high_fine)
    lower, isns_lower = static_trip(low_fine)
    sensor = Sensor(gain_on=gain_on, gain_off=gain_off, offset_v=offset,
                    threshold_on_v=gain_on * (upper - offset), threshold_off_v=gain_off * (lower - offset))
    return sensor, {"static_high_mv": 1e3 * upper, "static_low_mv": 1e3 * lower,
                    "isns_high_mv": 1e3 * isns_upper, "isns_low_mv": 1e3 * isns_lower,
                    "sensor_offset_on_mv": -1e3 * intercept_on / gain_on,
                    "sensor_offset_off_mv": -1e3 * intercept_off / gain_off}


def delay_ramps(upper, lower, slopes=DELAY_SLOPES):
    """Sense corners (s, V) of the delay run and the window of each measured trip.

    A first cycle at the middle slopes only sets the comparator's history,
    so that every measured rise follows a lower trip, as in the converter.
    Each ramp turns OVERSHOOT_S after its trip, about where the switch
    would turn the inductor's current.
    """
    level = lower - LOWER_START_V
    now = DELAY_START_S
    corners = [(0.0, level), (now, level)]
    windows = []
    for index, (rise, fall) in enumerate([slopes[len(slopes) // 2]] + list(slopes)):
        top = upper + rise * 1e3 * OVERSHOOT_S + OVERSHOOT_V
        begin = now
        now += (top - level) / (rise * 1e3)
        corners.append((now, top))
        if index:
            windows.append(("upper", rise, begin, now))
        bottom = lower - fall * 1e3 * OVERSHOOT_S - OVERSHOOT_V
        begin = now
        now += (top - bottom) / (fall * 1e3)
        corners.append((now, bottom))
        if index:
            windows.append(("lower", fall, begin, now))
        level = bottom
    return corners, windows, now + 0.2e-6


def delay_stimulus(corners):
    points = " ".join(f"{time * 1e6:.6f}u {level:.7f}" for time, level in corners)
    return ("* Generated by dip_led_current_sense.characterise for one delay run; do not edit.\n"
            f"vsense VIN CS_SOURCE dc {corners[0][1]:.7f} pwl({points})\n")


def trip_delays(wave, upper, lower, windows):
    """Crossing to DRV at half VIN, and DRV to the switch node at half VIN, for each window (ns)."""
    time, sense, supply, drive, switch = (wave["scale"], wave["sense"], wave["v(vin)"], wave["v(drv)"],
                                          wave["v(sw)"])
    half = supply / 2
    found = []
    for trip, slope, begin, end in windows:
        direction = +1 if trip == "upper" else -1
        level = upper if trip == "upper" else lower
        crossed = crossing(time, sense, level, direction, start=begin)
        driven = crossing(time, drive, half, -direction, start=begin)
        switched = crossing(time, switch, half, direction, start=driven)
        if driven < crossed:
            raise MeasurementError(f"DRV moved {1e9 * (crossed - driven):.1f} ns before the {trip} crossing")
        if switched > end + 0.2e-6 or crossed > end:
            raise MeasurementError(f"the {trip} trip at {slope} mV/us did not finish inside its ramp")
        found.append((trip, slope, 1e9 * (driven - crossed), 1e9 * (switched - driven)))
    return found


def jitter_estimate(frequency, density, band_high_hz, slope_mv_us):
    """RMS sense noise (V) over the band and the trip jitter (ns) it gives on a slope.

    density is the input-referred noise in V/sqrt(Hz).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("the noise density holds a negative or non-finite value")
    if frequency[0] > NOISE_LOW_HZ or frequency[-1] < band_high_hz:
        raise MeasurementError("the noise spectrum does not cover the band")
    inside = (frequency > NOISE_LOW_HZ) & (frequency < band_high_hz)
    band = np.concatenate([[NOISE_LOW_HZ], frequency[inside], [band_high_hz]])
    power_density = np.interp(np.log(band), np.log(frequency), density ** 2)
    power = float(np.trapezoid(power_density, band))
    rms = math.sqrt(power)
    return rms, 1e9 * rms / (slope_mv_us * 1e3)


def resistor_noise(devices_text, blocks):
    """Integrated noise of each poly resistor body and head inside the given instances.

    ngspice names them inoise_total_r.PATH.rbody (or .rhead) in its noise2 plot.
    """
    found = {}
    for line in devices_text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if not name.startswith("inoise_total_r.") or not name.endswith((".rbody", ".rhead")):
            continue
        path = name[len("inoise_total_r."):]
        if any(path.startswith(block) for block in blocks):
            try:
                found[path] = float(value)
            except ValueError:
                raise MeasurementError(f"unreadable noise line: {line.strip()}") from None
    return found


# ------------------------------------------------------------
# Characterisation at one corner
# ------------------------------------------------------------
def board_parts(folder, header):
    run_ngspice(write_deck("model_board.spice", folder, header, ""), "board run done")
    led = read_table(folder / "board_led.txt", ["v(led_a)"])
    diode = read_table(folder / "board_diode.txt", ["v(diode_a)"])
    switch = read_table(folder / "board_switch.txt", ["v(sw)"])
    return Board(led_current_a=tuple(led["scale"]), led_drop_v=tuple(led["v(led_a)"]),
                 diode_current_a=tuple(diode["scale"]), diode_drop_v=tuple(diode["v(diode_a)"]),
                 switch_supply_v=tuple(switch["scale"]), switch_ohm=tuple(switch["v(sw)"] / 1.0))


def static_trips(folder, header, netlist):
    run_ngspice(write_deck("model_static.spice", folder, header, netlist), "static sweeps done")
    names = ["sense", "v(xdut.isns)", "v(xdut.comp)", "v(half)"]
    sweeps = [read_table(folder / f"static_{name}.txt", names)
              for name in ("high_coarse", "high_fine", "low_coarse", "low_fine")]
    return sensor_from_sweeps(*sweeps)


def delays(folder, header, netlist, upper, lower):
    corners, windows, stop = delay_ramps(upper, lower)
    (folder / "delay_stimulus.spice").write_text(delay_stimulus(corners))
    run_ngspice(write_deck("model_delay.spice", folder, header, netlist, {"STOP": f"{stop * 1e6:.3f}u"}),
                "delay run done")
    wave = read_table(folder / "delay.txt", ["sense", "v(vin)", "v(drv)", "v(sw)"])
    found = trip_delays(wave, upper, lower, windows)
    upper_rows = [(slope, delay, switch) for trip, slope, delay, switch in found if trip == "upper"]
    lower_rows = [(slope, delay, switch) for trip, slope, delay, switch in found if trip == "lower"]
    return (DelayFit.fit([row[0] for row in upper_rows], [row[1] for row in upper_rows]),
            DelayFit.fit([row[0] for row in lower_rows], [row[1] for row in lower_rows]),
            float(np.mean([row[2] for row in upper_rows])), float(np.mean([row[2] for row in lower_rows])))


def noise(folder, header, netlist, lower, lower_delay_ns, slopes_mv_us):
    run_ngspice(write_deck("model_noise.spice", folder, header, netlist, {"SENSE": f"{lower:.7f}"}),
                "noise run done")
    spectrum = read_table(folder / "noise_spectrum.txt", ["inoise_spectrum"])
    band = 1 / (2 * lower_delay_ns * 1e-9)
    results = {}
    for name, slope in slopes_mv_us.items():
        rms, jitter = jitter_estimate(spectrum["scale"], spectrum["inoise_spectrum"], band, slope)
        results[f"jitter_{name}_ns_estimate"] = jitter
    results["sense_noise_uv_estimate"] = 1e6 * rms
    resistors = resistor_noise((folder / "noise_devices.txt").read_text(), ["xdut.xsensor.", "xdut.xcomp."])
    # Dummy segments, shorted at both ends, are silent; every other one must not be.
    if not all(math.isfinite(value) and value >= 0 for value in resistors.values()):
        raise MeasurementError("a poly resistor gives a negative or non-finite noise")
    noisy = sum(1 for value in resistors.values() if value > 0)
    if noisy == 0:
        raise MeasurementError("no poly resistor of the sensor or comparator makes noise in .noise")
    results["poly_resistors_with_noise"] = noisy
    return results


def characterise(folder, header, netlist):
    """Every block run at one corner; returns the model's parameters and the figures read."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    board = board_parts(folder, header)
    sensor, figures = static_trips(folder, header, netlist)
    upper, lower = sensor.upper_trip(), sensor.lower_trip()
    upper_delay, lower_delay, switch_off, switch_on = delays(folder, header, netlist, upper, lower)
    parameters = Parameters(sensor=sensor, upper_delay=upper_delay, lower_delay=lower_delay,
                            switch_off_ns=switch_off, switch_on_ns=switch_on, board=board)
    return parameters, figures
