conveyor model with known parameters, wired as the port, zx and noise testbenches
* ccii1 runs as benches/ccii_ac.sp and ccii_zx.sp wire it, with 2.54 kohm at x
.control
pre_osdi ccii.osdi
.endc
vdd vdd 0 dc 1.8
vss vss 0 dc 0
vhalf half 0 dc 0.9
.model known ccii_model alpha0=0.995 alpha_pole_hz=40meg rx=3 lx=1.6u ai0=0.99 ai_pole_hz=200meg
+ gzy=-2u czy=-2.5p czy_pole_hz=14meg gzo=1.6u czo=0.15p cy=40f
+ vn_white=12n vn_corner_hz=130k in_white=7p in_corner_hz=60k

* port runs: currents into each port read from 0 v sources
vydrive ysource half dc 0 ac 0
rsource ysource y 1k noisy=0
vysense y ypin 0
nport vdd vss ypin xpin zpin known
vxsense x xpin 0
rx x half 2.54k noisy=0
ixdrive 0 x dc 0 ac 0
vzsense zsource zpin 0
vzdrive zsource half dc 0 ac 0

* zx run: a test current into x with r in place, and into r alone
rzsource half yz 1k noisy=0
nzx vdd vss yz xz zz known
vzz zz half 0
rplace xz half 2.54k noisy=0
ilone 0 lone dc 0 ac 1
iplace 0 xz dc 0 ac 1
rlone lone half 2.54k noisy=0

* noise runs: x into the noiseless r, z into a noiseless 100 ohm
vynoise ynoisesource half dc 0 ac 1
rynoise ynoisesource yn 1k noisy=0
nnoise vdd vss yn xn zn known
rxn xn half 2.54k noisy=0
rzn zn half 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alter ixdrive acmag = 1
ac dec 20 10k 100meg
wrdata ports_ccii1_x.txt v(ypin) v(xpin) v(zpin) i(vysense) i(vxsense) i(vzsense)
alter ixdrive acmag = 0
alter vydrive acmag = 1
ac dec 20 10k 100meg
wrdata ports_ccii1_y.txt v(ypin) v(xpin) v(zpin) i(vysense) i(vxsense) i(vzsense)
alter vydrive acmag = 0
alter vzdrive acmag = 1
ac dec 20 10k 100meg
wrdata ports_ccii1_z.txt v(ypin) v(xpin) v(zpin) i(vysense) i(vxsense) i(vzsense)
alter vzdrive acmag = 0
ac dec 40 10k 100meg
wrdata zx_ccii1_zero.txt v(xz) v(lone)
destroy all
noise v(zn) vynoise dec 20 1k 10meg
setplot previous
let iz_spectrum = onoise_spectrum / 100
wrdata noise_ccii1_z.txt iz_spectrum
destroy all
noise v(xn) vynoise dec 20 1k 10meg
setplot previous
wrdata noise_ccii1_x.txt onoise_spectrum inoise_spectrum
.endc
.end
