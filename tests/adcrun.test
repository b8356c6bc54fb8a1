package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $top benches ripple.tcl]
source [file join $top benches convert.tcl]

proc near {a b {tolerance 1e-6}} { expr {abs($a - $b) <= $tolerance} }
proc fails {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [dict get $options -errorcode]
    }
    return NONE
}
proc pairs {pwl} {
    lmap {t v} [regexp -all -inline {\S+} $pwl] {list [string trimright $t n] $v}
}

# SCHEDULE

test schedule-1.1 {power-up: ready at the 60th falling edge after reset, back-to-back starts} -body {
    lassign [adcrun::schedule {{cv a 0 {}} {tp b 0 {A +}} {cv c 0 {}}} power] ready starts end
    list [adcrun::ready_cycles] $ready $starts $end [adcrun::hand_off_time $end]
} -result {60 7200.5 {7300.5 9300.5 15500.5} 17500.5 17620.0}

test schedule-1.2 {resumed: clock 20 ns ahead of the power-up deck's, four cycles} -body {
    lassign [adcrun::schedule {{cv a 0 {}}} resume] ready starts end
    list $ready $starts $end
} -result {380.5 480.5 2480.5}

test schedule-1.3 {hand-off instants share the resumed deck's clock phase} -body {
    lmap end {9300.5 9360.0 9320.0} {adcrun::hand_off_time $end}
} -result {9420.0 9520.0 9420.0}

test schedule-1.4 {a test pair logs two starts 31 periods apart} -body {
    adcrun::logged_starts {{tp t 0 {B +}} {cv a 0 {}}} {100.0 6300.0}
} -result {100.2 3200.2 6300.2}

test schedule-1.5 {unknown kinds or starts fail} -body {
    list [fails {adcrun::schedule {{xx a 0 {}}} power}] [fails {adcrun::schedule {} later}]
} -result {ADCRUN ADCRUN}

# STIMULUS

test vin-1.1 {a resumed deck steps from the power-up level at 10 ns} -body {
    lassign [adcrun::vin_pwl {{cv a 0.2 {}}} {480.5} -0.4] plus minus
    list [pairs $plus] [pairs $minus]
} -result {{{0.000 0.400000} {10.000 0.400000} {20.000 0.700000}} {{0.000 0.800000} {10.000 0.800000} {20.000 0.500000}}}

test vin-1.2 {inputs change in phase 12 of the last conversion of the step before} -body {
    lassign [adcrun::vin_pwl {{cv a 0.1 {}} {cv b 0.1 {}} {tp t 0.2 {A +}} {cv c -0.2 {}}} \
                 {100 2100 4100 10300} 0.1] plus
    lmap p [pairs $plus] {lindex $p 0}
} -result {0.000 3250.000 3260.000 8350.000 8360.000}

test grid-1.1 {time grid bursts after both clock edges, in either clock phase} -body {
    set result {}
    foreach clock {50 30} {
        set times [lmap p [pairs [adcrun::grid_pwl $clock]] {lindex $p 0}]
        lappend result [llength $times] [lsearch -exact -inline -real $times $clock] \
            [lsearch -exact -inline -real $times [expr {fmod($clock + 50, 100)}]] [lindex $times end] \
            [expr {[lsort -real $times] eq $times}]
    }
    set result
} -result {43 50 0 100 1 44 30 80 100 1}

test grid-1.3 {bursts of 10 ns: twice the breakpoints, the last 10 ns after the edge} -body {
    set times [lmap p [pairs [adcrun::grid_pwl 50 10.0]] {lindex $p 0}]
    list [llength $times] [lsearch -exact -inline -real $times 60] [lsearch -exact -inline -real $times 60.25]
} -result {83 60 {}}

test grid-1.2 {ramp grid: 12 ns bursts after every edge up to a given time, either clock phase} -body {
    set result {}
    foreach clock {50 30} {
        set times [lmap p [pairs [adcrun::ramp_grid_pwl $clock 1270]] {lindex $p 0}]
        lappend result [llength $times] [lindex $times 1] [lsearch -exact -inline -real $times [expr {$clock + 12}]] \
            [lsearch -exact -inline -real $times [expr {$clock + 12.5}]] [lindex $times end] \
            [expr {[lsort -real -unique $times] eq $times}]
    }
    set result
} -result {650 0.5 62 {} 1262 1 626 30 42 {} 1242 1}

# TESTER AND DECK

test ready-1.1 {the wait comes from the RTL} -body {
    adcrun::ready_cycles
} -result 60

test deck-1.1 {a resumed deck holds the state and keeps the largest step} -setup {
    array set saved [array get ::env]
    array set ::env {SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice}
} -body {
    lassign [adcrun::deck_text d {{cv a 0.1 {}}} start resume state {xadc.xmdac.tap 0.35 vdd 1.2}] text plan
    list [regexp -line {^\.ic v\(xadc\.xmdac\.tap\)=0\.35$} $text] [regexp -line {^tran 1n 2540\.5n 0 1n$} $text] \
         [regexp -line {^vsup vsrc0 0 pwl\(0 1\.2\)$} $text] [regexp {pulse\(0 1\.2 30\.0n} $text] $plan
} -cleanup {
    array unset ::env
    array set ::env [array get saved]
} -result {1 1 1 1 {380.5 480.5 2540.5}}

test deck-1.2 {a power-up deck ramps and stores its last 2 ns at the hand-off instant} -setup {
    array set saved [array get ::env]
    array set ::env {SIGNOFF_VDD 1.08 SIGNOFF_CORNER ss SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice}
} -body {
    lassign [adcrun::deck_text d {{cv a 0.1 {}}} store 1] text plan
    list [regexp -line {^tran 1n 9420\.0n 9418\.0n 1n$} $text] [regexp -line {^write state\.raw$} $text] \
         [regexp -line {^vsup vsrc0 0 pwl\(0 0 1000\.0n 1\.08\)$} $text] [regexp -line {^\.ic} $text]
} -cleanup {
    array unset ::env
    array set ::env [array get saved]
} -result {1 1 1 0}

test deck-1.4 {an ss deck's grid bursts last 10 ns, a tt deck's 5 ns} -setup {
    array set saved [array get ::env]
} -body {
    set result {}
    foreach corner {ss tt} {
        array set ::env [list SIGNOFF_VDD 1.2 SIGNOFF_CORNER $corner SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice]
        lassign [adcrun::deck_text d {{cv a 0.1 {}}} start resume] text
        regexp -line {^vgrid grid 0 pwl\((.*)\) r=0$} $text -> points
        set times [lmap p [pairs $points] {lindex $p 0}]
        lappend result [lsearch -exact -inline -real $times 40] [lsearch -exact -inline -real $times 35]
    }
    set result
} -cleanup {
    array unset ::env
    array set ::env [array get saved]
} -result {40 35 {} 35}

test deck-1.3 {only power-up decks carry the ramp grid, up to 50 ns after reset} -setup {
    array set saved [array get ::env]
    array set ::env {SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice}
} -body {
    lassign [adcrun::deck_text d {{cv a 0.1 {}}} store 1] power
    lassign [adcrun::deck_text d {{cv a 0.1 {}}} start resume] resumed
    regexp -line {^vgridr gridr 0 pwl\((.*)\)$} $power -> points
    list [lindex [pairs $points] end 0] [regexp -line {^vgridr} $resumed]
} -cleanup {
    array unset ::env
    array set ::env [array get saved]
} -result {1262 0}

test retry-1.1 {the retry cuts the largest step of the tran line only} -body {
    set deck "* d\nvck clk 0 pulse(0 1.2 50n 1n 1n 49n 100n)\ntran 1n 9420.0n 9418.0n 1n\n.end\n"
    adcrun::with_tmax $deck 0.25n
} -result "* d\nvck clk 0 pulse(0 1.2 50n 1n 1n 49n 100n)\ntran 1n 9420.0n 9418.0n 0.25n\n.end\n"

test retry-1.2 {a deck without its tran line, or a first log without time, fails} -body {
    list [fails {adcrun::with_tmax "* d\n.end\n" 0.25n}] \
         [fails {adcrun::with_tmax "tran 1n 2n 0 1n\ntran 1n 3n 0 1n\n" 0.25n}] \
         [adcrun::first_cpu "Total analysis time (seconds) = 120.5\n"] \
         [fails {adcrun::first_cpu "doAnalyses: TRAN: Timestep too small\n"}]
} -result {ADCRUN ADCRUN 120.5 ADCRUN}

test pool-1.1 {slots: two taken, a third waits, a freed one and a dead owner's are taken again} -setup {
    set folder [file join [tcltest::temporaryDirectory] pool[pid]]
    file delete -force $folder
    array set saved [array get ::env]
    array set ::env [list ADC_DECK_POOL $folder ADC_DECK_SLOTS 2]
} -body {
    set pool [adcrun::pool]
    set a [adcrun::take_slot $pool]
    set b [adcrun::take_slot $pool]
    set full [adcrun::take_slot $pool]
    adcrun::give_slot $a
    set again [adcrun::take_slot $pool]
    adcrun::write_file $b "999999999\n"
    set stale [adcrun::take_slot $pool]
    list [file tail $a] [file tail $b] $full [file tail $again] [file tail $stale] \
        [string trim [adcrun::read_file $stale]] [adcrun::take_slot {}]
} -cleanup {
    file delete -force $folder
    array unset ::env
    array set ::env [array get saved]
} -result [list slot1 slot2 {} slot1 slot2 [pid] none]

test pool-1.2 {a pool without a slot count, or a garbled one, fails; no pool is none} -setup {
    array set saved [array get ::env]
} -body {
    set result {}
    foreach slots {{} 0 two} {
        array set ::env [list ADC_DECK_POOL [tcltest::temporaryDirectory] ADC_DECK_SLOTS $slots]
        lappend result [fails adcrun::pool]
    }
    unset ::env(ADC_DECK_POOL)
    lappend result [adcrun::pool]
} -cleanup {
    array unset ::env
    array set ::env [array get saved]
} -result {ADCRUN ADCRUN ADCRUN {}}

# COST

set rusage {
Transient timepoints = 34300
Accepted timepoints = 34100
Rejected timepoints = 200
Total analysis time (seconds) = 850.5
Circuit Inventory
psp103va: 610
Resistor: 12
deck_stop_ns 10000.0
}

test cost-1.1 {known cost: 850.5 s over 10 us is 85 s/us} -body {
    set cost [adcrun::deck_cost $rusage]
    dict with cost {
        list $mosfets $sim_us $points $rejected $cpu_s [near $rate 85.05]
    }
} -result {610 10.0 34300 200 850.5 1}

test cost-1.2 {a log without rusage, inventory or stop fails} -body {
    list [fails {adcrun::deck_cost [string map {"Total analysis" "Total"} $rusage]}] \
         [fails {adcrun::deck_cost [string map {psp103va: Bsim:} $rusage]}] \
         [fails {adcrun::deck_cost [string map {deck_stop_ns deck} $rusage]}] \
         [fails {adcrun::deck_cost [string map {34300 x} $rusage]}]
} -result {ADCRUN ADCRUN ADCRUN ADCRUN}

# HAND-OFF

set raw "Title: * power
Plotname: Transient Analysis
No. Variables: 6
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(xadc.xg.ct)\tvoltage
\t3\tv(xadc.xg.cbot)\tvoltage
\t4\ti(vsup)\tcurrent
\t5\tv(xadc.xm1.n#int)\tvoltage
Values:
 0\t1.0e-06
\t1.1
\t2.0
\t0.5
\t-1e-4
\t0.3

 1\t2.0e-06
\t1.2
\t2.3
\t0.6
\t-2e-4
\t0.4
"

test state-1.1 {the last point's node voltages, without currents or inner device nodes} -body {
    adcrun::read_state $raw
} -result {vdd 1.2 xadc.xg.ct 2.3 xadc.xg.cbot 0.6}

test state-1.2 {a short, garbled or empty state file fails} -body {
    list [fails {adcrun::read_state [string range $raw 0 end-10]}] \
         [fails {adcrun::read_state [string map {2.3 2.x} $raw]}] \
         [fails {adcrun::read_state [string map {"No. Points: 2" "No. Points: 3"} $raw]}] \
         [fails {adcrun::read_state "Title: nothing\n"}]
} -result {ADCRUN ADCRUN ADCRUN ADCRUN}

test state-1.3 {boost capacitors leaked: top at the bottom's level, the rest kept} -body {
    adcrun::leaked [adcrun::read_state $raw]
} -result {{vdd 1.2 xadc.xg.ct 0.6 xadc.xg.cbot 0.6} 1}

test state-1.4 {a top without its bottom, or no boost capacitor, fails} -body {
    list [fails {adcrun::leaked {vdd 1.2 xadc.xg.ct 2.3}}] [fails {adcrun::leaked {vdd 1.2}}]
} -result {ADCRUN ADCRUN}

test state-1.5 {the nodes a resumed deck drives itself and the ladder's inner nodes leave the state} -body {
    set sources {vsrc0 1.2 vsrc 1.2 refp_s 0.85 refn_s 0.35 vinp_s 0.6 vinn_s 0.6 clk_s 0}
    list [adcrun::resumable [dict merge {vdd 1.2 xadc.xlad.n1 0.79 rstn 1.2 ready 1.2 grid 0.001 gridr 0 trk 1.2 sel 0 msel 1.2 nfrc 1.2 fh_n 1.2 fm_n 1.2} $sources]] [fails {adcrun::resumable {vdd 1.2 rstn 1.2}}]
} -result {{vdd 1.2} ADCRUN}

set solution "
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xadc.xg.ct                               2.297
xadc.xg.cbot                               0.6
vsup#branch                           -0.0002
"

test held-1.1 {worst distance from the state, whichever node carries it} -body {
    lassign [adcrun::held_error $solution {vdd 1.2 xadc.xg.ct 2.3 xadc.xg.cbot 0.6}] a node_a
    lassign [adcrun::held_error $solution {vdd 1.1995 xadc.xg.ct 2.2975 xadc.xg.cbot 0.6}] b node_b
    list [near $a 0.003] $node_a [near $b 0.0005] $node_b
} -result {1 xadc.xg.ct 1 vdd}

test held-1.2 {a node missing from the solution, or no solution, fails} -body {
    list [fails {adcrun::held_error $solution {xadc.other 0.3}}] [fails {adcrun::held_error "no op" {vdd 1.2}}]
} -result {ADCRUN ADCRUN}

test held-1.3 {every deck is read: one 3 mV off among close ones fails, in either order} -setup {
    set dir [makeDirectory held]
    foreach {name state} {a 0.6 b 0.603} {
        file mkdir [file join $dir $name]
        adcrun::write_file [file join $dir $name run.log] [string map [list 0.6\n $state\n] $solution]
    }
} -body {
    list [catch {adcrun::check_held $dir {a} {vdd 1.2 xadc.xg.ct 2.297 xadc.xg.cbot 0.6}}] \
        [fails {adcrun::check_held $dir {a b} {vdd 1.2 xadc.xg.ct 2.297 xadc.xg.cbot 0.6}}] \
        [fails {adcrun::check_held $dir {b a} {vdd 1.2 xadc.xg.ct 2.297 xadc.xg.cbot 0.6}}]
} -cleanup {
    removeDirectory held
} -match glob -output {*deck a starts 0.000 mV*} -result {0 ADCRUN ADCRUN}

# INPUTS

test inputs-1.1 {the held inputs file reads} -body {
    set inputs [adcrun::read_inputs [file join $top tests cases convert_inputs.txt]]
    list [dict get $inputs in1] [dict get $inputs tmp] [dict get $inputs tmm] [dict size $inputs]
} -result {-0.452637 0.138000 -0.138000 10}

test inputs-1.2 {a missing input or a garbled line fails} -setup {
    set file [makeFile "in1 -0.4\nin2 x\n" bad_inputs.txt]
    set short [makeFile "in1 -0.4\n" short_inputs.txt]
} -body {
    list [fails {adcrun::read_inputs $file}] [fails {adcrun::read_inputs $short}]
} -cleanup {
    removeFile bad_inputs.txt
    removeFile short_inputs.txt
} -result {ADCRUN ADCRUN}

# RIPPLE STIMULUS

test ripple-1.1 {30 mVpp, 3 MHz, 2 ns edges, rising at the reference} -body {
    set points [pairs [ripple::pwl {{1000.0 2000.0 1005.0}}]]
    set levels [lsort -unique -real [lmap p $points {lindex $p 1}]]
    set rises {}
    foreach p [lrange $points 1 end] q [lrange $points 0 end-1] {
        if {[lindex $p 1] == 0.015 && [lindex $q 1] == -0.015} {
            lappend rises [list [lindex $q 0] [lindex $p 0]]
        }
    }
    set times [lmap p $points {lindex $p 0}]
    list $levels [lindex $rises 0] [near [expr {[lindex $rises 1 0] - [lindex $rises 0 0]}] 333.333 1e-3] \
         [lindex $points end 1] [expr {[lsort -real -unique $times] eq $times}]
} -result {{-0.015000 0.000000 0.015000} {1005.000 1007.000} 1 0.000000 1}

test ripple-1.2 {abutting windows take their own phase, times keep rising} -body {
    set points [pairs [ripple::pwl {{1000.0 3000.0 1000.0} {3000.0 5000.0 3016.7}}]]
    set times [lmap p $points {lindex $p 0}]
    set late {}
    foreach p [lrange $points 1 end] q [lrange $points 0 end-1] {
        if {[lindex $p 1] == 0.015 && [lindex $q 1] == -0.015 && [lindex $q 0] > 3100} {
            lappend late [lindex $q 0]
        }
    }
    set late0 [lindex $late 0]
    list [expr {[lsort -real -unique $times] eq $times}] [near [expr {($late0 - 3016.7) / (1000.0 / 3)}] [expr {round(($late0 - 3016.7) / (1000.0 / 3))}]]
} -result {1 1}

test ripple-1.3 {edges and their leads to an instant, in either order of the edges} -body {
    set edges [ripple::edges {{0.0 400.0 10.0}}]
    list [lmap e $edges {format %.1f [lindex $e 0]}] [lmap e $edges {lindex $e 1}] \
         [lmap v [ripple::leads $edges 200.0] {format %.1f $v}] \
         [lmap v [ripple::leads [lreverse $edges] 200.0] {format %.1f $v}]
} -result {{10.0 176.7 343.3} {1 0 1} {188.0 21.3} {188.0 21.3}}

test ripple-1.4 {the bench's delays put both edges 2 to 20 ns before the ends of phases 10 and 11} -body {
    set labels {0 1 2 3 4 5}
    set starts [lmap k $labels {expr {1000.0 + 2000.0 * $k}}]
    set table [ripple::table [ripple::windows $labels $starts] $starts $labels]
    ripple::check_table $table
    lmap k $labels {lmap v [dict get $table $k] {format %.1f $v}}
} -result {{295.3 128.7 62.0 228.7} {239.8 73.1 6.4 173.1} {184.2 17.6 284.2 117.6} {128.7 295.3 228.7 62.0} {73.1 239.8 173.1 6.4} {17.6 184.2 117.6 284.2}}

test ripple-1.5 {delays crowded into 33 ns miss the phase ends and fail} -setup {
    set delays $ripple::delays
    set ripple::delays [lmap k {0 1 2 3 4 5} {expr {$k * 100.0 / 18}}]
} -body {
    set labels {0 1 2 3 4 5}
    set starts [lmap k $labels {expr {1000.0 + 2000.0 * $k}}]
    fails {ripple::check_table [ripple::table [ripple::windows $labels $starts] $starts $labels]}
} -cleanup {
    set ripple::delays $delays
} -result ADCRUN

test ripple-1.6 {the clean conversion gets no window} -body {
    llength [ripple::windows {clean 0 1} {100.0 2100.0 4100.0}]
} -result 2

# CONVERT

test convert-1.1 {one code per label; a missing or repeated label fails} -body {
    set codes {in1 48 in2 {183 184}}
    list [convert::one_code $codes in1] [fails {convert::one_code $codes in2}] [fails {convert::one_code $codes in3}]
} -result {48 ADCRUN ADCRUN}

test convert-1.2 {a record file holds the records of one mode} -setup {
    set file [makeFile "" records.rec]
} -body {
    set records [convfig::parse_records "cv a A - [join [lrepeat 10 01]]\ntm t B 0 [join [lrepeat 21 11]]\n"]
    convert::records_file $file "test" $records tm
    set read [convfig::parse_records [adcrun::read_file $file]]
    list [llength $read] [dict get [lindex $read 0] label]
} -cleanup {
    removeFile records.rec
} -result {1 t}

cleanupTests
