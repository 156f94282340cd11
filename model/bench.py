#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spice
from wurx import (Decision, Detector, ModelError, agreement_pct, interpolate,
                  source_amplitude, thermal_voltage, wake_threshold)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GATE_SWEEP = (0.0, 0.6, 0.0005)     # forced detector gate bias, volts
LOAD_STEP = 0.0005                 # forced detector output, volts
OFF_GATE_V = -0.3
SLOPE_HALF_STEP = 0.005            # for n, either side of the bias
SETTLED = 0.01                  # largest change of vd between the last two windows, relative
CARRIER_HZ = 2.45e9
SWING_DBM = (-40, -35, -30, -25, -20, -15)  # the staircase of branch powers on A
SWING_STEP_S = 0.2e-6           # each power's dwell; the swing settles to 0.1% within 0.18 us
SWING_RAMP_S = 20e-9            # rise from one power to the next
SWING_PERIODS = 24              # carrier periods at the end of each dwell that give its fundamental


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def preamble(title, header, netlist):
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/board.spice"
.include "{ROOT}/spice/wurx_active.spice"
"""


# The active part with its board on both branches, the macro's wire load on RFA and RFB as wurx
# has it, and the SoC's buffer on WAKE, as in the RF benches. Source A is named so that each deck
# can drive it.
ACTIVE = """
rsrca srca pa 50
rsrcb pb 0 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch
xwrfa rfa 0 cparasitic c=20f
xwrfb rfb 0 cparasitic c=20f
vdd vdd 0 {vdd}
xdut rfa rfb vdd wake 0 wurx_active
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f
"""


# CHARACTERISATION
# The operating point gives the detector bias and the current drawn, and a small-signal run the
# gate gain per volt of source, which is printed only. A staircase of powers on A gives the gate's
# fundamental at each, the swing that the model takes. A lone pair on a forced gate bias gives the
# static curve from gate to output, and another with its detectors off the current of the diode
# load against the output voltage, so that the detector current along the curve is known.
def staircase():
    """The source envelope as PWL points, and each power's window for the fundamental."""
    points = ["0 0"]
    windows = []
    start_s = 0.0
    for power_dbm in SWING_DBM:
        amplitude = source_amplitude(power_dbm)
        end_s = start_s + SWING_STEP_S
        points += [f"{start_s + SWING_RAMP_S:.6e} {amplitude:.6e}", f"{end_s:.6e} {amplitude:.6e}"]
        windows.append((end_s - SWING_PERIODS / CARRIER_HZ, end_s))
        start_s = end_s
    return " ".join(points), windows, start_s


def swing_deck(header, netlist):
    envelope, windows, stop_s = staircase()
    option, step = solver()
    lines = [option,
             f"venva enva 0 pwl({envelope})",
             f"bsrca srca 0 v=v(enva)*sin(2*pi*{CARRIER_HZ:g}*time)",
             ".save v(xdut.xenv.ga)",
             ".control",
             f"tran 1n {stop_s:.6e} 0 {step}",
             f"let carrier_c = cos(2*pi*{CARRIER_HZ:g}*time)",
             f"let carrier_s = sin(2*pi*{CARRIER_HZ:g}*time)",
             "let swing_c = v(xdut.xenv.ga) * carrier_c",
             "let swing_s = v(xdut.xenv.ga) * carrier_s"]
    for index, (start_s, end_s) in enumerate(windows):
        span = f"from={start_s:.6e} to={end_s:.6e}"
        lines += [f"meas tran mean_{index} avg v(xdut.xenv.ga) {span}"]
        lines += [f"meas tran {name}_{index} integ {name} {span}"
                  for name in ("swing_c", "swing_s", "carrier_c", "carrier_s")]
    lines += [".endc", ".end"]
    deck = preamble("WURX model gate swing against power", header, netlist) + ACTIVE
    return deck + "\n".join(lines) + "\n", windows


# The gate's fundamental over each window, per volt of the source's open-circuit amplitude. The
# gate's mean times the carrier's own integral, on the same time points, is taken off each
# product, so that the quadrature's error on the 0.1 to 0.2 V of bias does not read as swing.
def swing_gains(log, windows, where):
    gains = []
    for index, ((start_s, end_s), power_dbm) in enumerate(zip(windows, SWING_DBM)):
        value = {name: spice.figure(log, f"{name}_{index}", where)
                 for name in ("mean", "swing_c", "swing_s", "carrier_c", "carrier_s")}
        in_phase = value["swing_c"] - value["mean"] * value["carrier_c"]
        quadrature = value["swing_s"] - value["mean"] * value["carrier_s"]
        amplitude = 2.0 / (end_s - start_s) * math.hypot(in_phase, quadrature)
        gains.append(amplitude / source_amplitude(power_dbm))
    return gains


def characterise(folder, header, netlist, vdd):
    deck = preamble("WURX model operating point", header, netlist) + ACTIVE + """
vsrca srca 0 dc 0 ac 1

.control
op
let bias_v = v(xdut.idet)
let current_ua = -i(vdd) * 1e6
print bias_v current_ua
ac lin 1 2.45g 2.45g
let swing_gain = mag(v(xdut.xenv.ga))
print swing_gain
.endc
.end
"""
    path = write(folder, "operating_point.spice", deck)
    log = spice.run(path, folder, "operating_point.log")
    where = os.path.join(folder, "operating_point.log")
    bias_v = spice.figure(log, "bias_v", where)
    current_ua = spice.figure(log, "current_ua", where)
    small_gain = spice.figure(log, "swing_gain", where)

    deck, windows = swing_deck(header, netlist)
    path = write(folder, "swing.spice", deck)
    log = spice.run(path, folder, "swing.log")
    gains = swing_gains(log, windows, os.path.join(folder, "swing.log"))

    deck = f"""WURX model detector curves
.include "{header}"
.include "{netlist}"
vdd vdd 0 {{vdd}}
vgate gate 0 0.2
xpair 0 0 pair_outa pair_outb gate vdd 0 envdet_pair
voff off 0 {OFF_GATE_V}
vload load 0 0.8
xload 0 0 load load_outb off vdd 0 envdet_pair

.control
set wr_singlescale
set wr_vecnames
dc vgate {GATE_SWEEP[0]} {GATE_SWEEP[1]} {GATE_SWEEP[2]}
let output_v = v(pair_outa)
wrdata curve.txt output_v
* At slow the load sweep failed to converge from the end of the gate sweep, so it starts afresh.
reset
dc vload 0 {vdd} {LOAD_STEP}
let load_a = i(vload)
wrdata load.txt load_a
.endc
.end
"""
    path = write(folder, "curves.spice", deck)
    spice.run(path, folder, "curves.log")
    gate_v, output_v = spice.read_table(os.path.join(folder, "curve.txt"), ["v-sweep", "output_v"])
    load_v, load_a = spice.read_table(os.path.join(folder, "load.txt"), ["v-sweep", "load_a"])
    current_a = [interpolate(load_v, load_a, v) for v in output_v]
    return bias_v, current_ua, small_gain, gains, gate_v, output_v, current_a


# A bench's own deck behind the corner's models and cells, its includes made absolute
def bench_deck(folder, name, title, header, netlist):
    with open(os.path.join(ROOT, "benches", f"{name}.spice")) as stream:
        lines = stream.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip().strip('"')
            line = f'.include "{os.path.normpath(os.path.join(ROOT, "benches", target))}"'
        body.append(line)
    deck = f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n" + "\n".join(body) + "\n"
    return write(folder, f"{name}.spice", deck)


# The trip bench's post line in the configuration ends with the time at which its test
# current is still zero.
def trip_zero_s(path=os.path.join(ROOT, "signoff", "wurx.toml")):
    with open(path, "rb") as stream:
        benches = tomllib.load(stream).get("bench", [])
    posts = [bench.get("post", "") for bench in benches if bench.get("name") == "trip"]
    if len(posts) != 1 or not posts[0].split():
        raise ModelError(f"{path} has no single trip bench with a post line")
    return spice.number(posts[0].split()[-1], f"the trip post line's zero time in {path}")


# TRIP
def trip(folder, header, netlist):
    path = bench_deck(folder, "trip", "WURX model trip run", header, netlist)
    spice.run(path, folder, "trip.log")
    result = subprocess.run(
        ["tclsh", os.path.join(ROOT, "benches", "measure.tcl"), "trip",
         os.path.join(folder, "trip.txt"), str(trip_zero_s())],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"trip measure failed: {result.stderr.strip()}")
    where = "the trip measure"
    return {name: spice.figure(result.stdout, f"{name}_mv", where) / 1e3
            for name in ("rise", "fall", "offset", "hyst")}


# The branch power of the detector_diff deck, which the model predicts at
def compared_dbm(path=os.path.join(ROOT, "benches", "detector_diff.spice")):
    with open(path) as stream:
        values = re.findall(r"(?mi)^\.param\s+pbranch\s*=\s*(\S+)", stream.read())
    if len(values) != 1:
        raise ModelError(f"{path} does not set pbranch once")
    return spice.number(values[0], f"pbranch in {path}")


# The detector_diff bench's option line and largest step, which the swing runs take too, so that
# the model's swing and the transistor run come from one solver
def solver(path=os.path.join(ROOT, "benches", "detector_diff.spice")):
    with open(path) as stream:
        text = stream.read()
    options = re.findall(r"(?mi)^\.option[ \t].*$", text)
    trans = re.findall(r"(?mi)^tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+(\S+)[ \t]*$", text)
    if len(options) != 1 or len(trans) != 1:
        raise ModelError(f"{path} does not hold one .option line and one tran with a largest step")
    return options[0].strip(), trans[0]


# TRANSISTOR RUN
# The detector_diff bench's own deck: one branch power on A from 0.1 us, B silent. vd is
# averaged over two late windows, and the run counts only when they agree.
def transistors(folder, header, netlist):
    path = bench_deck(folder, "detector_diff", "WURX model comparison, power on branch A",
                      header, netlist)
    log = spice.run(path, folder, "detector_diff.log")
    where = os.path.join(folder, "detector_diff.log")
    rest_v = spice.figure(log, "vd_rest", where)
    return settled(spice.figure(log, "vd_early", where) - rest_v,
                   spice.figure(log, "vd_late", where) - rest_v)


def settled(early_v, late_v):
    if late_v <= 0 or abs(late_v - early_v) > SETTLED * abs(late_v):
        raise ModelError(f"vd has not settled: {early_v * 1e3:.3f} mV, then {late_v * 1e3:.3f} mV")
    return late_v


def main():
    folder = setting("SIGNOFF_DIR")
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    temp_c = spice.number(setting("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    vdd = spice.number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")

    bias_v, current_ua, small_gain, gains, gate_v, output_v, current_a = characterise(
        folder, header, netlist, vdd)
    slope_n = 1.0 / (spice.log_slope(gate_v, current_a, bias_v, SLOPE_HALF_STEP)
                     * thermal_voltage(temp_c))
    trips = trip(folder, header, netlist)
    detector = Detector(gate_v, output_v, current_a, bias_v, SWING_DBM, gains)
    decision = Decision(trips["fall"], trips["hyst"])
    branch_dbm = compared_dbm()
    model_v = detector.difference(branch_dbm)
    threshold_dbm = wake_threshold(detector, decision)

    with open(os.path.join(folder, "model.json"), "w") as stream:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": temp_c,
                   "bias_v": bias_v, "slope_n": slope_n, "small_signal_gain": small_gain,
                   "swing_dbm": list(SWING_DBM), "swing_gain": gains,
                   "gate_v": gate_v, "output_v": output_v, "current_a": current_a, "current_ua": current_ua,
                   "fall_v": decision.fall_v, "hysteresis_v": decision.hysteresis_v,
                   "offset_v": trips["offset"]}, stream)

    transistor_v = transistors(folder, header, netlist)
    print(f"bias_v = {bias_v:.5f}")
    print(f"slope_n = {slope_n:.4f}")
    print(f"small_signal_gain = {small_gain:.4f}")
    for power_dbm, gain in zip(SWING_DBM, gains):
        print(f"swing_gain_m{-power_dbm}dbm = {gain:.4f}")  # m for minus
    print(f"gate_swing_mv = {detector.gate_swing(branch_dbm) * 1e3:.3f}")
    print(f"offset_mv = {trips['offset'] * 1e3:.4f}")
    print(f"hyst_mv = {decision.hysteresis_v * 1e3:.4f}")
    print(f"rise_mv = {decision.rise_v * 1e3:.4f}")
    print(f"current_ua = {current_ua:.4f}")
    print(f"threshold_dbm = {threshold_dbm:.3f}")
    print(f"model_diff_mv = {model_v * 1e3:.4f}")
    print(f"transistor_diff_mv = {transistor_v * 1e3:.4f}")
    print(f"det_diff_err_pct = {agreement_pct(model_v, transistor_v):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
