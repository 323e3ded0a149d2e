* slicer_bank stand-in: behavioural data and error samplers with the threshold taken off the input

.subckt slicer_bank_latch d_p d_n ck_p ck_n q_p q_n vcc vss
* state is half the differential output, tracking while ck is high and regenerating while low
cstate state vss 5f
bstate vss state i={1.25m*(0.5+0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.15*tanh((v(d_p)-v(d_n))/0.02)-v(state))
+ + 1.25m*(0.5-0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.15*tanh(v(state)/0.01)-v(state))}
bdrive_p drive_p vss v={v(vcc)-0.15+v(state)}
bdrive_n drive_n vss v={v(vcc)-0.15-v(state)}
rout_p drive_p q_p 100
rout_n drive_n q_n 100
.ends slicer_bank_latch

* error preamplifier, taking the threshold (0 to 400 mV over codes 0 to 63) off the input
.subckt slicer_bank_threshold in_p in_n t0 t1 t2 t3 t4 t5 a_p a_n vcc vdd vss
bcode code vss v={0.4/63*(u(v(t0)-v(vdd)/2)+2*u(v(t1)-v(vdd)/2)+4*u(v(t2)-v(vdd)/2)+8*u(v(t3)-v(vdd)/2)+16*u(v(t4)-v(vdd)/2)+32*u(v(t5)-v(vdd)/2))}
ba_p a_p vss v={v(vcc)-0.5+0.5*(v(in_p)-v(in_n)-v(code))}
ba_n a_n vss v={v(vcc)-0.5-0.5*(v(in_p)-v(in_n)-v(code))}
.ends slicer_bank_threshold

.subckt slicer_bank in_p in_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n
+ threshold0 threshold1 threshold2 threshold3 threshold4 threshold5 vcc vdd vss bias_tail
cin_p in_p vss 30f
cin_n in_n vss 30f

* even sampler, rising edge
xeven_master in_p in_n clk_n clk_p me_p me_n vcc vss slicer_bank_latch
xeven_slave me_p me_n clk_p clk_n even_p even_n vcc vss slicer_bank_latch

* odd sampler, falling edge, retimed to the rising edge
xodd_master in_p in_n clk_p clk_n mo_p mo_n vcc vss slicer_bank_latch
xodd_slave mo_p mo_n clk_n clk_p so_p so_n vcc vss slicer_bank_latch
xodd_retime so_p so_n clk_p clk_n odd_p odd_n vcc vss slicer_bank_latch

* error sampler on the even phase
xthreshold in_p in_n threshold0 threshold1 threshold2 threshold3 threshold4 threshold5 a_p a_n vcc vdd vss slicer_bank_threshold
xerror_master a_p a_n clk_n clk_p mr_p mr_n vcc vss slicer_bank_latch
xerror_slave mr_p mr_n clk_p clk_n error_p error_n vcc vss slicer_bank_latch
.ends slicer_bank
