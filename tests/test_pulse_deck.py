"""Pulse bench measures on a linear stand-in channel"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pulse.sp"
INCLUDE = ".include ../netlist/lonket_channel.spice"

FEEDBACK = 8e-12
HOLD_OHMS = 100.0
FULL_CURRENT = 318e-6
FULL_CHARGE = 1.59e-12
IDLE_OHMS = 3000.0

# second-order output filter, natural frequency and damping
OMEGA = 4.1e7
DAMPING = 0.5


def stand_in(gain=1.0, tau_small=100e-6, tau_full=100e-6):
    """Return a lonket_channel of ideal parts: the input is held at 0.3 V through
    100 Ohm, the held current charges 8 pF, and a series RLC filters the step.
    The decay constant runs from tau_small at no excess to tau_full at 0.2 V."""
    capacitance = 100e-12
    inductance = 1.0 / (OMEGA ** 2 * capacitance)
    resistance = 2.0 * DAMPING * math.sqrt(inductance / capacitance)
    return f"""* linear stand-in channel
.subckt lonket_channel vdd vss iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6
Ridle vdd vss {IDLE_OHMS:g}
Rovl ovl vss 1meg
Vrest rest vss 0.3
Vsense rest sense 0
Rhold sense in {HOLD_OHMS:g}
Fcharge vss step Vsense {gain:g}
Cint step vss {FEEDBACK:g}
Bdecay step vss I = v(step) * {FEEDBACK:g} / ({tau_small:g} + ({tau_full:g} - {tau_small:g}) * min(max(v(step), 0), 0.2) / 0.2)
Sreset step vss rst vss closed
.model closed sw vt=0.6 vh=0.1 ron=1k roff=1e12
Ebuffer filter_in offset step vss 1
Voffset offset vss 0.3
Rfilter filter_in filter_mid {resistance:.6g}
Lfilter filter_mid out {inductance:.6g}
Cfilter out vss {capacitance - 1e-12:.6g}
.ends lonket_channel
"""


def run_deck(folder, channel, cdet="10p"):
    """Run the pulse bench on the stand-in and return its printed figures."""
    text = DECK.read_text()
    assert text.count(INCLUDE) == 1
    title, rest = text.replace(INCLUDE, channel).split("\n", 1)
    deck = folder / "pulse.sp"
    deck.write_text(f"{title}\n.param vdd=1.2 vref=0.8\n{rest}"
                    .replace(".param cdet=10p wafer=0", f".param cdet={cdet} wafer=0"))
    print(f"running the pulse bench on the stand-in, cdet={cdet}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures[name.strip()] = value.strip()
    return done, figures


def unit_step(time):
    """Return the filter's response to a unit step at zero."""
    time = np.clip(time, 0.0, None)
    damped = OMEGA * math.sqrt(1.0 - DAMPING ** 2)
    return 1.0 - np.exp(-DAMPING * OMEGA * time) * (
        np.cos(damped * time) + DAMPING / math.sqrt(1.0 - DAMPING ** 2) * np.sin(damped * time))


def second_order_rise():
    """Return the 10 to 90 % time and the overshoot of the filter's unit step."""
    first_peak = math.pi / (OMEGA * math.sqrt(1.0 - DAMPING ** 2))
    t10 = optimize.brentq(lambda time: unit_step(time) - 0.1, 0.0, first_peak)
    t90 = optimize.brentq(lambda time: unit_step(time) - 0.9, 0.0, first_peak)
    return t90 - t10, float(unit_step(first_peak)) - 1.0


def read_overshoot(read, tau=100e-6, delay=3.5e-9):
    """Return the overshoot in percent against the level at read, for a step
    that arrives delay after the pulse starts and decays with tau."""
    time = np.linspace(0.0, read, 200001)
    level = unit_step(time - delay) * np.exp(-time / tau)
    return (float(np.max(level)) / level[-1] - 1.0) * 100.0


def measured_decay(step, tau_small, tau_full):
    """Return the decay constant that the bench reads between 1 us and 21 us after a step."""
    def slope(_, excess):
        share = min(max(excess[0], 0.0), 0.2) / 0.2
        return [-excess[0] / (tau_small + (tau_full - tau_small) * share)]

    solution = integrate.solve_ivp(slope, (0.0, 21e-6), [step], t_eval=[1e-6, 21e-6], rtol=1e-10, atol=1e-12)
    early, late = solution.y[0]
    return 20.0 / math.log(early / late)


@pytest.fixture(scope="module")
def linear_run(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("linear"), stand_in())


def test_gain_and_input_dip(linear_run):
    done, figures = linear_run
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["gain_mv_per_pc"] == pytest.approx(1e-9 / FEEDBACK, rel=0.005)
    assert figures["small_gain_mv_per_pc"] == pytest.approx(1e-9 / FEEDBACK, rel=0.01)

    # 318 uA through 100 Ohm, reached within 4 ns of a 1 ns time constant
    assert figures["in_dip_mv"] == pytest.approx(FULL_CURRENT * HOLD_OHMS * 1e3, rel=0.02)
    assert figures["power_mw"] == pytest.approx(1.2 ** 2 / IDLE_OHMS * 1e3, rel=0.01)


def test_rise_and_overshoot_of_a_known_filter(linear_run):
    _, figures = linear_run
    rise, overshoot = second_order_rise()
    assert overshoot == pytest.approx(0.163, abs=0.001)
    assert figures["rise_ns"] == pytest.approx(rise * 1e9, rel=0.03)

    # Each pulse's level is read after its peak, so the 100 us decay over that
    # time adds to the overshoot, and the ringing has not quite died out. The
    # deck's 5 ns step reads this filter's 16.8 % overshoot up to 0.1 high.
    for name, read in (("overshoot_pct", 0.3e-6), ("small_overshoot_pct", 0.5e-6)):
        assert figures[name] == pytest.approx(read_overshoot(read), abs=0.2), name


def test_decay_of_a_linear_channel(linear_run):
    _, figures = linear_run
    for name in ("small_decay_us", "full_decay_us", "decay_us"):
        assert figures[name] == pytest.approx(100.0, rel=0.01)


def test_bare_pad_dips_the_input_by_its_hold(tmp_path):
    done, figures = run_deck(tmp_path, stand_in(), cdet="0.3p")
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["in_dip_mv"] == pytest.approx(FULL_CURRENT * HOLD_OHMS * 1e3, rel=0.005)
    assert figures["gain_mv_per_pc"] == pytest.approx(1e-9 / FEEDBACK, rel=0.005)


@pytest.mark.parametrize("tau_small, tau_full", [(80e-6, 200e-6), (200e-6, 80e-6)])
def test_decay_takes_the_shorter_constant(tmp_path, tau_small, tau_full):
    done, figures = run_deck(tmp_path, stand_in(tau_small=tau_small, tau_full=tau_full))
    assert done.returncode == 0, done.stdout[-2000:]
    shorter = min(figures["small_decay_us"], figures["full_decay_us"])
    longer = max(figures["small_decay_us"], figures["full_decay_us"])
    assert figures["decay_us"] == shorter
    assert longer > 1.8 * shorter

    # the small pulse sees the constant near zero excess, the full one near 0.2 V
    small = measured_decay(0.1e-12 / FEEDBACK, tau_small, tau_full)
    full = measured_decay(FULL_CHARGE / FEEDBACK, tau_small, tau_full)
    assert figures["small_decay_us"] == pytest.approx(small, rel=0.01)
    assert figures["full_decay_us"] == pytest.approx(full, rel=0.01)


def test_dead_output_gives_no_figures(tmp_path):
    done, figures = run_deck(tmp_path, stand_in(gain=0.0))
    assert "failed!" in done.stdout + done.stderr
    assert figures["gain_mv_per_pc"] == 0.0
    for name in ("rise_ns", "overshoot_pct", "small_overshoot_pct", "decay_us"):
        value = figures.get(name)
        assert not (isinstance(value, float) and math.isfinite(value) and value > 0.0), (name, value)
