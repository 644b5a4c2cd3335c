* First integrator network, Cs1/Ci1 = 2 pF / 8 pF, Cs1 shared by input and DAC
* Its OTA sits beside it at the top level, with sn on the positive input.

.subckt integrator1 vinp vinn vrefp vrefn vcm vcmi sp sn outp outn
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n
+ vdd vss

* SAMPLING CAPACITORS
* Eight 0.25 pF units a side, top plate (c0) facing the summing node. 2 pF
* halves the kT/C power of the first release's 1 pF and the flip's weight 2 Cg/Cs1.
xcsp1 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp5 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp6 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp7 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp8 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn1 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn5 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn6 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn7 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn8 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* INTEGRATING CAPACITORS
* Thirty-two units a side from summing node to output, Cs1/Ci1 kept at 1/4
xcip1  sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip2  sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip3  sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip4  sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip5  sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip6  sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip7  sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip8  sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip9  sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip10 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip11 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip12 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip13 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip14 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip15 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip16 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip17 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip18 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip19 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip20 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip21 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip22 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip23 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip24 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip25 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip26 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip27 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip28 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip29 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip30 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip31 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip32 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin1  sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin2  sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin3  sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin4  sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin5  sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin6  sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin7  sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin8  sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin9  sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin10 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin11 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin12 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin13 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin14 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin15 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin16 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin17 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin18 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin19 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin20 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin21 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin22 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin23 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin24 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin25 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin26 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin27 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin28 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin29 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin30 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin31 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin32 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* INPUT SWITCHES, PHASE 1
* Twice the first release's width for twice Cs1, 2.5 kOhm worst case at slow_cold
xsip vinp bp p1 p1b vdd vss tgate wn=4 wp=8
xsin vinn bn p1 p1b vdd vss tgate wn=4 wp=8

* DAC SWITCHES, PHASE 2
* D = 1 puts VREFP on the positive side, so the bit is subtracted
xsrpp vrefp bp refp_on refp_onb vdd vss tgate wn=8 wp=16
xsrnp vrefn bp refn_on refn_onb vdd vss tgate wn=8 wp=16
xsrpn vrefn bn refp_on refp_onb vdd vss tgate wn=8 wp=16
xsrnn vrefp bn refn_on refn_onb vdd vss tgate wn=8 wp=16

* TOP-PLATE SWITCHES
* The early phase opens the top plate first, so the input switch adds no
* signal-dependent charge. The summing switch is in the integrating loop,
* hence 32 um for under 1 kOhm at slow_cold. It stays at 32 um with 2 pF,
* because every micron of it is Cp.
xstp tp vcmi p1eb vcmi pswitch w=36
xstn tn vcmi p1eb vcmi pswitch w=36
xssp tp sp p2eb vcmi pswitch w=32
xssn tn sn p2eb vcmi pswitch w=32

* RESET
* Summing nodes to VCMI and the outputs shorted together, so both integrators
* restart from zero with the summing nodes at VCMI and the CMFB holding VCM.
* The DAC still dumps Cs1's charge on the summing nodes every phase 2 of the
* reset, and the open-loop OTA turns what is left at its end into x1. At 4 um
* 4.8 mV remained at slow_cold and x1 left reset at 15.7 mV, so the switches
* went to 12 um. Twice Cs1 dumps twice the charge, and at 12 um the model's
* x2 then parted from the transistors' by 54 mV at slow_cold, so the switches
* and the output short are twice as wide again.
xsrsp sp vcmi intrst_n vcmi pswitch w=24
xsrsn sn vcmi intrst_n vcmi pswitch w=24
xsro outp outn intrst intrst_n vdd vss tgate wn=8 wp=16

* WIRING ESTIMATES
* Wire and bottom-plate capacitance, estimated until layout and scaled with
* the arrays of the 2 pF and 8 pF capacitors
cwsp sp vss 40f
cwsn sn vss 40f
cwtp tp vss 30f
cwtn tn vss 30f
cwbp bp vss 80f
cwbn bn vss 80f
cwop outp vss 80f
cwon outn vss 80f
.ends integrator1
