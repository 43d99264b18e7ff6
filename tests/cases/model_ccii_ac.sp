ccii model, one small-signal term on each instance
* every instance sits at mid-supply (half = 0.9 v) with quiet supplies
* currents into a port are read as minus the current of the source that drives it
.control
pre_osdi ccii.osdi
.endc
vdd vdd 0 dc 1.8
vss vss 0 dc 0
vhalf half 0 dc 0.9
.model conveyor ccii_model alpha0=0.993 alpha_pole_hz=150meg rx=12 lx=3.5u ai0=0.985 ai_pole_hz=80meg
+ gzy=2u czy=0.7p czy_pole_hz=60meg gzo=3u czo=0.45p cy=0.35p

* sign of the current reading on a 1 kohm resistor
vref ref half dc 0 ac 1
rref ref half 1k

* zx: 1 a into x
izx half xzx dc 0 ac 1
nzx vdd vss half xzx half conveyor

* alpha_v: y driven, x open
valpha yalpha half dc 0 ac 1
nalpha vdd vss yalpha xalpha half conveyor

* ai: 1 a into x, z held
iai half xai dc 0 ac 1
vai zai half dc 0
nai vdd vss half xai zai conveyor

* yzy: y driven, x open, z held
vyzy yyzy half dc 0 ac 1
vzyzy zyzy half dc 0
nyzy vdd vss yyzy xyzy zyzy conveyor

* yzo: z driven, x open
vyzo zyzo half dc 0 ac 1
nyzo vdd vss half xyzo zyzo conveyor

* cy: y driven, x open
vcy ycy half dc 0 ac 1
ncy vdd vss ycy xcy half conveyor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 20 1 1g
wrdata ccii_ac.txt i(vref) v(xzx) v(xalpha) i(vai) i(vzyzy) i(vyzo) i(vcy)
ac lin 1 2meg 2meg
wrdata ccii_2mhz.txt v(xzx)
.endc
.end
