.subckt trimcap TOP VDD VSS T0 T1 T2 cnom=42.4
* C = cnom (0.769 + 0.0785 code) with code = T0 + 2 T1 + 4 T2

* fixed part, four plates of equal size
xcfix1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.769*cnom*125)} l={sqrt(0.769*cnom*125)}
xcfix2 TOP VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.769*cnom*125)} l={sqrt(0.769*cnom*125)}
xcfix3 TOP VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.769*cnom*125)} l={sqrt(0.769*cnom*125)}
xcfix4 TOP VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.769*cnom*125)} l={sqrt(0.769*cnom*125)}

* switched units, bottom plates b0 b1 b2
xcu0 TOP b0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.0785*cnom*500)} l={sqrt(0.0785*cnom*500)}
xcu1a TOP b1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.0785*cnom*500)} l={sqrt(0.0785*cnom*500)}
xcu1b TOP b1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.0785*cnom*500)} l={sqrt(0.0785*cnom*500)}
xcu2a TOP b2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.0785*cnom*500)} l={sqrt(0.0785*cnom*500)}
xcu2b TOP b2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.0785*cnom*500)} l={sqrt(0.0785*cnom*500)}
xcu2c TOP b2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.0785*cnom*500)} l={sqrt(0.0785*cnom*500)}
xcu2d TOP b2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(0.0785*cnom*500)} l={sqrt(0.0785*cnom*500)}

* bottom-plate switches
* 12 um a unit keeps Ron C under 0.15 ns, about 0.1 degree of lead at 2 MHz
xs0 b0 on0 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
xs1 b1 on1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=26.32 ps=39.48
xs2 b2 on2 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=52.64 ps=65.8

* off units: the bottom plate is tied to the top plate, so an off unit carries no signal
* current. holding it at vcm through a 0.3 Mohm device put 9% of the node's admittance at
* 200 khz through that device's triode curve, -46.8 dB of thd at code 0.
* short and small: it carries only the off switch's junction current
xh0 b0 off0 TOP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1 b1 off1 TOP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2 b2 off2 TOP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local inverters, pin to off, off to on
* minimum-size pairs, the pins are static
xi0n off0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0p off0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xj0n on0 off0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj0p on0 off0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n off1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p off1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xj1n on1 off1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj1p on1 off1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n off2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p off2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xj2n on2 off2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xj2p on2 off2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire estimates
cw_top TOP VSS 40f
cw_b0 b0 VSS 10f
cw_b1 b1 VSS 15f
cw_b2 b2 VSS 25f
.ends trimcap
