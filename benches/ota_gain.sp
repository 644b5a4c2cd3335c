OTA open-loop differential DC gain over +/-0.4 V output

.include $ROOT/benches/ota_open_loop.sp

.control
set num_threads=1
save outp outn inp inn

* OFFSET SEARCH
* Bisection with op on vhalf, since each point of a DC sweep here falls back to gmin stepping.
* The differential output rises with vhalf.
set lo = -10m
set hi = 10m
repeat 32
  let mid = ($lo + $hi)/2
  alter vhalf dc = $&mid
  op
  if v(outp) gt v(outn)
    set hi = $&mid
  else
    set lo = $&mid
  end
  destroy all
end
let offset = ($lo + $hi)/2
alter vhalf dc = $&offset
op
let vod = v(outp)-v(outn)
if abs(vod) gt 0.1 | abs(offset) gt 9.9m
  echo "ERROR: no output zero crossing within +/-20 mV input"
  quit 1
end
let start = offset - 0.5m
let stop = offset + 0.5m

* FINE SWEEP
* vhalf +/-0.5 mV reaches +/-0.4 V output for any gain above 46 dB
dc vhalf $&start $&stop 2u
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let gain = deriv(vod)/deriv(vid)
if vecmax(vod) lt 0.4 | vecmin(vod) gt -0.4
  echo "ERROR: fine sweep does not reach +/-0.4 V differential output"
  quit 1
end
let masked = abs(gain) + 1e9*(abs(vod) gt 0.4)
let gain_min = vecmin(masked)
let gain_min_db = 20*log10(gain_min)
let vcm_out = (v(outp)+v(outn))/2
let cm_at_zero = 0
meas dc cm_at_zero find vcm_out when vod=0
if cm_at_zero le 0
  echo "ERROR: output CM not found"
  quit 1
end
let cm_error_mv = 1000*(cm_at_zero - 0.9)
let cm_at_pos = 0
let cm_at_neg = 0
meas dc cm_at_pos find vcm_out when vod=0.4
meas dc cm_at_neg find vcm_out when vod=-0.4
if cm_at_pos le 0 | cm_at_neg le 0
  echo "ERROR: output CM not found at the ends of the sweep"
  quit 1
end
let cm_error_pos_mv = 1000*(cm_at_pos - 0.9)
let cm_error_neg_mv = 1000*(cm_at_neg - 0.9)
let absgain = abs(gain)
let gain_zero = 0
meas dc gain_zero find absgain when vod=0
let gain_mid_db = 20*log10(gain_zero)
echo "gain_min_db = $&gain_min_db"
echo "cm_error_mv = $&cm_error_mv"
echo "gain_mid_db = $&gain_mid_db"
echo "cm_error_pos_mv = $&cm_error_pos_mv"
echo "cm_error_neg_mv = $&cm_error_neg_mv"
quit 0
.endc
.end
