namespace eval adcrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # SIMULATION SETTINGS
    # Use gear, because trap rang on the series cap_cmim nodes. The XSPICE bridges cut xtrtol to 1
    # and doubled the Newton iterations, so it is set back to 7. KLU factors the extracted core in
    # 15 s where the default solver took 308 s of a 598 s ss deck.
    variable options "method=gear reltol=1e-3 xtrtol=7 klu"
    variable tstep 1n
    variable tmax 1n
    # Breakpoint bursts after each clock edge stop "timestep too small" where the phases,
    # boosted gates and strobes switch.
    variable grid_step 0.25
    variable grid_span 5.0
    # ss decks stopped 5.6 ns after a rising edge
    variable grid_span_slow 10.0
    # ss stopped 8.4 ns after an edge in the supply ramp
    variable ramp_grid_step 0.5
    variable ramp_grid_span 12.0
    variable retry_tmax 0.25n       ;# second attempt after "timestep too small"

    # TIMING (ns)
    variable period 100.0
    variable length {cv 20 tp 62}
    variable ramp 1000.0
    variable power_reset 1220.0
    variable power_clock 50.0       ;# first rising clock edge
    variable resume_reset 40.0
    variable resume_clock 30.0
    variable resume_cycles 4        ;# wait of resumed decks
    variable quick_cycles 20        ;# wait of ripple mismatch samples
    variable hand_phase 20.0        ;# hand-off with the clock low
    variable store 2.0              ;# stored window
    variable tail 60.0
    variable deck_timeout 4800      ;# s, then a failure
    variable held_limit 0.002       ;# V off the power-up state
}

proc adcrun::fail {message} {
    return -code error -errorcode {ADCRUN} $message
}

proc adcrun::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (run this through signoff)"
    }
    return $::env($name)
}

proc adcrun::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc adcrun::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc adcrun::read_inputs {path} {
    set values {}
    foreach line [split [read_file $path] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            fail "bad line in $path: '$line'"
        }
        dict set values {*}$fields
    }
    foreach key {in1 in2 in3 in4 in5 in6 in7 in8 tmp tmm} {
        if {![dict exists $values $key]} {
            fail "$path has no input $key"
        }
    }
    return $values
}

# SCHEDULE

# Reset, clock delay and wait cycles
proc adcrun::timing {start} {
    variable power_reset
    variable power_clock
    variable resume_reset
    variable resume_clock
    variable resume_cycles
    variable quick_cycles
    switch -- $start {
        power   { return [list $power_reset $power_clock [ready_cycles]] }
        resume  { return [list $resume_reset $resume_clock $resume_cycles] }
        quick   { return [list $power_reset $power_clock $quick_cycles] }
        default { fail "unknown start '$start'" }
    }
}

# Program steps {kind label vin pair} to {ready starts end}
proc adcrun::schedule {program start} {
    variable period
    variable length
    lassign [timing $start] reset clock cycles
    set fall0 [expr {$clock + 50.5}]
    set first [expr {$fall0 + $period * max(0, int(ceil(($reset + 1.0 - $fall0) / $period)))}]
    set ready [expr {$first + $period * ($cycles - 1)}]
    set t [expr {$ready + $period}]
    set starts {}
    foreach step $program {
        set kind [lindex $step 0]
        if {![dict exists $length $kind]} {
            fail "unknown conversion kind '$kind'"
        }
        lappend starts $t
        set t [expr {$t + [dict get $length $kind] * $period}]
    }
    return [list $ready $starts $t]
}

# End of a power-up deck
proc adcrun::hand_off_time {end} {
    variable period
    variable hand_phase
    return [expr {$period * ceil(($end + $period - $hand_phase) / $period) + $hand_phase}]
}

# Logged starts, two per test pair
proc adcrun::logged_starts {program starts} {
    variable period
    set want {}
    foreach step $program t $starts {
        lappend want [expr {$t + 0.2}]
        if {[lindex $step 0] eq "tp"} {
            lappend want [expr {$t + 0.2 + 31 * $period}]
        }
    }
    return $want
}

# STIMULUS

proc adcrun::points {pairs} {
    set text {}
    foreach {t v} $pairs {
        lappend text [format "%.3fn %.6f" $t $v]
    }
    return [join $text]
}

# Held inputs, moved in phase 12 of the step before
proc adcrun::vin_pwl {program starts initial {vcm 0.6}} {
    variable period
    set last_conversion {cv 0 tp 31}
    set plus [list 0.0 [expr {$vcm + $initial / 2.0}]]
    set minus [list 0.0 [expr {$vcm - $initial / 2.0}]]
    set last $initial
    set j 0
    foreach step $program t $starts {
        set vin [lindex $step 2]
        if {$vin != $last} {
            if {$j == 0} {
                set t0 10.0
            } else {
                set before [lindex $program [expr {$j - 1}] 0]
                set t0 [expr {[lindex $starts [expr {$j - 1}]] + 50.0 \
                    + ([dict get $last_conversion $before] + 11) * $period}]
            }
            lappend plus $t0 [expr {$vcm + $last / 2.0}] [expr {$t0 + 10.0}] [expr {$vcm + $vin / 2.0}]
            lappend minus $t0 [expr {$vcm - $last / 2.0}] [expr {$t0 + 10.0}] [expr {$vcm - $vin / 2.0}]
            set last $vin
        }
        incr j
    }
    return [list [points $plus] [points $minus]]
}

# Time grid, one period
proc adcrun::grid_pwl {clock {span 5.0}} {
    variable period
    variable grid_step
    set grid_span $span
    set bursts [lsort -real [list [expr {fmod($clock, $period)}] \
                                  [expr {fmod($clock + $period / 2, $period)}]]]
    set pairs {0.0 0}
    foreach burst $bursts {
        set level 0
        for {set t $burst} {$t <= $burst + $grid_span + 1e-9} {set t [expr {$t + $grid_step}]} {
            if {$t > [lindex $pairs end-1] + 1e-9} {
                lappend pairs $t [expr {$level ? 0.001 : 0}]
            }
            set level [expr {!$level}]
        }
    }
    lappend pairs $period 0
    set text {}
    foreach {t v} $pairs {
        lappend text [format "%gn %g" $t $v]
    }
    return [join $text]
}

# Time grid of the supply ramp
proc adcrun::ramp_grid_pwl {clock until} {
    variable period
    variable ramp_grid_step
    variable ramp_grid_span
    set pairs {0.0 0}
    set burst [expr {fmod($clock, $period / 2)}]
    while {$burst < $until} {
        set level 0
        for {set t $burst} {$t <= $burst + $ramp_grid_span + 1e-9} {set t [expr {$t + $ramp_grid_step}]} {
            if {$t > [lindex $pairs end-1] + 1e-9} {
                lappend pairs $t [expr {$level ? 0.001 : 0}]
            }
            set level [expr {!$level}]
        }
        set burst [expr {$burst + $period / 2}]
    }
    set text {}
    foreach {t v} $pairs {
        lappend text [format "%gn %g" $t $v]
    }
    return [join $text]
}

# TESTER

proc adcrun::ready_cycles {} {
    variable root
    set rtl [read_file [file join $root rtl sequencer.sv]]
    if {![regexp {parameter\s+int\s+unsigned\s+READY_CYCLES\s*=\s*(\d+)} $rtl -> cycles]} {
        fail "READY_CYCLES not found in rtl/sequencer.sv"
    }
    return $cycles
}

# Tester images
proc adcrun::build_tester {dir} {
    variable root
    variable resume_cycles
    variable quick_cycles
    set images {}
    foreach {start cycles} [list power [ready_cycles] resume $resume_cycles quick $quick_cycles] {
        set image [file join $dir tester_$start.vvp]
        exec iverilog -g2012 -Ptester_top.READY_CYCLES=$cycles -o $image \
            [file join $root benches tester_top.sv] [file join $root rtl sequencer.sv] 2>@1
        dict set images $start $image
    }
    return $images
}

# DECK

# Options start, ripple, state, store and initial
proc adcrun::deck_text {name program args} {
    variable root
    variable options
    variable tstep
    variable tmax
    variable ramp
    variable tail
    variable store
    set settings [dict merge {start power ripple "0 0" state {} store 0 initial {}} $args]
    set start [dict get $settings start]
    lassign [timing $start] reset clock
    lassign [schedule $program $start] ready starts end
    set vdd [env SIGNOFF_VDD]
    set initial [dict get $settings initial]
    if {$initial eq ""} {
        set initial [lindex $program 0 2]
    }
    lassign [vin_pwl $program $starts $initial] plus minus

    variable grid_span
    variable grid_span_slow
    set span [expr {[string match ss* [env SIGNOFF_CORNER]] ? $grid_span_slow : $grid_span}]
    if {$start in {power quick}} {
        set supply "pwl(0 0 ${ramp}n $vdd)"
        set ramp_grid "vgridr gridr 0 pwl([ramp_grid_pwl $clock [expr {$reset + 50.0}]])\nrgridr gridr 0 1meg\n"
    } else {
        set supply "pwl(0 $vdd)"
        set ramp_grid ""
    }
    if {[dict get $settings store]} {
        set stop [hand_off_time $end]
        set tran "tran $tstep ${stop}n [expr {$stop - $store}]n $tmax"
        set saves ""
        set measures "set filetype=ascii\nwrite state.raw"
    } else {
        set stop [expr {$end + $tail}]
        set tran "tran $tstep ${stop}n 0 $tmax"
        set saves "save i(vsup) v(refp) v(refn) v(ready)"
        set from [expr {[lindex $starts 0] + 50.0}]
        set to [expr {$stop - $tail}]
        set measures [join [list \
            "let iavg = 0" "let vrefp = 0" "let vrpins = v(refp) - v(refn)" \
            "meas tran iavg avg i(vsup) from=${from}n to=${to}n" \
            "meas tran vrefp avg vrpins from=${from}n to=${to}n" \
            "echo \"deck_idd_ua \$&iavg\"" "echo \"deck_vref_v \$&vrefp\""] \n]
    }
    set ic {}
    dict for {node value} [dict get $settings state] {
        lappend ic [format ".ic v(%s)=%.9g" $node $value]
    }

    set text "* $name: whole converter on transistors, corner [env SIGNOFF_CORNER]
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
.include [file join $root cells cyclic_adc.sp]
.option $options

* SUPPLY
* VDD plus the ripple source through 0.5 ohm
vsup vsrc0 0 $supply
vrip vsrc vsrc0 pwl([dict get $settings ripple])
rsup vsrc vdd 0.5

* REFERENCE
vrp refp_s 0 0.85
vrn refn_s 0 0.35
rrp refp_s refp 50
rrn refn_s refn 50

* HELD INPUTS
vip vinp_s 0 pwl($plus)
vin vinn_s 0 pwl($minus)
rip vinp_s vinp 5k
rin vinn_s vinn 5k

* CLOCK AND TESTER RESET
vck clk_s 0 pulse(0 $vdd ${clock}n 1n 1n 49n 100n)
rck clk_s clk 50
vrst rstn 0 pwl(0 0 ${reset}n 0 [expr {$reset + 1}]n $vdd)

xadc vdd 0 vinp vinn refp refn clk trk sel msel nfrc fh_n fm_n dh dm cyclic_adc

* TIME GRID
vgrid grid 0 pwl([grid_pwl $clock $span]) r=0
rgrid grid 0 1meg
$ramp_grid
* SEQUENCER AND TESTER
abr_in \[clk rstn dh dm\] \[d_clk d_rstn d_dh d_dm\] bridge_in
.model bridge_in adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p
aseq \[d_clk d_rstn d_dh d_dm\] \[d_trk d_sel d_msel d_nfrc d_fhn d_fmn d_ready\] seq
.model seq d_cosim simulation=\"ivlng\" sim_args=\[\"tester.vvp\"\] delay=0.3n
abr_out \[d_trk d_sel d_msel d_nfrc d_fhn d_fmn d_ready\] \[trk sel msel nfrc fh_n fm_n ready\] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=$vdd t_rise=0.3n t_fall=0.3n
"
    if {[llength $ic]} {
        append text "\n* STATE\n" [join $ic \n] \n
    }
    append text "
.control
set num_threads=1
$saves
$tran
rusage all
inventory
echo \"deck_stop_ns $stop\"
$measures
echo \"deck_done\"
.endc
.end
"
    return [list $text [list $ready $starts $stop]]
}

# Deck folder
proc adcrun::write_deck {dir name program image args} {
    set deck [file join $dir $name]
    file mkdir $deck
    file copy -force $image [file join $deck tester.vvp]
    set lines {}
    foreach step $program {
        lassign $step kind label vin pair
        lappend lines [string trim "$kind $label $pair"]
    }
    write_file [file join $deck tester.prog] "[join $lines \n]\n"
    lassign [deck_text $name $program {*}$args] text plan
    write_file [file join $deck run.sp] $text
    return [list $program {*}$plan]
}

# RUNNING

proc adcrun::on_output {name channel log} {
    variable running
    variable status
    puts -nonewline $log [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            dict set status $name [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
        } else {
            dict set status $name 0
        }
        close $log
        give_slot [dict get $adcrun::taken $name]
        incr running -1
    }
}

proc adcrun::on_timeout {name channel} {
    variable status
    catch {exec kill [pid $channel]}
    dict set status $name timeout
}

proc adcrun::start {dir name} {
    variable running
    variable deck_timeout
    variable timers
    set here [pwd]
    cd [file join $dir $name]
    set channel [open "|ngspice -b run.sp 2>@1" r]
    cd $here
    set log [open [file join $dir $name run.log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list adcrun::on_output $name $channel $log]
    lappend timers [after [expr {$deck_timeout * 1000}] [list adcrun::on_timeout $name $channel]]
    incr running
}

# DECK POOL
# Benches of one run share the slots in ADC_DECK_POOL, one file per slot holding its owner's
# process id. Keep the decks within the cores, because 13 decks on 8 cores doubled each deck's
# load time per Newton iteration.
proc adcrun::pool {} {
    if {![info exists ::env(ADC_DECK_POOL)] || $::env(ADC_DECK_POOL) eq ""} {
        return {}
    }
    set slots [expr {[info exists ::env(ADC_DECK_SLOTS)] ? $::env(ADC_DECK_SLOTS) : ""}]
    if {![string is integer -strict $slots] || $slots < 1} {
        fail "ADC_DECK_SLOTS must be a positive integer, not '$slots'"
    }
    file mkdir $::env(ADC_DECK_POOL)
    return [list $::env(ADC_DECK_POOL) $slots]
}

# Free slot, "" or none
proc adcrun::take_slot {pool} {
    if {$pool eq ""} {
        return none
    }
    lassign $pool folder slots
    for {set k 1} {$k <= $slots} {incr k} {
        set path [file join $folder slot$k]
        if {![catch {read_file $path} owner]} {
            set owner [string trim $owner]
            if {[string is integer -strict $owner] && ![file exists /proc/$owner]} {
                catch {file delete $path}
            }
        }
        if {![catch {open $path {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            return $path
        }
    }
    return ""
}

proc adcrun::give_slot {path} {
    if {$path ni {none ""}} {
        catch {file delete $path}
    }
}

# Parallel decks, ADC_DECK_JOBS at most
proc adcrun::run_pass {dir names} {
    variable running 0
    variable status {}
    variable timers {}
    variable taken {}
    set jobs [llength $names]
    if {[info exists ::env(ADC_DECK_JOBS)] && $::env(ADC_DECK_JOBS) ne ""} {
        set jobs $::env(ADC_DECK_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            fail "ADC_DECK_JOBS must be a positive integer, not '$jobs'"
        }
    }
    set pool [pool]
    set queue $names
    while {[llength $queue] || $running > 0} {
        while {[llength $queue] && $running < $jobs} {
            set slot [take_slot $pool]
            if {$slot eq ""} {
                break
            }
            dict set taken [lindex $queue 0] $slot
            start $dir [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        set wake [after 2000 {set adcrun::running $adcrun::running}]
        vwait adcrun::running
        after cancel $wake
    }
    foreach timer $timers {
        after cancel $timer
    }
    return $status
}

# Largest step of the tran line
proc adcrun::with_tmax {text tmax} {
    if {[regsub -all -line {^(tran \S+ \S+ \S+) \S+$} $text "\\1 $tmax" text] != 1} {
        fail "deck has no single 'tran step stop start tmax' line"
    }
    return $text
}

# A deck stopped by "timestep too small" runs once more with retry_tmax
proc adcrun::run_decks {dir names} {
    variable retry_tmax
    set status [run_pass $dir $names]
    set again {}
    foreach name $names {
        set text [read_file [file join $dir $name run.log]]
        if {[dict get $status $name] ne "timeout" && [regexp {[Tt]imestep too small} $text]} {
            set deck [file join $dir $name]
            file rename -force [file join $deck run.log] [file join $deck run_first.log]
            file delete [file join $deck tester.log] [file join $deck tester.rec]
            write_file [file join $deck run.sp] [with_tmax [read_file [file join $deck run.sp]] $retry_tmax]
            puts "deck $name stopped with \"timestep too small\"; run again with tmax $retry_tmax"
            lappend again $name
        }
    }
    if {[llength $again]} {
        set status [dict merge $status [run_pass $dir $again]]
    }
    set failed {}
    foreach name $names {
        set text [read_file [file join $dir $name run.log]]
        if {[dict get $status $name] ne "0" || ![regexp -line {^deck_done} $text]} {
            lappend failed "$name (exit [dict get $status $name])"
        }
        foreach line [split $text \n] {
            if {[regexp {^\s*[Ee]rror|simulation\(s\) aborted|[Tt]imestep too small} $line]} {
                lappend failed "$name: [string trim $line]"
            }
        }
    }
    if {[llength $failed]} {
        fail "simulation failed: [join $failed {; }]"
    }
}

# Deck cost from its log
proc adcrun::deck_cost {text} {
    set keys {
        points   {^Transient timepoints\s*=\s*(\S+)}
        rejected {^Rejected timepoints\s*=\s*(\S+)}
        cpu_s    {^Total analysis time \(seconds\)\s*=\s*(\S+)}
        stop_ns  {^deck_stop_ns\s+(\S+)}
    }
    set cost {}
    foreach {key pattern} $keys {
        if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
            fail "deck log has no $key"
        }
        dict set cost $key $value
    }
    set mosfets 0
    foreach {- count} [regexp -all -inline -line -nocase {^\s*psp103\S*\s*:\s*(\d+)} $text] {
        incr mosfets $count
    }
    if {$mosfets == 0} {
        fail "deck log has no MOSFET count (inventory)"
    }
    set sim_us [expr {[dict get $cost stop_ns] / 1000.0}]
    return [dict create mosfets $mosfets sim_us $sim_us points [dict get $cost points] \
        rejected [dict get $cost rejected] cpu_s [dict get $cost cpu_s] \
        rate [expr {[dict get $cost cpu_s] / $sim_us}]]
}

# CPU time of a first attempt
proc adcrun::first_cpu {text} {
    if {![regexp -line {^Total analysis time \(seconds\)\s*=\s*(\S+)} $text -> value] ||
        ![string is double -strict $value]} {
        fail "first attempt's log has no analysis time"
    }
    return $value
}

# Cost figures and total CPU time
proc adcrun::report_cost {dir names} {
    set total 0.0
    foreach name $names {
        set first [file join $dir $name run_first.log]
        if {[file exists $first]} {
            set spent [first_cpu [read_file $first]]
            puts [format "%s_first_attempt_cpu_s = %s" $name $spent]
            set total [expr {$total + $spent}]
        }
        set cost [deck_cost [read_file [file join $dir $name run.log]]]
        foreach key {mosfets sim_us points rejected cpu_s} {
            puts [format "%s_%s = %s" $name $key [dict get $cost $key]]
        }
        puts [format "%s_rate_s_per_us = %.1f" $name [dict get $cost rate]]
        set total [expr {$total + [dict get $cost cpu_s]}]
    }
    return $total
}

# RESULTS

# Tester log against the plan
proc adcrun::check_schedule {dir name plan} {
    lassign $plan program ready starts
    set log [read_file [file join $dir $name tester.log]]
    if {![regexp -line {^ready\s+(\S+)} $log -> got_ready] || abs($got_ready - $ready) > 2.0} {
        fail "deck $name: ready not at [format %.1f $ready] ns: '[string range $log 0 80]'"
    }
    set got {}
    foreach {- t} [regexp -all -inline -line {^start\s.*\s(\S+)$} $log] {
        lappend got $t
    }
    set want [logged_starts $program $starts]
    set off [expr {[llength $got] != [llength $want]}]
    foreach a $got b $want {
        if {!$off && abs($a - $b) > 2.0} {
            set off 1
        }
    }
    if {$off} {
        fail "deck $name ran off its schedule: started $got, planned $want"
    }
    set records [convfig::parse_records [read_file [file join $dir $name tester.rec]]]
    if {[llength $records] != [llength $want]} {
        fail "deck $name recorded [llength $records] conversions, not [llength $want]"
    }
    return $records
}

proc adcrun::deck_figure {dir name key} {
    set text [read_file [file join $dir $name run.log]]
    if {![regexp -line "^$key\\s+(\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "deck $name printed no $key"
    }
    return $value
}

# HAND-OFF

# Last point of an ASCII raw file
proc adcrun::read_state {text} {
    set names {}
    set lines [split $text \n]
    set count -1
    set points -1
    set i 0
    foreach line $lines {
        incr i
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[string match "Variables:*" $line]} break
    }
    if {$count < 2 || $points < 1} {
        fail "state file has no variables or no points"
    }
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $lines $i] index name type
        if {$index ne $k} {
            fail "state file: variable $k garbled: '[lindex $lines $i]'"
        }
        lappend names $name $type
        incr i
    }
    if {[string trim [lindex $lines $i]] ne "Values:"} {
        fail "state file: no values"
    }
    set values [regexp -all -inline {\S+} [join [lrange $lines [expr {$i + 1}] end]]]
    set width [expr {$count + 1}]
    if {[llength $values] != $points * $width} {
        fail "state file: [llength $values] values for $points points of $count variables"
    }
    set last [lrange $values end-[expr {$count - 1}] end]
    set state {}
    foreach {name type} $names value $last {
        if {![string is double -strict $value]} {
            fail "state file: value of $name garbled: '$value'"
        }
        if {$type eq "voltage" && [regexp {^v\((.+)\)$} $name -> node] && ![string match *#* $node]} {
            dict set state $node $value
        }
    }
    if {[dict size $state] == 0} {
        fail "state file holds no node voltage"
    }
    return $state
}

# Drop the nodes that a resumed deck drives itself. The bridges start at 0 V and reach the
# sequencer's idle levels 0.6 ns later. Drop the ladder's inner nodes too, because an .ic on a
# node without capacitance stops KLU ("doAnalyses: out of memory").
proc adcrun::resumable {state} {
    foreach node {rstn grid gridr trk sel msel nfrc fh_n fm_n ready vsrc0 vsrc refp_s refn_s vinp_s vinn_s clk_s} {
        if {![dict exists $state $node]} {
            fail "state has no node $node"
        }
        dict unset state $node
    }
    foreach node [dict keys $state xadc.xlad.*] {
        dict unset state $node
    }
    return $state
}

# Boost capacitors leaked
proc adcrun::leaked {state} {
    set count 0
    dict for {node value} $state {
        if {[regexp {^(.+)\.ct$} $node -> prefix]} {
            if {![dict exists $state $prefix.cbot]} {
                fail "boost capacitor $node has no $prefix.cbot"
            }
            dict set state $node [dict get $state $prefix.cbot]
            incr count
        }
    }
    if {$count == 0} {
        fail "state has no boost capacitor (no node *.ct)"
    }
    return [list $state $count]
}

# Worst start error of a resumed deck
proc adcrun::held_error {text state} {
    set start [string first "Initial Transient Solution" $text]
    if {$start < 0} {
        fail "deck log has no initial transient solution"
    }
    set solution {}
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^(\S+)\s+([-+0-9.eE]+)$} $line -> node value] && [string is double -strict $value]} {
            dict set solution [string tolower $node] $value
        }
    }
    set worst 0.0
    set node_worst ""
    dict for {node value} $state {
        if {![dict exists $solution [string tolower $node]]} {
            fail "initial solution has no node $node"
        }
        set error [expr {abs([dict get $solution [string tolower $node]] - $value)}]
        if {$error > $worst} {
            set worst $error
            set node_worst $node
        }
    }
    return [list $worst $node_worst]
}

# Resumed decks against the state
proc adcrun::check_held {dir names state} {
    variable held_limit
    set worst 0.0
    foreach name $names {
        lassign [held_error [read_file [file join $dir $name run.log]] $state] error node
        puts [format "deck %s starts %.3f mV off the power-up state at worst (%s)" \
            $name [expr {1e3 * $error}] $node]
        set worst [expr {max($worst, $error)}]
    }
    if {$worst > $held_limit} {
        fail [format "a resumed deck left the power-up state by %.1f mV" [expr {1e3 * $worst}]]
    }
}
