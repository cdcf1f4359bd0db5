import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import conversion as cv  # noqa: E402
import loop  # noqa: E402

LEVEL_DBFS = -6
POINTS = 65536
PARTS = ["adder", "ladder", "dac"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit("model: %s is not set; run this bench through signoff" % name)
    return value


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    # a run without mismatch has no seed; its kT/C noise then takes seed 0
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    try:
        measured = blocks.measure(header, netlist, ROOT, os.path.join(folder, "blocks"), vdd, PARTS)
    except cv.MeasureError as error:
        sys.exit("model: %s" % error)

    params = loop.at_limits()
    for name in ("adder_weights", "thresholds_v", "dac_units_f"):
        params[name] = measured[name]

    before = cpu_of_children()
    try:
        sndr = loop.sndr_db(params, LEVEL_DBFS, POINTS, seed, os.path.join(folder, "model"))
    except loop.ModelError as error:
        sys.exit("model: %s" % error)
    model_cpu = cpu_of_children() - before

    weights = measured["adder_weights"]
    spacing = (measured["thresholds_v"][-1] - measured["thresholds_v"][0]) / 14
    print("seed = %d" % seed)
    print("adder_gain = %.5f" % weights[0])
    print("adder_x1_ratio = %.4f" % (weights[1] / weights[0]))
    print("adder_x2_ratio = %.4f" % (weights[2] / weights[0]))
    print("threshold_spacing_mv = %.3f" % (1e3 * spacing))
    print("dac_unit_spread_pct = %.4f" % (100 * (max(measured["dac_units_f"]) - min(measured["dac_units_f"]))
                                           / (sum(measured["dac_units_f"]) / len(measured["dac_units_f"]))))
    print("blocks_cpu_s = %.1f" % measured["cpu_s"])
    print("model_cpu_s = %.1f" % model_cpu)
    print("sndr_db = %.2f" % sndr)


if __name__ == "__main__":
    main()
