* monsd2 top level

.subckt monsd2 vdd vss vinp vinn vrefp vrefn vcm vcmi clk rst_n chop
+ trim3 trim2 trim1 trim0 itest bs

* BIAS AND CLOCKS
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd vss bias
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clkgen

* LOOP FILTER
* Each OTA takes the negative summing node on its positive input, so Ci
* closes the loop from the output of the same side.
xint1 vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n
+ vdd vss integrator1
xchop s1p s1n g1p g1n o1p o1n x1p x1n clk chop intrst_n vcmi vdd vss chopper
xota1 g1n g1p o1p o1n o1p o1n vcm vbn vbcm vbnc vbp vbpc vdd vss ota
xint2 x1p x1n vrefp vrefn vcm vcmi s2p s2n x2p x2n
+ p1 p1b p1eb p2 p2b p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n
+ vdd vss integrator2
xota2 s2n s2p x2p x2n x2p x2n vcm vbn vbcm vbnc vbp vbpc vdd vss ota

* QUANTISER AND DAC
xcmp x2p x2n p1 p1e dclear_n d db vdd vss comparator
xdac d db p2 p2b refp_on refp_onb refn_on refn_onb vdd vss dac

* CONTROL
xctrl clk rst_n d bs intrst intrst_n dclear_n vdd vss ctrl

* WIRING ESTIMATES
* Long bias and clock lines across the macro, estimated until layout
cwvbn vbn vss 50f
cwvbnc vbnc vss 50f
cwvbp vbp vss 50f
cwvbpc vbpc vss 50f
cwvbcm vbcm vss 50f
cwd d vss 20f
* Phase lines run to both integrators
cwp1 p1 vss 80f
cwp1b p1b vss 80f
cwp1eb p1eb vss 60f
cwp1e p1e vss 20f
cwp2 p2 vss 40f
cwp2b p2b vss 40f
cwp2eb p2eb vss 60f
cwdb db vss 20f
.ends monsd2
