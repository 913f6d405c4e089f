# model.tcl: bench model, block decks and the phase-domain loop

set root [pwd]
source [file join $root benches osclib.tcl]
source [file join $root benches cputime.tcl]

# The PFD's sampling delay, T_ref / 2, follows from f_ref by definition
set FREF    40e6
set DVPROP  0.05
set FZ_CI   1e6

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

proc level {value bit} { return [expr {($value >> $bit) & 1 ? $::vdd : 0}] }

# python_lines: runs python3 -m model with args, returns its stdout lines
proc python_lines {args} {
    if {[catch {exec python3 -m model {*}$args 2>@stderr} out]} { fail "python3 -m model $args failed: $out" }
    return [split [string trim $out] "\n"]
}

# read_columns path width: the rows of a wrdata file, each of width numbers
proc read_columns {path width} {
    if {![file readable $path]} { fail "no data file $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set rows {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != $width} { fail "$path: row of [llength $words] columns, $width expected" }
        foreach x $words { if {![string is double -strict $x]} { fail "$path: unparsed value '$x'" } }
        lappend rows $words
    }
    if {[llength $rows] < 2} { fail "$path holds no sweep" }
    return $rows
}

::osc::setup
set vdd $::osc::vdd
set dir $::osc::dir
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
set clock_bench [clock milliseconds]

# Find the control window and the pump code of each N
lassign [::osc::window] wl wh
set vpre [osc_vpreset]
set codes [dict create]
foreach line [python_lines codes] {
    if {![regexp {^(\d+) (\d+)$} $line -> n code]} { fail "unparsed pump code line: $line" }
    dict set codes $n $code
}
set code_list [lsort -integer -unique [dict values $codes]]
set f_hi [expr {[tcl::mathfunc::max {*}[dict keys $codes]] * $FREF}]
puts stderr "model.tcl: corner $corner, window $wl to $wh V, vpreset $vpre V, pump codes $code_list"

# Measure the bands on the window's grid with vprop at vref +- DVPROP
# The grid holds both window edges and vpreset, where the search compares the bands. Only
# the bands whose range over the window holds some N f_ref get the inner points.
set grid [list $wl [expr {($wl + $vpre) / 2}] $vpre [expr {($vpre + $wh) / 2}] $wh]
set steps [list -$DVPROP $DVPROP]

# Seed osclib's run lengths, which it estimates from points at vprop = vref only
::osc::batch [lmap b {0 1 2 3 4 5 6 7} {list $b $vpre 0}] -name model_seed

# Find the bands that hold some N f_ref
set points {}
foreach b {0 1 2 3 4 5 6 7} { foreach v [list $wl $wh] { foreach d $steps { lappend points [list $b $v $d] } } }
set results [::osc::batch $points -name model_edges]
set kept {}
foreach b {0 1 2 3 4 5 6 7} {
    lassign [lmap r [lrange $results [expr {4 * $b}] [expr {4 * $b + 3}]] {dict get $r f}] low_minus low_plus high_minus high_plus
    set f_low [expr {($low_minus + $low_plus) / 2}]
    set f_high [expr {($high_minus + $high_plus) / 2}]
    set holds [llength [lmap n [dict keys $codes] {expr {$f_low <= $n * $FREF && $n * $FREF <= $f_high ? $n : [continue]}}]]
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
    # vring nearest 30 f_ref at vpreset, for vtoi's iout in the .ac deck
    if {$v == $vpre} {
        set cost [expr {abs([dict get $r f] - $f_hi)}]
        if {$vring_pick eq "" || $cost < [lindex $vring_pick 0]} { set vring_pick [list $cost [dict get $r vring]] }
    }
}
set vring [lindex $vring_pick 1]
puts stderr "model.tcl: bands $kept; oscillator points: 8 seeds, 32 at the window's edges, [expr {6 * [llength $kept]}] inside; vring [format %.3f $vring] V for the .ac deck"

# Pump currents: DC deck, each pump fed by its bias cell
# One bias cell feeds the up copies, another the dn copies. The outputs sit on one swept
# source through 0 V ammeters; each code is one sweep over the window in 40 mV steps.
set t "* model: pump currents at the codes of N = 20 to 30\n.include $::osc::header\n.include $::osc::netlist\n"
append t "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
foreach side {u d} {
    append t "xb$side en icpi_$side icpp_$side ivtoi_$side idac_$side vref_$side vpre_$side vdd 0 bias\n"
    append t "Vv$side vdd ivtoi_$side 0\nVa$side vdd idac_$side 0\n"
}
append t "Vb2 b2 0 0\nVb1 b1 0 0\nVb0 b0 0 0\n"
append t "Xiu vdd 0 0 vdd en 0 vpre_u b2 b1 b0 icpi_u oiu vdd 0 cp_int\n"
append t "Xid 0 vdd vdd 0 en 0 vpre_d b2 b1 b0 icpi_d oid vdd 0 cp_int\n"
append t "Xpu vdd 0 0 vdd en b2 b1 b0 icpp_u opu vdd 0 cp_prop\n"
append t "Xpd 0 vdd vdd 0 en b2 b1 b0 icpp_d opd vdd 0 cp_prop\n"
append t "Vo vo 0 $vpre\nViu vo oiu 0\nVid vo oid 0\nVpu vo opu 0\nVpd vo opd 0\n"
append t ".control\nset wr_singlescale\nop\nprint v(vref_u) v(vref_d)\n"
foreach code $code_list {
    foreach bit {2 1 0} { append t "alter Vb$bit dc=[level $code $bit]\n" }
    append t "dc Vo [expr {$wl - 0.04}] [expr {$wh + 0.04}] 0.04\n"
    append t "wrdata [file join $dir model_pump_$code.txt] v(vo) i(Viu) i(Vid) i(Vpu) i(Vpd)\n"
}
append t ".endc\n.end\n"
set log [::osc::run model_pump $t]
if {![regexp -line -nocase {^\s*v\(vref_u\)\s*=\s*([-+0-9.eE]+)} $log -> vref]} { fail "vref not printed by model_pump" }
set pump_rows {}
foreach code $code_list {
    set rows [read_columns [file join $dir model_pump_$code.txt] 6]
    lassign [lindex $rows 0] - first; lassign [lindex $rows end] - last
    if {$first > $wl || $last < $wh} { fail "code $code: vout swept $first to $last V, not over the window" }
    # up sources into vout (negative ammeter current), dn sinks (positive)
    foreach row $rows {
        lassign $row - vo iu id pu pd
        lappend pump_rows [format "pump %d %.6f %.6e %.6e %.6e %.6e" $code $vo [expr {-$iu}] $id [expr {-$pu}] $pd]
    }
}

# R_P, C_P and C_I: .ac deck with vtoi's inputs, pumps idle, vmon on vint
# Copy a takes a unit current into vprop, copy b into vint. vint's operating point comes
# through 1 GOhm from vpreset, far above C_I's 35 kOhm at 1 MHz.
set code30 [dict get $codes 30]
set t "* model: loop filter with vtoi's inputs\n.include $::osc::header\n.include $::osc::netlist\n"
append t "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVhold vhold 0 $vpre\n"
foreach bit {2 1 0} { append t "Vb$bit b$bit 0 [level $code30 $bit]\n" }
foreach c {a b} {
    append t "xb$c en icpi_$c icpp_$c ivtoi_$c idac_$c vref_$c vpre_$c vdd 0 bias\nVa$c vdd idac_$c 0\n"
    append t "Xi$c 0 vdd 0 vdd en 0 vpre_$c b2 b1 b0 icpi_$c vint_$c vdd 0 cp_int\n"
    append t "Xp$c 0 vdd 0 vdd en b2 b1 b0 icpp_$c vprop_$c vdd 0 cp_prop\n"
    append t "Xf$c vint_$c vprop_$c vref_$c vdd 0 loop_filter\n"
    append t "Xv$c vint_$c vprop_$c vref_$c ivtoi_$c iring_$c vdd 0 vtoi\nVr$c iring_$c 0 $vring\n"
    append t "Xm$c vint_$c vlow_$c vhigh_$c vdd 0 vmon\nCl$c vlow_$c 0 5f\nCh$c vhigh_$c 0 5f\n"
    append t "Rh$c vint_$c vhold 1e9\n"
}
append t "Iaca 0 vprop_a DC 0 AC 1\nIacb 0 vint_b DC 0 AC 1\n"
append t ".control\nac dec 50 1k 1G\n"
append t "meas ac zp find vm(vprop_a) at=1e3\nlet thp = db(zp) - 3.0103\nmeas ac fp when vdb(vprop_a)=thp fall=1\n"
append t "meas ac zr find vr(vint_b) at=$FZ_CI\nmeas ac zi find vi(vint_b) at=$FZ_CI\n"
append t "meas ac zr10 find vr(vint_b) at=[expr {$FZ_CI / 10}]\nmeas ac zi10 find vi(vint_b) at=[expr {$FZ_CI / 10}]\n"
append t ".endc\n.end\n"
set log [::osc::run model_ac $t]
foreach k {zp fp zr zi zr10 zi10} { set $k [::osc::value $log $k] }
set twopi [expr {2 * acos(-1)}]
if {$zp <= 0 || $fp <= 0 || $zi >= 0 || $zi10 >= 0} { fail "filter impedances not resistive-capacitive: zp $zp fp $fp zi $zi" }
set r_prop $zp
set c_prop [expr {1.0 / ($twopi * $zp * $fp)}]
set c_int [expr {-$zi / ($zr * $zr + $zi * $zi) / ($twopi * $FZ_CI)}]
set c_int10 [expr {-$zi10 / ($zr10 * $zr10 + $zi10 * $zi10) / ($twopi * $FZ_CI / 10)}]
puts stderr [format "model.tcl: R_P %.3f kOhm, C_P %.4f pF (pole %.2f MHz), C_I %.4f pF at %.0f kHz, %.4f pF at %.0f kHz" \
    [expr {$r_prop / 1e3}] [expr {$c_prop * 1e12}] [expr {$fp / 1e6}] [expr {$c_int * 1e12}] [expr {$FZ_CI / 1e3}] \
    [expr {$c_int10 * 1e12}] [expr {$FZ_CI / 1e4}]]

# Write the model's inputs and run it
set inputs [file join $dir model_inputs.txt]
set fh [open $inputs w]
puts $fh "# bench model, corner $corner: block decks of this run"
puts $fh "f_ref_hz $FREF\nwindow_v $wl $wh\nvpreset_v $vpre\nvref_v $vref\ndvprop_v $DVPROP"
puts $fh [format "filter %.6e %.6e %.6e" $r_prop $c_prop $c_int]
puts $fh [join $osc_rows "\n"]
puts $fh [join $pump_rows "\n"]
close $fh
set figures [python_lines sweep $inputs --write [file join $dir model_cases.txt]]
foreach line $figures {
    if {![regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value] || ![string is double -strict $value]} {
        fail "unparsed line from the model: $line"
    }
    puts $line
}
puts stderr "model.tcl: [format %.0f [expr {([clock milliseconds] - $clock_bench) / 1000.0}]] s"
puts [format "cpu_min = %.2f" [cpu_minutes]]
