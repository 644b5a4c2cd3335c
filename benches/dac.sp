dac testbench: reference gate function, turn-off lag and skew on loaded lines

.param tclk=200n

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clk 50
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* DECISION
* d changes 10 ns into each phase 1, as the comparator output does: 1, 0, 1.
vd dsrc 0 pwl(0 {vdd} 230n {vdd} 231n 0 430n 0 431n {vdd})
vdb dbsrc 0 pwl(0 0 230n 0 231n {vdd} 430n {vdd} 431n 0)
rd dsrc d 1k
rdb dbsrc db 1k

xdut d db p2 p2b refp_on refp_onb refn_on refn_onb vdd 0 dac

* SWITCH LINE LOADS
.include $ROOT/benches/line_loads.sp
xclockloads p1 p1b p1e p1eb p2 p2b p2e p2eb vdd clock_line_loads
xdacloads refp_on refp_onb refn_on refn_onb vdd dac_line_loads

.control
set num_threads=1
save vdd p1 p1b p1e p1eb p2 refp_on refp_onb refn_on refn_onb
tran 20p 600n
let vmid = v(vdd)[0]/2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* LEVELS
* Phase 2 with d high near 170 ns and with d low near 370 ns, phase 1 near 300 ns.
meas tran pon_a find v(refp_on) at=170n
meas tran ponb_a find v(refp_onb) at=170n
meas tran non_a find v(refn_on) at=170n
meas tran nonb_a find v(refn_onb) at=170n
meas tran pon_b find v(refp_on) at=370n
meas tran ponb_b find v(refp_onb) at=370n
meas tran non_b find v(refn_on) at=370n
meas tran nonb_b find v(refn_onb) at=370n
meas tran pon_c find v(refp_on) at=300n
meas tran non_c find v(refn_on) at=300n
meas tran ponb_c find v(refp_onb) at=300n
meas tran nonb_c find v(refn_onb) at=300n

* EDGES
* refn is switched in the phase 2 that starts near 320 ns, and cut off near 420 ns.
meas tran t_p2_rise when v(p2)=$&vmid rise=1 td=300n
meas tran t_p2_fall when v(p2)=$&vmid fall=1 td=400n
meas tran t_on_rise when v(refn_on)=$&vmid rise=1 td=300n
meas tran t_onb_fall when v(refn_onb)=$&vmid fall=1 td=300n
meas tran t_on_fall when v(refn_on)=$&vmid fall=1 td=400n
meas tran t_onb_rise when v(refn_onb)=$&vmid rise=1 td=400n
meas tran t_p1_rise when v(p1)=$&vmid rise=1 td=400n
meas tran t_p1b_fall when v(p1b)=$&vmid fall=1 td=400n
meas tran t_p1e_rise when v(p1e)=$&vmid rise=1 td=400n
meas tran t_p1eb_fall when v(p1eb)=$&vmid fall=1 td=400n

* FIGURES
let levels_ok = (pon_a gt high) * (ponb_a lt low) * (non_a lt low) * (nonb_a gt high) * (pon_b lt low) * (ponb_b gt high) * (non_b gt high) * (nonb_b lt low) * (pon_c lt low) * (non_c lt low) * (ponb_c gt high) * (nonb_c gt high)
let turn_on_ns = (min(t_on_rise, t_onb_fall) - t_p2_rise) * 1e9
let turn_off_lag_ns = (max(t_on_fall, t_onb_rise) - t_p2_fall) * 1e9
let phase1_on = min(min(t_p1_rise, t_p1b_fall), min(t_p1e_rise, t_p1eb_fall))
let nonoverlap_ns = (phase1_on - max(t_on_fall, t_onb_rise)) * 1e9
let complement_skew_ns = max(abs(t_on_rise - t_onb_fall), abs(t_on_fall - t_onb_rise)) * 1e9
print levels_ok turn_on_ns turn_off_lag_ns nonoverlap_ns complement_skew_ns
.endc

.end
