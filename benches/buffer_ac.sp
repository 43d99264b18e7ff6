buffer loop gain, lag, noise, supply current and distortion
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/buffer.spice

.param vcm={vdd/2}

* supplies and mid-rail
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vcm}
rref vref vcm 10

* bias, with the unused outputs in stand-in terminations
xbias vddb 0 iba1 ibb1 iba2 ibb2 iba3 ibb3 ibuf bias
xta1 iba1 iba1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xta2 iba2 iba2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xta3 iba3 iba3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb1 ibb1 ibb1 sb1 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb2 ibb2 ibb2 sb2 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb3 ibb3 ibb3 sb3 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb1 sb1 0 0 sky130_fd_pr__res_high_po w=1.41 l=87
xrb2 sb2 0 0 sky130_fd_pr__res_high_po w=1.41 l=87
xrb3 sb3 0 0 sky130_fd_pr__res_high_po w=1.41 l=87

* source through 1 kohm, tone from 5 us
* the source returns to vref, not vcm: through R3 and the 10 ohm of vcm it would close a
* second, positive loop around INP that swamps the probe's reading
vin src vref dc 0 ac 0 sin(0 0.2 200k 5u)
rsrc src inp 1k noisy=0

* follower and loop probe
xbuf vdd 0 inp outpin fb ibuf buffer
voutsense out outpin 0
vprobe_buffer fb out dc 0 ac 1
iprobe_buffer 0 fb dc 0 ac 0

* R3 into a conveyor X port, and the ADC input
xr3 out x3 0 sky130_fd_pr__res_high_po w=2.85 l=22
rx3 x3 vcm 50
radc out adc 100
cadc adc 0 2p

* test current for the output impedance
izout 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out inp fb i(vdd) i(vprobe_buffer) i(voutsense) inoise_spectrum onoise_spectrum inoise_total onoise_total

* loop gain, voltage then current injection
ac dec 40 10k 1g
wrdata buffer_v.txt v(fb) i(vprobe_buffer)
let v1 = v(fb)
let i1 = i(vprobe_buffer)
alter vprobe_buffer acmag = 0
alter iprobe_buffer acmag = 1
ac dec 40 10k 1g
wrdata buffer_i.txt v(fb) i(vprobe_buffer)
let v2 = v(fb)
let i2 = i(vprobe_buffer)

* sign checked on a known single-pole loop: this reads +A at dc
let loop = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac loop_phase_ugf find loop_phase at=$&ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + loop_phase_ugf
print ugf_mhz pm_deg

* closed-loop lag at 2 mhz
alter iprobe_buffer acmag = 0
alter vin acmag = 1
ac lin 1 2meg 2meg
let lag_2mhz_deg = -180/pi*cph(v(out)/v(inp))
print lag_2mhz_deg

* closed-loop output impedance: the test current's share into the buffer, read at its pin
alter vin acmag = 0
alter izout acmag = 1
ac dec 40 10k 1g
wrdata buffer_zout.txt v(out) i(voutsense)
alter izout acmag = 0
alter vin acmag = 1

* input noise at 1 mhz
noise v(out) vin lin 1 1meg 1meg
let vn_1mhz_nv = inoise_spectrum*1e9
print vn_1mhz_nv

* output noise over the filter's band
* the source resistor is noiseless, so this is the follower's own noise with its bias and loads
noise v(out) vin dec 40 1k 10meg
let vn_int_uvrms = onoise_total*1e6
print vn_int_uvrms
setplot previous
wrdata buffer_noise.txt inoise_spectrum

* idle current before the tone
tran 2n 25u 0 2n
meas tran idd_avg avg i(vdd) from=3u to=5u
let idd_ua = -idd_avg*1e6
print idd_ua

* harmonics 2 to 5 over the last two periods
* the last sample is left out so that the window holds exactly two periods
linearize out
let t = time[7500,12499]
let y = v(out)[7500,12499]
let w = 2*pi*200e3
let p1 = mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2
let h2 = mean(y*cos(2*w*t))^2 + mean(y*sin(2*w*t))^2
let h3 = mean(y*cos(3*w*t))^2 + mean(y*sin(3*w*t))^2
let h4 = mean(y*cos(4*w*t))^2 + mean(y*sin(4*w*t))^2
let h5 = mean(y*cos(5*w*t))^2 + mean(y*sin(5*w*t))^2
let thd_db = 10*log10((h2 + h3 + h4 + h5)/p1)
print thd_db

* class-a margin at the positive peak
* m10 sources the load current and m9 takes the rest, so their difference is the load's
alter vin dc=0.2
op
let i_source = @m.xbuf.xm10.msky130_fd_pr__pfet_01v8_lvt[id]
let i_sink = @m.xbuf.xm9.msky130_fd_pr__nfet_01v8[id]
let class_a_margin = i_source/(i_source - i_sink)
print class_a_margin

* least vds - vdsat over the signal path at both ends of the swing
* each op is a new plot, so the vectors are made and printed inside the loop
foreach end 0.2 -0.2
  alter vin dc=$end
  op
  let margin = vector(11)
  let margin[0] = abs(@m.xbuf.xm0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xm0.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[1] = abs(@m.xbuf.xm1.msky130_fd_pr__nfet_05v0_nvt[vds]) - abs(@m.xbuf.xm1.msky130_fd_pr__nfet_05v0_nvt[vdsat])
  let margin[2] = abs(@m.xbuf.xm2.msky130_fd_pr__nfet_05v0_nvt[vds]) - abs(@m.xbuf.xm2.msky130_fd_pr__nfet_05v0_nvt[vdsat])
  let margin[3] = abs(@m.xbuf.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[4] = abs(@m.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[5] = abs(@m.xbuf.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[6] = abs(@m.xbuf.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[7] = abs(@m.xbuf.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xm7.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[8] = abs(@m.xbuf.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xm8.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[9] = abs(@m.xbuf.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[10] = abs(@m.xbuf.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if $end > 0
    let headroom_high_mv = vecmin(margin)*1e3
    print headroom_high_mv
  else
    let headroom_low_mv = vecmin(margin)*1e3
    print headroom_low_mv
  end
end
.endc
.end
