monsd2 whole modulator, quarter-scale DC input
.include $ROOT/cir/switches.sp
.include $ROOT/cir/integrator1.sp
.include $ROOT/cir/integrator2.sp
.include $ROOT/cir/monsd2.sp

.include $ROOT/benches/modulator_tb.sp

.control
set num_threads=1
* Steps after a clock edge can be under 0.1 ps, so time is written in full
set numdgt=16
save v(bs) v(clk) v(xdut.intrst) i(vdd) v(xdut.d) v(xdut.x2p) v(xdut.x2n)
tran 2n 46u 0 2n
wrdata modulator.dat v(clk) v(bs) v(xdut.intrst) i(vdd) v(xdut.d) v(xdut.x2p) v(xdut.x2n)
.endc
.end
