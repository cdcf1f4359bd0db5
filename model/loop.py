import math
import os
import subprocess
import tempfile

import numpy as np

import spectrum

MODEL_FOLDER = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL_FOLDER)
SOURCES = [os.path.join(MODEL_FOLDER, "gemsig_model.sv"), os.path.join(ROOT, "rtl", "gemsig_ctrl.sv")]
SAMPLE_RATE = 10e6
BAND_HZ = 200e3
WARM_UP = 64

PARAMETERS = [
    "full_scale_v",
    "integ1_gain", "integ1_tau_s", "integ1_slew_v_per_s", "integ1_swing_v", "integ1_offset_v",
    "integ2_gain", "integ2_tau_s", "integ2_slew_v_per_s", "integ2_swing_v", "integ2_offset_v",
    "settle_time_s", "integ1_feedback_f", "integ2_ratio", "dac_units_f", "adder_weights",
    "thresholds_v", "offsets_v", "trim_codes", "trim_step_v",
    "ktc_cap_f", "ktc_on", "temperature_k", "ota1_noise_vrms",
]

LISTS = {"dac_units_f": 16, "adder_weights": 3, "thresholds_v": 15, "offsets_v": 15}
POSITIVE = {"full_scale_v", "integ1_gain", "integ1_slew_v_per_s", "integ1_swing_v", "integ2_gain",
            "integ2_slew_v_per_s", "integ2_swing_v", "settle_time_s", "integ1_feedback_f", "integ2_ratio",
            "trim_step_v", "ktc_cap_f", "temperature_k"}
NOT_NEGATIVE = {"integ1_tau_s", "integ2_tau_s", "ota1_noise_vrms"}
MAY_BE_INFINITE = {"integ1_slew_v_per_s", "integ2_slew_v_per_s"}


class ModelError(Exception):
    pass


def nominal():
    gain = 0.177
    return {
        "full_scale_v": 1.0,
        "integ1_gain": 1e9,
        "integ1_tau_s": 0.0,
        "integ1_slew_v_per_s": math.inf,
        "integ1_swing_v": 1.8,
        "integ1_offset_v": 0.0,
        "integ2_gain": 1e9,
        "integ2_tau_s": 0.0,
        "integ2_slew_v_per_s": math.inf,
        "integ2_swing_v": 1.8,
        "integ2_offset_v": 0.0,
        "settle_time_s": 45e-9,
        "integ1_feedback_f": 1e-12,
        "integ2_ratio": 1.0,
        "dac_units_f": [62.5e-15] * 16,
        "adder_weights": [gain, 2 * gain, gain],
        "thresholds_v": [gain * (2 * k - 14) / 16 * 1.0 for k in range(15)],
        "offsets_v": [0.0] * 15,
        "trim_codes": None,
        "trim_step_v": 1.965e-3,
        "ktc_cap_f": 1e-12,
        "ktc_on": 0,
        "temperature_k": 300.15,
        "ota1_noise_vrms": 0.0,
    }


def at_limits():
    """nominal() with every other block at the specification's limits."""
    params = nominal()
    params["integ1_gain"] = 316.2
    params["integ1_tau_s"] = 40e-9 / math.log(1000)
    params["ktc_on"] = 1

    # trip points 4 mV off their thresholds with alternating signs: code 16 puts
    # the trip half a step above the untrimmed offset
    step = params["trim_step_v"]
    params["offsets_v"] = [(4e-3 if k % 2 == 0 else -4e-3) - step / 2 for k in range(15)]
    params["trim_codes"] = [16] * 15
    return params


def _number(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"parameter {name}: {value!r} is not a number")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and name not in MAY_BE_INFINITE):
        raise ModelError(f"parameter {name}: {value} is not finite")
    if name in POSITIVE and not value > 0:
        raise ModelError(f"parameter {name}: {value} must be positive")
    if name in NOT_NEGATIVE and value < 0:
        raise ModelError(f"parameter {name}: {value} must not be negative")
    return value


def _format(value):
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    return repr(float(value))


def parameter_lines(params):
    """The parameter file lines of the model, after checking every value."""
    if not isinstance(params, dict):
        raise ModelError("parameters must be a dict")
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing:
        raise ModelError("missing parameters: " + ", ".join(missing))
    if unknown:
        raise ModelError("unknown parameters: " + ", ".join(unknown))

    lines = []
    for name in PARAMETERS:
        value = params[name]
        if name == "trim_codes":
            if value is None:
                lines.append("trim_codes none")
                continue
            if isinstance(value, (str, bytes)) or len(value) != 15:
                raise ModelError("trim_codes must be None or 15 codes")
            codes = []
            for code in value:
                if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
                    raise ModelError(f"trim code {code!r} is not a whole number from 0 to 31")
                codes.append(str(int(code)))
            lines.append("trim_codes " + " ".join(codes))
        elif name in LISTS:
            if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != LISTS[name]:
                raise ModelError(f"parameter {name} must hold {LISTS[name]} numbers")
            numbers = [_number(name, item) for item in value]
            if name == "dac_units_f" and min(numbers) <= 0:
                raise ModelError("dac_units_f must be positive")
            if name == "thresholds_v" and any(b <= a for a, b in zip(numbers, numbers[1:])):
                raise ModelError("thresholds_v must be ascending")
            lines.append(name + " " + " ".join(_format(item) for item in numbers))
        else:
            number = _number(name, value)
            if name == "ktc_on" and number not in (0.0, 1.0):
                raise ModelError("ktc_on must be 0 or 1")
            lines.append(f"{name} {_format(number)}")
    return lines


def stimulus_lines(stimulus):
    if not isinstance(stimulus, dict):
        raise ModelError("stimulus must be a dict")
    keys = set(stimulus)
    if keys == {"dc_fs"}:
        values = {"dc_fs": stimulus["dc_fs"], "amplitude_fs": 0.0, "frequency_hz": 0.0}
    elif keys == {"amplitude_fs", "frequency_hz"}:
        values = {"dc_fs": 0.0, **stimulus}
    else:
        raise ModelError(f"stimulus must be {{'dc_fs'}} or {{'amplitude_fs', 'frequency_hz'}}, not {sorted(keys)}")
    return [f"{name} {_format(_number(name, value))}" for name, value in values.items()]


def _whole(name, value, lowest):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < lowest:
        raise ModelError(f"{name} must be a whole number of at least {lowest}, not {value!r}")
    return int(value)


def build_folder():
    return os.environ.get("GEMSIG_MODEL_BUILD", os.path.join(ROOT, "build", "model"))


def build():
    """Compile the model when its image is missing or older than a source."""
    image = os.path.join(build_folder(), "gemsig_model.vvp")
    for source in SOURCES:
        if not os.path.isfile(source):
            raise ModelError(f"missing model source {source}")
    if os.path.isfile(image) and os.path.getmtime(image) >= max(os.path.getmtime(s) for s in SOURCES):
        return image
    os.makedirs(build_folder(), exist_ok=True)

    # compile to a private name and rename, so parallel runs never see half an image
    handle, partial = tempfile.mkstemp(suffix=".vvp", dir=build_folder())
    os.close(handle)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", "gemsig_model", "-o", partial] + SOURCES,
                                capture_output=True, text=True)
    except OSError as error:
        os.unlink(partial)
        raise ModelError(f"cannot run iverilog: {error}") from error
    if result.returncode != 0:
        os.unlink(partial)
        raise ModelError("the model does not compile:\n" + result.stderr[-2000:])
    os.replace(partial, image)
    return image


def read_codes(path, cycles):
    """Parse the model's code file: cal_cycles, trim_codes, codes N, N codes, end."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise ModelError(f"no code record: {error}") from error
    try:
        cal_name, cal_cycles = lines[0].split()
        trim_fields = lines[1].split()
        codes_name, count = lines[2].split()
        if cal_name != "cal_cycles" or trim_fields[0] != "trim_codes" or codes_name != "codes":
            raise ValueError("header")
        count = int(count)
        cal_cycles = int(cal_cycles)
        trim_codes = [int(field) for field in trim_fields[1:]]
        body = lines[3:3 + count]
        codes = np.array([int(line) for line in body], dtype=int)
    except (ValueError, IndexError) as error:
        raise ModelError(f"garbled code record {path}: {error}") from error
    if len(trim_codes) != 15:
        raise ModelError(f"code record {path} holds {len(trim_codes)} trim codes")
    if count != cycles or len(codes) != cycles or len(lines) < 4 + count or lines[3 + count] != "end":
        raise ModelError(f"short code record {path}: {len(codes)} of {cycles} codes")
    if codes.min() < 0 or codes.max() > 15:
        raise ModelError(f"code record {path} holds codes outside 0 to 15")
    return {"codes": codes, "trim_codes": trim_codes, "cal_cycles": cal_cycles}


def run(lines, cycles, folder):
    """Run the compiled model on parameter file lines; the low-level step of simulate()."""
    image = build()
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    parameter_path = os.path.join(folder, "parameters.txt")
    codes_path = os.path.join(folder, "codes.txt")
    with open(parameter_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if os.path.exists(codes_path):
        os.unlink(codes_path)
    try:
        result = subprocess.run(["vvp", "-n", image, "+parameters=" + parameter_path, "+codes=" + codes_path],
                                capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise ModelError(f"cannot run vvp: {error}") from error
    with open(os.path.join(folder, "vvp.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"model run failed in {folder}:\n" + (result.stdout + result.stderr)[-2000:])
    return read_codes(codes_path, cycles)


def simulate(params, stimulus, cycles, seed, folder):
    cycles = _whole("cycles", cycles, 1)
    seed = _whole("seed", seed, 0)
    lines = parameter_lines(params) + stimulus_lines(stimulus) + [f"cycles {cycles}", f"seed {seed}"]
    return run(lines, cycles, folder)


def _is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))


def coherent_frequency(points, target_hz=60e3):
    """A prime number of cycles in the record, near target_hz and inside the band."""
    cycles = max(3, int(round(target_hz * points / SAMPLE_RATE)))
    while not _is_prime(cycles):
        cycles -= 1
    return cycles * SAMPLE_RATE / points


def sine_codes(params, level_dbfs, points, seed, folder):
    """points codes of a coherent sine at level_dbfs, after WARM_UP cycles of the loop."""
    points = _whole("points", points, spectrum.SHORTEST)
    level = _number("level_dbfs", level_dbfs)
    stimulus = {"amplitude_fs": 10 ** (level / 20), "frequency_hz": coherent_frequency(points)}
    return simulate(params, stimulus, points + WARM_UP, seed, folder)["codes"][WARM_UP:]


def sndr_db(params, level_dbfs, points, seed, folder):
    codes = sine_codes(params, level_dbfs, points, seed, folder)
    try:
        return spectrum.sndr_db(codes, SAMPLE_RATE, BAND_HZ, 16)
    except spectrum.SpectrumError as error:
        raise ModelError(f"spectrum of {folder}: {error}") from error
