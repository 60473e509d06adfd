# Place and route of the proof block with plain OpenROAD (no ORFS).
# Started by flow/block.sh, which exports every VTR_* variable used here.
# Writes into $VTR_OUT: blk.def, blk.odb, blk_pwr.v (flat, with supply pins),
# blk.spef (OpenRCX), drt.rpt (detailed-route violations), pnr.sum (one key=value per line).

proc env {k} { return $::env(VTR_$k) }
proc lib {s} { return "[env LIB]__$s" }
set out [env OUT]
set t_start [clock milliseconds]
set_thread_count [env THREADS]
set sum [open $out/pnr.sum w]
proc note {k v} { puts $::sum "$k=$v"; flush $::sum; puts "pnr: $k=$v" }
set ::t_last [clock milliseconds]
proc lap {k} {   ;# seconds spent since the last lap, per stage
  set t [clock milliseconds]
  note "time.$k" [format %.2f [expr {($t - $::t_last) / 1000.0}]]
  set ::t_last $t
}

# ---- design
read_lef [env TECHLEF]
foreach f [env LEFS] { read_lef $f }
read_liberty [env LIBERTY]
read_verilog [env VERILOG]
link_design [env TOP]

# ---- floorplan on the template's site, tracks from the kit's tech LEF
# core for the utilisation, height over width CORE_ASPECT (1: square), each side at least
# CORE_MIN um (room for the met4/met5 grid)
set a 0.0
set dbu0 [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set m [$inst getMaster]
  set a [expr {$a + [$m getWidth] * [$m getHeight] / double($dbu0 * $dbu0)}]
}
set asp [env CORE_ASPECT]
if {!([string is double -strict $asp] && $asp > 0)} { error "CORE_ASPECT $asp: a positive number" }
set cw [expr {max([env CORE_MIN], sqrt($a / ([env UTIL] / 100.0) / $asp))}]
set ch [expr {max([env CORE_MIN], $cw * $asp)}]
set cs [env CORE_SPACE]
initialize_floorplan -site [env SITE] -die_area [list 0 0 [expr {$cw + 2 * $cs}] [expr {$ch + 2 * $cs}]] \
  -core_area [list $cs $cs [expr {$cs + $cw}] [expr {$cs + $ch}]]
make_tracks
# cells with their own tap column (flow/tap_columns.py: "CELL OFFSET_UM ..."): each instance
# takes the place of one aligned tap, its tap column next to where the tap's would be, so
# the row's latch-up distances and the tap-faces-tap rule across the rails are unchanged
set tapcol_insts {}
set tapcol_off [dict create]
foreach {m o} [env TAPCOLS] { dict set tapcol_off $m $o }
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [[ord::get_db_block] getInsts]] {
  if {[dict exists $tapcol_off [[$inst getMaster] getName]]} { lappend tapcol_insts $inst }
}
if {[env TAP_ALIGNED] eq "" && [llength $tapcol_insts]} {
  error "cells with a tap column need the aligned taps of TAP_ALIGNED"
}
if {[env TAP_ALIGNED] eq ""} {
  tapcell -distance [env TAP_DIST] -tapcell_master [lib [env TAP]]
} else {
  # hv: taps ALIGNED, the same x in every row (tapcell has no such option: it staggers the
  # rows), so that a cell with its own tap column can take one tap's place in its row and
  # the rows' latch-up distances stay those of the other rows.  In a row: first tap TAP_DIST
  # (floored to sites) from the row start, then every 2*TAP_DIST (floored to sites), and one
  # more at the row end if the last run would be longer than TAP_DIST: the same in-row
  # distances as tapcell's.
  set blk0 [ord::get_db_block]
  set tm [[ord::get_db] findMaster [lib [env TAP]]]
  if {$tm eq "NULL"} { error "TAP has no LEF" }
  set dbu [$blk0 getDbUnitsPerMicron]
  set tw [$tm getWidth]
  set k 0; set rowslots {}
  foreach r [$blk0 getRows] {
    set sw [[$r getSite] getWidth]
    set bb [$r getBBox]
    set x0 [$bb xMin]; set x1 [$bb xMax]; set y [$bb yMin]
    set first [expr {int(floor([env TAP_DIST] * $dbu / $sw)) * $sw}]
    set pitch [expr {int(floor(2 * [env TAP_DIST] * $dbu / $sw)) * $sw}]
    set xs {}
    for {set x [expr {$x0 + $first}]} {$x + $tw <= $x1} {incr x $pitch} { lappend xs $x }
    if {[llength $xs] == 0} { lappend xs $x0 }
    if {$x1 - ([lindex $xs end] + $tw) > [env TAP_DIST] * $dbu} { lappend xs [expr {$x1 - $tw}] }
    lappend rowslots [list $r $xs]
  }
  # tap-column cells: every other row from the second, the first slot where the cell fits
  # between the row start (or the previous tap) and the next tap (or the row end)
  set placed 0; set ri 1
  set nrows [llength $rowslots]
  foreach inst $tapcol_insts {
    set m [$inst getMaster]
    set off [expr {round([dict get $tapcol_off [$m getName]] * $dbu)}]
    set done 0
    for {} {$ri < $nrows && !$done} {incr ri 2} {
      lassign [lindex $rowslots $ri] r xs
      set bb [$r getBBox]
      for {set i 0} {$i < [llength $xs]} {incr i} {
        set x [lindex $xs $i]
        set lo [expr {$i == 0 ? [$bb xMin] : [lindex $xs [expr {$i - 1}]] + $tw}]
        set hi [expr {$i == [llength $xs] - 1 ? [$bb xMax] : [lindex $xs [expr {$i + 1}]]}]
        set cx [expr {$x + $off}]
        if {$cx < $lo || $cx + [$m getWidth] > $hi} continue
        $inst setOrient [$r getOrient]
        $inst setLocation $cx [$bb yMin]
        $inst setPlacementStatus FIRM
        lset rowslots $ri 1 [lreplace $xs $i $i]
        incr placed; set done 1; break
      }
    }
    if {!$done} { error "no tap slot for [$inst getName] ([$m getName]): the core is too small for it" }
  }
  note tap_column_cells $placed
  foreach rs $rowslots {
    lassign $rs r xs
    set y [[$r getBBox] yMin]
    foreach x $xs {
      set t [odb::dbInst_create $blk0 $tm "TAP_ALIGNED_$k"]
      $t setOrient [$r getOrient]
      $t setLocation $x $y
      $t setPlacementStatus FIRM
      incr k
    }
  }
  note taps_aligned $k
  note tap_pitch_um [expr {$pitch / double($dbu)}]
}
# ---- supplies: connect every instance (taps included) BEFORE dont_touch
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set block [ord::get_db_block]
set logic {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} { lappend logic [$inst getName] }
}
# keep every netlist cell: no resizer, no buffer removal (flip-flops excluded: CTS must
# be able to connect the clock to them)
set seqs [all_registers -cells]
set seqnames {}
foreach c $seqs { lappend seqnames [get_full_name $c] }
set keep {}
foreach n $logic { if {[lsearch -exact $seqnames $n] < 0} { lappend keep $n } }
set_dont_touch [get_cells $keep]
note kept [llength $keep]
note flops [llength $seqnames]

# ---- power grid: met1 rails on the rows, met4/met5 grid above
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width [env RAIL_W] -followpins
add_pdn_stripe -grid grid -layer met4 -width [env M4_W] -pitch [env M4_PITCH] -offset [env M4_OFFSET]
add_pdn_stripe -grid grid -layer met5 -width [env M5_W] -pitch [env M5_PITCH] -offset [env M5_OFFSET]
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen
lap pdn

# ---- placement (pins placed after a first -skip_io global placement)
source [env RCTCL]
# global placement on one thread: with more it spun for 13 to 25 s instead of 0.01 s here
# (4 and 8 threads on a loaded 8-core machine, and once 2 threads on 2 cores)
set_thread_count 1
global_placement -skip_io -density 0.6
lap gpl_skip_io
place_pins -hor_layers [env PIN_HOR] -ver_layers [env PIN_VER]
lap place_pins
global_placement -density 0.6
lap gpl
set_thread_count [env THREADS]
detailed_placement
if {[llength $seqnames] > 0} {
  create_clock -name clk -period [env CLOCK_PERIOD] [get_ports clk]
  set_propagated_clock [all_clocks]
  clock_tree_synthesis -root_buf [lib [env CTS_BUF]] -buf_list [list [lib [env CTS_BUF]]]
  detailed_placement
  # hold at the ports, timed as flow/sta.tcl does (input -min 0 against the propagated
  # clock): an input that reaches a flip-flop directly (scan_in -> saffscan_x1 SCD, 0.47 ns
  # clock insertion) violates hold; the resizer inserts our buffer, as a block flow would
  set ins {}
  foreach p [all_inputs] { if {[get_full_name $p] ne "clk"} { lappend ins $p } }
  source [file join [env ROOT] flow ports.tcl]
  vtr_port_constraints [env CLOCK_PERIOD] $ins
  estimate_parasitics -placement
  repair_timing -hold -hold_margin 0.05
  detailed_placement
}
check_placement -verbose

# ---- decap and fill from the library: one filler pass, decap first; when a filler
# has the decap's width, every other decap becomes that filler (so both are used)
filler_placement -prefix FILLER_ [concat [list [lib [env DECAP]]] [lmap c [env FILL] {lib $c}]]
set dmaster [[ord::get_db] findMaster [lib [env DECAP]]]
set same ""
foreach c [env FILL] {
  set m [[ord::get_db] findMaster [lib $c]]
  if {[$m getWidth] == [$dmaster getWidth]} { set same $m }
}
set k 0
foreach inst [$block getInsts] {
  if {[$inst getMaster] eq $dmaster} {
    if {$same ne "" && $k % 2 == 1} {
      $inst swapMaster $same
    } else {
      $inst rename "DECAP_[string range [$inst getName] 7 end]"
    }
    incr k
  }
}
# supply pins of the inserted cells
global_connect
check_placement -verbose

# ---- routing
set_global_routing_layer_adjustment met1-met5 0.2
set_routing_layers -signal met1-met5 -clock met1-met5
global_route -congestion_report_file $out/grt_congestion.rpt
lap grt
if {[catch {detailed_route -output_drc $out/drt.rpt -verbose 1} err]} {
  # DRT-0073 (a pin without any access point) stops the router: name the pins
  note drt_error [string map {"\n" " "} $err]
  close $sum
  exit 1
}
set nviol [detailed_route_num_drvs]
if {[file exists $out/drt.rpt]} {
  # cross-check with the report file
  set f [open $out/drt.rpt]; set nrpt [regexp -all -line {^\s*violation type} [read $f]]; close $f
  if {$nrpt > $nviol} { set nviol $nrpt }
}
lap drt
note drt_violations $nviol

# ---- results
set n 0; set area 0.0; set counts [dict create]; set nl 0; set larea 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  dict incr counts [$m getName]
  incr n
  set a [expr {[$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
  set area [expr {$area + $a}]
  if {[$m getType] eq "CORE"} { incr nl; set larea [expr {$larea + $a}] }
}
note logic_cells $nl
note logic_area_um2 [format %.2f $larea]
set die [$block getDieArea]
note instances $n
note cell_area_um2 [format %.2f $area]
note die_um [format "%.2fx%.2f" [expr {([$die xMax]-[$die xMin])/double($dbu)}] [expr {([$die yMax]-[$die yMin])/double($dbu)}]]
dict for {m c} $counts { note "count.$m" $c }
write_def $out/blk.def
write_db $out/blk.odb
write_verilog -include_pwr_gnd $out/blk_pwr.v
write_verilog $out/blk_route.v
extract_parasitics -ext_model_file [env RCX]
write_spef $out/blk.spef
lap write_rcx
note time_s [format %.1f [expr {([clock milliseconds] - $t_start) / 1000.0}]]
close $sum
