# stub: ports only, no devices yet
load kenab_core -silent
set port_index 0
foreach net {vdd vss in sum inn out vcm ibias pd trim1 trim0} {
    box [expr {$port_index * 4}]um 0um [expr {$port_index * 4 + 2}]um 2um
    paint metal2
    label $net c metal2
    port make [incr port_index]
}
gds write build/layout/kenab_core.gds
quit -noprompt
