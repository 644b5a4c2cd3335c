Bias start-up from supply ramps and from a forced dead state, at the trimmed code and at codes 0 and 15

* START-UP FIXTURE
* The bias at one code with both OTAs as its load. VCMI and VCM are held
* while the supply ramps.
.subckt start_fixture vdd itest code=8
.param trim_code={code}
vcmisrc vcmisrc 0 1.0
rcmi vcmisrc vcmi 10
vvcmsrc vcmsrc 0 0.9
rvcm vcmsrc vcm 10
.include $ROOT/benches/trim_pins.sp
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias
xota1 vcmi vcmi out1p out1n out1p out1n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
xota2 vcmi vcmi out2p out2n out2p out2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
.ends start_fixture

* SUPPLIES
* a: 10 us ramp, b: 1 ms ramp, c: full supply from a forced dead state
vsupa vdda 0 pwl(0 0 10u {vdd})
vsupb vddb 0 pwl(0 0 1m {vdd})
vsupc vddc 0 {vdd}

* STARTS
* t at the trimmed code, 0 and 15 at the ends of the trim range. The slow ramp
* runs at the trimmed code alone, because it sets the run's length.
xat vdda itestat start_fixture code={trim_code}
xa0 vdda itesta0 start_fixture code=0
xa15 vdda itesta15 start_fixture code=15
xbt vddb itestbt start_fixture code={trim_code}
xct vddc itestct start_fixture code={trim_code}
xc0 vddc itestc0 start_fixture code=0
xc15 vddc itestc15 start_fixture code=15

* TRIMMED CODE, READ BACK BY THE CONTROL BLOCK
vcode trimcode 0 {trim_code}

* TESTERS
* ITEST into 0.9 V
vtesterat testsrcat 0 0.9
vtestera0 testsrca0 0 0.9
vtestera15 testsrca15 0 0.9
vtesterbt testsrcbt 0 0.9
vtesterct testsrcct 0 0.9
vtesterc0 testsrcc0 0 0.9
vtesterc15 testsrcc15 0 0.9
rtesterat itestat testsrcat 10
rtestera0 itesta0 testsrca0 10
rtestera15 itesta15 testsrca15 10
rtesterbt itestbt testsrcbt 10
rtesterct itestct testsrcct 10
rtesterc0 itestc0 testsrcc0 10
rtesterc15 itestc15 testsrcc15 10

* FORCED DEAD STATE
* .ic without uic holds these nodes through the operating point and releases them at t = 0.
* The core node is held low too, because left free it floats up on pfet leakage and starts the loop without help.
.ic v(xct.xbias.vpg)={vdd} v(xct.xbias.vsn)=0 v(xct.xbias.core)=0
.ic v(xc0.xbias.vpg)={vdd} v(xc0.xbias.vsn)=0 v(xc0.xbias.core)=0
.ic v(xc15.xbias.vpg)={vdd} v(xc15.xbias.vsn)=0 v(xc15.xbias.core)=0

.control
set num_threads=1
save vdda v(trimcode) i(vtesterat) i(vtestera0) i(vtestera15) i(vtesterbt) i(vtesterct) i(vtesterc0) i(vtesterc15)
* A 2 us maximum step gives the same ratios as 0.5 us in about half the run time.
tran 0.1u 1.2m 0 2u
wrdata startup.dat v(vdda) i(vtesterat)

* REFERENCE CURRENT
* Read 150 to 200 us after the fast ramp and the release, and over the last 50 us of the slow ramp's run
meas tran ibt avg i(vtesterbt) from=1.15m to=1.2m
foreach code t 0 15
  meas tran ia{$code} avg i(vtestera{$code}) from=150u to=200u
  meas tran ic{$code} avg i(vtesterc{$code}) from=150u to=200u
end

* SHARE OF THE DESIGN VALUE
* 10 uA at the trimmed code. At another code it is 10 uA times
* (33 - trimmed code)/(33 - code), because the trim resistor keeps 33 - code
* of its 33 units.
let trimmed = v(trimcode)[0]
let ratio_ramp10us = iat / 10u
let ratio_ramp1ms = ibt / 10u
let ratio_forced = ict / 10u
foreach code 0 15
  let design = 10u * (33 - trimmed) / (33 - $code)
  let ratio_ramp10us_code{$code} = ia{$code} / design
  let ratio_forced_code{$code} = ic{$code} / design
end

* FARTHEST FROM 1
let iref_ratio = 1
foreach start ramp10us ramp1ms forced ramp10us_code0 forced_code0 ramp10us_code15 forced_code15
  let ratio = ratio_{$start}
  echo "ratio_{$start} = $&ratio"
  if abs(ratio - 1) gt abs(iref_ratio - 1)
    let iref_ratio = ratio
  end
end
echo "iref_ratio = $&iref_ratio"
quit 0
.endc
.end
