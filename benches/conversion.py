import os
import resource
import subprocess

import numpy as np


class MeasureError(Exception):
    pass


# references and bias current of the modulator, ramped with the supply
VCM = 0.9
VREFP = 1.4
VREFN = 0.4


def reference_sources(ramp):
    """Deck lines of refp, refn and cm through 5 ohm onto 1 nF each, and the 10 uA bias current."""
    lines = []
    for node, level in (("refp", VREFP), ("refn", VREFN), ("cm", VCM)):
        lines.append("v%s %s_source 0 pwl(0 0 %g %g)" % (node, node, ramp, level))
        lines.append("r%s %s_source %s 5" % (node, node, node))
        lines.append("c%s %s 0 1n" % (node, node))
    lines.append("ibias 0 ibias_node dc 10u")
    lines.append("ribias ibias_node 0 10meg")
    return "\n".join(lines)


def run_ngspice(folder, deck, bench):
    """Run ngspice on deck in folder, keep its output in ngspice.log, and return it with the CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        raise SystemExit("%s: ngspice failed (exit %d), see ngspice.log" % (bench, run.returncode))
    return run.stdout, log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def read_table(path, names=None, pairs=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With pairs, the columns after the scale are the real and imaginary parts of complex vectors,
    which wrdata writes under one name twice. Without names, every column is returned.
    """
    if not os.path.isfile(path):
        raise MeasureError("missing %s" % path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = []
            for number, line in enumerate(handle, start=2):
                if not line.strip():
                    continue
                try:
                    rows.append([float(field) for field in line.split()])
                except ValueError:
                    raise MeasureError("%s line %d is not numeric: %s" % (path, number, line.strip()[:60]))
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))

    if not header or not rows:
        raise MeasureError("%s holds no data" % path)
    width = {len(row) for row in rows}
    if len(width) != 1 or width.pop() != len(header):
        raise MeasureError("%s has rows that do not match its header" % path)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError("%s: %s is not monotonic" % (path, header[0]))

    columns = {header[0].lower(): data[:, 0]}
    if pairs:
        vectors = header[1:]
        if len(vectors) % 2 or vectors[0::2] != vectors[1::2]:
            raise MeasureError("%s does not hold complex vectors in pairs" % path)
        for index, name in enumerate(vectors[0::2]):
            columns[name.lower()] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    else:
        for index, name in enumerate(header[1:], start=1):
            columns[name.lower()] = data[:, index]

    if names is None:
        return columns
    table = {}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError("%s has no column %s" % (path, name))
        table[name] = columns[name.lower()]
    return table


def crossings(time, value, level, rising=True):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings need two equal vectors of two or more points")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def codes_at(time, bits, instants, vdd):
    """Binary code from bit waveforms (LSB first), sampled at each instant."""
    if len(instants) == 0:
        raise MeasureError("no sampling instants")
    code = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        level = np.interp(instants, time, bit)
        unclear = (level > 0.3 * vdd) & (level < 0.7 * vdd)
        if np.any(unclear):
            where = np.asarray(instants)[unclear][0]
            raise MeasureError("bit %d is mid-rail (%.3f V) at %.4g s" % (weight, level[unclear][0], where))
        code += (level > 0.5 * vdd).astype(int) << weight
    return code


def output_fs(codes, levels=16):
    """Quantizer level of each code in full-scale units, (2n - 15)/16 for 16 levels."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes to average")
    if codes.min() < 0 or codes.max() > levels - 1:
        raise MeasureError("code outside 0 to %d" % (levels - 1))
    return (2.0 * codes - (levels - 1)) / levels


def tracking_error_pct(codes, vin_fs):
    return 100.0 * abs(float(np.mean(output_fs(codes))) - vin_fs)


def cycles_between(clock_edges, start, end):
    """Rising clock edges after start up to and including end."""
    if end < start:
        raise MeasureError("end %.4g s is before start %.4g s" % (end, start))
    edges = np.asarray(clock_edges)
    return int(np.count_nonzero((edges > start) & (edges <= end)))


def average_power_mw(time, current, vdd, start, end):
    """Mean power drawn from a supply whose source current is negative when it delivers."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError("power window %.4g to %.4g s is outside the record" % (start, end))
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    drawn = -np.interp(grid, time, current)
    drawn[1:-1] = -np.asarray(current, dtype=float)[inside]
    return 1e3 * vdd * float(np.trapezoid(drawn, grid)) / (end - start)


def check_cosim_log(text):
    # a d_cosim that cannot load its image only warns and leaves its outputs at zero
    for line in text.splitlines():
        if "co-simulator" in line or "Unable to open" in line:
            raise MeasureError("the logic did not load: %s" % line.strip())


def decision_breakpoints(first_fall, period, start=1.0e-9, stop=3.2e-9, spacing=0.2e-9):
    """Pulse sources on dummy nodes whose corners fall every spacing from start to stop after each falling clock edge.

    ngspice's truncation-error control steps across a StrongARM decision in two or three steps of
    about 150 ps, and the outcome of a near-balanced decision then depends on the step. A corner of
    a source is a breakpoint, and after a breakpoint the next step is at most a tenth of the gap to
    the following one, so these sources hold the step near spacing / 10 to spacing while the
    comparators decide. The default window covers the latch edge of clkgen at every corner (1.4 to
    2.2 ns after the falling clock edge) and the decision after it.
    """
    if not (period > 0 and spacing > 0 and 0 <= start < stop <= period / 2):
        raise ValueError("breakpoint window %g to %g s does not fit a half period of %g s" % (start, stop, period))
    corners = int(round((stop - start) / spacing)) + 1
    lines = []
    for index in range((corners + 3) // 4):
        delay = first_fall + start + 4 * index * spacing
        lines.append("vstep%d step%d 0 pulse(0 0.001 %.6g %.6g %.6g %.6g %.6g)"
                     % (index, index, delay, spacing, spacing, spacing, period))
        lines.append("rstep%d step%d 0 1meg" % (index, index))
    return "\n".join(lines)


def pulse_corners(line, stop_time):
    """Corner times of one 'vNAME a b pulse(v1 v2 td tr tf pw per)' line up to stop_time."""
    _, _, args = line.partition("pulse(")
    try:
        values = [float(word) for word in args.rstrip(")").split()]
    except ValueError:
        values = []
    if len(values) != 7:
        raise MeasureError("not a pulse source with seven values: %s" % line)
    delay, rise, fall, width, period = values[2:]
    times = []
    start = delay
    while start < stop_time:
        times += [start, start + rise, start + rise + width, start + rise + width + fall]
        start += period
    return [t for t in times if t <= stop_time]
