* Cs1, Ci1, Cp and the OTA's gate capacitance Cg on the third copy of the first integrator in phase2_env.sp

.control
* SUMMING-NODE CAPACITANCE
* At 100 kHz, where the switches' resistance is negligible. A current into
* the summing node gives the whole, and VREFP or the held output divides
* onto it in the ratio of Cs1 or Ci1 to the whole.
set fcap = 100e3
alterparam i3 = 1
reset
ac lin 1 $fcap $fcap
let ctotal = real(imag(1 / v(s3p)) / (2 * pi * $fcap))
let cunit = real(imag(1 / v(cu)) / (2 * pi * $fcap))
let gate_admittance = (i(vcg3p) - i(vcg3n)) / (v(a3p) - v(a3n))
let cg = real(imag(gate_admittance) / (2 * pi * $fcap))
set ctotal = $&ctotal
set cunit = $&cunit
set cg = $&cg
alterparam i3 = 0
alterparam r3 = 1
reset
ac lin 1 $fcap $fcap
let cs1 = $ctotal * real(v(s3p) / v(vrefp))
set cs1 = $&cs1
alterparam r3 = 0
alterparam o3 = 1
reset
ac lin 1 $fcap $fcap
let ci1 = $ctotal * real(v(s3p) / v(x3g))
set ci1 = $&ci1
alterparam o3 = 0
reset
let cp = $ctotal - $cs1 - $ci1
set cp = $&cp
if ($cp le 0) | ($cs1 le 0) | ($ci1 le 0) | ($cg le 0) | ($cg ge $cp)
  echo "ERROR: no usable summing-node capacitance"
  quit 1
end
.endc
