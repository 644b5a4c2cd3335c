Capacitor ratios of both integrators, one side, unit caps as in the integrators

* Each group has its own drive, so its current gives its capacitance.
* Unit counts follow cir/integrator1.sp and cir/integrator2.sp.
vcs1 ncs1 0 dc 0 ac 1
vci1 nci1 0 dc 0 ac 1
vcs2 ncs2 0 dc 0 ac 1
vcd2 ncd2 0 dc 0 ac 1
vci2 nci2 0 dc 0 ac 1

* CS1, 8 UNITS
xcs1u1 ncs1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcs1u2 ncs1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcs1u3 ncs1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcs1u4 ncs1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcs1u5 ncs1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcs1u6 ncs1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcs1u7 ncs1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcs1u8 ncs1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* CI1, 32 UNITS
xci1u1 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u2 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u3 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u4 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u5 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u6 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u7 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u8 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u9 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u10 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u11 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u12 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u13 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u14 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u15 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u16 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u17 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u18 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u19 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u20 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u21 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u22 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u23 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u24 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u25 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u26 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u27 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u28 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u29 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u30 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u31 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci1u32 nci1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* CS2, 2 UNITS
xcs2u1 ncs2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcs2u2 ncs2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* CD2, 1 UNIT
xcd2u1 ncd2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* CI2, 4 UNITS
xci2u1 nci2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci2u2 nci2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci2u3 nci2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci2u4 nci2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.control
set num_threads=1
ac lin 1 1meg 1meg
let cs1 = abs(imag(i(vcs1))) / (2 * pi * 1e6)
let ci1 = abs(imag(i(vci1))) / (2 * pi * 1e6)
let cs2 = abs(imag(i(vcs2))) / (2 * pi * 1e6)
let cd2 = abs(imag(i(vcd2))) / (2 * pi * 1e6)
let ci2 = abs(imag(i(vci2))) / (2 * pi * 1e6)
let g1_ratio = cs1 / ci1 / 0.25
let g2_ratio = cs2 / ci2 / 0.5
let g2g3_ratio = cd2 / ci2 / 0.25
let unit_ff = 1e15 * cs1 / 8
echo "g1_ratio = $&g1_ratio"
echo "g2_ratio = $&g2_ratio"
echo "g2g3_ratio = $&g2g3_ratio"
echo "unit_ff = $&unit_ff"
quit 0
.endc
.end
