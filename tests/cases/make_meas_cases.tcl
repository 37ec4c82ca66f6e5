# The step_, ramp_, ac_ and dc_ records in this directory are typed out by
# this script for settle.test and fit.test, each with a first comment line
# that names the script.
# step_rc.cir and open_loop.cir are run by the ngspice tests, which make
# their records afresh each time.
# Run it as: tclsh tests/cases/make_meas_cases.tcl

set directory [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

# wrdata layout, text fields are written as they are
proc write_record {name rows} {
    set channel [open [file join $::directory $name] w]
    puts $channel "# written by tests/cases/make_meas_cases.tcl"
    foreach row $rows {
        set line ""
        foreach value $row {
            if {[string is double -strict $value]} {
                append line [format "% .10e " $value]
            } else {
                append line " $value "
            }
        }
        puts $channel $line
    }
    close $channel
}

# Fine near every break time and coarser away from them, like the raw points
# of a transient. Every break time is a sample.
proc raw_grid {start end breaks finest growth coarsest} {
    set times [list $start]
    set t $start
    while {$t < $end} {
        set distance Inf
        set next $end
        foreach break $breaks {
            set distance [expr {min($distance, abs($t - $break))}]
            if {$break > $t && $break < $next} {
                set next $break
            }
        }
        set step [expr {min($coarsest, $finest + $growth * $distance)}]
        if {$t + 1.5 * $step >= $next} {
            set t $next
        } else {
            set t [expr {$t + $step}]
        }
        lappend times $t
    }
    return $times
}

proc uniform_grid {start end step} {
    set times {}
    set count [expr {round(($end - $start) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$start + $index * $step}]
    }
    return $times
}

# unit response of a first-order stage to an input ramp of length T from t0,
# an ideal step where T is 0
proc first_order {t t0 T tau} {
    set s [expr {$t - $t0}]
    if {$s <= 0} {
        return 0.0
    }
    if {$T == 0} {
        return [expr {1 - exp(-$s / $tau)}]
    }
    if {$s <= $T} {
        return [expr {($s - $tau * (1 - exp(-$s / $tau))) / $T}]
    }
    expr {1 - $tau / $T * (exp($T / $tau) - 1) * exp(-$s / $tau)}
}

proc ramp {t t0 T} {
    if {$t <= $t0} {
        return 0.0
    }
    if {$t >= $t0 + $T} {
        return 1.0
    }
    expr {($t - $t0) / $T}
}

# edges are {t0 T tau in_to out_to}, an ideal edge has T 0 and its input
# jumps within 1 ps
proc step_record {name times in_from out_from edges} {
    set rows {}
    foreach t $times {
        set in $in_from
        set out $out_from
        set in_level $in_from
        set out_level $out_from
        foreach edge $edges {
            lassign $edge t0 T tau in_to out_to
            set length [expr {$T == 0 ? 1e-12 : $T}]
            set in [expr {$in + ($in_to - $in_level) * [ramp $t $t0 $length]}]
            set out [expr {$out + ($out_to - $out_level) * [first_order $t $t0 $T $tau]}]
            set in_level $in_to
            set out_level $out_to
        }
        lappend rows [list $t $out $t $in]
    }
    write_record $name $rows
}

# first-order steps, input inverted as in the driver
set times [uniform_grid 0 200e-9 0.2e-9]
step_record step_tau5.txt $times 2.2 1.15 {{20e-9 1e-9 5e-9 1.1 2.15}}
step_record step_tau10.txt $times 2.2 1.15 {{20e-9 1e-9 10e-9 1.1 2.15}}
set times [raw_grid 0 150e-9 {20e-9 20.001e-9} 0.01e-9 0.02 5e-9]
step_record step_ideal.txt $times 1.1 2.15 {{20e-9 0 5e-9 2.2 1.15}}

# both steps in one record, as the step testbench runs them
set times [raw_grid 1.5e-6 6e-6 {2e-6 2.001e-6 4e-6 4.001e-6} 0.01e-9 0.02 20e-9]
step_record step_rise_first.txt $times 2.2 1.15 {{2e-6 1e-9 5e-9 1.1 2.15} {4e-6 1e-9 7e-9 2.2 1.15}}
step_record step_fall_first.txt $times 1.1 2.15 {{2e-6 1e-9 6e-9 2.2 1.15} {4e-6 1e-9 4e-9 1.1 2.15}}

# ringing, 1 V with a 6 ns decay and an 8 ns period
set times [raw_grid 0 150e-9 {20e-9 20.001e-9} 0.01e-9 0.004 5e-9]
set rows {}
foreach t $times {
    set s [expr {$t - 20e-9}]
    set out 1.15
    if {$s > 0} {
        set out [expr {2.15 - exp(-$s / 6e-9) * cos(2 * $pi * $s / 8e-9)}]
    }
    lappend rows [list $t $out $t [expr {2.2 - 1.1 * [ramp $t 20e-9 1e-12]}]]
}
write_record step_ringing.txt $rows

# not settled: slow, still ringing, and a glitch near the end
set times [raw_grid 0 400e-9 {20e-9 21e-9 392e-9 394e-9} 0.01e-9 0.02 5e-9]
step_record step_slow.txt $times 2.2 1.15 {{20e-9 1e-9 100e-9 1.1 2.15}}
set rows {}
foreach t $times {
    set s [expr {$t - 20e-9}]
    set out 1.15
    if {$s > 0} {
        set out [expr {2.15 - exp(-$s / 80e-9) * cos(2 * $pi * $s / 8e-9)}]
    }
    lappend rows [list $t $out $t [expr {2.2 - 1.1 * [ramp $t 20e-9 1e-9]}]]
}
write_record step_ringing_slow.txt $rows
set rows {}
foreach t $times {
    set out [expr {1.15 + [first_order $t 20e-9 1e-9 5e-9]}]
    if {$t > 392e-9 && $t < 394e-9} {
        set out [expr {$out + 3e-3}]
    }
    lappend rows [list $t $out $t [expr {2.2 - 1.1 * [ramp $t 20e-9 1e-9]}]]
}
write_record step_glitch.txt $rows

# an output that does not step, an input that does not step
set times [uniform_grid 0 100e-9 0.5e-9]
step_record step_flat.txt $times 2.2 1.65 {{20e-9 1e-9 5e-9 1.1 1.6505}}
step_record step_no_edge.txt $times 2.2 1.15 {}

# records that must be refused
set times [uniform_grid 0 100e-9 0.5e-9]
set rows {}
foreach t $times {
    lappend rows [list $t [expr {1.15 + [first_order $t 20e-9 1e-9 5e-9]}] $t \
        [expr {2.2 - 1.1 * [ramp $t 20e-9 1e-9]}]]
}
write_record step_empty.txt {}
set garbled $rows
lset garbled 50 1 2.1x
write_record step_garbled.txt $garbled
set ragged $rows
lset ragged 70 [lrange [lindex $ragged 70] 0 2]
write_record step_ragged.txt $ragged
set backwards $rows
lset backwards 90 0 [lindex $rows 89 0]
lset backwards 90 2 [lindex $rows 89 0]
write_record step_backwards.txt $backwards
set scales $rows
lset scales 120 2 [expr {[lindex $rows 120 0] + 0.25e-9}]
write_record step_scales.txt $scales

# slew, piecewise-linear outputs on an uneven grid; knots are {time volts}
proc ramp_record {name knots} {
    set rows {}
    set t 0.0
    set index 0
    while {$t <= 200e-9} {
        lappend rows [list $t [piecewise $knots $t] $t [expr {3.3 - [piecewise $knots $t]}]]
        # steps of 0.05 ns to 0.6 ns in a fixed irregular pattern
        set t [expr {$t + (0.05 + 0.55 * (0.5 + 0.5 * sin(1.7 * $index * $index + 0.3))) * 1e-9}]
        incr index
    }
    write_record $name $rows
}

proc piecewise {knots t} {
    lassign [lindex $knots 0] previous_time previous
    foreach knot [lrange $knots 1 end] {
        lassign $knot time value
        if {$t <= $time} {
            return [expr {$previous + ($value - $previous) * ($t - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $previous
}

# 40 V/us up and 60 V/us down, then 25 V/us down and 80 V/us up
ramp_record ramp_rise_first.txt {{0 1.15} {10e-9 1.15} {35e-9 2.15} {100e-9 2.15} {116.666666667e-9 1.15} {200e-9 1.15}}
ramp_record ramp_fall_first.txt {{0 2.15} {10e-9 2.15} {50e-9 1.15} {100e-9 1.15} {112.5e-9 2.15} {200e-9 2.15}}
ramp_record ramp_rise_only.txt {{0 1.15} {10e-9 1.15} {35e-9 2.15} {200e-9 2.15}}

# open loop, A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)) at 40 points a decade
proc open_loop {f a0 p1 p2 z} {
    set numerator [expr {$f / $z}]
    set real [expr {1 - $f * $f / ($p1 * $p2)}]
    set imaginary [expr {$f / $p1 + $f / $p2}]
    set denominator [expr {$real ** 2 + $imaginary ** 2}]
    list [expr {$a0 * ($real + $numerator * $imaginary) / $denominator}] \
        [expr {$a0 * ($numerator * $real - $imaginary) / $denominator}]
}

proc ac_record {name first last a0 p1 p2 z} {
    set rows {}
    for {set index [expr {round(40 * log10($first))}]} {$index <= round(40 * log10($last))} {incr index} {
        set f [expr {10 ** ($index / 40.0)}]
        lappend rows [list $f {*}[open_loop $f $a0 $p1 $p2 $z]]
    }
    write_record $name $rows
}

ac_record ac_lhp.txt 1 2e9 1e5 700 150e6 400e6
ac_record ac_rhp.txt 1 2e9 1e5 700 150e6 -400e6
ac_record ac_two_pole.txt 1 2e9 1e5 1000 100e6 Inf
ac_record ac_truncated.txt 1 10e6 1e5 700 150e6 400e6
ac_record ac_high_start.txt 2e6 2e9 1e5 700 150e6 400e6
ac_record ac_unstable.txt 1 2e9 1e5 700 -150e6 400e6
ac_record ac_unturned.txt 1 2e9 -1e5 700 150e6 400e6

# DC transfer, vid against the output in the closed loop with the sweep in the first column
proc dc_record {name count low high polynomial {centre 1.65}} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set sweep [expr {0.55 + 2.2 * $index / ($count - 1)}]
        set out [expr {$high - ($high - $low) * $index / ($count - 1)}]
        set u [expr {$out - $centre}]
        set vid 0.0
        set power 0
        foreach coefficient $polynomial {
            set vid [expr {$vid + $coefficient * $u ** $power}]
            incr power
        }
        lappend rows [list $sweep $out $sweep $vid]
    }
    write_record $name $rows
}

dc_record dc_poly.txt 201 0.65 2.65 {2e-4 1e-5 -4e-7 3e-6}
dc_record dc_short.txt 7 0.65 2.65 {2e-4 1e-5 -4e-7 3e-6}
dc_record dc_narrow.txt 201 1.6 1.75 {2e-4 1e-5 -4e-7 3e-6}
dc_record dc_falling.txt 201 0.65 2.65 {2e-4 -1e-5 0 0}

# an output written as u + a3*u^3 after a gain a0 of 1e5, a3 -0.01 per V^2
set rows {}
for {set index 0} {$index <= 200} {incr index} {
    set vid [expr {-1.0e-5 + 2.0e-5 * $index / 200}]
    set u [expr {1e5 * $vid}]
    lappend rows [list [expr {0.55 + 2.2 * $index / 200}] [expr {1.65 + $u - 0.01 * $u ** 3}] \
        [expr {0.55 + 2.2 * $index / 200}] $vid]
}
write_record dc_compressive.txt $rows

# three output levels, three times each
set rows {}
set index 0
foreach out {0.9 0.9 0.9 1.65 1.65 1.65 2.4 2.4 2.4} {
    set sweep [expr {0.55 + 0.2 * $index}]
    lappend rows [list $sweep $out $sweep [expr {1e-5 * ($out - 1.65)}]]
    incr index
}
write_record dc_singular.txt $rows
