* slicer: slicer bank at speed, PRBS7 at 16 Gb/s, threshold DAC and power

.include ../spice/slicer_bank.spice
.include ../spice/bias_generator.spice

.param period=125p
.param amplitude=0.15
.param high={amplitude/2}
.param low={-amplitude/2}
.param ramp_center=0
.param ramp_span=0
.param ramp_time=12.5n
.param code=0

* supplies and reference, with the block's own supply currents sensed
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vsense_vcc vcc vcc_block 0
vsense_vdd vdd vdd_block 0
iref vcc iref 100u
xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator
* Start the bias line near its 100 uA level, so that the operating point converges at once.
.nodeset v(iref)=1.05 v(bias_tail)=1.05

* 8 GHz CML clock, 50 ohm per side, 15 ps edges, rising edges at the centres of even bits
vclock_p clock_source_p 0 pulse({vcc-0.3} {vcc} 23.75p 15p 15p {period/2-15p} {period})
vclock_n clock_source_n 0 pulse({vcc} {vcc-0.3} 23.75p 15p 15p {period/2-15p} {period})
rclock_p clock_source_p clk_p 50
rclock_n clock_source_n clk_n 50

* Data source, 50 ohm per side. Each side stacks the common mode, a PRBS7 pattern and a slow
* ramp for the threshold runs; a run sets the amplitude of the one it does not use to zero.
vcommon common 0 {vcc-0.5}
* PRBS7 from 1 ns (slicer_check.py pwl --start 1e-9 --unit 62.5e-12 --edge 15e-12)
vpattern_p pattern_p common pwl(
+ 0.00p {low} 1367.50p {low} 1382.50p {high} 1430.00p {high}
+ 1445.00p {low} 1742.50p {low} 1757.50p {high} 1867.50p {high}
+ 1882.50p {low} 2117.50p {low} 2132.50p {high} 2180.00p {high}
+ 2195.00p {low} 2242.50p {low} 2257.50p {high} 2305.00p {high}
+ 2320.00p {low} 2492.50p {low} 2507.50p {high} 2742.50p {high}
+ 2757.50p {low} 2867.50p {low} 2882.50p {high} 2930.00p {high}
+ 2945.00p {low} 3117.50p {low} 3132.50p {high} 3180.00p {high}
+ 3195.00p {low} 3242.50p {low} 3257.50p {high} 3367.50p {high}
+ 3382.50p {low} 3492.50p {low} 3507.50p {high} 3680.00p {high}
+ 3695.00p {low} 3742.50p {low} 3757.50p {high} 3805.00p {high}
+ 3820.00p {low} 3867.50p {low} 3882.50p {high} 3930.00p {high}
+ 3945.00p {low} 4055.00p {low} 4070.00p {high} 4367.50p {high}
+ 4382.50p {low} 4430.00p {low} 4445.00p {high} 4492.50p {high}
+ 4507.50p {low} 4742.50p {low} 4757.50p {high} 4930.00p {high}
+ 4945.00p {low} 5117.50p {low} 5132.50p {high} 5180.00p {high}
+ 5195.00p {low} 5305.00p {low} 5320.00p {high} 5367.50p {high}
+ 5382.50p {low} 5492.50p {low} 5507.50p {high} 5617.50p {high}
+ 5632.50p {low} 5680.00p {low} 5695.00p {high} 5805.00p {high}
+ 5820.00p {low} 5867.50p {low} 5882.50p {high} 5930.00p {high}
+ 5945.00p {low} 5992.50p {low} 6007.50p {high} 6117.50p {high}
+ 6132.50p {low} 6180.00p {low} 6195.00p {high} 6430.00p {high}
+ 6445.00p {low} 6492.50p {low} 6507.50p {high} 6617.50p {high}
+ 6632.50p {low} 6805.00p {low} 6820.00p {high} 6930.00p {high}
+ 6945.00p {low} 6992.50p {low} 7007.50p {high} 7055.00p {high}
+ 7070.00p {low} 7180.00p {low} 7195.00p {high} 7242.50p {high}
+ 7257.50p {low} 7305.00p {low} 7320.00p {high} 7492.50p {high}
+ 7507.50p {low} 7555.00p {low} 7570.00p {high} 7742.50p {high}
+ 7757.50p {low} 7867.50p {low} 7882.50p {high} 7992.50p {high}
+ 8007.50p {low} 8117.50p {low} 8132.50p {high} 8180.00p {high}
+ 8195.00p {low} 8242.50p {low} 8257.50p {high} 8305.00p {high}
+ 8320.00p {low} 8367.50p {low} 8382.50p {high} 8430.00p {high}
+ 8445.00p {low} 8492.50p {low} 8507.50p {high}
+ )
vpattern_n pattern_n common pwl(
+ 0.00p {high} 1367.50p {high} 1382.50p {low} 1430.00p {low}
+ 1445.00p {high} 1742.50p {high} 1757.50p {low} 1867.50p {low}
+ 1882.50p {high} 2117.50p {high} 2132.50p {low} 2180.00p {low}
+ 2195.00p {high} 2242.50p {high} 2257.50p {low} 2305.00p {low}
+ 2320.00p {high} 2492.50p {high} 2507.50p {low} 2742.50p {low}
+ 2757.50p {high} 2867.50p {high} 2882.50p {low} 2930.00p {low}
+ 2945.00p {high} 3117.50p {high} 3132.50p {low} 3180.00p {low}
+ 3195.00p {high} 3242.50p {high} 3257.50p {low} 3367.50p {low}
+ 3382.50p {high} 3492.50p {high} 3507.50p {low} 3680.00p {low}
+ 3695.00p {high} 3742.50p {high} 3757.50p {low} 3805.00p {low}
+ 3820.00p {high} 3867.50p {high} 3882.50p {low} 3930.00p {low}
+ 3945.00p {high} 4055.00p {high} 4070.00p {low} 4367.50p {low}
+ 4382.50p {high} 4430.00p {high} 4445.00p {low} 4492.50p {low}
+ 4507.50p {high} 4742.50p {high} 4757.50p {low} 4930.00p {low}
+ 4945.00p {high} 5117.50p {high} 5132.50p {low} 5180.00p {low}
+ 5195.00p {high} 5305.00p {high} 5320.00p {low} 5367.50p {low}
+ 5382.50p {high} 5492.50p {high} 5507.50p {low} 5617.50p {low}
+ 5632.50p {high} 5680.00p {high} 5695.00p {low} 5805.00p {low}
+ 5820.00p {high} 5867.50p {high} 5882.50p {low} 5930.00p {low}
+ 5945.00p {high} 5992.50p {high} 6007.50p {low} 6117.50p {low}
+ 6132.50p {high} 6180.00p {high} 6195.00p {low} 6430.00p {low}
+ 6445.00p {high} 6492.50p {high} 6507.50p {low} 6617.50p {low}
+ 6632.50p {high} 6805.00p {high} 6820.00p {low} 6930.00p {low}
+ 6945.00p {high} 6992.50p {high} 7007.50p {low} 7055.00p {low}
+ 7070.00p {high} 7180.00p {high} 7195.00p {low} 7242.50p {low}
+ 7257.50p {high} 7305.00p {high} 7320.00p {low} 7492.50p {low}
+ 7507.50p {high} 7555.00p {high} 7570.00p {low} 7742.50p {low}
+ 7757.50p {high} 7867.50p {high} 7882.50p {low} 7992.50p {low}
+ 8007.50p {high} 8117.50p {high} 8132.50p {low} 8180.00p {low}
+ 8195.00p {high} 8242.50p {high} 8257.50p {low} 8305.00p {low}
+ 8320.00p {high} 8367.50p {high} 8382.50p {low} 8430.00p {low}
+ 8445.00p {high} 8492.50p {high} 8507.50p {low}
+ )
vramp_p src_p pattern_p pwl(0 {(ramp_center-ramp_span)/2} 1n {(ramp_center-ramp_span)/2}
+ {1n+ramp_time} {(ramp_center+ramp_span)/2} {1n+2*ramp_time} {(ramp_center-ramp_span)/2})
vramp_n src_n pattern_n pwl(0 {-(ramp_center-ramp_span)/2} 1n {-(ramp_center-ramp_span)/2}
+ {1n+ramp_time} {-(ramp_center+ramp_span)/2} {1n+2*ramp_time} {-(ramp_center-ramp_span)/2})
rinput_p src_p in_p 50
rinput_n src_n in_n 50

* threshold code at vdd levels
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
vcode0 threshold0 0 {vdd*bit0}
vcode1 threshold1 0 {vdd*bit1}
vcode2 threshold2 0 {vdd*bit2}
vcode3 threshold3 0 {vdd*bit3}
vcode4 threshold4 0 {vdd*bit4}
vcode5 threshold5 0 {vdd*bit5}

xdut in_p in_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n threshold0 threshold1
+ threshold2 threshold3 threshold4 threshold5 vcc_block vdd_block 0 bias_tail slicer_bank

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
set wr_singlescale
set wr_vecnames
save clk_p clk_n even_p even_n odd_p odd_n error_p error_n src_p src_n xdut.a_p xdut.a_n vcc vdd
+ vsense_vcc#branch vsense_vdd#branch

* PRBS7 at 150 mV, 127 bits from 1 ns
tran 1p 9.3n
let clock = v(clk_p) - v(clk_n)
let even = v(even_p) - v(even_n)
let odd = v(odd_p) - v(odd_n)
let current_vcc = i(vsense_vcc)
let current_vdd = i(vsense_vdd)
let supply_vcc = v(vcc)
let supply_vdd = v(vdd)
wrdata prbs_150.txt clock even odd current_vcc current_vdd supply_vcc supply_vdd
shell python3 $ROOT/tools/slicer/slicer_check.py prbs prbs_150.txt --start 1e-9 --unit 62.5e-12 --bits 127 --supply current_vcc=supply_vcc --supply current_vdd=supply_vdd

* smaller amplitudes for the sensitivity
foreach amplitude 0.02 0.01 0.005 0.002
  alterparam amplitude = $amplitude
  reset
  tran 1p 9.3n
  let clock = v(clk_p) - v(clk_n)
  let even = v(even_p) - v(even_n)
  let odd = v(odd_p) - v(odd_n)
  wrdata prbs_$amplitude clock even odd
end
shell python3 $ROOT/tools/slicer/slicer_check.py sensitivity prbs_150.txt=0.15 prbs_0.02=0.02 prbs_0.01=0.01 prbs_0.005=0.005 prbs_0.002=0.002 --start 1e-9 --unit 62.5e-12 --bits 127

* error sampler threshold, 1 to 1.2 mV a clock period up and down
alterparam amplitude = 0
alterparam ramp_span = 0.05
alterparam code = 32
alterparam ramp_center = 0.2
reset
tran 1p 26n
let clock = v(clk_p) - v(clk_n)
let error = v(error_p) - v(error_n)
let input = v(src_p) - v(src_n)
wrdata threshold_32.txt clock error input
shell python3 $ROOT/tools/slicer/slicer_check.py trip threshold_32.txt --output error --after 1.1e-9 --name threshold_code32_mv

alterparam code = 63
alterparam ramp_center = 0.4
alterparam ramp_span = 0.06
reset
tran 1p 26n
let clock = v(clk_p) - v(clk_n)
let error = v(error_p) - v(error_n)
let input = v(src_p) - v(src_n)
wrdata threshold_63.txt clock error input
shell python3 $ROOT/tools/slicer/slicer_check.py trip threshold_63.txt --output error --after 1.1e-9 --name threshold_code63_mv

* DAC operating point at every code, input at zero
alterparam ramp_span = 0
alterparam ramp_center = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $code
  reset
  op
  let preamp = v(xdut.a_p) - v(xdut.a_n)
  wrdata dac_$code preamp
end
shell python3 $ROOT/tools/slicer/slicer_check.py dac --prefix dac_

* Vce of every active npn13G2 over 20 bits of PRBS7 at 150 mV
alterparam amplitude = 0.15
alterparam code = 32
reset
save all
tran 1p 2.3n 1n
write vce.raw
shell python3 $ROOT/tools/slicer/slicer_check.py vce vce.raw --netlist $ROOT/spice/slicer_bank.spice --after 1.1e-9 --nets "in_p in_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n threshold0 threshold1 threshold2 threshold3 threshold4 threshold5 vcc_block vdd_block 0 bias_tail"
.endc

.end
