Athryx 2.0 MHz CCII Butterworth low-pass filter
===============================================

Athryx is a second-order Butterworth low-pass filter with a 2.0 MHz cutoff for the SKY130
process at 1.8 V. It sits ahead of a sampling ADC and drives its input network of 100 ohm
and 2 pF directly. The filter is built from three second-generation current conveyors
(CCII+) in a two-integrator loop, an output follower and a bias cell, with both capacitor
banks trimmed by a static 3-bit code. The design is built around the real conveyor: the
X-port impedance Zx and the transadmittance from Y to Z, which move gain and cutoff, are
measured on every conveyor at every corner and are part of the filter's sizing and of its
behavioural model.

Every figure below comes from ngspice on the transistor netlist, with the conveyor
extracted from its layout (capacitance only) and the buffer, bias and banks as
schematics, unless its source says otherwise. The run that made each figure is named
beside it.

Design
------

.. code-block:: text

                 VCM                           VCM
                  |                             |
                  R1                            R2
                  |                             |
                  X1                            X2
    IN --1k--> Y1 CCII1 Z1 ---+       +--> Y2 CCII2 Z2 ---+
                              |       |                   |
                              +- N1 --+                   +- N2 --> buffer --+--> OUT
                              |                           |                  |
                           C1 bank                     C2 bank               |
                  VCM         |                        RQ to VCM             |
                   |          |                                              |
                   Y3 CCII3 Z3+                                              |
                      X3                                                     |
                       +---------------------- R3 -----------------------------+

CCII1 converts IN into a current through R1 and integrates it on C1 at N1. CCII3, with its
Y at VCM, takes the output back through R3 into the same node, and CCII2 integrates N1 on
C2 at N2, where RQ sets the damping. The buffer is a two-stage Miller follower that drives
R3 and the ADC. With ideal conveyors the natural frequency is 1/(R C2), Q is RQ/R and the
DC gain is R3/R1. A real conveyor turns each conductance into Ai/(R + Zx) and adds Yzy's
current at Z, so the resistors are sized with Zx and the gain loss at tt folded in (R3 is
0.7% longer than R1).

The conveyor is an op-amp follower with a native NMOS input pair, a folded cascode first
stage and two copies of a class-A output stage, one driving X and one driving Z. Its
compensation capacitor returns X to the first stage's load cascode, so that Zx at 2 MHz is
set by the first node alone.

The two banks are MIM arrays of C_nom (0.769 + 0.0785 code), switched at their bottom
plates by NMOS devices from local inverters. Code 3 is nominal, and the eight codes span
about 1.5 to 2.6 MHz at tt.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VCM
     - input and return
     - mid-supply, VDD/2 from the system. It is not a high-impedance reference: R1, R2 and RQ
       return their signal current through it, 0.29 mA peak at tt with 0.4 Vpp at OUT at
       200 kHz (VCM return current in the table, record D3). At the fast corners, where those
       resistors are low, it is larger: 0.35 mA at ff_cold and 0.33 mA at ff_hot (`signoff
       sim signoff/athryx.toml thd_amplitude` at each, extracted conveyor, commit 5840468).
       CCII3's Y sits on the pin, so its source must stay under 10 ohm and quiet, since its
       noise reaches OUT (the rows VCM to OUT in the table)
   * - IN
     - input
     - signal, VCM +/- 0.2 V, driven through 1 kohm
   * - OUT
     - output
     - filtered signal, VCM +/- 0.2 V into 100 ohm and 2 pF
   * - TRIM0, TRIM1, TRIM2
     - input
     - static trim code (TRIM0 is the least significant bit), 0 or VDD, common to both banks

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 105
     - C
   * - VCM
     -
     - VDD/2
     -
     - V
   * - IN swing about VCM
     -
     -
     - 0.2
     - V peak
   * - source resistance at IN
     -
     - 1
     -
     - kohm
   * - load at OUT
     -
     - 100 ohm in series with 2 pF
     -
     -
   * - trim code
     -
     - the code whose cutoff lies nearest 2.0 MHz at the present temperature and supply
     -
     -

The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (slow devices, high resistance and
capacitance, 1.62 V, -40 and 105 C) and ff_cold and ff_hot (fast devices, low resistance
and capacitance, 1.98 V, -40 and 105 C). The trim code is the one of the eight whose cutoff
lies nearest 2.0 MHz at the corner.

The cutoff row holds only with the code chosen at the operating temperature and supply, so
the system must choose the code again when either moves. A code chosen once at 27 C and
1.8 V and then held at the same process and RC corner drifts by up to +7.7% (2.153 MHz
at sf, high RC, 1.62 V and -40 C), and it leaves 2.0 MHz +/- 6% at 14 of the 135 points of
record S1. S1 ran the behavioural model fitted on the conveyor of commit b31ef6f, before
the stack-top replica (Design notes, section Records on the model), and it has not been
repeated on the present conveyor.

Electrical characteristics
--------------------------

Min and max are taken over the five corners and typ at tt. A row measured at tt alone
reads "tt only" in min and max, and a row over mismatch samples gives the samples' range
and their mean. The sign-off rows come from run G4, the sign-off run of
signoff/athryx.toml on the present design (README). The other rows come from record D3
(`make datasheet LABEL=D3`, commit 5840468, the circuits of run G4). That record runs the
benches that no sign-off row judges: supply rejection and VCM to OUT over the corners,
THD against swing and VCM's return current at tt, and the output offset over 30 mismatch
samples at tt, all at the best trim code. A row whose limit is the specification's is a
row of the locked limits; the others are the project's.

.. include:: datasheet_table.rst

zx_2mhz is the largest Zx magnitude of the three conveyors over three standing currents
forced into X: none, and 0.8 of the output stage's standing current into and out of X.
The current into X gives the largest, 46.0 ohm at tt for CCII1. With no standing current, Zx is
21.5 ohm at tt and 32.7 ohm at ss_hot (run G4, ccii_zx). In the filter at rest, the fitted
conveyors give 21.7 and 33.1 ohm (model_zx_2mhz).

The conveyors' class-A stages set the largest swing. At 0.599 Vpp at OUT, the signal
current in CCII1's output stage equals its standing current of 112 uA. THD rises from
-55.1 dB at 0.5 Vpp to -34.1 dB at 0.6 Vpp (record D3). At ff_hot the limit falls to
0.573 Vpp (the thd_amplitude run at ff_hot named in the VCM pin's entry).

Typical characteristics
-----------------------

.. figure:: response_codes.png

   Response at every trim code, tt (record D3, filter_ac).

.. figure:: response_corners.png

   Response at the best trim code at each corner (record D3, filter_ac).

.. figure:: noise_density.png

   Output noise density at tt and the best trim code, 1 kHz to 10 MHz (record D3,
   filter_noise).

.. figure:: noise_spectrum.png

   Output noise density from 10 Hz to 100 MHz of the model filter beside the transistors
   at tt (record N1, make spectrum).

.. figure:: thd_amplitude.png

   THD at 200 kHz against the swing at OUT, tt, with the class-A limit (record D3).

.. figure:: zx.png

   Zx of the three conveyors at tt with no standing X current, each at its own bias and
   resistor (record D3, ccii_zx).

.. figure:: psrr.png

   Gain from VDD to OUT at the best trim code over the corners (record D3, filter_psrr).

.. figure:: offset.png

   Output offset, V(OUT) - V(IN), over 30 mismatch samples at tt (record D3, filter_offset).

Model
-----

A Verilog-A model of the conveyor (models/ccii.va) and of the buffer (models/buffer.va),
compiled with OpenVAF, stands in for the transistors in long records. Its equations are in
the README. At each corner the model bench fits it from the block benches run on the
extracted conveyor, each conveyor at its own bias and resistor, and compares the model
filter with the transistors at the transistors' best trim code. Its cutoff, response and
noise rows are in the table above. The model has no supply rejection, distortion,
offset, start-up or large-signal behaviour, so those figures come from the transistors
only.

Layout
------

.. figure:: ccii_layout.png

   The conveyor as drawn from the kit's device generators (layout/ccii.tcl), about
   43,700 um2 (signoff/ccii.toml, run G3). The buffer, bias cell and banks are not drawn.

Open items
----------

These rows of the sign-off are not met and stand in the project's pending list:

- THD over 30 mismatch samples at tt: 2 samples above -50 dB, the worst -45.9 dB (run G4).
- Output noise with a tenth of the 80 uVrms kept (at most 72): 79.0 uVrms at ss_hot (run
  G4). The specification's 80 uVrms is met at every corner.
- The conveyor's headroom at the top of Z's swing with Z mirroring Y at ss_hot: 12.7 mV
  against 50, on the schematic (run G4).
- The passband gain over 300 mismatch samples has not been recorded on the present
  conveyor; the last record put 6 of 300 outside +/-0.3 dB. The 30-sample row is met.
- The switched ADC input costs 22 to 26 dB of SINAD against the static 2 pF load; the
  class-AB buffer that is to close it is not built yet.
