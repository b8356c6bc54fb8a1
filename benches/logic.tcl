namespace eval logicbench {
    # Unequal pair gains, so that a decision recombined with the other pair's weight shows, with
    # DAC steps (G - 1) Vref. No noise, a linear residue and a loop that settles in far less than
    # a phase, so that every code is known. The offsets stay well inside the redundancy.
    variable params {
        vref             0.5
        gain_a           2.010
        gain_b           1.992
        dac_a            0.505
        dac_b            0.496
        delta_a          0
        delta_b          0
        kappa_a          0
        kappa_b          0
        resid_a_c0       0
        resid_a_c2       0
        resid_a_c3       0
        resid_b_c0       0
        resid_b_c2       0
        resid_b_c3       0
        offset_hi_mv     10.0
        offset_lo_mv     -7.0
        crossover_mhz    1000
        phase_margin_deg 90
        slew_v_per_us    1e6
        gap_ns           10
        swing_v          1.0
        noise_uv         0
        seed             1
    }
    variable rtl {rtl/adc_logic.sv rtl/sequencer.sv rtl/recombine.sv}
}

proc logicbench::fail {message} {
    return -code error -errorcode LOGIC "logic: $message"
}

proc logicbench::write_params {path} {
    variable params
    set channel [open $path w]
    puts $channel "# logic testbench: chosen gains, no noise"
    dict for {name value} $params { puts $channel "$name $value" }
    close $channel
}

# OUTPUT OF THE TESTBENCH
# Summary lines "name = integer", each once; one FAIL line per failed check or unknown output.
# A fatal error, a simulator error or a summary that does not add up fails.
proc logicbench::parse_output {text} {
    set result [dict create fail_lines {}]
    foreach line [split $text "\n"] {
        if {[regexp {^(FATAL|VVP ERROR|ERROR|Error|internal error)} $line] || [regexp {\$fatal} $line]} {
            fail "simulator error: $line"
        }
        if {[string match "FAIL *" $line]} {
            dict lappend result fail_lines $line
            continue
        }
        if {[regexp {^(failures|unknown_outputs|conversions|test_records|checks|codes_set_by_last_pair) = (.*)$} \
                 $line -> name value]} {
            if {![string is integer -strict $value] || $value < 0} { fail "garbled line: '$line'" }
            if {[dict exists $result $name]} { fail "$name printed twice" }
            dict set result $name $value
        }
    }
    foreach name {failures unknown_outputs} {
        if {![dict exists $result $name]} { fail "no '$name = N' line in the testbench output" }
    }
    set listed [llength [dict get $result fail_lines]]
    set counted [expr {[dict get $result failures] + [dict get $result unknown_outputs]}]
    if {$listed != $counted} { fail "$listed FAIL lines against $counted counted failures" }
    return $result
}

# RUN
proc logicbench::run {root work model_files} {
    variable rtl
    file mkdir $work
    if {[llength $model_files] == 0} { fail "no model sources (model/*.sv)" }
    set params $work/logic.params
    write_params $params

    set sources [list $root/benches/logic_tb.sv {*}$model_files]
    foreach file $rtl { lappend sources $root/$file }
    if {[catch {exec iverilog -g2012 -s logic_tb -o $work/logic_tb.vvp {*}$sources 2>@1} message]} {
        fail "compile failed: $message"
    }
    set status [catch {exec vvp -n $work/logic_tb.vvp +model_params:$params 2>@1} output]
    set channel [open $work/logic_tb.log w]
    puts $channel $output
    close $channel
    if {$status} {
        puts stderr [join [lrange [split $output "\n"] end-20 end] "\n"]
        fail "vvp ended with an error (see $work/logic_tb.log)"
    }
    set result [parse_output $output]

    foreach line [lrange [dict get $result fail_lines] 0 19] { puts $line }
    foreach name {conversions test_records checks codes_set_by_last_pair} {
        if {[dict exists $result $name]} { puts "$name: [dict get $result $name]" }
    }
    puts "failures = [dict get $result failures]"
    puts "unknown_outputs = [dict get $result unknown_outputs]"
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [pwd]
    set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/logic"}]
    # the model's own testbenches stay out
    set models {}
    foreach file [lsort [glob -nocomplain -directory $root/model *.sv]] {
        if {![string match *_tb.sv $file]} { lappend models $file }
    }
    if {[catch {logicbench::run $root [file normalize $work] $models} message]} {
        puts stderr $message
        exit 1
    }
}
