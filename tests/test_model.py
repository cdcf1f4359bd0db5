import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop  # noqa: E402

BOLTZMANN = 1.380649e-23
POINTS = 16384


def level_mean(codes):
    return float(np.mean((2 * codes - 15) / 16))


def ideal_sqnr_db(level_dbfs, bits=4, osr=25):
    return 6.02 * bits + 1.76 - 12.9 + 50 * math.log10(osr) + level_dbfs


def test_ideal_loop_reaches_second_order_theory(tmp_path):
    sndr = loop.sndr_db(loop.nominal(), -6.0, POINTS, 1, tmp_path)
    assert sndr == pytest.approx(ideal_sqnr_db(-6.0), abs=2.0)


@pytest.mark.parametrize("dc_fs", [-0.5, 0.0, 0.5])
def test_dc_between_levels_gives_its_exact_mean(tmp_path, dc_fs):
    result = loop.simulate(loop.nominal(), {"dc_fs": dc_fs}, 64 + 128, 1, tmp_path)
    assert level_mean(result["codes"][64:]) == pytest.approx(dc_fs, abs=1e-12)


@pytest.mark.parametrize("dc_fs, offset_v", [(0.0, 0.125), (0.25, -0.125)])
def test_first_integrator_offset_shifts_the_mean_by_itself(tmp_path, dc_fs, offset_v):
    params = loop.nominal()
    params["integ1_offset_v"] = offset_v
    result = loop.simulate(params, {"dc_fs": dc_fs}, 64 + 128, 1, tmp_path)
    assert level_mean(result["codes"][64:]) == pytest.approx(dc_fs + offset_v, abs=1e-12)


def test_second_integrator_offset_leaves_the_mean(tmp_path):
    params = loop.nominal()
    params["integ2_offset_v"] = 0.05
    result = loop.simulate(params, {"dc_fs": 0.5}, 64 + 128, 1, tmp_path)
    assert level_mean(result["codes"][64:]) == pytest.approx(0.5, abs=1e-12)


def test_ktc_noise_sets_the_predicted_sndr(tmp_path):
    # 4kT/C of 1 fF, both sides and both phases, white over the band's share
    params = loop.nominal()
    params["ktc_on"] = 1
    params["ktc_cap_f"] = 1e-15
    thermal = 4 * BOLTZMANN * params["temperature_k"] / params["ktc_cap_f"] * 2 * loop.BAND_HZ / loop.SAMPLE_RATE
    signal = 0.5 ** 2 / 2
    quantization = signal / 10 ** (ideal_sqnr_db(-6.0) / 10)
    expected = 10 * math.log10(signal / (thermal + quantization))
    assert loop.sndr_db(params, -6.0, 2 * POINTS, 3, tmp_path) == pytest.approx(expected, abs=1.5)


def test_calibration_finds_the_nearest_codes(tmp_path):
    params = loop.nominal()
    step = params["trim_step_v"]
    offsets = [(-1) ** k * (0.3 + 1.7 * k) * 1e-3 for k in range(15)]
    params["offsets_v"] = offsets
    result = loop.simulate(params, {"dc_fs": 0.0}, 16, 1, tmp_path)
    assert result["cal_cycles"] == 22
    assert result["trim_codes"] == [min(31, max(0, math.floor(16 - offset / step))) for offset in offsets]


def test_given_codes_skip_calibration(tmp_path):
    params = loop.nominal()
    params["trim_codes"] = list(range(15))
    result = loop.simulate(params, {"dc_fs": 0.0}, 16, 1, tmp_path)
    assert result["cal_cycles"] == 0
    assert result["trim_codes"] == list(range(15))


def test_limits_put_every_trip_point_4_mv_off_alternately():
    params = loop.at_limits()
    step = params["trim_step_v"]
    errors = [offset + (code - 15.5) * step for offset, code in zip(params["offsets_v"], params["trim_codes"])]
    assert errors == pytest.approx([4e-3 if k % 2 == 0 else -4e-3 for k in range(15)], abs=1e-12)
    assert params["integ1_gain"] == pytest.approx(10 ** (50 / 20), rel=1e-3)
    assert math.exp(-40e-9 / params["integ1_tau_s"]) == pytest.approx(1e-3)


@pytest.mark.parametrize("name, value", [
    ("integ1_gain", float("nan")),
    ("integ1_gain", "316"),
    ("dac_units_f", [62.5e-15] * 15),
    ("thresholds_v", list(reversed(loop.nominal()["thresholds_v"]))),
    ("trim_codes", [16] * 14),
    ("trim_codes", [32] * 15),
    ("ktc_on", 0.5),
    ("full_scale_v", None),
])
def test_garbled_parameter_fails(tmp_path, name, value):
    params = loop.nominal()
    params[name] = value
    with pytest.raises(loop.ModelError):
        loop.simulate(params, {"dc_fs": 0.0}, 16, 1, tmp_path)


def test_missing_or_unknown_parameter_fails(tmp_path):
    params = loop.nominal()
    del params["integ2_ratio"]
    with pytest.raises(loop.ModelError, match="integ2_ratio"):
        loop.simulate(params, {"dc_fs": 0.0}, 16, 1, tmp_path)
    params = loop.nominal()
    params["integ3_gain"] = 1.0
    with pytest.raises(loop.ModelError, match="integ3_gain"):
        loop.simulate(params, {"dc_fs": 0.0}, 16, 1, tmp_path)


def model_lines():
    lines = loop.parameter_lines(loop.nominal()) + loop.stimulus_lines({"dc_fs": 0.0})
    return lines + ["cycles 16", "seed 1"]


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("settle_time_s ")],
    lambda lines: [line for line in lines if not line.startswith("seed ")],
    lambda lines: [("integ1_gain 3x16" if line.startswith("integ1_gain ") else line) for line in lines],
    lambda lines: [("adder_weights 0.177 0.354" if line.startswith("adder_weights ") else line) for line in lines],
    lambda lines: [("ktc_on nan" if line.startswith("ktc_on ") else line) for line in lines],
    lambda lines: lines + ["integ1_gain 316.2"],
    lambda lines: lines + ["bogus 1"],
])
def test_model_refuses_a_bad_parameter_file(tmp_path, change):
    with pytest.raises(loop.ModelError, match="model run failed"):
        loop.run(change(model_lines()), 16, tmp_path)


def test_model_runs_the_unchanged_file(tmp_path):
    assert len(loop.run(model_lines(), 16, tmp_path)["codes"]) == 16


def test_short_or_garbled_record_fails(tmp_path):
    result = loop.run(model_lines(), 16, tmp_path)
    path = os.path.join(tmp_path, "codes.txt")
    text = open(path).read()
    with pytest.raises(loop.ModelError, match="short"):
        loop.read_codes(path, 17)
    with open(path, "w") as handle:
        handle.write(text.replace("\nend\n", "\n"))
    with pytest.raises(loop.ModelError):
        loop.read_codes(path, 16)
    with open(path, "w") as handle:
        handle.write(text.replace(f"\n{result['codes'][3]}\n", "\nq\n", 1))
    with pytest.raises(loop.ModelError, match="garbled"):
        loop.read_codes(path, 16)


@pytest.mark.parametrize("stimulus", [{}, {"dc_fs": "0"}, {"amplitude_fs": 0.5}, {"dc_fs": 0.0, "frequency_hz": 1e3}])
def test_bad_stimulus_fails(tmp_path, stimulus):
    with pytest.raises(loop.ModelError):
        loop.simulate(loop.nominal(), stimulus, 16, 1, tmp_path)


def test_coherent_frequency_is_a_prime_number_of_cycles_in_the_band():
    frequency = loop.coherent_frequency(65536)
    cycles = round(frequency * 65536 / loop.SAMPLE_RATE)
    assert frequency * 65536 / loop.SAMPLE_RATE == pytest.approx(cycles)
    assert all(cycles % divisor for divisor in range(2, cycles))
    assert 0 < frequency < loop.BAND_HZ
