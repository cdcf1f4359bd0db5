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
