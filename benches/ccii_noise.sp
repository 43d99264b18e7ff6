ccii z-port and input noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ccii.spice

* supplies and common mode, noiseless
vdd vdd 0 {vdd}
vcmsource vcmsource 0 {vdd/2} ac 0
rcm vcmsource vcm 10 noisy=0
vysource ysource vcm dc 0 ac 1
rsource ysource y 1k noisy=0

* the conveyor with a noiseless r at x and z into a noiseless 100 ohm sense resistor
xdut vdd 0 y x x z iba ibb ccii
rx x vcm 2.65k noisy=0
cw_x x 0 20f
rzsense z vcmsource 100 noisy=0

* bias currents held ideal, so that only the conveyor's own devices make noise; the bias
* cell's noise is counted where the filter is simulated
iba vdd iba 10u
ibb vdd ibb 10u

* reference 4kT/R at the run temperature
rref ref 0 2.65k

* the filter's poly resistor on its own, to show that the kit's model makes thermal noise
xrpoly poly 0 0 sky130_fd_pr__res_high_po w=5.73 l=44.84
ipoly 0 poly dc 1u ac 0

.control
set num_threads=1
option numdgt=7

* noise1 and noise2: reference resistor; the grid puts 1 kHz at 0 and 1 MHz at 60
noise v(ref) vysource dec 20 1k 10meg
setplot noise1
let unit = onoise_spectrum[60]^2 / 2650^2
set unit = "$&unit"

* noise3 and noise4: z-port current through the 100 ohm sense resistor
noise v(z) vysource dec 20 1k 10meg
setplot noise3
let iz2 = onoise_spectrum^2 / 100^2
let white = iz2[60] / $unit
let flicker = (iz2[0] - iz2[60]) / $unit
* flicker share: the excess over the 1 MHz level below 1 MHz, trapezoids
let excess = iz2[0,60] - iz2[60]
let lower = excess[0,59]
let upper = excess[1,60]
let width = frequency[1,60] - frequency[0,59]
let area = (lower + upper) / 2 * width
let flicker_share = mean(area) * length(area) / ($unit * (10e6 - 1e3))
echo "zn_white_units = $&white"
echo "zn_flicker_1k_units = $&flicker"
echo "zn_flicker_int_units = $&flicker_share"
setplot noise4
let integrated = onoise_total^2 / 100^2 / ($unit * (10e6 - 1e3))
echo "zn_int_units = $&integrated"

* noise5 and noise6: input-referred, x over the y source
noise v(x) vysource dec 20 1k 10meg
setplot noise5
let vin = 1e9 * inoise_spectrum[60]
let vin1k = 1e9 * inoise_spectrum[0]
echo "vn_in_1mhz_nv = $&vin"
echo "vn_in_1khz_nv = $&vin1k"

* noise7: the poly resistor's open-circuit noise against 4kT R of its own dc resistance
op
let rpoly = v(poly) / 1u
set rpoly = "$&rpoly"
noise v(poly) ipoly dec 20 1k 10meg
setplot noise7
let ratio = onoise_spectrum[60]^2 / ($unit * 2650 * $rpoly)
echo "poly_r_ohm = $rpoly"
echo "poly_noise_over_4ktr = $&ratio"
.endc
.end
