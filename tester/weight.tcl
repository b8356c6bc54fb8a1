# Stage-weight procedure of the production tester: test-mode records in, the two capacitor pairs'
# interstage gains G_A, G_B and the weight word W out.
#
# Each capacitor pair p has gain G_p and DAC step G_p - 1 (Vref units); g_p = 1/G_p. A record's
# decisions D_1..D_N recombine, MSB first, as
#     w = 1; x = 0; for i = 1..N: w' = g_p(i) w; x = x + D_i (w - w'); w = w'
# with p(i) the record's first pair for odd i and the other pair for even i. Then
#     x = vin/Vref - w_N r_N,
# so x is the held input to within w_N (about 2^-21 for the 21-decision test records) whatever
# the forced D1 was, if and only if g_A, g_B are the true weights. For each held input and each
# pair order the two records (D1 forced to lo and lo+1) give one equation
#     e = (x_hi - x_lo) / (1 - g_first) = 0.
# x_hi - x_lo carries a factor (1 - g) (with g = 1 every w is 1 and every x is 0), so g = 1 is a
# root of every equation; dividing by (1 - g_first) removes it, and the search range
# G in [1.9, 2.1] excludes it and includes G > 2. Least squares over all equations (every held
# input, both pair orders) gives (g_A, g_B): an equal-weight bracket search for a sign change
# starts Gauss-Newton in two unknowns. Each held input alone (two equations, two unknowns) gives
# its own W, which must agree with the joint one within a stated tolerance.
#
# This is the DAC-weight estimation of E. G. Soenen, "Error Modeling, Self-Calibration and Design
# of Pipelined Analog to Digital Converters" (dissertation, Texas A&M University, 1992), sections
# VI.5 and VIII.6, applied to one recycled stage with two capacitor pairs.
#
# Record format, one a line, '#' starts a comment line:
#     <mode> <label> <pair> <force> <c1> ... <cN>
# mode tm (21 decisions, D1 forced) or cv (10 decisions, force "-"); c_i = comparator bits "hl":
# 11 = +1, 01 = 0, 00 = -1, 10 impossible. cv records are checked and otherwise ignored here.
#
# Command line:  tclsh tester/weight.tcl ?-tol dG? ?-plausible Gmin,Gmax? FILE
# prints  G_A = ..., G_B = ..., W = 0x........  and  W_<label> = 0x........  per held input;
# on bad input one line "weight: error: ..." on stderr and exit status 1.

package require Tcl 8.6
package provide weight 1.0

namespace eval weight {
    variable n_tm 21            ;# decisions of a test-mode record (forced D1 + 20)
    variable n_cv 10            ;# decisions of a normal conversion
    variable g_search {1.9 2.1} ;# G range searched (excludes G = 1, includes G > 2)
    variable g_plausible {1.98 2.02}  ;# W outside this is implausible: finite gain and 3-sigma
                                      ;# capacitor mismatch move G by well under 0.5 %
    variable tol_g 5e-4         ;# largest |G_p(one held input) - G_p(all)| accepted
    variable sat_run 8          ;# a record ending with this many equal +-1 decisions had its
                                ;# residue within 0.75*2^-8 of +-Vref or beyond (r - 1 doubles
                                ;# at each +1): saturated; no input held near +-Vref/4 does that
    namespace export parse solve word x_of main
}

# --- errors -------------------------------------------------------------------------------------

proc weight::fail {code msg} {
    return -code error -errorcode [list WEIGHT $code] $msg
}

# A decision as written in the records: -1, 0, +1.
proc weight::dstr {d} {
    if {$d > 0} { return +$d }
    return $d
}

# --- parsing ------------------------------------------------------------------------------------

# Parse record text. Returns a list of dicts {line mode label pair force ds}; ds = list of D_i.
proc weight::parse {text {source records}} {
    variable n_tm
    variable n_cv
    set recs {}
    set lineno 0
    foreach raw [split $text \n] {
        incr lineno
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "$source:$lineno"
        if {[catch {llength $line}] || [regexp {[^\x20-\x7e\t]} $line]} {
            fail GARBLED "$where: garbled record: unreadable characters"
        }
        set tok [regexp -all -inline {\S+} $line]
        if {[llength $tok] < 5} {
            fail GARBLED "$where: garbled record: [llength $tok] fields, expected mode label pair force decisions"
        }
        lassign $tok mode label pair force
        set cs [lrange $tok 4 end]
        switch -- $mode {
            tm { set n $n_tm }
            cv { set n $n_cv }
            default { fail GARBLED "$where: garbled record: mode '$mode' is not tm or cv" }
        }
        if {![regexp {^[A-Za-z0-9_]+$} $label]} {
            fail GARBLED "$where: garbled record: label '$label' is not letters, digits and _"
        }
        if {$pair ni {A B}} {
            fail GARBLED "$where: garbled record: pair '$pair' is not A or B"
        }
        switch -- $force {
            -1 { set f -1 }
            0  { set f 0 }
            +1 { set f 1 }
            -  { set f - }
            default { fail GARBLED "$where: garbled record: forced D1 '$force' is not -1, 0, +1 or -" }
        }
        set ds {}
        set i 0
        foreach c $cs {
            incr i
            switch -- $c {
                11 { lappend ds 1 }
                01 { lappend ds 0 }
                00 { lappend ds -1 }
                10 { fail COMPARATOR "$where: comparator pair (1,0) at decision $i: high comparator above +Vref/4 while low is below -Vref/4" }
                default { fail GARBLED "$where: garbled record: decision $i '$c' is not 11, 01 or 00" }
            }
        }
        if {[llength $ds] != $n} {
            fail LENGTH "$where: wrong length: $mode record has [llength $ds] decisions, expected $n"
        }
        if {$mode eq "tm" && $f eq "-"} {
            fail GARBLED "$where: garbled record: test-mode record without a forced D1"
        }
        if {$mode eq "cv" && $f ne "-"} {
            fail GARBLED "$where: garbled record: conversion record with a forced D1 '$force'"
        }
        if {$mode eq "tm" && [lindex $ds 0] != $f} {
            fail FORCE "$where: D1 not as forced: record says D1 forced to $force but c1 = [lindex $cs 0] (D1 = [dstr [lindex $ds 0]])"
        }
        lappend recs [dict create line $where mode $mode label $label pair $pair force $f ds $ds]
    }
    return $recs
}

# --- recombination ------------------------------------------------------------------------------

# x of one decision list, first pair weight gf, other pair weight go. Also returns dx/dgf, dx/dgo.
proc weight::x_of {ds gf go} {
    set w 1.0; set wf 0.0; set wo 0.0   ;# w and its derivatives by gf, go
    set x 0.0; set xf 0.0; set xo 0.0
    set i 0
    foreach d $ds {
        incr i
        if {$i % 2} {
            set nw [expr {$gf * $w}]; set nwf [expr {$w + $gf * $wf}]; set nwo [expr {$gf * $wo}]
        } else {
            set nw [expr {$go * $w}]; set nwf [expr {$go * $wf}]; set nwo [expr {$w + $go * $wo}]
        }
        set x  [expr {$x + $d * ($w - $nw)}]
        set xf [expr {$xf + $d * ($wf - $nwf)}]
        set xo [expr {$xo + $d * ($wo - $nwo)}]
        set w $nw; set wf $nwf; set wo $nwo
    }
    return [list $x $xf $xo]
}

# Weight word {round(2^16 g_B), round(2^16 g_A)} as 0x........
proc weight::word {gA gB} {
    set a [expr {round($gA * 65536.0)}]
    set b [expr {round($gB * 65536.0)}]
    if {$a < 0 || $a > 0xFFFF || $b < 0 || $b > 0xFFFF} {
        fail IMPLAUSIBLE "implausible W: g_A = $gA, g_B = $gB do not fit 16 bits"
    }
    return [format 0x%04X%04X $b $a]
}

# --- grouping and checks ------------------------------------------------------------------------

# Groups the tm records into equations {label pair lo_ds hi_ds}, after the structural checks.
proc weight::equations {recs} {
    variable sat_run
    set tm [lmap r $recs { expr {[dict get $r mode] eq "tm" ? $r : [continue]} }]
    if {[llength $tm] == 0} {
        fail MISSING "no test-mode records"
    }
    set labels {}
    foreach r $tm {
        set ds [dict get $r ds]
        # saturation: the tail after the forced D1 sits at one extreme
        set tail [lrange $ds end-[expr {$sat_run - 1}] end]
        if {[lsort -unique $tail] in {1 -1}} {
            fail SATURATED "[dict get $r line]: saturated record: the last $sat_run decisions are all [lindex $tail 0], the residue ran off the range"
        }
        set key [list [dict get $r label] [dict get $r pair] [dict get $r force]]
        if {[info exists seen($key)]} {
            fail DUPLICATE "[dict get $r line]: two records of held input [lindex $key 0], pair [lindex $key 1] first, both with D1 forced to [dstr [lindex $key 2]] (also $seen($key))"
        }
        set seen($key) [dict get $r line]
        lassign $key L p f
        lappend byp($L,$p) $f           ;# forced values of each held input and pair order
        set byp($L,$p) [lsort -integer $byp($L,$p)]
        set rec($key) $ds
        if {[dict get $r label] ni $labels} { lappend labels [dict get $r label] }
    }
    set eqs {}
    foreach L $labels {
        foreach p {A B} {
            if {![info exists byp($L,$p)]} {
                fail ORDER "held input $L has no records with pair $p first: a pair order is missing"
            }
            set fs $byp($L,$p)
            if {[llength $fs] > 2} {
                fail PAIR "held input $L, pair $p first: D1 forced to [join [lmap d $fs {dstr $d}] /], expected two values"
            }
            if {[llength $fs] != 2} {
                fail PAIR "held input $L, pair $p first: only the record with D1 forced to [dstr [lindex $fs 0]], its partner is missing"
            }
            lassign $fs lo hi
            if {$hi != $lo + 1} {
                fail PAIR "held input $L, pair $p first: D1 forced to [dstr $lo] and [dstr $hi], not two neighbouring values"
            }
        }
        if {$byp($L,A) ne $byp($L,B)} {
            fail PAIR "held input $L: D1 forced to [join [lmap d $byp($L,A) {dstr $d}] /] with pair A first but [join [lmap d $byp($L,B) {dstr $d}] /] with pair B first: records swapped or of different inputs"
        }
        foreach p {A B} {
            lassign $byp($L,$p) lo hi
            lappend eqs [list $L $p $rec([list $L $p $lo]) $rec([list $L $p $hi])]
        }
    }
    return $eqs
}

# --- solving ------------------------------------------------------------------------------------

# Residuals e_k = (x_hi - x_lo)/(1 - g_first) and their gradients by (gA, gB).
proc weight::residuals {eqs gA gB} {
    set out {}
    foreach q $eqs {
        lassign $q L p lo hi
        if {$p eq "A"} { set gf $gA; set go $gB } else { set gf $gB; set go $gA }
        lassign [x_of $hi $gf $go] xh xhf xho
        lassign [x_of $lo $gf $go] xl xlf xlo
        set dx [expr {$xh - $xl}]; set dxf [expr {$xhf - $xlf}]; set dxo [expr {$xho - $xlo}]
        set s [expr {1.0 - $gf}]
        set e [expr {$dx / $s}]
        set ef [expr {$dxf / $s + $dx / ($s * $s)}]
        set eo [expr {$dxo / $s}]
        if {$p eq "A"} { lappend out [list $e $ef $eo] } else { lappend out [list $e $eo $ef] }
    }
    return $out
}

# Equal-weight start: a sign change of sum_k e_k(g, g) over G in the search range, bisected.
proc weight::bracket {eqs} {
    variable g_search
    lassign $g_search Glo Ghi
    set steps 40   ;# 0.005 in G: a root of sum_k e_k is isolated much more finely than that
    set prev {}
    for {set k 0} {$k <= $steps} {incr k} {
        set G [expr {$Glo + ($Ghi - $Glo) * $k / double($steps)}]
        set g [expr {1.0 / $G}]
        set f 0.0
        foreach r [residuals $eqs $g $g] { set f [expr {$f + [lindex $r 0]}] }
        if {$prev ne {} && ($f == 0.0 || ($f < 0) != ([lindex $prev 1] < 0))} {
            set a [lindex $prev 0]; set fa [lindex $prev 1]; set b $g
            for {set it 0} {$it < 24} {incr it} {   ;# to ~1e-10 in g; Gauss-Newton finishes
                set m [expr {0.5 * ($a + $b)}]
                set fm 0.0
                foreach r [residuals $eqs $m $m] { set fm [expr {$fm + [lindex $r 0]}] }
                if {($fm < 0) == ($fa < 0)} { set a $m; set fa $fm } else { set b $m }
            }
            return [expr {0.5 * ($a + $b)}]
        }
        set prev [list $g $f]
    }
    fail NOSOLUTION "no sign change of x_hi - x_lo for G in \[$Glo, $Ghi\]: no weight makes the records of one held input agree"
}

# Least squares in (gA, gB) by Gauss-Newton from the bracketed equal-weight root.
# With -single 1 it fits one weight shared by both pairs (kept to show why two are needed).
proc weight::fit {eqs {single 0}} {
    variable g_search
    lassign $g_search Glo Ghi
    set g0 [bracket $eqs]
    set gA $g0; set gB $g0
    for {set it 0} {$it < 50} {incr it} {
        set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0
        foreach r [residuals $eqs $gA $gB] {
            lassign $r e ja jb
            if {$single} { set ja [expr {$ja + $jb}]; set jb 0.0 }
            set a11 [expr {$a11 + $ja * $ja}]; set a12 [expr {$a12 + $ja * $jb}]
            set a22 [expr {$a22 + $jb * $jb}]
            set b1 [expr {$b1 - $ja * $e}]; set b2 [expr {$b2 - $jb * $e}]
        }
        if {$single} {
            if {$a11 == 0.0} { fail NOSOLUTION "no solution: the records do not depend on the weight" }
            set dA [expr {$b1 / $a11}]; set dB $dA
        } else {
            set det [expr {$a11 * $a22 - $a12 * $a12}]
            if {abs($det) <= 1e-12 * ($a11 * $a22 + 1e-300)} {
                fail NOSOLUTION "no solution: the records do not separate g_A from g_B"
            }
            set dA [expr {($a22 * $b1 - $a12 * $b2) / $det}]
            set dB [expr {($a11 * $b2 - $a12 * $b1) / $det}]
        }
        set gA [expr {$gA + $dA}]; set gB [expr {$gB + $dB}]
        foreach g [list $gA $gB] {
            if {!($g > 1.0 / $Ghi && $g < 1.0 / $Glo)} {
                fail NOSOLUTION "no solution for G in \[$Glo, $Ghi\]: least squares left the range (G = [format %.5f [expr {1.0 / $g}]])"
            }
        }
        if {abs($dA) < 1e-14 && abs($dB) < 1e-14} break
    }
    set ss 0.0
    set res [residuals $eqs $gA $gB]
    foreach r $res { set ss [expr {$ss + [lindex $r 0] ** 2}] }
    return [list $gA $gB [expr {sqrt($ss / [llength $res])}]]
}

# Solve a record list. Options: -tol dG, -plausible {Gmin Gmax}, -single 0|1.
# Returns a dict: G_A G_B g_A g_B W rms, and per_label {label {G_A G_B W} ...}.
proc weight::solve {recs args} {
    variable tol_g
    variable g_plausible
    set opt [dict merge [dict create -tol $tol_g -plausible $g_plausible -single 0] $args]
    set eqs [equations $recs]
    lassign [fit $eqs [dict get $opt -single]] gA gB rms
    set GA [expr {1.0 / $gA}]; set GB [expr {1.0 / $gB}]
    lassign [dict get $opt -plausible] Pmin Pmax
    foreach {p G} [list A $GA B $GB] {
        if {$G < $Pmin || $G > $Pmax} {
            fail IMPLAUSIBLE "implausible W: G_$p = [format %.5f $G] outside \[$Pmin, $Pmax\]"
        }
    }
    set result [dict create G_A $GA G_B $GB g_A $gA g_B $gB W [word $gA $gB] rms $rms per_label {}]
    if {[dict get $opt -single]} { return $result }
    # each held input alone: two equations, two unknowns
    set labels [lmap q $eqs {expr {[lindex $q 1] eq "A" ? [lindex $q 0] : [continue]}}]
    set tol [dict get $opt -tol]
    foreach L $labels {
        set sub [lmap q $eqs {expr {[lindex $q 0] eq $L ? $q : [continue]}}]
        if {[catch {fit $sub} r opts]} {
            fail DISAGREE "pairs disagree: held input $L alone gives no weight: $r"
        }
        lassign $r a b
        set Ga [expr {1.0 / $a}]; set Gb [expr {1.0 / $b}]
        dict set result per_label $L [list $Ga $Gb [word $a $b]]
        foreach {p G G0} [list A $Ga $GA B $Gb $GB] {
            if {abs($G - $G0) > $tol} {
                fail DISAGREE "pairs disagree: held input $L gives G_$p = [format %.6f $G], all inputs [format %.6f $G0] (tolerance $tol)"
            }
        }
    }
    return $result
}

# --- command line -------------------------------------------------------------------------------

proc weight::report {result} {
    set out {}
    lappend out [format "G_A = %.6f" [dict get $result G_A]]
    lappend out [format "G_B = %.6f" [dict get $result G_B]]
    lappend out "W = [dict get $result W]"
    dict for {L v} [dict get $result per_label] {
        lappend out "W_$L = [lindex $v 2]"
    }
    return [join $out \n]
}

proc weight::main {argv} {
    set opts {}
    set file {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            -tol { set argv [lassign $argv v]; dict set opts -tol $v }
            -plausible { set argv [lassign $argv v]; dict set opts -plausible [split $v ,] }
            default {
                if {$file ne "" || [string index $a 0] eq "-"} {
                    fail USAGE "usage: tclsh weight.tcl ?-tol dG? ?-plausible Gmin,Gmax? FILE"
                }
                set file $a
            }
        }
    }
    if {$file eq ""} { fail USAGE "usage: tclsh weight.tcl ?-tol dG? ?-plausible Gmin,Gmax? FILE" }
    if {[catch {open $file r} fh]} { fail FILE "cannot read $file" }
    set text [read $fh]
    close $fh
    return [report [solve [parse $text [file tail $file]] {*}$opts]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {weight::main $::argv} out]} {
        puts stderr "weight: error: [lindex [split $out \n] 0]"
        exit 1
    }
    puts $out
    exit 0
}
