# Bench prescaler: the divider in lock at 1.2 GHz

source [file join [pwd] benches osclib.tcl]
source [file join [pwd] benches cputime.tcl]

namespace eval ::div {
    variable root [pwd]
    variable dir $::env(SIGNOFF_DIR)
    variable vdd [osc_vdd]
    variable level [expr {$vdd / 2.0}]
    # The counters have no reset and enter their sequence within 17 prescaler cycles of the
    # ring's start, so the first 24 pout periods after it are not judged. The ring starts
    # up to 30 ns late at ss and ss_cold, and pout and fb can pass a rail before it runs.
    variable entry_cycles 24
    # Prescaler cycles judged for each swallow value
    variable judged_cycles 250
    # Prescaler cycles of slack at the end of each deck and of each swallow value's span in
    # the lock deck. The trim deck gives the ring's frequency in the lock deck's own netlist
    # within about 0.5 % (trim), 1.3 cycles over 250. A late start is held by start_allow.
    variable spare 4
    # The trim deck: the ring's start is allowed this long, then 160 or 400 VCO periods
    variable trim_start 45e-9
    # A divider deck's ring may start later than the trim deck's (note at ring_freq): its
    # length allows a start at 30 ns at least
    variable start_allow 30e-9
    variable trim_tol 0.004
    # Each swallow value's frequency, over its judged cycles, must lie this close to 1.2 GHz
    variable lock_tol 0.01
    # The TSPC stages' internal nodes float at DC for one clock level, and the operating
    # point then needs gmin and source stepping that took minutes or failed. A 1 TOhm shunt
    # on every node gives them a path: 1.8 pA at most and a 10 ms time constant on 10 fF.
    variable rshunt ".option rshunt=1e12"
    # The quadrature tail, in VCO periods. Device bypass jitters the ring's period by about
    # 0.3 % a cycle, which the phase spacing would read as error, so the S = 0 deck runs on
    # with bypass off for a settle, the 60 periods that are judged, and an end margin.
    variable tail_settle 16
    variable tail_periods 60
    variable tail_end 8
    # The filters' bypass stays closed through every divider deck. Released at 40 ns, the
    # switches' charge moved each deck's ring by a different step, and a mismatch sample's
    # lock deck ran 0.51 % from its trim deck (clean-clone CI run of 80e6173, tt sample 1); the divider's
    # figures do not depend on the filters, whose DC point is the same either way.
    # Operating points of bias and the vco, by {band vint dvprop}
    variable points [dict create]
    # The ring, over the first 56 judged periods of the first swallow value, must run this
    # close to the trim deck's frequency
    variable start_tol 0.005
    # The lock deck's program changes, in VCO periods after hold rises. Under hold pout runs
    # at 3 or 4 periods, so load is high at the change and the new program is loaded at
    # least twice before the release.
    variable hold_change 8
    variable hold_release 16
    # A mismatch sample's run (SIGNOFF_SEED set) serves only the rows that judge samples
    variable sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
    # Decks' rising crossings, by {file modification time columns}
    variable crossings [dict create]
    variable vectors {v(ck) v(ckb) v(xdiv.pout) v(fb) v(xdiv.ph0) v(xdiv.ph1) v(xdiv.ph2) v(xdiv.ph3) v(xdiv.xpre.xmux.s1b) v(xdiv.xpre.xmux.s0b)}
    variable divider "xdiv ck p3 p2 p1 p0 s1 s0 hold fb vdd 0 divider\nCfb fb 0 5f\n"
}

proc ::div::fig {name value} { puts [format "%s = %.6g" $name $value] }
proc ::div::note {text} { puts stderr "prescaler: $text" }

interp alias {} ::div::meas {} ::osc::meas

# Read the rising crossings of vdd/2 in wrdata columns
proc ::div::rises {file cols} {
    variable level
    variable crossings
    set key [list $file [file mtime $file] $cols]
    if {[dict exists $crossings $key]} { return [dict get $crossings $key] }
    set fh [open $file]
    set names [regexp -all -inline {\S+} [gets $fh]]
    set idx {}
    foreach c $cols {
        set i [lsearch -exact -nocase $names $c]
        if {$i < 0} { close $fh; error "column $c not in $file" }
        lappend idx $i
    }
    set out [lrepeat [llength $cols] {}]
    set prev {}
    while {[gets $fh line] >= 0} {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != [llength $names]} { close $fh; error "short line in $file" }
        if {$prev ne ""} {
            set t0 [lindex $prev 0]
            set t1 [lindex $v 0]
            set j 0
            foreach i $idx {
                set a [lindex $prev $i]
                set b [lindex $v $i]
                if {$a < $level && $b >= $level} {
                    lset out $j end+1 [expr {$t0 + ($level - $a) / ($b - $a) * ($t1 - $t0)}]
                }
                incr j
            }
        }
        set prev $v
    }
    close $fh
    dict set crossings $key $out
    return $out
}

# Index of the ck rise from which the ring runs: the last one after a period over 3 T
proc ::div::start_index {ck T} {
    set i0 0
    for {set i 1} {$i < [llength $ck]} {incr i} {
        if {[lindex $ck $i] - [lindex $ck [expr {$i - 1}]] > 3.0 * $T} { set i0 $i }
    }
    return $i0
}

# Find the ck rise from which the ring runs, T taken over the last 100 periods
proc ::div::ring_start {ck} {
    if {[llength $ck] < 200} { error "too few ck edges to find the ring's start" }
    set T [expr {([lindex $ck end] - [lindex $ck end-100]) / 100.0}]
    return [lindex $ck [start_index $ck $T]]
}

# Divider periods of fb skipped after the ring's start: the entry, in whole periods
proc ::div::fb_skip {p} {
    variable entry_cycles
    return [expr {($entry_cycles + $p - 1) / $p}]
}

# Choose the clock column that a signal's periods are counted against
# A rise of pout or fb can sit within a picosecond of a ck rise, where the count of one
# period would flip on noise. Of ck and ckb, the one whose rises lie farthest from every
# judged rise of the signal is taken; the phases' own delays move pout's rise by up to
# 0.06 T from one selected phase to the next. Returns the column and that distance in T.
proc ::div::count_clock {ck ckb rises} {
    if {[llength $ck] < 200 || [llength $rises] < 4} { error "too few edges to place a signal against ck" }
    set T [expr {([lindex $ck end] - [lindex $ck end-100]) / 100.0}]
    set best ""
    foreach col {v(ck) v(ckb)} clock [list $ck $ckb] {
        set worst 1.0
        set k 0
        foreach r $rises {
            while {$k + 1 < [llength $clock] && [lindex $clock [expr {$k + 1}]] <= $r} { incr k }
            if {[lindex $clock $k] > $r} continue
            set f [expr {($r - [lindex $clock $k]) / $T}]
            set f [expr {$f - floor($f)}]
            set worst [expr {min($worst, $f, 1.0 - $f)}]
        }
        if {$best eq "" || $worst > [lindex $best 1]} { set best [list $col $worst] }
    }
    # A divider whose select moves late makes rises that no clock avoids; its periods are
    # still counted, and they come out wrong
    if {[lindex $best 1] < 0.1} { note "no clock lies 0.1 T from every rise: [lindex $best 0] at [format %.3f [lindex $best 1]] T" }
    return $best
}

# Return the deck lines of bias and the vco at band, vint and dvprop
# The bias point deck and the divider decks start with exactly these lines.
proc ::div::head {title band vint dvprop fast} {
    variable root
    set t "* $title\n.include $::osc::header\n.include $::osc::netlist\n"
    foreach cell {vco prescaler divider} { append t ".include [file join $root spice $cell.sp]\n" }
    append t "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
    append t "xbias en boost icpi icpp ivtoi idac vref vpre vdd 0 bias\nVcpi vdd icpi 0\nVcpp vdd icpp 0\n"
    append t "Vfast fast 0 $fast\nVboost boost 0 0\n"
    append t [::osc::vco_lines $band $vint $dvprop]
    return $t
}

# Solve the operating point of bias and the vco at band, vint and dvprop
# The divider decks' own operating point can end in failed dynamic gmin stepping, after
# which true gmin stepping returns a state that is no DC solution: at tt (lock deck S = 1)
# bias's enable inverter sat at 0.76 V with its input at vdd, vtoi's mirror gate at 0.85 V
# against 1.05 V, and the ring started at 3.2 GHz and was still 1.5 % fast at 390 ns. This
# deck holds no divider, solves the same cells with fast high and the ring's start state,
# and returns {node volts ...} of every node of bias and the vco for the divider decks' .ic.
proc ::div::bias_point {band vint dvprop} {
    variable dir
    variable points
    set key [list $band $vint $dvprop]
    if {[dict exists $points $key]} { return [dict get $points $key] }
    set name "bias_point_[dict size $points]"
    set raw [file join $dir $name.raw]
    set t [head "bias and vco operating point: band $band vint $vint" $band $vint $dvprop "{vdd}"]
    append t ".ic v(xvco.op0)=0 v(xvco.on0)={vdd}\n.option method=trap $::osc::options\n"
    append t ".tran 1e-13 2e-13 0 1e-13\n.control\nrun\nset filetype=ascii\nwrite $raw\n.endc\n.end\n"
    file delete -force $raw
    set log [::osc::run $name $t]
    if {[regexp -line {(?i)gmin stepping failed} $log]} { error "$name: its operating point needed failed gmin stepping (see $name.log)" }

    # Read the first point of the ascii raw file
    set fh [open $raw]; set lines [split [read $fh] \n]; close $fh
    set names {}
    set values {}
    set i [lsearch -glob $lines "Variables:*"]
    set j [lsearch -glob $lines "Values:*"]
    if {$i < 0 || $j < $i} { error "$name: no variables in $raw" }
    foreach line [lrange $lines [expr {$i + 1}] [expr {$j - 1}]] { lappend names [string tolower [lindex $line 1]] }
    set rest [concat {*}[lrange $lines [expr {$j + 1}] end]]
    if {[lindex $rest 0] ne "0" || [llength $rest] < [llength $names] + 1} { error "$name: short first point in $raw" }
    set values [lrange $rest 1 [llength $names]]

    # Keep the nodes of bias and the vco, not the devices' own
    set ic {}
    foreach n $names v $values {
        if {![regexp {^v\(([^)]+)\)$} $n -> node]} continue
        if {[regexp {^(xbias|xvco)\.[a-z0-9_]+(\.[a-z0-9_]+)?$} $node] && ![regexp {\.x[rc][a-z0-9_]*\.} $node]
            || $node in {ivtoi idac vref vpre ck ckb}} {
            lappend ic $node $v
        }
    }
    foreach node {ivtoi xvco.vring xvco.xvtoi.pbf xvco.xvtoi.nbf xvco.xvtoi.vrf xvco.xdac.pbf} {
        if {![dict exists $ic $node]} { error "$name: node $node not in $raw" }
    }
    note "$name: ivtoi [format %.4f [dict get $ic ivtoi]] V, pbf [format %.4f [dict get $ic xvco.xvtoi.pbf]] V, nbf [format %.4f [dict get $ic xvco.xvtoi.nbf]] V, vring [format %.4f [dict get $ic xvco.vring]] V, [expr {[llength $ic] / 2}] nodes"
    dict set points $key $ic
    return $ic
}

# Build a deck of the ring, its loads and the divider at fixed P and S
# bias (enabled), vtoi, band_dac, ring and ring_buf run as in the oscillator bench; ck
# drives the divider and outbuf into 200 fF, and fb drives 5 fF for the PFD input. vmon is
# left out, as it is not on the divider's path. The pumps' reference outputs each sink
# from a 0 V source on vdd, as in the oscillator decks. Every node of bias and the vco
# starts from the bias point.
proc ::div::deck {name band vint dvprop f p s tstop {tail ""}} {
    variable divider
    variable vectors
    set program ""
    foreach i {3 2 1 0} {
        append program "Vp$i p$i 0 [expr {($p >> $i) & 1 ? "{vdd}" : 0}]\n"
    }
    foreach i {1 0} {
        append program "Vs$i s$i 0 [expr {($s >> $i) & 1 ? "{vdd}" : 0}]\n"
    }
    append program "Vhold hold 0 0\n"
    return [deck_text $name $band $vint $dvprop $f $program$divider $vectors $tstop $tail]
}

# Build a trim deck of a mismatch sample: the ring, its loads and the prescaler alone
# The counters come after the prescaler in the divider, so every device before them draws
# the same mismatch as in the lock deck. With S = 0 the select never moves, and here it
# rests on ph0. The counters are most of a time point's cost: the first trim deck of tt
# sample 1 (commit 06a9377) took 10 s without them against 25 s, and its ring ran at
# 1222.76 against 1222.25 MHz. The lock deck's start is still checked against it.
proc ::div::ring_deck {name band vint dvprop f tstop} {
    set dut "Vsel1 sel1 0 0\nVsel0 sel0 0 0\nxpre ck sel1 sel0 pout ph0 ph1 ph2 ph3 vdd 0 prescaler\n"
    return [deck_text $name $band $vint $dvprop $f $dut {v(ck)} $tstop ""]
}

# Build the lock deck: one started ring, the divider programmed to each case in turn
# cases holds {s p t_hold} for each case, t_hold being the time at which hold rises to
# load it (ignored for the first case, which is programmed from the start). P and S change
# hold_change after hold rises and hold falls hold_release after it, so that both
# counters are in load when the program changes and load the new one before the release.
proc ::div::lock_deck {name band vint dvprop f cases tstop {tail ""}} {
    variable vdd
    variable divider
    variable vectors
    variable hold_change
    variable hold_release
    set T [expr {1.0 / $f}]
    set edge 20e-12
    set levels [dict create]
    set holds {0 0}
    set first 1
    foreach c $cases {
        lassign $c s p t_hold
        set bits [dict create p3 [expr {($p >> 3) & 1}] p2 [expr {($p >> 2) & 1}] p1 [expr {($p >> 1) & 1}] \
                      p0 [expr {$p & 1}] s1 [expr {($s >> 1) & 1}] s0 [expr {$s & 1}]]
        if {$first} {
            dict for {pin b} $bits { dict set levels $pin [list 0 [expr {$b * $vdd}]] }
            set first 0
            continue
        }
        set t_change [expr {$t_hold + $hold_change * $T}]
        set t_release [expr {$t_hold + $hold_release * $T}]
        dict for {pin b} $bits {
            set pts [dict get $levels $pin]
            dict set levels $pin [concat $pts [list $t_change [lindex $pts end] [expr {$t_change + $edge}] [expr {$b * $vdd}]]]
        }
        lappend holds $t_hold 0 [expr {$t_hold + $edge}] $vdd $t_release $vdd [expr {$t_release + $edge}] 0
    }

    # Write the program's sources
    set program ""
    foreach pin {p3 p2 p1 p0 s1 s0} {
        append program "V$pin $pin 0 PWL([join [lmap x [dict get $levels $pin] {format %.9g $x}]])\n"
    }
    append program "Vhold hold 0 PWL([join [lmap x $holds {format %.9g $x}]])\n"
    return [deck_text $name $band $vint $dvprop $f $program$divider $vectors $tstop $tail]
}

# Return the text of a deck of the ring, its loads and the lines of dut, saving saved
proc ::div::deck_text {name band vint dvprop f dut saved tstop tail} {
    variable dir
    variable rshunt
    set ic [bias_point $band $vint $dvprop]
    set t [head "divider on the ring: $name" $band $vint $dvprop "{vdd}"]
    append t "xob ck out vdd 0 outbuf\nCout out 0 200f\n"
    append t $dut
    foreach {node v} $ic { append t ".ic v($node)=$v\n" }
    append t ".option method=trap $::osc::options\n$rshunt\n"
    # Steps of at most T/25. One lock deck of tt sample 1 took 170, 133 and 128 s alone at
    # T/50, T/25 and T/12, with its ring 1175.5, 1167.1 and 1155.8 MHz (the integration's
    # own error, which the trim deck takes in as it runs the same step) and its window
    # margin 270.5, 271.2 and 266.7 ps (runs on c1732b7's cells).
    set step [format %.4g [expr {1.0 / $f / 25.0}]]
    # Save only the measured vectors: every node over 200 000 time points took 3.5 GB.
    append t ".save $saved\n.tran $step $tstop 0 $step\n"
    append t ".control\n"

    # Switch device bypass off for the tail
    # The stop condition stays true once met, so it is deleted before the run resumes.
    if {$tail ne ""} {
        append t "stop when time > [format %.6g $tail]\nrun\noption bypass=0\ndelete all\nresume\n"
    } else {
        append t "run\n"
    }
    append t "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append t "wrdata [file join $dir $name.txt] $saved\n.endc\n.end\n"
    return $t
}

# Length of a deck that judges ncyc prescaler cycles, from the ring's start t_run (at least
# start_allow)
# It holds the entry, the judged pout cycles and the judged fb periods (with their own skip
# of whole divider periods, and up to one divider period before fb's first rise), then
# the spare. The entry is timed at four VCO periods a cycle, the rest at N/P.
proc ::div::deck_time {t_run T p s ncyc} {
    variable entry_cycles
    variable spare
    variable start_allow
    set t_run [expr {max($t_run, $start_allow)}]
    set n [expr {4 * $p - $s}]
    set skip_fb [fb_skip $p]
    set cycles [expr {max($entry_cycles + $ncyc + 1, ($skip_fb + $ncyc / $p + 1) * $p) + $spare}]
    return [expr {$t_run + 2e-9 + ($entry_cycles * 4.0 + ($cycles - $entry_cycles) * double($n) / $p) * $T}]
}

# The ring's start and frequency from ck's rises in a trim deck
# The start is the last rise after a period over 3 T. The ring's supply node vring sits
# near 1.5 V at the operating point, against about 1.0 V running. On some starts, at tt,
# ss and ff_hot, with the bench's start state and with others, vring collapses to a few
# tens of mV within a nanosecond and charges only slowly from there: the ring stands still
# for about 24 ns and then runs up to 4 % fast while vring settles, which takes about 100
# periods. The divider's load repeats every N = 28 periods of the trim deck and moves the
# period by about 0.1 % within that pattern, so the frequency is taken over the last two
# patterns (56 periods). Returns {t_run f settle}, settle being the relative change of the
# period from the two patterns before them (1.0 where the run holds fewer than four).
proc ::div::ring_freq {ck} {
    if {[llength $ck] < 60} { error "trim deck: too few ck edges ([llength $ck]): the ring did not run" }
    set T [expr {([lindex $ck end] - [lindex $ck end-56]) / 56.0}]
    set i0 [start_index $ck $T]
    if {[llength $ck] - $i0 < 113} { return [list [lindex $ck $i0] [expr {1.0 / $T}] 1.0] }
    set Tb [expr {([lindex $ck end-56] - [lindex $ck end-112]) / 56.0}]
    return [list [lindex $ck $i0] [expr {1.0 / $T}] [expr {abs($Tb / $T - 1.0)}]]
}

# Run a trim deck and return {t_run f}
# A mismatch sample's trim decks hold the prescaler alone (ring_deck).
# A deck of 160 VCO periods whose ring has not settled within 0.3 % is run again with 400.
# Settled, the period of two patterns still wanders by up to 0.15 % over 400 periods at
# ff_hot; a ring still settling from a late start moved by 0.6 to 1.6 % at 160 periods.
proc ::div::trim_deck {name band vint fosc} {
    variable trim_start
    foreach len {160 400} {
        set tstop [expr {$trim_start + $len / $fosc}]
        if {$::div::sample} {
            set text [ring_deck ${name}_$len $band $vint 0 $fosc $tstop]
        } else {
            set text [deck ${name}_$len $band $vint 0 $fosc 7 0 $tstop]
        }
        set file [lindex [run_decks [list ${name}_$len] [list $text]] 0]
        if {[gmin_failed ${name}_$len]} { note "${name}_$len: dynamic gmin stepping failed; bias and the vco start from the bias point's .ic" }
        lassign [ring_freq [lindex [rises $file {v(ck)}] 0]] t_run f settle
        if {$settle <= 3e-3} { return [list $t_run $f] }
        note "$name: the ring's period still moves by [format %.2f [expr {$settle * 100}]] % after $len periods (start at [format %.1f [expr {$t_run * 1e9}]] ns)"
    }
    error "trim deck: the ring has not settled within 0.3 % after 400 periods"
}

# Tune the ring to f_target in the lock deck's own netlist
# A mismatch sample draws each device's offsets in the order of the deck's instances, so the
# oscillator decks of osc_tune, which also hold vmon and place their instances in another
# order, give the ring other draws than the lock deck does: the lock decks ran up to 3 % off
# the frequency osc_tune had found, while the four lock decks of one sample agreed within
# 0.05 %. A trim deck of the lock deck's netlist (S = 0, P = 7) measures the ring at
# osc_tune's point. Where it is off by more than trim_tol, osc_tune is asked again for the
# target divided by the ratio of the two frequencies, and a trim deck measures the new
# point. The ratio is not taken as the answer: in tt sample 1 (clean-clone CI run of
# 80e6173) it moved by 0.46 % from band 4 to band 3, and the lock decks, checked against the
# frequency it predicted, ran 0.41 to 0.51 % from it. Returns {band vint f t_run}, f being
# the frequency the last trim deck measured; main checks every lock deck's own frequency
# against f_target and its start against f.
proc ::div::trim {f_target} {
    variable trim_tol
    set target $f_target
    for {set k 0} {1} {incr k} {
        lassign [osc_tune $target] band vint fosc
        lassign [trim_deck trim$k $band $vint $fosc] t_run f
        note "trim $k: band $band vint $vint: [format %.2f [expr {$f / 1e6}]] MHz in the lock netlist, [format %.2f [expr {$fosc / 1e6}]] MHz in the oscillator decks, ring runs from [format %.1f [expr {$t_run * 1e9}]] ns"
        if {abs($f - $f_target) <= $trim_tol * $f_target || $k == 2} { return [list $band $vint $f $t_run] }
        set target [expr {$f_target * $fosc / $f}]
    }
}

# Run a deck whose run stops at t_stop and resumes with other options
# ngspice reports the stop as "run simulation interrupted", which the oscillator library
# takes as an error. That one line is allowed here, and only after the stop condition has
# been met; any other error line still fails the deck.
proc ::div::run_tail_deck {name text t_stop} {
    variable dir
    set out [::osc::run $name $text {^run simulation interrupted\s*$}]
    set log [file join $dir $name.log]
    set stops [regexp -all -line {condition met: stop\s+when time > } $out]
    set breaks [regexp -all -line {^run simulation interrupted\s*$} $out]
    if {$stops < 1 || $breaks != 1} {
        error "prescaler: $name did not stop once at [format %.4g $t_stop] s ($stops stop lines, $breaks interruptions; see $log)"
    }
}

# Run the decks and return their data files
proc ::div::run_decks {names texts} {
    variable dir
    foreach name $names { file delete -force [file join $dir $name.txt] }
    foreach name $names text $texts {
        if {[regexp {stop when time > (\S+)} $text -> t_stop]} {
            run_tail_deck $name $text $t_stop
        } else {
            ::osc::run $name $text
        }
    }
    set files {}
    foreach name $names {
        set f [file join $dir $name.txt]
        if {![file exists $f]} { error "$name: ngspice wrote no data" }
        lappend files $f
    }
    return $files
}

# Tell whether a deck's operating point ended in failed dynamic gmin stepping
proc ::div::gmin_failed {name} {
    variable dir
    set fh [open [file join $dir $name.log]]; set out [read $fh]; close $fh
    return [regexp -line {(?i)dynamic gmin stepping failed} $out]
}

proc ::div::pattern {p s} {
    set out {}
    for {set i 0} {$i < $p} {incr i} { lappend out [expr {$i < $s ? 3 : 4}] }
    return [join $out ,]
}

# Write the rows of a wrdata file from t0 to t1 into name.txt and return its path
# Each swallow value's span of the lock deck is measured from its own slice, so that the
# measures do not read the whole deck's rows each time. The slice runs 8 VCO periods past
# the span, so that a divider whose judged periods overrun it still has clock for its
# missing periods to count as wrong.
proc ::div::slice {file t0 t1 name} {
    variable dir
    set out [file join $dir $name.txt]
    set in [open $file]
    set fh [open $out w]
    puts $fh [gets $in]
    while {[gets $in line] >= 0} {
        set t [lindex $line 0]
        if {$t < $t0} continue
        if {$t > $t1} break
        puts $fh $line
    }
    close $in
    close $fh
    return $out
}

# Return the time from which one case of the lock deck is judged, and ck's period
# That is a quarter period before the first fb rise after from and after the entry, so
# that the rise is the first judged edge of fb. Without an fb rise it is from itself, and
# the missing periods count as wrong. The case's span must hold ncyc cycles at the
# ring's own frequency, with s of them short, or the deck's schedule was too short. The
# period is taken over ck's last 100 rises. Returns {t0 T}.
proc ::div::case_start {label ck po fb from until n p s ncyc} {
    variable entry_cycles
    if {[llength $po] <= $entry_cycles} { error "$label: fewer than $entry_cycles pout rises after the ring's start" }
    set t_from [expr {max($from, [lindex $po $entry_cycles])}]
    set T [expr {([lindex $ck end] - [lindex $ck end-100]) / 100.0}]
    set t0 $t_from
    foreach x $fb {
        if {$x > $t_from} { set t0 [expr {$x - 0.25 * $T}]; break }
    }
    if {$t0 >= $until} { set t0 $t_from }
    set held [llength [lmap x $ck {expr {$x >= $t0 && $x < $until ? $x : [continue]}}]]
    set need [expr {int(ceil(double($ncyc) * $n / $p)) + $s + 1}]
    if {$held < $need} {
        error "$label: [format %.1f [expr {$t0 * 1e9}]] to [format %.1f [expr {$until * 1e9}]] ns holds $held ck rises, $need needed for $ncyc cycles"
    }
    note "$label: judged from [format %.2f [expr {$t0 * 1e9}]] ns, $held ck rises before the next hold ($need needed)"
    return [list $t0 $T]
}

# Judge one divider run: prescaler and divider periods, and the window margin
# Returns a dict with prescaler and divider (wrong periods), f (ck's frequency in Hz),
# margin (ps) and swallows. f and margin are "" when a miscounting run leaves them
# nothing to measure. A run of the lock deck gives the span of one case, from and until:
# it is judged from the first fb rise after from and after the entry, and its judged
# cycles must fit before until at the ring's own frequency.
proc ::div::judge {label file p s ncyc {from ""} {until ""}} {
    variable level
    variable entry_cycles
    set n [expr {4 * $p - $s}]
    set skip $entry_cycles
    set skip_fb [fb_skip $p]
    lassign [rises $file {v(ck) v(ckb) v(xdiv.pout) v(fb)}] ck ckb po fb
    set t_run [ring_start $ck]
    set po [lmap x $po {expr {$x >= $t_run ? $x : [continue]}}]
    set fb [lmap x $fb {expr {$x >= $t_run ? $x : [continue]}}]
    note "$label: ring runs from [format %.1f [expr {$t_run * 1e9}]] ns"
    set t0 $t_run
    set last_po end
    set last_fb end
    if {$from ne ""} {
        lassign [case_start $label $ck $po $fb $from $until $n $p $s $ncyc] t0 T
        set file [slice $file [expr {$t0 - 8.0 * $T}] [expr {$until + 8.0 * $T}] "[file rootname [file tail $file]]_s$s"]
        set po [lmap x $po {expr {$x >= $t0 ? $x : [continue]}}]
        set fb [lmap x $fb {expr {$x >= $t0 ? $x : [continue]}}]
        set skip 0
        set skip_fb 0
        set last_po $ncyc
        set last_fb [expr {$ncyc / $p}]
    }
    lassign [count_clock $ck $ckb [lrange $po $skip $last_po]] col d
    note "$label: pout counted against $col, its rise [format %.2f $d] T from that clock's nearest rise"
    set r [meas divider $file --ck $col --out v(xdiv.pout) --level $level --pattern [pattern $p $s] \
               --periods $ncyc --skip $skip --t0 $t0]

    # Count fb against its own clock column
    # fb follows pout by the program counter's delay, so its rise can sit on a ck rise
    # where pout's does not (ff_hot, 1.64 GHz).
    set nfb [expr {$ncyc / $p}]
    lassign [count_clock $ck $ckb [lrange $fb $skip_fb $last_fb]] colfb d
    note "$label: fb counted against $colfb, its rise [format %.2f $d] T from that clock's nearest rise"
    set rf [meas divider $file --ck $colfb --out v(fb) --level $level --pattern $n \
                --periods $nfb --skip $skip_fb --t0 $t0]
    set wrong [expr {[dict get $r miscounts] + [dict get $rf miscounts]}]
    set result [dict create prescaler [dict get $r miscounts] divider [dict get $rf miscounts] margin "" swallows 0 f "" f_start ""]
    note "$label N=$n: prescaler periods wrong [dict get $r miscounts] of $ncyc, divider periods wrong [dict get $rf miscounts] of $nfb"

    # Take ck's frequency over the judged pout cycles
    set first [lindex $po $skip]
    set last [lindex $po [expr {min($skip + $ncyc, [llength $po] - 1)}]]
    if {$first eq "" || $last <= $first} {
        if {$wrong == 0} { error "$label: too few pout edges after the skip" }
        note "$label: too few pout edges after the skip, no frequency and no window margin"
        return $result
    }
    set ckin [lmap x $ck {expr {$x >= $first && $x <= $last ? $x : [continue]}}]
    dict set result f [expr {([llength $ckin] - 1) / ([lindex $ckin end] - [lindex $ckin 0])}]
    if {[llength $ckin] < 57} { error "$label: fewer than 57 ck rises over the judged cycles" }
    dict set result f_start [expr {56.0 / ([lindex $ckin 56] - [lindex $ckin 0])}]
    if {$s == 0} { return $result }

    # Take the window margin over the judged pout cycles
    if {[catch {meas window $file --ph v(xdiv.ph0),v(xdiv.ph1),v(xdiv.ph2),v(xdiv.ph3) \
                    --sel v(xdiv.xpre.xmux.s1b),v(xdiv.xpre.xmux.s0b) --codes 3,2,0,1 \
                    --ck v(ck) --level $level --t0 $first --t1 $last} w]} {
        # A divider that miscounts may leave no select change to measure, or one that
        # selects no phase. Its miscounts stand, and the margin is then left out so that
        # its row fails as not measured. In a run without a wrong period this is an error.
        if {$wrong == 0} { error $w }
        note "$label: no window margin ([lindex [split [string trim $w] \n] end])"
        return $result
    }
    note "$label: window margin [dict get $w window_margin_ps] ps over [dict get $w swallows] select changes"
    dict set result margin [dict get $w window_margin_ps]
    dict set result swallows [dict get $w swallows]
    return $result
}

# Take the phase spacing error and the ring's period spread over the quadrature tail
# The spacing error is the largest |rise of ph(k+1) - rise of ph(k) - T| over tail_periods
# VCO periods, T being ck's mean period there. The standard deviation of ck's periods over
# the same span bounds the error's numerical floor from above: it also holds the divider
# load's own pattern, about 0.1 % of the period. Returns {error sigma} in seconds.
proc ::div::quad_tail {file t_tail {cols {v(ck) v(xdiv.ph0) v(xdiv.ph1) v(xdiv.ph2) v(xdiv.ph3)}}} {
    variable tail_settle
    variable tail_periods
    lassign [rises $file $cols] ck r0 r1 r2 r3
    set ck [lmap x $ck {expr {$x > $t_tail ? $x : [continue]}}]
    set first [expr {$tail_settle}]
    set last [expr {$tail_settle + $tail_periods}]
    if {[llength $ck] <= $last} { error "quadrature tail: [llength $ck] ck rises after [format %.1f [expr {$t_tail * 1e9}]] ns, [expr {$last + 1}] needed" }
    set tq0 [lindex $ck $first]
    set tq1 [lindex $ck $last]
    set T [expr {($tq1 - $tq0) / double($tail_periods)}]

    # Spread of ck's periods
    set sum 0.0
    for {set i $first} {$i < $last} {incr i} {
        set d [expr {[lindex $ck [expr {$i + 1}]] - [lindex $ck $i] - $T}]
        set sum [expr {$sum + $d * $d}]
    }
    set sigma [expr {sqrt($sum / $tail_periods)}]

    # Spacing of each ph0 cycle that ends inside the span
    set worst 0.0
    set count 0
    foreach a $r0 {
        if {$a < $tq0 || $a > $tq1 - 4.5 * $T} continue
        set prev $a
        foreach rr [list $r1 $r2 $r3 $r0] {
            set nxt ""
            foreach x $rr { if {$x > $prev} { set nxt $x; break } }
            if {$nxt eq ""} { error "phase spacing: no following phase edge" }
            set worst [expr {max($worst, abs($nxt - $prev - $T))}]
            set prev $nxt
        }
        incr count
    }
    if {$count < 10} { error "phase spacing: too few ph0 cycles in the tail ($count)" }
    note "quadrature tail: $count ph0 cycles from [format %.1f [expr {$tq0 * 1e9}]] ns, T [format %.3f [expr {$T * 1e12}]] ps, bypass off"
    return [list $worst $sigma]
}

proc ::div::main {} {
    variable dir
    variable lock_tol

    # Tune the ring to 1.2 GHz in the lock deck's netlist
    lassign [trim 1.2e9] band vint flock t_run
    note "lock: band $band vint $vint f [expr {$flock / 1e6}] MHz"
    set T [expr {1.0 / $flock}]

    # Schedule the swallow values on one started ring
    # The first case follows the ring's start and the counters' entry. Each later one is
    # loaded under hold when the case before it has held its judged cycles, with its first
    # whole divider period, four VCO periods to the pout rise that starts it and the spare
    # in its span. S = 0 comes last, so that the quadrature tail follows it.
    set ncyc $::div::judged_cycles
    set cases {{1 7} {2 8} {3 8} {0 7}}
    set t_ready [expr {max($t_run, $::div::start_allow) + 2e-9 + $::div::entry_cycles * 4.0 * $T}]
    set schedule {}
    foreach c $cases {
        lassign $c s p
        set n [expr {4 * $p - $s}]
        set t_end [expr {$t_ready + ($n + 4 + double($ncyc) * $n / $p + $s + 4 * $::div::spare) * $T}]
        lappend schedule [list $s $p $t_ready $t_end]
        set t_ready [expr {$t_end + $::div::hold_release * $T}]
    }
    set t_tail $t_end
    set tstop [expr {$t_tail + ($::div::tail_settle + $::div::tail_periods + $::div::tail_end) * $T}]
    set program [lmap c $schedule {lassign $c s p t_ready; list $s $p [expr {$t_ready - $::div::hold_release * $T}]}]

    # Leave the quadrature tail out of a mismatch sample's lock deck
    # The sample rows judge miscounts and window_margin_ps: no miscount over the 1000
    # judged cycles of S = 0 to 3 at 1.2 GHz, as at the corners, and the smallest margin
    # over those cycles' swallows. The trim, the ring's start, the entry and every judged
    # cycle therefore stay. Only the tail's phase spacing figures, which no sample row
    # judges, are dropped, and the deck ends tail_end periods after S = 0's span, so that
    # a divider that overruns it still has clock to count its missing periods against.
    if {$::div::sample} {
        set tstop [expr {$t_tail + $::div::tail_end * $T}]
        set t_tail ""
    }
    note "lock: one deck of [format %.1f [expr {$tstop * 1e9}]] ns, S = [join [lmap c $cases {lindex $c 0}] {, }] in turn"
    set file [lindex [run_decks lock [list [lock_deck lock $band $vint 0 $flock $program $tstop $t_tail]]] 0]

    # Judge every swallow value
    # The deck's operating point may need failed gmin stepping; its ring is then judged
    # only through the check against the trim deck.
    if {[gmin_failed lock]} { note "lock: dynamic gmin stepping failed; its ring is checked against the trim deck" }
    set miscounts 0
    set fb_errors 0
    set margins {}
    set unstepped {}
    set freqs {}
    set first 1
    foreach c $schedule {
        lassign $c s p t_ready t_end
        set from [expr {$first ? 0.0 : $t_ready}]
        set r [judge "lock S=$s" $file $p $s $ncyc $from $t_end]
        file delete -force [file join $dir lock_s$s.txt]

        # Check the started ring against the trim deck
        # Only the first swallow value follows the start. Later on, with device bypass on,
        # the frequency over 56 periods wanders by up to 0.5 % at ff (1189.9 to 1203.1 MHz
        # over the lock deck of signoff sim at ff on 6e53557), and lock_tol holds it.
        if {[dict get $r f_start] ne ""} {
            set dev [expr {[dict get $r f_start] / $flock - 1.0}]
            note "lock S=$s: ring at [format %.2f [expr {[dict get $r f_start] / 1e6}]] MHz over the first 56 judged periods, [format %+.3f [expr {100 * $dev}]] % from the trim deck"
            if {$first && abs($dev) > $::div::start_tol} {
                error "lock S=$s: the ring started [format %+.2f [expr {100 * $dev}]] % from the trim deck's [format %.2f [expr {$flock / 1e6}]] MHz, more than [expr {100 * $::div::start_tol}] %"
            }
        }
        set first 0
        incr miscounts [expr {[dict get $r prescaler] + [dict get $r divider]}]
        incr fb_errors [dict get $r divider]
        if {[dict get $r f] ne ""} { lappend freqs [dict get $r f] }
        if {$s == 0} {
            if {$t_tail ne ""} { lassign [quad_tail $file $t_tail] qerr qsigma }
        } elseif {[dict get $r margin] eq ""} {
            lappend unstepped $s
        } else {
            lappend margins [dict get $r margin]
        }
    }

    # Every swallow value's judged cycles must have run within lock_tol of 1.2 GHz
    foreach f $freqs {
        if {abs($f / 1.2e9 - 1.0) > $lock_tol} {
            error "a swallow value ran at [format %.2f [expr {$f / 1e6}]] MHz, more than [expr {100 * $lock_tol}] % from 1200 MHz"
        }
    }

    # Print the figures
    fig miscounts $miscounts
    if {[llength $unstepped]} {
        note "window_margin_ps and t_path_max_ps not printed: no window margin with S = $unstepped"
    } else {
        set wm [tcl::mathfunc::min {*}$margins]
        fig window_margin_ps $wm
        fig t_path_max_ps [expr {$T * 1e12 - 150.0 - $wm}]
    }
    if {[llength $freqs]} {
        fig f_lock_mhz [expr {[tcl::mathfunc::min {*}$freqs] / 1e6}]
        fig f_lock_max_mhz [expr {[tcl::mathfunc::max {*}$freqs] / 1e6}]
    }
    fig f_tune_mhz [expr {$flock / 1e6}]
    fig fb_period_errors $fb_errors
    if {$t_tail ne ""} {
        fig quad_spacing_err_ps [expr {$qerr * 1e12}]
        fig quad_period_sigma_ps [expr {$qsigma * 1e12}]
    } else {
        note "quad_spacing_err_ps and quad_period_sigma_ps not printed: a mismatch sample's lock deck has no quadrature tail"
    }
    fig cpu_min [cpu_minutes]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    ::div::main
}
