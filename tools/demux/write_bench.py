"""Writes benches/demux.sp with its bench PWL sources."""

import argparse
import pathlib

from sources import even_bits, odd_bits, error_bits, pwl_points, pwl_text

CLOCK_PERIOD = 125e-12
CLOCK_FIRST_RISE = 107.5e-12
EDGE = 15e-12
STOP = 14e-9

# Data edges follow the bench clock's rising crossing by the buffer's delay (7 ps at typical)
# and the slicer's clock-to-output time (doc/demux.rst)
BUFFER_DELAY = 7e-12
SLICER_DELAY = 20e-12
DATA_START = CLOCK_FIRST_RISE + BUFFER_DELAY + SLICER_DELAY - EDGE / 2

# Checker window: after reset, the dividers and three ranks have settled
COMPARE_FROM = 4.5e-9

STREAMS = range(16)


def wrap(line, width=98):
    words = line.split()
    lines, current = [], words[0]
    for word in words[1:]:
        if len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current += " " + word
    lines.append(current)
    return "\n".join(lines)


def source_pair(name, bits):
    points = pwl_points(bits, DATA_START, CLOCK_PERIOD, EDGE, 0.15)
    return [wrap(f"v{name}_p {name}_source_p common pwl({pwl_text(points)})"),
            wrap(f"v{name}_n {name}_source_n common pwl({pwl_text(points, -1)})"),
            f"r{name}_p {name}_source_p {name}_p 50",
            f"r{name}_n {name}_source_n {name}_n 50"]


def deck():
    count = int(STOP / CLOCK_PERIOD) + 1
    out = ["demux: demux tree from bench slicer outputs and an 8 GHz bench clock",
           "* written by tools/demux/write_bench.py", "",
           ".include ../spice/demux_tree.spice", ""]
    out += ["* supplies, the tree on its own pair for its power",
            "vvcc_bench vcc 0 {vcc}", "vvdd_bench vdd 0 {vdd}",
            "vvcc_tree vcc_tree 0 {vcc}", "vvdd_tree vdd_tree 0 {vdd}", ""]
    out += ["* bias", "iref vcc iref 100u",
            "xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator", ""]
    out += ["* bench clock, 8 GHz, 50 ohm per side, at the common mode of the buffer's termination",
            "vclock_common clock_common 0 {vcc-0.5}",
            f"vclock_p clock_source_p clock_common pulse(-0.25 0.25 100p 15p 15p 47.5p 125p)",
            f"vclock_n clock_source_n clock_common pulse(0.25 -0.25 100p 15p 15p 47.5p 125p)",
            "rclock_p clock_source_p in_p 50", "rclock_n clock_source_n in_n 50",
            "xbuffer in_p in_n clk_p clk_n vcc 0 bias_tail clock_buffer",
            "* buffer to the slicer bank and divider_rank1 (60 um)",
            "cwire_clk_p clk_p 0 12f", "cwire_clk_n clk_n 0 12f", ""]
    out += ["* reset, vdd level",
            "* It crosses vdd/2 at 1.1 ns, 140 ps before a rising edge of the buffered clock, so the",
            "* dividers let go 45 to 90 ps before that edge at every corner and rank 1 always",
            "* starts on it.",
            "vreset reset_source 0 pwl(0 {vdd} 1.08n {vdd} 1.12n 0)",
            "rreset reset_source reset 200", ""]
    out += ["* slicer outputs",
            f"* Each pair changes {(BUFFER_DELAY + SLICER_DELAY) * 1e12:.0f} ps after the bench clock's "
            "rising crossing, the buffer's delay",
            "* plus the slicer's clock-to-output time. Interval k carries b(2k - 4) on even,",
            "* b(2k - 5) on odd and the error sample of b(2k - 4) on error.",
            "vcommon common 0 {vcc-0.15}"]
    out += source_pair("even", even_bits(count))
    out += source_pair("odd", odd_bits(count))
    out += source_pair("error", error_bits(count))
    out.append("")
    stream_ports = " ".join(f"s{j}_p s{j}_n" for j in STREAMS)
    out += ["* tree",
            wrap(f"xtree even_p even_n odd_p odd_n error_p error_n clk_p clk_n reset {stream_ports} "
                 "e_p e_n c1_p c1_n vcc_tree vdd_tree 0 bias_tail demux_tree"), ""]
    out += ["* stream loads",
            "* Each side carries 100 um of wire and 19 fF for the converter's input divider, two",
            "* cap_cmim in series. The converters themselves stay out because with them the operating",
            "* point fails.",
            ]
    for name in [f"s{j}" for j in STREAMS] + ["e", "c1"]:
        out += [f"cload_{name}_p {name}_p 0 39f", f"cload_{name}_n {name}_n 0 39f"]
    out.append("")
    lets = ["let clock8 = v(clk_p) - v(clk_n)",
            "let clock4 = v(xtree.q1_p) - v(xtree.q1_n)",
            "let clock2 = v(xtree.q2_p) - v(xtree.q2_n)",
            "let clock1 = v(c1_n) - v(c1_p)",
            "let in1_even = v(even_p) - v(even_n)",
            "let in1_odd = v(odd_p) - v(odd_n)"]
    rank2 = [f"{side}_{r1}" for side in ("even", "odd") for r1 in "ab"]
    rank3 = [f"{side}_{r1}{r2}" for side in ("even", "odd") for r1 in "ab" for r2 in "ab"]
    lets += [f"let in2_{n} = v(xtree.r1_{n}_p) - v(xtree.r1_{n}_n)" for n in rank2]
    lets += [f"let in3_{n} = v(xtree.r2_{n}_p) - v(xtree.r2_{n}_n)" for n in rank3]
    lets += [f"let s{j} = v(s{j}_p) - v(s{j}_n)" for j in STREAMS]
    lets += ["let e_stream = v(e_p) - v(e_n)", "let c1 = v(c1_p) - v(c1_n)"]
    saved = (["clock8", "clock4", "clock2", "clock1", "in1_even", "in1_odd"]
             + [f"in2_{n}" for n in rank2] + [f"in3_{n}" for n in rank3]
             + [f"s{j}" for j in STREAMS] + ["e_stream", "c1"])
    out += ["* operating point",
            "* Gmin and source stepping both fail on the fourteen balanced latch chains. A 1 Gohm leak",
            "* on every node (2.5 nA at most) and a start for the bias line let the first Newton",
            "* solve converge.",
            ".option rshunt=1e9",
            ".nodeset v(bias_tail)=1.05 v(iref)=1.05", ""]
    out += [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=6",
            f"tran 1p {STOP * 1e9:g}n 0 2p", ""]
    out += ["* tree power over the compared part",
            f"meas tran vcc_current avg i(vvcc_tree) from={COMPARE_FROM * 1e9:g}n to={STOP * 1e9:g}n",
            f"meas tran vdd_current avg i(vvdd_tree) from={COMPARE_FROM * 1e9:g}n to={STOP * 1e9:g}n",
            "let power_mw = -1000 * (vcc_current * v(vcc)[0] + vdd_current * v(vdd)[0])",
            "echo \"power_mw = $&power_mw\"", ""]
    out += ["* waveforms for the checker"] + lets
    out.append("linearize " + " ".join(saved))
    out.append(wrap("wrdata demux_waves.txt " + " ".join(saved)))
    out += ["",
            "* stream bits, error stream and timing margins",
            f"shell python3 $ROOT/tools/demux/demux_check.py demux_waves.txt "
            f"--data-start {DATA_START + EDGE / 2:.4e} --slicer-delay {SLICER_DELAY:.4e} "
            f"--compare-from {COMPARE_FROM:.4e}",
            ".endc", "", ".end"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(pathlib.Path(__file__).parents[2] / "benches" / "demux.sp"))
    arguments = parser.parse_args()
    pathlib.Path(arguments.output).write_text(deck())


if __name__ == "__main__":
    main()
