set here [file dirname [file normalize [info script]]]
source [file join $here modelparams.tcl]
source [file join $here modelrun.tcl]

namespace eval model {
    variable repeat 250             ;# test pairs per pair order and threshold, as in production
    variable sine_count 4096
    variable sine_cycles 1021       ;# prime, so every sample has its own phase
    variable sine_dbfs -1.0
    variable ramp_count 32768       ;# 32 samples a code
    variable clocks {sndr_db 100.0 sndr_750k_db 66.6667}   ;# figure and clock period (ns)
}

proc model::held_input {name} {
    set path [file join $modelparams::root tests cases convert_inputs.txt]
    foreach line [split [modelrun::read_file $path] \n] {
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[lindex $fields 0] eq $name && [string is double -strict [lindex $fields 1]]} {
            return [lindex $fields 1]
        }
    }
    modelrun::fail "$path has no held input $name"
}

# G_A, G_B and W from the tester's weight procedure
proc model::weights {records} {
    set script [file join $modelparams::root tester weight.tcl]
    if {[catch {exec tclsh $script $records 2>@1} output]} {
        modelrun::fail "the weight procedure failed: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(G_A|G_B) = ([0-9.]+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {^W = (0x[0-9A-F]{8})$} $line -> value]} {
            dict set result W $value
        }
    }
    foreach name {G_A G_B W} {
        if {![dict exists $result $name]} {
            modelrun::fail "the weight procedure printed no $name: $output"
        }
    }
    return $result
}

proc model::main {} {
    variable repeat
    variable sine_count
    variable sine_cycles
    variable sine_dbfs
    variable ramp_count
    variable clocks
    set dir [modelparams::env SIGNOFF_DIR]

    # PARAMETERS FROM THE BLOCK DECKS
    lassign [modelparams::run [file join $dir params]] params entries cpu step_error
    puts "parameters of this run (file $params):"
    foreach e $entries {
        lassign $e name value deck
        puts [format "  %-18s %-12s from %s" $name $value $deck]
    }
    set total 0.0
    dict for {deck seconds} $cpu {
        puts [format "deck %s: %.1f CPU seconds" $deck $seconds]
        set total [expr {$total + $seconds}]
    }
    puts [format "parameter decks: %.1f CPU seconds in all" $total]
    puts "noise is an estimate from .noise (transient devices are silent): kT/C and op-amp noise per sample"
    set image [modelrun::image $dir]

    # TEST MODE AND SINE AT EACH CLOCK
    set above [held_input tmp]
    set below [held_input tmm]
    set rate 0
    foreach {figure period} $clocks {
        set tag [expr {$period < 99.0 ? "fast" : "slow"}]
        lassign [modelrun::simulate $dir testmode_$tag $image $params \
            [modelrun::test_program $repeat $above $below] -period $period] records
        set w [weights $records]
        puts [format "test mode at %.1f MHz (%d test pairs per order and threshold, noise on): G_A = %s, G_B = %s, W = %s" \
            [expr {1e3 / $period}] $repeat [dict get $w G_A] [dict get $w G_B] [dict get $w W]]

        lassign [modelrun::simulate $dir sine_$tag $image $params \
            [modelrun::sine_program $sine_count $sine_cycles $sine_dbfs] \
            -period $period -word [dict get $w W]] records codes
        set result [modelrun::sndr [dict values $codes] $sine_cycles]
        set rate [expr {1e9 / (20.0 * $period)}]
        puts [format "sine at %.1f kS/s, %.1f dBFS, %d samples: SNDR %.2f dB, ENOB %.2f, SFDR %.2f dB" \
            [expr {$rate / 1e3}] $sine_dbfs $sine_count [dict get $result sndr_db] \
            [dict get $result enob] [dict get $result sfdr_db]]
        if {$tag eq "slow"} {
            set slow_word [dict get $w W]
            set spectrum [modelrun::spectrum_lines [dict get $result power] $sine_count $rate 512.0]
            modelrun::write_file [file join $dir fft.dat] "# frequency_hz dbfs\n[join $spectrum \n]\n"
            set enob [dict get $result enob]
            set sfdr [dict get $result sfdr_db]
        }
        dict set figures $figure [dict get $result sndr_db]
    }

    # RAMP HISTOGRAM
    lassign [modelrun::simulate $dir ramp $image $params [modelrun::ramp_program $ramp_count] \
        -word $slow_word] records codes
    set lin [modelrun::linearity [dict values $codes]]
    set lines {}
    set inl {}
    set code 1
    foreach d [dict get $lin dnl] i [dict get $lin inl] {
        lappend lines [format "%d %.4f" $code $d]
        lappend inl [format "%d %.4f" $code $i]
        incr code
    }
    modelrun::write_file [file join $dir dnl.dat] "# code dnl_lsb\n[join $lines \n]\n"
    modelrun::write_file [file join $dir inl.dat] "# code inl_lsb (end-point)\n[join $inl \n]\n"
    puts "ramp histogram: $ramp_count conversions at 500 kS/s, codes 1 to 1022, end-point INL at code centres"

    puts [format "settling check: 1 V step on pair A, residue 75 ns into amplify minus its value at 195 ns: %.3f mV (transistors)" $step_error]
    puts "figures from the model, parameters from block decks of this corner:"
    puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
    puts [format "enob = %.3f" $enob]
    puts [format "sfdr_db = %.3f" $sfdr]
    puts [format "sndr_750k_db = %.3f" [dict get $figures sndr_750k_db]]
    puts [format "inl_lsb = %.4f" [dict get $lin inl_lsb]]
    puts [format "dnl_lsb = %.4f" [dict get $lin dnl_lsb]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: error: $message"
        exit 1
    }
    exit 0
}
