import contextlib
import io
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import run_plots  # noqa: E402
import cal  # noqa: E402
import settling  # noqa: E402
from conversion import MeasureError  # noqa: E402

VDD = 1.71
TAU = 2e-9
RISE, FALL = 20e-9, 66e-9
FINAL = 0.46875


def write_settle_point(folder, corner="ss", temp=85, tau=TAU, final=FINAL):
    os.makedirs(folder)
    time = np.concatenate([np.arange(0, 80e-9, 0.05e-9), [80e-9]])
    p2 = np.where((time > RISE) & (time < FALL), VDD, 0.0)
    output = np.where(time < RISE, -final, final - 2 * final * np.exp(-np.clip(time - RISE, 0, None) / tau))
    with open(os.path.join(folder, "settle_out.txt"), "w") as handle:
        handle.write(" time v(x1p) v(x1n) v(p2)\n")
        for row in zip(time, 0.9 + output / 2, 0.9 - output / 2, p2):
            handle.write(" ".join("%.10e" % value for value in row) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: * run at %s, %g v, %g c, res high, cap high\n" % (corner, VDD, temp))


def write_values(path, points, row="settling", netlist="layout"):
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for where, value in points.items():
            handle.write("%s,%s,%s,ns,%s\n" % (row, where, value, netlist))


def bench_figure(folder):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        assert settling.main(["settling.py", folder, "--final", str(FINAL), "--vdd", str(VDD)]) == 0
    return float(output.getvalue().split("time_ns = ")[1])


@pytest.mark.parametrize("points", [{"ss temp=85": 29.0, "ss temp=27": 27.1}, {"ss temp=27": 27.1, "ss temp=85": 29.0}])
def test_worst_settling_point_in_either_order(points):
    assert run_plots.worst_point(points) == ("ss temp=85", 29.0)


def test_settling_record_matches_the_bench(tmp_path):
    folder = str(tmp_path / "ss_temp_85")
    write_settle_point(folder)
    record = run_plots.settling_record(folder, run_plots.point_supply(folder, "ss temp=85"))
    assert 1e9 * record["settle"] == pytest.approx(bench_figure(folder), abs=1e-3)
    assert record["settle"] == pytest.approx(TAU * np.log(2000), rel=0.01)
    assert record["start"] == pytest.approx(RISE, abs=0.1e-9)


def test_supply_must_match_the_point(tmp_path):
    folder = str(tmp_path / "ss_temp_85")
    write_settle_point(folder, temp=27)
    with pytest.raises(MeasureError, match="not at ss temp=85"):
        run_plots.point_supply(folder, "ss temp=85")


def test_missing_settle_output_raises(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        run_plots.settling_record(str(tmp_path), VDD)


@pytest.mark.parametrize("line, message", [
    ("settling,ss temp=85,abc,ns,layout\n", "no number"),
    ("settling,ss temp=85,29.0,mV,layout\n", "not a settling time"),
    ("settling,ss temp=27,27.1,ns,schematic\n", "more than one netlist"),
    ("settling,ss temp=27,27.1,ns,layout\nsettling,ss temp=27,27.2,ns,layout\n", "twice"),
])
def test_garbled_values_raise(tmp_path, line, message):
    path = str(tmp_path / "values.csv")
    write_values(path, {"ss temp=85": 29.0})
    with open(path, "a") as handle:
        handle.write(line)
    with pytest.raises(MeasureError, match=message):
        run_plots.settling_points(path)


def test_values_without_the_row_raise(tmp_path):
    path = str(tmp_path / "values.csv")
    write_values(path, {"tt temp=27": 1.0}, row="ota1_pm")
    with pytest.raises(MeasureError, match="no settling row"):
        run_plots.settling_points(path)


def settling_command(tmp_path, error_ns):
    settle = tmp_path / "settle"
    write_settle_point(str(settle / "ss_temp_85"))
    write_settle_point(str(settle / "ss_temp_27"), temp=27, tau=1.5e-9)
    values = str(tmp_path / "values.csv")
    write_values(values, {"ss temp=27": "%.3f" % bench_figure(str(settle / "ss_temp_27")),
                          "ss temp=85": "%.3f" % (bench_figure(str(settle / "ss_temp_85")) + error_ns)})
    # the plot must come from the worst point, so the other one keeps no output
    os.remove(str(settle / "ss_temp_27" / "settle_out.txt"))
    out = str(tmp_path / "settling.png")
    return ["run_plots.py", "settling", "--settle", str(settle), "--values", values, "--run", "a test run", "--out", out], out


def test_settling_plot(tmp_path):
    argv, out = settling_command(tmp_path, 0.0)
    assert run_plots.main(argv) == 0
    assert 0 < os.path.getsize(out) < 100e3


def test_settling_plot_refuses_another_figure(tmp_path, capsys):
    argv, out = settling_command(tmp_path, 0.05)
    assert run_plots.main(argv) == 1
    assert "but" in capsys.readouterr().err
    assert not os.path.exists(out)


def write_cal(folder, corners, draws, missing=None):
    thresholds = np.linspace(-153.2, 153.2, cal.COMPARATORS)
    generator = np.random.default_rng(2)
    for corner in corners:
        for seed in range(1, draws + 1):
            path = os.path.join(folder, "%s_sample_%d" % (corner, seed))
            os.makedirs(path)
            trimmed = generator.choice([-3.0, -1.0, 1.0, 3.0], cal.COMPARATORS)
            codes = generator.integers(10, 22, cal.COMPARATORS)
            missed = []
            if (corner, seed) == missing:
                trimmed[0] = np.nan
                missed = ["comparator 0: never trips: all 3 decisions are 1 from -0.160225 to -0.154326"]
            cal.write_details(os.path.join(path, "offsets.txt"), {
                "code": codes, "threshold_mv": thresholds, "trimmed_mv": trimmed,
                "untrimmed_mv": cal.untrimmed_mv(trimmed, codes), "cal_cycles": 22, "level_error_mv": 0.05}, missed)


def test_offsets_plot(tmp_path):
    write_cal(str(tmp_path / "cal"), ("tt", "ss", "ff"), 2, missing=("ss", 2))
    out = str(tmp_path / "offsets.png")
    argv = ["run_plots.py", "offsets", "--cal", str(tmp_path / "cal"), "--draws", "2", "--run", "a test run", "--out", out]
    assert run_plots.main(argv) == 0
    assert 0 < os.path.getsize(out) < 100e3


def test_offsets_plot_refuses_a_missing_draw(tmp_path, capsys):
    write_cal(str(tmp_path / "cal"), ("tt", "ss", "ff"), 2)
    out = str(tmp_path / "offsets.png")
    argv = ["run_plots.py", "offsets", "--cal", str(tmp_path / "cal"), "--draws", "3", "--run", "a test run", "--out", out]
    assert run_plots.main(argv) == 1
    assert "missing" in capsys.readouterr().err
    assert not os.path.exists(out)


def test_untrimmed_bound_follows_the_code():
    record = {"code": np.full(cal.COMPARATORS, 16), "threshold_mv": np.linspace(-154.397, 154.397, cal.COMPARATORS),
              "missed": {0: "never trips: all 3 decisions are 1 from -0.160225 to -0.154326"}}
    low, high = run_plots.untrimmed_bound(record, 0)
    assert low == -np.inf
    assert high == pytest.approx(-160.225 + 154.397 - 0.5 * 1e3 * cal.TRIM_STEP, abs=1e-3)
