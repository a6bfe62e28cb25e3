# LEF abstract of build/layout/$CELL.gds, called by make layout from the project root as
#   CELL=biquad2 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl
# The cell name comes in the environment because Magic opens any extra argument as a cell.
set cell $::env(CELL)
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]

# ports of the schematic
proc schematic_ports {cell} {
    set path design/$cell.spice
    if {![file exists $path]} { return {} }
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lsearch -all -inline -not [lrange $line 2 end] *=*]
        }
    }
    return {}
}

gds read build/layout/$cell.gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "lef.tcl: build/layout/$cell.gds holds no cell $cell"
    exit 1
}
load $cell

# Magic folds the implants into its device layers, so its outline can be smaller than the drawn
# one (bias loses the 0.2 um of RPM below its resistor). We paint a comment box over the GDS
# outline from KLayout to give the macro the drawn size, and comment writes no LEF layer.
set outline [exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell(sys.argv[2]).dbbox()
print(box.left, box.bottom, box.right, box.top)
} build/layout/$cell.gds $cell]
box values {*}[lmap value $outline {string cat $value um}]
paint comment
select top cell

# The blocks also label some inner nets on pin layers so that the benches can read them. Magic
# makes those into ports too, so we turn every port that the schematic lacks back into a label.
set ports [schematic_ports $cell]
if {[llength $ports] > 0} {
    set found {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend found $index [port $index name]
    }
    foreach {index name} $found {
        if {$name ni $ports} {
            port $index remove
            puts "lef.tcl: $name is an inner net, written as obstruction"
        }
    }
} else {
    puts "lef.tcl: no .subckt $cell in design/$cell.spice, so every labelled port is a pin"
}

# With -hide each metal layer becomes one obstruction with the pins cut out of it, so no inner
# wire is left outside a PIN or OBS and the abstract stays small.
lef write build/layout/$cell.lef -hide

quit -noprompt
