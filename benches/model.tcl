set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas settle.tcl]
source [file join $root meas fit.tcl]

namespace eval model {
    variable root $::root

    # feedback factor of the network with its 1 kohm source, (1k + 10k)/(1k + 10k + 10k)
    variable beta [expr {11.0 / 21.0}]

    # the output levels of the judged step, and the windows of its edges in benches/step.sp
    variable low_out 1.15
    variable high_out 2.15
    variable rise_window {0.9e-6 1.9e-6}
    variable fall_window {1.9e-6 3e-6}

    # The slew rates come from the 20 % to 80 % slope of the 1.5 V step of benches/model_slew.sp,
    # which is not judged, and the model's rates are scaled until its own slopes on that step match,
    # because the model's knee is still short of its limit at 80 % of the step.
    variable slew_low_out 0.9
    variable slew_high_out 2.4
    variable slew_rise_window {0.9e-6 1.9e-6}
    variable slew_fall_window {1.9e-6 2.99e-6}
    variable slew_rounds 2

    # the 0.1 V step of benches/model_small.sp, whose tail sets the doublet
    variable small_low_out 1.6
    variable small_high_out 1.7

    # The second pole and the zero are fitted over a decade centred on the loop's crossover,
    # which lies near half the unity-gain frequency, because the closed-loop poles that set the
    # settling are decided there. At typical a band from a tenth of the unity-gain frequency up
    # to it fitted the phase within 0.6 deg, yet its model settled 13 % early (doc/notes).
    variable fit_band {0.17 1.6}
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set, so the run has no corner or circuit to simulate"
    }
    return $::env($name)
}

# The bench's deck with the corner's header and the circuit, for ngspice in the run's folder.
# The header comes last because its .param vdd must win over the deck's own default.
proc model::compose {deck folder header netlist} {
    variable root
    set source [file join $root benches $deck]
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel

    set body {}
    foreach line $lines {
        if {[string trim $line] eq ".end"} {
            break
        }
        if {[regexp {^\.include\s+fixture\.spice\s*$} $line]} {
            set line ".include \"[file join $root benches fixture.spice]\""
        }
        lappend body $line
    }
    lappend body ".include \"$netlist\"" ".include \"$header\"" ".end"

    set path [file join $folder model_[file rootname $deck].sp]
    set channel [open $path w]
    puts $channel [join $body \n]
    close $channel
    return $path
}

# Each deck starts at once as its own ngspice process, one thread each, so that the runs
# go side by side; ngspice writes its records into the folder it starts in.
proc model::launch {deck record folder header netlist} {
    set path [compose $deck $folder $header $netlist]
    set log [file rootname $path].log
    file delete -force [file join $folder $record]
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b -o $log $path 2>@1] r]
    cd $here
    list $channel $deck [file join $folder $record] $log
}

# ngspice's exit status alone misses a failed analysis, so its log is read as well
proc model::collect {run} {
    lassign $run channel deck written log
    set text [read $channel]
    if {[catch {close $channel} message]} {
        error "ngspice failed on $deck: [lindex [split $message \n] 0], see $log"
    }
    set channel [open $log r]
    append text [read $channel]
    close $channel
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M} {Timestep too small} {simulation\(s\) aborted} {no such vector}} {
        if {[regexp -- $pattern $text]} {
            error "ngspice reported a failure on $deck, see $log"
        }
    }
    if {![file exists $written]} {
        error "$deck wrote no record [file tail $written], see $log"
    }
    return $written
}

proc model::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.10g" $name $value]
    }
    close $channel
}

proc model::build_model {folder} {
    variable root
    set binary [file join $folder kenab_model.vvp]
    set sources [lmap name {kenab_text kenab kenab_tb} {file join $root model $name.sv}]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "iverilog failed on the model: [lindex [split $message \n] 0]"
    }
    return $binary
}

proc model::run_model {binary parameters record args} {
    set log [file rootname $record].log
    if {[catch {exec vvp -n $binary +params=$parameters +mode=step +record=$record {*}$args > $log 2>@1} message]} {
        error "the model's step run failed: [lindex [split $message \n] 0], see $log"
    }
    if {![file exists $record]} {
        error "the model wrote no record, see $log"
    }
    return $record
}

# a dead or railed driver also steps and settles, so both levels are held to the ideal
proc model::check_levels {name settled from to} {
    set start [dict get $settled start_v]
    set end [dict get $settled end_v]
    if {abs($start - $from) > 0.02 || abs($end - $to) > 0.02} {
        error [format "the %s step runs from %.4f V to %.4f V, not from %.2f V to %.2f V within 20 mV" \
            $name $start $end $from $to]
    }
}

# 20 % to 80 % slopes of both edges of a 1.5 V step record, V/us
proc model::slopes {name path} {
    variable slew_low_out
    variable slew_high_out
    variable slew_rise_window
    variable slew_fall_window
    set rise [fit::slope $path -window $slew_rise_window]
    set fall [fit::slope $path -window $slew_fall_window]
    check_levels "$name rising slew" $rise $slew_low_out $slew_high_out
    check_levels "$name falling slew" $fall $slew_high_out $slew_low_out
    list [dict get $rise slope_v_per_us] [dict get $fall slope_v_per_us]
}

# settling times of both edges of a step record, ns
proc model::settling {name path {from ""} {to ""}} {
    variable low_out
    variable high_out
    variable rise_window
    variable fall_window
    if {$from eq ""} {
        set from $low_out
        set to $high_out
    }
    set rise [settle::measure $path -edge rise -window $rise_window]
    set fall [settle::measure $path -edge fall -window $fall_window]
    check_levels "$name rising" $rise $from $to
    check_levels "$name falling" $fall $to $from
    list [dict get $rise settle_ns] [dict get $fall settle_ns]
}

proc model::error_pct {modelled measured} {
    expr {100.0 * abs($modelled - $measured) / $measured}
}

proc model::main {} {
    variable beta
    variable rise_window
    variable fall_window
    variable fit_band
    variable slew_low_out
    variable slew_high_out
    variable slew_rounds
    variable small_low_out
    variable small_high_out
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]

    # transistor runs, side by side
    set runs {}
    foreach {deck record} {step.sp step.txt model_slew.sp model_slew.txt model_small.sp model_small.txt
        model_loop.sp model_loop.txt model_dc.sp model_dc.txt model_level.sp model_level.txt
        model_ramp.sp model_ramp.txt} {
        lappend runs [launch $deck $record $folder $header $netlist]
    }
    set failures {}
    set records {}
    foreach run $runs {
        if {[catch {collect $run} result]} {
            lappend failures $result
        } else {
            lappend records $result
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    lassign $records step slew_step small_step loop transfer levels ramps

    # parameters
    set vmid [expr {$vdd / 2.0}]
    set open [fit::open_loop $loop -band $fit_band]
    lassign [slopes transistor $slew_step] slope_rise slope_fall
    set cubic [fit::cubic $transfer -centre $vmid]
    set parameters [dict create \
        vdd $vdd \
        vmid $vmid \
        a0 [dict get $open a0] \
        p1_hz [dict get $open p1_hz] \
        p2_hz [dict get $open p2_hz] \
        z_hz [dict get $open z_hz] \
        slew_rise_v_per_us $slope_rise \
        slew_fall_v_per_us $slope_fall \
        a3_per_v2 [dict get $cubic a3_per_v2]]
    set level [fit::level $levels -centre $vmid]
    dict set parameters b2_per_v [dict get $level b2_per_v]
    dict set parameters b3_per_v2 [dict get $level b3_per_v2]
    set knee [fit::knee $ramps $parameters]
    dict set parameters knee_rise [dict get $knee knee_rise]
    dict set parameters knee_fall [dict get $knee knee_fall]
    set doublet [fit::doublet $small_step $parameters]
    dict set parameters doublet_zero_hz [dict get $doublet doublet_zero_hz]
    dict set parameters doublet_pole_hz [dict get $doublet doublet_pole_hz]
    set parameter_file [file join $folder model_parameters.txt]
    write_parameters $parameter_file $parameters
    set binary [build_model $folder]

    # slew rates scaled until the model's slopes on the 1.5 V step meet the transistors'
    set slew_record [file join $folder model_slew_step.txt]
    for {set round 0} {$round < $slew_rounds} {incr round} {
        run_model $binary $parameter_file $slew_record +low_out=$slew_low_out +high_out=$slew_high_out
        lassign [slopes model $slew_record] model_rise model_fall
        dict set parameters slew_rise_v_per_us \
            [expr {[dict get $parameters slew_rise_v_per_us] * $slope_rise / $model_rise}]
        dict set parameters slew_fall_v_per_us \
            [expr {[dict get $parameters slew_fall_v_per_us] * $slope_fall / $model_fall}]
        write_parameters $parameter_file $parameters
    }
    run_model $binary $parameter_file $slew_record +low_out=$slew_low_out +high_out=$slew_high_out
    lassign [slopes model $slew_record] model_rise model_fall
    set slope_miss [expr {100.0 * max(abs($model_rise / $slope_rise - 1), abs($model_fall / $slope_fall - 1))}]

    # model on the judged step
    set model_record [run_model $binary $parameter_file [file join $folder model_step.txt]]
    lassign [settling transistor $step] measured measured_fall
    lassign [settling model $model_record] modelled modelled_fall
    set tails [list \
        [settle::tail $step $model_record -edge rise -window $rise_window] \
        [settle::tail $step $model_record -edge fall -window $fall_window]]

    # model on the small step
    set small_record [run_model $binary $parameter_file [file join $folder model_small_step.txt] \
        +low_out=$small_low_out +high_out=$small_high_out]
    lassign [settling "small transistor" $small_step $small_low_out $small_high_out] small small_fall
    lassign [settling "small model" $small_record $small_low_out $small_high_out] small_model small_model_fall

    set margin [fit::phase_margin [dict get $open a0] [dict get $open p1_hz] \
        [dict get $open p2_hz] [dict get $open z_hz] $beta \
        [list [dict get $parameters doublet_zero_hz] [dict get $parameters doublet_pole_hz]]]

    puts [format "settle_error_pct = %.4f" [error_pct $modelled $measured]]
    puts [format "transistor_settle_ns = %.4f" $measured]
    puts [format "model_settle_ns = %.4f" $modelled]
    puts [format "settle_error_fall_pct = %.4f" [error_pct $modelled_fall $measured_fall]]
    puts [format "transistor_settle_fall_ns = %.4f" $measured_fall]
    puts [format "model_settle_fall_ns = %.4f" $modelled_fall]
    foreach tail $tails suffix {"" _fall} {
        puts [format "tail_peak%s_mv = %.4f" $suffix [expr {abs([dict get $tail peak_v]) * 1e3}]]
        puts [format "tail_peak%s_ns = %.4f" $suffix [dict get $tail peak_ns]]
        puts [format "tail_rms%s_mv = %.4f" $suffix [expr {[dict get $tail rms_v] * 1e3}]]
        puts [format "transistor_overshoot%s_mv = %.4f" $suffix [expr {[dict get $tail reference_overshoot_v] * 1e3}]]
        puts [format "model_overshoot%s_mv = %.4f" $suffix [expr {[dict get $tail overshoot_v] * 1e3}]]
    }
    puts [format "small_error_pct = %.4f" [error_pct $small_model $small]]
    puts [format "small_error_fall_pct = %.4f" [error_pct $small_model_fall $small_fall]]
    puts [format "transistor_small_ns = %.4f" $small]
    puts [format "transistor_small_fall_ns = %.4f" $small_fall]
    puts [format "model_small_ns = %.4f" $small_model]
    puts [format "model_small_fall_ns = %.4f" $small_model_fall]
    puts [format "pm_deg = %.4f" [dict get $margin pm_deg]]
    puts [format "crossover_mhz = %.4f" [expr {[dict get $margin crossover_hz] / 1e6}]]
    puts [format "a0_db = %.4f" [dict get $open a0_db]]
    puts [format "a0_dc_db = %.4f" [expr {20.0 * log10(abs([dict get $cubic a0_dc]))}]]
    puts [format "p1_hz = %.6g" [dict get $open p1_hz]]
    puts [format "p2_mhz = %.6g" [expr {[dict get $open p2_hz] / 1e6}]]
    puts [format "z_mhz = %.6g" [expr {[dict get $open z_hz] / 1e6}]]
    puts [format "ugf_mhz = %.6g" [expr {[dict get $open ugf_hz] / 1e6}]]
    puts [format "fit_phase_rms_deg = %.4f" [dict get $open fit_rms_deg]]
    puts [format "slope_rise_v_us = %.4f" $slope_rise]
    puts [format "slope_fall_v_us = %.4f" $slope_fall]
    puts [format "slope_miss_pct = %.4f" $slope_miss]
    puts [format "slew_rise_v_us = %.4f" [dict get $parameters slew_rise_v_per_us]]
    puts [format "slew_fall_v_us = %.4f" [dict get $parameters slew_fall_v_per_us]]
    puts [format "a3_per_v2 = %.6g" [dict get $cubic a3_per_v2]]
    puts [format "b2_per_v = %.6g" [dict get $level b2_per_v]]
    puts [format "b3_per_v2 = %.6g" [dict get $level b3_per_v2]]
    puts [format "knee_rise = %.4f" [dict get $knee knee_rise]]
    puts [format "knee_fall = %.4f" [dict get $knee knee_fall]]
    puts [format "knee_gain = %.5f" [dict get $knee knee_gain]]
    puts [format "knee_miss_pct = %.4f" [dict get $knee knee_miss_pct]]
    puts [format "doublet_zero_mhz = %.6g" [expr {[dict get $doublet doublet_zero_hz] / 1e6}]]
    puts [format "doublet_pole_mhz = %.6g" [expr {[dict get $doublet doublet_pole_hz] / 1e6}]]
    puts [format "tail_miss = %.4f" [dict get $doublet tail_miss]]
    puts [format "tail_miss_plain = %.4f" [dict get $doublet tail_miss_plain]]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch model::main message]} {
        # the sign-off tool takes any line holding an equals sign as a figure
        puts stderr "model.tcl: [string map {= :} $message]"
        exit 1
    }
    exit 0
}
