# Runs every tests/*.test in its own tclsh, prints each file's output, then the listed misses
# (tests under the knownMiss constraint: they stay in, skipped, and do not fail the run) and a
# last line "N passed, N failed". Exit status 1 on any failure, or when a file ends without its
# tcltest summary (a crash counts as a failure).
#   tclsh tests/all.tcl

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}
foreach f [lsort [glob -directory $here *.test]] {
    set name [file tail $f]
    if {[catch {exec [info nameofexecutable] $f -verbose {body error skip} 2>@1} out]} {
        # tcltest exits 0 even with failures; a non-zero exit is a crash or an error
        append out "\n$name: exited with an error"
    }
    puts $out
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
             $out -> total p skip fail]} {
        incr passed $p
        incr failed $fail
        if {[string match "*exited with an error" $out]} { incr failed }
    } else {
        puts "$name: no tcltest summary"
        incr failed
    }
    foreach {- t} [regexp -all -line -inline {^\+\+\+\+ (\S+) SKIPPED: knownMiss} $out] {
        lappend misses "$name $t"
    }
}
puts ""
foreach m $misses { puts "listed miss (skipped, known to fail): $m" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
