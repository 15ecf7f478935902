# Layout picture of the drawn core

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set leaves {tia trim_dac inject bias}
set gds build/layout/core_plot.gds
set png doc/sense_amp_layout.png

# Place the drawn leaves side by side in a cell of their own and plot it with Magic
set script build/layout/plot.tcl
set handle [open $script w]
puts $handle "cd [file join $root build layout]"
puts $handle "load core_plot -silent\nunits internal\nsnap internal"
puts $handle "set x 0"
foreach leaf $leaves {
    if {![file exists build/layout/$leaf.mag]} {
        puts "progress: $leaf is not drawn, left out of the picture"
        continue
    }
    puts $handle "box 0 0 0 0\ngetcell $leaf"
    puts $handle "set bounds \[select bbox\]\nbox {*}\$bounds\nmove to \${x}i 0i"
    puts $handle "set x \[expr {\$x + \[lindex \$bounds 2\] - \[lindex \$bounds 0\] + 4000}\]"
}
puts $handle "select top cell\ngds write [file join $root $gds]\nquit -noprompt"
close $handle
exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $script </dev/null >build/layout/plot.log 2>@1
if {![file exists $gds]} {
    puts "Magic wrote no GDS, see build/layout/plot.log"
    exit 1
}

# Render it with KLayout in the kit's layer colours
exec klayout -zz -rd gds=$gds -rd png=$png \
    -rd layers=$env(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r tools/layout_view.py 2>@1
if {![file exists $png]} {
    puts "KLayout wrote no picture"
    exit 1
}
puts "progress: wrote $png"
