three tones through an rc low-pass, 200 khz with 2nd and 3rd harmonics
* the rc pole is at 1/(2 pi 1k 100p) = 1.5915 mhz
vfundamental a 0 dc 0.9 sin(0.9 0.2 200k)
vsecond b a dc 0 sin(0 0.002 400k)
vthird in b dc 0 sin(0 -0.001 600k)
r1 in out 1k
c1 out 0 100p
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2n 30.5u 10u 2n
wrdata tran.txt v(out)
.endc
.end
