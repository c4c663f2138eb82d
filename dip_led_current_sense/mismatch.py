# ------------------------------------------------------------
# mismatch.py  trip statistics over mismatch samples
# ------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, format_figures

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def sample_figures(folder):
    """vhi_mv and vlo_mv of every sample folder of the trip bench, in sample order."""
    folders = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasurementError(f"{folder}: no sample folders")
    samples = []
    for path in folders:
        try:
            text = (path / "post.log").read_text()
        except OSError as error:
            raise MeasurementError(f"{path.name}: {error}") from None
        found = {}
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{path.name}: unreadable line {line.strip()!r}") from None
        if "vhi_mv" not in found or "vlo_mv" not in found:
            raise MeasurementError(f"{path.name}: vhi_mv or vlo_mv missing")
        samples.append((found["vhi_mv"], found["vlo_mv"]))
    return np.array(samples)


def statistics(samples):
    """Sigmas (sample standard deviation) of each trip, their midpoint and the hysteresis."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 2 or len(samples) < 3:
        raise MeasurementError("at least three samples of two trips are needed")
    upper, lower = samples[:, 0], samples[:, 1]
    midpoint, hysteresis = (upper + lower) / 2, upper - lower
    return {
        "samples": float(len(samples)),
        "vhi_mean_mv": float(np.mean(upper)),
        "vlo_mean_mv": float(np.mean(lower)),
        "vhi_sigma_mv": float(np.std(upper, ddof=1)),
        "vlo_sigma_mv": float(np.std(lower, ddof=1)),
        "midpoint_sigma_mv": float(np.std(midpoint, ddof=1)),
        "midpoint_sigma_pct": float(100 * np.std(midpoint, ddof=1) / np.mean(midpoint)),
        "hysteresis_sigma_mv": float(np.std(hysteresis, ddof=1)),
        "trip_correlation": float(np.corrcoef(upper, lower)[0, 1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dip_led_current_sense.mismatch")
    parser.add_argument("folder", type=Path, help="the trip bench's run folder of a --samples run")
    arguments = parser.parse_args(argv)
    try:
        print(format_figures(statistics(sample_figures(arguments.folder))))
    except MeasurementError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
