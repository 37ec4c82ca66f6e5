package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas fit.tcl]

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

close [file tempfile scratch kenab_distortion]
file delete $scratch
file mkdir $scratch

proc pick {figures keys} {
    lmap key $keys {dict get $figures $key}
}

proc write_rows {name rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format "% .10e" $value}] "  "]
    }
    close $channel
    return $path
}

# output levels

# rows of the level deck's record, {freq level freq real imaginary}, for a gain of
# scale (1 + k1 u + k2 u^2 + k3 u^3 + k4 u^4) at each level, its phase turned with frequency
proc level_record {name centre shifts coefficients} {
    lassign $coefficients k1 k2 k3 k4
    set rows {}
    foreach shift $shifts {
        foreach f {2e5 6.32455532e5 2e6} scale {150 48 15} {
            set gain [expr {$scale * (1 + $k1 * $shift + $k2 * $shift ** 2 + $k3 * $shift ** 3 + $k4 * $shift ** 4)}]
            set angle [expr {-1.5 - $f * 1e-8}]
            lappend rows [list $f [expr {$centre + $shift}] $f [expr {$gain * cos($angle)}] [expr {$gain * sin($angle)}]]
        }
    }
    write_rows $name $rows
}

test level-1 {the terms give a 1 V sine the harmonics of the gain's quartic} -body {
    set path [level_record levels.txt 1.65 {-1 -0.5 0 0.5 1} {2e-3 -1e-3 -1.2e-3 -2e-3}]
    pick [fit::level $path -centre 1.65] {b2_per_v b3_per_v2 amplitude_v frequencies}
} -match near -result {{7e-4 1e-9} {-8.333333e-4 1e-9} {1 1e-12} {3 0}}

test level-2 {the centre defaults to the mean level, and the amplitude scales the quartic's share} -body {
    set path [level_record levels_wide.txt 1.5 {-1.2 -0.6 0 0.6 1.2} {2e-3 -1e-3 -1.2e-3 -2e-3}]
    pick [fit::level $path] {b2_per_v b3_per_v2 amplitude_v}
} -match near -result {{5.68e-4 1e-9} {-1.053333e-3 1e-9} {1.2 1e-12}}

# The gain that the map u + b2 u^2 + b3 u^3 gives at each output level is its slope
# there, so the level fit of those gains must give b2 and b3 back, to within terms of
# the order of b2 and b3 themselves.
test level-3 {the terms of a map come back from the gains it gives} -body {
    set b2 1.2e-3
    set b3 -0.9e-3
    set rows {}
    foreach shift {-1 -0.5 0 0.5 1} {
        set x [fit::unbend $shift $b2 $b3]
        set gain [expr {30 * (1 + 2 * $b2 * $x + 3 * $b3 * $x ** 2)}]
        lappend rows [list 1e6 [expr {1.65 + $shift}] 1e6 0.0 [expr {-$gain}]]
    }
    set fitted [fit::level [write_rows map_levels.txt $rows] -centre 1.65]
    list [expr {[dict get $fitted b2_per_v] / $b2}] [expr {[dict get $fitted b3_per_v2] / $b3}]
} -match near -result {{1 5e-3} {1 5e-3}}

test level-4 {four levels cannot hold the quartic} -body {
    set path [level_record four_levels.txt 1.65 {-1 -0.5 0.5 1} {2e-3 0 0 0}]
    list [catch {fit::level $path} message] [string match "*4 levels at 200000 Hz, the level terms need five*" $message]
} -result {1 1}

test level-5 {every level at the centre, and bad records and options} -body {
    set flat [level_record flat_levels.txt 1.65 {0 0 0 0 0} {0 0 0 0}]
    set short [write_rows short_levels.txt {{1e6 1.65 1e6 1.0}}]
    list [catch {fit::level $flat -centre 1.65} message] [string match "*every level lies at the centre*" $message] \
        [catch {fit::level $short}] [catch {fit::level $flat -middle 1.65}]
} -result {1 1 1 1}

test unbend-1 {the map's inverse} -body {
    set x [fit::unbend 0.8 2e-3 -3e-3]
    expr {$x + $x * $x * (2e-3 - 3e-3 * $x)}
} -match near -result {{0.8 1e-12}}

# knee

set pi [expr {acos(-1.0)}]

# A record of output ramps of 1.6 V, up and down at each rate in turn with a 10 ns turn
# between them, and vid on each steady ramp as the knee law asks for its rate. The turns
# carry a transient of vid that the fit must leave out.
proc ramp_record {name parameters rates rise fall gain} {
    foreach key {vmid a0 p1_hz a3_per_v2 slew_rise_v_per_us slew_fall_v_per_us} {
        set $key [dict get $parameters $key]
    }
    set rows {}
    set t 0.0
    set dt 0.5e-9
    set out [expr {$vmid - 0.8}]
    for {set k 0} {$k < 100} {incr k} {
        lappend rows [list $t $out $t 0.0]
        set t [expr {$t + $dt}]
    }
    foreach rate $rates {
        foreach direction {1 -1} {
            set slope [expr {$direction * $rate}]
            set slew [expr {$direction > 0 ? $slew_rise_v_per_us : $slew_fall_v_per_us}]
            set order [expr {$direction > 0 ? $rise : $fall}]
            set share [expr {double($rate) / $slew}]
            set drive [expr {$gain * $slope * (1 - $share ** $order) ** (-1.0 / $order)}]
            set steps [expr {round(1.6 / $rate * 1e-6 / $dt)}]
            for {set k 0} {$k < $steps} {incr k} {
                set x1 [expr {$out - $vmid}]
                set vid [expr {($drive * 1e6 / (2 * $::pi * $p1_hz) + $x1 - $a3_per_v2 * $x1 ** 3) / $a0}]
                if {$k < 20} {
                    set vid [expr {$vid * (1 - 0.5 * exp(-$k / 4.0))}]
                }
                lappend rows [list $t $out $t $vid]
                set t [expr {$t + $dt}]
                set out [expr {$out + $slope * 1e6 * $dt}]
            }
        }
    }
    write_rows $name $rows
}

set knee_parameters [dict create vmid 1.65 a0 1.2e5 p1_hz 480 a3_per_v2 -0.02 \
    slew_rise_v_per_us 46 slew_fall_v_per_us 33 b2_per_v 0 b3_per_v2 0]

test ramps-1 {the steady part of each ramp, turns and their transients left out} -body {
    set path [ramp_record ramps.txt $knee_parameters {4 8 12} 3 3 1]
    set ramps [fit::ramps $path]
    list [llength $ramps] {*}[lmap ramp $ramps {lindex $ramp 0}]
} -match near -result {{6 0} {4 1e-9} {-4 1e-9} {8 1e-9} {-8 1e-9} {12 1e-9} {-12 1e-9}}

test knee-1 {orders and gain of a record made by the knee law come back} -body {
    set path [ramp_record ramps_law.txt $knee_parameters {4 8 12 16} 2.6 3.4 1.008]
    pick [fit::knee $path $knee_parameters] {knee_rise knee_fall knee_gain knee_miss_pct ramps}
} -match near -result {{2.6 0.002} {3.4 0.002} {1.008 1e-5} {0 1e-3} {8 0}}

test knee-2 {a softer falling knee, and the output stage's map taken out of the rates} -body {
    set parameters [dict merge $knee_parameters {b2_per_v 1.2e-3 b3_per_v2 -0.9e-3}]
    set rows {}
    set channel [open [ramp_record ramps_soft.txt $knee_parameters {4 8 12} 2.5 2.0 0.995] r]
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line t out - vid
        # the same x1 ramp seen through the map
        set x1 [expr {$out - 1.65}]
        lappend rows [list $t [expr {1.65 + $x1 + $x1 * $x1 * (1.2e-3 - 0.9e-3 * $x1)}] $t $vid]
    }
    close $channel
    pick [fit::knee [write_rows ramps_bent.txt $rows] $parameters] {knee_rise knee_fall knee_gain}
} -match near -result {{2.5 0.01} {2.0 0.01} {0.995 2e-4}}

test knee-3 {a ramp beyond the slew, and too few ramps on an edge} -body {
    set fast [ramp_record ramps_fast.txt [dict merge $knee_parameters {slew_rise_v_per_us 50 slew_fall_v_per_us 50}] {4 40} 3 3 1]
    set one [ramp_record ramps_one.txt $knee_parameters {4} 3 3 1]
    list [catch {fit::knee $fast $knee_parameters} message] [string match "*ramp at -40 V/us*beyond the fall slew*" $message] \
        [catch {fit::knee $one $knee_parameters} message] [string match "*1 steady ramps on the rise edge*" $message]
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
