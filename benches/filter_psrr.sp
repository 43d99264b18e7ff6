athryx filter rejection from VDD and from VCM to OUT at one trim code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../cells/ccii.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/trimcap.spice
.include ../cells/integrator.spice
.include ../cells/invamp.spice
.include ../cells/athryx_lpf.spice

* trim code and its bits
.param code=3
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}

* supply, and vcm through 10 ohm, each rippled in its own sweep
vsupply vdd 0 dc {vdd} ac 1
vcommon vcm_source 0 dc {vdd/2} ac 0
rcommon vcm_source vcm 10

* quiet input and trim pins through 1 kohm
vinput in_source 0 dc {vdd/2}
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
ac dec 50 1k 100meg
wrdata filter_psrr.txt v(out) v(vdd)
alter vsupply ac = 0
alter vcommon ac = 1
ac dec 50 1k 100meg
wrdata filter_psrr_vcm.txt v(out) v(vcm)
.endc
.end
