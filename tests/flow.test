package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow flow.tcl]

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

# FIGURES REPORT

test flow-1.1 {known figures of both corners, the cells and the area} -body {
    set figures [flow::parse_figures [case_text flow_figures.txt]]
    set corners [dict get $figures corners]
    list [dict get $corners slow setup_slack] [dict get $corners fast hold_slack] \
         [dict get $corners slow power_w] [dict get $corners fast power_w] \
         [dict get $figures cells] [dict get $figures area_um2]
} -result {27.8937 0.0603 4.73e-04 5.79e-04 5693 64751.2}

test flow-1.2 {the worst corner of each figure, in both orders} -body {
    set first [flow::worst [flow::parse_figures [case_text flow_figures.txt]] {slow fast}]
    set second [flow::worst [flow::parse_figures [case_text flow_figures_swapped.txt]] {slow fast}]
    list [dict get $first setup_slack] [dict get $first setup_slack_corner] \
         [dict get $first hold_slack] [dict get $first hold_slack_corner] \
         [dict get $first power_w] [dict get $first power_corner] \
         [dict get $second setup_slack_corner] [dict get $second hold_slack_corner] \
         [dict get $second power_corner] [dict get $second hold_slack]
} -result {27.8937 slow 0.0603 fast 5.79e-04 fast fast slow slow 0.0603}

test flow-1.3 {a negative slack is the worst} -body {
    set text [string map {"hold_slack 0.4131" "hold_slack -0.0120"} [case_text flow_figures.txt]]
    set worst [flow::worst [flow::parse_figures $text] {slow fast}]
    list [dict get $worst hold_slack] [dict get $worst hold_slack_corner]
} -result {-0.0120 slow}

test flow-1.4 {a missing, garbled or truncated report fails} -body {
    list [lindex [fails {flow::parse_figures [case_text flow_figures_no_hold.txt]}] 0] \
         [lindex [fails {flow::parse_figures [case_text flow_figures_garbled.txt]}] 0] \
         [lindex [fails {flow::parse_figures [case_text flow_figures_truncated.txt]}] 0] \
         [lindex [fails {flow::parse_figures [case_text flow_figures_no_power.txt]}] 0] \
         [lindex [fails {flow::parse_figures ""}] 0]
} -result {FLOW FLOW FLOW FLOW FLOW}

test flow-1.5 {a corner missing from the report fails} -body {
    lindex [fails {flow::worst [flow::parse_figures [case_text flow_figures.txt]] {slow fast typ}}] 0
} -result FLOW

test flow-1.6 {a missing report file fails} -body {
    lindex [fails {flow::read_file [file join $here cases flow_no_such_report.txt]}] 0
} -result FLOW

test flow-1.7 {supply current from power at 1.2 V} -body {
    list [format %.2f [flow::supply_ua 4.73e-04]] [format %.2f [flow::supply_ua 1.2e-06]] \
         [lindex [fails {flow::supply_ua abc}] 0] [lindex [fails {flow::supply_ua -1e-6}] 0]
} -result {394.17 1.00 FLOW FLOW}

test flow-1.8 {the total of a power report} -body {
    list [flow::power_total [case_text flow_power_typ.txt]] \
         [lindex [fails {flow::power_total [case_text flow_power_no_total.txt]}] 0] \
         [lindex [fails {flow::power_total [case_text flow_power_garbled.txt]}] 0] \
         [lindex [fails {flow::power_total [case_text flow_figures.txt]}] 0]
} -result {2.66e-04 FLOW FLOW FLOW}

# DETAILED ROUTE

test flow-2.1 {the violations of the last iteration} -body {
    list [flow::route_violations [case_text flow_route_clean.txt]] \
         [flow::route_violations [case_text flow_route_dirty.txt]]
} -result {0 7}

test flow-2.2 {a route that did not finish, or no count, fails} -body {
    list [lindex [fails {flow::route_violations [case_text flow_route_unfinished.txt]}] 0] \
         [lindex [fails {flow::route_violations "Complete detail routing."}] 0]
} -result {FLOW FLOW}

# CPU TIME

test flow-3.1 {the CPU time of the steps, user and system} -body {
    format %.2f [flow::cpu_seconds [list \
        "Elapsed time: 0:59.60\[h:\]min:sec. CPU time: user 59.17 sys 0.44 (100%). Peak memory: 60500KB." \
        "log text\nElapsed time: 1:38.10\[h:\]min:sec. CPU time: user 205.05 sys 1.22 (187%). Peak memory: 758392KB."]]
} -result 265.88

test flow-3.2 {a step log without its CPU time, or no log, fails} -body {
    list [lindex [fails {flow::cpu_seconds [list "CPU time: user 1.0 sys 0.5" "killed"]}] 0] \
         [lindex [fails {flow::cpu_seconds {}}] 0]
} -result {FLOW FLOW}

cleanupTests
