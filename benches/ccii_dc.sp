ccii dc transfer and headroom
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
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
xr xr vcm 0 sky130_fd_pr__res_high_po w=5.73 l=44.84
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
* the stack-top bias, whose spread the mismatch samples show
let pcasc2_mv = 1000 * v(xdut.pcasc2)
echo "pcasc2_mv = $&pcasc2_mv"
let room6_mv = 1000 * (v(xdut.s6) - v(xdut.xtop))
echo "room6_mv = $&room6_mv"
let vmid = 0.5 * v(vdd)
let vlo = vmid - 0.2
let vhi = vmid + 0.2
set mid = "$&vmid"
set lo = "$&vlo"
set hi = "$&vhi"

set nmos = ( xmb1 xmtail xmb2 xmb3 xmb5 xmrs xmnc xm10a xm10b xm11a xm11b xm7 xm7c xm9 xm9c xmr xmrc )
set pmos = ( xmpb xmp4 xmp5 xm3 xm4 )
set pmos_lvt = ( xmpbc xmpc xm6cr xm5a xm5b xm6 xm6c xm8 xm8c )
set native = ( xm1 xm2 )
save i(vddsense) v(ysource) i(vxsense) i(vzsense) i(vzsense2)
foreach d $nmos
  save @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach d $pmos
  save @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach d $pmos_lvt
  save @m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
foreach d $native
  save @m.xdut.{$d}.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.{$d}.msky130_fd_pr__nfet_03v3_nvt[vdsat]
end

* current gain with z at vcm, against its small-signal value at the mid point
dc vysource $lo $hi 5m
let vy = v(ysource) - $mid
let dix = i(vxsense) - i(vxsense)[40]
let diz = i(vzsense) - i(vzsense)[40]
let gain_mid = (diz[41] - diz[39]) / (dix[41] - dix[39])
let n = 0
let deviation = 0
let gmin = 10
let gmax = -10
repeat 81
  if abs(vy[n]) ge 0.05
    let g = diz[n] / dix[n]
    let gmin = min(gmin, g)
    let gmax = max(gmax, g)
    let deviation = max(deviation, abs(g / gain_mid - 1))
  end
  let n = n + 1
end
let ai_dev = 100 * deviation
echo "current_gain_mid = $&gain_mid"
echo "current_gain_min = $&gmin"
echo "current_gain_max = $&gmax"
echo "current_gain_dev_pct = $&ai_dev"

* yzy from the unloaded copy
let slope = abs(deriv(i(vzsense2)) / deriv(vy))
let yzy_max = 1e6 * vecmax(slope)
let yzy_span = 1e6 * (i(vzsense2)[80] - i(vzsense2)[0]) / (vy[80] - vy[0])
echo "yzy_max_us = $&yzy_max"
echo "yzy_span_us = $&yzy_span"

* least vds - vdsat of every device, z held at vcm, following y and mirroring it
foreach zgain -1 0 1
  alter ezhold gain = $zgain
  dc vysource $lo $hi 10m
  let worst = 10
  set worst_device = none
  foreach d $nmos
    let m = vecmin(abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
    if m lt worst
      let worst = m
      set worst_device = $d
    end
  end
  foreach d $pmos
    let m = vecmin(abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
    if m lt worst
      let worst = m
      set worst_device = $d
    end
  end
  foreach d $pmos_lvt
    let m = vecmin(abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if m lt worst
      let worst = m
      set worst_device = $d
    end
  end
  foreach d $native
    let m = vecmin(abs(@m.xdut.{$d}.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
    if m lt worst
      let worst = m
      set worst_device = $d
    end
  end
  let worst_mv = 1000 * worst
  echo "headroom_mv = $&worst_mv"
  echo "least headroom with z gain $zgain in $worst_device"
end

* supply current of the loaded conveyor alone, from a transient
alter ezhold gain = 0
tran 10n 20u
meas tran idd_avg avg i(vddsense) from=18u to=20u
let idd_ua = 1e6 * idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
