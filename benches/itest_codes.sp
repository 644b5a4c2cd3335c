ITEST against trim code, every code from a supply ramp

* SUPPLY AND REFERENCES
vsup vdd 0 pwl(0 0 10u {vdd})
vcmisrc vcmisrc 0 1.0
rcmi vcmisrc vcmi 10
vvcmsrc vcmsrc 0 0.9
rvcm vcmsrc vcm 10

* TRIM PINS
* The control loop sets each source to 0 or 1 for the bit, scaled by the supply here.
vtrim0 trim0src 0 0
vtrim1 trim1src 0 0
vtrim2 trim2src 0 0
vtrim3 trim3src 0 0
btrim0 trim0drv 0 v={vdd} * v(trim0src) * min(time / 10u, 1)
btrim1 trim1drv 0 v={vdd} * v(trim1src) * min(time / 10u, 1)
btrim2 trim2drv 0 v={vdd} * v(trim2src) * min(time / 10u, 1)
btrim3 trim3drv 0 v={vdd} * v(trim3src) * min(time / 10u, 1)
rtrim0 trim0drv trim0 1k
rtrim1 trim1drv trim1 1k
rtrim2 trim2drv trim2 1k
rtrim3 trim3drv trim3 1k

* TESTER
vtester testsrc 0 pwl(0 0 10u 0.9)
rtester itest testsrc 10

* BIAS AND BOTH OTAS
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias
xota1 vcmi vcmi out1p out1n out1p out1n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
xota2 vcmi vcmi out2p out2n out2p out2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

.control
set num_threads=1
save i(vtester)
let code = 0
while code lt 16
  alter vtrim0 dc = (code % 2)
  alter vtrim1 dc = (floor(code / 2) % 2)
  alter vtrim2 dc = (floor(code / 4) % 2)
  alter vtrim3 dc = (floor(code / 8) % 2)
  tran 20n 40u 0 50n
  meas tran itest avg i(vtester) from=30u to=40u
  let itest_ua = itest * 1e6
  set number = "$&code"
  echo "itest_code{$number}_ua = $&itest_ua"
  destroy all
  let code = code + 1
end
quit 0
.endc
.end
