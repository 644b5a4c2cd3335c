Bias reference current against supply

* BIAS WITH BOTH OTAS AS LOAD
.include $ROOT/benches/ota_bias.sp
xota1 vcmi vcmi out1p out1n out1p out1n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

.control
set num_threads=1
save i(vtester) v(xbias.kick)

* SUPPLY SWEEP
* rising, as at power-up, so a start-up that needs more supply shows as a late step
dc vsup 1.4 1.9 5m
let iref = i(vtester)
let full = iref[length(iref)-1]
if full le 1u
  echo "ERROR: no reference current at 1.9 V"
  quit 1
end
let target = 0.95*full
if iref[0] ge target
  let vdd_95pct = 1.4
else
  let crossing = 0
  meas dc crossing when iref=$&target cross=last
  if crossing lt 1.4
    echo "ERROR: 95% crossing not found"
    quit 1
  end
  let vdd_95pct = crossing
end
let iref_19_ua = 1e6*full
meas dc kick find v(xbias.kick) at=1.7
let kick_at_17 = kick
echo "vdd_95pct = $&vdd_95pct"
echo "iref_19_ua = $&iref_19_ua"
echo "kick_at_17 = $&kick_at_17"
quit 0
.endc
.end
