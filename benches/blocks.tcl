# blocks.tcl: pump and loop-filter decks shared by benches model and loop

namespace eval ::blocks {}

# read_columns path width: the rows of a wrdata file, each of width numbers
proc ::blocks::read_columns {path width} {
    if {![file readable $path]} { error "no data file $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set rows {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != $width} { error "$path: row of [llength $words] columns, $width expected" }
        foreach x $words { if {![string is double -strict $x]} { error "$path: unparsed value '$x'" } }
        lappend rows $words
    }
    if {[llength $rows] < 2} { error "$path holds no sweep" }
    return $rows
}

proc ::blocks::level {value bit} { return [expr {($value >> $bit) & 1 ? $::osc::vdd : 0}] }

# pump_rows name codes wl wh vpre ?reach?: DC deck of both pumps, each fed by its bias cell
# One bias cell feeds the up copies, another the dn copies. The outputs sit on one swept
# source through 0 V ammeters; each code is one sweep in 40 mV steps from reach below the
# window wl..wh to reach above it, on the same grid whatever the reach. Returns {vref rows},
# each row "pump code vout up_int dn_int up_prop dn_prop" with every current in A and positive.
proc ::blocks::pump_rows {name codes wl wh vpre {reach 0.04}} {
    set steps [expr {round($reach / 0.04)}]
    if {$steps < 1 || abs($steps * 0.04 - $reach) > 1e-9} { error "reach $reach V is not a whole number of 40 mV steps" }
    set dir $::osc::dir
    set t "* $name: pump currents at codes $codes\n.include $::osc::header\n.include $::osc::netlist\n"
    append t "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
    foreach side {u d} {
        append t "xb$side en 0 icpi_$side icpp_$side ivtoi_$side idac_$side vref_$side vpre_$side vdd 0 bias\n"
        append t "Vv$side vdd ivtoi_$side 0\nVa$side vdd idac_$side 0\n"
    }
    append t "Vb3 b3 0 0\nVb2 b2 0 0\nVb1 b1 0 0\nVb0 b0 0 0\n"
    append t "Xiu vdd 0 0 vdd 0 vpre_u b3 b2 b1 b0 icpi_u oiu vdd 0 cp_int\n"
    append t "Xid 0 vdd vdd 0 0 vpre_d b3 b2 b1 b0 icpi_d oid vdd 0 cp_int\n"
    append t "Xpu vdd 0 0 vdd b3 b2 b1 b0 icpp_u opu vdd 0 cp_prop\n"
    append t "Xpd 0 vdd vdd 0 b3 b2 b1 b0 icpp_d opd vdd 0 cp_prop\n"
    append t "Vo vo 0 $vpre\nViu vo oiu 0\nVid vo oid 0\nVpu vo opu 0\nVpd vo opd 0\n"
    append t ".control\nset wr_singlescale\nop\nprint v(vref_u) v(vref_d)\n"
    foreach code $codes {
        foreach bit {3 2 1 0} { append t "alter Vb$bit dc=[level $code $bit]\n" }
        append t "dc Vo [expr {$wl - 0.04 * $steps}] [expr {$wh + 0.04 * $steps}] 0.04\n"
        append t "wrdata [file join $dir ${name}_$code.txt] v(vo) i(Viu) i(Vid) i(Vpu) i(Vpd)\n"
    }
    append t ".endc\n.end\n"
    set log [::osc::run $name $t]
    if {![regexp -line -nocase {^\s*v\(vref_u\)\s*=\s*([-+0-9.eE]+)} $log -> vref]} { error "vref not printed by $name" }
    set rows {}
    foreach code $codes {
        set sweep [read_columns [file join $dir ${name}_$code.txt] 6]
        lassign [lindex $sweep 0] - first; lassign [lindex $sweep end] - last
        if {$first > $wl || $last < $wh} { error "code $code: vout swept $first to $last V, not over the window" }
        # up sources into vout (negative ammeter current), dn sinks (positive)
        foreach row $sweep {
            lassign $row - vo iu id pu pd
            lappend rows [format "pump %d %.6f %.6e %.6e %.6e %.6e" $code $vo [expr {-$iu}] $id [expr {-$pu}] $pd]
        }
    }
    return [list $vref $rows]
}

# filter name code vpre vring fz: R_P, C_P and C_I from an .ac deck with vtoi's inputs
# Pumps idle at code, vmon on vint. Copy a takes a unit current into vprop, copy b into
# vint. vint's operating point comes through 1 GOhm from vpre, far above C_I's impedance
# at fz. vtoi's output is held at vring. Returns {r_prop c_prop c_int c_int_tenth}, the last
# C_I taken at fz / 10.
proc ::blocks::filter {name code vpre vring fz} {
    set t "* $name: loop filter with vtoi's inputs\n.include $::osc::header\n.include $::osc::netlist\n"
    append t "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVfast fast 0 0\nVboost boost 0 0\nVhold vhold 0 $vpre\n"
    foreach bit {3 2 1 0} { append t "Vb$bit b$bit 0 [level $code $bit]\n" }
    foreach c {a b} {
        append t "xb$c en boost icpi_$c icpp_$c ivtoi_$c idac_$c vref_$c vpre_$c vdd 0 bias\nVa$c vdd idac_$c 0\n"
        append t "Xi$c 0 vdd 0 vdd 0 vpre_$c b3 b2 b1 b0 icpi_$c vint_$c vdd 0 cp_int\n"
        append t "Xp$c 0 vdd 0 vdd b3 b2 b1 b0 icpp_$c vprop_$c vdd 0 cp_prop\n"
        append t "Xf$c vint_$c vprop_$c vref_$c vdd 0 loop_filter\n"
        append t "Xv$c vint_$c vprop_$c vref_$c ivtoi_$c fast boost iring_$c vdd 0 vtoi\nVr$c iring_$c 0 $vring\n"
        append t "Xm$c vint_$c vlow_$c vhigh_$c vdd 0 vmon\nCl$c vlow_$c 0 5f\nCh$c vhigh_$c 0 5f\n"
        append t "Rh$c vint_$c vhold 1e9\n"
    }
    append t "Iaca 0 vprop_a DC 0 AC 1\nIacb 0 vint_b DC 0 AC 1\n"
    append t ".control\nac dec 50 1k 1G\n"
    append t "meas ac zp find vm(vprop_a) at=1e3\nlet thp = db(zp) - 3.0103\nmeas ac fp when vdb(vprop_a)=thp fall=1\n"
    append t "meas ac zr find vr(vint_b) at=$fz\nmeas ac zi find vi(vint_b) at=$fz\n"
    append t "meas ac zr10 find vr(vint_b) at=[expr {$fz / 10}]\nmeas ac zi10 find vi(vint_b) at=[expr {$fz / 10}]\n"
    append t ".endc\n.end\n"
    set log [::osc::run $name $t]
    foreach k {zp fp zr zi zr10 zi10} { set $k [::osc::value $log $k] }
    set twopi [expr {2 * acos(-1)}]
    if {$zp <= 0 || $fp <= 0 || $zi >= 0 || $zi10 >= 0} { error "filter impedances not resistive-capacitive: zp $zp fp $fp zi $zi" }
    set c_prop [expr {1.0 / ($twopi * $zp * $fp)}]
    set c_int [expr {-$zi / ($zr * $zr + $zi * $zi) / ($twopi * $fz)}]
    set c_int10 [expr {-$zi10 / ($zr10 * $zr10 + $zi10 * $zi10) / ($twopi * $fz / 10)}]
    return [list $zp $c_prop $c_int $c_int10]
}
