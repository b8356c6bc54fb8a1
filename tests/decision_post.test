package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
file mkdir [file join $top build tests]
configure -tmpdir [file join $top build tests] {*}$argv
source [file join $top benches decision_post.tcl]

set vdd 1.2
# select levels of each decision
set levels {1 {1 0 1 0} 0 {1 0 0 1} -1 {0 1 0 1}}
set bits_of {1 11 0 01 -1 00}

proc failure {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [lindex [dict get $opts -errorcode] 0] $msg]
    }
    return [list NONE "no error"]
}

# Select waveforms of one conversion
proc waves {t0 first decisions {used {}}} {
    if {$used eq {}} { set used $decisions }
    set times {0.0}
    foreach c $decision_post::columns { set col($c) {0.0} }
    for {set k 1} {$k <= 9} {incr k} {
        if {$k % 2} { set pair $first } else { set pair [expr {$first eq "A" ? "B" : "A"}] }
        set p [string tolower $pair]
        lappend times [expr {($t0 - 0.2 + 50.0 + (9 + $k) * 100.0 + 5.0) * 1e-9}]
        set high [list amp$p]
        foreach name [list up${p}1 dn${p}1 up${p}2 dn${p}2] bit [dict get $::levels [lindex $used $k-1]] {
            if {$bit} { lappend high $name }
        }
        foreach c $decision_post::columns {
            lappend col($c) [expr {$c in $high ? $::vdd : 0.0}]
        }
    }
    lappend times [expr {[lindex $times end] + 200e-9}]
    foreach c $decision_post::columns { lappend col($c) 0.0 }
    return [list $times [array get col]]
}

proc record {label first decisions} {
    set bits [lmap d $decisions {dict get $::bits_of $d}]
    lappend bits 01
    return [dict create mode cv label $label pair $first force - bits $bits]
}

proc compare {t0s first decisions {used {}} {record_first {}}} {
    if {$record_first eq {}} { set record_first $first }
    lassign [waves 800.2 $first $decisions $used] times columns
    decision_post::compare $times $columns $t0s [list [record x $record_first $decisions]] $::vdd
}

set decisions {1 0 -1 0 1 1 -1 0 0}

# COMPARISON

test decision_post-1.1 {equal decisions: nine checked, none mismatched, four zeros} -body {
    compare {800.2} A $decisions
} -result {9 0 4}

test decision_post-1.2 {a mismatch in each direction, on either pair} -body {
    set out {}
    foreach used [list [concat 0 [lrange $decisions 1 end]] [concat [lindex $decisions 0] 1 [lrange $decisions 2 end]]] {
        lappend out [lindex [compare {800.2} B $decisions $used] 1]
    }
    # a recorded +1 against a used -1, and the reverse
    foreach {rec use} {1 -1 -1 1} {
        set d [concat $rec [lrange $decisions 1 end]]
        set u [concat $use [lrange $decisions 1 end]]
        lappend out [lindex [compare {800.2} A $d $u] 1]
    }
    set out
} -output {*mismatch: conversion x decision 1 recorded 1, DAC used 0*} -match glob -result {1 1 1 1}

test decision_post-1.3 {the record's first pair is not the amplifying one} -body {
    failure {compare {800.2} A $decisions {} B}
} -result {DECISION_POST {phase 11 after 800.2 ns: pair B is not the amplifying one}}

test decision_post-1.4 {conversions started and recorded must agree in number} -body {
    failure {compare {800.2 2800.2} A $decisions}
} -result {DECISION_POST {2 conversions started but 1 recorded}}

test decision_post-1.5 {value at a time: the last sample at or before it, outside fails} -body {
    list [decision_post::at {0.0 1.0 2.0} {5.0 6.0 7.0} 1.5] [decision_post::at {0.0 1.0 2.0} {5.0 6.0 7.0} 1.0] \
         [failure {decision_post::at {0.0 1.0} {0.0 1.0} 2.0}]
} -result {6.0 6.0 {DECISION_POST {time 2 s is outside the waveform}}}

# FILES

proc write {name text} {
    set f [file join [temporaryDirectory] $name]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}

test decision_post-2.1 {wrdata: a short line, an empty file, a missing file, a word for a number} -body {
    set f [write x.dat "0 1 2\n"]
    set out [list [failure {decision_post::read_wrdata $f}]]
    write x.dat ""
    lappend out [failure {decision_post::read_wrdata $f}]
    lappend out [lindex [failure {decision_post::read_wrdata [file join [temporaryDirectory] none.dat]}] 0]
    write x.dat "[join [lrepeat 19 0.0]] x\n"
    lappend out [lindex [failure {decision_post::read_wrdata $f}] 0]
    file delete $f
    set out
} -match glob -result {{DECISION_POST {*x.dat: a line with 3 columns, not 20}} {DECISION_POST {*x.dat holds no waveform}} DECISION_POST DECISION_POST}

test decision_post-2.2 {records: modes, pairs, force fields and decisions read} -body {
    set r [decision_post::parse_records "# comment\ncv in1 A - 11 01 00 01 01 01 01 01 01 01\ntm t B +1 11 [join [lrepeat 20 01]]\n"]
    list [llength $r] [lmap c [lrange [dict get [lindex $r 0] bits] 0 2] {decision_post::decision $c}] \
         [dict get [lindex $r 1] pair] [dict get [lindex $r 1] force]
} -result {2 {1 0 -1} B +1}

test decision_post-2.3 {records: garbled lines and the impossible comparator pair fail} -body {
    set out {}
    foreach bad [list "cv in1 A - 11 01" "cv in1 C - [join [lrepeat 10 01]]" \
                     "cv in1 A - [join [lrepeat 10 0x]]" "xx in1 A - [join [lrepeat 10 01]]" \
                     "cv in1 A 1 [join [lrepeat 10 01]]"] {
        lappend out [lindex [failure {decision_post::parse_records $bad}] 1]
    }
    lappend out [lindex [failure {decision_post::decision 10}] 1]
    join $out \n
} -result {record line 1 has 2 decisions, not 10
record line 1 is garbled: 'cv in1 C - 01 01 01 01 01 01 01 01 01 01'
record line 1 has a bad decision '0x'
record line 1 is garbled: 'xx in1 A - 01 01 01 01 01 01 01 01 01 01'
record line 1 has a bad force field '1'
impossible comparator pair '10'}

# COMMAND LINE

# run {status stdout stderr}
proc run_post {dir env} {
    set saved {}
    dict for {name value} $env {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
        set ::env($name) $value
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::top benches decision_post.tcl] \
                    2>[file join $dir err]} out opts]} {
        set status [lindex [dict get $opts -errorcode] 2]
        set out ""
    }
    dict for {name value} $env {
        if {[dict exists $saved $name]} { set ::env($name) [dict get $saved $name] } else { unset ::env($name) }
    }
    set fh [open [file join $dir err]]; set err [string trim [read $fh]]; close $fh
    return [list $status [string trim $out] $err]
}

proc post_folder {decisions used} {
    set dir [file join [temporaryDirectory] post]
    file mkdir $dir
    lassign [waves 800.2 A $decisions $used] times columns
    set fh [open [file join $dir decision.dat] w]
    foreach t $times i [lsearch -all $times *] {
        set row {}
        foreach c $decision_post::columns {
            lappend row [format %.10e $t] [format %.10e [lindex [dict get $columns $c] $i]]
        }
        puts $fh " [join $row "  "]"
    }
    close $fh
    set fh [open [file join $dir tester.rec] w]
    puts $fh "cv x A - [join [lmap d $decisions {dict get $::bits_of $d}]] 01"
    close $fh
    set fh [open [file join $dir tester.log] w]
    puts $fh "ready 700.5\nstart x cv A 800.2\ndone 2800.2"
    close $fh
    return $dir
}

test decision_post-3.1 {command line: three figures, exit 0; a mismatch is counted and printed} -body {
    set dir [post_folder $decisions {}]
    set good [run_post $dir [list SIGNOFF_DIR $dir SIGNOFF_VDD 1.2]]
    set dir [post_folder $decisions [concat -1 [lrange $decisions 1 end]]]
    set bad [run_post $dir [list SIGNOFF_DIR $dir SIGNOFF_VDD 1.2]]
    file delete -force $dir
    list $good [lindex $bad 0] [lrange [split [lindex $bad 1] \n] end-1 end]
} -result {{0 {checked_count = 9
zero_count = 4
mismatch_count = 0} {}} 0 {{zero_count = 4} {mismatch_count = 1}}}

test decision_post-3.2 {command line: no supply, a missing file: one error line, exit 1} -body {
    set dir [post_folder $decisions {}]
    set novdd [run_post $dir [list SIGNOFF_DIR $dir SIGNOFF_VDD 0]]
    file delete [file join $dir tester.rec]
    set norec [run_post $dir [list SIGNOFF_DIR $dir SIGNOFF_VDD 1.2]]
    file delete -force $dir
    list $novdd $norec
} -match glob -result {{1 {} {decision_post: error: SIGNOFF_VDD is not set}} {1 {} {decision_post: error: cannot read */tester.rec}}}

cleanupTests
