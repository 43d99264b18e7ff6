Design notes
============

Failures met while the filter was built, each with its cause and the fix taken. Figures
of a failure on the way come from single runs of the named bench at the named corner
(`signoff sim ... --samples 0` or the same bench driver in a scratch folder) during design,
which are not kept. The sections up to Crossings are the first cut, on schematics, whose
final figures name run F2; the later sections are the drawn conveyor's, whose final
figures name run G1, with the conveyor extracted from its layout. The sections on the
model name run G2, which gives every figure of run G1 again, and the records named there.
The sections from Margins on name run G3, on the conveyor with the stack-top replica. Run
G4 is the same design with the buffer's Cc at 3.2 pF, and the README holds its table.

Conveyor
--------

- At ff_hot, Zx at 2 MHz read 544 ohm with 0.8 I_out forced into X and 37 ohm at 200 kHz
  with none (ccii_zx). The lvt M6 had only 0.25 V of source-gate voltage at 0.2 I_out, so
  the first stage's output sat 0.25 V under VDD and left the fold source xm3 and its
  cascode xm5a without room (xm5a had 0.07 V). The diode that set xm3's drain made it worse,
  since its drop grew to 0.31 V there. M6/M8 are W = 40, L = 0.8 um for 0.38 V at that
  point, xm3/xm4 are 120 um wide for 0.16 V of VDSAT, and xm3's drain voltage is a V/R
  current in a poly resistor (about 0.18 V at every corner): 98.8 ohm.
- The fold-source copy from the pbias diode lost current at xm3's small drain voltage. The
  diode is cascoded like xm3 (xmpbc), and part of the branch current comes from IBB, so it
  grows less with the constant-gm current at ff_hot. This also gave the local loop about 10
  degrees.
- The Z-port noise of the first cut was 18 units of 4kT/R white and 3000 units of flicker
  at 1 kHz (ccii_noise, tt), and the filter gave 88.7 uVrms at tt. The input pair went to
  W = 48, L = 0.9 um (the longest L that the native device's bins allow) with a 48 uA
  tail, the sinks to W = 144, L = 2 um over 1.7 kohm (0.2 V), and M6/M8 shrank: 12 and 1067
  units, 71 uVrms. M6/M8 now dominate, at about 2.4 white units each.
- With a 6.5 kohm Miller zero resistor the loop gain stayed flat past the zero and the
  follower loops inside the filter had 52.7 and 53.5 degrees at ff_cold (loops). A 5 kohm
  resistor gave 56.6 and 57.8 degrees there with Zx unchanged.
- Zx at ss_hot stayed near 150 ohm (limit 100). With M6 at 0.2 I_out, Zx(2 MHz) followed
  about w (Cc + C1) / (gm1 gm6), where C1 (the gates of M6 and M8 on the first stage's
  output) was larger than Cc, the MIM Cc was at its high corner and the beta multiplier's
  current, and with it gm1, was low at the res-high corner. M6/M8 at L = 0.5 um took ss_hot
  to 122.6 ohm but ff_hot to 183 to 249 ohm, by the headroom mechanism above.
- Cc now returns from X into the source of the load cascode xm11a (0.8 pF, no series
  resistor), so Zx follows about w C1 / (gm1 gm6) and the MIM corner leaves it. Cc into the
  fold node was unstable (-24 to +36 degrees): that node is only 1/gm of xm5a, and the
  pair's signal current reached X through Cc directly. With M6/M8 narrowed to 24 um, Zx is
  50 ohm at ss_hot and 53 at ff_hot, and the follower loops have 61 degrees or more.
- HD2 at ss_hot (-47.7 dB) came from M6 near the edge of saturation at the signal peak, not
  from Zx modulation: the new compensation alone left it unchanged. M6's drain was given
  more room from the cascodes' share (xrpc2).
- The filter's noise at ss_hot stayed at 82 uVrms (limit 80), with M6 and M8 the largest
  contributors in every conveyor (filter_noise). A 0.5 kohm source resistor on each
  degenerates them at the standing current and barely moves Zx, because the worst Zx is at
  0.2 I_out where gm6 R is small: 78.4 uVrms at ss_hot, Zx 53.5 ohm (run F2). It also cost
  M6 room at the peak (THD -48.9 dB at ss_hot), which xrpc2 at 240 kohm gives back (-51.6
  dB, run F2).
- The room for M6 comes out of the cascodes M6c/M8c. They now leave saturation at the ends
  of the swing (ccii_dc), Iz/Ix reaches 1.12 and Yzy 21 uS at ss_hot, and the passband
  gain moved from -0.06 to -0.16 dB at ff_hot (run F2). Every row of the five corners is
  still met, and this stands open in the pending list.
  The conveyor was re-sized for it afterwards (section "Conveyor re-sized for its swing
  and its layout").

Output buffer
-------------

- The loop probe first read a positive loop gain of -349 at DC. The bench's source
  returned to the VCM node, which OUT moves through R3 and VCM's 10 ohm, and that closed a
  second loop around INP. The source now returns to the mid-rail source itself.
- Plain pfet_01v8 (\|Vth\| about 1.0 V) left the folding sources in triode with 0.13 V across
  them. Every PMOS in the buffer is pfet_01v8_lvt.
- A small NMOS mirror at the bottom of the fold (W/L 2/1) gave 15 nV/rtHz, 7 nV of it
  flicker at 1 MHz, and degenerating it enough would have pulled its pole under the
  unity-gain frequency. The mirror moved to the degenerated PMOS folding sources and the
  bottom devices became plain degenerated sinks (10 nV/rtHz).
- A 5 uA PMOS reference lowered the output source's current by 4% through drain-voltage
  mismatch, and the class-A margin at ss_cold fell to 1.31. The reference is 10 uA.
- The first cut gave 26.8 uVrms at OUT from 1 kHz to 10 MHz at tt (buffer_ac, vn_int_uvrms),
  three quarters of it from the input pair. In the kit's native-device model the pair's
  thermal noise follows VDSAT/ID, so widening it gained only 5 to 10%. The tail went from 80
  to 140 uA and the pair from 120 to 240 um: 19.3 uVrms at tt, 24.5 at ss_hot.
- M10 copied the constant-gm current, so it carried twice the peak load at tt to keep 1.49
  times at ss_cold. Its reference is now a native device on the IB diode over a
  res_high_po, whose current grows at slow and cold corners with the threshold gap. M10
  takes 125 uA at tt and 1.49 to 1.93 times the peak load at every corner, and the current
  saved went to the pair.
- Noise on IB reached OUT through the tail (common-mode imbalance of the fold) and through
  M10, about 6 uV together. Each of the two gates has a 300 kohm, 1 pF filter.
- With the larger current M3/M4 entered triode at ss_hot and the unity-gain frequency fell
  to 50 MHz. R3/R4 are 2.2 kohm for about 0.18 V and M3/M4 are 36 um wide.
- M5 had no VDS margin at ff_hot in the first cut (-62 dB THD, 30 uV there). The vcp diode
  went from L = 2.5 to 1.8 um, which leaves M5 0.09 V.
- Once M10 stopped following the bias, the output pole fell against the unity gain at
  ff_hot. Cc went to 1.6 pF with Rz 2 kohm, the cascodes to 64 um at 14 uA, M9 to 30 um,
  and the sinks' bias now copies the vcp diode. The cost is lag at 2 MHz: 1.36 degrees at
  tt, 0.95 to 1.87 over the corners (was 1.25, 0.89 to 1.68).
- M8 had 0.02 V at o1 at ff_hot. The sinks are 24 um at L = 3 um, which also lowers their
  flicker noise.
- At ff, 105 C and 1.62 V the 3.3 V native input pair kept only 0.05 V of gate drive and
  left saturation at the positive peak (buffer_ac: VDS - VDSAT -21 mV, THD -43.7 dB), and
  a smaller drop on R3/R4 moved the squeeze onto the folding sources. The pair is a 5 V
  native device (nfet_05v0_nvt at its shortest L, 0.9 um), which sits about 0.12 V higher
  at every corner; the folding sources are 48 um at L = 0.6 um for the threshold that
  M5's room takes at ff_hot, over 2 kohm. buffer_ac prints the least VDS - VDSAT at both
  ends of the swing.
- The 5 V pair's larger gm held the loop gain above 1 out to 170 MHz with the 1.6 kohm zero
  resistor, which is now 1.3 kohm.
- The tail follows the beta multiplier's constant-gm current and Cc is MIM, so gm1/Cc goes
  as 1/(RC) of the passives, while the poles above the unity gain follow the devices. The
  loop is therefore fastest against its poles with slow devices and low-RC passives at 105 C
  and 1.62 V (a crossing, pm_buffer_crossed), where the zero's lead also sits highest. Cc is
  two MIM plates of 28 um (3.2 pF, within the generator's 30 um, FC7), which lowers the
  zero: 64.9 degrees there and 70.0 or more at the five corners (run G4).

Bias
----

- pfet_01v8 needs 1.2 V of VSG at 5 uA, which leaves no headroom at 1.62 V. Every mirror
  PMOS is pfet_01v8_lvt.
- A simple mirror from the core's PMOS diode gave 8% output error because the diode's VSD
  differs from the outputs'. The core pair is cascoded with the outputs' units and bias
  line.
- With a regular-Vt pull-up, the 10 ms ramp started the core from leakage before the
  start-up device conducted (near 1 V of VDD). The pull-up and the start-up NMOS are low-Vt.
- Start-up took 3.5 us at tt with large gate-filter capacitors and long cascodes. The
  filters went to 0.3 to 0.5 pF with larger resistors and the cascodes to L = 0.5 um: 1.4
  us.
- A 40 kohm nulling resistor left the V/R loop at -4 dB at 100 MHz. It is 20 kohm (about
  1/gm): 84 to 96 degrees of margin.
- The constant-gm outputs moved 2.4% for a 10% supply change through the drain of the
  multiplier's large NMOS. An NMOS cascode gated from the reference voltage cut it to 0.5%.
- An `op` after a ramped transient settled in the zero-current state, because the ramp
  source is 0 V at t = 0. Operating-point figures are taken from the transient's last point.

Trim bank and whole-filter benches
----------------------------------

- With 20 um hold devices on the off units, the whole filter had no operating point at
  ss_cold (singular matrix at the hold device's drain, gmin and source stepping failed). A
  12 um device converges at every corner and still costs the node under 1% of its
  admittance.
- The conveyors' loop gains measured inside the filter start below 1 at low frequency,
  because the filter's own loop passes through each probe, and rise through 1 near the
  cutoff. The phase margin is therefore taken at the falling crossings only, the worst of
  them.
- ngspice names a MOSFET's noise totals with dots (onoise_total.m...) and a resistor's with
  underscores (onoise_total_r...). The first contributor list showed resistors only and
  missed four fifths of the noise; both forms are read now.
- FC3: with the filter's loop broken at CCII2's Y by 500 kohm and 40 pF for ac, the
  break still passed part of the loop's signal at 100 kHz. It is 1 Mohm and 1 nF, the
  sweep starts at 1 MHz, and the bench refuses a break that moves CCII2's Y by more than
  1 uV at dc or lets more than 5% through (loops prints break_offset_uv and
  outer_loop_share_pct; 1.08% at ff_hot).
- The kick's overshoot read a step in a flat record from floating-point rounding of the
  levels; a step must now stand 10 times above the baseline's own ripple and above 1e-6
  of the level. The largest deviation after the supply step missed a peak between the
  uniform grid's points; the record's own points are searched as well.
- With 0.25 ns steps the kick took about 3 minutes a corner on the extracted conveyor.
  0.5 ns steps read its ring within 0.5% at ff_hot and filter_thd at 5 ns read the THD of
  2 ns to 0.001 dB at tt, each in about 40% less time (single runs, not kept).
- FC6: loops at ff_hot with the ADC load's capacitor drawn 34.64 um square (2.4 pF)
  instead of 31.62 um, on the extracted conveyor at commit 708ec5e (before the bank
  change below, which does not touch the buffer's loop): pm_buffer 60.4 degrees with the
  unity gain at 120 MHz, against 61.1 degrees with 2 pF in the run before it. The other
  followers read 66.2, 76.4 and 68.6 degrees.

Filter
------

- With the second-cut conveyor, code 3 gave 1.877 MHz at tt and the response fitted a Q of
  0.677 (filter_ac). R1, R2 and R3 were scaled by 0.986 for f0 and RQ by 1.029 for Q:
  1.995 MHz at code 3, 0.03 dB from a Butterworth.
- The output buffer's loop inside the filter had 47 degrees at ff_cold (loops) while the
  buffer's own bench, with X3 as 50 ohm, showed 63. In the filter X3 is inductive, so R3 is
  a lighter load near 100 MHz, and the 2 kohm zero resistor held the loop gain flat out to
  220 MHz. The zero resistor is 1.6 kohm and Cc 1.9 pF: 66.3 to 87.2 degrees at the five
  corners, with the unity gain at 69 MHz or more (loops, run F2).
- The crossing of fast transistors with high RC at 105 C and 1.98 V gave 1.786 MHz with
  the first-cut conveyor (crossings configuration), because Zx there is several hundred
  ohms. The kit's RC at that crossing is 1.334 of typical, the same as at ss_hot, so the
  bank's span covers it once Zx is in hand: 1.921 MHz there and 2.079 MHz at the other
  crossing in run F2.

Crossings
---------

The shortest bench of each block was run once at the supply and temperature crossings (ss at
-40 C and 1.98 V, ff at 105 C and 1.62 V, with the corner's passives). ccii_zx gave 25.8 and
56.5 ohm, start-up 1.7 and 1.05 us, and filter_ac 1.907 and 2.049 MHz with -0.10 and
-0.26 dB. buffer_ac at ff, 105 C and 1.62 V gave -43.7 dB THD, and filter_thd there -49.1 dB
against the specification's -50 (run F2), mended by the buffer's 5 V native pair (section
Output buffer). These cases are rows of the crossings configuration; in run G1 THD reads
-57.2 dB there and -62.9 dB at ss, -40 C and 1.98 V, after the trim bank's change (section
"Trim bank and THD").

Conveyor re-sized for its swing and its layout
----------------------------------------------

These failures came while the corner items of the first-cut review were closed and the
cell was drawn. Figures of single runs come from `signoff sim` on a scratch copy of
cells/ccii.spice with estimated wire capacitance (100 fF on X, 40 fF on Z, 50 fF on the
first node, 60 fF on load1 and 25 fF on each stack's top), which is not kept; the final
figures name run G1, on the extracted cell.

- FC1: six bias resistors were 0.5 um wide and xr10a/b 1 um, widths that Magic's
  res_high_po generator does not draw. Every resistor is at 0.69, 1.41 or 2.85 um,
  each length recomputed for the same resistance, and the scaled copies of xrr keep its
  width where they track it.
- With the wire estimates, 0.8 pF of Cc left 23 degrees in the follower loop at ff_hot.
  Cc is 2.5 pF (35 um square, drawn past the generator's 30 um limit by its own wmax and
  lmax), and every loop in the filter kept 56.8 degrees or more at every corner with the
  estimates, the buffer's at ff_hot the least.
- The lvt folding sources and their lvt pbias diode left xm3 with too little VDS once the
  fold carried 40 uA. xm3/xm4 are regular-vth, 280 um wide, and so are the pbias diode
  xmpb and the copies xmp4/xmp5 of pbias, each resized for its current, because a regular
  device's gate voltage is not the lvt one's.
- xm5a had no room at ff_hot with the wider fold. xm3's wider channel lowers its VDSAT to
  about 0.1 V, and xrpc went to 104 kohm so that xm3 and xm5a share the fold's room there.
- xm10a left saturation at ff_cold under the load cascodes' gate of about 1.1 V. The diode
  xmnc is 14 um long instead of 11, which raises that gate and with it xm10a's drain.
- With the larger currents M6 and M8 became the noise's largest contributors again, by
  their flicker. They are 68 um by 0.85 um over about 0.24 kohm (xr6/xr8 2.85 by 0.6 um),
  for 78.2 uVrms at ss_hot with the wire estimates.
- Headroom against distortion at ss_hot (FC4). VDD - (VCM + 0.2 V) is 0.61 V at ss_hot at
  the positive peak, and it must hold R6's drop, M6's VSD at the peak current, M8c's VSD
  and the gate difference between them. xrpc2 sets how that room is shared: the longer
  it is, the more M6 gets and the less M8c keeps. The ccii_dc headroom row (50 mV) and
  the THD row (-50 dB) cannot both be met at ss_hot with this output stage:

  1. xrpc2 176 um (84 kohm): least VDS - VDSAT 52 mV at every corner, but filter_thd
     -49.8 dB at tt, -49.1 at ss_cold and -47.4 at ss_hot, HD2 from M6 and M8 near
     triode at the peak.
  2. M6/M8 at 136 um, xrpc2 250 and 280 um: THD -51.4 and -52.8 dB at ss_hot, M8c at
     -26 and -53 mV, noise 80.0 uVrms at ss_hot.
  3. R6/R8 halved (5.73 by 0.35 um), xrpc2 190 and 210 um: THD -48.1 and -48.9 dB, M8c
     at 37 and 15 mV.
  4. pcasc2 biased from IBB alone (xmb4 off, xmb6 4 um, xrb6 133 kohm), so that its drop
     follows V/R: xmb6 left saturation at ss and the filter did not start at ss_hot.

  A sweep of xrpc2 over 230, 330 and 380 um gave THD -49.6, -54.6 and -56.7 dB at ss_hot
  against M8c's -6, -97 and -143 mV. Widening M6 or degenerating it less lowers its VSD
  but raises the noise current, which grows with the current over the voltage that the
  device is given; noise at ss_hot is within 0.3 uVrms of its limit (79.8, run G1). xrpc2 is
  280 um (133 kohm): THD is met at every corner and M8c leaves saturation by 53 mV at the
  positive peak at ss_hot and by 20 mV at ff_hot, with Z mirroring Y (ccii_dc). Iz/Ix
  stays within the 2% row there (0.92% at ss_hot, run G1).

  These THD figures include the trim bank's own HD2, found later (section "Trim bank and
  THD"). With the bank mended, xrpc2 at 176 um was tried again (attempt 5, schematic):
  THD -53.0 to -53.7 dB at the five corners and the headroom row met, but 8 of 30
  mismatch samples above -50 dB at tt, the worst -42.2 dB, against 3 of 30 and -46.6 dB
  at 280 um. The room that M6 and M8 get is what holds THD over mismatch, so xrpc2 stays
  at 280 um and the headroom row stands open in the pending list with its figure.

Conveyor layout
---------------

Failures met while layout/ccii.tcl was written, each judged by signoff/ccii.toml (DRC in
both decks, LVS, capacitance-only extraction).

- Copies drawn by the generator at one spot landed on one another. Each is drawn at its
  own spot first and then moved into place.
- LVS read the snake resistors longer than the schematic: Magic's extracted length counts
  the bends, and a segment off the 0.01 um grid comes out longer than asked. The segments
  are shortened by the bends' share and rounded to the grid.
- A snake's end contacts come from the generator without metal, so they were open. Each
  gets its own metal1 and a bridge to a free riser spot.
- A guard ring between the native input devices split their implant. The pair and its
  dummies share one tap strip inside one thick-oxide area, 0.6 um apart.
- The via on the MIM's top-plate riser sat too close to the capacitor (capm.11); it
  stays 1.34 um away now.
- The generator stops MIM plates at 30 um, so xcc (35 um) is drawn with its own wmax and
  lmax; neither deck limits a plate's size, and LVS holds its value.
- The far gate contacts of a 0.35 um gate, each alone, were under metal1's least area
  (met1.6). They are joined by a metal1 bar.
- The first node's track first ran beside fold2, and the extraction coupled them. It now
  runs between the two cascode bias lines, which are quiet.
- The planted cascode-gate patch lost its context when the device table changed and was
  regenerated from the new table. The pending rows for LVS and for that fault stayed after
  both passed and were removed.

The X and Z stacks were redrawn after review findings LF1 and LF2. Every pair of copies
is now a common-centroid array about its reference. xm7/xm9 are four parts of four
fingers each, ABBA on each side of xmr, with a one-finger dummy of the same size at each
end, and xm7c/xm9c are two parts of four fingers between them and xmr. In the top row
xm6c/xm8c and xm6/xm8 (two parts each) follow the same order, centered over the resistor
array. xr6 to xr9 and xrr are 33 equal strips of one generated cell, each 2.85 by 7.43 um
(989.5 ohm at tt), in the order dummy, xr6 xr6 xr8 xr8, xr7 xr9, nineteen strips of xrr,
and the same again mirrored. The array stands 138 um from the MIM capacitor and 17 um
from the cell's right edge. The centroids below are the script's placement on the 5 nm
grid. The parts hang from the row's edge and their fingers differ in length from xmr's,
so their centroid sits 1.3 um (xm7c/xm9c 2.6 um) across the row from xmr's, where a
gradient along the row does not reach.

==========  ==================  ===================================================
pair        centroid distance   distance to the reference
==========  ==================  ===================================================
xm7/xm9     0                   xmr: 0 along the row, 1.3 um across
xm7c/xm9c   0                   xmr: 0 along the row, 2.6 um across
xm6/xm8     0                   xrr: 0 along the row, 45.4 um across (xmr 124.9 um)
xm6c/xm8c   0                   xrr: 0 along the row, 44.4 um across (xmr 124.9 um)
xr6/xr8     0                   xrr: 0
xr7/xr9     0                   xrr: 0
==========  ==================  ===================================================

Equal strips made three resistors of cells/ccii.spice whole numbers of the unit strip.
Five strips in parallel would have been closest to R6's 212 ohm, but five cannot be
split evenly about the center, so R6 and R8 took four. The values are single ngspice
operating points at tt.

=========  ========================  ============================================  ==============
resistor   before                    after                                         ohm at tt
=========  ========================  ============================================  ==============
xr6, xr8   w = 2.85, l = 0.6 um      four strips in parallel (xr6_1 to xr6_4)      211.6 to 247.4
xr7, xr9   w = 2.85, l = 16.12 um    two strips in series (xr7_1, xr7_2)           1979 to 1979
xrr        w = 2.85, l = 163.41 um   nineteen strips in series (xrr_1 to xrr_19)   18756 to 18801
=========  ========================  ============================================  ==============

The change moves the conveyor little at tt: ccii_dc (schematic) gives Iz/Ix 1.0041
against 1.0042, a linearity of 0.463% as before, the least VDS - VDSAT 52.8 mV against
53.2 and 317.2 uA against 316.7. ccii_zx gives 112.3 uA at the output as before and
45.9 ohm against 44.6 at 2 MHz (extracted). filter_ac at tt on the redrawn, extracted
cell gives a cutoff of 1.996 MHz at code 3, against 2.003 MHz in run G2.

Every path of the stacks' currents has at least two cuts a via. The supply straps are
2 um of metal3 straight from the strips' pads to the rails, landing with 10 via1 and 8
via2 cuts; s6, s8, xdeg and zdeg run on 1 um risers and tracks with four cuts a via, and
each source stripe of the stack devices has two via1 cuts. The resistances below are
worked from the drawn widths and lengths with the kit's sheet resistances (0.125 ohm/sq
for metal1 and metal2, 0.047 for metal3 and metal4) and cut resistances (4.5 ohm for
via1, 3.41 for via2 and via3), with each part's share of the current.

=============================================================  =======  =======
path (ohm)                                                     X stack  Z stack
=============================================================  =======  =======
VDD rail to the R6/R8 pads, two straps in parallel, shared     1.10     1.10
R6/R8 pads to the M6/M8 sources                                5.41     5.37
M7/M9 sources to the R7/R9 pads                                7.22     7.59
R7/R9 series node, a 1.5 um metal2 lane under the array        7.75     6.90
R7/R9 pads to the VSS rail, one strap, shared                  1.75     1.75
=============================================================  =======  =======

The X and Z paths differ by 0.04 ohm in R6's 247 and by 0.48 ohm in R7's 1979, each
near 0.02%, against 2.2% in R8 before. The rails are 4 um of metal3: 3.7 ohm from the
VDD port to the nearer strap and 4.7 ohm from the VSS port to the R7/R9 strap, common
to both stacks. No simulation sees these resistances, since the extraction is
capacitance only. The cell is 434.8 by 101.6 um, and LVS in signoff/ccii.toml gives
ccii.area_um2 = 44,186 against 29,278 before.

Failures met in the redraw:

- With the stack's top centered over the resistor array, 100 um further from the fold
  than before, the first node's wiring grew from 64 to 87 fF and Zx at 2 MHz from 44.6
  to 47.2 ohm (ccii_zx, tt, extracted; 38.2 ohm with that wiring removed from the
  netlist, and 37.2 ohm on the schematic before and after the resistor change). An
  empty track now lies on each side of the first node's track: 73 fF and 45.9 ohm.
- With xmb4 and xmb6 moved beside the stacks, the bias row got shorter and the gate
  riser of xcdn found no free position among the input pair's fold1 risers. The
  decoupling group now starts 6 um after the bias resistors instead of 3.
- The top row ran past the cell's right edge, which followed the bottom row alone. DRC
  and LVS passed and only the picture showed it. The edge now follows the wider row.

Trim bank and THD
-----------------

- The crossing of ss at -40 C and 1.98 V gave -46.8 dB of THD on the extracted conveyor
  (crossings configuration, run before G1), all of it HD2. The buffer was not the cause:
  an ideal follower in its place gave the same figure. Each conveyor's Z current
  (0 V sources at X and Z in a copy of the deck) copied its X current to -63 dB or
  better, and the followers' X-to-Y error was clean; the HD2 arose at N2 itself. At code
  0 every switched unit of the bank is off, and an off unit's bottom plate was held at
  VCM by a 0.42 by 12 um device of about 0.3 Mohm. At 200 kHz that path carried about 9%
  of the node's admittance through the device's triode curve. With an ideal 300 kohm in
  its place THD read -63.0 dB, and with an NMOS and a res_high_po in series -50.3 dB.
  An off unit's bottom plate is now tied to its top plate, so it carries no signal
  current: -62.9 dB there, and -61.1 dB instead of -54.5 at tt on the schematic.

THD over mismatch
-----------------

- The project row thd_mismatch (filter_thd at tt over 30 mismatch samples, each at most
  -50 dB) fails: 4 of 30 samples are above -50 dB on the extracted conveyor, the worst
  -46.6 dB, against -61.1 dB for the nominal netlist (run G1; 13 of 30 and -44.9 dB
  before the trim bank's change). HD2 makes nearly all of it, and it spreads both ways
  from the nominal figure (-75.1 to -46.6 dB), so a random part adds to the nominal one.
- In the worst sample (schematic, sample 18) the copy error of CCII3, whose Z drives N1
  with 0.2 V of swing while its X sits at VCM, reaches -47.8 dB of its X current, CCII2's
  -54.1 dB and CCII1's -64.7 dB (0 V sources at X and Z). The room that the stack's top
  leaves M6 and M8 (VSD at Y = VCM, a scratch op deck with one conveyor, R1 and the bias
  cell over the same 30 seeds) spreads by 30 mV (sigma) around 0.52 V at tt: pcasc2 is set
  by a 0.5 by 0.35 um diode (xmpc2), a 0.5 by 1 um copy of IBA (xmb4), and IBA itself,
  the beta multiplier's output, which spreads by about 7% (8.3 to 10.6 uA). The same
  spread moves M8c's room at the top of Z's swing, where ccii_dc's least VDS - VDSAT
  ranges from -14 to 101 mV over 30 samples at tt.
- Attempts, each filter_thd at tt over the same 30 seeds on the schematic. Before the
  bank fix the design gave 6 of 30 above -50 dB, the worst -45.0 dB:

  1. xmpc2 4.8 by 0.7 um and xmb4 1 by 2.6 um at the same nominal pcasc2: M6's room
     spreads by 23 mV; 5 of 30 above, the worst -45.6 dB.
  2. As 1, with xmb4 removed and xrpc2 470 um, so that pcasc2 follows the V/R current
     alone: M6's room spreads by 18 mV; 2 of 30 above, the worst -45.8 dB. It moves the
     split of the room between corners (M6 48 mV less at ss_hot, 87 mV less at ff_hot,
     55 mV more at ss_cold).
  3. R6 and R8 doubled (1.2 um), which halves the share of M6/M8 threshold mismatch in
     the copy: 6 of 30 above, the worst -45.3 dB.
  4. xrpc2 380 um, 116 mV more room for M6 at tt: nominal -59.8 dB, 4 of 30 above, the
     worst -46.7 dB, with M8c further from saturation at every corner.

  After the bank fix the design gives 3 of 30 above, the worst -46.6 dB, and attempt 2
  on top of it 2 of 30, the worst -47.7 dB, for the corner shift above. The buffer over
  the same seeds (buffer_ac) gives -77.4 to -80.5 dB. None of the four was kept: none
  meets the row, and 2 and 4 cost other rows. What is left needs a bias for the stack's
  top that follows the stack without the beta multiplier's current, or more room for
  M8c at the top of Z's swing than the 0.61 V of ss_hot leaves (see the headroom item
  above). The row stands open in the pending list with its figure.

Passband gain over mismatch
---------------------------

- LM5: with the extracted conveyor the nominal gain at 100 kHz read -0.064 dB at tt. R3 is
  0.7% longer than R1 (45.18 against 44.84 um, both 5.73 um wide), which centres it:
  +0.027 dB at tt in run G1, -0.0025 dB before the trim bank's change. R1 and R3 are
  5.73 um wide, twice the width of the filter's other resistors. The spread over 30 samples stayed
  near 0.09 dB (sigma, single runs before and after): the conveyors' current gain
  dominates it, since Iz/Ix at its mid point spreads by 1.3% (sigma) in each conveyor
  (ccii_dc, 30 samples), and the passband gain follows the ratio of CCII1's to CCII3's.
- One run of filter_ac at tt with 300 mismatch samples on the extracted conveyor
  (`signoff sim signoff/athryx.toml filter_ac --corner tt --samples 300`, circuits of
  commit af13475, 17 min on 8 cores): the gain at 100 kHz spreads from -0.339 to +0.379 dB (sigma 0.115
  dB), and 6 of 300 samples fall outside +/-0.3 dB; the cutoff at the best code stays
  within 1.927 to 2.074 MHz and the shape within 0.112 dB of a Butterworth. The locked row
  over its 30 samples is met (0.226 dB at worst, run G1), but about 2% of parts would miss
  it. Closing that needs M6 and M8 matched better, against first-node capacitance and
  noise; it stands in the pending list.


Model
-----

The conveyor's model (models/ccii.va) and the buffer's (models/buffer.va) are fitted at
each corner by the model bench from the block benches that it runs on the same netlist as
the filter, the conveyor extracted: ccii_zx for Rx and Lx, ccii_ac for alpha_v, Ai, Yzy,
Yzo and Cy, ccii_noise for the noise sources, and buffer_ac for the buffer. Each conveyor
is fitted at its own bias outputs and resistor. Figures below come from single runs of the
model bench (`signoff sim ... model --corner C`) on the circuits of run G2, which gives
the same figures.

- The first model had Yzy = Gzy + s Czy, as planned. Its cutoff read 1.6% low at tt and
  2.5% low at ss_hot against the transistors, and its response 2.9 dB (tt) and 4.2 dB
  (ss_hot) low at 10 MHz. Replacing one model at a time in the transistor filter put the
  whole error on CCII1 and CCII2, the two conveyors whose Y carries signal, and none on
  CCII3. The port bench showed why: Cc's current (Czy near -2.8 pF, negative because Z
  sources it) reaches Z only as far as the follower loop supplies it through M6, so Yzy
  turns with a pole near 14 MHz at tt (10 MHz at ss_hot). At 2 MHz its real part is
  already -6.5 uS against -1.7 uS at 100 kHz, and it cancels most of alpha_v's phase lag in
  each integrator. Fitting the plain form over a narrower band moved the cutoff error by
  1% and the passband gain by 0.16 dB, so the form itself was changed: Yzy = Gzy + s Czy /
  (1 + s / w_zy). The cutoff error is now 0.37% at tt and 0.91% at ss_hot, and the
  response agrees within 0.64 dB from 100 kHz to 10 MHz.
- OpenVAF compiled early versions of the conveyor model without an error but with terms
  missing: after small edits (2 rx for rx, a doubled cy) it dropped the mirror's ddt, the
  input's 1/f noise and the reactive Jacobian entries of Czo, found by reading the
  compiled descriptor. It happened while a noise source shared the Z branch with ddt
  terms. Each noise source now drives a one-ohm internal node of its own that is added
  into the equations, and the X port is built from current contributions only. Every term
  has a pytest deck (tests/test_model.py) that checks it against its equation with
  unequal values. 27 single-term mutations of the source (a factor of 2, a swapped sign, a
  current returned to ground) were each caught by the test of that term alone, in one
  scratch run whose script was not kept; after the Czy pole was added, five more (Czy,
  its pole, Czo, Ai, Cy) were each caught by their own tests.
- The buffer's loop gain (buffer_ac, with the filter's R3 and ADC load) is fitted with two
  poles. Its open-loop output resistance at dc is several kohm, but inside the loop's band
  the Miller follower's output falls to about 0.47 kohm, so rout is taken from the
  closed-loop output impedance times the loop gain between 1 and 10 MHz. With the dc value
  the model's load pole at the ADC's 2 pF fell near 40 MHz and the closed loop read 4.4%
  off at 10 MHz; with 0.47 kohm it is 0.1% off at 2 MHz and 1.2% at 10 MHz (both against
  the loop gain's own closed loop at tt, computed from the buffer_ac files).
- ccii_noise at ss_hot gave a Z current noise below the share that the X voltage noise
  brings through R above 6 MHz (Ai turns and the X stack's own noise correlates there), and
  the noise fit stopped. The fit uses 1 kHz to 1 MHz, where the two are apart at every
  corner.
- ccii_zx now runs each conveyor at its own bias outputs and resistor. CCII2, whose
  output stage carries 1.5 times the current, reads 64.3 ohm at 2 MHz at ff_hot with 0.8
  of its own standing current forced out of X (CCII1 45.3 ohm there); the locked row's
  worst is still CCII1 at ss_hot, 67.0 ohm (run G2).
- The planted bias fault (CCII1's IBA copy at one unit) raises CCII1's fitted Lx by 1.65
  times, from 1.08 to 2.50 uH over the clean corners to 1.81 to 4.11 uH, while
  model_cutoff stays met (0.2 to 1.6%), as the review expected of a model refitted from
  the faulty netlist. The row on CCII1's Lx, bounded by the clean spread widened by a
  quarter, fails at ss_hot. The ratio of CCII1's Lx to CCII3's, which the project row
  model_lx_match holds within 5% of 1 (it is 1.000 to 0.1% at every clean corner), reads
  1.65 at every corner of the fault run from the printed Lx; no fault entry runs that row.

Records on the model
--------------------

Record S1, `make sweep` (its command, `python3 -m athryx.sweep build/records/cells.spice
doc/sweep.csv --jobs 3`, started 2026-12-25 17:16 UTC on commit b31ef6f, 28 min beside
other runs): the model fitted at each of 135 points (tt, ss, ff, sf and fs; 1.62, 1.8
and 1.98 V; -40, 27 and 105 C; typical, low and high RC) and its eight codes swept there.
Every point's best code holds the cutoff within 1.88 to 2.12 MHz. The worst error is
+4.95% (2.099 MHz at sf, 1.62 V, 27 C, high RC), where code 0 gives 2.099 MHz and code 1
1.892 MHz: the step between the two lowest codes is about 10% of the cutoff, so the error
there can approach half of it. The points pick codes 0 (30 points), 1 (15), 2 (4),
3 (41), 6 (15) and 7 (30), and none picks 4 or 5. The error spreads with a standard
deviation of 2.7% over the grid. The table is doc/sweep.csv.

Record N1, `make spectrum` (its command, `python3 -m athryx.spectrum
build/records/cells.spice doc/noise_spectrum.png`, 2026-12-25 17:44 UTC on commit b9ce5f4,
56 s): output noise density at tt and code 3 from 10 Hz to 100 MHz, the transistors'
.noise beside the model's (doc/noise_spectrum.png). Integrated from 1 kHz to 10 MHz the
transistors give 66.7 uVrms and the model 68.5 uVrms; from 10 Hz to 100 MHz 95.2 and 93.6
uVrms. At 1 MHz the densities are 34.1 and 35.2 nV/sqrt(Hz). Below 1 kHz the model reads
high (859 against 749 nV/sqrt(Hz) at 100 Hz), because its 1/f parts are fitted from 1 kHz
to 1 MHz; above 50 MHz it reads low, where the transistors' own poles are not in it.

Margins
-------

The filter of run G2 met every locked row, but its main figure had no margin (79.8 uVrms
at ss_hot against 80) and three project rows failed. One cause lay under all three: the
split of the 0.61 V between VDD and the top of X's swing at ss_hot, between M6 and its
cascode M6c, was set by a fixed bias that neither followed the stack over the corners nor
held still over mismatch. This section covers the redesign, run G3 gives its final
figures, and single runs named below were made with `signoff sim` on the schematic
conveyor (a configuration without the conveyor's layout key, not kept) unless they say
extracted.

Budgets
~~~~~~~

Supply current at tt, from a transient of the whole filter with each block on its own
supply (scratch deck, not kept). The bias figure contains the 75 uA that its outputs
deliver to the conveyors and the buffer.

======  =======  ==================================================================
block   uA       parts
======  =======  ==================================================================
CCII1   320      first stage about 89 (60 uA tail, two 10 uA branches, bias copies),
                 X and Z stacks 2 x 112, replica 6
CCII2   429      first stage about 89, stacks 2 x 164, replica 9
CCII3   320      as CCII1
buffer  299      140 uA tail, 125 uA class-A source, references
bias    98       75 uA of it delivered to the blocks' bias inputs
pulls   0.2      set aside for the logic pins' pulls of the modes
total   1467     budget 1350, locked limit 1500
======  =======  ==================================================================

The budget of 1.35 mA rested on the buffer's class-AB output and thin-oxide input pair,
which idle on about 100 uA less than today's class-A buffer; that buffer is not in this
design yet, so the sum stands at 1.467 mA, within the specification's 1.5 mA (idle, run
G3 gives the figure of the idle bench).

Output noise at ss_hot by device group (filter_noise with every device's integrated
contribution, schematic conveyor).

=========================  ===============  ===============
group                      run G3 (uVrms)   run G2 (uVrms)
=========================  ===============  ===============
CCII1                      40.8             41.4
CCII2                      41.1             41.5
CCII3                      40.5             41.1
buffer                     24.8             24.8
R1, R2, R3, RQ             24.7             24.7
bias                       3.9              3.8
total                      78.9             79.8
=========================  ===============  ===============

In run G2's conveyor on the schematic, each of CCII1's M6 and M8 gave 16.8 uVrms, its
input devices 13.7 each, its sinks with their resistors 13.6 each and its fold sources 9
each, the channels' thermal noise making most of each. The budget of 72 needs about 1100 uV2 out of 6230: the buffer's
thin-oxide pair at 12 uVrms would take 470 of it (about 75.9 uVrms), and the rest must
come from the stacks, which the items below could not find.

Stack-top replica
~~~~~~~~~~~~~~~~~

pcasc2 now comes from a replica of the stack's top. xr6r, xm6r and xm6cr copy R6, M6 and
M6c at 1/19 of the stack's current, which xmrs (half of xmr, degenerated to the same drop)
draws from IBB, so the replica follows the V/R current as the stacks do. Both replica
gates sit on pcasc2, as in a wide-swing cascode bias: xm6r runs in triode, and xm6cr is
long (8 by 4 um), so that its source-gate voltage exceeds M6c's by about the step that M6
needs above VDSAT. M6's room then follows its own threshold and overdrive, which the old
bias (a V/R current in a 133 kohm resistor below a small diode) did not.

- Least VDS - VDSAT of M6 and of M6c over Y at VCM +/- 0.2 V (Z following Y, a scratch copy
  of ccii_dc's sweep, not kept), replica at
  1/9.5 of the stack's current: M6 98 to 147 mV and M6c 63 to 252 mV over the five
  corners, against 179 to 239 mV and -26 to 205 mV with the old bias. The room that ss_hot
  lacks moved from M6c to M6, as intended, but tt now gives M6 125 mV instead of 191 mV,
  and THD at tt fell from -61.1 to -57.0 dB (HD2).
- M6c and M8c at 340 by 0.5 um against DIBL, with the replica narrowed to keep the
  split: M6 180 mV at tt and THD -63.6 dB, but M6c -10.6 mV at ss_hot, since the longer
  cascode needs more source-gate voltage there.
- M6 and M8 at 136 by 0.85 um with R6 and R8 doubled, for more room and less noise: Zx
  at 2 MHz rose to 90 ohm at ss_hot (from 53), because at 0.2 I_out M6 is in weak
  inversion and the wider gate only adds to the first node; R6's own thermal noise
  (10.9 uVrms each) took back what the degeneration gave (M6 13.5 uVrms), and the noise
  at ss_hot fell only from 79.8 to 78.4 uVrms.
- M6 and M8 at 96 by 1.2 um, lower output conductance at the edge of saturation: THD at
  tt -59.1 dB, but Zx 76.9 ohm at ss_hot. 80 by 1 um gave -58.3 dB and 55.6 ohm on the
  schematic, but on the extracted cell Zx reached 88.7 ohm at ss_hot, pm_ccii1 fell from
  64 to 58.4 degrees at ff_hot, and the fitted lx of every conveyor left its project row
  at ss_hot (3.37 against at most 3.12 uH for CCII1), which also left the planted bias
  fault that the row guards with nothing to catch. M6 and M8 are back at 68 by 0.85 um,
  whose W/L the replica's xm6r copies anyway.
- The replica's sink at half width at first had a 37.9 um resistor of 0.69 um width,
  taken for 990 ohm a micron; at 0.69 um res_high_po gives about 470. The replica drew
  10.4 instead of 5.9 uA, pcasc2 fell by 150 mV and M6c lost its room at every hot
  corner (-84 mV at ss_hot). xrrs is 78 um.
- Over 30 mismatch samples at tt (ccii_dc, `signoff sim signoff/ccii_devices.toml ccii_dc
  --corner tt --samples 30`, commit d07b1e1) pcasc2 spreads by 13.8 mV (sigma), M6's
  room by 5.7 mV (30 mV with the old bias) and Iz/Ix at its mid point by 0.34%. With an
  ideal IBB in a scratch copy the same seeds give 2.9 mV on pcasc2 and 1.6 mV on M6's
  room, so the replica's own devices meet the 5 mV aim, and the rest is the bias cell's
  IBB copy (a 32 by 1 um PMOS), which moves the stack's current and the replica's
  together.
- The tail went from 60 to 90 uA for gm1, which lowers Zx and the input pairs' noise,
  then to 70 uA when the supply budget was summed (90 uA put the supply current at
  1.59 mA with the old buffer, idle at tt), and back to 60 uA: at 70 uA the follower's
  unity gain rose to 49 MHz and pm_ccii1 fell to 51.2 degrees at ff_hot on the extracted
  cell, against the specification's 55 (loops). With 60 uA and M6 at 80 by 1 um it is
  58.4 degrees there. On the way, xmb2 drawn as one 3 um finger instead of 1 um fingers
  copied IBA short and left xm10b 31.7 mV at tt, and the pbias copies xmp4 and xmp5 left
  at their widths when xmpb grew dropped ncasc and ocasc (xm10b 47.4 mV at ff_cold, xmr
  38.4 mV at ss_cold); the first stage is now as it was in run G2.

THD over mismatch, three more attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each is filter_thd at tt over the 30 fixed seeds of the project row thd_mismatch
(`signoff sim ... filter_thd --corner tt --samples 30`), on the old buffer.

5. Replica at 1/9.5 of the stack's current, M6 and M8 at 68 by 0.85 um, a 90 uA tail
   (schematic): nominal -57.0 dB, 1 of 30 above -50 dB, the worst -49.6 dB.
6. As 5 with M6 and M8 at 80 by 1 um and the replica's devices four times larger
   (schematic): nominal -58.3 dB, every sample within the row, the worst -51.0 dB.
7. As 6 with a 70 uA tail and the replica at 1/19 (extracted, commit 81e97d8): nominal
   -58.6 dB, 1 of 30 above -50 dB, the worst -49.7 dB (sample 4).
8. As 7 with the tail back at 60 uA for the follower's phase margin (extracted): nominal
   -58.6 dB, 3 of 30 above -50 dB, the worst -49.3 dB (sample 25), against 4 of 30 and
   -46.6 dB in run G2.

The final design, with M6 and M8 back at 68 by 0.85 um (see the replica item above),
gives 2 of 30 samples above -50 dB, the worst -45.9 dB (sample 4), and -57.8 dB nominal in run G3.

The spread of M6's room is no longer the cause: the samples still range over 20 dB
(-70.3 to -49.7 dB in attempt 7) with its sigma at 5.7 mV. Attempts 6 to 8 say that
gm1, through Zx at 200 kHz, sets how far a sample's random HD2 reaches, and the tail
current that attempt 6 needs is in neither the supply budget nor the follower's phase
margin at ff_hot. Run G3 gives the figure of the
final design; the row stays in the pending list while a sample misses it.

Headroom, three more attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ccii_dc at the five corners (schematic, as the row is judged).

6. M6c and M8c at 340 by 0.5 um, the replica's xm6cr narrowed to 3 um: M6c -10.6 mV at
   ss_hot (the longer cascode needs more source-gate voltage), THD -63.6 dB at tt.
7. Replica at 1/9.5 with M6 and M8 at 80 by 1 um and a 90 uA tail: 17.3 mV at ss_hot
   (M8c at the top of Z's swing with Z mirroring Y), 47.6 mV at ff_cold (xm10b), met at
   the other three corners.
8. M6 and M8 at 80 by 1 um with the 60 uA tail: met at tt (94 mV), ss_cold (66), ff_cold
   (68) and ff_hot (64); 12.8 mV at ss_hot, M8c with Z mirroring Y, and 53 mV there with
   Z following Y. The final design, at 68 by 0.85 um, gives the same within 0.1 mV
   (12.7 mV at ss_hot).

With Z mirroring Y at ss_hot, Z sits at the top of its swing while M8 carries its least
current, so M8c's source-gate voltage and with it the top of the stack are at their
lowest. M6 has about 100 mV past VDSAT at that corner, and THD over mismatch (above) wants
more, not less; the two rows share the 0.61 V, and the replica can only set one split for
both signal phases. The row stays in the pending list with 12.8 mV.

Noise with a tenth kept
~~~~~~~~~~~~~~~~~~~~~~~

The project rows noise_margin and noise_margin_crossed hold filter_noise at 72 uVrms, a
tenth under the specification's 80. Every device in the conveyor's stacks makes a noise
current that grows with its current over the voltage that it is given, and the 0.61 V at
ss_hot is what the headroom and THD items above share, so the stacks' share moves little.
Attempts at ss_hot (filter_noise, schematic conveyor):

1. M6 and M8 at 136 by 0.85 um with R6 and R8 doubled: 78.4 uVrms (79.8 before); R6's
   thermal noise took back what the degeneration gave, and Zx rose to 90 ohm.
2. The replica with a 90 uA tail (attempt 6 of THD): 75.7 uVrms with the old buffer, the
   input pairs and fold sources lower by gm1.
3. The conveyor with M6 and M8 at 80 by 1 um and the 60 uA tail: 78.8 uVrms at ss_hot and
   77.3 uVrms at ff, 105 C, high RC (crossings) on the extracted cell, against 79.8 at
   ss_hot in run G2; the buffer, whose input pair gives 24.8 uVrms of it, is unchanged.

Run G3 gives 78.9 uVrms at ss_hot and 77.4 uVrms at ff, 105 C, high RC (crossings). Both
rows stay in the pending list; the specification's 80 uVrms is met at every corner.


The ADC's input and the supply
------------------------------

The figures of this section come from `signoff sim signoff/athryx.toml BENCH --corner C
--samples 0`, one bench at one corner, on the design of commit bfdf3d5 (conveyor
extracted, rest schematic). No row judges them yet.

filter_sampled (benches/filter_sampled.sp) drives the ADC's input as the ADC sees it. OUT
goes through 100 ohm and a transmission gate onto 2 pF, which is reset to VCM between
samples through a second switch. The clocks run at 10 MS/s with 1 ns edges through 100
ohm: track from 0 to 50 ns, hold to 60 ns and reset from 60 to 95 ns of every period. The
ADC's reset returns to the system VCM through its own 10 ohm. A 200 kHz tone gives 0.4 Vpp
at OUT with the static load, from the best code's gain. After 1 us the bench keeps 50
samples, one tone period, each at its own phase. A sample is the capacitor's voltage 1 ns
before the track clock falls through mid-swing, so that the switch's own charge injection,
which belongs to the ADC, stays out of it. The static reference is the same deck with the
ADC's switches and clocks taken out and the 100 ohm joined to the 2 pF (the load of the
other decks), read at the same instants. SINAD fits the dc level and the tone by least
squares and counts the rest as noise and distortion (athryx.measure.sampled_tone).

.. list-table:: filter_sampled, conveyor extracted, rest schematic
   :header-rows: 1

   * - corner
     - code
     - static (dB)
     - switched (dB)
     - sinad_loss_db
     - switched (Vpp)
     - CPU time (s)
   * - tt
     - 3
     - 61.07
     - 37.30
     - 23.77
     - 0.409
     - 163
   * - ss_cold
     - 1
     - 62.70
     - 37.45
     - 25.26
     - 0.407
     - 200
   * - ss_hot
     - 0
     - 63.24
     - 37.46
     - 25.79
     - 0.409
     - 141
   * - ff_cold
     - 7
     - 60.98
     - 38.22
     - 22.76
     - 0.409
     - 161
   * - ff_hot
     - 6
     - 60.36
     - 38.08
     - 22.28
     - 0.411
     - 164

The static figure equals filter_thd's THD at every corner of run G2 to 0.01 dB. The
switched samples lose 22 to 26 dB, far from the aim of 3 dB, and the kick also raises
their amplitude by about 2 to 3%. A measurement made outside the project's benches on the same
filter gave 39.0 dB at tt with a switch that is not recorded. The figure depends on the
switch, because a stronger switch draws the kick's charge faster. At tt a gate of standard
devices 10 and 20 um wide gave 42.4 dB (2 ns step, read 5 ns after the edge), one 80 and
160 um wide 40.4 dB and the gate of the deck 37.3 dB (both 0.5 ns). The ADC's network alone, driven from an ideal
source, gives 80.0 dB at ss_cold, 88.5 dB at ss_hot, 92.7 dB at tt, 101.6 dB at ff_cold
and 105.9 dB at ff_hot, so the loss is the filter's. The search takes 14 to 38 s of a
corner's time, the switched run 107 to 135 s and the static run 12 to 24 s, which is
about 14 CPU-minutes for the five corners, against an aim of 2 minutes a corner.

filter_psrr now rings VDD and then VCM, each in its own sweep with the rest quiet, and
prints VCM's gain from the VCM pin beside VDD's.

.. list-table:: filter_psrr, gain to OUT in dB, conveyor extracted, rest schematic
   :header-rows: 1

   * - corner
     - code
     - VDD 1 kHz
     - VDD 1 MHz
     - VDD 10 MHz
     - VDD 100 MHz
     - VCM 1 kHz
     - VCM 1 MHz
     - VCM 10 MHz
     - VCM 100 MHz
     - VCM largest
   * - tt
     - 3
     - -53.6
     - -58.3
     - -61.2
     - -27.1
     - -51.6
     - -30.4
     - -33.0
     - -18.8
     - -18.6 (91 MHz)
   * - ss_cold
     - 1
     - -51.7
     - -55.9
     - -57.5
     - -26.3
     - -52.9
     - -29.8
     - -32.9
     - -19.5
     - -19.5 (100 MHz)
   * - ss_hot
     - 0
     - -51.0
     - -55.0
     - -59.9
     - -22.5
     - -53.7
     - -29.6
     - -29.7
     - -19.4
     - -16.4 (76 MHz)
   * - ff_cold
     - 7
     - -56.7
     - -61.4
     - -62.6
     - -33.0
     - -50.3
     - -31.2
     - -36.9
     - -21.9
     - -21.9 (100 MHz)
   * - ff_hot
     - 6
     - -54.2
     - -57.0
     - -77.5
     - -27.8
     - -51.1
     - -30.6
     - -34.0
     - -17.7
     - -17.3 (91 MHz)

VCM does not reach OUT at -9 dB at 1 MHz, as was expected when OUT was taken to follow VCM
above f0, but at -30 dB. By the circuit's equations VCM enters N1 through R1 and R3 and N2
through R2 and RQ with opposite signs, and the banks return to VSS, so it cancels to the
match of those pairs (R3 is drawn 0.7% longer than R1, and RQ 2.6% shorter than R2).

Neither aim for VDD is met: at least 60 dB to 1 MHz (51.0 to 56.7 dB at 1 kHz) and at
least 40 dB at 100 MHz (22.5 to 33.0 dB). benches/filter_psrr_split.sp puts every block
on its own VDD source and rings one at a time (the three conveyors, the buffer, the bias
and both banks together). It ran at tt (code 3) and ss_hot (code 0), each from a scratch
script that assembles the deck at the corner as the benches do, with the extracted
conveyor. The six complex gains add up to filter_psrr's figure at every frequency given.

.. list-table:: VDD of one block to OUT in dB, filter_psrr_split.sp, conveyor extracted, rest schematic
   :header-rows: 1

   * - block
     - tt 1 kHz
     - tt 1 MHz
     - tt 10 MHz
     - tt 100 MHz
     - ss_hot 1 kHz
     - ss_hot 1 MHz
     - ss_hot 10 MHz
     - ss_hot 100 MHz
   * - CCII1
     - -59.5
     - -60.6
     - -83.5
     - -86.4
     - -56.9
     - -58.0
     - -82.1
     - -86.2
   * - CCII2
     - -100.3
     - -58.3
     - -68.3
     - -46.9
     - -97.1
     - -56.3
     - -63.4
     - -43.4
   * - CCII3
     - -59.6
     - -60.9
     - -81.1
     - -33.4
     - -57.0
     - -58.4
     - -74.4
     - -29.5
   * - buffer
     - -95.5
     - -57.5
     - -59.8
     - -28.6
     - -91.4
     - -54.3
     - -54.4
     - -24.3
   * - bias
     - -97.8
     - -66.1
     - -57.9
     - -44.7
     - -93.8
     - -63.2
     - -53.5
     - -43.3
   * - banks
     - -151.9
     - -91.2
     - -85.8
     - -81.4
     - -141.8
     - -81.1
     - -76.3
     - -78.0
   * - all
     - -53.6
     - -58.3
     - -61.2
     - -27.1
     - -51.0
     - -55.0
     - -59.9
     - -22.5

The buffer's own supply path sets the figure at 100 MHz, and CCII3's adds to it. In the
band CCII1 and CCII3 set it together, each about 6 dB under the sum. At 1 MHz the three
conveyors and the buffer each give -54 to -61 dB.

Failures met while the bench was built:

- An `.if` block chose the switched or the static load from a parameter, and ngspice
  stopped on parameters that the kit's model files name but never define (crdlm4 and
  others), because `.if` makes it evaluate every `.param` of the deck. The static load is
  now an edit of the deck's text by the bench (athryx.benches.static_load).
- The first cut took two tone periods to settle, a 2 ns step and the clocks in both runs:
  269 s for the switched run and 166 s for the static one at tt. The samples settle within
  0.85 us at every corner (the static SINAD from 0.55 us still reads 0.6 dB low at
  ss_hot), so the bench settles for 1 us. The static run drops the clocks, whose edges
  forced short steps, takes a 5 ns step and reads at the switched run's instants.
- The switched SINAD moved with the time step. With the standard gate at tt, a 2 ns step
  gave 41.32 dB, 1 ns 40.56 dB and 0.5 ns 40.37 dB, and at ff_hot 1 ns gave 42.39 dB
  against 43.12 dB at 0.25 ns. trtol of 1 at steps of 2.5 to 20 ns scattered from 38.6 to
  42.2 dB at tt, and chgtol of 1e-16 at 2 ns gave 41.0 and 42.6 dB at ff_hot, so neither
  buys a longer step. With the deck's gate, ff_hot reads 38.28 dB at 1 ns, 38.08 dB at 0.5
  ns and 38.03 dB at 0.25 ns, and tt 37.20 and 37.30 dB at 1 and 0.5 ns, so the switched
  run takes 0.5 ns.
- A gate of standard devices 10 and 20 um wide, read 5 ns after the track edge, gave 61.4
  dB from an ideal source at tt, about the static figure, from its charge injection and a
  lag that varies over the swing. Reading 1 ns before the edge removes the injection, and
  80 and 160 um wide gave 79.7 dB there.
- The bench then read 36.6 dB at ss_cold, which was the switch and not the filter: at 1.62
  V and -40 C the standard gate leaves a dead band around VCM and gives 36.7 dB from an
  ideal source (an NMOS alone 15.0 dB). The gate is now of low-threshold devices
  (nfet_01v8_lvt 80/0.15, pfet_01v8_lvt 320/0.35), 80.0 dB at ss_cold.
- The reset NMOS of standard threshold left the capacitor 177 mV from VCM at the end of
  the reset at ss_cold, since VCM sits 0.81 V under its gate there. A low-threshold NMOS
  20 um wide leaves less than 1 uV at every corner.
