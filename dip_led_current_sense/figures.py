# ------------------------------------------------------------
# figures.py  figures of a bench from its waveform file
# ------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasurementError, MissingFigure, edges, first_steady_high, format_figures, logic_edges,
                      loop_figures, read_wrdata, trip_figures)

# Instants and levels of the benches, as their decks drive them
TRIP_RAMP_S = 5e-6
STARTUP_HOLD_S = 1e-6
LOSS_SHARE = 0.95
SUPPLY_RAMP_S = 40e-6
SWITCH_LOW_V = 0.3
SWITCH_HIGH_V = 1.0


def loop(folder, supply):
    wave = read_wrdata(folder / "loop.txt", ["v(drv)", "i(v.xpower.vled)"])
    return loop_figures(wave["time"], wave["v(drv)"], wave["i(v.xpower.vled)"], supply)


def trip(folder, supply):
    wave = read_wrdata(folder / "trip.txt", ["v(drv)", "v(vin,cs)"])
    return trip_figures(wave["time"], wave["v(drv)"], wave["v(vin,cs)"], supply, start=TRIP_RAMP_S)


def startup(folder, supply):
    """DRV's first steady high with the bias settled.

    A reference that never settles leaves drv_high_us out, so its row is not
    measured, and the deck's own bias figures of the same run still count.
    """
    wave = read_wrdata(folder / "startup.txt", ["v(drv)", "bias_error"])
    settled = wave["bias_error"] <= 0.05
    try:
        start = first_steady_high(wave["time"], wave["v(drv)"], supply, settled, STARTUP_HOLD_S)
    except MeasurementError as error:
        raise MissingFigure("drv_high_us", str(error)) from None
    return {"drv_high_us": 1e6 * start}


def supply_loss(folder, supply):
    """Time from the start of the VDD18 collapse to the last DRV fall, and DRV pulses without VDD18."""
    wave = read_wrdata(folder / "supply.txt", ["v(drv)", "v(vdd18)"])
    time, drive, logic = wave["time"], wave["v(drv)"], wave["v(vdd18)"]
    if time[-1] <= SUPPLY_RAMP_S:
        raise MeasurementError("the supply bench stopped before its VIN ramp")
    lost = np.flatnonzero(logic < LOSS_SHARE * logic[0])
    if not len(lost) or time[lost[0]] >= SUPPLY_RAMP_S:
        raise MeasurementError("VDD18 never collapsed while regulating")
    first = lost[0]
    level = LOSS_SHARE * logic[0]
    loss = float(np.interp(level, [logic[first], logic[first - 1]], [time[first], time[first - 1]])) if first else time[0]

    regulating = time < SUPPLY_RAMP_S
    falls = [when for when, direction in logic_edges(time[regulating], drive[regulating], supply)
             if when >= loss and direction < 0]
    if drive[regulating][-1] >= 0.5 * supply:
        stop = SUPPLY_RAMP_S
    else:
        stop = falls[-1] if falls else loss

    # Any DRV excursion past the switch's threshold counts while VDD18 is absent.
    ramp = ~regulating
    pulses = sum(1 for _, direction in edges(time[ramp], drive[ramp], SWITCH_LOW_V, SWITCH_HIGH_V) if direction > 0)
    if drive[ramp][0] >= SWITCH_HIGH_V:
        pulses += 1
    return {"drv_stop_us": 1e6 * (stop - loss), "drv_pulses": float(pulses)}


BENCHES = {"loop": loop, "trip": trip, "startup": startup, "supply": supply_loss}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        parser.error("the run folder and VIN come from SIGNOFF_DIR and SIGNOFF_VDD, or --folder and --vdd")
    try:
        print(format_figures(BENCHES[args.bench](Path(args.folder), float(args.vdd))))
    except MissingFigure as missing:
        print(f"{args.bench}: {missing.name} not measured: {missing}", file=sys.stderr)
        return 0
    except MeasurementError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
