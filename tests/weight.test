package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
file mkdir [file join $top build tests]
configure -tmpdir [file join $top build tests] {*}$argv
source [file join $top tester weight.tcl]
source [file join $here stage_model.tcl]
source [file join $here cases make_cases.tcl]

# listed misses
if {"knownMiss" ni [configure -constraints]} { testConstraint knownMiss 0 }

proc case_file {name} { file join $::here cases $name.rec }
proc read_case {name} {
    set fh [open [case_file $name] r]
    set t [read $fh]
    close $fh
    return $t
}
proc solve_case {name args} { weight::solve [weight::parse [read_case $name] $name.rec] {*}$args }
proc solve_lines {lines args} { weight::solve [weight::parse [join $lines \n]] {*}$args }

# Error code and message
proc failure {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [lindex [dict get $opts -errorcode] 1] $msg]
    }
    return [list NONE "no error"]
}

# Command line {status stdout stderr}
proc run_cli {args} {
    set out [file join [temporaryDirectory] cli.out]
    set err [file join [temporaryDirectory] cli.err]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::top tester weight.tcl] {*}$args \
                    >$out 2>$err} msg opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set r [list $status [string trim [viewFile $out]] [string trim [viewFile $err]]]
    file delete $out $err
    return $r
}

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# KNOWN ANSWERS

test weight-1.1 {x of a known record: G = 2 gives the binary fraction} -body {
    # 0.0100110011 in binary
    lindex [weight::x_of {0 1 0 0 1 1 0 0 1 1} 0.5 0.5] 0
} -result 0.2998046875

test weight-1.2 {x uses the first pair for odd decisions, the other for even ones} -body {
    # 0.75 - 0.25 * 0.25 and 0.25 - 0.75 * 0.75
    list [lindex [weight::x_of {1 -1} 0.25 0.75] 0] [lindex [weight::x_of {1 -1} 0.75 0.25] 0]
} -result {0.6875 -0.3125}

test weight-1.3 {weight word is {g_B, g_A}, each round(2^16 g)} -body {
    list [weight::word 0.5 0.5] [weight::word 0.25 0.75] [weight::word [expr {1 / 2.002}] 0.5]
} -result {0x80008000 0xC0004000 0x80007FDF}

test weight-1.4 {G = 2 exactly gives W = 0x80008000} -body {
    set r [solve_case tm_nominal]
    list [near [dict get $r G_A] 2.0 1e-9] [near [dict get $r G_B] 2.0 1e-9] [dict get $r W]
} -result {1 1 0x80008000}

test weight-1.5 {command line: G_A, G_B, W and W of each held input, exit 0} -body {
    # round(2^16 / 1.999) = 0x8010, round(2^16 / 1.9958) = 0x8045
    lassign [run_cli [case_file tm_split_a_high]] status out err
    set lines [split $out \n]
    # noiseless file
    set small {}
    foreach {key limit} {se_G_A 2e-6 se_G_B 2e-6 delta_A 1e-6 delta_B 1e-6} {
        set i [lsearch -glob $lines "$key = *"]
        lappend small [expr {$i >= 0 && abs([lindex $lines $i 2]) < $limit}]
        set lines [lreplace $lines $i $i]
    }
    list $status $err $small $lines
} -result {0 {} {1 1 1 1} {{G_A = 1.999000} {G_B = 1.995800} {W = 0x80458010} {W_p13 = 0x80458010} {W_m11 = 0x80458010} {W_p07m = 0x80458010} {W_m17p = 0x80458010}}}

test weight-1.10 {one held input at one threshold: no D = 0 levels fitted, W of the only group} -body {
    set lines [lrange [split [string trim [read_case tm_split_a_high]] \n] 0 5]
    set f [file join [temporaryDirectory] one.rec]
    set fh [open $f w]; puts $fh [join $lines \n]; close $fh
    lassign [run_cli $f] status out err
    file delete $f
    list $status $err [lsearch -all -inline -glob [split $out \n] delta*] \
         [lsearch -all -inline -regexp [split $out \n] {^(G_|W)}]
} -result {0 {} {} {{G_A = 1.999001} {G_B = 1.995801} {W = 0x80458010} {W_p13 = 0x80458010}}}

test weight-1.6 {command line: a bad input gives one error line and a non-zero exit} -body {
    lassign [run_cli [case_file bad_comparator_10]] status out err
    list $status $out [llength [split $err \n]] [string match "weight: error: bad_comparator_10.rec:9: comparator pair (1,0) at decision 12*" $err]
} -result {1 {} 1 1}

test weight-1.7 {command line: a missing file and a missing argument fail} -body {
    lassign [run_cli [file join [temporaryDirectory] no_such.rec]] s1 o1 e1
    lassign [run_cli] s2 o2 e2
    list $s1 [string match "weight: error: cannot read *" $e1] $s2 [string match "weight: error: usage:*" $e2]
} -result {1 1 1 1}

test weight-1.8 {the order of the records in the file does not matter} -body {
    set lines [lrange [split [string trim [read_case tm_split_b_high]] \n] 1 end]
    set lines [lmap l $lines {expr {[string index $l 0] eq "#" ? [continue] : $l}}]
    # a fixed permutation: reversed, then every other line first
    set rev [lreverse $lines]
    set perm [concat [lmap {a b} $rev {set a}] [lmap {a b} $rev {set b}]]
    expr {[dict get [solve_lines $perm] W] eq [dict get [solve_lines $lines] W]}
} -result 1

test weight-1.9 {the case files are what tests/cases/make_cases.tcl makes} -body {
    lmap n [cases::names] {expr {[read_case $n] eq [cases::text $n] ? [continue] : $n}}
} -result {}

# RECOVERY OVER G

# G from 1.990 to 2.003 {worst_error rising_A rising_B}
proc sweep {ratioA ratioB} {
    set worst 0.0; set upA 1; set upB 1; set prevA 0; set prevB 0
    for {set k 0} {$k <= 26} {incr k} {
        set G [expr {1.990 + 0.0005 * $k}]
        set GA [expr {$G * $ratioA}]; set GB [expr {$G * $ratioB}]
        set r [solve_lines [stage::device $GA $GB]]
        set eA [expr {abs([dict get $r G_A] - $GA)}]
        set eB [expr {abs([dict get $r G_B] - $GB)}]
        set worst [expr {max($worst, $eA, $eB)}]
        if {[dict get $r G_A] <= $prevA} { set upA 0 }
        if {[dict get $r G_B] <= $prevB} { set upB 0 }
        set prevA [dict get $r G_A]; set prevB [dict get $r G_B]
    }
    return [list [expr {$worst < 2e-4}] $upA $upB]
}

test weight-2.1 {G_A = G_B swept 1.990 to 2.003: recovered within 2e-4 and rising} -body {
    sweep 1.0 1.0
} -result {1 1 1}

test weight-2.2 {pairs 0.16 % apart, G_A above G_B, swept: within 2e-4 and rising} -body {
    sweep 1.0 0.9984
} -result {1 1 1}

test weight-2.3 {pairs 0.16 % apart, G_B above G_A, swept: within 2e-4 and rising} -body {
    sweep 0.9984 1.0
} -result {1 1 1}

test weight-2.4 {pairs 0.16 % apart, both orders: each pair's G lands on its own pair} -body {
    set a [solve_case tm_split_a_high]
    set b [solve_case tm_split_b_high]
    list [near [dict get $a G_A] 1.99900 2e-4] [near [dict get $a G_B] 1.99580 2e-4] \
         [near [dict get $b G_A] 1.99580 2e-4] [near [dict get $b G_B] 1.99900 2e-4] \
         [expr {[dict get $a G_A] > [dict get $a G_B]}] [expr {[dict get $b G_A] < [dict get $b G_B]}]
} -result {1 1 1 1 1 1}

test weight-2.5 {comparator offsets of +40 mV and -30 mV do not move the weights} -body {
    set r [solve_case tm_offsets]
    list [near [dict get $r G_A] 1.99780 2e-4] [near [dict get $r G_B] 1.99810 2e-4]
} -result {1 1}

test weight-2.6 {one held input alone gives the same weights as all four} -body {
    set r [solve_lines [stage::device 1.99900 1.99580 {{p13 0.138 0}}]]
    list [near [dict get $r G_A] 1.99900 2e-4] [near [dict get $r G_B] 1.99580 2e-4]
} -result {1 1}

# ONE WEIGHT AGAINST TWO

test weight-3.1 {pairs 0.16 % apart: two weights land within 2e-4 of each pair, one shared weight does not} -body {
    set two [solve_case tm_split_a_high]
    set one [solve_case tm_split_a_high -single 1]
    set G1 [dict get $one G_A]
    list [near [dict get $two G_A] 1.99900 2e-4] [near [dict get $two G_B] 1.99580 2e-4] \
         [near $G1 1.99900 2e-4] [near $G1 1.99580 2e-4] \
         [expr {abs($G1 - 1.99900) > 1e-3 && abs($G1 - 1.99580) > 1e-3}]
} -result {1 1 0 0 1}

test weight-3.2 {pairs 0.16 % apart the other way: the same} -body {
    set two [solve_case tm_split_b_high]
    set one [solve_case tm_split_b_high -single 1]
    set G1 [dict get $one G_A]
    list [near [dict get $two G_A] 1.99580 2e-4] [near [dict get $two G_B] 1.99900 2e-4] \
         [near $G1 1.99580 2e-4] [near $G1 1.99900 2e-4]
} -result {1 1 0 0}

# FAILING INPUTS

test weight-4.1 {swapped labels between two held inputs: pairs disagree} -body {
    failure {solve_case bad_swapped_labels}
} -match glob -result {DISAGREE {pairs disagree: held input p13*}}

test weight-4.2 {one held input with its pair letters swapped: pairs disagree} -body {
    failure {solve_case bad_swapped_pairs}
} -match glob -result {DISAGREE {pairs disagree: held input p13 gives G_A = 1.9958*}}

test weight-4.3 {force fields swapped: D1 not as forced} -body {
    failure {solve_case bad_swapped_force}
} -result {FORCE {bad_swapped_force.rec:3: D1 not as forced: record says D1 forced to +1 but c1 = 01 (D1 = 0)}}

test weight-4.4 {a garbled decision token} -body {
    failure {solve_case bad_garbled_token}
} -result {GARBLED {bad_garbled_token.rec:5: garbled record: decision 7 '0l' is not 11, 01 or 00}}

test weight-4.5 {a record cut short after its pair} -body {
    failure {solve_case bad_garbled_truncated}
} -result {GARBLED {bad_garbled_truncated.rec:7: garbled record: 3 fields, expected mode label pair force decisions}}

test weight-4.6 {a wrong length} -body {
    failure {solve_case bad_length}
} -result {LENGTH {bad_length.rec:8: wrong length: tm record has 20 decisions, expected 21}}

test weight-4.7 {a (1,0) comparator pair} -body {
    failure {solve_case bad_comparator_10}
} -match glob -result {COMPARATOR {bad_comparator_10.rec:9: comparator pair (1,0) at decision 12:*}}

test weight-4.8 {saturated records} -body {
    failure {solve_case bad_saturated}
} -result {SATURATED {bad_saturated.rec:4: saturated record: the last 8 decisions are all 1, the residue ran off the range}}

test weight-4.9 {a pair order missing} -body {
    failure {solve_case bad_missing_order}
} -result {ORDER {held input p13 has no records with pair B first: a pair order is missing}}

test weight-4.10 {a record's partner missing} -body {
    failure {solve_case bad_missing_partner}
} -result {PAIR {held input m11, pair B first: only the record with D1 forced to -1, its partner is missing}}

test weight-4.11 {held inputs from different devices: pairs disagree beyond the tolerance} -body {
    failure {solve_case bad_disagree}
} -match glob -result {DISAGREE {pairs disagree: held input m17p gives G_A = 2.0005*, the other inputs 1.99* sigma of the scatter)}}

test weight-4.12 {an explicit tolerance replaces the scatter's: 2e-3 accepts that case} -body {
    set r [solve_case bad_disagree -tol 2e-3]
    expr {[dict get $r G_A] > 1.999 && [dict get $r G_A] < 2.0005}
} -result 1

test weight-4.13 {an implausible W} -body {
    failure {solve_case bad_implausible}
} -result {IMPLAUSIBLE {implausible W: G_A = 1.95000 outside [1.98, 2.02]}}

test weight-4.14 {records of one pair from different inputs: no sign change in G 1.9 to 2.1} -body {
    failure {solve_case bad_no_solution}
} -result {NOSOLUTION {no sign change of x_hi - x_lo for G in [1.9, 2.1]: no weight makes the records of one held input agree}}

test weight-4.15 {garbled fields: mode, label, pair, force} -body {
    set good [lindex [stage::device 2.0 2.0] 0]
    set out {}
    foreach {k v} {0 tx 1 p-13 2 C 3 1} {
        set f [regexp -all -inline {\S+} $good]
        lset f $k $v
        lappend out [failure {weight::parse [join $f " "]}]
    }
    join $out \n
} -result {GARBLED {records:1: garbled record: mode 'tx' is not tm or cv}
GARBLED {records:1: garbled record: label 'p-13' is not letters, digits and _}
GARBLED {records:1: garbled record: pair 'C' is not A or B}
GARBLED {records:1: garbled record: forced D1 '1' is not -1, 0, +1 or -}}

test weight-4.16 {a test record without a force, a conversion record with one, unreadable bytes} -body {
    set good [regexp -all -inline {\S+} [lindex [stage::device 2.0 2.0] 0]]
    set cv [stage::record cv v1 A - 0.1 2.0 2.0]
    list [failure {weight::parse [join [lreplace $good 3 3 -] " "]}] \
         [failure {weight::parse [string map {" - " " 0 "} $cv]}] \
         [failure {weight::parse "tm p13 A 0 01\x01 11"}]
} -result {{GARBLED {records:1: garbled record: test-mode record without a forced D1}} {GARBLED {records:1: garbled record: conversion record with a forced D1 '0'}} {GARBLED {records:1: garbled record: unreadable characters}}}

test weight-4.17 {no test-mode records: only comments and conversions} -body {
    failure {solve_lines [list "# nothing" [stage::record cv v1 A - 0.1 2.0 2.0]]}
} -result {MISSING {no test-mode records}}

test weight-4.18 {a record given twice} -body {
    set d [stage::device 2.0 2.0]
    failure {solve_lines [linsert $d 2 [lindex $d 0]]}
} -match glob -result {DUPLICATE {records:3: two records of held input p13, pair A first, both with D1 forced to 0*}}

test weight-4.19 {forced values that are not neighbours, and different ones for the two orders} -body {
    # force and c1 edited together
    set d [lmap l [stage::tm_set q 0.138 0 2.0 2.0] {regexp -all -inline {\S+} $l}]
    set far $d
    lset far 0 3 -1; lset far 0 4 00
    set mixed $d
    lset mixed 2 3 -1; lset mixed 2 4 00; lset mixed 3 3 0; lset mixed 3 4 01
    set far [lmap f $far {join $f " "}]
    set mixed [lmap f $mixed {join $f " "}]
    list [failure {solve_lines $far}] [failure {solve_lines $mixed}]
} -result {{PAIR {held input q, pair A first: D1 forced to -1 and +1, not two neighbouring values}} {PAIR {held input q: D1 forced to 0/+1 with pair A first but -1/0 with pair B first: records swapped or of different inputs}}}

test weight-4.20 {conversion records of the wrong length fail too} -body {
    set d [stage::device 2.0 2.0]
    set cv [stage::record cv v1 A - 0.1 2.0 2.0]
    failure {solve_lines [concat $d [list "$cv 01"]]}
} -result {LENGTH {records:17: wrong length: cv record has 11 decisions, expected 10}}

test weight-4.21 {three forced values for one held input and pair order} -body {
    set d [lmap l [stage::tm_set q 0.138 0 2.0 2.0] {regexp -all -inline {\S+} $l}]
    set third [lindex $d 0]
    lset third 3 -1; lset third 4 00
    failure {solve_lines [lmap f [linsert $d 0 $third] {join $f " "}]}
} -result {PAIR {held input q, pair A first: D1 forced to -1/0/+1, expected two values}}

# NOISY PRODUCTION RECORDS

proc within {G G0 fraction} { expr {abs($G / $G0 - 1.0) <= $fraction} }

test weight-5.1 {production count, 250 uV per residue: within 0.02 %, no DISAGREE, under 20 s} -body {
    set text [read_case tm_noisy]
    set start [clock milliseconds]
    set r [weight::solve [weight::parse $text]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set n [llength [lmap l [split $text \n] {expr {[string match tm* $l] ? 1 : [continue]}}]]
    # 3 sigma within 0.02 %
    list $n [within [dict get $r G_A] $cases::Ghi 2e-4] [within [dict get $r G_B] $cases::Glo 2e-4] \
         [expr {[dict get $r se_G_A] < 6.7e-5 * $cases::Ghi}] \
         [expr {[dict get $r se_G_B] < 6.7e-5 * $cases::Glo}] [expr {$seconds < 20.0}]
} -result {2000 1 1 1 1 1}

test weight-5.2 {production records: groups are blocks of 50 repetitions of each held input} -body {
    lassign [run_cli [case_file tm_noisy]] status out err
    list $status $err [lmap l [split $out \n] {expr {[string match W_* $l] ? [lindex $l 0] : [continue]}}]
} -result {0 {} {W_p13_b0 W_p13_b1 W_p13_b2 W_p13_b3 W_p13_b4 W_m11_b0 W_m11_b1 W_m11_b2 W_m11_b3 W_m11_b4}}

test weight-5.3 {a planted D = 0 offset: one side alone is biased, both sides cancel it} -body {
    # noiseless, 3-sigma Cs-half mismatch
    stage::with {delta_A 8e-4 delta_B -6e-4} {
        set hi [stage::device $cases::Ghi $cases::Glo {{p13 0.138 0}}]
        set lo [stage::device $cases::Ghi $cases::Glo {{m11 -0.136 -1}}]
    }
    set up [solve_lines $hi]
    set down [solve_lines $lo]
    set both [solve_lines [concat $hi $lo]]
    list [within [dict get $up G_A] $cases::Ghi 2e-4] [within [dict get $down G_A] $cases::Ghi 2e-4] \
         [expr {[dict get $up G_A] < $cases::Ghi && [dict get $down G_A] > $cases::Ghi}] \
         [within [dict get $both G_A] $cases::Ghi 1e-5] [within [dict get $both G_B] $cases::Glo 1e-5] \
         [near [dict get $both delta_A] 8e-4 1e-6] [near [dict get $both delta_B] -6e-4 1e-6]
} -result {0 0 1 1 1 1 1}

test weight-5.4 {a planted D = 0 offset under noise: both sides within 0.02 %, delta near the planted one} -body {
    set r [solve_case tm_noisy_delta]
    list [within [dict get $r G_A] $cases::Ghi 2e-4] [within [dict get $r G_B] $cases::Glo 2e-4] \
         [near [dict get $r delta_A] $cases::delta_A 2e-4] [near [dict get $r delta_B] $cases::delta_B 2e-4]
} -result {1 1 1 1}

test weight-5.5 {the standard error is the scatter of G over seeds (20 seeds, within a factor 1.5)} -body {
    # 25 test pairs per order and threshold
    set GA 1.99780; set GB 1.99610
    set gs {}
    set ses {}
    for {set seed 101} {$seed <= 120} {incr seed} {
        stage::with [list noise 250e-6 seed $seed] {
            set lines [stage::production p13 0.138 0 25 $GA $GB]
            lappend lines {*}[stage::production m11 -0.136 -1 25 $GA $GB]
        }
        set r [solve_lines $lines]
        lappend gs [list [dict get $r G_A] [dict get $r G_B]]
        lappend ses [list [dict get $r se_G_A] [dict get $r se_G_B]]
    }
    set out {}
    foreach i {0 1} G0 [list $GA $GB] {
        set values [lmap g $gs {lindex $g $i}]
        set mean [expr {[tcl::mathop::+ {*}$values] / 20.0}]
        set sd [expr {sqrt([tcl::mathop::+ {*}[lmap v $values {expr {($v - $mean) ** 2}}]] / 19.0)}]
        set se [expr {[tcl::mathop::+ {*}[lmap s $ses {lindex $s $i}]] / 20.0}]
        lappend out [expr {$se / $sd > 1 / 1.5 && $se / $sd < 1.5}] [near $mean $G0 [expr {3 * $sd / sqrt(20)}]]
    }
    set out
} -result {1 1 1 1}

test weight-5.6 {one block of repetitions off by 10 sigma: pairs disagree, named by its repetitions} -body {
    failure {solve_case bad_noisy_group}
} -match glob -result {DISAGREE {pairs disagree: held input p13 (repetitions 100 to 149) gives G_A = 2.003*, the other inputs 1.999* sigma of the scatter)}}

test weight-5.7 {the tolerance follows the scatter: a block off by 2 sigma passes, the bound grows with the noise} -body {
    # block sigma 4e-4 in G at 250 uV
    set Ghi $cases::Ghi; set Glo $cases::Glo
    stage::with [list noise 250e-6 seed 7] {
        set r [stage::production p13 0.138 0 100 $Ghi $Glo]
        lappend r {*}[stage::production p13 0.138 0 50 [expr {$Ghi + 8e-4}] $Glo 100]
        lappend r {*}[stage::production p13 0.138 0 100 $Ghi $Glo 150]
        lappend r {*}[stage::production m11 -0.136 -1 250 $Ghi $Glo]
    }
    set ok [catch {solve_lines $r}]
    set quiet [lindex [failure {solve_lines $r -tol 1e-5}] 0]
    # a quarter of the noise
    stage::with [list noise 62.5e-6 seed 2] {
        set r [stage::production p13 0.138 0 100 $Ghi $Glo]
        lappend r {*}[stage::production p13 0.138 0 50 [expr {$Ghi + 4e-3}] $Glo 100]
        lappend r {*}[stage::production p13 0.138 0 100 $Ghi $Glo 150]
        lappend r {*}[stage::production m11 -0.136 -1 250 $Ghi $Glo]
    }
    regexp {tolerance ([0-9.e-]+),} [lindex [failure {solve_lines $r}] 1] -> low
    regexp {tolerance ([0-9.e-]+),} [lindex [failure {solve_case bad_noisy_group}] 1] -> high
    list $ok $quiet [expr {$high / $low > 3.0 && $high / $low < 5.0}]
} -result {0 DISAGREE 1}

test weight-5.8 {repetition labels: <held>_r<k>, k decimal} -body {
    lmap l {p13_r7 p13 p13_r007 a_r1_r2 r_r3 p13_r} {weight::split_label $l}
} -result {{p13 7} {p13 {}} {p13 7} {a_r1 2} {r 3} {p13_r {}}}

test weight-5.9 {repetitions: a block without one order, forced values that change between repetitions} -body {
    stage::with {noise 250e-6 seed 3} {
        set r [stage::production p13 0.138 0 60 $cases::Ghi $cases::Glo]
        lappend r {*}[stage::production m11 -0.136 -1 60 $cases::Ghi $cases::Glo]
    }
    # p13's repetitions 50 to 59 with pair A first only
    set cut [lmap l $r {expr {[regexp {^tm p13_r5[0-9] B } $l] ? [continue] : $l}}]
    # m11_r3 forced to 0/+1 instead of -1/0
    set moved [lmap l $r {expr {[regexp {^tm m11_r3 } $l] ? [continue] : $l}}]
    stage::with {noise 250e-6 seed 4} {
        lappend moved {*}[stage::production m11 0.138 0 1 $cases::Ghi $cases::Glo 3]
    }
    list [failure {solve_lines $cut}] [failure {solve_lines $moved}]
} -result {{ORDER {held input p13 (repetitions 50 to 99) has no records with pair B first: a pair order is missing}} {PAIR {held input m11: D1 forced to -1/0 with pair A first (m11_r0) but 0/+1 with pair A first (m11_r3): records swapped or of different inputs}}}

# LISTED MISSES
# A file with every pair letter exchanged reads as a device with its pairs the other way round,
# so no check on the records can tell.
test weight-9.1 {pair letters swapped on every record fail} -constraints knownMiss -body {
    lindex [failure {solve_case miss_pairs_swapped_everywhere}] 0
} -result DISAGREE

cleanupTests
