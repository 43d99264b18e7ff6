bias start-up from a fast ramp, a slow ramp and a supply dip
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/ccii.spice
.include ../cells/buffer.spice

.param trise=1u tdip=1

* supply, with the bias on its own meter
vsup vdd 0 pwl(0 0 {trise} {vdd} {tdip} {vdd} {tdip+0.1u} 0 {tdip+1.1u} 0 {tdip+2.1u} {vdd})
vmeter vdd vddb 0
ecm vcmsrc 0 vdd 0 0.5
rcm vcmsrc vcm 10

xbias vddb 0 iba1 ibb1 iba2 ibb2 iba3 ibb3 ibuf bias

* loads as in the filter
xccii1 vdd 0 vcm x1 x1 vcm iba1 ibb1 ccii
xr1 x1 vcm 0 sky130_fd_pr__res_high_po w=2.85 l=21.68
xccii2 vdd 0 vcm x2 x2 vcm iba2 ibb2 ccii
xr2 x2 vcm 0 sky130_fd_pr__res_high_po w=2.85 l=14.95
xccii3 vdd 0 vcm x3 x3 vcm iba3 ibb3 ccii
xr3 x3 vcm 0 sky130_fd_pr__res_high_po w=2.85 l=21.68
xbuffer vdd 0 vcm out out ibuf buffer
rout out adc 100
cadc adc 0 2p

* filter resistor copy, for the 1/R tracking figure
xrf rf 0 0 sky130_fd_pr__res_high_po w=2.85 l=22
irf 0 rf 10u

.save v(vdd) v(rf) i(vmeter) v(iba1) v(iba2) v(iba3) v(ibuf) v(ibb1) v(ibb2) v(ibb3)
.save @m.xbias.xiba1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xiba2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xbias.xiba3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xibuf.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xbias.xibb1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xibb2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xbias.xibb3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xms1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xms2.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1

foreach run 1 2 3

  if $run = 1
    tran 5n 20u 0 10n
  end
  if $run = 2
    alterparam trise=10m
    reset
    tran 1u 10.03m 0 2u
  end
  if $run = 3
    alterparam trise=1u
    alterparam tdip=20u
    reset
    tran 5n 45u 0 10n
  end

  let ia1 = @m.xbias.xiba1.msky130_fd_pr__pfet_01v8_lvt[id]
  let ia2 = @m.xbias.xiba2.msky130_fd_pr__pfet_01v8_lvt[id]
  let ia3 = @m.xbias.xiba3.msky130_fd_pr__pfet_01v8_lvt[id]
  let iu = @m.xbias.xibuf.msky130_fd_pr__pfet_01v8_lvt[id]
  let ib1 = @m.xbias.xibb1.msky130_fd_pr__pfet_01v8_lvt[id]
  let ib2 = @m.xbias.xibb2.msky130_fd_pr__pfet_01v8_lvt[id]
  let ib3 = @m.xbias.xibb3.msky130_fd_pr__pfet_01v8_lvt[id]
  let istart = @m.xbias.xms1.msky130_fd_pr__nfet_01v8_lvt[id]
  let last = length(ia1) - 1

  * settling against each output's own final value
  let fa1 = ia1[last]
  let fa2 = ia2[last]
  let fa3 = ia3[last]
  let fu = iu[last]
  let fb1 = ib1[last]
  let fb2 = ib2[last]
  let fb3 = ib3[last]
  let ifloor = 1n
  let e1 = abs(ia1 - fa1) / (abs(fa1) + ifloor)
  let e2 = abs(ia2 - fa2) / (abs(fa2) + ifloor)
  let e3 = abs(ia3 - fa3) / (abs(fa3) + ifloor)
  let e4 = abs(iu - fu) / (abs(fu) + ifloor)
  let e5 = abs(ib1 - fb1) / (abs(fb1) + ifloor)
  let e6 = abs(ib2 - fb2) / (abs(fb2) + ifloor)
  let e7 = abs(ib3 - fb3) / (abs(fb3) + ifloor)
  let m12 = (e1 + e2 + abs(e1 - e2)) / 2
  let m34 = (e3 + e4 + abs(e3 - e4)) / 2
  let m56 = (e5 + e6 + abs(e5 - e6)) / 2
  let m1234 = (m12 + m34 + abs(m12 - m34)) / 2
  let m567 = (m56 + e7 + abs(m56 - e7)) / 2
  let emax = (m1234 + m567 + abs(m1234 - m567)) / 2

  * smallest output against its design value
  let r1 = fa1 / 10u
  let r2 = fa2 / 10u
  let r3 = fa3 / 10u
  let r4 = fu / 10u
  let r5 = fb1 / 10u
  let r6 = fb2 / 15u
  let r7 = fb3 / 10u
  let n12 = (r1 + r2 - abs(r1 - r2)) / 2
  let n34 = (r3 + r4 - abs(r3 - r4)) / 2
  let n56 = (r5 + r6 - abs(r5 - r6)) / 2
  let n1234 = (n12 + n34 - abs(n12 - n34)) / 2
  let n567 = (n56 + r7 - abs(n56 - r7)) / 2
  let ratio = (n1234 + n567 - abs(n1234 - n567)) / 2

  * a failed measure leaves these at a failing value
  let t90 = 1
  let tset = 2
  let v90 = 0.9 * v(vdd)[last]
  meas tran t90 when v(vdd)=$&v90 rise=last
  meas tran tset when emax=0.02 fall=last
  let tstart = (tset - t90 + abs(tset - t90)) / 2 * 1e6
  meas tran istart_peak max istart
  let istart_final = istart[last] * 1e6
  let istart_peak_ua = istart_peak * 1e6

  if $run = 1
    echo "t_start_us = $&tstart"
    let iba1_ua = fa1 * 1e6
    let iba2_ua = fa2 * 1e6
    let iba3_ua = fa3 * 1e6
    let ibuf_ua = fu * 1e6
    let ibb1_ua = fb1 * 1e6
    let ibb2_ua = fb2 * 1e6
    let ibb3_ua = fb3 * 1e6
    echo "iba1_ua = $&iba1_ua"
    echo "iba2_ua = $&iba2_ua"
    echo "iba3_ua = $&iba3_ua"
    echo "ibuf_ua = $&ibuf_ua"
    echo "ibb1_ua = $&ibb1_ua"
    echo "ibb2_ua = $&ibb2_ua"
    echo "ibb3_ua = $&ibb3_ua"
    echo "ratio_min = $&ratio"
    let pin1 = (v(iba1)[last] + v(iba2)[last] + abs(v(iba1)[last] - v(iba2)[last])) / 2
    let pin2 = (v(iba3)[last] + v(ibuf)[last] + abs(v(iba3)[last] - v(ibuf)[last])) / 2
    let pin3 = (v(ibb1)[last] + v(ibb2)[last] + abs(v(ibb1)[last] - v(ibb2)[last])) / 2
    let pin4 = (v(ibb3)[last] + pin3 + abs(v(ibb3)[last] - pin3)) / 2
    let pin5 = (pin1 + pin2 + abs(pin1 - pin2)) / 2
    let pin_top = (pin4 + pin5 + abs(pin4 - pin5)) / 2
    let pin_headroom_v = v(vdd)[last] - pin_top
    echo "pin_headroom_v = $&pin_headroom_v"
    let idd_bias_ua = i(vmeter)[last] * 1e6
    echo "idd_bias_ua = $&idd_bias_ua"
    let rpoly = v(rf)[last] / 10u
    let ibb1_r_mv = fb1 * rpoly * 1e3
    echo "r_poly_ohm = $&rpoly"
    echo "ibb1_r_mv = $&ibb1_r_mv"
    let iba1_r_mv = fa1 * rpoly * 1e3
    echo "iba1_r_mv = $&iba1_r_mv"
    echo "istart_peak_ua = $&istart_peak_ua"
    echo "istart_final_ua = $&istart_final"
    let ipullup_ua = abs(@m.xbias.xms2.msky130_fd_pr__pfet_01v8_lvt[id][last]) * 1e6
    echo "ipullup_ua = $&ipullup_ua"
  end

  * slow ramp: the start-up device carries the kick before the outputs rise
  if $run = 2
    echo "t_start_slow_us = $&tstart"
    echo "ratio_min_slow = $&ratio"
    let half = fa1 / 2
    let ton = 1
    meas tran ton when ia1=$&half rise=1
    meas tran vdd_on find v(vdd) at=$&ton
    meas tran istart_before_on max istart to=$&ton
    let istart_before_on_ua = istart_before_on * 1e6
    let icore = @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
    let kick = istart / (abs(icore) + 1p)
    let kick_ratio = 0
    meas tran kick_ratio max kick to=$&ton
    echo "vdd_on_slow_v = $&vdd_on"
    echo "istart_slow_peak_ua = $&istart_before_on_ua"
    echo "kick_ratio_slow = $&kick_ratio"
    echo "istart_slow_final_ua = $&istart_final"
  end

  if $run = 3
    echo "t_start_dip_us = $&tstart"
    echo "ratio_min_dip = $&ratio"
  end

end
.endc
.end
