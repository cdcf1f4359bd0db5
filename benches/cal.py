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
START = 300e-9
VCM = 0.9
VREFP = 1.4
VREFN = 0.4
COMPARATORS = 15

# the adder's gain moves with its parasitic capacitance, and with the preamplifiers' bias
# while that starts, so the bench steps u by GAIN_STEP in the cycle after the search, holds
# the adder output that results, and scales the probe's input by their ratio; every
# offset is read at the adder output itself
GAIN_STEP = 0.4
HOLD_WINDOW = (35e-9, 45e-9)

# bench sources of u, x1 and x2
INPUT_RESISTANCE = 50
INTEGRATOR_RESISTANCE = 500

# probe: 3-bit bisection at each comparator's own threshold after the trim, levels at
# odd half steps of 6 mV, so its reach is 21 mV and a trip point is known within 3 mV
PROBE_BITS = 3
PROBE_STEP = 6e-3
SETTLE_CYCLES = 2
SYNC_CYCLES = 2
SEARCH_CYCLES = 20
CAL_CYCLE_LIMIT = 64
TAIL_CYCLES = 1

# trim step at the adder output, 4 C_u V_t / C_node; the untrimmed offsets are taken back
# from the trimmed ones through it, because trim code c moves a trip point by (c - 15.5) steps
TRIM_STEP = 1.965e-3
TRIM_CENTRE = 15.5

# the taps move when the comparators sample them, so the bench centres its probe on a filtered copy
THRESHOLD_FILTER = 100e-9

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
    """Cycle plan of the probe, which times itself from the first clock edge after START."""
    release = SETTLE_CYCLES
    cal_fall = release + SYNC_CYCLES + SEARCH_CYCLES
    trimmed = cal_fall + 1 + SETTLE_CYCLES
    sweep = COMPARATORS * PROBE_BITS
    stop = trimmed + sweep + TAIL_CYCLES
    return {
        "release": edge(release),
        "gain": cal_fall + 1,
        "trimmed": (edge(trimmed), edge(trimmed + sweep)),
        "stop": edge(stop),
    }


def names(prefix, count):
    return ["%s%d" % (prefix, index) for index in range(count)]


def deck(header, netlist, root, vdd, plan):
    trim = names("trim", 5 * COMPARATORS)
    q = names("q", COMPARATORS)
    qb = names("qb", COMPARATORS)
    index = names("probe_index", 4)
    code = names("probe_code", PROBE_BITS)
    probe = ["probe_active", "probe_release"] + index + code
    digital_in = ["d_clk", "d_start"] + names("d_cmp", COMPARATORS)
    digital_out = names("d_trim", 5 * COMPARATORS) + ["d_cal", "d_cal_done"] + names("d_dout", 4)
    digital_out += ["d_" + name for name in probe]
    taps = ["v(xq.tap%d)" % k for k in range(COMPARATORS)]
    waves = ["v(clk)", "v(lat)", "v(cal)", "v(yp)", "v(yn)"]
    waves += ["v(%s)" % n for n in probe[:2] + index + q] + taps
    phases = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "pa", "pab"]
    finals = "\n".join("let final_%s = v(%s)[last]" % (n, n) for n in trim)

    # bridge levels enter linearly, so a switching bit moves the input smoothly
    level = lambda bits: " + ".join("%d * v(%s)" % (1 << n, name) for n, name in enumerate(bits))
    bit = lambda name, one: "v(%s) / %g" % (name, vdd) if one else "(1 - v(%s) / %g)" % (name, vdd)
    chosen = " + ".join("%s * v(threshold%d)" % (" * ".join(bit(name, (k >> n) & 1) for n, name in enumerate(index)), k)
                        for k in range(COMPARATORS))
    middle = (1 << (PROBE_BITS - 1)) - 0.5
    offered = "v(probe_active) / {vdd} * (v(centre) + {step} * (({code}) / {vdd} - {middle}))".format(
        vdd=vdd, step=PROBE_STEP, code=level(code), middle=middle)
    filters = "\n".join(
        "bthreshold{k} threshold{k}_raw 0 v = v(xq.tap{k}) - v(xq.tap{j})\n"
        "rthreshold{k} threshold{k}_raw threshold{k} 10k\n"
        "cthreshold{k} threshold{k} 0 {c:g}".format(k=k, j=COMPARATORS - 1 - k, c=THRESHOLD_FILTER / 10e3)
        for k in range(COMPARATORS))
    gain = plan["gain"]
    hold = [edge(gain) + t for t in HOLD_WINDOW]
    integrators = "\n".join("r%s cm %s %d" % (node, node, INTEGRATOR_RESISTANCE) for node in ["x1p", "x1n", "x2p", "x2n"])

    return f"""* gemsig quantizer calibration and comparator offsets through the adder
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
ibias 0 ibias_node dc 10u
ribias ibias_node 0 10meg
xbias ibias_node vbn vbp vbnc vbpc vpwr 0 bias

* clock and phases
vclock clock_source 0 pulse(0 {vdd} {FIRST_EDGE - 0.5e-9} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})
rclock clock_source clk 50
xclkgen clk cal {" ".join(phases)} lat calo calob vpwr 0 clkgen

* probe levels around each threshold, offered at the modulator input
{filters}
bcentre centre 0 v = {chosen}
vgainstep gainstep 0 pwl(0 0 {edge(gain):.6g} 0 {edge(gain) + 1e-9:.6g} {GAIN_STEP} {edge(gain + 1):.6g} {GAIN_STEP} {edge(gain + 1) + 1e-9:.6g} 0)
bydiff ydiff 0 v = v(yp) - v(yn)
vhold hold 0 pwl(0 0 {hold[0]:.6g} 0 {hold[0] + 1e-9:.6g} 1 {hold[1]:.6g} 1 {hold[1] + 1e-9:.6g} 0)
shold ydiff held hold 0 sampler
.model sampler sw(vt=0.5 vh=0.2 ron=100 roff=1e16)
cheld held 0 1p
binp inp_source 0 v = {VCM} + 0.5 * (v(gainstep) + ({offered}) * {GAIN_STEP} / max(v(held), 1e-3))
rinp inp_source inp {INPUT_RESISTANCE}
binn inn_source 0 v = {VCM} - 0.5 * (v(gainstep) + ({offered}) * {GAIN_STEP} / max(v(held), 1e-3))
rinn inn_source inn {INPUT_RESISTANCE}

* integrator outputs held at the common mode
{integrators}

xadder inp inn x1p x1n x2p x2n yp yn cm calo calob pa pab p2 p2b p2d p2db vpwr 0 adder
xq vpwr 0 yp yn refp refn cm calo calob p1 p2 lat vbn {" ".join(trim)} {" ".join(q)} {" ".join(qb)} quantizer
{chr(10).join("c%s %s 0 20f" % (name, name) for name in q + qb)}

* calibration logic and probe
vstart start_source 0 pwl(0 0 {START} 0 {START + 1e-9} {vdd})
abridge_in [clk start_source {" ".join(q)}] [{" ".join(digital_in)}] to_digital
.model to_digital adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd})
actrl [{" ".join(digital_in)}] [{" ".join(digital_out)}] controller
.model controller d_cosim simulation="ivlng" sim_args=["cal_bench.vvp"]
abridge_out [{" ".join(names("d_trim", 5 * COMPARATORS))} d_cal {" ".join("d_" + n for n in probe)}] [{" ".join(trim)} cal {" ".join(probe)}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* a picosiemens from every node to ground leaves a floating threshold node 0.2 uV
* lower after a cycle and halves the newton iterations of the switched nodes
.option klu rshunt=1e12
.tran 5n {plan["stop"]:.6g} 0 10n uic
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
print {" ".join("final_" + n for n in trim)} > trim.txt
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


def read_finals(path):
    """Scalars that ngspice's print wrote as 'name = value' lines."""
    values = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if not line.strip():
                    continue
                name, equals, value = line.partition("=")
                try:
                    values[name.strip().lower()] = float(value)
                except ValueError:
                    raise cv.MeasureError("%s line %d is not 'name = value': %s" % (path, number, line.strip()[:60]))
    except OSError as error:
        raise cv.MeasureError("cannot read %s: %s" % (path, error))
    return values


def read_codes(path, vdd):
    finals = read_finals(path)
    missing = [n for n in range(5 * COMPARATORS) if "final_trim%d" % n not in finals]
    if missing:
        raise cv.MeasureError("%s has no final level of trim%d" % (path, missing[0]))
    bits = [finals["final_trim%d" % n] for n in range(5 * COMPARATORS)]
    if any(0.2 * vdd < level < 0.8 * vdd for level in bits):
        raise cv.MeasureError("a trim line ends mid-rail")
    codes = []
    for k in range(COMPARATORS):
        codes.append(sum(int(bits[5 * k + bit] > vdd / 2) << bit for bit in range(5)))
    return codes


def probe_offsets(table, vdd, window):
    """Trip point less threshold of every comparator, from the probe cycles in window."""
    time = table["time"]
    start, stop = window
    instants = offsets.firing_instants(time, table["v(lat)"], vdd, start, stop)
    probing = offsets.decisions(time, table["v(probe_active)"], instants, vdd, "probe_active")
    if np.any(offsets.decisions(time, table["v(cal)"], instants[probing], vdd, "CAL")):
        raise cv.MeasureError("CAL was high while the probe ran")
    selected = np.zeros(instants.size, dtype=int)
    for bit in range(4):
        selected += offsets.decisions(time, table["v(probe_index%d)" % bit], instants, vdd, "probe_index").astype(int) << bit
    differential = table["v(yp)"] - table["v(yn)"]

    result, thresholds, missed = [], [], []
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
            result.append(trip.trip_point(offsets.sample(time, differential, before), decided) - threshold)
        except trip.TripError as error:
            result.append(float("nan"))
            missed.append("comparator %d: %s" % (k, error))
    return np.array(result), np.array(thresholds), missed


def measure(folder, vdd, plan):
    columns = ["time", "v(clk)", "v(lat)", "v(cal)", "v(yp)", "v(yn)"]
    columns += ["v(probe_active)", "v(probe_release)"]
    columns += ["v(probe_index%d)" % n for n in range(4)]
    columns += ["v(q%d)" % k for k in range(COMPARATORS)]
    columns += ["v(xq.tap%d)" % k for k in range(COMPARATORS)]
    table = cv.read_table(os.path.join(folder, "cal.txt"), columns)
    time = table["time"]
    if time[-1] < plan["stop"] * 0.999:
        raise cv.MeasureError("the run stopped at %.4g s of %.4g s" % (time[-1], plan["stop"]))

    clock_edges = cv.crossings(time, table["v(clk)"], vdd / 2, rising=True)
    releases = cv.crossings(time, table["v(probe_release)"], vdd / 2, rising=True)
    if releases.size == 0:
        raise cv.MeasureError("the probe never released the calibration logic")
    release = releases[0]
    falls = cv.crossings(time, table["v(cal)"], vdd / 2, rising=False)
    falls = falls[falls > release]
    if falls.size == 0:
        raise cv.MeasureError("CAL never fell after reset release")
    cal_cycles = cv.cycles_between(clock_edges, release, falls[0])
    if cal_cycles > CAL_CYCLE_LIMIT:
        raise cv.MeasureError("calibration took %d cycles" % cal_cycles)

    trimmed, thresholds, missed = probe_offsets(table, vdd, (falls[0], plan["stop"]))
    codes = read_codes(os.path.join(folder, "trim.txt"), vdd)
    details = {
        "code": codes,
        "threshold_mv": 1e3 * thresholds,
        "trimmed_mv": 1e3 * trimmed,
        "untrimmed_mv": untrimmed_mv(1e3 * trimmed, codes),
        "cal_cycles": cal_cycles,
    }
    # keep what was measured before failing, for the record
    if missed:
        write_details(os.path.join(folder, "offsets.txt"), details, missed)
        raise cv.MeasureError("%d trip points out of the probe's reach; %s" % (len(missed), missed[0]))

    details["gain"] = offsets.adder_gain(details["threshold_mv"])
    offset = offsets.worst_magnitude(details["trimmed_mv"])
    offset_untrimmed = offsets.worst_magnitude(details["untrimmed_mv"])
    figures = {
        "offset_mv": offset,
        "offset_untrimmed_mv": offset_untrimmed,
        "offset_input_mv": offset / details["gain"],
        "offset_untrimmed_input_mv": offset_untrimmed / details["gain"],
    }
    return figures, details


def untrimmed_mv(trimmed_mv, codes):
    """Offsets before the trim, from the trimmed ones and the codes that the search chose."""
    codes = np.asarray(codes, dtype=float)
    if codes.shape != np.shape(trimmed_mv) or np.any((codes < 0) | (codes > 31)):
        raise cv.MeasureError("trim codes do not match the comparators")
    return np.asarray(trimmed_mv, dtype=float) - 1e3 * TRIM_STEP * (codes - TRIM_CENTRE)


def write_details(path, details, missed=()):
    with open(path, "w") as handle:
        handle.write("comparator code threshold_mv untrimmed_mv trimmed_mv\n")
        codes = details["code"]
        for k in range(COMPARATORS):
            handle.write("%d %d %.3f %.3f %.3f\n" % (k, codes[k], details["threshold_mv"][k],
                                                   details["untrimmed_mv"][k], details["trimmed_mv"][k]))
        handle.write("cal_cycles %d\n" % details["cal_cycles"])
        if "gain" in details:
            handle.write("gain %.4f\n" % details["gain"])
        for line in missed:
            handle.write(line + "\n")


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
