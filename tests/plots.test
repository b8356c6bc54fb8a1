package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches plots.tcl]

proc fails {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [dict get $options -errorcode]
    }
    return NONE
}

# SETTLE WAVEFORM

test plots-1.1 {the residue step in mV off its final value, time from the switches closing} -body {
    set text "0 -0.5\n700e-9 -0.5\n703e-9 -0.5\n"
    for {set k 0} {$k <= 20} {incr k} {
        append text "[expr {705e-9 + $k * 5e-9}] [expr {0.5 - 0.002 * exp(-$k)}]\n"
    }
    append text "1100e-9 0.5\n"
    set rows [plots::settle_rows $text]
    list [llength $rows] [format %.1f [lindex $rows 1 0]] [format %.1f [lindex $rows 1 1]] \
        [format %.3f [lindex $rows 2 1]] [format %.3f [lindex $rows end 1]]
} -result {21 0.0 -1000.0 -2.000 -0.000}

test plots-1.2 {a waveform that stops before the amplify phase, or a garbled line, fails} -body {
    list [fails {plots::settle_rows "0 0\n1e-9 0.1\n"}] [fails {plots::settle_rows "0 0\n1e-9 x\n"}] \
        [fails {plots::settle_rows ""}]
} -result {PLOTS PLOTS PLOTS}

# LOOP GAIN

test plots-2.1 {loop gain in dB and its phase from wrdata's frequency and value columns} -body {
    set text "1e3 1000 1e3 -1.5 1e3 100 1e3 -179\n1e6 0.1 1e6 -120 1e6 0.01 1e6 -200\n"
    set rows [plots::bode_rows $text]
    list [format %.1f [lindex $rows 0 1]] [lindex $rows 0 2] [format %.1f [lindex $rows 1 1]] [lindex $rows 1 2]
} -result {60.0 -1.5 -20.0 -120}

test plots-2.2 {a short row or a zero magnitude fails} -body {
    list [fails {plots::bode_rows "1e3 1000 1e3 -1.5\n1e6 1 1e6 -2\n"}] \
        [fails {plots::bode_rows "1e3 0 1e3 -1.5 1e3 1 1e3 1\n1e6 1 1e6 -2 1e6 1 1e6 1\n"}]
} -result {PLOTS PLOTS}

cleanupTests
