import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import inputs  # noqa: E402

NOMINAL = {"vdd": "1.8", "temp": "27", "vin": "0"}


def make(*arguments):
    return subprocess.run(["make", "-s", "-C", ROOT] + list(arguments), capture_output=True, text=True)


@pytest.mark.parametrize("name,inside,outside", [
    ("vdd", ["1.71", "1.89", "1.8"], ["1.709", "1.891", "0", "-1.8"]),
    ("temp", ["-40", "85", "27"], ["-40.1", "85.1", "125"]),
    ("vin", ["-1", "1", "0.5", "-0.5", "0"], ["-1.001", "1.001", "2"]),
])
def test_sch_bounds(name, inside, outside):
    for value in inside:
        inputs.check_sch(**dict(NOMINAL, **{name: value}))
    for value in outside:
        with pytest.raises(inputs.InputError, match="outside"):
            inputs.check_sch(**dict(NOMINAL, **{name: value}))


@pytest.mark.parametrize("value", ["", "abc", "1.8V", "nan", "inf"])
def test_sch_garbled(value):
    with pytest.raises(inputs.InputError, match="number"):
        inputs.check_sch(**dict(NOMINAL, vdd=value))


def test_integ1_view():
    inputs.check_sch(integ1="extracted", **NOMINAL)
    inputs.check_sch(integ1="schematic", **NOMINAL)
    with pytest.raises(inputs.InputError, match="INTEG1"):
        inputs.check_sch(integ1="layout", **NOMINAL)


def test_seeds():
    assert inputs.check_seeds("1") == 1
    assert inputs.check_seeds("10") == 10
    for value in ["0", "-1", "", "2.5", "ten", "1e1"]:
        with pytest.raises(inputs.InputError, match="positive count"):
            inputs.check_seeds(value)


@pytest.mark.parametrize("arguments,refused", [
    (["VDD=1.71"], False), (["VDD=1.70"], True),
    (["VDD=1.89"], False), (["VDD=1.90"], True),
    (["T=-40"], False), (["T=-41"], True),
    (["T=85"], False), (["T=86"], True),
    (["VIN=1"], False), (["VIN=1.01"], True),
    (["VIN=-1"], False), (["VIN=-1.01"], True),
    (["INTEG1=extracted"], False), (["INTEG1=drawn"], True),
    (["CORNER=ss"], False), (["CORNER=nokit"], True),
])
def test_make_check_sch(arguments, refused):
    run = make("check-sch", *arguments)
    assert (run.returncode != 0) == refused, run.stderr
    if refused:
        assert "nothing was simulated" in run.stderr or "unknown CORNER" in run.stderr


@pytest.mark.parametrize("seeds,refused", [("1", False), ("10", False), ("0", True), ("-2", True), ("x", True)])
def test_make_check_cal(seeds, refused):
    run = make("check-cal", "SEEDS=" + seeds)
    assert (run.returncode != 0) == refused, run.stderr
    if refused:
        assert "positive count" in run.stderr


def test_checks_come_first():
    # without -j, make takes prerequisites in order, so the check runs before any build or simulation
    database = make("-pqn", "sch", "cal").stdout
    rules = {line.split(":")[0]: line.split(":", 1)[1].split() for line in database.splitlines()
             if line.startswith(("sch:", "cal:"))}
    assert rules["sch"][0] == "check-sch"
    assert rules["cal"][0] == "check-cal"
