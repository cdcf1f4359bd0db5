"""Settling time of the first integrator from the settle bench."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conversion as cv  # noqa: E402


BenchError = cv.MeasureError


def crossing(time, signal, level, rising, after=None):
    """First time the signal crosses level in the given direction, linearly interpolated."""
    above = signal >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for k in edges:
        t0, t1 = time[k], time[k + 1]
        share = (level - signal[k]) / (signal[k + 1] - signal[k])
        at = t0 + share * (t1 - t0)
        if after is None or at > after:
            return at
    raise BenchError("no %s crossing of %.3g" % ("rising" if rising else "falling", level))


def settling_time(time, output, start, end, tolerance):
    """Time from start until the output stays within tolerance (a fraction) of its value at end."""
    if not start < end:
        raise BenchError("settling window is empty")
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise BenchError("too few points in the settling window")
    t = time[window]
    v = output[window]
    final = np.interp(end, time, output)
    band = tolerance * abs(final)
    if band == 0:
        raise BenchError("final output is zero, so the band is empty")
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return 0.0, final
    k = outside[-1]
    if k + 1 >= t.size:
        return end - start, final
    # interpolate the last exit from the band
    error0, error1 = abs(v[k] - final), abs(v[k + 1] - final)
    share = (error0 - band) / (error0 - error1) if error0 != error1 else 0.0
    return t[k] + share * (t[k + 1] - t[k]) - start, final


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--final", type=float, required=True, help="expected final differential output in V")
    parser.add_argument("--tolerance", type=float, default=1e-3)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    options = parser.parse_args(argv[1:])
    try:
        columns = cv.read_table(os.path.join(options.folder, "settle_out.txt"), ["time", "v(x1p)", "v(x1n)", "v(p2)"])
        time = columns["time"]
        output = columns["v(x1p)"] - columns["v(x1n)"]
        half = options.vdd / 2
        start = crossing(time, columns["v(p2)"], half, rising=True)
        # the value just before p2 opens is the one that the next stage takes
        end = crossing(time, columns["v(p2)"], half, rising=False, after=start) - 0.5e-9
        settle, final = settling_time(time, output, start, end, options.tolerance)
        if abs(final - options.final) > 0.02 * abs(options.final):
            raise BenchError("final output %.4f V is not the expected %.4f V" % (final, options.final))
    except BenchError as error:
        print("settling: %s" % error, file=sys.stderr)
        return 1
    print("final output %.5f V, p2 from %.2f ns to %.2f ns" % (final, start * 1e9, end * 1e9))
    print("time_ns = %.3f" % (settle * 1e9))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
