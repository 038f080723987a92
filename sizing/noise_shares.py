#!/usr/bin/env python3
"""Noise share of each device"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lonket import measure, post_noise  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="List the ENC share of each device of a noise run.")
    parser.add_argument("raw", type=Path, help="noise_spectra.raw written by the noise bench")
    parser.add_argument("--top", type=int, default=25, help="number of devices to list")
    arguments = parser.parse_args()

    # read the spectra and the charge gain
    columns = post_noise.read_raw_ascii(arguments.raw)
    vectors = dict(columns)
    freq = vectors["frequency"]
    transfer = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    gain = measure.charge_gain_from_transfer(freq, transfer, post_noise.SHAPER_TAU)
    total = measure.enc_electrons(freq, vectors["onoise_spectrum"], gain, post_noise.SHAPER_TAU)
    print(f"{arguments.raw}: ENC {total:.1f} e, charge gain {gain * 1e-9:.2f} mV/pC")

    # rank the devices
    devices = post_noise.device_totals(columns)
    shares = measure.enc_shares(freq, devices, gain, post_noise.SHAPER_TAU)
    flicker = post_noise.flicker_parts(columns)
    flicker_shares = measure.enc_shares(freq, flicker, gain, post_noise.SHAPER_TAU) if flicker else {}
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    for device, enc in ranked[:arguments.top]:
        print(f"{enc:8.1f} e  flicker {flicker_shares.get(device, 0.0):7.1f} e  "
              f"{post_noise.group_of(device):11s} {device}")


if __name__ == "__main__":
    main()
