units microns
drc off
load kenab_core -silent
set top_cell kenab_core

# netlists

proc read_spice {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

proc spice_number {text} {
    regsub -nocase {u$} $text {} text
    return [expr {double($text)}]
}

set instances [dict create]
foreach line [read_spice cells/kenab_core.spice] {
    if {[regexp {^x\S+\s+(.*\S)\s+(kenab_\S+)\s*$} $line -> nets cell]} {
        dict set instances $cell $nets
    }
}

set devices [dict create]
dict for {cell top_nets} $instances {
    set leaf [string range $cell 6 end]
    set port_map [dict create]
    foreach line [read_spice build/netlist/$cell.spice] {
        if {[regexp {^\*\*\.subckt\s+\S+\s+(.*\S)} $line -> ports]} {
            foreach port $ports net $top_nets {dict set port_map $port $net}
        } elseif {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            set nets {}
            set params [dict create]
            foreach word $rest {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] $value
                } else {
                    lappend nets $word
                }
            }
            set model [lindex $nets end]
            set mapped {}
            foreach net [lrange $nets 0 end-1] {
                if {[dict exists $port_map $net]} {
                    lappend mapped [dict get $port_map $net]
                } else {
                    lappend mapped ${leaf}_$net
                }
            }
            set ng 1
            if {[dict exists $params ng]} {set ng [dict get $params ng]}
            dict set devices $leaf.$name [dict create model $model nets $mapped \
                w [spice_number [dict get $params w]] l [spice_number [dict get $params l]] ng $ng]
        }
    }
}
if {[dict size $devices] == 0} {error "no devices read from build/netlist"}
set fingers_used [dict create]

# geometry helpers

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# the kit's via procedures measure the box in internal units
proc via_at {level x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    units internal
    if {$level == 1} {
        sg13g2::via1_draw horz
    } else {
        sg13g2::via${level}_draw
    }
    units microns
}

# a via1 on a horizontal metal1 bar, for a metal2 drop rising from it
proc via1_on_bar {x y} {
    via_at 1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc device_item {key} {
    global devices
    if {![dict exists $devices $key]} {error "device $key is not in the leaf netlists"}
    return [dict get $devices $key]
}

# finger width on the 10 nm grid, so that half a finger stays on the 5 nm grid
proc finger_width {key} {
    set item [device_item $key]
    return [expr {round([dict get $item w] / [dict get $item ng] * 100.0) / 100.0}]
}

proc fingers_of {key count} {
    set ng [dict get [device_item $key] ng]
    switch -- $count {
        all {return $ng}
        half {
            if {$ng % 2} {error "$key has $ng fingers, which do not split in two"}
            return [expr {$ng / 2}]
        }
        default {return $count}
    }
}

# unit lists

# one finger a unit, each device's units spread evenly about the centre
proc centred_units {keys} {
    set left {}
    set middle {}
    set right {}
    foreach key $keys {
        set count [dict get [device_item $key] ng]
        for {set index 0} {$index < $count / 2} {incr index} {
            lappend left [list mos $key 1]
            set right [linsert $right 0 [list mos $key 1]]
        }
        if {$count % 2} {lappend middle [list mos $key 1]}
    }
    return [concat $left $middle $right]
}

# a b b a, repeated, with units of the given finger count
proc abba_units {first second unit} {
    set count [expr {[dict get [device_item $first] ng] / $unit}]
    if {$count * $unit != [dict get [device_item $first] ng] || $count % 2} {
        error "$first does not split into an even number of $unit-finger units"
    }
    set units {}
    for {set index 0} {$index < $count / 2} {incr index} {
        lappend units [list mos $first $unit] [list mos $second $unit] [list mos $second $unit] [list mos $first $unit]
    }
    return $units
}

# two rows of alternating units, the second row starting with the other device,
# with about ten units a device
proc checker_units {first second flip} {
    set ng [dict get [device_item $first] ng]
    if {[dict get [device_item $second] ng] != $ng} {error "$first and $second differ in fingers"}
    for {set unit [expr {max(1, int(ceil($ng / 10.0)))}]} {$unit <= $ng} {incr unit} {
        if {$ng % $unit == 0 && ($ng / $unit) % 2 == 0} break
    }
    if {$unit > $ng} {error "$first has $ng fingers, which do not split over two rows"}
    set units {}
    set pair [expr {$flip ? [list $second $first] : [list $first $second]}]
    for {set index 0} {$index < $ng / $unit / 2} {incr index} {
        foreach key $pair {lappend units [list mos $key $unit]}
    }
    return $units
}

# MOS units

set contact_pitch_extra 0.38
set row_base 2.02

proc mos_unit {spec} {
    global fingers_used contact_pitch_extra
    lassign $spec role key count
    set item [device_item $key]
    set nf [fingers_of $key $count]
    set model [dict get $item model]
    set unit [dict create type mos role $role key $key nf $nf \
        w [finger_width $key] l [dict get $item l] model $model \
        pitch [expr {[dict get $item l] + $contact_pitch_extra}]]
    if {$role eq "dummy"} {
        set rail [expr {$model eq "sg13_hv_pmos" ? "vdd" : "vss"}]
        dict set unit nets [list $rail $rail $rail $rail]
    } else {
        dict set unit nets [dict get $item nets]
        dict incr fingers_used $key $nf
    }
    dict set unit width [expr {$nf * [dict get $unit pitch] + 0.3}]
    return $unit
}

# rows of groups: each group is one substrate region with its own tie strip

proc group {kind units args} {
    set options [dict create ring 0 wide 0 gap 0.3 name ""]
    foreach {key value} $args {dict set options $key $value}
    return [dict merge $options [dict create kind $kind units $units]]
}

# Miller row: each half mirrored about the centre
proc miller_row {} {
    return [list \
        [group rz {comp.R1}] \
        [group cap {comp.C1} side -1] \
        [group cap {comp.C2} side 1] \
        [group rz {comp.R2}]]
}

# output stage: the two class-AB loops mirrored about the output pair
proc output_row {} {
    return [list \
        [group mos {{mos ab.Mabp all}}] \
        [group mos {{mos ab.Mcp2 all}}] \
        [group mos {{mos ab.Mcp1 all}}] \
        [group mos {{mos ab.Moutp all}} ring 1 wide 1 name moutp] \
        [group mos {{mos ab.Moutn all}} ring 1 wide 1 name moutn] \
        [group mos {{mos ab.Mcn1 all} {mos ab.Mcn2 all} {mos ab.Mabn all}}]]
}

proc class_ab_row {} {
    return [list \
        [group mos {{mos ab.Mrpp all}}] \
        [group mos {{mos ab.Mcns all} {mos ab.Mclp all} {mos ab.Mclabp all}}] \
        [group mos {{mos ab.Mrpn all} {mos ab.Mcps all} {mos ab.Mcln all} {mos ab.Mclabn all}}]]
}

# folding sources cross-coupled over two rows, a cascode beside each
proc folding_row {flip cascode} {
    set units [list {dummy fold.src_m 1}]
    set units [concat $units [checker_units fold.src_m fold.src_o $flip]]
    lappend units {dummy fold.src_m 1} [list mos $cascode all]
    return [list [group mos $units]]
}

proc mirror_row {} {
    set units [list {dummy fold.bot_m 2}]
    set units [concat $units [abba_units fold.bot_m fold.bot_o 2]]
    lappend units {dummy fold.bot_m 2} {mos fold.ncas_m all} {mos fold.ncas_o all}
    return [list [group mos $units]]
}

# feedback resistors, tail and the lower dummies of the input pair
proc feedback_row {} {
    return [list \
        [group mos {{mos fold.tail all}}] \
        [group rarray {}] \
        [group mos [list [pair_dummy]]]]
}

# a dummy row across the input pair, above or below it
proc pair_dummy {} {
    return [list dummy fold.inp [expr {[dict get [device_item fold.inp] ng] + 4}]]
}

proc pair_row {first second} {
    return [list [group mos [list {dummy fold.inp 2} [list mos $first half] [list mos $second half] {dummy fold.inp 2}]]]
}

proc bias_small_row {} {
    return [list \
        [group mos {{mos bias.M5 all} {mos bias.M8 all} {mos bias.M13 all} {mos bias.M19 all} {mos bias.M15 all} {mos bias.M16 all}}] \
        [group mos {{mos bias.M21 all} {mos bias.M24 all} {mos bias.M25 all} {mos bias.M26 all}}] \
        [group mos [list [pair_dummy]]]]
}

proc bias_mirror_row {} {
    set long [concat {{dummy bias.M2 1}} [centred_units {bias.M2 bias.M4 bias.M10 bias.M7}] {{dummy bias.M2 1}}]
    set short [concat {{dummy bias.M1 1}} [centred_units {bias.M1 bias.M3 bias.M9 bias.M6}] {{dummy bias.M1 1}}]
    return [list [group mos $long] [group mos $short]]
}

proc bias_pmos_row {} {
    set mirror [concat {{dummy bias.M11 1}} [centred_units {bias.M11 bias.M12 bias.M14}] {{dummy bias.M11 1}}]
    lappend mirror {mos bias.M17 all} {mos bias.M18 all} {mos bias.M20 all} {mos bias.M22 all} {mos bias.M23 all}
    return [list [group mos $mirror]]
}

# feedback array: Rin and Rf alternate, and their sum ends sit side by side at the right
set feedback_order {dummy Rin1 Rf5 Rf4 Rin2 Rin3 Rf3 Rf2 Rin4 Rin5 Rf1 dummy}

set rows [list \
    [miller_row] \
    [output_row] \
    [class_ab_row] \
    [folding_row 0 fold.cas_m] \
    [folding_row 1 fold.cas_o] \
    [mirror_row] \
    [feedback_row] \
    [pair_row fold.inp fold.inn] \
    [pair_row fold.inn fold.inp] \
    [bias_small_row] \
    [bias_mirror_row] \
    [bias_pmos_row]]

# device placement
#
# units are generated off to the side, measured, and moved to their place. The
# generator leaves the edit cell inside the device it drew, so the top cell is
# loaded again after each one.

set instance_count 0

# the generator names a cell by a short hash of its parameters, and two different
# devices can meet on one name, where the second is drawn into the first. A tag
# parameter that the generator ignores is varied until the name is free.
set cell_signatures [dict create]

proc free_cell_name {generator params} {
    global cell_signatures
    for {set salt 0} {$salt < 100} {incr salt} {
        set trial [concat $params [list tag $salt]]
        set merged [dict merge [sg13g2::${generator}_defaults] $trial]
        catch {set merged [sg13g2::${generator}_check $merged]}
        set cell ${generator}_[magic::get_gencell_hash $merged]
        if {![dict exists $cell_signatures $cell] || [dict get $cell_signatures $cell] eq $params} {
            dict set cell_signatures $cell $params
            return [list $cell $trial]
        }
    }
    error "no free cell name for $generator $params"
}

proc generate {generator name params} {
    global top_cell instance_count
    lassign [free_cell_name $generator $params] cell trial
    load $top_cell -silent
    # apart from the others, since the same cell may not be placed twice on one spot
    box -3000um [expr {$instance_count * 40}]um -3000um [expr {$instance_count * 40}]um
    magic::gencell sg13g2::$generator $name {*}$trial
    load $top_cell -silent
    if {[lsearch [cellname list childinst $top_cell] $name] < 0} {
        error "device $name did not land in $top_cell"
    }
    if {[instance list celldef $name] ne $cell} {
        error "device $name was drawn as [instance list celldef $name], not $cell"
    }
    incr instance_count
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc place {name centre_x centre_y size} {
    lassign $size width height
    set left [snap [expr {$centre_x - $width / 2.0}]]
    set bottom [snap [expr {$centre_y - $height / 2.0}]]
    select cell $name
    move to ${left}um ${bottom}um
    select clear
    return [list [expr {$left + $width / 2.0}] [expr {$bottom + $height / 2.0}]]
}

proc mos_generator {unit} {
    return [expr {[dict get $unit model] eq "sg13_hv_pmos" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
}

# build every unit once, to learn its size

set unit_serial 0
set row_records {}
foreach row $rows {
    set group_records {}
    foreach group_item $row {
        set kind [dict get $group_item kind]
        set units {}
        switch -- $kind {
            mos {
                foreach spec [dict get $group_item units] {
                    set unit [mos_unit $spec]
                    set name [string map {. _} [dict get $unit key]]_[incr unit_serial]
                    if {[dict get $unit role] eq "dummy"} {set name dummy_$unit_serial}
                    set size [generate [mos_generator $unit] $name [list \
                        w [dict get $unit w] l [dict get $unit l] nf [dict get $unit nf] \
                        conn_gates 1 viagate 0 guard 0 doports 0]]
                    set expected [expr {[dict get $unit width] + ([dict get $unit model] eq "sg13_hv_pmos" ? 1.24 : 0.0)}]
                    if {abs([lindex $size 0] - $expected) > 0.011} {
                        error "$name is [lindex $size 0] um wide, [format %.3f $expected] um expected"
                    }
                    dict set unit name $name
                    dict set unit size $size
                    lappend units $unit
                }
            }
            rz {
                set key [lindex [dict get $group_item units] 0]
                set item [device_item $key]
                set name [string map {. _} $key]
                set size [generate rppd $name [list w [dict get $item w] l [dict get $item l] \
                    nx 1 bar 0 guard 1 vias 0 doports 0]]
                dict incr fingers_used $key 1
                lassign [dict get $item nets] top bottom
                set unit [dict create type rppd name $name size $size w [dict get $item w] \
                    l [dict get $item l] nx 1 terminals [list [list $top $bottom]]]
                dict set unit width [lindex $size 0]
                lappend units $unit
            }
            rarray {
                set terminals {}
                set width_set {}
                foreach position $feedback_order {
                    if {$position eq "dummy"} {
                        lappend terminals {vss vss}
                        continue
                    }
                    set item [device_item fb.$position]
                    dict incr fingers_used fb.$position 1
                    lappend width_set [list [dict get $item w] [dict get $item l]]
                    lassign [dict get $item nets] first second
                    # the sum end always at the top
                    if {$second eq "sum"} {
                        lappend terminals [list $second $first]
                    } else {
                        lappend terminals [list $first $second]
                    }
                }
                if {[llength [lsort -unique $width_set]] != 1} {error "feedback units differ in size: $width_set"}
                lassign [lindex $width_set 0] w l
                set size [generate rppd feedback_array [list w $w l $l nx [llength $feedback_order] \
                    bar 0 guard 1 vias 0 doports 0]]
                set unit [dict create type rppd name feedback_array size $size w $w l $l \
                    nx [llength $feedback_order] terminals $terminals]
                dict set unit width [lindex $size 0]
                lappend units $unit
            }
            cap {
                set key [lindex [dict get $group_item units] 0]
                set item [device_item $key]
                set name [string map {. _} $key]
                set size [generate cap_cmim $name [list w [dict get $item w] l [dict get $item l]]]
                dict incr fingers_used $key 1
                set unit [dict create type cap name $name size $size nets [dict get $item nets] \
                    side [dict get $group_item side]]
                dict set unit width [lindex $size 0]
                lappend units $unit
            }
        }
        dict set group_item units $units
        lappend group_records $group_item
    }
    lappend row_records $group_records
}

# every device of the netlists is drawn, with all its fingers
dict for {key item} $devices {
    set wanted [expr {[dict get $item model] in {sg13_hv_nmos sg13_hv_pmos} ? [dict get $item ng] : 1}]
    set drawn 0
    if {[dict exists $fingers_used $key]} {set drawn [dict get $fingers_used $key]}
    if {$drawn != $wanted} {error "$key: $drawn fingers drawn, $wanted in the netlist"}
}

# horizontal placement within each row, left-aligned for now

set group_gap 4.0
set gate_via_margin 0.95
set ring_margin 2.4

proc segment_key {unit} {
    if {[dict get $unit role] eq "dummy"} {return ""}
    return [list [lindex [dict get $unit nets] 1] [dict get $unit w]]
}

set row_widths {}
set placed_rows {}
foreach group_records $row_records {
    set cursor 0.0
    set placed_groups {}
    foreach group_item $group_records {
        set kind [dict get $group_item kind]
        set units [dict get $group_item units]
        set placed_units {}
        if {$kind eq "mos"} {
            set first [lindex $units 0]
            set left_mode [expr {[dict get $first role] ne "dummy" && [dict get $first l] < 0.5}]
            set left_edge $cursor
            set margin [expr {$left_mode ? $gate_via_margin : 0.0}]
            if {[dict get $group_item ring]} {set margin [expr {$margin + $ring_margin}]}
            set x [expr {$cursor + $margin}]
            set previous ""
            foreach unit $units {
                set key [segment_key $unit]
                if {$previous ne ""} {
                    set gap [dict get $group_item gap]
                    if {$key ne "" && $key ne [segment_key $previous] && [dict get $unit l] < 0.5} {
                        set gap 1.3
                    }
                    set x [expr {$x + $gap}]
                }
                dict set unit cx [expr {$x + [dict get $unit width] / 2.0}]
                set x [expr {$x + [dict get $unit width]}]
                lappend placed_units $unit
                set previous $unit
            }
            dict set group_item diffusion_left [expr {$left_edge + $margin}]
            dict set group_item diffusion_right $x
            set right [expr {$x + 1.0}]
            if {[dict get $group_item ring]} {set right [expr {$right + 0.2}]}
        } else {
            set left_edge $cursor
            set x $cursor
            foreach unit $units {
                dict set unit cx [expr {$x + [dict get $unit width] / 2.0}]
                set x [expr {$x + [dict get $unit width]}]
                lappend placed_units $unit
            }
            set right $x
        }
        dict set group_item units $placed_units
        dict set group_item left $left_edge
        dict set group_item right $right
        lappend placed_groups $group_item
        set cursor [expr {$right + $group_gap}]
    }
    lappend row_widths [expr {$cursor - $group_gap}]
    lappend placed_rows $placed_groups
}

set core_right [tcl::mathfunc::max {*}$row_widths]
set band_left [expr {$core_right + 2.0}]

# wiring records: each pin rises on metal2 into its row's channel

set pins {}
proc add_pin {row net x y {width 0.2}} {
    global pins
    lappend pins [list $row $net [snap $x] [snap $y] $width]
}

proc well_net {group_item} {
    foreach unit [dict get $group_item units] {
        if {[dict get $unit role] ne "dummy"} {return [lindex [dict get $unit nets] 3]}
    }
    return vdd
}

# a strip of substrate or well contacts
proc tie_strip {name kind x1 y1 x2 y2} {
    if {$kind eq "well"} {
        set diffusion hvnsubdiff
        set contact hvnsubdiffcont
    } else {
        set diffusion hvpsubdiff
        set contact hvpsubdiffcont
    }
    paint_rect $diffusion $x1 $y1 $x2 $y2
    paint_rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    if {$x2 - $x1 > $y2 - $y1} {
        paint_rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.07}] [expr {$x2 - 0.02}] [expr {$y2 - 0.07}]
    } else {
        paint_rect metal1 [expr {$x1 + 0.07}] [expr {$y1 + 0.02}] [expr {$x2 - 0.07}] [expr {$y2 - 0.02}]
    }
}

# one side of the ring around a guarded group
set ring_groups [dict create]
proc ring_side {name side} {
    global ring_groups
    lassign [dict get $ring_groups $name] left right bottom top
    switch -- $side {
        south {return [list $left $bottom $right [expr {$bottom + 0.4}]]}
        north {return [list $left [expr {$top - 0.4}] $right $top]}
        west {return [list $left $bottom [expr {$left + 0.4}] $top]}
        east {return [list [expr {$right - 0.4}] $bottom $right $top]}
    }
}

# metal1 bar over the top gate contacts of one run of units, with its via
proc gate_segment {row segment} {
    lassign $segment net first_contact first_gate last_gate gate_y l
    if {$l < 0.5} {
        # short gates leave no room for a via between the contacts
        set via_x [expr {$first_contact - 0.6}]
        set bar_left [expr {$via_x - 0.15}]
    } else {
        set via_x $first_gate
        set bar_left [expr {$first_gate - $l / 2.0}]
    }
    paint_rect metal1 $bar_left [expr {$gate_y - 0.08}] [expr {$last_gate + $l / 2.0}] [expr {$gate_y + 0.08}]
    via1_on_bar $via_x $gate_y
    add_pin $row $net $via_x $gate_y
}

set power_nets {vdd vss out}
set output_row 1

proc track_width {row net} {
    global power_nets output_row
    if {$net in $power_nets && $row == $output_row} {return 10.0}
    if {$net in {vdd vss}} {return 1.0}
    return 0.3
}

proc track_gap {width} {
    return [expr {$width >= 1.0 ? 1.0 : 0.35}]
}

# vertical placement, devices and pins, row by row from the bottom

set row_bottom 0.0
set resistor_blocks {}
set channels {}
set row_index 0
set sum_label ""

foreach placed_groups $placed_rows {
    set shift [expr {$core_right - [lindex $row_widths $row_index]}]
    set base [expr {$row_bottom + $row_base}]
    set row_top [expr {$row_bottom + 1.0}]
    foreach group_item $placed_groups {
        set kind [dict get $group_item kind]
        set group_top $row_top
        switch -- $kind {
            mos {
                set top_diffusion $base
                foreach unit [dict get $group_item units] {
                    set top_diffusion [expr {max($top_diffusion, $base + [dict get $unit w])}]
                }
                set segments {}
                set previous_key ""
                foreach unit [dict get $group_item units] {
                    set w [dict get $unit w]
                    lassign [place [dict get $unit name] [expr {[dict get $unit cx] + $shift}] \
                        [expr {$base + $w / 2.0}] [dict get $unit size]] cx cy
                    set nf [dict get $unit nf]
                    set pitch [dict get $unit pitch]
                    lassign [dict get $unit nets] drain gate source bulk
                    set gate_y [expr {$cy + $w / 2.0 + 0.22}]
                    set wide [expr {[dict get $group_item wide] ? 0.5 : 0.2}]
                    for {set column 0} {$column <= $nf} {incr column} {
                        set x [expr {$cx + ($column - $nf / 2.0) * $pitch}]
                        set net [expr {$column % 2 ? $source : $drain}]
                        add_pin $row_index $net $x $cy [expr {$net in $power_nets ? $wide : 0.2}]
                    }
                    set first_contact [expr {$cx - $nf / 2.0 * $pitch}]
                    set first_gate [expr {$first_contact + $pitch / 2.0}]
                    set last_gate [expr {$cx + $nf / 2.0 * $pitch - $pitch / 2.0}]
                    set key [segment_key $unit]
                    if {$key eq ""} {
                        # dummy: gate tied to the source beside it
                        paint_rect metal1 $first_gate [expr {$cy + $w / 2.0 - 0.3}] \
                            [expr {$first_contact + $pitch + 0.15}] [expr {$gate_y + 0.08}]
                    } elseif {$key eq $previous_key} {
                        lset segments end 3 $last_gate
                    } else {
                        lappend segments [list $gate $first_contact $first_gate $last_gate $gate_y [dict get $unit l]]
                    }
                    set previous_key $key
                }
                foreach segment $segments {gate_segment $row_index $segment}

                set is_well [expr {[dict get [lindex [dict get $group_item units] 0] model] eq "sg13_hv_pmos"}]
                set tie_kind [expr {$is_well ? "well" : "substrate"}]
                set net_of_tie [expr {$is_well ? [well_net $group_item] : "vss"}]
                set diffusion_left [expr {[dict get $group_item diffusion_left] + $shift}]
                set diffusion_right [expr {[dict get $group_item diffusion_right] + $shift}]
                if {[dict get $group_item ring]} {
                    set ring [list [expr {$diffusion_left - 2.5}] [expr {$diffusion_right + 0.95}] \
                        [expr {$base - 1.4}] [expr {$top_diffusion + 1.4}]]
                    dict set ring_groups [dict get $group_item name] $ring
                    set pin_x [expr {$diffusion_right + 0.75}]
                    set group_top [expr {$top_diffusion + 1.4}]
                    set well_box [list [expr {[lindex $ring 0] - 0.62}] [expr {[lindex $ring 1] + 0.62}]]
                } else {
                    set tie_right [expr {$diffusion_right + 1.0}]
                    tie_strip tie_row${row_index} $tie_kind [expr {[dict get $group_item left] + $shift}] \
                        [expr {$base - 1.4}] $tie_right [expr {$base - 1.0}]
                    set pin_x [expr {$tie_right - 0.2}]
                    set group_top [expr {$top_diffusion + 0.37}]
                    set well_box [list [expr {[dict get $group_item left] + $shift - 0.62}] [expr {$tie_right + 0.62}]]
                }
                via1_on_bar $pin_x [expr {$base - 1.2}]
                add_pin $row_index $net_of_tie $pin_x [expr {$base - 1.2}]
                if {$is_well} {
                    set group_top [expr {$group_top + 0.62}]
                    paint_rect nwell [lindex $well_box 0] $row_bottom [lindex $well_box 1] $group_top
                }
            }
            rz -
            rarray {
                set unit [lindex [dict get $group_item units] 0]
                lassign [dict get $unit size] width height
                lassign [place [dict get $unit name] [expr {[dict get $unit cx] + $shift}] \
                    [expr {$row_bottom + 0.3 + $height / 2.0}] [dict get $unit size]] cx cy
                set w [dict get $unit w]
                set l [dict get $unit l]
                set nx [dict get $unit nx]
                set contact_y [expr {$l / 2.0 + 0.28}]
                set sum_contacts {}
                set index 0
                foreach terminal_pair [dict get $unit terminals] {
                    lassign $terminal_pair top bottom
                    set x [expr {$cx + ($index - ($nx - 1) / 2.0) * ($w + 0.48)}]
                    set offset [expr {$w / 4.0}]
                    if {$top eq "sum"} {
                        lappend sum_contacts $x
                    } else {
                        via1_on_bar [expr {$x - $offset}] [expr {$cy + $contact_y}]
                        add_pin $row_index $top [expr {$x - $offset}] [expr {$cy + $contact_y}]
                    }
                    via1_on_bar [expr {$x + $offset}] [expr {$cy - $contact_y}]
                    add_pin $row_index $bottom [expr {$x + $offset}] [expr {$cy - $contact_y}]
                    incr index
                }
                if {[llength $sum_contacts]} {
                    # the sum ends of Rin and Rf joined in place, next to the input pair
                    set sum_left [expr {[tcl::mathfunc::min {*}$sum_contacts] - $w / 2.0 + 0.02}]
                    set sum_right [expr {[tcl::mathfunc::max {*}$sum_contacts] + $w / 2.0 - 0.02}]
                    set sum_label [list $sum_left [expr {$cy + $contact_y - 0.08}] $sum_right [expr {$cy + $contact_y + 0.08}]]
                    paint_rect metal1 {*}$sum_label
                }
                set body_x [expr {($nx - 1) / 2.0 * ($w + 0.48) + $w / 2.0 + 0.2}]
                set body_y [expr {$l / 2.0 + 0.45 + 0.2}]
                lappend resistor_blocks [list [expr {$cx - $body_x}] [expr {$cy - $body_y}] [expr {$cx + $body_x}] [expr {$cy + $body_y}]]
                set ring_x [expr {$cx - $width / 2.0 + 0.46}]
                set ring_y [expr {$cy + $height / 2.0 - 0.46}]
                via1_on_bar $ring_x $ring_y
                add_pin $row_index vss $ring_x $ring_y
                set group_top [expr {$cy + $height / 2.0}]
            }
            cap {
                set unit [lindex [dict get $group_item units] 0]
                lassign [dict get $unit size] width height
                lassign [place [dict get $unit name] [expr {[dict get $unit cx] + $shift}] \
                    [expr {$row_bottom + 0.3 + $height / 2.0}] [dict get $unit size]] cx cy
                lassign [dict get $unit nets] plate bottom_plate
                set side [dict get $unit side]
                set landing [expr {$cy + $height / 2.0 + 2.4}]
                set plate_x [expr {$cx + $side * 6.0}]
                set bottom_x [expr {$cx - $side * 6.0}]

                # top plate: TopMetal1 out past the plate edge, then down
                # the strip starts 3 um inside the plate's top edge (0.8 um in from the cell's), so it lands on a plate of any size
                paint_rect metal6 [expr {$plate_x - 2.0}] [expr {$cy + $height / 2.0 - 3.82}] [expr {$plate_x + 2.0}] [expr {$landing + 1.2}]
                paint_rect metal5 [expr {$plate_x - 1.5}] [expr {$landing - 1.0}] [expr {$plate_x + 1.5}] [expr {$landing + 1.0}]
                via_at 5 [expr {$plate_x - 0.45}] [expr {$landing - 0.45}] [expr {$plate_x + 0.45}] [expr {$landing + 0.45}]

                # bottom plate: a Metal5 tab
                paint_rect metal5 [expr {$bottom_x - 1.5}] [expr {$cy + $height / 2.0 - 0.5}] [expr {$bottom_x + 1.5}] [expr {$landing + 1.0}]

                foreach x [list $plate_x $bottom_x] net [list $plate $bottom_plate] {
                    paint_rect metal4 [expr {$x - 0.8}] [expr {$landing - 0.8}] [expr {$x + 0.8}] [expr {$landing + 0.8}]
                    paint_rect metal3 [expr {$x - 0.8}] [expr {$landing - 0.8}] [expr {$x + 0.8}] [expr {$landing + 0.8}]
                    foreach level {4 3 2} {
                        via_at $level [expr {$x - 0.3}] [expr {$landing - 0.3}] [expr {$x + 0.3}] [expr {$landing + 0.3}]
                    }
                    add_pin $row_index $net $x $landing
                }
                set group_top [expr {$landing + 1.2}]
            }
        }
        set row_top [expr {max($row_top, $group_top)}]
    }

    # channel tracks, lowest first in order of name, supplies on top
    set row_pins [lsearch -all -inline -index 0 $pins $row_index]
    set nets [lsort -unique [lmap pin $row_pins {lindex $pin 1}]]
    set nets [concat [lmap net $nets {expr {$net in $power_nets ? [continue] : $net}}] \
        [lmap net $power_nets {expr {$net in $nets ? $net : [continue]}}]]
    set y [expr {$row_top + 0.8}]
    set tracks {}
    foreach net $nets {
        set width [track_width $row_index $net]
        lappend tracks [list $net [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + [track_gap $width]}]
    }
    lappend channels [list $row_index $tracks]
    set row_bottom [expr {$y + 0.5}]
    incr row_index
}

# ties around the output pair: one named piece a side, so that each can be dropped on its own
tie_strip moutn_south substrate {*}[ring_side moutn south]
tie_strip moutn_west substrate {*}[ring_side moutn west]
tie_strip moutn_north substrate {*}[ring_side moutn north]
tie_strip moutn_east substrate {*}[ring_side moutn east]
tie_strip moutp_south well {*}[ring_side moutp south]
tie_strip moutp_west well {*}[ring_side moutp west]
tie_strip moutp_north well {*}[ring_side moutp north]
tie_strip moutp_east well {*}[ring_side moutp east]

# drops must clear each other in every channel
foreach channel $channels {
    set row [lindex $channel 0]
    set row_pins [lsort -real -index 2 [lsearch -all -inline -index 0 $pins $row]]
    for {set index 1} {$index < [llength $row_pins]} {incr index} {
        lassign [lindex $row_pins [expr {$index - 1}]] - net_a x_a y_a width_a
        lassign [lindex $row_pins $index] - net_b x_b y_b width_b
        set space [expr {$x_b - $width_b / 2.0 - $x_a - $width_a / 2.0}]
        set needed [expr {max($width_a, $width_b) > 0.39 ? 0.24 : 0.21}]
        if {$space < $needed - 0.001} {
            error "row $row: drops of $net_a at $x_a and $net_b at $x_b are [format %.3f $space] um apart"
        }
    }
}

# spines in the band on the right: nets that leave their row, and the ports

set ports {vdd vss in sum inn out vcm ibias pd trim1 trim0}
set net_rows [dict create]
foreach channel $channels {
    lassign $channel row tracks
    foreach track $tracks {dict lappend net_rows [lindex $track 0] $row}
}
set spine_x [dict create]
set x $band_left
set spine_nets {}
foreach net [lsort [dict keys $net_rows]] {
    if {$net in $power_nets} continue
    if {[llength [dict get $net_rows $net]] > 1 || $net in $ports} {lappend spine_nets $net}
}
foreach net $spine_nets {
    dict set spine_x $net [list [expr {$x + 0.15}] 0.3]
    set x [expr {$x + 0.7}]
}
set x [expr {$x + 1.0}]
foreach net $power_nets {
    dict set spine_x $net [list [expr {$x + 5.0}] 10.0]
    set x [expr {$x + 11.0}]
}

# tracks, drops and vias
set spine_span [dict create]
foreach channel $channels {
    lassign $channel row tracks
    foreach track $tracks {
        lassign $track net track_y track_width
        set net_pins [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $pins $row] $net]
        set left 1e9
        set right -1e9
        foreach pin $net_pins {
            lassign $pin - - x y width
            set left [expr {min($left, $x - $width / 2.0 - 0.1)}]
            set right [expr {max($right, $x + $width / 2.0 + 0.1)}]
            paint_rect metal2 [expr {$x - $width / 2.0}] [expr {$y - 0.1}] [expr {$x + $width / 2.0}] [expr {$track_y + $track_width / 2.0}]
            via_at 2 [expr {$x - $width / 2.0}] [expr {$track_y - $track_width / 2.0 + 0.05}] \
                [expr {$x + $width / 2.0}] [expr {$track_y + $track_width / 2.0 - 0.05}]
        }
        if {[dict exists $spine_x $net]} {
            lassign [dict get $spine_x $net] spine_center spine_width
            set right [expr {$spine_center + $spine_width / 2.0 + 0.1}]
            via_at 3 [expr {$spine_center - $spine_width / 2.0}] [expr {$track_y - $track_width / 2.0 + 0.05}] \
                [expr {$spine_center + $spine_width / 2.0}] [expr {$track_y + $track_width / 2.0 - 0.05}]
            dict lappend spine_span $net [expr {$track_y - $track_width / 2.0}] [expr {$track_y + $track_width / 2.0}]
        }
        paint_rect metal3 $left [expr {$track_y - $track_width / 2.0}] $right [expr {$track_y + $track_width / 2.0}]
        dict set track_box $net [list $left [expr {$track_y - $track_width / 2.0}] $right [expr {$track_y + $track_width / 2.0}]]
    }
}
set spine_box [dict create]
dict for {net span} $spine_span {
    lassign [dict get $spine_x $net] spine_center spine_width
    set bottom [tcl::mathfunc::min {*}$span]
    set top [tcl::mathfunc::max {*}$span]
    # a port met in one channel still needs its Metal4 minimum area
    if {$top - $bottom < 1.0} {
        set middle [expr {($top + $bottom) / 2.0}]
        set bottom [expr {$middle - 0.5}]
        set top [expr {$middle + 0.5}]
    }
    set rect [list [expr {$spine_center - $spine_width / 2.0}] $bottom [expr {$spine_center + $spine_width / 2.0}] $top]
    paint_rect metal4 {*}$rect
    dict set spine_box $net $rect
}

# ports, labelled on metal in the top cell

set port_index 0
foreach net $ports {
    incr port_index
    if {$net eq "sum"} {
        if {$sum_label eq ""} {error "sum has no metal of its own"}
        set_box {*}$sum_label
        label sum c metal1
    } elseif {[dict exists $spine_box $net]} {
        set_box {*}[dict get $spine_box $net]
        label $net c metal4
    } elseif {[dict exists $track_box $net]} {
        set_box {*}[dict get $track_box $net]
        label $net c metal3
    } else {
        error "port $net has no metal"
    }
    port make $port_index
}

# EXTBlock over the rppd bodies
#
# Magic's GDS output leaves EXTBlock (111/0) out, and without it an rppd is plain
# poly. The blocks are written here as a small GDS of their own and read back
# read-only, so that Magic writes them unchanged.

proc gds_record {type data} {
    return [binary format S [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text \0}
    return $text
}

proc write_block_gds {path cell layer rects} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $stamp]
    append data [gds_record 0206 [gds_string extblock]]
    # database unit 1 nm, user unit 1 um
    append data [gds_record 0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]]
    append data [gds_record 0502 $stamp]
    append data [gds_record 0606 [gds_string $cell]]
    foreach rect $rects {
        # outwards onto the 5 nm grid
        lassign $rect x1 y1 x2 y2
        set x1 [expr {int(floor($x1 * 200.0)) * 5}]
        set y1 [expr {int(floor($y1 * 200.0)) * 5}]
        set x2 [expr {int(ceil($x2 * 200.0)) * 5}]
        set y2 [expr {int(ceil($y2 * 200.0)) * 5}]
        append data [gds_record 0800 ""]
        append data [gds_record 0D02 [binary format S $layer]]
        append data [gds_record 0E02 [binary format S 0]]
        append data [gds_record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [gds_record 1100 ""]
    }
    append data [gds_record 0700 ""]
    append data [gds_record 0400 ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

write_block_gds build/layout/kenab_core_extblock.gds kenab_core_extblock 111 $resistor_blocks
gds readonly true
gds read build/layout/kenab_core_extblock.gds
load $top_cell -silent
box 0um 0um 0um 0um
getcell kenab_core_extblock child 0 0 parent 0 0

# every device sits in the top cell, and no device holds another
set placed [lsearch -all -inline -not [cellname list childinst $top_cell] kenab_core_extblock*]
if {[llength $placed] != $instance_count} {
    error "[llength $placed] instances in $top_cell, $instance_count generated"
}
foreach cell [cellname list children $top_cell] {
    if {[llength [cellname list children $cell]] > 0} {error "$cell holds [cellname list children $cell]"}
}

load $top_cell -silent
select top cell
lassign [box values] x1 y1 x2 y2
puts "row widths: [lmap width $row_widths {format %.1f $width}]"
puts [format "kenab_core: %d devices, %.1f um x %.1f um, %.0f um2" $instance_count \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
gds write build/layout/kenab_core.gds
quit -noprompt
