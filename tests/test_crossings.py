"""Crossing record tests"""

import pytest

from lonket import crossings

EXPECTED = ["enc_e", "enc_stretch_e"]


def test_met_and_missed_rows():
    print("reading a met and a missed row")
    output = "\n".join([
        "noise ss_hot: enc_e=1325.7, charge_gain_mv_per_pc=124.26",
        "row enc_e, missed on the schematic: 1325.7 e rms (at most 1000) at ss_hot",
        "row enc_stretch_e, met on the schematic: 650.2 e rms (at most 700) at ss_hot",
        "Not a sign-off.",
    ])
    missed, met = crossings.parse_rows(output, EXPECTED, 1)
    assert (missed.row, missed.status, missed.figure) == ("enc_e", "missed", "1325.7 e rms")
    assert (met.row, met.status, met.figure) == ("enc_stretch_e", "met", "650.2 e rms")


def test_worst_sample_row():
    line = ("row dac_dnl_lsb, met on the schematic: 0.15856 LSB (at most 0.5) at ss_hot vdd=1.08 "
            "sample 3; 30 values from 0.01965 to 0.15856")
    (result,) = crossings.parse_rows(line, ["dac_dnl_lsb"], 0)
    assert (result.status, result.figure) == ("met", "0.15856 LSB")


def test_row_not_measured_failed():
    output = ("row enc_e, not measured: 1 of 1 runs gave no value: at ss_hot, ngspice: Error: "
              "unknown subckt\nrow enc_stretch_e, not measured: 1 of 1 runs gave no value")
    first, second = crossings.parse_rows(output, EXPECTED, 1)
    assert first.status == second.status == "failed to run"
    assert "unknown subckt" in first.reason


@pytest.mark.parametrize("output", [
    "",
    "Error: the configuration cannot be read",
    "row enc_e, missed on the schematic: 1325.7 e rms at ss_hot",
    "row enc_e, waived: 1325.7 e rms (at most 1000) at ss_hot",
    "row enc_stretch_e, met on the schematic: 650.2 e rms (at most 700) at ss_hot",
], ids=["empty", "crash", "no-limit", "unknown-status", "one-row-only"])
def test_missing_or_unread_row_failed(output):
    print("reading output that lacks a readable enc_e line")
    results = {result.row: result for result in crossings.parse_rows(output, EXPECTED, 2)}
    assert results["enc_e"].status == "failed to run"
    assert results["enc_e"].reason


def test_rows_come_from_the_configuration():
    rows = crossings.load_rows(crossings.CONFIG)
    assert rows["enc_e"]["figure"] == "noise.enc_e"
    assert rows["dac_lsb_mv"]["figure"] == "dac.lsb_mv"
    assert "signoff/lonket.toml" in crossings.config_text()
