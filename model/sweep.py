import argparse
import json
import multiprocessing
import os
import resource
import subprocess
import sys

import numpy as np

import loop
import spectrum

LEVELS_DBFS = [-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1, 0]
DRAW_LEVEL_DBFS = -6.0

# cap_mim_m3_1 mismatch of the kit, per instance: 0.47% / sqrt(W L in um^2)
MIM_SIGMA = 0.0047
DAC_UNIT_SIDE_UM = 5.44
ADDER_UNIT_SIDE_UM = 15.66
# adder units per side on the u, x1 and x2 branches
ADDER_UNITS = [1, 2, 1]

LIMIT_DB = 64.0
STRETCH_DB = 72.0


class ArgumentError(Exception):
    pass


def whole(name, text, lowest, highest=None):
    try:
        value = int(text)
    except ValueError:
        raise ArgumentError(f"{name} must be a whole number, not '{text}'") from None
    if value < lowest or (highest is not None and value > highest):
        bound = f"from {lowest} to {highest}" if highest is not None else f"of at least {lowest}"
        raise ArgumentError(f"{name} must be a whole number {bound}, not {value}")
    return value


def arguments(argv):
    parser = argparse.ArgumentParser(description="SNDR of the model against input level and capacitor-mismatch draws")
    parser.add_argument("--points", default="65536")
    parser.add_argument("--draws", default="10")
    parser.add_argument("--jobs", default="2")
    parser.add_argument("--seed", default="1")
    parser.add_argument("--check", action="store_true", help="check the arguments and stop")
    options = parser.parse_args(argv)
    options.points = whole("POINTS", options.points, 4096, 1 << 22)
    options.draws = whole("DRAWS", options.draws, 1, 1000)
    options.jobs = whole("MODEL_JOBS", options.jobs, 1, 64)
    options.seed = whole("MODEL_SEED", options.seed, 0, 2 ** 31 - 1)
    return options


def mismatched(params, draw, seed):
    """params with the sixteen DAC units and the adder's branches drawn from the MIM mismatch.
    A differential unit is the mean of its two sides, each side its own instance."""
    rng = np.random.default_rng([seed, draw])
    params = dict(params)

    unit_sigma = MIM_SIGMA / DAC_UNIT_SIDE_UM
    sides = 1 + unit_sigma * rng.standard_normal((16, 2))
    params["dac_units_f"] = [float(c) for c in np.array(params["dac_units_f"]) * sides.mean(axis=1)]

    adder_sigma = MIM_SIGMA / ADDER_UNIT_SIDE_UM
    change = np.array([(1 + adder_sigma * rng.standard_normal((units, 2))).mean() - 1 for units in ADDER_UNITS])

    # every branch is a share of the same total, so the total moves with them
    weights = np.array(params["adder_weights"])
    params["adder_weights"] = [float(w) for w in weights * (1 + change) / (1 + np.dot(weights, change))]
    return params


def run_case(case):
    name, params, level, points, seed, folder = case
    print(f"running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    outcome = {"name": name, "level_dbfs": level}
    try:
        codes = loop.sine_codes(params, level, points, seed, folder)
        outcome["sndr_db"] = float(spectrum.sndr_db(codes, loop.SAMPLE_RATE, loop.BAND_HZ, 16))
        np.save(os.path.join(folder, "codes.npy"), codes)
        print(f"{name}: {outcome['sndr_db']:.2f} dB", flush=True)
    except (loop.ModelError, spectrum.SpectrumError) as error:
        outcome["error"] = str(error).splitlines()[0]
        print(f"{name}: failed, {outcome['error']}", flush=True)
    outcome["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return outcome


def source_commit():
    """Short hash of the checkout, marked when the model's own files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=loop.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "model", "rtl"], cwd=loop.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return commit + (" with uncommitted changes to model/ or rtl/" if changed else "")


def main(argv):
    try:
        options = arguments(argv)
    except ArgumentError as error:
        print(f"make model: {error}", file=sys.stderr)
        return 2
    if options.check:
        return 0

    command = (f"make model POINTS={options.points} DRAWS={options.draws} "
               f"MODEL_JOBS={options.jobs} MODEL_SEED={options.seed} on commit {source_commit()}")
    out = os.path.join(loop.ROOT, "build", "model")
    limits = loop.at_limits()
    draws = [mismatched(limits, draw, options.seed) for draw in range(1, options.draws + 1)]

    cases = [("ideal loop at -6 dBFS", loop.nominal(), DRAW_LEVEL_DBFS, options.points, options.seed,
              os.path.join(out, "ideal"))]
    cases += [(f"level {level} dBFS", limits, level, options.points, options.seed,
               os.path.join(out, f"level{level}")) for level in LEVELS_DBFS]
    cases += [(f"draw {draw}", params, DRAW_LEVEL_DBFS, options.points, options.seed + draw,
               os.path.join(out, f"draw{draw}")) for draw, params in enumerate(draws, start=1)]

    try:
        loop.build()
    except loop.ModelError as error:
        print(f"make model: {error}", file=sys.stderr)
        return 1
    with multiprocessing.Pool(options.jobs) as pool:
        outcomes = pool.map(run_case, cases, chunksize=1)

    results = {
        "command": command,
        "points": options.points,
        "seed": options.seed,
        "ideal": outcomes[0],
        "levels": outcomes[1:1 + len(LEVELS_DBFS)],
        "draws": [dict(outcome, dac_units_f=params["dac_units_f"], adder_weights=params["adder_weights"])
                  for outcome, params in zip(outcomes[1 + len(LEVELS_DBFS):], draws)],
        "cpu_s": sum(outcome["cpu_s"] for outcome in outcomes),
        "parameters": {name: limits[name] for name in loop.PARAMETERS},
    }
    with open(os.path.join(out, "results.json"), "w") as handle:
        json.dump(results, handle, indent=1, default=float)

    lines = record_lines(results)
    with open(os.path.join(out, "record.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if any("error" in outcome for outcome in outcomes) else 0


def figure(outcome):
    return f"{outcome['sndr_db']:.2f} dB" if "sndr_db" in outcome else f"failed ({outcome['error']})"


def record_lines(results):
    draws = [outcome for outcome in results["draws"] if "sndr_db" in outcome]
    failed = [outcome for outcome in [results["ideal"]] + results["levels"] + results["draws"] if "error" in outcome]
    lines = [f"command: {results['command']}",
             f"points: {results['points']}, model CPU time {results['cpu_s']:.0f} s",
             f"ideal loop, -6 dBFS: {figure(results['ideal'])}",
             "at the specification's limits:"]
    lines += [f"  {outcome['level_dbfs']:>4} dBFS: {figure(outcome)}" for outcome in results["levels"]]
    lines += [f"  draw {index}, -6 dBFS: {figure(outcome)}" for index, outcome in enumerate(results["draws"], 1)]
    if draws:
        worst = min(draws, key=lambda outcome: outcome["sndr_db"])
        lines.append(f"worst draw: {worst['sndr_db']:.2f} dB ({worst['name']}), "
                     f"limit {LIMIT_DB:.0f} dB, stretch {STRETCH_DB:.0f} dB")
    lines.append(f"failed runs: {len(failed)}")
    return lines


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
