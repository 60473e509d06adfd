# x-compactor: places columns left to right, each as far left as the
# template's spacing table allows against every column already placed and
# against the cell edge, then puts pin columns on the pin grid and rounds the
# width up to whole sites.  Magic's DRC is never consulted here.

namespace eval vtr::compact {}

# Rules that apply between compactor layers a and b: list of {name value exempt}.
# Memoized per layer pair (the table is fixed within a run; best clears the memo).
proc vtr::compact::rules {T a b} {
    variable rmemo
    if {[info exists rmemo($a|$b)]} { return $rmemo($a|$b) }
    set out {}
    foreach r [dict get $T spacing] {
        lassign $r name la lb v ex
        if {($la eq $a && $lb eq $b) || ($la eq $b && $lb eq $a)} { lappend out [list $name $v $ex] }
    }
    set rmemo($a|$b) $out
    return $out
}

proc vtr::compact::exempt {ex sa sb} {
    switch $ex {
        net    { return [expr {[lindex $sa 2] eq [lindex $sb 2]}] }
        island {
            # one diffusion run (a gate's poly belongs to the runs it gates)
            foreach r [lindex $sa 3] { if {$r ne "" && $r ne "-1" && $r in [lindex $sb 3]} { return 1 } }
            return 0
        }
        default { return 0 }
    }
}

# Lower bound for x of element B (shapes sb) given A at xa; forbidden gaps
# for shapes of one net are returned as {lo hi} intervals of xb.
proc vtr::compact::bound {T xa shA shB} {
    # memo of the result at xa = 0 per pair of shape lists: the bound is that plus xa
    # (the placements of best repeat the same pairs at other x; integer nm, exact)
    variable bmemo
    set key "$shA\n$shB"
    if {![info exists bmemo($key)]} { set bmemo($key) [bound0 $T $shA $shB] }
    lassign $bmemo($key) lb0 f0
    set forbid {}
    foreach f $f0 {
        lassign $f lo hi why - sa sb
        lappend forbid [list [expr {$xa + $lo}] [expr {$xa + $hi}] $why $xa $sa $sb]
    }
    if {$lb0 == -1000000000} { return [list $lb0 $forbid] }
    list [expr {$xa + $lb0}] $forbid
}

proc vtr::compact::bound0 {T shA shB} {
    set xa 0
    set lb -1000000000
    set forbid {}
    foreach sa $shA {
        set la [lindex $sa 1]
        if {$la eq "-"} continue
        lassign [lrange $sa 4 7] ax1 ay1 ax2 ay2
        foreach sb $shB {
            set lbb [lindex $sb 1]
            if {$lbb eq "-"} continue
            foreach r [rules $T $la $lbb] {
                lassign $r name s ex
                lassign [lrange $sb 4 7] bx1 by1 bx2 by2
                # y interaction: the shapes are closer than s in y
                if {!($by1 < $ay2 + $s && $ay1 < $by2 + $s)} continue
                if {[exempt $ex $sa $sb]} {
                    # one net: touching in y may merge, else it must be spaced
                    if {$ex eq "net" && $by1 <= $ay2 && $ay1 <= $by2} {
                        # B's left edge in (A's right edge, A's right edge + s) is a notch
                        lappend forbid [list [expr {$xa + $ax2 - $bx1}] [expr {$xa + $ax2 + $s - $bx1}] "$name [lrange $sa 0 2] [lrange $sa 4 7] vs [lrange $sb 0 2] [lrange $sb 4 7]" $xa $sa $sb]
                    }
                    continue
                }
                set need [expr {$xa + $ax2 + $s - $bx1}]
                if {$need > $lb} {
                    set lb $need
                    if {[info exists ::env(VTR_DEBUG)]} { set ::vtr::compact::why "$name [lrange $sa 0 2] [lrange $sa 4 7] vs [lrange $sb 0 2] [lrange $sb 4 7]" }
                }
            }
        }
    }
    list $lb $forbid
}

# Is the gap between same-net shapes sa (at xa) and sb (of element n at x)
# filled by another shape of that net and layer among the placed elements?
proc vtr::compact::notch_bridged {E X n x xa sa sb} {
    set A {}
    dict for {m xm} $X {
        foreach s [dict get $E $m shapes] { lappend A [list [vtr::paint::shift $s $xm] 1] }
    }
    foreach s [dict get $E $n shapes] { lappend A [list [vtr::paint::shift $s $x] 1] }
    vtr::paint::bridged $A [vtr::paint::shift $sa $xa] [vtr::paint::shift $sb $x]
}

# Edge distance bound for an element's shapes.
proc vtr::compact::edge_bound {T sh} {
    set lb -1000000000
    foreach s $sh {
        foreach ed [dict get $T edge] {
            lassign $ed name layer m
            if {[lindex $s 1] eq $layer} {
                set need [expr {$m - [lindex $s 4]}]
                if {$need > $lb} { set lb $need }
            }
        }
    }
    return $lb
}

proc vtr::compact::right_extent {T sh x} {
    set r 0
    foreach s $sh {
        set m 0
        foreach ed [dict get $T edge] { if {[lindex $s 1] eq [lindex $ed 1]} { set m [lindex $ed 2] } }
        set v [expr {$x + [lindex $s 6] + $m}]
        if {$v > $r} { set r $v }
    }
    return $r
}

# Pin offsets per element: list of dx that must fall on the pin x grid.
proc vtr::compact::pin_dx {T C E} {
    set out {}
    dict for {pn pd} [dict get $C pins] {
        set at [dict get $pd at]
        lassign [vtr::size::point $T $E $at] dx y
        dict lappend out [lindex $at 0] [list $dx $y $pn]
    }
    return $out
}

proc vtr::compact::snap_grid {x dx grid} {
    lassign $grid off pitch
    set v [expr {$x + $dx - $off}]
    set k [expr {int(ceil(double($v) / $pitch))}]
    expr {$k * $pitch + $off - $dx}
}

# mode compact: tightest placement; mode grid: one column per whole number of
# sites, the uniform pitch that the worst neighbouring pair needs
# (the uncompacted placement).  Returns dict x (name -> x) width.
proc vtr::compact::place {T C E mode {strategy {}}} {
    set names {}
    foreach e [dict get $C elems] { lappend names [dict get $e name] }
    set pins [pin_dx $T $C $E]
    set grid [dict get $T pin_xgrid]
    set site [dict get $T site_w]
    set X [dict create]
    if {$mode eq "grid"} {
        # pitch: worst pair of neighbours, rounded up to whole sites
        set pitch $site
        set prev ""
        foreach n $names {
            set sh [dict get $E $n shapes]
            if {$prev ne ""} {
                lassign [bound $T 0 [dict get $E $prev shapes] $sh] lb forbid
                while {$lb > $pitch} { incr pitch $site }
            }
            set prev $n
        }
        set x [lindex $grid 0]
        foreach n $names {
            dict set X $n $x
            incr x $pitch
        }
    } else {
        foreach n $names {
            set sh [dict get $E $n shapes]
            set x [edge_bound $T $sh]
            set forbid {}
            dict for {m xm} $X {
                lassign [bound $T $xm [dict get $E $m shapes] $sh] lb f
                if {$lb > $x} {
                    set x $lb
                    if {[info exists ::env(VTR_DEBUG)]} { set ::vtr::compact::bind($n) "$m: $::vtr::compact::why" }
                }
                lappend forbid {*}$f
            }
            # settle: pin grid and same-net notches, until nothing moves
            for {set it 0} {$it < 100} {incr it} {
                set x0 $x
                if {[dict exists $pins $n]} {
                    foreach pd [dict get $pins $n] {
                        lassign $pd dx y net
                        if {[dict exists $strategy $net] && [dict get $strategy $net] eq "snap"} {
                            set hw [expr {[dict get $T geom li_w] / 2}]
                            # first grid line at or right of the pin's left edge; move until the pin reaches it
                            set g [snap_grid [expr {$x + $dx - $hw}] 0 $grid]
                            if {$g > $x + $dx + $hw} { set x [expr {$g - $dx - $hw}] }
                        }
                    }
                }
                foreach f $forbid {
                    lassign $f lo hi why xa sa sb
                    if {$x > $lo && $x < $hi && ![notch_bridged $E $X $n $x $xa $sa $sb]} {
                        set x $hi
                        if {[info exists ::env(VTR_DEBUG)]} { puts "notch $n -> $x: [lindex $f 2]" }
                    }
                }
                if {$x == $x0} break
            }
            dict set X $n $x
            # a pin whose li1 misses the pin grid gets a tab along its track to the next grid line
            if {[dict exists $pins $n]} {
                foreach pd [dict get $pins $n] {
                    lassign $pd dx y net
                    set hw [expr {[dict get $T geom li_w] / 2}]
                    set g [snap_grid [expr {$x + $dx - $hw}] 0 $grid]
                    if {$g <= $x + $dx + $hw} continue
                    # prefer a tab to the left when it fits beside what is placed
                    set gl [expr {$g - [lindex $grid 1]}]
                    set tab [list locali li $net -1 [expr {$gl - $x - $hw}] [expr {$y - $hw}] [expr {$dx + $hw}] [expr {$y + $hw}]]
                    set ok [expr {[edge_bound $T [list $tab]] <= $x}]
                    dict for {m xm} $X {
                        if {$m eq $n} continue
                        lassign [bound $T $xm [dict get $E $m shapes] [list $tab]] lb f
                        if {$lb > $x} { set ok 0 }
                        foreach fi $f { if {$x > [lindex $fi 0] && $x < [lindex $fi 1]} { set ok 0 } }
                    }
                    if {!$ok} {
                        set tab [list locali li $net -1 [expr {$dx - $hw}] [expr {$y - $hw}] [expr {$g - $x + $hw}] [expr {$y + $hw}]]
                    }
                    dict with E $n { lappend shapes $tab }
                }
            }
        }
    }
    # grid mode must also respect the edge and the pins: shift right if needed
    if {$mode eq "grid"} {
        set sh0 0
        dict for {n x} $X {
            set need [expr {[edge_bound $T [dict get $E $n shapes]] - $x}]
            if {$need > $sh0} { set sh0 $need }
        }
        set sh0 [expr {int(ceil(double($sh0) / $site)) * $site}]
        dict for {n x} $X { dict set X $n [expr {$x + $sh0}] }
    }
    set w 0
    dict for {n x} $X {
        set r [right_extent $T [dict get $E $n shapes] $x]
        if {$r > $w} { set w $r }
    }
    set sites [expr {max([dict get $C minsites], int(ceil(double($w) / $site)))}]
    if {[info exists ::env(VTR_DEBUG)] && $mode eq "compact"} { parray ::vtr::compact::bind }
    dict create x $X sites $sites width [expr {$sites * $site}] E $E
}

# Try every choice of tab or shift for the pins and keep the narrowest
# placement (first found on a tie, so the result is deterministic).
proc vtr::compact::best {T C E} {
    variable rmemo; variable bmemo
    array unset rmemo; array unset bmemo
    set pnames [lsort [dict keys [dict get $C pins]]]
    set best {}
    set n [llength $pnames]
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set st {}
        for {set k 0} {$k < $n} {incr k} {
            dict set st [lindex $pnames $k] [expr {($m >> $k) & 1 ? "snap" : "tab"}]
        }
        set P [place $T $C $E compact $st]
        if {$best eq "" || [dict get $P width] < [dict get $best width]} { set best $P }
    }
    return $best
}
