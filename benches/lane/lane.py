#!/usr/bin/env python3
"""Lane bench: PRBS7 from the pads through rx_analog to the CMOS streams, on transistors."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
STANDIN_FOLDER = ROOT / "benches" / "lane" / "standins"
MEASURE_TOOL = ROOT / "build" / "model" / "quillane-measure"
MODEL_TOOL = ROOT / "build" / "model" / "quillane-model"
BLOCK_RUNS = ROOT / "benches" / "model" / "block_runs.py"
PHASE_FILE = ROOT / "benches" / "clock_phase.txt"

LEAF_CELLS = [
    "input_termination", "ctle_stage", "clock_buffer", "slicer_bank",
    "divider_rank1", "divider_rank2", "divider_rank3",
    "demux_rank1", "demux_rank2", "demux_rank3", "error_decimator",
    "cml_to_cmos", "clock_driver", "tspc_flop", "tspc_divider", "bias_generator",
]
HIERARCHY = ["spice/ctle.spice", "spice/demux_tree.spice", "spice/tspc_demux_1to4.spice", "spice/rx_analog.spice"]
CHANNEL = "benches/parts/channel.spice"
CLOCK_LOAD = "benches/parts/clock_load.spice"

# Timing
# The slice has no DC operating point in ngspice, so the run starts with a power-up: supplies,
# iref and the bench clock's common mode ramp from 0 V while reset is held and the clock stands
# still. Times below the power-up are counted from START, when the clock starts.
UI = 62.5e-12
BIT_RATE = 16e9
CLOCK_PERIOD = 2 * UI
STREAM_BIT = 16 * UI
WORD_250 = 4 * STREAM_BIT
POWER_RAMP = 1e-9
START = 20e-9              # a whole number of clock periods
SIMULATED_UI = 350
STOP_TIME = SIMULATED_UI * UI
PRE_ROLL = 1.5e-9
RESET_RELEASE = 1.0e-9
OUTPUT_STEP = 1e-12
MAX_STEP = 4e-12
POWER_UP_STEP = 20e-12

# Bias lines settle within this share of their value over the compared words
SETTLE_TOLERANCE = 0.01
SETTLE_SMOOTHING = 1e-9

# Transmitter
SWING = 0.8                # V differential peak to peak at a matched load
DE_EMPHASIS_DB = 3.5
TX_RAMP = 25e-12           # linear ramp, 15 ps from 20 % to 80 %
PRBS_SEED = 0x7F

# Bench clock: 600 mVppd at the pins from a 1.2 Vppd EMF behind 50 ohm per side
CLOCK_EMF_SWING = 1.2
CLOCK_RAMP = 25e-12

# Training on the model: words held in LOCKED over which the visited codes are listed
TRAIN_SPAN_WORDS = 65536

# Streams read at one instant, earliest bit first. Stream sJ carries serial bits 16 n + J, and
# since the odd bit of each aligned pair is the earlier one, s15 holds the bit just before s0's.
WORD_ORDER = [15] + list(range(15))

# Whole-slice load on each CMOS clock net: 68 tspc_flop clock pins (plus tspc_divider on the
# 1 GHz net), the wire and the rx_logic clock input, with the figures of the bench part
# clock_load.spice. The pins of the instances in this bench are real, and the rest is added
# as one capacitor.
SLICE_PINS_1G = 68 + 1
SLICE_PINS_250 = 68
PRESENT_PINS_1G = 4 + 4 + 15 + 1   # two tspc_demux_1to4 shift registers, 15 flops, tspc_divider
PRESENT_PINS_250 = 4 + 4          # two tspc_demux_1to4 load registers

# Stream 0 TSPC load for energy: 15 absent demuxes, each instead of one flop
ABSENT_DEMUXES = 15

ERROR_PATTERNS = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|undefined parameter|unable to open|cannot open|"
    r"too (few|many) parameters for subcircuit|unknown subckt|could not find", re.I | re.M)


class BenchError(Exception):
    pass


# Stimulus

def prbs7(count, seed=PRBS_SEED):
    """x^7 + x^6 + 1, b[n] = b[n-7] xor b[n-6], the seed giving the first seven bits."""
    if seed & 0x7F == 0:
        raise BenchError("PRBS7 seed must not be zero")
    bits = [(seed >> (6 - n)) & 1 for n in range(min(count, 7))]
    for n in range(7, count):
        bits.append(bits[n - 7] ^ bits[n - 6])
    return bits


def de_emphasis_alpha(db=DE_EMPHASIS_DB):
    ratio = 10 ** (db / 20)
    return (ratio - 1) / (ratio + 1)


def transmit_levels(bits, swing=SWING, db=DE_EMPHASIS_DB):
    """Differential EMF per bit, v[k] = A (b[k] - alpha b[k-1]) with b = +-1. A transition bit
    peaks at `swing` as EMF, which is `swing` peak to peak into a matched load."""
    alpha = de_emphasis_alpha(db)
    amplitude = swing / (1 + alpha)
    signs = [1 if bit else -1 for bit in bits]
    levels = []
    for k, sign in enumerate(signs):
        before = signs[k - 1] if k > 0 else sign
        levels.append(amplitude * (sign - alpha * before))
    return levels


def pwl_points(levels, start, ui=UI, ramp=TX_RAMP):
    """Time-value pairs for a PWL source that holds 0 until the first ramp, then one level per
    bit, with each ramp centred on the bit boundary."""
    points = [(0.0, 0.0)]
    previous = 0.0
    for k, level in enumerate(levels):
        boundary = start + k * ui
        if level != previous:
            points.append((boundary - ramp / 2, previous))
            points.append((boundary + ramp / 2, level))
        previous = level
    return points


def pwl_text(points, scale):
    return " ".join(f"{time:.6e} {value * scale:.6f}" for time, value in points)


def read_phase(path=PHASE_FILE):
    """The fixed sampling phase: the bench clock's rising crossings after the start of a
    transmitted bit, one value for every corner."""
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            key, _, value = line.partition(" ")
            values[key] = float(value)
    if set(values) != {"clock_phase_s"} or not math.isfinite(values["clock_phase_s"]):
        raise BenchError(f"{path} must hold one clock_phase_s line")
    phase = values["clock_phase_s"]
    if not 0 <= phase < CLOCK_PERIOD:
        raise BenchError(f"clock phase {phase:g} s lies outside one clock period")
    return phase


def clock_delay(phase, start=PRE_ROLL):
    """PULSE delay of the p side so that its rising crossings fall at start + phase + n T."""
    return (start + phase - CLOCK_RAMP / 2) % CLOCK_PERIOD


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def clock_load(slice_pins, present_pins):
    """Capacitance expression for the clock pins, wire and logic input not in the bench."""
    if present_pins > slice_pins:
        raise BenchError("more clock pins in the bench than in the slice")
    return f"{{{slice_pins - present_pins}*clock_pin_cap+clock_wire_cap+logic_clock_cap}}"


def ramp(value, start=0.0, rise=POWER_RAMP):
    """PWL text that holds 0 V until start, then ramps to value (a parameter expression)."""
    hold = f" {start:.6e} 0" if start > 0 else ""
    return f"PWL(0 0{hold} {start + rise:.6e} {{{value}}})"


# Decks

def hand_header(corner):
    """Model and corner lines for a run outside signoff."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    table = {
        "typical": ("tt", "typ", 25, 1.2, 2.5),
        "slow": ("ss", "wcs", 85, 1.14, 2.375),
        "fast": ("ff", "bcs", -25, 1.26, 2.625),
    }
    if corner not in table:
        raise BenchError(f"unknown corner {corner}")
    process, passive, temp, vdd, vcc = table[corner]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vcc={vcc}",
    ]
    return "\n".join(lines) + "\n"


def hand_cells(standins):
    parts = []
    for cell in LEAF_CELLS:
        source = STANDIN_FOLDER if cell in standins else ROOT / "spice"
        path = source / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no file {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def includes(header, netlist):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in HIERARCHY + [CHANNEL, CLOCK_LOAD]]
    return lines


def lane_deck(header, netlist, codes, phase, stop=None):
    bits = prbs7(SIMULATED_UI)
    levels = transmit_levels(bits)
    points = pwl_points(levels, START + PRE_ROLL)
    delay = START + clock_delay(phase)
    stop = START + STOP_TIME if stop is None else stop
    lines = ["* quillane lane: PRBS7 through the channel into rx_analog", ""]
    lines += includes(header, netlist)

    lines += ["", "* supplies and reference, ramped from 0 V",
              f"vvcc vcc 0 {ramp('vcc')}", f"vvdd vdd 0 {ramp('vdd')}",
              f"iiref vcc iref PWL(0 0 {POWER_RAMP:.6e} 100u)"]

    lines += ["", "* transmitter, 50 ohm per side, zero differential until the PRBS7 starts",
              f"vtx_p tx_emf_p 0 PWL({pwl_text(points, 0.5)})",
              f"vtx_n tx_emf_n 0 PWL({pwl_text(points, -0.5)})",
              "rtx_p tx_emf_p tx_p 50", "rtx_n tx_emf_n tx_n 50"]

    # The coupling holds its charge for about 10 us, so it is given its settled charge from the
    # start: a source in series with each capacitor carries the pads' common mode (0.8 vcc from
    # the termination's tap) and ramps with vcc, as the charged capacitor would.
    lines += ["", "* channel and board coupling",
              "xtrace_p tx_p board_p channel_trace", "xtrace_n tx_n board_n channel_trace",
              "ccouple_p board_p charge_p 100n", "ccouple_n board_n charge_n 100n",
              f"vcharge_p pad_p charge_p {ramp('0.8*vcc')}", f"vcharge_n pad_n charge_n {ramp('0.8*vcc')}"]

    swing = CLOCK_EMF_SWING / 2
    half = CLOCK_PERIOD / 2 - CLOCK_RAMP
    pulse = f"{delay:.6e} {CLOCK_RAMP:.3e} {CLOCK_RAMP:.3e} {half:.6e} {CLOCK_PERIOD:.6e}"
    lines += ["", "* bench clock, 8 GHz at a common mode of vcc - 0.5 V, still until the start",
              f"vclk_cm clk_cm 0 {ramp('vcc-0.5')}",
              f"vclk_p clk_emf_p clk_cm PULSE({-swing / 2:g} {swing / 2:g} {pulse})",
              f"vclk_n clk_emf_n clk_cm PULSE({swing / 2:g} {-swing / 2:g} {pulse})",
              "rclk_p clk_emf_p clk8_p 50", "rclk_n clk_emf_n clk8_n 50"]

    release = START + RESET_RELEASE
    lines += ["", "* reset and codes at vdd levels",
              f"vreset reset 0 PWL(0 0 {POWER_RAMP:.6e} {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)"]
    for index, bit in enumerate(code_bits(codes["boost"], 4)):
        lines.append(f"vboost{index} boost{index} 0 {ramp(f'vdd*{bit}')}")
    for index, bit in enumerate(code_bits(codes["threshold"], 6)):
        lines.append(f"vthreshold{index} threshold{index} 0 {ramp(f'vdd*{bit}')}")

    streams = " ".join(f"d{j}" for j in range(16))
    lines += ["", "* receiver",
              "xdut pad_p pad_n clk8_p clk8_n iref reset boost0 boost1 boost2 boost3",
              "+ threshold0 threshold1 threshold2 threshold3 threshold4 threshold5",
              f"+ {streams} derr clk1g vcc vdd 0 rx_analog"]

    lines += ["", "* TSPC stages: stream 0 and the error stream demultiplexed, the others on one flop",
              "xtspc0 d0 clk1g clk250 q0 q1 q2 q3 vdd 0 tspc_demux_1to4",
              "xtspc_error derr clk1g clk250 eq0 eq1 eq2 eq3 vdd 0 tspc_demux_1to4"]
    for j in range(1, 16):
        lines.append(f"xflop{j} d{j} clk1g f{j} vdd 0 tspc_flop")
    lines += ["xdivider clk1g clk250_raw vdd 0 reset tspc_divider",
              "xdriver250 clk250_raw clk250 vdd 0 clock_driver"]
    lines += ["* rx_logic inputs", *(f"cq{i} q{i} 0 5f" for i in range(4)), *(f"ceq{i} eq{i} 0 5f" for i in range(4))]

    lines += ["* rest of the slice on the CMOS clock nets",
              f"cclock1g clk1g 0 {clock_load(SLICE_PINS_1G, PRESENT_PINS_1G)}",
              f"cclock250 clk250 0 {clock_load(SLICE_PINS_250, PRESENT_PINS_250)}"]

    saved = ["v(pad_p)", "v(pad_n)", "v(xdut.slin_p)", "v(xdut.slin_n)", "v(xdut.clk_p)", "v(xdut.clk_n)",
             *(f"v(d{j})" for j in range(16)), "v(derr)", "v(clk1g)", "v(clk250)",
             *(f"v(q{i})" for i in range(4)), "v(xdut.bias_tail)", "v(xdut.bias_cmos)", "i(vvcc)", "i(vvdd)"]
    lines += ["", f".tran {OUTPUT_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic",
              ".save " + " ".join(saved),
              ".end"]
    return "\n".join(lines) + "\n", bits, saved


def tspc_deck(header, netlist):
    """One tspc_demux_1to4 and one tspc_flop on their own supplies, fed by the same data and
    bench clocks, so the clock-net power stays out of both."""
    bits = prbs7(24, seed=0x35)
    points = [(0.0, 0.0)]
    for n, bit in enumerate(bits):
        points += [(n * 1e-9 + 1e-9 - 25e-12, None), (n * 1e-9 + 1e-9 + 25e-12, bit)]
    pwl, previous = [], 0
    for time, value in points:
        value = previous if value is None else value
        pwl.append(f"{time:.6e} {{vdd*{value}}}")
        previous = value
    lines = ["* quillane lane: TSPC stage power", ""]
    lines += [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/tspc_demux_1to4.spice"}"']
    lines += ["", "vvdd_demux vdd_demux 0 {vdd}", "vvdd_flop vdd_flop 0 {vdd}",
              f"vdata data_src 0 PWL({' '.join(pwl)})", "rdata data_src data 200",
              "vclk1 clk1_src 0 PULSE(0 {vdd} 0.45n 50p 50p 0.45n 1n)", "rclk1 clk1_src clk1 50",
              "vclk250 clk250_src 0 PULSE(0 {vdd} 0.95n 50p 50p 1.95n 4n)", "rclk250 clk250_src clk250 50",
              "xdemux data clk1 clk250 q0 q1 q2 q3 vdd_demux 0 tspc_demux_1to4",
              "xflop data clk1 f0 vdd_flop 0 tspc_flop",
              *(f"cq{i} q{i} 0 5f" for i in range(4)),
              "", ".tran 1p 20n 0 5p", ".save i(vvdd_demux) i(vvdd_flop) v(q0) v(f0)", ".end"]
    return "\n".join(lines) + "\n"


# Running ngspice

def run_ngspice(folder, deck_name, raw_name, environment):
    log_path = folder / (Path(deck_name).stem + ".log")
    raw_path = folder / raw_name
    if raw_path.exists():
        raw_path.unlink()
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", "-r", raw_name, deck_name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=environment)
    text = log_path.read_text(errors="replace")
    found = ERROR_PATTERNS.search(text)
    if done.returncode != 0 or found:
        reason = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip() if found else \
            f"exit status {done.returncode}"
        raise BenchError(f"ngspice failed on {deck_name}: {reason}; see {log_path}")
    if not raw_path.is_file() or raw_path.stat().st_size == 0:
        raise BenchError(f"ngspice wrote no {raw_path}")
    return raw_path


def read_raw(path):
    """The transient plot of an ngspice binary raw file, as {lower-case name: array}."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace")
    plots = header.split("Title:")
    if len(plots) != 2:
        raise BenchError(f"{path} holds {len(plots) - 1} plots, expected one")
    if "Flags: real" not in header:
        raise BenchError(f"{path} is not a real-valued plot")
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    listing = header.split("Variables:\n", 1)[1].strip().split("\n")
    names = [line.split()[1].lower() for line in listing[:variables]]
    if len(names) != variables:
        raise BenchError(f"{path} lists {len(names)} of {variables} variables")
    body = np.frombuffer(data[marker + 8:], dtype="<f8")
    if body.size < variables * points:
        raise BenchError(f"{path} is cut short: {body.size} of {variables * points} values")
    table = body[:variables * points].reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise BenchError(f"the raw file has no {name} (only {', '.join(sorted(waves)[:12])} ...)")
    return waves[key]


# Measurements

def crossings(time, values, level, rising=None):
    """Times at which values cross level, by linear interpolation."""
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        change = change[above[change + 1] == rising]
    fraction = (level - values[change]) / (values[change + 1] - values[change])
    return time[change] + fraction * (time[change + 1] - time[change])


def transition_phase(times, period):
    """Circular mean of event times modulo period."""
    if len(times) == 0:
        raise BenchError("no transitions to set the bit phase from")
    angles = 2 * math.pi * (np.asarray(times) % period) / period
    mean = math.atan2(np.sin(angles).mean(), np.cos(angles).mean())
    return (mean % (2 * math.pi)) * period / (2 * math.pi)


def read_bits(time, values, sample_times, threshold):
    samples = np.interp(sample_times, time, values)
    return [int(sample > threshold) for sample in samples]


def tspc_words(time, outputs, clock250, clock1g, reads, threshold, stop=STOP_TIME):
    """Bits of q0..q3 in time order, each word read mid-way through its 250 MHz period, and the
    stream sample that the first of them should hold. The newest bit of a word is the one that
    the last 1 GHz edge before the load edge shifted in; a race between the two edges can move
    that by one, so the comparison searches one sample either side."""
    bits, nominal = [], None
    for edge in clock250:
        shifts = clock1g[clock1g < edge]
        if len(shifts) == 0 or edge + WORD_250 / 2 > stop - 0.1e-9:
            continue
        newest = int(round((shifts[-1] - reads[0]) / STREAM_BIT))
        if nominal is None:
            if newest - 3 < 0:
                continue
            nominal = newest - 3
        bits += [read_bits(time, wave, [edge + WORD_250 / 2], threshold)[0] for wave in outputs]
    if not bits:
        raise BenchError("no complete TSPC word after the compared stream words began")
    return bits, nominal


def compared_span(offset, bit_count, first_read, slicer_latency, start=PRE_ROLL):
    """Transmitted index of the first compared serial bit, and the span that the compared bits
    take at the slicer input. Serial bit 0 is PRBS7 bit `offset`, and the transmitter sent PRBS7
    bit k mod 127 at start + k UI, so k is the latest such index that reached the slicer before
    the first word was read."""
    latest = int(math.floor((first_read - start - slicer_latency) / UI))
    first = latest - ((latest - offset) % 127)
    if first < 0:
        raise BenchError("the compared bits start before the PRBS7 does")
    begin = start + first * UI + slicer_latency
    return first, (begin, begin + bit_count * UI)


def bit_string(bits):
    return "".join(str(bit) for bit in bits)


def run_measure(folder, command, text, name):
    path = folder / name
    path.write_text(text)
    done = subprocess.run([str(MEASURE_TOOL), command, str(path)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"quillane-measure {command} failed: {done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"quillane-measure printed an unreadable line: {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def eye_file(time, differential, bits, window, scan):
    step = time[1] - time[0]
    start = time[0]
    lines = [f"ui {UI:.9e}", f"first_bit_time {PRE_ROLL:.9e}", f"scan {scan[0]:.9e} {scan[1]:.9e}",
             f"window {window[0]:.9e} {window[1]:.9e}", f"bits {bit_string(bits)}",
             f"start {start:.9e}", f"step {step:.9e}", "values"]
    lines += [f"{value:.6e}" for value in differential]
    return "\n".join(lines) + "\n"


def resample(waves, stop, step=OUTPUT_STEP, origin=0.0):
    """Every vector on a uniform grid from origin to origin + stop, by linear interpolation, with
    time counted from origin."""
    time = vector(waves, "time")
    end = origin + stop
    if len(time) < 100 or np.any(np.diff(time) < 0) or time[-1] < end * (1 - 1e-6):
        raise BenchError(f"the transient ends at {time[-1]:.4g} s of {end:.4g} s or runs backwards")
    grid = np.arange(0.0, stop + step / 2, step)
    return {name: grid if name == "time" else np.interp(origin + grid, time, values)
            for name, values in waves.items()}


def settle_time(time, values, span, tolerance=SETTLE_TOLERANCE, smoothing=SETTLE_SMOOTHING, step=10e-12):
    """Last time at which the mean over the preceding `smoothing` seconds lies further than
    `tolerance` of the final value from it. The final value is the mean over `span`. The mean
    removes clock ripple, and trails the line, so the figure errs late."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 2 or len(time) != len(values) or not np.all(np.isfinite(values)) or np.any(np.diff(time) < 0):
        raise BenchError("the bias line's waveform is empty, ragged or not finite")
    if not time[0] <= span[0] < span[1] <= time[-1]:
        raise BenchError("the settling span lies outside the run")
    grid = np.arange(time[0], span[1] + step / 2, step)
    line = np.interp(grid, time, values)
    width = max(1, int(round(smoothing / step)))
    total = np.concatenate([[0.0], np.cumsum(line)])
    counts = np.minimum(np.arange(1, len(line) + 1), width)
    mean = (total[1:] - total[np.arange(1, len(line) + 1) - counts]) / counts
    final = line[(grid >= span[0]) & (grid <= span[1])].mean()
    if final == 0:
        raise BenchError("the bias line ends at 0 V")
    outside = np.nonzero(np.abs(mean - final) > tolerance * abs(final))[0]
    return (grid[min(outside[-1] + 1, len(grid) - 1)] if len(outside) else grid[0]), final


def stream_file(streams, extra=None):
    lines = ["order " + " ".join(str(j) for j in WORD_ORDER)]
    lines += [f"stream {j} {bit_string(stream)}" for j, stream in enumerate(streams)]
    if extra:
        position, lag_from, lag_to, bits = extra
        lines.append(f"extra {position} {lag_from} {lag_to} {bit_string(bits)}")
    return "\n".join(lines) + "\n"


def measure_lane(folder, raw_waves, bits, vdd, vcc):
    waves = resample(raw_waves, STOP_TIME, origin=START)
    time = vector(waves, "time")

    # Eye at the slicer input over the PRBS part of the run
    slicer = vector(waves, "v(xdut.slin_p)") - vector(waves, "v(xdut.slin_n)")
    scan = (0.5e-9, 4.0e-9)
    window = (PRE_ROLL + scan[1] + 16 * UI, STOP_TIME - UI)
    eye = run_measure(folder, "eye", eye_file(time, slicer, bits, window, scan), "eye.txt")
    slicer_latency = eye["best_delay"]

    # Stream bit phase from every stream transition after the reset
    threshold = vdd / 2
    settled = time > RESET_RELEASE + 2e-9
    stream_waves = [vector(waves, f"v(d{j})") for j in range(16)]
    events = np.concatenate([crossings(time[settled], wave[settled], threshold) for wave in stream_waves])
    phase = transition_phase(events, STREAM_BIT)

    # Compared words: after the PRBS reaches the streams with a generous tree latency, and
    # complete before the run ends
    first_read = PRE_ROLL + slicer_latency + 4e-9
    reads = []
    read = phase + STREAM_BIT / 2
    while read < STOP_TIME - STREAM_BIT / 2:
        if read >= first_read:
            reads.append(read)
        read += STREAM_BIT
    reads = np.array(reads)
    if len(reads) < 8:
        raise BenchError(f"only {len(reads)} stream words fit the run")
    streams = [read_bits(time, wave, reads, threshold) for wave in stream_waves]

    # TSPC outputs of stream 0
    clock250 = crossings(time, vector(waves, "v(clk250)"), threshold, rising=True)
    clock1g = crossings(time, vector(waves, "v(clk1g)"), threshold, rising=True)
    tspc_bits, nominal = tspc_words(time, [vector(waves, f"v(q{i})") for i in range(4)], clock250, clock1g,
                                    reads, threshold)
    extra = (WORD_ORDER.index(0), nominal - 1, nominal + 1, tspc_bits)

    compared = run_measure(folder, "compare", stream_file(streams, extra), "streams.txt")

    # Supply power over the compared words
    span = (time >= reads[0] - STREAM_BIT / 2) & (time <= reads[-1] + STREAM_BIT / 2)
    power = -(vcc * vector(waves, "i(vvcc)")[span] + vdd * vector(waves, "i(vvdd)")[span]).mean()

    # Pad baseline while one whole PRBS7 period of the compared bits passes, taken at the slicer's
    # latency. A longer span would add the pattern's own imbalance, up to about 10 mV.
    first, (begin, end) = compared_span(int(compared["offset"]), 127, reads[0], slicer_latency)
    pad = vector(waves, "v(pad_p)") - vector(waves, "v(pad_n)")
    pad_span = (time >= begin) & (time <= end)

    return {
        "eye": eye, "slicer_latency": slicer_latency, "compared": compared, "power": power,
        "pad_mean": pad[pad_span].mean(), "stream_phase": phase, "words": len(reads),
        "tree_latency": reads[0] - (PRE_ROLL + first * UI + slicer_latency),
        "clock_edges": slicer_clock_edges(time, waves, slicer_latency),
        "slicer": (time, slicer, window),
        "settle": bias_settling(raw_waves, (START + reads[0] - STREAM_BIT / 2, START + reads[-1] + STREAM_BIT / 2)),
    }


def bias_settling(raw_waves, span):
    """Settling time and final value of each bias line from the start of the power-up."""
    time = vector(raw_waves, "time")
    return {line: settle_time(time, vector(raw_waves, f"v(xdut.{line})"), span) for line in ("bias_tail", "bias_cmos")}


def slicer_clock_edges(time, waves, slicer_latency):
    """Crossings of the clock at the slicer bank's pins while the compared bits pass."""
    clock = vector(waves, "v(xdut.clk_p)") - vector(waves, "v(xdut.clk_n)")
    edges = crossings(time, clock, 0.0)
    return edges[edges > PRE_ROLL + slicer_latency]


def wrap(offset, period=UI):
    """An offset folded into (-period/2, period/2]."""
    offset = offset % period
    return offset - period if offset > period / 2 else offset


def sampling_delay(clock_edges, aperture, eye, start=PRE_ROLL):
    """The slicer's own sampling delay after the start of a sent bit, and that delay less the eye
    centre. The latches take their sample one aperture after the crossings of the clock at their
    pins, and the eye centre is midway between the eye's edges."""
    if len(clock_edges) == 0:
        raise BenchError("the slicer clock never switched")
    instant = transition_phase(clock_edges, UI) + aperture - start
    centre = (eye["left_edge"] + eye["right_edge"]) / 2
    offset = wrap(instant - centre)
    return centre + offset, offset


def mean_level(time, values, bits, delay, window, value=1, start=PRE_ROLL):
    """Mean of the waveform at the sampling delay over the sent bits equal to value whose
    sample lies in the window."""
    times = start + np.arange(len(bits)) * UI + delay
    chosen = (np.asarray(bits) == value) & (times >= window[0]) & (times <= window[1])
    if not chosen.any():
        raise BenchError(f"no bit {value} sampled inside the window")
    if times[chosen][0] < time[0] or times[chosen][-1] > time[-1]:
        raise BenchError("the sampled bits lie outside the waveform")
    return float(np.interp(times[chosen], time, values).mean())


def read_sampler(path):
    """The clock delay and aperture lines of the model's sampler.txt, each at -25, 25 and 85 C."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] in ("clock_delay_s", "aperture_s"):
            values = [float(field) for field in fields[1:]]
            if len(values) != 3 or not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path}: {fields[0]} needs three finite values")
            found[fields[0]] = values
    if set(found) != {"clock_delay_s", "aperture_s"}:
        raise BenchError(f"{path} lacks clock_delay_s or aperture_s")
    return found


def at_temperature(values, temp, temps=(-25.0, 25.0, 85.0)):
    if not temps[0] <= temp <= temps[-1]:
        raise BenchError(f"temperature {temp} C lies outside {temps[0]} to {temps[-1]} C")
    return float(np.interp(temp, temps, values))


# Training on the model

def run_block_runs(folder, environment, corner, under_signoff):
    """The corner's block runs for the model's parameters. Under signoff they share the bench's
    folder (runs/ and params/), and by hand they get one of their own."""
    command = [sys.executable, str(BLOCK_RUNS)]
    work = folder
    if not under_signoff:
        work = folder / "block_runs"
        command += ["--corner", corner, "--out", str(work)]
    log = folder / "block_runs.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise BenchError(f"the block runs failed; see {log}")
    params = work / "params"
    if not params.is_dir():
        raise BenchError(f"the block runs wrote no {params}")
    return params


def read_model_output(text):
    """Figures and the table of visited codes from quillane-model train."""
    figures, visited = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            fields = line[1:].split()
            if len(fields) == 5 and all(re.fullmatch(r"-?[\d.eE+-]+", field) for field in fields):
                visited.append({"boost": int(fields[0]), "threshold": int(fields[1]), "words": int(fields[2]),
                                "height_mv": float(fields[3]), "width_ui": float(fields[4])})
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise BenchError(f"quillane-model printed an unreadable line: {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"quillane-model printed {match.group(1)} = {match.group(2)}")
        figures[match.group(1)] = value
    needed = ["train_locked", "train_boost", "train_threshold", "model_eye_height_mv", "model_eye_width_ui",
              "model_mean_one_mv", "model_sampling_less_centre_ps"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"quillane-model train did not print {', '.join(missing)}")
    if figures["train_locked"] != 1:
        raise BenchError(f"training did not hold LOCKED (state {figures.get('train_state')}, "
                         f"cause {figures.get('train_failure_cause')})")
    if not visited:
        raise BenchError("quillane-model train listed no visited codes")
    return figures, visited


def train_eye(folder, params, temp, phase, codes):
    """The model's eye at codes set by hand."""
    command = [str(MODEL_TOOL), "eye", "--params", str(params), "--temp-c", f"{temp:g}",
               "--boost", str(codes["boost"]), "--threshold", str(codes["threshold"]),
               "--phase-s", f"{phase:.6e}", "--out", str(folder / "model_eye.txt")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"quillane-model eye failed: {done.stderr.strip()[-400:]}")
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("model_eye_height_mv", "model_eye_width_ui", "model_mean_one_mv", "model_sampling_less_centre_ps"):
        if name not in figures:
            raise BenchError(f"quillane-model eye did not print {name}")
    return figures


def train(folder, params, temp, phase):
    command = [str(MODEL_TOOL), "train", "--params", str(params), "--temp-c", f"{temp:g}",
               "--phase-s", f"{phase:.6e}", "--span-words", str(TRAIN_SPAN_WORDS),
               "--trace", str(folder / "training_trace.txt")]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "train.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"quillane-model train failed: {done.stderr.strip()[-400:]}")
    return read_model_output(done.stdout)


def tspc_power(folder, header, netlist, environment, vdd, measure_only=False):
    if measure_only:
        raw = folder / "tspc.raw"
    else:
        (folder / "tspc.sp").write_text(tspc_deck(header, netlist))
        raw = run_ngspice(folder, "tspc.sp", "tspc.raw", environment)
    waves = resample(read_raw(raw), 20e-9)
    time = vector(waves, "time")
    span = (time >= 4e-9) & (time <= 20e-9)
    demux = -vdd * vector(waves, "i(vvdd_demux)")[span].mean()
    flop = -vdd * vector(waves, "i(vvdd_flop)")[span].mean()
    return demux, flop


# Main

def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standins", default="",
                        help="hand runs only: comma-separated leaf cells to replace by stand-ins, or 'all'")
    parser.add_argument("--corner", default=None, help="hand runs only: typical, slow or fast")
    parser.add_argument("--dir", default=None, help="hand runs only: work folder")
    parser.add_argument("--codes", default=None,
                        help="hand runs only: BOOST,THRESHOLD in place of training on the model")
    parser.add_argument("--measure-only", action="store_true",
                        help="hand runs only: measure the raw files already in the folder")
    arguments = parser.parse_args(argv)
    names = [name for name in arguments.standins.split(",") if name]
    arguments.standins = LEAF_CELLS if names == ["all"] else names
    for name in arguments.standins:
        if name not in LEAF_CELLS:
            raise BenchError(f"no leaf cell {name}")
    if arguments.codes is not None:
        fields = arguments.codes.split(",")
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise BenchError("--codes takes BOOST,THRESHOLD")
        arguments.codes = {"boost": int(fields[0]), "threshold": int(fields[1])}
    return arguments


def percent_error(model, transistors):
    if transistors <= 0:
        raise BenchError("the transistor eye is closed, so the model cannot be compared with it")
    return 100 * abs(model - transistors) / transistors


def main(argv):
    arguments = parse_arguments(argv)
    environment = dict(os.environ)
    under_signoff = "SIGNOFF_DIR" in environment

    if under_signoff:
        if arguments.standins or arguments.corner or arguments.dir or arguments.measure_only or arguments.codes:
            raise BenchError("stand-ins, corner, folder and codes are for hand runs; signoff sets them")
        folder = Path(environment["SIGNOFF_DIR"])
        corner = environment["SIGNOFF_CORNER"]
        header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
        vdd, vcc = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VCC"])
        temp = float(environment["SIGNOFF_TEMP"])
    else:
        corner = arguments.corner or "typical"
        folder = Path(arguments.dir or ROOT / "build" / "lane" / corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = folder / "header.spice", folder / "cells.spice"
        header.write_text(hand_header(corner))
        netlist.write_text(hand_cells(set(arguments.standins)))
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(init, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as handle:
            handle.write("\nset num_threads=1\n")
        environment["PDK"] = "ihp-sg13g2"
        environment.pop("SPICE_USERINIT_DIR", None)
        vdd = float(re.search(r"\.param vdd=(\S+)", header.read_text()).group(1))
        vcc = float(re.search(r"\.param vcc=(\S+)", header.read_text()).group(1))
        temp = float(re.search(r"\.temp (\S+)", header.read_text()).group(1))
    for tool in (MEASURE_TOOL, MODEL_TOOL):
        if not tool.is_file():
            raise BenchError(f"{tool} is missing; build model/ first")
    phase = read_phase()

    # Block runs and training on the model at the corner's temperature
    params = (folder if under_signoff else folder / "block_runs") / "params"
    if not (arguments.measure_only and params.is_dir()):
        params = run_block_runs(folder, environment, corner, under_signoff)
    model, visited = train(folder, params, temp, phase)
    codes = {"boost": int(model["train_boost"]), "threshold": int(model["train_threshold"])}
    print("# codes visited in LOCKED (boost threshold words model eye): " +
          ", ".join(f"{entry['boost']} {entry['threshold']} {entry['words']} {entry['height_mv']:.1f} mV "
                    f"{entry['width_ui']:.3f} UI" for entry in visited), file=sys.stderr)
    print(f"# chosen, smallest model eye: boost {codes['boost']}, threshold {codes['threshold']}", file=sys.stderr)
    if arguments.codes is not None:
        codes = arguments.codes
        print(f"# hand run: codes set to boost {codes['boost']}, threshold {codes['threshold']}", file=sys.stderr)
        model = train_eye(folder, params, temp, phase, codes)

    # The corner's whole transistor deck
    deck, bits, _ = lane_deck(header, netlist, codes, phase)
    if arguments.measure_only:
        waves = read_raw(folder / "lane.raw")
    else:
        (folder / "lane.sp").write_text(deck)
        waves = read_raw(run_ngspice(folder, "lane.sp", "lane.raw", environment))
    result = measure_lane(folder, waves, bits, vdd, vcc)
    demux, flop = tspc_power(folder, header, netlist, environment, vdd, arguments.measure_only)

    # Sampling instant and +1 level against the model
    sampler = read_sampler(params / "sampler.txt")
    aperture = at_temperature(sampler["aperture_s"], temp)
    delay, sampling_less_centre = sampling_delay(result["clock_edges"], aperture, result["eye"])
    time, slicer, window = result["slicer"]
    mean_one = mean_level(time, slicer, bits, delay, window, value=1)
    mean_zero = mean_level(time, slicer, bits, delay, window, value=0)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    compared = result["compared"]
    errors_tspc = int(compared["extra0_errors"])
    errors = int(compared["errors"]) + errors_tspc
    bits_compared = int(compared["bits_compared"]) + int(compared["extra0_bits"])
    energy = (result["power"] + ABSENT_DEMUXES * (demux - flop)) / BIT_RATE
    height = result["eye"]["eye_height"] * 1e3
    width = result["eye"]["eye_width_ui"]

    settle = result["settle"]
    print(f"# corner {corner} at {temp:g} C, stand-ins: {', '.join(arguments.standins) or 'none'}", file=sys.stderr)
    print(f"# settings: power-up {START * 1e9:.1f} ns before the clock starts, {SIMULATED_UI} UI after it, "
          f"clock phase {phase * 1e12:.2f} ps, boost {codes['boost']}, threshold {codes['threshold']}",
          file=sys.stderr)
    print("# bias lines: " + ", ".join(f"{line} {value * 1e3:.1f} mV settled at {time * 1e9:.2f} ns"
                                       for line, (time, value) in settle.items()), file=sys.stderr)
    print(f"# slicer latency {result['slicer_latency'] * 1e12:.1f} ps, aperture {aperture * 1e12:.2f} ps, "
          f"mean 0 level {mean_zero * 1e3:.1f} mV, stream phase {result['stream_phase'] * 1e12:.0f} ps, "
          f"{result['words']} words, TSPC lag {int(compared['extra0_lag'])}, "
          f"slicer to stream read {result['tree_latency'] * 1e9:.2f} ns", file=sys.stderr)
    print(f"# model: eye {model['model_eye_height_mv']:.1f} mV, {model['model_eye_width_ui']:.3f} UI; "
          f"transistors: eye {height:.1f} mV, {width:.3f} UI", file=sys.stderr)
    print(f"# lane power {result['power'] * 1e3:.2f} mW, tspc_demux_1to4 {demux * 1e6:.1f} uW, "
          f"tspc_flop {flop * 1e6:.1f} uW", file=sys.stderr)
    figures = {
        "errors": errors,
        "bits_compared": bits_compared,
        "errors_tspc": errors_tspc,
        "eye_height_mv": height,
        "eye_width_ui": width,
        "model_height_error_pct": percent_error(model["model_eye_height_mv"], height),
        "model_width_error_pct": percent_error(model["model_eye_width_ui"], width),
        "mean_one_mv": mean_one * 1e3,
        "model_mean_one_mv": model["model_mean_one_mv"],
        "sampling_less_centre_ps": sampling_less_centre * 1e12,
        "model_sampling_less_centre_ps": model["model_sampling_less_centre_ps"],
        "sampling_error_ps": abs(sampling_less_centre * 1e12 - model["model_sampling_less_centre_ps"]),
        "energy_pj_per_bit": energy * 1e12,
        "pad_mean_mv": result["pad_mean"] * 1e3,
        "bias_settle_ns": max(time for time, _ in settle.values()) * 1e9,
        "cpu_seconds": cpu.ru_utime + cpu.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
