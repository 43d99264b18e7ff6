buffer model open loop, as a follower and into a load
* half = 0.9 v is mid-supply
.control
pre_osdi buffer.osdi
.endc
vdd vdd 0 dc 1.8
vss vss 0 dc 0
vhalf half 0 dc 0.9
.model amplifier buffer_model gain0=2500 ugf_hz=180meg p2_hz=420meg rout=3.3k

* open loop
vopen inopen half dc 0 ac 1
nopen vdd vss inopen half outopen amplifier

* open-loop output resistance: 1 a into out
irout half outrout dc 0 ac 1
nrout vdd vss half half outrout amplifier

* follower, unloaded
vfollow infollow half dc 0 ac 1
nfollow vdd vss infollow outfollow outfollow amplifier

* follower into 1.5 kohm
vload inload half dc 0 ac 1
nload vdd vss inload outload outload amplifier
rload outload half 1.5k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 20 1 10g
wrdata buffer_ac.txt v(outopen) v(outrout) v(outfollow) v(outload)
.endc
.end
