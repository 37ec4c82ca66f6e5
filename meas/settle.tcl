source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval settle {
    variable tolerance 0.001

    # the end level is the mean over this share of the time from the edge to the window's end
    variable end_share 0.05

    # the edge's foot, as a share of the input's step
    variable foot_share 0.01

    # an output step under this many tolerance bands of the input's step is no step
    variable least_step 10

    # the tail compared by settle::tail, from the reference's last exit from this share of its step
    variable tail_share 0.01
    variable tail_span 30e-9
    variable tail_interval 0.1e-9
}

proc settle::window {record t0 t1} {
    set path [dict get $record path]
    set time [dict get $record time]
    if {$t0 eq ""} {
        set t0 [lindex $time 0]
        set t1 [lindex $time end]
    }
    set first [lsearch -bisect -real $time $t0]
    if {$first < 0 || [lindex $time $first] < $t0} {
        incr first
    }
    set last [lsearch -bisect -real $time $t1]
    if {$last - $first + 1 < 3} {
        error [format "%s: the window %.9g s to %.9g s holds fewer than 3 samples" $path $t0 $t1]
    }
    dict create path $path \
        time [lrange $time $first $last] \
        out [lrange [dict get $record out] $first $last] \
        in [lrange [dict get $record in] $first $last]
}

# The edge is the first crossing of the input's 50 % level, between its
# level at the window's start and at its end.
proc settle::find_edge {record} {
    variable foot_share

    set path [dict get $record path]
    set time [dict get $record time]
    set in [dict get $record in]
    set before [lindex $in 0]
    set after [lindex $in end]
    set low [tcl::mathfunc::min {*}$in]
    set high [tcl::mathfunc::max {*}$in]
    if {$high == $low} {
        error "$path: no input edge in the window, the input stands still"
    }
    if {abs($after - $before) < 0.5 * ($high - $low)} {
        error [format "%s: no single input edge in the window, the input ends at %.6g V, near its start at %.6g V, so pick one edge with -window" \
            $path $after $before]
    }

    set sign [expr {$after > $before ? 1.0 : -1.0}]
    set middle [expr {($before + $after) / 2.0}]
    set index 1
    while {$sign * ([lindex $in $index] - $middle) < 0} {
        incr index
    }
    set edge [crossing $time $in [expr {$index - 1}] $middle]
    foreach value [lrange $in $index end] {
        if {$sign * ($value - $middle) < 0} {
            error "$path: the input crosses its 50 % level more than once, so pick one edge with -window"
        }
    }

    # foot, the last time the input lay within its share of its start
    set foot_level [expr {$before + $foot_share * ($after - $before)}]
    set foot_index [expr {$index - 1}]
    while {$sign * ([lindex $in $foot_index] - $foot_level) > 0} {
        incr foot_index -1
    }
    set foot [crossing $time $in $foot_index $foot_level]

    dict create edge $edge foot $foot step [expr {$after - $before}]
}

# time at which the values cross level between index and index + 1
proc settle::crossing {time values index level} {
    set y0 [lindex $values $index]
    set y1 [lindex $values $index+1]
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    if {$y1 == $y0} {
        return $t0
    }
    expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}
}

# time-weighted mean from t to the last sample
proc settle::tail_mean {time values t} {
    set index [record::locate $time $t]
    set previous_time $t
    set previous [record::value_at $time $values $t]
    set area 0.0
    foreach this_time [lrange $time $index+1 end] value [lrange $values $index+1 end] {
        set area [expr {$area + 0.5 * ($value + $previous) * ($this_time - $previous_time)}]
        set previous_time $this_time
        set previous $value
    }
    expr {$area / ([lindex $time end] - $t)}
}

proc settle::parse_options {arguments} {
    variable tolerance

    if {[llength $arguments] % 2 != 0} {
        error "option [lindex $arguments end] needs a value"
    }
    set options [dict create -edge "" -tolerance $tolerance -window {}]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name, expected -edge, -tolerance or -window"
        }
        dict set options $name $value
    }
    if {[dict get $options -edge] ni {"" rise fall}} {
        error "-edge must be rise or fall, not '[dict get $options -edge]'"
    }
    set fraction [dict get $options -tolerance]
    if {![string is double -strict $fraction] || !($fraction > 0 && $fraction < 0.5)} {
        error "-tolerance must be a fraction between 0 and 0.5, not '$fraction'"
    }
    set bounds [dict get $options -window]
    if {[llength $bounds] == 0} {
        dict set options -window {"" ""}
    } elseif {[llength $bounds] != 2} {
        error "-window needs a start and an end time in seconds"
    } else {
        lassign $bounds t0 t1
        if {![string is double -strict $t0] || ![string is double -strict $t1] || !($t1 > $t0)} {
            error "-window must be a start and a later end time in seconds, not '$bounds'"
        }
    }
    return $options
}

proc settle::measure {path args} {
    set options [parse_options $args]
    lassign [dict get $options -window] t0 t1
    measure_window [window [record::read_step $path] $t0 $t1] $options
}

proc settle::measure_window {record options} {
    variable end_share
    variable foot_share
    variable least_step

    set path [dict get $record path]
    set direction [dict get $options -edge]
    set fraction [dict get $options -tolerance]
    set time [dict get $record time]
    set out [dict get $record out]
    set edge [find_edge $record]
    set edge_time [dict get $edge edge]
    set foot [dict get $edge foot]

    # levels
    set start [record::value_at $time $out $foot]
    set stretch [expr {[lindex $time end] - $end_share * ([lindex $time end] - $edge_time)}]
    set end [tail_mean $time $out $stretch]

    # one edge, with the input steady where the end level is taken
    set in [dict get $record in]
    set wander [expr {$foot_share * abs([dict get $edge step])}]
    foreach t $time value $in {
        if {$t >= $stretch && abs($value - [lindex $in end]) > $wander} {
            error [format "%s: the input still moves in the last %.4g ns of the window, so the window must end before the next edge" \
                $path [expr {([lindex $time end] - $stretch) * 1e9}]]
        }
    }

    # size and direction
    set step [expr {$end - $start}]
    set least [expr {$least_step * $fraction * abs([dict get $edge step])}]
    if {abs($step) < $least} {
        error [format "%s: the output does not step, it moves %.6g V where at least %.6g V is needed" \
            $path $step $least]
    }
    if {($direction eq "rise" && $step < 0) || ($direction eq "fall" && $step > 0)} {
        set moves [expr {$step > 0 ? "rises" : "falls"}]
        error [format "%s: a %s step was asked, but the output %s from %.6g V to %.6g V" \
            $path [expr {$direction eq "rise" ? "rising" : "falling"}] $moves $start $end]
    }

    # The search starts at the foot with the start level, which lies
    # outside the band, so a last time outside always exists.
    set band [expr {$fraction * abs($step)}]
    set index [record::locate $time $foot]
    set times [concat [list $foot] [lrange $time $index+1 end]]
    set values [concat [list $start] [lrange $out $index+1 end]]
    set last [expr {[llength $times] - 1}]
    if {abs([lindex $values $last] - $end) > $band} {
        error [format "%s: not settled, the output ends %.6g V from its end level, outside the band of %.6g V" \
            $path [expr {[lindex $values $last] - $end}] $band]
    }
    set outside [expr {$last - 1}]
    while {abs([lindex $values $outside] - $end) <= $band} {
        incr outside -1
    }
    set level [expr {[lindex $values $outside] > $end ? $end + $band : $end - $band}]
    set settled [crossing $times $values $outside $level]
    if {$settled > $stretch} {
        error [format "%s: not settled, the output leaves the band %.4g ns before the window's end, inside the last %g %% that sets its end level" \
            $path [expr {([lindex $times end] - $settled) * 1e9}] [expr {100 * $end_share}]]
    }

    dict create \
        settle_ns [expr {($settled - $edge_time) * 1e9}] \
        step_v $step \
        start_v $start \
        end_v $end \
        edge_s $edge_time
}

# Largest movement past the end level in the step's direction, as a size.
proc settle::overshoot {time out edge end step} {
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set most 0.0
    foreach t $time value $out {
        if {$t > $edge} {
            set most [expr {max($most, $sign * ($value - $end))}]
        }
    }
    return $most
}

# The tail of one edge of a record against the same edge of a reference
# record. Each output is taken as its distance past its own end level in
# the direction of its step, counted from its own edge, so that a
# difference in the end levels or in the edge times does not enter. The
# tail runs for -span from the reference's last exit from -from of its
# step. The difference is the record's distance less the reference's, so
# it is positive where the record is further along.
proc settle::tail {reference path args} {
    variable tail_share
    variable tail_span
    variable tail_interval

    if {[llength $args] % 2 != 0} {
        error "option [lindex $args end] needs a value"
    }
    set share $tail_share
    set span $tail_span
    set measure_options {}
    foreach {name value} $args {
        switch -- $name {
            -from {
                if {![string is double -strict $value] || !($value > 0 && $value < 0.5)} {
                    error "-from must be a fraction between 0 and 0.5, not '$value'"
                }
                set share $value
            }
            -span {
                if {![string is double -strict $value] || !($value > 0)} {
                    error "-span must be a positive time in seconds, not '$value'"
                }
                set span $value
            }
            default {
                lappend measure_options $name $value
            }
        }
    }
    set options [parse_options $measure_options]
    lassign [dict get $options -window] t0 t1

    set curves {}
    foreach record_path [list $reference $path] {
        set record [window [record::read_step $record_path] $t0 $t1]
        set figures [measure_window $record $options]
        set time [dict get $record time]
        set out [dict get $record out]
        set edge [dict get $figures edge_s]
        set end [dict get $figures end_v]
        set step [dict get $figures step_v]
        lappend curves [dict create time $time out $out edge $edge end $end step $step \
            sign [expr {$step > 0 ? 1.0 : -1.0}] \
            overshoot [overshoot $time $out $edge $end $step]]
    }
    lassign $curves base other

    # start of the tail, at the reference's last exit from its band
    set time [dict get $base time]
    set out [dict get $base out]
    set end [dict get $base end]
    set band [expr {$share * abs([dict get $base step])}]
    set index [expr {[llength $time] - 1}]
    while {$index > 0 && abs([lindex $out $index] - $end) <= $band} {
        incr index -1
    }
    if {[lindex $time $index] <= [dict get $base edge]} {
        error "$reference: the output never leaves its band of [format %.4g $band] V after the edge"
    }
    set level [expr {[lindex $out $index] > $end ? $end + $band : $end - $band}]
    set start [expr {[crossing $time $out $index $level] - [dict get $base edge]}]

    foreach curve $curves {
        set last [expr {[lindex [dict get $curve time] end] - [dict get $curve edge]}]
        if {$start + $span > $last} {
            error [format "the tail of %.4g ns from %.4g ns after the edge runs past the end of a window" \
                [expr {$span * 1e9}] [expr {$start * 1e9}]]
        }
    }

    set count [expr {int(round($span / $tail_interval))}]
    set sum 0.0
    set peak 0.0
    set peak_time $start
    for {set k 0} {$k <= $count} {incr k} {
        set after [expr {$start + $k * $tail_interval}]
        set distances {}
        foreach curve $curves {
            set value [record::value_at [dict get $curve time] [dict get $curve out] \
                [expr {[dict get $curve edge] + $after}]]
            lappend distances [expr {[dict get $curve sign] * ($value - [dict get $curve end])}]
        }
        set difference [expr {[lindex $distances 1] - [lindex $distances 0]}]
        set sum [expr {$sum + $difference ** 2}]
        if {abs($difference) > abs($peak)} {
            set peak $difference
            set peak_time $after
        }
    }

    dict create \
        start_ns [expr {$start * 1e9}] \
        peak_v $peak \
        peak_ns [expr {$peak_time * 1e9}] \
        rms_v [expr {sqrt($sum / ($count + 1))}] \
        reference_overshoot_v [dict get $base overshoot] \
        overshoot_v [dict get $other overshoot]
}

proc settle::parse_arguments {arguments} {
    set usage "usage: tclsh meas/settle.tcl ?-edge rise|fall? ?-tolerance FRACTION? ?-window T0 T1? RECORD"
    set options {}
    set paths {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -edge - -tolerance {
                if {[llength $arguments] == 0} {
                    error "$argument needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                lappend options $argument $value
            }
            -window {
                if {[llength $arguments] < 2} {
                    error "-window needs a start and an end time\n$usage"
                }
                set arguments [lassign $arguments start end]
                lappend options -window [list $start $end]
            }
            default {
                if {[string match -* $argument] && ![file exists $argument]} {
                    error "unknown option $argument\n$usage"
                }
                lappend paths $argument
            }
        }
    }
    if {[llength $paths] != 1} {
        error "expected one record, got [llength $paths]\n$usage"
    }
    list [lindex $paths 0] $options
}

proc settle::main {arguments} {
    if {[catch {
        lassign [parse_arguments $arguments] path options
        set figures [measure $path {*}$options]
        foreach name {settle_ns step_v end_v} {
            puts [format "%s = %.6g" $name [dict get $figures $name]]
        }
    } message]} {
        # the sign-off tool takes any line holding an equals sign as a figure
        puts stderr "settle.tcl: [string map {= :} $message]"
        exit 1
    }
    exit 0
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    settle::main $::argv
}
