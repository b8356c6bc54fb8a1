package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches convfig.tcl]

proc near {a b {tolerance 1e-9}} { expr {abs($a - $b) <= $tolerance} }
proc fails {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list NONE "no error"]
}

# IDEAL CODE

test ideal-1.1 {known codes: a factor of 2 in vref or a swapped sign would move them} -body {
    list [convfig::ideal_code 0.0 0.5] [convfig::ideal_code -1e-6 0.5] \
         [convfig::ideal_code 0.25 0.5] [convfig::ideal_code -0.25 0.5] \
         [convfig::ideal_code 0.6 0.5] [convfig::ideal_code -0.6 0.5]
} -result {512 511 768 256 1023 0}

test ideal-1.2 {the held inputs sit in the middle of their codes} -body {
    list [convfig::ideal_code -0.452637 0.5] [convfig::ideal_code 0.455566 0.5]
} -result {48 978}

test ideal-1.3 {bad vref or input fails} -body {
    list [lindex [fails {convfig::ideal_code 0.1 0.0}] 0] \
         [lindex [fails {convfig::ideal_code 0.1 -0.5}] 0] \
         [lindex [fails {convfig::ideal_code abc 0.5}] 0] \
         [lindex [fails {convfig::ideal_code "" 0.5}] 0]
} -result {CONVFIG CONVFIG CONVFIG CONVFIG}

test ideal-1.4 {code of x, clamped} -body {
    list [convfig::code_of_x 0.0] [convfig::code_of_x 0.5] [convfig::code_of_x -0.5] \
         [convfig::code_of_x 1.5] [convfig::code_of_x -1.5] [convfig::code_of_x -0.0001]
} -result {512 768 256 1023 0 511}

# ERRORS AND WORST CASE

test errors-1.1 {worst error picked whichever the order} -body {
    set v {-0.2 0.1}
    set a [list [expr {[convfig::ideal_code -0.2 0.5] + 3}] [expr {[convfig::ideal_code 0.1 0.5] - 1}]]
    set b [list [expr {[convfig::ideal_code -0.2 0.5] - 1}] [expr {[convfig::ideal_code 0.1 0.5] + 3}]]
    list [convfig::code_errors $v $a 0.5] [convfig::worst_abs [convfig::code_errors $v $a 0.5]] \
         [convfig::code_errors $v $b 0.5] [convfig::worst_abs [convfig::code_errors $v $b 0.5]]
} -result {{3 -1} 3 {-1 3} 3}

test errors-1.2 {worst magnitude, negative or positive, first or last} -body {
    list [convfig::worst_abs {-5 2}] [convfig::worst_abs {2 -5}] [convfig::worst_abs {0.25 -0.5 0.4}]
} -result {5 5 0.5}

test errors-1.3 {missing or garbled values fail} -body {
    list [lindex [fails {convfig::code_errors {0.1} {} 0.5}] 0] \
         [lindex [fails {convfig::code_errors {} {} 0.5}] 0] \
         [lindex [fails {convfig::code_errors {0.1} {x} 0.5}] 0] \
         [lindex [fails {convfig::worst_abs {}}] 0] \
         [lindex [fails {convfig::worst_abs {1 nan?}}] 0]
} -result {CONVFIG CONVFIG CONVFIG CONVFIG CONVFIG}

# LINE FIT, GAIN AND OFFSET

set vins {-0.4 -0.1 0.2 0.35}
proc line {a slope} { lmap v $::vins {expr {$a + $slope * $v}} }

test fit-1.1 {ideal line: no gain or offset error, no residual} -body {
    lassign [convfig::gain_offset $vins [line 511.5 1024] 0.5] gain offset
    lassign [convfig::line_fit $vins [line 511.5 1024]] a b residuals
    list [near $gain 0] [near $offset 0] [near [convfig::worst_abs $residuals] 0] [near $b 1024]
} -result {1 1 1 1}

test fit-1.2 {twice the slope is +100 %, a swapped sign -200 %, a shift of 3 codes +3 LSB} -body {
    lassign [convfig::gain_offset $vins [line 511.5 2048] 0.5] double
    lassign [convfig::gain_offset $vins [line 511.5 -1024] 0.5] swapped
    lassign [convfig::gain_offset $vins [line 514.5 1024] 0.5] - shifted
    lassign [convfig::gain_offset $vins [line 508.5 1024] 0.5] - lowered
    list [near $double 100 1e-6] [near $swapped -200 1e-6] [near $shifted 3 1e-6] [near $lowered -3 1e-6]
} -result {1 1 1 1}

test fit-1.3 {one bent point carries the largest residual, in either place} -body {
    set result {}
    foreach index {1 2} {
        set codes [line 511.5 1024]
        lset codes $index [expr {[lindex $codes $index] + 2.0}]
        lassign [convfig::line_fit $vins $codes] - - residuals
        set sum [expr [join $residuals +]]
        set top [lsearch -exact $residuals [tcl::mathfunc::max {*}$residuals]]
        lappend result [near $sum 0] $top [expr {[convfig::worst_abs $residuals] > 1.0}]
    }
    set result
} -result {1 1 1 1 2 1}

test fit-1.4 {too few points, equal inputs or a garbled code fail} -body {
    list [lindex [fails {convfig::line_fit {0.1 0.2} {600 700}}] 0] \
         [lindex [fails {convfig::line_fit {0.1 0.1 0.1} {600 601 602}}] 0] \
         [lindex [fails {convfig::line_fit {0.1 0.2 0.3} {600 x 700}}] 0] \
         [lindex [fails {convfig::gain_offset {0.1 0.2 0.3} {600 650 700} 0}] 0]
} -result {CONVFIG CONVFIG CONVFIG CONVFIG}

# RECORDS

set good "# comment
cv in1 A - 11 01 00 01 01 01 01 01 01 01
tm t B +1 11 [join [lrepeat 20 01]]
"

test records-1.1 {parse and decode} -body {
    set records [convfig::parse_records $good]
    list [llength $records] [lrange [convfig::decisions [dict get [lindex $records 0] bits]] 0 2] \
         [dict get [lindex $records 1] pair] [dict get [lindex $records 1] force] \
         [convfig::record_line [lindex $records 0]]
} -result {2 {1 0 -1} B +1 {cv in1 A - 11 01 00 01 01 01 01 01 01 01}}

test records-1.2 {garbled records fail} -body {
    set result {}
    foreach bad [list "cv in1 A - 11 01" \
                      "cv in1 C - [join [lrepeat 10 01]]" \
                      "cv in1 A - [join [lrepeat 10 0x]]" \
                      "xx in1 A - [join [lrepeat 10 01]]" \
                      "cv in1 A 2 [join [lrepeat 10 01]]" \
                      "tm t A +1 [join [lrepeat 10 01]]" \
                      "cv in1"] {
        lappend result [lindex [fails [list convfig::parse_records $bad]] 0]
    }
    lappend result [lindex [fails {convfig::decisions {11 10}}] 0]
} -result {CONVFIG CONVFIG CONVFIG CONVFIG CONVFIG CONVFIG CONVFIG CONVFIG}

test records-1.3 {an empty file holds no record} -body {
    llength [convfig::parse_records "# nothing\n\n"]
} -result 0

# TOOL OUTPUTS

test weights-1.1 {weight lines read, word in lower case} -body {
    convfig::parse_weights "G_A = 1.9981\nG_B = 2.0004\nW = 0x7FF38034\nW_p13 = 0x7ff38034\n"
} -result {1.9981 2.0004 0x7ff38034}

test weights-1.2 {a missing or garbled weight line fails} -body {
    list [lindex [fails {convfig::parse_weights "G_A = 1.99\nW = 0x80008000\n"}] 0] \
         [lindex [fails {convfig::parse_weights "G_A = 1.99\nG_B = 2.0\nW = 0x800080\n"}] 0] \
         [lindex [fails {convfig::parse_weights ""}] 0]
} -result {CONVFIG CONVFIG CONVFIG}

test codes-1.1 {codes read per label} -body {
    convfig::parse_codes "code in1 48\ncode in2 183\ncode in1 49\ndone\n"
} -result {in1 {48 49} in2 183}

test codes-1.2 {an unfinished run or a code out of range fails} -body {
    list [lindex [fails {convfig::parse_codes "code in1 48\n"}] 0] \
         [lindex [fails {convfig::parse_codes "code in1 4800\ndone\n"}] 0]
} -result {CONVFIG CONVFIG}

# RECOMBINATION

test x-1.1 {G = 2 gives the binary fraction} -body {
    list [near [convfig::x_value {1 0 -1 1} A 0.5 0.5] [expr {0.5 - 0.125 + 0.0625}]] \
         [near [convfig::x_value {-1 -1} B 0.5 0.5] -0.75]
} -result {1 1}

test x-1.2 {the pairs alternate from the named first pair} -body {
    list [near [convfig::x_value {1 1} A 0.4 0.6] 0.76] [near [convfig::x_value {1 1} B 0.4 0.6] 0.76] \
         [near [convfig::x_value {1 0} B 0.4 0.6] 0.4] [near [convfig::x_value {1 0} A 0.4 0.6] 0.6]
} -result {1 1 1 1}

test x-1.3 {bad decisions, pairs or weights fail} -body {
    set result {}
    foreach arguments {{{} A 0.5 0.5} {{1} C 0.5 0.5} {{2} A 0.5 0.5} {{1} A 1.0 0.5} {{1} A 0.5 0.0} {{1} A 0.5 x}} {
        lappend result [lindex [fails [list convfig::x_value {*}$arguments]] 0]
    }
    set result
} -result {CONVFIG CONVFIG CONVFIG CONVFIG CONVFIG CONVFIG}

cleanupTests
