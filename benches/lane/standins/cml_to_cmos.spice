* cml_to_cmos stand-in: behavioural comparator to vdd levels

.subckt cml_to_cmos in_p in_n out vcc vdd vss bias_cmos
cin_p in_p vss 5f
cin_n in_n vss 5f
bdrive drive vss v={v(vdd)*(0.5+0.5*tanh((v(in_p)-v(in_n))/0.03))}
rout drive out 200
cout out vss 5f
.ends cml_to_cmos
