# OpenSTA on the routed block at two corners with the block's SPEF.
# env: VTR_NETLIST VTR_TOP VTR_LIB_TT VTR_LIB_SS VTR_SPEF VTR_CLOCK_PERIOD VTR_OUT
proc env {k} { return $::env(VTR_$k) }
define_corners tt ss
read_liberty -corner tt [env LIB_TT]
read_liberty -corner ss [env LIB_SS]
read_verilog [env NETLIST]
link_design [env TOP]
read_spef -corner tt [env SPEF]
read_spef -corner ss [env SPEF]
set per [env CLOCK_PERIOD]
set inputs [all_inputs]
if {[llength [get_ports -quiet clk]]} {
  # a real clock: flip-flops in the block
  create_clock -name clk -period $per [get_ports clk]
  set_propagated_clock [get_clocks clk]
  set inputs {}
  foreach p [all_inputs] { if {[get_full_name $p] ne "clk"} { lappend inputs $p } }
  set kind reg
} else {
  # no flip-flops yet: a virtual clock times input -> output paths
  create_clock -name clk -period $per
  set kind io
}
# ports: launched and captured at the clock edge with 20% of the period outside
source [file join [file dirname [info script]] ports.tcl]
vtr_port_constraints $per $inputs
set f [open [env OUT]/sta.sum w]
# report_check_types at each corner, every kind of check this OpenSTA has, before the path
# groups below are defined (with them, -recovery and -removal alone find no path).  The
# -violators report must be empty; per kind: the worst slack ("none": no limit or arc in the
# Liberty or constraints, nothing to check) and the count of violators.  The sign of the
# worst slack is judged too: -violators compares within a tolerance, and a max capacitance
# exceeded by less than about 1 fF is not listed.
proc rows {txt {kind ""}} {   ;# result rows of a -format end report: {slack row}
  set out {}
  foreach l [split $txt "\n"] {
    if {![regexp {^(.*)\((MET|VIOLATED)\)\s*$} $l -> head st]} continue
    set nums {}
    foreach t [regexp -all -inline {\S+} $head] { if {[string is double -strict $t]} { lappend nums $t } }
    # a limit row is "pin limit value slack"; the slack column can be blank (a fanout
    # slack of -1 is printed as blanks): then it is the limit less the value
    if {[llength $nums] >= 3} { set s [lindex $nums end] } elseif {[llength $nums] == 2 && [string match max_* $kind]} {
      set s [expr {[lindex $nums 0] - [lindex $nums 1]}]
    } elseif {[llength $nums] == 2 && [string match min_* $kind]} {
      set s [expr {[lindex $nums 1] - [lindex $nums 0]}]
    } else { set s [expr {$st eq "MET" ? 0 : -1e30}] }
    lappend out [list $s [string trim $l]]
  }
  return $out
}
proc rpt {file args} { uplevel 1 [list report_check_types {*}$args -format end -digits 5 > $file]; set h [open $file]; set t [read $h]; close $h; return $t }
set kinds {max_slew max_capacitance max_fanout min_slew min_capacitance min_fanout max_delay min_delay
  recovery removal clock_gating_setup clock_gating_hold min_pulse_width min_period max_skew}
foreach c {tt ss} {
  set txt [rpt [env OUT]/sta_violators_$c.rpt -violators -corner $c -max_count 100000]
  set nv [llength [rows $txt]]
  set other 0
  foreach l [split $txt "\n"] { if {[string trim $l] ne "" && [string trim $l] ne "No paths found."} { incr other } }
  puts $f "$c.check_types.violators=$nv"
  puts $f "$c.check_types.lines=$other"
  puts "sta: $c report_check_types -violators: $nv violators, $other report lines"
  foreach k $kinds {
    set r [rows [rpt [env OUT]/sta_check_${c}_$k.rpt -$k -corner $c] $k]
    set v [llength [rows [rpt [env OUT]/sta_check_${c}_${k}_violators.rpt -$k -violators -corner $c -max_count 100000]]]
    if {[llength $r] == 0} { set s none; set w "" } else {
      set w [lindex [lsort -real -index 0 $r] 0]; set s [lindex $w 0]; set w [lindex $w 1]
    }
    puts $f "$c.check.$k=$s"
    puts $f "$c.check.$k.violators=$v"
    # the worst pin of a limit check: pin, its cell and port, limit and value
    if {$w ne "" && [regexp {^max_(slew|capacitance|fanout)$} $k]} {
      lassign $w pin lim val
      set cell port
      if {[string first / $pin] > 0} { set cell [get_property [get_cells [file dirname $pin]] ref_name] }
      puts $f "$c.check.$k.worst=$pin $cell [file tail $pin] $lim $val"
    }
    puts "sta: $c $k worst slack $s, $v violators"
  }
}
# the largest fanout of a driver pin (loads: cell inputs and output ports), the figure
# that a max_fanout limit would be checked against
set fo 0; set fopin ""
foreach p [get_pins *] {
  if {[get_property $p direction] ne "output"} continue
  set n [get_nets -quiet -of_objects $p]
  if {$n eq "" || $n eq "NULL"} continue
  set k [expr {[llength [get_pins -quiet -of_objects $n -filter "direction == input"]] + [llength [get_ports -quiet -of_objects $n -filter "direction == output"]]}]
  if {$k > $fo} { set fo $k; set fopin [get_full_name $p] }
}
if {$fopin ne ""} {
  puts $f "fanout.largest=$fo $fopin [get_property [get_cells [file dirname $fopin]] ref_name] [file tail $fopin]"
}
# path groups: register to register (when there are registers) and port paths
set groups {}
if {$kind eq "reg"} {
  group_path -name reg2reg -from [all_registers -clock_pins] -to [all_registers -data_pins]
  lappend groups reg2reg
}
group_path -name io -from [all_inputs] ; # input -> register / output
group_path -name io -to [all_outputs]
lappend groups io
# every net with a driver must carry SPEF parasitics
report_parasitic_annotation -report_unannotated > [env OUT]/sta_annotation.rpt
set ff [open [env OUT]/sta_annotation.rpt]; set txt [read $ff]; close $ff
# count unannotated and partially annotated signal drivers (supply nets have no SPEF)
proc net_loads {n} {
  if {![catch {get_pins $n} p] && $p ne ""} {
    return [expr {[llength [get_pins -of_objects [get_nets -of_objects $p]]] - 1}]
  }
  return 1
}
set un 0; set sec ""
foreach line [split $txt "\n"] {
  if {[regexp {Found \d+ unannotated} $line]} { set sec u; continue }
  if {[regexp {Found (\d+) partially} $line -> m]} { set sec p; incr un $m; continue }
  set n [string trim $line]
  # a driver whose net has no load (CTS's clkload dummies) has nothing to annotate
  if {$sec eq "u" && $n ne "" && [lsearch -exact {VPWR VGND} $n] < 0 && [net_loads $n] > 0} { incr un }
}
puts $f "unannotated=$un"
foreach c {tt ss} {
  foreach {d name} {max setup min hold} {
    set worst ""
    foreach g $groups {
      set paths [find_timing_paths -corner $c -path_delay $d -path_group $g -group_path_count 1]
      if {[llength $paths] == 0} { set s none } else { set s [format %.3f [get_property [lindex $paths 0] slack]] }
      puts $f "$c.$name.$g=$s"
      puts "sta: $c $name $g slack $s ns"
      if {$s ne "none" && ($worst eq "" || $s < $worst)} { set worst $s }
    }
    if {$worst eq ""} { set worst none }
    puts $f "$c.$name=$worst"
  }
  report_checks -corner $c -path_delay min_max -fields {slew cap input_pins} -digits 3 > [env OUT]/sta_$c.rpt
  # minimum pulse widths of the Liberty (clock high/low, RESET_B low) at the clock pins as
  # the propagated clock reaches them: the worst slack of the corner
  if {$kind eq "reg"} {
    report_check_types -min_pulse_width -corner $c -verbose > [env OUT]/sta_mpw_$c.rpt
    set fm [open [env OUT]/sta_mpw_$c.rpt]; set txt [read $fm]; close $fm
    set s none
    regexp {(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} $txt -> s
    puts $f "$c.pulse_width=$s"
    puts "sta: $c min pulse width slack $s ns"
  }
}
# power of the registers at tt as OpenSTA reads the Liberty (report_power): the inputs at the
# stated activity, the held ports constant, the clock from create_clock; per register kind the
# instances, the mean internal power per instance and the mean activity of its D pin and Q net
# (tests/flow_check.sh compares the mean internal power with versatrack/checks/stapower.py's
# simulation of one flip-flop at that activity).  An identity cell (pufsa_x1: no ff group, its
# rising_edge arcs make it a register here) has no D pin: no D activity is written for it
# (stapower.py pufpower simulates it with the clock alone)
if {$kind eq "reg"} {
  set_power_activity -input -activity [env POWER_ACTIVITY] -duty 0.5
  foreach ph $::env(VTR_POWER_HELD) {
    lassign [split $ph :] pn lv
    if {[llength [get_ports -quiet $pn]]} { set_power_activity -input_ports [get_ports $pn] -activity 0 -duty $lv }
  }
  set regs [all_registers -cells]
  report_power -corner tt -instances $regs -digits 8 > [env OUT]/power_tt.rpt
  set fp [open [env OUT]/power_tt.rpt]; set txt [read $fp]; close $fp
  set pw [dict create]
  foreach l [split $txt "\n"] {
    set t [regexp -all -inline {\S+} $l]
    if {[llength $t] == 5 && [string is double -strict [lindex $t 0]]} { dict set pw [lindex $t 4] [lindex $t 0] }
  }
  set kinds [dict create]
  foreach r $regs {
    set n [get_full_name $r]
    if {![dict exists $pw $n]} { error "power: no report_power row of $n" }
    set ref [get_property $r ref_name]
    if {[llength [get_pins -quiet $n/Q]] != 1} { error "power: register $n ($ref) has no pin Q" }
    set hasd [llength [get_pins -quiet $n/D]]
    if {$hasd} { lassign [get_property [get_pins $n/D] activity] dd dy }
    lassign [get_property [get_pins $n/Q] activity] qd qy
    set net [get_full_name [get_nets -of_objects [get_pins $n/Q]]]
    report_net -corner tt -digits 6 $net > [env OUT]/power_net.rpt
    set fn [open [env OUT]/power_net.rpt]; set rn [read $fn]; close $fn
    if {![regexp {Total capacitance: ([0-9.]+(?:[eE][+-]?[0-9]+)?)} $rn -> qc]} { error "power: no capacitance of net $net" }
    set vals [list n 1 internal [dict get $pw $n] q_density $qd q_load $qc]
    if {$hasd} { lappend vals d_density $dd d_duty $dy }
    if {[dict exists $kinds "$ref.n"] && [dict exists $kinds "$ref.d_density"] != $hasd} { error "power: instances of $ref with and without a pin D" }
    foreach {k v} $vals { if {![dict exists $kinds "$ref.$k"]} { dict set kinds "$ref.$k" 0.0 }; dict set kinds "$ref.$k" [expr {[dict get $kinds "$ref.$k"] + $v}] }
  }
  foreach k [lsort [dict keys $kinds *.n]] {
    set ref [file rootname $k]; set n [dict get $kinds $k]
    puts $f "power.tt.$ref.instances=[expr {int($n)}]"
    foreach q {internal d_density d_duty q_density q_load} {
      if {[dict exists $kinds "$ref.$q"]} { puts $f [format "power.tt.$ref.$q=%.6g" [expr {[dict get $kinds "$ref.$q"] / $n}]] }
    }
    puts "sta: tt power $ref: $n instances, mean internal [format %.4g [expr {[dict get $kinds $ref.internal] / $n}]] W"
  }
}
puts $f "kind=$kind"
puts $f "period=$per"
close $f
