* Static integrating-phase set-up shared by the loop, noise and OTA AC testbenches

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vsrefp srefp 0 dc 1.1 ac {r3}
vsrefn srefn 0 dc 0.7 ac {-r3}
vsvcm svcm 0 0.9
vsvcmi svcmi 0 1.0
rsrefp srefp vrefp 10
rsrefn srefn vrefn 10
rsvcm svcm vcm 10
rsvcmi svcmi vcmi 10
vsinp sinp 0 0.95
vsinn sinn 0 0.85
rsinp sinp vinp 1k
rsinn sinn vinn 1k

* BIAS
.include $ROOT/benches/trim_pins.sp
vitest itest 0 0.9
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias

* PHASE 2 HELD
* CLK low holds the clock generator in phase 2, and a high decision selects
* VREFP on the positive side. Reset is held off through a kit inverter.
rsclk 0 clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
rsd vdd dset 1k
rsdb 0 dbset 1k
xdac dset dbset p2 p2b refp_on refp_onb refn_on refn_onb vdd 0 dac
rsrst vdd rstoff 1k
xrst rstoff 0 0 vdd vdd intrst sky130_fd_sc_hd__inv_2
xrstb intrst 0 0 vdd vdd intrst_n sky130_fd_sc_hd__inv_2
* CHOP low holds both quads straight, as in the integrating phase
rschop 0 chop 1k

* SUMMING-NODE CAPACITANCE
* A third copy of the first integrator with its choppers and its outputs
* held at AC ground. A differential current into the summing nodes sees
* Cs1, Ci1 and Cp, which holds the input quad too. Driving VREFP (r3),
* which the DAC puts on Cs1, or the held positive output (o3) divides onto
* the floating summing node in the ratio of Cs1 or Ci1 to the whole.
* vcg3p and vcg3n carry the OTA's own gate current, which gives Cg.
xint3 vinp vinn vrefp vrefn vcm vcmi s3p s3n x3p x3n
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator1
xchop3 s3p s3n g3p g3n y3p y3n x3p x3n clk chop intrst_n vcmi vdd 0 chopper
xota3 a3n a3p y3p y3n y3p y3n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
vcg3p g3p a3p dc 0
vcg3n g3n a3n dc 0
cg3p x3p x3g 1u
vg3p x3g 0 dc 0 ac {o3}
cg3n x3n x3h 1u
vg3n x3h 0 dc 0 ac {-o3}
rb3p s3p vcmi 10g noisy=0
rb3n s3n vcmi 10g noisy=0
.param i3=0 r3=0 o3=0
ii3p 0 s3p dc 0 ac {i3}
ii3n 0 s3n dc 0 ac {-i3}
xunit cu 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
iiu 0 cu dc 0 ac {i3}
rbu cu 0 10g noisy=0

