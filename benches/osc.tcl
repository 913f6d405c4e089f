# Oscillator bench

source [file join [pwd] benches osclib.tcl]
source [file join [pwd] benches cputime.tcl]

proc fig {name value} { puts [format "%s = %.6g" $name $value] }
proc note {text} { puts stderr "osc: $text" }
proc pct {a b} { return [expr {100.0 * ($a - $b) / $b}] }

set started [clock milliseconds]
set vdd [osc_vdd]

# Check the cycle measure on known pulses
proc known_answer {period high} {
    set vdd $::osc::vdd
    set t "* known answer: pulses of period $period s, $high s high at vdd/2\n.include $::osc::header\n"
    append t ".subckt halfload top\nR1 top vring 1k\nR2 vring 0 1k\n.ends\n"
    append t "Vosc vddo 0 {vdd}\nxvco vddo halfload\nVref vref 0 {vdd/2}\n"
    set edge 50e-12
    append t "Vck ck 0 PULSE(0 {vdd} 0.1n $edge $edge [expr {$high - $edge}] $period)\n"
    append t ".tran 5p [expr {($::osc::nset + $::osc::ncnt + 4) * $period}] 0 5p\n.control\nrun\n"
    append t [::osc::meas_lines ka $::osc::nset $::osc::ncnt [expr {$vdd / 2.0}]]
    append t ".endc\n.end\n"
    set log [::osc::run "osc_known_[incr ::osc::seq]" $t]
    set r [::osc::point_result $log ka $::osc::ncnt $vdd]
    set want [dict create f [expr {1.0 / $period}] duty [expr {$high / $period}] \
                  p_osc [expr {$vdd * $vdd / 2000.0}] vring [expr {$vdd / 2.0}] vref [expr {$vdd / 2.0}]]
    dict for {k v} $want {
        if {abs([dict get $r $k] - $v) > 1e-4 * abs($v)} {
            error "osc: known answer $k: [dict get $r $k], expected $v"
        }
    }
    if {![catch {::osc::point_result $log kb $::osc::ncnt $vdd}]} {
        error "osc: a missing measure was read as a value"
    }
}
known_answer 1e-9 0.4e-9
known_answer 1.6e-9 0.96e-9

# Check the pushing measure on a clock whose frequency steps with vdd
proc known_pushing {f df} {
    set vdd $::osc::vdd
    set nset 12; set ncnt 32; set nskip 6; set step 0.01
    set tstep [expr {($nset + $ncnt + 1.5) / $f}]
    set tend [expr {$tstep + 1e-9}]
    set t "* known answer: a clock of $f Hz that steps by $df Hz with vdd\n.include $::osc::header\n"
    append t "Vsupply vsupply 0 {vdd}\nVstep vdd vsupply PWL(0 0 $tstep 0 $tend $step)\n"
    append t "Bck ck 0 V=[expr {$vdd / 2.0}]+[expr {0.45 * $vdd}]*sin(6.283185307179586*($f*time+$df*(time-$tend)*u(time-$tend)))\n"
    append t ".tran 5p [expr {$tend + ($nskip + $ncnt + 2.0) / $f}] 0 5p\n.control\nrun\n"
    append t [::osc::pushing_lines ka $nset $ncnt $nskip $tend [expr {$vdd / 2.0}]]
    append t ".endc\n.end\n"
    set log [::osc::run "osc_known_[incr ::osc::seq]" $t]
    set r [::osc::pushing_result $log ka $ncnt $tend]
    dict for {k v} [dict create f_before $f f_after [expr {$f + $df}] dvdd $step] {
        if {abs([dict get $r $k] - $v) > 1e-6 * abs($v)} {
            error "osc: known answer $k: [dict get $r $k], expected $v"
        }
    }
}
known_pushing 1.2e9 3e6
known_pushing 1.2e9 -0.6e6
note "cycle and pushing measures passed their known answers"

# Measure vmon's trip points and the window
lassign [osc_vmon_trips] vl vh
set vp [osc_vpreset]
lassign [::osc::window] wl wh
if {!($vl > 0.2 && $vh < $vdd - 0.2 && $wl < $vp && $vp < $wh)} {
    error "osc: implausible vmon trips $vl $vh around vpreset $vp"
}
note "vmon trips $vl V and $vh V, vpreset $vp V"

# Sweep every band at vpreset and both window edges
set bands {0 1 2 3 4 5 6 7}
foreach b $bands r [::osc::batch [lmap b $bands {list $b $vp 0}] -name osc_mid] {
    set fmid($b) [dict get $r f]
}
set edges {}
foreach b $bands { lappend edges [list $b $wl 0] [list $b $wh 0] }
set rs [::osc::batch $edges -name osc_edges]
foreach b $bands {
    set flo($b) [dict get [lindex $rs [expr {2 * $b}]] f]
    set fhi($b) [dict get [lindex $rs [expr {2 * $b + 1}]] f]
    note [format "band %d: %.1f %.1f %.1f MHz" $b [expr {$flo($b) / 1e6}] [expr {$fmid($b) / 1e6}] [expr {$fhi($b) / 1e6}]]
}

# Range, overlap, step and reach
# The reach counts the bands that the search can end on for 0.8 to 1.2 GHz, those whose
# frequency at vpreset lies within the 9.1 % search error of that range.
set search_error 9.1
set serving_low [expr {0.8e9 / (1.0 + $search_error / 100.0)}]
set serving_high [expr {1.2e9 / (1.0 - $search_error / 100.0)}]
set overlaps {}; set steps {}; set reach_low {}; set reach_high {}; set reach_all {}
foreach b $bands {
    if {!($flo($b) < $fmid($b) && $fmid($b) < $fhi($b))} { error "osc: band $b does not rise with vint" }
    set low [expr {-[pct $flo($b) $fmid($b)]}]
    set high [pct $fhi($b) $fmid($b)]
    lappend reach_all $low $high
    if {$fmid($b) >= $serving_low && $fmid($b) <= $serving_high} {
        lappend reach_low $low
        lappend reach_high $high
    }
    if {$b < 7} {
        set up [expr {$b + 1}]
        if {$fmid($up) <= $fmid($b)} { error "osc: band $up is not above band $b at vpreset" }
        lappend overlaps [expr {100.0 * ($fhi($b) - $flo($up)) / (0.5 * ($fhi($b) + $flo($up)))}]
        lappend steps [pct $fmid($up) $fmid($b)]
    }
}
if {[llength $reach_low] == 0} { error "osc: no band lies within $search_error % of 0.8 to 1.2 GHz at vpreset" }
note "bands serving 0.8 to 1.2 GHz: [llength $reach_low] of 8"
set reach_low_pct [tcl::mathfunc::min {*}$reach_low]
set reach_high_pct [tcl::mathfunc::min {*}$reach_high]

# Tune to 1.2 GHz, then the gains, the clamp and the top
lassign [osc_tune 1.2e9] bt vt ft
note [format "1.2 GHz: band %d, vint %.4f V, %.2f MHz" $bt $vt [expr {$ft / 1e6}]]
set dv 0.05
set around [list [list $bt [expr {$vt - $dv}] 0] [list $bt [expr {$vt + $dv}] 0] \
                [list $bt $vt [expr {-$dv}]] [list $bt $vt $dv] \
                [list $bt $vt -0.35] [list $bt $vt -0.25] [list $bt $vt 0.25] [list $bt $vt 0.35] \
                [list 7 $wh 0.35] [list $bt $vt 0]]
set rs [lmap r [::osc::batch $around -name osc_gain] {dict get $r f}]
lassign $rs fi0 fi1 fp0 fp1 fm35 fm25 fp25 fp35 fring
set kint [expr {($fi1 - $fi0) / (2 * $dv)}]
set kprop [expr {($fp1 - $fp0) / (2 * $dv)}]
note [format "vprop - vref -0.35 -0.25 +0.25 +0.35 V: %.1f %.1f %.1f %.1f MHz" \
          [expr {$fm35 / 1e6}] [expr {$fm25 / 1e6}] [expr {$fp25 / 1e6}] [expr {$fp35 / 1e6}]]
set at [lindex [::osc::batch [list [list $bt $vt 0]]] 0]

# Step the whole supply at the 1.2 GHz point
set push [osc_pushing $bt $vt $ft]
note [format "vdd step of 10 mV: %.3f to %.3f MHz, vring %.4f V" [expr {[dict get $push f_before] / 1e6}] \
          [expr {[dict get $push f_after] / 1e6}] [dict get $push vring]]

# Take the noise of the ring's current at the 1.2 GHz point
set noise [osc_ring_noise $bt $vt [dict get $at vring]]
note [format "ring current %.1f uA at vring %.4f V" [expr {[dict get $noise iring] * 1e6}] [dict get $at vring]]

# Rerun the 1.2 GHz point at both ends of the temperature range
# The drift is peak to peak over -40, 27 and 125 C, in % of the 27 C run.
set fh [open $::osc::header]; set header [read $fh]; close $fh
if {![regexp -line {^\.temp\s+([-+0-9.eE]+)} $header -> corner_temp]} { error "osc: no .temp in $::osc::header" }
foreach temp {-40 27 125} {
    if {$temp == $corner_temp} {
        set fT($temp) $ft
    } else {
        set fT($temp) [dict get [lindex [::osc::batch [list [list $bt $vt 0]] -temp $temp -name osc_t$temp] 0] f]
    }
    note [format "%4d C: %.2f MHz" $temp [expr {$fT($temp) / 1e6}]]
}
set fts [list $fT(-40) $fT(27) $fT(125)]
set drift [expr {100.0 * ([tcl::mathfunc::max {*}$fts] - [tcl::mathfunc::min {*}$fts]) / $fT(27)}]
set margin [expr {min($reach_low_pct, $reach_high_pct) - $search_error - $drift - 2.0}]

# Print the figures
fig vmon_low_v $vl
fig vmon_high_v $vh
fig window_low_v $wl
fig window_high_v $wh
fig vpreset_v $vp
set bop [osc_bias_op]
fig bias_vr_error_pct [expr {100.0 * ([dict get $bop fb] - [dict get $bop vdiv]) / [dict get $bop vdiv]}]
fig bias_vref_error_pct [expr {100.0 * ([dict get $bop vref] - [dict get $bop vdiv]) / [dict get $bop vdiv]}]
fig bias_iref_cpi_ua [expr {[dict get $bop icpi] * 1e6}]
fig fmin_mhz [expr {$flo(0) / 1e6}]
fig fmax_mhz [expr {$fhi(7) / 1e6}]
fig overlap_min_pct [tcl::mathfunc::min {*}$overlaps]
fig step_min_pct [tcl::mathfunc::min {*}$steps]
fig step_max_pct [tcl::mathfunc::max {*}$steps]
fig reach_low_pct $reach_low_pct
fig reach_high_pct $reach_high_pct
fig reach_all_bands_min_pct [tcl::mathfunc::min {*}$reach_all]
fig drift_pct $drift
fig reach_margin_pct $margin
fig kvco_int_mhz_per_v [expr {$kint / 1e6}]
fig kvco_prop_mhz_per_v [expr {$kprop / 1e6}]
fig fring_max_mhz [expr {$fring / 1e6}]
fig ring_current_ua [expr {[dict get $noise iring] * 1e6}]
fig ring_inoise_100k [dict get $noise in100k]
fig ring_inoise_1m [dict get $noise in1m]
fig vprop_vnoise_100k [dict get $noise vn100k]
fig vprop_vnoise_1m [dict get $noise vn1m]
fig kvco_int_per_v [expr {$kint / $ft}]
fig kvco_prop_per_v [expr {$kprop / $ft}]
fig osc_power_mw [expr {[dict get $at p_osc] * 1e3}]
fig ck_duty_pct [expr {100.0 * [dict get $at duty]}]
fig supply_pushing_mhz_per_v [expr {abs([dict get $push pushing]) / 1e6}]
fig supply_pushing_signed_mhz_per_v [expr {[dict get $push pushing] / 1e6}]
fig supply_pushing_floor_mhz_per_v [expr {abs([dict get $push floor]) / 1e6}]
note [format "done in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts [format "cpu_min = %.2f" [cpu_minutes]]
