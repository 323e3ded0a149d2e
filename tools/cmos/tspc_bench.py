#!/usr/bin/env python3
"""Write benches/tspc.sp: PRBS7 into one cml_to_cmos and tspc_demux_1to4, clocks through clock_driver."""

import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]

BIT_NS = 1.0
FIRST_BIT_NS = 2.0
EDGE_PS = 50
BITS_SENT = 110
COMPARE_FROM_NS = 20.0
WORDS = 18
SIMULATION_NS = 98.0

# Data change at a stream to the next rising crossing of c1, from the demux bench at typical
# (clock_delay_ps there). The slow and fast corners are within 30 ps of it.
CLOCK_DELAY_PS = 355

# The CML clock stands still until the bit boundary CLOCK_START_NS, as the slice's 1 GHz clock
# does through reset, and reset falls RESET_LEAD_PS before its first rising crossing.
CLOCK_START_NS = 8.0
RESET_LEAD_PS = 30

# tspc_flop clock pins on each net in the slice, and those present here as instances
SLICE_CLOCK_PINS = 68
PRESENT_PINS_1G = 5
PRESENT_PINS_250 = 4

# nodes that drive a gate, read just before the release
HOLD_NODES = (
    [f"xflop.{node}" for node in ("first", "second", "third")] + ["flop_q"]
    + [f"xdemux.x{flop}.{node}" for flop in ("shift0", "shift1", "shift2", "shift3",
                                              "load0", "load1", "load2", "load3")
       for node in ("first", "second", "third")]
    + ["xdemux.shift0", "xdemux.shift1", "xdemux.shift2", "xdemux.shift3", "q0", "q1", "q2", "q3"]
    + [f"xdivider.{node}" for node in ("reset_b", "first_x", "first_y", "first_z", "first_q",
                                       "second_x", "second_y", "second_z", "second_q", "feedback")]
    + ["divided", "clk1", "clk250"])


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), first bit out first."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a nonzero 7-bit value")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits


def cml_pwl(bits, high, low, first_ns=FIRST_BIT_NS, bit_ns=BIT_NS, edge_ps=EDGE_PS):
    """PWL points for one CML side. A change to bit n crosses the midpoint at
    first_ns + n * bit_ns."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a nonempty list of 0 and 1")
    half_edge = edge_ps / 2000.0
    level = lambda bit: high if bit else low
    points = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            crossing = first_ns + index * bit_ns
            points.append((crossing - half_edge, level(bits[index - 1])))
            points.append((crossing + half_edge, level(bits[index])))
    return points


def pwl_text(points):
    pairs = [f"{time:.4f}n {value}" for time, value in points]
    lines, line = [], "+"
    for pair in pairs:
        if len(line) + len(pair) > 90:
            lines.append(line)
            line = "+"
        line += " " + pair
    lines.append(line)
    return "\n".join(lines)


def added_pins(present):
    if not 0 <= present <= SLICE_CLOCK_PINS:
        raise ValueError(f"{present} clock pins present, the slice has {SLICE_CLOCK_PINS}")
    return SLICE_CLOCK_PINS - present


def word_list(words, width=90):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = ""
        line += (" " if line else "") + word
    lines.append(line)
    return lines


def hold_node_lines():
    lines = word_list(HOLD_NODES, 70)
    first = [f"set hold_nodes = ( {lines[0]} )"]
    return "\n".join(first + [f"set hold_nodes = ( $hold_nodes {line} )" for line in lines[1:]])


def deck():
    bits = prbs7(BITS_SENT)
    pins_1g = added_pins(PRESENT_PINS_1G)
    pins_250 = added_pins(PRESENT_PINS_250)
    clock_start = f"{CLOCK_START_NS}n + clock_delay_ps * 1p"
    return f"""* quillane tspc bench: PRBS7 through cml_to_cmos into tspc_demux_1to4, with clock_driver and tspc_divider
* written by tools/cmos/tspc_bench.py

.include ../spice/tspc_demux_1to4.spice
.include parts/clock_load.spice

* The data-to-clock phase that the demux tree delivers, from a data change at the CML data
* input to the next rising zero crossing of the CML 1 GHz clock.
.param clock_delay_ps = {CLOCK_DELAY_PS}
.csparam clock_pin_cap_value = {{clock_pin_cap}}

* supplies and reference
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vsupply_demux vdd_demux 0 {{vdd}}
vsupply_flop vdd_flop 0 {{vdd}}
vsupply_converter vdd_converter 0 {{vdd}}
vsupply_driver1 vdd_driver1 0 {{vdd}}
vsupply_driver250 vdd_driver250 0 {{vdd}}
iref vcc iref 100u
xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator

* reset, held through the operating point
* It falls {RESET_LEAD_PS} ps before the first rising crossing of the CML clock, which stands still
* until then, as the slice's 1 GHz clock does while reset holds divider_rank3.
vreset reset 0 pwl(0 {{vdd}} {{{clock_start} - {RESET_LEAD_PS + 25}p}} {{vdd}}
+ {{{clock_start} - {RESET_LEAD_PS - 25}p}} 0)

* CML data source, PRBS7 at 1 Gb/s, 50 ohm per side
vdata_p data_source_p 0 pwl(
{pwl_text(cml_pwl(bits, "{vcc}", "{vcc-0.3}"))})
vdata_n data_source_n 0 pwl(
{pwl_text(cml_pwl([1 - bit for bit in bits], "{vcc}", "{vcc-0.3}"))})
rdata_p data_source_p data_in_p 50
rdata_n data_source_n data_in_n 50

* CML 1 GHz clock source, 50 ohm per side
vclock_p clock_source_p 0 pulse({{vcc-0.3}} {{vcc}} {{{clock_start} - {EDGE_PS / 2:g}p}}
+ {EDGE_PS}p {EDGE_PS}p {{{BIT_NS / 2}n - {EDGE_PS}p}} {BIT_NS}n)
vclock_n clock_source_n 0 pulse({{vcc}} {{vcc-0.3}} {{{clock_start} - {EDGE_PS / 2:g}p}}
+ {EDGE_PS}p {EDGE_PS}p {{{BIT_NS / 2}n - {EDGE_PS}p}} {BIT_NS}n)
rclock_p clock_source_p clock_in_p 50
rclock_n clock_source_n clock_in_n 50

* data converter
xdata_converter data_in_p data_in_n data_out vcc vdd_converter 0 bias_cmos cml_to_cmos
* data_out wire, 50 um
cdata_out data_out 0 10f

* a neighbouring stream's converter feeds the lone flop
xstream_converter data_in_p data_in_n stream_out vcc vdd 0 bias_cmos cml_to_cmos
* stream_out wire, 50 um
cstream_out stream_out 0 10f

* 1 GHz clock
xclock_converter clock_in_p clock_in_n clock_cmos vcc vdd 0 bias_cmos cml_to_cmos
* clock_cmos wire, 50 um
cclock_cmos clock_cmos 0 10f
xdriver1 clock_cmos clk1 vdd_driver1 0 clock_driver

* 250 MHz clock
xdivider clk1_divider divided vdd 0 reset tspc_divider
* divided wire, 50 um
cdivided divided 0 10f
xdriver250 divided clk250 vdd_driver250 0 clock_driver

* demux and the lone flop
xdemux data_out clk1_shift clk250_load q0 q1 q2 q3 vdd_demux 0 tspc_demux_1to4
xflop stream_out clk1_flop flop_q vdd_flop 0 tspc_flop
* flop_q wire to the logic, 100 um, and one stdcell input
cflop_q flop_q 0 23f

* demux outputs to rx_logic, 100 um each and one stdcell input
cq0 q0 0 23f
cq1 q1 0 23f
cq2 q2 0 23f
cq3 q3 0 23f

* clock pin ammeters, 0 V
vpin_divider clk1 clk1_divider 0
vpin_shift clk1 clk1_shift 0
vpin_flop clk1 clk1_flop 0
vpin_load clk250 clk250_load 0

* rest of the slice's clock load
* clk1 has the four shift pins and the lone flop here, so {pins_1g} pins are added, and the divider's
* own pin comes on top. clk250 has the four load pins here, so {pins_250} are added.
cclk1_pins clk1 0 {{{pins_1g} * clock_pin_cap}}
cclk1_wire clk1 0 {{clock_wire_cap}}
cclk1_logic clk1 0 {{logic_clock_cap}}
cclk250_pins clk250 0 {{{pins_250} * clock_pin_cap}}
cclk250_wire clk250 0 {{clock_wire_cap}}
cclk250_logic clk250 0 {{logic_clock_cap}}

.control
tran 2p {SIMULATION_NS:g}n

let start_time = {COMPARE_FROM_NS:g}n
let words = {WORDS}
compose expected values {" ".join(map(str, bits))}
{hold_node_lines()}
.include ../tools/cmos/tspc_checks.inc
.endc

.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "benches" / "tspc.sp")
    arguments = parser.parse_args()
    arguments.output.write_text(deck())


if __name__ == "__main__":
    main()
