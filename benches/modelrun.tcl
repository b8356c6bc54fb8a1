namespace eval modelrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {model/model_tb.sv model/adc_model.sv model/mdac_model.sv rtl/adc_logic.sv
        rtl/sequencer.sv rtl/recombine.sv}
    variable full_scale 0.5         ;# differential input amplitude of a full-scale sine (V)
}

proc modelrun::fail {message} {
    return -code error -errorcode {MODELRUN} $message
}

proc modelrun::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc modelrun::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# RUNNING THE MODEL

proc modelrun::image {dir} {
    variable root
    variable sources
    set path [file join $dir model.vvp]
    set files [lmap s $sources {file join $root $s}]
    if {[catch {exec iverilog -g2012 -o $path {*}$files 2>@1} output]} {
        fail "the model does not compile: $output"
    }
    return $path
}

# Runs program lines in the model; returns {records codes} as text and a dict label -> code.
# Options: -period ns, -word 0x........
proc modelrun::simulate {dir name image params lines args} {
    set opt [dict merge {-period 100.0 -word 0x80008000} $args]
    set folder [file join $dir $name]
    file mkdir $folder
    set prog [file join $folder program.txt]
    write_file $prog "[join $lines \n]\n"
    set rec [file join $folder records.rec]
    set codes [file join $folder codes.txt]
    set word [string range [dict get $opt -word] 2 end]
    if {![regexp {^[0-9A-Fa-f]{8}$} $word]} {
        fail "bad weight word [dict get $opt -word]"
    }
    if {[catch {exec vvp -n $image +model_params:$params +prog:$prog +rec:$rec +codes:$codes \
            +period_ns:[dict get $opt -period] +w:$word 2>@1} output]
            || [string first "FATAL" $output] >= 0 || [string first "model_tb:" $output] < 0} {
        fail "model run $name failed: [string range $output end-400 end]"
    }
    write_file [file join $folder run.log] $output
    return [list $rec [read_codes $codes [llength [lsearch -all $lines cv*]]]]
}

# Codes file: "label code" lines, as many as expected
proc modelrun::read_codes {path count} {
    set codes {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) ([0-9]+)$} [string trim $line] -> label code] || $code > 1023} {
            fail "[file tail $path]: garbled code line '$line'"
        }
        lappend codes $label $code
    }
    if {[llength $codes] / 2 != $count} {
        fail "[file tail $path]: [expr {[llength $codes] / 2}] codes, $count expected"
    }
    return $codes
}

# Codes of held inputs (V), noise off, with weight word WORD: a list in the order given
proc modelrun::held_codes {dir params inputs word} {
    set quiet [file join $dir model_quiet.params]
    set text {}
    foreach line [split [read_file $params] \n] {
        if {[regexp {^\s*noise_uv\s} $line]} {
            set line "noise_uv 0 # noise off: the transistor transient is noiseless"
        }
        lappend text $line
    }
    write_file $quiet [join $text \n]
    set lines {}
    set k 0
    foreach vin $inputs {
        lappend lines [format "cv held%d %.9f" [incr k] $vin]
    }
    lassign [simulate $dir held [image $dir] $quiet $lines -word $word] rec codes
    return [dict values $codes]
}

# PROGRAMS

# Production test sequence: REPEAT test pairs in each pair order near each threshold
proc modelrun::test_program {repeat above below} {
    set lines {}
    for {set k 0} {$k < $repeat} {incr k} {
        foreach pair {A B} {
            lappend lines [format "tp p_r%d %s + %.6f" $k $pair $above]
            lappend lines [format "tp m_r%d %s - %.6f" $k $pair $below]
        }
    }
    return $lines
}

# Coherent sine: N conversions, CYCLES periods, amplitude in dBFS
proc modelrun::sine_program {count cycles dbfs} {
    variable full_scale
    set amplitude [expr {$full_scale * pow(10.0, $dbfs / 20.0)}]
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        set vin [expr {$amplitude * sin(2.0 * acos(-1) * $cycles * $k / double($count) + 0.3)}]
        lappend lines [format "cv s%d %.9f" $k $vin]
    }
    return $lines
}

# Slow ramp over the full range and 5 % beyond, past the offset of the stage
proc modelrun::ramp_program {count} {
    variable full_scale
    set low [expr {-1.05 * $full_scale}]
    set high [expr {1.05 * $full_scale}]
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines [format "cv r%d %.9f" $k [expr {$low + ($high - $low) * $k / double($count - 1)}]]
    }
    return $lines
}

# SPECTRUM

# Radix-2 FFT of a real list (length a power of two); returns {re im} lists
proc modelrun::fft {values} {
    set n [llength $values]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        fail "FFT length $n is not a power of two"
    }
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    for {set k 0} {$k < $n} {incr k} {
        set r 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$k & (1 << $b)} { set r [expr {$r | (1 << ($bits - 1 - $b))}] }
        }
        set re($r) [expr {double([lindex $values $k])}]
        set im($r) 0.0
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set a [expr {-2.0 * $pi * $j / $size}]
            set wr [expr {cos($a)}]
            set wi [expr {sin($a)}]
            for {set s $j} {$s < $n} {incr s $size} {
                set t [expr {$s + $half}]
                set xr [expr {$wr * $re($t) - $wi * $im($t)}]
                set xi [expr {$wr * $im($t) + $wi * $re($t)}]
                set re($t) [expr {$re($s) - $xr}]
                set im($t) [expr {$im($s) - $xi}]
                set re($s) [expr {$re($s) + $xr}]
                set im($s) [expr {$im($s) + $xi}]
            }
        }
    }
    set outr {}
    set outi {}
    for {set k 0} {$k < $n} {incr k} {
        lappend outr $re($k)
        lappend outi $im($k)
    }
    return [list $outr $outi]
}

# SNDR of a coherently sampled sine in bin CYCLES: the signal bin against every other bin but
# DC, rectangular window. Returns a dict: sndr_db enob sfdr_db power (per bin, one-sided).
proc modelrun::sndr {values cycles} {
    set n [llength $values]
    if {$n < 16} {
        fail "SNDR: $n samples"
    }
    foreach v $values {
        if {![string is double -strict $v]} {
            fail "SNDR: sample '$v' is not a number"
        }
    }
    if {$cycles < 1 || $cycles >= $n / 2} {
        fail "SNDR: signal bin $cycles outside 1 .. [expr {$n / 2 - 1}]"
    }
    lassign [fft $values] re im
    set power {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend power [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    set signal [lindex $power $cycles]
    set rest 0.0
    set spur 0.0
    for {set k 1} {$k <= $n / 2} {incr k} {
        if {$k == $cycles} continue
        set p [lindex $power $k]
        set rest [expr {$rest + $p}]
        if {$p > $spur} { set spur $p }
    }
    if {$signal <= 0.0} {
        fail "SNDR: no signal in bin $cycles"
    }
    if {$rest <= 0.0} {
        set rest [expr {$signal * 1e-30}]
    }
    if {$spur <= 0.0} {
        set spur [expr {$signal * 1e-30}]
    }
    set sndr [expr {10.0 * log10($signal / $rest)}]
    return [dict create sndr_db $sndr enob [expr {($sndr - 1.76) / 6.02}] \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] power $power]
}

# Spectrum in dBFS (a full-scale sine of amplitude FULL codes reads 0 dBFS) at each bin frequency
proc modelrun::spectrum_lines {power count rate full} {
    set lines {}
    set reference [expr {($full * $count / 2.0) ** 2}]
    set k 0
    foreach p $power {
        set db [expr {$p > 0.0 ? 10.0 * log10($p / $reference) : -300.0}]
        lappend lines [format "%.3f %.3f" [expr {$k * $rate / double($count)}] $db]
        incr k
    }
    return $lines
}

# LINEARITY

# Ramp histogram: DNL and end-point INL of codes 1 .. 1022 (the end codes take the overrange).
# Returns a dict: dnl inl (lists, code 1 first), dnl_lsb, inl_lsb (worst magnitudes).
proc modelrun::linearity {codes} {
    for {set c 0} {$c < 1024} {incr c} { set count($c) 0 }
    foreach c $codes {
        if {![string is integer -strict $c] || $c < 0 || $c > 1023} {
            fail "linearity: '$c' is not a 10-bit code"
        }
        incr count($c)
    }
    set inner 0
    for {set c 1} {$c <= 1022} {incr c} { incr inner $count($c) }
    if {$count(0) == 0 || $count(1023) == 0} {
        fail "linearity: the ramp does not reach both end codes"
    }
    set mean [expr {$inner / 1022.0}]
    if {$mean < 4.0} {
        fail "linearity: [format %.1f $mean] samples a code, too few for a histogram"
    }
    set dnl {}
    set inl {}
    set sum 0.0
    set worst_dnl 0.0
    set worst_inl 0.0
    for {set c 1} {$c <= 1022} {incr c} {
        set d [expr {$count($c) / $mean - 1.0}]
        lappend dnl $d
        set i [expr {$sum + $d / 2.0}]
        set sum [expr {$sum + $d}]
        lappend inl $i
        if {abs($d) > abs($worst_dnl)} { set worst_dnl $d }
        if {abs($i) > abs($worst_inl)} { set worst_inl $i }
    }
    return [dict create dnl $dnl inl $inl dnl_lsb [expr {abs($worst_dnl)}] inl_lsb [expr {abs($worst_inl)}]]
}
