"""Detector pulse plot"""

import sys

import numpy as np

from lonket import measure, sheet

NAME = "plot_pulse"
BENCH = "pulse"
CORNERS = ("tt", "slow", "fast")
OUT = sheet.WORK / "pulse"
PNG = "doc/pulse.png"
ROW = "gain_corners"
WAVEFORM_FILE = "pulse.txt"
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

# the 1.59 pC pulse of benches/pulse.sp, and the plotted window around it
PULSE_START = 40e-6
WINDOW_START = -0.5e-6
WINDOW_STOP = 6e-6


def pulse_window(path):
    """Return time after the pulse, CSA output and shaper output within the plotted window."""
    vectors = measure.read_wrdata(path)
    for name in ("time", "csa", "shaper"):
        if name not in vectors:
            raise ValueError(f"{path}: no {name} column")
    elapsed = vectors["time"] - PULSE_START
    inside = (elapsed >= WINDOW_START) & (elapsed <= WINDOW_STOP)
    if np.count_nonzero(inside) < 100:
        raise ValueError(f"{path}: only {np.count_nonzero(inside)} points around the pulse")
    if not np.any(elapsed[inside] < 0.0) or not np.any(elapsed[inside] > WINDOW_STOP / 2):
        raise ValueError(f"{path}: the run does not cover the pulse window")
    return elapsed[inside], vectors["csa"][inside], vectors["shaper"][inside]


def draw(redraw):
    command = sheet.sim_command(BENCH, OUT, CORNERS)
    if not redraw:
        sheet.simulate(NAME, command)
    values = sheet.read_values(sheet.ROOT / OUT / "spec" / "values.csv")

    figure, (csa_axes, shaper_axes) = sheet.new_figure(columns=2)
    for corner in CORNERS:
        path = sheet.run_file(sheet.ROOT / OUT, BENCH, corner, values, ROW, WAVEFORM_FILE)
        elapsed, csa, shaper = pulse_window(path)
        peak = float(np.max(shaper))
        sheet.say(NAME, f"{corner}: CSA rest {csa[0]:.4f} V, step to {np.max(csa):.4f} V, "
                        f"shaper peak {peak * 1e3:.2f} mV, gain {values[(ROW, corner)]:.2f} mV/pC")
        label = sheet.corner_label(corner)
        csa_axes.plot(elapsed * 1e6, csa, color=COLOURS[corner], linewidth=1.0, label=label)
        shaper_axes.plot(elapsed * 1e6, shaper * 1e3, color=COLOURS[corner], linewidth=1.0, label=label)

    # label both panels
    csa_axes.set_title("CSA output (out), 1.59 pC on 10 pF")
    csa_axes.set_xlabel("time after the pulse (us)")
    csa_axes.set_ylabel("V")
    shaper_axes.set_title("1 us CR-RC shaper output")
    shaper_axes.set_xlabel("time after the pulse (us)")
    shaper_axes.set_ylabel("mV")
    for axes in (csa_axes, shaper_axes):
        axes.grid(True, linewidth=0.3)
        axes.set_xlim(WINDOW_START * 1e6, WINDOW_STOP * 1e6)
    shaper_axes.legend(loc="upper right")

    note = sheet.run_note("plot-pulse", command, "schematic CSA and bias, extracted test-charge generator")
    sheet.save(NAME, figure, PNG, note)


def main():
    options = sheet.parser("Draw the CSA and shaper outputs for 1.59 pC at tt, slow and fast.").parse_args()
    return sheet.main_guard(NAME, lambda: draw(options.redraw))


if __name__ == "__main__":
    sys.exit(main())
