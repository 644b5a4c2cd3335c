# HELPERS
# Lengths are in um. A gencell's origin is the centre of its guard ring, and
# D(device,key) keeps the positions that the wiring needs.

proc f {value} {format %.3f $value}

proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1, $x2)}]]um [f [expr {min($y1, $y2)}]]um \
        [f [expr {max($x1, $x2)}]]um [f [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {x y} {rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# metal2 from y1 to a via at y2, with more vias where it meets other tracks
proc drop {x y1 y2 args} {
    vwire metal2 $x $y1 $y2
    foreach y [list $y2 {*}$args] {via $x $y}
}

proc tag {name layer x y {port 0}} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    if {$port} {port make $port}
}

# Places a MOS device with the left edge of its ring at x and its top or
# bottom ring line at y. The gate is contacted on the other side only.
proc mos {name device x y align args} {
    global D
    set params [dict create {*}$args]
    if {$align eq "top"} {
        dict set params topc 0
        dict set params botc 1
        dict set params viagt 100
    } else {
        dict set params topc 1
        dict set params botc 0
        dict set params viagb 100
    }
    box position [f $x]um [f $y]um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    if {$align eq "top"} {
        select cell $name
        move s [f $height]um
        set y [expr {$y - $height}]
    }
    set w [dict get $params w]
    set D($name,nf) [dict get $params nf]
    set D($name,pitch) [expr {[dict get $params l] + 0.29}]
    set D($name,half) [expr {$w / 2.0}]
    set D($name,x) [expr {$x + $width / 2}]
    set D($name,y) [expr {$y + $height / 2}]
    set D($name,top) [expr {$y + $height}]
    set D($name,right) [expr {$x + $width}]
    # diffusion centre (dy) and gate contacts (gy); side points from the gate to the rail
    if {[string match p* $device]} {
        set D($name,dy) [expr {$D($name,y) + 0.18}]
        set D($name,gy) [expr {$D($name,dy) - $w / 2.0 - 0.32}]
        set D($name,side) -1
    } else {
        set D($name,dy) [expr {$D($name,y) - 0.155}]
        set D($name,gy) [expr {$D($name,dy) + $w / 2.0 + 0.275}]
        set D($name,side) 1
    }
    return $D($name,right)
}

# source/drain strip k, 0 at the left
proc sx {name k} {
    global D
    expr {$D($name,x) + ($k - $D($name,nf) / 2.0) * $D($name,pitch)}
}

proc evens {name} {
    global D
    set strips {}
    for {set k 0} {$k <= $D($name,nf)} {incr k 2} {lappend strips $k}
    return $strips
}

proc gateline {name} {
    global D
    rect metal1 [expr {[sx $name 0] - 0.115}] [expr {$D($name,gy) - 0.115}] \
        [expr {[sx $name $D($name,nf)] + 0.115}] [expr {$D($name,gy) + 0.115}]
}

# The via sits 0.05 off the gate line, away from the strip ends.
proc gatevia {name x} {
    global D
    set y [expr {$D($name,gy) + 0.05 * $D($name,side)}]
    via $x $y
    return $y
}

proc torail {name args} {
    global D
    set end [expr {$D($name,y) - $D($name,side) * ($D($name,top) - $D($name,y))}]
    foreach k $args {
        rect metal1 [expr {[sx $name $k] - 0.115}] [expr {$D($name,dy) - $D($name,side) * $D($name,half)}] \
            [expr {[sx $name $k] + 0.115}] $end
    }
}

proc togate {name args} {
    global D
    foreach k $args {
        rect metal1 [expr {[sx $name $k] - 0.115}] [expr {$D($name,dy) + $D($name,side) * $D($name,half)}] \
            [expr {[sx $name $k] + 0.115}] $D($name,gy)
    }
}

# metal2 bar over some strips, offset from the diffusion centre
proc bar {name offset args} {
    global D
    set y [expr {$D($name,dy) + $offset}]
    foreach k $args {via [sx $name $k] $y}
    hwire metal2 $y [sx $name [lindex $args 0]] [sx $name [lindex $args end]]
    return $y
}

cellname create bias
load bias
box values 0 0 0 0

# FLOORPLAN
# Rows from the bottom: resistor array and trim switches, channel 2, nfet row,
# channel 1, pfet row. Channel tracks are metal1 and drops are metal2.
set rowN 13.0
set rowP 32.5
foreach {net y} {pmid 1.2 vbp 2.0 vbpc 2.8 kick 3.6 vsn 4.4 core 5.2 vbn 6.0} {
    set T($net) [expr {$rowP - $y}]
}
foreach {net y} {repdrain 10.2 reptail 10.9 vsn 11.6} {set C($net) $y}

# PFET ROW
# The mirror and its four copies abut in one orientation, so their rings
# merge into vdd rails above and below. Sources run up to the upper rail.
set x 0
foreach name {xmp8 xmp9 xmp1 xmp2 xmp3 xmp4} {
    set x [mos $name pfet_01v8_lvt $x [expr {$rowP + 21.31}] top w 20 l 2 nf 4 viagb 100]
    torail $name 0 2 4
}
set top $D(xmp8,top)
rect metal1 [expr {[sx xmp8 0] - 0.115}] [expr {$D(xmp8,gy) - 0.115}] \
    [expr {[sx xmp4 4] + 0.115}] [expr {$D(xmp8,gy) + 0.115}]
togate xmp1 1 3
foreach name {xmp8 xmp9 xmp2 xmp3 xmp4} {bar $name 0 1 3}

set x [mos xmp7 pfet_01v8_lvt [expr {$x + 0.585}] $top top w 1.5 l 1 nf 1]
set x [mos xmp6 pfet_01v8_lvt [expr {$x + 0.585}] $top top w 5 l 1 nf 4]
set x [mos xmp5 pfet_01v8 [expr {$x + 0.64}] $top top w 10 l 1 nf 1]
foreach name {xmp7 xmp6 xmp5} {gateline $name}
torail xmp7 1
togate xmp7 0
torail xmp5 0

# The start-up pull-up is 20 um long, so it stands on end at the end of the
# row. Turned clockwise, its source is at the top and its gate bar on the left.
box position [f [expr {$x + 0.675}]]um 0um
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xmu1 w 0.42 l 20 nf 1 topc 0 botc 1 viagl 100
select cell xmu1
rotate 90
move n [f [expr {$top - 21.43}]]um
set ux [expr {$x + 0.675 + 0.865}]
set uy [expr {$top - 10.715}]
rect metal1 [expr {$ux - 0.03}] [expr {$uy + 10.26}] [expr {$ux + 0.39}] [expr {$top + 0.1}]

# one well, rails joined at both ends of the copies
set right [expr {$ux + 0.865}]
rect nwell -0.3 [expr {$rowP - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]
rect metal1 -0.2 [expr {$top - 0.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]
rect metal1 -0.2 [expr {$rowP - 0.115}] [expr {$D(xmp4,right) + 0.115}] [expr {$rowP + 0.115}]
foreach x [list 0 $D(xmp4,right)] {drop $x $top $rowP $top}

# NFET ROW
# On the vss rail. The diodes sit centred under the copies that feed them.
mos xmr3 nfet_01v8 3.29 $rowN bottom w 4 l 1 nf 2
mos xmr1 nfet_01v8 8.285 $rowN bottom w 5 l 1 nf 1
mos xmr2 nfet_01v8 13.59 $rowN bottom w 10 l 1 nf 2
mos xmn2 nfet_01v8_lvt 25.64 $rowN bottom w 5 l 1 nf 2
mos xmn1 nfet_01v8 30.32 $rowN bottom w 5 l 1 nf 8
mos xmn3 nfet_01v8 44.49 $rowN bottom w 10 l 1 nf 1
mos xmu3 nfet_01v8 50.285 $rowN bottom w 1 l 1 nf 1
mos xmn4 nfet_01v8 54.79 $rowN bottom w 5 l 1 nf 2
mos xmu2 nfet_01v8 59.085 $rowN bottom w 2 l 1 nf 1
mos xmn5 nfet_01v8 63.14 $rowN bottom w 10 l 1 nf 1
set x [mos xmn6 nfet_01v8 67.64 $rowN bottom w 10 l 1 nf 1]
rect metal1 3.0 [expr {$rowN - 0.2}] [expr {$x + 0.2}] [expr {$rowN + 0.2}]
foreach name {xmr3 xmr1 xmr2 xmn2 xmn1 xmn3 xmu3 xmn4 xmu2 xmn5 xmn6} {gateline $name}
foreach name {xmr2 xmn1 xmn3 xmn4 xmn5 xmn6} {torail $name {*}[evens $name]}
torail xmu2 1
foreach name {xmr3 xmn3 xmn4} {togate $name 1}

# RESISTOR ARRAY
# 48 equal units: a dummy, the 13 replica units, the 33 reference units, a dummy.
box position 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xr l 3.95 nx 48 viagt 100 viagb 100
set ry 4.62
proc unit {k} {expr {0.91 + 1.17 * $k}}
proc link {k end} {
    global ry
    rect metal1 [expr {[unit $k] - 0.295}] [expr {$ry + $end * 1.92}] \
        [expr {[unit [expr {$k + 1}]] + 0.295}] [expr {$ry + $end * 4.025}]
}
foreach k {0 47} {
    foreach end {1 -1} {
        rect metal1 [expr {[unit $k] - 0.295}] [expr {$ry + $end * 1.92}] \
            [expr {[unit $k] + 0.295}] [expr {$ry + $end * 4.62}]
    }
}
# replica: repdrain at the top of unit 1, reptail at the bottom of unit 13
for {set j 1} {$j < 13} {incr j} {link $j [expr {$j % 2 ? -1 : 1}]}
# reference: vsn at the top of unit 14, xr33 tied to the dummy at the bottom
for {set k 1} {$k < 33} {incr k} {link [expr {13 + $k}] [expr {$k % 2 ? -1 : 1}]}
link 46 -1
foreach {k net} {1 repdrain 14 vsn} {
    drop [unit $k] [expr {$ry + 3.0}] $C($net) [expr {$ry + 3.0}]
}
# An odd replica string ends at the bottom, so reptail climbs over unit 13.
drop [unit 13] [expr {$ry - 3.0}] $C(reptail) [expr {$ry - 3.0}]

# TRIM SWITCHES
# In series from tap18 to vss beside the array. The taps come across on
# metal2 over the unit ends.
set x 57.41
foreach name {xms0 xms1 xms2 xms3} {
    set x [mos $name nfet_01v8 $x 0 bottom w 10 l 0.15 nf 1]
}
rect metal1 0 -0.2 [expr {$x + 0.2}] 0.2
foreach {left right} {xms0 xms1 xms1 xms2 xms2 xms3} {
    rect metal1 [expr {[sx $left 1] - 0.115}] 4.8 [expr {[sx $right 0] + 0.115}] 5.2
}
torail xms3 1
foreach {k strip y} {31 {xms0 0} 7.62 32 {xms0 1} 2.32 34 {xms1 1} 1.67 38 {xms2 1} 1.02} {
    set xs [sx {*}$strip]
    via [expr {[unit $k] + 0.585}] $y
    via $xs $y
    hwire metal2 $y [expr {[unit $k] + 0.585}] $xs
}
set bit 0
foreach name {xms0 xms1 xms2 xms3} {
    vwire metal2 $D($name,x) [gatevia $name $D($name,x)] 12.2
    tag trim$bit metal2 $D($name,x) 12.2 [incr bit]
}

# CHANNEL 1
# copies straight down onto the diodes and the sensing device
drop [sx xmp8 2] $D(xmp8,dy) [gatevia xmr3 [sx xmr3 1]]
vwire metal2 [sx xmp2 2] $D(xmp2,dy) [bar xmn1 0 1 3 5 7]
via [sx xmp2 2] $T(core)
drop [sx xmp3 2] $D(xmp3,dy) [gatevia xmn3 [sx xmn3 1]] $T(vbn)
drop [sx xmp4 2] $D(xmp4,dy) [gatevia xmn4 [sx xmn4 1]]
vwire metal2 [sx xmp9 2] $D(xmp9,dy) [expr {$rowP - 0.9}]

# vpg up to the mirror gate line, vdd up to the lower rail
drop [sx xmn2 1] [bar xmn2 1.2 1] $D(xmp1,gy)
drop [sx xmu3 1] [bar xmu3 0 1] $D(xmp4,gy)
drop [sx xmr1 1] [bar xmr1 0 1] $rowP
vwire metal2 [sx xmr1 0] [gatevia xmr1 [sx xmr1 0]] [expr {$D(xmr1,top) + 0.6}]

# nfet row to the tracks
drop [sx xmr2 0] [gatevia xmr2 [sx xmr2 0]] $T(vbn)
drop [sx xmn2 2] [gatevia xmn2 [sx xmn2 2]] $T(core)
drop [sx xmn1 2] [gatevia xmn1 [sx xmn1 2]] $T(vsn)
drop [sx xmu3 0] [bar xmu3 0 0] $T(vsn)
drop [sx xmu3 0.5] [gatevia xmu3 [sx xmu3 0.5]] $T(kick)
drop [sx xmu2 0] [bar xmu2 0 0] $T(kick)
drop [sx xmu2 1] [gatevia xmu2 [sx xmu2 1]] $T(vsn)
drop [sx xmn5 1] [bar xmn5 0 1] $T(vbp)
drop [sx xmn5 0] [gatevia xmn5 [sx xmn5 0]] $T(vbn)
drop [sx xmn6 1] [bar xmn6 0 1] $T(vbpc)
drop [sx xmn6 0] [gatevia xmn6 [sx xmn6 0]] $T(vbn)

# small pfets and the start-up pull-up to the tracks
drop [sx xmp7 0] [gatevia xmp7 [sx xmp7 0]] $T(vbpc)
drop [sx xmp6 0] [bar xmp6 1.2 0 2 4] $T(pmid)
drop [sx xmp6 2] [bar xmp6 -1.2 1 3] $T(vbp)
drop [sx xmp6 4] [gatevia xmp6 [sx xmp6 4]] $T(vbpc)
drop [sx xmp5 1] [bar xmp5 0 1] $T(pmid)
drop [sx xmp5 0] [gatevia xmp5 [sx xmp5 0]] $T(vbp)
drop [expr {$ux + 0.18}] [expr {$uy - 10.145}] $T(kick) [expr {$uy - 10.145}]
drop [expr {$ux - 0.35}] [expr {$uy - 9.5}] $T(vsn) [expr {$uy - 9.5}]

hwire metal1 $T(pmid) [sx xmp6 0] [sx xmp5 1]
hwire metal1 $T(vbp) [sx xmn5 1] [sx xmp5 0]
hwire metal1 $T(vbpc) [sx xmp7 0] [sx xmp6 4]
hwire metal1 $T(kick) [sx xmu3 0.5] [expr {$ux + 0.18}]
hwire metal1 $T(vsn) [sx xmn2 0] [expr {$ux - 0.35}]
hwire metal1 $T(core) [sx xmn2 2] [sx xmp2 2]
hwire metal1 $T(vbn) [sx xmr2 0] [sx xmn6 0]

# CHANNEL 2
drop [sx xmr3 0] [bar xmr3 -0.8 0 2] $C(repdrain)
drop [sx xmr1 0] [bar xmr1 -1.2 0] $C(reptail)
drop [sx xmr2 1] [bar xmr2 0 1] $C(reptail)
bar xmn2 -1.2 0 2
drop [sx xmn2 0] $T(vsn) $C(vsn) $T(vsn)
hwire metal1 $C(repdrain) [unit 1] [sx xmr3 0]
hwire metal1 $C(reptail) [sx xmr1 0] [unit 13]
hwire metal1 $C(vsn) [unit 14] [sx xmn2 0]
foreach x {20.5 35 45 50} {drop $x [expr {2 * $ry}] $rowN [expr {2 * $ry}]}

# PORTS
# vpg, core and vsn are labelled too, because the start-up bench sets them by name.
tag vcmi metal2 [sx xmr1 0] [expr {$D(xmr1,top) + 0.6}] 5
tag itest metal2 [sx xmp9 2] [expr {$rowP - 0.9}] 6
tag vbn metal1 [expr {[sx xmr2 0] + 1}] $T(vbn) 7
tag vbcm metal2 [sx xmp4 2] [expr {$rowP - 1}] 8
tag vbnc metal2 [sx xmp8 2] [expr {$rowP - 1}] 9
tag vbp metal1 [expr {[sx xmn5 1] + 0.6}] $T(vbp) 10
tag vbpc metal1 [expr {[sx xmp7 0] + 0.6}] $T(vbpc) 11
tag vdd metal1 1 $top 12
tag vss metal1 4 $rowN 13
tag vpg metal1 [sx xmp1 2] $D(xmp1,gy)
tag core metal1 [expr {[sx xmn2 2] + 0.6}] $T(core)
tag vsn metal1 [expr {[sx xmn2 0] - 0.6}] $C(vsn)

gds write $env(LAYOUT_GDS)
quit -noprompt
