set top [file dirname [file dirname [file normalize [info script]]]]
cd $top
if {![info exists ::env(TMPDIR)]} { set ::env(TMPDIR) /tmp }
file mkdir build/unit

set passed 0
set failed 0
set broken 0

# One suite, ending "N passed, N failed"
proc suite {name args} {
    global passed failed broken
    set log build/unit/$name.log
    set rc 0
    if {[catch {exec {*}$args >$log 2>@1} message opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        if {$rc == -1} {
            set fh [open $log a]; puts $fh $message; close $fh
        }
    }
    set fh [open $log r]; set text [read $fh]; close $fh
    set lines [regexp -all -inline -line {^(?:[A-Za-z_]+: )?[0-9]+ passed, [0-9]+ failed.*$} $text]
    if {[llength $lines] == 0} {
        puts "suite $name: no result line (exit $rc); see $log"
        puts [join [lrange [split [string trimright $text \n] \n] end-4 end] \n]
        incr broken
        return
    }
    set line [lindex $lines end]
    regexp {([0-9]+) passed, ([0-9]+) failed} $line -> p f
    incr passed $p
    incr failed $f
    puts "suite $name: $line (exit $rc)"
    if {$rc != 0 && $f == 0} { incr broken }
}

set tclsh [info nameofexecutable]
suite tcl $tclsh tests/all.tcl
suite synth $tclsh tests/synth_check.tcl

puts "unit tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $broken > 0}]
