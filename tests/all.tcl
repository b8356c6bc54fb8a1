set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}
foreach f [lsort [glob -directory $here *.test]] {
    set name [file tail $f]
    if {[catch {exec [info nameofexecutable] $f -verbose {body error skip} 2>@1} out]} {
        # tcltest exits 0 on failed tests, so this is a crash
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
