.subckt bias VDD VSS IBA1 IBB1 IBA2 IBB2 IBA3 IBB3 IBUF

* beta multiplier
xmn1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA near strong inversion, long for low gds
xmn2 dn2 vn vs VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.9 pd=17.2 ps=18.4 $ four fingers of xmn1, k = 4
xkn2 vp vref dn2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ cascode on vref, so VDD no longer reaches xmn2
xrs vs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=58.8 $ about 14 kohm sets 5 uA at tt
xmp1 dp1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output unit, so the copies match
xkp1 vn vcp dp1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds vds of xmp1 at that of the outputs
xmp2 dp2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output unit
xkp2 vp vcp dp2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide-swing diode, same as output cascodes

* start-up
* st follows VDD through the weak pull-up until vn carries current, and xms1 pulls vp down
* meanwhile. It is a dc path, so a slow ramp starts the loop as well as a fast one. Pulling
* vp down also raises vref through xmc, which xkn2 needs before the core can conduct.
xms1 vp st VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ low vt and wide, acts from about 0.3 V of VDD
xms5 vcp st VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the cascodes during the kick
xms2 su VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, three longest devices in series
xms4 sv VSS su VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up
xms6 st VSS sv VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, under 1 uA static
xms3 st vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of xmn1, releases at about a third of the final current

* cascode bias
xmnb vcp vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of xmn1
xmpb vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ narrow, keeps the output devices 70 mV or more into saturation

* reference voltage
* vbe falls about 2 mV/K and the constant-gm current on xra rises with temperature,
* so their sum near 1.1 V holds v/r within 5% of the poly resistors over the corners.
xmc dc vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half unit, 2.5 uA
xkc vref vcp dc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half cascode
xra vref ve VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ about 150 kohm, 0.37 V of rising term
xq VSS VSS ve sky130_fd_pr__pnp_05v5_W3p40L3p40 $ large emitter, low current density

* v/r loop
xmt tail vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn1, 5 uA tail for slew at start-up
xmi1 og vref tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt leaves the tail 0.3 V at 1.1 V in
xmi2 ld vfb tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmi1
xml2 ld ld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xml1 og ld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmr dr og VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output unit, 5 uA
xmrc vfb vcp dr VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cascode as the outputs
xrr vfb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ about 205 kohm, 5 uA at tt
xcc og cz sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF miller
xrz cz vfb VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm, cancels the right-half-plane zero

* constant-gm outputs
* each gate goes through its own rc of about 0.15 us, which is as slow as the start-up
* time allows.
xra1 vp ga1 VSS sky130_fd_pr__res_high_po w=0.35 l=520 $ about 480 kohm
xca1 ga1 VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF
xiba1 da1 ga1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=33.2 ps=66.4 $ two units, 10 uA
xka1 IBA1 vcp da1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=2.32 pd=33.2 ps=16.58 $ short cascode, small gate load on vcp

xra2 vp ga2 VSS sky130_fd_pr__res_high_po w=0.35 l=520 $ about 480 kohm
xca2 ga2 VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF
xiba2 da2 ga2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=33.2 ps=66.4 $ two units, 10 uA
xka2 IBA2 vcp da2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=2.32 pd=33.2 ps=16.58 $ cascode

xra3 vp ga3 VSS sky130_fd_pr__res_high_po w=0.35 l=520 $ about 480 kohm
xca3 ga3 VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF
xiba3 da3 ga3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=33.2 ps=66.4 $ two units, 10 uA
xka3 IBA3 vcp da3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=2.32 pd=33.2 ps=16.58 $ cascode

xrau vp gu VSS sky130_fd_pr__res_high_po w=0.35 l=520 $ about 480 kohm
xcau gu VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF
xibuf du gu VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=33.2 ps=66.4 $ two units, 10 uA
xkau IBUF vcp du VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=2.32 pd=33.2 ps=16.58 $ cascode

* v/r outputs
xrb1 og gb1 VSS sky130_fd_pr__res_high_po w=0.35 l=320 $ about 300 kohm
xcb1 gb1 VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
xibb1 db1 gb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=33.2 ps=66.4 $ two units of xmr, 10 uA
xkb1 IBB1 vcp db1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=2.32 pd=33.2 ps=16.58 $ cascode

xrb2 og gb2 VSS sky130_fd_pr__res_high_po w=0.35 l=320 $ about 300 kohm
xcb2 gb2 VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
xibb2 db2 gb2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=3 ad=9.28 as=9.28 pd=66.4 ps=66.4 $ three units, 15 uA
xkb2 IBB2 vcp db2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ cascode

xrb3 og gb3 VSS sky130_fd_pr__res_high_po w=0.35 l=320 $ about 300 kohm
xcb3 gb3 VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
xibb3 db3 gb3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=33.2 ps=66.4 $ two units of xmr, 10 uA
xkb3 IBB3 vcp db3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=2.32 pd=33.2 ps=16.58 $ cascode

.ends bias
