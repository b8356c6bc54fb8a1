namespace eval modelparams {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # SIMULATION SETTINGS
    # rshunt: 1 Tohm from every node lets the operating point solve the capacitor-only nodes.
    # The residue decks run at reltol 1e-3: against 1e-4 their residues moved by 0.2 mV in common
    # and the gain by 20 ppm, in 60 % of the time.
    variable options "method=gear reltol=1e-4 rshunt=1e12"
    variable residue_options "method=gear reltol=1e-3 rshunt=1e12"
    variable jobs 4
    variable deck_timeout 1200      ;# seconds
    variable edge 0.2               ;# control source edges (ns), squared by kit inverters

    # RESIDUE DECKS (ns)
    # Pair P tracks each held input for one phase and amplifies it with decision D after it,
    # while the other pair holds and then samples the residue, as in the converter. Phase edges
    # come every 100 ns, so the CMFB refresh lands where it does in the converter.
    variable init 100.0
    variable phase 100.0
    variable track 1                ;# tracking phases before each amplify phase
    # Each amplify phase lasts two phases with its switches held, so that a slow op-amp still
    # reaches its static residue; the converter's own settling is the model's part.
    variable amplify 2
    variable gap_edge 3.0           ;# next phase's switches close this long after the boundary
    variable early 0.5              ;# the other switches open this long after the top plates
    # held input (V) and decision of each amplify phase: the first brings the stage into its
    # periodic state and is not fitted, the second is a 1 V output step. D = 0 and D = +-1 are
    # taken at the same held inputs, and the residues before them differ, so that the fit tells
    # the D = 0 level and the held-output coupling apart.
    variable cycles {{0.25 0} {0.0 1} {0.0 0} {0.0 -1} {0.125 0} {0.25 0} {0.25 1} {-0.125 0}
        {-0.25 0} {-0.25 -1}}
    variable step_cycle 2
    variable probes {3 6 9 12 15 20 30 40 50 60 75 90 120 150}
    variable static_at 195.0        ;# residue read 5 ns before the amplify phase ends

    # LOOP DECK
    variable loop_output 0.0        ;# residue the loop is linearised around (V)
}

proc modelparams::fail {message} {
    return -code error -errorcode {MODELPARAMS} $message
}

proc modelparams::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (run this through signoff)"
    }
    return $::env($name)
}

proc modelparams::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc modelparams::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Names of the core's inner nodes: the extraction flattens xop.cmfb into xop_cmfb
proc modelparams::inner {netlist name} {
    if {[string first "xop_cmfb" [read_file $netlist]] >= 0} {
        return [string map {. _} $name]
    }
    return $name
}

# COMMON DECK TEXT

proc modelparams::header {title {options {}}} {
    if {$options eq ""} {
        set options $::modelparams::options
    }
    return "* $title, corner [env SIGNOFF_CORNER]
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
.option $options
"
}

# Supply, reference and the core's loads: bias, ladder, both comparators on the op-amp side in
# reset, and the CMFB refresh clock from a 50 ohm source through kit inverters
proc modelparams::surroundings {vdd} {
    return "
* SUPPLY AND REFERENCE
vsup vsup 0 $vdd
rsup vsup vdd 0.5
vrp vrps 0 0.85
rrp vrps refp 50
vrn vrns 0 0.35
rrn vrns refn 50

* LOADS
xbias ibn vdd 0 bias
xlad refp refn thh thl vcmo 0 refladder
xch vinp vinn outp outn selv selo thh thl cclk qh qhb vh vdd 0 comparator
xcl vinp vinn outp outn selv selo thl thh cclk ql qlb vl vdd 0 comparator
xiso selo nselo vdd 0 sg13g2_inv_1
xisv selv nselv vdd 0 sg13g2_inv_1
xicc cclk ncclk vdd 0 sg13g2_inv_1

* CMFB REFRESH
vck1 nck1s 0 dc 0 pulse($vdd 0 1n 1n 1n 47n 100n)
vck2 nck2s 0 dc $vdd pulse($vdd 0 51n 1n 1n 47n 100n)
rck1 nck1s nck1 50
rck2 nck2s nck2 50
xick1 ck1 nck1 vdd 0 sg13g2_inv_1
xick1b ck1b ck1 vdd 0 sg13g2_inv_1
xick2 ck2 nck2 vdd 0 sg13g2_inv_1
xick2b ck2b ck2 vdd 0 sg13g2_inv_1
"
}

# mdac_core with its controls on nodes of the same names
proc modelparams::core {} {
    set controls {}
    foreach pair {a b} {
        lappend controls t$pair s$pair i$pair i${pair}_b o$pair o${pair}_b f$pair f${pair}_b
        foreach d {up1 dn1 up2 dn2} {
            lappend controls $d$pair ${d}${pair}_b
        }
    }
    # the port order of mdac_core names the DAC controls upa1, dna1 ...
    set ports [lmap c $controls {regsub {^(up|dn)([12])([ab])} $c {\1\3\2}}]
    return "xdut vinp vinn refp refn refn vcmo outp outn [join $ports] ck1 ck1b ck2 ck2b ibn vdd 0 mdac_core\n"
}

# Kit inverters that square each control from a source of the inverse level n<name>
proc modelparams::drivers {} {
    set text {}
    foreach pair {a b} {
        foreach c {t s i o f up1 dn1 up2 dn2} {
            set name [regsub {^(up|dn)([12])$} $c "\\1${pair}\\2"]
            if {$name eq $c} { set name $c$pair }
            append text "xi$name $name n$name vdd 0 sg13g2_inv_1\n"
            if {$c ni {t s}} {
                append text "xi${name}_b ${name}_b $name vdd 0 sg13g2_inv_1\n"
            }
        }
    }
    return $text
}

# RESIDUE DECK

# Phases of pair P's run: {start end on} with on the list of closed switches (pair letter last)
proc modelparams::residue_phases {pair} {
    variable init
    variable phase
    variable cycles
    set other [expr {$pair eq "a" ? "b" : "a"}]
    set phases [list [list 0.0 $init [list t$other s$other o$other f$other]]]
    set t $init
    foreach cycle $cycles {
        lassign $cycle vin d
        for {set k 0} {$k < $::modelparams::track} {incr k} {
            lappend phases [list $t [expr {$t + $phase}] [list t$pair i$pair s$other o$other f$other]]
            set t [expr {$t + $phase}]
        }
        switch -- $d {
            1  { set dac [list up${pair}1 up${pair}2] }
            0  { set dac [list up${pair}1 dn${pair}2] }
            -1 { set dac [list dn${pair}1 dn${pair}2] }
        }
        set length [expr {$::modelparams::amplify * $phase}]
        lappend phases [list $t [expr {$t + $length}] [list s$pair f$pair {*}$dac t$other o$other f$other]]
        set t [expr {$t + $length}]
    }
    return $phases
}

# Inverse-level PWL of one control: on from 3 ns after its phase starts (13 ns in the first,
# after the boost capacitors charged) to its phase end, the top plates first
proc modelparams::control_pwl {name phases vdd} {
    variable gap_edge
    variable early
    variable edge
    set points [list 0 $vdd]
    set last [lindex $phases end 1]
    set k 0
    foreach p $phases {
        lassign $p start end on
        if {$name in $on} {
            set a [expr {$k == 0 ? 13.0 : $start + $gap_edge}]
            set b [expr {[string index $name 0] eq "t" ? $end : $end + $early}]
            lappend points [format %.3fn $a] $vdd [format %.3fn [expr {$a + $edge}]] 0
            if {$end < $last} {
                lappend points [format %.3fn $b] 0 [format %.3fn [expr {$b + $edge}]] $vdd
            }
        }
        incr k
    }
    return "vn$name n$name 0 pwl([join $points])"
}

# Held inputs: each changes 10 ns into the amplify phase before its own tracking phase
proc modelparams::vin_pwl {} {
    variable init
    variable phase
    variable cycles
    set v0 [lindex $cycles 0 0]
    set plus [list 0 [expr {0.6 + $v0 / 2}]]
    set minus [list 0 [expr {0.6 - $v0 / 2}]]
    set t $init
    set last $v0
    foreach cycle [lrange $cycles 1 end] {
        set t [expr {$t + ($::modelparams::track + $::modelparams::amplify) * $phase}]
        set vin [lindex $cycle 0]
        set a [expr {$t - $::modelparams::amplify * $phase + 10.0}]
        lappend plus [format %.3fn $a] [expr {0.6 + $last / 2}] [format %.3fn [expr {$a + 1}]] [expr {0.6 + $vin / 2}]
        lappend minus [format %.3fn $a] [expr {0.6 - $last / 2}] [format %.3fn [expr {$a + 1}]] [expr {0.6 - $vin / 2}]
        set last $vin
    }
    return [list $plus $minus]
}

proc modelparams::residue_deck {pair} {
    variable init
    variable phase
    variable cycles
    variable step_cycle
    variable probes
    variable static_at
    set vdd [env SIGNOFF_VDD]
    set netlist [env SIGNOFF_NETLIST]
    set cmfb xdut.[inner $netlist xop.cmfb]
    set vbcm xdut.[inner $netlist xop.vbcm]
    set phases [residue_phases $pair]
    set stop [lindex $phases end 1]
    lassign [vin_pwl] plus minus

    set text [header "model_residue: static residue transfer of pair [string toupper $pair]" \
        $::modelparams::residue_options]
    append text [surroundings $vdd]
    append text "
* HELD INPUTS THROUGH 5 KOHM A SIDE
vip vips 0 pwl([join $plus])
vin vins 0 pwl([join $minus])
rip vips vinp 5k
rin vins vinn 5k

* CORE
[core]
* COMPARATORS: OP-AMP SIDE, IN RESET
vselo nselo 0 pulse(0 $vdd 0.5n 0.2n 0.2n 2.5n 100n)
vselv nselv 0 $vdd
vcclk ncclk 0 $vdd

* SWITCH CONTROLS
[drivers]"
    foreach pair_name {a b} {
        foreach c {t s i o f up1 dn1 up2 dn2} {
            set name [regsub {^(up|dn)([12])$} $c "\\1${pair_name}\\2"]
            if {$name eq $c} { set name $c$pair_name }
            append text [control_pwl $name $phases $vdd] \n
        }
    }
    append text "
.param cmfb0=0.3
.ic v(outp)=0.6 v(outn)=0.6 v($cmfb)={cmfb0}

.control
set num_threads=1
save $vbcm
tran 1n 2n
let vb = v($vbcm)\[0\]
alterparam cmfb0 = \$&vb
reset
save outp outn refp refn
tran 1n ${stop}n
rusage all
let vod = v(outp) - v(outn)
let vrp = v(refp) - v(refn)
"
    set k 0
    foreach cycle $cycles {
        incr k
        set start [expr {$init + (($::modelparams::track + $::modelparams::amplify) * $k
            - $::modelparams::amplify) * $phase}]
        set names [list r$k vref$k]
        append text "let r$k = 1e9\nmeas tran r$k find vod at=[expr {$start + $static_at}]n\n"
        append text "let vref$k = 1e9\nmeas tran vref$k find vrp at=[expr {$start + $static_at}]n\n"
        if {$k == $step_cycle} {
            foreach p $probes {
                append text "let p$p = 1e9\nmeas tran p$p find vod at=[expr {$start + $p}]n\n"
                lappend names p$p
            }
        }
        foreach n $names {
            append text "if $n > 1e8\n  echo \"model_residue: measure $n failed\"\n  quit 1\nend\n"
            append text "echo \"$n = \$&$n\"\n"
        }
    }
    append text "echo \"deck_done\"\n.endc\n.end\n"
    return $text
}

# LOOP AND NOISE DECK

# The core in amplify (pair A, D = 0; pair B samples), its capacitor-only nodes held near their
# levels through 1 MH chokes: the summing nodes by a servo from the outputs, the CMFB node by one
# from the output common mode, every boosted gate that is on at its side plus 0.8 VDD. The servo
# is open at 1 kHz and above, so the AC loop is the circuit's own.
proc modelparams::loop_deck {} {
    variable loop_output
    set vdd [env SIGNOFF_VDD]
    set netlist [env SIGNOFF_NETLIST]
    set cmfb xdut.[inner $netlist xop.cmfb]
    set vbcm xdut.[inner $netlist xop.vbcm]
    set od $loop_output
    set outp [expr {0.6 + $od / 2}]
    set outn [expr {0.6 - $od / 2}]
    set boost [expr {0.8 * $vdd}]

    set text [header "model_loop: MDAC loop gain, crossover and noise in amplify"]
    append text [surroundings $vdd]
    append text "
* INPUTS THROUGH 5 KOHM A SIDE
vip vips 0 0.6
vin vins 0 0.6
rip vips vinp 5k
rin vins vinn 5k

* CORE
[core]
* COMPARATORS: OP-AMP SIDE, IN RESET
vselo nselo 0 0
vselv nselv 0 $vdd
vcclk ncclk 0 $vdd

* SWITCH CONTROLS: state 1, pair A amplifies with D = 0 and pair B samples the output
[drivers]"
    # closed switches of each state: 1 amplify A, 2 pair A tracks while B holds
    set closed1 {sa fa up1a dn2a tb ob fb}
    set closed2 {ta ia sb ob fb}
    foreach pair_name {a b} {
        foreach c {t s i o f up1 dn1 up2 dn2} {
            set name [regsub {^(up|dn)([12])$} $c "\\1${pair_name}\\2"]
            if {$name eq $c} { set name $c$pair_name }
            set level [expr {[regsub {^(up|dn)(.)(.)$} $name {\1\3\2}] in $closed1 ? 0 : $vdd}]
            append text "vn$name n$name 0 dc $level\n"
        }
    }
    # boosted gates: name, side node level in state 1 and 2 (0 = off)
    set gates [list \
        gfap [list [expr {$outp + $boost}] 0] gfan [list [expr {$outn + $boost}] 0] \
        goap {0 0} goan {0 0} \
        gfbp [list [expr {$outp + $boost}] [expr {$outp + $boost}]] \
        gfbn [list [expr {$outn + $boost}] [expr {$outn + $boost}]] \
        gobp [list [expr {$outp + $boost}] [expr {$outp + $boost}]] \
        gobn [list [expr {$outn + $boost}] [expr {$outn + $boost}]] \
        giap [list 0 [expr {0.6 + $boost}]] gian [list 0 [expr {0.6 + $boost}]] \
        xch.xswop.g [list [expr {$outp + $boost}] [expr {$outp + $boost}]] \
        xch.xswon.g [list [expr {$outn + $boost}] [expr {$outn + $boost}]] \
        xcl.xswop.g [list [expr {$outp + $boost}] [expr {$outp + $boost}]] \
        xcl.xswon.g [list [expr {$outn + $boost}] [expr {$outn + $boost}]]]
    append text "\n* DC PATHS: 1 MH chokes\n"
    append text "lsp xdut.sip nsp 1meg\nesp nsp nxp outn outp 0.5\nvxp nxp 0 dc 0.35\n"
    append text "lsn xdut.sin nsn 1meg\nesn nsn nxn outp outn 0.5\nvxn nxn 0 dc 0.35\n"
    append text "lcm $cmfb ncm 1meg\necm1 ncm ncm1 outp 0 0.5\necm2 ncm1 nzc outn 0 0.5\nvzc nzc 0 dc 0\n"
    set k 0
    foreach {gate levels} $gates {
        incr k
        set node [expr {[string match x* $gate] ? $gate : "xdut.$gate"}]
        append text "lg$k $node ng$k 1meg\nvg$k ng$k 0 dc [lindex $levels 0]\n"
    }
    append text "
* AC FORCING: 1 F when in use, 1 aF otherwise
cfsp xdut.sip fsp 1e-18
cfsn xdut.sin fsn 1e-18
vfsp fsp 0 dc 0 ac 0.5
vfsn fsn 0 dc 0 ac 0.5 180
cfop outp fop 1e-18
cfon outn fon 1e-18
vfop fop 0 dc 0 ac 0.5
vfon fon 0 dc 0 ac 0.5 180

* SAMPLED CHARGE PROBE: top plate minus the capacitance-weighted bottoms, p side minus n side
ekt1 nkt1 0 xdut.tap xdut.tan 1
ekt2 nkt2 nkt1 xdut.b1an xdut.b1ap 0.25
ekt3 nkt3 nkt2 xdut.b2an xdut.b2ap 0.25
ekt4 nkt4 nkt3 xdut.bfan xdut.bfap 0.5

* NOISE INPUT: a source of its own, only the output noise is used
vnz nz 0 dc 0 ac 1
rnz nz 0 1k

.control
set num_threads=1
* servo targets: summing nodes at VCMI, output diff $od V, CMFB node at its refresh level (vbcm)
* and then where the output CM is VCMO
let x = 0.35 + $od / 2
let y = 0.35 - $od / 2
alter vxp dc = x
alter vxn dc = y
op
let z = v($vbcm) - 0.6
alter vzc dc = z
op
let z = v($cmfb) - 0.6
alter vzc dc = z
op
let od = v(outp) - v(outn)
let oc = (v(outp) + v(outn)) / 2
let sm = (v(xdut.sip) + v(xdut.sin)) / 2
echo \"op: output diff \$&od cm \$&oc, summing nodes \$&sm\"
if (abs(od - $od) > 0.01) or (abs(oc - 0.6) > 0.01) or (abs(sm - 0.35) > 0.01)
  echo \"model_loop: operating point off\"
  quit 1
end

alter cfsp = 1
alter cfsn = 1
ac dec 20 1k 3g
let av = (v(outp) - v(outn)) / (v(xdut.sip) - v(xdut.sin))
set pav = \$curplot
alter cfsp = 1e-18
alter cfsn = 1e-18
alter cfop = 1
alter cfon = 1
ac dec 20 1k 3g
let bv = (v(xdut.sip) - v(xdut.sin)) / (v(outp) - v(outn))
alter cfop = 1e-18
alter cfon = 1e-18
let f = real(frequency)
let ld = -{\$pav}.av * bv
let ldm = abs(ld)
let ldp = cph(ld) * 180 / pi
let nf = length(f)
let fc = 0
let pm = 0
let j = 1
while j < nf
  if (fc = 0) and (ldm\[j\] < 1) and (ldm\[j-1\] >= 1)
    let w = ln(ldm\[j-1\]) / (ln(ldm\[j-1\]) - ln(ldm\[j\]))
    let fc = exp(ln(f\[j-1\]) + w * (ln(f\[j\]) - ln(f\[j-1\])))
    let pm = 180 + ldp\[j-1\] + w * (ldp\[j\] - ldp\[j-1\])
  end
  let j = j + 1
end
if fc = 0
  echo \"model_loop: no crossover found\"
  quit 1
end
while pm > 180
  let pm = pm - 360
end
while pm <= -180
  let pm = pm + 360
end
let fcm = fc / 1e6
let gdb = 20 * log10(ldm\[0\])
echo \"crossover_mhz = \$&fcm\"
echo \"phase_margin_deg = \$&pm\"
echo \"loop_gain_db = \$&gdb\"

* closed-loop output noise in amplify, default solver (KLU breaks .noise)
noise v(outp, outn) vnz dec 10 1k 10g
let opamp_uv = onoise_total * 1e6
echo \"opamp_out_uv = \$&opamp_uv\"
destroy all

* state 2: pair A tracks (bottoms on VIN, tops on VCMI), pair B holds around the op-amp
alter vnsa dc = $vdd
alter vnfa dc = $vdd
alter vnupa1 dc = $vdd
alter vndna2 dc = $vdd
alter vntb dc = $vdd
alter vnta dc = 0
alter vnia dc = 0
alter vnsb dc = 0
"
    set k 0
    foreach {gate levels} $gates {
        incr k
        if {[lindex $levels 0] != [lindex $levels 1]} {
            append text "alter vg$k dc = [lindex $levels 1]\n"
        }
    }
    append text "op
let sm = (v(xdut.sip) + v(xdut.sin)) / 2
if abs(sm - 0.35) > 0.01
  echo \"model_loop: tracking operating point off\"
  quit 1
end
* sampled noise: the top-plate charge of pair A over its capacitance, differential
noise v(nkt4) vnz dec 10 1k 10g
let ktc_uv = onoise_total * 1e6
echo \"ktc_uv = \$&ktc_uv\"
destroy all

* output swing: the servo asks pair B's hold loop for +-1.5 V and the op-amp stops at its limit
let sw = vector(2)
let k = 0
foreach target 1.5 -1.5
  let x = 0.35 + \$target / 2
  let y = 0.35 - \$target / 2
  alter vxp dc = x
  alter vxn dc = y
  op
  let sw\[k\] = abs(v(outp) - v(outn))
  destroy all
  let k = k + 1
end
let swing_v = vecmin(sw)
echo \"swing_v = \$&swing_v\"
rusage all
echo \"deck_done\"
.endc
.end
"
    return $text
}

# COMPARATOR AND GAP DECK

# Trip points of both comparators by successive approximation, as the offset bench does, with
# nominal devices
proc modelparams::comparator_deck {} {
    set vdd [env SIGNOFF_VDD]
    set h $vdd
    set text [header "model_comparator: comparator trip points"]
    append text "
* SUPPLY AND REFERENCE
vsup vdd0 0 $vdd
rsup vdd0 vdd 0.5
vrefp rp0 0 0.85
rrefp rp0 refp 50
vrefn rn0 0 0.35
rrefn rn0 refn 50
xlad refp refn thh thl vcmo 0 refladder

* INPUTS THROUGH 5 KOHM A SIDE
vihp ihp0 0 0.6625
rihp ihp0 vinph 5k
vihn ihn0 0 0.5375
rihn ihn0 vinnh 5k
vilp ilp0 0 0.5375
rilp ilp0 vinpl 5k
viln iln0 0 0.6625
riln iln0 vinnl 5k
vop op0 0 0.6
rop op0 outp 1k
ron op0 outn 1k

* MUX AND STROBE: VIN side until just before the strobe, as clockgen's early edge
vsel sel0 0 pwl(0 0 1n 0 1.1n $h 10.8n $h 10.9n 0)
vselo selo0 0 pwl(0 $h 1n $h 1.1n 0)
xbsel selvn sel0 vdd 0 sg13g2_inv_1
xbsel2 selv selvn vdd 0 sg13g2_inv_4
xbselo selon selo0 vdd 0 sg13g2_inv_1
xbselo2 selo selon vdd 0 sg13g2_inv_4
vclk clk0 0 pulse(0 $h 10.5n 1n 1n 49n 100n)
rclk clk0 clk1 50
xbclk clkn clk1 vdd 0 sg13g2_inv_1
xbclk2 clk clkn vdd 0 sg13g2_inv_4

* COMPARATORS AND THEIR LOADS
xhi vinph vinnh outp outn selv selo thh thl clk qh qbh vh vdd 0 comparator
xlo vinpl vinnl outp outn selv selo thl thh clk ql qbl vl vdd 0 comparator
xlqh lqh qh vdd 0 sg13g2_inv_1
xlqbh lqbh qbh vdd 0 sg13g2_inv_1
xlvh lvh vh vdd 0 sg13g2_inv_1
xlql lql ql vdd 0 sg13g2_inv_1
xlqbl lqbl qbl vdd 0 sg13g2_inv_1
xlvl lvl vl vdd 0 sg13g2_inv_1

.control
set num_threads=1
let loh = 0.125 - 0.128
let hih = 0.125 + 0.128
let lol = -0.125 - 0.128
let hil = -0.125 + 0.128
let k = 0
while k lt 10
  let mh = (loh + hih) / 2
  let ml = (lol + hil) / 2
  let a = 0.6 + mh / 2
  alter vihp dc = a
  let a = 0.6 - mh / 2
  alter vihn dc = a
  let a = 0.6 + ml / 2
  alter vilp dc = a
  let a = 0.6 - ml / 2
  alter viln dc = a
  tran 0.1n 13n
  let n = length(time) - 1
  if v(qh)\[n\] gt [expr {$h / 2}]
    let hih = mh
  else
    let loh = mh
  end
  if v(ql)\[n\] gt [expr {$h / 2}]
    let hil = ml
  else
    let lol = ml
  end
  destroy all
  let k = k + 1
end
let pos = ((loh + hih) / 2 - 0.125) * 1000
let neg = ((lol + hil) / 2 + 0.125) * 1000
echo \"offset_hi_mv = \$&pos\"
echo \"offset_lo_mv = \$&neg\"
rusage all
echo \"deck_done\"
.endc
.end
"
    return $text
}

# Clockgen's gap: the time from each rising clock edge at which the amplifying pair's switches
# open and close again
proc modelparams::gap_deck {} {
    set vdd [env SIGNOFF_VDD]
    set h $vdd
    set text [header "model_gap: the gap of the phase edges"]
    append text "
vsup vdd0 0 $vdd
rsup vdd0 vdd 0.5

* CLOCKGEN: pair A amplifies every phase (trk low, sel high); 10 MHz clock through 50 ohm
vgck gck0 0 pulse(0 $h 20n 1n 1n 49n 100n)
rgck gck0 gck 50
vtrk trk 0 0
vsl sl 0 $h
vms ms 0 0
xcg gck trk sl ms ta sa ia ia_b oa oa_b fa fa_b ampa tb sb ib ib_b ob ob_b fb fb_b ampb
+ cstb capw gselv gselo ck1 ck1b ck2 ck2b vdd 0 clockgen
* loads: the summing-node switch gates of one side (16 um of gate) and a boost circuit's input
xlsa1 lsa1 sa vdd 0 sg13g2_inv_4
xlsa2 lsa2 sa vdd 0 sg13g2_inv_4
xlfa lfa fa vdd 0 sg13g2_inv_4

.control
set num_threads=1
tran 0.05n 260n
let topen = 1e9
let tclose = 1e9
meas tran topen when v(sa)=[expr {$h / 2}] fall=1 from=215n
meas tran tclose when v(sa)=[expr {$h / 2}] rise=1 from=215n
if (topen > 1e8) or (tclose > 1e8)
  echo \"model_comparator: the gap was not found\"
  quit 1
end
let gap = (tclose - topen) * 1e9
let open_delay = (topen - 220.5n) * 1e9
echo \"gap_ns = \$&gap\"
echo \"open_delay_ns = \$&open_delay\"
rusage all
echo \"deck_done\"
.endc
.end
"
    return $text
}

# RUNNING

proc modelparams::on_output {name channel log} {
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
        incr running -1
    }
}

proc modelparams::on_timeout {name channel} {
    variable status
    catch {exec kill [pid $channel]}
    dict set status $name timeout
}

# Runs the decks {name text} in their own folders under DIR, at most `jobs` at once
proc modelparams::run_decks {dir decks} {
    variable jobs
    variable deck_timeout
    variable running 0
    variable status {}
    set timers {}
    set queue [dict keys $decks]
    while {[llength $queue] || $running > 0} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue name]
            set folder [file join $dir $name]
            file mkdir $folder
            write_file [file join $folder run.sp] [dict get $decks $name]
            set here [pwd]
            cd $folder
            # bash's times gives the deck's CPU time (user and system of its children)
            set channel [open "|bash -c {ngspice -b run.sp 2>&1; status=\$?; echo deck_times; times; exit \$status}" r]
            cd $here
            set log [open [file join $folder run.log] w]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list modelparams::on_output $name $channel $log]
            lappend timers [after [expr {$deck_timeout * 1000}] [list modelparams::on_timeout $name $channel]]
            incr running
        }
        set wake [after 2000 {set modelparams::running $modelparams::running}]
        vwait modelparams::running
        after cancel $wake
    }
    foreach timer $timers {
        after cancel $timer
    }
    set failed {}
    dict for {name code} $status {
        if {$code ne "0"} {
            lappend failed "$name ($code)"
        }
    }
    if {[llength $failed]} {
        fail "parameter decks failed: [join $failed {, }] (logs in $dir)"
    }
}

# PARSING

# Figures "name = number" of a deck log; every name in WANT must be there exactly once, and the
# log must end its control block (deck_done)
proc modelparams::figures {text want {source log}} {
    set values {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "deck_done"} {
            set done 1
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            continue
        }
        if {$name ni $want} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            fail "$source: $name is not a number: '$value'"
        }
        if {[dict exists $values $name]} {
            fail "$source: $name printed twice"
        }
        dict set values $name $value
    }
    foreach name $want {
        if {![dict exists $values $name]} {
            fail "$source: no figure $name"
        }
    }
    if {!$done} {
        fail "$source: the deck did not finish its control block"
    }
    return $values
}

# CPU seconds of a deck: user plus system time of its children, from bash's times after it
proc modelparams::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    set k [lsearch -exact $lines deck_times]
    if {$k < 0 || ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [string trim [lindex $lines $k+2]] \
            -> um us sm ss]} {
        fail "no CPU time after the deck"
    }
    return [expr {60.0 * $um + $us + 60.0 * $sm + $ss}]
}

# FITS

# Slew rate (V/us) of the step: the steepest stretch between two probes {time_ns value}
proc modelparams::step_slope {probes} {
    if {[llength $probes] < 2} {
        fail "step slope: [llength $probes] probes, at least 2 needed"
    }
    set slope 0.0
    foreach a [lrange $probes 0 end-1] b [lrange $probes 1 end] {
        lassign $a ta va
        lassign $b tb vb
        if {$tb <= $ta} {
            fail "step slope: probe times not rising ($ta, $tb ns)"
        }
        set slope [expr {max($slope, abs($vb - $va) / ($tb - $ta) * 1e3)}]
    }
    return $slope
}

# Least squares of the residue deck:
#     r = G vin - D dac + c0 + delta [D = 0] + c2 y^2 + c3 y^3 + kappa (held - r)
# with the nominal output y = 2 vin - D vref. delta is the D = 0 level (one Cs half on REFP and
# the other on REFN); kappa couples the output that the op-amp held while the pair sampled
# (the previous residue here) into the residue. POINTS: {vin D r held}.
# Returns {G dac c0 delta c2 c3 kappa rms}.
proc modelparams::fit_residue {points} {
    if {[llength $points] < 8} {
        fail "residue fit: [llength $points] points, at least 8 needed"
    }
    set rows {}
    set rhs {}
    foreach p $points {
        lassign $p vin d r held
        set y [expr {2.0 * $vin - $d * 0.5}]
        lappend rows [list $vin [expr {-$d}] 1.0 [expr {$d == 0 ? 1.0 : 0.0}] [expr {$y * $y}] \
            [expr {$y * $y * $y}] [expr {$held - $r}]]
        lappend rhs $r
    }
    set x [least_squares $rows $rhs]
    set ss 0.0
    foreach row $rows r $rhs {
        set e $r
        foreach a $row c $x { set e [expr {$e - $a * $c}] }
        set ss [expr {$ss + $e * $e}]
    }
    return [list {*}$x [expr {sqrt($ss / [llength $rows])}]]
}

# Normal equations solved by Gauss-Jordan with partial pivoting
proc modelparams::least_squares {rows rhs} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows b $rhs {
        for {set i 0} {$i < $n} {incr i} {
            set ai [lindex $row $i]
            for {set j 0} {$j < $n} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + $ai * [lindex $row $j]}]
            }
            set m($i,$n) [expr {$m($i,$n) + $ai * $b}]
        }
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs($m($r,$c)) > abs($m($p,$c))} { set p $r }
        }
        if {abs($m($p,$c)) < 1e-30} {
            fail "least squares: singular system"
        }
        for {set j 0} {$j <= $n} {incr j} {
            set t $m($c,$j); set m($c,$j) $m($p,$j); set m($p,$j) $t
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {$m($r,$c) / $m($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} {
                set m($r,$j) [expr {$m($r,$j) - $f * $m($c,$j)}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {$m($i,$n) / $m($i,$i)}]
    }
    return $x
}

# PARAMETERS

# Parameter file text from {name value deck} entries
proc modelparams::params_text {entries} {
    set lines {}
    foreach e $entries {
        lassign $e name value deck
        lappend lines [format "%-18s %-14s # %s" $name $value $deck]
    }
    return "[join $lines \n]\n"
}

# Reads a parameter file: {name value ...}; a garbled line fails
proc modelparams::read_params {path} {
    set values {}
    set lineno 0
    foreach line [split [read_file $path] \n] {
        incr lineno
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            fail "[file tail $path]:$lineno: garbled parameter line '$line'"
        }
        dict set values {*}$fields
    }
    return $values
}

# Runs the parameter decks of the present corner in DIR and writes DIR/model.params.
# Returns {path entries cpu} with entries {name value deck} and cpu {deck seconds}.
proc modelparams::run {dir} {
    variable cycles
    variable step_cycle
    variable probes
    file mkdir $dir
    set decks [dict create \
        model_residue_a [residue_deck a] model_residue_b [residue_deck b] \
        model_loop [loop_deck] model_comparator [comparator_deck] model_gap [gap_deck]]
    run_decks $dir $decks

    set logs {}
    set cpu {}
    foreach name [dict keys $decks] {
        dict set logs $name [read_file [file join $dir $name run.log]]
        dict set cpu $name [cpu_seconds [dict get $logs $name]]
    }

    # residue decks
    set entries {}
    foreach pair {a b} {
        set deck model_residue_$pair
        set want {}
        for {set k 1} {$k <= [llength $cycles]} {incr k} {
            lappend want r$k vref$k
        }
        foreach p $probes { lappend want p$p }
        set f [figures [dict get $logs $deck] $want $deck]
        set points {}
        set vrefs {}
        set k 0
        foreach cycle $cycles {
            incr k
            if {$k > 1} {
                lappend points [list {*}$cycle [dict get $f r$k] [dict get $f r[expr {$k - 1}]]]
            }
            lappend vrefs [dict get $f vref$k]
        }
        lassign [fit_residue $points] gain dac c0 delta c2 c3 kappa rms
        puts [format "%s: G %.6f, DAC step %.6f V, c0 %.3f mV, D = 0 level %.3f mV, c2 %.5f /V, c3 %.5f /V^2, held-output coupling %.3f %%, fit rms %.1f uV" \
            $deck $gain $dac [expr {$c0 * 1e3}] [expr {$delta * 1e3}] $c2 $c3 [expr {$kappa * 100}] [expr {$rms * 1e6}]]
        lappend entries [list gain_$pair [format %.6f $gain] $deck] \
            [list dac_$pair [format %.6f $dac] $deck] \
            [list delta_$pair [format %.4e $delta] $deck] \
            [list kappa_$pair [format %.4e $kappa] $deck] \
            [list resid_${pair}_c0 [format %.4e $c0] $deck] \
            [list resid_${pair}_c2 [format %.4e $c2] $deck] \
            [list resid_${pair}_c3 [format %.4e $c3] $deck]
        if {$pair eq "a"} {
            set sum 0.0
            foreach v $vrefs { set sum [expr {$sum + $v}] }
            set vref [expr {$sum / [llength $vrefs]}]
            set slope [step_slope [lmap p $probes {list $p [dict get $f p$p]}]]
            set final [dict get $f r$step_cycle]
            set trace {}
            foreach p $probes {
                lappend trace [format "%s ns %.3f mV" $p [expr {([dict get $f p$p] - $final) * 1e3}]]
            }
            puts "$deck: 1 V step, residue minus its value at 195 ns: [join $trace {, }]"
            set step_error [expr {abs([dict get $f p75] - $final) * 1e3}]
        }
    }
    lappend entries [list vref [format %.6f $vref] model_residue_a]
    lappend entries [list slew_v_per_us [format %.3f $slope] model_residue_a]

    set f [figures [dict get $logs model_loop] {crossover_mhz phase_margin_deg loop_gain_db opamp_out_uv ktc_uv swing_v} model_loop]
    set gain_a [lindex [lsearch -index 0 -inline $entries gain_a] 1]
    set noise [expr {sqrt([dict get $f ktc_uv] ** 2 + ([dict get $f opamp_out_uv] / $gain_a) ** 2)}]
    puts [format "model_loop: crossover %.2f MHz, phase margin %.2f deg, loop gain %.1f dB; noise (an estimate from .noise, transient devices are silent): kT/C %.1f uV, op-amp output %.1f uV, per sample referred to the stage input %.1f uV rms" \
        [dict get $f crossover_mhz] [dict get $f phase_margin_deg] [dict get $f loop_gain_db] \
        [dict get $f ktc_uv] [dict get $f opamp_out_uv] $noise]
    lappend entries [list crossover_mhz [format %.3f [dict get $f crossover_mhz]] model_loop] \
        [list phase_margin_deg [format %.3f [dict get $f phase_margin_deg]] model_loop] \
        [list noise_uv [format %.2f $noise] model_loop] \
        [list swing_v [format %.4f [dict get $f swing_v]] model_loop]

    set f [figures [dict get $logs model_comparator] {offset_hi_mv offset_lo_mv} model_comparator]
    lappend entries [list offset_hi_mv [format %.3f [dict get $f offset_hi_mv]] model_comparator] \
        [list offset_lo_mv [format %.3f [dict get $f offset_lo_mv]] model_comparator]
    set f [figures [dict get $logs model_gap] {gap_ns} model_gap]
    lappend entries [list gap_ns [format %.3f [dict get $f gap_ns]] model_gap]

    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
    lappend entries [list seed $seed "the run's fixed seed"]

    set path [file join $dir model.params]
    write_file $path [params_text $entries]
    return [list $path $entries $cpu $step_error]
}

# The parameter file of the present corner, from the decks run in DIR (for the convert bench)
proc modelparams::parameter_file {dir} {
    return [lindex [run $dir] 0]
}
