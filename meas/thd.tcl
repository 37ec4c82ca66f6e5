namespace eval thd {
    variable min_samples 64

    # allowed error in the time grid and in the record span, in sample intervals
    variable grid_tolerance 0.01
}

proc thd::read_record {path} {
    if {![file exists $path]} {
        error "record $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open record $path: $channel"
    }
    set text [read $channel]
    close $channel

    set time {}
    set out {}
    set ref_time {}
    set ref {}
    set columns 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        foreach field $fields {
            if {![string is double -strict $field] || ![finite $field]} {
                error "$path line $number: field '$field' is not a finite number"
            }
        }
        if {$columns == 0} {
            set columns [llength $fields]
            if {$columns != 2 && $columns != 4} {
                error "$path line $number: expected 2 or 4 columns, found $columns"
            }
        } elseif {[llength $fields] != $columns} {
            error "$path line $number: expected $columns columns, found [llength $fields]"
        }
        lappend time [lindex $fields 0]
        lappend out [lindex $fields 1]
        if {$columns == 4} {
            lappend ref_time [lindex $fields 2]
            lappend ref [lindex $fields 3]
        }
    }
    if {$columns == 0} {
        error "record $path holds no data"
    }
    dict create path $path time $time out $out ref_time $ref_time ref $ref
}

proc thd::finite {value} {
    expr {$value == $value && abs($value) <= 1.7976931348623157e308}
}

# Returns the number of whole periods in the record, after checking its
# time grid. The last sample repeats the phase of the first and is not
# part of the span that the DFT uses.
proc thd::check_record {record freq harmonics} {
    variable min_samples
    variable grid_tolerance

    set path [dict get $record path]
    set time [dict get $record time]
    set count [llength $time]
    if {$count - 1 < $min_samples} {
        error "$path holds [expr {$count - 1}] usable samples, at least $min_samples are needed"
    }

    set first [lindex $time 0]
    set span [expr {[lindex $time end] - $first}]
    set step [expr {$span / ($count - 1)}]
    if {$step <= 0} {
        error "$path: time does not increase"
    }
    set tolerance [expr {$grid_tolerance * $step}]

    # uniform step
    set previous $first
    set index 0
    foreach t [lrange $time 1 end] {
        incr index
        if {abs($t - $previous - $step) > $tolerance} {
            error [format "%s: time step is not uniform at sample %d (%.6g s against a mean of %.6g s), the deck must linearize before wrdata" \
                $path $index [expr {$t - $previous}] $step]
        }
        set previous $t
    }

    # reference on the same grid
    set ref_time [dict get $record ref_time]
    if {[llength $ref_time] > 0} {
        set index 0
        foreach t $time r $ref_time {
            if {abs($t - $r) > $tolerance} {
                error [format "%s: reference time %.9g s differs from output time %.9g s at sample %d" \
                    $path $r $t $index]
            }
            incr index
        }
    }

    # whole number of periods
    set periods [expr {$span * $freq}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($span - $whole / double($freq)) > $tolerance} {
        error [format "%s holds %.4f periods of %g Hz, not a whole number" $path $periods $freq]
    }

    # nyquist
    set samples [expr {$count - 1}]
    if {2 * $harmonics * $whole >= $samples} {
        error [format "harmonic %d at %g Hz is at or above half the sample rate of %g Hz" \
            $harmonics [expr {$harmonics * $freq}] [expr {1.0 / $step}]]
    }
    return $whole
}

proc thd::remove_mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    lmap value $values {expr {$value - $mean}}
}

# Real and imaginary part of one DFT bin, scaled to peak amplitude. The
# phase index is reduced modulo the length so that the argument of cos and
# sin stays small on long records.
proc thd::dft_bin {samples bin} {
    set length [llength $samples]
    set omega [expr {2.0 * acos(-1.0) / $length}]
    set real 0.0
    set imaginary 0.0
    set phase 0
    foreach value $samples {
        set angle [expr {$omega * $phase}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        set phase [expr {($phase + $bin) % $length}]
    }
    list [expr {2.0 * $real / $length}] [expr {2.0 * $imaginary / $length}]
}

proc thd::dft_amplitude {samples bin} {
    lassign [dft_bin $samples $bin] real imaginary
    expr {hypot($real, $imaginary)}
}

# fundamental first
proc thd::harmonic_amplitudes {samples periods harmonics} {
    set samples [remove_mean $samples]
    set amplitudes {}
    for {set order 1} {$order <= $harmonics} {incr order} {
        lappend amplitudes [dft_amplitude $samples [expr {$order * $periods}]]
    }
    return $amplitudes
}

# Power ratio in dB. An exactly zero harmonic would give -inf, which the
# sign-off tool cannot read, so the ratio is held above 1e-40.
proc thd::ratio_db {power reference} {
    expr {10.0 * log10(max($power / $reference, 1e-40))}
}

# level of each harmonic against the fundamental, second harmonic first
proc thd::harmonic_levels_db {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    lmap amplitude [lrange $amplitudes 1 end] {
        ratio_db [expr {$amplitude ** 2}] [expr {$fundamental ** 2}]
    }
}

proc thd::thd_db {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude ** 2}]
    }
    ratio_db $power [expr {$fundamental ** 2}]
}

proc thd::check_fundamental {path name samples fundamental} {
    set peak 0.0
    foreach value [remove_mean $samples] {
        set peak [expr {max($peak, abs($value))}]
    }
    if {$fundamental <= 1e-9 * $peak} {
        error "$path: the $name has no fundamental"
    }
}

proc thd::measure {path freq {harmonics 10}} {
    set record [read_record $path]
    set periods [check_record $record $freq $harmonics]

    set out [lrange [dict get $record out] 0 end-1]
    set amplitudes [harmonic_amplitudes $out $periods $harmonics]
    set fundamental [lindex $amplitudes 0]
    check_fundamental $path output $out $fundamental

    set levels [harmonic_levels_db $amplitudes]
    set figures [dict create \
        thd_db [thd_db $amplitudes] \
        hd2_db [lindex $levels 0] \
        hd3_db [lindex $levels 1] \
        amplitude $fundamental]

    set ref [dict get $record ref]
    if {[llength $ref] > 0} {
        set ref [lrange $ref 0 end-1]
        set ref_fundamental [dft_amplitude [remove_mean $ref] $periods]
        check_fundamental $path reference $ref $ref_fundamental
        dict set figures gain [signed_gain [remove_mean $out] [remove_mean $ref] $periods]
    }
    dict set figures levels $levels
    return $figures
}

# Gain of an inverting stage: positive where the output's fundamental lies
# more than 90 deg from the reference's, negative for a non-inverting one.
proc thd::signed_gain {out ref bin} {
    lassign [dft_bin $out $bin] out_real out_imaginary
    lassign [dft_bin $ref $bin] ref_real ref_imaginary
    set magnitude [expr {hypot($out_real, $out_imaginary) / hypot($ref_real, $ref_imaginary)}]
    if {$out_real * $ref_real + $out_imaginary * $ref_imaginary < 0} {
        return $magnitude
    }
    expr {-$magnitude}
}

proc thd::format_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        if {$name eq "levels"} {
            continue
        }
        if {[string match *_db $name]} {
            lappend lines [format "%s = %.4f" $name $value]
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    join $lines \n
}

proc thd::parse_arguments {arguments} {
    set usage "usage: tclsh meas/thd.tcl -freq HZ ?-harmonics N? RECORD"
    set freq ""
    set harmonics 10
    set paths {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -freq {
                if {[llength $arguments] == 0} {
                    error "-freq needs a value\n$usage"
                }
                set arguments [lassign $arguments freq]
            }
            -harmonics {
                if {[llength $arguments] == 0} {
                    error "-harmonics needs a value\n$usage"
                }
                set arguments [lassign $arguments harmonics]
            }
            default {
                if {[string match -* $argument] && ![file exists $argument]} {
                    error "unknown option $argument\n$usage"
                }
                lappend paths $argument
            }
        }
    }
    if {$freq eq ""} {
        error "-freq is missing\n$usage"
    }
    if {![string is double -strict $freq] || ![finite $freq] || $freq <= 0} {
        error "-freq must be a positive frequency in Hz, not '$freq'"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 3} {
        error "-harmonics must be an integer of at least 3, not '$harmonics'"
    }
    if {[llength $paths] != 1} {
        error "expected one record, got [llength $paths]\n$usage"
    }
    list [lindex $paths 0] $freq $harmonics
}

proc thd::main {arguments} {
    if {[catch {
        lassign [parse_arguments $arguments] path freq harmonics
        puts [format_figures [measure $path $freq $harmonics]]
    } message]} {
        # the sign-off tool takes any line holding an equals sign as a figure
        puts stderr "thd.tcl: [string map {= :} $message]"
        exit 1
    }
    exit 0
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    thd::main $::argv
}
