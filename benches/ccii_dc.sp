ccii dc transfer and headroom
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ccii.spice
.include ../cells/bias.spice

* supplies and common mode
vdd vdd 0 {vdd}
vcmsource vcmsource 0 {vdd/2}
rcm vcmsource vcm 10

* y source, swept
vysource ysource 0 {vdd/2}

* loaded conveyor: r to vcm, z held by zhold
rsource ysource y 1k
vddsense vdd vddlocal 0
xdut vddlocal 0 y x x z iba ibb ccii
vxsense x xr 0
xr xr vcm 0 sky130_fd_pr__res_high_po w=2.85 l=21.68
vzsense z zhold 0

* zhold sits at vcm (gain 0) or tracks the y source (gain 1)
ezhold zhold vcmsource ysource vcmsource 0

* unloaded conveyor for yzy, x open
rsource2 ysource y2 1k
xdut2 vdd 0 y2 x2 x2 z2 iba3 ibb3 ccii
vzsense2 z2 zhold 0

* bias and its other outputs
xbias vdd 0 iba ibb iba2 ibb2 iba3 ibb3 ibuf bias
xla2 iba2 iba2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb2 ibb2 ibb2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlu ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
option numdgt=7

op
let vmid = 0.5 * v(vdd)
let vlo = vmid - 0.25
let vhi = vmid + 0.25
set mid = "$&vmid"
set lo = "$&vlo"
set hi = "$&vhi"

save i(vddsense) v(ysource) i(vxsense) i(vzsense) i(vzsense2) @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[id]

* current gain, relative to the mid point so that offset drops out
dc vysource $lo $hi 5m
let vy = v(ysource) - $mid
let ix = i(vxsense)
let iz = i(vzsense)
let mid = 50
let dix = ix - ix[mid]
let diz = iz - iz[mid]
let n = 0
let gmin = 10
let gmax = 0
repeat 101
  if abs(vy[n]) ge 0.05
    let g = diz[n] / dix[n]
    if g lt gmin
      let gmin = g
    end
    if g gt gmax
      let gmax = g
    end
  end
  let n = n + 1
end
echo "current_gain_min = $&gmin"
echo "current_gain_max = $&gmax"

* yzy from the unloaded copy
let iz2 = i(vzsense2)
let slope = abs(deriv(iz2) / deriv(vy))
let yzy_max = 1e6 * vecmax(slope)
let yzy_span = 1e6 * (iz2[100] - iz2[0]) / (vy[100] - vy[0])
echo "yzy_max_us = $&yzy_max"
echo "yzy_span_us = $&yzy_span"

let m6 = 1e6 * vecmin(@m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[id])
echo "m6_min_ua = $&m6"

* headroom with z tracking y: the unloaded copy over the input range, the loaded one
* over the signal swing, where the class-a currents peak
alter ezhold gain = 1
set nmos = ( xmb1 xmtail xmb2 xmb3 xmb4 xmb5 xmb6 xmnc xm10a xm10b xm11a xm11b xm7 xm7c xm9 xm9c xmr xmrc )
set pmos = ( xmpb xmpbc xmpc xmpc2 xmp4 xmp5 xm3 xm4 xm5a xm5b xm6 xm6c xm8 xm8c )
set native = ( xm1 xm2 )
foreach inst xdut xdut2
foreach d $nmos
  save @m.{$inst}.{$d}.msky130_fd_pr__nfet_01v8[vds] @m.{$inst}.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach d $pmos
  save @m.{$inst}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.{$inst}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
foreach d $native
  save @m.{$inst}.{$d}.msky130_fd_pr__nfet_03v3_nvt[vds] @m.{$inst}.{$d}.msky130_fd_pr__nfet_03v3_nvt[vdsat]
end
end

foreach pass 1 2
  if $pass eq 1
    set inst = xdut2
    dc vysource 0.5 1.1 10m
  else
    set inst = xdut
    dc vysource $lo $hi 10m
  end
  let worst = 10
  set worstname = none
  foreach d $nmos
    let m = vecmin(abs(@m.{$inst}.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$inst}.{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
    if m lt worst
      let worst = m
      set worstname = $d
    end
  end
  foreach d $pmos
    let m = vecmin(abs(@m.{$inst}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$inst}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if m lt worst
      let worst = m
      set worstname = $d
    end
  end
  foreach d $native
    let m = vecmin(abs(@m.{$inst}.{$d}.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.{$inst}.{$d}.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
    if m lt worst
      let worst = m
      set worstname = $d
    end
  end
  let worst = 1000 * worst
  if $pass eq 1
    echo "headroom_min_mv = $&worst"
    echo "headroom_min_device $worstname"
  else
    echo "headroom_swing_mv = $&worst"
    echo "headroom_swing_device $worstname"
  end
end

* supply current of the loaded conveyor alone, from a transient
tran 10n 20u
meas tran idd_avg avg i(vddsense) from=18u to=20u
let idd_ua = 1e6 * idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
