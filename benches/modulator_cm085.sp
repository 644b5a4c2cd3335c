monsd2 whole modulator, quarter-scale DC input at 0.85 V common mode
.include $ROOT/benches/modulator_tb.sp

* INPUT, 0.1 V DIFFERENTIAL AT 0.85 V
vsinp sinp 0 0.9
vsinn sinn 0 0.8

.control
set num_threads=1
* Steps after a clock edge can be under 0.1 ps, so time is written in full
set numdgt=16
save v(bs) v(clk) v(xdut.intrst) i(vdd) v(xdut.d) v(xdut.x2p) v(xdut.x2n) v(vinp) v(vinn)
tran 2n 46u 0 2n
wrdata modulator.dat v(clk) v(bs) v(xdut.intrst) i(vdd) v(xdut.d) v(xdut.x2p) v(xdut.x2n) v(vinp) v(vinn)
.endc
.end
