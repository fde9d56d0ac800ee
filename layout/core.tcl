# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/*.gds; every size is in um

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
# cells are drawn afresh, never over a stale .mag
file delete {*}[glob -nocomplain $out/*.mag]
drc off
snap internal

proc um {value} { format %.3f $value }

# every shape goes through the placement of the block being drawn: x0 y0 and a mirror in x
set place {0 0 0}

proc placed {x y} {
    lassign $::place x0 y0 mirror
    list [expr {$mirror ? $x0 - $x : $x0 + $x}] [expr {$y0 + $y}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [placed $x1 $y1] x1 y1
    lassign [placed $x2 $y2] x2 y2
    box values [um [expr {min($x1, $x2)}]] [um $y1] [um [expr {max($x1, $x2)}]] [um $y2]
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
set grid(t1)     4.05
set grid(t2)     4.55
set grid(t3)     5.05
set grid(well)   5.35
set grid(yp)     6.3
set grid(ppc)    7.15
set grid(ppad)   {7.0 8.65}
set grid(pbus)   {7.45 7.95 8.45}
set grid(vdd)    {8.9 9.4}
set grid(welltop) 9.6
set grid(height) 9.4
set grid(pins)   {2.85 6.83}
# link tracks on metal3
set grid(tracks) {}
for {set k 0} {$k < 10} {incr k} { lappend grid(tracks) [expr {2.95 + 0.42 * $k}] }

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
            vwire m2 $t {*}$grid(pins) 0.3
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

    # pins run over the whole track range, so every output and input carries the same metal
    if {$option(taps)} {
        foreach x [list $at(yp) $at(yn) $a_p $a_n] {
            vwire m2 $x {*}$grid(pins) 0.3
        }
    }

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
}

# row positions: ring stages on the even ones, folded once (r0 to r5 out, r6 to r11 back),
# line I on 1, 5, 9 ..., line Q on 3, 7, 11 ..., a dummy at -1 and 24
proc row_plan {} {
    set plan {}
    for {set i 0} {$i < 6} {incr i} {
        lappend plan [list [expr {4 * $i}] ring $i 0]
        lappend plan [list [expr {22 - 4 * $i}] ring [expr {6 + $i}] 1]
        lappend plan [list [expr {4 * $i + 1}] li $i 0]
        lappend plan [list [expr {4 * $i + 3}] lq $i 0]
    }
    return $plan
}

# stage pins, in core coordinates, by name such as ring.3.y_p
proc draw_row {} {
    global stage grid pin
    set bus {ring 0 li 1 lq 2}
    foreach entry [row_plan] {
        lassign $entry position kind index mirror
        set x0 [expr {$position * $stage(pitch) + ($mirror ? 11.8 : 0)}]
        set ::place [list $x0 0 $mirror]
        set force [expr {$kind eq "ring" && $index == 0 ? "wire" : "vss"}]
        set b [dict get $bus $kind]
        foreach {name x} [delaycell_draw taps 1 pbus $b nbus $b force $force buses none] {
            set pin($kind.$index.$name) [lindex [placed $x 0] 0]
        }
    }
    foreach position {-1 24} {
        set ::place [list [expr {$position * $stage(pitch)}] 0 0]
        dummy_draw
    }
    set ::place {0 0 0}

    # bias buses along the whole row
    set x1 [expr {-$stage(pitch) + $stage(left)}]
    set x2 [expr {24 * $stage(pitch) + $stage(right)}]
    foreach track [concat $grid(pbus) $grid(nbus)] { hwire m2 $x1 $x2 $track 0.28 }
    return [list $x1 $x2]
}

# one wire on link track k from x1 to x2, with its pins; pad lengthens it past x2
proc link {k x1 x2 {pad 0}} {
    global grid
    set y [lindex $grid(tracks) $k]
    via23 $x1 $y
    via23 $x2 $y
    set end [expr {$x2 + ($x2 > $x1 ? $pad : -$pad)}]
    hwire m3 $x1 $end $y 0.2
}

proc draw_links {} {
    global pin
    set length [expr {abs($pin(ring.1.a_p) - $pin(ring.0.y_p))}]
    for {set i 0} {$i < 5} {incr i} {
        set j [expr {$i + 1}]
        link 0 $pin(ring.$i.y_p) $pin(ring.$j.a_p)
        link 1 $pin(ring.$i.y_n) $pin(ring.$j.a_n)
        set i6 [expr {$i + 6}]
        set j6 [expr {$i + 7}]
        link 8 $pin(ring.$i6.y_p) $pin(ring.$j6.a_p)
        link 9 $pin(ring.$i6.y_n) $pin(ring.$j6.a_n)
        link 2 $pin(li.$i.y_p) $pin(li.$j.a_p)
        link 3 $pin(li.$i.y_n) $pin(li.$j.a_n)
        link 6 $pin(lq.$i.y_p) $pin(lq.$j.a_p)
        link 7 $pin(lq.$i.y_n) $pin(lq.$j.a_n)
    }

    # turns, padded inwards to the length of every other link; the ring is crossed at r0
    foreach {k from to} {4 ring.5.y_p ring.6.a_p 5 ring.5.y_n ring.6.a_n 4 ring.11.y_p ring.0.a_n 5 ring.11.y_n ring.0.a_p} {
        set run [expr {abs($pin($to) - $pin($from))}]
        set y [lindex $::grid(tracks) $k]
        via23 $pin($from) $y
        via23 $pin($to) $y
        set inward [expr {$pin($from) > 100 ? -1 : 1}]
        set start [expr {min($pin($from), $pin($to))}]
        set stop [expr {max($pin($from), $pin($to))}]
        if {$inward < 0} { set start [expr {$stop - $length}] } else { set stop [expr {$start + $length}] }
        hwire m3 $start $stop $y 0.2
    }
}

# inverters in the stage grid, 2 um apart from x0; each item is
# {p_width n_width input_track output_name}, an input track of -1 leaves the gate at its contact
# returns the x of every input and output
proc inverters {x0 items} {
    global grid
    set yn $grid(yn)
    set yp $grid(yp)
    rails [expr {$x0 - 0.6}] [expr {$x0 + 2.0 * [llength $items]}]
    set pins {}
    foreach item $items {
        lassign $item wp wn track name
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
        if {$track >= 0} {
            hwire m1 $gate $in $grid(t2)
            via12 $in $grid(t2)
            vwire m2 $in {*}$grid(pins) 0.3
            via23 $in [lindex $grid(tracks) $track]
        }
        label_at $name m2 $out $grid(t2)
        lappend pins [list $gate $in $out]
        set x0 [expr {$x0 + 2.0}]
    }
    return $pins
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

# line limiter in the stage grid from x0: tail ML0 and loads ML5, ML7 in fingers of 1.2u,
# input pair ML1, ML2 in two fingers each as A B B A; returns the x of lim_p and lim_n
proc limiter {x0 bus in_p in_n} {
    global grid
    set ::place [list $x0 0 0]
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
    foreach x [list $da1 $da2] { via12_channel $x $grid(t3) }
    vwire m1 $da2 $grid(t3) $yp
    hwire m2 $da1 $da2 $grid(t3)
    foreach x [concat $t1 $t2 [lmap i {0 4 8} {lindex $tail $i}]] {
        if {$x > 9} { cover $x $yp 1.2 }
        vwire m1 $x $grid(t2) $yp
        via12_channel $x $grid(t2)
    }
    hwire m2 $t1 [lindex $tail 8] $grid(t2)
    vwire m1 $db $grid(t1) $yp
    via12_channel $db $grid(t1)
    hwire m2 $db $db_n $grid(t1)
    via12_channel $db_n $grid(t1)
    vwire m1 $db_n $yn $grid(t1)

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
        via12 $x $grid(t2)
        vwire m2 $x {*}$grid(pins) 0.3
    }
    set ::place {0 0 0}
    list [expr {$x0 + $lim_p}] [expr {$x0 + $lim_n}]
}

proc core {} {
    global pin grid
    load core
    lassign [draw_row] x1 x2
    draw_links

    # start force for the first ring stage, beside the left dummy
    set x0 [expr {$x1 - 2.0}]
    lassign [lindex [inverters $x0 {{0.3 0.15 -1 frc}}] 0] gate in out
    label_at en m1 $gate $grid(t2)
    vwire m2 $out $grid(force) $grid(yn) 0.3
    hwire m2 $out $pin(ring.0.force) $grid(force) 0.28

    # limiters, line Q outermost
    set x0 [expr {$x1 - 2.6 - 25.5}]
    foreach line {li lq} bus {1 2} in {{li_p li_n} {lq_p lq_n}} tracks {{2 3} {6 7}} {
        lassign [limiter $x0 $bus {*}$in] lim_p lim_n
        foreach x [list $lim_p $lim_n] k $tracks side {a_p a_n} {
            set y [lindex $grid(tracks) $k]
            via23 $x $y
            via23 $pin($line.0.$side) $y
            hwire m3 $x $pin($line.0.$side) $y 0.2
        }
        set x0 [expr {$x0 - 26.1}]
    }
    foreach track $grid(pbus) { hwire m2 [expr {$x0 + 26.1 - 0.6}] $x1 $track 0.28 }

    # ring buffers and quad drivers after the right dummy, fed on free tracks from the taps
    set taps {8 ring.6.t_p ring_p 0 ring.6.t_n ring_n 1 li.5.t_p loi_p 3 li.5.t_n loi_n 2 lq.5.t_p loq_p 7 lq.5.t_n loq_n}
    set items {}
    foreach {track tap name} $taps { lappend items [list 1.0 0.5 $track $name] }
    set pins [inverters [expr {$x2 + 0.6}] $items]
    foreach {track tap name} $taps entry $pins {
        set y [lindex $grid(tracks) $track]
        via23 $pin($tap) $y
        hwire m3 $pin($tap) [lindex $entry 1] $y 0.2
    }

    label_at vdd m1 [expr {$x1 + 1}] [expr {[lindex $grid(vdd) 0] + 0.25}]
    label_at vss m1 [expr {$x1 + 1}] 0.25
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
