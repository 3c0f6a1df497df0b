# run with: magic -dnull -noconsole -rcfile <ihp-sg13g2.magicrc> layout/core.tcl
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# a cell left on disk by an earlier run would be painted over, so start empty
proc fresh {cell} {
    file delete -force $cell.mag
    load $cell
}

proc fit {value} { expr {round($value * 200) / 200.0} }

# metal2 pads run along a track (h) or along a stub (v)
proc m2pad {x y along {reach 0.15}} {
    if {$along eq "h"} {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$y - $reach}] [expr {$x + 0.1}] [expr {$y + $reach}]
    }
}

proc via1 {x y {along v}} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    m2pad $x $y $along
    rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y {along v}} {
    m2pad $x $y $along
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect v3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# row cells
# NMOS row at the bottom, PMOS row on top, one horizontal metal2 track per net
# in the channel between them.  NMOS terminals rise on metal1, PMOS terminals
# drop on metal3, so the two rows never meet on one layer.  Every device is
# drawn alone, source to the left unless flipped, and fingers are separate devices.

proc expand {devices {share 0}} {
    set result {}
    foreach device $devices {
        lassign $device name s g d w l nf flip
        if {$name eq "skip"} { lappend result $device; continue }
        if {$nf eq ""} { set nf 1 }
        if {$flip eq "flip"} { lassign [list $d $s] s d }
        for {set finger 0} {$finger < $nf} {incr finger} {
            if {$share && $finger % 2} {
                lappend result [list $name $d $g $s [fit [expr {double($w) / $nf}]] $l]
            } else {
                lappend result [list $name $s $g $d [fit [expr {double($w) / $nf}]] $l]
            }
        }
    }
    return $result
}

proc row_cell {cell ports nrail prail nrow prow {edge_nets {}} {order {}} {options {}}} {
    global port_at
    fresh $cell
    set share [expr {[dict exists $options share] ? [dict get $options share] : 0}]
    set nrow [expand $nrow $share]
    set prow [expand $prow $share]
    set strap 0.3
    set track_pitch [expr {[dict exists $options pitch] ? [dict get $options pitch] : 0.42}]

    # columns of each device
    set wide(n) 0.0
    set wide(p) 0.0
    foreach side {n p} devices [list $nrow $prow] {
        set x 0.8
        set placed {}
        set previous {}
        foreach device $devices {
            lassign $device name s g d w l
            if {$name eq "skip"} { set x [expr {$x + $s}]; set previous {}; continue }

            # with sharing on, a device turns to abut its left neighbour on a common net
            if {$share && $previous ne {}} {
                lassign $previous last_net last_x
                if {$d eq $last_net && $s ne $last_net} { lassign [list $d $s] s d }
                if {$s eq $last_net} { set x $last_x }
            }
            set pitch [fit [expr {max(0.46, 0.22 + $l / 2.0)}]]
            set xs [fit $x]
            set xg [fit [expr {$x + $pitch}]]
            set xd [fit [expr {$x + 2 * $pitch}]]
            # fingers of one device take their gate through the first finger's contact
            set follow 0
            if {$share && $previous ne {} && [lindex $previous 2] eq $name
                    && [lindex $previous 3] eq $g && $xs == [lindex $previous 1]} {
                set follow 1
            }
            lappend placed [list $xs $xg $xd $s $g $d $w $l $follow]
            set wide($side) [expr {max($wide($side), max($w, 0.3))}]
            set x [expr {$xd + 0.15 + 0.25 + 0.15}]
            set previous [list $d $xd $name $g]
        }
        set rows($side) $placed
        set end($side) $x
    }
    set width [fit [expr {max($end(n), $end(p)) + 0.4}]]
    if {[dict exists $options width]} { set width [expr {max($width, [dict get $options width])}] }

    # channel terminals of each net
    set reach [dict create]
    foreach side {n p} rail [list $nrail $prail] {
        foreach device $rows($side) {
            lassign $device xs xg xd s g d w l follow
            foreach x [list $xs $xd $xg] net [list $s $d $g] kind {sd sd g} {
                if {$kind eq "sd" && $net eq $rail} continue
                if {$kind eq "g" && $follow} continue
                dict lappend reach $net [list $side $x]
            }
        }
    }
    foreach net [dict keys $reach] {
        if {$net eq $nrail || $net eq $prail} { dict lappend reach $net [list strap $strap] }
    }
    foreach net $ports {
        if {![dict exists $reach $net] && $net ne $nrail && $net ne $prail} {
            error "$cell: port $net has no terminal"
        }
    }
    foreach net $edge_nets { dict lappend reach $net [list edge 0.15] }
    set taps [expr {[dict exists $options taps] ? [dict get $options taps] : {}}]
    foreach tap $taps { dict lappend reach [lindex $tap 0] [list tap [lindex $tap 1]] }

    # tracks in the given order, or by left edge
    set spans {}
    dict for {net points} $reach {
        set xs [lmap point $points {lindex $point 1}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.75)}]

        # short tracks left of a mirror axis grow leftwards, to keep the halves alike
        if {[dict exists $options middle] && [tcl::mathfunc::max {*}$xs] < [dict get $options middle]} {
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            set left [expr {min($left, $right - 0.75)}]
        }
        lappend spans [list $net $left $right]
    }
    set spans [lsort -real -index 1 $spans]
    set last {}
    foreach group $order {
        set index [llength $last]
        lappend last -1e9
        foreach net $group {
            set span [lsearch -inline -index 0 $spans $net]
            if {$span eq ""} { error "$cell: $net has no terminal" }
            lassign $span net left right
            if {$left < [lindex $last $index] + 0.21} { error "$cell: $net overlaps its track" }
            lset last $index $right
            set track_of($net) $index
            set span_of($net) [list $left $right]
        }
    }
    if {[dict exists $options pull]} {
        # each net goes to the free track nearest the height that its NMOS and
        # PMOS terminals pull it to, which shortens the rises and drops
        set count 0
        foreach span $spans {
            lassign $span net left right
            set track -1
            for {set index 0} {$index < $count} {incr index} {
                if {$left >= [lindex $last $index] + 0.21} { set track $index; break }
            }
            if {$track < 0} { incr count; lappend last $right } else { lset last $track $right }
        }
        set ranked {}
        foreach span $spans {
            set net [lindex $span 0]
            set sum 0.0
            set points [dict get $reach $net]
            foreach point $points {
                set sum [expr {$sum + [dict get {n 0.0 p 1.0 strap 0.5 edge 0.5 tap 0.5} [lindex $point 0]]}]
            }
            lappend ranked [list $net [expr {$sum / [llength $points]}]]
        }
        for {set index 0} {$index < $count} {incr index} { set used($index) {} }
        foreach item [lsort -real -index 1 $ranked] {
            lassign $item net pull
            lassign [lsearch -inline -index 0 $spans $net] net left right
            set want [expr {round($pull * ($count - 1))}]
            set track -1
            for {set step 0} {$step < 2 * $count && $track < 0} {incr step} {
                set index [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
                if {$index < 0 || $index >= $count} continue
                set free 1
                foreach interval $used($index) {
                    lassign $interval a b
                    if {$left < $b + 0.21 && $right > $a - 0.21} { set free 0; break }
                }
                if {$free} { set track $index }
            }
            if {$track < 0} { set track $count; set used($count) {}; incr count }
            lappend used($track) [list $left $right]
            set track_of($net) $track
            set span_of($net) [list $left $right]
        }
        set last [lrepeat $count 0]
    }
    foreach span $spans {
        lassign $span net left right
        if {[info exists track_of($net)]} continue
        lassign $span net left right
        set track -1
        for {set index 0} {$index < [llength $last]} {incr index} {
            if {$left >= [lindex $last $index] + 0.21} { set track $index; break }
        }
        if {$track < 0} { set track [llength $last]; lappend last $right } else { lset last $track $right }
        set track_of($net) $track
        set span_of($net) [list $left $right]
    }
    set tracks [llength $last]

    # heights
    set yt [fit [expr {0.66 + $wide(n)}]]
    if {$nrow eq {}} { set yt -0.45 }
    set y0 [expr {$yt + 0.6}]
    set ytop [expr {$y0 + $track_pitch * ($tracks - 1)}]
    set yv [fit [expr {$ytop + 0.75}]]
    set yb [fit [expr {$yv + 0.6}]]
    set ytap [fit [expr {$yb + $wide(p) + 0.35}]]
    set height [fit [expr {$ytap + 0.54}]]

    # a supply rail shared with a flipped cell above is cut down to its tap row
    if {[dict exists $options rail] && [dict get $options rail] eq "short"} {
        set height [fit [expr {$ytap + 0.32}]]
    }

    # nmos row
    if {$nrow ne {}} {
        rect m1 0 0 $width 0.34
        rect psd $strap 0.02 [expr {$width - $strap}] 0.32
        rect psc 0.37 0.09 [expr {$width - 0.37}] 0.25
    }
    foreach device $rows(n) {
        lassign $device xs xg xd s g d w l follow
        set wc [expr {max($w, 0.3)}]
        rect ndiff [expr {$xs - 0.15}] [expr {$yt - $w}] [expr {$xd + 0.15}] $yt
        foreach x [list $xs $xd] net [list $s $d] {
            rect ndiff [expr {$x - 0.15}] [expr {$yt - $wc}] [expr {$x + 0.15}] $yt
            rect ndc [expr {$x - 0.08}] [expr {$yt - $wc + 0.07}] [expr {$x + 0.08}] [expr {$yt - 0.07}]
            if {$net eq $nrail} {
                rect m1 [expr {$x - 0.08}] 0.2 [expr {$x + 0.08}] [expr {$yt - 0.02}]
            } else {
                set ty [expr {$y0 + $track_pitch * $track_of($net)}]
                rect m1 [expr {$x - 0.08}] [expr {$yt - $wc + 0.02}] [expr {$x + 0.08}] $ty
                via1 $x $ty h
            }
        }
        rect poly [expr {$xg - $l / 2.0}] [expr {$yt - $w - 0.18}] [expr {$xg + $l / 2.0}] [expr {$yt + 0.18}]
        if {$follow} {
            rect poly [expr {2 * $xs - $xg - 0.15}] [expr {$yt + 0.07}] [expr {$xg + 0.15}] [expr {$yt + 0.37}]
            continue
        }
        rect poly [expr {$xg - 0.15}] [expr {$yt + 0.07}] [expr {$xg + 0.15}] [expr {$yt + 0.37}]
        rect pc [expr {$xg - 0.08}] [expr {$yt + 0.14}] [expr {$xg + 0.08}] [expr {$yt + 0.3}]
        set ty [expr {$y0 + $track_pitch * $track_of($g)}]
        rect m1 [expr {$xg - 0.08}] [expr {$yt + 0.09}] [expr {$xg + 0.08}] $ty
        via1 $xg $ty h
    }

    # pmos row
    if {$prow ne {}} {
        rect nwell 0 [expr {$yb - 0.31}] $width $height
        rect m1 0 [expr {$ytap - 0.02}] $width $height
        rect nsd $strap $ytap [expr {$width - $strap}] [expr {$ytap + 0.3}]
        rect nsc 0.8 [expr {$ytap + 0.07}] [expr {$width - 0.37}] [expr {$ytap + 0.23}]
    }
    foreach device $rows(p) {
        lassign $device xs xg xd s g d w l follow
        set wc [expr {max($w, 0.3)}]
        rect pdiff [expr {$xs - 0.15}] $yb [expr {$xd + 0.15}] [expr {$yb + $w}]
        foreach x [list $xs $xd] net [list $s $d] {
            rect pdiff [expr {$x - 0.15}] $yb [expr {$x + 0.15}] [expr {$yb + $wc}]
            rect pdc [expr {$x - 0.08}] [expr {$yb + 0.07}] [expr {$x + 0.08}] [expr {$yb + $wc - 0.07}]
            if {$net eq $prail} {
                rect m1 [expr {$x - 0.08}] [expr {$yb + 0.02}] [expr {$x + 0.08}] [expr {$ytap + 0.1}]
            } else {
                rect m1 [expr {$x - 0.08}] $yb [expr {$x + 0.08}] [expr {$yb + $wc - 0.02}]
                rect m1 [expr {$x - 0.13}] [expr {$yv - 0.15}] [expr {$x + 0.13}] $yb
                set ty [expr {$y0 + $track_pitch * $track_of($net)}]
                via1 $x $yv
                via2 $x $yv
                m2pad $x $yv v 0.37
                rect m3 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $yv
                via2 $x $ty h
            }
        }
        rect poly [expr {$xg - $l / 2.0}] [expr {$yb - 0.18}] [expr {$xg + $l / 2.0}] [expr {$yb + $w + 0.18}]
        if {$follow} {
            rect poly [expr {2 * $xs - $xg - 0.15}] [expr {$yb - 0.37}] [expr {$xg + 0.15}] [expr {$yb - 0.07}]
            continue
        }
        rect poly [expr {$xg - 0.15}] [expr {$yb - 0.37}] [expr {$xg + 0.15}] [expr {$yb - 0.07}]
        rect pc [expr {$xg - 0.08}] [expr {$yb - 0.3}] [expr {$xg + 0.08}] [expr {$yb - 0.14}]
        rect m1 [expr {$xg - 0.13}] [expr {$yv - 0.15}] [expr {$xg + 0.13}] [expr {$yb - 0.09}]
        set ty [expr {$y0 + $track_pitch * $track_of($g)}]
        via1 $xg $yv
        via2 $xg $yv
        m2pad $xg $yv v 0.37
        rect m3 [expr {$xg - 0.1}] [expr {$ty - 0.15}] [expr {$xg + 0.1}] $yv
        via2 $xg $ty h
    }

    # tracks, rail straps and labels
    foreach net [array names track_of] {
        set ty [expr {$y0 + $track_pitch * $track_of($net)}]
        lassign $span_of($net) left right
        rect m2 $left [expr {$ty - 0.1}] $right [expr {$ty + 0.1}]
        if {$net eq $nrail} {
            rect m1 [expr {$strap - 0.08}] 0.2 [expr {$strap + 0.08}] $ty
            via1 $strap $ty h
        }
        if {$net eq $prail} {
            set yr [expr {$ytap + 0.17}]
            via1 $strap $yr
            via2 $strap $yr
            m2pad $strap $yr v 0.37
            rect m3 [expr {$strap - 0.1}] [expr {$ty - 0.15}] [expr {$strap + 0.1}] $yr
            via2 $strap $ty h
        }
        set port_at($cell,$net) [list $left $ty]
    }
    foreach net $ports {
        if {[info exists track_of($net)]} {
            pin $net m2 [expr {[lindex $span_of($net) 0] + 0.02}] [expr {$y0 + $track_pitch * $track_of($net)}]
        } elseif {$net eq $nrail} {
            pin $net m1 0.15 0.17
        } else {
            pin $net m1 0.15 [expr {$height - 0.17}]
        }
    }
    foreach tap $taps {
        lassign $tap net x
        set ty [expr {$y0 + $track_pitch * $track_of($net)}]
        via2 $x $ty h
        rect m3 [expr {$x - 0.1}] [expr {$ty - 0.38}] [expr {$x + 0.1}] [expr {$ty + 0.38}]
        set port_at($cell,tap,$net) [list $x $ty]
    }
    set port_at($cell,size) [list $width $height]
    set port_at($cell,rails) [list 0.17 [expr {$ytap + 0.15}]]
    save $cell
    gds write $cell.gds
}

# devices sit 0.02 um above their nominal rows to keep the tap contacts of
# flipped neighbours apart
proc inner {layer x1 y1 x2 y2} {
    global cell_h
    set lift 0.02
    rect $layer $x1 [expr {min($y1 + $lift, $cell_h)}] $x2 [expr {min($y2 + $lift, $cell_h)}]
}

# six-transistor cell on the array pitch, 4.0 um along the wordline, 2.6 um
# along the bitline.  Columns at 0.4 um alternate contacts and gates:
# bl, pg0, q, pd0/pu0, vss/vdd, pd1/pu1, qb, pg1, blb.  In these cells qb and
# blb are tied to VDDA, so the stored zero on q never flips.

set cell_w 4.0
set cell_h 2.6

proc six_t {cell gate0} {
    global cell_w cell_h
    fresh $cell
    set x [lmap k {0 1 2 3 4 5 6 7 8} {expr {0.4 + 0.4 * $k}}]
    lassign $x x0 x1 x2 x3 x4 x5 x6 x7 x8

    # rails and taps
    rect m1 0 0 $cell_w 0.34
    rect psd 0.25 0 3.75 0.32
    rect psc 0.4 0.09 3.6 0.25
    rect nwell 0.74 1.56 3.99 $cell_h
    rect m1 0 2.43 $cell_w $cell_h
    inner nsd 3.45 1.8 3.75 2.25
    inner nsc 3.52 2.02 3.68 2.18
    inner m1 3.48 1.95 3.72 $cell_h

    # diffusion: pass gates 0.15 um, pull-downs 0.3 um, pull-ups 0.15 um
    inner ndiff [expr {$x0 - 0.15}] 0.64 [expr {$x8 + 0.15}] 0.79
    inner ndiff $x2 0.64 $x6 0.94
    inner pdiff [expr {$x2 - 0.15}] 1.95 [expr {$x6 + 0.15}] 2.1
    foreach xc [list $x0 $x2 $x4 $x6 $x8] {
        inner ndiff [expr {$xc - 0.15}] 0.64 [expr {$xc + 0.15}] 0.94
        inner ndc [expr {$xc - 0.08}] 0.71 [expr {$xc + 0.08}] 0.87
    }
    foreach xc [list $x2 $x4 $x6] {
        inner pdiff [expr {$xc - 0.15}] 1.95 [expr {$xc + 0.15}] 2.25
        inner pdc [expr {$xc - 0.08}] 2.02 [expr {$xc + 0.08}] 2.18
    }

    # gates and poly contacts
    foreach xg [list $x3 $x5] { inner poly [expr {$xg - 0.065}] 0.46 [expr {$xg + 0.065}] 2.28 }
    foreach xg [list $x1 $x7] { inner poly [expr {$xg - 0.065}] 0.46 [expr {$xg + 0.065}] 1.2 }
    foreach xg [list $x1 $x5 $x7] yc {1.2 1.2 1.2} {
        inner poly [expr {$xg - 0.15}] [expr {$yc - 0.15}] [expr {$xg + 0.15}] [expr {$yc + 0.15}]
        inner pc [expr {$xg - 0.08}] [expr {$yc - 0.08}] [expr {$xg + 0.08}] [expr {$yc + 0.08}]
    }
    inner poly [expr {$x3 - 0.15}] 1.39 [expr {$x3 + 0.15}] 1.69
    inner pc [expr {$x3 - 0.08}] 1.46 [expr {$x3 + 0.08}] 1.62

    # storage nodes
    inner m1 [expr {$x2 - 0.08}] 0.66 [expr {$x2 + 0.08}] 2.23
    inner m1 [expr {$x2 - 0.08}] 1.12 [expr {$x5 + 0.13}] 1.28
    inner m1 [expr {$x6 - 0.08}] 0.66 [expr {$x6 + 0.08}] $cell_h
    inner m1 [expr {$x3 - 0.13}] 1.46 [expr {$x6 + 0.08}] 1.62

    # supplies
    inner m1 [expr {$x4 - 0.08}] 0 [expr {$x4 + 0.08}] 0.92
    inner m1 [expr {$x4 - 0.08}] 1.97 [expr {$x4 + 0.08}] $cell_h
    inner m1 [expr {$x7 - 0.13}] 1.12 [expr {$x7 + 0.13}] 1.28
    inner m1 [expr {$x7 - 0.08}] 0 [expr {$x7 + 0.08}] 1.28

    # bitline and VDDA columns on metal2
    foreach xc [list $x0 $x8] {
        inner m1 [expr {$xc - 0.13}] 0.56 [expr {$xc + 0.13}] 0.94
        rect m2 [expr {$xc - 0.1}] 0 [expr {$xc + 0.1}] $cell_h
        inner v1 [expr {$xc - 0.1}] 0.69 [expr {$xc + 0.1}] 0.89
    }
    inner v1 [expr {$x8 - 0.1}] 2.0 [expr {$x8 + 0.1}] 2.2

    # pass gate 0: wordline stub to the left edge, or tied to VSS
    if {$gate0 eq "RWL"} {
        inner m1 0 1.12 [expr {$x1 + 0.13}] 1.28
        pin RWL m1 0.1 1.22
    } else {
        inner m1 [expr {$x1 - 0.13}] 1.12 [expr {$x1 + 0.13}] 1.28
        inner m1 [expr {$x1 - 0.08}] 0 [expr {$x1 + 0.08}] 1.28
    }
    pin RBL m2 $x0 1.5
    pin VDDA m2 $x8 1.5
    pin VSS m1 0.15 0.17
    save $cell
    gds write $cell.gds
}

# leaf cells
row_cell precharge {BL BLB PRE_N VDDP} VSS VDDP {} {
    {MPRE0 BL PRE_N VDDP 0.5 0.13}
    {MEQ BL PRE_N BLB 0.3 0.13}
    {MPRE1 BLB PRE_N VDDP 0.5 0.13}
}

# sense amplifier: the StrongARM core in the lower band and the output latch
# flipped above it, the two sharing the VDDP tap.  Both bands are mirror images
# about the axis, with the set half of the latch on the right, and the NMOS and
# PMOS gates of each inverter share one poly across the channel.
set sense_w 8.0
set sense_axis 4.0

# a shape and its mirror image
proc sense_pair {layer x1 y1 x2 y2} {
    global sense_axis
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2 * $sense_axis - $x2}] $y1 [expr {2 * $sense_axis - $x1}] $y2
}

proc sense_mirror {x} {
    global sense_axis
    expr {2 * $sense_axis - $x}
}

# contact column on diffusion from y1 to y2, with its metal1 strap
proc sense_contact {type x y1 y2} {
    rect $type [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x - 0.08}] [expr {$y1 + 0.02}] [expr {$x + 0.08}] [expr {$y2 - 0.02}]
}

proc sense_poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

# via1 onto a poly contact; the metal1 pad alone must meet the minimum area
proc sense_via1 {x y {shift 0}} {
    rect m1 [expr {$x - 0.13}] [expr {$y + $shift - 0.18}] [expr {$x + 0.13}] [expr {$y + $shift + 0.18}]
    m2pad $x $y h
    rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc sense_tap {type y} {
    global sense_w
    set contact [dict get {psd psc nsd nsc} $type]
    rect m1 0 [expr {$y - 0.17}] $sense_w [expr {$y + 0.17}]
    rect $type 0.3 [expr {$y - 0.15}] [expr {$sense_w - 0.3}] [expr {$y + 0.15}]
    rect $contact 0.37 [expr {$y - 0.08}] [expr {$sense_w - 0.37}] [expr {$y + 0.08}]
}

fresh sense_amp

# core columns, left half, from the axis out: input gate, drain, latch gate,
# out_bl, then the precharge devices of the PMOS row
set column {}
foreach k {0 1 2 3 4 5 6 7} { lappend column [expr {3.58 - 0.4 * $k}] }
lassign $column x_in x_drain x_latch x_out x_pre0 x_vdd x_pre2 x_pdrain

# core heights
# se and the drains run below the latch node tracks, and those two swap over
# the axis, so that out_bl and out_blb couple alike to se and the drains.  An
# uneven coupling of 0.1 to 0.6 fF was enough to decide the latch on its own.
set y_tail 0.66
set y_ntop 3.15
set y_mnl [expr {$y_ntop - 1.0}]
set y_input 3.40
set y_se 3.81
set y_drains 4.23
set y_out_low 4.65
set y_out_high 5.25
set y_pgate 5.67
set y_pbot 5.92
set y_vddp 7.02

# rails
sense_tap psd 0.17
sense_tap nsd $y_vddp

# tail: a 0.5 um tongue of the tail diffusion below the axis, gated in poly
rect ndiff 3.75 $y_tail 4.25 $y_mnl
rect ndc 3.92 0.73 4.08 0.89
rect m1 3.92 0.2 4.08 0.94
rect poly 3.57 1.06 4.43 1.19
sense_poly_contact 4.47 1.125
sense_via1 4.47 1.125
rect m2 3.85 1.005 4.57 1.245
via2 $sense_axis 1.125 h
rect m3 3.9 1.125 4.1 $y_se
via2 $sense_axis $y_se h

# nmos strip: out_bl, n-latch, drain_bl, input pair, tail, mirrored
set input_w {BL 1.5 BLB 1.5}
sense_pair ndiff [expr {$x_out - 0.15}] $y_mnl [expr {$x_drain + 0.15}] $y_ntop
foreach x [list $x_out [sense_mirror $x_out]] {
    sense_contact ndc $x $y_mnl $y_ntop
}
foreach net {BL BLB} x1 [list [expr {$x_drain - 0.15}] $sense_axis] x2 [list $sense_axis [sense_mirror [expr {$x_drain - 0.15}]]] {
    rect ndiff $x1 [expr {$y_ntop - [dict get $input_w $net]}] $x2 $y_ntop
}
foreach x [list $x_drain [sense_mirror $x_drain]] net {BL BLB} {
    sense_contact ndc $x [expr {$y_ntop - [dict get $input_w $net] + 0.1}] $y_ntop
    rect m1 [expr {$x - 0.08}] [expr {$y_ntop - 0.1}] [expr {$x + 0.08}] $y_drains
    via1 $x $y_drains h
}
foreach x [list $x_in [sense_mirror $x_in]] net {BL BLB} {
    rect poly [expr {$x - 0.1}] [expr {$y_ntop - [dict get $input_w $net] - 0.18}] [expr {$x + 0.1}] $y_input
    sense_poly_contact $x $y_input
    sense_via1 $x $y_input -0.03
    rect m2 [expr {$x - 0.1}] 2.78 [expr {$x + 0.1}] 3.5
    pin $net m2 $x $y_input
}

# pmos strip: drain_bl, precharge pair, out_bl, p-latch, VDDP, mirrored
sense_pair pdiff [expr {$x_pdrain - 0.15}] $y_pbot [expr {$x_out + 0.15}] [expr {$y_pbot + 0.4}]
sense_pair pdiff [expr {$x_out - 0.15}] $y_pbot [expr {$x_drain + 0.15}] [expr {$y_pbot + 0.6}]
foreach x [list $x_pdrain $x_vdd] {
    foreach side [list $x [sense_mirror $x]] { sense_contact pdc $side $y_pbot [expr {$y_pbot + 0.4}] }
}
foreach x [list $x_out $x_drain] {
    foreach side [list $x [sense_mirror $x]] { sense_contact pdc $side $y_pbot [expr {$y_pbot + 0.6}] }
}
foreach x [list $x_vdd $x_drain] {
    sense_pair m1 [expr {$x - 0.08}] [expr {$y_pbot + 0.02}] [expr {$x + 0.08}] $y_vddp
}
foreach x [list $x_pdrain [sense_mirror $x_pdrain]] {
    rect m1 [expr {$x - 0.08}] $y_drains [expr {$x + 0.08}] [expr {$y_pbot + 0.38}]
    via1 $x $y_drains h
}
sense_pair m2 [expr {$x_pdrain - 0.15}] [expr {$y_drains - 0.1}] [expr {$x_drain + 0.15}] [expr {$y_drains + 0.1}]

# out_bl runs straight from the NMOS to the PMOS drain
sense_pair m1 [expr {$x_out - 0.08}] [expr {$y_mnl + 0.02}] [expr {$x_out + 0.08}] [expr {$y_pbot + 0.58}]

# precharge gates, contacted below the PMOS row and dropped to the se track
foreach x [list $x_pre0 $x_pre2] {
    foreach side [list $x [sense_mirror $x]] {
        rect poly [expr {$side - 0.065}] $y_pgate [expr {$side + 0.065}] [expr {$y_pbot + 0.58}]
        sense_poly_contact $side $y_pgate
        rect m1 [expr {$side - 0.08}] $y_se [expr {$side + 0.08}] $y_pgate
        via1 $side $y_se h
    }
}
rect m2 [expr {$x_pre2 - 0.15}] [expr {$y_se - 0.1}] [sense_mirror [expr {$x_pre2 - 0.15}]] [expr {$y_se + 0.1}]
pin SE m2 $sense_axis $y_se

# latch gates shared in poly between the rows and contacted on the upper
# track, whose pads lean away from the vias below
foreach x [list $x_latch [sense_mirror $x_latch]] {
    rect poly [expr {$x - 0.1}] [expr {$y_mnl - 0.18}] [expr {$x + 0.1}] [expr {$y_pbot - 0.16}]
    rect poly [expr {$x - 0.065}] [expr {$y_pbot - 0.26}] [expr {$x + 0.065}] [expr {$y_pbot + 0.78}]
    sense_poly_contact $x $y_out_high
    sense_via1 $x $y_out_high 0.03
}
foreach x [list $x_out [sense_mirror $x_out]] { via1 $x $y_out_low h }

# latch node tracks: out_bl leaves its drains on the lower track and crosses
# to the upper one over the axis on metal3, out_blb steps down on metal2
rect m2 [expr {$x_out - 0.15}] [expr {$y_out_low - 0.1}] 3.69 [expr {$y_out_low + 0.1}]
via2 3.54 $y_out_low h
rect m3 3.44 [expr {$y_out_low - 0.15}] 3.64 [expr {$y_out_high + 0.1}]
rect m3 3.44 [expr {$y_out_high - 0.1}] 4.56 [expr {$y_out_high + 0.1}]
via2 4.46 $y_out_high h
rect m2 4.31 [expr {$y_out_high - 0.1}] [expr {[sense_mirror $x_latch] + 0.15}] [expr {$y_out_high + 0.1}]
rect m2 [expr {$x_latch - 0.15}] [expr {$y_out_high - 0.1}] 4.1 [expr {$y_out_high + 0.1}]
rect m2 3.9 [expr {$y_out_low - 0.1}] 4.1 [expr {$y_out_high + 0.1}]
rect m2 3.9 [expr {$y_out_low - 0.1}] [expr {[sense_mirror $x_out] + 0.15}] [expr {$y_out_low + 0.1}]

# latch band, set half: VSS, stack, bit, VSS in the NMOS row and pull_set,
# bit, pull_set, VDDP in the PMOS row, under the gates out_bl, bit_n and rst.
# The clear half is its mirror image without the rst device.
set y_lp 7.75
set y_lp_top 8.05
set y_gate 8.30
set y_bit_n 8.72
set y_jog 9.14
set y_bit 9.56
set y_ln 9.81
set y_ln_top 10.11
set y_vss 10.60
set latch {}
foreach k {0 1 2 3 4 5 6} { lappend latch [expr {4.82 + 0.4 * $k}] }
lassign $latch x_c0 x_out_gate x_c1 x_cross_gate x_c2 x_rst_gate x_c3

sense_tap psd $y_vss
rect nwell 0 [expr {$y_pbot - 0.31}] $sense_w [expr {$y_lp_top + 0.31}]
rect pdiff [expr {$x_c0 - 0.15}] $y_lp [expr {$x_c3 + 0.15}] $y_lp_top
rect ndiff [expr {$x_c0 - 0.15}] $y_ln [expr {$x_c3 + 0.15}] $y_ln_top
rect pdiff [sense_mirror [expr {$x_c2 + 0.15}]] $y_lp [sense_mirror [expr {$x_c0 - 0.15}]] $y_lp_top
rect ndiff [sense_mirror [expr {$x_c2 + 0.15}]] $y_ln [sense_mirror [expr {$x_c0 - 0.15}]] $y_ln_top

# pmos contacts: pull_set joined behind the row, bit to the channel
foreach x [list $x_c0 $x_c1 $x_c2 $x_c3] { sense_contact pdc $x $y_lp $y_lp_top }
foreach x [list $x_c0 $x_c1 $x_c2] { sense_contact pdc [sense_mirror $x] $y_lp $y_lp_top }
rect m1 [expr {$x_c0 - 0.08}] [expr {$y_vddp + 0.4}] [expr {$x_c2 + 0.08}] [expr {$y_vddp + 0.56}]
foreach x [list $x_c0 $x_c2] { rect m1 [expr {$x - 0.08}] [expr {$y_vddp + 0.4}] [expr {$x + 0.08}] [expr {$y_lp + 0.1}] }
foreach x [list $x_c3 [sense_mirror $x_c0] [sense_mirror $x_c2]] {
    rect m1 [expr {$x - 0.08}] $y_vddp [expr {$x + 0.08}] [expr {$y_lp_top - 0.02}]
}
sense_pair m1 [expr {$x_c1 - 0.08}] [expr {$y_lp + 0.02}] [expr {$x_c1 + 0.08}] [expr {$y_jog + 0.08}]

# nmos contacts: VSS to the rail, bit and bit_n to the channel
foreach x [list $x_c0 $x_c2 $x_c3] { sense_contact ndc $x $y_ln $y_ln_top }
foreach x [list $x_c0 $x_c2] { sense_contact ndc [sense_mirror $x] $y_ln $y_ln_top }
foreach x [list $x_c0 $x_c3 [sense_mirror $x_c0]] {
    rect m1 [expr {$x - 0.08}] [expr {$y_ln + 0.02}] [expr {$x + 0.08}] $y_vss
}
sense_pair m1 [expr {$x_c2 - 0.08}] [expr {$y_jog - 0.08}] [expr {$x_c2 + 0.08}] [expr {$y_ln_top - 0.02}]
sense_pair m1 [expr {$x_c1 - 0.08}] [expr {$y_jog - 0.08}] [expr {$x_c2 + 0.08}] [expr {$y_jog + 0.08}]

# gates
foreach x [list $x_out_gate $x_cross_gate $x_rst_gate [sense_mirror $x_out_gate] [sense_mirror $x_cross_gate]] {
    rect poly [expr {$x - 0.065}] [expr {$y_lp - 0.18}] [expr {$x + 0.065}] [expr {$y_ln_top + 0.18}]
}
foreach x [list $x_out_gate [sense_mirror $x_out_gate]] {
    sense_poly_contact $x $y_gate
    sense_via1 $x $y_gate -0.03
    via2 $x $y_gate h
    rect m2 [expr {$x - 0.1}] [expr {$y_gate - 0.72}] [expr {$x + 0.1}] [expr {$y_gate + 0.1}]
}
sense_poly_contact $x_rst_gate $y_gate
sense_via1 $x_rst_gate $y_gate
rect m2 [expr {$x_rst_gate - 0.15}] [expr {$y_gate - 0.1}] [expr {$x_c3 + 0.3}] [expr {$y_gate + 0.1}]
pin RST m2 $x_rst_gate $y_gate

# cross-coupling: bit to the clear half on the lower track, bit_n to the set
# half on the upper one
sense_poly_contact [sense_mirror $x_cross_gate] $y_bit
sense_via1 [sense_mirror $x_cross_gate] $y_bit 0.02
via1 $x_c2 $y_bit h
rect m2 [expr {[sense_mirror $x_cross_gate] - 0.15}] [expr {$y_bit - 0.1}] [expr {$x_c2 + 0.15}] [expr {$y_bit + 0.1}]
pin BIT m2 $sense_axis $y_bit
sense_poly_contact $x_cross_gate $y_bit_n
sense_via1 $x_cross_gate $y_bit_n -0.03
via1 [sense_mirror $x_c1] $y_bit_n h
rect m2 [expr {[sense_mirror $x_c1] - 0.15}] [expr {$y_bit_n - 0.1}] [expr {$x_cross_gate + 0.15}] [expr {$y_bit_n + 0.1}]

# out_bl and out_blb rise from their latch gates in the core to the latch band
foreach x [list [sense_mirror $x_latch] $x_latch] {
    via2 $x $y_out_high h
    rect m3 [expr {$x - 0.1}] [expr {$y_out_high - 0.15}] [expr {$x + 0.1}] [expr {$y_gate + 0.15}]
}

# VSS rails joined at the left edge
via1 0.2 0.17
via1 0.2 $y_vss
rect m2 0.1 0.17 0.3 $y_vss
pin VSS m1 0.2 0.17
pin VDDP m1 0.75 $y_vddp
save sense_amp
gds write sense_amp.gds

six_t replica_cell RWL
six_t dummy_cell VSS

# se_gen: three bands of rows, flattened into one cell.  The read path is at the
# bottom, the replica loop is flipped above it to share the VDDP tap, and the
# mode, precharge and hold logic sits on top, sharing the loop band's VSS tap.
# Nets cross between bands on metal3 at their own PMOS columns, which no other
# net uses in that band, and jog on metal4.
set se_gen_read_n {
    {MLN1 ENABLE_N RD VSS 0.3 0.13}
    {MLN2 VSS TMODE ENABLE_N 0.3 0.13}
    {MLN VSS ENABLE_N ENABLE 0.6 0.13}
    {MB1N VSS TRIP_X TRIP_N 0.3 0.13}
    {MB2N TRIP TRIP_N VSS 0.9 0.13}
    {MTN TRIP_X RBL VSS 0.6 0.13}
    {MSN2 VSS ENABLE SE_X 2 0.13}
    {MSN1 SE_X TRIP_X SE_N 2 0.13}
    {MSN1 SE_N TRIP_X SE_X 2 0.13}
    {MSN2 SE_X ENABLE VSS 2 0.13}
    {MEN VSS SE_N SE 1.5 0.13}
    {MEN SE SE_N VSS 1.5 0.13}
}
set se_gen_read_p {
    {MLP1 VDDP RD ENABLE_1 0.6 0.13}
    {MLP2 ENABLE_1 TMODE ENABLE_N 0.6 0.13}
    {MLP ENABLE ENABLE_N VDDP 0.6 0.13}
    {MB1P VDDP TRIP_X TRIP_N 1.2 0.13}
    {MB2P TRIP TRIP_N VDDP 1.2 0.13}
    {MTP VDDP RBL TRIP_X 4 0.13 2}
    {MSP1 SE_N TRIP_X VDDP 1 0.13}
    {MSP2 VDDP ENABLE SE_N 1 0.13}
    {MEP VDDP SE_N SE 8 0.13 4}
}

# loop band: RBLOK detector, PRE_RING gate, RING_N gate, RING gate, RING delay
set se_gen_loop_n {
    {MKN2 VSS RBL RBLOK_X 0.9 0.13}
    {MKN1 RBLOK_X RBL RBLOK_N 0.9 0.13}
    {MKN3 VDDP RBLOK_N RBLOK_X 1.5 0.13}
    {MON VSS RBLOK_N RBLOK 0.6 0.13}
    {MPN3 VSS RBLOK PRE_RING 0.6 0.13}
    {MPN2 PRE_RING RWL VSS 0.3 0.13}
    {MPN1 VSS RING PRE_RING 0.3 0.13}
    {MPN4 PRE_RING TMODE_N VSS 0.3 0.13}
    {MAN3 VSS TMODE SET_2 1.2 0.13}
    {MAN2 SET_2 RBLOK SET_1 1.2 0.13}
    {MAN1 SET_1 RPRE_N RING_N 1.2 0.13}
    {MAN4 RING_N RING VSS 0.3 0.13}
    {MCN3 VSS RING_N RING 0.3 0.13}
    {MCN2 RING TMODE_N VSS 0.3 0.13}
    {MCN1 VSS SE RING 1.2 0.13}
    {MU1N RING_B RING VSS 0.45 0.13}
    {MU2N VSS RING_B RING_D 0.9 0.13}
}
set se_gen_loop_p {
    {MKP2 VDDP RBL RBLOK_Y 0.9 0.13}
    {MKP1 RBLOK_Y RBL RBLOK_N 0.9 0.13}
    {MKP3 VSS RBLOK_N RBLOK_Y 0.15 0.13}
    {MOP VDDP RBLOK_N RBLOK 1.2 0.13}
    {MPP4 VDDP TMODE_N PRE_0 3 0.13}
    {MPP1 PRE_0 RING PRE_1 1.5 0.13}
    {MPP2 PRE_1 RBLOK PRE_2 1.5 0.13}
    {MPP3 PRE_2 RWL PRE_RING 1.5 0.13}
    {MAP2 VDDP RBLOK SET_3 0.6 0.13}
    {MAP3 SET_3 RPRE_N VDDP 0.6 0.13}
    {MAP1 VDDP TMODE SET_3 0.6 0.13}
    {MAP4 SET_3 RING RING_N 0.6 0.13}
    {MCP3 RING RING_N RESET_2 2.4 0.13}
    {MCP2 RESET_2 TMODE_N RESET_1 2.4 0.13}
    {MCP1 RESET_1 SE VDDP 2.4 0.13}
    {MU1P VDDP RING RING_B 0.9 0.13}
    {MU2P VDDP RING_B RING_D 1.8 0.13}
}

# control band: hold latch, PRE and TMODE_N inverters, RWLEN select
set se_gen_control_n {
    {MHN2 VSS TMODE HOLD_1 1.5 0.13}
    {MHN1 HOLD_1 PRE_RING RPRE_N 1.5 0.13}
    {MHN3 RPRE_N TMODE_N HOLD_2 1.2 0.13}
    {MHN4 HOLD_2 PRE VSS 1.2 0.13}
    {MRN VSS PRE_N PRE 0.6 0.13}
    {MMN TMODE_N TMODE VSS 0.9 0.13}
    {MXN1 WLEN TMODE_N RWLEN 1 0.13}
    {MXN2 RWLEN TMODE RING_D 1 0.13}
}
set se_gen_control_p {
    {MHP2 VDDP PRE_RING HOLD_3 2 0.13}
    {MHP3 HOLD_3 TMODE_N RPRE_N 2 0.13}
    {MHP4 RPRE_N PRE HOLD_3 2 0.13}
    {MHP1 HOLD_3 TMODE VDDP 2 0.13}
    {MRP VDDP PRE_N PRE 1.2 0.13}
    {MMP TMODE_N TMODE VDDP 1.8 0.13}
    {MXP1 WLEN TMODE RWLEN 1 0.13}
    {MXP2 RWLEN TMODE_N RING_D 1 0.13}
}

# contacted columns of each net in a row drawn by row_cell with sharing on,
# following its placement step by step
proc se_gen_columns {devices} {
    set columns [dict create]
    set x 0.8
    set previous {}
    foreach device [expand $devices 1] {
        lassign $device name s g d w l
        if {$previous ne {}} {
            lassign $previous last_net last_x
            if {$d eq $last_net && $s ne $last_net} { lassign [list $d $s] s d }
            if {$s eq $last_net} { set x $last_x }
        }
        set pitch [fit [expr {max(0.46, 0.22 + $l / 2.0)}]]
        set xs [fit $x]
        set xg [fit [expr {$x + $pitch}]]
        set xd [fit [expr {$x + 2 * $pitch}]]
        dict lappend columns $s $xs
        dict lappend columns $d $xd
        if {!($previous ne {} && [lindex $previous 2] eq $name && [lindex $previous 3] eq $g
                && $xs == [lindex $previous 1])} {
            dict lappend columns $g $xg
        }
        set x [expr {$xd + 0.15 + 0.25 + 0.15}]
        set previous [list $d $xd $name $g]
    }
    return $columns
}

foreach band {read loop control} {
    row_cell se_gen_$band {} VSS VDDP [set se_gen_${band}_n] [set se_gen_${band}_p] {} {} \
        [dict create share 1 pull 1 rail [expr {$band eq "control" ? "full" : "short"}]]
    set se_gen_cols($band) [se_gen_columns [set se_gen_${band}_p]]
    lassign $port_at(se_gen_$band,size) se_gen_w($band) se_gen_h($band)
}

# band origins; the loop band is flipped about its origin
proc se_gen_x {band x} {
    global se_gen_x0
    fit [expr {$se_gen_x0($band) + $x}]
}

proc se_gen_y {band y} {
    global se_gen_y0
    fit [expr {$band eq "loop" ? $se_gen_y0($band) - $y : $se_gen_y0($band) + $y}]
}

proc se_gen_track {band net} {
    global port_at
    se_gen_y $band [lindex $port_at(se_gen_$band,$net) 1]
}

# the nearest pair of PMOS columns of net in two bands
proc se_gen_pair {net one two} {
    global se_gen_cols
    set best {}
    foreach a [dict get $se_gen_cols($one) $net] {
        foreach b [dict get $se_gen_cols($two) $net] {
            set xa [se_gen_x $one $a]
            set xb [se_gen_x $two $b]
            if {$best eq {} || abs($xa - $xb) < abs([lindex $best 0] - [lindex $best 1])} {
                set best [list $xa $xb]
            }
        }
    }
    return $best
}

proc se_gen_cross {net one two jog} {
    lassign [se_gen_pair $net $one $two] xa xb
    set ya [se_gen_track $one $net]
    set yb [se_gen_track $two $net]
    if {$xa == $xb} {
        rect m3 [expr {$xa - 0.1}] [expr {min($ya, $yb)}] [expr {$xa + 0.1}] [expr {max($ya, $yb)}]
        return
    }
    rect m3 [expr {$xa - 0.1}] [expr {min($ya, $jog)}] [expr {$xa + 0.1}] [expr {max($ya, $jog)}]
    via3 $xa $jog
    rect m4 [expr {min($xa, $xb) - 0.1}] [expr {$jog - 0.1}] [expr {max($xa, $xb) + 0.1}] [expr {$jog + 0.1}]
    via3 $xb $jog
    rect m3 [expr {$xb - 0.1}] [expr {min($yb, $jog)}] [expr {$xb + 0.1}] [expr {max($yb, $jog)}]
}

# RBL runs straight up from the trip inverter to the detector, and RPRE_N
# straight up from the hold latch to the RING_N gate
set se_gen_x0(read) 0.0
set se_gen_x0(loop) [fit [expr {[lindex [dict get $se_gen_cols(read) RBL] 0] - [lindex [dict get $se_gen_cols(loop) RBL] 0]}]]
set se_gen_x0(control) [fit [expr {$se_gen_x0(loop) + [lindex [dict get $se_gen_cols(loop) RPRE_N] 0] - [lindex [dict get $se_gen_cols(control) RPRE_N] 0]}]]
set se_gen_shift [fit [expr {0.6 - min($se_gen_x0(read), $se_gen_x0(loop), $se_gen_x0(control))}]]
foreach band {read loop control} { set se_gen_x0($band) [fit [expr {$se_gen_x0($band) + $se_gen_shift}]] }
set y_vddp [lindex $port_at(se_gen_read,rails) 1]
set se_gen_y0(read) 0.0
set se_gen_y0(loop) [fit [expr {$y_vddp + [lindex $port_at(se_gen_loop,rails) 1]}]]
set se_gen_y0(control) [fit [expr {$se_gen_y0(loop) - 0.34}]]
set y_vss [fit [expr {$se_gen_y0(control) + 0.17}]]
set y_top [se_gen_y control [lindex $port_at(se_gen_control,rails) 1]]
set se_gen_right 0.0
foreach band {read loop control} {
    set se_gen_right [expr {max($se_gen_right, $se_gen_x0($band) + $se_gen_w($band))}]
}
set se_gen_right [fit $se_gen_right]

fresh se_gen_bands
getcell se_gen_read child 0 0 parent $se_gen_x0(read)um 0um
getcell se_gen_loop v child 0 0 parent $se_gen_x0(loop)um $se_gen_y0(loop)um
getcell se_gen_control child 0 0 parent $se_gen_x0(control)um $se_gen_y0(control)um

# the VDDP taps coincide, and the well must enclose them where only one band is drawn
rect nwell 0 [expr {$y_vddp - 0.6}] $se_gen_right [expr {$y_vddp + 0.6}]

# crossings
se_gen_cross RBL read loop 0
se_gen_cross SE read loop [expr {$y_vddp - 0.45}]
se_gen_cross TMODE read loop [expr {$y_vddp + 0.45}]
se_gen_cross RPRE_N loop control 0
foreach net {PRE_RING TMODE_N TMODE RING_D} jog {-1.1 -0.55 0.55 1.1} {
    se_gen_cross $net loop control [expr {$y_vss + $jog}]
}

# VSS rails joined at the left edge, VDDP rails at the right
foreach y [list 0.17 $y_vddp $y_vss] bands {read {read loop} {loop control}} {
    set x [tcl::mathfunc::min {*}[lmap band $bands {set se_gen_x0($band)}]]
    rect m1 0 [expr {$y - 0.17}] [expr {$x + 0.3}] [expr {$y + 0.17}]
}
via1 0.2 0.17
via1 0.2 $y_vss
rect m2 0.1 0.17 0.3 $y_vss
set x_strap [fit [expr {$se_gen_right + 0.3}]]
foreach y [list $y_vddp $y_top] x [list $se_gen_x0(read) $se_gen_x0(control)] {
    rect m1 $x [expr {$y - 0.17}] [expr {$x_strap + 0.13}] [expr {$y + 0.17}]
    via1 $x_strap $y
}
rect m2 [expr {$x_strap - 0.1}] $y_vddp [expr {$x_strap + 0.1}] $y_top

file delete -force se_gen.mag
flatten se_gen
load se_gen
foreach band {read loop control} nets {{RBL TRIP RD SE} {RWL RBLOK} {WLEN PRE_N TMODE RWLEN RPRE_N}} {
    foreach net $nets {
        pin $net m2 [se_gen_x $band [expr {[lindex $port_at(se_gen_$band,$net) 0] + 0.02}]] [se_gen_track $band $net]
    }
}
pin VSS m1 0.15 0.17
pin VDDP m1 0.15 $y_vddp
save se_gen
gds write se_gen.gds

# trim load, sizes as in cells/trim_load.sch
set trim_switch_w 0.6
set trim_junction_w 0.15
set trim_junctions 4
set trim_cap_w 2.0
set trim_cap_l 1.5
set trim_hold_w 0.3

# switches first, next to the RBL edge, so that RBL carries little wire of its own
set trim_n {}
set trim_p {}
set loads {}
set holds {}
foreach load {A B C} bit {T0 T1 T1} {
    lappend trim_n [list MS${load}N RBL $bit LOAD_$load $trim_switch_w 0.13]
    lappend trim_p [list MS${load}P RBL ${bit}_N LOAD_$load $trim_switch_w 0.13]
    for {set k 0} {$k < $trim_junctions} {incr k} {
        lappend loads [list MJ$load$k LOAD_$load VSS VSS $trim_junction_w 0.13]
    }
    lappend loads [list MC$load VSS LOAD_$load VSS $trim_cap_w $trim_cap_l]
    lappend holds [list MH$load VDDP $bit LOAD_$load $trim_hold_w 0.13]
}
lappend trim_n {MI0N T0_N T0 VSS 0.3 0.13} {MI1N T1_N T1 VSS 0.3 0.13} {*}$loads
lappend trim_p {MI0P T0_N T0 VDDP 0.45 0.13} {MI1P T1_N T1 VDDP 0.45 0.13} {*}$holds
row_cell trim_load {RBL T0 T1 VDDP VSS} VSS VDDP $trim_n $trim_p {RBL}

# RBL precharge device of the replica column
set rbl_pre_w 3.0
row_cell rbl_pre {RBL RPRE_N VDDP} VSS VDDP {} [list [list MPRE RBL RPRE_N VDDP $rbl_pre_w 0.13]] {RBL}

# replica column: replica cells at the bottom next to the trim load, dummies
# above, every other cell flipped so that rails and wells are shared
set replica_cells 8
set column_cells 16

fresh replica_col
for {set k 0} {$k < $column_cells} {incr k} {
    set y [expr {$k * $cell_h}]
    box 0um ${y}um 0um ${y}um
    getcell [expr {$k < $replica_cells ? "replica_cell" : "dummy_cell"}] {*}[expr {$k % 2 ? "v" : ""}]
}
set top [expr {$column_cells * $cell_h}]

# VSS and RWL straps on the left
rect m2 -1.0 0 -0.8 $top
for {set k 0} {$k <= $column_cells} {incr k 2} {
    set y [expr {$k * $cell_h}]
    rect m1 -1.05 [expr {max(0, $y - 0.34)}] 0 [expr {min($top, $y + 0.34)}]
    via1 -0.9 [expr {$y == 0 ? 0.17 : ($y == $top ? $top - 0.17 : $y)}]
}
rect m2 -0.45 0 -0.25 [expr {$replica_cells * $cell_h}]
for {set k 0} {$k < $replica_cells} {incr k} {
    set y [expr {$k * $cell_h + ($k % 2 ? $cell_h - 1.22 : 1.22)}]
    rect m1 -0.5 [expr {$y - 0.08}] 0 [expr {$y + 0.08}]
    via1 -0.35 $y
}

# trim load and RBL precharge on the right, RBL crossing on metal3
lassign $port_at(trim_load,size) trim_w trim_h
lassign $port_at(rbl_pre,size) pre_w pre_h
set right 6.0
box ${right}um 0um ${right}um 0um
getcell trim_load
set pre_y [fit [expr {$trim_h + 1.0}]]
box ${right}um ${pre_y}um ${right}um ${pre_y}um
getcell rbl_pre
rect m1 $cell_w 0 $right 0.34
foreach cell {trim_load rbl_pre} y0 [list 0 $pre_y] {
    set y [expr {$y0 + [lindex $port_at($cell,RBL) 1]}]
    rect m2 [expr {$right - 0.45}] [expr {$y - 0.1}] [expr {$right + 0.3}] [expr {$y + 0.1}]
    via2 [expr {$right - 0.25}] $y h
    via2 0.4 $y
    rect m3 0.3 [expr {$y - 0.1}] [expr {$right - 0.15}] [expr {$y + 0.1}]
}
set strap [fit [expr {$right + max($trim_w, $pre_w) + 0.6}]]
rect m2 [expr {$strap - 0.1}] [expr {$trim_h - 0.34}] [expr {$strap + 0.1}] [expr {$pre_y + $pre_h}]
foreach y [list [expr {$trim_h - 0.17}] [expr {$pre_y + $pre_h - 0.17}]] {
    rect m1 $right [expr {$y - 0.17}] [expr {$strap + 0.13}] [expr {$y + 0.17}]
    via1 $strap $y
}

# column pins, on parent metal over the children's tracks
rect m2 0.3 [expr {$top - 1.2}] 0.5 [expr {$top - 0.8}]
pin RBL m2 0.4 [expr {$top - 1.0}]
pin RWL m2 -0.35 1.0
rect m2 3.5 [expr {$top - 1.2}] 3.7 [expr {$top - 0.8}]
pin VDDA m2 3.6 [expr {$top - 1.0}]
pin VSS m2 -0.9 1.0
pin VDDP m2 $strap [expr {$trim_h}]
foreach cell {trim_load trim_load rbl_pre} net {T0 T1 RPRE_N} y0 [list 0 0 $pre_y] {
    lassign $port_at($cell,$net) x y
    set x [expr {$right + $x}]
    set y [expr {$y0 + $y}]
    rect m2 $x [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    pin $net m2 [expr {$x + 0.15}] $y
}
save replica_col
gds write replica_col.gds

quit -noprompt
