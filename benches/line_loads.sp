* Switch-gate loads of the clock and DAC lines, for the logic and clock testbenches

* CLOCK LINES
* Each line sees the gates of lvt switches (nfet 100/0.15, pfet 50/0.35,
* about 0.2 pF) with their channels at 0.9 V.
.subckt clock_line_loads p1 p1b p1e p1eb p2 p2b p2e p2eb vdd wn=100 wp=50
vsw sw 0 0.9
xl1 sw p1 sw 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=10 ad={wn*0.15} as={wn*0.15} pd={2*wn} ps={2*wn}
xl1e sw p1e sw 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=10 ad={wn*0.15} as={wn*0.15} pd={2*wn} ps={2*wn}
xl2 sw p2 sw 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=10 ad={wn*0.15} as={wn*0.15} pd={2*wn} ps={2*wn}
xl2e sw p2e sw 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=10 ad={wn*0.15} as={wn*0.15} pd={2*wn} ps={2*wn}
xl1b sw p1b sw vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=5 ad={wp*0.15} as={wp*0.15} pd={2*wp} ps={2*wp}
xl1eb sw p1eb sw vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=5 ad={wp*0.15} as={wp*0.15} pd={2*wp} ps={2*wp}
xl2b sw p2b sw vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=5 ad={wp*0.15} as={wp*0.15} pd={2*wp} ps={2*wp}
xl2eb sw p2eb sw vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=5 ad={wp*0.15} as={wp*0.15} pd={2*wp} ps={2*wp}
.ends clock_line_loads

* DAC LINES
* About 0.1 pF of reference switch gates on each line
.subckt dac_line_loads refp_on refp_onb refn_on refn_onb vdd wn=50 wp=25
vsw sw 0 0.9
xlpon sw refp_on sw 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=5 ad={wn*0.15} as={wn*0.15} pd={2*wn} ps={2*wn}
xlnon sw refn_on sw 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=5 ad={wn*0.15} as={wn*0.15} pd={2*wn} ps={2*wn}
xlponb sw refp_onb sw vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=5 ad={wp*0.15} as={wp*0.15} pd={2*wp} ps={2*wp}
xlnonb sw refn_onb sw vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=5 ad={wp*0.15} as={wp*0.15} pd={2*wp} ps={2*wp}
.ends dac_line_loads
