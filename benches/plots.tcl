namespace eval plots {
    variable size "640,400"
}

proc plots::fail {message} {
    return -code error -errorcode PLOTS $message
}

proc plots::read_file {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of numbers; every non-comment line must hold at least COLUMNS of them
proc plots::table {text columns} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            fail "short line: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "not a number in '$line'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "fewer than two rows"
    }
    return $rows
}

# A file that a bench wrote at corner ss in the run folder of signoff sim ... --out RUNS/BENCH
proc plots::find {runs bench name} {
    return [file join $runs $bench spec $bench ss $name]
}

# Residue step of the settle bench, from 5 ns before the switches close, in mV off its final value
proc plots::settle_rows {text} {
    set rows [table $text 2]
    set final [lindex $rows end 1]
    set out {}
    foreach row $rows {
        lassign $row t v
        if {$t >= 698e-9 && $t <= 800e-9} {
            lappend out [list [expr {($t - 703e-9) * 1e9}] [expr {($v - $final) * 1e3}]]
        }
    }
    if {[llength $out] < 10} {
        fail "the settle waveform does not cover the amplify phase"
    }
    return $out
}

# Loop gain: frequency, |L| in dB and its phase, from wrdata's columns (frequency and value of
# each vector in turn: |L|, phase, then the CMFB loop's)
proc plots::bode_rows {text} {
    set out {}
    foreach row [table $text 8] {
        set f [lindex $row 0]
        set magnitude [lindex $row 1]
        set phase [lindex $row 3]
        if {$magnitude <= 0} {
            fail "loop gain magnitude $magnitude"
        }
        lappend out [list $f [expr {20 * log10($magnitude)}] $phase]
    }
    return $out
}

proc plots::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        fail "gnuplot: $message"
    }
}

proc plots::draw {runs doc} {
    variable size
    set work [file join $runs data]
    file mkdir $work

    # FFT OF THE -1 DBFS SINE
    set fft [table [read_file [find $runs model fft.dat]] 2]
    write_rows [file join $work fft.txt] $fft
    gnuplot "set terminal pngcairo size $size font ',10'
set output '[file join $doc model_fft.png]'
set xlabel 'frequency (kHz)'
set ylabel 'dBFS'
set yrange \[-140:5\]
set grid
unset key
plot '[file join $work fft.txt]' using (\$1/1e3):2 with lines lw 1"

    # INL AND DNL
    set inl [table [read_file [find $runs model inl.dat]] 2]
    set dnl [table [read_file [find $runs model dnl.dat]] 2]
    write_rows [file join $work inl.txt] $inl
    write_rows [file join $work dnl.txt] $dnl
    gnuplot "set terminal pngcairo size $size font ',10'
set output '[file join $doc model_inl_dnl.png]'
set multiplot layout 2,1
set grid
unset key
set xrange \[0:1023\]
set ylabel 'INL (LSB)'
plot '[file join $work inl.txt]' using 1:2 with lines
set xlabel 'code'
set ylabel 'DNL (LSB)'
plot '[file join $work dnl.txt]' using 1:2 with lines
unset multiplot"

    # RESIDUE SETTLING AT SS
    set settle [settle_rows [read_file [find $runs settle settle_residue.txt]]]
    write_rows [file join $work settle.txt] $settle
    gnuplot "set terminal pngcairo size $size font ',10'
set output '[file join $doc settle_ss.png]'
set xlabel 'time after the switches close (ns)'
set ylabel 'residue - final value (mV)'
set xrange \[-5:100\]
set yrange \[-5:5\]
set grid
unset key
set arrow from 72,-5 to 72,5 nohead dt 2
plot '[file join $work settle.txt]' using 1:2 with lines"

    # LOOP GAIN, BOTH AMPLIFY STATES
    set bode [bode_rows [read_file [find $runs loop loop_bode_a.txt]]]
    write_rows [file join $work bode.txt] $bode
    gnuplot "set terminal pngcairo size $size font ',10'
set output '[file join $doc loop_bode.png]'
set multiplot layout 2,1
set logscale x
set grid
unset key
set ylabel '|loop gain| (dB)'
plot '[file join $work bode.txt]' using 1:2 with lines
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot '[file join $work bode.txt]' using 1:3 with lines
unset multiplot"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/plots.tcl RUNS DOC"
        exit 2
    }
    if {[catch {plots::draw {*}$argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
