# Bench CPU time

# Return the CPU minutes of this process and its finished children (ngspice, python)
proc cpu_minutes {} {
    set fh [open /proc/self/stat]
    set stat [read $fh]
    close $fh
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks 0
    foreach i {11 12 13 14} { incr ticks [lindex $fields $i] }
    set hz 100
    catch { set hz [exec getconf CLK_TCK] }
    return [expr {$ticks / double($hz) / 60.0}]
}
