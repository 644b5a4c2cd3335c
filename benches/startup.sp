Bias start-up from supply ramps and from a forced dead state

* 10 US SUPPLY RAMP
vsupa vdda 0 pwl(0 0 10u {vdd})
vcmisrca vcmisrca 0 1.0
rcmia vcmisrca vcmia 10
vvcmsrca vcmsrca 0 0.9
rvcma vcmsrca vcma 10
rtrim0a trim0a 0 1k
rtrim1a trim1a 0 1k
rtrim2a trim2a 0 1k
rtrim3a vdda trim3a 1k
vtestera testsrca 0 0.9
rtestera itesta testsrca 10
xbiasa trim0a trim1a trim2a trim3a vcmia itesta vbna vbcma vbnca vbpa vbpca vdda 0 bias
xota1a vcmia vcmia out1pa out1na out1pa out1na vcma vbna vbcma vbnca vbpa vbpca vdda 0 ota
xota2a vcmia vcmia out2pa out2na out2pa out2na vcma vbna vbcma vbnca vbpa vbpca vdda 0 ota

* 1 MS SUPPLY RAMP
vsupb vddb 0 pwl(0 0 1m {vdd})
vcmisrcb vcmisrcb 0 1.0
rcmib vcmisrcb vcmib 10
vvcmsrcb vcmsrcb 0 0.9
rvcmb vcmsrcb vcmb 10
rtrim0b trim0b 0 1k
rtrim1b trim1b 0 1k
rtrim2b trim2b 0 1k
rtrim3b vddb trim3b 1k
vtesterb testsrcb 0 0.9
rtesterb itestb testsrcb 10
xbiasb trim0b trim1b trim2b trim3b vcmib itestb vbnb vbcmb vbncb vbpb vbpcb vddb 0 bias
xota1b vcmib vcmib out1pb out1nb out1pb out1nb vcmb vbnb vbcmb vbncb vbpb vbpcb vddb 0 ota
xota2b vcmib vcmib out2pb out2nb out2pb out2nb vcmb vbnb vbcmb vbncb vbpb vbpcb vddb 0 ota

* FULL SUPPLY FROM A FORCED DEAD STATE
vsupc vddc 0 {vdd}
vcmisrcc vcmisrcc 0 1.0
rcmic vcmisrcc vcmic 10
vvcmsrcc vcmsrcc 0 0.9
rvcmc vcmsrcc vcmc 10
rtrim0c trim0c 0 1k
rtrim1c trim1c 0 1k
rtrim2c trim2c 0 1k
rtrim3c vddc trim3c 1k
vtesterc testsrcc 0 0.9
rtesterc itestc testsrcc 10
xbiasc trim0c trim1c trim2c trim3c vcmic itestc vbnc vbcmc vbncc vbpc vbpcc vddc 0 bias
xota1c vcmic vcmic out1pc out1nc out1pc out1nc vcmc vbnc vbcmc vbncc vbpc vbpcc vddc 0 ota
xota2c vcmic vcmic out2pc out2nc out2pc out2nc vcmc vbnc vbcmc vbncc vbpc vbpcc vddc 0 ota
* .ic without uic holds these nodes through the operating point and releases them at t = 0.
* The core node is held low too, because left free it floats up on pfet leakage and starts the loop without help.
.ic v(xbiasc.vpg)={vdd} v(xbiasc.vsn)=0 v(xbiasc.core)=0

.control
set num_threads=1
save i(vtestera) i(vtesterb) i(vtesterc) vdda
tran 0.1u 1.2m 0 0.5u
wrdata startup.dat v(vdda) i(vtestera)

* REFERENCE CURRENT
* taken through the ITEST copy into the tester at 0.9 V, against its 10 uA design value
let ia = 0
let ib = 0
let ic = 0
meas tran ia avg i(vtestera) from=150u to=200u
meas tran ib avg i(vtesterb) from=1.15m to=1.2m
meas tran ic avg i(vtesterc) from=150u to=200u
let ratio_ramp10us = ia/10u
let ratio_ramp1ms = ib/10u
let ratio_forced = ic/10u
let worst = ratio_ramp10us
if abs(ratio_ramp1ms - 1) gt abs(worst - 1)
  let worst = ratio_ramp1ms
end
if abs(ratio_forced - 1) gt abs(worst - 1)
  let worst = ratio_forced
end
echo "ratio_ramp10us = $&ratio_ramp10us"
echo "ratio_ramp1ms = $&ratio_ramp1ms"
echo "ratio_forced = $&ratio_forced"
echo "iref_ratio = $&worst"
quit 0
.endc
.end
