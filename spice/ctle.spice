* ctle: two ctle_stage in cascade, both on the same boost code

.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 boost3 vcc vdd vss bias_tail
xstage1 in_p in_n middle_p middle_n boost0 boost1 boost2 boost3 vcc vdd vss bias_tail ctle_stage
xstage2 middle_p middle_n out_p out_n boost0 boost1 boost2 boost3 vcc vdd vss bias_tail ctle_stage

* wire loads
* stage 1 to stage 2, about 30 um
cwire_middle_p middle_p vss 6f
cwire_middle_n middle_n vss 6f
* The route on to the slicer bank is counted in slicer_bank.
.ends ctle
