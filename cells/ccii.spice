.subckt ccii VDD VSS Y X XS Z IBA IBB

* first-stage bias from iba
* iba reference diode, 2 uA per um
xmb1 IBA IBA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 32 uA tail, sits 0.4 V or more above vss at the bottom of y
xmtail tail IBA VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 3 uA into the folding-source diode
xmb2 pbias IBA VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1:9 to the folding sources
xmpb pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2 uA cascode-bias branches
xmb3 pcasc IBA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode: leaves about vdsat + 65 mV across the folding sources
xmpc pcasc pcasc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 uA cascode-bias branches
xmb4 pcasc2 IBA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weaker still: m6 and m8 keep 0.35 V at idle for the positive current peak
xmpc2 pcasc2 pcasc2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1.5 uA
xmp4 ncasc pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* long diode: about 1.1 V for the load cascodes
xmnc ncasc ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1.5 uA
xmp5 ocasc pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* output cascode bias, one resistor drop above a diode, like the sinks below it
xmoc ocasc ocasc ocsource VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xroc ocsource VSS VSS sky130_fd_pr__res_high_po w=0.5 l=130

* input pair, native so that the tail keeps its headroom at the bottom of y
* weak inversion at 16 uA for gm
xm1 fold1 Y tail VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* matched to xm1
xm2 fold2 XS tail VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* folding sources and cascodes
* 27 uA, vdsat 0.13 V for the room under m6's gate
xm3 fold1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=54 l=1 nf=4 ad=7.83 as=11.745 pd=55.16 ps=82.74
* matched to xm3
xm4 fold2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=54 l=1 nf=4 ad=7.83 as=11.745 pd=55.16 ps=82.74
* l of 1 um for gain: at 0.5 um gm ro was 20
xm5a first pcasc fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* matched to xm5a
xm5b mirror pcasc fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* degenerated nmos load
* load cascode at 6 uA
xm11a first ncasc load1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xm11a
xm11b mirror ncasc load2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long and degenerated to keep its noise off the input
xm10a load1 mirror deg1 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to xm10a
xm10b load2 mirror deg2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr10a deg1 VSS VSS sky130_fd_pr__res_high_po w=1 l=60
xr10b deg2 VSS VSS sky130_fd_pr__res_high_po w=1 l=60

* miller compensation
* the large series resistor puts a zero near the unity-gain frequency and buys about
* 15 degrees. mim is used, so the tt zx target is kept 10% lower for its +12% corner.
xcc first comp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrz comp X VSS sky130_fd_pr__res_high_po w=1 l=35

* x stack
* 121 uA, gm about 1 mS: enough for zx, no more because its noise reaches z
xm6 xtop first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* wide for low vdsat at the positive peak, l of 0.7 um so that yzy stays near 2 uS
xm6c X pcasc2 xtop VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.7 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
* wide for low vdsat at the bottom of x
xm7c X ocasc xbottom VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
* 12 x the reference, 1.6 times the 75 uA peak; l of 1 um for its flicker noise
xm7 xbottom IBB xdeg VSS sky130_fd_pr__nfet_01v8 w=72 l=1 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74
xr7 xdeg VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.7

* z stack, a copy of the x stack
* copy of xm6
xm8 ztop first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* copy of xm6c
xm8c Z pcasc2 ztop VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.7 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
* copy of xm7c
xm9c Z ocasc zbottom VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
* copy of xm7
xm9 zbottom IBB zdeg VSS sky130_fd_pr__nfet_01v8 w=72 l=1 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74
xr9 zdeg VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.7

* ibb reference, degenerated like the sinks
* one twelfth of xm7c
xmrc IBB ocasc rbottom VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* one twelfth of xm7
xmr rbottom IBB rdeg VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrr rdeg VSS VSS sky130_fd_pr__res_high_po w=2.85 l=127.5

* bias decoupling, mos gate capacitors of about 0.8 pF
* holds the cascode gates against the fold nodes
xcdp VDD pcasc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* holds m6c and m8c against xtop and ztop
xcdp2 VDD pcasc2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* load cascode gates
xcdn VSS ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* output cascode gates
xcdo VSS ocasc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ccii
