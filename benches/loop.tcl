# loop.tcl: bench loop, the settling run and the transistor run

set root [pwd]
source [file join $root benches osclib.tcl]
source [file join [pwd] benches cputime.tcl]
source [file join $root benches search.tcl]
source [file join $root benches blocks.tcl]
source [file join $root benches measbatch.tcl]

set NDIV    30
set P       8
set S       2
set FREF    40e6
set TREF    [expr {1.0 / $FREF}]
set FC      [expr {$NDIV * $FREF}]

# settling run: oscillator and reference from TOSC in the search state, loop released at
# THOLD, reference step at TSTEP
set TOSC    0.4e-6
set THOLD   0.6e-6
set TFIRST  [expr {$THOLD + 2e-9 - 8 * $TREF}]
set TSTEP   4.0e-6
set DSTEP   1e-9
set TSTOP   6.5e-6
set T0      [expr {$TSTOP - 1e-6}]
set SETTLE_MAXSTEP 100p

# search deck: vprop started OFFSET off vref, judged over its last TSEARCH_JUDGE
set TSEARCH 80e-9
set TSEARCH_JUDGE 20e-9
set OFFSET  0.04

# transistor run: twenty judged cycles, the reference steps after ten
set TPRE    100e-9
set LEAD    150e-12
set RSTEP   300e-12
set NJUDGE  20
set MAXSTEP 16p

::osc::setup
set vdd $::osc::vdd
set dir $::osc::dir
set half [expr {$vdd / 2.0}]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]

proc bits {value n} {
    set out {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend out [expr {($value >> $i) & 1}] }
    return $out
}
proc level {bit} { return [expr {$bit ? "{vdd}" : "0"}] }

proc fail {message} {
    puts stderr "loop.tcl: $message"
    exit 1
}

proc elapsed {start} { return [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] }

# internal_nodes: the nets of a cell that are not its ports or supplies
proc internal_nodes {cell} {
    set fh [open $::osc::netlist]; set text [read $fh]; close $fh
    set text [string map {"\n+" " "} $text]
    set inside 0
    set nodes {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words]} continue
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} break
        set first [string index [lindex $words 0] 0]
        if {$first eq "x"} {
            set nets {}
            foreach w [lrange $words 1 end] {
                if {[string match *sky130_fd_pr__* $w] || [string match *=* $w]} break
                lappend nets $w
            }
        } elseif {$first in {c r}} {
            set nets [lrange $words 1 2]
        } else {
            continue
        }
        foreach n $nets {
            if {$n ni $ports && $n ni {vdd vss 0} && $n ni $nodes} { lappend nodes $n }
        }
    }
    if {!$inside} { fail "cell $cell is not in $::osc::netlist" }
    return $nodes
}

set clock_bench [clock milliseconds]

# Tune the oscillator for N f_ref
set clock_part [clock milliseconds]
lassign [osc_tune $FC] band vint0 fosc
lassign [osc_vmon_trips] vtrip_low vtrip_high
set vpreset [osc_vpreset]
set vwin_low [expr {$vtrip_low + 0.02}]
set vwin_high [expr {$vtrip_high - 0.02}]
set time_tune [elapsed $clock_part]
puts stderr "loop.tcl: band $band, vint $vint0 V, [format %.2f [expr {$fosc / 1e6}]] MHz, tuned in $time_tune s"

# Find the band where the search ends
lassign [search_band $FC $band] search_band fsearch
if {$search_band != $band} {
    fail "the search ends on band $search_band ([format %.2f [expr {$fsearch / 1e6}]] MHz at vpreset $vpreset V), which cannot reach N f_ref in the control window; tuning found band $band"
}
puts stderr "loop.tcl: the search ends on band $search_band, [format %.2f [expr {$fsearch / 1e6}]] MHz at vpreset $vpreset V"

# Set both pump codes from the search's first count, band 4 at vpreset
set band4 [osc_freq 4 $vpreset 0]
if {[catch {exec python3 -m model trim $band4 --nominal 2>@stderr} out]} { fail "python3 -m model trim failed: $out" }
if {![regexp -line "^$NDIV (\\d+) (\\d+) (\\d+)$" $out -> count4 CODE_I CODE_P]} { fail "unparsed pump codes: $out" }
puts stderr "loop.tcl: band 4 at [format %.2f [expr {$band4 / 1e6}]] MHz, count $count4, pump codes $CODE_I (integral) and $CODE_P (proportional)"

# Fit f(vint, vprop - vref) from vpreset to the lock point
# Every point is a transistor deck of osclib at this corner. The frequency is taken as a
# function of vint (dvprop = 0) plus a table in dvprop (vint at the tuned point), held
# flat beyond the +-0.25 V clamp. In vint a polynomial is fitted by least squares to
# points at most 0.1 V apart from HSPAN below the lower of vpreset and the lock point to
# HSPAN above the higher, vpreset and the lock point among them; straight lines run on to
# the window's edges. A cubic through five points over the whole window missed the tuned
# point by 948 ppm at tt.
set clock_part [clock milliseconds]
set HSPAN 0.1
set vint_lo [expr {max(min($vint0, $vpreset) - $HSPAN, $vwin_low)}]
set vint_hi [expr {min(max($vint0, $vpreset) + $HSPAN, $vwin_high)}]
if {$vint_hi - $vint0 < 0.02 || $vint0 - $vint_lo < 0.02} { fail "tuned vint $vint0 V lies within 20 mV of a window edge" }
set nstep [expr {max(4, int(ceil(($vint_hi - $vint_lo) / 0.1)))}]
set vpoints [list $vint0]
if {abs($vpreset - $vint0) > 0.005} { lappend vpoints $vpreset }
for {set k 0} {$k <= $nstep} {incr k} {
    set v [expr {$vint_lo + $k * ($vint_hi - $vint_lo) / $nstep}]
    if {abs($v - $vint0) > 0.005 && abs($v - $vpreset) > 0.005} { lappend vpoints $v }
}
set vpoints [lsort -real $vpoints]
set fit_vint {}
foreach v $vpoints {
    if {$v == $vint0} {
        set r [osc_measure $band $v 0 -fmin 0.6e9 -name loop_fit_vint_lock]
        set fosc [dict get $r f]
    } else {
        set r [osc_measure $band $v 0 -fmin 0.6e9 -name loop_fit_vint_[llength $fit_vint]]
    }
    lappend fit_vint [list $v [dict get $r f]]
    if {$v == $vint0} { set vring [dict get $r vring] }
    if {$v == $vpreset} { set vring_preset [dict get $r vring] }
}
if {![info exists vring_preset]} { set vring_preset $vring }
set fit_edges {}
foreach {name v} [list lo $vwin_low hi $vwin_high] {
    if {abs($v - [lindex $vpoints [expr {$name eq "lo" ? 0 : "end"}]]) < 0.005} continue
    set r [osc_measure $band $v 0 -fmin 0.6e9 -name loop_fit_vint_edge_$name]
    dict set fit_edges $name [list $v [dict get $r f]]
}
set fit_prop [list [list 0.0 0.0]]
foreach d {-0.25 -0.1 0.1 0.25} {
    set r [osc_measure $band $vint0 $d -fmin 0.6e9 -name loop_fit_prop_[llength $fit_prop]]
    lappend fit_prop [list $d [expr {[dict get $r f] - $fosc}]]
}
set fit_prop [lsort -real -index 0 $fit_prop]

# lstsq_poly xs ys degree: least-squares polynomial coefficients, constant first
proc lstsq_poly {xs ys degree} {
    set n [expr {$degree + 1}]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach x $xs { set sum [expr {$sum + pow($x, $i + $j)}] }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys { set sum [expr {$sum + $y * pow($x, $i)}] }
        lappend row $sum
        lappend rows $row
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $rows $r $c]) > abs([lindex $rows $p $c])} { set p $r }
        }
        set tmp [lindex $rows $c]; lset rows $c [lindex $rows $p]; lset rows $p $tmp
        set pivot [lindex $rows $c $c]
        if {$pivot == 0} { fail "oscillator fit: singular least-squares system" }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set m [expr {[lindex $rows $r $c] / $pivot}]
            for {set j $c} {$j <= $n} {incr j} {
                lset rows $r $j [expr {[lindex $rows $r $j] - $m * [lindex $rows $c $j]}]
            }
        }
    }
    set coef {}
    for {set i 0} {$i < $n} {incr i} { lappend coef [expr {[lindex $rows $i $n] / [lindex $rows $i $i]}] }
    return $coef
}
proc poly_value {coef x} {
    set y 0.0
    foreach c [lreverse $coef] { set y [expr {$y * $x + $c}] }
    return $y
}
proc poly_expr {coef} {
    set e [lindex $coef end]
    foreach c [lrange [lreverse $coef] 1 end] { set e "($c + X*$e)" }
    return $e
}

# Fit the polynomial in x = vint - vint0 (quadratic up to five points, cubic beyond), lines beyond
set xs [lmap pt $fit_vint {expr {[lindex $pt 0] - $vint0}}]
set fs [lmap pt $fit_vint {lindex $pt 1}]
set degree [expr {[llength $xs] > 5 ? 3 : 2}]
set coef [lstsq_poly $xs [lmap f $fs {expr {$f - $fosc}}] $degree]
set coef [lreplace $coef 0 0 [expr {[lindex $coef 0] + $fosc}]]
set fit_errors {}
foreach x $xs f $fs { lappend fit_errors [expr {([poly_value $coef $x] / $f - 1) * 1e6}] }
set fit_error_max [tcl::mathfunc::max {*}[lmap e $fit_errors {expr {abs($e)}}]]
set kint [lindex $coef 1]
set fx [poly_expr $coef]
set xl [lindex $xs 0]
set xh [lindex $xs end]
foreach {side xe} [list low $xl high $xh] {
    set fe [poly_value $coef $xe]
    set edge [expr {$side eq "low" ? "lo" : "hi"}]
    if {[dict exists $fit_edges $edge]} {
        lassign [dict get $fit_edges $edge] ve fv
        set line($side) "($fe + [expr {($fv - $fe) / ($ve - $vint0 - $xe)}]*(X-($xe)))"
    } else {
        set line($side) $fx
    }
}
set fvint "(X < $xl ? $line(low) : (X > $xh ? $line(high) : $fx))"
set pwl_prop [join [lmap pt $fit_prop {format "%.4f,%.6e" {*}$pt}] ","]
set kprop [expr {([lindex $fit_prop 3 1] - [lindex $fit_prop 1 1]) / 0.2}]
set f_preset [poly_value $coef [expr {$vpreset - $vint0}]]
set search_error_pct [expr {($f_preset / $FC - 1) * 100}]
set fh [open [file join $dir loop_osc_fit.txt] w]
puts $fh "band $band vint0 $vint0 f0 $fosc vpreset $vpreset vring $vring window $vwin_low $vwin_high"
puts $fh "vint points (V Hz): $fit_vint"
puts $fh "fit errors at the vint points (ppm): $fit_errors"
puts $fh "window edges (V Hz): [dict values $fit_edges]"
puts $fh "vprop points (V Hz, minus f0): $fit_prop"
puts $fh "f(vint), X = vint - vint0: $fvint"
close $fh
set time_fit [elapsed $clock_part]
puts stderr "loop.tcl: oscillator fit over vint [format %.3f [lindex $vpoints 0]] to [format %.3f [lindex $vpoints end]] V,\
    degree $degree: errors [join [lmap e $fit_errors {format %.0f $e}] {, }] ppm at its points;\
    K_I [format %.1f [expr {$kint / 1e6}]] MHz/V, K_P [format %.1f [expr {$kprop / 1e6}]] MHz/V at the tuned point, in $time_fit s"

# Flatten falix_core's nets
# The closed run starts where the pre-run ended: every net of the core gets its final
# pre-run voltage as an .ic, and the operating point then solves only the devices'
# internal nodes. This continues the pre-run without repeating its bias settling.
proc read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set fh [open $path]; set text [string tolower [read $fh]]; close $fh
        set name ""
        foreach line [split [string map {"\n+" " "} $text] "\n"] {
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
            if {[lindex $words 0] eq ".subckt"} {
                set name [lindex $words 1]
                dict set subckts $name ports [lrange $words 2 end]
                dict set subckts $name lines {}
            } elseif {[lindex $words 0] eq ".ends"} {
                set name ""
            } elseif {$name ne ""} {
                dict with subckts $name { lappend lines $words }
            }
        }
    }
    return $subckts
}

proc flat_nets {subckts cell prefix} {
    set ports [dict get $subckts $cell ports]
    set nets {}
    foreach words [dict get $subckts $cell lines] {
        set kind [string index [lindex $words 0] 0]
        if {$kind in {c r}} {
            set conn [lrange $words 1 2]
            set child ""
        } elseif {$kind eq "x"} {
            set conn {}
            foreach w [lrange $words 1 end] {
                if {[string match *=* $w]} break
                lappend conn $w
            }
            set child [lindex $conn end]
            set conn [lrange $conn 0 end-1]
            if {![dict exists $subckts $child]} { set child "" }
        } else {
            continue
        }
        foreach n $conn {
            if {$n ni $ports && $n ni {vdd vss 0}} { lappend nets "$prefix$n" }
        }
        if {$child ne ""} {
            lappend nets {*}[flat_nets $subckts $child "$prefix[lindex $words 0]."]
        }
    }
    return [lsort -unique $nets]
}

# Transistor decks
# Each deck sets its own enables, preset and pulls in `sources`. The reference is a PWL of
# ref_edges; it follows fb until `follow` (s), and throughout when ref_edges is empty.
proc transistor_deck {title sources ref_edges follow ic nodeset tstop saves control} {
    global NDIV band P S CODE_I CODE_P MAXSTEP root
    set t "* $title\n.include $::osc::header\n.include $::osc::netlist\n"
    foreach s {vco prescaler divider falix_core} { append t ".include [file join $root spice $s.sp]\n" }
    append t "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVfast fast 0 0\nVboost boost 0 0\nVhold hold 0 0\n$sources"
    foreach i {2 1 0} b [bits $band 3] { append t "Vband$i band$i 0 [level $b]\n" }
    foreach i {3 2 1 0} b [bits $CODE_I 4] { append t "Vicpi$i icpi$i 0 [level $b]\n" }
    foreach i {3 2 1 0} b [bits $CODE_P 4] { append t "Vicpp$i icpp$i 0 [level $b]\n" }
    foreach i {3 2 1 0} b [bits $P 4] { append t "Vp$i p$i 0 [level $b]\n" }
    foreach i {1 0} b [bits $S 2] { append t "Vs$i s$i 0 [level $b]\n" }
    set pwl "0 0"
    foreach te $ref_edges {
        append pwl [format " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" $te [expr {$te + 50e-12}] [expr {$te + 12.5e-9}] [expr {$te + 12.55e-9}]]
    }
    if {![llength $ref_edges]} {
        append t "Bref refs 0 V = v(fb)\n"
    } elseif {$follow > 0} {
        append t "Vrefp refp 0 PWL($pwl)\nBref refs 0 V = time < $follow ? v(fb) : v(refp)\n"
    } else {
        append t "Vref refs 0 PWL($pwl)\n"
    }
    append t "Rref refs ref 500\n"
    append t "xpll ref out en cp_en fast boost preset band2 band1 band0 icpi3 icpi2 icpi1 icpi0 icpp3 icpp2 icpp1 icpp0 p3 p2 p1 p0 s1 s0 hold fb phase_ok vint vprop vlow vhigh vdd 0 falix_core\n"
    append t "Cpin out 0 200f\nClow vlow 0 5f\nChigh vhigh 0 5f\nCok phase_ok 0 5f\nCfb fb 0 5f\n"
    foreach {n v} $ic { append t ".ic v($n)=$v\n" }
    foreach {n v} $nodeset { append t ".nodeset v($n)=$v\n" }
    if {$saves ne ""} { append t ".save $saves\n" }
    append t ".option method=trap $::osc::options\n"
    append t ".tran $MAXSTEP $tstop 0 $MAXSTEP\n"
    append t ".control\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n$control\n.endc\n.end\n"
    return $t
}

set subckts [read_subckts [concat [list $::osc::netlist] [lmap s {vco prescaler divider falix_core} {file join $root spice $s.sp}]]]
set core_nets [concat [flat_nets $subckts falix_core xpll.] {ref refs fb out phase_ok vlow vhigh}]

# the nets of the cells that the settling run keeps on transistors, and their core names
set ic_nodes {}
foreach {cell inst} {bias xbias cp_int xcpi cp_prop xcpp vtoi xvtoi band_dac xdac vmon xvmon} {
    foreach n [internal_nodes $cell] { lappend ic_nodes "$inst.$n" }
}
set ic_nodes [concat $ic_nodes {vref vpreset iref_cpi iref_cpp iref_vtoi iref_dac}]
proc core_name {n} { return xpll.[string map {xvtoi. xvco.xvtoi. xdac. xvco.xdac.} $n] }

# loop_cells: the cells that the settling run keeps on transistors, vtoi and band_dac
# with their output on vring
proc loop_cells {} {
    set t "xbias en boost iref_cpi iref_cpp iref_vtoi iref_dac vref vpreset vdd 0 bias\n"
    append t "xpfd ref fb cp_en up upb dn dnb vdd 0 pfd\n"
    append t "xlock ref up dn phase_ok vdd 0 lockdet\n"
    append t "xcpi up upb dn dnb preset vpreset icpi3 icpi2 icpi1 icpi0 iref_cpi vint vdd 0 cp_int\n"
    append t "xcpp up upb dn dnb icpp3 icpp2 icpp1 icpp0 iref_cpp vprop vdd 0 cp_prop\n"
    append t "xlf vint vprop vref vdd 0 loop_filter\n"
    append t "xvmon vint vlow vhigh vdd 0 vmon\n"
    append t "xvtoi vint vprop vref iref_vtoi fast boost vring vdd 0 vtoi\n"
    append t "xdac band2 band1 band0 iref_dac fast boost vring vdd 0 band_dac\n"
    return $t
}

# Search deck: the core as the controller searches
# bias_en high, cp_en low and preset high, the reference running and the transistor
# divider making fb, vprop pulled OFFSET above vref for the first ns. The operating point
# of the whole core does not converge with the pumps off and preset on, so it is solved
# with the pumps on and preset off, the reference following fb and the bias nets held at
# an operating point of the bias, pumps, filter, vtoi and band_dac; cp_en and preset then
# change in the deck's first 0.2 ns. Given only as guesses, those nets let the operating
# point settle at ss on a false state after dynamic gmin stepping failed, with the ring at
# a fraction of its swing and no fb edge.
set clock_part [clock milliseconds]
set t "* bias operating point, pumps off, preset on\n.include $::osc::header\n.include $::osc::netlist\n"
append t "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVfast fast 0 0\nVboost boost 0 0\nVcpen cp_en 0 0\nVpreset preset 0 {vdd}\nVref ref 0 0\nVfb fb 0 0\n"
foreach i {2 1 0} b [bits $band 3] { append t "Vband$i band$i 0 [level $b]\n" }
foreach i {3 2 1 0} b [bits $CODE_I 4] { append t "Vicpi$i icpi$i 0 [level $b]\n" }
foreach i {3 2 1 0} b [bits $CODE_P 4] { append t "Vicpp$i icpp$i 0 [level $b]\n" }
append t [loop_cells]
append t "Vring vring 0 $vring_preset\nClow vlow 0 5f\nChigh vhigh 0 5f\nCok phase_ok 0 5f\n"
append t ".option $::osc::options\n.control\nop\n"
foreach n $ic_nodes { append t "print v($n)\n" }
append t ".endc\n.end\n"
set log [::osc::run loop_search_op $t]
set op_values [dict create]
foreach n $ic_nodes {
    if {![regexp -line -nocase "^v\\([string map {. \\.} $n]\\) = (\[-+0-9.eE\]+)$" $log -> v]} { fail "search operating point: no voltage of $n" }
    dict set op_values $n $v
}

# Each filtered gate takes its diode's voltage
# No DC current flows in a filter's resistor, so at DC each filtered gate sits at the node
# it filters. Where dynamic gmin stepping fails, true gmin stepping can return gates that
# are no DC solution: at ff (clean-clone CI run of 80e6173) vtoi's vrf came out at 0.442 V
# against vref's 0.947 V and pbf 0.19 V above its diode; with the bypass closed in this
# deck, the operating point at tt failed the same way in the bias cell itself (signoff sim
# on c1732b7 with that change). The bias nets of the failed case agreed with the settling
# run's settled end within 0.2 mV.
foreach {gate diode} {xvtoi.pbf iref_vtoi xvtoi.vrf vref xvtoi.nbf xvtoi.nb xdac.pbf iref_dac} {
    set off [expr {[dict get $op_values $gate] - [dict get $op_values $diode]}]
    if {abs($off) > 1e-3} {
        puts stderr "loop.tcl: search operating point: $gate [format %+.1f [expr {1000 * $off}]] mV from $diode; it starts at $diode's voltage"
        dict set op_values $gate [dict get $op_values $diode]
    }
}
set nodeset [list vint $vpreset]
dict for {n v} $op_values { lappend nodeset [core_name $n] $v }

set sources "Vcpen cp_en 0 PWL(0 {vdd} 0.1n {vdd} 0.2n 0)\nVpreset preset 0 PWL(0 0 0.1n 0 0.2n {vdd})\n"
append sources "Bhint vint 0 I = 1*(v(vint)-($vpreset))*(time < 1n)\n"
append sources "Bhprop vprop 0 I = 1*(v(vprop)-v(xpll.vref)-($OFFSET))*(time < 1n)\n"
set ref_edges {}
for {set te 5e-9} {$te < $TSEARCH} {set te [expr {$te + $TREF}]} { lappend ref_edges $te }
set ic [list xpll.xvco.op0 0 xpll.xvco.on0 $vdd xpll.xvco.vring $vring_preset]
set search [file join $dir loop_search.txt]
set control "let dprop = v(vprop) - v(xpll.vref)\nwrdata $search v(ref) v(fb) dprop v(vint) v(xpll.up) v(xpll.dn) v(xpll.ck)\n"
::osc::run loop_search [transistor_deck "FALIX search state, pumps off, preset on" $sources $ref_edges 2e-9 [concat $ic $nodeset] {} \
    $TSEARCH "v(ref) v(fb) v(vprop) v(xpll.vref) v(vint) v(xpll.up) v(xpll.dn) v(xpll.ck)" $control]
set sm [meas_batch [file join $dir loop_search_meas.txt] [list \
    "dp: value $search --sig dprop --t0 [expr {$TSEARCH - $TSEARCH_JUDGE}] --t1 $TSEARCH" \
    "st: value $search --sig dprop --t0 0 --t1 1e-9" \
    "ck: freq $search --sig xpll.ck --level $half --t0 [expr {$TSEARCH - $TSEARCH_JUDGE}] --t1 $TSEARCH" \
    "fb: transition $search --sig fb --low [expr {0.1 * $vdd}] --high [expr {0.9 * $vdd}] --t0 [expr {$TREF / 2}] --t1 $TSEARCH" \
]]
set search_offset_mv [expr {1000 * [dict get $sm dp absmax]}]
set fb_rise [dict get $sm fb rise_ps]
set fb_fall [dict get $sm fb fall_ps]
set time_search [elapsed $clock_part]
puts stderr "loop.tcl: search deck in $time_search s: vprop - vref [format %.1f [expr {1000 * [dict get $sm st first]}]] mV at the start,\
    at most [format %.2f $search_offset_mv] mV over the last [format %.0f [expr {$TSEARCH_JUDGE * 1e9}]] ns;\
    the ring at [format %.1f [expr {[dict get $sm ck freq_hz] / 1e6}]] MHz there;\
    fb rises in [format %.1f $fb_rise] ps and falls in [format %.1f $fb_fall] ps (10 to 90 %)"

# Settling run deck
# The oscillator and the divider are behavioural: the excess phase th (VCO cycles against
# N f_ref) integrates the fitted frequency from TOSC on, and fb rises where the divided
# phase f_ref t + th / N crosses an integer. Integrating the excess phase, not the whole
# phase, keeps th small, so ngspice's relative tolerances hold it to well under a ps.
# fb's rise and fall take the search deck's measured 10 to 90 % times: tanh(g sin(2 pi x))
# passes 10 to 90 % in ln(9) / (2 pi g) reference cycles. vtoi and band_dac stay
# transistors as the loads of vint, vprop and the bias, their output on a source at the
# ring's supply voltage. Until THOLD the loop is in the search state: preset on, both
# pumps off, vint on vpreset, the oscillator at the searched band's frequency there.
set fexpr [string map [list X "(min(max(v(vint),$vwin_low),$vwin_high)-($vint0))"] $fvint]
set gexpr "pwl(min(max(v(vprop)-v(vref),-0.25),0.25),$pwl_prop)"
set th_release [expr {($f_preset - $FC) * ($THOLD - $TOSC)}]
set psi0 [expr {0.75 - fmod($FREF * $THOLD + $th_release / $NDIV, 1.0)}]
set gain_rise [expr {log(9.0) / (2 * acos(-1) * $fb_rise * 1e-12 * $FREF)}]
set gain_fall [expr {log(9.0) / (2 * acos(-1) * $fb_fall * 1e-12 * $FREF)}]

proc settling_deck {maxstep} {
    global NDIV band vint0 vring fexpr gexpr psi0 FREF FC TREF TOSC THOLD TFIRST TSTEP DSTEP TSTOP T0 CODE_I CODE_P
    global gain_rise gain_fall ic_nodes dir
    set t "* FALIX settling run, N = $NDIV, band $band, behavioural oscillator and divider\n"
    append t ".include $::osc::header\n.include $::osc::netlist\n"
    append t "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
    append t "Vpreset preset 0 PWL(0 {vdd} $THOLD {vdd} [expr {$THOLD + 100e-12}] 0)\n"
    append t "Vcpen cp_en 0 PWL(0 0 $THOLD 0 [expr {$THOLD + 100e-12}] {vdd})\n"
    foreach i {2 1 0} b [bits $band 3] { append t "Vband$i band$i 0 [level $b]\n" }
    foreach i {3 2 1 0} b [bits $CODE_I 4] { append t "Vicpi$i icpi$i 0 [level $b]\n" }
    foreach i {3 2 1 0} b [bits $CODE_P 4] { append t "Vicpp$i icpp$i 0 [level $b]\n" }

    # reference: 50 ps edges through 500 Ohm, DSTEP later from TSTEP on
    set pwl "0 0"
    for {set k 0} {1} {incr k} {
        set te [expr {$TFIRST + $k * $TREF}]
        if {$te >= $TSTEP} { set te [expr {$te + $DSTEP}] }
        if {$te > $TSTOP} break
        append pwl [format " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" $te [expr {$te + 50e-12}] [expr {$te + $TREF / 2}] [expr {$te + $TREF / 2 + 50e-12}]]
    }
    append t "Vref refs 0 PWL($pwl)\nRref refs ref 500\n"

    # transistors
    append t [loop_cells]
    append t "Vring vring 0 $vring\nClow vlow 0 5f\nChigh vhigh 0 5f\nCok phase_ok 0 5f\n"

    # cells from the search's operating point
    # The run starts with uic. Started from zero, vtoi's and band_dac's filtered gates took
    # vdd's first step through their pmos capacitors and nbf 50 mV through the tails, and
    # their filters hold such a kick for tens of us, so the transistor run inherited a ring
    # 20 % fast. vdd gets its own .ic for that step.
    append t ".ic v(vdd)=$::osc::vdd\n"
    foreach n $ic_nodes { append t ".ic v($n)=[dict get $::op_values $n]\n" }

    # vint pulled to vpreset while the bias starts
    # The controller's search holds preset for about 3 us, which charges C_I from 0 V to
    # vpreset; the pull stands in for that time, and from TOSC on preset alone holds vint.
    append t "Bpre vint 0 I = 10m*(v(vint)-v(vpreset))*(time < $TOSC - 100e-9)\n"

    # filters of vtoi and band_dac: bypass closed throughout
    # Each filtered gate then sits at its diode's voltage, which is its DC value, and the
    # pre-run and the transistor run take it from this run's end. The oscillator here is
    # behavioural, so no figure of this run depends on the filters. With the bypass open
    # (ecc4463 to c1732b7) the gates kept their start's error for the filters' 20 to 30 us:
    # vrf started at ff at the operating point's 0.442 V against vref's 0.947 V (true gmin
    # stepping after failed dynamic gmin stepping) and was still at 0.536 V at the run's
    # end, and the pre-run's ring ran 6 % slow at tt, 25 % at ss_cold and 50 % at ff
    # (clean-clone CI run of 80e6173). Started from zero with the bypass closed (before
    # ecc4463), the diode nodes dragged the gates 0.37 V off; this run starts from the
    # operating point.
    append t "Vboost boost 0 0\nVfast fast 0 {vdd}\n"

    # behavioural oscillator and divider
    set phase "6.283185307179586*($FREF*time + v(th)/$NDIV + $psi0)"
    append t "Bth 0 th I = ($fexpr + $gexpr - $FC) * (time > $TOSC)\nCth th 0 1\nRth th 0 1e12\n"
    append t "Bfb fbs 0 V = {vdd}*0.5*(1+tanh((cos($phase) > 0 ? $gain_rise : $gain_fall)*sin($phase)))*(time > $TOSC)\n"
    append t "Rfb fbs fb 50\nCfb fb 0 5f\n"

    set saves {v(ref) v(fb) v(up) v(dn) v(phase_ok) v(vint) v(vprop) v(vref) v(th) i(vdd)}
    append t ".save [join $saves] [join [lmap n $ic_nodes {string cat v( $n )}]]\n"
    append t ".option method=trap $::osc::options\n"
    append t ".tran $maxstep $TSTOP 0 $maxstep uic\n"
    append t ".control\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append t "wrdata loop_settle_edges.txt v(ref) v(fb) v(up) v(dn) v(phase_ok)\n"
    append t "wrdata loop_settle_slow.txt v(vint) v(vprop) v(vref) v(th) i(vdd)\n"
    set k 0
    foreach n $ic_nodes { append t "meas tran ic$k find v($n) at=[expr {$TSTOP - 13e-9}]\n"; incr k }
    append t ".endc\n.end\n"
    return $t
}

# Floors of the judged figures, each in its figure's unit
# The settling run's floor is the rms spread of fb - ref about a smooth settling over its
# last microsecond. The frequency comes from the first and last fb edge of that span.
proc freq_error_floor_ppm {floor_ps span_s} {
    return [expr {sqrt(2.0) * $floor_ps * 1e-12 / $span_s * 1e6}]
}

# The model error is the largest of 99 cycles' differences, so its floor is three times
# the track's spread, in % of the step.
proc model_error_floor_pct {floor_ps step_ps} {
    return [expr {300.0 * $floor_ps / $step_ps}]
}

# The static error is the larger of the settling run's and the transistor run's, so its
# floor is the larger of their floors.
proc static_phase_error_floor_ps {settle_floor_ps run_floor_ps} {
    return [expr {max($settle_floor_ps, $run_floor_ps)}]
}

# Run the settling run
set clock_part [clock milliseconds]
set log [::osc::run loop_settle [settling_deck $SETTLE_MAXSTEP]]
set ic_values {}
for {set k 0} {$k < [llength $ic_nodes]} {incr k} { lappend ic_values [::osc::value $log ic$k] }
set time_settle [elapsed $clock_part]
puts stderr "loop.tcl: settling run, $TSTOP s, in $time_settle s"

# Measure the settling run
set edges [file join $dir loop_settle_edges.txt]
set slow [file join $dir loop_settle_slow.txt]
set TPH [expr {$TSTOP - $TREF}]
set w "--level $half --t0 $T0 --t1 $TSTOP"
set settle [meas_batch [file join $dir loop_settle_meas.txt] [list \
    "f: freq $edges --sig fb $w --f-target $FREF" \
    "ph: phase $edges --ref ref --fb fb --level $half --t0 $T0 --t1 $TPH" \
    "sp: pmspur $slow --phase th --unit cycles --f-ref $FREF --t0 $T0 --t1 $TSTOP" \
    "tr: track $edges --ref ref --fb fb --level $half --t0 $TSTEP --t1 $TPH --write [file join $dir loop_phase_step.txt]" \
    "ac: track $edges --ref ref --fb fb --level $half --t0 $THOLD --t1 $TSTEP --write [file join $dir loop_acquire.txt]" \
    "lk: settle $edges --ref ref --fb fb --level $half --t0 $THOLD --t1 $TSTEP --bound-ps 100" \
    "sf: freq $edges --sig fb --level $half --t0 $TOSC --t1 $THOLD" \
    "fe: transition $edges --sig fb --low [expr {0.1 * $vdd}] --high [expr {0.9 * $vdd}] --t0 $T0 --t1 $TSTOP" \
    "up: pulses $edges --sig up $w" \
    "dn: pulses $edges --sig dn $w" \
    "vi: value $slow --sig vint --t0 $T0 --t1 $TSTOP" \
    "vs: value $slow --sig vint --t0 [expr {$THOLD - 20e-9}] --t1 $THOLD" \
    "vp: value $slow --sig vprop --t0 $T0 --t1 $TSTOP" \
    "fl: floor $edges --ref ref --fb fb --level $half --t0 $T0 --t1 $TPH" \
    "sh: pmspur $slow --phase th --unit cycles --f-ref [expr {$FREF / 2}] --t0 $T0 --t1 $TSTOP" \
    "lp: lockplot $edges $slow --ref ref --fb fb --level $half --t0 0 --t1 $TPH --png [file join $dir lock.png] --title \"loop settling run, corner $corner, N = $NDIV, band $band, from vpreset\"" \
]]
set static_signed [dict get $settle ph phase_error_ps_signed]
set vint_end [dict get $settle vi last]
set vprop_end [dict get $settle vp last]
set settle_us [expr {([dict get $settle lk settle_s] - $THOLD) * 1e6}]

set settle_floor [dict get $settle fl floor_ps]
set span [expr {(int(($TSTOP - $T0) * $FREF) - 1) * $TREF}]
puts "freq_error_ppm = [dict get $settle f freq_error_ppm]"
puts "freq_error_floor_ppm = [freq_error_floor_ppm $settle_floor $span]"
puts "settle_floor_ps = $settle_floor"
puts stderr "loop.tcl: settling run: released at vint [format %.4f [dict get $settle vs last]] V with fb at\
    [format %.2f [expr {[dict get $settle sf freq_hz] * $NDIV / 1e6}]] MHz x N; within 100 ps of ref from\
    [format %.2f $settle_us] us after the release; static error $static_signed ps (positive: fb lags),\
    vint [format %.4f $vint_end] V, vint drift [format %.2f [expr {1000 * [dict get $settle vi drift]}]] mV\
    and vprop ripple [format %.1f [expr {1000 * [dict get $settle vp pp]}]] mV over the last microsecond"
# The spur comes from the settling run's behavioural oscillator. That loop repeats every
# reference cycle and has no tone at f_ref / 2, so the tone found there is numerical and
# stands as the spur's floor.
puts "ref_spur_dbc = [dict get $settle sp ref_spur_dbc]"
puts "ref_spur_floor_dbc = [dict get $settle sh ref_spur_dbc]"
puts stderr "loop.tcl: ref_spur_dbc and ref_spur_floor_dbc are the settling run's, behavioural oscillator and divider;\
    the floor is its tone at f_ref / 2"
puts "search_band = $search_band"
puts "search_error_pct = $search_error_pct"
puts "settle_search_error_pct = [expr {([dict get $settle sf freq_hz] * $NDIV / $FC - 1) * 100}]"
puts "fit_error_ppm = $fit_error_max"
puts "search_vprop_offset_mv = $search_offset_mv"
puts "fb_rise_ps = $fb_rise"
puts "fb_fall_ps = $fb_fall"
puts "settle_fb_rise_ps = [dict get $settle fe rise_ps]"
puts "settle_fb_fall_ps = [dict get $settle fe fall_ps]"
puts "settle_time_us = $settle_us"
puts "settle_phase_error_signed_ps = $static_signed"
puts "settle_phase_error_max_ps = [dict get $settle tr phase_error_max_ps]"
puts "settle_up_pulses = [dict get $settle up pulses]"
puts "settle_dn_pulses = [dict get $settle dn pulses]"
puts "settle_pump_pulse_min_ps = [expr {min([dict get $settle up pulse_min_ps], [dict get $settle dn pulse_min_ps])}]"
puts "settle_vint_v = $vint_end"
puts "settle_vprop_ripple_mv = [expr {1000.0 * [dict get $settle vp pp]}]"
puts "settle_ref_spur_2_dbc = [dict get $settle sp ref_spur_2_dbc]"

# Compare the settling run's reference step with the model
# The model takes the pumps, the filter and vtoi's inputs from the same decks as bench
# model, and K_I and K_P from this run's fit at the settled vint.
set clock_part [clock milliseconds]
if {[catch {::blocks::pump_rows loop_pump [lsort -integer -unique [list $CODE_I $CODE_P]] $vwin_low $vwin_high $vpreset} result]} { fail $result }
lassign $result vref_pump pump_rows
if {[catch {::blocks::filter loop_ac $CODE_P $vpreset $vring 1e6} result]} { fail $result }
lassign $result r_prop c_prop c_int -
set x_end [expr {$vint_end - $vint0}]
set kint_end 0.0
for {set i 1} {$i < [llength $coef]} {incr i} {
    set kint_end [expr {$kint_end + $i * [lindex $coef $i] * pow($x_end, $i - 1)}]
}
set step_inputs [file join $dir loop_model_inputs.txt]
set fh [open $step_inputs w]
puts $fh "# bench loop, corner $corner: the settling run's lock point"
puts $fh "f_ref_hz $FREF\nn $NDIV\ncode_i $CODE_I\ncode_p $CODE_P\nk_int $kint_end\nk_prop $kprop\nvint_v $vint_end\nvref_v $vref_pump"
puts $fh [format "filter %.6e %.6e %.6e" $r_prop $c_prop $c_int]
puts $fh "static_ps $static_signed\nstep_ps [expr {$DSTEP * 1e12}]"
puts $fh [join $pump_rows "\n"]
close $fh
if {[catch {exec python3 -m model step $step_inputs [file join $dir loop_phase_step.txt] \
        --write [file join $dir loop_model_step.txt] 2>@stderr} out]} { fail "python3 -m model step failed: $out" }
if {![regexp {^model_error_pct = ([-+0-9.eE]+)$} [string trim $out] -> model_error]} { fail "unparsed model output: $out" }
puts "model_error_pct = $model_error"
puts "model_error_floor_pct = [model_error_floor_pct $settle_floor [expr {$DSTEP * 1e12}]]"
puts stderr "loop.tcl: model comparison in [elapsed $clock_part] s"

# Pre-run: loop open, vint and vprop held, fb as the reference
# The PFD and the pumps then run in the pattern of a locked loop, with both pulses at the
# reset width each cycle; without a reference dn stayed high through the pre-run, and the
# pumps' first pulses after it threw the closed run far from lock.
# The pre-run starts from the settling run's bias and pump state, with the ring started by
# one node pair and its supply node at the running value the fit measured. vint and vprop
# are held by 1 S pulls until the closed run's release.
set clock_part [clock milliseconds]
set ic [list vint $vint_end vprop $vprop_end xpll.xvco.op0 0 xpll.xvco.on0 $vdd xpll.xvco.vring $vring]
# The bypass is open from here on, so its switches' gate nodes start at the search operating
# point's (fast low). Taken from the settling run's end, fastb started low, the bypass
# closed for the inverter's first edge, and vtoi's pbf moved by 1.0 mV over the pre-run,
# which the filter then holds (signoff sim at tt on c1732b7 with the bypass closed in the
# settling run).
foreach n $ic_nodes v $ic_values {
    if {[string match *.fastb $n]} { set v [dict get $op_values $n] }
    lappend ic [core_name $n] $v
}
# Two pre-runs, the second from the first's end with vint moved to the first's correction
# The fit's decks and the core differ by up to 2 % with the filtered cells, and the ring
# still moves by a few tenths of a % over the first pre-run's 100 ns; one correction by the
# fitted K_I left the transistor run 0.2 to 0.4 % off (signoff sim on c1732b7 with the
# settling run's bypass closed and fastb as above: at ff the run started at 1202.8 MHz
# against 1200, fb led by 270 ps
# within seven cycles and vint's change never crossed zero). A loop of 2 MHz takes more
# than the run's 20 cycles to pull in 0.3 %, so the second pre-run measures the ring again
# at the corrected vint and corrects once more.
set sources0 "Vcpen cp_en 0 {vdd}\nVpreset preset 0 0\n"
set vint_run $vint_end
set time_pre 0
foreach k {0 1} {
    set clock_part [clock milliseconds]
    set name [expr {$k ? "loop_pre$k" : "loop_pre"}]
    set pre [file join $dir $name.txt]
    set control "wrdata $pre v(fb) v(xpll.ck)\nlet last = length(time) - 1\n"
    foreach n $core_nets { append control "print v($n)\[last\]\n" }
    if {$k} {
        set ic {}
        dict for {n v} $final { if {$n ni {vint ref refs}} { lappend ic $n $v } }
        lappend ic vint $vint_run
    }
    set sources "${sources0}Bhint vint 0 I = 1*(v(vint)-($vint_run))\nBhprop vprop 0 I = 1*(v(vprop)-($vprop_end))\n"
    ::osc::run $name [transistor_deck "FALIX transistor pre-run $k, loop open" $sources {} 0 $ic {} $TPRE "" $control]
    set fh [open [file join $dir $name.log]]; set log [read $fh]; close $fh
    set final [dict create]
    foreach {- n v} [regexp -all -inline -line {^v\(([^)]+)\)\[last\] = ([-+0-9.eE]+)$} $log] { dict set final $n $v }
    foreach n $core_nets {
        if {![dict exists $final $n]} { fail "pre-run $k: no final voltage of $n in $name.log" }
    }
    set pm [meas_batch [file join $dir ${name}_meas.txt] [list \
        "fb: edgetimes $pre --sig fb --level $half --t0 0 --t1 $TPRE --last 2" \
        "ck: freq $pre --sig xpll.ck --level $half --t0 [expr {$TPRE - 30e-9}] --t1 $TPRE" \
    ]]
    set fb_last [dict get $pm fb last_0]
    set fb_period [expr {$fb_last - [dict get $pm fb last_1]}]
    set fmeas [dict get $pm ck freq_hz]
    if {abs($fb_period * $fmeas / $NDIV - 1) > 0.01} { fail "pre-run $k: fb period $fb_period s is not N VCO periods: the divider has not settled" }

    # Correct vint to the transistor oscillator's frequency by the fitted K_I
    set vint_was $vint_run
    set vint_run [expr {$vint_run + ($FC - $fmeas) / $kint}]
    set t_part [elapsed $clock_part]
    set time_pre [expr {$time_pre + $t_part}]
    puts stderr "loop.tcl: pre-run $k in $t_part s: f [format %.4f [expr {$fmeas / 1e9}]] GHz\
        ([format %.0f [expr {($fmeas / $FC - 1) * 1e6}]] ppm), vint [format %.5f $vint_was] -> [format %.5f $vint_run] V"
}
set fb_next [expr {($NDIV - ($TPRE - $fb_last) * $fmeas) / $FC}]
# fb's first edge may come within a ns of the run's start. The reference then follows fb
# past that edge, as in the pre-runs, and the first reference edge leads the next one.
# Skipped without a reference (up to c1732b7), that edge set dn for a whole reference
# period: at ss_cold fb rose at 0.75 ns, dn stayed high to 26 ns, and the pumps' first
# pulses after the release kicked vprop by 78 mV (signoff sim on c1732b7 with the two
# pre-runs), so fb led by 350 ps and vint's change never crossed zero.
set follow 0
if {$fb_next - $LEAD < 1e-9} {
    set follow [expr {$fb_next + 0.5 * $TREF}]
    set fb_next [expr {$fb_next + $TREF}]
}

# Closed run: reference LEAD ahead of fb, RSTEP later after ten judged cycles
set ref_edges {}
for {set k 0} {$k <= $NJUDGE + 1} {incr k} {
    set te [expr {$fb_next - $LEAD + $k * $TREF}]
    if {$k > 10} { set te [expr {$te + $RSTEP}] }
    lappend ref_edges $te
}
set release [expr {$fb_next - $LEAD + 0.5 * $TREF}]
set judge0 $release
set judge1 [expr {$release + $NJUDGE * $TREF}]
set tstop [expr {[lindex $ref_edges end] + 1e-9}]
set ic {}
dict for {n v} $final { if {$n ni {vint ref refs}} { lappend ic $n $v } }
lappend ic vint $vint_run
set clock_part [clock milliseconds]
set closed [file join $dir loop_closed.txt]
set vectors "v(ref) v(fb) v(xpll.ck) v(xpll.xdiv.pout) v(xpll.up) v(xpll.dn) v(phase_ok) v(vint) v(vprop) i(vdd)"
set sources "Vcpen cp_en 0 {vdd}\nVpreset preset 0 0\n"
append sources "Bhint vint 0 I = 1*(v(vint)-($vint_run))*(time < $release)\n"
append sources "Bhprop vprop 0 I = 1*(v(vprop)-($vprop_end))*(time < $release)\n"
::osc::run loop_closed [transistor_deck "FALIX transistor run, N = $NDIV, closed loop" $sources $ref_edges $follow $ic {} \
    $tstop $vectors "wrdata $closed $vectors"]
set time_closed [elapsed $clock_part]
puts stderr "loop.tcl: transistor run, [format %.0f [expr {$tstop * 1e9}]] ns, in $time_closed s"

# Measure the transistor run
# The run's own rest error comes first, since wrong_corrections is judged about it.
# The rest is fitted from the third cycle after the release: the first two carry the charge
# that the release's large first pulse leaves in the integral pump (ss_cold: vint rose in
# the second cycle with fb 28 ps early, and the rest fell 40 ps off the later cycles').
# The ring drifts under the loop (note on the transistor run's rest error); where it drifts
# fast enough, the loop tracks it with every cycle moving vint one way, and the rest is the
# root of a line through the cycles, taken no further past them than the STRIP_PS strip
# about the rest in which wrong_corrections judges no cycle (note on the pumps' turn-on).
set STRIP_PS 30
set tpw [expr {$judge1 - 5 * $TREF}]
set rest [meas_batch [file join $dir loop_closed_rest.txt] [list \
    "rs: rest $closed --ref ref --fb fb --vint vint --level $half --t0 [expr {$judge0 + 2 * $TREF}] --t1 $judge1 --max-past-ps $STRIP_PS" \
]]
set rest_ps [dict get $rest rs rest_error_ps]
set run [meas_batch [file join $dir loop_closed_meas.txt] [list \
    "ce: counts $closed --ck xpll.ck --fb fb --level $half --n $NDIV --t0 [expr {max(0.0, $judge0 - $TREF)}] --t1 $judge1 --periods $NJUDGE" \
    "wc: corrections $closed --ref ref --fb fb --vint vint --level $half --rest-ps $rest_ps --threshold-ps $STRIP_PS --t0 $judge0 --t1 $judge1" \
    "pw: power $closed --i i(vdd) --v-value $vdd --t0 $tpw --t1 $judge1" \
    "pr: divider $closed --ck xpll.ck --out xpll.xdiv.pout --level $half --pattern [join [concat [lrepeat $S 3] [lrepeat [expr {$P - $S}] 4]] ,] --periods [expr {$P * ($NJUDGE - 1)}] --t0 $judge0" \
    "tr: track $closed --ref ref --fb fb --level $half --t0 $judge0 --t1 $judge1 --write [file join $dir loop_closed_track.txt]" \
    "up: pulses $closed --sig xpll.up --level $half --t0 $judge0 --t1 $judge1" \
    "dn: pulses $closed --sig xpll.dn --level $half --t0 $judge0 --t1 $judge1" \
    "fl: floor $closed --ref ref --fb fb --level $half --t0 [expr {$judge0 + 10.5 * $TREF}] --t1 $judge1" \
]]
puts "static_phase_error_ps = [expr {max(abs($static_signed), abs($rest_ps))}]"
puts "static_phase_error_floor_ps = [static_phase_error_floor_ps $settle_floor [dict get $run fl floor_ps]]"
puts "settle_static_error_ps = $static_signed"
puts "run_rest_error_ps = $rest_ps"
# the bracket exists only where the cycles cross the rest; past_ps is 0 there
if {[dict exists $rest rs bracket_ps]} { puts "run_rest_bracket_ps = [dict get $rest rs bracket_ps]" }
puts "run_rest_past_ps = [dict get $rest rs past_ps]"
puts "count_errors = [dict get $run ce count_errors]"
puts "wrong_corrections = [dict get $run wc wrong_corrections]"
puts "power_mw = [dict get $run pw power_mw]"
puts "run_fb_periods = [dict get $run ce periods]"
puts "run_judged_cycles = [dict get $run wc judged]"
puts "run_prescaler_miscounts = [dict get $run pr miscounts]"
puts "run_phase_error_max_ps = [dict get $run tr phase_error_max_ps]"
puts "run_up_pulses = [dict get $run up pulses]"
puts "run_dn_pulses = [dict get $run dn pulses]"
puts "run_floor_ps = [dict get $run fl floor_ps]"
puts "band = $band"
puts "vint_preset_v = $vpreset"
puts "vint_lock_v = $vint0"
puts stderr "loop.tcl: wall time: tune $time_tune s, fit $time_fit s, search deck $time_search s, settling run $time_settle s,\
    pre-run $time_pre s, transistor run $time_closed s, bench [elapsed $clock_bench] s"
puts [format "cpu_min = %.2f" [cpu_minutes]]
