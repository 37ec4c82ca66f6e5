package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rules.tcl]
set generator [file join $root tests cases make_rule_cases.py]
set scratch [file join $root build tests rules]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python [lindex [auto_execok python3] 0]
}

# layouts drawn afresh each run, a failure here shows in cases-1
file delete -force $scratch
file mkdir $scratch
set generated [catch {exec $python $generator $scratch 2>@1} generator_output]

proc case {name} {
    file join $::scratch $name.gds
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

# runs rules.tcl in its own process, returns the exit status, stdout and stderr
proc run_rules {args} {
    set errors [file join $::scratch stderr.txt]
    set pipe [open |[list [info nameofexecutable] $::script {*}$args 2> $errors] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set channel [open $errors]
    set diagnostics [read $channel]
    close $channel
    dict create status $status out [string trim $output] err [string trim $diagnostics]
}

proc figure {result name} {
    if {[regexp -line "^$name = (\\S+)\$" [dict get $result out] -> value]} {
        return $value
    }
    return none
}

# status and the named figures of one case
proc figures {name args} {
    set result [run_rules [case $name]]
    set values [list [dict get $result status]]
    foreach figure_name $args {
        lappend values [figure $result $figure_name]
    }
    return $values
}

# status, one line on stderr, the word in it, nothing printed with '='
proc refusal {word args} {
    set result [run_rules {*}$args]
    set diagnostics [dict get $result err]
    list [dict get $result status] \
        [llength [split $diagnostics \n]] \
        [string match -nocase *$word* $diagnostics] \
        [expr {[string first = [dict get $result out]$diagnostics] < 0}]
}

set lu {lu_b_max_um lu_b_margin_um}

# cases

test cases-1 {the generator writes the rule layouts} -body {
    list $generated [llength [glob -nocomplain -directory $scratch *.gds]]
} -result {0 27}

# LU.b

test lu-1 {N+ area 19.8 um from the tie keeps LU.b} -body {
    figures lu_pass {*}$lu
} -match near -result {0 {19.8 0.002} {0.2 0.002}}

test lu-2 {N+ area 20.2 um from the tie breaks LU.b} -body {
    figures lu_fail {*}$lu
} -match near -result {1 {20.2 0.002} {-0.2 0.002}}

test lu-3 {a broken LU.b names the farthest point} -body {
    set result [run_rules [case lu_fail]]
    list [string match {*LU.b broken*(21.200, 8.000)*} [dict get $result err]] \
        [expr {[string first = [dict get $result err]] < 0}]
} -result {1 1}

test lu-4 {farthest corner diagonal to the tie at 19.9 um} -body {
    figures lu_diagonal_pass {*}$lu
} -match near -result [list 0 [list [expr {hypot(12, 15.875)}] 0.002] [list [expr {20 - hypot(12, 15.875)}] 0.002]]

test lu-5 {farthest corner diagonal to the tie at 20.1 um} -body {
    figures lu_diagonal_fail {*}$lu
} -match near -result [list 1 [list [expr {hypot(12, 16.125)}] 0.002] [list [expr {20 - hypot(12, 16.125)}] 0.002]]

test lu-6 {areas at 12.0 and 17.5 um, the near one drawn first} -body {
    figures lu_order_near_first {*}$lu
} -match near -result {0 {17.5 0.002} {2.5 0.002}}

test lu-7 {areas at 12.0 and 17.5 um, the far one drawn first} -body {
    figures lu_order_far_first {*}$lu
} -match near -result {0 {17.5 0.002} {2.5 0.002}}

test lu-8 {an N+ area inside NWell 30 um away is not judged} -body {
    figures lu_nwell {*}$lu
} -match near -result {0 {10.0 0.002} {10.0 0.002}}

test lu-9 {a tie without contact and a tap in NWell are not substrate ties} -body {
    figures lu_false_ties {*}$lu
} -match near -result {0 {18.0 0.002} {2.0 0.002}}

test lu-10 {the farthest point between two ties lies inside the area} -body {
    figures lu_two_ties {*}$lu
} -match near -result {0 {14.5 0.002} {5.5 0.002}}

test lu-11 {the figure moves when one of the two ties goes} -body {
    figures lu_one_tie {*}$lu
} -match near -result {0 {19.5 0.002} {0.5 0.002}}

test lu-12 {N+ Activ without any tie breaks LU.b and says so} -body {
    set result [run_rules [case lu_no_tie]]
    list [dict get $result status] [figure $result lu_b_max_um] \
        [string match {*LU.b broken: no substrate tie*} [dict get $result err]]
} -result {1 none 1}

test lu-13 {a layout without N+ Activ has nothing to judge} -body {
    set result [run_rules [case m1e_pass]]
    list [figure $result lu_b_max_um] \
        [string match {*LU.b: no N+ Activ outside NWell, nothing to judge*} [dict get $result out]]
} -result {none 1}

# wide metal

test wide-1 {Metal1 0.20 um beside a wide line breaks M1.e} -body {
    figures m1e_fail m1_e_margin_um
} -match near -result {1 {-0.02 0.002}}

test wide-2 {Metal1 0.24 um beside a wide line keeps M1.e} -body {
    figures m1e_pass m1_e_margin_um
} -match near -result {0 {0.02 0.002}}

test wide-3 {a broken M1.e names the box of the space} -body {
    set result [run_rules [case m1e_fail]]
    string match {*M1.e broken*(0.500, 0.000) and (0.700, 5.000)*} [dict get $result err]
} -result 1

test wide-4 {Metal2 0.22 um beside a wide line breaks M2.e} -body {
    figures m2e_fail m2_e_margin_um m1_e_margin_um
} -match near -result {1 {-0.02 0.002} none}

test wide-5 {Metal2 0.26 um beside a wide line keeps M2.e} -body {
    figures m2e_pass m2_e_margin_um
} -match near -result {0 {0.02 0.002}}

test wide-6 {Metal1 0.55 um beside a 12 um plate breaks M1.f only} -body {
    figures m1f_fail m1_f_margin_um m1_e_margin_um
} -match near -result {1 {-0.05 0.002} {0.33 0.002}}

test wide-7 {Metal1 0.65 um beside a 12 um plate keeps M1.f} -body {
    figures m1f_pass m1_f_margin_um m1_e_margin_um
} -match near -result {0 {0.05 0.002} {0.43 0.002}}

test wide-8 {Metal3 to Metal5 are each judged on their own layer} -body {
    figures mn_layers m3_e_margin_um m4_e_margin_um m5_e_margin_um m2_e_margin_um
} -match near -result {0 {0.06 0.002} {0.08 0.002} {0.10 0.002} none}

test wide-9 {TopMetal2 4.9 um beside a 6 um line breaks the 5 um rule} -body {
    figures tm2_fail tm2_br_margin_um
} -match near -result {1 {-0.1 0.002}}

test wide-10 {TopMetal2 5.1 um beside a 6 um line keeps the 5 um rule} -body {
    figures tm2_pass tm2_br_margin_um
} -match near -result {0 {0.1 0.002}}

test wide-11 {TopMetal2 inside IND is not judged} -body {
    set result [run_rules [case tm2_inductor]]
    list [dict get $result status] [figure $result tm2_br_margin_um] \
        [string match {*TM2.bR: no TopMetal2 line wider than 5 um, nothing to judge*} [dict get $result out]]
} -result {0 none 1}

test wide-12 {lines exactly 0.3 um wide at 0.2 um are not wide} -body {
    figures m1_narrow m1_e_margin_um
} -match near -result {0 {0.28 0.002}}

test wide-13 {runs of 0.8 um and 1.0 um at 0.2 um are not judged} -body {
    figures m1_short_run m1_e_margin_um
} -match near -result {0 {0.28 0.002}}

test wide-14 {spaces of 0.23 and 0.30 um, the near one drawn first} -body {
    figures m1_order_near_first m1_e_margin_um
} -match near -result {0 {0.01 0.002}}

test wide-15 {spaces of 0.23 and 0.30 um, the far one drawn first} -body {
    figures m1_order_far_first m1_e_margin_um
} -match near -result {0 {0.01 0.002}}

test wide-16 {a layout without metal has nothing to judge, and no zero margin} -body {
    set result [run_rules [case lu_pass]]
    list [figure $result m1_e_margin_um] [figure $result tm2_br_margin_um] \
        [string match {*M1.e: no Metal1 line wider than 0.3 um, nothing to judge*} [dict get $result out]]
} -result {none none 1}

test wide-17 {a wide line with no neighbour prints no margin} -body {
    set result [run_rules [case m1_alone]]
    list [dict get $result status] [figure $result m1_e_margin_um] \
        [string match {*M1.e: no Metal1 within 1.1 um of a line wider than 0.3 um*} [dict get $result out]]
} -result {0 none 1}

# refusals

test refuse-1 {a missing GDS} -body {
    refusal {no such file} [file join $scratch nothere.gds]
} -result {2 1 1 1}

test refuse-2 {a text file named .gds} -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel "not a layout, only text"
    close $channel
    refusal {not a GDS file} $path
} -result {2 1 1 1}

test refuse-3 {a GDS header followed by garbage} -body {
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [binary format H* 000600020258]
    puts -nonewline $channel [string repeat "garbage " 20]
    close $channel
    refusal {unreadable GDS} $path
} -result {2 1 1 1}

test refuse-4 {a top cell that is not in the file} -body {
    refusal {no cell named nocell} [case m1e_pass] nocell
} -result {2 1 1 1}

test refuse-5 {two top cells and none named} -body {
    refusal {2 top cells} [case two_tops]
} -result {2 1 1 1}

test refuse-6 {the top cell named picks it} -body {
    dict get [run_rules [case two_tops] second] status
} -result 0

test refuse-7 {no arguments} -body {
    refusal usage
} -result {2 1 1 1}

# runs the body with PYTHON_EXE set to the interpreter given
proc with_python {interpreter body} {
    set saved [array get ::env PYTHON_EXE]
    set ::env(PYTHON_EXE) $interpreter
    try {
        uplevel 1 $body
    } finally {
        unset ::env(PYTHON_EXE)
        array set ::env $saved
    }
}

test refuse-8 {a missing interpreter} -body {
    with_python [file join $scratch nopython] {
        refusal interpreter [case m1e_pass]
    }
} -result {2 1 1 1}

test refuse-9 {an interpreter without the klayout module} -setup {
    set wrapper [file join $scratch isolated_python]
    set channel [open $wrapper w]
    puts $channel "#!/bin/sh\nexec '$python' -I -S \"\$@\""
    close $channel
    file attributes $wrapper -permissions 0755
} -body {
    with_python $wrapper {
        refusal {klayout module is missing} [case m1e_pass]
    }
} -result {2 1 1 1}

cleanupTests
