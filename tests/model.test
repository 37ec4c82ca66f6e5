package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas thd.tcl]
source [file join $root meas fit.tcl]

proc case {name} {
    file join $::cases $name
}

# expected values are {value tolerance} pairs
proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair want tolerance
        if {![string is double -strict $value] || abs($value - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

# one build for the file; a failed build fails every run below
close [file tempfile scratch kenab_model]
file delete $scratch
file mkdir $scratch
set image [file join $scratch kenab_tb.vvp]
set sources [lmap name {kenab_text.sv kenab.sv kenab_tb.sv} {file join $root model $name}]
set build_failure ""
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    set build_failure $message
}

# exit status and output of one testbench run
proc simulate {args} {
    if {$::build_failure ne ""} {
        error "the model did not build: $::build_failure"
    }
    set status [catch {exec vvp -n $::image {*}$args 2>@1} output options]
    if {$status != 0 && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "vvp did not run: $output"
    }
    list $status $output
}

# the figures of a run that must pass; a line with an equals sign that is not one fails it
proc figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[string first = $line] < 0} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

proc read_rows {path} {
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            close $channel
            error "$path: unparsed line: $line"
        }
        lappend rows $fields
    }
    close $channel
    return $rows
}

# step runs are kept for the file, because several tests read each
proc step_run {name} {
    if {![info exists ::step_runs($name)]} {
        set record [file join $::scratch step_[file rootname $name].txt]
        lassign [simulate +params=[case $name] +mode=step +record=$record] status output
        if {$status != 0} {
            error "step run on $name failed: $output"
        }
        set ::step_runs($name) [list [figures $output] [read_rows $record]]
    }
    return $::step_runs($name)
}

proc step_rows {name} {
    lindex [step_run $name] 1
}

# output at the record row nearest a time, as {time out}
proc sample {rows time} {
    set index [expr {round(($time - [lindex $rows 0 0]) / ([lindex $rows 1 0] - [lindex $rows 0 0]))}]
    lrange [lindex $rows $index] 0 1
}

proc params {name} {
    set channel [open [case $name] r]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        regsub {#.*} $line {} line
        if {[llength $line] == 2} {
            dict set values {*}$line
        }
    }
    close $channel
    return $values
}

set pi [expr {acos(-1.0)}]
set rs 1e3
set rin 10e3
set rf 10e3
set beta [expr {($rs + $rin) / ($rs + $rin + $rf)}]

# mid-supply and the two source levels of the step testbench
proc levels {vdd} {
    set mid [expr {$vdd / 2}]
    set low [expr {$mid + ($mid - 1.15) * 1.1}]
    set high [expr {$mid + ($mid - 2.15) * 1.1}]
    list $mid $low $high
}

proc closed_loop_gain {a0} {
    set loop [expr {$a0 * $::beta}]
    expr {-($::rf / ($::rs + $::rin)) * $loop / (1 + $loop)}
}

# step response

test one-pole-1 {closed-loop step settles with the pole at w1 (1 + a0 beta)} -body {
    set p [params model_one_pole.txt]
    set rows [step_rows model_one_pole.txt]
    lassign [levels [dict get $p vdd]] mid low high
    set a0 [dict get $p a0]
    set tau [expr {1.0 / (2 * $pi * [dict get $p p1_hz] * (1 + $a0 * $beta))}]
    set gain [closed_loop_gain $a0]
    set final [expr {$mid + $gain * ($high - $mid)}]
    set change [expr {$gain * ($high - $low)}]

    # the 1 ns ramp of the source scales the exponential tail by (tau/ramp)(exp(ramp/tau) - 1)
    set ramp 1e-9
    set scale [expr {$tau / $ramp * (exp($ramp / $tau) - 1)}]
    lmap after {1 3} {
        lassign [sample $rows [expr {1e-6 + $ramp + $after * $tau}]] time out
        set expected [expr {-$change * $scale * exp(-($time - 1e-6) / $tau)}]
        expr {($out - $final) / $expected}
    }
} -match near -result {{1 0.01} {1 0.01}}

test dc-gain-1 {closed-loop gain is -(Rf/(Rs+Rin)) a0 beta/(1 + a0 beta)} -body {
    set p [params model_low_gain.txt]
    set rows [step_rows model_low_gain.txt]
    lassign [levels [dict get $p vdd]] mid low high
    set out_low [lindex [sample $rows 0.99e-6] 1]
    set out_high [lindex [sample $rows 1.99e-6] 1]
    set gain [expr {($out_high - $out_low) / ($high - $low)}]
    list [expr {$gain / [closed_loop_gain [dict get $p a0]]}] [expr {$gain / (-$rf / ($rs + $rin))}]
} -match near -result {{1 1e-5} {0.9905 0.0002}}

# steepest slope between record rows, in V/us, over a window
proc steepest {rows from to sign} {
    set steepest 0.0
    set previous {}
    foreach row $rows {
        lassign $row time out
        if {$time < $from || $time > $to} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous time_before out_before
            set slope [expr {$sign * ($out - $out_before) / ($time - $time_before) / 1e6}]
            set steepest [expr {max($steepest, $slope)}]
        }
        set previous $row
    }
    return $steepest
}

test slew-1 {rising output slews at slew_rise} -body {
    steepest [step_rows model_slew.txt] 1e-6 2e-6 1
} -match near -result {{10 0.2}}

test slew-2 {falling output slews at slew_fall} -body {
    steepest [step_rows model_slew.txt] 2e-6 3e-6 -1
} -match near -result {{20 0.4}}

# Exact DC point of the loop with the cubic term in the dominant pole's leak:
# u (1 + a0 beta) - a3 u^3 = (1 + a0 beta) u0, with u0 the linear output change,
# and the output moves by a3 u^3/(1 + a0 beta) from its linear value.
proc cubic_shift {a0 a3 linear} {
    set loop [expr {$a0 * $::beta}]
    set u $linear
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set residual [expr {$u * (1 + $loop) - $a3 * $u ** 3 - (1 + $loop) * $linear}]
        set u [expr {$u - $residual / (1 + $loop - 3 * $a3 * $u ** 2)}]
    }
    expr {$a3 * $u ** 3 / (1 + $loop)}
}

test cubic-1 {cubic term shifts the DC output by a3 u^3 over the loop gain} -body {
    set p [params model_cubic.txt]
    set rows [step_rows model_cubic.txt]
    lassign [levels [dict get $p vdd]] mid low high
    set gain [closed_loop_gain [dict get $p a0]]
    lmap time {0.99e-6 1.99e-6} level [list $low $high] {
        set linear [expr {$gain * ($level - $mid)}]
        set out [lindex [sample $rows $time] 1]
        expr {($out - $mid - $linear) / [cubic_shift [dict get $p a0] [dict get $p a3_per_v2] $linear]}
    }
} -match near -result {{1 0.05} {1 0.05}}

# While the output slews down, the source rests at 2.2 V and the current into Rf,
# (out - 2.2 V)/21 kohm, adds to that of the 10 pF, by 50 uA at most at 1.15 V.
test load-1 {load current peak of the falling step} -body {
    set peak [dict get [lindex [step_run model_slew.txt] 0] load_peak_ua]
    list [expr {$peak > 0.999 * 10e-12 * 20e6 * 1e6}] [expr {$peak < 10e-12 * 20e6 * 1e6 + 1.05 / 21e3 * 1e6}]
} -result {1 1}

# Closed loop of a0 beta (1 + s/wz)/((1 + s/w1)(1 + s/w2)), normalized to a DC gain of 1:
# (1 + s/wz) wn^2/(s^2 + 2 zeta wn s + wn^2), with the zero in the denominator as well.
proc closed_loop {p} {
    set loop [expr {[dict get $p a0] * $::beta}]
    set w1 [expr {2 * $::pi * [dict get $p p1_hz]}]
    set w2 [expr {2 * $::pi * [dict get $p p2_hz]}]
    set wz [expr {2 * $::pi * [dict get $p z_hz]}]
    set wn [expr {sqrt($w1 * $w2 * (1 + $loop))}]
    set zeta [expr {$wn * (1 / $w1 + 1 / $w2 + $loop / $wz) / (2 * (1 + $loop))}]
    if {!($zeta > 0 && $zeta < 1)} {
        error "the closed-form response covers 0 < zeta < 1, not $zeta"
    }
    list $wn $zeta $wz
}

# unit step response y + y'/wz of the normalized closed loop
proc step_response {system t} {
    lassign $system wn zeta wz
    if {$t <= 0} {
        return 0.0
    }
    set root [expr {sqrt(1 - $zeta ** 2)}]
    set wd [expr {$wn * $root}]
    set decay [expr {exp(-$zeta * $wn * $t)}]
    set y [expr {1 - $decay * (cos($wd * $t) + $zeta / $root * sin($wd * $t))}]
    set slope [expr {$wn / $root * $decay * sin($wd * $t)}]
    expr {$y + $slope / $wz}
}

# the same through the source's 1 ns ramp, as the mean of the step response over the ramp
proc ramp_response {system t} {
    set ramp 1e-9
    set parts 200
    set sum 0.0
    for {set part 0} {$part < $parts} {incr part} {
        set sum [expr {$sum + [step_response $system [expr {$t - ($part + 0.5) * $ramp / $parts}]]}]
    }
    expr {$sum / $parts}
}

# the rising edge as a share of its step, {time share} from 1 us to 1.3 us
proc rising_shares {name} {
    set rows [step_rows $name]
    set start [lindex [sample $rows 0.99e-6] 1]
    set end [lindex [sample $rows 1.99e-6] 1]
    set shares {}
    foreach row $rows {
        lassign $row time out
        if {$time >= 1e-6 && $time <= 1.3e-6} {
            lappend shares [list $time [expr {($out - $start) / ($end - $start)}]]
        }
    }
    return $shares
}

# largest or smallest share, with its time from the edge in ns, model and closed form
proc extreme {name which} {
    set system [closed_loop [params $name]]
    set pick [expr {$which eq "max" ? 1 : -1}]
    set model {0 -Inf}
    set exact {0 -Inf}
    foreach point [rising_shares $name] {
        lassign $point time share
        set expected [ramp_response $system [expr {$time - 1e-6}]]
        if {$pick * $share > [lindex $model 1]} {
            set model [list $time [expr {$pick * $share}]]
        }
        if {$pick * $expected > [lindex $exact 1]} {
            set exact [list $time [expr {$pick * $expected}]]
        }
    }
    lmap pair [list $model $exact] {
        lassign $pair time share
        list [expr {($time - 1e-6) * 1e9}] [expr {$pick * $share}]
    }
}

# With the second pole at 10 MHz under a 10.5 MHz loop the damping is 0.49 and the step
# overshoots by 17 %; with the pole halved the damping falls to 0.35 and the overshoot is 31 %.
test two-pole-1 {overshoot and its time match the closed form of a two-pole loop} -body {
    lassign [extreme model_two_pole.txt max] model exact
    list [expr {[lindex $model 1] - [lindex $exact 1]}] [expr {[lindex $model 0] - [lindex $exact 0]}] \
        [expr {[lindex $exact 1] - 1}]
} -match near -result {{0 0.002} {0 0.3} {0.17 0.01}}

# The zero at -40 MHz first drives the output the wrong way, by 8.6 % of the step at 3.4 ns,
# and a model without it never moves below its start level.
test zero-1 {initial undershoot of a right-half-plane zero matches the closed form} -body {
    lassign [extreme model_rhp_zero.txt min] model exact
    list [expr {[lindex $model 1] - [lindex $exact 1]}] [expr {[lindex $model 0] - [lindex $exact 0]}] \
        [lindex $exact 1]
} -match near -result {{0 0.002} {0 0.3} {-0.086 0.01}}

test zero-2 {step response with the zero matches the closed form at every record row} -body {
    set system [closed_loop [params model_rhp_zero.txt]]
    set worst 0.0
    foreach point [rising_shares model_rhp_zero.txt] {
        lassign $point time share
        set worst [expr {max($worst, abs($share - [ramp_response $system [expr {$time - 1e-6}]]))}]
    }
    set worst
} -match near -result {{0 0.003}}

# With the second pole and the zero out of reach, a doublet takes their place in the closed form.
test doublet-1 {step response with a doublet matches the closed form at every record row} -body {
    set p [params model_doublet.txt]
    dict set p p2_hz [dict get $p doublet_pole_hz]
    dict set p z_hz [dict get $p doublet_zero_hz]
    set system [closed_loop $p]
    set worst 0.0
    foreach point [rising_shares model_doublet.txt] {
        lassign $point time share
        set worst [expr {max($worst, abs($share - [ramp_response $system [expr {$time - 1e-6}]]))}]
    }
    list $worst [lindex $system 1]
} -match near -result {{0 0.003} {0.745 0.005}}

test doublet-2 {the doublet fitted to the model's own 0.1 V step is the one it ran with} -body {
    set p [params model_typical.txt]
    dict set p doublet_zero_hz 40e6
    dict set p doublet_pole_hz 44e6
    set path [file join $scratch doublet_params.txt]
    set channel [open $path w]
    dict for {name value} $p {
        puts $channel "$name $value"
    }
    close $channel
    set record [file join $scratch doublet_step.txt]
    lassign [simulate +params=$path +mode=step +record=$record +low_out=1.6 +high_out=1.7] status output
    set fitted [fit::doublet $record $p]
    list $status [expr {[dict get $fitted doublet_zero_hz] / 40e6}] [expr {[dict get $fitted doublet_pole_hz] / 44e6}]
} -match near -result {{0 0} {1 0.03} {1 0.03}}

# The fit's copy of the update rule, fit::loop_step, runs the model's 1.5 V step of the slew
# fit with every term of model_typical.txt, the knee and the output stage's map among them.
test loop-step-1 {the fit's copy of the update rule follows the model on a large step} -body {
    set p [params model_typical.txt]
    set record [file join $scratch loop_step.txt]
    lassign [simulate +params=[case model_typical.txt] +mode=step +record=$record +low_out=0.9 +high_out=2.4] status output
    set rows [read_rows $record]
    set from [lindex [sample $rows 0.99e-6] 1]
    set to [lindex [sample $rows 1.99e-6] 1]
    set shares [fit::loop_step $p $from $to 100e-9 10 10e-12 [list [dict get $p doublet_zero_hz] [dict get $p doublet_pole_hz]]]
    set worst 0.0
    foreach share $shares index [lsearch -all $shares *] {
        set out [lindex [sample $rows [expr {1e-6 + $index * 0.1e-9}]] 1]
        set worst [expr {max($worst, abs(($out - $from) / ($to - $from) - $share))}]
    }
    list $status $worst
} -match near -result {{0 0} {0 2e-4}}

# The output stage's map bends x1 after the integrator, so its harmonics are held down by the
# loop gain at their own frequency: b2 A/2 over |1 + T(2f)| and b3 A^2/4 over |1 + T(3f)|,
# with T = beta a0/(1 + jf/p1) for one pole, and A the output's amplitude.
proc loop_gain {a0 p1 f} {
    set real [expr {$::beta * $a0 / (1 + ($f / $p1) ** 2)}]
    set imaginary [expr {-$real * $f / $p1}]
    expr {hypot(1 + $real, $imaginary)}
}

# harmonic of the map's term at 200 kHz, as {status measured expected} in dBc
proc level_harmonic {name b2 b3} {
    set p [params model_one_pole.txt]
    dict set p a0 1e4
    dict set p p1_hz 1e3
    dict set p b2_per_v $b2
    dict set p b3_per_v2 $b3
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    dict for {key value} $p {
        puts $channel "$key $value"
    }
    close $channel
    set record [file join $::scratch ${name}_sine.txt]
    lassign [simulate +params=$path +mode=sine +freq=200e3 +record=$record] status output
    set freq [dict get [figures $output] frequency_hz]
    set measured [thd::measure $record $freq]
    set amplitude [dict get $measured amplitude]
    if {$b2 != 0} {
        set expected [expr {20 * log10($b2 * $amplitude / 2 / [loop_gain 1e4 1e3 [expr {2 * $freq}]])}]
        return [list $status [dict get $measured hd2_db] $expected]
    }
    set expected [expr {20 * log10($b3 * $amplitude ** 2 / 4 / [loop_gain 1e4 1e3 [expr {3 * $freq}]])}]
    list $status [dict get $measured hd3_db] $expected
}

test level-1 {second harmonic of the output stage's map under the loop gain} -body {
    lassign [level_harmonic level_b2 0.01 0] status measured expected
    list $status [expr {$measured - $expected}]
} -match near -result {{0 0} {0 0.05}}

# b3 is kept small, because the term also lifts the fundamental and the loop then takes
# x1 below the output's amplitude, by 0.15 % here and by 1.5 % at ten times the value
test level-2 {third harmonic of the output stage's map under the loop gain} -body {
    lassign [level_harmonic level_b3 0 0.002] status measured expected
    list $status [expr {$measured - $expected}]
} -match near -result {{0 0} {0 0.1}}

# sine

test sine-1 {sine record is read at exactly the reported frequency} -body {
    set record [file join $scratch sine.txt]
    lassign [simulate +params=[case model_typical.txt] +mode=sine +freq=2e6 +record=$record] status output
    set figures [figures $output]
    set freq [dict get $figures frequency_hz]
    set samples [dict get $figures samples_per_period]
    set periods [dict get $figures record_periods]
    set steps [expr {$samples * [dict get $figures steps_per_sample]}]
    set measured [thd::measure $record $freq]
    list $status \
        [expr {$freq * $steps * [dict get $figures time_step_s]}] \
        [expr {[llength [read_rows $record]] - $samples * $periods - 1}] \
        [dict get $measured gain] \
        [catch {thd::measure $record 2e6}]
} -match near -result {{0 0} {1 1e-12} {0 0} {1 0.01} {1 0}}

# sweep script

proc sweep {args} {
    if {$::build_failure ne ""} {
        error "the model did not build: $::build_failure"
    }
    set script [file join $::root model thd_sweep.tcl]
    set status [catch {exec [info nameofexecutable] $script -sim $::image {*}$args 2>@1} output options]
    if {$status != 0 && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "the sweep did not run: $output"
    }
    list $status $output
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test sweep-1 {one point measured and written into the table} -body {
    set table [file join $scratch sweep_one.rst]
    lassign [sweep -params [case model_typical.txt] -corner tt -run "test run" -out $table \
        -work [file join $scratch sweep_one] -start 2e6 -points 1 -extra {}] status output
    set text [read_text $table]
    list $status \
        [regexp {\n   \* - 2000\.0000\n     - -\d+\.\d\d\n     - -\d+\.\d\d\n     - -\d+\.\d\d\n     - 0\.99\d+\n     -\n} $text] \
        [regexp {\n   \* - run\n     - test run\n} $text] \
        [regexp {\n   \* - a0\n     - 92000\n} $text]
} -result {0 1 1 1}

# the table's note is cut to a length that a long path fills, so the reason is read from the logs
test sweep-2 {failed points are written as failed, and the sweep exits non-zero} -body {
    set table [file join $scratch sweep_failed.rst]
    set work [file join $scratch sweep_failed]
    lassign [sweep -params [case model_missing.txt] -corner tt -run "test run" -out $table -work $work] status output
    set text [read_text $table]
    set logs [glob -nocomplain -directory $work thd_*.log]
    set named [llength [lsearch -all [lmap log $logs {read_text $log}] "*parameter z_hz is missing*"]]
    list $status [regexp -all {\n     - failed\n} $text] [llength $logs] $named
} -result {1 14 14 14}

# refusals

# status, whether the message names the problem and the place, and whether no figure was printed
proc refusal {name words} {
    set path [case $name]
    lassign [simulate +params=$path +mode=step +record=[file join $::scratch refused.txt]] status output
    set named 1
    foreach word [list $path {*}$words] {
        if {[string first $word $output] < 0} {
            set named 0
        }
    }
    list [expr {$status != 0}] $named [expr {[string first = $output] < 0}]
}

test refuse-1 {missing parameter file} -body {
    refusal model_nothere.txt {"cannot open"}
} -result {1 1 1}

test refuse-2 {missing parameter} -body {
    refusal model_missing.txt {"parameter z_hz is missing"}
} -result {1 1 1}

test refuse-3 {repeated parameter} -body {
    refusal model_repeated.txt {"line 5:" "a0 repeated" "line 4"}
} -result {1 1 1}

test refuse-4 {unknown parameter} -body {
    refusal model_unknown.txt {"line 5:" "unknown parameter 'gain_db'"}
} -result {1 1 1}

test refuse-5 {garbled value} -body {
    refusal model_garbled.txt {"line 5:" "'7O0'" "not a finite number"}
} -result {1 1 1}

test refuse-6 {unknown mode and a sine without its frequency} -body {
    set record [file join $scratch refused.txt]
    lmap run [list +mode=ramp +mode=sine] {
        lassign [simulate +params=[case model_typical.txt] $run +record=$record] status output
        list [expr {$status != 0}] [regexp {unknown mode|\+freq= is missing} $output]
    }
} -result {{1 1} {1 1}}

file delete -force $scratch
cleanupTests
