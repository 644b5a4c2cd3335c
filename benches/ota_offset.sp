OTA input offset, differential input that nulls the differential output
.include $ROOT/benches/ota_open_loop.sp

.control
set num_threads=1
save outp outn inp inn vtester#branch

* OFFSET SEARCH
* Bisection with op on vhalf, as in ota_gain, since each point of a DC sweep
* falls back to gmin stepping. The differential output rises with vhalf.
set lo = -10m
set hi = 10m
repeat 32
  let mid = ($lo + $hi) / 2
  alter vhalf dc = $&mid
  op
  if v(outp) gt v(outn)
    set hi = $&mid
  else
    set lo = $&mid
  end
  destroy all
end

* CHECKS
let half = ($lo + $hi) / 2
alter vhalf dc = $&half
op
let vod = v(outp) - v(outn)
let itest = i(vtester)
if abs(vod) gt 0.1 | abs(half) gt 9.9m
  echo "ERROR: no output zero crossing within +/-20 mV input"
  quit 1
end
if itest lt 1u
  echo "ERROR: the bias reference did not start"
  quit 1
end

* FIGURES
let offset_mv = 1e3 * (v(inp) - v(inn))
let itest_ua = 1e6 * itest
echo "offset_mv = $&offset_mv"
echo "itest_ua = $&itest_ua"
quit 0
.endc
.end
