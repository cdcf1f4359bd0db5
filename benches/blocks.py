"""Block runs that give the model its parameters, at the corner and mismatch draw of the calling bench."""
import cmath
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conversion as cv  # noqa: E402
import loopgain  # noqa: E402

PARTS = ("integrators", "adder", "ladder", "dac")
COMPARATORS = 15
DAC_UNITS = 16
VCM = cv.VCM

# a small step of the summing nodes gives the transconductance and the offset
SMALL_STEP = 1e-3

# devices of ota_fc: the output stack (pfet source and cascode, nfet cascode and sink), and the
# tail and sources whose currents set the slew
STACK = ["xm3.msky130_fd_pr__pfet_01v8", "xm5.msky130_fd_pr__pfet_01v8",
         "xm7.msky130_fd_pr__nfet_01v8", "xm9.msky130_fd_pr__nfet_01v8"]
BRANCHES = ["xm0.msky130_fd_pr__nfet_01v8", "xm3.msky130_fd_pr__pfet_01v8", "xm4.msky130_fd_pr__pfet_01v8"]

# the loop gain sweep starts above the corner of the 1e10 H holding inductors
LOOP_SWEEP = (1e3, 3e9, 10)
NOISE_SWEEP = (1e4, 3e9, 5)

# the load capacitance is read from the open-loop gain a decade below the loop's crossing,
# where the dominant pole is far below and the others far above
LOAD_READ_BELOW = 10.0

# adder: bench sources of u, x1 and x2, as in the cal bench
ADDER_FREQUENCY = 1e5
MAX_PHASE = 0.03
INPUT_RESISTANCE = 50
INTEGRATOR_RESISTANCE = 500

DAC_FREQUENCY = 1e6

# gmin stepping may fail on the way to an operating point that a later method finds
ERROR_LINE = re.compile(r"^\s*(error|fatal)|singular matrix|timestep too small|source stepping failed|"
                        r"no such (vector|plot|parameter)|aborted|not found", re.IGNORECASE)


def run(folder, name, text):
    """Write one deck into its own folder under folder, run it, and return the log and CPU seconds."""
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    with open(os.path.join(where, name + ".sp"), "w") as handle:
        handle.write(text)
    # conversion.run_ngspice exits the bench on a failed run; a block run raises instead
    try:
        _, log, cpu = cv.run_ngspice(where, name + ".sp", name)
    except SystemExit as failure:
        raise cv.MeasureError(str(failure))
    check_log(log, name)
    return where, cpu


def check_log(log, name):
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise cv.MeasureError("%s: ngspice reported '%s'" % (name, line.strip()[:100]))


def read_scalars(path, names):
    """Values of 'name = value' lines that ngspice's print wrote, for every name asked."""
    if not os.path.isfile(path):
        raise cv.MeasureError("missing %s" % path)
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise cv.MeasureError("%s line %d is not 'name = value': %s" % (path, number, line.strip()[:60]))
            try:
                values[name.strip().lower()] = float(value)
            except ValueError:
                raise cv.MeasureError("%s line %d is not 'name = value': %s" % (path, number, line.strip()[:60]))
    result = {}
    for name in names:
        if name.lower() not in values:
            raise cv.MeasureError("%s has no value of %s" % (path, name))
        if not math.isfinite(values[name.lower()]):
            raise cv.MeasureError("%s: %s is not finite" % (path, name))
        result[name] = values[name.lower()]
    return result


def supplies(vdd):
    # the header defines a parameter vdd, so the supply net has another name
    return f"""vsupply vpwr 0 {vdd}
vrefp refp_source 0 {cv.VREFP}
rrefp refp_source refp 10
vrefn refn_source 0 {cv.VREFN}
rrefn refn_source refn 10
vcm cm_source 0 {VCM}
rcm cm_source cm 10
vhold hold 0 {VCM}
ibias vpwr ibias_node dc 10u
ribias vpwr ibias_node 100meg
xbias ibias_node vbn vbp vbnc vbpc vpwr 0 bias"""


# integrators

P2_LEVELS = {"p1": 0, "p1b": 1, "p1d": 0, "p1db": 1, "p2": 1, "p2b": 0, "p2d": 1, "p2db": 0,
             "pa": 0, "pab": 1, "calo": 0, "calob": 1}


def phase_levels(vdd):
    return "\n".join("v%s %s 0 %g" % (name, name, vdd * level) for name, level in P2_LEVELS.items())


def integrator_deck(header, netlist, root, vdd, stage):
    """Loop of integ1 or integ2 in p2, broken at its summing node, with its real load.

    Inductors of 1e10 H hold the outputs, the summing nodes and the cm control at their levels for
    the operating points and leave every node free above 1 kHz. The operating points step the
    summing-node holds, and the output holds carry the current that the OTA delivers."""
    phases = "p1 p1b p1d p1db p2 p2b p2d p2db"
    bias = "vbn vbp vbnc vbpc vpwr 0"
    ones = " ".join("vpwr" if k < 8 else "0" for k in range(15))
    zeros = " ".join("0" if k < 8 else "vpwr" for k in range(15))
    if stage == 1:
        out = ("x1p", "x1n")
        ota = "xi1.xota"
        dut = (f"xi1 vinp vinn refp refn cm {ones}\n+ {zeros}\n"
               f"+ sump sumn fbp fbn x1p x1n cmx cmx 0 vpwr {phases} {bias} integ1")
        load = (f"* second integrator in reset and the adder, both seen through their open p1 switches\n"
                f"xi2 x1p x1n s2p s2n s2p s2n o2p o2n cm cm2 cm2 vpwr 0 {phases} {bias} integ2\n"
                f"lo2p hold o2p 1e10\nlo2n hold o2n 1e10\nlcm2 vbn cm2 1e10\n"
                f"xadder cm cm x1p x1n cm cm yp yn cm calo pa pab p2 p2b p2d p2db vpwr 0 adder")
        sources = "rinp cm vinp 100\nrinn cm vinn 100"
        includes = f".include {root}/build/sch/integ1_wired.spice\n.include {root}/spice/integ2.spice"
    else:
        out = ("x2p", "x2n")
        ota = "xi2.xota"
        dut = f"xi2 in2p in2n sump sumn fbp fbn x2p x2n cm cmx cmx 0 vpwr {phases} {bias} integ2"
        load = "xadder cm cm cm cm x2p x2n yp yn cm calo pa pab p2 p2b p2d p2db vpwr 0 adder"
        sources = "rin2p cm in2p 100\nrin2n cm in2n 100"
        includes = f".include {root}/spice/integ2.spice"
    outp, outn = out
    vectors = f"v(sump) v(sumn) v(fbp) v(fbn) v({outp}) v({outn})"
    swing = " ".join("@m.%s.%s[vdsat]" % (ota, device) for device in STACK)
    branches = " ".join("@m.%s.%s[id]" % (ota, device) for device in BRANCHES)
    points = lambda sweep: "dec %d %g %g" % (sweep[2], sweep[0], sweep[1])

    noise = ""
    if stage == 1:
        # ngspice has no periodic noise analysis: the loop in p2 stands in for the clocked circuit
        noise = (f"alter @vtn[acmag] = 0\nnoise v({outp}, {outn}) vtp {points(NOISE_SWEEP)} 1\n"
                 f"print all > noise_totals.txt\nsetplot previous\n"
                 f"wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum\nalter @vtn[acmag] = 1")

    return f"""* integ{stage} loop in p2 with its load, operating points and loop gain
.include {header}
.include {netlist}
{includes}

* supply, references and bias
{supplies(vdd)}

* phases of p2 and no calibration
* the bench sets the phase levels itself, because clkgen's latches sent every operating point
* through gmin stepping, about 4 s each
{phase_levels(vdd)}

* integrator and its load
{sources}
{dut}
{load}

* without a nodeset on the adder's top plates the operating point needs gmin stepping at ss, about 5 s each
.nodeset v(yp)={VCM} v(yn)={VCM}

* holds
vholdp hold holdp 0
lholdp holdp {outp} 1e10
vholdn hold holdn 0
lholdn holdn {outn} 1e10
lcmx vbn cmx 1e10
vhalf sumholdp hold 0
esumn sumholdn hold hold sumholdp 1
lsump sumholdp sump 1e10
lsumn sumholdn sumn 1e10

* loop break
vtp sump fbp dc 0 ac 1
vtn sumn fbn dc 0 ac 1 180
itp 0 sump dc 0 ac 0
itn 0 sumn dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
op
print i(vholdp) i(vholdn) v(sump) v(sumn) > op_zero.txt
print {swing} > swing.txt
print {branches} > branches.txt
dc vhalf 0 {SMALL_STEP / 2:g} {SMALL_STEP / 2:g}
wrdata op_small.txt i(vholdp) i(vholdn) v(sump) v(sumn)

* voltage injection
ac {points(LOOP_SWEEP)}
wrdata loop_vinj.txt {vectors}
{noise}

* current injection
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac {points(LOOP_SWEEP)}
wrdata loop_iinj.txt i(vtp) i(vtn)
.endc
.end
"""


HOLD_VECTORS = ["i(vholdp)", "i(vholdn)", "v(sump)", "v(sumn)"]


def output_current(values):
    """Half the difference of the currents that the OTA sends into its two output holds, and its input."""
    # a hold source carries the current from hold into the output, the opposite of the OTA's
    current = -(values["i(vholdp)"] - values["i(vholdn)"]) / 2
    return current, values["v(sump)"] - values["v(sumn)"]


def sweep_point(path, half):
    """The hold currents and summing nodes of a dc sweep at the point where its source is half."""
    table = cv.read_table(path, ["v-sweep"] + HOLD_VECTORS)
    index = int(np.argmin(np.abs(table["v-sweep"] - half)))
    if abs(table["v-sweep"][index] - half) > 1e-9:
        raise cv.MeasureError("%s does not reach %g V" % (path, half))
    return {name: float(table[name][index]) for name in HOLD_VECTORS}


def transconductance(zero, small):
    """Differential transconductance and input offset from two (current, input) points."""
    (current0, input0), (current1, input1) = zero, small
    if input1 == input0:
        raise cv.MeasureError("the two operating points have the same input")
    conductance = (current1 - current0) / (input1 - input0)
    if conductance == 0 or not math.isfinite(conductance):
        raise cv.MeasureError("the OTA shows no transconductance")
    return conductance, input0 - current0 / conductance


def loop_response(vinj, iinj, outputs):
    """Frequencies, loop gain and open-loop gain from the two injection runs."""
    freq = loopgain.pick(vinj, "frequency")
    if freq.shape != loopgain.pick(iinj, "frequency").shape or not np.allclose(freq, iinj["frequency"]):
        raise cv.MeasureError("the two injection runs have different frequencies")
    vx = loopgain.pick(vinj, "v(sump)") - loopgain.pick(vinj, "v(sumn)")
    vy = loopgain.pick(vinj, "v(fbp)") - loopgain.pick(vinj, "v(fbn)")
    iy = loopgain.pick(iinj, "i(vtp)") - loopgain.pick(iinj, "i(vtn)")
    loop = loopgain.return_ratio(loopgain.voltage_ratio(vx, vy), loopgain.current_ratio(iy, 2.0))
    outp, outn = outputs
    open_loop = (loopgain.pick(vinj, "v(%s)" % outp) - loopgain.pick(vinj, "v(%s)" % outn)) / vx
    return freq, loop, open_loop


def loop_figures(freq, loop, open_loop):
    """Loaded dc gain, loop crossing, feedback factor and time constant of one integrator loop."""
    gain = 10 ** (loopgain.flat_gain_db(freq, open_loop) / 20)
    loop_dc = 10 ** (loopgain.flat_gain_db(freq, loop) / 20)
    margin, crossing = loopgain.phase_margin(freq, loop)
    return {
        "gain": gain,
        "feedback": loop_dc / gain,
        "unity_hz": crossing,
        "margin_deg": margin,
        "tau_s": 1 / (2 * math.pi * crossing),
    }


def load_capacitance(freq, open_loop, conductance, at_hz):
    """Capacitance at each output from the open-loop gain, 2 Gm / (2 pi f |A|), at at_hz."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at_hz <= freq[-1]:
        raise cv.MeasureError("%.3g Hz is outside the sweep" % at_hz)
    magnitude = np.exp(np.interp(math.log(at_hz), np.log(freq), np.log(np.abs(open_loop))))
    return 2 * abs(conductance) / (2 * math.pi * at_hz * magnitude)


def slew_current(tail, sources):
    """Current that one output can take from or give to its load once the input pair is fully steered.

    The cm loop sets each sink to its source less half the tail. The side whose input device turns
    off then gains half the tail; the other side loses the tail, or at most its source, less that."""
    tail = abs(tail)
    source = float(np.mean(np.abs(sources)))
    if not tail > 0 or not source > 0:
        raise cv.MeasureError("the OTA's tail or source current is not flowing")
    return min(tail, source) - tail / 2


def slew_rate(current, capacitance):
    """Differential slew limit, both outputs moving at current over capacitance."""
    if not current > 0 or not capacitance > 0:
        raise cv.MeasureError("no output current or load to slew")
    return 2 * current / capacitance


def output_swing(vdsat, vdd):
    """Largest differential output from the saturation voltages of the output stack.

    An estimate from the operating point: each output may rise until the pfet source and cascode
    leave saturation and fall until the nfet cascode and sink do."""
    values = [abs(v) for v in vdsat]
    if len(values) != 4 or not all(math.isfinite(v) and v > 0 for v in values):
        raise cv.MeasureError("saturation voltages of the output stack are missing or not positive")
    up = vdd - values[0] - values[1] - VCM
    down = VCM - values[2] - values[3]
    if min(up, down) <= 0:
        raise cv.MeasureError("the output stack leaves no swing")
    return 2 * min(up, down)


def ota_noise(totals, spectrum, ota):
    """OTA input-referred rms noise over the loop's closed-loop noise bandwidth, an estimate.

    ngspice has no periodic noise analysis, so the loop held in p2 stands in for the clocked one.
    totals holds ngspice's integrated output noise of each device; the OTA's devices are summed in
    power and referred to its input by the loop's low-frequency gain from the loop-break source."""
    prefix = "onoise_total.m.%s." % ota.lower()
    power = 0.0
    found = 0
    for name, value in totals.items():
        # a device's total is NAME.MODEL; its parts (id, 1overf, rd and so on) carry one more suffix
        if not name.startswith(prefix) or name[len(prefix):].count(".") != 1:
            continue
        if not math.isfinite(value) or value < 0:
            raise cv.MeasureError("device %s of %s has noise %g" % (name[len(prefix):], ota, value))
        power += value ** 2
        found += 1
    if found == 0 or power <= 0:
        raise cv.MeasureError("no device of %s makes noise in the noise run" % ota)
    output = np.abs(np.asarray(spectrum["onoise_spectrum"], dtype=float))
    referred = np.abs(np.asarray(spectrum["inoise_spectrum"], dtype=float))
    if output.size < 2 or not np.all(np.isfinite(output)) or not np.all(np.isfinite(referred)) or referred[0] <= 0:
        raise cv.MeasureError("the noise spectrum is missing or not finite")
    gain = output[0] / referred[0]
    return math.sqrt(power) / gain, found


def read_totals(path):
    """Every 'name = value' line of ngspice's print all in the noise2 plot."""
    if not os.path.isfile(path):
        raise cv.MeasureError("missing %s" % path)
    totals = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if not equals:
                continue
            try:
                totals[name.strip().lower()] = float(value)
            except ValueError:
                raise cv.MeasureError("%s: '%s' is not a number" % (path, line.strip()[:60]))
    if "onoise_total" not in totals:
        raise cv.MeasureError("%s holds no onoise_total" % path)
    return totals


def integrator(header, netlist, root, folder, vdd, stage):
    where, cpu = run(folder, "integ%d" % stage, integrator_deck(header, netlist, root, vdd, stage))
    outputs = ("x1p", "x1n") if stage == 1 else ("x2p", "x2n")
    ota = "xi%d.xota" % stage
    points = {"zero": output_current(read_scalars(os.path.join(where, "op_zero.txt"), HOLD_VECTORS))}
    points["small"] = output_current(sweep_point(os.path.join(where, "op_small.txt"), SMALL_STEP / 2))
    conductance, offset = transconductance(points["zero"], points["small"])
    vinj = loopgain.read_wrdata(os.path.join(where, "loop_vinj.txt"))
    iinj = loopgain.read_wrdata(os.path.join(where, "loop_iinj.txt"))
    freq, loop, open_loop = loop_response(vinj, iinj, outputs)
    figures = loop_figures(freq, loop, open_loop)
    capacitance = load_capacitance(freq, open_loop, conductance, figures["unity_hz"] / LOAD_READ_BELOW)
    stack = ["@m.%s.%s[vdsat]" % (ota, device) for device in STACK]
    vdsat = read_scalars(os.path.join(where, "swing.txt"), stack)
    branches = ["@m.%s.%s[id]" % (ota, device) for device in BRANCHES]
    currents = read_scalars(os.path.join(where, "branches.txt"), branches)
    current = slew_current(currents[branches[0]], [currents[name] for name in branches[1:]])
    prefix = "integ%d_" % stage
    result = {
        prefix + "gain": figures["gain"],
        prefix + "tau_s": figures["tau_s"],
        prefix + "slew_v_per_s": slew_rate(current, capacitance),
        prefix + "swing_v": output_swing([vdsat[name] for name in stack], vdd),
        prefix + "offset_v": offset,
    }
    details = dict(figures, transconductance_s=conductance, load_f=capacitance, slew_current_a=current)
    if stage == 1:
        spectrum = cv.read_table(os.path.join(where, "noise_spectrum.txt"), ["onoise_spectrum", "inoise_spectrum"])
        totals = read_totals(os.path.join(where, "noise_totals.txt"))
        result["ota1_noise_vrms"], details["noise_devices"] = ota_noise(totals, spectrum, ota)
    return result, details, cpu


# adder and ladder

def adder_deck(header, netlist, root, vdd):
    """The adder cell on the quantizer, as in the cal bench, with its bottom plates on u, x1 and x2.

    The adder is held in its p1 state and the quantizer in p2, where its threshold nodes sit on the
    taps, and inductors of 1e10 H give the floating top plates their reset level, so one operating
    point serves the ladder and three ac runs at ADDER_FREQUENCY, one branch driven in each."""
    trim = " ".join("vpwr" if k % 5 == 4 else "0" for k in range(5 * COMPARATORS))
    q = " ".join("q%d" % k for k in range(COMPARATORS))
    qb = " ".join("qb%d" % k for k in range(COMPARATORS))
    taps = " ".join("v(xq.tap%d)" % k for k in range(COMPARATORS))
    inputs = []
    for branch, resistance in (("u", INPUT_RESISTANCE), ("x1", INTEGRATOR_RESISTANCE), ("x2", INTEGRATOR_RESISTANCE)):
        drive = 0.5 if branch == "u" else 0
        inputs.append(f"v{branch}p {branch}p_source 0 dc {VCM} ac {drive}\n"
                      f"r{branch}p {branch}p_source {branch}p {resistance}\n"
                      f"v{branch}n {branch}n_source 0 dc {VCM} ac {drive} 180\n"
                      f"r{branch}n {branch}n_source {branch}n {resistance}")
    runs = []
    for branch in ("u", "x1", "x2"):
        if branch != "u":
            previous = {"x1": "u", "x2": "x1"}[branch]
            runs.append("\n".join("alter @v%s%s[acmag] = %g" % (name, side, level)
                                   for name, level in ((previous, 0), (branch, 0.5)) for side in "pn"))
        runs.append(f"ac lin 1 {ADDER_FREQUENCY:g} {ADDER_FREQUENCY:g}\n"
                     f"wrdata adder_{branch}.txt v(yp) v(yn) v({branch}p) v({branch}n)")
    return f"""* adder branch weights on the quantizer, and the ladder's taps
.include {header}
.include {netlist}
.include {root}/spice/quantizer.spice

* supply, references and bias
{supplies(vdd)}

* adder in p1, quantizer in p2 with its latches in reset
vpa pa 0 {vdd}
vpab pab 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2d p2d 0 0
vp2db p2db 0 {vdd}
vqp1 qp1 0 0
vqp2 qp2 0 {vdd}
vlat lat 0 0
vcalo calo 0 0
vcalob calob 0 {vdd}

* inputs
{chr(10).join(inputs)}

* top plates at the reset level for the operating point only
lyp cm yp 1e10
lyn cm yn 1e10

* trims at mid-scale, code 10000
xadder up un x1p x1n x2p x2n yp yn cm calo pa pab p2 p2b p2d p2db vpwr 0 adder
xq vpwr 0 yp yn refp refn cm calo calob qp1 qp2 lat vbn {trim} {q} {qb} quantizer
{chr(10).join("c%s %s 0 20f" % (name, name) for name in (q + " " + qb).split())}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print {taps} > taps.txt
{chr(10).join(runs)}
.endc
.end
"""


def branch_weight(table, branch):
    """Adder output over the driven branch's input, both differential, from one ac run."""
    output = np.atleast_1d(table["v(yp)"] - table["v(yn)"])
    driven = np.atleast_1d(table["v(%sp)" % branch] - table["v(%sn)" % branch])
    if output.size != 1 or driven.size != 1:
        raise cv.MeasureError("expected one frequency in the %s run" % branch)
    if abs(driven[0]) == 0:
        raise cv.MeasureError("branch %s was not driven" % branch)
    ratio = complex(output[0] / driven[0])
    # the u and x2 switches' resistance at ss and cold turned the ratio by up to 34 mrad at 1 MHz
    # and moved its magnitude by 0.14%, so the runs are at 100 kHz, where that is 3.4 mrad; the open
    # reset switches' leakage at ff and hot, which grows as the frequency falls, gave 0.05 mrad there
    if not ratio.real > 0 or abs(cmath.phase(ratio)) > MAX_PHASE:
        raise cv.MeasureError("branch %s gives %s, not a capacitive divider" % (branch, ratio))
    return abs(ratio)


def adder_weights(tables):
    """Branch weights [w_u, w_x1, w_x2] from the ac runs keyed by the branch that each drove."""
    weights = []
    for branch in ("u", "x1", "x2"):
        if branch not in tables:
            raise cv.MeasureError("no ac run with branch %s driven" % branch)
        weights.append(branch_weight(tables[branch], branch))
    return weights


def thresholds(taps):
    """Comparator k's threshold at the adder output, tap k less tap 14-k, ascending."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (COMPARATORS,) or not np.all(np.isfinite(taps)):
        raise cv.MeasureError("need %d finite tap levels" % COMPARATORS)
    levels = taps - taps[::-1]
    if np.any(np.diff(levels) <= 0):
        raise cv.MeasureError("the ladder's thresholds are not ascending")
    return [float(level) for level in levels]


def adder_and_ladder(header, netlist, root, folder, vdd, parts):
    where, cpu = run(folder, "adder", adder_deck(header, netlist, root, vdd))
    result = {}
    if "adder" in parts:
        tables = {}
        for branch in ("u", "x1", "x2"):
            columns = ["frequency", "v(yp)", "v(yn)", "v(%sp)" % branch, "v(%sn)" % branch]
            tables[branch] = cv.read_table(os.path.join(where, "adder_%s.txt" % branch), columns, pairs=True)
        result["adder_weights"] = adder_weights(tables)
    if "ladder" in parts:
        names = ["v(xq.tap%d)" % k for k in range(COMPARATORS)]
        taps = read_scalars(os.path.join(where, "taps.txt"), names)
        result["thresholds_v"] = thresholds([taps[name] for name in names])
    return result, cpu


# dac units

def dac_deck(header, netlist, vdd):
    """Sixteen units, each a separate instance, on their input switches at 1 MHz; top plates on sense sources."""
    units = []
    for k in range(DAC_UNITS):
        units.append(f"xu{k} inp inn refp refn top{k}p top{k}n 0 vpwr vpwr 0 0 vpwr vpwr 0 dac_unit")
        units.append(f"vsense{k}p top{k}p hold 0\nvsense{k}n top{k}n hold 0")
    currents = " ".join("i(vsense%d%s)" % (k, side) for k in range(DAC_UNITS) for side in "pn")
    return f"""* dac unit capacitances
.include {header}
.include {netlist}

* supply and references
{supplies(vdd)}

* inputs, each side on its own
vinp inp 0 dc {VCM} ac 1
vinn inn 0 dc {VCM} ac 1

* units, input switches closed (p1d) and references open
{chr(10).join(units)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 1 {DAC_FREQUENCY:g} {DAC_FREQUENCY:g}
wrdata dac.txt {currents}
.endc
.end
"""


def unit_capacitance(current, frequency):
    """Series capacitance of a branch driven by 1 V ac, from its current; series resistance drops out."""
    current = complex(current)
    if current == 0:
        raise cv.MeasureError("no current through a dac unit")
    reactance = (1 / current).imag
    if not reactance < 0:
        raise cv.MeasureError("a dac unit does not look capacitive (%s A)" % current)
    return -1 / (2 * math.pi * frequency * reactance)


def dac_units(table, frequency=DAC_FREQUENCY):
    """Mean of the two sides' capacitances of each unit."""
    units = []
    for k in range(DAC_UNITS):
        sides = []
        for side in "pn":
            name = "i(vsense%d%s)" % (k, side)
            if name not in table:
                raise cv.MeasureError("no current of unit %d, side %s" % (k, side))
            values = np.atleast_1d(table[name])
            if values.size != 1:
                raise cv.MeasureError("expected one frequency, found %d" % values.size)
            sides.append(unit_capacitance(values[0], frequency))
        units.append((sides[0] + sides[1]) / 2)
    return units


def dac(header, netlist, folder, vdd):
    where, cpu = run(folder, "dac", dac_deck(header, netlist, vdd))
    table = cv.read_table(os.path.join(where, "dac.txt"), pairs=True)
    frequency = table["frequency"]
    if frequency.size != 1 or abs(frequency[0] - DAC_FREQUENCY) > 1e-6 * DAC_FREQUENCY:
        raise cv.MeasureError("the dac run is not at %g Hz" % DAC_FREQUENCY)
    return {"dac_units_f": dac_units(table)}, cpu


def measure(header, netlist, root, folder, vdd, parts, details=None):
    """Model parameters from the block runs named in parts, with the CPU seconds they took (cpu_s).

    details, a dict when given, receives the figures behind the parameters and each part's CPU."""
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise cv.MeasureError("unknown block runs %s; choose from %s" % (unknown, ", ".join(PARTS)))
    os.makedirs(folder, exist_ok=True)
    result = {}
    spent = {}
    if "integrators" in parts:
        for stage in (1, 2):
            values, figures, spent["integ%d" % stage] = integrator(header, netlist, root, folder, vdd, stage)
            result.update(values)
            if details is not None:
                details["integ%d" % stage] = figures
    if "adder" in parts or "ladder" in parts:
        values, spent["adder"] = adder_and_ladder(header, netlist, root, folder, vdd, parts)
        result.update(values)
    if "dac" in parts:
        values, spent["dac"] = dac(header, netlist, folder, vdd)
        result.update(values)
    if details is not None:
        details["cpu_s"] = spent
    result["cpu_s"] = sum(spent.values())
    return result
