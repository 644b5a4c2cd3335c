set p 1.29        ;# finger pitch at L = 1 um
set ch 4.0        ;# channel between rows, diffusion to diffusion
set edge 23.5     ;# centre line of the supply spines
set devs [dict create]

# HELPERS

proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer y x1 x2 {h 0.5}} {
    rect $layer $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Vertical metal3 through every y in ys, landing on the metal2 there
proc trunk {x ys} {
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {via2 $x $y}
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# The generator drops a device at the box corner. It is put back with its
# origin, the centre of its gates, at x y.
proc place {name x y turn args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    set cell [instance list celldef $name]
    delete
    getcell $cell child 0 0 parent [um $x] [um $y] {*}$turn
    identify $name
}

proc device {name model w nf x y} {
    place $name $x $y {} sky130::sky130_fd_pr__$model $name w $w l 1 nf $nf guard 0
    dict set ::devs $name [list $w $nf $x $y [string match pfet* $model]]
}

proc strips {name parity} {
    lassign [dict get $::devs $name] w nf x
    set xs {}
    set step [expr {$parity eq "all" ? 1 : 2}]
    for {set k [expr {$parity eq "odd"}]} {$k <= $nf} {incr k $step} {
        lappend xs [expr {$x + ($k - $nf/2.0)*$::p}]
    }
    return $xs
}

proc gates {name} {
    lassign [dict get $::devs $name] w nf x
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend xs [expr {$x + ($k + 0.5 - $nf/2.0)*$::p}]
    }
    return $xs
}

# Vias from metal1 to metal2 on every drain or source strip of one parity,
# at dy from the device centre
proc vias {name parity dy} {
    set y [expr {[lindex [dict get $::devs $name] 3] + $dy}]
    foreach x [strips $name $parity] {via1 $x $y}
    return $y
}

# Metal2 strap over those vias; extra x values stretch it
proc strap {name parity dy args} {
    set y [vias $name $parity $dy]
    set xs [strips $name $parity]
    set ends [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] {*}$args]
    hline m2 $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    return $y
}

# Metal1 bar over the gate contacts on one side (1 top, -1 bottom) with a via
# on every finger; returns the via line
proc gate_bar {name side {with_vias 1}} {
    lassign [dict get $::devs $name] w nf x y pmos
    set c [expr {$y + $side*($w/2.0 + ($pmos ? 0.32 : 0.275))}]
    set xs [gates $name]
    rect m1 [expr {[lindex $xs 0] - 0.48}] [expr {$c - $side*0.115}] \
        [expr {[lindex $xs end] + 0.48}] [expr {$c + $side*0.365}]
    set vy [expr {$c + $side*0.135}]
    if {$with_vias} {foreach g $xs {via1 $g $vy}}
    return $vy
}

# One metal2 gate line over the bars of several devices
proc gate_line {names side args} {
    set ends $args
    foreach name $names {
        set vy [gate_bar $name $side]
        if {![info exists y]} {set y $vy}
        set xs [gates $name]
        lappend ends [expr {[lindex $xs 0] - 0.48}] [expr {[lindex $xs end] + 0.48}]
    }
    hline m2 $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.4
    return $y
}

# Shorted dummy: strips and gate joined in metal1 and tied to the tap rail at ry
proc dummy_tie {name ry} {
    lassign [dict get $::devs $name] w nf x y
    set xs [strips $name all]
    set bar [gate_bar $name 1 0]
    rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$y + $w/2.0 - 0.5}] \
        [expr {[lindex $xs end] + 0.115}] [expr {$bar + 0.23}]
    rect m1 [expr {$x - 0.3}] $bar [expr {$x + 0.3}] $ry
}

proc tap_rail {type y} {
    set x1 [expr {-$::edge - 0.5}]
    set x2 [expr {$::edge + 0.5}]
    rect ${type}sd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect ${type}sc [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.085}] [expr {$x2 - 0.02}] [expr {$y + 0.085}]
    hline m1 $y $x1 $x2
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc spines {y1 y2} {
    foreach x [list -$::edge $::edge] {
        rect m1 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    }
}

# Supply strap from spine to spine over the source vias of several devices
proc supply {names parity dy} {
    foreach name $names {set y [vias $name $parity $dy]}
    hline m2 $y -$::edge $::edge
    via1 -$::edge $y
    via1 $::edge $y
}

cellname create ota
load ota

# ROW POSITIONS
# Rows are stacked downwards from the top n-tap rail at y = 0, with a tap
# rail in the middle of every channel. The channel at the well edge is 6 um
# and holds an n-tap and a p-tap rail.
set rail_top 0.0
set y1 [expr {$rail_top - $ch/2 - 5}]
set rail12 [expr {$y1 - 5 - $ch/2}]
set y2 [expr {$rail12 - $ch/2 - 10}]
set rail_n [expr {$y2 - 11.5}]
set rail_p [expr {$rail_n - 2.5}]
set y3 [expr {$rail_p - 2 - 5}]
set rail34 [expr {$y3 - 5 - $ch/2}]
set y4 [expr {$rail34 - $ch/2 - 3.125}]
set rail45 [expr {$y4 - 3.125 - $ch/2}]
set y5 [expr {$rail45 - $ch/2 - 6.25}]
set rail56 [expr {$y5 - 6.25 - $ch/2}]
set y6 [expr {$rail56 - $ch/2 - 4}]
set rail67 [expr {$y6 - 4 - $ch/2}]
set y7 [expr {$rail67 - $ch/2 - 2.5}]
set rail78 [expr {$y7 - 2.5 - $ch/2}]
set yr(n) [expr {$rail78 - 2.25}]
set rail_r [expr {$yr(n) - 2.5}]
set yr(p) [expr {$rail_r - 2.5}]
set rail_bottom [expr {$yr(p) - 2.5}]

# DEVICES
# PMOS loads, with the CMFB source split around xm19
device xm5 pfet_01v8 10 10 [expr {-12*$p}] $y1
device xm17a pfet_01v8 9.95 2 [expr {-4*$p}] $y1
device xm19 pfet_01v8 10 2 0 $y1
device xm17b pfet_01v8 9.95 2 [expr {4*$p}] $y1
device xm6 pfet_01v8 10 10 [expr {12*$p}] $y1

# PMOS cascodes
device xm7 pfet_01v8_lvt 20 10 [expr {-9*$p}] $y2
device xm22 pfet_01v8_lvt 19.9 4 0 $y2
device xm8 pfet_01v8_lvt 20 10 [expr {9*$p}] $y2

# NMOS cascodes and the CMFB diode
device xm3 nfet_01v8 10 8 [expr {-7*$p}] $y3
device xm18 nfet_01v8 10 2 0 $y3
device xm4 nfet_01v8 10 8 [expr {7*$p}] $y3

# Input pair: eight two-finger units in the order A B B A B A A B (A is xm1,
# B is xm2) between two dummies. Both devices have their centroid at x = 0.
device xda nfet_01v8 6.25 2 [expr {-13.5*$p}] $y4
device xdb nfet_01v8 6.25 2 [expr {13.5*$p}] $y4
set units(n) {}
set units(p) {}
foreach i {0 1 2 3 4 5 6 7} side {n p p n p n n p} {
    set name xm[expr {$side eq "n" ? 1 : 2}]_$i
    device $name nfet_01v8 6.25 2 [expr {($i - 3.5)*3*$p}] $y4
    lappend units($side) $name
}
set units(all) [concat $units(n) $units(p)]

# Tail, the fixed part in the middle and the steered part split to both ends
device xm10a nfet_01v8 12.5 2 [expr {-9*$p}] $y5
device xm9 nfet_01v8 13.15 12 0 $y5
device xm10b nfet_01v8 12.5 2 [expr {9*$p}] $y5

# CMFB pairs, sense devices outside, each on the side of the output it senses
device xm13 nfet_01v8_lvt 8 2 [expr {-4.5*$p}] $y6
device xm14 nfet_01v8_lvt 8 2 [expr {-1.5*$p}] $y6
device xm12 nfet_01v8_lvt 8 2 [expr {1.5*$p}] $y6
device xm11 nfet_01v8_lvt 8 2 [expr {4.5*$p}] $y6

# CMFB tails under the devices they feed
device xm16 nfet_01v8 5 2 [expr {-4.5*$p}] $y7
device xm21 nfet_01v8 5 2 [expr {-1.5*$p}] $y7
device xm20 nfet_01v8 5 2 [expr {1.5*$p}] $y7
device xm15 nfet_01v8 5 2 [expr {4.5*$p}] $y7

# Degeneration resistors, turned to lie along x
foreach name {xr2 xr1} side {n p} {
    place $name 0 $yr($side) 90 sky130::sky130_fd_pr__res_high_po_0p69 $name l 20 guard 0
}

# TAPS AND WELL
foreach y [list $rail_top $rail12 $rail_n] {tap_rail n $y}
foreach y [list $rail_p $rail34 $rail45 $rail56 $rail67 $rail78 $rail_r $rail_bottom] {
    tap_rail p $y
}
rect nwell [expr {-$edge - 1.5}] [expr {$rail_n - 1}] [expr {$edge + 1.5}] [expr {$rail_top + 1}]
spines $rail_n $rail_top
spines $rail_bottom $rail_p

# LOADS
supply {xm5 xm17a xm19 xm17b xm6} odd -2.5
set load(n) [strap xm5 even 3.0]
set load(p) [strap xm6 even 3.0]
vias xm17b even 3.0
set cmfbc [strap xm17a even 3.0 [expr {5*$p + 0.3}]]
set cmfbx [strap xm19 even 0.5]
set vbp [gate_line {xm5 xm17a xm17b xm6} 1]
lappend cmfbx [gate_line xm19 -1]

# PMOS CASCODES
# Sources on the upper straps, drains on the lower ones
foreach dy {6.5 2.5} {
    lappend load(n) [strap xm7 even $dy]
    lappend cmfbc [strap xm22 even $dy]
    lappend load(p) [strap xm8 even $dy]
}
foreach dy {-2.5 -6.5} {
    lappend out(n) [strap xm7 odd $dy]
    lappend cmfb [strap xm22 odd $dy]
    lappend out(p) [strap xm8 odd $dy]
}
set vbpc [gate_line {xm7 xm22 xm8} 1]

# NMOS CASCODES AND CMFB DIODE
lappend out(n) [strap xm3 odd 2.5]
lappend out(p) [strap xm4 odd 2.5]
set drain(n) [strap xm3 even -2.0]
set drain(p) [strap xm4 even -2.0]
lappend cmfb [strap xm18 even 2.5]
supply xm18 odd -4.0
set vbnc [gate_line {xm3 xm4} 1]
lappend cmfb [gate_line xm18 -1]

# INPUT PAIR
set span [list [expr {-11.5*$p - 0.3}] [expr {11.5*$p + 0.3}]]
foreach u $units(all) {set tail [vias $u odd 0]}
foreach u $units(n) {set ya [vias $u even 1.6]}
foreach u $units(p) {set yb [vias $u even -1.6]}
foreach y [list $tail $ya $yb] {hline m2 $y {*}$span}
lappend drain(n) $ya
lappend drain(p) $yb
set inp [gate_line $units(n) 1 {*}$span]
set inn [gate_line $units(p) -1 {*}$span]
dummy_tie xda $rail34
dummy_tie xdb $rail34

# TAIL
foreach dy {4.0 1.5} {
    lappend tail [strap xm9 odd $dy [expr {-9*$p}] [expr {9*$p}]]
    vias xm10a odd $dy
    vias xm10b odd $dy
}
foreach dy {-1.5 -4.0} {supply {xm10a xm9 xm10b} even $dy}
set vbn [gate_line xm9 1]
lappend cmfb [gate_line {xm10a xm10b} -1]

# CMFB PAIRS
vias xm11 odd 2.5
lappend cmfbx [strap xm13 odd 2.5 [expr {4.5*$p}]]
vias xm12 odd 1.0
lappend cmfb [strap xm14 odd 1.0 [expr {1.5*$p}]]
foreach name {xm13 xm14 xm12 xm11} {set source6 [strap $name even -2.0]}
set senn [gate_line xm13 1]
set vcm [gate_line {xm14 xm12} 1]
set senp [gate_line xm11 1]

# CMFB TAILS
# Drains reach half a pitch outwards to meet the trunks.
foreach name {xm16 xm21 xm20 xm15} sign {-1 -1 1 1} {
    set x [lindex [dict get $devs $name] 2]
    set drain7 [strap $name odd 1.0 [expr {$x + $sign*0.5*$p}]]
}
supply {xm16 xm21 xm20 xm15} even -1.2
set vbcm [gate_line {xm16 xm21 xm20 xm15} 1]

# RESISTOR ENDS
# xr2 joins cmtailn (left) to cmrefn, xr1 cmrefp to cmtailp (right)
foreach side {p n} {
    via1 -11.0 $yr($side)
    via1 11.0 $yr($side)
}
hline m2 $yr(n) -11.3 [expr {-5*$p}]
hline m2 $yr(n) [expr {-2*$p}] 11.3
hline m2 $yr(p) -11.3 [expr {2*$p}]
hline m2 $yr(p) [expr {5*$p}] 11.3

# TRUNKS
# Each half is the mirror image of the other about x = 0.
foreach side {n p} s {-1 1} {
    foreach x {12.5 8.5} {trunk [expr {$s*$x*$p}] $load($side)}
    foreach x {9.5 5.5} {trunk [expr {$s*$x*$p}] $out($side)}
    foreach x {10 4} {trunk [expr {$s*$x*$p}] $drain($side)}
    foreach x {6 2} {trunk [expr {$s*$x*$p}] $tail}
    trunk [expr {$s*1.5*$p}] $cmfbc
    trunk [expr {$s*1.0}] $cmfb
    trunk [expr {$s*5*$p}] [list $source6 $drain7 $yr($side)]
    trunk [expr {$s*2*$p}] [list $source6 $drain7 $yr($side)]
}
trunk 0 $cmfbx

# PORTS
set mid [expr {($rail_n + $rail_p)/2}]
pin vdd m1 0 $rail_top
pin vss m1 0 $rail_bottom
pin outn m3 [expr {-9.5*$p}] $mid
pin outp m3 [expr {9.5*$p}] $mid
pin inp m2 [expr {-10.5*$p}] $inp
pin inn m2 [expr {-7.5*$p}] $inn
pin vbp m2 [expr {-12*$p}] $vbp
pin vbpc m2 [expr {-9*$p}] $vbpc
pin vbnc m2 [expr {-7*$p}] $vbnc
pin vbn m2 [expr {-3*$p}] $vbn
pin vbcm m2 [expr {-4.5*$p}] $vbcm
pin senn m2 [expr {-4.5*$p}] $senn
pin vcm m2 0 $vcm
pin senp m2 [expr {4.5*$p}] $senp

select top cell
gds write $env(LAYOUT_GDS)
quit -noprompt
