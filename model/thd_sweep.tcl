set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas thd.tcl]

namespace eval sweep {
    variable usage "usage: tclsh model/thd_sweep.tcl -params FILE -corner NAME -run TEXT -out FILE\
        ?-sim IMAGE? ?-work FOLDER? ?-start HZ? ?-stop HZ? ?-points N? ?-extra {HZ ...}?"

    # 500 samples a period put 10 kHz, 200 kHz, 1 MHz and 2 MHz on whole 10 ps steps
    variable samples 500
    variable parameter_names {vdd vmid a0 p1_hz p2_hz z_hz slew_rise_v_per_us slew_fall_v_per_us a3_per_v2
        doublet_zero_hz doublet_pole_hz knee_rise knee_fall b2_per_v b3_per_v2}
}

proc sweep::parse_arguments {arguments} {
    variable usage
    set options [dict create -params "" -corner "" -run "" -out "" \
        -sim build/model/kenab_tb.vvp -work "" -start 10e3 -stop 2e6 -points 12 -extra {200e3 1e6}]
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs\n$usage"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name\n$usage"
        }
        dict set options $name $value
    }
    foreach name {-params -corner -run -out} {
        if {[dict get $options $name] eq ""} {
            error "$name is missing\n$usage"
        }
    }
    foreach name {-start -stop} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || !($value > 0 && $value < 1e12)} {
            error "$name must be a frequency in Hz, not '$value'"
        }
    }
    foreach value [dict get $options -extra] {
        if {![string is double -strict $value] || !($value > 0 && $value < 1e12)} {
            error "-extra takes frequencies in Hz, not '$value'"
        }
    }
    set points [dict get $options -points]
    if {![string is integer -strict $points] || $points < 1} {
        error "-points must be a whole number of at least 1, not '$points'"
    }
    if {[dict get $options -work] eq ""} {
        dict set options -work [file join build model thd [dict get $options -corner]]
    }
    return $options
}

proc sweep::frequencies {start stop points} {
    if {$points == 1} {
        return [list $start]
    }
    set ratio [expr {log($stop / $start) / ($points - 1)}]
    set result {}
    for {set index 0} {$index < $points} {incr index} {
        lappend result [expr {$start * exp($ratio * $index)}]
    }
    return $result
}

# figures of a run; any other line holding an equals sign stops the point
proc sweep::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[string first = $line] < 0} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line '[string trim $line]'"
        }
        dict set figures $name $value
    }
    return $figures
}

# the message of a $fatal, else the last line of the run
proc sweep::reason {output} {
    if {[regexp -line {^FATAL: [^:]+:\d+: (.*)$} $output -> message]} {
        return $message
    }
    set lines [lsearch -all -inline -not -regexp [split $output \n] {^\s*$|child process exited}]
    if {[llength $lines] == 0} {
        return "no message"
    }
    string trim [lindex $lines end]
}

# Runs the model at one frequency and measures its record. Returns the
# figures of the run with those of the measurement, or raises an error.
proc sweep::point {options freq index} {
    variable samples
    set work [dict get $options -work]
    set record [file join $work thd_$index.txt]
    set log [file join $work thd_$index.log]
    file delete $record $log

    set command [list vvp -n [dict get $options -sim] +params=[dict get $options -params] \
        +mode=sine +freq=$freq +samples=$samples +record=$record]
    set status [catch {exec {*}$command 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status != 0} {
        error "run failed: [reason $output]"
    }

    set figures [figures $output]
    if {![dict exists $figures frequency_hz]} {
        error "the run gave no frequency"
    }
    if {[catch {thd::measure $record [dict get $figures frequency_hz]} measured]} {
        error "measurement failed: $measured"
    }
    dict merge $figures $measured
}

proc sweep::cell {value format} {
    if {![string is double -strict $value]} {
        return $value
    }
    format $format $value
}

proc sweep::item {first value} {
    set prefix [expr {$first ? "   * -" : "     -"}]
    string trimright "$prefix $value"
}

proc sweep::write_table {options parameters settings rows} {
    variable parameter_names
    set lines {}
    set title "THD of the model at [dict get $options -corner]"
    lappend lines $title [string repeat = [string length $title]] ""
    lappend lines [join [list \
        "The model of the driver is run in its testbench with the source at 1.1 V amplitude about half the supply," \
        "so that the output swings 2 Vpp into the 10 pF sampling capacitor." \
        "Each run settles for at least two periods and 5 us before its record of whole periods," \
        "and meas/thd.tcl measures the record at the frequency that the testbench reports." \
        "That frequency is the nearest one whose period holds a whole number of samples of whole time steps." \
        "The gain is taken from the in pin to out, as in the drive testbench of the transistors."]]
    lappend lines ""
    lappend lines [join [list \
        "This page is written by model/thd_sweep.tcl (\`\`make thd-sweep\`\`)," \
        "which keeps the records and logs of the runs in [dict get $options -work]."]]
    lappend lines ""

    set table {}
    lappend table [list corner [dict get $options -corner]]
    lappend table [list run [dict get $options -run]]
    foreach {name label} {time_step_s "time step (s)" samples_per_period "samples a period" record_periods "periods recorded"} {
        if {[dict exists $settings $name]} {
            lappend table [list $label [dict get $settings $name]]
        } else {
            lappend table [list $label "not reported"]
        }
    }
    foreach name $parameter_names {
        if {[dict exists $parameters $name]} {
            lappend table [list $name [dict get $parameters $name]]
        } else {
            lappend table [list $name "not read"]
        }
    }
    lappend lines ".. list-table:: Run and parameters of the model" "   :header-rows: 1" ""
    lappend lines [item 1 setting] [item 0 value]
    foreach pair $table {
        lappend lines [item 1 [lindex $pair 0]] [item 0 [lindex $pair 1]]
    }
    lappend lines ""

    lappend lines ".. list-table:: THD at 2 Vpp, [dict get $options -corner]" "   :header-rows: 1" ""
    foreach heading {"frequency (kHz)" thd_db hd2_db hd3_db gain note} first {1 0 0 0 0 0} {
        lappend lines [item $first $heading]
    }
    foreach row $rows {
        lassign $row freq thd hd2 hd3 gain note
        lappend lines [item 1 [format %.4f [expr {$freq / 1e3}]]]
        foreach value [list $thd $hd2 $hd3] {
            lappend lines [item 0 [cell $value %.2f]]
        }
        lappend lines [item 0 [cell $gain %.6f]] [item 0 $note]
    }

    set path [dict get $options -out]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# plain rows for the plots and the comparison with the transistors, a failed point as failed
proc sweep::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        lassign $row freq thd hd2 hd3 gain
        if {$thd eq "failed"} {
            puts $channel [format "%.9g failed" $freq]
        } else {
            puts $channel [format "%.9g %.4f %.4f %.4f %.8f" $freq $thd $hd2 $hd3 $gain]
        }
    }
    close $channel
}

proc sweep::main {arguments} {
    if {[catch {parse_arguments $arguments} options]} {
        puts stderr "thd_sweep.tcl: $options"
        exit 2
    }
    file mkdir [dict get $options -work]

    set rows {}
    set parameters [dict create]
    set settings [dict create]
    set failed 0
    set index 0
    set sweep [frequencies [dict get $options -start] [dict get $options -stop] [dict get $options -points]]
    foreach freq [lsort -real -unique [concat $sweep [dict get $options -extra]]] {
        incr index
        if {[catch {point $options $freq $index} figures]} {
            # the cell holds the first line, shortened
            set note [string range [lindex [split $figures \n] 0] 0 99]
            lappend rows [list $freq failed "" "" "" $note]
            puts [format "%.6g Hz failed, %s" $freq $note]
            incr failed
            continue
        }
        if {[dict size $parameters] == 0} {
            foreach name $sweep::parameter_names {
                if {[dict exists $figures $name]} {
                    dict set parameters $name [dict get $figures $name]
                }
            }
            foreach name {time_step_s samples_per_period record_periods} {
                if {[dict exists $figures $name]} {
                    dict set settings $name [dict get $figures $name]
                }
            }
        }
        set run_freq [dict get $figures frequency_hz]
        lappend rows [list $run_freq [dict get $figures thd_db] [dict get $figures hd2_db] \
            [dict get $figures hd3_db] [dict get $figures gain] ""]
        puts [format "%.6g Hz thd %.2f dBc" $run_freq [dict get $figures thd_db]]
    }

    write_table $options $parameters $settings $rows
    write_data [file join [dict get $options -work] sweep.txt] $rows
    if {$failed > 0} {
        puts stderr "thd_sweep.tcl: $failed of [llength $rows] points failed, see [dict get $options -out]"
        exit 1
    }
    exit 0
}

sweep::main $argv
