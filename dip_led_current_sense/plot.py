# ------------------------------------------------------------
# plot.py  inductor current and DRV of a loop run
# ------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from .measure import MeasurementError, format_figures, loop_figures, read_wrdata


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a loop run and print its figures.")
    parser.add_argument("waveform")
    parser.add_argument("target")
    parser.add_argument("--vdd", type=float, default=5.0)
    args = parser.parse_args(argv)
    try:
        print(format_figures(plot_loop(args.waveform, args.target, args.vdd)))
    except MeasurementError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.target} from {args.waveform}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
