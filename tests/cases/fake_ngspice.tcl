# Stand-in for ngspice's pipe mode

set scenario [lindex $argv 0]
set plot 0
fconfigure stdout -buffering line

# Answer each command the way ngspice would for this scenario
while {[gets stdin line] >= 0} {
    switch -glob -- $line {
        op {
            if {$scenario eq "wrongtemp"} {
                puts "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000"
            } else {
                puts "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
            }
            if {$scenario eq "error"} {
                puts "Error: singular matrix: check node outp"
            }
            if {$scenario ne "stale"} {
                incr plot
            }
        }
        "echo TRIMPLOT*" {
            puts "TRIMPLOT op$plot"
        }
        "echo TRIMREAD*" {
            switch -- $scenario {
                missing {}
                garbled { puts "TRIMREAD 1.5e-4V" }
                default { puts "TRIMREAD 1.5e-4" }
            }
        }
        "echo *" {
            puts [string range $line 5 end]
        }
        quit {
            exit 0
        }
    }
}
