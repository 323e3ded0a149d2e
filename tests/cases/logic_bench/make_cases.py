#!/usr/bin/env python3
"""Model parameters for the logic bench, synthetic corners in the block runs' format.

Run from the repository root: build/venv/bin/python3 tests/cases/logic_bench/make_cases.py
"""

import argparse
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
PULSE_UI = 36
FRONTEND_POINTS = 129
DF = 1 / (2048 * STEP)

# CTLE peaking at 8 GHz over DC per code at 25 C, and its gain at 8 GHz from the pads, as the
# ctle bench measured them at typical
PEAKING_DB = [2.64, 2.84, 3.06, 3.32, 3.62, 3.96, 4.35, 4.81, 5.34, 5.95, 6.67, 7.51, 8.50, 9.67, 11.07, 12.77]
HIGH_GAIN_DB = 12.7
# Assumed rise of the peaking as the degeneration's rsil warms
PEAKING_DB_PER_K = 0.006
# Stage 2's limit per code at 25 C, from the DC sweep at typical (266, 262 and 250 mV at codes
# 11, 13 and 15) and the 288 mV that its tail and load allow at the low codes
LIMIT_V = [0.288 - 0.002 * code for code in range(12)] + [0.264, 0.262, 0.257, 0.250]
LIMIT_PER_K = -0.0004  # assumed
# Sharpness of the knee; 5 gives 246 mV for 320 mV linear and 259 mV for 416 mV at code 13
KNEE = 5.0
# 300 fF against 25 ohm at the pad, and assumed stage poles
PAD_POLE = 21e9
STAGE_POLES = (10e9, 24e9)
ROLL_OFF = 45e9
DELAY = 20e-12

# Compression of the two ctle stages, as the block runs of CI's run of 8dd336d measured it
# (model bench, schematic, build/signoff/quillane/spec/model/<corner>/params, files
# stage1_compression_<T>.txt and compression_<T>.txt). Both follow x / (1 + |x / L|^n)^(1/n).
# Stage 1 per temperature: L at code 0 and at code 15 in volts at the pads, and n. L between
# those codes moves in dB in proportion to the peaking's rise from code 0, which puts every
# code's curve within 3.5 mV of the run's. Stage 2 per temperature: L at the slicer input and n,
# fitted over codes 0 to 12, where the sweep reaches the limit (within 5 mV there, 9 mV at the
# top codes).
STAGE1 = {
    "typical": {"m25": (0.1268, 0.2341, 4.75), "25": (0.1464, 0.2826, 4.35), "85": (0.1711, 0.3323, 4.20)},
    "slow": {"m25": (0.1408, 0.2561, 5.15), "25": (0.1616, 0.3121, 4.50), "85": (0.1878, 0.3528, 4.50)},
}
STAGE2 = {
    "typical": {"m25": (0.279, 4.90), "25": (0.274, 4.85), "85": (0.270, 4.65)},
    "slow": {"m25": (0.291, 5.85), "25": (0.285, 5.95), "85": (0.268, 6.80)},
}

# Trace loss of the set beyond the CTLE's reach, over the board trace's. At this scale the widest
# model eye at 25 C lies at code 15 and the boost loop still pushes there.
BEYOND_REACH_LOSS = 2.0


def loss_db(temp, scale=1.0):
    return scale * (12.3 + (temp + 25) * (16.0 - 12.3) / 110)


def dc_loss_db(temp, scale=1.0):
    return scale * (0.73 + (temp + 25) * (1.10 - 0.73) / 110)


def channel_response(freq, temp, scale=1.0):
    """Open-circuit far end over EMF: DC loss, a skin term exp(-k sqrt(j f / 8 GHz)) and a
    dielectric pole, with k set so that the loss at 8 GHz is loss_db(temp, scale)."""
    pole = 12e9 * (1 - 0.002 * (temp - 25))
    dc = 10 ** (-dc_loss_db(temp, scale) / 20)
    pole_db = scale * 10 * math.log10(1 + (8e9 / pole) ** 2)
    skin_db = loss_db(temp, scale) - pole_db - dc_loss_db(temp, scale)
    k = skin_db / (20 * math.log10(math.e) * math.cos(math.pi / 4))
    root = np.sqrt(1j * freq / 8e9)
    return dc * np.exp(-k * root) / (1 + 1j * freq / pole) ** scale * np.exp(-2j * math.pi * freq * FLIGHT)


def channel_pulse(temp, scale=1.0):
    size = 1 << 15
    freq = np.fft.rfftfreq(size, STEP)
    # 1 V pulse one UI long with 25 ps linear ramps, sample 0 at the leading ramp's start
    shape = np.sinc(freq * UI) * np.sinc(freq * RAMP) * UI * np.exp(-2j * math.pi * freq * (UI + RAMP) / 2)
    pulse = np.fft.irfft(shape * channel_response(freq, temp, scale), size) / STEP
    return pulse[:PULSE_UI * 32]


def poles(freq):
    response = 1 / (1 + 1j * freq / PAD_POLE) / (1 + 1j * freq / ROLL_OFF) ** 2
    for pole in STAGE_POLES:
        response = response / (1 + 1j * freq / pole)
    return response


def peaking_db(code, temp):
    return PEAKING_DB[code] + PEAKING_DB_PER_K * (temp - 25)


def zero_frequency(code, temp):
    """The zero that gives the code's peaking at 8 GHz with the fixed poles."""
    wanted = 10 ** (peaking_db(code, temp) / 20) / abs(poles(np.array([8e9]))[0])
    return 8e9 / math.sqrt(wanted ** 2 - 1)


def dc_gain(code, temp):
    """Slicer input over source EMF at DC; the termination halves the EMF at the pads."""
    return 0.5 * 10 ** ((HIGH_GAIN_DB - peaking_db(code, temp)) / 20)


def frontend_response(freq, code, temp):
    zero = zero_frequency(code, temp)
    return dc_gain(code, temp) * (1 + 1j * freq / zero) * poles(freq) * np.exp(-2j * math.pi * freq * DELAY)


def limit(code, temp):
    return LIMIT_V[code] * (1 + LIMIT_PER_K * (temp - 25))


def compress(x, level, knee=KNEE):
    return x / (1 + np.abs(x / level) ** knee) ** (1 / knee)


def stage1_level(corner, name, code):
    """Stage 1's limit at one code in the set's own units. The channel here gives the open far
    end, twice the pads' voltage with the receiver in place, so the pads' level is doubled."""
    low, high, _ = STAGE1[corner][name]
    share = (PEAKING_DB[code] - PEAKING_DB[0]) / (PEAKING_DB[-1] - PEAKING_DB[0])
    return 2 * low * (high / low) ** share


def numbers(values, digits):
    return " ".join(f"{value:.{digits}g}" for value in values)


def write(folder, name, lines):
    lines = ["# written by tests/cases/logic_bench/make_cases.py", *lines]
    (folder / name).write_text("\n".join(lines) + "\n")


def write_set(folder, about="synthetic typical corner for the logic bench", compression=None, loss_scale=1.0):
    """One parameter folder. compression names the corner whose stage 1 and stage 2 compression
    the set carries; without it stage 1 passes the pads' voltage and stage 2 follows LIMIT_V."""
    folder.mkdir(parents=True, exist_ok=True)
    write(folder, "corner.txt", [f"# {about}", "corner typical", "temp_c 25", "vcc 2.5  vdd 1.2"])

    lines = [f"# skin and dielectric loss, {loss_db(-25, loss_scale):.4g} dB at -25 C to {loss_db(85, loss_scale):.4g} dB "
             "at 85 C at 8 GHz",
             f"step_s {STEP:.9e}", "temps_c " + " ".join(str(t) for t in CHANNEL_TEMPS)]
    lines += [f"pulse {temp} " + numbers(channel_pulse(temp, loss_scale), 4) for temp in CHANNEL_TEMPS]
    write(folder, "channel.txt", lines)

    freq = np.arange(FRONTEND_POINTS) * DF
    freq[0] = 1e3
    for name, temp in BLOCK_TEMPS.items():
        lines = [f"temp_c {temp:g}", f"df_hz {DF:.9e}", f"points {FRONTEND_POINTS}"]
        for code in range(16):
            response = frontend_response(freq, code, temp)
            pairs = np.column_stack([response.real, response.imag]).ravel()
            lines.append(f"code {code} " + numbers(pairs, 5))
        write(folder, f"frontend_{name}.txt", lines)

        x = np.linspace(-1.0, 1.0, 81)
        lines = [f"temp_c {temp:g}"]
        for code in range(16):
            gain = frontend_response(np.array([1e3]), code, temp)[0].real
            if compression:
                level, knee = STAGE2[compression][name]
                y = compress(x, level, knee)
            else:
                y = compress(x, limit(code, temp))
            lines += [f"code {code} gain {gain:.6g}",
                      f"code {code} x " + numbers(x, 6),
                      f"code {code} y " + numbers(y, 5)]
        write(folder, f"compression_{name}.txt", lines)

        if compression:
            # Only the curve's shape is read; its gain is not used, so it stays 1
            lines = [f"# {compression} corner's first ctle stage at {temp:g} C, open far end in, middle node over its gain out",
                     f"temp_c {temp:g}"]
            knee = STAGE1[compression][name][2]
            for code in range(16):
                y = compress(x, stage1_level(compression, name, code), knee)
                lines += [f"code {code} gain 1", f"code {code} x " + numbers(x, 6), f"code {code} y " + numbers(y, 5)]
        else:
            # No first-stage compression ahead of the response: y = x over +-1 V
            lines = [f"temp_c {temp:g}"]
            for code in range(16):
                lines += [f"code {code} gain 1", f"code {code} x -1 1", f"code {code} y -1 1"]
        write(folder, f"stage1_compression_{name}.txt", lines)

    # assumed, near the budget's figures
    write(folder, "sampler.txt", [
        "offset_v 0.006",
        "offset_samples 16",
        "offset_mean_v 0.0009  offset_sigma_v 0.0017",
        "noise_v_rms 0.0011",
        "clock_jitter_added_s_rms 0.15e-12",
        "window_v 0.002",
        "clock_delay_s 40e-12 41e-12 43e-12",
        "aperture_s 6e-12 6.5e-12 7e-12",
        "threshold_v " + numbers([0.00625 * code for code in range(64)], 6),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(HERE), help="folder that receives the sets")
    out = Path(parser.parse_args(argv).out)
    write_set(out / "typical")
    for corner in STAGE1:
        write_set(out / f"compressed_{corner}", f"synthetic typical corner with the {corner} corner's ctle compression",
                  compression=corner)
    write_set(out / "beyond_reach", f"synthetic typical corner on a trace with {BEYOND_REACH_LOSS:g} times the loss",
              loss_scale=BEYOND_REACH_LOSS)


if __name__ == "__main__":
    main()
