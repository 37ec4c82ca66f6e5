set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas settle.tcl]
source [file join $root meas fit.tcl]

namespace eval model {
    variable root $::root

    # feedback factor of the network with its 1 kohm source, (1k + 10k)/(1k + 10k + 10k)
    variable beta [expr {11.0 / 21.0}]

    # the output levels of the step, and the window of its rising edge in benches/step.sp
    variable low_out 1.15
    variable high_out 2.15
    variable rise_window {1.9e-6 3.9e-6}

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

# ngspice's exit status alone misses a failed analysis, so its log is read as well
proc model::simulate {deck record folder header netlist} {
    set path [compose $deck $folder $header $netlist]
    set log [file rootname $path].log
    file delete -force [file join $folder $record]
    # ngspice writes its records into the folder it runs in
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: [lindex [split $message \n] 0], see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M} {Timestep too small} {simulation\(s\) aborted} {no such vector}} {
        if {[regexp -- $pattern $text]} {
            error "ngspice reported a failure on $deck, see $log"
        }
    }
    set written [file join $folder $record]
    if {![file exists $written]} {
        error "$deck wrote no record $record, see $log"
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

proc model::run_model {folder parameters record} {
    variable root
    set binary [file join $folder kenab_model.vvp]
    set sources [lmap name {kenab_text kenab kenab_tb} {file join $root model $name.sv}]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "iverilog failed on the model: [lindex [split $message \n] 0]"
    }
    set log [file join $folder model_run.log]
    if {[catch {exec vvp -n $binary +params=$parameters +mode=step +record=$record > $log 2>@1} message]} {
        error "the model's step run failed: [lindex [split $message \n] 0], see $log"
    }
    if {![file exists $record]} {
        error "the model wrote no record, see $log"
    }
    return $record
}

# a dead or railed driver also steps and settles, so both levels are held to the ideal
proc model::check_levels {name settled} {
    variable low_out
    variable high_out
    set start [dict get $settled start_v]
    set end [dict get $settled end_v]
    if {abs($start - $low_out) > 0.02 || abs($end - $high_out) > 0.02} {
        error [format "the %s step runs from %.4f V to %.4f V, not from %.2f V to %.2f V within 20 mV" \
            $name $start $end $low_out $high_out]
    }
}

proc model::main {} {
    variable beta
    variable rise_window
    variable fit_band
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]

    # transistor runs
    set loop [simulate model_loop.sp model_loop.txt $folder $header $netlist]
    set step [simulate step.sp step.txt $folder $header $netlist]
    set transfer [simulate model_dc.sp model_dc.txt $folder $header $netlist]

    # parameters
    set vmid [expr {$vdd / 2.0}]
    set open [fit::open_loop $loop -band $fit_band]
    set slew [fit::slew $step]
    set cubic [fit::cubic $transfer -centre $vmid]
    set parameters [dict create \
        vdd $vdd \
        vmid $vmid \
        a0 [dict get $open a0] \
        p1_hz [dict get $open p1_hz] \
        p2_hz [dict get $open p2_hz] \
        z_hz [dict get $open z_hz] \
        slew_rise_v_per_us [dict get $slew slew_rise_v_per_us] \
        slew_fall_v_per_us [dict get $slew slew_fall_v_per_us] \
        a3_per_v2 [dict get $cubic a3_per_v2]]
    set parameter_file [file join $folder model_parameters.txt]
    write_parameters $parameter_file $parameters

    # model on the same step
    set model_record [run_model $folder $parameter_file [file join $folder model_step.txt]]
    set transistors [settle::measure $step -edge rise -window $rise_window]
    set model [settle::measure $model_record -edge rise -window $rise_window]
    check_levels transistor $transistors
    check_levels model $model
    set measured [dict get $transistors settle_ns]
    set modelled [dict get $model settle_ns]
    set margin [fit::phase_margin [dict get $open a0] [dict get $open p1_hz] \
        [dict get $open p2_hz] [dict get $open z_hz] $beta]

    puts [format "settle_error_pct = %.4f" [expr {100.0 * abs($modelled - $measured) / $measured}]]
    puts [format "transistor_settle_ns = %.4f" $measured]
    puts [format "model_settle_ns = %.4f" $modelled]
    puts [format "pm_deg = %.4f" [dict get $margin pm_deg]]
    puts [format "crossover_mhz = %.4f" [expr {[dict get $margin crossover_hz] / 1e6}]]
    puts [format "a0_db = %.4f" [dict get $open a0_db]]
    puts [format "a0_dc_db = %.4f" [expr {20.0 * log10(abs([dict get $cubic a0_dc]))}]]
    puts [format "p1_hz = %.6g" [dict get $open p1_hz]]
    puts [format "p2_mhz = %.6g" [expr {[dict get $open p2_hz] / 1e6}]]
    puts [format "z_mhz = %.6g" [expr {[dict get $open z_hz] / 1e6}]]
    puts [format "ugf_mhz = %.6g" [expr {[dict get $open ugf_hz] / 1e6}]]
    puts [format "fit_phase_rms_deg = %.4f" [dict get $open fit_rms_deg]]
    puts [format "slew_rise_v_us = %.4f" [dict get $slew slew_rise_v_per_us]]
    puts [format "slew_fall_v_us = %.4f" [dict get $slew slew_fall_v_per_us]]
    puts [format "a3_per_v2 = %.6g" [dict get $cubic a3_per_v2]]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch model::main message]} {
        # the sign-off tool takes any line holding an equals sign as a figure
        puts stderr "model.tcl: [string map {= :} $message]"
        exit 1
    }
    exit 0
}
