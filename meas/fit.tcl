package require math::linearalgebra
source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval fit {
    variable pi [expr {acos(-1.0)}]

    # fewest points in a band of the open-loop fit
    variable least_points 5

    variable gain_floor 100.0
    variable band {0.1 3.0}
    variable slew_window 2e-9

    # least movement that counts as a rising or a falling output, V
    variable least_movement 0.1

    variable least_dc_points 8
    variable least_dc_span 0.2
}

# Least squares by tcllib's singular value decomposition, on columns scaled to
# unit length. A singular value below 1e-9 of the largest makes the system singular.
proc fit::solve {rows rhs} {
    set count [llength [lindex $rows 0]]
    set scales {}
    for {set k 0} {$k < $count} {incr k} {
        set norm [math::linearalgebra::norm [lmap row $rows {lindex $row $k}]]
        if {$norm == 0} {
            error "singular system, unknown [expr {$k + 1}] has an all-zero column"
        }
        lappend scales $norm
    }
    set scaled [lmap row $rows {lmap value $row scale $scales {expr {$value / $scale}}}]

    set singular [lindex [math::linearalgebra::determineSVD $scaled] 1]
    set largest [tcl::mathfunc::max {*}$singular]
    if {[tcl::mathfunc::min {*}$singular] < 1e-9 * $largest} {
        error "singular system, the $count unknowns are not independent"
    }
    set solution [math::linearalgebra::leastSquaresSVD $scaled $rhs]
    lmap value $solution scale $scales {expr {$value / $scale}}
}

proc fit::parse_options {defaults arguments} {
    if {[llength $arguments] % 2 != 0} {
        error "option [lindex $arguments end] needs a value"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name, expected [join [dict keys $defaults] {, }]"
        }
        foreach part $value {
            if {![string is double -strict $part] || ![record::finite $part]} {
                error "$name takes numbers, not '$value'"
            }
        }
        if {[llength $value] != [llength [dict get $defaults $name]]} {
            error "$name takes [llength [dict get $defaults $name]] numbers, not '$value'"
        }
        dict set options $name $value
    }
    return $options
}

# open loop

proc fit::read_open_loop {path} {
    set record [record::load $path 3]
    record::check_increasing $record 0 frequency
    set freq [record::column $record 0]
    if {[lindex $freq 0] <= 0} {
        error "$path: frequencies must be positive"
    }
    dict create path $path freq $freq \
        real [record::column $record 1] imaginary [record::column $record 2]
}

proc fit::open_loop {path args} {
    variable pi
    variable least_points
    variable gain_floor
    variable band

    set options [parse_options [dict create -floor $gain_floor -band $band] $args]
    set floor [dict get $options -floor]
    lassign [dict get $options -band] band_low band_high
    if {!($floor > 1)} {
        error "-floor must be a gain above 1, not $floor"
    }
    if {!($band_low > 0 && $band_high > $band_low)} {
        error "-band must be two increasing positive multiples of the unity-gain frequency"
    }

    set record [read_open_loop $path]
    set freq [dict get $record freq]
    set real [dict get $record real]
    set imaginary [dict get $record imaginary]
    set magnitude [lmap x $real y $imaginary {expr {hypot($x, $y)}}]

    # A(jw)*(1 + jw/w1) = A0, with A0 and 1/w1 unknown
    set rows {}
    set rhs {}
    foreach f $freq x $real y $imaginary m $magnitude {
        if {$m < $floor} {
            continue
        }
        set w [expr {2 * $pi * $f}]
        lappend rows [list 1.0 [expr {$w * $y}]] [list 0.0 [expr {-$w * $x}]]
        lappend rhs $x $y
    }
    if {[llength $rows] / 2 < $least_points} {
        error [format "%s: %d points with |A| of at least %g, the dominant pole needs %d" \
            $path [expr {[llength $rows] / 2}] $floor $least_points]
    }
    lassign [solve $rows $rhs] a0 inverse_w1
    if {$a0 <= 0} {
        error "$path: A0 comes out negative, the record's sign may not be turned"
    }
    if {$inverse_w1 <= 0} {
        error "$path: the dominant pole comes out non-positive"
    }

    set ugf [unity_crossing $path $freq $magnitude]

    # R = A*(1 + jw/w1)/A0 against (1 + jw*a)/(1 + jw*b)
    set rows {}
    set rhs {}
    set band_points {}
    foreach f $freq x $real y $imaginary {
        if {$f < $band_low * $ugf || $f > $band_high * $ugf} {
            continue
        }
        set w [expr {2 * $pi * $f}]
        set r_real [expr {($x - $w * $inverse_w1 * $y) / $a0}]
        set r_imaginary [expr {($y + $w * $inverse_w1 * $x) / $a0}]
        lappend rows [list 0.0 [expr {$w * $r_imaginary}]] [list $w [expr {-$w * $r_real}]]
        lappend rhs [expr {$r_real - 1}] $r_imaginary
        lappend band_points [list $f $x $y]
    }
    if {[llength $band_points] < $least_points} {
        error [format "%s: %d points from %g Hz to %g Hz, the second pole and the zero need %d" \
            $path [llength $band_points] [expr {$band_low * $ugf}] [expr {$band_high * $ugf}] $least_points]
    }
    lassign [solve $rows $rhs] a b
    if {$a == 0} {
        error "$path: the zero's time constant comes out exactly 0"
    }
    if {$b <= 0} {
        error [format "%s: the second pole comes out non-positive (time constant %.4g s)" $path $b]
    }

    set p1 [expr {1.0 / (2 * $pi * $inverse_w1)}]
    set p2 [expr {1.0 / (2 * $pi * $b)}]
    set z [expr {1.0 / (2 * $pi * $a)}]

    # rms phase error of the model over the second band
    set sum 0.0
    foreach point $band_points {
        lassign $point f x y
        set miss [expr {atan2($y, $x) - [phase $f $p1 $p2 $z]}]
        set miss [expr {atan2(sin($miss), cos($miss)) * 180 / $pi}]
        set sum [expr {$sum + $miss ** 2}]
    }

    dict create \
        a0 $a0 \
        a0_db [expr {20 * log10($a0)}] \
        p1_hz $p1 \
        p2_hz $p2 \
        z_hz $z \
        ugf_hz $ugf \
        fit_rms_deg [expr {sqrt($sum / [llength $band_points])}]
}

# first fall of |A| through 1, interpolated on log scales
proc fit::unity_crossing {path freq magnitude} {
    for {set index 1} {$index < [llength $freq]} {incr index} {
        set before [lindex $magnitude $index-1]
        set after [lindex $magnitude $index]
        if {$before >= 1 && $after < 1} {
            set f0 [expr {log([lindex $freq $index-1])}]
            set f1 [expr {log([lindex $freq $index])}]
            return [expr {exp($f0 + ($f1 - $f0) * log($before) / (log($before) - log($after)))}]
        }
    }
    error [format "%s: |A| never crosses 1 between %g Hz and %g Hz" $path [lindex $freq 0] [lindex $freq end]]
}

# A negative z_hz is a right-half-plane zero, Inf leaves the zero out. A doublet is {zero pole}.
proc fit::phase {f p1 p2 z {doublet {}}} {
    set phase [expr {atan($f / $z) - atan($f / $p1) - atan($f / $p2)}]
    if {[llength $doublet] == 2} {
        lassign $doublet zero pole
        set phase [expr {$phase + atan($f / $zero) - atan($f / $pole)}]
    }
    return $phase
}

proc fit::loop_magnitude {f gain p1 p2 z {doublet {}}} {
    set magnitude [expr {$gain * hypot(1, $f / $z) / (hypot(1, $f / $p1) * hypot(1, $f / $p2))}]
    if {[llength $doublet] == 2} {
        lassign $doublet zero pole
        set magnitude [expr {$magnitude * hypot(1, $f / $zero) / hypot(1, $f / $pole)}]
    }
    return $magnitude
}

proc fit::phase_margin {a0 p1_hz p2_hz z_hz beta {doublet {}}} {
    variable pi

    foreach name {a0 p1_hz p2_hz z_hz beta} {
        set value [set $name]
        if {![string is double -strict $value] || $value != $value} {
            error "$name must be a number, not '$value'"
        }
        if {$name ne "z_hz" && !($value > 0 && [record::finite $value])} {
            error "$name must be positive and finite, not $value"
        }
    }
    if {$z_hz == 0} {
        error "z_hz must not be 0, give Inf for a loop without a zero"
    }
    foreach value $doublet {
        if {![string is double -strict $value] || !($value > 0 && [record::finite $value])} {
            error "the doublet takes a positive zero and pole in Hz, not '$doublet'"
        }
    }

    set gain [expr {$beta * $a0}]
    set low [expr {min($p1_hz, $p2_hz, abs($z_hz)) * 1e-3}]
    if {[loop_magnitude $low $gain $p1_hz $p2_hz $z_hz $doublet] < 1} {
        error [format "the loop never crosses unity, its gain is %.4g at %.4g Hz" \
            [loop_magnitude $low $gain $p1_hz $p2_hz $z_hz $doublet] $low]
    }

    # first fall through unity, in steps of a hundredth of a decade
    set limit [expr {1e6 * max($gain * $p1_hz, $p2_hz, abs($z_hz) < Inf ? abs($z_hz) : 0)}]
    set ratio [expr {10 ** 0.01}]
    set high $low
    while {[loop_magnitude $high $gain $p1_hz $p2_hz $z_hz $doublet] >= 1} {
        set low $high
        set high [expr {$high * $ratio}]
        if {$high > $limit} {
            error [format "the loop never crosses unity below %.4g Hz" $limit]
        }
    }

    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[loop_magnitude $middle $gain $p1_hz $p2_hz $z_hz $doublet] >= 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossover [expr {sqrt($low * $high)}]
    dict create \
        crossover_hz $crossover \
        pm_deg [expr {180 + [phase $crossover $p1_hz $p2_hz $z_hz $doublet] * 180 / $pi}]
}

# slew

# Largest change over any interval of the given length. Between samples the
# change is linear in the interval's start, so its extremes lie where either
# end of the interval meets a sample.
proc fit::largest_changes {time values length} {
    set rise -Inf
    set fall Inf
    set count [llength $time]
    set first [lindex $time 0]
    set last [lindex $time end]

    set other 0
    foreach t $time value $values {
        set t_end [expr {$t + $length}]
        if {$t_end > $last} {
            break
        }
        while {[lindex $time $other+1] <= $t_end && $other < $count - 2} {
            incr other
        }
        set change [expr {[record::interpolate [lindex $time $other] [lindex $values $other] \
            [lindex $time $other+1] [lindex $values $other+1] $t_end] - $value}]
        set rise [expr {max($rise, $change)}]
        set fall [expr {min($fall, $change)}]
    }

    set other 0
    foreach t $time value $values {
        set t_start [expr {$t - $length}]
        if {$t_start < $first} {
            continue
        }
        while {[lindex $time $other+1] <= $t_start && $other < $count - 2} {
            incr other
        }
        set change [expr {$value - [record::interpolate [lindex $time $other] [lindex $values $other] \
            [lindex $time $other+1] [lindex $values $other+1] $t_start]}]
        set rise [expr {max($rise, $change)}]
        set fall [expr {min($fall, $change)}]
    }
    list $rise $fall
}

# largest rise and fall between any two samples, in record order
proc fit::movements {values} {
    set low [lindex $values 0]
    set high $low
    set rise 0.0
    set fall 0.0
    foreach value $values {
        set rise [expr {max($rise, $value - $low)}]
        set fall [expr {max($fall, $high - $value)}]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    list $rise $fall
}

proc fit::slew {path args} {
    variable slew_window
    variable least_movement

    set length [dict get [parse_options [dict create -window $slew_window] $args] -window]
    if {!($length > 0)} {
        error "-window must be a positive time in seconds, not $length"
    }
    set record [record::read_step $path]
    set time [dict get $record time]
    set out [dict get $record out]
    if {$length > [lindex $time end] - [lindex $time 0]} {
        error [format "%s: the record spans %.4g s, shorter than the slew window of %.4g s" \
            $path [expr {[lindex $time end] - [lindex $time 0]}] $length]
    }

    lassign [movements $out] rise fall
    foreach name {rising falling} movement [list $rise $fall] {
        if {$movement <= $least_movement} {
            error [format "%s: no %s output movement larger than %g V, the largest is %.4g V" \
                $path $name $least_movement $movement]
        }
    }

    lassign [largest_changes $time $out $length] rise fall
    dict create \
        slew_rise_v_per_us [expr {$rise / $length * 1e-6}] \
        slew_fall_v_per_us [expr {-$fall / $length * 1e-6}]
}

# Mean slope of one edge between two shares of its step, 20 % and 80 % by
# default. The levels are the output at the window's ends, so the window must
# open before the edge and close after it has settled.
proc fit::slope {path args} {
    variable least_movement

    set options [parse_options [dict create -window {0 0} -shares {0.2 0.8}] $args]
    lassign [dict get $options -window] t0 t1
    lassign [dict get $options -shares] low_share high_share
    if {!($t1 > $t0)} {
        error "-window must be a start and a later end time in seconds"
    }
    if {!($low_share > 0 && $high_share > $low_share && $high_share < 1)} {
        error "-shares must be two increasing fractions between 0 and 1"
    }

    set record [record::read_step $path]
    set time [dict get $record time]
    set out [dict get $record out]
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error [format "%s: the window %.4g s to %.4g s lies outside the record" $path $t0 $t1]
    }
    set first [record::locate $time $t0]
    set last [record::locate $time $t1]
    set start [record::value_at $time $out $t0]
    set end [record::value_at $time $out $t1]
    set step [expr {$end - $start}]
    if {abs($step) <= $least_movement} {
        error [format "%s: the output moves %.4g V in the window, not more than %g V" \
            $path $step $least_movement]
    }

    set crossings {}
    set index $first
    foreach share [list $low_share $high_share] {
        set level [expr {$start + $share * $step}]
        while {$index < $last && ([lindex $out $index+1] - $level) * $step < 0} {
            incr index
        }
        if {$index >= $last} {
            error [format "%s: the output never reaches %g %% of its step in the window" \
                $path [expr {100 * $share}]]
        }
        set t_before [lindex $time $index]
        set t_after [lindex $time $index+1]
        set v_before [lindex $out $index]
        set v_after [lindex $out $index+1]
        if {$v_after == $v_before} {
            lappend crossings $t_after
        } else {
            lappend crossings [expr {$t_before + ($level - $v_before) * ($t_after - $t_before) / ($v_after - $v_before)}]
        }
    }
    lassign $crossings t_low t_high

    dict create \
        slope_v_per_us [expr {abs($step) * ($high_share - $low_share) / ($t_high - $t_low) * 1e-6}] \
        start_v $start \
        end_v $end \
        low_s $t_low \
        high_s $t_high
}

# doublet

# The model's loop on a step of the source, by the model's own update rule at
# its time step, with the doublet (1 + s/wzd)/(1 + s/wpd) after the second pole.
# Returns the output every sample_steps steps from the edge, as a share of the
# output's linear step.
proc fit::loop_step {parameters from to length sample_steps dt {doublet {}}} {
    variable pi
    foreach name {vdd vmid a0 p1_hz p2_hz z_hz slew_rise_v_per_us slew_fall_v_per_us a3_per_v2} {
        set $name [dict get $parameters $name]
    }
    set slew_rise [expr {$slew_rise_v_per_us * 1e6}]
    set slew_fall [expr {$slew_fall_v_per_us * 1e6}]
    set w1 [expr {2 * $pi * $p1_hz}]
    set decay2 [expr {1 - exp(-2 * $pi * $p2_hz * $dt)}]
    set lead [expr {$p2_hz / $z_hz}]
    if {[llength $doublet] == 2} {
        lassign $doublet zero pole
        set decay3 [expr {1 - exp(-2 * $pi * $pole * $dt)}]
        set lead3 [expr {$pole / $zero}]
    } else {
        set decay3 0.0
        set lead3 1.0
    }

    # the testbench's network, with vcm at vmid
    set rs 1e3
    set rin 10e3
    set rf 10e3
    set loop [expr {$a0 * ($rs + $rin) / ($rs + $rin + $rf)}]
    set gain [expr {-$rf / ($rs + $rin) * $loop / (1 + $loop)}]
    set src_from [expr {$vmid + ($from - $vmid) / $gain}]
    set src_to [expr {$vmid + ($to - $vmid) / $gain}]
    set x1 [expr {($from - $vmid)}]
    set x2 $x1
    set x3 $x1
    set out $from
    set ramp 1e-9
    set steps [expr {round($length / $dt)}]
    set shares {}
    for {set k 0} {$k <= $steps} {incr k} {
        if {$k % $sample_steps == 0} {
            lappend shares [expr {($out - $from) / ($to - $from)}]
        }
        set t [expr {$k * $dt}]
        set src [expr {$t < $ramp ? $src_from + ($src_to - $src_from) * $t / $ramp : $src_to}]
        set sum [expr {($src * $rf + $out * ($rs + $rin)) / ($rs + $rin + $rf)}]
        set drive [expr {$w1 * ($a0 * ($vmid - $sum) - $x1 + $a3_per_v2 * $x1 ** 3)}]
        set slew [expr {$drive >= 0 ? $slew_rise : $slew_fall}]
        set x1 [expr {$x1 + $dt * $slew * tanh($drive / $slew)}]
        set x2 [expr {$x2 + $decay2 * ($x1 - $x2)}]
        set u [expr {$x2 + $lead * ($x1 - $x2)}]
        set x3 [expr {$x3 + $decay3 * ($u - $x3)}]
        set out [expr {$vmid + $x3 + $lead3 * ($u - $x3)}]
    }
    return $shares
}

# One edge of a small step record as a share of its step, sampled every
# interval from the start of the input's ramp, with the levels at the window's ends.
proc fit::edge_shares {path window interval length} {
    lassign $window t0 t1
    set record [record::read_step $path]
    set time [dict get $record time]
    set out [dict get $record out]
    set in [dict get $record in]
    set start [record::value_at $time $out $t0]
    set end [record::value_at $time $out $t1]
    set middle [expr {([record::value_at $time $in $t0] + [record::value_at $time $in $t1]) / 2.0}]
    set index [record::locate $time $t0]
    set sign [expr {[record::value_at $time $in $t1] > $middle ? 1 : -1}]
    while {$index < [llength $time] - 1 && $sign * ([lindex $in $index+1] - $middle) < 0} {
        incr index
    }
    if {$index >= [llength $time] - 1} {
        error "$path: no input edge between [format %.4g $t0] s and [format %.4g $t1] s"
    }
    # the source ramps over 1 ns, and the model's run starts where the ramp does
    set t_edge [expr {[record::interpolate [lindex $in $index] [lindex $time $index] \
        [lindex $in $index+1] [lindex $time $index+1] $middle] - 0.5e-9}]
    set shares {}
    for {set t $t_edge} {$t <= $t_edge + $length + 0.5 * $interval} {set t [expr {$t + $interval}]} {
        lappend shares [expr {([record::value_at $time $out $t] - $start) / ($end - $start)}]
    }
    dict create shares $shares start_v $start end_v $end edge_s $t_edge
}

# last time, in samples from the edge, at which shares lie outside a band about 1
proc fit::last_exit {shares band} {
    set index [expr {[llength $shares] - 1}]
    if {abs([lindex $shares $index] - 1) > $band} {
        return $index
    }
    while {$index > 0 && abs([lindex $shares $index-1] - 1) <= $band} {
        incr index -1
    }
    if {$index == 0} {
        return 0.0
    }
    set before [expr {abs([lindex $shares $index-1] - 1)}]
    set after [expr {abs([lindex $shares $index] - 1)}]
    expr {$index - 1 + ($before - $band) / ($before - $after)}
}

# asinh, which Tcl 8.6 lacks
proc fit::stretch {x} {
    expr {$x < 0 ? -log(-$x + sqrt($x * $x + 1)) : log($x + sqrt($x * $x + 1))}
}

# The doublet fitted to the tail of a small step: the zero and the pole that
# bring the model's error closest to the transistors' over both edges, from
# where the transistors stay within 5 % of their end level. The errors are
# compared through asinh(error/0.02 %), which is linear in the last 0.02 % of
# the step and logarithmic above, so that the last millivolts count as much as
# the first. A grid of 17 by 17 on log scales is refined twice around its best point.
proc fit::doublet {path parameters args} {
    set options [parse_options [dict create -rise {0.9e-6 1.9e-6} -fall {1.9e-6 2.99e-6} \
        -length 80e-9 -zero {2e6 200e6} -ratio {0.667 1.5}] $args]
    set length [dict get $options -length]
    set tail_share 0.05
    set floor 2e-4
    set dt 10e-12
    set sample_steps 20
    set interval [expr {$dt * $sample_steps}]

    set edges {}
    foreach name {-rise -fall} {
        set measured [edge_shares $path [dict get $options $name] $interval $length]
        set shares [dict get $measured shares]
        set first [expr {round([last_exit $shares $tail_share]) + 1}]
        if {$first >= [llength $shares] - 5} {
            error [format "%s: the edge does not come within %g %% of its end level %.4g ns after the input's edge" \
                $path [expr {100 * $tail_share}] [expr {$length * 1e9}]]
        }
        set scaled [lmap share [lrange $shares $first end] {stretch [expr {($share - 1) / $floor}]}]
        lappend edges [list [dict get $measured start_v] [dict get $measured end_v] $first $scaled]
    }

    set cost [list apply {{parameters edges floor length sample_steps dt doublet} {
        set sum 0.0
        set count 0
        foreach edge $edges {
            lassign $edge from to first scaled
            set model [fit::loop_step $parameters $from $to $length $sample_steps $dt $doublet]
            foreach share [lrange $model $first end] measured $scaled {
                if {$share eq "" || $measured eq ""} {
                    continue
                }
                set sum [expr {$sum + ([fit::stretch [expr {($share - 1) / $floor}]] - $measured) ** 2}]
                incr count
            }
        }
        expr {sqrt($sum / $count)}
    }} $parameters $edges $floor $length $sample_steps $dt]

    lassign [dict get $options -zero] zero_low zero_high
    lassign [dict get $options -ratio] ratio_low ratio_high
    set plain [{*}$cost {}]
    set best [list $plain 1.0 1.0]
    set zero_span [expr {log($zero_high / $zero_low)}]
    set ratio_span [expr {log($ratio_high / $ratio_low)}]
    set zero_centre [expr {sqrt($zero_low * $zero_high)}]
    set ratio_centre [expr {sqrt($ratio_low * $ratio_high)}]
    set half 8
    for {set round 0} {$round < 3} {incr round} {
        for {set i -$half} {$i <= $half} {incr i} {
            for {set j -$half} {$j <= $half} {incr j} {
                set zero [expr {$zero_centre * exp($i * $zero_span / (2 * $half))}]
                set ratio [expr {$ratio_centre * exp($j * $ratio_span / (2 * $half))}]
                set value [{*}$cost [list $zero [expr {$zero * $ratio}]]]
                if {$value < [lindex $best 0]} {
                    set best [list $value $zero $ratio]
                }
            }
        }
        if {[lindex $best 1] == 1.0} {
            break
        }
        set zero_centre [lindex $best 1]
        set ratio_centre [lindex $best 2]
        set zero_span [expr {$zero_span / $half}]
        set ratio_span [expr {$ratio_span / $half}]
        set half 4
    }
    # where no doublet in the grid helps, the zero and the pole are set equal and cancel
    lassign $best rms zero ratio
    if {$zero == 1.0} {
        set zero [expr {sqrt($zero_low * $zero_high)}]
    }
    dict create \
        doublet_zero_hz $zero \
        doublet_pole_hz [expr {$zero * $ratio}] \
        tail_miss $rms \
        tail_miss_plain $plain
}

# DC transfer

proc fit::cubic {path args} {
    variable least_dc_points
    variable least_dc_span

    if {[llength $args] % 2 != 0} {
        error "option [lindex $args end] needs a value"
    }
    set centre ""
    foreach {name value} $args {
        if {$name ne "-centre"} {
            error "unknown option $name, expected -centre"
        }
        if {![string is double -strict $value] || ![record::finite $value]} {
            error "-centre takes a voltage, not '$value'"
        }
        set centre $value
    }

    set record [record::load $path 4]
    record::check_same $record 0 2 sweep
    record::check_monotonic $record 0 sweep
    set out [record::column $record 1]
    set vid [record::column $record 3]
    set count [llength $out]
    if {$count < $least_dc_points} {
        error "$path: $count points, the cubic fit needs at least $least_dc_points"
    }
    set low [tcl::mathfunc::min {*}$out]
    set high [tcl::mathfunc::max {*}$out]
    if {$high - $low < $least_dc_span} {
        error [format "%s: the output spans %.4g V, the cubic fit needs at least %g V" \
            $path [expr {$high - $low}] $least_dc_span]
    }
    if {$centre eq ""} {
        set centre [expr {[tcl::mathop::+ {*}$out] / $count}]
    }

    # powers of the output scaled to at most 1, for a well-conditioned system
    set scale 0.0
    foreach value $out {
        set scale [expr {max($scale, abs($value - $centre))}]
    }
    set rows {}
    foreach value $out {
        set v [expr {($value - $centre) / $scale}]
        lappend rows [list 1.0 $v [expr {$v ** 2}] [expr {$v ** 3}]]
    }
    if {[catch {solve $rows $vid} solution]} {
        error "$path: $solution"
    }
    lassign [lmap d $solution power {0 1 2 3} {expr {$d / $scale ** $power}}] c0 c1 c2 c3
    if {$c1 <= 0} {
        error [format "%s: the linear term comes out %.4g, the output must rise with vid" $path $c1]
    }

    set sum 0.0
    foreach value $out measured $vid {
        set u [expr {$value - $centre}]
        set sum [expr {$sum + ($measured - ($c0 + $c1 * $u + $c2 * $u ** 2 + $c3 * $u ** 3)) ** 2}]
    }

    dict create \
        centre_v $centre \
        c0_v $c0 \
        c1 $c1 \
        c2_per_v $c2 \
        c3_per_v2 $c3 \
        a0_dc [expr {1.0 / $c1}] \
        a3_per_v2 [expr {-$c3 / $c1}] \
        fit_rms_v [expr {sqrt($sum / $count)}]
}

# command line

proc fit::format_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    join $lines \n
}

proc fit::main {arguments} {
    set usage [join {
        "usage: tclsh meas/fit.tcl open-loop RECORD ?-floor GAIN? ?-band LOW HIGH? ?-beta BETA?"
        "       tclsh meas/fit.tcl phase-margin A0 P1_HZ P2_HZ Z_HZ BETA"
        "       tclsh meas/fit.tcl slew RECORD ?-window SECONDS?"
        "       tclsh meas/fit.tcl cubic RECORD ?-centre VOLTS?"
    } \n]
    if {[catch {
        set arguments [lassign $arguments command]
        switch -- $command {
            open-loop {
                set arguments [lassign $arguments path]
                set beta ""
                set options {}
                while {[llength $arguments] > 0} {
                    set arguments [lassign $arguments name]
                    switch -- $name {
                        -beta {
                            set arguments [lassign $arguments beta]
                        }
                        -band {
                            set arguments [lassign $arguments low high]
                            lappend options -band [list $low $high]
                        }
                        default {
                            set arguments [lassign $arguments value]
                            lappend options $name $value
                        }
                    }
                }
                if {$path eq ""} {
                    error "open-loop needs a record\n$usage"
                }
                set figures [open_loop $path {*}$options]
                if {$beta ne ""} {
                    set figures [dict merge $figures [phase_margin [dict get $figures a0] \
                        [dict get $figures p1_hz] [dict get $figures p2_hz] [dict get $figures z_hz] $beta]]
                }
            }
            phase-margin {
                if {[llength $arguments] != 5} {
                    error "phase-margin takes five numbers\n$usage"
                }
                set figures [phase_margin {*}$arguments]
            }
            slew - cubic {
                set arguments [lassign $arguments path]
                if {$path eq ""} {
                    error "$command needs a record\n$usage"
                }
                set figures [$command $path {*}$arguments]
            }
            default {
                error "unknown command '$command'\n$usage"
            }
        }
        puts [format_figures $figures]
    } message]} {
        # the sign-off tool takes any line holding an equals sign as a figure
        puts stderr "fit.tcl: [string map {= :} $message]"
        exit 1
    }
    exit 0
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    fit::main $::argv
}
