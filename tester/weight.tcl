package require Tcl 8.6
package provide weight 1.1

namespace eval weight {
    variable n_tm 21            ;# forced D1 and 20
    variable n_cv 10
    variable g_search {1.9 2.1} ;# excludes the root at G = 1
    variable g_plausible {1.98 2.02}  ;# gain error and mismatch stay well inside
    variable sigmas 5.0         ;# agreement of groups
    variable block 50           ;# repetitions per group
    variable bracket_count 8    ;# test pairs per bracket
    variable sat_run 8          ;# equal +-1 tail when saturated
    namespace export parse solve word x_of main
}

# ERRORS

proc weight::fail {code msg} {
    return -code error -errorcode [list WEIGHT $code] $msg
}

# Decision as printed
proc weight::dstr {d} {
    if {$d > 0} { return +$d }
    return $d
}

# PARSING

# One record a line, "#" starts a comment:
#     <mode> <label> <pair> <force> <c1> ... <cN>
# Mode tm has 21 decisions with D1 forced, mode cv has 10 and force "-". The comparator bits
# read 11 = +1, 01 = 0, 00 = -1, and 10 cannot occur. A held input tested many times is labelled
# <held>_r<k>, with k counting the test pairs of each pair order from 0.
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

# Held input and repetition (p13_r7 -> {p13 7})
proc weight::split_label {label} {
    if {[regexp {^(\w+?)_r([0-9]+)$} $label -> held rep]} {
        return [list $held [scan $rep %d]]
    }
    return [list $label {}]
}

# RECOMBINATION

# The stage-weight estimate of E. G. Soenen, "Error Modeling, Self-Calibration and Design of
# Pipelined Analog to Digital Converters" (dissertation, Texas A&M University, 1992), sections VI.5
# and VIII.6, for one recycled stage with two capacitor pairs. With g = 1/G of the pair used at each
# step and delta its D = 0 level in Vref units, the decisions recombine MSB first as
#     w' = g w;  x = x + D (w - w') + [D = 0] w' delta;  w = w'
# and give x = vin/Vref - w_N r_N only at the true weights. The first pair is used for odd i.
# Returns x and its derivatives by gf, go, df and do.
proc weight::x_of {ds gf go {df 0.0} {do 0.0}} {
    set w 1.0; set wf 0.0; set wo 0.0
    set x 0.0; set xf 0.0; set xo 0.0; set xdf 0.0; set xdo 0.0
    set odd 1
    foreach d $ds {
        if {$odd} {
            set nw [expr {$gf * $w}]; set nwf [expr {$w + $gf * $wf}]; set nwo [expr {$gf * $wo}]
        } else {
            set nw [expr {$go * $w}]; set nwf [expr {$go * $wf}]; set nwo [expr {$w + $go * $wo}]
        }
        if {$d} {
            set x  [expr {$x + $d * ($w - $nw)}]
            set xf [expr {$xf + $d * ($wf - $nwf)}]
            set xo [expr {$xo + $d * ($wo - $nwo)}]
        } elseif {$odd} {
            set x  [expr {$x + $nw * $df}]
            set xf [expr {$xf + $nwf * $df}]
            set xo [expr {$xo + $nwo * $df}]
            set xdf [expr {$xdf + $nw}]
        } else {
            set x  [expr {$x + $nw * $do}]
            set xf [expr {$xf + $nwf * $do}]
            set xo [expr {$xo + $nwo * $do}]
            set xdo [expr {$xdo + $nw}]
        }
        set w $nw; set wf $nwf; set wo $nwo
        set odd [expr {!$odd}]
    }
    return [list $x $xf $xo $xdf $xdo]
}

# Weight word, g_B in the upper half
proc weight::word {gA gB} {
    set a [expr {round($gA * 65536.0)}]
    set b [expr {round($gB * 65536.0)}]
    if {$a < 0 || $a > 0xFFFF || $b < 0 || $b > 0xFFFF} {
        fail IMPLAUSIBLE "implausible W: g_A = $gA, g_B = $gB do not fit 16 bits"
    }
    return [format 0x%04X%04X $b $a]
}

# GROUPING AND CHECKS

# Equations {group pair side lo_ds hi_ds held}, side + near +Vref/4
proc weight::equations {recs} {
    variable sat_run
    variable block
    set tm [lmap r $recs { expr {[dict get $r mode] eq "tm" ? $r : [continue]} }]
    if {[llength $tm] == 0} {
        fail MISSING "no test-mode records"
    }
    set labels {}
    set helds {}
    foreach r $tm {
        set ds [dict get $r ds]
        # saturation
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
        lappend byp($L,$p) $f
        set byp($L,$p) [lsort -integer $byp($L,$p)]
        set rec($key) $ds
        if {$L ni $labels} {
            lappend labels $L
            lassign [split_label $L] held rep
            if {$held ni $helds} { lappend helds $held }
            lappend labels_of($held) $L
        }
    }

    # test pairs
    foreach L $labels {
        foreach p {A B} {
            if {![info exists byp($L,$p)]} continue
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
    }

    # pair orders of each held input
    set eqs {}
    set names {}
    foreach held $helds {
        set first {}
        foreach L $labels_of($held) {
            foreach p {A B} {
                if {![info exists byp($L,$p)]} continue
                if {$first eq {}} {
                    set first [list $L $p $byp($L,$p)]
                } elseif {$byp($L,$p) ne [lindex $first 2]} {
                    lassign $first L0 p0 fs0
                    set where0 [expr {$L0 eq $held ? "" : " ($L0)"}]
                    set where [expr {$L eq $held ? "" : " ($L)"}]
                    fail PAIR "held input $held: D1 forced to [join [lmap d $fs0 {dstr $d}] /] with pair $p0 first$where0 but [join [lmap d $byp($L,$p) {dstr $d}] /] with pair $p first$where: records swapped or of different inputs"
                }
            }
        }
        set side [expr {[lindex $first 2 0] == 0 ? "+" : "-"}]
        foreach L $labels_of($held) {
            lassign [split_label $L] - rep
            if {$rep eq ""} {
                set group $held
                set text "held input $held"
            } else {
                set k [expr {$rep / $block}]
                set group ${held}_b$k
                set text "held input $held (repetitions [expr {$k * $block}] to [expr {($k + 1) * $block - 1}])"
            }
            if {$group ni $names} {
                lappend names $group
                dict set describe $group $text
            }
            foreach p {A B} {
                if {![info exists byp($L,$p)]} continue
                set orders($group,$p) 1
                lassign $byp($L,$p) lo hi
                lappend eqs [list $group $p $side $rec([list $L $p $lo]) $rec([list $L $p $hi]) $held]
            }
        }
    }
    foreach group $names {
        foreach p {A B} {
            if {![info exists orders($group,$p)]} {
                fail ORDER "[dict get $describe $group] has no records with pair $p first: a pair order is missing"
            }
        }
    }
    # group order
    set sorted {}
    foreach group $names {
        lappend sorted {*}[lmap q $eqs {expr {[lindex $q 0] eq $group ? $q : [continue]}}]
    }
    return [list $sorted $describe]
}

# LINEAR ALGEBRA

# A pivot below 1e-12 of its diagonal means that the records do not separate the unknowns.
proc weight::linsolve {A b {what "g_A from g_B"}} {
    set n [llength $b]
    set M {}
    for {set i 0} {$i < $n} {incr i} {
        lappend M [concat [lindex $A $i] [lindex $b $i]]
        lappend scale [expr {abs([lindex $A $i $i])}]
    }
    for {set c 0} {$c < $n} {incr c} {
        set best $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $M $r $c]) > abs([lindex $M $best $c])} { set best $r }
        }
        if {$best != $c} {
            set t [lindex $M $c]; lset M $c [lindex $M $best]; lset M $best $t
            set t [lindex $scale $c]; lset scale $c [lindex $scale $best]; lset scale $best $t
        }
        set piv [lindex $M $c $c]
        if {abs($piv) <= 1e-12 * ([lindex $scale $c] + 1e-300)} {
            fail NOSOLUTION "no solution: the records do not separate $what"
        }
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set f [expr {[lindex $M $r $c] / $piv}]
            if {$f == 0.0} continue
            for {set k $c} {$k <= $n} {incr k} {
                lset M $r $k [expr {[lindex $M $r $k] - $f * [lindex $M $c $k]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $M $r $n]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
            set s [expr {$s - [lindex $M $r $k] * [lindex $x $k]}]
        }
        lset x $r [expr {$s / [lindex $M $r $r]}]
    }
    return $x
}

proc weight::inverse {A} {
    set n [llength $A]
    set cols {}
    for {set j 0} {$j < $n} {incr j} {
        set e [lrepeat $n 0.0]
        lset e $j 1.0
        lappend cols [linsolve $A $e]
    }
    # transpose
    set inv {}
    for {set i 0} {$i < $n} {incr i} {
        lappend inv [lmap c $cols {lindex $c $i}]
    }
    return $inv
}

# Normal equations on the free directions
proc weight::project {A b dirs} {
    set P {}
    set q {}
    foreach u $dirs {
        set row {}
        foreach v $dirs {
            set s 0.0
            for {set i 0} {$i < 4} {incr i} {
                for {set j 0} {$j < 4} {incr j} {
                    set s [expr {$s + [lindex $u $i] * [lindex $A $i $j] * [lindex $v $j]}]
                }
            }
            lappend row $s
        }
        lappend P $row
        set s 0.0
        for {set i 0} {$i < 4} {incr i} { set s [expr {$s + [lindex $u $i] * [lindex $b $i]}] }
        lappend q $s
    }
    return [list $P $q]
}

# Covariance back in (gA, gB, dA, dB)
proc weight::expand {C dirs} {
    set out {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            set s 0.0
            set k 0
            foreach u $dirs {
                set l 0
                foreach v $dirs {
                    set s [expr {$s + [lindex $u $i] * [lindex $C $k $l] * [lindex $v $j]}]
                    incr l
                }
                incr k
            }
            lappend row $s
        }
        lappend out $row
    }
    return $out
}

proc weight::step {theta dirs delta} {
    foreach u $dirs d $delta {
        for {set i 0} {$i < 4} {incr i} {
            lset theta $i [expr {[lindex $theta $i] + $d * [lindex $u $i]}]
        }
    }
    return $theta
}

# SOLVING

# One test pair gives e = (x_hi - x_lo) / (1 - g_first), which is 0 at the true weights. The
# division removes the root at g = 1 that every x_hi - x_lo has.
proc weight::residual {q gA gB dA dB} {
    lassign $q - p - lo hi
    if {$p eq "A"} {
        set gf $gA; set go $gB; set df $dA; set do $dB
    } else {
        set gf $gB; set go $gA; set df $dB; set do $dA
    }
    lassign [x_of $hi $gf $go $df $do] xh xhf xho xhdf xhdo
    lassign [x_of $lo $gf $go $df $do] xl xlf xlo xldf xldo
    set dx [expr {$xh - $xl}]
    set s [expr {1.0 - $gf}]
    set e [expr {$dx / $s}]
    set ef [expr {($xhf - $xlf) / $s + $dx / ($s * $s)}]
    set eo [expr {($xho - $xlo) / $s}]
    set edf [expr {($xhdf - $xldf) / $s}]
    set edo [expr {($xhdo - $xldo) / $s}]
    if {$p eq "A"} { return [list $e $ef $eo $edf $edo] }
    return [list $e $eo $ef $edo $edf]
}

# Normal equations {A b SS m floor} at theta
proc weight::normal {eqs theta} {
    variable n_tm
    lassign $theta gA gB dA dB
    set z [lrepeat 4 0.0]
    set A [list $z $z $z $z]
    set b $z
    set SS 0.0
    set floor 0.0
    foreach q $eqs {
        set r [residual $q $gA $gB $dA $dB]
        set e [lindex $r 0]
        set J [lrange $r 1 end]
        set SS [expr {$SS + $e * $e}]
        for {set i 0} {$i < 4} {incr i} {
            set ji [lindex $J $i]
            lset b $i [expr {[lindex $b $i] + $ji * $e}]
            for {set j $i} {$j < 4} {incr j} {
                lset A $i $j [expr {[lindex $A $i $j] + $ji * [lindex $J $j]}]
            }
        }
        # The records' resolution sets a floor, so that a noiseless file still has a scatter.
        if {[lindex $q 1] eq "A"} { set gf $gA; set go $gB } else { set gf $gB; set go $gA }
        set wN [expr {$gf ** (($n_tm + 1) / 2) * $go ** ($n_tm / 2)}]
        set floor [expr {$floor + 2.0 * $wN * $wN / 3.0 / ((1.0 - $gf) ** 2)}]
    }
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < $i} {incr j} { lset A $i $j [lindex $A $j $i] }
    }
    return [list $A $b $SS [llength $eqs] $floor]
}

proc weight::add_normal {n1 n2 {sign 1}} {
    lassign $n1 A1 b1 S1 m1 f1
    lassign $n2 A2 b2 S2 m2 f2
    set A [lmap r1 $A1 r2 $A2 { lmap a $r1 c $r2 {expr {$a + $sign * $c}} }]
    set b [lmap a $b1 c $b2 {expr {$a + $sign * $c}}]
    return [list $A $b [expr {$S1 + $sign * $S2}] [expr {$m1 + $sign * $m2}] [expr {$f1 + $sign * $f2}]]
}

# Equal-weight start
proc weight::bracket {eqs} {
    variable g_search
    variable bracket_count
    lassign $g_search Glo Ghi
    set some {}
    foreach q $eqs {
        set key [lindex $q 5],[lindex $q 1]
        if {[incr count($key)] <= $bracket_count} { lappend some $q }
    }
    set steps 40
    set prev {}
    for {set k 0} {$k <= $steps} {incr k} {
        set G [expr {$Glo + ($Ghi - $Glo) * $k / double($steps)}]
        set g [expr {1.0 / $G}]
        set f 0.0
        foreach q $some { set f [expr {$f + [lindex [residual $q $g $g 0.0 0.0] 0]}] }
        if {$prev ne {} && ($f == 0.0 || ($f < 0) != ([lindex $prev 1] < 0))} {
            set a [lindex $prev 0]; set fa [lindex $prev 1]; set b $g
            for {set it 0} {$it < 24} {incr it} {
                set m [expr {0.5 * ($a + $b)}]
                set fm 0.0
                foreach q $some { set fm [expr {$fm + [lindex [residual $q $m $m 0.0 0.0] 0]}] }
                if {($fm < 0) == ($fa < 0)} { set a $m; set fa $fm } else { set b $m }
            }
            return [expr {0.5 * ($a + $b)}]
        }
        set prev [list $g $f]
    }
    fail NOSOLUTION "no sign change of x_hi - x_lo for G in \[$Glo, $Ghi\]: no weight makes the records of one held input agree"
}

# Gauss-Newton along the free directions
proc weight::gauss_newton {eqs theta dirs} {
    variable g_search
    lassign $g_search Glo Ghi
    set last Inf
    for {set it 0} {$it < 50} {incr it} {
        set nrm [normal $eqs $theta]
        lassign [project [lindex $nrm 0] [lindex $nrm 1] $dirs] P q
        set delta [linsolve $P [lmap v $q {expr {-$v}}]]
        set theta [step $theta $dirs $delta]
        foreach g [lrange $theta 0 1] {
            if {!($g > 1.0 / $Ghi && $g < 1.0 / $Glo)} {
                fail NOSOLUTION "no solution for G in \[$Glo, $Ghi\]: least squares left the range (G = [format %.5f [expr {1.0 / $g}]])"
            }
        }
        set size [tcl::mathfunc::max {*}[lmap d $delta {expr {abs($d)}}]]
        # converged or stalled
        if {$size < 1e-14 || ($it >= 3 && $size >= $last)} break
        set last $size
    }
    return [list $theta $nrm]
}

# Free directions
proc weight::directions {single deltas} {
    if {$single} { return {{1 1 0 0}} }
    set dirs {{1 0 0 0} {0 1 0 0}}
    if {$deltas} { lappend dirs {0 0 1 0} {0 0 0 1} }
    return $dirs
}

proc weight::both_sides {eqs} {
    set sides [lsort -unique [lmap q $eqs {lindex $q 2}]]
    return [expr {[llength $sides] == 2}]
}

# Residual variance
proc weight::scatter {SS m floor unknowns} {
    set s2 [expr {$m > $unknowns ? $SS / ($m - $unknowns) : 0.0}]
    return [expr {max($s2, $floor / $m)}]
}

# The D = 0 levels are fitted only when held inputs sit near both thresholds, because delta
# moves the two sides in opposite directions. Each group must agree with the others within
# sigmas standard deviations, or within the fixed bound of -tol.
proc weight::solve {recs args} {
    variable g_plausible
    variable sigmas
    set opt [dict merge [dict create -tol {} -plausible $g_plausible -single 0] $args]
    lassign [equations $recs] eqs describe
    set single [dict get $opt -single]
    set deltas [expr {!$single && [both_sides $eqs]}]
    set dirs [directions $single $deltas]

    # joint fit
    set g0 [bracket $eqs]
    lassign [gauss_newton $eqs [list $g0 $g0 0.0 0.0] $dirs] theta -
    lassign $theta gA gB dA dB
    set GA [expr {1.0 / $gA}]; set GB [expr {1.0 / $gB}]
    lassign [dict get $opt -plausible] Pmin Pmax
    foreach {p G} [list A $GA B $GB] {
        if {$G < $Pmin || $G > $Pmax} {
            fail IMPLAUSIBLE "implausible W: G_$p = [format %.5f $G] outside \[$Pmin, $Pmax\]"
        }
    }

    # normal equations per group
    set groups [dict keys $describe]
    set total {}
    foreach group $groups {
        set sub [lmap q $eqs {expr {[lindex $q 0] eq $group ? $q : [continue]}}]
        set eqs_of($group) $sub
        set nrm($group) [normal $sub $theta]
        set total [expr {$total eq {} ? $nrm($group) : [add_normal $total $nrm($group)]}]
    }
    lassign $total A b SS m floor
    set s2 [scatter $SS $m $floor [llength $dirs]]
    lassign [project $A $b $dirs] P -
    set C [expand [lmap r [inverse $P] {lmap v $r {expr {$s2 * $v}}}] $dirs]
    set result [dict create G_A $GA G_B $GB g_A $gA g_B $gB \
                    se_G_A [expr {sqrt([lindex $C 0 0]) / ($gA * $gA)}] \
                    se_G_B [expr {sqrt([lindex $C 1 1]) / ($gB * $gB)}] \
                    delta_A $dA delta_B $dB deltas $deltas \
                    W [word $gA $gB] rms [expr {sqrt($SS / $m)}] per_label {}]
    if {$single} { return $result }
    if {[llength $groups] == 1} {
        dict set result per_label [lindex $groups 0] [list $GA $GB [word $gA $gB]]
        return $result
    }

    # agreement of groups
    set worst {}
    foreach group $groups {
        set rest [add_normal $total $nrm($group) -1]
        lassign $rest Ar br SSr mr floorr
        set rest_eqs [lmap q $eqs {expr {[lindex $q 0] ne $group ? $q : [continue]}}]
        set rdirs [directions 0 [expr {$deltas && [both_sides $rest_eqs]}]]
        # fit of the others
        lassign [project $Ar $br $rdirs] Pr qr
        if {[catch {linsolve $Pr [lmap v $qr {expr {-$v}}]} move]} {
            fail DISAGREE "pairs disagree: the held inputs other than [dict get $describe $group] give no weight: $move"
        }
        set theta_r [step $theta $rdirs $move]
        set SSr [expr {$SSr + [tcl::mathop::+ 0.0 {*}[lmap v $qr d $move {expr {$v * $d}}]]}]
        set s2r [scatter [expr {max($SSr, 0.0)}] $mr $floorr [llength $rdirs]]
        set Cr [expand [lmap r [inverse $Pr] {lmap v $r {expr {$s2r * $v}}}] $rdirs]

        # fit of the group
        set start [list $gA $gB [lindex $theta_r 2] [lindex $theta_r 3]]
        if {[catch {gauss_newton $eqs_of($group) $start [directions 0 0]} fit]} {
            fail DISAGREE "pairs disagree: [dict get $describe $group] alone gives no weight: $fit"
        }
        lassign $fit theta_g nrm_g
        lassign $theta_g ga gb
        dict set result per_label $group [list [expr {1.0 / $ga}] [expr {1.0 / $gb}] [word $ga $gb]]

        # The group's g moves with the others' delta by -M delta, M = A_gg^-1 A_gd, so the
        # others' covariance enters the difference through [I M].
        set Ag [lindex $nrm_g 0]
        set Agg [list [lrange [lindex $Ag 0] 0 1] [lrange [lindex $Ag 1] 0 1]]
        if {[catch {inverse $Agg} Igg]} {
            fail DISAGREE "pairs disagree: [dict get $describe $group] alone gives no weight: $Igg"
        }
        set Agd [list [lrange [lindex $Ag 0] 2 3] [lrange [lindex $Ag 1] 2 3]]
        set M [lmap r $Igg {
            set row {}
            for {set j 0} {$j < 2} {incr j} {
                lappend row [expr {[lindex $r 0] * [lindex $Agd 0 $j] + [lindex $r 1] * [lindex $Agd 1 $j]}]
            }
            set row
        }]
        foreach p {A B} i {0 1} g [list $ga $gb] {
            set L [list [expr {$i == 0}] [expr {$i == 1}] [lindex $M $i 0] [lindex $M $i 1]]
            set var [expr {$s2r * [lindex $Igg $i $i]}]
            for {set k 0} {$k < 4} {incr k} {
                for {set l 0} {$l < 4} {incr l} {
                    set var [expr {$var + [lindex $L $k] * [lindex $Cr $k $l] * [lindex $L $l]}]
                }
            }
            set gr [lindex $theta_r $i]
            set dG [expr {abs(1.0 / $g - 1.0 / $gr)}]
            if {[dict get $opt -tol] ne {}} {
                set tol [dict get $opt -tol]
                set how "tolerance $tol"
            } else {
                set tol [expr {$sigmas * sqrt($var) / ($g * $gr)}]
                set how "tolerance [format %.2g $tol], [format %g $sigmas] sigma of the scatter"
            }
            set score [expr {$dG / $tol}]
            if {$score > 1.0 && ($worst eq {} || $score > [lindex $worst 0])} {
                set worst [list $score "pairs disagree: [dict get $describe $group] gives G_$p = [format %.6f [expr {1.0 / $g}]], the other inputs [format %.6f [expr {1.0 / $gr}]] ($how)"]
            }
        }
    }
    if {$worst ne {}} {
        fail DISAGREE [lindex $worst 1]
    }
    return $result
}

# COMMAND LINE

proc weight::report {result} {
    set out {}
    lappend out [format "G_A = %.6f" [dict get $result G_A]]
    lappend out [format "G_B = %.6f" [dict get $result G_B]]
    lappend out [format "se_G_A = %.2e" [dict get $result se_G_A]]
    lappend out [format "se_G_B = %.2e" [dict get $result se_G_B]]
    if {[dict get $result deltas]} {
        lappend out [format "delta_A = %.2e" [dict get $result delta_A]]
        lappend out [format "delta_B = %.2e" [dict get $result delta_B]]
    }
    lappend out "W = [dict get $result W]"
    dict for {L v} [dict get $result per_label] {
        lappend out "W_$L = [lindex $v 2]"
    }
    return [join $out \n]
}

proc weight::main {argv} {
    set usage "usage: tclsh weight.tcl ?-tol dG? ?-plausible Gmin,Gmax? FILE"
    set opts {}
    set file {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            -tol {
                set argv [lassign $argv v]
                if {![string is double -strict $v] || $v <= 0} { fail USAGE $usage }
                dict set opts -tol $v
            }
            -plausible { set argv [lassign $argv v]; dict set opts -plausible [split $v ,] }
            default {
                if {$file ne "" || [string index $a 0] eq "-"} {
                    fail USAGE $usage
                }
                set file $a
            }
        }
    }
    if {$file eq ""} { fail USAGE $usage }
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
