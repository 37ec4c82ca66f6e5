# Usage: tclsh layout/rules.tcl FILE.gds [TOPCELL]
# The geometry is measured by rules.py beside this script, in the Python that
# PYTHON_EXE names (python3 on the path without it), which needs klayout.

proc fail {message} {
    puts stderr "rules: [string map {= { }} $message]"
    exit 2
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh layout/rules.tcl FILE.gds \[TOPCELL\]"
}
lassign $argv path top

if {![file isfile $path]} {
    fail "$path: no such file"
}
if {![file readable $path]} {
    fail "$path: cannot be read"
}

# interpreter
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
    if {![file isfile $python] || ![file executable $python]} {
        fail "the Python interpreter $python named by PYTHON_EXE is missing or not executable"
    }
} else {
    set python [lindex [auto_execok python3] 0]
    if {$python eq ""} {
        fail "no Python interpreter, PYTHON_EXE is unset and python3 is not on the path"
    }
}

set script [file join [file dirname [file normalize [info script]]] rules.py]
set command [list $python $script $path]
if {$top ne ""} {
    lappend command $top
}

# rules.py exits 3 on a broken rule, 2 when it cannot run, 1 only on a traceback
if {[catch {exec {*}$command >@ stdout 2>@ stderr} message options]} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            switch -- [lindex $code 2] {
                2 {exit 2}
                3 {exit 1}
                default {fail "rules.py stopped with status [lindex $code 2]"}
            }
        }
        CHILDKILLED {
            fail "rules.py was killed by [lindex $code 2]"
        }
        default {
            fail "cannot run $python ([lindex [split $message \n] 0])"
        }
    }
}
exit 0
