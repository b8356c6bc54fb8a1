namespace eval flow {
    variable supply_v 1.2
}

proc flow::fail {message} {
    return -code error -errorcode FLOW "flow: $message"
}

proc flow::number {text what} {
    if {![string is double -strict $text]} { fail "$what is not a number: '$text'" }
    return $text
}

# FIGURES REPORT
# The report written by flow/report.tcl: per corner the worst setup and hold slack (ns) and the
# power table, then the cell count and area, closed by "end".
proc flow::parse_figures {text} {
    set corners {}
    set corner ""
    set seen_end 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        set key [lindex $words 0]
        if {$seen_end} { fail "text after the end line: '$line'" }
        switch -- $key {
            corner {
                if {[llength $words] != 2} { fail "bad corner line: '$line'" }
                set corner [lindex $words 1]
                if {[dict exists $corners $corner]} { fail "corner $corner twice" }
                dict set corners $corner {}
            }
            setup_slack - hold_slack {
                if {$corner eq ""} { fail "$key before any corner" }
                if {[llength $words] != 2} { fail "bad $key line: '$line'" }
                dict set corners $corner $key [number [lindex $words 1] "$key of $corner"]
            }
            Total {
                if {$corner eq ""} { fail "power total before any corner" }
                if {[llength $words] < 5} { fail "bad power total line: '$line'" }
                dict set corners $corner power_w [number [lindex $words 4] "total power of $corner"]
            }
            cells {
                dict set result cells [number [lindex $words 1] "cell count"]
            }
            cell_area_um2 {
                dict set result area_um2 [number [lindex $words 1] "cell area"]
            }
            end { set seen_end 1 }
        }
    }
    if {!$seen_end} { fail "figures report has no end line" }
    if {[dict size $corners] == 0} { fail "figures report names no corner" }
    dict for {name figures} $corners {
        foreach key {setup_slack hold_slack power_w} {
            if {![dict exists $figures $key]} { fail "corner $name has no $key" }
        }
    }
    foreach key {cells area_um2} {
        if {![info exists result] || ![dict exists $result $key]} { fail "figures report has no $key" }
    }
    dict set result corners $corners
    return $result
}

# POWER REPORT
# The total of OpenSTA's report_power table (W).
proc flow::power_total {text} {
    set totals [regexp -all -inline -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%\s*$} $text]
    if {[llength $totals] != 2} { fail "power report has no single total line" }
    return [number [lindex $totals 1] "total power"]
}

# Worst of the corners: the least slack and the most power, with the corner that sets each.
proc flow::worst {figures expected_corners} {
    set corners [dict get $figures corners]
    foreach name $expected_corners {
        if {![dict exists $corners $name]} { fail "corner $name missing from the figures report" }
    }
    set first 1
    dict for {name values} $corners {
        foreach key {setup_slack hold_slack} {
            set value [dict get $values $key]
            if {$first || $value < [dict get $worst $key]} {
                dict set worst $key $value
                dict set worst ${key}_corner $name
            }
        }
        set power [dict get $values power_w]
        if {$first || $power > [dict get $worst power_w]} {
            dict set worst power_w $power
            dict set worst power_corner $name
        }
        set first 0
    }
    return $worst
}

# Supply current of the logic from its power at the typical corner, at the nominal supply.
proc flow::supply_ua {power_w} {
    variable supply_v
    number $power_w "power"
    if {$power_w < 0} { fail "negative power $power_w" }
    return [expr {$power_w / $supply_v * 1e6}]
}

# DETAILED ROUTE
# The violation count of the detailed router's last iteration, from its log.
proc flow::route_violations {log} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $counts] == 0} { fail "detailed route log has no violation count" }
    if {![regexp {Complete detail routing\.} $log]} { fail "detailed route log does not end its routing" }
    return [lindex $counts end]
}

# CPU TIME
# Each step's log ends with the flow's "CPU time: user U sys S" line; their sum in seconds.
proc flow::cpu_seconds {logs} {
    if {[llength $logs] == 0} { fail "no step logs" }
    set total 0.0
    foreach text $logs {
        if {![regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} $text -> user system]} {
            fail "a step log has no CPU time line"
        }
        set total [expr {$total + $user + $system}]
    }
    return $total
}

# RUN
proc flow::run {root work} {
    global env

    file delete -force $work/orfs
    file mkdir $work/orfs
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    set env(ADC_ROOT) $root
    set env(FLOW_HOME) $flow_home
    set make [list make -f $flow_home/Makefile DESIGN_CONFIG=$root/flow/config.mk \
                  WORK_HOME=$work/orfs NUM_CORES=2 finish]
    set start [clock seconds]
    set status [catch {exec {*}$make >& $work/flow.log} message]
    puts "flow_wall_s = [expr {[clock seconds] - $start}]"
    if {$status} {
        puts stderr [exec tail -n 30 $work/flow.log]
        fail "make ended with an error (see $work/flow.log)"
    }

    set base $work/orfs
    set tail ihp-sg13g2/adc_logic/base
    set figures [parse_figures [read_file $base/reports/$tail/adc_logic_figures.rpt]]
    set worst [worst $figures {slow fast}]
    set violations [route_violations [read_file $base/logs/$tail/5_2_route.log]]

    # the routed design at the typical library, for the supply current
    set env(ADC_TYP_LIB) $flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    set env(ADC_RESULTS) $base/results/$tail
    set env(ADC_POWER_REPORT) $base/reports/$tail/adc_logic_power_typ.rpt
    file delete $env(ADC_POWER_REPORT)
    set openroad [expr {[info exists env(OPENROAD_EXE)] ? $env(OPENROAD_EXE) : "openroad"}]
    if {[catch {exec $openroad -no_init -exit $root/flow/power.tcl >& $work/power.log} message]} {
        fail "typical power report failed (see $work/power.log)"
    }
    set power_typ [power_total [read_file $env(ADC_POWER_REPORT)]]

    set logs {}
    foreach path [lsort [glob -nocomplain -directory $base/logs/$tail {[1-6]_*.log}]] {
        lappend logs [read_file $path]
    }
    set cpu [cpu_seconds $logs]

    puts [format "setup_slack_ns = %.4f" [dict get $worst setup_slack]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold_slack]]
    puts "route_violations = $violations"
    puts [format "logic_idd_ua = %.2f" [supply_ua $power_typ]]
    puts [format "logic_power_max_uw = %.1f" [expr {[dict get $worst power_w] * 1e6}]]
    puts "logic_cells = [dict get $figures cells]"
    puts [format "logic_area_um2 = %.1f" [dict get $figures area_um2]]
    puts [format "flow_cpu_s = %.0f" $cpu]
    puts "setup_corner: [dict get $worst setup_slack_corner], hold_corner: [dict get $worst hold_slack_corner],\
          power_corner: [dict get $worst power_corner]"
}

proc flow::read_file {path} {
    if {![file readable $path]} { fail "missing report $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [pwd]
    set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/flow"}]
    if {[catch {flow::run $root [file normalize $work]} message]} {
        puts stderr $message
        exit 1
    }
}
