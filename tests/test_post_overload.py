"""Overload post script tests"""

import numpy as np
import pytest

from lonket import post_overload

import postrun
from test_post_sequence import write_wrdata

VDD = 1.2
TAU = 1e-6
STEP = 10e-9
EDGE = 5e-9
STOP = 114e-6

# the sequencer's answer: ovl up 0.2 us after the overload, rst on the third edge
OVL_RISE = 60.2e-6
RESET_RISE = 61.25e-6
OVL_FALL = 61.4e-6
RESET_FALL = 63.25e-6


def pulse(time, start, peak):
    """CR-RC response that peaks at peak one tau after start."""
    elapsed = np.clip(time - start, 0.0, None) / TAU
    return peak * elapsed * np.exp(1.0 - elapsed)


def logic(time, levels):
    """Logic line from (time, level) pairs with 5 ns edges."""
    points_t, points_v = [0.0], [0.0]
    for instant, level in levels:
        points_t += [instant, instant + EDGE]
        points_v += [points_v[-1], level * VDD]
    return np.interp(time, points_t, points_v)


def bench_waveforms(normal=72e-3, after=72e-3, ovl=None, reset=None, flag=None):
    time = np.arange(0.0, STOP, STEP)
    shaper = pulse(time, post_overload.NORMAL_TIME, normal) + pulse(time, post_overload.AFTER_TIME, after)
    csa = np.full(time.size, 0.31)
    csa[(time > 45e-6) & (time < 60e-6)] = 0.51
    csa[(time > 60e-6) & (time < RESET_RISE + 0.2e-6)] = 1.2
    csa[(time > 110e-6)] = 0.51
    ovl = [(OVL_RISE, 1), (OVL_FALL, 0)] if ovl is None else ovl
    reset = [(1e-6, 1), (40e-6, 0), (RESET_RISE, 1), (RESET_FALL, 0)] if reset is None else reset
    flag = [(RESET_RISE, 1)] if flag is None else flag
    waves = {
        "shaper": shaper,
        "csa": csa,
        "input": np.where((time > 60e-6) & (time < RESET_RISE), -0.1, 0.31),
        "overload": logic(time, ovl),
        "reset": logic(time, reset),
        "inject": np.full(time.size, VDD),
        "flag": logic(time, flag),
        "supply": np.full(time.size, VDD),
    }
    return time, waves


def figures_of(**changes):
    time, waves = bench_waveforms(**changes)
    return {name: value for name, value, _ in post_overload.figures(time, waves)}


def test_known_recovery_both_ways():
    for after, error in ((72.72e-3, 1.0), (71.28e-3, -1.0), (72e-3, 0.0)):
        figures = figures_of(after=after)
        print(f"after {after * 1e3:.2f} mV: recovery {figures['recovery_pct']:+.4f} %")
        assert figures["normal_peak_mv"] == pytest.approx(72.0, rel=1e-4)
        assert figures["recovery_pct"] == pytest.approx(error, abs=0.01)
        assert figures["recovery_error_pct"] == pytest.approx(abs(error), abs=0.01)


def test_answer_timing():
    figures = figures_of()
    assert figures["reset_delay_us"] == pytest.approx((RESET_RISE - OVL_RISE) * 1e6, abs=0.01)
    assert figures["reset_us"] == pytest.approx((RESET_FALL - RESET_RISE) * 1e6, abs=0.01)
    assert figures["overload_resets"] == 1
    assert figures["full_scale_fires"] == 0
    assert figures["flag_set"] == 1
    assert figures["full_scale_out_v"] == pytest.approx(0.51)
    assert figures["overload_out_v"] == pytest.approx(1.2)


def test_full_scale_fires_are_counted():
    ovl = [(46e-6, 1), (46.5e-6, 0), (OVL_RISE, 1), (OVL_FALL, 0)]
    reset = [(1e-6, 1), (40e-6, 0), (47e-6, 1), (49e-6, 0), (RESET_RISE, 1), (RESET_FALL, 0)]
    assert figures_of(ovl=ovl, reset=reset, flag=[(47e-6, 1)])["full_scale_fires"] == 3
    assert figures_of(ovl=ovl)["full_scale_fires"] == 1


def test_overload_without_answer_fails():
    with pytest.raises(ValueError, match="closed no reset"):
        figures_of(reset=[(1e-6, 1), (40e-6, 0)])
    with pytest.raises(ValueError, match="raised no ovl"):
        figures_of(ovl=[])


def test_lost_event_fails():
    with pytest.raises(ValueError, match="peaks at|no shaper peak"):
        figures_of(after=-1e-3)


def test_post_script_prints_figures(tmp_path):
    write_wrdata(tmp_path / "overload.txt", *bench_waveforms(after=72.36e-3))
    result, figures = postrun.run_post("lonket.post_overload", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["recovery_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert len(figures) == 13


@pytest.mark.parametrize("damage, message", [("column", "no column flag"), ("unit", "not a number"),
                                             ("short", "before the last peak"), ("absent", "no such file")])
def test_bad_input_fails(tmp_path, damage, message):
    time, waves = bench_waveforms()
    path = tmp_path / "overload.txt"
    if damage == "column":
        write_wrdata(path, time, {name: value for name, value in waves.items() if name != "flag"})
    elif damage == "short":
        keep = time < 100e-6
        write_wrdata(path, time[keep], {name: value[keep] for name, value in waves.items()})
    elif damage == "unit":
        write_wrdata(path, time, waves)
        lines = path.read_text().splitlines()
        tokens = lines[5].split()
        tokens[2] = "0.3V"
        lines[5] = " ".join(tokens)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=message):
        post_overload.read_waveforms(path)
    result, figures = postrun.run_post("lonket.post_overload", tmp_path)
    assert result.returncode != 0
    assert not figures
