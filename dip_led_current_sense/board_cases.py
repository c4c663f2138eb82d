# ------------------------------------------------------------
# board_cases.py  board events rerun at tt, outside CI
# ------------------------------------------------------------
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np

from .dimming import revision
from .figures import SWITCH_HIGH_V, SWITCH_LOW_V
from .measure import MeasurementError, average, edges, format_figures, read_wrdata

CONFIG  = "benches/board_cases.toml"
CORNER  = "tt"
CURRENT = "i(v.xpower.vled)"
RUNT_S  = 100e-9
DIM_LOW_V, DIM_HIGH_V = 0.7, 1.0

# Dip runs: level and return time
DIPS = {f"vin_dip_{level:.1f}v_{ramp * 1e6:g}us": (level, ramp)
        for level in (2.5, 1.0) for ramp in (1e-6, 200e-6)}
DIP_START_S = 80e-6


# ------------------------------------------------------------
# Runs
# ------------------------------------------------------------
def plan():
    runs = {"dim_glitch": ("dim_glitch", [])}
    for name, (level, ramp) in DIPS.items():
        runs[name] = ("vin_dip", ["--at", f"dip_level={level:g}", "--at", f"dip_return={ramp:.6g}"])
    return runs


def simulate(folder, jobs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "runs.json").write_text(json.dumps({"commit": revision()}, indent=1))

    def one(name, bench, arguments):
        command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, *arguments, "-j", "1",
                   "--out", str(folder / name)]
        with open(folder / f"{name}.log", "w") as log:
            return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(one, name, *run) for name, run in plan().items()}
        return {name: future.result() for name, future in futures.items()}


def waveform(folder, bench, columns):
    """The bench's waveform in a run folder of signoff sim --out, or in the run's own folder."""
    found = sorted(Path(folder).glob(f"spec/{bench}/*/{bench}.txt")) or sorted(Path(folder).glob(f"{bench}.txt"))
    if len(found) != 1:
        raise MeasurementError(f"{folder}: {len(found)} waveform files, one expected")
    return read_wrdata(found[0], columns)


# ------------------------------------------------------------
# Figures
# ------------------------------------------------------------
def pulses(time, drive):
    """DRV edges at the switch's threshold, and the high pulses shorter than RUNT_S."""
    found = edges(time, drive, SWITCH_LOW_V, SWITCH_HIGH_V)
    runts = sum(1 for first, second in zip(found, found[1:])
                if first[1] > 0 and second[1] < 0 and second[0] - first[0] < RUNT_S)
    return found, runts


def cycle_average(time, current, rises):
    if len(rises) < 2:
        raise MeasurementError("fewer than two DRV rises in the window")
    return average(time, current, rises[0], rises[-1])


def dim_glitch(folder):
    wave = waveform(folder, "dim_glitch", ["v(dim)", "v(drv)", CURRENT])
    time, dim, drive, current = wave["time"], wave["v(dim)"], wave["v(drv)"], wave[CURRENT]
    dim_edges = [edge for edge in edges(time, dim, DIM_LOW_V, DIM_HIGH_V) if edge[0] > 10e-9]
    if [direction for _, direction in dim_edges] != [-1, +1]:
        raise MeasurementError(f"DIM gave edges {[d for _, d in dim_edges]}, one glitch expected")
    glitch_fall, glitch_rise = dim_edges[0][0], dim_edges[1][0]
    found, runts = pulses(time, drive)
    falls = [when for when, direction in found if direction < 0 and when >= glitch_fall]
    rises = [when for when, direction in found if direction > 0 and when >= glitch_fall]
    if not falls or not rises:
        raise MeasurementError("DRV did not fall and rise again after the glitch")
    before = [when for when, direction in found if direction > 0 and when < glitch_fall]
    after = [when for when, direction in found if direction > 0 and when > glitch_rise]
    return {
        "dim_low_ns": 1e9 * (glitch_rise - glitch_fall),
        "drv_stop_ns": 1e9 * (falls[0] - glitch_fall),
        "drv_gap_ns": 1e9 * (rises[0] - falls[0]),
        "runts": runts,
        "iavg_before_a": cycle_average(time, current, before[1:]),
        "iavg_after_a": cycle_average(time, current, after),
        "ipeak_after_a": float(np.max(current[time > glitch_fall])),
    }


def vin_dip(folder):
    wave = waveform(folder, "vin_dip", ["v(vin)", "v(drv)", CURRENT, "v(xdut.vin_ok)"])
    time, vin, drive, current, ready = (wave[key] for key in ("time", "v(vin)", "v(drv)", CURRENT,
                                                              "v(xdut.vin_ok)"))
    found, runts = pulses(time, drive)
    ready_edges = edges(time, ready, SWITCH_LOW_V, SWITCH_HIGH_V)
    lost = [when for when, direction in ready_edges if direction < 0 and when > DIP_START_S]
    back = [when for when, direction in ready_edges if direction > 0 and when > DIP_START_S]
    if not lost or not back:
        raise MeasurementError("VIN_OK did not fall and rise again around the dip")
    last_fall = [when for when, direction in found if direction < 0 and DIP_START_S < when <= back[0]]
    first_rise = [when for when, direction in found if direction > 0 and when > back[0]]
    during = sum(1 for when, direction in found if direction > 0 and lost[0] < when < back[0])
    return {
        "vin_ok_fall_v": float(np.interp(lost[0], time, vin)),
        "vin_ok_rise_v": float(np.interp(back[0], time, vin)),
        "drv_stop_us": 1e6 * (last_fall[-1] - lost[0]) if last_fall else float("nan"),
        "locked_rises": during,
        "resume_us": 1e6 * (first_rise[0] - back[0]) if first_rise else float("nan"),
        "runts": runts,
        "ipeak_after_a": float(np.max(current[time > back[0]])),
    }


# ------------------------------------------------------------
# Report
# ------------------------------------------------------------
LABELS = {
    "dim_low_ns":     "DIM low (ns)",
    "drv_stop_ns":    "DIM fall to DRV fall (ns)",
    "drv_gap_ns":     "DRV low gap (ns)",
    "runts":          "DRV pulses under 100 ns",
    "iavg_before_a":  "average current before, whole cycles (A)",
    "iavg_after_a":   "average current after, whole cycles (A)",
    "ipeak_after_a":  "peak current after the event (A)",
    "vin_ok_fall_v":  "VIN at the VIN_OK fall (V)",
    "vin_ok_rise_v":  "VIN at the VIN_OK rise (V)",
    "drv_stop_us":    "VIN_OK fall to the last DRV fall (us)",
    "locked_rises":   "DRV rises while VIN_OK is low",
    "resume_us":      "VIN_OK rise to the first DRV rise (us)",
}
BENCHES = {"dim_glitch": dim_glitch, "vin_dip": vin_dip}


def describe(name):
    if name == "dim_glitch":
        return "DIM low for 100 ns inside an on-phase, regulating at VIN 5.0 V"
    level, ramp = DIPS[name]
    return f"VIN from 5.0 V to {level:.1f} V in 1 us, 50 us there, back over {ramp * 1e6:g} us"


def report(folder, target, command):
    try:
        commit = json.loads((folder / "runs.json").read_text())["commit"]
    except (OSError, ValueError, KeyError) as error:
        print(f"board_cases: no commit recorded by the runs: {error}", file=sys.stderr)
        return 1
    results, failed = {}, {}
    for name in plan():
        try:
            results[name] = BENCHES[plan()[name][0]](folder / name)
        except MeasurementError as error:
            failed[name] = str(error)
    title = "dip_led_current_sense board cases"
    text = ["=" * len(title), title, "=" * len(title), "",
            ".. Generated by python3 -m dip_led_current_sense.board_cases from the runs of",
            "   make board_cases; do not edit.", "",
            "The whole converter was run through the board events that standby and the",
            f"lockout change, at tt on {date.today().isoformat()} by ``{command}`` at",
            f"commit {commit}, outside CI, with the sensor and comparator extracted.",
            f"DRV edges are read at the switch's threshold ({SWITCH_LOW_V:g} V and {SWITCH_HIGH_V:g} V).", ""]
    for number, (name, figures) in enumerate(results.items(), start=1):
        heading = f"{number}. {describe(name)}"
        text += [heading, "=" * len(heading), "", "The run gave the figures below.", "",
                 ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Value"]
        for key, value in figures.items():
            shown = f"{value:d}" if isinstance(value, int) else ("none" if not np.isfinite(value) else f"{value:.4g}")
            text += [f"   * - {LABELS[key]}", f"     - {shown}"]
        text.append("")
    heading = f"{len(results) + 1}. Runs without a result"
    text += [heading, "=" * len(heading), ""]
    if failed:
        text.append("The runs below left no figures:")
        text.append("")
        text += [f"- {describe(name)}: {reason}" for name, reason in failed.items()]
    else:
        text.append("Every run left its figures.")
    Path(target).write_text("\n".join(text) + "\n")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Board events at tt, outside CI.")
    sub = parser.add_subparsers(dest="step", required=True)
    run = sub.add_parser("simulate")
    run.add_argument("folder")
    run.add_argument("-j", "--jobs", type=int, default=3)
    page = sub.add_parser("report")
    page.add_argument("folder")
    page.add_argument("target")
    page.add_argument("--command", default="make board_cases")
    figures = sub.add_parser("figures", help="print one run's figures, as the bench's post step")
    figures.add_argument("bench", choices=sorted(BENCHES))
    figures.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.step == "figures":
        try:
            print(format_figures({key: float(value) for key, value in BENCHES[args.bench](args.folder).items()
                                  if np.isfinite(value)}))
        except MeasurementError as error:
            print(f"{args.bench}: {error}", file=sys.stderr)
            return 1
        return 0
    if args.step == "simulate":
        codes = simulate(Path(args.folder), args.jobs)
        return 1 if any(codes.values()) else 0
    return report(Path(args.folder), args.target, args.command)


if __name__ == "__main__":
    sys.exit(main())
