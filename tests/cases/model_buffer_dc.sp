buffer model at dc on an offset supply, mid-supply at 1.0 v
* the first instance has its inputs shorted and its output held at 0.6 v
* the second is an unloaded follower of vin
.control
pre_osdi buffer.osdi
.endc
vdd vdd 0 dc 1.9
vss vss 0 dc 0.1
vin in 0 dc 1.2
vout out 0 dc 0.6
nheld vdd vss in in out amplifier
nfollow vdd vss in follow follow amplifier
.model amplifier buffer_model gain0=2500 ugf_hz=180meg p2_hz=420meg rout=3.3k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vin 1.2 1.3 0.05
wrdata buffer_dc.txt v(follow) i(vout) i(vdd) i(vss) i(vin)
.endc
.end
