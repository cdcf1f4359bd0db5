import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import blocks
import conversion as cv
import loop
import offsets
import trip
from modulator import run_statistics

PERIOD = 100e-9
SUPPLY_RAMP = 200e-9
FIRST_EDGE = 250e-9
START = 300e-9
VCM = cv.VCM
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

# probe: 3-bit bisection at each comparator's own threshold after the trim, levels at the
# threshold, then 4 mV and then 2 or 6 mV off it, so its bins are 2 mV wide and both offset
# limits (4 and 2 mV) are bin edges; a trip point beyond 6 mV is out of reach and gives no figure
PROBE_BITS = 3
PROBE_STEP = 2e-3

# the adder's gain for the outer thresholds differs from the step's by 3 to 5% at ss
# (doc/failures/probe_levels_ss.md), so a servo corrects each level in p1, before the latch
# fires, by the error that the adder output shows against it; its window closes 1.5 ns ahead of
# the clock's fall, clear of the phase edges, and the correction is held from there to the decision
SERVO_WINDOW = (6e-9, 48.5e-9)
SERVO_TAU = 1e-9
SERVO_EDGE = 1e-9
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

# clock phases
# clkgen is not under test here, so bench sources make the phases. The table holds clkgen's own
# edges at the phase nodes of this bench with clkgen in place (commit 7b61c9d, seed 1, whole runs at
# tt and ss, the first 10 cycles at ff): the delay of each edge after the 50% crossing of the clock
# edge that leads it, and its 10-90% time, in ns.
PHASES = ["p1", "p2", "p2b", "p2d", "p2db", "pa", "pab", "lat"]
RISES_AFTER = {"p1": "rise", "p2": "fall", "p2b": "rise", "p2d": "fall", "p2db": "rise",
               "pa": "rise", "pab": "fall", "lat": "fall"}
CLKGEN_EDGES = {
    "tt": {"vdd": 1.8, "temp": 27, "edges": {
        # rise delay, rise time, fall delay, fall time
        "p1": (3.758, 0.357, 0.239, 0.310),
        "p2": (3.965, 0.328, 0.401, 0.332),
        "p2b": (0.439, 0.164, 4.005, 0.199),
        "p2d": (5.056, 0.224, 1.512, 0.270),
        "p2db": (1.550, 0.351, 5.166, 0.170),
        "pa": (1.594, 0.374, 3.957, 0.259),
        "pab": (4.046, 0.207, 1.745, 0.289),
        "lat": (1.583, 0.471, 5.101, 0.171)}},
    "ss": {"vdd": 1.71, "temp": -40, "edges": {
        "p1": (4.498, 0.414, 0.519, 0.285),
        "p2": (4.858, 0.402, 0.495, 0.180),
        "p2b": (0.543, 0.158, 4.883, 0.250),
        "p2d": (6.185, 0.234, 1.757, 0.380),
        "p2db": (1.890, 0.406, 6.299, 0.159),
        "pa": (1.931, 0.392, 4.835, 0.269),
        "pab": (4.936, 0.289, 2.072, 0.246),
        "lat": (2.148, 0.317, 6.118, 0.184)}},
    "ff": {"vdd": 1.89, "temp": 85, "edges": {
        "p1": (3.301, 0.241, 0.226, 0.273),
        "p2": (3.454, 0.322, 0.345, 0.362),
        "p2b": (0.268, 0.321, 3.436, 0.249),
        "p2d": (4.414, 0.180, 1.336, 0.221),
        "p2db": (1.356, 0.286, 4.518, 0.156),
        "pa": (1.395, 0.304, 3.401, 0.282),
        "pab": (3.474, 0.236, 1.519, 0.234),
        "lat": (1.415, 0.302, 4.455, 0.168)}},
}

# each phase source drives through about the on-resistance of clkgen's output inverters (140 ohm
# nfet, 300 ohm pfet at tt) into clkgen's estimated wire load and the real switches
PHASE_RESISTANCE = 200
PHASE_WIRE = 40e-15
PHASE_WRAP = 25e-9
TANH_10_90 = 2 * np.arctanh(0.8)

# ngspice resolves every edge with two or three time points, in clkgen as here, so one record
# times an edge only within about 0.1 ns, and clkgen's own delays differ by up to 90 ps between
# seeds at tt. Without breakpoints ngspice steps across the quiet edges of lat (the latch reset)
# in 0.4 to 0.6 ns, which sets the transition tolerance.
PHASE_DELAY_TOLERANCE = 100e-12
PHASE_TRANSITION_TOLERANCE = 0.5e-9

# CAL reaches the adder and the ladder through two inverters sized as clkgen's output buffer
CAL_BUFFER_WIDTH = 3.36

SOURCES = ["rtl/gemsig_ctrl.sv", "rtl/gemsig_ctrl_cosim.sv", "benches/cal_probe.sv"]
VVP = "build/cosim/cal_bench.vvp"


# model spectrum at -6 dBFS
MODEL_LEVEL_DBFS = -6.0
MODEL_POINTS = 65536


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


def edge_timing(time, reference, wave, vdd, start, stop):
    """Mean delay and 10-90% time of the rising and falling edges of wave from start to stop.

    Each edge is timed from the last 50% crossing of reference before its own, and every edge of
    one direction must follow reference edges of one direction."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    half = vdd / 2
    leads = [(t, "rise") for t in cv.crossings(time, reference, half, rising=True)]
    leads += [(t, "fall") for t in cv.crossings(time, reference, half, rising=False)]
    leads.sort()
    lead_times = np.array([t for t, _ in leads])

    result = {}
    for direction, rising in (("rise", True), ("fall", False)):
        middles = cv.crossings(time, wave, half, rising=rising)
        middles = middles[(middles >= start) & (middles < stop)]
        if middles.size == 0:
            continue
        low = cv.crossings(time, wave, 0.1 * vdd, rising=rising)
        high = cv.crossings(time, wave, 0.9 * vdd, rising=rising)
        first, last = (low, high) if rising else (high, low)
        delays, transitions, after = [], [], set()
        for middle in middles:
            index = np.searchsorted(lead_times, middle) - 1
            before = first[first <= middle]
            beyond = last[last >= middle]
            if index < 0 or before.size == 0 or beyond.size == 0:
                raise cv.MeasureError("the %s at %.5g s has no leading edge or no full swing" % (direction, middle))
            after.add(leads[index][1])
            delays.append(middle - lead_times[index])
            transitions.append(beyond[0] - before[-1])
        if len(after) != 1:
            raise cv.MeasureError("the %s edges follow both edges of the reference" % direction)
        result[direction] = {"after": after.pop(), "delay": float(np.mean(delays)),
                             "spread": float(np.ptp(delays)), "transition": float(np.mean(transitions)),
                             "count": len(delays)}
    if not result:
        raise cv.MeasureError("no edge between %.4g and %.4g s" % (start, stop))
    return result


# a pwl or pulse source puts a breakpoint at both ends of every edge, 32 a cycle, and ngspice
# restarts from a tiny step at each; that nearly doubled the time points, so the phases are
# smooth behavioural sources without breakpoints
def phase_expression(phase, edges, vdd):
    """Behavioural source expression of one phase.

    Each edge is a tanh step of the given 10-90% time centred on its 50% time, and the wave repeats
    every clock period from the first clock edge on. Before that the clock is low, so the phases
    that are high in its low half follow the supply ramp. The cycle wraps 25 ns ahead of a rising
    clock edge, where no phase moves."""
    rise_delay, rise_time, fall_delay, fall_time = edges
    rise_after_fall = RISES_AFTER[phase] == "fall"
    rise = rise_delay + (PERIOD / 2 if rise_after_fall else 0.0)
    fall = fall_delay + (0.0 if rise_after_fall else PERIOD / 2)
    origin = FIRST_EDGE - PHASE_WRAP
    cycle = "(time - %.10g - %g * floor((time - %.10g) / %g) - %g)" % (origin, PERIOD, origin, PERIOD, PHASE_WRAP)
    step = lambda at, transition: "0.5 * (1 + tanh((%s - %.6g) / %.6g))" % (cycle, at, transition / TANH_10_90)
    if rise < fall:
        periodic = "%s - %s" % (step(rise, rise_time), step(fall, fall_time))
    else:
        periodic = "1 - %s + %s" % (step(fall, fall_time), step(rise, rise_time))
    start = "min(time / %g, 1)" % SUPPLY_RAMP if rise_after_fall else "0"
    return "%g * (time < %.10g ? %s : %s)" % (vdd, origin, start, periodic)


def window_expression(window, transition):
    """1 from window[0] to window[1] after every rising clock edge from the first, 0 elsewhere,
    with tanh edges of the given 10-90% time and no breakpoints."""
    cycle = "(time - %.10g - %g * floor((time - %.10g) / %g))" % (FIRST_EDGE, PERIOD, FIRST_EDGE, PERIOD)
    step = lambda at: "0.5 * (1 + tanh((%s - %.6g) / %.6g))" % (cycle, at, transition / TANH_10_90)
    return "(time < %.10g ? 0 : %s - %s)" % (FIRST_EDGE, step(window[0]), step(window[1]))


def phase_deck(sources, vdd):
    lines = []
    for phase in PHASES:
        lines.append("b%s %s_source 0 v = %s" % (phase, phase, phase_expression(phase, sources[phase], vdd)))
        lines.append("r%s %s_source %s %g" % (phase, phase, phase, PHASE_RESISTANCE))
        lines.append("c%s %s 0 %g" % (phase, phase, PHASE_WIRE))
    return "\n".join(lines)


def inverter(name, output, input, width):
    """One inverter of kit devices, the pfet twice the nfet's width, with their junction areas."""
    lines = []
    for kind, device, rail, size in (("p", "pfet", "vpwr", 2 * width), ("n", "nfet", "0", width)):
        lines.append("x%s%s %s %s %s %s sky130_fd_pr__%s_01v8 L=0.15 W=%g nf=2 ad='int((nf+1)/2) * W/nf * 0.29' "
                     "as='int((nf+2)/2) * W/nf * 0.29'\n+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
                     "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
                     % (name, kind, output, input, rail, rail, device, size))
    return "\n".join(lines)


def deck(header, netlist, root, vdd, plan, sources):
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
    waves = ["v(clk)", "v(lat)", "v(cal)", "v(yp)", "v(yn)", "v(target)"]
    waves += ["v(%s)" % n for n in probe[:2] + index + q] + taps
    waves += ["v(%s)" % n for n in PHASES + ["calo", "calob"]]
    finals = "\n".join("let final_%s = v(%s)[last]" % (n, n) for n in trim)

    # bridge levels enter linearly, so a switching bit moves the input smoothly
    level = lambda bits: " + ".join("%d * v(%s)" % (1 << n, name) for n, name in enumerate(bits))
    bit = lambda name, one: "v(%s) / %g" % (name, vdd) if one else "(1 - v(%s) / %g)" % (name, vdd)
    chosen = " + ".join("%s * v(threshold%d)" % (" * ".join(bit(name, (k >> n) & 1) for n, name in enumerate(index)), k)
                        for k in range(COMPARATORS))
    middle = 1 << (PROBE_BITS - 1)
    offered = "v(probe_active) / {vdd} * (v(centre) + {step} * (({code}) / {vdd} - {middle}))".format(
        vdd=vdd, step=PROBE_STEP, code=level(code), middle=middle)
    filters = "\n".join(
        "bthreshold{k} threshold{k}_raw 0 v = v(xq.tap{k}) - v(xq.tap{j})\n"
        "rthreshold{k} threshold{k}_raw threshold{k} 10k\n"
        "cthreshold{k} threshold{k} 0 {c:g}".format(k=k, j=COMPARATORS - 1 - k, c=THRESHOLD_FILTER / 10e3)
        for k in range(COMPARATORS))
    gain = plan["gain"]
    hold = [edge(gain) + t for t in HOLD_WINDOW]
    servo_window = window_expression(SERVO_WINDOW, SERVO_EDGE)
    phase_sources = phase_deck(sources, vdd)
    cal_buffer = inverter("calinv1", "calob", "cal", CAL_BUFFER_WIDTH) + "\n" + inverter("calinv2", "calo", "calob", CAL_BUFFER_WIDTH)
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
{cv.reference_sources(SUPPLY_RAMP)}
xbias ibias_node vbn vbp vbnc vbpc vpwr 0 bias

* clock and phases
vclock clock_source 0 pulse(0 {vdd} {FIRST_EDGE - 0.5e-9} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})
rclock clock_source clk 50
{phase_sources}

* time step held under 0.2 ns while the comparators decide
{cv.decision_breakpoints(FIRST_EDGE + PERIOD / 2, PERIOD)}

* probe levels around each threshold, offered at the modulator input
{filters}
bcentre centre 0 v = {chosen}
vgainstep gainstep 0 pwl(0 0 {edge(gain):.6g} 0 {edge(gain) + 1e-9:.6g} {GAIN_STEP} {edge(gain + 1):.6g} {GAIN_STEP} {edge(gain + 1) + 1e-9:.6g} 0)
bydiff ydiff 0 v = v(yp) - v(yn)
vhold hold 0 pwl(0 0 {hold[0]:.6g} 0 {hold[0] + 1e-9:.6g} 1 {hold[1]:.6g} 1 {hold[1] + 1e-9:.6g} 0)
shold ydiff held hold 0 sampler
.model sampler sw(vt=0.5 vh=0.2 ron=100 roff=1e16)
cheld held 0 1p
btarget target 0 v = {offered}
bservo 0 correction i = v(probe_active) / {vdd} * ({servo_window}) * (v(target) - v(ydiff)) / 1k
cservo correction 0 {SERVO_TAU / 1e3:g}
binp inp_source 0 v = {VCM} + 0.5 * (v(gainstep) + (v(target) + v(correction)) * {GAIN_STEP} / max(v(held), 1e-3))
rinp inp_source inp {INPUT_RESISTANCE}
binn inn_source 0 v = {VCM} - 0.5 * (v(gainstep) + (v(target) + v(correction)) * {GAIN_STEP} / max(v(held), 1e-3))
rinn inn_source inn {INPUT_RESISTANCE}

* integrator outputs held at the common mode
{integrators}

xadder inp inn x1p x1n x2p x2n yp yn cm calo pa pab p2 p2b p2d p2db vpwr 0 adder
xq vpwr 0 yp yn refp refn cm calo calob p1 p2 lat vbn {" ".join(trim)} {" ".join(q)} {" ".join(qb)} quantizer
{chr(10).join("c%s %s 0 20f" % (name, name) for name in q + qb)}

* cal buffer
* mismatch is drawn instance by instance in deck order, so the bench's own devices come after the
* adder and the quantizer and leave the draws of each seed to them
{cal_buffer}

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
rusage all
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
    landed = offsets.sample(time, differential - table["v(target)"], instants[probing] - 1e-9)
    level_error = float(np.max(np.abs(landed)))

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
    return np.array(result), np.array(thresholds), missed, level_error


def measure(folder, vdd, plan):
    columns = ["time", "v(clk)", "v(lat)", "v(cal)", "v(yp)", "v(yn)", "v(target)"]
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

    trimmed, thresholds, missed, level_error = probe_offsets(table, vdd, (falls[0], plan["stop"]))
    codes = read_codes(os.path.join(folder, "trim.txt"), vdd)
    details = {
        "code": codes,
        "threshold_mv": 1e3 * thresholds,
        "trimmed_mv": 1e3 * trimmed,
        "untrimmed_mv": untrimmed_mv(1e3 * trimmed, codes),
        "cal_cycles": cal_cycles,
        "level_error_mv": 1e3 * level_error,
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
        "probe_level_error_mv": details["level_error_mv"],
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
        handle.write("probe_level_error_mv %.3f\n" % details["level_error_mv"])
        if "gain" in details:
            handle.write("gain %.4f\n" % details["gain"])
        for line in missed:
            handle.write(line + "\n")


def model_parameters(measured, details, temp):
    """Model parameters of this corner and draw: the block runs, and the thresholds, untrimmed
    offsets and trim codes that this run's calibration and probe found."""
    params = loop.nominal()
    params.update({name: value for name, value in measured.items() if name != "cpu_s"})
    params["thresholds_v"] = [1e-3 * value for value in details["threshold_mv"]]
    params["offsets_v"] = [1e-3 * value for value in details["untrimmed_mv"]]
    params["trim_codes"] = list(details["code"])
    params["trim_step_v"] = TRIM_STEP
    params["ktc_on"] = 1
    params["temperature_k"] = temp + 273.15
    return params


def clkgen_edges(corner, vdd, temp):
    """clkgen's edges at the phase nodes at this corner, in seconds."""
    entry = CLKGEN_EDGES.get(corner)
    if entry is None:
        raise cv.MeasureError("no clkgen timing for corner %s" % corner)
    if abs(entry["vdd"] - vdd) > 1e-6 or abs(entry["temp"] - temp) > 1e-6:
        raise cv.MeasureError("clkgen timing of %s is at %g V and %g C, not %g V and %g C"
                              % (corner, entry["vdd"], entry["temp"], vdd, temp))
    return {phase: tuple(1e-9 * value for value in entry["edges"][phase]) for phase in PHASES}


def phase_errors(table, vdd, targets, start, stop):
    """Largest delay and 10-90% time errors of the phase nodes against targets, in seconds."""
    worst_delay = worst_transition = (0.0, "")
    for phase in PHASES:
        timing = edge_timing(table["time"], table["v(clk)"], table["v(%s)" % phase], vdd, start, stop)
        rise_delay, rise_time, fall_delay, fall_time = targets[phase]
        expected = {"rise": (RISES_AFTER[phase], rise_delay, rise_time),
                    "fall": ("fall" if RISES_AFTER[phase] == "rise" else "rise", fall_delay, fall_time)}
        for direction, (after, delay, transition) in expected.items():
            if direction not in timing:
                raise cv.MeasureError("%s never made a %s" % (phase, direction))
            found = timing[direction]
            if found["after"] != after:
                raise cv.MeasureError("the %s of %s follows the clock's %s, not its %s" % (direction, phase, found["after"], after))
            label = "%s %s" % (phase, direction)
            worst_delay = max(worst_delay, (abs(found["delay"] - delay), label))
            worst_transition = max(worst_transition, (abs(found["transition"] - transition), label))
    return worst_delay, worst_transition


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    root = os.getcwd()

    if not os.path.isfile(os.path.join(root, "spice", "quantizer.spice")):
        sys.exit("cal: spice/quantizer.spice is missing")
    stage_logic(root, folder)

    # a profile run stops a number of cycles after the first clock edge and reports its cost only
    cycles = os.environ.get("SIGNOFF_CYCLES")
    plan = schedule()
    if cycles:
        plan["stop"] = edge(int(float(cycles)))
    try:
        targets = clkgen_edges(corner, vdd, temp)
    except cv.MeasureError as error:
        sys.exit("cal: %s" % error)
    with open(os.path.join(folder, "cal.sp"), "w") as handle:
        handle.write(deck(header, netlist, root, vdd, plan, targets))

    stdout, log, cpu = cv.run_ngspice(folder, "cal.sp", "cal")

    try:
        check_log(log)
        statistics = run_statistics(stdout)
        table = cv.read_table(os.path.join(folder, "cal.txt"), ["time", "v(clk)"] + ["v(%s)" % p for p in PHASES])
        worst_delay, worst_transition = phase_errors(table, vdd, targets, edge(SETTLE_CYCLES), plan["stop"] - PERIOD)
    except cv.MeasureError as error:
        sys.exit("cal: %s" % error)

    count = (plan["stop"] - FIRST_EDGE) / PERIOD
    print("cycles = %.0f" % count)
    print("cpu_s = %.1f" % cpu)
    print("cpu_per_cycle_s = %.2f" % (cpu / count))
    print("points_per_cycle = %.1f" % (statistics["points"] / count))
    print("rejected_per_cycle = %.1f" % (statistics["rejected"] / count))
    print("phase_delay_error_ps = %.1f" % (1e12 * worst_delay[0]))
    print("phase_transition_error_ps = %.1f" % (1e12 * worst_transition[0]))
    missed = None
    if worst_delay[0] > PHASE_DELAY_TOLERANCE or worst_transition[0] > PHASE_TRANSITION_TOLERANCE:
        missed = ("cal: the phases miss clkgen's edges by %.0f ps (%s delay) and %.0f ps (%s 10-90%% time)"
                  % (1e12 * worst_delay[0], worst_delay[1], 1e12 * worst_transition[0], worst_transition[1]))
    if cycles:
        sys.exit(missed)

    # the offsets are kept for the record even when the phases missed
    try:
        figures, details = measure(folder, vdd, plan)
    except cv.MeasureError as error:
        sys.exit(missed or "cal: %s" % error)
    write_details(os.path.join(folder, "offsets.txt"), details)
    if missed:
        sys.exit(missed)

    # the model of this corner and draw, from its own block runs
    seed = int(float(environment("SIGNOFF_SEED")))
    try:
        measured = blocks.measure(header, netlist, root, os.path.join(folder, "blocks"), vdd,
                                  ["integrators", "adder", "dac"])
        params = model_parameters(measured, details, temp)
        figures["sndr_db"] = loop.sndr_db(params, MODEL_LEVEL_DBFS, MODEL_POINTS, seed, os.path.join(folder, "model"))
    except (cv.MeasureError, loop.ModelError) as error:
        sys.exit("cal: %s" % error)
    figures["model_block_cpu_s"] = measured["cpu_s"]
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    main()
