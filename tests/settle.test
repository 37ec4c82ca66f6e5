package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas settle.tcl]
set cases [file join $root tests cases]
source $script

proc case {name} {
    file join $::cases $name
}

# expected values are {value tolerance} pairs, or words compared as they are
proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected value $actual {
        if {[llength $want] == 2} {
            lassign $want target tolerance
            if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
                return 0
            }
        } elseif {$want ne $value} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

# a target with a tolerance of the given share of it
proc share {target fraction} {
    list $target [expr {abs($target) * $fraction}]
}

# Settling time in ns of a first-order stage with time constant tau behind
# an input ramp of length edge, counted from the ramp's midpoint. It is
# tau*ln(1000) plus a few ps for a 1 ns ramp.
proc ramp_settle {tau edge {fraction 0.001}} {
    expr {$tau * log(($tau / $edge) * (exp($edge / $tau) - 1) / $fraction) - $edge / 2.0}
}

proc figures {name args} {
    set figures [settle::measure [case $name] {*}$args]
    lmap key {settle_ns step_v start_v end_v edge_s} {dict get $figures $key}
}

proc settle_time {name args} {
    dict get [settle::measure [case $name] {*}$args] settle_ns
}

# runs settle.tcl in its own process, returns the exit status and the output
proc run_settle {args} {
    set pipe [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    list $status [string trim $output]
}

# status, whether the words are in the message, whether the output is free of =
proc refusal {words args} {
    lassign [run_settle {*}$args] status output
    list $status [string match -nocase *$words* $output] [expr {[string first = $output] < 0}]
}

set ln1000 [expr {log(1000)}]

# first-order steps

test first-order-1 {a 5 ns pole behind a 1 ns edge settles in tau*ln(1000)} -body {
    settle_time step_tau5.txt
} -match near -result [list [share [expr {5 * $ln1000}] 0.005]]

test first-order-2 {the same step against the closed form for a 1 ns input ramp} -body {
    settle_time step_tau5.txt
} -match near -result [list [list [ramp_settle 5.0 1.0] 0.01]]

test first-order-3 {twice the time constant gives twice the time} -body {
    list [settle_time step_tau10.txt] [expr {[settle_time step_tau10.txt] / [settle_time step_tau5.txt]}]
} -match near -result [list [share [expr {10 * $ln1000}] 0.005] {2.0 0.01}]

test first-order-4 {an ideal edge and a falling output} -body {
    figures step_ideal.txt
} -match near -result [list [share [expr {5 * $ln1000}] 0.005] {-1.0 1e-4} {2.15 1e-4} {1.15 1e-9} {20.0005e-9 1e-16}]

test first-order-5 {levels and edge of a rising output on a uniform grid} -body {
    # the foot lies between two 0.2 ns samples, so the start level reads 0.2 mV high
    lrange [figures step_tau5.txt] 1 end
} -match near -result {{1.0 5e-4} {1.15 5e-4} {2.15 1e-9} {20.5e-9 1e-16}}

test first-order-6 {a band of 1 % gives tau*ln(100)} -body {
    settle_time step_tau5.txt -tolerance 0.01
} -match near -result [list [share [ramp_settle 5.0 1.0 0.01] 0.005]]

test first-order-7 {the edge asked for is the edge found} -body {
    list [settle_time step_tau5.txt -edge rise] [settle_time step_ideal.txt -edge fall]
} -match near -result [list [share [expr {5 * $ln1000}] 0.005] [share [expr {5 * $ln1000}] 0.005]]

# two steps in one record

test window-1 {rising step first, each window picks its own edge} -body {
    concat [lrange [figures step_rise_first.txt -window {1.5e-6 4e-6} -edge rise] 0 1] \
        [lrange [figures step_rise_first.txt -window {4e-6 6e-6} -edge fall] 0 1]
} -match near -result [list [share [ramp_settle 5.0 1.0] 0.005] {1.0 1e-4} \
    [share [ramp_settle 7.0 1.0] 0.005] {-1.0 1e-4}]

test window-2 {falling step first, each window picks its own edge} -body {
    concat [lrange [figures step_fall_first.txt -window {1.5e-6 4e-6} -edge fall] 0 1] \
        [lrange [figures step_fall_first.txt -window {3e-6 6e-6} -edge rise] 0 1]
} -match near -result [list [share [ramp_settle 6.0 1.0] 0.005] {-1.0 1e-4} \
    [share [ramp_settle 4.0 1.0] 0.005] {1.0 1e-4}]

test window-3 {edge times at the midpoints of the input ramps} -body {
    list [lindex [figures step_rise_first.txt -window {1.5e-6 4e-6}] 4] \
        [lindex [figures step_rise_first.txt -window {4e-6 6e-6}] 4]
} -match near -result {{2.0005e-6 1e-15} {4.0005e-6 1e-15}}

test window-4 {a record with both steps and no window is refused} -body {
    settle::measure [case step_rise_first.txt]
} -returnCodes error -match glob -result {*no single input edge*-window*}

test window-5 {a window before the first edge holds no edge} -body {
    settle::measure [case step_rise_first.txt] -window {1.5e-6 1.9e-6}
} -returnCodes error -match glob -result {*no input edge*}

test window-6 {a window that ends inside the next edge} -body {
    settle::measure [case step_rise_first.txt] -window {1.5e-6 4.0005e-6}
} -returnCodes error -match glob -result {*input still moves*before the next edge*}

test window-7 {a window with fewer than three samples} -body {
    settle::measure [case step_tau5.txt] -window {50e-9 50.3e-9}
} -returnCodes error -match glob -result {*fewer than 3 samples*}

# ringing

proc ringing_outside {s} {
    expr {exp(-$s / 6.0) * abs(cos(2 * acos(-1.0) * $s / 8.0)) > 1e-3}
}

# last time the ringing lies outside the band, in ns after it starts
proc ringing_settle {} {
    set last 0.0
    for {set index 0} {$index < 100000} {incr index} {
        if {[ringing_outside [expr {$index * 0.001}]]} {
            set last [expr {$index * 0.001}]
        }
    }
    set low $last
    set high [expr {$last + 0.001}]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[ringing_outside $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    # the ideal edge's midpoint lies 0.5 ps after the ringing starts
    expr {$low - 0.0005}
}

test ringing-1 {a ringing output is settled at its last exit from the band} -body {
    settle_time step_ringing.txt
} -match near -result [list [share [ringing_settle] 0.005]]

# refusals of the procedure

test swapped-1 {a falling step asked of a rising output} -body {
    settle::measure [case step_tau5.txt] -edge fall
} -returnCodes error -match glob -result {*falling step was asked, but the output rises*}

test swapped-2 {a rising step asked of a falling output} -body {
    settle::measure [case step_rise_first.txt] -window {4e-6 6e-6} -edge rise
} -returnCodes error -match glob -result {*rising step was asked, but the output falls*}

test unsettled-1 {a 100 ns pole in a 400 ns record} -body {
    settle::measure [case step_slow.txt]
} -returnCodes error -match glob -result {*not settled*}

test unsettled-2 {ringing that outlasts the record} -body {
    settle::measure [case step_ringing_slow.txt]
} -returnCodes error -match glob -result {*not settled*}

test unsettled-3 {a 3 mV glitch inside the stretch that sets the end level} -body {
    settle::measure [case step_glitch.txt]
} -returnCodes error -match glob -result {*not settled, the output leaves the band*}

test flat-1 {an output that moves 0.5 mV is no step} -body {
    settle::measure [case step_flat.txt]
} -returnCodes error -match glob -result {*output does not step*}

test flat-2 {an input that stands still has no edge} -body {
    settle::measure [case step_no_edge.txt]
} -returnCodes error -match glob -result {*no input edge*}

test record-1 {missing file} -body {
    settle::measure [case missing.txt]
} -returnCodes error -match glob -result {*does not exist*}

test record-2 {a record of a comment line alone} -body {
    settle::measure [case step_empty.txt]
} -returnCodes error -match glob -result {*holds no data*}

test record-3 {an empty file} -setup {
    set path [makeFile {} settle_empty.txt]
    close [open $path w]
} -body {
    list [file size $path] [catch {settle::measure $path} message] $message
} -cleanup {
    removeFile settle_empty.txt
} -match glob -result {0 1 {*holds no data*}}

test record-4 {a field that is not a number} -body {
    settle::measure [case step_garbled.txt]
} -returnCodes error -match glob -result {*line 52: field '2.1x' is not a finite number*}

test record-5 {a row of three columns} -body {
    settle::measure [case step_ragged.txt]
} -returnCodes error -match glob -result {*line 72: expected 4 columns, found 3*}

test record-6 {time that stands still} -body {
    settle::measure [case step_backwards.txt]
} -returnCodes error -match glob -result {*line 92: time * does not increase*}

test record-7 {time columns that differ} -body {
    settle::measure [case step_scales.txt]
} -returnCodes error -match glob -result {*line 122: the two time columns differ*}

test record-8 {an open-loop record has three columns} -body {
    settle::measure [case ac_lhp.txt]
} -returnCodes error -match glob -result {*expected 4 columns, found 3*}

test options-1 {bad option values} -body {
    lmap options {
        {-edge up} {-tolerance 0} {-tolerance 0.5} {-tolerance abc}
        {-window {4e-6 2e-6}} {-window 1e-6} {-speed 1} {-edge}
    } {
        catch {settle::measure [case step_tau5.txt] {*}$options}
    }
} -result {1 1 1 1 1 1 1 1}

# tails against a reference

# first-order distance to the end level after a 1 ns ramp, -K exp(-s/tau) from the ramp's start
proc ramp_gain {tau} {
    expr {$tau * (exp(1.0 / $tau) - 1)}
}

proc tail_figures {reference path args} {
    set tail [settle::tail [case $reference] [case $path] {*}$args]
    lmap key {start_ns peak_v peak_ns rms_v reference_overshoot_v overshoot_v} {dict get $tail $key}
}

test tail-1 {a 5 ns pole against a 10 ns reference, from the reference's 1 % exit} -body {
    tail_figures step_tau10.txt step_tau5.txt
} -match near -result [apply {{} {
    set a [ramp_gain 10.0]
    set b [ramp_gain 5.0]
    set s0 [expr {10 * log(100 * $a)}]
    set peak [expr {0.01 - $b * exp(-$s0 / 5)}]
    # mean square of a exp(-s/10) - b exp(-s/5) over 30 ns
    set square [list apply {{a b s} {
        expr {-5 * $a ** 2 * exp(-$s / 5) + 20.0 / 3 * $a * $b * exp(-0.3 * $s) - 2.5 * $b ** 2 * exp(-0.4 * $s)}
    }}]
    set rms [expr {sqrt(([{*}$square $a $b [expr {$s0 + 30}]] - [{*}$square $a $b $s0]) / 30)}]
    list [list [expr {$s0 - 0.5}] 0.01] [share $peak 0.002] [list [expr {$s0 - 0.5}] 0.01] \
        [share $rms 0.02] {0.0 1e-7} {0.0 1e-7}
}}]

test tail-2 {the reference ahead gives a negative difference} -body {
    lrange [tail_figures step_tau5.txt step_tau10.txt -from 0.05 -span 20e-9] 1 1
} -match near -result [apply {{} {
    set s0 [expr {5 * log(20 * [ramp_gain 5.0])}]
    list [share [expr {[ramp_gain 5.0] * exp(-$s0 / 5) - [ramp_gain 10.0] * exp(-$s0 / 10)}] 0.002]
}}]

test tail-3 {a ringing record against itself keeps its overshoot and no difference} -body {
    lmap index {1 3 4 5} {lindex [tail_figures step_ringing.txt step_ringing.txt] $index}
} -match near -result [apply {{} {
    set w [expr {2 * acos(-1) / 8.0}]
    set s [expr {(acos(-1) - atan(1 / ($w * 6.0))) / $w}]
    set most [expr {-exp(-$s / 6.0) * cos($w * $s)}]
    list {0.0 1e-12} {0.0 1e-12} [list $most 2e-4] [list $most 2e-4]
}}]

test tail-4 {a tail past the end of the window, and bad options} -body {
    list [catch {settle::tail [case step_tau10.txt] [case step_tau5.txt] -span 150e-9} message] \
        [string match {*runs past the end*} $message] \
        {*}[lmap options {{-from 0} {-from 0.5} {-span -1e-9} {-span} {-speed 1}} {
            catch {settle::tail [case step_tau10.txt] [case step_tau5.txt] {*}$options}
        }]
} -result {1 1 1 1 1 1 1}

# whole script

test script-1 {figure lines in order from a child process} -body {
    lassign [run_settle [case step_tau5.txt]] status output
    set names {}
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line: $line"
        }
        lappend names $name
        lappend values $value
    }
    list $status $names [near_match [list [share [expr {5 * $ln1000}] 0.005] {1.0 5e-4} {2.15 1e-6}] $values]
} -result {0 {settle_ns step_v end_v} 1}

test script-2 {window, edge and tolerance options} -body {
    lassign [run_settle -window 4e-6 6e-6 -edge fall -tolerance 0.001 [case step_rise_first.txt]] status output
    list $status [regexp -line {^settle_ns = 48\.\d+$} $output] [regexp -line {^step_v = -0\.9999\d*$} $output]
} -result {0 1 1}

test refuse-1 {missing file} -body {
    refusal "does not exist" [case missing.txt]
} -result {1 1 1}

test refuse-2 {empty record} -body {
    refusal "no data" [case step_empty.txt]
} -result {1 1 1}

test refuse-3 {garbled record} -body {
    refusal "not a finite number" [case step_garbled.txt]
} -result {1 1 1}

test refuse-4 {not settled} -body {
    refusal "not settled" [case step_slow.txt]
} -result {1 1 1}

test refuse-5 {swapped edge} -body {
    refusal "rising step was asked" -edge rise [case step_ideal.txt]
} -result {1 1 1}

test refuse-6 {usage errors} -body {
    list [refusal "unknown option" -speed 1 [case step_tau5.txt]] \
        [refusal "one record" [case step_tau5.txt] [case step_tau10.txt]] \
        [refusal "one record"] \
        [refusal "-window needs" [case step_tau5.txt] -window 1e-9]
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test refuse-7 {equals signs in the path are kept out of the message} -setup {
    close [file tempfile temporary]
    set path [file join [file dirname $temporary] settle=[file tail $temporary]]
    file rename $temporary $path
} -body {
    refusal "no data" $path
} -cleanup {
    file delete $path
} -result {1 1 1}

# ngspice record

# the record is made afresh from step_rc.cir, so that no simulator output is kept in the tree
proc ngspice_record {deck record} {
    close [file tempfile folder kenab_ngspice]
    file delete $folder
    file mkdir $folder
    file copy -force [case $deck] $folder
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $deck >& ngspice.log
    } finally {
        cd $here
    }
    file join $folder $record
}

test ngspice-1 {raw transient points of an inverting stage into a 5 ns pole, both edges} -body {
    set record [ngspice_record step_rc.cir step_rc.txt]
    set rise [settle::measure $record -window {1.5e-6 4e-6} -edge rise]
    set fall [settle::measure $record -window {4e-6 6e-6} -edge fall]
    list [dict get $rise settle_ns] [dict get $rise step_v] [dict get $fall settle_ns] [dict get $fall step_v]
} -cleanup {
    file delete -force [file dirname $record]
} -match near -result [list [share [ramp_settle 5.0 1.0] 0.005] {1.1 1e-4} [share [ramp_settle 5.0 1.0] 0.005] {-1.1 1e-4}]

cleanupTests
