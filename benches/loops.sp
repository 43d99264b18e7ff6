athryx filter loop gains at one trim code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../cells/ccii.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/trimcap.spice
* the parents with tian probes at every follower's feedback input, and the filter's loop
* opened for ac at ccii2's y
.include parents_loops.spice

* trim code and its bits
.param code=3
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}

* supply, and vcm through 10 ohm
vsupply vdd 0 dc {vdd}
vcommon vcm_source 0 dc {vdd/2}
rcommon vcm_source vcm 10

* input and trim pins through 1 kohm
vinput in_source 0 dc {vdd/2} ac 0
rinput in_source in 1k
vtrim0 trim0_source 0 dc {bit0*vdd}
vtrim1 trim1_source 0 dc {bit1*vdd}
vtrim2 trim2_source 0 dc {bit2*vdd}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k

xdut vdd 0 vcm in out trim0 trim1 trim2 athryx_lpf

* adc sampling network: 100 ohm and 2 pF
xsample_resistor out sample 0 sky130_fd_pr__res_high_po w=10 l=1.78
xsample_capacitor sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* the break must leave ccii2's y at the dc level of n1
op
wrdata loops_op.txt v(xdut.n1) v(xdut.y2_break)
destroy all

* each probe driven by voltage, then by current
* ccii1
alter @v.xdut.xintegrator1.vprobe[acmag] = 1
ac dec 20 1meg 1g
wrdata ccii1_v.txt v(xdut.xintegrator1.feedback_probe) i(v.xdut.xintegrator1.vprobe)
alter @v.xdut.xintegrator1.vprobe[acmag] = 0
destroy all
alter @i.xdut.xintegrator1.iprobe[acmag] = 1
ac dec 20 1meg 1g
wrdata ccii1_i.txt v(xdut.xintegrator1.feedback_probe) i(v.xdut.xintegrator1.vprobe)
alter @i.xdut.xintegrator1.iprobe[acmag] = 0
destroy all

* ccii2
alter @v.xdut.xintegrator2.vprobe[acmag] = 1
ac dec 20 1meg 1g
wrdata ccii2_v.txt v(xdut.xintegrator2.feedback_probe) i(v.xdut.xintegrator2.vprobe)
wrdata loops_break.txt v(xdut.y2_break) v(xdut.xintegrator2.feedback_probe)
alter @v.xdut.xintegrator2.vprobe[acmag] = 0
destroy all
alter @i.xdut.xintegrator2.iprobe[acmag] = 1
ac dec 20 1meg 1g
wrdata ccii2_i.txt v(xdut.xintegrator2.feedback_probe) i(v.xdut.xintegrator2.vprobe)
alter @i.xdut.xintegrator2.iprobe[acmag] = 0
destroy all

* ccii3
alter @v.xdut.xinvamp.vprobe[acmag] = 1
ac dec 20 1meg 1g
wrdata ccii3_v.txt v(xdut.xinvamp.feedback_probe) i(v.xdut.xinvamp.vprobe)
alter @v.xdut.xinvamp.vprobe[acmag] = 0
destroy all
alter @i.xdut.xinvamp.iprobe[acmag] = 1
ac dec 20 1meg 1g
wrdata ccii3_i.txt v(xdut.xinvamp.feedback_probe) i(v.xdut.xinvamp.vprobe)
alter @i.xdut.xinvamp.iprobe[acmag] = 0
destroy all

* buffer
alter @v.xdut.vprobe[acmag] = 1
ac dec 20 1meg 1g
wrdata buffer_v.txt v(xdut.feedback_probe) i(v.xdut.vprobe)
alter @v.xdut.vprobe[acmag] = 0
destroy all
alter @i.xdut.iprobe[acmag] = 1
ac dec 20 1meg 1g
wrdata buffer_i.txt v(xdut.feedback_probe) i(v.xdut.vprobe)
alter @i.xdut.iprobe[acmag] = 0
destroy all
.endc
.end
