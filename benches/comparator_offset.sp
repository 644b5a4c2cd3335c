comparator input offset: trip point at 0.9 V input common mode

.param tclk=200n
.param vcm=0.9
.param vpreset=0.2
.param preset=-1
.param vtrial=0
.param rsrc=3k

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clk 50
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* INPUT
* The first phase 1 decides on a large input of sign preset, so that every
* trial starts from the same latch state. The trial input follows in the
* middle of phase 2 and is decided at the second phase 1.
vinp inpsrc 0 pwl(0 {vcm+preset*vpreset/2} 160n {vcm+preset*vpreset/2} 161n {vcm+vtrial/2})
vinn innsrc 0 pwl(0 {vcm-preset*vpreset/2} 160n {vcm-preset*vpreset/2} 161n {vcm-vtrial/2})
rinp inpsrc inp {rsrc}
rinn innsrc inn {rsrc}
cinp inp 0 1p
cinn inn 0 1p

xdut inp inn p1 p1e vdd q qb vdd 0 comparator

* NEXT STAGES
xdac q qb p2 p2b refp_on refp_onb refn_on refn_onb vdd 0 dac
xctrl clk vdd q bs intrst intrst_n dclear_n vdd 0 ctrl

* SWITCH LINE LOADS
.include $ROOT/benches/line_loads.sp
xclockloads p1 p1b p1e p1eb p2 p2b p2e p2eb vdd clock_line_loads
xdacloads refp_on refp_onb refn_on refn_onb vdd dac_line_loads

.control
set num_threads=1
save q

* TRIP POINT SEARCH
* Bisection on the trial input, at 20 ps steps. A coarse pass narrows
* +/-40 mV to 0.63 mV, and a fine pass bisects +/-1 mV about it down to
* 0.031 mV. Steps of 100 ps moved the trip point by about 0.2 mV at tt and
* by about 7 mV at fast_hot, where the latch regenerates fastest. A pass
* whose interval still touches an end of its window has missed the trip
* point, and the run fails.
set lo = -40m
set hi = 40m
foreach pass 0 1
  set tstep = 20p
  set steps = 7
  if $pass eq 1
    let centre = ($lo + $hi) / 2
    let bottom = centre - 1m
    let top = centre + 1m
    set lo = $&bottom
    set hi = $&top
    set steps = 6
  end
  set window_lo = $lo
  set window_hi = $hi
  set count = 0
  while $count lt $steps
    let next = $count + 1
    set count = $&next
    let mid = ($lo + $hi) / 2
    set trial = $&mid
    alterparam vtrial = $trial
    reset
    tran $tstep 240n
    let qend = v(q)[length(time) - 1]
    let vdd_end = v(vdd)[length(time) - 1]
    if (qend gt 0.1 * vdd_end) & (qend lt 0.9 * vdd_end)
      echo "ERROR: no decision at $trial V differential"
      quit 1
    end
    if qend gt 0.5 * vdd_end
      set hi = $trial
    else
      set lo = $trial
    end
    destroy all
  end
  if ($lo eq $window_lo) | ($hi eq $window_hi)
    echo "ERROR: trip point outside $window_lo to $window_hi V"
    quit 1
  end
end

* FIGURES
let offset_mv = 1e3 * ($lo + $hi) / 2
let resolution_mv = 1e3 * ($hi - $lo)
echo "offset_mv = $&offset_mv"
echo "resolution_mv = $&resolution_mv"
quit 0
.endc

.end
