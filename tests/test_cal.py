import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal
import offsets
from conversion import MeasureError

VDD = 1.8


def square(period, high, stop, delay=0.0, step=1e-9):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    return time, np.where((time >= delay) & (phase < high), VDD, 0.0)


def test_firing_instants_window():
    time, latch = square(100e-9, 50e-9, 1e-6, delay=52e-9)
    edges = offsets.firing_instants(time, latch, VDD, 200e-9, 500e-9)
    assert edges == pytest.approx([251.5e-9, 351.5e-9, 451.5e-9], abs=1e-12)


def test_firing_instants_falling_edges_ignored():
    time, latch = square(100e-9, 50e-9, 1e-6, delay=52e-9)
    edges = offsets.firing_instants(time, VDD - latch, VDD, 0.0, 1e-6)
    assert edges[0] == pytest.approx(101.5e-9, abs=1e-12)


def test_firing_instants_empty():
    time, latch = square(100e-9, 50e-9, 1e-6, delay=52e-9)
    with pytest.raises(MeasureError):
        offsets.firing_instants(time, latch, VDD, 260e-9, 340e-9)
    with pytest.raises(MeasureError):
        offsets.firing_instants(time, latch, VDD, 500e-9, 400e-9)


def test_sample_outside_record():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError):
        offsets.sample(time, time, [0.5e-6, 1.2e-6])
    with pytest.raises(MeasureError):
        offsets.sample(time, time, [])


def test_decisions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    output = np.array([0.0, 0.0, VDD, VDD])
    assert list(offsets.decisions(time, output, [0.5, 2.5], VDD)) == [False, True]
    with pytest.raises(MeasureError, match="mid-rail"):
        offsets.decisions(time, output, [1.5], VDD)
    weak = np.array([0.0, 0.45, 0.45, VDD])
    with pytest.raises(MeasureError, match="0.450 V"):
        offsets.decisions(time, weak, [0.0, 1.5], VDD)


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], 3.0), ([-1.0, 3.0, -2.0], 3.0),
                                           ([2.5, -0.5], 2.5), ([-0.5, 2.5], 2.5), ([-4.0, 3.9], 4.0)])
def test_worst_magnitude(values, worst):
    assert offsets.worst_magnitude(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_magnitude_garbled(values):
    with pytest.raises(MeasureError):
        offsets.worst_magnitude(values)


def test_adder_gain():
    thresholds = (np.arange(15) - 7) * 125.0 * 0.235
    assert offsets.adder_gain(thresholds) == pytest.approx(0.235, rel=1e-9)
    assert offsets.adder_gain(thresholds + 3.0) == pytest.approx(0.235, rel=1e-9)


@pytest.mark.parametrize("thresholds", [[], [1.0], [3.0, 2.0, 1.0], [1.0, float("nan"), 3.0], [1.0, 1.0, 2.0]])
def test_adder_gain_garbled(thresholds):
    with pytest.raises(MeasureError):
        offsets.adder_gain(thresholds)


# synthetic cal record
# comparator k fires 52 ns after each clock edge and trips at its threshold
# plus an offset: the untrimmed one while CAL is high (threshold pair at
# VCM), the trimmed one after. The probe bisects as the bench instrument does.
GAIN = 0.2213
THRESHOLDS_MV = (np.arange(15) - 7) * 125.0 * GAIN
UNTRIMMED_MV = np.array([3.1, -17.4, 8.8, 0.6, -5.5, 22.3, -9.9, 1.7, 12.2, -0.8, -26.1, 4.4, 6.6, -2.2, 15.0])
TRIMMED_MV = np.array([0.4, -1.1, 0.9, -0.3, 1.3, -0.6, 0.2, 2.6, -0.9, 0.7, -1.8, 1.1, -0.2, 0.5, -1.4])
# half the probe step, plus round-off
RESOLUTION_MV = 500 * cal.PROBE_STEP + 0.01
REACH_MV = 1e3 * cal.PROBE_STEP * (1 << (cal.PROBE_BITS - 1))

CODES = [16, 24, 11, 15, 19, 5, 21, 15, 9, 16, 29, 13, 12, 17, 8]
FIRE = 52e-9


def ramp(plan, time):
    corners = np.array(plan["points"])
    return np.interp(time, corners[:, 0], corners[:, 1])


def write_record(folder, plan, untrimmed_mv=UNTRIMMED_MV, trimmed_mv=TRIMMED_MV, stop=None,
                 cal_cycles=22, probe_bits=cal.PROBE_BITS):
    stop = plan["stop"] if stop is None else stop
    cycles = int(round((plan["stop"] - cal.FIRST_EDGE) / cal.PERIOD))
    release = int((plan["release"] - cal.FIRST_EDGE) // cal.PERIOD)
    cal_fall = cal.edge(release + cal_cycles) + 1e-9
    probe_start = release + cal_cycles + 1 + cal.PROBE_SETTLE_CYCLES

    time = np.arange(0.0, stop, 1e-9)
    since = np.mod(time - cal.FIRST_EDGE, cal.PERIOD)
    started = time >= cal.FIRST_EDGE
    clock = np.where(started & (since < cal.PERIOD / 2), VDD, 0.0)
    latch = np.where(started & (since >= FIRE), VDD, 0.0)
    mode = np.where(time < cal_fall, VDD, 0.0)
    differential = ramp(plan, time)
    active = np.zeros(time.size)
    index = np.zeros((4, time.size))
    outputs = np.zeros((15, time.size))

    middle = 1 << (cal.PROBE_BITS - 1)
    comparator, probe, code, decision = 0, middle, middle, False
    for n in range(cycles + 1):
        cycle = (time >= cal.edge(n) + 1e-9) & (time < cal.edge(n + 1) + 1e-9)
        step = n - probe_start
        if 0 <= step < 15 * probe_bits and comparator < 15:
            if step % probe_bits == 0:
                comparator, probe, code = step // probe_bits, middle, middle
            else:
                code = (code & ~probe if decision else code) | (probe >> 1)
                probe >>= 1
            offered = 1e-3 * THRESHOLDS_MV[comparator] + (code - middle) * cal.PROBE_STEP
            differential[cycle] += offered
            active[cycle] = VDD
            for bit in range(4):
                index[bit, cycle] = VDD * ((comparator >> bit) & 1)
        fire = cal.edge(n) + FIRE
        if fire >= stop:
            break
        level = np.interp(fire, time, differential)
        held = (time >= fire + 3e-9) & (time < fire + cal.PERIOD + 3e-9)
        for k in range(15):
            trip = 1e-3 * (untrimmed_mv[k] if fire < cal_fall else THRESHOLDS_MV[k] + trimmed_mv[k])
            outputs[k, held] = VDD if level > trip else 0.0
        if 0 <= step < 15 * probe_bits:
            decision = level > 1e-3 * (THRESHOLDS_MV[comparator] + trimmed_mv[comparator])

    columns = {"time": time, "v(clk)": clock, "v(lat)": latch, "v(cal)": mode,
               "v(inp)": 0.9 + differential / 2, "v(inn)": 0.9 - differential / 2, "v(probe_active)": active}
    for bit in range(4):
        columns["v(probe_index%d)" % bit] = index[bit]
    for k in range(15):
        columns["v(q%d)" % k] = outputs[k]
    for k in range(15):
        columns["v(xq.tap%d)" % k] = np.full(time.size, 0.9 + 0.5e-3 * THRESHOLDS_MV[k])
    np.savetxt(os.path.join(folder, "cal.txt"), np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="", fmt="%.9g")

    finals = ["final_trim%d" % n for n in range(75)]
    levels = [VDD * ((CODES[n // 5] >> (n % 5)) & 1) for n in range(75)]
    with open(os.path.join(folder, "trim.txt"), "w") as handle:
        handle.write(" ".join(finals) + "\n" + " ".join("%g" % level for level in levels) + "\n")


@pytest.fixture(scope="module")
def plan():
    return cal.schedule()


@pytest.fixture(scope="module")
def record(tmp_path_factory, plan):
    folder = str(tmp_path_factory.mktemp("cal"))
    write_record(folder, plan)
    return folder


def test_schedule(plan):
    times = [point[0] for point in plan["points"]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    start, stop = plan["untrimmed"]
    firing = start + cal.PERIOD * (np.arange(round((stop - start) / cal.PERIOD)) + 0.52)
    values = ramp(plan, firing)
    assert values.min() < -40e-3 and values.max() > 40e-3
    assert np.all(np.diff(values) > 0)
    assert stop < plan["release"] < plan["probe"][0]
    release = int((plan["release"] - cal.FIRST_EDGE) // cal.PERIOD)
    assert plan["probe"][0] == pytest.approx(cal.edge(release + cal.SEARCH_CYCLES))
    assert (plan["stop"] - plan["probe"][0]) / cal.PERIOD >= 15 * cal.PROBE_BITS + cal.PROBE_SETTLE_CYCLES + 1
    assert ramp(plan, np.array([plan["release"], plan["stop"]])) == pytest.approx([0.0, 0.0])
    assert (plan["stop"] - cal.FIRST_EDGE) / cal.PERIOD <= 125


def test_measure_known_offsets(record, plan):
    figures, details = cal.measure(record, VDD, plan)
    assert details["trimmed_mv"] == pytest.approx(TRIMMED_MV, abs=RESOLUTION_MV)
    assert details["untrimmed_mv"] == pytest.approx(UNTRIMMED_MV, abs=3.01)
    assert details["threshold_mv"] == pytest.approx(THRESHOLDS_MV, abs=1e-4)
    assert details["code"] == CODES
    assert details["gain"] == pytest.approx(GAIN, rel=1e-6)
    assert details["cal_cycles"] == 22
    assert figures["offset_mv"] == pytest.approx(2.6, abs=RESOLUTION_MV)
    assert figures["offset_untrimmed_mv"] == pytest.approx(26.1, abs=3.01)
    assert figures["offset_input_mv"] == pytest.approx(figures["offset_mv"] / details["gain"], rel=1e-9)
    assert figures["offset_untrimmed_input_mv"] == pytest.approx(figures["offset_untrimmed_mv"] / details["gain"], rel=1e-9)


def test_measure_worst_in_either_order(tmp_path, plan):
    write_record(str(tmp_path), plan, untrimmed_mv=-UNTRIMMED_MV[::-1], trimmed_mv=-TRIMMED_MV[::-1])
    figures, details = cal.measure(str(tmp_path), VDD, plan)
    assert details["trimmed_mv"] == pytest.approx(-TRIMMED_MV[::-1], abs=RESOLUTION_MV)
    assert details["untrimmed_mv"] == pytest.approx(-UNTRIMMED_MV[::-1], abs=3.01)
    assert figures["offset_mv"] == pytest.approx(2.6, abs=RESOLUTION_MV)
    assert figures["offset_untrimmed_mv"] == pytest.approx(26.1, abs=3.01)


def test_measure_out_of_reach(tmp_path, plan):
    trimmed = TRIMMED_MV.copy()
    trimmed[4] = REACH_MV + 1.0
    trimmed[9] = -REACH_MV - 0.5
    write_record(str(tmp_path), plan, trimmed_mv=trimmed)
    with pytest.raises(MeasureError, match="2 comparators .* comparator 4"):
        cal.measure(str(tmp_path), VDD, plan)
    record = (tmp_path / "offsets.txt").read_text().splitlines()
    assert record[5].split()[0] == "4" and record[5].split()[2] == "nan"
    assert float(record[1].split()[2]) == pytest.approx(TRIMMED_MV[0], abs=RESOLUTION_MV)
    assert "comparator 9" in record[-1]


def test_measure_short_probe(tmp_path, plan):
    write_record(str(tmp_path), plan, probe_bits=cal.PROBE_BITS - 1)
    with pytest.raises(MeasureError, match="probe spent"):
        cal.measure(str(tmp_path), VDD, plan)


def test_measure_short_run(tmp_path, plan):
    write_record(str(tmp_path), plan, stop=plan["stop"] / 2)
    with pytest.raises(MeasureError, match="stopped"):
        cal.measure(str(tmp_path), VDD, plan)


def test_measure_cal_stuck(tmp_path, plan):
    write_record(str(tmp_path), plan, cal_cycles=200)
    with pytest.raises(MeasureError, match="CAL never fell"):
        cal.measure(str(tmp_path), VDD, plan)


def test_measure_missing_and_garbled(tmp_path, plan, record):
    with pytest.raises(MeasureError):
        cal.measure(str(tmp_path), VDD, plan)
    text = open(os.path.join(record, "cal.txt")).read().splitlines()
    text[100] = text[100].replace(" ", " x", 1)
    (tmp_path / "cal.txt").write_text("\n".join(text) + "\n")
    (tmp_path / "trim.txt").write_text(open(os.path.join(record, "trim.txt")).read())
    with pytest.raises(MeasureError, match="not numeric"):
        cal.measure(str(tmp_path), VDD, plan)


def test_read_codes_mid_rail(tmp_path):
    finals = ["final_trim%d" % n for n in range(75)]
    levels = ["0"] * 75
    levels[7] = "0.9"
    (tmp_path / "trim.txt").write_text(" ".join(finals) + "\n" + " ".join(levels) + "\n")
    with pytest.raises(MeasureError, match="mid-rail"):
        cal.read_codes(str(tmp_path / "trim.txt"), VDD)


def test_check_log():
    cal.check_log("Override trtol to 7 for xspice 'A' devices\nNo. of Data Rows : 1698\n")
    with pytest.raises(MeasureError, match="did not load"):
        cal.check_log("cal_bench.vvp: Unable to open input file.\n")
    with pytest.raises(MeasureError, match="did not load"):
        cal.check_log("Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 17/0.\n")


def test_deck(plan):
    text = cal.deck("/header.spice", "/cells.spice", "/project", 1.71, plan)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert ".include /project/spice/quantizer.spice" in lines
    quantizer = next(line.split() for line in lines if line.startswith("xq "))
    assert len(quantizer) == 1 + 8 + 75 + 30 + 2 + 1
    assert quantizer[1:3] == ["vpwr", "0"] and quantizer[-1] == "quantizer"
    assert "vdd" not in quantizer
    controller = next(line for line in lines if line.startswith("actrl "))
    inputs, outputs = [group.split("]")[0].split() for group in controller.split("[")[1:3]]
    assert inputs[:3] == ["d_clk", "d_rst_n", "d_cmp0"]
    assert len(inputs) == 17 and len(outputs) == 75 + 2 + 4 + 1 + 4 + cal.PROBE_BITS
    assert 'sim_args=["cal_bench.vvp"]' in text
    assert "set num_threads=1" in lines and "set xtrtol=7" in lines
