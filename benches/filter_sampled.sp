athryx filter into a sampled adc input at one trim code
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

* tone peak at IN, about 0.4 Vpp at OUT
.param tone=0.2

* supply, and vcm through 10 ohm
vsupply vdd 0 dc {vdd}
vcommon vcm_source 0 dc {vdd/2}
rcommon vcm_source vcm 10

* input and trim pins through 1 kohm
vinput in_source 0 dc {vdd/2} sin({vdd/2} {tone} 200k)
rinput in_source in 1k
vtrim0 trim0_source 0 dc {bit0*vdd}
vtrim1 trim1_source 0 dc {bit1*vdd}
vtrim2 trim2_source 0 dc {bit2*vdd}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k

xdut vdd 0 vcm in out trim0 trim1 trim2 athryx_lpf

* adc clocks at 10 MS/s through 100 ohm, a driver sized for the switches' 1 pF of gates
* every 100 ns: track from 0 to 50 ns, hold to 60 ns, reset to vcm from 60 to 95 ns
vtrack track_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
vtrack_bar track_bar_source 0 pulse({vdd} 0 0 1n 1n 49n 100n)
vreset reset_source 0 pulse(0 {vdd} 60n 1n 1n 34n 100n)
rtrack track_source track 100
rtrack_bar track_bar_source track_bar 100
rreset reset_source reset 100
cw_track track 0 5f
cw_track_bar track_bar 0 5f
cw_reset reset 0 5f

* adc reference, from the system vcm through its own 10 ohm
radc_common vcm_source adc_vcm 10

* adc input: 100 ohm, a transmission gate and 2 pF, reset to its own vcm
* the static reference takes out the adc's switches and clocks and joins the series resistors to the capacitor
xseries_resistor_a out series 0 sky130_fd_pr__res_high_po w=5.73 l=2.24 ; 200 ohm, two in parallel make the 100
xseries_resistor_b out series 0 sky130_fd_pr__res_high_po w=5.73 l=2.24

* a transmission gate of low-threshold devices. With the body effect counted an nmos alone
* nearly turns off at the top of the swing, and at ss_cold a gate of standard devices leaves a
* dead band around vcm. From an ideal source their samples read 15.0 and 36.7 dB of sinad there.
xtrack_n series track sample 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8 ; wide, so that the lag hardly moves over the swing
xtrack_p series track_bar sample vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=16 ad=46.4 as=52.2 pd=329.3 ps=370.4 ; four times the nmos, for the hole mobility and its longer least l
xreset_n sample reset adc_vcm 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 ; low threshold, since vcm sits 0.81 V under its gate at 1.62 V
xsample_capacitor_a sample 0 sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74 ; 2 pF as the other decks' 31.62 um plate, in plates of at most 30 um
xsample_capacitor_b sample 0 sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xsample_capacitor_c sample 0 sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xsample_capacitor_d sample 0 sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* 1 us to settle, then 50 samples over one tone period
* the kicks need steps of 0.5 ns at most: at ff_hot 1 ns read 0.25 dB above 0.25 ns, and 0.5 ns 0.05 dB
save v(track) v(sample) v(out)
tran 0.5n 5.96u 0 0.5n
wrdata filter_sampled.txt v(track) v(sample) v(out)
.endc
.end
