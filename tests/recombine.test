package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
set build [file join $top build]
file mkdir $build
source [file join $top tester weight.tcl]

# Program run {status output}
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status $out]
}

proc compile {vvp args} {
    lassign [run iverilog -g2012 -o [file join $::build $vvp] {*}$args] status out
    if {$status != 0} { error "iverilog failed: $out" }
}

proc tb {records w} {
    run vvp [file join $::build recombine_tb.vvp] +records=$records +w=$w
}

# Code by the formula
proc formula_code {W pair ds} {
    set gA [expr {($W & 0xFFFF) / 65536.0}]
    set gB [expr {(($W >> 16) & 0xFFFF) / 65536.0}]
    if {$pair eq "A"} { set gf $gA; set go $gB } else { set gf $gB; set go $gA }
    set x [lindex [weight::x_of $ds $gf $go] 0]
    return [expr {max(0, min(1023, int(floor(512.0 * (1.0 + $x)))))}]
}

test recombine-1.0 {both testbenches compile with the adder} -body {
    compile recombine_check.vvp [file join $top tests recombine_check.sv] [file join $top rtl recombine.sv]
    compile recombine_tb.vvp [file join $top benches recombine_tb.sv] [file join $top rtl recombine.sv]
    list [file exists [file join $build recombine_check.vvp]] [file exists [file join $build recombine_tb.vvp]]
} -result {1 1}

test recombine-1.1 {self-checking testbench: known answers, reset, random decisions and weights} -body {
    lassign [run vvp [file join $build recombine_check.vvp]] status out
    set last [lindex [split [string trim $out] \n] end]
    list $status [regexp {^(\d+) passed, 0 failed$} $last -> n] [expr {$n >= 4000}]
} -result {0 1 1}

test recombine-1.2 {record-to-code testbench: known records, nominal weights} -body {
    tb [file join $here cases cv_known.rec] 80008000
} -result {0 {code x0p3 665
code xm0p3 358
code allp 1023
code allm 0
code d1a 768
code d1b 768
done}}

test recombine-1.3 {record-to-code testbench: g_A = 0.25 moves only the pair-A-first record} -body {
    lindex [tb [file join $here cases cv_known.rec] 80004000] 1
} -match glob -result {*code d1a 896
code d1b 768
done}

test recombine-1.4 {one device: the tester's W, the adder's codes, the formula and the inputs agree} -body {
    set f [file join $here cases device_split.rec]
    set fh [open $f r]; set text [read $fh]; close $fh
    set W [dict get [weight::solve [weight::parse $text]] W]
    lassign [tb $f [string range $W 2 end]] status out
    set bad {}
    set n 0
    foreach r [weight::parse $text] {
        if {[dict get $r mode] ne "cv"} continue
        incr n
        set L [dict get $r label]
        set want [formula_code $W [dict get $r pair] [dict get $r ds]]
        if {![regexp -line "^code $L (\\d+)\$" $out -> got]} { lappend bad "$L missing"; continue }
        # held input from the label, in 0.1 mV
        regexp {^v(m?)(\d+)$} $L -> neg tenth
        set vin [expr {($neg eq "m" ? -1 : 1) * [scan $tenth %d] / 10000.0}]
        set ideal [expr {int(floor(512.0 * (1.0 + $vin / 0.5)))}]
        if {$got != $want || abs($got - $ideal) > 1} { lappend bad "$L $got formula $want ideal $ideal" }
    }
    list $status $n $W $bad
} -result {0 8 0x80458010 {}}

test recombine-1.5 {record-to-code testbench: a (1,0) pair, a missing file, a missing weight fail} -body {
    lassign [tb [file join $here cases bad_comparator_10.rec] 80008000] s1 o1
    lassign [tb [file join $here cases no_such_file.rec] 80008000] s2 o2
    lassign [run vvp [file join $build recombine_tb.vvp] +records=[file join $here cases cv_known.rec]] s3 o3
    list [expr {$s1 != 0}] [string match "*malformed decision 12 '10'*" $o1] \
         [expr {$s2 != 0}] [string match "*cannot read*" $o2] \
         [expr {$s3 != 0}] [string match "*no +w=HEX*" $o3] [string match "*code*" $o3]
} -result {1 1 1 1 1 1 0}

test recombine-1.6 {the adder synthesises in Yosys, with no latch} -body {
    lassign [run yosys -p "read_slang [file join $top rtl recombine.sv]; synth -top recombine; stat"] status out
    list $status [regexp {\$_DLATCH} $out] [regexp {\$_DFF_PN0_} $out]
} -result {0 0 1}

cleanupTests
