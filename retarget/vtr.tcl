# versatrack retargeter: builds one cell for one template inside Magic.
#   VTR_TEMPLATE=templates/hd.tcl VTR_CELL=cells/inv_x1.tcl VTR_OUT=build/hd \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc retarget/vtr.tcl
# The planted fault of this tool (tests/fault.sh) is a copy of a template with one rule
# removed, given as VTR_TEMPLATE; the tool itself has no switch for it.
# Writes OUT/mag/<lib>__<cell>.mag, OUT/gds/<lib>__<cell>.gds, OUT/lef/<lib>__<cell>.lef
# and OUT/width/<cell>.txt; on any error writes none of them and exits 1.

namespace eval vtr { variable root [file dirname [file dirname [file normalize [info script]]]] }
foreach f {template format size compact paint views} { source [file join $vtr::root retarget $f.tcl] }

# Implant rectangles for the GDS post-step: per implant layer, the cell's width
# from its devices (grown by the enclosure) to the nearer cell edge.
proc vtr::write_implants {T A W path} {
    set H [dict get $T height]
    set rows {}
    set imp [dict get $T implants]
    set hv [dict get $T hvt_implant]
    set taptypes [lmap {side d} [dict get $T tapdev] { dict get $d diff }]
    # tap columns in a logic cell (-keep latchup): their implant only over
    # the tap (grown by its enclosure); the row's other implants leave that
    # stretch out.  A row with nothing but taps (the tap cell) keeps its band.
    set taps {}
    foreach a $A {
        set s [lindex $a 0]
        set ty [lindex $s 0]
        set specs {}
        if {[dict exists $imp $ty]} { lappend specs [dict get $imp $ty] }
        if {$ty in [dict get $hv types]} { lappend specs $hv }
        foreach sp $specs {
            lassign [lrange $s 4 7] x1 y1 x2 y2
            set e [dict get $sp encl]
            set top [expr {($y1 + $y2) / 2 >= $H / 2}]
            set key "[dict get $sp gds] $top"
            set ov [dict get $T implant_overhang]
            set lo [expr {$top ? $y1 - $e : -$ov}]
            set hi [expr {$top ? $H + $ov : $y2 + $e}]
            if {$ty in $taptypes} {
                # a tap row whose implant stays over the tap (tap_implant 'tap'):
                # a tap away from the rail keeps its implant away from it too
                set side [expr {$top ? "p" : "n"}]
                if {[dict exists $T tap_implant $side] && [dict get $T tap_implant $side] eq "tap"} {
                    set lo [expr {$y1 - $e}]; set hi [expr {$y2 + $e}]
                }
                dict lappend taps $top [list [dict get $sp gds] [expr {$x1 - $e}] $lo [expr {$x2 + $e}] $hi]
                continue
            }
            if {[dict exists $rows $key]} {
                lassign [dict get $rows $key] a b
                set lo [expr {min($lo, $a)}]; set hi [expr {max($hi, $b)}]
            }
            dict set rows $key [list $lo $hi]
        }
    }
    set tapboxes {}
    dict for {top tl} $taps {
        set others 0
        dict for {key r} $rows { if {[lindex $key 2] == $top} { set others 1 } }
        if {!$others} {
            # nothing but taps in this row: the band edge to edge, as before
            foreach t $tl {
                lassign $t gds x1 lo x2 hi
                set key "$gds $top"
                if {[dict exists $rows $key]} {
                    lassign [dict get $rows $key] a b
                    set lo [expr {min($lo, $a)}]; set hi [expr {max($hi, $b)}]
                }
                dict set rows $key [list $lo $hi]
            }
            dict unset taps $top
        } else {
            foreach t $tl { lappend tapboxes "[lindex $t 0] [lrange $t 1 end]" }
        }
    }
    # band layers: one rectangle per row of shapes, across the cell
    dict for {ty sp} [dict get $T band_implants] {
        set e [dict get $sp encl]
        # only the contact rows of the middle band (between the rows named in
        # 'rows'): a contact on a far track keeps Magic's own implant around
        # it, so the band never reaches the diffusion contacts
        lassign [lmap r [dict get $sp rows] {vtr::size::track $T $r}] rlo rhi
        set far {}
        foreach a $A {
            set s [lindex $a 0]
            if {[lindex $s 0] ne $ty} continue
            lassign [lrange $s 4 7] x1 y1 x2 y2
            set yc [expr {($y1 + $y2) / 2}]
            if {$yc < $rlo || $yc > $rhi} { lappend far $a; continue }
            # one band from the lowest to the highest contact row: no gap inside the cell
            set key "[dict get $sp gds] band"
            set lo [expr {$y1 - $e}]; set hi [expr {$y2 + $e}]
            if {[dict exists $rows $key]} {
                lassign [dict get $rows $key] a b
                set lo [expr {min($lo, $a)}]; set hi [expr {max($hi, $b)}]
            }
            dict set rows $key [list $lo $hi]
        }
        # far contacts: their own boxes, joined where closer than the layer's spacing
        set nc 0
        foreach r [band_clusters $T $A $far $sp $W] { dict set rows "[dict get $sp gds] far[incr nc]" $r }
    }
    set f [open $path w]
    foreach c [dict get $T cover_implants] {
        puts $f "[dict get $c gds] [dict get $c x1] [dict get $c y1] [expr {$W + [dict get $c x2]}] [expr {$H + [dict get $c y2]}]"
    }
    dict for {key r} $rows {
        if {[llength $r] == 4} { puts $f "[lrange $key 0 1] $r"; continue }
        # the band, cut where a tap of this row has its own implant
        set x 0
        set cuts {}
        if {[dict exists $taps [lindex $key 2]]} {
            set cuts [lsort -integer -index 1 [dict get $taps [lindex $key 2]]]
        }
        if {[lindex $key 2] eq "band"} {
            set cuts [lsort -integer -index 1 [band_tap_cuts $T $A $key $r $W]]
        }
        # a tap implant that stays off the band's rail edge (tap_implant 'tap')
        # cuts the band only between it and the cell's middle: between the tap
        # and the rail the band runs on (n row: below the tap; p row: above)
        lassign $r lo hi
        if {[lindex $key 2] eq "0"} {
            set split $hi
            foreach t $cuts { set tlo [lindex $t 2]; if {$tlo > $lo && $tlo < $split} { set split $tlo } }
            if {$split < $hi} { puts $f "[lrange $key 0 1] 0 $lo $W $split"; set lo $split }
        } elseif {[lindex $key 2] eq "1"} {
            set split $lo
            foreach t $cuts { set thi [lindex $t 4]; if {$thi < $hi && $thi > $split} { set split $thi } }
            if {$split > $lo} { puts $f "[lrange $key 0 1] 0 $split $W $hi"; set hi $split }
        }
        foreach t $cuts {
            lassign $t gds tx1 tlo tx2 thi
            if {$tx1 > $x} { puts $f "[lrange $key 0 1] $x $lo $tx1 $hi" }
            set x [expr {max($x, $tx2)}]
        }
        if {$x < $W} { puts $f "[lrange $key 0 1] $x $lo $W $hi" }
    }
    foreach b $tapboxes { puts $f $b }
    if {[dict exists $T hvntm_band]} { foreach l [hvntm_band $T $A $W] { puts $f $l } }
    close $f
}

# Cuts of a contact band (band_implants) around the tap contacts within its
# rows (a tap raised into the gate contact rows, hv): diff_gap around each.
# Fails when a gate contact of the band would lose its enclosure, or a piece
# would be narrower than the band's space rule.
proc vtr::band_tap_cuts {T A key r W} {
    lassign $r lo hi
    set sp {}
    dict for {ty s} [dict get $T band_implants] { if {[dict get $s gds] eq [lrange $key 0 1]} { set sp $s; set bty $ty } }
    set dg [dict get $sp diff_gap]
    set ctypes [lmap {side d} [dict get $T tapdev] { dict get $d contact }]
    set cuts {}
    foreach a $A {
        set s [lindex $a 0]
        if {[lindex $s 0] ni $ctypes} continue
        lassign [lrange $s 4 7] x1 y1 x2 y2
        if {$y2 + $dg <= $lo || $y1 - $dg >= $hi} continue
        lappend cuts [list [lrange $key 0 1] [expr {$x1 - $dg}] $lo [expr {$x2 + $dg}] $hi]
    }
    set e [dict get $sp encl]
    foreach c $cuts {
        lassign $c g c1 - c2 -
        foreach a $A {
            set s [lindex $a 0]
            if {[lindex $s 0] ne $bty} continue
            lassign [lrange $s 4 7] x1 y1 x2 y2
            if {$y2 <= $lo || $y1 >= $hi} continue
            if {$x2 + $e > $c1 && $x1 - $e < $c2} {
                error "band_tap_cuts: [lindex $s 0] at x [expr {$x1/1000.0}] um is within [expr {$e/1000.0}] um of the contact band's cut around a tap contact ([expr {$c1/1000.0}]..[expr {$c2/1000.0}] um)"
            }
        }
        foreach n [list $c1 [expr {$W - $c2}]] {
            if {$n > 0 && $n < [dict get $sp space]} {
                error "band_tap_cuts: contact band piece of [expr {$n/1000.0}] um beside a tap contact at the cell edge (under [expr {[dict get $sp space]/1000.0}] um)"
            }
        }
    }
    return $cuts
}

# Pieces of the HVNTM band between the cuts {x1 x2 ybottom}: all cuts (full 1, the band above
# the raised cuts' start) or only those from the band's bottom (full 0, the band below it).
# A piece at a cell edge narrower than width is dropped, one between cuts fails.
proc vtr::band_pieces {wide W width full} {
    set pieces {}
    set x 0
    foreach c $wide {
        lassign $c c1 c2 yb
        if {!$full && $yb > 0} continue
        if {$c1 > $x} { lappend pieces [list $x [expr {min($c1, $W)}]] }
        set x [expr {max($x, $c2)}]
    }
    if {$x < $W} { lappend pieces [list $x $W] }
    set out {}
    foreach p $pieces {
        lassign $p p1 p2
        # the whole cell (no cut: a fill cell) is kept whatever its width
        if {$p2 - $p1 >= $width || ($p1 == 0 && $p2 == $W)} { lappend out $p; continue }
        if {$p1 > 0 && $p2 < $W} { return -code error "hvntm_band: piece [expr {$p1/1000.0}]..[expr {$p2/1000.0}] um between p+ cuts is narrower than [expr {$width/1000.0}] um" }
    }
    return $out
}

# The HVNTM band of the n row (template hvntm_band), as lines for the GDS
# post-step: 0..W by 0..y2, cut around each p+ diffusion or tap (space), each
# cut at least gap wide, pieces at the cell edge narrower than width dropped.
# Checks that every MV n-diffusion stays enclosed by encl (in x only inside
# the cell: at the cell edge the neighbour's band, or the HVNTM Magic writes
# for the cell, which reaches encl past the diffusion, takes over).
proc vtr::hvntm_band {T A W} {
    set b [dict get $T hvntm_band]
    dict with b {}
    set um {apply {v {expr {$v / 1000.0}}}}
    # cuts {x1 x2 ybottom}: a p+ shape whose keep-out starts at least 'width'
    # above the band's bottom leaves the band under it (the cut starts there)
    set cuts {}
    set encl_shapes {}
    foreach a $A {
        set s [lindex $a 0]
        lassign [lrange $s 4 7] x1 y1 x2 sy2
        set ty [lindex $s 0]
        if {$ty in $enclose} {
            if {$sy2 + $encl > $y2 || $y1 - $encl < 0} {
                error "hvntm_band: $ty at y [{*}$um $y1]..[{*}$um $sy2] um is not enclosed by [{*}$um $encl] um in the band 0..[{*}$um $y2] um"
            }
            lappend encl_shapes [list $ty $x1 $sy2 $x2]
        }
        if {$ty in $clear && $y1 < $y2 + $space} {
            set yb [expr {$y1 - $space}]
            if {$yb < $width} { set yb 0 }
            lappend cuts [list [expr {$x1 - $space}] [expr {$x2 + $space}] $yb]
        }
    }
    # the lowest start of a raised cut: the band keeps its whole width below it
    set ylo $y2
    foreach c $cuts { if {[lindex $c 2] > 0} { set ylo [expr {min($ylo, [lindex $c 2])}] } }
    # merge the cuts in x, widen each to gap (to the right, else to the left)
    set merged {}
    foreach c [lsort -integer -index 0 $cuts] {
        lassign $c c1 c2 yb
        if {[llength $merged] && $c1 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $c2)}]
            lset merged end 2 [expr {min([lindex $merged end 2], $yb)}]
        } else { lappend merged [list $c1 $c2 $yb] }
    }
    set wide {}
    foreach c $merged {
        lassign $c c1 c2 yb
        if {$c2 - $c1 < $gap} {
            if {$c1 + $gap <= $W} { set c2 [expr {$c1 + $gap}] } else { set c1 [expr {$c2 - $gap}] }
        }
        lappend wide [list $c1 $c2 $yb]
    }
    set upper [band_pieces $wide $W $width 1]
    set lower [expr {$ylo < $y2 ? [band_pieces $wide $W $width 0] : {}}]
    foreach e $encl_shapes {
        lassign $e ty x1 top x2
        set ok 0
        foreach p $upper {
            lassign $p p1 p2
            if {($p1 == 0 || $x1 - $encl >= $p1) && ($p2 == $W || $x2 + $encl <= $p2) && $x1 < $p2 && $x2 > $p1} { set ok 1 }
        }
        if {$top + $encl <= $ylo} {
            foreach p $lower {
                lassign $p p1 p2
                if {($p1 == 0 || $x1 - $encl >= $p1) && ($p2 == $W || $x2 + $encl <= $p2) && $x1 < $p2 && $x2 > $p1} { set ok 1 }
            }
        }
        if {!$ok} { error "hvntm_band: $ty at x [{*}$um $x1]..[{*}$um $x2] um is not enclosed by [{*}$um $encl] um in the band" }
    }
    # at the cell edges the band reaches past them by edge_over (the HVNTM
    # Magic writes for a diffusion at the edge distance does too): abutted
    # bands overlap and no step is left where Magic's would stick out
    set out {}
    foreach {ps ya yb} [list $lower 0 $ylo $upper [expr {$ylo < $y2 ? $ylo : 0}] $y2] {
        foreach p $ps {
            lassign $p p1 p2
            if {$p1 == 0} { set p1 [expr {-$edge_over}] }
            if {$p2 == $W} { set p2 [expr {$W + $edge_over}] }
            lappend out [list {*}$gds $p1 $ya $p2 $yb]
        }
    }
    return $out
}

# Diffusion and tap contacts of the cell (their licon keeps diff_gap from NPC).
proc vtr::diff_contacts {T A} {
    set types {}
    dict for {side d} [dict get $T dev] { lappend types [dict get $d diffc] }
    dict for {side d} [dict get $T tapdev] { lappend types [dict get $d contact] }
    set out {}
    foreach a $A {
        set s [lindex $a 0]
        if {[lindex $s 0] in $types} { lappend out [lrange $s 4 7] }
    }
    return $out
}
# Gap between two boxes (the larger of the x and y gaps; negative = overlap).
proc vtr::box_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {max(max($bx1 - $ax2, $ax1 - $bx2), max($by1 - $ay2, $ay1 - $by2))}
}
# Boxes of the contacts in S grown by the layer's enclosure; boxes closer
# than the layer's spacing join into their bounding box; a box closer than
# half the spacing to a cell side runs to the side (abutted cells' boxes
# then merge).  A box closer than diff_gap to a diffusion contact fails.
proc vtr::band_clusters {T A S sp W} {
    set e [dict get $sp encl]; set sp2 [dict get $sp space]
    set R {}
    foreach a $S {
        lassign [lrange [lindex $a 0] 4 7] x1 y1 x2 y2
        lappend R [list [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]]
    }
    set R [band_merge $R $sp2]
    set R [lmap r $R {
        lassign $r x1 y1 x2 y2
        if {$x1 < $sp2 / 2} { set x1 0 }
        if {$W - $x2 < $sp2 / 2} { set x2 $W }
        list $x1 $y1 $x2 $y2
    }]
    set R [band_merge $R $sp2]
    set D [diff_contacts $T $A]
    foreach r $R {
        foreach d $D {
            if {[box_gap $r $d] < [dict get $sp diff_gap]} {
                vtr::fmt::fail "implant box ($r nm) of far gate contacts comes within [dict get $sp diff_gap] nm of a diffusion contact ($d): move the gate contact"
            }
        }
    }
    return $R
}
proc vtr::band_merge {R sp2} {
    set changed 1
    while {$changed} {
        set changed 0
        set n [llength $R]
        for {set i 0} {$i < $n && !$changed} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set a [lindex $R $i]; set b [lindex $R $j]
                if {[box_gap $a $b] < $sp2} {
                    set m [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
                               [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]]
                    set R [lreplace [lreplace $R $j $j] $i $i $m]
                    set changed 1; break
                }
            }
        }
    }
    return $R
}

# Taps with -keep latchup (docs/format.md): the cell is placed without them
# first; they stay only if that cell is wider than the template's lu_span.
# Returns {C P}: the cell to build and, if the taps were dropped, its placement
# (else "").
proc vtr::latchup_taps {T C} {
    set opt [vtr::fmt::latchup_taps $C]
    if {![llength $opt]} { return [list $C ""] }
    set C0 [vtr::fmt::drop_latchup_taps $C]
    lassign [vtr::size::cell $T $C0] E0 segs0
    set P0 [vtr::compact::best $T $C0 $E0]
    set span [dict get $T lu_span]
    if {[dict get $P0 width] <= $span} {
        puts "vtr: [dict get $C name]: [dict get $P0 width] nm <= lu_span $span, latch-up tap(s) $opt dropped"
        return [list $C0 $P0]
    }
    puts "vtr: [dict get $C name]: [dict get $P0 width] nm > lu_span $span without tap(s) $opt, kept"
    return [list $C ""]
}

# Every kept latch-up tap: the stretches between the cell edges and the
# in-cell taps must each be within lu_span (conservative: a tap in the cell
# reaches at least as far as a tap cell beside it).
proc vtr::check_latchup_taps {T C P} {
    set opt [vtr::fmt::latchup_taps $C]
    if {![llength $opt]} return
    set xs [lsort -integer [lmap n $opt { dict get $P x $n }]]
    set W [dict get $P width]
    set span [dict get $T lu_span]
    set prev 0
    foreach x [concat $xs $W] {
        if {$x - $prev > $span} {
            error "[dict get $C name]: latch-up tap(s) $opt at [lmap v $xs {expr {$v / 1000.0}}] um leave [expr {($x - $prev) / 1000.0}] um from [expr {$prev / 1000.0}] to [expr {$x / 1000.0}] um without a tap (lu_span [expr {$span / 1000.0}] um): move the tap column in the source"
        }
        set prev $x
    }
    puts "vtr: [dict get $C name]: latch-up tap(s) $opt at [lmap v $xs {expr {$v / 1000.0}}] um of [expr {$W / 1000.0}] um"
}

proc vtr::build {tplfile cellfile out} {
    set T [load_template $tplfile]
    set C [vtr::fmt::read_cell $cellfile]
    set name "[dict get $T lib]__[dict get $C name]"
    lassign [latchup_taps $T $C] C P
    lassign [vtr::size::cell $T $C] E segs
    set G [vtr::compact::place $T $C $E grid]
    if {$P eq ""} { set P [vtr::compact::best $T $C $E] }
    set E [dict get $P E]
    set W [dict get $P width]
    check_latchup_taps $T $C $P
    if {[info exists ::env(VTR_DEBUG)]} { puts "placement: [dict get $P x] width $W; grid: [dict get $G x]" }
    set A [vtr::paint::absolute $T $C $E $segs [dict get $P x] $W]
    set errs [vtr::paint::selfcheck $T $C $A $W]
    if {[llength $errs]} {
        error "[dict get $C file]: placement breaks the template's rules:\n  [join $errs "\n  "]"
    }
    if {[dict get $P sites] > [dict get $G sites]} {
        error "$name: compacted to [dict get $P sites] sites, wider than its uncompacted placement ([dict get $G sites])"
    }
    foreach d {mag gds lef width tmp} { file mkdir [file join $out $d] }
    # the implant list first: its checks (HVNTM band, contact band) must stop the build
    # before any view is written
    write_implants $T $A $W [file join $out tmp $name.implants]
    vtr::views::write $T $C $E $P $A $name $out
    file rename -force [file join $out tmp $name.implants] [file join $out gds $name.implants]
    set f [open [file join $out tmp $name.width] w]
    puts $f "[dict get $C name],[dict get $G sites],[dict get $P sites],[dict get $C kit]"
    close $f
    file rename -force [file join $out tmp $name.width] [file join $out width [dict get $C name].txt]
    puts "vtr: $name [dict get $P sites] sites (uncompacted [dict get $G sites])"
}

if {[info exists ::env(VTR_CELL)]} {
    if {[catch {vtr::build $::env(VTR_TEMPLATE) $::env(VTR_CELL) $::env(VTR_OUT)} msg]} {
        puts stderr "vtr: ERROR: $msg"
        if {[info exists ::env(VTR_DEBUG)]} { puts stderr $::errorInfo }
        exit 1
    }
    exit 0
}
