package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas thd.tcl]
set cases [file join $root tests cases]
source $script

proc case {name} {
    file join $::cases $name
}

proc db {ratio} {
    expr {20.0 * log10($ratio)}
}

# expected values are {value tolerance} pairs, or {< limit}
proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair want tolerance
        if {![string is double -strict $value]} {
            return 0
        }
        if {$want eq "<"} {
            if {$value >= $tolerance} {
                return 0
            }
        } elseif {abs($value - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

proc figures {name args} {
    set figures [thd::measure [case $name] 200e3 {*}$args]
    lmap key {thd_db hd2_db hd3_db amplitude} {dict get $figures $key}
}

# runs thd.tcl in its own process, returns the exit status and the output
proc run_thd {args} {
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

# status, whether the word is in the message, whether the output is free of =
proc refusal {word args} {
    lassign [run_thd {*}$args] status output
    list $status [string match -nocase *$word* $output] [expr {[string first = $output] < 0}]
}

# procedures

test dft-1 {amplitude of a cosine at its own bin} -body {
    set samples {}
    for {set index 0} {$index < 64} {incr index} {
        lappend samples [expr {0.5 * cos(2 * acos(-1.0) * 3 * $index / 64.0 + 0.4)}]
    }
    list [thd::dft_amplitude $samples 3] [thd::dft_amplitude $samples 2] [thd::dft_amplitude $samples 6]
} -match near -result {{0.5 1e-12} {0 1e-12} {0 1e-12}}

test thd-1 {harmonic powers are summed from the second harmonic on} -body {
    list [thd::thd_db {2.0 0.002}] [thd::thd_db {2.0 0.002 0.002}]
} -match near -result {{-60 1e-9} {-56.9897 1e-4}}

test record-1 {whole periods counted without the repeated last sample} -body {
    thd::check_record [thd::read_record [case harmonics.txt]] 200e3 10
} -result 4

test record-2 {the same record at twice the frequency holds twice the periods} -body {
    thd::check_record [thd::read_record [case harmonics.txt]] 400e3 10
} -result 8

# distortion

set exact_thd [expr {10.0 * log10(1e-6 + 9e-8 + 1e-8)}]

test harmonics-1 {thd, hd2, hd3 and amplitude of a known signal} -body {
    figures harmonics.txt
} -match near -result [list [list $exact_thd 0.05] {-60 0.05} [list [db 3e-4] 0.05] {1.0 1e-3}]

test harmonics-2 {unequal hd2 and hd3 swapped} -body {
    figures swapped.txt
} -match near -result [list [list $exact_thd 0.05] [list [db 3e-4] 0.05] {-60 0.05} {1.0 1e-3}]

test harmonics-3 {the eleventh harmonic is left out of ten} -body {
    figures bin11.txt
} -match near -result {{-60 0.05} {< -120} {-60 0.05} {1.0 1e-3}}

test harmonics-4 {the eleventh harmonic counts when eleven are asked for} -body {
    lindex [figures bin11.txt 11] 0
} -match near -result [list [list [expr {10.0 * log10(1e-4 + 1e-6)}] 0.05]]

test harmonics-5 {interharmonics are not read as harmonics} -body {
    figures interharmonic.txt
} -match near -result {{-60 0.05} {-60 0.05} {< -120} {1.0 1e-3}}

set all_amplitudes {1e-3 6e-4 4e-4 2.5e-4 1.6e-4 1e-4 6e-5 4e-5 2.5e-5}
set all_power 0.0
foreach amplitude $all_amplitudes {
    set all_power [expr {$all_power + $amplitude ** 2}]
}

test harmonics-6 {each harmonic from 2 to 10 at its own level} -body {
    dict get [thd::measure [case all_harmonics.txt] 200e3] levels
} -match near -result [lmap amplitude $all_amplitudes {list [db $amplitude] 0.01}]

test harmonics-7 {thd sums harmonics 2 to 10} -body {
    dict get [thd::measure [case all_harmonics.txt] 200e3] thd_db
} -match near -result [list [list [expr {10.0 * log10($all_power)}] 0.001]]

# gain

test gain-1 {inverting gain against the reference column} -body {
    dict get [thd::measure [case gain.txt] 200e3] gain
} -match near -result [list [list [expr {1.0 / 1.1}] 1e-4]]

test gain-2 {output and reference swapped} -body {
    dict get [thd::measure [case gain_swapped.txt] 200e3] gain
} -match near -result {{1.1 1e-4}}

test gain-3 {no gain without a reference column} -body {
    dict exists [thd::measure [case harmonics.txt] 200e3] gain
} -result 0

test gain-4 {an inverted output with 60 deg of lag keeps a positive gain} -body {
    dict get [thd::measure [case gain_lagging.txt] 200e3] gain
} -match near -result [list [list [expr {1.0 / 1.1}] 1e-4]]

test gain-5 {an output that is not inverted reads a negative gain} -body {
    dict get [thd::measure [case gain_noninverting.txt] 200e3] gain
} -match near -result [list [list [expr {-1.0 / 1.1}] 1e-4]]

# ngspice record

# the record is made afresh from rc.cir, so that no simulator output is kept in the tree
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

test ngspice-1 {rc divider from ngspice is clean, and its gain reads negative because it does not invert} -body {
    set record [ngspice_record rc.cir rc.txt]
    set figures [thd::measure $record 200e3]
    set pole [expr {2 * acos(-1.0) * 200e3 * 1e3 * 1e-9}]
    list [expr {[dict get $figures thd_db] < -100}] \
        [expr {abs([dict get $figures gain] * sqrt(1 + $pole ** 2) + 1) < 1e-3}]
} -cleanup {
    file delete -force [file dirname $record]
} -result {1 1}

# whole script

test script-1 {figure lines in order from a child process} -body {
    lassign [run_thd -freq 200e3 [case gain.txt]] status output
    set names {}
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line: $line"
        }
        lappend names $name
        lappend values $value
    }
    list $status $names [near_match [list \
        {-60 0.05} {-60 0.05} {< -120} {1.0 1e-3} [list [expr {1.0 / 1.1}] 1e-4]] $values]
} -result {0 {thd_db hd2_db hd3_db amplitude gain} 1}

test script-2 {harmonics option} -body {
    lassign [run_thd -freq 200e3 -harmonics 11 [case bin11.txt]] status output
    list $status [regexp -line {^thd_db = -39\.95\d\d$} $output]
} -result {0 1}

# refusals

test refuse-1 {fractional number of periods} -body {
    lassign [run_thd -freq 200e3 [case fractional.txt]] status output
    list $status [string match {*5.5000 periods*} $output] [expr {[string first = $output] < 0}]
} -result {1 1 1}

test refuse-2 {missing file} -body {
    refusal exist -freq 200e3 [case missing.txt]
} -result {1 1 1}

test refuse-3 {empty file} -body {
    refusal "no data" -freq 200e3 [case empty.txt]
} -result {1 1 1}

test refuse-4 {non-numeric field} -body {
    refusal "not a finite number" -freq 200e3 [case garbled.txt]
} -result {1 1 1}

test refuse-5 {differing column counts} -body {
    refusal columns -freq 200e3 [case ragged.txt]
} -result {1 1 1}

test refuse-6 {non-uniform time step} -body {
    refusal uniform -freq 200e3 [case nonuniform.txt]
} -result {1 1 1}

test refuse-7 {too few samples} -body {
    refusal samples -freq 200e3 [case short.txt]
} -result {1 1 1}

test refuse-8 {no fundamental} -body {
    refusal fundamental -freq 200e3 [case flat.txt]
} -result {1 1 1}

test refuse-9 {reference on another time grid} -body {
    refusal "reference time" -freq 200e3 [case grid.txt]
} -result {1 1 1}

test refuse-10 {harmonic at nyquist} -body {
    list [refusal "half the sample rate" -freq 200e3 -harmonics 80 [case harmonics.txt]] \
        [lindex [run_thd -freq 200e3 -harmonics 79 [case harmonics.txt]] 0]
} -result {{1 1 1} 0}

test refuse-11 {missing frequency} -body {
    refusal freq [case harmonics.txt]
} -result {1 1 1}

test refuse-12 {bad frequencies} -body {
    lmap freq {abc 0 -200e3 nan} {refusal freq -freq $freq [case harmonics.txt]}
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test refuse-13 {bad harmonic count} -body {
    lmap count {2 ten 4.5} {refusal harmonics -freq 200e3 -harmonics $count [case harmonics.txt]}
} -result {{1 1 1} {1 1 1} {1 1 1}}

test refuse-14 {equals signs in the path are kept out of the message} -setup {
    close [file tempfile temporary]
    set path [file join [file dirname $temporary] thd=[file tail $temporary]]
    file rename $temporary $path
} -body {
    refusal "no data" -freq 200e3 $path
} -cleanup {
    file delete $path
} -result {1 1 1}

cleanupTests
