Chopper flips in the first integrator: switch-gate timing, x1 kick and re-settling
.include $ROOT/cir/switches.sp
.include $ROOT/cir/integrator1.sp
.include $ROOT/cir/integrator2.sp
* The decision flop is a kit cell that no listed block brings
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ACCURACY
* At the whole-circuit decks' reltol of 3e-4 and with device bypass, x1 wanders
* by tens of uV in a quiet phase, which resettle_uv would read. At 1e-4 it
* reads under 1 uV, as a run at 1e-5 with chgtol 1e-16 does in five times the
* time. The 2 ns step limit below is kept for the same reason.
.options reltol=1e-4 klu

* SUPPLY
vdd vdd 0 pwl(0 0 100n {vdd})

* INPUT, 50 MV DIFFERENTIAL AT 0.9 V
vsinp sinp 0 0.925
vsinn sinn 0 0.875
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

* CLOCK, RESET, TRIM AND CHOP
* INTRST falls at the rising edge at 0.9 us. The chopper flips to crossed
* at 1.3 us and back at 1.7 us.
vsclk sclk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rsclk sclk clk 50
vsrst srst 0 pwl(0 0 150n 0 151n {vdd})
rsrst srst rst_n 1k
.include $ROOT/benches/trim_pins.sp
rchop vdd chop 1k
vitest itest 0 0.9

* BIAS, CLOCKS AND CONTROL
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xctrl clk rst_n d bs intrst intrst_n dclear_n vdd 0 ctrl

* DECISIONS
* A kit flop stands where the comparator's latch is. It toggles just after
* p1 rises and is cleared with the comparator, so the loop input alternates
* and x1 stays within a few hundred mV.
xdecide p1 db dclear_n 0 0 vdd vdd d db sky130_fd_sc_hd__dfrbp_1
xdac d db p2 p2b refp_on refp_onb refn_on refn_onb vdd 0 dac

* FIRST INTEGRATOR, CHOPPED
xint1 vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator1
xchop s1p s1n g1p g1n o1p o1n x1p x1n clk chop intrst_n vcmi vdd 0 chopper
xota1 g1n g1p o1p o1n o1p o1n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

* SECOND INTEGRATOR AS X1'S LOAD
xint2 x1p x1n vrefp vrefn vcm vcmi s2p s2n x2p x2n
+ p1 p1b p1eb p2 p2b p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator2
xota2 s2n s2p x2p x2n x2p x2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

* WIRING ESTIMATES
* As at the top level
cwvbn vbn 0 50f
cwvbnc vbnc 0 50f
cwvbp vbp 0 50f
cwvbpc vbpc 0 50f
cwvbcm vbcm 0 50f
cwd d 0 20f
cwdb db 0 20f
cwp1 p1 0 80f
cwp1b p1b 0 80f
cwp1eb p1eb 0 60f
cwp1e p1e 0 20f
cwp2 p2 0 40f
cwp2b p2b 0 40f
cwp2eb p2eb 0 60f

.control
set num_threads=1
* Gate edges are read to 10 ps, so time is written in full
set numdgt=16
save v(p1e) v(p2e) v(intrst_n) v(xchop.straight) v(xchop.straightb) v(xchop.cross) v(xchop.crossb) v(x1p) v(x1n)
tran 2n 1.81u 0 2n
wrdata chopper.dat v(p1e) v(p2e) v(intrst_n) v(xchop.straight) v(xchop.straightb) v(xchop.cross) v(xchop.crossb) v(x1p) v(x1n)
quit 0
.endc
.end
