* offset: data sampler input-referred offset from a slow input ramp, 8 GHz clock

.include ../spice/slicer_bank.spice
.include ../spice/bias_generator.spice

.param period=125p
.param ramp_mv=20
.param low={vcc-0.5-ramp_mv*0.5m}
.param high={vcc-0.5+ramp_mv*0.5m}

* supplies and reference
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator
* Start the bias line near its 100 uA level, so that the operating point converges at once.
.nodeset v(iref)=1.05 v(bias_tail)=1.05

* 8 GHz CML clock, 50 ohm per side, 15 ps edges
vclock_p clock_source_p 0 pulse({vcc-0.3} {vcc} 50p 15p 15p {period/2-15p} {period})
vclock_n clock_source_n 0 pulse({vcc} {vcc-0.3} 50p 15p 15p {period/2-15p} {period})
rclock_p clock_source_p clk_p 50
rclock_n clock_source_n clk_n 50

* Input ramp from -20 to +20 mV and back, 0.25 mV a clock period. It holds at the low end for
* the first nanosecond so that every latch settles first.
vinput_p src_p 0 pwl(0 {low} 1n {low} 21n {high} 41n {low})
vinput_n src_n 0 pwl(0 {high} 1n {high} 21n {low} 41n {high})
rinput_p src_p in_p 50
rinput_n src_n in_n 50

* code 0
vcode0 threshold0 0 0
vcode1 threshold1 0 0
vcode2 threshold2 0 0
vcode3 threshold3 0 0
vcode4 threshold4 0 0
vcode5 threshold5 0 0

xdut in_p in_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n threshold0 threshold1
+ threshold2 threshold3 threshold4 threshold5 vcc vdd 0 bias_tail slicer_bank

* next stages: one HBT pair and 40 um of wire on each output
.subckt bench_next_stage in_p in_n vcc vss bias_tail
xq_p vcc in_p tail vss npn13G2 Nx=1
xq_n vcc in_n tail vss npn13G2 Nx=1
xmtail tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
cwire_p in_p vss 8f
cwire_n in_n vss 8f
.ends bench_next_stage
xload_even even_p even_n vcc 0 bias_tail bench_next_stage
xload_odd odd_p odd_n vcc 0 bias_tail bench_next_stage
xload_error error_p error_n vcc 0 bias_tail bench_next_stage

.control
save clk_p clk_n even_p even_n odd_p odd_n src_p src_n
* A 2 ps step limit gives the same decisions as 1 ps in 55 % of the time.
tran 1p 41n 0 2p
let clock = v(clk_p) - v(clk_n)
let even = v(even_p) - v(even_n)
let odd = v(odd_p) - v(odd_n)
let input = v(src_p) - v(src_n)
set wr_singlescale
set wr_vecnames
wrdata offset.txt clock even odd input
* each sampler's offset and hysteresis, and offset_mv, the one of larger magnitude
shell python3 $ROOT/tools/slicer/slicer_check.py offset offset.txt --sampler even:rising --sampler odd:falling --after 1.1e-9
.endc

.end
