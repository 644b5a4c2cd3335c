First integrator's residual offset, chopped and held straight
.include $ROOT/cir/switches.sp
.include $ROOT/cir/integrator1.sp
.include $ROOT/cir/integrator2.sp
* The reset drive needs kit cells that no listed block brings
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ACCURACY
* The whole-circuit decks' settings. x1 can wander by some tens of uV over
* the run at reltol 3e-4, which sets the floor of the chopped figure.
.options reltol=3e-4 klu

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCES AT VCM
* Both DAC levels sit at 0.9 V and so does the input, so only the first
* integrator's offset and charge injection move x1.
vsrefp srefp 0 0.9
vsrefn srefn 0 0.9
vsvcm svcm 0 0.9
vsvcmi svcmi 0 1.0
rsrefp srefp vrefp 10
rsrefn srefn vrefn 10
rsvcm svcm vcm 10
rsvcmi svcmi vcmi 10
vsin sin 0 0.9
rsinp sin vinp 1k
rsinn sin vinn 1k

* BIAS
.include $ROOT/benches/trim_pins.sp
vitest itest 0 0.9
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias

* CLOCK AND RESET
* Reset falls 5 ns into the phase 1 that starts at 1.1 us.
vsclk sclk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rsclk sclk clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
vsrst srst 0 pwl(0 0 1.105u 0 1.106u {vdd})
rsrst srst rstoff 1k
xrst rstoff 0 0 vdd vdd intrst sky130_fd_sc_hd__inv_2
xrstb intrst 0 0 vdd vdd intrst_n sky130_fd_sc_hd__inv_2

* DAC, DECISION HELD
rsd vdd dset 1k
rsdb 0 dbset 1k
xdac dset dbset p2 p2b refp_on refp_onb refn_on refn_onb vdd 0 dac

* FIRST INTEGRATOR, CHOPPED
rchop chopsrc chop 1k
vchop chopsrc 0 {chop_on * vdd}
.param chop_on=1
xint1 vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator1
xchop s1p s1n g1p g1n o1p o1n x1p x1n clk chop intrst_n vcmi vdd 0 chopper
xota1 g1n g1p o1p o1n o1p o1n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

* SECOND INTEGRATOR AS X1'S LOAD
xint2 x1p x1n vrefp vrefn vcm vcmi s2p s2n x2p x2n
+ p1 p1b p1eb p2 p2b p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator2
xota2 s2n s2p x2p x2n x2p x2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

.control
set num_threads=1
* x1 at the end of phase 1, 2 ns before CLK falls, 4 and 36 cycles after the
* release. The 32 cycles between are 8 chopper periods, so both reads see
* the same chopper state, and x1 moves by g1 = 1/4 of the input-referred
* offset a cycle.
let first = 1.998u + 4 * 200n
let last = first + 32 * 200n
let cycles = 32
let g1 = 0.25
save x1p x1n
foreach state 1 0
  alterparam chop_on = $state
  reset
  tran 2n $&last 0 2n
  meas tran x1p_first find v(x1p) at=$&first
  meas tran x1n_first find v(x1n) at=$&first
  meas tran x1p_last find v(x1p) at=$&last
  meas tran x1n_last find v(x1n) at=$&last
  let drift = x1p_last - x1n_last - x1p_first + x1n_first
  let offset_uv = 1e6 * drift / (cycles * g1)
  set offset_$state = $&offset_uv
end
echo "residual_offset_uv = $offset_1"
echo "unchopped_offset_uv = $offset_0"
quit 0
.endc
.end
