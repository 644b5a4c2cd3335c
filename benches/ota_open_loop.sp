* Open-loop OTA at the trimmed code, driven differentially about VCMI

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
vhalf inpsrc vcmisrc dc 0
binn innsrc vcmisrc v=-v(inpsrc,vcmisrc)
rinp inpsrc inp 1k
rinn innsrc inn 1k
