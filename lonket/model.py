"""Behavioural model against the transistors"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from lonket import measure, post_dac, post_noise, post_sequence

ROOT = Path(__file__).resolve().parent.parent
UPPER_CELLS = "netlist/lonket_channel.spice"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOP = "benches/sequence_top.sv"
SEQUENCER = "rtl/lonket_sequencer.sv"

CODES = 128
CODE_BITS = 7
START_CODE = 7
CODE_STEP = 15
CODE_COUNT = 9

# detector pulses of the amplifier run, 5 ns of charge each
SMALL_CHARGE = 0.1e-12
FULL_CHARGE = 1.59e-12
RELEASE_TIME = 10e-6
SMALL_TIME = 15e-6
FULL_TIME = 30e-6
AMPLIFIER_STOP = 55e-6
STEP_DELAY = 0.3e-6

# codes of the injection run, each 3 us with the plate on vdac and 3 us on vss
INJECT_CODES = [0, 3, 7, 15, 22, 30, 37, 45, 52, 60, 67, 75, 82, 90, 97, 105, 112, 120, 127]
INJECT_HALF = 3e-6
HOLD_CAPACITANCE = 100e-9
CHARGE_SETTLE = 0.2e-6

# The comparison at rate 0 runs every code of the sequence bench. Rate 3 runs
# its ends and middle, codes 7, 67 and 127, to keep the bench's time.
COMPARE_CODES = {0: (15, 9), 3: (60, 3)}
COMPARE_START = 26e-6
STROBE_TIME = 14e-6

# Messages that make a run worthless, besides a non-zero exit. ngspice's
# transient fallback for an operating point leaves the rest filter and vraw
# unsettled: at slow it started the amplifier run with out 2.3 mV low and
# drifting, and the fit read a charge gain of 0.005 mV/pC at 0.1 pC.
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"no such command|unable to open|measure .* failed|failed!|transient op started",
                      re.IGNORECASE | re.MULTILINE)

# A deck whose operating point falls to the transient fallback runs again with
# a smaller shunt on every node, then smaller still. At slow the amplifier run
# fell to it at the corner's 10 TOhm and gmin stepping solved it at 1 TOhm,
# while the DAC levels fell to it at 1 TOhm and not at 10 TOhm.
FALLBACK = re.compile(r"transient op started", re.IGNORECASE)
RETRY_SHUNTS = (None, "1e12", "1e11")


class BenchError(Exception):
    pass


def upper_cells(root=ROOT):
    """Return the channel's upper level without its .include lines."""
    path = Path(root) / UPPER_CELLS
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    kept = [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(kept) + "\n"


def with_shunt(text, shunt):
    """Return the deck with a shunt ahead of its control block, after the corner's own options."""
    if shunt is None:
        return text
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".end")]
    if not found:
        raise BenchError("a deck with neither .control nor .end")
    lines.insert(found[0], f".option rshunt={shunt}")
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, shunts=RETRY_SHUNTS):
    """Run one deck in the bench's folder and return its log, again at a smaller shunt after a transient fallback."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for shunt in shunts:
        deck.write_text(with_shunt(text, shunt))
        print(f"model: running ngspice on {deck.name}" + (f" with a {shunt} Ohm shunt" if shunt else ""),
              file=sys.stderr)
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        output_text = log.read_text(errors="replace")
        if status == 0 and FALLBACK.search(output_text):
            print(f"model: {name}: an operating point fell to the transient fallback", file=sys.stderr)
            continue
        found = FAILURES.search(output_text)
        if status != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {status}"
            raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
        return output_text
    raise BenchError(f"{name}: every operating point fell to the transient fallback; see {log}")


def read_columns(path, names):
    vectors = measure.read_wrdata(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    scale = np.real(next(iter(vectors.values())))
    return scale, {name: np.real(vectors[name]) for name in names}


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


# decks

def supplies():
    return """* supply and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Cdecouple vdd 0 2n
Vref vref_source 0 {vref}
Rref vref_source vref 10
Iref 0 iref 5u
Rirefout iref 0 20meg
Cirefout iref 0 2p
"""


def shaper(node, prefix):
    return f"""* CR-RC shaper, 1 us, behind its 1 pF input
C{prefix}_load {node} 0 1p
E{prefix}_in {prefix}_a 0 {node} 0 1
C{prefix}_cr {prefix}_a {prefix}_b 1p
R{prefix}_cr {prefix}_b 0 1meg
E{prefix}_buf {prefix}_c 0 {prefix}_b 0 1
R{prefix}_rc {prefix}_c {prefix}_shaped 1meg
C{prefix}_rc {prefix}_shaped 0 1p
"""


def from_bench(name, includes):
    """Return a bench deck of the project with its netlist include swapped for the given files."""
    path = ROOT / "benches" / name
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".include ../netlist/")]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} netlist includes, expected one")
    lines[found[0]:found[0] + 1] = [f".include {item}" for item in includes]
    return "\n".join(lines) + "\n"


def pwl(points):
    return " ".join(f"{time:.6g} {level}" for time, level in points)


def inject_deck(header, netlist):
    edge = 150e-12
    inj = [(0.0, "{vdd}")]
    bits = [[(0.0, "0")] for _ in range(CODE_BITS)]
    for index, code in enumerate(INJECT_CODES):
        start = (2 * index + 1) * INJECT_HALF
        inj += [(start, "{vdd}"), (start + edge, "0"),
                (start + INJECT_HALF, "0"), (start + INJECT_HALF + edge, "{vdd}")]

        # change the code while the plate is on vss
        change = start - INJECT_HALF / 2
        for bit, level in enumerate(code_bits(code)):
            bits[bit] += [(change, bits[bit][-1][1]), (change + edge, "{vdd}" if level else "0")]
    sources = "\n".join(f"Vb{bit} b{bit}_d 0 pwl({pwl(points)})\nXbuf{bit} b{bit} b{bit}_d vdd 0 sg13g2_buf_1"
                        for bit, points in enumerate(bits))
    stop = (2 * len(INJECT_CODES) + 1) * INJECT_HALF
    return f"""Lonket model fit, injected charge
.include {header}
.include {netlist}
.include {STDCELLS}
Vdd vdd 0 {{vdd}}
Vref vref_source 0 {{vref}}
Rref vref_source vref 10

* logic through kit buffers
{sources}
Vinj inj_d 0 pwl({pwl(inj)})
Xbufinj inj inj_d vdd 0 sg13g2_buf_1

* input held at its rest by a large capacitor, whose step is the charge
Vhold hold_source 0 0.3
Rhold hold_source qout 10k
Chold qout 0 {HOLD_CAPACITANCE:g}
Xtc vdd 0 vref b0 b1 b2 b3 b4 b5 b6 inj vdac qout lonket_testcharge

.control
save v(vdac) v(inj) v(qout)
tran 2n {stop:.6g} 0 20n
let plate = v(vdac)
let inject = v(inj)
let held = v(qout)
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata inject.txt plate inject held
.endc
.end
"""


RATES = (0, 1, 2, 3)
COMPARED_RATES = (0, 3)


def rate_lines(rate):
    """Return the static rate lines, driven through 1 kOhm as the benches drive them."""
    if rate not in RATES:
        raise BenchError(f"no rate setting {rate!r}")
    levels = ["{vdd}" if rate >> bit & 1 else "0" for bit in range(2)]
    return "".join(f"Vrate{bit} rate{bit}_source 0 {level}\nRrate{bit} rate{bit}_source rate{bit} 1k\n"
                   for bit, level in enumerate(levels))


def run_name(stem, rate):
    return stem if rate == 0 else f"{stem}_rate{rate}"


def channel_lines(rate=0):
    return rate_lines(rate) + """* code at 0 and the plate on vss
Vrstn rstn_source 0 {vdd}
Rrstn rstn_source rst_n 1k
Vinj inj_source 0 {vdd}
Rinj inj_source inj 1k
Vcode code_source 0 0
Rb0 code_source b0 1k
Rb1 code_source b1 1k
Rb2 code_source b2 1k
Rb3 code_source b3 1k
Rb4 code_source b4 1k
Rb5 code_source b5 1k
Rb6 code_source b6 1k
Vwafer wafer 0 0
Covl ovl 0 5f
Xchannel vdd 0 iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6 lonket_channel
"""


def amplifier_deck(header, netlist, cells, rate=0):
    small = SMALL_CHARGE / 5e-9
    full = FULL_CHARGE / 5e-9
    return f"""Lonket model fit, charge amplifier
.include {header}
.include {netlist}
.include {cells}
.include {STDCELLS}
{supplies()}
* Reset opens through a kit buffer, as in the sequence, because the offset
* it leaves grows with the edge rate. Then a small and a full-scale pulse.
Vrst rst_d 0 pwl(0 {{vdd}} {RELEASE_TIME:.6g} {{vdd}} {RELEASE_TIME + 150e-12:.6g} 0)
Xbufrst rst rst_d vdd 0 sg13g2_buf_1
Cdetector in 0 10p
Ismall in 0 pulse(0 {small:.6g} {SMALL_TIME:.6g} 1n 1n 4n 1)
Ifull in 0 pulse(0 {full:.6g} {FULL_TIME:.6g} 1n 1n 4n 1)
{channel_lines(rate)}Cshaper out 0 1p

.control
save v(out)
tran 1n {AMPLIFIER_STOP:.6g} 0 20n
let csa = v(out)
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata {run_name("amplifier", rate)}.txt csa
.endc
.end
"""


def model_card(parameters):
    lines = [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return ".model channel_model lonket_channel\n" + "\n".join(lines) + "\n"


def compare_stop(rate):
    return COMPARE_START + STROBE_TIME * COMPARE_CODES[rate][1]


def compare_deck(header, netlist, cells, parameters, rate=0):
    step, count = COMPARE_CODES[rate]
    return f"""Lonket model against transistors
.include {header}
.include {netlist}
.include {cells}
.include {STDCELLS}
{supplies()}
* Tester clock, 2 MHz, through half supply at 250 ns and every 500 ns after,
* straight into the bridge, which alone reads it. Its 20 ns ramps leave the
* time step at most 2 ns where the bridge reads the crossing, and let it grow
* again within a few steps (the sequence bench's note on the clock).
Vclk clk 0 PULSE(0 {{vdd}} 240n 20n 20n 230n 500n)

* tester lines
Vrst_n rst_n_source 0 PWL(0 0 2u 0 2.01u {{vdd}})
Rrst_n rst_n_source rst_n 1k
Crst_n rst_n 0 0.5p
Vtest test_source 0 PWL(0 0 3u 0 3.01u {{vdd}})
Rtest test_source test 1k
Ctest test 0 0.5p

* Sequencer in Icarus, thresholds at half supply, code vector most significant bit first
Ain [clk rst_n test ovl_buf] [clk_d rst_n_d test_d ovl_d] logic_in
.model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=50p fall_delay=50p
Aseq [clk_d rst_n_d test_d ovl_d] [code6_d code5_d code4_d code3_d code2_d code1_d code0_d rst_d inj_d busy_d ovf_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["model_top.vvp"] delay=150p
Aout [code0_d code1_d code2_d code3_d code4_d code5_d code6_d rst_d inj_d] [d0 d1 d2 d3 d4 d5 d6 rst_l inj_l] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise=150p t_fall=150p

* kit buffers
Xbuf0 b0 d0 vdd 0 sg13g2_buf_1
Xbuf1 b1 d1 vdd 0 sg13g2_buf_1
Xbuf2 b2 d2 vdd 0 sg13g2_buf_1
Xbuf3 b3 d3 vdd 0 sg13g2_buf_1
Xbuf4 b4 d4 vdd 0 sg13g2_buf_1
Xbuf5 b5 d5 vdd 0 sg13g2_buf_1
Xbuf6 b6 d6 vdd 0 sg13g2_buf_1
Xbufrst rst rst_l vdd 0 sg13g2_buf_1
Xbufinj inj inj_l vdd 0 sg13g2_buf_1
Xbufovl ovl_buf ovl vdd 0 sg13g2_buf_1

* transistors, wafer-test compensation clear, the overload flag into the sequencer
Vwafer wafer 0 0
{rate_lines(rate)}Xchannel vdd 0 iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6 lonket_channel
Cdetector in 0 10p
{shaper("out", "tr")}
* model, reading the reference before its buffer
{model_card(parameters)}Nmodel vdd 0 vref_source b0 b1 b2 b3 b4 b5 b6 inj rst rate0 rate1 model_in model_out model_vdac model_ovl channel_model
Cmodel_ovl model_ovl 0 5f
Cmodel_detector model_in 0 10p
{shaper("model_out", "md")}
.control
shell iverilog -g2012 -s sequence_top -Psequence_top.STROBES=1 -Psequence_top.STEP={step} -Psequence_top.COUNT={count} -o model_top.vvp {ROOT / TOP} {ROOT / SEQUENCER}
save tr_shaped md_shaped inj rst b0 b1 b2 b3 b4 b5 b6
tran 10n {compare_stop(rate):.6g} 0 50n
let transistors = v(tr_shaped)
let model = v(md_shaped)
let inject = v(inj)
let reset = v(rst)
let bit0 = v(b0)
let bit1 = v(b1)
let bit2 = v(b2)
let bit3 = v(b3)
let bit4 = v(b4)
let bit5 = v(b5)
let bit6 = v(b6)
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata {run_name("compare", rate)}.txt transistors model inject reset bit0 bit1 bit2 bit3 bit4 bit5 bit6
.endc
.end
"""


# fits

def fit_weights(levels, vref):
    """Least-squares bit weights (fractions of vref) and offset (V) of the 128 levels."""
    levels = measure.vector(levels, "levels")
    if levels.size != CODES:
        raise ValueError(f"{levels.size} levels, expected {CODES}")
    design = np.array([code_bits(code) + [1] for code in range(CODES)], dtype=float)
    solution, *_ = np.linalg.lstsq(design, levels, rcond=None)
    weights = solution[:CODE_BITS] / vref
    if not np.all(weights > 0.0):
        raise ValueError(f"a bit weight is not positive: {weights}")
    worst = float(np.max(np.abs(design @ solution - levels)))
    return weights, float(solution[CODE_BITS]), worst


def injected_charges(time, plate, inject, held):
    """Return the plate level and the charge drawn from the held input at each rise of inj.

    That charge raises the amplifier's output. The hold capacitor recharges
    through 1 ms, which is negligible over the step.
    """
    threshold = 0.5 * float(np.max(inject))
    rises = post_sequence.crossings(time, inject, threshold, rising=True)
    levels, charges = [], []
    for edge in rises:
        window = (time >= edge - 0.5e-6) & (time <= edge - 0.05e-6)
        if not np.any(window):
            raise ValueError(f"no plate samples before the step at {edge * 1e6:.3f} us")
        levels.append(float(np.mean(plate[window])))
        before = np.interp(edge - 0.05e-6, time, held)
        after = np.interp(edge + CHARGE_SETTLE, time, held)
        charges.append(float((before - after) * HOLD_CAPACITANCE))
    return np.array(levels), np.array(charges)


def fit_injection(levels, charges):
    """Injection capacitance and switch charge from Q = C V + q."""
    levels = measure.vector(levels, "plate levels")
    charges = measure.vector(charges, "charges")
    if levels.size < 3 or np.ptp(levels) <= 0.0:
        raise ValueError("the injection fit needs at least three different plate levels")
    slope, intercept = np.polyfit(levels, charges, 1)
    if not slope > 0.0:
        raise ValueError(f"charge falls with the plate level ({slope * 1e12:.4f} pF)")
    worst = float(np.max(np.abs(slope * levels + intercept - charges)))
    return float(slope), float(intercept), worst


def decay_trace(time, start_time, start, rate, voltage):
    """v(t) of dv/dt = -D (1 - exp(-v/Vd)) from v(start_time) = start."""
    ratio = np.expm1(start / voltage) * np.exp(-(time - start_time) * rate / voltage)
    return voltage * np.log1p(ratio)


def fit_decay(windows):
    """Fit D and Vd to (time, excess) windows of a decaying output."""
    def residuals(logs):
        rate, voltage = np.exp(logs)
        parts = []
        for time, excess in windows:
            parts.append(decay_trace(time, time[0], excess[0], rate, voltage) - excess)
        return np.concatenate(parts) * 1e3

    guess = np.log([300.0, 0.03])
    result = optimize.least_squares(residuals, guess, x_scale=1.0, max_nfev=400)
    if not result.success:
        raise ValueError(f"the decay fit did not converge: {result.message}")
    rate, voltage = np.exp(result.x)
    worst_mv = float(np.max(np.abs(result.fun)))
    return float(rate), float(voltage), worst_mv


def amplifier_figures(time, csa):
    """Rest, reset offset, charge gain, rise time and decay law of the amplifier run."""
    def at(instant):
        return float(np.interp(instant, time, csa))

    rest = float(np.mean(csa[(time >= RELEASE_TIME - 2e-6) & (time <= RELEASE_TIME - 0.1e-6)]))

    # decay windows, taken against the level under rst
    windows = []
    for first, last in ((SMALL_TIME + 1e-6, FULL_TIME - 0.1e-6),
                        (FULL_TIME + 1e-6, AMPLIFIER_STOP)):
        chosen = (time >= first) & (time <= last)
        grid = np.linspace(first, last, 60)
        windows.append((grid, np.interp(grid, time[chosen], csa[chosen]) - rest))
    rate, voltage, fit_error_mv = fit_decay(windows)

    # Offset left by the reset switch and both steps, each traced back to its
    # instant along the fitted decay, since the model decays by the same law.
    def traced_back(instant, delay):
        excess = at(instant + delay) - rest
        return float(decay_trace(np.array([instant]), instant + delay, excess, rate, voltage)[0])

    offset = traced_back(RELEASE_TIME, 1e-6)
    small_step = traced_back(SMALL_TIME, STEP_DELAY) - (at(SMALL_TIME - 0.05e-6) - rest)
    full_base = at(FULL_TIME - 0.05e-6)
    full_step = traced_back(FULL_TIME, STEP_DELAY) - (full_base - rest)
    if not (small_step > 0.0 and full_step > 0.0):
        raise ValueError(f"output steps of {small_step * 1e3:.3f} and {full_step * 1e3:.3f} mV")
    low = post_sequence.crossings(time, csa, full_base + 0.1 * full_step, rising=True)
    high = post_sequence.crossings(time, csa, full_base + 0.9 * full_step, rising=True)
    low, high = low[low > FULL_TIME - 10e-9], high[high > FULL_TIME - 10e-9]
    if low.size == 0 or high.size == 0:
        raise ValueError("the full-scale step has no 10 or 90 % crossing")
    return {
        "v_rest": rest,
        "reset_offset": offset,
        "charge_gain": full_step / FULL_CHARGE,
        "small_gain": small_step / SMALL_CHARGE,
        "rise_time": float(high[0] - low[0]),
        "decay_rate": rate,
        "decay_voltage": voltage,
        "decay_fit_mv": fit_error_mv,
    }


def feedback_current(decay_rate, charge_gain):
    """Current of the feedback device at large steps, from the slope it gives."""
    return measure._positive(decay_rate, "decay_rate") / measure._positive(charge_gain, "charge_gain")


def pileup_rate(current):
    """Rate of full-scale events that the feedback current can carry away."""
    return measure._positive(current, "current") / FULL_CHARGE


def expected_codes(step=CODE_STEP, count=CODE_COUNT):
    return [START_CODE + step * index for index in range(count)]


def compare_peaks(time, waveforms, step=CODE_STEP, count=CODE_COUNT):
    """Return the codes and the transistor and model peaks of every strobe.

    Both sides take their baseline in the same window before the step.
    """
    edges, threshold = post_sequence.injection_edges(time, waveforms)
    codes = [post_sequence.code_at(time, waveforms, edge, threshold) for edge in edges]
    if codes != expected_codes(step, count):
        raise ValueError(f"strobe codes {codes}, expected {expected_codes(step, count)}")
    peaks = {"transistors": [], "model": []}
    for edge in edges:
        for side in peaks:
            peak, peak_time = measure.shaper_peak(
                time, waveforms[side], edge, edge + post_sequence.PEAK_STOP,
                edge + post_sequence.BASELINE_START, edge + post_sequence.BASELINE_STOP)
            margin = post_sequence.PEAK_MARGIN
            if not edge + margin < peak_time < edge + post_sequence.PEAK_STOP - margin:
                raise ValueError(f"{side}: no shaper peak after the step at {edge * 1e6:.3f} us")
            peaks[side].append(peak)
    return np.array(codes), np.array(peaks["transistors"]), np.array(peaks["model"])


def peak_error_pct(transistors, model):
    transistors = measure.vector(transistors, "transistor peaks")
    model = measure.vector(model, "model peaks")
    if transistors.size != model.size:
        raise ValueError(f"{transistors.size} transistor peaks but {model.size} model peaks")
    if not np.all(transistors > 0.0):
        raise ValueError("a transistor peak is not positive")
    errors = np.abs(model - transistors) / transistors * 100.0
    return float(np.max(errors)), errors


# bench

def corner_value(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not Path(header).is_file():
        raise BenchError(f"SIGNOFF_HEADER does not name a file: {header!r}")
    if not netlist or not Path(netlist).is_file():
        raise BenchError(f"SIGNOFF_NETLIST does not name a file: {netlist!r}")
    vref = corner_value("vref")
    cells = folder / "channel.spice"
    cells.write_text(upper_cells())
    stale = [post_dac.LEVELS_FILE, "inject.txt", post_noise.SPECTRA_FILE]
    stale += [f"{run_name(stem, rate)}.txt" for stem in ("amplifier", "compare") for rate in RATES]
    for name in stale:
        (folder / name).unlink(missing_ok=True)

    # DAC levels, from the dac bench's deck
    simulate(folder, "levels", from_bench("dac.sp", [header, netlist]))
    weights, dac_offset, dac_fit = fit_weights(post_dac.read_levels(folder / post_dac.LEVELS_FILE), vref)
    print(f"model: bit weights {np.round(weights * 128, 5).tolist()} of vref/128, offset "
          f"{dac_offset * 1e6:.2f} uV, worst level off the fit {dac_fit * 1e6:.2f} uV", file=sys.stderr)

    # injected charge
    simulate(folder, "inject", inject_deck(header, netlist))
    time, columns = read_columns(folder / "inject.txt", ["plate", "inject", "held"])
    plates, charges = injected_charges(time, columns["plate"], columns["inject"], columns["held"])
    if plates.size != len(INJECT_CODES):
        raise BenchError(f"{plates.size} injections, expected {len(INJECT_CODES)}")
    c_inj, q_switch, inject_fit = fit_injection(plates, charges)
    print(f"model: c_inj {c_inj * 1e12:.5f} pF, switch charge {q_switch * 1e15:.4f} fC, "
          f"worst charge off the fit {inject_fit * 1e15:.4f} fC", file=sys.stderr)

    # charge amplifier at each rate setting, which sets its own charge gain and decay law
    amplifiers = {}
    for rate in RATES:
        name = run_name("amplifier", rate)
        simulate(folder, name, amplifier_deck(header, netlist, cells, rate))
        time, columns = read_columns(folder / f"{name}.txt", ["csa"])
        amplifier = amplifiers[rate] = amplifier_figures(time, columns["csa"])
        print(f"model: rate {rate}, rest {amplifier['v_rest']:.4f} V, reset offset "
              f"{amplifier['reset_offset'] * 1e3:.4f} mV, gain {amplifier['charge_gain'] * 1e-9:.3f} mV/pC "
              f"({amplifier['small_gain'] * 1e-9:.3f} at 0.1 pC), rise {amplifier['rise_time'] * 1e9:.2f} ns, "
              f"decay {amplifier['decay_rate']:.1f} V/s over {amplifier['decay_voltage'] * 1e3:.2f} mV "
              f"(fit within {amplifier['decay_fit_mv']:.4f} mV)", file=sys.stderr)

    # noise
    simulate(folder, "noise", from_bench("noise.sp", [header, netlist, cells]))
    enc = post_noise.figures(post_noise.read_raw_ascii(folder / post_noise.SPECTRA_FILE))["enc_e"]
    print(f"model: ENC {enc:.1f} e", file=sys.stderr)

    # parameters of the model card
    parameters = {f"weight{bit}": weights[bit] for bit in range(CODE_BITS)}
    parameters.update(dac_offset=dac_offset, c_inj=c_inj, q_switch=q_switch, enc=enc)
    for name in ("charge_gain", "rise_time", "decay_rate", "decay_voltage", "v_rest", "reset_offset"):
        parameters[name] = amplifiers[0][name]
    for rate in RATES[1:]:
        for name in ("charge_gain", "decay_rate", "decay_voltage"):
            parameters[f"{name}{rate}"] = amplifiers[rate][name]
    (folder / "parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))

    # model against transistors over the sequencer's codes
    worst = {}
    for rate in COMPARED_RATES:
        name = run_name("compare", rate)
        simulate(folder, name, compare_deck(header, netlist, cells, parameters, rate))
        time, waveforms = read_columns(folder / f"{name}.txt", [
            "transistors", "model", "inject", "reset"] + [f"bit{bit}" for bit in range(CODE_BITS)])
        codes, transistors, model = compare_peaks(time, waveforms, *COMPARE_CODES[rate])
        worst[rate], errors = peak_error_pct(transistors, model)
        for code, tran_peak, model_peak, error in zip(codes, transistors, model, errors):
            print(f"model: rate {rate}, code {code:3d} transistors {tran_peak * 1e3:8.4f} mV, model "
                  f"{model_peak * 1e3:8.4f} mV, {error:6.3f} %", file=sys.stderr)
    return worst, parameters


def decay_of(parameters, rate):
    """Return the charge gain, decay rate and knee voltage of one rate setting from the model card."""
    suffix = "" if rate == 0 else str(rate)
    return tuple(parameters[f"{name}{suffix}"] for name in ("charge_gain", "decay_rate", "decay_voltage"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        worst, parameters = run(folder)
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"peak_error_pct = {worst[0]:.4f}")
    for rate in COMPARED_RATES[1:]:
        print(f"peak_error_rate{rate}_pct = {worst[rate]:.4f}")
    print(f"charge_gain_mv_per_pc = {parameters['charge_gain'] * 1e-9:.4f}")
    print(f"c_inj_pf = {parameters['c_inj'] * 1e12:.5f}")
    print(f"switch_charge_fc = {parameters['q_switch'] * 1e15:.4f}")
    print(f"reset_offset_mv = {parameters['reset_offset'] * 1e3:.4f}")
    for rate in RATES:
        rate_name = "" if rate == 0 else f"_rate{rate}"
        charge_gain, decay_rate, decay_voltage = decay_of(parameters, rate)
        current = feedback_current(decay_rate, charge_gain)
        print(f"decay_small{rate_name}_us = {decay_voltage / decay_rate * 1e6:.2f}")
        print(f"feedback_current{rate_name}_na = {current * 1e9:.3f}")
        print(f"pileup_rate{rate_name}_khz = {pileup_rate(current) * 1e-3:.3f}")
    print(f"model_enc_e = {parameters['enc']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
