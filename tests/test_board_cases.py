# ------------------------------------------------------------
# test_board_cases.py  board-event figures on known waveforms
# ------------------------------------------------------------
import numpy as np
import pytest

from dip_led_current_sense import board_cases
from dip_led_current_sense.measure import MeasurementError


def write(folder, bench, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / f"{bench}.txt").write_text("\n".join(lines) + "\n")


def square(time, highs, level):
    value = np.zeros_like(time)
    for start, end in highs:
        value[(time >= start) & (time < end)] = level
    return value


# ------------------------------------------------------------
# DIM glitch
# ------------------------------------------------------------
def glitch_run(tmp_path, runt=False):
    time = np.arange(0, 60e-6, 5e-9)
    highs = [(start, start + 4e-6) for start in np.arange(1e-6, 60e-6, 6e-6)]
    # the glitch cuts the on-phase that starts at 25 us for 100 ns
    highs = [(a, b) for a, b in highs if a != 25e-6] + [(25e-6, 27e-6), (27.1e-6, 29e-6)]
    if runt:
        highs.append((42e-6, 42.05e-6))
    dim = 1.8 - square(time, [(27e-6 - 5e-9, 27.1e-6 - 5e-9)], 1.8)
    dim[time < 2e-9] = 0.0
    drive = square(time, sorted(highs), 5.0)
    current = 1.0 + 0.05 * np.sin(2 * np.pi * time / 6e-6)
    write(tmp_path, "dim_glitch", {"time": time, "v(dim)": dim, "v(drv)": drive, board_cases.CURRENT: current})


def test_glitch_gap_and_no_runt(tmp_path):
    glitch_run(tmp_path)
    figures = board_cases.dim_glitch(tmp_path)
    assert figures["dim_low_ns"] == pytest.approx(100, abs=6)
    assert figures["drv_gap_ns"] == pytest.approx(100, abs=6)
    assert figures["runts"] == 0


def test_glitch_counts_a_runt(tmp_path):
    glitch_run(tmp_path, runt=True)
    assert board_cases.dim_glitch(tmp_path)["runts"] == 1


# ------------------------------------------------------------
# VIN dip
# ------------------------------------------------------------
def dip_run(tmp_path, ready_returns=True):
    time = np.arange(0, 300e-6, 20e-9)
    vin = np.interp(time, [0, 80e-6, 81e-6, 131e-6, 132e-6, 300e-6], [5, 5, 2.5, 2.5, 5, 5])
    ready = np.where(vin > 4.0, 5.0, 0.0) * (time < 81e-6) + np.where(vin > 4.2, 5.0, 0.0) * (time >= 81e-6)
    if not ready_returns:
        ready[time > 100e-6] = 0.0
    highs = [(start, start + 4e-6) for start in np.arange(1e-6, 78e-6, 6e-6)]
    highs += [(140e-6, 150e-6), (155e-6, 159e-6)]
    drive = square(time, highs, 5.0)
    current = np.full_like(time, 1.0)
    write(tmp_path, "vin_dip", {"time": time, "v(vin)": vin, "v(drv)": drive, board_cases.CURRENT: current,
                                "v(xdut.vin_ok)": ready})


def test_dip_resume(tmp_path):
    dip_run(tmp_path)
    figures = board_cases.vin_dip(tmp_path)
    assert figures["locked_rises"] == 0
    assert figures["resume_us"] == pytest.approx(140 - 131.8, abs=0.2)
    assert figures["vin_ok_fall_v"] < 5.0


def test_dip_without_return_has_no_figures(tmp_path):
    dip_run(tmp_path, ready_returns=False)
    with pytest.raises(MeasurementError):
        board_cases.vin_dip(tmp_path)
