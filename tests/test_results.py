import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results

GAIN = {"name": "ota1_gain", "min": 50}
OFFSET = {"name": "offset", "max": 4}


@pytest.mark.parametrize("values", [[57.3, 52.1, 60.0], [60.0, 52.1, 57.3]])
def test_worst_of_a_minimum(values):
    assert results.worst(values, GAIN) == 52.1
    assert results.margin(52.1, GAIN) == pytest.approx(2.1)


@pytest.mark.parametrize("values", [[1.2, 3.5, 0.4], [0.4, 3.5, 1.2]])
def test_worst_of_a_maximum(values):
    assert results.worst(values, OFFSET) == 3.5
    assert results.margin(3.5, OFFSET) == pytest.approx(0.5)


def test_status():
    assert results.status("gemsig:spec:offset", OFFSET, [1.0, 4.5], set()) == "unmet"
    assert results.status("gemsig:spec:offset", OFFSET, [4.5, 1.0], {"gemsig:spec:offset"}) == "unmet, pending"
    assert results.status("gemsig:spec:offset", OFFSET, [1.0, 3.9], set()) == "met"
    assert results.status("gemsig:spec:offset", OFFSET, [], {"gemsig:spec:offset"}) == "not built, pending"
    assert results.status("gemsig:spec:offset", dict(OFFSET, stretch=True), [9.0], set()) == "stretch, printed"


def test_status_of_a_failed_run():
    error = "1 of 30 runs gave no value: at ss sample 3, the command of bench cal exited with 1"
    assert results.status("gemsig:spec:offset", OFFSET, [], {"gemsig:spec:offset"}, error) == "no figure, 1 of 30 runs gave no value, pending"
    assert results.status("gemsig:spec:offset", OFFSET, [], set(), error) == "no figure, 1 of 30 runs gave no value"
    assert results.status("gemsig:spec:offset", dict(OFFSET, stretch=True), [], set(), error) == "stretch, no figure, 1 of 30 runs gave no value"


def test_missing_run(tmp_path):
    with pytest.raises(SystemExit):
        results.read_figures(str(tmp_path))
    with pytest.raises(SystemExit):
        results.read_errors(str(tmp_path))


def test_report_without_spec(tmp_path):
    (tmp_path / "report.json").write_text('{"checks": {}}')
    with pytest.raises(SystemExit):
        results.read_errors(str(tmp_path))


def test_sources():
    assert results.sources({"figure": "cal.sndr_db"}, ["schematic", "schematic"]) == "model"
    assert results.sources({"figure": "modulator.model_gap_pct"}, ["schematic"]) == "model against schematic"
    assert results.sources({"figure": "ota.gain1_db"}, ["layout", "schematic"]) == "extracted, schematic"
    assert results.sources({"figure": "cal.sndr_db"}, []) == ""


def bench_run(folder, point, text):
    run = folder / "spec" / "cal" / point
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


@pytest.mark.parametrize("order", [["tt_sample_1", "ss_sample_1"], ["ss_sample_1", "tt_sample_1"]])
def test_bench_figures_and_partial_cells(tmp_path, order):
    figures = {"tt_sample_1": "sndr_db = 74.5\n", "ss_sample_1": "sndr_db = 69.5\n"}
    for point in order:
        bench_run(tmp_path, point, "cycles = 73\n" + figures[point])
    bench_run(tmp_path, "ss_sample_2", "cal: 1 trip points out of the probe's reach\n")
    pairs, runs = results.bench_figures(str(tmp_path), "cal.sndr_db")
    assert runs == 3
    assert sorted(value for _, value in pairs) == [69.5, 74.5]
    cells = results.partial({"min": 64}, pairs, runs)
    assert cells == ["74.5 (1 runs)", "69.5 (2 of 3 runs)", "5.5 (2 of 3 runs)"]
    cells = results.partial({"max": 70}, pairs, runs)
    assert cells[1] == "74.5 (2 of 3 runs)"
    assert cells[2] == "-4.5 (2 of 3 runs)"


def test_bench_figures_garbled_or_missing(tmp_path):
    with pytest.raises(results.ResultsError):
        results.bench_figures(str(tmp_path), "cal.sndr_db")
    bench_run(tmp_path, "tt_sample_1", "sndr_db = 7x4.5\n")
    with pytest.raises(results.ResultsError):
        results.bench_figures(str(tmp_path), "cal.sndr_db")


def test_run_count():
    assert results.run_count("1 of 30 runs gave no value: at ss sample 3") == 30
    assert results.run_count("") is None
    assert results.run_count(None) is None


def test_own_rows(tmp_path):
    (tmp_path / "locked.toml").write_text('[[spec]]\nname = "sndr"\nfigure = "cal.sndr_db"\nmin = 64\n')
    (tmp_path / "own.toml").write_text('include = "%s"\n[[spec]]\nname = "sndr_at_limits"\nfigure = "model.sndr_db"\nmin = 64\n'
                                       % (tmp_path / "locked.toml"))
    specs = results.read_specs(str(tmp_path / "own.toml"))
    assert [(spec["name"], spec["own"]) for spec in specs] == [("sndr", False), ("sndr_at_limits", True)]
