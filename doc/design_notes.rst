Design notes
============

Failures met while the first cut was built, each with its cause and the fix taken. All
figures are schematic simulations. Those of a failure on the way come from single runs of
the named bench at the named corner (`signoff sim ... --samples 0` or the same bench
driver in a scratch folder) during design, which are not kept; the final figures name run
F2, whose table is in the README.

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

Output buffer
-------------

- The loop probe first read a positive loop gain of -349 at DC. The bench's source
  returned to the VCM node, which OUT moves through R3 and VCM's 10 ohm, and that closed a
  second loop around INP. The source now returns to the mid-rail source itself.
- Plain pfet_01v8 (|Vth| about 1.0 V) left the folding sources in triode with 0.13 V across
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
against the specification's -50. At the positive peak the buffer's native input pair leaves
saturation (-21 mV) with its folding sources at 24 mV of margin. A smaller drop on R3/R4
(1.6 instead of 2.2 kohm) moved the squeeze onto the folding sources and read -42.5 dB, so
it was not kept. These cases are rows of the crossings configuration, and the THD row stands
open in the pending list.
