"""DAC bench figures"""

import os
import sys

import numpy as np

from lonket import measure

LEVELS_FILE = "dac_levels.txt"
CODES = 128


def read_levels(path):
    """Return the 128 DAC output levels in code order from the bench's wrdata file."""
    vectors = measure.read_wrdata(path)
    if "levels" not in vectors:
        raise ValueError(f"{path}: no levels column")
    scale = next(iter(vectors.values()))
    levels = vectors["levels"]
    if levels.size != CODES:
        raise ValueError(f"{path}: {levels.size} levels, expected {CODES}")

    # the scale is the swept code, which must run 0 to 127 in order
    if not np.allclose(scale, np.arange(CODES), rtol=0, atol=1e-6):
        raise ValueError(f"{path}: codes do not run 0 to {CODES - 1} in steps of one")
    return levels


def figures(levels):
    """Return the largest DNL and INL magnitudes in LSB and the endpoint LSB in mV."""
    levels = measure.vector(levels, "levels")

    # A ladder wired backwards has the same DNL and INL as a good one, so its
    # direction is checked before anything else.
    if levels.size > 1 and not levels[-1] > levels[0]:
        raise ValueError(
            f"vdac falls with code ({levels[0]:.4f} V at code 0, "
            f"{levels[-1]:.4f} V at code {levels.size - 1})")
    dnl, inl = measure.dnl_inl(levels)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_mv": float(lsb * 1e3),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, LEVELS_FILE)
    print(f"post_dac: reading {path}", file=sys.stderr)
    try:
        result = figures(read_levels(path))
    except ValueError as error:
        print(f"post_dac: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {result['dnl_lsb']:.5f}")
    print(f"inl_lsb = {result['inl_lsb']:.5f}")
    print(f"lsb_mv = {result['lsb_mv']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
