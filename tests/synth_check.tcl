set top [file dirname [file dirname [file normalize [info script]]]]
cd $top
if {![info exists ::env(TMPDIR)]} { set ::env(TMPDIR) /tmp }
file mkdir build/unit

# TOPS
# Generic gates only, because the mapped netlist belongs to the flow.
set tops {
    sequencer  {rtl/sequencer.sv}
    recombine  {rtl/recombine.sv}
    adc_logic  {rtl/sequencer.sv rtl/recombine.sv rtl/adc_logic.sv}
}

set passed 0
set failed 0
dict for {name sources} $tops {
    set log build/unit/synth_$name.log
    # Bound Yosys by a timeout, so that a hung read cannot stop the suite.
    set status [catch {exec timeout 300 yosys -p "read_slang $sources; synth -top $name -noabc; stat" \
                           >$log 2>@1}]
    set text ""
    if {[file readable $log]} {
        set fh [open $log r]; set text [read $fh]; close $fh
    }
    if {!$status && [regexp -line {^ +[0-9]+ cells$} $text]} {
        puts "synth $name: ok"
        incr passed
    } else {
        puts "synth $name: FAILED ($log)"
        incr failed
    }
}
puts "synth: $passed passed, $failed failed"
exit [expr {$failed > 0}]
