* ctle_stage stand-in: linear peaking stage with a code-set zero, limiting output

.subckt ctle_stage in_p in_n out_p out_n boost0 boost1 boost2 boost3 vcc vdd vss bias_tail
cin_p in_p vss 15f
cin_n in_n vss 15f

* code 0 to 15 sets the high-frequency boost, from 0 to 3 times the low-frequency gain
bcode code vss v={(u(v(boost0)-v(vdd)/2)+2*u(v(boost1)-v(vdd)/2)+4*u(v(boost2)-v(vdd)/2)+8*u(v(boost3)-v(vdd)/2))/5}
einput sense vss in_p in_n 1
chigh sense high 100f
rhigh high vss 180

* sum, 20 GHz pole and limiting
bsum sum vss v={v(sense)+v(code)*v(high)}
rpole sum pole 1k
cpole pole vss 8f
bdrive_p drive_p vss v={v(vcc)-0.5+0.25*tanh(v(pole)/0.5)}
bdrive_n drive_n vss v={v(vcc)-0.5-0.25*tanh(v(pole)/0.5)}
rout_p drive_p out_p 100
rout_n drive_n out_n 100
.ends ctle_stage
