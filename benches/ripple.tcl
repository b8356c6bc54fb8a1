set here [file dirname [file normalize [info script]]]
source [file join $here convfig.tcl]
source [file join $here adcrun.tcl]

namespace eval ripple {
    variable vin [expr {((512 + 0.5) / 512.0 - 1) * 0.5}]   ;# middle of code 512
    variable amplitude 0.015
    variable half [expr {1000.0 / 6.0}]                    ;# half of the 333.3 ns period
    variable edge 2.0
    variable lead 40.0                                     ;# window start before the clock
    # Six delays 55.6 ns apart cover the ripple period. The first, at 36 ns, puts edges 17.5 ns
    # before the end of phase 10 and 6.4 ns before the end of phase 11.
    variable delays [lmap k {0 1 2 3 4 5} {expr {36.0 + $k * 2000.0 / 36.0}}]
    variable labels {clean 0 1 2 3 4 5}
}

# Square wave in windows {t0 t1 reference}
proc ripple::pwl {windows} {
    variable amplitude
    variable half
    variable edge
    set level {{t reference} {
        set sign [expr {int(floor(($t - $reference) / $ripple::half)) % 2 == 0 ? 1 : -1}]
        expr {$sign * $ripple::amplitude}
    }}
    set points {0.0 0.0}
    foreach window $windows {
        lassign $window t0 t1 reference
        if {[lindex $points end-1] >= $t0 - 1.0} {
            set t0 [expr {[lindex $points end-1] + 0.5}]
            lappend points $t0 [apply $level $t0 $reference]
        } else {
            lappend points [expr {$t0 - 1.0}] 0.0 $t0 [apply $level $t0 $reference]
        }
        set n [expr {int(floor(($t0 - $reference) / $half)) + 1}]
        while {$reference + $n * $half < $t1} {
            set e [expr {$reference + $n * $half}]
            if {$e > $t0} {
                lappend points $e [apply $level [expr {$e - 0.5 * $half}] $reference] \
                    [expr {$e + $edge}] [apply $level [expr {$e + 0.5 * $half}] $reference]
            }
            incr n
        }
        if {$t1 > [lindex $points end-1]} {
            lappend points $t1 [lindex $points end]
        }
    }
    lappend points [expr {[lindex $points end-1] + 1.0}] 0.0
    set previous -1.0
    foreach {t -} $points {
        if {$t <= $previous} {
            adcrun::fail "ripple PWL times must rise: $t after $previous"
        }
        set previous $t
    }
    return [adcrun::points $points]
}

# Edges {time rising}
proc ripple::edges {windows} {
    variable half
    set result {}
    foreach window $windows {
        lassign $window t0 t1 reference
        set n [expr {int(floor(($t0 - $reference) / $half)) + 1}]
        while {$reference + $n * $half < $t1} {
            lappend result [list [expr {$reference + $n * $half}] [expr {$n % 2 == 0}]]
            incr n
        }
    }
    return $result
}

# Leads of both senses before an instant
proc ripple::leads {edges instant} {
    variable edge
    set rise ""
    set fall ""
    foreach item $edges {
        lassign $item t rising
        set lead [expr {$instant - $t - $edge}]
        if {$lead < 0} {
            continue
        }
        if {$rising && ($rise eq "" || $lead < $rise)} {
            set rise $lead
        }
        if {!$rising && ($fall eq "" || $lead < $fall)} {
            set fall $lead
        }
    }
    return [list $rise $fall]
}

# Windows {label t0 t1 reference}
proc ripple::windows {labels starts} {
    variable delays
    variable lead
    set result {}
    foreach label $labels start $starts {
        if {$label eq "clean"} {
            continue
        }
        set rising [expr {$start + 50.0}]
        lappend result [list $label [expr {$rising - $lead}] [expr {$rising + 2000.0 - $lead}] \
            [expr {$rising + [lindex $delays $label]}]]
    }
    return $result
}

# Leads before phases 10 and 11 end
proc ripple::table {windows starts labels} {
    set result {}
    foreach window $windows {
        lassign $window label t0 t1 reference
        set rising [lindex $starts [lsearch -exact $labels $label]]
        set rising [expr {$rising + 50.0}]
        set edges [edges [list [lrange $window 1 end]]]
        dict set result $label [concat [leads $edges [expr {$rising + 1000.0}]] \
                                       [leads $edges [expr {$rising + 1100.0}]]]
    }
    return $result
}

# Edge coverage check
proc ripple::check_table {table} {
    set cases {"rising, phase 10" "falling, phase 10" "rising, phase 11" "falling, phase 11"}
    foreach index {0 1 2 3} what $cases {
        set found 0
        dict for {label leads} $table {
            set lead [lindex $leads $index]
            if {$lead ne "" && $lead >= 2.0 && $lead <= 20.0} {
                set found 1
            }
        }
        if {!$found} {
            adcrun::fail "no $what edge 2 to 20 ns before the phase end"
        }
    }
}

proc ripple::main {} {
    variable vin
    variable labels
    variable delays
    set started [clock seconds]
    set dir [adcrun::env SIGNOFF_DIR]
    set images [adcrun::build_tester $dir]

    # POWER-UP
    # Run the clean conversion in a resumed deck like the rippled ones, not in this one. Taken
    # here, it left every rippled code 1 LSB above it (x +1.5 LSB) whatever the delay.
    set plan [adcrun::write_deck $dir rip [list [list cv first $vin {}]] [dict get $images quick] \
        start quick store 1]
    adcrun::run_decks $dir rip
    adcrun::check_schedule $dir rip $plan
    set state [adcrun::resumable [adcrun::read_state [adcrun::read_file [file join $dir rip state.raw]]]]

    # CLEAN AND RIPPLED CONVERSIONS
    set plans {}
    set tables {}
    foreach k $labels {
        set name [expr {$k eq "clean" ? "clean" : "d$k"}]
        set program [list [list cv $name $vin {}]]
        lassign [adcrun::schedule $program resume] - starts
        set ripple "0 0"
        if {$k ne "clean"} {
            set windows [windows [list $k] $starts]
            dict set tables $k [dict get [table $windows $starts [list $k]] $k]
            set ripple [pwl [lmap window $windows {lrange $window 1 end}]]
        }
        dict set plans $name [adcrun::write_deck $dir $name $program [dict get $images resume] \
            start resume state $state initial $vin ripple $ripple]
    }
    check_table $tables
    puts "rippled conversions: delay from the first rising clock edge; time from the end of the"
    puts "last edge to the end of phase 10 and 11 (ns)"
    puts "  delay   rise-10  fall-10  rise-11  fall-11"
    dict for {label leads} $tables {
        puts [format "  %5.1f   %7.1f  %7.1f  %7.1f  %7.1f" [lindex $delays $label] {*}$leads]
    }
    adcrun::run_decks $dir [dict keys $plans]
    set records {}
    dict for {name plan} $plans {
        lappend records {*}[adcrun::check_schedule $dir $name $plan]
    }
    adcrun::check_held $dir [dict keys $plans] $state

    # SHIFTS
    set x {}
    foreach record $records {
        puts "record [convfig::record_line $record]"
        dict set x [dict get $record label] \
            [convfig::x_value [convfig::decisions [dict get $record bits]] [dict get $record pair] 0.5 0.5]
    }
    if {![dict exists $x clean]} {
        adcrun::fail "no clean conversion"
    }
    set clean [convfig::code_of_x [dict get $x clean]]
    puts [format "clean conversion: code %d (x %+.6f)" $clean [dict get $x clean]]
    set shifts {}
    set x_shifts {}
    foreach k [lsearch -all -inline -not $labels clean] {
        if {![dict exists $x d$k]} {
            adcrun::fail "no rippled conversion d$k"
        }
        set code [convfig::code_of_x [dict get $x d$k]]
        set x_shift [expr {512 * ([dict get $x d$k] - [dict get $x clean])}]
        lappend shifts [expr {$code - $clean}]
        lappend x_shifts $x_shift
        puts [format "ripple delay %5.1f ns: code %d, shift %+d LSB, x shift %+.3f LSB" \
            [lindex $delays $k] $code [expr {$code - $clean}] $x_shift]
    }
    puts "shift_lsb = [convfig::worst_abs $shifts]"
    puts [format "x_shift_lsb = %.3f" [convfig::worst_abs $x_shifts]]
    set cpu [adcrun::report_cost $dir [concat rip [dict keys $plans]]]
    puts [format "decks_cpu_s = %.0f" $cpu]
    puts "ripple wall time [expr {[clock seconds] - $started}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ripple::main} message]} {
        puts stderr "ripple: $message"
        exit 1
    }
}
