# logic.tcl: bench logic, the controller's Icarus testbench and its co-simulation with the core

set root [pwd]
source [file join $root benches cputime.tcl]

set corners {tt ss ff}
set sources {rtl/falix_pkg.sv rtl/falix_ctrl.sv rtl/falix_ctrl_tb.sv}

proc note {text} {
    puts stderr "logic: $text"
}

proc fail {text} {
    puts stderr "logic: $text"
    exit 1
}

# Check the run folder, the tools and the inputs
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} { fail "environment variable SIGNOFF_DIR is not set" }
set dir $::env(SIGNOFF_DIR)
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
foreach path [concat $sources [lmap c $corners {file join tests cases $c.txt}]] {
    if {![file readable $path]} { fail "cannot read $path" }
}

# Compile the controller and its bench
if {[catch {exec iverilog -V 2>@1} version]} { fail "iverilog -V failed: $version" }
note [lindex [split $version "\n"] 0]
set image [file join $dir falix_ctrl_tb.vvp]
note "compiling [join $sources]"
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} out]} { fail "iverilog failed: $out" }
if {[string trim $out] ne ""} { fail "iverilog printed: $out" }

# Run each corner's cases and read every line the bench prints
set total 0
foreach corner $corners {
    set log [file join $dir logic_$corner.log]
    note "running the cases of $corner"
    set status [catch {exec vvp -n $image +cases=[file join tests cases $corner.txt] >$log 2>@1} out]
    if {$status} { fail "vvp failed at $corner: $out (log $log)" }
    set fh [open $log]
    set lines [split [string trimright [read $fh]] "\n"]
    close $fh

    set failed ""
    set cases 0
    set failed_cases 0
    foreach line $lines {
        if {[regexp {^failures = (\d+)$} $line -> value]} {
            if {$failed ne ""} { fail "$corner: two failure counts in $log" }
            set failed $value
        } elseif {[regexp {^case (\S+): (pass|FAIL) \(} $line -> name verdict]} {
            incr cases
            if {$verdict eq "FAIL"} { incr failed_cases }
            note "$corner: $name $verdict"
        } elseif {[regexp {^case \S+: start at } $line] || [regexp {^bench: corner } $line] || [regexp {^  \S} $line]} {
            continue
        } elseif {[regexp {^\S+:\d+: \$finish called at \d+ } $line]} {
            continue
        } else {
            fail "$corner: unparsed line in $log: $line"
        }
    }
    if {$failed eq ""} { fail "$corner: no failure count in $log" }
    if {$cases == 0} { fail "$corner: no case ran" }
    if {$failed != $failed_cases} { fail "$corner: failure count $failed against $failed_cases failed cases" }
    note "$corner: $cases cases, $failed failed"
    incr total $failed
}

# Co-simulate the controller with the transistor core and read every line it prints
note "running the co-simulation"
if {[catch {exec tclsh [file join $root benches cosim.tcl] 2>@stderr} out]} { fail "co-simulation failed: $out" }
set cosim_failed ""
set figures {}
foreach line [split [string trim $out] "\n"] {
    if {[regexp {^failures = (\d+)$} $line -> value]} {
        if {$cosim_failed ne ""} { fail "co-simulation: two failure counts" }
        set cosim_failed $value
    } elseif {[regexp {^cpu_min = (\S+)$} $line -> value]} {
        lappend figures "cosim_cpu_min = $value"
    } elseif {[regexp {^cosim_\w+ = \S+$} $line]} {
        lappend figures $line
    } else {
        fail "co-simulation: unparsed line: $line"
    }
}
if {$cosim_failed eq ""} { fail "co-simulation: no failure count" }
note "co-simulation: $cosim_failed failed"

foreach line $figures { puts $line }
puts "failures_icarus = $total"
puts "failures_cosim = $cosim_failed"
puts "failures = [expr {$total + $cosim_failed}]"
puts [format "cpu_min = %.2f" [cpu_minutes]]
