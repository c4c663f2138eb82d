# ------------------------------------------------------------
# test_mismatch.py  trip statistics over mismatch samples
# ------------------------------------------------------------
import numpy as np
import pytest

from dip_led_current_sense import mismatch
from dip_led_current_sense.measure import MeasurementError


def write_samples(folder, pairs):
    for index, (upper, lower) in enumerate(pairs, start=1):
        path = folder / f"tt_sample_{index}"
        path.mkdir()
        (path / "post.log").write_text(f"vhi_mv = {upper}\nvlo_mv = {lower}\n")


def test_statistics_of_known_samples():
    shifts = np.array([-1.0, 0.0, 1.0, 2.0])
    samples = np.column_stack([209.4 + shifts, 189.7 + shifts + np.array([0.1, -0.1, 0.1, -0.1])])
    figures = mismatch.statistics(samples)
    assert figures["vhi_sigma_mv"] == pytest.approx(np.std(shifts, ddof=1))
    assert figures["hysteresis_sigma_mv"] == pytest.approx(np.std([-0.1, 0.1, -0.1, 0.1], ddof=1))
    assert figures["midpoint_sigma_mv"] == pytest.approx(np.std(shifts + [0.05, -0.05, 0.05, -0.05], ddof=1))
    assert 0.99 < figures["trip_correlation"] <= 1.0


def test_samples_read_in_numeric_order(tmp_path):
    write_samples(tmp_path, [(float(200 + index), float(180 + index)) for index in range(1, 12)])
    samples = mismatch.sample_figures(tmp_path)
    assert list(samples[:, 0]) == [float(200 + index) for index in range(1, 12)]


def test_missing_or_garbled_sample_fails(tmp_path):
    with pytest.raises(MeasurementError):
        mismatch.sample_figures(tmp_path)
    write_samples(tmp_path, [(209.4, 189.7), (209.5, 189.8)])
    (tmp_path / "tt_sample_2" / "post.log").write_text("vhi_mv = 209.5\nvlo_mv = 18x9\n")
    with pytest.raises(MeasurementError):
        mismatch.sample_figures(tmp_path)
    (tmp_path / "tt_sample_2" / "post.log").write_text("vhi_mv = 209.5\n")
    with pytest.raises(MeasurementError):
        mismatch.sample_figures(tmp_path)
