ccii model at dc on an offset supply, mid-supply at 1.0 v
* 1 ma into x, z held at 1.2 v, y swept about mid-supply
.control
pre_osdi ccii.osdi
.endc
vdd vdd 0 dc 1.9
vss vss 0 dc 0.1
vy y 0 dc 1.0
ix 0 x dc 1m
vz z 0 dc 1.2
ndut vdd vss y x z conveyor
.model conveyor ccii_model alpha0=0.993 alpha_pole_hz=150meg rx=12 lx=3.5u ai0=0.985 ai_pole_hz=80meg
+ gzy=2u czy=0.7p gzo=3u czo=0.45p cy=0.35p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vy 0.9 1.1 0.05
wrdata ccii_dc.txt v(x) i(vz) i(vdd) i(vss) i(vy)
.endc
.end
