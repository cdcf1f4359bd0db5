import json
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import conversion as cv  # noqa: E402
import loop  # noqa: E402
import spectrum  # noqa: E402
from sweep import LEVELS_DBFS  # noqa: E402

POINTS = 65536
SEED = 1
FIGURE_LEVEL_DBFS = -6
PARTS = ["integrators", "adder", "ladder", "dac"]
RESULTS = "levels.json"


class CornerError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit("level: %s is not set; run this bench through signoff" % name)
    return value


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_parameters(measured, temp):
    """Model parameters of this corner from its block runs, with comparators free of mismatch."""
    params = loop.nominal()
    params.update({name: value for name, value in measured.items() if name != "cpu_s"})
    # no trim codes, so the model runs gemsig_ctrl's search on the zero offsets itself
    params["offsets_v"] = [0.0] * 15
    params["trim_codes"] = None
    params["ktc_on"] = 1
    params["temperature_k"] = temp + 273.15
    return params


def level_run(params, level, folder):
    """SNDR of one coherent sine at level, with the trim codes that the calibration chose."""
    before = cpu_of_children()
    outcome = {"level_dbfs": level}
    try:
        stimulus = {"amplitude_fs": 10 ** (level / 20), "frequency_hz": loop.coherent_frequency(POINTS)}
        result = loop.simulate(params, stimulus, POINTS + loop.WARM_UP, SEED, folder)
        outcome["sndr_db"] = float(spectrum.sndr_db(result["codes"][loop.WARM_UP:], loop.SAMPLE_RATE,
                                                    loop.BAND_HZ, 16))
        outcome["trim_codes"] = result["trim_codes"]
        outcome["cal_cycles"] = result["cal_cycles"]
    except (loop.ModelError, spectrum.SpectrumError) as error:
        outcome["error"] = str(error).splitlines()[0]
    outcome["cpu_s"] = cpu_of_children() - before
    return outcome


def peak(levels):
    """Level and SNDR of the best level that ran."""
    ran = [outcome for outcome in levels if "sndr_db" in outcome]
    if not ran:
        raise CornerError("no level gave an SNDR")
    best = max(ran, key=lambda outcome: outcome["sndr_db"])
    return best["level_dbfs"], best["sndr_db"]


def at_level(levels, level):
    for outcome in levels:
        if outcome["level_dbfs"] == level:
            return outcome
    raise CornerError("no run at %g dBFS" % level)


def write(folder, results):
    path = os.path.join(folder, RESULTS)
    with open(path + ".partial", "w") as handle:
        json.dump(results, handle, indent=1)
    os.replace(path + ".partial", path)


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    if os.environ.get("SIGNOFF_SEED"):
        sys.exit("level: the bench runs without mismatch, so it takes no samples")

    results = {"corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", ""), "vdd": vdd, "temp": temp,
               "points": POINTS, "seed": SEED, "levels": []}

    print("%s: block runs" % corner, flush=True)
    details = {}
    try:
        measured = blocks.measure(header, netlist, ROOT, os.path.join(folder, "blocks"), vdd, PARTS, details)
    except cv.MeasureError as error:
        results["error"] = "block runs: %s" % error
        write(folder, results)
        sys.exit("level: %s" % results["error"])
    params = model_parameters(measured, temp)
    results["blocks"] = details
    results["blocks_cpu_s"] = measured["cpu_s"]
    results["parameters"] = params

    before = cpu_of_children()
    for index, level in enumerate(LEVELS_DBFS, start=1):
        print("%s: level %d of %d, %g dBFS" % (corner, index, len(LEVELS_DBFS), level), flush=True)
        outcome = level_run(params, level, os.path.join(folder, "model", "level%g" % level))
        results["levels"].append(outcome)
        print("%s: %g dBFS gives %s" % (corner, level, "%.2f dB" % outcome["sndr_db"] if "sndr_db" in outcome
                                        else "no SNDR, " + outcome["error"]), flush=True)
    results["model_cpu_s"] = cpu_of_children() - before
    write(folder, results)

    figure = at_level(results["levels"], FIGURE_LEVEL_DBFS)
    if "sndr_db" in figure:
        print("sndr_db = %.2f" % figure["sndr_db"])
    try:
        level, sndr = peak(results["levels"])
        print("peak_sndr_db = %.2f" % sndr)
        print("peak_level_dbfs = %g" % level)
    except CornerError:
        pass
    print("blocks_cpu_s = %.1f" % results["blocks_cpu_s"])
    print("model_cpu_s = %.1f" % results["model_cpu_s"])

    failed = [outcome for outcome in results["levels"] if "error" in outcome]
    if failed:
        sys.exit("level: the model failed at %s dBFS" % ", ".join("%g" % o["level_dbfs"] for o in failed))


if __name__ == "__main__":
    main()
