package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc plots.tcl]
set cases [file join $root tests cases]
source $script

# records and run folders made by the tests go to a scratch folder of their own
close [file tempfile scratch kenab_plots]
file delete $scratch
file mkdir [file join $scratch files]
temporaryDirectory [file join $scratch files]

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

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a run folder as signoff sim leaves it, with a deck, a netlist and a log
proc run_folder {name {log ""} {netlist "* The cells of bench x\n* kenab_core, extracted by Magic\n.subckt kenab_core vdd vss\n.ends kenab_core\n"}} {
    set folder [file join $::scratch runs $name]
    file delete -force $folder
    write [file join $folder run.sp] "* run at tt, 3.3 V, 27 C\n.param vdd=3.3\n.param freq=200k\n.param vdd=3.0 freq=1meg\n"
    write [file join $folder cells.spice] $netlist
    write [file join $folder run.log] $log
    return $folder
}

# runs doc/plots.tcl in its own process, returns the exit status and the output
proc run_plots {args} {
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

# open-loop record

test loop-known-value {the reader gives back gain_low at 1 MHz as written} -body {
    set loop [plots::read_open_loop [case plots_loop_open.txt]]
    list [lindex [dict get $loop freq] 1] {*}[lindex [dict get $loop low] 1] {*}[lindex [dict get $loop high] 2]
} -match near -result {{1e6 1e-3} {-300 1e-9} {400 1e-9} {10.5 1e-9} {49.5 1e-9}}

test loop-bode {-300 + 400j is 53.98 dB, and -out/inn lies at -53.13 deg} -body {
    set loop [plots::read_open_loop [case plots_loop_open.txt]]
    lindex [plots::bode [dict get $loop low]] 1
} -match near -result {{53.9794 1e-4} {-53.1301 1e-4}}

test loop-unwrap {the phase runs on past -180 deg without a jump} -body {
    concat {*}[plots::bode {{-1 0.1} {0.1 1} {1 -0.1} {-0.1 -1}}]
} -match near -result {{0.0432 1e-4} {-5.7106 1e-4} {0.0432 1e-4} {-95.7106 1e-4} {0.0432 1e-4} {-185.7106 1e-4} {0.0432 1e-4} {-275.7106 1e-4}}

test loop-missing {a missing record fails and names it} -body {
    plots::read_open_loop [file join [temporaryDirectory] no_loop_open.txt]
} -returnCodes error -match glob -result {record */no_loop_open.txt does not exist}

test loop-empty {an empty record fails} -body {
    plots::read_open_loop [makeFile "" loop_empty.txt]
} -returnCodes error -match glob -result {record */loop_empty.txt holds no data}

test loop-garbled {a field that is not a number fails with its line} -body {
    plots::read_open_loop [makeFile " 1.0 -2.0 0.5 1.0 -2.0 0.5 1.0 -2.0 0.5\n 2.0 -2.0 0.5 2.0 -2.0 x 2.0 -2.0 0.5" loop_garbled.txt]
} -returnCodes error -match glob -result {*loop_garbled.txt line 2: field 'x' is not a finite number}

test loop-columns {a record with one vector fails} -body {
    plots::read_open_loop [makeFile " 1.0 -2.0 0.5\n 2.0 -2.0 0.5" loop_one.txt]
} -returnCodes error -match glob -result {*loop_one.txt line 1: expected 9 columns, found 3}

test loop-scales {the scale repeated before each vector must agree} -body {
    plots::read_open_loop [makeFile " 1.0 -2.0 0.5 1.0 -2.0 0.5 1.5 -2.0 0.5" loop_scales.txt]
} -returnCodes error -match glob -result {*loop_scales.txt line 1: the two frequency columns differ*}

# THD table

test table-read {a table of frequency and THD} -body {
    set table [plots::read_table [makeFile "# frequency_hz thd_db hd2_db hd3_db gain\n1e4 -101.5 -120 -101.6 1\n2e5 -99.7 -118 -99.8 1\n2e6 -73.6 -90 -73.7 0.999\n" thd_table.txt]]
    concat [dict get $table freq] [dict get $table thd]
} -match near -result {{1e4 1e-6} {2e5 1e-6} {2e6 1e-6} {-101.5 1e-9} {-99.7 1e-9} {-73.6 1e-9}}

test table-missing {a missing table fails} -body {
    plots::read_table [file join [temporaryDirectory] no_thd.txt]
} -returnCodes error -match glob -result {record */no_thd.txt does not exist}

test table-empty {a table of comments alone fails} -body {
    plots::read_table [makeFile "# frequency_hz thd_db hd2_db hd3_db gain\n" thd_comments.txt]
} -returnCodes error -match glob -result {record */thd_comments.txt holds no data}

test table-garbled {a failed point of the sweep fails} -body {
    plots::read_table [makeFile "1e4 -101.5 -120 -101.6 1\n2e5 failed\n" thd_garbled.txt]
} -returnCodes error -match glob -result {*thd_garbled.txt line 2: *}

test table-order {frequencies must rise} -body {
    plots::read_table [makeFile "2e5 -99.7 -118 -99.8 1\n1e4 -101.5 -120 -101.6 1\n" thd_order.txt]
} -returnCodes error -match glob -result {*thd_order.txt line 2: frequency 10000 does not increase on 200000}

# figures and parameters of a run

test figure-read {a printed figure and a measure line} -body {
    set log [makeFile "Doing analysis\nidd_code00_ua = 6.9811810000e+02\nidd = 8.946552e-04 from= 9e-06 to= 1e-05\n" figure.log]
    list [plots::figure $log idd_code00_ua] [plots::figure $log idd]
} -match near -result {{698.1181 1e-9} {8.946552e-4 1e-12}}

test figure-missing-log {a missing log fails} -body {
    plots::figure [file join [temporaryDirectory] no_run.log] vos_mv
} -returnCodes error -match glob -result {log */no_run.log does not exist}

test figure-empty-log {an empty log fails} -body {
    plots::figure [makeFile "" empty.log] vos_mv
} -returnCodes error -match glob -result {log */empty.log is empty}

test figure-not-printed {a run that printed no figure fails} -body {
    plots::figure [makeFile "offset: the output missed its ideal change, so no figure is printed\n" dead.log] vos_mv
} -returnCodes error -match glob -result {*dead.log: no figure vos_mv, so the run did not measure it}

test figure-garbled {a figure that is not a number fails} -body {
    plots::figure [makeFile "thd_db = -nan\n" nan.log] thd_db
} -returnCodes error -match glob -result {*nan.log: thd_db is '-nan', not a finite number}

test figure-twice {a figure printed twice fails} -body {
    plots::figure [makeFile "vos_mv = 1.0\nvos_mv = 2.0\n" twice.log] vos_mv
} -returnCodes error -match glob -result {*twice.log: vos_mv is printed more than once}

test figure-prefix {a longer name does not stand in for a figure} -body {
    plots::figure [makeFile "settle_ns_fall = 38.4\n" prefix.log] settle_ns
} -returnCodes error -match glob -result {*prefix.log: no figure settle_ns*}

test parameter-last {the last assignment holds, as in ngspice} -body {
    set folder [run_folder parameters]
    set deck [file join $folder run.sp]
    list [plots::deck_parameter $deck vdd] [plots::deck_parameter $deck freq]
} -match near -result {{3.0 1e-12} {1e6 1e-6}}

test parameter-absent {a parameter that the deck does not set fails} -body {
    plots::deck_parameter [file join [run_folder parameters] run.sp] temp
} -returnCodes error -match glob -result {*run.sp sets no parameter temp}

test numbers {scale suffixes as ngspice reads them} -body {
    lmap text {200k 1meg 2MEG 10u 3.3 1e6 5p 1.5mhz} {plots::spice_number $text}
} -match near -result {{2e5 1e-6} {1e6 1e-6} {2e6 1e-6} {1e-5 1e-15} {3.3 1e-12} {1e6 1e-6} {5e-12 1e-21} {1.5e-3 1e-12}}

test number-garbled {an expression is no number} -body {
    plots::spice_number {{vdd/2}}
} -returnCodes error -result {'{vdd/2}' is not a number}

# run folders

test info-extracted {an extracted run is described by its netlist, title and date} -body {
    set folder [run_folder described]
    set record [write [file join $folder loop_open.txt] " 1 2 3\n"]
    set info [plots::run_info $folder $record "signoff sim signoff/kenab.toml loop"]
    list [dict get $info source] [dict get $info conditions] [join [plots::describe [list $info]] ", "]
} -result [list "extracted kenab_core" "tt (3.3 V, 27 C)" \
    "extracted kenab_core, tt (3.3 V, 27 C), signoff sim signoff/kenab.toml loop, [clock format [clock seconds] -format %Y-%m-%d]"]

test info-schematic {a run on the schematic says so} -body {
    set folder [run_folder schematic "" "* The cells of bench x\n** sch_path: kenab_core.sch\n.subckt kenab_core vdd vss\n.ends\n"]
    dict get [plots::run_info $folder [file join $folder run.log] ""] source
} -result {schematic kenab_core}

test info-no-cell {a netlist without the core fails} -body {
    set folder [run_folder other "" "* The cells of bench x\n.subckt other a b\n.ends\n"]
    plots::run_info $folder [file join $folder run.log] ""
} -returnCodes error -match glob -result {*cells.spice holds no kenab_core}

test info-no-record {a run that wrote no record fails} -body {
    set folder [run_folder unwritten]
    plots::run_info $folder [file join $folder step.txt] ""
} -returnCodes error -match glob -result {record */step.txt does not exist, so the run failed or wrote none}

test info-stale {a record older than its deck was left by an earlier run} -body {
    set folder [run_folder stale]
    set record [write [file join $folder step.txt] " 0 1 0 1\n"]
    file mtime $record [expr {[file mtime [file join $folder run.sp]] - 60}]
    plots::run_info $folder $record ""
} -returnCodes error -match glob -result {record */step.txt is older than its run's deck, so it was left by an earlier run}

test info-title {a deck without the run's title line fails} -body {
    set folder [run_folder untitled]
    write [file join $folder run.sp] "kenab loop\n.param vdd=3.3\n"
    plots::run_info $folder [file join $folder run.log] ""
} -returnCodes error -match glob -result {*run.sp: the title line names no corner (kenab loop)}

test offset-dead-sample {one sample without its figure stops the offset plot} -body {
    set folder [file join $::scratch runs offset]
    file delete -force $folder
    file mkdir $folder
    foreach number {1 2 3} log {"vos_mv = 1.5\n" "vos_mv = -0.5\n" "offset: no figure is printed\n"} {
        file rename [run_folder sample $log] [file join $folder tt_sample_$number]
    }
    plots::read_offset $folder ""
} -returnCodes error -match glob -result {*tt_sample_3/run.log: no figure vos_mv, so the run did not measure it}

test offset-samples {samples are read in their numbered order} -body {
    set folder [file join $::scratch runs offset]
    file delete -force $folder
    file mkdir $folder
    foreach number {1 2 10} log {"vos_mv = 1.5\n" "vos_mv = -0.5\n" "vos_mv = 0.25\n"} {
        file rename [run_folder sample $log] [file join $folder tt_sample_$number]
    }
    dict get [plots::read_offset $folder ""] values
} -result {1.5 -0.5 0.25}

test step-no-edge {a step record without the rising edge fails} -body {
    set rows {}
    foreach t {0.5e-6 1.0e-6 1.1e-6 2.0e-6 3.0e-6} {
        lappend rows " $t 1.15 $t 1.0"
    }
    plots::read_step [makeFile [join $rows \n] step_flat.txt]
} -returnCodes error -match glob -result {*step_flat.txt: the input has no edge at 1.0005e-06 s}

# runs file

test runs-missing {a missing runs file fails} -body {
    plots::read_runs [file join [temporaryDirectory] no_runs.txt]
} -returnCodes error -match glob -result {runs file */no_runs.txt does not exist}

test runs-unknown {an unknown key fails with its line} -body {
    plots::read_runs [makeFile "# runs\nloop a\nnoise b\n" runs_unknown.txt]
} -returnCodes error -match glob -result {*runs_unknown.txt line 3: unknown key noise*}

test runs-lacking {a plot without its run fails} -body {
    plots::read_runs [makeFile "loop a\nstep b\nthd c\nidle d\n" runs_lacking.txt]
} -returnCodes error -match glob -result {*runs_lacking.txt names no offset run}

test runs-twice {a single run given twice fails} -body {
    plots::read_runs [makeFile "loop a\nloop b\n" runs_twice.txt]
} -returnCodes error -match glob -result {*runs_twice.txt line 2: loop is given twice}

test runs-read {paths and commands, the model optional} -body {
    set runs [plots::read_runs [makeFile "loop a signoff sim x loop\nstep b\nthd c1 s\nthd c2 s\nidle d\noffset e\n" runs_full.txt]]
    list [dict get $runs loop] [dict get $runs thd] [dict exists $runs thd_model]
} -result {{{a {signoff sim x loop}}} {{c1 s} {c2 s}} 0}

test main-stops {the script stops before drawing when a record is missing, and draws nothing} -body {
    set out [file join $::scratch plots_out]
    file delete -force $out
    set folder [run_folder bare "ugf_mhz = 64.7\n"]
    set runs [makeFile "loop $folder\nstep $folder\nthd $folder\nidle $folder\noffset $folder\n" runs_bare.txt]
    lassign [run_plots $runs $out [file join $::scratch plots_work]] status output
    list $status $output [file exists $out]
} -match glob -result {1 {plots.tcl: record */bare/loop_open.txt does not exist, so the run failed or wrote none} 0}

test main-usage {the script wants three arguments} -body {
    run_plots only_one
} -result {1 {plots.tcl: usage: tclsh doc/plots.tcl RUNS OUT WORK}}

cleanupTests
file delete -force $scratch
