# ------------------------------------------------------------
# records.py  datasheet curves and tables from the model runs
# ------------------------------------------------------------
import argparse
import dataclasses
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from . import model
from .model import SUPPLIES
from .model_bench import slopes_at

ROOT = Path(__file__).resolve().parents[1]
CORNER_FILES = (ROOT / "signoff" / "dip_led_current_sense.limits.toml", ROOT / "benches" / "records.toml")

# Typical process over temperature, with the lock's tt at 27 C
LOCK_CORNERS        = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TEMPERATURE_RUNS    = ("tt_m40", "tt_0", "tt_70", "tt_105")
TEMPERATURE_CORNERS = ("tt_m40", "tt_0", "tt", "tt_70", "tt_105")
ALL_CORNERS         = LOCK_CORNERS + TEMPERATURE_RUNS

# Sweeps
VIN_SWEEP_V      = np.round(np.arange(4.5, 5.5001, 0.05), 3)
INDUCTOR_SWEEP_H = np.linspace(22e-6, 100e-6, 40)
LED_DROP_SWEEP_V = np.round(np.arange(2.8, 3.6001, 0.02), 3)
LED_DROP_AT_A    = 1.0

# Figures that every model run prints and that the records read
NEEDED_FIGURES = ("static_high_mv", "static_low_mv", "hysteresis_ratio", "delay_high_base_ns",
                  "delay_high_spread_ns", "delay_high_residual_ns", "delay_low_base_ns", "delay_low_spread_ns",
                  "delay_low_residual_ns", "switch_off_ns", "switch_on_ns", "iavg_4v5_a", "iavg_5v0_a",
                  "iavg_5v5_a", "fsw_4v5_khz", "fsw_5v0_khz", "fsw_5v5_khz", "jitter_high_ns_estimate",
                  "jitter_low_ns_estimate", "sense_noise_uv_estimate")

# Printed figures carry six significant digits.
AGREEMENT = 2e-5

FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class RecordError(Exception):
    """A model run that left no usable parameters or figures."""


@dataclasses.dataclass(frozen=True)
class Run:
    corner: str
    parameters: model.Parameters
    figures: dict


# ------------------------------------------------------------
# Run folders
# ------------------------------------------------------------
def supply_tag(supply):
    return f"{supply:.1f}".replace(".", "v")


def finite_or_nan(text):
    try:
        value = float(text)
    except ValueError:
        return math.nan
    return value if math.isfinite(value) else math.nan


def read_figures(path):
    """The `name = value` lines of a command bench's log; any other line is an error."""
    name = Path(path).name
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise RecordError(f"no {name}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match or math.isnan(finite_or_nan(match.group(2))):
            raise RecordError(f"{name}: line {number} is not a figure: {line.strip()!r}")
        if match.group(1) in figures:
            raise RecordError(f"{name}: {match.group(1)} is printed twice")
        figures[match.group(1)] = float(match.group(2))
    missing = [figure for figure in NEEDED_FIGURES if figure not in figures]
    if missing:
        raise RecordError(f"{name}: no {', '.join(missing)}")
    return figures


def model_figures(parameters):
    """The figures of a run that the model gives back from its own parameters."""
    sensor = parameters.sensor
    figures = {"static_high_mv": 1e3 * sensor.upper_trip(), "static_low_mv": 1e3 * sensor.lower_trip(),
               "hysteresis_ratio": sensor.hysteresis_ratio()}
    for supply in SUPPLIES:
        figures[f"iavg_{supply_tag(supply)}_a"] = model.average_current(parameters, supply)
    return figures


def load_run(folder, corner):
    """Parameters and figures of one corner's model run, checked against each other."""
    run = Path(folder) / "spec" / "model" / corner
    try:
        parameters = model.Parameters.from_json((run / "parameters.json").read_text())
    except OSError:
        raise RecordError("no parameters.json") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"parameters.json is unreadable ({error})") from None
    figures = read_figures(run / "command.log")

    for name, value in model_figures(parameters).items():
        if abs(value - figures[name]) > AGREEMENT * abs(value):
            raise RecordError(f"{name} is {figures[name]:.6g} in command.log and {value:.6g} from "
                              "parameters.json, so the two are not of one run")
    return Run(corner, parameters, figures)


def failure_cause(folder, log):
    """The last line of a failed run that says why, from the bench's log or the run's own, or None."""
    candidates = [Path(folder) / "spec" / "model" / Path(folder).name / "command.log", Path(log)]
    for path in candidates:
        try:
            lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
        except OSError:
            continue
        said = [line for line in lines if not FIGURE_LINE.match(line)]
        if said:
            return said[-1]
    return None


def corner_conditions(paths=CORNER_FILES):
    """Process, temperature, VIN, VDD18 and passives of every corner in the configurations."""
    conditions = {}
    for path in paths:
        with open(path, "rb") as stream:
            for corner in tomllib.load(stream).get("corner", []):
                conditions[corner["name"]] = {
                    "process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"],
                    "vdd18": corner.get("params", {}).get("vdd18", math.nan),
                    "passives": corner.get("res", "typical")}
    return conditions


# ------------------------------------------------------------
# Model sweeps
# ------------------------------------------------------------
def with_inductor(parameters, henries):
    return dataclasses.replace(parameters, board=dataclasses.replace(parameters.board, inductor_h=henries))


def with_led_drop(parameters, drop_v, at_a=LED_DROP_AT_A):
    """The same board with its LED's curve shifted so that it drops drop_v at at_a."""
    board = parameters.board
    shift = drop_v - board.led_drop(at_a)
    shifted = dataclasses.replace(board, led_drop_v=tuple(value + shift for value in board.led_drop_v))
    return dataclasses.replace(parameters, board=shifted)


def vanishing_led_drop(parameters, supply, at_a=LED_DROP_AT_A):
    """LED drop at at_a for which the rising slope at the static upper trip is zero.

    A larger drop leaves the switch unable to raise the current to the
    upper trip at this VIN.
    """
    board = parameters.board
    high = parameters.sensor.upper_trip() / board.sense_ohm
    series = board.source_ohm + board.sense_ohm + board.winding_ohm + board.switch_resistance(supply)
    return board.led_drop(at_a) + supply - high * series - board.led_drop(high)



def average_or_nan(parameters, supply):
    """Average current (A), or nan where VIN cannot raise the current to the upper trip."""
    board = parameters.board
    if board.rising_slope(supply, parameters.sensor.upper_trip() / board.sense_ohm) <= 0:
        return math.nan
    return model.average_current(parameters, supply)


def inside_delay_fit(parameters, supply):
    """Whether both sense slopes at this VIN lie within the slopes of the delay runs."""
    rise, fall = slopes_at(parameters, supply)
    upper, lower = parameters.upper_delay.slopes_mv_us, parameters.lower_delay.slopes_mv_us
    return min(upper) <= rise <= max(upper) and min(lower) <= fall <= max(lower)


def sweep(cases):
    """Average current and delay-fit coverage for each (parameters, VIN) case."""
    currents, covered = [], []
    for parameters, supply in cases:
        currents.append(average_or_nan(parameters, supply))
        covered.append(math.isfinite(currents[-1]) and inside_delay_fit(parameters, supply))
    return np.array(currents), np.array(covered)


def key_numbers(run):
    """One row of the datasheet tables for a run."""
    parameters, figures = run.parameters, run.figures
    row = {"static_high_mv": figures["static_high_mv"], "static_low_mv": figures["static_low_mv"],
           "hysteresis_mv": figures["static_high_mv"] - figures["static_low_mv"],
           "hysteresis_ratio": figures["hysteresis_ratio"],
           "switch_off_ns": figures["switch_off_ns"], "switch_on_ns": figures["switch_on_ns"]}
    for trip, fit in (("high", parameters.upper_delay), ("low", parameters.lower_delay)):
        row[f"delay_{trip}_base_ns"] = fit.base_ns
        row[f"delay_{trip}_spread_ns"] = fit.spread_ns
        row[f"delay_{trip}_residual_ns"] = fit.worst_residual_ns()
    for supply in SUPPLIES:
        tag = supply_tag(supply)
        row[f"iavg_{tag}_a"] = figures[f"iavg_{tag}_a"]
        row[f"fsw_{tag}_khz"] = figures[f"fsw_{tag}_khz"]
    for name in ("jitter_high_ns_estimate", "jitter_low_ns_estimate", "sense_noise_uv_estimate"):
        row[name] = figures[name]
    return row


# ------------------------------------------------------------
# Plots
# ------------------------------------------------------------
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan",
                  "ff_hot": "tab:orange"}
SUPPLY_COLOURS = {4.5: "tab:blue", 5.0: "black", 5.5: "tab:red"}
EXTRAPOLATED = "delay fit extrapolated"


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 7.5})
    return plt


def save(plt, figure, path, stamp):
    figure.text(0.995, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": "python3 -m dip_led_current_sense.records",
                                            "Description": stamp})
    plt.close(figure)


def plot_covered(axis, x, y, covered, colour, label):
    """A curve, solid where the delay fit holds its measured slopes and dashed where it is extrapolated."""
    axis.plot(x, y, color=colour, linewidth=0.8, linestyle="--")
    axis.plot(x, np.where(covered, y, np.nan), color=colour, linewidth=1.5, label=label)


def extrapolation_key(axis):
    axis.plot([], [], color="grey", linewidth=0.8, linestyle="--", label=EXTRAPOLATED)


def plot_supply(runs, path, stamp):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    for corner in LOCK_CORNERS:
        if corner not in runs:
            continue
        run = runs[corner]
        currents, covered = sweep((run.parameters, supply) for supply in VIN_SWEEP_V)
        plot_covered(axis, VIN_SWEEP_V, 1e3 * currents, covered, CORNER_COLOURS[corner], corner)
        axis.plot(SUPPLIES, [1e3 * run.figures[f"iavg_{supply_tag(supply)}_a"] for supply in SUPPLIES], "o",
                  color=CORNER_COLOURS[corner], markersize=3)
    extrapolation_key(axis)
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("average LED current (mA)")
    axis.set_title("Average LED current against VIN at the corners of the lock (model)")
    axis.grid(alpha=0.3)
    axis.legend(ncol=3)
    save(plt, figure, path, stamp)


def plot_temperature(runs, conditions, path, stamp):
    corners = sorted((corner for corner in TEMPERATURE_CORNERS if corner in runs),
                     key=lambda corner: conditions[corner]["temp"])
    temperatures = [conditions[corner]["temp"] for corner in corners]
    plt = pyplot()
    figure, (upper_axis, lower_axis) = plt.subplots(2, 1, sharex=True, figsize=(5.6, 3.6))
    upper_axis.plot(temperatures, [runs[corner].figures["static_high_mv"] for corner in corners], "o-",
                    color="tab:red", markersize=4)
    lower_axis.plot(temperatures, [runs[corner].figures["static_low_mv"] for corner in corners], "o-",
                    color="tab:blue", markersize=4)
    upper_axis.set_ylabel("upper trip (mV)")
    lower_axis.set_ylabel("lower trip (mV)")
    lower_axis.set_xlabel("temperature (C)")
    upper_axis.set_title("Static trips, typical process, VIN 5.0 V (.dc block runs)")
    for axis in (upper_axis, lower_axis):
        axis.grid(alpha=0.3)
        axis.ticklabel_format(axis="y", useOffset=False)
    save(plt, figure, path, stamp)


def plot_delays(runs, path, stamp):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2))
    for axis, trip, name in ((axes[0], "upper_delay", "upper trip, rising"), (axes[1], "lower_delay",
                                                                              "lower trip, falling")):
        for corner in LOCK_CORNERS:
            if corner not in runs:
                continue
            fit = getattr(runs[corner].parameters, trip)
            low, high = min(fit.slopes_mv_us), max(fit.slopes_mv_us)
            wide = np.linspace(0.7 * low, 1.3 * high, 60)
            covered = (wide >= low) & (wide <= high)
            plot_covered(axis, wide, [fit.at(slope) for slope in wide], covered, CORNER_COLOURS[corner], corner)
            axis.plot(fit.slopes_mv_us, fit.delays_ns, "o", color=CORNER_COLOURS[corner], markersize=3.5)
        axis.set_title(name)
        axis.set_xlabel("sense slope (mV/us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("crossing to DRV (ns)")
    axes[1].plot([], [], color="grey", linewidth=0.8, linestyle="--", label="fit beyond the runs")
    axes[1].legend()
    figure.suptitle("Trip delay, measured (dots) and fitted t = base + spread/sqrt(S) (lines)", fontsize=9)
    save(plt, figure, path, stamp)


def plot_board_sweep(x, curves, marks, labels, path, stamp):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    for supply, (currents, covered) in curves.items():
        plot_covered(axis, x, 1e3 * currents, covered, SUPPLY_COLOURS[supply], f"VIN {supply:.1f} V")
    for supply, value in marks.items():
        axis.axvline(value, color=SUPPLY_COLOURS[supply], linestyle=":", linewidth=1)
        axis.annotate(f"no rise at {supply:.1f} V", (value, 0.02), xycoords=("data", "axes fraction"),
                      rotation=90, fontsize=7, color=SUPPLY_COLOURS[supply], ha="right", va="bottom")
    axis.axvline(labels["nominal"], color="grey", linewidth=0.8)
    extrapolation_key(axis)
    axis.set_xlabel(labels["x"])
    axis.set_ylabel("average LED current (mA)")
    axis.set_title(labels["title"])
    axis.grid(alpha=0.3)
    axis.legend(ncol=2)
    save(plt, figure, path, stamp)


def plot_inductor(parameters, path, stamp):
    curves = {supply: sweep((with_inductor(parameters, henries), supply) for henries in INDUCTOR_SWEEP_H)
              for supply in SUPPLIES}
    labels = {"x": "inductance (uH)", "nominal": 1e6 * parameters.board.inductor_h,
              "title": "Average LED current against inductance at tt (model)"}
    plot_board_sweep(1e6 * INDUCTOR_SWEEP_H, curves, {}, labels, path, stamp)


def plot_led_drop(parameters, path, stamp):
    curves = {supply: sweep((with_led_drop(parameters, drop), supply) for drop in LED_DROP_SWEEP_V)
              for supply in SUPPLIES}
    marks = {supply: vanishing_led_drop(parameters, supply) for supply in SUPPLIES}
    inside = {supply: value for supply, value in marks.items()
              if LED_DROP_SWEEP_V[0] <= value <= LED_DROP_SWEEP_V[-1]}
    labels = {"x": f"LED drop at {LED_DROP_AT_A:g} A (V)", "nominal": parameters.board.led_drop(LED_DROP_AT_A),
              "title": "Average LED current against LED drop at tt (model)"}
    plot_board_sweep(LED_DROP_SWEEP_V, curves, inside, labels, path, stamp)
    return marks


# ------------------------------------------------------------
# Document
# ------------------------------------------------------------
def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), 79).splitlines() + [""]


def table(columns, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [columns] + rows:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
    return lines + [""]


def figure_block(image, caption):
    return [f".. figure:: {image}", "", f"   {caption}", ""]


def document(runs, failed, conditions, images, marks, command, commit):
    """The reStructuredText page of the model records."""
    title = "dip_led_current_sense model records"
    numbers = {corner: key_numbers(run) for corner, run in runs.items()}
    ordered = [corner for corner in ALL_CORNERS if corner in runs]
    source = "model, parameters from the block runs on the extracted core"
    text = ["=" * len(title), title, "=" * len(title), "",
            ".. Generated by python3 -m dip_led_current_sense.records from the runs of",
            f"   {command}; do not edit.", ""]

    trips = ""
    if "tt" in numbers:
        trips = f", {numbers['tt']['static_high_mv']:.1f} mV and {numbers['tt']['static_low_mv']:.1f} mV at tt"
    text += paragraph(
        "The IP holds the average LED current of the 5 V hysteretic buck converter at 1.000 A.",
        "The sensor turns the drop on the 0.2 ohm sense resistor into a current, and the comparator",
        f"turns the switch off at the upper trip and on again at the lower trip{trips}.",
        "The records below take too long for CI, so every curve and every current in them comes",
        "from the loop model. The model's parameters come from block runs at each corner: static",
        "trips and sensor gain by .dc, trip delays against the sense slope by transient runs, the",
        "drops of the board's parts by .dc and the sense noise by .noise. In these runs the sensor",
        "and the comparator are simulated from their extracted layout (capacitance only), and the",
        "other blocks from their schematics.")
    text += paragraph(f"Every figure and table was made by ``{command}`` at commit ``{commit}``, outside CI,",
                      "with one model run for each corner.")

    text += heading("1. Conditions", "=")
    text += paragraph("The runs were made at the corners below. The five corners of the lock come first, then",
                      "the typical process over temperature, whose 27 C point is the lock's tt corner.")
    rows = [[corner, conditions[corner]["process"], f"{conditions[corner]['temp']}",
             f"{conditions[corner]['vdd']:.1f}", f"{conditions[corner]['vdd18']:.2f}",
             conditions[corner]["passives"]]
            for corner in ALL_CORNERS if corner in conditions]
    text += table(["Corner", "Process", "Temperature (C)", "VIN (V)", "VDD18 (V)", "Passives"], rows)

    text += heading("2. Average LED current", "=")
    text += paragraph("The model's average LED current and switching frequency at the three supplies of the",
                      "sign-off are listed below. The IP's block figures are taken at the corner's own VIN",
                      "and held over the supply sweep, while the board's switch resistance follows VIN.")
    columns = (["Corner"] + [f"I at {supply:.1f} V (A)" for supply in SUPPLIES]
               + [f"fsw at {supply:.1f} V (kHz)" for supply in SUPPLIES])
    rows = [[corner] + [f"{numbers[corner][f'iavg_{supply_tag(supply)}_a']:.4f}" for supply in SUPPLIES]
            + [f"{numbers[corner][f'fsw_{supply_tag(supply)}_khz']:.1f}" for supply in SUPPLIES]
            for corner in ordered]
    text += table(columns, rows)
    if "supply" in images:
        text += figure_block(images["supply"],
                             f"Average LED current against VIN at the five corners of the lock ({source}). "
                             "The dots are the run's own figures. A line is dashed where a sense slope lies "
                             "outside the slopes of the delay runs, so that the delay fit is extrapolated.")

    text += heading("3. Trip points", "=")
    text += paragraph("The static trips at the sense resistor come from the .dc runs with M10 forced on (upper",
                      "trip) and off (lower trip). The hysteresis ratio is the sensor's gain into the",
                      "comparator with M10 off over that with M10 on, nominally 21/19. The fine sweep steps",
                      "the sense drop by 40 uV, so trips that differ by less than about one step cannot be told",
                      "apart.")
    rows = [[corner, f"{numbers[corner]['static_high_mv']:.2f}", f"{numbers[corner]['static_low_mv']:.2f}",
             f"{numbers[corner]['hysteresis_mv']:.2f}", f"{numbers[corner]['hysteresis_ratio']:.4f}"]
            for corner in ordered]
    text += table(["Corner", "Upper trip (mV)", "Lower trip (mV)", "Hysteresis (mV)", "Hysteresis ratio"], rows)
    if "temperature" in images:
        text += figure_block(images["temperature"],
                             "Static trips against temperature at the typical process (model parameters, "
                             "from the .dc block runs on the extracted core).")

    text += heading("4. Trip delay", "=")
    text += paragraph("Each trip's delay runs from the crossing of its static trip to DRV at half VIN, and is",
                      "measured at three sense slopes S (mV/us). The model fits t = base + spread/sqrt(S) to",
                      "them and adds the delay from DRV to the switch node at half swing. The residual is",
                      "the largest distance of a measured delay from its fit.")
    names = ("delay_high_base_ns", "delay_high_spread_ns", "delay_high_residual_ns", "delay_low_base_ns",
             "delay_low_spread_ns", "delay_low_residual_ns", "switch_off_ns", "switch_on_ns")
    rows = [[corner] + [f"{numbers[corner][name]:.1f}" for name in names] for corner in ordered]
    text += table(["Corner", "Upper base (ns)", "Upper spread (ns)", "Upper residual (ns)", "Lower base (ns)",
                   "Lower spread (ns)", "Lower residual (ns)", "Switch off (ns)", "Switch on (ns)"], rows)
    growing = [corner for corner in ordered if numbers[corner]["delay_high_spread_ns"] < 0]
    if growing:
        text += paragraph(f"The upper trip's spread is negative at {', '.join(growing)}, so there the measured",
                          "delay grows with the slope over the span of the runs. Below that span the fit falls",
                          "towards zero, so the model's upper delay must not be read far below the slowest",
                          "measured slope.")
    if "delay" in images:
        text += figure_block(images["delay"],
                             f"Trip delay against sense slope at the five corners of the lock ({source}). "
                             "The dots are the measured delays and the lines the fit, dashed beyond the "
                             "measured slopes.")

    text += heading("5. Jitter estimate", "=")
    text += paragraph("The jitter figures below are estimates from .noise, because ngspice has no periodic",
                      "noise analysis. The input-referred sense noise at the lower trip, with M10 off, is",
                      "integrated from 1 kHz to 1/(2 t_low) and divided by each trip's sense slope at",
                      "VIN 5.0 V.")
    rows = [[corner, f"{numbers[corner]['sense_noise_uv_estimate']:.1f}",
             f"{numbers[corner]['jitter_high_ns_estimate']:.2f}",
             f"{numbers[corner]['jitter_low_ns_estimate']:.2f}"]
            for corner in ordered]
    text += table(["Corner", "Sense noise (uV rms)", "Upper-trip jitter (ns rms)", "Lower-trip jitter (ns rms)"],
                  rows)

    text += heading("6. Inductor and LED", "=")
    if "inductor" in images:
        low, high = LED_DROP_SWEEP_V[0], LED_DROP_SWEEP_V[-1]
        text += paragraph("The curves below keep the IP's parameters and the board of the tt run and change one",
                          f"part. The LED's curve is shifted as a whole, so that its drop at {LED_DROP_AT_A:g} A",
                          f"spans {low:.1f} to {high:.1f} V. The table gives the LED drop at which the rising",
                          "slope at the upper trip vanishes, so that the current can no longer reach the upper",
                          "trip.")
        rows = [[f"{supply:.1f}", f"{marks[supply]:.3f}", "yes" if low <= marks[supply] <= high else "no"]
                for supply in SUPPLIES]
        text += table(["VIN (V)", f"LED drop at {LED_DROP_AT_A:g} A (V)", "Inside the plotted range"], rows)
        text += figure_block(images["inductor"],
                             f"Average LED current against inductance at tt ({source}). The grey line is the "
                             f"board's {1e6 * runs['tt'].parameters.board.inductor_h:.0f} uH, and a line is "
                             "dashed where the delay fit is extrapolated.")
        text += figure_block(images["led_drop"],
                             f"Average LED current against the LED drop at {LED_DROP_AT_A:g} A at tt ({source}). "
                             "The grey line is the bench's white LED, a line is dashed where the delay fit "
                             "is extrapolated, and a dotted line marks a VIN that can no longer raise the "
                             "current to the upper trip.")
    else:
        text += paragraph("The board sweeps need the tt run, which left no result.")

    text += heading("7. Runs without a result", "=")
    if failed:
        text += paragraph("The runs below stopped without parameters or figures, so their corners are missing",
                          "from the tables and figures above:")
        text += [f"- {corner}: {reason}" for corner, reason in failed.items()]
    else:
        text += ["Every run left its parameters and figures."]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------
# Command
# ------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model records page and its plots from the runs.")
    parser.add_argument("runs", help="folder that holds one model run folder for each corner")
    parser.add_argument("target", help="reStructuredText file to write")
    parser.add_argument("plots", help="folder for the PNG files")
    parser.add_argument("--command", default="make records")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    runs_folder, target, plots = Path(args.runs), Path(args.target), Path(args.plots)

    runs, failed = {}, {}
    for corner in ALL_CORNERS:
        folder = runs_folder / corner
        try:
            runs[corner] = load_run(folder, corner)
        except RecordError as error:
            cause = failure_cause(folder, runs_folder / f"{corner}.log")
            failed[corner] = f"{error}, and the run left no log" if cause is None else f"{error} ({cause})"
    if not runs:
        print(f"records: no model run in {runs_folder} left a result", file=sys.stderr)
        return 1

    conditions = corner_conditions()
    stamp = f"model on block runs of the extracted core, {args.command} at {args.commit}"
    draw = [("supply", "records_iavg_vin.png", lambda path: plot_supply(runs, path, stamp)),
            ("temperature", "records_trips_temperature.png",
             lambda path: plot_temperature(runs, conditions, path, stamp)),
            ("delay", "records_delay_slope.png", lambda path: plot_delays(runs, path, stamp))]
    marks = {}
    if "tt" in runs:
        draw += [("inductor", "records_iavg_inductor.png",
                  lambda path: plot_inductor(runs["tt"].parameters, path, stamp)),
                 ("led_drop", "records_iavg_led_drop.png",
                  lambda path: marks.update(plot_led_drop(runs["tt"].parameters, path, stamp)))]
    images = {}
    for key, name, plot in draw:
        plot(plots / name)
        images[key] = Path(os.path.relpath(plots / name, target.parent)).as_posix()

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(document(runs, failed, conditions, images, marks, args.command, args.commit))
    print(f"wrote {target} and {len(images)} plots in {plots} from {len(runs)} runs")
    for corner, reason in failed.items():
        print(f"records: {corner}: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
