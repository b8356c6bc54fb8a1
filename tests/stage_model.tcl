package require Tcl 8.6
package provide stage_model 1.0

namespace eval stage {
    variable vref 0.5      ;# V, REFP - REFN
    variable clip 1.2      ;# op-amp swing, Vref units
    variable off_hi 0.0    ;# high comparator offset, Vref units
    variable off_lo 0.0    ;# low comparator offset, Vref units
    variable delta_A 0.0   ;# D = 0 level of pair A, Vref units
    variable delta_B 0.0   ;# D = 0 level of pair B, Vref units
    variable noise 0.0     ;# V rms per residue, referred to the stage input
    variable state 1
    namespace export *
}

# Comparator bits "hl"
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

# GENERATOR

# drand48, so that record files are the same on every machine
proc stage::seed {value} {
    variable state
    set state [expr {(($value & 0xFFFFFFFF) << 16 | 0x330E) & 0xFFFFFFFFFFFF}]
}

proc stage::uniform {} {
    variable state
    set state [expr {(0x5DEECE66D * $state + 0xB) & 0xFFFFFFFFFFFF}]
    return [expr {$state / double(1 << 48)}]
}

# Box-Muller
proc stage::gauss {} {
    set u [uniform]
    while {$u == 0.0} { set u [uniform] }
    set v [uniform]
    return [expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * $v)}]
}

# CONVERSION

# Decisions of one conversion, all in Vref units:
#     v_i = r_(i-1) + n_i,   r_0 = vin / Vref
#     D_i = +1 above 1/4 + off_hi, -1 below -1/4 + off_lo, else 0 (D_1 forced in test mode)
#     r_i = G v_i - dac(D_i), clipped,   dac(+-1) = +-(G - 1), dac(0) = delta
# G and delta are those of the first pair for odd i. The noise n_i is referred to the input.
proc stage::run {vin pair force n GA GB} {
    variable vref
    variable clip
    variable noise
    variable delta_A
    variable delta_B
    if {$pair eq "A"} {
        set Gf $GA; set Go $GB; set df $delta_A; set do $delta_B
    } else {
        set Gf $GB; set Go $GA; set df $delta_B; set do $delta_A
    }
    set sigma [expr {double($noise) / $vref}]
    set r [expr {double($vin) / $vref}]
    set ds {}
    for {set i 1} {$i <= $n} {incr i} {
        if {$i % 2} { set G $Gf; set delta $df } else { set G $Go; set delta $do }
        if {$sigma > 0.0} {
            set r [expr {$r + $sigma * [gauss]}]
        }
        if {$i == 1 && $force ne "-"} {
            set d [expr {int($force)}]
        } else {
            set d [decide $r]
        }
        lappend ds $d
        set dac [expr {$d == 0 ? $delta : $d * ($G - 1.0)}]
        set r [expr {$G * $r - $dac}]
        set r [expr {$r > $clip ? $clip : ($r < -$clip ? -$clip : $r)}]
    }
    return $ds
}

# One record line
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

# Test-mode records of one held input, in the sequencer's order
proc stage::tm_set {label vin lo GA GB} {
    set lines {}
    foreach pair {A B} {
        foreach f [list $lo [expr {$lo + 1}]] {
            lappend lines [record tm $label $pair $f $vin $GA $GB]
        }
    }
    return $lines
}

# Held inputs {label vin forced_lo}
proc stage::held_inputs {} {
    return {
        {p13 0.138 0}
        {m11 -0.136 -1}
        {p07m 0.118 0}
        {m17p -0.108 -1}
    }
}

# Test-mode records of one device
proc stage::device {GA GB {inputs {}}} {
    if {$inputs eq {}} { set inputs [held_inputs] }
    set lines {}
    foreach h $inputs {
        lassign $h label vin lo
        lappend lines {*}[tm_set $label $vin $lo $GA $GB]
    }
    return $lines
}

# Production sequence at one held input
proc stage::production {label vin lo count GA GB {first 0}} {
    set lines {}
    for {set k $first} {$k < $first + $count} {incr k} {
        foreach pair {A B} {
            foreach f [list $lo [expr {$lo + 1}]] {
                lappend lines [record tm ${label}_r$k $pair $f $vin $GA $GB]
            }
        }
    }
    return $lines
}

# Settings for one script, seed 1 unless given
proc stage::with {settings script} {
    set names {vref clip off_hi off_lo delta_A delta_B noise}
    foreach name $names { set saved($name) [set [namespace current]::$name] }
    set seed 1
    dict for {name value} $settings {
        if {$name eq "seed"} { set seed $value; continue }
        if {$name ni $names} { error "stage::with: no setting $name" }
        set [namespace current]::$name $value
    }
    seed $seed
    try {
        uplevel 1 $script
    } finally {
        foreach name $names { set [namespace current]::$name $saved($name) }
    }
}
