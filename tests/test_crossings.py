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


def test_row_with_parameters():
    print("reading rows run at the bare pad and at 22 pF")
    output = "\n".join([
        "row bare_pad_reset_pm_deg, met on the schematic: 72.42 deg (at least 55) at tt cdet=0.3p wafer=1",
        "row large_detector_reset_pm_deg, missed on the schematic: 43.9 deg (at least 55) at tt cdet=22p wafer=0",
    ])
    bare, large = crossings.parse_rows(output, ["bare_pad_reset_pm_deg", "large_detector_reset_pm_deg"], 1)
    assert (bare.status, bare.figure, bare.where, bare.values) == ("met", "72.42 deg", "tt cdet=0.3p wafer=1", 1)
    assert (large.status, large.figure, large.where) == ("missed", "43.9 deg", "tt cdet=22p wafer=0")


def test_worst_of_several_values_names_its_place():
    print("reading a row with a list of detector values")
    spec = {"figure": "stability.main_pm_deg", "min": 55, "unit": "deg",
            "at": {"cdet": ["0.3p", "22p"], "wafer": 0}}
    line = ("row sweep_main_pm_deg, missed on the schematic: 53.46 deg (at least 55) at ss_wcs cdet=0.3p wafer=0; "
            "2 values from 53.46 to 86.49, 1 outside")
    (result,) = crossings.parse_rows(line, ["sweep_main_pm_deg"], 1)
    assert result.values == 2
    assert crossings.status_text(result, spec) == "53.46 deg at cdet=0.3p, missed"
    assert crossings.condition_text(spec) == "cdet 0.3p or 22p, wafer 0"


def test_worst_sample_names_its_sample():
    spec = {"figure": "stability.saturation_margin_mv", "min": 0, "unit": "mV", "samples": 30}
    line = ("row saturation_samples_mv, met on the schematic: 3.1 mV (at least 0) at tt_hot sample 17; "
            "30 values from 3.1 to 24.0")
    (result,) = crossings.parse_rows(line, ["saturation_samples_mv"], 0)
    assert crossings.status_text(result, spec) == "3.1 mV at sample 17, met"
    assert crossings.condition_text(spec) == "30 samples"


def test_samples_rows_as_signoff_prints_them():
    print("reading the sample rows that signoff sim printed at tt")
    output = "\n".join([
        "row saturation_samples_mv, met on the schematic: 14.4 mV (at least 0) at tt sample 5; "
        "30 values from 14.4 to 30.9",
        "row saturation_samples_bare, met on the schematic: 14.4 (at least 0) at tt sample 5; "
        "30 values from 14.4 to 30.9",
        "row saturation_samples_3sigma, met on the schematic: 9.860596 mV (at least 0) at tt, 3sigma of 30 samples; "
        "2 values from 9.8606 to 32.079",
    ])
    plain, bare, spread = crossings.parse_rows(
        output, ["saturation_samples_mv", "saturation_samples_bare", "saturation_samples_3sigma"], 0)
    assert (plain.figure, plain.values) == ("14.4 mV", 30)
    assert crossings.status_text(plain, {"samples": 30}) == "14.4 mV at sample 5, met"
    assert (bare.status, bare.figure) == ("met", "14.4")
    spec = {"samples": 30, "statistic": "3sigma"}
    assert crossings.status_text(spread, spec) == "9.860596 mV, met"
    assert crossings.condition_text(spec) == "30 samples, 3sigma"


def test_single_value_row_shows_no_place():
    spec = {"figure": "stability.reset_pm_deg", "min": 55, "unit": "deg", "at": {"cdet": "0.3p", "wafer": 1}}
    result = crossings.Result("bare_pad_reset_pm_deg", "met", "72.42 deg", where="tt cdet=0.3p wafer=1")
    assert crossings.status_text(result, spec) == "72.42 deg, met"
    assert crossings.condition_text(spec) == "cdet 0.3p, wafer 1"


def test_row_without_unit():
    (result,) = crossings.parse_rows("row flags, met on the schematic: 0 (at most 0) at tt_wcs", ["flags"], 0)
    assert (result.status, result.figure) == ("met", "0")


def test_hot_crossings_at_low_supply():
    corners = {crossing.name: crossing for crossing in crossings.CROSSINGS}
    assert (corners["ss_wcs"].process, corners["ss_wcs"].passives) == ("ss", "wcs")
    assert (corners["tt_hot"].process, corners["tt_hot"].passives) == ("tt", "")
    assert (corners["tt_wcs"].process, corners["tt_wcs"].passives) == ("tt", "wcs")
    for name in ("ss_wcs", "tt_hot", "tt_wcs"):
        assert (corners[name].vdd, corners[name].temp) == (1.08, 85)
    text = crossings.config_text()
    block = text[text.index('name = "ss_wcs"'):].split("[[corner]]")[0]
    assert 'process = "ss"' in block and "vdd = 1.08" in block and "temp = 85" in block
    assert 'res = "wcs"' in block and 'cap = "wcs"' in block and 'hbt = "wcs"' in block
    block = text[text.index('name = "tt_hot"'):].split("[[corner]]")[0]
    assert 'process = "tt"' in block and "temp = 85" in block and "res =" not in block


SCRATCH_ROWS = '''include = "signoff/lonket.toml"

[[spec]]
name = "bare_pad_reset_pm_deg"
figure = "stability.reset_pm_deg"
min = 55
unit = "deg"
at = {cdet = "0.3p", wafer = 1}

[[spec]]
name = "large_detector_reset_pm_deg"
figure = "stability.reset_pm_deg"
min = 55
unit = "deg"
at = {cdet = "22p", wafer = 0}
'''


class Completed:
    def __init__(self, stdout, returncode):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


def test_partial_run_records_each_row_with_parameters(tmp_path, monkeypatch):
    print("running the stability bench at two crossings on a canned signoff printout")
    config = tmp_path / "scratch.toml"
    config.write_text(SCRATCH_ROWS)
    printed = {
        "ss_wcs": "\n".join([
            "row phase_margin_deg, met on the schematic: 80.1 deg (at least 55) at ss_wcs",
            "row reset_pm_deg, met on the schematic: 63.2 deg (at least 55) at ss_wcs",
            "row boost_n_pm_deg, met on the schematic: 78.0 deg (at least 55) at ss_wcs",
            "row boost_p_pm_deg, met on the schematic: 77.5 deg (at least 55) at ss_wcs",
            "row bare_pad_reset_pm_deg, met on the schematic: 71.0 deg (at least 55) at ss_wcs cdet=0.3p wafer=1",
            "row large_detector_reset_pm_deg, missed on the schematic: 52.0 deg (at least 55) at ss_wcs "
            "cdet=22p wafer=0",
        ]),
        # this run printed no row for the bare pad
        "tt_hot": "\n".join([
            "row phase_margin_deg, met on the schematic: 81.3 deg (at least 55) at tt_hot",
            "row reset_pm_deg, met on the schematic: 64.7 deg (at least 55) at tt_hot",
            "row boost_n_pm_deg, met on the schematic: 78.4 deg (at least 55) at tt_hot",
            "row boost_p_pm_deg, met on the schematic: 78.6 deg (at least 55) at tt_hot",
            "row large_detector_reset_pm_deg, met on the schematic: 73.9 deg (at least 55) at tt_hot "
            "cdet=22p wafer=0",
        ]),
    }
    commands = []

    def fake_run(arguments, **_):
        commands.append(arguments)
        corner = arguments[arguments.index("--corner") + 1]
        return Completed(printed[corner], 0)

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    kept = (crossings.ROOT / crossings.RECORD).read_text()
    code = crossings.main(["--corner", "ss_wcs", "--corner", "tt_hot", "--bench", "stability",
                           "--config", str(config), "--work", str(tmp_path / "runs")])
    assert code == 1
    assert sorted(arguments[arguments.index("--corner") + 1] for arguments in commands) == ["ss_wcs", "tt_hot"]
    assert f'include = "{config}"' in (tmp_path / "runs" / "crossings.toml").read_text()

    record = (tmp_path / "runs" / "crossings.md").read_text()
    rows = {line.split(" | ")[0].strip("| "): line for line in record.splitlines() if line.startswith("| ")}
    assert rows["bare_pad_reset_pm_deg"].endswith("| cdet 0.3p, wafer 1 | at least 55 deg | 71.0 deg, met | failed to run |")
    assert rows["large_detector_reset_pm_deg"].endswith(
        "| cdet 22p, wafer 0 | at least 55 deg | 52.0 deg, missed | 73.9 deg, met |")
    assert "- bare_pad_reset_pm_deg at tt_hot: signoff printed no line for it" in record
    assert "| ss_wcs | ss | 1.08 V | 85 C | wcs |" in record
    assert "ff_cold" not in record
    assert (crossings.ROOT / crossings.RECORD).read_text() == kept
