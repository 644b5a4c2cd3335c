Input-referred noise of the first integrator
.include $ROOT/cir/switches.sp
.include $ROOT/cir/integrator1.sp
.include $ROOT/benches/phase2_env.sp
.include $ROOT/benches/noise_int1.sp

.option sparse
* Sparse rather than KLU, because KLU breaks .noise

.control
set num_threads=1
op
let temp_c = v(tempc)
set temp_c = $&temp_c
.endc

.include $ROOT/benches/summing_caps.sp

.control
* AMPLIFIER NOISE
* ngspice devices are silent in transient, so this share is an estimate
* from .noise over the signal band.
set band_low = 10
set band_high = 9.8e3
noise v(x1p,x1n) vnref dec 50 $band_low $band_high
* the totals plot, the last that noise made, is the current one
let ota = inoise_total
if (ota le 0) | (ota gt 1e-3)
  echo "ERROR: no usable noise figure"
  quit 1
end
set ota = $&ota

* CLOSED-LOOP BANDWIDTH
* The summing nodes follow vnref through the closed loop, so their response
* gives the -3 dB frequency of the integrating phase.
ac dec 50 100k 2g
let sum_gain = mag(v(s1p,s1n))
let cut = sum_gain[0] / sqrt(2)
let closed_loop_hz = 0
meas ac closed_loop_hz when sum_gain=$&cut fall=1
if closed_loop_hz le 0
  echo "ERROR: no closed-loop bandwidth"
  quit 1
end
set fcl = $&closed_loop_hz

* WHITE DENSITY
* Read at a fifth of the closed-loop bandwidth, where the density is flat.
* The density at 100 kHz gives the flicker corner of a 1/f fit as a check.
* A one-point noise run leaves no totals plot, so the spectrum is current.
let fwhite = $fcl / 5
set fwhite = $&fwhite
noise v(x1p,x1n) vnref lin 1 $fwhite $fwhite
let white = inoise_spectrum
set white = $&white
noise v(x1p,x1n) vnref lin 1 100k 100k
let flicker = inoise_spectrum
set flicker = $&flicker
let knee = ($flicker^2 - $white^2) / (1 / 100e3 - 1 / $fwhite)
let corner = knee / ($white^2 - knee / $fwhite)
if (corner le 0) | ($fwhite lt 10 * corner)
  echo "ERROR: white density read within ten times the flicker corner"
  quit 1
end
set corner = $&corner

* CHOPPING FREQUENCY
* A flip every second cycle (fs/4) moves the band to 1.25 MHz, so the
* density there stands in for the OTA's band noise when chopped.
set fchop = 1.25e6
noise v(x1p,x1n) vnref lin 1 $fchop $fchop
let chop_density = inoise_spectrum
if (chop_density le 0) | (chop_density gt 1e-6)
  echo "ERROR: no usable density at the chopping frequency"
  quit 1
end
set chop_density = $&chop_density

* INPUT REFERRED
* Amplifier noise moves charge on Cs1 and Cp alike, so it is referred to
* the input times (1 + Cp/Cs1). Sampled kT/C adds sqrt(4 k T / (Cs1 OSR))
* with OSR 256, at this corner's temperature and capacitance. The white
* noise sampled at the end of phase 2 has the first-order noise bandwidth
* pi/2 fcl and folds evenly over the Nyquist band, so 1/OSR of it is in band.
set osr = 256
let ktc = sqrt(4 * boltz * ($temp_c + 273.15) / ($cs1 * $osr))
let referred = $ota * (1 + $cp / $cs1)
let noise_bw = pi / 2 * $fcl
let sampled = $white * sqrt(noise_bw / $osr) * (1 + $cp / $cs1)
let unchopped = sqrt(referred^2 + ktc^2 + sampled^2)

* CHOPPED
* Each flip carries a fresh sample of the OTA's input noise and of the
* switches' kT/Cg as gate charge Cg a side between the isolated summing
* nodes, so it lands on Ci1 with weight 2 Cg/Cs1. Half the cycles flip at fs/4.
let chopped_ota = $chop_density * sqrt($band_high - $band_low) * (1 + $cp / $cs1)
let flip_sample = sqrt($white^2 * noise_bw + 2 * boltz * ($temp_c + 273.15) / $cg)
let flip = 2 * $cg / $cs1 * flip_sample * sqrt(0.5 / $osr)
let total = sqrt(ktc^2 + sampled^2 + chopped_ota^2 + flip^2)
let input_uvrms = 1e6 * total
let input_unchopped_uvrms = 1e6 * unchopped
let chopped_ota_uvrms = 1e6 * chopped_ota
let chop_density_nv = 1e9 * $chop_density
let flip_uvrms = 1e6 * flip
let cg_ff = 1e15 * $cg
let ota_uvrms = 1e6 * $ota
let referred_uvrms = 1e6 * referred
let ktc_uvrms = 1e6 * ktc
let sampled_uvrms = 1e6 * sampled
let white_nv = 1e9 * $white
let white_mhz = 1e-6 * $fwhite
let noise_bw_mhz = 1e-6 * noise_bw
let flicker_corner_khz = 1e-3 * $corner
let cs1_pf = 1e12 * $cs1
let ci1_pf = 1e12 * $ci1
let cp_ff = 1e15 * $cp
let sum_node_ff = 1e15 * $ctotal
let unit_ff = 1e15 * $cunit
echo "input_uvrms = $&input_uvrms"
echo "input_unchopped_uvrms = $&input_unchopped_uvrms"
echo "ota_uvrms = $&ota_uvrms"
echo "ota_referred_uvrms = $&referred_uvrms"
echo "ktc_uvrms = $&ktc_uvrms"
echo "sampled_thermal_uvrms = $&sampled_uvrms"
echo "chopped_ota_uvrms = $&chopped_ota_uvrms"
echo "chop_density_nv_rthz = $&chop_density_nv"
echo "flip_uvrms = $&flip_uvrms"
echo "white_nv_rthz = $&white_nv"
echo "white_at_mhz = $&white_mhz"
echo "noise_bw_mhz = $&noise_bw_mhz"
echo "flicker_corner_khz = $&flicker_corner_khz"
echo "cs1_pf = $&cs1_pf"
echo "cp_ff = $&cp_ff"
echo "ci1_pf = $&ci1_pf"
echo "cg_ff = $&cg_ff"
echo "sum_node_ff = $&sum_node_ff"
echo "unit_ff = $&unit_ff"
echo "temp_c = $temp_c"
quit 0
.endc
.end
