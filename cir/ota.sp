.subckt ota inp inn outp outn senp senn vcm vbn vbcm vbnc vbp vbpc vdd vss

* INPUT PAIR
* 50/1: near weak inversion at 100 uA, so the tail keeps 0.17 V at 0.95 V input CM and slow_cold;
* 50 um2 a device for flicker, about 0.28 pF of gate against the 0.5 pF Cp budget
xm1 drainn inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2 drainp inn tail vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* NMOS CASCODES
* 80/1: Vdsat about 0.1 V leaves the low output swing, long for gain; ten times the replica diode in bias
xm3 outn vbnc drainn vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm4 outp vbnc drainp vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* PMOS LOADS
* 100/1: ten times the bias master, Vsd 0.24 V at slow_cold
xm5 loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xm6 loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
* lvt because a pfet_01v8 cascode gate would sit near 0.1 V at slow_cold, below what the bias sink can reach;
* 200/1 for a small Vdsat at the top of the swing and for gain
xm7 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6
xm8 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6

* TAIL
* fixed 150 uA, 15 times the 10/1 bias diode, Vdsat 0.1 V or less at slow_cold and tt
xm9 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=157.8 l=1 ad=45.8 as=45.8 pd=316.2 ps=316.2
* steered 50 uA, 2.5 times the CMFB diode
xm10 tail cmfb vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* CMFB
* The pairs sense the outputs through senp and senn, which the level above ties
* to outp and outn, so a testbench can reach the CM loop.
* lvt 16/1 at 10 uA a side: nfet_01v8 would leave no room for the tails at 0.7 V outputs
xm11 cmfbx senp cmtailp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm12 cmfb vcm cmrefp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm13 cmfbx senn cmtailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm14 cmfb vcm cmrefn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Hold the output halves' drains near the cmfb level. With them on vdd, DIBL offsets the pairs by about 20 mV.
xm19 cmfbx cmfbx vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* CMFB DEGENERATION
* One 10 uA source under each device and a res_high_po between the sources. A plain pair
* runs out of range at 0.2 V a side and let the output CM fall 47 mV at slow_cold.
xm15 cmtailp vbcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm20 cmrefp vbcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm16 cmtailn vbcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm21 cmrefn vbcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xr1 cmtailp cmrefp vss sky130_fd_pr__res_high_po_0p69 l=20
xr2 cmtailn cmrefn vss sky130_fd_pr__res_high_po_0p69 l=20

* CMFB SOURCE
* Cascoded like the OTA loads, so that its current tracks theirs. 39.8/1 centres the output CM over
* the three corners: about 40 uA, 20 uA for the reference halves and 20 uA for the diode at balance.
xm17 cmfbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=39.8 l=1 ad=11.54 as=11.54 pd=80.18 ps=80.18
xm22 cmfb vbpc cmfbc vdd sky130_fd_pr__pfet_01v8_lvt w=79.6 l=1 ad=23.08 as=23.08 pd=159.8 ps=159.8
* tail density, so that xm10 copies 2.5 times its current
xm18 cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends ota
