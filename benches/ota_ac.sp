OTA unity-gain frequency with the first integrator's load
.include $ROOT/cir/bias.sp

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vcmisrc vcmisrc 0 1.0
rcmi vcmisrc vcmi 10
vvcmsrc vcmsrc 0 0.9
rvcm vcmsrc vcm 10

* TRIM AND TESTER
.include $ROOT/benches/trim_pins.sp
vtester testsrc 0 0.9
rtester testsrc itest 10

* BIAS AND BOTH OTAS
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias
xota inp inn outp outn outp outn vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
* second integrator's OTA, there as the other load on the bias lines
xota2 vcmi vcmi out2p out2n out2p out2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

* INPUT
* vhalf is half the differential input, and binn mirrors it so that the input CM stays at VCMI
vhalf inpsrc vcmisrc dc 0 ac 0.5
binn innsrc vcmisrc v=-v(inpsrc,vcmisrc)
rinp inpsrc inp 1k
rinn innsrc inn 1k

* INTEGRATING-PHASE LOAD
* per side Ci1 (16 units) in series with Cs1 (4 units) and Cp, as the OTA output sees it in the first integrator
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip7 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip8 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip9 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip10 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip11 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip12 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip13 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip14 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip15 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip16 sump outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin12 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin13 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin14 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin15 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin16 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp1 sump refp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2 sump refp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3 sump refp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4 sump refp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn1 sumn refn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2 sumn refn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3 sumn refn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4 sumn refn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* Cp estimate at its 0.5 pF budget (input pair gates and switches), wiring estimate 50 fF at each output
cpp sump 0 0.5p
cpn sumn 0 0.5p
cwp outp 0 50f
cwn outn 0 50f
* DC path for the floating summing nodes
rsump sump vcmi 1g
rsumn sumn vcmi 1g

* REFERENCES
vrefpsrc refpsrc 0 1.1
vrefnsrc refnsrc 0 0.7
rrefp refpsrc refp 10
rrefn refnsrc refn 10

.control
set num_threads=1
save outp outn inp inn

* OFFSET NULL
* bisection on vhalf for zero differential output, which rises with vhalf
set lo = -10m
set hi = 10m
repeat 32
  let mid = ($lo + $hi)/2
  alter vhalf dc = $&mid
  op
  if v(outp) gt v(outn)
    set hi = $&mid
  else
    set lo = $&mid
  end
  destroy all
end
let offset = ($lo + $hi)/2
alter vhalf dc = $&offset
op
let vod = v(outp)-v(outn)
if abs(vod) gt 0.1 | abs(offset) gt 9.9m
  echo "ERROR: no output zero crossing within +/-20 mV input"
  quit 1
end

* AC
ac dec 50 1k 2g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
let ugf = 0
meas ac ugf when gain_db=0
if ugf le 0
  echo "ERROR: gain does not cross 0 dB"
  quit 1
end
meas ac phase_ugf find phase_deg at=$&ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
let dc_gain_db = gain_db[0]
wrdata ota_ac.dat gain_db phase_deg
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
quit 0
.endc
.end
