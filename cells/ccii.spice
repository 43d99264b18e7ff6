.subckt ccii VDD VSS Y X XS Z IBA IBB

* first-stage bias
* iba reference diode, 1 um fingers like every mirror copy of it
xmb1 IBA IBA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=0.58 as=0.87 pd=5.16 ps=7.74
* 48 uA tail, 24 uA a side for the input noise and zx
xmtail tail IBA VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
* 4 uA, the folding sources' share that carries the tail
xmb2 pbias IBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* 1.5 uA copy of xmr, the v/r share that becomes the 7 uA cascode branch
xmb5 pbias IBB branchdeg VSS sky130_fd_pr__nfet_01v8 w=1.21 l=2 ad=0.3509 as=0.3509 pd=3 ps=3
* xrr scaled to 1.5 uA, the same drop
xrb5 branchdeg VSS VSS sky130_fd_pr__res_high_po w=0.69 l=441.92

* the diode is cascoded like xm3 so that the 1:6 copy holds at any vds3. without it
* the branch current fell to 2 uA at ss_cold.
* one sixth of xm3
xmpb pdiode pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* current density of xm5a
xmpbc pbias pcasc pdiode VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vds of the folding sources is the v/r current times a poly resistor, about 0.21 V at
* every corner. a plain diode gave 0.31 V at ff_hot and pushed xm5a into triode, while
* under 0.19 V xm3 leaves saturation and the first stage's gain falls at ff_hot.
* 2 uA copy of xmr
xmb3 pcasc IBB pcascdeg VSS sky130_fd_pr__nfet_01v8 w=2.42 l=2 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
* xrr scaled to 2 uA
xrb3 pcascdeg VSS VSS sky130_fd_pr__res_high_po w=0.69 l=221.15
* current density of xm5a
xmpc pcasc pcasc pcascsource VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 107 kohm
xrpc VDD pcascsource VSS sky130_fd_pr__res_high_po w=0.69 l=234.19

* vds of m6 and m8 follows 1 uA of iba and 2 uA of ibb through xrpc2. the mix gives
* 0.51 V at ss_cold and 0.74 V at ff_hot. m6 near triode at the signal peak gives most
* of the hd2, so m6 gets this room ahead of m6c.
* 1 uA
xmb4 pcasc2 IBA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 uA copy of xmr
xmb6 pcasc2 IBB pcasc2deg VSS sky130_fd_pr__nfet_01v8 w=2.49 l=2 ad=0.7221 as=0.7221 pd=5.56 ps=5.56
* xrr scaled to 2 uA
xrb6 pcasc2deg VSS VSS sky130_fd_pr__res_high_po w=0.69 l=214.77
* near m6c's density, l of 0.7 um adds the vsg that ss_cold's swing wants
xmpc2 pcasc2 pcasc2 pcsource VDD sky130_fd_pr__pfet_01v8_lvt w=2.66 l=0.7 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
* 240 kohm, room for m6 at the signal peak under its source resistor; the cascodes give it up
xrpc2 VDD pcsource VSS sky130_fd_pr__res_high_po w=0.69 l=524.67

* 1.7 uA
xmp4 ncasc pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
* long diode, about 1.1 V for the load cascodes
xmnc ncasc ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1.7 uA through xrd into the ibb reference
xmp5 ocasc pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18

* output cascode gates sit about 0.28 V above the sink gates. a diode here did not follow
* the sinks' threshold at ss_cold and left them 0.2 V into triode.
* 162 kohm
xrd ocasc IBB VSS sky130_fd_pr__res_high_po w=0.69 l=354.63

* input pair, native so that the tail keeps its headroom at the bottom of y
* weak inversion, longest l of the native bin and 43 um2 for flicker
xm1 fold1 Y tail VSS sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* matched to xm1
xm2 fold2 XS tail VSS sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* folding sources and cascodes
* 30 uA, wide for vdsat 0.16 V at ff_hot under m6's gate
xm3 fold1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
* matched to xm3
xm4 fold2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
* 7 uA branch, small for the fold pole
xm5a first pcasc fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* matched to xm5a
xm5b mirror pcasc fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* degenerated nmos load
* load cascode, short for the mirror pole, and the compensation current's path
xm11a first ncasc load1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to xm11a
xm11b mirror ncasc load2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* small gates for the mirror pole, degenerated for noise
xm10a load1 mirror deg1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xm10a
xm10b load2 mirror deg2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 9.8 kohm, 70 mV at 7 uA
xr10a deg1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.75
* matched to xr10a
xr10b deg2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.75

* cascode compensation
* cc returns x to the source of the load cascode, so only the first node's own
* capacitance sets zx at 2 mhz and cc can be sized for margin. into fold1 instead, gm1's
* current reaches x through cc and the loop gain flattens near 0 db.
* 0.8 pF, margin against the fold and mirror poles at ff_hot
xcc load1 X sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* x stack
* narrow for its noise and for a small first node, 0.64 mS, vsg 0.42 V at ff_hot and
* 0.2 i_out, vdsat 0.32 V at ss_cold peak
xm6 xtop first s6 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 0.5 kohm degenerates m6 against its noise at z; at 0.2 i_out, where zx is worst, gm r is small
xr6 VDD s6 VSS sky130_fd_pr__res_high_po w=2.85 l=3.1
* wide for vdsat 0.13 V at the positive peak, short for the x pole
xm6c X pcasc2 xtop VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
* wide for low vdsat at the bottom of x
xm7c X ocasc xbottom VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
* 10.2 x the reference current, l of 2 um and 288 um2 for flicker
xm7 xbottom IBB xdeg VSS sky130_fd_pr__nfet_01v8 w=144 l=2 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9
* 1.7 kohm, 0.2 V, as much as the ibb pin and the bottom of x allow at ss_cold
xr7 xdeg VSS VSS sky130_fd_pr__res_high_po w=2.85 l=14.91

* z stack, a copy of the x stack
* copy of xm6
xm8 ztop first s8 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* copy of xr6
xr8 VDD s8 VSS sky130_fd_pr__res_high_po w=2.85 l=3.1
* copy of xm6c
xm8c Z pcasc2 ztop VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
* copy of xm7c
xm9c Z ocasc zbottom VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
* copy of xm7
xm9 zbottom IBB zdeg VSS sky130_fd_pr__nfet_01v8 w=144 l=2 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9
* copy of xr7
xr9 zdeg VSS VSS sky130_fd_pr__res_high_po w=2.85 l=14.91

* output-stage reference
* ibb plus xmp5's 1.7 uA, so the sinks get 116 uA at ibb = 10 uA
* density of xm7c
xmrc IBB ocasc rbottom VSS sky130_fd_pr__nfet_01v8 w=3.53 l=0.5 ad=1.0237 as=1.0237 pd=7.64 ps=7.64
* density of xm7, degenerated to the same drop
xmr rbottom IBB rdeg VSS sky130_fd_pr__nfet_01v8 w=14.14 l=2 ad=4.1006 as=4.1006 pd=28.86 ps=28.86
* 10.2 x xr7
xrr rdeg VSS VSS sky130_fd_pr__res_high_po w=2.85 l=151.8

* bias decoupling, gate capacitors of about 0.8 pF
* cascode gates against the fold nodes
xcdp VDD pcasc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* m6c and m8c gates against xtop and ztop
xcdp2 VDD pcasc2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* load cascode gates
xcdn VSS ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* output cascode gates
xcdo VSS ocasc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
cw_x X VSS 10f
cw_z Z VSS 10f
cw_first first VSS 10f
cw_load1 load1 VSS 5f
cw_xtop xtop VSS 5f
.ends ccii
