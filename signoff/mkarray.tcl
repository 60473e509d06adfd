# signoff/mkarray.tcl -- build DRC test arrangements of standard cells as new Magic cells (+ GDS).
#
# usage: ARR_T=hd ARR_CELLS="vtr_hd__inv_1 vtr_hd__nand2_1" [ARR_OUT=build/hd/arr] [ARR_GDS=build/hd/gds]
#        [ARR_MODE=all|tb|arr] [ARR_LEFT="cells to build arrays for"] [ARR_TAP=vtr_hd__tap] [ARR_ROW2=same|reverse]
#        [ARR_MAGPATH="dirs"] [ARR_KIT="kit neighbours"] [ARR_TAPPITCH=um] [ARR_H=544: only without templates/T.tcl] \
#        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc signoff/mkarray.tcl </dev/null
#
# Makes, in ARR_OUT (.mag) and ARR_GDS (.gds):
#  tb_<X>   for each X in ARR_CELLS: [tap][X][tap] abutted in one row.
#  arr_<L>  for each left cell L in ARR_CELLS + ARR_KIT (or only those named in ARR_LEFT): three rows of
#           [tap] L|B1 [tap] L|B2 [tap] ... [tap] for every B in ARR_CELLS + ARR_KIT
#           (a kit left cell gets only own right cells: kit|kit pairs are the kit's business).
#           Row 0 normal (y 0..2.72), row 1 mirrored in y about y=2.72 (shares VPWR with row 0),
#           row 2 normal at y=5.44 (shares VGND with row 1), pairs in the same order (ARR_ROW2=same,
#           so vertical neighbours are mirrored copies of the same pair) or reversed (ARR_ROW2=reverse:
#           mixed vertical neighbours, which trips the KLayout deck even for kit-only rows).
#           A tap between consecutive pairs keeps every diffusion within the latch-up distance;
#           a pair wider than ARR_TAPPITCH (28 um, the block's row length between taps) gets a
#           tap between its cells too: such a pair can never abut in a block.
# Cell width is FIXED_BBOX (the abutment box Magic reads/writes), else the bounding box (warning).
# Kit cells come from the kit mag folder on the rcfile's search path (read only, never copied).
# Prints one line "mkarray OK ..." and exits 0, or "mkarray FAIL ..." and exits 1.

proc env_or {name def} { if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) } { return $def } }
proc fail {msg} { puts "mkarray FAIL: $msg"; exit 1 }

set root [file dirname [file dirname [file normalize [info script]]]]
set T     [env_or ARR_T hd]
set cells [env_or ARR_CELLS ""]
if {[llength $cells] == 0} {
  puts "usage: ARR_T=T ARR_CELLS=\"cells\" \[ARR_OUT=dir\] \[ARR_GDS=dir\] \[ARR_MODE=all|tb|arr\] \[ARR_LEFT=cells\] \[ARR_TAP=cell\] magic -dnull -noconsole -rcfile ...sky130A.magicrc signoff/mkarray.tcl </dev/null"
  fail "ARR_CELLS is empty"
}
set out   [file normalize [env_or ARR_OUT $root/build/$T/arr]]
set gdsd  [file normalize [env_or ARR_GDS $root/build/$T/gds]]
set mode  [env_or ARR_MODE all]
set tap   [env_or ARR_TAP vtr_${T}__tap]
# row length between two tap cells in a block (um): the Makefile passes twice
# the tapcell distance of flow/cfg/<T>.cfg (checkerboard, as OpenROAD's tapcell)
set tappitch [env_or ARR_TAPPITCH ""]
set split 0
set kit   [env_or ARR_KIT "sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__tapvpwrvgnd_1"]
# "none": a template without an installed kit library (hv)
if {$kit eq "none"} { set kit {} }
set left  [env_or ARR_LEFT ""]
set paths [env_or ARR_MAGPATH "$root/build/$T/mag"]
set row2  [env_or ARR_ROW2 same]
# row height in internal units (0.005 um): from the template's data; ARR_H only
# for arrangements of cells that have no template here (the self-test's kit rows)
set tfile [file join $root templates $T.tcl]
if {[file exists $tfile]} {
  source [file join $root retarget template.tcl]
  set H [expr {[dict get [vtr::load_template $tfile] height] / 5}]
} elseif {[string is integer -strict [env_or ARR_H ""]]} {
  set H $::env(ARR_H)
} else {
  fail "no template $tfile and no ARR_H (row height in 5 nm units)"
}

file mkdir $out $gdsd
foreach p $paths { addpath [file normalize $p] }
addpath $out
units internal
snap internal
crashbackups stop

# --- cell geometry: abutment box {llx lly urx ury} in internal units
array set abox {}
proc getbox {c} {
  global abox H
  if {[info exists abox($c)]} { return $abox($c) }
  # load of a missing cell silently makes an empty one: look for the file on the search path first
  set found ""
  foreach d [concat [list [pwd]] [path search]] {
    if {[file exists [file join $d $c.mag]]} { set found [file join $d $c.mag]; break }
  }
  if {$found eq ""} { fail "cell $c: no $c.mag on the search path" }
  if {[catch {load $c -silent} e]} { fail "cannot load $c: $e" }
  set b ""
  if {![catch {property FIXED_BBOX} v] && [llength $v] == 4} { set b $v }
  if {$b eq ""} {
    select top cell
    set b [box values]
    puts "warning: $c has no FIXED_BBOX, using its bounding box $b"
  }
  set h [expr {[lindex $b 3] - [lindex $b 1]}]
  if {$h != $H} { fail "$c is [expr {$h*0.005}] um high, not [expr {$H*0.005}]" }
  set abox($c) $b
  return $b
}
proc width {c} { set b [getbox $c]; expr {[lindex $b 2] - [lindex $b 0]} }

# place cell c with its abutment box lower-left at (x, rowbase); flip: mirror in y, top edge at rowbase
set ninst 0
proc place {c x rowbase flip} {
  global ninst
  set b [getbox $c]
  lassign $b llx lly urx ury
  box 0 0 0 0
  if {$flip} {
    getcell $c child $llx $ury parent $x $rowbase v
  } else {
    getcell $c child $llx $lly parent $x $rowbase
  }
  incr ninst
  return [expr {$x + $urx - $llx}]
}

proc newcell {name} {
  global out
  file delete -force $out/$name.mag
  load $name -silent
  units internal
  snap internal
}

proc finish {name} {
  global out gdsd
  # "save DIR/NAME" would rename the cell to the whole path (and GDS would carry it): save in place
  set here [pwd]
  cd $out
  save $name
  cd $here
  file delete -force $gdsd/$name.gds
  feedback clear
  gds write $gdsd/$name.gds
  set fb [feedback count]
  if {$fb != 0} {
    # Magic's hierarchical CIF reconciles the generated thick-oxide marker
    # layers (HVI, HVNTM) of abutted children in the parent and says so; the
    # delivered cells draw those layers to their edges themselves (their GDS
    # replaces the children after this step), so only those notes are
    # tolerated, and they are printed.  Anything else fails.
    feedback save $gdsd/$name.feedback.txt
    set f [open $gdsd/$name.feedback.txt]; set txt [read $f]; close $f
    set other 0; set hv 0
    foreach line [split $txt \n] {
      if {![string match "feedback add*" $line]} continue
      if {[regexp {layer (HVI|HVNTM): parent and child disagree on CIF} $line]} { incr hv } else { incr other }
    }
    if {$other} { fail "$name: gds write feedback count $fb ($other not thick-oxide marker reconciliation)" }
    puts "mkarray note: $name: $hv HVI/HVNTM parent/child reconciliations (thick-oxide markers)"
  }
  if {![file exists $gdsd/$name.gds] || ![file exists $out/$name.mag]} { fail "$name: output missing" }
}

# check every cell up front (loads them, verifies heights)
foreach c [concat $tap $cells $kit] { getbox $c }

set made {}
# (a) between taps
if {$mode eq "all" || $mode eq "tb"} {
  foreach c $cells {
    set name tb_$c
    newcell $name
    set x 0
    set x [place $tap $x 0 0]
    set x [place $c   $x 0 0]
    set x [place $tap $x 0 0]
    finish $name
    lappend made $name
  }
}

# (b) abutment arrays, one per left cell
if {$mode eq "all" || $mode eq "arr"} {
  if {![string is double -strict $tappitch]} { fail "ARR_TAPPITCH (um) not given: the Makefile derives it from flow/cfg/<T>.cfg" }
  set all $cells
  foreach k $kit { if {[lsearch -exact $all $k] < 0} { lappend all $k } }
  set lefts [expr {$left eq "" ? $all : $left}]
  foreach L $lefts {
    set rights [expr {[lsearch -exact $cells $L] < 0 ? $cells : $all}]
    set name arr_$L
    set order2 [expr {$row2 eq "reverse" ? [lreverse $rights] : $rights}]
    newcell $name
    foreach {row base flip order} [list 0 0 0 $rights 1 $H 1 $rights 2 [expr {2*$H}] 0 $order2] {
      set x 0
      set x [place $tap $x $base $flip]
      foreach B $order {
        set x [place $L $x $base $flip]
        # a pair wider than the block's tap pitch never abuts in a block (a
        # tap column always falls between): keep the latch-up distance there
        if {([width $L] + [width $B]) * 0.005 > $tappitch} { set x [place $tap $x $base $flip]; incr split }
        set x [place $B $x $base $flip]
        set x [place $tap $x $base $flip]
      }
    }
    finish $name
    lappend made $name
  }
}
puts "mkarray OK ($split pairs wider than the ${tappitch} um tap pitch get a tap between) [llength $made] cells ($ninst instances) in $out, gds in $gdsd: $made"
quit -noprompt
