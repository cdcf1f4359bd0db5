import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conversion as cv
import offsets
import trip

PERIOD = 100e-9
SUPPLY_RAMP = 200e-9
FIRST_EDGE = 250e-9
VCM = 0.9
VREFP = 1.4
VREFN = 0.4
COMPARATORS = 15

# adder output seen by the quantizer, per side
ADDER_RESISTANCE = 2e3
ADDER_CAP_SIDE_UM = 31

# the probe centres its bisection on each tap pair, low-pass filtered in the
# bench because the taps jump when the comparators reset and fire
THRESHOLD_FILTER = 100e-9
PROBE_STEP = 2e-3
PROBE_BITS = 5
PROBE_SETTLE_CYCLES = 3

SETTLE_CYCLES = 3
UNTRIMMED_SPAN = 48e-3
UNTRIMMED_STEP = 6e-3
SEARCH_CYCLES = 22
CAL_CYCLE_LIMIT = 64
TAIL_CYCLES = 1

SOURCES = ["rtl/gemsig_ctrl.sv", "rtl/gemsig_ctrl_cosim.sv", "benches/cal_probe.sv"]
VVP = "build/cosim/cal_bench.vvp"


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit("cal: %s is not set; run this bench through signoff" % name)
    return value


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def schedule():
    """Cycle plan and the untrimmed ramp as (time, volts) corners.

    The untrimmed ramp runs while reset holds CAL high, so every comparator
    trips near zero at its reset code. The trimmed trip points come from the
    probe after CAL falls, one comparator per PROBE_BITS cycles.
    """
    untrimmed_cycles = int(round(2 * UNTRIMMED_SPAN / UNTRIMMED_STEP)) + 1
    untrimmed_start = SETTLE_CYCLES
    untrimmed_stop = untrimmed_start + untrimmed_cycles
    release_cycle = untrimmed_stop + 1
    probe_start = release_cycle + SEARCH_CYCLES + 1 + PROBE_SETTLE_CYCLES
    stop_cycle = probe_start + COMPARATORS * PROBE_BITS + TAIL_CYCLES

    points = [(0.0, 0.0), (edge(untrimmed_start - 1) + 0.6 * PERIOD, 0.0)]
    points.append((edge(untrimmed_start), -UNTRIMMED_SPAN))
    points.append((edge(untrimmed_stop - 1) + 0.6 * PERIOD, UNTRIMMED_SPAN))
    points.append((edge(untrimmed_stop) + 0.25 * PERIOD, 0.0))

    return {
        "untrimmed": (edge(untrimmed_start), edge(untrimmed_stop)),
        "release": edge(release_cycle) + 0.3 * PERIOD,
        "probe": (edge(release_cycle + SEARCH_CYCLES), edge(stop_cycle)),
        "stop": edge(stop_cycle),
        "points": points,
    }


def names(prefix, count):
    return ["%s%d" % (prefix, index) for index in range(count)]


def deck(header, netlist, root, vdd, plan):
    trim = names("trim", 5 * COMPARATORS)
    q = names("q", COMPARATORS)
    qb = names("qb", COMPARATORS)
    index = names("probe_index", 4)
    code = names("probe_code", PROBE_BITS)
    probe = ["probe_active"] + index + code
    digital_in = ["d_clk", "d_rst_n"] + names("d_cmp", COMPARATORS)
    digital_out = names("d_trim", 5 * COMPARATORS) + ["d_cal", "d_cal_done"] + names("d_dout", 4)
    digital_out += ["d_" + name for name in probe]
    taps = ["v(xq.tap%d)" % k for k in range(COMPARATORS)]
    waves = ["v(clk)", "v(lat)", "v(cal)", "v(inp)", "v(inn)", "v(probe_active)"]
    waves += ["v(%s)" % n for n in index + q] + taps
    side = "sky130_fd_pr__cap_mim_m3_1 W=%d L=%d MF=1 m=1" % (ADDER_CAP_SIDE_UM, ADDER_CAP_SIDE_UM)
    phases = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "pa", "pab"]
    finals = "\n".join("let final_%s = v(%s)[last]" % (n, n) for n in trim)
    ramp = " ".join("%.6g %.6g" % point for point in plan["points"])

    # bridge levels enter linearly, so a switching bit moves the input smoothly
    level = lambda bits: " + ".join("%d * v(%s)" % (1 << n, name) for n, name in enumerate(bits))
    bit = lambda name, one: "v(%s) / %g" % (name, vdd) if one else "(1 - v(%s) / %g)" % (name, vdd)
    chosen = " + ".join("%s * v(threshold%d)" % (" * ".join(bit(name, (k >> n) & 1) for n, name in enumerate(index)), k)
                        for k in range(COMPARATORS))
    offered = "v(probe_active) / {vdd} * (v(centre) + {lsb} * (({code}) / {vdd} - {middle}))".format(
        vdd=vdd, lsb=PROBE_STEP, code=level(code), middle=1 << (PROBE_BITS - 1))
    filters = "\n".join(
        "bthreshold{k} threshold{k}_raw 0 v = v(xq.tap{k}) - v(xq.tap{j})\n"
        "rthreshold{k} threshold{k}_raw threshold{k} 10k\n"
        "cthreshold{k} threshold{k} 0 {c:g}".format(k=k, j=COMPARATORS - 1 - k, c=THRESHOLD_FILTER / 10e3)
        for k in range(COMPARATORS))

    return f"""* gemsig quantizer calibration and comparator offsets
.include {header}
.include {netlist}
.include {root}/spice/quantizer.spice

* supply and references
* ngspice takes a node past about the hundredth of a subcircuit call for a
* parameter when a .param of that name exists, and the header defines vdd,
* so the supply net has another name
vsupply vpwr 0 pwl(0 0 {SUPPLY_RAMP} {vdd})
vrefp refp_source 0 pwl(0 0 {SUPPLY_RAMP} {VREFP})
rrefp refp_source refp 5
crefp refp 0 1n
vrefn refn_source 0 pwl(0 0 {SUPPLY_RAMP} {VREFN})
rrefn refn_source refn 5
crefn refn 0 1n
vcm cm_source 0 pwl(0 0 {SUPPLY_RAMP} {VCM})
rcm cm_source cm 5
ccm cm 0 1n

* clock and phases
vclock clock_source 0 pulse(0 {vdd} {FIRST_EDGE - 0.5e-9} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})
rclock clock_source clk 50
xclkgen clk cal {" ".join(phases)} lat calo calob vpwr 0 clkgen
{chr(10).join("c%s %s 0 100f" % (name, name) for name in phases)}

* differential input through the adder's output impedance: the untrimmed
* ramp, then the probe's levels around each threshold
{filters}
bcentre centre 0 v = {chosen}
vramp ramp 0 pwl({ramp})
binp inp_source 0 v = {VCM} + 0.5 * (v(ramp) + {offered})
rinp inp_source inp {ADDER_RESISTANCE}
xcinp inp 0 {side}
binn inn_source 0 v = {VCM} - 0.5 * (v(ramp) + {offered})
rinn inn_source inn {ADDER_RESISTANCE}
xcinn inn 0 {side}

xq vpwr 0 inp inn refp refn cm calo calob lat {" ".join(trim)} {" ".join(q)} {" ".join(qb)} quantizer
{chr(10).join("c%s %s 0 20f" % (name, name) for name in q + qb)}

* calibration logic and probe
vreset reset_source 0 pwl(0 0 {plan["release"]} 0 {plan["release"] + 1e-9} {vdd})
abridge_in [clk reset_source {" ".join(q)}] [{" ".join(digital_in)}] to_digital
.model to_digital adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd})
actrl [{" ".join(digital_in)}] [{" ".join(digital_out)}] controller
.model controller d_cosim simulation="ivlng" sim_args=["cal_bench.vvp"]
abridge_out [{" ".join(names("d_trim", 5 * COMPARATORS))} d_cal {" ".join("d_" + n for n in probe)}] [{" ".join(trim)} cal {" ".join(probe)}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

.option klu
.tran 5n {plan["stop"]:.6g} uic
.control
set num_threads=1
* any XSPICE device drops trtol to 1, which triples the time points of the
* comparators; the digital side needs no such care here
set xtrtol=7
save {" ".join(waves)} {" ".join("v(%s)" % n for n in trim)}
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cal.txt {" ".join(waves)}
let last = length(time) - 1
{finals}
wrdata trim.txt {" ".join("final_" + n for n in trim)}
rusage time
quit
.endc
.end
"""


def stage_logic(root, folder):
    vvp = os.path.join(root, VVP)
    if not os.path.isfile(vvp):
        sys.exit("cal: %s is missing; run make cosim" % VVP)
    built = os.path.getmtime(vvp)
    for source in SOURCES:
        if os.path.getmtime(os.path.join(root, source)) > built:
            sys.exit("cal: %s is older than %s; run make cosim" % (VVP, source))
    # ngspice lowers the case of sim_args, so the link has a fixed lower-case name
    link = os.path.join(folder, "cal_bench.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)


check_log = cv.check_cosim_log


def read_codes(path, vdd):
    table = cv.read_table(path, ["final_trim%d" % n for n in range(5 * COMPARATORS)])
    bits = [float(table["final_trim%d" % n][-1]) for n in range(5 * COMPARATORS)]
    if any(0.2 * vdd < level < 0.8 * vdd for level in bits):
        raise cv.MeasureError("a trim line ends mid-rail")
    codes = []
    for k in range(COMPARATORS):
        codes.append(sum(int(bits[5 * k + bit] > vdd / 2) << bit for bit in range(5)))
    return codes


def trip_point(values, decided, k):
    try:
        return trip.trip_point(values, decided)
    except trip.TripError as error:
        raise cv.MeasureError("comparator %d: %s" % (k, error))


def measure(folder, vdd, plan):
    columns = ["time", "v(clk)", "v(lat)", "v(cal)", "v(inp)", "v(inn)", "v(probe_active)"]
    columns += ["v(probe_index%d)" % n for n in range(4)]
    columns += ["v(q%d)" % k for k in range(COMPARATORS)]
    columns += ["v(xq.tap%d)" % k for k in range(COMPARATORS)]
    table = cv.read_table(os.path.join(folder, "cal.txt"), columns)
    time = table["time"]
    if time[-1] < plan["stop"] * 0.999:
        raise cv.MeasureError("the run stopped at %.4g s of %.4g s" % (time[-1], plan["stop"]))
    differential = table["v(inp)"] - table["v(inn)"]

    clock_edges = cv.crossings(time, table["v(clk)"], vdd / 2, rising=True)
    falls = cv.crossings(time, table["v(cal)"], vdd / 2, rising=False)
    falls = falls[falls > plan["release"]]
    if falls.size == 0:
        raise cv.MeasureError("CAL never fell after reset release")
    cal_cycles = cv.cycles_between(clock_edges, plan["release"], falls[0])
    if cal_cycles > CAL_CYCLE_LIMIT:
        raise cv.MeasureError("calibration took %d cycles" % cal_cycles)

    # untrimmed: all comparators on one ramp, threshold pairs at VCM
    start, stop = plan["untrimmed"]
    instants = offsets.firing_instants(time, table["v(lat)"], vdd, start, stop)
    if not np.all(offsets.decisions(time, table["v(cal)"], instants, vdd, "CAL")):
        raise cv.MeasureError("CAL was low during the untrimmed ramp")
    values = offsets.sample(time, differential, instants - 1e-9)
    untrimmed = []
    for k in range(COMPARATORS):
        decided = offsets.decisions(time, table["v(q%d)" % k], instants + 0.4 * PERIOD, vdd, "q%d" % k)
        untrimmed.append(trip_point(values, decided, k))
    untrimmed = np.array(untrimmed)

    # trimmed: the cycles that the probe spent on each comparator
    start, stop = plan["probe"]
    instants = offsets.firing_instants(time, table["v(lat)"], vdd, start, stop)
    probing = offsets.decisions(time, table["v(probe_active)"], instants, vdd, "probe_active")
    if np.any(offsets.decisions(time, table["v(cal)"], instants[probing], vdd, "CAL")):
        raise cv.MeasureError("CAL was high while the probe ran")
    selected = np.zeros(instants.size, dtype=int)
    for bit in range(4):
        selected += offsets.decisions(time, table["v(probe_index%d)" % bit], instants, vdd, "probe_index").astype(int) << bit

    trimmed = []
    thresholds = []
    missed = []
    for k in range(COMPARATORS):
        mine = instants[probing & (selected == k)]
        if mine.size != PROBE_BITS:
            raise cv.MeasureError("the probe spent %d cycles on comparator %d, not %d" % (mine.size, k, PROBE_BITS))
        before = mine - 1e-9
        tap_high = offsets.sample(time, table["v(xq.tap%d)" % k], before)
        tap_low = offsets.sample(time, table["v(xq.tap%d)" % (COMPARATORS - 1 - k)], before)
        threshold = float(np.mean(tap_high - tap_low))
        decided = offsets.decisions(time, table["v(q%d)" % k], mine + 0.4 * PERIOD, vdd, "q%d" % k)
        thresholds.append(threshold)
        try:
            trimmed.append(trip_point(offsets.sample(time, differential, before), decided, k) - threshold)
        except cv.MeasureError as error:
            trimmed.append(float("nan"))
            missed.append(str(error))

    # keep what was measured before failing, for the record
    if missed:
        with open(os.path.join(folder, "offsets.txt"), "w") as handle:
            handle.write("comparator threshold_mv trimmed_mv\n")
            for k in range(COMPARATORS):
                handle.write("%d %.3f %.3f\n" % (k, 1e3 * thresholds[k], 1e3 * trimmed[k]))
            handle.write("\n".join(missed) + "\n")
        raise cv.MeasureError("%d comparators out of the probe's reach after trim; %s" % (len(missed), missed[0]))
    trimmed = np.array(trimmed)

    gain = offsets.adder_gain(1e3 * np.array(thresholds))
    codes = read_codes(os.path.join(folder, "trim.txt"), vdd)
    details = {
        "code": codes,
        "threshold_mv": 1e3 * np.array(thresholds),
        "untrimmed_mv": 1e3 * untrimmed,
        "trimmed_mv": 1e3 * trimmed,
        "cal_cycles": cal_cycles,
        "gain": gain,
    }

    offset = offsets.worst_magnitude(details["trimmed_mv"])
    offset_untrimmed = offsets.worst_magnitude(details["untrimmed_mv"])
    figures = {
        "offset_mv": offset,
        "offset_untrimmed_mv": offset_untrimmed,
        "offset_input_mv": offset / gain,
        "offset_untrimmed_input_mv": offset_untrimmed / gain,
    }
    return figures, details


def write_details(path, details):
    with open(path, "w") as handle:
        handle.write("comparator code threshold_mv untrimmed_mv trimmed_mv\n")
        for k in range(COMPARATORS):
            handle.write("%d %d %.3f %.3f %.3f\n" % (k, details["code"][k], details["threshold_mv"][k],
                                                   details["untrimmed_mv"][k], details["trimmed_mv"][k]))
        handle.write("cal_cycles %d\ngain %.4f\n" % (details["cal_cycles"], details["gain"]))


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    root = os.getcwd()

    if not os.path.isfile(os.path.join(root, "spice", "quantizer.spice")):
        sys.exit("cal: spice/quantizer.spice is missing")
    stage_logic(root, folder)

    plan = schedule()
    with open(os.path.join(folder, "cal.sp"), "w") as handle:
        handle.write(deck(header, netlist, root, vdd, plan))

    run = subprocess.run(["ngspice", "-b", "cal.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit("cal: ngspice failed (exit %d), see ngspice.log" % run.returncode)

    try:
        check_log(run.stdout + run.stderr)
        figures, details = measure(folder, vdd, plan)
    except cv.MeasureError as error:
        sys.exit("cal: %s" % error)
    write_details(os.path.join(folder, "offsets.txt"), details)

    for name, value in figures.items():
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    main()
