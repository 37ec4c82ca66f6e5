source [file join [file dirname [file dirname [file normalize [info script]]]] meas record.tcl]

namespace eval plots {
    variable pi [expr {acos(-1.0)}]
    variable cell kenab_core
    variable width 640

    # the step testbench's rising input edge at its 50 % point, and the window of its end level
    variable rising_edge 1.0005e-6
    variable end_window {1.9e-6 2.0e-6}
    variable step_window {-10e-9 80e-9}
    variable settle_band 1e-3

    variable thd_limit -66.0
    variable quiescent_limit 1200.0

    variable single_keys {loop step offset model_step thd_model}
    variable repeated_keys {thd idle}
    variable optional_keys {model_step thd_model}
}

# reading

proc plots::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open $what $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$what $path is empty"
    }
    return $text
}

# a number as a deck writes it, with its scale suffix
proc plots::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa letters]} {
        error "'$text' is not a number"
    }
    set letters [string tolower $letters]
    if {[string match meg* $letters]} {
        set scale 1e6
    } elseif {$letters eq ""} {
        set scale 1.0
    } else {
        set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
        set letter [string index $letters 0]
        if {![dict exists $scales $letter]} {
            error "'$text' is not a number"
        }
        set scale [dict get $scales $letter]
    }
    expr {double($mantissa) * $scale}
}

# A parameter set several times takes its last value, as in ngspice. The
# sign-off tool repeats a run's own parameters at the end of the deck.
proc plots::deck_parameter {path name} {
    set value ""
    foreach line [split [read_text $path deck] \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {-> key word} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\S+)} $assignments] {
            if {[string equal -nocase $key $name]} {
                set value $word
            }
        }
    }
    if {$value eq ""} {
        error "$path sets no parameter $name"
    }
    if {[catch {spice_number $value} message]} {
        error "$path: parameter $name is $message"
    }
    return [spice_number $value]
}

# a figure that a run printed as "name = number", exactly once
proc plots::figure {path name} {
    set text [read_text $path log]
    set found [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S*)" $text]
    if {[llength $found] == 0} {
        error "$path: no figure $name, so the run did not measure it"
    }
    if {[llength $found] > 2} {
        error "$path: $name is printed more than once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || ![record::finite $value]} {
        error "$path: $name is '$value', not a finite number"
    }
    expr {double($value)}
}

# corner and conditions from the title line that the sign-off tool gives a run's deck
proc plots::run_title {deck} {
    set title [lindex [split [read_text $deck deck] \n] 0]
    if {![regexp {^\*\s*run at\s+([^,]+),\s*(.+?)\s*$} $title -> corner conditions]} {
        error "$deck: the title line names no corner ($title)"
    }
    return "$corner ($conditions)"
}

# where a run's figures come from, and when and under which conditions it was made
proc plots::run_info {folder record command} {
    variable cell

    set deck [file join $folder run.sp]
    set conditions [run_title $deck]
    set netlist [file join $folder cells.spice]
    set text [read_text $netlist netlist]
    if {[regexp -line "^\\*\\s*$cell, extracted by" $text]} {
        set source "extracted $cell"
    } elseif {[regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
        set source "schematic $cell"
    } else {
        error "$netlist holds no $cell"
    }
    if {![file exists $record]} {
        error "record $record does not exist, so the run failed or wrote none"
    }

    # each deck deletes its record before it runs, but a plain copy of a folder keeps it
    if {[file mtime $record] < [file mtime $deck]} {
        error "record $record is older than its run's deck, so it was left by an earlier run"
    }
    if {$command eq ""} {
        set command $folder
    }
    dict create source $source conditions $conditions \
        command $command date [clock format [file mtime $record] -format %Y-%m-%d]
}

# records of the model come from a command run or a make target, which need not write a deck
proc plots::model_info {folder record command} {
    if {![file exists $record]} {
        error "record $record does not exist"
    }
    set deck [file join $folder run.sp]
    set conditions ""
    if {[file exists $deck]} {
        set conditions [run_title $deck]
    }
    if {$command eq ""} {
        set command $record
    }
    dict create source model conditions $conditions \
        command $command date [clock format [file mtime $record] -format %Y-%m-%d]
}

# frequency, then the real and imaginary part of each of the three gains
proc plots::read_open_loop {path} {
    set record [record::load $path 9]
    record::check_same $record 0 3 frequency
    record::check_same $record 0 6 frequency
    record::check_increasing $record 0 frequency
    set freq [record::column $record 0]
    if {[lindex $freq 0] <= 0} {
        error "$path: frequencies must be positive"
    }
    set loop [dict create path $path freq $freq]
    foreach level {low mid high} real {1 4 7} {
        dict set loop $level [lmap re [record::column $record $real] im [record::column $record $real+1] {
            list $re $im
        }]
    }
    return $loop
}

# Gain in dB and phase in degrees of -v(out)/v(inn), so that the phase
# starts near 0 deg. The phase is unwrapped from one point to the next.
proc plots::bode {values} {
    variable pi

    set points {}
    set previous ""
    foreach value $values {
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "the open-loop gain is zero, so it has no dB value"
        }
        set phase [expr {atan2(-$im, -$re) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend points [list [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $points
}

# the model sweep of model/thd_sweep.tcl: frequency, thd, hd2, hd3 and gain
proc plots::read_table {path} {
    set record [record::load $path 5]
    record::check_increasing $record 0 frequency
    if {[lindex [record::column $record 0] 0] <= 0} {
        error "$path: frequencies must be positive"
    }
    dict create path $path freq [record::column $record 0] thd [record::column $record 1]
}

# time-weighted mean of the output between t0 and t1
proc plots::mean_level {step t0 t1} {
    set time [dict get $step time]
    set out [dict get $step out]
    if {[lindex $time 0] > $t0 || [lindex $time end] < $t1} {
        error [format "%s: the record does not span %.6g s to %.6g s" [dict get $step path] $t0 $t1]
    }
    set area 0.0
    set previous_time $t0
    set previous [record::value_at $time $out $t0]
    set index [record::locate $time $t0]
    foreach this_time [lrange $time $index+1 end] value [lrange $out $index+1 end] {
        if {$this_time >= $t1} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous) * ($this_time - $previous_time)}]
        set previous_time $this_time
        set previous $value
    }
    set last [record::value_at $time $out $t1]
    set area [expr {$area + 0.5 * ($last + $previous) * ($t1 - $previous_time)}]
    expr {$area / ($t1 - $t0)}
}

# the rising output step around its edge, in ns from the edge, with its end level
proc plots::read_step {path} {
    variable rising_edge
    variable end_window
    variable step_window

    set step [record::read_step $path]
    set time [dict get $step time]
    set in [dict get $step in]
    lassign $step_window before after
    if {[lindex $time 0] > $rising_edge + $before || [lindex $time end] < [lindex $end_window 1]} {
        error [format "%s: the record does not span the rising edge at %.6g s and its end level" $path $rising_edge]
    }
    set in_before [record::value_at $time $in [expr {$rising_edge - 1e-9}]]
    set in_after [record::value_at $time $in [expr {$rising_edge + 1e-9}]]
    if {abs($in_after - $in_before) < 0.5} {
        error [format "%s: the input has no edge at %.6g s" $path $rising_edge]
    }
    set end [mean_level $step {*}$end_window]
    set points {}
    foreach t $time value [dict get $step out] {
        set shifted [expr {$t - $rising_edge}]
        if {$shifted >= $before && $shifted <= $after} {
            lappend points [list [expr {$shifted * 1e9}] $value [expr {($value - $end) * 1e3}]]
        }
    }
    dict create path $path end $end points $points
}

# one vos_mv a mismatch sample, in the order of the samples
proc plots::read_offset {folder command} {
    if {![file isdirectory $folder]} {
        error "offset runs $folder do not exist"
    }
    set samples [glob -nocomplain -type d -directory $folder *_sample_*]
    if {[llength $samples] < 2} {
        error "$folder holds [llength $samples] mismatch samples, a sigma needs at least 2"
    }
    set numbered [lmap sample $samples {
        if {![regexp {_sample_(\d+)$} $sample -> number]} {
            error "$sample: no sample number in the folder name"
        }
        list $number $sample
    }]
    set values {}
    set infos {}
    foreach pair [lsort -integer -index 0 $numbered] {
        set sample [lindex $pair 1]
        set log [file join $sample run.log]
        lappend infos [run_info $sample $log $command]
        lappend values [figure $log vos_mv]
    }
    dict create values $values infos $infos
}

# runs file: a key, a run folder or record, and the command that made it

proc plots::read_runs {path} {
    variable single_keys
    variable repeated_keys
    variable optional_keys

    set runs [dict create]
    set number 0
    foreach line [split [read_text $path "runs file"] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*(.*?)\s*$} $line -> key location command]} {
            error "$path line $number: expected a key and a path, found '[string trim $line]'"
        }
        if {$key ni $single_keys && $key ni $repeated_keys} {
            error "$path line $number: unknown key $key, expected one of [join [concat $single_keys $repeated_keys] {, }]"
        }
        if {$key in $single_keys && [dict exists $runs $key]} {
            error "$path line $number: $key is given twice"
        }
        dict lappend runs $key [list $location $command]
    }
    foreach key [concat $single_keys $repeated_keys] {
        if {$key ni $optional_keys && ![dict exists $runs $key]} {
            error "$path names no $key run"
        }
    }
    return $runs
}

proc plots::compare {key a b} {
    set x [dict get $a $key]
    set y [dict get $b $key]
    expr {$x < $y ? -1 : $x > $y}
}

proc plots::run {runs key} {
    lindex [dict get $runs $key] 0
}

# figures of every plot, read before any plot is drawn
proc plots::collect {runs} {
    set data [dict create]

    lassign [run $runs loop] folder command
    set record [file join $folder loop_open.txt]
    set info [run_info $folder $record $command]

    # the deck prints its figures only where every output met its level
    figure [file join $folder run.log] ugf_mhz
    dict set data loop [dict create info $info open [read_open_loop $record] \
        vdd [deck_parameter [file join $folder run.sp] vdd]]

    lassign [run $runs step] folder command
    set record [file join $folder step.txt]
    set step [dict create info [run_info $folder $record $command] transistors [read_step $record] \
        settle_ns [figure [file join $folder run.log] settle_ns]]
    if {[dict exists $runs model_step]} {
        lassign [run $runs model_step] location command
        set record $location
        if {[file isdirectory $location]} {
            set record [file join $location model_step.txt]
        }
        dict set step model_info [model_info [file dirname $record] $record $command]
        dict set step model [read_step $record]
    }
    dict set data step $step

    set points {}
    foreach pair [dict get $runs thd] {
        lassign $pair folder command
        set log [file join $folder post.log]
        set info [run_info $folder $log $command]
        lappend points [dict create info $info folder $folder \
            freq [deck_parameter [file join $folder run.sp] freq] thd [figure $log thd_db]]
    }
    set thd [dict create points $points]
    if {[dict exists $runs thd_model]} {
        lassign [run $runs thd_model] location command
        dict set thd model_info [model_info [file dirname $location] $location $command]
        dict set thd model [read_table $location]
    }
    dict set data thd $thd

    set supplies {}
    foreach pair [dict get $runs idle] {
        lassign $pair folder command
        set log [file join $folder run.log]
        set currents [lmap code {00 01 10 11} {figure $log idd_code${code}_ua}]
        lappend supplies [dict create info [run_info $folder $log $command] \
            vdd [deck_parameter [file join $folder run.sp] vdd] currents $currents]
    }
    dict set data supply [lsort -command [list plots::compare vdd] $supplies]

    lassign [run $runs offset] folder command
    dict set data offset [read_offset $folder $command]

    return $data
}

# describing a run

proc plots::distinct {infos key} {
    set values {}
    foreach info $infos {
        set value [dict get $info $key]
        if {$value ne "" && $value ni $values} {
            lappend values $value
        }
    }
    join $values " and "
}

# source, conditions, command and date, with conditions given where the plot sweeps them
proc plots::describe {infos {conditions ""}} {
    if {$conditions eq ""} {
        set conditions [distinct $infos conditions]
    }
    set parts [list [distinct $infos source]]
    if {$conditions ne ""} {
        lappend parts $conditions
    }
    lappend parts [distinct $infos command] [distinct $infos date]
}

# One line where the description fits, else the command and date start a
# line of their own. A part longer than the width is not broken.
proc plots::wrap {parts {width 108}} {
    if {[string length [join $parts ", "]] <= $width} {
        return [list [join $parts ", "]]
    }
    set lines {}
    foreach group [list [lrange $parts 0 end-2] [lrange $parts end-1 end]] {
        set line ""
        foreach part $group {
            if {$line ne "" && [string length "$line, $part"] > $width} {
                lappend lines $line
                set line ""
            }
            set line [expr {$line eq "" ? $part : "$line, $part"}]
        }
        if {$line ne ""} {
            lappend lines $line
        }
    }
    concat [lmap line [lrange $lines 0 end-1] {string cat $line ,}] [list [lindex $lines end]]
}

# drawing

proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.9g $value}] " "] \n
    }
    append text "EOD\n"
}

# terminal, title, the lines that name the runs, and the generator's name;
# returns the script and the top of the plot area as a share of the height
proc plots::preamble {title descriptions {height 400}} {
    variable width

    set lines {}
    foreach description $descriptions {
        lappend lines {*}[wrap $description]
    }
    set text "set terminal pngcairo size $width,$height font \"DejaVu Sans,9\" noenhanced\n"
    append text "set label 1 [quote $title] at screen 0.5, screen 0.965 center font \",11\"\n"
    set y 0.92
    set pitch [expr {13.0 / $height}]
    set number 2
    foreach line $lines {
        append text "set label $number [quote $line] at screen 0.5, screen $y center font \",8\" textcolor rgb \"#404040\"\n"
        set y [expr {$y - $pitch}]
        incr number
    }
    append text "set label $number \"drawn by doc/plots.tcl\" at screen 0.99, screen 0.02 right font \",7\" textcolor rgb \"#808080\"\n"
    append text "set grid\nset key font \",8\" spacing 1.1\n"
    list $text [expr {$y - 0.2 * $pitch}]
}

# a range rounded out to whole steps that holds every value
proc plots::span {values step} {
    set low [expr {floor([tcl::mathfunc::min {*}$values] / $step) * $step}]
    set high [expr {ceil([tcl::mathfunc::max {*}$values] / $step) * $step}]
    if {$high == $low} {
        set high [expr {$low + $step}]
    }
    list $low $high
}

# frequencies outside the axis would be left out of the plot without a word
proc plots::check_frequencies {path freqs low high} {
    foreach freq $freqs {
        if {$freq < $low || $freq > $high} {
            error [format "%s: %.6g Hz lies outside the plot's %.6g Hz to %.6g Hz" $path $freq $low $high]
        }
    }
}

proc plots::frequency_tics {low high} {
    set names {1 1 10 10 100 100 1e3 1k 1e4 10k 1e5 100k 1e6 1M 1e7 10M 1e8 100M 1e9 1G}
    set tics {}
    foreach {value name} $names {
        if {$value >= $low * 0.999 && $value <= $high * 1.001} {
            lappend tics "\"$name\" $value"
        }
    }
    return "([join $tics {, }])"
}

# PNG written under a temporary name, so that a failed gnuplot leaves none
proc plots::draw {name script out work} {
    file mkdir $out $work
    set png [file join $out $name.png]
    set partial [file join $work $name.png]
    set input [file join $work $name.gp]
    file delete $partial
    set channel [open $input w]
    puts $channel "set output [quote $partial]"
    puts -nonewline $channel $script
    close $channel
    if {[catch {exec gnuplot $input} message]} {
        error "gnuplot failed on $input: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        error "gnuplot wrote no $partial from $input"
    }
    file rename -force $partial $png
    return $png
}

proc plots::open_loop {data out work} {
    set loop [dict get $data loop]
    set open [dict get $loop open]
    set vdd [dict get $loop vdd]
    lassign [preamble "Open-loop gain and phase" [list [describe [list [dict get $loop info]]]] 440] \
        text top
    set freqs [dict get $open freq]
    if {[lindex $freqs 0] > 1 || [lindex $freqs end] < 1e9} {
        error "[dict get $open path]: the record does not span 1 Hz to 1 GHz"
    }
    set rows {}
    set gains {}
    set phases {}
    set bodes [lmap level {low mid high} {bode [dict get $open $level]}]
    foreach freq $freqs low [lindex $bodes 0] mid [lindex $bodes 1] high [lindex $bodes 2] {
        set row [list $freq {*}$low {*}$mid {*}$high]
        lappend rows $row
        if {$freq <= 1e9} {
            lappend gains {*}[lmap column {1 3 5} {lindex $row $column}]
            lappend phases {*}[lmap column {2 4 6} {lindex $row $column}]
        }
    }
    append text [datablock bode $rows]
    set titles [lmap level [list 0.5 [expr {$vdd / 2}] [expr {$vdd - 0.5}]] {format "out at %.3g V" $level}]

    append text "set multiplot\n"
    append text "set lmargin at screen 0.11\nset rmargin at screen 0.96\n"
    append text "set logscale x\nset xrange \[1:1e9\]\nset xtics 10 format \"\"\n"
    set middle [expr {0.1 + ($top - 0.1) / 2}]
    append text "set tmargin at screen $top\nset bmargin at screen [expr {$middle + 0.02}]\n"
    append text "set ylabel \"gain (dB)\"\nset yrange \[[join [span $gains 20] :]\]\nset ytics 20\n"
    append text "set key top right\n"
    append text "plot \$bode using 1:2 with lines lw 2 title [quote [lindex $titles 0]], \\\n"
    append text "     \$bode using 1:4 with lines lw 2 dt 2 title [quote [lindex $titles 1]], \\\n"
    append text "     \$bode using 1:6 with lines lw 2 dt 4 title [quote [lindex $titles 2]]\n"
    append text "unset label\n"
    append text "set tmargin at screen [expr {$middle - 0.02}]\nset bmargin at screen 0.1\n"
    append text "set xtics [frequency_tics 1 1e9]\nset xlabel \"frequency (Hz)\"\n"
    append text "set ylabel \"phase of -out/inn (deg)\"\nset yrange \[[join [span $phases 90] :]\]\nset ytics 90\n"
    append text "plot \$bode using 1:3 with lines lw 2 notitle, \\\n"
    append text "     \$bode using 1:5 with lines lw 2 dt 2 notitle, \\\n"
    append text "     \$bode using 1:7 with lines lw 2 dt 4 notitle\n"
    append text "unset multiplot\n"
    draw open_loop $text $out $work
}

proc plots::step {data out work} {
    variable settle_band
    variable step_window

    set step [dict get $data step]
    set transistors [dict get $step transistors]
    set descriptions [list [describe [list [dict get $step info]]]]
    set model [dict exists $step model]
    if {$model} {
        lappend descriptions [describe [list [dict get $step model_info]]]
    } else {
        lappend descriptions {{model not given}}
    }
    lassign [preamble "Rising 1 V step into 10 pF" $descriptions 440] text top
    append text [datablock transistors [dict get $transistors points]]
    if {$model} {
        append text [datablock model [dict get $step model points]]
    }
    lassign $step_window before after
    set band_mv [expr {$settle_band * 1e3}]
    set settle [dict get $step settle_ns]
    set middle [expr {0.1 + ($top - 0.1) * 0.45}]

    append text "set multiplot\n"
    append text "set lmargin at screen 0.11\nset rmargin at screen 0.96\n"
    append text "set xrange \[[expr {$before * 1e9}]:[expr {$after * 1e9}]\]\n"
    append text "set tmargin at screen $top\nset bmargin at screen [expr {$middle + 0.02}]\n"
    append text "set format x \"\"\nset ylabel \"out (V)\"\nset key bottom right\n"
    append text "plot \$transistors using 1:2 with lines lw 2 title [quote [dict get $step info source]]"
    if {$model} {
        append text ", \\\n     \$model using 1:2 with lines lw 2 dt 2 title \"model\""
    }
    append text "\nunset label\n"
    append text "set tmargin at screen [expr {$middle - 0.02}]\nset bmargin at screen 0.1\n"
    append text "set format x \"%g\"\nset xlabel \"time from the input edge (ns)\"\n"
    append text "set ylabel \"out - end level (mV)\"\nset yrange \[-[expr {4 * $band_mv}]:[expr {4 * $band_mv}]\]\n"
    append text "set object 1 rectangle from graph 0, first -$band_mv to graph 1, first $band_mv fillcolor rgb \"#d8ecd8\" fillstyle solid noborder behind\n"
    append text "set arrow 1 from first $settle, graph 0 to first $settle, graph 1 nohead dashtype 3 linecolor rgb \"#404040\"\n"
    append text "set label 20 [quote [format "settled to 1 mV in %.1f ns" $settle]] at first $settle, graph 0.9 offset 0.5, 0 font \",8\"\n"
    append text "set key bottom right\n"
    append text "plot \$transistors using 1:3 with lines lw 2 notitle"
    if {$model} {
        append text ", \\\n     \$model using 1:3 with lines lw 2 dt 2 notitle"
    }
    append text "\nunset multiplot\n"
    draw step $text $out $work
}

proc plots::thd {data out work} {
    variable thd_limit

    set thd [dict get $data thd]
    set points [dict get $thd points]
    set infos [lmap point $points {dict get $point info}]
    set descriptions [list [describe $infos]]
    set model [dict exists $thd model]
    if {$model} {
        lappend descriptions [describe [list [dict get $thd model_info]]]
    } else {
        lappend descriptions {{model sweep not given}}
    }
    lassign [preamble "THD at 2 Vpp into 10 pF" $descriptions] text top

    # one marker set for each corner, in the order of the runs
    set corners {}
    foreach point $points {
        set conditions [dict get $point info conditions]
        if {$conditions ni $corners} {
            lappend corners $conditions
        }
    }
    set values [list $thd_limit]
    foreach point $points {
        check_frequencies [dict get $point folder] [dict get $point freq] 8e3 2.5e6
        lappend values [dict get $point thd]
    }
    if {$model} {
        set table [dict get $thd model]
        check_frequencies [dict get $table path] [dict get $table freq] 8e3 2.5e6
        lappend values {*}[dict get $table thd]
    }

    # a step below the lowest figure is left free for the key
    lassign [span $values 10] low high
    set low [expr {$low - 10}]

    set series {}
    foreach conditions $corners {
        set rows {}
        foreach point [lsort -command [list plots::compare freq] $points] {
            if {[dict get $point info conditions] eq $conditions} {
                lappend rows [list [dict get $point freq] [dict get $point thd]]
            }
        }
        set name corner[llength $series]
        append text [datablock $name $rows]
        lappend series "\$$name using 1:2 with points pointtype [expr {[llength $series] * 2 + 5}] pointsize 1.6 title [quote "transistors, $conditions"]"
    }
    if {$model} {
        append text [datablock sweep [lmap freq [dict get $table freq] value [dict get $table thd] {list $freq $value}]]
        lappend series "\$sweep using 1:2 with lines lw 2 linecolor rgb \"#404040\" title \"model\""
    }

    append text "set tmargin at screen $top\nset bmargin at screen 0.12\n"
    append text "set lmargin at screen 0.11\nset rmargin at screen 0.96\n"
    append text "set logscale x\nset xrange \[8e3:2.5e6\]\nset xtics (\"10k\" 1e4, \"20k\" 2e4, \"50k\" 5e4, \"100k\" 1e5, \"200k\" 2e5, \"500k\" 5e5, \"1M\" 1e6, \"2M\" 2e6)\n"
    append text "set xlabel \"frequency (Hz)\"\nset ylabel \"THD (dBc)\"\nset yrange \[$low:$high\]\n"
    append text "set arrow 1 from graph 0, first $thd_limit to graph 1, first $thd_limit nohead linewidth 2 linecolor rgb \"#c03030\"\n"
    append text "set label 20 [quote [format "limit %g dBc" $thd_limit]] at graph 0.02, first $thd_limit offset 0, 0.7 textcolor rgb \"#c03030\" font \",8\"\n"
    append text "set key bottom right\n"
    append text "plot [join $series ", \\\n     "]\n"
    draw thd $text $out $work
}

proc plots::supply {data out work} {
    variable quiescent_limit

    set supplies [dict get $data supply]
    set infos [lmap supply $supplies {dict get $supply info}]
    set place [join [lsort -unique [lmap info $infos {
        regsub {\([0-9.]+ V, } [dict get $info conditions] (
    }]] " and "]
    lassign [preamble "Supply current at rest against trim code" [list [describe $infos $place]]] text top

    set values [list $quiescent_limit]
    foreach supply $supplies {
        lappend values {*}[dict get $supply currents]
    }
    lassign [span $values 100] low high
    set low [expr {$low - 200}]
    set high [expr {$high + 100}]

    set series {}
    foreach supply $supplies {
        set name supply[llength $series]
        set rows {}
        foreach code {0 1 2 3} current [dict get $supply currents] {
            lappend rows [list $code $current]
        }
        append text [datablock $name $rows]
        lappend series "\$$name using 1:2 with linespoints lw 2 pointtype 7 title [quote [format "vdd %.1f V" [dict get $supply vdd]]]"
    }

    append text "set tmargin at screen $top\nset bmargin at screen 0.12\n"
    append text "set lmargin at screen 0.11\nset rmargin at screen 0.96\n"
    append text "set xrange \[-0.3:3.3\]\nset xtics (\"00\" 0, \"01\" 1, \"10\" 2, \"11\" 3)\n"
    append text "set xlabel \"trim code (trim1 trim0)\"\nset ylabel \"supply current with reference (uA)\"\n"
    append text "set yrange \[$low:$high\]\n"
    append text "set arrow 1 from graph 0, first $quiescent_limit to graph 1, first $quiescent_limit nohead linewidth 2 linecolor rgb \"#c03030\"\n"
    append text "set label 20 [quote [format "quiescent limit %g mA, at code 01 and 3.3 V" [expr {$quiescent_limit / 1e3}]]] at graph 0.02, first $quiescent_limit offset 0, 0.7 textcolor rgb \"#c03030\" font \",8\"\n"
    append text "set key bottom right\n"
    append text "plot [join $series ", \\\n     "]\n"
    draw supply $text $out $work
}

proc plots::offset {data out work} {
    set offset [dict get $data offset]
    set values [dict get $offset values]
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    set infos [dict get $offset infos]
    lassign [preamble "Untrimmed input offset of $count mismatch samples" [list [describe $infos]]] text top

    set rows {}
    set rank 0
    foreach value [lsort -real $values] {
        lappend rows [list [incr rank] $value]
    }
    append text [datablock offset $rows]
    set limit [expr {max(abs([lindex $rows 0 1]), abs([lindex $rows end 1]), 3 * $sigma)}]
    set limit [expr {ceil($limit * 1.1)}]

    append text "set tmargin at screen $top\nset bmargin at screen 0.12\n"
    append text "set lmargin at screen 0.11\nset rmargin at screen 0.96\n"
    append text "set xrange \[0:[expr {$count + 1}]\]\nset yrange \[-$limit:$limit\]\n"
    append text "set xlabel \"sample, sorted by offset\"\nset ylabel \"offset (mV)\"\n"
    append text "set key top left\n"
    append text "plot \$offset using 1:2 with points pointtype 7 pointsize 1.2 title [quote [format "%d samples, mean %.2f mV, sigma %.2f mV" $count $mean $sigma]], \\\n"
    append text "     [expr {$mean + $sigma}] with lines dashtype 2 linecolor rgb \"#808080\" title \"mean +/- sigma\", \\\n"
    append text "     [expr {$mean - $sigma}] with lines dashtype 2 linecolor rgb \"#808080\" notitle\n"
    draw offset $text $out $work
}

proc plots::main {arguments} {
    set usage "usage: tclsh doc/plots.tcl RUNS OUT WORK"
    if {[catch {
        if {[llength $arguments] != 3} {
            error $usage
        }
        lassign $arguments runs_path out work
        set data [collect [read_runs $runs_path]]
        foreach plot {open_loop step thd supply offset} {
            puts [$plot $data $out $work]
        }
    } message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
    exit 0
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    plots::main $::argv
}
