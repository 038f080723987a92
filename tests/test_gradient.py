"""Gradient bench tests"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

from lonket import gradient

ROOT = Path(__file__).parent.parent
LAYOUT = ROOT / "build" / "layout" / "lonket_testcharge.gds"
PITCH = 3.0
LEGS = ["t", "0", "1", "2", "3", "4", "5", "6"]
COMMON_CENTROID = (["At", "A0", "A1", "A2", "A3", "A4", "A5", "A6", "S1", "S3", "S5", "S4", "S2", "S0"]
                   + ["B6", "B5", "B4", "B3", "B2", "B1", "B0", "Bt"])
BIT_ORDER = ["At", "Bt", "A0", "B0", "S0", "A1", "B1", "S1", "A2", "B2", "S2", "A3", "B3", "S3",
             "A4", "B4", "S4", "A5", "B5", "S5", "A6", "B6"]


def unit_nets(name):
    """Return the two ladder nets of a unit named A0, B6, St or S3."""
    kind, index = name[0], name[1:]
    following = "n0" if index == "t" else "vdac" if index == "6" else f"n{index}"
    if kind == "A":
        return f"s{index}", f"m{index}"
    if kind == "B":
        return f"m{index}", following
    return f"n{index}", "vdac" if index == "5" else f"n{int(index) + 1}"


def arrangement(order, axis="x"):
    """Return units, bits and box of a row (or column) with one shorted dummy at each end."""
    names = ["dummy"] + order + ["dummy"]
    units = []
    for position, name in enumerate(names):
        nets = ("vss", "vss") if name == "dummy" else unit_nets(name)
        place = PITCH * position + 1.0
        units.append(nets + ((place, 75.0) if axis == "x" else (75.0, place)))
    bits = {f"s{leg}": None if leg == "t" else int(leg) for leg in LEGS}
    length = PITCH * (len(names) - 1) + 2.0
    box = (0.0, 0.0, length, 150.0) if axis == "x" else (0.0, 0.0, 150.0, length)
    return units, bits, box


def run(units, bits, box, cases, folder):
    levels = gradient.simulate(gradient.ladder_deck(units, bits, box, cases), folder)
    return gradient.worst_dnl(levels)


# ladder simulation

def test_ideal_ladder_has_no_dnl(tmp_path):
    each, worst = run(*arrangement(BIT_ORDER), [("x", 0.0)], tmp_path)
    print(f"ideal ladder: {worst:.2e} LSB")
    assert worst < 1e-4


def test_common_centroid_order_known_answer(tmp_path):
    _, worst = run(*arrangement(COMMON_CENTROID), gradient.CASES, tmp_path)
    print(f"common centroid: {worst:.5f} LSB")
    assert 0.004 < worst < 0.009


def test_bit_order_known_answer_and_larger(tmp_path):
    _, plain = run(*arrangement(BIT_ORDER), gradient.CASES, tmp_path)
    _, centred = run(*arrangement(COMMON_CENTROID), gradient.CASES, tmp_path)
    print(f"bit order {plain:.5f} LSB, common centroid {centred:.5f} LSB")
    assert 0.06 < plain < 0.10
    assert plain > 5 * centred


def test_moved_msb_unit_is_caught(tmp_path):
    order = list(COMMON_CENTROID)
    order[0], order[7] = order[7], order[0]
    _, worst = run(*arrangement(order), gradient.CASES, tmp_path)
    print(f"MSB unit at the end: {worst:.5f} LSB")
    assert worst > 0.04


def test_opposite_sign_equals_mirrored_row(tmp_path):
    forward, _ = run(*arrangement(BIT_ORDER), [("x", 0.01), ("x", -0.01)], tmp_path)
    mirrored, _ = run(*arrangement(BIT_ORDER[::-1]), [("x", -0.01), ("x", 0.01)], tmp_path)
    print(f"forward {forward}, mirrored {mirrored}")
    assert forward[0] != pytest.approx(forward[1], rel=1e-3)
    assert mirrored == pytest.approx(forward, rel=1e-6)


def test_axis_follows_the_row(tmp_path):
    across, _ = run(*arrangement(BIT_ORDER, "x"), [("x", 0.01), ("y", 0.01)], tmp_path)
    along, _ = run(*arrangement(BIT_ORDER, "y"), [("x", 0.01), ("y", 0.01)], tmp_path)
    print(f"row {across}, column {along}")
    assert across[1] < 1e-4 and along[0] < 1e-4
    assert along[1] == pytest.approx(across[0], rel=1e-6)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_case_in_both_orders(order):
    codes = np.arange(gradient.CODES, dtype=float)
    smooth = codes * 0.00625
    stepped = smooth.copy()
    stepped[64:] += 0.00625 * 0.3
    cases = [smooth, stepped]
    each, worst = gradient.worst_dnl([cases[index] for index in order])
    assert worst == pytest.approx(1.3 * 127 / 127.3 - 1.0, rel=1e-6)
    assert worst == max(each)


def test_missing_ladder_output_fails(tmp_path):
    units, bits, box = arrangement(BIT_ORDER)
    units = [(first, "out" if second == "vdac" else second, x, y) for first, second, x, y in units]
    with pytest.raises(gradient.LayoutError):
        gradient.ladder_deck(units, bits, box)


# reading the drawn layout

def drawn():
    assert LAYOUT.is_file(), f"{LAYOUT} is missing: run make layout"
    return gradient.extract(LAYOUT)


def test_drawn_ladder_is_read():
    units, bits, box = drawn()
    live = [unit for unit in units if unit[0] != unit[1]]
    print(f"{len(live)} units, bits {sorted(bits.values(), key=str)}, box {box}")
    assert len(live) == 22 and len(units) == 24
    assert sorted(bit for bit in bits.values() if bit is not None) == list(range(7))
    assert list(bits.values()).count(None) == 1
    assert box[2] - box[0] == pytest.approx(71.0)


def test_drawn_legs_share_the_centre():
    units, bits, box = drawn()
    centre = (box[0] + box[2]) / 2
    for end in bits:
        first = next(unit for unit in units if end in unit[:2])
        middle = first[1] if first[0] == end else first[0]
        pair = [unit[2] for unit in units if middle in unit[:2]]
        assert len(pair) == 2
        assert sum(pair) / 2 == pytest.approx(centre, abs=1e-3)


def test_drawn_ladder_dnl(tmp_path):
    _, worst = run(*drawn(), gradient.CASES, tmp_path)
    print(f"drawn ladder: {worst:.5f} LSB")
    assert 0.004 < worst < 0.009


def test_missing_layout_fails(tmp_path):
    with pytest.raises(gradient.LayoutError):
        gradient.extract(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(gradient.LayoutError):
        gradient.extract(path)


def test_layout_without_units_fails(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("empty")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    path = tmp_path / "empty.gds"
    library.write_gds(str(path))
    with pytest.raises(gradient.LayoutError, match="no rppd unit"):
        gradient.extract(path)


def test_bench_exits_nonzero_on_missing_layout(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lonket.gradient", str(tmp_path / "none.gds")], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


# comparison with the extracted netlist

def netlist_text(units):
    lines = [".subckt lonket_testcharge vdd vss vdac"]
    lines += [f"X{index} {first} {second} vss rppd l=0.15m w=2u" for index, (first, second, _, _) in enumerate(units)]
    return "\n".join(lines + [".ends"]) + "\n"


def test_matching_netlist_passes(tmp_path):
    units, _, _ = arrangement(COMMON_CENTROID)
    path = tmp_path / "cells.spice"
    path.write_text(netlist_text(units))
    gradient.check_netlist(units, path)


def test_netlist_with_a_unit_missing_fails(tmp_path):
    units, _, _ = arrangement(COMMON_CENTROID)
    path = tmp_path / "cells.spice"
    path.write_text(netlist_text(units[:-2] + units[-1:]))
    with pytest.raises(gradient.LayoutError):
        gradient.check_netlist(units, path)


def test_garbled_netlist_fails(tmp_path):
    units, _, _ = arrangement(COMMON_CENTROID)
    path = tmp_path / "cells.spice"
    path.write_text("\x00\x01 garbled\n")
    with pytest.raises(gradient.LayoutError):
        gradient.check_netlist(units, path)
