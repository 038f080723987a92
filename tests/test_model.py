"""Model bench fits"""

import math

import numpy as np
import pytest

from lonket import measure, model

VREF = 0.8


def ladder_levels(weights, offset):
    return np.array([offset + VREF * sum(w for w, b in zip(weights, model.code_bits(code)) if b)
                     for code in range(model.CODES)])


# DAC weights
def test_weights_recovered():
    weights = np.array([1.01, 1.98, 4.02, 7.97, 16.03, 31.95, 64.05]) / 128
    fitted, offset, worst = model.fit_weights(ladder_levels(weights, 2e-4), VREF)
    assert np.allclose(fitted, weights, rtol=1e-9)
    assert offset == pytest.approx(2e-4, abs=1e-12)
    assert worst < 1e-12


def test_weights_reject_reversed_ladder():
    weights = -np.array([2.0 ** bit for bit in range(7)]) / 128
    with pytest.raises(ValueError, match="not positive"):
        model.fit_weights(ladder_levels(weights, 0.8), VREF)


def test_weights_reject_short_sweep():
    with pytest.raises(ValueError, match="expected 128"):
        model.fit_weights(np.linspace(0, 0.8, 64), VREF)


# injection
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


def test_injection_recovered():
    plates = [0.01, 0.2, 0.45, 0.79]
    time, plate, inject, held = held_waveform(plates, 2.0e-12, -1e-15)
    levels, charges = model.injected_charges(time, plate, inject, held)
    assert np.allclose(levels, plates)
    assert charges[-1] == pytest.approx(2.0e-12 * 0.79 - 1e-15, rel=1e-6)
    capacitance, switch, worst = model.fit_injection(levels, charges)
    assert capacitance == pytest.approx(2.0e-12, rel=1e-6)
    assert switch == pytest.approx(-1e-15, rel=1e-4)


def test_injection_rejects_falling_charge():
    with pytest.raises(ValueError, match="falls"):
        model.fit_injection([0.1, 0.4, 0.7], [0.7e-12, 0.4e-12, 0.1e-12])


def test_injection_needs_three_levels():
    with pytest.raises(ValueError, match="three"):
        model.fit_injection([0.1, 0.4], [0.2e-12, 0.8e-12])


# decay law
def test_decay_trace_limits():
    time = np.array([0.0, 10e-6])
    # small signal: exponential with Vd / D
    small = model.decay_trace(time, 0.0, 1e-4, 250.0, 0.025)
    assert small[1] / small[0] == pytest.approx(math.exp(-10e-6 * 250.0 / 0.025), rel=1e-3)
    # large signal: fixed slope D
    large = model.decay_trace(time, 0.0, 0.2, 250.0, 0.025)
    assert (large[0] - large[1]) / 10e-6 == pytest.approx(250.0, rel=1e-3)


def test_decay_fit_recovered():
    windows = []
    for start, first in ((0.0125, 16e-6), (0.2, 31e-6)):
        grid = np.linspace(first, first + 20e-6, 60)
        windows.append((grid, model.decay_trace(grid, first, start, 290.0, 0.024)))
    rate, voltage, worst = model.fit_decay(windows)
    assert rate == pytest.approx(290.0, rel=1e-3)
    assert voltage == pytest.approx(0.024, rel=1e-3)
    assert worst < 1e-3


def amplifier_waveform(gain, offset, rise, rate, voltage, rest=0.31):
    """Output of the model's law for the amplifier run, on a 1 ns grid."""
    step = 1e-9
    time = np.arange(0.0, model.AMPLIFIER_STOP, step)
    excess = np.zeros_like(time)
    lagged = np.zeros_like(time)
    tau = rise / math.log(9.0)
    value = lag = 0.0
    for index, instant in enumerate(time):
        if instant >= model.RELEASE_TIME and time[index - 1] < model.RELEASE_TIME:
            value += offset
        for moment, charge in ((model.SMALL_TIME, model.SMALL_CHARGE), (model.FULL_TIME, model.FULL_CHARGE)):
            if instant >= moment and time[index - 1] < moment:
                value += gain * charge
        if instant > model.RELEASE_TIME:
            value -= step * rate * (1.0 - math.exp(-value / voltage))
        lag += (value - lag) * step / tau
        excess[index], lagged[index] = value, lag
    return time, rest + lagged


def test_amplifier_figures_recovered():
    time, csa = amplifier_waveform(1.25e11, 2.8e-3, 40e-9, 290.0, 0.024)
    figures = model.amplifier_figures(time, csa)
    assert figures["v_rest"] == pytest.approx(0.31, abs=1e-9)
    assert figures["charge_gain"] == pytest.approx(1.25e11, rel=2e-3)
    assert figures["small_gain"] == pytest.approx(1.25e11, rel=5e-3)
    assert figures["reset_offset"] == pytest.approx(2.8e-3, rel=2e-2)
    assert figures["rise_time"] == pytest.approx(40e-9, rel=5e-2)
    assert figures["decay_rate"] == pytest.approx(290.0, rel=2e-2)
    assert figures["decay_voltage"] == pytest.approx(0.024, rel=2e-2)


def test_amplifier_figures_reject_falling_output():
    time, csa = amplifier_waveform(1.25e11, 0.0, 40e-9, 290.0, 0.024)
    with pytest.raises(ValueError):
        model.amplifier_figures(time, 0.62 - csa)


# bench decks
def test_bench_deck_takes_the_given_files():
    text = model.from_bench("noise.sp", ["/run/header.spice", "/run/netlist.spice"])
    assert ".include /run/header.spice\n.include /run/netlist.spice\n" in text
    assert "../netlist" not in text
    assert text.startswith("Lonket equivalent noise charge\n")


def test_bench_deck_rejects_missing_bench():
    with pytest.raises(model.BenchError, match="no such file"):
        model.from_bench("nokit.sp", [])


# peak error
def test_peak_error_picks_largest_in_both_orders():
    transistors = np.array([4.0e-3, 40e-3, 72e-3])
    for model_peaks, where in ((np.array([3.9e-3, 40.1e-3, 72e-3]), 0), (np.array([4.0e-3, 40e-3, 70e-3]), 2)):
        worst, errors = model.peak_error_pct(transistors, model_peaks)
        assert worst == pytest.approx(errors[where])
        assert np.argmax(errors) == where
    worst, _ = model.peak_error_pct(transistors, np.array([4.1e-3, 40e-3, 72e-3]))
    assert worst == pytest.approx(2.5)


def test_peak_error_rejects_unequal_lengths():
    with pytest.raises(ValueError, match="peaks"):
        model.peak_error_pct([1e-3, 2e-3], [1e-3])


def test_peak_error_rejects_negative_peak():
    with pytest.raises(ValueError, match="not positive"):
        model.peak_error_pct([1e-3, -2e-3], [1e-3, 2e-3])


# pile-up
def test_feedback_current_and_pileup_rate():
    # 2 nA on 8 pF falls 250 V/s, and carries away 1.26 k full-scale events a second
    current = model.feedback_current(250.0, 1.0 / 8e-12)
    assert current == pytest.approx(2e-9)
    assert model.pileup_rate(current) == pytest.approx(2e-9 / 1.59e-12)


def test_pileup_rejects_zero_gain():
    with pytest.raises(ValueError):
        model.feedback_current(250.0, 0.0)


# rate settings

def test_rate_lines_drive_the_bits_of_the_setting():
    print("checking the rate lines of each setting")
    for rate, levels in ((0, ("0", "0")), (1, ("{vdd}", "0")), (2, ("0", "{vdd}")), (3, ("{vdd}", "{vdd}"))):
        lines = model.rate_lines(rate)
        assert f"Vrate0 rate0_source 0 {levels[0]}\n" in lines
        assert f"Vrate1 rate1_source 0 {levels[1]}\n" in lines


def test_rate_lines_refuse_a_setting_outside_the_port():
    with pytest.raises(model.BenchError, match="no rate setting"):
        model.rate_lines(4)


def test_each_setting_takes_its_own_parameters():
    parameters = {"charge_gain": 1.25e11, "decay_rate": 260.0, "decay_voltage": 0.026,
                  "charge_gain3": 1.22e11, "decay_rate3": 2100.0, "decay_voltage3": 0.03}
    assert model.decay_of(parameters, 0) == (1.25e11, 260.0, 0.026)
    assert model.decay_of(parameters, 3) == (1.22e11, 2100.0, 0.03)


def test_shunt_goes_after_the_corner_options():
    print("checking that a retry's shunt follows the header's options")
    deck = "title\n.include header.spice\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    assert model.with_shunt(deck, None) == deck
    lines = model.with_shunt(deck, "1e12").splitlines()
    assert lines.index(".option rshunt=1e12") == lines.index(".control") - 1
    assert lines.index(".include header.spice") < lines.index(".option rshunt=1e12")
    with pytest.raises(model.BenchError):
        model.with_shunt("title\nR1 a 0 1k\n", "1e12")


@pytest.mark.parametrize("fallbacks, tries", [(0, 1), (1, 2), (2, 3), (3, None)])
def test_transient_fallback_runs_again(tmp_path, monkeypatch, fallbacks, tries):
    print(f"checking a deck whose first {fallbacks} runs fall to the transient fallback")
    decks = []

    class Done:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr):
        decks.append((tmp_path / command[-1]).read_text())
        stdout.write("Note: Transient op started\n" if len(decks) <= fallbacks else "done\n")
        return Done()

    monkeypatch.setattr(model.subprocess, "run", fake_run)
    deck = "title\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    if tries is None:
        with pytest.raises(model.BenchError, match="transient fallback"):
            model.simulate(tmp_path, "levels", deck)
        return
    assert model.simulate(tmp_path, "levels", deck) == "done\n"
    assert len(decks) == tries
    assert [".option rshunt=" in text for text in decks] == [False, True, True][:tries]
