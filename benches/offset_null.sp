* Offset null of the open-loop OTA, leaving vhalf where the differential output crosses zero

.control
* OFFSET NULL
* Bisection with op on vhalf, since each point of a DC sweep here falls back
* to gmin stepping. The differential output rises with vhalf. 14 halvings of
* +/-10 mV leave 1.2 uV, where the output is linear at any gain the OTA has,
* and a secant step between the last outputs on either side finds the zero.
* An end never evaluated keeps a dummy output of its own sign, so the step
* then lands mid-bracket.
set lo = -10m
set hi = 10m
set vodlo = -1
set vodhi = 1
repeat 14
  let mid = ($lo + $hi) / 2
  alter vhalf dc = $&mid
  op
  let vodmid = v(outp) - v(outn)
  if vodmid gt 0
    set hi = $&mid
    set vodhi = $&vodmid
  else
    set lo = $&mid
    set vodlo = $&vodmid
  end
  destroy all
end
let offset = $lo - $vodlo * ($hi - $lo) / ($vodhi - $vodlo)
alter vhalf dc = $&offset
op
let vod = v(outp) - v(outn)
if abs(vod) gt 0.1 | abs(offset) gt 9.9m
  echo "ERROR: no output zero crossing within +/-20 mV input"
  quit 1
end
set offset = $&offset
.endc
