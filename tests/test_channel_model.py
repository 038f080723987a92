"""Compiled channel model against its own equations"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lonket import measure, model

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/lonket_channel.osdi"

CARD = ".model chan lonket_channel charge_gain=1.25e11 c_inj=2e-12 enc=900 reset_offset=2e-3 " \
       "decay_rate=290 decay_voltage=0.024 rise_time=40n"


def simulate(folder, body, control):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; make model builds it")
    deck = folder / "model.sp"
    deck.write_text(f"Lonket model test\n{CARD}\nVdd vdd 0 1.2\nVref vref 0 0.8\nVz z 0 0\n"
                    f"{body}\n.control\npre_osdi {OSDI}\nset num_threads=1\nset wr_vecnames\n"
                    f"set wr_singlescale\nset numdgt=12\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return folder


def test_charge_step_and_reset_offset(tmp_path):
    body = """Vb6 b6 0 1.2
Vinj inj 0 pwl(0 1.2 1u 1.2 1.0002u 0 20u 0 20.0002u 1.2)
Vrst rst 0 pwl(0 1.2 15u 1.2 15.0002u 0)
Cdet in 0 10p
N1 vdd 0 vref z z z z z z b6 inj rst 0 0 in out vdac ovl chan"""
    simulate(tmp_path, body, "tran 2n 21u\nwrdata out.txt v(out) v(vdac)")
    vectors = measure.read_wrdata(tmp_path / "out.txt")
    time = np.real(next(iter(vectors.values())))
    out = np.real(vectors["v(out)"])
    assert np.real(vectors["v(vdac)"])[-1] == pytest.approx(0.4, rel=1e-9)

    # offset appears as rst opens, the step as inj rises
    rest = np.interp(14.9e-6, time, out)
    assert rest == pytest.approx(0.3, abs=1e-6)
    assert np.interp(15.5e-6, time, out) - rest == pytest.approx(2e-3, rel=0.02)
    step = np.interp(20.3e-6, time, out) - np.interp(19.9e-6, time, out)
    assert step == pytest.approx(1.25e11 * 2e-12 * 0.4, rel=0.005)


def test_noise_gives_its_enc(tmp_path):
    body = """Vinj inj 0 1.2
Vrst rst 0 0
Cdet in 0 10p
Inoise 0 in dc 0 ac 1
N1 vdd 0 vref z z z z z z z inj rst 0 0 in out vdac ovl chan"""
    simulate(tmp_path, body, "noise v(out) Inoise dec 20 10 1g\nsetplot noise1\n"
                             "wrdata noise.txt onoise_spectrum inoise_spectrum")
    vectors = measure.read_wrdata(tmp_path / "noise.txt")
    freq = np.real(next(iter(vectors.values())))
    total = np.abs(vectors["onoise_spectrum"])
    gain = measure.charge_gain_from_transfer(freq, total / np.abs(vectors["inoise_spectrum"]), 1e-6)
    assert gain == pytest.approx(1.25e11, rel=0.01)
    enc = measure.enc_electrons(freq, total, gain, 1e-6)
    assert enc == pytest.approx(900.0, rel=0.01)


def test_small_signal_decay(tmp_path):
    body = """Vinj inj 0 1.2
Vrst rst 0 0
Cdet in 0 10p
Ipulse in 0 pulse(0 2u 1u 1n 1n 4n 1)
N1 vdd 0 vref z z z z z z z inj rst 0 0 in out vdac ovl chan"""
    simulate(tmp_path, body, "tran 10n 31u\nwrdata out.txt v(out)")
    vectors = measure.read_wrdata(tmp_path / "out.txt")
    time = np.real(next(iter(vectors.values())))
    excess = np.real(vectors["v(out)"]) - 0.3
    early, late = np.interp(1.1e-6, time, excess), np.interp(30e-6, time, excess)
    assert early == pytest.approx(1.25e11 * 10e-15, rel=0.01)
    expected = model.decay_trace(np.array([30e-6]), 1.1e-6, early, 290.0, 0.024)[0]
    assert late == pytest.approx(expected, rel=0.01)
    # near exponential at a twentieth of Vd, with Vd / D of 83 us
    assert 28.9e-6 / math.log(early / late) == pytest.approx(0.024 / 290, rel=0.05)


def test_overload_holds_the_top_and_reset_dumps_it(tmp_path):
    # 1.59 pC at 1 us, then 15.9 pC at 11 us, rst closed from 31 us to 33 us
    body = """Vinj inj 0 1.2
Vrst rst 0 pwl(0 0 31u 0 31.0002u 1.2 33u 1.2 33.0002u 0)
Cdet in 0 10p
Ipulse in 0 pwl(0 0 1u 0 1.001u 318u 1.005u 318u 1.006u 0 11u 0 11.001u 3.18m 11.005u 3.18m 11.006u 0)
N1 vdd 0 vref z z z z z z z inj rst 0 0 in out vdac ovl chan"""
    simulate(tmp_path, body, "tran 5n 36u 0 5n\nwrdata out.txt v(out) v(ovl)")
    vectors = measure.read_wrdata(tmp_path / "out.txt")
    time = np.real(next(iter(vectors.values())))
    out, ovl = np.real(vectors["v(out)"]), np.real(vectors["v(ovl)"])
    full = (time > 1e-6) & (time < 10e-6)
    print(f"full scale: out up to {np.max(out[full]):.4f} V, ovl up to {np.max(ovl[full]):.2e} V")
    assert np.max(out[full]) == pytest.approx(0.3 + 1.25e11 * 1.59e-12, abs=2e-3)
    assert np.max(ovl[full]) < 1e-3

    # the output stays 50 mV under the supply while the charge decays at 290 V/s
    for instant in (12e-6, 20e-6, 30e-6):
        print(f"{instant * 1e6:.0f} us: out {np.interp(instant, time, out):.4f} V, "
              f"ovl {np.interp(instant, time, ovl):.4f} V")
        assert np.interp(instant, time, out) == pytest.approx(1.15, abs=2e-3)
        assert np.interp(instant, time, ovl) == pytest.approx(1.2, abs=1e-3)

    # the reset takes it back to rest, less the reset offset as rst opens
    late = np.interp(35e-6, time, out)
    print(f"after the reset: out {late:.4f} V, ovl {np.interp(35e-6, time, ovl):.2e} V")
    assert late == pytest.approx(0.3 + 2e-3, abs=0.5e-3)
    assert np.interp(35e-6, time, ovl) < 1e-3
    assert np.interp(31.5e-6, time, ovl) < 1e-3


@pytest.mark.parametrize("rate0, rate1, gain, rate, knee", [
    (0.0, 0.0, 1.25e11, 290.0, 0.024), (1.2, 0.0, 1.2e11, 610.0, 0.025), (0.0, 1.2, 1.15e11, 1250.0, 0.027),
    (1.2, 1.2, 1.1e11, 2400.0, 0.031)])
def test_rate_setting_picks_its_gain_and_decay(tmp_path, rate0, rate1, gain, rate, knee):
    print(f"checking rate0 {rate0} V, rate1 {rate1} V: {gain * 1e-9:g} mV/pC, {rate:g} V/s over {knee * 1e3:g} mV")
    body = f""".model rated lonket_channel charge_gain=1.25e11 decay_rate=290 decay_voltage=0.024
+ charge_gain1=1.2e11 charge_gain2=1.15e11 charge_gain3=1.1e11
+ decay_rate1=610 decay_voltage1=0.025 decay_rate2=1250 decay_voltage2=0.027 decay_rate3=2400 decay_voltage3=0.031
Vinj inj 0 1.2
Vrst rst 0 0
Vrate0 rate0 0 {rate0}
Vrate1 rate1 0 {rate1}
Cdet in 0 10p
Ipulse in 0 pulse(0 318u 1u 1n 1n 4n 1)
N1 vdd 0 vref z z z z z z z inj rst rate0 rate1 in out vdac ovl rated"""
    simulate(tmp_path, body, "tran 10n 21u\nwrdata out.txt v(out)")
    vectors = measure.read_wrdata(tmp_path / "out.txt")
    time = np.real(next(iter(vectors.values())))
    excess = np.real(vectors["v(out)"]) - 0.3
    early, late = np.interp(1.5e-6, time, excess), np.interp(20e-6, time, excess)
    expected = model.decay_trace(np.array([20e-6]), 1.5e-6, early, rate, knee)[0]
    print(f"full-scale step {early:.4f} V, {late:.4f} V after 18.5 us, expected {expected:.4f} V")
    assert early == pytest.approx(gain * 1.59e-12, rel=8e-3)
    assert late == pytest.approx(expected, rel=2e-3)
