"""Overload bench figures"""

import os
import sys

import numpy as np

from lonket import measure
from lonket.post_sequence import crossings

WAVEFORM_FILE = "overload.txt"
COLUMNS = ("shaper", "csa", "input", "overload", "reset", "inject", "flag", "supply")

# detector events of benches/overload.sp
NORMAL_TIME = 45e-6
OVERLOAD_TIME = 60e-6
AFTER_TIME = 110e-6

# peak windows, those of the sequence bench
BASELINE_START = -0.25e-6
BASELINE_STOP = -0.02e-6
PEAK_STOP = 2.5e-6
PEAK_MARGIN = 0.2e-6

# The sequencer answers within a few cycles, so the overload must have
# raised ovl and closed the reset within this time.
ANSWER_TIME = 5e-6


def read_waveforms(path):
    """Return time and the bench's named vectors from its wrdata file."""
    vectors = measure.read_wrdata(path)
    missing = [name for name in COLUMNS if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    time = np.real(next(iter(vectors.values())))
    if time.size < 3:
        raise ValueError(f"{path}: only {time.size} time points")
    if not np.all(np.diff(time) > 0.0):
        raise ValueError(f"{path}: time does not increase strictly")
    if not time[-1] > AFTER_TIME + PEAK_STOP:
        raise ValueError(f"{path}: ends at {time[-1] * 1e6:.2f} us, before the last peak")
    return time, {name: np.real(vectors[name]) for name in COLUMNS}


def peak(time, shaper, instant):
    """Shaper peak of the event at instant, against its baseline just before."""
    value, peak_time = measure.shaper_peak(time, shaper, instant, instant + PEAK_STOP,
                                           instant + BASELINE_START, instant + BASELINE_STOP)
    if not instant + PEAK_MARGIN < peak_time < instant + PEAK_STOP - PEAK_MARGIN:
        raise ValueError(f"no shaper peak after the event at {instant * 1e6:.2f} us")
    if not value > 0.0:
        raise ValueError(f"the event at {instant * 1e6:.2f} us peaks at {value * 1e3:.4f} mV")
    return value


def rises(time, signal, threshold, start, stop):
    found = crossings(time, signal, threshold, rising=True)
    return found[(found > start) & (found < stop)]


def figures(time, waves):
    """Return the bench's figures, in print order."""
    threshold = 0.5 * float(waves["supply"][-1])
    if not threshold > 0.25:
        raise ValueError(f"the supply ends at {waves['supply'][-1]:.3f} V")
    normal = peak(time, waves["shaper"], NORMAL_TIME)
    after = peak(time, waves["shaper"], AFTER_TIME)
    error = (after / normal - 1.0) * 100.0

    # the full-scale event must leave ovl, rst and ovf low
    first, last = NORMAL_TIME - 1e-6, OVERLOAD_TIME - 10e-9
    fires = sum(rises(time, waves[name], threshold, first, last).size for name in ("overload", "reset"))
    fires += int(np.interp(last, time, waves["flag"]) > threshold)
    window = (time > NORMAL_TIME) & (time < NORMAL_TIME + PEAK_STOP)
    full_out = float(np.max(waves["csa"][window]))

    # the overload and the sequencer's answer
    raised = rises(time, waves["overload"], threshold, OVERLOAD_TIME, OVERLOAD_TIME + ANSWER_TIME)
    closed = rises(time, waves["reset"], threshold, OVERLOAD_TIME, OVERLOAD_TIME + ANSWER_TIME)
    if raised.size == 0 or closed.size == 0:
        raise ValueError("the overload raised no ovl or closed no reset within "
                         f"{ANSWER_TIME * 1e6:.0f} us")
    opened = crossings(time, waves["reset"], threshold, rising=False)
    opened = opened[opened > closed[0]]
    if opened.size == 0:
        raise ValueError("the overload reset never opens")
    resets = rises(time, waves["reset"], threshold, OVERLOAD_TIME, AFTER_TIME).size
    overload = (time > OVERLOAD_TIME) & (time < closed[0])
    return [
        ("normal_peak_mv", normal * 1e3, ".4f"),
        ("after_peak_mv", after * 1e3, ".4f"),
        ("recovery_pct", error, ".4f"),
        ("recovery_error_pct", abs(error), ".4f"),
        ("full_scale_out_v", full_out, ".4f"),
        ("full_scale_fires", fires, "d"),
        ("overload_out_v", float(np.max(waves["csa"][overload])), ".4f"),
        ("overload_in_v", float(np.min(waves["input"][overload])), ".4f"),
        ("reset_delay_us", (closed[0] - raised[0]) * 1e6, ".3f"),
        ("reset_us", (opened[0] - closed[0]) * 1e6, ".3f"),
        ("released_out_v", float(np.interp(opened[0], time, waves["csa"])), ".4f"),
        ("overload_resets", resets, "d"),
        ("flag_set", int(np.interp(AFTER_TIME, time, waves["flag"]) > threshold), "d"),
    ]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, WAVEFORM_FILE)
    print(f"post_overload: reading {path}", file=sys.stderr)
    try:
        time, waves = read_waveforms(path)
        results = figures(time, waves)
    except ValueError as error:
        print(f"post_overload: {error}", file=sys.stderr)
        return 1
    for name, value, form in results:
        print(f"{name} = {value:{form}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
