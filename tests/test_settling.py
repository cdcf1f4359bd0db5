import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settling  # noqa: E402

TAU = 2e-9


def step_response(time, start, initial, final, tau=TAU):
    out = np.where(time < start, initial, final - (final - initial) * np.exp(-(time - start) / tau))
    return out


def test_first_order_settling_time():
    # 0.1% of the final value from a step of twice the final: tau * ln(2000)
    time = np.linspace(0, 60e-9, 6001)
    out = step_response(time, 5e-9, -0.46875, 0.46875)
    settle, final = settling.settling_time(time, out, 5e-9, 55e-9, 1e-3)
    assert final == pytest.approx(0.46875, rel=1e-6)
    assert settle == pytest.approx(TAU * np.log(2000), rel=0.01)


def test_slower_loop_takes_longer():
    time = np.linspace(0, 60e-9, 6001)
    fast, _ = settling.settling_time(time, step_response(time, 5e-9, -0.5, 0.5, 2e-9), 5e-9, 55e-9, 1e-3)
    slow, _ = settling.settling_time(time, step_response(time, 5e-9, -0.5, 0.5, 4e-9), 5e-9, 55e-9, 1e-3)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_ringing_counts_the_last_exit():
    time = np.linspace(0, 60e-9, 6001)
    t = np.clip(time - 5e-9, 0, None)
    out = 0.5 - np.exp(-t / 5e-9) * np.cos(2 * np.pi * t / 4e-9)
    settle, _ = settling.settling_time(time, out, 5e-9, 55e-9, 1e-3)
    assert 5e-9 * np.log(2000) - 2e-9 < settle < 5e-9 * np.log(2000) + 0.5e-9


def test_negative_final_value():
    time = np.linspace(0, 60e-9, 6001)
    out = step_response(time, 5e-9, 0.46875, -0.46875)
    settle, final = settling.settling_time(time, out, 5e-9, 55e-9, 1e-3)
    assert final < 0
    assert settle == pytest.approx(TAU * np.log(2000), rel=0.01)


def test_crossing_edges():
    time = np.linspace(0, 100e-9, 1001)
    clock = np.where((time > 20e-9) & (time < 70e-9), 1.8, 0.0)
    rise = settling.crossing(time, clock, 0.9, rising=True)
    fall = settling.crossing(time, clock, 0.9, rising=False, after=rise)
    assert rise == pytest.approx(20.05e-9, abs=0.1e-9)
    assert fall == pytest.approx(69.95e-9, abs=0.1e-9)
    with pytest.raises(settling.BenchError, match="no falling"):
        settling.crossing(time, clock, 0.9, rising=False, after=fall)


def write_run(folder, time, x1p, x1n, p2):
    with open(os.path.join(folder, "settle_out.txt"), "w") as f:
        f.write("time v(x1p) v(x1n) v(p2)\n")
        for row in zip(time, x1p, x1n, p2):
            f.write(" ".join("%.12e" % x for x in row) + "\n")


def test_main_reports_and_checks_final(tmp_path, capsys):
    time = np.linspace(0, 100e-9, 20001)
    p2 = np.where((time > 40e-9) & (time < 90e-9), 1.8, 0.0)
    out = step_response(time, 40e-9, -0.46875, 0.46875)
    write_run(str(tmp_path), time, 0.9 + out / 2, 0.9 - out / 2, p2)
    assert settling.main(["settling.py", str(tmp_path), "--final", "0.46875", "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("time_ns =")[1])
    assert value == pytest.approx(TAU * np.log(2000) * 1e9, rel=0.02)
    assert settling.main(["settling.py", str(tmp_path), "--final", "-0.46875", "--vdd", "1.8"]) == 1
    assert "not the expected" in capsys.readouterr().err


def test_missing_and_garbled_runs_fail(tmp_path, capsys):
    assert settling.main(["settling.py", str(tmp_path), "--final", "0.5"]) == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / "settle_out.txt").write_text("time v(x1p) v(x1n) v(p2)\n0 0.9 0.9 0\n1e-9 0.9 x 0\n2e-9 0.9 0.9 0\n")
    assert settling.main(["settling.py", str(tmp_path), "--final", "0.5"]) == 1
    assert "not numeric" in capsys.readouterr().err
    (tmp_path / "settle_out.txt").write_text("time v(x1p) v(p2)\n0 0.9 0\n1e-9 0.9 0\n2e-9 0.9 0\n")
    assert settling.main(["settling.py", str(tmp_path), "--final", "0.5"]) == 1
    assert "no column v(x1n)" in capsys.readouterr().err
