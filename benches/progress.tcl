namespace eval progress {
    variable period 30000           ;# ms
    variable seen {}                ;# reported count per log
    variable done 0
    variable status 0
}

# Conversions started so far
proc progress::tester_lines {text} {
    set starts {}
    foreach line [split $text \n] {
        if {[regexp {^start (\S+) (\S+) (\S+) ([0-9.]+)$} $line -> label mode pair time]} {
            lappend starts [list $label $mode $pair $time]
        } elseif {[string trim $line] ne "" && ![regexp {^(ready|done) [0-9.]+$} $line]} {
            return -code error "unreadable tester log line: $line"
        }
    }
    return $starts
}

proc progress::report {folder} {
    variable seen
    foreach log [lsort [glob -nocomplain -directory $folder -types f */*/*/*/tester.log \
                             */*/*/tester.log */*/tester.log]] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {[catch {tester_lines $text} starts]} {
            puts "progress: $log: $starts"
            continue
        }
        set count [llength $starts]
        if {[dict exists $seen $log] && [dict get $seen $log] == $count} {
            continue
        }
        dict set seen $log $count
        set deck [file tail [file dirname $log]]
        set where [file dirname [file dirname $log]]
        if {$count == 0} {
            puts [format "progress: %s deck %s: waiting for ready" [file tail $where] $deck]
        } else {
            lassign [lindex $starts end] label mode pair time
            puts [format "progress: %s deck %s: %d conversions started, %s (%s) at %.2f us simulated" \
                [file tail $where] $deck $count $label $mode [expr {$time / 1000.0}]]
        }
    }
}

proc progress::tick {folder} {
    variable period
    variable done
    report $folder
    if {!$done} {
        after $period [list progress::tick $folder]
    }
}

proc progress::output {channel} {
    variable done
    variable status
    if {[gets $channel line] >= 0} {
        puts $line
        return
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message options]} {
            set code [lindex [dict get $options -errorcode] end]
            set status [expr {[string is integer -strict $code] ? $code : 1}]
            if {$message ne ""} {
                puts $message
            }
        }
        set done 1
    }
}

# CPU time of waited children
proc progress::child_cpu {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    lassign [lrange $fields 13 14] user system
    return [list [expr {$user / 100.0}] [expr {$system / 100.0}]]
}

proc progress::main {argv} {
    variable done
    variable status
    set split [lsearch -exact $argv --]
    if {$split != 1 || [llength $argv] < 3} {
        puts stderr "usage: tclsh benches/progress.tcl FOLDER -- COMMAND ..."
        exit 2
    }
    set folder [lindex $argv 0]
    set command [lrange $argv 2 end]
    set started [clock milliseconds]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list progress::output $channel]
    after 5000 [list progress::tick $folder]
    vwait progress::done
    report $folder
    lassign [child_cpu] user system
    puts [format "wall %.0f s, CPU %.1f minutes (user %.0f s, system %.0f s)" \
        [expr {([clock milliseconds] - $started) / 1000.0}] [expr {($user + $system) / 60.0}] \
        $user $system]
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    progress::main $argv
}
