# Bench prescaler_block: the drawn prescaler alone

# Build the fixture netlist
# The drawn cells come from SIGNOFF_NETLIST, as extracted once the layout exists. The ring,
# its bias, vmon, ring_buf and outbuf are added from their schematics only to measure this
# corner's ring and to clock the prescaler through ring_buf.
namespace eval ::osc {
    variable fixture [file join $::env(SIGNOFF_DIR) fixture.spice]
}
proc ::block_fixture {} {
    set out [open $::osc::fixture w]
    puts $out "* The drawn prescaler's cells, with the ring and its neighbours from their schematics"
    set files [list $::env(SIGNOFF_NETLIST)]
    foreach cell {bias vtoi band_dac ring ring_buf vmon outbuf} {
        lappend files [file join [pwd] build netlist $cell.spice]
    }
    foreach f $files {
        set in [open $f]
        puts $out [read $in]
        close $in
    }
    close $out
}
::block_fixture

source [file join [pwd] benches prescaler_top.tcl]

namespace eval ::div {
    # Judged output periods: at 1.2 GHz with the select stepped, and at 1.15 f_ring_max
    variable stepped_cycles 1000
    variable top_cycles 250
    # The prescaler has no reset; quad_div2 and the stepper's pattern are in step after a few
    # cycles, and entry_cycles (from bench prescaler) are skipped before the judged ones.
    # Swallows in each frame of eight output periods, one frame after the other
    variable frame 8
    variable frame_swallows {1 2 3}
    # The select stepper's delay and ramps follow swallow_ctr and program_ctr from their
    # schematics, with a phase_mux on sel1 and sel0, clocked by a 300 MHz pulse with 60 ps
    # edges at P = 8 and S = 3 (tree of 06a9377, five corners). The slowest, ss_cold, moved a
    # select bit's mid-level up to 248 ps after pout's fall, with 20-80 % edges up to 173 ps
    # rising and 97 ps falling. Those values stand at every corner, because a later change is
    # the harder case for the window: the 0-100 % ramps are 290 ps and 160 ps, and the delay
    # of 110 ps puts a rising bit's mid-level about 255 ps after pout's fall.
    variable sel_delay 110e-12
    variable sel_rise 290e-12
    variable sel_fall 160e-12
    variable block_vectors {v(ck) v(ckb) v(pout) v(ph0) v(ph1) v(ph2) v(ph3) v(xpre.xmux.s1b) v(xpre.xmux.s0b)}
}

# Return the swallow pattern of one stepper cycle, 1 where the pointer steps
proc ::div::swallows {} {
    variable frame
    variable frame_swallows
    set out {}
    foreach s $frame_swallows {
        for {set i 0} {$i < $frame} {incr i} { lappend out [expr {$i < $s}] }
    }
    return $out
}

# Return the stepper's deck lines: pout's fall clocks the pointer onto sel1 and sel0
# The state 4 j + k (pattern position j, pointer k) is held as a voltage, 10 mV a state, on
# a master and a slave capacitor. The master follows the next state while pout is above
# 0.6 vdd and the slave follows the master below 0.4 vdd, so the state moves once on each
# fall of pout. The pointer steps k -> k-1 where the pattern asks a swallow, and is decoded
# to Gray code (sel1 sel0 = 00, 01, 11, 10 select ph0 to ph3). Each bit is delayed by an
# ideal line and slewed at swallow_ctr's ramps, and drives the mux from an ideal source.
# The stepper is analog because an XSPICE bridge on pout held the deck's steps near half
# their 33 ps limit: 400 ns of the stepped deck at tt took 23,900 time points with it and
# 12,900 with this one.
proc ::div::stepper_lines {} {
    variable vdd
    variable frame
    variable frame_swallows
    variable sel_delay
    variable sel_rise
    variable sel_fall
    set n [expr {$frame * [llength $frame_swallows]}]
    set state "floor(v(slave)/0.01+0.5)"
    set place "floor($state/4)"
    set pointer "($state-4*floor($state/4))"
    set slot "($place-$frame*floor($place/$frame))"
    set terms {}
    set i 0
    foreach s $frame_swallows {
        lappend terms "((floor($place/$frame) == $i) && ($slot < $s))"
        incr i
    }
    set swallow "([join $terms { || }] ? 1 : 0)"
    set next_place "($place+1-$n*floor(($place+1)/$n))"
    set next_pointer "(($pointer-$swallow+4)-4*floor(($pointer-$swallow+4)/4))"
    set t "Bnext next 0 V=0.01*(4*$next_place+$next_pointer)\n"
    append t "Bmaster 0 master I=1m*(v(next)-v(master))*(v(pout) > [format %.6g [expr {0.6 * $vdd}]] ? 1 : 0)\nCmaster master 0 1f\n"
    append t "Bslave 0 slave I=1m*(v(master)-v(slave))*(v(pout) < [format %.6g [expr {0.4 * $vdd}]] ? 1 : 0)\nCslave slave 0 1f\n"
    append t "Bgray1 gray1 0 V=(($pointer == 2) || ($pointer == 3)) ? $vdd : 0\n"
    append t "Bgray0 gray0 0 V=(($pointer == 1) || ($pointer == 2)) ? $vdd : 0\n"
    set rise [format %.6g [expr {1e-15 * $vdd / $sel_rise}]]
    set fall [format %.6g [expr {1e-15 * $vdd / $sel_fall}]]
    foreach b {1 0} {
        append t "Tdelay$b gray$b 0 late$b 0 Z0=1k TD=[format %.6g $sel_delay]\nRlate$b late$b 0 1k\n"
        append t "Bramp$b 0 ramp$b I=max(-$fall, min($rise, 1m*(v(late$b)-v(ramp$b))))\nCramp$b ramp$b 0 1f\n"
        append t "Bsel$b sel$b 0 V=v(ramp$b)\n"
    }
    return $t
}

# Build a deck of the prescaler clocked at f through ring_buf (front_lines, bench
# prescaler_top), on the ring's op2 and on2 edges as measured at this corner; select is the
# stepper's lines, or sources that hold it.
proc ::div::block_deck {name f op on tstop select {tail ""}} {
    variable dir
    variable rshunt
    variable block_vectors
    set T [expr {1.0 / $f}]
    lassign [front_lines $f $op $on] lines lag
    set t "* drawn prescaler: $name at [format %.2f [expr {$f / 1e6}]] MHz through ring_buf\n$lines"
    append t "xpre ck sel1 sel0 pout ph0 ph1 ph2 ph3 vdd 0 prescaler\nCp pout 0 10f\n"
    append t $select
    # Steps of at most T/25, as in bench prescaler's lock deck. The stepped deck at tt took
    # 160 s at T/50.
    set step [format %.4g [expr {$T / 25.0}]]
    append t ".option method=trap $::osc::options\n$rshunt\n"
    append t ".save $block_vectors\n.tran $step [format %.6g $tstop] 0 $step\n.control\n"

    # Switch device bypass off for the tail
    if {$tail ne ""} {
        append t "stop when time > [format %.6g $tail]\nrun\noption bypass=0\ndelete all\nresume\n"
    } else {
        append t "run\n"
    }
    append t "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append t "wrdata [file join $dir $name.txt] $block_vectors\n.endc\n.end\n"
    note "$name: on2 rises [format %.3f $lag] of a period after op2"
    return $t
}

# Count pout's periods against the pattern asked, after the entry
# Returns {miscounts first last}: first and last are the judged span's pout rises.
proc ::div::count_block {label file pattern ncyc} {
    variable level
    variable entry_cycles
    lassign [rises $file {v(ck) v(ckb) v(pout)}] ck ckb po
    if {[llength $po] < $entry_cycles + $ncyc + 1} {
        note "$label: [llength $po] pout rises, [expr {$entry_cycles + $ncyc + 1}] judged"
    }
    lassign [count_clock $ck $ckb [lrange $po $entry_cycles [expr {$entry_cycles + $ncyc}]]] col d
    note "$label: pout counted against $col, its rise [format %.2f $d] T from that clock's nearest rise"
    set r [meas divider $file --ck $col --out v(pout) --level $level --pattern [join $pattern ,] \
               --periods $ncyc --skip $entry_cycles]
    note "$label: [dict get $r miscounts] of $ncyc output periods other than asked"
    set first [lindex $po $entry_cycles]
    set last [lindex $po [expr {min($entry_cycles + $ncyc, [llength $po] - 1)}]]
    return [list [dict get $r miscounts] $first $last]
}

# Measure the ring at band, vint and dvprop: {op on} edges and the frequency
proc ::div::ring_point {name band vint dvprop fmin} {
    set x [osc_measure $band $vint $dvprop -name $name -fmin $fmin -write {v(ck) v(xvco.op2) v(xvco.on2)}]
    set file [file join $::div::dir $name.txt]
    lassign [list [dict get $x t1] [dict get $x t2]] r0 r1
    set op [dict merge [ring_edges $file v(xvco.op2) $r0 $r1] [dict create period [expr {1.0 / [dict get $x f]}]]]
    set on [ring_edges $file v(xvco.on2) $r0 $r1]
    foreach n {op2 on2} e [list $op $on] {
        note "$name: ring's $n [format %.3f [dict get $e lo]] to [format %.3f [dict get $e hi]] V, 20-80 % rise [format %.1f [expr {[dict get $e rise] * 1e12}]] fall [format %.1f [expr {[dict get $e fall] * 1e12}]] ps, duty [format %.3f [dict get $e duty]]"
    }
    return [list $op $on [dict get $x f]]
}

proc ::div::block_main {} {
    variable vdd
    variable level
    variable entry_cycles
    variable stepped_cycles
    variable top_cycles
    variable tail_settle
    variable tail_periods
    variable tail_end

    # Measure f_ring_max and the ring's last stage there
    # The stop time allows 22 periods at 0.8 GHz, against f_ring_max of 1.45 GHz or more.
    lassign [ring_point fringmax 7 [expr {$vdd - 0.40}] 0.25 0.8e9] op_max on_max fmax
    set ftop [expr {1.15 * $fmax}]
    note "top: f_ring_max [format %.2f [expr {$fmax / 1e6}]] MHz, drive [format %.2f [expr {$ftop / 1e6}]] MHz"

    # Measure the ring's last stage near 1.2 GHz
    lassign [osc_tune 1.2e9 -tol 0.02] band vint ftune
    lassign [ring_point fring $band $vint 0 0.8e9] op_lock on_lock ftune
    note "stepped: ring's edges at band $band vint $vint, [format %.2f [expr {$ftune / 1e6}]] MHz"

    # Run the stepped deck at 1.2 GHz, ending in the quadrature tail, and the top deck
    set pattern [lmap s [swallows] {expr {$s ? 3 : 4}}]
    set T [expr {1.0 / 1.2e9}]
    set mean [expr {[tcl::mathfunc::double [tcl::mathop::+ {*}$pattern]] / [llength $pattern]}]
    set t_tail [expr {0.3e-9 + (4 * $entry_cycles + $mean * ($stepped_cycles + 4)) * $T}]
    set tstop [expr {$t_tail + ($tail_settle + $tail_periods + $tail_end) * $T}]
    set stepped [block_deck stepped 1.2e9 $op_lock $on_lock $tstop [stepper_lines] $t_tail]
    set Tt [expr {1.0 / $ftop}]
    set hold "Vsel1 sel1 0 0\nVsel0 sel0 0 0\n"
    set top [block_deck top $ftop $op_max $on_max [expr {0.3e-9 + 4 * ($entry_cycles + $top_cycles + 4) * $Tt}] $hold]
    lassign [run_decks {stepped top} [list $stepped $top]] fstep ftopfile

    # Judge the stepped deck
    lassign [count_block stepped $fstep $pattern $stepped_cycles] wrong_stepped first last
    set fck [dict get [meas freq $fstep --sig v(ck) --level $level --t0 $first --t1 $last] freq_hz]
    if {abs($fck / 1.2e9 - 1.0) > 1e-3} { error "stepped: ck runs at [expr {$fck / 1e6}] MHz against the drive's 1200 MHz: ring_buf does not follow" }
    set margin ""
    if {[catch {meas window $fstep --ph v(ph0),v(ph1),v(ph2),v(ph3) --sel v(xpre.xmux.s1b),v(xpre.xmux.s0b) \
                    --codes 3,2,0,1 --ck v(ck) --level $level --t0 $first --t1 $last} w]} {
        # A prescaler that miscounts may leave a select change with no phase to measure
        # against. Its miscounts stand, and the margin is left out, so that it fails as not
        # measured. In a run without a wrong period this is an error.
        if {$wrong_stepped == 0} { error $w }
        note "stepped: no window margin ([lindex [split [string trim $w] \n] end])"
    } else {
        set margin [dict get $w window_margin_ps]
        note "stepped: window margin $margin ps over [dict get $w swallows] select changes"
    }
    lassign [quad_tail $fstep $t_tail {v(ck) v(ph0) v(ph1) v(ph2) v(ph3)}] qerr qsigma

    # Judge the top deck
    # The select is held on ph0 there: the pointer steps only up to the band search's highest
    # probe, and above it the two divide-by-2 stages must keep toggling.
    lassign [count_block top $ftopfile [list 4] $top_cycles] wrong_top first last
    set fck_top [dict get [meas freq $ftopfile --sig v(ck) --level $level --t0 $first --t1 $last] freq_hz]
    if {abs($fck_top / $ftop - 1.0) > 1e-3} { error "top: ck runs at [expr {$fck_top / 1e6}] MHz against the drive's [expr {$ftop / 1e6}] MHz: ring_buf does not follow" }

    # Print the figures
    fig miscounts [expr {$wrong_stepped + $wrong_top}]
    fig stepped_miscounts $wrong_stepped
    fig top_miscounts $wrong_top
    if {$margin ne ""} {
        fig window_margin_ps $margin
        fig select_window_margin_ps $margin
    }
    fig quad_spacing_ps [expr {$qerr * 1e12}]
    fig phase_spacing_error_ps [expr {$qerr * 1e12}]
    fig quad_period_sigma_ps [expr {$qsigma * 1e12}]
    fig f_stepped_mhz [expr {$fck / 1e6}]
    fig f_ring_tune_mhz [expr {$ftune / 1e6}]
    fig f_ring_max_mhz [expr {$fmax / 1e6}]
    fig f_top_mhz [expr {$fck_top / 1e6}]
    fig cpu_min [cpu_minutes]
}

::div::block_main
