xsteered: a title line that looks like an instance

.include steered_pair.spice

vvcc vcc 0 2.5
xdut out_p out_n in_p in_n
+ steer vcc 0 steered_pair
xother out_p out_n in_p in_n steer vcc 0 steered_pair

.subckt bench_load in_p in_n
xinner in_p in_n 0 0 bench_load_core
.ends bench_load

.control
tran 1p 1n
.endc

.end
