import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import blocks
import conversion as cv
import loop

PERIOD = 100e-9
RAMP = 200e-9
RELEASE = 0.5e-6
CAL_CYCLE_LIMIT = 64
SETTLE_CYCLES = 16
WINDOW_CYCLES = 128
MAX_STEP = 10e-9
VCM = cv.VCM
FULL_SCALE = 1.0
LEVELS = 16

# integ1 is simulated on the leaves that keep their estimated wire loads, not extracted, because
# its extracted netlist costs 36% more CPU a cycle; the ota and settle benches hold the extracted integ1,
# and benches/extracted.toml puts it in this bench through signoff's netlist
INTEG1_WIRED = "build/sch/integ1_wired"
LEVELS_ABOVE = ["spice/integ2", "spice/quantizer", "spice/gemsig"]


# dout at the k-th clock edge after CAL falls holds the decision of the loop's cycle k - 1, and
# cal_done rises one edge after CAL falls, so the averaging window starts at the model's cycle
# SETTLE_CYCLES + 1
MODEL_WINDOW_START = SETTLE_CYCLES + 1
MODEL_CYCLES = MODEL_WINDOW_START + WINDOW_CYCLES


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        sys.exit("modulator: %s is not set; run this bench through signoff" % name)
    return value


def vector(prefix, count):
    return " ".join("%s%d" % (prefix, index) for index in range(count))


def levels_spice(integ1):
    if integ1 == "extracted":
        return list(LEVELS_ABOVE)
    return [INTEG1_WIRED] + LEVELS_ABOVE


INTEG1_START = re.compile(r"\.subckt\s+integ1\s", re.IGNORECASE)
SUBCKT_END = re.compile(r"\.ends\b", re.IGNORECASE)


def netlist_has_integ1(path):
    with open(path) as handle:
        return any(INTEG1_START.match(line) for line in handle)


def without_integ1(source, target):
    """Copy of a netlist without its integ1 subcircuit, for block runs that probe integ1's devices by
    their schematic names, which the extracted netlist renumbers."""
    kept, inside, removed = [], False, 0
    with open(source) as handle:
        for line in handle:
            if not inside and INTEG1_START.match(line):
                inside, removed = True, removed + 1
            elif inside and SUBCKT_END.match(line):
                inside = False
            elif not inside:
                kept.append(line)
    if inside:
        raise cv.MeasureError("the integ1 subcircuit in %s has no .ends" % source)
    if removed != 1:
        raise cv.MeasureError("%s holds %d integ1 subcircuits, not one" % (source, removed))
    with open(target, "w") as handle:
        handle.writelines(kept)
    return target


def deck(header, netlist, root, vdd, vin_fs, stop, profile=False, integ1="wired"):
    vin = vin_fs * FULL_SCALE
    levels = "\n".join(".include %s/%s.spice" % (root, name) for name in levels_spice(integ1))
    trim = vector("trim", 75)
    cmp = vector("cmp", 15)
    dout = vector("dout", 4)
    return f"""* gemsig modulator from power-up
.include {header}
.include {netlist}
{levels}

* supply and references
vsupply vdd_source 0 pwl(0 0 {RAMP} {vdd})
rsupply vdd_source vpwr 0.5
{cv.reference_sources(RAMP)}

* input, clock and reset
vinp inp_source 0 pwl(0 0 {RAMP} {VCM + vin / 2})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 0 {RAMP} {VCM - vin / 2})
rinn inn_source inn 50
vclock clock_source 0 pulse(0 {vdd} {RAMP + 5e-9} 0.5n 0.5n {PERIOD / 2 - 0.5e-9} {PERIOD})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {RELEASE} 0 {RELEASE + 0.5e-9} {vdd})

* calibration logic
abridge_in [clk reset_source {cmp}] [d_clk d_rst_n {vector("d_cmp", 15)}] to_digital
* one threshold, so a clock edge never passes through an unknown state that the logic would take as a second edge
.model to_digital adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd})
actrl [d_clk d_rst_n {vector("d_cmp", 15)}] [{vector("d_trim", 75)} d_cal d_cal_done {vector("d_dout", 4)}] controller
.model controller d_cosim simulation="ivlng" sim_args=["gemsig_ctrl.vvp"]
abridge_out [{vector("d_trim", 75)} d_cal d_cal_done {vector("d_dout", 4)}] [{trim} cal cal_done {dout}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

xdut vpwr 0 inp inn refp refn cm ibias_node clk cal {trim} {cmp} gemsig

* xspice devices drop trtol to 1 unless told otherwise, which doubles the run; the step
* between edges is left to the truncation error up to {MAX_STEP * 1e9:g} ns
* a picosiemens from every node to ground moves no sampled node by a microvolt in a
* cycle and halves the newton iterations of the switched nodes
.option klu xtrtol=7 rshunt=1e12
.tran 2n {stop:g} 0 {MAX_STEP:g} uic
.control
set num_threads=1
save v(clk) v(cal) v(cal_done) {" ".join("v(%s)" % name for name in dout.split())} i(vsupply)
{finish(vdd) if not profile else "run"}
{"rusage all" if profile else ""}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata modulator.txt v(clk) v(cal) v(cal_done) {" ".join("v(%s)" % name for name in dout.split())} i(vsupply)
quit
.endc
.end
"""


def longest_stop():
    return RELEASE + (CAL_CYCLE_LIMIT + 1 + SETTLE_CYCLES + WINDOW_CYCLES + 2) * PERIOD


def finish(vdd):
    # pause when cal_done rises, then run exactly the cycles that measure() reads, so that a
    # calibration of any length up to the limit is recorded without spare cycles; resume after a
    # run that was never paused would start the whole analysis again, hence the guard
    tail = (SETTLE_CYCLES + WINDOW_CYCLES + 2) * PERIOD
    return f"""stop when v(cal_done) > {0.75 * vdd:g} when time > {RELEASE:g}
run
let paused = time[length(time) - 1]
if paused < {longest_stop() - PERIOD:g}
  let finish = paused + {tail:g}
  delete all
  stop when time > finish
  resume
end"""


def run_statistics(text):
    """Time points, rejected points, Newton iterations and analysis time from ngspice's rusage all."""
    keys = {"Accepted timepoints": "points", "Rejected timepoints": "rejected",
            "Transient iterations": "iterations", "Transient analysis time": "analysis_s"}
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in keys:
            try:
                found[keys[name.strip()]] = float(value)
            except ValueError:
                raise cv.MeasureError("unreadable rusage line: %s" % line.strip())
    missing = [name for name in keys if keys[name] not in found]
    if missing:
        raise cv.MeasureError("rusage gave no %s" % ", ".join(missing))
    return found


def measure(table, vdd, vin_fs):
    time = table["time"]
    clock_edges = cv.crossings(time, table["v(clk)"], vdd / 2, rising=True)

    cal_falls = cv.crossings(time, table["v(cal)"], vdd / 2, rising=False)
    cal_falls = cal_falls[cal_falls > RELEASE]
    if cal_falls.size == 0:
        raise cv.MeasureError("CAL never fell after reset release, so calibration did not complete")
    cal_cycles = cv.cycles_between(clock_edges, RELEASE, cal_falls[0])

    done = cv.crossings(time, table["v(cal_done)"], vdd / 2, rising=True)
    done = done[done > RELEASE]
    if done.size == 0:
        raise cv.MeasureError("cal_done never rose")
    after = clock_edges[clock_edges > done[0]]
    window = after[SETTLE_CYCLES:SETTLE_CYCLES + WINDOW_CYCLES]
    if window.size < WINDOW_CYCLES:
        raise cv.MeasureError("the record holds %d of %d averaging cycles" % (window.size, WINDOW_CYCLES))

    bits = [table["v(dout%d)" % bit] for bit in range(4)]
    codes = cv.codes_at(time, bits, window + PERIOD / 2, vdd)
    power = cv.average_power_mw(time, table["i(vsupply)"], vdd, window[0], window[-1] + PERIOD)
    return {
        "track_error_pct": cv.tracking_error_pct(codes, vin_fs),
        "cal_cycles": cal_cycles,
        "power_mw": power,
        "mean_code": float(codes.mean()),
        "mean_output_fs": float(cv.output_fs(codes, LEVELS).mean()),
    }


def model_parameters(measured, temp):
    """Model parameters of the trimmed circuit without mismatch, from this corner's block runs."""
    params = loop.nominal()
    params.update({name: value for name, value in measured.items() if name != "cpu_s"})
    # every trip point on its threshold, the trimmed condition without mismatch
    params["trim_codes"] = [16] * 15
    params["offsets_v"] = [-0.5 * params["trim_step_v"]] * 15
    # the transient run has no device noise, so neither has the model here
    params["ktc_on"] = 0
    params["ota1_noise_vrms"] = 0.0
    params["temperature_k"] = temp + 273.15
    return params


def model_mean_fs(params, vin_fs, folder):
    result = loop.simulate(params, {"dc_fs": vin_fs}, MODEL_CYCLES, 1, folder)
    codes = result["codes"][MODEL_WINDOW_START:MODEL_WINDOW_START + WINDOW_CYCLES]
    if codes.size != WINDOW_CYCLES:
        raise cv.MeasureError("the model gave %d of %d averaging cycles" % (codes.size, WINDOW_CYCLES))
    return float(cv.output_fs(codes, LEVELS).mean())


def main():
    parser = argparse.ArgumentParser(prog="modulator")
    parser.add_argument("--integ1", choices=["wired", "extracted"], default="wired",
                        help="integ1 on its leaves with wire loads, or extracted from signoff's netlist")
    options = parser.parse_args()

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    vin_fs = float(environment("SIGNOFF_VIN_FS"))
    root = os.getcwd()

    for name in levels_spice(options.integ1):
        if not os.path.isfile(os.path.join(root, name + ".spice")):
            sys.exit("modulator: %s.spice is missing; run make netlists" % name)
    has_integ1 = netlist_has_integ1(netlist)
    if options.integ1 == "extracted" and not has_integ1:
        sys.exit("modulator: signoff's netlist holds no integ1; the extracted run needs integ1 in the bench's cells")
    if options.integ1 == "wired" and has_integ1:
        sys.exit("modulator: signoff's netlist already holds integ1, which would clash with %s" % INTEG1_WIRED)

    vvp = os.path.join(root, "build", "cosim", "gemsig_ctrl.vvp")
    if not os.path.isfile(vvp):
        sys.exit("modulator: %s is missing; run make cosim" % vvp)
    link = os.path.join(folder, "gemsig_ctrl.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)

    # a profile run stops after a number of clock cycles from power-up and reports its cost only
    cycles = os.environ.get("SIGNOFF_CYCLES")
    profile = bool(cycles)
    stop = RAMP + int(float(cycles)) * PERIOD if profile else longest_stop()
    path = os.path.join(folder, "modulator.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, root, vdd, vin_fs, stop, profile, options.integ1))

    stdout, log, cpu = cv.run_ngspice(folder, "modulator.sp", "modulator")

    try:
        cv.check_cosim_log(log)
    except cv.MeasureError as error:
        sys.exit("modulator: %s" % error)

    if profile:
        try:
            statistics = run_statistics(stdout)
        except cv.MeasureError as error:
            sys.exit("modulator: %s" % error)
        count = int(float(cycles))
        print("profile_cycles = %d" % count)
        print("cpu_s = %.1f" % cpu)
        print("cpu_per_cycle_s = %.2f" % (cpu / count))
        print("points_per_cycle = %.1f" % (statistics["points"] / count))
        print("rejected_per_cycle = %.1f" % (statistics["rejected"] / count))
        print("iterations_per_point = %.2f" % (statistics["iterations"] / (statistics["points"] + statistics["rejected"])))
        return

    names = ["time", "v(clk)", "v(cal)", "v(cal_done)"] + ["v(dout%d)" % bit for bit in range(4)] + ["i(vsupply)"]
    try:
        table = cv.read_table(os.path.join(folder, "modulator.txt"), names)
        figures = measure(table, vdd, vin_fs)
    except cv.MeasureError as error:
        sys.exit("modulator: %s" % error)

    # the model at the same input, with the integrators, adder, ladder and dac units of this corner
    temp = float(environment("SIGNOFF_TEMP"))
    # the model's block runs take integ1 on its leaves with wire loads, also when the transient
    # above ran the extracted integ1
    try:
        block_netlist = netlist
        if options.integ1 == "extracted":
            block_netlist = without_integ1(netlist, os.path.join(folder, "cells_without_integ1.spice"))
        measured = blocks.measure(header, block_netlist, root, os.path.join(folder, "blocks"), vdd,
                                  ["integrators", "adder", "ladder", "dac"])
        model_fs = model_mean_fs(model_parameters(measured, temp), vin_fs, os.path.join(folder, "model"))
    except (cv.MeasureError, loop.ModelError) as error:
        sys.exit("modulator: %s" % error)
    figures["transient_cpu_s"] = cpu
    figures["model_mean_fs"] = model_fs
    figures["model_gap_pct"] = 100.0 * abs(model_fs - figures["mean_output_fs"])
    figures["model_block_cpu_s"] = measured["cpu_s"]

    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
