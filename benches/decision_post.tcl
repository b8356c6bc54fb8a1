package require Tcl 8.6

namespace eval decision_post {
    variable columns {upa1 dna1 upa2 dna2 upb1 dnb1 upb2 dnb2 ampa ampb}
    # {up1 dn1 up2 dn2} to DAC value
    variable dac {{1 0 1 0} 1 {1 0 0 1} 0 {0 1 0 1} -1 {0 1 1 0} 10}
    variable code {11 1 01 0 00 -1}
}

proc decision_post::fail {msg} {
    return -code error -errorcode {DECISION_POST} $msg
}

# RECORDS

# Records {mode label pair force bits}
proc decision_post::parse_records {text} {
    set records {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields mode label pair force
        if {[llength $fields] < 5 || $mode ni {cv tm} || $pair ni {A B}} {
            fail "record line $lineno is garbled: '$line'"
        }
        if {$force ni {- -1 0 +1}} {
            fail "record line $lineno has a bad force field '$force'"
        }
        set bits [lrange $fields 4 end]
        set want [expr {$mode eq "cv" ? 10 : 21}]
        if {[llength $bits] != $want} {
            fail "record line $lineno has [llength $bits] decisions, not $want"
        }
        foreach c $bits {
            if {![regexp {^[01]{2}$} $c]} {
                fail "record line $lineno has a bad decision '$c'"
            }
        }
        lappend records [dict create mode $mode label $label pair $pair force $force bits $bits]
    }
    return $records
}

# Decision of a comparator pair
proc decision_post::decision {bits} {
    variable code
    if {![dict exists $code $bits]} {
        fail "impossible comparator pair '$bits'"
    }
    return [dict get $code $bits]
}

# WAVEFORMS

# wrdata columns {times {name values ...}}
proc decision_post::read_wrdata {path} {
    variable columns
    if {[catch {open $path r} fh]} {
        fail "cannot read $path"
    }
    set text [read $fh]
    close $fh
    set times {}
    foreach c $columns { set values($c) {} }
    set width [expr {2 * [llength $columns]}]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $width} {
            fail "$path: a line with [llength $fields] columns, not $width"
        }
        foreach f $fields {
            if {![string is double -strict $f]} {
                fail "$path: '$f' is not a number"
            }
        }
        lappend times [expr {double([lindex $fields 0])}]
        set i 1
        foreach c $columns {
            lappend values($c) [expr {double([lindex $fields $i])}]
            incr i 2
        }
    }
    if {[llength $times] < 10} {
        fail "$path holds no waveform"
    }
    return [list $times [array get values]]
}

# Last sample at or before a time
proc decision_post::at {times values when} {
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        fail "time [format %.3g $when] s is outside the waveform"
    }
    set lo 0
    set hi [expr {[llength $times] - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $times $mid] <= $when} {
            set lo $mid
        } else {
            set hi [expr {$mid - 1}]
        }
    }
    return [lindex $values $lo]
}

# COMPARISON

# At the middle of each amplify phase the amplifying pair's DAC must hold the recorded decision.
# Start times are in ns, one per record.
proc decision_post::compare {times columns starts records vdd} {
    variable dac
    if {[llength $starts] != [llength $records]} {
        fail "[llength $starts] conversions started but [llength $records] recorded"
    }
    set half [expr {$vdd / 2.0}]
    set checked 0
    set mismatches 0
    set zeros 0
    foreach t0 $starts record $records {
        set first [dict get $record pair]
        set bits [dict get $record bits]
        for {set k 1} {$k <= 9} {incr k} {
            if {$k % 2} {
                set pair $first
            } else {
                set pair [expr {$first eq "A" ? "B" : "A"}]
            }
            set p [string tolower $pair]
            set other [expr {$p eq "a" ? "b" : "a"}]
            # middle of amplify phase
            set tmid [expr {($t0 - 0.2 + 50.0 + (9 + $k) * 100.0 + 60.0) * 1e-9}]
            set levels {}
            foreach n [list up${p}1 dn${p}1 up${p}2 dn${p}2] {
                lappend levels [expr {[at $times [dict get $columns $n] $tmid] > $half}]
            }
            if {[at $times [dict get $columns amp$p] $tmid] < $half
                    || [at $times [dict get $columns amp$other] $tmid] > $half} {
                fail "phase [expr {10 + $k}] after [format %.1f $t0] ns: pair $pair is not the amplifying one"
            }
            set used [expr {[dict exists $dac $levels] ? [dict get $dac $levels] : "bad"}]
            set bit [lindex $bits [expr {$k - 1}]]
            set recorded [expr {$bit eq "10" ? "10" : [decision $bit]}]
            incr checked
            if {$used ne $recorded} {
                incr mismatches
                puts "mismatch: conversion [dict get $record label] decision $k recorded $recorded, DAC used $used ($levels)"
            }
            if {$recorded eq "0"} { incr zeros }
        }
    }
    return [list $checked $mismatches $zeros]
}

# COMMAND LINE

proc decision_post::read_text {path} {
    if {[catch {open $path r} fh]} {
        fail "cannot read $path"
    }
    set text [read $fh]
    close $fh
    return $text
}

proc decision_post::main {} {
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set vdd [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : 0}]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is not set"
    }
    lassign [read_wrdata [file join $dir decision.dat]] times columns
    set records [parse_records [read_text [file join $dir tester.rec]]]
    set starts {}
    foreach line [split [read_text [file join $dir tester.log]] \n] {
        if {[string match "start *" $line]} {
            set t [lindex [regexp -all -inline {\S+} $line] end]
            if {![string is double -strict $t]} {
                fail "tester.log: start time '$t' is not a number"
            }
            lappend starts $t
        }
    }
    lassign [compare $times $columns $starts $records $vdd] checked mismatches zeros
    if {$checked == 0} {
        fail "no decision was checked"
    }
    puts "checked_count = $checked"
    puts "zero_count = $zeros"
    puts "mismatch_count = $mismatches"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch decision_post::main message]} {
        puts stderr "decision_post: error: $message"
        exit 1
    }
    exit 0
}
