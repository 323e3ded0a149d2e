#!/usr/bin/env python3
"""Write benches/tspc.sp: PRBS7 into one cml_to_cmos and tspc_demux_1to4, clocks through clock_driver."""

import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]

BIT_NS = 1.0
FIRST_BIT_NS = 2.0
EDGE_PS = 50
BITS_SENT = 110
RESET_RELEASE_NS = 8.3
COMPARE_FROM_NS = 20.0
WORDS = 18
SIMULATION_NS = 98.0

# Data change at a stream to the next rising crossing of c1, from the demux bench at typical
# (clock_delay_ps there). The slow and fast corners are within 30 ps of it.
CLOCK_DELAY_PS = 355

# clock pin load, from a hand run on one tspc_flop at typical
CLOCK_PIN_FF = 4.9
SLICE_CLOCK_PINS = 68
CLOCK_WIRE_UM = 300
WIRE_FF_PER_UM = 0.2
LOGIC_CLOCK_INPUT_FF = 17.0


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


def rest_of_load(pins_present):
    pins = SLICE_CLOCK_PINS - pins_present
    wire = CLOCK_WIRE_UM * WIRE_FF_PER_UM
    return pins, wire, pins * CLOCK_PIN_FF + wire + LOGIC_CLOCK_INPUT_FF


def deck():
    bits = prbs7(BITS_SENT)
    clk1_pins, clk1_wire, clk1_rest = rest_of_load(5)
    clk250_pins, clk250_wire, clk250_rest = rest_of_load(4)
    return f"""* quillane tspc bench: PRBS7 through cml_to_cmos into tspc_demux_1to4, with clock_driver and tspc_divider
* written by tools/cmos/tspc_bench.py

.include ../spice/tspc_demux_1to4.spice

* The data-to-clock phase that the demux tree delivers, from a data change at the CML data
* input to the next rising zero crossing of the CML 1 GHz clock.
.param clock_delay_ps = {CLOCK_DELAY_PS}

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
vreset reset 0 pwl(0 {{vdd}} {RESET_RELEASE_NS}n {{vdd}} {RESET_RELEASE_NS + 0.05:.2f}n 0)

* CML data source, PRBS7 at 1 Gb/s, 50 ohm per side
vdata_p data_source_p 0 pwl(
{pwl_text(cml_pwl(bits, "{vcc}", "{vcc-0.3}"))})
vdata_n data_source_n 0 pwl(
{pwl_text(cml_pwl([1 - bit for bit in bits], "{vcc}", "{vcc-0.3}"))})
rdata_p data_source_p data_in_p 50
rdata_n data_source_n data_in_n 50

* CML 1 GHz clock source, 50 ohm per side
vclock_p clock_source_p 0 pulse({{vcc-0.3}} {{vcc}} {{{FIRST_BIT_NS}n + clock_delay_ps * 1p - {EDGE_PS / 2:g}p}}
+ {EDGE_PS}p {EDGE_PS}p {{{BIT_NS / 2}n - {EDGE_PS}p}} {BIT_NS}n)
vclock_n clock_source_n 0 pulse({{vcc}} {{vcc-0.3}} {{{FIRST_BIT_NS}n + clock_delay_ps * 1p - {EDGE_PS / 2:g}p}}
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
xdivider clk1 divided vdd 0 reset tspc_divider
* divided wire, 50 um
cdivided divided 0 10f
xdriver250 divided clk250 vdd_driver250 0 clock_driver

* demux and the lone flop
xdemux data_out clk1 clk250 q0 q1 q2 q3 vdd_demux 0 tspc_demux_1to4
xflop stream_out clk1 flop_q vdd_flop 0 tspc_flop
* flop_q wire to the logic, 100 um, and one stdcell input
cflop_q flop_q 0 23f

* demux outputs to rx_logic, 100 um each and one stdcell input
cq0 q0 0 23f
cq1 q1 0 23f
cq2 q2 0 23f
cq3 q3 0 23f

* rest of the slice's clock load
* Each net carries {SLICE_CLOCK_PINS} TSPC clock pins at {CLOCK_PIN_FF} fF (charge per rising clock edge of one
* tspc_flop at typical), {CLOCK_WIRE_UM} um of wire at {WIRE_FF_PER_UM} fF per um ({clk1_wire:g} fF) and the logic's
* clock input, one sg13g2_buf_16 A pin ({LOGIC_CLOCK_INPUT_FF:g} fF). clk1 has four demux pins and the lone flop
* here, so {clk1_pins} pins are added, and the divider's clock input comes on top. clk250 has four demux
* pins here, so {clk250_pins} are added.
cclk1_rest clk1 0 {clk1_rest:.0f}f
cclk250_rest clk250 0 {clk250_rest:.0f}f

.control
tran 2p {SIMULATION_NS:g}n

let start_time = {COMPARE_FROM_NS:g}n
let words = {WORDS}
compose expected values {" ".join(map(str, bits))}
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
