x-port impedance with its resistor in place, four known networks
* r is 2.65 kohm with 0.5 pf to ground, in place and alone
* zx = 30 ohm + (50 ohm || 1 nf), 60 ohm + (50 ohm || 1 nf), 45 ohm + (50 ohm || 1 nf)
* and 80 ohm + (50 ohm || 1 nf), which only ccii3's plus file holds
iplace_zero 0 xz dc 0 ac 1
rplace_zero xz 0 2.65k
cplace_zero xz 0 0.5p
rx_zero xz mz 30
rp_zero mz 0 50
cp_zero mz 0 1n
iplace_plus 0 xp dc 0 ac 1
rplace_plus xp 0 2.65k
cplace_plus xp 0 0.5p
rx_plus xp mp 60
rp_plus mp 0 50
cp_plus mp 0 1n
iplace_minus 0 xm dc 0 ac 1
rplace_minus xm 0 2.65k
cplace_minus xm 0 0.5p
rx_minus xm mm 45
rp_minus mm 0 50
cp_minus mm 0 1n
iplace_worst 0 xw dc 0 ac 1
rplace_worst xw 0 2.65k
cplace_worst xw 0 0.5p
rx_worst xw mw 80
rp_worst mw 0 50
cp_worst mw 0 1n
ilone 0 lone dc 0 ac 1
rlone lone 0 2.65k
clone lone 0 0.5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 20 10k 100meg
wrdata zx_ccii1_zero.txt v(xz) v(lone)
wrdata zx_ccii1_plus.txt v(xp) v(lone)
wrdata zx_ccii1_minus.txt v(xm) v(lone)
wrdata zx_ccii2_zero.txt v(xm) v(lone)
wrdata zx_ccii2_plus.txt v(xz) v(lone)
wrdata zx_ccii2_minus.txt v(xp) v(lone)
wrdata zx_ccii3_zero.txt v(xp) v(lone)
wrdata zx_ccii3_plus.txt v(xw) v(lone)
wrdata zx_ccii3_minus.txt v(xz) v(lone)
.endc
.end
