# Run minutes tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. tools minutes.tcl]

# Lay out a sign-off folder of runs with known start and end times
proc lay_out {folder runs} {
    file delete -force $folder
    foreach run $runs {
        lassign $run path start end
        set dir [file join $folder spec {*}[file split $path]]
        file mkdir $dir
        close [open [file join $dir run.log.cmd] w]
        close [open [file join $dir run.log] w]
        file mtime [file join $dir run.log.cmd] $start
        file mtime [file join $dir run.log] $end
    }
    return $folder
}

set work [file join [file dirname $here] build tests minutes]
set t0 1800000000

puts "minutes: known runs"
set folder [lay_out [file join $work two] [list \
    [list field/tt $t0 [expr {$t0 + 1800}]] \
    [list field/ss_cold $t0 [expr {$t0 + 2400}]] \
    [list trim/tt_sample_1 $t0 [expr {$t0 + 120}]] \
    [list trim/tt $t0 [expr {$t0 + 300}]]]]
set table [minutes::table [minutes::runs $folder]]
expect "field first, by core-minutes" { lindex $table 0 0 } field
expect "field has two runs" { lindex $table 0 1 } 2
expect "field's longest run is 40 minutes" { lindex $table 0 2 } 40.0 1e-9
expect "field takes 70 core-minutes" { lindex $table 0 3 } 70.0 1e-9
expect "trim's longest run is 5 minutes" { lindex $table 1 2 } 5.0 1e-9
expect "trim takes 7 core-minutes" { lindex $table 1 3 } 7.0 1e-9

puts "minutes: the larger bench first in either order"
set folder [lay_out [file join $work order] [list \
    [list adc/tt $t0 [expr {$t0 + 600}]] \
    [list zeta/tt $t0 [expr {$t0 + 60}]]]]
expect "adc before zeta" { lindex [minutes::table [minutes::runs $folder]] 0 0 } adc
set folder [lay_out [file join $work reverse] [list \
    [list adc/tt $t0 [expr {$t0 + 60}]] \
    [list zeta/tt $t0 [expr {$t0 + 600}]]]]
expect "zeta before adc" { lindex [minutes::table [minutes::runs $folder]] 0 0 } zeta

puts "minutes: broken folders"
set folder [lay_out [file join $work nolog] [list [list noise/tt $t0 [expr {$t0 + 60}]]]]
file delete [file join $folder spec noise tt run.log]
expect_error "a run without its log fails" { minutes::runs $folder }
set folder [lay_out [file join $work backwards] [list [list noise/tt $t0 [expr {$t0 - 60}]]]]
expect_error "a log older than its command fails" { minutes::runs $folder }
file delete -force [file join $work empty]
file mkdir [file join $work empty spec]
expect_error "a folder with no runs fails" { minutes::runs [file join $work empty] }
expect_error "a folder with no spec fails" { minutes::runs [file join $work missing] }

finish
