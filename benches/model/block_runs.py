#!/usr/bin/env python3
"""Block runs of the lane model at one corner, written as one parameter folder."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "slicer"))
import slicer_check  # noqa: E402

LEAF_CELLS = [
    "input_termination", "ctle_stage", "clock_buffer", "slicer_bank",
    "divider_rank1", "divider_rank2", "divider_rank3",
    "demux_rank1", "demux_rank2", "demux_rank3", "error_decimator",
    "cml_to_cmos", "clock_driver", "tspc_flop", "tspc_divider", "bias_generator",
]
CTLE = ROOT / "spice" / "ctle.spice"
CHANNEL = ROOT / "benches" / "parts" / "channel.spice"

# Time grid
UI = 62.5e-12
PERIOD = 2 * UI
STEP = UI / 32
FFT_POINTS = 2048
DF = 1 / (FFT_POINTS * STEP)
FIRST_POINT = 1e3

# Channel
CHANNEL_TEMPS = list(range(-25, 86, 10))
CHANNEL_POINTS = 4096
TX_RAMP = 25e-12           # linear, 15 ps from 20 % to 80 %, as the lane's PWL
RECEIVER_PULSE_EMF = 0.05  # V, small enough for the pads and the ctle input to stay linear
RECEIVER_LOAD_CODE = 8     # the pads' impedance moves by under 1 ohm over the codes
CHANNEL_DF = 62.5e6        # period 16 ns, twice the record, so the tail does not fold back
CHANNEL_TOP = 128e9
CHANNEL_MIDBAND = 1e6      # stands for DC, where the 100 nF coupling is open

# Front end
FRONT_END_TEMPS = {-25: "m25", 25: "25", 85: "85"}
SEED_CODE = 8
BOOST_CODES = 16
FRONT_END_POINTS = 257
COMPRESSION_LIMIT = 0.6
COMPRESSION_STEP = 0.025
GAIN_AGREEMENT = 0.03
SWEEP_JOIN = 1e-6          # V, or relative above 1 V
RETURN_STEPS = 4
BIAS_TAIL_RANGE = (0.8, 1.4)

# Noise
NOISE_CODES = [0, 5, 10, 15]
NOISE_LOW = 1e6
NOISE_HIGH = 200e9
BANDWIDTH_FACTOR = 2
CLOCK_NOISE_HIGH = 100e9

# Threshold DAC
THRESHOLD_CODES = 64
THRESHOLD_CHECKS = {63: (-0.05, 0.6)}
THRESHOLD_AGREEMENT = 1e-3

# Offset ramps
OFFSET_SAMPLES = 16
OFFSET_SPAN = 0.02         # V differential, each way
OFFSET_STEP = 2.5e-3       # V a clock period
OFFSET_SETTLE = 0.4e-9

# Bench clock, as the lane's: 1.2 Vppd EMF behind 50 ohm per side, 25 ps linear ramps
CLOCK_EMF_SWING = 1.2
CLOCK_RAMP = 25e-12
CLOCK_START = 0.1e-9

# Aperture walk: 1010 data whose edges drift later against the clock by WALK_STEP a UI
DATA_EMF_SWING = 0.5
WALK_STEP = 0.5e-12
WALK_SPAN = 24e-12
WALK_CENTRE = 5e-12        # expected source crossing to sampling instant
SETTLE_PERIODS = 4
READ_DELAY = 0.6 * PERIOD

PARALLEL_RUNS = 3

ERROR_PATTERNS = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (command|vector|variable)|is not a valid .* line|undefined parameter|unable to open|cannot open|"
    r"too (few|many) parameters for subcircuit|unknown subckt|could not find|nodeset on non-existent", re.I | re.M)


class BlockRunError(Exception):
    pass


# Headers

HAND_CORNERS = {
    "typical": ("tt", "typ", 25, 1.2, 2.5),
    "slow": ("ss", "wcs", 85, 1.14, 2.375),
    "fast": ("ff", "bcs", -25, 1.26, 2.625),
}
MISMATCH_LIBRARIES = ("MOSlv", "MOShv", "RES", "CAP", "HBT")


def hand_header(corner):
    """Model and corner lines for a run outside signoff, as the lane bench writes them."""
    if corner not in HAND_CORNERS:
        raise BlockRunError(f"unknown corner {corner}")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process, passive, temp, vdd, vcc = HAND_CORNERS[corner]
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


def with_temperature(header, temp):
    """The header with its one .temp line set to temp."""
    pattern = re.compile(r"(?im)^\.temp\s+\S+\s*$")
    if len(pattern.findall(header)) != 1:
        raise BlockRunError("the header does not hold exactly one .temp line")
    return pattern.sub(f".temp {temp:g}", header)


def with_mismatch(header, seed):
    """The header with the kit's mismatch sections of the same corner and a fixed seed.

    Each of MOSlv, MOShv, RES, CAP and HBT has a section NAME_mismatch beside every corner
    section, which adds the local draw to the corner's own shifts. The diode library has none.
    """
    found = set()

    def swap(match):
        found.add(match.group(2))
        section = match.group(3)
        return match.group(1) + (section if section.endswith("_mismatch") else section + "_mismatch")

    names = "|".join(MISMATCH_LIBRARIES)
    text = re.sub(rf"(?im)^(\.lib\s+\S*corner({names})\.lib\s+)(\w+)[ \t]*$", swap, header)
    if found != set(MISMATCH_LIBRARIES):
        missing = sorted(set(MISMATCH_LIBRARIES) - found)
        raise BlockRunError(f"the header loads no corner section of {', '.join(missing)}")
    seeds = re.compile(r"(?im)^(\.options?\s.*?\bseed\s*=\s*)\d+")
    if len(seeds.findall(text)) != 1:
        raise BlockRunError("the header does not set the seed exactly once")
    return seeds.sub(lambda match: f"{match.group(1)}{seed}", text)


# Drawn blocks are simulated from their extraction (make layout), as signoff does
DRAWN = {"slicer_bank": ROOT / "build" / "layout" / "slicer_bank.spice"}


def hand_cells():
    parts = []
    for cell in LEAF_CELLS:
        path = DRAWN.get(cell, ROOT / "spice" / f"{cell}.spice")
        if not path.is_file():
            raise BlockRunError(f"no file {path}" + (" (make layout)" if cell in DRAWN else ""))
        parts.append(path.read_text())
    return "\n".join(parts)


# Deck parts

def supplies():
    return ["* supplies and reference",
            "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "iref vcc iref 100u",
            "xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator"]


def start_hints(pads=False):
    # The bias lines carry gates only, and the solver can settle on a false solution with
    # bias_tail far off its level, so the bias nodes get a start near it.
    lines = [".nodeset v(bias_tail)=1.1 v(iref)=1.1 v(xbias.mirror_pmos)={vcc-1.2} v(bias_cmos)=0.6"]
    if pads:
        lines.append(".nodeset v(pad_p)={vcc-0.5} v(pad_n)={vcc-0.5} v(xtermination.vtcm)={vcc-0.5}")
    return lines


def code_sources(prefix, source, width, vdd="vdd"):
    """Code pins at vdd levels from one swept or altered voltage, bit 0 first."""
    lines = []
    for bit in range(width):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"b{prefix}{bit} {prefix}{bit} 0 v={{{vdd}}}*(floor((v({source})+0.5)/{low})"
                     f"-2*floor((v({source})+0.5)/{high}))")
    return lines


def next_stage_loads(outputs):
    # One HBT pair and 40 um of wire stand for the next stage on each slicer output, as in the
    # offset and slicer benches.
    lines = [".subckt block_runs_next_stage in_p in_n vcc vss bias_tail",
             "xq_p vcc in_p tail vss npn13G2 Nx=1", "xq_n vcc in_n tail vss npn13G2 Nx=1",
             "xmtail tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4",
             "+ as=3.4p ad=1.9p ps=21.36u pd=10.76u",
             "cwire_p in_p vss 8f", "cwire_n in_n vss 8f", ".ends block_runs_next_stage"]
    lines += [f"xload_{name} {name}_p {name}_n vcc 0 bias_tail block_runs_next_stage" for name in outputs]
    return lines


def slicer(input_p, input_n, threshold="threshold"):
    bits = " ".join(f"{threshold}{bit}" for bit in range(6))
    return [f"xslicer {input_p} {input_n} clk_p clk_n even_p even_n odd_p odd_n error_p error_n",
            f"+ {bits} vcc vdd 0 bias_tail slicer_bank"]


def static_clock():
    # The clock stands at its CML levels, so the odd master tracks and the even master holds.
    return ["vclock_p clock_source_p 0 {vcc}", "vclock_n clock_source_n 0 {vcc-0.3}",
            "rclock_p clock_source_p clk_p 50", "rclock_n clock_source_n clk_n 50"]


def zero_threshold():
    return [f"vthreshold{bit} threshold{bit} 0 0" for bit in range(6)]


def includes(header, netlist, ctle=False):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    if ctle:
        lines.append(f'.include "{CTLE}"')
    return lines


def control(body, sparse=False):
    lines = [".option sparse"] if sparse else []
    return lines + [".control", "set wr_singlescale", "set wr_vecnames", *body, ".endc", ".end"]


# Channel

def pulse_points(ui=UI, ramp=TX_RAMP, emf=1.0):
    """One-UI pulse with the lane's ramps, its leading ramp starting at t = 0."""
    return [(0.0, 0.0), (ramp, emf), (ui, emf), (ui + ramp, 0.0)]


def pulse_spectrum(frequency, ui=UI, ramp=TX_RAMP):
    """Fourier transform of pulse_points at 1 V, in V s."""
    frequency = np.asarray(frequency, dtype=float)
    return ui * np.sinc(frequency * ui) * np.sinc(frequency * ramp) * np.exp(-1j * np.pi * frequency * (ui + ramp))


def pulse_from_response(frequency, response, midband, points=CHANNEL_POINTS, step=STEP):
    """Pulse response on the time grid from a response on the bins k df, k = 1 to K.

    The response is taken times the pulse's own spectrum and inverse-transformed over one period
    1/df, which must exceed the record, and bins above K are left empty. The DC bin takes the
    real part of the response at mid band, because the board coupling opens the circuit at DC
    while the record sees it as a short.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 2 or len(response) != len(frequency):
        raise BlockRunError("the response needs one value at each of at least two frequencies")
    if not np.all(np.isfinite(response)) or not math.isfinite(midband):
        raise BlockRunError("the response is not finite")
    df = frequency[0]
    if not df > 0 or not np.allclose(frequency, df * np.arange(1, len(frequency) + 1), rtol=1e-9, atol=0):
        raise BlockRunError("the response is not on the bins k df from k = 1")
    period = 1 / df
    if period <= points * step * (1 + 1e-9):
        raise BlockRunError(f"the grid's period {period * 1e9:.4g} ns does not exceed the "
                            f"{points * step * 1e9:.4g} ns record")
    length = int(round(period / step))
    if abs(length * step - period) > 1e-6 * step:
        raise BlockRunError("the grid's period is not a whole number of time steps")
    if len(frequency) > length // 2:
        raise BlockRunError("the response reaches past half the sampling rate")
    spectrum = np.zeros(length // 2 + 1, dtype=complex)
    spectrum[0] = midband * pulse_spectrum(0.0)
    spectrum[1:len(frequency) + 1] = response * pulse_spectrum(frequency)
    return np.fft.irfft(spectrum, length)[:points] / step


def channel_deck(temps=CHANNEL_TEMPS, points=CHANNEL_POINTS, step=STEP):
    """The pulse at each temperature, at the open far end and, for comparison, into 50 ohm."""
    pwl_p = " ".join(f"{t:.6e} {v / 2:g}" for t, v in pulse_points())
    pwl_n = " ".join(f"{t:.6e} {-v / 2:g}" for t, v in pulse_points())
    stop = (points - 1) * step
    lines = ["* channel pulse per temperature", f'.include "{CHANNEL}"',
             "* 1 V differential EMF pulse, 50 ohm per side",
             f"vsource_p emf_p 0 pwl({pwl_p})", f"vsource_n emf_n 0 pwl({pwl_n})",
             "rsource_p emf_p near_p 50", "rsource_n emf_n near_n 50",
             "xtrace_p near_p far_p channel_trace", "xtrace_n near_n far_n channel_trace",
             "xtrace_matched_p near_matched_p far_matched_p channel_trace",
             "xtrace_matched_n near_matched_n far_matched_n channel_trace",
             "* far end open; 1 Gohm keeps a DC path",
             "rfar_p far_p 0 1g", "rfar_n far_n 0 1g",
             "* the same trace into 50 ohm per side",
             "rsource_matched_p emf_p near_matched_p 50", "rsource_matched_n emf_n near_matched_n 50",
             "rload_p far_matched_p 0 50", "rload_n far_matched_n 0 50"]
    body = []
    for temp in temps:
        label = str(temp).replace("-", "m")
        body += [f"option temp={temp}",
                 f"tran {step:.9e} {stop:.9e} 0 {step / 4:.9e}",
                 "linearize v(far_p) v(far_n) v(far_matched_p) v(far_matched_n)",
                 "let pulse = v(far_p) - v(far_n)", "let matched = v(far_matched_p) - v(far_matched_n)",
                 f"wrdata channel_{label} pulse matched"]
    return "\n".join(lines + control(body)) + "\n"


# Front end: pads, termination, ctle and slicer bank

def boost_code(code):
    """Boost pins at vdd levels from the parameter code, and a start for the code level shifters.

    Each ctle_stage turns a code bit into a gate at vcc through a latching level shifter. Without
    a start on the shifters' nodes for the code at hand, the operating point at the fast process
    and 85 C fell through gmin and source stepping to a transient start, several minutes a code.
    """
    lines = [f".param code={code}"]
    for bit in range(4):
        lines += [f".param boost_bit{bit}={{floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})}}",
                  f"vboost{bit} boost{bit} 0 {{vdd*boost_bit{bit}}}"]
        for stage in (1, 2):
            path = f"xctle.xstage{stage}"
            lines.append(f".nodeset v({path}.gate{bit})={{vcc*(1-boost_bit{bit})}} "
                         f"v({path}.xshift{bit}.other)={{vcc*boost_bit{bit}}} "
                         f"v({path}.xshift{bit}.code_b)={{vdd*(1-boost_bit{bit})}}")
    return lines


def floating_source():
    # The DC sweep moves a source of its own in series with vdrive along sweep_path, so that it
    # starts at zero, where the seed holds, and needs one operating point for both signs.
    return ["* source, floating at 50 ohm per side as the AC-coupled channel",
            "vdrive drive_p drive_m dc 0 ac 1",
            "vsweep drive_sweep 0 0", f"bsweep drive_m drive_n v={sweep_path('v(drive_sweep)')}",
            "rsource_p drive_p pad_p 50", "rsource_n drive_n pad_n 50"]


def sweep_path(swept, limit=COMPRESSION_LIMIT, step=COMPRESSION_STEP, returns=RETURN_STEPS):
    """EMF against the swept value: up from 0 to limit, back to 0 in returns steps of the sweep,
    then down to -limit, one step of the EMF for each step of the sweep but on the way back."""
    turn = limit + returns * step
    return (f"({swept} <= {limit:g} ? {swept} : ({swept} <= {turn:g} ? "
            f"{limit:g} - ({swept} - {limit:g}) * {limit / (returns * step):g} : {turn:g} - {swept}))")


def sweep_length(limit=COMPRESSION_LIMIT, step=COMPRESSION_STEP, returns=RETURN_STEPS):
    """Points of the swept path, from 0 to its end."""
    return 2 * int(round(limit / step)) + returns + 1


def channel_source(emf=RECEIVER_PULSE_EMF):
    """The lane's transmitter, trace and board coupling ahead of the pads, sending one pulse."""
    pwl_p = " ".join(f"{t:.6e} {v / 2:g}" for t, v in pulse_points(emf=emf))
    pwl_n = " ".join(f"{t:.6e} {-v / 2:g}" for t, v in pulse_points(emf=emf))
    return [f'.include "{CHANNEL}"',
            f"* {emf * 1e3:g} mV differential EMF pulse, 50 ohm per side, through the trace",
            f"vsource_p emf_p 0 pwl({pwl_p})", f"vsource_n emf_n 0 pwl({pwl_n})", *channel_path()]


def channel_ac_source():
    """The same path with a 1 V differential AC EMF."""
    return [f'.include "{CHANNEL}"', "* 1 V differential AC EMF, 50 ohm per side, through the trace",
            "vsource_p emf_p 0 dc 0 ac 0.5", "vsource_n emf_n 0 dc 0 ac 0.5 180", *channel_path()]


def channel_path():
    return ["rsource_p emf_p near_p 50", "rsource_n emf_n near_n 50",
            "xtrace_p near_p board_p channel_trace", "xtrace_n near_n board_n channel_trace",
            "ccouple_p board_p pad_p 100n", "ccouple_n board_n pad_n 100n"]


def front_end_circuit(header, netlist, code=0, source=None, start=None):
    lines = includes(header, netlist, ctle=True)
    lines += ["", *supplies()]
    lines += ["", *(floating_source() if source is None else source),
              "xtermination pad_p pad_n vcc 0 input_termination"]
    lines += ["", "* boost code", *boost_code(code)]
    lines += ["xctle pad_p pad_n slin_p slin_n boost0 boost1 boost2 boost3 vcc vdd 0 bias_tail ctle"]
    # The slicer outputs stay unloaded: with the clock standing still they do not reach the
    # input, and a load on them triples the operating point's cost.
    lines += ["", "* slicer bank as the load", *static_clock(), *zero_threshold(), *slicer("slin_p", "slin_n")]
    lines += ["", *(start_hints(pads=True) if start is None else start)]
    return lines


# Seeded operating points
#
# From the bias hints alone every front-end operating point takes gmin stepping, 1.3 to 4.4 s
# of CPU each. Started from every named node of one solution at the same temperature, all 16
# codes converge by Newton iterations alone, once the slicer bank neutralizes with cap_cmim.

# Held thermal nodes, code pins and code level shifters keep their own starts, and the floating
# source's nodes are left out because the channel decks have none.
SEED_SKIP = re.compile(r"\.t$|^boost\d$|\.gate\d$|\.xshift\d\.(other|code_b)$|^drive_\w+$")


def seed_deck(header, netlist, temp, rises, code=SEED_CODE):
    lines = [f"* front end operating point at {temp} C and code {code}, the start for every code"]
    lines += front_end_circuit(header, netlist, code) + thermal_hold(rises)
    return "\n".join(lines + control(["op", "print all > nodes.txt"])) + "\n"


def parse_nodes(path, branches=False):
    """Node voltages of an ngspice 'print all' listing, by node name; branch currents and
    device-internal nodes, whose names hold '#', are left out, but with branches the source
    currents (NAME#branch) are kept too."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"no operating point listing {path}")
    nodes = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise BlockRunError(f"{path}:{number}: unreadable line")
        name, text = match.groups()
        if "(" in name or ("#" in name and not (branches and name.endswith("#branch"))):
            continue
        try:
            value = float(text)
        except ValueError:
            raise BlockRunError(f"{path}:{number}: unreadable value {text}") from None
        if not math.isfinite(value):
            raise BlockRunError(f"{path}:{number}: {name} is {text}")
        nodes[name] = value
    if not nodes:
        raise BlockRunError(f"{path}: no node voltage")
    return nodes


# Latch outputs of the slicer bank. With the clock standing, each latch has a balanced solution
# beside its two settled ones. From a seed whose data latches had settled, Newton failed at every
# start from 55 to 85 C on one extraction, and from the same seed with every latch pair at its
# mean it converged, so the start takes each pair's mean.
LATCH_PAIRS = ("even", "odd", "error", "xslicer.me", "xslicer.mo", "xslicer.so", "xslicer.mr")


def seeded_start(nodes):
    """.nodeset lines that start every node of a solution at its value, but those of SEED_SKIP,
    with the slicer's latch pairs at their means."""
    nodes = dict(nodes)
    for pair in LATCH_PAIRS:
        if f"{pair}_p" in nodes and f"{pair}_n" in nodes:
            nodes[f"{pair}_p"] = nodes[f"{pair}_n"] = (nodes[f"{pair}_p"] + nodes[f"{pair}_n"]) / 2
    kept = [(name, value) for name, value in nodes.items() if not SEED_SKIP.search(name)]
    if not any(name == "bias_tail" for name, _ in kept):
        raise BlockRunError("the start holds no bias_tail")
    return [f".nodeset v({name})={value:.9g}" for name, value in kept]


def interpolated_nodes(seeds, temp):
    """Node voltages at temp, linear between the two nearest seed temperatures."""
    temps = sorted(seeds)
    if not temps or temp < temps[0] or temp > temps[-1]:
        raise BlockRunError(f"no seed on either side of {temp} C")
    if temp in seeds:
        return dict(seeds[temp])
    upper = next(t for t in temps if t > temp)
    lower = max(t for t in temps if t < temp)
    weight = (temp - lower) / (upper - lower)
    common = [name for name in seeds[lower] if name in seeds[upper]]
    return {name: (1 - weight) * seeds[lower][name] + weight * seeds[upper][name] for name in common}


def thermal_hold(rises):
    """Sources that hold each HBT's thermal node at its operating-point rise.

    ngspice's small-signal load of the kit's VBIC model drives the thermal node with the
    opposite sign to its DC solution, so AC and noise below about 100 MHz disagree with the DC
    sweep by up to 25 %. Holding every device at its own operating temperature makes the AC,
    noise and DC runs one isothermal circuit, which is what the signal sees above the thermal
    corner of about 30 MHz (5 ns).
    """
    lines = ["* thermal nodes held at the operating point's rise"]
    lines += [f"vthermal{k} {node} 0 dc {value:.9g}" for k, (node, value) in enumerate(rises)]
    return lines


def thermal_deck(lines):
    return "\n".join(["* operating point for the thermal rises"] + lines + control(["op", "print all > rises.txt"])) + "\n"


def front_end_deck(header, netlist, temp, rises, start=None, points=FRONT_END_POINTS):
    top = (points - 1) * DF
    body = []
    for code in range(BOOST_CODES):
        body += [f"alterparam code={code}", "reset",
                 f"ac lin {points} {FIRST_POINT:g} {top:.9e}",
                 "let h = (v(slin_p) - v(slin_n)) / (v(drive_p) - v(drive_n))",
                 "let hre = real(h)", "let him = imag(h)",
                 f"wrdata ac_code{code} hre him",
                 "let hpad = (v(slin_p) - v(slin_n)) / (v(pad_p) - v(pad_n))",
                 "let hre = real(hpad)", "let him = imag(hpad)",
                 f"wrdata pad_code{code} hre him",
                 "let hmiddle = (v(xctle.middle_p) - v(xctle.middle_n)) / (v(pad_p) - v(pad_n))",
                 "let hre = real(hmiddle)", "let him = imag(hmiddle)",
                 f"wrdata middle_code{code} hre him"]
        end = (sweep_length() - 1) * COMPRESSION_STEP
        body += [f"dc vsweep 0 {end + COMPRESSION_STEP / 4:g} {COMPRESSION_STEP:g}",
                 "let y = v(slin_p) - v(slin_n)", "let emf = v(drive_p) - v(drive_n)",
                 "let pad = v(pad_p) - v(pad_n)", "let tail = v(bias_tail)",
                 "let middle = v(xctle.middle_p) - v(xctle.middle_n)",
                 f"wrdata dc_code{code} emf y tail pad middle"]
    lines = [f"* front end at {temp} C: AC from the pads and DC sweep per boost code"]
    lines += front_end_circuit(header, netlist, start=start) + thermal_hold(rises) + control(body)
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, rises, start=None, codes=NOISE_CODES):
    # KLU gives wrong .noise results, so this deck uses the sparse solver.
    grid = f"dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}"
    body = []
    for code in codes:
        body += [f"alterparam code={code}", "reset", f"noise v(slin_p,slin_n) vdrive {grid}", "setplot previous",
                 f"wrdata noise_code{code} onoise_spectrum"]
    reference = codes[0]
    body += [f"alterparam code={reference}", "reset",
             f"noise v(xslicer.d_p,xslicer.d_n) vdrive {grid}", "setplot previous",
             "wrdata noise_preamp onoise_spectrum",
             f"ac {grid}",
             "let gain = mag((v(xslicer.d_p) - v(xslicer.d_n)) / (v(slin_p) - v(slin_n)))",
             "wrdata preamp_gain gain"]
    lines = ["* front end and data preamplifier noise"] + front_end_circuit(header, netlist, start=start)
    lines += thermal_hold(rises)
    return "\n".join(lines + control(body, sparse=True)) + "\n"


def receiver_channel_deck(header, netlist, temp, rises, points=CHANNEL_POINTS, step=STEP, limit=STEP / 2):
    """The channel's pulse at the pads with the receiver as its load, by transient.

    The pads are far from 100 ohm differential above a few GHz (about 64 - 49j ohm at 8 GHz at
    typical), and their reflection returns from the trace's lumped sections, so the pulse into
    50 ohm per side does not give the pads' voltage. The block runs take the same pulse from
    receiver_channel_ac_deck at a tenth of the CPU, and this deck is kept as the reference for
    tools/channel/compare_pad_pulse.py.
    """
    lines = [f"* channel pulse at the pads at {temp} C, receiver at code {RECEIVER_LOAD_CODE}"]
    lines += front_end_circuit(header, netlist, RECEIVER_LOAD_CODE, channel_source())
    lines += thermal_hold(rises)
    body = [f"tran {step:.9e} {(points - 1) * step:.9e} 0 {limit:.9e}",
            "linearize v(pad_p) v(pad_n)",
            "let pad = v(pad_p) - v(pad_n)",
            f"let pulse = (pad - pad[0]) / {RECEIVER_PULSE_EMF:g}",
            "wrdata receiver_channel pulse"]
    return "\n".join(lines + control(body)) + "\n"


def receiver_channel_ac_deck(header, netlist, temp, rises, start=None, df=CHANNEL_DF, top=CHANNEL_TOP):
    """The response from the EMF to the pads on the bins k df up to top, and at mid band."""
    bins = int(round(top / df))
    lines = [f"* channel at the pads at {temp} C, receiver at code {RECEIVER_LOAD_CODE}, small signal"]
    lines += front_end_circuit(header, netlist, RECEIVER_LOAD_CODE, channel_ac_source(), start)
    lines += thermal_hold(rises)
    body = []
    for name, sweep in (("channel_midband", f"ac lin 1 {CHANNEL_MIDBAND:g} {CHANNEL_MIDBAND:g}"),
                        ("channel_ac", f"ac lin {bins} {df:.9e} {bins * df:.9e}")):
        body += [sweep, "let h = (v(pad_p) - v(pad_n)) / (v(emf_p) - v(emf_n))",
                 "let hre = real(h)", "let him = imag(h)", f"wrdata {name} hre him"]
    return "\n".join(lines + control(body)) + "\n"


# Clock buffer with its loads

def bench_clock(delay):
    swing = CLOCK_EMF_SWING / 2
    half = PERIOD / 2 - CLOCK_RAMP
    pulse = f"{delay:.6e} {CLOCK_RAMP:.3e} {CLOCK_RAMP:.3e} {half:.6e} {PERIOD:.6e}"
    return ["* bench clock, 8 GHz, 50 ohm per side, common mode vcc - 0.5 V",
            "vclk_cm clk_cm 0 {vcc-0.5}",
            f"vclk_p clk_emf_p clk_cm PULSE({-swing / 2:g} {swing / 2:g} {pulse})",
            f"vclk_n clk_emf_n clk_cm PULSE({swing / 2:g} {-swing / 2:g} {pulse})",
            "rclk_p clk_emf_p clk8_p 50", "rclk_n clk_emf_n clk8_n 50"]


def clock_loads(reset_release):
    reset = "vreset reset_source 0 0" if reset_release is None else \
        f"vreset reset_source 0 pwl(0 {{vdd}} {reset_release:.6e} {{vdd}} {reset_release + 40e-12:.6e} 0)"
    return ["* clock buffer, loaded by the slicer bank and divider_rank1 over 120 um of wire",
            "xbuffer clk8_p clk8_n clk_p clk_n vcc 0 bias_tail clock_buffer",
            "cwire_clk_p clk_p 0 24f", "cwire_clk_n clk_n 0 24f",
            reset, "rreset reset_source reset 200",
            "xdivider clk_p clk_n i_p i_n q_p q_n reset vcc vdd 0 bias_tail divider_rank1",
            "* divider outputs: 100 um of wire each",
            "cwire_i_p i_p 0 20f", "cwire_i_n i_n 0 20f", "cwire_q_p q_p 0 20f", "cwire_q_n q_n 0 20f"]


def clock_noise_circuit(header, netlist):
    lines = includes(header, netlist) + ["", *supplies(), ""]
    lines += ["* bench clock at zero difference; its source resistors are noiseless, because the model",
              "* adds the bench clock's own jitter",
              "vclk_cm clk_cm 0 {vcc-0.5}", "vclk_p clk_emf_p clk_cm dc 0 ac 1", "vclk_n clk_emf_n clk_cm dc 0",
              "rclk_p clk_emf_p clk8_p 50 noisy=0", "rclk_n clk_emf_n clk8_n 50 noisy=0"]
    lines += clock_loads(None)
    lines += ["* slicer bank input at its common mode", "vdata data 0 {vcc-0.5}",
              "rdata_p data in_p 50 noisy=0", "rdata_n data in_n 50 noisy=0", *zero_threshold(), *slicer("in_p", "in_n")]
    return lines + start_hints()


def clock_noise_deck(header, netlist, rises):
    lines = ["* clock buffer output noise with the bench clock standing at its crossing"]
    lines += clock_noise_circuit(header, netlist) + thermal_hold(rises)
    body = [f"noise v(clk_p,clk_n) vclk_p dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}", "setplot previous",
            "wrdata clock_noise onoise_spectrum"]
    return "\n".join(lines + control(body, sparse=True)) + "\n"


# Threshold DAC

def threshold_deck(header, netlist):
    lines = ["* threshold DAC: preamplifier output per code, and its input transfer"]
    lines += includes(header, netlist) + ["", *supplies(), ""]
    lines += ["* input, 50 ohm per side around vcc - 0.5 V, set by one swept source",
              "vsweep sweep 0 0", "vcommon common 0 {vcc-0.5}",
              "bsource_p source_p common v=v(sweep)/2", "bsource_n source_n common v=-v(sweep)/2",
              "rsource_p source_p in_p 50", "rsource_n source_n in_n 50"]
    lines += ["* threshold code", "vcode code 0 0", *code_sources("threshold", "code", 6)]
    lines += static_clock() + slicer("in_p", "in_n") + start_hints()
    body = [f"dc vcode 0 {THRESHOLD_CODES - 1 + 0.001:g} 1",
            "let preamp = v(xslicer.a_p) - v(xslicer.a_n)", "let input = v(in_p) - v(in_n)",
            "wrdata dac_codes preamp input",
            "dc vsweep -0.1 0.6001 0.005",
            "let preamp = v(xslicer.a_p) - v(xslicer.a_n)", "let input = v(in_p) - v(in_n)",
            "wrdata dac_input input preamp"]
    for code, (low, high) in THRESHOLD_CHECKS.items():
        body += [f"alter vcode dc={code}", f"dc vsweep {low:g} {high + 0.0001:g} 0.005",
                 "let preamp = v(xslicer.a_p) - v(xslicer.a_n)", "let input = v(in_p) - v(in_n)",
                 f"wrdata dac_check{code} input preamp"]
    return "\n".join(lines + control(body)) + "\n"


# Clock delay and aperture

def walk_edges(count, first, step=WALK_STEP, ui=UI):
    """Centres of the 1010 data's edges, each one UI plus one walk step after the last."""
    return [first + k * (ui + step) for k in range(count)]


def walk_pwl(edges, swing, ramp=TX_RAMP):
    """PWL of alternating data, low before the first edge, one edge at each centre."""
    level = -swing / 2
    points = [(0.0, level)]
    for centre in edges:
        points += [(centre - ramp / 2, level), (centre + ramp / 2, -level)]
        level = -level
    return points


def timing_plan(centre=WALK_CENTRE, span=WALK_SPAN, step=WALK_STEP):
    """Data edges and stop time. The edge nearest clock edge n lies centre - span/2 + 2 n step
    after the source's crossing, counting n from the first edge after the settling periods."""
    periods = int(round(span / (2 * step)))
    count = 2 * (SETTLE_PERIODS + periods + 1)
    first = CLOCK_START + CLOCK_RAMP / 2 + centre - span / 2 - SETTLE_PERIODS * 2 * step
    edges = walk_edges(count, first, step)
    stop = edges[-1] + PERIOD + READ_DELAY + 20e-12
    return edges, stop


def timing_deck(header, netlist, temp, limit=2e-12):
    edges, stop = timing_plan()
    data = walk_pwl(edges, DATA_EMF_SWING)
    pwl_p = " ".join(f"{t:.6e} {{vcc-0.5+{v / 2:.6g}}}" for t, v in data)
    pwl_n = " ".join(f"{t:.6e} {{vcc-0.5-{v / 2:.6g}}}" for t, v in data)
    lines = [f"* clock delay and aperture at {temp} C"]
    lines += includes(header, netlist) + ["", *supplies(), ""]
    lines += bench_clock(CLOCK_START) + clock_loads(CLOCK_START + 2 * PERIOD)
    lines += ["* data, 1010 with edges drifting against the clock, 50 ohm per side",
              f"vdata_p data_p 0 pwl({pwl_p})", f"vdata_n data_n 0 pwl({pwl_n})",
              "rdata_p data_p in_p 50", "rdata_n data_n in_n 50", *zero_threshold(), *slicer("in_p", "in_n")]
    lines += next_stage_loads(["even", "odd", "error"]) + start_hints()
    body = [f"tran 1p {stop:.6e} 0 {limit:.3e}",
            "let source = v(clk_emf_p) - v(clk_emf_n)", "let clock = v(clk_p) - v(clk_n)",
            "let input = v(in_p) - v(in_n)", "let even = v(even_p) - v(even_n)", "let odd = v(odd_p) - v(odd_n)",
            "wrdata timing source clock input even odd"]
    return "\n".join(lines + control(body)) + "\n"


# Offset ramps

def offset_plan(span=OFFSET_SPAN, step=OFFSET_STEP, settle=OFFSET_SETTLE):
    periods = int(round(2 * span / step))
    top = settle + periods * PERIOD
    bottom = top + periods * PERIOD
    return top, bottom, bottom + PERIOD


def offset_deck(header, netlist, seed, span=OFFSET_SPAN, step=OFFSET_STEP, limit=10e-12):
    top, bottom, stop = offset_plan(span, step)
    half = span / 2
    lines = [f"* data sampler offset, mismatch sample {seed}"]
    lines += includes(header, netlist) + ["", *supplies(), ""]
    lines += ["* 8 GHz CML clock, 50 ohm per side, 15 ps edges",
              "vclock_p clock_source_p 0 pulse({vcc-0.3} {vcc} 50p 15p 15p 47.5p 125p)",
              "vclock_n clock_source_n 0 pulse({vcc} {vcc-0.3} 50p 15p 15p 47.5p 125p)",
              "rclock_p clock_source_p clk_p 50", "rclock_n clock_source_n clk_n 50",
              f"* input ramp, -{span * 1e3:g} to +{span * 1e3:g} mV and back, 50 ohm per side",
              f"vinput_p source_p 0 pwl(0 {{vcc-0.5-{half}}} {OFFSET_SETTLE:.6e} {{vcc-0.5-{half}}} "
              f"{top:.6e} {{vcc-0.5+{half}}} {bottom:.6e} {{vcc-0.5-{half}}})",
              f"vinput_n source_n 0 pwl(0 {{vcc-0.5+{half}}} {OFFSET_SETTLE:.6e} {{vcc-0.5+{half}}} "
              f"{top:.6e} {{vcc-0.5-{half}}} {bottom:.6e} {{vcc-0.5+{half}}})",
              "rinput_p source_p in_p 50", "rinput_n source_n in_n 50", *zero_threshold(), *slicer("in_p", "in_n")]
    lines += next_stage_loads(["even", "odd", "error"]) + start_hints()
    # A 10 ps step limit gave the same decisions as 1 ps on a sample at typical.
    body = [f"tran 1p {stop:.6e} 0 {limit:.3e}",
            "let clock = v(clk_p) - v(clk_n)", "let even = v(even_p) - v(even_n)",
            "let odd = v(odd_p) - v(odd_n)", "let input = v(source_p) - v(source_n)",
            "wrdata offset clock even odd input"]
    return "\n".join(lines + control(body)) + "\n"


# Running ngspice

class TimestepError(BlockRunError):
    pass


class OperatingPointError(BlockRunError):
    pass


# ngspice's words when an operating point, alone or before a transient, does not converge
OPERATING_POINT_FAILED = re.compile(
    r"transient op failed|operating point could not be simulated|dc solution failed|no convergence in dc", re.I)


def run_deck(folder, name, deck, environment, init=None):
    """Run one deck in a fresh folder; returns the CPU seconds that ngspice took."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if init is not None:
        shutil.copy(init, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    found = ERROR_PATTERNS.search(text)
    if process.returncode != 0 or found:
        reason = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip() if found else \
            f"exit status {process.returncode}"
        if OPERATING_POINT_FAILED.search(text):
            kind = OperatingPointError
        elif "timestep too small" in reason.lower():
            kind = TimestepError
        else:
            kind = BlockRunError
        error = kind(f"ngspice failed on {folder / name}.sp: {reason}")
        error.cpu = cpu
        raise error
    return cpu


def without_hints(deck):
    """The deck with its .nodeset lines taken out."""
    return "".join(line for line in deck.splitlines(keepends=True)
                   if not line.lstrip().lower().startswith(".nodeset"))


def run_started(folder, name, deck, environment, init=None):
    """Run a deck, and once more without its .nodeset start hints if the operating point fails.

    The hints keep the solver off a false solution with bias_tail far from its level, but the
    kit's OSDI models limit no Newton step, and from a hinted start the first iterations can run
    into a NaN at some corners (doc/design_notes/model-operating-point-hints.rst). Without the
    hints ngspice's gmin stepping starts from zero instead; the measurements that follow refuse
    a deck whose clocks or outputs do not behave, so a false solution fails there.
    """
    try:
        return run_deck(folder, name, deck, environment, init)
    except OperatingPointError as error:
        plain = without_hints(deck)
        if plain == deck:
            raise
        print(f"# {error}; again without the .nodeset start hints", file=sys.stderr)
        return error.cpu + run_deck(folder, name, plain, environment, init)


def run_transient(folder, name, maker, environment, init, fallback=2e-12):
    """Run a transient deck, and once more with a tighter step limit if the solver's step collapses.

    At some corners and seeds a clock edge collapses the step in a clock follower; a tighter
    limit carries it through at two to three times the CPU. A failed operating point is not a
    collapsed step, and goes to run_started's retry instead.
    """
    try:
        return run_started(folder, name, maker(), environment, init)
    except TimestepError as error:
        print(f"# {error}; again with a {fallback * 1e12:g} ps step limit", file=sys.stderr)
        return error.cpu + run_started(folder, name, maker(limit=fallback), environment, init)


# Reading ngspice output

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by header name."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"no ngspice output {path}")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise BlockRunError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise BlockRunError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise BlockRunError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise BlockRunError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name not in header:
            raise BlockRunError(f"{path}: no column {name}")
        columns[name] = table[:, header.index(name)]
    columns["scale"] = table[:, 0]
    return columns


# Measurements

def crossings(time, values, direction=0):
    """Times of zero crossings, linearly interpolated; +1 rising only, -1 falling only."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing_delay(source, pins, after=0.0):
    """Mean delay from each source crossing to the first pin crossing after it, over the pin
    crossings from after on. Every delay must lie within one source interval."""
    source, pins = np.sort(np.asarray(source, dtype=float)), np.sort(np.asarray(pins, dtype=float))
    pins = pins[pins >= after]
    if len(source) < 2 or len(pins) < 2:
        raise BlockRunError("too few clock crossings for a delay")
    interval = float(np.median(np.diff(source)))
    position = np.searchsorted(source, pins) - 1
    if np.any(position < 0):
        raise BlockRunError("a pin crossing comes before any source crossing")
    delays = pins - source[position]
    if np.max(delays) > interval / 2:
        raise BlockRunError("a clock delay exceeds half the clock's interval, so the crossings can't be paired")
    if np.ptp(delays) > 0.1 * interval:
        raise BlockRunError(f"the clock delay wanders by {np.ptp(delays) * 1e12:.2f} ps")
    return float(np.mean(delays))


def edge_slope(time, values, moments, half_width=3e-12, step=0.25e-12):
    """Mean magnitude of the slope at the given crossings, from a line fitted over +-half_width."""
    slopes = []
    for moment in moments:
        grid = np.arange(moment - half_width, moment + half_width + step / 2, step)
        if grid[0] < time[0] or grid[-1] > time[-1]:
            continue
        slopes.append(abs(np.polyfit(grid, np.interp(grid, time, values), 1)[0]))
    if not slopes:
        raise BlockRunError("no crossing to take a slope from")
    return float(np.mean(slopes))


def sampling_instant(clock_edges, data_times, data_rising, decisions):
    """Offset from the clock edge at which a data crossing stops reaching the decision.

    For each clock edge the nearest data crossing is taken. A decision equal to the data's
    level after that crossing means the crossing came before the sampling instant. Every such
    offset must lie below every offset whose decision still shows the level before it; the
    instant is the midpoint of the gap, and the gap is the resolution.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    data_times = np.asarray(data_times, dtype=float)
    if len(clock_edges) != len(decisions):
        raise BlockRunError("one decision is needed for each clock edge")
    if len(data_times) == 0 or len(data_times) != len(data_rising):
        raise BlockRunError("no data crossings")
    early, late = [], []
    for edge, decision in zip(clock_edges, decisions):
        nearest = int(np.argmin(np.abs(data_times - edge)))
        offset = data_times[nearest] - edge
        after = 1 if data_rising[nearest] else 0
        (early if decision == after else late).append(offset)
    if not early or not late:
        raise BlockRunError("the data crossings never passed the sampling instant")
    if max(early) >= min(late):
        raise BlockRunError(f"decisions overlap between {min(late) * 1e12:.2f} and {max(early) * 1e12:.2f} ps")
    return (max(early) + min(late)) / 2, min(late) - max(early)


def sampler_decisions(time, clock, output, phase):
    """Clock crossings that take decisions for a sampler, and the decision of each.

    The even sampler decides at rising crossings, and its output holds the bit READ_DELAY
    later. The odd sampler decides at falling crossings, and its bit appears after the next
    rising crossing, read READ_DELAY after that.
    """
    rising, falling = crossings(time, clock, +1), crossings(time, clock, -1)
    edges, reads = [], []
    for edge in (rising if phase == "even" else falling):
        if phase == "even":
            read = edge + READ_DELAY
        else:
            later = rising[rising > edge]
            if len(later) == 0:
                continue
            read = later[0] + READ_DELAY
        if read <= time[-1]:
            edges.append(edge)
            reads.append(read)
    values = np.interp(reads, time, output)
    return np.array(edges), [int(value > 0) for value in values]


def bandwidth(frequency, magnitude):
    """First frequency above the response's peak where it falls to 1/sqrt(2) of the peak."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[peak:] < level)[0]
    if len(below) == 0:
        raise BlockRunError("the response does not fall 3 dB below its peak within the grid")
    k = peak + int(below[0])
    high, low = magnitude[k - 1], magnitude[k]
    return float(frequency[k - 1] + (high - level) / (high - low) * (frequency[k] - frequency[k - 1]))


def integrate_density(frequency, density, low, high):
    """RMS from a noise density in V/sqrt(Hz), integrated from low to high (log-linear)."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise BlockRunError("noise spectrum is empty, unsorted or negative")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise BlockRunError(f"noise band {low:g} to {high:g} Hz lies outside the spectrum")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def on_grid(frequency, values, grid):
    """Positive values moved to another frequency grid inside their own, log-log."""
    frequency, values, grid = (np.asarray(x, dtype=float) for x in (frequency, values, grid))
    if np.any(np.diff(frequency) <= 0) or np.any(values <= 0):
        raise BlockRunError("values to move between grids are unsorted or not positive")
    if grid[0] < frequency[0] * (1 - 1e-6) or grid[-1] > frequency[-1] * (1 + 1e-6):
        raise BlockRunError("the grid reaches past the values")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def own_density(total, front_end, gain):
    """Density that a stage adds at its input: its output density over its gain, less the
    density that reaches it from the front end."""
    total, front_end, gain = (np.asarray(values, dtype=float) for values in (total, front_end, gain))
    if np.any(gain <= 0):
        raise BlockRunError("the preamplifier gain is not positive")
    difference = (total / gain) ** 2 - front_end ** 2
    if np.any(difference < -0.05 * front_end ** 2):
        raise BlockRunError("the preamplifier output holds less noise than its input")
    return np.sqrt(np.maximum(difference, 0.0))


def offset_statistics(samples):
    """Signed worse offset per sample, and |mean| + 3 sigma of it over the samples.

    samples is a list of {sampler: offset}. Sigma is the sample standard deviation.
    """
    if len(samples) < 2:
        raise BlockRunError("the offset statistic needs at least two samples")
    try:
        worst = [slicer_check.worse(sample)[1] for sample in samples]
    except slicer_check.MeasureError as error:
        raise BlockRunError(str(error)) from None
    mean, sigma = float(np.mean(worst)), float(np.std(worst, ddof=1))
    return abs(mean) + 3 * sigma, mean, sigma, worst


def mean_window(hysteresis):
    """Mean magnitude of the trip points' spread, up less down, over every sampler and sample."""
    values = [abs(value) for value in hysteresis]
    if not values or not all(math.isfinite(value) for value in values):
        raise BlockRunError("no hysteresis to take the window from")
    return float(np.mean(values))


def inverse_level(inputs, outputs, targets):
    """Inputs at which a rising transfer reaches each target, by linear interpolation."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if len(inputs) < 2 or np.any(np.diff(outputs) <= 0):
        raise BlockRunError("the transfer does not rise at every point")
    targets = np.asarray(targets, dtype=float)
    if np.any(targets < outputs[0]) or np.any(targets > outputs[-1]):
        raise BlockRunError("a target lies outside the swept transfer")
    return np.interp(targets, outputs, inputs)


def zero_crossing(inputs, outputs):
    found = crossings(inputs, outputs)
    if len(found) != 1:
        raise BlockRunError(f"the transfer crosses zero {len(found)} times")
    return float(found[0])


# Parsing each run

def parse_channel(folder, temps=CHANNEL_TEMPS):
    """Open-circuit pulse per temperature, and the pulse into 50 ohm per side."""
    pulses, matched = {}, {}
    for temp in temps:
        table = read_table(folder / f"channel_{str(temp).replace('-', 'm')}", ["pulse", "matched"])
        time = table["scale"]
        if len(time) != CHANNEL_POINTS or not np.allclose(time, np.arange(CHANNEL_POINTS) * STEP, rtol=1e-6, atol=1e-15):
            raise BlockRunError(f"{folder}: the pulse at {temp} C is not on the {CHANNEL_POINTS}-point grid")
        pulses[temp], matched[temp] = table["pulse"], table["matched"]
    return pulses, matched


def parse_receiver_channel_ac(folder, df=CHANNEL_DF, top=CHANNEL_TOP, points=CHANNEL_POINTS):
    """Pulse at the pads per volt of EMF from the small-signal response."""
    folder = Path(folder)
    midband = read_table(folder / "channel_midband", ["hre", "him"])
    if len(midband["scale"]) != 1 or abs(midband["scale"][0] / CHANNEL_MIDBAND - 1) > 1e-6:
        raise BlockRunError(f"{folder}: the mid-band response is not one point at {CHANNEL_MIDBAND:g} Hz")
    ac = read_table(folder / "channel_ac", ["hre", "him"])
    bins = int(round(top / df))
    if len(ac["scale"]) != bins or not np.allclose(ac["scale"], df * np.arange(1, bins + 1), rtol=1e-7, atol=0):
        raise BlockRunError(f"{folder}: the response is not on the {bins} bins of {df / 1e6:g} MHz")
    return pulse_from_response(ac["scale"], ac["hre"] + 1j * ac["him"], float(midband["hre"][0]), points)


def parse_receiver_channel(folder, points=CHANNEL_POINTS):
    table = read_table(folder / "receiver_channel", ["pulse"])
    if len(table["scale"]) != points or not np.allclose(table["scale"], np.arange(points) * STEP, rtol=1e-6, atol=1e-15):
        raise BlockRunError(f"{folder}: the pulse at the pads is not on the {points}-point grid")
    return table["pulse"]


def read_sweep(folder, code, names, limit=COMPRESSION_LIMIT, step=COMPRESSION_STEP, returns=RETURN_STEPS):
    """Columns of one code's DC sweep from -limit to +limit, in order, from its path along
    sweep_path. The path's two points at zero must agree, so a sweep that comes back to another
    solution fails."""
    table = read_table(Path(folder) / f"dc_code{code}", names)
    length = sweep_length(limit, step, returns)
    if len(table["scale"]) != length or not np.allclose(table["scale"], step * np.arange(length), rtol=0, atol=1e-6):
        raise BlockRunError(f"{folder}: code {code}'s sweep is not the {length}-point path")
    top = int(round(limit / step))
    back = top + returns
    for name in names:
        first, again = table[name][0], table[name][back]
        if abs(again - first) > SWEEP_JOIN * max(1.0, abs(first)):
            raise BlockRunError(f"{folder}: code {code}'s sweep comes back to {name} = {again:.6g} at zero, "
                                f"not {first:.6g}")
    return {name: np.concatenate([table[name][:back:-1], table[name][:top + 1]]) for name in names}


def parse_front_end(folder, points=FRONT_END_POINTS):
    """Responses from the 50 ohm source and the DC sweeps against the source EMF, per code."""
    responses, sweeps = {}, {}
    top = (points - 1) * DF
    grid = FIRST_POINT + np.arange(points) * (top - FIRST_POINT) / (points - 1)
    for code in range(BOOST_CODES):
        ac = read_table(folder / f"ac_code{code}", ["hre", "him"])
        if len(ac["scale"]) != points or not np.allclose(ac["scale"], grid, rtol=1e-7, atol=1.0):
            raise BlockRunError(f"{folder}: code {code} AC points off the grid")
        responses[code] = ac["hre"] + 1j * ac["him"]
        dc = read_sweep(folder, code, ["emf", "y", "tail"])
        low, high = BIAS_TAIL_RANGE
        if np.any(dc["tail"] < low) or np.any(dc["tail"] > high):
            raise BlockRunError(f"{folder}: bias_tail left {low} to {high} V at code {code}, a false solution")
        sweeps[code] = (dc["emf"], dc["y"])
    return responses, sweeps


def parse_pad_front_end(folder, points=FRONT_END_POINTS):
    """Per code, the responses from the pads' voltage to the slicer input and to the middle node
    between the two ctle stages, and the DC sweeps of the pads, middle node and slicer input."""
    responses, middles, sweeps = {}, {}, {}
    top = (points - 1) * DF
    grid = FIRST_POINT + np.arange(points) * (top - FIRST_POINT) / (points - 1)
    for code in range(BOOST_CODES):
        for name, table in (("pad", responses), ("middle", middles)):
            ac = read_table(folder / f"{name}_code{code}", ["hre", "him"])
            if len(ac["scale"]) != points or not np.allclose(ac["scale"], grid, rtol=1e-7, atol=1.0):
                raise BlockRunError(f"{folder}: code {code} AC points from the pads off the grid")
            table[code] = ac["hre"] + 1j * ac["him"]
        dc = read_sweep(folder, code, ["pad", "middle", "y"])
        sweeps[code] = (dc["pad"], dc["middle"], dc["y"])
    return responses, middles, sweeps


def stage_compression(pad, middle, y, response, middle_response, agreement=GAIN_AGREEMENT):
    """Input and output compression of one code, (gain, x, y) each.

    The first ctle stage compresses ahead of its own dynamics, so its DC transfer, referred to its
    input as middle / G1, acts on the pads' voltage before the front end's linear response. The
    rest of the compression acts on that response's output: its x is G middle / G1, the linear
    prediction at the slicer input, and its y the slicer input. G and G1 are the responses at
    1 kHz from the pads to the slicer input and to the middle node.
    """
    first_gain, _, first = compression(pad, middle, middle_response, agreement)
    gain, x, _ = compression(pad, y, response, agreement)
    stage_input = first / first_gain
    if np.any(np.diff(stage_input) <= 0):
        raise BlockRunError("the first stage's transfer does not rise")
    return (first_gain, np.asarray(pad, dtype=float), stage_input), (gain, gain * stage_input, np.asarray(y, dtype=float))


def compression(inputs, y, response, agreement=GAIN_AGREEMENT):
    """Gain and (x, y) table of one code, from a DC sweep of the front end's input (the pads'
    differential voltage). The gain is the AC response at 1 kHz, which must agree with the
    sweep's slope through zero."""
    inputs, y = np.asarray(inputs, dtype=float), np.asarray(y, dtype=float)
    if np.any(np.diff(inputs) <= 0):
        raise BlockRunError("the compression sweep does not rise")
    gain = float(np.real(response[0]))
    if not gain > 0 or abs(np.imag(response[0])) > 1e-3 * gain:
        raise BlockRunError(f"the 1 kHz response {response[0]:.4g} is no positive DC gain")
    centre = int(np.argmin(np.abs(inputs)))
    if abs(inputs[centre]) > 1e-6 or centre == 0 or centre == len(inputs) - 1:
        raise BlockRunError("the compression sweep has no point at zero")
    slope = (y[centre + 1] - y[centre - 1]) / (inputs[centre + 1] - inputs[centre - 1])
    if abs(slope / gain - 1) > agreement:
        raise BlockRunError(f"DC slope {slope:.4g} and AC gain {gain:.4g} disagree")
    return gain, gain * inputs, y


def parse_noise(folder, codes=NOISE_CODES):
    spectra = {}
    for code in codes:
        table = read_table(folder / f"noise_code{code}", ["onoise_spectrum"])
        spectra[code] = (table["scale"], table["onoise_spectrum"])
    preamp = read_table(folder / "noise_preamp", ["onoise_spectrum"])
    gain = read_table(folder / "preamp_gain", ["gain"])
    return spectra, (preamp["scale"], preamp["onoise_spectrum"], on_grid(gain["scale"], gain["gain"], preamp["scale"]))


def parse_threshold(folder):
    codes = read_table(folder / "dac_codes", ["preamp", "input"])
    if len(codes["scale"]) != THRESHOLD_CODES or not np.allclose(codes["scale"], np.arange(THRESHOLD_CODES), atol=1e-6):
        raise BlockRunError(f"{folder}: the code sweep did not visit every code once")
    transfer = read_table(folder / "dac_input", ["input", "preamp"])
    # The DAC's current adds to the pair's in the loads, so the code moves the transfer by its
    # step at zero input, and code c trips where the transfer at code 0 meets minus that step.
    shift = codes["preamp"] - codes["preamp"][0]
    levels = inverse_level(transfer["input"], transfer["preamp"], -shift)
    for code in THRESHOLD_CHECKS:
        check = read_table(folder / f"dac_check{code}", ["input", "preamp"])
        direct = zero_crossing(check["input"], check["preamp"])
        if abs(direct - levels[code]) > THRESHOLD_AGREEMENT:
            raise BlockRunError(f"{folder}: code {code} trips at {direct * 1e3:.2f} mV directly but "
                                f"{levels[code] * 1e3:.2f} mV from the code sweep")
    return levels


def parse_timing(folder):
    table = read_table(folder / "timing", ["source", "clock", "input", "even", "odd"])
    time = table["scale"]
    if np.any(np.diff(time) <= 0):
        raise BlockRunError(f"{folder}: time does not increase")
    after = CLOCK_START + (SETTLE_PERIODS - 0.25) * PERIOD
    delays = {}
    for name, direction in (("rising", +1), ("falling", -1)):
        delays[name] = crossing_delay(crossings(time, table["source"], direction),
                                      crossings(time, table["clock"], direction), after)
    data = crossings(time, table["input"])
    rising = [bool(table["input"][np.searchsorted(time, moment)] > 0) for moment in data]
    apertures = {}
    for phase in ("even", "odd"):
        edges, decisions = sampler_decisions(time, table["clock"], table[phase], phase)
        keep = edges >= after
        apertures[phase] = sampling_instant(edges[keep], data, rising, [d for d, k in zip(decisions, keep) if k])
    clock_pins = crossings(time, table["clock"])
    slope = edge_slope(time, table["clock"], clock_pins[clock_pins >= after])
    return delays, apertures, slope


def parse_offset(folder):
    try:
        data = slicer_check.load(folder / "offset")
        trips = {name: slicer_check.trip(data, name, phase, OFFSET_SETTLE + PERIOD / 2)
                 for name, phase in (("even", "rising"), ("odd", "falling"))}
    except slicer_check.MeasureError as error:
        raise BlockRunError(f"{folder}: {error}") from None
    return trips


def parse_rises(path):
    """(node, rise) of every HBT thermal node in an ngspice 'print all' listing."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"no operating point listing {path}")
    rises = []
    for line in path.read_text().split("\n"):
        match = re.fullmatch(r"\s*(\S+\.t) = (\S+)\s*", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockRunError(f"{path}: unreadable rise {match.group(2)}") from None
            if not math.isfinite(value) or not -1 < value < 100:
                raise BlockRunError(f"{path}: thermal rise {value} K at {match.group(1)}")
            rises.append((match.group(1), value))
    if not rises:
        raise BlockRunError(f"{path}: no thermal node")
    return rises


def parse_clock_noise(folder):
    table = read_table(folder / "clock_noise", ["onoise_spectrum"])
    return table["scale"], table["onoise_spectrum"]


# Writing the folder

def number(value):
    if not math.isfinite(value):
        raise BlockRunError(f"a parameter is not finite: {value}")
    return f"{value:.9g}"


def record(key, values):
    return " ".join([key] + [number(value) if not isinstance(value, str) else value for value in values])


def channel_text(pulses, title="far end open"):
    lines = [f"# channel pulse, 1 V differential EMF one UI long from 50 ohm per side, {title}",
             record("step_s", [STEP]), "temps_c " + " ".join(str(temp) for temp in CHANNEL_TEMPS)]
    for temp in CHANNEL_TEMPS:
        lines.append(record("pulse", [str(temp)] + list(pulses[temp])))
    return "\n".join(lines) + "\n"


def front_end_text(temp, responses, points=FRONT_END_POINTS):
    lines = [f"# slicer input over the pads' voltage, point 0 at {FIRST_POINT:g} Hz, point k within 1 kHz of k df",
             record("temp_c", [temp]), record("df_hz", [DF]), f"points {points}"]
    for code in range(BOOST_CODES):
        pairs = np.column_stack([np.real(responses[code]), np.imag(responses[code])]).ravel()
        lines.append(record("code", [str(code)] + list(pairs)))
    return "\n".join(lines) + "\n"


def compression_text(temp, tables, title="slicer input against its linear prediction, DC sweep of the pads"):
    lines = [f"# static compression on transistors: {title}", record("temp_c", [temp])]
    for code in range(BOOST_CODES):
        gain, x, y = tables[code]
        lines += [record("code", [str(code), "gain", gain]), record("code", [str(code), "x"] + list(x)),
                  record("code", [str(code), "y"] + list(y))]
    return "\n".join(lines) + "\n"


def sampler_text(figures):
    comments = [f"# {line}" for line in figures["notes"]]
    lines = comments + [
        record("offset_v", [figures["offset"]]),
        f"offset_samples {OFFSET_SAMPLES}",
        record("offset_mean_v", [figures["offset_mean"]]),
        record("offset_sigma_v", [figures["offset_sigma"]]),
        record("noise_v_rms", [figures["noise"]]),
        record("clock_jitter_added_s_rms", [figures["jitter"]]),
        record("window_v", [figures["window"]]),
        record("clock_delay_s", [figures["clock_delay"][temp] for temp in FRONT_END_TEMPS]),
        record("aperture_s", [figures["aperture"][temp] for temp in FRONT_END_TEMPS]),
        record("threshold_v", list(figures["threshold"])),
    ]
    return "\n".join(lines) + "\n"


def corner_text(corner, temp, vcc, vdd):
    return "\n".join([f"corner {corner}", record("temp_c", [temp]), record("vcc", [vcc]), record("vdd", [vdd])]) + "\n"


def write_folder(target, files):
    """Write every file to a fresh folder beside target, then move it into place."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    fresh = target.parent / f".{target.name}.new-{os.getpid()}"
    if fresh.exists():
        shutil.rmtree(fresh)
    fresh.mkdir()
    for name, text in files.items():
        (fresh / name).write_text(text)
    if target.exists():
        old = target.parent / f".{target.name}.old-{os.getpid()}"
        os.rename(target, old)
        os.rename(fresh, target)
        shutil.rmtree(old)
    else:
        os.rename(fresh, target)
    return target


# Figures

def front_end_figures(results):
    """Responses from the pads, input and output compression tables, and the responses from a
    50 ohm source that set the noise bandwidth."""
    responses, inputs, tables, source_responses = {}, {}, {}, {}
    for temp in FRONT_END_TEMPS:
        source_responses[temp], _, responses[temp], middles, sweeps = results[("front_end", temp)]
        inputs[temp], tables[temp] = {}, {}
        for code in range(BOOST_CODES):
            inputs[temp][code], tables[temp][code] = stage_compression(*sweeps[code], responses[temp][code],
                                                                       middles[code])
    return responses, inputs, tables, source_responses


def noise_figures(results, responses, corner_temp):
    spectra, (frequency, preamp, gain) = results[("noise",)]
    grid = FIRST_POINT + np.arange(FRONT_END_POINTS) * ((FRONT_END_POINTS - 1) * DF - FIRST_POINT) / (FRONT_END_POINTS - 1)
    per_code = {}
    for code, (noise_frequency, density) in spectra.items():
        top = BANDWIDTH_FACTOR * bandwidth(grid, np.abs(responses[corner_temp][code]))
        per_code[code] = (integrate_density(noise_frequency, density, NOISE_LOW, top), top)
    worst = max(per_code, key=lambda code: (per_code[code][0], -code))
    front_end, top = per_code[worst]
    reference = NOISE_CODES[0]
    reference_frequency, reference_density = spectra[reference]
    if not np.allclose(reference_frequency, frequency, rtol=1e-6):
        raise BlockRunError("the front end and preamplifier noise grids differ")
    own = integrate_density(frequency, own_density(preamp, reference_density, gain), NOISE_LOW, top)
    return math.hypot(front_end, own), front_end, own, worst, top, per_code


def timing_figures(results):
    delays, apertures, slopes = {}, {}, {}
    for temp in FRONT_END_TEMPS:
        delay, aperture, slope = results[("timing", temp)]
        delays[temp], apertures[temp], slopes[temp] = delay, aperture, slope
    return delays, apertures, slopes


# Main

def jobs_for():
    """Every run, the longest first."""
    jobs = [("front_end", temp) for temp in FRONT_END_TEMPS]
    jobs += [("timing", temp) for temp in FRONT_END_TEMPS]
    jobs += [("noise",)]
    jobs += [("offset", seed) for seed in range(1, OFFSET_SAMPLES + 1)]
    jobs += [("threshold",), ("clock_noise",)]
    jobs += [("channel",)]
    jobs += [("receiver_channel", temp) for temp in CHANNEL_TEMPS]
    return jobs


# Printed CPU figures, by the runs that each one holds
CPU_KINDS = {
    "channel": ("channel", "receiver_channel"),
    "front_end": ("seed", "front_end"),
    "offset": ("offset",),
    "timing": ("timing",),
    "other": ("thermal", "noise", "threshold", "clock_noise"),
}


def cpu_by_kind(cpu):
    """CPU seconds per printed kind from the CPU seconds per run."""
    totals = {kind: 0.0 for kind in CPU_KINDS}
    for job, seconds in cpu.items():
        kind = next((kind for kind, runs in CPU_KINDS.items() if job[0] in runs), None)
        if kind is None:
            raise BlockRunError(f"run {job[0]} belongs to no CPU figure")
        totals[kind] += seconds
    return totals


# Thermal nodes held at these two rises, K, when the free operating point fails
HELD_RISES = (5.0, 10.0)


def vector_names_deck(lines):
    """A transient of one femtosecond from zero, which needs no operating point, to list the
    circuit's vectors."""
    body = ["tran 1e-15 1e-15 0 1e-15 uic", "display > vectors.txt"]
    # A .nodeset with uic stops the transient at its first time point
    return without_hints("\n".join(["* vectors of the circuit"] + lines + control(body)) + "\n")


def parse_thermal_names(path):
    """HBT thermal nodes of an ngspice 'display' listing, in its order."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"no vector listing {path}")
    names = re.findall(r"(?m)^\s*(\S+\.t)\s*:\s*voltage\b", path.read_text())
    if not names:
        raise BlockRunError(f"{path}: no thermal node")
    return names


def held_deck(lines, rises, listing):
    lines = ["* operating point with every thermal node held"] + lines + thermal_hold(rises)
    return "\n".join(lines + control(["op", f"print all > {listing}"])) + "\n"


def hold_currents(path, count):
    """Currents of the thermal hold sources vthermal0 to vthermal<count - 1>."""
    values = parse_nodes(path, branches=True)
    missing = [k for k in range(count) if f"vthermal{k}#branch" not in values]
    if missing:
        raise BlockRunError(f"{path}: no current of vthermal{missing[0]}")
    return [values[f"vthermal{k}#branch"] for k in range(count)]


def secant_rises(names, low, high, currents_low, currents_high):
    """Rise of each thermal node where its hold source would carry no current, on the line
    through the two held runs. The node sees its device's power against a linear thermal
    resistance, so the current is nearly linear in the held rise."""
    if not high > low:
        raise BlockRunError("the held rises must rise")
    if not len(names) == len(currents_low) == len(currents_high):
        raise BlockRunError("held runs of different circuits")
    rises = []
    for name, at_low, at_high in zip(names, currents_low, currents_high):
        if at_high == at_low:
            raise BlockRunError(f"{name}: its hold current does not move with the rise")
        rise = low - at_low * (high - low) / (at_high - at_low)
        if not math.isfinite(rise) or not -1 < rise < 100:
            raise BlockRunError(f"{name}: thermal rise {rise} K")
        rises.append((name, rise))
    return rises


def held_rises(folder, lines, environment, init):
    """Thermal rises from two runs with every thermal node held, for a circuit whose free
    operating point fails.

    The kit's npn13G2 can take its self-heating node to NaN in the first Newton iterations, and
    then gmin stepping, source stepping and the transient operating point all fail, while the
    same circuit with its thermal nodes held converges."""
    cpu = run_deck(folder / "vectors", "vectors", vector_names_deck(lines), environment, init)
    names = parse_thermal_names(folder / "vectors" / "vectors.txt")
    currents = []
    for rise in HELD_RISES:
        run = folder / f"held_{rise:g}"
        cpu += run_deck(run, "held", held_deck(lines, [(name, rise) for name in names], "held.txt"), environment, init)
        currents.append(hold_currents(run / "held.txt", len(names)))
    return secant_rises(names, *HELD_RISES, *currents), cpu


def thermal_rises(work, netlist, environment, init):
    """Thermal rises of the front end and of the clock path at the corner's own temperature.

    The rises follow the bias currents, so they change by at most 0.5 K between -25 and 85 C,
    and the runs at the other two temperatures hold the same values. At the fast process and
    85 C the free operating point itself fails, with the thermal nodes at NaN.
    """
    header = work / "header.spice"
    circuits = {"front_end": front_end_circuit(header, netlist), "clock": clock_noise_circuit(header, netlist)}

    def one(name):
        folder = work / f"thermal_{name}"
        try:
            cpu = run_started(folder, "thermal", thermal_deck(circuits[name]), environment, init)
        except OperatingPointError as error:
            print(f"# {error}; rises from two runs with the thermal nodes held", file=sys.stderr)
            rises, cpu = held_rises(work / f"thermal_{name}_held", circuits[name], environment, init)
            return rises, error.cpu + cpu
        return parse_rises(folder / "rises.txt"), cpu

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        done = {name: pool.submit(one, name) for name in circuits}
        results = {name: future.result() for name, future in done.items()}
    return {name: rises for name, (rises, _) in results.items()}, sum(cpu for _, cpu in results.values())


def front_end_seeds(work, netlist, environment, init, rises, temps=tuple(FRONT_END_TEMPS)):
    """Front-end node voltages at SEED_CODE at each temperature, and their CPU by run. Each
    temperature needs its header_<label>.spice in work."""
    def one(temp):
        label = FRONT_END_TEMPS[temp]
        folder = work / f"seed_{label}"
        deck = seed_deck(work / f"header_{label}.spice", netlist, temp, rises)
        cpu = run_started(folder, "seed", deck, environment, init)
        return parse_nodes(folder / "nodes.txt"), cpu

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        done = {temp: pool.submit(one, temp) for temp in temps}
        results = {temp: future.result() for temp, future in done.items()}
    return ({temp: nodes for temp, (nodes, _) in results.items()},
            {("seed", temp): cpu for temp, (_, cpu) in results.items()})


def run_job(job, work, netlist, environment, init, rises, seeds, corner_temp):
    """Run one job and read its figures; returns (figures, CPU seconds)."""
    kind = job[0]
    folder = work / "_".join(str(part).replace("-", "m") for part in job)
    header = work / "header.spice"
    if kind == "channel":
        cpu = run_started(folder, "channel", channel_deck(), environment, init)
        return parse_channel(folder), cpu
    if kind == "receiver_channel":
        path = work / f"header_channel_{str(job[1]).replace('-', 'm')}.spice"
        start = seeded_start(interpolated_nodes(seeds, job[1]))
        deck = receiver_channel_ac_deck(path, netlist, job[1], rises["front_end"], start)
        cpu = run_started(folder, kind, deck, environment, init)
        return parse_receiver_channel_ac(folder), cpu
    if kind == "front_end":
        path = work / f"header_{FRONT_END_TEMPS[job[1]]}.spice"
        deck = front_end_deck(path, netlist, job[1], rises["front_end"], seeded_start(seeds[job[1]]))
        cpu = run_started(folder, kind, deck, environment, init)
        return (*parse_front_end(folder), *parse_pad_front_end(folder)), cpu
    if kind == "noise":
        deck = noise_deck(header, netlist, rises["front_end"], seeded_start(seeds[corner_temp]))
        cpu = run_started(folder, kind, deck, environment, init)
        return parse_noise(folder), cpu
    if kind == "clock_noise":
        cpu = run_started(folder, kind, clock_noise_deck(header, netlist, rises["clock"]), environment, init)
        return parse_clock_noise(folder), cpu
    if kind == "timing":
        path = work / f"header_{FRONT_END_TEMPS[job[1]]}.spice"
        # A 5 ps limit flattened the clock pins' edges by 12 % and moved the clock delay and
        # the aperture by 0.3 ps each, in opposite directions.
        cpu = run_transient(folder, kind, lambda **limit: timing_deck(path, netlist, job[1], **limit), environment, init,
                            fallback=1e-12)
        return parse_timing(folder), cpu
    if kind == "offset":
        path = work / f"header_sample{job[1]}.spice"
        cpu = run_transient(folder, kind, lambda **limit: offset_deck(path, netlist, job[1], **limit), environment, init)
        return parse_offset(folder), cpu
    if kind != "threshold":
        raise BlockRunError(f"unknown run {job}")
    cpu = run_started(folder, kind, threshold_deck(header, netlist), environment, init)
    return parse_threshold(folder), cpu


def run_all(work, header_text, netlist, environment, init, corner_temp):
    (work / "header.spice").write_text(header_text)
    for temp, label in FRONT_END_TEMPS.items():
        (work / f"header_{label}.spice").write_text(with_temperature(header_text, temp))
    for temp in CHANNEL_TEMPS:
        (work / f"header_channel_{str(temp).replace('-', 'm')}.spice").write_text(with_temperature(header_text, temp))
    for seed in range(1, OFFSET_SAMPLES + 1):
        (work / f"header_sample{seed}.spice").write_text(with_mismatch(header_text, seed))
    rises, thermal_cpu = thermal_rises(work, netlist, environment, init)
    seeds, seed_cpu = front_end_seeds(work, netlist, environment, init, rises["front_end"])
    results, cpu, failures = {}, {("thermal",): thermal_cpu, **seed_cpu}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {pool.submit(run_job, job, work, netlist, environment, init, rises, seeds, corner_temp): job
                   for job in jobs_for()}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results[job], cpu[job] = future.result()
            except (BlockRunError, OSError, ValueError) as error:
                failures.append(f"{' '.join(map(str, job))}: {error}")
    if failures:
        raise BlockRunError("; ".join(sorted(failures)))
    return results, cpu


def build_parameters(results, corner, corner_temp, vcc, vdd):
    pulses, matched = results[("channel",)]
    responses, inputs, tables, source_responses = front_end_figures(results)
    noise, front_end, own, worst_code, top, _ = noise_figures(results, source_responses, corner_temp)

    samples = [results[("offset", seed)] for seed in range(1, OFFSET_SAMPLES + 1)]
    offsets = [{name: (up + down) / 2 for name, (up, down) in sample.items()} for sample in samples]
    offset, mean, sigma, _ = offset_statistics(offsets)
    window = mean_window([up - down for sample in samples for up, down in sample.values()])

    delays, apertures, slopes = timing_figures(results)
    clock_delay = {temp: (delays[temp]["rising"] + delays[temp]["falling"]) / 2 for temp in FRONT_END_TEMPS}
    aperture = {temp: (apertures[temp]["even"][0] + apertures[temp]["odd"][0]) / 2 for temp in FRONT_END_TEMPS}
    clock_frequency, clock_density = results[("clock_noise",)]
    clock_noise = integrate_density(clock_frequency, clock_density, NOISE_LOW, CLOCK_NOISE_HIGH)
    jitter = clock_noise / slopes[corner_temp]
    threshold = results[("threshold",)]

    notes = [
        f"offset: worse data sampler per sample, ramp +-{OFFSET_SPAN * 1e3:g} mV at {OFFSET_STEP * 1e3:g} mV a clock period",
        "offset per sample (even odd) mV: " + " ".join(f"{o['even'] * 1e3:.2f}/{o['odd'] * 1e3:.2f}" for o in offsets),
        f"noise: front end {front_end * 1e3:.4f} mV at code {worst_code}, data preamplifier {own * 1e3:.4f} mV, "
        f"{NOISE_LOW:g} Hz to {top:.4g} Hz",
        f"window: mean |up trip - down trip| of both data samplers over {OFFSET_SAMPLES} samples",
        f"jitter: {clock_noise * 1e3:.4f} mV rms at the clock pins over {slopes[corner_temp] * 1e-9:.4f} V/ns",
    ]
    for temp in FRONT_END_TEMPS:
        notes.append(f"at {temp} C: delay rising {delays[temp]['rising'] * 1e12:.2f} ps, falling "
                     f"{delays[temp]['falling'] * 1e12:.2f} ps; aperture even {apertures[temp]['even'][0] * 1e12:.2f} ps, "
                     f"odd {apertures[temp]['odd'][0] * 1e12:.2f} ps, resolution "
                     f"{max(apertures[temp]['even'][1], apertures[temp]['odd'][1]) * 1e12:.2f} ps")
    figures = {"offset": offset, "offset_mean": mean, "offset_sigma": sigma, "noise": noise, "jitter": jitter,
               "window": window, "clock_delay": clock_delay, "aperture": aperture, "threshold": threshold,
               "notes": notes}

    # The model takes the pads' voltage with the receiver as the channel's load, and the front end
    # from the pads on. The open far end and twice the voltage into 50 ohm per side are kept beside
    # it for reference (design_notes/model-channel-open-end.rst, lane-sampling-instant.rst).
    receiver = {temp: results[("receiver_channel", temp)] for temp in CHANNEL_TEMPS}
    files = {"corner.txt": corner_text(corner, corner_temp, vcc, vdd),
             "channel.txt": channel_text(receiver, f"voltage at the pads, receiver at code {RECEIVER_LOAD_CODE}"),
             "sampler.txt": sampler_text(figures)}
    for temp, label in FRONT_END_TEMPS.items():
        files[f"frontend_{label}.txt"] = front_end_text(temp, responses[temp])
        files[f"compression_{label}.txt"] = compression_text(temp, tables[temp])
        files[f"stage1_compression_{label}.txt"] = compression_text(
            temp, inputs[temp], "first ctle stage's DC transfer over its gain, against the pads' voltage")
    extras = {"channel_open.txt": channel_text(pulses),
              "channel_matched.txt": channel_text({temp: 2 * matched[temp] for temp in CHANNEL_TEMPS},
                                                  "twice the voltage into 50 ohm per side")}
    summary = {
        "offset_mv": offset * 1e3, "offset_mean_mv": mean * 1e3, "offset_sigma_mv": sigma * 1e3,
        "noise_uv_rms": noise * 1e6, "clock_jitter_added_fs_rms": jitter * 1e15, "window_mv": window * 1e3,
        "threshold_code63_mv": threshold[-1] * 1e3,
    }
    for temp, label in FRONT_END_TEMPS.items():
        summary[f"clock_delay_{label}_ps"] = clock_delay[temp] * 1e12
        summary[f"aperture_{label}_ps"] = aperture[temp] * 1e12
    for code in range(BOOST_CODES):
        gain, _, y = tables[25][code]
        summary[f"gain_25_code{code}"] = gain
        summary[f"limit_25_code{code}_mv"] = max(abs(y[0]), abs(y[-1])) * 1e3
    return files, extras, summary


def hand_setup(corner, out, environment):
    """Header text, cells and ngspice start file for a run outside signoff; sets environment."""
    if corner not in HAND_CORNERS:
        raise BlockRunError(f"unknown corner {corner}")
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "cells.spice"
    netlist.write_text(hand_cells())
    init = out / ".spiceinit"
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.write_text(source.read_text() + "\nset num_threads=1\n")
    environment["PDK"] = "ihp-sg13g2"
    environment.pop("SPICE_USERINIT_DIR", None)
    return hand_header(corner), netlist, init


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="hand runs only: typical, slow or fast")
    parser.add_argument("--out", help="hand runs only: run folder; the parameters go to OUT/params")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse_arguments(argv)
    environment = dict(os.environ)
    init = None
    if "SIGNOFF_DIR" in environment:
        if arguments.corner or arguments.out:
            raise BlockRunError("corner and folder are for hand runs; signoff sets them")
        corner = environment["SIGNOFF_CORNER"]
        out = Path(environment["SIGNOFF_DIR"])
        header_text = Path(environment["SIGNOFF_HEADER"]).read_text()
        netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        corner_temp = float(environment["SIGNOFF_TEMP"])
        vdd, vcc = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VCC"])
    else:
        corner = arguments.corner or "typical"
        out = Path(arguments.out or ROOT / "build" / "blockruns" / corner).resolve()
        header_text, netlist, init = hand_setup(corner, out, environment)
        _, _, corner_temp, vdd, vcc = HAND_CORNERS[corner]
    if corner_temp not in FRONT_END_TEMPS:
        raise BlockRunError(f"the corner's temperature {corner_temp:g} C is not one of the front end runs")
    corner_temp = int(corner_temp)

    work = out / "runs"
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()
    results, cpu = run_all(work, header_text, netlist, environment, init, corner_temp)
    spent = {}
    for job, seconds in cpu.items():
        spent[job[0]] = spent.get(job[0], 0.0) + seconds
    by_kind = {kind: round(seconds, 1) for kind, seconds in cpu_by_kind(cpu).items()}
    (work / "cpu.txt").write_text("".join(f"{' '.join(map(str, job))} {seconds:.1f}\n" for job, seconds in sorted(
        cpu.items(), key=lambda item: -item[1])))
    print("# ngspice CPU seconds: " + ", ".join(f"{kind} {seconds:.0f}" for kind, seconds in spent.items()),
          file=sys.stderr)
    files, extras, summary = build_parameters(results, corner, corner_temp, vcc, vdd)
    for name, text in extras.items():
        (out / name).write_text(text)
    target = write_folder(out / "params", files)
    print(f"# block runs at {corner}: {target}, {time.time() - started:.0f} s", file=sys.stderr)
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    for kind, seconds in by_kind.items():
        print(f"block_runs_cpu_{kind}_s = {seconds:.1f}")
    print(f"block_runs_cpu_seconds = {sum(by_kind.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BlockRunError, OSError, KeyError, ValueError) as error:
        print(f"block_runs: {error}", file=sys.stderr)
        sys.exit(1)
