# -----------------------------------------------------------------------------
# report.tcl   slack, paths and cell counts of the routed logic
# -----------------------------------------------------------------------------
set results $::env(ARGYLE_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(ARGYLE_SLOW_LIB)
read_liberty -corner fast $::env(ARGYLE_FAST_LIB)
read_db $results/6_final.odb

# The SDC's port budgets take the clock latency from the parasitics, and its
# set_load is timed wrongly until they are read again.
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(ARGYLE_SDC)
read_spef $results/6_final.spef

# -----------------------------------------------------------------------------
# Worst path of each clock at each corner
# -----------------------------------------------------------------------------
proc path_line {corner clock check side} {
  set ends [find_timing_paths -path_delay $side -corner $corner -to [get_clocks $clock] \
    -group_path_count 1 -endpoint_path_count 1]
  set worst ""
  foreach end $ends {
    set slack [get_property $end slack]
    if {$worst eq "" || $slack < [get_property $worst slack]} { set worst $end }
  }
  if {$worst eq ""} { error "no $check path to $clock at $corner" }
  set start [get_full_name [get_property $worst startpoint]]
  set stop  [get_full_name [get_property $worst endpoint]]
  puts [format "path %s %s %s %.4f %s %s" $corner $clock $check [get_property $worst slack] $start $stop]
}

foreach corner {slow fast} {
  foreach clock {ref_clk fb} {
    path_line $corner $clock setup max
    path_line $corner $clock hold  min
  }
}

# Every check, whatever its clock
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set ends [find_timing_paths -path_delay $side -corner $corner -group_path_count 1]
    if {![llength $ends]} { error "no $check path at $corner" }
    set worst [get_property [lindex $ends 0] slack]
    foreach end $ends { set worst [expr {min($worst, [get_property $end slack])}] }
    puts [format "worst %s %s %.4f" $corner $check $worst]
  }
}

# -----------------------------------------------------------------------------
# Unconstrained endpoints
# -----------------------------------------------------------------------------
set unconstrained 0
foreach end [find_timing_paths -unconstrained -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
  if {[$end is_unconstrained]} { incr unconstrained }
}
puts "unconstrained $unconstrained"

# -----------------------------------------------------------------------------
# Cells by kind
# -----------------------------------------------------------------------------
set block [ord::get_db_block]
set dbu   [expr {double([$block getDbUnitsPerMicron])}]
set die   [$block getDieArea]
puts [format "die %.3f %.3f" [expr {[$die dx] / $dbu}] [expr {[$die dy] / $dbu}]]

array set count {flop 0 combinational 0 clock 0 tap 0 fill 0}
array set area  {flop 0 combinational 0 clock 0 tap 0 fill 0}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name   [$master getName]
  set type   [$master getType]
  if {$type eq "CORE_SPACER" || [regexp {__(fill|decap)} $name]} {
    set kind fill
  } elseif {$type eq "CORE_WELLTAP" || [regexp {__tap} $name]} {
    set kind tap
  } elseif {[regexp {__(df|dl|edf|sdf|sdl)} $name]} {
    set kind flop
  } else {
    set kind combinational
    foreach term [$inst getITerms] {
      if {[$term isOutputSignal]} {
        set pin [sta::find_pin [$inst getName]/[[$term getMTerm] getName]]
        if {$pin ne "NULL" && [sta::is_clock $pin]} { set kind clock }
      }
    }
  }
  incr count($kind)
  set area($kind) [expr {$area($kind) + [$master getWidth] * [$master getHeight] / $dbu / $dbu}]
}
foreach kind {flop combinational clock tap fill} {
  puts [format "cells %s %d %.3f" $kind $count($kind) $area($kind)]
}
puts "report finished"
