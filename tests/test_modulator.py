import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conversion as cv
import modulator as mod

VDD = 1.8


def record(codes, cal_edge, done_edge, supply_ma=-2.0):
    """Clock, cal, cal_done and dout waveforms with one code per cycle after cal_done."""
    period = mod.PERIOD
    cycles = 220
    time = np.arange(0, cycles * period, 1e-9)
    start = mod.RAMP + 5e-9
    phase = ((time - start) % period) < period / 2
    clock = np.where((time >= start) & phase, VDD, 0.0)
    rises = start + period * np.arange(cycles)

    cal = np.where(time < rises[cal_edge] + 1e-9, VDD, 0.0)
    done = np.where(time > rises[done_edge] + 1e-9, VDD, 0.0)
    code = np.zeros_like(time, dtype=int)
    for index, value in enumerate(codes):
        edge = done_edge + 1 + index
        code[(time > rises[edge] + 2e-9) & (time <= rises[edge + 1] + 2e-9)] = value
    table = {"time": time, "v(clk)": clock, "v(cal)": cal, "v(cal_done)": done,
             "i(vsupply)": np.full_like(time, supply_ma * 1e-3)}
    for bit in range(4):
        table["v(dout%d)" % bit] = np.where((code >> bit) & 1, VDD, 0.0)
    return table


def test_measure_known_record():
    release_edge = int(np.ceil((mod.RELEASE - mod.RAMP - 5e-9) / mod.PERIOD))
    codes = [3] * 16 + [4, 3] * 64 + [15] * 20
    table = record(codes, release_edge + 23, release_edge + 24)
    figures = mod.measure(table, VDD, -0.5)
    assert figures["cal_cycles"] == 24
    assert figures["mean_code"] == pytest.approx(3.5)
    assert figures["track_error_pct"] == pytest.approx(100 * abs((2 * 3.5 - 15) / 16 + 0.5))
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_measure_window_skips_settling_cycles():
    release_edge = int(np.ceil((mod.RELEASE - mod.RAMP - 5e-9) / mod.PERIOD))
    codes = [15] * 16 + [8] * 128 + [0] * 10
    table = record(codes, release_edge + 23, release_edge + 24)
    assert mod.measure(table, VDD, 0.0)["mean_code"] == pytest.approx(8.0)


def test_measure_without_calibration_fails():
    table = record([8] * 150, 5, 6)
    table["v(cal)"] = np.full_like(table["time"], VDD)
    with pytest.raises(cv.MeasureError):
        mod.measure(table, VDD, 0.0)


def test_measure_short_record_fails():
    release_edge = int(np.ceil((mod.RELEASE - mod.RAMP - 5e-9) / mod.PERIOD))
    table = record([8] * 150, release_edge + 24, release_edge + 25)
    keep = table["time"] < mod.RELEASE + 100 * mod.PERIOD
    table = {name: values[keep] for name, values in table.items()}
    with pytest.raises(cv.MeasureError):
        mod.measure(table, VDD, 0.0)
