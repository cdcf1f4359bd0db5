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
# comparator k fires 52 ns after each clock edge and, after the search, trips at
# its threshold plus its trimmed offset. The probe bisects as the bench
# instrument does.
GAIN = 0.2213
THRESHOLDS_MV = (np.arange(15) - 7) * 125.0 * GAIN
TRIMMED_MV = np.array([2.0, -5.5, 4.5, -1.5, 5.3, -3.0, 1.0, 5.9, -4.5, 3.5, -2.2, 0.5, -1.0, 2.5, -0.7])
# half a probe step, plus round-off
RESOLUTION_MV = 500 * cal.PROBE_STEP + 0.01
MIDDLE = 1 << (cal.PROBE_BITS - 1)
REACH_MV = 1e3 * cal.PROBE_STEP * (MIDDLE - 1)

CODES = [16, 24, 11, 15, 19, 5, 21, 15, 9, 16, 29, 13, 12, 17, 8]
FIRE = 52e-9


def write_record(folder, plan, trimmed_mv=TRIMMED_MV, stop=None, cal_cycles=22,
                 probe_bits=cal.PROBE_BITS, cal_high_in_probe=False, level_error_mv=0.0):
    stop = plan["stop"] if stop is None else stop
    cycles = int(round((plan["stop"] - cal.FIRST_EDGE) / cal.PERIOD))
    release = int(round((plan["release"] - cal.FIRST_EDGE) / cal.PERIOD))
    cal_fall = release + cal_cycles
    first = cal_fall + 1 + cal.SETTLE_CYCLES

    time = np.arange(0.0, stop, 1e-9)
    since = np.mod(time - cal.FIRST_EDGE, cal.PERIOD)
    started = time >= cal.FIRST_EDGE
    clock = np.where(started & (since < cal.PERIOD / 2), VDD, 0.0)
    latch = np.where(started & (since >= FIRE), VDD, 0.0)
    released = np.where(time >= cal.edge(release) + 1e-9, VDD, 0.0)
    mode = np.where((time >= cal.edge(release) + 1e-9) & (time < cal.edge(cal_fall) + 1e-9), VDD, 0.0)
    differential = np.zeros(time.size)
    target = np.zeros(time.size)
    active = np.zeros(time.size)
    index = np.zeros((4, time.size))
    outputs = np.zeros((15, time.size))

    sweeps = {first + n: (n // probe_bits, n % probe_bits) for n in range(15 * probe_bits)}
    code = probe = MIDDLE
    decision = False
    for n in range(cycles + 1):
        cycle = (time >= cal.edge(n) + 1e-9) & (time < cal.edge(n + 1) + 1e-9)
        if n in sweeps:
            comparator, bit = sweeps[n]
            if bit == 0:
                code = probe = MIDDLE
            else:
                code = (code & ~probe if decision else code) | (probe >> 1)
                probe >>= 1
            differential[cycle] = 1e-3 * THRESHOLDS_MV[comparator] + (code - MIDDLE) * cal.PROBE_STEP
            target[cycle] = differential[cycle] - 1e-3 * level_error_mv * (1 if comparator % 2 else -1)
            active[cycle] = VDD
            if cal_high_in_probe:
                mode[cycle] = VDD
            for b in range(4):
                index[b, cycle] = VDD * ((comparator >> b) & 1)
        fire = cal.edge(n) + FIRE
        if fire >= stop:
            break
        level = np.interp(fire, time, differential)
        held = (time >= fire + 3e-9) & (time < fire + cal.PERIOD + 3e-9)
        for k in range(15):
            outputs[k, held] = VDD if level > 1e-3 * (THRESHOLDS_MV[k] + trimmed_mv[k]) else 0.0
        if n in sweeps:
            comparator = sweeps[n][0]
            decision = outputs[comparator][np.searchsorted(time, fire + 4e-9)] > VDD / 2

    columns = {"time": time, "v(clk)": clock, "v(lat)": latch, "v(cal)": mode,
               "v(yp)": 0.9 + differential / 2, "v(yn)": 0.9 - differential / 2, "v(target)": target,
               "v(probe_active)": active, "v(probe_release)": released}
    for b in range(4):
        columns["v(probe_index%d)" % b] = index[b]
    for k in range(15):
        columns["v(q%d)" % k] = outputs[k]
    for k in range(15):
        columns["v(xq.tap%d)" % k] = np.full(time.size, 0.9 + 0.5e-3 * THRESHOLDS_MV[k])
    np.savetxt(os.path.join(folder, "cal.txt"), np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="", fmt="%.9g")

    with open(os.path.join(folder, "trim.txt"), "w") as handle:
        for n in range(75):
            handle.write("final_trim%d = %e\n" % (n, VDD * ((CODES[n // 5] >> (n % 5)) & 1)))


@pytest.fixture(scope="module")
def plan():
    return cal.schedule()


@pytest.fixture(scope="module")
def record(tmp_path_factory, plan):
    folder = str(tmp_path_factory.mktemp("cal"))
    write_record(folder, plan)
    return folder


def test_schedule(plan):
    cal_fall = cal.SETTLE_CYCLES + cal.SYNC_CYCLES + cal.SEARCH_CYCLES
    assert cal.edge(plan["gain"]) > cal.edge(cal_fall) and cal.edge(plan["gain"] + 1) < plan["trimmed"][0] + 1e-12
    assert plan["trimmed"][0] == pytest.approx(plan["release"] + (cal.SYNC_CYCLES + cal.SEARCH_CYCLES + 1 + cal.SETTLE_CYCLES) * cal.PERIOD)
    assert (plan["trimmed"][1] - plan["trimmed"][0]) / cal.PERIOD == pytest.approx(15 * cal.PROBE_BITS)
    assert plan["stop"] > plan["trimmed"][1]
    assert cal.FIRST_EDGE < cal.START < cal.edge(1)
    assert (plan["stop"] - cal.FIRST_EDGE) / cal.PERIOD <= 90


def test_measure_known_offsets(record, plan):
    figures, details = cal.measure(record, VDD, plan)
    untrimmed = TRIMMED_MV - 1.965 * (np.array(CODES) - 15.5)
    assert details["trimmed_mv"] == pytest.approx(TRIMMED_MV, abs=RESOLUTION_MV)
    assert details["untrimmed_mv"] == pytest.approx(untrimmed, abs=RESOLUTION_MV)
    assert details["threshold_mv"] == pytest.approx(THRESHOLDS_MV, abs=1e-4)
    assert details["code"] == CODES
    assert details["gain"] == pytest.approx(GAIN, rel=1e-6)
    assert details["cal_cycles"] == 22
    assert figures["offset_mv"] == pytest.approx(5.9, abs=RESOLUTION_MV)
    assert figures["probe_level_error_mv"] == pytest.approx(0.0, abs=1e-6)
    # comparator 10 ends at code 29, 13.5 steps up, so it started 28.7 mV low
    assert figures["offset_untrimmed_mv"] == pytest.approx(abs(-2.2 - 1.965 * 13.5), abs=RESOLUTION_MV)
    assert figures["offset_input_mv"] == pytest.approx(figures["offset_mv"] / details["gain"], rel=1e-9)
    assert figures["offset_untrimmed_input_mv"] == pytest.approx(figures["offset_untrimmed_mv"] / details["gain"], rel=1e-9)


def test_measure_sign(tmp_path, plan):
    write_record(str(tmp_path), plan, trimmed_mv=-TRIMMED_MV)
    _, details = cal.measure(str(tmp_path), VDD, plan)
    assert details["trimmed_mv"][7] == pytest.approx(-5.9, abs=RESOLUTION_MV)
    assert details["trimmed_mv"][4] == pytest.approx(-5.3, abs=RESOLUTION_MV)


@pytest.mark.parametrize("limit", [4.0, 2.0])
@pytest.mark.parametrize("sign", [1, -1])
def test_measure_limit_is_a_bin_boundary(tmp_path, plan, sign, limit):
    trimmed = np.zeros(15)
    trimmed[3], trimmed[11] = sign * (limit - 0.1), sign * (limit + 0.1)
    write_record(str(tmp_path), plan, trimmed_mv=trimmed)
    _, details = cal.measure(str(tmp_path), VDD, plan)
    assert abs(details["trimmed_mv"][3]) < limit < abs(details["trimmed_mv"][11])
    assert np.sign(details["trimmed_mv"][[3, 11]]).tolist() == [sign, sign]


@pytest.mark.parametrize("error_mv", [0.3, -0.3])
def test_measure_level_error(tmp_path, plan, error_mv):
    write_record(str(tmp_path), plan, level_error_mv=error_mv)
    figures, _ = cal.measure(str(tmp_path), VDD, plan)
    assert figures["probe_level_error_mv"] == pytest.approx(abs(error_mv), abs=1e-6)


def test_measure_worst_in_either_order(tmp_path, plan):
    write_record(str(tmp_path), plan, trimmed_mv=-TRIMMED_MV[::-1])
    figures, details = cal.measure(str(tmp_path), VDD, plan)
    assert details["trimmed_mv"] == pytest.approx(-TRIMMED_MV[::-1], abs=RESOLUTION_MV)
    assert figures["offset_mv"] == pytest.approx(5.9, abs=RESOLUTION_MV)


@pytest.mark.parametrize("codes, trimmed, worst", [([31, 0], [0.0, 0.0], 1.965 * 15.5),
                                                  ([0, 31], [1.0, -1.0], 1.965 * 15.5 + 1.0),
                                                  ([16, 15], [0.2, -0.3], 1.965 * 0.5 - 0.2)])
def test_untrimmed_in_either_order(codes, trimmed, worst):
    assert offsets.worst_magnitude(cal.untrimmed_mv(trimmed, codes)) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("codes", [[16, 32], [-1, 16], [16]])
def test_untrimmed_garbled_codes(codes):
    with pytest.raises(MeasureError):
        cal.untrimmed_mv([0.0, 0.0], codes)


def test_measure_out_of_reach(tmp_path, plan):
    trimmed = TRIMMED_MV.copy()
    trimmed[4] = REACH_MV + 1.0
    trimmed[9] = -REACH_MV - 0.5
    write_record(str(tmp_path), plan, trimmed_mv=trimmed)
    with pytest.raises(MeasureError, match="2 trip points .* comparator 4"):
        cal.measure(str(tmp_path), VDD, plan)
    record = (tmp_path / "offsets.txt").read_text().splitlines()
    assert record[5].split()[0] == "4" and record[5].split()[4] == "nan"
    assert float(record[1].split()[4]) == pytest.approx(TRIMMED_MV[0], abs=RESOLUTION_MV)
    assert "comparator 9" in record[-1]


def test_measure_short_probe(tmp_path, plan):
    write_record(str(tmp_path), plan, probe_bits=cal.PROBE_BITS - 1)
    with pytest.raises(MeasureError, match="probe spent"):
        cal.measure(str(tmp_path), VDD, plan)


def test_measure_cal_high_while_probing(tmp_path, plan):
    write_record(str(tmp_path), plan, cal_high_in_probe=True)
    with pytest.raises(MeasureError, match="CAL was high"):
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


def finals_text(levels):
    return "".join("final_trim%d = %s\n" % (n, level) for n, level in enumerate(levels))


def test_read_codes(tmp_path):
    levels = ["0.000000e+00"] * 75
    levels[5] = levels[9] = "1.800000e+00"
    (tmp_path / "trim.txt").write_text(finals_text(levels))
    codes = cal.read_codes(str(tmp_path / "trim.txt"), VDD)
    assert codes[1] == 17 and codes[0] == 0 and sum(codes) == 17


def test_read_codes_mid_rail(tmp_path):
    levels = ["0"] * 75
    levels[7] = "0.9"
    (tmp_path / "trim.txt").write_text(finals_text(levels))
    with pytest.raises(MeasureError, match="mid-rail"):
        cal.read_codes(str(tmp_path / "trim.txt"), VDD)


def test_read_codes_missing_and_garbled(tmp_path):
    (tmp_path / "trim.txt").write_text(finals_text(["0"] * 74))
    with pytest.raises(MeasureError, match="trim74"):
        cal.read_codes(str(tmp_path / "trim.txt"), VDD)
    (tmp_path / "trim.txt").write_text(finals_text(["0"] * 74 + ["high"]))
    with pytest.raises(MeasureError, match="line 75"):
        cal.read_codes(str(tmp_path / "trim.txt"), VDD)
    with pytest.raises(MeasureError, match="cannot read"):
        cal.read_codes(str(tmp_path / "none.txt"), VDD)


def test_check_log():
    cal.check_log("Override trtol to 7 for xspice 'A' devices\nNo. of Data Rows : 1698\n")
    with pytest.raises(MeasureError, match="did not load"):
        cal.check_log("cal_bench.vvp: Unable to open input file.\n")
    with pytest.raises(MeasureError, match="did not load"):
        cal.check_log("Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 17/0.\n")


def test_deck(plan):
    text = cal.deck("/header.spice", "/cells.spice", "/project", 1.71, plan, TT_EDGES)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert ".include /project/spice/quantizer.spice" in lines
    quantizer = next(line.split() for line in lines if line.startswith("xq "))
    assert quantizer[1:3] == ["vpwr", "0"] and quantizer[-1] == "quantizer"
    assert quantizer[3:5] == ["yp", "yn"]
    assert "vdd" not in quantizer
    adder = next(line.split() for line in lines if line.startswith("xadder "))
    assert adder[1:9] == ["inp", "inn", "x1p", "x1n", "x2p", "x2n", "yp", "yn"]
    controller = next(line for line in lines if line.startswith("actrl "))
    inputs, outputs = [group.split("]")[0].split() for group in controller.split("[")[1:3]]
    assert inputs[:3] == ["d_clk", "d_start", "d_cmp0"]
    assert len(inputs) == 17 and len(outputs) == 75 + 2 + 4 + 2 + 4 + cal.PROBE_BITS
    assert 'sim_args=["cal_bench.vvp"]' in text
    assert "set num_threads=1" in lines and "set xtrtol=7" in lines
    assert "clkgen" not in text
    for phase in cal.PHASES:
        assert any(line.startswith("b%s %s_source 0 v = 1.71 * (time < " % (phase, phase)) for line in lines)
        assert "r%s %s_source %s %g" % (phase, phase, phase, cal.PHASE_RESISTANCE) in lines
    buffer = [line.split() for line in lines if line.startswith("xcalinv")]
    assert [device[1:3] for device in buffer] == [["calob", "cal"], ["calob", "cal"], ["calo", "calob"], ["calo", "calob"]]
    assert all(device[5].startswith("sky130_fd_pr__") and device[9].startswith("ad=") for device in buffer)


# clock phases
TT_EDGES = cal.clkgen_edges("tt", 1.8, 27)


def trapezoid(time, edges):
    """Piecewise-linear wave through (time, level) corners, sampled at time."""
    corners = np.array(edges)
    return np.interp(time, corners[:, 0], corners[:, 1])


def clock_wave(time, stop):
    corners = [(0.0, 0.0)]
    for cycle in range(int(stop / 100e-9) + 1):
        start = cycle * 100e-9 + 10e-9
        corners += [(start - 0.5e-9, 0.0), (start + 0.5e-9, VDD), (start + 49.5e-9, VDD), (start + 50.5e-9, 0.0)]
    return trapezoid(time, corners)


def phase_wave(time, stop, rise_delay, rise_time, fall_delay, fall_time, rise_after="rise"):
    """Phase whose rise follows the clock edge rise_after, with linear edges of known 10-90% times."""
    corners = [(0.0, 0.0)]
    for cycle in range(int(stop / 100e-9) + 1):
        rise_edge = cycle * 100e-9 + 10e-9 + (0.0 if rise_after == "rise" else 50e-9)
        fall_edge = rise_edge + 50e-9
        for middle, length, level in ((rise_edge + rise_delay, rise_time / 0.8, VDD),
                                      (fall_edge + fall_delay, fall_time / 0.8, 0.0)):
            corners += [(middle - length / 2, VDD - level), (middle + length / 2, level)]
    return trapezoid(time, sorted(corners))


TIME = np.arange(0.0, 1e-6, 5e-12)
CLOCK = clock_wave(TIME, 1e-6)


@pytest.mark.parametrize("rise_after", ["rise", "fall"])
def test_edge_timing_known(rise_after):
    wave = phase_wave(TIME, 1e-6, 3.2e-9, 0.2e-9, 0.6e-9, 0.4e-9, rise_after)
    timing = cal.edge_timing(TIME, CLOCK, wave, VDD, 100e-9, 900e-9)
    other = "fall" if rise_after == "rise" else "rise"
    assert timing["rise"]["after"] == rise_after and timing["fall"]["after"] == other
    assert timing["rise"]["delay"] == pytest.approx(3.2e-9, abs=1e-12)
    assert timing["fall"]["delay"] == pytest.approx(0.6e-9, abs=1e-12)
    assert timing["rise"]["transition"] == pytest.approx(0.2e-9, abs=1e-12)
    assert timing["fall"]["transition"] == pytest.approx(0.4e-9, abs=1e-12)
    assert timing["rise"]["count"] == 8 and timing["rise"]["spread"] < 1e-12


def test_edge_timing_garbled():
    with pytest.raises(MeasureError, match="no edge"):
        cal.edge_timing(TIME, CLOCK, np.zeros(TIME.size), VDD, 100e-9, 900e-9)
    # a rise that follows the clock's rise in one cycle and its fall in the next
    wave = trapezoid(TIME, [(0.0, 0.0), (112e-9, 0.0), (112.2e-9, VDD), (130e-9, VDD), (130.2e-9, 0.0),
                            (262e-9, 0.0), (262.2e-9, VDD), (280e-9, VDD), (280.2e-9, 0.0)])
    with pytest.raises(MeasureError, match="both edges"):
        cal.edge_timing(TIME, CLOCK, wave, VDD, 100e-9, 900e-9)
    # a runt that never reaches 90%
    runt = trapezoid(TIME, [(0.0, 0.0), (112e-9, 0.0), (112.2e-9, 0.8 * VDD), (130e-9, 0.8 * VDD), (130.2e-9, 0.0)])
    with pytest.raises(MeasureError, match="full swing"):
        cal.edge_timing(TIME, CLOCK, runt, VDD, 100e-9, 900e-9)


def evaluate(expression, time):
    """Value of a phase source's expression, with ngspice's ternary written for numpy."""
    scale, _, inner = expression.partition(" * (")
    condition, _, rest = inner[:-1].partition(" ? ")
    start, _, periodic = rest.partition(" : ")
    names = {"time": time, "tanh": np.tanh, "floor": np.floor, "min": np.minimum}
    return float(scale) * np.where(eval(condition, names), eval(start, names), eval(periodic, names))


@pytest.mark.parametrize("phase", cal.PHASES)
def test_phase_expression_round_trip(phase):
    stop = cal.edge(6)
    time = np.arange(0.0, stop, 2e-12)
    wave = evaluate(cal.phase_expression(phase, (1.1e-9, 0.15e-9, 2.3e-9, 0.3e-9), VDD), time)
    clock = trapezoid(time, [(0.0, 0.0)] + [(cal.edge(n) + shift, level) for n in range(7)
                                            for shift, level in ((-0.5e-9, 0), (0.5e-9, VDD), (49.5e-9, VDD), (50.5e-9, 0))])
    timing = cal.edge_timing(time, clock, wave, VDD, cal.edge(0), stop)
    assert timing["rise"]["after"] == cal.RISES_AFTER[phase]
    assert timing["rise"]["count"] == 6 and timing["fall"]["count"] == 6
    assert timing["rise"]["delay"] == pytest.approx(1.1e-9, abs=1e-12)
    assert timing["fall"]["delay"] == pytest.approx(2.3e-9, abs=1e-12)
    assert timing["rise"]["transition"] == pytest.approx(0.15e-9, abs=1e-12)
    assert timing["fall"]["transition"] == pytest.approx(0.3e-9, abs=1e-12)
    # before the first clock edge only the phases that are high while the clock is low are up
    ramp = time < cal.SUPPLY_RAMP
    high = cal.RISES_AFTER[phase] == "fall"
    assert wave[ramp] == pytest.approx(VDD * time[ramp] / cal.SUPPLY_RAMP if high else 0.0, abs=1e-9)
    assert wave[(time > cal.SUPPLY_RAMP) & (time < cal.edge(0))] == pytest.approx(VDD if high else 0.0, abs=1e-9)


def test_clkgen_edges():
    assert set(TT_EDGES) == set(cal.PHASES)
    assert all(0 < value < 10e-9 for edges in TT_EDGES.values() for value in edges)
    with pytest.raises(MeasureError, match="nokit"):
        cal.clkgen_edges("nokit", 1.8, 27)
    with pytest.raises(MeasureError, match="not 1.8 V and 85 C"):
        cal.clkgen_edges("tt", 1.8, 85)


def phase_table(shifts=None):
    stop = 1e-6
    table = {"time": TIME, "v(clk)": CLOCK}
    for phase in cal.PHASES:
        rise_delay, rise_time, fall_delay, fall_time = TT_EDGES[phase]
        rise_delay += (shifts or {}).get(phase, 0.0)
        table["v(%s)" % phase] = phase_wave(TIME, stop, rise_delay, rise_time, fall_delay, fall_time, cal.RISES_AFTER[phase])
    return table


def test_phase_errors():
    delay, transition = cal.phase_errors(phase_table(), VDD, TT_EDGES, 100e-9, 900e-9)
    assert delay[0] < 1e-12 and transition[0] < 1e-12


@pytest.mark.parametrize("shifts, worst", [({"p2": 30e-12, "lat": -20e-12}, "p2 rise"),
                                           ({"p2": -20e-12, "lat": 30e-12}, "lat rise")])
def test_phase_errors_worst_in_either_order(shifts, worst):
    delay, _ = cal.phase_errors(phase_table(shifts), VDD, TT_EDGES, 100e-9, 900e-9)
    assert delay == (pytest.approx(30e-12, abs=1e-12), worst)


def test_phase_errors_swapped():
    table = phase_table()
    table["v(p2)"], table["v(p2b)"] = table["v(p2b)"], table["v(p2)"]
    with pytest.raises(MeasureError, match="p2"):
        cal.phase_errors(table, VDD, TT_EDGES, 100e-9, 900e-9)


def test_model_parameters_keep_the_probed_trip_points():
    details = {"threshold_mv": THRESHOLDS_MV, "untrimmed_mv": TRIMMED_MV - 1.965 * (np.array(CODES) - 15.5), "code": CODES}
    params = cal.model_parameters({"integ1_gain": 700.0, "cpu_s": 30.0}, details, 85.0)
    assert "cpu_s" not in params and params["integ1_gain"] == 700.0
    trips = np.array(params["thresholds_v"]) + np.array(params["offsets_v"]) + (np.array(params["trim_codes"]) - 15.5) * params["trim_step_v"]
    assert trips == pytest.approx(1e-3 * (THRESHOLDS_MV + TRIMMED_MV), abs=1e-9)
    assert params["ktc_on"] == 1 and params["temperature_k"] == pytest.approx(358.15)
