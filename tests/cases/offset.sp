follower with a 3 mv offset, driven at 0.9 v through 1 kohm into 100 ohm
vinput in_source 0 dc 0.9
rinput in_source in 1k
efollow mid 0 in 0 1
voffset out mid dc 3m
rload out 0 100
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
wrdata offset.txt v(out) v(in)
alter voffset dc = -2.5m
op
wrdata offset_negative.txt v(out) v(in)
dc vinput 0.8 1.0 0.1
wrdata offset_sweep.txt v(out) v(in)
.endc
.end
