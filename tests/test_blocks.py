import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blocks  # noqa: E402
import conversion as cv  # noqa: E402

FREQ = np.logspace(2, 10, 161)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# operating points

def test_scalars_are_read_by_name(tmp_path):
    path = write(tmp_path, "op.txt", "i(vholdp) = -7.5e-06\nV(SUMP) = 9.0e-01\n\n")
    values = blocks.read_scalars(path, ["i(vholdp)", "v(sump)"])
    assert values == {"i(vholdp)": -7.5e-06, "v(sump)": 0.9}


@pytest.mark.parametrize("text, message", [
    ("i(vholdp) = -7.5e-06\n", "no value of v"),
    ("i(vholdp) = -7.5e-06\nv(sump) = abc\n", "not 'name = value'"),
    ("i(vholdp) -7.5e-06\nv(sump) = 0.9\n", "not 'name = value'"),
    ("i(vholdp) = nan\nv(sump) = 0.9\n", "not finite"),
])
def test_scalars_missing_or_garbled_fail(tmp_path, text, message):
    path = write(tmp_path, "op.txt", text)
    with pytest.raises(cv.MeasureError, match=message):
        blocks.read_scalars(path, ["i(vholdp)", "v(sump)"])


def test_scalars_of_a_missing_file_fail(tmp_path):
    with pytest.raises(cv.MeasureError, match="missing"):
        blocks.read_scalars(str(tmp_path / "none.txt"), ["v(sump)"])


def test_output_current_is_the_ota_side_of_the_holds():
    # the hold of outp takes 10 uA more than that of outn, so the ota drives 5 uA a side into it
    values = {"i(vholdp)": -12e-6, "i(vholdn)": -2e-6, "v(sump)": 0.9005, "v(sumn)": 0.8995}
    current, differential = blocks.output_current(values)
    assert current == pytest.approx(5e-6)
    assert differential == pytest.approx(1e-3)


def test_transconductance_and_offset_of_a_linear_ota():
    # current = g (v - offset) with g = -0.6 mS and offset 2 mV
    g, offset = -0.6e-3, 2e-3
    zero = (g * (0 - offset), 0.0)
    small = (g * (1e-3 - offset), 1e-3)
    found_g, found_offset = blocks.transconductance(zero, small)
    assert found_g == pytest.approx(g, rel=1e-9)
    assert found_offset == pytest.approx(offset, rel=1e-9)
    found_g, found_offset = blocks.transconductance(small, zero)
    assert found_g == pytest.approx(g, rel=1e-9)
    assert found_offset == pytest.approx(offset, rel=1e-6)


def test_transconductance_needs_two_inputs():
    with pytest.raises(cv.MeasureError):
        blocks.transconductance((1e-6, 0.0), (2e-6, 0.0))
    with pytest.raises(cv.MeasureError):
        blocks.transconductance((1e-6, 0.0), (1e-6, 1e-3))


def test_sweep_point_picks_the_asked_step(tmp_path):
    path = write(tmp_path, "op_small.txt",
                 " v-sweep i(vholdp) i(vholdn) v(sump) v(sumn)\n"
                 " 0 -1e-05 -1e-05 0.9 0.9\n"
                 " 5e-04 -9e-06 -1.1e-05 0.9005 0.8995\n")
    assert blocks.sweep_point(path, 5e-4)["i(vholdn)"] == pytest.approx(-1.1e-5)
    with pytest.raises(cv.MeasureError, match="does not reach"):
        blocks.sweep_point(path, 1e-3)


# loop gain

def one_pole(a0, pole, freq=FREQ):
    return a0 / (1 + 1j * freq / pole)


def injections(loop, z_out, y_in):
    """Node voltages and source currents of Tian's two runs on a unilateral loop, split on two sides."""
    d = 1 + loop + z_out * y_in
    vx = 1 / d
    vy = vx - 1
    iy = 1 - y_in * z_out / d
    return vx, vy, iy


def loop_tables(amplifier, feedback):
    s = 2j * np.pi * FREQ
    z_out = 10 * np.ones_like(s)
    y_in = s * 10e-15
    vx, vy, iy = injections(feedback * amplifier, z_out, y_in)
    vinj = {"frequency": FREQ, "v(sump)": vx / 2, "v(sumn)": -vx / 2, "v(fbp)": vy / 2, "v(fbn)": -vy / 2,
            "v(x1p)": amplifier * vx / 2, "v(x1n)": -amplifier * vx / 2}
    iinj = {"frequency": FREQ, "i(vtp)": iy, "i(vtn)": -iy}
    return vinj, iinj


def test_one_pole_loop_gives_gain_crossing_and_feedback():
    # a0 = 1000, pole at 100 kHz, beta = 0.4: the loop crosses unity near 40 MHz
    amplifier = one_pole(1000, 1e5)
    vinj, iinj = loop_tables(amplifier, 0.4)
    freq, loop, open_loop = blocks.loop_response(vinj, iinj, ("x1p", "x1n"))
    figures = blocks.loop_figures(freq, loop, open_loop)
    crossing = 1e5 * math.sqrt(400 ** 2 - 1)
    assert figures["gain"] == pytest.approx(1000, rel=1e-3)
    assert figures["feedback"] == pytest.approx(0.4, rel=1e-3)
    assert figures["unity_hz"] == pytest.approx(crossing, rel=0.02)
    assert figures["tau_s"] == pytest.approx(1 / (2 * math.pi * crossing), rel=0.02)


def test_loop_of_other_runs_frequencies_fails():
    vinj, iinj = loop_tables(one_pole(1000, 1e5), 0.4)
    iinj["frequency"] = FREQ * 2
    with pytest.raises(cv.MeasureError, match="different frequencies"):
        blocks.loop_response(vinj, iinj, ("x1p", "x1n"))


def test_loop_without_an_output_fails():
    vinj, iinj = loop_tables(one_pole(1000, 1e5), 0.4)
    del vinj["v(x1n)"]
    with pytest.raises(cv.MeasureError):
        blocks.loop_response(vinj, iinj, ("x1p", "x1n"))


def test_load_capacitance_from_the_open_loop_slope():
    # 2 G R = a0 and R C sets the pole, so |A| = 2 G / (2 pi f C) well above it
    g, capacitance, a0 = 0.6e-3, 0.8e-12, 900
    resistance = a0 / (2 * g)
    amplifier = one_pole(a0, 1 / (2 * math.pi * resistance * capacitance))
    assert blocks.load_capacitance(FREQ, amplifier, -g, 5e6) == pytest.approx(capacitance, rel=1e-3)
    with pytest.raises(cv.MeasureError, match="outside"):
        blocks.load_capacitance(FREQ, amplifier, g, 1e11)


# slew and swing

@pytest.mark.parametrize("tail, sources, expected", [
    (140e-6, [145e-6, 145e-6], 70e-6),
    (140e-6, [100e-6, 110e-6], 35e-6),
    (140e-6, [110e-6, 100e-6], 35e-6),
    (100e-6, [140e-6, 140e-6], 50e-6),
])
def test_slew_current_from_branch_currents(tail, sources, expected):
    assert blocks.slew_current(tail, sources) == pytest.approx(expected)


def test_slew_needs_flowing_branches():
    with pytest.raises(cv.MeasureError):
        blocks.slew_current(0.0, [1e-4, 1e-4])
    with pytest.raises(cv.MeasureError):
        blocks.slew_rate(70e-6, 0.0)


def test_slew_rate_moves_both_outputs():
    assert blocks.slew_rate(70e-6, 0.8e-12) == pytest.approx(175e6)


def test_swing_takes_the_smaller_side_in_either_order():
    # up 1.8 - 0.14 - 0.116 - 0.9 = 0.644, down 0.9 - 0.084 - 0.108 = 0.708
    assert blocks.output_swing([-0.14, -0.116, 0.084, 0.108], 1.8) == pytest.approx(1.288)
    # up 0.7, down 0.2
    assert blocks.output_swing([0.1, 0.1, 0.4, 0.3], 1.8) == pytest.approx(0.4)


def test_swing_of_a_missing_device_fails():
    with pytest.raises(cv.MeasureError):
        blocks.output_swing([0.1, 0.1, 0.4], 1.8)
    with pytest.raises(cv.MeasureError):
        blocks.output_swing([0.1, 0.1, 0.4, float("nan")], 1.8)


# noise

def noise_totals():
    prefix = "onoise_total.m.xi1.xota."
    return {
        "onoise_total": 1e-3,
        prefix + "xm1.msky130_fd_pr__nfet_01v8_lvt": 3e-5,
        prefix + "xm1.msky130_fd_pr__nfet_01v8_lvt.id": 99.0,
        prefix + "xm2.msky130_fd_pr__nfet_01v8_lvt": 4e-5,
        "onoise_total.m.xi1.xu0.xmn1.msky130_fd_pr__nfet_01v8_lvt": 5e-4,
    }


def test_ota_noise_sums_its_devices_and_refers_them_to_the_input():
    spectrum = {"onoise_spectrum": np.array([2.5e-7, 1e-7]), "inoise_spectrum": np.array([1e-7, 1e-7])}
    noise, devices = blocks.ota_noise(noise_totals(), spectrum, "xi1.xota")
    assert devices == 2
    assert noise == pytest.approx(5e-5 / 2.5)


def test_silent_or_broken_ota_noise_fails():
    spectrum = {"onoise_spectrum": np.array([2.5e-7, 1e-7]), "inoise_spectrum": np.array([1e-7, 1e-7])}
    silent = {name: (0.0 if ".xota." in name else value) for name, value in noise_totals().items()}
    with pytest.raises(cv.MeasureError, match="makes noise"):
        blocks.ota_noise(silent, spectrum, "xi1.xota")
    broken = dict(noise_totals())
    broken["onoise_total.m.xi1.xota.xm2.msky130_fd_pr__nfet_01v8_lvt"] = float("nan")
    with pytest.raises(cv.MeasureError, match="noise nan"):
        blocks.ota_noise(broken, spectrum, "xi1.xota")
    with pytest.raises(cv.MeasureError, match="makes noise"):
        blocks.ota_noise(noise_totals(), spectrum, "xi2.xota")


def test_noise_totals_file(tmp_path):
    path = write(tmp_path, "totals.txt", "onoise_total = 1e-3\ninoise_total = 2e-3\n")
    assert blocks.read_totals(path)["onoise_total"] == 1e-3
    with pytest.raises(cv.MeasureError, match="no onoise_total"):
        blocks.read_totals(write(tmp_path, "other.txt", "inoise_total = 2e-3\n"))
    with pytest.raises(cv.MeasureError, match="not a number"):
        blocks.read_totals(write(tmp_path, "bad.txt", "onoise_total = x\n"))


# adder and ladder

def adder_tables(weights):
    tables = {}
    for branch, weight in zip(("u", "x1", "x2"), weights):
        drive = np.array([0.5 + 0j])
        tables[branch] = {"v(yp)": weight * drive, "v(yn)": -weight * drive,
                          "v(%sp)" % branch: drive, "v(%sn)" % branch: -drive}
    return tables


def test_adder_weights_follow_the_driven_branch():
    assert blocks.adder_weights(adder_tables([0.176, 0.352, 0.1762])) == pytest.approx([0.176, 0.352, 0.1762])
    # the x1 branch drawn at the size of u
    assert blocks.adder_weights(adder_tables([0.214, 0.214, 0.214])) == pytest.approx([0.214, 0.214, 0.214])


def test_adder_weights_swapped_record():
    tables = adder_tables([0.176, 0.352, 0.1762])
    tables["u"], tables["x1"] = adder_tables([0.352, 0.176, 0.1762])["u"], adder_tables([0.352, 0.176, 0.1762])["x1"]
    assert blocks.adder_weights(tables) == pytest.approx([0.352, 0.176, 0.1762])


def test_adder_run_missing_or_not_capacitive_fails():
    tables = adder_tables([0.176, 0.352, 0.1762])
    del tables["x2"]
    with pytest.raises(cv.MeasureError, match="no ac run"):
        blocks.adder_weights(tables)
    tables = adder_tables([0.176, -0.352, 0.1762])
    with pytest.raises(cv.MeasureError, match="not a capacitive divider"):
        blocks.adder_weights(tables)
    tables = adder_tables([0.176, 0.352, 0.1762])
    tables["u"]["v(yp)"] = tables["u"]["v(yp)"] * 1j
    with pytest.raises(cv.MeasureError, match="not a capacitive divider"):
        blocks.adder_weights(tables)


def test_thresholds_from_tap_pairs():
    spacing = 0.177 / 16
    taps = [0.9 + spacing * (k - 7) / 2 for k in range(15)]
    levels = blocks.thresholds(taps)
    assert levels[0] == pytest.approx(-7 * spacing)
    assert levels[7] == pytest.approx(0.0, abs=1e-12)
    assert levels[14] == pytest.approx(7 * spacing)


def test_thresholds_of_a_reversed_or_short_ladder_fail():
    spacing = 0.177 / 16
    taps = [0.9 - spacing * (k - 7) / 2 for k in range(15)]
    with pytest.raises(cv.MeasureError, match="not ascending"):
        blocks.thresholds(taps)
    with pytest.raises(cv.MeasureError):
        blocks.thresholds(taps[:14])


# dac units

def dac_table(capacitances, resistance=300.0):
    omega = 2 * math.pi * blocks.DAC_FREQUENCY
    table = {"frequency": np.array([blocks.DAC_FREQUENCY])}
    for k, (positive, negative) in enumerate(capacitances):
        for side, capacitance in (("p", positive), ("n", negative)):
            table["i(vsense%d%s)" % (k, side)] = np.array([1 / (resistance + 1 / (1j * omega * capacitance))])
    return table


def test_dac_units_drop_the_series_resistance_and_average_the_sides():
    capacitances = [(62.5e-15 * (1 + 0.001 * k), 62.5e-15 * (1 - 0.001 * k)) for k in range(16)]
    capacitances[3] = (31.25e-15, 62.5e-15)
    units = blocks.dac_units(dac_table(capacitances, resistance=1e6))
    assert units[0] == pytest.approx(62.5e-15, rel=1e-9)
    assert units[5] == pytest.approx(62.5e-15, rel=1e-9)
    assert units[3] == pytest.approx(46.875e-15, rel=1e-9)


def test_dac_unit_missing_or_resistive_fails():
    table = dac_table([(62.5e-15, 62.5e-15)] * 16)
    del table["i(vsense15n)"]
    with pytest.raises(cv.MeasureError, match="unit 15"):
        blocks.dac_units(table)
    table = dac_table([(62.5e-15, 62.5e-15)] * 16)
    table["i(vsense2p)"] = np.array([1e-6 + 0j])
    with pytest.raises(cv.MeasureError, match="capacitive"):
        blocks.dac_units(table)


# runs

def test_error_lines_of_a_log_fail():
    blocks.check_log("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", "deck")
    for line in ("Error: no such vector i(vtp)", "doAnalyses: Timestep too small", "ac simulation(s) aborted"):
        with pytest.raises(cv.MeasureError):
            blocks.check_log("Circuit: deck\n" + line + "\n", "deck")


def test_unknown_part_fails(tmp_path):
    with pytest.raises(cv.MeasureError, match="unknown"):
        blocks.measure("header", "netlist", str(tmp_path), str(tmp_path), 1.8, ["comparators"])
    with pytest.raises(cv.MeasureError, match="unknown"):
        blocks.measure("header", "netlist", str(tmp_path), str(tmp_path), 1.8, [])
