Integrator loop gain in the integrating phase, Middlebrook double injection
.include $ROOT/cir/switches.sp
.include $ROOT/cir/integrator1.sp
.include $ROOT/cir/integrator2.sp

.include $ROOT/benches/phase2_env.sp

* FIRST INTEGRATOR
* The differential loop is broken between the OTA outputs (a1) and the
* output quad (o1), which leaves both quads inside the loop. The
* common-mode loop is broken between the outputs and the CMFB sense
* inputs (c1). vi and vc inject voltage, ii and ic current, each into the
* side away from the OTA output.
xint1 vinp vinn vrefp vrefn vcm vcmi s1p s1n x1p x1n
+ p1 p1b p1eb p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator1
xchop s1p s1n g1p g1n o1p o1n x1p x1n clk chop intrst_n vcmi vdd 0 chopper
xota1 g1n g1p a1p a1n c1p c1n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
vi1p o1p a1p dc 0 ac {v1p}
vi1n o1n a1n dc 0 ac {v1n}
ii1p 0 o1p dc 0 ac {i1p}
ii1n 0 o1n dc 0 ac {i1n}
vc1p c1p a1p dc 0 ac {w1p}
vc1n c1n a1n dc 0 ac {w1n}
ic1p 0 c1p dc 0 ac {j1p}
ic1n 0 c1n dc 0 ac {j1n}

* SECOND INTEGRATOR, LOADED BY THE COMPARATOR
xint2 x1p x1n vrefp vrefn vcm vcmi s2p s2n x2p x2n
+ p1 p1b p1eb p2 p2b p2eb refp_on refp_onb refn_on refn_onb intrst intrst_n vdd 0 integrator2
xota2 s2n s2p a2p a2n c2p c2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
vi2p x2p a2p dc 0 ac {v2p}
vi2n x2n a2n dc 0 ac {v2n}
ii2p 0 x2p dc 0 ac {i2p}
ii2n 0 x2n dc 0 ac {i2n}
vc2p c2p a2p dc 0 ac {w2p}
vc2n c2n a2n dc 0 ac {w2n}
ic2p 0 c2p dc 0 ac {j2p}
ic2n 0 c2n dc 0 ac {j2n}
xcmp x2p x2n p1 p1e vdd q qb vdd 0 comparator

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

.param v1p=0 v1n=0 i1p=0 i1n=0 v2p=0 v2n=0 i2p=0 i2n=0
.param w1p=0 w1n=0 j1p=0 j1n=0 w2p=0 w2n=0 j2p=0 j2n=0

.control
set num_threads=1

* DIFFERENTIAL LOOPS
* Injected in antiphase at the network side (vi, ii)
foreach k 1 2
  alterparam v{$k}p = 1
  alterparam v{$k}n = -1
  reset
  ac dec 40 1k 10g
  if $k eq 1
    let tv = -(v(a1p) - v(a1n)) / (v(o1p) - v(o1n))
  else
    let tv = -(v(a2p) - v(a2n)) / (v(x2p) - v(x2n))
  end
  set vplot = $curplot
  alterparam v{$k}p = 0
  alterparam v{$k}n = 0
  alterparam i{$k}p = 1
  alterparam i{$k}n = -1
  reset
  ac dec 40 1k 10g
  * i(vi) flows from the network side into the OTA output
  let ia = -(i(vi{$k}p) - i(vi{$k}n))
  let ti = -ia / (ia + 2)
  let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180 / pi * cph(loop)
  wrdata loop_dm{$k}.dat loopdb loopph
  let fc_dm{$k} = 0
  meas ac fc_dm{$k} when loopdb=0 fall=1
  if fc_dm{$k} le 0
    echo "ERROR: differential loop {$k} does not cross 0 dB"
    quit 1
  end
  meas ac ph_dm{$k} find loopph at=fc_dm{$k}
  meas ac t0_dm{$k} find loopdb at=1e3
  let pm = 180 + ph_dm{$k}
  let fcm = fc_dm{$k} / 1e6
  let t0 = t0_dm{$k}
  echo "pm_dm{$k}_deg = $&pm"
  echo "fc_dm{$k}_mhz = $&fcm"
  echo "t0_dm{$k}_db = $&t0"
  alterparam i{$k}p = 0
  alterparam i{$k}n = 0
end

* COMMON-MODE LOOPS
* Injected in phase at the CMFB sense inputs (vc, ic)
foreach k 1 2
  alterparam w{$k}p = 1
  alterparam w{$k}n = 1
  reset
  ac dec 40 1k 10g
  let tv = -(v(a{$k}p) + v(a{$k}n)) / (v(c{$k}p) + v(c{$k}n))
  set vplot = $curplot
  alterparam w{$k}p = 0
  alterparam w{$k}n = 0
  alterparam j{$k}p = 1
  alterparam j{$k}n = 1
  reset
  ac dec 40 1k 10g
  let ia = -(i(vc{$k}p) + i(vc{$k}n))
  let ti = -ia / (ia + 2)
  let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180 / pi * cph(loop)
  let fc_cm{$k} = 0
  meas ac fc_cm{$k} when loopdb=0 fall=1
  if fc_cm{$k} le 0
    echo "ERROR: common-mode loop {$k} does not cross 0 dB"
    quit 1
  end
  meas ac ph_cm{$k} find loopph at=fc_cm{$k}
  meas ac t0_cm{$k} find loopdb at=1e3
  let pm = 180 + ph_cm{$k}
  let fcm = fc_cm{$k} / 1e6
  let t0 = t0_cm{$k}
  echo "pm_cm{$k}_deg = $&pm"
  echo "fc_cm{$k}_mhz = $&fcm"
  echo "t0_cm{$k}_db = $&t0"
  alterparam j{$k}p = 0
  alterparam j{$k}n = 0
end
.endc

.include $ROOT/benches/summing_caps.sp

.control
let cp_ff = 1e15 * $cp
echo "cp_ff = $&cp_ff"
.endc
.end
