# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/*.gds; every size is in um

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
# cells are drawn afresh, never over a stale .mag
file delete {*}[glob -nocomplain $out/*.mag]
drc off
snap internal

proc um {value} { format %.3f $value }

# every shape goes through the placement of the block being drawn: x0 y0, a mirror in x, a flip in y
set place {0 0 0 0}

proc placed {x y} {
    lassign $::place x0 y0 mirror flip
    list [expr {$mirror ? $x0 - $x : $x0 + $x}] [expr {$flip ? $y0 - $y : $y0 + $y}]
}

# a point of a block placed elsewhere
proc at {placement x y} {
    set saved $::place
    set ::place $placement
    set point [placed $x $y]
    set ::place $saved
    return $point
}

proc rect {layer x1 y1 x2 y2} {
    lassign [placed $x1 $y1] x1 y1
    lassign [placed $x2 $y2] x2 y2
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_at {text layer x y} {
    lassign [placed $x $y] x y
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $text c $layer
}

# vertical grid of a stage row
set grid(vss)    {0 0.5}
set grid(force)  0.95
set grid(nbus)   {1.45 1.95 2.45}
set grid(npad)   {0.75 2.65}
set grid(npc)    2.45
set grid(yn)     3.3
# keeper tracks apart, the inputs between them
set grid(t2)     3.95
set grid(t1)     4.6
set grid(t3)     5.25
set grid(well)   5.35
set grid(yp)     6.3
set grid(ppc)    7.15
set grid(ppad)   {7.0 8.65}
set grid(pbus)   {7.45 7.95 8.45}
set grid(vdd)    {8.9 9.4}
set grid(welltop) 9.6
set grid(height) 9.4
set grid(pins)   {2.85 6.83}
# stage links on metal3, one height for the p side and one for the n side
set grid(plink)  3.7
set grid(nlink)  5.9
# metal5 lanes of the tap feeds
set grid(lanes)  {1.0 8.2}

# diffusion contact column centred on x
proc contact {diff cont x y height} {
    set cut [expr {max($height - 0.14, 0.16)}]
    set height [expr {max($height, 0.30)}]
    rect $diff [expr {$x - 0.15}] [expr {$y - $height / 2}] [expr {$x + 0.15}] [expr {$y + $height / 2}]
    rect $cont [expr {$x - 0.08}] [expr {$y - $cut / 2}] [expr {$x + 0.08}] [expr {$y + $cut / 2}]
}

# one row of devices on one diffusion, left to right from a contact centred on x
# items: {c height} contact, {g width length} gate, {s gap} shared node without contact
# returns the centre of every item
proc strip {diff cont x y items} {
    set centres {}
    set previous {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] kind size length
        set size [expr {double($size)}]
        if {$length ne ""} { set length [expr {double($length)}] }
        if {$kind eq "c"} {
            set height [expr {max($size, 0.30)}]
            if {$previous eq "g"} { set x [expr {$x + 0.22}] }
            contact $diff $cont $x $y $size
            lappend centres $x
        } elseif {$kind eq "g"} {
            # 0.22 from a contact, so poly clears a wider contact's diffusion by 0.07
            if {$previous eq "c"} { set x [expr {$x + 0.22}] }
            rect $diff [expr {$x - 0.07}] [expr {$y - $size / 2}] [expr {$x + $length + 0.07}] [expr {$y + $size / 2}]
            lappend centres [expr {$x + $length / 2}]
            set x [expr {$x + $length}]
            set width $size
        } else {
            set next [lindex $items [expr {$i + 1}] 1]
            if {$width >= $next} {
                rect $diff $x [expr {$y - $width / 2}] [expr {$x + 0.23}] [expr {$y + $width / 2}]
            } else {
                rect $diff [expr {$x + $size - 0.23}] [expr {$y - $next / 2}] [expr {$x + $size}] [expr {$y + $next / 2}]
            }
            rect $diff $x [expr {$y - min($width, $next) / 2}] [expr {$x + $size}] [expr {$y + min($width, $next) / 2}]
            lappend centres [expr {$x + $size / 2}]
            set x [expr {$x + $size}]
        }
        set previous $kind
    }
    return $centres
}

proc pad1 {x y} { rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }

proc via12 {x y} {
    pad1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# on a bus, whose metal2 encloses the via
proc via1_bus {x y} {
    pad1 $x $y
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal3 kept to the track width, so pins on neighbouring tracks clear each other
proc via23 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.1}] [expr {$x + 0.17}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# poly contact with its poly and metal pads
proc polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    pad1 $x $y
}

proc hwire {layer x1 x2 y {width 0.2}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

# rails, ties and well of a stage row
proc rails {x1 x2} {
    global grid
    rect m1 $x1 [lindex $grid(vss) 0] $x2 [lindex $grid(vss) 1]
    rect m1 $x1 [lindex $grid(vdd) 0] $x2 [lindex $grid(vdd) 1]
    rect psd $x1 0.05 $x2 0.45
    rect psc [expr {$x1 + 0.2}] 0.12 [expr {$x2 - 0.2}] 0.38
    rect nwell $x1 $grid(well) $x2 $grid(welltop)
    set y [lindex $grid(vdd) 0]
    rect nsd [expr {$x1 + 0.25}] [expr {$y + 0.05}] [expr {$x2 - 0.25}] [expr {$y + 0.45}]
    rect nsc [expr {$x1 + 0.35}] [expr {$y + 0.12}] [expr {$x2 - 0.35}] [expr {$y + 0.38}]
}

# delay stage: main devices from x 0 to 11.8, force devices outside, tap inverters optional
# options: taps, pbus and nbus (track index of each bias bus or -1), force (vss or wire)
set stage(left) -2.585
set stage(right) 14.385
set stage(pitch) 16.97

proc delaycell_draw {args} {
    global grid stage
    array set option {taps 0 pbus 0 nbus 0 force wire buses own}
    array set option $args
    set yn $grid(yn)
    set yp $grid(yp)
    set x1 $stage(left)
    set x2 $stage(right)

    rails $x1 $x2

    # main devices
    set half_p {{c 1.2} {g 1.2 2} {s 0.38} {g 0.3 0.13} {c 0.3} {g 0.15 0.13} {s 0.38} {g 0.3 2}}
    set half_n {{c 0.6} {g 0.6 2} {s 0.38} {g 0.15 0.13} {c 0.3} {g 0.15 0.13} {s 0.38} {g 0.15 2}}
    set row_p [concat $half_p {{c 0.3}} [lreverse $half_p]]
    set row_n [concat $half_n {{c 0.3}} [lreverse $half_n]]
    set xs [strip pdiff pdc 0 $yp $row_p]
    strip ndiff ndc 0 $yn $row_n
    set names {vdd_l sp1 sp_p ip1 yp kp1 kp_p ksp1 vdd_m ksp2 kp_n kp2 yn ip2 sp_n sp2 vdd_r}
    foreach name $names x $xs { set at($name) $x }

    # gates
    foreach name {sp1 ksp1 ksp2 sp2} length {2 2 2 2} {
        set left [expr {$at($name) - $length / 2}]
        set right [expr {$at($name) + $length / 2}]
        rect poly $left [expr {$yp - 0.78}] $right [expr {$grid(ppc) + 0.15}]
        rect pc [expr {$at($name) - 0.08}] [expr {$grid(ppc) - 0.08}] [expr {$at($name) + 0.08}] [expr {$grid(ppc) + 0.08}]
        vwire m1 $at($name) {*}$grid(ppad) 0.3
        rect poly $left [expr {$grid(npc) - 0.15}] $right [expr {$yn + 0.48}]
        rect pc [expr {$at($name) - 0.08}] [expr {$grid(npc) - 0.08}] [expr {$at($name) + 0.08}] [expr {$grid(npc) + 0.08}]
        vwire m1 $at($name) {*}$grid(npad) 0.3
        via1_bus $at($name) [lindex $grid(pbus) $option(pbus)]
        via1_bus $at($name) [lindex $grid(nbus) $option(nbus)]
    }
    foreach name {ip1 kp1 kp2 ip2} {
        set left [expr {$at($name) - 0.065}]
        rect poly $left [expr {$yn - 0.255}] [expr {$left + 0.13}] [expr {$yp + 0.33}]
    }
    polycontact $at(ip1) $grid(t1)
    polycontact $at(ip2) $grid(t1)
    polycontact $at(kp1) $grid(t2)
    polycontact $at(kp2) $grid(t3)

    # rails to sources
    foreach name {vdd_l vdd_m vdd_r} {
        vwire m1 $at($name) [expr {$yp - ($name eq "vdd_m" ? 0.15 : 0.6)}] [lindex $grid(vdd) 1]
        vwire m1 $at($name) [lindex $grid(vss) 0] [expr {$yn + ($name eq "vdd_m" ? 0.15 : 0.3)}]
    }

    # outputs: drains joined on metal2, then to the keeper gates on metal1
    foreach name {yp yn} track {t3 t2} {
        via12 $at($name) $yp
        via12 $at($name) $yn
        vwire m2 $at($name) $yn $yp 0.3
        via12 $at($name) $grid($track)
    }
    hwire m1 $at(yp) $at(kp2) $grid(t3)
    hwire m1 $at(kp1) $at(yn) $grid(t2)

    # inputs, brought out beside the output straps
    set a_p [expr {$at(yp) - 0.92}]
    set a_n [expr {$at(yn) - 0.92}]
    hwire m1 $a_p $at(ip1) $grid(t1)
    hwire m1 $at(ip2) $a_n $grid(t1)
    via12 $a_p $grid(t1)
    via12 $a_n $grid(t1)

    # tap inverters, one on each output
    if {$option(taps)} {
        foreach x0 {-1.25 13.05} track {t3 t2} {
            set items_p {{c 0.3} {g 0.3 0.3} {c 0.3}}
            set items_n {{c 0.3} {g 0.15 0.3} {c 0.3}}
            if {$x0 > 0} {
                lassign [strip pdiff pdc 12.31 $yp $items_p] t g r
                strip ndiff ndc 12.31 $yn $items_n
                set at(tn) $t
            } else {
                lassign [strip pdiff pdc $x0 $yp $items_p] r g t
                strip ndiff ndc $x0 $yn $items_n
                set at(tp) $t
            }
            rect poly [expr {$g - 0.15}] [expr {$yn - 0.255}] [expr {$g + 0.15}] [expr {$yp + 0.33}]
            polycontact $g $grid($track)
            vwire m1 $r $yp [lindex $grid(vdd) 1]
            vwire m1 $r [lindex $grid(vss) 0] $yn
            pad1 $r $yp
            pad1 $r $yn
            via12 $t $yp
            via12 $t $yn
            vwire m2 $t $yn $yp 0.3
        }
    }

    # force devices
    set xf [strip ndiff ndc -2.33 $yn {{c 0.3} {g 0.15 0.13} {c 0.3}}]
    lassign $xf f2_vdd f2_gate f2_y
    set xf [strip ndiff ndc 13.56 $yn {{c 0.3} {g 0.15 0.13} {c 0.3}}]
    lassign $xf f1_y f1_gate f1_vss
    # contacts set inwards, clear of the outer source strap
    set f2_pc [expr {$f2_gate + 0.2}]
    set f1_pc [expr {$f1_gate - 0.2}]
    foreach gate [list $f2_gate $f1_gate] pc [list $f2_pc $f1_pc] {
        rect poly [expr {$gate - 0.065}] $grid(npc) [expr {$gate + 0.065}] [expr {$yn + 0.255}]
        polycontact $pc $grid(npc)
        if {$option(force) eq "vss"} {
            vwire m1 $pc [lindex $grid(vss) 1] $grid(npc) 0.3
        } else {
            vwire m1 $pc $grid(force) $grid(npc) 0.3
            via1_bus $pc $grid(force)
        }
    }
    if {$option(force) ne "vss"} { hwire m2 [expr {$f2_pc - 0.15}] [expr {$f1_pc + 0.15}] $grid(force) 0.28 }
    vwire m1 $f2_vdd $yn [lindex $grid(vdd) 1]
    vwire m1 $f2_y $yn $grid(t3)
    hwire m1 $f2_y $at(yp) $grid(t3)
    pad1 $f2_y $yn
    pad1 $f2_vdd $yn
    vwire m1 $f1_vss [lindex $grid(vss) 0] $yn
    pad1 $f1_vss $yn
    vwire m1 $f1_y $yn $grid(t2)
    pad1 $f1_y $yn
    hwire m1 $at(yn) $f1_y $grid(t2)

    # link pins: outputs on their straps, inputs by a short stub
    via23 $at(yp) $grid(plink)
    via23 $at(yn) $grid(nlink)
    vwire m2 $a_p $grid(plink) $grid(t1) 0.3
    via23 $a_p $grid(plink)
    vwire m2 $a_n $grid(t1) $grid(nlink) 0.3
    via23 $a_n $grid(nlink)

    # bias buses over the starved gates
    if {$option(buses) eq "none"} {
    } elseif {$option(buses) eq "all"} {
        foreach track $grid(pbus) { hwire m2 $stage(left) $stage(right) $track 0.28 }
        foreach track $grid(nbus) { hwire m2 $stage(left) $stage(right) $track 0.28 }
    } else {
        hwire m2 [expr {$at(sp1) - 0.15}] [expr {$at(sp2) + 0.15}] [lindex $grid(pbus) $option(pbus)] 0.28
        hwire m2 [expr {$at(sp1) - 0.15}] [expr {$at(sp2) + 0.15}] [lindex $grid(nbus) $option(nbus)] 0.28
    }

    set pins [list ip1 $at(ip1) ip2 $at(ip2) a_p $a_p a_n $a_n y_p $at(yp) y_n $at(yn) vp $at(sp1) force $f2_pc]
    if {$option(taps)} { lappend pins t_p $at(tp) t_n $at(tn) }
    return $pins
}

# dummy stage: the main devices with every node on its own rail, so the check drops them
proc dummy_draw {} {
    global grid stage
    set yn $grid(yn)
    set yp $grid(yp)
    rails $stage(left) $stage(right)
    set half_p {{c 1.2} {g 1.2 2} {c 1.2} {g 0.3 0.13} {c 0.3} {g 0.15 0.13} {c 0.3} {g 0.3 2}}
    set half_n {{c 0.6} {g 0.6 2} {c 0.6} {g 0.15 0.13} {c 0.3} {g 0.15 0.13} {c 0.3} {g 0.15 2}}
    # contacts in place of the shared nodes make it 0.24 longer, so it is centred
    set xs [strip pdiff pdc -0.12 $yp [concat $half_p {{c 0.3}} [lreverse $half_p]]]
    strip ndiff ndc -0.12 $yn [concat $half_n {{c 0.3}} [lreverse $half_n]]
    foreach index {1 7 9 15} {
        set x [lindex $xs $index]
        rect poly [expr {$x - 1}] [expr {$yp - 0.78}] [expr {$x + 1}] [expr {$grid(ppc) + 0.15}]
        polycontact $x $grid(ppc)
        rect poly [expr {$x - 1}] [expr {$grid(npc) - 0.15}] [expr {$x + 1}] [expr {$yn + 0.48}]
        polycontact $x $grid(npc)
    }
    foreach index {3 5 11 13} {
        set x [lindex $xs $index]
        rect poly [expr {$x - 0.065}] $grid(t3) [expr {$x + 0.065}] [expr {$yp + 0.33}]
        polycontact $x $grid(t3)
        rect poly [expr {$x - 0.065}] [expr {$yn - 0.255}] [expr {$x + 0.065}] $grid(t1)
        polycontact $x $grid(t1)
    }
    rect m1 -0.35 0 12.15 [expr {$grid(t1) + 0.2}]
    rect m1 -0.35 [expr {$grid(t3) - 0.2}] 12.15 $grid(height)
}

proc delaycell {} {
    global grid
    load delaycell
    array set pin [delaycell_draw]
    foreach name {ip1 ip2 y_p y_n vp force} { set $name $pin($name) }
    label_at a_p m1 $ip1 $grid(t1)
    label_at a_n m1 $ip2 $grid(t1)
    label_at y_p m2 $y_p $grid(t3)
    label_at y_n m2 $y_n $grid(t2)
    label_at vp m2 $vp [lindex $grid(pbus) 0]
    label_at vn m2 $vp [lindex $grid(nbus) 0]
    label_at force m2 $force $grid(force)
    label_at vdd m1 0 [expr {[lindex $grid(vdd) 0] + 0.25}]
    label_at vss m1 0 0.25

    # metal3 stubs on the link pins for the minimum area
    foreach x [list $y_p $pin(a_p)] step {0.8 -0.8} { hwire m3 $x [expr {$x + $step}] $grid(plink) 0.2 }
    foreach x [list $y_n $pin(a_n)] step {0.8 -0.8} { hwire m3 $x [expr {$x + $step}] $grid(nlink) 0.2 }
}

# rows from the bottom, as y offset, flip in y and mirror in x; neighbours share a rail
set rows {lq {0 0 1} ringb {18.3 1 1} ringa {17.8 0 0} li {36.1 1 0}}

# ring out on the second row from the top and back below it, each line beside its half
proc stage_slot {kind index} {
    switch $kind {
        ring { expr {$index < 6 ? [list ringa $index] : [list ringb [expr {11 - $index}]]} }
        li { list li $index }
        lq { list lq [expr {5 - $index}] }
    }
}

proc row_place {row position} {
    global rows stage
    lassign [dict get $rows $row] y0 flip mirror
    list [expr {$position * $stage(pitch) + ($mirror ? 11.8 : 0)}] $y0 $mirror $flip
}

# every stage with its taps, the dummies at positions -1 and 6, and each row's rails and buses
# pin: the stage pins in the cell's own x; slot: the placement of every stage
proc draw_rows {x_left x_right buses} {
    global stage grid pin slot rows
    foreach {kind count} {ring 12 li 6 lq 6} {
        for {set i 0} {$i < $count} {incr i} {
            set slot($kind.$i) [row_place {*}[stage_slot $kind $i]]
            set ::place $slot($kind.$i)
            set force [expr {$kind eq "ring" && $i == 0 ? "wire" : "vss"}]
            array set pin [delaycell_draw taps 1 pbus 0 nbus 0 force $force buses none]
        }
    }
    foreach row [dict keys $rows] {
        foreach position {-1 6} {
            set ::place [row_place $row $position]
            dummy_draw
        }
        lassign [dict get $rows $row] y0 flip
        set ::place [list 0 $y0 0 $flip]
        rails $x_left $x_right
        lassign [dict get $buses $row] x1 x2
        hwire m2 $x1 $x2 [lindex $grid(pbus) 0] 0.28
        hwire m2 $x1 $x2 [lindex $grid(nbus) 0] 0.28
    }
    set ::place {0 0 0 0}
}

# stage pin in core coordinates, such as [pin_at ring.3 y_p plink]
proc pin_at {name side height} {
    global pin slot grid
    at $slot($name) $pin($side) $grid($height)
}

# wire through a list of points, each segment carried half a width past its ends
proc path {layer width points} {
    set half [expr {$width / 2}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc via45 {x y} {
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# dead-end stub from a point of a link
proc spur {layer point direction extra} {
    lassign $point x y
    lassign $direction dx dy
    path $layer 0.2 [list $x $y [expr {$x + $dx * $extra}] [expr {$y + $dy * $extra}]]
}

proc draw_links {} {
    global grid pin slot stage
    # neighbours in a row
    foreach {kind count} {ring 12 li 6 lq 6} {
        for {set i 0} {$i < $count - 1} {incr i} {
            if {$kind eq "ring" && $i == 5} continue
            set j [expr {$i + 1}]
            foreach out {y_p y_n} in {a_p a_n} height {plink nlink} {
                lassign [pin_at $kind.$i $out $height] x1 y
                lassign [pin_at $kind.$j $in $height] x2
                hwire m3 $x1 $x2 $y 0.2
            }
        }
    }

    # the last line stages drive a link to an input pad on the dummy, carried 6 um further
    # in place of the gate that a next stage would add
    foreach kind {li lq} {
        lassign $slot($kind.5) x0 y0 mirror flip
        set next [list [expr {$mirror ? $x0 - $stage(pitch) : $x0 + $stage(pitch)}] $y0 $mirror $flip]
        foreach out {y_p y_n} in {a_p a_n} height {plink nlink} {
            lassign [pin_at $kind.5 $out $height] x1 y
            lassign [at $next $pin($in) $grid($height)] x2
            hwire m3 $x1 [expr {$x2 + ($x2 > $x1 ? 6.0 : -6.0)}] $y 0.2
            set ::place $next
            via23 $pin($in) $grid($height)
            vwire m2 $pin($in) $grid($height) $grid(t1) 0.3
            set ::place {0 0 0 0}
        }
    }

    # turns between the ring rows through their shared vss rail; the spurs are sized from the
    # extraction, so every turn carries what a link in a row carries

    # turn at the right end: r5 on the upper ring row to r6 below it
    set rail [lindex [at $slot(ring.5) 0 0.25] 1]
    lassign [pin_at ring.5 y_p plink] xa ya
    lassign [pin_at ring.6 a_p plink] xb yb
    set points [list $xa $ya $xa $rail $xb $rail $xb $yb]
    path m3 0.2 $points
    lassign [pin_at ring.5 y_n nlink] xa ya
    lassign [pin_at ring.6 a_n nlink] xb yb
    set bend [expr {$rail - 1.75}]
    via34 $xa $ya
    via34 $xb $yb
    set points [list $xa $ya $xa $bend $xb $bend $xb $yb]
    path m4 0.3 $points

    # turn at the left end, where the ring is crossed: s11_n to a_p and s11_p to a_n of r0
    lassign [pin_at ring.11 y_n nlink] xa ya
    lassign [pin_at ring.0 a_p plink] xb yb
    set points [list $xa $ya $xa $rail $xb $rail $xb $yb]
    path m3 0.2 $points
    spur m3 [list $xb $rail] {-1 0} 7.6
    lassign [pin_at ring.11 y_p plink] xa ya
    lassign [pin_at ring.0 a_n nlink] xb yb
    via34 $xa $ya
    via34 $xb $yb
    set points [list $xa $ya $xa $rail $xb $rail $xb $yb]
    path m4 0.3 $points
    spur m4 [list $xa $rail] {1 0} 1.5
}

# inverters in the stage grid, 2 um apart from x0; each item is
# {p_width n_width input name}, input fed (a feed on metal5 lands at t1) or "" for the bare gate
# returns the gate, input and output x of every inverter
proc inverters {x0 items} {
    global grid
    set yn $grid(yn)
    set yp $grid(yp)
    rails [expr {$x0 - 0.6}] [expr {$x0 + 2.0 * [llength $items]}]
    set pins {}
    foreach item $items {
        lassign $item wp wn input name
        set gate [lindex [strip pdiff pdc $x0 $yp [list [list c $wp] [list g $wp 0.13] [list c $wp]]] 1]
        strip ndiff ndc $x0 $yn [list [list c $wn] [list g $wn 0.13] [list c $wn]]
        set out [expr {$x0 + 0.57}]
        set in [expr {$x0 + 1.2}]
        rect poly [expr {$gate - 0.065}] [expr {$yn - $wn / 2 - 0.18}] [expr {$gate + 0.065}] [expr {$yp + $wp / 2 + 0.18}]
        polycontact $gate $grid(t2)
        vwire m1 $x0 $yp [lindex $grid(vdd) 1]
        vwire m1 $x0 [lindex $grid(vss) 0] $yn
        foreach x [list $x0 $out] {
            vwire m1 $x [expr {$yp - max($wp, 0.3) / 2}] [expr {$yp + max($wp, 0.3) / 2}]
            vwire m1 $x [expr {$yn - max($wn, 0.3) / 2}] [expr {$yn + max($wn, 0.3) / 2}]
        }
        via12 $out $yp
        via12 $out $yn
        vwire m2 $out $yn $yp 0.3
        if {$input eq "fed"} {
            hwire m1 $gate $in $grid(t2)
            via12 $in $grid(t2)
            vwire m2 $in $grid(t2) $grid(t1) 0.3
            rise $in $grid(t1)
        }
        label_at $name m2 $out $grid(t2)
        lappend pins [list $gate $in $out]
        set x0 [expr {$x0 + 2.0}]
    }
    return $pins
}

# metal2 to metal5 at one point
proc rise {x y} {
    via23 $x $y
    via34 $x $y
    via45 $x $y
}

# tap output to a driver input on a metal5 lane; x in core, heights in the row's own grid
proc feed {row x_tap x_in lane} {
    global rows grid
    lassign [dict get $rows $row] y0 flip
    set ::place [list 0 $y0 0 $flip]
    rise $x_tap $grid(t1)
    path m5 0.2 [list $x_tap $grid(t1) $x_tap $lane $x_in $lane $x_in $grid(t1)]
    set ::place {0 0 0 0}
}

# metal2 pad no taller than a channel wire
proc via12_channel {x y} {
    pad1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal1 over a whole diffusion contact
proc cover {x y height} {
    set height [expr {max($height, 0.3)}]
    vwire m1 $x [expr {$y - $height / 2}] [expr {$y + $height / 2}]
}

# line limiter in the stage grid at a placement: tail ML0 and loads ML5, ML7 in fingers of 1.2u,
# input pair ML1, ML2 in two fingers each as A B B A; returns the local x of lim_p and lim_n
proc limiter {placement bus in_p in_n} {
    global grid
    set ::place $placement
    # channel tracks in their own order, below the row's keeper tracks
    array set track {1 4.05 2 4.55 3 5.05}
    set yn $grid(yn)
    set yp $grid(yp)
    set top [lindex $grid(vdd) 1]
    rails -0.6 25.5

    set load_p [strip pdiff pdc 0 $yp {{c 1.2} {g 1.2 2} {c 1.2} {g 1.2 2} {c 1.2}}]
    set pair [strip pdiff pdc 5.39 $yp {{c 1.0} {g 1.0 0.5} {c 1.0} {g 1.0 0.5} {c 1.0} {g 1.0 0.5} {c 1.0} {g 1.0 0.5} {c 1.0}}]
    set tail [strip pdiff pdc 9.66 $yp {{c 1.2} {g 1.2 2} {c 1.2} {g 1.2 2} {c 1.2} {g 1.2 2} {c 1.2} {g 1.2 2} {c 1.2}}]
    set load_n [strip pdiff pdc 19.93 $yp {{c 1.2} {g 1.2 2} {c 1.2} {g 1.2 2} {c 1.2}}]
    set sink_p [strip ndiff ndc 1.0 $yn {{c 0.6} {g 0.6 1} {c 0.6}}]
    set diodes [strip ndiff ndc 5.39 $yn {{c 0.6} {g 0.6 1} {c 0.6} {g 0.6 1} {c 0.6}}]
    set sink_n [strip ndiff ndc 22.37 $yn {{c 0.6} {g 0.6 1} {c 0.6}}]

    # bias gates
    foreach x [concat [lmap i {1 3} {lindex $load_p $i}] [lmap i {1 3 5 7} {lindex $tail $i}] [lmap i {1 3} {lindex $load_n $i}]] {
        rect poly [expr {$x - 1}] [expr {$yp - 0.78}] [expr {$x + 1}] [expr {$grid(ppc) + 0.15}]
        polycontact $x $grid(ppc)
        vwire m1 $x {*}$grid(ppad) 0.3
        via1_bus $x [lindex $grid(pbus) $bus]
    }
    foreach x [concat [lmap i {0 4} {lindex $load_p $i}] [lmap i {2 6} {lindex $tail $i}] [lmap i {0 4} {lindex $load_n $i}]] {
        cover $x $yp 1.2
        vwire m1 $x $yp $top
    }

    # input pair, gates joined above the row
    lassign [lmap i {1 3 5 7} {lindex $pair $i}] a1 b1 b2 a2
    foreach x [list $a1 $a2] y [list $grid(ppc) $grid(ppc)] {
        rect poly [expr {$x - 0.25}] [expr {$yp - 0.68}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        polycontact $x $y
    }
    set y_b [expr {$grid(ppc) + 0.5}]
    foreach x [list $b1 $b2] {
        rect poly [expr {$x - 0.25}] [expr {$yp - 0.68}] [expr {$x + 0.25}] [expr {$y_b + 0.15}]
        polycontact $x $y_b
    }
    hwire m1 $a1 $a2 $grid(ppc) 0.3
    hwire m1 $b1 $b2 $y_b 0.3
    label_at $in_p m1 $a1 $grid(ppc)
    label_at $in_n m1 $b1 $y_b

    # pair drains and tail, down into the gap
    lassign [lmap i {0 2 4 6 8} {lindex $pair $i}] da1 t1 db t2 da2
    foreach x [list $da1 $t1 $db $t2 $da2] { cover $x $yp 1.0 }
    lassign [lmap i {0 2 4} {lindex $diodes $i}] da_n vss_n db_n
    foreach x [list $da_n $vss_n $db_n] { cover $x $yn 0.6 }
    vwire m1 $da1 $yn $yp
    foreach x [list $da1 $da2] { via12_channel $x $track(3) }
    vwire m1 $da2 $track(3) $yp
    hwire m2 $da1 $da2 $track(3)
    foreach x [concat $t1 $t2 [lmap i {0 4 8} {lindex $tail $i}]] {
        if {$x > 9} { cover $x $yp 1.2 }
        vwire m1 $x $track(2) $yp
        via12_channel $x $track(2)
    }
    hwire m2 $t1 [lindex $tail 8] $track(2)
    vwire m1 $db $track(1) $yp
    via12_channel $db $track(1)
    hwire m2 $db $db_n $track(1)
    via12_channel $db_n $track(1)
    vwire m1 $db_n $yn $track(1)

    # loads and sinks
    set lim_p [lindex $load_p 2]
    set lim_n [lindex $load_n 2]
    foreach x [list $lim_p $lim_n] { cover $x $yp 1.2 ; vwire m1 $x $yn $yp }
    foreach x [list [lindex $sink_p 0] [lindex $sink_p 2] [lindex $sink_n 0] [lindex $sink_n 2]] { cover $x $yn 0.6 }
    foreach x [list [lindex $sink_p 0] $vss_n [lindex $sink_n 2]] { vwire m1 $x [lindex $grid(vss) 0] $yn }

    # sink gates from the diodes, below the row
    set npc $grid(npc)
    foreach x [list [lindex $sink_p 1] [lindex $diodes 1] [lindex $diodes 3] [lindex $sink_n 1]] {
        rect poly [expr {$x - 0.5}] [expr {$npc - 0.15}] [expr {$x + 0.5}] [expr {$yn + 0.48}]
        polycontact $x $npc
        via12_channel $x $npc
    }
    hwire m2 [lindex $sink_p 1] [lindex $diodes 1] $npc
    hwire m2 [lindex $diodes 3] [lindex $sink_n 1] $npc
    hwire m1 $da_n [lindex $diodes 1] $npc 0.3
    vwire m1 $da_n $npc $yn
    hwire m1 [lindex $diodes 3] $db_n $npc 0.3
    vwire m1 $db_n $npc $yn

    # outputs to the link tracks
    foreach x [list $lim_p $lim_n] {
        via12 $x $track(2)
        vwire m2 $x {*}$grid(pins) 0.3
    }
    set ::place {0 0 0 0}
    list $lim_p $lim_n
}

proc row_y {row height} {
    global rows
    lassign [dict get $rows $row] y0 flip
    expr {$flip ? $y0 - $height : $y0 + $height}
}

proc core {} {
    global pin slot grid stage rows
    load core
    set x1 [expr {-$stage(pitch) + $stage(left)}]
    set x2 [expr {6 * $stage(pitch) + $stage(right)}]
    set limiter_width 25.5
    set x_left [expr {$x1 - 2.6 - $limiter_width - 0.6}]
    set x_right [expr {$x2 + 2.6 + $limiter_width}]
    # the ring rows' buses stop short of the start force
    draw_rows $x_left $x_right [list lq [list $x1 $x_right] ringb [list $x1 $x2] ringa [list $x1 $x2] li [list $x_left $x2]]
    draw_links

    # start force for the first ring stage, beside the left dummy
    set ::place [list 0 [lindex [dict get $rows ringa] 0] 0 0]
    lassign [lindex [inverters [expr {$x1 - 2.0}] {{0.3 0.15 "" frc}}] 0] gate in out
    label_at en m1 $gate $grid(t2)
    vwire m2 $out $grid(force) $grid(yn) 0.3
    hwire m2 $out [lindex [at $slot(ring.0) $pin(force) 0] 0] $grid(force) 0.28
    hwire m1 $gate $in $grid(t2)
    via12 $in $grid(t2)
    set ::place {0 0 0 0}
    set en_x $in

    # limiters at the input end of each line
    set x0 [expr {$x1 - 2.6 - $limiter_width}]
    set placements [list li [list $x0 [lindex [dict get $rows li] 0] 0 1] lq [list [expr {$x2 + 2.6 + $limiter_width}] 0 1 0]]
    foreach line {li lq} in {{li_p li_n} {lq_p lq_n}} {
        set placement [dict get $placements $line]
        foreach x [limiter $placement 0 {*}$in] side {a_p a_n} height {plink nlink} {
            lassign [at $placement $x $grid($height)] x_lim y
            set ::place $placement
            via23 $x $grid($height)
            set ::place {0 0 0 0}
            hwire m3 $x_lim [lindex [pin_at $line.0 $side $height] 0] $y 0.2
        }
    }

    # ring buffers and quad drivers, fed from the taps on metal5
    set x0 [expr {$x1 - 6.4}]
    foreach {row x stage_name lane_p lane_n names} [list \
            ringb [expr {$x2 + 0.6}] ring.6 1 0 {ring_p ring_n} \
            li [expr {$x2 + 0.6}] li.5 0 1 {loi_p loi_n} \
            lq $x0 lq.5 0 1 {loq_p loq_n}] {
        lassign [dict get $rows $row] y0 flip
        set ::place [list 0 $y0 0 $flip]
        set items [lmap name $names {list 1.0 0.5 fed $name}]
        set drivers [inverters $x $items]
        set ::place {0 0 0 0}
        foreach tap {t_p t_n} lane [list $lane_p $lane_n] driver $drivers {
            set x_tap [lindex [at $slot($stage_name) $pin($tap) 0] 0]
            feed $row $x_tap [lindex $driver 1] [lindex $grid(lanes) $lane]
        }
    }

    # tuning cell below the rows' left end, its columns rising over the left dummies on metal4
    set external {en vss vdd vp_ring vp_li vp_lq vn_ring dac_i dac_q}
    set ports {vtune vbp dac_i dac_q vn_dac icp knee}
    lassign [tuning $en_x -2.0 $external $ports] column joins
    set reach [list [list en [row_y ringa $grid(t2)] m4 m2]]
    foreach {row height} {lq 0.25 ringa 0.25 li 0.25} { lappend reach [list vss [row_y $row $height] m4 m1] }
    foreach row {lq ringa} { lappend reach [list vdd [row_y $row [expr {[lindex $grid(vdd) 0] + 0.25}]] m4 m1] }
    foreach {net row} {vp_ring ringb vp_ring ringa vp_li li vp_lq lq} {
        lappend reach [list $net [row_y $row [lindex $grid(pbus) 0]] m4 m2]
    }
    foreach {net row} {vn_ring ringb vn_ring ringa dac_i li dac_q lq} {
        lappend reach [list $net [row_y $row [lindex $grid(nbus) 0]] m4 m2]
    }
    set ends [tuning_columns $column $joins $reach]
    foreach net $ports {
        lassign [dict get $ends $net] x y
        label_at $net m3 $x [expr {min($y, -2.5)}]
    }

    label_at vdd m1 [expr {$x1 + 1}] [expr {[lindex $grid(vdd) 0] + 0.25}]
    label_at vss m1 [expr {$x1 + 1}] 0.25
}

# tuning cell: blocks of two device rows facing one metal2 channel, below the row
# elements: {p|n name source gate drain width length} or {r name end end length}
set tuning(gap) 0.8
set tuning(res_gap) 1.5
set tuning(rail_gap) 0.8
set tuning(pitch) 0.5
set tuning(column) 0.6
set tracks {}
set rails {}

proc element_span {element} {
    lassign $element kind name a b c w l
    if {$kind eq "r"} { return [expr {$c + 0.86}] }
    return [expr {$l + 0.74}]
}

proc element_height {element} {
    if {[lindex $element 0] eq "r"} { return 0.5 }
    lindex $element 5
}

proc element_terminals {element} {
    if {[lindex $element 0] eq "r"} { return [lrange $element 2 3] }
    lrange $element 2 4
}

proc row_nets {items rail} {
    set nets {}
    foreach element $items {
        foreach net [element_terminals $element] {
            if {$net ne $rail && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

proc row_length {items} {
    global tuning
    set length 0
    set previous ""
    foreach element $items {
        if {$previous ne ""} {
            set resistor [expr {[lindex $previous 0] eq "r" || [lindex $element 0] eq "r"}]
            set length [expr {$length + ($resistor ? $tuning(res_gap) : $tuning(gap))}]
        }
        set length [expr {$length + [element_span $element]}]
        set previous $element
    }
    return $length
}

proc row_depth {items} {
    set depth 0
    foreach element $items { set depth [expr {max($depth, [element_height $element])}] }
    return $depth
}

proc block_height {rail items_a items_b} {
    global tuning
    set count [expr {[llength [row_nets $items_a $rail]] + [llength [row_nets $items_b $rail]]}]
    expr {2 * (0.5 + $tuning(rail_gap)) + [row_depth $items_a] + [row_depth $items_b] + 2.1 + $tuning(pitch) * ($count - 1)}
}

# terminal from y_from to its channel track, or to the rail
proc terminal {net x y_from track_y} {
    vwire m1 $x $y_from $track_y 0.3
    via1_bus $x $track_y
    lappend ::tracks [list $net $track_y $x $::tuning(group)]
}

proc gate_contact {x length edge facing net track_y source_x} {
    set pad [expr {$edge + $facing * 0.45}]
    if {$length >= 0.3} {
        rect poly [expr {$x - 0.15}] $edge [expr {$x + 0.15}] $pad
        polycontact $x $pad
        terminal $net $x $pad $track_y
        return
    }
    # a short gate takes its contact over the source, clear of the drain's wire
    set pc [expr {$x - 0.5 * ($x > $source_x ? 1 : -1)}]
    rect poly [expr {$x - $length / 2}] $edge [expr {$x + $length / 2}] $pad
    rect poly [expr {min($pc, $x) - 0.15}] [expr {$pad - 0.15}] [expr {max($pc, $x) + 0.15}] [expr {$pad + 0.15}]
    polycontact $pc $pad
    terminal $net $pc $pad $track_y
}

# one row facing the channel edge; facing -1 puts the channel below, +1 above
proc tuning_row {items x0 edge facing rail rail_y track} {
    global tuning
    set x $x0
    set previous ""
    foreach element $items {
        if {$previous ne ""} {
            set resistor [expr {[lindex $previous 0] eq "r" || [lindex $element 0] eq "r"}]
            set x [expr {$x + ($resistor ? $tuning(res_gap) : $tuning(gap))}]
        }
        set height [expr {double([element_height $element])}]
        set y [expr {$edge - $facing * $height / 2}]
        lassign $element kind name a b c w l
        if {$kind ne "r"} {
            set w [expr {double($w)}]
            set l [expr {double($l)}]
        }
        if {$kind eq "r"} {
            # heads as the kit's rppd with bar 0 draws them, one contact 0.2 from the body
            set body [expr {$x + 0.43}]
            rect ppolyres $body [expr {$y - 0.25}] [expr {$body + $c}] [expr {$y + 0.25}]
            foreach head [list [expr {$body - 0.43}] [expr {$body + $c}]] net [list $a $b] {
                rect poly $head [expr {$y - 0.25}] [expr {$head + 0.43}] [expr {$y + 0.25}]
                set centre [expr {$head < $body ? $body - 0.28 : $head + 0.28}]
                rect pc [expr {$centre - 0.08}] [expr {$y - 0.18}] [expr {$centre + 0.08}] [expr {$y + 0.18}]
                rect m1 [expr {$centre - 0.145}] [expr {$y - 0.23}] [expr {$centre + 0.145}] [expr {$y + 0.23}]
                terminal $net $centre $y [dict get $track $net]
            }
        } else {
            set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
            set cont [expr {$kind eq "p" ? "pdc" : "ndc"}]
            lassign [strip $diff $cont [expr {$x + 0.15}] $y [list [list c $w] [list g $w $l] [list c $w]]] xs xg xd
            rect poly [expr {$xg - $l / 2}] [expr {$y - $w / 2 - 0.18}] [expr {$xg + $l / 2}] [expr {$y + $w / 2 + 0.18}]
            foreach xc [list $xs $xd] net [list $a $c] {
                cover $xc $y $w
                if {$net eq $rail} {
                    vwire m1 $xc $y $rail_y
                } else {
                    terminal $net $xc $y [dict get $track $net]
                }
            }
            gate_contact $xg $l [expr {$edge + $facing * 0.18}] $facing $b [dict get $track $b] $xs
        }
        set x [expr {$x + [element_span $element]}]
        set previous $element
    }
}

proc tuning_rail {net y x1 x2 tie} {
    rect m1 $x1 $y $x2 [expr {$y + 0.5}]
    if {$tie eq "n"} {
        rect nsd [expr {$x1 + 0.25}] [expr {$y + 0.05}] [expr {$x2 - 0.25}] [expr {$y + 0.45}]
        rect nsc [expr {$x1 + 0.35}] [expr {$y + 0.12}] [expr {$x2 - 0.35}] [expr {$y + 0.38}]
    } else {
        rect psd $x1 [expr {$y + 0.05}] $x2 [expr {$y + 0.45}]
        rect psc [expr {$x1 + 0.2}] [expr {$y + 0.12}] [expr {$x2 - 0.2}] [expr {$y + 0.38}]
    }
    lappend ::rails [list $net [expr {$y + 0.25}] $::tuning(group) $x1 $x2]
}

# rails and rows of one block from y0 upwards; row a sits above the channel
proc tuning_block {y0 x0 rail items_a items_b} {
    global tuning
    set nets_a [row_nets $items_a $rail]
    set nets_b [row_nets $items_b $rail]
    set x1 [expr {$x0 - 0.6}]
    set x2 [expr {$x0 + max([row_length $items_a], [row_length $items_b]) + 0.6}]
    set tie [expr {$rail eq "vdd" ? "n" : "p"}]

    tuning_rail $rail $y0 $x1 $x2 $tie
    set rail_b [expr {$y0 + 0.25}]
    set edge_b [expr {$y0 + 0.5 + $tuning(rail_gap) + [row_depth $items_b]}]
    set y [expr {$edge_b + 1.05}]
    set track_b {}
    foreach net $nets_b {
        dict set track_b $net $y
        set y [expr {$y + $tuning(pitch)}]
    }
    set track_a {}
    foreach net $nets_a {
        dict set track_a $net $y
        set y [expr {$y + $tuning(pitch)}]
    }
    set edge_a [expr {$y - $tuning(pitch) + 1.05}]
    set top [expr {$edge_a + [row_depth $items_a] + $tuning(rail_gap)}]
    tuning_rail $rail $top $x1 $x2 $tie
    set rail_a [expr {$top + 0.25}]

    tuning_row $items_b $x0 $edge_b 1 $rail $rail_b $track_b
    tuning_row $items_a $x0 $edge_a -1 $rail $rail_a $track_a
    if {$tie eq "n"} { rect nwell [expr {$x1 - 0.3}] [expr {$y0 - 0.3}] [expr {$x2 + 0.3}] [expr {$top + 0.8}] }
    expr {$top + 0.5}
}

# DAC diode: 16 units of 1u by 60u, two to a strip about a shared drain, eight strips
proc dac_diode {y0 x0} {
    set x1 [expr {$x0 - 0.6}]
    set x2 [expr {$x0 + 121.18 + 0.6}]
    tuning_rail vss $y0 $x1 $x2 p
    set base [expr {$y0 + 2.1}]
    for {set i 0} {$i < 8} {incr i} {
        set y [expr {$base + 2.1 * $i}]
        lassign [strip ndiff ndc [expr {$x0 + 0.15}] $y {{c 1} {g 1 60} {c 1} {g 1 60} {c 1}}] left g1 middle g2 right
        foreach g [list $g1 $g2] side {1 -1} {
            rect poly [expr {$g - 30}] [expr {$y - 0.68}] [expr {$g + 30}] [expr {$y + 0.68}]
            set x [expr {$middle - $side * 0.72}]
            rect poly [expr {$x - 0.15}] [expr {$y - 0.95}] [expr {$x + 0.15}] [expr {$y - 0.68}]
            polycontact $x [expr {$y - 0.95}]
            hwire m1 $x $middle [expr {$y - 0.95}] 0.3
        }
        foreach x [list $left $middle $right] { cover $x $y 1 }
    }
    set top [expr {$base + 2.1 * 7 + 0.5}]
    foreach x [list $left $right] { vwire m1 $x $y0 $top 0.3 }
    set stub [expr {$top + 0.6}]
    vwire m1 $middle [expr {$base - 1.1}] $stub 0.3
    via12 $middle $stub
    lappend ::tracks [list vn_dac $stub $middle $::tuning(group)]
    expr {$stub + 0.5}
}

# nets of a block, counted once for each half of the channel and each rail
proc block_nets {counts rail items_a items_b} {
    foreach net [concat [row_nets $items_a $rail] [row_nets $items_b $rail]] { dict incr counts $net }
    dict incr counts $rail 2
    return $counts
}

# columns of one group: a net takes one where it has two tracks or rails, leaves the group,
# or is a port; external nets take one in any case
proc group_columns {counts other external ports} {
    set nets $external
    dict for {net n} $counts {
        if {$net in $nets} continue
        if {$n > 1 || [dict exists $other $net] || $net in $ports} { lappend nets $net }
    }
    return $nets
}

proc via34 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# columns: metal3 verticals that join a group's tracks and rails; a net in both groups
# is joined on metal4, and external nets rise into the row
# reach: {net y route landing}, route m3 or m4 (over the link tracks), landing m2 or m1
proc tuning_columns {column joins reach} {
    global tracks rails

    # one track per net and height, from its column to its farthest terminal
    set span {}
    foreach entry $tracks {
        lassign $entry net y x group
        set key [list $net $y $group]
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] lo hi
            dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $key [list $x $x]
        }
    }
    dict for {key range} $span {
        lassign $key net y group
        lassign $range lo hi
        if {[dict exists $column $group $net]} {
            set x [dict get $column $group $net]
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
            via23 $x $y
            lappend extent($group.$net) $y
        }
        hwire m2 [expr {$lo - 0.15}] [expr {$hi + 0.15}] $y 0.28
    }
    foreach entry $rails {
        lassign $entry net y group x1 x2
        set x [dict get $column $group $net]
        hwire m1 [expr {min($x1, $x - 0.3)}] [expr {max($x2, $x + 0.3)}] $y 0.5
        via12 $x $y
        via23 $x $y
        lappend extent($group.$net) $y
    }

    foreach {net y} $joins {
        set x1 [dict get $column left $net]
        set x2 [dict get $column right $net]
        via34 $x1 $y
        via34 $x2 $y
        hwire m4 $x1 $x2 $y 0.3
        lappend extent(left.$net) $y
        lappend extent(right.$net) $y
    }

    # the turn onto metal4 has no metal2, which the force line passes under
    foreach entry $reach {
        lassign $entry net y route landing
        set x [dict get $column right $net]
        if {$route eq "m4"} {
            set turn 1.0
            via34 $x $turn
            vwire m4 $x $turn $y 0.3
            via34 $x $y
            lappend extent(right.$net) $turn
        } else {
            lappend extent(right.$net) $y
        }
        via23 $x $y
        if {$landing eq "m1"} { via12 $x $y }
    }

    set ends {}
    foreach group {left right} {
        foreach net [dict keys [dict get $column $group]] {
            set x [dict get $column $group $net]
            set ys [lsort -real $extent($group.$net)]
            set lo [expr {min([lindex $ys 0], [lindex $ys end] - 0.5)}]
            vwire m3 $x $lo [lindex $ys end] 0.3
            if {![dict exists $ends $net]} { dict set ends $net [list $x [lindex $ys end]] }
        }
    }
    return $ends
}

proc tuning {x_spine y_top external ports} {
    global tuning
    # pMOS masters: the ring's four units at the corners, line I and line Q point-symmetric
    set p_a {
        {p mp0_0 vdd vp_ring vp_ring 4.8 8} {p mp2 vdd vp_master dac_i 3.36 8} {p mp7 vdd vp_master vp_master 4.8 8}
        {p mp5 vdd vp_lq vp_lq 4.8 8} {p mp0_1 vdd vp_ring vp_ring 4.8 8}
        {p mp6 vdd vp_master vn_dac 4.8 40} {p mpk vdd vbp knee 0.6 2}
    }
    set p_b {
        {p mp0_2 vdd vp_ring vp_ring 4.8 8} {p mp3 vdd vp_li vp_li 4.8 8} {p mp1 vdd vp_ring vn_ring 4.8 8}
        {p mp4 vdd vp_master dac_q 3.36 8} {p mp0_3 vdd vp_ring vp_ring 4.8 8}
        {p mpb vdd vp_master vcas 4.8 32}
    }
    # nMOS masters: both lines' diodes and copies centred on the ring's
    set n_a {
        {n mn5 vss vn_ring icp 0.9 12} {n mn1 vss dac_i dac_i 3.6 12} {n mn3 vss dac_q dac_q 3.6 12}
        {n mn0 vss vn_ring vn_ring 3.6 12} {n mn4 vss dac_q cas_q 3.6 12} {n mn2 vss dac_i cas_i 3.6 12}
        {n mnb vss ycas ycas 0.9 12}
    }
    set n_b {
        {n mcb ycas vcas vcas 1 1} {n mc2 cas_i vcas vp_li 4 1} {n mc4 cas_q vcas vp_lq 4 1}
        {r rr net2 net3 30} {r rk net4 net5 30} {r rg vtune gate 19.2}
    }
    set t_a {
        {n mt0 tsrc0 gate vp_ring 1.2 16} {n mt1 tsrc1 gate vp_ring 1.2 16} {n mt2 tsrc2 gate vp_ring 1.2 16}
        {n mt3 tsrc3 gate vp_ring 1.2 16} {n mtr net2 gate vp_master 1.2 16} {n mtk net4 knee knee 1.2 16}
        {n men vss en net1 4 0.13} {n menr vss en net3 1 0.13} {n menk vss vdd net5 1 0.13}
    }
    set t_b {
        {r rt0 tsrc0 net1 30} {r rt1 tsrc1 net1 30} {r rt2 tsrc2 net1 30} {r rt3 tsrc3 net1 30}
    }

    # masters left of the columns, tuning units and the DAC diode right of them
    set left [block_nets [block_nets {} vdd $p_a $p_b] vss $n_a $n_b]
    set right [block_nets {} vss $t_a $t_b]
    dict incr right vn_dac
    dict incr right vss
    set nets(left) [group_columns $left $right {} $ports]
    set nets(right) [group_columns $right $left $external $ports]
    set column {}
    set x [expr {$x_spine - $tuning(column)}]
    foreach net $nets(left) {
        dict set column left $net $x
        set x [expr {$x - $tuning(column)}]
    }
    set x_left [expr {$x - 1.0}]
    set x $x_spine
    foreach net $nets(right) {
        dict set column right $net $x
        set x [expr {$x + $tuning(column)}]
    }
    set x_right [expr {$x + 1.0}]

    set tuning(group) left
    set y [expr {$y_top - [block_height vdd $p_a $p_b]}]
    tuning_block $y [expr {$x_left - max([row_length $p_a], [row_length $p_b])}] vdd $p_a $p_b
    set y [expr {$y - 2.0 - [block_height vss $n_a $n_b]}]
    tuning_block $y [expr {$x_left - max([row_length $n_a], [row_length $n_b])}] vss $n_a $n_b

    set tuning(group) right
    set y [expr {$y_top - [block_height vss $t_a $t_b]}]
    tuning_block $y $x_right vss $t_a $t_b
    set y [expr {$y - 1.5 - 18.4}]
    dac_diode $y $x_right

    set joins {}
    set y [expr {$y_top - 0.8}]
    foreach net $nets(right) {
        if {[dict exists $column left $net]} {
            lappend joins $net $y
            set y [expr {$y - $tuning(column)}]
        }
    }
    list $column $joins
}

proc check {cell} {
    load $cell
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "DRC $cell $count"
    foreach {why boxes} [drc listall why] {
        puts "  $why : [llength $boxes] first [lindex $boxes 0]"
    }
    drc off
}

cd $out
delaycell
check delaycell
load delaycell
gds write delaycell.gds
core
check core
load core
gds write core.gds
