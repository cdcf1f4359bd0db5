import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conversion as cv


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return str(path)


def test_read_table(tmp_path):
    path = write(tmp_path, "time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = cv.read_table(path, ["time", "v(b)"])
    assert list(table["v(b)"]) == [2, 4]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1 2\n", "time v(a)\n1 0\n0 1\n"])
def test_read_table_garbled(tmp_path, text):
    with pytest.raises(cv.MeasureError):
        cv.read_table(write(tmp_path, text), ["time", "v(a)"])


def test_read_table_missing(tmp_path):
    with pytest.raises(cv.MeasureError):
        cv.read_table(str(tmp_path / "none.txt"), ["time"])
    with pytest.raises(cv.MeasureError):
        cv.read_table(write(tmp_path, "time v(a)\n0 1\n"), ["time", "v(c)"])


def test_crossings_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert cv.crossings(time, value, 1.0, rising=True) == pytest.approx([0.5])
    assert cv.crossings(time, value, 1.0, rising=False) == pytest.approx([2.5])


def test_codes_at_weights_and_order():
    time = np.array([0.0, 1.0])
    bits = [np.array([1.8, 1.8]), np.array([0.0, 0.0]), np.array([1.8, 1.8]), np.array([0.0, 0.0])]
    assert list(cv.codes_at(time, bits, [0.5], 1.8)) == [5]
    assert list(cv.codes_at(time, bits[::-1], [0.5], 1.8)) == [10]


def test_codes_at_midrail_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(cv.MeasureError):
        cv.codes_at(time, [np.array([0.9, 0.9])], [0.5], 1.8)
    with pytest.raises(cv.MeasureError):
        cv.codes_at(time, [np.array([0.0, 0.0])], [], 1.8)


def test_output_levels():
    assert cv.output_fs([0, 15, 8]) == pytest.approx([-15 / 16, 15 / 16, 1 / 16])
    with pytest.raises(cv.MeasureError):
        cv.output_fs([16])
    with pytest.raises(cv.MeasureError):
        cv.output_fs([])


def test_tracking_error_sign_and_scale():
    codes = [11, 12] * 64
    assert np.mean(cv.output_fs(codes)) == pytest.approx(0.5)
    assert cv.tracking_error_pct(codes, 0.5) == pytest.approx(0.0)
    assert cv.tracking_error_pct(codes, -0.5) == pytest.approx(100.0)
    assert cv.tracking_error_pct([12] * 128, 0.5) == pytest.approx(100 * (0.5625 - 0.5))


def test_cycles_between():
    edges = np.arange(0, 100) * 100e-9 + 10e-9
    assert cv.cycles_between(edges, 1.0e-6, 3.2e-6) == 22
    with pytest.raises(cv.MeasureError):
        cv.cycles_between(edges, 3.2e-6, 1.0e-6)


def test_average_power():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -1e-3, -3e-3)
    assert cv.average_power_mw(time, current, 1.8, 0.0, 1e-6) == pytest.approx(3.6, rel=1e-3)
    assert cv.average_power_mw(time, current, 1.8, 0.6e-6, 0.9e-6) == pytest.approx(5.4, rel=1e-6)
    with pytest.raises(cv.MeasureError):
        cv.average_power_mw(time, current, 1.8, 0.0, 2e-6)


def test_decision_breakpoints_cover_window():
    lines = cv.decision_breakpoints(255e-9, 100e-9, start=1e-9, stop=3.8e-9, spacing=0.1e-9).splitlines()
    sources = [line for line in lines if line.startswith("vstep")]
    assert all(line.split()[2] == "0" for line in sources)
    corners = sorted(t for line in sources for t in cv.pulse_corners(line, 460e-9))
    first = [t for t in corners if t < 300e-9]
    second = [t for t in corners if 300e-9 < t < 400e-9]
    assert np.allclose(first, 256e-9 + 0.1e-9 * np.arange(len(first)))
    assert first[0] == pytest.approx(256e-9) and first[-1] >= 258.8e-9 - 1e-15
    assert np.allclose(second, np.array(first) + 100e-9)


def test_decision_breakpoints_bad_window():
    with pytest.raises(ValueError):
        cv.decision_breakpoints(255e-9, 100e-9, start=3e-9, stop=1e-9)
    with pytest.raises(ValueError):
        cv.decision_breakpoints(255e-9, 100e-9, start=1e-9, stop=60e-9)


def test_pulse_corners_garbled():
    with pytest.raises(cv.MeasureError):
        cv.pulse_corners("vstep0 a 0 pulse(0 1m 1n)", 1e-6)
