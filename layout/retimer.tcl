# Retiming flip-flop layout

# Set the grid
# Nfets hang from n_top and pfets stand on p_bottom, so all gates face one
# channel. Metal1 tracks run along the channel and metal2 straps drop into it
# from the drains. Columns sit 0.22 um apart, so a source or drain falls on an
# even column and a gate on an odd one, as the generator spaces a shared
# diffusion.
set origin 0.60
set pitch 0.22
set n_top 1.95
set p_bottom 4.97
set height 8.18
set width 10.30
array set track {a 4.42 b 3.94 c 3.46 d 2.98 e 2.50}

# Round to the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Find a column's x
proc column {index} {
    global origin pitch
    return [on_grid [expr {$origin + $index * $pitch}]]
}

# Paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Place one device
# The generator puts the lower left of the device's box at the cursor. An
# nfet's diffusion starts 0.13 um above it, and a pfet's 0.18 um right of it
# and 0.31 um above, inside the pfet's own n-well.
proc nfet {name w left_column} {
    global n_top
    set x [expr {[column $left_column] - 0.145}]
    set y [expr {$n_top - $w - 0.13}]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1 \
        guard 0 topc 0 botc 0
}

proc pfet {name w left_column} {
    global p_bottom
    set x [expr {[column $left_column] - 0.145 - 0.18}]
    set y [expr {$p_bottom - 0.31}]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 \
        guard 0 topc 0 botc 0
}

# Join a gate to its track
# Poly runs from the device's gate end to a poly contact on the track, and the
# contact is stacked up to the track's metal1.
proc gate {index from to} {
    global n_top p_bottom track
    set x [column $index]
    set y $track($to)
    set ends {}
    if {$from eq "n" || $from eq "both"} {lappend ends [expr {$n_top + 0.05}]}
    if {$from eq "p" || $from eq "both"} {lappend ends [expr {$p_bottom - 0.05}]}
    lappend ends $y
    rect poly [expr {$x - 0.075}] [tcl::mathfunc::min {*}$ends] \
        [expr {$x + 0.075}] [tcl::mathfunc::max {*}$ends]
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Drop a via1 with its metal pads
proc via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Run a metal2 strap from a diffusion to its tracks
# The strap lands on the diffusion's metal1 just inside the channel edge and
# drops a via on every track it names.
proc strap {index from to} {
    global n_top p_bottom track
    set x [column $index]
    set ys {}
    if {$from eq "n" || $from eq "both"} {
        set y [expr {$n_top - 0.21}]
        via $x $y
        lappend ys $y
    }
    if {$from eq "p" || $from eq "both"} {
        set y [expr {$p_bottom + 0.21}]
        via $x $y
        lappend ys $y
    }
    foreach name $to {
        via $x $track($name)
        lappend ys $track($name)
    }
    rect m2 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] \
        [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
}

# Draw a metal1 track between two columns
proc track_wire {name from to} {
    global track
    set y $track($name)
    rect m1 [expr {[column $from] - 0.16}] [expr {$y - 0.13}] \
        [expr {[column $to] + 0.16}] [expr {$y + 0.13}]
}

# Tie a source to its rail
proc rail {index row w} {
    global n_top p_bottom height
    set x [column $index]
    if {$row eq "n"} {
        rect m1 [expr {$x - 0.115}] 0.24 [expr {$x + 0.115}] [expr {$n_top - $w + 0.10}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$p_bottom + $w - 0.10}] \
            [expr {$x + 0.115}] [expr {$height - 0.24}]
    }
}

# Label a port on metal
proc pin {name layer x y} {
    box [on_grid [expr {$x - 0.05}]]um [on_grid [expr {$y - 0.05}]]um \
        [on_grid [expr {$x + 0.05}]]um [on_grid [expr {$y + 0.05}]]um
    label $name c $layer
}

load retimer -force

# Place the select inverter
pfet xp1 0.84 0
nfet xn1 0.42 0

# Place the select gate
# Both rows run in one diffusion, ordered so that the pull-up and pull-down
# meet the same four gates from left to right.
pfet xp3 1.68 5
pfet xp2 1.68 7
pfet xp4 1.68 9
pfet xp5 1.68 11
nfet xn3 0.84 5
nfet xn2 0.84 7
nfet xn4 0.84 9
nfet xn5 0.84 11

# Place the first flop stage
pfet xp6 1.68 16
pfet xp7 1.68 18
nfet xn6 0.63 16

# Place the second flop stage
pfet xp8 0.84 23
nfet xn8 1.0 23
nfet xn7 1.0 25

# Place the output stage and its inverter
pfet xp9 1.26 32
pfet xp10 1.26 34
nfet xn9 0.64 30
nfet xn10 0.64 32
nfet xn11 0.64 34

# Place the fb driver
pfet xp11 2.52 39
nfet xn12 1.26 39

# Paint the rails and taps
# The substrate tap runs under vss only, so the cell has one substrate ground.
rect m1 0 0 $width 0.48
rect psd 0.20 0.095 [expr {$width - 0.20}] 0.385
rect psc 0.32 0.155 [expr {$width - 0.32}] 0.325
rect li 0.24 0.155 [expr {$width - 0.24}] 0.325
rect mcon 0.40 0.155 [expr {$width - 0.40}] 0.325
rect m1 0 [expr {$height - 0.48}] $width $height
rect nwell 0.02 [expr {$p_bottom - 0.31}] [expr {$width - 0.02}] [expr {$height + 0.085}]
rect nsd 0.20 [expr {$height - 0.385}] [expr {$width - 0.20}] [expr {$height - 0.095}]
rect nsc 0.32 [expr {$height - 0.325}] [expr {$width - 0.32}] [expr {$height - 0.155}]
rect li 0.24 [expr {$height - 0.325}] [expr {$width - 0.24}] [expr {$height - 0.155}]
rect mcon 0.40 [expr {$height - 0.325}] [expr {$width - 0.40}] [expr {$height - 0.155}]

# Tie the sources to the rails
rail 2 p 0.84
rail 2 n 0.42
rail 7 p 1.68
rail 5 n 0.84
rail 13 n 0.84
rail 16 p 1.68
rail 16 n 0.63
rail 23 p 0.84
rail 23 n 1.0
rail 34 p 1.26
rail 34 n 0.64
rail 39 p 2.52
rail 39 n 1.26

# Draw the tracks
# Track a carries ph_bar and ck, b ph and fb, c the pull-up node, flop_first
# and sample, d flop_second, and e tc, data_bar, ck and sample_bar. Nets that
# share a track end at least three columns apart. ck takes the two outer
# tracks, next to the pfet and nfet gates it drives.
track_wire a 0 10
track_wire a 19 24
track_wire b 1 8
track_wire b 12 41
track_wire c 5 13
track_wire c 18 26
track_wire c 30 35
track_wire d 25 33
track_wire e 6 6
track_wire e 9 17
track_wire e 22 31
track_wire e 36 40

# Connect the gates
# Split the ck gate of column 24 so that each half reaches its own ck track
# with a short poly run.
gate 1 both b
gate 6 both e
gate 8 both b
gate 10 both a
gate 12 both b
gate 17 both e
gate 19 p a
gate 24 p a
gate 24 n e
gate 26 n c
gate 31 n e
gate 33 both d
gate 35 both c
gate 40 both e

# Connect the drains
# Cross ck from track a to track e at column 22, where no device sits
strap 0 both a
strap 5 p c
strap 9 p c
strap 9 n e
strap 11 p e
strap 13 p c
strap 18 n c
strap 20 p c
strap 22 none {a e}
strap 25 p d
strap 27 n d
strap 30 n c
strap 32 p c
strap 36 both e
strap 41 both b

# Label the ports
pin vdd m1 [expr {$width / 2}] [expr {$height - 0.24}]
pin vss m1 [expr {$width / 2}] 0.24
pin ph m1 [column 4] $track(b)
pin tc m1 [column 6] $track(e)
pin ck m1 [column 28] $track(e)
pin fb m1 [column 20] $track(b)

# Write the layout
gds write retimer.gds
quit -noprompt
