import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import corner_bench  # noqa: E402
import loop  # noqa: E402
import plots  # noqa: E402
from sweep import CORNERS, LEVELS_DBFS, corner_run  # noqa: E402


def levels(sndr_by_level):
    return [{"level_dbfs": level, "sndr_db": sndr, "trim_codes": [15] * 15, "cpu_s": 1.0}
            for level, sndr in sndr_by_level]


def corner_result(corner="tt", **changes):
    results = {"corner": corner, "vdd": 1.8, "temp": 27.0, "points": 65536, "seed": 1,
               "blocks_cpu_s": 20.0, "model_cpu_s": 80.0, "parameters": loop.nominal(),
               "levels": levels([(level, 80.0 + level if level < 0 else 30.8) for level in LEVELS_DBFS])}
    results.update(changes)
    return results


def write_json(path, content):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(content if isinstance(content, str) else json.dumps(content))
    return path


def result_path(out, corner):
    return os.path.join(corner_run(os.path.join(out, corner), corner), corner_bench.RESULTS)


def write_corners(out, exits=None, skip=()):
    exits = exits or {corner: 0 for corner in CORNERS}
    write_json(os.path.join(out, "runs.json"), {"command": "make model MODEL_JOBS=2 on commit abc1234",
                                                 "corners": {c: {"exit": e, "wall_s": 100.0} for c, e in exits.items()}})
    for corner in CORNERS:
        if corner not in skip:
            write_json(result_path(out, corner), corner_result(corner))


@pytest.mark.parametrize("order", [1, -1])
def test_peak_finds_the_best_level_in_either_order(order):
    found = levels([(-20, 60.0), (-3, 79.5), (-1, 78.2), (0, 30.8)])[::order]
    assert corner_bench.peak(found) == (-3, 79.5)


def test_peak_passes_over_failed_levels():
    found = levels([(-6, 74.0), (-3, 76.0)]) + [{"level_dbfs": -1, "error": "model run failed"}]
    assert corner_bench.peak(found) == (-3, 76.0)


def test_peak_of_no_run_fails():
    with pytest.raises(corner_bench.CornerError):
        corner_bench.peak([{"level_dbfs": -6, "error": "model run failed"}])
    with pytest.raises(corner_bench.CornerError):
        corner_bench.peak([])


def test_missing_level_fails():
    with pytest.raises(corner_bench.CornerError):
        corner_bench.at_level(levels([(-3, 76.0)]), -6)


def test_parameters_take_the_block_runs_and_calibrate_zero_offsets():
    measured = {"integ1_gain": 850.0, "ota1_noise_vrms": 1.4e-4, "adder_weights": [0.18, 0.36, 0.18], "cpu_s": 30.0}
    params = corner_bench.model_parameters(measured, -40.0)
    assert params["integ1_gain"] == 850.0
    assert params["ota1_noise_vrms"] == 1.4e-4
    assert params["adder_weights"] == [0.18, 0.36, 0.18]
    assert "cpu_s" not in params
    assert params["offsets_v"] == [0.0] * 15
    assert params["trim_codes"] is None
    assert params["ktc_on"] == 1
    assert params["temperature_k"] == pytest.approx(233.15)
    loop.parameter_lines(params)


def test_model_calibration_of_zero_offsets_leaves_half_a_step(tmp_path):
    params = corner_bench.model_parameters({}, 27.0)
    result = loop.simulate(params, {"dc_fs": 0.0}, 16, 1, tmp_path)
    assert result["trim_codes"] == [15] * 15
    assert "half a trim step (0.98 mV) below" in plots.trim_sentence(
        {"tt": {"results": {"levels": [{"trim_codes": result["trim_codes"]}]}}})


def test_trim_sentence_gives_the_side_of_the_code():
    above = {"tt": {"results": {"levels": [{"trim_codes": [16] * 15}]}}}
    assert "half a trim step (0.98 mV) above" in plots.trim_sentence(above)
    mixed = {"tt": {"results": {"levels": [{"trim_codes": [15] * 14 + [16]}]}}}
    assert plots.trim_sentence(mixed) == "The codes that it chose were 15, 16."


def test_corner_result_reads_back(tmp_path):
    path = write_json(str(tmp_path / "levels.json"), corner_result())
    results = plots.read_corner(path)
    assert [o["level_dbfs"] for o in results["levels"]] == LEVELS_DBFS
    assert results["levels"][LEVELS_DBFS.index(-6)]["sndr_db"] == 74.0


def test_missing_corner_result_fails(tmp_path):
    with pytest.raises(plots.CornerError, match="no corner result"):
        plots.read_corner(str(tmp_path / "levels.json"))


@pytest.mark.parametrize("content", [
    "",
    '{"levels": [',
    "[]",
    {"vdd": 1.8, "temp": 27.0},
    corner_result(vdd=None),
    corner_result(model_cpu_s="slow"),
    corner_result(levels=levels([(level, 70.0) for level in LEVELS_DBFS[1:]])),
    corner_result(levels=levels([(level, 70.0) for level in LEVELS_DBFS]) + levels([(-6, 70.0)])),
    corner_result(levels=levels([(level, math.nan) for level in LEVELS_DBFS])),
    corner_result(levels=[{"level_dbfs": level} for level in LEVELS_DBFS]),
    corner_result(levels=[{"sndr_db": 70.0} for level in LEVELS_DBFS]),
])
def test_garbled_corner_result_fails(tmp_path, content):
    path = write_json(str(tmp_path / "levels.json"), content)
    with pytest.raises(plots.CornerError, match="garbled"):
        plots.read_corner(path)


def test_every_corner_that_ran_has_no_failure(tmp_path):
    write_corners(str(tmp_path))
    command, outcomes = plots.corner_outcomes(str(tmp_path))
    assert command == "make model MODEL_JOBS=2 on commit abc1234"
    assert list(outcomes) == CORNERS
    assert all(outcome["failed"] == [] for outcome in outcomes.values())


def test_corner_with_a_failed_exit_is_failed(tmp_path):
    write_corners(str(tmp_path), exits={"tt": 0, "ss": 1, "ff": 0})
    _, outcomes = plots.corner_outcomes(str(tmp_path))
    assert outcomes["ss"]["failed"] == ["signoff sim exited with 1"]
    assert outcomes["tt"]["failed"] == [] and outcomes["ff"]["failed"] == []


def test_corner_missing_from_the_record_or_without_result_is_failed(tmp_path):
    write_corners(str(tmp_path), exits={"tt": 0, "ss": 0}, skip=("tt",))
    _, outcomes = plots.corner_outcomes(str(tmp_path))
    assert outcomes["ff"]["failed"] == ["not run"]
    assert "no corner result" in outcomes["tt"]["failed"][0]
    assert outcomes["tt"]["results"] is None
    assert outcomes["ss"]["failed"] == []


def test_corners_without_a_record_are_all_failed(tmp_path):
    write_corners(str(tmp_path))
    write_json(str(tmp_path / "runs.json"), '{"command": "make model", "corners": ["tt"]}')
    _, outcomes = plots.corner_outcomes(str(tmp_path))
    assert all("garbled record of the corner runs" in outcome["failed"][0] for outcome in outcomes.values())
    os.unlink(tmp_path / "runs.json")
    _, outcomes = plots.corner_outcomes(str(tmp_path))
    assert all("no record of the corner runs" in outcome["failed"][0] for outcome in outcomes.values())


def test_failed_levels_and_block_runs_are_failures(tmp_path):
    write_corners(str(tmp_path))
    broken = corner_result("tt")
    broken["levels"][0] = {"level_dbfs": LEVELS_DBFS[0], "error": "model run failed", "cpu_s": 1.0}
    write_json(result_path(str(tmp_path), "tt"), broken)
    write_json(result_path(str(tmp_path), "ss"), {"corner": "ss", "vdd": 1.71, "temp": -40.0, "levels": [],
                                                   "error": "block runs: integ1: ngspice reported 'error'"})
    _, outcomes = plots.corner_outcomes(str(tmp_path))
    assert outcomes["tt"]["failed"] == [f"{LEVELS_DBFS[0]} dBFS: model run failed"]
    assert outcomes["ss"]["failed"] == ["block runs: integ1: ngspice reported 'error'"]

    lines = plots.corner_section("make model", outcomes)
    first = next(line for line in lines if line.startswith(f"| {LEVELS_DBFS[0]} |"))
    assert first == f"| {LEVELS_DBFS[0]} | failed | failed | {80.0 + LEVELS_DBFS[0]:.1f} |"
    ss = next(line for line in lines if line.startswith("| ss | 1.71 V"))
    assert "| failed |" in ss and "failed: block runs" in ss


def test_record_shows_every_corner(tmp_path):
    write_corners(str(tmp_path), skip=("ff",))
    command, outcomes = plots.corner_outcomes(str(tmp_path))
    lines = plots.corner_section(command, outcomes)
    assert "| Input level (dBFS) | tt (dB) | ss (dB) | ff (dB) |" in lines
    assert "| -6 | 74.0 | 74.0 | failed |" in lines
    assert any(line.startswith("| tt | 1.8 V, 27 C | 74.0 | 79.0 at -1 dBFS | 20 | 80 | 100 | ran |") for line in lines)
    assert any(line.startswith("| ff | unknown | failed | failed |") for line in lines)
