* OTA under test, driven open loop about a summing-node CM of its own

* INPUT
* vsumcm sets the input CM apart from VCMI. vhalf is half the differential
* input, and binn mirrors it about vsumcm. The AC drive is 1 V differential.
vsumcm sumcm 0 1.0
vhalf inpsrc sumcm dc 0 ac 0.5
binn innsrc sumcm v=-v(inpsrc,sumcm)
rinp inpsrc inp 1k
rinn innsrc inn 1k

* OTA
xota inp inn outp outn outp outn vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
