# Behavioural model of the recycled 1.5-bit stage, used to make test records for the weight
# procedure (tester/weight.tcl) and the recombination benches. It reads like the stage equations:
#
#   r_0 = vin / Vref
#   D_i = forced value (test mode, i = 1), else +1 if r_(i-1) > +1/4 + off_hi,
#                                              -1 if r_(i-1) < -1/4 + off_lo, else 0
#   r_i = G_p(i) r_(i-1) - D_i (G_p(i) - 1),   clipped to +-clip (the op-amp's output swing)
#
# p(i) is the pair that amplifies residue i: the record's first pair for odd i, the other pair for
# even i. Comparator offsets are in Vref units. The model is noiseless and deterministic.
#
#   package require stage_model  (or source this file)
#   stage::record tm L A 0 0.138 2.001 1.999   -> one record line

package require Tcl 8.6
package provide stage_model 1.0

namespace eval stage {
    variable vref 0.5      ;# V, REFP - REFN
    variable clip 1.2      ;# residue swing limit in Vref units (output stage leaves saturation)
    variable off_hi 0.0    ;# high comparator offset, Vref units
    variable off_lo 0.0    ;# low comparator offset, Vref units
    namespace export *
}

# Comparator pair "hl" bits of decision D: h = above +Vref/4, l = above -Vref/4.
proc stage::bits {d} {
    switch -- $d {
        1  { return 11 }
        0  { return 01 }
        -1 { return 00 }
    }
    error "stage::bits: decision $d is not -1, 0 or +1"
}

proc stage::decide {r} {
    variable off_hi
    variable off_lo
    if {$r > 0.25 + $off_hi} { return 1 }
    if {$r < -0.25 + $off_lo} { return -1 }
    return 0
}

# Decisions of one conversion of vin (V): n decisions, first pair `pair` (A or B), D1 forced to
# `force` unless it is "-". Returns the list of D_i.
proc stage::run {vin pair force n GA GB} {
    variable vref
    variable clip
    if {$pair eq "A"} { set Gf $GA; set Go $GB } else { set Gf $GB; set Go $GA }
    set r [expr {double($vin) / $vref}]
    set ds {}
    for {set i 1} {$i <= $n} {incr i} {
        set G [expr {$i % 2 ? $Gf : $Go}]
        if {$i == 1 && $force ne "-"} {
            set d [expr {int($force)}]
        } else {
            set d [decide $r]
        }
        lappend ds $d
        set r [expr {$G * $r - $d * ($G - 1.0)}]
        set r [expr {$r > $clip ? $clip : ($r < -$clip ? -$clip : $r)}]
    }
    return $ds
}

# One record line: mode tm (21 decisions, D1 forced) or cv (10 decisions, no force).
proc stage::record {mode label pair force vin GA GB} {
    set n [expr {$mode eq "tm" ? 21 : 10}]
    if {$mode eq "cv"} { set force - }
    set cs {}
    foreach d [run $vin $pair $force $n $GA $GB] { lappend cs [bits $d] }
    if {$force eq "-"} {
        set f -
    } else {
        set f [dict get {-1 -1 0 0 1 +1} [expr {int($force)}]]
    }
    return [join [list $mode $label $pair $f {*}$cs] " "]
}

# The four test-mode records of one held input: pair A first with D1 forced to lo and lo+1, then
# pair B first with the same two values (the order the sequencer shifts them out).
proc stage::tm_set {label vin lo GA GB} {
    set lines {}
    foreach pair {A B} {
        foreach f [list $lo [expr {$lo + 1}]] {
            lappend lines [record tm $label $pair $f $vin $GA $GB]
        }
    }
    return $lines
}

# Held inputs of the test mode, a little off the thresholds: {label vin_V forced_lo}.
proc stage::held_inputs {} {
    return {
        {p13 0.138 0}
        {m11 -0.136 -1}
        {p07m 0.118 0}
        {m17p -0.108 -1}
    }
}

# All test-mode records of one device (pairs GA, GB) for the given held inputs.
proc stage::device {GA GB {inputs {}}} {
    if {$inputs eq {}} { set inputs [held_inputs] }
    set lines {}
    foreach h $inputs {
        lassign $h label vin lo
        lappend lines {*}[tm_set $label $vin $lo $GA $GB]
    }
    return $lines
}
