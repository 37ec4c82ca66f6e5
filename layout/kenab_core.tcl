units microns
drc off
set core kenab_core
load $core -silent

# leaf netlists
proc read_spice {path} {return [split [regsub -all {\n\+} [read [set handle [open $path]]][close $handle] { }] \n]}

set devices [dict create]
foreach line [read_spice cells/kenab_core.spice] {
    if {![regexp {^x\S+\s+(.*\S)\s+(kenab_\S+)\s*$} $line -> top_nets cell]} continue
    set leaf [string range $cell 6 end]
    set port_map [dict create]
    foreach line [read_spice build/netlist/$cell.spice] {
        if {[regexp {^\*\*\.subckt\s+\S+\s+(.*\S)} $line -> ports]} {
            foreach port $ports net $top_nets {dict set port_map $port $net}
        } elseif {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            set nets [lsearch -all -inline -not $rest *=*]
            set params [dict create ng 1]
            foreach {- key value} [regexp -all -inline {(\w+)=(\S+?)u?(?:\s|$)} $rest] {dict set params [string tolower $key] $value}
            set mapped [lmap net [lrange $nets 0 end-1] {expr {[dict exists $port_map $net] ? [dict get $port_map $net] : $net}}]
            dict set devices $leaf.$name [dict merge $params [dict create model [lindex $nets end] nets $mapped]]
        }
    }
}

# terminals a net has over all devices, resistor bodies left out
dict for {key item} $devices {
    foreach net [lrange [dict get $item nets] 0 [expr {[dict get $item model] eq "rppd" ? 1 : 3}]] {dict incr net_uses $net}
}

# drawing
source layout/draw.tcl
set serial 0

# every terminal that rises on metal2 to a track: row, net, x, y, drop width
set pins {}
proc pin {row net x y {width 0.2}} {lappend ::pins [list $row $net [snap $x] [snap $y] $width]}

proc place {name cx cy width height} {
    select cell $name
    move to [snap [expr {$cx - $width / 2.0}]]um [snap [expr {$cy - $height / 2.0}]]um
    return [list [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}] [expr {$cx + $width / 2.0}] [expr {$cy + $height / 2.0}]]
}

proc tie_strip {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "well" ? "hvnsubdiff" : "hvpsubdiff"}]
    lappend ::obstacles [list $x1 $y1 $x2 $y2]
    paint_rect $diffusion $x1 $y1 $x2 $y2
    paint_rect ${diffusion}cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    lassign [expr {$x2 - $x1 > $y2 - $y1 ? {0.02 0.07} : {0.07 0.02}}] along across
    paint_rect metal1 [expr {$x1 + $along}] [expr {$y1 + $across}] [expr {$x2 - $along}] [expr {$y2 - $across}]
}

# MOS group: units {KEY FINGERS} or {dummy KEY FINGERS} left to right from x = left, diffusion
# from y = base up, over one tie strip or inside a ring of four. Dummies are strapped on
# metal1 down to the tie strip, their gates to the source beside them.
proc mos_group {row left base units {ring ""}} {
    global devices rings
    set first [lindex $units 0]
    set x [expr {$left + ($ring ne "" ? 2.4 : 0.0)}]
    if {[lindex $first 0] ne "dummy" && [dict get $devices [lindex $first 0] l] < 0.5} {set x [expr {$x + 0.95}]}
    set diffusion_left $x
    lassign [list $base none {}] top previous bars
    foreach unit $units {
        set dummy [expr {[lindex $unit 0] eq "dummy"}]
        lassign [lrange $unit $dummy end] key count
        set item [dict get $devices $key]
        lassign [list [dict get $item ng] [dict get $item l] [dict get $item model]] ng l model
        set nf [expr {$count eq "all" ? $ng : $count eq "half" ? $ng / 2 : $count}]
        set w [expr {round(double([dict get $item w]) / $ng * 100.0) / 100.0}]
        set pitch [expr {$l + 0.38}]
        set gate_key [expr {$dummy ? "" : [list [lindex [dict get $item nets] 1] $w]}]
        if {$previous ne "none"} {set x [expr {$x + ($gate_key ne "" && $gate_key ne $previous && $l < 0.5 ? 1.3 : 0.3)}]}
        set width [expr {$nf * $pitch + 0.3}]
        lassign [generate $::core $model $key [list w $w l $l nf $nf conn_gates 1 viagate 0 guard 0 doports 0]] name size_x size_y
        lassign [list [expr {$x + $width / 2.0}] [expr {$base + $w / 2.0}]] cx cy
        lappend ::obstacles [place $name $cx $cy $size_x $size_y]
        set first_contact [expr {$cx - $nf / 2.0 * $pitch}]
        set gate_y [expr {$cy + $w / 2.0 + 0.22}]
        if {$dummy} {
            paint_rect metal1 [expr {$first_contact + $pitch / 2.0}] [expr {$cy + $w / 2.0 - 0.3}] \
                [expr {$first_contact + $pitch + 0.15}] [expr {$gate_y + 0.08}]
            for {set column 0} {$column <= $nf} {incr column} {
                set column_x [expr {$first_contact + $column * $pitch}]
                paint_rect metal1 [expr {$column_x - 0.08}] [expr {$base - 1.2}] [expr {$column_x + 0.08}] [expr {$base + 0.3}]
            }
        } else {
            lassign [dict get $item nets] drain gate source
            for {set column 0} {$column <= $nf} {incr column} {
                set net [expr {$column % 2 ? $source : $drain}]
                set drop [expr {$ring ne "" && $net in {vdd vss out} ? 0.5 : 0.2}]
                pin $row $net [expr {$first_contact + $column * $pitch}] $cy $drop
            }
            set last_gate [expr {$cx + $nf / 2.0 * $pitch - $pitch / 2.0}]
            if {$gate_key eq $previous} {lset bars end 2 $last_gate} else {lappend bars [list $gate $first_contact $last_gate $gate_y $l]}
        }
        set previous $gate_key
        set x [expr {$x + $width}]
        set top [expr {max($top, $base + $w)}]
    }

    # gate bars; short gates leave no room for a via between the contacts
    foreach bar $bars {
        lassign $bar gate first_contact last_gate gate_y l
        set via_x [expr {$l < 0.5 ? $first_contact - 0.6 : $first_contact + ($l + 0.38) / 2.0}]
        set bar_left [expr {$l < 0.5 ? $via_x - 0.15 : $via_x - $l / 2.0}]
        paint_rect metal1 $bar_left [expr {$gate_y - 0.08}] [expr {$last_gate + $l / 2.0}] [expr {$gate_y + 0.08}]
        via1_at $via_x $gate_y
        pin $row $gate $via_x $gate_y
    }

    # ties, and the well of a PMOS group on the bulk of its first device
    set pmos [expr {[dict get $devices [lindex $first end-1] model] eq "sg13_hv_pmos"}]
    set tie_net [expr {$pmos ? [lindex [dict get $devices [lindex [lsearch -inline -not -index 0 $units dummy] 0] nets] 3] : "vss"}]
    if {$ring ne ""} {
        dict set rings $ring [set box [list [expr {$diffusion_left - 2.5}] [expr {$x + 0.95}] [expr {$base - 1.4}] [expr {$top + 1.4}]]]
        lassign [list [expr {$x + 0.75}] [expr {$x + 1.2}]] tie_x right
        set well [list [expr {[lindex $box 0] - 0.62}] [expr {[lindex $box 1] + 0.62}] [expr {$top + 2.02}]]
    } else {
        lassign [list [expr {$x + 0.8}] [expr {$x + 1.0}]] tie_x right
        tie_strip [expr {$pmos ? "well" : "substrate"}] $left [expr {$base - 1.4}] $right [expr {$base - 1.0}]
        set well [list [expr {$left - 0.62}] [expr {$right + 0.62}] [expr {$top + 0.99}]]
    }
    via1_at $tie_x [expr {$base - 1.2}]
    pin $row $tie_net $tie_x [expr {$base - 1.2}]
    lassign $well well_left well_right well_top
    if {$pmos} {paint_rect nwell $well_left [expr {$base - 2.02}] $well_right $well_top}
    return [list $left [expr {$base - 2.02}] $right [expr {$top + ($pmos ? 0.99 : 0.37)}]]
}

# one side of a ring around a group
proc ring_side {name side} {
    lassign [dict get $::rings $name] left right bottom top
    set sides [list south [list $left $bottom $right [expr {$bottom + 0.4}]] north [list $left [expr {$top - 0.4}] $right $top]]
    lappend sides west [list $left $bottom [expr {$left + 0.4}] $top] east [list [expr {$right - 0.4}] $bottom $right $top]
    return [dict get $sides $side]
}

# rppd units in one guard ring, {KEY}, {KEY reversed} or dummy; an end shared with a neighbour is
# strapped on metal1 in place, and rises to the channel unless the strap is all of its net
proc resistor_group {row name left bottom units} {
    global devices
    set ends {}
    foreach unit $units {
        lassign $unit key order
        if {$key eq "dummy"} {lappend ends {vss vss}; continue}
        set pair [lrange [dict get $devices $key nets] 0 1]
        lappend ends [expr {$order eq "reversed" ? [lreverse $pair] : $pair}]
        lassign [list [dict get $devices $key w] [dict get $devices $key l]] w l
    }
    set count [llength $units]
    lassign [generate $::core rppd $name [list w $w l $l nx $count bar 0 guard 1 vias 0 doports 0]] name width height
    lassign [list [expr {$left + $width / 2.0}] [expr {$bottom + 0.3 + $height / 2.0}]] cx cy
    set bounds [place $name $cx $cy $width $height]
    # the guard ring's outer edge lies 0.31 um inside the cell's box
    lappend ::obstacles [lmap value $bounds sign {1 1 -1 -1} {expr {$value + $sign * 0.31}}]
    set contact_y [expr {$l / 2.0 + 0.28}]
    foreach side {0 1} sign {1 -1} offset [list [expr {-$w / 4.0}] [expr {$w / 4.0}]] {
        set y [expr {$cy + $sign * $contact_y}]
        for {set index 0} {$index < $count} {incr index} {
            set net [lindex $ends $index $side]
            set x [expr {$cx + ($index - ($count - 1) / 2.0) * ($w + 0.48)}]
            set joined [expr {$index + 1 < $count && [lindex $ends [expr {$index + 1}] $side] eq $net && $net ne "vss"}]
            if {$joined} {paint_rect metal1 [expr {$x - $w / 2.0 + 0.02}] [expr {$y - 0.08}] [expr {$x + $w * 1.5 + 0.46}] [expr {$y + 0.08}]}
            if {$index > 0 && [lindex $ends [expr {$index - 1}] $side] eq $net && $net ne "vss"} continue
            if {$joined && [dict get $::net_uses $net] == 2} continue
            via1_at [expr {$x + $offset}] $y
            pin $row $net [expr {$x + $offset}] $y
        }
    }
    lassign $bounds x1 - - y2
    via1_at [expr {$x1 + 0.46}] [expr {$y2 - 0.46}]
    pin $row vss [expr {$x1 + 0.46}] [expr {$y2 - 0.46}]
    return $bounds
}

# a Miller capacitor, its top plate led out on TopMetal1 on the side given (-1 left, 1 right)
proc capacitor {row left bottom key side} {
    set item [dict get $::devices $key]
    lassign [generate $::core cap_cmim $key [list w [dict get $item w] l [dict get $item l]]] name width height
    lassign [list [expr {$left + $width / 2.0}] [expr {$bottom + 0.3 + $height / 2.0}]] cx cy
    set bounds [place $name $cx $cy $width $height]
    lassign [dict get $item nets] plate bottom_plate
    set landing [expr {$cy + $height / 2.0 + 2.4}]
    lassign [list [expr {$cx + $side * 6.0}] [expr {$cx - $side * 6.0}]] plate_x bottom_x

    # the strip starts 3 um inside the plate's top edge, so it lands on a plate of any size
    paint_rect metal6 [expr {$plate_x - 2.0}] [expr {$cy + $height / 2.0 - 3.82}] [expr {$plate_x + 2.0}] [expr {$landing + 1.2}]
    paint_rect metal5 [expr {$plate_x - 1.5}] [expr {$landing - 1.0}] [expr {$plate_x + 1.5}] [expr {$landing + 1.0}]
    via_at 5 {*}[around $plate_x $landing 0.45]
    paint_rect metal5 [expr {$bottom_x - 1.5}] [expr {$cy + $height / 2.0 - 0.5}] [expr {$bottom_x + 1.5}] [expr {$landing + 1.0}]
    foreach x [list $plate_x $bottom_x] net [list $plate $bottom_plate] {
        foreach layer {metal4 metal3} {paint_rect $layer {*}[around $x $landing 0.8]}
        foreach level {4 3 2} {via_at $level {*}[around $x $landing 0.3]}
        pin $row $net $x $landing
    }
    return $bounds
}

# floorplan, rows from the bottom; every group's left edge and diffusion base are given
# miller capacitors below the output pair
resistor_group 0 miller_r1 18.0 0.0 {comp.R1}
set miller_c1 [capacitor 0 22.0 0.0 comp.C1 -1]
set miller_c2 [capacitor 0 51.0 0.0 comp.C2 1]
resistor_group 0 miller_r2 79.8 0.0 {comp.R2}

# output: the two class-AB loops mirrored about the output pair
mos_group 1 0.0 39.9 {{ab.Mabp all}}
mos_group 1 7.81 39.9 {{ab.Mcp2 all}}
mos_group 1 15.62 39.9 {{ab.Mcp1 all}}
mos_group 1 23.43 39.9 {{ab.Moutp all}} moutp
mos_group 1 55.68 39.9 {{ab.Moutn all}} moutn
mos_group 1 79.47 39.9 {{ab.Mcn1 all} {ab.Mcn2 all} {ab.Mabn all}}

# class-AB bias and replica, then the folded mirror with the mirror_p clamp outside its dummies
mos_group 2 11.0 65.2 {{ab.Mrpp all}}
mos_group 2 18.81 65.2 {{ab.Mcns all} {ab.Mclp all} {ab.Mclabp all}}
mos_group 2 41.29 65.2 {{ab.Mrpn all} {ab.Mcps all} {ab.Mcln all} {ab.Mclabn all}}
mos_group 2 57.04 65.2 {{fold.clamp all} {dummy fold.bot_m 2} {fold.bot_m 2} {fold.bot_o 2} {fold.bot_o 2} {fold.bot_m 2}
    {dummy fold.bot_m 2} {fold.ncas_m all} {fold.ncas_o all}}

# folding sources in alternating three-finger units over two rows, a cascode beside each
set sources [concat {*}[lrepeat 5 {{fold.src_m 3} {fold.src_o 3}}]]
mos_group 3 21.9 91.9 [concat {{dummy fold.src_m 1}} $sources {{dummy fold.src_m 1} {fold.cas_m all}}]
mos_group 4 21.9 111.5 [concat {{dummy fold.src_m 1}} [lreverse $sources] {{dummy fold.src_m 1} {fold.cas_o all}}]

# input pair as a cross-quad with the tail beside it; the feedback chain and the tap
# switches on its left, so that the taps and sum stay short
set feedback_units {dummy fb.R1 {fb.R2 reversed} fb.R7 {fb.R8 reversed} fb.R9 {fb.R10 reversed}
    fb.R3 {fb.R4 reversed} fb.R5 {fb.R6 reversed} fb.R11 {fb.R12 reversed} dummy}
set feedback [resistor_group 5 feedback 3.0 129.1 $feedback_units]
mos_group 5 42.28 131.1 {{gain.Mna all} {gain.Mnb all} {gain.Minvn all}}
mos_group 5 54.22 131.1 {{gain.Mpa all} {gain.Mpb all} {gain.Minvp all}}
set pair_low [mos_group 5 66.01 131.1 {{dummy fold.inp 2} {fold.inn half} {fold.inp half} {dummy fold.inp 2} {fold.tail half}}]
set pair_high [mos_group 6 66.01 161.7 {{dummy fold.inp 2} {fold.inp half} {fold.inn half} {dummy fold.inp 2} {fold.tail half}}]

# bias: PMOS beside the pair, NMOS above, mirror units spread evenly about each array's middle
proc centred_units {keys} {
    lassign {} left middle
    foreach key $keys {
        set count [dict get $::devices $key ng]
        lappend left {*}[lrepeat [expr {$count / 2}] [list $key 1]]
        if {$count % 2} {lappend middle [list $key 1]}
    }
    return [concat $left $middle [lreverse $left]]
}
mos_group 6 11.77 161.7 [concat {{dummy bias.M11 1}} [centred_units {bias.M11 bias.M12}] {{dummy bias.M11 1}} \
    {{bias.M17 all} {bias.M18 all} {bias.M14 all} {bias.M27 all} {bias.M20 all} {bias.M22 all} {bias.M23 all}}]
mos_group 7 5.3 186.9 [concat {{dummy bias.M2 1}} [centred_units {bias.M2 bias.M4 bias.M10 bias.M7}] {{dummy bias.M2 1}}]
mos_group 7 43.46 186.9 [concat {{dummy bias.M1 1}} [centred_units {bias.M1 bias.M3 bias.M9 bias.M6}] {{dummy bias.M1 1}}]
mos_group 7 63.62 186.9 {{bias.M5 all} {bias.M8 all} {bias.M13 all} {bias.M19 all} {bias.M28 all} {bias.M15 all} {bias.M16 all}}
mos_group 7 86.2 186.9 {{bias.M21 all} {bias.M24 all} {bias.M25 all} {bias.M26 all}}

# ties around the output pair, one strip a side
foreach side {south west north east} {tie_strip substrate {*}[ring_side moutn $side]}
foreach side {south west north east} {tie_strip well {*}[ring_side moutp $side]}

# channel tracks from the bottom of each channel, {NET WIDTH} where not 0.3 um; the pair's
# channels mirror each other, so that fold_m and fold_o see the same neighbours
set channels {
    0 30.7 {zp zn gate_p gate_n {out 2} {vss 1}}
    1 50.7 {cp1 abp gate_p gate_n abn cn1 {vdd 2} {out 2} {vss 2}}
    2 77.9 {pdb pd vbp abp mirror_p gate_p gate_n mirror_n abn vbn vbnc bot_m bot_o {vdd 1} {vss 1}}
    3 104.7 {mirror_p vbpc fold_m vbp fold_o {vdd 1}}
    4 124.3 {gate_p vbpc fold_o vbp fold_m {vdd 1}}
    5 145.7 {n2 n10 tap_a tap_b gain2b gain2 in out {vss 1} {vdd 1} vbn vcm fold_o tail fold_m inn sum}
    6 172.9 {inn fold_m tail fold_o vcm vbn {vss 1} {vdd 1} vbp vbpc vbnc pstack ncopy pd pdb}
    7 193.1 {ref ibias fixed low0 leg0 low1 leg1 nstack trim0 trim1 pd pdb vbn vbnc vbp vbpc {vss 1}}
}

# metal4 spines from the left edge of the band, fold_m and fold_o on either side of the tail;
# inn rises over the pair, between the gate vias of its two halves, to keep the sum node short
set band_left 90.0
set spines {ibias trim0 trim1 pd pdb vbnc vbn gain2 in vcm vbp fold_m tail fold_o vbpc
    gate_n abn abp gate_p mirror_p {vss 2} {vdd 2} {out 2}}
set spine_at [dict create inn {72.3 0.3}]
set x $band_left
foreach entry $spines {
    lassign [concat $entry 0.3] net width
    if {$width >= 1.0} {set x [expr {$x + 0.75}]}
    dict set spine_at $net [list [expr {$x + $width / 2.0}] $width]
    set x [expr {$x + $width + 0.25}]
}

# tracks, the drops that rise to them, and the vias onto the spines
lassign {} spine_span track_box
foreach {row y tracks} $channels {
    foreach entry $tracks {
        lassign [concat $entry 0.3] net width
        set row_pins [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $pins $row] $net]
        lassign {1e9 -1e9} left right
        foreach item $row_pins {
            lassign $item - - pin_x pin_y drop
            set left [expr {min($left, $pin_x - $drop / 2.0 - 0.1)}]
            set right [expr {max($right, $pin_x + $drop / 2.0 + 0.1)}]
            paint_rect metal2 [expr {$pin_x - $drop / 2.0}] [expr {$pin_y - 0.1}] [expr {$pin_x + $drop / 2.0}] [expr {$y + $width}]
            via_at 2 [expr {$pin_x - $drop / 2.0}] [expr {$y + 0.05}] [expr {$pin_x + $drop / 2.0}] [expr {$y + $width - 0.05}]
        }
        if {$row_pins ne "" && [dict exists $spine_at $net]} {
            lassign [dict get $spine_at $net] spine_x spine_width
            lassign [list [expr {min($left, $spine_x - $spine_width / 2.0 - 0.1)}] [expr {max($right, $spine_x + $spine_width / 2.0 + 0.1)}]] left right
            via_at 3 [expr {$spine_x - $spine_width / 2.0}] [expr {$y + 0.05}] [expr {$spine_x + $spine_width / 2.0}] [expr {$y + $width - 0.05}]
            dict lappend spine_span $net $y [expr {$y + $width}]
        }
        if {$row_pins ne ""} {dict set track_box $row $net [list $left $y $right [expr {$y + $width}]]}
        set y [expr {$y + $width + ($width >= 1.0 ? 1.0 : 0.35)}]
    }
}

foreach item $pins {if {![dict exists $track_box {*}[lrange $item 0 1]]} {error "row [lindex $item 0]: no track for [lindex $item 1]"}}

# sum runs on past the inn gate via, where kenab joins the two
set inn_via [lindex [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $pins 5] inn] 0 2]
dict set track_box 5 sum [lreplace [dict get $track_box 5 sum] 2 2 [expr {$inn_via + 0.5}]]
dict for {row boxes} $track_box {dict for {net rect} $boxes {paint_rect metal3 {*}$rect}}

# a spine met in one channel still needs the metal4 minimum area
dict for {net span} $spine_span {
    lassign [dict get $spine_at $net] spine_x spine_width
    lassign [list [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]] bottom top
    set top [expr {max($top, $bottom + 1.0)}]
    dict set spine_span $net [list [expr {$spine_x - $spine_width / 2.0}] $bottom [expr {$spine_x + $spine_width / 2.0}] $top]
    paint_rect metal4 {*}[dict get $spine_span $net]
}

# fill exclusion over the input pair, the feedback chain and the Miller capacitors
# Activ and GatPoly exclusion keeps 0.2 um off every device, tie and guard ring, because over a
# device it would hide the device from extraction; it is cut out of each area as horizontal slabs.
proc rect_less {rect margin} {
    lassign $rect left bottom right top
    set grown [lsort -real -index 0 [lmap box $::obstacles {lmap value $box sign {-1 -1 1 1} {snap [expr {$value + $sign * $margin}]}}]]
    lassign [list [list $bottom $top] {}] cuts pieces
    foreach {- low - high} [concat {*}$grown] {
        lappend cuts [expr {min(max($low, $bottom), $top)}] [expr {min(max($high, $bottom), $top)}]
    }
    set cuts [lsort -real -unique $cuts]
    foreach y1 [lrange $cuts 0 end-1] y2 [lrange $cuts 1 end] {
        set x $left
        foreach box $grown {
            lassign $box x1 low x2 high
            if {$low >= $y2 || $high <= $y1 || $x1 >= $right || $x2 <= $left} continue
            if {$x1 > $x} {lappend pieces [list $x $y1 $x1 $y2]}
            set x [expr {max($x, $x2)}]
        }
        if {$x < $right} {lappend pieces [list $x $y1 $right $y2]}
    }
    return $pieces
}

set pair [list {*}[lrange $pair_low 0 1] {*}[lrange $pair_high 2 3]]
set areas [list $pair $feedback $miller_c1 $miller_c2]
# the kit's technology locks the obstruction types
foreach layer {obsactive obspoly obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {tech unlock $layer}
foreach rect $areas {
    foreach piece [rect_less [lmap value $rect {snap $value}] 0.2] {
        foreach layer {obsactive obspoly} {paint_rect $layer {*}$piece}
    }
}

# Metal exclusion painted over a via erases it, and over TopMetal1 replaces the metal, so every
# shape drawn before it is painted again. The exclusion then leaves out the core's own wires.
set wires $drawn
foreach rect $areas {foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {paint_rect $layer {*}$rect}}
foreach item $wires {{*}$item}

# ports, labelled on metal in the top cell
set index 0
foreach net {vdd vss in sum inn out vcm ibias pd trim1 trim0 gain2} {
    lassign [expr {$net eq "sum" ? [list metal3 [dict get $track_box 5 sum]] : [list metal4 [dict get $spine_span $net]]}] layer rect
    port_at $net $layer $rect [incr index]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "kenab_core: %d devices, %.1f um x %.1f um, %.0f um2" $serial [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

# kenab: the core with sum joined to inn, every port labelled again in kenab itself
load kenab -silent
box 0um 0um 0um 0um
getcell $core child 0 0 parent 0 0
lassign [dict get $track_box 5 sum] - sum_bottom - sum_top
lassign [dict get $track_box 5 inn] - inn_bottom - inn_top
paint_rect metal3 [expr {$inn_via - 0.15}] $inn_bottom [expr {$inn_via + 0.15}] $sum_top
set index 0
foreach net {vdd vss in out vcm ibias pd trim1 trim0 gain2} {
    paint_rect metal4 {*}[dict get $spine_span $net]
    port_at $net metal4 [dict get $spine_span $net] [incr index]
}

# A second GDS write in one session of Magic loses the pSD over the rppd bodies, so each run
# writes one cell, the one that LAYOUT_CELL names (kenab_core without it).
set written [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : $core}]
load $written -silent
gds write build/layout/$written.gds
quit -noprompt
