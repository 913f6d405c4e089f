# FALIX prescaler layout: tspc_div2, quad_div2 and phase_mux, each a cell of its own,
# drawn from the kit's layers (diffusion, poly, local interconnect, metal 1) in Magic.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/prescaler.tcl
#
# writes build/layout/CELL.mag and CELL.gds for each cell (make gds runs it, and make layout
# before its checks; nothing it writes is committed).
#
# Each cell is one row, read left to right as its schematic's signal flows: a slot holds a pmos
# above and an nmos below a channel of metal-1 tracks, one track a net, as a CMOS pair stands
# in a schematic. Each transistor is one finger with its own diffusion, so the drawn W and L are
# the schematic's. Its left terminal, gate and right terminal come down (pmos) or up (nmos)
# into the channel on local interconnect and meet their net's track at a contact; a terminal
# on the supply goes the other way to its rail, which lies over the row's well tap. The gate
# connects through a poly contact on the channel side of the diffusion. In a slot, the pmos's
# and the nmos's terminals share three columns: on one net they meet at its track, and on two
# nets the nmos's track must lie below the pmos's (the script refuses a slot that crosses).

namespace eval lay {
    # Geometry in um (SKY130 rules in brackets)
    variable slot  1.34   ;# slot pitch: two diffusions 0.27 apart (difftap.3)
    variable co    0.37   ;# source or drain contact from the gate's centre: li 0.17 apart (li.3),
                          ;# contacts 0.19 apart on one track (mcon.2)
    variable dx    0.515  ;# diffusion's half width: the contact enclosed by 0.06 (licon.5c)
    variable tp    0.37   ;# track pitch: metal 1 0.23 wide, 0.14 apart (met1.2)
    variable tw    0.23   ;# track width: the contact enclosed by 0.03 (met1.4)
    variable pcn   0.19   ;# poly contact to n diffusion (licon.9 in Magic's rules)
    variable pcp   0.235  ;# poly contact to p diffusion
    variable tapgap 0.45  ;# tallest diffusion to its row's well tap
    variable tapw  0.41   ;# tap diffusion's height
    variable out   build/layout
}

# Paint one rectangle, corners in um
proc lay::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Start a cell: its channel tracks from the bottom (next to the nmos) to the top
proc lay::begin {name tracks} {
    variable cell $name
    variable track [dict create]
    variable devs {}
    variable groups {}
    set k 0
    foreach net $tracks { dict set track $net $k; incr k }
    load $name -silent
    select top cell
    erase *
}

# One slot: a pmos and an nmos, each {name kind W L left gate right} (kind pfet, nfet or
# nfet_lvt; W and L in um; left and right are its source and drain, in either order), or {}
proc lay::slot {pdev ndev} {
    variable devs
    lappend devs [list slot $pdev $ndev]
}

# Nets whose tracks run the same length, for equal wire loads
proc lay::same {nets} {
    variable groups
    lappend groups $nets
}

# A slot with no transistor whose local interconnect ties a channel track to a rail
proc lay::tie {net} {
    variable devs
    lappend devs [list tie $net]
}

# Track k's centre
proc lay::yt {k} {
    variable tp
    return [expr {$k * $tp}]
}

# Local interconnect from a terminal at x down or up to its net's track, and the contact there
proc lay::to_track {x y_end net} {
    variable track
    variable cell
    if {![dict exists $track $net]} { error "$cell: net $net has no track" }
    set y [yt [dict get $track $net]]
    rect li [expr {$x - 0.085}] [expr {min($y - 0.085, $y_end)}] [expr {$x + 0.085}] [expr {max($y + 0.085, $y_end)}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    variable span
    dict lappend span $net $x
}

# One transistor in slot xc, with its contacts and local interconnect to tracks or rail
proc lay::draw_mos {xc kind w l ln gn rn yp0 ypc_p yvdd yn1 ypc_n yvss} {
    variable co; variable dx
    set hl [expr {$l / 2.0}]
    if {$kind eq "pfet"} {
        set ylo $yp0; set yhi [expr {$yp0 + $w}]
        rect pdiff [expr {$xc - $dx}] $ylo [expr {$xc + $dx}] $yhi
        rect poly [expr {$xc - $hl}] [expr {$ypc_p - 0.165}] [expr {$xc + $hl}] [expr {$yhi + 0.13}]
        rect pmos [expr {$xc - $hl}] $ylo [expr {$xc + $hl}] $yhi
        set ypc $ypc_p; set rail vdd; set yrail [expr {$yvdd + 0.2}]; set ctype pdiffc; set yend $yhi
    } else {
        set ylo [expr {$yn1 - $w}]; set yhi $yn1
        rect ndiff [expr {$xc - $dx}] $ylo [expr {$xc + $dx}] $yhi
        rect poly [expr {$xc - $hl}] [expr {$ylo - 0.13}] [expr {$xc + $hl}] [expr {$ypc_n + 0.165}]
        rect [expr {$kind eq "nfet_lvt" ? "nmoslvt" : "nmos"}] [expr {$xc - $hl}] $ylo [expr {$xc + $hl}] $yhi
        set ypc $ypc_n; set rail vss; set yrail [expr {$yvss - 0.2}]; set ctype ndiffc; set yend $ylo
    }
    # gate contact on a poly pad, on the channel side
    rect poly [expr {$xc - 0.135}] [expr {$ypc - 0.165}] [expr {$xc + 0.135}] [expr {$ypc + 0.165}]
    rect pc [expr {$xc - 0.085}] [expr {$ypc - 0.085}] [expr {$xc + 0.085}] [expr {$ypc + 0.085}]
    rect li [expr {$xc - 0.085}] [expr {$ypc - 0.165}] [expr {$xc + 0.085}] [expr {$ypc + 0.165}]
    to_track $xc $ypc $gn
    # source and drain contacts down the diffusion, local interconnect to track or rail
    foreach {x net} [list [expr {$xc - $co}] $ln [expr {$xc + $co}] $rn] {
        rect $ctype [expr {$x - 0.085}] [expr {$ylo + 0.06}] [expr {$x + 0.085}] [expr {$yhi - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$ylo - 0.02}] [expr {$x + 0.085}] [expr {$yhi + 0.02}]
        if {$net eq $rail} {
            rect li [expr {$x - 0.085}] [expr {min($ylo, $yrail)}] [expr {$x + 0.085}] [expr {max($yhi, $yrail)}]
        } else {
            to_track $x $yend $net
        }
    }
}

# Draw the cell: slots, channel, rails, well, taps and port labels, then write it
proc lay::finish {ports} {
    variable cell; variable devs; variable track; variable slot
    variable tw; variable pcn; variable pcp; variable tapgap; variable tapw
    variable out; variable span [dict create]

    # Rows: tallest pmos and nmos set the rails
    set wp 0.0; set wn 0.0
    foreach d $devs {
        if {[lindex $d 0] ne "slot"} continue
        lassign $d - pdev ndev
        if {[llength $pdev]} { set wp [expr {max($wp, [lindex $pdev 2])}] }
        if {[llength $ndev]} { set wn [expr {max($wn, [lindex $ndev 2])}] }
    }
    set nt [dict size $track]
    set ypc_n -0.5                                     ;# nmos gate contacts under track 0
    set yn1 [expr {$ypc_n - 0.085 - $pcn - 0.005}]     ;# top of the nmos diffusions
    set ypc_p [expr {[yt [expr {$nt - 1}]] + 0.5}]     ;# pmos gate contacts over the top track
    set yp0 [expr {$ypc_p + 0.085 + $pcp + 0.005}]     ;# bottom of the pmos diffusions
    set yvdd [expr {$yp0 + $wp + $tapgap}]             ;# bottom of the n tap under vdd
    set yvss [expr {$yn1 - $wn - $tapgap}]             ;# top of the p tap under vss
    set x0 [expr {-$slot / 2.0}]
    set x1 [expr {$x0 + $slot * [llength $devs]}]

    set i 0
    foreach d $devs {
        set xc [expr {$x0 + $slot * ($i + 0.5)}]
        incr i
        if {[lindex $d 0] eq "tie"} {
            # local interconnect from the track to the rail's tap strip
            set net [lindex $d 1]
            set yr [expr {$net eq "vdd" ? $yvdd + 0.2 : $yvss - 0.2}]
            to_track $xc $yr $net
            continue
        }
        lassign $d - pdev ndev
        # the columns the pair shares: the nmos's track under the pmos's, or one net
        if {[llength $pdev] && [llength $ndev]} {
            foreach c {4 5 6} {
                set np [lindex $pdev $c]; set nn [lindex $ndev $c]
                if {$np eq $nn || ($c != 5 && ($np eq "vdd" || $nn eq "vss"))} continue
                if {[dict get $track $nn] >= [dict get $track $np]} {
                    error "$cell: slot $i, [lindex $ndev 0]'s $nn crosses [lindex $pdev 0]'s $np"
                }
            }
        }
        foreach dev [list $pdev $ndev] {
            if {![llength $dev]} continue
            lassign $dev name kind w l ln gn rn
            draw_mos $xc $kind $w $l $ln $gn $rn $yp0 $ypc_p $yvdd $yn1 $ypc_n $yvss
        }
    }

    # Channel: one metal-1 track a net, from its first contact to its last; nets of one group
    # of equal loads all run from the group's first contact to its last
    variable groups
    set reach [dict create]
    dict for {net k} $track {
        if {![dict exists $span $net]} { error "$cell: track $net has no contact" }
        dict set reach $net [dict get $span $net]
    }
    foreach g $groups {
        set xs {}
        foreach net $g { lappend xs {*}[dict get $span $net] }
        foreach net $g { dict set reach $net $xs }
    }
    dict for {net k} $track {
        set xs [dict get $reach $net]
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set xb [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $xa + 0.6)}]
        set y [yt $k]
        rect m1 $xa [expr {$y - $tw / 2}] $xb [expr {$y + $tw / 2}]
    }

    # Rails over the well taps: tap diffusion, its contacts, local interconnect, contacts, metal 1
    foreach {rail ylo tap tapc} [list vdd $yvdd nsubdiff nsubdiffcont vss [expr {$yvss - $tapw}] psubdiff psubdiffcont] {
        rect $tap $x0 $ylo $x1 [expr {$ylo + $tapw}]
        rect $tapc [expr {$x0 + 0.12}] [expr {$ylo + 0.12}] [expr {$x1 - 0.12}] [expr {$ylo + 0.29}]
        rect li $x0 [expr {$ylo + 0.04}] $x1 [expr {$ylo + 0.37}]
        rect mcon [expr {$x0 + 0.12}] [expr {$ylo + 0.12}] [expr {$x1 - 0.12}] [expr {$ylo + 0.29}]
        rect m1 $x0 [expr {$ylo - 0.03}] $x1 [expr {$ylo + 0.44}]
        dict set railbox $rail [list $x0 [expr {$ylo - 0.03}] $x1 [expr {$ylo + 0.44}]]
    }
    # n well over the pmos row and its tap
    rect nwell [expr {$x0 - 0.18}] [expr {$yp0 - 0.18}] [expr {$x1 + 0.18}] [expr {$yvdd + $tapw + 0.18}]

    # Port labels on metal 1, in the schematic's port order
    set n 0
    foreach p $ports {
        incr n
        if {[dict exists $railbox $p]} {
            lassign [dict get $railbox $p] xa ya xb yb
        } else {
            set xs [dict get $span $p]
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.085}]
            set y [yt [dict get $track $p]]
            set ya [expr {$y - 0.085}]; set xb [expr {$xa + 0.17}]; set yb [expr {$y + 0.085}]
        }
        box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
        label $p FreeSans 0.1um 0 0 0 c metal1
        select area label
        port make $n
        select clear
        if {$p eq "vdd" || $p eq "vss"} { port use [expr {$p eq "vdd" ? "power" : "ground"}]; port class bidirectional }
    }
    file mkdir $out
    set here [pwd]
    cd $out
    save $cell
    gds write $cell
    cd $here
    puts "layout: $cell [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$yvdd + $tapw + 0.18 - $yvss + $tapw}]] um"
}

snap internal
drc off


# tspc_div2: true single-phase divide-by-2 on ck (nodes x1, a; b, x2; qi, x3), then the output
# inverter q2 and the balance inverter q2b. Slots: {pmos} {nmos}, terminals left gate right.
lay::begin tspc_div2 {x3 x2 a ck qi b q2 q2b x1}
lay::slot {M1  pfet     1.5  0.15 vdd qi  x1 } {M3  nfet_lvt 0.5  0.15 vss qi  a  }
lay::slot {M2  pfet     1.5  0.15 x1  ck  a  } {M6  nfet_lvt 1.0  0.15 vss ck  x2 }
lay::slot {M4  pfet     1.0  0.15 vdd ck  b  } {M5  nfet_lvt 1.0  0.15 x2  a   b  }
lay::slot {M7  pfet     1.5  0.15 vdd b   qi } {M9  nfet_lvt 0.7  0.15 vss b   x3 }
lay::slot {}                                   {M8  nfet_lvt 0.7  0.15 x3  ck  qi }
lay::slot {M10 pfet     1.68 0.15 vdd qi  q2 } {M11 nfet     0.84 0.15 vss qi  q2 }
lay::slot {M12 pfet     0.84 0.15 vdd q2  q2b} {M13 nfet     0.42 0.15 vss q2  q2b}
lay::finish {ck q2 q2b vdd vss}

# quad_div2: ck2's buffers (cka, ckm for the master; a pass gate, ckt and cks for the slave),
# the master latch (li, lib), the slave latch (lq, lqb), then the four phase buffers. The pass
# gate's gates meet vdd and vss on tracks tied to the rails. The four latch nodes run equal
# tracks, as do the buffers' inner nodes, so the four phases see equal wire loads, and they
# lie in the order li, lq, lib, lqb: no node runs beside its complement, which switches the
# other way at the same edge (li beside lib coupled 4.7 fF and put the phases 28 ps off T).
lay::begin quad_div2 {vdd ck2 ckt cka ckm cks msa msb li lq lib lqb ssa ssb lix lqx libx lqbx ph0 ph1 ph2 ph3 vss}
lay::slot {M1  pfet     1.6  0.15 vdd  ck2  cka } {M2  nfet     0.8  0.15 vss  ck2  cka }
lay::slot {M3  pfet     2.0  0.15 vdd  cka  ckm } {M4  nfet     1.0  0.15 vss  cka  ckm }
lay::tie vdd
lay::slot {M6  pfet     1.68 0.15 ck2  vss  ckt } {M5  nfet     0.84 0.15 ck2  vdd  ckt }
lay::tie vss
lay::slot {M7  pfet     2.0  0.15 vdd  ckt  cks } {M8  nfet     1.0  0.15 vss  ckt  cks }
lay::slot {}                                      {M10 nfet_lvt 2.0  0.15 vss  lqb  msa }
lay::slot {}                                      {M9  nfet_lvt 2.0  0.15 msa  ckm  lib }
lay::slot {M13 pfet     1.68 0.15 vdd  lib  li  } {M14 nfet     0.42 0.15 vss  lib  li  }
lay::slot {M15 pfet     1.68 0.15 vdd  li   lib } {M16 nfet     0.42 0.15 vss  li   lib }
lay::slot {}                                      {M11 nfet_lvt 2.0  0.15 li   ckm  msb }
lay::slot {}                                      {M12 nfet_lvt 2.0  0.15 msb  lq   vss }
lay::slot {}                                      {M18 nfet_lvt 2.0  0.15 vss  li   ssa }
lay::slot {}                                      {M17 nfet_lvt 2.0  0.15 ssa  cks  lqb }
lay::slot {M23 pfet     1.68 0.15 vdd  lq   lqb } {M24 nfet     0.42 0.15 vss  lq   lqb }
lay::slot {M21 pfet     1.68 0.15 vdd  lqb  lq  } {M22 nfet     0.42 0.15 vss  lqb  lq  }
lay::slot {}                                      {M19 nfet_lvt 2.0  0.15 lq   cks  ssb }
lay::slot {}                                      {M20 nfet_lvt 2.0  0.15 ssb  lib  vss }
lay::slot {M25 pfet     0.64 0.15 vdd  li   lix } {M26 nfet     0.64 0.15 vss  li   lix }
lay::slot {M27 pfet     2.4  0.15 vdd  lix  ph0 } {M28 nfet     0.84 0.15 vss  lix  ph0 }
lay::slot {M29 pfet     0.64 0.15 vdd  lq   lqx } {M30 nfet     0.64 0.15 vss  lq   lqx }
lay::slot {M31 pfet     2.4  0.15 vdd  lqx  ph1 } {M32 nfet     0.84 0.15 vss  lqx  ph1 }
lay::slot {M33 pfet     0.64 0.15 vdd  lib  libx} {M34 nfet     0.64 0.15 vss  lib  libx}
lay::slot {M35 pfet     2.4  0.15 vdd  libx ph2 } {M36 nfet     0.84 0.15 vss  libx ph2 }
lay::slot {M37 pfet     0.64 0.15 vdd  lqb  lqbx} {M38 nfet     0.64 0.15 vss  lqb  lqbx}
lay::slot {M39 pfet     2.4  0.15 vdd  lqbx ph3 } {M40 nfet     0.84 0.15 vss  lqbx ph3 }
lay::same {li lib lq lqb}
lay::same {lix lqx libx lqbx}
lay::same {ph0 ph1 ph2 ph3}
lay::finish {ck2 ph0 ph1 ph2 ph3 vdd vss}

# phase_mux: the select inverters (s0b, s1b), the first level on sel0 (m0b from ph0 and ph1,
# m1b from ph3 and ph2; each a stack of two pmos and two nmos), then the second level on sel1
# into pout. Each phase drives one slot's pmos and nmos gates, and the four phase tracks run
# the same length, so the four inputs see equal wire loads.
lay::begin phase_mux {b0n b1n b3n b2n c0n c1n sel0 sel1 s0b s1b ph0 ph1 ph3 ph2 m0b m1b pout b0p b1p b3p b2p c0p c1p}
lay::slot {M1  pfet     5.0  0.15 vdd  sel0 s0b } {M2  nfet     2.5  0.15 vss  sel0 s0b }
lay::slot {M3  pfet     3.0  0.15 vdd  sel1 s1b } {M4  nfet     1.5  0.15 vss  sel1 s1b }
lay::slot {M5  pfet     4.0  0.15 vdd  sel0 b0p } {M12 nfet_lvt 1.5  0.15 vss  sel0 b1n }
lay::slot {M6  pfet     4.0  0.15 b0p  ph0  m0b } {M7  nfet_lvt 1.5  0.15 b0n  ph0  m0b }
lay::slot {M10 pfet     4.0  0.15 b1p  ph1  m0b } {M11 nfet_lvt 1.5  0.15 b1n  ph1  m0b }
lay::slot {M9  pfet     4.0  0.15 vdd  s0b  b1p } {M8  nfet_lvt 1.5  0.15 vss  s0b  b0n }
lay::slot {M13 pfet     4.0  0.15 vdd  sel0 b3p } {M20 nfet_lvt 1.5  0.15 vss  sel0 b2n }
lay::slot {M14 pfet     4.0  0.15 b3p  ph3  m1b } {M15 nfet_lvt 1.5  0.15 b3n  ph3  m1b }
lay::slot {M18 pfet     4.0  0.15 b2p  ph2  m1b } {M19 nfet_lvt 1.5  0.15 b2n  ph2  m1b }
lay::slot {M17 pfet     4.0  0.15 vdd  s0b  b2p } {M16 nfet_lvt 1.5  0.15 vss  s0b  b3n }
lay::slot {M21 pfet     3.5  0.15 vdd  sel1 c0p } {M28 nfet_lvt 3.0  0.15 vss  sel1 c1n }
lay::slot {M22 pfet     3.5  0.15 c0p  m0b  pout} {M23 nfet_lvt 3.0  0.15 c0n  m0b  pout}
lay::slot {M26 pfet     3.5  0.15 c1p  m1b  pout} {M27 nfet_lvt 3.0  0.15 c1n  m1b  pout}
lay::slot {M25 pfet     3.5  0.15 vdd  s1b  c1p } {M24 nfet_lvt 3.0  0.15 vss  s1b  c0n }
lay::same {ph0 ph1 ph2 ph3}
lay::finish {ph0 ph1 ph2 ph3 sel1 sel0 pout vdd vss}

quit -noprompt
