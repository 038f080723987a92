"""Sequence bench figures"""

import os
import sys

import numpy as np

from lonket import measure

WAVEFORM_FILE = "sequence.txt"
COLUMNS = ("shaper", "inject", "reset", "bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "bit6")

START_CODE = 7
CODE_STEP = 15
CODE_COUNT = 9
STROBES_PER_CODE = 2
CHARGE_PER_CODE = 12.5e-15

# The reset opens 1 us before the step, so its own shaper response peaks
# inside the baseline window, where it is flattest.
BASELINE_START = -0.25e-6
BASELINE_STOP = -0.02e-6
PEAK_STOP = 2.5e-6
PEAK_MARGIN = 0.2e-6


def expected_codes():
    """Return the code of every strobe in the order the sequencer fires them."""
    codes = [START_CODE + CODE_STEP * index for index in range(CODE_COUNT)]
    return [code for code in codes for _ in range(STROBES_PER_CODE)]


def read_waveforms(path):
    """Return time and the bench's named vectors from its wrdata file."""
    vectors = measure.read_wrdata(path)
    missing = [name for name in COLUMNS if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    scale = next(iter(vectors.values()))
    if scale.size < 3:
        raise ValueError(f"{path}: only {scale.size} time points")
    if not np.all(np.diff(scale) > 0.0):
        raise ValueError(f"{path}: time does not increase strictly")
    return scale, {name: vectors[name] for name in COLUMNS}


def crossings(time, signal, threshold, rising):
    """Return the interpolated times at which signal crosses threshold in one direction."""
    above = signal >= threshold
    if rising:
        indices = np.flatnonzero(~above[:-1] & above[1:])
    else:
        indices = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[indices], signal[indices + 1]
    share = (threshold - before) / (after - before)
    return time[indices] + share * (time[indices + 1] - time[indices])


def injection_edges(time, waveforms):
    """Return the times at which inj rises while rst is low, the charge steps."""
    logic_high = float(np.max(waveforms["inject"]))
    if logic_high <= 0.0:
        raise ValueError("inj never rises above zero")
    threshold = 0.5 * logic_high
    rising = crossings(time, waveforms["inject"], threshold, rising=True)
    falling = crossings(time, waveforms["inject"], threshold, rising=False)

    # Drop the rise with the supply ramp, which no low phase of inj precedes,
    # and keep only steps with the reset switch open.
    if falling.size == 0:
        raise ValueError("inj never falls, so no strobe ran")
    edges = rising[rising > falling[0]]
    reset_at_edge = np.interp(edges, time, waveforms["reset"])
    return edges[reset_at_edge < threshold], threshold


def code_at(time, waveforms, instant, threshold):
    """Decode the DAC bits at one instant."""
    code = 0
    for bit in range(7):
        if np.interp(instant, time, waveforms[f"bit{bit}"]) >= threshold:
            code |= 1 << bit
    return code


def strobe_peaks(time, waveforms):
    """Return the code and the shaper peak above its baseline of every strobe."""
    edges, threshold = injection_edges(time, waveforms)
    codes = [code_at(time, waveforms, edge, threshold) for edge in edges]
    expected = expected_codes()
    if codes != expected:
        raise ValueError(f"strobe codes {codes}, expected {expected}")

    # measure each step against the baseline just before it
    peaks = []
    for edge in edges:
        peak, peak_time = measure.shaper_peak(
            time, waveforms["shaper"], edge, edge + PEAK_STOP,
            edge + BASELINE_START, edge + BASELINE_STOP)
        if not edge + PEAK_MARGIN < peak_time < edge + PEAK_STOP - PEAK_MARGIN:
            raise ValueError(
                f"no shaper peak after the step at {edge * 1e6:.3f} us "
                f"(largest sample at {(peak_time - edge) * 1e6:.3f} us)")
        peaks.append(peak)
    return np.array(codes), np.array(peaks)


def figures(codes, peaks):
    """Return the residual in percent, the mean peak of each code in volts and
    the slope of the mean peaks' line fit in volts per code."""
    levels = sorted(set(codes.tolist()))
    means = np.array([np.mean(peaks[codes == code]) for code in levels])
    charge = np.array(levels) * CHARGE_PER_CODE
    residual = measure.residual_pct(charge, means)

    # The residual is normalised to the span, so it cannot see a reversed code
    # scale. The slope can, and a row holds its size.
    slope = float(np.polyfit(np.array(levels, dtype=float), means, 1)[0])
    if not slope > 0.0:
        raise ValueError(f"the shaper peak falls with code ({slope * 1e3:.4f} mV a code)")
    return residual, dict(zip(levels, means)), slope


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, WAVEFORM_FILE)
    print(f"post_sequence: reading {path}", file=sys.stderr)
    try:
        time, waveforms = read_waveforms(path)
        codes, peaks = strobe_peaks(time, waveforms)
        print(f"post_sequence: {peaks.size} strobes", file=sys.stderr)
        residual, means, slope = figures(codes, peaks)
    except ValueError as error:
        print(f"post_sequence: {error}", file=sys.stderr)
        return 1

    # report every strobe, then the figures
    for code, peak in zip(codes, peaks):
        print(f"post_sequence: code {code:3d} peak {peak * 1e3:.4f} mV", file=sys.stderr)
    print(f"residual_pct = {residual:.4f}")
    print(f"slope_mv_per_code = {slope * 1e3:.5f}")
    for code, mean in means.items():
        print(f"peak_code{code}_mv = {mean * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
