"""Sequencer checks on simulated waveforms"""

import math
import re
from dataclasses import dataclass, field

import numpy as np
from scipy import signal as signal_filter

from lonket import measure

COLUMNS = ("supply", "clock", "reset_n", "test", "setting", "reset", "inject",
           "bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "bit6", "csa", "shaper_cr", "shaper")
ANALOG = ("supply", "csa", "shaper_cr", "shaper")
BITS = tuple(f"bit{bit}" for bit in range(7))

# Sequencer timing in clock cycles, edges counted from the edge that raises rst
BOOT_CYCLES = 40
STROBE_CYCLES = 28
RESET_OPEN_EDGE = 20
STEP_EDGE = 22
CLOSE_CYCLES = 4

# The tester's test line passes two synchroniser flops, so the machine acts
# on the third rising edge after it changes.
SYNC_EDGES = 3

# Transitions this long after a rising clock edge belong to it. Anything
# later is asynchronous and is allowed only just after rst_n falls.
EDGE_DELAY = 20e-9
ASYNC_DELAY = 20e-9
TIMING_SLACK = 10e-9
SUPPLY_READY = 0.95

# Peak windows around each charge step, those of the sequence bench
BASELINE_START = -0.25e-6
BASELINE_STOP = -0.02e-6
PEAK_STOP = 2.5e-6

# The prediction starts 20.5 cycles before the step, under the strobe's reset
# and before inj falls, from the simulated output and shaper state there.
PREDICTION_START = -10.25e-6
PREDICTION_STEP = 1e-9
SHAPER_TAU = 1e-6

# A peak may differ from its prediction by a quarter of one code's peak, so a
# code one off fails anywhere on the scale. On a clean run the two agree within
# 0.06 LSB, the largest where a reset cuts a pulse short.
PEAK_TOLERANCE_LSB = 0.25


@dataclass(frozen=True)
class Setting:
    start_code: int
    code_step: int
    code_count: int
    strobe_count: int

    def codes(self):
        """Return the code of every strobe of a whole run, in firing order."""
        codes = []
        for index in range(self.code_count):
            code = (self.start_code + index * self.code_step) % 128
            codes += [code] * self.strobe_count
        return codes


# the register settings of benches/logic_top.sv, by the level of its setting line
SETTINGS = {0: Setting(7, 15, 9, 2), 1: Setting(3, 41, 4, 2)}


@dataclass(frozen=True)
class Failure:
    time: float
    rule: str
    detail: str

    def __str__(self):
        return f"{self.time * 1e6:10.4f} us  {self.rule}: {self.detail}"


@dataclass
class Line:
    """A logic signal as its level at the start and its transitions."""
    name: str
    initial: bool
    times: np.ndarray
    rising: np.ndarray

    def level(self, instant):
        index = int(np.searchsorted(self.times, instant, side="right"))
        return bool(self.rising[index - 1]) if index > 0 else self.initial

    def levels(self, instants):
        indices = np.searchsorted(self.times, instants, side="right")
        return np.where(indices > 0, self.rising[np.maximum(indices - 1, 0)], self.initial)

    def last_change(self, instant, rising=None):
        """Return the time of the latest transition at or before instant, or -inf."""
        mask = self.times <= instant
        if rising is not None:
            mask &= self.rising == rising
        return float(self.times[mask][-1]) if np.any(mask) else -math.inf

    def changes(self, start, stop, rising=None):
        mask = (self.times > start) & (self.times < stop)
        if rising is not None:
            mask &= self.rising == rising
        return self.times[mask]


@dataclass
class Run:
    start_edge: int
    setting: Setting
    end: int
    expected_steps: list
    aborted_at: float = None
    steps: list = field(default_factory=list)


@dataclass
class Result:
    failures: list
    runs: list
    peaks: list


def read_table(path):
    """Return time and the named columns of a logic bench wrdata file."""
    vectors = measure.read_wrdata(path)
    missing = [name for name in COLUMNS if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    time = np.real(next(iter(vectors.values())))
    if time.size < 3:
        raise ValueError(f"{path}: only {time.size} time points")
    if not np.all(np.diff(time) > 0.0):
        raise ValueError(f"{path}: time does not increase strictly")
    return time, {name: np.real(vectors[name]) for name in COLUMNS}


def read_model_card(path, model="chan"):
    """Return the parameters of the deck's .model card for the channel."""
    text = open(path, encoding="utf-8").read()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.model\s+{model}\s+lonket_channel\b(.*)$", joined,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{path}: no .model {model} lonket_channel card")
    parameters = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)):
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise ValueError(f"{path}: model parameter {name} is {value!r}, not a number") from None
    needed = ("charge_gain", "c_inj", "v_rest", "rise_time", "decay_rate", "decay_voltage",
              "reset_offset", "reset_time", "dac_offset", "q_switch") + \
        tuple(f"weight{bit}" for bit in range(7))
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise ValueError(f"{path}: the model card does not set {', '.join(missing)}")
    return parameters


def crossings(time, signal, threshold):
    """Return (times, rising) of every interpolated crossing of threshold."""
    above = signal >= threshold
    indices = np.flatnonzero(above[:-1] != above[1:])
    before, after = signal[indices], signal[indices + 1]
    share = (threshold - before) / (after - before)
    times = time[indices] + share * (time[indices + 1] - time[indices])
    return times, above[indices + 1]


def logic_lines(time, columns, start):
    """Return every logic column as a Line from start on, at half the supply."""
    high = float(np.max(columns["supply"]))
    if not high > 0.5:
        raise ValueError(f"the supply never rises above 0.5 V (largest {high:.3f} V)")
    threshold = 0.5 * high
    lines = {}
    for name in COLUMNS:
        if name in ANALOG:
            continue
        times, rising = crossings(time, columns[name], threshold)
        kept = times > start
        initial = bool(np.interp(start, time, columns[name]) >= threshold)
        lines[name] = Line(name, initial, times[kept], rising[kept])
    return lines


def check_start(time, supply):
    """Return the time at which the supply has reached its final level."""
    ready = np.flatnonzero(supply >= SUPPLY_READY * supply[-1])
    if ready.size == 0 or not supply[-1] > 0.5:
        raise ValueError("the supply never settles")
    return float(time[ready[0]])


def decode(lines, instant):
    return sum(1 << bit for bit in range(7) if lines[f"bit{bit}"].level(instant))


class Checker:
    def __init__(self, time, columns, model, settings=SETTINGS, vref=0.8):
        self.time = time
        self.columns = columns
        self.model = model
        self.settings = settings
        self.vref = vref
        self.start = check_start(time, columns["supply"])
        self.lines = logic_lines(time, columns, self.start)
        self.failures = []

        clock = self.lines["clock"]
        self.edges = clock.times[clock.rising]
        if self.edges.size < 2 * BOOT_CYCLES:
            raise ValueError(f"only {self.edges.size} rising clock edges after the supply settles")
        self.period = float(np.median(np.diff(self.edges)))
        if not 0.9 * 500e-9 < self.period < 1.1 * 500e-9:
            raise ValueError(f"clock period {self.period * 1e9:.1f} ns, expected 500 ns")
        self.end = float(time[-1])

    def fail(self, instant, rule, detail):
        self.failures.append(Failure(float(instant), rule, detail))

    def edge_time(self, index):
        return float(self.edges[index]) if 0 <= index < self.edges.size else math.inf

    def edge_after(self, instant, count=1):
        """Return the index of the count-th rising edge after instant."""
        return int(np.searchsorted(self.edges, instant, side="right")) + count - 1

    def edge_of(self, instant):
        """Return the index of the edge that a transition at instant follows, or None."""
        index = int(np.searchsorted(self.edges, instant, side="right")) - 1
        if index >= 0 and instant - self.edges[index] <= EDGE_DELAY:
            return index
        return None

    # tester timing
    def reset_intervals(self):
        """Return [(fall, rise)] of rst_n low, rise inf while it stays low."""
        line = self.lines["reset_n"]
        intervals = []
        fall = self.start if not line.initial else None
        for instant, rising in zip(line.times, line.rising):
            if not rising and fall is None:
                fall = float(instant)
            elif rising and fall is not None:
                intervals.append((fall, float(instant)))
                fall = None
        if fall is not None:
            intervals.append((fall, math.inf))
        return intervals

    def in_boot(self, instant, intervals):
        return any(fall <= instant <= rise + (BOOT_CYCLES + 2) * self.period
                   for fall, rise in intervals)

    def runs(self, intervals):
        """Return the runs that the tester's test line asks for, with their expected steps."""
        test = self.lines["test"]
        if test.initial:
            raise ValueError("test is high when the checks start, so no run can be predicted")
        runs = []
        rises = test.times[test.rising]
        falls = test.times[~test.rising]
        for rise in rises:
            if self.in_boot(rise, intervals):
                raise ValueError(f"test rises at {rise * 1e6:.3f} us during the start-up reset, "
                                 "so the run cannot be predicted")
            start = self.edge_after(rise, SYNC_EDGES)
            level = int(self.lines["setting"].level(self.edge_time(start)))
            if level not in self.settings:
                raise ValueError(f"no register setting for level {level} of the setting line")
            setting = self.settings[level]
            codes = setting.codes()
            end = start + STROBE_CYCLES * len(codes)
            later = falls[falls > rise]
            if later.size:
                end = min(end, self.edge_after(float(later[0]), SYNC_EDGES))
            run = Run(start, setting, end, [])
            aborts = [fall for fall, _ in intervals if self.edge_time(start) < fall < self.edge_time(end)]
            if aborts:
                run.aborted_at = aborts[0]
            for strobe, code in enumerate(codes):
                first = start + STROBE_CYCLES * strobe
                if first + RESET_OPEN_EDGE >= end:
                    break
                step = min(first + STEP_EDGE, end)
                if run.aborted_at is not None and self.edge_time(step) >= run.aborted_at:
                    break
                run.expected_steps.append((step, code))
            runs.append(run)
        return runs

    def run_of(self, instant, runs):
        for run in runs:
            stop = run.aborted_at if run.aborted_at is not None else self.edge_time(run.end)
            if self.edge_time(run.start_edge) - TIMING_SLACK <= instant <= stop + EDGE_DELAY:
                return run
        return None

    # rules on every transition
    def check_edges(self, intervals):
        """Fail a change away from a clock edge, and rst and inj on one edge."""
        falls = [fall for fall, _ in intervals]
        owners = {}
        for name in ("reset", "inject") + BITS:
            for instant in self.lines[name].times:
                edge = self.edge_of(instant)
                if edge is None:
                    if not any(0.0 <= instant - fall <= ASYNC_DELAY for fall in falls):
                        self.fail(instant, "clock edge", f"{name} changed away from a clock edge")
                    continue
                owners.setdefault(edge, set()).add(name)
        for edge, names in sorted(owners.items()):
            if "reset" in names and "inject" in names:
                self.fail(self.edges[edge], "one edge", "rst and inj changed on one clock edge")
        return owners

    def check_transitions(self, runs, owners):
        reset, inject = self.lines["reset"], self.lines["inject"]

        # inj falls only under rst
        for instant in inject.changes(-math.inf, math.inf, rising=False):
            if not reset.level(instant):
                self.fail(instant, "inj under rst", "inj fell with rst low")

        # rst opens for a charge step, or into readout after inj has been high a cycle
        for instant in reset.changes(-math.inf, math.inf, rising=False):
            if not inject.level(instant):
                if self.run_of(instant, runs) is None:
                    self.fail(instant, "rst with inj low", "rst fell with inj low outside a test run")
                continue
            held = instant - inject.last_change(instant, rising=True)
            if held < self.period - TIMING_SLACK:
                self.fail(instant, "inj before rst",
                          f"rst fell {held * 1e9:.0f} ns after inj rose, under one cycle")

        # the code moves only under rst
        for name in BITS:
            for instant in self.lines[name].times:
                edge = self.edge_of(instant)
                if not reset.level(instant) or (edge is not None and "reset" in owners.get(edge, ())):
                    self.fail(instant, "code under rst", f"{name} changed outside rst")

    def charge_steps(self):
        """Return the times at which inj rises with rst low."""
        reset, inject = self.lines["reset"], self.lines["inject"]
        return [float(instant) for instant in inject.changes(-math.inf, math.inf, rising=True)
                if not reset.level(instant)]

    # modes
    def check_boot(self, intervals, runs):
        reset, inject = self.lines["reset"], self.lines["inject"]
        for fall, rise in intervals:
            start = max(fall + ASYNC_DELAY, self.start)
            stop = min(rise + BOOT_CYCLES * self.period, self.end)
            for name, line in (("rst", reset), ("inj", inject)):
                if not line.level(start):
                    self.fail(start, "start-up reset", f"{name} low while rst_n is low")
                for instant in line.changes(start, stop, rising=False):
                    self.fail(instant, "start-up reset",
                              f"{name} fell within {BOOT_CYCLES} cycles of rst_n rising")
            if rise == math.inf:
                continue
            deadline = rise + (BOOT_CYCLES + 2) * self.period
            if deadline > self.end:
                self.fail(self.end, "start-up reset", "the simulation ends before readout")
                continue
            opened = reset.changes(stop, deadline, rising=False)
            if opened.size == 0:
                self.fail(deadline, "start-up reset",
                          f"rst still high {BOOT_CYCLES + 2} cycles after rst_n rose")
                continue
            self.check_readout(float(opened[0]), intervals, runs)

    def check_readout(self, entry, intervals, runs):
        """Fail any change of rst or inj from entry until the next run or rst_n falls."""
        stops = [self.edge_time(run.start_edge) for run in runs if self.edge_time(run.start_edge) > entry]
        stops += [fall for fall, _ in intervals if fall > entry]
        stop = min(stops + [self.end])
        if not self.lines["inject"].level(entry):
            self.fail(entry, "readout", "inj low as readout starts")
        for name, line in (("rst", self.lines["reset"]), ("inj", self.lines["inject"])):
            for instant in line.changes(entry, stop - TIMING_SLACK):
                self.fail(instant, "readout", f"{name} changed in readout")

    def check_closing(self, run, intervals, runs):
        """Every run ends through rst high for four cycles with inj high, then readout."""
        if run.aborted_at is not None:
            return
        reset, inject = self.lines["reset"], self.lines["inject"]
        exit_time = self.edge_time(run.end)
        deadline = self.edge_time(run.end + CLOSE_CYCLES + 2)
        if deadline == math.inf or deadline > self.end:
            self.fail(min(exit_time, self.end), "closing reset", "the simulation ends before the run does")
            return
        opened = reset.changes(exit_time - TIMING_SLACK, deadline, rising=False)
        if opened.size == 0:
            self.fail(deadline, "closing reset", "rst did not fall into readout within six cycles of the exit")
            return
        instant = float(opened[0])
        if not inject.level(instant):
            self.fail(instant, "closing reset", "rst fell with inj low after the exit from test")
            return
        required = CLOSE_CYCLES * self.period - TIMING_SLACK
        since = min(instant - reset.last_change(instant, rising=True),
                    instant - inject.last_change(instant, rising=True))
        if since < required:
            self.fail(instant, "closing reset",
                      f"rst and inj high together for {since / self.period:.2f} cycles before readout")
        self.check_readout(instant, intervals, runs)

    # strobes
    def check_strobes(self, runs, steps):
        for instant in steps:
            run = self.run_of(instant, runs)
            if run is None:
                self.fail(instant, "charge step", "inj rose with rst low outside a test run")
            else:
                run.steps.append(instant)
        peaks = []
        for run in runs:
            begin = self.edge_time(run.start_edge)
            if len(run.steps) != len(run.expected_steps):
                self.fail(begin, "strobe count",
                          f"{len(run.steps)} charge steps, expected {len(run.expected_steps)}")
            for instant, (edge, code) in zip(run.steps, run.expected_steps):
                step_edge = self.edge_of(instant)
                if step_edge != edge:
                    found = "no edge" if step_edge is None else f"edge {step_edge - run.start_edge}"
                    self.fail(instant, "strobe timing",
                              f"charge step on {found} of the run, expected edge {edge - run.start_edge}")
                seen = decode(self.lines, instant)
                if seen != code:
                    self.fail(instant, "strobe code", f"code {seen} at the charge step, expected {code}")
                peaks.append(self.check_peak(instant, code))
        return peaks

    def check_peak(self, instant, code):
        measured, _ = measure.shaper_peak(
            self.time, self.columns["shaper"], instant, instant + PEAK_STOP,
            instant + BASELINE_START, instant + BASELINE_STOP)
        first = instant + PREDICTION_START
        state = (np.interp(first, self.time, self.columns["csa"]) - self.model["v_rest"],
                 np.interp(first, self.time, self.columns["shaper_cr"]),
                 np.interp(first, self.time, self.columns["shaper"]))
        grid, shaped = predict_shaper(self.model, self.vref, code, instant,
                                      self.lines["reset"], self.lines["inject"], state)
        predicted, _ = measure.shaper_peak(
            grid, shaped, instant, instant + PEAK_STOP,
            instant + BASELINE_START, instant + BASELINE_STOP)
        lsb = code_peak(self.model, self.vref)
        error = (measured - predicted) / lsb
        if not abs(error) <= PEAK_TOLERANCE_LSB:
            self.fail(instant, "shaper peak",
                      f"{measured * 1e3:.4f} mV against {predicted * 1e3:.4f} mV for code {code} "
                      f"({error:+.2f} LSB)")
        return instant, code, measured, predicted, error

    def check(self):
        intervals = self.reset_intervals()
        if not intervals:
            raise ValueError("rst_n never low, so the start-up reset is not simulated")
        runs = self.runs(intervals)
        owners = self.check_edges(intervals)
        self.check_transitions(runs, owners)
        self.check_boot(intervals, runs)
        for run in runs:
            self.check_closing(run, intervals, runs)
        peaks = self.check_strobes(runs, self.charge_steps())
        self.failures.sort(key=lambda failure: failure.time)
        return Result(self.failures, runs, peaks)


def code_peak(model, vref):
    """Shaper peak of one code for an ideal step, in volts."""
    return model["charge_gain"] * model["c_inj"] * vref / 128.0 / math.e


def dac_level(model, vref, code):
    weights = sum(model[f"weight{bit}"] for bit in range(7) if code >> bit & 1)
    return model["dac_offset"] + vref * weights


def predict_shaper(model, vref, code, step, reset, inject, state=(0.0, 0.0, 0.0)):
    """Return (time, shaper) that the model gives around the charge step at step.

    The model's own equations are integrated with rst and inj as simulated and
    the DAC held at the expected code. The bottom plate follows vdac while inj
    is low, so each inj edge moves charge_gain (c_inj vdac + q_switch) onto
    the output. state holds the output above rest, the CR stage's output and
    the shaper's output at the first point, so the tails of earlier strobes
    carry on as simulated.
    """
    grid = np.arange(step + PREDICTION_START, step + PEAK_STOP + 0.1e-6, PREDICTION_STEP)
    level = dac_level(model, vref, code)
    gain = model["charge_gain"] * (model["c_inj"] * level + model["q_switch"])

    # events on the grid, as jumps of the excess output voltage
    jumps = np.zeros(grid.size)
    for line, on_rise, on_fall in ((inject, gain, -gain),
                                   (reset, -model["reset_offset"], model["reset_offset"])):
        for instant, rising in zip(line.times, line.rising):
            index = int(np.searchsorted(grid, instant))
            if 0 < index < grid.size:
                jumps[index] += on_rise if rising else on_fall
    resetting = reset.levels(grid)

    # excess output with the feedback decay and the reset switch
    excess = np.zeros(grid.size)
    value = state[0]
    switch = math.exp(-PREDICTION_STEP / model["reset_time"])
    for index in range(grid.size):
        value += jumps[index]
        value -= model["decay_rate"] * (1.0 - math.exp(-value / model["decay_voltage"])) * PREDICTION_STEP
        if resetting[index]:
            value *= switch
        excess[index] = value

    # output lag, then the CR and RC stages of the shaper
    lagged = first_order(excess, model["rise_time"] / math.log(9.0), state[0])
    differentiated = lagged - first_order(lagged, SHAPER_TAU, state[0] - state[1])
    return grid, first_order(differentiated, SHAPER_TAU, state[2])


def first_order(signal, tau, initial=0.0):
    """Low-pass signal with time constant tau, exact for an input linear between samples."""
    factor = math.exp(-PREDICTION_STEP / tau)
    share = (1.0 - factor) * tau / PREDICTION_STEP
    numerator = [1.0 - share, share - factor]
    denominator = [1.0, -factor]
    start = signal_filter.lfiltic(numerator, denominator, [initial], [signal[0]])
    return signal_filter.lfilter(numerator, denominator, signal, zi=start)[0]
