* Second integrator network, Cs2 = 0.5 pF, Cd2 = 0.25 pF, Ci2 = 1 pF
* Its OTA sits beside it at the top level, with sn on the positive input.

.subckt integrator2 x1p x1n vrefp vrefn vcm vcmi sp sn outp outn
+ p1 p1b p1eb p2 p2b p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n
+ vdd vss

* SAMPLING AND DAC CAPACITORS
* Cs2 (two units) and Cd2 (one unit) share the top plate and its switches
xcsp1 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2 tp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdp  tp dp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn1 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2 tn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdn  tn dn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* INTEGRATING CAPACITORS
xcip1 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip2 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip3 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip4 sp outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin1 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin2 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin3 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin4 sn outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* X1 SAMPLING
* Phase 1 takes x1 while the first integrator holds, phase 2 returns the
* bottom plate to VCM.
xsxp x1p bp p1 p1b vdd vss tgate wn=2 wp=4
xsxn x1n bn p1 p1b vdd vss tgate wn=2 wp=4
xsvp vcm bp p2 p2b vdd vss tgate wn=2 wp=4
xsvn vcm bn p2 p2b vdd vss tgate wn=2 wp=4

* DAC
* Cd2 rests at VCM in phase 1 and takes the reference in phase 2
xsdcp vcm dp p1 p1b vdd vss tgate wn=2 wp=4
xsdcn vcm dn p1 p1b vdd vss tgate wn=2 wp=4
xsrpp vrefp dp refp_on refp_onb vdd vss tgate wn=2 wp=4
xsrnp vrefn dp refn_on refn_onb vdd vss tgate wn=2 wp=4
xsrpn vrefn dn refp_on refp_onb vdd vss tgate wn=2 wp=4
xsrnn vrefp dn refn_on refn_onb vdd vss tgate wn=2 wp=4

* TOP-PLATE SWITCHES
xstp tp vcmi p1eb vcmi pswitch w=12
xstn tn vcmi p1eb vcmi pswitch w=12
xssp tp sp p2eb vcmi pswitch w=18
xssn tn sn p2eb vcmi pswitch w=18

* RESET
xsrsp sp vcmi intrst_n vcmi pswitch w=4
xsrsn sn vcmi intrst_n vcmi pswitch w=4
xsro outp outn intrst intrst_n vdd vss tgate wn=4 wp=8

* WIRING ESTIMATES
* Wire and bottom-plate capacitance, estimated until layout
cwsp sp vss 30f
cwsn sn vss 30f
cwtp tp vss 20f
cwtn tn vss 20f
cwbp bp vss 25f
cwbn bn vss 25f
cwdp dp vss 15f
cwdn dn vss 15f
cwop outp vss 60f
cwon outn vss 60f
.ends integrator2
