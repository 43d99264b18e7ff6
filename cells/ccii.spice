.subckt ccii VDD VSS Y X XS Z IBA IBB

* first-stage bias
* iba reference diode, 1 um fingers like every mirror copy of it
xmb1 IBA IBA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=0.87 as=1.16 pd=7.74 ps=10.32
* 32 uA tail
xmtail tail IBA VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
* 4 uA into the folding-source diode
xmb2 pbias IBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* 1:7.5 to the folding sources
xmpb pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 ad=2.09 as=2.09 pd=14.98 ps=14.98
* 2 uA
xmb3 pcasc IBA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode, about vdsat + 60 mV across the folding sources
xmpc pcasc pcasc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 uA
xmb4 pcasc2 IBA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* m6c's current density, so that m6 and m8 keep the resistor drop whatever the corner
xmpc2 pcasc2 pcasc2 pcsource VDD sky130_fd_pr__pfet_01v8_lvt w=2.7 l=0.7 ad=0.783 as=0.783 pd=5.98 ps=5.98
xrpc2 VDD pcsource VSS sky130_fd_pr__res_high_po w=0.5 l=322
* 1.7 uA
xmp4 ncasc pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* long diode, about 1.1 V for the load cascodes
xmnc ncasc ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1.7 uA through xrd into the ibb reference
xmp5 ocasc pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output cascode gates sit 0.2 V above the sink gates. a diode here did not follow the
* sinks' threshold at ss_cold and left them 0.2 V into triode.
xrd ocasc IBB VSS sky130_fd_pr__res_high_po w=0.5 l=172

* input pair, native so that the tail keeps its headroom at the bottom of y
* weak inversion at 16 uA
xm1 fold1 Y tail VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* matched to xm1
xm2 fold2 XS tail VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* folding sources and cascodes
* 30 uA, vdsat 0.13 V for the room under m6's gate
xm3 fold1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=54 l=1 nf=4 ad=7.83 as=11.745 pd=55.16 ps=82.74
* matched to xm3
xm4 fold2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=54 l=1 nf=4 ad=7.83 as=11.745 pd=55.16 ps=82.74
* l of 1 um for gain, gm ro was 20 at 0.5 um
xm5a first pcasc fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* matched to xm5a
xm5b mirror pcasc fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* degenerated nmos load
* load cascode at 14 uA
xm11a first ncasc load1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xm11a
xm11b mirror ncasc load2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long and degenerated to keep its noise off the input
xm10a load1 mirror deg1 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to xm10a
xm10b load2 mirror deg2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr10a deg1 VSS VSS sky130_fd_pr__res_high_po w=1 l=30
xr10b deg2 VSS VSS sky130_fd_pr__res_high_po w=1 l=30

* miller compensation
* the series resistor puts a zero near the unity-gain frequency and buys about 15 degrees.
* the capacitor is mim, so the tt zx target is kept 10% lower for its +12% corner.
xcc first comp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrz comp X VSS sky130_fd_pr__res_high_po w=1 l=26

* x stack
* 115 uA, gm about 1 mS, enough for zx and no more because its noise reaches z
xm6 xtop first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* wide for low vdsat at the positive peak, l of 0.7 um to hold yzy near 2 uS
xm6c X pcasc2 xtop VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.7 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
* wide for low vdsat at the bottom of x
xm7c X ocasc xbottom VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
* 10.2 x the reference current, l of 1 um for flicker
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

* output-stage reference
* ibb plus xmp5's 1.7 uA, so the sinks get 115 uA at ibb = 10 uA
* density of xm7c
xmrc IBB ocasc rbottom VSS sky130_fd_pr__nfet_01v8 w=3.53 l=0.5 ad=1.02 as=1.02 pd=7.64 ps=7.64
* density of xm7, degenerated to the same drop
xmr rbottom IBB rdeg VSS sky130_fd_pr__nfet_01v8 w=7.07 l=1 ad=2.05 as=2.05 pd=14.72 ps=14.72
xrr rdeg VSS VSS sky130_fd_pr__res_high_po w=2.85 l=98

* bias decoupling, gate capacitors of about 0.8 pF
* cascode gates against the fold nodes
xcdp VDD pcasc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* m6c and m8c gates against xtop and ztop
xcdp2 VDD pcasc2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* load cascode gates
xcdn VSS ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* output cascode gates
xcdo VSS ocasc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ccii
