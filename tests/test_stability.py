"""Loop-gain arithmetic tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from lonket import stability

DC_GAIN = 1e4
FIRST_POLE = 1e3
SECOND_POLE = 15e6
OUTPUT_RESISTANCE = 2e3
LOAD_RESISTANCE = 8e3


def sweep(low=10.0, high=10e9, per_decade=50):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * per_decade)) + 1)


def amplifier(freq):
    s = 1j * freq
    return DC_GAIN / ((1.0 + s / FIRST_POLE) * (1.0 + s / SECOND_POLE))


def expected_loop_gain(freq):
    return amplifier(freq) * LOAD_RESISTANCE / (OUTPUT_RESISTANCE + LOAD_RESISTANCE)


def expected_margin():
    # |T| = 1 of a two-pole loop is a quadratic in the square of frequency
    low = DC_GAIN * LOAD_RESISTANCE / (OUTPUT_RESISTANCE + LOAD_RESISTANCE)
    a = 1.0 / (FIRST_POLE * SECOND_POLE) ** 2
    b = 1.0 / FIRST_POLE ** 2 + 1.0 / SECOND_POLE ** 2
    c = 1.0 - low ** 2
    square = (-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)
    crossing = math.sqrt(square)
    margin = 180.0 - math.degrees(math.atan(crossing / FIRST_POLE) + math.atan(crossing / SECOND_POLE))
    return crossing, margin


def probe_runs(freq, driver_on_plus):
    """Solve Tian's probe around an amplifier (VCVS behind a resistance) and its load.

    The amplifier drives -A v(load) behind its output resistance. The probe's
    voltage source runs from node x to node y and its current source feeds x.
    Return (v(x), branch current) for the voltage run and for the current run.
    """
    results = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        vx = np.empty(freq.size, dtype=complex)
        branch = np.empty(freq.size, dtype=complex)
        for index, gain in enumerate(amplifier(freq)):
            matrix = np.zeros((3, 3), dtype=complex)
            right = np.array([voltage, current, 0.0], dtype=complex)
            matrix[0, :] = [1.0, -1.0, 0.0]
            if driver_on_plus:
                matrix[1, :] = [1.0 / OUTPUT_RESISTANCE, gain / OUTPUT_RESISTANCE, 1.0]
                matrix[2, :] = [0.0, 1.0 / LOAD_RESISTANCE, -1.0]
            else:
                matrix[1, :] = [1.0 / LOAD_RESISTANCE, 0.0, 1.0]
                matrix[2, :] = [gain / OUTPUT_RESISTANCE, 1.0 / OUTPUT_RESISTANCE, -1.0]
            vx[index], _, branch[index] = np.linalg.solve(matrix, right)
        results.append((vx, branch))
    return results


@pytest.mark.parametrize("driver_on_plus", [True, False])
def test_tian_recovers_two_pole_loop(driver_on_plus):
    print(f"checking the two-pole loop, amplifier on the probe's {'plus' if driver_on_plus else 'minus'} side")
    freq = sweep()
    (voltage_v, voltage_i), (current_v, current_i) = probe_runs(freq, driver_on_plus)
    gain = stability.tian_loop_gain(voltage_v, voltage_i, current_v, current_i)
    np.testing.assert_allclose(gain, expected_loop_gain(freq), rtol=1e-9)

    # margin, crossing and low-frequency gain
    crossing, margin = expected_margin()
    ugf, measured, low_db = stability.loop_figures(freq, gain)
    assert abs(measured - margin) < 0.1
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert low_db == pytest.approx(20.0 * math.log10(DC_GAIN * 0.8), abs=0.01)
    assert 55.0 < margin < 75.0


def test_swapped_injections_and_sign_are_caught():
    print("checking that swapped runs and a flipped current give other figures")
    freq = sweep()
    (voltage_v, voltage_i), (current_v, current_i) = probe_runs(freq, True)
    _, margin = expected_margin()

    # runs given in the wrong order
    swapped = stability.tian_loop_gain(current_v, current_i, voltage_v, voltage_i)
    try:
        _, wrong, _ = stability.loop_figures(freq, swapped)
    except ValueError:
        wrong = None
    assert wrong is None or abs(wrong - margin) > 5.0

    # branch current read with the opposite sign
    flipped = stability.tian_loop_gain(voltage_v, -voltage_i, current_v, -current_i)
    assert not np.allclose(flipped, expected_loop_gain(freq), rtol=1e-3)


def test_positive_feedback_fails():
    print("checking that a loop gain starting at 180 deg fails")
    freq = sweep()
    with pytest.raises(ValueError, match="positive real part"):
        stability.loop_figures(freq, -expected_loop_gain(freq))


@pytest.mark.parametrize("scale, message", [(1e-5, "below one"), (1e6, "stays above one")])
def test_missing_crossing_fails(scale, message):
    print(f"checking a loop gain scaled by {scale:g}, which never falls through one")
    freq = sweep(high=1e6)
    with pytest.raises(ValueError, match=message):
        stability.loop_figures(freq, scale * expected_loop_gain(freq))


@pytest.mark.parametrize("first, second", [(60.0, 150.0), (150.0, 60.0)])
def test_first_crossing_is_taken(first, second):
    print(f"checking a loop gain that rises through one again, {first:g} then {second:g} deg of lag")
    freq = np.logspace(0, 5, 501)
    magnitude = np.select([freq < 300.0, freq < 3000.0], [100.0 / freq, 2.0], 6000.0 / freq)
    phase = np.radians(np.where(freq < 300.0, -first, -second) * np.minimum(freq / 10.0, 1.0))
    ugf, margin, _ = stability.loop_figures(freq, magnitude * np.exp(1j * phase))
    assert ugf == pytest.approx(100.0, rel=0.01)
    assert margin == pytest.approx(180.0 - first, abs=0.5)


@pytest.mark.parametrize("case", ["nan", "length", "order", "zero"])
def test_garbled_input_fails(case):
    print(f"checking garbled input: {case}")
    freq = sweep(high=1e6)
    gain = expected_loop_gain(freq)
    if case == "nan":
        gain[5] = np.nan
    elif case == "length":
        gain = gain[:-1]
    elif case == "order":
        freq = freq[::-1]
    else:
        gain[3] = 0.0
    with pytest.raises(ValueError):
        stability.loop_figures(freq, gain)


def test_probe_vectors_of_unequal_length_fail():
    print("checking probe vectors of unequal length")
    with pytest.raises(ValueError):
        stability.tian_loop_gain(np.ones(3), np.ones(3), np.ones(3), np.ones(2))


CELL = """.subckt lonket_csa vdd vss in out rst
XMcb out gn fold_b vss sg13_lv_nmos w=80u l=0.5u
XMpcb out gp xb vdd sg13_lv_pmos w=60u l=0.5u
XCf in out cap_cmim w=73u l=73u
.ends lonket_csa
"""


def test_break_moves_terminals_onto_probes():
    print("checking the break points in a small amplifier cell")
    text = stability.break_loops(CELL)
    lines = text.splitlines()
    assert "XMcb out_amp gn_gate fold_b vss sg13_lv_nmos w=80u l=0.5u" in lines
    assert "XMpcb out_amp gp_gate xb vdd sg13_lv_pmos w=60u l=0.5u" in lines
    assert "XCf in out cap_cmim w=73u l=73u" in lines
    assert "Vprobe_main out_amp out dc 0 ac 0" in lines
    assert "Iprobe_boost_n 0 gn dc 0 ac 0" in lines
    assert lines.index("Vprobe_boost_p gp gp_gate dc 0 ac 0") < lines.index(".ends lonket_csa")


@pytest.mark.parametrize("old, new", [
    ("XMcb out gn", "XMcx out gn"),
    ("XMpcb out gp", "XMpcb out gq"),
    (".ends lonket_csa", "* no end"),
    ("XMcb out gn", "XMcb out gn fold_b vss sg13_lv_nmos\nXMcb out gn"),
])
def test_missing_break_point_fails(old, new):
    print(f"checking a cell with {old!r} changed to {new!r}")
    with pytest.raises(stability.BenchError):
        stability.break_loops(CELL.replace(old, new, 1))


# operating points and logs kept by make stability-cases
CASES = Path(__file__).resolve().parent / "cases"
FAST_REST = CASES / "stability_fast_devices_rest.txt"
FAST_FULL = CASES / "stability_fast_devices_full.txt"


def crossing_log():
    return "\n".join((CASES / name).read_text() for name in ("stability_ff_wcs.log", "stability_ff_wcs.err"))


@pytest.mark.parametrize("path", [FAST_REST, FAST_FULL])
def test_kept_operating_point_is_saturated(path):
    print(f"checking every listed device of {path.name}")
    rows = stability.saturation_margins(stability.read_points(path))
    assert [instance for instance, _, _ in rows] == list(stability.SATURATED)
    assert stability.saturation_failures("rest", rows) == []

    # the output cascode sits closest to its edge at fast, a few mV to 50 mV
    margins = {instance: margin for instance, margin, _ in rows}
    assert 0.0 < margins["XMcb"] < 0.05 if path is FAST_REST else margins["XMcb"] > 0.1


def test_device_out_of_saturation_fails():
    print("checking the fast rest point with the output cascode's Vds under its vdss")
    table = stability.read_points(FAST_REST)
    table["xmcb"]["vds"] = table["xmcb"]["vdss"] - 0.02
    failures = stability.saturation_failures("rest", stability.saturation_margins(table))
    assert len(failures) == 1
    assert "XMcb" in failures[0] and "-20.0 mV" in failures[0]


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_worst_margin_in_both_orders(first, second):
    print(f"checking the worst margin with sink margins of {first} and {second} V")
    table = stability.read_points(FAST_REST)
    for instance, margin in (("xmsa", first), ("xmsb", second)):
        table[instance]["vds"] = table[instance]["vdss"] + margin
    rows = stability.saturation_margins(table)
    assert stability.worst_margin(rows) == pytest.approx(min(first, second, *(m for _, m, _ in rows)))
    assert stability.worst_margin(rows) <= 0.01 + 1e-12


def test_pmos_margin_uses_magnitudes():
    print("checking that a pMOS margin is Vds minus vdss as the model reports them")
    table = stability.read_points(FAST_REST)
    assert table["xmpb"]["vds"] > 0.0 and table["xmpb"]["vdss"] > 0.0
    assert table["xmsb"]["vds"] > 0.0 and table["xmsb"]["vdss"] > 0.0


@pytest.mark.parametrize("change", ["missing device", "missing quantity", "not a number", "two rows"])
def test_garbled_operating_point_fails(tmp_path, change):
    print(f"checking a device file with {change}")
    lines = FAST_REST.read_text().splitlines()
    header, row = lines[1].split(), lines[2].split()
    if change == "missing device":
        keep = [index for index, name in enumerate(header) if not name.startswith("xmcb_")]
        header, row = [header[i] for i in keep], [row[i] for i in keep]
    elif change == "missing quantity":
        index = header.index("xmsb_vdss")
        del header[index], row[index]
    elif change == "not a number":
        row[header.index("xmsb_vds")] = "nan"
    path = tmp_path / "devices.txt"
    text = " ".join(header) + "\n" + " ".join(row) + "\n"
    if change == "two rows":
        text += " ".join(row) + "\n"
    path.write_text(text)
    with pytest.raises(stability.BenchError):
        stability.saturation_margins(stability.read_points(path))


def test_missing_operating_point_fails(tmp_path):
    print("checking a missing device file")
    with pytest.raises(stability.BenchError):
        stability.read_points(tmp_path / "devices_rest.txt")


def test_named_ladder_nodes_pass():
    print("checking the kept crossing log, whose singular matrices sit on ladder nodes")
    nodes = stability.check_log(crossing_log())
    assert set(nodes) == {"xchan.xtest.xdac.m6", "xchan.xtest.xdac.n2"}


def test_extracted_ladder_node_passes():
    print("checking the crossing log with its first note on an extracted ladder node")
    text = crossing_log().replace("check node xchan.xtest.xdac.m6", "check node xchan.xtest.net_9_n0_43", 1)
    assert "xchan.xtest.net_9_n0_43" in stability.check_log(text)


@pytest.mark.parametrize("node", ["xchan.xcsa.fold_b", "xchan.xbias.vbsink", "xchan.vdac", "xchan.in"])
def test_singular_matrix_elsewhere_fails(node):
    print(f"checking the crossing log with its first note moved to {node}")
    text = crossing_log().replace("check node xchan.xtest.xdac.m6", f"check node {node}", 1)
    with pytest.raises(stability.BenchError, match="not an accepted node"):
        stability.check_log(text)


def test_second_node_of_a_note_counts():
    print("checking a two-node note whose second node is in the amplifier")
    text = crossing_log().replace("xchan.xtest.xdac.n2 and xchan.xtest.xdac.m6",
                                  "xchan.xtest.xdac.n2 and xchan.xcsa.gn", 1)
    with pytest.raises(stability.BenchError, match="xchan.xcsa.gn"):
        stability.check_log(text)


@pytest.mark.parametrize("old, new, message", [
    ("check node xchan.xtest.xdac.m6", "check", "name their node"),
    ("Dynamic gmin stepping completed", "Dynamic gmin stepping failed", "gmin stepping"),
    ("stability deck done", "", "did not finish"),
])
def test_broken_log_fails(old, new, message):
    print(f"checking the crossing log with {old!r} changed")
    with pytest.raises(stability.BenchError, match=message):
        stability.check_log(crossing_log().replace(old, new, 1))


def test_clean_log_names_no_node():
    print("checking a log with no singular matrix")
    text = "\n".join(line for line in crossing_log().splitlines()
                     if "singular" not in line and "gmin" not in line)
    assert stability.check_log(text) == []


@pytest.mark.parametrize("loop, gain", [("main", 44.5), ("boost_n", 12.6), ("reset", 50.0)])
def test_low_dc_gain_fails(loop, gain):
    print(f"checking a {loop} loop with {gain} dB at DC")
    figures = {name: (60.0, 20e6, floor + 10.0) for name, floor in stability.DC_GAIN_FLOORS_DB.items()}
    figures[loop] = (60.0, 20e6, gain)
    failures = stability.gain_failures(figures)
    assert len(failures) == 1 and failures[0].startswith(loop)


@pytest.mark.parametrize("main, boost", [(54.0, 16.0), (56.0, 14.0)])
def test_each_floor_is_its_own(main, boost):
    print(f"checking main at {main} dB and boost_n at {boost} dB")
    figures = {name: (60.0, 20e6, floor + 10.0) for name, floor in stability.DC_GAIN_FLOORS_DB.items()}
    figures["main"] = (60.0, 20e6, main)
    figures["boost_n"] = (60.0, 20e6, boost)
    failed = [message.split()[0] for message in stability.gain_failures(figures)]
    assert failed == (["main"] if main < 55.0 else ["boost_n"])


def test_missing_loop_fails():
    print("checking a loop with no figure")
    figures = {name: (60.0, 20e6, 80.0) for name in ("main", "boost_n", "boost_p")}
    assert stability.gain_failures(figures) == ["reset loop has no figure"]


def test_saturated_devices_need_every_instance():
    print("checking a cell that lacks a device of the list")
    cell = Path(__file__).resolve().parent.parent / "netlist" / "lonket_csa.spice"
    text = cell.read_text()
    assert set(stability.saturated_devices(text)) == set(stability.SATURATED)
    with pytest.raises(stability.BenchError, match="XMbpla"):
        stability.saturated_devices(text.replace("XMbpla ", "XMbplx ", 1))
