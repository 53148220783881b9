# LEF abstract of a drawn cell

# Name the cell
# Magic takes no script arguments, so the Makefile names the cell in LEF_CELL
# and runs this script in build/lef.
set cell $env(LEF_CELL)
set gds ../layout/$cell.gds
set schematic ../../circuits/$cell.spice

# List each cell's outputs
# Every other signal pin is an input. The schematic has no directions, so
# they are kept here beside the port tables of the datasheet.
array set outputs {
    prescaler {pout ph}
    retimer {fb}
    ring {out_p out_n}
}

# Read the built layout
puts "lef: reading $gds"
if {![file exists $gds]} {
    puts "lef: no layout $gds"
    exit 1
}
gds read $gds
load $cell
select top cell

# Make ports of the labels
# The GDS holds plain text labels, so the schematic's subcircuit line turns
# them back into ports, in its order.
puts "lef: taking the port order from $schematic"
readspice $schematic
set first [port first]
set last [port last]
if {$first < 0 || $last < $first} {
    puts "lef: no ports in $cell"
    exit 1
}

# Give each port its use and direction
set count 0
for {set index $first} {$index <= $last} {incr index} {
    set name [port $index name]
    if {$name eq ""} continue
    if {$name eq "vdd"} {
        port $index use power
        port $index class inout
    } elseif {$name eq "vss"} {
        port $index use ground
        port $index class inout
    } elseif {[info exists outputs($cell)] && [lsearch -exact $outputs($cell) $name] >= 0} {
        port $index use signal
        port $index class output
    } else {
        port $index use signal
        port $index class input
    }
    puts "lef: port $index $name [port $index use] [port $index class]"
    incr count
}

# Check the port count
# A label missing from the layout would leave its pin out of the abstract.
set handle [open $schematic]
set text [read $handle]
close $handle
if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
    puts "lef: no subcircuit $cell in $schematic"
    exit 1
}
set wanted [llength $ports]
if {$count != $wanted} {
    puts "lef: $count ports in the layout against $wanted in the schematic"
    exit 1
}

# Write the abstract
puts "lef: writing $cell.lef"
lef write $cell.lef
quit -noprompt
