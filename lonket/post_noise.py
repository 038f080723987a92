"""Noise bench figures"""

import os
import re
import sys

import numpy as np

from lonket import measure

SPECTRA_FILE = "noise_spectra.raw"
SHAPER_TAU = 1e-6

# The ENC is referred to the input by the charge gain that the noise analysis
# sees, so a doubled gain halves it. Hold the gain near 1/Cf to catch that.
FEEDBACK_CAPACITANCE = 8e-12
GAIN_TOLERANCE = 0.25

# device groups of the ENC budget, matched on the instance path
GROUPS = [
    ("pair", r"\.xcsa\.xm(in|ref)\."),
    ("tail", r"\.xcsa\.xmtail\."),
    ("sinks", r"\.xcsa\.xms[ab]\."),
    ("ncascodes", r"\.xcsa\.xmc[ab]\."),
    ("mirror", r"\.xcsa\.xmp[ab]\."),
    ("pcascodes", r"\.xcsa\.xmpc[ab]\."),
    ("boost", r"\.xcsa\.xm(bn|bp|cl)"),
    ("feedback", r"\.xcsa\.xmfb"),
    ("reset", r"\.xcsa\.xms?rst\."),
    ("rest", r"\.xcsa\.xm(fl|sw)"),
    ("compensation", r"\.xcsa\.xr"),
    ("testcharge", r"\.xtest\."),
    ("bias", r"\.xbias\."),
]


def read_raw_ascii(path):
    """Return [(name, values)] of an ngspice ASCII raw file, in file order."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    try:
        header, values = text.split("\nValues:\n", 1)
        count = int(re.search(r"^No\. Variables: (\d+)$", header, re.MULTILINE).group(1))
        points = int(re.search(r"^No\. Points: (\d+)$", header, re.MULTILINE).group(1))
        names = header.split("\nVariables:\n", 1)[1].splitlines()
        names = [line.split()[1] for line in names if line.strip()]
    except (ValueError, AttributeError, IndexError):
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from None
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return [(name, table[:, column]) for column, name in enumerate(names)]


def device_totals(columns):
    """Return {device: density} of each device's own total, leaving out its parts."""
    names = {name for name, _ in columns}
    totals = {}
    for name, density in columns:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        pieces = name.split("_")
        if any("_".join(pieces[:cut]) in names for cut in range(2, len(pieces))):
            continue
        totals[name[len("onoise_"):]] = density
    return totals


def flicker_parts(columns):
    """Return {device: density} of each device's flicker noise, its parts summed in power."""
    power = {}
    for name, density in columns:
        if name.startswith("onoise_") and name.endswith("_flicker"):
            device = name[len("onoise_"):-len("_flicker")]
            power[device] = power.get(device, 0.0) + density ** 2
    return {device: np.sqrt(value) for device, value in power.items()}


def group_of(device):
    for group, pattern in GROUPS:
        if re.search(pattern, device):
            return group
    return "bench"


def grouped(densities):
    """Sum densities in power within each group."""
    power = {}
    for device, density in densities.items():
        group = group_of(device)
        power[group] = power.get(group, 0.0) + np.asarray(density) ** 2
    return {group: np.sqrt(value) for group, value in power.items()}


def figures(columns):
    vectors = dict(columns)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"no {name} column")
    freq = vectors["frequency"]
    total = vectors["onoise_spectrum"]
    if np.any(vectors["inoise_spectrum"] <= 0.0):
        raise ValueError("input-referred noise is zero somewhere")

    # charge gain from the transfer that the noise analysis itself used
    transfer = total / vectors["inoise_spectrum"]
    gain = measure.charge_gain_from_transfer(freq, transfer, SHAPER_TAU)
    nominal = 1.0 / FEEDBACK_CAPACITANCE
    if abs(gain / nominal - 1.0) > GAIN_TOLERANCE:
        raise ValueError(
            f"charge gain {gain * 1e-9:.1f} mV/pC is more than {GAIN_TOLERANCE:.0%} "
            f"from 1/Cf ({nominal * 1e-9:.1f} mV/pC)")
    result = {"enc_e": measure.enc_electrons(freq, total, gain, SHAPER_TAU),
              "charge_gain_mv_per_pc": gain * 1e-9}

    # every device must be accounted for before the shares mean anything
    devices = device_totals(columns)
    if not devices:
        raise ValueError("no device spectra; was the noise summary requested?")
    summed = np.sqrt(sum(np.asarray(d) ** 2 for d in devices.values()))
    mismatch = np.max(np.abs(summed / total - 1.0))
    if mismatch > 0.02:
        raise ValueError(f"device spectra add up to the total only within {mismatch:.1%}")

    for group, enc in measure.enc_shares(freq, grouped(devices), gain, SHAPER_TAU).items():
        result[f"enc_{group}_e"] = enc
    flicker = flicker_parts(columns)
    if flicker:
        for group, enc in measure.enc_shares(freq, grouped(flicker), gain, SHAPER_TAU).items():
            result[f"enc_{group}_flicker_e"] = enc
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, SPECTRA_FILE)
    print(f"post_noise: reading {path}", file=sys.stderr)
    try:
        result = figures(read_raw_ascii(path))
    except ValueError as error:
        print(f"post_noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
