.subckt invamp VDD VSS VCM IN Z IBA IBB rlength=22.01 rwidth=2.85
xconveyor VDD VSS VCM x x Z IBA IBB ccii

* matched to the input resistor for unity dc gain
xr IN x VSS sky130_fd_pr__res_high_po w={rwidth} l={rlength}

* wire estimates
cw_x x VSS 20f
.ends invamp
