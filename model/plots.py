import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import loop  # noqa: E402
import spectrum  # noqa: E402
from corner_bench import FIGURE_LEVEL_DBFS, RESULTS, CornerError, peak  # noqa: E402
from sweep import CORNER_CONFIG, CORNERS, LEVELS_DBFS, LIMIT_DB, STRETCH_DB, corner_run  # noqa: E402

DOC = os.path.join(loop.ROOT, "doc")
CORNER_MARKERS = {"tt": "o", "ss": "v", "ff": "^"}


def footer(axes, command, generators="model/sweep.py, model/plots.py"):
    lines = command.replace(" on commit ", "\non commit ", 1) + f"\n({generators})"
    axes.figure.text(0.01, 0.005, lines, fontsize=6, color="0.4", va="bottom")


def level_plot(results, path):
    levels = [o for o in results["levels"] if "sndr_db" in o]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot([o["level_dbfs"] for o in levels], [o["sndr_db"] for o in levels], "o-", label="at the limits")
    if "sndr_db" in results["ideal"]:
        axes.plot([-6], [results["ideal"]["sndr_db"]], "s", label="ideal loop")
    axes.axhline(LIMIT_DB, color="red", linestyle="--", linewidth=0.8, label=f"limit {LIMIT_DB:.0f} dB at -6 dBFS")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 200 kHz (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    footer(axes, results["command"])
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def draws_plot(results, path):
    draws = [(index, o["sndr_db"]) for index, o in enumerate(results["draws"], 1) if "sndr_db" in o]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot([d[0] for d in draws], [d[1] for d in draws], "o")
    axes.axhline(LIMIT_DB, color="red", linestyle="--", linewidth=0.8, label="limit")
    axes.axhline(STRETCH_DB, color="orange", linestyle=":", linewidth=0.8, label="stretch")
    axes.set_xlabel("capacitor-mismatch draw")
    axes.set_ylabel("SNDR at -6 dBFS (dB)")
    axes.set_ylim(min([LIMIT_DB - 2] + [d[1] - 1 for d in draws]), max([STRETCH_DB + 4] + [d[1] + 1 for d in draws]))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    footer(axes, results["command"])
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def spectrum_plot(results, out, path):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for folder, label in [("ideal", "ideal loop"), ("level-6", "at the limits")]:
        codes_path = os.path.join(out, folder, "codes.npy")
        if not os.path.isfile(codes_path):
            continue
        frequencies, power = spectrum.power_spectrum(spectrum.codes_to_levels(np.load(codes_path)), loop.SAMPLE_RATE)
        axes.semilogx(frequencies[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), linewidth=0.5, label=label)
    axes.axvline(loop.BAND_HZ, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"-6 dBFS, {results['points']} points, Blackman-Harris", fontsize=8)
    axes.set_ylim(-160, 5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    footer(axes, results["command"])
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_json(path, what):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise CornerError(f"no {what}: {error}") from None
    except ValueError as error:
        raise CornerError(f"garbled {what} {path}: {error}") from None


def read_corner(path):
    """One corner's results from the level bench, checked; raises CornerError when missing or garbled."""
    results = load_json(path, "corner result")
    if not isinstance(results, dict) or not isinstance(results.get("levels"), list):
        raise CornerError(f"garbled corner result {path}: no list of levels")
    if not finite(results.get("vdd")) or not finite(results.get("temp")):
        raise CornerError(f"garbled corner result {path}: no supply or temperature")
    if "error" in results:
        return results
    for name in ("blocks_cpu_s", "model_cpu_s"):
        if not finite(results.get(name)):
            raise CornerError(f"garbled corner result {path}: {name} is missing or not a number")
    found = []
    for outcome in results["levels"]:
        if not isinstance(outcome, dict) or not finite(outcome.get("level_dbfs")):
            raise CornerError(f"garbled corner result {path}: a level without its input level")
        if "sndr_db" in outcome:
            if not finite(outcome["sndr_db"]):
                raise CornerError(f"garbled corner result {path}: {outcome['level_dbfs']} dBFS has SNDR "
                                  f"{outcome['sndr_db']!r}")
        elif not isinstance(outcome.get("error"), str):
            raise CornerError(f"garbled corner result {path}: {outcome['level_dbfs']} dBFS has neither SNDR nor error")
        found.append(outcome["level_dbfs"])
    if sorted(found) != sorted(LEVELS_DBFS):
        raise CornerError(f"garbled corner result {path}: levels {found}, not {LEVELS_DBFS}")
    return results


def read_runs(path):
    """The command and each corner's exit record that model/sweep.py --corners wrote."""
    runs = load_json(path, "record of the corner runs")
    if (not isinstance(runs, dict) or not isinstance(runs.get("command"), str)
            or not isinstance(runs.get("corners"), dict)
            or not all(isinstance(entry, dict) for entry in runs["corners"].values())):
        raise CornerError(f"garbled record of the corner runs {path}")
    return runs["command"], runs["corners"]


def corner_outcomes(out):
    """Each corner's results, or None, and why it failed; a corner ran only with a record of exit 0."""
    try:
        command, exits = read_runs(os.path.join(out, "runs.json"))
        missing = "not run"
    except CornerError as error:
        command, exits, missing = None, {}, str(error)
    outcomes = {}
    for corner in CORNERS:
        reasons = []
        if corner not in exits:
            reasons.append(missing)
        elif exits[corner].get("exit") != 0:
            reasons.append(exits[corner].get("error") or f"signoff sim exited with {exits[corner].get('exit')}")
        try:
            results = read_corner(os.path.join(corner_run(os.path.join(out, corner), corner), RESULTS))
        except CornerError as error:
            results = None
            reasons.append(str(error))
        if results is not None:
            if "error" in results:
                reasons.append(results["error"])
            reasons += [f"{o['level_dbfs']} dBFS: {o['error']}" for o in results["levels"] if "error" in o]
        wall = exits.get(corner, {}).get("wall_s")
        outcomes[corner] = {"results": results, "failed": reasons, "wall_s": wall}
    return command, outcomes


def corners_plot(results, command, outcomes, path):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    levels = [o for o in results["levels"] if "sndr_db" in o]
    axes.plot([o["level_dbfs"] for o in levels], [o["sndr_db"] for o in levels], "-", color="0.6", linewidth=0.8,
              label="every block at its limit")
    failed = []
    for corner, outcome in outcomes.items():
        ran = [o for o in (outcome["results"] or {}).get("levels", []) if "sndr_db" in o]
        label = corner + (", failed" if outcome["failed"] else "")
        if outcome["failed"]:
            failed.append(corner)
        if ran:
            axes.plot([o["level_dbfs"] for o in ran], [o["sndr_db"] for o in ran], "-",
                      marker=CORNER_MARKERS.get(corner, "s"), markersize=4, linewidth=1, label=label)
        else:
            axes.plot([], [], "x", color="red", label=label + ", no SNDR")
    axes.axhline(LIMIT_DB, color="red", linestyle="--", linewidth=0.8, label=f"limit {LIMIT_DB:.0f} dB at -6 dBFS")
    if failed:
        axes.text(0.02, 0.97, "failed: " + ", ".join(failed), transform=axes.transAxes, color="red", fontsize=8,
                  va="top")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 200 kHz (dB)")
    axes.set_title("model, block parameters measured at each corner", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    footer(axes, command or "no record of the corner runs",
           f"signoff sim {CORNER_CONFIG} level at each corner, model/corner_bench.py, model/sweep.py, "
           "model/plots.py")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def figure_cell(outcome):
    return f"{outcome['sndr_db']:.1f}" if "sndr_db" in outcome else "failed"


def level_cell(results, level):
    if results is None:
        return "failed"
    for outcome in results["levels"]:
        if outcome["level_dbfs"] == level:
            return figure_cell(outcome)
    return "failed"


def trim_sentence(outcomes):
    """What the model's calibration chose, from every level that ran."""
    codes = {code for outcome in outcomes.values() for o in (outcome["results"] or {}).get("levels", [])
             for code in o.get("trim_codes", [])}
    if len(codes) != 1:
        chosen = ", ".join(str(code) for code in sorted(codes)) or "none"
        return f"The codes that it chose were {chosen}."
    code = codes.pop()
    step = loop.nominal()["trim_step_v"]
    residual = (code - 15.5) * step
    side = "above" if residual > 0 else "below"
    steps = abs(code - 15.5)
    distance = "half a trim step" if steps == 0.5 else f"{steps:g} trim steps"
    sentence = (f"It chose code {code} for every comparator at every corner and level, which leaves each trip point "
                f"{distance} ({abs(residual) * 1e3:.2f} mV) {side} its threshold")
    if code in (15, 16):
        return sentence + ", because an offset of exactly zero sits on the boundary between two codes."
    return sentence + "."


def corner_section(command, outcomes):
    lines = [
        "",
        "## Corners",
        "",
        "The level sweep is repeated at the specification's corners with the model's parameters measured on "
        f"transistors at each corner, made by `{command or 'no record of the corner runs'}` through "
        f"`signoff sim {CORNER_CONFIG} level --corner CORNER` (model/corner_bench.py). The block runs "
        "(benches/blocks.py) measure, without mismatch, both integrators (OTA gain, loop time constant, slew, "
        "swing, offset and the OTA1 noise estimate), the adder's branch weights, the ladder's thresholds and "
        "the sixteen DAC units. The model then runs at each level with 65536 points, seed 1 and kT/C at the "
        "corner's temperature. The comparators have no offset before trim, and the model runs the calibration "
        "itself (gemsig_ctrl against the model) to choose their codes. " + trim_sentence(outcomes),
        "",
        "| Input level (dBFS) | " + " | ".join(f"{corner} (dB)" for corner in outcomes) + " |",
        "|---" * (len(outcomes) + 1) + "|",
    ]
    lines += [f"| {level} | " + " | ".join(level_cell(o["results"], level) for o in outcomes.values()) + " |"
              for level in LEVELS_DBFS]

    lines += ["", "| Corner | Supply and temperature | SNDR at -6 dBFS (dB) | Peak SNDR (dB) | "
              "Block runs CPU (s) | Model CPU (s) | Wall time (s) | Result |", "|---|---|---|---|---|---|---|---|"]
    for corner, outcome in outcomes.items():
        results = outcome["results"]
        condition = f"{results['vdd']:g} V, {results['temp']:g} C" if results else "unknown"
        try:
            level, sndr = peak(results["levels"] if results else [])
            best = f"{sndr:.1f} at {level} dBFS"
        except CornerError:
            best = "failed"
        spent = [f"{results[name]:.0f}" if results and finite(results.get(name)) else "unknown"
                 for name in ("blocks_cpu_s", "model_cpu_s")]
        wall = f"{outcome['wall_s']:.0f}" if finite(outcome["wall_s"]) else "unknown"
        state = "failed: " + "; ".join(outcome["failed"]) if outcome["failed"] else "ran"
        lines.append(f"| {corner} | {condition} | {level_cell(results, FIGURE_LEVEL_DBFS)} | {best} | "
                     f"{spent[0]} | {spent[1]} | {wall} | {state} |")

    lines += ["", "| Corner | OTA1 gain (V/V) | OTA1 loop time constant (ns) | OTA1 slew (V/us) | OTA1 swing (V) | "
              "OTA1 noise (uV rms) | Adder u weight | Mean DAC unit (fF) |", "|---|---|---|---|---|---|---|---|"]
    for corner, outcome in outcomes.items():
        params = (outcome["results"] or {}).get("parameters")
        if not params:
            lines.append(f"| {corner} |" + " failed |" * 7)
            continue
        lines.append(f"| {corner} | {params['integ1_gain']:.0f} | {params['integ1_tau_s'] * 1e9:.2f} | "
                     f"{params['integ1_slew_v_per_s'] * 1e-6:.0f} | {params['integ1_swing_v']:.2f} | "
                     f"{params['ota1_noise_vrms'] * 1e6:.0f} | {params['adder_weights'][0]:.4f} | "
                     f"{sum(params['dac_units_f']) / len(params['dac_units_f']) * 1e15:.2f} |")
    lines += ["", "The OTA1 loop time constant comes from the crossing of the first integrator's loop held in p2. "
              "The runs at the limits take the specification's settling of 0.1% in 40 ns instead."]
    return lines


def record(results, command=None, outcomes=None):
    limits = results["parameters"]
    draws = [o["sndr_db"] for o in results["draws"] if "sndr_db" in o]
    lines = [
        "# Model record",
        "",
        f"These figures come from the real-number model, made by `{results['command']}` "
        f"(model/sweep.py, then model/plots.py, which writes this page and the plots beside it). "
        f"Each run has {results['points']} points after 64 cycles of warm-up.",
        "",
        "The loop runs with nominal capacitors and every other block at the specification's limits: "
        f"OTA1 gain {limits['integ1_gain']:.1f} V/V, settling to 0.1% in 40 ns "
        f"(a time constant of {limits['integ1_tau_s'] * 1e9:.2f} ns over the {limits['settle_time_s'] * 1e9:.0f} ns "
        "of p2), comparator trip points 4 mV off their thresholds with alternating signs, and kT/C of 1 pF a side "
        f"at {limits['temperature_k']} K. The draws add the kit's MIM mismatch (0.47%/sqrt(W L in um^2) for each "
        "instance) to the sixteen DAC units and the adder's three branches.",
        "",
        "| Input level (dBFS) | SNDR (dB) |",
        "|---|---|",
    ]
    lines += [f"| {o['level_dbfs']} | {figure_cell(o)} |" for o in results["levels"]]
    lines += ["", "| Mismatch draw at -6 dBFS | SNDR (dB) |", "|---|---|"]
    lines += [f"| {index} | {figure_cell(o)} |" for index, o in enumerate(results["draws"], 1)]
    lines += ["", f"The ideal loop (no circuit error, no noise) gives {figure_cell(results['ideal'])} dB at -6 dBFS."]
    if draws:
        lines.append(f"The worst draw gives {min(draws):.1f} dB, against the specification's limit of "
                     f"{LIMIT_DB:.0f} dB and its stretch of {STRETCH_DB:.0f} dB.")
    failed = [o["name"] for o in [results["ideal"]] + results["levels"] + results["draws"] if "error" in o]
    lines.append(f"Runs that failed: {', '.join(failed) if failed else 'none'}.")
    if outcomes is not None:
        lines += corner_section(command, outcomes)
    lines += ["", "![SNDR against level](model_sndr_level.png)", "![SNDR of the draws](model_draws.png)",
              "![Spectrum](model_spectrum.png)"]
    if outcomes is not None:
        lines.append("![SNDR against level at each corner](model_sndr_corners.png)")
    lines.append("")
    return "\n".join(lines)


def main():
    out = os.path.join(loop.ROOT, "build", "model")
    path = os.path.join(out, "results.json")
    try:
        with open(path) as handle:
            results = json.load(handle)
    except (OSError, ValueError) as error:
        print(f"make model: no results to plot ({error})", file=sys.stderr)
        return 1
    level_plot(results, os.path.join(DOC, "model_sndr_level.png"))
    draws_plot(results, os.path.join(DOC, "model_draws.png"))
    spectrum_plot(results, out, os.path.join(DOC, "model_spectrum.png"))
    command, outcomes = corner_outcomes(os.path.join(out, "corners"))
    corners_plot(results, command, outcomes, os.path.join(DOC, "model_sndr_corners.png"))
    with open(os.path.join(DOC, "model_record.md"), "w") as handle:
        handle.write(record(results, command, outcomes))
    print("plots in doc/model_sndr_level.png, doc/model_draws.png, doc/model_spectrum.png, "
          "doc/model_sndr_corners.png; record in doc/model_record.md")
    failed = [f"{corner} ({'; '.join(o['failed'])})" for corner, o in outcomes.items() if o["failed"]]
    if failed:
        print("make model: corners failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
