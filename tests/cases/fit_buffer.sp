buffer model with known parameters, wired as the buffer testbench
* a resistive load of 2.7 kohm, so that the loop gain has exactly the model's two poles
.control
pre_osdi buffer.osdi
.endc
vdd vdd 0 dc 1.8
vss vss 0 dc 0
vhalf half 0 dc 0.9
.model known buffer_model gain0=2600 ugf_hz=90meg p2_hz=220meg rout=470

vin src half dc 0 ac 0
rsrc src inp 1k
nbuffer vdd vss inp fb outpin known
voutsense out outpin 0
vprobe_buffer fb out dc 0 ac 1
iprobe_buffer 0 fb dc 0 ac 0
rload out half 2.7k
izout 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 40 10k 1g
wrdata buffer_v.txt v(fb) i(vprobe_buffer)
alter vprobe_buffer acmag = 0
alter iprobe_buffer acmag = 1
ac dec 40 10k 1g
wrdata buffer_i.txt v(fb) i(vprobe_buffer)
alter iprobe_buffer acmag = 0
alter izout acmag = 1
ac dec 40 10k 1g
wrdata buffer_zout.txt v(out) i(voutsense)
.endc
.end
