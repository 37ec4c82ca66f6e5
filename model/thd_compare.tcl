namespace eval compare {
    variable usage "usage: tclsh model/thd_compare.tcl -model CORNER=SWEEP ... -point CORNER:HZ:LOG ... -out FILE"

    # a model point stands beside a transistor point within this share of its frequency
    variable frequency_tolerance 1e-3
}

proc compare::read_lines {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# rows of the model's sweep.txt: frequency, then thd, hd2, hd3 and gain, or the word failed
proc compare::read_sweep {path} {
    set rows {}
    set number 0
    foreach line [split [read_lines $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set freq [lindex $fields 0]
        if {![string is double -strict $freq]} {
            error "$path line $number: '$freq' is not a frequency"
        }
        if {[llength $fields] == 2 && [lindex $fields 1] eq "failed"} {
            lappend rows [list $freq failed]
            continue
        }
        if {[llength $fields] != 5} {
            error "$path line $number: expected a frequency and four figures, or failed"
        }
        foreach field [lrange $fields 1 end] {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows [lrange $fields 0 3]
    }
    if {[llength $rows] == 0} {
        error "$path holds no points"
    }
    return $rows
}

# thd, hd2 and hd3 from the line that signoff sim prints for the drive testbench at one corner
proc compare::read_point {path corner} {
    set text [read_lines $path]
    if {![regexp -line "^drive [string map {. \\.} $corner]: (.*)$" $text -> figures]} {
        error "$path: no figures of the drive testbench at $corner"
    }
    set found {}
    foreach name {thd_db hd2_db hd3_db} {
        if {![regexp "(?:^|, )$name=(\[^,\]+)" $figures -> value] || ![string is double -strict $value]} {
            error "$path: no $name at $corner"
        }
        lappend found $value
    }
    return $found
}

proc compare::model_at {rows freq} {
    variable frequency_tolerance
    foreach row $rows {
        if {abs([lindex $row 0] - $freq) <= $frequency_tolerance * $freq} {
            return $row
        }
    }
    return ""
}

proc compare::parse_arguments {arguments} {
    variable usage
    set models [dict create]
    set points {}
    set out ""
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs\n$usage"
    }
    foreach {name value} $arguments {
        switch -- $name {
            -model {
                if {![regexp {^([\w]+)=(.+)$} $value -> corner path]} {
                    error "-model takes CORNER=SWEEP, not '$value'"
                }
                dict set models $corner $path
            }
            -point {
                set parts [split $value :]
                if {[llength $parts] != 3 || ![string is double -strict [lindex $parts 1]]} {
                    error "-point takes CORNER:HZ:LOG, not '$value'"
                }
                lappend points $parts
            }
            -out {
                set out $value
            }
            default {
                error "unknown option $name\n$usage"
            }
        }
    }
    if {$out eq "" || [dict size $models] == 0 || [llength $points] == 0} {
        error "-model, -point and -out are needed\n$usage"
    }
    list $models $points $out
}

proc compare::item {first value} {
    set prefix [expr {$first ? "   * -" : "     -"}]
    string trimright "$prefix $value"
}

proc compare::main {arguments} {
    lassign [parse_arguments $arguments] models points out

    set sweeps [dict create]
    dict for {corner path} $models {
        dict set sweeps $corner [read_sweep $path]
    }

    set rows {}
    set missing 0
    foreach point $points {
        lassign $point name freq path
        set corner [regsub {_\d+mhz$} $name ""]
        set note ""
        if {[catch {read_point $path $name} transistors]} {
            set note [lindex [split $transistors \n] 0]
            set transistors {failed "" ""}
            incr missing
        }
        set model {failed "" ""}
        if {![dict exists $sweeps $corner]} {
            set note "no model sweep at $corner"
            incr missing
        } else {
            set row [model_at [dict get $sweeps $corner] $freq]
            if {$row eq "" || [lindex $row 1] eq "failed"} {
                set note "no model point at [format %g $freq] Hz"
                incr missing
            } else {
                set model [lrange $row 1 3]
            }
        }

        set difference ""
        if {[string is double -strict [lindex $model 0]] && [string is double -strict [lindex $transistors 0]]} {
            set difference [format %.1f [expr {[lindex $model 0] - [lindex $transistors 0]}]]
            if {$difference < 0} {
                set note "model optimistic"
            }
        }
        lappend rows [list $corner [format %g [expr {$freq / 1e3}]] \
            {*}[lmap value $transistors {expr {[string is double -strict $value] ? [format %.1f $value] : $value}}] \
            {*}[lmap value $model {expr {[string is double -strict $value] ? [format %.1f $value] : $value}}] \
            $difference $note]
    }

    set dates {}
    foreach path [concat [dict values $models] [lmap point $points {lindex $point 2}]] {
        if {[file exists $path]} {
            lappend dates [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
        }
    }
    set lines {}
    lappend lines "THD of the transistors beside the model" \
        "=======================================" ""
    lappend lines [join [list \
        "The drive testbench runs the extracted core at 2 Vpp at each point (``make thd-points``," \
        "``signoff sim benches/thd_points.toml drive``), and the model runs on the parameters fitted to the" \
        "extracted core at the same corner (``make thd-sweep``, doc/thd_sweep_tt.rst and doc/thd_sweep_slow_hot.rst)." \
        "Both are measured by meas/thd.tcl over ten harmonics. A negative difference means that the model reads" \
        "optimistic. This page is written by model/thd_compare.tcl (``make thd-compare``) from the records of" \
        "runs made on [join [lsort -unique $dates] { and }]."] " "]
    lappend lines "" ".. list-table:: THD at 2 Vpp, extracted transistors against the model (dBc)" "   :header-rows: 1" ""
    set first 1
    foreach cell {corner "frequency (kHz)" "transistors, THD" "transistors, HD2" "transistors, HD3" \
            "model, THD" "model, HD2" "model, HD3" "model less transistors (dB)" note} {
        lappend lines [item $first $cell]
        set first 0
    }
    foreach row $rows {
        set first 1
        foreach cell $row {
            lappend lines [item $first $cell]
            set first 0
        }
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel

    if {$missing > 0} {
        error "$missing points have no figure on one side, see $out"
    }
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {compare::main $::argv} message]} {
        puts stderr "thd_compare.tcl: $message"
        exit 1
    }
    exit 0
}
