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
# path groups: register to register (when there are registers) and port paths
set groups {}
if {$kind eq "reg"} {
  group_path -name reg2reg -from [all_registers -clock_pins] -to [all_registers -data_pins]
  lappend groups reg2reg
}
group_path -name io -from [all_inputs] ; # input -> register / output
group_path -name io -to [all_outputs]
lappend groups io
set f [open [env OUT]/sta.sum w]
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
puts $f "kind=$kind"
puts $f "period=$per"
close $f
