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
UPPER_CELLS = ["netlist/lonket_testcharge.spice", "netlist/lonket_channel.spice"]
CHANNEL_PATH = "xchan.xcsa"
POINTS_PER_DECADE = 50
FIRST_HZ = 10e-3
LAST_HZ = 10e9
SWEEP = f"dec {POINTS_PER_DECADE} {FIRST_HZ:g} {LAST_HZ:g}"

# Each break lists (instance, terminal index, node the terminal leaves, node it
# moves to). The probe's plus side is the moved node on the amplifier side.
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
}

# loop name, break used, level of rst
LOOPS = [
    ("main", "main", "low"),
    ("boost_n", "boost_n", "low"),
    ("boost_p", "boost_p", "low"),
    ("reset", "main", "high"),
]

# Each loop's gain at the lowest frequency must reach its floor. With its
# output cascode in triode the first cut gave 44.5 dB on the main loop and
# 12.6 dB on the nMOS boost loop, against more than 68 dB and 17 dB at every
# corner and crossing once every device is saturated.
DC_GAIN_FLOORS_DB = {"main": 55.0, "boost_n": 15.0, "boost_p": 15.0, "reset": 55.0}

# Devices of the amplifier that must be saturated, with the extra margin
# that each aims for. A device under its aim is printed, not failed.
SATURATED = {
    "XMin": 0.0, "XMref": 0.0, "XMtail": 0.05,
    "XMsa": 0.05, "XMsb": 0.05, "XMca": 0.0, "XMcb": 0.0,
    "XMpa": 0.05, "XMpb": 0.05, "XMpca": 0.0, "XMpcb": 0.0,
    "XMbnt": 0.0, "XMbna": 0.0, "XMbnb": 0.0, "XMbnla": 0.0, "XMbnlb": 0.0,
    "XMbp": 0.0, "XMbpl": 0.0, "XMbpa": 0.0, "XMbpla": 0.0,
}
QUANTITIES = ("vds", "vdss", "ids", "gm", "gds")
MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}

# The output is held this far above its rest for the full-scale point, by the
# main probe's DC value, so the loop still sets every other node.
FULL_SCALE_V = 0.2
POINTS = {"rest": 0.0, "full": FULL_SCALE_V}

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


def break_loops(netlist):
    """Return the cell netlist with every break point moved onto its probe."""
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

    # move the broken terminals
    body = lines[start + 1:end]
    for name, spec in BREAKS.items():
        for instance, terminal, old, new in spec["terminals"]:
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


def device_vector(instance, model, quantity):
    return f"@n.{CHANNEL_PATH}.{instance.lower()}.{MODELS[model]}[{quantity}]"


def point_file(point):
    return f"devices_{point}.txt"


def point_lines(devices):
    """Return control lines that write every device's quantities at each operating point."""
    main_dc = f"@v.{CHANNEL_PATH}.vprobe_main[dc]"
    lines = []
    for point, offset in POINTS.items():
        lines += [f"* {point} point", f"alter {main_dc} = {offset:g}", "op"]
        names = []
        for instance, model in devices.items():
            for quantity in QUANTITIES:
                name = f"{instance.lower()}_{quantity}"
                lines.append(f"let {name} = {device_vector(instance, model, quantity)}")
                names.append(name)
        lines.append(f"wrdata {point_file(point)} " + " ".join(names))
    lines.append(f"alter {main_dc} = 0")
    return lines


def control_block(devices):
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    saved = sorted({vector for name in BREAKS for vector in probe_vectors(name)})
    lines.append("save " + " ".join(saved) + " v(out) v(in)")
    lines += point_lines(devices)

    # rest levels, read back as a check of the operating point
    lines += ["op", "wrdata rest_low.txt v(out) v(in)"]
    level = "low"
    for loop, name, rst in LOOPS:
        if rst != level:
            lines += ["alter @vrst[dc] = $&rst_high", "op", "wrdata rest_high.txt v(out) v(in)"]
            level = rst
        voltage, current = probe_vectors(name)
        vsource = f"@v.{CHANNEL_PATH}.vprobe_{name}[acmag]"
        isource = f"@i.{CHANNEL_PATH}.iprobe_{name}[acmag]"
        lines += [
            f"* {loop} loop",
            f"alter {vsource} = 1",
            f"ac {SWEEP}",
            f"wrdata {result_file(loop, 'voltage')} {voltage} {current}",
            f"alter {vsource} = 0",
            f"alter {isource} = 1",
            f"ac {SWEEP}",
            f"wrdata {result_file(loop, 'current')} {voltage} {current}",
            f"alter {isource} = 0",
        ]
    lines += ["echo stability deck done", ".endc"]
    return "\n".join(lines)


def bench_deck(header, cells, devices, detector="10p", wafer=0.0):
    return f"""Lonket loop gains by Tian's method
.include {header}
.include {cells}
.param cdet={detector} wafer={wafer:g}
.csparam rst_high={{vdd}}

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

* detector and shaper input
Cdetector in 0 {{cdet}}
Cshaper out 0 1p

* wafer-test compensation, clear unless the run sets it
Vwafer wafer_source 0 {{wafer*vdd}}
Rwafer wafer_source wafer 1k

Xchan vdd 0 iref vref rst_n in out rst wafer inj b0 b1 b2 b3 b4 b5 b6 lonket_channel

{control_block(devices)}
.end
"""


REST_LOW = 0.2
REST_HIGH = 0.4
LOG_FILES = ("stability.log", "stability.err")
SINGULAR = re.compile(r"singular matrix:\s*check nodes?\s+(\S+)(?:\s+and\s+(\S+))?", re.IGNORECASE)


def log_text(folder):
    """Return ngspice's output and error streams of the bench, joined."""
    parts = []
    for name in LOG_FILES:
        path = Path(folder) / name
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        parts.append(path.read_text(errors="replace"))
    return "\n".join(parts)


def check_log(text, accepted=ACCEPTED_SINGULAR_PREFIX):
    """Fail on an unfinished run, an error, or a singular matrix outside the accepted nodes."""
    if "stability deck done" not in text:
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
    started = text.count("Starting dynamic gmin stepping")
    completed = text.count("Dynamic gmin stepping completed")
    if nodes and started == 0:
        raise BenchError("singular matrix with no gmin stepping after it")
    if started != completed:
        raise BenchError(f"gmin stepping started {started} times but completed {completed} times")

    # anything else that went wrong
    bad = [line.strip() for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
           or re.search(r"timestep too small|no convergence|gmin stepping failed|"
                        r"source stepping failed|transient op", line, re.IGNORECASE)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[0]}")
    return nodes


def saturated_devices(netlist):
    """Return {instance: model} of every device in SATURATED, as the amplifier cell declares it."""
    body = None
    for line in netlist.splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == AMPLIFIER:
            body = {}
        elif body is not None and tokens and tokens[0].lower() == ".ends":
            break
        elif body is not None and len(tokens) >= 6 and tokens[0][0] in "xX":
            body[tokens[0].lower()] = tokens[5]
    if body is None:
        raise BenchError(f"no .subckt {AMPLIFIER} in the cell netlist")
    devices = {}
    for instance in SATURATED:
        model = body.get(instance.lower())
        if model not in MODELS:
            raise BenchError(f"{AMPLIFIER} has no MOS instance {instance}")
        devices[instance] = model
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
    """Return [(instance, margin, aim)] with margin = vds - vdss in V, for every listed device."""
    rows = []
    for instance, aim in devices.items():
        values = table.get(instance.lower())
        if values is None or not all(quantity in values for quantity in QUANTITIES):
            raise BenchError(f"no complete operating point for {instance}")
        rows.append((instance, values["vds"] - values["vdss"], aim))
    return rows


def worst_margin(rows):
    """Return the smallest margin of [(instance, margin, aim)] rows."""
    if not rows:
        raise BenchError("no device margins to judge")
    return min(margin for _, margin, _ in rows)


def saturation_failures(point, rows):
    return [f"{instance} out of saturation at the {point} point, Vds {margin * 1e3:+.1f} mV from vdss"
            for instance, margin, _ in rows if margin < 0.0]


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


def read_run(folder, loop, injection, name):
    path = Path(folder) / result_file(loop, injection)
    vectors = measure.read_wrdata(path)
    voltage, current = probe_vectors(name)
    for vector in (voltage, current):
        if vector not in vectors:
            raise BenchError(f"{path}: no {vector} column")
    freq = np.real(next(iter(vectors.values())))
    expected = POINTS_PER_DECADE * round(math.log10(LAST_HZ / FIRST_HZ)) + 1
    if freq.size != expected or not math.isclose(freq[0], FIRST_HZ, rel_tol=1e-6) \
            or not math.isclose(freq[-1], LAST_HZ, rel_tol=1e-6):
        raise BenchError(f"{path}: sweep has {freq.size} points from {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return freq, vectors[voltage], vectors[current]


def loop_gain(folder, loop, name):
    freq, voltage_v, voltage_i = read_run(folder, loop, "voltage", name)
    check, current_v, current_i = read_run(folder, loop, "current", name)
    if not np.allclose(freq, check, rtol=1e-9):
        raise BenchError(f"{loop}: the two injections have different sweeps")
    return freq, tian_loop_gain(voltage_v, voltage_i, current_v, current_i)


def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not Path(header).is_file():
        raise BenchError(f"SIGNOFF_HEADER does not name a file: {header!r}")
    if not netlist or not Path(netlist).is_file():
        raise BenchError(f"SIGNOFF_NETLIST does not name a file: {netlist!r}")

    # write the broken copy and the deck
    text = Path(netlist).read_text()
    devices = saturated_devices(text)
    cells = folder / "loops.spice"
    cells.write_text(break_loops(text) + upper_cells())
    deck = folder / "stability.sp"
    detector = os.environ.get("SIGNOFF_CDET", "10p")
    wafer = float(os.environ.get("SIGNOFF_WAFER", "0"))
    deck.write_text(bench_deck(header, cells, devices, detector, wafer))
    stale = [result_file(loop, injection) for loop, _, _ in LOOPS for injection in ("voltage", "current")]
    for name in stale + [point_file(point) for point in POINTS]:
        (folder / name).unlink(missing_ok=True)

    # simulate every injection in one ngspice run
    print(f"stability: running ngspice on {deck}", file=sys.stderr)
    with open(folder / LOG_FILES[0], "w") as output, open(folder / LOG_FILES[1], "w") as errors:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=errors).returncode
    if status != 0:
        raise BenchError(f"ngspice exited with {status}; see {folder / LOG_FILES[0]}")
    for node in sorted(set(check_log(log_text(folder)))):
        print(f"stability: accepted a singular matrix at {node}, solved by gmin stepping", file=sys.stderr)
    for level in ("low", "high"):
        out, node_in = read_rest(folder / f"rest_{level}.txt")
        print(f"stability: rst {level}, out at {out:.4f} V, in at {node_in:.4f} V", file=sys.stderr)
        if not REST_LOW <= out <= REST_HIGH:
            raise BenchError(f"rst {level}: out rests at {out:.4f} V, outside {REST_LOW} to {REST_HIGH} V")

    # saturation margins at rest and at full scale
    failures = []
    worst = math.inf
    for point in POINTS:
        table = read_points(folder / point_file(point))
        rows = saturation_margins(table)
        print(f"stability: {point} point, Vds minus vdss of each device", file=sys.stderr)
        for instance, margin, aim in rows:
            values = table[instance.lower()]
            note = "  under its aim" if 0.0 <= margin < aim else ""
            print(f"stability:   {instance:7s} {margin * 1e3:+7.1f} mV  vds {values['vds']:.3f} V  "
                  f"id {values['ids'] * 1e6:8.3f} uA  gm/id {values['gm'] / values['ids']:5.1f}  "
                  f"gds {values['gds'] * 1e6:8.3f} uS{note}", file=sys.stderr)
        failures += saturation_failures(point, rows)
        worst = min(worst, worst_margin(rows))

    # combine the injections
    figures = {}
    for loop, name, _ in LOOPS:
        freq, gain = loop_gain(folder, loop, name)
        try:
            ugf, margin, low_db = loop_figures(freq, gain)
        except ValueError as error:
            raise BenchError(f"{loop} loop: {error}") from None
        figures[loop] = (margin, ugf, low_db)
        print(f"stability: {loop} loop crosses at {ugf / 1e6:.2f} MHz, margin {margin:.1f} deg, "
              f"DC gain {low_db:.1f} dB (floor {DC_GAIN_FLOORS_DB[loop]:g} dB)", file=sys.stderr)
    failures += gain_failures(figures)
    return figures, worst, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, worst, failures = run(folder.resolve())
    except (BenchError, ValueError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for loop, (margin, ugf, low_db) in figures.items():
        print(f"{loop}_pm_deg = {margin:.2f}")
        print(f"{loop}_ugf_mhz = {ugf / 1e6:.3f}")
        print(f"{loop}_dc_db = {low_db:.2f}")
    print(f"saturation_margin_mv = {worst * 1e3:.1f}")

    # a margin counts only where the operating point holds
    for failure in failures:
        print(f"stability: {failure}", file=sys.stderr)
    if failures:
        print(f"stability: {len(failures)} failures, so no figure stands", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
