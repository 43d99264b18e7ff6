.subckt ccii VDD VSS Y X XS Z IBA IBB

* first-stage bias
xmb1 IBA IBA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; iba reference diode, 1 um fingers like every copy of it
xmtail tail IBA VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28 ; 60 uA, 30 uA a side for the input noise and zx
xmb2 pbias IBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 4 uA, the folding sources' share that carries the tail
xmb5 pbias IBB branchdeg VSS sky130_fd_pr__nfet_01v8 w=1.21 l=2 ad=0.3509 as=0.3509 pd=3 ps=3 ; 0.9 uA copy of xmr, the v/r share that becomes the 10 uA cascode branch
xrb5 branchdeg VSS VSS sky130_fd_pr__res_high_po w=0.69 l=441.92 ; xrr scaled to the same drop

* the diode is cascoded like xm3 so that the 1:8 copy holds at any vds3. without it
* the branch current fell to 2 uA at ss_cold.
xmpb pdiode pbias VDD VDD sky130_fd_pr__pfet_01v8 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; one eighth of xm3, regular vth so that pbias leaves xm3 its vds
xmpbc pbias pcasc pdiode VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; current density of xm5a

* vds of the folding sources is a v/r current times a poly resistor, 0.18 V at tt and
* ff_hot. a plain diode gave 0.31 V at ff_hot and pushed xm5a into triode.
xmb3 pcasc IBB pcascdeg VSS sky130_fd_pr__nfet_01v8 w=2.42 l=2 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 ; 1.8 uA copy of xmr
xrb3 pcascdeg VSS VSS sky130_fd_pr__res_high_po w=0.69 l=221.15 ; xrr scaled to the same drop
xmpc pcasc pcasc pcascsource VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; current density of xm5a
xrpc VDD pcascsource VSS sky130_fd_pr__res_high_po w=0.69 l=219 ; 104 kohm, set so that xm3 and xm5a share the fold's room at ff_hot

* stack-top replica
* xr6r, xm6r and xm6cr copy xr6, xm6 and xm6c at 1/19 of the stack's current, with both
* gates on pcasc2 as in a wide-swing cascode bias. xm6r runs in triode, and the long xm6cr
* sits higher on its curve than xm6c, which puts m6 about 0.1 V past vdsat at every corner
* and gives m6c and m8c the rest.
xmrs pcasc2 IBB rsdeg VSS sky130_fd_pr__nfet_01v8 w=14.14 l=2 nf=1 ad=4.1006 as=4.1006 pd=28.86 ps=28.86 ; half of xmr, the stack's current over 19
xrrs rsdeg VSS VSS sky130_fd_pr__res_high_po w=0.69 l=78 ; twice xrr, the same drop
xr6r VDD s6r VSS sky130_fd_pr__res_high_po w=2.85 l=37.15 ; the array's five strips as one, with one pair of heads about 19 x xr6
xm6r d6r pcasc2 s6r VDD sky130_fd_pr__pfet_01v8_lvt w=8.44 l=2 nf=1 ad=2.4476 as=2.4476 pd=17.46 ps=17.46 ; xm6's w/l over 19, 17 um2, long for matching
xm6cr pcasc2 pcasc2 d6r VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long, 32 um2, sets how the room is split

xmp4 ncasc pbias VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 1.1 uA
xmnc ncasc ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long diode, about 1.1 V for the load cascodes, so xm10a keeps its room at ff_cold
xmp5 ocasc pbias VDD VDD sky130_fd_pr__pfet_01v8 w=11.9 l=1 ad=3.451 as=3.451 pd=24.38 ps=24.38 ; 1.8 uA through xrd into the ibb reference

* output cascode gates sit about 0.28 V above the sink gates. a diode here did not follow
* the sinks' threshold at ss_cold and left them 0.2 V into triode.
xrd ocasc IBB VSS sky130_fd_pr__res_high_po w=0.69 l=316 ; 150 kohm

* input pair, native so that the tail keeps its headroom at the bottom of y
xm1 fold1 Y tail VSS sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; weak inversion, longest l of the native bin and 43 um2 for flicker
xm2 fold2 XS tail VSS sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; matched to xm1

* folding sources and cascodes
xm3 fold1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=280 l=1 nf=14 ad=40.6 as=46.4 pd=284.06 ps=324.64 ; 40 uA, regular vth and wide for vdsat 0.1 V at ff_hot under xm5a
xm4 fold2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=280 l=1 nf=14 ad=40.6 as=46.4 pd=284.06 ps=324.64 ; matched to xm3
xm5a first pcasc fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 10 uA branch, wide for a low vdsat at ff_hot
xm5b mirror pcasc fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; matched to xm5a

* degenerated nmos load
xm11a first ncasc load1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; load cascode, short for the mirror pole, and the compensation current's path
xm11b mirror ncasc load2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xm11a
xm10a load1 mirror deg1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small gates for the mirror pole, degenerated for noise
xm10b load2 mirror deg2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xm10a
xr10a deg1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42 ; 10 kohm, 0.1 V at 10 uA
xr10b deg2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42 ; matched to xr10a

* cascode compensation
* cc returns x to the source of the load cascode, so only the first node's own
* capacitance sets zx at 2 mhz and cc can be sized for margin. into fold1 instead, gm1's
* current reaches x through cc and the loop gain flattens near 0 db.
xcc load1 X sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 2.5 pF. 0.8 pF left 23 degrees at ff_hot once the layout's wire load was added

* x stack
xm6 xtop first s6 VDD sky130_fd_pr__pfet_01v8_lvt w=68 l=0.85 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; 112 uA at tt. l of 0.85 um and 58 um2 against its flicker, which reaches z unsuppressed
xr6_1 VDD s6 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43 ; 247 ohm, four of the array's 990 ohm strips in parallel, a short drop that leaves m6 its room at the positive peak
xr6_2 VDD s6 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xr6_3 VDD s6 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xr6_4 VDD s6 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xm6c X pcasc2 xtop VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22 ; wide and short for vdsat 0.08 V, so m6 keeps its room
xm7c X ocasc xbottom VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 ; wide for low vdsat at the bottom of x
xm7 xbottom IBB xdeg VSS sky130_fd_pr__nfet_01v8 w=268 l=2 nf=16 ad=38.86 as=43.7175 pd=272.64 ps=306.72 ; 9.48 x xmr, l of 2 um and 536 um2 for flicker
xr7_1 xdeg r7_1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43 ; 2 kohm in two strips, 0.22 V, as much as the ibb pin and the bottom of x allow at ss_cold
xr7_2 r7_1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.43

* z stack, a copy of the x stack
xm8 ztop first s8 VDD sky130_fd_pr__pfet_01v8_lvt w=68 l=0.85 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; copy of xm6
xr8_1 VDD s8 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43 ; copy of xr6
xr8_2 VDD s8 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xr8_3 VDD s8 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xr8_4 VDD s8 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xm8c Z pcasc2 ztop VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22 ; copy of xm6c
xm9c Z ocasc zbottom VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 ; copy of xm7c
xm9 zbottom IBB zdeg VSS sky130_fd_pr__nfet_01v8 w=268 l=2 nf=16 ad=38.86 as=43.7175 pd=272.64 ps=306.72 ; copy of xm7
xr9_1 zdeg r9_1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43 ; copy of xr7
xr9_2 r9_1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.43

* output-stage reference
* ibb plus xmp5's 1.8 uA, so the sinks get 112 uA at ibb = 10 uA
xmrc IBB ocasc rbottom VSS sky130_fd_pr__nfet_01v8 w=7.06 l=0.5 ad=2.0474 as=2.0474 pd=14.7 ps=14.7 ; density of xm7c
xmr rbottom IBB rdeg VSS sky130_fd_pr__nfet_01v8 w=28.28 l=2 nf=2 ad=4.1006 as=8.2012 pd=28.86 ps=57.72 ; density of xm7, degenerated to the same drop
xrr_1 rdeg rr_1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43 ; 19 strips, 9.5 x xr7
xrr_2 rr_1 rr_2 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_3 rr_2 rr_3 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_4 rr_3 rr_4 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_5 rr_4 rr_5 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_6 rr_5 rr_6 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_7 rr_6 rr_7 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_8 rr_7 rr_8 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_9 rr_8 rr_9 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_10 rr_9 rr_10 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_11 rr_10 rr_11 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_12 rr_11 rr_12 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_13 rr_12 rr_13 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_14 rr_13 rr_14 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_15 rr_14 rr_15 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_16 rr_15 rr_16 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_17 rr_16 rr_17 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_18 rr_17 rr_18 VSS sky130_fd_pr__res_high_po w=2.85 l=7.43
xrr_19 rr_18 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.43

* bias decoupling, gate capacitors of about 0.8 pF
xcdp VDD pcasc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode gates against the fold nodes
xcdp2 VDD pcasc2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; m6c and m8c gates against xtop and ztop
xcdn VSS ncasc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; load cascode gates
xcdo VSS ocasc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; output cascode gates
.ends ccii
