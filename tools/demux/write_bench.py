"""Writes benches/demux.sp, the demux tree between the slicer bank and its converters."""

import argparse
import pathlib
import sys

from sources import pwl_text, slicer_input

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "clocking"))
from base_collector import hbts, read_subcircuits, vectors  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]

# The tree with its converters has no DC operating point in ngspice, so the run starts with a
# power-up: supplies, iref and the common modes ramp from 0 V over POWER_RAMP while reset is
# held and clock and data stand still. Everything else is timed from START, when they begin.
# With the extracted slicer bank, starts at 16 and 17 ns stopped the slow run with "timestep
# too small" 1.185 ns after START. 18 ns ran through at every corner, but it only dodges a
# simulator failure (doc/design_notes/demux-extracted-slicer-timestep.rst).
POWER_RAMP = 1e-9
START = 18e-9
CLOCK_PERIOD = 125e-12
UNIT = CLOCK_PERIOD / 2
CLOCK_FIRST_RISE = START + 107.5e-12
EDGE = 15e-12
STOP = START + 14e-9
MAX_STEP = 5e-12

# Bits are centred on the buffered clock's edges, taken as the bench clock's crossings plus the
# buffer's 7 ps at typical. Serial bit n is centred on rising crossing k = (n + 4) / 2 when n
# is even and on the falling crossing before it when n is odd, the numbering under which the
# bench's reset timing puts b(16 m) on s0 (doc/stream_map.rst).
BUFFER_DELAY = 7e-12
BIT_OFFSET = 4
BIT_ZERO = CLOCK_FIRST_RISE + BUFFER_DELAY + BIT_OFFSET * UNIT

# Differential levels at the slicer input. Three bits in four go tall, by PRBS9, and the
# threshold (code 36, 224 mV at typical and 206 to 244 mV over the corners at DC) lies between
# the two sizes, so the error sampler decides 1 only on a tall 1. The short level sits well
# below the threshold because the threshold DAC is still rising at slow while the compared part
# starts (doc/design_notes/slicer-threshold-power-up.rst).
SHORT = 0.075
TALL = 0.30
THRESHOLD_CODE = 36

# Compared part: after reset, the dividers and three ranks have settled
COMPARE_FROM = START + 4.5e-9
RESET_RELEASE = START + 1.08e-9

# Whole-slice load on the 1 GHz CMOS clock: 68 tspc_flop clock pins and the tspc_divider, the
# wire and the logic's clock input, from benches/parts/clock_load.spice.
SLICE_CLOCK_PINS = 69

# A tspc_flop d pin takes at most 3.9 fF (charge over vdd, fast corner, clock low). The flops
# are left out because they cost a fifth of the CPU time, and the checker reads the converters
# at the rising edges of clk1, where the flops would take them.
D_PIN = "4f"

STREAMS = range(16)

# The tree's own cells, whose HBTs the forward Vbc check reads
TREE_CELLS = ["demux_tree", "divider_rank1", "divider_rank2", "divider_rank3", "demux_rank1",
              "demux_rank2", "demux_rank3", "error_decimator"]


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


def ramp(value):
    """PWL text that ramps from 0 V to value (a parameter expression) over POWER_RAMP."""
    return f"pwl(0 0 {POWER_RAMP * 1e9:g}n {{{value}}})"


def clock_source(sign):
    """PWL text of one side of the bench clock: 0 V through the power-up, then the low level,
    and 8 GHz with 15 ps edges from START on. It rises through zero at CLOCK_FIRST_RISE."""
    points = [(0.0, 0.0), (POWER_RAMP, -0.25)]
    time = CLOCK_FIRST_RISE - EDGE / 2
    while time < STOP:
        points += [(time, -0.25), (time + EDGE, 0.25), (time + CLOCK_PERIOD / 2, 0.25),
                   (time + CLOCK_PERIOD / 2 + EDGE, -0.25)]
        time += CLOCK_PERIOD
    return pwl_text(points, sign)


def data_source():
    first = -BIT_OFFSET - 2
    last = int((STOP - BIT_ZERO) / UNIT) + 1
    points = slicer_input(first, last, BIT_ZERO, UNIT, EDGE, SHORT, TALL)
    # zero differential through the power-up, then the first bit's level before its own edge
    points = [(0.0, 0.0), (START - EDGE, 0.0), (START, points[0][1])] + points[1:]
    return [wrap(f"vdata_p data_source_p data_common pwl({pwl_text(points, 0.5)})"),
            wrap(f"vdata_n data_source_n data_common pwl({pwl_text(points, -0.5)})"),
            "rdata_p data_source_p in_p 50", "rdata_n data_source_n in_n 50"]


def tree_nets():
    streams = [f"s{j}_{side}" for j in STREAMS for side in "pn"]
    return (["even_p", "even_n", "odd_p", "odd_n", "error_p", "error_n", "clk_p", "clk_n", "reset"]
            + streams + ["e_p", "e_n", "c1_p", "c1_n", "vcc_tree", "vdd_tree", "0", "bias_tail"])


def tree_vectors():
    """Nodes and collector currents of every HBT in the tree, as the checker reads them."""
    subcircuits = {}
    for cell in TREE_CELLS:
        subcircuits.update(read_subcircuits((ROOT / "spice" / f"{cell}.spice").read_text()))
    return vectors(hbts(subcircuits, "xtree", "demux_tree", tree_nets()))


def deck():
    out = ["demux: demux tree from the slicer bank and clock buffer to its converters",
           "* written by tools/demux/write_bench.py", "",
           ".include ../spice/demux_tree.spice", ".include parts/clock_load.spice", ""]

    out += ["* supplies ramped from 0 V, the tree on its own pair for its power",
            f"vvcc_bench vcc 0 {ramp('vcc')}", f"vvdd_bench vdd 0 {ramp('vdd')}",
            f"vvcc_tree vcc_tree 0 {ramp('vcc')}", f"vvdd_tree vdd_tree 0 {ramp('vdd')}", ""]

    out += ["* bias, lines across the slice (600 um and 400 um)",
            f"iref vcc iref pwl(0 0 {POWER_RAMP * 1e9:g}n 100u)",
            "xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator",
            "cwire_bias_tail bias_tail 0 120f", "cwire_bias_cmos bias_cmos 0 80f", ""]

    out += ["* bench clock, 8 GHz, 50 ohm per side, at the common mode of the buffer's termination",
            f"vclock_common clock_common 0 {ramp('vcc-0.5')}",
            wrap(f"vclock_p clock_source_p clock_common pwl({clock_source(1)})"),
            wrap(f"vclock_n clock_source_n clock_common pwl({clock_source(-1)})"),
            "rclock_p clock_source_p clock_in_p 50", "rclock_n clock_source_n clock_in_n 50",
            "xbuffer clock_in_p clock_in_n clk_p clk_n vcc 0 bias_tail clock_buffer",
            "* buffer to the slicer bank and divider_rank1 (120 um)",
            "cwire_clk_p clk_p 0 24f", "cwire_clk_n clk_n 0 24f", ""]

    release = RESET_RELEASE * 1e9
    out += ["* reset, vdd level",
            "* It crosses vdd/2 1.1 ns after the clock starts, 140 ps before a rising edge of the",
            "* buffered clock, so the dividers let go 45 to 90 ps before that edge at every corner",
            "* and rank 1 always starts on it.",
            f"vreset reset_source 0 pwl(0 0 {POWER_RAMP * 1e9:g}n {{vdd}} {release:.4g}n {{vdd}} "
            f"{release + 0.04:.4g}n 0)",
            "rreset reset_source reset 200", ""]

    out += ["* data at the slicer input, 16 Gb/s PRBS7 at two sizes, 50 ohm per side",
            f"vdata_common data_common 0 {ramp('vcc-0.5')}"]
    out += data_source()
    out += ["", f"* threshold code {THRESHOLD_CODE}"]
    out += [f"vcode{bit} threshold{bit} 0 {ramp('vdd') if (THRESHOLD_CODE >> bit) & 1 else 0}"
            for bit in range(6)]
    out += ["", "* slicer bank, and 40 um to the tree",
            "xslicer in_p in_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n",
            "+ threshold0 threshold1 threshold2 threshold3 threshold4 threshold5 vcc vdd 0 bias_tail",
            "+ slicer_bank"]
    for name in ("even", "odd", "error"):
        out += [f"cwire_{name}_p {name}_p 0 8f", f"cwire_{name}_n {name}_n 0 8f"]

    out += ["", "* tree", wrap("xtree " + " ".join(tree_nets()) + " demux_tree"), ""]

    out += ["* converters, 30 um from the tree, each loaded by 40 um and a TSPC flop's d pin"]
    for name, cmos in [(f"s{j}", f"d{j}") for j in STREAMS] + [("e", "derr")]:
        out += [f"cwire_{name}_p {name}_p 0 6f", f"cwire_{name}_n {name}_n 0 6f",
                f"xconvert_{name} {name}_p {name}_n {cmos} vcc vdd 0 bias_cmos cml_to_cmos",
                f"cwire_{cmos} {cmos} 0 8f", f"cpin_{cmos} {cmos} 0 {D_PIN}"]
    rest = f"{SLICE_CLOCK_PINS}*clock_pin_cap+clock_wire_cap+logic_clock_cap"
    out += ["", "* 1 GHz CMOS clock",
            "cwire_c1_p c1_p 0 6f", "cwire_c1_n c1_n 0 6f",
            "xconvert_clock c1_p c1_n clk1_cmos vcc vdd 0 bias_cmos cml_to_cmos",
            "cwire_clk1_cmos clk1_cmos 0 5f",
            "xdriver clk1_cmos clk1 vdd 0 clock_driver",
            "* the slice's clock pins, wire and logic input",
            f"cclock1 clk1 0 {{{rest}}}", ""]

    rank2 = [f"{side}_{r1}" for side in ("even", "odd") for r1 in "ab"]
    rank3 = [f"{side}_{r1}{r2}" for side in ("even", "odd") for r1 in "ab" for r2 in "ab"]
    lets = ["let clock8 = v(clk_p) - v(clk_n)",
            "let clock4 = v(xtree.q1_p) - v(xtree.q1_n)",
            "let clock2 = v(xtree.q2_p) - v(xtree.q2_n)",
            "let clock1 = v(c1_n) - v(c1_p)",
            "let in1_even = v(even_p) - v(even_n)",
            "let in1_odd = v(odd_p) - v(odd_n)"]
    lets += [f"let in2_{n} = v(xtree.r1_{n}_p) - v(xtree.r1_{n}_n)" for n in rank2]
    lets += [f"let in3_{n} = v(xtree.r2_{n}_p) - v(xtree.r2_{n}_n)" for n in rank3]
    lets += [f"let s{j} = v(s{j}_p) - v(s{j}_n)" for j in STREAMS]
    lets += ["let e_stream = v(e_p) - v(e_n)", "let c1 = v(c1_p) - v(c1_n)"]
    cmos = ["clk1"] + [f"d{j}" for j in STREAMS] + ["derr"]
    lets += [f"let cmos_{name} = v({name}) - v(vdd) / 2" for name in cmos]
    saved = (["clock8", "clock4", "clock2", "clock1", "in1_even", "in1_odd"]
             + [f"in2_{n}" for n in rank2] + [f"in3_{n}" for n in rank3]
             + [f"s{j}" for j in STREAMS] + ["e_stream", "c1"] + [f"cmos_{name}" for name in cmos])

    saved_nodes = (["clk_p", "clk_n", "xtree.q1_p", "xtree.q1_n", "xtree.q2_p", "xtree.q2_n",
                    "c1_p", "c1_n", "even_p", "even_n", "odd_p", "odd_n"]
                   + [f"xtree.r1_{n}_{side}" for n in rank2 for side in "pn"]
                   + [f"xtree.r2_{n}_{side}" for n in rank3 for side in "pn"]
                   + [f"s{j}_{side}" for j in STREAMS for side in "pn"] + ["e_p", "e_n"]
                   + cmos + ["vdd", "vcc_tree", "vdd_tree", "bias_tail", "bias_cmos"])
    out += [wrap(".save " + " ".join(f"v({node})" for node in saved_nodes)
                 + " i(vvcc_tree) i(vvdd_tree)")]
    written = {f"v({node})" for node in saved_nodes}
    out += ["* base, collector and collector current of every HBT in the tree",
            wrap(".save " + " ".join(name for name in tree_vectors() if name not in written)), ""]

    out += ["* KLU takes a quarter off the CPU time. With no operating point to find, the HBT",
            "* operating-point trouble that KLU has elsewhere does not arise. A 5 ps step limit",
            "* gave the figures of a 2 ps one within 0.002 of a bit.",
            "* The first clock edges at slow can stop the run with \"timestep too small\"",
            "* (doc/design_notes/demux-extracted-slicer-timestep.rst). A 1 Gohm leak on every node",
            "* (2.6 nA at most) moves no figure and let more clock starts run through.",
            ".option klu rshunt=1e9", ""]

    span = f"from={COMPARE_FROM * 1e9:g}n to={STOP * 1e9:g}n"
    out += [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=6",
            f"tran 1p {STOP * 1e9:g}n 0 {MAX_STEP * 1e12:g}p uic", ""]
    out += ["* tree power over the compared part",
            f"meas tran vcc_current avg i(vvcc_tree) {span}",
            f"meas tran vdd_current avg i(vvdd_tree) {span}",
            f"meas tran vcc_level avg v(vcc_tree) {span}",
            f"meas tran vdd_level avg v(vdd_tree) {span}",
            "let power_mw = -1000 * (vcc_current * vcc_level + vdd_current * vdd_level)",
            "echo \"power_mw = $&power_mw\"", ""]
    out += ["* waveforms for the checker, CMOS nets less vdd/2"] + lets
    out += ["let line_tail = v(bias_tail)", "let line_cmos = v(bias_cmos)"]
    out.append(wrap("wrdata demux_waves.txt " + " ".join(saved + ["line_tail", "line_cmos"])))
    out += ["",
            "* stream bits, error stream, timing margins and the bias lines' settling",
            f"shell python3 $ROOT/tools/demux/demux_check.py demux_waves.txt "
            f"--bit-zero {BIT_ZERO:.4e} --compare-from {COMPARE_FROM:.4e}",
            "", "* forward Vbc of the conducting tree HBTs from the clock start",
            "write demux_vbc.raw",
            wrap(f"shell python3 $ROOT/tools/clocking/base_collector.py check demux_vbc.raw "
                 f"--start {START:.4e} --depth 2 --deck $ROOT/benches/demux.sp --instance xtree "
                 + " ".join(f"$ROOT/spice/{cell}.spice" for cell in TREE_CELLS)),
            ".endc", "", ".end"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(pathlib.Path(__file__).parents[2] / "benches" / "demux.sp"))
    arguments = parser.parse_args()
    pathlib.Path(arguments.output).write_text(deck())


if __name__ == "__main__":
    main()
