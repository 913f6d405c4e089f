# measbatch.tcl: one batch of meas jobs for the benches

# meas_batch: runs the jobs, returns a dict job -> name -> value
# The caller's own fail reports an unparsed line or a job with no figure.
proc meas_batch {path lines} {
    set fh [open $path w]; puts $fh [join $lines "\n"]; close $fh
    if {[catch {exec python3 -m meas batch $path 2>@stderr} out]} { fail "meas batch $path failed: $out" }
    set m [dict create]
    foreach line [split $out "\n"] {
        if {![regexp {^(\w+)\.(\w+) = (\S+)$} $line -> job k v]} { fail "unparsed line from meas: $line" }
        dict set m $job $k $v
    }
    foreach line $lines {
        if {[regexp {^(\w+):} $line -> job] && ![dict exists $m $job]} { fail "meas printed no figure of job $job" }
    }
    return $m
}
