# Ring oscillator layout

# ---------------------------------------------------------------------------
# Device sizes in um, as in circuits/ring.spice. A resize changes only this
# block, and the floorplan below grows and shrinks around the devices.
# ---------------------------------------------------------------------------

# Starving source and sink, drawn as one finger for each unit
set starve_p_width 13.5
set starve_p_length 0.3
set starve_p_units 16
set starve_n_width 5.4
set starve_n_length 0.3
set starve_n_units 16

# Inverter and weak latch, one finger each
set drive_p_width 30
set drive_n_width 12
set weak_p_width 7.5
set weak_n_width 3
set inverter_length 0.15

# Band bank: switch widths by bit, the tie pfet and the bit 0 gate capacitor
set switch_widths {2.85 2.85 5.7 11.4}
set switch_length 0.15
set tie_width 0.42
set tie_length 0.15
set gate_cap_width 7.1
set gate_cap_length 0.8

# MIM sides of bits 1, 2 and 3 (square)
set mim_sides {4.36 6.28 9.01}

# ---------------------------------------------------------------------------

# Round to the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle in um, corners in any order
proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a rectangle about its centre
proc centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Contact stacks, each with its landing pads
proc contact_mcon {x y} {
    centred locali $x $y 0.085 0.085
    centred mcon $x $y 0.085 0.085
    centred metal1 $x $y 0.145 0.145
}
proc contact_via1 {x y} {
    centred via1 $x $y 0.13 0.13
    centred metal1 $x $y 0.16 0.16
    centred metal2 $x $y 0.16 0.16
}
proc contact_via2 {x y} {
    centred via2 $x $y 0.14 0.14
    centred metal2 $x $y 0.2 0.2
    centred metal3 $x $y 0.2 0.2
}
proc contact_via3 {x y} {
    centred via3 $x $y 0.16 0.16
    centred metal3 $x $y 0.2 0.2
    centred metal4 $x $y 0.2 0.2
}

# Stack from local interconnect up to metal3
proc stack_li_to_metal3 {x y} {
    contact_mcon $x $y
    contact_via1 $x $y
    contact_via2 $x $y
}

# Place one transistor through the kit's generator, centred on x, y.
# Returns the x of its diffusion strips and gates, its diffusion edges and
# the y of its upper and lower gate contact rows.
proc transistor {name model width length fingers x y} {
    # Generate once at the origin to learn the cell's size, then again in place
    box 0 0 0 0
    magic::gencell sky130::$model $name w $width l $length nf $fingers m 1 \
        guard 0 topc 1 botc 1 viagate 0
    lassign [box values] left bottom right top
    select cell $name
    delete
    set half_x [expr {($right - $left) * 0.0025}]
    set half_y [expr {($top - $bottom) * 0.0025}]
    box [on_grid [expr {$x - $half_x}]]um [on_grid [expr {$y - $half_y}]]um \
        [on_grid [expr {$x - $half_x}]]um [on_grid [expr {$y - $half_y}]]um
    magic::gencell sky130::$model $name w $width l $length nf $fingers m 1 \
        guard 0 topc 1 botc 1 viagate 0

    # Strip and gate positions follow the generator's finger pitch
    set pitch [expr {$length + 0.29}]
    set strips {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend strips [expr {$x + ($index - $fingers / 2.0) * $pitch}]
    }
    set gates {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend gates [expr {$x + ($index + 0.5 - $fingers / 2.0) * $pitch}]
    }
    if {[string match *pfet* $model]} {
        set pad_offset 0.32
    } else {
        set pad_offset 0.275
    }
    set pad_half [expr {max(0.165, $length / 2.0)}]
    return [dict create strips $strips gates $gates \
        top [expr {$y + $width / 2.0}] bottom [expr {$y - $width / 2.0}] \
        pad_top [expr {$y + $width / 2.0 + $pad_offset}] \
        pad_bottom [expr {$y - $width / 2.0 - $pad_offset}] \
        pad_half $pad_half]
}

# Run a metal1 strip from a diffusion strip to a level
proc strip_to {device index level} {
    set x [lindex [dict get $device strips] $index]
    set top [dict get $device top]
    set bottom [dict get $device bottom]
    rect metal1 [expr {$x - 0.115}] [expr {min($bottom, $level - 0.13)}] \
        [expr {$x + 0.115}] [expr {max($top, $level + 0.13)}]
}

# Join a device's gate contacts on one side with local interconnect, out to x
proc gate_bar {device side x_end} {
    set y [dict get $device pad_$side]
    set half [dict get $device pad_half]
    set gates [dict get $device gates]
    set left [expr {min([lindex $gates 0] - $half, $x_end - 0.085)}]
    set right [expr {max([lindex $gates end] + $half, $x_end + 0.085)}]
    rect locali $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    return $y
}

# Paint a tap row and its rail, n taps over nwell or p taps on substrate
# The diffusion runs edge to edge, so that neighbouring halves merge into
# one tap, while the contacts stay 0.3 um inside each edge.
proc tap_rail {kind left right y} {
    rect metal1 $left [expr {$y - 0.24}] $right [expr {$y + 0.24}]
    rect locali $left [expr {$y - 0.165}] $right [expr {$y + 0.165}]
    rect mcon [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
    if {$kind eq "n"} {
        rect nsd $left [expr {$y - 0.19}] $right [expr {$y + 0.19}]
        rect nsc [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
    } else {
        rect psd $left [expr {$y - 0.19}] $right [expr {$y + 0.19}]
        rect psc [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
    }
}

# ---------------------------------------------------------------------------
# Half stage: one ring node with its starving pair, inverter, latch half and
# band bank. The outer edge is x = 0 and the stage's centre line x = width.
# ---------------------------------------------------------------------------
puts "ring: drawing the half stage"
load ring_half -force

# Size the column for the widest of the starving rows, the bank and the
# MIMs, with the ring spine 2.9 um inside the centre line
set array_half [expr {max($starve_p_units * ($starve_p_length + 0.29), \
    $starve_n_units * ($starve_n_length + 0.29)) / 2.0 + 0.35}]
set bank_pitch 1.6
set bank_left 0.9
set cap_offset [expr {1.3 + $gate_cap_length / 2.0}]
set bank_right [expr {$bank_left + 3 * $bank_pitch + $cap_offset + $gate_cap_length / 2.0 + 0.5}]
set mim_right [expr {0.9 + [lindex $mim_sides end] + 1.6}]
set width [on_grid [expr {max(2 * $array_half + 2.2, $bank_right + 0.4 + 2.9, $mim_right + 2.9)}]]
set spine_x [expr {$width - 2.9}]

# Place the MIMs in one column at the outer edge, bit 3 lowest. Keep the
# bottom plates 1.4 um apart and the spine clear of them, since the kit asks
# 1.2 um between bottom plates and 1.34 um from a top plate to any other
# metal3, also across the half's edge. The p and n spines then stand 5.8 um
# apart.
puts "ring: placing the band bank"
set mim_left 0.7
set bottom 0.4
array set mim_span {}
foreach bit {3 2 1} {
    set side [lindex $mim_sides [expr {$bit - 1}]]
    box [on_grid $mim_left]um [on_grid $bottom]um [on_grid $mim_left]um [on_grid $bottom]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcap$bit w $side l $side
    set top [expr {$bottom + $side + 0.4}]
    set mim_span($bit) [list $mim_left [expr {$mim_left + $side + 1.86}] $top]
    if {$bit == 3} {
        set lowest_plate_y [expr {$bottom + 0.2 + $side / 2.0}]
    }
    set bottom [expr {$top + 1.4}]
}

# Tap the ties' well to the bank's vdd rail
set vdd_bank_y [expr {$top + 1.6}]
set ring_bus_y [expr {$vdd_bank_y + 1.0}]
set tie_y [expr {$ring_bus_y + 0.75 + $tie_width / 2.0}]
tap_rail n 0 $width $vdd_bank_y

# Place the ties, drains right and sources left, with their gates taken
# out to the right of the drain
for {set bit 0} {$bit < 4} {incr bit} {
    set column_x($bit) [expr {$bank_left + (3 - $bit) * $bank_pitch}]
}
set ties {}
for {set bit 0} {$bit < 4} {incr bit} {
    set x $column_x($bit)
    lappend ties [transistor xtie$bit sky130_fd_pr__pfet_01v8 $tie_width $tie_length 1 $x $tie_y]
}
set tie_top [expr {$tie_y + $tie_width / 2.0}]
rect nwell 0 [expr {$vdd_bank_y - 0.5}] $width [expr {$tie_top + 0.7}]

# Run the ring bus under the ties' sources
rect metal1 [expr {$bank_left - 0.5}] [expr {$ring_bus_y - 0.13}] [expr {$spine_x + 0.16}] [expr {$ring_bus_y + 0.13}]
foreach tie $ties {
    strip_to $tie 0 $ring_bus_y
}
contact_via1 $spine_x $ring_bus_y
contact_via2 $spine_x $ring_bus_y
contact_via3 $spine_x $ring_bus_y
centred metal3 $spine_x $ring_bus_y 0.2 0.31

# Join the top plates on one metal4 line through their contact pads, which
# all cover the smallest plate's centre line, and bring it up to the ring bus.
# Drop it onto the bus between the bit 3 and bit 2 columns, clear of their
# switched nodes' metal2.
set plate_x [expr {$mim_left + 0.2 + [lindex $mim_sides 0] / 2.0}]
set junction_x [expr {$column_x(2) - 0.78}]
rect metal4 [expr {$plate_x - 0.15}] $lowest_plate_y [expr {$plate_x + 0.15}] [expr {$ring_bus_y + 0.15}]
rect metal4 [expr {min($plate_x, $junction_x) - 0.2}] [expr {$ring_bus_y - 0.2}] \
    [expr {max($plate_x, $junction_x) + 0.2}] [expr {$ring_bus_y + 0.2}]
contact_via1 $junction_x $ring_bus_y
contact_via2 $junction_x $ring_bus_y
contact_via3 $junction_x $ring_bus_y
centred metal3 $junction_x $ring_bus_y 0.2 0.31

# Run the band lines on metal2, bit 0 lowest
set band_base [expr {$tie_top + 1.2}]
set band_pitch 0.7
for {set bit 0} {$bit < 4} {incr bit} {
    set band_y($bit) [expr {$band_base + $bit * $band_pitch}]
    rect metal2 0 [expr {$band_y($bit) - 0.15}] $width [expr {$band_y($bit) + 0.15}]
}

# Place the switches top-aligned under the vss rail
set switch_top [expr {$band_y(3) + 0.9 + [tcl::mathfunc::max {*}$switch_widths]}]
set vss_y [expr {$switch_top + 0.9}]
set switches {}
for {set bit 0} {$bit < 4} {incr bit} {
    set x $column_x($bit)
    set switch_width [lindex $switch_widths $bit]
    set device [transistor xswitch$bit sky130_fd_pr__nfet_01v8 $switch_width $switch_length 1 \
        $x [expr {$switch_top - $switch_width / 2.0}]]
    lappend switches $device

    # Source up to vss, drain down to the tie's drain
    strip_to $device 0 $vss_y
    set tie [lindex $ties $bit]
    set drain_x [lindex [dict get $device strips] 1]
    rect metal1 [expr {$drain_x - 0.115}] [dict get $tie bottom] [expr {$drain_x + 0.115}] [dict get $device top]

    # Join the switch and tie gates right of the drain, onto the band line
    set gate_x [expr {$x + 0.72}]
    set upper [gate_bar $device bottom $gate_x]
    set lower [gate_bar $tie top $gate_x]
    rect locali [expr {$gate_x - 0.085}] [expr {$lower - 0.085}] [expr {$gate_x + 0.085}] [expr {$upper + 0.085}]
    contact_mcon $gate_x $band_y($bit)
    contact_via1 $gate_x $band_y($bit)

    # Take the switched node down under its MIM on metal2 and over to the
    # bottom plate's margin right of the top plate, since a via2 may not
    # come within 0.1 um of the top plate
    if {$bit > 0} {
        lassign $mim_span($bit) left right top
        set side [lindex $mim_sides [expr {$bit - 1}]]
        set plate_x [expr {$left + 0.2 + $side + 0.5}]
        set plate_y [expr {$top - 0.2 - $side / 2.0}]
        set node_y [expr {[dict get $tie bottom] + 0.1}]
        contact_via1 $drain_x $node_y
        rect metal2 [expr {$drain_x - 0.15}] [expr {$plate_y - 0.15}] [expr {$drain_x + 0.15}] $node_y
        rect metal2 [expr {min($drain_x, $plate_x) - 0.2}] [expr {$plate_y - 0.2}] \
            [expr {max($drain_x, $plate_x) + 0.2}] [expr {$plate_y + 0.2}]
        contact_via2 $plate_x $plate_y
    }
}

# Place bit 0's gate capacitor right of switch 0, its gate on the spine
set switch0 [lindex $switches 0]
set cap_x [expr {$column_x(0) + $cap_offset}]
set gate_cap [transistor xcap0 sky130_fd_pr__nfet_01v8 $gate_cap_width $gate_cap_length 1 \
    $cap_x [expr {$switch_top - $gate_cap_width / 2.0}]]
set bar_y [expr {$switch_top + 0.3}]
strip_to $gate_cap 0 $bar_y
strip_to $gate_cap 1 $bar_y
strip_to $switch0 1 $bar_y
rect metal1 [lindex [dict get $switch0 strips] 1] [expr {$bar_y - 0.13}] \
    [lindex [dict get $gate_cap strips] 1] [expr {$bar_y + 0.13}]
set cap_gate_y [gate_bar $gate_cap bottom $spine_x]
stack_li_to_metal3 $spine_x $cap_gate_y
contact_via3 $spine_x $cap_gate_y
centred metal3 $spine_x $cap_gate_y 0.2 0.31

# Draw the vss rail over its substrate taps
tap_rail p 0 $width $vss_y

# Place the starving sink row above the vss rail
puts "ring: placing the starving pair and the inverter"
set array_x [expr {$array_half + 1.0}]
set starve_n_y [expr {$vss_y + 0.9 + $starve_n_width / 2.0}]
set starve_n [transistor xstarve_n sky130_fd_pr__nfet_01v8_lvt $starve_n_width $starve_n_length \
    $starve_n_units $array_x $starve_n_y]
set bottom_bus_y [expr {[dict get $starve_n top] + 0.8}]
set strips [dict get $starve_n strips]
for {set index 0} {$index < [llength $strips]} {incr index} {
    if {$index % 2 == 0} {
        strip_to $starve_n $index $vss_y
    } else {
        strip_to $starve_n $index $bottom_bus_y
    }
}

# Keep the bias contacts left of the wider of the two starving rows
set vb_x [expr {$array_x - $array_half - 0.4}]

# Run vbn along the row past the sink's gates
set vbn_y [gate_bar $starve_n top $vb_x]
contact_mcon $vb_x $vbn_y
contact_via1 $vb_x $vbn_y
rect metal2 0 [expr {$vbn_y - 0.15}] $width [expr {$vbn_y + 0.15}]

# Place the inverter's nfets on the bottom bus
set drive_x [expr {$spine_x - 0.7}]
set weak_x [expr {$drive_x + 1.4}]
set in_x [expr {$drive_x - 1.0}]
set cross_x [expr {$weak_x + 1.0}]
set n_bottom [expr {$bottom_bus_y + 0.8}]
set n_top [expr {$n_bottom + max($drive_n_width, $weak_n_width)}]
set drive_n [transistor xdrive_n sky130_fd_pr__nfet_01v8 $drive_n_width $inverter_length 1 \
    $drive_x [expr {$n_top - $drive_n_width / 2.0}]]
set weak_n [transistor xweak_n sky130_fd_pr__nfet_01v8 $weak_n_width $inverter_length 1 \
    $weak_x [expr {$n_top - $weak_n_width / 2.0}]]

# Place the inverter's pfets above the channel
set channel_y [expr {$n_top + 1.1}]
set p_bottom [expr {$channel_y + 1.1}]
set drive_p [transistor xdrive_p sky130_fd_pr__pfet_01v8 $drive_p_width $inverter_length 1 \
    $drive_x [expr {$p_bottom + $drive_p_width / 2.0}]]
set weak_p [transistor xweak_p sky130_fd_pr__pfet_01v8 $weak_p_width $inverter_length 1 \
    $weak_x [expr {$p_bottom + $weak_p_width / 2.0}]]
set p_top [expr {$p_bottom + max($drive_p_width, $weak_p_width)}]
set top_bus_y [expr {$p_top + 0.8}]

# Join the drains on the ring strap in the channel
strip_to $drive_p 1 $channel_y
strip_to $drive_n 1 $channel_y
strip_to $weak_p 0 $channel_y
strip_to $weak_n 0 $channel_y
rect metal1 [lindex [dict get $drive_n strips] 1] [expr {$channel_y - 0.13}] \
    [lindex [dict get $weak_n strips] 0] [expr {$channel_y + 0.13}]
contact_via1 $spine_x $channel_y
contact_via2 $spine_x $channel_y

# Tie the sources to the buses
strip_to $drive_n 0 $bottom_bus_y
strip_to $weak_n 1 $bottom_bus_y
strip_to $drive_p 0 $top_bus_y
strip_to $weak_p 1 $top_bus_y
rect metal1 [expr {[lindex $strips 0] - 0.115}] [expr {$bottom_bus_y - 0.13}] \
    [expr {max([lindex $strips end], [lindex [dict get $weak_n strips] 1]) + 0.115}] [expr {$bottom_bus_y + 0.13}]

# Join each pair's gates at its pin, 1 um outside the pair, since a gate
# bar beside the drains couples the stage's input to its output by a few fF
foreach {upper lower pin_x} [list $drive_p $drive_n $in_x $weak_p $weak_n $cross_x] {
    set top_y [gate_bar $upper bottom $pin_x]
    set bottom_y [gate_bar $lower top $pin_x]
    rect locali [expr {$pin_x - 0.085}] $bottom_y [expr {$pin_x + 0.085}] $top_y
    stack_li_to_metal3 $pin_x $channel_y
}

# Place the starving source row above the top bus
set starve_p_y [expr {$top_bus_y + 0.8 + $starve_p_width / 2.0}]
set starve_p [transistor xstarve_p sky130_fd_pr__pfet_01v8 $starve_p_width $starve_p_length \
    $starve_p_units $array_x $starve_p_y]
set vdd_y [expr {[dict get $starve_p top] + 0.9}]
set strips [dict get $starve_p strips]
for {set index 0} {$index < [llength $strips]} {incr index} {
    if {$index % 2 == 0} {
        strip_to $starve_p $index $vdd_y
    } else {
        strip_to $starve_p $index $top_bus_y
    }
}
rect metal1 [expr {[lindex $strips 0] - 0.115}] [expr {$top_bus_y - 0.13}] \
    [expr {max([lindex $strips end], [lindex [dict get $weak_p strips] 1]) + 0.115}] [expr {$top_bus_y + 0.13}]

# Run vbp along the row past the source's gates
set vbp_y [gate_bar $starve_p bottom $vb_x]
contact_mcon $vb_x $vbp_y
contact_via1 $vb_x $vbp_y
rect metal2 0 [expr {$vbp_y - 0.15}] $width [expr {$vbp_y + 0.15}]

# Draw the vdd rail over its well taps and the well under the pfets
tap_rail n 0 $width $vdd_y

# Tap the well again on the centre line beside the inverter's pfets, which
# lie more than 15 um from the vdd rail's taps
# Centre its contacts 0.43 um from the edge, clear of the mirror image's.
set column_left [expr {$width - 0.6}]
rect nsd $column_left $p_bottom $width $vdd_y
rect locali $column_left $p_bottom $width $vdd_y
rect nsc [expr {$column_left + 0.085}] [expr {$p_bottom + 0.2}] [expr {$column_left + 0.255}] [expr {$vdd_y - 0.3}]
rect mcon [expr {$column_left + 0.085}] [expr {$p_bottom + 0.2}] [expr {$column_left + 0.255}] [expr {$vdd_y - 0.3}]
rect metal1 $column_left $p_bottom $width $vdd_y
rect nwell 0 [expr {$channel_y + 0.4}] $width [expr {$vdd_y + 0.6}]

# Tap the substrate on the centre line beside the inverter's nfets too, from
# the vss rail up, since wide drive devices reach more than 15 um from it
rect psd $column_left $vss_y $width $n_top
rect locali $column_left $vss_y $width $n_top
rect psc [expr {$column_left + 0.085}] [expr {$vss_y + 0.3}] [expr {$column_left + 0.255}] [expr {$n_top - 0.2}]
rect mcon [expr {$column_left + 0.085}] [expr {$vss_y + 0.3}] [expr {$column_left + 0.255}] [expr {$n_top - 0.2}]
rect metal1 $column_left $vss_y $width $n_top

# Take the ring spine down past the vss rail on metal3 and on through the
# bank on metal4, which lies farther above the band lines and the substrate
set lane_top [expr {$switch_top + 0.3}]
rect metal3 [expr {$spine_x - 0.15}] [expr {$lane_top - 0.2}] [expr {$spine_x + 0.15}] [expr {$channel_y + 0.2}]
contact_via3 $spine_x $lane_top
rect metal4 [expr {$spine_x - 0.15}] [expr {$ring_bus_y - 0.2}] [expr {$spine_x + 0.15}] [expr {$lane_top + 0.2}]

# ---------------------------------------------------------------------------
# Top cell: three stages in the folded order 1, 3, 2, each a half and its
# mirror image about the stage's centre line
# ---------------------------------------------------------------------------
puts "ring: placing the stages"
load ring -force
set stage_order {1 3 2}
array set stage_place {}
set position 0
foreach stage $stage_order {
    set centre [expr {$position * 2 * $width + $width}]
    set stage_place($stage) $centre
    box 0 0 0 0
    getcell ring_half child 0 0 parent [on_grid [expr {$centre - $width}]]um 0
    getcell ring_half child 0 0 parent [on_grid [expr {$centre + $width}]]um 0 h
    incr position
}
set row_width [expr {6 * $width}]

# Carry the wells past the row's ends over the end taps
foreach {bottom top} [list [expr {$channel_y + 0.4}] [expr {$vdd_y + 0.6}] \
    [expr {$vdd_bank_y - 0.5}] [expr {$tie_top + 0.7}]] {
    rect nwell -0.4 $bottom 0 $top
    rect nwell $row_width $bottom [expr {$row_width + 0.4}] $top
}

# Find a pin's x, p halves left of the centre line and n halves mirrored
proc pin_x {stage half offset} {
    global stage_place width
    if {$half eq "p"} {
        return [expr {$stage_place($stage) - $width + $offset}]
    }
    return [expr {$stage_place($stage) + $width - $offset}]
}

# Run each ring node on its own metal4 track, three over the inverter's
# pfets and three over its nfets, from its spine to the inverter it drives
# and the latch half across the centre line. The tracks follow the nodes'
# phases outward from the channel, 60 degrees apart, because two neighbours
# in antiphase would see twice their coupling, and the split keeps the
# metal3 stubs to the tracks short.
puts "ring: drawing the ring tracks"
set nodes {out_p 3 p 1 ring_n2 2 n 2 ring_p1 1 p 3 ring_n1 1 n -1 ring_p2 2 p -2 out_n 3 n -3}
array set next_stage {1 2 2 3 3 1}
set track_pitch 1.6
array set track_of {}
foreach {net stage half place} $nodes {
    set other [expr {$half eq "p" ? "n" : "p"}]
    set source_x [pin_x $stage $half $spine_x]
    set drive_pin [pin_x $next_stage($stage) $half $in_x]
    set latch_pin [pin_x $stage $other $cross_x]
    set step [expr {$place > 0 ? 1 : -1}]
    set track_y [expr {$channel_y + $step * 0.9 + ($place - $step) * $track_pitch}]
    set xs [lsort -real [list $source_x $drive_pin $latch_pin]]
    rect metal4 [expr {[lindex $xs 0] - 0.2}] [expr {$track_y - 0.15}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$track_y + 0.15}]

    # Run a metal3 stub from each pin to the track, the spine's upward too
    set pins [list $drive_pin $latch_pin]
    if {$place > 0} {
        lappend pins $source_x
    }
    foreach pin $pins {
        rect metal3 [expr {$pin - 0.15}] [expr {min($track_y, $channel_y) - 0.2}] \
            [expr {$pin + 0.15}] [expr {max($track_y, $channel_y) + 0.2}]
    }
    foreach pin [list $source_x $drive_pin $latch_pin] {
        contact_via3 $pin $track_y
    }
    set track_of($net) $track_y
    set label_x($net) [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
}

# Join the two vdd rails at the row's left end
puts "ring: labelling ports"
set strap_left -2.0
rect metal1 $strap_left [expr {$vdd_bank_y - 0.24}] 0.5 [expr {$vdd_bank_y + 0.24}]
rect metal1 $strap_left [expr {$vdd_y - 0.24}] 0.5 [expr {$vdd_y + 0.24}]
rect metal1 $strap_left [expr {$vdd_bank_y - 0.24}] [expr {$strap_left + 0.6}] [expr {$vdd_y + 0.24}]

# Bring the row lines out at the left end for their labels
set port_places [list vdd metal1 [expr {$strap_left + 0.3}] $vdd_y \
    vss metal1 0.25 $vss_y]
rect metal1 0 [expr {$vss_y - 0.24}] 0.5 [expr {$vss_y + 0.24}]
foreach {name y} [list vbp $vbp_y vbn $vbn_y band0 $band_y(0) band1 $band_y(1) band2 $band_y(2) band3 $band_y(3)] {
    rect metal2 -1.0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
    lappend port_places $name metal2 -0.7 $y
}
foreach net {out_p out_n} {
    lappend port_places $net metal4 $label_x($net) $track_of($net)
}

# Label the ports in the schematic's order
set index 1
foreach name {vdd vss vbp vbn band3 band2 band1 band0 out_p out_n} {
    set at [lsearch -exact $port_places $name]
    lassign [lrange $port_places $at [expr {$at + 3}]] name layer x y
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make $index
    incr index
}

# Write the GDS
select top cell
puts "ring: writing ring.gds"
gds write ring.gds
quit -noprompt
