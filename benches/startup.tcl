# Start-up bench: the oscillator from bias_en to a settled clock at the pin

source [file join [pwd] benches osclib.tcl]
source [file join [pwd] benches cputime.tcl]
source [file join [pwd] benches package.tcl]

namespace eval ::startup {
    variable root [pwd]
    variable dir $::env(SIGNOFF_DIR)
    variable vdd [osc_vdd]
    # bias_en rises here, after a quiet stretch at the disabled operating point
    variable t_enable 2e-9
    variable edge 100e-12
    variable t_ref 25e-9
    # The sequencer's times in reference cycles: fast falls FAST_CYCLES after bias_en, and
    # the first count window opens after BIAS_CYCLES + SETTLE_CYCLES. From the later of
    # the two the ring runs this many cycles of the band's frequency at vpreset, so that
    # the final frequency is the one the counts see. A run whose clock has not settled
    # by its last 100 periods is repeated once with the longer count.
    variable params [package_params {BIAS_CYCLES SETTLE_CYCLES BOOST_CYCLES FAST_CYCLES}]
    variable cycles {600 1500}
    # Cycles that give the final frequency and the pin's figures
    variable final 100
    variable last 50
    variable window 8
    variable tol 0.005
    variable vectors {v(en) v(fast) v(ck) v(out) v(vint) v(vprop) v(vref) v(vpre) v(xvco.vring)
        v(xvco.op0) v(xvco.op1) v(xvco.op2) v(xvco.on0) v(xvco.on1) v(xvco.on2)
        v(xvco.xvtoi.nb) v(xvco.xvtoi.s1) v(xvco.xvtoi.s2) v(ivtoi) v(idac) i(vosc) i(vmv) i(vob)}
}

proc ::startup::fig {name value} { puts [format "%s = %.6g" $name $value] }
proc ::startup::note {text} { puts stderr "startup: $text" }

# Return the sequencer's release of fast and its first count, in seconds after bias_en
proc ::startup::t_release {} {
    variable params
    variable t_ref
    return [expr {[dict get $params FAST_CYCLES] * $t_ref}]
}
proc ::startup::t_count {} {
    variable params
    variable t_ref
    return [expr {([dict get $params BIAS_CYCLES] + [dict get $params SETTLE_CYCLES]) * $t_ref}]
}

interp alias {} ::startup::meas {} ::osc::meas

# Return the vco instance line
# Every port of the oscillator is named here and nowhere else in the bench.
proc ::startup::vco {} {
    return "xvco vint vprop vref band2 band1 band0 ivtoi idac fast boost ck ckb vddo 0 vco\n"
}

# Build the start-up deck at one band
# bias_en and fast come from PWL sources through two kit inverters each, as the
# controller's outputs would. cp_int holds vint at the bias cell's vpreset through its
# preset switches, with both pumps off as in SEARCH, and the loop filter ties vprop to
# vref through R_P.
# outbuf has its own supply source so that its power can be read.
proc ::startup::deck {name band tstop step} {
    variable root
    variable dir
    variable t_enable
    variable edge
    variable vectors
    set t "* oscillator start-up from bias_en: $name\n.include $::osc::header\n.include $::osc::netlist\n"
    append t ".include [file join $root spice vco.sp]\n"
    append t "Vdd vdd 0 {vdd}\n"

    # bias_en through a driver
    append t ".subckt startup_inv a y vdd vss\n"
    append t "Xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68\n"
    append t "Xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84\n.ends\n"
    append t "Venin enin 0 PWL(0 0 $t_enable 0 [expr {$t_enable + $edge}] {vdd})\n"
    append t "xdrv1 enin enb vdd 0 startup_inv\nxdrv2 enb en vdd 0 startup_inv\n"

    # fast with bias_en, through a driver of its own
    set t_fast [expr {$t_enable + [t_release]}]
    append t "Vfastin fastin 0 PWL(0 0 $t_enable 0 [expr {$t_enable + $edge}] {vdd} $t_fast {vdd} [expr {$t_fast + $edge}] 0)\n"
    append t "xdrv3 fastin fastb vdd 0 startup_inv\nxdrv4 fastb fast vdd 0 startup_inv\n"
    set t_boost [expr {$t_enable + [dict get $::startup::params BOOST_CYCLES] * $::startup::t_ref}]
    append t "Vboostin boostin 0 PWL(0 0 $t_enable 0 [expr {$t_enable + $edge}] {vdd} $t_boost {vdd} [expr {$t_boost + $edge}] 0)\n"
    append t "xdrv5 boostin boostb vdd 0 startup_inv\nxdrv6 boostb boost vdd 0 startup_inv\n"

    # bias, cp_int in preset, loop filter, vmon
    append t "xbias en boost icpi icpp ivtoi_b idac vref vpre vdd 0 bias\nVcpp vdd icpp 0\n"
    append t "* vtoi's reference current, which marks the oscillator on\nVmv ivtoi ivtoi_b 0\n"
    append t "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
    append t "Vpreset preset 0 {vdd}\n"
    append t "Vic3 icode3 0 0\nVic2 icode2 0 {vdd}\nVic1 icode1 0 {vdd}\nVic0 icode0 0 0\n"
    append t "xcpi up upb dn dnb preset vpre icode3 icode2 icode1 icode0 icpi vint vdd 0 cp_int\n"
    append t "xfilter vint vprop vref vdd 0 loop_filter\n"
    append t "xmon vint vlow vhigh vdd 0 vmon\nClow vlow 0 5f\nChigh vhigh 0 5f\n"

    # oscillator at the band and its loads
    foreach i {2 1 0} {
        append t "Vb$i band$i 0 [expr {($band >> $i) & 1 ? "{vdd}" : 0}]\n"
    }
    append t "Vosc vddo 0 {vdd}\n"
    append t [vco]
    set loads [::osc::loads]
    set supplied [string map {"xob ck out vdd 0 outbuf" "xob ck out vddob 0 outbuf"} $loads]
    if {$supplied eq $loads} { error "startup: outbuf's instance not found in the oscillator's loads" }
    append t $supplied "Vob vddob 0 {vdd}\n"

    append t ".option method=trap bypass=0 klu\n"
    append t ".save [join $vectors]\n.tran $step $tstop 0 $step\n"
    append t ".control\nrun\n"
    append t "meas tran t_en when v(en)=[expr {$::startup::vdd / 2.0}] rise=1\n"
    append t "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append t "wrdata [file join $dir $name.txt] [join $vectors]\n.endc\n.end\n"
    return $t
}

# Run one start-up deck and measure it
proc ::startup::run {name band f_band ncyc} {
    variable dir
    variable t_enable
    set tstop [expr {$t_enable + max([t_count], [t_release]) + $ncyc / $f_band}]
    set step [format %.4g [expr {1.0 / $f_band / 50.0}]]
    file delete -force [file join $dir $name.txt]
    set log [::osc::run $name [deck $name $band $tstop $step]]
    set file [file join $dir $name.txt]
    if {![file exists $file]} { error "startup: $name: ngspice wrote no data" }
    set t_en [::osc::value $log t_en]
    set r [meas startup $file --ck v(ck) --out v(out) --on-current i(vmv) --vring v(xvco.vring) --fast v(fast) \
               --level [expr {$::startup::vdd / 2.0}] --vdd $::startup::vdd --t0 $t_en --count [t_count] --tol $::startup::tol --window $::startup::window \
               --final $::startup::final --last $::startup::last]

    # outbuf's power over the pin's periods
    set period [expr {1e-6 / [dict get $r f_final_mhz]}]
    set p [meas power $file --i i(vob) --v-value $::startup::vdd \
               --t0 [expr {$tstop - ($::startup::last + 2) * $period}] --t1 [expr {$tstop - $period}]]
    dict set r outbuf_power_mw [dict get $p power_mw]

    # levels where the run ends
    set v [meas value $file --sig v(vint) --t0 [expr {$tstop - 10 * $period}] --t1 [expr {$tstop - $period}]]
    dict set r vint_end_v [dict get $v last]
    set v [meas value $file --sig v(vint) --t0 0 --t1 $t_en]
    dict set r vint_disabled_v [dict get $v last]
    return $r
}

proc ::startup::main {} {
    variable cycles

    # Choose the band nearest 1.2 GHz at vpreset
    set vp [osc_vpreset]
    lassign [osc_band_near 1.2e9] band f_band
    note "band $band: [format %.1f [expr {$f_band / 1e6}]] MHz at vpreset [format %.4f $vp] V"

    # Run from bias_en, longer once if the clock has not settled
    set r ""
    foreach ncyc $cycles {
        if {![catch {run start_$ncyc $band $f_band $ncyc} r]} break
        if {![string match "*off its final value*" $r] || $ncyc == [lindex $cycles end]} { error $r }
        note "not settled after $ncyc cycles: [lindex [split [string trim $r] \n] end]"
        set r ""
    }
    note [format "vtoi's reference current at half its final value %.1f ns after bias_en, %d clock edges before it" \
              [dict get $r on_ns] [expr {int([dict get $r edges_before_on])}]]
    note [format "first clock edge after it %.1f ns after bias_en; largest gap against the periods before it %.2f ns over %.2f ns, ending %.1f ns after bias_en; longest gap %.2f ns" \
              [dict get $r first_edge_ns] [dict get $r stall_gap_ns] [dict get $r stall_reference_ns] \
              [dict get $r stall_end_ns] [dict get $r gap_max_ns]]
    note [format "fast released %.1f ns after bias_en, frequency step %+.3f %%; first count at %.1f ns" \
              [dict get $r fast_release_ns] [dict get $r release_step_pct] [expr {[t_count] * 1e9}]]
    # The band's frequency comes from bench osc's decks, whose filtered gates start settled.
    # The end of this run lies against it by what the filters had not settled when fast
    # fell, which they make up over their own time constant, far beyond the run.
    note [format "final frequency %+.2f %% against the band's settled %.1f MHz, drifting %+.3f %%/us from the first count" \
              [expr {100.0 * ([dict get $r f_final_mhz] * 1e6 / $f_band - 1.0)}] [expr {$f_band / 1e6}] \
              [dict get $r drift_pct_per_us]]
    note [format "vint %.4f V while disabled, %.4f V at the end (vpreset %.4f V)" \
              [dict get $r vint_disabled_v] [dict get $r vint_end_v] $vp]

    # Print the figures
    fig band $band
    fig vpreset_v $vp
    fig f_band_mhz [expr {$f_band / 1e6}]
    fig f_final_mhz [dict get $r f_final_mhz]
    fig stall_ratio [dict get $r stall_ratio]
    fig gap_max_periods [dict get $r gap_max_periods]
    fig gap_max_ns [dict get $r gap_max_ns]
    fig settle_ns [dict get $r settle_ns]
    fig settle_margin_ns [expr {[t_count] * 1e9 - [dict get $r settle_ns]}]
    # The settling time falls on a clock edge, so one period is its resolution.
    fig settle_margin_floor_ns [expr {1e3 / [dict get $r f_final_mhz]}]
    fig fast_release_ns [dict get $r fast_release_ns]
    fig release_step_pct [dict get $r release_step_pct]
    fig release_offset_pct [expr {100.0 * ([dict get $r f_final_mhz] * 1e6 / $f_band - 1.0)}]
    fig drift_pct_per_us [dict get $r drift_pct_per_us]
    fig vring_low_pct [dict get $r vring_low_pct]
    fig vring_low_ns [dict get $r vring_low_ns]
    fig on_ns [dict get $r on_ns]
    fig edges_before_on [dict get $r edges_before_on]
    fig first_edge_ns [dict get $r first_edge_ns]
    fig out_duty_pct [dict get $r out_duty_pct]
    fig out_duty_floor_pct [dict get $r out_duty_floor_pct]
    fig out_swing_v [dict get $r out_swing_v]
    fig out_swing_floor_v [dict get $r out_swing_floor_v]
    fig out_rise_ps [dict get $r out_rise_ps]
    fig out_fall_ps [dict get $r out_fall_ps]
    fig outbuf_power_mw [dict get $r outbuf_power_mw]
    fig cpu_min [cpu_minutes]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    ::startup::main
}
