ccii small-signal ports, each conveyor at its own bias and resistor
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ccii.spice
.include ../cells/bias.spice

* supplies and common mode
vdd vdd 0 {vdd}
vcmsource vcmsource 0 {vdd/2}
rcm vcmsource vcm 10

* every port current comes from a 0 V source whose minus side is the conveyor's pin, so
* each reads the current into that port

* ccii1: y from the 1 kohm source, r1, z held at vcm
vydrive1 ysource1 vcm dc 0 ac 0
rsource1 ysource1 y1 1k
vysense1 y1 y1pin 0
xdut1 vdd 0 y1pin x1pin x1pin z1pin iba1 ibb1 ccii
vxsense1 x1 x1pin 0
xr1 x1 vcm 0 sky130_fd_pr__res_high_po w=5.73 l=44.84
cw_x1 x1 0 20f
ixdrive1 0 x1 dc 0 ac 0
vzsense1 zsource1 z1pin 0
vzdrive1 zsource1 vcmsource dc 0 ac 0

* ccii2: r2 at 1.5 times the current
vydrive2 ysource2 vcm dc 0 ac 0
rsource2 ysource2 y2 1k
vysense2 y2 y2pin 0
xdut2 vdd 0 y2pin x2pin x2pin z2pin iba2 ibb2 ccii
vxsense2 x2 x2pin 0
xr2 x2 vcm 0 sky130_fd_pr__res_high_po w=2.85 l=14.95
cw_x2 x2 0 20f
ixdrive2 0 x2 dc 0 ac 0
vzsense2 zsource2 z2pin 0
vzdrive2 zsource2 vcmsource dc 0 ac 0

* ccii3: y straight at vcm, r3 from the buffer's output
vydrive3 y3 vcm dc 0 ac 0
vysense3 y3 y3pin 0
xdut3 vdd 0 y3pin x3pin x3pin z3pin iba3 ibb3 ccii
vxsense3 x3 x3pin 0
xr3 x3 vcm 0 sky130_fd_pr__res_high_po w=5.73 l=45.18
cw_x3 x3 0 20f
ixdrive3 0 x3 dc 0 ac 0
vzsense3 zsource3 z3pin 0
vzdrive3 zsource3 vcmsource dc 0 ac 0

* bias; the buffer's output is a stand-in diode
xbias vdd 0 iba1 ibb1 iba2 ibb2 iba3 ibb3 ibuf bias
xlu ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* one port of one conveyor driven at a time: x by current, y and z by voltage
foreach conveyor 1 2 3
  alter ixdrive$conveyor acmag = 1
  ac dec 20 10k 100meg
  wrdata ports_ccii{$conveyor}_x.txt v(y{$conveyor}pin) v(x{$conveyor}pin) v(z{$conveyor}pin) i(vysense{$conveyor}) i(vxsense{$conveyor}) i(vzsense{$conveyor})
  alter ixdrive$conveyor acmag = 0
  destroy all
  foreach port y z
    alter v{$port}drive$conveyor acmag = 1
    ac dec 20 10k 100meg
    wrdata ports_ccii{$conveyor}_{$port}.txt v(y{$conveyor}pin) v(x{$conveyor}pin) v(z{$conveyor}pin) i(vysense{$conveyor}) i(vxsense{$conveyor}) i(vzsense{$conveyor})
    alter v{$port}drive$conveyor acmag = 0
    destroy all
  end
end
.endc
.end
