if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/wall_times.tcl build/signoff/NAME"
    exit 1
}
set top [string trimright [lindex $argv 0] /]

# RUN FOLDERS
# A run lasts from the command line that signoff writes at its start to the last write of its log.
set runs {}
foreach dir [lsort [glob -nocomplain -types d -directory $top spec/*/*]] {
    set logs [lmap n {run.log command.log} {
        expr {[file isfile [file join $dir $n]] ? [file join $dir $n] : [continue]}
    }]
    set starts [lmap n {run.log.cmd command.log.cmd run.sp} {
        expr {[file isfile [file join $dir $n]] ? [file join $dir $n] : [continue]}
    }]
    if {[llength $logs] == 0 || [llength $starts] == 0} continue
    set t0 [tcl::mathfunc::min {*}[lmap f $starts {file mtime $f}]]
    set name [string range $dir [string length $top]+1 end]
    lappend runs $name [expr {[file mtime [lindex $logs 0]] - $t0}]
}
if {[llength $runs] == 0} {
    puts stderr "wall_times: no bench run under $top"
    exit 1
}

set total 0
dict for {name seconds} $runs {
    puts [format "wall time %-45s %7d s" $name $seconds]
    incr total $seconds
}
puts [format "wall time, sum over %d bench runs: %d s (runs overlap: the run's own wall time is shorter)" \
          [dict size $runs] $total]
