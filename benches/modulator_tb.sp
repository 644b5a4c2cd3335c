* Whole modulator and its sources, shared by every whole-modulator deck
.include $ROOT/cir/switches.sp
.include $ROOT/cir/integrator1.sp
.include $ROOT/cir/integrator2.sp
.include $ROOT/cir/monsd2.sp

* ACCURACY
* At the default reltol of 1e-3 the time steps around a StrongARM decision are too
* coarse, and inputs of several mV are resolved the wrong way. 3e-4 resolves 0.1 mV
* at 2 ns steps. KLU is about 25% faster than Sparse on this circuit. Device
* bypass saves a quarter of the run, and against a run at chgtol 1e-16 it moves
* x2 no more than the same deck without it does.
.options reltol=3e-4 klu bypass=1

* SUPPLY
* Ramped from zero, so the bias starts as it does on the tester
vdd vdd 0 pwl(0 0 200n {vdd})

* INPUT
* Each deck drives sinp and sinn, through a 1 kOhm source
rsinp sinp vinp 1k
rsinn sinn vinn 1k

* REFERENCES
vsrefp srefp 0 1.1
vsrefn srefn 0 0.7
vsvcm svcm 0 0.9
vsvcmi svcmi 0 1.0
rsrefp srefp vrefp 10
rsrefn srefn vrefn 10
rsvcm svcm vcm 10
rsvcmi svcmi vcmi 10

* CLOCK, 5 MHZ, HIGH IS PHASE 1
* INTRST falls after the rising edge at 1.5 us, where decision 0 is taken.
vsclk sclk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rsclk sclk clk 50

* RESET AND TRIM
vsrst srst 0 pwl(0 0 850n 0 851n {vdd})
rsrst srst rst_n 1k
.include $ROOT/benches/trim_pins.sp

* CHOPPING ON
rchop vdd chop 1k

* TESTER ON ITEST
vitest itest 0 0.9

xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi clk rst_n chop trim3 trim2 trim1 trim0 itest bs monsd2
