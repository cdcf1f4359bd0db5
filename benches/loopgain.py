"""Loop gain of the integrators from the ota bench.

Each loop is broken by a series voltage source and a shunt current source at one point, and the
deck runs one AC analysis with each. The two ratios combine into the return ratio (Tian's form of
Middlebrook's double injection), so the loading of the break point needs no replica.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conversion as cv  # noqa: E402

CONFIGS = ("_i1p1", "_i1p2", "_i2p1", "_i2p2")

# below this the held phases are set by switch leakage, which a clocked circuit never sees
MARGIN_FROM_HZ = 1e4


BenchError = cv.MeasureError


def read_wrdata(path):
    vectors = cv.read_table(path, pairs=True)
    if "frequency" not in vectors:
        raise BenchError("%s has no frequency column" % path)
    return vectors


def pick(vectors, name):
    if name not in vectors:
        raise BenchError("vector %s was not written" % name)
    return vectors[name]


def return_ratio(tv, ti):
    """Loop gain from the voltage-injection and current-injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def voltage_ratio(vx, vy):
    """-vy/vx with the source between the return side y and the driven side x."""
    return -vy / vx


def current_ratio(iy, injected):
    """Share of the injected current that enters the return side, over the share entering the driven side."""
    return iy / (injected - iy)


def phase_margin(freq, loop):
    """Worst phase margin in degrees over every downward unity crossing, and its frequency."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 2 or freq.size != loop.size:
        raise BenchError("loop gain needs matching frequency and gain vectors")
    if not np.all(np.isfinite(loop)):
        raise BenchError("loop gain holds non-finite points")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * round(phase[0] / 360.0)
    if magnitude[0] <= 1:
        raise BenchError("loop gain is below unity at the lowest frequency")
    if abs(phase[0]) > 90:
        raise BenchError("loop gain is not positive at the lowest frequency (phase %.0f deg)" % phase[0])
    worst = None
    for k in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        x0, x1 = math.log10(freq[k]), math.log10(freq[k + 1])
        y0, y1 = math.log10(magnitude[k]), math.log10(magnitude[k + 1])
        share = y0 / (y0 - y1)
        crossing = 10 ** (x0 + share * (x1 - x0))
        margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    if worst is None:
        raise BenchError("loop gain never falls through unity")
    return worst


def flat_gain_db(freq, gain):
    """Gain at the lowest frequency, which must sit on the flat part."""
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if magnitude.size < 11:
        raise BenchError("too few points for a dc gain")
    if abs(20 * math.log10(magnitude[0] / magnitude[10])) > 0.1:
        raise BenchError("gain still falls at %.3g Hz, so it is not the dc gain" % freq[0])
    return 20 * math.log10(magnitude[0])


def figures(vinj, iinj):
    freq = pick(vinj, "frequency")
    if not np.allclose(freq, pick(iinj, "frequency")):
        raise BenchError("the two runs have different frequencies")
    band = freq >= MARGIN_FROM_HZ
    margins = {}
    cm_margins = {}
    for tag in CONFIGS:
        vx = pick(vinj, "v(sump%s)" % tag) - pick(vinj, "v(sumn%s)" % tag)
        vy = pick(vinj, "v(fbp%s)" % tag) - pick(vinj, "v(fbn%s)" % tag)
        iy = pick(iinj, "i(vtp%s)" % tag) - pick(iinj, "i(vtn%s)" % tag)
        loop = return_ratio(voltage_ratio(vx, vy), current_ratio(iy, 2.0))
        margins[tag] = phase_margin(freq[band], loop[band])

        vx = pick(vinj, "v(cmx%s)" % tag)
        vy = pick(vinj, "v(cmo%s)" % tag)
        iy = pick(iinj, "i(vtc%s)" % tag)
        loop = return_ratio(voltage_ratio(vx, vy), current_ratio(iy, 1.0))
        cm_margins[tag] = phase_margin(freq[band], loop[band])

    gains = []
    for tag in ("_i1p1", "_i1p2"):
        out = pick(vinj, "v(x1p%s)" % tag) - pick(vinj, "v(x1n%s)" % tag)
        vin = pick(vinj, "v(sump%s)" % tag) - pick(vinj, "v(sumn%s)" % tag)
        gains.append(flat_gain_db(freq, out / vin))

    return {
        "gain1_db": min(gains),
        "pm1_deg": min(margins["_i1p1"][0], margins["_i1p2"][0]),
        "pm2_deg": min(margins["_i2p1"][0], margins["_i2p2"][0]),
        "cm_pm_deg": min(m[0] for m in cm_margins.values()),
    }, margins, cm_margins


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vinj = read_wrdata(os.path.join(folder, "ota_vinj.txt"))
        iinj = read_wrdata(os.path.join(folder, "ota_iinj.txt"))
        values, margins, cm_margins = figures(vinj, iinj)
    except BenchError as error:
        print("loopgain: %s" % error, file=sys.stderr)
        return 1
    for tag in CONFIGS:
        print("loop%s: margin %.1f deg at %.3g Hz, cm margin %.1f deg at %.3g Hz"
              % (tag, margins[tag][0], margins[tag][1], cm_margins[tag][0], cm_margins[tag][1]))
    for name, value in values.items():
        print("%s = %.3f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
