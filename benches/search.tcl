# End of the band search

# search_band f_target start: the band whose frequency at vpreset (both pumps off, vprop at
# vref) lies nearest f_target, as the controller's search ends, and that frequency:
# {band f}. The walk starts at band start and moves while a neighbour lies nearer, which
# finds the nearest band because the frequency rises with the band code (bench osc checks
# every step). The points come from osclib's batch decks and their cache.
proc search_band {f_target start} {
    set vp [osc_vpreset]
    set band $start
    set f [osc_freq $band $vp 0]
    while {1} {
        set best [list $band $f]
        foreach b [list [expr {$band - 1}] [expr {$band + 1}]] {
            if {$b < 0 || $b > 7} continue
            set fb [osc_freq $b $vp 0]
            if {abs($fb - $f_target) < abs([lindex $best 1] - $f_target)} { set best [list $b $fb] }
        }
        if {[lindex $best 0] == $band} break
        lassign $best band f
    }
    return [list $band $f]
}
