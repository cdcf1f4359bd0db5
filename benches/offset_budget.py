"""Measured terms of the residual-offset budget, from the offsets that the cal bench wrote for every draw.

Each comparator's residual after trim is modelled as the error of the search, uniform over half the design
step either side, plus a gain ratio times its threshold (a systematic part and a normal random part) and a
normal term that does not grow with the threshold (sampling, C_gd and kickback). The probe's 2 mV bins are as
wide as that spread, so moments of the bin midpoints would be biased, and the three terms are fitted at each
corner to the likelihood of the bins themselves, an offset beyond the probe's reach being the open bin past
its last level. Each one-sigma range is where the likelihood falls by a half with the other two terms fitted again.
"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cal  # noqa: E402
from conversion import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
DRAWS = 10
HEADER = "comparator code threshold_mv untrimmed_mv trimmed_mv"
BIN_MV = 1e3 * cal.PROBE_STEP
HALF_STEP_MV = 0.5e3 * cal.TRIM_STEP
LIMIT_MV = 4.0
STRETCH_MV = 2.0
OUTER = (0, cal.COMPARATORS - 1)
CENTRE = (6, 7, 8)

# the budget's worst of 20 outer draws, 1.35 mV from a sigma of 0.3% at 155 mV
WORST_SIGMAS = 2.9

# the search alone is uniform, so a small normal floor keeps the bin probabilities smooth
SIGMA_FLOOR_MV = 0.01
OPEN_EDGE_MV = 1e3

# profile search from the estimate, in steps of %, % and mV that double until the bound is passed
PROFILE_STEP = (0.05, 0.05, 0.05)
PROFILE_EXPANSIONS = 12
PROFILE_BISECTIONS = 10

REACH = re.compile(r"never trips: all (\d+) decisions are ([01]) from (\S+) to (\S+)$")
MISSED = re.compile(r"comparator (\d+): (.+)$")


def read_offsets(path):
    """One offsets.txt of the cal bench, checked line by line."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    if not lines or lines[0].split() != HEADER.split():
        raise MeasureError("%s does not start with the header '%s'" % (path, HEADER))
    if len(lines) < 1 + cal.COMPARATORS:
        raise MeasureError("%s holds %d comparator lines, not %d" % (path, len(lines) - 1, cal.COMPARATORS))

    code, threshold, untrimmed, trimmed = [], [], [], []
    for number in range(1, 1 + cal.COMPARATORS):
        fields = lines[number].split()
        try:
            if len(fields) != 5 or int(fields[0]) != number - 1:
                raise ValueError
            code.append(int(fields[1]))
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise MeasureError("%s line %d is not comparator %d's figures: %s" % (path, number + 1, number - 1, lines[number][:60]))
        threshold.append(values[0])
        untrimmed.append(values[1])
        trimmed.append(values[2])

    record = {"code": np.array(code), "threshold_mv": np.array(threshold),
              "untrimmed_mv": np.array(untrimmed), "trimmed_mv": np.array(trimmed),
              "gain": None, "missed": {}}
    for number in range(1 + cal.COMPARATORS, len(lines)):
        line = lines[number].strip()
        if not line:
            continue
        missed = MISSED.match(line)
        name, _, value = line.partition(" ")
        try:
            if missed:
                record["missed"][int(missed.group(1))] = missed.group(2)
            elif name == "cal_cycles":
                record["cal_cycles"] = int(value)
            elif name == "probe_level_error_mv":
                record["level_error_mv"] = float(value)
            elif name == "gain":
                record["gain"] = float(value)
            else:
                raise ValueError
        except ValueError:
            raise MeasureError("%s line %d is not a known trailer: %s" % (path, number + 1, line[:60]))
    for name in ("cal_cycles", "level_error_mv"):
        if name not in record:
            raise MeasureError("%s has no %s line" % (path, name))
    check_record(path, record)
    return record


def check_record(path, record):
    if np.any((record["code"] < 0) | (record["code"] > 31)):
        raise MeasureError("%s holds a trim code outside 0 to 31" % path)
    if not np.all(np.isfinite(record["threshold_mv"])) or np.any(np.diff(record["threshold_mv"]) <= 0):
        raise MeasureError("%s: the thresholds do not rise with the comparator index" % path)
    for k in range(cal.COMPARATORS):
        finite = [np.isfinite(record[name][k]) for name in ("untrimmed_mv", "trimmed_mv")]
        if finite[0] != finite[1]:
            raise MeasureError("%s: comparator %d has only one of its two offsets" % (path, k))
        if not finite[1] and k not in record["missed"]:
            raise MeasureError("%s: comparator %d has no figure and no reason" % (path, k))
        if finite[1] and k in record["missed"]:
            raise MeasureError("%s: comparator %d has a figure and a reason for none" % (path, k))
    for k in record["missed"]:
        if not 0 <= k < cal.COMPARATORS:
            raise MeasureError("%s names comparator %d" % (path, k))


def reach_bound(record, k):
    """Range of the trimmed offset of a comparator with no figure, from the probe's reason, in mV."""
    found = REACH.search(record["missed"][k])
    if not found:
        return -np.inf, np.inf
    level, lowest, highest = int(found.group(2)), 1e3 * float(found.group(3)), 1e3 * float(found.group(4))
    threshold = record["threshold_mv"][k]
    # a comparator that says 1 at every level trips below the lowest one
    if level == 1:
        return -np.inf, lowest - threshold
    return highest - threshold, np.inf


def read_cal(folder, corners=CORNERS, draws=DRAWS):
    """Records of every corner and draw, in seed order; a missing or unexpected draw is an error."""
    if not os.path.isdir(folder):
        raise MeasureError("no cal folder %s" % folder)
    pattern = re.compile(r"(\w+)_sample_(\d+)$")
    found = {pattern.match(name).groups() for name in os.listdir(folder) if pattern.match(name)}
    expected = {(corner, str(seed)) for corner in corners for seed in range(1, draws + 1)}
    if found - expected:
        corner, seed = sorted(found - expected)[0]
        raise MeasureError("%s holds %s_sample_%s, outside %s and seeds 1 to %d" % (folder, corner, seed, "/".join(corners), draws))
    result = {}
    for corner in corners:
        result[corner] = []
        for seed in range(1, draws + 1):
            path = os.path.join(folder, "%s_sample_%d" % (corner, seed), "offsets.txt")
            if not os.path.isfile(path):
                raise MeasureError("missing %s" % path)
            result[corner].append(read_offsets(path))
    return result


def reach_text(record, k):
    low, high = reach_bound(record, k)
    if np.isfinite(high):
        return "below %.2f mV" % high
    if np.isfinite(low):
        return "above %.2f mV" % low
    return "unbounded"


def bins(record):
    """Threshold and the bin of each comparator's trimmed offset, in mV."""
    threshold = record["threshold_mv"]
    low = record["trimmed_mv"] - BIN_MV / 2
    high = record["trimmed_mv"] + BIN_MV / 2
    for k in record["missed"]:
        low[k], high[k] = reach_bound(record, k)
    return threshold, low, high


def normal_cdf(z):
    # Abramowitz and Stegun 7.1.26, within 1.5e-7, because numpy has no erf
    x = np.abs(z) / np.sqrt(2)
    t = 1 / (1 + 0.3275911 * x)
    poly = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))))
    return 0.5 + 0.5 * np.sign(z) * (1 - poly * np.exp(-x * x))


def residual_cdf(x, mean, sigma, half):
    """Distribution of a uniform error of half-width half plus a normal one of the given mean and sigma."""
    def integral(z):
        return z * normal_cdf(z) + np.exp(-z * z / 2) / np.sqrt(2 * np.pi)

    value = sigma / (2 * half) * (integral((x - mean + half) / sigma) - integral((x - mean - half) / sigma))
    return np.clip(value, 0.0, 1.0)


class Residuals:
    """Negative log-likelihood of a set of bins, as a function of the systematic ratio and the random
    ratio's sigma in % and the other sigma in mV."""

    def __init__(self, threshold, low, high, half=HALF_STEP_MV):
        self.threshold = np.asarray(threshold, dtype=float)
        low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
        if self.threshold.size < 3 or not np.all(np.isfinite(self.threshold)):
            raise MeasureError("the fit needs three or more comparators with finite thresholds")
        if low.shape != self.threshold.shape or high.shape != self.threshold.shape or np.any(~(low < high)):
            raise MeasureError("every comparator needs a bin with its low edge below its high edge")
        # an open bin ends far beyond any offset, where the distribution is exactly 0 or 1
        self.edges = np.clip(np.stack([low, high]), -OPEN_EDGE_MV, OPEN_EDGE_MV)
        self.half = half
        known = np.isfinite(low) & np.isfinite(high)
        self.slope_start = 0.0
        if np.count_nonzero(known) > 2:
            self.slope_start = 100 * np.polyfit(self.threshold[known], 0.5 * (low + high)[known], 1)[0]

    def __call__(self, parameters):
        slope_pct, random_pct, other_mv = parameters
        mean = 1e-2 * slope_pct * self.threshold
        sigma = np.sqrt(other_mv ** 2 + (1e-2 * random_pct * self.threshold) ** 2 + SIGMA_FLOOR_MV ** 2)
        distribution = residual_cdf(self.edges, mean, sigma, self.half)
        return -float(np.sum(np.log(np.maximum(distribution[1] - distribution[0], 1e-300))))


def minimise(function, start, steps, iterations=400, tolerance=1e-6):
    """Nelder-Mead simplex, stopped when the simplex values agree within tolerance or after iterations."""
    points = [np.array(start, dtype=float)]
    for index, step in enumerate(steps):
        point = np.array(start, dtype=float)
        point[index] += step
        points.append(point)
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if values[-1] - values[0] < tolerance:
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        reflected_value = function(reflected)
        if reflected_value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = function(expanded)
            if expanded_value < reflected_value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            points[-1], values[-1] = reflected, reflected_value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [values[0]] + [function(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit(residuals):
    """Most likely systematic ratio (%), random ratio sigma (%) and other sigma (mV), and the likelihood there."""
    starts = [(residuals.slope_start, random, 0.3) for random in (0.2, 1.0)]
    best, value = min((minimise(residuals, start, (0.1, 0.1, 0.1)) for start in starts), key=lambda outcome: outcome[1])
    return np.array([best[0], abs(best[1]), abs(best[2])]), value


def profile(residuals, index, value, start):
    """Least negative log-likelihood with one parameter held at value, and the other two there."""
    others = [i for i in range(3) if i != index]

    def function(free):
        parameters = np.empty(3)
        parameters[index] = value
        parameters[others] = free
        return residuals(parameters)

    free, least = minimise(function, start[others], (0.05, 0.05))
    full = np.array(start, dtype=float)
    full[index] = value
    full[others] = free
    return least, full


def bound(residuals, estimate, least, index, direction):
    """Where the profile likelihood of one parameter falls by a half from its peak, on one side (one sigma).

    The sigmas stop at zero, which is returned when the fall there is less than a half."""
    target = least + 0.5
    step = PROFILE_STEP[index]
    inside, start = estimate[index], np.array(estimate)
    for _ in range(PROFILE_EXPANSIONS):
        outside = inside + direction * step
        if index > 0 and outside <= 0:
            value, _ = profile(residuals, index, 0.0, start)
            if value <= target:
                return 0.0
            outside = 0.0
            break
        value, point = profile(residuals, index, outside, start)
        if value > target:
            break
        inside, start, step = outside, point, 2 * step
    else:
        raise MeasureError("the likelihood of parameter %d does not fall by a half within reach" % index)
    for _ in range(PROFILE_BISECTIONS):
        middle = 0.5 * (inside + outside)
        value, point = profile(residuals, index, middle, start)
        if value > target:
            outside = middle
        else:
            inside, start = middle, point
    return 0.5 * (inside + outside)


def corner_figures(records):
    groups = [bins(record) for record in records]
    residuals = Residuals(*(np.concatenate([group[column] for group in groups]) for column in range(3)))
    estimate, least = fit(residuals)
    low = np.array([bound(residuals, estimate, least, index, -1) for index in range(3)])
    high = np.array([bound(residuals, estimate, least, index, +1) for index in range(3)])
    outer = float(np.mean([abs(record["threshold_mv"][k]) for record in records for k in OUTER]))
    return {"estimate": estimate, "low": low, "high": high, "outer_mv": outer}


def resolved(figures, index):
    return figures["low"][index] > 0 or figures["high"][index] < 0


def ratio_cell(figures, index):
    value, outer = figures["estimate"][index], figures["outer_mv"]
    low, high = figures["low"][index], figures["high"][index]
    if index == 0:
        if not resolved(figures, index):
            limit = max(abs(low), abs(high))
            return "magnitude below %.2f%% at one sigma (%.2f mV), not resolved by 2 mV bins" % (limit, 1e-2 * limit * outer)
        return "%+.2f%% (%+.2f to %+.2f), %.2f mV" % (value, low, high, 1e-2 * abs(value) * outer)
    if not resolved(figures, index):
        return "below %.2f%% at one sigma (%.2f mV worst of 20), not resolved by 2 mV bins" % (high, WORST_SIGMAS * 1e-2 * high * outer)
    return "%.2f%% (%.2f to %.2f), %.2f mV worst of 20" % (value, low, high, WORST_SIGMAS * 1e-2 * value * outer)


def other_cell(figures):
    if not resolved(figures, 2):
        return "below %.2f mV at one sigma, not resolved by 2 mV bins" % figures["high"][2]
    return "%.2f mV (%.2f to %.2f)" % (figures["estimate"][2], figures["low"][2], figures["high"][2])


def model_sum(figures):
    """The fitted terms at the outermost threshold, added as the budget adds them."""
    value = [figures["estimate"][i] if resolved(figures, i) else max(abs(figures["low"][i]), abs(figures["high"][i]))
             for i in range(3)]
    outer = figures["outer_mv"]
    return HALF_STEP_MV + 1e-2 * abs(value[0]) * outer + WORST_SIGMAS * 1e-2 * value[1] * outer + value[2]


def worst_outer(records):
    """Largest outer residual over the draws, and the seed and comparator that gave it."""
    worst = (-1.0, 0, 0, "")
    for seed, record in enumerate(records, start=1):
        for k in OUTER:
            value = record["trimmed_mv"][k]
            if np.isfinite(value):
                candidate = (abs(value), seed, k, "%+.2f mV" % value)
            else:
                candidate = (np.inf, seed, k, "beyond reach, %s" % reach_text(record, k))
            worst = max(worst, candidate, key=lambda item: item[0])
    return worst


def counts(records):
    exceed = {STRETCH_MV: 0, LIMIT_MV: 0}
    missing = []
    for seed, record in enumerate(records, start=1):
        for k in range(cal.COMPARATORS):
            value = record["trimmed_mv"][k]
            if not np.isfinite(value):
                missing.append((seed, k))
                low, high = reach_bound(record, k)
                beyond = max(-high, low)
                for limit in exceed:
                    exceed[limit] += int(beyond >= limit)
                continue
            for limit in exceed:
                exceed[limit] += int(abs(value) > limit)
    return exceed, missing


def centre_within(records):
    """Centre comparators with a figure within the stretch limit, and their count."""
    values = np.array([record["trimmed_mv"][k] for record in records for k in CENTRE])
    return int(np.count_nonzero(np.abs(values) < STRETCH_MV)), values.size


def worst_residual(records):
    """Largest finite residual of every comparator and draw."""
    worst = (-1.0, 0, 0, np.nan)
    for seed, record in enumerate(records, start=1):
        for k in range(cal.COMPARATORS):
            value = record["trimmed_mv"][k]
            if np.isfinite(value) and abs(value) > worst[0]:
                worst = (abs(value), seed, k, value)
    return worst


def table(cal_records):
    corners = list(cal_records)
    figures = {corner: corner_figures(cal_records[corner]) for corner in corners}
    lines = ["| Term | Budget | " + " | ".join(corners) + " |", "|" + "---|" * (2 + len(corners))]

    def row(term, budget, cells):
        lines.append("| %s | %s | %s |" % (term, budget, " | ".join(cells)))

    row("Half a step", "1.0 mV", ["no figure, the fit takes the design's %.2f mV" % HALF_STEP_MV] * len(corners))
    row("Systematic signal-to-threshold gain ratio", "0.15% (0.3 mV)", [ratio_cell(figures[c], 0) for c in corners])
    row("Random gain ratio", "sigma 0.3% (1.35 mV worst of 20)", [ratio_cell(figures[c], 1) for c in corners])
    row("Sampling, C_gd and kickback", "0.5 mV", [other_cell(figures[c]) for c in corners])
    row("Total of the fitted terms, added as budgeted", "3.15 mV", ["%.2f mV" % model_sum(figures[c]) for c in corners])
    cells = []
    for corner in corners:
        _, seed, k, text = worst_outer(cal_records[corner])
        cells.append("%s (seed %d, comparator %d)" % (text, seed, k))
    row("Worst residual of the 20 outer draws", "4 mV limit", cells)

    lines.append("")
    total = {STRETCH_MV: 0, LIMIT_MV: 0}
    comparators = 0
    unknown = []
    for corner in corners:
        records = cal_records[corner]
        _, seed, k, value = worst_residual(records)
        exceed, missing = counts(records)
        comparators += len(records) * cal.COMPARATORS
        for limit in total:
            total[limit] += exceed[limit]
        within, centre = centre_within(records)
        lines.append("%s: worst figure %+.2f mV (seed %d, comparator %d), %d beyond 2 mV and %d beyond 4 mV of %d, "
                     "comparators %d to %d within 2 mV at %d of %d, outermost threshold %.1f mV"
                     % (corner, value, seed, k, exceed[STRETCH_MV], exceed[LIMIT_MV], len(records) * cal.COMPARATORS,
                        CENTRE[0], CENTRE[-1], within, centre, figures[corner]["outer_mv"]))
        for seed, k in missing:
            record = records[seed - 1]
            unknown.append("%s seed %d comparator %d: beyond the probe's reach, trimmed offset %s (%s)"
                           % (corner, seed, k, reach_text(record, k), record["missed"][k]))
    lines.append("every corner: %d beyond 2 mV and %d beyond 4 mV of %d" % (total[STRETCH_MV], total[LIMIT_MV], comparators))
    lines.append("no figure: %s" % ("none" if not unknown else "; ".join(unknown)))
    lines.append("")
    lines.append("Fit at each corner over %d draws of %d comparators, with bins %.0f mV wide about each figure and a half step "
                 "of %.4f mV. Ranges are one sigma, where the likelihood falls by a half with the other two terms fitted again. "
                 "Every error that grows with the threshold counts as gain ratio, and every other normal error as sampling. "
                 "The total adds the half step, the systematic term, %.1f sigma of the random term and the sampling term, "
                 "each at its estimate or, where not resolved, at its bound."
                 % (len(next(iter(cal_records.values()))), cal.COMPARATORS, BIN_MV, HALF_STEP_MV, WORST_SIGMAS))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="residual-offset budget terms from the cal bench's draws")
    parser.add_argument("--cal", required=True, help="folder of <corner>_sample_<n> runs")
    parser.add_argument("--draws", type=int, default=DRAWS)
    options = parser.parse_args(argv[1:])
    try:
        print(table(read_cal(options.cal, draws=options.draws)))
    except MeasureError as error:
        print("offset_budget: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
