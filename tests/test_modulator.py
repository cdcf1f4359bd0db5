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


def cut_after_done(table, extra):
    done = cv.crossings(table["time"], table["v(cal_done)"], VDD / 2, rising=True)[0]
    tail = (mod.SETTLE_CYCLES + mod.WINDOW_CYCLES + 2) * mod.PERIOD
    keep = table["time"] <= done + tail + extra
    return {name: values[keep] for name, values in table.items()}


def test_finish_records_the_whole_window():
    release_edge = int(np.ceil((mod.RELEASE - mod.RAMP - 5e-9) / mod.PERIOD))
    codes = [0] * 16 + [9, 10, 10, 9] * 32 + [0] * 20
    table = record(codes, release_edge + 23, release_edge + 24)
    assert mod.measure(cut_after_done(table, 0.0), VDD, 0.25)["mean_code"] == pytest.approx(9.5)
    # two cycles less than the deck runs after cal_done loses the end of the window
    with pytest.raises(cv.MeasureError):
        mod.measure(cut_after_done(table, -2 * mod.PERIOD), VDD, 0.25)


def test_finish_deck_text():
    text = mod.finish(VDD)
    assert "when time > %g" % mod.RELEASE in text
    assert "v(cal_done) > %g" % (0.75 * VDD) in text
    assert "%g" % ((mod.SETTLE_CYCLES + mod.WINDOW_CYCLES + 2) * mod.PERIOD) in text
    assert mod.longest_stop() > mod.RELEASE + (mod.CAL_CYCLE_LIMIT + mod.SETTLE_CYCLES + mod.WINDOW_CYCLES) * mod.PERIOD


RUSAGE = """Total iterations = 20524
Transient iterations = 20524
Transient timepoints = 4420
Accepted timepoints = 3465
Rejected timepoints = 955
Total analysis time (seconds) = 294.653
Transient analysis time = 294.494
"""


def test_run_statistics():
    found = mod.run_statistics(RUSAGE)
    assert found == {"points": 3465, "rejected": 955, "iterations": 20524, "analysis_s": 294.494}


def test_run_statistics_missing_or_garbled():
    with pytest.raises(cv.MeasureError, match="Rejected timepoints"):
        mod.run_statistics(RUSAGE.replace("Rejected", "Dropped"))
    with pytest.raises(cv.MeasureError, match="unreadable"):
        mod.run_statistics(RUSAGE.replace("= 3465", "= many"))
    with pytest.raises(cv.MeasureError):
        mod.run_statistics("")


def test_model_parameters_put_every_trip_point_on_its_threshold():
    measured = {"integ1_gain": 800.0, "adder_weights": [0.18, 0.36, 0.18], "cpu_s": 12.0}
    params = mod.model_parameters(measured, -40.0)
    assert "cpu_s" not in params
    assert params["integ1_gain"] == 800.0 and params["adder_weights"] == [0.18, 0.36, 0.18]
    trips = [offset + (code - 15.5) * params["trim_step_v"] for offset, code in zip(params["offsets_v"], params["trim_codes"])]
    assert trips == pytest.approx([0.0] * 15, abs=1e-12)
    assert params["ktc_on"] == 0 and params["ota1_noise_vrms"] == 0.0
    assert params["temperature_k"] == pytest.approx(233.15)


@pytest.mark.parametrize("vin_fs", [-0.5, 0.25])
def test_model_mean_of_the_ideal_loop(tmp_path, vin_fs):
    params = mod.model_parameters({}, 27.0)
    assert mod.model_mean_fs(params, vin_fs, str(tmp_path)) == pytest.approx(vin_fs, abs=1e-9)


def test_model_mean_follows_an_input_offset(tmp_path):
    params = mod.model_parameters({"integ1_offset_v": 0.01}, 27.0)
    assert mod.model_mean_fs(params, 0.0, str(tmp_path)) == pytest.approx(0.01, abs=2e-3)


def test_integ1_views(tmp_path):
    assert mod.levels_spice("wired")[0] == mod.INTEG1_WIRED
    assert mod.INTEG1_WIRED not in mod.levels_spice("extracted")
    assert mod.levels_spice("extracted") == mod.LEVELS_ABOVE

    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* cells\n.subckt dac_unit a b\n.ends\n.SUBCKT integ1 vinp vinn\n.ends\n")
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(".subckt integ1_wired a\n.ends\n.subckt integ2 a b\n.ends\n")
    assert mod.netlist_has_integ1(str(extracted))
    assert not mod.netlist_has_integ1(str(leaves))
    with pytest.raises(OSError):
        mod.netlist_has_integ1(str(tmp_path / "missing.spice"))


def test_deck_includes_integ1_once():
    wired = mod.deck("/h.spice", "/n.spice", "/root", 1.8, 0.5, 1e-6)
    extracted = mod.deck("/h.spice", "/n.spice", "/root", 1.8, 0.5, 1e-6, integ1="extracted")
    assert ".include /root/build/sch/integ1_wired.spice" in wired
    assert "integ1_wired" not in extracted
    assert ".include /root/spice/gemsig.spice" in extracted


def test_without_integ1(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text("* cells\n.subckt integ1 a b\nX0 a b c sky130_fd_pr__nfet_01v8\nCw1 a b 1f\n.ends integ1\n"
                      ".subckt integ2 a b\nR1 a b 1k\n.ends integ2\n")
    target = mod.without_integ1(str(source), str(tmp_path / "out.spice"))
    text = open(target).read()
    assert "integ1" not in text and "X0" not in text
    assert ".subckt integ2 a b\nR1 a b 1k\n.ends integ2\n" in text

    source.write_text(".subckt integ2 a b\n.ends\n")
    with pytest.raises(cv.MeasureError, match="0 integ1"):
        mod.without_integ1(str(source), str(tmp_path / "out.spice"))
    source.write_text(".subckt integ1 a b\nX0 a b\n")
    with pytest.raises(cv.MeasureError, match="no .ends"):
        mod.without_integ1(str(source), str(tmp_path / "out.spice"))
    source.write_text(".subckt integ1 a\n.ends\n.SUBCKT integ1 b\n.ends\n")
    with pytest.raises(cv.MeasureError, match="2 integ1"):
        mod.without_integ1(str(source), str(tmp_path / "out.spice"))
