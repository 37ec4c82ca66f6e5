# The records of thd.test in this directory (the .txt files without a prefix of their own) are typed out by this script.
# rc.cir is run by the ngspice test of thd.test, which makes its record afresh each time.
# Run it as: tclsh tests/cases/make_cases.tcl

set directory [file dirname [file normalize [info script]]]
set freq 200e3
set points 160
set start 10e-6
set pi [expr {acos(-1.0)}]

# same layout as ngspice wrdata, text fields are written as they are
proc write_record {name rows} {
    set channel [open [file join $::directory $name] w]
    foreach row $rows {
        set line ""
        foreach value $row {
            if {[string is double -strict $value]} {
                append line [format "% .8e " $value]
            } else {
                append line " $value "
            }
        }
        puts $channel $line
    }
    close $channel
}

# tones are {order amplitude phase}, order in multiples of freq
proc signal {t offset tones} {
    set value $offset
    foreach tone $tones {
        lassign $tone order amplitude phase
        set value [expr {$value + $amplitude * sin(2 * $::pi * $order * $::freq * $t + $phase)}]
    }
    return $value
}

# periods may be fractional, the last row repeats the phase of the first
proc sample_times {periods} {
    set step [expr {1.0 / ($::freq * $::points)}]
    set count [expr {round($periods * $::points)}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$::start + $index * $step}]
    }
    return $times
}

proc tone_record {name periods offset tones} {
    set rows {}
    foreach t [sample_times $periods] {
        lappend rows [list $t [signal $t $offset $tones]]
    }
    write_record $name $rows
}

proc pair_record {name out_offset out_tones ref_offset ref_tones {ref_shift 0.0}} {
    set rows {}
    foreach t [sample_times 4] {
        lappend rows [list $t [signal $t $out_offset $out_tones] \
            [expr {$t + $ref_shift}] [signal $t $ref_offset $ref_tones]]
    }
    write_record $name $rows
}

# distortion
tone_record harmonics.txt 4 1.65 {{1 1.0 0.3} {2 1e-3 1.1} {3 3e-4 -0.7} {5 1e-4 2.0}}
tone_record swapped.txt 4 1.65 {{1 1.0 0.3} {2 3e-4 -0.7} {3 1e-3 1.1} {5 1e-4 2.0}}
tone_record bin11.txt 4 1.65 {{1 1.0 0.2} {3 1e-3 0.5} {11 1e-2 1.3}}
tone_record interharmonic.txt 4 1.65 {{1 1.0 0.4} {2 1e-3 -1.2} {0.75 1e-2 0.9} {2.5 1e-2 0.1}}

# every harmonic from 2 to 10 at its own level
set tones {{1 1.0 0.3}}
foreach order {2 3 4 5 6 7 8 9 10} amplitude {1e-3 6e-4 4e-4 2.5e-4 1.6e-4 1e-4 6e-5 4e-5 2.5e-5} {
    lappend tones [list $order $amplitude [expr {0.7 * $order}]]
}
tone_record all_harmonics.txt 4 1.65 $tones

# gain, output inverted
set driver {{1 -1.0 0.3} {2 1e-3 0.8}}
set source {{1 1.1 0.3}}
pair_record gain.txt 1.65 $driver 0.9 $source
pair_record gain_swapped.txt 0.9 $source 1.65 $driver
pair_record grid.txt 1.65 $driver 0.9 $source [expr {0.5 / ($freq * $points)}]

# an inverted output lagging by 60 deg, and an output that is not inverted
pair_record gain_lagging.txt 1.65 {{1 -1.0 -0.747}} 0.9 $source
pair_record gain_noninverting.txt 1.65 {{1 1.0 0.3}} 0.9 $source

# records that must be refused
tone_record fractional.txt 5.5 1.65 {{1 1.0 0.3}}
tone_record flat.txt 4 1.65 {}
tone_record short.txt [expr {20.0 / $points}] 1.65 {{1 1.0 0.3}}
close [open [file join $directory empty.txt] w]

set rows {}
foreach t [sample_times 4] {
    lappend rows [list $t [signal $t 1.65 {{1 1.0 0.3}}]]
}
set garbled $rows
lset garbled 200 1 1.6x
write_record garbled.txt $garbled

set ragged $rows
lset ragged 300 [lrange [lindex $ragged 300] 0 0]
write_record ragged.txt $ragged

# alternate short and long steps with the same mean, as an unlinearized record
set step [expr {1.0 / ($freq * $points)}]
set rows {}
foreach t [sample_times 4] {
    set index [llength $rows]
    if {$index % 2 == 1} {
        set t [expr {$t + 0.2 * $step}]
    }
    lappend rows [list $t [signal $t 1.65 {{1 1.0 0.3}}]]
}
write_record nonuniform.txt $rows
