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
vclk_p clk_emf_p clk_cm pulse(-0.3 0.3 15.71p 25p 25p 37.5p 125p)
vclk_n clk_emf_n clk_cm pulse(0.3 -0.3 15.71p 25p 25p 37.5p 125p)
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

* data: PRBS7 from 1 ns, +-30.00 mV differential EMF, each crossing moved by a
* fixed pattern within +-0.345 UI (bank_eye.py, seed 2718), 15 ps linear edges, 50 ohm
* per side at the ctle output's common mode
vdata_cm data_cm 0 {vcc-0.5}
vdata_p data_emf_p data_cm pwl(0.00p -0.01500 1367.50p -0.01500 1382.50p +0.01500 1430.00p
+ +0.01500 1445.00p -0.01500 1742.50p -0.01500 1757.50p +0.01500 1867.50p +0.01500 1882.50p
+ -0.01500 2139.06p -0.01500 2154.06p +0.01500 2158.44p +0.01500 2173.44p -0.01500 2221.28p
+ -0.01500 2236.28p +0.01500 2310.66p +0.01500 2325.66p -0.01500 2514.05p -0.01500 2529.05p
+ +0.01500 2720.94p +0.01500 2735.94p -0.01500 2852.46p -0.01500 2867.46p +0.01500 2918.43p
+ +0.01500 2933.43p -0.01500 3099.25p -0.01500 3114.25p +0.01500 3201.56p +0.01500 3216.56p
+ -0.01500 3220.94p -0.01500 3235.94p +0.01500 3369.49p +0.01500 3384.49p -0.01500 3477.42p
+ -0.01500 3492.42p +0.01500 3658.99p +0.01500 3673.99p -0.01500 3739.69p -0.01500 3754.69p
+ +0.01500 3783.82p +0.01500 3798.82p -0.01500 3859.05p -0.01500 3874.05p +0.01500 3910.56p
+ +0.01500 3925.56p -0.01500 4046.85p -0.01500 4061.85p +0.01500 4357.39p +0.01500 4372.39p
+ -0.01500 4438.71p -0.01500 4453.71p +0.01500 4506.67p +0.01500 4521.67p -0.01500 4763.54p
+ -0.01500 4778.54p +0.01500 4936.90p +0.01500 4951.90p -0.01500 5138.73p -0.01500 5153.73p
+ +0.01500 5178.26p +0.01500 5193.26p -0.01500 5307.39p -0.01500 5322.39p +0.01500 5350.28p
+ +0.01500 5365.28p -0.01500 5480.00p -0.01500 5495.00p +0.01500 5628.81p +0.01500 5643.81p
+ -0.01500 5693.02p -0.01500 5708.02p +0.01500 5790.33p +0.01500 5805.33p -0.01500 5864.00p
+ -0.01500 5879.00p +0.01500 5919.20p +0.01500 5934.20p -0.01500 5971.60p -0.01500 5986.60p
+ +0.01500 6138.08p +0.01500 6153.08p -0.01500 6182.91p -0.01500 6197.91p +0.01500 6421.70p
+ +0.01500 6436.70p -0.01500 6491.04p -0.01500 6506.04p +0.01500 6627.31p +0.01500 6642.31p
+ -0.01500 6810.53p -0.01500 6825.53p +0.01500 6921.37p +0.01500 6936.37p -0.01500 6979.76p
+ -0.01500 6994.76p +0.01500 7070.11p +0.01500 7085.11p -0.01500 7176.20p -0.01500 7191.20p
+ +0.01500 7258.38p +0.01500 7273.38p -0.01500 7285.34p -0.01500 7300.34p +0.01500 7503.95p
+ +0.01500 7518.95p -0.01500 7566.87p -0.01500 7581.87p +0.01500 7742.41p +0.01500 7757.41p
+ -0.01500 7845.94p -0.01500 7860.94p +0.01500 7989.36p +0.01500 8004.36p -0.01500 8107.86p
+ -0.01500 8122.86p +0.01500 8166.67p +0.01500 8181.67p -0.01500 8224.10p -0.01500 8239.10p
+ +0.01500 8303.99p +0.01500 8318.99p -0.01500 8389.06p -0.01500 8404.06p +0.01500 8424.24p
+ +0.01500 8439.24p -0.01500 8495.32p -0.01500 8510.32p +0.01500 8932.37p +0.01500 8947.37p
+ -0.01500 9290.89p -0.01500 9305.89p +0.01500 9389.06p +0.01500 9404.06p -0.01500 9672.61p
+ -0.01500 9687.61p +0.01500)
vdata_n data_emf_n data_cm pwl(0.00p +0.01500 1367.50p +0.01500 1382.50p -0.01500 1430.00p
+ -0.01500 1445.00p +0.01500 1742.50p +0.01500 1757.50p -0.01500 1867.50p -0.01500 1882.50p
+ +0.01500 2139.06p +0.01500 2154.06p -0.01500 2158.44p -0.01500 2173.44p +0.01500 2221.28p
+ +0.01500 2236.28p -0.01500 2310.66p -0.01500 2325.66p +0.01500 2514.05p +0.01500 2529.05p
+ -0.01500 2720.94p -0.01500 2735.94p +0.01500 2852.46p +0.01500 2867.46p -0.01500 2918.43p
+ -0.01500 2933.43p +0.01500 3099.25p +0.01500 3114.25p -0.01500 3201.56p -0.01500 3216.56p
+ +0.01500 3220.94p +0.01500 3235.94p -0.01500 3369.49p -0.01500 3384.49p +0.01500 3477.42p
+ +0.01500 3492.42p -0.01500 3658.99p -0.01500 3673.99p +0.01500 3739.69p +0.01500 3754.69p
+ -0.01500 3783.82p -0.01500 3798.82p +0.01500 3859.05p +0.01500 3874.05p -0.01500 3910.56p
+ -0.01500 3925.56p +0.01500 4046.85p +0.01500 4061.85p -0.01500 4357.39p -0.01500 4372.39p
+ +0.01500 4438.71p +0.01500 4453.71p -0.01500 4506.67p -0.01500 4521.67p +0.01500 4763.54p
+ +0.01500 4778.54p -0.01500 4936.90p -0.01500 4951.90p +0.01500 5138.73p +0.01500 5153.73p
+ -0.01500 5178.26p -0.01500 5193.26p +0.01500 5307.39p +0.01500 5322.39p -0.01500 5350.28p
+ -0.01500 5365.28p +0.01500 5480.00p +0.01500 5495.00p -0.01500 5628.81p -0.01500 5643.81p
+ +0.01500 5693.02p +0.01500 5708.02p -0.01500 5790.33p -0.01500 5805.33p +0.01500 5864.00p
+ +0.01500 5879.00p -0.01500 5919.20p -0.01500 5934.20p +0.01500 5971.60p +0.01500 5986.60p
+ -0.01500 6138.08p -0.01500 6153.08p +0.01500 6182.91p +0.01500 6197.91p -0.01500 6421.70p
+ -0.01500 6436.70p +0.01500 6491.04p +0.01500 6506.04p -0.01500 6627.31p -0.01500 6642.31p
+ +0.01500 6810.53p +0.01500 6825.53p -0.01500 6921.37p -0.01500 6936.37p +0.01500 6979.76p
+ +0.01500 6994.76p -0.01500 7070.11p -0.01500 7085.11p +0.01500 7176.20p +0.01500 7191.20p
+ -0.01500 7258.38p -0.01500 7273.38p +0.01500 7285.34p +0.01500 7300.34p -0.01500 7503.95p
+ -0.01500 7518.95p +0.01500 7566.87p +0.01500 7581.87p -0.01500 7742.41p -0.01500 7757.41p
+ +0.01500 7845.94p +0.01500 7860.94p -0.01500 7989.36p -0.01500 8004.36p +0.01500 8107.86p
+ +0.01500 8122.86p -0.01500 8166.67p -0.01500 8181.67p +0.01500 8224.10p +0.01500 8239.10p
+ -0.01500 8303.99p -0.01500 8318.99p +0.01500 8389.06p +0.01500 8404.06p -0.01500 8424.24p
+ -0.01500 8439.24p +0.01500 8495.32p +0.01500 8510.32p -0.01500 8932.37p -0.01500 8947.37p
+ +0.01500 9290.89p +0.01500 9305.89p -0.01500 9389.06p -0.01500 9404.06p +0.01500 9672.61p
+ +0.01500 9687.61p -0.01500)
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
shell python3 $ROOT/tools/slicer/bank_eye.py check bank_eye.txt --bits 140 --start 1e-09 --skip 8 --pulses --bound 0.345
.endc

.end
