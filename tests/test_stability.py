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
XMca mir vbncas fold_a vss sg13_lv_nmos w=48u l=0.5u
XMcb out gn fold_b vss sg13_lv_nmos w=80u l=0.5u
XMpa xa mir vdd vdd sg13_lv_pmos w=18u l=1u
XMpb xb mir vdd vdd sg13_lv_pmos w=18u l=1u
XMpca mir gpa xa xa sg13_lv_pmos w=40u l=0.5u
XMpcb out gp xb vdd sg13_lv_pmos w=60u l=0.5u
""" + "".join(f"XMfb{copy} in gfb{copy} out wfb{copy} sg13_lv_pmos w=24u l=4u\n" for copy in range(8)) + """XCf in out cap_cmim w=73u l=73u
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


def test_mirror_and_input_boost_breaks():
    print("checking the mirror and input-side boost breaks in a small amplifier cell")
    lines = stability.break_loops(CELL).splitlines()

    # both mirror gates leave mir; the drains that drive it stay
    assert "XMpa xa mir_gate vdd vdd sg13_lv_pmos w=18u l=1u" in lines
    assert "XMpb xb mir_gate vdd vdd sg13_lv_pmos w=18u l=1u" in lines
    assert "XMca mir vbncas fold_a vss sg13_lv_nmos w=48u l=0.5u" in lines
    assert "XMpca mir gpa_gate xa xa sg13_lv_pmos w=40u l=0.5u" in lines
    assert "Vprobe_mirror mir mir_gate dc 0 ac 0" in lines
    assert "Iprobe_mirror 0 mir dc 0 ac 0" in lines
    assert "Vprobe_boost_pa gpa gpa_gate dc 0 ac 0" in lines
    assert "Iprobe_boost_pa 0 gpa dc 0 ac 0" in lines

    # a meter sits in series with each feedback copy's drain; at rate 0 only
    # copy 0 hangs from the swept step source, the idle copies from in
    for copy in range(8):
        assert f"XMfb{copy} in_held{copy} gfb{copy} out wfb{copy} sg13_lv_pmos w=24u l=4u" in lines
        assert f"Vfull{copy} in_held{copy} {'in_step' if copy == 0 else 'in'} dc 0" in lines
    assert "Vstep in_step in dc 0" in lines


def test_every_probe_is_closed_at_dc():
    print("checking that every probe and the full-scale hold are 0 V or 0 A at DC")
    lines = [line.split() for line in stability.break_loops(CELL).splitlines()]
    sources = [tokens for tokens in lines if tokens and tokens[0][0] in "VI"]
    assert len(sources) == 2 * len(stability.BREAKS) + stability.COPIES + 1
    for tokens in sources:
        assert tokens[3:5] == ["dc", "0"], " ".join(tokens)

    # one node a break, so each loop opens at one point
    for name, spec in stability.BREAKS.items():
        moved = {new for _, _, _, new in spec["terminals"]}
        assert moved == {spec["rest"]} or moved == {spec["amplifier"]}, name


@pytest.mark.parametrize("old, new", [
    ("XMcb out gn", "XMcx out gn"),
    ("XMpcb out gp", "XMpcb out gq"),
    (".ends lonket_csa", "* no end"),
    ("XMcb out gn", "XMcb out gn fold_b vss sg13_lv_nmos\nXMcb out gn"),
    ("XMpb xb mir", "XMpb xb mirx"),
    ("XMpa xa mir", "XMpx xa mir"),
    ("XMpca mir gpa", "XMpca mir gpx"),
    ("XMfb0 in gfb0", "XMfb0 inx gfb0"),
    ("XMfb7 in gfb7", "XMfb7 inx gfb7"),
    ("XMfb3 in gfb3", "XMfb3 in gfb3 out\nXMfb3 in gfb3"),
])
def test_missing_break_point_fails(old, new):
    print(f"checking a cell with {old!r} changed to {new!r}")
    with pytest.raises(stability.BenchError):
        stability.break_loops(CELL.replace(old, new, 1))


# operating points and logs kept by make stability-cases
CASES = Path(__file__).resolve().parent / "cases"
FAST_REST = CASES / "stability_fast_devices_rest.txt"
FAST_FULL = CASES / "stability_fast_devices_full.txt"
SLOW_REST = CASES / "stability_slow_devices_rest.txt"
SLOW_FULL = CASES / "stability_slow_devices_full.txt"
SLOW_SWITCH = CASES / "stability_slow_switch_high.txt"
NETLISTS = Path(__file__).resolve().parent.parent / "netlist"


def crossing_log():
    return "\n".join((CASES / name).read_text() for name in ("stability_ff_wcs.log", "stability_ff_wcs.err"))


def raw_columns(path):
    """Return {column: value} of a kept device file, read without the bench's code."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {name: float(value) for name, value in zip(lines[0][1:], lines[1][1:])}


def cell_text():
    return (NETLISTS / "lonket_csa.spice").read_text() + (NETLISTS / "lonket_bias.spice").read_text()


@pytest.mark.parametrize("path", [FAST_REST, FAST_FULL])
def test_kept_operating_point_is_saturated(path):
    print(f"checking every listed device of {path.name}")
    rows = stability.saturation_margins(stability.read_points(path))
    assert [instance for instance, _, _ in rows] == list(stability.SATURATED)
    assert stability.saturation_failures("rest", rows) == []

    # the output cascode sits closest to its edge at fast, a few mV to 50 mV
    margins = {instance: margin for instance, margin, _ in rows}
    assert 0.0 < margins["XMcb"] < 0.05 if path is FAST_REST else margins["XMcb"] > 0.1


@pytest.mark.parametrize("path", [FAST_REST, SLOW_REST])
def test_bias_margins_come_from_their_own_columns(path):
    print(f"checking the bias devices' margins of {path.name} against the raw columns")
    raw = raw_columns(path)
    margins = {label: margin for label, margin, _ in stability.saturation_margins(stability.read_points(path))}
    bias = [label for label in stability.SATURATED if label.startswith("xbias.")]
    assert len(bias) == 9
    for label in bias:
        key = "xbias_" + label.split(".")[1].lower()
        assert margins[label] == pytest.approx(raw[key + "_vds"] - raw[key + "_vdss"], abs=1e-12)

    # only the listed bias devices are kept
    assert {name.rsplit("_", 1)[0] for name in raw if name.startswith("xbias_")} == \
        {stability.device_key(label) for label in bias}

    # the left-out bias XMref stays unread
    assert margins["XMref"] == pytest.approx(raw["xmref_vds"] - raw["xmref_vdss"], abs=1e-12)
    with pytest.raises(stability.BenchError, match="xbias.XMref"):
        stability.saturation_margins(stability.read_points(path), {"XMref": 0.0, "xbias.XMref": 0.0})


def test_slow_nano_sinks_hold_their_margin():
    print("checking that the slow rest point is saturated, with the nano-ampere sinks 20 mV or more over vdss")
    raw = raw_columns(SLOW_REST)
    labels = stability.saturated_labels(0)
    rows = stability.saturation_margins(stability.read_points(SLOW_REST), labels)
    under = sorted(label for label in labels
                   if raw[stability.device_key(label) + "_vds"] < raw[stability.device_key(label) + "_vdss"])
    assert stability.saturation_failures("rest", rows) == [] and under == []

    # the flat rest level lifts both sinks clear of vdss at ss and -20 C
    nano = stability.group_margin(rows, stability.nano_sinks(0))
    assert nano == pytest.approx(
        min(raw["xmfbs0_vds"] - raw["xmfbs0_vdss"], raw["xmfls_vds"] - raw["xmfls_vdss"]), abs=1e-12)
    assert stability.worst_margin(rows) <= nano
    assert 0.02 < nano < 0.1


@pytest.mark.parametrize("label, key, margin", [("XMfbs0", "xmfbs0", -0.0708), ("XMfls", "xmfls", -0.0564)])
def test_nano_sink_under_vdss_fails(label, key, margin):
    print(f"checking the fast rest point with {label} {margin * 1e3:g} mV under vdss")
    table = stability.read_points(FAST_REST)
    for values in table.values():
        values["vds"] = max(values["vds"], values["vdss"] + 0.01)
    table[key]["vds"] = table[key]["vdss"] + margin
    rows = stability.saturation_margins(table, stability.saturated_labels(0))
    assert stability.saturation_failures("rest", rows) == [
        f"{label} out of saturation at the rest point, Vds {margin * 1e3:+.1f} mV from vdss"]
    assert stability.group_margin(rows, stability.nano_sinks(0)) == pytest.approx(margin)
    assert stability.group_margin(rows, stability.OUTPUT_STACK) >= 0.01 - 1e-12


def test_device_out_of_saturation_fails():
    print("checking the fast rest point with the output cascode's Vds under its vdss")
    table = stability.read_points(FAST_REST)
    for values in table.values():
        values["vds"] = max(values["vds"], values["vdss"] + 0.01)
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


@pytest.mark.parametrize("group, first, second", [
    ("OUTPUT_STACK", "xmsb", "xmpb"), ("OUTPUT_STACK", "xmpb", "xmsb"),
    ("OUTPUT_STACK", "xmcb", "xmpcb"), ("NANO_SINKS", "xmfbs0", "xmfls"),
    ("NANO_SINKS", "xmfls", "xmfbs0"),
])
def test_group_margin_in_both_orders(group, first, second):
    print(f"checking the {group} margin with {first} at 5 mV and {second} at 2 mV")
    table = stability.read_points(FAST_REST)
    for values in table.values():
        values["vds"] = values["vdss"] + 0.2
    table[first]["vds"] = table[first]["vdss"] + 0.005
    table[second]["vds"] = table[second]["vdss"] + 0.002
    table["xmin"]["vds"] = table["xmin"]["vdss"] + 0.001
    rows = stability.saturation_margins(table, stability.saturated_labels(0))
    members = stability.OUTPUT_STACK if group == "OUTPUT_STACK" else stability.nano_sinks(0)
    assert stability.group_margin(rows, members) == pytest.approx(0.002)
    assert stability.worst_margin(rows) == pytest.approx(0.001)


def test_group_margin_needs_every_member():
    print("checking a group whose device has no margin")
    rows = stability.saturation_margins(stability.read_points(FAST_REST))
    with pytest.raises(stability.BenchError, match="XMpb"):
        stability.group_margin([row for row in rows if row[0] != "XMpb"], stability.OUTPUT_STACK)


def test_pmos_margin_uses_magnitudes():
    print("checking that a pMOS margin is Vds minus vdss as the model reports them")
    table = stability.read_points(FAST_REST)
    assert table["xmpb"]["vds"] > 0.0 and table["xmpb"]["vdss"] > 0.0
    assert table["xmsb"]["vds"] > 0.0 and table["xmsb"]["vdss"] > 0.0
    assert table["xbias_xmsp"]["vds"] > 0.0 and table["xbias_xmsp"]["vdss"] > 0.0


def test_feedback_currents_from_kept_points():
    print("checking the feedback replica's current at the slow rest and full-scale points")
    rest, full = raw_columns(SLOW_REST)["xmfbs0_ids"], raw_columns(SLOW_FULL)["xmfbs0_ids"]
    tables = {"rest": stability.read_points(SLOW_REST), "full": stability.read_points(SLOW_FULL)}
    assert stability.feedback_currents(tables) == pytest.approx((rest, full, full / rest), rel=1e-12)

    # the sink is saturated at rest, so full scale draws only a few per cent more
    assert 0.5e-9 < rest < 1e-9 and 1.0 < full / rest < 1.1


@pytest.mark.parametrize("rest, full, ratio", [(1.7e-9, 2.97e-9, 1.7470588), (2.97e-9, 1.7e-9, 0.5723906)])
def test_feedback_ratio_in_both_orders(rest, full, ratio):
    print(f"checking a replica of {rest * 1e9:g} nA at rest and {full * 1e9:g} nA at full scale")
    tables = {point: {"xmfbs0": {"ids": current}, "xmfbs1": {"ids": 9e-9}, "xmfls": {"ids": 5e-9}}
              for point, current in (("rest", rest), ("full", full))}
    assert stability.feedback_currents(tables) == pytest.approx((rest, full, ratio), rel=1e-6)


@pytest.mark.parametrize("rate, rest, full", [(0, 1e-9, 1.1e-9), (1, 3e-9, 3.3e-9), (3, 36e-9, 39.6e-9)])
def test_feedback_currents_add_the_active_sinks(rate, rest, full):
    print(f"checking the sinks summed at rate {rate}, sink k carrying k + 1 nA at rest")
    tables = {point: {f"xmfbs{copy}": {"ids": (copy + 1) * 1e-9 * scale} for copy in range(8)}
              for point, scale in (("rest", 1.0), ("full", 1.1))}
    assert stability.feedback_currents(tables, stability.feedback_sinks(rate)) == \
        pytest.approx((rest, full, 1.1), rel=1e-9)


@pytest.mark.parametrize("case", ["no full point", "no device", "no current", "zero current"])
def test_garbled_feedback_current_fails(case):
    print(f"checking the feedback replica's current with {case}")
    tables = {"rest": {"xmfbs0": {"ids": 2e-9}}, "full": {"xmfbs0": {"ids": 2.1e-9}}}
    if case == "no full point":
        del tables["full"]
    elif case == "no device":
        tables["full"] = {"xmfbr0": {"ids": 2.1e-9}}
    elif case == "no current":
        del tables["rest"]["xmfbs0"]["ids"]
    else:
        tables["rest"]["xmfbs0"]["ids"] = 0.0
    with pytest.raises(stability.BenchError):
        stability.feedback_currents(tables)


def test_switch_resistance_from_kept_point():
    print("checking the reset switch's on-resistance at the slow point with rst high")
    raw = raw_columns(SLOW_SWITCH)
    ohm = stability.switch_resistance(stability.read_points(SLOW_SWITCH))
    assert ohm == pytest.approx(1.0 / raw["xmrst_gds"], rel=1e-12)
    assert 40.0 < ohm < 100.0
    assert abs(raw["xmrst_vds"]) < 1e-3


@pytest.mark.parametrize("gds, ohm", [(0.015, 66.6667), (0.0015, 666.667)])
def test_switch_resistance_known_answer(gds, ohm):
    print(f"checking a switch with {gds:g} S")
    values = {"vds": 1e-6, "vdss": 0.2, "ids": 1e-12, "gm": 1e-9, "gds": gds}
    assert stability.switch_resistance({"xmrst": values}) == pytest.approx(ohm, rel=1e-5)


@pytest.mark.parametrize("change", ["open", "negative", "no gds", "no switch", "not closed"])
def test_garbled_switch_fails(change):
    print(f"checking a switch point with {change}")
    values = {"vds": 1e-6, "vdss": 0.2, "ids": 1e-12, "gm": 1e-9, "gds": 0.015}
    if change == "open":
        values["gds"] = 0.0
    elif change == "negative":
        values["gds"] = -0.015
    elif change == "no gds":
        del values["gds"]
    elif change == "not closed":
        values["vds"] = -0.02
    table = {} if change == "no switch" else {"xmrst": values}
    with pytest.raises(stability.BenchError):
        stability.switch_resistance(table)


def test_deck_holds_full_scale_and_reads_the_closed_switch():
    print("checking the control lines of the full-scale point and of the switch")
    devices = stability.saturated_devices(cell_text(), stability.saturated_labels(0))
    lines = stability.control_block(devices, "sg13_lv_nmos").splitlines()

    # the step is measured before the points, and the sweep of the step source
    # runs from the rest point to half an increment past the step
    step = lines.index("let full_step = step_settled - step_base")
    assert lines.index("tran 1n 6e-07 0 5n") < step < lines.index('set full_step = "$&full_step"')
    assert lines.index("let step_increment = full_step / 8") > step
    rest = lines.index("* rest point")
    assert lines[rest + 1:rest + 3] == ["op", "wrdata rest_low.txt v(out) v(in)"]
    sweep = lines.index("dc v.xchan.xcsa.vstep 0 $step_stop $step_increment")
    assert rest < lines.index("let step_stop = $full_step + $step_increment / 2") < sweep
    assert lines.index("let held_step = v(xchan.xcsa.in_step)[last] - v(in)[last]") > sweep
    new_plot = lines.index("setplot new")
    assert sweep < new_plot < lines.index("wrdata full_step.txt full_step held_step")
    assert new_plot < lines.index("wrdata devices_full.txt " + " ".join(
        f"{stability.device_key(label)}_{quantity}" for label in devices for quantity in stability.QUANTITIES))
    assert lines.index("alter @v.xchan.xcsa.vstep[dc] = 0") < min(
        number for number, line in enumerate(lines) if line.startswith("ac "))
    assert not [line for line in lines if line.endswith("= $full_step") and line.startswith("alter")]
    assert "let xmfls_vds = @n.xchan.xcsa.xmfls.nsg13_lv_nmos[vds]" in lines
    assert "let xmfbs0_ids = @n.xchan.xcsa.xmfbs0.nsg13_lv_nmos[ids]" in lines
    assert "wrdata hold_full.txt " + " ".join(f"@v.xchan.xcsa.vfull{copy}[i]" for copy in range(8)) in lines
    assert "v(xchan.xcsa.in_step)" in lines[[line.startswith("save ") for line in lines].index(True)].split()

    # the switch is read after rst goes high and before the reset loop's runs
    high = lines.index("alter @vrst[dc] = $&rst_high")
    switch = lines.index("wrdata switch_high.txt xmrst_vds xmrst_vdss xmrst_ids xmrst_gm xmrst_gds")
    assert high < switch < lines.index("* reset loop")


def test_missing_switch_point_fails(tmp_path):
    print("checking a missing switch file")
    with pytest.raises(stability.BenchError):
        stability.read_points(tmp_path / stability.SWITCH_FILE)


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
    ("stability deck done", "", "did not finish"),
])
def test_broken_log_fails(old, new, message):
    print(f"checking the crossing log with {old!r} changed")
    with pytest.raises(stability.BenchError, match=message):
        stability.check_log(crossing_log().replace(old, new, 1))


# homotopy notes as ngspice 45 prints them
DYNAMIC_DONE = "Note: Dynamic gmin stepping completed"
DYNAMIC_FAILED = "Warning: Dynamic gmin stepping failed"
TRUE_START = "Note: Starting true gmin stepping"
TRUE_DONE = "Note: True gmin stepping completed"
TRUE_FAILED = "Warning: True gmin stepping failed"
SOURCE_START = "Note: Starting source stepping"
SOURCE_DONE = "Note: Source stepping completed"
SOURCE_FAILED = "Warning: source stepping failed"
KEPT_CHAINS = 12


def with_fallback(lines, where="first"):
    """Return the crossing log with the first or last dynamic gmin completion replaced by lines."""
    text = crossing_log()
    assert text.count(DYNAMIC_DONE) == KEPT_CHAINS
    if where == "first":
        return text.replace(DYNAMIC_DONE, "\n".join(lines), 1)
    head, _, tail = text.rpartition(DYNAMIC_DONE)
    return head + "\n".join(lines) + tail


def test_kept_chains_are_solved_by_dynamic_gmin():
    print("checking the homotopy chains of the kept crossing log")
    assert stability.homotopy_chains(crossing_log()) == [(("dynamic gmin",), True)] * KEPT_CHAINS


@pytest.mark.parametrize("lines, methods", [
    ((DYNAMIC_FAILED, TRUE_START, TRUE_DONE), ("dynamic gmin", "true gmin")),
    ((DYNAMIC_FAILED, TRUE_START, TRUE_FAILED, SOURCE_START, SOURCE_DONE),
     ("dynamic gmin", "true gmin", "source stepping")),
])
def test_fallback_that_completes_passes(lines, methods):
    print(f"checking an operating point solved after {', then '.join(methods)}")
    text = with_fallback(lines)
    chains = stability.homotopy_chains(text)
    assert chains[0] == (methods, True)
    assert chains[1:] == [(("dynamic gmin",), True)] * (KEPT_CHAINS - 1)
    assert set(stability.check_log(text)) == {"xchan.xtest.xdac.m6", "xchan.xtest.xdac.n2"}


# ngspice's spelling, then the one HOMOTOPY names
@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("failed", [SOURCE_FAILED, "Warning: Source stepping failed"])
def test_failed_source_stepping_fails(failed, where):
    print(f"checking {failed!r} at the {where} operating point that needed a homotopy")
    text = with_fallback((DYNAMIC_FAILED, TRUE_START, TRUE_FAILED, SOURCE_START, failed), where)
    with pytest.raises(stability.BenchError, match="(?i)source stepping"):
        stability.check_log(text)


def test_unsolved_last_chain_is_reported():
    print("checking the chains when source stepping fails at the last operating point")
    text = with_fallback((DYNAMIC_FAILED, TRUE_START, TRUE_FAILED, SOURCE_START, SOURCE_FAILED), "last")
    chains = stability.homotopy_chains(text)
    assert chains[-1] == (("dynamic gmin", "true gmin", "source stepping"), False)
    assert chains[:-1] == [(("dynamic gmin",), True)] * (KEPT_CHAINS - 1)


@pytest.mark.parametrize("lines, methods", [
    ((DYNAMIC_FAILED,), "dynamic gmin"),
    ((DYNAMIC_FAILED, TRUE_START, TRUE_FAILED), "dynamic gmin, then true gmin"),
])
def test_chain_ending_on_a_failure_fails(lines, methods):
    print(f"checking a log whose last operating point stops after {methods} failed")
    text = with_fallback(lines, "last")
    assert stability.homotopy_chains(text)[-1][1] is False
    with pytest.raises(stability.BenchError, match=f"left unsolved after {methods}$"):
        stability.check_log(text)


def test_failed_dynamic_gmin_with_no_fallback_fails():
    print("checking a log whose first operating point is given up after dynamic gmin stepping failed")
    with pytest.raises(stability.BenchError):
        stability.check_log(with_fallback((DYNAMIC_FAILED,)))


@pytest.mark.parametrize("case", ["dynamic gmin", "true gmin", "source stepping"])
def test_completion_without_start_fails(case):
    print(f"checking a log where {case} completes without starting")
    if case == "dynamic gmin":
        text = crossing_log().replace("Note: Starting dynamic gmin stepping", "", 1)
    elif case == "true gmin":
        text = with_fallback((DYNAMIC_DONE, TRUE_DONE))
    else:
        text = with_fallback((DYNAMIC_FAILED, SOURCE_DONE))
    with pytest.raises(stability.BenchError, match=f"{case} ended without a start"):
        stability.homotopy_chains(text)
    with pytest.raises(stability.BenchError, match=f"{case} ended without a start"):
        stability.check_log(text)


def test_singular_matrix_without_homotopy_fails():
    print("checking a log with singular matrices and no homotopy after them")
    text = "\n".join(line for line in crossing_log().splitlines() if "stepping" not in line)
    assert "singular matrix" in text and stability.homotopy_chains(text) == []
    with pytest.raises(stability.BenchError, match="singular matrix with no gmin stepping"):
        stability.check_log(text)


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
    print("checking loops with no figure")
    figures = {name: (60.0, 20e6, 80.0) for name in ("main", "boost_n", "boost_p")}
    assert stability.gain_failures(figures) == [
        "boost_pa loop has no figure", "mirror loop has no figure", "reset loop has no figure"]


@pytest.mark.parametrize("loop, gain, fails", [
    ("mirror", 35.5, False), ("mirror", 29.8, True), ("boost_pa", 36.9, False), ("boost_pa", 2.2, True),
])
def test_new_loop_floors(loop, gain, fails):
    print(f"checking the {loop} loop at {gain} dB against its floor")
    figures = {name: (60.0, 20e6, floor + 10.0) for name, floor in stability.DC_GAIN_FLOORS_DB.items()}
    figures[loop] = (60.0, 20e6, gain)
    failures = stability.gain_failures(figures)
    assert [message.split()[0] for message in failures] == ([loop] if fails else [])


def six_loops(margins, crossings):
    names = [loop for loop, _, _ in stability.LOOPS]
    return {name: (margin, ugf, 40.0) for name, margin, ugf in zip(names, margins, crossings)}


@pytest.mark.parametrize("crossings, ratio", [
    ((16e6, 24e6, 26e6, 30e6, 70e6, 28e6), 1.5),
    ((16e6, 30e6, 26e6, 20e6, 70e6, 28e6), 1.25),
    ((20e6, 30e6, 18e6, 26e6, 10e6, 28e6), 0.9),
])
def test_boost_over_main(crossings, ratio):
    print(f"checking the lowest boost crossover over the main loop's, expecting {ratio}")
    boost_over_main, _ = stability.loop_summary(six_loops((80.0,) * 6, crossings))
    assert boost_over_main == pytest.approx(ratio)


@pytest.mark.parametrize("margins, worst", [
    ((81.0, 78.0, 79.0, 83.0, 52.0, 64.0), 52.0),
    ((50.0, 78.0, 79.0, 83.0, 52.0, 64.0), 50.0),
    ((81.0, 78.0, 79.0, 83.0, 62.0, 54.0), 54.0),
])
def test_worst_margin_of_every_loop(margins, worst):
    print(f"checking the lowest margin of six loops, expecting {worst} deg")
    _, worst_pm = stability.loop_summary(six_loops(margins, (20e6,) * 6))
    assert worst_pm == worst


def test_loop_summary_needs_every_loop():
    print("checking a summary with the mirror loop missing")
    figures = six_loops((80.0,) * 6, (20e6,) * 6)
    del figures["mirror"]
    with pytest.raises(stability.BenchError, match="mirror"):
        stability.loop_summary(figures)


def test_saturated_devices_need_every_instance():
    print("checking cells that lack a device of the list")
    text = cell_text()
    devices = stability.saturated_devices(text)
    assert set(devices) == set(stability.SATURATED)
    assert devices["XMin"] == "sg13_lv_pmos" and devices["xbias.XMns"] == "sg13_lv_nmos"
    with pytest.raises(stability.BenchError, match="XMbpla"):
        stability.saturated_devices(text.replace("XMbpla ", "XMbplx ", 1))
    with pytest.raises(stability.BenchError, match="lonket_csa has no MOS instance XMfls"):
        stability.saturated_devices(text.replace("XMfls ", "XMflx ", 1))
    with pytest.raises(stability.BenchError, match="lonket_bias has no MOS instance XMvp"):
        stability.saturated_devices(text.replace("XMvp ", "XMvx ", 1))
    with pytest.raises(stability.BenchError, match="no .subckt lonket_bias"):
        stability.saturated_devices((NETLISTS / "lonket_csa.spice").read_text())


def test_bias_devices_are_probed_under_the_bias():
    print("checking the vectors of an amplifier and a bias device of one name")
    assert stability.device_vector("XMref", "sg13_lv_pmos", "vds") == "@n.xchan.xcsa.xmref.nsg13_lv_pmos[vds]"
    assert stability.device_vector("xbias.XMref", "sg13_lv_nmos", "vds") == \
        "@n.xchan.xbias.xmref.nsg13_lv_nmos[vds]"
    assert stability.device_key("xbias.XMref") == "xbias_xmref"
    with pytest.raises(stability.BenchError):
        stability.split_label("xtest.XM1")


COPY_SWITCHES = {f"XMfb{kind}{copy}" for kind in ("", "w", "u", "a", "b", "p") for copy in range(8)}
DECODER = {"XMdnp1", "XMdnp2", "XMdnn1", "XMdnn2", "XMd1p", "XMd1n", "XMdbp", "XMdbn", "XMd2p", "XMd2n",
           "XMdap1", "XMdap2", "XMdan1", "XMdan2", "XMd4p", "XMd4n"}
IDLE_SINKS = {f"XMfbs{copy}" for copy in range(1, 8)}
SWITCHES_AND_RESISTORS = COPY_SWITCHES | DECODER | IDLE_SINKS | {
    "XMfl", "XMrst", "XMsrst", "XMwaf", "XMsw", "XMcl", "XMclp", "XMclpa"}
START_UP = {"xbias.XMvn", "xbias.XMokp", "xbias.XMokn", "xbias.XMdr", "xbias.XMds", "xbias.XMdc",
            "xbias.XMrdp", "xbias.XMrdn", "xbias.XMstp1", "xbias.XMstp2", "xbias.XMstn1", "xbias.XMstn2",
            "xbias.XMrbp", "xbias.XMrbn", "xbias.XMtpb", "xbias.XMtps", "xbias.XMtcb", "xbias.XMtnb",
            "xbias.XMtns"}
COMPARATOR = {"XMot", "XMoa", "XMob", "XMoh", "XMos", "XMopa", "XMopb", "XMogp", "XMogn", "XMoip", "XMoin"}
DIODES = {f"XMfbr{copy}" for copy in range(8)} | {
    "XMflr", "xbias.XMod", "xbias.XMref", "xbias.XMrefc", "xbias.XMtp", "xbias.XMvd",
    "xbias.XMnc", "xbias.XMct", "xbias.XMcd", "xbias.XMsn", "xbias.XMsc"}


def test_switches_and_pseudo_resistors_are_left_out():
    print("checking that switches, pseudo-resistors, the start-up logic, the clamps, the comparator and the diodes are not listed")
    left_out = SWITCHES_AND_RESISTORS | START_UP | DIODES | COMPARATOR
    assert not left_out & set(stability.saturated_labels(0))

    # every other MOS of both cells is listed
    cells = stability.cell_devices(cell_text())
    every = {label for cell, prefix in ((stability.AMPLIFIER, ""), ("lonket_bias", "xbias."))
             for instance, model in cells[cell].items() if model in stability.MODELS
             for label in [prefix + instance]}
    listed = {label.lower() for label in stability.saturated_labels(0)}
    assert {label.lower() for label in every} - listed == {label.lower() for label in left_out}


def test_left_out_diodes_are_diodes():
    print("checking that every diode left out has its drain on its gate, or on its sink's gate")
    cells = {}
    for line in cell_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            cell = tokens[1]
        elif tokens and tokens[0].startswith("XM"):
            cells[(cell, tokens[0])] = tokens[1:4]
    for label in sorted(DIODES - {"xbias.XMsn", "xbias.XMsc"}):
        block, device = stability.split_label(label)
        drain, gate, _ = cells[(stability.BLOCKS[block], device)]
        assert drain == gate, label

    # the sink replica and its cascode form one diode
    cascode, sink = cells[("lonket_bias", "XMsc")], cells[("lonket_bias", "XMsn")]
    assert cascode[2] == sink[0] and cascode[0] == sink[1]


@pytest.mark.parametrize("rate, copies", [(0, 1), (1, 2), (2, 4), (3, 8)])
def test_rate_switches_in_its_copies(rate, copies):
    print(f"checking the sinks and pull-ups of rate {rate}")
    assert stability.active_copies(rate) == copies
    assert stability.feedback_sinks(rate) == tuple(f"XMfbs{copy}" for copy in range(copies))
    assert stability.pull_ups(rate) == tuple(f"XMfbu{copy}" for copy in range(copies))

    # an idle copy's sink is left out of the saturation check
    labels = stability.saturated_labels(rate)
    assert {label for label in labels if label.startswith("XMfbs")} == set(stability.feedback_sinks(rate))
    assert stability.nano_sinks(rate)[-1] == "XMfls"


@pytest.mark.parametrize("text, rate", [("0", 0), ("3", 3), ("2.0", 2)])
def test_rate_from_its_parameter(text, rate):
    print(f"checking the rate parameter {text!r}")
    assert stability.read_rate(text) == rate


@pytest.mark.parametrize("text", ["4", "-1", "1.5", "", "three"])
def test_garbled_rate_fails(text):
    print(f"checking the rate parameter {text!r}")
    with pytest.raises(stability.BenchError):
        stability.read_rate(text)


def test_kept_step_and_hold_currents():
    print("checking the fast full-scale step and the idle copies' current into in")
    step = stability.read_step(CASES / "stability_fast_full_step.txt")
    assert 0.2 < step < 0.23
    rest = stability.read_holds(CASES / "stability_fast_hold_rest.txt")
    assert len(rest) == 8

    # each idle copy leaks tens of pA into in when hot, and copy 0 carries it all back with the input's own
    assert all(20e-12 < current < 150e-12 for current in rest[1:])
    assert rest[0] < -sum(rest[1:])
    assert stability.idle_current(rest, 0) == pytest.approx(sum(rest[1:]), rel=1e-12)


@pytest.mark.parametrize("rate, idle", [(0, 28e-12), (1, 27e-12), (2, 22e-12), (3, 0.0)])
def test_idle_current_known_answer(rate, idle):
    print(f"checking the idle current at rate {rate} with copy k carrying k pA")
    currents = [copy * 1e-12 for copy in range(8)]
    assert stability.idle_current(currents, rate) == pytest.approx(idle, abs=1e-18)


def test_garbled_hold_file_fails(tmp_path):
    print("checking hold files with a missing copy, a missing file and a value that is not finite")
    path = tmp_path / "hold_rest.txt"
    names = [f"@v.xchan.xcsa.vfull{copy}[i]" for copy in range(8)]
    path.write_text("v.xchan.xcsa.vprobe_main#branch " + " ".join(names[:7]) + "\n" + " ".join(["1e-12"] * 8) + "\n")
    with pytest.raises(stability.BenchError, match="vfull7"):
        stability.read_holds(path)
    with pytest.raises((stability.BenchError, ValueError, OSError)):
        stability.read_holds(tmp_path / "none.txt")
    with pytest.raises(stability.BenchError):
        stability.idle_current([1e-12] * 7, 0)


@pytest.mark.parametrize("value", ["0.02", "0.6", "nan"])
def test_step_outside_its_range_fails(tmp_path, value):
    print(f"checking a full-scale step of {value} V")
    path = tmp_path / "full_step.txt"
    path.write_text(f"full_step held_step\n{value} {value}\n")
    with pytest.raises((stability.BenchError, ValueError)):
        stability.read_step(path)


@pytest.mark.parametrize("text, match", [
    ("full_step held_step\n0.2 0.1776\n", "held out"),
    ("full_step held_step\n0.2 0.20002\n", "held out"),
    ("full_step\n0.2\n", "held_step"),
])
def test_sweep_short_of_the_step_fails(tmp_path, text, match):
    print(f"checking a step file {text!r}, where the sweep did not reach the step")
    path = tmp_path / "full_step.txt"
    path.write_text(text)
    with pytest.raises(stability.BenchError, match=match):
        stability.read_step(path)


def test_sweep_at_the_step_passes(tmp_path):
    print("checking a step file whose sweep ends at the step")
    path = tmp_path / "full_step.txt"
    path.write_text("full_step held_step\n0.2 0.2000004\n")
    assert stability.read_step(path) == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(7e-12, 2e-12), (2e-12, 7e-12)])
def test_pull_up_leakage_takes_the_worst_copy(first, second):
    print(f"checking pull-ups leaking {first * 1e12:g} and {second * 1e12:g} pA into 1 nA sinks")
    table = {"xmfbu0": {"ids": first}, "xmfbu1": {"ids": -second},
             "xmfbs0": {"ids": 1e-9}, "xmfbs1": {"ids": 1e-9}}
    assert stability.pull_up_leakage(table, 1) == pytest.approx(0.7, rel=1e-9)
    assert stability.pull_up_leakage(table, 0) == pytest.approx(first * 1e11, rel=1e-9)


@pytest.mark.parametrize("case", ["no pull-up", "no sink", "dead sink"])
def test_garbled_pull_up_leakage_fails(case):
    print(f"checking the pull-up leakage with {case}")
    table = {"xmfbu0": {"ids": 1e-12}, "xmfbs0": {"ids": 1e-9}}
    if case == "no pull-up":
        del table["xmfbu0"]
    elif case == "no sink":
        del table["xmfbs0"]["ids"]
    else:
        table["xmfbs0"]["ids"] = 0.0
    with pytest.raises(stability.BenchError):
        stability.pull_up_leakage(table, 0)


def test_kept_pull_up_leakage_is_small():
    print("checking the pull-up's leakage at the kept fast rest point")
    share = stability.pull_up_leakage(stability.read_points(FAST_REST), 0)
    assert 0.1 < share < 2.0


@pytest.mark.parametrize("rate", [0, 1, 2, 3])
def test_only_active_copies_move_to_full_scale(rate):
    print(f"checking the held copies at rate {rate}")
    lines = [line.split() for line in stability.break_loops(CELL, rate).splitlines()]
    held = [tokens[0] for tokens in lines if tokens and tokens[0].startswith("Vfull") and tokens[2] == "in_step"]
    idle = [tokens[0] for tokens in lines if tokens and tokens[0].startswith("Vfull") and tokens[2] == "in"]
    assert held == [f"Vfull{copy}" for copy in range(2 ** rate)]
    assert idle == [f"Vfull{copy}" for copy in range(2 ** rate, 8)]


def test_sample_sweep_keeps_the_dc_gain_and_finds_the_crossing():
    print("checking the two-pole loop swept at a mismatch sample's 2 points a decade")
    freq = sweep(stability.FIRST_HZ, stability.LAST_HZ, stability.SAMPLE_POINTS_PER_DECADE)
    assert freq.size == 25
    ugf, margin, low_db = stability.loop_figures(freq, expected_loop_gain(freq))
    exact = 20.0 * math.log10(DC_GAIN * LOAD_RESISTANCE / (OUTPUT_RESISTANCE + LOAD_RESISTANCE))
    assert low_db == pytest.approx(exact, abs=1e-6)
    assert ugf > 0.0 and 0.0 < margin < 180.0


@pytest.mark.parametrize("points_per_decade, written, passes", [
    (2, 2, True), (25, 25, True), (25, 2, False), (2, 25, False)])
def test_sweep_length_follows_the_run(tmp_path, points_per_decade, written, passes):
    print(f"checking a sweep of {written} points a decade read as {points_per_decade}")
    freq = sweep(stability.FIRST_HZ, stability.LAST_HZ, written)
    voltage, current = stability.probe_vectors("main")
    rows = "".join(f"{f:.10e} 0.0 1.0 0.0 1.0 0.0\n" for f in freq)
    (tmp_path / "main_voltage.txt").write_text(
        f"frequency frequency {voltage} {voltage} {current} {current}\n" + rows)
    if passes:
        read, _, _ = stability.read_run(tmp_path, "main", "voltage", "main", points_per_decade)
        assert read.size == freq.size
    else:
        with pytest.raises(stability.BenchError, match="sweep has"):
            stability.read_run(tmp_path, "main", "voltage", "main", points_per_decade)


NODES = """* Intermediate Transient Solution
* Circuit: lonket loop gains by tian's method
* Recorded at simulation time: 0
.ic v(vdd_source) = 1.2
.ic v(xchan.xcsa.fold_a) = 0.1853900
.ic v(in) = -2.5e-05
"""


def test_rest_nodes_become_nodesets(tmp_path):
    print("checking the rest point's node voltages turned into nodesets")
    path = tmp_path / "rest_nodes.ic"
    path.write_text(NODES)
    assert stability.nodesets(path) == [
        ".nodeset v(vdd_source)=1.2", ".nodeset v(xchan.xcsa.fold_a)=0.18539", ".nodeset v(in)=-2.5e-05"]


@pytest.mark.parametrize("change", ["none", "empty", "garbled", "nan", "rail"])
def test_garbled_rest_nodes_fail(tmp_path, change):
    print(f"checking a rest-point file that is {change}")
    path = tmp_path / "rest_nodes.ic"
    text = {"none": None, "empty": "* Intermediate Transient Solution\n",
            "garbled": NODES + ".ic v(out) 0.3\n", "nan": NODES + ".ic v(out) = nan\n",
            "rail": NODES + ".ic v(out) = 12\n"}[change]
    if text is not None:
        path.write_text(text)
    with pytest.raises(stability.BenchError):
        stability.nodesets(path)


def test_bench_starts_from_the_rest_nodes():
    print("checking that the bench's deck includes the nodesets and the first deck writes them")
    devices = stability.saturated_devices(cell_text(), stability.saturated_labels(0))
    deck = stability.bench_deck("h.spice", "c.spice", devices, "sg13_lv_nmos", nodeset="/run/rest_nodeset.spice")
    lines = deck.splitlines()
    assert lines.index(".include /run/rest_nodeset.spice") < lines.index(".control")
    assert ".include /run/rest_nodeset.spice" not in stability.bench_deck("h.spice", "c.spice", devices,
                                                                          "sg13_lv_nmos").splitlines()
    first = stability.rest_point_deck("h.spice", "c.spice").splitlines()
    control = first[first.index(".control"):]
    assert control == [".control", "set num_threads=1", "op", "wrnodev rest_nodes.ic",
                       "echo stability rest point done", ".endc", ".end"]
    # both decks hold the same circuit
    assert [line for line in lines[:lines.index(".control")] if line != ".include /run/rest_nodeset.spice"] == \
        first[:first.index(".control")]


UNSOLVED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
stability rest point done
"""
SOLVED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
stability rest point done
"""


@pytest.mark.parametrize("logs, shunt", [([SOLVED], 1e11), ([UNSOLVED, SOLVED], 1e12),
                                         ([UNSOLVED, UNSOLVED, SOLVED], 5e10), ([UNSOLVED] * 3, None)])
def test_rest_point_tries_the_next_shunt(tmp_path, monkeypatch, logs, shunt):
    print(f"checking a rest point whose runs give {len(logs)} logs")
    runs = []

    def fake_simulate(folder, deck, names):
        text = deck.read_text()
        runs.append(next(line for line in text.splitlines() if line.startswith(".option rshunt=")))
        (folder / names[0]).write_text(logs[len(runs) - 1])
        (folder / names[1]).write_text("")
        (folder / stability.REST_NODES_FILE).write_text(NODES)

    monkeypatch.setattr(stability, "simulate", fake_simulate)
    if shunt is None:
        with pytest.raises(stability.BenchError, match="no rest point at any shunt"):
            stability.solve_rest_point(tmp_path, "h.spice", "c.spice", "10p", 0.0, 0)
        assert len(runs) == 3
        return
    starts = stability.solve_rest_point(tmp_path, "h.spice", "c.spice", "10p", 0.0, 0)
    assert starts[0] == ".nodeset v(vdd_source)=1.2"
    assert runs[-1] == f".option rshunt={shunt:g}"
    assert len(runs) == len(logs)
