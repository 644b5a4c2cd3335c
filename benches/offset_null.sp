* Offset null of the open-loop OTA, leaving vhalf where the differential output crosses zero

.control
* OFFSET NULL
* Bisection with op on vhalf, since each point of a DC sweep here falls back
* to gmin stepping. The differential output rises with vhalf. 24 halvings of
* +/-10 mV leave 1.2 nV, under 0.1 mV of output at 80 dB.
set lo = -10m
set hi = 10m
repeat 24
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
let offset = ($lo + $hi) / 2
alter vhalf dc = $&offset
op
let vod = v(outp) - v(outn)
if abs(vod) gt 0.1 | abs(offset) gt 9.9m
  echo "ERROR: no output zero crossing within +/-20 mV input"
  quit 1
end
set offset = $&offset
.endc
