"""Writes benches/slicer_bank.sp, the slicer bank alone at the lane's least eye."""

import argparse
import pathlib

from bank_eye import BOUND, EDGE, SEED, UI, pattern

CLOCK_PERIOD = 2 * UI
CLOCK_EMF_SWING = 1.2
CLOCK_RAMP = 25e-12
RESET_RELEASE = 0.4e-9
START = 1e-9
BITS = 140
SKIP = 8
STOP = START + BITS * UI + 0.2e-9
MAX_STEP = 2e-12

# Clock phase. The samplers take their bit one aperture after the clock's crossings at their
# pins, and those come one buffer delay after the bench clock's. The model's block runs on the
# drawn slicer with cap_cmim neutralizers give 8.00 ps and 1.04 ps at typical (make phase,
# build/phase/typical), and the pins' own eye lags the source's by 4.20 ps through the input's
# RC (typical, extracted, from a hand run of this deck with the pins saved), so the bench clock
# rises PIN_LAG - delay - aperture after the eye's centre at the source. It is one phase for
# every corner, as in the lane.
BUFFER_DELAY = 8.00e-12
APERTURE = 1.04e-12
PIN_LAG = 4.20e-12
SOURCE_CENTRE = UI / 2
CLOCK_CROSSING = SOURCE_CENTRE + PIN_LAG - BUFFER_DELAY - APERTURE

THRESHOLD_CODE = 0

# Source level. The input's RC rounds the eye's short top, so the source's 50 mV by 0.3 UI
# eye gave 42.4 mV at the schematic's pins (typical, build/bench/t2), at 50 / 42.4 of it
# 47.77 mV at the drawn block's pins (typical, extracted, build/design/bank_v3_typical), and at
# both ratios 48.95 mV at the pins of the drawn block with the 2 mA data preamplifier (typical,
# extracted, build/layoutfix/v10_typical). The levels are raised by all three ratios so the pins
# see the lane's least eye.
LEVEL = 0.025 * 50 / 42.4 * 50 / 47.77 * 50 / 48.95

# With a 0.3 UI bit of each sign the RC also cuts the short bits' peaks and moves their
# crossings, so that deck gets its own level and bound. The level is the PRBS deck's raised by
# 50 / 42.78, the eye that the drawn block with the 2 mA data preamplifier saw at its pins at the
# first trim, and the bound was taken down until the pins saw 0.3 UI. The pulses bench prints
# the eye at the pins that this gives (signoff sim signoff/slicer_bank.toml pulses).
PULSE_LEVEL = 0.0300 * 50 / 42.78
PULSE_BOUND = 0.3435


def wrap(line, width=98):
    words = line.split()
    lines, current = [], words[0]
    for word in words[1:]:
        if len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current += " " + word
    lines.append(current)
    return lines


def pwl(points, sign):
    return " ".join(f"{time * 1e12:.2f}p {sign * value / 2:+.5f}" for time, value in points)


def deck(pulses=False):
    level, bound = (PULSE_LEVEL, PULSE_BOUND) if pulses else (LEVEL, BOUND)
    _, points = pattern(BITS, START, bound=bound, level=level, pulses=pulses)
    delay = (START + CLOCK_CROSSING - CLOCK_RAMP / 2) % CLOCK_PERIOD
    half = CLOCK_PERIOD / 2 - CLOCK_RAMP
    swing = CLOCK_EMF_SWING / 2
    ramp = f"{CLOCK_RAMP * 1e12:g}p"
    clock = f"{delay * 1e12:.2f}p {ramp} {ramp} {half * 1e12:g}p {CLOCK_PERIOD * 1e12:g}p"
    code_bits = [(THRESHOLD_CODE >> bit) & 1 for bit in range(6)]
    saved = "clk_p clk_n even_p even_n odd_p odd_n error_p error_n in_p in_n"
    # The ck lines and latch tails are found in the netlist as ngspice expanded it, schematic or
    # extraction, so no drawn instance name is written here.
    probes = [] if pulses else [
        "* ck lines and latch tails, from the expanded netlist. ngspice warns of each model card",
        "* over 4096 characters in the listing, and the tool reads no model card.",
        "listing e > bank_listing.txt",
        "shell python3 $ROOT/tools/slicer/bank_headroom.py probes bank_listing.txt --script bank_probes.txt",
        "source bank_probes.txt",
    ]
    headroom = [] if pulses else [
        "wrdata bank_headroom.txt $bank_probes",
        f"shell python3 $ROOT/tools/slicer/bank_headroom.py check bank_headroom.txt bank_listing.txt"
        f" --after {START + SKIP * UI:.4e}",
    ]
    lines = [
        "slicer_bank: PRBS7 at 16 Gb/s into the lane's least eye, 50 mV by 0.3 UI"
        + (", with a 0.3 UI bit of each sign" if pulses else ""),
        "* written by tools/slicer/write_bank_bench.py",
        "",
        ".include ../spice/slicer_bank.spice",
        ".include ../spice/bias_generator.spice",
        ".include ../spice/clock_buffer.spice",
        ".include ../spice/divider_rank1.spice",
        ".include ../spice/divider_rank2.spice",
        ".include ../spice/divider_rank3.spice",
        ".include ../spice/demux_rank1.spice",
        ".include ../spice/error_decimator.spice",
        "",
        "* supplies and reference",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator",
        "* bias line across the slice (600 um)",
        "cwire_bias_tail bias_tail 0 120f",
        ".nodeset v(bias_tail)=1.1 v(iref)=1.1 v(xbias.mirror_pmos)={vcc-1.2} v(bias_cmos)=0.6",
        "",
        "* bench clock as in the lane, 1.2 Vppd EMF at vcc - 0.5 V, 50 ohm per side, 25 ps ramps",
        "vclk_cm clk_cm 0 {vcc-0.5}",
        f"vclk_p clk_emf_p clk_cm pulse({-swing / 2:g} {swing / 2:g} {clock})",
        f"vclk_n clk_emf_n clk_cm pulse({swing / 2:g} {-swing / 2:g} {clock})",
        "rclk_p clk_emf_p clk8_p 50",
        "rclk_n clk_emf_n clk8_n 50",
        "xbuffer clk8_p clk8_n clk_p clk_n vcc 0 bias_tail clock_buffer",
        "* buffer to the slicer bank and divider_rank1 (120 um)",
        "cwire_clk_p clk_p 0 24f",
        "cwire_clk_n clk_n 0 24f",
        "",
        "* dividers as in demux_tree, reset at vdd level through 200 ohm",
        f"vreset reset_source 0 pwl(0 {{vdd}} {RESET_RELEASE * 1e12:.0f}p {{vdd}} {RESET_RELEASE * 1e12 + 40:.0f}p 0)",
        "rreset reset_source reset 200",
        "xdivider1 clk_p clk_n i1_p i1_n q1_p q1_n reset vcc vdd 0 bias_tail divider_rank1",
        "xdivider2 q1_p q1_n i2_p i2_n q2_p q2_n reset vcc vdd 0 bias_tail divider_rank2",
        "xdivider3 q2_p q2_n i3_p i3_n c1_n c1_p reset vcc vdd 0 bias_tail divider_rank3",
        "* q1 (100 um), q2 (150 um), c1 (300 um)",
        "cwire_q1_p q1_p 0 20f",
        "cwire_q1_n q1_n 0 20f",
        "cwire_q2_p q2_p 0 30f",
        "cwire_q2_n q2_n 0 30f",
        "cwire_c1_p c1_p 0 60f",
        "cwire_c1_n c1_n 0 60f",
        "",
        f"* data: PRBS7 from {START * 1e9:g} ns, +-{level * 1e3:.2f} mV differential EMF, each crossing moved by a",
        f"* fixed pattern within +-{bound:g} UI (bank_eye.py, seed {SEED}), {EDGE * 1e12:g} ps linear edges, 50 ohm",
        "* per side at the ctle output's common mode",
        "vdata_cm data_cm 0 {vcc-0.5}",
        *wrap(f"vdata_p data_emf_p data_cm pwl({pwl(points, +1)})"),
        *wrap(f"vdata_n data_emf_n data_cm pwl({pwl(points, -1)})"),
        "rdata_p data_emf_p in_p 50",
        "rdata_n data_emf_n in_n 50",
        "",
        f"* threshold code {THRESHOLD_CODE}, at vdd levels",
        *(f"vthreshold{bit} threshold{bit} 0 {{vdd*{value}}}" for bit, value in enumerate(code_bits)),
        "",
        "xdut in_p in_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n threshold0 threshold1",
        "+ threshold2 threshold3 threshold4 threshold5 vcc vdd 0 bias_tail slicer_bank",
        "",
        "* slicer bank to the demux tree: 40 um in rx_analog, then 30 um (even, odd) or 60 um",
        "* (error) inside demux_tree",
        "cwire_even_p even_p 0 14f",
        "cwire_even_n even_n 0 14f",
        "cwire_odd_p odd_p 0 14f",
        "cwire_odd_n odd_n 0 14f",
        "cwire_error_p error_p 0 20f",
        "cwire_error_n error_n 0 20f",
        "",
        "* next stages: rank 1 of the demux tree and the error decimator",
        "xrank1_even even_p even_n q1_p q1_n r1_even_a_p r1_even_a_n r1_even_b_p r1_even_b_n vcc 0",
        "+ bias_tail demux_rank1",
        "xrank1_odd odd_p odd_n q1_p q1_n r1_odd_a_p r1_odd_a_n r1_odd_b_p r1_odd_b_n vcc 0",
        "+ bias_tail demux_rank1",
        "xdecimator error_p error_n q1_p q1_n q2_p q2_n c1_n c1_p e_p e_n vcc 0 bias_tail error_decimator",
        "* their outputs carry the wire to rank 2 (50 um) or to the converter (30 um)",
        *(f"cwire_{net} {net} 0 10f" for net in
          [f"r1_{side}_{half_}_{pole}" for side in ("even", "odd") for half_ in ("a", "b") for pole in ("p", "n")]),
        "cwire_e_p e_p 0 6f",
        "cwire_e_n e_n 0 6f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *probes,
        f"save {saved}" + ("" if pulses else " $bank_probes"),
        f"tran 1p {STOP * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
        "let clock = v(clk_p) - v(clk_n)",
        "let even = v(even_p) - v(even_n)",
        "let odd = v(odd_p) - v(odd_n)",
        "let error = v(error_p) - v(error_n)",
        "let input = v(in_p) - v(in_n)",
        "wrdata bank_eye.txt clock even odd error input",
        f"shell python3 $ROOT/tools/slicer/bank_eye.py check bank_eye.txt --bits {BITS} --start {START:g} --skip {SKIP}"
        + (f" --pulses --bound {bound:g}" if pulses else ""),
        *headroom,
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default=str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
    args = parser.parse_args()
    folder = pathlib.Path(args.benches)
    (folder / "slicer_bank.sp").write_text(deck())
    (folder / "slicer_bank_pulses.sp").write_text(deck(pulses=True))


if __name__ == "__main__":
    main()
