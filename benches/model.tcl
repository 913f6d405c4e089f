# model.tcl: bench model, block decks and the phase-domain loop

set root [pwd]
source [file join $root benches osclib.tcl]
source [file join $root benches cputime.tcl]
source [file join $root benches blocks.tcl]

# The PFD's sampling delay, T_ref / 2, follows from f_ref by definition
set FREF    40e6
set DVPROP  0.05
set FZ_CI   1e6

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}


# python_lines: runs python3 -m model with args, returns its stdout lines
proc python_lines {args} {
    if {[catch {exec python3 -m model {*}$args 2>@stderr} out]} { fail "python3 -m model $args failed: $out" }
    return [split [string trim $out] "\n"]
}

::osc::setup
set vdd $::osc::vdd

# Check the step deck's measure on a clock of known gains: its frequency is
# f0 + K_I (vint - v0) + K_P (vprop - vref), its phase the integral of that on a 1 F
# capacitor, and vint and vprop step as osc_gain_steps steps them
proc known_steps {f0 k_int k_prop} {
    set vdd $::osc::vdd
    set nset 6; set ncnt 8; set nskip 4; set dv 0.1; set v0 0.85
    set ts1 [expr {($nset + $ncnt + 3.0) / $f0}]
    set ts2 [expr {$ts1 + 1e-9 + ($nskip + $ncnt + 1.5) / $f0}]
    set tstop [expr {$ts2 + 1e-9 + ($nskip + $ncnt + 2.0) / $f0}]
    set t "* known answer: a clock of [expr {$f0 / 1e6}] MHz, K_I [expr {$k_int / 1e6}] and K_P [expr {$k_prop / 1e6}] MHz/V\n"
    append t ".include $::osc::header\nVref vref 0 0.9\n"
    append t "Vint vint 0 PWL(0 $v0 $ts1 $v0 [expr {$ts1 + 1e-9}] [expr {$v0 + $dv}])\n"
    append t "Vdp vprop vref PWL(0 0 $ts2 0 [expr {$ts2 + 1e-9}] $dv)\n"
    append t "Bf 0 phase I=$f0+$k_int*(v(vint)-$v0)+$k_prop*(v(vprop)-v(vref))\nCphase phase 0 1\n.ic v(phase)=0\n"
    append t "Bck ck 0 V=[expr {$vdd / 2.0}]+[expr {0.45 * $vdd}]*sin(6.283185307179586*v(phase))\n"
    append t ".tran 2p $tstop 0 2p uic\n.control\nrun\n"
    set level [expr {$vdd / 2.0}]
    append t [::osc::span_lines ka [expr {$nset + 1}] $ncnt 0 $level]
    append t [::osc::span_lines kb $nskip $ncnt [expr {$ts1 + 1e-9}] $level]
    append t [::osc::span_lines kc $nskip $ncnt [expr {$ts2 + 1e-9}] $level]
    append t ".endc\n.end\n"
    set log [::osc::run "model_known_[incr ::osc::seq]" $t]
    lassign [::osc::step_gains [::osc::span_result $log ka $ncnt] [::osc::span_result $log kb $ncnt] \
                 [::osc::span_result $log kc $ncnt]] ki kp
    foreach {name got want} [list K_I $ki $k_int K_P $kp $k_prop] {
        if {abs($got - $want) > 2e-3 * $want} { fail "known answer $name: [expr {$got / 1e6}] MHz/V, expected [expr {$want / 1e6}]" }
    }
}
known_steps 1.0e9 450e6 320e6
known_steps 1.4e9 800e6 600e6
puts stderr "model.tcl: the step deck's measure passed its known answers"
set dir $::osc::dir
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
set clock_bench [clock milliseconds]

# Find the control window
lassign [::osc::window] wl wh
set vpre [osc_vpreset]
set n_list {}
for {set n 20} {$n <= 30} {incr n} { lappend n_list $n }
set f_hi [expr {[tcl::mathfunc::max {*}$n_list] * $FREF}]
puts stderr "model.tcl: corner $corner, window $wl to $wh V, vpreset $vpre V"

# Measure the bands on the window's grid with vprop at vref +- DVPROP
# The grid holds both window edges and vpreset, where the search compares the bands. Only
# the bands whose range over the window holds some N f_ref get the inner points.
set grid [list $wl [expr {($wl + $vpre) / 2}] $vpre [expr {($vpre + $wh) / 2}] $wh]
set steps [list -$DVPROP $DVPROP]

# Seed osclib's run lengths, which it estimates from points at vprop = vref only
set seeds [::osc::batch [lmap b {0 1 2 3 4 5 6 7} {list $b $vpre 0}] -name model_seed]

# Find the pump codes the controller takes from its first count, band 4 at vpreset
set band4 [dict get [lindex $seeds 4] f]
set code_list {}
foreach line [python_lines trim $band4] {
    if {![regexp {^(\d+) (\d+) (\d+) (\d+)$} $line -> n count code_i code_p]} { fail "unparsed pump code line: $line" }
    lappend code_list $code_i $code_p
}
set code_list [lsort -integer -unique $code_list]
lassign [lindex [python_lines trim $band4 --nominal] end] n30 count30 code30_i code30
if {$n30 != 30} { fail "no nominal count at N = 30" }
puts stderr [format "model.tcl: band 4 at vpreset %.2f MHz, count %d at N = 30, pump codes %s" [expr {$band4 / 1e6}] $count30 $code_list]

# Find the bands that hold some N f_ref
set points {}
foreach b {0 1 2 3 4 5 6 7} { foreach v [list $wl $wh] { foreach d $steps { lappend points [list $b $v $d] } } }
set results [::osc::batch $points -name model_edges]
set kept {}
foreach b {0 1 2 3 4 5 6 7} {
    lassign [lmap r [lrange $results [expr {4 * $b}] [expr {4 * $b + 3}]] {dict get $r f}] low_minus low_plus high_minus high_plus
    set f_low [expr {($low_minus + $low_plus) / 2}]
    set f_high [expr {($high_minus + $high_plus) / 2}]
    set holds [llength [lmap n $n_list {expr {$f_low <= $n * $FREF && $n * $FREF <= $f_high ? $n : [continue]}}]]
    puts stderr [format "model.tcl: band %d, %.1f to %.1f MHz over the window, holds %d of the N f_ref" $b [expr {$f_low / 1e6}] [expr {$f_high / 1e6}] $holds]
    if {$holds} { lappend kept $b }
}
if {![llength $kept]} { fail "no band holds any N f_ref over the control window" }

# Measure the kept bands over the whole grid
set points {}
foreach b $kept { foreach v $grid { foreach d $steps { lappend points [list $b $v $d] } } }
set osc_rows {}
set vring_pick {}
foreach p $points r [::osc::batch $points -name model_grid] {
    lassign $p b v d
    lappend osc_rows [format "osc %d %.6f %.4f %.6e" $b $v $d [dict get $r f]]
    if {![info exists fgrid($b,$v)]} { set fgrid($b,$v) 0.0 }
    set fgrid($b,$v) [expr {$fgrid($b,$v) + 0.5 * [dict get $r f]}]
    # vring nearest 30 f_ref at vpreset, for vtoi's iout in the .ac deck
    if {$v == $vpre} {
        set cost [expr {abs([dict get $r f] - $f_hi)}]
        if {$vring_pick eq "" || $cost < [lindex $vring_pick 0]} { set vring_pick [list $cost [dict get $r vring] $b] }
    }
}
set vring [lindex $vring_pick 1]
set clamp_band [lindex $vring_pick 2]
puts stderr "model.tcl: bands $kept; oscillator points: 8 seeds, 32 at the window's edges, [expr {6 * [llength $kept]}] inside; vring [format %.3f $vring] V for the .ac deck"

# The gains the loop sees: at both window edges and vpreset of the bands that the sweep and
# the noise model take (python3 -m model bands), one transient from that operating point
# steps vint by 2 DVPROP, then vprop by 2 DVPROP, each read over 8 periods from 2 ns after
# its step (osc_gain_steps). A filtered bias gate that a step kicks holds the kick for tens of
# us, so these gains, not the settled points' differences, set the loop's bandwidth and
# margin (note on the held oscillator gain); the model interpolates their ratio to the
# settled gains at the grid's other two points.
set search_inputs [file join $dir model_search.txt]
set fh [open $search_inputs w]
puts $fh "# bench model, corner $corner: the osc records and the search's scalars, for python3 -m model bands"
puts $fh "f_ref_hz $FREF\nwindow_v $wl $wh\nvpreset_v $vpre\ndvprop_v $DVPROP\nband4_hz $band4"
puts $fh [join $osc_rows "\n"]
close $fh
set searched [lindex [python_lines bands $search_inputs] end]
if {![regexp {^\d( \d)*$} $searched]} { fail "unparsed band list from the model: $searched" }
set step_points {}
foreach b $searched { foreach v [list $wl $vpre $wh] { lappend step_points [list $b $v $fgrid($b,$v)] } }
set held_rows {}
set steps [osc_gain_steps $step_points -dv [expr {2 * $DVPROP}] -name model_held]
foreach p $step_points r $steps {
    lassign $p b v f
    lappend held_rows [format "held %d %.6f %.6e %.6e" $b $v [dict get $r k_int] [dict get $r k_prop]]
}
set floor [lindex $steps 0]
puts [format "held_floor_mhz_per_v = %.4f" [expr {max(abs([dict get $floor floor_int]), abs([dict get $floor floor_prop])) / 1e6}]]
puts stderr "model.tcl: held gains of bands $searched at [llength $step_points] points; the held run's floor [format %.3f [expr {[dict get $floor floor_int] / 1e6}]] and [format %.3f [expr {[dict get $floor floor_prop] / 1e6}]] MHz/V (K_I, K_P) at band [lindex $step_points 0 0], vint [lindex $step_points 0 1] V"

# vtoi's proportional pair across its whole swing, for the cold start: the band nearest
# 30 f_ref at vpreset, vprop - vref from -CLAMP_X to +CLAMP_X in eight steps (the pumps can
# drive x about 0.5 V through R_P, and the pair runs out of current well before that)
set CLAMP_X 0.35
set points [lmap k {0 1 2 3 4 5 6 7 8} { list $clamp_band $vpre [format %.4f [expr {$CLAMP_X * ($k - 4) / 4.0}]] }]
set clamp_rows {}
set clamp_f {}
foreach p $points r [::osc::batch $points -name model_clamp] {
    lassign $p b v d
    lappend clamp_rows [format "clamp %d %.6f %.4f %.6e" $b $v $d [dict get $r f]]
    lappend clamp_f [format %.1f [expr {[dict get $r f] / 1e6}]]
}
puts stderr "model.tcl: clamp of band $clamp_band at vpreset, x = -$CLAMP_X to +$CLAMP_X V: $clamp_f MHz"

# Pump currents, 0.32 V past the window for the cold start's compliance, and the loop filter
# with vtoi's inputs
if {[catch {::blocks::pump_rows model_pump $code_list $wl $wh $vpre 0.32} result]} { fail $result }
lassign $result vref pump_rows
if {[catch {::blocks::filter model_ac $code30 $vpre $vring $FZ_CI} result]} { fail $result }
lassign $result r_prop c_prop c_int c_int10
puts stderr [format "model.tcl: R_P %.3f kOhm, C_P %.4f pF, C_I %.4f pF at %.0f kHz, %.4f pF at %.0f kHz" \
    [expr {$r_prop / 1e3}] [expr {$c_prop * 1e12}] [expr {$c_int * 1e12}] [expr {$FZ_CI / 1e3}] \
    [expr {$c_int10 * 1e12}] [expr {$FZ_CI / 1e4}]]

# Write the model's inputs and run it
set inputs [file join $dir model_inputs.txt]
set fh [open $inputs w]
puts $fh "# bench model, corner $corner: block decks of this run"
puts $fh "f_ref_hz $FREF\nwindow_v $wl $wh\nvpreset_v $vpre\nvref_v $vref\ndvprop_v $DVPROP\nband4_hz $band4"
puts $fh [format "filter %.6e %.6e %.6e" $r_prop $c_prop $c_int]
puts $fh [join $osc_rows "\n"]
puts $fh [join $held_rows "\n"]
puts $fh [join $pump_rows "\n"]
puts $fh [join $clamp_rows "\n"]
close $fh
set figures [python_lines sweep $inputs --write [file join $dir model_cases.txt]]
foreach line $figures {
    if {![regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value] || ![string is double -strict $value]} {
        fail "unparsed line from the model: $line"
    }
    puts $line
}

# ---- Cold start to the lock flag ----

# Run bench lockdet's decks for the window t_w, in a folder of their own
set lockdet_dir [file join $dir lockdet]
file mkdir $lockdet_dir
set bench_dir $::env(SIGNOFF_DIR)
set ::env(SIGNOFF_DIR) $lockdet_dir
set rc [catch {exec tclsh [file join $root benches lockdet.tcl] 2>@stderr} lockdet_out]
set ::env(SIGNOFF_DIR) $bench_dir
if {$rc} { fail "bench lockdet's decks failed: $lockdet_out" }
set tw {}
foreach name {t_err_up_ns t_err_dn_ns} {
    if {![regexp -line "^$name = (\\S+)\$" $lockdet_out -> value] || ![string is double -strict $value]} {
        fail "bench lockdet's decks printed no $name"
    }
    lappend tw $value
}
puts stderr "model.tcl: lockdet window [lindex $tw 0] ns (fb late), [lindex $tw 1] ns (fb early) from bench lockdet's decks in $lockdet_dir"

# Run the cold start over N and the band comb's position
foreach line [python_lines coldstart $inputs --tw-ns {*}$tw --write [file join $dir coldstart_cases.txt]] {
    if {![regexp {^lock_(time|quiet)_us = ([-+0-9.eE]+)$} $line -> - value] || ![string is double -strict $value]} {
        fail "unparsed line from the cold start: $line"
    }
    puts $line
}

# ---- End of the cold start ----

# ------------------------------------------------------------ random jitter
# Noise decks at N = 30's lock point, then the noise model. Every figure of this block is an
# estimate from .noise at bias points and the ring's phase kicks.
source [file join $root benches noise.tcl]
set lock [lindex [python_lines noise $inputs --n 30] end]
if {![regexp {^lock 30 (\d+) ([-+0-9.eE]+) (\d+) (\d+)$} $lock -> band_lock vint_lock code_i_lock code_p_lock]} {
    fail "unparsed lock point: $lock"
}
set band_other [expr {$band_lock == 7 ? 6 : $band_lock + 1}]
if {[catch {::noise::run model_noise $band_lock $band_other $vint_lock $vref $code_i_lock $code_p_lock 30} result]} { fail $result }
lassign $result noise_records noise_wave
foreach line [python_lines noise $inputs --n 30 --noise $noise_records --wave $noise_wave] {
    if {![regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value] || ![string is double -strict $value]} {
        fail "unparsed line from the noise model: $line"
    }
    puts $line
}
# ------------------------------------------------------------ end of random jitter

puts stderr "model.tcl: [format %.0f [expr {([clock milliseconds] - $clock_bench) / 1000.0}]] s"
puts [format "cpu_min = %.2f" [cpu_minutes]]
