"""Lonket measurements"""

import math
import os

import numpy as np

ELEMENTARY_CHARGE = 1.602176634e-19


def vector(values, name):
    """Return values as a finite one-dimensional float array, or raise ValueError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _same_length(first, second, first_name, second_name):
    if first.size != second.size:
        raise ValueError(
            f"{first_name} has {first.size} points but {second_name} has {second.size}")


def _positive(value, name):
    number = _number(value, name)
    if number <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _increasing(array, name):
    if array.size > 1 and not np.all(np.diff(array) > 0.0):
        raise ValueError(f"{name} does not increase strictly")


def _parse_row(line, number, path):
    values = []
    for token in line.split():
        try:
            value = float(token)
        except ValueError:
            raise ValueError(f"{path}:{number}: {token!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {token!r} is not finite")
        values.append(value)
    return values


def _is_header(tokens):
    for token in tokens:
        try:
            float(token)
        except ValueError:
            continue
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file into a dict of numpy arrays.

    With a header line (set wr_vecnames) every vector is keyed by its name,
    and the scale is kept once whether or not wr_singlescale was set. A
    complex vector, written as two adjacent columns of one name, becomes one
    complex array. Without a header the columns are keyed by position 0, 1, ...
    Lines that begin with # ahead of the data are skipped, so that a generated
    test input can name its generator.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [(number, line) for number, line in enumerate(handle, start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # skip a leading comment block
    while lines and lines[0][1].lstrip().startswith("#"):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: holds only comments")

    # split off the header
    names = None
    first_tokens = lines[0][1].split()
    if _is_header(first_tokens):
        names = first_tokens
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data rows")

    # parse the rows
    rows = []
    for number, line in lines:
        row = _parse_row(line, number, path)
        width = len(names) if names is not None else len(rows[0]) if rows else len(row)
        if len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {width}")
        rows.append(row)
    table = np.array(rows, dtype=float)

    if names is None:
        return {column: table[:, column].copy() for column in range(table.shape[1])}

    # key columns by name
    layout = _column_layout(names)
    vectors = {}
    for name, column, width in layout:
        if name in vectors:
            continue
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column].copy()
    return vectors


def _column_layout(names):
    # a repeated scale or a scale written as a vector is dropped by name later
    layout = [(names[0], 0, 1)]
    column = 1
    while column < len(names):
        name = names[column]
        width = 2 if column + 1 < len(names) and names[column + 1] == name else 1
        layout.append((name, column, width))
        column += width
    return layout


def shaper_peak(time, voltage, start, stop, baseline_start, baseline_stop):
    """Return (amplitude, t_peak) of a pulse above its baseline.

    The largest sample in [start, stop] is refined, value and time, by the
    parabola through it and its two neighbours whenever it is a local maximum
    with a neighbour on each side. The baseline is the mean of the samples
    in [baseline_start, baseline_stop].
    """
    time = vector(time, "time")
    voltage = vector(voltage, "voltage")
    _same_length(time, voltage, "time", "voltage")
    _increasing(time, "time")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    baseline_start = _number(baseline_start, "baseline_start")
    baseline_stop = _number(baseline_stop, "baseline_stop")

    # baseline mean
    in_baseline = (time >= baseline_start) & (time <= baseline_stop)
    if not np.any(in_baseline):
        raise ValueError(
            f"no samples in the baseline window [{baseline_start:g}, {baseline_stop:g}]")
    baseline = float(np.mean(voltage[in_baseline]))

    # largest sample in the window
    indices = np.flatnonzero((time >= start) & (time <= stop))
    if indices.size == 0:
        raise ValueError(f"no samples in the peak window [{start:g}, {stop:g}]")
    index = int(indices[np.argmax(voltage[indices])])
    peak_time = float(time[index])
    peak_value = float(voltage[index])

    # parabola through three samples
    if 0 < index < time.size - 1:
        left, right = voltage[index - 1], voltage[index + 1]
        if peak_value >= left and peak_value >= right and (left < peak_value or right < peak_value):
            offsets = time[index - 1:index + 2] - peak_time
            a, b, c = np.polyfit(offsets, voltage[index - 1:index + 2], 2)
            if a < 0.0:
                vertex = -b / (2.0 * a)
                if offsets[0] <= vertex <= offsets[2]:
                    peak_time += float(vertex)
                    peak_value = float(c - b * b / (4.0 * a))
    return peak_value - baseline, peak_time


def _line_deviation(charge, peak):
    charge = vector(charge, "charge")
    peak = vector(peak, "peak")
    _same_length(charge, peak, "charge", "peak")
    if charge.size < 3:
        raise ValueError(f"a line fit needs at least three points, got {charge.size}")
    if np.ptp(charge) == 0.0:
        raise ValueError("every charge is the same, so no line can be fitted")
    span = float(np.ptp(peak))
    if span == 0.0:
        raise ValueError("the peaks have zero span")
    slope, intercept = np.polyfit(charge, peak, 1)
    return (peak - (slope * charge + intercept)) / span * 100.0


def residuals(charge, peak):
    """Signed deviation of each peak from the least-squares line, in percent of the peak span."""
    return _line_deviation(charge, peak)


def residual_pct(charge, peak):
    """Largest magnitude of the deviation from the least-squares line, in percent of the peak span."""
    return float(np.max(np.abs(_line_deviation(charge, peak))))


def crrc_weight(freq, tau):
    """|H(f)|^2 of a CR-RC shaper with CR = RC = tau, H(s) = s tau / (1 + s tau)^2."""
    freq = vector(freq, "freq")
    tau = _positive(tau, "tau")
    x = 2.0 * math.pi * freq * tau
    return x ** 2 / (1.0 + x ** 2) ** 2


def _spectrum(freq, density, name):
    freq = vector(freq, "freq")
    density = vector(density, name)
    _same_length(freq, density, "freq", name)
    if freq.size < 2:
        raise ValueError("a noise integral needs at least two frequencies")
    if freq[0] < 0.0:
        raise ValueError("freq is negative")
    _increasing(freq, "freq")
    if np.any(density < 0.0):
        raise ValueError(f"{name} holds a negative density")
    return freq, density


def _enc(freq, density, charge_gain, tau):
    output_variance = np.trapezoid(density ** 2 * crrc_weight(freq, tau), freq)
    peak_per_electron = ELEMENTARY_CHARGE * charge_gain / math.e
    return float(math.sqrt(output_variance) / peak_per_electron)


def enc_electrons(freq, noise_density, charge_gain, tau=1e-6):
    """ENC in electrons rms of a CSA with output noise density noise_density (V/sqrt(Hz))
    and charge gain charge_gain (V/C), followed by a CR-RC shaper of time constant tau."""
    freq, density = _spectrum(freq, noise_density, "noise_density")
    charge_gain = _positive(charge_gain, "charge_gain")
    tau = _positive(tau, "tau")
    return _enc(freq, density, charge_gain, tau)


def enc_shares(freq, densities_by_group, charge_gain, tau=1e-6):
    """ENC in electrons rms of each group's own output noise density, keyed as given."""
    if not hasattr(densities_by_group, "items") or not densities_by_group:
        raise ValueError("densities_by_group must be a non-empty mapping")
    charge_gain = _positive(charge_gain, "charge_gain")
    tau = _positive(tau, "tau")
    shares = {}
    for group, density in densities_by_group.items():
        group_freq, group_density = _spectrum(freq, density, f"density of {group}")
        shares[group] = _enc(group_freq, group_density, charge_gain, tau)
    return shares


def charge_gain_from_transfer(freq, transfer_magnitude, tau=1e-6):
    """Charge gain in V/C from the transimpedance |Vout/Iin| (ohm) of a CSA.

    |Z| 2 pi f is averaged geometrically over the decade centred on 1/(2 pi tau).
    """
    freq = vector(freq, "freq")
    try:
        magnitude = np.abs(np.asarray(transfer_magnitude))
    except TypeError:
        raise ValueError("transfer_magnitude is not numeric") from None
    magnitude = vector(magnitude, "transfer_magnitude")
    _same_length(freq, magnitude, "freq", "transfer_magnitude")
    _increasing(freq, "freq")
    tau = _positive(tau, "tau")
    centre = 1.0 / (2.0 * math.pi * tau)
    in_decade = (freq >= centre / math.sqrt(10.0)) & (freq <= centre * math.sqrt(10.0))
    if not np.any(in_decade):
        raise ValueError(f"no frequency within the decade around {centre:.4g} Hz")
    gain = magnitude[in_decade] * 2.0 * math.pi * freq[in_decade]
    if np.any(gain <= 0.0):
        raise ValueError("transfer_magnitude is zero within the decade")
    return float(np.exp(np.mean(np.log(gain))))


def dnl_inl(levels):
    """Return (dnl, inl) in LSB of output levels in code order, by the endpoint line."""
    levels = vector(levels, "levels")
    if levels.size < 3:
        raise ValueError(f"DNL and INL need at least three levels, got {levels.size}")
    span = levels[-1] - levels[0]
    if span == 0.0:
        raise ValueError("the first and last levels are equal")
    lsb = span / (levels.size - 1)
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - (levels[0] + lsb * np.arange(levels.size))) / lsb
    return dnl, inl
