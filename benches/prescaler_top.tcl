# Bench prescaler_top: the divider at its top frequencies

source [file join [pwd] benches prescaler.tcl]

# Find the time from one crossing to the nearest later crossing of the other level
proc ::div::nearest_after {t0 times} {
    set best ""
    foreach t $times { if {$t > $t0 && ($best eq "" || $t < $best)} { set best $t } }
    if {$best eq ""} { error "front: no crossing after $t0 among $times" }
    return [expr {$best - $t0}]
}

# Build the front deck: a clock with the ring's edges into the prescaler alone
proc ::div::front_deck {f trise tfall duty tstop} {
    variable root
    variable dir
    variable rshunt
    set T [expr {1.0 / $f}]
    # 0-100 % ramps at the ring's 20-80 % edge rate
    set tr [expr {$trise / 0.6}]
    set tf [expr {$tfall / 0.6}]
    set pw [expr {$duty * $T - 0.5 * ($tr + $tf)}]
    if {$pw <= 0} { error "front: edges longer than the pulse ($trise, $tfall s at $f Hz)" }
    set t "* prescaler front at 1.15 f_ring_max\n.include $::osc::header\n.include $::osc::netlist\n"
    append t ".include [file join $root spice prescaler.sp]\n"
    append t "Vdd vdd 0 {vdd}\nVck ck 0 PULSE(0 {vdd} 0.2n $tr $tf $pw $T)\n"
    append t "xpre ck s1 s0 pout ph0 ph1 ph2 ph3 vdd 0 prescaler\nVs1 s1 0 0\nVs0 s0 0 0\nCp pout 0 10f\n"
    set step [format %.4g [expr {$T / 50.0}]]
    append t ".option method=trap $::osc::options\n$rshunt\n"
    append t ".save v(ck) v(ph0) v(xpre.ck2)\n.tran $step $tstop 0 $step\n"
    append t ".control\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append t "wrdata [file join $dir front.txt] v(ck) v(ph0) v(xpre.ck2)\n.endc\n.end\n"
    return [list $t $tr]
}

proc ::div::top_main {} {
    variable vdd
    variable level
    set ncyc 250

    # Measure the band search's top probe, band 7 at vpreset
    set vpre [osc_vpreset]
    set fsearch [osc_freq 7 $vpre 0]
    note "search: band 7 vint $vpre f [expr {$fsearch / 1e6}] MHz"

    # Measure f_ring_max and ck's 20-80 % edges there
    # Each edge time pairs the 20th crossing of one level with the nearest later crossing
    # of the other, because the ring's first edge from its .ic may cross one level only.
    set lo [expr {0.2 * $vdd}]
    set hi [expr {0.8 * $vdd}]
    set extra ".meas tran r20 when v(ck)=$lo rise=20\n.meas tran f80 when v(ck)=$hi fall=20\n"
    foreach n {19 20 21} {
        append extra ".meas tran r80_$n when v(ck)=$hi rise=$n\n.meas tran f20_$n when v(ck)=$lo fall=$n\n"
    }
    set x [osc_measure 7 [expr {$vdd - 0.40}] 0.25 -name fringmax -extra $extra]
    set fmax [dict get $x f]
    set fh [open [file join $::div::dir fringmax.log]]
    set log [read $fh]
    close $fh
    set trise [nearest_after [::osc::value $log r20] [lmap n {19 20 21} {::osc::value $log r80_$n}]]
    set tfall [nearest_after [::osc::value $log f80] [lmap n {19 20 21} {::osc::value $log f20_$n}]]
    set ffront [expr {1.15 * $fmax}]
    set Tf [expr {1.0 / $ffront}]
    note "front: f_ring_max [expr {$fmax / 1e6}] MHz, drive [expr {$ffront / 1e6}] MHz, ck 20-80 % rise $trise fall $tfall s, duty [dict get $x duty]"

    # Run the search deck (P = 8, S = 3) and the front deck
    set tsearch [deck_time 0 [expr {1.0 / $fsearch}] 8 3 $ncyc]
    set tfront [expr {(4 * ($ncyc + 8) + 8) * $Tf}]
    lassign [front_deck $ffront $trise $tfall [dict get $x duty] $tfront] front tr
    lassign [run_decks {search front} [list [deck search 7 $vpre 0 $fsearch 8 3 $tsearch] $front]] fsearch_file ffront_file

    # Judge the search run
    set r [judge search $fsearch_file 8 3 $ncyc]
    set search_miscounts [expr {[dict get $r prescaler] + [dict get $r divider]}]

    # Count lost edges of ph0 against ck
    # The window ends just after a ck edge, so that no ck edge beyond it has its ph0 edge
    # inside the window's last period, which would count as an extra edge.
    set t0 [expr {0.2e-9 + 0.5 * $tr + 32 * $Tf + 0.05 * $Tf}]
    set t1 [expr {$t0 + 4 * $ncyc * $Tf}]
    set l [meas lost $ffront_file --in v(ck) --out v(ph0) --ratio 4 --level $level --t0 $t0 --t1 $t1]
    set lost [expr {[dict get $l lost_edges] + [dict get $l extra_edges] + [dict get $l wrong_periods]}]
    note "front: lost [dict get $l lost_edges], extra [dict get $l extra_edges], wrong periods [dict get $l wrong_periods]"

    # Print the figures
    fig search_miscounts $search_miscounts
    fig front_lost_edges $lost
    fig f_search_mhz [expr {$fsearch / 1e6}]
    if {$search_miscounts == 0 && [dict get $r margin] ne ""} {
        fig search_window_margin_ps [dict get $r margin]
    }
    fig f_ring_max_mhz [expr {$fmax / 1e6}]
    fig f_front_mhz [expr {$ffront / 1e6}]
}

::div::top_main
puts [format "cpu_min = %.2f" [cpu_minutes]]
