package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas fit.tcl]
set cases [file join $root tests cases]
source $script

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

proc share {target fraction} {
    list $target [expr {abs($target) * $fraction}]
}

proc pick {figures keys} {
    lmap key $keys {dict get $figures $key}
}

# runs fit.tcl in its own process, returns the exit status and the output
proc run_fit {args} {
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

# status, whether the words are in the message, whether the output is free of =
proc refusal {words args} {
    lassign [run_fit {*}$args] status output
    list $status [string match -nocase *$words* $output] [expr {[string first = $output] < 0}]
}

# figure names and values of a child's output, every line parsed
proc figure_lines {output} {
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# |A0 (1 + jf/z) / ((1 + jf/p1)(1 + jf/p2))| = 1 by bisection on log frequency
proc unity_frequency {a0 p1 p2 z} {
    set low 1.0
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set gain [expr {$a0 * hypot(1, $middle / $z) / (hypot(1, $middle / $p1) * hypot(1, $middle / $p2))}]
        if {$gain >= 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

set pi [expr {acos(-1.0)}]
set beta [expr {11.0 / 21.0}]

# open loop

test open-1 {two poles and a left-half-plane zero come back} -body {
    pick [fit::open_loop [case ac_lhp.txt]] {a0 p1_hz p2_hz z_hz ugf_hz}
} -match near -result [list [share 1e5 0.001] [share 700 0.001] [share 150e6 0.001] [share 400e6 0.001] \
    [share [unity_frequency 1e5 700 150e6 400e6] 0.001]]

test open-2 {a right-half-plane zero comes back negative} -body {
    pick [fit::open_loop [case ac_rhp.txt]] {a0 p1_hz p2_hz z_hz ugf_hz}
} -match near -result [list [share 1e5 0.001] [share 700 0.001] [share 150e6 0.001] [share -400e6 0.001] \
    [share [unity_frequency 1e5 700 150e6 -400e6] 0.001]]

test open-3 {gain in dB and the phase residual of an exact model} -body {
    set figures [fit::open_loop [case ac_lhp.txt]]
    list [dict get $figures a0_db] [expr {[dict get $figures fit_rms_deg] < 0.01}]
} -match near -result {{100.0 0.01} 1}

test open-4 {without a zero the zero lands far above the second pole} -body {
    set figures [fit::open_loop [case ac_two_pole.txt]]
    list {*}[pick $figures {a0 p1_hz p2_hz}] [expr {abs([dict get $figures z_hz]) > 1000 * [dict get $figures p2_hz]}]
} -match near -result [list [share 1e5 0.001] [share 1000 0.001] [share 100e6 0.001] 1]

test open-5 {narrower bands and a higher floor give the same model} -body {
    pick [fit::open_loop [case ac_rhp.txt] -floor 1000 -band {0.5 2}] {a0 p1_hz p2_hz z_hz}
} -match near -result [list [share 1e5 0.001] [share 700 0.001] [share 150e6 0.001] [share -400e6 0.001]]

test open-6 {a record that stops before unity gain} -body {
    fit::open_loop [case ac_truncated.txt]
} -returnCodes error -match glob -result {*never crosses 1*}

test open-7 {a record that starts below the floor} -body {
    fit::open_loop [case ac_high_start.txt]
} -returnCodes error -match glob -result {*0 points with |A| of at least 100*}

test open-8 {a second pole in the right half plane} -body {
    fit::open_loop [case ac_unstable.txt]
} -returnCodes error -match glob -result {*second pole comes out non-positive*}

test open-9 {a record whose sign was not turned} -body {
    fit::open_loop [case ac_unturned.txt]
} -returnCodes error -match glob -result {*A0 comes out negative*}

test open-10 {a band with too few points} -body {
    fit::open_loop [case ac_lhp.txt] -band {1 1.05}
} -returnCodes error -match glob -result {*1 points from*need 5*}

test open-11 {a step record is not an open-loop record} -body {
    fit::open_loop [case step_tau5.txt]
} -returnCodes error -match glob -result {*expected 3 columns, found 4*}

test open-12 {bad options} -body {
    lmap options {{-floor 0.5} {-floor abc} {-band {3 1}} {-band 1} {-gain 100} {-floor}} {
        catch {fit::open_loop [case ac_lhp.txt] {*}$options}
    }
} -result {1 1 1 1 1 1}

# phase margin

# crossover of K/((1 + jf/p1)(1 + jf/p2)) from the quadratic in f^2
proc two_pole_crossover {gain p1 p2} {
    set a [expr {1.0 / ($p1 * $p2) ** 2}]
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set c [expr {1 - $gain ** 2}]
    expr {sqrt((-$b + sqrt($b ** 2 - 4 * $a * $c)) / (2 * $a))}
}

test margin-1 {two-pole loop against the closed form} -body {
    pick [fit::phase_margin 1e5 700 150e6 Inf $beta] {crossover_hz pm_deg}
} -match near -result [apply {{beta} {
    set crossover [two_pole_crossover [expr {$beta * 1e5}] 700 150e6]
    set margin [expr {180 - (atan($crossover / 700) + atan($crossover / 150e6)) * 180 / acos(-1.0)}]
    list [share $crossover 1e-9] [list $margin 1e-6]
}} $beta]

test margin-2 {a zero of either sign leaves the crossover, and the right-half-plane one costs 2*atan(fc/|z|)} -body {
    set lhp [fit::phase_margin 1e5 700 150e6 400e6 $beta]
    set rhp [fit::phase_margin 1e5 700 150e6 -400e6 $beta]
    set crossover [dict get $lhp crossover_hz]
    list [expr {[dict get $rhp crossover_hz] / $crossover}] \
        [expr {[dict get $lhp pm_deg] - [dict get $rhp pm_deg] - 2 * atan($crossover / 400e6) * 180 / $pi}]
} -match near -result {{1.0 1e-12} {0.0 1e-9}}

test margin-3 {loop gain is 1 at the crossover found} -body {
    set crossover [dict get [fit::phase_margin 1e5 700 150e6 -400e6 $beta] crossover_hz]
    expr {$beta * 1e5 * hypot(1, $crossover / 400e6) / (hypot(1, $crossover / 700) * hypot(1, $crossover / 150e6))}
} -match near -result {{1.0 1e-9}}

test margin-4 {a loop gain that never reaches 1} -body {
    fit::phase_margin 1.5 700 150e6 400e6 0.5
} -returnCodes error -match glob -result {*never crosses unity*}

test margin-5 {bad arguments} -body {
    lmap arguments {{1e5 700 0 400e6 0.5} {1e5 700 150e6 0 0.5} {1e5 700 150e6 400e6 -1} {1e5 abc 150e6 400e6 0.5} {1e5 700 150e6 NaN 0.5}} {
        catch {fit::phase_margin {*}$arguments}
    }
} -result {1 1 1 1 1}

test margin-6 {margin of the fitted model against the true one} -body {
    lassign [run_fit open-loop [case ac_rhp.txt] -beta $beta] status output
    list $status [dict get [figure_lines $output] pm_deg]
} -match near -result [list 0 [list [dict get [fit::phase_margin 1e5 700 150e6 -400e6 $beta] pm_deg] 0.05]]

# slew

test slew-1 {40 V/us up and 60 V/us down on an uneven grid} -body {
    pick [fit::slew [case ramp_rise_first.txt]] {slew_rise_v_per_us slew_fall_v_per_us}
} -match near -result [list [share 40 1e-6] [share 60 1e-6]]

test slew-2 {25 V/us down first and 80 V/us up} -body {
    pick [fit::slew [case ramp_fall_first.txt]] {slew_rise_v_per_us slew_fall_v_per_us}
} -match near -result [list [share 80 1e-6] [share 25 1e-6]]

test slew-3 {a 50 ns window is longer than either 1 V ramp} -body {
    pick [fit::slew [case ramp_rise_first.txt] -window 50e-9] {slew_rise_v_per_us slew_fall_v_per_us}
} -match near -result [list [share 20 1e-6] [share 20 1e-6]]

# largest change over 2 ns of a 1 V first-order response behind a 1 ns input
# ramp, in V/us, from the closed form on a 1 ps grid
proc first_order_slew {tau} {
    set largest 0.0
    for {set index 0} {$index <= 20000} {incr index} {
        set s [expr {$index * 1e-3}]
        set largest [expr {max($largest, [first_order [expr {$s + 2.0}] $tau] - [first_order $s $tau])}]
    }
    expr {$largest / 2e-9 * 1e-6}
}

proc first_order {s tau} {
    if {$s <= 1.0} {
        return [expr {$s - $tau * (1 - exp(-$s / $tau))}]
    }
    expr {1 - $tau * (exp(1.0 / $tau) - 1) * exp(-$s / $tau)}
}

test slew-4 {steepest 2 ns of first-order steps of 5 ns up and 7 ns down} -body {
    pick [fit::slew [case step_rise_first.txt]] {slew_rise_v_per_us slew_fall_v_per_us}
} -match near -result [list [share [first_order_slew 5.0] 0.005] [share [first_order_slew 7.0] 0.005]]

test slew-5 {an output that never falls} -body {
    fit::slew [case ramp_rise_only.txt]
} -returnCodes error -match glob -result {*no falling output movement*}

test slew-6 {a single rising step} -body {
    fit::slew [case step_tau5.txt]
} -returnCodes error -match glob -result {*no falling output movement*}

test slew-7 {a window longer than the record} -body {
    fit::slew [case ramp_rise_first.txt] -window 1e-6
} -returnCodes error -match glob -result {*shorter than the slew window*}

test slew-8 {bad records and options} -body {
    lmap arguments [list [list [case step_garbled.txt]] [list [case missing.txt]] \
        [list [case ramp_rise_first.txt] -window 0] [list [case ramp_rise_first.txt] -window abc]] {
        catch {fit::slew {*}$arguments}
    }
} -result {1 1 1 1}

# 20 % to 80 % slope

test slope-1 {40 V/us up and 60 V/us down on an uneven grid} -body {
    lmap window {{0 90e-9} {95e-9 199e-9}} {
        dict get [fit::slope [case ramp_rise_first.txt] -window $window] slope_v_per_us
    }
} -match near -result [list [share 40 1e-6] [share 60 1e-6]]

# after the 1 ns ramp a first-order edge is an exponential, which passes 20 % to 80 % in tau ln 4
test slope-2 {first-order steps of 5 ns up and 7 ns down} -body {
    lmap window {{1.9e-6 3.9e-6} {3.9e-6 6e-6}} {
        dict get [fit::slope [case step_rise_first.txt] -window $window] slope_v_per_us
    }
} -match near -result [list [share [expr {0.6 / (5e-9 * log(4)) * 1e-6}] 0.002] \
    [share [expr {0.6 / (7e-9 * log(4)) * 1e-6}] 0.002]]

test slope-3 {a window outside the record, an output that stands still, bad shares} -body {
    list \
        [catch {fit::slope [case ramp_rise_first.txt] -window {0 1e-6}} message] \
        [string match *outside* $message] \
        [catch {fit::slope [case ramp_rise_first.txt] -window {40e-9 90e-9}} message] \
        [string match *moves* $message] \
        [catch {fit::slope [case ramp_rise_first.txt] -window {0 90e-9} -shares {0.8 0.2}}]
} -result {1 1 1 1 1}

# DC transfer

test cubic-1 {coefficients of a known polynomial about the mean output} -body {
    pick [fit::cubic [case dc_poly.txt]] {centre_v c0_v c1 c2_per_v c3_per_v2 a0_dc a3_per_v2}
} -match near -result [list {1.65 1e-12} [share 2e-4 1e-9] [share 1e-5 1e-9] [share -4e-7 1e-9] \
    [share 3e-6 1e-9] [share 1e5 1e-9] [share -0.3 1e-9]]

test cubic-2 {the same polynomial about 1.5 V} -body {
    pick [fit::cubic [case dc_poly.txt] -centre 1.5] {centre_v c0_v c1 c2_per_v c3_per_v2}
} -match near -result [apply {{} {
    # vid = sum c_k (u + d)^k, u measured from 1.5 V and d = -0.15 V
    lassign {2e-4 1e-5 -4e-7 3e-6} c0 c1 c2 c3
    set d -0.15
    list {1.5 1e-12} \
        [share [expr {$c0 + $c1 * $d + $c2 * $d ** 2 + $c3 * $d ** 3}] 1e-9] \
        [share [expr {$c1 + 2 * $c2 * $d + 3 * $c3 * $d ** 2}] 1e-9] \
        [share [expr {$c2 + 3 * $c3 * $d}] 1e-9] \
        [share $c3 1e-9]
}}]

test cubic-3 {a compressing output gives a negative a3} -body {
    pick [fit::cubic [case dc_compressive.txt]] {a0_dc a3_per_v2}
} -match near -result [list [share 1e5 0.001] [share -0.01 0.05]]

test cubic-4 {seven points} -body {
    fit::cubic [case dc_short.txt]
} -returnCodes error -match glob -result {*7 points, the cubic fit needs at least 8*}

test cubic-5 {an output span of 0.15 V} -body {
    fit::cubic [case dc_narrow.txt]
} -returnCodes error -match glob -result {*spans 0.15 V*}

test cubic-6 {three output levels cannot hold a cubic} -body {
    fit::cubic [case dc_singular.txt]
} -returnCodes error -match glob -result {*singular system*}

test cubic-7 {an output that falls with vid} -body {
    fit::cubic [case dc_falling.txt]
} -returnCodes error -match glob -result {*linear term comes out*}

test cubic-8 {bad records and options} -body {
    lmap arguments [list [list [case ac_lhp.txt]] [list [case step_garbled.txt]] [list [case step_empty.txt]] \
        [list [case dc_poly.txt] -centre abc] [list [case dc_poly.txt] -center 1.65]] {
        catch {fit::cubic {*}$arguments}
    }
} -result {1 1 1 1 1}

# whole script

test script-1 {open-loop figures from a child process} -body {
    lassign [run_fit open-loop [case ac_lhp.txt]] status output
    set figures [figure_lines $output]
    list $status [dict keys $figures] {*}[pick $figures {p2_hz z_hz}]
} -match near -result [list 0 {a0 a0_db p1_hz p2_hz z_hz ugf_hz fit_rms_deg} [share 150e6 0.001] [share 400e6 0.001]]

test script-2 {open-loop with bands and a feedback factor} -body {
    lassign [run_fit open-loop [case ac_lhp.txt] -band 0.2 2 -floor 300 -beta $beta] status output
    list $status [dict keys [figure_lines $output]]
} -result {0 {a0 a0_db p1_hz p2_hz z_hz ugf_hz fit_rms_deg crossover_hz pm_deg}}

test script-3 {phase-margin, slew and cubic} -body {
    lassign [run_fit phase-margin 1e5 700 150e6 Inf $beta] margin_status margin
    lassign [run_fit slew [case ramp_fall_first.txt] -window 2e-9] slew_status slew
    lassign [run_fit cubic [case dc_poly.txt] -centre 1.65] cubic_status cubic
    list $margin_status [expr {[dict keys [figure_lines $margin]] eq {crossover_hz pm_deg}}] \
        $slew_status [dict get [figure_lines $slew] slew_fall_v_per_us] \
        $cubic_status [dict get [figure_lines $cubic] a3_per_v2]
} -match near -result {0 1 0 {25 1e-4} 0 {-0.3 1e-6}}

test refuse-1 {bad records for every command} -body {
    list [refusal "never crosses 1" open-loop [case ac_truncated.txt]] \
        [refusal "not a finite number" slew [case step_garbled.txt]] \
        [refusal "no data" cubic [case step_empty.txt]] \
        [refusal "does not exist" open-loop [case missing.txt]] \
        [refusal "singular" cubic [case dc_singular.txt]]
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test refuse-2 {usage errors} -body {
    list [refusal "unknown command" settle [case step_tau5.txt]] \
        [refusal "usage"] \
        [refusal "needs a record" slew] \
        [refusal "five numbers" phase-margin 1e5 700] \
        [refusal "never crosses unity" phase-margin 1 700 150e6 Inf 0.5]
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test refuse-3 {equals signs in the path are kept out of the message} -setup {
    close [file tempfile temporary]
    set path [file join [file dirname $temporary] fit=[file tail $temporary]]
    file rename $temporary $path
} -body {
    refusal "no data" open-loop $path
} -cleanup {
    file delete $path
} -result {1 1 1}

# ngspice records

# records are made afresh from the decks, so that no simulator output is kept in the tree
proc ngspice_records {deck args} {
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
    lmap record $args {file join $folder $record}
}

test ngspice-1 {open loop of controlled sources, complex vectors as wrdata writes them} -body {
    lassign [ngspice_records open_loop.cir open_loop_lhp.txt open_loop_rhp.txt] lhp rhp
    concat [pick [fit::open_loop $lhp] {a0 p1_hz p2_hz z_hz}] [pick [fit::open_loop $rhp] {z_hz}]
} -cleanup {
    file delete -force [file dirname $lhp]
} -match near -result [list [share 1e5 0.001] [share 700 0.001] [share 150e6 0.001] [share 400e6 0.001] [share -400e6 0.001]]

test ngspice-2 {slew of a 1.1 V step into a 5 ns pole from raw transient points} -body {
    lassign [ngspice_records step_rc.cir step_rc.txt] record
    pick [fit::slew $record] {slew_rise_v_per_us slew_fall_v_per_us}
} -cleanup {
    file delete -force [file dirname $record]
} -match near -result [list [share [expr {1.1 * [first_order_slew 5.0]}] 0.005] [share [expr {1.1 * [first_order_slew 5.0]}] 0.005]]

cleanupTests
