# Painting: absolute shapes from the placement, the tool's own rule check
# (same spacing table, whole cell, with source lines), then Magic paint,
# labels and ports.

namespace eval vtr::paint {}

proc vtr::paint::shift {s x} {
    lset s 4 [expr {[lindex $s 4] + $x}]
    lset s 6 [expr {[lindex $s 6] + $x}]
    return $s
}

# All shapes of the placed cell: list of {shape line}.
proc vtr::paint::absolute {T C E segs X W} {
    set out {}
    dict for {n r} $E {
        set x [dict get $X $n]
        foreach s [dict get $r shapes] { lappend out [list [shift $s $x] [dict get $r line]] }
    }
    foreach sg $segs {
        lassign $sg a adx b bdx y hw paint cl net line
        set xa [expr {[dict get $X $a] + $adx}]; set xb [expr {[dict get $X $b] + $bdx}]
        set x1 [expr {min($xa, $xb) - $hw}]; set x2 [expr {max($xa, $xb) + $hw}]
        lappend out [list [list $paint $cl $net -1 $x1 [expr {$y - $hw}] $x2 [expr {$y + $hw}]] $line]
    }
    # rails: met1 strap, li1 strap, one mcon per site
    set site [dict get $T site_w]
    set h [expr {[dict get $T geom mcon] / 2}]
    dict for {net r} [dict get $T rails] {
        set y [dict get $r y]
        set m [dict get $r met1_hw]; set l [dict get $r li_hw]
        lappend out [list [list metal1 met1 $net -1 0 [expr {$y - $m}] $W [expr {$y + $m}]] 0]
        lappend out [list [list locali li $net -1 0 [expr {$y - $l}] $W [expr {$y + $l}]] 0]
        for {set x [expr {$site / 2}]} {$x < $W} {incr x $site} {
            lappend out [list [list mcon mcon $net -1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]] 0]
        }
    }
    return $out
}

# The tool's own check of the placed cell against its spacing table and the
# cell edges: a failure names the source lines of both shapes.
proc vtr::paint::selfcheck {T C A W} {
    set errs {}
    set n [llength $A]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $A $i] sa la
        if {[lindex $sa 1] eq "-"} continue
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $A $j] sb lb
            if {[lindex $sb 1] eq "-"} continue
            foreach r [vtr::compact::rules $T [lindex $sa 1] [lindex $sb 1]] {
                lassign $r name s ex
                lassign [lrange $sa 4 7] ax1 ay1 ax2 ay2
                lassign [lrange $sb 4 7] bx1 by1 bx2 by2
                set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
                set gap [expr {max($dx, $dy)}]
                if {$dx > 0 && $dy > 0} { set gap [expr {sqrt($dx*$dx + $dy*$dy)}] }
                # one net (or one island) may touch or overlap
                if {[vtr::compact::exempt $ex $sa $sb] && ($gap <= 0 || $ex eq "island")} continue
                if {$gap < $s && $ex eq "net" && [vtr::compact::exempt $ex $sa $sb] && [bridged $A $sa $sb]} continue
                if {$gap < $s} {
                    lappend errs "$name: [lindex $sa 1] of net [lindex $sa 2] (line $la, [um [lrange $sa 4 7]]) and [lindex $sb 1] of net [lindex $sb 2] (line $lb, [um [lrange $sb 4 7]]) are [expr {$gap/1000.0}] um apart, need [expr {$s/1000.0}]"
                }
            }
        }
    }
    foreach a $A {
        lassign $a s l
        if {[lindex $s 1] eq "-" || $l == 0} continue
        foreach ed [dict get $T edge] {
            lassign $ed name layer m
            if {[lindex $s 1] ne $layer} continue
            if {[lindex $s 4] < $m || [lindex $s 6] > $W - $m} {
                lappend errs "$name: [lindex $s 1] of net [lindex $s 2] (line $l) is closer than [expr {$m/1000.0}] um to the cell edge"
            }
        }
    }
    return $errs
}

# Two shapes of one net with a gap between them: is the gap filled by a
# third shape of the net on that layer (so that the merged polygon has no notch)?
proc vtr::paint::bridged {A sa sb} {
    lassign [lrange $sa 4 7] ax1 ay1 ax2 ay2
    lassign [lrange $sb 4 7] bx1 by1 bx2 by2
    set gx1 [expr {min($ax2, $bx2)}]; set gx2 [expr {max($ax1, $bx1)}]
    set gy1 [expr {min($ay2, $by2)}]; set gy2 [expr {max($ay1, $by1)}]
    if {$gx1 > $gx2} { set gx1 [expr {max($ax1, $bx1)}]; set gx2 [expr {min($ax2, $bx2)}] }
    if {$gy1 > $gy2} { set gy1 [expr {max($ay1, $by1)}]; set gy2 [expr {min($ay2, $by2)}] }
    foreach a $A {
        set c [lindex $a 0]
        if {[lindex $c 1] ne [lindex $sa 1] || [lindex $c 2] ne [lindex $sa 2]} continue
        lassign [lrange $c 4 7] cx1 cy1 cx2 cy2
        if {$cx1 <= $gx1 && $cx2 >= $gx2 && $cy1 <= $gy1 && $cy2 >= $gy2} { return 1 }
    }
    return 0
}

proc vtr::paint::um {r} { join [lmap v $r {format %.3f [expr {$v / 1000.0}]}] " " }

proc vtr::paint::rect {x1 y1 x2 y2} {
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
}

# Paint the placed cell into the current Magic cell.
proc vtr::paint::magic {T C A W} {
    set H [dict get $T height]
    # wells
    dict for {side wd} [dict get $T well] {
        set xo [dict get $wd xover]
        rect [expr {-$xo}] [dict get $wd y1] [expr {$W + $xo}] [dict get $wd y2]
        paint [dict get $wd layer]
    }
    # diffusion islands: one rectangle per island and side
    set isl {}
    foreach a $A {
        set s [lindex $a 0]
        if {[lindex $s 1] ne "diff"} continue
        lassign [lrange $s 4 7] x1 y1 x2 y2
        # one rectangle per diffusion run
        set key "[lindex $s 3],[expr {$y1 < $H / 2 ? "n" : "p"}]"
        if {[dict exists $isl $key]} {
            lassign [dict get $isl $key] a1 b1 a2 b2
            set x1 [expr {min($x1, $a1)}]; set x2 [expr {max($x2, $a2)}]
        }
        dict set isl $key [list $x1 $y1 $x2 $y2]
    }
    dict for {key r} $isl {
        set side [lindex [split $key ,] 1]
        rect {*}$r
        paint [dict get $T dev $side diff]
    }
    # then everything else in a fixed layer order
    set order {ndiff pdiff psubdiff nsubdiff mvndiff mvpdiff mvpsubdiff mvnsubdiff poly nfet pfethvt mvnmos mvpmos ndiffc pdiffc mvndiffc mvpdiffc psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont polycont locali mcon metal1}
    foreach layer $order {
        foreach a $A {
            set s [lindex $a 0]
            if {[lindex $s 0] ne $layer} continue
            rect {*}[lrange $s 4 7]
            paint $layer
        }
    }
}

# Label a port: text on layer over rect, with class and use.
proc vtr::paint::mkport {idx name r layer class use} {
    rect {*}$r
    label $name c $layer
    # address the label by name: rails, wells and pins overlap each other
    port $name make $idx
    port $name class $class
    port $name use $use
}

# Pins: the largest li1 rectangle of the pin's net that holds its point.
proc vtr::paint::pin_rect {T E X A pn at} {
    set en [lindex $at 0]
    lassign [vtr::size::point $T $E $at] dx y
    set x [expr {[dict get $X $en] + $dx}]
    lassign [dict get $T pin_xgrid] xo xp
    lassign [dict get $T pin_ygrid] yo yp
    set best {}; set ba -1
    # mcons of the net: a label over one would be cut down by Magic, so the
    # candidates are the li1 rectangles and their parts beside each mcon
    set cuts {}
    foreach a $A {
        set s [lindex $a 0]
        if {[lindex $s 1] eq "mcon" && [lindex $s 2] eq $pn} { lappend cuts [lrange $s 4 7] }
    }
    set cands {}
    foreach a $A {
        set s [lindex $a 0]
        if {[lindex $s 1] ne "li" || [lindex $s 2] ne $pn} continue
        set parts [list [lrange $s 4 7]]
        foreach c $cuts {
            lassign $c cx1 cy1 cx2 cy2
            set next {}
            foreach r $parts {
                lassign $r x1 y1 x2 y2
                if {$cx2 <= $x1 || $cx1 >= $x2 || $cy2 <= $y1 || $cy1 >= $y2} { lappend next $r; continue }
                if {$cy1 > $y1} { lappend next [list $x1 $y1 $x2 $cy1] }
                if {$cy2 < $y2} { lappend next [list $x1 $cy2 $x2 $y2] }
                if {$cx1 > $x1} { lappend next [list $x1 $y1 $cx1 $y2] }
                if {$cx2 < $x2} { lappend next [list $cx2 $y1 $x2 $y2] }
            }
            set parts $next
        }
        lappend cands {*}$parts
    }
    foreach r $cands {
        lassign $r x1 y1 x2 y2
        # the li1 rule minimum (li.1) keeps a label piece usable
        if {$x2 - $x1 < [dict get $T geom li_w] || $y2 - $y1 < [dict get $T geom li_w] / 2} continue
        # it must hold a point of the li1 pin grid
        set gx [expr {$xo + $xp * int(ceil(double($x1 - $xo) / $xp))}]
        set gy [expr {$yo + $yp * int(ceil(double($y1 - $yo) / $yp))}]
        if {$gx > $x2 || $gy > $y2} continue
        set ar [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$ar > $ba} { set ba $ar; set best [list $x1 $y1 $x2 $y2] }
    }
    set libest $best
    set best {}; set ba -1
    foreach a $A {
        set s [lindex $a 0]
        if {[lindex $s 1] ne "met1" || [lindex $s 2] ne $pn} continue
        lassign [lrange $s 4 7] x1 y1 x2 y2
        set gx [expr {$xo + $xp * int(ceil(double($x1 - $xo) / $xp))}]
        set gy [expr {$yo + $yp * int(ceil(double($y1 - $yo) / $yp))}]
        if {$gx > $x2 || $gy > $y2} continue
        set ar [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$ar > $ba} { set ba $ar; set best [list $x1 $y1 $x2 $y2] }
    }
    # a net that runs on met1 in the cell offers its met1 to the router (li1
    # under it is cut by mcons or covered by the met1 route)
    if {$best ne ""} { return [list $best metal1] }
    if {$libest ne ""} { return [list $libest locali] }
    vtr::fmt::fail "pin $pn: no li1 or met1 of net $pn holds a point of the pin grid"
}

proc vtr::paint::labels {T C E X A W} {
    set H [dict get $T height]
    set idx 1
    dict for {pn pd} [dict get $C pins] {
        set vtr::fmt::line [dict get $pd line]
        lassign [pin_rect $T $E $X $A $pn [dict get $pd at]] r layer
        mkport $idx $pn $r $layer [dict get $pd dir] signal
        incr idx
    }
    # named internal nets: a text (not a port) on the net's largest li1
    # shape, at a point clear of its mcons (Magic would cut the label down)
    foreach net [dict get $C labels] {
        set cuts {}; set lis {}
        foreach a $A {
            set s [lindex $a 0]
            if {[lindex $s 2] ne $net} continue
            if {[lindex $s 1] eq "mcon"} { lappend cuts [lrange $s 4 7] }
            if {[lindex $s 1] eq "li"} {
                lassign [lrange $s 4 7] x1 y1 x2 y2
                lappend lis [list [expr {($x2 - $x1) * ($y2 - $y1)}] $x1 $y1 $x2 $y2]
            }
        }
        set done 0
        foreach r [lsort -integer -decreasing -index 0 $lis] {
            lassign $r ar x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2 / 5 * 5}]; set y [expr {($y1 + $y2) / 2 / 5 * 5}]
            set free 1
            foreach c $cuts { lassign $c cx1 cy1 cx2 cy2; if {$x >= $cx1 && $x <= $cx2 && $y >= $cy1 && $y <= $cy2} { set free 0 } }
            if {!$free} continue
            rect $x $y $x $y
            label $net c locali
            set done 1; break
        }
        if {!$done} { vtr::fmt::fail "label $net: no li1 of the net clear of its mcons" }
    }
    # supplies: the met1 rails and the wells
    dict for {net r} [dict get $T rails] {
        set y [dict get $r y]; set m [dict get $r met1_hw]
        mkport $idx $net [list 0 [expr {$y - $m}] $W [expr {$y + $m}]] metal1 inout [expr {$net eq "VGND" ? "ground" : "power"}]
        port $net shape abutment
        incr idx
    }
    # a cell with a tap column (the tap cell, or a kept -keep latchup tap)
    # ties its wells to the rails: no separate body pins
    set hastap 0
    foreach e [dict get $C elems] { if {[dict get $e kind] eq "tap"} { set hastap 1 } }
    if {[dict get $C class] ne "welltap" && !$hastap} {
        dict for {net side} [dict get $T body] {
            set wd [dict get $T well $side]
            mkport $idx $net [list 0 [dict get $wd y1] $W [dict get $wd y2]] [dict get $wd layer] inout [expr {$side eq "n" ? "ground" : "power"}]
            incr idx
        }
    }
}
