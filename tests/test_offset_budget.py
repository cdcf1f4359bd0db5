import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal  # noqa: E402
import offset_budget as budget  # noqa: E402
from conversion import MeasureError  # noqa: E402

THRESHOLDS = np.linspace(-153.2, 153.2, cal.COMPARATORS)
REASON = "never trips: all 3 decisions are 1 from -0.160225 to -0.154326"


def synthetic_bins(slope_pct, random_pct, other_mv, draws, seed):
    """Residuals of known terms, seen through 2 mV bins with edges on even millivolts out to 6 mV."""
    generator = np.random.default_rng(seed)
    threshold = np.tile(THRESHOLDS, draws)
    ratio = 1e-2 * (slope_pct + random_pct * generator.standard_normal(threshold.size))
    residual = generator.uniform(-budget.HALF_STEP_MV, budget.HALF_STEP_MV, threshold.size)
    residual += ratio * threshold + other_mv * generator.standard_normal(threshold.size)
    low = 2 * np.floor(residual / 2)
    high = low + 2
    low[residual > 6], high[residual > 6] = 6, np.inf
    low[residual < -6], high[residual < -6] = -np.inf, -6
    return threshold, low, high


def details(trimmed, codes=None):
    codes = np.full(cal.COMPARATORS, 16) if codes is None else np.asarray(codes)
    trimmed = np.asarray(trimmed, dtype=float)
    return {"code": codes, "threshold_mv": THRESHOLDS.copy(), "trimmed_mv": trimmed,
            "untrimmed_mv": cal.untrimmed_mv(trimmed, codes), "cal_cycles": 22, "level_error_mv": 0.05, "gain": 0.175}


def write_draw(folder, corner, seed, trimmed, missed=()):
    path = os.path.join(folder, "%s_sample_%d" % (corner, seed))
    os.makedirs(path)
    cal.write_details(os.path.join(path, "offsets.txt"), details(trimmed), missed)
    return os.path.join(path, "offsets.txt")


def alternating(size=cal.COMPARATORS):
    return np.where(np.arange(size) % 2, 1.0, -1.0)


@pytest.mark.parametrize("slope, random", [(0.4, 0.8), (-0.4, 0.4)])
def test_fit_gives_back_the_slope_and_random_ratio(slope, random):
    threshold, low, high = synthetic_bins(slope, random, 0.2, 200, seed=3)
    estimate, _ = budget.fit(budget.Residuals(threshold, low, high))
    assert estimate[0] == pytest.approx(slope, rel=0.2)
    assert estimate[1] == pytest.approx(random, rel=0.2)


def test_fit_keeps_a_constant_spread_out_of_the_ratio():
    threshold, low, high = synthetic_bins(0.0, 0.0, 1.2, 200, seed=4)
    estimate, _ = budget.fit(budget.Residuals(threshold, low, high))
    assert estimate[2] == pytest.approx(1.2, rel=0.2)
    assert estimate[1] < 0.15


def test_residual_distribution():
    half = budget.HALF_STEP_MV
    narrow = budget.residual_cdf(np.array([-half, -0.5 * half, 0.0, 0.5 * half, half]), 0.0, 1e-3, half)
    assert narrow == pytest.approx([0, 0.25, 0.5, 0.75, 1], abs=1e-3)
    # far wider than the uniform part, so nearly the normal distribution
    wide = budget.residual_cdf(np.array([10.0]), 0.0, 10.0, half)
    assert wide[0] == pytest.approx(0.8413, abs=2e-3)
    shifted = budget.residual_cdf(np.array([0.3]), 0.3, 1e-3, half)
    assert shifted[0] == pytest.approx(0.5, abs=1e-3)


def test_small_corner_resolves_the_random_ratio_only():
    threshold, low, high = synthetic_bins(0.0, 1.0, 0.0, 10, seed=5)
    groups = [{"threshold_mv": threshold[i:i + 15], "trimmed_mv": 0.5 * (low + high)[i:i + 15], "missed": {}}
              for i in range(0, threshold.size, 15)]
    figures = budget.corner_figures(groups)
    assert budget.resolved(figures, 1)
    assert figures["low"][1] < figures["estimate"][1] < figures["high"][1]
    assert figures["estimate"][1] == pytest.approx(1.0, rel=0.35)
    assert "not resolved" in budget.ratio_cell(figures, 0)
    assert "not resolved" in budget.other_cell(figures)


def test_read_offsets_with_a_comparator_out_of_reach(tmp_path):
    trimmed = alternating()
    trimmed[0] = np.nan
    path = write_draw(str(tmp_path), "ss", 3, trimmed, ["comparator 0: " + REASON])
    record = budget.read_offsets(path)
    assert record["cal_cycles"] == 22
    assert np.isnan(record["trimmed_mv"][0]) and np.isnan(record["untrimmed_mv"][0])
    low, high = budget.reach_bound(record, 0)
    assert low == -np.inf
    assert high == pytest.approx(-160.225 - THRESHOLDS[0], abs=1e-3)
    threshold, low, high = budget.bins(record)
    assert high[1] - low[1] == pytest.approx(2.0)


def test_read_cal_needs_every_draw(tmp_path):
    for seed in (1, 2):
        write_draw(str(tmp_path), "tt", seed, alternating())
    assert len(budget.read_cal(str(tmp_path), ("tt",), 2)["tt"]) == 2
    with pytest.raises(MeasureError, match="missing .*ss_sample_1"):
        budget.read_cal(str(tmp_path), ("tt", "ss"), 2)
    write_draw(str(tmp_path), "tt", 3, alternating())
    with pytest.raises(MeasureError, match="outside"):
        budget.read_cal(str(tmp_path), ("tt",), 2)
    with pytest.raises(MeasureError, match="no cal folder"):
        budget.read_cal(str(tmp_path / "none"), ("tt",), 2)


def edit(path, number, text):
    with open(path) as handle:
        lines = handle.readlines()
    if text is None:
        del lines[number]
    else:
        lines[number] = text
    with open(path, "w") as handle:
        handle.writelines(lines)


@pytest.mark.parametrize("number, text, message", [
    (8, "7 13 0.000 5.912 one\n", "not comparator 7"),
    (8, None, "not comparator 7"),
    (0, "comparator code threshold trimmed\n", "header"),
    (17, "probe_level_error 0.040\n", "not a known trailer"),
    (3, "2 14 -109.190 nan nan\n", "no figure and no reason"),
])
def test_garbled_offsets_raise(tmp_path, number, text, message):
    path = write_draw(str(tmp_path), "tt", 1, alternating())
    edit(path, number, text)
    with pytest.raises(MeasureError, match=message):
        budget.read_offsets(path)


def test_short_file_raises(tmp_path):
    path = write_draw(str(tmp_path), "tt", 1, alternating())
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:15])
    with pytest.raises(MeasureError, match="14 comparator lines"):
        budget.read_offsets(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        budget.read_offsets(str(tmp_path / "offsets.txt"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_and_counts(order):
    first, second = alternating(), alternating()
    first[3], second[12] = 3.1, -4.9
    records = [{"trimmed_mv": values, "missed": {}} for values in (first, second)][::order]
    value, seed, k, signed = budget.worst_residual(records)
    assert (signed, k) == (-4.9, 12)
    assert seed == (2 if order == 1 else 1)
    exceed, missing = budget.counts(records)
    assert exceed == {budget.STRETCH_MV: 2, budget.LIMIT_MV: 1} and missing == []


def test_a_comparator_out_of_reach_counts_beyond_the_limit(tmp_path):
    trimmed = alternating()
    trimmed[0] = np.nan
    record = budget.read_offsets(write_draw(str(tmp_path), "ss", 3, trimmed, ["comparator 0: " + REASON]))
    exceed, missing = budget.counts([record])
    assert exceed == {budget.STRETCH_MV: 1, budget.LIMIT_MV: 1}
    assert missing == [(1, 0)]
    assert budget.worst_outer([record])[3].startswith("beyond reach, below -7.03 mV")
