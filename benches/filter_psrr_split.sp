athryx filter supply rejection with each block on its own VDD, at one trim code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../cells/ccii.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/trimcap.spice
.include ../cells/invamp.spice

* copies of cells/integrator.spice and cells/athryx_lpf.spice with every block's VDD on a pin of its own
.subckt integrator_split VDD_CONVEYOR VDD_BANK VSS VCM Y Z IBA IBB T0 T1 T2 rlength=22.01 rwidth=2.85 cnom=42.4
xconveyor VDD_CONVEYOR VSS Y x x Z IBA IBB ccii
xr x VCM VSS sky130_fd_pr__res_high_po w={rwidth} l={rlength}
xbank Z VDD_BANK VSS T0 T1 T2 trimcap cnom={cnom}
cw_x x VSS 20f
.ends integrator_split

.subckt athryx_lpf_split VDD_CCII1 VDD_CCII2 VDD_CCII3 VDD_BUFFER VDD_BIAS VDD_BANKS VSS VCM IN OUT TRIM0 TRIM1 TRIM2
xintegrator1 VDD_CCII1 VDD_BANKS VSS VCM IN n1 iba1 ibb1 TRIM0 TRIM1 TRIM2 integrator_split rlength=44.84 rwidth=5.73 cnom=42.4
xintegrator2 VDD_CCII2 VDD_BANKS VSS VCM n1 n2 iba2 ibb2 TRIM0 TRIM1 TRIM2 integrator_split rlength=14.95 cnom=30
xinvamp VDD_CCII3 VSS VCM OUT n1 iba3 ibb3 invamp rlength=45.18 rwidth=5.73
xrq n2 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=14.56
xbuffer VDD_BUFFER VSS n2 OUT OUT ibuf buffer
xbias VDD_BIAS VSS iba1 ibb1 iba2 ibb2 iba3 ibb3 ibuf bias
cw_n1 n1 VSS 80f
cw_n2 n2 VSS 80f
cw_out OUT VSS 40f
.ends athryx_lpf_split

* trim code and its bits
.param code=3
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}

* one supply a block, each rippled in its own sweep
vccii1 vdd_ccii1 0 dc {vdd} ac 0
vccii2 vdd_ccii2 0 dc {vdd} ac 0
vccii3 vdd_ccii3 0 dc {vdd} ac 0
vbuffer vdd_buffer 0 dc {vdd} ac 0
vbias vdd_bias 0 dc {vdd} ac 0
vbanks vdd_banks 0 dc {vdd} ac 0

* quiet vcm through 10 ohm, input and trim pins through 1 kohm
vcommon vcm_source 0 dc {vdd/2}
rcommon vcm_source vcm 10
vinput in_source 0 dc {vdd/2}
rinput in_source in 1k
vtrim0 trim0_source 0 dc {bit0*vdd}
vtrim1 trim1_source 0 dc {bit1*vdd}
vtrim2 trim2_source 0 dc {bit2*vdd}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k

xdut vdd_ccii1 vdd_ccii2 vdd_ccii3 vdd_buffer vdd_bias vdd_banks 0 vcm in out trim0 trim1 trim2 athryx_lpf_split

* adc sampling network: 100 ohm and 2 pF
xsample_resistor out sample 0 sky130_fd_pr__res_high_po w=10 l=1.78
xsample_capacitor sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach block ccii1 ccii2 ccii3 buffer bias banks
  alter v$block ac = 1
  ac dec 10 1k 100meg
  wrdata filter_psrr_split_{$block}.txt v(out)
  alter v$block ac = 0
  destroy all
end
.endc
.end
