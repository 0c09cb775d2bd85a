# -----------------------------------------------------------------------------
# ring.tcl   ring core layout, nine stages and enable inverters
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Sizes shared with the schematic
# -----------------------------------------------------------------------------
set plate_hold   pmos             ;# or resistor (res_xhigh_po_0p35 of res_l)
set res_l        30.0
set switch_w     {1.0 1.5 2.0 4.0}
set hold_w       {0.42 0.42 0.84 1.68}

# stage devices: total width (um) and fingers
set size(msp)    {72.0  6}
set size(mhp)    {96.0  8}
set size(mp3)    {15.75 3}
set size(mp1)    {6.75  1}
set size(mrp)    {0.42  1}
set size(msn)    {36.0  5}
set size(mfn)    {48.0  6}
set size(mn3)    {3.6   1}
set size(mn1)    {5.4   1}
set size(mrn)    {0.42  1}
set cap_units    {1 2 4 8}

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------
set stage_w      14.5
set track_w      0.2
set track_pitch  1.2

# stage columns: switches and starving pair, look-back 3, look-back 1,
# reset, output
set x_msn        1.645
set x_mfn        5.515
set x_msp        1.885
set x_mhp        6.575
set x_in3        10.545
set x_in1        12.1
set x_rst        13.2
set x_out        14.0

# rows above the lower vss rail
set y_vss        0.4
set y_nbase      2.4
set y_ntop       [expr {$y_nbase + 8.0}]
set y_ns         [expr {$y_ntop - 1.2}]
set y_nt         [expr {$y_nbase + 2.0}]
set y_vtail      [expr {$y_nbase + 9.6}]
set y_en         [expr {$y_vtail + 0.6}]
set y_rst        [expr {$y_en + 0.6}]
set y_track0     [expr {$y_rst + 1.2}]
set y_rstb       [expr {$y_track0 + 8*$track_pitch + 1.2}]
set y_enb        [expr {$y_rstb + 0.6}]
set y_vtailp     [expr {$y_enb + 0.6}]
set y_pbase      [expr {$y_vtailp + 1.4}]
set y_ptop       [expr {$y_pbase + 12.8}]
set y_pt         [expr {$y_pbase + 2.4}]
set y_ps         [expr {$y_pbase + 1.2}]
set y_vdd        [expr {$y_ptop + 1.4}]

# Tracks in phase order: neighbours are one stage delay apart and switch
# almost together, which keeps their coupling off the ring's load.
set track_order  {0 2 4 6 8 1 3 5 7}

# Row slot of each stage: this order keeps the three taps of every phase
# within about six stage pitches, against eight in stage order.
set stage_slot   {0 1 2 3 7 8 5 6 4}

# band bank below the lower vss rail
set y_capbar     -1.6
set y_captop     -3.4
set cap_gap      1.6
set x_col0       2.23
set x_col1       7.29
set x_cb         {6.09 7.29 8.49 2.2}

set inv_x        {-3.6 -1.6}
set left_x       -5.0

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
  box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
  paint $layer
}

proc label_at {name layer x y} {
  box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
  label $name FreeSans 0.3 0 0 0 c $layer
  port make
}

# one kit device, generated once per size; returns its geometry in um
proc make_device {gen args} {
  global devcache devcount
  set key [list $gen {*}$args]
  if {[info exists devcache($key)]} { return $devcache($key) }
  global current
  load scratch -silent
  set p [sky130::${gen}_defaults]
  foreach {k v} $args { dict set p $k $v }
  box values 0 0 0 0
  magic::gencell sky130::$gen g[incr devcount] {*}$p
  set cell [instance list celldef g$devcount]
  load $cell
  save $cell
  set geom [dict create cell $cell]
  set layer ""
  set file [open $cell.mag r]
  foreach line [split [read $file] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
      dict lappend geom $layer [list [expr {$a*0.005}] [expr {$b*0.005}] \
                                     [expr {$c*0.005}] [expr {$d*0.005}]]
    }
  }
  close $file
  load $current
  set devcache($key) $geom
  return $geom
}

proc place {geom cx cy {flip 0}} {
  set orient [expr {$flip ? "v" : ""}]
  getcell [dict get $geom cell] {*}$orient child 0 0 parent [grid $cx]um [grid $cy]um
  set placed [dict create cx $cx cy $cy]
  foreach {layer rects} $geom {
    if {$layer eq "cell"} continue
    set moved {}
    foreach r $rects {
      lassign $r a b c d
      if {$flip} { set t [expr {-$d}]; set d [expr {-$b}]; set b $t }
      lappend moved [list [expr {$a+$cx}] [expr {$b+$cy}] [expr {$c+$cx}] [expr {$d+$cy}]]
    }
    dict set placed $layer $moved
  }
  return $placed
}

# source and drain contact stripes, left to right
proc stripes {dev} {
  set list {}
  foreach layer {ndiffc pdiffc} {
    if {[dict exists $dev $layer]} { set list [dict get $dev $layer] }
  }
  return [lsort -real -index 0 $list]
}

proc stripe_x {dev index} {
  lassign [lindex [stripes $dev] $index] a b c d
  return [expr {($a + $c) / 2.0}]
}

# via1 on a stripe, and an m2 bar through a set of stripes
proc stripe_via {x y} {
  rect metal1 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}]
  rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc bar {dev indices y {x_to ""}} {
  set xs {}
  foreach i $indices {
    set x [stripe_x $dev $i]
    stripe_via $x $y
    lappend xs $x
  }
  if {$x_to ne ""} { lappend xs $x_to }
  set xs [lsort -real $xs]
  rect metal2 [expr {[lindex $xs 0]-0.22}] [expr {$y-0.2}] [expr {[lindex $xs end]+0.22}] [expr {$y+0.2}]
}

# stripe metal run out to a rail or a bar row
proc extend {dev indices y} {
  foreach i $indices {
    lassign [lindex [stripes $dev] $i] a b c d
    set x [expr {($a + $c) / 2.0}]
    set y_from [expr {$y > $d ? $d : $b}]
    rect metal1 [expr {$x-0.115}] [expr {min($y, $y_from)}] [expr {$x+0.115}] [expr {max($y, $y_from)}]
  }
}

proc m2bar {x1 x2 y} {
  rect metal2 [expr {min($x1,$x2)-0.2}] [expr {$y-0.2}] [expr {max($x1,$x2)+0.2}] [expr {$y+0.2}]
}

# via stacks with their pads
proc via12 {x y} {
  rect metal1 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}]
  rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via23 {x y} {
  rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via34 {x y} {
  rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc m3line {x y1 y2} {
  rect metal3 [expr {$x-0.2}] [expr {min($y1,$y2)-0.2}] [expr {$x+0.2}] [expr {max($y1,$y2)+0.2}]
}

# Gate strap on one side (1 top, -1 bottom). A poly bar ties the fingers,
# because at L = 0.15 the kit alternates the gate contacts top and bottom.
# Returns the centre and outer edge of the metal1 bar.
proc gate {dev side} {
  set pads {}
  foreach r [dict get $dev polycont] {
    lassign $r a b c d
    if {($b + $d) * $side > 2 * $side * [dict get $dev cy]} { lappend pads $r }
  }
  # the far contacts carry a speck of metal1, grown outward to its minimum area
  foreach r [dict get $dev polycont] {
    lassign $r a b c d
    if {[lsearch -exact $pads $r] >= 0} continue
    if {$side > 0} {
      rect metal1 [expr {$a-0.06}] [expr {$b-0.28}] [expr {$c+0.06}] [expr {$d+0.03}]
    } else {
      rect metal1 [expr {$a-0.06}] [expr {$b-0.03}] [expr {$c+0.06}] [expr {$d+0.28}]
    }
  }
  set pads [lsort -real -index 0 $pads]
  set px1 [lindex $pads 0 0]
  set px2 [lindex $pads end 2]
  set cy1 [lindex $pads 0 1]
  set cy2 [lindex $pads 0 3]
  if {[llength [stripes $dev]] > 2} {
    set gx1 1e9; set gx2 -1e9
    foreach r [dict get $dev poly] {
      lassign $r a b c d
      set gx1 [expr {min($gx1,$a)}]; set gx2 [expr {max($gx2,$c)}]
    }
    set diff_edge [dict get $dev diff_$side]
    if {$side > 0} {
      rect poly $gx1 [expr {$diff_edge+0.13}] $gx2 [expr {$cy2+0.08}]
    } else {
      rect poly $gx1 [expr {$cy1-0.08}] $gx2 [expr {$diff_edge-0.13}]
    }
  }
  rect metal1 [expr {$px1-0.06}] [expr {$cy1-0.03}] [expr {$px2+0.06}] [expr {$cy2+0.03}]
  set xc [expr {($px1 + $px2) / 2.0}]
  set outer [expr {$side > 0 ? $cy2 + 0.03 : $cy1 - 0.03}]
  return [list $xc $outer]
}

# gate metal1 run to an m2 lane
proc gate_to_lane {dev side y_lane} {
  lassign [gate $dev $side] xc outer
  rect metal1 [expr {$xc-0.16}] [expr {min($outer,$y_lane)-0.05}] [expr {$xc+0.16}] [expr {max($outer,$y_lane)+0.05}]
  via12 $xc $y_lane
}

# gate via stack to metal3, just outside the bar
proc gate_to_m3 {dev side} {
  lassign [gate $dev $side] xc outer
  set y [expr {$outer + $side*0.2}]
  rect metal1 [expr {$xc-0.16}] [expr {$outer - $side*0.1}] [expr {$xc+0.16}] [expr {$y + $side*0.2}]
  via12 $xc $y
  via23 $xc $y
  return [list $xc $y]
}

# Mosfet placed by one diffusion edge: side 1 grows up from base with its
# gate contacts on top, side -1 grows down with them below. Only the
# generator's top contacts are strapped, so the pull-ups are generated the
# same way and flipped.
proc mos {gen w l nf x base side} {
  set geom [make_device $gen w $w l $l nf $nf guard 0 topc 1 botc 0]
  set dmin 1e9; set dmax -1e9
  foreach layer {ndiff pdiff} {
    if {![dict exists $geom $layer]} continue
    foreach r [dict get $geom $layer] {
      set dmin [expr {min($dmin, [lindex $r 1])}]
      set dmax [expr {max($dmax, [lindex $r 3])}]
    }
  }
  set cy [expr {$side > 0 ? $base - $dmin : $base + $dmin}]
  set dev [place $geom $x $cy [expr {$side < 0}]]
  dict set dev diff_1  [expr {$side > 0 ? $cy + $dmax : $cy - $dmin}]
  dict set dev diff_-1 [expr {$side > 0 ? $cy + $dmin : $cy - $dmax}]
  return $dev
}

# one stage device from the size table, by its diffusion edge
proc fet {name gen l x base side} {
  global size
  lassign $size($name) w nf
  return [mos $gen [expr {$w / $nf}] $l $nf $x $base $side]
}

# stripe indices of one terminal: sources even, drains odd
proc sources {dev} { set r {}; for {set i 0} {$i < [llength [stripes $dev]]} {incr i 2} { lappend r $i }; return $r }
proc drains {dev}  { set r {}; for {set i 1} {$i < [llength [stripes $dev]]} {incr i 2} { lappend r $i }; return $r }

# substrate or well tap under a rail of metal1 and metal2
proc rail {kind x1 x2 y} {
  if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
  rect $diff   $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
  rect $cont   [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  rect locali  [expr {$x1+0.1}] [expr {$y-0.17}] [expr {$x2-0.1}] [expr {$y+0.17}]
  rect viali   [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  rect metal1  $x1 [expr {$y-0.4}] $x2 [expr {$y+0.4}]
  rect via1    [expr {$x1+0.2}] [expr {$y-0.13}] [expr {$x2-0.2}] [expr {$y+0.13}]
  rect metal2  $x1 [expr {$y-0.4}] $x2 [expr {$y+0.4}]
}

# n-well tap on metal1 alone, so that metal2 runs can cross it
proc well_rail {x1 x2 y} {
  rect nsd     $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
  rect nsc     [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  rect locali  [expr {$x1+0.1}] [expr {$y-0.17}] [expr {$x2-0.1}] [expr {$y+0.17}]
  rect viali   [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  rect metal1  $x1 [expr {$y-0.4}] $x2 [expr {$y+0.4}]
}

proc lane {layer x1 x2 y {w 0.3}} {
  rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]
}

set N   sky130_fd_pr__nfet_01v8
set NLV sky130_fd_pr__nfet_01v8_lvt
set P   sky130_fd_pr__pfet_01v8
set devcount 0

# -----------------------------------------------------------------------------
# Stage cell
# -----------------------------------------------------------------------------
set current ring_stage
load ring_stage -silent

# lower vss rail and stage lanes
rail p 0 $stage_w $y_vss
foreach y [list $y_vtail $y_en $y_rst $y_rstb $y_enb $y_vtailp] {
  lane metal2 0 $stage_w $y
}

# pull-down side: switch, tail, look-backs and reset hold
set msn [fet msn $N   0.15 $x_msn $y_nbase 1]
set mfn [fet mfn $N   0.3  $x_mfn $y_nbase 1]
set mn3 [fet mn3 $NLV 0.15 $x_in3 [expr {$y_ntop - [lindex $size(mn3) 0]}] 1]
set mn1 [fet mn1 $NLV 0.15 $x_in1 [expr {$y_ntop - [lindex $size(mn1) 0]}] 1]
set mrn [fet mrn $N   0.15 $x_rst [expr {$y_ntop - [lindex $size(mrn) 0]}] 1]

# the fingers' far contacts block a stripe run, so the switch sources
# reach the rail over a bar at the cell edge
bar $msn [sources $msn] [expr {$y_nbase+0.5}] 0.1
rect metal2 -0.1 $y_vss 0.3 [expr {$y_nbase+0.5}]
extend $mrn {0} $y_vss

# outputs meet at the channel edge of both rows, which keeps the output
# column short
set y_nd [expr {$y_ntop - 0.21}]
bar $mn3 {1} $y_nd $x_out
bar $mn1 {1} $y_nd
bar $mrn {1} $y_nd
bar $mfn [drains $mfn] $y_ns [stripe_x $mn1 0]
bar $mn3 {0} $y_ns
bar $mn1 {0} $y_ns
bar $msn [drains $msn] $y_nt [stripe_x $mfn [lindex [sources $mfn] end]]
bar $mfn [sources $mfn] $y_nt

gate_to_lane $mfn 1 $y_vtail
gate_to_lane $msn 1 $y_en
lassign [gate_to_m3 $mn3 1] x y_n3
lassign [gate_to_m3 $mn1 1] x y_n1
lassign [gate_to_m3 $mrn 1] x y_nr

# pull-up side
set msp [fet msp $P 0.15 $x_msp $y_ptop -1]
set mhp [fet mhp $P 0.3  $x_mhp $y_ptop -1]
set mp3 [fet mp3 $P 0.15 $x_in3 [expr {$y_pbase + [lindex $size(mp3) 0] / [lindex $size(mp3) 1]}] -1]
set mp1 [fet mp1 $P 0.15 $x_in1 [expr {$y_pbase + [lindex $size(mp1) 0]}] -1]
set mrp [fet mrp $P 0.15 $x_rst [expr {$y_pbase + [lindex $size(mrp) 0]}] -1]

rect nwell 0 [expr {$y_pbase-1.2}] $stage_w [expr {$y_vdd+0.8}]
rail n 0 $stage_w $y_vdd
bar $msp [sources $msp] [expr {$y_ptop-0.4}] 0.1
rect metal2 -0.1 [expr {$y_ptop-0.4}] 0.3 $y_vdd
extend $mrp {0} $y_vdd
set y_pd [expr {$y_pbase + 0.21}]
bar $mp3 [drains $mp3] $y_pd $x_out
bar $mp1 {1} $y_pd
bar $mrp {1} $y_pd
bar $mhp [drains $mhp] $y_ps [stripe_x $mp1 0]
bar $mp3 [sources $mp3] $y_ps
bar $mp1 {0} $y_ps
bar $msp [drains $msp] $y_pt [stripe_x $mhp [lindex [sources $mhp] end]]
bar $mhp [sources $mhp] $y_pt

gate_to_lane $mhp -1 $y_vtailp
gate_to_lane $msp -1 $y_enb
lassign [gate_to_m3 $mp3 -1] x y_p3
lassign [gate_to_m3 $mp1 -1] x y_p1
lassign [gate_to_m3 $mrp -1] x y_pr

# look-back and output columns through the phase channel
m3line $x_in3 $y_n3 $y_p3
m3line $x_in1 $y_n1 $y_p1
m3line $x_rst $y_vss $y_rst
m3line $x_rst $y_rstb $y_vdd
m3line $x_rst $y_nr $y_rst
m3line $x_rst $y_pr $y_rstb
via23 $x_out $y_nd
via23 $x_out $y_pd
m3line $x_out $y_nd $y_pd

# -----------------------------------------------------------------------------
# Band bank: MIM units, plate holds and band switches
# -----------------------------------------------------------------------------
# output down to the top plates
via34 $x_out $y_nd
rect metal4 [expr {$x_out-0.25}] [expr {$y_capbar-0.2}] [expr {$x_out+0.25}] $y_nd
rect metal4 [expr {$x_col0-1.2}] [expr {$y_capbar-0.25}] [expr {$x_out+0.25}] [expr {$y_capbar+0.25}]

# Bit 3 fills column 0, bits 0, 1 and 2 share column 1 from the top. The
# runs from the lower plates pass under the bits above them.
set y_top(3) $y_captop
set y_top(0) $y_captop
foreach bit {3 0 1 2} {
  set units [lindex $cap_units $bit]
  set geom [make_device sky130_fd_pr__cap_mim_m3_1 w 2 l 2.4 nx 1 ny $units]
  set m3y2 -1e9; set m3y1 1e9
  foreach r [dict get $geom metal3] {
    set m3y2 [expr {max($m3y2,[lindex $r 3])}]
    set m3y1 [expr {min($m3y1,[lindex $r 1])}]
  }
  if {$bit == 1} { set y_top(1) [expr {$y_bot(0) - $cap_gap}] }
  if {$bit == 2} { set y_top(2) [expr {$y_bot(1) - $cap_gap}] }
  set xc [expr {$bit == 3 ? $x_col0 : $x_col1}]
  set cy [expr {$y_top($bit) - $m3y2}]
  place $geom $xc $cy
  set y_bot($bit) [expr {$cy + $m3y1}]
  # top plate strip up to the output bar
  set xs [expr {$xc - 0.8}]
  rect metal4 [expr {$xs-0.4}] [expr {$y_bot($bit)+0.4}] [expr {$xs+0.4}] $y_capbar
  # bottom plate taken down clear of the capm, then over to its run
  set xb [lindex $x_cb $bit]
  set yv [expr {$y_bot($bit) + 1.2}]
  via23 [expr {$xc + 1.0}] $yv
  m2bar [expr {$xc + 1.0}] $xb $yv
}

if {$plate_hold eq "resistor"} {
  # Plate resistors lie under their own bit's run, output end up, so the
  # bottom head takes the run's via directly.
  set rgeom [make_device sky130_fd_pr__res_xhigh_po_0p35 l $res_l guard 0]
  set head 0
  foreach r [dict get $rgeom xpolycontact] { set head [expr {max($head,[lindex $r 3])}] }
  set y_rc  [expr {$y_capbar + 0.9 - $head}]
  set y_low [expr {$y_rc - $head}]
  foreach bit {0 1 2 3} {
    set xb [lindex $x_cb $bit]
    place $rgeom $xb $y_rc
    via12 $xb $y_capbar
    via23 $xb $y_capbar
    via34 $xb $y_capbar
    via12 $xb [expr {$y_low + 1.0}]
  }
  set y_sw [expr {$y_low - 4.0}]
} else {
  # PMOS plate holds in an n-well strip under the bank
  set y_bank [expr {min($y_bot(3), $y_bot(2))}]
  set y_vddh [expr {$y_bank - 1.0}]
  set y_hout [expr {$y_vddh - 1.0}]
  set y_ht   [expr {$y_hout - 0.55}]
  set y_sw   [expr {$y_ht - [tcl::mathfunc::max {*}$hold_w] - 4.9}]
}

# band switches below, gates up to the band lanes
set y_rail2 [expr {$y_sw - [tcl::mathfunc::max {*}$switch_w] - 1.3}]
rail p 0 $stage_w $y_rail2
foreach bit {0 1 2 3} {
  set y_band($bit) [expr {$y_sw + 0.9 + 0.8*$bit}]
  lane metal3 0 $stage_w $y_band($bit)
}
foreach bit {0 1 2 3} {
  set w  [lindex $switch_w $bit]
  set xb [lindex $x_cb $bit]
  set dev [mos $N $w 0.15 1 [expr {$xb - 0.24}] [expr {$y_sw - $w}] 1]
  extend $dev {0} $y_rail2
  set yd [expr {$y_sw - $w/2.0}]
  set xd [stripe_x $dev 1]
  stripe_via $xd $yd
  m2bar $xd $xb $yd
  rect metal2 [expr {$xb-0.2}] [expr {$yd-0.2}] [expr {$xb+0.2}] [expr {$y_bot($bit)+1.4}]
  lassign [gate $dev 1] xg outer
  set xv [expr {$xb - 0.6}]
  rect metal1 [expr {$xg-0.15}] [expr {$outer-0.05}] [expr {$xg+0.15}] [expr {$y_band($bit)+0.15}]
  rect metal1 [expr {$xv-0.15}] [expr {$y_band($bit)-0.2}] [expr {$xg+0.15}] [expr {$y_band($bit)+0.2}]
  via12 $xv $y_band($bit)
  via23 $xv $y_band($bit)
}

# plate holds: source to the output, gate down to its band lane
if {$plate_hold eq "pmos"} {
  set x_hout 9.9
  set y_well [expr {$y_ht - [tcl::mathfunc::max {*}$hold_w] - 1.0}]
  rect nwell 0 $y_well $stage_w [expr {$y_vddh + 0.7}]
  well_rail 0 $stage_w $y_vddh
  foreach bit {0 1 2 3} {
    set xb [lindex $x_cb $bit]
    set dev [mos $P [lindex $hold_w $bit] 0.15 1 [expr {$xb - 0.24}] $y_ht -1]
    extend $dev {0} $y_hout
    set xd [stripe_x $dev 1]
    stripe_via $xd [expr {$y_ht - 0.21}]
    m2bar $xd $xb [expr {$y_ht - 0.21}]
    lassign [gate $dev -1] xg outer
    rect metal1 [expr {$xg-0.15}] [expr {$y_band($bit)-0.2}] [expr {$xg+0.15}] [expr {$outer+0.05}]
  }
  rect metal1 [expr {[lindex $x_cb 3]-0.7}] [expr {$y_hout-0.15}] [expr {$x_hout+0.2}] [expr {$y_hout+0.15}]
  via12 $x_hout $y_hout
  via23 $x_hout $y_hout
  via34 $x_hout $y_hout
  rect metal4 [expr {$x_hout-0.25}] $y_hout [expr {$x_hout+0.25}] $y_capbar
}
save ring_stage

# -----------------------------------------------------------------------------
# Top cell: nine stages, phase tracks, reset choice, enable inverters
# -----------------------------------------------------------------------------
set current ring
load ring -silent
for {set k 0} {$k < 9} {incr k} {
  set x_stage($k) [expr {[lindex $stage_slot $k]*$stage_w}]
  getcell ring_stage child 0 0 parent [grid $x_stage($k)]um 0um
}

# Stage k drives track k and reads tracks k-1 and k-3. Each track spans its
# three taps and is then drawn out to the longest span, so every phase
# carries the same wire.
set x_row1 [expr {$x_in3 - 0.6}]
set x_row2 [expr {8*$stage_w + $x_out + 0.6}]
set span 0
for {set k 0} {$k < 9} {incr k} {
  set taps [list [expr {$x_stage($k) + $x_out}] \
                 [expr {$x_stage([expr {($k+1) % 9}]) + $x_in1}] \
                 [expr {$x_stage([expr {($k+3) % 9}]) + $x_in3}]]
  set x_track1($k) [expr {[tcl::mathfunc::min {*}$taps] - 0.6}]
  set x_track2($k) [expr {[tcl::mathfunc::max {*}$taps] + 0.6}]
  set span [expr {max($span, $x_track2($k) - $x_track1($k))}]
}
for {set k 0} {$k < 9} {incr k} {
  if {$x_track1($k) + $span <= $x_row2} {
    set x_track2($k) [expr {$x_track1($k) + $span}]
  } else {
    set x_track1($k) [expr {$x_track2($k) - $span}]
  }
  set y_track($k) [expr {$y_track0 + [lsearch $track_order $k]*$track_pitch}]
  lane metal2 $x_track1($k) $x_track2($k) $y_track($k) $track_w
}
for {set k 0} {$k < 9} {incr k} {
  set x0 $x_stage($k)
  via23 [expr {$x0 + $x_out}] $y_track($k)
  via23 [expr {$x0 + $x_in1}] $y_track([expr {($k+8) % 9}])
  via23 [expr {$x0 + $x_in3}] $y_track([expr {($k+6) % 9}])
  if {$k % 2 == 0} {
    via23 [expr {$x0 + $x_rst}] $y_rstb
    via23 [expr {$x0 + $x_rst}] $y_vss
  } else {
    via23 [expr {$x0 + $x_rst}] $y_vdd
    via23 [expr {$x0 + $x_rst}] $y_rst
  }
}

# rails and lanes through the inverter column
rail p $left_x 0 $y_vss
rail p $left_x 0 $y_rail2
rail n $left_x 0 $y_vdd
rect nwell [expr {$left_x-0.3}] [expr {$y_pbase-1.2}] 0 [expr {$y_vdd+0.8}]
rect nwell [expr {9*$stage_w}] [expr {$y_pbase-1.2}] [expr {9*$stage_w+0.3}] [expr {$y_vdd+0.8}]
rect metal1 $left_x $y_rail2 [expr {$left_x+0.4}] $y_vss
foreach y [list $y_vtail $y_en $y_rst $y_rstb $y_enb $y_vtailp] {
  lane metal2 $left_x 0 $y
}
foreach bit {0 1 2 3} { lane metal3 $left_x 0 $y_band($bit) }

# vdd down to the plate holds' well, clear of the vss strap
if {$plate_hold eq "pmos"} {
  set x_strap -3.0
  well_rail -3.5 0 $y_vddh
  rect nwell -3.8 $y_well 0 [expr {$y_vddh + 0.7}]
  rect nwell [expr {9*$stage_w}] $y_well [expr {9*$stage_w+0.3}] [expr {$y_vddh + 0.7}]
  foreach y [list $y_vdd $y_vddh] {
    via12 $x_strap $y
    via23 $x_strap $y
    via34 $x_strap $y
  }
  rect metal4 [expr {$x_strap-0.25}] $y_vddh [expr {$x_strap+0.25}] $y_vdd
}

# enable and reset inverters, drawn as the stage's output pair
foreach x $inv_x wn {1.0 0.5} wp {2.0 1.0} y_in [list $y_en $y_rst] y_out [list $y_enb $y_rstb] {
  set xo [expr {$x + 0.9}]
  set mn [mos $N $wn 0.15 1 $x [expr {$y_ntop - $wn}] 1]
  set mp [mos $P $wp 0.15 1 $x [expr {$y_pbase + $wp}] -1]
  extend $mn {0} $y_vss
  bar $mn {1} $y_nd $xo
  extend $mp {0} $y_vdd
  bar $mp {1} $y_pd $xo
  via23 $xo $y_nd
  via23 $xo $y_pd
  m3line $xo $y_nd $y_pd
  via23 $xo $y_out
  lassign [gate_to_m3 $mn 1] xg yn
  lassign [gate_to_m3 $mp -1] xg yp
  m3line $xg $yn $yp
  via23 $xg $y_in
}

# ports
set x_label [expr {$left_x + 0.2}]
label_at vdd     metal1 $x_label $y_vdd
label_at vss     metal1 $x_label $y_vss
label_at vtail   metal2 $x_label $y_vtail
label_at vtailp  metal2 $x_label $y_vtailp
foreach bit {0 1 2 3} { label_at band$bit metal3 $x_label $y_band($bit) }
label_at ring_en  metal2 $x_label $y_en
label_at ring_rst metal2 $x_label $y_rst
for {set k 0} {$k < 9} {incr k} {
  label_at ph$k metal2 [expr {$x_track1($k) + 0.1}] $y_track($k)
}
save ring

gds write ring.gds
quit -noprompt
