#!/usr/bin/env python3
"""MOS junction geometry"""

import argparse

# contacted diffusion lengths of the kit's layout, outer and inner (um)
OUTER_UM = 0.34
INNER_UM = 0.38


def junctions(width_um, fingers=1):
    """Return (ad, as, pd, ps) in um^2 and um for a MOS of total width width_um.

    Drains take the inner diffusions. With an odd finger count the last
    diffusion is an outer drain.
    """
    if width_um <= 0.0 or fingers < 1:
        raise ValueError("width must be positive and fingers at least one")
    finger = width_um / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    if fingers == 1:
        return finger * OUTER_UM, finger * OUTER_UM, 2 * (finger + OUTER_UM), 2 * (finger + OUTER_UM)
    if fingers % 2:
        drain_area = (drains - 1) * finger * INNER_UM + finger * OUTER_UM
        drain_perimeter = (drains - 1) * 2 * (finger + INNER_UM) + 2 * (finger + OUTER_UM)
        source_area = (sources - 1) * finger * INNER_UM + finger * OUTER_UM
        source_perimeter = (sources - 1) * 2 * (finger + INNER_UM) + 2 * (finger + OUTER_UM)
    else:
        drain_area = drains * finger * INNER_UM
        drain_perimeter = drains * 2 * (finger + INNER_UM)
        source_area = 2 * finger * OUTER_UM + (sources - 2) * finger * INNER_UM
        source_perimeter = 2 * 2 * (finger + OUTER_UM) + (sources - 2) * 2 * (finger + INNER_UM)
    return drain_area, source_area, drain_perimeter, source_perimeter


def parameters(width_um, length_um, fingers=1):
    """Return the instance parameters of one MOS as written in the netlists."""
    drain_area, source_area, drain_perimeter, source_perimeter = junctions(width_um, fingers)
    text = f"w={width_um:g}u l={length_um:g}u"
    if fingers > 1:
        text += f" ng={fingers}"
    return (text + f" ad={drain_area:.4g}p as={source_area:.4g}p"
            f" pd={drain_perimeter:.4g}u ps={source_perimeter:.4g}u")


def main():
    parser = argparse.ArgumentParser(description="Print a MOS instance's size and junction parameters.")
    parser.add_argument("width_um", type=float)
    parser.add_argument("length_um", type=float)
    parser.add_argument("fingers", type=int, nargs="?", default=1)
    arguments = parser.parse_args()
    print(parameters(arguments.width_um, arguments.length_um, arguments.fingers))


if __name__ == "__main__":
    main()
