ccii z-port and input noise, each conveyor at its own bias currents and resistor
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ccii.spice

* supplies and common mode, noiseless
vdd vdd 0 {vdd}
vcmsource vcmsource 0 {vdd/2} ac 0
rcm vcmsource vcm 10 noisy=0

* each conveyor with a noiseless r at x and z into a noiseless 100 ohm sense resistor
vysource1 ysource1 vcm dc 0 ac 1
rsource1 ysource1 y1 1k noisy=0
xdut1 vdd 0 y1 x1 x1 z1 iba1 ibb1 ccii
rx1 x1 vcm 2.54k noisy=0
cw_x1 x1 0 20f
rzsense1 z1 vcmsource 100 noisy=0

vysource2 ysource2 vcm dc 0 ac 1
rsource2 ysource2 y2 1k noisy=0
xdut2 vdd 0 y2 x2 x2 z2 iba2 ibb2 ccii
rx2 x2 vcm 1.7k noisy=0
cw_x2 x2 0 20f
rzsense2 z2 vcmsource 100 noisy=0

vysource3 y3 vcm dc 0 ac 1
xdut3 vdd 0 y3 x3 x3 z3 iba3 ibb3 ccii
rx3 x3 vcm 2.56k noisy=0
cw_x3 x3 0 20f
rzsense3 z3 vcmsource 100 noisy=0

* bias currents held ideal at the bias cell's outputs, so that only the conveyors' own
* devices make noise; the bias cell's noise is counted where the filter is simulated
iba1 vdd iba1 10u
ibb1 vdd ibb1 10u
iba2 vdd iba2 10u
ibb2 vdd ibb2 15u
iba3 vdd iba3 10u
ibb3 vdd ibb3 10u

* reference 4kT/R at the run temperature
vref refsource 0 dc 0 ac 1
rref ref 0 2.65k

* the filter's poly resistor on its own, to show that the kit's model makes thermal noise
xrpoly poly 0 0 sky130_fd_pr__res_high_po w=5.73 l=44.84
ipoly 0 poly dc 1u ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* reference resistor; the grid puts 1 kHz at 0 and 1 MHz at 60
noise v(ref) vref dec 20 1k 10meg
setplot noise1
let unit = onoise_spectrum[60]^2 / 2650^2
set unit = "$&unit"
destroy all

* spectra of every conveyor: the z current through its 100 ohm, then x over the y source
foreach conveyor 1 2 3
  noise v(z$conveyor) vysource$conveyor dec 20 1k 10meg
  setplot noise1
  let iz_spectrum = onoise_spectrum / 100
  wrdata noise_ccii{$conveyor}_z.txt iz_spectrum
  let white = iz_spectrum[60]^2 / $unit
  echo "zn_white_ccii{$conveyor}_units = $&white"
  destroy all
  noise v(x$conveyor) vysource$conveyor dec 20 1k 10meg
  setplot noise1
  wrdata noise_ccii{$conveyor}_x.txt onoise_spectrum inoise_spectrum
  let vin = 1e9 * inoise_spectrum[60]
  let vin1k = 1e9 * inoise_spectrum[0]
  echo "vn_in_1mhz_ccii{$conveyor}_nv = $&vin"
  echo "vn_in_1khz_ccii{$conveyor}_nv = $&vin1k"
  destroy all
end

* the poly resistor's open-circuit noise against 4kT R of its own dc resistance
op
let rpoly = v(poly) / 1u
set rpoly = "$&rpoly"
noise v(poly) ipoly dec 20 1k 10meg
setplot noise1
let ratio = onoise_spectrum[60]^2 / ($unit * 2650 * $rpoly)
echo "poly_r_ohm = $rpoly"
echo "poly_noise_over_4ktr = $&ratio"
.endc
.end
