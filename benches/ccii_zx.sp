ccii x-port impedance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ccii.spice
.include ../cells/bias.spice

* supplies and common mode
vdd vdd 0 {vdd}
vcmsource vcmsource 0 {vdd/2}
rcm vcmsource vcm 10

* conveyor with its resistor, y from the source resistor, z held at vcm
rsource vcm y 1k
xdut vdd 0 y x x z iba ibb ccii
vibb ibb_bias ibb 0
xr x vcm 0 sky130_fd_pr__res_high_po w=5.73 l=44.84
cw_x x 0 20f

* the lone copy and z return to the source side of the 10 ohm, so that neither test
* current moves vcm and y
vzsense z vcmsource 0
xrlone lone vcmsource 0 sky130_fd_pr__res_high_po w=5.73 l=44.84

* test currents, dc forced at x set below
iforce 0 x dc 0 ac 1
ilone 0 lone dc 0 ac 1

* bias and its other outputs
xbias vdd 0 iba ibb_bias iba2 ibb2 iba3 ibb3 ibuf bias
xla2 iba2 iba2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb2 ibb2 ibb2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla3 iba3 iba3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb3 ibb3 ibb3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlu ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* the standing output current, from the ibb pin: the sinks are 9.48 times xmr, which
* carries ibb and xmp5's 1.8 ua, so i_out is 11.2 ibb at tt and 10.7 to 11.8 ibb over the
* corners. device currents cannot be probed once the cell is extracted.
save v(x) v(lone) i(vibb)
op
let iout = 11.2 * i(vibb)
let iout_ua = 1e6 * iout
echo "iout_ua = $&iout_ua"
set iout = "$&iout"
setplot const
let k = 0
foreach name zero plus minus
  let force = 0
  if k eq 1
    let force = 0.8 * $iout
  end
  if k eq 2
    let force = -0.8 * $iout
  end
  alter iforce dc = $&force
  ac dec 40 10k 100meg
  wrdata zx_{$name}.txt v(x) v(lone)
  setplot const
  let k = k + 1
end
.endc
.end
