* generated from cells/ by python3 -m athryx.deck, do not edit
.subckt integrator VDD VSS VCM Y Z IBA IBB T0 T1 T2 rlength=22.01 rwidth=2.85 cnom=42.4
xconveyor VDD VSS Y x x Z IBA IBB ccii

* body at vss
xr x VCM VSS sky130_fd_pr__res_high_po w={rwidth} l={rlength}

xbank Z VDD VSS T0 T1 T2 trimcap cnom={cnom}

* wire estimates
cw_x x VSS 20f
.ends integrator
.subckt invamp VDD VSS VCM IN Z IBA IBB rlength=22.01 rwidth=2.85
xconveyor VDD VSS VCM x x Z IBA IBB ccii

* matched to the input resistor for unity dc gain
xr IN x VSS sky130_fd_pr__res_high_po w={rwidth} l={rlength}

* wire estimates
cw_x x VSS 20f
.ends invamp
.subckt athryx_lpf VDD VSS VCM IN OUT TRIM0 TRIM1 TRIM2

* input integrator, c1 = sqrt 2 c2
* r1 and r3 at 5.73 um, so that their mismatch leaves the passband gain room
xintegrator1 VDD VSS VCM IN n1 iba1 ibb1 TRIM0 TRIM1 TRIM2 integrator rlength=44.84 rwidth=5.73 cnom=42.4

* second integrator, r2 = r / sqrt 2
xintegrator2 VDD VSS VCM n1 n2 iba2 ibb2 TRIM0 TRIM1 TRIM2 integrator rlength=14.95 cnom=30

* loop closure into n1
* 0.7% longer than r1, the conveyors' gain loss at tt
xinvamp VDD VSS VCM OUT n1 iba3 ibb3 invamp rlength=45.18 rwidth=5.73
ikick VSS n1 pwl(0 0 1e-06 0 1.001e-06 1e-05)

* damping at n2, q = rq / r
xrq n2 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=14.56

xbuffer VDD VSS n2 OUT OUT ibuf buffer

xbias VDD VSS iba1 ibb1 iba2 ibb2 iba3 ibb3 ibuf bias

* wire estimates
cw_n1 n1 VSS 80f
cw_n2 n2 VSS 80f
cw_out OUT VSS 40f
.ends athryx_lpf
