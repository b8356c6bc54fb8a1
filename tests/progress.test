package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches progress.tcl]

# TESTER LOG

test progress-1.1 {starts of a tester log, in order, with their simulated times} -body {
    set starts [progress::tester_lines "ready 700.517\nstart d0 cv A 800.717\nstart tm tm B 2800.716\n"]
    list [llength $starts] [lindex $starts end 0] [lindex $starts end 2] [lindex $starts end 3]
} -result {2 tm B 2800.716}

test progress-1.2 {a log before ready, and an empty one, start nothing} -body {
    list [llength [progress::tester_lines "ready 700.5\n"]] [llength [progress::tester_lines ""]]
} -result {0 0}

test progress-1.3 {a garbled line fails} -body {
    catch {progress::tester_lines "start d0 cv A\n"} message
    set message
} -result {unreadable tester log line: start d0 cv A}

cleanupTests
