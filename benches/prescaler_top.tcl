# Bench prescaler_top: the divider at its top frequencies

source [file join [pwd] benches prescaler.tcl]

# Measure a ring output's swing, 20-80 % edges, duty and last mid-level rise in [t0, t1]
# The ring's outputs stay above ground, so the largest absolute value is the high level.
proc ::div::ring_edges {file sig t0 t1} {
    set v [meas value $file --sig $sig --t0 $t0 --t1 $t1]
    set hi [dict get $v absmax]
    set lo [expr {$hi - [dict get $v pp]}]
    if {$lo < -0.1 * $hi} { error "front: $sig falls to $lo V, below ground by more than a tenth of its high level $hi V" }
    set swing [expr {$hi - $lo}]
    set mid [expr {$lo + 0.5 * $swing}]
    set e [meas transition $file --sig $sig --low [expr {$lo + 0.2 * $swing}] --high [expr {$lo + 0.8 * $swing}] --t0 $t0 --t1 $t1]
    set d [meas duty $file --sig $sig --level $mid --t0 $t0 --t1 $t1]
    set r [meas edgetimes $file --sig $sig --level $mid --t0 $t0 --t1 $t1 --last 1]
    return [dict create lo $lo hi $hi rise [expr {[dict get $e rise_ps] * 1e-12}] fall [expr {[dict get $e fall_ps] * 1e-12}] \
                duty [expr {[dict get $d duty_pct] / 100.0}] at [dict get $r last_0]]
}

# Return a B-source line of one ring output at period T, its first rise's midpoint at t_rise
# The ring's 20-80 % edges are kept as they are at f_ring_max and stretched to 0-100 % ramps.
# The trapezoid is a B-source rather than a PULSE, because every corner of a PULSE is a
# breakpoint. With PULSE the front deck at ff held 78,000 time points against the 52,000 that
# its step allows and took half as long again, for the same ck within 0.2 ps.
proc ::div::ring_source {name node edges T t_rise} {
    set tr [expr {[dict get $edges rise] / 0.6}]
    set tf [expr {[dict get $edges fall] / 0.6}]
    set high [expr {[dict get $edges duty] * $T - 0.5 * ($tr + $tf)}]
    if {$high <= 0 || $high + $tr + $tf >= $T} {
        error "front: a ring output's edges ([dict get $edges rise], [dict get $edges fall] s) do not fit a period of $T s"
    }
    set lo [format %.6g [dict get $edges lo]]
    set swing [format %.6g [expr {[dict get $edges hi] - [dict get $edges lo]}]]
    set t0 [format %.6g [expr {$t_rise - 0.5 * $tr}]]
    set T [format %.6g $T]
    set phase "(time-$t0-$T*floor((time-$t0)/$T))"
    set end [format %.6g [expr {$tr + $high + $tf}]]
    return "B$name $node 0 V=$lo+$swing*max(0,min(1,min($phase/[format %.6g $tr],($end-$phase)/[format %.6g $tf])))\n"
}

# Return the lines that clock the prescaler at f through ring_buf, and on2's lag in periods
# ring_buf's inputs follow the ring's op2 and on2 as measured at the corner (swing, 20-80 %
# edges, duty and the delay of on2's rise after op2's), so that ck comes out of ring_buf's
# output stage with the loads it has in the lock decks: the prescaler and outbuf into 200 fF.
proc ::div::front_lines {f op on} {
    variable root
    set T [expr {1.0 / $f}]
    set T_ring [dict get $op period]
    set lag [expr {fmod([dict get $on at] - [dict get $op at] + 100.0 * $T_ring, $T_ring) / $T_ring}]
    set t_op 0.3e-9
    set t_on [expr {$t_op + $lag * $T}]
    set t ".include $::osc::header\n.include $::osc::netlist\n"
    append t ".include [file join $root spice prescaler.sp]\n"
    append t "Vdd vdd 0 {vdd}\n"
    append t [ring_source op op2 $op $T $t_op] [ring_source on on2 $on $T $t_on]
    append t "xbuf op2 on2 ck ckb vdd 0 ring_buf\nxob ck out vdd 0 outbuf\nCout out 0 200f\n"
    return [list $t $lag]
}

# Build the front deck: the prescaler at f through ring_buf, its select held on ph0
proc ::div::front_deck {f op on tstop} {
    variable dir
    variable rshunt
    set T [expr {1.0 / $f}]
    lassign [front_lines $f $op $on] lines lag
    set t "* prescaler front at 1.15 f_ring_max through ring_buf\n$lines"
    append t "xpre ck s1 s0 pout ph0 ph1 ph2 ph3 vdd 0 prescaler\nVs1 s1 0 0\nVs0 s0 0 0\nCp pout 0 10f\n"
    set step [format %.4g [expr {$T / 50.0}]]
    append t ".option method=trap $::osc::options\n$rshunt\n"
    append t ".save v(op2) v(ck) v(ph0) v(xpre.ck2)\n.tran $step $tstop 0 $step\n"
    append t ".control\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append t "wrdata [file join $dir front.txt] v(op2) v(ck) v(ph0) v(xpre.ck2)\n.endc\n.end\n"
    note "front: on2 rises [format %.3f $lag] of a period after op2"
    return $t
}

proc ::div::top_main {} {
    variable vdd
    variable level
    set ncyc 250

    # Measure the band search's top probe, band 7 at vpreset
    set vpre [osc_vpreset]
    set fsearch [osc_freq 7 $vpre 0]
    note "search: band 7 vint $vpre f [expr {$fsearch / 1e6}] MHz"

    # Measure f_ring_max, ck's 20-80 % edges there, and the ring's last stage
    # The stop time allows 22 periods at 0.6 f_search, so that a late start still counts
    # its cycles, against the default's 0.3 GHz, which ran the deck over 70 ns.
    set x [osc_measure 7 [expr {$vdd - 0.40}] 0.25 -name fringmax -fmin [expr {0.6 * $fsearch}] \
               -write {v(ck) v(xvco.op2) v(xvco.on2)}]
    set fmax [dict get $x f]
    set ring_file [file join $::div::dir fringmax.txt]
    lassign [list [dict get $x t1] [dict get $x t2]] r0 r1
    set ck_ring [meas transition $ring_file --sig v(ck) --low [expr {0.2 * $vdd}] --high [expr {0.8 * $vdd}] --t0 $r0 --t1 $r1]
    set op [dict merge [ring_edges $ring_file v(xvco.op2) $r0 $r1] [dict create period [expr {1.0 / $fmax}]]]
    set on [ring_edges $ring_file v(xvco.on2) $r0 $r1]
    set ffront [expr {1.15 * $fmax}]
    set Tf [expr {1.0 / $ffront}]
    note "front: f_ring_max [expr {$fmax / 1e6}] MHz, drive [expr {$ffront / 1e6}] MHz, ring's ck 20-80 % rise [dict get $ck_ring rise_ps] fall [dict get $ck_ring fall_ps] ps, duty [dict get $x duty]"
    foreach name {op2 on2} e [list $op $on] {
        note "front: ring's $name [format %.3f [dict get $e lo]] to [format %.3f [dict get $e hi]] V, 20-80 % rise [format %.1f [expr {[dict get $e rise] * 1e12}]] fall [format %.1f [expr {[dict get $e fall] * 1e12}]] ps, duty [format %.3f [dict get $e duty]]"
    }

    # Run the search deck (P = 8, S = 3) and the front deck
    set tsearch [deck_time 0 [expr {1.0 / $fsearch}] 8 3 $ncyc]
    set tfront [expr {0.3e-9 + (4 * ($ncyc + 8) + 8) * $Tf}]
    set front [front_deck $ffront $op $on $tfront]
    lassign [run_decks {search front} [list [deck search 7 $vpre 0 $fsearch 8 3 $tsearch] $front]] fsearch_file ffront_file

    # Judge the search run
    set r [judge search $fsearch_file 8 3 $ncyc]
    set search_miscounts [expr {[dict get $r prescaler] + [dict get $r divider]}]

    # Count lost edges of ph0 against ck
    # The window starts after 32 ck periods and ends just after a ck edge, so that no ck
    # edge beyond it has its ph0 edge inside the window's last period, which would count as
    # an extra edge.
    set ck [lindex [rises $ffront_file {v(ck)}] 0]
    if {[llength $ck] < 33 + 4 * $ncyc} { error "front: [llength $ck] ck rises, [expr {33 + 4 * $ncyc}] needed: ring_buf does not follow its drive" }
    set t0 [expr {[lindex $ck 32] + 0.05 * $Tf}]
    set t1 [expr {[lindex $ck [expr {32 + 4 * $ncyc}]] + 0.05 * $Tf}]
    set l [meas lost $ffront_file --in v(ck) --out v(ph0) --ratio 4 --level $level --t0 $t0 --t1 $t1]
    set lost [expr {[dict get $l lost_edges] + [dict get $l extra_edges] + [dict get $l wrong_periods]}]
    note "front: lost [dict get $l lost_edges], extra [dict get $l extra_edges], wrong periods [dict get $l wrong_periods]"

    # Measure ck at the prescaler's input
    set fck [dict get [meas freq $ffront_file --sig v(ck) --level $level --t0 $t0 --t1 $t1] freq_hz]
    set sw [meas value $ffront_file --sig v(ck) --t0 $t0 --t1 $t1]
    note "front: ck at the prescaler [format %.3f [expr {[dict get $sw absmax] - [dict get $sw pp]}]] to [format %.3f [dict get $sw absmax]] V"
    if {abs($fck / $ffront - 1.0) > 1e-3} { error "front: ck runs at [expr {$fck / 1e6}] MHz against the drive's [expr {$ffront / 1e6}] MHz: ring_buf does not follow" }
    set ck_front ""
    if {[catch {meas transition $ffront_file --sig v(ck) --low [expr {0.2 * $vdd}] --high [expr {0.8 * $vdd}] --t0 $t0 --t1 $t1} ck_front]} {
        note "front: no 20-80 % edge of ck at the prescaler, edge figures left out ([lindex [split [string trim $ck_front] \n] end])"
        set ck_front ""
    }

    # Print the figures
    fig search_miscounts $search_miscounts
    fig front_lost_edges $lost
    fig f_search_mhz [expr {$fsearch / 1e6}]
    if {$search_miscounts == 0 && [dict get $r margin] ne ""} {
        fig search_window_margin_ps [dict get $r margin]
    }
    fig f_ring_max_mhz [expr {$fmax / 1e6}]
    fig f_front_mhz [expr {$fck / 1e6}]
    if {$ck_front ne ""} {
        fig front_ck_rise_ps [dict get $ck_front rise_ps]
        fig front_ck_fall_ps [dict get $ck_front fall_ps]
    }
    fig ring_ck_rise_ps [dict get $ck_ring rise_ps]
    fig ring_ck_fall_ps [dict get $ck_ring fall_ps]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    ::div::top_main
    puts [format "cpu_min = %.2f" [cpu_minutes]]
}
