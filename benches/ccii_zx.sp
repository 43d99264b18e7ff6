ccii x-port impedance, each conveyor at its own bias and resistor
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ccii.spice
.include ../cells/bias.spice

* supplies and common mode
vdd vdd 0 {vdd}
vcmsource vcmsource 0 {vdd/2}
rcm vcmsource vcm 10

* ccii1: y from the 1 kohm source, r1
rsource1 vcm y1 1k
xdut1 vdd 0 y1 x1 x1 z1 iba1 ibb1 ccii
vibb1 ibb1_bias ibb1 0
xr1 x1 vcm 0 sky130_fd_pr__res_high_po w=5.73 l=44.84
cw_x1 x1 0 20f

* ccii2: y from n1, whose bank holds it like a source, r2 at 1.5 times the current
rsource2 vcm y2 1k
xdut2 vdd 0 y2 x2 x2 z2 iba2 ibb2 ccii
vibb2 ibb2_bias ibb2 0
xr2 x2 vcm 0 sky130_fd_pr__res_high_po w=2.85 l=14.95
cw_x2 x2 0 20f

* ccii3: y at vcm, r3 from the buffer's output
xdut3 vdd 0 vcm x3 x3 z3 iba3 ibb3 ccii
vibb3 ibb3_bias ibb3 0
xr3 x3 vcm 0 sky130_fd_pr__res_high_po w=5.73 l=45.18
cw_x3 x3 0 20f

* the lone copies and z return to the source side of the 10 ohm, so that neither test
* current moves vcm and y
vzsense1 z1 vcmsource 0
vzsense2 z2 vcmsource 0
vzsense3 z3 vcmsource 0
xrlone1 lone1 vcmsource 0 sky130_fd_pr__res_high_po w=5.73 l=44.84
xrlone2 lone2 vcmsource 0 sky130_fd_pr__res_high_po w=2.85 l=14.95
xrlone3 lone3 vcmsource 0 sky130_fd_pr__res_high_po w=5.73 l=45.18

* test currents, one conveyor at a time
iforce1 0 x1 dc 0 ac 0
ilone1 0 lone1 dc 0 ac 0
iforce2 0 x2 dc 0 ac 0
ilone2 0 lone2 dc 0 ac 0
iforce3 0 x3 dc 0 ac 0
ilone3 0 lone3 dc 0 ac 0

* bias; the buffer's output is a stand-in diode
xbias vdd 0 iba1 ibb1_bias iba2 ibb2_bias iba3 ibb3_bias ibuf bias
xlu ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* the standing output current, from the ibb pin: the sinks are 9.48 times xmr, which
* carries ibb and xmp5's 1.8 ua, so i_out is 11.2 ibb at tt and 10.7 to 11.8 ibb over the
* corners. device currents cannot be probed once the cell is extracted.
save v(x1) v(x2) v(x3) v(lone1) v(lone2) v(lone3) i(vibb1) i(vibb2) i(vibb3)
op
setplot const
foreach conveyor 1 2 3
  let iout{$conveyor} = 11.2 * op1.vibb{$conveyor}#branch
  let iout_ua = 1e6 * iout{$conveyor}
  echo "iout_ccii{$conveyor}_ua = $&iout_ua"
end

foreach conveyor 1 2 3
  alter ilone$conveyor acmag = 1
  alter iforce$conveyor acmag = 1
  let k = 0
  foreach name zero plus minus
    let force = 0
    if k eq 1
      let force = 0.8 * iout{$conveyor}
    end
    if k eq 2
      let force = -0.8 * iout{$conveyor}
    end
    alter iforce$conveyor dc = $&force
    ac dec 40 10k 100meg
    wrdata zx_ccii{$conveyor}_{$name}.txt v(x{$conveyor}) v(lone{$conveyor})
    setplot const
    let k = k + 1
  end
  alter iforce$conveyor dc = 0
  alter iforce$conveyor acmag = 0
  alter ilone$conveyor acmag = 0
end
.endc
.end
