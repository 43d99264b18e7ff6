.subckt buffer VDD VSS INP OUT FB IB

* bias references
xmb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 10 uA termination, long for matching
xmb4 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter unit for the cascode bias
xmb5 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow diode, length splits the fold headroom between m3 and m5 at ff_hot
xmb7 vbn vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of mb5, so the sinks follow the pair's constant-gm current
xmb6 vbn vbn s6b VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a sixth of m7 and m8
xr6b s6b VSS VSS sky130_fd_pr__res_high_po w=0.69 l=168.49 ; 80k, six times r7

* output source reference
* xmb2 is a native device on the ib diode, so its current is the gap between the two
* thresholds over xrb2. The gap grows at the slow and cold corners where the constant-gm
* current falls, so m10 stays between 1.5 and 1.9 times the peak load current over the corners.
xmb2 vbp IB sb2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; native, 5 uA at tt, the longest l the model covers
xrb2 sb2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=252.23 ; 120k, res_high_po like the load resistor so the current follows it
xmb3 vbp vbp sref VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pmos reference at 5 uA, a 25th of m10
xrref VDD sref VSS sky130_fd_pr__res_high_po w=1.41 l=102.84 ; 24k, 0.12 V drop leaves xmb2 in saturation at ss_cold

* gate filters
* the tail copies ib 14 times and m10 copies the reference 25 times, and their noise leaks to
* OUT through the fold's common-mode imbalance and the finite loop gain, so each gate goes
* through its own rc of about 0.3 us
xrf0 IB ib0 VSS sky130_fd_pr__res_high_po w=0.35 l=321.17 ; 300k, no dc current
xcf0 ib0 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, a larger one buys little against its own kT/C
xrf10 vbp vb10 VSS sky130_fd_pr__res_high_po w=0.35 l=321.17 ; 300k, as rf0
xcf10 vb10 VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, as cf0

* input pair
* a 5 V native pair, because the 3.3 V one keeps only 0.05 V of vgs at ff and 105 C and left
* saturation at the positive peak with 1.62 V. This one sits 0.12 V higher at every corner.
xm0 tail ib0 VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; 14x unit, 140 uA, the largest share of the supply
xm1 f1 FB tail VSS sky130_fd_pr__nfet_05v0_nvt w=240 l=0.9 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 ; 5 V native at its shortest l, gm/id near 25 at tt for noise
xm2 f2 INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=240 l=0.9 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 ; as m1

* folding mirror and cascodes
xm3 f1 d7 s3 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; 84 uA, l = 0.6 for the vth that m5's room takes at ff_hot, w for a low vdsat
xm4 f2 d7 s4 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; as m3
xr3 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.4 ; 2k, 0.17 V drop, more leaves m3 no headroom at ss_hot
xr4 VDD s4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.4 ; as r3
xm5 d7 vcp f1 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; moderate inversion, wide for the fold pole and a low vdsat
xm6 o1 vcp f2 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; as m5
xm7 d7 vbn s7 VSS sky130_fd_pr__nfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 14 uA sink, large area against flicker, wide for o1 headroom at ff_hot
xm8 o1 vbn s8 VSS sky130_fd_pr__nfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; as m7
xr7 s7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.15 ; 13.3k, 0.18 V drop
xr8 s8 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.15 ; as r7

* output stage
xm9 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; 2.1 mS against 2 pF and R3, wider loads o1 and costs margin
xm10 OUT vb10 s10 VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 ; 25x mb3, 125 uA, 1.49x the peak load at ss_cold
xr10 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=2.96 ; 960 ohm, rref / 25

* compensation
xcca o1 cz sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; half of 3.2 pF, two plates within the generator's 30 um, sized for slow devices against low-rc passives at 105 c
xccb o1 cz sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; as cca
xrz cz OUT VSS sky130_fd_pr__res_high_po w=2.85 l=10 ; 1.3k, with 1.6k the 5 V pair's larger gm held the loop gain above 1 out to 170 mhz

* wire estimates
cw_f1 f1 VSS 10f
cw_f2 f2 VSS 10f
cw_d7 d7 VSS 10f
cw_o1 o1 VSS 10f

.ends buffer
