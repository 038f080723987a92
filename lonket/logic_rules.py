"""Rules that the sequencer's waveforms must keep"""

import math
from dataclasses import dataclass

import numpy as np

from lonket import measure
from lonket.logic_check import (ASYNC_DELAY, BITS, BOOT_CYCLES, CLOSE_CYCLES, EDGE_DELAY, OUTPUTS,
                                PEAK_STOP, PREDICTION_START, SETTINGS, TIMING_SLACK, Failure,
                                Waveforms, build_timeline, code_peak, decode, predict_shaper)

# Peak windows around each charge step, those of the sequence bench
BASELINE_START = -0.25e-6
BASELINE_STOP = -0.02e-6

# A peak may differ from its prediction by a quarter of one code's peak, so a
# code one off fails anywhere on the scale. On a clean run the two agree within
# 0.06 LSB, the largest where a reset cuts a pulse short.
PEAK_TOLERANCE_LSB = 0.25

# When an overload reset opens, the output must be back at its rest, where
# the reset switch leaves reset_offset, within this much.
RECOVERY_TOLERANCE = 2e-3

# An overload current that stops this close before the reset opens, or still
# flows, leaves the output unjudged there.
DUMP_TIME = 1e-6


@dataclass
class Context:
    waves: Waveforms
    timeline: object
    model: dict
    vref: float


class Rule:
    """One rule of the mode table, judged on its own."""
    name = ""

    def __init__(self):
        self.failures = []

    def fail(self, instant, detail, rule=None):
        self.failures.append(Failure(float(instant), rule or self.name, detail))

    def check(self, context):
        raise NotImplementedError


class ClockEdge(Rule):
    name = "clock edge"

    def check(self, context):
        waves = context.waves
        falls = [boot.fall for boot in context.timeline.boots]
        for name in OUTPUTS:
            for instant in waves.lines[name].times:
                if waves.edge_of(instant) is None and not any(0.0 <= instant - fall <= ASYNC_DELAY
                                                              for fall in falls):
                    self.fail(instant, f"{name} changed away from a clock edge")


class OneEdge(Rule):
    name = "one edge"

    def check(self, context):
        waves = context.waves
        reset = {waves.edge_of(instant) for instant in waves.lines["reset"].times} - {None}
        for instant in waves.lines["inject"].times:
            edge = waves.edge_of(instant)
            if edge in reset:
                self.fail(waves.edges[edge], "rst and inj changed on one clock edge")


class InjectUnderReset(Rule):
    name = "inj under rst"

    def check(self, context):
        lines = context.waves.lines
        for instant in lines["inject"].changes(-math.inf, math.inf, rising=False):
            if not lines["reset"].level(instant):
                self.fail(instant, "inj fell with rst low")


class InjectBeforeReset(Rule):
    """rst opens into readout only after inj has been high a cycle."""
    name = "inj before rst"

    def check(self, context):
        waves = context.waves
        reset, inject = waves.lines["reset"], waves.lines["inject"]
        for instant in reset.changes(-math.inf, math.inf, rising=False):
            if not inject.level(instant):
                continue
            held = instant - inject.last_change(instant, rising=True)
            if held < waves.period - TIMING_SLACK:
                self.fail(instant, f"rst fell {held * 1e9:.0f} ns after inj rose, under one cycle")


class ResetWithInjectLow(Rule):
    """A strobe's own opening has inj low, which only a run allows."""
    name = "rst with inj low"

    def check(self, context):
        waves = context.waves
        for instant in waves.lines["reset"].changes(-math.inf, math.inf, rising=False):
            if not waves.lines["inject"].level(instant) and context.timeline.run_of(instant, waves) is None:
                self.fail(instant, "rst fell with inj low outside a test run")


class CodeUnderReset(Rule):
    name = "code under rst"

    def check(self, context):
        waves = context.waves
        reset = waves.lines["reset"]
        reset_edges = {waves.edge_of(instant) for instant in reset.times} - {None}
        for name in BITS:
            for instant in waves.lines[name].times:
                edge = waves.edge_of(instant)
                if not reset.level(instant) or (edge is not None and edge in reset_edges):
                    self.fail(instant, f"{name} changed outside rst")


class StartupReset(Rule):
    name = "start-up reset"

    def check(self, context):
        waves = context.waves
        reset, inject = waves.lines["reset"], waves.lines["inject"]
        for boot in context.timeline.boots:
            start = max(boot.fall + ASYNC_DELAY, waves.start)
            stop = min(boot.rise + BOOT_CYCLES * waves.period, waves.end)
            for name, line in (("rst", reset), ("inj", inject)):
                if not line.level(start):
                    self.fail(start, f"{name} low while rst_n is low")
                for instant in line.changes(start, stop, rising=False):
                    self.fail(instant, f"{name} fell within {BOOT_CYCLES} cycles of rst_n rising")
            if boot.rise == math.inf:
                continue
            deadline = boot.rise + (BOOT_CYCLES + 2) * waves.period
            if deadline > waves.end:
                self.fail(waves.end, "the simulation ends before readout")
            elif reset.changes(stop, deadline, rising=False).size == 0:
                self.fail(deadline, f"rst still high {BOOT_CYCLES + 2} cycles after rst_n rose")


class Readout(Rule):
    """Nothing moves in readout but what the mode table starts."""
    name = "readout"

    def check(self, context):
        waves = context.waves
        for entry, stop in context.timeline.readout_spans(waves):
            if not waves.lines["inject"].level(entry + EDGE_DELAY):
                self.fail(entry, "inj low as readout starts")
            for name, line in (("rst", waves.lines["reset"]), ("inj", waves.lines["inject"])):
                for instant in line.changes(entry + EDGE_DELAY, stop - TIMING_SLACK):
                    self.fail(instant, f"{name} changed in readout")


class ClosingReset(Rule):
    """Every run and every overload reset ends with rst and inj high for four cycles."""
    name = "closing reset"

    def check(self, context):
        waves = context.waves
        closings = [(run.end, run.readout_edge, "the run") for run in context.timeline.runs
                    if run.aborted_at is None]
        closings += [(overload.edge, overload.readout_edge, "the overload reset")
                     for overload in context.timeline.overloads]
        for entry, edge, what in closings:
            if edge is None:
                self.fail(waves.end, f"the simulation ends before {what} returns to readout")
                continue
            self.check_opening(waves, entry, edge, what)

    def check_opening(self, waves, entry, edge, what):
        reset, inject = waves.lines["reset"], waves.lines["inject"]
        deadline = waves.edge_time(edge + 2)
        opened = reset.changes(waves.edge_time(entry) + EDGE_DELAY, deadline, rising=False)
        if opened.size == 0:
            self.fail(waves.edge_time(edge), f"rst did not fall into readout at the end of {what}")
            return
        opening = float(opened[0])
        if not inject.level(opening):
            self.fail(opening, f"rst fell with inj low at the end of {what}")
            return
        since = min(opening - reset.last_change(opening, rising=True),
                    opening - inject.last_change(opening, rising=True))
        if since < CLOSE_CYCLES * waves.period - TIMING_SLACK:
            self.fail(opening, f"rst and inj high together for {since / waves.period:.2f} cycles "
                               f"before readout, at the end of {what}")
        elif waves.edge_of(opening) != edge:
            self.fail(opening, f"rst fell into readout off edge {edge}, which ends {what}")


class Busy(Rule):
    """busy rises with a run and falls with its closing reset."""
    name = "busy"

    def check(self, context):
        compare_levels(self, context, "busy", context.timeline.expected.busy, "busy")


class OverloadReset(Rule):
    """ovl seen in readout closes the reset on the third edge after it rises."""
    name = "overload reset"

    def check(self, context):
        waves = context.waves
        reset = waves.lines["reset"]
        for overload in context.timeline.overloads:
            instant = waves.edge_time(overload.edge)
            rises = reset.changes(instant - TIMING_SLACK, instant + EDGE_DELAY, rising=True)
            if rises.size == 0:
                self.fail(instant, "rst did not rise on the third edge after ovl rose in readout")
            if not waves.lines["inject"].level(instant + EDGE_DELAY):
                self.fail(instant, "inj low in an overload reset")


class OverloadFlag(Rule):
    """ovf holds every overload from the edge that sees it until test is seen to rise."""
    name = "overload flag"

    def check(self, context):
        compare_levels(self, context, "overload_flag", context.timeline.expected.flag, "ovf")


def compare_levels(rule, context, name, expected, label):
    """Fail the first edge of every stretch on which an output is off its expected level."""
    waves = context.waves
    wrong = False
    for index in range(context.timeline.first_edge, len(expected)):
        want = expected[index]
        if waves.after(name, index) != want:
            if not wrong:
                rule.fail(waves.edge_time(index), f"{label} {'low' if want else 'high'} from this edge, "
                                                  f"expected {'high' if want else 'low'}")
            wrong = True
        else:
            wrong = False


class OverloadRecovery(Rule):
    """The reset has dumped the overload by the time it opens, unless the input is still overloaded."""
    name = "overload recovery"

    def check(self, context):
        waves, model = context.waves, context.model
        rest = model["v_rest"] + model["reset_offset"]
        currents = waves.detector_intervals()
        for overload in context.timeline.overloads:
            if overload.readout_edge is None:
                continue
            instant = waves.edge_time(overload.readout_edge) - TIMING_SLACK
            if any(start < instant and stop > instant - DUMP_TIME for start, stop in currents):
                continue
            level = float(np.interp(instant, waves.time, waves.columns["csa"]))
            if abs(level - model["v_rest"]) > abs(model["reset_offset"]) + RECOVERY_TOLERANCE:
                self.fail(instant, f"out at {level:.4f} V as the overload reset opens, rest {rest:.4f} V")
            if waves.lines["overload"].level(instant):
                self.fail(instant, "ovl still high as the overload reset opens")


class Strobes(Rule):
    """Each run gives the charge steps that its setting and its exit allow."""
    name = "charge step"

    def check(self, context):
        waves, timeline = context.waves, context.timeline
        reset, inject = waves.lines["reset"], waves.lines["inject"]
        for instant in inject.changes(-math.inf, math.inf, rising=True):
            if reset.level(instant):
                continue
            run = timeline.run_of(float(instant), waves)
            if run is None:
                self.fail(instant, "inj rose with rst low outside a test run")
            else:
                run.steps.append(float(instant))
        for run in timeline.runs:
            begin = waves.edge_time(run.start_edge)
            if len(run.steps) != len(run.expected_steps):
                self.fail(begin, f"{len(run.steps)} charge steps, expected {len(run.expected_steps)}",
                          "strobe count")
            for instant, (edge, code) in zip(run.steps, run.expected_steps):
                step_edge = waves.edge_of(instant)
                if step_edge != edge:
                    found = "no edge" if step_edge is None else f"edge {step_edge - run.start_edge}"
                    self.fail(instant, f"charge step on {found} of the run, expected edge "
                                       f"{edge - run.start_edge}", "strobe timing")
                seen = decode(waves.lines, instant)
                if seen != code:
                    self.fail(instant, f"code {seen} at the charge step, expected {code}", "strobe code")


class ShaperPeak(Rule):
    """Each charge step peaks at the shaper as the model predicts, unless an overload is in its window."""
    name = "shaper peak"

    def __init__(self):
        super().__init__()
        self.peaks = []
        self.skipped = []

    def check(self, context):
        waves = context.waves
        overloads = waves.detector_intervals()
        for run in context.timeline.runs:
            for instant, (_, code) in zip(run.steps, run.expected_steps):
                first, last = instant + PREDICTION_START, instant + PEAK_STOP
                if any(start < last and stop > first for start, stop in overloads):
                    self.skipped.append((instant, code))
                    continue
                self.peaks.append(self.judge(context, instant, code))

    def judge(self, context, instant, code):
        waves, model = context.waves, context.model
        columns = waves.columns
        measured, _ = measure.shaper_peak(
            waves.time, columns["shaper"], instant, instant + PEAK_STOP,
            instant + BASELINE_START, instant + BASELINE_STOP)
        first = instant + PREDICTION_START
        state = (np.interp(first, waves.time, columns["csa"]) - model["v_rest"],
                 np.interp(first, waves.time, columns["shaper_cr"]),
                 np.interp(first, waves.time, columns["shaper"]))
        grid, shaped = predict_shaper(model, context.vref, code, instant,
                                      waves.lines["reset"], waves.lines["inject"], state)
        predicted, _ = measure.shaper_peak(
            grid, shaped, instant, instant + PEAK_STOP, instant + BASELINE_START, instant + BASELINE_STOP)
        error = (measured - predicted) / code_peak(model, context.vref)
        if not abs(error) <= PEAK_TOLERANCE_LSB:
            self.fail(instant, f"{measured * 1e3:.4f} mV against {predicted * 1e3:.4f} mV for code {code} "
                               f"({error:+.2f} LSB)")
        return instant, code, measured, predicted, error


RULES = (ClockEdge, OneEdge, InjectUnderReset, InjectBeforeReset, ResetWithInjectLow, CodeUnderReset,
         StartupReset, Readout, ClosingReset, Busy, OverloadReset, OverloadFlag, OverloadRecovery,
         Strobes, ShaperPeak)


@dataclass
class Result:
    failures: list
    runs: list
    overloads: list
    peaks: list
    skipped: list


class Checker:
    def __init__(self, time, columns, model, settings=SETTINGS, vref=0.8):
        waves = Waveforms(time, columns)
        self.context = Context(waves, build_timeline(waves, settings), model, vref)

    def check(self):
        failures = []
        peaks = skipped = []
        for kind in RULES:
            rule = kind()
            rule.check(self.context)
            failures += rule.failures
            if isinstance(rule, ShaperPeak):
                peaks, skipped = rule.peaks, rule.skipped
        failures.sort(key=lambda failure: failure.time)
        timeline = self.context.timeline
        return Result(failures, timeline.runs, timeline.overloads, peaks, skipped)
