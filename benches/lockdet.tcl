# lockdet: the lock detector's window
source [file join [pwd] benches cputime.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "lockdet: environment variable $name is not set"
        exit 2
    }
}
set header $::env(SIGNOFF_HEADER)
set cells $::env(SIGNOFF_NETLIST)
set dir $::env(SIGNOFF_DIR)
foreach path [list $header $cells] {
    if {![file readable $path]} {
        puts stderr "lockdet: cannot read $path"
        exit 2
    }
}

# Reference, edges and search
set period 25e-9
set first 1e-9
set edge 100e-12
set maxstep 20p
set bracket 2.5e-9
set steps 8
set window_low 0.7
set window_high 1.4

proc note {text} {
    puts stderr "lockdet: $text"
}

proc fail {text} {
    puts stderr "lockdet: $text"
    exit 1
}

# Run one deck
proc run_deck {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set handle [open $log r]
    set out [read $handle]
    close $handle
    if {$rc} {
        fail "ngspice failed on $name.sp (see $log): $message"
    }
    foreach pattern {{(?i)fatal error} {(?i)^\s*error[: ]} {(?i)simulation\(s\) aborted} {(?i)timestep too small} {(?i)singular matrix}} {
        if {[regexp -line $pattern $out match]} {
            fail "ngspice reports '$match' on $name.sp (see $log)"
        }
    }
    return $out
}

# Read one measure from a log
proc measure {out name} {
    if {[regexp -line "^\\s*[string tolower $name]\\s*=\\s*(\[-+0-9.eE\]+)" [string tolower $out] -> value]} {
        if {[string is double -strict $value]} {
            return $value
        }
    }
    fail "measure $name missing or failed"
}

# Print one figure
proc fig {name value format} {
    if {![string is double -strict $value]} {
        fail "figure $name is not a number: $value"
    }
    puts [format "%s = $format" $name $value]
}

# Write one kit transistor with its junction areas, as the netlisted cells have them
proc mos {name d g s b type w l} {
    set area [expr {$w * 0.29}]
    set perimeter [expr {2 * ($w + 0.29)}]
    return [format "%s %s %s %s %s sky130_fd_pr__%s_01v8 L=%s W=%s ad=%.4g as=%.4g pd=%.4g ps=%.4g\n" \
        $name $d $g $s $b $type $l $w $area $area $perimeter $perimeter]
}

# Build the source of a clock inverter, low while the clock is high
proc clock_source {rises} {
    global period edge
    set points "0 {vdd}"
    foreach t $rises {
        set fall [expr {$t + $period / 2}]
        append points [format " %.6e {vdd} %.6e 0 %.6e 0 %.6e {vdd}" \
            [expr {$t - $edge}] $t [expr {$fall - $edge}] $fall]
    }
    return "PWL($points)"
}

# Build one copy: its own clock inverters, pfd loaded by the pumps' switch gates, lockdet and a logic input
proc copy {tag offsets} {
    global period first
    set refs {}
    set fbs {}
    set k 0
    foreach offset $offsets {
        set t [expr {$first + $k * $period}]
        lappend refs $t
        lappend fbs [expr {$t + $offset}]
        incr k
    }
    set text "* copy $tag\n"
    append text "Vsr_$tag sr_$tag 0 [clock_source $refs]\n"
    append text "Vsf_$tag sf_$tag 0 [clock_source $fbs]\n"
    foreach {source net} [list sr_$tag ref_$tag sf_$tag fb_$tag] {
        append text [mos XPd_$net $net $source vdd vdd pfet 2.0 0.15]
        append text [mos XNd_$net $net $source 0 0 nfet 1.0 0.15]
    }
    append text "Xpfd_$tag ref_$tag fb_$tag vdd up_$tag upb_$tag dn_$tag dnb_$tag vdd 0 pfd\n"

    # Load each pfd output with both pumps' switch gates
    foreach net [list up_$tag upb_$tag] {
        append text [mos XPi_$net vdd $net vdd vdd pfet 1.5 0.5]
        append text [mos XPp_$net vdd $net vdd vdd pfet 3.0 0.15]
    }
    foreach net [list dn_$tag dnb_$tag] {
        append text [mos XNi_$net 0 $net 0 0 nfet 1.5 0.15]
        append text [mos XNp_$net 0 $net 0 0 nfet 1.5 0.15]
    }

    # Add lockdet, with a logic input and its wire on phase_ok
    append text "Xld_$tag ref_$tag up_$tag dn_$tag ok_$tag vddl 0 lockdet\n"
    append text [mos XPo_$tag okb_$tag ok_$tag vdd vdd pfet 0.84 0.15]
    append text [mos XNo_$tag okb_$tag ok_$tag 0 0 nfet 0.42 0.15]
    append text "Cwo_$tag ok_$tag 0 5f\n"
    return $text
}

# Measure one cycle of one copy: pin times, pulse widths, phase_ok at ref's falling edge
proc cycle_measures {tag k hold} {
    global period first
    set from [format %.6e [expr {$first + $k * $period - $period / 4}]]
    set n [expr {$k + 1}]
    set text ""
    append text ".meas tran tr_${tag}_$k WHEN v(ref_$tag)='vdd/2' RISE=$n\n"
    append text ".meas tran tf_${tag}_$k WHEN v(fb_$tag)='vdd/2' RISE=1 TD=$from\n"
    foreach s {up dn} {
        append text ".meas tran r${s}_${tag}_$k WHEN v(${s}_$tag)='vdd/2' RISE=1 TD=$from\n"
        append text ".meas tran f${s}_${tag}_$k WHEN v(${s}_$tag)='vdd/2' FALL=1 TD=$from\n"
    }
    append text ".meas tran ok_${tag}_$k FIND v(ok_$tag) WHEN v(ref_$tag)='vdd/2' FALL=$n\n"
    if {$hold} {
        set low_half [format %.6e [expr {$first + ($k + 0.75) * $period}]]
        append text ".meas tran hold_${tag}_$k FIND v(ok_$tag) AT=$low_half\n"
    }
    return $text
}

# Write one deck of copies, stopped a fraction of a period after its last rising edge
proc deck {name copies cycles extra length} {
    global header cells period first maxstep
    set stop [format %.6e [expr {$first + ($cycles - 1 + $length) * $period + 1e-9}]]
    set text "* lockdet bench: $name\n.include $header\n.include $cells\n"
    # Merge breakpoints closer than 0.1 ps. Without this, ngspice stopped on a time step of 6e-24 s
    # at a clock source's corner when the maximum step was 5 ps.
    append text ".option method=trap minbreak=1e-13\n"
    append text "Vdd vdd 0 {vdd}\nVld vddl 0 {vdd}\n"
    foreach {tag offsets} $copies {
        append text [copy $tag $offsets]
    }
    append text $extra
    append text ".tran 1p $stop 0 $maxstep\n.end\n"
    return $text
}

# Read one judged cycle: error at the pins (fb late positive), widths, phase_ok as 0 or 1, and
# whether phase_ok still has that value halfway through the low half of ref
proc judged {out tag k hold} {
    set vdd [measure $out vdd_level]
    set error [expr {[measure $out tf_${tag}_$k] - [measure $out tr_${tag}_$k]}]
    foreach s {up dn} {
        set width($s) [expr {[measure $out f${s}_${tag}_$k] - [measure $out r${s}_${tag}_$k]}]
        if {$width($s) <= 0} {
            fail "copy $tag cycle $k: $s falls before it rises"
        }
    }
    set level [measure $out ok_${tag}_$k]
    if {$level > 0.9 * $vdd} {
        set ok 1
    } elseif {$level < 0.1 * $vdd} {
        set ok 0
    } else {
        fail "copy $tag cycle $k: phase_ok at $level V when ref falls, not a logic level"
    }
    set held 1
    if {$hold} {
        set later [measure $out hold_${tag}_$k]
        set held [expr {$ok ? $later > 0.9 * $vdd : $later < 0.1 * $vdd}]
    }
    return [list $error $width(up) $width(dn) $ok $held]
}

# Check the settled and large errors
# Cycle 0 brings pfd and lockdet out of their power-up state and is not judged.
set errors [list 0 0 100e-12 -100e-12 $bracket 0 [expr {-$bracket}] 0]
set measures ""
for {set k 1} {$k < [llength $errors]} {incr k} {
    append measures [cycle_measures s $k 1]
}
set from [format %.6e [expr {$first + $period - 2e-9}]]
set to [format %.6e [expr {$first + 2 * $period - 2e-9}]]
append measures ".meas tran ild AVG i(Vld) FROM=$from TO=$to\n"
append measures ".meas tran vdd_level AVG v(vdd) FROM=$from TO=$to\n"
note "settled and large errors: [llength $errors] cycles"
set out [run_deck lockdet_settled [deck settled [list s $errors] [llength $errors] $measures 0.75]]
set vdd [measure $out vdd_level]
set power [expr {-[measure $out ild] * $vdd * 1e6}]
foreach k {1 2 3 4 5 6 7} {
    set result($k) [judged $out s $k 1]
}
set small 1
foreach k {1 2 3} {
    if {![lindex $result($k) 3] || ![lindex $result($k) 4]} {
        set small 0
        note "phase_ok not held high at an error of [format %.0f [expr {[lindex $result($k) 0] * 1e12}]] ps"
    }
}
set large 1
foreach k {4 5 6 7} want {0 1 0 1} {
    if {[lindex $result($k) 3] != $want || ![lindex $result($k) 4]} {
        set large 0
        note "cycle $k: phase_ok not held at $want after an error of [format %.0f [expr {[lindex $result($k) 0] * 1e12}]] ps"
    }
}
if {[lindex $result(4) 3] || [lindex $result(6) 3]} {
    fail "phase_ok stays high at an error of [format %.1f [expr {$bracket * 1e9}]] ns, so the window is not bracketed"
}
if {[lindex $result(1) 3] == 0} {
    fail "phase_ok low with coinciding edges, so the window is not bracketed"
}

# Bisect both signs together
set low(up) 0.0
set low(dn) 0.0
set high(up) $bracket
set high(dn) $bracket
set low_at(up) [lrange $result(1) 0 2]
set low_at(dn) [lrange $result(1) 0 2]
set high_at(up) [lrange $result(4) 0 2]
set high_at(dn) [lrange $result(6) 0 2]
for {set step 1} {$step <= $steps} {incr step} {
    set mid(up) [expr {($low(up) + $high(up)) / 2}]
    set mid(dn) [expr {($low(dn) + $high(dn)) / 2}]
    set measures "[cycle_measures late 1 0][cycle_measures early 1 0]"
    set from [format %.6e $first]
    set to [format %.6e [expr {$first + $period}]]
    append measures ".meas tran vdd_level AVG v(vdd) FROM=$from TO=$to\n"
    set copies [list late [list 0 $mid(up)] early [list 0 [expr {-$mid(dn)}]]]
    note [format "step %d of %d: fb late %.1f ps, fb early %.1f ps" $step $steps [expr {$mid(up) * 1e12}] [expr {$mid(dn) * 1e12}]]
    set out [run_deck lockdet_step$step [deck step$step $copies 2 $measures 0.5]]
    foreach side {up dn} tag {late early} {
        set r [judged $out $tag 1 0]
        if {[lindex $r 3]} {
            set low($side) $mid($side)
            set low_at($side) [lrange $r 0 2]
        } else {
            set high($side) $mid($side)
            set high_at($side) [lrange $r 0 2]
        }
    }
}

# Take each sign's window halfway between its last two cases
set column(up) 1
set column(dn) 2
foreach side {up dn} {
    set c $column($side)
    set width($side) [expr {([lindex $low_at($side) $c] + [lindex $high_at($side) $c]) / 2 * 1e9}]
    set threshold($side) [expr {abs([lindex $low_at($side) 0] + [lindex $high_at($side) 0]) / 2 * 1e9}]
    set resolution($side) [expr {abs([lindex $high_at($side) $c] - [lindex $low_at($side) $c]) * 1e12}]
}

# Report the sign nearer a window edge as t_w_ns
proc margin {value} {
    global window_low window_high
    return [expr {min($value - $window_low, $window_high - $value)}]
}
if {[margin $width(dn)] < [margin $width(up)]} {
    set worst $width(dn)
} else {
    set worst $width(up)
}

fig t_w_ns $worst %.3f
fig t_w_up_ns $width(up) %.3f
fig t_w_dn_ns $width(dn) %.3f
fig t_err_up_ns $threshold(up) %.3f
fig t_err_dn_ns $threshold(dn) %.3f
fig t_w_resolution_ps [expr {max($resolution(up), $resolution(dn))}] %.1f
fig ok_small_error $small %d
fig flags_large_error $large %d
fig lockdet_power_uw $power %.3f
puts [format "cpu_min = %.2f" [cpu_minutes]]
