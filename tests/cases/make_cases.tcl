namespace eval cases {
    variable dir [file dirname [file normalize [info script]]]
    variable gen "tests/cases/make_cases.tcl from tests/stage_model.tcl"
    # pairs 0.16 % apart
    variable Ghi 1.99900
    variable Glo 1.99580
    # non-dyadic inputs (V)
    variable cv_inputs {-0.4513 -0.3277 -0.1931 -0.0617 0.0473 0.1789 0.3021 0.4387}
    # production sequence
    variable count 250
    variable noise 250e-6          ;# V rms per residue
    variable seed 2
    variable delta_A 8e-4          ;# 3-sigma Cs-half mismatch
    variable delta_B -6e-4
    variable block_offset 4e-3     ;# about 10 sigma of a block's G_A
}
source [file join $cases::dir .. stage_model.tcl]

proc cases::header {what} {
    variable gen
    set lines [list "# made by $gen"]
    foreach l [split $what \n] { lappend lines "# $l" }
    return $lines
}

# Field k of record line i
proc cases::setfield {lines i k value} {
    set f [regexp -all -inline {\S+} [lindex $lines $i]]
    lset f $k $value
    return [lreplace $lines $i $i [join $f " "]]
}

proc cases::swap_pairs {line} {
    set f [regexp -all -inline {\S+} $line]
    lset f 2 [expr {[lindex $f 2] eq "A" ? "B" : "A"}]
    return [join $f " "]
}

proc cases::with_offsets {hi lo script} {
    set stage::off_hi $hi
    set stage::off_lo $lo
    try { uplevel 1 $script } finally { set stage::off_hi 0.0; set stage::off_lo 0.0 }
}

# Production records of one device
proc cases::production {GA GB settings} {
    variable count
    variable noise
    variable seed
    stage::with [dict merge [dict create noise $noise seed $seed] $settings] {
        set r [stage::production p13 0.138 0 $count $GA $GB]
        lappend r {*}[stage::production m11 -0.136 -1 $count $GA $GB]
    }
    return $r
}

proc cases::text {name} {
    variable Ghi
    variable Glo
    variable cv_inputs
    variable count
    variable noise
    variable seed
    variable delta_A
    variable delta_B
    variable block_offset
    set split [stage::device $Ghi $Glo]
    switch -- $name {
        tm_nominal {
            set h [header "test mode, G_A = G_B = 2 exactly, four held inputs\nexpect W = 0x80008000"]
            set r [stage::device 2.0 2.0]
        }
        tm_split_a_high {
            set h [header "test mode, pairs 0.16 % apart: G_A = $Ghi, G_B = $Glo, four held inputs"]
            set r $split
        }
        tm_split_b_high {
            set h [header "test mode, pairs 0.16 % apart: G_A = $Glo, G_B = $Ghi, four held inputs"]
            set r [stage::device $Glo $Ghi]
        }
        tm_offsets {
            set h [header "test mode, G_A = 1.99780, G_B = 1.99810, comparator offsets\n+40 mV (high) and -30 mV (low): redundancy keeps the records valid"]
            set r [with_offsets 0.08 -0.06 { stage::device 1.99780 1.99810 }]
        }
        device_split {
            set h [header "one device, G_A = $Ghi, G_B = $Glo: the test mode with both pair orders, then\nnormal conversions (pair A first) of [llength $cv_inputs] held inputs labelled by their\ninput in mV: v<mV> or vm<mV> (negative)"]
            set r $split
            foreach v $cv_inputs {
                set mv [expr {round(abs($v) * 10000)}]
                set label [expr {$v < 0 ? "vm$mv" : "v$mv"}]
                lappend r [stage::record cv $label A - $v $Ghi $Glo]
            }
        }
        cv_known {
            set h [header "normal conversions with codes known by hand (written out, not from the stage):\nwith W = 0x80008000: x0p3 665 (x = 0.0100110011b = 0.2998046875), xm0p3 358,\nallp 1023, allm 0, d1a 768, d1b 768; with W = 0x80004000: d1a 896 (x = 1 - g_A),\nd1b 768 (x = 1 - g_B)"]
            set r {
                "cv x0p3 A - 01 11 01 01 11 11 01 01 11 11"
                "cv xm0p3 A - 01 00 01 01 00 00 01 01 00 00"
                "cv allp A - 11 11 11 11 11 11 11 11 11 11"
                "cv allm A - 00 00 00 00 00 00 00 00 00 00"
                "cv d1a A - 11 01 01 01 01 01 01 01 01 01"
                "cv d1b B - 11 01 01 01 01 01 01 01 01 01"
            }
        }
        bad_swapped_labels {
            set h [header "tm_split_a_high with the labels of the pair-A, D1 = 0 records of p13 and p07m\nexchanged: each held input's records disagree"]
            set a [lindex $split 0]; set b [lindex $split 8]
            set r [lreplace $split 0 0 [string map {p07m p13} $b]]
            set r [lreplace $r 8 8 [string map {p13 p07m} $a]]
        }
        bad_swapped_pairs {
            set h [header "tm_split_a_high with the pair letters of held input p13 exchanged (A <-> B)"]
            set r $split
            foreach i {0 1 2 3} { lset r $i [swap_pairs [lindex $r $i]] }
        }
        bad_swapped_force {
            set h [header "tm_split_a_high with the force fields of p13's two pair-A records exchanged"]
            set r [setfield $split 0 3 +1]
            set r [setfield $r 1 3 0]
        }
        bad_garbled_token {
            set h [header "tm_split_a_high with decision 7 of the third record written 0l"]
            set r [setfield $split 2 10 0l]
        }
        bad_garbled_truncated {
            set h [header "tm_split_a_high with the fifth record cut off after its pair"]
            set r [lreplace $split 4 4 "tm m11 A"]
        }
        bad_length {
            set h [header "tm_split_a_high with the last decision of the sixth record missing"]
            set r [lreplace $split 5 5 [join [lrange [regexp -all -inline {\S+} [lindex $split 5]] 0 end-1] " "]]
        }
        bad_comparator_10 {
            set h [header "tm_split_a_high with decision 12 of the seventh record the comparator pair (1,0)"]
            set r [setfield $split 6 15 10]
        }
        bad_saturated {
            set h [header "test mode, G_A = G_B = 2, one input held at +0.45 V (far from +Vref/4) with D1\nforced to 0 and +1: the D1 = 0 residue runs to the rail"]
            set r [stage::device 2.0 2.0 {{p450 0.45 0}}]
        }
        bad_missing_order {
            set h [header "tm_split_a_high without the pair-B records"]
            set r [lmap l $split {expr {[lindex $l 2] eq "B" ? [continue] : $l}}]
        }
        bad_missing_partner {
            set h [header "tm_split_a_high without m11's pair-B, D1 = 0 record"]
            set r [lreplace $split 7 7]
        }
        bad_disagree {
            set h [header "tm_split_a_high with m17p's four records from another device\n(G_A = 2.00050, G_B = $Glo): the held inputs give different weights"]
            set other [stage::device 2.00050 $Glo]
            set r [concat [lrange $split 0 11] [lrange $other 12 15]]
        }
        bad_implausible {
            set h [header "test mode, G_A = G_B = 1.95000 (a 2.5 % gain error): outside the plausible range"]
            set r [stage::device 1.95 1.95]
        }
        bad_no_solution {
            set h [header "test mode, G_A = G_B = 2, held input +0.138 V, but the pair-A, D1 = 0 record\nis of +0.200 V: no weight in G 1.9 to 2.1 makes that pair agree"]
            set r [stage::tm_set q138 0.138 0 2.0 2.0]
            lset r 0 [lindex [stage::tm_set q138 0.200 0 2.0 2.0] 0]
        }
        tm_noisy {
            set h [header "production test mode, G_A = $Ghi, G_B = $Glo, thermal noise [expr {$noise * 1e6}] uV rms per\nresidue (seed $seed): $count test pairs in each order at p13 (+0.138 V) and m11 (-0.136 V),\nlabelled p13_r<k> and m11_r<k>"]
            set r [production $Ghi $Glo {}]
        }
        tm_noisy_delta {
            set h [header "tm_noisy with unequal Cs halves: D = 0 levels delta_A = $delta_A, delta_B = $delta_B (Vref)"]
            set r [production $Ghi $Glo [list delta_A $delta_A delta_B $delta_B]]
        }
        bad_noisy_group {
            set h [header "tm_noisy with p13's repetitions 100 to 149 from a device whose G_A is $block_offset higher\n(about 10 sigma of one block's G)"]
            stage::with [list noise $noise seed $seed] {
                set r [stage::production p13 0.138 0 100 $Ghi $Glo]
                lappend r {*}[stage::production p13 0.138 0 50 [expr {$Ghi + $block_offset}] $Glo 100]
                lappend r {*}[stage::production p13 0.138 0 [expr {$count - 150}] $Ghi $Glo 150]
                lappend r {*}[stage::production m11 -0.136 -1 $count $Ghi $Glo]
            }
        }
        miss_pairs_swapped_everywhere {
            set h [header "tm_split_a_high with the pair letters of every record exchanged (A <-> B):\nindistinguishable from a device whose pairs are the other way round"]
            set r [lmap l $split {swap_pairs $l}]
        }
        default { error "no case $name" }
    }
    return [join [concat $h $r] \n]\n
}

proc cases::names {} {
    return {
        tm_nominal tm_split_a_high tm_split_b_high tm_offsets device_split cv_known
        bad_swapped_labels bad_swapped_pairs bad_swapped_force bad_garbled_token
        bad_garbled_truncated bad_length bad_comparator_10 bad_saturated bad_missing_order
        bad_missing_partner bad_disagree bad_implausible bad_no_solution
        tm_noisy tm_noisy_delta bad_noisy_group miss_pairs_swapped_everywhere
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach n [cases::names] {
        set fh [open [file join $cases::dir $n.rec] w]
        puts -nonewline $fh [cases::text $n]
        close $fh
    }
    puts "wrote [llength [cases::names]] case files in $cases::dir"
}
