import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import trip


def ramp(trip_level, start=-0.02, stop=0.02, count=81):
    values = np.linspace(start, stop, count)
    return values, values > trip_level


def test_slow_ramp_known_trip():
    values, decisions = ramp(3.1e-3)
    assert trip.trip_point(values, decisions) == pytest.approx(3.1e-3, abs=0.25e-3)


def test_negative_trip_keeps_its_sign():
    values, decisions = ramp(-7.3e-3)
    assert trip.trip_point(values, decisions) == pytest.approx(-7.3e-3, abs=0.25e-3)


def test_falling_ramp_and_integer_decisions():
    values, decisions = ramp(4.1e-3)
    found = trip.trip_point(values[::-1], decisions[::-1].astype(int))
    assert found == pytest.approx(4.1e-3, abs=0.25e-3)


def test_bisection_record():
    level = 12.34e-3
    value, step = 0.0, 32e-3
    values, decisions = [], []
    for _ in range(12):
        decision = value > level
        values.append(value)
        decisions.append(decision)
        value += -step if decision else step
        step /= 2
    found = trip.trip_point(values, decisions, resolution=0.05e-3)
    assert found == pytest.approx(level, abs=0.02e-3)


def test_chatter_of_one_step_is_resolved():
    values, decisions = ramp(0.0)
    decisions = decisions.copy()
    index = int(np.argmax(decisions))
    decisions[index] = False
    decisions[index - 1] = True
    assert trip.trip_point(values, decisions) == pytest.approx(0.0, abs=0.5e-3)


def test_two_trips_far_apart_fail():
    values = np.linspace(-0.02, 0.02, 81)
    decisions = (values > -0.01) & (values < 0.01)
    with pytest.raises(trip.TripError, match="more than once"):
        trip.trip_point(values, decisions)


def test_swapped_sign_fails():
    values, decisions = ramp(2e-3)
    with pytest.raises(trip.TripError, match="fall as the input rises"):
        trip.trip_point(values, ~decisions)


def test_never_trips():
    values = np.linspace(-0.02, 0.02, 41)
    with pytest.raises(trip.TripError, match="never trips"):
        trip.trip_point(values, np.zeros(41, dtype=bool))
    with pytest.raises(trip.TripError, match="never trips"):
        trip.trip_point(values, np.ones(41, dtype=bool))


def test_coarse_bracket_fails_when_resolution_is_set():
    with pytest.raises(trip.TripError, match="wider than"):
        trip.trip_point([0.0, 4e-3], [False, True], resolution=0.3e-3)


@pytest.mark.parametrize("values, decisions, message", [
    ([0.0, 1e-3, 2e-3], [0, 1], "3 inputs but 2 decisions"),
    ([0.0], [1], "two or more"),
    ([0.0, float("nan")], [0, 1], "finite"),
    ([0.0, 1e-3], [0, 0.5], "0 or 1"),
])
def test_garbled_records_fail(values, decisions, message):
    with pytest.raises(trip.TripError, match=message):
        trip.trip_point(values, decisions)


SCHEDULE = ([(trip.OUTER, 15, 16e-3, 0.0), (trip.OUTER, 15, 0.75e-3, 0.0), (trip.OUTER, 16, 0.75e-3, 1.0),
             (trip.NORMAL, 16, 16e-3, 0.0), (trip.NORMAL, 16, 0.75e-3, 0.0), (trip.NORMAL, 15, 0.75e-3, -1.0),
             (trip.SEARCH, 0, 16e-3, -15.5), (trip.SEARCH, 0, 0.75e-3, 0.0)]
            + [(trip.SEARCH, code, 0.75e-3, 1.0) for code in range(1, 32)])


def synthetic_record(path, vdd=1.8, offset=-1e-3, step=2e-3, outer_gain=1.01, jump=(32, 0.0), delays=None,
                     unsettled=None, latch=(32, 0.0)):
    """A trim record as the bench writes it, from an ideal comparator with a known trim.

    delays maps a cycle number to its latch decision time, or to None for a latch that never
    resolves; every other cycle takes 0.3 ns. unsettled maps a cycle number to a shift of the
    trip point in that cycle alone. jump moves the threshold nodes from a code upwards, latch
    moves only the comparator's trip point.
    """
    period, first, cycles = 100e-9, 600e-9, 7
    threshold = 0.1556
    delays = delays or {}
    unsettled = unsettled or {}

    def normal_trip(code):
        return offset + (code - 15.5) * step + (jump[1] if code >= jump[0] else 0.0)

    def node(mode, code):
        if mode == trip.OUTER:
            return outer_gain * threshold + normal_trip(code) - offset
        return normal_trip(code) - offset - (0.5 * step if mode == trip.SEARCH else 0.0)

    def level(mode, code):
        return offset + node(mode, code) + (latch[1] if code >= latch[0] else 0.0)

    rows = []
    value = {True: 0.0, False: threshold}
    cycle, q_now = 0, 0.0
    for mode, code, size, advance in SCHEDULE:
        calibrating = mode != trip.OUTER
        value[calibrating] += advance * step
        for _ in range(cycles):
            decision = value[calibrating] > level(mode, code) + unsettled.get(cycle, 0.0)
            edge = first + cycle * period + 51.8e-9
            delay = delays.get(cycle, 0.3e-9)
            stuck = delay is None
            delay = 0.3e-9 if stuck else delay
            bits = [vdd * ((code >> bit) & 1) for bit in range(5)]
            taps = [0.9, 0.9] if calibrating else [0.9 + threshold / 2, 0.9 - threshold / 2]
            points = [(-10e-9, 0, q_now, 0.0), (-0.1e-9, 0, q_now, 0.0), (0.1e-9, vdd, q_now, 0.0),
                      (delay, vdd, q_now, 0.5 * vdd), (2 * delay, vdd, q_now, vdd),
                      (35e-9, vdd, vdd * decision, vdd), (45e-9, vdd, vdd * decision, vdd)]
            for shift, lat, q, split in points:
                split = min(split, 0.2 * vdd) if stuck else split
                high = vdd if decision else vdd - split
                low = vdd - split if decision else vdd
                rows.append([edge + shift, lat, 0.9 + value[calibrating] / 2, 0.9 - value[calibrating] / 2, q,
                             vdd * calibrating, vdd * (mode == trip.SEARCH)] + bits + taps + [high, low]
                            + [0.9 + node(mode, code) / 2, 0.9 - node(mode, code) / 2])
            q_now = vdd * decision
            value[calibrating] += -size if decision else size
            size /= 2
            cycle += 1
    names = ["time", "v(lat)", "v(inp)", "v(inn)", "v(q)", "v(cal_src)", "v(half_src)"]
    names += ["v(t%d)" % bit for bit in range(5)] + ["v(tap14)", "v(tap0)", "v(xdut.rp)", "v(xdut.rm)"]
    names += ["v(xdut.gp)", "v(xdut.gn)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join("%.12e" % number for number in row) + "\n")


def figures_of(path):
    return trip.trim_figures(trip.read_table(str(path)), 1.8)


def test_trim_figures_from_a_known_record(tmp_path):
    path = tmp_path / "trim.txt"
    synthetic_record(path, offset=-1e-3, step=2e-3, outer_gain=1.01)
    figures = figures_of(path)
    assert figures["step_mv"] == pytest.approx(2.0, abs=0.03)
    assert figures["step_min_mv"] == pytest.approx(2.0, abs=0.03)
    assert figures["range_mv"] == pytest.approx(31.0, abs=0.03)
    assert figures["half_step_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["cal_code"] == 16
    assert figures["gain_ratio_pct"] == pytest.approx(1.0, abs=0.03)
    assert figures["outer_error_mv"] == pytest.approx(1e3 * 0.01 * 0.1556, abs=0.03)
    assert figures["decision_ns"] == pytest.approx(0.3, abs=0.01)


def test_residuals_after_a_search(tmp_path):
    path = tmp_path / "trim.txt"
    synthetic_record(path, offset=-1.2e-3, step=2e-3)
    figures = figures_of(path)
    expected = {"m50": 0.8, "m25": -0.7, "0": -0.2, "p25": 0.3, "p50": 0.8}
    for name, residual in expected.items():
        assert figures["residual_%s_mv" % name] == pytest.approx(residual, abs=0.03)
    assert figures["residual_mv"] == pytest.approx(0.8, abs=0.03)


def test_residual_keeps_its_sign(tmp_path):
    path = tmp_path / "trim.txt"
    synthetic_record(path, offset=0.6e-3, step=2e-3)
    figures = figures_of(path)
    assert figures["residual_0_mv"] == pytest.approx(-0.4, abs=0.03)
    assert figures["cal_code"] == 15


def test_largest_step_is_found_in_either_order(tmp_path):
    for code in (4, 27):
        path = tmp_path / ("trim%d.txt" % code)
        synthetic_record(path, offset=-0.3e-3, jump=(code, 0.4e-3))
        figures = figures_of(path)
        assert figures["step_mv"] == pytest.approx(2.4, abs=0.03)
        assert figures["step_min_mv"] == pytest.approx(2.0, abs=0.03)
        assert figures["node_step_mv"] == pytest.approx(2.4, abs=1e-6)
        assert figures["node_step_min_mv"] == pytest.approx(2.0, abs=1e-6)


def test_comparator_step_is_told_from_the_bank(tmp_path):
    for code, shift in ((3, 0.17e-3), (29, -0.17e-3)):
        path = tmp_path / ("trim%d.txt" % code)
        synthetic_record(path, offset=-0.3e-3, latch=(code, shift))
        figures = figures_of(path)
        assert max(figures["step_mv"], 4.0 - figures["step_min_mv"]) == pytest.approx(2.17, abs=0.03)
        assert figures["node_step_mv"] == pytest.approx(2.0, abs=1e-6)
        assert figures["node_step_min_mv"] == pytest.approx(2.0, abs=1e-6)


def test_unsettled_acquisition_is_left_out(tmp_path):
    path = tmp_path / "trim.txt"
    # the last cycle of code 0's acquisition decides against a threshold 0.6 mV off, as a
    # threshold node does while it settles after the jump
    synthetic_record(path, offset=-0.3e-3, unsettled={48: -0.6e-3})
    figures = figures_of(path)
    assert figures["step_mv"] == pytest.approx(2.0, abs=0.03)
    assert figures["range_mv"] == pytest.approx(31.0, abs=0.03)


def test_slowest_decision_in_either_order(tmp_path):
    # second cycles of fine windows, well away from the trip point
    for slow, other in ((29, 246), (246, 29)):
        path = tmp_path / ("trim%d.txt" % slow)
        synthetic_record(path, delays={slow: 0.9e-9, other: 0.5e-9})
        figures = figures_of(path)
        assert figures["decision_ns"] == pytest.approx(0.9, abs=0.01)


def test_near_metastable_decision_is_reported_apart(tmp_path):
    path = tmp_path / "trim.txt"
    # the last cycle of a fine window lies within 0.1 mV of the trip point
    synthetic_record(path, delays={90: 2.5e-9, 57: 0.6e-9})
    figures = figures_of(path)
    assert figures["decision_any_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["decision_ns"] == pytest.approx(0.6, abs=0.01)


def test_unresolved_latch_fails(tmp_path):
    path = tmp_path / "trim.txt"
    synthetic_record(path, delays={40: None})
    with pytest.raises(trip.TripError, match="did not resolve"):
        figures_of(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("time v(lat)\n7e-7 0\n7.01e-7 1.8\n8e-7 1.8\n")
    with pytest.raises(trip.TripError, match="no column"):
        figures_of(path)


def test_missing_window_fails(tmp_path):
    path = tmp_path / "trim.txt"
    synthetic_record(path)
    lines = path.read_text().splitlines()
    # drop the records after the first 200 cycles, so the upper codes were never measured
    path.write_text("\n".join(lines[:1 + 7 * 200]) + "\n")
    with pytest.raises(trip.TripError, match="never measured"):
        figures_of(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(trip.TripError, match="cannot read"):
        trip.read_table(str(tmp_path / "absent.txt"))
    path = tmp_path / "bad.txt"
    path.write_text("time v(lat)\n0 zero\n")
    with pytest.raises(trip.TripError, match="not numeric"):
        trip.read_table(str(path))
    path.write_text("time v(lat)\n0 1 2\n")
    with pytest.raises(trip.TripError, match="do not match"):
        trip.read_table(str(path))


def test_outer_error_at_a_calibration_code_away_from_the_middle(tmp_path):
    path = tmp_path / "trim.txt"
    synthetic_record(path, offset=7e-3, step=2e-3, outer_gain=1.01)
    figures = figures_of(path)
    assert figures["cal_code"] == 12
    assert figures["outer_error_mv"] == pytest.approx(1e3 * 0.01 * 0.1556, abs=0.03)
