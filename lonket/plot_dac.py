"""DAC linearity and yield plot"""

import csv
import math
import sys

import numpy as np

from lonket import measure, post_dac, sheet

NAME = "plot_dac"
BENCH = "dac"
CORNER = "tt"
WHERE = "tt vdd=1.08"
SAMPLES = 30
OUT = sheet.WORK / "dac_linearity"
PNG = "doc/dac_linearity.png"
NOMINAL_ROW = "dac_lsb_mv"
SAMPLE_ROW = "dac_dnl_lsb"
DNL_LIMIT = 0.5
INL_LIMIT = 1.0
YIELD_COLUMNS = ("seed", "dnl_lsb", "inl_lsb")


def read_yield(path):
    """Return (seeds, |DNL|, |INL|) of a yield table, or None when the file does not exist.

    Any other fault of the file, a missing column, a value that is not a
    number, a repeated seed or no rows at all, raises ValueError.
    """
    path = sheet.ROOT / path
    if not path.exists():
        return None
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise ValueError(f"{path}: empty file")
        missing = [name for name in YIELD_COLUMNS if name not in reader.fieldnames]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise ValueError(f"{path}:{number}: the row has another number of columns")
            row = []
            for name in YIELD_COLUMNS:
                text = record[name]
                try:
                    value = float(text)
                except (TypeError, ValueError):
                    raise ValueError(f"{path}:{number}: {name} {text!r} is not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{number}: {name} {text!r} is not finite")
                row.append(value)
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    table = np.array(rows)
    seeds = table[:, 0]
    if np.any(seeds != np.round(seeds)) or np.unique(seeds).size != seeds.size:
        raise ValueError(f"{path}: seeds must be whole numbers, each once")
    return seeds.astype(int), np.abs(table[:, 1]), np.abs(table[:, 2])


def yield_count(dnl, inl):
    """Return how many seeds hold both the DNL and the INL limit."""
    return int(np.count_nonzero((np.asarray(dnl) <= DNL_LIMIT) & (np.asarray(inl) <= INL_LIMIT)))


def sample_where(sample):
    return f"{WHERE} sample {sample}"


def run_linearity(path, printed=None):
    """Return the DNL and INL of one run, checked against the DNL that signoff printed."""
    dnl, inl = measure.dnl_inl(post_dac.read_levels(str(path)))
    if printed is not None and abs(float(np.max(np.abs(dnl))) - printed) > 2e-5:
        raise ValueError(f"{path}: DNL {np.max(np.abs(dnl)):.5f} LSB, but the run printed {printed:.5f}")
    return dnl, inl


def draw_linearity(dnl_axes, inl_axes, values):
    out = sheet.ROOT / OUT
    nominal_dnl, nominal_inl = run_linearity(
        sheet.run_file(out, BENCH, WHERE, values, NOMINAL_ROW, post_dac.LEVELS_FILE))
    sample_dnl, sample_inl = [], []
    for sample in range(1, SAMPLES + 1):
        where = sample_where(sample)
        path = sheet.run_file(out, BENCH, where, values, SAMPLE_ROW, post_dac.LEVELS_FILE)
        dnl, inl = run_linearity(path, values[(SAMPLE_ROW, where)])
        sample_dnl.append(dnl)
        sample_inl.append(inl)
    sample_dnl, sample_inl = np.array(sample_dnl), np.array(sample_inl)
    worst_dnl = float(np.max(np.abs(sample_dnl)))
    worst_inl = float(np.max(np.abs(sample_inl)))
    sheet.say(NAME, f"nominal: DNL {np.max(np.abs(nominal_dnl)):.4f} LSB, INL {np.max(np.abs(nominal_inl)):.4f} LSB")
    sheet.say(NAME, f"{SAMPLES} samples: worst DNL {worst_dnl:.4f} LSB, worst INL {worst_inl:.4f} LSB")

    # shade the sample spread behind the nominal curve
    panels = (
        (dnl_axes, np.arange(1, nominal_dnl.size + 1), nominal_dnl, sample_dnl, "DNL", worst_dnl, DNL_LIMIT),
        (inl_axes, np.arange(nominal_inl.size), nominal_inl, sample_inl, "INL", worst_inl, INL_LIMIT),
    )
    for axes, codes, nominal, samples, label, worst, limit in panels:
        axes.fill_between(codes, samples.min(axis=0), samples.max(axis=0), color="tab:blue",
                          alpha=0.3, linewidth=0, label=f"{SAMPLES} mismatch samples")
        axes.plot(codes, nominal, color="tab:blue", linewidth=0.8, label="nominal")
        axes.set_title(f"{label}, worst {worst:.3f} LSB (limit {limit:g} LSB)")
        axes.set_ylabel(f"{label} (LSB)")
        axes.set_xlim(0, 127)
        bound = max(worst_dnl, worst_inl) * 1.3
        axes.set_ylim(-bound, bound)
        axes.grid(True, linewidth=0.3)
    dnl_axes.tick_params(labelbottom=False)
    inl_axes.set_xlabel("DAC code")
    dnl_axes.legend(loc="lower left", fontsize=6, ncol=2)


def draw_yield(axes, path):
    table = read_yield(path)
    if table is None:
        sheet.say(NAME, f"{path}: no yield run found")
        axes.text(0.5, 0.5, f"no yield run found\n({path})", transform=axes.transAxes,
                  ha="center", va="center", fontsize=8)
        axes.set_xticks([])
        axes.set_yticks([])
        axes.set_title("Model DNL and INL yield")
        return f"yield panel: no {path}"

    seeds, dnl, inl = table
    passing = yield_count(dnl, inl)
    sheet.say(NAME, f"{path}: {passing} of {seeds.size} seeds within both limits")
    top = max(float(np.max(dnl)), float(np.max(inl)), INL_LIMIT) * 1.1
    bins = np.linspace(0.0, top, 40)
    axes.hist(dnl, bins=bins, color="tab:blue", alpha=0.6, label="largest |DNL|")
    axes.hist(inl, bins=bins, color="tab:orange", alpha=0.6, label="largest |INL|")
    axes.axvline(DNL_LIMIT, color="tab:blue", linestyle="--", linewidth=1.0, label="DNL limit")
    axes.axvline(INL_LIMIT, color="tab:orange", linestyle="--", linewidth=1.0, label="INL limit")
    axes.set_title(f"Model yield: {passing} of {seeds.size} seeds within both limits")
    axes.set_xlabel("LSB")
    axes.set_ylabel("seeds")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=6)
    return f"yield panel: {path}"


def draw(redraw, yield_path):
    command = sheet.sim_command(BENCH, OUT, [CORNER])
    if not redraw:
        sheet.simulate(NAME, command)
    values = sheet.read_values(sheet.ROOT / OUT / "spec" / "values.csv")

    figure = sheet.blank_figure()
    grid = figure.add_gridspec(2, 2)
    dnl_axes = figure.add_subplot(grid[0, 0])
    inl_axes = figure.add_subplot(grid[1, 0], sharex=dnl_axes)
    yield_axes = figure.add_subplot(grid[:, 1])
    draw_linearity(dnl_axes, inl_axes, values)
    yield_note = draw_yield(yield_axes, yield_path)
    note = sheet.run_note("plot-dac", command, "tt at 1.08 V, extracted") + f", {yield_note}"
    sheet.save(NAME, figure, PNG, note)


def main():
    parser = sheet.parser("Draw the DAC's DNL and INL and the model's yield.")
    parser.add_argument("--yield", dest="yield_path", default="build/yield/yield.csv",
                        help="yield table with the columns seed, dnl_lsb and inl_lsb")
    options = parser.parse_args()
    return sheet.main_guard(NAME, lambda: draw(options.redraw, options.yield_path))


if __name__ == "__main__":
    sys.exit(main())
