import numpy as np

from conversion import MeasureError, crossings

# differential threshold spacing at the modulator input, twice the 62.5 mV tap step
IDEAL_THRESHOLD_STEP_MV = 125.0


def firing_instants(time, latch, vdd, start, stop):
    """Rising edges of the comparator clock from start up to stop."""
    if stop <= start:
        raise MeasureError("empty sampling window %.4g to %.4g s" % (start, stop))
    edges = crossings(time, latch, vdd / 2, rising=True)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise MeasureError("the comparator clock never rose between %.4g and %.4g s" % (start, stop))
    return edges


def sample(time, wave, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sampling instants %.4g to %.4g s fall outside the record" % (instants.min(), instants.max()))
    return np.interp(instants, time, np.asarray(wave, dtype=float))


def decisions(time, output, instants, vdd, name="comparator"):
    """Logic level at each instant; anything more than a tenth of the supply off a rail is an error."""
    level = sample(time, output, instants)
    unclear = (level > 0.1 * vdd) & (level < 0.9 * vdd)
    if np.any(unclear):
        first = int(np.nonzero(unclear)[0][0])
        raise MeasureError("%s output is mid-rail (%.3f V) at %.5g s" % (name, level[first], instants[first]))
    return level > vdd / 2


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no offsets to compare")
    if not np.all(np.isfinite(values)):
        raise MeasureError("an offset is not a finite number")
    return float(np.max(np.abs(values)))


def adder_gain(thresholds_mv):
    """Threshold spacing over its value at the modulator input, from a straight-line fit."""
    thresholds = np.asarray(thresholds_mv, dtype=float)
    if thresholds.size < 2 or not np.all(np.isfinite(thresholds)):
        raise MeasureError("the adder gain needs two or more finite thresholds")
    if np.any(np.diff(thresholds) <= 0):
        raise MeasureError("the thresholds do not rise with the comparator index")
    index = np.arange(thresholds.size, dtype=float)
    slope = np.polyfit(index, thresholds, 1)[0]
    return float(slope / IDEAL_THRESHOLD_STEP_MV)
