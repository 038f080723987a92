"""Rate bench measures on a linear stand-in channel"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from test_pulse_deck import DAMPING, FEEDBACK, HOLD_OHMS, IDLE_OHMS, OMEGA, second_order_rise

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rate.sp"
INCLUDE = ".include ../netlist/lonket_channel.spice"
FULL_CHARGE = 1.59e-12
STEP = FULL_CHARGE / FEEDBACK
DEVICE = re.compile(r"@n\.xchannel\.xcsa\.xmfb(\d)\.nsg13_lv_pmos\[ids\]")


def stand_in(tau=400e-6, leak=0.0, idle=0.0):
    """Return a lonket_channel of ideal parts whose copy k discharges the 8 pF
    step node with a time constant tau while rate switches it in. A current
    leak discharges it at every rate, and an idle copy conducts idle of its
    active current. Each copy's current runs through its own 0 V source."""
    capacitance = 100e-12
    inductance = 1.0 / (OMEGA ** 2 * capacitance)
    resistance = 2.0 * DAMPING * math.sqrt(inductance / capacitance)
    bit0 = "(v(rate0) > 0.6 ? 1 : 0)"
    bit1 = "(v(rate1) > 0.6 ? 1 : 0)"
    copies = f"((1 + {bit0}) * (1 + 3 * {bit1}))"
    lines = []
    for copy in range(8):
        share = f"({copy} < {copies} ? 1 : {idle:g})"
        lines += [f"Bcopy{copy} step copy{copy} I = v(step) * {FEEDBACK:g} / {tau:g} * {share}",
                  f"Vfb{copy} copy{copy} vss 0"]
    body = "\n".join(lines)
    return f"""* linear stand-in channel
.subckt lonket_channel vdd vss iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6
Ridle vdd vss {IDLE_OHMS:g}
Rrate0 rate0 vss 1meg
Rrate1 rate1 vss 1meg
Vrest rest vss 0.3
Vsense rest sense 0
Rhold sense in {HOLD_OHMS:g}
Fcharge vss step Vsense 1
Cint step vss {FEEDBACK:g}
{body}
Ileak step vss {leak:g}
Ebuffer filter_in offset step vss 1
Voffset offset vss 0.3
Rfilter filter_in filter_mid {resistance:.6g}
Lfilter filter_mid out {inductance:.6g}
Cfilter out vss {capacitance - 1e-12:.6g}
.ends lonket_channel
"""


def run_deck(folder, channel):
    """Run the rate bench on the stand-in, each copy's current read at its source."""
    text = DECK.read_text()
    assert text.count(INCLUDE) == 1
    assert len(set(DEVICE.findall(text))) == 8
    text = DEVICE.sub(lambda match: f"i(v.xchannel.vfb{match.group(1)})", text.replace(INCLUDE, channel))
    title, rest = text.split("\n", 1)
    deck = folder / "rate.sp"
    deck.write_text(f"{title}\n.param vdd=1.2 vref=0.8\n{rest}")
    print("running the rate bench on the stand-in")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures[name.strip()] = value.strip()
    return done, figures


def read_decays(tau, copies):
    """Return the small and full decay constants that the bench reads from a
    channel that decays with tau, the small pulse's tail still under the full one."""
    window = 20e-6 / copies
    after = 1e-6 if copies <= 2 else 0.5e-6
    full_time = 3e-6 + 37e-6 / copies
    small = 0.1e-12 / FEEDBACK

    def level(time):
        value = small * math.exp(-(time - 3e-6) / tau)
        return value + (STEP * math.exp(-(time - full_time) / tau) if time > full_time else 0.0)

    base = level(full_time - 0.05e-6)
    early, late = level(full_time + after) - base, level(full_time + after + window) - base
    return tau, window / math.log(early / late)


@pytest.fixture(scope="module")
def leaky_run(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("leaky"), stand_in(leak=0.5e-9))


@pytest.mark.parametrize("setting", [0, 1, 2, 3])
def test_each_setting_of_a_linear_channel(leaky_run, setting):
    done, figures = leaky_run
    assert done.returncode == 0, done.stdout[-2000:]
    copies = 2 ** setting
    tau = 400e-6 / copies
    print(f"checking setting {setting}, a decay of {tau * 1e6:g} us")
    small, full = read_decays(tau, copies)
    assert full < 0.95 * small
    assert figures[f"small_decay_us_{setting}"] == pytest.approx(small * 1e6, rel=0.01)
    assert figures[f"full_decay_us_{setting}"] == pytest.approx(full * 1e6, rel=0.01)
    assert figures[f"decay_us_{setting}"] == figures[f"full_decay_us_{setting}"]

    # the step is read 0.3 us after the pulse, so the decay takes its share
    assert figures[f"gain_mv_per_pc_{setting}"] == pytest.approx(1e-9 / FEEDBACK * math.exp(-0.3e-6 / tau), rel=0.005)
    rise, _ = second_order_rise()
    assert figures[f"rise_ns_{setting}"] == pytest.approx(rise * 1e9, rel=0.03)

    # Out rests below 0.3 V by the leakage, and the anode current that lifts
    # it one step holds the whole step against the copies, leakage or not.
    average = STEP * FEEDBACK / tau
    assert figures[f"rest_v_{setting}"] == pytest.approx(0.3 - 0.5e-9 * tau / FEEDBACK, abs=1e-4)
    assert figures[f"average_na_{setting}"] == pytest.approx(average * 1e9, rel=0.01)
    assert figures[f"feedback_na_{setting}"] == pytest.approx((average - 0.5e-9) * 1e9, rel=0.01)
    assert figures[f"pileup_hz_{setting}"] == pytest.approx(average / FULL_CHARGE, rel=0.01)


def test_ratios_of_a_linear_channel(leaky_run):
    _, figures = leaky_run
    print("checking the feedback and average ratios between rate 3 and rate 0")
    low = STEP * FEEDBACK / 400e-6
    assert figures["full_step_mv"] == pytest.approx(STEP * 1e3 * math.exp(-0.3e-6 / 400e-6), rel=0.005)
    assert figures["feedback_ratio"] == pytest.approx((8 * low - 0.5e-9) / (low - 0.5e-9), rel=0.01)
    assert figures["average_ratio"] == pytest.approx(8.0, rel=0.01)


def test_conducting_idle_copies_take_the_ratio_down(tmp_path):
    done, figures = run_deck(tmp_path, stand_in(idle=0.1))
    assert done.returncode == 0, done.stdout[-2000:]
    print("checking seven idle copies that conduct a tenth of their active current")
    assert figures["feedback_ratio"] == pytest.approx(8 / 1.7, rel=0.01)
    assert figures["small_decay_us_0"] == pytest.approx(400 / 1.7, rel=0.01)


def test_output_that_never_reaches_its_range_fails(tmp_path):
    done, figures = run_deck(tmp_path, stand_in(tau=40e-6))
    print("checking a channel whose average current at rate 0 exceeds the sweep")
    assert "average_na_0" not in figures or not isinstance(figures["average_na_0"], float)
    assert "feedback_ratio" not in figures or not isinstance(figures["feedback_ratio"], float)
