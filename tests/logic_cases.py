"""Waveform tables for the logic check tests"""

import math
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
COMMAND = "python3 tests/logic_cases.py"

VDD = 1.2
VREF = 0.8
PERIOD = 500e-9
FIRST_EDGE = 250e-9
CLOCK_RAMP = 2e-9
OUTPUT_DELAY = 1e-9
OUTPUT_RAMP = 0.2e-9
LINE_RAMP = 10e-9
DRIVE_DELAY = 200e-9
LAST_EDGE = 126

# model parameters, those of the bench deck's card
CHARGE_GAIN = 1.246e11
C_INJ = 2e-12
RISE_TIME = 40e-9
DECAY_RATE = 260.0
DECAY_VOLTAGE = 0.026
V_REST = 0.3
RESET_OFFSET = 0.75e-3
RESET_TIME = 50e-9
V_OVERLOAD = 0.65
TOP = VDD - 0.05
SHAPER_TAU = 1e-6
STEP = 0.5e-9

# The test setting is codes 100 and 109, one strobe each. The run starts on
# edge 49, three edges after test rises, and its closing reset ends on edge 109.
# The overload cases put 15.9 pC on the input at the drive point of edge 112.
RUN_START = 49
OVERLOAD_EDGE = 112
OVERLOAD_CHARGE = 15.9e-12


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def base_events():
    """Return the tester lines and the sequencer's outputs as (edge, name, level)."""
    events = [(2, "reset_n", 1), (46, "test", 1), (110, "test", 0), (43, "reset", 0),
              (49, "busy", 1), (109, "busy", 0)]
    for strobe, code in enumerate((100, 109)):
        first = RUN_START + 28 * strobe
        events += [(first, "reset", 1), (first + 1, "code", code), (first + 2, "inject", 0),
                   (first + 20, "reset", 0), (first + 22, "inject", 1)]
    end = RUN_START + 56
    events += [(end, "reset", 1), (end + 1, "code", 0), (end + 4, "reset", 0)]
    return events


def variants():
    """Return each case's events, every one but the first with one rule broken."""
    cases = {"logic_clean": base_events()}

    # rst opens on the edge on which inj rises, in the second strobe
    events = [event for event in base_events() if event != (97, "reset", 0)]
    cases["logic_one_edge"] = events + [(99, "reset", 0)]

    # the code moves in the first inject phase
    cases["logic_code_outside"] = base_events() + [(73, "code", 101)]

    # a charge step in readout before the run
    cases["logic_outside_test"] = base_events() + [(44, "inject", 0), (45, "inject", 1)]

    # the closing reset opens after two cycles
    events = [event for event in base_events() if event != (109, "reset", 0)]
    cases["logic_short_closing"] = events + [(107, "reset", 0)]

    # the second strobe loads code 108
    events = [event for event in base_events() if event != (78, "code", 109)]
    cases["logic_wrong_code"] = events + [(78, "code", 108)]

    # the second strobe keeps inj high, so it injects nothing
    events = [event for event in base_events() if event not in ((79, "inject", 0), (99, "inject", 1))]
    cases["logic_missed_strobe"] = events

    # busy never falls after the run
    cases["logic_busy_stuck"] = [event for event in base_events() if event != (109, "busy", 0)]

    # an overload in readout, answered by a closing reset from the third edge and the flag
    answer = [(OVERLOAD_EDGE + 3, "reset", 1), (OVERLOAD_EDGE + 7, "reset", 0),
              (OVERLOAD_EDGE + 3, "overload_flag", 1)]
    cases["logic_overload"] = base_events() + [(OVERLOAD_EDGE, "detector", 1)] + answer

    # the sequencer ignores ovl but sets the flag
    cases["logic_overload_ignored"] = base_events() + [(OVERLOAD_EDGE, "detector", 1), answer[2]]

    # the sequencer resets but leaves the flag clear
    cases["logic_overload_unflagged"] = base_events() + [(OVERLOAD_EDGE, "detector", 1)] + answer[:2]
    return cases


def digital(events):
    """Return {name: [(time, level)]} of every logic column, ramps included."""
    levels = {"reset_n": 0, "test": 0, "setting": 0, "reset": 1, "inject": 1, "busy": 0, "overload_flag": 0}
    levels.update({f"bit{bit}": 0 for bit in range(7)})
    points = {name: [(0.0, level)] for name, level in levels.items()}
    points["detector"] = [(0.0, 0.0)]
    for edge, name, level in sorted(events, key=lambda event: event[0]):
        if name == "detector":
            start = edge_time(edge) + DRIVE_DELAY
            points["detector"] += [(start, 0.0), (start + 1e-9, 3.18), (start + 5e-9, 3.18), (start + 6e-9, 0.0)]
            continue
        if name in ("reset_n", "test", "setting"):
            start, ramp = edge_time(edge) + DRIVE_DELAY, LINE_RAMP
        else:
            start, ramp = edge_time(edge) + OUTPUT_DELAY, OUTPUT_RAMP
        changes = [(f"bit{bit}", level >> bit & 1) for bit in range(7)] if name == "code" else [(name, level)]
        for column, value in changes:
            if levels[column] != value:
                points[column] += [(start, levels[column]), (start + ramp, value)]
                levels[column] = value
    points["clock"] = [(0.0, 0)]
    for edge in range(LAST_EDGE + 1):
        rise = edge_time(edge)
        points["clock"] += [(rise, 0), (rise + CLOCK_RAMP, 1),
                            (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + CLOCK_RAMP, 0)]
    return points


def sample(points, times, scale=VDD):
    instants = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points], dtype=float) * scale
    return np.interp(times, instants, values)


def analog(points, stop):
    """Return (grid, csa, cr, shaper) of the channel model by Euler steps."""
    grid = np.arange(0.0, stop, STEP)
    reset = sample(points["reset"], grid) > VDD / 2
    inject = sample(points["inject"], grid) > VDD / 2
    code = sum((sample(points[f"bit{bit}"], grid) > VDD / 2).astype(int) << bit for bit in range(7))
    bottom = np.where(inject, 0.0, VREF * code / 128.0)
    current = sample(points["detector"], grid, 1e-3)
    excess = lagged = cr = shaper = 0.0
    lag_tau = RISE_TIME / math.log(9.0)
    outputs = np.zeros((3, grid.size))
    for index in range(grid.size):
        if index:
            excess -= CHARGE_GAIN * C_INJ * (bottom[index] - bottom[index - 1])
            excess -= RESET_OFFSET * (int(reset[index]) - int(reset[index - 1]))
        excess += CHARGE_GAIN * current[index] * STEP
        excess -= DECAY_RATE * (1.0 - math.exp(-excess / DECAY_VOLTAGE)) * STEP
        if reset[index]:
            excess -= excess / RESET_TIME * STEP
        previous = lagged
        lagged += (min(excess, TOP - V_REST) - lagged) / lag_tau * STEP
        cr += (lagged - previous) - cr / SHAPER_TAU * STEP
        shaper += (cr - shaper) / SHAPER_TAU * STEP
        outputs[:, index] = (V_REST + lagged, cr, shaper)
    return grid, outputs


def steps(points):
    """Return the times at which inj rises."""
    return [start for (start, before), (_, after) in zip(points["inject"][1:], points["inject"][2:])
            if before == 0 and after == 1]


def overload_points(grid, csa):
    """Return the comparator's ovl as (time, level) points, from the model's output."""
    above = csa > V_OVERLOAD
    points = [(0.0, int(above[0]))]
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        start = grid[index] + OUTPUT_DELAY
        points += [(start, int(above[index - 1])), (start + OUTPUT_RAMP, int(above[index]))]
    return points


def table(events):
    points = digital(events)
    stop = edge_time(LAST_EDGE) + PERIOD
    grid, outputs = analog(points, stop)
    points["overload"] = overload_points(grid, outputs[0])

    # rows at every ramp's ends, on a coarse grid, and finely around each step
    rows = {round(instant, 13) for column in points.values() for instant, _ in column if instant < stop}
    rows |= {round(instant, 13) for instant in np.arange(0.0, stop, 250e-9)}
    for step in steps(points):
        rows |= {round(instant, 13) for instant in np.arange(step - 0.3e-6, step + 0.05e-6, 20e-9)}
        rows |= {round(instant, 13) for instant in np.arange(step + 0.6e-6, step + 1.4e-6, 20e-9)}
    times = np.array(sorted(rows))

    columns = {"supply": np.interp(times, [0.0, 0.5e-6], [0.0, VDD])}
    for name in ("clock", "reset_n", "test", "setting"):
        columns[name] = sample(points[name], times)
    columns["detector"] = sample(points["detector"], times, 1.0)
    for name in ("reset", "inject", "busy", "overload", "overload_flag") + tuple(f"bit{bit}" for bit in range(7)):
        columns[name] = sample(points[name], times)
    for row, name in enumerate(("csa", "shaper_cr", "shaper")):
        columns[name] = np.interp(times, grid, outputs[row])
    return times, columns


def write(path, times, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(f"# generated by {COMMAND}\n")
        handle.write(" ".join(["time"] + names) + "\n")
        for index, instant in enumerate(times):
            values = [f"{columns[name][index]:.6g}" for name in names[:-3]]
            values += [f"{columns[name][index]:.9g}" for name in names[-3:]]
            handle.write(" ".join([f"{instant:.12g}"] + values) + "\n")


def main():
    for name, events in variants().items():
        times, columns = table(events)
        path = CASES / f"{name}.txt"
        write(path, times, columns)
        print(f"logic_cases: wrote {path.name}, {times.size} rows", file=sys.stderr)

    # short files that the reader must refuse, one without inj and one with a unit in a value
    times, columns = table(base_events())
    del columns["inject"]
    write(CASES / "logic_missing_column.txt", times[:20], columns)
    times, columns = table(base_events())
    write(CASES / "logic_garbled.txt", times[:20], columns)
    lines = (CASES / "logic_garbled.txt").read_text().splitlines()
    tokens = lines[12].split()
    tokens[7] = "1.2V"
    lines[12] = " ".join(tokens)
    (CASES / "logic_garbled.txt").write_text("\n".join(lines) + "\n")
    print("logic_cases: wrote logic_missing_column.txt and logic_garbled.txt", file=sys.stderr)


if __name__ == "__main__":
    main()
