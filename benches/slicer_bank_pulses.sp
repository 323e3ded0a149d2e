slicer_bank: PRBS7 at 16 Gb/s into the lane's least eye, 50 mV by 0.3 UI, with a 0.3 UI bit of each sign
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

* data: PRBS7 from 1 ns, +-35.06 mV differential EMF, each crossing moved by a
* fixed pattern within +-0.3435 UI (bank_eye.py, seed 2718), 15 ps linear edges, 50 ohm
* per side at the ctle output's common mode
vdata_cm data_cm 0 {vcc-0.5}
vdata_p data_emf_p data_cm pwl(0.00p -0.01753 1367.50p -0.01753 1382.50p +0.01753 1430.00p
+ +0.01753 1445.00p -0.01753 1742.50p -0.01753 1757.50p +0.01753 1867.50p +0.01753 1882.50p
+ -0.01753 2138.97p -0.01753 2153.97p +0.01753 2158.53p +0.01753 2173.53p -0.01753 2221.37p
+ -0.01753 2236.37p +0.01753 2310.63p +0.01753 2325.63p -0.01753 2513.96p -0.01753 2528.96p
+ +0.01753 2721.03p +0.01753 2736.03p -0.01753 2852.52p -0.01753 2867.52p +0.01753 2918.48p
+ +0.01753 2933.48p -0.01753 3099.33p -0.01753 3114.33p +0.01753 3201.47p +0.01753 3216.47p
+ -0.01753 3221.03p -0.01753 3236.03p +0.01753 3369.48p +0.01753 3384.48p -0.01753 3477.49p
+ -0.01753 3492.49p +0.01753 3659.08p +0.01753 3674.08p -0.01753 3739.70p -0.01753 3754.70p
+ +0.01753 3783.91p +0.01753 3798.91p -0.01753 3859.09p -0.01753 3874.09p +0.01753 3910.65p
+ +0.01753 3925.65p -0.01753 4046.88p -0.01753 4061.88p +0.01753 4357.43p +0.01753 4372.43p
+ -0.01753 4438.68p -0.01753 4453.68p +0.01753 4506.61p +0.01753 4521.61p -0.01753 4763.45p
+ -0.01753 4778.45p +0.01753 4936.87p +0.01753 4951.87p -0.01753 5138.63p -0.01753 5153.63p
+ +0.01753 5178.27p +0.01753 5193.27p -0.01753 5307.38p -0.01753 5322.38p +0.01753 5350.36p
+ +0.01753 5365.36p -0.01753 5480.05p -0.01753 5495.05p +0.01753 5628.76p +0.01753 5643.76p
+ -0.01753 5692.97p -0.01753 5707.97p +0.01753 5790.40p +0.01753 5805.40p -0.01753 5864.02p
+ -0.01753 5879.02p +0.01753 5919.24p +0.01753 5934.24p -0.01753 5971.69p -0.01753 5986.69p
+ +0.01753 6137.99p +0.01753 6152.99p -0.01753 6182.90p -0.01753 6197.90p +0.01753 6421.74p
+ +0.01753 6436.74p -0.01753 6491.05p -0.01753 6506.05p +0.01753 6627.27p +0.01753 6642.27p
+ -0.01753 6810.51p -0.01753 6825.51p +0.01753 6921.40p +0.01753 6936.40p -0.01753 6979.82p
+ -0.01753 6994.82p +0.01753 7070.04p +0.01753 7085.04p -0.01753 7176.22p -0.01753 7191.22p
+ +0.01753 7258.31p +0.01753 7273.31p -0.01753 7285.43p -0.01753 7300.43p +0.01753 7503.90p
+ +0.01753 7518.90p -0.01753 7566.82p -0.01753 7581.82p +0.01753 7742.41p +0.01753 7757.41p
+ -0.01753 7846.03p -0.01753 7861.03p +0.01753 7989.37p +0.01753 8004.37p -0.01753 8107.91p
+ -0.01753 8122.91p +0.01753 8166.73p +0.01753 8181.73p -0.01753 8224.18p -0.01753 8239.18p
+ +0.01753 8303.99p +0.01753 8318.99p -0.01753 8388.97p -0.01753 8403.97p +0.01753 8424.26p
+ +0.01753 8439.26p -0.01753 8495.30p -0.01753 8510.30p +0.01753 8932.36p +0.01753 8947.36p
+ -0.01753 9290.96p -0.01753 9305.96p +0.01753 9388.97p +0.01753 9403.97p -0.01753 9672.64p
+ -0.01753 9687.64p +0.01753)
vdata_n data_emf_n data_cm pwl(0.00p +0.01753 1367.50p +0.01753 1382.50p -0.01753 1430.00p
+ -0.01753 1445.00p +0.01753 1742.50p +0.01753 1757.50p -0.01753 1867.50p -0.01753 1882.50p
+ +0.01753 2138.97p +0.01753 2153.97p -0.01753 2158.53p -0.01753 2173.53p +0.01753 2221.37p
+ +0.01753 2236.37p -0.01753 2310.63p -0.01753 2325.63p +0.01753 2513.96p +0.01753 2528.96p
+ -0.01753 2721.03p -0.01753 2736.03p +0.01753 2852.52p +0.01753 2867.52p -0.01753 2918.48p
+ -0.01753 2933.48p +0.01753 3099.33p +0.01753 3114.33p -0.01753 3201.47p -0.01753 3216.47p
+ +0.01753 3221.03p +0.01753 3236.03p -0.01753 3369.48p -0.01753 3384.48p +0.01753 3477.49p
+ +0.01753 3492.49p -0.01753 3659.08p -0.01753 3674.08p +0.01753 3739.70p +0.01753 3754.70p
+ -0.01753 3783.91p -0.01753 3798.91p +0.01753 3859.09p +0.01753 3874.09p -0.01753 3910.65p
+ -0.01753 3925.65p +0.01753 4046.88p +0.01753 4061.88p -0.01753 4357.43p -0.01753 4372.43p
+ +0.01753 4438.68p +0.01753 4453.68p -0.01753 4506.61p -0.01753 4521.61p +0.01753 4763.45p
+ +0.01753 4778.45p -0.01753 4936.87p -0.01753 4951.87p +0.01753 5138.63p +0.01753 5153.63p
+ -0.01753 5178.27p -0.01753 5193.27p +0.01753 5307.38p +0.01753 5322.38p -0.01753 5350.36p
+ -0.01753 5365.36p +0.01753 5480.05p +0.01753 5495.05p -0.01753 5628.76p -0.01753 5643.76p
+ +0.01753 5692.97p +0.01753 5707.97p -0.01753 5790.40p -0.01753 5805.40p +0.01753 5864.02p
+ +0.01753 5879.02p -0.01753 5919.24p -0.01753 5934.24p +0.01753 5971.69p +0.01753 5986.69p
+ -0.01753 6137.99p -0.01753 6152.99p +0.01753 6182.90p +0.01753 6197.90p -0.01753 6421.74p
+ -0.01753 6436.74p +0.01753 6491.05p +0.01753 6506.05p -0.01753 6627.27p -0.01753 6642.27p
+ +0.01753 6810.51p +0.01753 6825.51p -0.01753 6921.40p -0.01753 6936.40p +0.01753 6979.82p
+ +0.01753 6994.82p -0.01753 7070.04p -0.01753 7085.04p +0.01753 7176.22p +0.01753 7191.22p
+ -0.01753 7258.31p -0.01753 7273.31p +0.01753 7285.43p +0.01753 7300.43p -0.01753 7503.90p
+ -0.01753 7518.90p +0.01753 7566.82p +0.01753 7581.82p -0.01753 7742.41p -0.01753 7757.41p
+ +0.01753 7846.03p +0.01753 7861.03p -0.01753 7989.37p -0.01753 8004.37p +0.01753 8107.91p
+ +0.01753 8122.91p -0.01753 8166.73p -0.01753 8181.73p +0.01753 8224.18p +0.01753 8239.18p
+ -0.01753 8303.99p -0.01753 8318.99p +0.01753 8388.97p +0.01753 8403.97p -0.01753 8424.26p
+ -0.01753 8439.26p +0.01753 8495.30p +0.01753 8510.30p -0.01753 8932.36p -0.01753 8947.36p
+ +0.01753 9290.96p +0.01753 9305.96p -0.01753 9388.97p -0.01753 9403.97p +0.01753 9672.64p
+ +0.01753 9687.64p -0.01753)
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
save clk_p clk_n even_p even_n odd_p odd_n error_p error_n in_p in_n
tran 1p 9.9500n 0 2p
let clock = v(clk_p) - v(clk_n)
let even = v(even_p) - v(even_n)
let odd = v(odd_p) - v(odd_n)
let error = v(error_p) - v(error_n)
let input = v(in_p) - v(in_n)
wrdata bank_eye.txt clock even odd error input
shell python3 $ROOT/tools/slicer/bank_eye.py check bank_eye.txt --bits 140 --start 1e-09 --skip 8 --pulses --bound 0.3435
.endc

.end
