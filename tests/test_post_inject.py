"""Injection post script tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lonket import model, post_inject

ROOT = Path(__file__).parent.parent
LSB = 0.8 / 128


def held_waveform(plates, capacitance, switch_charge):
    """Plate, inj and held input of steps every 6 us, charge drawn at each inj rise."""
    time = np.arange(0.0, 6e-6 * len(plates) + 3e-6, 10e-9)
    plate = np.zeros_like(time)
    inject = np.full_like(time, 1.2)
    held = np.full_like(time, 0.3)
    level = 0.3
    for index, value in enumerate(plates):
        low, rise = 6e-6 * index + 1e-6, 6e-6 * index + 4e-6
        plate[time >= low] = value
        inject[(time >= low) & (time < rise)] = 0.0
        level -= (capacitance * value + switch_charge) / model.HOLD_CAPACITANCE
        held[time >= rise + 5e-9] = level
    return time, plate, inject, held


def write_charges(folder, plates, capacitance=2e-12, switch_charge=0.0):
    time, plate, inject, held = held_waveform(plates, capacitance, switch_charge)
    rows = ["time plate inject held"] + [f"{a:.12e} {b:.12e} {c:.12e} {d:.12e}"
                                         for a, b, c, d in zip(time, plate, inject, held)]
    (folder / post_inject.CHARGE_FILE).write_text("\n".join(rows) + "\n")


def write_feedback(folder, capacitance=8e-12):
    current = -2.0 * math.pi * post_inject.FEEDBACK_HZ * capacitance
    text = ("frequency feedback_current feedback_current\n"
            f"{post_inject.FEEDBACK_HZ:.6e} -1.0e-12 {current:.12e}\n")
    (folder / post_inject.FEEDBACK_FILE).write_text(text)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "lonket.post_inject"], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=60)


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {output!r}")


def plates_of(codes=post_inject.CODES, lsb=LSB):
    return [code * lsb for code in codes]


# known answers

def test_step_of_ideal_capacitors(tmp_path):
    print("checking 2 pF into 8 pF, 1.5625 mV a code")
    write_charges(tmp_path, plates_of(), 2e-12, 0.0)
    write_feedback(tmp_path, 8e-12)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "step_mv_per_code") == pytest.approx(1.5625, rel=1e-5)
    assert figure(done.stdout, "charge_per_code_fc") == pytest.approx(12.5, rel=1e-5)
    assert figure(done.stdout, "feedback_pf") == pytest.approx(8.0, rel=1e-5)


def test_small_injection_capacitor_lowers_the_step(tmp_path):
    print("checking a 1.9 pF injection capacitor")
    write_charges(tmp_path, plates_of(), 1.9e-12, 0.0)
    write_feedback(tmp_path, 8e-12)
    done = run_post(tmp_path)
    assert figure(done.stdout, "step_mv_per_code") == pytest.approx(1.5625 * 0.95, rel=1e-5)


def test_half_feedback_doubles_the_step(tmp_path):
    print("checking a 4 pF feedback capacitor")
    write_charges(tmp_path, plates_of(), 2e-12, 0.0)
    write_feedback(tmp_path, 4e-12)
    done = run_post(tmp_path)
    assert figure(done.stdout, "step_mv_per_code") == pytest.approx(3.125, rel=1e-5)


def test_switch_charge_is_kept_out_of_the_step():
    print("checking a switch charge of 2 fC")
    levels = np.array(plates_of())
    charges = 2e-12 * levels + 2e-15
    result = post_inject.figures(levels, charges, 8e-12)
    assert result["step_mv_per_code"] == pytest.approx(1.5625, rel=1e-6)
    assert result["switch_charge_fc"] == pytest.approx(2.0, rel=1e-4)


# bad inputs

def test_reversed_codes_fail():
    print("checking a ladder that falls with code")
    levels = np.array(plates_of()[::-1])
    with pytest.raises(ValueError, match="does not rise"):
        post_inject.figures(levels, 2e-12 * levels, 8e-12)


def test_falling_charge_fails():
    print("checking a charge that falls with code")
    levels = np.array(plates_of())
    with pytest.raises(ValueError, match="falls"):
        post_inject.figures(levels, -2e-12 * levels, 8e-12)


def test_missing_strobe_fails(tmp_path):
    print("checking three strobes where four are expected")
    write_charges(tmp_path, plates_of()[:3])
    write_feedback(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "expected 4" in done.stderr


def test_missing_feedback_file_fails(tmp_path):
    print("checking a run without the feedback capacitor's file")
    write_charges(tmp_path, plates_of())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_feedback_file_fails(tmp_path):
    print("checking a garbled feedback capacitor's file")
    write_charges(tmp_path, plates_of())
    (tmp_path / post_inject.FEEDBACK_FILE).write_text("frequency feedback_current\n1e5 oops\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
