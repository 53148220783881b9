# Prescaler layout

# Open the cell
puts "prescaler: placing devices"
load prescaler -force
select top cell

# Row and channel heights in um
set nmos_top 2.2
set pmos_bottom 5.85
set track_base 2.55
set track_pitch 0.6
set cell_top 9.3

# Pitch of gates that share a contact, and of gates across a diffusion break
set shared_pitch 0.54
set break_pitch 1.12

# Draw every device with its contacts 0.195 um from the gate, so that two
# neighbours at the shared pitch put identical contacts on one spot and
# their poly heads on one side keep the 0.21 um poly spacing.
set contact_offset [expr {0.075 + 0.195}]

# Gate slots from left to right with the step to the next slot, in the
# order pout buffer, flop1, flop3, q3 inverter, ph decode, flop2
set slot_steps {
    break break break
    shared shared break shared break shared break
    shared break shared break shared break
    break
    shared break
    shared shared break shared break shared
}

# Devices: name, kind, width, slot, left contact net, right contact net, gate net
set devices {
    {xp16 pfet 1.26 0 vdd pout_first q3}
    {xn19 nfet 0.64 0 vss pout_first q3}
    {xp17 pfet 1.68 1 vdd pout_second pout_first}
    {xn20 nfet 0.84 1 vss pout_second pout_first}
    {xp18 pfet 2.52 2 vdd pout pout_second}
    {xn21 nfet 1.26 2 vss pout pout_second}

    {xp3 pfet 1.26 3 flop1_first flop1_pull ck}
    {xp1 pfet 1.26 4 flop1_pull vdd mc}
    {xn1 nfet 0.84 4 flop1_first flop1_gate mc}
    {xp2 pfet 1.26 5 vdd flop1_pull q3}
    {xn2 nfet 0.84 5 flop1_gate vss q3}
    {xp4 pfet 0.84 6 vdd flop1_second ck}
    {xn4 nfet 1.0 6 vss flop1_foot ck}
    {xn3 nfet 1.0 7 flop1_foot flop1_second flop1_first}
    {xp5 pfet 1.26 8 vdd q1b flop1_second}
    {xn6 nfet 0.64 8 vss flop1_hold flop1_second}
    {xn5 nfet 0.64 9 flop1_hold q1b ck}

    {xp12 pfet 1.26 10 flop3_first flop3_pull ck}
    {xp11 pfet 1.26 11 flop3_pull vdd q2b}
    {xn13 nfet 0.63 11 flop3_first vss q2b}
    {xp13 pfet 0.84 12 vdd flop3_second ck}
    {xn15 nfet 1.0 12 vss flop3_foot ck}
    {xn14 nfet 1.0 13 flop3_foot flop3_second flop3_first}
    {xp14 pfet 1.26 14 vdd q3 flop3_second}
    {xn17 nfet 0.64 14 vss flop3_hold flop3_second}
    {xn16 nfet 0.64 15 flop3_hold q3 ck}

    {xp15 pfet 1.26 16 vdd q3b q3}
    {xn18 nfet 0.64 16 vss q3b q3}

    {xp19 pfet 2.0 17 vdd ph_stack q2b}
    {xn22 nfet 0.84 17 vss ph q2b}
    {xp20 pfet 2.0 18 ph_stack ph q3}
    {xn23 nfet 0.84 18 ph vss q3}

    {xp8 pfet 1.26 19 flop2_first flop2_pull ck}
    {xp6 pfet 1.26 20 flop2_pull vdd q1b}
    {xn7 nfet 0.84 20 flop2_first flop2_gate q1b}
    {xp7 pfet 1.26 21 vdd flop2_pull q3b}
    {xn8 nfet 0.84 21 flop2_gate vss q3b}
    {xp9 pfet 0.84 22 vdd flop2_second ck}
    {xn10 nfet 1.0 22 vss flop2_foot ck}
    {xn9 nfet 1.0 23 flop2_foot flop2_second flop2_first}
    {xp10 pfet 1.26 24 vdd q2b flop2_second}
    {xn12 nfet 0.64 24 vss flop2_hold flop2_second}
    {xn11 nfet 0.64 25 flop2_hold q2b ck}
}

# Channel tracks on metal1, counted up from the nfet row.
# ck runs in a middle track and is fed from the cell's centre, so the
# three flip-flops see it within a few ps of each other. Keep q3 one track
# away from ck, since q3 falls just after ck rises and their coupling would
# slow the feedback.
set tracks {
    pout_first 0 flop1_first 0 flop3_first 0 ph 0 flop2_first 0
    pout_second 1 flop1_second 1 flop3_second 1 q3b 1 flop2_second 1
    ck 2
    pout 3 mc 3 q1b 3
    q3 4
    q2b 5
}

# Nets joined over the pfet row on metal2
set row_buses {flop1_pull flop2_pull}

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Place one device through the kit's generator
proc device {name kind width x} {
    global nmos_top pmos_bottom contact_offset
    if {$kind eq "nfet"} {
        set y [expr {$nmos_top - $width / 2.0}]
        set top 1
        set corner_x -0.415
        set corner_y [expr {-$width / 2.0 - 0.13}]
    } else {
        set y [expr {$pmos_bottom + $width / 2.0}]
        set top 0
        set corner_x -0.595
        set corner_y [expr {-$width / 2.0 - 0.485}]
    }

    # Set the box on the cell's lower left corner, which the generator places
    # there, so that the gate centre lands on x, y
    set left [expr {$x + $corner_x}]
    set bottom [expr {$y + $corner_y}]
    box [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $left] [format %.3fum $bottom]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $width l 0.15 nf 1 m 1 \
        guard 0 topc $top botc [expr {1 - $top}] viagate 0 \
        gate_to_diffcont [expr {$contact_offset - 0.075}]
}

# Drop a via1 with its metal1 landing, stretched along the wire it lands on
proc via1 {x y direction} {
    if {$direction eq "across"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Track centre
proc track_y {index} {
    global track_base track_pitch
    return [expr {$track_base + $index * $track_pitch}]
}

# Place the slots
set x 1.0
set slot_x {}
foreach step [concat $slot_steps end] {
    lappend slot_x $x
    if {$step eq "shared"} {
        set x [expr {$x + $shared_pitch}]
    } else {
        set x [expr {$x + $break_pitch}]
    }
}
set left_edge [expr {[lindex $slot_x 0] - 0.9}]
set right_edge [expr {[lindex $slot_x end] + 0.9}]

# Place the devices and collect their pins
array set contact_pins {}
array set gate_pins {}
foreach entry $devices {
    lassign $entry name kind width slot left right gate
    set x [lindex $slot_x $slot]
    device $name $kind $width $x
    lappend contact_pins($left) [list [expr {$x - $contact_offset}] $kind $width]
    lappend contact_pins($right) [list [expr {$x + $contact_offset}] $kind $width]
    lappend gate_pins($gate) [list $x $kind]
}

# Tie sources to the rails
puts "prescaler: drawing rails and taps"
foreach pin $contact_pins(vdd) {
    lassign $pin x kind width
    rect metal1 [expr {$x - 0.115}] [expr {$pmos_bottom + $width - 0.1}] [expr {$x + 0.115}] [expr {$cell_top - 0.5}]
}
foreach pin $contact_pins(vss) {
    lassign $pin x kind width
    rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [expr {$nmos_top - $width + 0.1}]
}

# Draw the vss rail over a substrate tap row
rect metal1 $left_edge 0 $right_edge 0.48
rect psd [expr {$left_edge + 0.1}] 0.05 [expr {$right_edge - 0.1}] 0.43
rect locali [expr {$left_edge + 0.1}] 0.075 [expr {$right_edge - 0.1}] 0.405
rect psc [expr {$left_edge + 0.22}] 0.155 [expr {$right_edge - 0.22}] 0.325
rect mcon [expr {$left_edge + 0.22}] 0.155 [expr {$right_edge - 0.22}] 0.325

# Draw the vdd rail over a well tap row
set rail_bottom [expr {$cell_top - 0.5}]
rect nwell $left_edge [expr {$pmos_bottom - 0.7}] $right_edge [expr {$cell_top + 0.15}]
rect metal1 $left_edge $rail_bottom $right_edge [expr {$rail_bottom + 0.48}]
rect nsd [expr {$left_edge + 0.2}] [expr {$rail_bottom + 0.05}] [expr {$right_edge - 0.2}] [expr {$rail_bottom + 0.43}]
rect locali [expr {$left_edge + 0.1}] [expr {$rail_bottom + 0.075}] [expr {$right_edge - 0.1}] [expr {$rail_bottom + 0.405}]
rect nsc [expr {$left_edge + 0.32}] [expr {$rail_bottom + 0.155}] [expr {$right_edge - 0.32}] [expr {$rail_bottom + 0.325}]
rect mcon [expr {$left_edge + 0.22}] [expr {$rail_bottom + 0.155}] [expr {$right_edge - 0.22}] [expr {$rail_bottom + 0.325}]

# Join the pull-up nodes over the pfet row
puts "prescaler: drawing wires"
foreach net $row_buses {
    set xs {}
    foreach pin $contact_pins($net) {
        lassign $pin x kind width
        set y [expr {$pmos_bottom + $width - 0.13}]
        via1 $x $y up
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
}

# Route each channel net on its track
foreach {net index} $tracks {
    set y [track_y $index]
    set xs {}

    # Bring drains down or up on metal2
    if {[info exists contact_pins($net)]} {
        foreach pin $contact_pins($net) {
            lassign $pin x kind width
            if {$kind eq "pfet"} {
                set end [expr {$pmos_bottom + 0.13}]
            } else {
                set end [expr {$nmos_top - 0.13}]
            }
            via1 $x $end up
            via1 $x $y across
            rect metal2 [expr {$x - 0.13}] [expr {min($y, $end) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $end) + 0.16}]
            lappend xs $x
        }
    }

    # Bring gates to the track on local interconnect
    if {[info exists gate_pins($net)]} {
        foreach pin $gate_pins($net) {
            lassign $pin x kind
            if {$kind eq "pfet"} {
                set head [expr {$pmos_bottom - 0.32}]
            } else {
                set head [expr {$nmos_top + 0.275}]
            }
            rect locali [expr {$x - 0.085}] [expr {min($y, $head) - 0.085}] [expr {$x + 0.085}] [expr {max($y, $head) + 0.085}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            lappend xs $x
        }
    }

    # Run the track
    set xs [lsort -real $xs]
    rect metal1 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.13}]
    set track_ends($net) [list [lindex $xs 0] [lindex $xs end]]
}

# Label the ports on metal, clear of the contacts under them
puts "prescaler: labelling ports"
set middle [expr {($left_edge + $right_edge) / 2.0}]
set port_places [list \
    vdd [list $middle [expr {$rail_bottom + 0.07}]] \
    vss [list $middle 0.07] \
    ck [list [expr {([lindex $track_ends(ck) 0] + [lindex $track_ends(ck) 1]) / 2.0}] [track_y [dict get $tracks ck]]] \
    mc [list [expr {[lindex $track_ends(mc) 0] - 0.16}] [track_y [dict get $tracks mc]]] \
    pout [list [expr {[lindex $track_ends(pout) 0] - 0.17}] [track_y [dict get $tracks pout]]] \
    ph [list [expr {[lindex $track_ends(ph) 1] + 0.17}] [track_y [dict get $tracks ph]]]]
set index 1
foreach {name place} $port_places {
    lassign $place x y
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c metal1
    port make $index
    incr index
}

# Write the GDS
select top cell
puts "prescaler: writing prescaler.gds"
gds write prescaler.gds
quit -noprompt
