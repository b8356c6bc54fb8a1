namespace eval convfig {
    variable codes 1024
    variable half 512
    variable decision_value {11 1 01 0 00 -1}
}

proc convfig::fail {message} {
    return -code error -errorcode {CONVFIG} $message
}

proc convfig::number {value what} {
    if {![string is double -strict $value]} {
        fail "$what is not a number: '$value'"
    }
    return $value
}

# IDEAL TRANSFER

proc convfig::ideal_code {vin vref} {
    variable codes
    variable half
    number $vin "input"
    number $vref "vref"
    if {$vref <= 0} {
        fail "vref must be positive, got $vref"
    }
    set code [expr {int(floor($half * (1.0 + double($vin) / $vref)))}]
    return [expr {min($codes - 1, max(0, $code))}]
}

proc convfig::code_of_x {x} {
    variable codes
    variable half
    number $x "x"
    set code [expr {int(floor($half * (1.0 + $x)))}]
    return [expr {min($codes - 1, max(0, $code))}]
}

proc convfig::code_errors {vins codes vref} {
    if {[llength $vins] != [llength $codes] || [llength $vins] == 0} {
        fail "need equal, non-empty lists of inputs and codes"
    }
    set errors {}
    foreach vin $vins code $codes {
        if {![string is integer -strict $code]} {
            fail "code is not an integer: '$code'"
        }
        lappend errors [expr {$code - [ideal_code $vin $vref]}]
    }
    return $errors
}

proc convfig::worst_abs {values} {
    if {[llength $values] == 0} {
        fail "no values"
    }
    set worst 0
    foreach value $values {
        number $value "value"
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# LINE FIT

# Least squares {a b residuals}
proc convfig::line_fit {vins codes} {
    set n [llength $vins]
    if {$n != [llength $codes] || $n < 3} {
        fail "a line fit needs at least three input/code pairs"
    }
    set sx 0.0
    set sy 0.0
    foreach x $vins y $codes {
        set sx [expr {$sx + [number $x "input"]}]
        set sy [expr {$sy + [number $y "code"]}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $vins y $codes {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 1e-12 * $n * max(1.0, $mx * $mx)} {
        fail "inputs are all equal"
    }
    set b [expr {$sxy / $sxx}]
    set a [expr {$my - $b * $mx}]
    set residuals {}
    foreach x $vins y $codes {
        lappend residuals [expr {$y - ($a + $b * $x)}]
    }
    return [list $a $b $residuals]
}

# Gain error (%) and offset (LSB)
proc convfig::gain_offset {vins codes vref} {
    variable half
    lassign [line_fit $vins $codes] a b
    number $vref "vref"
    if {$vref <= 0} {
        fail "vref must be positive, got $vref"
    }
    set slope [expr {$half / double($vref)}]
    return [list [expr {100.0 * ($b / $slope - 1.0)}] [expr {$a - ($half - 0.5)}]]
}

# RECORDS

# Records {mode label pair force bits}
proc convfig::parse_records {text} {
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields mode label pair force
        if {[llength $fields] < 5 || $mode ni {cv tm} || $pair ni {A B}} {
            fail "record line $number is garbled: '$line'"
        }
        if {$force ni {- -1 0 +1}} {
            fail "record line $number has a bad force field '$force'"
        }
        set bits [lrange $fields 4 end]
        set want [expr {$mode eq "cv" ? 10 : 21}]
        if {[llength $bits] != $want} {
            fail "record line $number has [llength $bits] decisions, not $want"
        }
        foreach bit $bits {
            if {![regexp {^[01]{2}$} $bit]} {
                fail "record line $number has a bad decision '$bit'"
            }
        }
        lappend records [dict create mode $mode label $label pair $pair force $force bits $bits]
    }
    return $records
}

proc convfig::record_line {record} {
    dict with record {
        return "$mode $label $pair $force [join $bits]"
    }
}

# Comparator pairs to decisions
proc convfig::decisions {bits} {
    variable decision_value
    set values {}
    foreach bit $bits {
        if {![dict exists $decision_value $bit]} {
            fail "impossible comparator pair '$bit'"
        }
        lappend values [dict get $decision_value $bit]
    }
    return $values
}

# TOOL OUTPUTS

# Weight procedure output
proc convfig::parse_weights {text} {
    set got {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(G_A|G_B)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set got $key [number $value $key]
        }
        if {[regexp {^\s*W\s*=\s*(0x[0-9A-Fa-f]{8})\s*$} $line -> word]} {
            dict set got W [string tolower $word]
        }
    }
    foreach key {G_A G_B W} {
        if {![dict exists $got $key]} {
            fail "weight output has no $key line"
        }
    }
    return [list [dict get $got G_A] [dict get $got G_B] [dict get $got W]]
}

# Recombination testbench output
proc convfig::parse_codes {text} {
    variable codes
    set result {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "done"} {
            set done 1
        } elseif {[regexp {^code\s+(\S+)\s+(\d+)$} $line -> label code]} {
            set code [scan $code %d]
            if {$code > $codes - 1} {
                fail "code out of range: '$line'"
            }
            dict lappend result $label $code
        }
    }
    if {!$done} {
        fail "the recombination run did not finish ('done' missing)"
    }
    return $result
}

# RECOMBINATION

# x of a decision list, MSB first
proc convfig::x_value {decisions first_pair g_a g_b} {
    if {$first_pair ni {A B}} {
        fail "first pair must be A or B, got '$first_pair'"
    }
    if {[llength $decisions] == 0} {
        fail "no decisions"
    }
    foreach g [list $g_a $g_b] {
        number $g "weight"
        if {!($g > 0.0 && $g < 1.0)} {
            fail "a weight g = 1/G must lie in (0, 1), got $g"
        }
    }
    if {$first_pair eq "A"} {
        set weights [list $g_a $g_b]
    } else {
        set weights [list $g_b $g_a]
    }
    set w 1.0
    set x 0.0
    set i 0
    foreach d $decisions {
        if {$d ni {-1 0 1}} {
            fail "a decision must be -1, 0 or +1, got '$d'"
        }
        set next [expr {[lindex $weights [expr {$i % 2}]] * $w}]
        set x [expr {$x + $d * ($w - $next)}]
        set w $next
        incr i
    }
    return $x
}
