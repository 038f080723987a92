"""Injection bench figures"""

import math
import os
import sys

import numpy as np

from lonket import measure, model

CHARGE_FILE = "inject.txt"
FEEDBACK_FILE = "feedback.txt"
CODES = (0, 31, 64, 127)
FEEDBACK_HZ = 100e3


def read_charges(path):
    """Return the plate level and the charge of each injection, in the bench's code order."""
    vectors = measure.read_wrdata(path)
    missing = [name for name in ("plate", "inject", "held") if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} column")
    time = next(iter(vectors.values()))
    levels, charges = model.injected_charges(time, vectors["plate"], vectors["inject"], vectors["held"])
    if levels.size != len(CODES):
        raise ValueError(f"{path}: {levels.size} injections, expected {len(CODES)}")
    return levels, charges


def read_capacitance(path, frequency=FEEDBACK_HZ):
    """Return the capacitance that draws the bench's AC current at unit drive."""
    vectors = measure.read_wrdata(path)
    current = vectors.get("feedback_current")
    if current is None:
        raise ValueError(f"{path}: no feedback_current column")
    current = np.asarray(current)
    if current.size != 1 or not np.iscomplexobj(current):
        raise ValueError(f"{path}: expected one complex AC point, got {current.size} points")
    capacitance = abs(float(current[0].imag)) / (2.0 * math.pi * frequency)
    if not capacitance > 0.0:
        raise ValueError(f"{path}: the feedback capacitor draws no current")
    return capacitance


def figures(levels, charges, feedback):
    """Return the charge per code, the CSA step per code it makes on the feedback capacitor, and the switch charge."""
    levels = measure.vector(levels, "plate levels")
    charges = measure.vector(charges, "charges")
    if levels.size != len(CODES) or charges.size != len(CODES):
        raise ValueError(f"expected {len(CODES)} plate levels and charges")
    if not np.all(np.diff(levels) > 0.0):
        raise ValueError("the plate level does not rise with the code")
    if not feedback > 0.0:
        raise ValueError("the feedback capacitance must be positive")
    per_code, offset = np.polyfit(np.array(CODES, dtype=float), charges, 1)
    if not per_code > 0.0:
        raise ValueError(f"the charge falls with the code ({per_code * 1e15:.4f} fC a code)")
    return {
        "charge_per_code_fc": float(per_code * 1e15),
        "step_mv_per_code": float(per_code / feedback * 1e3),
        "switch_charge_fc": float(offset * 1e15),
        "feedback_pf": float(feedback * 1e12),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"post_inject: reading {folder}", file=sys.stderr)
    try:
        levels, charges = read_charges(os.path.join(folder, CHARGE_FILE))
        feedback = read_capacitance(os.path.join(folder, FEEDBACK_FILE))
        result = figures(levels, charges, feedback)
    except ValueError as error:
        print(f"post_inject: {error}", file=sys.stderr)
        return 1
    for code, level, charge in zip(CODES, levels, charges):
        print(f"post_inject: code {code:3d} plate {level:.6f} V, charge {charge * 1e15:.4f} fC", file=sys.stderr)
    print(f"charge_per_code_fc = {result['charge_per_code_fc']:.6f}")
    print(f"step_mv_per_code = {result['step_mv_per_code']:.6f}")
    print(f"switch_charge_fc = {result['switch_charge_fc']:.4f}")
    print(f"feedback_pf = {result['feedback_pf']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
