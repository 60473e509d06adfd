# Export of a template's data for the scripts outside Magic: usage
#   tclsh retarget/export.tcl T OUT.json
# reads templates/T.tcl with vtr::load_template (the retargeter's own reader) and the `cell`
# line of each listed cell's source, and writes JSON: every top-level scalar of the template
# (site_w, height, seq_half_ps, ... as numbers, names as strings), the identity cells' bench
# values `puf` {name: number}, its corners {name: {section,
# vdd, temp, vdd_mv, temp_c, views}} and its cells [{name, kind, kit, desc, class}] in the
# template's order.  build/T/template.json is made by the Makefile (and by
# versatrack/io/template.py where it is missing or older than its sources); the Python reads
# only it (versatrack.io.template), the Makefile its make form (build/T/template.mk).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here template.tcl]
lassign $argv tname out
if {$tname eq "" || $out eq ""} { puts stderr "usage: tclsh retarget/export.tcl T OUT.json"; exit 2 }
set T [vtr::load_template [file join $root templates $tname.tcl]]

proc jstr {s} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $s]\""
}
proc jval {v} {
    if {[string is integer -strict $v] || [string is double -strict $v]} { return $v }
    return [jstr $v]
}
set parts {}
dict for {k v} $T {
    if {[llength $v] == 1 && ![string match *\n* $v]} { lappend parts "[jstr $k]: [jval $v]" }
}
# corners
set cs {}
dict for {name c} [dict get $T corners] {
    foreach key {section vdd_mv temp_c views} {
        if {![dict exists $c $key]} { puts stderr "export: corner $name has no $key"; exit 1 }
    }
    set vdd [expr {[dict get $c vdd_mv] / 1000.0}]
    lappend cs "[jstr $name]: {\"section\": [jstr [dict get $c section]], \"vdd\": $vdd, \"temp\": [expr {double([dict get $c temp_c])}], \"vdd_mv\": [dict get $c vdd_mv], \"temp_c\": [dict get $c temp_c], \"views\": [dict get $c views]}"
}
lappend parts "\"corners\": {[join $cs {, }]}"
# the identity cells' bench values (`puf`: one dict of numbers)
if {[dict exists $T puf]} {
    set ps {}
    dict for {k v} [dict get $T puf] { lappend ps "[jstr $k]: [jval $v]" }
    lappend parts "\"puf\": {[join $ps {, }]}"
}
# cells: kind from the template, kit, description and class from the source's `cell` line
set kinds {logic tie physical seq puf}
set cl {}
dict for {name kind} [dict get $T cells] {
    if {[lsearch -exact $kinds $kind] < 0} { puts stderr "export: cell $name: kind $kind is not one of $kinds"; exit 1 }
    set src [file join $root cells $name.tcl]
    if {![file exists $src]} { puts stderr "export: cell $name: no source $src"; exit 1 }
    set f [open $src]; set text [read $f]; close $f
    set line ""
    foreach l [split $text \n] { if {[regexp {^cell\s} $l]} { set line $l; break } }
    if {$line eq "" || [lindex $line 1] ne $name} { puts stderr "export: $src: no `cell $name` line"; exit 1 }
    set opt [lrange $line 2 end]
    set kit ""; set desc ""; set class core
    foreach {o v} $opt {
        switch -- $o { -kit { set kit $v } -desc { set desc $v } -class { set class $v } }
    }
    lappend cl "{\"name\": [jstr $name], \"kind\": [jstr $kind], \"kit\": [jstr $kit], \"desc\": [jstr $desc], \"class\": [jstr $class]}"
}
lappend parts "\"cells\": \[[join $cl {, }]\]"
file mkdir [file dirname $out]
# a temporary file of this process: two exports at once (processes that found the export
# stale together) each rename their own onto it
set tmp $out.tmp.[pid]
set f [open $tmp w]
puts $f "{[join $parts {, }]}"
close $f
file rename -force $tmp $out
