package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
file mkdir [file join $top build tests]
configure -tmpdir [file join $top build tests] {*}$argv
source [file join $top benches modelparams.tcl]
source [file join $top benches modelrun.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return "no error"
}

# Seeded Gaussian
set ::lcg 12345
proc uniform {} {
    set ::lcg [expr {(1103515245 * $::lcg + 12345) % 2147483648}]
    return [expr {($::lcg + 0.5) / 2147483648.0}]
}
proc gauss {} {
    expr {sqrt(-2.0 * log([uniform])) * cos(2.0 * acos(-1) * [uniform])}
}

proc sine {n cycles amplitude {phase 0.3}} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        lappend out [expr {$amplitude * sin(2.0 * acos(-1) * $cycles * $k / double($n) + $phase)}]
    }
    return $out
}

# Ideal quantiser
proc quantise {values} {
    lmap v $values {expr {max(0, min(1023, int(floor(512.0 * (1.0 + $v / 0.5)))))}}
}

# Ramp with COUNT samples a code
proc ramp_codes {widths} {
    set codes {}
    for {set c 0} {$c < 1024} {incr c} {
        set n [expr {[dict exists $widths $c] ? [dict get $widths $c] : 32}]
        for {set k 0} {$k < $n} {incr k} { lappend codes $c }
    }
    return $codes
}

# FFT AND SNDR

test fft-1 {a cosine lands in its own bin with N/2 in it} -body {
    lassign [modelrun::fft [sine 16 3 1.0 [expr {acos(-1) / 2}]]] re im
    list [format %.6f [lindex $re 3]] [format %.6f [lindex $re 13]] [expr {abs([lindex $re 2]) < 1e-9}]
} -result {8.000000 8.000000 1}

test fft-2 {a length that is no power of two fails} -body {
    failure {modelrun::fft {1 2 3}}
} -match glob -result {*not a power of two*}

test sndr-1 {a sine plus known white noise: SNDR within 0.3 dB of A^2/2 over sigma^2} -body {
    set amplitude 0.4
    set sigma 0.001
    set values [lmap v [sine 4096 1021 $amplitude] {expr {$v + $sigma * [gauss]}}]
    set want [expr {10.0 * log10($amplitude ** 2 / 2.0 / $sigma ** 2)}]
    set got [dict get [modelrun::sndr $values 1021] sndr_db]
    list [format %.1f $want] [expr {abs($got - $want) < 0.3}]
} -result {49.0 1}

test sndr-2 {an ideal 10-bit quantiser of a full-scale sine gives about 61.96 dB} -body {
    set got [dict get [modelrun::sndr [quantise [sine 4096 1021 0.49999]] 1021] sndr_db]
    expr {abs($got - 61.96) < 0.3}
} -result 1

test sndr-3 {the unquantised sine alone leaves the FFT floor far below 57 dB} -body {
    set got [dict get [modelrun::sndr [sine 4096 1021 0.4456] 1021] sndr_db]
    expr {$got > 200.0}
} -result 1

test sndr-4 {SFDR takes the larger of two spurs, in either bin order} -body {
    set base [sine 256 17 1.0]
    set out {}
    foreach {b1 b2} {51 85 85 51} {
        set k 0
        set values {}
        foreach v $base {
            lappend values [expr {$v + 0.01 * cos(2.0 * acos(-1) * $b1 * $k / 256.0)
                + 0.003 * cos(2.0 * acos(-1) * $b2 * $k / 256.0)}]
            incr k
        }
        lappend out [format %.2f [dict get [modelrun::sndr $values 17] sfdr_db]]
    }
    set out
} -result {40.00 40.00}

test sndr-5 {the wrong signal bin reads as no signal at all} -body {
    set got [dict get [modelrun::sndr [sine 1024 101 0.4] 103] sndr_db]
    expr {$got < -100.0}
} -result 1

test sndr-6 {a garbled sample fails} -body {
    failure {modelrun::sndr [lreplace [sine 64 5 0.4] 7 7 x] 5}
} -match glob -result {*not a number*}

test sndr-7 {a missing record (too few samples) fails} -body {
    failure {modelrun::sndr {} 5}
} -match glob -result {SNDR: 0 samples}

test spectrum-1 {a full-scale sine reads 0 dBFS in its bin} -body {
    set r [modelrun::sndr [lmap v [sine 1024 101 512.0] {expr {$v + 511.5}}] 101]
    set line [lindex [modelrun::spectrum_lines [dict get $r power] 1024 500e3 512.0] 101]
    list [format %.1f [lindex $line 0]] [format %.2f [lindex $line 1]]
} -result {49316.4 0.00}

# HISTOGRAM DNL AND INL

test dnl-1 {a planted code 1.5 LSB wide gives DNL +0.5 there} -body {
    set r [modelrun::linearity [ramp_codes {500 48}]]
    list [format %.3f [lindex [dict get $r dnl] 499]] [format %.3f [dict get $r dnl_lsb]]
} -result {0.499 0.499}

test dnl-2 {a wide and a narrow code in either order: the worst is the larger magnitude} -body {
    set a [modelrun::linearity [ramp_codes {300 48 700 22}]]
    set b [modelrun::linearity [ramp_codes {300 22 700 48}]]
    list [format %.3f [dict get $a dnl_lsb]] [format %.3f [dict get $b dnl_lsb]]
} -result {0.500 0.500}

test inl-1 {a code 2 LSB wide steps the end-point INL from -0.5 to +0.5 across it} -body {
    set r [modelrun::linearity [ramp_codes {512 64}]]
    list [format %.2f [lindex [dict get $r inl] 510]] [format %.2f [lindex [dict get $r inl] 512]] \
        [format %.2f [dict get $r inl_lsb]]
} -result {-0.50 0.50 0.50}

test inl-2 {two missing codes: a peak of 1 LSB before them, read as a magnitude} -body {
    set r [modelrun::linearity [ramp_codes {512 0 513 0}]]
    list [format %.2f [lindex [dict get $r inl] 512]] [format %.2f [dict get $r inl_lsb]]
} -result {-0.50 1.00}

test inl-3 {a +1 LSB bump and a -0.5 LSB dip in either order: the worst is the larger} -body {
    set a [modelrun::linearity [ramp_codes {200 64 210 0 800 16 810 48}]]
    set b [modelrun::linearity [ramp_codes {200 16 210 48 800 64 810 0}]]
    list [format %.2f [dict get $a inl_lsb]] [format %.2f [dict get $b inl_lsb]]
} -result {1.00 1.00}

test linearity-1 {a garbled code fails} -body {
    failure {modelrun::linearity [linsert [ramp_codes {}] 5 12x]}
} -match glob -result {*not a 10-bit code*}

test linearity-2 {a ramp that misses an end code fails} -body {
    failure {modelrun::linearity [ramp_codes {0 0}]}
} -match glob -result {*both end codes*}

# PARAMETER DECKS

test figures-1 {figures of a deck log} -body {
    modelparams::figures "noise\ngap_ns = 3.25\nother = 1\ndeck_done\n" {gap_ns}
} -result {gap_ns 3.25}

test figures-2 {a missing figure fails} -body {
    failure {modelparams::figures "gap_ns = 3.25\ndeck_done\n" {gap_ns offset_hi_mv} deck}
} -result {deck: no figure offset_hi_mv}

test figures-3 {a garbled figure fails} -body {
    failure {modelparams::figures "gap_ns = nan\ndeck_done\n" {gap_ns} deck}
} -match glob -result {*not a number*}

test figures-4 {a deck that stopped before its end fails} -body {
    failure {modelparams::figures "gap_ns = 3.1\n" {gap_ns} deck}
} -match glob -result {*did not finish*}

test figures-5 {a figure printed twice fails} -body {
    failure {modelparams::figures "gap_ns = 3.1\ngap_ns = 3.2\ndeck_done\n" {gap_ns} deck}
} -match glob -result {*twice*}

test cpu-1 {CPU seconds of the deck's process, user plus system} -body {
    modelparams::cpu_seconds "ngspice-45 done\ndeck_times\n0m0.002s 0m0.001s\n1m2.500s 0m0.750s\n"
} -result 63.25

test cpu-2 {a log without its times fails} -body {
    failure {modelparams::cpu_seconds "ngspice-45 done\n"}
} -result {no CPU time after the deck}

test fit-1 {the residue fit recovers a known stage} -body {
    set points {}
    set held 0.5
    foreach cycle [lrange $modelparams::cycles 1 end] {
        lassign $cycle vin d
        set y [expr {2.0 * $vin - $d * 0.5}]
        set f [expr {2.003 * $vin - $d * 0.499 + 1e-3 + ($d == 0 ? -4e-4 : 0.0)
            + 0.01 * $y * $y - 0.02 * $y * $y * $y}]
        set r [expr {($f + 0.002 * $held) / 1.002}]
        lappend points [list $vin $d $r $held]
        set held $r
    }
    lmap v [lrange [modelparams::fit_residue $points] 0 6] {format %.6f $v}
} -result {2.003000 0.499000 0.001000 -0.000400 0.010000 -0.020000 0.002000}

test slope-1 {the steepest stretch of a step, falling or rising} -body {
    list [format %.3f [modelparams::step_slope {{20 0.5} {30 0.2} {40 0.02} {50 0.0}}]] \
        [format %.3f [modelparams::step_slope {{20 -0.02} {30 -0.2} {40 0.1}}]]
} -result {30.000 30.000}

test slope-2 {a single probe fails} -body {
    failure {modelparams::step_slope {{20 0.5}}}
} -match glob -result {*at least 2*}

test fit-2 {too few points fail} -body {
    failure {modelparams::fit_residue {{0.1 0 0.2}}}
} -match glob -result {*at least 8*}

test params-1 {a garbled parameter line fails} -body {
    set path [makeFile "gain_a 2.0 # deck\ngain_b two\n" garbled.params]
    failure {modelparams::read_params $path}
} -match glob -result {*garbled parameter line*}

# MODEL

testConstraint icarus [expr {![catch {exec iverilog -V 2>@1}]}]

set ::ideal [file join $here cases model_ideal.params]
set ::inputs {-0.452637 -0.320801 -0.185059 -0.061035 0.073730 0.204590 0.338379 0.455566}

test model-1 {ideal parameters give the ideal codes} -constraints icarus -body {
    set dir [file join [temporaryDirectory] model1]
    file mkdir $dir
    modelrun::held_codes $dir $::ideal $::inputs 0x80008000
} -result {48 183 322 449 587 721 858 978}

test model-2 {a gain error on pair A without its weight moves the codes, with its weight it does not} -constraints icarus -body {
    set dir [file join [temporaryDirectory] model2]
    file mkdir $dir
    set text [modelrun::read_file $::ideal]
    regsub -line {^gain_a\s.*$} $text "gain_a 1.99" text
    regsub -line {^dac_a\s.*$} $text "dac_a 0.495" text
    set params [makeFile $text skewed.params]
    set plain [modelrun::held_codes $dir $params $::inputs 0x80008000]
    set word [format 0x8000%04X [expr {round(65536.0 / 1.99)}]]
    set weighted [modelrun::held_codes $dir $params $::inputs $word]
    list [expr {$plain ne {48 183 322 449 587 721 858 978}}] $weighted
} -result {1 {48 183 322 449 587 721 858 978}}

test model-3 {a parameter file without a parameter fails} -constraints icarus -body {
    set dir [file join [temporaryDirectory] model3]
    file mkdir $dir
    set params [makeFile [regsub -line {^gap_ns.*$} [modelrun::read_file $::ideal] ""] short.params]
    failure {modelrun::held_codes $dir $params $::inputs 0x80008000}
} -match glob -result {*has no parameter gap_ns*}

test model-4 {an unknown parameter fails} -constraints icarus -body {
    set dir [file join [temporaryDirectory] model4]
    file mkdir $dir
    set params [makeFile "[modelrun::read_file $::ideal]\ngain_c 2.0\n" extra.params]
    failure {modelrun::held_codes $dir $params $::inputs 0x80008000}
} -match glob -result {*unknown parameter gain_c*}

test model-5 {a missing parameter file fails} -constraints icarus -body {
    set dir [file join [temporaryDirectory] model5]
    file mkdir $dir
    failure {modelrun::simulate $dir none [modelrun::image $dir] /nonexistent.params {cv a 0.1}}
} -match glob -result {*cannot read /nonexistent.params*}

cleanupTests
