* quillane tspc bench: PRBS7 through cml_to_cmos into tspc_demux_1to4, with clock_driver and tspc_divider
* written by tools/cmos/tspc_bench.py

.include ../spice/tspc_demux_1to4.spice
.include parts/clock_load.spice

* The data-to-clock phase that the demux tree delivers, from a data change at the CML data
* input to the next rising zero crossing of the CML 1 GHz clock.
.param clock_delay_ps = 355
.csparam clock_pin_cap_value = {clock_pin_cap}

* supplies and reference
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vsupply_demux vdd_demux 0 {vdd}
vsupply_flop vdd_flop 0 {vdd}
vsupply_converter vdd_converter 0 {vdd}
vsupply_driver1 vdd_driver1 0 {vdd}
vsupply_driver250 vdd_driver250 0 {vdd}
iref vcc iref 100u
xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator

* reset, held through the operating point
* It falls 30 ps before the first rising crossing of the CML clock, which stands still
* until then, as the slice's 1 GHz clock does while reset holds divider_rank3.
vreset reset 0 pwl(0 {vdd} {8.0n + clock_delay_ps * 1p - 55p} {vdd}
+ {8.0n + clock_delay_ps * 1p - 5p} 0)

* CML data source, PRBS7 at 1 Gb/s, 50 ohm per side
vdata_p data_source_p 0 pwl(
+ 0.0000n {vcc-0.3} 7.9750n {vcc-0.3} 8.0250n {vcc} 8.9750n {vcc} 9.0250n {vcc-0.3}
+ 13.9750n {vcc-0.3} 14.0250n {vcc} 15.9750n {vcc} 16.0250n {vcc-0.3} 19.9750n {vcc-0.3}
+ 20.0250n {vcc} 20.9750n {vcc} 21.0250n {vcc-0.3} 21.9750n {vcc-0.3} 22.0250n {vcc}
+ 22.9750n {vcc} 23.0250n {vcc-0.3} 25.9750n {vcc-0.3} 26.0250n {vcc} 29.9750n {vcc}
+ 30.0250n {vcc-0.3} 31.9750n {vcc-0.3} 32.0250n {vcc} 32.9750n {vcc} 33.0250n {vcc-0.3}
+ 35.9750n {vcc-0.3} 36.0250n {vcc} 36.9750n {vcc} 37.0250n {vcc-0.3} 37.9750n {vcc-0.3}
+ 38.0250n {vcc} 39.9750n {vcc} 40.0250n {vcc-0.3} 41.9750n {vcc-0.3} 42.0250n {vcc}
+ 44.9750n {vcc} 45.0250n {vcc-0.3} 45.9750n {vcc-0.3} 46.0250n {vcc} 46.9750n {vcc}
+ 47.0250n {vcc-0.3} 47.9750n {vcc-0.3} 48.0250n {vcc} 48.9750n {vcc} 49.0250n {vcc-0.3}
+ 50.9750n {vcc-0.3} 51.0250n {vcc} 55.9750n {vcc} 56.0250n {vcc-0.3} 56.9750n {vcc-0.3}
+ 57.0250n {vcc} 57.9750n {vcc} 58.0250n {vcc-0.3} 61.9750n {vcc-0.3} 62.0250n {vcc}
+ 64.9750n {vcc} 65.0250n {vcc-0.3} 67.9750n {vcc-0.3} 68.0250n {vcc} 68.9750n {vcc}
+ 69.0250n {vcc-0.3} 70.9750n {vcc-0.3} 71.0250n {vcc} 71.9750n {vcc} 72.0250n {vcc-0.3}
+ 73.9750n {vcc-0.3} 74.0250n {vcc} 75.9750n {vcc} 76.0250n {vcc-0.3} 76.9750n {vcc-0.3}
+ 77.0250n {vcc} 78.9750n {vcc} 79.0250n {vcc-0.3} 79.9750n {vcc-0.3} 80.0250n {vcc}
+ 80.9750n {vcc} 81.0250n {vcc-0.3} 81.9750n {vcc-0.3} 82.0250n {vcc} 83.9750n {vcc}
+ 84.0250n {vcc-0.3} 84.9750n {vcc-0.3} 85.0250n {vcc} 88.9750n {vcc} 89.0250n {vcc-0.3}
+ 89.9750n {vcc-0.3} 90.0250n {vcc} 91.9750n {vcc} 92.0250n {vcc-0.3} 94.9750n {vcc-0.3}
+ 95.0250n {vcc} 96.9750n {vcc} 97.0250n {vcc-0.3} 97.9750n {vcc-0.3} 98.0250n {vcc}
+ 98.9750n {vcc} 99.0250n {vcc-0.3} 100.9750n {vcc-0.3} 101.0250n {vcc} 101.9750n {vcc}
+ 102.0250n {vcc-0.3} 102.9750n {vcc-0.3} 103.0250n {vcc} 105.9750n {vcc}
+ 106.0250n {vcc-0.3} 106.9750n {vcc-0.3} 107.0250n {vcc} 109.9750n {vcc}
+ 110.0250n {vcc-0.3})
vdata_n data_source_n 0 pwl(
+ 0.0000n {vcc} 7.9750n {vcc} 8.0250n {vcc-0.3} 8.9750n {vcc-0.3} 9.0250n {vcc}
+ 13.9750n {vcc} 14.0250n {vcc-0.3} 15.9750n {vcc-0.3} 16.0250n {vcc} 19.9750n {vcc}
+ 20.0250n {vcc-0.3} 20.9750n {vcc-0.3} 21.0250n {vcc} 21.9750n {vcc} 22.0250n {vcc-0.3}
+ 22.9750n {vcc-0.3} 23.0250n {vcc} 25.9750n {vcc} 26.0250n {vcc-0.3} 29.9750n {vcc-0.3}
+ 30.0250n {vcc} 31.9750n {vcc} 32.0250n {vcc-0.3} 32.9750n {vcc-0.3} 33.0250n {vcc}
+ 35.9750n {vcc} 36.0250n {vcc-0.3} 36.9750n {vcc-0.3} 37.0250n {vcc} 37.9750n {vcc}
+ 38.0250n {vcc-0.3} 39.9750n {vcc-0.3} 40.0250n {vcc} 41.9750n {vcc} 42.0250n {vcc-0.3}
+ 44.9750n {vcc-0.3} 45.0250n {vcc} 45.9750n {vcc} 46.0250n {vcc-0.3} 46.9750n {vcc-0.3}
+ 47.0250n {vcc} 47.9750n {vcc} 48.0250n {vcc-0.3} 48.9750n {vcc-0.3} 49.0250n {vcc}
+ 50.9750n {vcc} 51.0250n {vcc-0.3} 55.9750n {vcc-0.3} 56.0250n {vcc} 56.9750n {vcc}
+ 57.0250n {vcc-0.3} 57.9750n {vcc-0.3} 58.0250n {vcc} 61.9750n {vcc} 62.0250n {vcc-0.3}
+ 64.9750n {vcc-0.3} 65.0250n {vcc} 67.9750n {vcc} 68.0250n {vcc-0.3} 68.9750n {vcc-0.3}
+ 69.0250n {vcc} 70.9750n {vcc} 71.0250n {vcc-0.3} 71.9750n {vcc-0.3} 72.0250n {vcc}
+ 73.9750n {vcc} 74.0250n {vcc-0.3} 75.9750n {vcc-0.3} 76.0250n {vcc} 76.9750n {vcc}
+ 77.0250n {vcc-0.3} 78.9750n {vcc-0.3} 79.0250n {vcc} 79.9750n {vcc} 80.0250n {vcc-0.3}
+ 80.9750n {vcc-0.3} 81.0250n {vcc} 81.9750n {vcc} 82.0250n {vcc-0.3} 83.9750n {vcc-0.3}
+ 84.0250n {vcc} 84.9750n {vcc} 85.0250n {vcc-0.3} 88.9750n {vcc-0.3} 89.0250n {vcc}
+ 89.9750n {vcc} 90.0250n {vcc-0.3} 91.9750n {vcc-0.3} 92.0250n {vcc} 94.9750n {vcc}
+ 95.0250n {vcc-0.3} 96.9750n {vcc-0.3} 97.0250n {vcc} 97.9750n {vcc} 98.0250n {vcc-0.3}
+ 98.9750n {vcc-0.3} 99.0250n {vcc} 100.9750n {vcc} 101.0250n {vcc-0.3} 101.9750n {vcc-0.3}
+ 102.0250n {vcc} 102.9750n {vcc} 103.0250n {vcc-0.3} 105.9750n {vcc-0.3} 106.0250n {vcc}
+ 106.9750n {vcc} 107.0250n {vcc-0.3} 109.9750n {vcc-0.3} 110.0250n {vcc})
rdata_p data_source_p data_in_p 50
rdata_n data_source_n data_in_n 50

* CML 1 GHz clock source, 50 ohm per side
vclock_p clock_source_p 0 pulse({vcc-0.3} {vcc} {8.0n + clock_delay_ps * 1p - 25p}
+ 50p 50p {0.5n - 50p} 1.0n)
vclock_n clock_source_n 0 pulse({vcc} {vcc-0.3} {8.0n + clock_delay_ps * 1p - 25p}
+ 50p 50p {0.5n - 50p} 1.0n)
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
* clk1 has the four shift pins and the lone flop here, so 63 pins are added, and the divider's
* own pin comes on top. clk250 has the four load pins here, so 64 are added.
cclk1_pins clk1 0 {63 * clock_pin_cap}
cclk1_wire clk1 0 {clock_wire_cap}
cclk1_logic clk1 0 {logic_clock_cap}
cclk250_pins clk250 0 {64 * clock_pin_cap}
cclk250_wire clk250 0 {clock_wire_cap}
cclk250_logic clk250 0 {logic_clock_cap}

.control
tran 2p 98n

let start_time = 20n
let words = 18
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0
set hold_nodes = ( xflop.first xflop.second xflop.third flop_q xdemux.xshift0.first )
set hold_nodes = ( $hold_nodes xdemux.xshift0.second xdemux.xshift0.third xdemux.xshift1.first )
set hold_nodes = ( $hold_nodes xdemux.xshift1.second xdemux.xshift1.third xdemux.xshift2.first )
set hold_nodes = ( $hold_nodes xdemux.xshift2.second xdemux.xshift2.third xdemux.xshift3.first )
set hold_nodes = ( $hold_nodes xdemux.xshift3.second xdemux.xshift3.third xdemux.xload0.first )
set hold_nodes = ( $hold_nodes xdemux.xload0.second xdemux.xload0.third xdemux.xload1.first )
set hold_nodes = ( $hold_nodes xdemux.xload1.second xdemux.xload1.third xdemux.xload2.first )
set hold_nodes = ( $hold_nodes xdemux.xload2.second xdemux.xload2.third xdemux.xload3.first )
set hold_nodes = ( $hold_nodes xdemux.xload3.second xdemux.xload3.third xdemux.shift0 xdemux.shift1 )
set hold_nodes = ( $hold_nodes xdemux.shift2 xdemux.shift3 q0 q1 q2 q3 xdivider.reset_b )
set hold_nodes = ( $hold_nodes xdivider.first_x xdivider.first_y xdivider.first_z xdivider.first_q )
set hold_nodes = ( $hold_nodes xdivider.second_x xdivider.second_y xdivider.second_z )
set hold_nodes = ( $hold_nodes xdivider.second_q xdivider.feedback divided clk1 clk250 )
.include ../tools/cmos/tspc_checks.inc
.endc

.end
