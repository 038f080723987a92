"""Charge amplifier loop gains"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lonket import measure

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER = "lonket_csa"
# Every leaf block, the drawn test-charge generator included, comes from
# $SIGNOFF_NETLIST, so only the channel level is added.
UPPER_CELLS = ["netlist/lonket_channel.spice"]
CHANNEL_PATH = "xchan.xcsa"
# Every ac run solves its operating point again, which costs as much as 400
# points, so each loop takes one sweep. 25 points a decade give every margin of
# a whole signoff run within 0.07 deg of 50 points a decade.
POINTS_PER_DECADE = 25
FIRST_HZ = 10e-3
LAST_HZ = 10e9

# A mismatch sample checks what mismatch moves at DC: every saturation margin
# and each loop's gain at 10 mHz against its floor. Its sweeps take 2 points a
# decade, which still find each loop's unity crossing, and it prints no margin
# or crossover, which the nominal runs give at 25 points a decade.
SAMPLE_POINTS_PER_DECADE = 2


def sweep(points_per_decade=POINTS_PER_DECADE):
    return f"dec {points_per_decade} {FIRST_HZ:g} {LAST_HZ:g}"

# Each break lists (instance, terminal index, node the terminal leaves, node it
# moves to). The probe's plus side is the node on the driving side. Both mirror
# gates move, so the mirror break also opens the mirror's path to out. With
# XMpa's gate moved alone, the main loop holds mir and the diode loop shows
# only 2.5 dB at DC at tt.
BREAKS = {
    "main": {
        "terminals": [("XMcb", 1, "out", "out_amp"), ("XMpcb", 1, "out", "out_amp")],
        "amplifier": "out_amp",
        "rest": "out",
    },
    "boost_n": {
        "terminals": [("XMcb", 2, "gn", "gn_gate")],
        "amplifier": "gn",
        "rest": "gn_gate",
    },
    "boost_p": {
        "terminals": [("XMpcb", 2, "gp", "gp_gate")],
        "amplifier": "gp",
        "rest": "gp_gate",
    },
    "boost_pa": {
        "terminals": [("XMpca", 2, "gpa", "gpa_gate")],
        "amplifier": "gpa",
        "rest": "gpa_gate",
    },
    "mirror": {
        "terminals": [("XMpa", 2, "mir", "mir_gate"), ("XMpb", 2, "mir", "mir_gate")],
        "amplifier": "mir",
        "rest": "mir_gate",
    },
}

# loop name, break used, level of rst
LOOPS = [
    ("main", "main", "low"),
    ("boost_n", "boost_n", "low"),
    ("boost_p", "boost_p", "low"),
    ("boost_pa", "boost_pa", "low"),
    ("mirror", "mirror", "low"),
    ("reset", "main", "high"),
]
BOOST_LOOPS = ("boost_n", "boost_p", "boost_pa")

# Each loop's gain at the lowest frequency must reach its floor, which a
# broken operating point falls under. With its output cascode in triode the
# first cut gave 44.5 dB on the main loop and 12.6 dB on the nMOS boost loop,
# against more than 68 dB and 17 dB at every corner and crossing once every
# device is saturated. A loop that never reaches one, the mirror's included,
# has lost its operating point, so its missing crossing fails the run.
DC_GAIN_FLOORS_DB = {
    "main": 55.0,
    "boost_n": 15.0,
    "boost_p": 15.0,
    # 36.9 to 40.5 dB at tt, slow and fast; 2.2 dB at slow in a what-if with
    # XMpca a tenth as wide, which rails the amplifier with its load in triode
    "boost_pa": 30.0,
    # 35.6 to 37.7 dB at tt, slow and fast, set by XMca's drain resistance over
    # the folding sink; 29.8 dB at tt and 30.4 dB at fast in a what-if with the
    # folding level 70 to 80 mV low and the sinks 30 to 57 mV under vdss
    "mirror": 32.0,
    "reset": 55.0,
}

# Devices that must be saturated, with the extra margin that each aims for. A
# device under its aim is printed, not failed. Bias devices are named under
# the bias instance. Left out by design: the pseudo-resistors XMfb0 to XMfb7
# and XMfl, which sit near zero Vds; the switches XMrst, XMsrst, XMwaf, XMsw
# and each feedback copy's sink switch XMfbw and pull-up XMfbu; the rate
# decoder and the start-up logic of the bias (xbias.XMvn and the inverters and
# gates after it, and the delay's XMdr, XMds and XMdc, whose sink rests at
# zero Vds once the count is done), which switch rail to rail; the clamps
# XMcl, XMclp and XMclpa and the tail line's boost (xbias.XMtpb, XMtps,
# XMtcb, XMtnb, XMtns), which are off in readout; the sink of every idle
# feedback copy, whose switch leaves it disconnected with its drain near vss;
# and the overload comparator, whose devices sit off or in triode until out
# passes vovl.
#
# Diodes are left out too, because their Vds is their Vgs by construction. In
# weak inversion at 85 C that is under vdss (the followers XMfbr0 to XMfbr7
# and XMflr carry their nano-ampere current at 20 to 60 mV, xbias.XMod at
# 50 mV), which sets the ratio of each copy and is measured as the feedback
# current itself. The sink replica xbias.XMsn with its cascode xbias.XMsc is
# one such diode, since XMsc's drain sits at the sinks' Vgs.
SATURATED = {
    # input pair and tail
    "XMin": 0.0, "XMref": 0.0, "XMtail": 0.05,

    # folding sinks, cascodes and mirror
    "XMsa": 0.05, "XMsb": 0.05, "XMca": 0.0, "XMcb": 0.0,
    "XMpa": 0.05, "XMpb": 0.05, "XMpca": 0.0, "XMpcb": 0.0,

    # boost amplifiers
    "XMbnt": 0.0, "XMbna": 0.0, "XMbnb": 0.0, "XMbnla": 0.0, "XMbnlb": 0.0,
    "XMbp": 0.0, "XMbpl": 0.0, "XMbpa": 0.0, "XMbpla": 0.0,

    # nano-ampere sink of the rest filter; the feedback copies' sinks follow the rate
    "XMfls": 0.0,

    # bias mirror outputs and cascodes
    "xbias.XMtc": 0.0, "xbias.XMtn": 0.0,
    "xbias.XMns": 0.0, "xbias.XMnp": 0.0,
    "xbias.XMsp": 0.0, "xbias.XMcp": 0.0,

    # nano-ampere bias and the vref detector's pull-up
    "xbias.XMop": 0.0, "xbias.XMvm": 0.0, "xbias.XMvp": 0.0,
}
OUTPUT_STACK = ("XMsb", "XMcb", "XMpcb", "XMpb")
REST_FILTER_SINK = "XMfls"

# Feedback copies: rate r switches in the first 2**r of them
COPIES = 8
RATES = (0, 1, 2, 3)


def read_rate(text):
    """Return the rate setting from its parameter text, 0 to 3."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"rate {text!r} is not a number") from None
    if value not in RATES:
        raise BenchError(f"rate {text!r} is not one of {', '.join(map(str, RATES))}")
    return int(value)


def active_copies(rate):
    """Return the number of feedback copies that rate switches in."""
    if rate not in RATES:
        raise BenchError(f"rate {rate!r} is not one of {', '.join(map(str, RATES))}")
    return 2 ** rate


def feedback_sinks(rate):
    """Return the sinks of the active feedback copies at rate."""
    return tuple(f"XMfbs{copy}" for copy in range(active_copies(rate)))


def saturated_labels(rate):
    """Return {label: aim} of every device that must be saturated at rate."""
    labels = dict(SATURATED)
    labels.update({sink: 0.0 for sink in feedback_sinks(rate)})
    return labels


def nano_sinks(rate):
    return feedback_sinks(rate) + (REST_FILTER_SINK,)


def pull_ups(rate):
    """Return the gate pull-ups of the active feedback copies, which must stay off."""
    return tuple(f"XMfbu{copy}" for copy in range(active_copies(rate)))


def pull_up_leakage(table, rate):
    """Return the largest current of an active copy's pull-up over its sink's, in per cent."""
    shares = []
    for pull_up, sink in zip(pull_ups(rate), feedback_sinks(rate)):
        values = [table.get(device_key(label), {}).get("ids") for label in (pull_up, sink)]
        if None in values:
            raise BenchError(f"no current for {pull_up} or {sink}")
        if not values[1] > 0.0:
            raise BenchError(f"{sink} carries {values[1]:.3g} A")
        shares.append(abs(values[0]) / values[1] * 100.0)
    return max(shares)


# The reset switch's on-resistance is 1/gds with rst high, once out and in
# have settled together.
RESET_SWITCH = "XMrst"
SWITCH_FILE = "switch_high.txt"
SWITCH_MAX_VDS = 5e-3

# cell under each channel instance, where a bare device name is the amplifier's
BLOCKS = {"xcsa": AMPLIFIER, "xbias": "lonket_bias"}
QUANTITIES = ("vds", "vdss", "ids", "gm", "gds")
MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}

# The full-scale point holds out one full-scale step above in by a source in
# series with each active feedback copy's drain. The copies then carry only
# the leakage into in, so out, the cascode drains and the followers sit where a
# full-scale pulse puts them, while the loop still sets every other node. The
# step is measured first by a 1.59 pC pulse at the same corner (216 mV at
# fast), and the same sources read each copy's current into in.
FULL_SCALE_CHARGE = 1.59e-12
PULSE_WIDTH = 5e-9
PULSE_TIME = 0.2e-6
STEP_READ = 0.3e-6
#
# Each copy's source is a 0 V meter. The active copies' meters meet on
# in_step, one source Vstep above in, which a DC sweep takes from the rest
# point to the step in STEP_SWEEP increments, each solved from the last. An
# op at the full-scale point alone left out at in (0.341 V against 0.522 V)
# at slow through ngspice's transient fallback once every gmin and source
# stepping had failed, and the sweep reaches the same point as an op that
# converges (out within 0.1 uV, every device's Vds within 0.1 uV, at slow).
FULL_SCALE_HOLD = {
    "terminals": [(f"XMfb{copy}", 1, "in", f"in_held{copy}") for copy in range(COPIES)],
    "sources": [(f"Vfull{copy}", f"in_held{copy}") for copy in range(COPIES)],
    "step": ("Vstep", "in_step", "in"),
}
STEP_SWEEP = 8
POINTS = ("rest", "full")
STEP_FILE = "full_step.txt"
HOLD_FILE = "hold_{point}.txt"
STEP_RANGE = (0.1, 0.4)
HELD_TOLERANCE = 10e-6


# The first Newton step of an operating point can meet a singular matrix
# inside the test-charge generator, because its R-2R ladder floats while the
# switch gates still sit at the zero starting guess. Dynamic gmin stepping then
# solves it. Which ladder node ngspice names moves with the deck, and the
# extracted netlist names its nodes itself (xdac_n0, net_9_n0_43), so notes are
# accepted on nodes inside the generator's instance and nowhere else.
ACCEPTED_SINGULAR_PREFIX = "xchan.xtest."


class BenchError(Exception):
    pass


def tian_loop_gain(voltage_run_v, voltage_run_i, current_run_v, current_run_i):
    """Return the loop gain T from the two injections of Tian's probe.

    The formula is that of "Striving for Small-Signal Stability" (Tian and
    others), rearranged for one voltage and one current source. The probe is a voltage source from node x to the rest of the loop and a
    current source from ground into x. Each run drives one of them with unit
    AC and reads v(x) and the voltage source's branch current (flowing from x
    through the source). T is the return ratio, which is positive at DC for a
    negative-feedback loop, so the loop is unstable where T reaches -1.
    """
    a = np.asarray(voltage_run_v, dtype=complex)
    b = np.asarray(voltage_run_i, dtype=complex)
    c = np.asarray(current_run_v, dtype=complex)
    d = np.asarray(current_run_i, dtype=complex)
    if not (a.shape == b.shape == c.shape == d.shape) or a.ndim != 1 or a.size == 0:
        raise ValueError("the four probe vectors must be one-dimensional and of one length")
    if not all(np.all(np.isfinite(vector)) for vector in (a, b, c, d)):
        raise ValueError("a probe vector holds a value that is not finite")
    denominator = 2.0 * (b * c - a * d) + a + d
    return -1.0 / (1.0 - 1.0 / denominator)


def loop_figures(freq, gain):
    """Return (unity-gain frequency in Hz, phase margin in deg, low-frequency gain in dB).

    The phase is unwrapped from the lowest frequency, where a negative-feedback
    loop starts near 0 deg. The margin is 180 deg plus the phase at the first
    point where the magnitude falls through one.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise ValueError("frequency and loop gain must be one-dimensional, of one length and at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or loop gain holds a value that is not finite")
    if not np.all(np.diff(freq) > 0.0) or freq[0] <= 0.0:
        raise ValueError("frequency must be positive and increase strictly")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0.0):
        raise ValueError("loop gain is zero at some frequency")

    # Check the sign at the lowest frequency. A positive-feedback loop or a
    # sign slip in the probe arithmetic starts near 180 deg.
    if gain[0].real <= 0.0:
        raise ValueError(
            f"loop gain at {freq[0]:.3g} Hz has phase {math.degrees(np.angle(gain[0])):.1f} deg; "
            "a negative-feedback loop must start with a positive real part")

    # find the first crossing from above
    decibel = 20.0 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = decibel >= 0.0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        if above[0]:
            raise ValueError(f"loop gain stays above one up to {freq[-1]:.3g} Hz")
        raise ValueError(f"loop gain is below one already at {freq[0]:.3g} Hz")
    index = falls[0]

    # interpolate in log frequency
    span = decibel[index] - decibel[index + 1]
    share = decibel[index] / span
    log_freq = math.log10(freq[index]) + share * (math.log10(freq[index + 1]) - math.log10(freq[index]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return 10.0 ** log_freq, 180.0 + crossing_phase, float(decibel[0])


def break_loops(netlist, rate=0):
    """Return the cell netlist with every break point moved onto its probe.

    The active copies at rate hang from in_step, the idle ones from in.
    """
    active = active_copies(rate)
    lines = netlist.splitlines()
    start = end = None
    for number, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == AMPLIFIER:
            start = number
        elif start is not None and tokens and tokens[0].lower() == ".ends":
            end = number
            break
    if start is None or end is None:
        raise BenchError(f"no complete .subckt {AMPLIFIER} in the cell netlist")

    # move the broken terminals and the feedback device's drain
    body = lines[start + 1:end]
    moves = [(name, spec["terminals"]) for name, spec in BREAKS.items()]
    for name, terminals in moves + [("full-scale", FULL_SCALE_HOLD["terminals"])]:
        for instance, terminal, old, new in terminals:
            rows = [row for row, line in enumerate(body)
                    if line.split() and line.split()[0].lower() == instance.lower()]
            if len(rows) != 1:
                raise BenchError(f"{name} break: {len(rows)} instances named {instance} in {AMPLIFIER}")
            tokens = body[rows[0]].split()
            if len(tokens) <= terminal or tokens[terminal] != old:
                raise BenchError(f"{name} break: {instance} terminal {terminal} is not on {old}")
            tokens[terminal] = new
            body[rows[0]] = " ".join(tokens)

    # add the probes, closed at DC and silent until driven
    probes = ["* Tian probes"]
    for name, spec in BREAKS.items():
        probes.append(f"Vprobe_{name} {spec['amplifier']} {spec['rest']} dc 0 ac 0")
        probes.append(f"Iprobe_{name} 0 {spec['amplifier']} dc 0 ac 0")
    step, step_plus, step_minus = FULL_SCALE_HOLD["step"]
    for copy, (name, plus) in enumerate(FULL_SCALE_HOLD["sources"]):
        probes.append(f"{name} {plus} {step_plus if copy < active else step_minus} dc 0")
    probes.append(f"{step} {step_plus} {step_minus} dc 0")
    return "\n".join(lines[:start + 1] + body + probes + lines[end:]) + "\n"


def upper_cells(root=ROOT):
    """Return the channel's upper levels without their .include lines."""
    parts = []
    for relative in UPPER_CELLS:
        path = Path(root) / relative
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        kept = [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]
        parts.append("\n".join(kept))
    text = "\n".join(parts) + "\n"
    if not re.search(r"^\.subckt\s+lonket_channel\s", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError("lonket_channel is not defined in the upper cells")
    return text


def probe_vectors(name):
    spec = BREAKS[name]
    return f"v({CHANNEL_PATH}.{spec['amplifier']})", f"i(v.{CHANNEL_PATH}.vprobe_{name})"


def result_file(loop, injection):
    return f"{loop}_{injection}.txt"


def split_label(label):
    """Return (instance under the channel, device) of a device label such as xbias.XMref."""
    block, _, device = label.rpartition(".")
    block = block.lower() or "xcsa"
    if block not in BLOCKS or not device:
        raise BenchError(f"device {label!r} is not under a known block")
    return block, device


def device_key(label):
    """Return the vector prefix of a device label, xmin or xbias_xmref."""
    block, device = split_label(label)
    return device.lower() if block == "xcsa" else f"{block}_{device.lower()}"


def device_vector(label, model, quantity):
    block, device = split_label(label)
    return f"@n.xchan.{block}.{device.lower()}.{MODELS[model]}[{quantity}]"


def point_file(point):
    return f"devices_{point}.txt"


def hold_vectors():
    """Return each copy's meter current, which reads the last point of a sweep as of an op."""
    return [f"@v.{CHANNEL_PATH}.{name.lower()}[i]" for name, _ in FULL_SCALE_HOLD["sources"]]


def step_source():
    return f"v.{CHANNEL_PATH}.{FULL_SCALE_HOLD['step'][0].lower()}"


def step_lines():
    """Return control lines that measure the full-scale step and write it."""
    before = PULSE_TIME - 0.05e-6
    after = PULSE_TIME + STEP_READ
    return [
        "* full-scale step at this corner, at the pulse bench's 5 ns step",
        f"tran 1n {after + 0.1e-6:g} 0 5n",
        f"meas tran step_base find v(out) at={before:g}",
        f"meas tran step_settled find v(out) at={after:g}",
        "let full_step = step_settled - step_base",
        'set full_step = "$&full_step"',
        f"let step_increment = full_step / {STEP_SWEEP}",
        'set step_increment = "$&step_increment"',
    ]


def point_lines(devices):
    """Return control lines that write every device's quantities at each operating point.

    The rest point is an op, which also gives the rest level with rst low.
    The full-scale point is the last of a sweep of Vstep from the rest point,
    which moves only the active copies' drains; an idle copy's drain stays on
    in, where its leakage goes. The step that the sweep reached is written
    beside the step that the pulse measured.
    """
    step_node = FULL_SCALE_HOLD["step"][1]
    lines = []
    for point in POINTS:
        if point == "rest":
            lines += ["* rest point", "op", "wrdata rest_low.txt v(out) v(in)"]
        else:
            # The stop lies half an increment past the step, so that rounding
            # never drops the last point. The quantities go into a new plot,
            # whose scalars each file writes as one row.
            lines += ["* full-scale point, swept from the rest point",
                      "let step_stop = $full_step + $step_increment / 2",
                      'set step_stop = "$&step_stop"',
                      f"dc {step_source()} 0 $step_stop $step_increment",
                      "let last = length(v(out)) - 1",
                      f"let held_step = v({CHANNEL_PATH}.{step_node})[last] - v(in)[last]",
                      'set held_step = "$&held_step"',
                      "setplot new",
                      "let full_step = $full_step",
                      "let held_step = $held_step",
                      f"wrdata {STEP_FILE} full_step held_step"]
        names = []
        for label, model in devices.items():
            for quantity in QUANTITIES:
                name = f"{device_key(label)}_{quantity}"
                lines.append(f"let {name} = {device_vector(label, model, quantity)}")
                names.append(name)
        lines.append(f"wrdata {point_file(point)} " + " ".join(names))
        lines.append(f"wrdata {HOLD_FILE.format(point=point)} " + " ".join(hold_vectors()))
    lines.append(f"alter @{step_source()}[dc] = 0")
    return lines


def switch_lines(model):
    """Return control lines that write the reset switch's quantities at the present point."""
    lines = []
    for quantity in QUANTITIES:
        lines.append(f"let {device_key(RESET_SWITCH)}_{quantity} = {device_vector(RESET_SWITCH, model, quantity)}")
    names = " ".join(f"{device_key(RESET_SWITCH)}_{quantity}" for quantity in QUANTITIES)
    return lines + [f"wrdata {SWITCH_FILE} {names}"]


def control_block(devices, switch_model, points_per_decade=POINTS_PER_DECADE):
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    saved = sorted({vector for name in BREAKS for vector in probe_vectors(name)})
    step_node = f"v({CHANNEL_PATH}.{FULL_SCALE_HOLD['step'][1]})"
    lines.append("save " + " ".join(saved) + f" {step_node} v(out) v(in)")
    lines += step_lines()
    lines += point_lines(devices)

    # the loops at rest, with rst low and then high
    level = "low"
    for loop, name, rst in LOOPS:
        if rst != level:
            lines += ["alter @vrst[dc] = $&rst_high", "op", "wrdata rest_high.txt v(out) v(in)"]
            lines += switch_lines(switch_model)
            level = rst
        voltage, current = probe_vectors(name)
        vsource = f"@v.{CHANNEL_PATH}.vprobe_{name}[acmag]"
        isource = f"@i.{CHANNEL_PATH}.iprobe_{name}[acmag]"
        lines += [
            f"* {loop} loop",
            f"alter {vsource} = 1",
            f"ac {sweep(points_per_decade)}",
            f"wrdata {result_file(loop, 'voltage')} {voltage} {current}",
            f"alter {vsource} = 0",
            f"alter {isource} = 1",
            f"ac {sweep(points_per_decade)}",
            f"wrdata {result_file(loop, 'current')} {voltage} {current}",
            f"alter {isource} = 0",
        ]
    lines += ["echo stability deck done", ".endc"]
    return "\n".join(lines)


BENCH_SHUNT_OHMS = 1e11

# The rest point only starts the bench's points, so a first run that meets no
# solution tries the next shunt. From a zero guess at 100 GOhm, gmin and
# source stepping both failed in one mismatch sample at slow, which 200 GOhm,
# 1 TOhm and 50 GOhm each solved; the bench's own points then run at 100 GOhm
# from those nodes.
REST_POINT_SHUNTS_OHMS = (1e11, 1e12, 5e10)


def bench_deck(header, cells, devices, switch_model, detector="10p", wafer=0.0, rate=0,
               points_per_decade=POINTS_PER_DECADE, nodeset=None):
    """Return the bench's deck, which starts every operating point from nodeset when one is given."""
    start = f".include {nodeset}\n" if nodeset else ""
    return circuit(header, cells, detector, wafer, rate, start) + \
        control_block(devices, switch_model, points_per_decade) + "\n.end\n"


def rest_point_deck(header, cells, detector="10p", wafer=0.0, rate=0, shunt=BENCH_SHUNT_OHMS):
    """Return a deck that solves the rest point from scratch and writes its node voltages."""
    control = "\n".join([".control", "set num_threads=1", "op", f"wrnodev {REST_NODES_FILE}",
                          f"echo {REST_POINT_DONE}", ".endc"])
    return circuit(header, cells, detector, wafer, rate, "", shunt) + control + "\n.end\n"


def circuit(header, cells, detector, wafer, rate, start, shunt=BENCH_SHUNT_OHMS):
    return f"""Lonket loop gains by Tian's method
.include {header}
.include {cells}
{start}.param cdet={detector} wafer={wafer:g} rate={rate}
.csparam rst_high={{vdd}}

* A shunt on every node. The bench's points run at 100 GOhm, 10 pA at 1 V or
* 1 % of the nano-ampere sinks, which lets Newton solve the reset-high point;
* at 10 TOhm it failed at ss with bcs passives at -20 C once the rest divider's
* rppd units were added, and before that in one mismatch sample at slow. The
* first run, which only starts those points, may take another shunt.
.option rshunt={shunt:g}

* supply through package and bond wire, decoupled on the board
Vsupply vdd_source 0 {{vdd}}
Rsupply vdd_source vdd_board 0.5
Cboard vdd_board 0 100n
Lbond vdd_board vdd_pad 1n
Rbond vdd_pad vdd 0.2
Cdecouple vdd decouple_esr 1n
Rdecouple decouple_esr 0 0.2

* reference current from a cascoded mirror
Iref vdd iref 5u
Riref vdd iref 100Meg
Ciref iref 0 0.5p

* DAC reference buffer
Vref vref_source 0 {{vref}}
Rvref vref_source vref 10

* logic levels through driver resistance
Vrst_n rst_n_source 0 {{vdd}}
Rrst_n rst_n_source rst_n 1k
Vrst rst_source 0 0
Rrst rst_source rst 1k
Vinj inj_source 0 {{vdd}}
Rinj inj_source inj 1k
Vcode code_source 0 0
Rb0 code_source b0 1k
Rb1 code_source b1 1k
Rb2 code_source b2 1k
Rb3 code_source b3 1k
Rb4 code_source b4 1k
Rb5 code_source b5 1k
Rb6 code_source b6 1k

* detector with a full-scale pulse, and shaper input
Cdetector in 0 {{cdet}}
Ifull in 0 pulse(0 {FULL_SCALE_CHARGE / PULSE_WIDTH:g} {PULSE_TIME:g} 1n 1n {PULSE_WIDTH - 1e-9:g} 1)
Cshaper out 0 1p

* feedback rate
Vrate0 rate0_source 0 {{vdd*(rate-2*floor(rate/2))}}
Rrate0 rate0_source rate0 1k
Vrate1 rate1_source 0 {{vdd*floor(rate/2)}}
Rrate1 rate1_source rate1 1k

* wafer-test compensation, clear unless the run sets it
Vwafer wafer_source 0 {{wafer*vdd}}
Rwafer wafer_source wafer 1k

* overload flag into the sequencer's input
Covl ovl 0 5f
Xchan vdd 0 iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6 lonket_channel

"""


# Every op and every ac run solves its operating point from a zero guess,
# where the test-charge generator's ladder leaves the matrix singular, and
# dynamic gmin stepping then took about 1.6 s of each point's 2 s at tt, 22 of
# a sample's 32 s. So a first run solves the rest point once and writes its
# node voltages, and the bench's run starts every point from them as
# nodesets, which Newton then releases. A sample at tt took 2.9 s in place of
# 31 s, with every device's Vds within 2 uV and each loop's gain within
# 0.004 % of the run without nodesets.
REST_NODES_FILE = "rest_nodes.ic"
NODESET_FILE = "rest_nodeset.spice"
REST_POINT_DONE = "stability rest point done"
REST_POINT_LOGS = ("rest_point.log", "rest_point.err")
NODE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def nodesets(path):
    """Return .nodeset lines from the node voltages that wrnodev wrote, failing on a garbled file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = NODE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"{path}: unread line {line.strip()!r}")
        node, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}: node {node} is {text!r}, not a number") from None
        if not math.isfinite(value) or abs(value) > NODE_LIMIT_V:
            raise BenchError(f"{path}: node {node} at {value!r} V")
        lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise BenchError(f"{path}: no node voltages")
    return lines


NODE_LIMIT_V = 2.0


REST_LOW = 0.2
REST_HIGH = 0.4
LOG_FILES = ("stability.log", "stability.err")
SINGULAR = re.compile(r"singular matrix:\s*check nodes?\s+(\S+)(?:\s+and\s+(\S+))?", re.IGNORECASE)


def solve_rest_point(folder, header, cells, detector, wafer, rate, shunts=REST_POINT_SHUNTS_OHMS):
    """Solve the rest point from scratch, trying each shunt in turn, and return its nodesets."""
    first = folder / "rest_point.sp"
    failures = []
    for shunt in shunts:
        (folder / REST_NODES_FILE).unlink(missing_ok=True)
        first.write_text(rest_point_deck(header, cells, detector, wafer, rate, shunt))
        simulate(folder, first, REST_POINT_LOGS)
        try:
            nodes = check_log(log_text(folder, REST_POINT_LOGS), done=REST_POINT_DONE)
            starts = nodesets(folder / REST_NODES_FILE)
        except BenchError as error:
            failures.append(f"{shunt:g} Ohm: {error}")
            print(f"stability: the rest point at a {shunt:g} Ohm shunt gave no start: {error}", file=sys.stderr)
            continue
        for node in sorted(set(nodes)):
            print(f"stability: accepted a singular matrix at {node} in the rest point, solved by gmin stepping",
                  file=sys.stderr)
        print(f"stability: rest point solved with a {shunt:g} Ohm shunt", file=sys.stderr)
        return starts
    raise BenchError("no rest point at any shunt: " + "; ".join(failures))


def simulate(folder, deck, logs):
    """Run ngspice on deck in folder, its streams into the two log files."""
    print(f"stability: running ngspice on {deck}", file=sys.stderr)
    with open(folder / logs[0], "w") as output, open(folder / logs[1], "w") as errors:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=errors).returncode
    if status != 0:
        raise BenchError(f"ngspice exited with {status}; see {folder / logs[0]}")


def log_text(folder, logs=LOG_FILES):
    """Return ngspice's output and error streams of a run, joined."""
    parts = []
    for name in logs:
        path = Path(folder) / name
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        parts.append(path.read_text(errors="replace"))
    return "\n".join(parts)


# Each homotopy that ngspice starts on an operating point, in its order of
# fallback. A chain is solved when its last method completes. At fast, one
# mismatch sample left the ladder singular through both gmin methods, and
# source stepping then solved it.
HOMOTOPY = (
    ("dynamic gmin", "Starting dynamic gmin stepping", "Dynamic gmin stepping completed",
     "Dynamic gmin stepping failed"),
    ("true gmin", "Starting true gmin stepping", "True gmin stepping completed",
     "True gmin stepping failed"),
    ("source stepping", "Starting source stepping", "Source stepping completed",
     "Source stepping failed"),
)


def homotopy_chains(text):
    """Return [(methods tried, solved)] for every operating point that needed a homotopy."""
    order = [name for name, _, _, _ in HOMOTOPY]
    chains = []
    for line in text.lower().splitlines():
        for name, start, done, failed in HOMOTOPY:
            start, done, failed = start.lower(), done.lower(), failed.lower()
            last = chains[-1] if chains else None
            if start in line:
                # a method earlier in the fallback order begins the next operating point
                if last is None or last["state"] in ("solved", "unsolved") or (
                        last["state"] == "failed" and order.index(name) <= order.index(last["methods"][-1])):
                    if last is not None and last["state"] == "failed":
                        last["state"] = "unsolved"
                    chains.append({"methods": [name], "state": "running"})
                elif last["state"] == "failed":
                    last["methods"].append(name)
                    last["state"] = "running"
                else:
                    raise BenchError(f"{name} started while {last['methods'][-1]} was running")
            elif done in line or failed in line:
                if last is None or last["state"] != "running" or last["methods"][-1] != name:
                    raise BenchError(f"{name} ended without a start")
                last["state"] = "solved" if done in line else "failed"
    return [(tuple(chain["methods"]), chain["state"] == "solved") for chain in chains]


def check_log(text, accepted=ACCEPTED_SINGULAR_PREFIX, done="stability deck done"):
    """Fail on an unfinished run, an error, or a singular matrix outside the accepted nodes."""
    if done not in text:
        raise BenchError("ngspice did not finish the deck")

    # singular matrices, by node
    mentions = len(re.findall(r"singular matrix", text, re.IGNORECASE))
    notes = SINGULAR.findall(text)
    if len(notes) != mentions:
        raise BenchError(f"{mentions} singular-matrix notes, but only {len(notes)} name their node")
    nodes = [node for note in notes for node in note if node]
    others = sorted({node for node in nodes if not node.lower().startswith(accepted.lower())})
    if others:
        raise BenchError(f"singular matrix at {', '.join(others)}, which is not an accepted node")
    chains = homotopy_chains(text)
    if nodes and not chains:
        raise BenchError("singular matrix with no gmin stepping after it")
    for methods, solved in chains:
        if not solved:
            raise BenchError(f"an operating point was left unsolved after {', then '.join(methods)}")

    # anything else that went wrong
    bad = [line.strip() for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
           or re.search(r"timestep too small|no convergence|source stepping failed|transient op",
                        line, re.IGNORECASE)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[0]}")
    return nodes


def cell_devices(netlist):
    """Return {cell: {instance: model}} of every subcircuit in the netlist, instances in lower case."""
    cells = {}
    body = None
    for line in netlist.splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            body = cells.setdefault(tokens[1], {})
        elif tokens and tokens[0].lower() == ".ends":
            body = None
        elif body is not None and len(tokens) >= 6 and tokens[0][0] in "xX":
            body[tokens[0].lower()] = tokens[5]
    return cells


def saturated_devices(netlist, labels=SATURATED):
    """Return {label: model} of every listed device, as its cell declares it."""
    cells = cell_devices(netlist)
    devices = {}
    for label in labels:
        block, device = split_label(label)
        cell = BLOCKS[block]
        if cell not in cells:
            raise BenchError(f"no .subckt {cell} in the cell netlist")
        model = cells[cell].get(device.lower())
        if model not in MODELS:
            raise BenchError(f"{cell} has no MOS instance {device}")
        devices[label] = model
    return devices


def read_points(path):
    """Return {instance: {quantity: value}} from a device file, skipping '#' lines."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise BenchError(f"{path}: expected one header and one row of equal length")
    table = {}
    for name, token in zip(lines[0][1:], lines[1][1:]):
        try:
            value = float(token)
        except ValueError:
            raise BenchError(f"{path}: {name} is {token!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}: {name} is not finite")
        instance, _, quantity = name.rpartition("_")
        table.setdefault(instance, {})[quantity] = value
    return table


def saturation_margins(table, devices=SATURATED):
    """Return [(label, margin, aim)] with margin = vds - vdss in V, for every listed device."""
    rows = []
    for label, aim in devices.items():
        values = table.get(device_key(label))
        if values is None or not all(quantity in values for quantity in QUANTITIES):
            raise BenchError(f"no complete operating point for {label}")
        rows.append((label, values["vds"] - values["vdss"], aim))
    return rows


def worst_margin(rows):
    """Return the smallest margin of [(label, margin, aim)] rows."""
    if not rows:
        raise BenchError("no device margins to judge")
    return min(margin for _, margin, _ in rows)


def group_margin(rows, group):
    """Return the smallest margin of the devices in group, each of which must have a row."""
    margins = {label: margin for label, margin, _ in rows}
    missing = [label for label in group if label not in margins]
    if missing or not group:
        raise BenchError(f"no margin for {', '.join(missing) or 'an empty group'}")
    return min(margins[label] for label in group)


def feedback_currents(tables, sinks=feedback_sinks(0)):
    """Return the active followers' sink current at rest and at full scale in A, summed, and full over rest."""
    if not sinks:
        raise BenchError("no feedback sink to read")
    currents = []
    for point in POINTS:
        total = 0.0
        for sink in sinks:
            values = tables.get(point, {}).get(device_key(sink))
            if values is None or "ids" not in values:
                raise BenchError(f"no current for {sink} at the {point} point")
            if not values["ids"] > 0.0:
                raise BenchError(f"{sink} carries {values['ids']:.3g} A at the {point} point")
            total += values["ids"]
        currents.append(total)
    rest, full = currents
    return rest, full, full / rest


def read_step(path):
    """Return the full-scale step in V that the deck measured."""
    vectors = measure.read_wrdata(path)
    if "full_step" not in vectors:
        raise BenchError(f"{path}: no full_step column")
    step = float(np.real(vectors["full_step"][0]))
    low, high = STEP_RANGE
    if not low <= step <= high:
        raise BenchError(f"{path}: a full-scale step of {step:.4g} V is outside {low:g} to {high:g} V")
    if "held_step" not in vectors:
        raise BenchError(f"{path}: no held_step column")
    held = float(np.real(vectors["held_step"][0]))
    if not abs(held - step) <= HELD_TOLERANCE:
        raise BenchError(f"{path}: the sweep held out {held * 1e3:.4f} mV above in, "
                         f"not the full-scale step of {step * 1e3:.4f} mV")
    return step


def read_holds(path):
    """Return each feedback copy's current into in, in A, from a hold file."""
    vectors = measure.read_wrdata(path)
    currents = []
    for vector in hold_vectors():
        if vector not in vectors:
            raise BenchError(f"{path}: no {vector} column")
        value = float(np.real(vectors[vector][0]))
        if not math.isfinite(value):
            raise BenchError(f"{path}: {vector} is not finite")
        currents.append(value)
    return currents


def idle_current(currents, rate):
    """Return the current that the idle copies put into in, in A (zero at rate 3)."""
    if len(currents) != COPIES:
        raise BenchError(f"{len(currents)} copy currents, not {COPIES}")
    return sum(currents[active_copies(rate):])


def switch_resistance(table, switch=RESET_SWITCH):
    """Return 1/gds of the closed reset switch in Ohm."""
    values = table.get(device_key(switch))
    if values is None or not all(quantity in values for quantity in QUANTITIES):
        raise BenchError(f"no complete operating point for {switch} with rst high")
    if abs(values["vds"]) > SWITCH_MAX_VDS:
        raise BenchError(f"{switch} has {values['vds'] * 1e3:.2f} mV across it with rst high, "
                         f"so 1/gds is not its on-resistance")
    if not values["gds"] > 0.0:
        raise BenchError(f"{switch} has a gds of {values['gds']:.3g} S with rst high")
    return 1.0 / values["gds"]


def loop_summary(figures):
    """Return the lowest boost crossover over the main loop's, and the lowest margin of every loop."""
    missing = [loop for loop, _, _ in LOOPS if loop not in figures]
    if missing:
        raise BenchError(f"no figures for the {', '.join(missing)} loop")
    boost = min(figures[loop][1] for loop in BOOST_LOOPS)
    return boost / figures["main"][1], min(figures[loop][0] for loop, _, _ in LOOPS)


def saturation_failures(point, rows):
    return [f"{label} out of saturation at the {point} point, Vds {margin * 1e3:+.1f} mV from vdss"
            for label, margin, _ in rows if margin < 0.0]


def gain_failures(figures, floors=DC_GAIN_FLOORS_DB):
    """Return a message for every loop whose low-frequency gain is under its floor."""
    failures = []
    for loop, floor in floors.items():
        if loop not in figures:
            failures.append(f"{loop} loop has no figure")
        elif not figures[loop][2] >= floor:
            failures.append(f"{loop} loop DC gain {figures[loop][2]:.1f} dB is under its {floor:g} dB floor")
    return failures


def read_rest(path):
    vectors = measure.read_wrdata(path)
    for name in ("v(out)", "v(in)"):
        if name not in vectors:
            raise BenchError(f"{path}: no {name} column")
    return float(np.real(vectors["v(out)"][0])), float(np.real(vectors["v(in)"][0]))


def read_run(folder, loop, injection, name, points_per_decade=POINTS_PER_DECADE):
    path = Path(folder) / result_file(loop, injection)
    vectors = measure.read_wrdata(path)
    voltage, current = probe_vectors(name)
    for vector in (voltage, current):
        if vector not in vectors:
            raise BenchError(f"{path}: no {vector} column")
    freq = np.real(next(iter(vectors.values())))
    expected = points_per_decade * round(math.log10(LAST_HZ / FIRST_HZ)) + 1
    if freq.size != expected or not math.isclose(freq[0], FIRST_HZ, rel_tol=1e-6) \
            or not math.isclose(freq[-1], LAST_HZ, rel_tol=1e-6):
        raise BenchError(f"{path}: sweep has {freq.size} points from {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return freq, vectors[voltage], vectors[current]


def loop_gain(folder, loop, name, points_per_decade=POINTS_PER_DECADE):
    freq, voltage_v, voltage_i = read_run(folder, loop, "voltage", name, points_per_decade)
    check, current_v, current_i = read_run(folder, loop, "current", name, points_per_decade)
    if not np.allclose(freq, check, rtol=1e-9):
        raise BenchError(f"{loop}: the two injections have different sweeps")
    return freq, tian_loop_gain(voltage_v, voltage_i, current_v, current_i)


def scaled(value, unit):
    """Return a current or conductance in micro units, or in nano units under one micro."""
    if abs(value) >= 1e-6:
        return f"{value * 1e6:8.3f} u{unit}"
    return f"{value * 1e9:8.3f} n{unit}"


def run(folder):
    """Simulate the bench in folder; return [(figure, value, format)] and the failures."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not Path(header).is_file():
        raise BenchError(f"SIGNOFF_HEADER does not name a file: {header!r}")
    if not netlist or not Path(netlist).is_file():
        raise BenchError(f"SIGNOFF_NETLIST does not name a file: {netlist!r}")

    # write the broken copy and the deck
    rate = read_rate(os.environ.get("SIGNOFF_RATE", "0"))
    labels = saturated_labels(rate)
    text = Path(netlist).read_text()
    devices = saturated_devices(text, labels)
    devices.update(saturated_devices(text, pull_ups(rate)))
    switch_model = saturated_devices(text, [RESET_SWITCH])[RESET_SWITCH]
    cells = folder / "loops.spice"
    cells.write_text(break_loops(text, rate) + upper_cells())
    detector = os.environ.get("SIGNOFF_CDET", "10p")
    wafer = float(os.environ.get("SIGNOFF_WAFER", "0"))
    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    points_per_decade = SAMPLE_POINTS_PER_DECADE if sampled else POINTS_PER_DECADE
    stale = [result_file(loop, injection) for loop, _, _ in LOOPS for injection in ("voltage", "current")]
    stale += [HOLD_FILE.format(point=point) for point in POINTS] + [STEP_FILE, REST_NODES_FILE, NODESET_FILE]
    for name in stale + [point_file(point) for point in POINTS] + [SWITCH_FILE]:
        (folder / name).unlink(missing_ok=True)
    print(f"stability: detector {detector}, wafer {wafer:g}, rate {rate}, "
          f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}", file=sys.stderr)

    # the rest point from scratch, whose node voltages start the bench's points
    starts = solve_rest_point(folder, header, cells, detector, wafer, rate)
    (folder / NODESET_FILE).write_text("\n".join(starts) + "\n")
    print(f"stability: {len(starts)} nodes of the rest point start every operating point", file=sys.stderr)

    # every injection in one ngspice run
    deck = folder / "stability.sp"
    deck.write_text(bench_deck(header, cells, devices, switch_model, detector, wafer, rate, points_per_decade,
                               folder / NODESET_FILE))
    simulate(folder, deck, LOG_FILES)
    for node in sorted(set(check_log(log_text(folder)))):
        print(f"stability: accepted a singular matrix at {node}, solved by gmin stepping", file=sys.stderr)
    for level in ("low", "high"):
        out, node_in = read_rest(folder / f"rest_{level}.txt")
        print(f"stability: rst {level}, out at {out:.4f} V, in at {node_in:.4f} V", file=sys.stderr)
        if not REST_LOW <= out <= REST_HIGH:
            raise BenchError(f"rst {level}: out rests at {out:.4f} V, outside {REST_LOW} to {REST_HIGH} V")

    step = read_step(folder / STEP_FILE)
    print(f"stability: full-scale step {step * 1e3:.2f} mV, where the full-scale point holds out", file=sys.stderr)

    # saturation margins at rest and at full scale
    failures = []
    holds = {}
    tables = {}
    margins = {"saturation": [], "output_stack": [], "nano_sink": []}
    for point in POINTS:
        table = tables[point] = read_points(folder / point_file(point))
        rows = saturation_margins(table, labels)
        print(f"stability: {point} point, Vds minus vdss of each device", file=sys.stderr)
        for label, margin, aim in rows:
            values = table[device_key(label)]
            note = "  under its aim" if 0.0 <= margin < aim else ""
            print(f"stability:   {label:13s} {margin * 1e3:+7.1f} mV  vds {values['vds']:.3f} V  "
                  f"id {scaled(values['ids'], 'A')}  gm/id {values['gm'] / values['ids']:5.1f}  "
                  f"gds {scaled(values['gds'], 'S')}{note}", file=sys.stderr)
        failures += saturation_failures(point, rows)
        stack, nano = group_margin(rows, OUTPUT_STACK), group_margin(rows, nano_sinks(rate))
        print(f"stability: {point} point, output stack {stack * 1e3:+.1f} mV, nano-ampere sinks "
              f"{nano * 1e3:+.1f} mV", file=sys.stderr)
        margins["saturation"].append(worst_margin(rows))
        margins["output_stack"].append(stack)
        margins["nano_sink"].append(nano)
        holds[point] = read_holds(folder / HOLD_FILE.format(point=point))
        print(f"stability: {point} point, current into in of each feedback copy "
              + " ".join(f"{current * 1e12:.1f}" for current in holds[point]) + " pA", file=sys.stderr)
    leakage = pull_up_leakage(tables["rest"], rate)
    print(f"stability: the active copies' pull-ups leak at most {leakage:.3f} % of their sinks' current at rest",
          file=sys.stderr)
    rest, full, ratio = feedback_currents(tables, feedback_sinks(rate))
    print(f"stability: {active_copies(rate)} feedback sinks carry {rest * 1e9:.3f} nA at rest, "
          f"{full * 1e9:.3f} nA at full scale", file=sys.stderr)
    idle_rest, idle_full = (idle_current(holds[point], rate) for point in POINTS)
    print(f"stability: {COPIES - active_copies(rate)} idle copies put {idle_rest * 1e9:.4f} nA into in at rest, "
          f"{idle_full * 1e9:.4f} nA at full scale", file=sys.stderr)
    switch = switch_resistance(read_points(folder / SWITCH_FILE))
    print(f"stability: reset switch {switch:.2f} Ohm with rst high", file=sys.stderr)

    # combine the injections
    figures = {}
    for loop, name, _ in LOOPS:
        freq, gain = loop_gain(folder, loop, name, points_per_decade)
        try:
            ugf, margin, low_db = loop_figures(freq, gain)
        except ValueError as error:
            raise BenchError(f"{loop} loop: {error}") from None
        figures[loop] = (margin, ugf, low_db)
        if sampled:
            print(f"stability: {loop} loop crosses unity, DC gain {low_db:.1f} dB "
                  f"(floor {DC_GAIN_FLOORS_DB[loop]:g} dB)", file=sys.stderr)
        else:
            print(f"stability: {loop} loop crosses at {ugf / 1e6:.2f} MHz, margin {margin:.1f} deg, "
                  f"DC gain {low_db:.1f} dB (floor {DC_GAIN_FLOORS_DB[loop]:g} dB)", file=sys.stderr)
    failures += gain_failures(figures)
    boost_over_main, worst_pm = loop_summary(figures)
    if sampled:
        print(f"stability: a mismatch sample, swept at {points_per_decade} points a decade; "
              f"its margins and crossovers are not printed", file=sys.stderr)

    # figures in print order
    results = []
    for loop, (margin, ugf, low_db) in figures.items():
        if not sampled:
            results += [(f"{loop}_pm_deg", margin, ".2f"), (f"{loop}_ugf_mhz", ugf / 1e6, ".3f")]
        results.append((f"{loop}_dc_db", low_db, ".2f"))
    if not sampled:
        results += [("boost_over_main", boost_over_main, ".3f"), ("worst_pm_deg", worst_pm, ".2f")]
    for group, values in margins.items():
        results.append((f"{group}_margin_mv", min(values) * 1e3, ".1f"))
        if group != "saturation":
            results += [(f"{group}_margin_{point}_mv", value * 1e3, ".1f") for point, value in zip(POINTS, values)]
    results += [("feedback_rest_na", rest * 1e9, ".3f"), ("feedback_full_na", full * 1e9, ".3f"),
                ("feedback_full_ratio", ratio, ".4f"), ("idle_in_na", idle_rest * 1e9, ".4f"),
                ("idle_in_full_na", idle_full * 1e9, ".4f"),
                ("pull_up_leak_pct", leakage, ".3f"), ("full_step_mv", step * 1e3, ".2f"),
                ("reset_switch_ohm", switch, ".2f")]
    return results, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results, failures = run(folder.resolve())
    except (BenchError, ValueError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, value, form in results:
        print(f"{name} = {value:{form}}")

    # a margin counts only where the operating point holds
    for failure in failures:
        print(f"stability: {failure}", file=sys.stderr)
    if failures:
        print(f"stability: {len(failures)} failures, so no figure stands", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
