.subckt buffer VDD VSS INP OUT FB IB

* bias references
xmb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 10 uA termination, long for matching
xmb2 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1x unit into the pmos reference
xmb3 vbp vbp sref VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; pmos reference, vov near 0.2 V like m10
xrref VDD sref VSS sky130_fd_pr__res_high_po w=1.41 l=85.5 ; 20k, 0.2 V drop, 15x r10
xmb4 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter unit for the cascode bias
xmb5 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow diode, sets f1 and f2 about 0.5 V below VDD
xmb7 vbn vbp s7b VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of mb3
xr7b VDD s7b VSS sky130_fd_pr__res_high_po w=1.41 l=172 ; 40k, twice rref
xmb6 vbn vbn s6b VSS sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half of m7 and m8
xr6b s6b VSS VSS sky130_fd_pr__res_high_po w=0.69 l=83.8 ; 40k, twice r7

* input pair
xm0 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 ; 8x unit, 80 uA
xm1 f1 FB tail VSS sky130_fd_pr__nfet_03v3_nvt w=120 l=0.9 nf=12 ad=17.4 as=20.3 pd=123 ps=144 ; native for the low end of INP, wide for gm/id near 21 and noise
xm2 f2 INP tail VSS sky130_fd_pr__nfet_03v3_nvt w=120 l=0.9 nf=12 ad=17.4 as=20.3 pd=123 ps=144 ; as m1

* folding mirror and cascodes
xm3 f1 d7 s3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 ; pmos mirror, low flicker, short for a fast d7 pole
xm4 f2 d7 s4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 ; as m3
xr3 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=16.1 ; 4k, 0.2 V drop cuts the mirror noise
xr4 VDD s4 VSS sky130_fd_pr__res_high_po w=1.41 l=16.1 ; as r3
xm5 d7 vcp f1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 ; weak inversion, gm well above the fold conductance
xm6 o1 vcp f2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 ; as m5
xm7 d7 vbn s7 VSS sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; 10 uA sink, large area against flicker
xm8 o1 vbn s8 VSS sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; as m7
xr7 s7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.4 ; 20k, gm r near 2
xr8 s8 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.4 ; as r7

* output stage
xm9 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 ; 2.5 mS against 2 pF and R3 for the second pole
xm10 OUT vbp s10 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=20 ad=17.4 as=19.1 pd=126 ps=138 ; 15x mb3, 150 uA, 1.45x the peak load at ss_cold
xr10 VDD s10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.58 ; 1.33k, rref / 15

* compensation
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=21 l=21 ; 0.88 pF, unity gain near 90 MHz
xrz cz OUT VSS sky130_fd_pr__res_high_po w=2.85 l=12 ; 1.5k, left-half-plane zero near 160 MHz

* wire estimates
cw_f1 f1 VSS 10f
cw_f2 f2 VSS 10f
cw_d7 d7 VSS 10f
cw_o1 o1 VSS 10f

.ends buffer
