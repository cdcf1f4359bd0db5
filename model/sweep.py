import argparse
import concurrent.futures
import json
import multiprocessing
import os
import resource
import shutil
import subprocess
import sys
import threading
import time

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

CORNERS = ["tt", "ss", "ff"]
CORNER_CONFIG = "model/corners.toml"
CORNER_BENCH = "level"
CORNER_SOURCES = ["model", "rtl", "benches", "spice", "cells"]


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
    parser.add_argument("--corners", action="store_true",
                        help="run the level bench of %s at each corner instead" % CORNER_CONFIG)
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


def source_commit(sources=("model", "rtl")):
    """Short hash of the checkout, marked when the files that the run reads differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=loop.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--"] + list(sources), cwd=loop.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    folders = [source + "/" for source in sources]
    named = folders[0] if len(folders) == 1 else ", ".join(folders[:-1]) + " or " + folders[-1]
    return commit + (f" with uncommitted changes to {named}" if changed else "")


def corner_command(corner):
    return ["signoff", "sim", CORNER_CONFIG, CORNER_BENCH, "--corner", corner,
            "--out", os.path.join("build", "model", "corners", corner)]


def corner_run(folder, corner):
    """The folder of signoff's run at corner without mismatch, under --out folder."""
    return os.path.join(folder, "spec", CORNER_BENCH, corner)


def follow(path, process, lock, corner):
    """Echo the bench's log as it grows, until process ends, each line under its corner."""
    printed = 0
    while True:
        ended = process.poll() is not None
        if os.path.isfile(path):
            with open(path) as handle:
                lines = handle.read().split("\n")
            # the last piece may be a line still being written
            complete = lines if ended else lines[:-1]
            with lock:
                for line in complete[printed:]:
                    if line:
                        print(line if line.startswith(corner + ": ") else f"{corner}: {line}", flush=True)
            printed = max(printed, len(complete))
        if ended:
            return
        time.sleep(2)


def run_corner(corner, lock):
    command = corner_command(corner)
    folder = os.path.join(loop.ROOT, "build", "model", "corners", corner)
    shutil.rmtree(folder, ignore_errors=True)
    with lock:
        print(f"model at corner {corner}: block runs on transistors, then {len(LEVELS_DBFS)} levels "
              f"({' '.join(command)})", flush=True)
    start = time.monotonic()
    with open(folder + ".log", "w") as log:
        try:
            process = subprocess.Popen(command, cwd=loop.ROOT, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            return {"command": " ".join(command), "exit": None, "error": f"cannot run signoff: {error}"}
        follow(os.path.join(corner_run(folder, corner), "command.log"), process, lock, corner)
    outcome = {"command": " ".join(command), "exit": process.returncode, "wall_s": time.monotonic() - start}
    with open(folder + ".log") as log, lock:
        for line in log.read().splitlines():
            print(f"{corner}: {line}", flush=True)
    return outcome


def corners_main(options):
    out = os.path.join(loop.ROOT, "build", "model", "corners")
    os.makedirs(out, exist_ok=True)
    record = os.path.join(out, "runs.json")
    if os.path.exists(record):
        os.unlink(record)
    runs = {"command": f"make model MODEL_JOBS={options.jobs} on commit {source_commit(CORNER_SOURCES)}",
            "corners": {}}
    lock = threading.Lock()
    with concurrent.futures.ThreadPoolExecutor(min(options.jobs, len(CORNERS))) as pool:
        outcomes = pool.map(lambda corner: run_corner(corner, lock), CORNERS)
        runs["corners"] = dict(zip(CORNERS, outcomes))
    with open(record, "w") as handle:
        json.dump(runs, handle, indent=1)

    # a failed corner stays in the record and the plots, and model/plots.py then fails
    for corner, outcome in runs["corners"].items():
        state = "ran" if outcome["exit"] == 0 else f"failed ({outcome.get('error') or 'exit %s' % outcome['exit']})"
        print(f"corner {corner}: {state}, see build/model/corners/{corner}.log")
    return 0


def main(argv):
    try:
        options = arguments(argv)
    except ArgumentError as error:
        print(f"make model: {error}", file=sys.stderr)
        return 2
    if options.check:
        return 0
    if options.corners:
        return corners_main(options)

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
