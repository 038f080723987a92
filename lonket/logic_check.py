"""Sequencer waveforms and the modes they must show"""

import math
import re
from dataclasses import dataclass, field

import numpy as np
from scipy import signal as signal_filter

from lonket import measure

COLUMNS = ("supply", "clock", "reset_n", "test", "setting", "detector", "reset", "inject", "busy",
           "overload", "overload_flag", "bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "bit6",
           "csa", "shaper_cr", "shaper")
ANALOG = ("supply", "detector", "csa", "shaper_cr", "shaper")
BITS = tuple(f"bit{bit}" for bit in range(7))
OUTPUTS = ("reset", "inject", "busy", "overload_flag") + BITS

# Sequencer timing in clock cycles, edges counted from the edge that raises rst
BOOT_CYCLES = 40
STROBE_CYCLES = 28
CODE_EDGE = 1
INJECT_LOW_EDGE = 2
RESET_OPEN_EDGE = 20
STEP_EDGE = 22
CLOSE_CYCLES = 4

# The tester's test line and the overload flag ovl pass two synchroniser
# flops, so the machine acts on the third rising edge after either changes.
SYNC_EDGES = 3

# Transitions this long after a rising clock edge belong to it. Anything
# later is asynchronous and is allowed only just after rst_n falls. An input
# that changes closer than SAMPLE_GUARD to an edge has no predictable sample.
EDGE_DELAY = 20e-9
ASYNC_DELAY = 20e-9
SAMPLE_GUARD = 20e-9
TIMING_SLACK = 10e-9
SUPPLY_READY = 0.95

# The detector column carries the tester's overload current in mA. Any
# current above this counts as an overload.
DETECTOR_ON_MA = 1e-3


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

    def intervals(self, end):
        """Return [(rise, fall)] of every high interval, fall end while it stays high."""
        spans = []
        rise = -math.inf if self.initial else None
        for instant, rising in zip(self.times, self.rising):
            if rising and rise is None:
                rise = float(instant)
            elif not rising and rise is not None:
                spans.append((rise, float(instant)))
                rise = None
        if rise is not None:
            spans.append((rise, end))
        return spans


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
              "reset_offset", "reset_time", "dac_offset", "q_switch", "v_overload") + \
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


class Waveforms:
    """The simulated columns with their logic lines and clock edges."""

    def __init__(self, time, columns):
        self.time = time
        self.columns = columns
        self.start = check_start(time, columns["supply"])
        self.lines = logic_lines(time, columns, self.start)
        self.end = float(time[-1])

        clock = self.lines["clock"]
        self.edges = clock.times[clock.rising]
        if self.edges.size < 2 * BOOT_CYCLES:
            raise ValueError(f"only {self.edges.size} rising clock edges after the supply settles")
        self.period = float(np.median(np.diff(self.edges)))
        if not 0.9 * 500e-9 < self.period < 1.1 * 500e-9:
            raise ValueError(f"clock period {self.period * 1e9:.1f} ns, expected 500 ns")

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

    def after(self, name, index):
        """Return the level of an output line once edge index has moved it."""
        return self.lines[name].level(self.edge_time(index) + EDGE_DELAY)

    def sample(self, name, index):
        """Return the level of an input line at edge index, as a flop samples it."""
        line, instant = self.lines[name], self.edge_time(index)
        near = line.changes(instant - SAMPLE_GUARD, instant + SAMPLE_GUARD)
        if near.size:
            raise ValueError(f"{name} changes at {near[0] * 1e6:.4f} us, within "
                             f"{SAMPLE_GUARD * 1e9:.0f} ns of a clock edge, so its sample cannot be predicted")
        return line.level(instant)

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

    def detector_intervals(self):
        """Return [(start, stop)] of every overload current that the tester applies."""
        current = self.columns["detector"]
        on = current > DETECTOR_ON_MA
        spans = []
        indices = np.flatnonzero(on[1:] != on[:-1]) + 1
        edges = [0] + list(indices) + [on.size]
        for first, last in zip(edges[:-1], edges[1:]):
            if on[first]:
                spans.append((float(self.time[max(first - 1, 0)]), float(self.time[min(last, on.size - 1)])))
        return spans


@dataclass
class Run:
    start_edge: int
    setting: Setting
    end: int = None
    readout_edge: int = None
    expected_steps: list = field(default_factory=list)
    aborted_at: float = None
    steps: list = field(default_factory=list)


@dataclass
class OverloadReset:
    edge: int
    readout_edge: int = None


@dataclass
class Boot:
    fall: float
    rise: float
    readout_edge: int = None


@dataclass
class Expected:
    """The outputs that the mode table asks for once each edge has passed."""
    mode: list
    rst: list
    inj: list
    busy: list
    flag: list


@dataclass
class Timeline:
    boots: list
    runs: list
    overloads: list
    expected: Expected
    first_edge: int

    def readout_spans(self, waveforms):
        """Return [(entry, stop)] of every stretch of readout, in seconds."""
        spans = []
        mode = self.expected.mode
        index = self.first_edge
        while index < len(mode):
            if mode[index] != "readout":
                index += 1
                continue
            first = index
            while index < len(mode) and mode[index] == "readout":
                index += 1
            stop = waveforms.edge_time(index) if index < len(mode) else waveforms.end
            spans.append((waveforms.edge_time(first), stop))
        return spans

    def run_of(self, instant, waveforms):
        for run in self.runs:
            stop = run.aborted_at if run.aborted_at is not None else waveforms.edge_time(run.end)
            if waveforms.edge_time(run.start_edge) - TIMING_SLACK <= instant <= stop + EDGE_DELAY:
                return run
        return None


class _State:
    def __init__(self):
        self.mode = "boot"
        self.count = 0
        self.rst = self.inj = True
        self.busy = self.flag = False
        self.armed = True
        self.release = [False, False]
        self.test = [False, False]
        self.overload = [False, False]
        self.test_was_seen = False
        self.code = 0
        self.target = self.step = 0
        self.new_code = False
        self.codes_left = self.strobes_left = self.strobes_per_code = 0
        self.run = None
        self.overload_reset = None


def build_timeline(waveforms, settings=SETTINGS):
    """Walk the clock edges through the mode table, driven by the tester's lines and ovl."""
    intervals = waveforms.reset_intervals()
    if not intervals:
        raise ValueError("rst_n never low, so the start-up reset is not simulated")
    if waveforms.lines["test"].initial:
        raise ValueError("test is high when the checks start, so no run can be predicted")
    first = waveforms.edge_after(waveforms.start)
    if waveforms.lines["reset_n"].level(waveforms.edge_time(first)):
        raise ValueError("rst_n is high at the first clock edge of the checks")

    boots = [Boot(fall, rise) for fall, rise in intervals]
    runs, overloads = [], []
    count = waveforms.edges.size
    expected = Expected(["boot"] * count, [True] * count, [True] * count, [False] * count, [False] * count)
    state = _State()
    for index in range(first, count):
        instant = waveforms.edge_time(index)
        previous = waveforms.edge_time(index - 1) if index > 0 else -math.inf
        if any(previous < boot.fall and boot.rise < instant for boot in boots):
            raise ValueError(f"rst_n pulses low between two clock edges near {instant * 1e6:.4f} us")
        held = [boot for boot in boots if boot.fall <= instant < boot.rise]
        if held:
            if state.run is not None and state.run.end is None:
                state.run.aborted_at = held[0].fall
                state.run.end = index
            state = _State()
        else:
            waveforms.sample("reset_n", index)
            step(state, waveforms, index, settings, boots, runs, overloads)
        expected.mode[index] = state.mode
        expected.rst[index] = state.rst
        expected.inj[index] = state.inj
        expected.busy[index] = state.busy
        expected.flag[index] = state.flag
    return Timeline(boots, runs, overloads, expected, first)


def step(state, waveforms, index, settings, boots, runs, overloads):
    """Move the state across one clock edge, as the mode table orders it."""
    test_seen, overload_seen, released = state.test[1], state.overload[1], state.release[1]
    rise_seen = test_seen and not state.test_was_seen
    state.test = [waveforms.sample("test", index), state.test[0]]
    state.overload = [waveforms.sample("overload", index), state.overload[0]]
    state.release = [True, state.release[0]]
    state.test_was_seen = test_seen
    rst, inj = state.rst, state.inj

    # sticky flag, set outside the start-up reset, cleared as test is seen to rise
    if overload_seen and state.mode != "boot":
        state.flag = True
    elif rise_seen:
        state.flag = False
    if not test_seen:
        state.armed = True

    if state.mode == "boot":
        if released:
            if state.count == BOOT_CYCLES - 2:
                state.rst = False
                state.mode = "readout"
                state.count = 0
                boot = next(boot for boot in reversed(boots) if boot.rise < waveforms.edge_time(index))
                boot.readout_edge = index
            else:
                state.count += 1

    elif state.mode == "readout":
        starts = test_seen and state.armed
        if starts:
            state.armed = False
            setting = settings.get(int(waveforms.sample("setting", index)))
            if setting is None:
                raise ValueError(f"no register setting for the setting line at edge {index}")
        if starts and setting.code_count != 0 and setting.strobe_count != 0:
            state.rst = state.busy = True
            state.mode = "strobe"
            state.count = 0
            state.new_code = True
            state.target, state.step = setting.start_code, setting.code_step
            state.codes_left, state.strobes_left = setting.code_count, setting.strobe_count
            state.strobes_per_code = setting.strobe_count
            state.run = Run(index, setting)
            runs.append(state.run)
        elif overload_seen:
            state.rst = True
            state.mode = "close"
            state.count = 0
            state.overload_reset = OverloadReset(index)
            overloads.append(state.overload_reset)

    elif state.mode == "strobe":
        if not test_seen:
            # leave through the closing reset, inj raised before rst can move
            if rst:
                state.inj = True
                enter_close(state, index)
            elif not inj:
                state.inj = True
            else:
                state.rst = True
                enter_close(state, index)
        else:
            count = state.count
            state.count += 1
            if count == CODE_EDGE - 1 and state.new_code:
                state.code = state.target
                state.new_code = False
            if count == INJECT_LOW_EDGE - 1:
                state.inj = False
            if count == RESET_OPEN_EDGE - 1:
                state.rst = False
            if count == STEP_EDGE - 1:
                state.inj = True
            if count == STROBE_CYCLES - 1:
                state.rst = True
                state.count = 0
                if state.strobes_left > 1:
                    state.strobes_left -= 1
                elif state.codes_left > 1:
                    state.codes_left -= 1
                    state.strobes_left = state.strobes_per_code
                    state.target = (state.target + state.step) % 128
                    state.new_code = True
                else:
                    enter_close(state, index)
        if state.run is not None and state.inj and not inj and not state.rst:
            state.run.expected_steps.append((index, state.code))

    elif state.mode == "close":
        count = state.count
        state.count += 1
        if count == CODE_EDGE - 1:
            state.code = 0
        if count == CLOSE_CYCLES - 1:
            state.rst = state.busy = False
            state.mode = "readout"
            state.count = 0
            if state.run is not None:
                state.run.readout_edge = index
                state.run = None
            if state.overload_reset is not None:
                state.overload_reset.readout_edge = index
                state.overload_reset = None


def enter_close(state, index):
    state.mode = "close"
    state.count = 0
    if state.run is not None and state.run.end is None:
        state.run.end = index


def code_peak(model, vref):
    """Shaper peak of one code for an ideal step, in volts."""
    return model["charge_gain"] * model["c_inj"] * vref / 128.0 / math.e


def dac_level(model, vref, code):
    weights = sum(model[f"weight{bit}"] for bit in range(7) if code >> bit & 1)
    return model["dac_offset"] + vref * weights


# The prediction of a shaper peak starts 20.5 cycles before the step, under
# the strobe's reset and before inj falls, from the simulated output and
# shaper state there.
PREDICTION_START = -10.25e-6
PREDICTION_STEP = 1e-9
PEAK_STOP = 2.5e-6
SHAPER_TAU = 1e-6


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
