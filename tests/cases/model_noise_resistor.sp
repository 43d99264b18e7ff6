thermal noise of 10 kohm and 40 kohm, read as the model noise is read
.control
pre_osdi ccii.osdi
.endc
ia 0 a dc 0 ac 1
ra a 0 10k
ib 0 b dc 0 ac 1
rb b 0 40k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(a) ia dec 10 1k 10meg
setplot previous
wrdata noise_10k.txt onoise_spectrum inoise_spectrum
noise v(b) ib dec 10 1k 10meg
setplot previous
wrdata noise_40k.txt onoise_spectrum inoise_spectrum
.endc
.end
