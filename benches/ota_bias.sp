* Supply, references and bias at the trimmed code, with the second OTA on the bias lines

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

* BIAS
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias
* second integrator's OTA, there as the other load on the bias lines
xota2 vcmi vcmi out2p out2n out2p out2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
