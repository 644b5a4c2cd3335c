* Input and output choppers of the first integrator's OTA

.subckt chopper sp sn gp gn op on xp xn clk chop intrst_n vcmi vdd vss

* CHOPPER STATE
* The divider counts rising edges of CLK and flips the quads at every second
* cycle (fs/4). Flops clocked by p1 itself flipped at irregular edges in runs
* at a 2 ns step, because no source edge there makes ngspice shorten its
* step. The flops clear asynchronously while reset is asserted or CHOP is
* low, and the same signal gates the delayed state, so a deck with no clock
* also sees the quads straight. A change of CHOP while running can therefore
* flip outside the gap between the phases and costs one sample.
xrun chop intrst_n vss vss vdd vdd run sky130_fd_sc_hd__and2_1
xq0 clk q0n run vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xq0i q0 vss vss vdd vdd q0n sky130_fd_sc_hd__inv_1
xnext state q0 vss vss vdd vdd next sky130_fd_sc_hd__xor2_1
xstate clk next run vss vss vdd vdd state sky130_fd_sc_hd__dfrtp_1

* FLIP DELAY
* OTA1's gates hold the summing nodes' difference as the input quad opens and
* give it to the other side, where Cg/Ci1 of it stays on x1. As p1 rises, Cs2
* draws its charge from x1 and the summing nodes swing by up to 60 mV for
* some 10 ns, and flips just after that edge stepped x1 by 1.2 to 2.9 mV at
* tt. The quads therefore open in the gap between p2e's fall and p1's rise
* (1.9 to 2.7 ns after the one and 2.2 to 3.0 ns before the other over the
* corners). Four stages like the clkgen's long-channel delays follow that gap.
* A flip in mid phase 1, after an RC, left x1 as clean, but it fell within a
* 2 ns step of the whole-circuit decks and ngspice flipped the comparator's
* latch with it.
xsd1n d1 state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd1p d1 state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd4n held d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd4p held d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch held run vss vss vdd vdd ch sky130_fd_sc_hd__and2_1
xchi ch vss vss vdd vdd chn sky130_fd_sc_hd__inv_1

* BREAK BEFORE MAKE
* Each side waits for the other's driven line, delayed, so the gap
* includes the drivers.
xsa ch crossd vss vss vdd vdd sa sky130_fd_sc_hd__nor2_1
xca chn straightd vss vss vdd vdd ca sky130_fd_sc_hd__nor2_1
* A dlygate4sd3_1 is only about 0.3 ns at fast_hot and at slow_cold alike.
* Five of them leave 1.56 ns at fast_hot from both gates of one side being
* within 10% of their off rails to the other side's first leaving its rail.
xsd1 straight vss vss vdd vdd sd1 sky130_fd_sc_hd__dlygate4sd3_1
xsd2 sd1 vss vss vdd vdd sd2 sky130_fd_sc_hd__dlygate4sd3_1
xsd3 sd2 vss vss vdd vdd sd3 sky130_fd_sc_hd__dlygate4sd3_1
xsd4 sd3 vss vss vdd vdd sd4 sky130_fd_sc_hd__dlygate4sd3_1
xsd5 sd4 vss vss vdd vdd straightd sky130_fd_sc_hd__dlygate4sd3_1
xcd1 cross vss vss vdd vdd cd1 sky130_fd_sc_hd__dlygate4sd3_1
xcd2 cd1 vss vss vdd vdd cd2 sky130_fd_sc_hd__dlygate4sd3_1
xcd3 cd2 vss vss vdd vdd cd3 sky130_fd_sc_hd__dlygate4sd3_1
xcd4 cd3 vss vss vdd vdd cd4 sky130_fd_sc_hd__dlygate4sd3_1
xcd5 cd4 vss vss vdd vdd crossd sky130_fd_sc_hd__dlygate4sd3_1

* DRIVERS
xsb sa vss vss vdd vdd straightb sky130_fd_sc_hd__inv_4
xst straightb vss vss vdd vdd straight sky130_fd_sc_hd__inv_4
xcb ca vss vss vdd vdd crossb sky130_fd_sc_hd__inv_4
xct crossb vss vss vdd vdd cross sky130_fd_sc_hd__inv_4

* INPUT QUAD
* pfet_01v8_lvt in a VCMI well, as the summing-node switches. At 10 um the
* quad adds 57 fF a side, the most that the 60 fF budget allows, and a switch
* is 1.1 kOhm at slow_cold (1.33 kOhm 50 mV below VCMI) and 0.86 kOhm at
* fast_hot. The two in the path then make 5.3 to 5.8 nV/rtHz, which is 20% of
* the power of a 13 nV/rtHz OTA but 29% of OTA1's 10.8 nV/rtHz at fast_hot.
* Holding 20% there would take 15 um and 85 fF a side.
* The devices are written out because signoff takes this file alone as the cell.
xchisp sp straightb gp vcmi sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchisn sn straightb gn vcmi sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchicp sp crossb gn vcmi sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchicn sn crossb gp vcmi sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTPUT QUAD
* lvt transmission gates, as the integrators' input switches, at most
* 0.83 kOhm from 0.55 to 1.3 V at slow_cold
xchospn op straight xp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchospp op straightb xp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xchosnn on straight xn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchosnp on straightb xn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xchocpn op cross xn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchocpp op crossb xn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xchocnn on cross xp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchocnp on crossb xp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends chopper
