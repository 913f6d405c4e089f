# loop_whole.tcl: whole-transistor settling run

set root [pwd]
source [file join $root benches osclib.tcl]
source [file join $root benches search.tcl]
source [file join $root benches package.tcl]

# Stand-ins from spice/behav for the named blocks, ahead of the transistors (ngspice keeps
# a subcircuit's first definition), as when the loop was first closed
set behavioural {}
foreach {option value} $argv {
    switch -- $option {
        -behavioural { set behavioural $value }
        default { error "loop_whole.tcl: unknown option $option" }
    }
}

set NDIV   30
set P      8
set S      2
set FREF   40e6
set TREF   [expr {1.0 / $FREF}]
# The loop is released where the controller's first count would start, after boost and fast
set params [package_params {BIAS_CYCLES SETTLE_CYCLES BOOST_CYCLES FAST_CYCLES}]
set THOLD  [expr {([dict get $params BIAS_CYCLES] + [dict get $params SETTLE_CYCLES]) * $TREF}]
set TBOOST [expr {[dict get $params BOOST_CYCLES] * $TREF}]
set TFAST  [expr {[dict get $params FAST_CYCLES] * $TREF}]
set TFIRST [expr {$THOLD + 5e-9}]
set TSTEP  4.0e-6
set DSTEP  1e-9
set TSTOP  6.5e-6
set T0     [expr {$TSTOP - 1e-6}]
set MAXSTEP 16p

::osc::setup
set vdd $::osc::vdd
set dir $::osc::dir
set half [expr {$vdd / 2.0}]

proc bits {value n} {
    set out {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend out [expr {($value >> $i) & 1}] }
    return $out
}
proc level {bit} { return [expr {$bit ? "{vdd}" : "0"}] }

# Find the band the search keeps for N f_ref, and its frequency at vpreset
set ftarget [expr {$NDIV * $FREF}]
set clock0 [clock seconds]
lassign [osc_tune $ftarget] tuned - -
set vint0 [osc_vpreset]
lassign [search_band $ftarget $tuned] band fosc
puts stderr "loop_whole: the search keeps band $band, [format %.4f [expr {$fosc / 1e9}]] GHz at vpreset $vint0 V, [format %+.2f [expr {($fosc / $ftarget - 1) * 100}]] % from N f_ref, found in [expr {[clock seconds] - $clock0}] s"

# Set both pump codes from the search's first count, band 4 at vpreset
set band4 [osc_freq 4 [osc_vpreset] 0]
if {[catch {exec python3 -m model trim $band4 --nominal 2>@stderr} out]} { puts stderr "loop_whole: python3 -m model trim failed: $out"; exit 1 }
if {![regexp -line "^$NDIV (\\d+) (\\d+) (\\d+)$" $out -> count4 CODE_I CODE_P]} { puts stderr "loop_whole: unparsed pump codes: $out"; exit 1 }
puts stderr "loop_whole: band 4 at [format %.2f [expr {$band4 / 1e6}]] MHz, count $count4, pump codes $CODE_I (integral) and $CODE_P (proportional)"

# Write the deck
set t "* FALIX whole-transistor settling run, N = $NDIV, band $band, vint preset $vint0\n"
append t ".include $::osc::header\n"
foreach b $behavioural {
    set f [file join $root spice behav $b.sp]
    if {![file readable $f]} { error "loop_whole.tcl: no stand-in $f" }
    append t ".include $f\n"
}
if {[llength $behavioural]} { append t ".param ndiv=$NDIV\n" }
append t ".include $::osc::netlist\n"
foreach s {vco prescaler divider falix_core} {
    append t ".include [file join $root spice $s.sp]\n"
}
append t "Vdd vdd 0 {vdd}\n"
set pwl "0 0"
for {set k 0} {1} {incr k} {
    set te [expr {$TFIRST + $k * $TREF + ($TFIRST + $k * $TREF >= $TSTEP ? $DSTEP : 0)}]
    if {$te > $TSTOP} break
    append pwl [format " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" $te [expr {$te + 50e-12}] [expr {$te + $TREF / 2}] [expr {$te + $TREF / 2 + 50e-12}]]
}
append t "Vref refs 0 PWL($pwl)\nRref refs ref 500\n"
append t "Ven en 0 {vdd}\nVpreset preset 0 0\nVhold hold 0 0\n"
foreach i {2 1 0} b [bits $band 3] { append t "Vband$i band$i 0 [level $b]\n" }
foreach i {3 2 1 0} b [bits $CODE_I 4] { append t "Vicpi$i icpi$i 0 [level $b]\n" }
foreach i {3 2 1 0} b [bits $CODE_P 4] { append t "Vicpp$i icpp$i 0 [level $b]\n" }
foreach i {3 2 1 0} b [bits $P 4] { append t "Vp$i p$i 0 [level $b]\n" }
foreach i {1 0} b [bits $S 2] { append t "Vs$i s$i 0 [level $b]\n" }
append t "Vboost boost 0 PWL(0 {vdd} $TBOOST {vdd} [expr {$TBOOST + 100e-12}] 0)\n"
append t "Vfast fast 0 PWL(0 {vdd} $TFAST {vdd} [expr {$TFAST + 100e-12}] 0)\n"
append t "xpll ref out en en fast boost preset band2 band1 band0 icpi3 icpi2 icpi1 icpi0 icpp3 icpp2 icpp1 icpp0 p3 p2 p1 p0 s1 s0 hold fb phase_ok vint vprop vlow vhigh vdd 0 falix_core\n"
append t "Cpin out 0 200f\nClow vlow 0 5f\nChigh vhigh 0 5f\nCok phase_ok 0 5f\n"

# Hold vint at vpreset while the bias starts
# The pull stands in for the controller's preset; an .ic at vint crashed
# ngspice in earlier loop decks, and the operating point of the whole loop fails at ff.
append t "Bhold vint 0 I = 10m*(v(vint)-($vint0))*(time < $THOLD)\n"
if {"vco" ni $behavioural} { append t ".ic v(xpll.xvco.op0)=0 v(xpll.xvco.on0)={vdd}\n" }
append t ".save v(ref) v(fb) v(out) v(vint) v(vprop) i(Vdd)\n"
# Device bypass off: it jitters the ring's period, and this run judges phase
append t ".option method=trap bypass=0 klu\n"
append t ".tran $MAXSTEP $TSTOP 0 $MAXSTEP uic\n.end\n"

set sp [file join $dir loop_whole.sp]
set raw [file join $dir loop_whole.raw]
set log [file join $dir loop_whole.log]
set fh [open $sp w]; puts -nonewline $fh $t; close $fh

# Start-up file without norefvalue
# The deck has no .control section and ngspice's start-up file keeps norefvalue off, so
# that batch mode prints its "Reference value" progress lines.
set init [file join $dir progress]
file mkdir $init
set lines {}
if {[info exists ::env(SPICE_USERINIT_DIR)] && [file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
    set fh [open [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]
    foreach line [split [read $fh] "\n"] {
        if {![regexp {^\s*set\s+norefvalue} $line]} { lappend lines $line }
    }
    close $fh
} else {
    set lines {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10" "set ngbehavior=hsa"}
}
set fh [open [file join $init .spiceinit] w]; puts $fh [join $lines "\n"]; close $fh

# Run the transient, passing progress through
set here [pwd]
cd $dir
set pipe [open [list | env SPICE_USERINIT_DIR=$init /usr/bin/time -f "cpu_seconds %U %S" ngspice -b -r $raw $sp 2>@1] r]
fconfigure $pipe -translation binary -buffering none
set logfh [open $log w]
set next 0.0
set buffer ""
while {![eof $pipe]} {
    set chunk [read $pipe 4096]
    puts -nonewline $logfh [string map {"\r" "\n"} $chunk]
    append buffer $chunk
    set parts [split [string map {"\r" "\n"} $buffer] "\n"]
    set buffer [lindex $parts end]
    foreach line [lrange $parts 0 end-1] {
        if {[regexp {Reference value\s*:\s*([-+0-9.eE]+)} $line -> tnow] && $tnow >= $next} {
            puts stderr [format "loop_whole: t = %.3f us of %.1f us" [expr {$tnow * 1e6}] [expr {$TSTOP * 1e6}]]
            set next [expr {$next + $TSTOP / 100.0}]
        }
    }
}
set rc [catch {close $pipe} msg]
close $logfh
cd $here
set fh [open $log]; set out [read $fh]; close $fh
if {$rc} {
    puts stderr "loop_whole: ngspice failed (see $log): $msg"
    exit 1
}
foreach pat {{(?i)^error} {(?i)fatal} {(?i)could not find} {(?i)simulation interrupted} {(?i)timestep too small}} {
    if {[regexp -line $pat $out line]} {
        puts stderr "loop_whole: ngspice error in $log: $line"
        exit 1
    }
}
if {![regexp {cpu_seconds ([0-9.]+) ([0-9.]+)} $out -> user sys]} {
    puts stderr "loop_whole: no CPU time in $log"
    exit 1
}

# Convert the raw file for the measurements
set edges [file join $dir loop_whole_edges.txt]
# ngspice refuses a batch deck without a circuit and an analysis, so the converter
# holds a resistor and runs its operating point before loading the raw file.
set conv "* raw file to wrdata\nRdummy dummy 0 1\n.control\nop\nload $raw\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
append conv "wrdata $edges v(ref) v(fb) v(out) v(vint) v(vprop) i(vdd)\n.endc\n.end\n"
::osc::run loop_whole_convert $conv

# Measure the last microsecond
set TPH [expr {$TSTOP - $TREF}]
set jobs [file join $dir loop_whole_meas.txt]
set fh [open $jobs w]
puts $fh "f: freq $edges --sig fb --level $half --t0 $T0 --t1 $TSTOP --f-target $FREF"
puts $fh "ph: phase $edges --ref ref --fb fb --level $half --t0 $T0 --t1 $TPH"
puts $fh "tr: track $edges --ref ref --fb fb --level $half --t0 $TSTEP --t1 $TPH"
# the settle window starts half a period after the first reference edge, since fb runs
# from the start and an fb edge before the first reference edge has no partner
puts $fh "lk: settle $edges --ref ref --fb fb --level $half --t0 [expr {$TFIRST + $TREF / 2}] --t1 $TSTEP --bound-ps 100"
close $fh
set m [dict create]
foreach line [split [exec python3 -m meas batch $jobs 2>@stderr] "\n"] {
    if {![regexp {^(\w+)\.(\w+) = (\S+)$} $line -> job k v]} {
        puts stderr "loop_whole: unparsed line from meas: $line"
        exit 1
    }
    dict set m $job $k $v
}
puts "freq_error_ppm = [dict get $m f freq_error_ppm]"
puts "settle_us = [format %.3f [expr {([dict get $m lk settle_s] - $THOLD) * 1e6}]]"
puts "static_phase_error_ps = [dict get $m ph static_phase_error_ps]"
puts "phase_error_signed_ps = [dict get $m ph phase_error_ps_signed]"
puts "phase_error_max_ps = [dict get $m tr phase_error_max_ps]"
puts "band = $band"
puts "vint_preset_v = $vint0"
puts "f_preset_mhz = [format %.2f [expr {$fosc / 1e6}]]"
puts "pump_code_i = $CODE_I"
puts "pump_code_p = $CODE_P"
puts "cpu_minutes = [format %.1f [expr {($user + $sys) / 60.0}]]"
