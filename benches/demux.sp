demux: demux tree from bench slicer outputs and an 8 GHz bench clock
* written by tools/demux/write_bench.py

.include ../spice/demux_tree.spice

* supplies, the tree on its own pair for its power
vvcc_bench vcc 0 {vcc}
vvdd_bench vdd 0 {vdd}
vvcc_tree vcc_tree 0 {vcc}
vvdd_tree vdd_tree 0 {vdd}

* bias
iref vcc iref 100u
xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator

* bench clock, 8 GHz, 50 ohm per side, at the common mode of the buffer's termination
vclock_common clock_common 0 {vcc-0.5}
vclock_p clock_source_p clock_common pulse(-0.25 0.25 100p 15p 15p 47.5p 125p)
vclock_n clock_source_n clock_common pulse(0.25 -0.25 100p 15p 15p 47.5p 125p)
rclock_p clock_source_p in_p 50
rclock_n clock_source_n in_n 50
xbuffer in_p in_n clk_p clk_n vcc 0 bias_tail clock_buffer
* buffer to the slicer bank and divider_rank1 (60 um)
cwire_clk_p clk_p 0 12f
cwire_clk_n clk_n 0 12f

* reset, vdd level
* It crosses vdd/2 at 1.1 ns, 140 ps before a rising edge of the buffered clock, so the
* dividers let go 45 to 90 ps before that edge at every corner and rank 1 always
* starts on it.
vreset reset_source 0 pwl(0 {vdd} 1.08n {vdd} 1.12n 0)
rreset reset_source reset 200

* slicer outputs
* Each pair changes 27 ps after the bench clock's rising crossing, the buffer's delay
* plus the slicer's clock-to-output time. Interval k carries b(2k - 4) on even,
* b(2k - 5) on odd and the error sample of b(2k - 4) on error.
vcommon common 0 {vcc-0.15}
veven_p even_source_p common pwl(0.00p 0.150 377.00p 0.150 392.00p -0.150 752.00p -0.150 767.00p
+ 0.150 877.00p 0.150 892.00p -0.150 1127.00p -0.150 1142.00p 0.150 1252.00p 0.150 1267.00p -0.150
+ 1502.00p -0.150 1517.00p 0.150 1752.00p 0.150 1767.00p -0.150 1877.00p -0.150 1892.00p 0.150
+ 2127.00p 0.150 2142.00p -0.150 2252.00p -0.150 2267.00p 0.150 2377.00p 0.150 2392.00p -0.150
+ 2502.00p -0.150 2517.00p 0.150 2752.00p 0.150 2767.00p -0.150 2877.00p -0.150 2892.00p 0.150
+ 3377.00p 0.150 3392.00p -0.150 3502.00p -0.150 3517.00p 0.150 3752.00p 0.150 3767.00p -0.150
+ 4127.00p -0.150 4142.00p 0.150 4377.00p 0.150 4392.00p -0.150 4502.00p -0.150 4517.00p 0.150
+ 4627.00p 0.150 4642.00p -0.150 4877.00p -0.150 4892.00p 0.150 5002.00p 0.150 5017.00p -0.150
+ 5127.00p -0.150 5142.00p 0.150 5502.00p 0.150 5517.00p -0.150 5627.00p -0.150 5642.00p 0.150
+ 6002.00p 0.150 6017.00p -0.150 6252.00p -0.150 6267.00p 0.150 6502.00p 0.150 6517.00p -0.150
+ 6752.00p -0.150 6767.00p 0.150 6877.00p 0.150 6892.00p -0.150 7002.00p -0.150 7017.00p 0.150
+ 7127.00p 0.150 7142.00p -0.150 7252.00p -0.150 7267.00p 0.150 7377.00p 0.150 7392.00p -0.150
+ 7502.00p -0.150 7517.00p 0.150 8377.00p 0.150 8392.00p -0.150 9127.00p -0.150 9142.00p 0.150
+ 9252.00p 0.150 9267.00p -0.150 9877.00p -0.150 9892.00p 0.150 10127.00p 0.150 10142.00p -0.150
+ 10627.00p -0.150 10642.00p 0.150 10752.00p 0.150 10767.00p -0.150 10877.00p -0.150 10892.00p
+ 0.150 11002.00p 0.150 11017.00p -0.150 11377.00p -0.150 11392.00p 0.150 11877.00p 0.150
+ 11892.00p -0.150 12127.00p -0.150 12142.00p 0.150 12252.00p 0.150 12267.00p -0.150 12627.00p
+ -0.150 12642.00p 0.150 12752.00p 0.150 12767.00p -0.150 12877.00p -0.150 12892.00p 0.150
+ 13127.00p 0.150 13142.00p -0.150 13377.00p -0.150 13392.00p 0.150 13752.00p 0.150 13767.00p
+ -0.150 13877.00p -0.150 13892.00p 0.150 14002.00p 0.150 14017.00p -0.150)
veven_n even_source_n common pwl(0.00p -0.150 377.00p -0.150 392.00p 0.150 752.00p 0.150 767.00p
+ -0.150 877.00p -0.150 892.00p 0.150 1127.00p 0.150 1142.00p -0.150 1252.00p -0.150 1267.00p
+ 0.150 1502.00p 0.150 1517.00p -0.150 1752.00p -0.150 1767.00p 0.150 1877.00p 0.150 1892.00p
+ -0.150 2127.00p -0.150 2142.00p 0.150 2252.00p 0.150 2267.00p -0.150 2377.00p -0.150 2392.00p
+ 0.150 2502.00p 0.150 2517.00p -0.150 2752.00p -0.150 2767.00p 0.150 2877.00p 0.150 2892.00p
+ -0.150 3377.00p -0.150 3392.00p 0.150 3502.00p 0.150 3517.00p -0.150 3752.00p -0.150 3767.00p
+ 0.150 4127.00p 0.150 4142.00p -0.150 4377.00p -0.150 4392.00p 0.150 4502.00p 0.150 4517.00p
+ -0.150 4627.00p -0.150 4642.00p 0.150 4877.00p 0.150 4892.00p -0.150 5002.00p -0.150 5017.00p
+ 0.150 5127.00p 0.150 5142.00p -0.150 5502.00p -0.150 5517.00p 0.150 5627.00p 0.150 5642.00p
+ -0.150 6002.00p -0.150 6017.00p 0.150 6252.00p 0.150 6267.00p -0.150 6502.00p -0.150 6517.00p
+ 0.150 6752.00p 0.150 6767.00p -0.150 6877.00p -0.150 6892.00p 0.150 7002.00p 0.150 7017.00p
+ -0.150 7127.00p -0.150 7142.00p 0.150 7252.00p 0.150 7267.00p -0.150 7377.00p -0.150 7392.00p
+ 0.150 7502.00p 0.150 7517.00p -0.150 8377.00p -0.150 8392.00p 0.150 9127.00p 0.150 9142.00p
+ -0.150 9252.00p -0.150 9267.00p 0.150 9877.00p 0.150 9892.00p -0.150 10127.00p -0.150 10142.00p
+ 0.150 10627.00p 0.150 10642.00p -0.150 10752.00p -0.150 10767.00p 0.150 10877.00p 0.150
+ 10892.00p -0.150 11002.00p -0.150 11017.00p 0.150 11377.00p 0.150 11392.00p -0.150 11877.00p
+ -0.150 11892.00p 0.150 12127.00p 0.150 12142.00p -0.150 12252.00p -0.150 12267.00p 0.150
+ 12627.00p 0.150 12642.00p -0.150 12752.00p -0.150 12767.00p 0.150 12877.00p 0.150 12892.00p
+ -0.150 13127.00p -0.150 13142.00p 0.150 13377.00p 0.150 13392.00p -0.150 13752.00p -0.150
+ 13767.00p 0.150 13877.00p 0.150 13892.00p -0.150 14002.00p -0.150 14017.00p 0.150)
reven_p even_source_p even_p 50
reven_n even_source_n even_n 50
vodd_p odd_source_p common pwl(0.00p 0.150 502.00p 0.150 517.00p -0.150 1252.00p -0.150 1267.00p
+ 0.150 1377.00p 0.150 1392.00p -0.150 2002.00p -0.150 2017.00p 0.150 2252.00p 0.150 2267.00p
+ -0.150 2752.00p -0.150 2767.00p 0.150 2877.00p 0.150 2892.00p -0.150 3002.00p -0.150 3017.00p
+ 0.150 3127.00p 0.150 3142.00p -0.150 3502.00p -0.150 3517.00p 0.150 4002.00p 0.150 4017.00p
+ -0.150 4252.00p -0.150 4267.00p 0.150 4377.00p 0.150 4392.00p -0.150 4752.00p -0.150 4767.00p
+ 0.150 4877.00p 0.150 4892.00p -0.150 5002.00p -0.150 5017.00p 0.150 5252.00p 0.150 5267.00p
+ -0.150 5502.00p -0.150 5517.00p 0.150 5877.00p 0.150 5892.00p -0.150 6002.00p -0.150 6017.00p
+ 0.150 6127.00p 0.150 6142.00p -0.150 6252.00p -0.150 6267.00p 0.150 6377.00p 0.150 6392.00p
+ -0.150 6627.00p -0.150 6642.00p 0.150 7252.00p 0.150 7267.00p -0.150 7377.00p -0.150 7392.00p
+ 0.150 7502.00p 0.150 7517.00p -0.150 8002.00p -0.150 8017.00p 0.150 8377.00p 0.150 8392.00p
+ -0.150 8752.00p -0.150 8767.00p 0.150 8877.00p 0.150 8892.00p -0.150 9127.00p -0.150 9142.00p
+ 0.150 9252.00p 0.150 9267.00p -0.150 9502.00p -0.150 9517.00p 0.150 9752.00p 0.150 9767.00p
+ -0.150 9877.00p -0.150 9892.00p 0.150 10127.00p 0.150 10142.00p -0.150 10252.00p -0.150
+ 10267.00p 0.150 10377.00p 0.150 10392.00p -0.150 10502.00p -0.150 10517.00p 0.150 10752.00p
+ 0.150 10767.00p -0.150 10877.00p -0.150 10892.00p 0.150 11377.00p 0.150 11392.00p -0.150
+ 11502.00p -0.150 11517.00p 0.150 11752.00p 0.150 11767.00p -0.150 12127.00p -0.150 12142.00p
+ 0.150 12377.00p 0.150 12392.00p -0.150 12502.00p -0.150 12517.00p 0.150 12627.00p 0.150
+ 12642.00p -0.150 12877.00p -0.150 12892.00p 0.150 13002.00p 0.150 13017.00p -0.150 13127.00p
+ -0.150 13142.00p 0.150 13502.00p 0.150 13517.00p -0.150 13627.00p -0.150 13642.00p 0.150
+ 14002.00p 0.150 14017.00p -0.150)
vodd_n odd_source_n common pwl(0.00p -0.150 502.00p -0.150 517.00p 0.150 1252.00p 0.150 1267.00p
+ -0.150 1377.00p -0.150 1392.00p 0.150 2002.00p 0.150 2017.00p -0.150 2252.00p -0.150 2267.00p
+ 0.150 2752.00p 0.150 2767.00p -0.150 2877.00p -0.150 2892.00p 0.150 3002.00p 0.150 3017.00p
+ -0.150 3127.00p -0.150 3142.00p 0.150 3502.00p 0.150 3517.00p -0.150 4002.00p -0.150 4017.00p
+ 0.150 4252.00p 0.150 4267.00p -0.150 4377.00p -0.150 4392.00p 0.150 4752.00p 0.150 4767.00p
+ -0.150 4877.00p -0.150 4892.00p 0.150 5002.00p 0.150 5017.00p -0.150 5252.00p -0.150 5267.00p
+ 0.150 5502.00p 0.150 5517.00p -0.150 5877.00p -0.150 5892.00p 0.150 6002.00p 0.150 6017.00p
+ -0.150 6127.00p -0.150 6142.00p 0.150 6252.00p 0.150 6267.00p -0.150 6377.00p -0.150 6392.00p
+ 0.150 6627.00p 0.150 6642.00p -0.150 7252.00p -0.150 7267.00p 0.150 7377.00p 0.150 7392.00p
+ -0.150 7502.00p -0.150 7517.00p 0.150 8002.00p 0.150 8017.00p -0.150 8377.00p -0.150 8392.00p
+ 0.150 8752.00p 0.150 8767.00p -0.150 8877.00p -0.150 8892.00p 0.150 9127.00p 0.150 9142.00p
+ -0.150 9252.00p -0.150 9267.00p 0.150 9502.00p 0.150 9517.00p -0.150 9752.00p -0.150 9767.00p
+ 0.150 9877.00p 0.150 9892.00p -0.150 10127.00p -0.150 10142.00p 0.150 10252.00p 0.150 10267.00p
+ -0.150 10377.00p -0.150 10392.00p 0.150 10502.00p 0.150 10517.00p -0.150 10752.00p -0.150
+ 10767.00p 0.150 10877.00p 0.150 10892.00p -0.150 11377.00p -0.150 11392.00p 0.150 11502.00p
+ 0.150 11517.00p -0.150 11752.00p -0.150 11767.00p 0.150 12127.00p 0.150 12142.00p -0.150
+ 12377.00p -0.150 12392.00p 0.150 12502.00p 0.150 12517.00p -0.150 12627.00p -0.150 12642.00p
+ 0.150 12877.00p 0.150 12892.00p -0.150 13002.00p -0.150 13017.00p 0.150 13127.00p 0.150
+ 13142.00p -0.150 13502.00p -0.150 13517.00p 0.150 13627.00p 0.150 13642.00p -0.150 14002.00p
+ -0.150 14017.00p 0.150)
rodd_p odd_source_p odd_p 50
rodd_n odd_source_n odd_n 50
verror_p error_source_p common pwl(0.00p -0.150 752.00p -0.150 767.00p 0.150 1252.00p 0.150
+ 1267.00p -0.150 1377.00p -0.150 1392.00p 0.150 2002.00p 0.150 2017.00p -0.150 2377.00p -0.150
+ 2392.00p 0.150 2502.00p 0.150 2517.00p -0.150 2627.00p -0.150 2642.00p 0.150 3002.00p 0.150
+ 3017.00p -0.150 3252.00p -0.150 3267.00p 0.150 3502.00p 0.150 3517.00p -0.150 3752.00p -0.150
+ 3767.00p 0.150 3877.00p 0.150 3892.00p -0.150 4502.00p -0.150 4517.00p 0.150 4627.00p 0.150
+ 4642.00p -0.150 4877.00p -0.150 4892.00p 0.150 5002.00p 0.150 5017.00p -0.150 5127.00p -0.150
+ 5142.00p 0.150 5252.00p 0.150 5267.00p -0.150 5502.00p -0.150 5517.00p 0.150 5877.00p 0.150
+ 5892.00p -0.150 6002.00p -0.150 6017.00p 0.150 6252.00p 0.150 6267.00p -0.150 6377.00p -0.150
+ 6392.00p 0.150 6502.00p 0.150 6517.00p -0.150 6877.00p -0.150 6892.00p 0.150 7377.00p 0.150
+ 7392.00p -0.150 7627.00p -0.150 7642.00p 0.150 8252.00p 0.150 8267.00p -0.150 8502.00p -0.150
+ 8517.00p 0.150 8752.00p 0.150 8767.00p -0.150 8877.00p -0.150 8892.00p 0.150 9127.00p 0.150
+ 9142.00p -0.150 9502.00p -0.150 9517.00p 0.150 9627.00p 0.150 9642.00p -0.150 9752.00p -0.150
+ 9767.00p 0.150 9877.00p 0.150 9892.00p -0.150 10002.00p -0.150 10017.00p 0.150 10127.00p 0.150
+ 10142.00p -0.150 10377.00p -0.150 10392.00p 0.150 10502.00p 0.150 10517.00p -0.150 10877.00p
+ -0.150 10892.00p 0.150 11252.00p 0.150 11267.00p -0.150 11627.00p -0.150 11642.00p 0.150
+ 11877.00p 0.150 11892.00p -0.150 12002.00p -0.150 12017.00p 0.150 12252.00p 0.150 12267.00p
+ -0.150 12377.00p -0.150 12392.00p 0.150 12502.00p 0.150 12517.00p -0.150 12627.00p -0.150
+ 12642.00p 0.150 12752.00p 0.150 12767.00p -0.150 12877.00p -0.150 12892.00p 0.150 13252.00p
+ 0.150 13267.00p -0.150 13627.00p -0.150 13642.00p 0.150 13752.00p 0.150 13767.00p -0.150
+ 14002.00p -0.150 14017.00p 0.150)
verror_n error_source_n common pwl(0.00p 0.150 752.00p 0.150 767.00p -0.150 1252.00p -0.150
+ 1267.00p 0.150 1377.00p 0.150 1392.00p -0.150 2002.00p -0.150 2017.00p 0.150 2377.00p 0.150
+ 2392.00p -0.150 2502.00p -0.150 2517.00p 0.150 2627.00p 0.150 2642.00p -0.150 3002.00p -0.150
+ 3017.00p 0.150 3252.00p 0.150 3267.00p -0.150 3502.00p -0.150 3517.00p 0.150 3752.00p 0.150
+ 3767.00p -0.150 3877.00p -0.150 3892.00p 0.150 4502.00p 0.150 4517.00p -0.150 4627.00p -0.150
+ 4642.00p 0.150 4877.00p 0.150 4892.00p -0.150 5002.00p -0.150 5017.00p 0.150 5127.00p 0.150
+ 5142.00p -0.150 5252.00p -0.150 5267.00p 0.150 5502.00p 0.150 5517.00p -0.150 5877.00p -0.150
+ 5892.00p 0.150 6002.00p 0.150 6017.00p -0.150 6252.00p -0.150 6267.00p 0.150 6377.00p 0.150
+ 6392.00p -0.150 6502.00p -0.150 6517.00p 0.150 6877.00p 0.150 6892.00p -0.150 7377.00p -0.150
+ 7392.00p 0.150 7627.00p 0.150 7642.00p -0.150 8252.00p -0.150 8267.00p 0.150 8502.00p 0.150
+ 8517.00p -0.150 8752.00p -0.150 8767.00p 0.150 8877.00p 0.150 8892.00p -0.150 9127.00p -0.150
+ 9142.00p 0.150 9502.00p 0.150 9517.00p -0.150 9627.00p -0.150 9642.00p 0.150 9752.00p 0.150
+ 9767.00p -0.150 9877.00p -0.150 9892.00p 0.150 10002.00p 0.150 10017.00p -0.150 10127.00p -0.150
+ 10142.00p 0.150 10377.00p 0.150 10392.00p -0.150 10502.00p -0.150 10517.00p 0.150 10877.00p
+ 0.150 10892.00p -0.150 11252.00p -0.150 11267.00p 0.150 11627.00p 0.150 11642.00p -0.150
+ 11877.00p -0.150 11892.00p 0.150 12002.00p 0.150 12017.00p -0.150 12252.00p -0.150 12267.00p
+ 0.150 12377.00p 0.150 12392.00p -0.150 12502.00p -0.150 12517.00p 0.150 12627.00p 0.150
+ 12642.00p -0.150 12752.00p -0.150 12767.00p 0.150 12877.00p 0.150 12892.00p -0.150 13252.00p
+ -0.150 13267.00p 0.150 13627.00p 0.150 13642.00p -0.150 13752.00p -0.150 13767.00p 0.150
+ 14002.00p 0.150 14017.00p -0.150)
rerror_p error_source_p error_p 50
rerror_n error_source_n error_n 50

* tree
xtree even_p even_n odd_p odd_n error_p error_n clk_p clk_n reset s0_p s0_n s1_p s1_n s2_p s2_n
+ s3_p s3_n s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n s8_p s8_n s9_p s9_n s10_p s10_n s11_p s11_n
+ s12_p s12_n s13_p s13_n s14_p s14_n s15_p s15_n e_p e_n c1_p c1_n vcc_tree vdd_tree 0 bias_tail
+ demux_tree

* stream loads
* Each side carries 100 um of wire and 19 fF for the converter's input divider, two
* cap_cmim in series. The converters themselves stay out because with them the operating
* point fails.
cload_s0_p s0_p 0 39f
cload_s0_n s0_n 0 39f
cload_s1_p s1_p 0 39f
cload_s1_n s1_n 0 39f
cload_s2_p s2_p 0 39f
cload_s2_n s2_n 0 39f
cload_s3_p s3_p 0 39f
cload_s3_n s3_n 0 39f
cload_s4_p s4_p 0 39f
cload_s4_n s4_n 0 39f
cload_s5_p s5_p 0 39f
cload_s5_n s5_n 0 39f
cload_s6_p s6_p 0 39f
cload_s6_n s6_n 0 39f
cload_s7_p s7_p 0 39f
cload_s7_n s7_n 0 39f
cload_s8_p s8_p 0 39f
cload_s8_n s8_n 0 39f
cload_s9_p s9_p 0 39f
cload_s9_n s9_n 0 39f
cload_s10_p s10_p 0 39f
cload_s10_n s10_n 0 39f
cload_s11_p s11_p 0 39f
cload_s11_n s11_n 0 39f
cload_s12_p s12_p 0 39f
cload_s12_n s12_n 0 39f
cload_s13_p s13_p 0 39f
cload_s13_n s13_n 0 39f
cload_s14_p s14_p 0 39f
cload_s14_n s14_n 0 39f
cload_s15_p s15_p 0 39f
cload_s15_n s15_n 0 39f
cload_e_p e_p 0 39f
cload_e_n e_n 0 39f
cload_c1_p c1_p 0 39f
cload_c1_n c1_n 0 39f

* operating point
* Gmin and source stepping both fail on the fourteen balanced latch chains. A 1 Gohm leak
* on every node (2.5 nA at most) and a start for the bias line let the first Newton
* solve converge.
.option rshunt=1e9
.nodeset v(bias_tail)=1.05 v(iref)=1.05

.control
set wr_vecnames
set wr_singlescale
option numdgt=6
tran 1p 14n 0 2p

* tree power over the compared part
meas tran vcc_current avg i(vvcc_tree) from=4.5n to=14n
meas tran vdd_current avg i(vvdd_tree) from=4.5n to=14n
let power_mw = -1000 * (vcc_current * v(vcc)[0] + vdd_current * v(vdd)[0])
echo "power_mw = $&power_mw"

* waveforms for the checker
let clock8 = v(clk_p) - v(clk_n)
let clock4 = v(xtree.q1_p) - v(xtree.q1_n)
let clock2 = v(xtree.q2_p) - v(xtree.q2_n)
let clock1 = v(c1_n) - v(c1_p)
let in1_even = v(even_p) - v(even_n)
let in1_odd = v(odd_p) - v(odd_n)
let in2_even_a = v(xtree.r1_even_a_p) - v(xtree.r1_even_a_n)
let in2_even_b = v(xtree.r1_even_b_p) - v(xtree.r1_even_b_n)
let in2_odd_a = v(xtree.r1_odd_a_p) - v(xtree.r1_odd_a_n)
let in2_odd_b = v(xtree.r1_odd_b_p) - v(xtree.r1_odd_b_n)
let in3_even_aa = v(xtree.r2_even_aa_p) - v(xtree.r2_even_aa_n)
let in3_even_ab = v(xtree.r2_even_ab_p) - v(xtree.r2_even_ab_n)
let in3_even_ba = v(xtree.r2_even_ba_p) - v(xtree.r2_even_ba_n)
let in3_even_bb = v(xtree.r2_even_bb_p) - v(xtree.r2_even_bb_n)
let in3_odd_aa = v(xtree.r2_odd_aa_p) - v(xtree.r2_odd_aa_n)
let in3_odd_ab = v(xtree.r2_odd_ab_p) - v(xtree.r2_odd_ab_n)
let in3_odd_ba = v(xtree.r2_odd_ba_p) - v(xtree.r2_odd_ba_n)
let in3_odd_bb = v(xtree.r2_odd_bb_p) - v(xtree.r2_odd_bb_n)
let s0 = v(s0_p) - v(s0_n)
let s1 = v(s1_p) - v(s1_n)
let s2 = v(s2_p) - v(s2_n)
let s3 = v(s3_p) - v(s3_n)
let s4 = v(s4_p) - v(s4_n)
let s5 = v(s5_p) - v(s5_n)
let s6 = v(s6_p) - v(s6_n)
let s7 = v(s7_p) - v(s7_n)
let s8 = v(s8_p) - v(s8_n)
let s9 = v(s9_p) - v(s9_n)
let s10 = v(s10_p) - v(s10_n)
let s11 = v(s11_p) - v(s11_n)
let s12 = v(s12_p) - v(s12_n)
let s13 = v(s13_p) - v(s13_n)
let s14 = v(s14_p) - v(s14_n)
let s15 = v(s15_p) - v(s15_n)
let e_stream = v(e_p) - v(e_n)
let c1 = v(c1_p) - v(c1_n)
linearize clock8 clock4 clock2 clock1 in1_even in1_odd in2_even_a in2_even_b in2_odd_a in2_odd_b in3_even_aa in3_even_ab in3_even_ba in3_even_bb in3_odd_aa in3_odd_ab in3_odd_ba in3_odd_bb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 e_stream c1
wrdata demux_waves.txt clock8 clock4 clock2 clock1 in1_even in1_odd in2_even_a in2_even_b
+ in2_odd_a in2_odd_b in3_even_aa in3_even_ab in3_even_ba in3_even_bb in3_odd_aa in3_odd_ab
+ in3_odd_ba in3_odd_bb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 e_stream c1

* stream bits, error stream and timing margins
shell python3 $ROOT/tools/demux/demux_check.py demux_waves.txt --data-start 1.3450e-10 --slicer-delay 2.0000e-11 --compare-from 4.5000e-09
.endc

.end
