first-order rc low-pass, fc = 1/(2 pi 1k 1n) = 159.155 khz
vsource in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 50 100 100meg
wrdata ac.txt v(out) v(in)
.endc
.end
