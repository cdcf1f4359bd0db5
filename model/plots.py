import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import loop  # noqa: E402
import spectrum  # noqa: E402
from sweep import LIMIT_DB, STRETCH_DB  # noqa: E402

DOC = os.path.join(loop.ROOT, "doc")


def footer(axes, results):
    axes.figure.text(0.01, 0.01, f"{results['command']} (model/sweep.py, model/plots.py)", fontsize=6, color="0.4")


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
    footer(axes, results)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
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
    footer(axes, results)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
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
    footer(axes, results)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def figure_cell(outcome):
    return f"{outcome['sndr_db']:.1f}" if "sndr_db" in outcome else "failed"


def record(results):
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
    lines += ["", "![SNDR against level](model_sndr_level.png)", "![SNDR of the draws](model_draws.png)",
              "![Spectrum](model_spectrum.png)", ""]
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
    with open(os.path.join(DOC, "model_record.md"), "w") as handle:
        handle.write(record(results))
    print("plots in doc/model_sndr_level.png, doc/model_draws.png, doc/model_spectrum.png; record in doc/model_record.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
