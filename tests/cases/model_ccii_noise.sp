ccii model noise, each source referred to the port that drives it
* white and 1/f on the first instance, white only at x and corner only at z on the second
.control
pre_osdi ccii.osdi
.endc
vdd vdd 0 dc 1.8
vss vss 0 dc 0
vhalf half 0 dc 0.9
.model noisy ccii_model alpha0=0.993 alpha_pole_hz=150meg rx=12 lx=3.5u ai0=0.985 ai_pole_hz=80meg
+ gzy=2u czy=0.7p gzo=3u czo=0.45p cy=0.35p
+ vn_white=18n vn_corner_hz=120k in_white=2.5p in_corner_hz=40k
.model white ccii_model alpha0=0.993 alpha_pole_hz=150meg rx=12 lx=3.5u ai0=0.985 ai_pole_hz=80meg
+ gzy=2u czy=0.7p gzo=3u czo=0.45p cy=0.35p
+ vn_white=18n vn_corner_hz=0 in_white=0 in_corner_hz=40k

* x open and z loaded by its own output conductance
vy1 y1 half dc 0 ac 1
iz1 half z1 dc 0 ac 1
n1 vdd vss y1 x1 z1 noisy
vy2 y2 half dc 0 ac 1
iz2 half z2 dc 0 ac 1
n2 vdd vss y2 x2 z2 white

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(x1) vy1 dec 10 100 100meg
setplot previous
wrdata noise_x1.txt onoise_spectrum inoise_spectrum
noise v(z1) iz1 dec 10 100 100meg
setplot previous
wrdata noise_z1.txt onoise_spectrum inoise_spectrum
noise v(x2) vy2 dec 10 100 100meg
setplot previous
wrdata noise_x2.txt onoise_spectrum inoise_spectrum
noise v(z2) iz2 dec 10 100 100meg
setplot previous
wrdata noise_z2.txt onoise_spectrum inoise_spectrum
.endc
.end
