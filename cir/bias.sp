.subckt bias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd vss

* REFERENCE CORE
* lvt because a pfet_01v8 diode does not fit 1.7 V at -40 C. 80/2 keeps Vsg near 0.85 V there and is long for output resistance.
xmp1 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmp2 core vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
* sensing device, 40/1 so that its Vgs at 10 uA (0.64 V at slow_cold) lets the core run from 1.5 V
xmn1 core vsn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* lvt because its source sits on vsn and a regular device's body effect would push the core node up into xmp2
xmn2 vpg core vsn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* TRIM RESISTOR
* 33 equal units of 0.04 R8 (R8 about 58 kOhm): 18 fixed, then 1, 2, 4 and 8 units shorted by trim0 to trim3.
* The unit length was set for 10 uA at code 8 and tt.
xr1 vsn tap1 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr11 tap10 tap11 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr12 tap11 tap12 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr13 tap12 tap13 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr14 tap13 tap14 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr15 tap14 tap15 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr16 tap15 tap16 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr17 tap16 tap17 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr18 tap17 tap18 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr19 tap18 tap19 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr20 tap19 tap20 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr21 tap20 tap21 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr22 tap21 tap22 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr23 tap22 tap23 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr24 tap23 tap24 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr25 tap24 tap25 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr26 tap25 tap26 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr27 tap26 tap27 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr28 tap27 tap28 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr29 tap28 tap29 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr30 tap29 tap30 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr31 tap30 tap31 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr32 tap31 tap32 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr33 tap32 vss vss sky130_fd_pr__res_high_po_0p69 l=3.95
* Switches sit at the grounded end, where they get the full gate drive. 10/0.15 keeps Ron near 0.1% of R8.
xms0 tap18 trim0 tap19 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xms1 tap19 trim1 tap21 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xms2 tap21 trim2 tap25 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xms3 tap25 trim3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* START-UP
* 0.42/20 pull-up is weak, so the inverter output falls once vsn passes an nfet threshold
xmu1 kick vsn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/1 pull-down
xmu2 kick vsn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/1 is enough to pull vpg down from a dead state. Its source is on vsn, so it shuts off once vsn comes
* within a threshold of the kick level, even if kick is not fully low.
xmu3 vpg kick vsn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS LINES
* xmp3, xmp4, xmp8 and xmp9 are 10 uA copies of xmp1
xmp3 vbn vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
* 10/1 at 10 uA, the unit of the OTA tail and of every sink here
xmn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmp4 vbcm vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmn4 vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PMOS LINES
* master stack at a tenth of the OTA load and its cascode, gate taken below the cascode
xmp5 pmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmp6 vbp vbpc pmid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmn5 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 1.5/1 diode: its extra Vsg over xm7 sets the load devices' Vsd, 0.24 to 0.33 V over the corners
xmp7 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn6 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* CASCODE REPLICA
* follower at the OTA pair density (a tenth of 50/1 at a tenth of the current) reproduces the OTA tail node from vcmi
xmr1 vdd vcmi reptail vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* twice the unit: 10 uA through the follower and 10 uA from the cascode branch
xmr2 reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* The cascode branch has this one current source. The follower takes up any mismatch against xmr2, so no node floats.
xmp8 vbnc vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
* 8/1 at the OTA cascode density, its source at the level the OTA pair drain must have
xmr3 vbnc vbnc repdrain vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* 13 units (0.31 V at 10 uA) put the OTA pair drain that far above its tail node, tracking vcmi.
* That keeps the pair 50 mV above Vdsat at fast_hot and its trimmed code, with the input CM at 0.85 V.
xr34 repdrain rep1 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr35 rep1 rep2 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr36 rep2 rep3 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr37 rep3 rep4 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr38 rep4 rep5 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr39 rep5 rep6 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr40 rep6 rep7 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr41 rep7 rep8 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr42 rep8 rep9 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr43 rep9 rep10 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr44 rep10 rep11 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr45 rep11 rep12 vss sky130_fd_pr__res_high_po_0p69 l=3.95
xr46 rep12 reptail vss sky130_fd_pr__res_high_po_0p69 l=3.95

* TEST COPY
xmp9 itest vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
.ends bias
