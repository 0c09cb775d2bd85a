# -----------------------------------------------------------------------------
# constraint.sdc   clocks, ports and crossings of the logic
# -----------------------------------------------------------------------------
# Port delays count from the mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl

set ref_period 20.0
set io_share   0.4

# fb runs fastest at ff_cold in band 0 with vctrl at the top of its window,
# where the extracted ring gives 1350 MHz, or 169 MHz (5.9 ns) at N = 8. 5 ns
# (a 1600 MHz ring) leaves 18 % for vctrl overshooting the window while the
# loop pulls in. The slow corner is held to the same period, though the ring
# there tops out near 890 MHz.
set fb_period 5.0

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb      -period $fb_period  [get_ports fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# -----------------------------------------------------------------------------
# Port groups
# -----------------------------------------------------------------------------
set bus_inputs  [get_ports {sel enable write addr[*] wdata[*]}]
set bus_outputs [get_ports {rdata[*] ready}]
set reset_input [get_ports rst_n]

# Every other input is a flag from the analog core into a synchroniser, and
# every other output goes to the core.
set named_inputs  [concat rst_n [lmap port $bus_inputs {get_name $port}]]
set named_outputs [lmap port $bus_outputs {get_name $port}]

set core_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni $named_inputs} { lappend core_inputs $port }
}
set core_outputs {}
foreach port [all_outputs] {
  if {[get_name $port] ni $named_outputs} { lappend core_outputs $port }
}

# -----------------------------------------------------------------------------
# Port budgets
# -----------------------------------------------------------------------------
# The bus leaves the SoC 40 % of the period on each side.
set ref_clock [at_mean_arrival ref_clk]
set io_delay  [expr {$ref_period * $io_share}]

set_input_delay  {*}$ref_clock -max $io_delay $bus_inputs
set_input_delay  {*}$ref_clock -min 0.5       $bus_inputs
set_output_delay {*}$ref_clock -max $io_delay $bus_outputs
set_output_delay {*}$ref_clock -min 0.0       $bus_outputs

# The core flags change at any time against ref_clk, so their budget only
# keeps the route to the first synchroniser stage short.
set_input_delay  {*}$ref_clock -max [expr {$ref_period / 2}] $core_inputs
set_input_delay  {*}$ref_clock -min 0.0                      $core_inputs

set_output_delay {*}$ref_clock -max 1.0 $core_outputs
set_output_delay {*}$ref_clock -min 0.0 $core_outputs

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
# Every path between ref_clk and fb ends in a synchroniser, a compare of Gray
# counts, an asynchronous clear, or pump_en and miss_arm, which the loss flag
# drives. The bits of a Gray count must land within one fb period, so each
# crossing gets that bound on its data path and no hold check.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to [get_clocks fb]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# rst_n is asserted asynchronously and released through reset_sync in each
# domain, so its route is bounded and has no hold check.
set_max_delay -ignore_clock_latency 5.0 -from $reset_input
set_false_path -hold -from $reset_input
