ctrl testbench: reset release, integrator reset length and the bitstream register on kit cells

.param tclk=200n

* SUPPLY, CLOCK AND RESET
* RST_N is released at 530 ns and asserted again at 2650 ns, both away from clock edges.
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 530n 0 531n {vdd} 2650n {vdd} 2651n 0)
rrst rstsrc rst_n 1k

* COMPARATOR DECISIONS
* d is high through reset, then changes 30 ns after each rising edge from 1020 ns: 0 1 1 0 1 0 0 1.
vd dsrc 0 pwl(0 {vdd} 1050n {vdd} 1051n 0 1250n 0 1251n {vdd} 1650n {vdd} 1651n 0 1850n 0 1851n {vdd}
+ 2050n {vdd} 2051n 0 2450n 0 2451n {vdd})
rd dsrc d 1k

xdut clk rst_n d bs intrst intrst_n dclear_n vdd 0 ctrl

* LOADS
* Estimate of the integrator reset switch gates and the BS pad buffer.
cintrst intrst 0 100f
cintrstn intrst_n 0 100f
cbs bs 0 20f

.control
set num_threads=1
save vdd clk rst_n d bs intrst intrst_n dclear_n xdut.released
tran 20p 2800n
let vmid = v(vdd)[0]/2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* RESET
meas tran rst_intrst find v(intrst) at=500n
meas tran rst_intrst_n find v(intrst_n) at=500n
meas tran rst_bs find v(bs) at=800n
meas tran t_released when v(xdut.released)=$&vmid rise=1
meas tran t_intrst_fall when v(intrst)=$&vmid fall=1 td=600n
meas tran t_intrst_n_rise when v(intrst_n)=$&vmid rise=1 td=600n
meas tran t_rst_fall when v(rst_n)=$&vmid fall=1 td=2600n
meas tran t_intrst_rise when v(intrst)=$&vmid rise=1 td=2600n
meas tran again_bs find v(bs) at=2700n
meas tran rst_dclear_n find v(dclear_n) at=500n
meas tran t_dclear_n_rise when v(dclear_n)=$&vmid rise=1 td=600n
meas tran t_dclear_n_fall when v(dclear_n)=$&vmid fall=1 td=2600n
meas tran t_clk_a when v(clk)=$&vmid rise=1 td=1000n
meas tran t_clk_b when v(clk)=$&vmid rise=2 td=1000n

* BITSTREAM
* Each bit is read just before the rising edge that follows the falling edge where it was taken.
meas tran bs0 find v(bs) at=1215n
meas tran bs1 find v(bs) at=1415n
meas tran bs2 find v(bs) at=1615n
meas tran bs3 find v(bs) at=1815n
meas tran bs4 find v(bs) at=2015n
meas tran bs5 find v(bs) at=2215n
meas tran bs6 find v(bs) at=2415n
meas tran bs7 find v(bs) at=2615n

* FIGURES
let intrst_cycles = floor((t_intrst_fall - t_released) / (t_clk_b - t_clk_a) + 0.5)
let reset_ok = (rst_intrst gt high) * (rst_intrst_n lt low) * (rst_bs lt low) * (again_bs lt low) * (rst_dclear_n lt low)
let dclear_cycles = floor((t_dclear_n_rise - t_intrst_fall) / (t_clk_b - t_clk_a) + 0.5)
let dclear_assert_ns = (t_dclear_n_fall - t_rst_fall) * 1e9
let complement_skew_ns = abs(t_intrst_n_rise - t_intrst_fall) * 1e9
let async_assert_ns = (t_intrst_rise - t_rst_fall) * 1e9
let bs_errors = (bs0 gt vmid) + (bs1 lt vmid) + (bs2 lt vmid) + (bs3 gt vmid) + (bs4 lt vmid) + (bs5 gt vmid) + (bs6 gt vmid) + (bs7 lt vmid)
print intrst_cycles reset_ok complement_skew_ns async_assert_ns bs_errors dclear_cycles dclear_assert_ns
.endc

.end
