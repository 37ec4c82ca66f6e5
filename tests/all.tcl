set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# every file starts at once, and their outputs are read in order
set pipes {}
foreach path [lsort [glob -nocomplain -directory $directory *.test]] {
    lappend pipes $path [open |[list [info nameofexecutable] $path 2>@1] r]
}

foreach {path pipe} $pipes {
    set name [file tail $path]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status $message
        }
    }
    puts -nonewline $output

    # A file that stops before the tcltest summary, or exits non-zero, counts
    # as one failure. Skipped tests count as failures too, because a check
    # that did not run has not passed.
    set summary [regexp -line -inline \
        "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*\$" $output]
    if {[llength $summary] == 0} {
        puts "$name: no summary line, counted as one failure"
        incr failed
        continue
    }
    lassign $summary -> total file_passed file_skipped file_failed
    incr passed $file_passed
    incr failed [expr {$file_skipped + $file_failed}]
    if {$file_skipped > 0} {
        puts "$name: $file_skipped skipped, counted as failures"
    }
    if {$status ne "0"} {
        puts "$name: exited with status $status, counted as one failure"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no test files found in $directory"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
