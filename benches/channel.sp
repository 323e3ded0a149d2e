Channel loss at 8 GHz between 50 ohm ports

.include parts/channel.spice

vsource source 0 dc 0 ac 1
rsource source in 50
xtrace in out channel_trace
rload out 0 50

* S21 is twice the load voltage for a 1 V source
.control
ac lin 1 8e9 8e9
let loss_8g_db = -db(2*v(out))
echo loss_8g_db = $&loss_8g_db
.endc

.end
