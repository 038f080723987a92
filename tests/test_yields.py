"""Yield run's ladder and tally"""

import numpy as np
import pytest

from lonket import yields

IDEAL = """* ladder
XR0a s0 m0 vss rppd w=2u l=150u
XR0b m0 n0 vss rppd w=2u l=150u
XR1a s1 m1 vss rppd w=2u l=150u
XR1b m1 n1 vss rppd w=2u l=150u
XR2a s2 m2 vss rppd w=2u l=150u
XR2b m2 n2 vss rppd w=2u l=150u
XR3a s3 m3 vss rppd w=2u l=150u
XR3b m3 n3 vss rppd w=2u l=150u
XR4a s4 m4 vss rppd w=2u l=150u
XR4b m4 n4 vss rppd w=2u l=150u
XR5a s5 m5 vss rppd w=2u l=150u
XR5b m5 n5 vss rppd w=2u l=150u
XR6a s6 m6 vss rppd w=2u l=150u
XR6b m6 vdac vss rppd w=2u l=150u
XRta st mt vss rppd w=2u l=150u
XRtb mt n0 vss rppd w=2u l=150u
XRs0 n0 n1 vss rppd w=2u l=150u
XRs1 n1 n2 vss rppd w=2u l=150u
XRs2 n2 n3 vss rppd w=2u l=150u
XRs3 n3 n4 vss rppd w=2u l=150u
XRs4 n4 n5 vss rppd w=2u l=150u
XRs5 n5 vdac vss rppd w=2u l=150u
"""


def test_ladder_reads_the_product_netlist():
    resistors, geometry = yields.ladder(yields.DAC_NETLIST.read_text())
    assert len(resistors) == 22
    assert geometry == ("2u", "150u")


def test_ladder_rejects_two_geometries():
    with pytest.raises(yields.YieldError, match="2 unit geometries"):
        yields.ladder(IDEAL.replace("XRs5 n5 vdac vss rppd w=2u l=150u", "XRs5 n5 vdac vss rppd w=2u l=75u"))


def test_ladder_rejects_no_units():
    with pytest.raises(yields.YieldError, match="no rppd"):
        yields.ladder("* nothing\n")


def test_equal_units_give_binary_weights(monkeypatch):
    resistors, _ = yields.ladder(IDEAL)
    monkeypatch.setattr(yields, "SWITCH_OHMS", 1e-6)
    weights = yields.bit_weights(resistors, np.full(len(resistors), 20e3))
    assert np.allclose(weights, 2.0 ** np.arange(7) / 128, rtol=1e-9)


def test_switches_bend_the_weights_slightly():
    resistors, _ = yields.ladder(IDEAL)
    weights = yields.bit_weights(resistors, np.full(len(resistors), 20e3))
    assert np.allclose(weights[1:] / weights[:-1], 2.0, rtol=2e-3)
    # each leg sees its switch against 2R, so the MSB is just under a half
    assert weights[6] == pytest.approx(0.5 * 40e3 / (40e3 + yields.SWITCH_OHMS), rel=1e-3)


def test_heavy_msb_leg_lowers_its_weight():
    resistors, _ = yields.ladder(IDEAL)
    ohms = np.full(len(resistors), 20e3)
    ohms[[name for name, _, _ in resistors].index("R6a")] *= 1.01
    weights = yields.bit_weights(resistors, ohms)
    assert weights[6] < 0.5 * 0.999
    dnl, _ = yields.measure.dnl_inl(
        np.array([sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(128)]))
    assert np.argmax(np.abs(dnl)) == 63


def test_tally_in_both_orders():
    for figures in ({1: (0.6, 0.2), 2: (0.1, 1.2), 3: (0.3, 0.5)},
                    {1: (0.3, 0.5), 2: (0.6, 0.2), 3: (0.1, 1.2)}):
        table = {row: (share, failing) for row, _, _, share, failing in yields.yields(figures)}
        dnl_failing = [seed for seed, (dnl, _) in figures.items() if dnl > 0.5]
        inl_failing = [seed for seed, (_, inl) in figures.items() if inl > 1.0]
        stretch_failing = sorted(seed for seed, (dnl, _) in figures.items() if dnl > 0.25)
        assert table["dac_dnl_lsb"] == (pytest.approx(2 / 3), dnl_failing)
        assert table["dac_inl_lsb"] == (pytest.approx(2 / 3), inl_failing)
        assert table["dac_dnl_stretch_lsb"] == (pytest.approx(1 / 3), stretch_failing)


def test_tally_counts_nan_as_failing():
    table = yields.yields({1: (float("nan"), 0.1), 2: (0.1, 0.1)})
    assert table[0][4] == [1]


def test_spice_numbers():
    assert yields.spice_number("150u") == pytest.approx(150e-6)
    assert yields.spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(yields.YieldError):
        yields.spice_number("two")
