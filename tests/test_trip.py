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


def synthetic_record(path, vdd=1.8, offset=-1e-3, step=2e-3, outer_gain=1.01, jump=(32, 0.0)):
    """A trim record as the bench writes it, from an ideal comparator with a known trim."""
    period, first = 100e-9, 250e-9
    threshold = 0.2059

    def cal_trip(code):
        return offset + (code - 15.5) * step - 0.5 * step + (jump[1] if code >= jump[0] else 0.0)

    def outer_trip(code):
        return outer_gain * threshold + offset + (code - 15.5) * step

    schedule = [(False, 15, 16e-3, 0.0), (False, 15, 1.5e-3, 0.0), (False, 16, 1.5e-3, 2.4e-3),
                (True, 0, 16e-3, 0.0), (True, 0, 1.5e-3, 0.0)]
    schedule += [(True, code, 1.5e-3, 2.4e-3) for code in range(1, 32)]
    rows = []
    value = {True: -40e-3, False: threshold}
    cycle = 0
    for calibrating, code, size, advance in schedule:
        level = cal_trip(code) if calibrating else outer_trip(code)
        value[calibrating] += advance
        for _ in range(5):
            decision = value[calibrating] > level
            edge = first + cycle * period + 51e-9
            bits = [vdd * ((code >> bit) & 1) for bit in range(5)]
            for shift, lat, q in ((-10e-9, 0, None), (-0.1e-9, 0, None), (0.1e-9, vdd, None),
                                  (35e-9, vdd, decision), (45e-9, vdd, decision)):
                q_level = vdd * q if q is not None else (rows[-1][4] if rows else 0.0)
                level_now = value[calibrating]
                rows.append([edge + shift, lat, 0.9 + level_now / 2, 0.9 - level_now / 2, q_level,
                             vdd * calibrating] + bits + [0.9 + threshold / 2, 0.9 - threshold / 2])
            value[calibrating] += -size if decision else size
            size /= 2
            cycle += 1
    names = ["time", "v(lat)", "v(inp)", "v(inn)", "v(q)", "v(cal_src)"] + ["v(t%d)" % bit for bit in range(5)]
    names += ["v(tap14)", "v(tap0)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join("%.12e" % number for number in row) + "\n")


def test_trim_figures_from_a_known_record(tmp_path):
    path = tmp_path / "trim.txt"
    synthetic_record(path, offset=-1e-3, step=2e-3, outer_gain=1.01)
    figures = trip.trim_figures(trip.read_table(str(path)), 1.8)
    assert figures["step_mv"] == pytest.approx(2.0, abs=0.2)
    assert figures["step_min_mv"] == pytest.approx(2.0, abs=0.2)
    assert figures["range_mv"] == pytest.approx(31.0, abs=0.2)
    assert figures["cal_code"] == 16
    assert figures["outer_error_mv"] == pytest.approx(1e3 * (0.01 * 0.2059 - 1e-3 + 0.5 * 2e-3), abs=0.2)


def test_largest_step_is_found_in_either_order(tmp_path):
    for code in (4, 27):
        path = tmp_path / ("trim%d.txt" % code)
        synthetic_record(path, offset=-0.3e-3, jump=(code, 1e-3))
        figures = trip.trim_figures(trip.read_table(str(path)), 1.8)
        assert figures["step_mv"] == pytest.approx(3.0, abs=0.2)
        assert figures["step_min_mv"] == pytest.approx(2.0, abs=0.2)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("time v(lat)\n3e-7 0\n3.01e-7 1.8\n4e-7 1.8\n")
    with pytest.raises(trip.TripError, match="no column"):
        trip.trim_figures(trip.read_table(str(path)), 1.8)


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
    figures = trip.trim_figures(trip.read_table(str(path)), 1.8)
    assert figures["cal_code"] == 12
    assert figures["outer_error_mv"] == pytest.approx(1e3 * 0.01 * 0.2059, abs=0.2)
