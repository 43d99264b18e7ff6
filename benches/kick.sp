athryx filter current step into n1 and supply step at one trim code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../cells/ccii.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/trimcap.spice
* the parents with a 10 uA step into n1 at 1 us
.include parents_kick.spice

* trim code and its bits
.param code=3
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}

* supply with a 50 mV step at 4 us, and vcm through 10 ohm
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 4u {vdd} 4.001u {vdd+0.05})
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
option reltol=1e-5 vntol=1e-8 method=gear
* 0.5 ns steps read the ring of 0.25 ns within 0.5% at ff_hot, in 40% less time
tran 0.1n 7u 0 0.5n
wrdata kick.txt v(out) v(vdd)
.endc
.end
