# noise.tcl: noise decks of bench model at one lock point

# Every deck here is small-signal noise at a bias point or a noiseless transient: ngspice's
# devices are silent in transient, so the model builds random jitter from these. The .noise
# decks keep the default sparse solver, since KLU breaks .noise.

namespace eval ::noise {
    variable fstart 1e3
    variable fstop  1e8
    variable points_per_decade 10
    variable kicks 24
    variable kick_spacing 5
    variable settle_cycles 20
    variable kick_charge 5e-15
    variable kick_width 10e-12
    variable kick_edge 2e-12
    variable points_per_cycle 200
    # op0 carries the ring's start-up capacitor, so a plain node is kicked
    variable node op1
}

proc ::noise::bits {band} {
    set t ""
    foreach i {2 1 0} { append t "Vb$i band$i 0 [expr {($band >> $i) & 1 ? {{vdd}} : 0}]\n" }
    return $t
}

# ::noise::blocks path: the spectra of one .noise run's vectors (`wrdata all` with names),
# each device's total density squared and summed by the top instance that holds it.
# Returns a dict of block to a list of {f psd}; the blocks' sum must match onoise_spectrum.
proc ::noise::blocks {path} {
    if {![file readable $path]} { error "no noise file $path" }
    set fh [open $path]; set names [regexp -all -inline {\S+} [gets $fh]]; set text [read $fh]; close $fh
    set total_column [lsearch -exact $names onoise_spectrum]
    if {$total_column < 0} { error "$path: no onoise_spectrum" }
    set columns {}
    for {set c 0} {$c < [llength $names]} {incr c} {
        set name [lindex $names $c]
        if {[regexp {^onoise\.m\.([^.]+)\..*\.msky130_fd_pr__\w+$} $name -> block]
            || [regexp {^onoise_r\.([^.]+)\..*\.(rbody|rhead)$} $name -> block]} {
            lappend columns $c $block
        }
    }
    if {![llength $columns]} { error "$path: no device's noise" }
    set spectra [dict create]
    set rows 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != [llength $names]} { error "$path: row of [llength $words] values, [llength $names] expected" }
        set f [lindex $words 0]
        set sums [dict create]
        foreach {c block} $columns { dict incr sums $block 0 }
        foreach {c block} $columns {
            set v [lindex $words $c]
            dict set sums $block [expr {[dict get $sums $block] + $v * $v}]
        }
        set total [expr {[lindex $words $total_column] ** 2}]
        set sum [tcl::mathop::+ {*}[dict values $sums]]
        if {abs($sum - $total) > 1e-6 * $total} { error "$path: the devices' noise adds to $sum, not $total, at $f Hz" }
        dict for {block psd} $sums { dict lappend spectra $block [list $f $psd] }
        incr rows
    }
    if {$rows < 2} { error "$path holds no sweep" }
    return $spectra
}

# ::noise::ring_current name band other vint vring: .noise of the current into the ring
# The ring is replaced by a source that holds vring, bias, vtoi, band_dac and loop_filter
# (vint held at the lock point, vprop returned to vref through R_P) drive it. The current
# is also read at band other, with vring held, for the band step's current. Returns
# {iring iring_other spectra}, spectra from ::noise::blocks in A^2/Hz.
proc ::noise::ring_current {name band other vint vring} {
    variable fstart; variable fstop; variable points_per_decade
    set dir $::osc::dir
    set t [::osc::common "$name: current noise into the ring, band $band, vint $vint, vring $vring"]
    append t "* vint is the .noise input, so it carries an AC magnitude\nVint vint 0 $vint ac 1\n"
    append t [::noise::bits $band]
    append t "xvtoi vint vprop vref ivtoi fast boost vring vdd 0 vtoi\n"
    append t "xdac band2 band1 band0 idac fast boost vring vdd 0 band_dac\n"
    append t "xf vint vprop vref vdd 0 loop_filter\n"
    append t "* the ring's supply node held at its running voltage; Hsense reads its current as 1 V/A\n"
    append t "Vring vring 0 $vring\nHsense isense 0 Vring 1\n"
    append t ".control\nset wr_singlescale\nop\nlet iring = i(Vring)\nprint iring\n"
    append t "noise v(isense) Vint dec $points_per_decade $fstart $fstop 1\nsetplot noise1\n"
    append t "set wr_vecnames\nwrdata [file join $dir ${name}_all.txt] all\n"
    foreach i {2 1 0} { append t "alter Vb$i dc=[expr {($other >> $i) & 1 ? $::osc::vdd : 0}]\n" }
    append t "op\nlet iother = i(Vring)\nprint iother\n.endc\n.end\n"
    set log [::osc::run $name $t]
    foreach key {iring iother} {
        if {![regexp -line -nocase "^\\s*$key\\s*=\\s*(\[-+0-9.eE\]+)" $log -> $key]} { error "$name: $key not printed" }
    }
    return [list $iring $iother [::noise::blocks [file join $dir ${name}_all.txt]]]
}

proc ::noise::code_bits {code} {
    return [lmap b {3 2 1 0} {expr {($code >> $b) & 1 ? "vdd" : "0"}}]
}

# ::noise::pumps name code_i code_p vint vref: .noise of both pumps while on, and the PFD's
# reset width
# Both pumps sit with up and dn asserted, as in the PFD's reset pulse, their outputs held at
# vint and vref by sources whose currents Hsi and Hsp read as 1 V/A. A second copy of the
# pumps, driven by the PFD from aligned ref and fb edges, gives the width in which up and dn
# are both high. Returns {reset_s int_file prop_file}, each file "f psd" in A^2/Hz.
proc ::noise::pumps {name code_i code_p vint vref} {
    variable fstart; variable fstop; variable points_per_decade
    set dir $::osc::dir
    set bits_i [::noise::code_bits $code_i]
    set bits_p [::noise::code_bits $code_p]
    set t "* $name: pump noise while on, codes $code_i and $code_p, and the PFD's reset width\n"
    append t ".include $::osc::header\n.include $::osc::netlist\nVdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
    foreach c {s t} {
        append t "xb$c en 0 icpi_$c icpp_$c ivtoi_$c idac_$c vref_$c vpre_$c vdd 0 bias\n"
        append t "Vv$c vdd ivtoi_$c 0\nVa$c vdd idac_$c 0\n"
    }
    append t "* both on, outputs held\n"
    append t "Xis vdd 0 vdd 0 0 vpre_s $bits_i icpi_s ois vdd 0 cp_int\n"
    append t "Xps vdd 0 vdd 0 $bits_p icpp_s ops vdd 0 cp_prop\n"
    append t "Voi ois 0 $vint ac 1\nHsi si 0 Voi 1\nVop ops 0 $vref\nHsp sp 0 Vop 1\n"
    append t "* the PFD on aligned edges with 50 ps ramps; the second pair is judged\n"
    append t "Vref ref 0 PWL(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd})\n"
    append t "Vfb fb 0 PWL(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd})\n"
    append t "Xpfd ref fb vdd up upb dn dnb vdd 0 pfd\n"
    append t "Xit up upb dn dnb 0 vpre_t $bits_i icpi_t oit vdd 0 cp_int\n"
    append t "Xpt up upb dn dnb $bits_p icpp_t opt vdd 0 cp_prop\n"
    append t "Vot oit 0 $vint\nVpt opt 0 $vref\n"
    append t ".option method=trap\n.control\nset wr_singlescale\n"
    append t "noise v(si) Voi dec $points_per_decade $fstart $fstop\nsetplot noise1\n"
    append t "let psd = onoise_spectrum * onoise_spectrum\nwrdata [file join $dir ${name}_int.txt] psd\n"
    append t "noise v(sp) Voi dec $points_per_decade $fstart $fstop\nsetplot noise3\n"
    append t "let psd = onoise_spectrum * onoise_spectrum\nwrdata [file join $dir ${name}_prop.txt] psd\n"
    append t "tran 2p 8n 0 5p\n"
    set half [expr {$::osc::vdd / 2.0}]
    foreach s {up dn} {
        append t "meas tran ${s}_rise when v($s)=$half rise=1 td=5n\nmeas tran ${s}_fall when v($s)=$half fall=1 td=5n\n"
    }
    append t ".endc\n.end\n"
    set log [::osc::run $name $t]
    foreach k {up_rise up_fall dn_rise dn_fall} { set $k [::osc::value $log $k] }
    set reset [expr {min($up_fall, $dn_fall) - max($up_rise, $dn_rise)}]
    if {$reset <= 0 || $reset > 2e-9} { error "$name: up and dn both high for $reset s" }
    return [list $reset [file join $dir ${name}_int.txt] [file join $dir ${name}_prop.txt]]
}

# ::noise::node_devices node: the ring's transistors whose drain is on node, as
# {instance model} pairs from the netlist's ring cell
proc ::noise::node_devices {node} {
    set fh [open $::osc::netlist]; set text [read $fh]; close $fh
    if {![regexp -nocase -indices {\n\.subckt\s+ring\s} $text start]} { error "no ring cell in $::osc::netlist" }
    set end [string first "\n.ends" [string tolower $text] [lindex $start 1]]
    set body [string range $text [lindex $start 1] $end]
    set devices {}
    foreach line [split $body "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]} continue
        lassign $words instance drain - - - model
        if {[string equal -nocase $drain $node] && [string match -nocase *fet* $model]} { lappend devices [list [string tolower $instance] [string tolower $model]] }
    }
    if {![llength $devices]} { error "no ring transistor drains $node" }
    return $devices
}

# ::noise::kicks name band vint f0: the free-running oscillator at band and vint with charge
# kicks into one ring node
# The kicks fall at phases spread evenly over the period, one every kick_spacing cycles. The
# second and the fourth repeat the first and the third with twice the charge for the
# linearity check, a quarter period apart so that one pair is clear of the zero crossings
# of the ISF. The kicks' own steps and the period's error walk the phase by several percent
# of a cycle over the run, so only a neighbour meets the same phase.
# The wave file holds time, v(node), then g_m and g_ds of each transistor that drains the
# node. Returns {wave_file kick_rows nodes} with kick_rows "kick time charge" lines.
proc ::noise::kicks {name band vint f0} {
    variable kicks; variable kick_spacing; variable settle_cycles; variable kick_charge
    variable kick_width; variable kick_edge; variable points_per_cycle; variable node
    set dir $::osc::dir
    set period [expr {1.0 / $f0}]
    set t [::osc::common "$name: ring phase kicks into $node, band $band, vint $vint"]
    append t "Vint vint 0 $vint\nVdp vprop vref 0\n"
    append t [::noise::bits $band]
    append t "xvtoi vint vprop vref ivtoi fast boost vring vdd 0 vtoi\nxdac band2 band1 band0 idac fast boost vring vdd 0 band_dac\n"
    append t "xring vring op0 op1 op2 on0 on1 on2 vdd 0 ring\nxbuf op2 on2 ck ckb vdd 0 ring_buf\n"
    append t [::osc::loads]

    # Build the kick pulses, each a trapezoid
    set quarter [expr {$kicks / 4}]
    set order [list 0 0 $quarter $quarter]
    for {set k 1} {$k < $kicks} {incr k} { if {$k != $quarter} { lappend order $k } }
    set rows {}
    set pwl "0 0"
    set first [expr {$settle_cycles * $period}]
    set j 0
    foreach k $order {
        set phase [expr {($k + 0.5) / $kicks}]
        set charge [expr {$j == 1 || $j == 3 ? 2 * $kick_charge : $kick_charge}]
        set centre [expr {$first + ($j * $kick_spacing + $phase) * $period}]
        set level [expr {$charge / ($kick_width + $kick_edge)}]
        set a [expr {$centre - $kick_width / 2 - $kick_edge}]
        set b [expr {$centre - $kick_width / 2}]
        set c [expr {$centre + $kick_width / 2}]
        set d [expr {$centre + $kick_width / 2 + $kick_edge}]
        append pwl [format " %.6e 0 %.6e %.6e %.6e %.6e %.6e 0" $a $b $level $c $level $d]
        lappend rows [format "kick %.9e %.6e" $centre $charge]
        incr j
    }
    append t "Ikick 0 $node PWL($pwl)\n"
    append t ".ic v(op0)=0 v(op1)=1 v(op2)=0 v(on0)=1 v(on1)=0 v(on2)=1\n"

    # Save the node and its transistors' conductances
    set probes [list v($node)]
    foreach device [::noise::node_devices $node] {
        lassign $device instance model
        foreach g {gm gds} { lappend probes "@m.xring.$instance.m$model\[$g\]" }
    }
    append t ".save [join $probes]\n"
    set stop [expr {$first + ([llength $order] * $kick_spacing + 1) * $period}]
    set step [expr {$period / $points_per_cycle}]
    append t ".option method=trap $::osc::batch_options\n.control\nset wr_singlescale\n"
    append t [format "tran %.4e %.6e 0 %.4e\n" $step $stop $step]
    append t "wrdata [file join $dir ${name}_wave.txt] [join $probes]\n.endc\n.end\n"
    ::osc::run $name $t
    return [list [file join $dir ${name}_wave.txt] $rows]
}

proc ::noise::spectrum_rows {record pairs} {
    return [lmap pair $pairs { format "%s %.6e %.6e" $record {*}$pair }]
}

# ::noise::run name band other vint vref code_i code_p n: every noise deck at N's lock point
# (band, vint) and the records for `python3 -m model noise`. other is a neighbouring band for
# the ring's df/dI. Returns {noise_file wave_file}.
proc ::noise::run {name band other vint vref code_i code_p n} {
    set dir $::osc::dir
    set started [clock milliseconds]

    # Run the oscillator at the lock point and at the neighbouring band
    lassign [::osc::batch [list [list $band $vint 0] [list $other $vint 0]] -name ${name}_lock] here there
    set f0 [dict get $here f]
    set vring [dict get $here vring]
    puts stderr [format "noise: lock point N %d band %d vint %.4f V: %.2f MHz, vring %.4f V; band %d %.2f MHz" \
        $n $band $vint [expr {$f0 / 1e6}] $vring $other [expr {[dict get $there f] / 1e6}]]

    # Take the current noise into the ring by block
    lassign [::noise::ring_current ${name}_ring $band $other $vint $vring] iring iother spectra
    set rows {}
    foreach {block record} {xbias bias_in xvtoi vtoi_in xdac dac_in xf rp_in} {
        if {![dict exists $spectra $block]} { error "$name: no noise from $block" }
        lappend rows {*}[::noise::spectrum_rows $record [dict get $spectra $block]]
    }
    dict for {block pairs} $spectra {
        if {$block in {xbias xvtoi xdac xf}} continue
        foreach pair $pairs { if {[lindex $pair 1] != 0} { error "$name: noise from $block, which the model does not place" } }
    }
    foreach block [dict keys $spectra] {
        set at [lsearch -real -sorted -index 0 -bisect [dict get $spectra $block] 1e6]
        lassign [lindex [dict get $spectra $block] $at] f psd
        puts stderr [format "noise: into the ring from %s at %.3g Hz: %.3e A/sqrt(Hz)" $block $f [expr {sqrt($psd)}]]
    }
    puts stderr [format "noise: ring current %.2f uA at band %d, %.2f uA at band %d, vring held at %.4f V" \
        [expr {$iring * 1e6}] $band [expr {$iother * 1e6}] $other $vring]

    # Take the pumps' noise while on and the PFD's reset width
    lassign [::noise::pumps ${name}_pumps $code_i $code_p $vint $vref] reset int_file prop_file
    lappend rows {*}[::noise::spectrum_rows pump_int_in [::blocks::read_columns $int_file 2]]
    lappend rows {*}[::noise::spectrum_rows pump_prop_in [::blocks::read_columns $prop_file 2]]
    puts stderr [format "noise: pumps at codes %d and %d, both on for %.1f ps a reference cycle" $code_i $code_p [expr {$reset * 1e12}]]

    # Kick the ring
    lassign [::noise::kicks ${name}_kicks $band $vint $f0] wave kick_rows
    lappend rows {*}$kick_rows

    set fh [open $::osc::header]; set header [read $fh]; close $fh
    if {![regexp -line {^\.temp\s+([-+0-9.eE]+)} $header -> temp]} { error "$name: no .temp in $::osc::header" }
    puts stderr [format "noise: decks took %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    set path [file join $dir ${name}_records.txt]
    set fh [open $path w]
    puts $fh "# noise decks of bench model at N = $n's lock point"
    puts $fh [format "lock %d %d %.6f\nf0_hz %.6e\ntemp_c %s\nreset_s %.6e" $n $band $vint $f0 $temp $reset]
    puts $fh "# the ring's six nodes carry alike transistors; op0's start-up capacitor is 1 um x 1 um"
    puts $fh "ring_nodes 6\nlinearity_kicks 0 1 2 3"
    puts $fh [format "kick_span_s %.6e" [expr {$::noise::kick_width + 2 * $::noise::kick_edge}]]
    puts $fh [format "ring_point %d %.6e %.6e\nring_point %d %.6e %.6e" $band $f0 $iring $other [dict get $there f] $iother]
    puts $fh [join $rows "\n"]
    close $fh
    return [list $path $wave]
}
