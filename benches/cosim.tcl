# cosim.tcl: the controller in Verilator with the transistor core
#
# tclsh benches/cosim.tcl [--n N]: with --n the controller's wrapper writes N in BIAS, as
# firmware would; without it N stays at its reset value (30). The corner's case file gives the
# behavioural ring and divider.

set root [pwd]
source [file join $root benches cputime.tcl]
source [file join $root benches measbatch.tcl]

# Reference, reset release and run length
set FREF     40e6
set TREF     [expr {1.0 / $FREF}]
set TREF0    10e-9
set TRST     60e-9
# A lock after 8 us fails anyway, so the run gives up 10 us after the release
set LIMIT_CYCLES 400
set AFTER_LOCK_CYCLES 128
set LOCK_MAX 8e-6

# A 200 ps step gave the lock time, band and codes of a 100 ps step, with the static
# error 0.13 ps apart, in 3.4 instead of 5.1 CPU minutes.
set MAXSTEP  200p

# Oscillator as bench logic models it, and fb's edges as the settling runs measured them (49 to 75 ps)
set VPROP_CLAMP 0.25
set VINT_EXTEND 0.3
set FB_EDGE  60e-12

# Bridges: the controller's clock-to-output, its output edges and the input sense delay
set CTRL_DELAY 200e-12
set BRIDGE_EDGE 100e-12
set SENSE_DELAY 10e-12
set cells {bias pfd cp_int cp_prop loop_filter lockdet vmon}
set sources {rtl/falix_pkg.sv rtl/falix_ctrl.sv rtl/falix_ctrl_cosim.sv}

# Controller pins in the order of the wrapper's vectors, most significant bit first
set pins_in  {clk_ref rst_n fb phase_ok vlow vhigh}
set pins_out {lock bias_en fast boost cp_en preset hold band2 band1 band0 icpi3 icpi2 icpi1 icpi0
              icpp3 icpp2 icpp1 icpp0 p3 p2 p1 p0 s1 s0 loss state2 state1 state0}

proc note {text} {
    puts stderr "cosim: $text"
}

proc fail {text} {
    puts stderr "cosim: $text"
    exit 1
}

set n_write 0
if {[llength $argv] == 2 && [lindex $argv 0] eq "--n" && [string is integer -strict [lindex $argv 1]]} {
    set n_write [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    fail "usage: tclsh benches/cosim.tcl \[--n N\]"
}

proc elapsed {start} { return [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] }

# Check the environment, the tools and the inputs
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "environment variable $v is not set" }
}
set dir     $::env(SIGNOFF_DIR)
set header  $::env(SIGNOFF_HEADER)
set vdd     $::env(SIGNOFF_VDD)
set corner  $::env(SIGNOFF_CORNER)
set half    [expr {$vdd / 2.0}]
foreach tool {ngspice verilator g++} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
set vlnggen ""
foreach base [list /usr/local/share/ngspice/scripts /usr/share/ngspice/scripts \
        [file join [file dirname [file dirname [auto_execok ngspice]]] share ngspice scripts]] {
    if {[file readable [file join $base vlnggen]]} { set vlnggen [file join $base vlnggen]; break }
}
if {$vlnggen eq ""} { fail "ngspice's vlnggen script not found" }
set cases [file join $root tests cases $corner.txt]
foreach path [concat $sources [list $header $::env(SIGNOFF_NETLIST) $cases]] {
    if {![file readable $path]} { fail "cannot read $path" }
}

# Read the oscillator's band table and the control window from the case file
set fh [open $cases]; set text [read $fh]; close $fh
set bands [dict create]
foreach line [split $text "\n"] {
    # a line's own comment, after its values, is no value
    set words [regexp -all -inline {\S+} [regsub {#.*$} $line ""]]
    if {![llength $words]} continue
    switch -- [lindex $words 0] {
        vdd_v    { set case_vdd [lindex $words 1] }
        f_ref_hz { set case_fref [lindex $words 1] }
        window_v { lassign [lrange $words 1 2] win_low win_high }
        grid_v   { set grid [lrange $words 1 end] }
        band     { dict set bands [lindex $words 1] [lrange $words 2 end] }
    }
}
foreach v {case_vdd case_fref win_low win_high grid} {
    if {![info exists $v]} { fail "$cases: no $v line" }
}
if {[llength $grid] != 5} { fail "$cases: grid_v has [llength $grid] points, 5 expected" }
if {[dict size $bands] != 8} { fail "$cases: [dict size $bands] band lines, 8 expected" }
dict for {b row} $bands {
    if {[llength $row] != 10} { fail "$cases: band $b has [llength $row] values, 10 expected" }
    foreach x $row { if {![string is double -strict $x]} { fail "$cases: band $b: not a number: $x" } }
}
if {abs($case_vdd - $vdd) > 1e-6} { fail "$cases is for vdd $case_vdd V, the run is at $vdd V" }
if {abs($case_fref - $FREF) > 1.0} { fail "$cases is for f_ref $case_fref Hz, the bench runs $FREF Hz" }

# Pick each cell's netlist: the bench's own if it holds the cell, else the schematic's
set fh [open $::env(SIGNOFF_NETLIST)]; set given [string tolower [read $fh]]; close $fh
set includes {}
set from_schematic {}
foreach c $cells {
    if {[regexp -line "^\\.subckt\\s+$c\\s" $given]} continue
    set path [file join $root build netlist $c.spice]
    if {![file readable $path]} { fail "cell $c is neither in $::env(SIGNOFF_NETLIST) nor in $path (run make netlist)" }
    lappend includes $path
    lappend from_schematic $c
}
if {[llength $from_schematic]} { note "cells from build/netlist, since the bench's netlist lacks them: [join $from_schematic {, }]" }

# Build the controller into the shared object that d_cosim loads
set clock_part [clock milliseconds]
set build [file join $dir cosim_build]
file delete -force $build
file mkdir $build
set args [list -I$root --top-module falix_ctrl_cosim -GN_WRITE=$n_write {*}[lmap s $sources {file join $root $s}]]
set here [pwd]
cd $build
set rc [catch {exec ngspice -b $vlnggen -- {*}$args > vlnggen.log 2>@1} msg]
cd $here
set fh [open [file join $build vlnggen.log]]; set buildlog [read $fh]; close $fh
foreach line [split $buildlog "\n"] {
    if {[regexp {^%(Warning|Error)} $line]} { fail "Verilator: $line (see [file join $build vlnggen.log])" }
}
# vlnggen names the object after the last .v source and finds none among .sv sources
set object [file join $build .so]
if {$rc || ![file exists $object]} { fail "vlnggen built no shared object: $msg (see [file join $build vlnggen.log])" }
set library [file join $build falix_ctrl_cosim.so]
file rename -force $object $library
note "controller built with [lindex [split [exec verilator --version] \n] 0] in [elapsed $clock_part] s"

# Oscillator frequency, GHz: the case file's grid, ends extended by VINT_EXTEND, vint clamped there
proc extended_pwl {column} {
    global grid VINT_EXTEND
    set x0 [expr {[lindex $grid 0] - $VINT_EXTEND}]
    set x4 [expr {[lindex $grid 4] + $VINT_EXTEND}]
    set y0 [expr {[lindex $column 0] + ([lindex $column 1] - [lindex $column 0]) * ($x0 - [lindex $grid 0]) / ([lindex $grid 1] - [lindex $grid 0])}]
    set y4 [expr {[lindex $column 4] + ([lindex $column 4] - [lindex $column 3]) * ($x4 - [lindex $grid 4]) / ([lindex $grid 4] - [lindex $grid 3])}]
    set points [list $x0 $y0]
    foreach x $grid y $column { lappend points $x $y }
    lappend points $x4 $y4
    return [join [lmap v $points {format %.6e $v}] ,]
}
set vclamp "min(max(v(vint),[expr {[lindex $grid 0] - $VINT_EXTEND}]),[expr {[lindex $grid 4] + $VINT_EXTEND}])"
set dprop "min(max(v(vprop)-v(vref),-$VPROP_CLAMP),$VPROP_CLAMP)"
set fexpr "0"
foreach b {7 6 5 4 3 2 1 0} {
    set row [dict get $bands $b]
    set f [lmap x [lrange $row 0 4] {expr {$x / 1e9}}]
    set k [lmap x [lrange $row 5 9] {expr {$x / 1e9}}]
    set fb_band "(pwl($vclamp,[extended_pwl $f]) + pwl($vclamp,[extended_pwl $k])*$dprop)"
    set fexpr [expr {$b == 7 ? $fb_band : "(v(bandsel) < [expr {$b + 0.5}] ? $fb_band : $fexpr)"}]
}

# fb's phase at the hold release
# hold falls CTRL_DELAY and half a bridge edge after a reference rise. The divider's excess
# phase x is pulled to xhold while hold is high, so that fb is at a quarter of its period
# there: high, as the held divider's fb is, falling half a period later.
set xhold [expr {0.25 - fmod($FREF * ($TREF0 + $CTRL_DELAY + $BRIDGE_EDGE / 2), 1.0)}]
set gain [expr {log(9.0) / (2 * acos(-1) * $FB_EDGE * $FREF)}]

# Write the deck
# Stop at the limit without lock, else AFTER_LOCK_CYCLES after the flag
set tcut [expr {$TRST + $LIMIT_CYCLES * $TREF}]
set tlimit [expr {$tcut + $AFTER_LOCK_CYCLES * $TREF}]
set t "* FALIX co-simulation: controller in Verilator, transistor bias, PFD, pumps, filter, lockdet and vmon\n"
append t ".include $header\n"
if {[llength $includes] < [llength $cells]} { append t ".include $::env(SIGNOFF_NETLIST)\n" }
foreach path $includes { append t ".include $path\n" }
append t "Vdd vdd 0 $vdd\n"

append t "\n* reference: 50 ps edges through 500 Ohm\n"
append t "Vrefs refs 0 PULSE(0 $vdd [expr {$TREF0 - 25e-12}] 50p 50p [expr {$TREF / 2 - 50e-12}] $TREF)\n"
append t "Rref refs ref 500\n"
append t "Vrst rst_n 0 PWL(0 0 [expr {$TRST - 50e-12}] 0 [expr {$TRST + 50e-12}] $vdd)\n"

append t "\n* controller\n"
append t ".model sense adc_bridge in_low=$half in_high=$half rise_delay=$SENSE_DELAY fall_delay=$SENSE_DELAY\n"
append t ".model drive dac_bridge out_low=0 out_high=$vdd out_undef=$half t_rise=$BRIDGE_EDGE t_fall=$BRIDGE_EDGE\n"
append t ".model controller d_cosim simulation=\"$library\" delay=$CTRL_DELAY\n"
set din  [lmap p $pins_in {string cat d_ $p}]
set dout [lmap p $pins_out {string cat d_ $p}]
append t "asense \[ref rst_n fb phase_ok vlow vhigh\] \[[join $din]\] sense\n"
append t "actrl \[[join $din]\] \[[join $dout]\] controller\n"
append t "adrive \[[join $dout]\] \[[join $pins_out]\] drive\n"

append t "\n* transistor cells; vtoi and band_dac are left out with the oscillator\n"
append t "xbias bias_en 0 iref_cpi iref_cpp iref_vtoi iref_dac vref vpreset vdd 0 bias\n"
append t "xpfd ref fb cp_en up upb dn dnb vdd 0 pfd\n"
append t "xlock ref up dn phase_ok vdd 0 lockdet\n"
append t "xcpi up upb dn dnb preset vpreset icpi3 icpi2 icpi1 icpi0 iref_cpi vint vdd 0 cp_int\n"
append t "xcpp up upb dn dnb icpp3 icpp2 icpp1 icpp0 iref_cpp vprop vdd 0 cp_prop\n"
append t "xlf vint vprop vref vdd 0 loop_filter\n"
append t "xvmon vint vlow vhigh vdd 0 vmon\n"
append t "Clow vlow 0 5f\nChigh vhigh 0 5f\nCok phase_ok 0 5f\n"

append t "\n* behavioural oscillator and divider\n"
append t "Bbandsel bandsel 0 V = 4*(v(band2) > $half) + 2*(v(band1) > $half) + (v(band0) > $half)\n"
append t "Bnsel nsel 0 V = 4*(8*(v(p3) > $half) + 4*(v(p2) > $half) + 2*(v(p1) > $half) + (v(p0) > $half))\
    - 2*(v(s1) > $half) - (v(s0) > $half)\n"
append t "Bfosc fosc 0 V = $fexpr\n"
append t "Bheld held 0 V = min(max(v(hold)/$vdd,0),1)\n"
append t "Bx 0 x I = (1 - v(held))*(1e9*v(fosc)/max(v(nsel),1) - $FREF) - v(held)*1e10*(v(x) - ($xhold))\n"
append t "Cx x 0 1\nRx x 0 1e12\n"
set phase "6.283185307179586*($FREF*time + v(x))"
append t "Bfb fbs 0 V = v(held)*$vdd + (1 - v(held))*$vdd*0.5*(1 + tanh($gain*sin($phase)))\n"
append t "Rfb fbs fb 50\nCfb fb 0 5f\n"

set edges_vectors {v(ref) v(fb) v(up) v(dn) v(phase_ok)}
set slow_vectors {v(vint) v(vprop) v(vref) v(vpreset) v(x) v(fosc) v(vlow) v(vhigh)}
set pin_vectors [concat {v(rst_n)} [lmap p $pins_out {string cat v( $p )}]]
append t "\n.save [join [concat $edges_vectors $slow_vectors $pin_vectors]]\n"
append t ".option method=trap klu bypass=0\n"
append t ".tran $MAXSTEP $tlimit 0 $MAXSTEP uic\n"
# ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE device;
# xtrtol keeps the default time-step control of the decks without bridges
append t ".control\nset num_threads=1\nset xtrtol=7\n"
append t "stop when v(lock) > $half\nstop when time > $tcut\nrun\n"
append t "let last = length(time) - 1\nlet tend = time\[last\] + [expr {$AFTER_LOCK_CYCLES * $TREF}]\ndelete all\n"
append t "if v(lock)\[last\] > $half\n  stop when time > \$&tend\n  resume\nend\n"
append t "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
append t "wrdata cosim_edges.txt [join $edges_vectors]\n"
append t "wrdata cosim_slow.txt [join $slow_vectors]\n"
append t "set numdgt=5\n"
append t "wrdata cosim_pins.txt [join $pin_vectors]\n"
append t ".endc\n.end\n"

set deck [file join $dir cosim.sp]
set fh [open $deck w]; puts -nonewline $fh $t; close $fh

# Run it
set clock_part [clock milliseconds]
note "running $deck: reset released at [format %.0f [expr {$TRST * 1e9}]] ns, at most $LIMIT_CYCLES reference cycles"
set log [file join $dir cosim.log]
set here [pwd]
cd $dir
set ::env(OMP_NUM_THREADS) 1
set rc [catch {exec ngspice -b $deck > $log 2>@1} msg]
cd $here
set fh [open $log]; set out [read $fh]; close $fh
if {$rc} { fail "ngspice failed on $deck: $msg (see $log)" }
foreach line [split $out "\n"] {
    if {[regexp {condition met|pause requested|simulation interrupted} $line]} continue
    if {[regexp -nocase {^error|fatal|could not find|no simulations run|timestep too small|cannot open|WARNING: output scheduled|event queue overflow} $line]} {
        fail "ngspice: $line (see $log)"
    }
}
note "co-simulation in [elapsed $clock_part] s"

# Read the controller's pins
set edges_file [file join $dir cosim_edges.txt]
set slow_file [file join $dir cosim_slow.txt]
set pins_file [file join $dir cosim_pins.txt]
if {[catch {exec python3 -m meas.cosim $pins_file $edges_file --ref ref --release $TRST --vdd $vdd --lock-max $LOCK_MAX 2>@stderr} out]} {
    fail "meas.cosim failed: $out"
}
set pin [dict create]
foreach line [split $out "\n"] {
    if {![regexp {^(\w+) = (\S+)$} $line -> k v]} { fail "unparsed line from meas.cosim: $line" }
    dict set pin $k $v
}
foreach k {samples unknown_samples locked band_end icpi_end icpp_end p_end s_end state_end} {
    if {![dict exists $pin $k]} { fail "meas.cosim printed no $k" }
}
set locked [dict get $pin locked]
if {$locked && [dict get $pin lock_time_us] * 1e-6 > $LIMIT_CYCLES * $TREF} { set locked 0 }
set failures 0
set failed {}
if {!$locked} {
    incr failures
    lappend failed "no lock within $LIMIT_CYCLES reference cycles of the release"
}
if {[dict get $pin unknown_samples] > 0} {
    incr failures
    lappend failed "[dict get $pin unknown_samples] pin samples at an unknown level"
}
puts "cosim_locked = $locked"
puts "cosim_unknown_samples = [dict get $pin unknown_samples]"
puts "cosim_pin_samples = [dict get $pin samples]"

# Judge the lock: pulses both ways every cycle, no slip, vint settled
if {[dict get $pin locked]} {
    foreach k {lock_time_us lock_late lock_losses locked_us acquire_start_us acquire_us band_at_lock icpi_at_lock icpp_at_lock p_at_lock s_at_lock state_at_lock} {
        if {![dict exists $pin $k]} { fail "meas.cosim printed no $k" }
    }
    if {[dict get $pin lock_late]} {
        incr failures
        lappend failed "lock time [dict get $pin lock_time_us] us above [expr {$LOCK_MAX * 1e6}] us"
    }
    if {[dict get $pin lock_losses] > 0} {
        incr failures
        lappend failed "lock fell [dict get $pin lock_losses] times after it rose"
    }
    set t_lock [expr {$TRST + [dict get $pin lock_time_us] * 1e-6}]
    set t_end [expr {$t_lock + [dict get $pin locked_us] * 1e-6}]

    # Window from the first reference fall after the flag to the last whole cycle's fall
    set k0 [expr {int(ceil(($t_lock - $TREF0 - $TREF / 2) / $TREF))}]
    set k1 [expr {int(floor(($t_end - $TREF0 - $TREF / 2) / $TREF)) - 1}]
    if {$k1 - $k0 < 32} { fail "[expr {$k1 - $k0}] reference cycles after the lock flag, at least 32 needed" }
    set w0 [expr {$TREF0 + $TREF / 2 + $k0 * $TREF}]
    set w1 [expr {$TREF0 + $TREF / 2 + $k1 * $TREF}]
    set l0 [expr {$w1 - 40 * $TREF}]
    set w "--level $half --t0 $w0 --t1 $w1"
    set m [meas_batch [file join $dir cosim_meas.txt] [list \
        "rf: edges $edges_file --sig ref $w" \
        "fb: edges $edges_file --sig fb $w" \
        "up: pulses $edges_file --sig up $w" \
        "dn: pulses $edges_file --sig dn $w" \
        "tr: track $edges_file --ref ref --fb fb $w --write [file join $dir cosim_track.txt]" \
        "ph: phase $edges_file --ref ref --fb fb --level $half --t0 $l0 --t1 $w1" \
        "ok: edges $edges_file --sig phase_ok --falling $w" \
        "vi: value $slow_file --sig vint --t0 $w0 --t1 $w1" \
        "vl: value $slow_file --sig vint --t0 $l0 --t1 $w1" \
        "vp: value $slow_file --sig vprop --t0 $l0 --t1 $w1" \
    ]]
    set cycles [dict get $m rf edges]
    puts "cosim_lock_time_us = [dict get $pin lock_time_us]"
    puts "cosim_acquire_start_us = [dict get $pin acquire_start_us]"
    puts "cosim_acquire_us = [dict get $pin acquire_us]"
    puts "cosim_lock_losses = [dict get $pin lock_losses]"
    puts "cosim_locked_us = [dict get $pin locked_us]"
    puts "cosim_judged_cycles = $cycles"
    puts "cosim_fb_edges = [dict get $m fb edges]"
    puts "cosim_up_pulses = [dict get $m up pulses]"
    puts "cosim_dn_pulses = [dict get $m dn pulses]"
    puts "cosim_pump_pulse_min_ps = [expr {min([dict get $m up pulse_min_ps], [dict get $m dn pulse_min_ps])}]"
    puts "cosim_pump_pulse_max_ps = [expr {max([dict get $m up pulse_max_ps], [dict get $m dn pulse_max_ps])}]"
    puts "cosim_phase_error_max_ps = [dict get $m tr phase_error_max_ps]"
    puts "cosim_static_phase_error_ps = [dict get $m ph phase_error_ps_signed]"
    puts "cosim_phase_ok_falls = [dict get $m ok edges]"
    puts "cosim_vint_v = [dict get $m vl last]"
    puts "cosim_vint_pp_mv = [expr {1000 * [dict get $m vi pp]}]"
    puts "cosim_vint_last_40_cycles_pp_mv = [expr {1000 * [dict get $m vl pp]}]"
    puts "cosim_vprop_last_40_cycles_pp_mv = [expr {1000 * [dict get $m vp pp]}]"
    note "locked [format %.3f [dict get $pin lock_time_us]] us after the release on band [dict get $pin band_at_lock],\
        N = [expr {4 * [dict get $pin p_at_lock] - [dict get $pin s_at_lock]}], icpi [dict get $pin icpi_at_lock],\
        icpp [dict get $pin icpp_at_lock]; over $cycles cycles after the flag: [dict get $m fb edges] fb edges,\
        [dict get $m up pulses] up and [dict get $m dn pulses] dn pulses, fb - ref at most\
        [format %.0f [dict get $m tr phase_error_max_ps]] ps, vint [format %.4f [dict get $m vl last]] V moving\
        [format %.2f [expr {1000 * [dict get $m vl pp]}]] mV over the last 40 cycles"
}
puts "cosim_band = [dict get $pin band_end]"
puts "cosim_icpi = [dict get $pin icpi_end]"
puts "cosim_icpp = [dict get $pin icpp_end]"
puts "cosim_n = [expr {4 * [dict get $pin p_end] - [dict get $pin s_end]}]"
puts "cosim_state = [dict get $pin state_end]"
foreach text $failed { note "FAIL: $text" }
puts "failures = $failures"
puts [format "cpu_min = %.2f" [cpu_minutes]]
