"""DAC linearity yield on the behavioural model"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lonket import measure

ROOT = Path(__file__).resolve().parent.parent
DAC_NETLIST = ROOT / "netlist/lonket_dac.spice"
MODEL = ROOT / "build/model/lonket_channel.osdi"
WORK = ROOT / "build/yield"
RECORD = ROOT / "records/yield.md"

CODES = 128
CODE_BITS = 7
SEEDS = 200
VDD = 1.08
VREF = 0.8

# resistor mismatch run
UNITS_PER_RUN = 200
MISMATCH_RUNS = 5

# On-resistance of every leg's switch, either side. The p and n switches of
# a leg differ by a few Ohm across corners, under 0.02 % of a leg.
SWITCH_OHMS = 30.0

LIMITS = [("dnl", 0.5, "dac_dnl_lsb"), ("inl", 1.0, "dac_inl_lsb"), ("dnl", 0.25, "dac_dnl_stretch_lsb")]

RESISTOR = re.compile(r"^X(R\w+)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)


class YieldError(Exception):
    pass


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise YieldError(f"{text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def ladder(text):
    """Return the ladder's resistors as (name, node, node) and their one geometry."""
    resistors, geometries = [], set()
    for line in text.splitlines():
        match = RESISTOR.match(line.strip())
        if match:
            resistors.append((match.group(1), match.group(2).lower(), match.group(3).lower()))
            geometries.add((match.group(4), match.group(5)))
    if not resistors:
        raise YieldError("no rppd unit in the DAC netlist")
    if len(geometries) != 1:
        raise YieldError(f"the ladder has {len(geometries)} unit geometries, expected one")
    return resistors, geometries.pop()


def bit_weights(resistors, ohms):
    """Bit weights (fractions of vref) of a ladder by nodal analysis.

    Leg i starts at node si, which its switch ties to vref or vss; the
    termination leg starts at st, tied to vss. The output node vdac is
    unloaded.
    """
    nodes = sorted({node for _, a, b in resistors for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    starts = [f"s{bit}" for bit in range(CODE_BITS)]
    for node in starts + ["st", "vdac"]:
        if node not in index:
            raise YieldError(f"the ladder has no node {node}")

    # conductances of the units
    size = len(nodes)
    base = np.zeros((size, size))
    for (_, a, b), value in zip(resistors, ohms):
        i, j = index[a], index[b]
        g = 1.0 / value
        base[i, i] += g
        base[j, j] += g
        base[i, j] -= g
        base[j, i] -= g

    # each switch to a rail, one bit at vref at a time
    weights = []
    for bit in range(CODE_BITS):
        matrix = base.copy()
        current = np.zeros(size)
        for node in starts + ["st"]:
            matrix[index[node], index[node]] += 1.0 / SWITCH_OHMS
        current[index[starts[bit]]] = 1.0 / SWITCH_OHMS
        weights.append(float(np.linalg.solve(matrix, current)[index["vdac"]]))
    return np.array(weights)


def header(seed):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise YieldError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
    if not models.is_dir():
        raise YieldError(f"{models}: no such folder")
    return (f".lib {models}/models/cornerRES.lib res_typ_mismatch\n"
            f".option seed={seed}\n.temp 27\n"), models / "osdi/r3_cmc.osdi"


def run_ngspice(deck, folder):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error\b|simulation\(s\) aborted", text, re.IGNORECASE | re.MULTILINE):
        raise YieldError(f"ngspice failed on {deck}; see {log}")


def unit_spread(geometry, folder):
    """Relative sigma of one unit about the mean of its run, and the runs' mean shift."""
    width, length = geometry
    deviations, shifts = [], []
    for seed in range(1, MISMATCH_RUNS + 1):
        text, osdi = header(seed)
        lines = [f"Lonket rppd unit mismatch, seed {seed}", text]
        for unit in range(UNITS_PER_RUN):
            lines.append(f"V{unit} a{unit} 0 0.1")
            lines.append(f"XR{unit} a{unit} 0 0 rppd w={width} l={length}")
        lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "op",
                  "set wr_vecnames", f"wrdata units_{seed}.txt " +
                  " ".join(f"i(V{unit})" for unit in range(UNITS_PER_RUN)), ".endc", ".end"]
        deck = folder / f"units_{seed}.sp"
        deck.write_text("\n".join(lines) + "\n")
        print(f"yield: resistor mismatch run {seed} of {MISMATCH_RUNS}", file=sys.stderr)
        run_ngspice(deck, folder)
        vectors = measure.read_wrdata(folder / f"units_{seed}.txt")
        currents = np.array([np.real(vectors[name][0]) for name in vectors if name.startswith("i(")])
        if currents.size != UNITS_PER_RUN:
            raise YieldError(f"run {seed}: {currents.size} units read, expected {UNITS_PER_RUN}")
        ohms = 0.1 / np.abs(currents)
        deviations.append(ohms / np.mean(ohms) - 1.0)
        shifts.append(float(np.mean(ohms)))
    pooled = np.concatenate(deviations)
    return float(np.std(pooled, ddof=MISMATCH_RUNS)), float(np.mean(shifts)), pooled.size


def model_deck(weights_by_seed):
    bits = "\n".join(
        f"Bbit{bit} b{bit} 0 v = {VDD} * (floor(floor(v(code)+0.5)/{2 ** bit}) - "
        f"2*floor(floor(v(code)+0.5)/{2 ** (bit + 1)}))" for bit in range(CODE_BITS))
    lines = ["Lonket DAC yield on the model", f"Vdd vdd 0 {VDD}", f"Vref vref 0 {VREF}",
             "Vinj inj 0 0", "Vrst rst 0 " + str(VDD), "Vcode code 0 0", bits]
    for seed, weights in weights_by_seed.items():
        card = " ".join(f"weight{bit}={weight:.12g}" for bit, weight in enumerate(weights))
        lines.append(f".model dac{seed} lonket_channel {card}")
        lines.append(f"N{seed} vdd 0 vref b0 b1 b2 b3 b4 b5 b6 inj rst 0 0 in{seed} out{seed} vdac{seed} ovl{seed} dac{seed}")
        lines.append(f"Cin{seed} in{seed} 0 10p")
    lines += [".control", f"pre_osdi {MODEL}", "set num_threads=1", f"dc Vcode 0 {CODES - 1} 1",
              "set wr_vecnames", "set wr_singlescale", "set numdgt=12",
              "wrdata levels.txt " + " ".join(f"v(vdac{seed})" for seed in weights_by_seed),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seed_levels(folder, seeds):
    vectors = measure.read_wrdata(folder / "levels.txt")
    scale = np.real(next(iter(vectors.values())))
    if scale.size != CODES or not np.allclose(scale, np.arange(CODES), atol=1e-6):
        raise YieldError("the model's sweep does not run over the 128 codes")
    levels = {}
    for seed in seeds:
        name = f"v(vdac{seed})"
        if name not in vectors:
            raise YieldError(f"no column {name}")
        levels[seed] = np.real(vectors[name])
    return levels


def linearity(levels):
    """Largest DNL and INL in LSB of each seed's levels."""
    figures = {}
    for seed, values in levels.items():
        dnl, inl = measure.dnl_inl(values)
        figures[seed] = (float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))))
    return figures


def yields(figures):
    """Share of seeds within each limit, and the seeds that miss it."""
    result = []
    for kind, limit, row in LIMITS:
        column = 0 if kind == "dnl" else 1
        failing = sorted(seed for seed, values in figures.items() if not values[column] <= limit)
        result.append((row, kind, limit, 1.0 - len(failing) / len(figures), failing))
    return result


def record(sigma, shift, draws, figures, table, command):
    worst_dnl = max(figures.items(), key=lambda item: item[1][0])
    worst_inl = max(figures.items(), key=lambda item: item[1][1])
    lines = [
        "# DAC linearity yield on the behavioural model",
        "",
        f"Generated by `{command}`; do not edit.",
        "",
        f"The unit resistor (rppd, the ladder's one geometry) was drawn {draws} times on the kit's "
        f"mismatch library at tt, 27 C, in {MISMATCH_RUNS} runs of {UNITS_PER_RUN}. Its sigma about the mean of "
        f"its run is {sigma * 100:.4f} %, and the runs' mean is {shift:.1f} Ohm. Each of the {len(figures)} "
        f"seeds below draws every unit of the ladder from a normal spread of that sigma "
        f"(numpy's default generator, seeded by the seed number), solves the ladder for its bit weights "
        f"with {SWITCH_OHMS:g} Ohm switches, and runs the Verilog-A model over all {CODES} codes at "
        f"{VDD} V with vref at {VREF} V. Switch mismatch and the layout's gradient are not drawn. "
        f"DNL and INL are taken against the endpoint line.",
        "",
        "| Row | Limit | Yield | Failing seeds |",
        "|---|---|---|---|",
    ]
    for row, kind, limit, share, failing in table:
        listed = ", ".join(str(seed) for seed in failing) if failing else "none"
        lines.append(f"| {row} | {kind.upper()} at most {limit:g} LSB | {share * 100:.1f} % | {listed} |")
    lines += [
        "",
        f"Worst DNL {worst_dnl[1][0]:.4f} LSB (seed {worst_dnl[0]}), worst INL {worst_inl[1][1]:.4f} LSB "
        f"(seed {worst_inl[0]}).",
        "",
        "| Seed | DNL (LSB) | INL (LSB) |",
        "|---|---|---|",
    ]
    lines += [f"| {seed} | {dnl:.4f} | {inl:.4f} |" for seed, (dnl, inl) in sorted(figures.items())]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    arguments = parser.parse_args()
    command = "make yield"
    folder = WORK
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not MODEL.is_file():
            raise YieldError(f"{MODEL}: no compiled model; run make model")
        resistors, geometry = ladder(DAC_NETLIST.read_text())
        print(f"yield: {len(resistors)} units of w={geometry[0]} l={geometry[1]}", file=sys.stderr)
        sigma, shift, draws = unit_spread(geometry, folder)
        print(f"yield: unit sigma {sigma * 100:.4f} % from {draws} draws", file=sys.stderr)

        # ladders, then the model over every code
        weights = {}
        for seed in range(1, arguments.seeds + 1):
            generator = np.random.default_rng(seed)
            ohms = shift * (1.0 + sigma * generator.standard_normal(len(resistors)))
            weights[seed] = bit_weights(resistors, ohms)
        deck = folder / "model.sp"
        deck.write_text(model_deck(weights))
        print(f"yield: running the model over {CODES} codes for {len(weights)} seeds", file=sys.stderr)
        run_ngspice(deck, folder)
        figures = linearity(seed_levels(folder, weights))
        table = yields(figures)
    except (YieldError, ValueError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    # record and table for the datasheet
    with open(folder / "yield.csv", "w") as handle:
        handle.write("seed,dnl_lsb,inl_lsb\n")
        for seed, (dnl, inl) in sorted(figures.items()):
            handle.write(f"{seed},{dnl:.6f},{inl:.6f}\n")
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text(record(sigma, shift, draws, figures, table, command))
    for row, kind, limit, share, failing in table:
        print(f"yield: {row} {share * 100:.1f} % within {limit:g} LSB, {len(failing)} seeds fail",
              file=sys.stderr)
    print(f"yield: wrote {RECORD}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
