"""Datasheet plot tests"""

from pathlib import Path

import numpy as np
import pytest

from lonket import plot_dac, plot_enc, plot_peak, plot_pulse, sheet

import test_post_noise
import test_post_sequence

CASES = Path(__file__).resolve().parent / "cases"
VALUES_HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    path = folder / "spec" / "values.csv"
    path.write_text(VALUES_HEADER + "".join(line + "\n" for line in lines))
    return path


def run_folder(folder, bench, name):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    return path


# run folders and printed figures

@pytest.mark.parametrize("where, name", [
    ("tt", "tt"),
    ("tt cdet=2p", "tt_cdet_2p"),
    ("tt vdd=1.08 sample 23", "tt_vdd_1.08_sample_23"),
])
def test_folder_name(where, name):
    assert sheet.folder_name(where) == name


def test_empty_where_fails():
    with pytest.raises(ValueError):
        sheet.folder_name(" ")


def test_values_are_keyed_by_row_and_where(tmp_path):
    path = write_values(tmp_path, ["enc_e,tt cdet=2p,585.71,e rms,schematic",
                                   "enc_e,tt cdet=20p,1130.2,e rms,schematic"])
    values = sheet.read_values(path)
    assert values == {("enc_e", "tt cdet=2p"): 585.71, ("enc_e", "tt cdet=20p"): 1130.2}


@pytest.mark.parametrize("text", [
    "",
    "row,value\nenc_e,585.71\n",
    VALUES_HEADER + "enc_e,tt,abc,e rms,schematic\n",
    VALUES_HEADER + "enc_e,tt,nan,e rms,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        sheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        sheet.read_values(tmp_path / "values.csv")


def test_run_without_a_figure_fails(tmp_path):
    # A voided run leaves its folder but no figure.
    values = sheet.read_values(write_values(tmp_path, ["gain_corners,tt,124.6,mV/pC,schematic"]))
    for corner in ("tt", "slow"):
        (run_folder(tmp_path, "pulse", corner) / "pulse.txt").write_text("time csa shaper\n")
    assert sheet.run_file(tmp_path, "pulse", "tt", values, "gain_corners", "pulse.txt").is_file()
    with pytest.raises(ValueError, match="gave no gain_corners"):
        sheet.run_file(tmp_path, "pulse", "slow", values, "gain_corners", "pulse.txt")


def test_run_without_its_file_fails(tmp_path):
    values = sheet.read_values(write_values(tmp_path, ["gain_corners,tt,124.6,mV/pC,schematic"]))
    run_folder(tmp_path, "pulse", "tt")
    with pytest.raises(ValueError, match="no such file"):
        sheet.run_file(tmp_path, "pulse", "tt", values, "gain_corners", "pulse.txt")


def test_corner_labels():
    assert sheet.corner_label("tt") == "tt, 1.2 V, 27 C"
    assert sheet.corner_label("slow") == "slow (ss, 1.08 V, -20 C)"
    assert sheet.corner_label("fast") == "fast (ff, 1.32 V, 85 C)"
    with pytest.raises(ValueError):
        sheet.corner_label("nokit")


# pulse window

def write_pulse(path, stop=61e-6, columns=("csa", "shaper")):
    """A 0.2 V step at 40 us on a 0.3 V rest, and a shaper output that follows it."""
    time = np.arange(0.0, stop, 5e-9)
    after = np.clip(time - 40e-6, 0.0, None) / 1e-6
    waveforms = {"csa": 0.3 + 0.2 * (time >= 40e-6), "shaper": 0.2 / np.e * after * np.exp(1.0 - after)}
    test_post_sequence.write_wrdata(path, time, waveforms, list(columns))


def test_pulse_window_is_centred_on_the_pulse(tmp_path):
    write_pulse(tmp_path / "pulse.txt")
    elapsed, csa, shaper = plot_pulse.pulse_window(tmp_path / "pulse.txt")
    assert elapsed[0] == pytest.approx(-0.5e-6, abs=5e-9)
    assert elapsed[-1] == pytest.approx(6e-6, abs=5e-9)
    assert csa[elapsed < 0.0] == pytest.approx(0.3)
    assert csa[elapsed > 0.0] == pytest.approx(0.5)
    assert elapsed[np.argmax(shaper)] == pytest.approx(1e-6, abs=5e-9)
    assert np.max(shaper) == pytest.approx(0.2 / np.e, rel=1e-4)


def test_pulse_run_cut_short_fails(tmp_path):
    write_pulse(tmp_path / "pulse.txt", stop=41e-6)
    with pytest.raises(ValueError, match="does not cover"):
        plot_pulse.pulse_window(tmp_path / "pulse.txt")


def test_pulse_without_shaper_fails(tmp_path):
    write_pulse(tmp_path / "pulse.txt", columns=("csa",))
    with pytest.raises(ValueError, match="no shaper"):
        plot_pulse.pulse_window(tmp_path / "pulse.txt")


# ENC against capacitance

def test_enc_of_run_matches_the_printed_figure(tmp_path):
    path = tmp_path / "noise_spectra.raw"
    test_post_noise.write_raw(path, test_post_noise.raw_columns())

    # The post script prints five digits, and its trapezoid sum sits 0.1 % over
    # the closed form.
    printed = 600.48
    assert plot_enc.enc_of_run(path, printed) == pytest.approx(test_post_noise.ENC_E, rel=2e-3)
    with pytest.raises(ValueError, match="printed"):
        plot_enc.enc_of_run(path, 2.0 * printed)


def test_enc_of_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        plot_enc.enc_of_run(tmp_path / "noise_spectra.raw", 600.0)


def test_line_fit_of_enc():
    capacitances = [2, 5, 10, 15, 20]
    intercept, slope = plot_enc.line_fit(capacitances, [520.0 + 30.0 * value for value in capacitances])
    assert intercept == pytest.approx(520.0)
    assert slope == pytest.approx(30.0)


def test_line_fit_takes_the_runs_in_any_order():
    intercept, slope = plot_enc.line_fit([20, 2, 10], [1120.0, 580.0, 820.0])
    assert slope == pytest.approx(30.0)
    assert intercept == pytest.approx(520.0)


def test_enc_that_ignores_the_detector_fails():
    # every run at the bench's own 10 pF, as when --at names a parameter it lacks
    with pytest.raises(ValueError, match="does not grow"):
        plot_enc.line_fit([2, 5, 10, 15, 20], [817.1] * 5)
    with pytest.raises(ValueError, match="does not grow"):
        plot_enc.line_fit([2, 5, 10], [820.0, 700.0, 580.0])


def test_enc_runs_are_named_as_signoff_names_them():
    assert sheet.folder_name(plot_enc.where(15)) == "tt_cdet_15p"


# shaper peak residuals

def test_residuals_of_one_raised_code(tmp_path):
    rise = 0.6e-3
    amplitudes = [test_post_sequence.VOLTS_PER_CODE * code + (rise if code == 67 else 0.0)
                  for code in test_post_sequence.CODES]
    test_post_sequence.write_wrdata(tmp_path / "sequence.txt",
                                    *test_post_sequence.bench_waveforms(amplitudes))
    codes, peaks, levels, means, residuals, slope = plot_peak.peaks_and_residuals(tmp_path / "sequence.txt")
    assert codes.size == peaks.size == 18
    assert levels.tolist() == [7 + 15 * index for index in range(9)]

    # Code 67 has a leverage of 1/9, so its residual is 8/9 of the rise, and
    # each other code's is -1/9 of it less the tilt, which the centre leaves out.
    span = 120 * test_post_sequence.VOLTS_PER_CODE
    assert residuals[4] == pytest.approx(8.0 / 9.0 * rise / span * 100.0, rel=5e-3)
    assert residuals[0] == pytest.approx(-1.0 / 9.0 * rise / span * 100.0, rel=5e-3)
    assert slope == pytest.approx(test_post_sequence.VOLTS_PER_CODE, rel=2e-3)


def test_sequence_without_strobes_fails(tmp_path):
    time, waveforms = test_post_sequence.bench_waveforms()
    waveforms["inject"] = np.zeros(time.size)
    test_post_sequence.write_wrdata(tmp_path / "sequence.txt", time, waveforms)
    with pytest.raises(ValueError):
        plot_peak.peaks_and_residuals(tmp_path / "sequence.txt")


# DAC yield table

def test_small_yield_table():
    seeds, dnl, inl = plot_dac.read_yield(CASES / "yield_small.csv")
    assert seeds.tolist() == [1, 2, 3, 4, 5, 6]
    assert dnl.tolist() == [0.12, 0.50, 0.51, 0.30, 0.40, 0.05]
    assert inl.tolist() == [0.30, 1.00, 0.20, 1.20, 0.90, 0.10]

    # seeds 1, 2, 5 and 6 hold both limits; 3 misses DNL and 4 misses INL
    assert plot_dac.yield_count(dnl, inl) == 4


def test_yield_count_by_each_limit():
    assert plot_dac.yield_count([0.2, 0.6], [0.1, 0.1]) == 1
    assert plot_dac.yield_count([0.1, 0.1], [0.2, 0.6]) == 2
    assert plot_dac.yield_count([0.1, 0.1], [0.6, 1.1]) == 1
    assert plot_dac.yield_count([0.6, 0.1], [0.1, 1.1]) == 0


def test_yield_columns_in_another_order(tmp_path):
    path = tmp_path / "yield.csv"
    path.write_text("inl_lsb,seed,dnl_lsb\n0.7,9,0.2\n1.3,4,0.1\n")
    seeds, dnl, inl = plot_dac.read_yield(path)
    assert seeds.tolist() == [9, 4]
    assert dnl.tolist() == [0.2, 0.1]
    assert inl.tolist() == [0.7, 1.3]


def test_missing_yield_table_is_reported(tmp_path):
    assert plot_dac.read_yield(tmp_path / "yield.csv") is None


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("seed,dnl_lsb,inl_lsb\n", "no rows"),
    ("seed,dnl_lsb\n1,0.1\n", "no column inl_lsb"),
    ("seed,dnl_lsb,inl_lsb\n1,0.1,abc\n", "not a number"),
    ("seed,dnl_lsb,inl_lsb\n1,0.1,inf\n", "not finite"),
    ("seed,dnl_lsb,inl_lsb\n1,0.1\n", "number of columns"),
    ("seed,dnl_lsb,inl_lsb\n1,0.1,0.2,0.3\n", "number of columns"),
    ("seed,dnl_lsb,inl_lsb\n1,0.1,0.2\n1,0.1,0.2\n", "each once"),
    ("seed,dnl_lsb,inl_lsb\n1.5,0.1,0.2\n", "whole numbers"),
])
def test_garbled_yield_table_fails(tmp_path, text, message):
    path = tmp_path / "yield.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        plot_dac.read_yield(path)


def test_dac_run_checked_against_its_printed_dnl(tmp_path):
    path = tmp_path / "dac_levels.txt"
    levels = 6.25e-3 * np.arange(128.0)
    levels[64:] += 0.5 * 6.25e-3
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" v-sweep levels\n")
        for code, level in enumerate(levels):
            handle.write(f" {code:.6e} {level:.9e}\n")

    # the endpoint LSB grows by 0.5/127, so the midscale step is 0.5 LSB less that
    dnl, inl = plot_dac.run_linearity(path, None)
    expected = 1.5 / (1.0 + 0.5 / 127.0) - 1.0
    assert dnl[63] == pytest.approx(expected, rel=1e-6)
    assert plot_dac.run_linearity(path, expected)[0][63] == pytest.approx(expected)
    with pytest.raises(ValueError, match="printed"):
        plot_dac.run_linearity(path, 2.0 * expected)
