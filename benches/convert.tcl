set here [file dirname [file normalize [info script]]]
source [file join $here convfig.tcl]
source [file join $here adcrun.tcl]
source [file join $here modelrun.tcl]

namespace eval convert {}

proc convert::held {inputs label} {
    list cv $label [dict get $inputs $label] {}
}

proc convert::records_file {path title records mode} {
    set lines [list "# $title"]
    foreach record $records {
        if {[dict get $record mode] eq $mode} {
            lappend lines [convfig::record_line $record]
        }
    }
    adcrun::write_file $path "[join $lines \n]\n"
}

# G_A, G_B and W of a test-record file, through the tester's weight procedure
proc convert::weights {file} {
    if {[catch {exec tclsh [file join $adcrun::root tester weight.tcl] $file 2>@1} output]} {
        adcrun::fail "the weight procedure failed on [file tail $file]: $output"
    }
    puts $output
    return [convfig::parse_weights $output]
}

# Codes of every normal record, through the recombination RTL
proc convert::codes {dir file word} {
    set image [file join $dir recombine_tb.vvp]
    exec iverilog -g2012 -o $image [file join $adcrun::root benches recombine_tb.sv] \
        [file join $adcrun::root rtl recombine.sv] 2>@1
    if {[catch {exec vvp -n $image +records=$file +w=[string range $word 2 end]} output]} {
        adcrun::fail "recombination failed: [string range $output end-500 end]"
    }
    return [convfig::parse_codes $output]
}

proc convert::one_code {codes label} {
    if {![dict exists $codes $label] || [llength [dict get $codes $label]] != 1} {
        adcrun::fail "no single code for $label"
    }
    return [dict get $codes $label]
}

# Power-up deck with PROGRAM; returns {records state}
proc convert::power_up {dir images program} {
    set plan [adcrun::write_deck $dir power $program [dict get $images power] start power store 1]
    adcrun::run_decks $dir power
    set records [adcrun::check_schedule $dir power $plan]
    set state [adcrun::read_state [adcrun::read_file [file join $dir power state.raw]]]
    return [list $records [adcrun::resumable $state]]
}

# Resumed decks: each starts from its state; returns their records
proc convert::resume {dir images decks initial} {
    set plans {}
    foreach {name program state} $decks {
        dict set plans $name [adcrun::write_deck $dir $name $program [dict get $images resume] \
            start resume state $state initial $initial]
    }
    adcrun::run_decks $dir [dict keys $plans]
    set records {}
    foreach {name program state} $decks {
        lappend records {*}[adcrun::check_schedule $dir $name [dict get $plans $name]]
        adcrun::check_held $dir [list $name] $state
    }
    return $records
}

# MODEL AGREEMENT
# The model's parameter decks run beside the power-up deck, two at a time.
proc convert::start_parameters {dir} {
    set folder [file join $dir model]
    file mkdir $folder
    set script [file join $folder parameters.tcl]
    adcrun::write_file $script [join [list \
        [list source [file join $adcrun::root benches modelparams.tcl]] \
        {set modelparams::jobs 2} \
        "if {\[catch {modelparams::run [list [file join $folder params]]} message\]} {puts stderr \$message; exit 1}" \
        ] \n]
    return [open |[list tclsh $script 2>@1] r]
}

proc convert::finish_parameters {dir channel} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        adcrun::fail "the model's parameter decks failed: [string range $output end-800 end] $message"
    }
    puts [string trimright $output]
    return [file join $dir model params model.params]
}

proc convert::agreement {dir channel vins codes word} {
    set params [finish_parameters $dir $channel]
    set model_codes [modelrun::held_codes [file join $dir model] $params $vins $word]
    if {[llength $model_codes] != [llength $codes]} {
        adcrun::fail "the model gave [llength $model_codes] codes for [llength $codes] held inputs"
    }
    set differences {}
    foreach vin $vins code $codes model $model_codes {
        puts [format "model vin %+.6f V code %4d transistors %4d difference %+d" \
            $vin $model $code [expr {$model - $code}]]
        lappend differences [expr {$model - $code}]
    }
    return [convfig::worst_abs $differences]
}

# MAIN

proc convert::normal {dir images inputs vref {sides +}} {
    set corner [adcrun::env SIGNOFF_CORNER]
    set parameters [start_parameters $dir]
    set first [dict get $inputs in1]
    lassign [power_up $dir $images [list [list cv first $first {}]]] records state
    lassign [adcrun::leaked $state] leaked count
    puts "idle deck: $count boost capacitors start leaked (top at the bottom's level)"

    set test [dict get $inputs tmp]
    set decks [list \
        cv1 [lmap label {in1 in2 in3 in4} {held $inputs $label}] $state \
        cv2 [lmap label {in5 in6 in7 in8} {held $inputs $label}] $state \
        tpa [list [list tp tm $test "A +"]] $state \
        tpb [list [list tp tm $test "B +"]] $state \
        idle [list [list cv idle [dict get $inputs in8] {}]] $leaked]
    set names {power tpa tpb cv1 cv2 idle}
    if {$sides eq "both"} {
        set low [dict get $inputs tmm]
        lappend decks tna [list [list tp tmn $low "A -"]] $state tnb [list [list tp tmn $low "B -"]] $state
        lappend names tna tnb
    }
    lappend records {*}[resume $dir $images $decks $first]

    foreach record $records {
        puts "record [convfig::record_line $record]"
    }
    set tm_file [file join $dir test_records.rec]
    set cv_file [file join $dir conversion_records.rec]
    records_file $tm_file "test-mode records of the convert bench, corner $corner" $records tm
    records_file $cv_file "normal records of the convert bench, corner $corner" $records cv
    lassign [weights $tm_file] g_a g_b word
    set codes [codes $dir $cv_file $word]

    set labels {in1 in2 in3 in4 in5 in6 in7 in8}
    set vins [lmap label $labels {dict get $inputs $label}]
    set held_codes [lmap label $labels {one_code $codes $label}]
    set errors [convfig::code_errors $vins $held_codes $vref]
    lassign [convfig::line_fit $vins $held_codes] - - residuals
    lassign [convfig::gain_offset $vins $held_codes $vref] gain offset
    foreach label $labels vin $vins code $held_codes error $errors {
        puts [format "held %s vin %+.6f V code %4d ideal %4d error %+d" \
            $label $vin $code [convfig::ideal_code $vin $vref] $error]
    }
    set first_code [one_code $codes first]
    set first_error [lindex [convfig::code_errors [list $first] [list $first_code] $vref] 0]
    set idle_vin [dict get $inputs in8]
    set idle_code [one_code $codes idle]
    set idle_error [lindex [convfig::code_errors [list $idle_vin] [list $idle_code] $vref] 0]
    puts [format "first conversion after ready: in1 code %d (later in deck cv1: %d), error %+d" \
        $first_code [lindex $held_codes 0] $first_error]
    puts [format "conversion after a leaked idle stretch: in8 code %d (in deck cv2: %d), error %+d" \
        $idle_code [lindex $held_codes end] $idle_error]
    puts [format "weights: G_A %.6f G_B %.6f W %s (this run's test mode, %s)" $g_a $g_b $word \
        [expr {$sides eq "both" ? "held inputs near both thresholds" : "held input near +Vref/4"}]]
    set agree [agreement $dir $parameters $vins $held_codes $word]
    puts "model codes: parameters from this corner's block decks, noise off, this run's W"

    set idd {}
    set vref_pins {}
    foreach name {cv1 cv2} {
        lappend idd [expr {-1e6 * [adcrun::deck_figure $dir $name deck_idd_ua]}]
        lappend vref_pins [adcrun::deck_figure $dir $name deck_vref_v]
    }
    puts "code_error_lsb = [convfig::worst_abs $errors]"
    puts [format "fit_error_lsb = %.3f" [convfig::worst_abs $residuals]]
    puts [format "idd_ua = %.1f" [tcl::mathfunc::max {*}$idd]]
    puts [format "gain_error_pct = %.4f" $gain]
    puts [format "offset_error_lsb = %.3f" $offset]
    puts [format "vref_pins_mv = %.2f" [expr {1e3 * [tcl::mathfunc::min {*}$vref_pins]}]]
    puts "first_error_lsb = [expr {abs($first_error)}]"
    puts "idle_error_lsb = [expr {abs($idle_error)}]"
    puts "agree_lsb = $agree"
    return $names
}

# R5: the test mode at once after ready and again after twenty conversions, in one deck
proc convert::r5 {dir images inputs vref} {
    set test [dict get $inputs tmp]
    set program [list [list tp early $test "A +"] [list tp early $test "B +"]]
    for {set i 1} {$i <= 20} {incr i} {
        set label in[expr {($i - 1) % 8 + 1}]
        lappend program [list cv [format c%02d_%s $i $label] [dict get $inputs $label] {}]
    }
    lappend program [list tp late $test "A +"] [list tp late $test "B +"]
    set plan [adcrun::write_deck $dir power $program [dict get $images power] start power]
    adcrun::run_decks $dir power
    set records [adcrun::check_schedule $dir power $plan]
    foreach record $records {
        puts "record [convfig::record_line $record]"
    }
    set result {}
    foreach when {early late} {
        set file [file join $dir test_records_$when.rec]
        set chosen {}
        foreach record $records {
            if {[dict get $record label] eq $when} {
                lappend chosen $record
            }
        }
        records_file $file "test-mode records, $when" $chosen tm
        dict set result $when [weights $file]
    }
    lassign [dict get $result early] g_a0 g_b0 w0
    lassign [dict get $result late] g_a1 g_b1 w1
    puts [format "W from the test mode at once after ready: G_A %.6f G_B %.6f W %s" $g_a0 $g_b0 $w0]
    puts [format "W from the test mode after twenty conversions: G_A %.6f G_B %.6f W %s" $g_a1 $g_b1 $w1]
    puts [format "r5_g_a_shift_ppm = %.1f" [expr {1e6 * ($g_a1 - $g_a0) / $g_a1}]]
    puts [format "r5_g_b_shift_ppm = %.1f" [expr {1e6 * ($g_b1 - $g_b0) / $g_b1}]]
    return {power}
}

proc convert::main {} {
    set started [clock seconds]
    set dir [adcrun::env SIGNOFF_DIR]
    set vref [adcrun::env SIGNOFF_VREF]
    set inputs [adcrun::read_inputs [file join $adcrun::root tests cases convert_inputs.txt]]
    set images [adcrun::build_tester $dir]
    set program [expr {[info exists ::env(CONVERT_PROGRAM)] ? $::env(CONVERT_PROGRAM) : ""}]
    switch -- $program {
        ""      { set decks [normal $dir $images $inputs $vref] }
        both    { set decks [normal $dir $images $inputs $vref both] }
        r5      { set decks [r5 $dir $images $inputs $vref] }
        default { adcrun::fail "unknown CONVERT_PROGRAM '$program' (both, r5 or unset)" }
    }
    set cpu [adcrun::report_cost $dir $decks]
    puts [format "decks_cpu_s = %.0f" $cpu]
    puts "convert wall time [expr {[clock seconds] - $started}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {convert::main} message]} {
        puts stderr "convert: $message"
        exit 1
    }
}
