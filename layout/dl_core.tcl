# Delay-line core for batch Magic: writes build/gds/dl_core.gds

# Device sizes, as in cells/dl_stage.sch and cells/dl_bias.sch (w, l in um). The reference,
# the floors, the p diodes and the n path's copy are each drawn as two halves (mult=2 in the
# schematic), so each half here has the schematic's w.
set starve_p   {w 7.5  l 0.35}
set switch_p   {w 2.1  l 0.35}
set switch_n   {w 1.4  l 0.15}
set starve_n   {w 3.75 l 0.25}
set ref_n      {w 1.0  l 1.0}
set feed_n     {w 0.42 l 1.0}
set floor_n    {w 0.68 l 1.0}
set control_n  {w 1.5  l 2.0}
set diode_p    {w 0.5  l 0.35}
set diode_n    {w 1.2  l 0.75}
set pair_p     {w 4.0  l 2.0}
set decap_side 8.0

# floorplan
set pitch 3.22
set columns 18
set x0 3.0

# stage column heights: n starver, n switch, p switch, p starver origins
set y_starve_n 0.0
set y_switch_n 3.795
set y_switch_p 6.36
set y_starve_p 12.43
set y_middle 4.75
set y_row -2.9

set out [expr {[info exists env(DL_CORE_GDS)] ? $env(DL_CORE_GDS) : "build/gds/dl_core.gds"}]

# helpers, all in um
proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# a square of half-side h centred on (x, y)
proc square {layer x y h} {
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
  square metal1 $x $y 0.16
  square metal2 $x $y 0.16
  square via1 $x $y 0.13
}

proc via2 {x y} {
  square metal2 $x $y 0.19
  square metal3 $x $y 0.25
  square via2 $x $y 0.14
}

# contact on a kit cell pin, whose own local interconnect takes the mcon
proc pin {x y} {
  square metal1 $x $y 0.16
  square mcon $x $y 0.085
}

proc via3 {x y} {
  square metal3 $x $y 0.25
  square metal4 $x $y 0.25
  square via3 $x $y 0.16
}

proc port_label {name index layer x y} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
  port make $index
}

# Each generated device is made once in a scratch cell and placed by its origin.
proc device {gen sizes extra} {
  load devices_scratch
  box 0um 0um 0um 0um
  set p [sky130::${gen}_defaults]
  foreach {k v} [concat $sizes $extra] { dict set p $k $v }
  set before [cellname list children devices_scratch]
  magic::gencell sky130::$gen d[llength $before] {*}$p
  foreach c [cellname list children devices_scratch] {
    if {[lsearch $before $c] < 0} { set made $c }
  }
  return $made
}

proc place {cell x y} {
  box ${x}um ${y}um ${x}um ${y}um
  getcell $cell child 0 0
}

proc place_std {cell x y_top flip} {
  box ${x}um [expr {$y_top - 2.72}]um ${x}um [expr {$y_top - 2.72}]um
  getcell $cell
  if {$flip} { upsidedown }
}

# stage devices: the starvers carry the well and substrate taps for their column
set cell_starve_p [device sky130_fd_pr__pfet_01v8_lvt $starve_p {topc 1 botc 0 guard 1 viagr 100}]
set cell_switch_p [device sky130_fd_pr__pfet_01v8_lvt $switch_p {topc 0 botc 1 guard 0}]
set cell_switch_n [device sky130_fd_pr__nfet_01v8 $switch_n {topc 1 botc 0 guard 0}]
set cell_starve_n [device sky130_fd_pr__nfet_01v8 $starve_n {topc 0 botc 1 guard 1 viagr 100}]

set cell_ref     [device sky130_fd_pr__nfet_01v8 $ref_n {topc 1 botc 0 guard 1 viagr 100}]
set cell_feed    [device sky130_fd_pr__nfet_01v8 $feed_n {topc 1 botc 0 guard 1 viagb 100}]
set cell_floor   [device sky130_fd_pr__nfet_01v8 $floor_n {topc 1 botc 0 guard 1 viagr 100}]
set cell_control [device sky130_fd_pr__nfet_01v8 $control_n {topc 1 botc 0 guard 1 viagr 100}]
set cell_diode_n [device sky130_fd_pr__nfet_01v8 $diode_n {topc 1 botc 0 guard 1 viagr 100}]
set cell_diode_p [device sky130_fd_pr__pfet_01v8_lvt $diode_p {topc 0 botc 1 guard 1 viagr 100}]
set cell_pair_p  [device sky130_fd_pr__pfet_01v8_lvt $pair_p {topc 0 botc 1 guard 1 viagr 100}]
set cell_decap   [device sky130_fd_pr__cap_mim_m3_1 [list w $decap_side l $decap_side] {}]

load dl_core
drc off

proc column {cx} {
  global cell_starve_p cell_switch_p cell_switch_n cell_starve_n
  global y_starve_n y_switch_n y_switch_p y_starve_p y_middle
  place $cell_starve_p $cx $y_starve_p
  place $cell_switch_p $cx $y_switch_p
  place $cell_switch_n $cx $y_switch_n
  place $cell_starve_n $cx $y_starve_n

  # sources to the tap rings
  rect metal1 [expr {$cx + 0.3}] [expr {$y_starve_p - 0.5}] [expr {$cx + 0.9}] [expr {$y_starve_p + 0.5}]
  rect metal1 [expr {$cx + 0.3}] [expr {$y_starve_n - 0.5}] [expr {$cx + 0.9}] [expr {$y_starve_n + 0.5}]

  # starver drains to switch sources
  rect metal1 [expr {$cx - 0.435}] [expr {$y_switch_p + 1.0}] [expr {$cx - 0.205}] [expr {$y_starve_p - 3.8}]
  rect metal1 [expr {$cx - 0.385}] [expr {$y_starve_n + 1.9}] [expr {$cx - 0.105}] [expr {$y_switch_n - 0.7}]

  # control gates
  via1 $cx [expr {$y_starve_p + 3.935}]
  via1 $cx [expr {$y_starve_n - 2.04}]

  # input: both switch gates, then a jog left to the via stack
  rect metal1 [expr {$cx - 0.145}] [expr {$y_switch_n + 0.705}] [expr {$cx + 0.145}] [expr {$y_switch_p - 1.075}]
  rect metal1 [expr {$cx - 0.9}] [expr {$y_middle - 0.15}] [expr {$cx + 0.145}] [expr {$y_middle + 0.15}]
  via1 [expr {$cx - 0.75}] $y_middle
  via2 [expr {$cx - 0.75}] $y_middle

  # output: both switch drains on metal2
  via1 [expr {$cx + 0.32}] [expr {$y_switch_p + 0.2}]
  via1 [expr {$cx + 0.32}] [expr {$y_switch_n - 0.2}]
  rect metal2 [expr {$cx + 0.15}] [expr {$y_switch_n - 0.36}] [expr {$cx + 0.49}] [expr {$y_switch_p + 0.36}]
  via2 [expr {$cx + 0.32}] $y_middle
}

for {set k 0} {$k < $columns} {incr k} {
  column [expr {$x0 + $k * $pitch}]
}
set x_last [expr {$x0 + ($columns - 1) * $pitch}]

# one well for every p device of the row
rect nwell [expr {$x0 - 1.155}] [expr {$y_switch_p - 1.37}] [expr {$x_last + 1.155}] [expr {$y_starve_p + 4.67}]

# supply rails over the tap rings
rect metal1 [expr {$x0 - 1.2}] [expr {$y_starve_p + 4.29}] [expr {$x_last + 1.2}] [expr {$y_starve_p + 4.77}]


# control buses along the row
rect metal2 [expr {$x0 - 1.2}] [expr {$y_starve_p + 3.775}] [expr {$x_last + 1.2}] [expr {$y_starve_p + 4.095}]
rect metal2 [expr {$x0 - 1.2}] [expr {$y_starve_n - 2.2}] [expr {$x_last + 1.2}] [expr {$y_starve_n - 1.88}]

# Every tap leaves its column on metal3 the same way: right to the next column's input and
# down to its own two dummy loads, so all 17 taps carry the same route.
for {set k 0} {$k < $columns - 1} {incr k} {
  set cx [expr {$x0 + $k * $pitch}]
  rect metal3 [expr {$cx + 0.17}] [expr {$y_middle - 0.15}] [expr {$cx + $pitch - 0.6}] [expr {$y_middle + 0.15}]
  rect metal3 [expr {$cx + 0.17}] [expr {$y_row - 1.19}] [expr {$cx + 0.47}] [expr {$y_middle}]
  via2 [expr {$cx + 0.32}] [expr {$y_row - 1.19}]
  via1 [expr {$cx + 0.32}] [expr {$y_row - 1.19}]
}

# line input from the left edge
rect metal3 0.0 [expr {$y_middle - 0.15}] [expr {$x0 - 0.6}] [expr {$y_middle + 0.15}]

# dummy loads: a buffer and an inverter on every tap, with a well tap, the row flipped so
# that its ground rail joins the column rail
set y_row2 [expr {$y_row - 2.72}]
for {set k 0} {$k < $columns - 1} {incr k} {
  set cx [expr {$x0 + $k * $pitch}]
  set gx [expr {$cx - 1.38}]
  place_std sky130_fd_sc_hd__buf_1 $gx $y_row 1
  place_std sky130_fd_sc_hd__inv_1 $cx $y_row 1
  place_std sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$cx + 1.38}] $y_row 1
  pin [expr {$gx + 0.23}] [expr {$y_row - 1.19}]
  pin [expr {$cx + 0.445}] [expr {$y_row - 1.19}]
  rect metal1 [expr {$gx + 0.07}] [expr {$y_row - 1.35}] [expr {$cx + 0.605}] [expr {$y_row - 1.03}]
}
rect metal1 0.2 [expr {$y_row - 0.24}] [expr {$x_last + 1.2}] [expr {$y_starve_n - 2.39}]
rect metal1 0.2 [expr {$y_row2 - 0.24}] [expr {$x0 - 1.38}] [expr {$y_row2 + 0.24}]

# Tap0 and tap 16 drive the phase detectors through their own buffer and inverter, each
# followed by one buffer in a second row. Both groups are the same shapes.
set y_bottom [expr {$y_row2 - 2.72}]
foreach k {0 16} {
  set cx [expr {$x0 + $k * $pitch}]
  set gx [expr {$cx - 1.38}]
  place_std sky130_fd_sc_hd__buf_1 $gx $y_row2 0
  place_std sky130_fd_sc_hd__buf_1 $cx $y_row2 0
  place_std sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$cx + 1.38}] $y_row2 0

  pin [expr {$gx + 1.16}] [expr {$y_row - 2.1}]
  via1 [expr {$gx + 1.16}] [expr {$y_row - 2.1}]
  rect metal2 [expr {$gx + 1.06}] [expr {$y_bottom + 1.09}] [expr {$gx + 1.26}] [expr {$y_row - 2.1}]
  rect metal2 [expr {$gx + 0.23}] [expr {$y_bottom + 1.09}] [expr {$gx + 1.26}] [expr {$y_bottom + 1.29}]
  pin [expr {$gx + 0.23}] [expr {$y_bottom + 1.19}]
  via1 [expr {$gx + 0.23}] [expr {$y_bottom + 1.19}]

  pin [expr {$cx + 0.905}] [expr {$y_row - 2.1}]
  via1 [expr {$cx + 0.905}] [expr {$y_row - 2.1}]
  rect metal2 [expr {$cx + 0.805}] [expr {$y_bottom + 1.09}] [expr {$cx + 1.005}] [expr {$y_row - 2.1}]
  rect metal2 [expr {$cx + 0.23}] [expr {$y_bottom + 1.09}] [expr {$cx + 1.005}] [expr {$y_bottom + 1.29}]
  pin [expr {$cx + 0.23}] [expr {$y_bottom + 1.19}]
  via1 [expr {$cx + 0.23}] [expr {$y_bottom + 1.19}]

  pin [expr {$gx + 1.14}] [expr {$y_bottom + 1.87}]
  pin [expr {$cx + 1.14}] [expr {$y_bottom + 1.87}]
}
rect metal1 0.2 [expr {$y_bottom - 0.24}] [expr {$x0 + 16 * $pitch + 1.84}] [expr {$y_bottom + 0.24}]

# row supplies from the left edge
rect metal1 0.2 [expr {$y_starve_p + 4.29}] [expr {$x0 - 1.2}] [expr {$y_starve_p + 4.77}]
rect metal1 0.2 [expr {$y_starve_n - 2.87}] [expr {$x0 - 1.2}] [expr {$y_starve_n - 2.39}]
rect metal2 0.9 [expr {$y_row2 - 0.16}] 1.22 [expr {$y_starve_p + 4.53}]
via1 1.06 [expr {$y_starve_p + 4.53}]
via1 1.06 $y_row2
rect metal2 0.3 [expr {$y_bottom}] 0.62 [expr {$y_starve_n - 2.63}]
via1 0.46 [expr {$y_starve_n - 2.63}]
via1 0.46 $y_bottom


# Bias mirror. The mirror halves are placed ABBA (floor, reference, reference, floor on the n
# side), the VP diode's two halves side by side, and the n path (its floor and control copies,
# its own p diode and copy ABBA, the n diode) to the right; every terminal drops on metal2 to
# one of six metal3 buses between the two rows.
set xb [expr {$x_last + 3.5}]
set y_nb 0.8
set y_pb 13.0
set bus(IBIAS) 5.0
set bus(NBIAS) 5.8
set bus(VCTRL) 6.6
set bus(VN) 7.4
set bus(VP) 8.2
set bus(VQ) 9.0
# the n path starts far enough right that its VQ bus keeps the kit's 1.34 um from the VP
# decoupling MIM to unrelated metal3
set xn [expr {$xb + 22.6}]
set xe [expr {$xn + 16.2}]
foreach net {IBIAS NBIAS VCTRL VN VP} {
  rect metal3 [expr {$xb - 2.0}] [expr {$bus($net) - 0.25}] $xe [expr {$bus($net) + 0.25}]
}
rect metal3 [expr {$xn - 0.3}] [expr {$bus(VQ) - 0.25}] $xe [expr {$bus(VQ) + 0.25}]

proc drop {x y net} {
  global bus
  if {$y < $bus($net)} {
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $bus($net)
  } else {
    rect metal2 [expr {$x - 0.1}] $bus($net) [expr {$x + 0.1}] $y
  }
  via2 $x $bus($net)
}

# n device: drain on the left strip, gate pad on top, source strapped to the ring
proc bias_n {cell cx y strip pad drain gate ring_side} {
  global y_starve_n
  place $cell $cx $y
  via1 [expr {$cx - $strip}] [expr {$y - 0.155}]
  rect metal2 [expr {$cx - $strip - 0.16}] [expr {$y - 0.315}] [expr {$cx - $strip - 0.6}] [expr {$y + 0.005}]
  drop [expr {$cx - $strip - 0.5}] [expr {$y - 0.155}] $drain
  via1 $cx [expr {$y + $pad}]
  drop $cx [expr {$y + $pad}] $gate
  if {$ring_side > 0} {
    rect metal1 [expr {$cx + $strip - 0.1}] [expr {$y - 0.355}] [expr {$cx + $ring_side}] [expr {$y + 0.045}]
    rect metal1 [expr {$cx + $ring_side - 0.2}] [expr {$y_starve_n - 2.6}] [expr {$cx + $ring_side}] [expr {$y - 0.5}]
  }
}

set x_floor_a   [expr {$xb + 1.3}]
set x_ref_a     [expr {$xb + 4.2}]
set x_ref_b     [expr {$xb + 7.1}]
set x_floor_b   [expr {$xb + 10.0}]
set x_control   [expr {$xb + 13.4}]
set x_feed      [expr {$xb + 18.95}]
bias_n $cell_floor $x_floor_a $y_nb 0.645 0.46 VP NBIAS 1.2
bias_n $cell_ref $x_ref_a $y_nb 0.645 0.62 IBIAS NBIAS 1.2
bias_n $cell_ref $x_ref_b $y_nb 0.645 0.62 IBIAS NBIAS 1.2
bias_n $cell_floor $x_floor_b $y_nb 0.645 0.46 VP NBIAS 1.2
bias_n $cell_control $x_control $y_nb 1.145 0.87 VP VCTRL 1.7

# n path: floor copy halves, control copy, n diode
bias_n $cell_floor [expr {$xn + 1.1}] $y_nb 0.645 0.46 VQ NBIAS 1.2
bias_n $cell_floor [expr {$xn + 4.0}] $y_nb 0.645 0.46 VQ NBIAS 1.2
bias_n $cell_control [expr {$xn + 7.5}] $y_nb 1.145 0.87 VQ VCTRL 1.7
bias_n $cell_diode_n [expr {$xn + 10.9}] $y_nb 0.52 0.72 VN VN 1.08

# gate feed: its source is NBIAS and its gate goes up to the supply rail
place $cell_feed $x_feed $y_nb
via1 [expr {$x_feed - 0.645}] [expr {$y_nb - 0.155}]
rect metal2 [expr {$x_feed - 0.805}] [expr {$y_nb - 0.315}] [expr {$x_feed - 1.245}] [expr {$y_nb + 0.005}]
drop [expr {$x_feed - 1.145}] [expr {$y_nb - 0.155}] IBIAS
via1 [expr {$x_feed + 0.645}] [expr {$y_nb - 0.155}]
rect metal2 [expr {$x_feed + 0.805}] [expr {$y_nb - 0.315}] [expr {$x_feed + 1.245}] [expr {$y_nb + 0.005}]
drop [expr {$x_feed + 1.145}] [expr {$y_nb - 0.155}] NBIAS
via1 $x_feed [expr {$y_nb + 0.33}]
rect metal2 [expr {$x_feed - 0.1}] [expr {$y_nb + 0.33}] [expr {$x_feed + 0.1}] [expr {$y_starve_p + 4.53}]
via1 $x_feed [expr {$y_starve_p + 4.53}]
rect metal1 [expr {$x_feed - 0.8}] [expr {$y_starve_n - 2.6}] [expr {$x_feed + 0.8}] [expr {$y_nb - 0.9}]

# p side: sources strapped to the rings, rings up to the supply rail
# p device: drain strip at -strip with its via dy above the centre, gate pad at -pad below it,
# source strapped to the ring at ring_side, ring up to the supply rail from ring_top
proc bias_p {cell cx y strip dy pad ring_side ring_top drain gate} {
  global y_starve_p
  place $cell $cx $y
  via1 [expr {$cx - $strip}] [expr {$y + $dy}]
  rect metal2 [expr {$cx - $strip - 0.16}] [expr {$y + $dy - 0.16}] [expr {$cx - $strip - 0.48}] [expr {$y + $dy + 0.16}]
  drop [expr {$cx - $strip - 0.38}] [expr {$y + $dy}] $drain
  via1 $cx [expr {$y - $pad}]
  drop $cx [expr {$y - $pad}] $gate
  rect metal1 [expr {$cx + $strip - 0.12}] [expr {$y + 0.0}] [expr {$cx + $ring_side}] [expr {$y + 0.36}]
  rect metal1 [expr {$cx + $ring_side - 0.12}] [expr {$y + $ring_top}] [expr {$cx + $ring_side + 0.1}] [expr {$y_starve_p + 4.5}]
}
bias_p $cell_diode_p [expr {$xb + 5.5}] $y_pb 0.32 0.18 0.39 0.9 0.8 VP VP
bias_p $cell_diode_p [expr {$xb + 7.9}] $y_pb 0.32 0.18 0.39 0.9 0.8 VP VP

# n path's p diode and its copy, ABBA: copy, diode, diode, copy
set y_pq 13.3
foreach {dx drain} {2.0 VN 6.0 VQ 10.0 VQ 14.0 VN} {
  bias_p $cell_pair_p [expr {$xn + $dx}] $y_pq 1.145 1.5 2.14 1.725 2.5 $drain VQ
}
rect nwell [expr {$xn + 0.0}] [expr {$y_pq - 3.1}] [expr {$xn + 16.0}] [expr {$y_pq + 3.3}]
rect nwell [expr {$xb + 1.9}] [expr {$y_pb - 1.17}] [expr {$xb + 11.5}] [expr {$y_pb + 1.17}]

# stage buses down to their metal3 buses, supply rails across the bias
rect metal2 [expr {$x_last + 1.2}] [expr {$y_starve_p + 3.775}] [expr {$xb - 0.6}] [expr {$y_starve_p + 4.095}]
drop [expr {$xb - 0.76}] [expr {$y_starve_p + 3.935}] VP
rect metal2 [expr {$x_last + 1.2}] [expr {$y_starve_n - 2.2}] [expr {$xb - 1.4}] [expr {$y_starve_n - 1.88}]
drop [expr {$xb - 1.56}] [expr {$y_starve_n - 2.04}] VN
rect metal1 [expr {$x_last + 1.2}] [expr {$y_starve_p + 4.29}] $xe [expr {$y_starve_p + 4.77}]
rect metal1 [expr {$x_last + 1.2}] [expr {$y_starve_n - 2.87}] $xe [expr {$y_starve_n - 2.39}]


# bias decoupling: VP to VDD above the bias, VN to VSS below it, both bottom plates on the rails
set x_decap [expr {$xb + 16.5}]
set y_decap_p 13.9
set y_decap_n -7.5
place $cell_decap $x_decap $y_decap_p
via3 [expr {$xb + 13.0}] $bus(VP)
rect metal4 [expr {$xb + 12.75}] [expr {$bus(VP)}] [expr {$xb + 13.25}] [expr {$y_decap_p - 3.0}]
rect metal2 [expr {$x_decap + 3.6}] [expr {$y_starve_p + 4.3}] [expr {$x_decap + 4.2}] [expr {$y_starve_p + 4.76}]
via2 [expr {$x_decap + 3.9}] [expr {$y_starve_p + 4.53}]
via1 [expr {$x_decap + 3.9}] [expr {$y_starve_p + 4.53}]

place $cell_decap $x_decap $y_decap_n
rect metal3 [expr {$x_decap + 3.5}] [expr {$y_decap_n + 4.0}] [expr {$x_decap + 4.3}] [expr {$y_starve_n - 2.39}]
via2 [expr {$x_decap + 3.9}] [expr {$y_starve_n - 2.63}]
via1 [expr {$x_decap + 3.9}] [expr {$y_starve_n - 2.63}]
via2 [expr {$xb - 1.56}] -1.0
via3 [expr {$xb - 1.56}] -1.0
rect metal4 [expr {$xb - 1.81}] -1.25 [expr {$x_decap - 3.5}] -0.75
rect metal4 [expr {$x_decap - 4.0}] [expr {$y_decap_n}] [expr {$x_decap - 3.5}] -0.75

# ports, in the order of the .subckt line
port_label IN 1 metal3 0.3 $y_middle
for {set k 0} {$k <= 16} {incr k} {
  port_label TAP$k [expr {$k + 2}] metal3 [expr {$x0 + $k * $pitch + 0.32}] 1.0
}
foreach {name index k dx} {TAP0B 19 0 -0.22 TAP0N 20 0 0.905 TAP16B 21 16 -0.22 TAP16N 22 16 0.905} {
  port_label $name $index metal1 [expr {$x0 + $k * $pitch + $dx}] [expr {$y_row - 2.1}]
}
port_label CK0B 23 metal1 [expr {$x0 - 0.24}] [expr {$y_bottom + 1.87}]
port_label CK0N 24 metal1 [expr {$x0 + 1.14}] [expr {$y_bottom + 1.87}]
port_label VCTRL 25 metal3 [expr {$xb + 20.7}] $bus(VCTRL)
port_label IBIAS 26 metal3 [expr {$xb + 20.7}] $bus(IBIAS)
port_label NBIAS 27 metal3 [expr {$xb + 20.7}] $bus(NBIAS)
port_label VDD 28 metal1 0.5 [expr {$y_starve_p + 4.53}]
port_label VSS 29 metal1 0.5 [expr {$y_starve_n - 2.63}]

select top cell
gds write $out
quit -noprompt
