supply ripple through a series rlc into 100 ohm, 20 db down at 1 mhz
* f0 = 1/(2 pi sqrt(10 uH 2.533 nF)) = 1 mhz, where the peak gain is 100/(900 + 100)
vsupply vdd 0 dc 1.8 ac 1
rs vdd a 900
l1 a b 10u
c1 b out 2.533029591n
rload out 0 100
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 50 1k 100meg
wrdata psrr.txt v(out) v(vdd)
.endc
.end
