# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/*.gds; every size is in um

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
# cells are drawn afresh, never over a stale .mag
file delete {*}[glob -nocomplain $out/*.mag]
drc off
snap internal

proc um {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_at {text layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $text c $layer
}

# vertical grid of a stage row
set grid(vss)    {0 0.5}
set grid(nbus)   {0.95 1.45 1.95}
set grid(npad)   {0.75 2.15}
set grid(npc)    1.95
set grid(yn)     2.8
set grid(t1)     3.55
set grid(t2)     4.05
set grid(t3)     4.55
set grid(well)   4.85
set grid(yp)     5.8
set grid(ppc)    6.65
set grid(ppad)   {6.5 8.15}
set grid(pbus)   {6.95 7.45 7.95}
set grid(vdd)    {8.4 8.9}
set grid(welltop) 9.1
set grid(height) 8.9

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

proc via23 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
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

# delay stage: main devices from x 0 to 11.8, force devices outside, tap inverters optional
# options: taps, pbus and nbus (track index of each bias bus or -1), force (vss or wire)
set stage(left) -2.585
set stage(right) 14.385
set stage(pitch) 16.97

proc delaycell_draw {args} {
    global grid stage
    array set option {taps 0 pbus 0 nbus 0 force wire buses 1}
    array set option $args
    set yn $grid(yn)
    set yp $grid(yp)
    set x1 $stage(left)
    set x2 $stage(right)

    # rails, ties and well
    rect m1 $x1 [lindex $grid(vss) 0] $x2 [lindex $grid(vss) 1]
    rect m1 $x1 [lindex $grid(vdd) 0] $x2 [lindex $grid(vdd) 1]
    rect psd $x1 0.05 $x2 0.45
    rect psc [expr {$x1 + 0.2}] 0.12 [expr {$x2 - 0.2}] 0.38
    rect nwell $x1 $grid(well) $x2 $grid(welltop)
    rect nsd [expr {$x1 + 0.25}] 8.45 [expr {$x2 - 0.25}] 8.85
    rect nsc [expr {$x1 + 0.35}] 8.52 [expr {$x2 - 0.35}] 8.78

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
        if {$option(pbus) >= 0} { via12 $at($name) [lindex $grid(pbus) $option(pbus)] }
        if {$option(nbus) >= 0} { via12 $at($name) [lindex $grid(nbus) $option(nbus)] }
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
    set a_p [expr {$at(ip1) - 0.635}]
    set a_n [expr {$at(ip2) + 0.635}]
    hwire m1 $a_p $at(ip1) $grid(t1)
    hwire m1 $at(ip2) $a_n $grid(t1)
    via12 $a_p $grid(t1)
    via12 $a_n $grid(t1)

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
            vwire m1 $pc 0.95 $grid(npc) 0.3
            via12 $pc 0.95
            via23 $pc 0.95
        }
    }
    if {$option(force) ne "vss"} { hwire m3 $f2_pc $f1_pc 0.95 0.3 }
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

    # bias buses over the starved gates
    if {$option(buses)} {
        foreach track $grid(pbus) { hwire m2 $stage(left) $stage(right) $track 0.28 }
        foreach track $grid(nbus) { hwire m2 $stage(left) $stage(right) $track 0.28 }
    } else {
        hwire m2 [expr {$at(sp1) - 0.15}] [expr {$at(sp2) + 0.15}] [lindex $grid(pbus) $option(pbus)] 0.28
        hwire m2 [expr {$at(sp1) - 0.15}] [expr {$at(sp2) + 0.15}] [lindex $grid(nbus) $option(nbus)] 0.28
    }

    return [list $at(ip1) $at(ip2) $at(yp) $at(yn) $at(sp1) $f2_pc]
}

proc delaycell {} {
    global grid
    load delaycell
    lassign [delaycell_draw buses 0] a_p a_n y_p y_n vp force
    label_at a_p m1 $a_p $grid(t1)
    label_at a_n m1 $a_n $grid(t1)
    label_at y_p m2 $y_p $grid(t3)
    label_at y_n m2 $y_n $grid(t2)
    label_at vp m2 $vp [lindex $grid(pbus) 0]
    label_at vn m2 $vp [lindex $grid(nbus) 0]
    label_at force m3 $force 0.95
    label_at vdd m1 0 8.65
    label_at vss m1 0 0.25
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
