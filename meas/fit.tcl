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
    foreach name {vdd vmid a0 p1_hz p2_hz z_hz slew_rise_v_per_us slew_fall_v_per_us a3_per_v2
            knee_rise knee_fall b2_per_v b3_per_v2} {
        set $name [dict get $parameters $name]
    }
    set rise_scale [expr {1e-6 / $slew_rise_v_per_us}]
    set fall_scale [expr {1e-6 / $slew_fall_v_per_us}]
    set rise_power [expr {1.0 / $knee_rise}]
    set fall_power [expr {1.0 / $knee_fall}]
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
    set x2 [expr {$from - $vmid}]
    set x3 $x2
    set x1 [unbend $x2 $b2_per_v $b3_per_v2]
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
        set drive [expr {$w1 * ($a0 * ($vmid - $sum) - $x1 + $a3_per_v2 * $x1 * $x1 * $x1)}]
        if {$drive >= 0} {
            set x1 [expr {$x1 + $dt * $drive / (1 + ($drive * $rise_scale) ** $knee_rise) ** $rise_power}]
        } else {
            set x1 [expr {$x1 + $dt * $drive / (1 + (-$drive * $fall_scale) ** $knee_fall) ** $fall_power}]
        }
        set bent [expr {$x1 + $x1 * $x1 * ($b2_per_v + $b3_per_v2 * $x1)}]
        set x2 [expr {$x2 + $decay2 * ($bent - $x2)}]
        set u [expr {$x2 + $lead * ($bent - $x2)}]
        set x3 [expr {$x3 + $decay3 * ($u - $x3)}]
        set out [expr {$vmid + $x3 + $lead3 * ($u - $x3)}]
    }
    return $shares
}

# x1 that the output stage's map takes to u, by Newton's method from u
proc fit::unbend {u b2 b3} {
    set x $u
    for {set iteration 0} {$iteration < 8} {incr iteration} {
        set x [expr {$x - ($x + $x * $x * ($b2 + $b3 * $x) - $u) / (1 + 2 * $b2 * $x + 3 * $b3 * $x * $x)}]
    }
    return $x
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

# knee

# The steady part of each ramp of a record of the output and the input difference. A ramp runs
# between two turns of the output, a turn being where the output has come back by more than
# least_movement from its furthest point. Each ramp is read from 45 % to 90 % of its time, after
# the turn's ringing, and kept where the input difference there stays within 1 % of its mean.
# Returns {rate_v_per_us vid_v out_v} for each ramp kept, the rate from a straight line through
# the output and the rest as means.
proc fit::ramps {path} {
    variable least_movement

    set record [record::read_step $path]
    set time [dict get $record time]
    set out [dict get $record out]
    set vid [dict get $record in]

    set turns [list 0]
    set extreme 0
    set direction 0
    for {set index 1} {$index < [llength $out]} {incr index} {
        set value [lindex $out $index]
        if {$direction == 0} {
            if {abs($value - [lindex $out 0]) > $least_movement} {
                set direction [expr {$value > [lindex $out 0] ? 1 : -1}]
                set extreme $index
            }
            continue
        }
        set furthest [lindex $out $extreme]
        if {$direction * ($value - $furthest) > 0} {
            set extreme $index
        } elseif {abs($value - $furthest) > $least_movement} {
            lappend turns $extreme
            set direction [expr {-$direction}]
            set extreme $index
        }
    }
    lappend turns $extreme

    set ramps {}
    foreach first [lrange $turns 0 end-1] last [lrange $turns 1 end] {
        set span [expr {[lindex $time $last] - [lindex $time $first]}]
        if {abs([lindex $out $last] - [lindex $out $first]) <= $least_movement} {
            continue
        }
        set t0 [expr {[lindex $time $first] + 0.45 * $span}]
        set t1 [expr {[lindex $time $first] + 0.9 * $span}]
        set rows {}
        set outs {}
        set vids {}
        for {set index $first} {$index <= $last} {incr index} {
            set t [lindex $time $index]
            if {$t >= $t0 && $t <= $t1} {
                lappend rows [list 1.0 [expr {$t - $t0}]]
                lappend outs [lindex $out $index]
                lappend vids [lindex $vid $index]
            }
        }
        if {[llength $rows] < 10} {
            error [format "%s: the ramp from %.4g s to %.4g s holds %d samples in its steady part, at least 10 are needed" \
                $path [lindex $time $first] [lindex $time $last] [llength $rows]]
        }
        set rate [lindex [solve $rows $outs] 1]
        set mean [expr {[tcl::mathop::+ {*}$vids] / [llength $vids]}]
        set spread 0.0
        foreach value $vids {
            set spread [expr {$spread + ($value - $mean) ** 2}]
        }
        if {sqrt($spread / [llength $vids]) > 0.01 * abs($mean)} {
            continue
        }
        lappend ramps [list [expr {$rate * 1e-6}] $mean [expr {[tcl::mathop::+ {*}$outs] / [llength $outs]}]]
    }
    return $ramps
}

# ln of drive over rate for the knee, rate = drive/(1 + |drive/slew|^order)^(1/order),
# at a rate that is the given share of the slew
proc fit::knee_stretch {share order} {
    expr {-log(1 - $share ** $order) / $order}
}

# sum of squares of the knee's misses over the points {edge share stretch}, and their mean
# ln(gain), for the given orders
proc fit::knee_cost {points rise fall} {
    set misses {}
    foreach point $points {
        lassign $point edge share stretch
        lappend misses [expr {$stretch - [knee_stretch $share [expr {$edge eq "rise" ? $rise : $fall}]]}]
    }
    set mean [expr {[tcl::mathop::+ {*}$misses] / [llength $misses]}]
    set sum 0.0
    foreach miss $misses {
        set sum [expr {$sum + ($miss - $mean) ** 2}]
    }
    list $sum $mean
}

# golden section of a function over ln(order) between two orders
proc fit::golden {function low high} {
    set low [expr {log($low)}]
    set high [expr {log($high)}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set left_value [{*}$function [expr {exp($left)}]]
    set right_value [{*}$function [expr {exp($right)}]]
    while {$high - $low > 1e-4} {
        if {$left_value < $right_value} {
            set high $right
            set right $left
            set right_value $left_value
            set left [expr {$high - $ratio * ($high - $low)}]
            set left_value [{*}$function [expr {exp($left)}]]
        } else {
            set low $left
            set left $right
            set left_value $right_value
            set right [expr {$low + $ratio * ($high - $low)}]
            set right_value [{*}$function [expr {exp($right)}]]
        }
    }
    expr {exp(($low + $high) / 2)}
}

# The orders of the input stage's knee on each edge, from a record of output ramps at steady
# rates. On a steady ramp the model's drive, w1 (a0 vid - x1 + a3 x1^3), stands to the rate of x1
# as (1 - |rate/slew|^order)^(-1/order), and x1 is the output less vmid taken back through the
# output stage's map. The two orders, and one gain common to all ramps that takes
# up a small difference between the transistors' gain-bandwidth and the fitted a0 p1, are those
# that bring ln(drive/rate) closest in least squares. Each order lies between 1 and 10.
proc fit::knee {path parameters} {
    variable pi
    foreach name {vmid a0 p1_hz a3_per_v2 slew_rise_v_per_us slew_fall_v_per_us b2_per_v b3_per_v2} {
        set $name [dict get $parameters $name]
    }

    set points {}
    set counts [dict create rise 0 fall 0]
    foreach ramp [ramps $path] {
        lassign $ramp rate vid out
        set x1 [unbend [expr {$out - $vmid}] $b2_per_v $b3_per_v2]
        set rate [expr {$rate / (1 + 2 * $b2_per_v * $x1 + 3 * $b3_per_v2 * $x1 * $x1)}]
        set drive [expr {2 * $pi * $p1_hz * ($a0 * $vid - $x1 + $a3_per_v2 * $x1 ** 3) * 1e-6}]
        set edge [expr {$rate > 0 ? "rise" : "fall"}]
        set slew [expr {$rate > 0 ? $slew_rise_v_per_us : $slew_fall_v_per_us}]
        set share [expr {abs($rate) / $slew}]
        if {$share >= 1 || $drive / $rate <= 0} {
            error [format "%s: a ramp at %.4g V/us with a drive of %.4g V/us lies beyond the %s slew of %.4g V/us" \
                $path $rate $drive $edge $slew]
        }
        lappend points [list $edge $share [expr {log($drive / $rate)}]]
        dict incr counts $edge
    }
    dict for {edge count} $counts {
        if {$count < 2} {
            error "$path: $count steady ramps on the $edge edge, the knee needs at least 2"
        }
    }

    set inner [list apply {{points rise} {
        set fall [fit::golden [list apply {{points rise fall} {
            lindex [fit::knee_cost $points $rise $fall] 0
        }} $points $rise] 1.0 10.0]
        list $fall [fit::knee_cost $points $rise $fall]
    }} $points]
    set rise [golden [list apply {{inner rise} {
        lindex [{*}$inner $rise] 1 0
    }} $inner] 1.0 10.0]
    lassign [{*}$inner $rise] fall cost
    lassign $cost sum mean

    dict create \
        knee_rise $rise \
        knee_fall $fall \
        knee_gain [expr {exp($mean)}] \
        knee_miss_pct [expr {100 * sqrt($sum / [llength $points])}] \
        ramps [llength $points]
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

# output levels

# The output stage's level terms from the loop gain at five or more output levels about the
# centre, by default their mean. At each frequency of the record the gain's magnitude is fitted as a polynomial of
# degree four in u, the level less the centre, and divided by its value at the centre, which
# gives 1 + k1 u + k2 u^2 + k3 u^3 + k4 u^4. A stage of that incremental gain gives a sine of
# amplitude A, the furthest level from the centre, the same second and third harmonics as the
# map u + b2 u^2 + b3 u^3 with b2 = k1/2 + k3 A^2/4 and b3 = k2/3 + k4 A^2/4. Above the dominant
# pole the ratio does not depend on frequency, so b2 and b3 are averaged over the frequencies.
proc fit::level {path args} {
    if {[llength $args] == 0} {
        set centre ""
    } else {
        set centre [dict get [parse_options [dict create -centre 0.0] $args] -centre]
    }
    set record [record::load $path 5]
    record::check_same $record 0 2 frequency
    set freq [record::column $record 0]
    set levels [record::column $record 1]
    set real [record::column $record 3]
    set imaginary [record::column $record 4]

    if {$centre eq ""} {
        set centre [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
    }
    set groups [dict create]
    foreach f $freq level $levels x $real y $imaginary {
        dict lappend groups $f [list [expr {$level - $centre}] [expr {hypot($x, $y)}]]
    }

    set amplitude 0.0
    foreach level $levels {
        set amplitude [expr {max($amplitude, abs($level - $centre))}]
    }
    if {!($amplitude > 0)} {
        error "$path: every level lies at the centre"
    }

    set b2_values {}
    set b3_values {}
    dict for {f points} $groups {
        if {[llength [lsort -unique -real [lmap point $points {lindex $point 0}]]] < 5} {
            error [format "%s: %d levels at %g Hz, the level terms need five" $path [llength $points] $f]
        }
        set rows {}
        set gains {}
        foreach point $points {
            lassign $point u gain
            set v [expr {$u / $amplitude}]
            lappend rows [list 1.0 $v [expr {$v ** 2}] [expr {$v ** 3}] [expr {$v ** 4}]]
            lappend gains $gain
        }
        if {[catch {solve $rows $gains} solution]} {
            error "$path at $f Hz: $solution"
        }
        lassign [lmap d $solution power {0 1 2 3 4} {expr {$d / [lindex $solution 0] / $amplitude ** $power}}] \
            -> k1 k2 k3 k4
        lappend b2_values [expr {$k1 / 2 + $k3 * $amplitude ** 2 / 4}]
        lappend b3_values [expr {$k2 / 3 + $k4 * $amplitude ** 2 / 4}]
    }

    set count [llength $b2_values]
    dict create \
        b2_per_v [expr {[tcl::mathop::+ {*}$b2_values] / $count}] \
        b3_per_v2 [expr {[tcl::mathop::+ {*}$b3_values] / $count}] \
        b2_spread_per_v [expr {[tcl::mathfunc::max {*}$b2_values] - [tcl::mathfunc::min {*}$b2_values]}] \
        amplitude_v $amplitude \
        frequencies $count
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
