package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches logic.tcl]

proc case_text {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
proc fails {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list NONE "no error"]
}

# OUTPUT PARSING

test logic-1.1 {a clean run: the figures and no FAIL line} -body {
    set result [logicbench::parse_output [case_text logic_good.txt]]
    list [dict get $result failures] [dict get $result unknown_outputs] \
         [dict get $result conversions] [llength [dict get $result fail_lines]]
} -result {0 0 2107 0}

test logic-1.2 {failures and unknown outputs are kept apart, with every FAIL line} -body {
    set result [logicbench::parse_output [case_text logic_failed.txt]]
    list [dict get $result failures] [dict get $result unknown_outputs] \
         [llength [dict get $result fail_lines]]
} -result {2 1 3}

test logic-1.3 {a missing, garbled or repeated summary line fails} -body {
    list [lindex [fails {logicbench::parse_output [case_text logic_no_unknown_line.txt]}] 0] \
         [lindex [fails {logicbench::parse_output [case_text logic_garbled.txt]}] 0] \
         [lindex [fails {logicbench::parse_output [case_text logic_twice.txt]}] 0] \
         [lindex [fails {logicbench::parse_output ""}] 0]
} -result {LOGIC LOGIC LOGIC LOGIC}

test logic-1.4 {a FAIL line that the counts miss fails} -body {
    lindex [fails {logicbench::parse_output [case_text logic_uncounted.txt]}] 0
} -result LOGIC

test logic-1.5 {a fatal error of the model fails even with a clean summary} -body {
    fails {logicbench::parse_output [case_text logic_fatal.txt]}
} -match glob -result {LOGIC {*simulator error*unknown parameter*}}

# PARAMETERS AND RUN

test logic-2.1 {the parameter file: unequal gains, no noise} -body {
    set path [file join $root build unit logic_test.params]
    file mkdir [file dirname $path]
    logicbench::write_params $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp -line {^gain_a 2.010$} $text] [regexp -line {^gain_b 1.992$} $text] \
         [regexp -line {^noise_uv 0$} $text] [regexp -line {^vref 0.5$} $text]
} -result {1 1 1 1}

test logic-2.2 {the parameter file names exactly the parameters that the model reads} -body {
    set names {}
    foreach file [glob -directory [file join $root model] *.sv] {
        set channel [open $file r]
        set text [read $channel]
        close $channel
        foreach {- name} [regexp -all -inline {return "(\w+)";} $text] { lappend names $name }
    }
    set written [dict keys $logicbench::params]
    set missing {}
    foreach name $names { if {$name ni $written} { lappend missing $name } }
    set extra {}
    foreach name $written { if {$name ni $names} { lappend extra $name } }
    list [expr {[llength $names] > 0}] $missing $extra
} -result {1 {} {}}

test logic-2.3 {no model sources fails} -body {
    lindex [fails {logicbench::run $root [file join $root build unit logic_empty] {}}] 0
} -result LOGIC

test logic-2.4 {a model that does not compile fails} -body {
    set bad [file join $root build unit logic_bad_model.sv]
    set channel [open $bad w]
    puts $channel "module adc_model(input logic clk) garbled"
    close $channel
    fails {logicbench::run $root [file join $root build unit logic_bad] [list $bad]}
} -match glob -result {LOGIC {*compile failed*}}

cleanupTests
