monsd2 whole modulator, overload at 1.2 of full scale and recovery
.include $ROOT/benches/modulator_tb.sp

* INPUT
* Quarter scale (0.1 V) for decisions 0 to 119, 1.2 of full scale (0.48 V) for
* decisions 120 to 219, then quarter scale again. Each step falls in the phase 2
* before the decision's sampling phase, 50 ns ahead of its rising clock edge.
vsinp sinp 0 pwl(0 0.95 25.45u 0.95 25.46u 1.14 45.45u 1.14 45.46u 0.95)
vsinn sinn 0 pwl(0 0.85 25.45u 0.85 25.46u 0.66 45.45u 0.66 45.46u 0.85)

.control
set num_threads=1
* Steps after a clock edge can be under 0.1 ps, so time is written in full
set numdgt=16
save v(bs) v(clk) v(xdut.intrst) i(vdd) v(xdut.d) v(xdut.x2p) v(xdut.x2n) v(vinp) v(vinn)
tran 2n 76u 0 2n
wrdata modulator.dat v(clk) v(bs) v(xdut.intrst) i(vdd) v(xdut.d) v(xdut.x2p) v(xdut.x2n) v(vinp) v(vinn)
.endc
.end
