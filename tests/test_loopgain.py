import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopgain  # noqa: E402

FREQ = np.logspace(2, 10, 161)


def two_pole(a0, pole1, pole2, freq=FREQ):
    s = 1j * freq
    return a0 / ((1 + s / pole1) * (1 + s / pole2))


def injections(amplifier, z_out, y_in):
    """Node voltages and source currents of a loaded unilateral loop broken by Tian's two sources."""
    d = 1 + amplifier + z_out * y_in
    vx1 = 1 / d
    vy1 = vx1 - 1
    vx2 = z_out / d
    i2 = y_in * vx2 - 1
    return vx1, vy1, -i2


def test_unloaded_two_pole_margin():
    # a0 = 1000, poles at 100 kHz and 500 MHz: crossing near 100 MHz, margin about 78.7 deg
    loop = two_pole(1000, 1e5, 5e8)
    margin, crossing = loopgain.phase_margin(FREQ, loop)
    expected_crossing = 1e8 * 0.98
    assert crossing == pytest.approx(expected_crossing, rel=0.03)
    expected = 180 - np.degrees(np.arctan(crossing / 1e5) + np.arctan(crossing / 5e8))
    assert margin == pytest.approx(expected, abs=0.3)


def test_tian_recovers_loaded_loop():
    # driven side loaded by 0.5 pF, return side with 2 kohm: true loop gain is A / (1 + Z Y)
    s = 2j * np.pi * FREQ
    amplifier = two_pole(1000, 1e5, 5e8)
    z_out = 2e3 * np.ones_like(s)
    y_in = s * 0.5e-12
    vx, vy, iy = injections(amplifier, z_out, y_in)
    loop = loopgain.return_ratio(loopgain.voltage_ratio(vx, vy), loopgain.current_ratio(iy, 1.0))
    assert np.allclose(loop, amplifier / (1 + z_out * y_in), rtol=1e-9)
    # the voltage ratio alone overstates the loop, which is why both runs are needed
    alone = loopgain.voltage_ratio(vx, vy)
    assert abs(alone[-1]) > 1.5 * abs(loop[-1])


def test_margin_falls_with_a_closer_second_pole():
    wide, _ = loopgain.phase_margin(FREQ, two_pole(1000, 1e5, 5e8))
    narrow, _ = loopgain.phase_margin(FREQ, two_pole(1000, 1e5, 1e8))
    assert narrow < wide - 15


def crossing_twice(first_phase, second_phase):
    """|T| falls through 1 at 1 MHz, rises again and falls through 1 at 10 MHz."""
    freq = np.logspace(4, 9, 51)
    decades = np.log10(freq)
    magnitude = np.interp(decades, [4, 6, 6.5, 7, 9], [100, 1, 0.5, 1, 0.01])
    magnitude[(decades > 6.4) & (decades < 7)] = np.interp(decades[(decades > 6.4) & (decades < 7)], [6.4, 6.6, 7], [0.5, 2, 1])
    phase = np.interp(decades, [4, 6, 6.5, 7, 9], [0, first_phase, (first_phase + second_phase) / 2, second_phase, second_phase])
    return freq, magnitude * np.exp(1j * np.radians(phase))


def test_worst_of_two_crossings_in_either_order():
    freq, loop = crossing_twice(-100, -150)
    margin, crossing = loopgain.phase_margin(freq, loop)
    assert margin == pytest.approx(30, abs=1)
    assert crossing == pytest.approx(1e7, rel=0.05)
    freq, loop = crossing_twice(-150, -100)
    margin, crossing = loopgain.phase_margin(freq, loop)
    assert margin == pytest.approx(30, abs=1)
    assert crossing == pytest.approx(1e6, rel=0.05)


def test_positive_feedback_is_refused():
    with pytest.raises(loopgain.BenchError, match="not positive"):
        loopgain.phase_margin(FREQ, -two_pole(1000, 1e5, 5e8))


def test_loop_below_unity_is_refused():
    with pytest.raises(loopgain.BenchError, match="below unity"):
        loopgain.phase_margin(FREQ, two_pole(0.5, 1e5, 5e8))


def test_loop_that_never_crosses_is_refused():
    with pytest.raises(loopgain.BenchError, match="never falls"):
        loopgain.phase_margin(FREQ, 1000 * np.ones_like(FREQ, dtype=complex))


def test_flat_gain():
    gain = two_pole(700, 1e5, 5e8)
    assert loopgain.flat_gain_db(FREQ, gain) == pytest.approx(20 * np.log10(700), abs=0.01)
    with pytest.raises(loopgain.BenchError, match="not the dc gain"):
        loopgain.flat_gain_db(FREQ, two_pole(700, 150, 5e8))


def write_pairs(path, freq, vectors):
    names = list(vectors)
    with open(path, "w") as f:
        f.write("frequency " + " ".join("%s %s" % (n, n) for n in names) + "\n")
        for k, x in enumerate(freq):
            cols = [x]
            for n in names:
                cols += [vectors[n][k].real, vectors[n][k].imag]
            f.write(" ".join("%.12e" % c for c in cols) + "\n")


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "v.txt"
    vec = two_pole(10, 1e5, 1e8)
    write_pairs(path, FREQ, {"v(a)": vec})
    data = loopgain.read_wrdata(str(path))
    assert np.allclose(data["v(a)"], vec)
    assert np.allclose(data["frequency"], FREQ)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(loopgain.BenchError, match="missing"):
        loopgain.read_wrdata(str(tmp_path / "none.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency v(a) v(a)\n1.0 2.0 oops\n")
    with pytest.raises(loopgain.BenchError, match="not numeric"):
        loopgain.read_wrdata(str(bad))
    odd = tmp_path / "odd.txt"
    odd.write_text("frequency v(a) v(b)\n1.0 2.0 3.0\n2.0 2.0 3.0\n")
    with pytest.raises(loopgain.BenchError, match="pairs"):
        loopgain.read_wrdata(str(odd))


def test_main_fails_without_output(tmp_path, capsys):
    assert loopgain.main(["loopgain.py", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_figures_from_synthetic_runs(tmp_path):
    s = 2j * np.pi * FREQ
    vinj = {}
    iinj = {}
    # two margins per loop kind so that the worst is picked from unequal values
    seconds = {"_i1p1": 4e8, "_i1p2": 2e8, "_i2p1": 3e8, "_i2p2": 6e8}
    for tag, pole2 in seconds.items():
        amplifier = two_pole(1000, 1e5, pole2)
        vx, vy, iy = injections(amplifier, 1e3 * np.ones_like(s), s * 0.1e-12)
        vinj["v(sump%s)" % tag], vinj["v(sumn%s)" % tag] = vx / 2, -vx / 2
        vinj["v(fbp%s)" % tag], vinj["v(fbn%s)" % tag] = vy / 2, -vy / 2
        iinj["i(vtp%s)" % tag], iinj["i(vtn%s)" % tag] = iy, -iy
        cm = two_pole(100, 1e5, pole2 * 2)
        vx, vy, iy = injections(cm, 1e3 * np.ones_like(s), s * 0.1e-12)
        vinj["v(cmx%s)" % tag], vinj["v(cmo%s)" % tag], iinj["i(vtc%s)" % tag] = vx, vy, iy
    gain = {"_i1p1": 800.0, "_i1p2": 600.0}
    for tag, a0 in gain.items():
        out = -two_pole(a0, 1e5, 1e9) * (vinj["v(sump%s)" % tag] - vinj["v(sumn%s)" % tag])
        vinj["v(x1p%s)" % tag], vinj["v(x1n%s)" % tag] = out / 2, -out / 2
    write_pairs(tmp_path / "ota_vinj.txt", FREQ, vinj)
    write_pairs(tmp_path / "ota_iinj.txt", FREQ, iinj)
    values, margins, _ = loopgain.figures(loopgain.read_wrdata(str(tmp_path / "ota_vinj.txt")),
                                          loopgain.read_wrdata(str(tmp_path / "ota_iinj.txt")))
    assert values["gain1_db"] == pytest.approx(20 * np.log10(600), abs=0.05)
    assert values["pm1_deg"] == pytest.approx(margins["_i1p2"][0])
    assert margins["_i1p2"][0] < margins["_i1p1"][0]
    assert values["pm2_deg"] == pytest.approx(margins["_i2p1"][0])
    assert margins["_i2p1"][0] < margins["_i2p2"][0]
