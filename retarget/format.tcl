# Symbolic cell format: reads a cell source into a dict.  The source is run
# command by command in a safe interpreter whose only commands are the
# format's own, so an unknown command, a bad net or a bad option stops the
# build with the file and line.  See docs/format.md.

namespace eval vtr::fmt {
    variable C      ;# cell being read
    variable file
    variable line   ;# line of the command being run
    variable island ;# current island index, -1 outside an island
    variable nisl
    variable uses   ;# the `use` commands being run: {file line fragment} each, outermost first
    variable frag   ;# the fragment being read: {name params}, "" outside one
}

# Where the command being run stands: its line in the cell source, or inside a fragment
# "FRAGFILE:LINE (used at FILE:LINE)".  Elements, routes and pins keep it as their `line`.
proc vtr::fmt::where {} {
    variable line; variable uses
    if {![llength $uses]} { return $line }
    return [where_file]
}

# file:line of the command being run, with the uses that led to it.
proc vtr::fmt::where_file {} {
    variable file; variable line; variable uses
    set w "$file:$line"
    foreach u [lreverse $uses] { append w " (used at [lindex $u 0]:[lindex $u 1])" }
    return $w
}

# Raise a source error that points at file:line (a fragment's file:line and where it is used).
proc vtr::fmt::fail {msg} {
    variable file; variable line
    if {[string is integer -strict $line]} { return -code error -errorcode VTRSRC "[where_file]: $msg" }
    # a line kept by an element read from a fragment already names its file
    return -code error -errorcode VTRSRC "$line: $msg"
}

# Run SCRIPT in the safe interpreter, one complete command at a time, keeping
# track of the line each command starts on.
proc vtr::fmt::run {script base} {
    variable line
    set cmd ""
    set start $base
    set n $base
    foreach l [split $script \n] {
        if {$cmd eq ""} { set start $n }
        append cmd $l \n
        incr n
        if {[info complete $cmd]} {
            if {[string trim $cmd] ne "" && ![string match "#*" [string trim $cmd]]} {
                set saved $line
                set line $start
                if {[catch {vtrsrc eval $cmd} msg opts]} {
                    if {[dict get $opts -errorcode] eq "VTRSRC"} { return -options $opts $msg }
                    fail $msg
                }
                set line $saved
            }
            set cmd ""
        }
    }
    if {[string trim $cmd] ne ""} { set line $start; fail "unterminated command" }
}

# Parse options of the form -name value against a dict of defaults.
proc vtr::fmt::opts {defaults args} {
    if {[llength $args] % 2} { fail "options must come in pairs: $args" }
    foreach {k v} $args {
        set key [string range $k 1 end]
        if {[string index $k 0] ne "-" || ![dict exists $defaults $key]} {
            fail "unknown option $k (known: [join [lmap x [dict keys $defaults] {string cat - $x}] {, }])"
        }
        dict set defaults $key $v
    }
    return $defaults
}

proc vtr::fmt::check_name {kind name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { fail "bad $kind name '$name'" }
}

# Read FILE; return the cell dict.
proc vtr::fmt::read_cell {path} {
    variable C; variable file; variable line; variable island; variable nisl; variable uses; variable frag
    set file $path
    set line 0
    set island -1
    set nisl 0
    set uses {}
    set frag ""
    set C [dict create name "" class core minsites 1 nets {} labels {} pins {} elems {} routes {} file $path kit "" fragments {}]
    if {[interp exists vtrsrc]} { interp delete vtrsrc }
    interp create -safe vtrsrc
    foreach c [vtrsrc eval {info commands}] {
        if {$c ni {if expr set foreach for incr list lindex llength}} { vtrsrc hide $c }
    }
    foreach c {cell nets label pin island sd gate tap slot route use fragment} {
        vtrsrc alias $c vtr::fmt::cmd_$c
    }
    set f [open $path]; set text [read $f]; close $f
    run $text 1
    interp delete vtrsrc
    if {[dict get $C name] eq ""} { set line 1; fail "no 'cell' command" }
    validate
    return $C
}

proc vtr::fmt::cmd_cell {name args} {
    variable C
    check_name cell $name
    if {[dict get $C name] ne ""} { fail "second 'cell' command" }
    set o [opts {class core sites 1 desc "" kit ""} {*}$args]
    if {[dict get $o class] ni {core welltap spacer}} { fail "class must be core, welltap or spacer" }
    dict set C name $name
    dict set C class [dict get $o class]
    dict set C minsites [dict get $o sites]
    dict set C desc [dict get $o desc]
    dict set C kit [dict get $o kit]
}

# Declare internal nets (pins declare their own).
proc vtr::fmt::cmd_nets {args} {
    variable C
    foreach n $args { check_name net $n; dict lappend C nets $n }
}

# label NET ...: name internal nets in the layout (a text on their li1, not a
# port), so that extracted netlists and benches can probe them by name.
proc vtr::fmt::cmd_label {args} {
    variable C
    foreach n $args {
        if {$n ni [dict get $C nets]} { fail "label $n: not a declared internal net" }
        dict lappend C labels $n
    }
}

proc vtr::fmt::cmd_pin {name dir args} {
    variable C; variable line
    check_name pin $name
    if {$dir ni {input output inout}} { fail "pin direction must be input, output or inout" }
    set o [opts {at {}} {*}$args]
    if {[dict exists $C pins $name]} { fail "pin $name declared twice" }
    dict set C pins $name [dict create dir $dir at [dict get $o at] line [where]]
    dict lappend C nets $name
}

proc vtr::fmt::add_elem {e} {
    variable C; variable line; variable island
    set name [dict get $e name]
    check_name element $name
    foreach x [dict get $C elems] {
        if {[dict get $x name] eq $name} { fail "element $name defined twice" }
    }
    dict set e line [where]
    dict set e island $island
    dict lappend C elems $e
}

# island ?-wn R? ?-wp R? BODY: one diffusion island (n and p strips) of shared diffusion.
proc vtr::fmt::cmd_island {args} {
    variable island; variable nisl; variable line; variable C
    if {$island >= 0} { fail "island inside island" }
    if {[llength $args] < 1} { fail "island needs a body" }
    set body [lindex $args end]
    set o [opts {wn 1.0 wp 1.0} {*}[lrange $args 0 end-1]]
    foreach k {wn wp} {
        if {![string is double -strict [dict get $o $k]] || [dict get $o $k] < 0} { fail "-$k must be a number >= 0" }
    }
    set island $nisl
    dict set C islands $nisl [dict create wn [dict get $o wn] wp [dict get $o wp] line [where]]
    incr nisl
    set base $line
    run $body $base
    set island -1
}

# sd NAME NNET PNET: a source/drain column. Net "-" = diffusion without a
# contact (a series node), "x" = no diffusion on that side.
proc vtr::fmt::cmd_sd {name nnet pnet} {
    variable island
    if {$island < 0} { fail "sd $name outside an island" }
    add_elem [dict create kind sd name $name n $nnet p $pnet]
}

# gate NAME NET ?options?: a poly column over the island.
#  -n NET / -p NET : split gate (different nets on the n and p device, "-" = no device)
#  -l R            : relative length (1 = template's minimum L)
#  -contact left|right|center : where the poly contact sits (common gate)
#  -ncontact / -pcontact      : the same for the two halves of a split gate
#  POS@TRACK puts that contact on another named track (licon.14/psd rules still checked)
proc vtr::fmt::cmd_gate {name args} {
    variable island
    if {$island < 0} { fail "gate $name outside an island" }
    set net ""
    if {[llength $args] % 2} { set net [lindex $args 0]; set args [lrange $args 1 end] }
    set o [opts {n "" p "" l 1 contact center ncontact center pcontact center} {*}$args]
    set nn [dict get $o n]; set pn [dict get $o p]
    if {$net ne ""} {
        if {$nn ne "" || $pn ne ""} { fail "gate $name: give either a net or -n/-p" }
        set nn $net; set pn $net
    }
    if {$nn eq "" || $pn eq ""} { fail "gate $name has no net" }
    if {$nn eq "-" && $pn eq "-"} { fail "gate $name is on no device" }
    foreach k {contact ncontact pcontact} {
        # POS or POS@TRACK: the contact on another contact row than the default (gm, gn, gp)
        set pos [lindex [split [dict get $o $k] @] 0]
        if {$pos ni {left right center none}} { fail "-$k must be left, right, center or none (optionally @TRACK)" }
    }
    if {![string is double -strict [dict get $o l]] || [dict get $o l] < 1} { fail "-l must be >= 1" }
    add_elem [dict create kind gate name $name n $nn p $pn l [dict get $o l] \
        split [expr {$nn ne $pn}] contact [dict get $o contact] \
        ncontact [dict get $o ncontact] pcontact [dict get $o pcontact]]
}

# tap NAME ?-keep always|latchup?: a well-tap column (substrate tap to VGND,
# n-well tap to VPWR).  -keep latchup: the column exists only in a template
# where the cell without it would be wider than the template's lu_span (the
# widest cell whose diffusion the tap cells beside it keep within the
# latch-up distance); elsewhere it is dropped before sizing.
proc vtr::fmt::cmd_tap {name args} {
    variable island
    if {$island >= 0} { fail "tap $name inside an island" }
    set o [opts {keep always} {*}$args]
    if {[dict get $o keep] ni {always latchup}} { fail "-keep must be always or latchup" }
    add_elem [dict create kind tap name $name keep [dict get $o keep]]
}

# Latch-up taps of the cell (tap columns with -keep latchup).
proc vtr::fmt::latchup_taps {C} {
    set out {}
    foreach e [dict get $C elems] {
        if {[dict get $e kind] eq "tap" && [dict get $e keep] eq "latchup"} { lappend out [dict get $e name] }
    }
    return $out
}

# The cell without its latch-up taps.
proc vtr::fmt::drop_latchup_taps {C} {
    set drop [latchup_taps $C]
    dict set C elems [lmap e [dict get $C elems] {
        if {[dict get $e name] in $drop} continue
        set e
    }]
    return $C
}

# slot NAME: an empty column, a place for routes to turn.
proc vtr::fmt::cmd_slot {name} {
    variable island
    if {$island >= 0} { fail "slot $name inside an island" }
    add_elem [dict create kind slot name $name]
}

# route LAYER NET POINT POINT ...: a Manhattan path; POINT is {element track}.
proc vtr::fmt::cmd_route {layer net args} {
    variable C; variable line
    if {$layer ni {li1 met1 poly}} { fail "route layer must be li1, met1 or poly" }
    if {[llength $args] < 1} { fail "route needs at least one point" }
    foreach p $args {
        if {[llength $p] == 3 && [lindex $p 2] eq "v" && $layer eq "met1"} continue
        if {[llength $p] != 2} { fail "route point '$p' is not {element track} (or {element track v} for a via on a met1 route)" }
    }
    dict lappend C routes [dict create layer $layer net $net pts $args line [where]]
}

# use NAME ?PARAMS?: run the fragment cells/frag/NAME.tcl here, as if its commands stood
# at this line, with PARAMS (one dict) over the fragment's defaults.  A fragment file's first
# command is `fragment NAME DEFAULTS`; each parameter is a variable of the fragment ($name).
# Errors inside it name the fragment's file:line and the line that used it.
proc vtr::fmt::cmd_use {name {params {}}} {
    variable file; variable line; variable uses; variable frag; variable C; variable island
    check_name fragment $name
    if {[catch {dict size $params}]} { fail "use $name: parameters must be one dict {name value ...}" }
    foreach u $uses {
        if {[lindex $u 2] eq $name} { fail "use $name: a fragment may not use itself" }
    }
    set path [file join [file dirname [dict get $C file]] frag $name.tcl]
    if {![file readable $path]} { fail "use $name: no fragment file $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    # its first command declares it
    set first ""
    foreach l [split $text \n] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        set first $t
        break
    }
    if {[lindex [split $first] 0] ne "fragment" || [lindex [split $first] 1] ne $name} {
        fail "use $name: $path does not start with `fragment $name {...}`"
    }
    set saved [list $file $line $frag]
    lappend uses [list $file $line $name]
    set frag [list $name $params]
    set file $path
    set line 0
    if {[catch {run $text 1} msg opts]} {
        lassign $saved file line frag
        set uses [lrange $uses 0 end-1]
        return -options $opts $msg
    }
    set declared [frag_declared]
    lassign $saved file line frag
    set uses [lrange $uses 0 end-1]
    if {!$declared} { fail "use $name: $path does not start with `fragment $name {...}`" }
    # the fragment's parameters are its own: they do not outlive it
    foreach k [dict get $C fragments $name] {
        if {[vtrsrc invokehidden info exists $k]} { vtrsrc invokehidden unset $k }
    }
}

# Whether the fragment being read has run its `fragment` command.
proc vtr::fmt::frag_declared {} {
    variable frag
    return [expr {[llength $frag] == 3}]
}

# fragment NAME DEFAULTS: the first command of a fragment file.  DEFAULTS is one dict of the
# fragment's parameters and their values when a `use` does not give them; a `use` that gives
# a parameter not named here is an error.
proc vtr::fmt::cmd_fragment {name defaults} {
    variable frag; variable C; variable uses
    if {![llength $uses]} { fail "fragment $name: only a fragment file (cells/frag/$name.tcl) starts with `fragment`" }
    lassign $frag want params
    if {[llength $frag] == 3} { fail "fragment $name: a second `fragment` command" }
    if {$name ne $want} { fail "fragment $name: the file of fragment $want must declare `fragment $want`" }
    if {[catch {dict size $defaults}]} { fail "fragment $name: defaults must be one dict {name value ...}" }
    set u [lindex $uses end]
    dict for {k v} $params {
        if {![dict exists $defaults $k]} {
            return -code error -errorcode VTRSRC "[lindex $u 0]:[lindex $u 1]: use $name: unknown parameter $k (known: [join [dict keys $defaults] {, }])"
        }
    }
    dict for {k v} [dict merge $defaults $params] {
        check_name parameter $k
        if {[vtrsrc invokehidden info exists $k]} { fail "fragment $name: parameter $k would hide a variable of the source" }
        vtrsrc eval [list set $k $v]
    }
    dict set C fragments $name [dict keys $defaults]
    lappend frag declared
}

# Checks that need the whole source.
proc vtr::fmt::validate {} {
    variable C; variable line
    set nets [concat [dict get $C nets] VPWR VGND]
    set names {}
    foreach e [dict get $C elems] { lappend names [dict get $e name] }
    foreach e [dict get $C elems] {
        set line [dict get $e line]
        foreach side {n p} {
            if {![dict exists $e $side]} continue
            set v [dict get $e $side]
            if {$v in {- x}} continue
            if {$v ni $nets} { fail "unknown net '$v' on [dict get $e name] (declare it with 'nets' or 'pin')" }
        }
        if {[dict get $e kind] eq "gate"} {
            foreach side {n p} {
                if {[dict get $e $side] eq "x"} { fail "gate [dict get $e name]: use '-' for no device" }
            }
        }
    }
    # Each island: starts and ends with sd, alternates in a sensible way.
    set byisl {}
    foreach e [dict get $C elems] {
        if {[dict get $e island] >= 0} { dict lappend byisl [dict get $e island] $e }
    }
    dict for {i es} $byisl {
        set f [lindex $es 0]; set l [lindex $es end]
        foreach x [list $f $l] {
            if {[dict get $x kind] ne "sd"} { set line [dict get $x line]; fail "island must start and end with sd, not [dict get $x name]" }
        }
        set ngate 0
        foreach x $es { if {[dict get $x kind] eq "gate"} { incr ngate } }
        if {$ngate == 0} { set line [dict get $f line]; fail "island without a gate" }
    }
    # a latch-up tap may be dropped: nothing may name it
    set optional [latchup_taps $C]
    foreach r [dict get $C routes] {
        set line [dict get $r line]
        if {[dict get $r net] ni $nets} { fail "unknown net '[dict get $r net]' in route" }
        foreach p [dict get $r pts] {
            if {[lindex $p 0] ni $names} { fail "route point on unknown element '[lindex $p 0]'" }
            if {[lindex $p 0] in $optional} { fail "route point on '[lindex $p 0]', a tap that only some templates keep (-keep latchup)" }
        }
    }
    dict for {pn pd} [dict get $C pins] {
        set line [dict get $pd line]
        set at [dict get $pd at]
        if {$at eq ""} { fail "pin $pn needs -at {element track}" }
        if {[lindex $at 0] ni $names} { fail "pin $pn at unknown element '[lindex $at 0]'" }
        if {[lindex $at 0] in $optional} { fail "pin $pn on '[lindex $at 0]', a tap that only some templates keep (-keep latchup)" }
    }
}
