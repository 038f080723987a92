"""Sequence post script tests"""

import numpy as np
import pytest

from lonket import post_sequence

import postrun

VDD = 1.08
TAU = 1e-6
STEP = 20e-9
EDGE = 5e-9
FIRST_STROBE = 40e-6
STROBE = 14e-6
CODES = [7 + 15 * index for index in range(9) for _ in range(2)]
VOLTS_PER_CODE = 0.5e-3


def pulse(time, start, amplitude):
    """CR-RC response that peaks at amplitude one tau after start."""
    elapsed = np.clip(time - start, 0.0, None) / TAU
    return amplitude * elapsed * np.exp(1.0 - elapsed)


def logic(time, levels):
    """Logic line from (time, level) pairs with 5 ns edges."""
    points_t, points_v = [0.0], [0.0]
    for instant, level in levels:
        points_t += [instant, instant + EDGE]
        points_v += [points_v[-1], level * VDD]
    return np.interp(time, points_t, points_v)


def bench_waveforms(amplitudes=None, codes=CODES, offset=0.0, reset_step=0.0, sign=1.0,
                    reset_rise=1e-6, exit_under_reset=False):
    """Synthetic run: supply ramp, then one 14 us strobe per code in codes."""
    if amplitudes is None:
        amplitudes = [VOLTS_PER_CODE * code for code in codes]
    stop = FIRST_STROBE + STROBE * len(codes) + 4e-6
    if exit_under_reset:
        stop += STROBE
    time = np.arange(0.0, stop, STEP)

    # inj high from the supply ramp on, rst from reset_rise
    reset_levels = [(reset_rise, 1)]
    inject_levels = [(1e-6, 1)]
    bit_levels = [[] for _ in range(7)]
    shaper = np.full(time.size, offset)
    for index, (code, amplitude) in enumerate(zip(codes, amplitudes)):
        start = FIRST_STROBE + STROBE * index
        reset_levels += [(start, 1), (start + 10e-6, 0)]
        inject_levels += [(start + 1e-6, 0), (start + 11e-6, 1)]
        for bit in range(7):
            bit_levels[bit].append((start + 0.5e-6, (code >> bit) & 1))

        # reset-open response, then the charge step
        shaper += pulse(time, start + 10e-6, reset_step)
        shaper += pulse(time, start + 11e-6, sign * amplitude)
    # A strobe cut short in its reset phase raises inj again under rst.
    if exit_under_reset:
        start = FIRST_STROBE + STROBE * len(codes)
        reset_levels.append((start, 1))
        inject_levels += [(start + 1e-6, 0), (start + 5e-6, 1)]
    reset_levels.append((stop - 3e-6, 1))

    waveforms = {
        "shaper": shaper,
        "csa": np.full(time.size, 0.3),
        "inject": logic(time, inject_levels),
        "reset": logic(time, reset_levels),
    }
    for bit in range(7):
        waveforms[f"bit{bit}"] = logic(time, bit_levels[bit])
    return time, waveforms


def write_wrdata(path, time, waveforms, names=None):
    names = list(waveforms) if names is None else names
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" time " + " ".join(f"{name:>17}" for name in names) + "\n")
        for index, instant in enumerate(time):
            values = " ".join(f"{waveforms[name][index]: .10e}" for name in names)
            handle.write(f" {instant: .10e} {values}\n")


def run_post(folder):
    return postrun.run_post("lonket.post_sequence", folder)


@pytest.fixture
def linear_run(tmp_path):
    print("writing a linear synthetic run")
    write_wrdata(tmp_path / "sequence.txt", *bench_waveforms())
    return tmp_path


def test_linear_run_prints_known_peaks(linear_run):
    result, figures = run_post(linear_run)
    assert result.returncode == 0, result.stderr
    assert figures["residual_pct"] < 0.01
    for code in sorted(set(CODES)):
        assert figures[f"peak_code{code}_mv"] == pytest.approx(0.5 * code, rel=1e-3)
    assert figures["slope_mv_per_code"] == pytest.approx(0.5, rel=1e-3)
    assert len(figures) == 11


def test_baseline_offset_is_removed():
    time, waveforms = bench_waveforms(offset=0.05)
    codes, peaks = post_sequence.strobe_peaks(time, waveforms)
    assert codes.tolist() == CODES
    assert peaks == pytest.approx(VOLTS_PER_CODE * codes, rel=1e-3)


def test_reset_response_before_the_step():
    reset_step = 2e-3
    time, waveforms = bench_waveforms(reset_step=reset_step)
    codes, peaks = post_sequence.strobe_peaks(time, waveforms)

    # The reset opens 1 us before the step, so the baseline sits near the top of
    # its response and the step's peak rides on its falling side.
    fine = np.linspace(-0.25e-6, 2.5e-6, 275001)
    baseline = np.mean(pulse(fine[fine <= -0.02e-6], -1e-6, reset_step))
    for code, peak in zip(codes, peaks):
        total = pulse(fine, 0.0, VOLTS_PER_CODE * code) + pulse(fine, -1e-6, reset_step)
        assert peak == pytest.approx(np.max(total[fine >= 0.0]) - baseline, abs=5e-6)
    assert peaks[0] < VOLTS_PER_CODE * 7 - 0.2e-3


def test_strobes_of_a_code_are_averaged():
    for order in (1.0, -1.0):
        amplitudes = [VOLTS_PER_CODE * code * (1.0 + order * 0.02 * (-1) ** index)
                      for index, code in enumerate(CODES)]
        time, waveforms = bench_waveforms(amplitudes)
        residual, means, _ = post_sequence.figures(*post_sequence.strobe_peaks(time, waveforms))
        assert residual < 0.01
        assert means[127] == pytest.approx(127 * VOLTS_PER_CODE, rel=1e-3)


def test_one_raised_code_gives_known_residual():
    # Code 67 is the centre of nine even steps, so its leverage is 1/9 and its own
    # residual is 8/9 of the rise, over a span of 120 codes.
    rise = 0.6e-3
    amplitudes = [VOLTS_PER_CODE * code + (rise if code == 67 else 0.0) for code in CODES]
    time, waveforms = bench_waveforms(amplitudes)
    residual, _, _ = post_sequence.figures(*post_sequence.strobe_peaks(time, waveforms))
    assert residual == pytest.approx(8.0 / 9.0 * rise / (120 * VOLTS_PER_CODE) * 100.0, rel=5e-3)


def test_half_charge_halves_the_slope():
    # The residual is normalised to the span and cannot see the scale.
    time, waveforms = bench_waveforms([0.5 * VOLTS_PER_CODE * code for code in CODES])
    residual, means, slope = post_sequence.figures(*post_sequence.strobe_peaks(time, waveforms))
    assert residual < 0.01
    assert slope == pytest.approx(0.5 * VOLTS_PER_CODE, rel=1e-3)
    assert means[127] == pytest.approx(0.5 * 127 * VOLTS_PER_CODE, rel=1e-3)


def test_offset_line_gives_its_slope():
    amplitudes = [2e-3 + 0.57e-3 * code for code in CODES]
    time, waveforms = bench_waveforms(amplitudes)
    _, _, slope = post_sequence.figures(*post_sequence.strobe_peaks(time, waveforms))
    assert slope == pytest.approx(0.57e-3, rel=1e-3)


def test_reversed_code_scale_fails(tmp_path):
    # Code 7 injects the most charge and code 127 the least.
    amplitudes = [VOLTS_PER_CODE * (134 - code) for code in CODES]
    time, waveforms = bench_waveforms(amplitudes)
    codes, peaks = post_sequence.strobe_peaks(time, waveforms)
    assert peaks[0] > peaks[-1] > 0.0
    with pytest.raises(ValueError, match="falls with code"):
        post_sequence.figures(codes, peaks)

    write_wrdata(tmp_path / "sequence.txt", time, waveforms)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "falls with code" in result.stderr
    assert not figures


def test_supply_ramp_rise_is_dropped():
    # rst comes up 1 us after inj on the ramp, so only the first-fall filter
    # can drop the ramp's inj rise.
    time, waveforms = bench_waveforms(reset_rise=2e-6)
    first = post_sequence.crossings(time, waveforms["inject"], 0.5 * VDD, rising=True)[0]
    assert np.interp(first, time, waveforms["reset"]) < 0.1 * VDD
    codes, peaks = post_sequence.strobe_peaks(time, waveforms)
    assert codes.tolist() == CODES
    assert peaks == pytest.approx(VOLTS_PER_CODE * codes, rel=1e-3)


def test_rise_under_reset_is_dropped():
    # A rise of inj after its first fall, with rst high, is no charge step.
    time, waveforms = bench_waveforms(exit_under_reset=True)
    rising = post_sequence.crossings(time, waveforms["inject"], 0.5 * VDD, rising=True)
    assert rising.size == len(CODES) + 2
    assert np.interp(rising[-1], time, waveforms["reset"]) > 0.9 * VDD
    codes, peaks = post_sequence.strobe_peaks(time, waveforms)
    assert codes.tolist() == CODES
    assert peaks == pytest.approx(VOLTS_PER_CODE * codes, rel=1e-3)


def test_inverted_pulses_fail():
    time, waveforms = bench_waveforms(sign=-1.0)
    with pytest.raises(ValueError, match="no shaper peak"):
        post_sequence.strobe_peaks(time, waveforms)


def test_missing_strobe_fails(tmp_path):
    write_wrdata(tmp_path / "sequence.txt", *bench_waveforms(codes=CODES[:-1]))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "strobe codes" in result.stderr
    assert "residual_pct" not in figures


def test_swapped_bits_fail():
    time, waveforms = bench_waveforms()
    waveforms["bit0"], waveforms["bit6"] = waveforms["bit6"], waveforms["bit0"]
    with pytest.raises(ValueError, match="strobe codes"):
        post_sequence.strobe_peaks(time, waveforms)


def test_missing_file_fails(tmp_path):
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not figures


def test_missing_column_fails(tmp_path):
    time, waveforms = bench_waveforms()
    names = [name for name in waveforms if name != "reset"]
    write_wrdata(tmp_path / "sequence.txt", time, waveforms, names)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "no column reset" in result.stderr
    assert not figures


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "sequence.txt"
    write_wrdata(path, *bench_waveforms())
    lines = path.read_text(encoding="utf-8").splitlines()
    lines[5000] = lines[5000].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "is not a number" in result.stderr
    assert not figures


def test_repeated_time_fails(tmp_path):
    path = tmp_path / "sequence.txt"
    write_wrdata(path, *bench_waveforms())
    lines = path.read_text(encoding="utf-8").splitlines()
    lines.insert(3000, lines[3000])
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "does not increase" in result.stderr
