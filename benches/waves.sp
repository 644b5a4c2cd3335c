monsd2 whole modulator, quarter-scale DC input, waveforms for review
.include $ROOT/benches/modulator_tb.sp

* INPUT, 0.1 V DIFFERENTIAL AT 0.9 V
vsinp sinp 0 0.95
vsinn sinn 0 0.85

.control
set num_threads=1
* Steps after a clock edge can be under 0.1 ps, so time is written in full
set numdgt=16
save v(bs) v(clk) v(xdut.intrst) v(xdut.d) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
tran 2n 46u 0 2n
wrdata waves.dat v(clk) v(bs) v(xdut.intrst) v(xdut.d) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
.endc
.end
