.subckt integrator VDD VSS VCM Y Z IBA IBB T0 T1 T2 rlength=22.01 rwidth=2.85 cnom=42.4
xconveyor VDD VSS Y x x Z IBA IBB ccii

* body at vss
xr x VCM VSS sky130_fd_pr__res_high_po w={rwidth} l={rlength}

xbank Z VDD VSS T0 T1 T2 trimcap cnom={cnom}

* wire estimates
cw_x x VSS 20f
.ends integrator
