namespace eval record {}

proc record::finite {value} {
    expr {$value == $value && abs($value) <= 1.7976931348623157e308}
}

# Lines whose first field starts with '#' are comments. ngspice never
# writes them, but the records typed out for the tests name their
# generator that way.
proc record::load {path columns} {
    if {![file exists $path]} {
        error "record $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open record $path: $channel"
    }
    set text [read $channel]
    close $channel

    set data [lrepeat $columns {}]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path line $number: expected $columns columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || ![finite $field]} {
                error "$path line $number: field '$field' is not a finite number"
            }
        }
        for {set column 0} {$column < $columns} {incr column} {
            lset data $column end+1 [expr {double([lindex $fields $column])}]
        }
        lappend lines $number
    }
    if {[llength $lines] == 0} {
        error "record $path holds no data"
    }
    dict create path $path columns $data lines $lines
}

proc record::column {record index} {
    lindex [dict get $record columns] $index
}

proc record::check_increasing {record index name} {
    set values [column $record $index]
    set lines [dict get $record lines]
    set previous [lindex $values 0]
    for {set row 1} {$row < [llength $values]} {incr row} {
        set value [lindex $values $row]
        if {$value <= $previous} {
            error [format "%s line %d: %s %.9g does not increase on %.9g" \
                [dict get $record path] [lindex $lines $row] $name $value $previous]
        }
        set previous $value
    }
}

proc record::check_monotonic {record index name} {
    set values [column $record $index]
    if {[llength $values] > 1 && [lindex $values 1] < [lindex $values 0]} {
        set values [lmap value $values {expr {-$value}}]
    }
    set lines [dict get $record lines]
    set previous [lindex $values 0]
    for {set row 1} {$row < [llength $values]} {incr row} {
        set value [lindex $values $row]
        if {$value <= $previous} {
            error [format "%s line %d: %s turns back or stands still" \
                [dict get $record path] [lindex $lines $row] $name]
        }
        set previous $value
    }
}

# wrdata repeats the scale before every vector
proc record::check_same {record first second name} {
    set lines [dict get $record lines]
    foreach a [column $record $first] b [column $record $second] line $lines {
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
            error [format "%s line %d: the two %s columns differ (%.9g and %.9g)" \
                [dict get $record path] $line $name $a $b]
        }
    }
}

# time out time in, as wrdata writes v(out) v(in) from a transient
proc record::read_step {path} {
    set record [load $path 4]
    check_same $record 0 2 time
    check_increasing $record 0 time
    if {[llength [column $record 0]] < 3} {
        error "record $path holds [llength [column $record 0]] rows, a step needs at least 3"
    }
    dict create path $path time [column $record 0] out [column $record 1] in [column $record 3]
}

# Index of the last sample at or before t, by bisection. Times are
# strictly increasing and t lies within them.
proc record::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $times $high] <= $t} {
        return $high
    }
    return $low
}

proc record::value_at {times values t} {
    set index [locate $times $t]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    interpolate [lindex $times $index] [lindex $values $index] \
        [lindex $times $index+1] [lindex $values $index+1] $t
}

proc record::interpolate {x0 y0 x1 y1 x} {
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}
