buffer model input noise as a follower into 1.5 kohm
.control
pre_osdi buffer.osdi
.endc
vdd vdd 0 dc 1.8
vss vss 0 dc 0
vhalf half 0 dc 0.9
.model amplifier buffer_model gain0=2500 ugf_hz=180meg p2_hz=420meg rout=3.3k vn_white=22n vn_corner_hz=60k
vin in half dc 0 ac 1
nbuf vdd vss in out out amplifier
rload out half 1.5k noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(out) vin dec 10 100 100meg
setplot previous
wrdata noise_buffer.txt onoise_spectrum inoise_spectrum
.endc
.end
