* bias_generator stand-in: fixed gate voltages for the 100 uA units at typical

.subckt bias_generator iref bias_tail bias_cmos vcc vdd vss
* the reference sees a diode-like load near the real one's gate voltage
riref iref vss 10.5k
vtail bias_tail vss 1.054
vcmos bias_cmos vss 0.555
.ends bias_generator
