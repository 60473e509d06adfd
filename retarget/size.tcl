# Sizing: turns symbolic elements into shapes relative to each column's x,
# using only the template's data.  A shape is
#   {paint layer net isl x1 y1 x2 y2}
# paint: Magic type to paint ("-" = compaction only); layer: compactor layer
# of the spacing table ("-" = none); net; isl: island index (-1 = none).

namespace eval vtr::size {}

proc vtr::size::g {T k} { dict get $T geom $k }
proc vtr::size::snap5 {v} { expr {int(round($v / 5.0)) * 5} }
proc vtr::size::track {T name} {
    # a rail's name is the track on its centre line (a gate tied to a rail by li1)
    if {[dict exists $T rails $name]} { return [dict get $T rails $name y] }
    if {![dict exists $T tracks $name]} { vtr::fmt::fail "unknown track '$name' (template [dict get $T name] has: [dict keys [dict get $T tracks]])" }
    dict get $T tracks $name
}

# Spacing value of a rule by its name (first entry).
proc vtr::size::rule {T name} {
    foreach r [dict get $T spacing] { if {[lindex $r 0] eq $name} { return [lindex $r 3] } }
    return 0
}

# Diffusion extent in y of side (n|p) for island I: {y1 y2}, or {} if none.
proc vtr::size::diff_y {T C i side} {
    set rel [dict get $C islands $i w$side]
    if {$rel == 0} { return {} }
    set d [dict get $T dev $side]
    # widths round down to the 5 nm grid
    set w [expr {int(floor($rel * [dict get $d wunit] / 5.0 + 1e-9)) * 5}]
    if {$w < [dict get $d wmin]} {
        vtr::fmt::fail "island [expr {$i+1}]: $side width $w nm is below the template minimum [dict get $d wmin]"
    }
    if {$side eq "n"} {
        set y1 [dict get $T ndiff_bot]; return [list $y1 [expr {$y1 + $w}]]
    }
    set y2 [dict get $T pdiff_top]; return [list [expr {$y2 - $w}] $y2]
}

proc vtr::size::railnet {T side} {
    dict for {net r} [dict get $T rails] { if {[dict get $r side] eq $side} { return $net } }
}

# Contact (licon) y extent of an sd on side for diffusion {y1 y2} and net:
# a contact on a non-rail net keeps its li1 li.3 away from the li1 rail.
proc vtr::size::contact_y {T side dy net} {
    lassign $dy y1 y2
    set ey [g $T diff_encl_y]; set le [g $T li_encl]
    set c1 [expr {$y1 + $ey}]; set c2 [expr {$y2 - $ey}]
    if {$net ne [railnet $T $side]} {
        set r [dict get $T rails [railnet $T n]]
        set lim1 [expr {[dict get $r y] + [dict get $r li_hw] + [rule $T li.3] + $le}]
        set r [dict get $T rails [railnet $T p]]
        set lim2 [expr {[dict get $r y] - [dict get $r li_hw] - [rule $T li.3] - $le}]
        if {$c1 < $lim1} { set c1 $lim1 }
        if {$c2 > $lim2} { set c2 $lim2 }
    }
    # keep the contact's li1 li.3 away from gate-contact pads on this side's
    # contact rows, so that pads may sit above or below contact columns
    set pad [expr {[g $T licon] / 2 + $le}]
    # the template's rows for this side, and any other track a gate of this
    # cell puts a contact on (rows far from this side's diffusion change nothing)
    foreach trk [lsort -unique [concat [dict get $T contact_clear $side] $::vtr::size::rows_used]] {
        # only rows that some gate of this cell puts a contact on
        if {$trk ni $::vtr::size::rows_used} continue
        set yc [track $T $trk]
        if {$side eq "n"} {
            set lim [expr {$yc - $pad - [rule $T li.3] - $le}]
            if {$c2 > $lim && $lim - $c1 >= [g $T licon]} { set c2 $lim }
        } else {
            set lim [expr {$yc + $pad + [rule $T li.3] + $le}]
            if {$c1 < $lim && $c2 - $lim >= [g $T licon]} { set c1 $lim }
        }
    }
    if {$c2 - $c1 < [g $T licon]} { vtr::fmt::fail "diffusion too narrow for a contact on net $net" }
    list $c1 $c2
}

# Returns dict: shapes, points (track -> {dx y}), pindx (dx of the gate contact pad).
proc vtr::size::elem {T C e} {
    set kind [dict get $e kind]
    set S {}; set P {}
    set i [dict get $e island]
    set hl [expr {[g $T licon] / 2}]
    set lw2 [expr {[g $T li_w] / 2}]
    switch $kind {
        sd {
            set ex [expr {$hl + [g $T diff_encl_x]}]
            foreach side {n p} {
                set net [dict get $e $side]
                if {$net eq "x"} continue
                set dy [diff_y $T $C $i $side]
                if {$dy eq ""} { vtr::fmt::fail "sd [dict get $e name]: island has no $side diffusion (use x)" }
                set dev [dict get $T dev $side]
                set run [dict get $e run$side]
                lappend S [list [dict get $dev diff] diff $run $run -$ex [lindex $dy 0] $ex [lindex $dy 1]]
                lappend S [list - ${side}diff $run $run -$ex [lindex $dy 0] $ex [lindex $dy 1]]
                if {$net eq "-"} continue
                lassign [contact_y $T $side $dy $net] c1 c2
                lappend S [list [dict get $dev diffc] licond $net $run -$hl $c1 $hl $c2]
                set l1 [expr {$c1 - [g $T li_encl]}]; set l2 [expr {$c2 + [g $T li_encl]}]
                # A rail net's contact strip runs into the rail.
                if {$net eq [railnet $T $side]} {
                    set ry [dict get $T rails $net y]
                    if {$side eq "n"} { set l1 $ry } else { set l2 $ry }
                }
                lappend S [list locali li $net -1 -$lw2 $l1 $lw2 $l2]
                dict set P $side [list 0 [expr {($c1 + $c2) / 2}]]
            }
        }
        gate {
            set L [snap5 [expr {[dict get $e l] * [dict get $T dev n lmin]}]]
            set hL [expr {$L / 2}]
            set hL2 [expr {$L - $hL}]
            set pe [g $T poly_ext]
            set shift [g $T gate_contact_shift]
            set rows {}
            if {[dict get $e split]} {
                foreach side {n p} {
                    if {[dict get $e $side] ne "-"} { lappend rows $side [list [dict get $e $side] g$side [dict get $e ${side}contact]] }
                }
            } else {
                lappend rows np [list [dict get $e n] gm [dict get $e contact]]
            }
            # device and poly per side; the poly belongs to the runs it gates
            set pi [list [dict get $e runn] [dict get $e runp]]
            set ext {}
            foreach side {n p} {
                set net [dict get $e $side]
                if {$net eq "-"} continue
                set dy [diff_y $T $C $i $side]
                if {$dy eq ""} { vtr::fmt::fail "gate [dict get $e name]: island has no $side diffusion" }
                lassign $dy y1 y2
                set dev [dict get $T dev $side]
                dict set ext $side [list [expr {$y1 - $pe}] [expr {$y2 + $pe}]]
                set run [dict get $e run$side]
                lappend S [list - diff $run $run -$hL $y1 $hL2 $y2]
                lappend S [list - ${side}diff $run $run -$hL $y1 $hL2 $y2]
                lappend S [list [dict get $dev layer] - $net $run -$hL $y1 $hL2 $y2]
            }
            foreach {which r} $rows {
                lassign $r net trk pos
                # POS@TRACK: a contact row other than the default one
                if {[string first @ $pos] >= 0} { lassign [split $pos @] pos trk }
                set yc [track $T $trk]
                if {$pos eq "none"} {
                    # no contact: the poly strip alone (a poly route joins it to a contacted gate)
                    set ys {}
                    foreach side [split $which ""] { lappend ys {*}[dict get $ext $side] }
                    lappend ys $yc
                    set ys [lsort -integer $ys]
                    lappend S [list poly poly $net $pi -$hL [lindex $ys 0] $hL2 [lindex $ys end]]
                    dict set P $trk [list 0 $yc]
                    if {![dict exists $P @pad]} { dict set P @pad 0 }
                    continue
                }
                # the shift is measured from a minimum-length gate's edge
                set sh [expr {$shift + $hL - [dict get $T dev n lmin] / 2}]
                set dx [expr {$pos eq "left" ? -$sh : ($pos eq "right" ? $sh : 0)}]
                set px1 [expr {$dx - $hl - [g $T poly_encl_x]}]; set px2 [expr {$dx + $hl + [g $T poly_encl_x]}]
                set py1 [expr {$yc - $hl - [g $T poly_encl_y]}]; set py2 [expr {$yc + $hl + [g $T poly_encl_y]}]
                # poly strip from the diffusion(s) of this net through the pad
                set ys [list $py1 $py2]
                foreach side [split $which ""] { lappend ys {*}[dict get $ext $side] }
                set ys [lsort -integer $ys]
                lappend S [list poly poly $net $pi -$hL [lindex $ys 0] $hL2 [lindex $ys end]]
                lappend S [list poly poly $net $pi [expr {min($px1, -$hL)}] $py1 [expr {max($px2, $hL2)}] $py2]
                lappend S [list polycont liconp $net $pi [expr {$dx - $hl}] [expr {$yc - $hl}] [expr {$dx + $hl}] [expr {$yc + $hl}]]
                set ly [expr {$hl + [g $T li_encl]}]
                lappend S [list locali li $net -1 [expr {$dx - $lw2}] [expr {$yc - $ly}] [expr {$dx + $lw2}] [expr {$yc + $ly}]]
                dict set P $trk [list $dx $yc]
                if {![dict exists $P @pad]} { dict set P @pad $dx }
                # licon.14: the contact must keep its distance to the diffusion in y
                foreach side {n p} {
                    if {[dict get $e $side] eq "-"} continue
                    lassign [diff_y $T $C $i $side] y1 y2
                    set gap [expr {$side eq "n" ? ($yc - $hl) - $y2 : $y1 - ($yc + $hl)}]
                    set rn [dict get $T gate_contact_rule $side]
                    if {$gap < [rule $T $rn]} {
                        vtr::fmt::fail "gate [dict get $e name]: contact row $trk is [expr {$gap/1000.0}] um from the $side diffusion ($rn needs [expr {[rule $T $rn]/1000.0}]); use a smaller -w$side"
                    }
                }
            }
        }
        tap {
            foreach side {n p} {
                # y1 y2 [width [licon enclosure in y]]
                lassign [dict get $T tap_rows $side] y1 y2 w ey
                if {$w eq ""} { set w [dict get $T tap_w] }
                if {$ey eq ""} { set ey [g $T tap_encl_y] }
                set tw [expr {$w / 2}]
                set td [dict get $T tapdev $side]
                set net [railnet $T $side]
                set c1 [expr {$y1 + $ey}]; set c2 [expr {$y2 - $ey}]
                lappend S [list [dict get $td diff] tap $net -1 -$tw $y1 $tw $y2]
                lappend S [list [dict get $td contact] licond $net -1 -$hl $c1 $hl $c2]
                set ry [dict get $T rails $net y]
                set l1 [expr {$side eq "n" ? $ry : $c1 - [g $T li_encl]}]
                set l2 [expr {$side eq "n" ? $c2 + [g $T li_encl] : $ry}]
                lappend S [list locali li $net -1 -$lw2 $l1 $lw2 $l2]
            }
        }
        slot {}
    }
    dict create shapes $S points $P
}

# Where a route point {elem track} lies: {dx y} relative to the element.
proc vtr::size::point {T E pt} {
    lassign $pt en trk
    set P [dict get $E $en points]
    if {[dict exists $P $trk]} { return [dict get $P $trk] }
    if {$trk in {n p}} { vtr::fmt::fail "element $en has no $trk contact" }
    # on a gate, every track lies on the column of its (first) contact pad
    set dx 0
    if {[dict exists $P @pad]} { set dx [dict get $P @pad] }
    list $dx [track $T $trk]
}

# Route shapes: per element (caps and vertical runs, for the compactor) and
# whole segments (painted after placement, given as {e1 e2 ...}).
proc vtr::size::route {T C E order r} {
    set layer [dict get $r layer]
    set net [dict get $r net]
    set pts [dict get $r pts]
    if {$layer eq "li1"} {
        set hw [expr {[g $T li_w] / 2}]; set paint locali; set cl li
    } elseif {$layer eq "poly"} {
        set hw [expr {[dict get $T dev n lmin] / 2}]; set paint poly; set cl poly
    } else {
        set hw [expr {[g $T m1_w] / 2}]; set paint metal1; set cl met1
    }
    set caps {}; set segs {}
    set prev ""
    foreach pt $pts {
        set en [lindex $pt 0]
        lassign [point $T $E $pt] dx y
        if {$layer eq "poly"} {
            if {[dict get $E $en e kind] ne "gate"} { vtr::fmt::fail "poly route $net: point on $en, which is not a gate" }
            set dx 0
        }
        dict lappend caps $en [list $paint $cl $net -1 [expr {$dx - $hw}] [expr {$y - $hw}] [expr {$dx + $hw}] [expr {$y + $hw}]]
        if {$prev ne ""} {
            lassign $prev pen pdx py
            if {$pen eq $en} {
                if {$pdx != $dx} { vtr::fmt::fail "route $net: segment inside $en is not straight" }
                set a [expr {min($py, $y)}]; set b [expr {max($py, $y)}]
                dict lappend caps $en [list $paint $cl $net -1 [expr {$dx - $hw}] [expr {$a - $hw}] [expr {$dx + $hw}] [expr {$b + $hw}]]
            } elseif {$py != $y} {
                vtr::fmt::fail "route $net: segment from $pen to $en is neither horizontal nor vertical (tracks differ)"
            } else {
                lappend segs [list $pen $pdx $en $dx $y $hw $paint $cl $net]
            }
        }
        set prev [list $en $dx $y]
    }
    # met1 ends land on li1 through an mcon
    if {$layer eq "met1"} {
        set vias [list [lindex $pts 0] [lindex $pts end]]
        foreach pt [lrange $pts 1 end-1] { if {[lindex $pt 2] eq "v"} { lappend vias $pt } }
        foreach pt $vias {
            set en [lindex $pt 0]
            lassign [point $T $E $pt] dx y
            set h [expr {[g $T mcon] / 2}]
            set mx [expr {$h + [g $T m1_encl_x]}]; set my [expr {$h + [g $T m1_encl_y]}]
            set ly [expr {$h + [g $T li_encl]}]
            dict lappend caps $en [list locali li $net -1 [expr {$dx - $h}] [expr {$y - $ly}] [expr {$dx + $h}] [expr {$y + $ly}]]
            set vy $y
            dict lappend caps $en [list mcon mcon $net -1 [expr {$dx - $h}] [expr {$vy - $h}] [expr {$dx + $h}] [expr {$vy + $h}]]
            dict lappend caps $en [list metal1 met1 $net -1 [expr {$dx - $mx}] [expr {$vy - $my}] [expr {$dx + $mx}] [expr {$vy + $my}]]
        }
    }
    dict create caps $caps segs $segs
}

# Diffusion runs: per island and side, the stretches of continuous
# diffusion.  A side's run ends at an sd with "x" on that side or at a gate
# with no device ("-") on that side, so n and p may break at different
# columns (a transmission gate's nfet and pfet in columns of their own).
proc vtr::size::runs {C} {
    set out {}
    set open {n "" p ""}
    set k 0
    set last -2
    set prevkind {n "" p ""}
    foreach e [dict get $C elems] {
        set i [dict get $e island]
        set vtr::fmt::line [dict get $e line]
        if {$i != $last} {
            foreach side {n p} {
                if {[dict get $open $side] ne "" && [dict get $prevkind $side] ne "sd"} {
                    vtr::fmt::fail "a $side diffusion run ends on a gate (end it with an sd)"
                }
            }
            set open {n "" p ""}
            set last $i
        }
        foreach side {n p} {
            dict set e run$side ""
            if {$i < 0 || ![dict exists $e $side]} continue
            set net [dict get $e $side]
            set kind [dict get $e kind]
            if {($kind eq "sd" && $net eq "x") || ($kind eq "gate" && $net eq "-")} {
                if {[dict get $open $side] ne "" && [dict get $prevkind $side] ne "sd"} {
                    vtr::fmt::fail "the $side diffusion run before [dict get $e name] ends on a gate (put an sd there)"
                }
                dict set open $side ""
                continue
            }
            if {[dict get $open $side] eq ""} {
                if {$kind eq "gate"} { vtr::fmt::fail "gate [dict get $e name] has a $side device but no $side diffusion on its left" }
                dict set open $side "r$i$side[incr k]"
            }
            dict set e run$side [dict get $open $side]
            dict set prevkind $side $kind
        }
        lappend out $e
    }
    dict set C elems $out
    return $C
}

# Build every element's shapes, including route caps. Returns {E segs}
# where E: name -> {idx shapes points line} and segs the horizontal runs.
proc vtr::size::cell {T C} {
    # gate-contact rows in use: contacts of diffusion keep clear of these only
    set ::vtr::size::rows_used {}
    foreach e [dict get $C elems] {
        if {[dict get $e kind] ne "gate"} continue
        if {[dict get $e split]} {
            foreach side {n p} {
                if {[dict get $e $side] eq "-"} continue
                set c [dict get $e ${side}contact]
                lappend ::vtr::size::rows_used [expr {[string first @ $c] >= 0 ? [lindex [split $c @] 1] : "g$side"}]
            }
        } else {
            set c [dict get $e contact]
            lappend ::vtr::size::rows_used [expr {[string first @ $c] >= 0 ? [lindex [split $c @] 1] : "gm"}]
        }
    }
    set C [runs $C]
    set E [dict create]
    set idx 0
    foreach e [dict get $C elems] {
        set vtr::fmt::line [dict get $e line]
        set r [elem $T $C $e]
        dict set r idx $idx
        dict set r line [dict get $e line]
        dict set r e $e
        dict set E [dict get $e name] $r
        incr idx
    }
    set segs {}
    foreach r [dict get $C routes] {
        set vtr::fmt::line [dict get $r line]
        set rs [route $T $C $E {} $r]
        dict for {en caps} [dict get $rs caps] {
            dict with E $en { lappend shapes {*}$caps }
        }
        foreach s [dict get $rs segs] { lappend segs [concat $s [dict get $r line]] }
    }
    list $E $segs
}
