# Oscillator decks for the benches

# Many operating points share one ngspice process (::osc::batch): the sources are altered and
# the transient repeated, so the models and the netlist load once. Each point's stop time and
# step come from an estimate of its frequency, and a point that ends short is rerun longer.
# Device bypass is off in these decks because it jitters the ring's period by about 0.3 % a
# cycle.

namespace eval ::osc {
    variable root   [pwd]
    variable ready  0
    variable seq    0
    variable header ""
    variable netlist ""
    variable dir    ""
    variable vdd    ""
    variable trips  ""
    variable vpre   ""
    variable biasop ""
    variable have_div 0
    variable fcache [dict create]
    variable nset   10
    variable ncnt   10
    variable maxstep 6p
    # Device bypass: on the prescaler's lock deck it cut the run time by 24 % and moved the
    # ring's phase by 20 ps over 100 ns. KLU in place of the default sparse solver cut the
    # same deck's analysis time by 19 % (200 ns at tt) and changed its window margin by
    # 0.2 ps and its frequency by 0.03 % over the whole deck. .noise needs the sparse solver;
    # no deck that takes these options runs .noise.
    variable options "bypass=1 klu"
    variable batch_options "bypass=0"
    variable fmin_default 0.3e9
    variable fguess_default 0.6e9
    variable step_default 10e-12
    variable ic ".ic v(xvco.op0)=0 v(xvco.op1)=1 v(xvco.op2)=0 v(xvco.on0)=1 v(xvco.on1)=0 v(xvco.on2)=1"
    variable error_patterns {{(?i)^error} {(?i)fatal} {(?i)could not find} {(?i)simulation interrupted} {(?i)no simulations run}}
}

# osc_cells: no arguments. The leaf cells that the oscillator decks use.
proc osc_cells {} {
    return {bias vtoi band_dac ring ring_buf vmon tspc_div2 outbuf}
}

# ::osc::setup: reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD once and
# checks that the netlist holds the oscillator's cells. A bench whose own cells lack the
# oscillator sets ::osc::fixture, before it sources this file, to a netlist that holds
# SIGNOFF_NETLIST's cells and the rest, and the decks then include that one.
proc ::osc::setup {} {
    variable ready; variable header; variable netlist; variable dir; variable vdd; variable root
    variable have_div; variable fixture
    if {$ready} return
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "osclib: $v is not set" }
    }
    set header  $::env(SIGNOFF_HEADER)
    if {[info exists fixture]} { set netlist $fixture } else { set netlist $::env(SIGNOFF_NETLIST) }
    set dir     $::env(SIGNOFF_DIR)
    foreach f [list $header $netlist [file join $root spice vco.sp]] {
        if {![file readable $f]} { error "osclib: cannot read $f" }
    }
    if {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} {
        set vdd $::env(SIGNOFF_VDD)
    } else {
        set fh [open $header]; set t [read $fh]; close $fh
        if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $t -> vdd]} {
            error "osclib: no vdd in SIGNOFF_VDD or in $header"
        }
    }
    set fh [open $netlist]; set t [string tolower [read $fh]]; close $fh
    foreach c {bias vtoi band_dac ring ring_buf vmon outbuf} {
        if {![regexp -line "^\\.subckt\\s+$c\\s" $t]} { error "osclib: cell $c is not in $netlist" }
    }
    set have_div [regexp -line {^\.subckt\s+tspc_div2\s} $t]
    set ready 1
}

# osc_vdd: no arguments. This corner's supply in volts.
proc osc_vdd {} { ::osc::setup; return $::osc::vdd }

# ::osc::check_log name text ?allowed?: errors on an ngspice error line in a log, except lines
# that match the regular expression allowed.
proc ::osc::check_log {name out {allowed ""}} {
    variable error_patterns
    foreach line [split $out "\n"] {
        if {$allowed ne "" && [regexp -- $allowed $line]} continue
        foreach pat $error_patterns {
            if {[regexp -- $pat $line]} { error "osclib: ngspice error in $name: $line" }
        }
    }
}

# ::osc::run name text ?allowed?: writes NAME.sp into $SIGNOFF_DIR, runs ngspice there with
# the output in NAME.log, and returns the log text. Errors when ngspice fails or reports an
# error on a line that the pattern allowed does not match.
proc ::osc::run {name text {allowed ""}} {
    variable dir
    set sp [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fh [open $sp w]; puts $fh $text; close $fh
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $sp > $log 2>@1} msg]
    cd $here
    set fh [open $log]; set out [read $fh]; close $fh
    if {$rc} { error "osclib: ngspice failed on $sp (see $log): $msg" }
    ::osc::check_log $log $out $allowed
    return $out
}

# ::osc::meas args: runs python3 -m meas with args and returns its figures as a dict
proc ::osc::meas {args} {
    if {[catch {exec python3 -m meas {*}$args 2>@1} out]} { error "meas $args failed: $out" }
    set d [dict create]
    foreach line [split [string trim $out] \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> k v] || ![string is double -strict $v]} {
            error "meas $args: unparsed line '$line'"
        }
        dict set d $k $v
    }
    return $d
}

# ::osc::run_all names texts: as ::osc::run for several decks, one after the other. signoff
# gives each bench run one core, so decks run side by side would only share it and stretch
# the run's wall time towards its time-out.
proc ::osc::run_all {names texts} {
    foreach name $names text $texts {
        ::osc::run $name $text
    }
}

# ::osc::value log name: the number that ngspice printed as `name = number`. Errors when the
# measure failed or was not printed.
proc ::osc::value {log name} {
    if {[regexp -line -nocase "^\\s*meas\\S*\\s+\\S+\\s+$name\\s.*failed" $log] || [regexp -line -nocase "^\\s*$name\\s*:?.*failed" $log]} {
        error "osclib: measure $name failed"
    }
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $log -> v]} {
        error "osclib: measure $name missing"
    }
    return $v
}

# ::osc::common title: the shared part of every deck (models, cells, vco, bias, vmon).
proc ::osc::common {title} {
    variable header; variable netlist; variable root
    set t "* $title\n.include $header\n\n.include $netlist\n.include [file join $root spice vco.sp]\n"
    append t "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVfast fast 0 0\nVboost boost 0 0\n"
    append t "xbias en boost icpi icpp ivtoi idac vref vpre vdd 0 bias\n"
    append t "* the pumps' reference sinks, each from its own 0 V source on vdd\nVcpi vdd icpi 0\nVcpp vdd icpp 0\n"
    append t "xmon vint vlow vhigh vdd 0 vmon\nClow vlow 0 5f\nChigh vhigh 0 5f\n"
    return $t
}

# ::osc::vco_lines band vint dvprop: the deck lines of the vco at band (0..7), vint (V) and
# vprop = vref + dvprop (V), on its own supply source Vosc, after ::osc::common.
proc ::osc::vco_lines {band vint dvprop} {
    set t "Vint vint 0 $vint\nBprop vprop 0 V=v(vref)+($dvprop)\n"
    foreach i {2 1 0} {
        if {($band >> $i) & 1} { set lv "{vdd}" } else { set lv 0 }
        append t "Vb$i band$i 0 $lv\n"
    }
    append t "Vosc vddo 0 {vdd}\n"
    append t "xvco vint vprop vref band2 band1 band0 ivtoi idac fast boost ck ckb vddo 0 vco\n"
    return $t
}

# ::osc::loads: ck's loads, tspc_div2 (or its input as 10 fF when the netlist lacks it) and
# outbuf into 200 fF.
proc ::osc::loads {} {
    if {$::osc::have_div} {
        set t "xdiv ck q2 q2b vdd 0 tspc_div2\n"
    } else {
        set t "* tspc_div2 not in the netlist: its clock input as an equivalent load\nCdiv ck 0 10f\n"
    }
    append t "xob ck out vdd 0 outbuf\nCout out 0 200f\n"
    return $t
}

# ::osc::meas_lines prefix nset ncnt level: control lines that measure one point into vectors
# named PREFIX_t1, _t2, _tf, _tf2, _iosc, _vring, _vref.
proc ::osc::meas_lines {prefix nset ncnt level} {
    set n1 [expr {$nset + 1}]
    set n2 [expr {$nset + 1 + $ncnt}]
    set t ""
    append t "meas tran ${prefix}_t1 when v(ck)=$level rise=$n1\n"
    append t "meas tran ${prefix}_t2 when v(ck)=$level rise=$n2\n"
    append t "meas tran ${prefix}_tf when v(ck)=$level fall=$n1\n"
    append t "meas tran ${prefix}_tf2 when v(ck)=$level fall=$n2\n"
    append t "meas tran ${prefix}_iosc avg i(Vosc) from=${prefix}_t1 to=${prefix}_t2\n"
    append t "meas tran ${prefix}_vring avg v(xvco.vring) from=${prefix}_t1 to=${prefix}_t2\n"
    append t "meas tran ${prefix}_vref avg v(vref) from=${prefix}_t1 to=${prefix}_t2\n"
    return $t
}

# ::osc::point_result log prefix ncnt vdd: the dict {f duty p_osc vring vref} of one point
# measured by ::osc::meas_lines. Errors when a measure failed.
proc ::osc::point_result {log prefix ncnt vdd} {
    set t1 [::osc::value $log ${prefix}_t1]; set t2 [::osc::value $log ${prefix}_t2]
    set tf [::osc::value $log ${prefix}_tf]; set tf2 [::osc::value $log ${prefix}_tf2]
    if {$t2 <= $t1} { error "osclib: no cycles counted at $prefix" }
    set period [expr {($t2 - $t1) / double($ncnt)}]

    # duty from ck's first fall after each end of the counted span, both ends averaged
    set h1 [expr {fmod($tf - $t1 + 10 * $period, $period)}]
    set h2 [expr {fmod($tf2 - $t2 + 10 * $period, $period)}]
    set duty [expr {0.5 * ($h1 + $h2) / $period}]
    set iosc [::osc::value $log ${prefix}_iosc]
    return [dict create f [expr {1.0 / $period}] duty $duty p_osc [expr {-$iosc * $vdd}] \
                vring [::osc::value $log ${prefix}_vring] vref [::osc::value $log ${prefix}_vref]]
}

# ::osc::key band vint dvprop: the cache key of an operating point.
proc ::osc::key {band vint dvprop} {
    return [format "%d %.6g %.6g" $band $vint $dvprop]
}

# ::osc::estimate band vint temp: a guess of the frequency (Hz) from the nearest point
# measured so far (at this temperature if there is one), scaled by about 10 % a band and 60 %
# a volt of vint. Empty when nothing is measured yet.
proc ::osc::estimate {band vint temp} {
    variable fcache
    set best ""
    dict for {k v} $fcache {
        lassign $k b x d tk
        if {$d != 0 || ![string is double -strict $x] || ($tk ne "" && ![string is double -strict $tk])} continue
        set cost [expr {abs($b - $band) + abs($x - $vint) + ($tk eq $temp ? 0 : 10)}]
        if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $b $x $v] }
    }
    if {$best eq ""} { return "" }
    lassign $best - b x r
    return [expr {[dict get $r f] * pow(1.1, $band - $b) * max(0.3, 1.0 + 0.6 * ($vint - $x))}]
}

# ::osc::batch points ?-temp T? ?-name NAME?: measures the operating points {band vint dvprop}
# in one ngspice process and returns their dicts {f duty p_osc vring vref} in the same order.
# -temp moves the run to T (degrees C, a .temp card after the header). Points are cached.
proc ::osc::batch {points args} {
    variable fcache; variable nset; variable ncnt
    ::osc::setup
    set o [dict create -temp "" -name ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "::osc::batch: unknown option $k" }
        dict set o $k $v
    }
    set temp [dict get $o -temp]
    set base [dict get $o -name]
    if {$base eq ""} { set base "oscb_[incr ::osc::seq]" }

    # the middle point alone first when nothing gives an estimate yet
    set first [lindex $points [expr {[llength $points] / 2}]]
    if {[llength $points] > 1 && [::osc::estimate [lindex $first 0] [lindex $first 1] $temp] eq ""} {
        ::osc::batch [list $first] -temp $temp -name ${base}_first
    }

    # points not yet measured, each with its stop time and step
    set todo {}
    foreach p $points {
        lassign $p band vint dvprop
        if {![string is integer -strict $band] || $band < 0 || $band > 7} { error "::osc::batch: band $band not in 0..7" }
        set key "[::osc::key $band $vint $dvprop] $temp"
        if {[dict exists $fcache $key] || $key in [lmap q $todo {lindex $q 0}]} continue
        set guess [::osc::estimate $band $vint $temp]
        if {$guess eq ""} {
            set flow $::osc::fguess_default
            set step $::osc::step_default
        } else {
            set flow [expr {0.8 * $guess}]
            set step [expr {min(40e-12, max(5e-12, 1.0 / (60 * $guess)))}]
        }
        set tstop [expr {($nset + $ncnt + 2.0) / $flow}]
        lappend todo [list $key $band $vint $dvprop $tstop $step]
    }

    # run, then rerun the points that ended short with a longer stop time
    for {set attempt 1} {[llength $todo] > 0} {incr attempt} {
        if {$attempt > 3} { error "::osc::batch: [llength $todo] points counted no $ncnt cycles" }
        set log [::osc::batch_run "${base}_$attempt" $todo $temp]
        set again {}
        set i 0
        foreach q $todo {
            lassign $q key band vint dvprop tstop step
            if {[catch {::osc::point_result $log p$i $ncnt $::osc::vdd} r]} {
                lappend again [list $key $band $vint $dvprop [expr {2.5 * $tstop}] $step]
            } else {
                dict set fcache $key $r
            }
            incr i
        }
        set todo $again
    }
    return [lmap p $points {
        lassign $p band vint dvprop
        dict get $fcache "[::osc::key $band $vint $dvprop] $temp"
    }]
}

# ::osc::batch_run name todo temp: writes and runs one batch deck, returns its log. Failed
# measures of the points are allowed here (::osc::batch reruns them); any other error is not.
proc ::osc::batch_run {name todo temp} {
    variable vdd; variable dir; variable header
    set t [::osc::common "oscillator: [llength $todo] operating points"]
    if {$temp ne ""} {
        set t [string map [list ".include $header\n" ".include $header\n.temp $temp\n"] $t]
    }
    append t "Vint vint 0 0\nVdp vprop vref 0\nVb2 band2 0 0\nVb1 band1 0 0\nVb0 band0 0 0\n"
    append t "Vosc vddo 0 {vdd}\n"
    append t "xvco vint vprop vref band2 band1 band0 ivtoi idac fast boost ck ckb vddo 0 vco\n"
    append t [::osc::loads]
    append t "$::osc::ic\n.option method=trap $::osc::batch_options\n.control\n"
    set level [expr {$vdd / 2.0}]
    set i 0
    foreach q $todo {
        lassign $q key band vint dvprop tstop step
        foreach b {2 1 0} {
            append t "alter vb$b dc=[expr {($band >> $b) & 1 ? $vdd : 0}]\n"
        }
        append t "alter vint dc=$vint\nalter vdp dc=$dvprop\n"
        set s [format %.3g $step]
        append t "tran $s [format %.4g $tstop] 0 $s\n"
        append t [::osc::meas_lines p$i $::osc::nset $::osc::ncnt $level]
        append t "destroy all\n"
        incr i
    }
    append t ".endc\n.end\n"
    set sp [file join $dir $name.sp]
    set lg [file join $dir $name.log]
    set fh [open $sp w]; puts $fh $t; close $fh
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $sp > $lg 2>@1} msg]
    cd $here
    set fh [open $lg]; set out [read $fh]; close $fh
    if {$rc} { error "osclib: ngspice failed on $sp (see $lg): $msg" }
    ::osc::check_log $lg $out {(?i)(measure|meas tran)\s+p[0-9]+_|p[0-9]+_\S+:? .*(failed|out of interval)|^Error: (measure|meas)}
    return $out
}

# osc_measure band vint dvprop ?-nset N? ?-ncnt N? ?-fmin Hz? ?-name NAME? ?-extra TEXT? ?-write VECTORS?
#   band    0..7, the band_dac code
#   vint    integral control voltage (V)
#   dvprop  vprop - vref (V), vprop follows the bias's vref
#   -nset   settling cycles of ck before counting (default 10)
#   -ncnt   counted cycles (default 10)
#   -fmin   lowest frequency expected (Hz, default 0.3e9): sets the stop time so that
#           nset+ncnt+2 cycles fit; a slower ring fails the measure rather than reads short
#   -name   deck name (default osc_N)
#   -extra  more deck lines (e.g. a probe), placed before .control
#   -write  vectors written with wrdata to NAME.txt in $SIGNOFF_DIR (e.g. {v(ck) v(xvco.op2)})
# One deck of its own at a step of ::osc::maxstep. Returns a dict: f (Hz), duty (ck high
# fraction), p_osc (W, the vco cell's supply: ring + vtoi + band_dac + ring_buf), vring (V,
# average), vref (V, average), deck, and t1 and t2 (s, the first and last counted ck rise).
proc osc_measure {band vint dvprop args} {
    ::osc::setup
    set o [dict create -nset $::osc::nset -ncnt $::osc::ncnt -fmin $::osc::fmin_default -name "" -extra "" -write ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "osc_measure: unknown option $k" }
        dict set o $k $v
    }
    if {![string is integer -strict $band] || $band < 0 || $band > 7} { error "osc_measure: band $band not in 0..7" }
    set nset [dict get $o -nset]; set ncnt [dict get $o -ncnt]
    set name [dict get $o -name]
    if {$name eq ""} { set name "osc_[incr ::osc::seq]" }
    set tstop [expr {($nset + $ncnt + 2.0) / [dict get $o -fmin]}]
    set vdd $::osc::vdd
    set t [::osc::common "oscillator: band $band vint $vint dvprop $dvprop"]
    append t [::osc::vco_lines $band $vint $dvprop]
    append t [::osc::loads]
    append t [dict get $o -extra] "\n"
    append t "$::osc::ic\n.option method=trap $::osc::options\n"
    append t ".tran $::osc::maxstep $tstop 0 $::osc::maxstep\n"
    append t ".control\nrun\n"
    append t [::osc::meas_lines m $nset $ncnt [expr {$vdd / 2.0}]]
    if {[dict get $o -write] ne ""} {
        set data [file join $::osc::dir $name.txt]
        file delete -force $data
        append t "set wr_singlescale\nset wr_vecnames\nset numdgt=12\nwrdata $data [dict get $o -write]\n"
    }
    append t ".endc\n.end\n"
    set log [::osc::run $name $t]
    set r [::osc::point_result $log m $ncnt $vdd]
    dict set r deck $name
    dict set r t1 [::osc::value $log m_t1]
    dict set r t2 [::osc::value $log m_t2]
    return $r
}

# osc_freq band vint dvprop ?options?: the frequency in Hz at band (0..7), vint (V) and
# vprop - vref = dvprop (V). Without options the point runs through ::osc::batch (and its
# cache); with options it is an osc_measure deck of its own.
proc osc_freq {band vint dvprop args} {
    if {[llength $args] == 0} {
        return [dict get [lindex [::osc::batch [list [list $band $vint $dvprop]]] 0] f]
    }
    set key "[::osc::key $band $vint $dvprop] $args"
    if {![dict exists $::osc::fcache $key]} {
        dict set ::osc::fcache $key [osc_measure $band $vint $dvprop {*}$args]
    }
    return [dict get $::osc::fcache $key f]
}

# osc_vmon_trips: no arguments. vmon's two thresholds at this corner from a DC sweep of vint:
# {vlow_trip vhigh_trip}, where vlow and vhigh cross vdd/2. A 10 mV sweep over 0..vdd finds
# them, and a 0.5 mV sweep over 30 mV around each sets them. Also reads the bias's vpreset at
# the same operating point (see osc_vpreset).
proc osc_vmon_trips {} {
    ::osc::setup
    if {$::osc::trips ne ""} { return $::osc::trips }
    set vdd $::osc::vdd
    set half [expr {$vdd / 2.0}]
    set t [::osc::common "vmon thresholds and vpreset"]
    append t "Vint vint 0 0.9\n.control\nop\nprint v(vpre)\n"
    append t "print v(xbias.vdiv) v(xbias.fb) v(vref) i(Vcpi)\n"
    append t "dc Vint 0 $vdd 0.01\n"
    append t "meas dc coarse_lt when v(vlow)=$half fall=1\nmeas dc coarse_ht when v(vhigh)=$half rise=1\n"
    append t "let a = coarse_lt - 0.015\nlet b = coarse_lt + 0.015\nlet c = coarse_ht - 0.015\nlet d = coarse_ht + 0.015\n"
    append t "set a = \$&a\nset b = \$&b\nset c = \$&c\nset d = \$&d\n"
    append t "dc Vint \$a \$b 0.0005\nmeas dc vlt when v(vlow)=$half fall=1\n"
    append t "dc Vint \$c \$d 0.0005\nmeas dc vht when v(vhigh)=$half rise=1\n"
    append t ".endc\n.end\n"
    set log [::osc::run "osc_vmon_[incr ::osc::seq]" $t]
    if {![regexp -line -nocase {^\s*v\(vpre\)\s*=\s*([-+0-9.eE]+)} $log -> vp]} { error "osc_vmon_trips: vpreset not printed" }
    set ::osc::vpre $vp
    set ::osc::biasop [dict create]
    foreach {key pattern} {vdiv {^v\(xbias\.vdiv\)} fb {^v\(xbias\.fb\)} vref {^v\(vref\)} icpi {^i\(vcpi\)}} {
        if {![regexp -line -nocase "$pattern\\s*=\\s*(\[-+0-9.eE\]+)" $log -> v]} { error "osc_vmon_trips: $key not printed" }
        dict set ::osc::biasop $key $v
    }
    set ::osc::trips [list [::osc::value $log vlt] [::osc::value $log vht]]
    return $::osc::trips
}

# osc_bias_op: no arguments. The bias cell's operating point at this corner, read with vmon's
# trip points: a dict of vdiv, fb (the V/R loop's resistor node), vref (V) and icpi (A).
proc osc_bias_op {} {
    osc_vmon_trips
    return $::osc::biasop
}

# osc_vpreset: no arguments. The bias's vpreset output (V) at this corner's operating point.
proc osc_vpreset {} {
    osc_vmon_trips
    return $::osc::vpre
}

# ::osc::window: the control window {low high} (V), vmon's trip points less 20 mV each end.
proc ::osc::window {} {
    lassign [osc_vmon_trips] vl vh
    return [list [expr {$vl + 0.02}] [expr {$vh - 0.02}]]
}

# osc_tune f_target ?-tol REL? ?-maxit N?
#   f_target  frequency wanted (Hz)
#   -tol      relative error allowed (default 0.002, i.e. 0.2%)
#   -maxit    secant steps allowed (default 8)
# Picks, among the bands whose range over the control window holds f_target, the one whose
# frequency at vpreset is nearest f_target; then finds vint by a secant search from vpreset
# (dvprop = 0). Returns {band vint f}. Errors when no band holds f_target or the search does
# not converge.
proc osc_tune {f_target args} {
    set o [dict create -tol 0.002 -maxit 8]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "osc_tune: unknown option $k" }
        dict set o $k $v
    }
    set tol [dict get $o -tol]
    lassign [::osc::window] wl wh
    set vp [osc_vpreset]

    # Probe band 4, then the bands around the estimate of the nearest one. The frequency rises
    # with the band code (bench osc checks every step), so once the nearest measured band has
    # a measured band on each side that is farther from f_target, no other band is nearer.
    set fp [dict create]
    dict set fp 4 [osc_freq 4 $vp 0]
    set guess [expr {4 + round(log($f_target / [dict get $fp 4]) / log(1.1))}]
    set want [list [expr {$guess - 1}] $guess [expr {$guess + 1}]]
    while {1} {
        set want [lsort -integer -unique [lmap b $want {expr {min(7, max(0, $b))}}]]
        set new [lmap b $want {expr {[dict exists $fp $b] ? [continue] : $b}}]
        foreach b $new r [::osc::batch [lmap b $new {list $b $vp 0}]] { dict set fp $b [dict get $r f] }
        set order [lsort -real -index 1 [lmap b [dict keys $fp] {list $b [expr {abs([dict get $fp $b] - $f_target)}] [dict get $fp $b]}]]
        set near [lindex $order 0 0]
        set want {}
        foreach b [list [expr {$near - 1}] [expr {$near + 1}]] {
            if {$b >= 0 && $b <= 7 && ![dict exists $fp $b]} { lappend want $b }
        }
        if {[llength $want] == 0} break
    }

    # bands in order of distance from f_target at vpreset, the rest measured if needed
    set tried {}
    foreach pass {near all} {
        if {$pass eq "all"} {
            set rest [lmap b {0 1 2 3 4 5 6 7} {expr {[dict exists $fp $b] ? [continue] : $b}}]
            foreach b $rest r [::osc::batch [lmap b $rest {list $b $vp 0}]] { dict set fp $b [dict get $r f] }
        }
        set order [lsort -real -index 1 [lmap b [dict keys $fp] {list $b [expr {abs([dict get $fp $b] - $f_target)}] [dict get $fp $b]}]]
        if {$pass eq "near"} { set order [lrange $order 0 0] }
        foreach cand $order {
            lassign $cand b - f0
            if {$b in $tried} continue
            lappend tried $b
            if {abs($f0 - $f_target) <= $tol * $f_target} { return [list $b $vp $f0] }

            # the window edge on the side of the target
            set ve [expr {$f_target > $f0 ? $wh : $wl}]
            set fe [osc_freq $b $ve 0]
            if {($f_target - $f0) * ($f_target - $fe) > 0} continue

            # secant, guarded as regula falsi, between (vp, f0) and (ve, fe)
            set xa $vp; set fa $f0; set xb $ve; set fb $fe
            for {set i 0} {$i < [dict get $o -maxit]} {incr i} {
                set x [expr {$xa + ($f_target - $fa) * ($xb - $xa) / ($fb - $fa)}]
                set fx [osc_freq $b $x 0]
                if {abs($fx - $f_target) <= $tol * $f_target} { return [list $b $x $fx] }
                if {($fx - $f_target) * ($fa - $f_target) > 0} { set xa $x; set fa $fx } else { set xb $x; set fb $fx }
            }
            error "osc_tune: band $b: no vint within [expr {100*$tol}]% of $f_target Hz after [dict get $o -maxit] steps"
        }
    }
    error "osc_tune: no band holds $f_target Hz between vint $wl and $wh V"
}

# osc_ring_noise band vint vring: a .noise of bias, vtoi and band_dac at band (0..7) and vint
# (V), with the ring replaced by a source that holds vring (V) and vprop returned to vref
# through R_P and C_P of the loop filter's size. Returns a dict: iring (A, the current into
# the ring), in100k and in1m (A/sqrt(Hz), the noise of that current at 100 kHz and 1 MHz),
# vn100k and vn1m (V/sqrt(Hz), the noise of vprop - vref there).
# The deck keeps the default sparse solver, since KLU breaks .noise.
proc osc_ring_noise {band vint vring} {
    ::osc::setup
    set t [::osc::common "ring current noise: band $band, vint $vint, vring $vring"]
    append t "* vint is the .noise input, so it carries an AC magnitude\nVint vint 0 $vint ac 1\n"
    foreach i {2 1 0} {
        append t "Vb$i band$i 0 [expr {($band >> $i) & 1 ? "{vdd}" : 0}]\n"
    }
    append t "xvtoi vint vprop vref ivtoi fast boost vring vdd 0 vtoi\n"
    append t "xdac band2 band1 band0 idac fast boost vring vdd 0 band_dac\n"
    append t "* R_P and C_P as drawn in loop_filter\n"
    append t "XRP vprop vref 0 sky130_fd_pr__res_high_po W=1.0 L=45.0 mult=1 m=1\n"
    append t "XCP vprop 0 sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 MF=1 m=1\n"
    append t "* the ring's supply node held at its running voltage; Hsense reads its current as 1 V/A\n"
    append t "Vring vring 0 $vring\nHsense isense 0 Vring 1\n"
    append t ".control\nop\nlet iring = i(Vring)\nprint iring\n"
    append t "noise v(isense) Vint dec 1 1e5 1e6\nsetplot noise1\n"
    append t "let in100k = onoise_spectrum\[0\]\nlet in1m = onoise_spectrum\[1\]\nprint in100k in1m\n"
    append t "noise v(vprop,vref) Vint dec 1 1e5 1e6\nsetplot noise3\n"
    append t "let vn100k = onoise_spectrum\[0\]\nlet vn1m = onoise_spectrum\[1\]\nprint vn100k vn1m\n"
    append t ".endc\n.end\n"
    set log [::osc::run "osc_noise_[incr ::osc::seq]" $t]
    set r [dict create]
    foreach key {iring in100k in1m vn100k vn1m} {
        if {![regexp -line -nocase "^\\s*$key\\s*=\\s*(\[-+0-9.eE\]+)" $log -> v]} { error "osc_ring_noise: $key not printed" }
        dict set r $key $v
    }
    return $r
}

# osc_band_near f_target: the band (0..7) whose frequency at vpreset lies nearest f_target
# (Hz), from one batch of all eight bands. Returns {band f}.
proc osc_band_near {f_target} {
    set vp [osc_vpreset]
    set bands {0 1 2 3 4 5 6 7}
    set best ""
    foreach b $bands r [::osc::batch [lmap b $bands {list $b $vp 0}] -name osc_near] {
        set f [dict get $r f]
        if {$best eq "" || abs($f - $f_target) < abs([lindex $best 1] - $f_target)} { set best [list $b $f] }
    }
    return $best
}

# ::osc::pushing_lines prefix nset ncnt nskip tstep level: control lines that measure ck's mean
# period over ncnt rising edges from edge nset+1, and over ncnt edges from the nskip-th edge
# after tstep (s), with vdd's mean over each span, into vectors named PREFIX_a1, _a2, _b1, _b2,
# _va and _vb.
proc ::osc::pushing_lines {prefix nset ncnt nskip tstep level} {
    set t ""
    append t "meas tran ${prefix}_a1 when v(ck)=$level rise=[expr {$nset + 1}]\n"
    append t "meas tran ${prefix}_a2 when v(ck)=$level rise=[expr {$nset + 1 + $ncnt}]\n"
    append t "meas tran ${prefix}_b1 when v(ck)=$level rise=$nskip td=$tstep\n"
    append t "meas tran ${prefix}_b2 when v(ck)=$level rise=[expr {$nskip + $ncnt}] td=$tstep\n"
    append t "meas tran ${prefix}_va avg v(vdd) from=${prefix}_a1 to=${prefix}_a2\n"
    append t "meas tran ${prefix}_vb avg v(vdd) from=${prefix}_b1 to=${prefix}_b2\n"
    return $t
}

# ::osc::pushing_result log prefix ncnt tstep: the dict {f_before f_after dvdd} of one run
# measured by ::osc::pushing_lines. Errors when a measure failed or the first span reaches
# the step.
proc ::osc::pushing_result {log prefix ncnt tstep} {
    foreach k {a1 a2 b1 b2 va vb} { set $k [::osc::value $log ${prefix}_$k] }
    if {$a2 >= $tstep} { error "osclib: the span before the step at $prefix ends at $a2 s, past the step at $tstep s" }
    if {$a2 <= $a1 || $b2 <= $b1} { error "osclib: no cycles counted at $prefix" }
    return [dict create f_before [expr {$ncnt / ($a2 - $a1)}] f_after [expr {$ncnt / ($b2 - $b1)}] \
                dvdd [expr {$vb - $va}]]
}

# osc_pushing band vint f ?-nset N? ?-ncnt N? ?-nskip N? ?-step V?
#   band, vint  the operating point (0..7, V), vint held by a source as C_I holds it
#   f           its frequency (Hz), which places the step and the stop time
#   -nset       periods run before the first span (default 12)
#   -ncnt       periods in each span, even since ck's periods alternate with the divider's
#               phase (default 32)
#   -nskip      periods skipped after the step's edge (default 6)
#   -step       the step of vdd (V, default 0.01), with a 1 ns edge
# The vco, bias and loads all on one vdd, vprop at vref (where R_P returns). One ngspice
# process runs the transient with the step, then the same transient with the step's source
# altered to none, whose change between the spans is the numerical floor. Returns a dict:
# pushing and floor (Hz/V, signed), f_before and f_after (Hz, the stepped run), vring (V, the
# ring's supply node over the span before the step).
proc osc_pushing {band vint f args} {
    ::osc::setup
    set o [dict create -nset 12 -ncnt 32 -nskip 6 -step 0.01]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "osc_pushing: unknown option $k" }
        dict set o $k $v
    }
    if {![string is integer -strict $band] || $band < 0 || $band > 7} { error "osc_pushing: band $band not in 0..7" }
    foreach k {nset ncnt nskip step} { set $k [dict get $o -$k] }
    if {$ncnt % 2} { error "osc_pushing: -ncnt $ncnt is odd" }
    set vdd $::osc::vdd
    set edge 1e-9
    set tstep [format %.4g [expr {($nset + $ncnt + 1.5) / $f}]]
    set tend [expr {$tstep + $edge}]
    set tstop [format %.4g [expr {$tend + ($nskip + $ncnt + 2.0) / (0.95 * $f)}]]
    set s [format %.3g [expr {min(40e-12, max(5e-12, 1.0 / (60 * $f)))}]]

    # the whole supply stepped: bias, vco and loads
    set t [::osc::common "supply pushing: band $band, vint $vint, vdd step $step V"]
    set t [string map [list "Vdd vdd 0 {vdd}\n" "Vdd vsupply 0 {vdd}\nVstep vdd vsupply PWL(0 0 $tstep 0 $tend $step)\n"] $t]
    append t "Vint vint 0 $vint\nVdp vprop vref 0\n"
    foreach i {2 1 0} {
        append t "Vb$i band$i 0 [expr {($band >> $i) & 1 ? "{vdd}" : 0}]\n"
    }
    append t "xvco vint vprop vref band2 band1 band0 ivtoi idac fast boost ck ckb vdd 0 vco\n"
    append t [::osc::loads]
    append t "$::osc::ic\n.option method=trap $::osc::batch_options\n.control\n"
    set level [expr {$vdd / 2.0}]
    append t "tran $s $tstop 0 $s\n"
    append t [::osc::pushing_lines s $nset $ncnt $nskip $tend $level]
    append t "meas tran s_vring avg v(xvco.vring) from=s_a1 to=s_a2\n"
    append t "destroy all\nalter @vstep\[pwl\] = \[ 0 0 $tstep 0 $tend 0 \]\n"
    append t "tran $s $tstop 0 $s\n"
    append t [::osc::pushing_lines n $nset $ncnt $nskip $tend $level]
    append t ".endc\n.end\n"
    set log [::osc::run "osc_push_[incr ::osc::seq]" $t]

    set stepped [::osc::pushing_result $log s $ncnt $tend]
    set still [::osc::pushing_result $log n $ncnt $tend]
    if {abs([dict get $stepped dvdd] - $step) > 1e-3 * abs($step) || abs([dict get $still dvdd]) > 1e-6 * abs($step)} {
        error "osc_pushing: vdd moved [dict get $stepped dvdd] V with the step and [dict get $still dvdd] V without, for a $step V step"
    }
    set fa [dict get $stepped f_before]; set fb [dict get $stepped f_after]
    return [dict create pushing [expr {($fb - $fa) / $step}] \
                floor [expr {([dict get $still f_after] - [dict get $still f_before]) / $step}] \
                f_before $fa f_after $fb vring [::osc::value $log s_vring]]
}

# ::osc::span_lines prefix nskip ncnt td level: control lines that measure ck's rising edges
# nskip and nskip+ncnt after td (s), and the means of vint, vprop and vref between them, into
# vectors named PREFIX_1, _2, _vi, _vp and _vr.
proc ::osc::span_lines {prefix nskip ncnt td level} {
    set t ""
    append t "meas tran ${prefix}_1 when v(ck)=$level rise=$nskip td=$td\n"
    append t "meas tran ${prefix}_2 when v(ck)=$level rise=[expr {$nskip + $ncnt}] td=$td\n"
    append t "meas tran ${prefix}_vi avg v(vint) from=${prefix}_1 to=${prefix}_2\n"
    append t "meas tran ${prefix}_vp avg v(vprop) from=${prefix}_1 to=${prefix}_2\n"
    append t "meas tran ${prefix}_vr avg v(vref) from=${prefix}_1 to=${prefix}_2\n"
    return $t
}

# ::osc::span_result log prefix ncnt: the dict {f vint dvprop t1 t2} of one span measured by
# ::osc::span_lines. Errors when a measure failed or no cycle was counted.
proc ::osc::span_result {log prefix ncnt} {
    foreach k {1 2 vi vp vr} { set m($k) [::osc::value $log ${prefix}_$k] }
    if {$m(2) <= $m(1)} { error "osclib: no cycles counted at $prefix" }
    return [dict create f [expr {$ncnt / ($m(2) - $m(1))}] vint $m(vi) dvprop [expr {$m(vp) - $m(vr)}] t1 $m(1) t2 $m(2)]
}

# ::osc::step_gains a b c: {k_int k_prop} (Hz/V) from the three spans of a step deck, each a
# dict of ::osc::span_result: K_I = (f_b - f_a) / (vint_b - vint_a) and
# K_P = (f_c - f_b) / (dvprop_c - dvprop_b), each span with its own mean of the inputs.
proc ::osc::step_gains {a b c} {
    set dvi [expr {[dict get $b vint] - [dict get $a vint]}]
    set dvp [expr {[dict get $c dvprop] - [dict get $b dvprop]}]
    if {$dvi == 0 || $dvp == 0} { error "osclib: a step deck's input did not move between its spans" }
    return [list [expr {([dict get $b f] - [dict get $a f]) / $dvi}] [expr {([dict get $c f] - [dict get $b f]) / $dvp}]]
}

# osc_gain_steps points ?-dv V? ?-nset N? ?-ncnt N? ?-still 0|1? ?-name NAME?
#   points  a list of {band vint f}: the operating point (0..7, V) and its frequency (Hz),
#           which places the steps and the stop time; each deck starts at vint - dv/2 and
#           vprop - vref = -dv/2 and steps each by dv
#   -dv     the step of vint and of vprop (V, default 0.1), each with a 1 ns edge
#   -nset   periods run before the first span (default 6)
#   -ncnt   periods in each span, even since ck's periods alternate with the divider's
#           phase (default 8)
#   -still  1 (default) runs the first point's transient again with both sources held,
#           whose change between the spans is the numerical floor; 0 leaves it out
#   -name   deck name (default osc_step_N)
# The gains that the loop sees: for each point one transient from the operating point at its
# start, with every filter of bias, vtoi and band_dac in and charged there, steps vint at ts1
# and vprop at ts2. Each span starts at the first rising edge 2 ns or more after its step's
# edge ends and counts ncnt periods (about 7 to 12 ns at the default). The frequency before
# the first step, after it and after the second give
#     K_I = (f_b - f_a) / (vint_b - vint_a),  K_P = (f_c - f_b) / (dvprop_c - dvprop_b)
# with each span's own mean of vint and of vprop - vref. All points run in one ngspice
# process, the sources altered between them. Returns a list of dicts in the order of points:
# k_int and k_prop (Hz/V), f_a, f_b, f_c (Hz), and on the first with -still 1 floor_int and
# floor_prop (Hz/V, the held run's changes over the same spans divided by dv).
proc osc_gain_steps {points args} {
    ::osc::setup
    set o [dict create -dv 0.1 -nset 6 -ncnt 8 -still 1 -name ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "osc_gain_steps: unknown option $k" }
        dict set o $k $v
    }
    foreach k {dv nset ncnt still name} { set $k [dict get $o -$k] }
    if {$ncnt % 2} { error "osc_gain_steps: -ncnt $ncnt is odd" }
    if {$name eq ""} { set name "osc_step_[incr ::osc::seq]" }
    if {![llength $points]} { error "osc_gain_steps: no points" }
    lassign [::osc::gain_step_deck $name $points $dv $nset $ncnt $still 0.0] out floors
    # a point whose transient stopped (ngspice found no time step at a step's corner, once
    # at ff_hot) runs again alone with its steps a third of a period later and a shorter
    # time step
    foreach i [lsearch -all -exact $out ""] {
        set r [lindex [::osc::gain_step_deck ${name}_again$i [list [lindex $points $i]] $dv $nset $ncnt 0 0.33] 0 0]
        if {$r eq ""} { error "osc_gain_steps: point [lindex $points $i] counted no spans, twice" }
        lset out $i $r
    }
    if {$still} {
        set first [lindex $out 0]
        foreach k {floor_int floor_prop} { dict set first $k [dict get $floors $k] }
        lset out 0 $first
    }
    return $out
}

# ::osc::gain_step_deck name points dv nset ncnt still shift: one deck of osc_gain_steps, its
# steps shift periods later than the plain timing and, when shift is not 0, its time step
# 0.7 times as long. Returns {results floors}: results a list of one dict a point as
# osc_gain_steps gives it, or "" for a point whose spans were not all counted; floors the
# held run's dict {floor_int floor_prop} (empty when still is 0).
proc ::osc::gain_step_deck {name points dv nset ncnt still shift} {
    set vdd $::osc::vdd
    set level [expr {$vdd / 2.0}]
    set edge 1e-9
    set t [::osc::common "gains inside one transient: [llength $points] points, steps of $dv V"]
    append t "Vint vint 0 PWL(0 0 1 0)\nVdp vprop vref PWL(0 0 1 0)\nVb2 band2 0 0\nVb1 band1 0 0\nVb0 band0 0 0\n"
    append t "Vosc vddo 0 {vdd}\n"
    append t "xvco vint vprop vref band2 band1 band0 ivtoi idac fast boost ck ckb vddo 0 vco\n"
    append t [::osc::loads]
    append t "$::osc::ic\n.option method=trap $::osc::batch_options\n.control\n"
    set runs {}
    set i 0
    foreach p $points {
        lassign $p band vint f
        if {![string is integer -strict $band] || $band < 0 || $band > 7} { error "osc_gain_steps: band $band not in 0..7" }
        # the first edge 2 ns or more after each step's edge: nskip periods at up to 1.2 f
        set nskip [expr {int(ceil(2e-9 * 1.2 * $f)) + 1}]
        # the deck starts up to about 10 % below f, at vint - dv/2 and vprop - vref = -dv/2
        set ts1 [expr {($nset + $ncnt + 3.0 + $shift) / (0.85 * $f)}]
        set te1 [expr {$ts1 + $edge}]
        set ts2 [expr {$te1 + ($nskip + $ncnt + 1.5) / (0.8 * $f)}]
        set te2 [expr {$ts2 + $edge}]
        set tstop [expr {$te2 + ($nskip + $ncnt + 2.0) / (0.8 * $f)}]
        foreach v {ts1 te1 ts2 te2 tstop} { set $v [format %.5g [set $v]] }
        set s [format %.3g [expr {($shift == 0 ? 1.0 : 0.7) * min(40e-12, max(5e-12, 1.0 / (60 * $f)))}]]
        set v0 [expr {$vint - $dv / 2.0}]; set v1 [expr {$vint + $dv / 2.0}]
        set p0 [expr {-$dv / 2.0}]; set p1 [expr {$dv / 2.0}]
        set kinds [expr {$still && $i == 0 ? {s n} : {s}}]
        foreach kind $kinds {
            set run $kind$i
            foreach b {2 1 0} { append t "alter vb$b dc=[expr {($band >> $b) & 1 ? $vdd : 0}]\n" }
            if {$kind eq "s"} {
                append t "alter @vint\[pwl\] = \[ 0 $v0 $ts1 $v0 $te1 $v1 \]\n"
                append t "alter @vdp\[pwl\] = \[ 0 $p0 $ts2 $p0 $te2 $p1 \]\n"
            } else {
                append t "alter @vint\[pwl\] = \[ 0 $v0 $ts1 $v0 $te1 $v0 \]\n"
                append t "alter @vdp\[pwl\] = \[ 0 $p0 $ts2 $p0 $te2 $p0 \]\n"
            }
            append t "tran $s $tstop 0 $s\n"
            append t [::osc::span_lines ${run}a [expr {$nset + 1}] $ncnt 0 $level]
            append t [::osc::span_lines ${run}b $nskip $ncnt $te1 $level]
            append t [::osc::span_lines ${run}c $nskip $ncnt $te2 $level]
            append t "destroy all\n"
            lappend runs [list $run $i $kind $band $vint $ts1 $ts2]
        }
        incr i
    }
    append t ".endc\n.end\n"
    set log [::osc::run $name $t {(?i)(measure|meas tran)\s+[sn][0-9]+[abc]_|[sn][0-9]+[abc]_\S+:? .*(failed|out of interval|cannot evaluate)|^Error: (measure|meas)|timestep too small|simulation\(s\) aborted}]

    set out {}
    set floors {}
    foreach q $runs {
        lassign $q run i kind band vint ts1 ts2
        array unset r
        if {[catch {foreach span {a b c} { set r($span) [::osc::span_result $log $run$span $ncnt] }}]} {
            if {$kind eq "n"} { error "osc_gain_steps: the held run counted no spans (band $band, vint $vint)" }
            lappend out ""
            continue
        }
        if {[dict get $r(a) t2] >= $ts1 || [dict get $r(b) t2] >= $ts2} {
            error "osc_gain_steps: a span reaches the next step (band $band, vint $vint)"
        }
        set fa [dict get $r(a) f]; set fb [dict get $r(b) f]; set fc [dict get $r(c) f]
        set dvi [expr {[dict get $r(b) vint] - [dict get $r(a) vint]}]
        set dvp [expr {[dict get $r(c) dvprop] - [dict get $r(b) dvprop]}]
        if {$kind eq "s"} {
            foreach {key d} [list vint $dvi dvprop $dvp] {
                if {abs($d - $dv) > 1e-3 * $dv} { error "osc_gain_steps: $key moved $d V over its step of $dv V (band $band, vint $vint)" }
            }
            lassign [::osc::step_gains $r(a) $r(b) $r(c)] k_int k_prop
            lappend out [dict create k_int $k_int k_prop $k_prop f_a $fa f_b $fb f_c $fc]
        } else {
            if {abs($dvi) > 1e-6 * $dv || abs($dvp) > 1e-6 * $dv} { error "osc_gain_steps: the held run moved vint $dvi V and vprop $dvp V" }
            set floors [dict create floor_int [expr {($fb - $fa) / $dv}] floor_prop [expr {($fc - $fb) / $dv}]]
        }
    }
    return [list $out $floors]
}
