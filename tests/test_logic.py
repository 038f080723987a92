# Logic bench checks

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lonket import logic, logic_check, logic_rules

CASES = Path(__file__).resolve().parent / "cases"
DECK = Path(__file__).resolve().parents[1] / "benches" / "logic.sp"

# the cases run codes 100 and 109, one strobe each, from edge 49
SETTINGS = {0: logic_check.Setting(100, 9, 2, 1)}
EDGE_DELAY_US = 0.0011


def edge_us(edge):
    return 0.25 + 0.5 * edge + EDGE_DELAY_US


@pytest.fixture(scope="module")
def model():
    return logic_check.read_model_card(DECK)


def check_case(name, model):
    print(f"checking {name}")
    time, columns = logic_check.read_table(CASES / f"{name}.txt")
    result = logic_rules.Checker(time, columns, model, settings=SETTINGS).check()
    for failure in result.failures:
        print(f"  {failure}")
    return result


def found(result, rule, instant_us):
    return any(failure.rule == rule and abs(failure.time * 1e6 - instant_us) < 0.01
               for failure in result.failures)


def test_clean_case_passes(model):
    result = check_case("logic_clean", model)
    assert result.failures == []
    assert [code for _, code, _, _, _ in result.peaks] == [100, 109]
    for instant, code, measured, predicted, error in result.peaks:
        ideal = model["charge_gain"] * model["c_inj"] * 0.8 * code / 128 / math.e
        print(f"  code {code}: {measured * 1e3:.4f} mV, ideal step {ideal * 1e3:.4f} mV, {error:+.3f} LSB")
        assert abs(measured / ideal - 1.0) < 0.005
        assert abs(error) < 0.05
    assert abs(result.peaks[0][0] * 1e6 - edge_us(71)) < 0.01
    assert abs(result.peaks[1][0] * 1e6 - edge_us(99)) < 0.01


@pytest.mark.parametrize("name, rules, rule, edge", [
    ("logic_one_edge", {"one edge", "inj before rst"}, "one edge", 99),
    ("logic_code_outside", {"code under rst"}, "code under rst", 73),
    ("logic_outside_test", {"inj under rst", "readout", "charge step"}, "charge step", 45),
    ("logic_short_closing", {"closing reset"}, "closing reset", 107),
    ("logic_wrong_code", {"strobe code", "shaper peak"}, "shaper peak", 99),
    ("logic_missed_strobe", {"strobe count"}, "strobe count", 49),
    ("logic_busy_stuck", {"busy"}, "busy", 109),
    ("logic_overload_ignored", {"overload reset", "closing reset", "overload recovery"}, "overload reset", 115),
    ("logic_overload_unflagged", {"overload flag"}, "overload flag", 115),
])
def test_broken_rule_found_at_its_time(model, name, rules, rule, edge):
    result = check_case(name, model)
    assert {failure.rule for failure in result.failures} == rules
    assert found(result, rule, edge_us(edge))


def test_overload_in_readout_passes(model):
    result = check_case("logic_overload", model)
    assert result.failures == []
    assert [code for _, code, _, _, _ in result.peaks] == [100, 109]
    assert len(result.overloads) == 1


def timeline_of(name):
    time, columns = logic_check.read_table(CASES / f"{name}.txt")
    waves = logic_check.Waveforms(time, columns)
    return waves, logic_check.build_timeline(waves, SETTINGS)


def test_overload_reset_on_the_third_edge(model):
    # ovl rises after edge 112 and the reset closes on edge 115 for four cycles
    waves, timeline = timeline_of("logic_overload")
    rise = float(waves.lines["overload"].times[0]) * 1e6
    assert edge_us(112) < rise < edge_us(113)
    overload, = timeline.overloads
    assert waves.edge_time(overload.edge) * 1e6 == pytest.approx(edge_us(115) - EDGE_DELAY_US, abs=0.01)
    assert waves.edge_time(overload.readout_edge) * 1e6 == pytest.approx(edge_us(119) - EDGE_DELAY_US, abs=0.01)
    closing = [waves.edge_time(edge) * 1e6 for edge, mode in enumerate(timeline.expected.mode) if mode == "close"]
    assert closing == pytest.approx([edge_us(edge) - EDGE_DELAY_US for edge in (105, 106, 107, 108, 115, 116, 117, 118)],
                                    abs=0.01)


def test_overload_flag_expected_until_test_rises(model):
    waves, timeline = timeline_of("logic_overload")
    flagged = [waves.edge_time(edge) * 1e6 for edge, flag in enumerate(timeline.expected.flag) if flag]
    assert flagged[0] == pytest.approx(edge_us(115) - EDGE_DELAY_US, abs=0.01)
    assert len(flagged) == waves.edges.size - timeline.expected.flag.index(True)
    busy = [waves.edge_time(edge) * 1e6 for edge, level in enumerate(timeline.expected.busy) if level]
    assert busy[0] == pytest.approx(edge_us(49) - EDGE_DELAY_US, abs=0.01)
    assert busy[-1] == pytest.approx(edge_us(108) - EDGE_DELAY_US, abs=0.01)


def test_overload_near_an_edge_cannot_be_predicted(model):
    time, columns = logic_check.read_table(CASES / "logic_overload.txt")
    waves = logic_check.Waveforms(time, columns)
    rise, fall = waves.lines["overload"].times[:2]
    edge = waves.edges[waves.edge_after(rise)]
    moved = np.where((time > edge - 1e-9) & (time < fall), np.max(columns["supply"]), 0.0)
    shifted = dict(columns, overload=moved)
    with pytest.raises(ValueError, match="cannot be predicted"):
        logic_rules.Checker(time, shifted, model, settings=SETTINGS)


def test_wrong_code_is_one_lsb_low(model):
    result = check_case("logic_wrong_code", model)
    error = result.peaks[1][4]
    assert -1.2 < error < -0.8


def test_truncated_run_fails(model):
    time, columns = logic_check.read_table(CASES / "logic_clean.txt")
    keep = time < edge_us(106) * 1e-6
    result = logic_rules.Checker(time[keep], {name: value[keep] for name, value in columns.items()},
                                 model, settings=SETTINGS).check()
    assert [failure.rule for failure in result.failures] == ["closing reset"]


def test_other_setting_fails(model):
    time, columns = logic_check.read_table(CASES / "logic_clean.txt")
    settings = {0: logic_check.Setting(100, 10, 2, 1)}
    result = logic_rules.Checker(time, columns, model, settings=settings).check()
    assert {failure.rule for failure in result.failures} == {"strobe code", "shaper peak"}


@pytest.mark.parametrize("name, message", [
    ("logic_missing_column", "no column inject"),
    ("logic_garbled", "is not a number"),
    ("logic_absent", "no such file"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(ValueError, match=message):
        logic_check.read_table(CASES / f"{name}.txt")


def test_model_card(model, tmp_path):
    assert model["charge_gain"] == 1.246e11
    assert model["c_inj"] == 2e-12
    assert model["weight6"] == 0.5
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.model chan lonket_channel charge_gain=1e11\n+ c_inj=2p\n.end\n")
    with pytest.raises(ValueError, match="not a number|does not set"):
        logic_check.read_model_card(deck)
    deck.write_text("title\n.end\n")
    with pytest.raises(ValueError, match="no .model"):
        logic_check.read_model_card(deck)


def test_prediction_of_a_half_scale_step(model):
    # A 0.4 V step raises the output by 99.7 mV and peaks at 36.6 mV after the shaper
    quiet = dict(model, reset_offset=0.0)
    step = 20e-6
    reset = logic_check.Line("reset", True, np.array([step - 1e-6]), np.array([False]))
    inject = logic_check.Line("inject", True, np.array([step - 9e-6, step]), np.array([False, True]))
    grid, shaped = logic_check.predict_shaper(quiet, 0.8, 64, step, reset, inject)
    peak, peak_time = logic_check.measure.shaper_peak(grid, shaped, step, step + 2.5e-6,
                                                      step - 0.25e-6, step - 0.02e-6)
    print(f"peak {peak * 1e3:.4f} mV at {(peak_time - step) * 1e9:.0f} ns")
    assert abs(peak - 36.6e-3) < 0.05e-3
    assert 0.95e-6 < peak_time - step < 1.1e-6


def test_setting_codes_wrap():
    assert logic_check.Setting(120, 5, 3, 2).codes() == [120, 120, 125, 125, 2, 2]
    assert len(logic_check.SETTINGS[0].codes()) == 18


def test_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    times, rising = logic_check.crossings(time, np.array([0.0, 1.2, 1.2, 0.0]), 0.6)
    assert np.allclose(times, [0.5, 2.5])
    assert list(rising) == [True, False]


def test_scenario_sources():
    tester = logic.scenario()
    text = tester.sources()
    print(text)
    assert text.count("PWL(") == 4
    assert 500e-6 < tester.stop_time() < 650e-6
    assert text.count(f" {logic.PULSE_MA:g} ") == 2 * 3
    assert text.count(f" {logic.BURST_MA:g} ") == 2 * 5
    with pytest.raises(logic.BenchError):
        tester.drive("test", tester.levels["test"])


def test_log_check():
    logic.check_log("Circuit: x\nlogic deck done\n")
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.check_log("Circuit: x\n")
    with pytest.raises(logic.BenchError, match="reported"):
        logic.check_log("Error: unknown subckt\nlogic deck done\n")
    with pytest.raises(logic.BenchError, match="reported"):
        logic.check_log("Warning: Model issue\nUnknown model type psp103va - ignored\nlogic deck done\n")


@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"


def test_reset_test_clean(icarus, tmp_path):
    unknown, failures = logic.reset_test(tmp_path)
    assert (unknown, failures) == (0, 0)


def test_reset_test_finds_an_unreset_code(icarus, tmp_path, monkeypatch):
    text = logic.RTL.read_text()
    reset_line = "            code <= '0;\n"
    assert reset_line in text
    broken = tmp_path / "lonket_sequencer.sv"
    broken.write_text(text.replace(reset_line, "            code <= code;\n", 1))
    monkeypatch.setattr(logic, "RTL", broken)
    unknown, failures = logic.reset_test(tmp_path)
    print(f"{unknown} unknown outputs, {failures} failed checks")
    assert unknown > 1000
    assert failures > 0
