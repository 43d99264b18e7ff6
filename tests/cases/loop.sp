two-stage transconductance loop broken by a tian probe
* stage one: gm 1 ms into 100 kohm || 159.15 pf (pole 10 khz), inverting
* stage two: gm 0.1 ms into 100 kohm || 0.3183 pf (pole 5 mhz), loaded at a by 100 kohm || 1 pf
g1 p 0 a 0 1m
r1 p 0 100k
c1 p 0 159.15p
g2 0 b p 0 0.1m
r2 b 0 100k
c2 b 0 0.3183p
ra a 0 100k
ca a 0 1p
vprobe a b dc 0 ac 1
iprobe 0 a dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 40 100 1g
wrdata loop_v.txt v(a) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g
wrdata loop_i.txt v(a) i(vprobe)
.endc
.end
