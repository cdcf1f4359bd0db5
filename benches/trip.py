#!/usr/bin/env python3
"""Comparator trip points from records of inputs and decisions, and the trim bench figures."""

import os
import sys

import numpy as np

CODES = 32
BITS = 5
FIRST_EDGE = 600e-9
OUTER_CODES = (15, 16)
RESOLUTION = 0.3e-3
OVERDRIVE = 0.1e-3
WINDOW = 7


class TripError(ValueError):
    pass


def trip_point(values, decisions, spread=None, resolution=None):
    """Input level where the decisions turn from 0 to 1.

    The record may come from a slow ramp or a bisection, in any order. Decisions that chatter
    over no more than spread (default three times the median spacing of the inputs) are taken
    at the middle of the mixed band; anything wider is refused, and so is a clean record whose
    last 0 and first 1 lie further apart than resolution, when it is given.
    """
    values = np.asarray(values, dtype=float).ravel()
    raw = np.asarray(decisions).ravel()
    if values.size != raw.size:
        raise TripError("%d inputs but %d decisions" % (values.size, raw.size))
    if values.size < 2:
        raise TripError("a trip point needs two or more decisions, got %d" % values.size)
    if not np.all(np.isfinite(values)):
        raise TripError("an input value is not a finite number")
    if raw.dtype != bool:
        numeric = np.asarray(raw, dtype=float)
        if not np.all((numeric == 0) | (numeric == 1)):
            raise TripError("decisions must be 0 or 1")
        raw = numeric == 1
    ones, zeros = values[raw], values[~raw]

    if ones.size == 0 or zeros.size == 0:
        level = 1 if zeros.size == 0 else 0
        raise TripError("never trips: all %d decisions are %d from %.6g to %.6g"
                        % (values.size, level, values.min(), values.max()))

    highest_zero, lowest_one = zeros.max(), ones.min()
    if highest_zero < lowest_one:
        if resolution is not None and lowest_one - highest_zero > resolution:
            raise TripError("the trip lies between %.6g and %.6g, wider than %.3g"
                            % (highest_zero, lowest_one, resolution))
        return 0.5 * (highest_zero + lowest_one)

    if zeros.min() > ones.max():
        raise TripError("decisions fall as the input rises (1 up to %.6g, 0 from %.6g)"
                        % (ones.max(), zeros.min()))
    if spread is None:
        gaps = np.diff(np.unique(values))
        spread = 3.0 * float(np.median(gaps)) if gaps.size else 0.0
    band = highest_zero - lowest_one
    if band > spread:
        raise TripError("trips more than once: decisions are mixed from %.6g to %.6g, wider than %.3g"
                        % (lowest_one, highest_zero, spread))
    return 0.5 * (highest_zero + lowest_one)


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise TripError("a sampling instant lies outside the record")
    return np.interp(instants, time, wave)


def logic(levels, vdd, what):
    unclear = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(unclear):
        raise TripError("%s is mid-rail (%.3f V) at sample %d" % (what, levels[unclear][0], np.nonzero(unclear)[0][0]))
    return levels > 0.5 * vdd


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TripError("cannot read %s: %s" % (path, error))
    if not header or not rows:
        raise TripError("%s holds no data" % path)
    if any(len(row) != len(header) for row in rows):
        raise TripError("%s has rows that do not match its header" % path)
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise TripError("%s holds a line that is not numeric" % path)
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise TripError("the record has no column %s" % name)
    return table[name]


OUTER, NORMAL, SEARCH = 0, 1, 2
OFFSETS = (("m50", -0.5), ("m25", -0.25), ("0", 0.0), ("p25", 0.25), ("p50", 0.5))


def cycles(table, vdd, period=100e-9, start=0.0):
    """Input, decision, mode, code, threshold, decision time and threshold-node difference of every
    comparator cycle after start.

    The mode is OUTER on the outer taps, NORMAL at vcm without the half step and SEARCH at vcm with it.
    """
    time = column(table, "time")
    if np.any(np.diff(time) <= 0):
        raise TripError("time is not rising through the record")
    edges = crossings(time, column(table, "v(lat)"), 0.5 * vdd, rising=True)
    edges = edges[(edges > start) & (edges + 0.4 * period <= time[-1])]
    if edges.size == 0:
        raise TripError("the comparator clock never rose")

    before = edges - 1e-9
    value = sample(time, column(table, "v(inp)") - column(table, "v(inn)"), before)
    decision = logic(sample(time, column(table, "v(q)"), edges + 0.4 * period), vdd, "q")
    calibrating = logic(sample(time, column(table, "v(cal_src)"), edges), vdd, "cal")
    half = logic(sample(time, column(table, "v(half_src)"), edges), vdd, "half")
    if np.any(half & ~calibrating):
        raise TripError("the half step is on outside calibration at cycle %d" % np.nonzero(half & ~calibrating)[0][0])
    mode = np.where(calibrating, np.where(half, SEARCH, NORMAL), OUTER)
    code = np.zeros(edges.size, dtype=int)
    for bit in range(BITS):
        code += logic(sample(time, column(table, "v(t%d)" % bit), edges), vdd, "t%d" % bit).astype(int) << bit
    outer = sample(time, column(table, "v(tap14)") - column(table, "v(tap0)"), before)
    delay = decision_times(time, column(table, "v(xdut.rp)") - column(table, "v(xdut.rm)"), edges, vdd, 0.4 * period)
    node = sample(time, column(table, "v(xdut.gp)") - column(table, "v(xdut.gn)"), before)
    return value, decision, mode, code, outer, delay, node


def decision_times(time, difference, edges, vdd, limit):
    """Time from each clock edge until the latch outputs differ by half the supply."""
    delays = np.empty(edges.size)
    for index, edge in enumerate(edges):
        after = (time > edge) & (time < edge + limit)
        resolved = np.nonzero(np.abs(difference[after]) > 0.5 * vdd)[0]
        if resolved.size == 0:
            raise TripError("the latch did not resolve within %.0f ns of the edge at %.4g s" % (limit * 1e9, edge))
        first = resolved[0]
        times, levels = time[after], np.abs(difference[after])
        if first == 0:
            raise TripError("the latch outputs already differ at the edge at %.4g s" % edge)
        fraction = (0.5 * vdd - levels[first - 1]) / (levels[first] - levels[first - 1])
        delays[index] = times[first - 1] + fraction * (times[first] - times[first - 1]) - edge
    return delays


def windows(mode, code):
    """Longest run of cycles for each (mode, code) pair, as index ranges."""
    runs = {}
    start = 0
    for index in range(1, mode.size + 1):
        if index == mode.size or mode[index] != mode[start] or code[index] != code[start]:
            key = (int(mode[start]), int(code[start]))
            if key not in runs or index - start > runs[key][1] - runs[key][0]:
                runs[key] = (start, index)
            start = index
    return runs


def search(center):
    """Code the calibration settles on: each bit from the MSB is kept when the comparator says 1 at zero input."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if center[trial] < 0:
            code = trial
    return code


def window_trip(runs, value, decision, mode, trim):
    where = {OUTER: "on the outer taps", NORMAL: "at vcm without the half step", SEARCH: "at vcm with the half step"}
    if (mode, trim) not in runs:
        raise TripError("code %d was never measured %s" % (trim, where[mode]))
    start, stop = runs[(mode, trim)]
    if stop - start < 3:
        raise TripError("code %d has only %d cycles %s" % (trim, stop - start, where[mode]))
    last = last_window(start, stop)
    return trip_point(value[last], decision[last], resolution=RESOLUTION)


def last_window(start, stop):
    """The cycles of a run that count, its last window.

    After a change of code, cal or half step the threshold nodes take a cycle or two to settle at
    ss, and an acquisition decided on the old level would widen the bracket.
    """
    return slice(max(start, stop - WINDOW), stop)


def trim_figures(table, vdd, period=100e-9, start=FIRST_EDGE):
    value, decision, mode, code, outer, delay, node = cycles(table, vdd, period, start)
    runs = windows(mode, code)
    center = np.array([window_trip(runs, value, decision, SEARCH, trim) for trim in range(CODES)])

    # the threshold nodes alone, so a step of the bank can be told from one of the comparator
    node_level = np.array([np.mean(node[last_window(*runs[(SEARCH, trim)])]) for trim in range(CODES)])
    node_steps = np.diff(node_level)
    normal = {trim: window_trip(runs, value, decision, NORMAL, trim) for trim in OUTER_CODES}
    outer_trip = {trim: window_trip(runs, value, decision, OUTER, trim) for trim in OUTER_CODES}
    start_outer, stop_outer = runs[(OUTER, OUTER_CODES[0])]
    threshold = float(np.mean(outer[start_outer:stop_outer]))

    # the half step is what the search adds at vcm; without it the comparator trips at center - shift
    shift = float(np.mean([center[trim] - normal[trim] for trim in OUTER_CODES]))
    steps = np.diff(center)
    step = (center[-1] - center[0]) / (CODES - 1)

    figures = {}
    for name, fraction in OFFSETS:
        offset = fraction * step
        chosen = search(center + offset)
        figures["residual_%s_mv" % name] = 1e3 * (center[chosen] - shift + offset)
    worst = max((figures["residual_%s_mv" % name] for name, _ in OFFSETS), key=abs)

    # the outer taps are measured at codes 15 and 16 only; at another calibration code the
    # difference between outer and centre trip points is taken from the nearer of the two
    chosen = search(center)
    nearest = min(OUTER_CODES, key=lambda trim: (abs(trim - chosen), trim))
    error = outer_trip[nearest] - threshold - center[nearest] + center[chosen]
    ratio = np.mean([(outer_trip[trim] - normal[trim]) / threshold - 1 for trim in OUTER_CODES])

    # a latch given less than OVERDRIVE is near metastable and takes as long as the input is small
    level = {key: trip_point(value[last_window(*run)], decision[last_window(*run)]) for key, run in runs.items()}
    overdrive = np.abs(value - np.array([level[(int(m), int(c))] for m, c in zip(mode, code)]))
    if not np.any(overdrive >= OVERDRIVE):
        raise TripError("no cycle had %.2f mV of overdrive" % (1e3 * OVERDRIVE))

    middle = 0.5 * (center[15] + center[16])
    figures.update({
        "range_mv": 1e3 * min(center[-1] - middle, middle - center[0]),
        "step_mv": 1e3 * float(np.max(np.abs(steps))),
        "step_min_mv": 1e3 * float(np.min(steps)),
        "node_step_mv": 1e3 * float(np.max(np.abs(node_steps))),
        "node_step_min_mv": 1e3 * float(np.min(node_steps)),
        "half_step_mv": -1e3 * shift,
        "residual_mv": worst,
        "outer_error_mv": 1e3 * error,
        "gain_ratio_pct": 100 * float(ratio),
        "decision_ns": 1e9 * float(np.max(delay[overdrive >= OVERDRIVE])),
        "decision_any_ns": 1e9 * float(np.max(delay)),
        "cal_code": chosen,
    })
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TripError("no run folder given and SIGNOFF_DIR is not set")
    if "SIGNOFF_VDD" not in os.environ:
        raise TripError("SIGNOFF_VDD is not set")
    figures = trim_figures(read_table(os.path.join(folder, "trim.txt")), float(os.environ["SIGNOFF_VDD"]))
    for name, number in figures.items():
        print("%s = %.4f" % (name, number) if isinstance(number, float) else "%s = %d" % (name, number))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TripError as error:
        sys.exit("trip: %s" % error)
