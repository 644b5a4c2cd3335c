.subckt comparator inp inn clk en clear_n q qb vdd vss

* STRONGARM LATCH
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ wide, so the pair's sources fall fast at p1 rising
xinp xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 um2 of gate, offset sigma estimated near 4 mV
xinn xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xinp
xlnp outn outp xp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration gain against the inverter loads
xlnn outp outn xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xlnp
xlpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as wide as the nfets, for a balanced latch
xlpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xlpp

* PRECHARGE
xrop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, small to keep the p1 load light
xron outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrop
xrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the pair's drain memory
xrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xrxp

* SR LATCH AND OUTPUT BUFFERS
* The latch is fed through inverters because a NAND input loads its node
* according to the stored state, which gave a hysteresis near 5 mV.
* outn falls when inp > inn, so it sets the latch.
* The set and reset lines are gated by en, the early copy of clk, which
* falls before the precharge starts. At precharge the low output rises
* first and, through its latch nfet and the still-discharged pair drain,
* dips the high output. Ungated, that dip now and then flipped the SR latch
* after BS had already taken the decision. Gating with clk itself was not
* enough, because the precharge pfets turn on before a NAND input falls
* through its threshold.
xsi outn vss vss vdd vdd set sky130_fd_sc_hd__inv_1 $ smallest, equal load on both StrongARM outputs
xri outp vss vss vdd vdd reset sky130_fd_sc_hd__inv_1 $ matches xsi
xsn set en vss vss vdd vdd set_n sky130_fd_sc_hd__nand2_1 $ restores the active-low sense, gated by en
xrn reset en vss vss vdd vdd reset_n sky130_fd_sc_hd__nand2_1 $ matches xsn
* clear_n low holds q low. xset has a third input on vdd, so both halves load alike.
xset set_n qbi vdd vss vss vdd vdd qi sky130_fd_sc_hd__nand3_1 $ minimum size is fast enough here
xreset reset_n qi clear_n vss vss vdd vdd qbi sky130_fd_sc_hd__nand3_1 $ matches xset
xq qbi vss vss vdd vdd q sky130_fd_sc_hd__inv_2 $ drives the dac gates and the ctrl flop
xqb qi vss vss vdd vdd qb sky130_fd_sc_hd__inv_2 $ matches xq

.ends comparator
