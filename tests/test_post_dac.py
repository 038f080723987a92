"""DAC post script tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lonket import post_dac

ROOT = Path(__file__).parent.parent
LSB = 0.8 / 128
CODES = np.arange(128.0)


def write_levels(path, levels, codes=None):
    codes = np.arange(len(levels)) if codes is None else codes
    rows = ["v-sweep levels"] + [f"{code:.10e} {level:.10e}" for code, level in zip(codes, levels)]
    path.write_text("\n".join(rows) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "lonket.post_dac"], cwd=ROOT, capture_output=True, text=True,
        env=environment, timeout=60)


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {output!r}")


def stepped(steps, lsb=LSB):
    """Ladder whose levels from each listed code on are raised by a share of an LSB."""
    levels = CODES * lsb
    for code, size in steps.items():
        levels[code:] += size * lsb
    return levels


def stepped_answer(steps):
    """Worst DNL and INL of stepped(steps) by the endpoint line, worked by hand."""
    endpoint = (127.0 + sum(steps.values())) / 127.0
    dnl = [abs(1.0 / endpoint - 1.0)]
    dnl += [abs((1.0 + size) / endpoint - 1.0) for size in steps.values()]
    raised = np.array([sum(size for code, size in steps.items() if index >= code) for index in CODES])
    inl = np.abs((CODES + raised) / endpoint - CODES)
    return max(dnl), float(np.max(inl))


# known answers

def test_ideal_ladder():
    print("checking an ideal ladder")
    result = post_dac.figures(CODES * LSB)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["lsb_mv"] == pytest.approx(6.25, rel=1e-9)


@pytest.mark.parametrize("reference, offset", [(0.8, 0.0), (0.4, 0.0), (0.8, 0.02), (0.816, -0.001)],
                         ids=["nominal", "half-reference", "offset", "reference-2pct"])
def test_lsb_follows_the_endpoints(reference, offset):
    print(f"checking the LSB of a ladder on {reference} V with {offset} V offset")
    result = post_dac.figures(offset + CODES * reference / 128)
    assert result["lsb_mv"] == pytest.approx(reference / 128 * 1e3, rel=1e-9)


def test_midscale_step(tmp_path):
    print("checking a 0.2 LSB step at code 64 through the file reader")
    path = tmp_path / post_dac.LEVELS_FILE
    write_levels(path, stepped({64: 0.2}))
    result = post_dac.figures(post_dac.read_levels(path))

    # the endpoint line spreads the step over 127 codes
    lsb = (127 + 0.2) / 127
    assert result["dnl_lsb"] == pytest.approx(1.2 / lsb - 1.0, rel=1e-6)
    assert result["inl_lsb"] == pytest.approx((64.2 - 64 * lsb) / lsb, rel=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0.19811, abs=1e-4)
    assert result["lsb_mv"] == pytest.approx(6.25 * lsb, rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_code_picked_in_both_orders(sign):
    print(f"checking the worst of two moved codes with sign {sign:+.0f}")
    levels = CODES * LSB
    levels[20] += sign * 0.1 * LSB
    levels[90] -= sign * 0.3 * LSB
    result = post_dac.figures(levels)
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("steps", [
    {64: 0.3, 96: 0.1},
    {32: 0.1, 64: 0.3},
    {64: -0.3, 96: 0.1},
    {32: 0.1, 64: -0.3},
    {64: 0.3, 96: -0.1},
    {32: -0.1, 64: -0.3},
    {16: 0.3, 96: 0.1},
    {8: 0.1, 16: -0.3},
], ids=["msb-up-first", "msb-up-last", "msb-down-first", "msb-down-last",
        "msb-up-against-down", "msb-down-both", "quarter-up-first", "quarter-down-last"])
def test_one_sided_step_is_the_worst(steps):
    print(f"checking one-sided steps {steps}")
    dnl, inl = stepped_answer(steps)
    result = post_dac.figures(stepped(steps))
    assert result["dnl_lsb"] == pytest.approx(dnl, rel=1e-6)
    assert result["inl_lsb"] == pytest.approx(inl, rel=1e-6)

    # the large step is the worst DNL, well clear of the smaller one
    large = max(steps.values(), key=abs)
    assert result["dnl_lsb"] == pytest.approx(abs(large), abs=0.01)


# the script as signoff runs it

def test_script_prints_figures(tmp_path):
    print("running the post script on a 0.2 LSB midscale step")
    write_levels(tmp_path / post_dac.LEVELS_FILE, stepped({64: 0.2}))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "dnl_lsb") == pytest.approx(0.19811, abs=1e-4)
    assert figure(result.stdout, "inl_lsb") > 0.0
    assert figure(result.stdout, "lsb_mv") == pytest.approx(6.25 * 127.2 / 127, rel=1e-5)


# bad input must fail

def test_reversed_ladder_fails(tmp_path):
    print("running the post script on a ladder wired backwards")
    write_levels(tmp_path / post_dac.LEVELS_FILE, stepped({64: 0.2})[::-1])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "falls with code" in result.stderr
    assert "dnl_lsb" not in result.stdout and "lsb_mv" not in result.stdout


@pytest.mark.parametrize("levels", [CODES[::-1] * LSB, np.full(128, 0.4), np.zeros(128)],
                         ids=["reversed", "flat", "zero"])
def test_ladder_that_does_not_rise_fails(levels):
    print("checking a ladder that does not rise")
    with pytest.raises(ValueError):
        post_dac.figures(levels)


def test_missing_file_fails(tmp_path):
    print("running the post script on an empty folder")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_short_sweep_fails(tmp_path):
    print("checking a sweep that stopped at code 99")
    path = tmp_path / post_dac.LEVELS_FILE
    write_levels(path, np.arange(100) * LSB)
    with pytest.raises(ValueError, match="100 levels"):
        post_dac.read_levels(path)


def test_codes_out_of_order_fail(tmp_path):
    print("checking swapped codes")
    path = tmp_path / post_dac.LEVELS_FILE
    codes = np.arange(128)
    codes[[5, 6]] = codes[[6, 5]]
    write_levels(path, CODES * LSB, codes)
    with pytest.raises(ValueError, match="codes"):
        post_dac.read_levels(path)


def test_garbled_file_fails(tmp_path):
    print("checking a garbled file")
    path = tmp_path / post_dac.LEVELS_FILE
    path.write_text("v-sweep levels\n0 0\n1 nan\n")
    with pytest.raises(ValueError):
        post_dac.read_levels(path)


def test_wrong_column_fails(tmp_path):
    print("checking a file without a levels column")
    path = tmp_path / post_dac.LEVELS_FILE
    path.write_text("v-sweep v(vdac)\n" + "".join(f"{code} {code * LSB}\n" for code in range(128)))
    with pytest.raises(ValueError, match="levels"):
        post_dac.read_levels(path)


@pytest.mark.parametrize("levels", [None, [], ["low"] * 128, [0.0, 1.0]],
                         ids=["none", "empty", "words", "two-levels"])
def test_garbled_levels_fail(levels):
    print("checking levels that are not a ladder")
    with pytest.raises(ValueError):
        post_dac.figures(levels)
