"""Measurement module tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from lonket import measure

CASES = Path(__file__).parent / "cases"
TAU = 1e-6


def crrc_pulse(time, onset, amplitude, tau=TAU):
    shifted = np.clip((time - onset) / tau, 0.0, None)
    return amplitude * shifted * np.exp(1.0 - shifted)


def log_frequencies(low=1.0, high=1e11, per_decade=200):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * per_decade) + 1)


# read_wrdata

def test_wrdata_named_pairs_keep_one_scale():
    vectors = measure.read_wrdata(CASES / "tran_pairs.txt")
    assert sorted(vectors) == ["time", "v(in)", "v(out)"]
    time = vectors["time"]
    np.testing.assert_allclose(time, np.arange(5) * 1e-9, rtol=0, atol=1e-18)
    np.testing.assert_allclose(vectors["v(in)"], 1e8 * time, rtol=0, atol=1e-9)

    # compare with the RC ramp response
    expected = 1e8 * (time - 1e-9 * (1.0 - np.exp(-time / 1e-9)))
    np.testing.assert_allclose(vectors["v(out)"], expected, rtol=0, atol=5e-4)


def test_wrdata_complex_vector():
    vectors = measure.read_wrdata(CASES / "ac_complex.txt")
    assert sorted(vectors) == ["frequency", "v(out)"]
    frequency = vectors["frequency"]
    expected = 1.0 / (1.0 + 2j * math.pi * frequency * 1e3 * 1e-12)
    assert np.iscomplexobj(vectors["v(out)"])
    np.testing.assert_allclose(vectors["v(out)"], expected, rtol=1e-6)
    assert vectors["v(out)"].imag[0] < 0.0


@pytest.mark.parametrize("name", ["tran_pairs.txt", "tran_single.txt", "tran_scale_written.txt"])
def test_wrdata_scale_layouts_agree(name):
    vectors = measure.read_wrdata(CASES / name)
    reference = measure.read_wrdata(CASES / "tran_pairs.txt")
    assert "time" in vectors and not np.iscomplexobj(vectors["time"])
    np.testing.assert_array_equal(vectors["time"], reference["time"])
    np.testing.assert_array_equal(vectors["v(out)"], reference["v(out)"])


@pytest.mark.parametrize("name", ["ac_single.txt", "ac_two_complex.txt"])
def test_wrdata_complex_layouts_agree(name):
    vectors = measure.read_wrdata(CASES / name)
    reference = measure.read_wrdata(CASES / "ac_complex.txt")
    assert not np.iscomplexobj(vectors["frequency"])
    np.testing.assert_array_equal(vectors["frequency"], [1e6, 2e6, 3e6])
    np.testing.assert_array_equal(vectors["v(out)"], reference["v(out)"])
    if "v(in)" in vectors:
        np.testing.assert_array_equal(vectors["v(in)"], np.ones(3, dtype=complex))


def test_wrdata_without_header_keys_by_column(tmp_path):
    lines = [line for line in (CASES / "tran_pairs.txt").read_text().splitlines()
             if not line.startswith("#")][1:]
    path = tmp_path / "plain.txt"
    path.write_text("\n".join(lines) + "\n")
    vectors = measure.read_wrdata(path)
    assert sorted(vectors) == [0, 1, 2, 3]
    np.testing.assert_allclose(vectors[1], [0.0, 0.1, 0.2, 0.3, 0.4], atol=1e-12)
    np.testing.assert_allclose(vectors[0], vectors[2])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v(out)\n",
    " 0 1\n 1 2 3\n",
    " time v(out)\n 0 1\n 1\n",
    " time v(out)\n 0 1\n 1 abc\n",
    " time v(out)\n 0 1\n 1 nan\n",
    " time v(out)\n 0 1\n 1 inf\n",
    " time v(out) v(in)\n 0 1\n",
    " time 1.0\n 0 1\n",
], ids=["empty", "blank", "header-only", "ragged", "short-row", "word", "nan", "inf",
        "header-width", "mixed-header"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_wrdata_skips_leading_comments(tmp_path):
    text = (CASES / "tran_single.txt").read_text()
    path = tmp_path / "commented.txt"
    path.write_text("# made by a generator\n\n  # second line\n" + text)
    vectors = measure.read_wrdata(path)
    reference = measure.read_wrdata(CASES / "tran_single.txt")
    assert sorted(vectors) == sorted(reference)
    np.testing.assert_array_equal(vectors["v(out)"], reference["v(out)"])


@pytest.mark.parametrize("text", [
    "# only a comment\n",
    " time v(out)\n 0 1\n# inside the data\n 1 2\n",
], ids=["only-comments", "comment-in-data"])
def test_wrdata_misplaced_comments_fail(tmp_path, text):
    path = tmp_path / "commented.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# shaper_peak

def test_peak_of_crrc_pulse_above_baseline():
    # place the true peak between samples
    time = np.arange(0.0, 6e-6, 7e-9) + 1.3e-9
    voltage = 0.3 + crrc_pulse(time, 2e-6, 0.05)
    amplitude, peak_time = measure.shaper_peak(time, voltage, 2e-6, 6e-6, 0.0, 1.9e-6)
    assert amplitude == pytest.approx(0.05, rel=1e-5)
    assert peak_time == pytest.approx(3e-6, abs=0.3e-9)


@pytest.mark.parametrize("offset", [37e-9, -37e-9], ids=["late", "early"])
def test_peak_vertex_correction(offset):
    # A cosine cap sampled every 100 ns puts its peak 37 ns from a sample, so
    # the nearest sample is 0.17 % low and 37 ns off. The parabola must recover
    # both, far inside what a wrong sign in the vertex would leave.
    period = 4e-6
    peak_time = 3e-6 + offset
    time = np.arange(0.0, 6e-6, 100e-9)
    phase = 2.0 * math.pi * (time - peak_time) / period
    voltage = 0.2 + np.where(np.abs(phase) < math.pi / 2, 0.05 * np.cos(phase), 0.0)
    amplitude, found = measure.shaper_peak(time, voltage, 2e-6, 6e-6, 0.0, 0.9e-6)
    nearest = int(np.argmax(voltage))
    assert abs(voltage[nearest] - 0.25) > 1.5e-3 * 0.05
    assert abs(time[nearest] - peak_time) > 30e-9
    assert amplitude == pytest.approx(0.05, rel=1e-4)
    assert found == pytest.approx(peak_time, abs=1e-9)


def test_peak_time_is_refined_on_uneven_steps():
    steps = np.tile([4e-9, 11e-9, 7e-9], 400)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    voltage = -0.1 + crrc_pulse(time, 1.0037e-6, 0.2)
    amplitude, peak_time = measure.shaper_peak(time, voltage, 1e-6, 4e-6, 0.0, 0.9e-6)
    nearest = time[np.argmax(voltage)]
    assert abs(nearest - 2.0037e-6) > 1e-9
    assert peak_time == pytest.approx(2.0037e-6, abs=0.3e-9)
    assert amplitude == pytest.approx(0.2, rel=1e-5)


@pytest.mark.parametrize("order", ["larger-first", "larger-last"])
def test_peak_picks_the_larger_pulse(order):
    time = np.arange(0.0, 30e-6, 5e-9)
    first, second = (0.08, 0.03) if order == "larger-first" else (0.03, 0.08)
    voltage = 0.25 + crrc_pulse(time, 1e-6, first) + crrc_pulse(time, 16e-6, second)
    amplitude, peak_time = measure.shaper_peak(time, voltage, 1e-6, 30e-6, 0.0, 0.9e-6)
    expected_time = 2e-6 if order == "larger-first" else 17e-6
    assert amplitude == pytest.approx(0.08, rel=2e-3)
    assert peak_time == pytest.approx(expected_time, abs=20e-9)


@pytest.mark.parametrize("order", ["dip-first", "dip-last"])
def test_peak_ignores_a_deeper_dip(order):
    time = np.arange(0.0, 30e-6, 5e-9)
    dip, bump = (1e-6, 16e-6) if order == "dip-first" else (16e-6, 1e-6)
    voltage = 0.02 - crrc_pulse(time, dip, 0.09) + crrc_pulse(time, bump, 0.04)
    amplitude, peak_time = measure.shaper_peak(time, voltage, 0.95e-6, 30e-6, 0.0, 0.9e-6)
    assert amplitude == pytest.approx(0.04, rel=2e-3)
    assert peak_time == pytest.approx(bump + TAU, abs=20e-9)


def test_peak_respects_its_window():
    time = np.arange(0.0, 30e-6, 5e-9)
    voltage = 0.25 + crrc_pulse(time, 1e-6, 0.08) + crrc_pulse(time, 16e-6, 0.03)
    amplitude, peak_time = measure.shaper_peak(time, voltage, 16e-6, 30e-6, 0.0, 0.9e-6)
    assert peak_time == pytest.approx(17e-6, abs=20e-9)
    assert amplitude == pytest.approx(0.03, rel=2e-3)


def test_peak_baseline_window_is_not_the_peak_window():
    time = np.arange(0.0, 6e-6, 5e-9)
    voltage = 0.3 + crrc_pulse(time, 2e-6, 0.05)
    amplitude, _ = measure.shaper_peak(time, voltage, 2e-6, 6e-6, 0.0, 1.9e-6)
    swapped, _ = measure.shaper_peak(time, voltage, 0.0, 1.9e-6, 2e-6, 6e-6)
    assert amplitude == pytest.approx(0.05, rel=1e-4)
    assert swapped < 0.0


GOOD_TIME = np.linspace(0.0, 1e-6, 101)
GOOD_VOLTAGE = np.sin(np.pi * GOOD_TIME / 1e-6)


@pytest.mark.parametrize("time, voltage, windows", [
    (GOOD_TIME, GOOD_VOLTAGE, (2e-6, 3e-6, 0.0, 0.1e-6)),
    (GOOD_TIME, GOOD_VOLTAGE, (0.2e-6, 0.8e-6, 2e-6, 3e-6)),
    (GOOD_TIME, GOOD_VOLTAGE, (0.8e-6, 0.2e-6, 0.0, 0.1e-6)),
    (GOOD_TIME, GOOD_VOLTAGE[:-1], (0.2e-6, 0.8e-6, 0.0, 0.1e-6)),
    (GOOD_TIME, np.where(GOOD_TIME > 0.5e-6, np.nan, GOOD_VOLTAGE), (0.2e-6, 0.8e-6, 0.0, 0.1e-6)),
    (np.where(GOOD_TIME > 0.5e-6, np.inf, GOOD_TIME), GOOD_VOLTAGE, (0.2e-6, 0.8e-6, 0.0, 0.1e-6)),
    (GOOD_TIME[::-1], GOOD_VOLTAGE, (0.2e-6, 0.8e-6, 0.0, 0.1e-6)),
    (np.repeat(GOOD_TIME[:51], 2)[:101], GOOD_VOLTAGE, (0.2e-6, 0.8e-6, 0.0, 0.1e-6)),
    ([], [], (0.2e-6, 0.8e-6, 0.0, 0.1e-6)),
    (None, GOOD_VOLTAGE, (0.2e-6, 0.8e-6, 0.0, 0.1e-6)),
    (GOOD_TIME, ["high"] * 101, (0.2e-6, 0.8e-6, 0.0, 0.1e-6)),
    (GOOD_TIME, GOOD_VOLTAGE, (None, 0.8e-6, 0.0, 0.1e-6)),
    (GOOD_TIME, GOOD_VOLTAGE, (0.2e-6, 0.8e-6, "start", 0.1e-6)),
], ids=["empty-peak", "empty-baseline", "reversed-window", "lengths", "nan", "inf",
        "decreasing", "repeated", "no-samples", "none", "words", "none-bound", "word-bound"])
def test_peak_garbled_fails(time, voltage, windows):
    with pytest.raises(ValueError):
        measure.shaper_peak(time, voltage, *windows)


# residual_pct and residuals

CHARGE = np.arange(11.0)
LINE = 0.5 + 2.0 * CHARGE


def expected_residuals(moves):
    """Residuals of a straight line after moving points, from the hat matrix of simple regression."""
    mean = CHARGE.mean()
    sxx = float(np.sum((CHARGE - mean) ** 2))
    peaks = LINE.copy()
    for index, offset in moves.items():
        peaks[index] += offset
    span = peaks.max() - peaks.min()
    result = []
    for j, x_j in enumerate(CHARGE):
        deviation = 0.0
        for k, offset in moves.items():
            leverage = 1.0 / CHARGE.size + (x_j - mean) * (CHARGE[k] - mean) / sxx
            deviation += offset * ((1.0 if j == k else 0.0) - leverage)
        result.append(deviation / span * 100.0)
    return peaks, np.array(result)


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_residual_of_one_moved_point(offset):
    peaks = LINE.copy()
    peaks[5] += offset
    # the middle point has leverage 1/11 and the span stays 20
    assert measure.residual_pct(CHARGE, peaks) == pytest.approx(100.0 / 110.0, rel=1e-9)
    signed = measure.residuals(CHARGE, peaks)
    assert signed[5] == pytest.approx(math.copysign(100.0 / 110.0, offset), rel=1e-9)
    np.testing.assert_allclose(np.delete(signed, 5), -offset / 11.0 / 20.0 * 100.0, rtol=1e-9)


@pytest.mark.parametrize("moves", [
    {2: 0.3, 8: -0.1},
    {2: 0.1, 8: -0.3},
    {2: -0.3, 8: 0.1},
    {2: -0.1, 8: 0.3},
    {0: 0.25, 10: 0.05},
    {0: 0.05, 10: 0.25},
], ids=["big-up-first", "big-down-last", "big-down-first", "big-up-last", "ends-first", "ends-last"])
def test_residual_picks_the_largest_deviation(moves):
    peaks, expected = expected_residuals(moves)
    np.testing.assert_allclose(measure.residuals(CHARGE, peaks), expected, rtol=1e-9, atol=1e-12)
    assert measure.residual_pct(CHARGE, peaks) == pytest.approx(np.max(np.abs(expected)), rel=1e-9)


def test_residual_of_a_line_is_zero_in_any_order():
    order = np.array([3, 7, 0, 10, 5, 1, 9, 2, 8, 4, 6])
    assert measure.residual_pct(CHARGE[order], LINE[order]) < 1e-9
    assert measure.residual_pct(CHARGE, 4.0 - 0.1 * CHARGE) < 1e-9


@pytest.mark.parametrize("charge, peak", [
    ([1.0, 2.0], [1.0, 2.0]),
    (CHARGE, LINE[:-1]),
    (CHARGE, np.full(11, 0.3)),
    (np.full(11, 2.0), LINE),
    (CHARGE, np.where(CHARGE == 4, np.nan, LINE)),
    (np.where(CHARGE == 4, np.inf, CHARGE), LINE),
    ([], []),
    (None, LINE),
    (CHARGE, ["peak"] * 11),
], ids=["two-points", "lengths", "zero-span", "one-charge", "nan", "inf", "empty", "none", "words"])
def test_residual_garbled_fails(charge, peak):
    with pytest.raises(ValueError):
        measure.residual_pct(charge, peak)
    with pytest.raises(ValueError):
        measure.residuals(charge, peak)


# crrc_weight

def test_crrc_weight_points():
    corner = 1.0 / (2.0 * math.pi * TAU)
    weight = measure.crrc_weight([0.1 * corner, corner, 10.0 * corner], TAU)
    np.testing.assert_allclose(weight, [0.01 / 1.01 ** 2, 0.25, 100.0 / 101.0 ** 2], rtol=1e-12)


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_crrc_weight_integral(tau):
    freq = log_frequencies()
    integral = np.trapezoid(measure.crrc_weight(freq, tau), freq)
    assert integral == pytest.approx(1.0 / (8.0 * tau), rel=1e-4)


@pytest.mark.parametrize("freq, tau", [
    ([], TAU), (None, TAU), ([1e3, np.nan], TAU), (["kHz"], TAU),
    ([1e3, 1e4], 0.0), ([1e3, 1e4], -1e-6), ([1e3, 1e4], None), ([1e3, 1e4], np.nan),
], ids=["empty", "none", "nan", "words", "zero-tau", "negative-tau", "none-tau", "nan-tau"])
def test_crrc_weight_garbled_fails(freq, tau):
    with pytest.raises(ValueError):
        measure.crrc_weight(freq, tau)


# enc_electrons and enc_shares

FEEDBACK = 8e-12
INPUT = 23e-12
GAIN = 1.0 / FEEDBACK


def test_enc_white_series_noise():
    # e sqrt(1/8) e_n C / (q sqrt(tau)) = 689.8 e for 5 nV/rtHz on 23 pF
    freq = log_frequencies()
    density = np.full(freq.size, 5e-9 * INPUT / FEEDBACK)
    assert measure.enc_electrons(freq, density, GAIN, TAU) == pytest.approx(689.8, rel=5e-4)
    assert measure.enc_electrons(freq, density, GAIN) == pytest.approx(689.8, rel=5e-4)
    assert measure.enc_electrons(freq, density, GAIN, 4e-6) == pytest.approx(344.9, rel=5e-4)


def test_enc_flicker_series_noise():
    # e sqrt(A_f / 2) C / q = 275.9 e for A_f = 1e-12 V^2 on 23 pF
    freq = log_frequencies()
    density = np.sqrt(1e-12 / freq) * INPUT / FEEDBACK
    assert measure.enc_electrons(freq, density, GAIN, TAU) == pytest.approx(275.9, rel=5e-4)
    assert measure.enc_electrons(freq, density, GAIN, 4e-6) == pytest.approx(275.9, rel=5e-4)


def test_enc_parallel_noise():
    # e sqrt(tau / 8) i_n / q = 599.8 e for 100 fA/rtHz
    freq = log_frequencies(low=1e-2)
    density = 1e-13 / (2.0 * math.pi * freq * FEEDBACK)
    assert measure.enc_electrons(freq, density, GAIN, TAU) == pytest.approx(599.8, rel=5e-4)


@pytest.mark.parametrize("order", ["larger-first", "larger-last"])
def test_enc_shares_by_group(order):
    freq = log_frequencies()
    flat = np.ones(freq.size) * INPUT / FEEDBACK
    groups = {"pair": 5e-9 * flat, "sinks": 2e-9 * flat}
    if order == "larger-last":
        groups = dict(reversed(list(groups.items())))
    shares = measure.enc_shares(freq, groups, GAIN, TAU)
    assert list(shares) == list(groups)
    assert shares["pair"] == pytest.approx(689.8, rel=5e-4)
    assert shares["sinks"] == pytest.approx(689.8 * 0.4, rel=5e-4)
    total = measure.enc_electrons(freq, np.sqrt(sum(d ** 2 for d in groups.values())), GAIN, TAU)
    assert math.hypot(*shares.values()) == pytest.approx(total, rel=1e-9)


GOOD_FREQ = log_frequencies(low=1e3, high=1e9, per_decade=20)
GOOD_DENSITY = np.full(GOOD_FREQ.size, 1e-8)


@pytest.mark.parametrize("freq, density, gain, tau", [
    (GOOD_FREQ, GOOD_DENSITY[:-1], GAIN, TAU),
    (GOOD_FREQ[:1], GOOD_DENSITY[:1], GAIN, TAU),
    ([], [], GAIN, TAU),
    (GOOD_FREQ[::-1], GOOD_DENSITY, GAIN, TAU),
    (GOOD_FREQ, np.where(GOOD_FREQ > 1e6, np.nan, GOOD_DENSITY), GAIN, TAU),
    (GOOD_FREQ, -GOOD_DENSITY, GAIN, TAU),
    (None, GOOD_DENSITY, GAIN, TAU),
    (GOOD_FREQ, ["noise"] * GOOD_FREQ.size, GAIN, TAU),
    (GOOD_FREQ, GOOD_DENSITY, 0.0, TAU),
    (GOOD_FREQ, GOOD_DENSITY, -GAIN, TAU),
    (GOOD_FREQ, GOOD_DENSITY, np.inf, TAU),
    (GOOD_FREQ, GOOD_DENSITY, GAIN, 0.0),
    (GOOD_FREQ, GOOD_DENSITY, GAIN, None),
], ids=["lengths", "one-point", "empty", "decreasing", "nan", "negative", "none", "words",
        "zero-gain", "negative-gain", "inf-gain", "zero-tau", "none-tau"])
def test_enc_garbled_fails(freq, density, gain, tau):
    with pytest.raises(ValueError):
        measure.enc_electrons(freq, density, gain, tau)
    with pytest.raises(ValueError):
        measure.enc_shares(freq, {"pair": density}, gain, tau)


@pytest.mark.parametrize("groups", [{}, None, [GOOD_DENSITY]], ids=["empty", "none", "list"])
def test_enc_shares_without_groups_fails(groups):
    with pytest.raises(ValueError):
        measure.enc_shares(GOOD_FREQ, groups, GAIN, TAU)


# charge_gain_from_transfer

def test_charge_gain_of_an_integrator():
    freq = log_frequencies(low=1.0, high=1e9, per_decade=10)
    impedance = 1.0 / (2.0 * math.pi * freq * FEEDBACK)
    assert measure.charge_gain_from_transfer(freq, impedance, TAU) == pytest.approx(1.25e11, rel=1e-9)
    assert measure.charge_gain_from_transfer(freq, -1j * impedance) == pytest.approx(1.25e11, rel=1e-9)


def test_charge_gain_uses_the_decade_around_the_shaper():
    # a 100 us feedback decay barely shows at 159 kHz but cuts the gain at 1.6 kHz
    freq = log_frequencies(low=1.0, high=1e9, per_decade=10)
    omega = 2.0 * math.pi * freq
    impedance = np.abs(12.5e6 / (1.0 + 1j * omega * 12.5e6 * FEEDBACK))
    assert measure.charge_gain_from_transfer(freq, impedance, TAU) == pytest.approx(1.25e11, rel=1e-4)
    assert measure.charge_gain_from_transfer(freq, impedance, 1e-4) < 0.9e11

    # only the decade around 1.59 MHz counts for tau = 100 ns
    stepped = np.where(freq < 3e5, 2.0, 1.0) / (omega * FEEDBACK)
    assert measure.charge_gain_from_transfer(freq, stepped, 1e-7) == pytest.approx(1.25e11, rel=1e-9)
    assert measure.charge_gain_from_transfer(freq, stepped, TAU) > 1.3e11


@pytest.mark.parametrize("freq, magnitude, tau", [
    (log_frequencies(low=1e6, high=1e9), np.ones(601), TAU),
    (GOOD_FREQ, GOOD_DENSITY[:-1], TAU),
    (GOOD_FREQ[::-1], GOOD_DENSITY, TAU),
    (GOOD_FREQ, np.where(GOOD_FREQ > 1e5, np.nan, GOOD_DENSITY), TAU),
    (GOOD_FREQ, np.zeros(GOOD_FREQ.size), TAU),
    ([], [], TAU),
    (None, GOOD_DENSITY, TAU),
    (GOOD_FREQ, ["ohm"] * GOOD_FREQ.size, TAU),
    (GOOD_FREQ, GOOD_DENSITY, -1e-6),
], ids=["no-decade", "lengths", "decreasing", "nan", "zero", "empty", "none", "words", "negative-tau"])
def test_charge_gain_garbled_fails(freq, magnitude, tau):
    with pytest.raises(ValueError):
        measure.charge_gain_from_transfer(freq, magnitude, tau)


# dnl_inl

LSB = 6.25e-3


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_dnl_inl_of_one_wide_step(error):
    levels = 0.1 + LSB * np.arange(128.0)
    levels[64:] += error * LSB
    dnl, inl = measure.dnl_inl(levels)
    assert dnl.size == 127 and inl.size == 128

    # endpoint LSB grows by error/127
    scale = 127.0 / (127.0 + error)
    assert dnl[63] == pytest.approx((1.0 + error) * scale - 1.0, rel=1e-9)
    np.testing.assert_allclose(np.delete(dnl, 63), scale - 1.0, rtol=1e-9)
    codes = np.arange(128.0)
    expected_inl = np.where(codes < 64, codes, codes + error) * scale - codes
    np.testing.assert_allclose(inl, expected_inl, rtol=1e-9, atol=1e-12)
    assert math.copysign(1.0, dnl[63]) == math.copysign(1.0, error)
    assert inl[0] == pytest.approx(0.0, abs=1e-12) and inl[-1] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("code", [1, 126])
def test_dnl_inl_step_error_at_either_end(code):
    levels = LSB * np.arange(128.0)
    levels[code] += 0.4 * LSB
    dnl, inl = measure.dnl_inl(levels)
    assert dnl[code - 1] == pytest.approx(0.4, rel=1e-9)
    assert dnl[code] == pytest.approx(-0.4, rel=1e-9)
    assert inl[code] == pytest.approx(0.4, rel=1e-9)
    assert int(np.argmax(np.abs(inl))) == code


@pytest.mark.parametrize("levels", [
    [0.0, 1.0],
    [0.5, 0.6, 0.5],
    [0.0, np.nan, 1.0, 2.0],
    [0.0, 1.0, np.inf],
    [],
    None,
    ["low", "mid", "high"],
], ids=["two-levels", "zero-span", "nan", "inf", "empty", "none", "words"])
def test_dnl_inl_garbled_fails(levels):
    with pytest.raises(ValueError):
        measure.dnl_inl(levels)
