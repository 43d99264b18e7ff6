# Athryx

Athryx is a 2.0 MHz second-order Butterworth low-pass filter IP for SKY130 at 1.8 V, meant
to sit ahead of a sampling ADC. It is built from three second-generation current conveyors
(CCII+), and it is designed around the real conveyor: the X-port impedance Zx and the
transadmittance Yzy, which shift both gain and cutoff, are measured on every conveyor and
folded into the filter's resistors, not left to a macromodel. Its main figure is output noise.

Every circuit is hand-written SPICE on the kit's devices (res_high_po resistors, MIM
capacitors, native-NMOS input pairs), and every figure below comes from ngspice on the
transistor netlist.

## Block diagram

```
              VCM                            VCM
               |                              |
               R1                             R2
               |                              |
               X1                             X2
 IN --1k--> Y1 CCII1 Z1 ---+         +--> Y2 CCII2 Z2 ---+
                           |         |                   |
                           +-- N1 ---+                   +-- N2 --> buffer --+--> OUT --100 ohm--> 2 pF
                           |                             |                   |
                        C1 bank                       C2 bank                |
              VCM          |                          RQ to VCM              |
               |           |                                                 |
               Y3 CCII3 Z3-+                                                 |
                  X3                                                         |
                   +----------------------- R3 ------------------------------+
```

N1 integrates G1 Vin - G3 Vout on C1, N2 integrates G2 V1 on C2 with RQ for damping, and the
buffer drives OUT. With ideal conveyors w0 = 1/(R C2), Q = RQ/R and the DC gain is R3/R1;
with real ones each G becomes Ai/(R + Zx).

| cell | file | contents |
|---|---|---|
| ccii | cells/ccii.spice | op-amp follower with a duplicated class-A output stage (X and Z), native NMOS input pair, folded cascode |
| buffer | cells/buffer.spice | two-stage Miller follower for R3 and the ADC load |
| bias | cells/bias.spice | beta multiplier with start-up, V/R reference, filtered PMOS outputs |
| trimcap | cells/trimcap.spice | MIM bank C_nom (0.769 + 0.0785 code), NMOS bottom-plate switches, local inverters |
| integrator | cells/integrator.spice | ccii, R from X to VCM, trimcap at Z |
| invamp | cells/invamp.spice | ccii with Y at VCM, R3 from IN to X |
| athryx_lpf | cells/athryx_lpf.spice | the filter |

| pin | use |
|---|---|
| VDD, VSS | 1.62 to 1.98 V |
| VCM | VDD/2 from the system, at most 10 ohm |
| IN | VCM +/- 0.2 V, driven through 1 kohm |
| OUT | VCM +/- 0.2 V into 100 ohm and 2 pF |
| TRIM0..2 | static trim code, 0 or VDD; both capacitor banks follow it |

## Results

RESULTS_TABLE

## Tools

The project needs ngspice (45 is used here), the kit under `$PDK_ROOT` (sky130A), Python 3.11
with numpy, scipy, pytest and matplotlib, GNU make, and `signoff`, the sign-off command of
this machine. `signoff run signoff/athryx.toml` simulates every bench of the configuration at
every corner and holds each figure to its limit. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, each with its reason.

## Use

Two commands do all the set-up and the work on a fresh machine:

| command | what it does |
|---|---|
| `make filter` | installs the Python packages if missing, runs the trim search of the whole filter at tt, prints its figures and writes `build/response.png` |
| `make test` | installs the Python packages if missing, runs the unit tests (`pytest`), then `signoff run` on each configuration in `signoff/` |

`make sim BENCH=filter_noise CORNER=ss_hot` runs one bench at one corner while designing
(add `--samples 0` through `signoff sim` by hand to leave out the mismatch samples).
`.ci/run` installs what CI needs and calls `make test`.

## Layout

| folder | contents |
|---|---|
| cells/ | the hand-written subcircuits, one cell a file |
| benches/ | block benches (plain ngspice decks) |
| athryx/ | the Python that builds the whole-filter benches and turns simulator output into figures |
| tests/ | pytest on known RC networks in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and the datasheet |
