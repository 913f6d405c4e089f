# cpfilter: charge pumps, PFD and loop filter at one corner (a command bench).
#
# Reads SIGNOFF_HEADER (models, .temp, .param vdd), SIGNOFF_NETLIST (the leaf
# cells bias, pfd, cp_int, cp_prop, loop_filter, vtoi) and SIGNOFF_DIR; writes its decks
# there, runs each with `ngspice -b` and prints only figures, `name = number`.
# Any failed run, missing measure or unparsed line ends the script non-zero.
#
# Stand-ins (no cell of this bench owns them):
#   vref     an ideal source at vdd/2 (the bias cell's vref sits near 0.9 V);
#   vtoi     in the .ac deck both the vtoi cell (iout held at 1.0 V) and, as
#            a second copy, the 50 fF the plan assumed; in the transient deck
#            the 50 fF (vprop is held there anyway);
#   vint     held by an ideal source at vdd/2 in the .ac and transient decks;
#   vpreset  an ideal source at vdd/2 (the bias cell's vpreset buffer).
# Each pump's ibias (and vtoi's in the .ac deck) is a sink of a bias cell, enabled,
# on a supply of its own, with its unused sinks tied to that supply. The bench's
# cell list holds no bias, so the decks include the bias netlist from
# build/netlist when SIGNOFF_NETLIST lacks it.
#
# Pump codes: 6 + code units, code 0 to 15; the controller sets them from its first
# search count. The bench judges the codes of 15 and 10 units (9 and 4), the N = 30 and
# N = 20 currents of the N rule that the controller takes with the band override.
#
# Figures:
#   vprop_pole_mhz   .ac: frequency where the impedance that cp_prop's current
#                    sees at vprop falls 3 dB below its low-frequency plateau
#                    (cp_prop with both switches off, loop_filter, vtoi's input)
#   vprop_pole_50f_mhz  the same with 50 fF in place of vtoi
#   vprop_pole_floor_mhz  vprop_pole_mhz's change when the .ac runs at half the
#                    frequency step, its numerical floor
#   rp_kohm          the plateau (R_P in parallel with the pump's output)
#   cvprop_pf        total capacitance at vprop, 1/(2 pi R f_pole), with vtoi
#   cvtoi_ff         vtoi's input capacitance so found: 50 fF plus the
#                    difference of the two totals
#   cpi_mismatch_pct, cpp_mismatch_pct
#                    DC: largest |I_up - I_dn| / mean over vout = 0.40 .. vdd - 0.40 V
#                    and over pump codes 0, 1, 2, 4, 8, 9 and 15, up or dn held on
#   cpi_ua, cpp_ua   mean of I_up and I_dn at code 9 (15 units), vout = vdd/2
#   cpi_n20_ua, cpp_n20_ua
#                    the same at code 4 (10 units)
#   cpi_win_lo_v .. cpp_win_hi_v
#                    the pumps' output window at code 9: the vout range around
#                    vdd/2 over which the mismatch stays within 5 %
#   pfd_reset_ps     transient: width of the both-high pulse of up and dn, ref
#                    and fb edges coinciding (pumps and filter as the load)
#   pfd_reset_min_ps, pfd_reset_max_ps
#                    the same over coinciding edges and offsets of +-100 ps
#                    and +-20 ps
#   pfd_skew_ps      largest time between an edge of up (dn) and the opposite
#                    edge of upb (dnb), at vdd/2, over all those cycles
#   pfd_gain_pct     change of width(up) - width(dn) from offset -100 ps to
#                    +100 ps, over 200 ps, in %
#   pfd_gain20_pct   the same from -20 ps to +20 ps (a dead zone shows as a
#                    value well below 100)
#   cpi_offset_ps, cpp_offset_ps
#                    net charge each pump puts into its held output in one
#                    cycle with coinciding edges, over its code-9 current
#                    (positive: net up charge, as if ref led fb), vint = vdd/2
#   cpi_offset_lo_ps, cpi_offset_hi_ps
#                    the same with vint held at 0.40 V and at vdd - 0.40 V
#   cpi_offset_n20_ps, cpi_offset_n20_lo_ps, cpi_offset_n20_hi_ps
#                    cp_int's three at code 4, over its code-4 current
#   cpi_c0_ua, cpi_offset_c0_ps, cpi_offset_c0_lo_ps, cpi_offset_c0_hi_ps
#                    cp_int's current at vdd/2 and its three offsets at code 0 (6 units),
#                    the lowest code the controller's trim takes
#   pfd_cp_power_uw  supply power of the PFD and both pumps (their bias branches
#                    included, the bias cell on a supply of its own) over that cycle
#   cpi_leak_na      DC: largest current out of or into the idle cp_int (at code 9,
#                    up and dn off, preset off) over vout = 0.40 .. vdd - 0.40 V
#   cpi_leak_ps      the same as ps of a 25 ns reference cycle at its code-9 current
#   cpi_preset_ns    transient: time for preset to bring vint (C_I) from 0.40 V
#                    and from vdd - 0.40 V to within 10 mV of vpreset, the slower
#   cpi_up_on_ns, cpi_dn_on_ns, cpp_up_on_ns, cpp_dn_on_ns
#                    transient: time from the first phase detector edge after the
#                    pfd's en (cp_en) rises until each side of each pump, up (or dn)
#                    then held on at code 15 into vout held at vdd/2, gives 90 % of
#                    its settled current: the delay between ACQUIRE's first phase
#                    comparison and that side's full current
#   pump_on_ns       the largest of those four
#   cpp_on_min_ua    the least current cp_prop gives with up held on from en's rise
#                    (negative: it sinks)
# The last six come from the turn-on deck, which runs alone with --turn-on (bench pump_on,
# at every corner); the other figures come from a run without it.
source [file join [pwd] benches cputime.tcl]

# tclsh benches/cpfilter.tcl [--turn-on]: with --turn-on, the turn-on deck alone; without,
# every other deck
set turn_on_only 0
if {$argv eq "--turn-on"} {
    set turn_on_only 1
} elseif {[llength $argv] != 0} {
    puts stderr "cpfilter: usage: tclsh benches/cpfilter.tcl \[--turn-on\]"
    exit 2
}

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        puts stderr "cpfilter: environment variable $v is not set"
        exit 2
    }
}
set header $::env(SIGNOFF_HEADER)
set cells $::env(SIGNOFF_NETLIST)
set dir $::env(SIGNOFF_DIR)
foreach path [list $header $cells] {
    if {![file readable $path]} {
        puts stderr "cpfilter: cannot read $path"
        exit 2
    }
}

proc fail {msg} {
    puts stderr "cpfilter: $msg"
    exit 1
}

# Run one deck in $dir; the log holds everything ngspice says.
proc run_deck {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fh [open $deck w]
    puts $fh $text
    close $fh
    set cwd [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck > $log 2>@1} err]
    cd $cwd
    set fh [open $log r]
    set out [read $fh]
    close $fh
    if {$rc} {
        fail "ngspice failed on $name.sp (see $log): $err"
    }
    foreach pat {{(?i)fatal error} {(?i)^\s*error[: ]} {(?i)simulation\(s\) aborted} {(?i)timestep too small} {(?i)singular matrix}} {
        if {[regexp -line $pat $out m]} {
            fail "ngspice reports '$m' on $name.sp (see $log)"
        }
    }
    return $out
}

# Value of a .meas result in a batch log; fails when absent or failed.
proc measure {out name} {
    if {[regexp -line "^\\s*[string tolower $name]\\s*=\\s*(\[-+0-9.eE\]+)" [string tolower $out] -> v]} {
        if {[string is double -strict $v]} {
            return $v
        }
    }
    fail "measure $name missing or failed"
}

# Columns of a wrdata file: returns a list of rows, each a list of numbers.
proc read_columns {path} {
    if {![file readable $path]} {
        fail "no data file $path"
    }
    set fh [open $path r]
    set rows {}
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach x [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $x]} {
                close $fh
                fail "unparsed value '$x' in $path"
            }
            lappend row $x
        }
        lappend rows $row
    }
    close $fh
    if {[llength $rows] < 2} {
        fail "$path holds no sweep"
    }
    return $rows
}

proc fig {name value fmt} {
    if {![string is double -strict $value]} {
        fail "figure $name is not a number: $value"
    }
    puts [format "%s = $fmt" $name $value]
}

set common "* cpfilter\n.include $header\n.include $cells\n"

# Supplies of the transient decks: the cells' vdd, the bias cells' vddb, and vpreset
set rails {
.option method=trap
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
Vpre vpre 0 {vdd/2}
}

# One bias cell, enabled, on the supply vddb: its pump sinks into the nodes given,
# its vtoi sink into the third node (vddb when unused), band_dac's sink to vddb.
proc bias_inst {name cpi cpp {vtoi vddb}} {
    return "X$name vddb 0 $cpi $cpp $vtoi vddb vref_$name vpre_$name vddb 0 bias\n"
}

# ---------------------------------------------------------------- transient: turn-on
# Each pump twice at code 15, the largest code: once driven up by a pfd whose ref rises and
# whose fb stays low (the pump's source), once driven dn by a pfd whose fb rises and whose
# ref stays low (its sink). The bias cells are enabled from the start, as bias_en is long
# high when cp_en rises at ACQUIRE; the up-driven pair shares one bias cell and the
# dn-driven pair another, each pump on a sink of its own. Both pfds' en (cp_en) rises at
# 20 ns and the first edge comes at 21 ns. Each output is held at vdd/2 through an ammeter;
# a side is on when its current first reaches 90 % of its mean over the last 200 ns of 1.5 us,
# timed from the edge.
set on $common
append on [bias_inst bu icpiu icppu]
append on [bias_inst bd icpid icppd]
append on $rails
append on {
Ven en 0 PWL(0 0 20n 0 20.05n {vdd})
Vedge edge 0 PWL(0 0 21n 0 21.05n {vdd})
Vo vo 0 {vdd/2}
Xfu edge vss en upu upbu dnu dnbu vdd vss pfd
Xfd vss edge en upd upbd dnd dnbd vdd vss pfd
Xiu upu upbu dnu dnbu vss vpre vdd vdd vdd vdd icpiu oiu vdd vss cp_int
Xpu upu upbu dnu dnbu vdd vdd vdd vdd icppu opu vdd vss cp_prop
Xid upd upbd dnd dnbd vss vpre vdd vdd vdd vdd icpid oid vdd vss cp_int
Xpd upd upbd dnd dnbd vdd vdd vdd vdd icppd opd vdd vss cp_prop
Vmiu vo oiu 0
Vmpu vo opu 0
Vmid vo oid 0
Vmpd vo opd 0
.control
tran 0.05n 1.5u
let iiu = 0 - i(vmiu)
let ipu = 0 - i(vmpu)
let iid = i(vmid)
let ipd = i(vmpd)
meas tran iiu_end avg iiu from=1.3u to=1.5u
meas tran ipu_end avg ipu from=1.3u to=1.5u
meas tran iid_end avg iid from=1.3u to=1.5u
meas tran ipd_end avg ipd from=1.3u to=1.5u
let thiu = 0.9 * iiu_end
let thpu = 0.9 * ipu_end
let thid = 0.9 * iid_end
let thpd = 0.9 * ipd_end
meas tran tiu90 when iiu=thiu rise=1
meas tran tpu90 when ipu=thpu rise=1
meas tran tid90 when iid=thid rise=1
meas tran tpd90 when ipd=thpd rise=1
meas tran ipu_min min ipu from=20n to=1.5u
.endc
.end
}
if {$turn_on_only} {
    set out [run_deck cpfilter_on $on]
    foreach k {iiu_end ipu_end iid_end ipd_end tiu90 tpu90 tid90 tpd90 ipu_min} { set $k [measure $out $k] }
    foreach k {iiu_end ipu_end iid_end ipd_end} {
        if {[set $k] <= 0} { fail "turn-on: settled current $k [set $k] A is not positive" }
    }
    foreach {side t} [list iu $tiu90 pu $tpu90 id $tid90 pd $tpd90] {
        set on_ns($side) [expr {($t - 21e-9) * 1e9}]
    }
    fig cpi_up_on_ns $on_ns(iu) %.1f
    fig cpi_dn_on_ns $on_ns(id) %.1f
    fig cpp_up_on_ns $on_ns(pu) %.1f
    fig cpp_dn_on_ns $on_ns(pd) %.1f
    fig pump_on_ns [tcl::mathfunc::max $on_ns(iu) $on_ns(id) $on_ns(pu) $on_ns(pd)] %.1f
    fig cpp_on_min_ua [expr {$ipu_min * 1e6}] %.3f
    puts [format "cpu_min = %.2f" [cpu_minutes]]
    exit 0
}

# ---------------------------------------------------------------- .ac: vprop pole
# Two copies in one deck: (a) vtoi's vprop input as the 50 fF the plan assumed,
# (b) the vtoi cell itself, biased as in the loop: its ibias from the bias cell's
# vtoi sink, iout held at 1.0 V (the ring's supply node in the osc bench), vint
# and vref at vdd/2. vprop_pole_mhz is (b).
set ac $common
append ac [bias_inst ba vddb iba]
append ac [bias_inst bb vddb ibb ibv]
append ac {
.option method=trap
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
Vref vref 0 {vdd/2}
Vint vint 0 {vdd/2}
* (a) cp_prop at code 9, both currents steered to its dummy node
Xpa vss vdd vss vdd vdd vss vss vdd iba vpa vdd vss cp_prop
Xfa vint vpa vref vdd vss loop_filter
Cvtoi vpa vss 50f
* unit test current into vprop: v(vprop) is the impedance
Iaca vss vpa DC 0 AC 1
* (b) the same with vtoi's input
Xpb vss vdd vss vdd vdd vss vss vdd ibb vpb vdd vss cp_prop
Xfb vint vpb vref vdd vss loop_filter
Vring iring 0 1.0
Xvb vint vpb vref ibv vss vss iring vdd vss vtoi
Iacb vss vpb DC 0 AC 1
.control
ac dec 100 1k 1G
meas ac za FIND vm(vpa) AT=1k
let tha = db(za) - 3.0103
meas ac fa WHEN vdb(vpa)=tha FALL=1
meas ac zb FIND vm(vpb) AT=1k
let thb = db(zb) - 3.0103
meas ac fb WHEN vdb(vpb)=thb FALL=1
* (b) again at half the frequency step, for the pole's floor
ac dec 200 1k 1G
meas ac zb_half FIND vm(vpb) AT=1k
let thb_half = db(zb_half) - 3.0103
meas ac fb_half WHEN vdb(vpb)=thb_half FALL=1
.endc
.end
}
set out [run_deck cpfilter_ac $ac]
foreach k {za fa zb fb fb_half} {
    set $k [measure $out $k]
    if {[set $k] <= 0} {
        fail "$k = [set $k] is not positive"
    }
}
set twopi [expr {2 * acos(-1)}]
set pole_mhz [expr {$fb / 1e6}]
set pole_floor_mhz [expr {abs($fb - $fb_half) / 1e6}]
set pole50_mhz [expr {$fa / 1e6}]
set rp_kohm [expr {$zb / 1e3}]
set cv_pf [expr {1e12 / ($twopi * $zb * $fb)}]
set cv50_pf [expr {1e12 / ($twopi * $za * $fa)}]
set cvtoi_ff [expr {50.0 + 1e3 * ($cv_pf - $cv50_pf)}]

# ---------------------------------------------------------------- DC: mismatch
# One instance of each pump with up held on and one with dn held on, plus an
# idle cp_int (at code 9, up and dn off, preset off: its output current
# is leakage). All outputs sit on one swept source vo through 0 V ammeters. The
# code bits come from E-sources set by `alter` between sweeps, one sweep and one
# data file per code (see the note on the pumps bench's run time: 33 instances
# took minutes to set up, and under signoff's start-up, ngbehavior=hsa, about a
# third of the sweep points need gmin stepping, some 0.25 s each).
# Code 9 sweeps vo over 0.10 .. vdd - 0.10 V in 10 mV steps (the window search,
# the N = 30 currents and the leakage); the other codes sweep the control
# window 0.40 .. vdd - 0.40 V in 25 mV steps (their mismatch; code 4 gives the
# N = 20 currents at vdd/2).
# Codes swept: 9 (15 units), the fixed part alone (0), each leg over it (1, 2, 4, 8) and
# every leg on (15)
set dc_codes {9 0 1 2 4 8 15}
set dc $common
append dc [bias_inst bu ibiu ibpu]
append dc [bias_inst bd ibid ibpd]
append dc [bias_inst bl ibL vddb]
append dc {
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
Vpre vpre 0 {vdd/2}
Va va 0 0.1
Bo vo 0 V={v(va) + v(xs)*(vdd - 2*v(va))}
Vx xs 0 0
Vs3 s3 0 0
Vs2 s2 0 0
Vs1 s1 0 0
Vs0 s0 0 0
Eb3 b3 0 s3 0 {vdd}
Eb2 b2 0 s2 0 {vdd}
Eb1 b1 0 s1 0 {vdd}
Eb0 b0 0 s0 0 {vdd}
Xiu vdd vss vss vdd vss vpre b3 b2 b1 b0 ibiu oiu vdd vss cp_int
Viu vo oiu 0
Xid vss vdd vdd vss vss vpre b3 b2 b1 b0 ibid oid vdd vss cp_int
Vid vo oid 0
Xpu vdd vss vss vdd b3 b2 b1 b0 ibpu opu vdd vss cp_prop
Vpu vo opu 0
Xpd vss vdd vdd vss b3 b2 b1 b0 ibpd opd vdd vss cp_prop
Vpd vo opd 0
XiL vss vdd vss vdd vss vpre vdd vss vss vdd ibL oL vdd vss cp_int
ViL vo oL 0
.control
set wr_singlescale
}
foreach c $dc_codes {
    foreach b {3 2 1 0} {
        append dc "alter Vs$b dc=[expr {($c >> $b) & 1}]\n"
    }
    if {$c == 9} {
        append dc "alter Va dc=0.1\ndc Vx 0 1 0.00625\n"
    } else {
        append dc "alter Va dc=0.4\ndc Vx 0 1 0.025\n"
    }
    append dc "wrdata [file join $dir cpfilter_dc_$c.txt] v(vo) i(Viu) i(Vid) i(Vpu) i(Vpd) i(ViL)\n"
}
append dc ".endc\n.end\n"
set out [run_deck cpfilter_dc $dc]
# Each table: column 0 the sweep, 1 v(vo), 2 cp_int up held, 3 cp_int dn held,
# 4 cp_prop up held, 5 cp_prop dn held, 6 the idle cp_int.
foreach c $dc_codes {
    set tab($c) [read_columns [file join $dir cpfilter_dc_$c.txt]]
    foreach row $tab($c) {
        if {[llength $row] != 7} {
            fail "code $c: row of [llength $row] columns, 7 expected"
        }
    }
}
set n7 [llength $tab(9)]
if {$n7 != 161} {
    fail "code 9: $n7 sweep points, 161 expected"
}
set vdd [expr {2 * [lindex [lindex $tab(9) 80] 1]}]
foreach c $dc_codes {
    set first [lindex [lindex $tab($c) 0] 1]
    set last [lindex [lindex $tab($c) end] 1]
    set want [expr {$c == 9 ? 0.10 : 0.40}]
    if {abs($first - $want) > 1e-6 || abs($last - ($vdd - $want)) > 1e-6} {
        fail "code $c: vo swept $first .. $last V, $want .. [expr {$vdd - $want}] V expected"
    }
}
# up sources into o (current flows o -> vo): I_up = -i; dn sinks: I_dn = i
proc pump_mm {row col} {
    set iup [expr {-[lindex $row $col]}]
    set idn [lindex $row [expr {$col + 1}]]
    if {$iup <= 0 || $idn <= 0} {
        return -1
    }
    return [expr {200.0 * abs($iup - $idn) / ($iup + $idn)}]
}
foreach tag {i p} col {2 4} {
    set worst 0.0
    foreach c $dc_codes {
        foreach row $tab($c) {
            set vo [lindex $row 1]
            if {$vo < 0.40 - 1e-6 || $vo > $vdd - 0.40 + 1e-6} continue
            set mm [pump_mm $row $col]
            if {$mm < 0} {
                fail "pump $tag code $c: no current at vout = $vo V"
            }
            if {$mm > $worst} {set worst $mm}
        }
    }
    set mis($tag) $worst
    # code 9: current at mid and the window where the mismatch stays within 5 %
    set imid 80
    set row [lindex $tab(9) $imid]
    set iavg($tag) [expr {(-[lindex $row $col] + [lindex $row [expr {$col + 1}]]) / 2.0}]
    set lo $imid
    while {$lo > 0} {
        set mm [pump_mm [lindex $tab(9) [expr {$lo - 1}]] $col]
        if {$mm < 0 || $mm > 5.0} break
        incr lo -1
    }
    set hi $imid
    while {$hi < $n7 - 1} {
        set mm [pump_mm [lindex $tab(9) [expr {$hi + 1}]] $col]
        if {$mm < 0 || $mm > 5.0} break
        incr hi
    }
    set win_lo($tag) [lindex [lindex $tab(9) $lo] 1]
    set win_hi($tag) [lindex [lindex $tab(9) $hi] 1]
    # code 4 at vdd/2
    set row [lindex $tab(4) 20]
    if {abs([lindex $row 1] - $vdd / 2) > 1e-6} {
        fail "code 4: point 20 at vout = [lindex $row 1] V, vdd/2 expected"
    }
    set iavg20($tag) [expr {(-[lindex $row $col] + [lindex $row [expr {$col + 1}]]) / 2.0}]
    # code 0, the lowest the controller's trim takes, at vdd/2
    set row [lindex $tab(0) 20]
    set iavg0($tag) [expr {(-[lindex $row $col] + [lindex $row [expr {$col + 1}]]) / 2.0}]
}

# leakage of the idle integral pump over the window, as ps of a reference cycle
set leak 0.0
foreach row $tab(9) {
    set vo [lindex $row 1]
    if {$vo < 0.40 - 1e-6 || $vo > $vdd - 0.40 + 1e-6} continue
    set il [expr {abs([lindex $row 6])}]
    if {$il > $leak} {set leak $il}
}
set leak_ps [expr {$leak * 25e-9 / $iavg(i) * 1e12}]

# ---------------------------------------------------------------- transient: preset
# cp_int with preset = 1 pulls vint (C_I of loop_filter) from 0.40 V and from
# vdd - 0.40 V to vpreset = vdd/2; the figure is the slower time to within 10 mV.
set pr $common
append pr [bias_inst ba ia vddb]
append pr [bias_inst bb ib vddb]
append pr $rails
append pr {
Vref vref 0 {vdd/2}
Vpr preset 0 PWL(0 0 1n 0 1.05n {vdd})
Xa vss vdd vss vdd preset vpre vdd vss vss vdd ia vinta vdd vss cp_int
Xb vss vdd vss vdd preset vpre vdd vss vss vdd ib vintb vdd vss cp_int
Xfa vinta vpa vref vdd vss loop_filter
Xfb vintb vpb vref vdd vss loop_filter
.ic v(vinta)=0.40 v(vintb)={vdd-0.40}
.tran 1n 2u 0 1n
.meas tran tpa WHEN v(vinta)='vdd/2-0.01' RISE=1
.meas tran tpb WHEN v(vintb)='vdd/2+0.01' FALL=1
.end
}
set out [run_deck cpfilter_preset $pr]
set tpa [measure $out tpa]
set tpb [measure $out tpb]
set preset_ns [expr {(max($tpa, $tpb) - 1e-9) * 1e9}]

# ---------------------------------------------------------------- transient: PFD
# 40 MHz. Cycle 0 settles, cycle 1 has coinciding edges, cycle 2 ref leads by
# 100 ps, cycle 3 fb leads by 100 ps, cycles 4 and 5 the same by 20 ps. The PFD
# drives both pumps at code 9; vint and vprop are held by sources so that each
# pump's net charge per cycle can be read. Shorter decks (cycles 0 and 1) hold
# vint at the ends of the control window at code 9, and at both ends and vdd/2
# at code 4. Max step 3 ps, finer than T/200 of the 1.2 GHz output: with
# 4 ps, ngspice stopped on a time step of 5e-24 s at a ref falling edge
# (a time point landing on the source's breakpoint).
set T 25e-9
set tr 50e-12
set t0 2.0131e-9
set offs {0 0 100e-12 -100e-12 20e-12 -20e-12}
proc pwl {edges} {
    global T tr
    set p "0 0"
    foreach t $edges {
        append p [format " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" $t [expr {$t + $tr}] [expr {$t + $T / 2}] [expr {$t + $T / 2 + $tr}]]
    }
    return "PWL($p)"
}
# One transient deck: the edge offsets of its cycles, the held vint, whether it
# measures the PFD's edges, and the pumps' code.
proc tran_deck {offs vint edges {code 9}} {
    global common T t0
    set refe {}
    set fbe {}
    for {set k 0} {$k < [llength $offs]} {incr k} {
        set t [expr {$t0 + $k * $T}]
        lappend refe $t
        lappend fbe [expr {$t + [lindex $offs $k]}]
    }
    set ncyc [llength $offs]
    set tstop [expr {$t0 + $ncyc * $T}]
    set bits {}
    foreach b {3 2 1 0} {
        lappend bits [expr {($code >> $b) & 1 ? "vdd" : "vss"}]
    }
    set d $common
    append d [bias_inst bp ibi ibp]
    append d "
.option method=trap
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
Vref ref 0 [pwl $refe]
Vfb fb 0 [pwl $fbe]
Vpre vpre 0 {vdd/2}
Vvref vref 0 {vdd/2}
Xpfd ref fb vdd up upb dn dnb vdd vss pfd
* code $code, preset off
Xi up upb dn dnb vss vpre $bits ibi vinti vdd vss cp_int
Xp up upb dn dnb $bits ibp vpropi vdd vss cp_prop
Xf vint vprop vref vdd vss loop_filter
Cvtoi vprop vss 50f
* the pumps' outputs are held by 0 V ammeters on held filter nodes
Vint vint 0 {$vint}
Vprop vprop 0 {vdd/2}
Vmi vinti vint 0
Vmp vpropi vprop 0
.tran 1p [format %.6e $tstop] 0 3p
"
    if {$edges} {
        for {set k 1} {$k < $ncyc} {incr k} {
            set td [format %.6e [expr {$t0 + $k * $T - 1e-9}]]
            foreach s {up dn upb dnb} {
                append d ".meas tran r_${s}_$k WHEN v($s)='vdd/2' RISE=1 TD=$td\n"
                append d ".meas tran f_${s}_$k WHEN v($s)='vdd/2' FALL=1 TD=$td\n"
            }
        }
    }
    set ta [format %.6e [expr {$t0 + $T - 2e-9}]]
    set tb [format %.6e [expr {$t0 + 2 * $T - 2e-9}]]
    append d ".meas tran qi INTEG i(Vmi) FROM=$ta TO=$tb\n"
    append d ".meas tran qp INTEG i(Vmp) FROM=$ta TO=$tb\n"
    append d ".meas tran ivdd AVG i(vdd) FROM=$ta TO=$tb\n"
    append d ".meas tran vddv AVG v(vdd) FROM=$ta TO=$tb\n"
    append d ".end\n"
    return $d
}
set ncyc [llength $offs]
# vint at the window's ends: only the pumps' net charge (cycles 0 and 1)
foreach {tag v} {lo 0.40 hi vdd-0.40} {
    set o [run_deck cpfilter_tran_$tag [tran_deck {0 0} $v 0]]
    set qend($tag) [measure $o qi]
}
foreach {tag v} {lo 0.40 mid vdd/2 hi vdd-0.40} {
    set o [run_deck cpfilter_tran_n20_$tag [tran_deck {0 0} $v 0 4]]
    set q20($tag) [measure $o qi]
    set o [run_deck cpfilter_tran_c0_$tag [tran_deck {0 0} $v 0 0]]
    set q0($tag) [measure $o qi]
}
set tr_deck [tran_deck $offs vdd/2 1]
set out [run_deck cpfilter_tran $tr_deck]
set widths {}
set skew 0.0
for {set k 1} {$k < $ncyc} {incr k} {
    foreach s {up dn upb dnb} {
        set er($s) [measure $out r_${s}_$k]
        set ef($s) [measure $out f_${s}_$k]
    }
    if {$ef(up) <= $er(up) || $ef(dn) <= $er(dn)} {
        fail "cycle $k: up or dn falls before it rises"
    }
    set w [expr {(min($ef(up), $ef(dn)) - max($er(up), $er(dn))) * 1e12}]
    lappend widths $w
    foreach s {up dn} {
        foreach d [list [expr {$er($s) - $ef(${s}b)}] [expr {$ef($s) - $er(${s}b)}]] {
            if {abs($d) * 1e12 > $skew} {set skew [expr {abs($d) * 1e12}]}
        }
    }
    set wdiff($k) [expr {(($ef(up) - $er(up)) - ($ef(dn) - $er(dn))) * 1e12}]
}
set gain [expr {100.0 * ($wdiff(2) - $wdiff(3)) / 200.0}]
set gain20 [expr {100.0 * ($wdiff(4) - $wdiff(5)) / 40.0}]
set qi [measure $out qi]
set qp [measure $out qp]
set ivdd [measure $out ivdd]
set vddv [measure $out vddv]
# Vmi carries the current the pump puts out, from its output into vint:
# positive = net up charge, as if ref led fb by that many ps.
set offi [expr {$qi / $iavg(i) * 1e12}]
set offp [expr {$qp / $iavg(p) * 1e12}]
set offi_lo [expr {$qend(lo) / $iavg(i) * 1e12}]
set offi_hi [expr {$qend(hi) / $iavg(i) * 1e12}]
foreach tag {lo mid hi} {
    set offi20($tag) [expr {$q20($tag) / $iavg20(i) * 1e12}]
    set offi0($tag) [expr {$q0($tag) / $iavg0(i) * 1e12}]
}
set power [expr {-$ivdd * $vddv * 1e6}]



fig vprop_pole_mhz $pole_mhz %.3f
fig vprop_pole_floor_mhz $pole_floor_mhz %.3g
fig vprop_pole_50f_mhz $pole50_mhz %.3f
fig rp_kohm $rp_kohm %.3f
fig cvprop_pf $cv_pf %.4f
fig cvtoi_ff $cvtoi_ff %.1f
fig cpi_mismatch_pct $mis(i) %.3f
fig cpp_mismatch_pct $mis(p) %.3f
fig cpi_ua [expr {$iavg(i) * 1e6}] %.3f
fig cpp_ua [expr {$iavg(p) * 1e6}] %.3f
fig cpi_n20_ua [expr {$iavg20(i) * 1e6}] %.3f
fig cpp_n20_ua [expr {$iavg20(p) * 1e6}] %.3f
fig cpi_win_lo_v $win_lo(i) %.3f
fig cpi_win_hi_v $win_hi(i) %.3f
fig cpp_win_lo_v $win_lo(p) %.3f
fig cpp_win_hi_v $win_hi(p) %.3f
fig pfd_reset_ps [lindex $widths 0] %.1f
fig pfd_reset_min_ps [tcl::mathfunc::min {*}$widths] %.1f
fig pfd_reset_max_ps [tcl::mathfunc::max {*}$widths] %.1f
fig pfd_skew_ps $skew %.1f
fig pfd_gain_pct $gain %.1f
fig pfd_gain20_pct $gain20 %.1f
fig cpi_offset_ps $offi %.2f
fig cpi_offset_lo_ps $offi_lo %.2f
fig cpi_offset_hi_ps $offi_hi %.2f
fig cpi_offset_n20_ps $offi20(mid) %.2f
fig cpi_offset_n20_lo_ps $offi20(lo) %.2f
fig cpi_offset_n20_hi_ps $offi20(hi) %.2f
fig cpi_c0_ua [expr {$iavg0(i) * 1e6}] %.3f
fig cpi_offset_c0_ps $offi0(mid) %.2f
fig cpi_offset_c0_lo_ps $offi0(lo) %.2f
fig cpi_offset_c0_hi_ps $offi0(hi) %.2f
fig cpp_offset_ps $offp %.2f
fig pfd_cp_power_uw $power %.1f
fig cpi_leak_na [expr {$leak * 1e9}] %.3f
fig cpi_leak_ps $leak_ps %.3f
fig cpi_preset_ns $preset_ns %.1f
puts [format "cpu_min = %.2f" [cpu_minutes]]
