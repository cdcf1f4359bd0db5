"""Datasheet plots from recorded signoff runs: the cal bench's comparator offsets and the worst point of
the extracted integ1's settling.

    python3 doc/run_plots.py offsets --cal FOLDER --run TEXT --out doc/cal_offsets.png
    python3 doc/run_plots.py settling --settle FOLDER --values VALUES_CSV --run TEXT --out doc/integ1_settling.png
"""

import argparse
import csv
import io
import os
import re
import shlex
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import cal  # noqa: E402
import conversion as cv  # noqa: E402
import offset_budget as budget  # noqa: E402
import settling  # noqa: E402

MeasureError = cv.MeasureError

SETTLING_ROW = "settling"
SETTLING_FINAL = 0.46875
SETTLING_TOLERANCE = 1e-3
AGREEMENT_NS = 0.01
TRIMMED_RANGE_MV = 7.0
UNTRIMMED_RANGE_MV = 21.0
JITTER = 0.026
PNG_LIMIT = 100_000
RUN_AT = re.compile(r"run at (\w+), ([-+0-9.eE]+) v, ([-+0-9.eE]+) c", re.IGNORECASE)


def footer(figure, source, run, command):
    text = textwrap.fill("%s, %s. Made by %s" % (source, run, command), 150)
    figure.text(0.01, 0.005, text, fontsize=6, color="0.35", va="bottom")


def save(figure, path):
    # a palette of 64 colours keeps a plot of many markers well under the size limit
    drawn, packed = io.BytesIO(), io.BytesIO()
    figure.savefig(drawn, format="png")
    plt.close(figure)
    drawn.seek(0)
    Image.open(drawn).convert("RGB").quantize(64).save(packed, format="png", optimize=True)
    if packed.tell() > PNG_LIMIT:
        raise MeasureError("the plot for %s takes %d bytes, more than %d" % (path, packed.tell(), PNG_LIMIT))
    with open(path, "wb") as handle:
        handle.write(packed.getvalue())


def invocation(argv):
    return "python3 " + shlex.join([os.path.relpath(argv[0])] + list(argv[1:]))


# offsets

def untrimmed_bound(record, k):
    """Range of the untrimmed offset of a comparator with no figure, through its trim code."""
    low, high = budget.reach_bound(record, k)
    shift = 1e3 * cal.TRIM_STEP * (record["code"][k] - cal.TRIM_CENTRE)
    return low - shift, high - shift


def no_figure_marker(axes, x, low, high, limit, colour):
    """A triangle at the bound that points beyond it, or a cross on the axis edge when there is none."""
    if np.isfinite(high):
        axes.plot([x], [max(high, -limit)], "v", color=colour, markersize=7, markeredgecolor="black", zorder=4)
    elif np.isfinite(low):
        axes.plot([x], [min(low, limit)], "^", color=colour, markersize=7, markeredgecolor="black", zorder=4)
    else:
        axes.plot([x], [-limit], "X", color=colour, markersize=7, markeredgecolor="black", zorder=4, clip_on=False)


def offsets_plot(records, run, command, path):
    corners = list(records)
    figure = plt.figure(figsize=(7.0, 9.6), dpi=100)
    grid = figure.add_gridspec(3 * len(corners) - 1, 1, height_ratios=([2, 3, 0.55] * len(corners))[:-1], hspace=0.08,
                               left=0.09, right=0.98, top=0.9, bottom=0.075)
    index = np.arange(cal.COMPARATORS)
    notes = []
    handles = {}
    for number, corner in enumerate(corners):
        upper = figure.add_subplot(grid[3 * number])
        lower = figure.add_subplot(grid[3 * number + 1], sharex=upper)
        for seed, record in enumerate(records[corner], start=1):
            x = index + (seed - 0.5 - len(records[corner]) / 2) * JITTER
            handles["untrimmed"], = upper.plot(x, record["untrimmed_mv"], "o", color="0.45", markersize=2.6)
            handles["trimmed"], = lower.plot(x, record["trimmed_mv"], "o", color="tab:blue", markersize=2.6)
            for k in sorted(record["missed"]):
                no_figure_marker(upper, x[k], *untrimmed_bound(record, k), UNTRIMMED_RANGE_MV, "tab:red")
                no_figure_marker(lower, x[k], *budget.reach_bound(record, k), TRIMMED_RANGE_MV, "tab:red")
                notes.append((lower, "%s seed %d, comparator %d: no figure, beyond the probe's reach, trimmed offset %s"
                              % (corner, seed, k, budget.reach_text(record, k))))
        for sign in (1, -1):
            handles["limit"] = lower.axhline(sign * budget.LIMIT_MV, color="tab:red", linestyle="--", linewidth=0.8)
            handles["stretch"] = lower.axhline(sign * budget.STRETCH_MV, color="tab:orange", linestyle=":", linewidth=0.9)
        for axes in (upper, lower):
            axes.axhline(0, color="0.7", linewidth=0.5)
            axes.grid(alpha=0.25)
            axes.tick_params(labelsize=7)
        upper.set_ylim(-UNTRIMMED_RANGE_MV, UNTRIMMED_RANGE_MV)
        lower.set_ylim(-TRIMMED_RANGE_MV, TRIMMED_RANGE_MV)
        lower.set_yticks([-6, -4, -2, 0, 2, 4, 6])
        upper.set_ylabel("before (mV)", fontsize=7)
        lower.set_ylabel("after trim (mV)", fontsize=7)
        upper.tick_params(labelbottom=False)
        upper.set_title("%s, %d draws" % (corner, len(records[corner])), fontsize=8, loc="left", pad=3)
        lower.set_xticks(index)
        lower.set_xlim(-0.5, cal.COMPARATORS - 0.5)
        lower.set_xlabel("comparator" if number == len(corners) - 1 else "", fontsize=7)
    for line, (axes, text) in enumerate(notes):
        axes.text(0.99, 0.04 + 0.1 * line, "\u25bc " + text, transform=axes.transAxes, fontsize=6.5, ha="right",
                  color="tab:red", bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85, "pad": 1})
    if notes:
        handles["missed"] = Line2D([], [], marker="v", linestyle="", color="tab:red", markeredgecolor="black", markersize=6)
    labels = {"untrimmed": "before trim, taken back from the trim codes at the design step",
              "trimmed": "after trim, probe bin midpoints (2 mV bins)",
              "limit": "limit 4 mV", "stretch": "stretch 2 mV", "missed": "beyond the probe's reach, at its bound"}
    order = [name for name in labels if name in handles]
    figure.legend([handles[name] for name in order], [labels[name] for name in order], loc="upper center", ncol=2,
                  fontsize=6.5, frameon=False, bbox_to_anchor=(0.5, 0.975))
    figure.suptitle("Comparator offsets at the quantizer input, cal bench", fontsize=9, y=0.993)
    footer(figure, "cal bench", run, command)
    save(figure, path)


# settling

def settling_points(values_path, row=SETTLING_ROW):
    """Figures of one row of a signoff values file, by point."""
    try:
        with open(values_path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (values_path, error))
    points, netlists = {}, set()
    for number, entry in enumerate(rows, start=2):
        if entry.get("row") != row:
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise MeasureError("%s line %d has no number: %s" % (values_path, number, entry.get("value")))
        if entry.get("unit") != "ns" or not np.isfinite(value):
            raise MeasureError("%s line %d is not a settling time in ns" % (values_path, number))
        if entry["where"] in points:
            raise MeasureError("%s holds point %s twice" % (values_path, entry["where"]))
        points[entry["where"]] = value
        netlists.add(entry.get("netlist"))
    if not points:
        raise MeasureError("%s has no %s row" % (values_path, row))
    if len(netlists) != 1:
        raise MeasureError("%s holds %s on more than one netlist" % (values_path, row))
    return points


def worst_point(points):
    where = max(points, key=lambda name: points[name])
    return where, points[where]


def point_folder(settle, where):
    return os.path.join(settle, where.replace("=", "_").replace(" ", "_"))


def point_supply(folder, where):
    """Supply of the run, read from the corner line of its ngspice log and checked against the point."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            found = RUN_AT.search(handle.read())
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    if not found:
        raise MeasureError("%s does not name its corner and supply" % path)
    corner, vdd, temp = found.group(1), float(found.group(2)), float(found.group(3))
    expected = re.match(r"(\w+) temp=([-+0-9.]+)$", where)
    if not expected or expected.group(1) != corner or float(expected.group(2)) != temp:
        raise MeasureError("%s ran at %s and %g C, not at %s" % (path, corner, temp, where))
    return vdd


def settling_record(folder, vdd, final=SETTLING_FINAL, tolerance=SETTLING_TOLERANCE):
    """The settle bench's output step and its settling time, found as benches/settling.py finds them."""
    columns = cv.read_table(os.path.join(folder, "settle_out.txt"), ["time", "v(x1p)", "v(x1n)", "v(p2)"])
    time = columns["time"]
    output = columns["v(x1p)"] - columns["v(x1n)"]
    start = settling.crossing(time, columns["v(p2)"], vdd / 2, rising=True)
    falls = settling.crossing(time, columns["v(p2)"], vdd / 2, rising=False, after=start)
    end = falls - 0.5e-9
    settle, reached = settling.settling_time(time, output, start, end, tolerance)
    if abs(reached - final) > 0.02 * abs(final):
        raise MeasureError("final output %.4f V is not the expected %.4f V" % (reached, final))
    return {"time": time, "output": output, "start": start, "falls": falls, "end": end, "settle": settle, "final": reached,
            "tolerance": tolerance}


def settling_plot(record, where, count, run, command, path):
    shown = (record["time"] >= record["start"] - 6e-9) & (record["time"] <= record["end"] + 3e-9)
    after = 1e9 * (record["time"][shown] - record["start"])
    output = record["output"][shown]
    band = record["tolerance"] * abs(record["final"])
    settled = 1e9 * record["settle"]
    read = 1e9 * (record["end"] - record["start"])
    falls = 1e9 * (record["falls"] - record["start"])

    figure, (whole, near) = plt.subplots(2, 1, figsize=(6.0, 5.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [1, 1.3], "hspace": 0.08})
    whole.plot(after, output, color="tab:blue", linewidth=1.0, label="v(x1p) - v(x1n)")
    whole.axhline(record["final"], color="0.5", linestyle=":", linewidth=0.8, label="final value %.4f V" % record["final"])
    whole.set_ylabel("output (V)", fontsize=8)

    near.plot(after, 1e3 * (output - record["final"]), color="tab:blue", linewidth=1.0)
    near.axhspan(-1e3 * band, 1e3 * band, color="tab:green", alpha=0.2,
                 label="+-%.1f%% band, +-%.2f mV" % (100 * record["tolerance"], 1e3 * band))
    near.set_ylim(-10e3 * band, 10e3 * band)
    near.set_ylabel("output - final (mV)", fontsize=8)
    near.set_xlabel("time after p2 rises (ns)", fontsize=8)

    for axes in (whole, near):
        axes.axvline(settled, color="tab:red", linewidth=1.0, label="settled %.2f ns" % settled if axes is near else None)
        axes.axvline(read, color="0.3", linestyle=":", linewidth=0.9,
                     label="final value read, 0.5 ns before p2 falls" if axes is whole else None)
        axes.axvspan(falls, after[-1], color="0.88", zorder=0, label="p2 low" if axes is whole else None)
        axes.grid(alpha=0.25)
        axes.tick_params(labelsize=7)
    whole.legend(fontsize=7, loc="lower right")
    near.legend(fontsize=7, loc="lower right")
    whole.set_title("integ1 settling to 0.1%%, extracted, worst of %d points (%s): %.2f ns" % (count, where, settled), fontsize=9)
    footer(figure, "settle bench on the extracted integ1", run, command)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.93, bottom=0.14)
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from recorded signoff runs")
    commands = parser.add_subparsers(dest="plot", required=True)
    offsets = commands.add_parser("offsets")
    offsets.add_argument("--cal", required=True, help="folder of <corner>_sample_<n> cal runs")
    offsets.add_argument("--draws", type=int, default=budget.DRAWS)
    settle = commands.add_parser("settling")
    settle.add_argument("--settle", required=True, help="folder of <corner>_temp_<t> settle runs")
    settle.add_argument("--values", required=True, help="values.csv of the same signoff run")
    settle.add_argument("--final", type=float, default=SETTLING_FINAL, help="expected final differential output in V")
    for sub in (offsets, settle):
        sub.add_argument("--run", required=True, help="the recorded run, named in the footer")
        sub.add_argument("--out", required=True)
    options = parser.parse_args(argv[1:])
    command = invocation(argv)

    try:
        if options.plot == "offsets":
            offsets_plot(budget.read_cal(options.cal, draws=options.draws), options.run, command, options.out)
        else:
            points = settling_points(options.values)
            where, value = worst_point(points)
            folder = point_folder(options.settle, where)
            record = settling_record(folder, point_supply(folder, where), options.final)
            if abs(1e9 * record["settle"] - value) > AGREEMENT_NS:
                raise MeasureError("%s settles in %.3f ns, but %s gives %.3f ns"
                                   % (folder, 1e9 * record["settle"], options.values, value))
            settling_plot(record, where, len(points), options.run, command, options.out)
    except MeasureError as error:
        print("run_plots: %s" % error, file=sys.stderr)
        return 1
    print("wrote %s (%d bytes)" % (options.out, os.path.getsize(options.out)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
