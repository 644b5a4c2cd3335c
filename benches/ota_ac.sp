OTA unity-gain frequency with the first integrator's network as load
.include $ROOT/cir/bias.sp
.include $ROOT/cir/clkgen.sp
.include $ROOT/cir/dac.sp
.include $ROOT/cir/switches.sp
.include $ROOT/cir/integrator1.sp
.include $ROOT/cir/chopper.sp
* The DAC, the chopper and the reset drive need the kit's standard cells,
* which signoff does not supply when only the OTA is listed.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/phase2_env.sp
.include $ROOT/benches/ota_open_loop.sp

* KLU finds each operating point of the offset null without true gmin
* stepping here, in half the time of the default solver.
.options klu

* FIRST INTEGRATOR, INTEGRATING PHASE
* The OTA drives the network through the output quad, held straight. vlp
* and vln carry the current that the quad and the network draw from each
* output.
xint1 vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator1
xchop s1p s1n g1p g1n o1p o1n x1p x1n clk chop intrst_n vcmi vdd 0 chopper
vlp outp o1p dc 0
vln outn o1n dc 0

* INPUT PAIR ON THE SUMMING NODES
* A copy of the OTA puts its input capacitance behind the input quad, as the
* OTA's own inputs do in the closed loop. Its outputs sit on VCM, because
* left open they would swing with its full gain and multiply its feedback
* capacitance.
xotag g1n g1p vcm vcm vcm vcm vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

* DC PATHS
* The summing nodes float in the integrating phase. 10 GOhm to VCMI sets their level.
rb1p s1p vcmi 10g
rb1n s1n vcmi 10g

.control
set num_threads=1
save outp outn x1p x1n inp inn vlp#branch
.endc

.include $ROOT/benches/offset_null.sp

.control
* AC
* The gain is read at x1, behind the output quad. Above about 100 MHz the
* quad's resistance parts the OTA output from the network, and the output
* node alone would cross 0 dB on its own small capacitance.
ac dec 50 1k 2g
let gain = (v(x1p) - v(x1n)) / (v(inp) - v(inn))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
let ugf = 0
meas ac ugf when gain_db=0
if ugf le 0
  echo "ERROR: gain does not cross 0 dB"
  quit 1
end
meas ac phase_ugf find phase_deg at=$&ugf
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
let dc_gain_db = gain_db[0]

* LOAD A SIDE
* At 100 kHz, where the switches' resistance is negligible, and at the
* unity-gain frequency, where the top-plate switch has partly cut Cs1 off
let load = imag(i(vlp) / v(outp)) / (2 * pi * real(frequency))
meas ac load_at find load at=100k
meas ac load_at_ugf find load at=$&ugf
let load_ff = 1e15 * load_at
let load_ugf_ff = 1e15 * load_at_ugf

wrdata ota_ac.dat gain_db phase_deg
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "load_ff = $&load_ff"
echo "load_ugf_ff = $&load_ugf_ff"
quit 0
.endc
.end
