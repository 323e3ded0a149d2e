slicer_bank: PRBS7 at 16 Gb/s into the lane's least eye, 50 mV by 0.3 UI
* written by tools/slicer/write_bank_bench.py

.include ../spice/slicer_bank.spice
.include ../spice/bias_generator.spice
.include ../spice/clock_buffer.spice
.include ../spice/divider_rank1.spice
.include ../spice/divider_rank2.spice
.include ../spice/divider_rank3.spice
.include ../spice/demux_rank1.spice
.include ../spice/error_decimator.spice

* supplies and reference
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator
* bias line across the slice (600 um)
cwire_bias_tail bias_tail 0 120f
.nodeset v(bias_tail)=1.1 v(iref)=1.1 v(xbias.mirror_pmos)={vcc-1.2} v(bias_cmos)=0.6

* bench clock as in the lane, 1.2 Vppd EMF at vcc - 0.5 V, 50 ohm per side, 25 ps ramps
vclk_cm clk_cm 0 {vcc-0.5}
vclk_p clk_emf_p clk_cm pulse(-0.3 0.3 13.91p 25p 25p 37.5p 125p)
vclk_n clk_emf_n clk_cm pulse(0.3 -0.3 13.91p 25p 25p 37.5p 125p)
rclk_p clk_emf_p clk8_p 50
rclk_n clk_emf_n clk8_n 50
xbuffer clk8_p clk8_n clk_p clk_n vcc 0 bias_tail clock_buffer
* buffer to the slicer bank and divider_rank1 (120 um)
cwire_clk_p clk_p 0 24f
cwire_clk_n clk_n 0 24f

* dividers as in demux_tree, reset at vdd level through 200 ohm
vreset reset_source 0 pwl(0 {vdd} 400p {vdd} 440p 0)
rreset reset_source reset 200
xdivider1 clk_p clk_n i1_p i1_n q1_p q1_n reset vcc vdd 0 bias_tail divider_rank1
xdivider2 q1_p q1_n i2_p i2_n q2_p q2_n reset vcc vdd 0 bias_tail divider_rank2
xdivider3 q2_p q2_n i3_p i3_n c1_n c1_p reset vcc vdd 0 bias_tail divider_rank3
* q1 (100 um), q2 (150 um), c1 (300 um)
cwire_q1_p q1_p 0 20f
cwire_q1_n q1_n 0 20f
cwire_q2_p q2_p 0 30f
cwire_q2_n q2_n 0 30f
cwire_c1_p c1_p 0 60f
cwire_c1_n c1_n 0 60f

* data: PRBS7 from 1 ns, +-31.52 mV differential EMF, each crossing moved by a
* fixed pattern within +-0.35 UI (bank_eye.py, seed 2718), 15 ps linear edges, 50 ohm
* per side at the ctle output's common mode
vdata_cm data_cm 0 {vcc-0.5}
vdata_p data_emf_p data_cm pwl(0.00p -0.01576 1367.50p -0.01576 1382.50p +0.01576 1430.00p
+ +0.01576 1445.00p -0.01576 1742.50p -0.01576 1757.50p +0.01576 1867.50p +0.01576 1882.50p
+ -0.01576 2099.41p -0.01576 2114.41p +0.01576 2164.35p +0.01576 2179.35p -0.01576 2220.97p
+ -0.01576 2235.97p +0.01576 2310.74p +0.01576 2325.74p -0.01576 2514.36p -0.01576 2529.36p
+ +0.01576 2720.62p +0.01576 2735.62p -0.01576 2852.24p -0.01576 2867.24p +0.01576 2918.26p
+ +0.01576 2933.26p -0.01576 3098.98p -0.01576 3113.98p +0.01576 3163.58p +0.01576 3178.58p
+ -0.01576 3262.54p -0.01576 3277.54p +0.01576 3369.52p +0.01576 3384.52p -0.01576 3477.20p
+ -0.01576 3492.20p +0.01576 3658.68p +0.01576 3673.68p -0.01576 3739.65p -0.01576 3754.65p
+ +0.01576 3783.51p +0.01576 3798.51p -0.01576 3858.93p -0.01576 3873.93p +0.01576 3910.28p
+ +0.01576 3925.28p -0.01576 4046.73p -0.01576 4061.73p +0.01576 4357.24p +0.01576 4372.24p
+ -0.01576 4438.84p -0.01576 4453.84p +0.01576 4506.87p +0.01576 4521.87p -0.01576 4763.85p
+ -0.01576 4778.85p +0.01576 4937.00p +0.01576 4952.00p -0.01576 5139.03p -0.01576 5154.03p
+ +0.01576 5178.24p +0.01576 5193.24p -0.01576 5307.43p -0.01576 5322.43p +0.01576 5350.03p
+ +0.01576 5365.03p -0.01576 5479.82p -0.01576 5494.82p +0.01576 5628.97p +0.01576 5643.97p
+ -0.01576 5693.21p -0.01576 5708.21p +0.01576 5790.12p +0.01576 5805.12p -0.01576 5863.95p
+ -0.01576 5878.95p +0.01576 5919.04p +0.01576 5934.04p -0.01576 5971.29p -0.01576 5986.29p
+ +0.01576 6138.38p +0.01576 6153.38p -0.01576 6182.95p -0.01576 6197.95p +0.01576 6421.58p
+ +0.01576 6436.58p -0.01576 6491.02p -0.01576 6506.02p +0.01576 6627.45p +0.01576 6642.45p
+ -0.01576 6810.61p -0.01576 6825.61p +0.01576 6921.24p +0.01576 6936.24p -0.01576 6979.58p
+ -0.01576 6994.58p +0.01576 7070.33p +0.01576 7085.33p -0.01576 7176.14p -0.01576 7191.14p
+ +0.01576 7258.61p +0.01576 7273.61p -0.01576 7285.06p -0.01576 7300.06p +0.01576 7504.12p
+ +0.01576 7519.12p -0.01576 7567.05p -0.01576 7582.05p +0.01576 7742.41p +0.01576 7757.41p
+ -0.01576 7845.63p -0.01576 7860.63p +0.01576 7989.31p +0.01576 8004.31p -0.01576 8107.72p
+ -0.01576 8122.72p +0.01576 8166.48p +0.01576 8181.48p -0.01576 8223.84p -0.01576 8238.84p
+ +0.01576 8303.97p +0.01576 8318.97p -0.01576 8389.38p -0.01576 8404.38p +0.01576 8424.16p
+ +0.01576 8439.16p -0.01576 8495.36p -0.01576 8510.36p +0.01576 8932.40p +0.01576 8947.40p
+ -0.01576 9290.69p -0.01576 9305.69p +0.01576 9389.38p +0.01576 9404.38p -0.01576 9672.50p
+ -0.01576 9687.50p +0.01576)
vdata_n data_emf_n data_cm pwl(0.00p +0.01576 1367.50p +0.01576 1382.50p -0.01576 1430.00p
+ -0.01576 1445.00p +0.01576 1742.50p +0.01576 1757.50p -0.01576 1867.50p -0.01576 1882.50p
+ +0.01576 2099.41p +0.01576 2114.41p -0.01576 2164.35p -0.01576 2179.35p +0.01576 2220.97p
+ +0.01576 2235.97p -0.01576 2310.74p -0.01576 2325.74p +0.01576 2514.36p +0.01576 2529.36p
+ -0.01576 2720.62p -0.01576 2735.62p +0.01576 2852.24p +0.01576 2867.24p -0.01576 2918.26p
+ -0.01576 2933.26p +0.01576 3098.98p +0.01576 3113.98p -0.01576 3163.58p -0.01576 3178.58p
+ +0.01576 3262.54p +0.01576 3277.54p -0.01576 3369.52p -0.01576 3384.52p +0.01576 3477.20p
+ +0.01576 3492.20p -0.01576 3658.68p -0.01576 3673.68p +0.01576 3739.65p +0.01576 3754.65p
+ -0.01576 3783.51p -0.01576 3798.51p +0.01576 3858.93p +0.01576 3873.93p -0.01576 3910.28p
+ -0.01576 3925.28p +0.01576 4046.73p +0.01576 4061.73p -0.01576 4357.24p -0.01576 4372.24p
+ +0.01576 4438.84p +0.01576 4453.84p -0.01576 4506.87p -0.01576 4521.87p +0.01576 4763.85p
+ +0.01576 4778.85p -0.01576 4937.00p -0.01576 4952.00p +0.01576 5139.03p +0.01576 5154.03p
+ -0.01576 5178.24p -0.01576 5193.24p +0.01576 5307.43p +0.01576 5322.43p -0.01576 5350.03p
+ -0.01576 5365.03p +0.01576 5479.82p +0.01576 5494.82p -0.01576 5628.97p -0.01576 5643.97p
+ +0.01576 5693.21p +0.01576 5708.21p -0.01576 5790.12p -0.01576 5805.12p +0.01576 5863.95p
+ +0.01576 5878.95p -0.01576 5919.04p -0.01576 5934.04p +0.01576 5971.29p +0.01576 5986.29p
+ -0.01576 6138.38p -0.01576 6153.38p +0.01576 6182.95p +0.01576 6197.95p -0.01576 6421.58p
+ -0.01576 6436.58p +0.01576 6491.02p +0.01576 6506.02p -0.01576 6627.45p -0.01576 6642.45p
+ +0.01576 6810.61p +0.01576 6825.61p -0.01576 6921.24p -0.01576 6936.24p +0.01576 6979.58p
+ +0.01576 6994.58p -0.01576 7070.33p -0.01576 7085.33p +0.01576 7176.14p +0.01576 7191.14p
+ -0.01576 7258.61p -0.01576 7273.61p +0.01576 7285.06p +0.01576 7300.06p -0.01576 7504.12p
+ -0.01576 7519.12p +0.01576 7567.05p +0.01576 7582.05p -0.01576 7742.41p -0.01576 7757.41p
+ +0.01576 7845.63p +0.01576 7860.63p -0.01576 7989.31p -0.01576 8004.31p +0.01576 8107.72p
+ +0.01576 8122.72p -0.01576 8166.48p -0.01576 8181.48p +0.01576 8223.84p +0.01576 8238.84p
+ -0.01576 8303.97p -0.01576 8318.97p +0.01576 8389.38p +0.01576 8404.38p -0.01576 8424.16p
+ -0.01576 8439.16p +0.01576 8495.36p +0.01576 8510.36p -0.01576 8932.40p -0.01576 8947.40p
+ +0.01576 9290.69p +0.01576 9305.69p -0.01576 9389.38p -0.01576 9404.38p +0.01576 9672.50p
+ +0.01576 9687.50p -0.01576)
rdata_p data_emf_p in_p 50
rdata_n data_emf_n in_n 50

* threshold code 0, at vdd levels
vthreshold0 threshold0 0 {vdd*0}
vthreshold1 threshold1 0 {vdd*0}
vthreshold2 threshold2 0 {vdd*0}
vthreshold3 threshold3 0 {vdd*0}
vthreshold4 threshold4 0 {vdd*0}
vthreshold5 threshold5 0 {vdd*0}

xdut in_p in_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n threshold0 threshold1
+ threshold2 threshold3 threshold4 threshold5 vcc vdd 0 bias_tail slicer_bank

* slicer bank to the demux tree: 40 um in rx_analog, then 30 um (even, odd) or 60 um
* (error) inside demux_tree
cwire_even_p even_p 0 14f
cwire_even_n even_n 0 14f
cwire_odd_p odd_p 0 14f
cwire_odd_n odd_n 0 14f
cwire_error_p error_p 0 20f
cwire_error_n error_n 0 20f

* next stages: rank 1 of the demux tree and the error decimator
xrank1_even even_p even_n q1_p q1_n r1_even_a_p r1_even_a_n r1_even_b_p r1_even_b_n vcc 0
+ bias_tail demux_rank1
xrank1_odd odd_p odd_n q1_p q1_n r1_odd_a_p r1_odd_a_n r1_odd_b_p r1_odd_b_n vcc 0
+ bias_tail demux_rank1
xdecimator error_p error_n q1_p q1_n q2_p q2_n c1_n c1_p e_p e_n vcc 0 bias_tail error_decimator
* their outputs carry the wire to rank 2 (50 um) or to the converter (30 um)
cwire_r1_even_a_p r1_even_a_p 0 10f
cwire_r1_even_a_n r1_even_a_n 0 10f
cwire_r1_even_b_p r1_even_b_p 0 10f
cwire_r1_even_b_n r1_even_b_n 0 10f
cwire_r1_odd_a_p r1_odd_a_p 0 10f
cwire_r1_odd_a_n r1_odd_a_n 0 10f
cwire_r1_odd_b_p r1_odd_b_p 0 10f
cwire_r1_odd_b_n r1_odd_b_n 0 10f
cwire_e_p e_p 0 6f
cwire_e_n e_n 0 6f

.control
set wr_singlescale
set wr_vecnames
* ck lines and latch tails, from the expanded netlist. ngspice warns of each model card
* over 4096 characters in the listing, and the tool reads no model card.
listing e > bank_listing.txt
shell python3 $ROOT/tools/slicer/bank_headroom.py probes bank_listing.txt --script bank_probes.txt
source bank_probes.txt
save clk_p clk_n even_p even_n odd_p odd_n error_p error_n in_p in_n $bank_probes
tran 1p 9.9500n 0 2p
let clock = v(clk_p) - v(clk_n)
let even = v(even_p) - v(even_n)
let odd = v(odd_p) - v(odd_n)
let error = v(error_p) - v(error_n)
let input = v(in_p) - v(in_n)
wrdata bank_eye.txt clock even odd error input
shell python3 $ROOT/tools/slicer/bank_eye.py check bank_eye.txt --bits 140 --start 1e-09 --skip 8
wrdata bank_headroom.txt $bank_probes
shell python3 $ROOT/tools/slicer/bank_headroom.py check bank_headroom.txt bank_listing.txt --after 1.5000e-09
.endc

.end
