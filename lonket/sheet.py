"""Datasheet plot helpers"""

import argparse
import csv
import math
import os
import subprocess
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lonket.toml"
LIMITS = "signoff/lonket.limits.toml"
WORK = Path("build/plots")

# about 640 x 400 px, and small enough for the repository
WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
MAX_PNG_BYTES = 60_000


def say(name, message):
    print(f"{name}: {message}", flush=True)


def parser(description):
    """Return an argument parser with the options that every plot script shares."""
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--redraw", action="store_true",
                        help="draw from the last run's output without simulating")
    return result


def run_note(target, command, remark):
    """Return the one-line note that names the run of a plot, without the worker and folder options."""
    shown = command[:command.index("-j")]
    return f"make {target}: {' '.join(shown)} ({remark})"


def sim_command(bench, out, corners, at=None):
    """Return the signoff sim command line of one plot's runs, one ngspice run at a time."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners)]
    if at:
        command += ["--at", at]
    return command + ["-j", "1", "--out", str(out)]


def simulate(name, command):
    """Run signoff sim, keep its output beside the runs and return the time it took in seconds.

    Its exit status is not used, because a row that misses its limit (ENC on
    20 pF) also returns 1. Every run that a plot reads must instead have left
    its figure in values.csv and its own output file.
    """
    out = ROOT / command[command.index("--out") + 1]
    say(name, " ".join(command))
    started = time.monotonic()
    log_lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            log_lines.append(line)
    elapsed = time.monotonic() - started
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text("".join(log_lines), encoding="utf-8")
    say(name, f"signoff sim took {elapsed / 60:.1f} min")
    return elapsed


def read_values(path):
    """Return {(row, where): value} from the values.csv that signoff sim leaves."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {record['value']!r} is not finite")
            values[(record["row"], record["where"])] = value
    return values


def folder_name(where):
    """Return the run folder's name of a where column ("tt cdet=2p" gives tt_cdet_2p)."""
    if not where or not where.strip():
        raise ValueError("empty where")
    return "_".join(where.split()).replace("=", "_")


def run_file(out, bench, where, values, row, filename):
    """Return the output file of one run, which must have given its row a figure."""
    if (row, where) not in values:
        raise ValueError(f"run {bench} at {where} gave no {row} figure; see {out}/sim.log")
    path = Path(out) / "spec" / bench / folder_name(where) / filename
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path


def corner_label(name):
    """Return a corner's name with its process, supply and temperature from the limits file."""
    with open(ROOT / LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise ValueError(f"{LIMITS}: no corner {name}")
    corner = corners[name]
    conditions = f"{corner['vdd']:g} V, {corner['temp']:g} C"
    if name == corner["process"]:
        return f"{name}, {conditions}"
    return f"{name} ({corner['process']}, {conditions})"


def pyplot():
    """Return matplotlib's pyplot on a file backend with the datasheet's small fonts."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "axes.labelsize": 8,
                         "legend.fontsize": 7, "xtick.labelsize": 7, "ytick.labelsize": 7})
    return plt


def new_figure(columns=1):
    return pyplot().subplots(1, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)


def blank_figure():
    return pyplot().figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)


def save(name, figure, png, note):
    """Write the figure with its run note along the bottom, and hold it to the size limit."""
    plt = pyplot()
    figure.text(0.01, 0.012, note, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    png = ROOT / png
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(png)
    say(name, f"wrote {png.relative_to(ROOT)}, {size / 1000:.1f} kB")
    if size > MAX_PNG_BYTES:
        raise ValueError(f"{png}: {size} bytes, over {MAX_PNG_BYTES}")


def main_guard(name, draw):
    """Run a plot's main and turn a ValueError into a message and exit status 1."""
    try:
        draw()
    except ValueError as error:
        say(name, f"failed: {error}")
        return 1
    return 0

