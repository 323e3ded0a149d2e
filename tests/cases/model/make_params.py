#!/usr/bin/env python3
"""Synthetic model parameters for the model's tests, in the block runs' folder format.

A causal lossy line (skin term and one pole) whose loss at 8 GHz runs from 12.3 dB at -25 C to
16 dB at 85 C, a front end with one zero and three poles whose peaking rises by 0.8 dB a code,
a tanh compression near 290 mV and a plain sampler. Run from the repository root:
build/venv/bin/python3 tests/cases/model/make_params.py
"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
UI = 62.5e-12
STEP = UI / 32
RAMP = 25e-12
CHANNEL_TEMPS = list(range(-25, 86, 10))
BLOCK_TEMPS = {"m25": -25.0, "25": 25.0, "85": 85.0}
FLIGHT = 0.2e-9
PULSE_UI = 44
FRONTEND_POINTS = 129
DF = 1 / (2048 * STEP)


def loss_db(temp):
    return 12.3 + (temp + 25) * (16.0 - 12.3) / 110


def channel_response(freq, temp):
    """Open-circuit far end over EMF: DC loss, a skin term exp(-k sqrt(j f / 8 GHz)) and a pole,
    with k set so that the loss at 8 GHz is loss_db(temp)."""
    pole = 12e9 * (1 - 0.002 * (temp - 25))
    dc = 0.95
    pole_db = 10 * math.log10(1 + (8e9 / pole) ** 2)
    skin_db = loss_db(temp) - pole_db + 20 * math.log10(dc)
    k = skin_db / (20 * math.log10(math.e) * math.cos(math.pi / 4))
    root = np.sqrt(1j * freq / 8e9)
    return dc * np.exp(-k * root) / (1 + 1j * freq / pole) * np.exp(-2j * math.pi * freq * FLIGHT)


def channel_pulse(temp):
    size = 1 << 15
    freq = np.fft.rfftfreq(size, STEP)
    # 1 V pulse one UI long with 25 ps linear ramps, sample 0 at the leading ramp's start
    shape = np.sinc(freq * UI) * np.sinc(freq * RAMP) * UI * np.exp(-2j * math.pi * freq * (UI + RAMP) / 2)
    pulse = np.fft.irfft(shape * channel_response(freq, temp), size) / STEP
    return pulse[:PULSE_UI * 32]


def frontend_response(freq, code, temp):
    gain = 0.55 * (1 - 0.001 * (temp - 25))
    peaking_db = 2.0 + 0.8 * code
    zero = 10e9 / 10 ** (peaking_db / 20)
    s = 1j * freq
    return (gain * (1 + s / zero) / ((1 + s / 10e9) * (1 + s / 22e9) * (1 + s / 40e9))
            * np.exp(-2j * math.pi * freq * 20e-12))


def limit(code, temp):
    return 0.29 - 0.002 * code - 0.0002 * (temp - 25)


def numbers(values, digits=6):
    return " ".join(f"{value:.{digits}g}" for value in values)


def write(folder, name, lines):
    (folder / name).write_text("\n".join(lines) + "\n")


def write_set(folder):
    folder.mkdir(parents=True, exist_ok=True)
    write(folder, "corner.txt", ["# synthetic test set", "corner typical", "temp_c 25", "vcc 2.5  vdd 1.2"])

    lines = ["# synthetic lossy line", f"step_s {STEP:.9e}", "temps_c " + " ".join(str(t) for t in CHANNEL_TEMPS)]
    lines += [f"pulse {temp} " + numbers(channel_pulse(temp), 5) for temp in CHANNEL_TEMPS]
    write(folder, "channel.txt", lines)

    freq = np.arange(FRONTEND_POINTS) * DF
    freq[0] = 1e3
    for name, temp in BLOCK_TEMPS.items():
        lines = [f"temp_c {temp:g}", f"df_hz {DF:.9e}", f"points {FRONTEND_POINTS}"]
        for code in range(16):
            response = frontend_response(freq, code, temp)
            pairs = np.column_stack([response.real, response.imag]).ravel()
            lines.append(f"code {code} " + numbers(pairs, 6))
        write(folder, f"frontend_{name}.txt", lines)

        x = np.linspace(-0.8, 0.8, 81)
        lines = [f"temp_c {temp:g}"]
        for code in range(16):
            level = limit(code, temp)
            lines += [f"code {code} gain {frontend_response(np.array([1e3]), code, temp)[0].real:.6g}",
                      f"code {code} x " + numbers(x),
                      f"code {code} y " + numbers(level * np.tanh(x / level))]
        write(folder, f"compression_{name}.txt", lines)

    write(folder, "sampler.txt", [
        "offset_v 0.004",
        "offset_samples 16",
        "offset_mean_v 0.0005  offset_sigma_v 0.0012",
        "noise_v_rms 0.0012",
        "clock_jitter_added_s_rms 0.15e-12",
        "window_v 0.002",
        "clock_delay_s 40e-12 41e-12 43e-12",
        "aperture_s 6e-12 6.5e-12 7e-12",
        "threshold_v " + numbers([0.00625 * code for code in range(64)]),
    ])


def main():
    write_set(HERE / "synthetic")

    # A folder whose first file holds a value that is not a number
    garbled = HERE / "garbled"
    garbled.mkdir(exist_ok=True)
    write(garbled, "corner.txt", ["corner typical", "temp_c 25", "vcc 2.5x", "vdd 1.2"])


if __name__ == "__main__":
    main()
