Integrator loop gain in the integrating phase, Middlebrook double injection
.include $ROOT/cir/switches.sp
.include $ROOT/cir/integrator1.sp
.include $ROOT/cir/integrator2.sp

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vsrefp srefp 0 1.1
vsrefn srefn 0 0.7
vsvcm svcm 0 0.9
vsvcmi svcmi 0 1.0
rsrefp srefp vrefp 10
rsrefn srefn vrefn 10
rsvcm svcm vcm 10
rsvcmi svcmi vcmi 10
vsinp sinp 0 0.95
vsinn sinn 0 0.85
rsinp sinp vinp 1k
rsinn sinn vinn 1k

* BIAS
rstrim3 vdd trim3 1k
rstrim2 0 trim2 1k
rstrim1 0 trim1 1k
rstrim0 0 trim0 1k
vitest itest 0 0.9
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias

* PHASE 2 HELD
* CLK low holds the clock generator in phase 2, and a high decision selects
* VREFP on the positive side. Reset is held off through a kit inverter.
rsclk 0 clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
rsd vdd dset 1k
rsdb 0 dbset 1k
xdac dset dbset p2 p2b refp_on refp_onb refn_on refn_onb vdd 0 dac
rsrst vdd rstoff 1k
xrst rstoff 0 0 vdd vdd intrst sky130_fd_sc_hd__inv_2
xrstb intrst 0 0 vdd vdd intrst_n sky130_fd_sc_hd__inv_2

* FIRST INTEGRATOR
* vi1 sits between the OTA outputs (a1) and the network (x1), ii1 injects
* current into the network side.
xint1 vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator1
xota1 s1n s1p a1p a1n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
vi1p x1p a1p dc 0 ac {v1p}
vi1n x1n a1n dc 0 ac {v1n}
ii1p 0 x1p dc 0 ac {i1p}
ii1n 0 x1n dc 0 ac {i1n}

* SECOND INTEGRATOR, LOADED BY THE COMPARATOR
xint2 x1p x1n vrefp vrefn vcm vcmi s2p s2n x2p x2n
+ p1 p1b p1eb p2 p2b p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator2
xota2 s2n s2p a2p a2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
vi2p x2p a2p dc 0 ac {v2p}
vi2n x2n a2n dc 0 ac {v2n}
ii2p 0 x2p dc 0 ac {i2p}
ii2n 0 x2n dc 0 ac {i2n}
xcmp x2p x2n p1 q qb vdd 0 comparator

* DC PATHS FOR THE OPERATING POINT
* Capacitors alone leave the summing nodes without a DC level. These
* resistors set it near VCMI and close the loop at DC. Their pole is
* below 10 Hz, far under the crossover.
rf1p x1p s1p 100g
rf1n x1n s1n 100g
rb1p s1p vcmi 10g
rb1n s1n vcmi 10g
rf2p x2p s2p 100g
rf2n x2n s2n 100g
rb2p s2p vcmi 10g
rb2n s2n vcmi 10g

* SUMMING-NODE CAPACITANCE
* A third copy of the first integrator with its OTA outputs held at AC
* ground. A differential current into the summing nodes sees Cs1, Ci1
* and Cp. Cs1 and Ci1 come from one unit capacitor measured alongside.
xint3 vinp vinn vrefp vrefn vcm vcmi s3p s3n x3p x3n
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator1
xota3 s3n s3p x3p x3n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
cg3p x3p 0 1u
cg3n x3n 0 1u
rb3p s3p vcmi 10g
rb3n s3n vcmi 10g
ii3p 0 s3p dc 0 ac {i3}
ii3n 0 s3n dc 0 ac {-i3}
xunit cu 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
iiu 0 cu dc 0 ac {i3}
rbu cu 0 10g

.param v1p=0 v1n=0 i1p=0 i1n=0 v2p=0 v2n=0 i2p=0 i2n=0 i3=0

.control
set num_threads=1
set fcp = 100e3

* Injection patterns: differential in antiphase, common mode in phase
foreach k 1 2
  foreach sign -1 1
    if $sign < 0
      set mode = dm
    else
      set mode = cm
    end

    alterparam v{$k}p = 1
    alterparam v{$k}n = $sign
    alterparam i{$k}p = 0
    alterparam i{$k}n = 0
    reset
    ac dec 40 1k 10g
    if $sign < 0
      let tv = -(v(a{$k}p) - v(a{$k}n)) / (v(x{$k}p) - v(x{$k}n))
    else
      let tv = -(v(a{$k}p) + v(a{$k}n)) / (v(x{$k}p) + v(x{$k}n))
    end
    set vplot = $curplot

    alterparam v{$k}p = 0
    alterparam v{$k}n = 0
    alterparam i{$k}p = 1
    alterparam i{$k}n = $sign
    reset
    ac dec 40 1k 10g
    * i(vi) flows from the network side into the OTA output
    if $sign < 0
      let ia = -(i(vi{$k}p) - i(vi{$k}n))
    else
      let ia = -(i(vi{$k}p) + i(vi{$k}n))
    end
    let ti = -ia / (ia + 2)
    let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
    let loopdb = db(loop)
    let loopph = 180 / pi * cph(loop)
    meas ac fc_{$mode}{$k} when loopdb=0 fall=1
    meas ac ph_{$mode}{$k} find loopph at=fc_{$mode}{$k}
    meas ac dc_{$mode}{$k} find loopdb at=1e3
    let pm = 180 + ph_{$mode}{$k}
    let fcm = fc_{$mode}{$k} / 1e6
    echo "pm_{$mode}{$k}_deg = $&pm"
    echo "fc_{$mode}{$k}_mhz = $&fcm"
    let t0 = dc_{$mode}{$k}
    echo "t0_{$mode}{$k}_db = $&t0"
    alterparam i{$k}p = 0
    alterparam i{$k}n = 0
  end
end

* Cp at a low frequency where the switches' resistance is negligible
alterparam i3 = 1
reset
ac lin 1 $fcp $fcp
let ctotal = imag(1 / v(s3p)) / (2 * pi * $fcp)
let cunit = imag(1 / v(cu)) / (2 * pi * $fcp)
let cp = ctotal - 20 * cunit
let cpff = real(cp) * 1e15
echo "cp_ff = $&cpff"
.endc
.end
