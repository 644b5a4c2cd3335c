clkgen testbench: non-overlap and early-phase lead on loaded switch lines

.param tclk=200n

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clk 50

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* SWITCH LINE LOADS
.include $ROOT/benches/line_loads.sp
xclockloads p1 p1b p1e p1eb p2 p2b p2e p2eb vdd clock_line_loads

.control
set num_threads=1
save vdd clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd#branch
tran 20p 640n
let vmid = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9

* PHASE 1 TO PHASE 2 (CLK FALLS NEAR 320 NS)
meas tran a_p1 when v(p1)=$&vmid fall=1 td=300n
meas tran a_p1b when v(p1b)=$&vmid rise=1 td=300n
meas tran a_p1e when v(p1e)=$&vmid fall=1 td=300n
meas tran a_p1eb when v(p1eb)=$&vmid rise=1 td=300n
meas tran a_p2 when v(p2)=$&vmid rise=1 td=300n
meas tran a_p2b when v(p2b)=$&vmid fall=1 td=300n
meas tran a_p2e when v(p2e)=$&vmid rise=1 td=300n
meas tran a_p2eb when v(p2eb)=$&vmid fall=1 td=300n

* PHASE 2 TO PHASE 1 (CLK RISES NEAR 420 NS)
meas tran b_p2 when v(p2)=$&vmid fall=1 td=400n
meas tran b_p2b when v(p2b)=$&vmid rise=1 td=400n
meas tran b_p2e when v(p2e)=$&vmid fall=1 td=400n
meas tran b_p2eb when v(p2eb)=$&vmid rise=1 td=400n
meas tran b_p1 when v(p1)=$&vmid rise=1 td=400n
meas tran b_p1b when v(p1b)=$&vmid fall=1 td=400n
meas tran b_p1e when v(p1e)=$&vmid rise=1 td=400n
meas tran b_p1eb when v(p1eb)=$&vmid fall=1 td=400n

* PERIOD, EDGES AND CURRENT
meas tran c_p1 when v(p1)=$&vmid rise=1 td=200n
meas tran d_p1 when v(p1)=$&vmid rise=1 td=400n
meas tran rise_p1 trig v(p1) val=$&v10 rise=1 td=400n targ v(p1) val=$&v90 rise=1 td=400n
meas tran fall_p1b trig v(p1b) val=$&v90 fall=1 td=400n targ v(p1b) val=$&v10 fall=1 td=400n
meas tran idd avg vdd#branch from=220n to=620n

* FIGURES
let off1 = max(max(a_p1, a_p1b), max(a_p1e, a_p1eb))
let on2 = min(min(a_p2, a_p2b), min(a_p2e, a_p2eb))
let off2 = max(max(b_p2, b_p2b), max(b_p2e, b_p2eb))
let on1 = min(min(b_p1, b_p1b), min(b_p1e, b_p1eb))
let nonoverlap_ns = min(on2 - off1, on1 - off2) * 1e9
let lead1 = min(a_p1, a_p1b) - max(a_p1e, a_p1eb)
let lead2 = min(b_p2, b_p2b) - max(b_p2e, b_p2eb)
let early_lead_ns = min(lead1, lead2) * 1e9
let early_rise_skew_ns = max(abs(b_p1e - b_p1), abs(a_p2e - a_p2)) * 1e9
let period_ns = (d_p1 - c_p1) * 1e9
let edge_ns = max(rise_p1, fall_p1b) * 1e9
let supply_ua = -idd * 1e6
print nonoverlap_ns early_lead_ns early_rise_skew_ns period_ns edge_ns supply_ua
.endc

.end
