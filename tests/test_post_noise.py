"""Noise post script tests"""

import math

import numpy as np
import pytest

from lonket import post_noise

import postrun

FEEDBACK = 8e-12
CURRENT_NOISE = 1e-13
FREQ = np.logspace(1.0, 9.0, 161)

# e sqrt(tau / 8) i_n / q for 100 fA/rtHz and tau = 1 us
ENC_E = 599.8

# Each device's share of the output noise power, and the power shares of its
# parts. MOS devices carry two flicker columns of one name, the first of them
# zero, as the kit's models write them.
DEVICES = {
    "n.xchannel.xcsa.xmin.nsg13_lv_pmos": (0.50, {"idid": 0.8, "flicker": 0.2}),
    "n.xchannel.xbias.xmcd.nsg13_lv_nmos": (0.30, {"idid": 0.6, "flicker": 0.4}),
    "n.xchannel.xtest.xdac.xr0a.nr1": (0.15, {}),
    "rref": (0.05, {"thermal": 0.9, "1overf": 0.1}),
}


def raw_columns(devices=DEVICES, gain_scale=1.0):
    """Columns of a noise run: white input current noise on a 1/(jwCf) transfer.

    gain_scale multiplies the transfer that the input-referred column implies.
    """
    total = CURRENT_NOISE / (2.0 * math.pi * FREQ * FEEDBACK)
    columns = [("frequency", FREQ), ("inoise_spectrum", np.full(FREQ.size, CURRENT_NOISE / gain_scale))]
    for device, (share, parts) in devices.items():
        density = math.sqrt(share) * total
        columns.append((f"onoise_{device}", density))
        for part, part_share in parts.items():
            if part == "flicker":
                columns.append((f"onoise_{device}_flicker", np.zeros(FREQ.size)))
            columns.append((f"onoise_{device}_{part}", math.sqrt(part_share) * density))
    columns.append(("onoise_spectrum", total))
    return columns


def write_raw(path, columns):
    """Write columns as ngspice writes an ASCII raw file of a noise analysis."""
    lines = [
        "Title: * noise known answer",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(columns)}",
        f"No. Points: {FREQ.size}",
        "Variables:",
    ]
    for index, (name, _) in enumerate(columns):
        kind = "frequency grid=3" if index == 0 else "voltage-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(FREQ.size):
        values = [f"{column[point]:.15e}" for _, column in columns]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def expected_shares(devices=DEVICES):
    power = {}
    flicker = {}
    for device, (share, parts) in devices.items():
        group = post_noise.group_of(device)
        power[group] = power.get(group, 0.0) + share
        if "flicker" in parts:
            flicker[group] = flicker.get(group, 0.0) + share * parts["flicker"]
    return ({group: ENC_E * math.sqrt(value) for group, value in power.items()},
            {group: ENC_E * math.sqrt(value) for group, value in flicker.items()})


def run_post(folder):
    return postrun.run_post("lonket.post_noise", folder)


@pytest.fixture
def known_run(tmp_path):
    print("writing a noise run with a known ENC")
    write_raw(tmp_path / post_noise.SPECTRA_FILE, raw_columns())
    return tmp_path


# known answers

@pytest.mark.parametrize("device, group", [
    ("n.xchannel.xcsa.xmfl.nsg13_lv_pmos", "rest"),
    ("n.xchannel.xcsa.xmflr.nsg13_lv_pmos", "rest"),
    ("n.xchannel.xcsa.xmfls.nsg13_lv_nmos", "rest"),
    ("n.xchannel.xcsa.xmsw.nsg13_lv_nmos", "rest"),
    ("n.xchannel.xcsa.xmsrst.nsg13_lv_nmos", "reset"),
    ("n.xchannel.xcsa.xmfbs.nsg13_lv_nmos", "feedback"),
    ("n.xchannel.xbias.xrd17.nr1", "bias"),
])
def test_rest_filter_and_switches_have_their_groups(device, group):
    print(f"checking the group of {device}")
    assert post_noise.group_of(device) == group


def test_known_enc_and_gain(known_run):
    result, figures = run_post(known_run)
    assert result.returncode == 0, result.stderr
    assert figures["enc_e"] == pytest.approx(ENC_E, rel=5e-3)
    assert figures["charge_gain_mv_per_pc"] == pytest.approx(125.0, rel=1e-6)


def test_group_shares(known_run):
    print("checking each group's share")
    _, figures = run_post(known_run)
    shares, flicker = expected_shares()
    for group, enc in shares.items():
        assert figures[f"enc_{group}_e"] == pytest.approx(enc, rel=5e-3)
    for group, enc in flicker.items():
        assert figures[f"enc_{group}_flicker_e"] == pytest.approx(enc, rel=5e-3)
    assert math.hypot(*shares.values()) == pytest.approx(figures["enc_e"], rel=5e-3)


@pytest.mark.parametrize("scale", [0.9, 1.2], ids=["low-gain", "high-gain"])
def test_enc_scales_with_the_gain(scale):
    print(f"checking a charge gain {scale} times 1/Cf")
    result = post_noise.figures(raw_columns(gain_scale=scale))
    assert result["charge_gain_mv_per_pc"] == pytest.approx(125.0 * scale, rel=1e-6)
    assert result["enc_e"] == pytest.approx(ENC_E / scale, rel=5e-3)


# bad input must fail

@pytest.mark.parametrize("scale", [2.0, 0.5], ids=["doubled", "halved"])
def test_gain_far_from_feedback_fails(tmp_path, scale):
    print(f"running the post script on a charge gain {scale} times 1/Cf")
    write_raw(tmp_path / post_noise.SPECTRA_FILE, raw_columns(gain_scale=scale))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "charge gain" in result.stderr
    assert not figures


@pytest.mark.parametrize("left_out", ["rref", "n.xchannel.xcsa.xmin.nsg13_lv_pmos"],
                         ids=["smallest", "largest"])
def test_device_left_out_fails(tmp_path, left_out):
    print(f"running the post script without {left_out}")
    columns = [(name, values) for name, values in raw_columns()
               if not name.startswith(f"onoise_{left_out}")]
    write_raw(tmp_path / post_noise.SPECTRA_FILE, columns)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "add up" in result.stderr
    assert not figures


def test_missing_file_fails(tmp_path):
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not figures


def test_no_device_spectra_fails():
    columns = [(name, values) for name, values in raw_columns()
               if name in ("frequency", "inoise_spectrum", "onoise_spectrum")]
    with pytest.raises(ValueError, match="no device spectra"):
        post_noise.figures(columns)


@pytest.mark.parametrize("name", ["inoise_spectrum", "onoise_spectrum", "frequency"])
def test_missing_column_fails(name):
    columns = [(column, values) for column, values in raw_columns() if column != name]
    with pytest.raises(ValueError, match=name):
        post_noise.figures(columns)


def test_zero_input_noise_fails():
    columns = [(name, np.zeros(FREQ.size) if name == "inoise_spectrum" else values)
               for name, values in raw_columns()]
    with pytest.raises(ValueError, match="input-referred"):
        post_noise.figures(columns)


def garble(text, case):
    header, values = text.split("Values:\n", 1)
    lines = values.splitlines()
    if case == "no-values":
        return header
    if case == "short":
        return header + "Values:\n" + "\n".join(lines[:-1]) + "\n"
    if case == "word":
        lines[7] = "\tabc"
        return header + "Values:\n" + "\n".join(lines) + "\n"
    if case == "nan":
        lines[7] = "\tnan"
        return header + "Values:\n" + "\n".join(lines) + "\n"
    if case == "count":
        return text.replace("No. Variables: ", "No. Variables: 1", 1)
    if case == "points":
        return text.replace(f"No. Points: {FREQ.size}", f"No. Points: {FREQ.size + 1}", 1)
    if case == "binary":
        return text.replace("Values:\n", "Binary:\n", 1)
    if case == "empty":
        return ""
    raise AssertionError(case)


@pytest.mark.parametrize("case", ["no-values", "short", "word", "nan", "count", "points",
                                  "binary", "empty"])
def test_garbled_file_fails(tmp_path, case):
    print(f"running the post script on a garbled file ({case})")
    path = tmp_path / post_noise.SPECTRA_FILE
    write_raw(path, raw_columns())
    path.write_text(garble(path.read_text(), case))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "enc_e" not in figures
