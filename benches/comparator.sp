comparator testbench: decision delay for +1 mV and -1 mV at 0.9 V common mode

.param tclk=200n
.param vcm=0.9
.param vstep=0.5m
.param vlarge=0.2
.param rsrc=3k

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clk 50
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* INPUT
* The input changes in the middle of phase 2: -1, +1, -1, +1, -400, +400 mV.
* 3 kOhm and 1 pF stand for the second integrator's OTA output.
vinp inpsrc 0 pwl(0 {vcm-vstep} 160n {vcm-vstep} 161n {vcm+vstep} 360n {vcm+vstep} 361n {vcm-vstep} 560n {vcm-vstep} 561n {vcm+vstep}
+ 760n {vcm+vstep} 761n {vcm-vlarge} 960n {vcm-vlarge} 961n {vcm+vlarge})
vinn innsrc 0 pwl(0 {vcm+vstep} 160n {vcm+vstep} 161n {vcm-vstep} 360n {vcm-vstep} 361n {vcm+vstep} 560n {vcm+vstep} 561n {vcm-vstep}
+ 760n {vcm-vstep} 761n {vcm+vlarge} 960n {vcm+vlarge} 961n {vcm-vlarge})
rinp inpsrc inp {rsrc}
rinn innsrc inn {rsrc}
cinp inp 0 1p
cinn inn 0 1p

xdut inp inn p1 p1e vdd q qb vdd 0 comparator

* NEXT STAGES
xdac q qb p2 p2b refp_on refp_onb refn_on refn_onb vdd 0 dac
xctrl clk vdd q bs intrst intrst_n dclear_n vdd 0 ctrl

* SWITCH LINE LOADS
.include $ROOT/benches/line_loads.sp
xclockloads p1 p1b p1e p1eb p2 p2b p2e p2eb vdd clock_line_loads
xdacloads refp_on refp_onb refn_on refn_onb vdd dac_line_loads

.control
set num_threads=1
save vdd p1 q qb inp inn
tran 10p 1150n
let vmid = v(vdd)[0]/2
let vdiff = v(inp) - v(inn)

* DECISIONS
meas tran t_p1_pos when v(p1)=$&vmid rise=1 td=200n
meas tran t_q_pos when v(q)=$&vmid rise=1 td=200n
meas tran t_p1_neg when v(p1)=$&vmid rise=1 td=400n
meas tran t_q_neg when v(q)=$&vmid fall=1 td=400n

* HELD LEVELS
* Read in each phase 1 after the decision and again at the end of the following phase 2.
meas tran q_a find v(q) at=210n
meas tran q_b find v(q) at=300n
meas tran q_c find v(q) at=410n
meas tran q_d find v(q) at=500n
meas tran q_e find v(q) at=610n
meas tran q_f find v(q) at=700n
meas tran qb_b find v(qb) at=410n
meas tran qb_d find v(qb) at=610n
meas tran q_g find v(q) at=900n
meas tran q_h find v(q) at=1100n

* KICKBACK
* The +1 mV input has settled at 225 ns, just before phase 1.
meas tran vdiff_settled find vdiff at=225n
meas tran kick_max max vdiff from=215n to=300n
meas tran kick_min min vdiff from=215n to=300n

* FIGURES
let delay_ns_pos = (t_q_pos - t_p1_pos) * 1e9
let delay_ns_neg = (t_q_neg - t_p1_neg) * 1e9
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
let correct = (q_a lt low) * (q_b gt high) * (q_c gt high) * (q_d lt low) * (q_e lt low) * (q_f gt high) * (qb_b lt low) * (qb_d gt high) * (q_g lt low) * (q_h gt high)
let kickback_mv = max(abs(kick_max - vdiff_settled), abs(kick_min - vdiff_settled)) * 1e3
print delay_ns_pos delay_ns_neg correct kickback_mv
.endc

.end
