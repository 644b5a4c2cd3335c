* Open-loop gain over the output swing, about the null that offset_null.sp leaves

.control
* GAIN AT ZERO
* From two ops 1 uV of vhalf apart, to scale the search for the sweep's ends
let near = $offset + 1u
alter vhalf dc = $&near
op
let vod_near = v(outp) - v(outn)
let vid_near = v(inp) - v(inn)
set vod_near = $&vod_near
set vid_near = $&vid_near
alter vhalf dc = $offset
op
let g0 = ($vod_near - v(outp) + v(outn)) / ($vid_near - v(inp) + v(inn))
if g0 lt 10
  echo "ERROR: differential gain under 20 dB at the output zero"
  quit 1
end
set g0 = $&g0

* SWEEP ENDS
* Each side starts from the input that gives 0.4 V at the gain at zero and
* grows it by half until the output is past 0.4 V and the incremental gain
* has fallen below a twentieth of its value at zero, which is beyond the
* swing. 21 tries reach 0.4 V at a gain 3000 times lower than at zero.
let reach = 0.4 / (2 * $g0)
set reach = $&reach
foreach side 1 -1
  set span = $reach
  set found = 0
  set tries = 0
  while ($found eq 0) & ($tries lt 21)
    let tries = $tries + 1
    set tries = $&tries
    let far = $offset + $side * $span
    let farther = $offset + $side * $span * 1.02
    set far = $&far
    alter vhalf dc = $&farther
    op
    let vod_far = v(outp) - v(outn)
    let vid_far = v(inp) - v(inn)
    set vod_far = $&vod_far
    set vid_far = $&vid_far
    alter vhalf dc = $far
    op
    let vod = v(outp) - v(outn)
    let local = ($vod_far - vod) / ($vid_far - v(inp) + v(inn))
    if (abs(vod) gt 0.41) & (local lt ($g0 / 20))
      set found = 1
    else
      let span = 1.5 * $span
      set span = $&span
    end
  end
  if $found eq 0
    echo "ERROR: the output does not pass its swing within $span V of half input"
    quit 1
  end
  if $side gt 0
    set end_pos = $span
  else
    set end_neg = $span
  end
end

* SWEEP
* 300 steps between the ends, about 10 mV of output a step at zero
let first = $offset - $end_neg
let last = $offset + $end_pos
let step = ($end_pos + $end_neg) / 300
dc vhalf $&first $&last $&step
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let gain = abs(deriv(vod) / deriv(vid))
if (vecmax(vod) lt 0.4) | (vecmin(vod) gt -0.4)
  echo "ERROR: sweep does not reach +/-0.4 V differential output"
  quit 1
end

* GAIN
let masked = gain + 1e9 * (abs(vod) gt 0.4)
let gain_min_db = 20 * log10(vecmin(masked))
let gain_zero = 0
meas dc gain_zero find gain when vod=0
if gain_zero le 0
  echo "ERROR: gain at the output zero not found"
  quit 1
end
let gain_mid_db = 20 * log10(gain_zero)

* LINEAR SWING
* The least output on either side where the gain is a tenth of its value at zero
let tenth = gain_zero / 10
let above = vod + 10 * ((vod le 0) | (gain ge tenth))
let below = vod - 10 * ((vod ge 0) | (gain ge tenth))
let swing_pos = vecmin(above)
let swing_neg = vecmax(below)
if (swing_pos gt 5) | (swing_neg lt -5)
  echo "ERROR: sweep does not pass the swing"
  quit 1
end
let linear_swing_v = min(swing_pos, -swing_neg)

* OUTPUT CM
let vcm_out = (v(outp) + v(outn)) / 2
let cm_at_zero = 0
let cm_at_pos = 0
let cm_at_neg = 0
meas dc cm_at_zero find vcm_out when vod=0
meas dc cm_at_pos find vcm_out when vod=0.4
meas dc cm_at_neg find vcm_out when vod=-0.4
if (cm_at_zero le 0) | (cm_at_pos le 0) | (cm_at_neg le 0)
  echo "ERROR: output CM not found"
  quit 1
end
let cm_error_mv = 1000 * (cm_at_zero - 0.9)
let cm_error_pos_mv = 1000 * (cm_at_pos - 0.9)
let cm_error_neg_mv = 1000 * (cm_at_neg - 0.9)

set gain_min_db = $&gain_min_db
set gain_mid_db = $&gain_mid_db
set linear_swing_v = $&linear_swing_v
set cm_error_mv = $&cm_error_mv
set cm_error_pos_mv = $&cm_error_pos_mv
set cm_error_neg_mv = $&cm_error_neg_mv
* OUTPUT LIMIT
* The output 200 mV of half input past the null on either side, far beyond the
* linear swing. An overloaded integrator runs up to here, so the model clips
* x1 and x2 at the lesser side.
let far = $offset + 200m
alter vhalf dc = $&far
op
let limit_pos = v(outp) - v(outn)
set limit_pos = $&limit_pos
let far = $offset - 200m
alter vhalf dc = $&far
op
let limit_neg = v(outn) - v(outp)
if ($limit_pos lt 0.4) | (limit_neg lt 0.4)
  echo "ERROR: output limit under 0.4 V differential"
  quit 1
end
let swing_v = min($limit_pos, limit_neg)
set swing_v = $&swing_v
.endc
