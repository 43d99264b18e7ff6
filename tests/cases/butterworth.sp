unity-gain sallen-key low-pass, f0 = 2 mhz, q = 0.7071 and q = 1
* f0 = 1 / (2 pi r sqrt(c1 c2)), q = sqrt(c1 / c2) / 2
vsource in 0 dc 0 ac 1
r1 in a 1k
r2 a b 1k
cflat a out 112.54p
cground b 0 56.27p
eflat out 0 b 0 1
r3 in c 1k
r4 c d 1k
cpeak c peak 159.15p
cground2 d 0 39.789p
epeak peak 0 d 0 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 50 1k 100meg
wrdata flat.txt v(out) v(in)
wrdata peaked.txt v(peak) v(in)
.endc
.end
