# ------------------------------------------------------------
# plot.py  waveform plots of the loop and lockout runs
# ------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from .measure import MeasurementError, edges, format_figures, loop_figures, read_wrdata


def plot_loop(path, target, supply):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = read_wrdata(path, ["v(drv)", "i(v.xpower.vled)"])
    time_us = wave["time"] * 1e6
    figure, (current_axis, drive_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100,
                                                      gridspec_kw={"height_ratios": [2, 1]})
    current_axis.plot(time_us, wave["i(v.xpower.vled)"], color="tab:blue", linewidth=1)
    current_axis.axhline(1.05, color="grey", linestyle=":", linewidth=0.8)
    current_axis.axhline(0.95, color="grey", linestyle=":", linewidth=0.8)
    current_axis.set_ylabel("inductor current (A)")
    current_axis.grid(alpha=0.3)
    drive_axis.plot(time_us, wave["v(drv)"], color="tab:red", linewidth=1)
    drive_axis.set_ylabel("DRV (V)")
    drive_axis.set_xlabel("time (us)")
    drive_axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    return loop_figures(wave["time"], wave["v(drv)"], wave["i(v.xpower.vled)"], supply)


def plot_uvlo(path, target):
    """VIN, VIN_OK and DRV on the lockout's slow ramp; returns the instants DRV rose and fell."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = read_wrdata(path, ["v(vin)", "v(xdut.vin_ok)", "v(drv)"])
    time_us = wave["time"] * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.5), dpi=100)
    axis.plot(time_us, wave["v(vin)"], color="black", linewidth=1, label="VIN")
    axis.plot(time_us, wave["v(xdut.vin_ok)"], color="tab:green", linewidth=1, label="VIN_OK")
    axis.plot(time_us, wave["v(drv)"], color="tab:red", linewidth=1, linestyle="--", label="DRV")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.legend(loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    found = edges(wave["time"], wave["v(drv)"], 0.3, 1.0)
    return {f"drv_{'rise' if direction > 0 else 'fall'}_{index}_us": 1e6 * when
            for index, (when, direction) in enumerate(found)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a loop or lockout run and print its figures.")
    parser.add_argument("waveform")
    parser.add_argument("target")
    parser.add_argument("--vdd", type=float, default=5.0)
    parser.add_argument("--bench", choices=["loop", "uvlo"], default="loop")
    args = parser.parse_args(argv)
    try:
        if args.bench == "uvlo":
            print(format_figures(plot_uvlo(args.waveform, args.target)))
        else:
            print(format_figures(plot_loop(args.waveform, args.target, args.vdd)))
    except MeasurementError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.target} from {args.waveform}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
