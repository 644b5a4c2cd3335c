* First integrator and its OTA in the integrating phase, shared by the noise testbenches

* FIRST INTEGRATOR, INTEGRATING PHASE
* vnref sits between the input quad and the OTA's positive input, so inoise
* is the noise of the amplifier and of the quad's switches referred to the
* OTA's input in this network. Both quads are held straight.
xint1 vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator1
xchop s1p s1n g1p g1n o1p o1n x1p x1n clk chop intrst_n vcmi vdd 0 chopper
xota1 n1 g1p o1p o1n o1p o1n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
vnref n1 g1n dc 0 ac 1

* SECOND OTA ON THE BIAS LINES
xota2 vcmi vcmi out2p out2n out2p out2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

* DC PATHS
* Noiseless, with poles far below 10 Hz. They hold the summing nodes near
* VCMI and close the loop at DC.
rf1p x1p s1p 100g noisy=0
rf1n x1n s1n 100g noisy=0
rb1p s1p vcmi 10g noisy=0
rb1n s1n vcmi 10g noisy=0

* TEMPERATURE
btemp tempc 0 v=temper
