"""Shaper peak against code"""

import sys

import numpy as np

from lonket import measure, post_sequence, sheet

NAME = "plot_peak"
BENCH = "sequence"
CORNER = "tt"
WHERE = "tt vdd=1.08"
OUT = sheet.WORK / "peak_code"
PNG = "doc/peak_code.png"
ROW = "residual_pct"
LIMIT_PCT = 1.0


def peaks_and_residuals(path):
    """Return each strobe's code and peak, the codes, their mean peaks, the residuals of the
    mean peaks in percent of span, and the slope in V a code."""
    time, waveforms = post_sequence.read_waveforms(str(path))
    codes, peaks = post_sequence.strobe_peaks(time, waveforms)
    residual, means, slope = post_sequence.figures(codes, peaks)
    levels = np.array(sorted(means), dtype=float)
    mean_peaks = np.array([means[code] for code in sorted(means)])
    residuals = measure.residuals(levels * post_sequence.CHARGE_PER_CODE, mean_peaks)
    if abs(float(np.max(np.abs(residuals))) - residual) > 1e-9:
        raise ValueError("the residuals do not give the post script's residual_pct")
    return codes, peaks, levels, mean_peaks, residuals, slope


def draw(redraw):
    command = sheet.sim_command(BENCH, OUT, [CORNER])
    if not redraw:
        sheet.simulate(NAME, command)
    values = sheet.read_values(sheet.ROOT / OUT / "spec" / "values.csv")
    path = sheet.run_file(sheet.ROOT / OUT, BENCH, WHERE, values, ROW, post_sequence.WAVEFORM_FILE)

    codes, peaks, levels, mean_peaks, residuals, slope = peaks_and_residuals(path)
    largest = float(np.max(np.abs(residuals)))
    printed = values[(ROW, WHERE)]
    if abs(largest - printed) > 1e-4 + 1e-3 * printed:
        raise ValueError(f"residual {largest:.4f} %, but the run printed {printed:.4f} %")
    for code, mean, residual in zip(levels, mean_peaks, residuals):
        sheet.say(NAME, f"code {code:3.0f}: mean peak {mean * 1e3:7.3f} mV, residual {residual:+.4f} %")
    sheet.say(NAME, f"slope {slope * 1e3:.4f} mV a code, largest residual {largest:.4f} %")

    figure, (peak_axes, residual_axes) = sheet.new_figure(columns=2)

    # draw the peaks and their line
    fit = np.polyfit(levels, mean_peaks, 1)
    span = np.array([0.0, 127.0])
    peak_axes.plot(span, np.polyval(fit, span) * 1e3, color="0.6", linewidth=0.8,
                   label=f"line fit, {slope * 1e3:.4f} mV a code")
    peak_axes.plot(codes, peaks * 1e3, "o", color="tab:blue", markersize=3,
                   label="shaper peak, each strobe")
    peak_axes.set_title("Shaper peak, codes 7 to 127 step 15")
    peak_axes.set_xlabel("DAC code (12.5 fC a code)")
    peak_axes.set_ylabel("mV")
    peak_axes.set_xlim(0, 130)
    peak_axes.legend(loc="upper left")

    # draw the residuals of the mean peaks
    residual_axes.axhline(0.0, color="0.6", linewidth=0.8)
    residual_axes.plot(levels, residuals, "o-", color="tab:blue", linewidth=1.0, markersize=3)
    residual_axes.set_title(f"Residual, largest {largest:.3f} % (limit {LIMIT_PCT:g} %)")
    residual_axes.set_xlabel("DAC code")
    residual_axes.set_ylabel("% of the peak span")
    residual_axes.set_xlim(0, 130)
    bound = max(largest * 1.5, 0.01)
    residual_axes.set_ylim(-bound, bound)
    for axes in (peak_axes, residual_axes):
        axes.grid(True, linewidth=0.3)

    note = sheet.run_note("plot-peak", command,
                          "tt at 1.08 V, schematic CSA, extracted test-charge generator, sequencer in Icarus")
    sheet.save(NAME, figure, PNG, note)


def main():
    options = sheet.parser("Draw the shaper peak and its residual against code at tt.").parse_args()
    return sheet.main_guard(NAME, lambda: draw(options.redraw))


if __name__ == "__main__":
    sys.exit(main())
