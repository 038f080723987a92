"""ENC against detector capacitance"""

import sys

import numpy as np

from lonket import post_noise, sheet

NAME = "plot_enc"
BENCH = "noise"
CORNER = "tt"
OUT = sheet.WORK / "enc_detector"
PNG = "doc/enc_detector.png"
ROW = "enc_e"
CAPACITANCES_PF = (8, 10, 15, 20, 22)
SPECIFIED_PF = 10
LIMIT_E = 1000


def where(capacitance_pf):
    return f"{CORNER} cdet={capacitance_pf}p"


def enc_of_run(path, printed):
    """Return the ENC of one run from its spectra by the bench's post script, checked against
    the figure that signoff printed for the same run."""
    enc = post_noise.figures(post_noise.read_raw_ascii(str(path)))["enc_e"]
    if abs(enc / printed - 1.0) > 1e-4:
        raise ValueError(f"{path}: ENC {enc:.5g} e, but the run printed {printed:.5g} e")
    return enc


def line_fit(capacitances_pf, encs):
    """Return the intercept in e and the slope in e/pF of the ENC's line fit."""
    capacitances_pf = np.asarray(capacitances_pf, dtype=float)
    encs = np.asarray(encs, dtype=float)

    # A detector parameter that the bench does not use leaves every run at its
    # own 10 pF, so require ENC to grow with the capacitance.
    order = np.argsort(capacitances_pf)
    if not np.all(np.diff(encs[order]) > 0.0):
        raise ValueError(f"ENC {encs.tolist()} does not grow with the detector {capacitances_pf.tolist()} pF")
    slope, intercept = np.polyfit(capacitances_pf, encs, 1)
    return float(intercept), float(slope)


def draw(redraw):
    at = "cdet=" + ",".join(f"{value}p" for value in CAPACITANCES_PF)
    command = sheet.sim_command(BENCH, OUT, [CORNER], at)
    if not redraw:
        sheet.simulate(NAME, command)
    values = sheet.read_values(sheet.ROOT / OUT / "spec" / "values.csv")

    # read every run's spectra through the bench's post script
    encs = []
    for capacitance in CAPACITANCES_PF:
        path = sheet.run_file(sheet.ROOT / OUT, BENCH, where(capacitance), values, ROW,
                              post_noise.SPECTRA_FILE)
        encs.append(enc_of_run(path, values[(ROW, where(capacitance))]))
        sheet.say(NAME, f"{capacitance:2d} pF: ENC {encs[-1]:.1f} e rms")
    intercept, slope = line_fit(CAPACITANCES_PF, encs)
    sheet.say(NAME, f"line fit: {intercept:.0f} e + {slope:.1f} e/pF")

    figure, axes = sheet.new_figure()
    axes.plot(CAPACITANCES_PF, encs, "o-", color="tab:blue", linewidth=1.0, markersize=4,
              label=f"{sheet.corner_label(CORNER)}, .noise estimate")
    axes.axhline(LIMIT_E, color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"specification's limit, {LIMIT_E} e rms")

    # mark the specified detector
    specified = encs[CAPACITANCES_PF.index(SPECIFIED_PF)]
    axes.plot([SPECIFIED_PF], [specified], "s", color="black", markersize=7, fillstyle="none",
              label=f"specified detector, {SPECIFIED_PF} pF: {specified:.0f} e rms")
    axes.set_title(f"ENC at the 1 us CR-RC shaper by lonket.post_noise, slope {slope:.1f} e/pF")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_xlim(0, max(CAPACITANCES_PF) + 1)
    axes.set_xticks(CAPACITANCES_PF)
    axes.set_ylim(0, max(max(encs), LIMIT_E) * 1.15)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")

    note = sheet.run_note("plot-enc", command, "schematic CSA, extracted test-charge generator")
    sheet.save(NAME, figure, PNG, note)


def main():
    options = sheet.parser("Draw ENC against detector capacitance at tt.").parse_args()
    return sheet.main_guard(NAME, lambda: draw(options.redraw))


if __name__ == "__main__":
    sys.exit(main())
